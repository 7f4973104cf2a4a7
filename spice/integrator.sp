* integrator with banded current and mid-level servos
.subckt integrator cki ckib b0 b1 b2 rst vbn vbp vcm ca cb vdd vss

* band stage 0, x1 or x1.25
* The band mirrors run during reset too, so none of their nodes is left to leakage.
Nn1a g2 vbn vss vss nmos_rvt l=40n nfin=4 $ 10 uA from the 5 uA reference
Nn1b e1 vbn vss vss nmos_rvt l=40n nfin=1 $ one fin more for the 1.25 step
Nsb0 e1 b0 g2 vss nmos_lvt l=20n nfin=6 $ a few mV drop at 2.5 uA

* band stage 1, x1 or x1.5625
Np2d g2 g2 vdd vdd pmos_rvt l=40n nfin=8 $ 1.25 to 1.6 uA a fin
Np2a g3 g2 vdd vdd pmos_rvt l=40n nfin=7 $ 7:8 copy
Np2b e2 g2 vdd vdd pmos_rvt l=40n nfin=4 $ 11:7 with Np2a
Nsb1 e2 b1 g3 vss nmos_lvt l=20n nfin=6 $ a few mV drop at 6 uA

* band stage 2, x1 or x2.44
Nn3d g3 g3 vss vss nmos_rvt l=40n nfin=18 $ 0.5 to 1 uA a fin
Nn3a gp g3 vss vss nmos_rvt l=40n nfin=9 $ 1:2 copy
Nn3b e3 g3 vss vss nmos_rvt l=40n nfin=13 $ 22:9 with Nn3a
Nsb2 e3 b2 gp vss nmos_lvt l=20n nfin=6 $ a few mV drop at 12 uA

* cascode bias
* The cascode gates have their own decoupled bias, because the common drains jump by the full
* swing at every clock edge and would kick a shared mirror gate.
Rcn vdd vcn {70k*rfac}
Ncd vcn vcn vss vss nmos_rvt l=40n nfin=5 $ 1 uA a fin leaves about 0.1 V across Nnsnk at mid band
Cvcn vcn vss {200f*cfac} $ settles in 20 ns at ss, so the cascodes are up well inside the reset
Rcp vcp vss {66k*rfac}
Npcd vcp vcp vdd vdd pmos_rvt l=40n nfin=5 $ 1 uA a fin leaves about 0.1 V across Npsrc at mid band
Cvcp vcp vdd {200f*cfac} $ same as Cvcn

* source mirror
Np4d hp gp vdd vdd pmos_rvt l=40n nfin=40 $ same density as Npsrc
Np4c gp vcp hp vdd pmos_lvt l=40n nfin=40 $ replica of Npcas
Npsrc hs gp vdd vdd pmos_rvt l=40n nfin=196 $ 0.1 to 0.5 uA a fin, weak inversion keeps headroom at 125 C
Npcas pp vcp hs vdd pmos_lvt l=40n nfin=196 $ flat to 1 % up to vcm+130 mV at tt
Np4x gn gp vdd vdd pmos_rvt l=40n nfin=40 $ 1:1 feed of the sink mirror

* sink mirror
Nn5c gn vcn hn vss nmos_lvt l=40n nfin=40 $ replica of Nncas
Nn5d hn gn vss vss nmos_rvt l=40n nfin=40 $ same density as Nnsnk
Nnsnk hsn gn vss vss nmos_rvt l=40n nfin=196 $ equal to the source, the fixed sink below adds the trims' share
Nnfix hsn fc vss vss nmos_rvt l=40n nfin=10 $ about 25 uA, the mean of both trims; its gate is the common-mode servo's output
Nncas nn vcn hsn vss nmos_lvt l=40n nfin=236 $ flat to 1 % down to vcm-130 mV at tt
* The common drain of each side rides on the ramp it serves, so 1.5 fF evens pp and nn and
* keeps the falling slope equal to the rising one.
Cbal nn vss {1.5f*cfac}

