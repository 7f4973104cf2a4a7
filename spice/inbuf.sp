* clock input receiver
.subckt inbuf in p n vdd vss
* true path
Ntrue_n1 a in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: sets the true path's first delay
Ntrue_p1 a in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: same ratio as the complement input
Ntrue_n2 p a vss vss nmos_rvt l=20n nfin=6 $ 6 fins: skew moves 2.3 ps per fF of p and n load imbalance
Ntrue_p2 p a vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: skew moves 2.3 ps per fF of p and n load imbalance
Ca a vss {0.15f*wfac}
Cp p vss {0.15f*wfac}

* complement path
Ncomp_n b in vss vss nmos_rvt l=20n nfin=4 $ 4 fins: drives the pass gate and n
Ncomp_p b in vdd vdd pmos_rvt l=20n nfin=5 $ 5 fins: makes the rising n edge match the falling p edge
Cb b vss {0.15f*wfac}

* delay match
Nmatch_n n vdd b vss nmos_rvt l=20n nfin=6 $ 6 fins: pass gate delay equals the second true inverter
Nmatch_p n vss b vdd pmos_rvt l=20n nfin=6 $ 6 fins: pass gate delay equals the second true inverter
Cn n vss {0.15f*wfac}
.ends
