* bias block bench: reference currents, levels, supply sensitivity and start-up
.include corner.spice
.include ../../spice/bias.sp

* supplies: the bias block on Vdd, the probe source on Vdp
Vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
Vdp vdp 0 dc {vdd} pwl(0 0 1n {vdd})
Xb vbn vbp vcm vwl vwh vdd 0 bias

* probes of the vbn and vbp definitions, drains at vdd/2
Vpn pn 0 {vdd/2}
Npn pn vbn 0 0 nmos_rvt l=40n nfin=2
Vpp pp 0 {vdd/2}
Npp pp vbp vdp vdp pmos_rvt l=40n nfin=2

* corner passives for the I/C figure
Vpc pc 0 {cfac}

* gate loads of the other blocks
Cln vbn 0 2f
Clp vbp vdp 2f

.control
set num_threads=1
pre_osdi bsimcmg.osdi
op
let vsup = v(vdd)
let isink = -i(Vpn)
let isource = i(Vpp)
let ibias = -i(Vdd)
let pbias = vsup*ibias
let whi = v(vwh)-v(vcm)
let wlo = v(vcm)-v(vwl)
let cmerr = v(vcm)-vsup/2
echo "bias: vdd $&vsup V"
echo "bias: vbn $&v(vbn) V, vbp $&v(vbp) V"
echo "bias: sink at vbn $&isink A, source at vbp $&isource A"
echo "bias: vcm $&v(vcm) V (vcm - vdd/2 = $&cmerr V), vwh - vcm $&whi V, vcm - vwl $&wlo V"
echo "bias: supply current $&ibias A, power $&pbias W"
let icrel = isink/5e-6/v(pc)
echo "bias: I/C relative to 5 uA on 64 fF x cfac $&icrel"
* supply sensitivity of the sink current, static, +-10 mV
let vlo = vsup-0.01
let vhi = vsup+0.01
alter Vdd dc = $&vlo
op
let ilo = -i(Vpn)
alter Vdd dc = $&op1.vhi
op
let ihi = -i(Vpn)
let sens = (ihi-op2.ilo)/op1.isink/0.02
echo "bias: sink current sensitivity $&sens per volt of vdd"
alter Vdd dc = $&op1.vsup
* power-up from 0 V, 1 ns supply ramp
tran 10p 200n
meas tran vbn20 find v(vbn) at=20n
meas tran vbnend find v(vbn) at=200n
meas tran vcm100 find v(vcm) at=100n
meas tran vcm200 find v(vcm) at=200n
let vbnerr = vbnend-vbn20
echo "bias: start-up vbn at 20 ns $&vbn20 V, change to 200 ns $&vbnerr V"
echo "bias: start-up vcm at 100 ns $&vcm100 V, at 200 ns $&vcm200 V"
.endc
.end
