* freeze sequencer
.subckt freeze arm az fbp fbn cki frz_r frz_f slope_r slope_f active frz_h1 frz_h2 frz_h3 frz_h4 vdd vss

* C2MOS flop on the rising edge of ck, cleared to q high while clrh is high (clrl its inverse)
* The master is open while ck is low and the slave while ck is high. ckb is the complementary clock.
* The clear pulls the master node low and q high. Neither fights the clocked stages, because the
* data input is already at its cleared level whenever the clear is applied.
.subckt freeze_dff d ck ckb clrh clrl q vdd vss
Nm1p ma d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: master
Nm2p m ck ma vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nm2n m ckb mb vss nmos_lvt l=20n nfin=1 $ 1 fin
Nm1n mb d vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Ns1p sa m vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: slave
Ns2p q ckb sa vdd pmos_slvt l=20n nfin=2 $ 2 fins, clock device beside q
Ns2n q ck sb vss nmos_slvt l=20n nfin=3 $ 3 fins: fast clock to q fall, clock device beside q
Ns1n sb m vss vss nmos_slvt l=20n nfin=3 $ 3 fins
Ncm m clrh vss vss nmos_lvt l=20n nfin=1 $ 1 fin: clears the master
Ncq q clrl vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: clears the output
Cw1 ma vss {0.15f*wfac}
Cw2 m vss {0.15f*wfac}
Cw3 mb vss {0.15f*wfac}
Cw4 sa vss {0.15f*wfac}
Cw5 sb vss {0.15f*wfac}
Cw6 q vss {0.15f*wfac}
.ends

* static latch, open while enb is low, output equal to the data, set while setb is low
.subckt freeze_latch d enb setb q vdd vss
Npass l enb d vdd pmos_slvt l=20n nfin=3 $ 3 fins: PMOS pass, the keeper restores a low
Nset l setb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: beats the keeper; the latch is closed while it pulls
Nin lb l vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nip lb l vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nkn l lb vss vss nmos_rvt l=100n nfin=1 $ weak keeper, the pass device wins
Nkp l lb vdd vdd pmos_rvt l=100n nfin=1 $ weak keeper, loses to the pass device at its threshold
Non q lb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives sel of two detectors
Nop q lb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins
Cw1 l vss {0.15f*wfac}
Cw2 lb vss {0.15f*wfac}
Cw3 q vss {0.15f*wfac}
.ends


* clear driver
* The auto-zero arms the block like arm, so the same flops freeze and clear.
Nan1 armb arm vss vss nmos_lvt l=20n nfin=2 $ NOR of arm and az, 2 fins
Nan2 armb az vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Nap1 armx arm vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: two in series
Nap2 armb az armx vdd pmos_lvt l=20n nfin=4 $ 4 fins
Nain armi armb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the clear gates
Naip armi armb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins
Nzn azb az vss vss nmos_lvt l=20n nfin=1 $ static control
Nzp azb az vdd vdd pmos_lvt l=20n nfin=1 $ static control

* arm synchroniser
* A late arm leaves half a period for the slave to settle before the FB rising edge samples it.
Xsync armb fbn fbp armb armi s1b vdd vss freeze_dff
Nsbn s1 s1b vss vss nmos_lvt l=20n nfin=1 $ light load
Nsbp s1 s1b vdd vdd pmos_lvt l=20n nfin=1 $ light load

* freeze enable
* In the auto-zero the freeze waits for an FB rising edge that finds hold 3 tracking. Where AZ
* rises just after a swap has opened hold 3, the next edge closes it again and the freeze comes
* one period later, so holds 1 and 3 still sample on one edge; hold 3 would otherwise keep the
* level of the edge before. go = s1 and (azb or h3b or frz_r); under ARM it is s1.
Ngon1 gob s1 gox vss nmos_lvt l=20n nfin=1 $ OAI of s1 with azb, h3b and frz_r, 1 fin
Ngon2 gox azb vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Ngon3 gox h3b vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Ngon4 gox frz_r vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Ngop1 gob s1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Ngop2 goy azb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: three in series
Ngop3 goz h3b goy vdd pmos_lvt l=20n nfin=1 $ 1 fin
Ngop4 gob frz_r goz vdd pmos_lvt l=20n nfin=1 $ 1 fin
Ngin go gob vss vss nmos_lvt l=20n nfin=1 $ light load
Ngip go gob vdd vdd pmos_lvt l=20n nfin=1 $ light load

