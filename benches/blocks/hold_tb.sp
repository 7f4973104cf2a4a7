* hold and hold_trim block bench
* Tracking, pedestal and trim DAC steps at the included corner (swap tt.spice for ss, ff or ff_cold);
* hold drift over 200 ns always at ff 125 C, in a second circuit built in .control.
.include ../corners/tt.spice
.include ../../spice/hold.sp
.include ../../spice/hold_trim.sp
.param cin={64f*cfac} cld={8f+18f*cfac} iint={0.8e9*(cin+cld)}

* integrator model: 64 fF*cfac charged by +-iint switched every 250 ps, iint sized for 0.8 mV/ps with the hold's load, vcm at t=0 rising
.subckt tb_int n vcm
Ci n 0 {cin}
Ii 0 n PULSE({iint} {-iint} 125p 1p 1p 248p 500p)
Rd n vcm 100meg
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
* vbn: 5 uA into the reference nmos_rvt l=40n nfin=2
ib vdd vbn 5u
Nref vbn vbn vss vss nmos_rvt l=40n nfin=2
* cfac as a node voltage for the measurements
Vpcf pcf 0 {cfac}

* running hold, never freezes
XIrun irun vcm tb_int
XR irun orun vss vss vss vss vss vss vss vbn vdd vss hold
* pedestal holds: falling ramp at vcm+60, vcm, vcm-60 mV; rising at vcm-60, vcm, vcm+60 mV
XIf1 if1 vcm tb_int
Vff1 fsf1 0 PWL(0 0 1167.5p 0 1182.5p {vdd})
Rff1 fsf1 ff1 300
Xf1 if1 of1 ff1 vss vss vss vss vss vss vbn vdd vss hold
XIf0 if0 vcm tb_int
Vff0 fsf0 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rff0 fsf0 ff0 300
Xf0 if0 of0 ff0 vss vss vss vss vss vss vbn vdd vss hold
XIf2 if2 vcm tb_int
Vff2 fsf2 0 PWL(0 0 1317.5p 0 1332.5p {vdd})
Rff2 fsf2 ff2 300
Xf2 if2 of2 ff2 vss vss vss vss vss vss vbn vdd vss hold
XIr1 ir1 vcm tb_int
Vfr1 fsr1 0 PWL(0 0 917.5p 0 932.5p {vdd})
Rfr1 fsr1 fr1 300
Xr1 ir1 or1 fr1 vss vss vss vss vss vss vbn vdd vss hold
XIr0 ir0 vcm tb_int
Vfr0 fsr0 0 PWL(0 0 992.5p 0 1007.5p {vdd})
Rfr0 fsr0 fr0 300
Xr0 ir0 or0 fr0 vss vss vss vss vss vss vbn vdd vss hold
XIr2 ir2 vcm tb_int
Vfr2 fsr2 0 PWL(0 0 1067.5p 0 1082.5p {vdd})
Rfr2 fsr2 fr2 300
Xr2 ir2 or2 fr2 vss vss vss vss vss vss vbn vdd vss hold
* trim DAC: codes +1 +32 +63 -1 -63, slope 1 frozen on the falling ramp, slope 0 on the rising ramp
XId1p1 id1p1 vcm tb_int
Vfd1p1 fsd1p1 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rfd1p1 fsd1p1 fd1p1 300
Rd1p1b0 d1p1b0 vdd 1k
Rd1p1b1 d1p1b1 vss 1k
Rd1p1b2 d1p1b2 vss 1k
Rd1p1b3 d1p1b3 vss 1k
Rd1p1b4 d1p1b4 vss 1k
Rd1p1b5 d1p1b5 vss 1k
Rd1p1sl d1p1sl vdd 1k
Rd1p1sg d1p1sg vss 1k
Xd1p1 id1p1 od1p1 fd1p1 d1p1p0 d1p1p1 d1p1p2 d1p1p3 d1p1p4 d1p1p5 vbn vdd vss hold
XTd1p1 fd1p1 d1p1sl d1p1sg d1p1b0 d1p1b1 d1p1b2 d1p1b3 d1p1b4 d1p1b5 d1p1p0 d1p1p1 d1p1p2 d1p1p3 d1p1p4 d1p1p5 vdd vss hold_trim
XId1p32 id1p32 vcm tb_int
Vfd1p32 fsd1p32 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rfd1p32 fsd1p32 fd1p32 300
Rd1p32b0 d1p32b0 vss 1k
Rd1p32b1 d1p32b1 vss 1k
Rd1p32b2 d1p32b2 vss 1k
Rd1p32b3 d1p32b3 vss 1k
Rd1p32b4 d1p32b4 vss 1k
Rd1p32b5 d1p32b5 vdd 1k
Rd1p32sl d1p32sl vdd 1k
Rd1p32sg d1p32sg vss 1k
Xd1p32 id1p32 od1p32 fd1p32 d1p32p0 d1p32p1 d1p32p2 d1p32p3 d1p32p4 d1p32p5 vbn vdd vss hold
XTd1p32 fd1p32 d1p32sl d1p32sg d1p32b0 d1p32b1 d1p32b2 d1p32b3 d1p32b4 d1p32b5 d1p32p0 d1p32p1 d1p32p2 d1p32p3 d1p32p4 d1p32p5 vdd vss hold_trim
XId1p63 id1p63 vcm tb_int
Vfd1p63 fsd1p63 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rfd1p63 fsd1p63 fd1p63 300
Rd1p63b0 d1p63b0 vdd 1k
Rd1p63b1 d1p63b1 vdd 1k
Rd1p63b2 d1p63b2 vdd 1k
Rd1p63b3 d1p63b3 vdd 1k
Rd1p63b4 d1p63b4 vdd 1k
Rd1p63b5 d1p63b5 vdd 1k
Rd1p63sl d1p63sl vdd 1k
Rd1p63sg d1p63sg vss 1k
Xd1p63 id1p63 od1p63 fd1p63 d1p63p0 d1p63p1 d1p63p2 d1p63p3 d1p63p4 d1p63p5 vbn vdd vss hold
XTd1p63 fd1p63 d1p63sl d1p63sg d1p63b0 d1p63b1 d1p63b2 d1p63b3 d1p63b4 d1p63b5 d1p63p0 d1p63p1 d1p63p2 d1p63p3 d1p63p4 d1p63p5 vdd vss hold_trim
XId1m1 id1m1 vcm tb_int
Vfd1m1 fsd1m1 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rfd1m1 fsd1m1 fd1m1 300
Rd1m1b0 d1m1b0 vdd 1k
Rd1m1b1 d1m1b1 vss 1k
Rd1m1b2 d1m1b2 vss 1k
Rd1m1b3 d1m1b3 vss 1k
Rd1m1b4 d1m1b4 vss 1k
Rd1m1b5 d1m1b5 vss 1k
Rd1m1sl d1m1sl vdd 1k
Rd1m1sg d1m1sg vdd 1k
Xd1m1 id1m1 od1m1 fd1m1 d1m1p0 d1m1p1 d1m1p2 d1m1p3 d1m1p4 d1m1p5 vbn vdd vss hold
XTd1m1 fd1m1 d1m1sl d1m1sg d1m1b0 d1m1b1 d1m1b2 d1m1b3 d1m1b4 d1m1b5 d1m1p0 d1m1p1 d1m1p2 d1m1p3 d1m1p4 d1m1p5 vdd vss hold_trim
XId1m63 id1m63 vcm tb_int
Vfd1m63 fsd1m63 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rfd1m63 fsd1m63 fd1m63 300
Rd1m63b0 d1m63b0 vdd 1k
Rd1m63b1 d1m63b1 vdd 1k
Rd1m63b2 d1m63b2 vdd 1k
Rd1m63b3 d1m63b3 vdd 1k
Rd1m63b4 d1m63b4 vdd 1k
Rd1m63b5 d1m63b5 vdd 1k
Rd1m63sl d1m63sl vdd 1k
Rd1m63sg d1m63sg vdd 1k
Xd1m63 id1m63 od1m63 fd1m63 d1m63p0 d1m63p1 d1m63p2 d1m63p3 d1m63p4 d1m63p5 vbn vdd vss hold
XTd1m63 fd1m63 d1m63sl d1m63sg d1m63b0 d1m63b1 d1m63b2 d1m63b3 d1m63b4 d1m63b5 d1m63p0 d1m63p1 d1m63p2 d1m63p3 d1m63p4 d1m63p5 vdd vss hold_trim
XId0p1 id0p1 vcm tb_int
Vfd0p1 fsd0p1 0 PWL(0 0 992.5p 0 1007.5p {vdd})
Rfd0p1 fsd0p1 fd0p1 300
Rd0p1b0 d0p1b0 vdd 1k
Rd0p1b1 d0p1b1 vss 1k
Rd0p1b2 d0p1b2 vss 1k
Rd0p1b3 d0p1b3 vss 1k
Rd0p1b4 d0p1b4 vss 1k
Rd0p1b5 d0p1b5 vss 1k
Rd0p1sl d0p1sl vss 1k
Rd0p1sg d0p1sg vss 1k
Xd0p1 id0p1 od0p1 fd0p1 d0p1p0 d0p1p1 d0p1p2 d0p1p3 d0p1p4 d0p1p5 vbn vdd vss hold
XTd0p1 fd0p1 d0p1sl d0p1sg d0p1b0 d0p1b1 d0p1b2 d0p1b3 d0p1b4 d0p1b5 d0p1p0 d0p1p1 d0p1p2 d0p1p3 d0p1p4 d0p1p5 vdd vss hold_trim
XId0p32 id0p32 vcm tb_int
Vfd0p32 fsd0p32 0 PWL(0 0 992.5p 0 1007.5p {vdd})
Rfd0p32 fsd0p32 fd0p32 300
Rd0p32b0 d0p32b0 vss 1k
Rd0p32b1 d0p32b1 vss 1k
Rd0p32b2 d0p32b2 vss 1k
Rd0p32b3 d0p32b3 vss 1k
Rd0p32b4 d0p32b4 vss 1k
Rd0p32b5 d0p32b5 vdd 1k
Rd0p32sl d0p32sl vss 1k
Rd0p32sg d0p32sg vss 1k
Xd0p32 id0p32 od0p32 fd0p32 d0p32p0 d0p32p1 d0p32p2 d0p32p3 d0p32p4 d0p32p5 vbn vdd vss hold
XTd0p32 fd0p32 d0p32sl d0p32sg d0p32b0 d0p32b1 d0p32b2 d0p32b3 d0p32b4 d0p32b5 d0p32p0 d0p32p1 d0p32p2 d0p32p3 d0p32p4 d0p32p5 vdd vss hold_trim
XId0p63 id0p63 vcm tb_int
Vfd0p63 fsd0p63 0 PWL(0 0 992.5p 0 1007.5p {vdd})
Rfd0p63 fsd0p63 fd0p63 300
Rd0p63b0 d0p63b0 vdd 1k
Rd0p63b1 d0p63b1 vdd 1k
Rd0p63b2 d0p63b2 vdd 1k
Rd0p63b3 d0p63b3 vdd 1k
Rd0p63b4 d0p63b4 vdd 1k
Rd0p63b5 d0p63b5 vdd 1k
Rd0p63sl d0p63sl vss 1k
Rd0p63sg d0p63sg vss 1k
Xd0p63 id0p63 od0p63 fd0p63 d0p63p0 d0p63p1 d0p63p2 d0p63p3 d0p63p4 d0p63p5 vbn vdd vss hold
XTd0p63 fd0p63 d0p63sl d0p63sg d0p63b0 d0p63b1 d0p63b2 d0p63b3 d0p63b4 d0p63b5 d0p63p0 d0p63p1 d0p63p2 d0p63p3 d0p63p4 d0p63p5 vdd vss hold_trim
XId0m1 id0m1 vcm tb_int
Vfd0m1 fsd0m1 0 PWL(0 0 992.5p 0 1007.5p {vdd})
Rfd0m1 fsd0m1 fd0m1 300
Rd0m1b0 d0m1b0 vdd 1k
Rd0m1b1 d0m1b1 vss 1k
Rd0m1b2 d0m1b2 vss 1k
Rd0m1b3 d0m1b3 vss 1k
Rd0m1b4 d0m1b4 vss 1k
Rd0m1b5 d0m1b5 vss 1k
Rd0m1sl d0m1sl vss 1k
Rd0m1sg d0m1sg vdd 1k
Xd0m1 id0m1 od0m1 fd0m1 d0m1p0 d0m1p1 d0m1p2 d0m1p3 d0m1p4 d0m1p5 vbn vdd vss hold
XTd0m1 fd0m1 d0m1sl d0m1sg d0m1b0 d0m1b1 d0m1b2 d0m1b3 d0m1b4 d0m1b5 d0m1p0 d0m1p1 d0m1p2 d0m1p3 d0m1p4 d0m1p5 vdd vss hold_trim
XId0m63 id0m63 vcm tb_int
Vfd0m63 fsd0m63 0 PWL(0 0 992.5p 0 1007.5p {vdd})
Rfd0m63 fsd0m63 fd0m63 300
Rd0m63b0 d0m63b0 vdd 1k
Rd0m63b1 d0m63b1 vdd 1k
Rd0m63b2 d0m63b2 vdd 1k
Rd0m63b3 d0m63b3 vdd 1k
Rd0m63b4 d0m63b4 vdd 1k
Rd0m63b5 d0m63b5 vdd 1k
Rd0m63sl d0m63sl vss 1k
Rd0m63sg d0m63sg vdd 1k
Xd0m63 id0m63 od0m63 fd0m63 d0m63p0 d0m63p1 d0m63p2 d0m63p3 d0m63p4 d0m63p5 vbn vdd vss hold
XTd0m63 fd0m63 d0m63sl d0m63sg d0m63b0 d0m63b1 d0m63b2 d0m63b3 d0m63b4 d0m63b5 d0m63p0 d0m63p1 d0m63p2 d0m63p3 d0m63p4 d0m63p5 vdd vss hold_trim
* code 0 -> +32 written 250 ps (w1) / 500 ps (w0) after the freeze: w1 slope 1 (up=1), w0 slope 0 (up=0)
XIw1 iw1 vcm tb_int
Vfw1 fsw1 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rfw1 fsw1 fw1 300
Rw1b0 w1b0 vss 1k
Rw1b1 w1b1 vss 1k
Rw1b2 w1b2 vss 1k
Rw1b3 w1b3 vss 1k
Rw1b4 w1b4 vss 1k
Vww1 wsw1 0 PWL(0 0 1490p 0 1510p {vdd})
Rww1 wsw1 w1b5 1k
Rw1sl w1sl vdd 1k
Rw1sg w1sg vss 1k
Xw1 iw1 ow1 fw1 w1p0 w1p1 w1p2 w1p3 w1p4 w1p5 vbn vdd vss hold
XTw1 fw1 w1sl w1sg w1b0 w1b1 w1b2 w1b3 w1b4 w1b5 w1p0 w1p1 w1p2 w1p3 w1p4 w1p5 vdd vss hold_trim
XIw0 iw0 vcm tb_int
Vfw0 fsw0 0 PWL(0 0 992.5p 0 1007.5p {vdd})
Rfw0 fsw0 fw0 300
Rw0b0 w0b0 vss 1k
Rw0b1 w0b1 vss 1k
Rw0b2 w0b2 vss 1k
Rw0b3 w0b3 vss 1k
Rw0b4 w0b4 vss 1k
Vww0 wsw0 0 PWL(0 0 1490p 0 1510p {vdd})
Rww0 wsw0 w0b5 1k
Rw0sl w0sl vss 1k
Rw0sg w0sg vss 1k
Xw0 iw0 ow0 fw0 w0p0 w0p1 w0p2 w0p3 w0p4 w0p5 vbn vdd vss hold
XTw0 fw0 w0sl w0sg w0b0 w0b1 w0b2 w0b3 w0b4 w0b5 w0p0 w0p1 w0p2 w0p3 w0p4 w0p5 vdd vss hold_trim
* slope latched by the freeze edge itself: slope 0 -> 1 with frz, code +32 on the falling ramp
XIls ils vcm tb_int
Vfls fsls 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rfls fsls fls 300
Rlsb0 lsb0 vss 1k
Rlsb1 lsb1 vss 1k
Rlsb2 lsb2 vss 1k
Rlsb3 lsb3 vss 1k
Rlsb4 lsb4 vss 1k
Rlsb5 lsb5 vdd 1k
Rlssg lssg vss 1k
Vls lss 0 PWL(0 0 1242.5p 0 1257.5p {vdd})
Rls lss lssl 1k
Xls ils ols fls lsp0 lsp1 lsp2 lsp3 lsp4 lsp5 vbn vdd vss hold
XTls fls lssl lssg lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsp0 lsp1 lsp2 lsp3 lsp4 lsp5 vdd vss hold_trim

