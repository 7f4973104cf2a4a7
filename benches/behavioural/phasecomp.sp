* phasecomp stand-in
.subckt phasecomp ckp ckn fbp fbn clr early late sign_r sign_f trip2 vdd vss
.model phasecomp_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model phasecomp_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model phasecomp_dff d_dff(clk_delay=4p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p)
.model phasecomp_inv d_inverter(rise_delay=1p fall_delay=1p)
.model phasecomp_and d_and(rise_delay=1p fall_delay=1p)
.model phasecomp_or d_or(rise_delay=1p fall_delay=1p)
.model phasecomp_window d_buffer(rise_delay=32p fall_delay=32p)
.model phasecomp_low d_pulldown

* inputs
Aadc [ckp ckn fbp fbn clr] [ckpd cknd fbpd fbnd clrd] phasecomp_adc
Alow low phasecomp_low
Anclr clrd nclr phasecomp_inv

* delayed edges
Adckp ckpd ckp32 phasecomp_window
Adckn cknd ckn32 phasecomp_window
Adfbp fbpd fbp32 phasecomp_window
Adfbn fbnd fbn32 phasecomp_window
Anckp ckpd nckp phasecomp_inv
Anckn cknd nckn phasecomp_inv
Anfbp fbpd nfbp phasecomp_inv
Anfbn fbnd nfbn phasecomp_inv

* window, refreshed every cycle
* FB still low 32 ps after CLK_IN is late, CLK_IN still low 32 ps after FB is early.
Alater nfbp ckp32 NULL clrd later NULL phasecomp_dff
Aearlyr nckp fbp32 NULL clrd earlyr NULL phasecomp_dff
Alatef nfbn ckn32 NULL clrd latef NULL phasecomp_dff
Aearlyf nckn fbn32 NULL clrd earlyf NULL phasecomp_dff

* sticky flags
Aeany [earlyr earlyf] eany phasecomp_or
Alany [later latef] lany phasecomp_or
Aeset [eany nclr] eset phasecomp_and
Alset [lany nclr] lset phasecomp_and
Aearly low low eset clrd earlyd NULL phasecomp_dff
Alate low low lset clrd lated NULL phasecomp_dff

* signs, high when FB is late
Asignr ckpd fbpd NULL NULL signrd NULL phasecomp_dff
Asignf cknd fbnd NULL NULL signfd NULL phasecomp_dff

* two trips in a row
Atrip [later earlyr latef earlyf] trip phasecomp_or
Atrip1 trip ckpd NULL clrd trip1 NULL phasecomp_dff
Atrip2 trip1 ckpd NULL clrd trip2p NULL phasecomp_dff
Aset2 [trip1 trip2p nclr] set2 phasecomp_and
Aflag2 low low set2 clrd trip2d NULL phasecomp_dff

* outputs
Adac [earlyd lated signrd signfd trip2d] [early late sign_r sign_f trip2] phasecomp_dac
.ends phasecomp
