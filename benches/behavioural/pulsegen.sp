* pulsegen stand-in
.subckt pulsegen in p vdd vss
.model pulsegen_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pulsegen_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model pulsegen_width d_inverter(rise_delay=40p fall_delay=40p)
.model pulsegen_and d_and(rise_delay=1p fall_delay=1p)

* 40 ps pulse on the rising edge
Aadc [in] [ind] pulsegen_adc
Awidth ind inl pulsegen_width
Aedge [ind inl] pd pulsegen_and
Adac [pd] [p] pulsegen_dac
.ends pulsegen
