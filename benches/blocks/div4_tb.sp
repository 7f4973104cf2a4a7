* div4 bench: ratio, duty and power
.include corner.spice
.include ../../spice/inbuf.sp
.include ../../spice/div4.sp
.param freq=2.0g
.csparam supply_level={vdd}

* clock through 50 ohm and inbuf
* Ramp the supplies from 0 V. The DC operating point at full supply can fail or converge falsely at ff_cold.
vsupply vdd 0 pwl(0 0 50p {vdd})
vclock source 0 pulse(0 {vdd} 100p 25p 25p {0.5/freq-25p} {1/freq})
rsource source clk_in 50
xinbuf clk_in ckp ckn vdd 0 inbuf
cckn ckn 0 1.5f

* divider on its own supply
vdivsupply vdiv 0 pwl(0 0 50p {vdd})
xdiv ckp ckl vdiv 0 div4
cload ckl 0 1f

.control
set num_threads=1
pre_osdi bsimcmg.osdi
tran 1p 12n
let half = supply_level/2

* check the ratio and duty over the last two output periods
meas tran rise_a when v(ckl)=$&half rise=2
meas tran rise_b when v(ckl)=$&half rise=3
meas tran fall_a when v(ckl)=$&half fall=1 td=$&rise_a
meas tran input_a when v(ckp)=$&half rise=10
meas tran input_b when v(ckp)=$&half rise=11
meas tran supply avg i(vdivsupply) from=4n to=12n
let ratio = (rise_b-rise_a)/(input_b-input_a)
let duty = (fall_a-rise_a)/(rise_b-rise_a)
let power_uw = -supply*supply_level*1e6
print ratio duty power_uw
.endc
.end
