* trim DAC plate drivers
.subckt hold_trim frz slope sgn d0 d1 d2 d3 d4 d5 p0 p1 p2 p3 p4 p5 vdd vss
* slope xnor sgn
Nsln slb slope vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static logic
Nslp slb slope vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static logic
Nxtn sgn slope ub vss nmos_rvt l=20n nfin=1 $ 1 fin: passes sgn when slope is high
Nxtp sgn slb ub vdd pmos_rvt l=20n nfin=1 $ 1 fin: other half of the pass gate
Nxip ub sgn slb vdd pmos_rvt l=20n nfin=1 $ 1 fin: inverts sgn from slb when slope is low
Nxin ub sgn slope vss nmos_rvt l=20n nfin=1 $ 1 fin: inverts sgn from slope when slope is low
* freeze delay
* The plates move about 50 ps after the hold opens. SLOPE is latched by the same feedback edge as
* the freeze, so q must wait until SLOPE has settled or the step is lost.
Nfan fa frz vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives the delay resistor only
Nfap fa frz vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives the delay resistor only
Rfd fa fad {40k*rfac} $ 40k: with Cfd, 40 ps of delay
Cfd fad vss {1f*cfac} $ 1 fF: with Rfd, 40 ps of delay
Nfbn frzd fad vss vss nmos_rvt l=20n nfin=1 $ 1 fin: squares the slow RC edge
Nfbp frzd fad vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: squares the slow RC edge

* plate phase q
Nfrn frzb frzd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives two gates and one source
Nfrp frzb frzd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives two gates and one source
Nqtn ub frzb qw vss nmos_rvt l=20n nfin=1 $ 1 fin: passes ub while tracking
Nqtp ub frzd qw vdd pmos_rvt l=20n nfin=1 $ 1 fin: other half of the pass gate
Nqip qw ub frzd vdd pmos_rvt l=20n nfin=1 $ 1 fin: inverts ub from frz while frozen
Nqin qw ub frzb vss nmos_rvt l=20n nfin=1 $ 1 fin: inverts ub from frzb while frozen
Nqbn qb qw vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives 10 pass p and 10 pull-down fins
Nqbp qb qw vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same load rising
Nqn q qb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives 6 pass n gates
Nqp q qb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same load rising
* plate drivers
Nt0n d0 q p0 vss nmos_rvt l=20n nfin=1 $ 1 fin: 48 aF plate
Nt0p d0 qb p0 vdd pmos_rvt l=20n nfin=1 $ 1 fin: 48 aF plate
Nz0 p0 qb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds the plate low when q is low
Nt1n d1 q p1 vss nmos_rvt l=20n nfin=1 $ 1 fin: 96 aF plate
Nt1p d1 qb p1 vdd pmos_rvt l=20n nfin=1 $ 1 fin: 96 aF plate
Nz1 p1 qb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds the plate low when q is low
Nt2n d2 q p2 vss nmos_rvt l=20n nfin=1 $ 1 fin: 0.19 fF plate
Nt2p d2 qb p2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: 0.19 fF plate
Nz2 p2 qb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds the plate low when q is low
Nt3n d3 q p3 vss nmos_rvt l=20n nfin=1 $ 1 fin: 0.38 fF plate
Nt3p d3 qb p3 vdd pmos_rvt l=20n nfin=1 $ 1 fin: 0.38 fF plate
Nz3 p3 qb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: 0.38 fF plate low within 10 ps
Nt4n d4 q p4 vss nmos_rvt l=20n nfin=2 $ 2 fins: 0.77 fF plate within 10 ps
Nt4p d4 qb p4 vdd pmos_rvt l=20n nfin=2 $ 2 fins: 0.77 fF plate within 10 ps
Nz4 p4 qb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: holds the 0.77 fF plate within 2 mV against the ramp on out
Nt5n d5 q p5 vss nmos_rvt l=20n nfin=3 $ 3 fins: 1.5 fF plate within 10 ps
Nt5p d5 qb p5 vdd pmos_rvt l=20n nfin=3 $ 3 fins: 1.5 fF plate within 10 ps
Nz5 p5 qb vss vss nmos_rvt l=20n nfin=4 $ 4 fins: holds the 1.5 fF plate within 2 mV against the 0.8 mV/ps ramp on out
* wire load
Cwslb slb vss {0.15f*wfac}
Cwub ub vss {0.15f*wfac}
Cwfa fa vss {0.15f*wfac}
Cwfad fad vss {0.15f*wfac}
Cwfrzd frzd vss {0.15f*wfac}
Cwfrzb frzb vss {0.15f*wfac}
Cwqw qw vss {0.15f*wfac}
Cwqb qb vss {0.15f*wfac}
Cwq q vss {0.15f*wfac}
Cwp0 p0 vss {0.15f*wfac}
Cwp1 p1 vss {0.15f*wfac}
Cwp2 p2 vss {0.15f*wfac}
Cwp3 p3 vss {0.15f*wfac}
Cwp4 p4 vss {0.15f*wfac}
Cwp5 p5 vss {0.15f*wfac}
.ends
