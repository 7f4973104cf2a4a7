* dcc bench: cki duty and settling, ckib skew, power
.include corner.spice
.include ../../spice/inbuf.sp
.include ../../spice/dcc.sp
.param freq=2.0g duty=0.5
.csparam supply_level={vdd}

* clock through 50 ohm and inbuf
* Ramp the supplies from 0 V. The DC operating point at full supply can fail or converge falsely at ff_cold.
vsupply vdd 0 pwl(0 0 50p {vdd})
vclock source 0 pulse(0 {vdd} 100p 25p 25p {duty/freq-25p} {1/freq})
rsource source clk_in 50
xinbuf clk_in ckp ckn vdd 0 inbuf
cckn ckn 0 1.5f

* corrector on its own supply, into two integrators' switch gates
vdccsupply vdcc 0 pwl(0 0 50p {vdd})
xdcc ckp cki ckib vdcc 0 dcc
ccki cki 0 4f
cckib ckib 0 4f

.control
set num_threads=1
pre_osdi bsimcmg.osdi
tran 1p 25n
let half = supply_level/2

* settling: cki duty over the first full period after each time
let times = vector(7)
let times[0] = 2.5n
let times[1] = 5n
let times[2] = 7.5n
let times[3] = 10n
let times[4] = 12.5n
let times[5] = 15n
let times[6] = 20n
let index = 0
while index < 7
  let at = times[index]
  meas tran rise_a when v(cki)=$&half rise=1 from=$&at
  meas tran fall_a when v(cki)=$&half fall=1 from=$&rise_a
  meas tran rise_b when v(cki)=$&half rise=1 from=$&fall_a
  let duty_cki = (fall_a-rise_a)/(rise_b-rise_a)
  print at duty_cki
  let index = index+1
end

* final duty of ckp and cki, rising delay, cki and ckib crossing skews
meas tran in_rise when v(ckp)=$&half rise=1 from=22.5n
meas tran in_fall when v(ckp)=$&half fall=1 from=$&in_rise
meas tran in_next when v(ckp)=$&half rise=1 from=$&in_fall
meas tran out_rise when v(cki)=$&half rise=1 from=$&in_rise
meas tran out_fall when v(cki)=$&half fall=1 from=$&out_rise
meas tran out_next when v(cki)=$&half rise=1 from=$&out_fall
let comp_from = out_rise-50p
meas tran comp_fall when v(ckib)=$&half fall=1 from=$&comp_from
let comp_from = out_fall-50p
meas tran comp_rise when v(ckib)=$&half rise=1 from=$&comp_from
let duty_in = (in_fall-in_rise)/(in_next-in_rise)
let duty_cki = (out_fall-out_rise)/(out_next-out_rise)
let duty_error_pct = 100*(duty_cki-0.5)
let rise_delay = out_rise-in_rise
let skew_rise = out_rise-comp_fall
let skew_fall = out_fall-comp_rise
meas tran supply avg i(vdccsupply) from=20n to=25n
let power_uw = -supply*supply_level*1e6
print duty_in duty_cki duty_error_pct rise_delay skew_rise skew_fall power_uw
.endc
.end