* freeze flops
* Each flop stores the inverted freeze state, so the freezing edge makes its slave fall through
* the NMOS stack. Both flops, their output inverters and their loads are the same, so FB rising
* to frz_r and FB falling to frz_f take the same time.
Xfr gob fbp fbn armb armi sr vdd vss freeze_dff
Nrn frz_r sr vss vss nmos_slvt l=20n nfin=3 $ 3 fins
Nrp frz_r sr vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: FB edge to frz_r in 13 ps with 2 fF of hold gates
Xff sr fbn fbp armb armi sf vdd vss freeze_dff
Nfn frz_f sf vss vss nmos_slvt l=20n nfin=3 $ matched to Nrn
Nfp frz_f sf vdd vdd pmos_slvt l=20n nfin=4 $ matched to Nrp
Cdfn frz_f vss {0.18f*cfac} $ gate load of three fins: frz_r also feeds two NANDs and the freeze enable
Cdfp frz_f vdd {0.18f*cfac} $ gate load of three fins, as above

* active window
* The end flop samples frz_f on the next FB falling edge, so ends falls on the second FB falling
* edge after frz_r. It reads high while frz_f is low, which keeps active open from frz_r on.
* The auto-zero keeps active low, so the correction stage never hands over to OUT.
Xend sf fbn fbp armb armi ends vdd vss freeze_dff
Nacn1 actb frz_r acx vss nmos_lvt l=20n nfin=1 $ NAND of frz_r, ends and azb, 1 fin
Nacn2 acx ends acy vss nmos_lvt l=20n nfin=1 $ 1 fin
Nacn3 acy azb vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nacp1 actb frz_r vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nacp2 actb ends vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nacp3 actb azb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nain2 active actb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the correction stage
Naip2 active actb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins

* hold swaps
* Each hold control swaps its hold capacitor and load twin on every FB edge of its freeze
* phase until the freeze, so the twin always holds the node's voltage at that phase and the
* swap at the freeze moves no charge. From the freeze on it stays high. The flop that freezes
* hold 3 runs freely, since its next state comes from go.
Nd3n1 d3 go vss vss nmos_lvt l=20n nfin=1 $ d3 = not (go or (azb and h3b))
Nd3n2 d3 azb d3x vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd3n3 d3x h3b vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd3p1 d3y go vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd3p2 d3 azb d3y vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd3p3 d3 h3b d3y vdd pmos_lvt l=20n nfin=1 $ 1 fin
Xp3 d3 fbp fbn vss vdd h3b vdd vss freeze_dff
Nh3n frz_h3 h3b vss vss nmos_slvt l=20n nfin=3 $ matched to Nrn
Nh3p frz_h3 h3b vdd vdd pmos_slvt l=20n nfin=4 $ matched to Nrp

* Hold 1 freezes only in the auto-zero, on the same FB rising edge as hold 3, through the same
* flop and output stage, so the two holds of detector R sample at one instant. It never swaps,
* because detector R needs its output tracking C1.
Nd1n1 d1 go d1x vss nmos_lvt l=20n nfin=1 $ d1 = not (go and az)
Nd1n2 d1x az vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd1p1 d1 go vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd1p2 d1 az vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Xp1 d1 fbp fbn armb armi h1b vdd vss freeze_dff
Nh1n frz_h1 h1b vss vss nmos_slvt l=20n nfin=3 $ matched to Nh3n
Nh1p frz_h1 h1b vdd vdd pmos_slvt l=20n nfin=4 $ matched to Nh3p

* Hold 2 swaps on FB falling edges and freezes half a period after frz_r. Hold 4 freezes with
* it in the auto-zero, through the same flop and output stage.
Nd2n1 d2 frz_r vss vss nmos_lvt l=20n nfin=1 $ d2 = not (frz_r or (azb and h2b))
Nd2n2 d2 azb d2x vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd2n3 d2x h2b vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd2p1 d2y frz_r vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd2p2 d2 azb d2y vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd2p3 d2 h2b d2y vdd pmos_lvt l=20n nfin=1 $ 1 fin
Xp2 d2 fbn fbp vss vdd h2b vdd vss freeze_dff
Nh2n frz_h2 h2b vss vss nmos_slvt l=20n nfin=3 $ matched to Nh3n
Nh2p frz_h2 h2b vdd vdd pmos_slvt l=20n nfin=4 $ matched to Nh3p
Nd4n1 d4 frz_r d4x vss nmos_lvt l=20n nfin=1 $ d4 = not (frz_r and az)
Nd4n2 d4x az vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nd4p1 d4 frz_r vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nd4p2 d4 az vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Xp4 d4 fbn fbp armb armi h4b vdd vss freeze_dff
Nh4n frz_h4 h4b vss vss nmos_slvt l=20n nfin=3 $ matched to Nh2n
Nh4p frz_h4 h4b vdd vdd pmos_slvt l=20n nfin=4 $ matched to Nh2p

