* srflop stand-in
.subckt srflop s r q qb vdd vss
.model srflop_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model srflop_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model srflop_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model srflop_low d_pulldown

* set and clear
Aadc [s r] [sd rd] srflop_adc
Alow low srflop_low
Aflop low low sd rd qd qbd srflop_dff
Adac [qd qbd] [q qb] srflop_dac
.ends srflop
