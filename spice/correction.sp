* output correction and clock mux
.subckt correction ckp ckn cki h1 h4 vbn out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 stop vdd vss

* C2MOS flop on the rising edge of ck, cleared to q low while clr is high
.subckt correction_dff d ck ckb clr clrb q qb vdd vss
Nmp1 ma d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: master pull-up
Nmp2 m ck ma vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while ck is low
Nmn2 m ckb mb vss nmos_lvt l=20n nfin=1 $ 1 fin: open while ck is low
Nmn1 mb d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: master pull-down
Nmc m clrb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: master high while cleared
Nsp1 sa m vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: slave pull-up
Nsp2 s ckb sa vdd pmos_lvt l=20n nfin=1 $ 1 fin: open while ck is high
Nsn2 s ck sb vss nmos_lvt l=20n nfin=1 $ 1 fin: open while ck is high
Nsn1 sb m vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slave pull-down
Nsc s clr vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clear wins over the slave
Nqbn qb s vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
Nqbp qb s vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
Nqn q qb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a few gates of load
Nkp s qb vdd vdd pmos_sram l=60n nfin=1 $ weak sram keeper: an rvt one beat the slave stack at -40 C
Nkn s qb vss vss nmos_sram l=60n nfin=1 $ weak sram keeper, as Nkp
Cwm m vss {0.15f*wfac}
Cwma ma vss {0.15f*wfac}
Cwmb mb vss {0.15f*wfac}
Cws s vss {0.15f*wfac}
Cwsa sa vss {0.15f*wfac}
Cwsb sb vss {0.15f*wfac}
Cwq q vss {0.15f*wfac}
Cwqb qb vss {0.15f*wfac}
.ends correction_dff

* static latch, transparent while en is high, cleared to q low while clr is high
.subckt correction_latch d en enb clr q vdd vss
Npn d en l vss nmos_lvt l=20n nfin=2 $ 2 fins: pass gate beats the keeper
Npp d enb l vdd pmos_lvt l=20n nfin=2 $ 2 fins: pass gate beats the keeper
Nln lb l vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nlp lb l vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nkn l lb vss vss nmos_sram l=60n nfin=1 $ weak keeper
Nkp l lb vdd vdd pmos_sram l=60n nfin=1 $ weak keeper
Ncl l clr vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clear wins over the keeper
Nqn q lb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the mux gate and two NORs
Nqp q lb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Cwl l vss {0.15f*wfac}
Cwlb lb vss {0.15f*wfac}
Cwq q vss {0.15f*wfac}
.ends correction_latch

* minimum gates for the static control logic
.subckt correction_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Np y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Cwy y vss {0.15f*wfac}
.ends correction_inv

.subckt correction_nand2 a b y vdd vss
Nna y a x vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnb x b vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Npa y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Npb y b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Cwx x vss {0.15f*wfac}
Cwy y vss {0.15f*wfac}
.ends correction_nand2

.subckt correction_nand3 a b c y vdd vss
Nna y a x1 vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnb x1 b x2 vss nmos_rvt l=20n nfin=1 $ 1 fin
Nnc x2 c vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Npa y a vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Npb y b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Npc y c vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Cwx1 x1 vss {0.15f*wfac}
Cwx2 x2 vss {0.15f*wfac}
Cwy y vss {0.15f*wfac}
.ends correction_nand3

.subckt correction_nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Npa x a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Npb y b x vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Cwx x vss {0.15f*wfac}
Cwy y vss {0.15f*wfac}
.ends correction_nor2

.subckt correction_nor3 a b c y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nnc y c vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Npa x1 a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Npb x2 b x1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Npc y c x2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Cwx1 x1 vss {0.15f*wfac}
Cwx2 x2 vss {0.15f*wfac}
Cwy y vss {0.15f*wfac}
.ends correction_nor3

