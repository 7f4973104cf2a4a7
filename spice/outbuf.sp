* clock tree root driver with offset steps
.subckt outbuf in offs0 offs1 offs2 offs3 out vbn vbp vdd vss

* one offset step, added while offs is high
.subckt outbuf_step a offs y vbn vbp vdd vss

* static flop on the rising edge of clk
.subckt outbuf_flop d clk clkb q vdd vss
Nmaster_n d clkb m vss nmos_lvt l=20n nfin=1 $ 1 fin: open while clk is low
Nmaster_p d clk m vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while clk is low
Nmb_n mb m vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives the slave gate
Nmb_p mb m vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the slave gate
Nmkeep_n m mb vss vss nmos_rvt l=60n nfin=1 $ weak keeper: the master gate overrides it
Nmkeep_p m mb vdd vdd pmos_rvt l=60n nfin=1 $ weak keeper: the master gate overrides it
Nslave_n mb clk s vss nmos_lvt l=20n nfin=1 $ 1 fin: open while clk is high
Nslave_p mb clkb s vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while clk is high
Nq_n q s vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a sharp select edge into the mux and the second flop
Nq_p q s vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: a sharp select edge into the mux and the second flop
Nskeep_n s q vss vss nmos_rvt l=60n nfin=1 $ weak keeper: the slave gate overrides it
Nskeep_p s q vdd vdd pmos_rvt l=60n nfin=1 $ weak keeper: the slave gate overrides it
Cm m vss {0.15f*wfac}
Cmb mb vss {0.15f*wfac}
Cs s vss {0.15f*wfac}
Cq q vss {0.15f*wfac}
.ends outbuf_flop

* delay ramp
* A step is the time the ramp takes to slew on a copy of the reference current to a threshold set
* by the same reference. No one term holds over the corners, so three are set against each other.
* The lvt sources on the reference's rvt gate voltage carry about 3.8 times its current a fin, a
* ratio that grows as it cools and cancels most of the reference's rise with temperature; the
* current still spreads 1.7 with process and passives. The ramp's load is mostly gate
* capacitance, which grows on fast silicon. The falling ramp stops near vbn, 0.39 to 0.40 V at
* every corner, so its slew shrinks with the supply, and the rising ramp stops near vbp, which is
* lowest at the slow corners. The steps spread 1.27 over the corners, three resistors 1.56.
Nab_n ab a vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives both ramp switches, the select and the second flop
Nab_p ab a vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives both ramp switches, the select and the second flop
Naa_n aa ab vss vss nmos_lvt l=20n nfin=2 $ 2 fins: a copy of a for the detector enables, off the input's load
Naa_p aa ab vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nup_switch up ab vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: at the rail, so the source takes no charge from the ramp
Nup_source ramp vbp up vdd pmos_lvt l=20n nfin=5 $ lvt on vbp: flat over temperature; one fin over Ndown_source evens the two edges
Ndown_switch down ab vss vss nmos_lvt l=20n nfin=4 $ as Nup_switch
Ndown_source ramp vbn down vss nmos_lvt l=20n nfin=4 $ lvt on vbn: flat over temperature; sets the step with the detectors' gates

* ramp thresholds
* Each edge of the ramp has its own detector, a transistor on the ramp against a copy of the
* reference, which trips near vbp on the way up and near vbn on the way down. Only the detector
* of the coming edge draws current, so the pair costs no static power.
Nrise_in rise ramp vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins at 40 nm: most of the ramp's load, a gate capacitance that grows on fast silicon
Nrise_ref rise vbn rise_on vss nmos_lvt l=40n nfin=8 $ 8 fins: the reference copy that the input pulls against
Nrise_on rise_on aa vss vss nmos_lvt l=20n nfin=8 $ enabled only while a is high and the ramp rises
Nfall_in fall ramp vss vss nmos_lvt l=40n nfin=8 $ as Nrise_in
Nfall_ref fall vbp fall_on vdd pmos_lvt l=40n nfin=8 $ as Nrise_ref, on vbp
Nfall_on fall_on aa vdd vdd pmos_lvt l=20n nfin=8 $ enabled only while a is low and the ramp falls

