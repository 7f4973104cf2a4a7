* output correction and clock mux
.subckt correction ckp ckn cki fbp out pr pf active frz_f arm byp tripen trip2 clkmux d1 d2 d3 vdd vss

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
Nkp s qb vdd vdd pmos_rvt l=60n nfin=1 $ weak keeper: the slave node holds for the whole lock
Nkn s qb vss vss nmos_rvt l=60n nfin=1 $ weak keeper: the slave node holds for the whole lock
Cwm m vss {0.15f*wfac}
Cwma ma vss {0.15f*wfac}
Cwmb mb vss {0.15f*wfac}
Cws s vss {0.15f*wfac}
Cwsa sa vss {0.15f*wfac}
Cwsb sb vss {0.15f*wfac}
Cwq q vss {0.15f*wfac}
Cwqb qb vss {0.15f*wfac}
.ends correction_dff

* replica legs
* The crossing edges come from triangles clocked through the duty-cycle corrector, and the held
* level was taken one corrector delay late, so the output path carries that delay twice. A second
* corrector on CKI puts the same twice into the legs.
Xreplica cki cki2 cki2b vdd vss dcc
Xset cki2 rset vdd vss pulsegen
Xclear cki2b rclr vdd vss pulsegen
Xleg rset rclr leg0 leg1 vdd vss srflop

* acquisition flags
Narmn armb arm vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Narmp armb arm vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nd1p n1 arm vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: precharge while ARM is low
Nd1s n1 pr n1a vss nmos_lvt l=20n nfin=2 $ 2 fins: discharges within the 40 ps pulse
Nd1a n1a active vss vss nmos_lvt l=20n nfin=2 $ 2 fins: only inside the ACTIVE window
Nd1n d1 n1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static flag
Nd1i d1 n1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static flag
Nd1k n1 d1 vdd vdd pmos_rvt l=60n nfin=1 $ weak keeper high
Nd1l n1 d1 vss vss nmos_rvt l=60n nfin=1 $ weak keeper low
Nd2p n2 arm vdd vdd pmos_rvt l=20n nfin=1 $ as for d1
Nd2s n2 pf n2a vss nmos_lvt l=20n nfin=2 $ as for d1
Nd2a n2a active vss vss nmos_lvt l=20n nfin=2 $ as for d1
Nd2n d2 n2 vss vss nmos_rvt l=20n nfin=1 $ as for d1
Nd2i d2 n2 vdd vdd pmos_rvt l=20n nfin=1 $ as for d1
Nd2k n2 d2 vdd vdd pmos_rvt l=60n nfin=1 $ as for d1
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

* selection
Ntpn1 g1 tripen g1a vss nmos_rvt l=20n nfin=1 $ NAND of tripen and trip2
Ntpn2 g1a trip2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Ntpp1 g1 tripen vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Ntpp2 g1 trip2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nbyn bypb byp vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nbyp bypb byp vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control
Nfdn1 nd12 d1 nda vss nmos_rvt l=20n nfin=1 $ NAND of d1 and d2
Nfdn2 nda d2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nfdp1 nd12 d1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nfdp2 nd12 d2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nd12n d12 nd12 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: mux select
Nd12p d12 nd12 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: mux select
Nxn1 x nd12 xa vss nmos_rvt l=20n nfin=1 $ x = d1 and d2, or d3
Nxn2 xa d3b vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Nxp1 x nd12 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nxp2 x d3b vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nsn1 nsel done sa1 vss nmos_rvt l=20n nfin=2 $ NAND4: leave the CLK_IN leg only once done and not forced
Nsn2 sa1 bypb sa2 vss nmos_rvt l=20n nfin=2 $ 2 fins in the stack
Nsn3 sa2 g1 sa3 vss nmos_rvt l=20n nfin=2 $ 2 fins in the stack
Nsn4 sa3 x vss vss nmos_rvt l=20n nfin=2 $ 2 fins in the stack
Nsp1 nsel done vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nsp2 nsel bypb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nsp3 nsel g1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nsp4 nsel x vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Nseln sel nsel vss vss nmos_rvt l=20n nfin=1 $ 1 fin: static control
Nselp sel nsel vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static control

