* window phase comparator
.subckt phasecomp ckp ckn fbp fbn cki ckib pr pf arm clr early late sign_r sign_f trip2 near vdd vss

* C2MOS flop on the rising edge of ck
.subckt phasecomp_dff d ck ckb q qb vdd vss
Nmp1 ma d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: master pull-up
Nmp2 m ck ma vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while ck is low
Nmn2 m ckb mb vss nmos_lvt l=20n nfin=1 $ 1 fin: open while ck is low
Nmn1 mb d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: master pull-down
Nsp1 sa m vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slave pull-up
Nsp2 q ckb sa vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while ck is high
Nsn2 q ck sb vss nmos_lvt l=20n nfin=1 $ 1 fin: open while ck is high
Nsn1 sb m vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slave pull-down
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
* Clock the keeper off while the slave is transparent. A static keeper beat the stacked slave
* pull-up at ff and -40 C, so q never rose.
Nkp1 ka qb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds q only while the slave is opaque
Nkp2 q ck ka vdd pmos_rvt l=20n nfin=1 $ 1 fin: off while ck is high
Nkn2 q ckb kb vss nmos_rvt l=20n nfin=1 $ 1 fin: off while ck is high
Nkn1 kb qb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds q only while the slave is opaque
* The bleed defines the master node for the operating point while ck is high; it droops m by under
* 1 mV in half a period.
Rbm m vss {1g*rfac}
Cwm m vss {0.15f*wfac}
Cwma ma vss {0.15f*wfac}
Cwmb mb vss {0.15f*wfac}
Cwsa sa vss {0.15f*wfac}
Cwsb sb vss {0.15f*wfac}
Cwq q vss {0.15f*wfac}
Cwqb qb vss {0.15f*wfac}
Cwka ka vss {0.15f*wfac}
Cwkb kb vss {0.15f*wfac}
.ends phasecomp_dff

* C2MOS flop on the rising edge of ck, held low while clr is high
.subckt phasecomp_dffr d ck ckb clr clrb q qb vdd vss
Nmp1 ma d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: master pull-up
Nmp2 m ck ma vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while ck is low
Nmn2 m ckb mb vss nmos_lvt l=20n nfin=1 $ 1 fin: open while ck is low
Nmn1 mb d mc vss nmos_lvt l=20n nfin=1 $ 1 fin: master pull-down
Nmn3 mc clrb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: no pull-down while cleared
Nmpc m clrb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: master set to the low sample while cleared
Nsp1 sa m vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slave pull-up
Nsp2 q ckb sa vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while ck is high
Nsn2 q ck sb vss nmos_lvt l=20n nfin=1 $ 1 fin: open while ck is high
Nsn1 sb m vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slave pull-down
Nqc q clr vss vss nmos_lvt l=20n nfin=2 $ 2 fins: wins over the stacked keeper while cleared
Nqbn qb q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
Nkp1 ka qb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: holds q only while the slave is opaque
Nkp2 q ck ka vdd pmos_rvt l=20n nfin=1 $ 1 fin: off while ck is high
Nkn2 q ckb kb vss nmos_rvt l=20n nfin=1 $ 1 fin: off while ck is high
Nkn1 kb qb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: holds q only while the slave is opaque
Rbm m vss {1g*rfac}
Cwm m vss {0.15f*wfac}
Cwma ma vss {0.15f*wfac}
Cwmb mb vss {0.15f*wfac}
Cwmc mc vss {0.15f*wfac}
Cwsa sa vss {0.15f*wfac}
Cwsb sb vss {0.15f*wfac}
Cwq q vss {0.15f*wfac}
Cwqb qb vss {0.15f*wfac}
Cwka ka vss {0.15f*wfac}
Cwkb kb vss {0.15f*wfac}
.ends phasecomp_dffr

