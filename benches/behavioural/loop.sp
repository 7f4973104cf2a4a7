* domsaw loop on behavioural blocks
.include corner.spice
.include ../../spice/domsaw_core.sp
.include bias.sp
.include inbuf.sp
.include dcc.sp
.include integrator.sp
.include hold.sp
.include freeze.sp
.include detector.sp
.include pulsegen.sp
.include srflop.sp
.include correction.sp
.include phasecomp.sp
.include div4.sp
.include clkdet.sp
.include outbuf.sp

* case
* The tree delay gives FB 150 ps after CLK_IN in bypass (the bypass path is 54.2 ps).
.param tree_delay=95.76p trim_r=0 trim_f=0 bypass=0
.param t_rst=1.243n t_arm=3n t_clear=6n

* supply
Vdd vdd 0 {vdd}

* forwarded clock, 2.0 GHz through 50 ohm
Vclk src 0 PULSE(0 {vdd} 100p 25p 25p 225p 500p)
Rsrc src clk_in 50
Cpad clk_in 0 1f

* clock tree, ideal delay and 20 fF at the root
Croot clkout 0 20f
Btree tree 0 V=V(clkout)
Ttree tree 0 fb 0 Z0=50 TD={tree_delay}
Rleaf fb 0 50

* controls
Varm arm 0 PWL(0 0 {t_arm} 0 {t_arm+20p} {vdd})
Vbyp byp 0 {vdd*bypass}
Vtripen tripen 0 {vdd}
Voffs offs 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
* Reset releases at the middle of a CKI high phase, where the triangles cross vcm,
* so they start centred.
Vrst rstint 0 PWL(0 {vdd} {t_rst} {vdd} {t_rst+2p} 0)

* Clear holds the phase comparator through acquisition. Bypass trips it every
* cycle, and with tripen high a standing TRIP2 would keep the mux in bypass.
Vclear clrflags 0 PWL(0 {vdd} {t_clear} {vdd} {t_clear+20p} 0)

* trim codes, sign and magnitude
Vtrs trs 0 {vdd*(trim_r<0)}
Vtr0 tr0 0 {vdd*(floor(abs(trim_r)/1)-2*floor(abs(trim_r)/2))}
Vtr1 tr1 0 {vdd*(floor(abs(trim_r)/2)-2*floor(abs(trim_r)/4))}
Vtr2 tr2 0 {vdd*(floor(abs(trim_r)/4)-2*floor(abs(trim_r)/8))}
Vtr3 tr3 0 {vdd*(floor(abs(trim_r)/8)-2*floor(abs(trim_r)/16))}
Vtr4 tr4 0 {vdd*(floor(abs(trim_r)/16)-2*floor(abs(trim_r)/32))}
Vtr5 tr5 0 {vdd*(floor(abs(trim_r)/32)-2*floor(abs(trim_r)/64))}
Vtfs tfs 0 {vdd*(trim_f<0)}
Vtf0 tf0 0 {vdd*(floor(abs(trim_f)/1)-2*floor(abs(trim_f)/2))}
Vtf1 tf1 0 {vdd*(floor(abs(trim_f)/2)-2*floor(abs(trim_f)/4))}
Vtf2 tf2 0 {vdd*(floor(abs(trim_f)/4)-2*floor(abs(trim_f)/8))}
Vtf3 tf3 0 {vdd*(floor(abs(trim_f)/8)-2*floor(abs(trim_f)/16))}
Vtf4 tf4 0 {vdd*(floor(abs(trim_f)/16)-2*floor(abs(trim_f)/32))}
Vtf5 tf5 0 {vdd*(floor(abs(trim_f)/32)-2*floor(abs(trim_f)/64))}

* core
Xcore clk_in fb clkout ckl arm byp tripen offs b0 b1 b2 rstint clrflags
+ trs tr0 tr1 tr2 tr3 tr4 tr5 tfs tf0 tf1 tf2 tf3 tf4 tf5
+ early late sign_r sign_f trip2 fired_hi fired_lo lost d1 d2 d3 active
+ vdd 0 domsaw_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 1p
wrdata loop.dat v(clk_in) v(fb) v(active) v(trip2) v(d1) v(d2) v(d3)
+ v(early) v(late) v(sign_r) v(sign_f) v(fired_hi) v(fired_lo) v(lost) v(ckl)
+ v(xcore.frz_r) v(xcore.frz_f) v(xcore.slope_r) v(xcore.slope_f)
+ v(xcore.cki) v(xcore.c1) v(xcore.c2) v(xcore.c3) v(xcore.c4) v(xcore.h2) v(xcore.h3)
+ v(xcore.pr) v(xcore.pf) v(xcore.out) v(xcore.clkmux)
.endc
.end