* edge select
* e = !(a.rise + ab.fall): a picks the detector of the coming edge before the ramp moves, and both
* detectors agree while the ramp rests, so the select makes no glitch.
Nsel_rise_n e a sel_rise vss nmos_lvt l=20n nfin=3 $ 3 fins: the stack drives the mux and the window gate
Nsel_rise2_n sel_rise rise vss vss nmos_lvt l=20n nfin=3 $ 3 fins in the stack
Nsel_fall_n e ab sel_fall vss nmos_lvt l=20n nfin=3 $ 3 fins in the stack
Nsel_fall2_n sel_fall fall vss vss nmos_lvt l=20n nfin=3 $ 3 fins in the stack
Nsel_a_p sel_mid a vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: two in series with two in parallel
Nsel_rise_p sel_mid rise vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins
Nsel_ab_p e ab sel_mid vdd pmos_lvt l=20n nfin=3 $ 3 fins
Nsel_fall_p e fall sel_mid vdd pmos_lvt l=20n nfin=3 $ 3 fins
Cab ab vss {0.15f*wfac}
Caa aa vss {0.15f*wfac}
Cup up vss {0.15f*wfac}
Cdown down vss {0.15f*wfac}
Cramp ramp vss {0.15f*wfac}
Crise rise vss {0.15f*wfac}
Crise_on rise_on vss {0.15f*wfac}
Cfall fall vss {0.15f*wfac}
Cfall_on fall_on vss {0.15f*wfac}
Csel_rise sel_rise vss {0.15f*wfac}
Csel_fall sel_fall vss {0.15f*wfac}
Csel_mid sel_mid vss {0.15f*wfac}
Ce e vss {0.15f*wfac}

* select window
* The window opens when the delayed clock falls, so both mux inputs are low, and closes when the
* direct clock rises. The step select changes only at its opening edge.
Nwindow_a_n window a vss vss nmos_lvt l=20n nfin=1 $ minimum: light load on the clock
Nwindow_e_n window e vss vss nmos_lvt l=20n nfin=1 $ minimum
Nwindow_a_p window_mid a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up as fast as the pull-down
Nwindow_e_p window e window_mid vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up as fast as the pull-down
Nwindowb_n windowb window vss vss nmos_lvt l=20n nfin=1 $ minimum: drives one flop
Nwindowb_p windowb window vdd vdd pmos_lvt l=20n nfin=1 $ minimum: drives one flop
Cwindow window vss {0.15f*wfac}
Cwindow_mid window_mid vss {0.15f*wfac}
Cwindowb windowb vss {0.15f*wfac}

* select flops
* The first flop takes offs as the window opens. The second holds the direct path off until the
* direct clock next falls, so after a step is removed the next direct pulse is suppressed. It samples
* a full step before the window opens, so it needs no hold delay.
Xtake offs window windowb taken vdd vss outbuf_flop
Xlast taken ab a last vdd vss outbuf_flop
Ndirect1_n direct taken vss vss nmos_lvt l=20n nfin=1 $ NOR: direct path only while neither flop holds the step
Ndirect2_n direct last vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndirect1_p direct_mid taken vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up
Ndirect2_p direct last direct_mid vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up
Ctaken taken vss {0.15f*wfac}
Clast last vss {0.15f*wfac}
Cdirect direct vss {0.15f*wfac}
Cdirect_mid direct_mid vss {0.15f*wfac}

* path mux
Nmuxa1_n muxa a muxa_mid vss nmos_lvt l=20n nfin=3 $ NAND of the direct clock and its select
Nmuxa2_n muxa_mid direct vss vss nmos_lvt l=20n nfin=3 $ 3 fins: the stack falls as fast as 2 fins rise
Nmuxa1_p muxa a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nmuxa2_p muxa direct vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nmuxe1_n muxe e muxe_mid vss nmos_lvt l=20n nfin=3 $ NAND of the delayed clock and its select
Nmuxe2_n muxe_mid taken vss vss nmos_lvt l=20n nfin=3 $ 3 fins: the stack falls as fast as 2 fins rise
Nmuxe1_p muxe e vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nmuxe2_p muxe taken vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nmuxy1_n y muxa muxy_mid vss nmos_lvt l=20n nfin=3 $ NAND of both paths: 3 fins drive the next step
Nmuxy2_n muxy_mid muxe vss vss nmos_lvt l=20n nfin=3 $ 3 fins in the stack
Nmuxy1_p y muxa vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: two parallel pull-ups
Nmuxy2_p y muxe vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Cmuxa muxa vss {0.15f*wfac}
Cmuxa_mid muxa_mid vss {0.15f*wfac}
Cmuxe muxe vss {0.15f*wfac}
Cmuxe_mid muxe_mid vss {0.15f*wfac}
Cmuxy_mid muxy_mid vss {0.15f*wfac}
.ends outbuf_step