* sticky flag, set while s is high, cleared while clr is high
.subckt phasecomp_stick s clr clrb q vdd vss
Npre n clrb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: clear wins over a set in progress
Nset n s na vss nmos_rvt l=20n nfin=1 $ 1 fin: a set lasts at least half a period
Nsen na clrb vss vss nmos_rvt l=20n nfin=1 $ no set while cleared
Nqn q n vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static flag
Nqp q n vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static flag
Nkp n q vdd vdd pmos_rvt l=60n nfin=1 $ weak keeper high
Nkn n q vss vss nmos_rvt l=60n nfin=1 $ weak keeper low
Cwn n vss {0.15f*wfac}
Cwna na vss {0.15f*wfac}
Cwq q vss {0.15f*wfac}
.ends phasecomp_stick

* arbiter: out high when a rises before b, taken once both are high
* The two NAND gates race each other, so the decision lies where a and b arrive together, with no
* setup time in it. The capture waits for both inputs, plus four gates for the latch to resolve,
* and the latch holds its result until either input falls.
.subckt phasecomp_arbiter a b out vdd vss
Nain ab a vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on CKP and FBP, as the thresholds were sized with
Naip ab a vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Naon ai ab vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the latch and the window gates
Naop ai ab vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nbin bb b vss vss nmos_lvt l=20n nfin=1 $ as Nain
Nbip bb b vdd vdd pmos_lvt l=20n nfin=1 $ as Naip
Nbon bi bb vss vss nmos_lvt l=20n nfin=2 $ as Naon
Nbop bi bb vdd vdd pmos_lvt l=20n nfin=2 $ as Naop

* latch, x low when a wins
Nx1 x ai xs vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down, gm for a fast resolve
Nx2 xs y vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Nx3 x ai vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nx4 x y vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Ny1 y bi ys vss nmos_lvt l=20n nfin=2 $ as Nx1, input on the same stack position
Ny2 ys x vss vss nmos_lvt l=20n nfin=2 $ as Nx2
Ny3 y bi vdd vdd pmos_lvt l=20n nfin=1 $ as Nx3
Ny4 y x vdd vdd pmos_lvt l=20n nfin=1 $ as Nx4
* The unused yo loads y as xo loads x.
Nxon xo x vss vss nmos_lvt l=20n nfin=1 $ 1 fin: capture data
Nxop xo x vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nyon yo y vss vss nmos_lvt l=20n nfin=1 $ as Nxon
Nyop yo y vdd vdd pmos_lvt l=20n nfin=1 $ as Nxop

* capture clock: both inputs high, four gates later
* The unused NAND v takes its inputs in the other order, so ai and bi see the same load.
Nw1 w ai ws vss nmos_lvt l=20n nfin=1 $ 1 fin
Nw2 ws bi vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nw3 w ai vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nw4 w bi vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nv1 v bi vs vss nmos_lvt l=20n nfin=1 $ as Nw1
Nv2 vs ai vss vss nmos_lvt l=20n nfin=1 $ as Nw2
Nv3 v bi vdd vdd pmos_lvt l=20n nfin=1 $ as Nw3
Nv4 v ai vdd vdd pmos_lvt l=20n nfin=1 $ as Nw4
Nd1n d1 w vss vss nmos_lvt l=20n nfin=1 $ 1 fin: delay for the latch to resolve
Nd1p d1 w vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd2n d2 d1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd3n ck d2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd3p ck d2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd4n ckb ck vss vss nmos_lvt l=20n nfin=1 $ 1 fin: complement for the flop
Nd4p ckb ck vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Xcap xo ck ckb out outb vdd vss phasecomp_dff
Cwab ab vss {0.15f*wfac}
Cwai ai vss {0.15f*wfac}
Cwbb bb vss {0.15f*wfac}
Cwbi bi vss {0.15f*wfac}
Cwx x vss {0.15f*wfac}
Cwxs xs vss {0.15f*wfac}
Cwy y vss {0.15f*wfac}
Cwys ys vss {0.15f*wfac}
Cwxo xo vss {0.15f*wfac}
Cwyo yo vss {0.15f*wfac}
Cww w vss {0.15f*wfac}
Cwws ws vss {0.15f*wfac}
Cwv v vss {0.15f*wfac}
Cwvs vs vss {0.15f*wfac}
Cwd1 d1 vss {0.15f*wfac}
Cwd2 d2 vss {0.15f*wfac}
Cwck ck vss {0.15f*wfac}
Cwckb ckb vss {0.15f*wfac}
Cwoutb outb vss {0.15f*wfac}
.ends phasecomp_arbiter

