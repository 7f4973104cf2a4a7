* integrator bench: swing, slope, ramp linearity, mid-level, settling and supply current
.include corner.spice
.include ../../spice/bias.sp
.include ../../spice/integrator.sp

* run settings: clock frequency, band code and clock duty
.param fclk=2.0g band=4 duty=0.5 tdel=0.2n tstop=14n

* supplies: the integrator on its own source for its current
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Xb vbn vbp vcm vwl vwh vdd 0 bias

* band code
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}

* clock: complementary pulses through 50 Ohm, 20 ps edges, into an inverter pair
Vckp srcp 0 pulse(0 {vdd} {tdel} 20p 20p {duty/fclk-20p} {1/fclk})
Vckn srcn 0 pulse({vdd} 0 {tdel} 20p 20p {duty/fclk-20p} {1/fclk})
Rckp srcp inp 50
Rckn srcn inn 50
Nip ckib inp vdd vdd pmos_rvt l=20n nfin=6
Nin ckib inp 0 0 nmos_rvt l=20n nfin=6
Njp cki inn vdd vdd pmos_rvt l=20n nfin=6
Njn cki inn 0 0 nmos_rvt l=20n nfin=6

* reset released at the third rising edge of cki
Vrst rst 0 pwl(0 {vdd} {tdel+2/fclk} {vdd} {tdel+2/fclk+20p} 0)

Xi cki ckib b0 b1 b2 rst vbn vbp vcm ca cb vddi 0 integrator

* track-and-hold loads
Cha ca 0 20f
Chb cb 0 20f

* settings readable from the control script
Vpf pf 0 {fclk}
Vpt pt 0 {tdel+2/fclk}
Vps ps 0 {tstop}

.control
set num_threads=1
pre_osdi bsimcmg.osdi
op
let tend = v(ps)
tran 1p $&tend
let per = 1/v(pf)[0]
let trel = v(pt)[0]
let tend = v(ps)[0]
let vsup = v(vdd)[0]
let t1 = tend-4*per

* swing and mid-level over the last 4 periods
meas tran camax max v(ca) from=$&t1 to=$&tend
meas tran camin min v(ca) from=$&t1 to=$&tend
meas tran cbmax max v(cb) from=$&t1 to=$&tend
meas tran cbmin min v(cb) from=$&t1 to=$&tend
meas tran caavg avg v(ca) from=$&t1 to=$&tend
meas tran cbavg avg v(cb) from=$&t1 to=$&tend
meas tran cmavg avg v(vcm) from=$&t1 to=$&tend
meas tran iddi avg i(Vddi) from=$&t1 to=$&tend
let capp = camax-camin
let cbpp = cbmax-cbmin
let camid = caavg-cmavg
let cbmid = cbavg-cmavg
let camidpt = (camax+camin)/2-cmavg
let idd = -iddi
let pint = idd*vsup
let fck = v(pf)[0]
echo "integrator: f $&fck Hz, swing ca $&capp V, cb $&cbpp V"
echo "integrator: mean - vcm ca $&camid V, cb $&cbmid V; midpoint - vcm ca $&camidpt V"
echo "integrator: supply current $&idd A, power $&pint W"

* slope at 25 % and 75 % of a falling and a rising ramp of ca, as chords over 10 % of the swing
let vhalf = vsup/2
let lf20 = camax-0.20*capp
let lf30 = camax-0.30*capp
let lf70 = camax-0.70*capp
let lf80 = camax-0.80*capp
meas tran tckr when v(cki)=$&vhalf rise=1 td=$&t1
meas tran tckf when v(cki)=$&vhalf fall=1 td=$&tckr
meas tran tf20 when v(ca)=$&lf20 fall=1 td=$&tckr
meas tran tf30 when v(ca)=$&lf30 fall=1 td=$&tckr
meas tran tf70 when v(ca)=$&lf70 fall=1 td=$&tckr
meas tran tf80 when v(ca)=$&lf80 fall=1 td=$&tckr
meas tran tr20 when v(ca)=$&lf80 rise=1 td=$&tckf
meas tran tr30 when v(ca)=$&lf70 rise=1 td=$&tckf
meas tran tr70 when v(ca)=$&lf30 rise=1 td=$&tckf
meas tran tr80 when v(ca)=$&lf20 rise=1 td=$&tckf
let sf25 = 0.1*capp/(tf30-tf20)
let sf75 = 0.1*capp/(tf80-tf70)
let sr25 = 0.1*capp/(tr30-tr20)
let sr75 = 0.1*capp/(tr80-tr70)
let linf = sf75/sf25-1
let linr = sr75/sr25-1
echo "integrator: falling slope at 25 % $&sf25 V/s, at 75 % $&sf75 V/s, change $&linf"
echo "integrator: rising slope at 25 % $&sr25 V/s, at 75 % $&sr75 V/s, change $&linr"

* settling of the per-period mean from the release of rst, within 3 mV of its final value
let k = 0
let tset = 0
let nper = floor((t1-trel)/per)
while k < nper
  let a = trel+k*per
  let b = a+per
  meas tran ma avg v(ca) from=$&a to=$&b
  meas tran mb avg v(cb) from=$&a to=$&b
  if abs(ma-caavg) > 0.003
    let tset = b-trel
  end
  if abs(mb-cbavg) > 0.003
    let tset = b-trel
  end
  let k = k+1
end
echo "integrator: mean settles within 3 mV $&tset s after the release of rst"

* servo state for presets (nodes inside the instance)
meas tran za avg v(xi.za) from=$&t1 to=$&tend
meas tran zb avg v(xi.zb) from=$&t1 to=$&tend
meas tran ga avg v(xi.ga) from=$&t1 to=$&tend
meas tran gb avg v(xi.gb) from=$&t1 to=$&tend
meas tran sa avg v(xi.sa) from=$&t1 to=$&tend
meas tran sb avg v(xi.sb) from=$&t1 to=$&tend
echo "integrator: servo xi.za $&za xi.zb $&zb xi.sa $&sa xi.sb $&sb"
echo "integrator: servo xi.ga $&ga xi.gb $&gb"
let vcn = v(xi.vcn)[0]
let vcp = v(xi.vcp)[0]
echo "integrator: bias xi.vcn $&vcn xi.vcp $&vcp vcm $&cmavg"
.endc
.end
