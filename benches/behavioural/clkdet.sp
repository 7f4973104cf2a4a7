* clkdet stand-in
.subckt clkdet ckp lost vdd vss
.model clkdet_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model clkdet_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model clkdet_delay d_buffer(rise_delay=20p fall_delay=20p)
.model clkdet_xor d_xor(rise_delay=1p fall_delay=1p)
.model clkdet_sw sw(vt={vdd/2} vh=0 ron=100 roff=1e12)

* 20 ps pulse on every edge
Aadc [ckp] [ckd] clkdet_adc
Adelay ckd ckl clkdet_delay
Aedge [ckd ckl] edged clkdet_xor
Adac [edged] [edge] clkdet_dac

* timer, half supply at 2 ns
Rtimer vdd timer 288.5k
Ctimer timer vss 10f
Sclear timer vss edge vss clkdet_sw
Blost lost vss V=V(vdd,vss)/2*(1+tanh((V(timer,vss)-V(vdd,vss)/2)/10m))
.ends clkdet