* local reference
* The ramps kick the bias lines at every edge, and the integrators share vbn and vbp, so the
* steps take a mirrored copy of the reference whose own diodes absorb the kick.
Nlocal_sink vbp_local vbn vss vss nmos_rvt l=40n nfin=4 $ 4 fins: twice the reference, for a stiff local line
Nlocal_pdiode vbp_local vbp_local vdd vdd pmos_rvt l=40n nfin=4 $ the reference's pmos diode, scaled with the sink
Nlocal_source vbn_local vbp vdd vdd pmos_rvt l=40n nfin=4 $ 4 fins: twice the reference
Nlocal_ndiode vbn_local vbn_local vss vss nmos_rvt l=40n nfin=4 $ the reference's nmos diode, scaled with the source
* Split each line's capacitor between the rails. Both lines then start near mid-supply at
* power-up, close to where their diodes hold them, so the ramps run and the select flops clear
* before the reference has started, which takes nanoseconds at ss. The supply halves go through
* 2 kohm, since a bare capacitor from a line to the supply made ngspice lose its time step on the
* supply's current.
Clocal_n vbn_local vss {25f*cfac} $ with Clocal_n_supply, holds the kick of four ramps to about 12 mV
Clocal_n_supply vbn_local local_n_mid {25f*cfac}
Rlocal_n local_n_mid vdd {2k*rfac} $ damps the supply half; 50 ps against nanoseconds of start-up
Clocal_p vbp_local vss {25f*cfac} $ as Clocal_n
Clocal_p_supply vbp_local local_p_mid {25f*cfac}
Rlocal_p local_p_mid vdd {2k*rfac} $ as Rlocal_n
Cvbn_local vbn_local vss {0.15f*wfac}
Cvbp_local vbp_local vss {0.15f*wfac}
Clocal_n_mid local_n_mid vss {0.15f*wfac}
Clocal_p_mid local_p_mid vss {0.15f*wfac}

* input buffer
* Each step's input carries 22 fins of gate, so the first one is buffered and the correction
* stage's mux drives one small gate. Unbuffered, the mux edge into that load lost ngspice's time
* step in the correction bench at ff_cold.
Nin1_n in_b in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the mux's only load
Nin1_p in_b in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nin2_n in_buffered in_b vss vss nmos_lvt l=20n nfin=6 $ 6 fins: fanout of about 4 into the first step
Nin2_p in_buffered in_b vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins
Cin_b in_b vss {0.15f*wfac}
Cin_buffered in_buffered vss {0.15f*wfac}

* offset steps
Xstep0 in_buffered offs0 step1 vbn_local vbp_local vdd vss outbuf_step
Xstep1 step1 offs1 step2 vbn_local vbp_local vdd vss outbuf_step
Xstep2 step2 offs2 step3 vbn_local vbp_local vdd vss outbuf_step
Xstep3 step3 offs3 muxed vbn_local vbp_local vdd vss outbuf_step
Cstep1 step1 vss {0.15f*wfac}
Cstep2 step2 vss {0.15f*wfac}
Cstep3 step3 vss {0.15f*wfac}
Cmuxed muxed vss {0.15f*wfac}
Cvbn vbn vss {0.15f*wfac}
Cvbp vbp vss {0.15f*wfac}

* root driver
Ndrive1_n driveb muxed vss vss nmos_lvt l=20n nfin=6 $ 6 fins: fanout of 4 to the last stage
Ndrive1_p driveb muxed vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: fanout of 4 to the last stage
Ndrive2_n out driveb vss vss nmos_lvt l=20n nfin=24 $ 24 fins: fanout of 5 into 20 fF
Ndrive2_p out driveb vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: fanout of 5 into 20 fF
Cdriveb driveb vss {0.15f*wfac}
Cout out vss {0.15f*wfac}
.ends outbuf
