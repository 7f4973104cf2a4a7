* freeze stand-in
.subckt freeze arm fbp fbn cki frz_r frz_f slope_r slope_f active vdd vss
.model freeze_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model freeze_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model freeze_dff d_dff(clk_delay=4p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p)
.model freeze_inv d_inverter(rise_delay=1p fall_delay=1p)
.model freeze_and d_and(rise_delay=1p fall_delay=1p)
.model freeze_aperture d_buffer(rise_delay=4p fall_delay=4p)

* inputs
Aadc [arm fbp fbn cki] [armd fbpd fbnd ckid] freeze_adc
Anarm armd narm freeze_inv

* freezes and window
* FB falling edges are the rising edges of fbn.
Afrzr armd fbpd NULL narm frzrd frzrn freeze_dff
Afrzf frzrd fbnd NULL narm frzfd frzfn freeze_dff
Aclose frzfd fbnd NULL narm closed closen freeze_dff
Aactive [frzrd closen] actd freeze_and

* slopes, latched as the holds open
* The latch clocks are the freeze outputs delayed to their half-supply point, so
* the slope is read at the hold's aperture and not at the FB edge. Both slopes
* read 1 for a level held on a falling ramp, and C2 rises while CKI is high, so
* the falling freeze latches CKI inverted.
Anck ckid nckid freeze_inv
Aaperr frzrd aperr freeze_aperture
Aaperf frzfd aperf freeze_aperture
Asloper ckid aperr NULL NULL sloperd NULL freeze_dff
Aslopef nckid aperf NULL NULL slopefd NULL freeze_dff

* outputs
Adac [frzrd frzfd sloperd slopefd actd] [frz_r frz_f slope_r slope_f active] freeze_dac
.ends freeze