.ic v(irun)={vdd/2} v(if1)={vdd/2} v(if0)={vdd/2} v(if2)={vdd/2} v(ir1)={vdd/2} v(ir0)={vdd/2} v(ir2)={vdd/2} v(id1p1)={vdd/2} v(id1p32)={vdd/2} v(id1p63)={vdd/2} v(id1m1)={vdd/2} v(id1m63)={vdd/2} v(id0p1)={vdd/2} v(id0p32)={vdd/2} v(id0p63)={vdd/2} v(id0m1)={vdd/2} v(id0m63)={vdd/2} v(iw1)={vdd/2} v(iw0)={vdd/2} v(ils)={vdd/2}

.control
set num_threads=1
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set wr_singlescale
tran 1p 1750p
let vh=v(vdd)[0]/2
let vddv=v(vdd)[0]
let cf=v(pcf)[0]
echo
echo '=== hold bench at the included corner (vdd, temp from the corner header)'
print vddv cf
* input swing, slope and the hold's load on the integrator node
meas tran ipp pp v(irun) from=500p to=1500p
meas tran sr1 find v(irun) at=950p
meas tran sr2 find v(irun) at=1050p
meas tran sf1 find v(irun) at=1200p
meas tran sf2 find v(irun) at=1300p
let sr=(sr2-sr1)/100p
let sf=(sf2-sf1)/100p
let cload=0.8e9*(64e-15*cf+8e-15+18e-15*cf)*250e-12/ipp-64e-15*cf
let ipp_mv=ipp*1e3
let sr_mvps=sr*1e-9
let sf_mvps=sf*1e-9
let cload_ff=cload*1e15
echo 'input triangle: pp (mV), slope rising / falling (mV/ps), hold load on in while tracking (fF)'
print ipp_mv sr_mvps sf_mvps cload_ff
echo
echo '--- pedestal: held - running(t_f); t_f = frz crossing vdd/2; +60 ps and +300 ps after t_f'
meas tran tf1 when v(ff1)=$&vh rise=1
meas tran rf1 find v(orun) at=$&tf1
let tp60=tf1+60p
let tp300=tf1+300p
meas tran h60f1 find v(of1) at=$&tp60
meas tran h300f1 find v(of1) at=$&tp300
let tm=tf1-10p
let tq=tf1+10p
meas tran raf1 find v(orun) at=$&tm
meas tran rbf1 find v(orun) at=$&tq
let sf1=(rbf1-raf1)/20p
let lev_f1_mv=(rf1-vh)*1e3
let ped60_f1_mv=(h60f1-rf1)*1e3
let ped_f1_mv=(h300f1-rf1)*1e3
let ped_f1_ps=(h300f1-rf1)/sf1*1e12
let ped_f1_ps08=(h300f1-rf1)/0.8e9*1e12
echo 'f1 (falling): level-vcm, pedestal at +60 ps, at +300 ps (mV), as later sampling (ps) at the local slope, |pedestal| / 0.8 mV/ps'
print lev_f1_mv ped60_f1_mv ped_f1_mv ped_f1_ps ped_f1_ps08
meas tran tf0 when v(ff0)=$&vh rise=1
meas tran rf0 find v(orun) at=$&tf0
let tp60=tf0+60p
let tp300=tf0+300p
meas tran h60f0 find v(of0) at=$&tp60
meas tran h300f0 find v(of0) at=$&tp300
let tm=tf0-10p
let tq=tf0+10p
meas tran raf0 find v(orun) at=$&tm
meas tran rbf0 find v(orun) at=$&tq
let sf0=(rbf0-raf0)/20p
let lev_f0_mv=(rf0-vh)*1e3
let ped60_f0_mv=(h60f0-rf0)*1e3
let ped_f0_mv=(h300f0-rf0)*1e3
let ped_f0_ps=(h300f0-rf0)/sf0*1e12
let ped_f0_ps08=(h300f0-rf0)/0.8e9*1e12
echo 'f0 (falling): level-vcm, pedestal at +60 ps, at +300 ps (mV), as later sampling (ps) at the local slope, |pedestal| / 0.8 mV/ps'
print lev_f0_mv ped60_f0_mv ped_f0_mv ped_f0_ps ped_f0_ps08
meas tran tf2 when v(ff2)=$&vh rise=1
meas tran rf2 find v(orun) at=$&tf2
let tp60=tf2+60p
let tp300=tf2+300p
meas tran h60f2 find v(of2) at=$&tp60
meas tran h300f2 find v(of2) at=$&tp300
let tm=tf2-10p
let tq=tf2+10p
meas tran raf2 find v(orun) at=$&tm
meas tran rbf2 find v(orun) at=$&tq
let sf2=(rbf2-raf2)/20p
let lev_f2_mv=(rf2-vh)*1e3
let ped60_f2_mv=(h60f2-rf2)*1e3
let ped_f2_mv=(h300f2-rf2)*1e3
let ped_f2_ps=(h300f2-rf2)/sf2*1e12
let ped_f2_ps08=(h300f2-rf2)/0.8e9*1e12
echo 'f2 (falling): level-vcm, pedestal at +60 ps, at +300 ps (mV), as later sampling (ps) at the local slope, |pedestal| / 0.8 mV/ps'
print lev_f2_mv ped60_f2_mv ped_f2_mv ped_f2_ps ped_f2_ps08
meas tran tr1 when v(fr1)=$&vh rise=1
meas tran rr1 find v(orun) at=$&tr1
let tp60=tr1+60p
let tp300=tr1+300p
meas tran h60r1 find v(or1) at=$&tp60
meas tran h300r1 find v(or1) at=$&tp300
let tm=tr1-10p
let tq=tr1+10p
meas tran rar1 find v(orun) at=$&tm
meas tran rbr1 find v(orun) at=$&tq
let sr1=(rbr1-rar1)/20p
let lev_r1_mv=(rr1-vh)*1e3
let ped60_r1_mv=(h60r1-rr1)*1e3
let ped_r1_mv=(h300r1-rr1)*1e3
let ped_r1_ps=(h300r1-rr1)/sr1*1e12
let ped_r1_ps08=(h300r1-rr1)/0.8e9*1e12
echo 'r1 (rising): level-vcm, pedestal at +60 ps, at +300 ps (mV), as later sampling (ps) at the local slope, |pedestal| / 0.8 mV/ps'
print lev_r1_mv ped60_r1_mv ped_r1_mv ped_r1_ps ped_r1_ps08
meas tran tr0 when v(fr0)=$&vh rise=1
meas tran rr0 find v(orun) at=$&tr0
let tp60=tr0+60p
let tp300=tr0+300p
meas tran h60r0 find v(or0) at=$&tp60
meas tran h300r0 find v(or0) at=$&tp300
let tm=tr0-10p
let tq=tr0+10p
meas tran rar0 find v(orun) at=$&tm
meas tran rbr0 find v(orun) at=$&tq
let sr0=(rbr0-rar0)/20p
let lev_r0_mv=(rr0-vh)*1e3
let ped60_r0_mv=(h60r0-rr0)*1e3
let ped_r0_mv=(h300r0-rr0)*1e3
let ped_r0_ps=(h300r0-rr0)/sr0*1e12
let ped_r0_ps08=(h300r0-rr0)/0.8e9*1e12
echo 'r0 (rising): level-vcm, pedestal at +60 ps, at +300 ps (mV), as later sampling (ps) at the local slope, |pedestal| / 0.8 mV/ps'
print lev_r0_mv ped60_r0_mv ped_r0_mv ped_r0_ps ped_r0_ps08
meas tran tr2 when v(fr2)=$&vh rise=1
meas tran rr2 find v(orun) at=$&tr2
let tp60=tr2+60p
let tp300=tr2+300p
meas tran h60r2 find v(or2) at=$&tp60
meas tran h300r2 find v(or2) at=$&tp300
let tm=tr2-10p
let tq=tr2+10p
meas tran rar2 find v(orun) at=$&tm
meas tran rbr2 find v(orun) at=$&tq
let sr2=(rbr2-rar2)/20p
let lev_r2_mv=(rr2-vh)*1e3
let ped60_r2_mv=(h60r2-rr2)*1e3
let ped_r2_mv=(h300r2-rr2)*1e3
let ped_r2_ps=(h300r2-rr2)/sr2*1e12
let ped_r2_ps08=(h300r2-rr2)/0.8e9*1e12
echo 'r2 (rising): level-vcm, pedestal at +60 ps, at +300 ps (mV), as later sampling (ps) at the local slope, |pedestal| / 0.8 mV/ps'
print lev_r2_mv ped60_r2_mv ped_r2_mv ped_r2_ps ped_r2_ps08
echo
echo '--- split of the pedestal into a voltage offset P (same sign on both slopes) and a sampling delay d (ps after t_f)'
let P_vcmp60_mv=(ped_f1_mv*sr2-ped_r2_mv*sf1)/(sr2-sf1)
let d_vcmp60_ps=(ped_r2_mv-ped_f1_mv)/(sr2-sf1)*1e9
echo 'pair at vcm+60 mV: P (mV), d (ps)'
print P_vcmp60_mv d_vcmp60_ps
let P_vcm_mv=(ped_f0_mv*sr0-ped_r0_mv*sf0)/(sr0-sf0)
let d_vcm_ps=(ped_r0_mv-ped_f0_mv)/(sr0-sf0)*1e9
echo 'pair at vcm mV: P (mV), d (ps)'
print P_vcm_mv d_vcm_ps
let P_vcmm60_mv=(ped_f2_mv*sr1-ped_r1_mv*sf2)/(sr1-sf2)
let d_vcmm60_ps=(ped_r1_mv-ped_f2_mv)/(sr1-sf2)*1e9
echo 'pair at vcm-60 mV: P (mV), d (ps)'
print P_vcmm60_mv d_vcmm60_ps
echo
echo '--- trim DAC: held(code) - held(code 0) at t_f+300 ps; LSB = 1.6 mV; edge shift = level shift / slope, positive = output edge later'
let tx=tf0+300p
meas tran qd1p1 find v(od1p1) at=$&tx
meas tran bd1p1 find v(of0) at=$&tx
let step_d1p1_mv=(qd1p1-bd1p1)*1e3
let step_d1p1_lsb=(qd1p1-bd1p1)/1.6e-3
let shift_d1p1_ps=1*(qd1p1-bd1p1)/0.8e9*1e12
echo 'code +1 slope 1: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal +2 ps'
print step_d1p1_mv step_d1p1_lsb shift_d1p1_ps
let tx=tf0+300p
meas tran qd1p32 find v(od1p32) at=$&tx
meas tran bd1p32 find v(of0) at=$&tx
let step_d1p32_mv=(qd1p32-bd1p32)*1e3
let step_d1p32_lsb=(qd1p32-bd1p32)/1.6e-3
let shift_d1p32_ps=1*(qd1p32-bd1p32)/0.8e9*1e12
echo 'code +32 slope 1: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal +64 ps'
print step_d1p32_mv step_d1p32_lsb shift_d1p32_ps
let tx=tf0+300p
meas tran qd1p63 find v(od1p63) at=$&tx
meas tran bd1p63 find v(of0) at=$&tx
let step_d1p63_mv=(qd1p63-bd1p63)*1e3
let step_d1p63_lsb=(qd1p63-bd1p63)/1.6e-3
let shift_d1p63_ps=1*(qd1p63-bd1p63)/0.8e9*1e12
echo 'code +63 slope 1: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal +126 ps'
print step_d1p63_mv step_d1p63_lsb shift_d1p63_ps
let tx=tf0+300p
meas tran qd1m1 find v(od1m1) at=$&tx
meas tran bd1m1 find v(of0) at=$&tx
let step_d1m1_mv=(qd1m1-bd1m1)*1e3
let step_d1m1_lsb=(qd1m1-bd1m1)/1.6e-3
let shift_d1m1_ps=1*(qd1m1-bd1m1)/0.8e9*1e12
echo 'code -1 slope 1: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal -2 ps'
print step_d1m1_mv step_d1m1_lsb shift_d1m1_ps
let tx=tf0+300p
meas tran qd1m63 find v(od1m63) at=$&tx
meas tran bd1m63 find v(of0) at=$&tx
let step_d1m63_mv=(qd1m63-bd1m63)*1e3
let step_d1m63_lsb=(qd1m63-bd1m63)/1.6e-3
let shift_d1m63_ps=1*(qd1m63-bd1m63)/0.8e9*1e12
echo 'code -63 slope 1: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal -126 ps'
print step_d1m63_mv step_d1m63_lsb shift_d1m63_ps
let tx=tr0+300p
meas tran qd0p1 find v(od0p1) at=$&tx
meas tran bd0p1 find v(or0) at=$&tx
let step_d0p1_mv=(qd0p1-bd0p1)*1e3
let step_d0p1_lsb=(qd0p1-bd0p1)/1.6e-3
let shift_d0p1_ps=-1*(qd0p1-bd0p1)/0.8e9*1e12
echo 'code +1 slope 0: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal +2 ps'
print step_d0p1_mv step_d0p1_lsb shift_d0p1_ps
let tx=tr0+300p
meas tran qd0p32 find v(od0p32) at=$&tx
meas tran bd0p32 find v(or0) at=$&tx
let step_d0p32_mv=(qd0p32-bd0p32)*1e3
let step_d0p32_lsb=(qd0p32-bd0p32)/1.6e-3
let shift_d0p32_ps=-1*(qd0p32-bd0p32)/0.8e9*1e12
echo 'code +32 slope 0: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal +64 ps'
print step_d0p32_mv step_d0p32_lsb shift_d0p32_ps
let tx=tr0+300p
meas tran qd0p63 find v(od0p63) at=$&tx
meas tran bd0p63 find v(or0) at=$&tx
let step_d0p63_mv=(qd0p63-bd0p63)*1e3
let step_d0p63_lsb=(qd0p63-bd0p63)/1.6e-3
let shift_d0p63_ps=-1*(qd0p63-bd0p63)/0.8e9*1e12
echo 'code +63 slope 0: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal +126 ps'
print step_d0p63_mv step_d0p63_lsb shift_d0p63_ps
let tx=tr0+300p
meas tran qd0m1 find v(od0m1) at=$&tx
meas tran bd0m1 find v(or0) at=$&tx
let step_d0m1_mv=(qd0m1-bd0m1)*1e3
let step_d0m1_lsb=(qd0m1-bd0m1)/1.6e-3
let shift_d0m1_ps=-1*(qd0m1-bd0m1)/0.8e9*1e12
echo 'code -1 slope 0: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal -2 ps'
print step_d0m1_mv step_d0m1_lsb shift_d0m1_ps
let tx=tr0+300p
meas tran qd0m63 find v(od0m63) at=$&tx
meas tran bd0m63 find v(or0) at=$&tx
let step_d0m63_mv=(qd0m63-bd0m63)*1e3
let step_d0m63_lsb=(qd0m63-bd0m63)/1.6e-3
let shift_d0m63_ps=-1*(qd0m63-bd0m63)/0.8e9*1e12
echo 'code -63 slope 0: step (mV), (LSB), edge shift at 0.8 mV/ps (ps), ideal -126 ps'
print step_d0m63_mv step_d0m63_lsb shift_d0m63_ps
let ctot=vddv*32*48e-18*cf/(qd1p32-bd1p32)
let ctot_ff=ctot*1e15
echo 'hold node total capacitance while frozen, from the +32 step (fF)'
print ctot_ff
echo
echo '--- code 0 -> +32 written while frozen (d5 rises at 1.5 ns); change of held - change of code-0 hold from 1.48 to 1.70 ns'
meas tran aw1 find v(ow1) at=1480p
meas tran cw1 find v(ow1) at=1700p
meas tran af0w find v(of0) at=1480p
meas tran cf0w find v(of0) at=1700p
let wstep_w1_lsb=((cw1-aw1)-(cf0w-af0w))/1.6e-3
echo 'slope 1, sgn 0 (up=1): level change (LSB), ideal 32'
print wstep_w1_lsb
meas tran aw0 find v(ow0) at=1480p
meas tran cw0 find v(ow0) at=1700p
meas tran ar0w find v(or0) at=1480p
meas tran cr0w find v(or0) at=1700p
let wstep_w0_lsb=((cw0-aw0)-(cr0w-ar0w))/1.6e-3
echo 'slope 0, sgn 0 (up=0): level change (LSB), ideal -32'
print wstep_w0_lsb
echo
echo '--- slope rising with frz (code +32, falling ramp): step (LSB), ideal +32 if slope were valid before the freeze'
let tx=tf0+300p
meas tran qls find v(ols) at=$&tx
meas tran bls find v(of0) at=$&tx
let step_ls_lsb=(qls-bls)/1.6e-3
print step_ls_lsb
echo
echo '--- tracking of the running hold, sample by sample over 0.3-1.7 ns (1 ps grid, parabolic interpolation of the rms minimum)'
set vhs=$&vh
linearize v(irun) v(orun)
let vi=v(irun)-$vhs
let vo=v(orun)-$vhs
let lo=300
let hi=1700
let best=1
let bk=0
let k=0
while k < 40
  let e=vo[lo+k,hi+k]-vi[lo,hi]
  let r=mean(e*e)
  if r < best
    let best=r
    let bk=k
  end
  let k=k+1