* RC delay into gate capacitance
* The load on the resistor is the gate of two 40 nm devices, not a capacitor, so the delay follows
* rfac alone. The thinner inversion layer at the slow corner partly cancels the larger resistor.
.subckt phasecomp_delay in out outb vdd vss r=1k
Nan a in vss vss nmos_rvt l=20n nfin=1 $ 1 fin: the resistor sets the edge
Nap a in vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: the resistor sets the edge
Rd a b {r*rfac}
Ncn vss b vss vss nmos_rvt l=40n nfin=2 $ 2 fins at 40 nm: about 0.3 fF of gate, flattest delay over corners
Ncp vdd b vdd vdd pmos_rvt l=40n nfin=2 $ as Ncn, so rise and fall see the same load
Nbn out b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on the slow node
Nbp out b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: light load on the slow node
Nob outb out vss vss nmos_rvt l=20n nfin=1 $ 1 fin: complement for the flop clocks
Nop outb out vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: complement for the flop clocks
Cwa a vss {0.15f*wfac}
Cwb b vss {0.15f*wfac}
Cwo out vss {0.15f*wfac}
Cwob outb vss {0.15f*wfac}
.ends phasecomp_delay

* RC delay into a capacitor
* The capacitor makes the delay follow rfac times cfac, a wider spread than the gate-loaded
* cell's.
.subckt phasecomp_rcdelay in out outb vdd vss r=1k c=1f
Nan a in vss vss nmos_rvt l=20n nfin=1 $ 1 fin: the resistor sets the edge
Nap a in vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: the resistor sets the edge
Rd a b {r*rfac}
Cd b vss {c*cfac}
Nbn out b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on the slow node
Nbp out b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: light load on the slow node
Nob outb out vss vss nmos_rvt l=20n nfin=1 $ 1 fin: complement for the flop clocks
Nop outb out vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: complement for the flop clocks
Cwa a vss {0.15f*wfac}
Cwb b vss {0.15f*wfac}
Cwo out vss {0.15f*wfac}
Cwob outb vss {0.15f*wfac}
.ends phasecomp_rcdelay

* exclusive OR of two complementary pairs
.subckt phasecomp_xor a ab b bb y vdd vss
Nn1 yb a n1 vss nmos_rvt l=20n nfin=1 $ AOI22 of a.bb and ab.b, 1 fin
Nn2 n1 bb vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nn3 yb ab n2 vss nmos_rvt l=20n nfin=1 $ 1 fin
Nn4 n2 b vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Np1 p1 a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Np2 p1 bb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Np3 yb ab p1 vdd pmos_rvt l=20n nfin=1 $ 1 fin
Np4 yb b p1 vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nyn y yb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives one gate
Nyp y yb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Cwyb yb vss {0.15f*wfac}
Cwy y vss {0.15f*wfac}
Cwn1 n1 vss {0.15f*wfac}
Cwn2 n2 vss {0.15f*wfac}
Cwp1 p1 vss {0.15f*wfac}
.ends phasecomp_xor

* threshold delays
* Each flop sees its data through a cell of the same gates as its clock, with a near-zero resistor,
* so the threshold is the RC part of the clock cell less the flop's setup time.
Xckd ckp ckd ckdb vdd vss phasecomp_delay r=64k $ 64k: threshold 26 to 40 ps over the corners
Xckm ckp ckm ckmb vdd vss phasecomp_delay r=1k
Xfbd fbp fbd fbdb vdd vss phasecomp_delay r=64k $ as Xckd
Xfbm fbp fbm fbmb vdd vss phasecomp_delay r=1k

