* outbuf bench: direct and four-step delays, duty and edge into 20 fF
.include corner.spice
.include ../../spice/inbuf.sp
.include ../../spice/outbuf.sp
.param freq=2.0g duty=0.5
.csparam supply_level={vdd}

* clock through 50 ohm and inbuf
* Ramp the supplies from 0 V. The DC operating point at full supply can fail or converge falsely at ff_cold.
vsupply vdd 0 pwl(0 0 50p {vdd})
vclock source 0 pulse(0 {vdd} 100p 25p 25p {duty/freq-25p} {1/freq})
rsource source clk_in 50
xinbuf clk_in ckp ckn vdd 0 inbuf
cckn ckn 0 1.5f

* no steps and all four steps, each into 20 fF of tree root, the first on its own supply
voffset offs_high 0 pwl(0 0 50p {vdd})
vdirectsupply vdirect 0 pwl(0 0 50p {vdd})
xdirect ckp 0 0 0 0 direct vdirect 0 outbuf
xoffset ckp offs_high offs_high offs_high offs_high offset vdd 0 outbuf
cdirect direct 0 20f
coffset offset 0 20f

.control
set num_threads=1
pre_osdi bsimcmg.osdi
tran 1p 4.2n 0 2p
let half = supply_level/2
let low_level = supply_level*0.1
let high_level = supply_level*0.9

* delays from ckp, and duty over one period
* The steps start up one after the other and drop a few pulses, so edges are counted from 3 ns, and
* the four-step edges from 3.3 ns, past those of the previous period at every corner.
meas tran direct_rise trig v(ckp) val=$&half rise=1 td=3n targ v(direct) val=$&half rise=1 td=3n
meas tran direct_fall trig v(ckp) val=$&half fall=1 td=3n targ v(direct) val=$&half fall=1 td=3n
meas tran offset_rise trig v(ckp) val=$&half rise=1 td=3n targ v(offset) val=$&half rise=1 td=3.3n
meas tran offset_fall trig v(ckp) val=$&half fall=1 td=3n targ v(offset) val=$&half fall=1 td=3.3n
meas tran in_high trig v(ckp) val=$&half rise=1 td=3n targ v(ckp) val=$&half fall=1 td=3n
meas tran in_period trig v(ckp) val=$&half rise=1 td=3n targ v(ckp) val=$&half rise=2 td=3n
meas tran direct_high trig v(direct) val=$&half rise=1 td=3n targ v(direct) val=$&half fall=1 td=3n
meas tran offset_high trig v(offset) val=$&half rise=1 td=3.3n targ v(offset) val=$&half fall=1 td=3.3n
meas tran out_edge_10 when v(direct)=$&low_level rise=1 td=3n
meas tran out_edge_90 when v(direct)=$&high_level rise=1 td=3n
let step_delay = (offset_rise-direct_rise)/4
let duty_in = in_high/in_period
let duty_direct = direct_high/in_period
let duty_offset = offset_high/in_period
let rise_time = out_edge_90-out_edge_10
meas tran supply avg i(vdirectsupply) from=3.2n to=4.2n
let power_uw = -supply*supply_level*1e6
print step_delay duty_in duty_direct duty_offset rise_time power_uw
.endc
.end
