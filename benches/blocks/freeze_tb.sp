* freeze sequence and latency bench
.include ../corners/tt.spice
.include ../../spice/freeze.sp

* FB lags CKI by this much; CKI rises at 100 ps plus whole periods
.param lag=150p per=500p tr=15p

Vdd vdd 0 {vdd}
Vdf vdf 0 {vdd}

* clock drivers: pulse sources into inverters, as the input buffers deliver them
Vcks cks 0 pulse({vdd} 0 '100p-tr/2' {tr} {tr} 'per/2-tr' {per})
Vfbs fbs 0 pulse({vdd} 0 '100p+lag-tr/2' {tr} {tr} 'per/2-tr' {per})
Vfns fns 0 pulse(0 {vdd} '100p+lag-tr/2' {tr} {tr} 'per/2-tr' {per})
Nckn cki cks 0 0 nmos_lvt l=20n nfin=4
Nckp cki cks vdd vdd pmos_lvt l=20n nfin=6
Nfbn fbp fbs 0 0 nmos_lvt l=20n nfin=4
Nfbp fbp fbs vdd vdd pmos_lvt l=20n nfin=6
Nfnn fbn fns 0 0 nmos_lvt l=20n nfin=4
Nfnp fbn fns vdd vdd pmos_lvt l=20n nfin=6

* arm, then clear, then arm again
Varm arm 0 pwl(0 0 1130p 0 1145p {vdd} 3030p {vdd} 3045p 0 3370p 0 3385p {vdd})

X1 arm fbp fbn cki frz_r frz_f slope_r slope_f active vdf 0 freeze
Cfr frz_r 0 2f
Cff frz_f 0 2f
Csr slope_r 0 1f
Csf slope_f 0 1f
Cac active 0 1f

* first arm: frz_r on the FB rising edge at 1750 ps, frz_f at 2000 ps, active closes at 2500 ps
.meas tran fbp_edge when v(fbp)='vdd/2' rise=1 td=1700p
.meas tran fbn_edge when v(fbn)='vdd/2' rise=1 td=1950p
.meas tran frz_r_edge when v(frz_r)='vdd/2' rise=1
.meas tran frz_f_edge when v(frz_f)='vdd/2' rise=1
.meas tran lat_r param='frz_r_edge-fbp_edge'
.meas tran lat_f param='frz_f_edge-fbn_edge'
.meas tran lat_diff param='lat_r-lat_f'
.meas tran active_rise when v(active)='vdd/2' rise=1
.meas tran active_fall when v(active)='vdd/2' fall=1
.meas tran end_edge when v(fbn)='vdd/2' rise=1 td=2450p
.meas tran active_close param='active_fall-end_edge'
.meas tran slope_r_held find v(slope_r) at=2900p
.meas tran slope_f_held find v(slope_f) at=2900p

* clear: delay from arm falling to frz_r and frz_f low
.meas tran clr_r trig v(arm) val='vdd/2' fall=1 targ v(frz_r) val='vdd/2' fall=1
.meas tran clr_f trig v(arm) val='vdd/2' fall=1 targ v(frz_f) val='vdd/2' fall=1
.meas tran early_frz max v(frz_r) from=0 to=1740p
.meas tran slope_r_after_clear find v(slope_r) at=3300p

* second arm: frz_r at 3750 ps, frz_f at 4000 ps
.meas tran fbp_edge2 when v(fbp)='vdd/2' rise=1 td=3700p
.meas tran fbn_edge2 when v(fbn)='vdd/2' rise=1 td=3950p
.meas tran frz_r_edge2 when v(frz_r)='vdd/2' rise=2
.meas tran frz_f_edge2 when v(frz_f)='vdd/2' rise=2
.meas tran lat_r2 param='frz_r_edge2-fbp_edge2'
.meas tran lat_f2 param='frz_f_edge2-fbn_edge2'
.meas tran active_fall2 when v(active)='vdd/2' fall=2
.meas tran slope_r_held2 find v(slope_r) at=4900p
.meas tran slope_f_held2 find v(slope_f) at=4900p

.meas tran power_uw avg par('-i(vdf)*vdd*1e6') from=1000p to=5000p

.control
set num_threads=1
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
tran 1p 5000p
.endc
.end