* late: FB still low a window after CLK_IN rose, two cycles in a row
Xlate1 fbm ckd ckdb l1 l1b vdd vss phasecomp_dff
* The second flop takes the first one's result half a period later, on the falling edge, so it
* holds the previous cycle's result when the first one updates.
Xlate2 l1 ckdb ckd l2 l2b vdd vss phasecomp_dff

* early: CLK_IN still low a window after FB rose, two cycles in a row
Xearly1 ckm fbd fbdb e1 e1b vdd vss phasecomp_dff
Xearly2 e1 fbdb fbd e2 e2b vdd vss phasecomp_dff

* signs: CLK_IN's edge before FB's
Xsignr ckp fbp sign_r vdd vss phasecomp_arbiter
Xsignf ckn fbn sign_f vdd vss phasecomp_arbiter
* CKP and CKN carry four more gates each, part of the load that the thresholds were sized with.
Nckr1n ckr1 ckp vss vss nmos_lvt l=20n nfin=1 $ 1 fin each: four clock gates of 1 fin
Nckr1p ckr1 ckp vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nckr2n ckr2 ckp vss vss nmos_rvt l=20n nfin=1 $ 1 fin: the keepers' gates
Nckr2p ckr2 ckp vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nckf1n ckf1 ckn vss vss nmos_lvt l=20n nfin=1 $ as Nckr1n
Nckf1p ckf1 ckn vdd vdd pmos_lvt l=20n nfin=1 $ as Nckr1p
Nckf2n ckf2 ckn vss vss nmos_rvt l=20n nfin=1 $ as Nckr2n
Nckf2p ckf2 ckn vdd vdd pmos_rvt l=20n nfin=1 $ as Nckr2p

* two trips in a row
Nl2n1 lt2 l1 vss vss nmos_rvt l=20n nfin=1 $ NOR of l1 and l2
Nl2n2 lt2 l2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nl2p1 lta l1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nl2p2 lt2 l2 lta vdd pmos_rvt l=20n nfin=1 $ 1 fin
Ne2n1 et2 e1 vss vss nmos_rvt l=20n nfin=1 $ NOR of e1 and e2
Ne2n2 et2 e2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Ne2p1 eta e1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Ne2p2 et2 e2 eta vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nt2n1 tb lt2 vss vss nmos_rvt l=20n nfin=1 $ NOR: tb low on either two-in-a-row
Nt2n2 tb et2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nt2p1 tba lt2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nt2p2 tb et2 tba vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nt2in t2 tb vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nt2ip t2 tb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin

* CKI edges
* Each NEAR sample takes CKI twice, through a short chain (ks5) and a long one (ke5); the two
* differ only within the window after a CKI edge of either direction. Both are taken by flops of
* one kind on the same edge, so the flops' setup time moves both ends of the window alike and its
* width is the chains' RC difference alone. Every chain and every sampling edge passes five
* cells, so the cells' gate delays cancel, and the slow nodes of each pair of RC cells move in
* opposite directions, so a rising and a falling edge see the same delay. Two cells of twice the
* resistance would not settle within half a period at 2.4 GHz and -40 C.
Xks1 cki ks1 ks1b vdd vss phasecomp_delay r=1k
Xks2 ks1 ks2 ks2b vdd vss phasecomp_delay r=1k
Xks3 ks2 ks3 ks3b vdd vss phasecomp_delay r=1k
Xks4 ks3 ks4 ks4b vdd vss phasecomp_delay r=1k
Xks5 ks4 ks5 ks5b vdd vss phasecomp_delay r=1k
Xke1 cki ke1 ke1b vdd vss phasecomp_delay r=55k $ 55k: window width, both sides together
Xke2 ke1 ke2 ke2b vdd vss phasecomp_delay r=55k $ as Xke1
Xke3 ke2 ke3 ke3b vdd vss phasecomp_delay r=55k $ as Xke1
Xke4 ke3 ke4 ke4b vdd vss phasecomp_delay r=55k $ as Xke1
Xke5 ke4 ke5 ke5b vdd vss phasecomp_delay r=1k $ sharpens the slow edge for the flops
* The complement input carries the same load, so the dcc output pair stays balanced.
Xkib1 ckib kib1 kib1b vdd vss phasecomp_delay r=1k
Xkib2 ckib kib2 kib2b vdd vss phasecomp_delay r=1k