.subckt correction_nor4 a b c d y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nnb y b vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nnc y c vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nnd y d vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Npa x1 a vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: four in series still beat the latch keeper
Npb x2 b x1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: four in series still beat the latch keeper
Npc x3 c x2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: four in series still beat the latch keeper
Npd y d x3 vdd pmos_lvt l=20n nfin=4 $ 4 fins: four in series still beat the latch keeper
Cwx1 x1 vss {0.15f*wfac}
Cwx2 x2 vss {0.15f*wfac}
Cwx3 x3 vss {0.15f*wfac}
Cwy y vss {0.15f*wfac}
.ends correction_nor4

* replica sample and hold
* A short track pulse after each clock edge samples the running triangle, and a replica detector
* fires where the triangle comes back through the sample on the far side of the next peak. This is
* the crossing of the loop itself with the clock edge in place of the FB edge, so the legs carry
* both corrector delays, the integrator switching and hold tracking delays, and the comparator's
* latency at the ramp's own slope, and all of them track over corners and bands. Tracking only for
* the pulse keeps the charge kick on the running hold small, because the sample taken one period
* earlier is already close to the level.
.subckt correction_sample ck in held vdd vss
* Two stages ahead of the pulse put the sampling instant near the freeze path's, FB edge to the
* hold switch opening.
Nb1n cb1 ck vss vss nmos_rvt l=20n nfin=1 $ 1 fin: light load on the clock
Nb1p cb1 ck vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nb2n cb cb1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nb2p cb cb1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nd1n ckd1 cb vss vss nmos_rvt l=20n nfin=1 $ track pulse width, with the next two stages
Nd1p ckd1 cb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nd2n ckd2 ckd1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nd2p ckd2 ckd1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nd3n ckd3 ckd2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nd3p ckd3 ckd2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Ntna trn cb tx vss nmos_lvt l=20n nfin=2 $ NAND: low for the track pulse
Ntnb tx ckd3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sharp end of the pulse sets the sampling instant
Ntpa trn cb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ntpb trn ckd3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nti trp trn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: n gate of the switch
Ntj trp trn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nswn in trp held vss nmos_lvt l=20n nfin=2 $ 2 fins: settles the sample within the pulse
Nswp in trn held vdd pmos_lvt l=20n nfin=2 $ p half of equal size, so the two gate kicks cancel in part
Chold held vss {2f*cfac} $ 2 fF: small kick on the running hold, pedestal under 2 mV
* The bleed gives the held node a DC path for the operating point. It moves the sample by
* about 20 uV over a period.
Rbleed in held {1g*rfac}
Cw0 cb1 vss {0.15f*wfac}
Cwb cb vss {0.15f*wfac}
Cw1 ckd1 vss {0.15f*wfac}
Cw2 ckd2 vss {0.15f*wfac}
Cw3 ckd3 vss {0.15f*wfac}
Cw4 trn vss {0.15f*wfac}
Cw5 tx vss {0.15f*wfac}
Cw6 trp vss {0.15f*wfac}
Cw7 held vss {0.15f*wfac}
.ends correction_sample

* replica legs
* leg0 rises one crossing latency after the mirror of CKP about the next C1 peak, and falls one
* after the mirror of CKN about the next C4 peak, exactly as OUT does for an FB edge at CKP.
Xsr ckp h1 hr vdd vss correction_sample
Xsf ckn h4 hf vdd vss correction_sample
Xrepr h1 hr vss vdd vss rset firedr vbn vdd vss detector
Xrepf h4 hf vss vdd vss rclr firedf vbn vdd vss detector
Xleg rset rclr leg0 leg1 vdd vss srflop

