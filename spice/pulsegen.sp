* rising edge pulse generator
.subckt pulsegen in p vdd vss

* input inverter
Nin inb in vss vss nmos_slvt l=20n nfin=3 $ 3 fins: inb falls in 3 ps, sets the pulse start
Nip inb in vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: rearms the delay node within 30 ps

* delay node
* The pulse length is the time a one-fin slvt PMOS takes to charge the delay capacitor to the NOR
* threshold.
Ndn d inb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: empties the delay capacitor within 40 ps
Ndp d inb vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: sets 40 ps with the capacitor below
Ccap d vdd {3.8f*cfac} $ 3.8 fF: 40 ps at tt; a MOS capacitor here left ngspice no operating point

* output NOR
Nna p inb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: holds p low while in is low
Nnb p d vss vss nmos_slvt l=20n nfin=8 $ 8 fins: low threshold and strong, ends the pulse sharply
Npa x d vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: p rises 5 ps after inb
Npb p inb x vdd pmos_slvt l=20n nfin=6 $ 6 fins: beside p so that x precharges while idle

* wire load
Cinb inb vss {0.15f*wfac}
Cd d vss {0.15f*wfac}
Cx x vss {0.15f*wfac}
Cp p vss {0.15f*wfac}
.ends
