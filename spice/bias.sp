* self-biased current reference
.subckt bias vbn vbp vcm vwl vwh vdd vss

* beta multiplier
Nn1 vbn vbn vss vss nmos_rvt l=40n nfin=2 $ 2 fins, so vbn is the gate of a 2-fin sink at 5 uA
Nn2 vbp vbn src vss nmos_rvt l=40n nfin=16 $ 8x wider, about 80 mV across Rs at 5 uA
Np3 vbp vbp vdd vdd pmos_rvt l=40n nfin=2 $ 2 fins, so vbp is the gate of a 2-fin source at 5 uA
Np4 vbn vbp vdd vdd pmos_rvt l=40n nfin=2 $ 1:1 copy into Nn1
Rs src vss {16k*rfac}

* start-up
Nsp kick vbn vdd vdd pmos_sram l=100n nfin=1 $ weak pull-up, under 1 uA once running
Nsn kick vbn vss vss nmos_rvt l=40n nfin=4 $ holds kick below 5 mV once vbn is up
Nsk vbp kick vss vss nmos_rvt l=40n nfin=1 $ pulls vbp down while vbn sits at 0 V

* level divider
Ra vdd vwh {25.714k*rfac}
Rb vwh vcm {14.286k*rfac}
Rc vcm vwl {9.143k*rfac}
Rd vwl vss {30.857k*rfac}

* decoupling
* A frozen hold's level follows vdd by about 31 %, through the down plates of its trim DACs, so
* 31 % of the 1 pF on vcm goes to vdd. Above a few MHz vcm and with it the triangles' mid-level
* then move with the held levels, and the crossings stay put. The capacitor makes vcm settle in
* 100 to 200 ns after power-up, about the length of the capacitor reset.
Cbn vbn vss {50f*cfac}
Cbp vbp vdd {50f*cfac}
Ccm vcm vss {0.69p*cfac}
Ccm_supply vcm vdd {0.31p*cfac}
Cwh vwh vss {250f*cfac}
Cwl vwl vss {250f*cfac}

* wire load
Cw1 vbn vss {0.15f*wfac}
Cw2 vbp vss {0.15f*wfac}
Cw3 src vss {0.15f*wfac}
Cw4 kick vss {0.15f*wfac}
Cw5 vcm vss {0.15f*wfac}
Cw6 vwl vss {0.15f*wfac}
Cw7 vwh vss {0.15f*wfac}
.ends