* acquisition flags
Narmn armb arm vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Narmp armb arm vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nd1p n1 arm vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: precharge while ARM is low
Nd1s n1 pr n1a vss nmos_lvt l=20n nfin=2 $ 2 fins: discharges within the 40 ps pulse
Nd1a n1a active vss vss nmos_lvt l=20n nfin=2 $ 2 fins: only inside the ACTIVE window
Nd1n d1 n1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: d1 starts the handover
Nd1i d1 n1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nd1k n1 d1 vdd vdd pmos_sram l=60n nfin=1 $ weak keeper high
Nd1l n1 d1 vss vss nmos_rvt l=60n nfin=1 $ weak keeper low
Nd2p n2 arm vdd vdd pmos_rvt l=20n nfin=1 $ as for d1
Nd2s n2 pf n2a vss nmos_lvt l=20n nfin=2 $ as for d1
Nd2a n2a active vss vss nmos_lvt l=20n nfin=2 $ as for d1
Nd2n d2 n2 vss vss nmos_lvt l=20n nfin=2 $ as for d1
Nd2i d2 n2 vdd vdd pmos_lvt l=20n nfin=2 $ as for d1
Nd2k n2 d2 vdd vdd pmos_sram l=60n nfin=1 $ as for d1
Nd2l n2 d2 vss vss nmos_rvt l=60n nfin=1 $ as for d1

* window closed
Nffn frzfb frz_f vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nffp frzfb frz_f vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Ndn1 done frzfb vss vss nmos_rvt l=20n nfin=1 $ NOR: done once frz_f is high and ACTIVE has closed
Ndn2 done active vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Ndp1 dna frzfb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: series pull-up
Ndp2 done active dna vdd pmos_rvt l=20n nfin=2 $ 2 fins: series pull-up

* D3, CKI about 50 ps after the freezing edge
Na1n ad1 active vss vss nmos_rvt l=20n nfin=1 $ delay stage
Na1p ad1 active vdd vdd pmos_rvt l=20n nfin=1 $ delay stage
Na2n ad2 ad1 vss vss nmos_rvt l=20n nfin=1 $ delay stage
Na2p ad2 ad1 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage
Na3n ad3 ad2 vss vss nmos_rvt l=20n nfin=1 $ delay stage
Na3p ad3 ad2 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage
Na4n ad4 ad3 vss vss nmos_rvt l=20n nfin=1 $ delay stage
Na4p ad4 ad3 vdd vdd pmos_rvt l=20n nfin=1 $ delay stage
Xd3 cki ad4 ad3 armb arm d3b d3 vdd vss correction_dff

* stopped OUT
* Two CKP edges or two CKN edges with no OUT rising edge set STOP, so it comes between one and
* one and a half periods after the last OUT edge. OUT stuck high or stuck low both end its rising
* edges, so one watchdog serves for a missed crossing of either detector.
Xoutpulse out outp vdd vss pulsegen
Xwd0 outp outpn vdd vss correction_inv
Xwd1 d1 outpn wclr vdd vss correction_nand2
Xwd2 wclr wclrb vdd vss correction_inv
Xw1 vdd ckp ckn wclr wclrb w1 w1b vdd vss correction_dff
Xw2 w1 ckp ckn wclr wclrb w2 w2b vdd vss correction_dff
Xv1 vdd ckn ckp wclr wclrb v1 v1b vdd vss correction_dff
Xv2 v1 ckn ckp wclr wclrb v2 v2b vdd vss correction_dff
Xst1 armb stopb stop vdd vss correction_nor2
Xst2 w2 v2 stop stopb vdd vss correction_nor3

* direct leg
Ndlbn dlb ckp vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the enable flop and the next stage
Ndlbp dlb ckp vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ndln dl dlb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the output gate
Ndlp dl dlb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins

* forced clear
* Two CKP edges into a register bypass clear every other enable even where its leg has stopped
* high, so bypass does not depend on the triangles. A running leg has dropped its enable well
* before, on its own low phase.
Xbf1 vdd ckp ckn bypb byp bf1 bf1b vdd vss correction_dff
Xbf2 bf1 ckp ckn bypb byp bf bfb vdd vss correction_dff