* common-mode servo
* The sum of the two antiphase triangles carries almost no ripple, so this loop can be fast. It
* sets the fixed sink and takes the offsets common to both nodes (source and sink mirror ratio,
* trim mean) off the slower servos of each node.
* The resistors average the two nodes linearly. A pair with one device on each node would rectify
* the triangles and leave the common mode 17 mV low at tt.
Rav1 ca av {500k*rfac}
Rav2 cb av {500k*rfac}
Nc1 mc av uc vss nmos_slvt l=40n nfin=8 $ 1.2 uA a fin
Nc3 fc vcm vc vss nmos_slvt l=40n nfin=8 $ reference half
Rc uc vc {10k*rfac} $ degeneration, linear over 100 mV of common mode
Nc5 uc vbn vss vss nmos_rvt l=40n nfin=4 $ 10 uA tail
Nc6 vc vbn vss vss nmos_rvt l=40n nfin=4 $ pair of Nc5
Nc7 mc mc vdd vdd pmos_rvt l=40n nfin=8 $ mirror load
Nc8 fc mc vdd vdd pmos_rvt l=40n nfin=8 $ pair of Nc7
Rcz fc kc {20k*rfac} $ proportional gain: 1/e in about 0.2 ns
Ccz kc vss {200f*cfac} $ integral of 4 ns, charged from 0 V within the reset

* steering
Nspa ca cki pp vdd pmos_slvt l=20n nfin=72 $ 11 mV drop at 80 uA near the top of the swing
Nspb cb ckib pp vdd pmos_slvt l=20n nfin=72 $ same as Nspa
Nsna ca cki nn vss nmos_slvt l=20n nfin=48 $ 20 mV drop at 110 uA at vcm, less lower down
Nsnb cb ckib nn vss nmos_slvt l=20n nfin=48 $ same as Nsna

* reset
* The switch ties the two nodes together, so the steered currents pass from one to the other and
* the common-mode servo sets both at vcm. No mean current reaches vcm during reset.
Nrin rstb rst vss vss nmos_rvt l=20n nfin=1 $ inverter for the p half
Nrip rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ inverter for the p half
Nrn ca rst cb vss nmos_lvt l=20n nfin=12 $ passes 120 uA with about 30 mV across
Nrp ca rstb cb vdd pmos_lvt l=20n nfin=12 $ p half of the switch

* servo of ca
* The sense pair sees the whole triangle. Its ripple is filtered after the PI network, because a
* resistive low-pass on ca would load the ramps.
Noa1 ma ca ua vss nmos_slvt l=40n nfin=4 $ 1.2 uA a fin
Noa2 sa vcm va vss nmos_slvt l=40n nfin=4 $ pair of Noa1
* The degeneration sits between two tails, so it drops no DC voltage and the pair stays linear
* over a 320 mV triangle.
Rsa ua va {40k*rfac}
Noa5 ua vbn vss vss nmos_rvt l=40n nfin=2 $ 5 uA tail
Noa6 va vbn vss vss nmos_rvt l=40n nfin=2 $ pair of Noa5
Noa3 ma ma vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Noa4 sa ma vdd vdd pmos_rvt l=40n nfin=4 $ pair of Noa3
Rza sa za {52k*rfac} $ proportional gain: 1/e in 1.2 ns at tt
Csa za vdd {1.2p*cfac} $ integral slow enough to keep the step overshoot near 10 %
Nza za rst vcm vss nmos_lvt l=20n nfin=4 $ holds the integral at the trim's balance during reset
Cpa sa vdd {2.7f*cfac} $ first ripple pole near 1.1 GHz
Rga sa ga {10k*rfac} $ second ripple pole near 2 GHz
Cga ga vdd {8f*cfac} $ with Rga

* trim of ca
Nqat qa vbp vdd vdd pmos_rvt l=40n nfin=10 $ 25 uA tail, twice the mean trim
Nqa1 ca ga wa vdd pmos_slvt l=40n nfin=8 $ to ca, less current as ga rises
Nqa2 ja vcm ya vdd pmos_slvt l=40n nfin=8 $ reference side, dumped to vss
Rwa qa wa {2k*rfac} $ degeneration, 53 uS at tt
Rya qa ya {2k*rfac} $ pair of Rwa
Nqad ja ja vss vss nmos_rvt l=40n nfin=2 $ dump