* FB sampling edges
* FBN has a matched chain for the flops' complement clocks.
Xfw1 fbp fw1 fw1b vdd vss phasecomp_delay r=40k $ 40k: sampling delay, the early sides
Xfw2 fw1 fw2 fw2b vdd vss phasecomp_delay r=40k $ as Xfw1
Xfw3 fw2 fw3 fw3b vdd vss phasecomp_delay r=40k $ as Xfw1
Xfw4 fw3 fw4 fw4b vdd vss phasecomp_delay r=40k $ as Xfw1
Xfw5 fw4 fw5 fw5b vdd vss phasecomp_delay r=1k
Xfn1 fbn fn1 fn1b vdd vss phasecomp_delay r=40k $ as Xfw1
Xfn2 fn1 fn2 fn2b vdd vss phasecomp_delay r=40k $ as Xfw1
Xfn3 fn2 fn3 fn3b vdd vss phasecomp_delay r=40k $ as Xfw1
Xfn4 fn3 fn4 fn4b vdd vss phasecomp_delay r=40k $ as Xfw1
Xfn5 fn4 fn5 fn5b vdd vss phasecomp_delay r=1k

* crossing sampling edges
* A toggle turns each short crossing pulse into a long level, which the RC cells pass whole.
* A crossing window's late side is the window less the detector's fixed latency, so it would
* spread further over corners than the FB windows; the capacitor cell's wider spread moves the
* sampling edge against it.
Npxn1 pxb pr vss vss nmos_rvt l=20n nfin=1 $ NOR of pr and pf, one gate of load on each
Npxn2 pxb pf vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Npxp1 pxa pr vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Npxp2 pxb pf pxa vdd pmos_rvt l=20n nfin=1 $ 1 fin
Npxin px pxb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: toggle clock
Npxip px pxb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: toggle clock
Xpt ptb px pxb pt ptb vdd vss phasecomp_dff
* The pass gate delays pt by about the inverter that makes ptb, so the two chains clock their
* flops together.
Nptn ptd vdd pt vss nmos_rvt l=20n nfin=1 $ 1 fin: matches the toggle's 1-fin output inverter
Nptp ptd vss pt vdd pmos_rvt l=20n nfin=1 $ 1 fin: matches the toggle's 1-fin output inverter
Xpc1 ptd pc1 pc1b vdd vss phasecomp_delay r=1k
Xpc2 pc1 pc2 pc2b vdd vss phasecomp_delay r=1k
Xpc3 pc2 pc3 pc3b vdd vss phasecomp_delay r=12k $ 12k: with Xpc4, crossing sides alike at tt
Xpc4 pc3 pc4 pc4b vdd vss phasecomp_rcdelay r=20k c=0.6f $ 0.6 fF: spread against the fixed latency
Xpd1 ptb pd1 pd1b vdd vss phasecomp_delay r=1k
Xpd2 pd1 pd2 pd2b vdd vss phasecomp_delay r=1k
Xpd3 pd2 pd3 pd3b vdd vss phasecomp_delay r=12k $ as Xpc3
Xpd4 pd3 pd4 pd4b vdd vss phasecomp_rcdelay r=20k c=0.6f $ as Xpc4

