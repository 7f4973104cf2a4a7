* outbuf stand-in
.subckt outbuf in offs out vdd vss
.model outbuf_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model outbuf_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model outbuf_fast d_buffer(rise_delay=10p fall_delay=10p)
.model outbuf_slow d_buffer(rise_delay=135p fall_delay=135p)
.model outbuf_inv d_inverter(rise_delay=1p fall_delay=1p)
.model outbuf_and d_and(rise_delay=1p fall_delay=1p)
.model outbuf_or d_or(rise_delay=1p fall_delay=1p)

* offset delay select, 125 ps when offs is high
Aadc [in offs] [ind offd] outbuf_adc
Anoff offd noff outbuf_inv
Afast ind fast outbuf_fast
Aslow ind slow outbuf_slow
Agfast [fast noff] gfast outbuf_and
Agslow [slow offd] gslow outbuf_and
Amux [gfast gslow] muxd outbuf_or

* driver, 200 ohm
Adac [muxd] [drive] outbuf_dac
Rout drive out 200
.ends outbuf
