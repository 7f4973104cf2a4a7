* delayed-edge window phase comparator
.subckt phasecomp ckp ckn fbp fbn clr early late sign_r sign_f trip2 vdd vss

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
Nkp q qb vdd vdd pmos_rvt l=60n nfin=1 $ weak keeper: q is never left floating
Nkn q qb vss vss nmos_rvt l=60n nfin=1 $ weak keeper: q is never left floating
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

* window delays
* The threshold is a fixed RC delay, so it does not scale with the input period.
Ncd1n ck1 ckp vss vss nmos_rvt l=20n nfin=1 $ 1 fin: drives the delay resistor
Ncd1p ck1 ckp vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives the delay resistor
Rcd ck1 ck2 {20k*rfac} $ 20k: with Ccd, the 32 ps window at tt
Ccd ck2 vss {1f*cfac} $ 1 fF: with Rcd
Ncd2n ckd ck2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: squares the RC edge, delayed clock
Ncd2p ckd ck2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: squares the RC edge, delayed clock
Ncd3n ckdb ckd vss vss nmos_rvt l=20n nfin=1 $ 1 fin: its complement
Ncd3p ckdb ckd vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: its complement
Nfd1n fb1 fbp vss vss nmos_rvt l=20n nfin=1 $ as for the clock delay
Nfd1p fb1 fbp vdd vdd pmos_rvt l=20n nfin=1 $ as for the clock delay
Rfd fb1 fb2 {20k*rfac} $ as Rcd
Cfd fb2 vss {1f*cfac} $ as Ccd
Nfd2n fbd fb2 vss vss nmos_rvt l=20n nfin=1 $ as for the clock delay
Nfd2p fbd fb2 vdd vdd pmos_rvt l=20n nfin=1 $ as for the clock delay
Nfd3n fbdb fbd vss vss nmos_rvt l=20n nfin=1 $ as for the clock delay
Nfd3p fbdb fbd vdd vdd pmos_rvt l=20n nfin=1 $ as for the clock delay

* late: FB still low a window after CLK_IN rose, two cycles in a row
Xlate1 fbp ckd ckdb l1 l1b vdd vss phasecomp_dff
* The second flop takes the first one's result half a period later, on the falling edge, so it
* holds the previous cycle's result when the first one updates.
Xlate2 l1 ckdb ckd l2 l2b vdd vss phasecomp_dff

* early: CLK_IN still low a window after FB rose, two cycles in a row
Xearly1 ckp fbd fbdb e1 e1b vdd vss phasecomp_dff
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

* sticky flags
Nclrn clrb clr vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nclrp clrb clr vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Xlate l1b clr clrb late vdd vss phasecomp_stick
Xearly e1b clr clrb early vdd vss phasecomp_stick
Xtrip t2 clr clrb trip2 vdd vss phasecomp_stick

* wire load
Cw1 ck1 vss {0.15f*wfac}
Cw2 ck2 vss {0.15f*wfac}
Cw3 ckdb vss {0.15f*wfac}
Cw4 ckd vss {0.15f*wfac}
Cw5 fb1 vss {0.15f*wfac}
Cw6 fb2 vss {0.15f*wfac}
Cw7 fbdb vss {0.15f*wfac}
Cw8 fbd vss {0.15f*wfac}
Cw9 lt2 vss {0.15f*wfac}
Cw10 lta vss {0.15f*wfac}
Cw11 et2 vss {0.15f*wfac}
Cw12 eta vss {0.15f*wfac}
Cw13 tb vss {0.15f*wfac}
Cw14 tba vss {0.15f*wfac}
Cw15 t2 vss {0.15f*wfac}
Cw16 clrb vss {0.15f*wfac}
.ends phasecomp
