* correction stand-in
.subckt correction ckp ckn cki fbp out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 vdd vss
.model correction_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model correction_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model correction_dff d_dff(clk_delay=4p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p)
.model correction_inv d_inverter(rise_delay=1p fall_delay=1p)
.model correction_and d_and(rise_delay=1p fall_delay=1p)
.model correction_or d_or(rise_delay=1p fall_delay=1p)
.model correction_nor d_nor(rise_delay=1p fall_delay=1p)
.model correction_hold d_buffer(rise_delay=50p fall_delay=50p)
.model correction_low d_pulldown

* replica legs
xpgp ckp pgp vdd vss pulsegen
xpgn ckn pgn vdd vss pulsegen
xleg0 pgp pgn leg0 leg0b vdd vss srflop
xleg1 pgn pgp leg1 leg1b vdd vss srflop

* inputs
Aadc [cki fbp out pr pf active arm byp tripen trip2 leg0 leg1]
+ [ckid fbpd outd prd pfd actd armd bypd tripend trip2d leg0d leg1d] correction_adc
Alow low correction_low
Anarm armd narm correction_inv

* crossing flags
As1 [prd actd] set1 correction_and
As2 [pfd actd] set2 correction_and
Ad1 low low set1 narm d1d d1n correction_dff
Ad2 low low set2 narm d2d d2n correction_dff

* phase flag, once per arm, 50 ps after the freezing edge
Anck ckid nckid correction_inv
Afb50 fbpd fb50 correction_hold
Aarmed armd fbpd NULL narm armedd NULL correction_dff
Ataken armedd fb50 NULL narm taken takenn correction_dff
Agate3 [fb50 armedd takenn] clk3 correction_and
Ad3 nckid clk3 NULL narm d3d d3n correction_dff

* done at the close of active
Anact actd nactd correction_inv
Adone armd nactd NULL narm doned donen correction_dff

* leg selection
Atrip [tripend trip2d] tripd correction_and
Aforce [bypd narm tripd donen] force correction_or
Anforce force nforce correction_inv
Aboth [d1d d2d] both correction_and
Anboth both nboth correction_inv
Aselo [nforce both] selo correction_and
Asel1 [nforce nboth d3d] sel1 correction_and
Asel0 [selo sel1] sel0 correction_nor

* glitch-free mux, each enable changes while its own leg is low
Anl0 leg0d nleg0 correction_inv
Anlo outd nout correction_inv
Anl1 leg1d nleg1 correction_inv
Aq0 [sel0 eon e1n] q0 correction_and
Aqo [selo e0n e1n] qo correction_and
Aq1 [sel1 e0n eon] q1 correction_and
Ae0 q0 nleg0 NULL NULL e0 e0n correction_dff
Aeo qo nout NULL NULL eo eon correction_dff
Ae1 q1 nleg1 NULL NULL e1 e1n correction_dff
Am0 [leg0d e0] m0 correction_and
Amo [outd eo] mo correction_and
Am1 [leg1d e1] m1 correction_and
Amux [m0 mo m1] muxd correction_or

* outputs
Adac [muxd d1d d2d d3d] [clkmux d1 d2 d3] correction_dac
.ends correction
