* inbuf bench: delays, p and n crossing, input capacitance
.include corner.spice
.include ../../spice/inbuf.sp
.param freq=2.0g edge=25p load=3f
.csparam supply_level={vdd}

* clock through 50 ohm, receiver loaded equally on p and n
* Ramp the supplies from 0 V. The DC operating point at full supply can fail or converge falsely at ff_cold.
vsupply vdd 0 pwl(0 0 50p {vdd})
vclock source 0 pulse(0 {vdd} 100p {edge} {edge} {0.5/freq-edge} {1/freq})
rsource source clk_in 50
xinbuf clk_in ckp ckn vdd 0 inbuf
cckp ckp 0 {load}
cckn ckn 0 {load}

.control
set num_threads=1
pre_osdi bsimcmg.osdi
tran 1p 2n
let half = supply_level/2

* delays from the 50 ohm input node
meas tran p_rise trig v(clk_in) val=$&half rise=3 targ v(ckp) val=$&half rise=3
meas tran p_fall trig v(clk_in) val=$&half fall=3 targ v(ckp) val=$&half fall=3
meas tran n_fall trig v(clk_in) val=$&half rise=3 targ v(ckn) val=$&half fall=3
* The supply ramp gives ckn one extra rising crossing at the start.
meas tran n_rise trig v(clk_in) val=$&half fall=3 targ v(ckn) val=$&half rise=4
let skew_rise_edge = p_rise-n_fall
let skew_fall_edge = p_fall-n_rise

* crossing level of p and n, as a fraction of the supply
let difference = v(ckp)-v(ckn)
meas tran cross_up when difference=0 rise=3
meas tran cross_down when difference=0 fall=3
meas tran level_up find v(ckp) at=cross_up
meas tran level_down find v(ckp) at=cross_down
let crossing_up = level_up/supply_level
let crossing_down = level_down/supply_level

* input capacitance from the charge drawn on one rising edge
meas tran charge integ i(vclock) from=1.08n to=1.3n
let input_ff = -charge/supply_level*1e15
meas tran supply avg i(vsupply) from=1n to=2n
let power_uw = -supply*supply_level*1e6
print skew_rise_edge skew_fall_edge crossing_up crossing_down input_ff power_uw
.endc
.end
