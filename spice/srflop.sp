* set clear output flop
.subckt srflop s r q qb vdd vss

* state keeper
Nan nb na vss vss nmos_lvt l=20n nfin=1 $ 1 fin: weak, so the set and clear devices win quickly
Nap nb na vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: finishes the rise of nb after the follower
Nbn na nb vss vss nmos_lvt l=20n nfin=1 $ mirror of Nan
Nbp na nb vdd vdd pmos_lvt l=20n nfin=2 $ mirror of Nap

* set and clear
* Each pulse pulls one side down and the other up through an NMOS follower, so both sides move
* in the first stage and the rise and fall of q see the same path.
Nsd nb s vss vss nmos_slvt l=20n nfin=3 $ 3 fins: pulls nb down in 3 ps
Nsu vdd s na vss nmos_slvt l=20n nfin=6 $ 6 fins: follower, s to q and r to q both 9.9 ps at tt
Nrd na r vss vss nmos_slvt l=20n nfin=3 $ mirror of Nsd
Nru vdd r nb vss nmos_slvt l=20n nfin=6 $ mirror of Nsu

* output drivers
Nqn q nb vss vss nmos_slvt l=20n nfin=4 $ 4 fins: fast fall offsets the slower follower rise of nb
Nqp q nb vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: 5 ps rise into 1 fF
Nbn2 qb na vss vss nmos_slvt l=20n nfin=4 $ mirror of Nqn
Nbp2 qb na vdd vdd pmos_slvt l=20n nfin=3 $ mirror of Nqp

* wire load
Cna na vss {0.15f*wfac}
Cnb nb vss {0.15f*wfac}
Cq q vss {0.15f*wfac}
Cqb qb vss {0.15f*wfac}
.ends
