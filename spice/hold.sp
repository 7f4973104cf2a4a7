* domsaw track and hold with trim DAC
.subckt hold in out frz p0 p1 p2 p3 p4 p5 vbn vdd vss
* freeze phases
Nfin frzb frz vss vss nmos_lvt l=20n nfin=12 $ 12 fins: 4 ps edge into 80+24 switch fins and sinks the 10 uA buffer tail
Nfip frzb frz vdd vdd pmos_lvt l=20n nfin=12 $ matches the pull-down edge
Nfdn frzd frzb vss vss nmos_lvt l=20n nfin=8 $ 8 fins: inner p gate, dummy n gate and outer p gate edge near 5 ps
Nfdp frzd frzb vdd vdd pmos_lvt l=20n nfin=8 $ matches the pull-down edge
* gate timing
Rgin frzb gin {5k*rfac} $ 5k: inner n turns off with the inner p, no level-dependent sampling instant
Rgon frzb gon {5k*rfac} $ 5k: outer n opens after the inner switch
Rgop frzd gop {5k*rfac} $ 5k: outer p opens after the inner switch
Rgdp frzb gdp {10k*rfac} $ 10k: dummy p turns on after the inner p is off, pedestal spread over corners 1.5 mV
* outer switch
* Both switches are low threshold at minimum length: sram or rvt at 40 nm would need over 300 fins for a 7 ps tracking delay, and their leakage does not matter here because the buffer holds mid at out.
Nson in gon mid vss nmos_lvt l=20n nfin=80 $ 80 fins: 100 ohm with the p half; lvt so its leakage at a rail stays within the buffer's reach
Nsop in gop mid vdd pmos_lvt l=20n nfin=80 $ pairs with the n half for conduction about vcm
* inner switch
Nsin mid gin out vss nmos_slvt l=20n nfin=24 $ 24 fins: 225 ohm with the p half, tracking delay 7 ps at tt; slvt for the most conductance per channel charge
Nsip mid frzd out vdd pmos_slvt l=20n nfin=24 $ pairs with the n half for conduction about vcm
* charge cancelling dummies
Ndn out frzd out vss nmos_slvt l=20n nfin=13 $ 13 fins: absorbs the inner n channel charge, sets pedestal and its level slope to zero at tt
Ndp out gdp out vdd pmos_slvt l=20n nfin=11 $ 11 fins: absorbs the inner p channel charge, second knob of the same fit
* middle node buffer
* The tail source sits on frzb, so the buffer draws no current and leaves mid to the switches while tracking.
Nbi dp out cs vss nmos_slvt l=80n nfin=4 $ 4 fins at 80 nm: low offset and input capacitance; slvt keeps the pair working down to 0.15 V
Nbf mid mid cs vss nmos_slvt l=80n nfin=4 $ matches the input device, closes the unity-gain loop on mid
Nbl dp dp vdd vdd pmos_slvt l=80n nfin=4 $ 4 fins at 80 nm: mirror headroom for mid up to vdd - 0.15 V
Nbm mid dp vdd vdd pmos_slvt l=80n nfin=4 $ matches the diode
Nbt cs vbn frzb vss nmos_rvt l=40n nfin=4 $ 4 fins of the vbn reference: 10 uA, off while frzb is high during tracking
* The bleeds give the idle buffer's nodes a path while tracking. Without them the cold corner has no
* operating point.
Rbleed_tail cs vss {1g*rfac}
Rbleed_mirror dp vdd {1g*rfac}
* hold capacitor and trim DAC
Ch out vss {16f*cfac} $ 16 fF: 21 fF total, kT/C 0.44 mV rms at tt, tracking delay 7 ps
Cd0 p0 out {48a*cfac} $ 48 aF: 1.6 mV LSB on 21 fF at tt
Cd1 p1 out {96a*cfac} $ 2 LSB
Cd2 p2 out {192a*cfac} $ 4 LSB
Cd3 p3 out {384a*cfac} $ 8 LSB
Cd4 p4 out {768a*cfac} $ 16 LSB
Cd5 p5 out {1536a*cfac} $ 32 LSB
* wire load
Cwfrzb frzb vss {0.15f*wfac}
Cwfrzd frzd vss {0.15f*wfac}
Cwgin gin vss {0.15f*wfac}
Cwgon gon vss {0.15f*wfac}
Cwgop gop vss {0.15f*wfac}
Cwgdp gdp vss {0.15f*wfac}
Cwmid mid vss {0.15f*wfac}
Cwout out vss {0.15f*wfac}
Cwdp dp vss {0.15f*wfac}
Cwcs cs vss {0.15f*wfac}
.ends