* slope latches
* Each latch is open for the half period before its freeze and closes one flop delay after the
* freezing edge, so it holds cki as sampled by that edge until the next arm. cki must be steady
* for 25 ps after the FB edge, which the 40 ps escape window gives.
* The auto-zero keeps both latches closed and set, so both SLOPE bits read 1 and the logic
* knows which way each detector fires: on inp rising through inn.
Nrwn1 wrb s1 wrx vss nmos_lvt l=20n nfin=1 $ NAND of s1, sr and azb
Nrwn2 wrx sr wrz vss nmos_lvt l=20n nfin=1 $ 1 fin
Nrwn3 wrz azb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static in the loop
Nrwp1 wrb s1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nrwp2 wrb sr vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nrwp3 wrb azb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Xlr cki wrb azb slope_r vdd vss freeze_latch
Nfwn1 wfb frz_r wfx vss nmos_lvt l=20n nfin=1 $ NAND of frz_r, sf and azb
Nfwn2 wfx sf wfz vss nmos_lvt l=20n nfin=1 $ 1 fin
Nfwn3 wfz azb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static in the loop
Nfwp1 wfb frz_r vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nfwp2 wfb sf vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nfwp3 wfb azb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
* C2 rises while cki is high, so the falling freeze latches the inverse of cki.
Ncfn ckin cki vss vss nmos_lvt l=20n nfin=1 $ 1 fin: one latch input
Ncfp ckin cki vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one latch input
Xlf ckin wfb azb slope_f vdd vss freeze_latch

* clock load balance
Cdck fbp vss {0.12f*cfac} $ gate load of two fins: fbn clocks one more slave stage than fbp

* wire load
Cw1 armb vss {0.15f*wfac}
Cw2 armi vss {0.15f*wfac}
Cw4 armx vss {0.15f*wfac}
Cw5 azb vss {0.15f*wfac}
Cw21 acy vss {0.15f*wfac}
Cw22 d3 vss {0.15f*wfac}
Cw23 d3x vss {0.15f*wfac}
Cw24 d3y vss {0.15f*wfac}
Cw25 h3b vss {0.15f*wfac}
Cw26 frz_h3 vss {0.15f*wfac}
Cw27 d1 vss {0.15f*wfac}
Cw28 d1x vss {0.15f*wfac}
Cw29 h1b vss {0.15f*wfac}
Cw30 frz_h1 vss {0.15f*wfac}
Cw31 d2 vss {0.15f*wfac}
Cw32 d2x vss {0.15f*wfac}
Cw33 d2y vss {0.15f*wfac}
Cw34 h2b vss {0.15f*wfac}
Cw35 frz_h2 vss {0.15f*wfac}
Cw38 frz_h4 vss {0.15f*wfac}
Cw39 d4 vss {0.15f*wfac}
Cw40 d4x vss {0.15f*wfac}
Cw41 h4b vss {0.15f*wfac}
Cw3 s1 vss {0.15f*wfac}
Cw44 gob vss {0.15f*wfac}
Cw45 gox vss {0.15f*wfac}
Cw46 goy vss {0.15f*wfac}
Cw47 goz vss {0.15f*wfac}
Cw48 go vss {0.15f*wfac}
Cw8 frz_r vss {0.15f*wfac}
Cw11 frz_f vss {0.15f*wfac}
Cw13 actb vss {0.15f*wfac}
Cw14 acx vss {0.15f*wfac}
Cw15 active vss {0.15f*wfac}
Cw16 wrb vss {0.15f*wfac}
Cw17 wrx vss {0.15f*wfac}
Cw42 wrz vss {0.15f*wfac}
Cw18 wfb vss {0.15f*wfac}
Cw19 wfx vss {0.15f*wfac}
Cw43 wfz vss {0.15f*wfac}
Cw20 ckin vss {0.15f*wfac}
.ends freeze
