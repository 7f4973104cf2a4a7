* integrator with banded current and mid-level servos
.subckt integrator cki ckib b0 b1 b2 rst vbn vbp vcm ca cb vdd vss

* band stage 0, x1 or x1.29
Nn1a d1 vbn vss vss nmos_rvt l=40n nfin=7 $ 17.5 uA from the 5 uA reference
Nn1b e1 vbn vss vss nmos_rvt l=40n nfin=2 $ two fins more for the 1.29 step
Nsb0 e1 b0 d1 vss nmos_lvt l=20n nfin=6 $ a few mV drop at 5 uA
* The cascode holds d1 near 0.16 V while g2 follows vdd. Without it the first mirror's current
* followed supply ripple through its drain, and the servos let the mid-levels move with it.
Ncas1 d1c vcn d1 vss nmos_slvt l=20n nfin=24 $ low threshold and wide, so d1 stays near 0.16 V for the mirror ratio
Nrs1 g2 rst d1c vdd pmos_slvt l=20n nfin=7 $ passes 22.5 uA with 0.3 V of gate drive

* band stage 1, x1 or x1.71
Np2d g2 g2 vdd vdd pmos_lvt l=40n nfin=27 $ 0.65 to 0.85 uA a fin, low threshold for the cascode's headroom
Np2a g3 g2 vdd vdd pmos_lvt l=40n nfin=14 $ 14:27 makes up the 4 % that the cascode's lower d1 costs
Np2b e2 g2 vdd vdd pmos_lvt l=40n nfin=10 $ 12:7 with Np2a
Nsb1 e2 b1 g3 vss nmos_lvt l=20n nfin=6 $ a few mV drop at 6 uA

* band stage 2, x1 or x2.89
* Each band step is about 1.3, so that band 7 still covers 2.4 GHz at ss and -40 C, where the
* reference gives half the ss current, while band 0 reaches 1.6 GHz at ff.
Nn3d g3 g3 vss vss nmos_rvt l=40n nfin=18 $ 0.5 to 1.3 uA a fin
Nn3a gp g3 vss vss nmos_rvt l=40n nfin=9 $ 1:2 copy
Nn3b e3 g3 vss vss nmos_rvt l=40n nfin=17 $ 26:9 with Nn3a
Nsb2 e3 b2 gp vss nmos_lvt l=20n nfin=8 $ a few mV drop at 19 uA

* cascode bias
* The cascode gates have their own decoupled bias, because the common drains jump by the full
* swing at every clock edge and would kick a shared mirror gate.
Rcn vdd vcn {70k*rfac}
Ncd vcn vcn vss vss nmos_rvt l=40n nfin=5 $ 1 uA a fin leaves about 0.1 V across Nnsnk at mid band
Cvcn vcn vss {1p*cfac}
Rcp vcp vss {66k*rfac}
Npcd vcp vcp vdd vdd pmos_rvt l=40n nfin=5 $ 1 uA a fin leaves about 0.1 V across Npsrc at mid band
Cvcp vcp vdd {1p*cfac}

* source mirror
Np4d hp gp vdd vdd pmos_rvt l=40n nfin=40 $ same density as Npsrc
Np4c gp vcp hp vdd pmos_lvt l=40n nfin=40 $ replica of Npcas
Npsrc hs gp vdd vdd pmos_rvt l=40n nfin=196 $ 0.1 to 0.5 uA a fin, weak inversion keeps headroom at 125 C
Npcas pp vcp hs vdd pmos_lvt l=40n nfin=196 $ flat to 1 % up to vcm+130 mV at tt
Np4x gn gp vdd vdd pmos_rvt l=40n nfin=40 $ 1:1 feed of the sink mirror

* sink mirror
Nn5c gn vcn hn vss nmos_lvt l=40n nfin=40 $ replica of Nncas
Nn5d hn gn vss vss nmos_rvt l=40n nfin=40 $ same density as Nnsnk
Nnsnk hsn gn vss vss nmos_rvt l=40n nfin=236 $ sinks about 1.35x the source, the trims add the difference
Nncas nn vcn hsn vss nmos_lvt l=40n nfin=236 $ flat to 1 % down to vcm-130 mV at tt
* The common drain of each side rides on the ramp it serves, so 1.5 fF evens pp and nn and
* keeps the falling slope equal to the rising one.
Cbal nn vss {1.5f*cfac}

* steering
Nspa ca cki pp vdd pmos_slvt l=20n nfin=72 $ 11 mV drop at 80 uA near the top of the swing
Nspb cb ckib pp vdd pmos_slvt l=20n nfin=72 $ same as Nspa
Nsna ca cki nn vss nmos_slvt l=20n nfin=48 $ 20 mV drop at 110 uA at vcm, less lower down
Nsnb cb ckib nn vss nmos_slvt l=20n nfin=48 $ same as Nsna

