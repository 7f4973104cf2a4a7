* duty-cycle corrector
.subckt dcc in cki ckib vdd vss
* bias
Rbias vdd nbias {20k*rfac}
Nbias nbias nbias vss vss nmos_rvt l=40n nfin=2 $ 12 uA reference at tt, long for mirror accuracy
Cnbias nbias vss {0.15f*wfac}

* ramp stage
* Both edges of x are current-limited ramps. The fall of x uses a fixed mirror and its rise is set by the error
* amplifier, so only the falling edge of cki moves.
Nfall_switch x in fall_mid vss nmos_rvt l=20n nfin=2 $ 2 fins: small beside the source device
Nfall_source fall_mid nbias vss vss nmos_rvt l=40n nfin=1 $ 6 uA: slow enough for the rise to lead by 30 ps
Nrise_switch rise_mid in vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: small beside the starved device
Nrise_source x ctrl rise_mid vdd pmos_lvt l=60n nfin=8 $ same as the amplifier load: ramps match near balance
Cramp x vss {0.35f*cfac}
* The bleed gives x a path while the clock stops low and the amplifier has turned the starved device off.
* Without it the cold corner has no operating point. It takes 4 nA, under 0.1 % of the ramp current.
Rbleed x vss {100meg*rfac}
Cx x vss {0.15f*wfac}
Cfall_mid fall_mid vss {0.15f*wfac}
Crise_mid rise_mid vss {0.15f*wfac}

* edge restore
Nsharp_n s x vss vss nmos_rvt l=20n nfin=1 $ minimum: light load on the ramp
Nsharp_p s x vdd vdd pmos_rvt l=20n nfin=1 $ minimum: light load on the ramp
Cs s vss {0.15f*wfac}

* true output
Ntrue_n1 a s vss vss nmos_rvt l=20n nfin=2 $ 2 fins: fanout of 3
Ntrue_p1 a s vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: fanout of 3
Ntrue_n2 cki a vss vss nmos_rvt l=20n nfin=6 $ 6 fins: 4 fF of switch gates
Ntrue_p2 cki a vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: 4 fF of switch gates
Ca a vss {0.15f*wfac}
Ccki cki vss {0.15f*wfac}

* complement output
Ncomp_n b s vss vss nmos_rvt l=20n nfin=4 $ 4 fins: falling ckib matches rising cki
Ncomp_p b s vdd vdd pmos_rvt l=20n nfin=5 $ 5 fins: rising ckib matches falling cki
Nmatch_n ckib vdd b vss nmos_rvt l=20n nfin=6 $ 6 fins: pass gate delay equals the second true inverter
Nmatch_p ckib vss b vdd pmos_rvt l=20n nfin=6 $ 6 fins: pass gate delay equals the second true inverter
Cb b vss {0.15f*wfac}
Cckib ckib vss {0.15f*wfac}

* duty sense
Rsense_true cki sense_true {100k*rfac}
Csense_true sense_true vss {10f*cfac}
Rsense_comp ckib sense_comp {100k*rfac}
Csense_comp sense_comp vss {10f*cfac}

* error amplifier
Ntail tail nbias vss vss nmos_rvt l=40n nfin=2 $ 12 uA mirror of the reference
Npair_true ctrl sense_true tail vss nmos_slvt l=60n nfin=8 $ slvt for inputs at vdd/2, 8 fins: 3.5 mV offset sigma
Npair_comp diode sense_comp tail vss nmos_slvt l=60n nfin=8 $ slvt for inputs at vdd/2, 8 fins: 3.5 mV offset sigma
Nload_diode diode diode vdd vdd pmos_lvt l=60n nfin=8 $ low threshold for pair headroom, long for gain, 8 fins
Nload_out ctrl diode vdd vdd pmos_lvt l=60n nfin=8 $ low threshold for pair headroom, long for gain, 8 fins
Cdiode diode vss {0.15f*wfac}
Ctail tail vss {0.15f*wfac}

* loop filter
* The zero resistor damps the loop, which otherwise rings for 20 ns at ss.
Cintegrate ctrl zero {150f*cfac}
Rzero zero vdd {10k*rfac}
Cripple ctrl vdd {20f*cfac}
Czero zero vss {0.15f*wfac}
.ends
