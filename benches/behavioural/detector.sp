* detector stand-in
.subckt detector inp inn sel en clr pulse fired vbn vdd vss
.model detector_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model detector_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model detector_xnor d_xnor(rise_delay=1p fall_delay=1p)
.model detector_and d_and(rise_delay=1p fall_delay=1p)
.model detector_inv d_inverter(rise_delay=1p fall_delay=1p)
.model detector_width d_inverter(rise_delay=40p fall_delay=40p)
.model detector_settle d_buffer(rise_delay=20p fall_delay=1p)
.model detector_dff d_dff(clk_delay=4p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p)
.model detector_low d_pulldown

* comparator
Bcmp cmp vss V=V(vdd,vss)/2*(1+tanh((V(inp,vss)-V(inn,vss))/1m))
Aadc [cmp sel en clr] [cmpd seld end clrd] detector_adc
Alow low detector_low

* edge select and enable
* The detector arms only once its input has been on the quiet side while enabled,
* so a level held at a peak, or a crossing within the enable delay, never fires.
Aselect [cmpd seld] yd detector_xnor
Asettle end enl detector_settle
Any yd ny detector_inv
Anen end nen detector_inv
Aquiet [enl ny] quiet detector_and
Aready low low quiet nen readyd NULL detector_dff
Agate [yd readyd] ygd detector_and

* 40 ps pulse
Awidth ygd ygl detector_width
Aedge [ygd ygl] pd detector_and

* sticky flag, clear dominant
Anclr clrd nclr detector_inv
Aset [pd nclr] setd detector_and
Aflag low low setd clrd firedd NULL detector_dff

Adac [pd firedd] [pulse fired] detector_dac
.ends detector
