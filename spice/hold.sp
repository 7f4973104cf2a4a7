* domsaw track and hold with trim DAC
.subckt hold in out frz buf lu0 lu1 lu2 lu3 lu4 lu5 lu6 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ou0 ou1 ou2 ou3 ou4 ou5 od0 od1 od2 od3 od4 od5 vbn vdd vss
* freeze phases
Nfin frzb frz vss vss nmos_lvt l=20n nfin=12 $ 12 fins: 4 ps edge into 80+80+24 switch fins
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
* The tail source sits on bufb, so the buffer draws no current and leaves mid to the switches
* while tracking. buf rises only with the real freeze, not with the swaps before it: a buffer
* turned off just before the outer switch closes lets its mirror pull mid up, and that charge
* would be pumped into the node at every swap.
Nbun bufb buf vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sinks the 10 uA buffer tail
Nbup bufb buf vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nbi dp out cs vss nmos_slvt l=80n nfin=4 $ 4 fins at 80 nm: low offset and input capacitance; slvt keeps the pair working down to 0.15 V
Nbf mid mid cs vss nmos_slvt l=80n nfin=4 $ matches the input device, closes the unity-gain loop on mid
Nbl dp dp vdd vdd pmos_slvt l=80n nfin=4 $ 4 fins at 80 nm: mirror headroom for mid up to vdd - 0.15 V
Nbm mid dp vdd vdd pmos_slvt l=80n nfin=4 $ matches the diode
Nbt cs vbn bufb vss nmos_rvt l=40n nfin=4 $ 4 fins of the vbn reference: 10 uA, off while bufb is high
* The bleeds give the idle buffer's nodes a path while tracking. Without them the cold corner has no
* operating point.
Rbleed_tail cs vss {1g*rfac}
Rbleed_mirror dp vdd {1g*rfac}

* hold capacitor
Ch out vss {7.9f*cfac} $ 7.9 fF: with the DAC and the device loads, about 24 fF on out

* latency DAC, 7 bits each way
* 34 aF sets the LSB near 1 mV, 1.7 ps at the slowest band slope. The up plates rise and the
* down plates fall from their tracking levels, so each bit needs its own capacitor in each bank.
Clu0 lu0 out {34a*cfac} $ 1 LSB
Clu1 lu1 out {68a*cfac} $ 2 LSB
Clu2 lu2 out {136a*cfac} $ 4 LSB
Clu3 lu3 out {272a*cfac} $ 8 LSB
Clu4 lu4 out {544a*cfac} $ 16 LSB
Clu5 lu5 out {1.088f*cfac} $ 32 LSB
Clu6 lu6 out {2.176f*cfac} $ 64 LSB
Cld0 ld0 out {34a*cfac} $ 1 LSB
Cld1 ld1 out {68a*cfac} $ 2 LSB
Cld2 ld2 out {136a*cfac} $ 4 LSB
Cld3 ld3 out {272a*cfac} $ 8 LSB
Cld4 ld4 out {544a*cfac} $ 16 LSB
Cld5 ld5 out {1.088f*cfac} $ 32 LSB
Cld6 ld6 out {2.176f*cfac} $ 64 LSB

* offset DAC, 6 bits each way
Cou0 ou0 out {34a*cfac} $ 1 LSB
Cou1 ou1 out {68a*cfac} $ 2 LSB
Cou2 ou2 out {136a*cfac} $ 4 LSB
Cou3 ou3 out {272a*cfac} $ 8 LSB
Cou4 ou4 out {544a*cfac} $ 16 LSB
Cou5 ou5 out {1.088f*cfac} $ 32 LSB
Cod0 od0 out {34a*cfac} $ 1 LSB
Cod1 od1 out {68a*cfac} $ 2 LSB
Cod2 od2 out {136a*cfac} $ 4 LSB
Cod3 od3 out {272a*cfac} $ 8 LSB
Cod4 od4 out {544a*cfac} $ 16 LSB
Cod5 od5 out {1.088f*cfac} $ 32 LSB

* load twin
* The twin switch closes exactly when the outer switch opens, on the same gate nodes, so the
* integrating node always carries one of the two loads. Its capacitor is connected only while
* out is isolated and holds the node's voltage at the phase of the last swap, which the freeze
* block repeats every period until the freeze, so the swap moves no charge.
Ntn in gop twin vss nmos_lvt l=20n nfin=80 $ same as the outer n switch, so both swaps inject alike
Ntp in gon twin vdd pmos_lvt l=20n nfin=80 $ same as the outer p switch
Ntsn twin vdd twout vss nmos_slvt l=20n nfin=24 $ on copy of the inner n switch
Ntsp twin vss twout vdd pmos_slvt l=20n nfin=24 $ on copy of the inner p switch
Ctw twout vss {20.9f*cfac} $ 20.9 fF: the hold, DAC and detector gate on out, matched within 0.1 fF at every corner

* wire load
Cwfrzb frzb vss {0.15f*wfac}
Cwbufb bufb vss {0.15f*wfac}
Cwfrzd frzd vss {0.15f*wfac}
Cwgin gin vss {0.15f*wfac}
Cwgon gon vss {0.15f*wfac}
Cwgop gop vss {0.15f*wfac}
Cwgdp gdp vss {0.15f*wfac}
Cwmid mid vss {0.15f*wfac}
Cwout out vss {0.15f*wfac}
Cwdp dp vss {0.15f*wfac}
Cwtwin twin vss {0.15f*wfac}
Cwtwout twout vss {0.15f*wfac}
Cwcs cs vss {0.15f*wfac}
.ends