* second input, OUT or the inverse leg
Ntoa out d12 ysel vss nmos_lvt l=20n nfin=2 $ passes OUT once both detectors fired
Ntob out nd12 ysel vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ntia leg1 nd12 ysel vss nmos_lvt l=20n nfin=2 $ passes the inverse leg otherwise
Ntib leg1 d12 ysel vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nybn yb ysel vss vss nmos_lvt l=20n nfin=2 $ 2 fins: restores the pass-gate edge
Nybp yb ysel vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nyn y yb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the enable flop and the output gate
Nyp y yb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins

* glitch-free switch
* Each enable changes only at its own input's falling edge and only after the other enable has
* dropped, so the output never shows a pulse shorter than either input's. The CLK_IN enable is
* stored inverted so that a low ARM leaves it on.
Ne0n e0n sel vss vss nmos_rvt l=20n nfin=1 $ NOR of sel and the other enable
Ne0m e0n eny vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Ne0p e0a sel vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Ne0q e0n eny e0a vdd pmos_rvt l=20n nfin=1 $ 1 fin
Ne0in e0d e0n vss vss nmos_rvt l=20n nfin=1 $ stores the inverse
Ne0ip e0d e0n vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Xen0 e0d leg1 leg0 armb arm en0b en0 vdd vss correction_dff
Neyn eyd nsel vss vss nmos_rvt l=20n nfin=1 $ NOR of the inverse select and the CLK_IN enable
Neym eyd en0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Neyp eya nsel vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin
Neyq eyd en0 eya vdd pmos_rvt l=20n nfin=1 $ 1 fin
Xeny eyd yb y armb arm eny enyb vdd vss correction_dff

* output gate
Ng0n1 g0 en0 g0a vss nmos_lvt l=20n nfin=2 $ NAND of en0 and leg0
Ng0n2 g0a leg0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Ng0p1 g0 en0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ng0p2 g0 leg0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ngyn1 gy eny gya vss nmos_lvt l=20n nfin=2 $ NAND of eny and y
Ngyn2 gya y vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Ngyp1 gy eny vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Ngyp2 gy y vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nmxn1 clkmux g0 mxa vss nmos_lvt l=20n nfin=4 $ 4 fins: drives the offset delay and the buffer
Nmxn2 mxa gy vss vss nmos_lvt l=20n nfin=4 $ 4 fins
Nmxp1 clkmux g0 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins
Nmxp2 clkmux gy vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins

* wire load
Cw1 cki2 vss {0.15f*wfac}
Cw2 cki2b vss {0.15f*wfac}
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
Cw23 g1 vss {0.15f*wfac}
Cw24 g1a vss {0.15f*wfac}
Cw25 bypb vss {0.15f*wfac}
Cw26 nd12 vss {0.15f*wfac}
Cw27 nda vss {0.15f*wfac}
Cw28 d12 vss {0.15f*wfac}
Cw29 x vss {0.15f*wfac}
Cw30 xa vss {0.15f*wfac}
Cw31 nsel vss {0.15f*wfac}
Cw32 sa1 vss {0.15f*wfac}
Cw33 sa2 vss {0.15f*wfac}
Cw34 sa3 vss {0.15f*wfac}
Cw35 sel vss {0.15f*wfac}
Cw36 ysel vss {0.15f*wfac}
Cw37 yb vss {0.15f*wfac}
Cw38 y vss {0.15f*wfac}
Cw39 e0n vss {0.15f*wfac}
Cw40 e0a vss {0.15f*wfac}
Cw41 e0d vss {0.15f*wfac}
Cw42 en0 vss {0.15f*wfac}
Cw43 en0b vss {0.15f*wfac}
Cw44 eyd vss {0.15f*wfac}
Cw45 eya vss {0.15f*wfac}
Cw46 eny vss {0.15f*wfac}
Cw47 enyb vss {0.15f*wfac}
Cw48 g0 vss {0.15f*wfac}
Cw49 g0a vss {0.15f*wfac}
Cw50 gy vss {0.15f*wfac}
Cw51 gya vss {0.15f*wfac}
Cw52 clkmux vss {0.15f*wfac}
Cw53 mxa vss {0.15f*wfac}
.ends correction
