* TSPC divide-by-4
.subckt div4 in out vdd vss

.subckt div4_tspc clk q vdd vss
* input stage
Nsample_p top q vdd vdd pmos_rvt l=20n nfin=1 $ minimum: charges one small node
Nsample_clk x clk top vdd pmos_rvt l=20n nfin=1 $ minimum: half a period to settle
Nsample_n x q vss vss nmos_rvt l=20n nfin=1 $ minimum
Cx x vss {0.15f*wfac}
Ctop top vss {0.15f*wfac}

* precharge stage
Nprecharge y clk vdd vdd pmos_rvt l=20n nfin=1 $ minimum: half a period to precharge
Nevaluate y x mid vss nmos_rvt l=20n nfin=2 $ 2 fins: discharges y well inside the high phase at ss
Nevaluate_clk mid clk vss vss nmos_rvt l=20n nfin=2 $ 2 fins: matches the stacked evaluate device
Cy y vss {0.15f*wfac}
Cmid mid vss {0.15f*wfac}

* output stage
Nout_p q y vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the next stage and its own input
Nout_clk q clk low vss nmos_rvt l=20n nfin=2 $ 2 fins: stacked pull-down as strong as the pull-up
Nout_n low y vss vss nmos_rvt l=20n nfin=2 $ 2 fins: stacked pull-down as strong as the pull-up
Cq q vss {0.15f*wfac}
Clow low vss {0.15f*wfac}

* operating point bleed
* Bleed the floating nodes so that ngspice finds a DC operating point with clk at either level. Each bleed
* moves a held node by about 20 mV in 300 ps.
Rbleed_y y vss {10meg*rfac}
Rbleed_q q vss {10meg*rfac}
Rbleed_top top vdd {10meg*rfac}
.ends
* first halving
Xfirst in half vdd vss div4_tspc

* second halving
Xsecond half quarter vdd vss div4_tspc

* output buffer
Nbuffer_n out quarter vss vss nmos_rvt l=20n nfin=2 $ 2 fins: a few fF of logic load
Nbuffer_p out quarter vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: a few fF of logic load
Cout out vss {0.15f*wfac}
.ends
