* window phase comparator
.subckt phasecomp ckp ckn fbp fbn cki ckib clr lead early late sign_r sign_f trip2 near vdd vss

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
Nyn y yb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives three flop inputs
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

* signs: FB still low when CLK_IN moves
Xsignr fbp ckp ckn sr sign_r vdd vss phasecomp_dff
Xsignf fbn ckn ckp sf sign_f vdd vss phasecomp_dff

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

* CKI pulses
* Every CKI edge opens a pulse of 2W for each FB edge direction and, for the falling one, a pulse of
* E that overlaps its end (the late extension). One pulse of 2W + E would outlast half a period at
* 2.4 GHz and the slow corner, and the windows of adjacent CKI edges would merge. Each pulse's start
* and end and the FB edge that samples it pass the same number of cells less one, so every window
* side is RC parts plus one cell's gate delay.
Xks1 cki ks1 ks1b vdd vss phasecomp_delay r=1k
Xks2 ks1 ks2 ks2b vdd vss phasecomp_delay r=1k
Xks3 ks2 ks3 ks3b vdd vss phasecomp_delay r=1k
Xkd1 cki kd1 kd1b vdd vss phasecomp_delay r=42k $ 42k: pulse end, late sides
Xkd2 kd1 kd2 kd2b vdd vss phasecomp_delay r=42k $ 42k: pulse end, late sides
Xkd3 kd2 kd3 kd3b vdd vss phasecomp_delay r=42k $ 42k: pulse end, late sides
Xkd4 kd3 kd4 kd4b vdd vss phasecomp_delay r=23k $ 23k: the RC cells leave the falling late side a quarter narrower
Xkd5 kd4 kd5 kd5b vdd vss phasecomp_delay r=23k $ as Xkd4
Xke6 kd5 ke6 ke6b vdd vss phasecomp_delay r=46k $ 46k: late extension E, about 65 ps at ff and -40 C
Xke7 ke6 ke7 ke7b vdd vss phasecomp_delay r=46k $ as Xke6
Xpw ks1 ks1b kd3 kd3b pw vdd vss phasecomp_xor
Xpf ks3 ks3b kd5 kd5b pf vdd vss phasecomp_xor
* The extension starts one cell before the main pulse ends, so no gap opens between them.
Xpl kd4 kd4b ke7 ke7b pl vdd vss phasecomp_xor
* The complement input carries one cell's load, so the dcc output pair stays balanced.
Xckib ckib kib kibb vdd vss phasecomp_delay r=1k

* FB sampling edges
* FB passes an exclusive OR wired as a buffer, so the gate delay that starts each CKI pulse also
* delays the FB edges that sample it.
Xfx fbp fbn vss vdd fx vdd vss phasecomp_xor
Xfw1 fx fw1 fw1b vdd vss phasecomp_delay r=45k $ 45k: sampling delay, early sides
Xfw2 fw1 fw2 fw2b vdd vss phasecomp_delay r=45k $ 45k: sampling delay, early sides
Xfw3 fw2 fw3 fw3b vdd vss phasecomp_delay r=22k $ 22k: widens the falling early side, as Xkd4
Xfw4 fw3 fw4 fw4b vdd vss phasecomp_delay r=1k
Xfe3 fw2 fe3 fe3b vdd vss phasecomp_delay r=104k $ 104k: early extension E, about 60 ps at ff and -40 C
Xfe4 fe3 fe4 fe4b vdd vss phasecomp_delay r=104k $ as Xfe3

* near flops
* nr samples the rising pulse at the delayed rising FB edge, nf the falling pulse and nfl its
* late extension at the delayed falling edge. nfe samples the falling pulse E later, which moves
* its window by E towards FB edges ahead of CKI.
Xnr pw fw2 fw2b nr nrb vdd vss phasecomp_dff
Xnf pf fw4b fw4 nf nfb vdd vss phasecomp_dff
Xnfl pl fw4b fw4 nfl nflb vdd vss phasecomp_dff
Xnfe pf fe4b fe4 nfe nfeb vdd vss phasecomp_dff

* near set: nr, nf, or nfl with lead low, or nfe with lead high
Nldn leadb lead vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nldp leadb lead vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nfsn1 fsb nfl fs1 vss nmos_rvt l=20n nfin=1 $ AOI22 of nfl.leadb and nfe.lead, 1 fin
Nfsn2 fs1 leadb vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nfsn3 fsb nfe fs2 vss nmos_rvt l=20n nfin=1 $ 1 fin
Nfsn4 fs2 lead vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nfsp1 fsp nfl vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nfsp2 fsp leadb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nfsp3 fsb nfe fsp vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nfsp4 fsb lead fsp vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsn1 ns nrb nsa vss nmos_rvt l=20n nfin=1 $ NAND3 of nrb, nfb and fsb: high on any
Nnsn2 nsa nfb nsc vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnsn3 nsc fsb vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnsp1 ns nrb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsp2 ns nfb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nnsp3 ns fsb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin

* sticky flags
Nclrn clrb clr vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nclrp clrb clr vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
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
Cw9 leadb vss {0.15f*wfac}
Cw10 fsb vss {0.15f*wfac}
Cw11 fs1 vss {0.15f*wfac}
Cw12 fs2 vss {0.15f*wfac}
Cw13 fsp vss {0.15f*wfac}
Cw14 ns vss {0.15f*wfac}
Cw15 nsa vss {0.15f*wfac}
Cw16 nsc vss {0.15f*wfac}
.ends phasecomp
