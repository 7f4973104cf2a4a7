* clock tree root driver with offset delay
.subckt outbuf in offs out vdd vss
* offset delay line
* Each stage is an inverter into a series resistor and the next gate. The resistor sets most of the delay, and its
* spread over corners partly cancels that of the gate capacitance, so the offset moves less than a plain chain.
Ndelay1_n tap1 in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ndelay1_p tap1 in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ctap1 tap1 vss {0.15f*wfac}
Rdelay1 tap1 stage1 {36k*rfac}
Cstage1 stage1 vss {0.15f*wfac}
Ndelay2_n tap2 stage1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ndelay2_p tap2 stage1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ctap2 tap2 vss {0.15f*wfac}
Rdelay2 tap2 stage2 {36k*rfac}
Cstage2 stage2 vss {0.15f*wfac}
Ndelay3_n tap3 stage2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ndelay3_p tap3 stage2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ctap3 tap3 vss {0.15f*wfac}
Rdelay3 tap3 stage3 {36k*rfac}
Cstage3 stage3 vss {0.15f*wfac}
Ndelay4_n tap4 stage3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ndelay4_p tap4 stage3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ctap4 tap4 vss {0.15f*wfac}
Rdelay4 tap4 stage4 {36k*rfac}
Cstage4 stage4 vss {0.15f*wfac}
Ndelay5_n tap5 stage4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ndelay5_p tap5 stage4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ctap5 tap5 vss {0.15f*wfac}
Rdelay5 tap5 stage5 {36k*rfac}
Cstage5 stage5 vss {0.15f*wfac}
Ndelay6_n tap6 stage5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ndelay6_p tap6 stage5 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ctap6 tap6 vss {0.15f*wfac}
Rdelay6 tap6 stage6 {36k*rfac}
Cstage6 stage6 vss {0.15f*wfac}
Ndelay7_n tap7 stage6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ndelay7_p tap7 stage6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: small beside the series resistor
Ctap7 tap7 vss {0.15f*wfac}
Rdelay7 tap7 stage7 {36k*rfac}
Cstage7 stage7 vss {0.15f*wfac}
Ndelay8_n delayed stage7 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sharp edge into the mux and window gate
Ndelay8_p delayed stage7 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: sharp edge into the mux and window gate
Cdelayed delayed vss {0.15f*wfac}

* select window
* The select latch is open only while both mux inputs are low, so a change of offs at any phase reaches the mux
* without a runt. Removing the offset still shortens one low phase by the offset.
Nwindow_in_n window in vss vss nmos_rvt l=20n nfin=1 $ minimum: light load on in
Nwindow_delayed_n window delayed vss vss nmos_rvt l=20n nfin=1 $ minimum
Nwindow_in_p window_mid in vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: stacked pull-up as fast as the pull-down
Nwindow_delayed_p window delayed window_mid vdd pmos_rvt l=20n nfin=2 $ 2 fins: stacked pull-up as fast as the pull-down
Nwindowb_n windowb window vss vss nmos_rvt l=20n nfin=1 $ minimum: drives four gates
Nwindowb_p windowb window vdd vdd pmos_rvt l=20n nfin=1 $ minimum: drives four gates
Cwindow window vss {0.15f*wfac}
Cwindow_mid window_mid vss {0.15f*wfac}
Cwindowb windowb vss {0.15f*wfac}

* select latch
Nlatch_n select window offs vss nmos_rvt l=20n nfin=1 $ minimum: offs is static
Nlatch_p select windowb offs vdd pmos_rvt l=20n nfin=1 $ minimum: offs is static
Nselectb_n selectb select vss vss nmos_rvt l=20n nfin=2 $ 2 fins: drives both mux gates
Nselectb_p selectb select vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives both mux gates
Nkeep_p select window keep_p vdd pmos_rvt l=20n nfin=1 $ minimum: holds only
Nkeep_p_data keep_p selectb vdd vdd pmos_rvt l=20n nfin=1 $ minimum: holds only
Nkeep_n select windowb keep_n vss nmos_rvt l=20n nfin=1 $ minimum: holds only
Nkeep_n_data keep_n selectb vss vss nmos_rvt l=20n nfin=1 $ minimum: holds only
Cselect select vss {0.15f*wfac}
Cselectb selectb vss {0.15f*wfac}
Ckeep_p keep_p vss {0.15f*wfac}
Ckeep_n keep_n vss {0.15f*wfac}

* path mux
Ndirect_n mux selectb in vss nmos_lvt l=20n nfin=3 $ 3 fins: small delay beside the buffer
Ndirect_p mux select in vdd pmos_lvt l=20n nfin=3 $ 3 fins: small delay beside the buffer
Noffset_n mux select delayed vss nmos_lvt l=20n nfin=3 $ 3 fins: same as the direct pass gate
Noffset_p mux selectb delayed vdd pmos_lvt l=20n nfin=3 $ 3 fins: same as the direct pass gate
Cmux mux vss {0.15f*wfac}

* root driver
Ndrive1_n driveb mux vss vss nmos_lvt l=20n nfin=8 $ 8 fins: fanout of 4 to the last stage
Ndrive1_p driveb mux vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: fanout of 4 to the last stage
Ndrive2_n out driveb vss vss nmos_lvt l=20n nfin=32 $ 32 fins: fanout of 4 into 20 fF
Ndrive2_p out driveb vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: fanout of 4 into 20 fF
Cdriveb driveb vss {0.15f*wfac}
Cout out vss {0.15f*wfac}
.ends