* servo of cb, as that of ca
Nob1 mb cb ub vss nmos_slvt l=40n nfin=4 $ 1.2 uA a fin
Nob2 sb vcm vb vss nmos_slvt l=40n nfin=4 $ pair of Nob1
Rsb ub vb {40k*rfac}
Nob5 ub vbn vss vss nmos_rvt l=40n nfin=2 $ 5 uA tail
Nob6 vb vbn vss vss nmos_rvt l=40n nfin=2 $ pair of Nob5
Nob3 mb mb vdd vdd pmos_rvt l=40n nfin=4 $ mirror load
Nob4 sb mb vdd vdd pmos_rvt l=40n nfin=4 $ pair of Nob3
Rzb sb zb {52k*rfac} $ proportional gain: 1/e in 1.2 ns at tt
Csb zb vdd {1.2p*cfac} $ integral slow enough to keep the step overshoot near 10 %
Nzb zb rst vcm vss nmos_lvt l=20n nfin=4 $ holds the integral at the trim's balance during reset
Cpb sb vdd {2.7f*cfac} $ first ripple pole near 1.1 GHz
Rgb sb gb {10k*rfac} $ second ripple pole near 2 GHz
Cgb gb vdd {8f*cfac} $ with Rgb

* trim of cb
Nqbt qb vbp vdd vdd pmos_rvt l=40n nfin=10 $ 25 uA tail, twice the mean trim
Nqb1 cb gb wb vdd pmos_slvt l=40n nfin=8 $ to cb, less current as gb rises
Nqb2 jb vcm yb vdd pmos_slvt l=40n nfin=8 $ reference side, dumped to vss
Rwb qb wb {2k*rfac} $ degeneration, 53 uS at tt
Ryb qb yb {2k*rfac} $ pair of Rwb
Nqbd jb jb vss vss nmos_rvt l=40n nfin=2 $ dump

* integrating capacitors
Cca ca vss {64f*cfac}
Ccb cb vss {64f*cfac}

* wire load
Cwc1 mc vss {0.15f*wfac}
Cwc2 fc vss {0.15f*wfac}
Cwc3 uc vss {0.15f*wfac}
Cwc4 vc vss {0.15f*wfac}
Cwc5 kc vss {0.15f*wfac}
Cwc6 av vss {0.15f*wfac}
Cw01 ca vss {0.15f*wfac}
Cw02 cb vss {0.15f*wfac}
Cw03 g2 vss {0.15f*wfac}
Cw04 e1 vss {0.15f*wfac}
Cw05 e2 vss {0.15f*wfac}
Cw06 g3 vss {0.15f*wfac}
Cw07 e3 vss {0.15f*wfac}
Cw08 gp vss {0.15f*wfac}
Cw09 hp vss {0.15f*wfac}
Cw10 gn vss {0.15f*wfac}
Cw11 hn vss {0.15f*wfac}
Cw12 vcn vss {0.15f*wfac}
Cw13 vcp vss {0.15f*wfac}
Cw14 hs vss {0.15f*wfac}
Cw15 pp vss {0.15f*wfac}
Cw16 hsn vss {0.15f*wfac}
Cw17 nn vss {0.15f*wfac}
Cw18 rstb vss {0.15f*wfac}
Cw19 ma vss {0.15f*wfac}
Cw20 sa vss {0.15f*wfac}
Cw21 ua vss {0.15f*wfac}
Cw22 va vss {0.15f*wfac}
Cw24 za vss {0.15f*wfac}
Cw25 ga vss {0.15f*wfac}
Cw26 qa vss {0.15f*wfac}
Cw27 wa vss {0.15f*wfac}
Cw28 ya vss {0.15f*wfac}
Cw29 ja vss {0.15f*wfac}
Cw30 mb vss {0.15f*wfac}
Cw31 sb vss {0.15f*wfac}
Cw32 ub vss {0.15f*wfac}
Cw33 vb vss {0.15f*wfac}
Cw35 zb vss {0.15f*wfac}
Cw36 gb vss {0.15f*wfac}
Cw37 qb vss {0.15f*wfac}
Cw38 wb vss {0.15f*wfac}
Cw39 yb vss {0.15f*wfac}
Cw40 jb vss {0.15f*wfac}
.ends
