* domsaw analog core
.subckt domsaw_core clk_in fb clkout ckl
+ arm byp tripen offs0 offs1 offs2 offs3 b0 b1 b2 rstint clrflags
+ trs tr0 tr1 tr2 tr3 tr4 tr5 tfs tf0 tf1 tf2 tf3 tf4 tf5
+ early late sign_r sign_f trip2 fired_hi fired_lo lost d1 d2 d3 active stop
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
xh1 c1 h1 vss vss vss vss vss vss vss vbn vdd vss hold
xh4 c4 h4 vss vss vss vss vss vss vss vbn vdd vss hold

* frozen holds
xh3 c3 h3 frz_r pr0 pr1 pr2 pr3 pr4 pr5 vbn vdd vss hold
xtr frz_r slope_r trs tr0 tr1 tr2 tr3 tr4 tr5 pr0 pr1 pr2 pr3 pr4 pr5 vdd vss hold_trim
xh2 c2 h2 frz_f pf0 pf1 pf2 pf3 pf4 pf5 vbn vdd vss hold
xtf frz_f slope_f tfs tf0 tf1 tf2 tf3 tf4 tf5 pf0 pf1 pf2 pf3 pf4 pf5 vdd vss hold_trim

* freeze and crossing detection
xfrz arm fbp fbn cki frz_r frz_f slope_r slope_f active vdd vss freeze
xdetr h1 h3 slope_r frz_r clrflags pr fired_r vbn vdd vss detector
xdetf h4 h2 slope_f frz_f clrflags pf fired_f vbn vdd vss detector

* swing monitors
* The monitors load the two running holds alike, so the rising and falling paths see equal delay.
xmonhi h1 vwh vdd vdd clrflags pulse_hi fired_hi vbn vdd vss detector
xmonlo h4 vwl vss vdd clrflags pulse_lo fired_lo vbn vdd vss detector

* output generation
xsr pr pf out outb vdd vss srflop
xcor ckp ckn cki h1 h4 vbn out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 stop vdd vss correction
xob clkmux offs0 offs1 offs2 offs3 clkout vdd vss outbuf

* loss of lock and logic clock
xpc ckp ckn fbp fbn clrflags early late sign_r sign_f trip2 vdd vss phasecomp
xdiv ckp ckl vdd vss div4
xcd ckp lost vdd vss clkdet
.ends domsaw_core
