* outbuf select bench: pulse widths when the first step changes at every phase
.include corner.spice
.include ../../spice/inbuf.sp
.include ../../spice/outbuf.sp
.param freq=2.0g step=1.02n
.csparam supply_level={vdd}

* clock through 50 ohm and inbuf
* Ramp the supplies from 0 V. The DC operating point at full supply can fail or converge falsely at ff_cold.
vsupply vdd 0 pwl(0 0 50p {vdd})
vclock source 0 pulse(0 {vdd} 100p 25p 25p {0.5/freq-25p} {1/freq})
rsource source clk_in 50
xinbuf clk_in ckp ckn vdd 0 inbuf
cckn ckn 0 1.5f

* offs0 toggles every two periods plus 20 ps once the steps have started, so each direction walks
* the whole period in 40 ps steps
voffs offs 0 pulse(0 {vdd} 4n 10p 10p {step-10p} {2*step})
xout ckp offs 0 0 0 out vdd 0 outbuf
cout out 0 20f

.control
set num_threads=1
pre_osdi bsimcmg.osdi
tran 1p 29n 0 2p
let half = supply_level/2

* find the narrowest high and low pulses after the first toggle
meas tran first when v(out)=$&half rise=1 from=3.9n
let minimum_high = 1
let minimum_low = 1
let maximum_low = 0
let count = 0
let start = first
while count < 34
  meas tran fall_at when v(out)=$&half fall=1 from=$&start
  meas tran rise_at when v(out)=$&half rise=1 from=$&fall_at
  let high_width = fall_at-start
  let low_width = rise_at-fall_at
  if high_width < minimum_high
    let minimum_high = high_width
  end
  if low_width < minimum_low
    let minimum_low = low_width
  end
  if low_width > maximum_low
    let maximum_low = low_width
  end
  let start = rise_at
  let count = count+1
end
print minimum_high minimum_low maximum_low start
.endc
.end
