* clkdet bench: no trip while running, trip when stopped high or low, clear on restart
.include corner.spice
.include ../../spice/inbuf.sp
.include ../../spice/clkdet.sp
.param freq=1.6g
.csparam supply_level={vdd}

* two clocks that run 6 cycles from 0.1 ns, stop (low, high), and restart at 8 ns
* Ramp the supplies from 0 V. The DC operating point at full supply can fail or converge falsely at ff_cold.
vsupply vdd 0 pwl(0 0 50p {vdd})
vlow_run low_mid 0 pulse(0 {vdd} 100p 25p 25p {0.5/freq-25p} {1/freq} 6)
vlow_restart low_source low_mid pulse(0 {vdd} 8n 25p 25p {0.5/freq-25p} {1/freq})
vhigh_run high_mid 0 pulse({vdd} 0 100p 25p 25p {0.5/freq-25p} {1/freq} 6)
vhigh_restart high_source high_mid pulse(0 {-vdd} 8n 25p 25p {0.5/freq-25p} {1/freq})
rlow_source low_source low_in 50
rhigh_source high_source high_in 50
xlow_inbuf low_in low_ckp low_ckn vdd 0 inbuf
xhigh_inbuf high_in high_ckp high_ckn vdd 0 inbuf
clow_ckn low_ckn 0 1.5f
chigh_ckn high_ckn 0 1.5f

* detectors, the first on its own supply
vdetsupply vdet 0 pwl(0 0 50p {vdd})
xlow low_ckp low_lost vdet 0 clkdet
xhigh high_ckp high_lost vdd 0 clkdet
clow_lost low_lost 0 2f
chigh_lost high_lost 0 2f

.control
set num_threads=1
pre_osdi bsimcmg.osdi
tran 1p 12n
let half = supply_level/2

* running clock: timer peak and lost must stay low
meas tran low_peak max v(xlow.timer) from=2n to=3.5n
meas tran high_peak max v(xhigh.timer) from=2n to=3.5n
meas tran low_lost_running max v(low_lost) from=2n to=3.5n
meas tran high_lost_running max v(high_lost) from=2n to=3.5n
meas tran low_lost_after max v(low_lost) from=10.5n to=12n
meas tran high_lost_after max v(high_lost) from=10.5n to=12n

* trip delay from the last edge, and clear delay from the first new edge
* The supply ramp gives high_ckp one extra rising crossing at the start.
meas tran low_last when v(low_ckp)=$&half fall=6
meas tran high_last when v(high_ckp)=$&half rise=7
meas tran low_trip when v(low_lost)=$&half rise=1
meas tran high_trip when v(high_lost)=$&half rise=1
meas tran low_first when v(low_ckp)=$&half rise=7
meas tran high_first when v(high_ckp)=$&half fall=7
meas tran low_clear when v(low_lost)=$&half fall=1
meas tran high_clear when v(high_lost)=$&half fall=1
let trip_stopped_low = low_trip-low_last
let trip_stopped_high = high_trip-high_last
let clear_low = low_clear-low_first
let clear_high = high_clear-high_first
meas tran supply avg i(vdetsupply) from=2n to=3.5n
let power_uw = -supply*supply_level*1e6
print trip_stopped_low trip_stopped_high clear_low clear_high power_uw
.endc
.end
