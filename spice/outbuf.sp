* clock tree root driver with offset steps
.subckt outbuf in offs0 offs1 offs2 offs3 out vdd vss

* one offset step, added while offs is high
.subckt outbuf_step a offs y vdd vss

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

* delay line
* Each stage is an inverter into a series resistor and the next gate. The resistor sets most of the
* delay, because its spread over corners is smaller than that of a gate.
Nline1_n line1 a vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Nline1_p line1 a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Rline1 line1 stage1 {33.5k*rfac} $ three set a step of 41 ps at ff_cold to 64 ps at ss, inside 39 to 72 ps
Nline2_n line2 stage1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Nline2_p line2 stage1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Rline2 line2 stage2 {33.5k*rfac}
Nline3_n line3 stage2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Nline3_p line3 stage2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Rline3 line3 stage3 {33.5k*rfac}
Nline4_n e stage3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sharp edge into the mux and the window gate
Nline4_p e stage3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: sharp edge into the mux and the window gate
Cline1 line1 vss {0.15f*wfac}
Cstage1 stage1 vss {0.15f*wfac}
Cline2 line2 vss {0.15f*wfac}
Cstage2 stage2 vss {0.15f*wfac}
Cline3 line3 vss {0.15f*wfac}
Cstage3 stage3 vss {0.15f*wfac}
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
Nab_n ab a vss vss nmos_lvt l=20n nfin=1 $ minimum: clock of the second flop
Nab_p ab a vdd vdd pmos_lvt l=20n nfin=1 $ minimum: clock of the second flop
Xlast taken ab a last vdd vss outbuf_flop
Ndirect1_n direct taken vss vss nmos_lvt l=20n nfin=1 $ NOR: direct path only while neither flop holds the step
Ndirect2_n direct last vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndirect1_p direct_mid taken vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up
Ndirect2_p direct last direct_mid vdd pmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-up
Cab ab vss {0.15f*wfac}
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

* offset steps
Xstep0 in offs0 step1 vdd vss outbuf_step
Xstep1 step1 offs1 step2 vdd vss outbuf_step
Xstep2 step2 offs2 step3 vdd vss outbuf_step
Xstep3 step3 offs3 muxed vdd vss outbuf_step
Cstep1 step1 vss {0.15f*wfac}
Cstep2 step2 vss {0.15f*wfac}
Cstep3 step3 vss {0.15f*wfac}
Cmuxed muxed vss {0.15f*wfac}

* root driver
Ndrive1_n driveb muxed vss vss nmos_lvt l=20n nfin=6 $ 6 fins: fanout of 4 to the last stage
Ndrive1_p driveb muxed vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: fanout of 4 to the last stage
Ndrive2_n out driveb vss vss nmos_lvt l=20n nfin=24 $ 24 fins: fanout of 5 into 20 fF
Ndrive2_p out driveb vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: fanout of 5 into 20 fF
Cdriveb driveb vss {0.15f*wfac}
Cout out vss {0.15f*wfac}
.ends outbuf