* targets
* OUT is taken from D1 on. A detector still silent when ACTIVE closes, or a stopped OUT, sends the
* mux back to a leg, the inverse one where D3 asks for it.
Xtp tripen trip2 ntrip vdd vss correction_nand2
Xby byp bypb vdd vss correction_inv
Xmiss1 d1 d2 nboth vdd vss correction_nand2
Xmiss2 done nboth nmiss vdd vss correction_nand2
Xmiss3 nmiss miss vdd vss correction_inv
Xgo d1 ntrip bypb ngo vdd vss correction_nand3
Xok stopb nmiss nok vdd vss correction_nand2
Xto ngo nok to vdd vss correction_nor2
Xinv d3 ntrip bypb ninv vdd vss correction_nand3
Xt1 nmiss ninv t1 vdd vss correction_nor2
Xt0 to t1 byp t0 vdd vss correction_nor3
Xt0b t0 t0b vdd vss correction_inv
Xt1b t1 t1b vdd vss correction_inv
Xtob to tob vdd vss correction_inv

* glitch-free switch
* A leg enable drops as soon as its target is gone and its leg is low, and rises only on a falling
* edge of its leg once the others are off, so a return to a leg always leaves a whole low phase.
* The OUT enable is a latch open while OUT is low. At the handover it opens on the first OUT low
* phase after the leg enable has dropped: where the leg was still low at D1 its next pulse is
* suppressed, otherwise the leg's pulse ends first and the merged low pulse is at least half a
* period less the D1 delay. STOP, a low ARM or the forced clear drops it at once.
Xa0 t0b eo e1 ed a0 vdd vss correction_nor4
Xc0y t0 leg0 c0y vdd vss correction_nor2
Xc0x c0y c0x vdd vss correction_inv
Xc0 c0x bfb c0 vdd vss correction_nand2
Xc0b c0 c0b vdd vss correction_inv
Xe0 a0 leg1 leg0 c0 c0b e0 e0b vdd vss correction_dff

* A stop with OUT low leaves CLKOUT low for at least half a period already, so the CLK_IN leg is
* taken on its next rising edge through a latch open while the leg is low, not a whole cycle later
* on its falling edge.
Xf0 stop outn a0 nfast vdd vss correction_nand3
Xf1 nfast fast vdd vss correction_inv
Xe0s fast leg1 leg0 c0 e0s vdd vss correction_latch
Xe0o e0 e0s ne0 vdd vss correction_nor2
Xe0x ne0 e0x vdd vss correction_inv

Xa1 t1b eo e0x ed a1 vdd vss correction_nor4
Xc1y t1 leg1 c1y vdd vss correction_nor2
Xc1x c1y c1x vdd vss correction_inv
Xc1 c1x bfb c1 vdd vss correction_nand2
Xc1b c1 c1b vdd vss correction_inv
Xe1 a1 leg0 leg1 c1 c1b e1 e1b vdd vss correction_dff

* The direct enable follows the same rule on CKP, and its target is the register bypass itself.
Xad1 e0x e1 eo noth vdd vss correction_nor3
Xad2 noth nothb vdd vss correction_inv
Xad3 nothb bypb ad vdd vss correction_nor2
Xcd byp dl cd vdd vss correction_nor2
Xcdb cd cdb vdd vss correction_inv
Xed ad dlb dl cd cdb ed edb vdd vss correction_dff

Xao tob e0x e1 ed ao vdd vss correction_nor4
Xoutb out outn vdd vss correction_inv
Xco stopb arm bfb coa vdd vss correction_nand3
Xeo ao outn out coa eo vdd vss correction_latch

* output gate
Ng0n1 g0 e0x g0a vss nmos_lvt l=20n nfin=2 $ NAND of the enable and leg0
Ng0n2 g0a leg0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins, input device beside the output as for OUT
Ng0p1 g0 e0x vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ng0p2 g0 leg0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ng1n1 g1 e1 g1a vss nmos_lvt l=20n nfin=2 $ NAND of e1 and leg1
Ng1n2 g1a leg1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Ng1p1 g1 e1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ng1p2 g1 leg1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ngon1 go eo goa vss nmos_lvt l=20n nfin=2 $ NAND of eo and OUT
Ngon2 goa out vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Ngop1 go eo vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ngop2 go out vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ngdn1 gd ed gda vss nmos_lvt l=20n nfin=2 $ NAND of ed and the direct leg
Ngdn2 gda dl vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Ngdp1 gd ed vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ngdp2 gd dl vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nmxn1 clkmux go mxa vss nmos_lvt l=20n nfin=8 $ NAND4, 8 fins in the stack: drives the offset delay and the buffer
Nmxn2 mxa g0 mxb vss nmos_lvt l=20n nfin=8 $ 8 fins, OUT and leg0 nearest the output so their delays match
Nmxn3 mxb g1 mxc vss nmos_lvt l=20n nfin=8 $ 8 fins
Nmxn4 mxc gd vss vss nmos_lvt l=20n nfin=8 $ 8 fins
Nmxp1 clkmux g0 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins
Nmxp2 clkmux g1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins
Nmxp3 clkmux go vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins
Nmxp4 clkmux gd vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins

