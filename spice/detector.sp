* crossing detector
.subckt detector inp inn sel en clr pulse fired vbn vdd vss

* input pair
Ntail tail vbn vss vss nmos_rvt l=40n nfin=32 $ 32 fins: 80 uA, most of the 90 uW budget
Npp dp inp tail vss nmos_slvt l=20n nfin=16 $ 16 fins: offset for the duty error under mismatch; 2.5 uA a fin keeps the tail above 50 mV
Npn dn inn tail vss nmos_slvt l=20n nfin=16 $ matched to Npp

* edge select
* Swapping the pair drains between the diode and the output makes the output fall on the selected
* crossing for either sel, so rising and falling crossings use the same edges in every later stage.
Nw1 dp sel o1 vss nmos_slvt l=20n nfin=6 $ 6 fins: small drop keeps the pair saturated at the top level
Nw2 dp selb dio vss nmos_slvt l=20n nfin=6 $ mirror of Nw1
Nw3 dn sel dio vss nmos_slvt l=20n nfin=6 $ mirror of Nw1
Nw4 dn selb o1 vss nmos_slvt l=20n nfin=6 $ mirror of Nw1
Nsn selb sel vss vss nmos_lvt l=20n nfin=2 $ static control, 2 fins
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=2 $ static control, 2 fins

* first stage load
Nmd dio dio vdd vdd pmos_slvt l=20n nfin=16 $ 16 fins: the pair's offset share; low density holds dio near 0.42 to 0.44 V for headroom
Nmo o1 dio vdd vdd pmos_slvt l=20n nfin=16 $ matched to Nmd
R1 o1 dio {20k*rfac} $ gain 4 and 8 ps lag, no current at balance

* enable hold
* With en low the output is held on the side that precedes the selected crossing. The gate
* resistor lets the hold fade over about 25 ps after en rises, so the inputs part by several more
* millivolts in that direction before the comparator is free, and no edge comes from en itself.
Ren en enf {60k*rfac} $ with the 0.3 fF gate: 25 ps release
Nfo o2 enf vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: outruns the whole second tail

* second stage
* The fixed dio gate sits on the output side, so after the crossing o2 falls to about dio minus
* one gate voltage, whatever the level of o1.
Ntail2 tail2 vbn vss vss nmos_rvt l=40n nfin=20 $ 20 fins: 50 uA
Nq1 dio2 o1 tail2 vss nmos_slvt l=20n nfin=4 $ 4 fins at 6 uA a fin
Nq2 o2 dio tail2 vss nmos_slvt l=20n nfin=4 $ matched to Nq1
Nmd2 dio2 dio2 vdd vdd pmos_slvt l=20n nfin=5 $ 5 fins: 5 uA a fin, the density of Ncs
Nmo2 o2 dio2 vdd vdd pmos_slvt l=20n nfin=5 $ matched to Nmd2

* third stage
* Ncs runs at the density of the second-stage diode, so the stage switches where o2 equals dio2,
* the balance of the second stage, and the pulse generator threshold stays out of the offset.
* R4 closes a shunt loop over the second and third stages, which trades gain for speed and puts
* o3 at dio2 at balance.
Ncs o3 o2 vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins at 5 uA a fin
Nsk3 o3 vbn vss vss nmos_rvt l=40n nfin=7 $ 7 fins: 12 % under the mirrored current, centres the slope spread
R4 o3 o2 {100k*rfac} $ 100k: static offset within 3 mV at every corner, 34 ps at tt

* pulse generator
Xpg o3 pulse vdd vss pulsegen

* fired flag
Nf1n fired fb vss vss nmos_lvt l=20n nfin=1 $ keeper, weak so the set pulse wins
Nf1p fired fb vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nf2n fb fired vss vss nmos_lvt l=20n nfin=1 $ keeper
Nf2p fb fired vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Nset fb pulse vss vss nmos_lvt l=20n nfin=2 $ 2 fins: flips the keeper within the 40 ps pulse
Nclr fired clr vss vss nmos_lvt l=20n nfin=2 $ 2 fins: flips the keeper

* wire load
Cw1 tail vss {0.15f*wfac}
Cw2 dp vss {0.15f*wfac}
Cw3 dn vss {0.15f*wfac}
Cw4 dio vss {0.15f*wfac}
Cw5 o1 vss {0.15f*wfac}
Cw6 selb vss {0.15f*wfac}
Cw7 tail2 vss {0.15f*wfac}
Cw8 dio2 vss {0.15f*wfac}
Cw9 o2 vss {0.15f*wfac}
Cw10 fb vss {0.15f*wfac}
Cw11 fired vss {0.15f*wfac}
Cw12 enf vss {0.15f*wfac}
Cw13 o3 vss {0.15f*wfac}
.ends