end
let xa=vi[lo,hi]
let xb=vo[lo+bk,hi+bk]
let gain=mean(xa*xb)/mean(xa*xa)
let resid=xb-gain*xa
let km=bk-1
let kp=bk+1
let em=vo[lo+km,hi+km]-vi[lo,hi]
let ep=vo[lo+kp,hi+kp]-vi[lo,hi]
let rm=mean(em*em)
let rp=mean(ep*ep)
let delay_ps=bk+0.5*(rm-rp)/(rm-2*best+rp)
let resid_rms_mv=sqrt(mean(resid*resid))*1e3
let resid_max_mv=vecmax(abs(resid))*1e3
let err0_rms_mv=sqrt(best)*1e3
let pp_ratio=(vecmax(xb)-vecmin(xb))/(vecmax(xa)-vecmin(xa))
echo 'delay (ps), least-squares gain out/in at that delay, rms and max residual after delay and gain (mV), rms out-in at the delay (mV), pp ratio'
print delay_ps gain resid_rms_mv resid_max_mv err0_rms_mv pp_ratio
echo
echo '=== drift at ff 125 C (second circuit built below): 200 ns frozen, extrapolated x2.5 to 1000 cycles'
circbyline * hold drift at ff
circbyline .include ../corners/ff.spice
circbyline .include ../../spice/hold.sp
circbyline .param cin={64f*cfac} cld={8f+18f*cfac} iint={0.8e9*(cin+cld)}
circbyline vdd vdd 0 {vdd}
circbyline vss vss 0 0
circbyline vcm vcm 0 {vdd/2}
circbyline ib vdd vbn 5u
circbyline Nref vbn vbn vss vss nmos_rvt l=40n nfin=2
circbyline vf fs 0 PWL(0 0 992.5p 0 1007.5p {vdd})
circbyline rf fs f 300
circbyline vlm am 0 PWL(0 {vdd/2+-120m} 1100p {vdd/2+-120m} 1150p {vdd/2-100m})
circbyline vtm bm am PULSE(0 0.2 1150p 250p 250p 0 500p)
circbyline rsm bm sm 200
circbyline csm sm 0 {cin}
circbyline Xm sm om f vss vss vss vss vss vss vbn vdd vss hold
circbyline vlz az 0 PWL(0 {vdd/2+0m} 1100p {vdd/2+0m} 1150p {vdd/2-100m})
circbyline vtz bz az PULSE(0 0.2 1150p 250p 250p 0 500p)
circbyline rsz bz sz 200
circbyline csz sz 0 {cin}
circbyline Xz sz oz f vss vss vss vss vss pz5 vbn vdd vss hold
circbyline vlp ap 0 PWL(0 {vdd/2+120m} 1100p {vdd/2+120m} 1150p {vdd/2-100m})
circbyline vtp bp ap PULSE(0 0.2 1150p 250p 250p 0 500p)
circbyline rsp bp sp 200
circbyline csp sp 0 {cin}
circbyline Xp sp op f vss vss vss vss vss vss vbn vdd vss hold
circbyline vrm0 am0 0 PWL(0 {vdd/2+-120m} 1100p {vdd/2+-120m} 1300p 0)
circbyline rrm0 am0 sm0 200
circbyline crm0 sm0 0 {cin}
circbyline Xm0 sm0 om0 f vss vss vss vss vss vss vbn vdd vss hold
circbyline vrm1 am1 0 PWL(0 {vdd/2+-120m} 1100p {vdd/2+-120m} 1300p {vdd})
circbyline rrm1 am1 sm1 200
circbyline crm1 sm1 0 {cin}
circbyline Xm1 sm1 om1 f vss vss vss vss vss vss vbn vdd vss hold
circbyline vrp0 ap0 0 PWL(0 {vdd/2+120m} 1100p {vdd/2+120m} 1300p 0)
circbyline rrp0 ap0 sp0 200
circbyline crp0 sp0 0 {cin}
circbyline Xp0 sp0 op0 f vss vss vss vss vss vss vbn vdd vss hold
circbyline vrp1 ap1 0 PWL(0 {vdd/2+120m} 1100p {vdd/2+120m} 1300p {vdd})
circbyline rrp1 ap1 sp1 200
circbyline crp1 sp1 0 {cin}
circbyline Xp1 sp1 op1 f vss vss vss vss vss vss vbn vdd vss hold
circbyline vpz pzs 0 PWL(0 0 201.4n 0 201.42n {vdd})
circbyline rpz pzs pz5 1k
circbyline Vpcf pcf 0 {cfac}
circbyline .option abstol=1e-15
circbyline .end
tran 1p 201.9n 0 20p
meas tran cza find v(oz) at=201.35n
meas tran czb find v(oz) at=201.85n
let ctd=v(vdd)[0]*32*48e-18*v(pcf)[0]/(czb-cza)
let ctd_ff=ctd*1e15
echo 'hold node total capacitance at ff from an MSB plate step after the drift window (fF)'
print ctd_ff
let tw0=1.2n
let tw1=201.2n
echo 'drift over 1.2-201.2 ns (mV), per 1000 cycles (mV), in ps at 0.8 mV/ps, leakage current off out (nA)'
meas tran uz find v(oz) at=$&tw0
meas tran wz find v(oz) at=$&tw1
let dr_z_mv=(wz-uz)*1e3
let dr1k_z_mv=(wz-uz)*2.5e3
let dr1k_z_ps=(wz-uz)*2.5/0.8e9*1e12
let ileak_z_na=(wz-uz)*ctd/200e-9*1e9
echo 'in swinging, held at vcm'
print dr_z_mv dr1k_z_mv dr1k_z_ps ileak_z_na
meas tran um find v(om) at=$&tw0
meas tran wm find v(om) at=$&tw1
let dr_m_mv=(wm-um)*1e3
let dr1k_m_mv=(wm-um)*2.5e3
let dr1k_m_ps=(wm-um)*2.5/0.8e9*1e12
let ileak_m_na=(wm-um)*ctd/200e-9*1e9
echo 'in swinging, held at vcm-120 mV'
print dr_m_mv dr1k_m_mv dr1k_m_ps ileak_m_na
meas tran up find v(op) at=$&tw0
meas tran wp find v(op) at=$&tw1
let dr_p_mv=(wp-up)*1e3
let dr1k_p_mv=(wp-up)*2.5e3
let dr1k_p_ps=(wp-up)*2.5/0.8e9*1e12
let ileak_p_na=(wp-up)*ctd/200e-9*1e9
echo 'in swinging, held at vcm+120 mV'
print dr_p_mv dr1k_p_mv dr1k_p_ps ileak_p_na
meas tran um0 find v(om0) at=$&tw0
meas tran wm0 find v(om0) at=$&tw1
let dr_m0_mv=(wm0-um0)*1e3
let dr1k_m0_mv=(wm0-um0)*2.5e3
let dr1k_m0_ps=(wm0-um0)*2.5/0.8e9*1e12
let ileak_m0_na=(wm0-um0)*ctd/200e-9*1e9
echo 'in at 0, held at vcm-120 mV'
print dr_m0_mv dr1k_m0_mv dr1k_m0_ps ileak_m0_na
meas tran um1 find v(om1) at=$&tw0
meas tran wm1 find v(om1) at=$&tw1
let dr_m1_mv=(wm1-um1)*1e3
let dr1k_m1_mv=(wm1-um1)*2.5e3
let dr1k_m1_ps=(wm1-um1)*2.5/0.8e9*1e12
let ileak_m1_na=(wm1-um1)*ctd/200e-9*1e9
echo 'in at vdd, held at vcm-120 mV'
print dr_m1_mv dr1k_m1_mv dr1k_m1_ps ileak_m1_na
meas tran up0 find v(op0) at=$&tw0
meas tran wp0 find v(op0) at=$&tw1
let dr_p0_mv=(wp0-up0)*1e3
let dr1k_p0_mv=(wp0-up0)*2.5e3
let dr1k_p0_ps=(wp0-up0)*2.5/0.8e9*1e12
let ileak_p0_na=(wp0-up0)*ctd/200e-9*1e9
echo 'in at 0, held at vcm+120 mV'
print dr_p0_mv dr1k_p0_mv dr1k_p0_ps ileak_p0_na
meas tran up1 find v(op1) at=$&tw0
meas tran wp1 find v(op1) at=$&tw1
let dr_p1_mv=(wp1-up1)*1e3
let dr1k_p1_mv=(wp1-up1)*2.5e3
let dr1k_p1_ps=(wp1-up1)*2.5/0.8e9*1e12
let ileak_p1_na=(wp1-up1)*ctd/200e-9*1e9
echo 'in at vdd, held at vcm+120 mV'
print dr_p1_mv dr1k_p1_mv dr1k_p1_ps ileak_p1_na
.endc
.end
