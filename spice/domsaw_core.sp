* domsaw analog core
.subckt domsaw_core clk_in fb clkout ckl
+ arm az byp tripen offs0 offs1 offs2 offs3 b0 b1 b2 rstint clrflags
+ trs tr0 tr1 tr2 tr3 tr4 tr5 tr6 tfs tf0 tf1 tf2 tf3 tf4 tf5 tf6
+ ors or0 or1 or2 or3 or4 or5 ofs of0 of1 of2 of3 of4 of5
+ early late sign_r sign_f trip2 near fired_r fired_f fired_hi fired_lo lost d1 d2 d3 active stop
+ vdd vss

* reference
xbias vbn vbp vcm vwl vwh vdd vss bias

* receivers
xinclk clk_in ckp ckn vdd vss inbuf
xinfb fb fbp fbn vdd vss inbuf
xdcc ckp cki ckib vdd vss dcc

* integrators
xinta cki ckib b0 b1 b2 rstint vbn vbp vcm c1 c2 vdd vss integrator
xintb cki ckib b0 b1 b2 rstint vbn vbp vcm c3 c4 vdd vss integrator

* running holds
* Their plates sit at the tracking levels, up plates low and down plates high.
xh1 c1 h1 frz_h1 frz_h1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd vss hold
xh4 c4 h4 frz_h4 frz_h4 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vbn vdd vss hold

* frozen holds
xh3 c3 h3 frz_h3 frz_r lur0 lur1 lur2 lur3 lur4 lur5 lur6 ldr0 ldr1 ldr2 ldr3 ldr4 ldr5 ldr6 our0 our1 our2 our3 our4 our5 odr0 odr1 odr2 odr3 odr4 odr5 vbn vdd vss hold
xtr frz_r slope_r trs tr0 tr1 tr2 tr3 tr4 tr5 tr6 ors or0 or1 or2 or3 or4 or5
+ lur0 lur1 lur2 lur3 lur4 lur5 lur6 ldr0 ldr1 ldr2 ldr3 ldr4 ldr5 ldr6 our0 our1 our2 our3 our4 our5 odr0 odr1 odr2 odr3 odr4 odr5 vdd vss hold_trim
xh2 c2 h2 frz_h2 frz_f luf0 luf1 luf2 luf3 luf4 luf5 luf6 ldf0 ldf1 ldf2 ldf3 ldf4 ldf5 ldf6 ouf0 ouf1 ouf2 ouf3 ouf4 ouf5 odf0 odf1 odf2 odf3 odf4 odf5 vbn vdd vss hold
xtf frz_f slope_f tfs tf0 tf1 tf2 tf3 tf4 tf5 tf6 ofs of0 of1 of2 of3 of4 of5
+ luf0 luf1 luf2 luf3 luf4 luf5 luf6 ldf0 ldf1 ldf2 ldf3 ldf4 ldf5 ldf6 ouf0 ouf1 ouf2 ouf3 ouf4 ouf5 odf0 odf1 odf2 odf3 odf4 odf5 vdd vss hold_trim

* freeze and crossing detection
xfrz arm az fbp fbn cki frz_r frz_f slope_r slope_f active frz_h1 frz_h2 frz_h3 frz_h4 vdd vss freeze
xdetr h1 h3 slope_r frz_r clrflags pr fired_r vbn vdd vss detector
xdetf h4 h2 slope_f frz_f clrflags pf fired_f vbn vdd vss detector

* swing monitors
* The monitors load the two running holds alike, so the rising and falling paths see equal delay.
xmonhi h1 vwh vdd vdd clrflags pulse_hi fired_hi vbn vdd vss detector
xmonlo h4 vwl vss vdd clrflags pulse_lo fired_lo vbn vdd vss detector

* output generation
xsr pr pf out outb vdd vss srflop
xcor ckp ckn cki h1 h4 vbn out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 stop vdd vss correction
xob clkmux offs0 offs1 offs2 offs3 clkout vbn vbp vdd vss outbuf

