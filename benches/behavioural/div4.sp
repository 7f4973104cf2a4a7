* div4 stand-in
.subckt div4 in out vdd vss
.model div4_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model div4_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model div4_tff d_tff(clk_delay=4p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p)
.model div4_high d_pullup

* two toggle stages
Aadc [in] [ind] div4_adc
Ahigh high div4_high
Ahalf high ind NULL NULL half NULL div4_tff
Aquarter high half NULL NULL quarter NULL div4_tff
Adac [quarter] [out] div4_dac
.ends div4
