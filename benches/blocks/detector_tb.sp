* detector latency, width and enable bench
.include corner.spice
.include ../../spice/pulsegen.sp
.include ../../spice/detector.sp

.param vcm='vdd/2' lev='vcm+0'
.param lo='lev-0.1' hi='lev+0.1'

* supplies and tail bias
Vdd vdd 0 {vdd}
Vdp vdp 0 {vdd}
Ib vdd vbn 5u
Nref vbn vbn 0 0 nmos_rvt l=40n nfin=2

* triangle: 1 mV/ps up and down, then 0.5 mV/ps up and down
Vtri tri0 0 pwl(0 {lo} 100p {lo} 300p {hi} 500p {lo} 900p {hi} 1300p {lo} 1500p {lo})
Rtri tri0 inp 50

* static reference
Vref innr 0 {lev}

* held reference: 64 fF tracks the level, then floats from 50 ps on
Vhold hsrc 0 {lev}
Shold hsrc innh ctl 0 swhold
Vctl ctl 0 pwl(0 1 50p 1 51p 0)
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e15
Ch innh 0 {64f*cfac}

Vone one 0 {vdd}
Vzero zero 0 0
Vclr clr 0 pwl(0 {vdd} 40p {vdd} 50p 0 1700p 0 1710p {vdd} 1760p {vdd} 1770p 0)

* static reference, both selects
Xs1 inp innr one one clr ps1 fs1 vbn vdp 0 detector
Xs0 inp innr zero one clr ps0 fs0 vbn vdd 0 detector
* held reference, both selects
Xh1 inp innh one one clr ph1 fh1 vbn vdd 0 detector
Xh0 inp innh zero one clr ph0 fh0 vbn vdd 0 detector

* enable and select sequence: crossings with en low, sel toggled with en low and the inputs
* equal, the inputs parting at 0.5 mV/ps from 690 ps with en raised at 700 ps (5 mV apart), one
* crossing at 850 ps, en lowered after it, then clear
Ve1 e1s 0 pwl(0 {lo} 100p {lo} 300p {hi} 450p {lev} 690p {lev} 740p 'lev-0.025' 800p 'lev-0.025' 900p 'lev+0.025' 1900p 'lev+0.025')
Re1 e1s ine1 50
Ve0 e0s 0 pwl(0 {hi} 100p {hi} 300p {lo} 450p {lev} 690p {lev} 740p 'lev+0.025' 800p 'lev+0.025' 900p 'lev-0.025' 1900p 'lev-0.025')
Re0 e0s ine0 50
Ven en 0 pwl(0 0 700p 0 708p {vdd} 1500p {vdd} 1508p 0)
Vsl1 sl1 0 pwl(0 {vdd} 500p {vdd} 508p 0 600p 0 608p {vdd})
Vsl0 sl0 0 pwl(0 0 500p 0 508p {vdd} 600p {vdd} 608p 0)
Xe1 ine1 innr sl1 en clr pe1 fe1 vbn vdd 0 detector
Xe0 ine0 innr sl0 en clr pe0 fe0 vbn vdd 0 detector

* en raised with the inputs held 5 mV apart ahead of the crossing: no pulse at all
Vq1 q1s 0 pwl(0 {lev} 450p {lev} 500p 'lev-0.005')
Rq1 q1s inq1 50
Vq0 q0s 0 pwl(0 {lev} 450p {lev} 500p 'lev+0.005')
Rq0 q0s inq0 50
Xq1 inq1 innr one en clr pq1 fq1 vbn vdd 0 detector
Xq0 inq0 innr zero en clr pq0 fq0 vbn vdd 0 detector
Cpq1 pq1 0 1f
Cpq0 pq0 0 1f

* next-stage loads
Cps1 ps1 0 1f
Cps0 ps0 0 1f
Cph1 ph1 0 1f
Cph0 ph0 0 1f
Cpe1 pe1 0 1f
Cpe0 pe0 0 1f

Bds ds 0 V=v(inp)-v(innr)
Bdh dh 0 V=v(inp)-v(innh)

* latency from the crossing at the pins to the pulse at half supply
.meas tran lat_s1_fast trig v(ds) val=0 rise=1 targ v(ps1) val='vdd/2' rise=1
.meas tran lat_s1_slow trig v(ds) val=0 rise=2 targ v(ps1) val='vdd/2' rise=2
.meas tran lat_s0_fast trig v(ds) val=0 fall=1 targ v(ps0) val='vdd/2' rise=1
.meas tran lat_s0_slow trig v(ds) val=0 fall=2 targ v(ps0) val='vdd/2' rise=2
.meas tran lat_h1_fast trig v(dh) val=0 rise=1 targ v(ph1) val='vdd/2' rise=1
.meas tran lat_h1_slow trig v(dh) val=0 rise=2 targ v(ph1) val='vdd/2' rise=2
.meas tran lat_h0_fast trig v(dh) val=0 fall=1 targ v(ph0) val='vdd/2' rise=1
.meas tran lat_h0_slow trig v(dh) val=0 fall=2 targ v(ph0) val='vdd/2' rise=2
.meas tran lat_max param='max(max(max(lat_s1_fast,lat_s1_slow),max(lat_s0_fast,lat_s0_slow)),max(max(lat_h1_fast,lat_h1_slow),max(lat_h0_fast,lat_h0_slow)))'
.meas tran lat_min param='min(min(min(lat_s1_fast,lat_s1_slow),min(lat_s0_fast,lat_s0_slow)),min(min(lat_h1_fast,lat_h1_slow),min(lat_h0_fast,lat_h0_slow)))'
.meas tran lat_spread param='lat_max-lat_min'

* pulse width, and no pulse between the selected crossings
.meas tran width_s1 trig v(ps1) val='vdd/2' rise=1 targ v(ps1) val='vdd/2' fall=1
.meas tran width_s0 trig v(ps0) val='vdd/2' rise=1 targ v(ps0) val='vdd/2' fall=1
.meas tran extra_s1 max v(ps1) from=300p to=690p
.meas tran extra_s0 max v(ps0) from=500p to=1090p
.meas tran extra_s1_late max v(ps1) from=800p to=1500p
.meas tran extra_s0_late max v(ps0) from=1200p to=1500p

* held level disturbance
.meas tran held_max max v(innh) from=60p to=1500p
.meas tran held_min min v(innh) from=60p to=1500p

* enable sequence: no pulse before the crossing at 850 ps or after it, flag set and cleared
.meas tran e1_before max v(pe1) from=0 to=850p
.meas tran e0_before max v(pe0) from=0 to=850p
.meas tran e1_after max v(pe1) from=1000p to=1900p
.meas tran e0_after max v(pe0) from=1000p to=1900p
.meas tran e1_fire max v(pe1) from=850p to=1000p
.meas tran e0_fire max v(pe0) from=850p to=1000p
.meas tran fe1_early max v(fe1) from=100p to=850p
.meas tran q1_any max v(pq1) from=0 to=1900p
.meas tran q0_any max v(pq0) from=0 to=1900p
.meas tran fe1_set find v(fe1) at=1650p
.meas tran fe1_clear find v(fe1) at=1850p
.meas tran fe0_set find v(fe0) at=1650p
.meas tran fe0_clear find v(fe0) at=1850p

* supply of one detector
.meas tran power_uw avg par('-i(vdp)*vdd*1e6') from=100p to=1300p

.control
set num_threads=1
pre_osdi bsimcmg.osdi
tran 1p 1900p
.endc
.end