* reset
Nrsa ca rst vcm vss nmos_rvt l=20n nfin=2 $ 1 to 4 ns to vcm, low leakage when off
Nrsb cb rst vcm vss nmos_rvt l=20n nfin=2 $ same as Nrsa
Nrt ts rst vdd vdd pmos_lvt l=20n nfin=16 $ both trims, up to 35 uA, with about 10 mV drop

* servo of ca
* The transconductor sees the whole triangle and the ripple is filtered after it, because a
* resistive low-pass on ca would load the ramps and add its noise inside the servo band.
Noa1 ma ca ua vss nmos_slvt l=40n nfin=4 $ 1.2 uA a fin
Noa2 sa vcm va vss nmos_slvt l=40n nfin=4 $ pair of Noa1
Rua ua ta {10k*rfac}
Rva va ta {10k*rfac}
Noa5 ta vbn vss vss nmos_rvt l=40n nfin=4 $ 10 uA tail, so the triangle's common mode does not rectify
Noa3 ma ma vdd vdd pmos_rvt l=40n nfin=4 $ same gate drive as the trim, so sa sits where the offset is smallest
Noa4 sa ma vdd vdd pmos_rvt l=40n nfin=4 $ pair of Noa3
* The zero sits near 2.8e8 rad/s, a third of the crossover, for about 50 degrees of margin. With
* 30 kohm and 60 fF the servo rang for 8 cycles after every freeze at ss and -40 C.
Rza sa za {15k*rfac}
Csa za vdd {240f*cfac}
Cpa sa vdd {12f*cfac}
Rga sa ga {40k*rfac}
Cga ga vdd {6f*cfac}
Nta ca ga ts vdd pmos_rvt l=40n nfin=12 $ 15 % of the band current with its gate at 0.33 to 0.46 V
* The servo capacitor is held at vcm during reset, so the servo starts near its working point.
Nza za rst vcm vss nmos_lvt l=20n nfin=2 $ settles 240 fF well within the capacitor reset

* servo of cb
Nob1 mb cb ub vss nmos_slvt l=40n nfin=4 $ as Noa1
Nob2 sb vcm vb vss nmos_slvt l=40n nfin=4 $ as Noa2
Rub ub tb {10k*rfac}
Rvb vb tb {10k*rfac}
Nob5 tb vbn vss vss nmos_rvt l=40n nfin=4 $ as Noa5
Nob3 mb mb vdd vdd pmos_rvt l=40n nfin=4 $ as Noa3
Nob4 sb mb vdd vdd pmos_rvt l=40n nfin=4 $ as Noa4
Rzb sb zb {15k*rfac}
Csb zb vdd {240f*cfac}
Cpb sb vdd {12f*cfac}
Rgb sb gb {40k*rfac}
Cgb gb vdd {6f*cfac}
Ntb cb gb ts vdd pmos_rvt l=40n nfin=12 $ as Nta
Nzb zb rst vcm vss nmos_lvt l=20n nfin=2 $ as Nza

* integrating capacitors
* A third of each capacitor goes to vdd, so that the triangles take the same share of supply
* ripple as the frozen holds they are compared with.
Cca ca vss {44f*cfac}
Cca_supply ca vdd {20f*cfac}
Ccb cb vss {44f*cfac}
Ccb_supply cb vdd {20f*cfac}

* wire load
Cw01 ca vss {0.15f*wfac}
Cw02 cb vss {0.15f*wfac}
Cw03 d1 vss {0.15f*wfac}
Cw04 e1 vss {0.15f*wfac}
Cw05 g2 vss {0.15f*wfac}
Cw06 e2 vss {0.15f*wfac}
Cw07 g3 vss {0.15f*wfac}
Cw08 e3 vss {0.15f*wfac}
Cw09 gp vss {0.15f*wfac}
Cw10 hp vss {0.15f*wfac}
Cw11 gn vss {0.15f*wfac}
Cw12 hn vss {0.15f*wfac}
Cw13 vcn vss {0.15f*wfac}
Cw14 vcp vss {0.15f*wfac}
Cw15 hs vss {0.15f*wfac}
Cw16 pp vss {0.15f*wfac}
Cw17 hsn vss {0.15f*wfac}
Cw18 nn vss {0.15f*wfac}
Cw19 ts vss {0.15f*wfac}
Cw20 ma vss {0.15f*wfac}
Cw21 sa vss {0.15f*wfac}
Cw22 ua vss {0.15f*wfac}
Cw23 va vss {0.15f*wfac}
Cw24 ta vss {0.15f*wfac}
Cw25 za vss {0.15f*wfac}
Cw26 ga vss {0.15f*wfac}
Cw27 mb vss {0.15f*wfac}
Cw28 sb vss {0.15f*wfac}
Cw29 ub vss {0.15f*wfac}
Cw30 vb vss {0.15f*wfac}
Cw31 tb vss {0.15f*wfac}
Cw32 zb vss {0.15f*wfac}
Cw33 gb vss {0.15f*wfac}
Cw34 d1c vss {0.15f*wfac}
.ends