* loss of lock and logic clock
xpc ckp ckn fbp fbn cki ckib pr pf arm clrflags early late sign_r sign_f trip2 near vdd vss phasecomp
xdiv ckp ckl vdd vss div4
xcd ckp lost vdd vss clkdet
* wire load
Cw_vbn vbn vss {0.15f*wfac}
Cw_vbp vbp vss {0.15f*wfac}
Cw_vcm vcm vss {0.15f*wfac}
Cw_vwl vwl vss {0.15f*wfac}
Cw_vwh vwh vss {0.15f*wfac}
Cw_ckp ckp vss {0.15f*wfac}
Cw_ckn ckn vss {0.15f*wfac}
Cw_fbp fbp vss {0.15f*wfac}
Cw_fbn fbn vss {0.15f*wfac}
Cw_cki cki vss {0.15f*wfac}
Cw_ckib ckib vss {0.15f*wfac}
Cw_c1 c1 vss {0.15f*wfac}
Cw_c2 c2 vss {0.15f*wfac}
Cw_c3 c3 vss {0.15f*wfac}
Cw_c4 c4 vss {0.15f*wfac}
Cw_h1 h1 vss {0.15f*wfac}
Cw_h2 h2 vss {0.15f*wfac}
Cw_h3 h3 vss {0.15f*wfac}
Cw_h4 h4 vss {0.15f*wfac}
Cw_frz_r frz_r vss {0.15f*wfac}
Cw_frz_f frz_f vss {0.15f*wfac}
Cw_slope_r slope_r vss {0.15f*wfac}
Cw_slope_f slope_f vss {0.15f*wfac}
Cw_frz_h1 frz_h1 vss {0.15f*wfac}
Cw_frz_h2 frz_h2 vss {0.15f*wfac}
Cw_frz_h3 frz_h3 vss {0.15f*wfac}
Cw_frz_h4 frz_h4 vss {0.15f*wfac}
Cw_lur0 lur0 vss {0.15f*wfac}
Cw_lur1 lur1 vss {0.15f*wfac}
Cw_lur2 lur2 vss {0.15f*wfac}
Cw_lur3 lur3 vss {0.15f*wfac}
Cw_lur4 lur4 vss {0.15f*wfac}
Cw_lur5 lur5 vss {0.15f*wfac}
Cw_lur6 lur6 vss {0.15f*wfac}
Cw_ldr0 ldr0 vss {0.15f*wfac}
Cw_ldr1 ldr1 vss {0.15f*wfac}
Cw_ldr2 ldr2 vss {0.15f*wfac}
Cw_ldr3 ldr3 vss {0.15f*wfac}
Cw_ldr4 ldr4 vss {0.15f*wfac}
Cw_ldr5 ldr5 vss {0.15f*wfac}
Cw_ldr6 ldr6 vss {0.15f*wfac}
Cw_our0 our0 vss {0.15f*wfac}
Cw_our1 our1 vss {0.15f*wfac}
Cw_our2 our2 vss {0.15f*wfac}
Cw_our3 our3 vss {0.15f*wfac}
Cw_our4 our4 vss {0.15f*wfac}
Cw_our5 our5 vss {0.15f*wfac}
Cw_odr0 odr0 vss {0.15f*wfac}
Cw_odr1 odr1 vss {0.15f*wfac}
Cw_odr2 odr2 vss {0.15f*wfac}
Cw_odr3 odr3 vss {0.15f*wfac}
Cw_odr4 odr4 vss {0.15f*wfac}
Cw_odr5 odr5 vss {0.15f*wfac}
Cw_luf0 luf0 vss {0.15f*wfac}
Cw_luf1 luf1 vss {0.15f*wfac}
Cw_luf2 luf2 vss {0.15f*wfac}
Cw_luf3 luf3 vss {0.15f*wfac}
Cw_luf4 luf4 vss {0.15f*wfac}
Cw_luf5 luf5 vss {0.15f*wfac}
Cw_luf6 luf6 vss {0.15f*wfac}
Cw_ldf0 ldf0 vss {0.15f*wfac}
Cw_ldf1 ldf1 vss {0.15f*wfac}
Cw_ldf2 ldf2 vss {0.15f*wfac}
Cw_ldf3 ldf3 vss {0.15f*wfac}
Cw_ldf4 ldf4 vss {0.15f*wfac}
Cw_ldf5 ldf5 vss {0.15f*wfac}
Cw_ldf6 ldf6 vss {0.15f*wfac}
Cw_ouf0 ouf0 vss {0.15f*wfac}
Cw_ouf1 ouf1 vss {0.15f*wfac}
Cw_ouf2 ouf2 vss {0.15f*wfac}
Cw_ouf3 ouf3 vss {0.15f*wfac}
Cw_ouf4 ouf4 vss {0.15f*wfac}
Cw_ouf5 ouf5 vss {0.15f*wfac}
Cw_odf0 odf0 vss {0.15f*wfac}
Cw_odf1 odf1 vss {0.15f*wfac}
Cw_odf2 odf2 vss {0.15f*wfac}
Cw_odf3 odf3 vss {0.15f*wfac}
Cw_odf4 odf4 vss {0.15f*wfac}
Cw_odf5 odf5 vss {0.15f*wfac}
Cw_pr pr vss {0.15f*wfac}
Cw_pf pf vss {0.15f*wfac}
Cw_fired_r fired_r vss {0.15f*wfac}
Cw_fired_f fired_f vss {0.15f*wfac}
Cw_pulse_hi pulse_hi vss {0.15f*wfac}
Cw_pulse_lo pulse_lo vss {0.15f*wfac}
Cw_out out vss {0.15f*wfac}
Cw_outb outb vss {0.15f*wfac}
Cw_clkmux clkmux vss {0.15f*wfac}
.ends domsaw_core
