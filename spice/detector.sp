* crossing detector
.subckt detector inp inn sel en clr pulse fired vbn vdd vss

* input pair
Ntail tail vbn vss vss nmos_rvt l=40n nfin=48 $ 48 fins: 110 uA at tt for a gain of 5 to 7 into the resistive loads
Npp dp inp tail vss nmos_slvt l=20n nfin=48 $ 48 fins: 1.4 mV sigma a device, the most that the 2 fF replica sample of the correction stage takes
Npn dn inn tail vss nmos_slvt l=20n nfin=48 $ matched to Npp

* edge select
* Swapping the pair drains between the two loads makes o1 fall on the selected crossing for
* either sel, so rising and falling crossings use the same edges in every later stage.
Nw1 dp sel o1 vss nmos_slvt l=20n nfin=12 $ 12 fins: 50 mV at 55 uA keeps the pair out of triode at ss
Nw2 dp selb o1b vss nmos_slvt l=20n nfin=12 $ mirror of Nw1
Nw3 dn sel o1b vss nmos_slvt l=20n nfin=12 $ mirror of Nw1
Nw4 dn selb o1 vss nmos_slvt l=20n nfin=12 $ mirror of Nw1
Nsn selb sel vss vss nmos_lvt l=20n nfin=2 $ static control, 2 fins
Nsp selb sel vdd vdd pmos_lvt l=20n nfin=2 $ static control, 2 fins

* first stage load
* Resistive loads add no threshold offset, where the mirror load added four fifths of the pair's own.
R1 o1 vdd {5.3k*rfac} $ 5.3k: 0.35 V at 55 uA (ss) still leaves the second tail 0.1 V
R2 o1b vdd {5.3k*rfac} $ matched to R1

* enable hold
* With en low the output is held on the side that precedes the selected crossing. The gate
* resistor lets the hold fade over about 25 ps after en rises, so the inputs part by several more
* millivolts in that direction before the comparator is free, and no edge comes from en itself.
Ren en enf {60k*rfac} $ with the 0.3 fF gate: 25 ps release
Nfo o2 enf vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: outruns the whole second tail

* second stage
Ntail2 tail2 vbn vss vss nmos_rvt l=40n nfin=26 $ 26 fins: 60 uA, keeps the latency with the larger second stage
Nq1 dio2 o1 tail2 vss nmos_slvt l=20n nfin=12 $ 12 fins: 4 mV of offset for the pair, divided by the first stage gain
Nq2 o2 o1b tail2 vss nmos_slvt l=20n nfin=12 $ matched to Nq1
Nmd2 dio2 dio2 vdd vdd pmos_slvt l=20n nfin=12 $ 12 fins: 2.5 uA a fin, sized with Nq1 for the offset
Nmo2 o2 dio2 vdd vdd pmos_slvt l=20n nfin=12 $ matched to Nmd2

* third stage
* Ncs runs near the density of the second-stage diode, so the stage switches where o2 equals dio2,
* the balance of the second stage, and the pulse generator threshold stays out of the offset.
* R4 closes a shunt loop over the second and third stages, which trades gain for speed and puts
* o3 at dio2 at balance.
Ncs o3 o2 vdd vdd pmos_slvt l=20n nfin=10 $ 10 fins: 2.3 uA a fin, near the density of Nmd2
Nsk3 o3 vbn vss vss nmos_rvt l=40n nfin=9 $ 9 fins: 9 % under the mirrored current, centres the slope spread
R4 o3 o2 {100k*rfac} $ 100k: static offset within 3 mV at every corner, 32 ps at tt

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
Cw4 o1b vss {0.15f*wfac}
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