* wire load
Cw1 hr vss {0.15f*wfac}
Cw2 hf vss {0.15f*wfac}
Cw3 rset vss {0.15f*wfac}
Cw4 rclr vss {0.15f*wfac}
Cw5 leg0 vss {0.15f*wfac}
Cw6 leg1 vss {0.15f*wfac}
Cw7 armb vss {0.15f*wfac}
Cw8 n1 vss {0.15f*wfac}
Cw9 n1a vss {0.15f*wfac}
Cw10 d1 vss {0.15f*wfac}
Cw11 n2 vss {0.15f*wfac}
Cw12 n2a vss {0.15f*wfac}
Cw13 d2 vss {0.15f*wfac}
Cw14 frzfb vss {0.15f*wfac}
Cw15 done vss {0.15f*wfac}
Cw16 dna vss {0.15f*wfac}
Cw17 ad1 vss {0.15f*wfac}
Cw18 ad2 vss {0.15f*wfac}
Cw19 ad3 vss {0.15f*wfac}
Cw20 ad4 vss {0.15f*wfac}
Cw21 d3 vss {0.15f*wfac}
Cw22 d3b vss {0.15f*wfac}
Cw23 outp vss {0.15f*wfac}
Cw24 w1 vss {0.15f*wfac}
Cw25 w1b vss {0.15f*wfac}
Cw26 w2 vss {0.15f*wfac}
Cw27 w2b vss {0.15f*wfac}
Cw28 stop vss {0.15f*wfac}
Cw29 e0 vss {0.15f*wfac}
Cw30 e0b vss {0.15f*wfac}
Cw31 e1 vss {0.15f*wfac}
Cw32 e1b vss {0.15f*wfac}
Cw33 eo vss {0.15f*wfac}
Cw34 g0 vss {0.15f*wfac}
Cw35 g0a vss {0.15f*wfac}
Cw36 g1 vss {0.15f*wfac}
Cw37 g1a vss {0.15f*wfac}
Cw38 go vss {0.15f*wfac}
Cw39 goa vss {0.15f*wfac}
Cw40 clkmux vss {0.15f*wfac}
Cw41 mxa vss {0.15f*wfac}
Cw42 mxb vss {0.15f*wfac}
Cw43 firedr vss {0.15f*wfac}
Cw44 firedf vss {0.15f*wfac}
Cw45 v1 vss {0.15f*wfac}
Cw46 v1b vss {0.15f*wfac}
Cw47 v2 vss {0.15f*wfac}
Cw48 v2b vss {0.15f*wfac}
Cw49 dlb vss {0.15f*wfac}
Cw50 dl vss {0.15f*wfac}
Cw51 bf1 vss {0.15f*wfac}
Cw52 bf1b vss {0.15f*wfac}
Cw53 bf vss {0.15f*wfac}
Cw54 bfb vss {0.15f*wfac}
Cw55 e0s vss {0.15f*wfac}
Cw56 e0x vss {0.15f*wfac}
Cw57 ed vss {0.15f*wfac}
Cw58 edb vss {0.15f*wfac}
Cw59 gd vss {0.15f*wfac}
Cw60 gda vss {0.15f*wfac}
Cw61 mxc vss {0.15f*wfac}
.ends correction