* near flops
* Each sampling edge takes ks5 and ke5: r on the rising FB edge, f on the falling one, p and q
* on the two edges of the crossing toggle. The clear holds them low, so a sample taken before its
* release never reaches the flag.
Xsr ks5 fw5 fn5 clr clrb wsr wsrb vdd vss phasecomp_dffr
Xer ke5 fw5 fn5 clr clrb wer werb vdd vss phasecomp_dffr
Xsf ks5 fn5 fw5 clr clrb wsf wsfb vdd vss phasecomp_dffr
Xef ke5 fn5 fw5 clr clrb wef wefb vdd vss phasecomp_dffr
Xsp ks5 pc4 pd4 clr clrb wsp wspb vdd vss phasecomp_dffr
Xep ke5 pc4 pd4 clr clrb wep wepb vdd vss phasecomp_dffr
Xsq ks5 pd4 pc4 clr clrb wsq wsqb vdd vss phasecomp_dffr
Xeq ke5 pd4 pc4 clr clrb weq weqb vdd vss phasecomp_dffr

* window hits, low when the two samples of an edge differ
Xxr wsr wsrb werb wer whr vdd vss phasecomp_xor
Xxf wsf wsfb wefb wef whf vdd vss phasecomp_xor
Xxp wsp wspb wepb wep whp vdd vss phasecomp_xor
Xxq wsq wsqb weqb weq whq vdd vss phasecomp_xor

* near set: an FB edge before ARM, a crossing after it
Narn armb arm vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Narp armb arm vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nfbn1 fbs whr fbsa vss nmos_rvt l=20n nfin=1 $ NAND of whr and whf: an FB edge in a window
Nfbn2 fbsa whf vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nfbp1 fbs whr vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nfbp2 fbs whf vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Npsn1 ps whp psa vss nmos_rvt l=20n nfin=1 $ NAND of whp and whq: a crossing in a window
Npsn2 psa whq vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Npsp1 ps whp vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Npsp2 ps whq vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsn1 nsb armb nsa vss nmos_rvt l=20n nfin=1 $ AOI22 of armb.fbs and arm.ps, 1 fin
Nnsn2 nsa fbs vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnsn3 nsb arm nsc vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnsn4 nsc ps vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnsp1 nsp armb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsp2 nsp fbs vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsp3 nsb arm nsp vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsp4 nsb ps nsp vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsin ns nsb vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnsip ns nsb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin

* sticky flags
Nclrn clrb clr vss vss nmos_rvt l=20n nfin=2 $ 2 fins: also holds the near flops clear
Nclrp clrb clr vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: also releases the near flops
Xlate l1b clr clrb late vdd vss phasecomp_stick
Xearly e1b clr clrb early vdd vss phasecomp_stick
Xtrip t2 clr clrb trip2 vdd vss phasecomp_stick
Xnear ns clr clrb near vdd vss phasecomp_stick

* wire load
Cw1 lt2 vss {0.15f*wfac}
Cw2 lta vss {0.15f*wfac}
Cw3 et2 vss {0.15f*wfac}
Cw4 eta vss {0.15f*wfac}
Cw5 tb vss {0.15f*wfac}
Cw6 tba vss {0.15f*wfac}
Cw7 t2 vss {0.15f*wfac}
Cw8 clrb vss {0.15f*wfac}
Cw9 pxb vss {0.15f*wfac}
Cw10 pxa vss {0.15f*wfac}
Cw11 armb vss {0.15f*wfac}
Cw12 fbs vss {0.15f*wfac}
Cw13 fbsa vss {0.15f*wfac}
Cw14 nsb vss {0.15f*wfac}
Cw15 nsa vss {0.15f*wfac}
Cw16 nsc vss {0.15f*wfac}
Cw17 nsp vss {0.15f*wfac}
Cw18 ns vss {0.15f*wfac}
Cw19 px vss {0.15f*wfac}
Cw20 ps vss {0.15f*wfac}
Cw21 psa vss {0.15f*wfac}
Cw22 ptd vss {0.15f*wfac}
Cw23 ckr1 vss {0.15f*wfac}
Cw24 ckr2 vss {0.15f*wfac}
Cw25 ckf1 vss {0.15f*wfac}
Cw26 ckf2 vss {0.15f*wfac}
.ends phasecomp
