* trim DAC plate drivers
.subckt hold_trim frz slope lsgn lc0 lc1 lc2 lc3 lc4 lc5 lc6 osgn oc0 oc1 oc2 oc3 oc4 oc5
+ lu0 lu1 lu2 lu3 lu4 lu5 lu6 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ou0 ou1 ou2 ou3 ou4 ou5 od0 od1 od2 od3 od4 od5 vdd vss

* slope drive
Nsbn sb slope vss vss nmos_lvt l=20n nfin=1 $ static control
Nsbp sb slope vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nsn s sb vss vss nmos_lvt l=20n nfin=1 $ powers one inverter
Nsp s sb vdd vdd pmos_lvt l=20n nfin=1 $ powers one inverter

* latency direction
* up = lsgn xor s: a positive code moves the held level up after a falling ramp and down after
* a rising one, so the output edge moves the same way in time. The gate is a pass gate for s low
* and an inverter powered from s and sb for s high.
Nxan lsgn sb up vss nmos_rvt l=20n nfin=1 $ passes lsgn when s is low
Nxap lsgn s up vdd pmos_rvt l=20n nfin=1 $ other half of the pass gate
Nxip up lsgn s vdd pmos_rvt l=20n nfin=1 $ inverts lsgn when s is high
Nxin up lsgn sb vss nmos_rvt l=20n nfin=1 $ inverts lsgn when s is high
Nupn dn up vss vss nmos_lvt l=20n nfin=1 $ static control
Nupp dn up vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nosn oup osgn vss vss nmos_lvt l=20n nfin=1 $ a positive offset code moves the level up
Nosp oup osgn vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nodn odn oup vss vss nmos_lvt l=20n nfin=1 $ static control
Nodp odn oup vdd vdd pmos_lvt l=20n nfin=1 $ static control

* plate phase
* No delay is needed before the plates move, because the slope latch opens half a period before
* the freeze and CKI is steady for 40 ps around the freezing edge, so the direction is valid first.
Nfan fa frz vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on frz
Nfap fa frz vdd vdd pmos_lvt l=20n nfin=2 $ matches the pull-down edge
Nfbn qw fa vss vss nmos_lvt l=20n nfin=2 $ 2 fins: fanout of 3
Nfbp qw fa vdd vdd pmos_lvt l=20n nfin=3 $ same load rising
Nqbn qb qw vss vss nmos_lvt l=20n nfin=4 $ 4 fins: four NOR inputs
Nqbp qb qw vdd vdd pmos_lvt l=20n nfin=6 $ same load rising

* bank enables
* Each enable is high only while frozen and only for its direction, so the freeze moves the
* plates of the code bits in one bank, one way, and nothing else.
Nelun1 elu qb vss vss nmos_lvt l=20n nfin=3 $ NOR of qb and dn: 7 NAND inputs
Nelun2 elu dn vss vss nmos_lvt l=20n nfin=3 $ as Nelun1
Nelup1 elux qb vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins, two in series
Nelup2 elu dn elux vdd pmos_lvt l=20n nfin=6 $ as Nelup1
Neldn1 eld qb vss vss nmos_lvt l=20n nfin=3 $ NOR of qb and up: 7 NAND inputs
Neldn2 eld up vss vss nmos_lvt l=20n nfin=3 $ as Neldn1
Neldp1 eldx qb vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins, two in series
Neldp2 eld up eldx vdd pmos_lvt l=20n nfin=6 $ as Neldp1
Neoun1 eou qb vss vss nmos_lvt l=20n nfin=3 $ NOR of qb and odn: 6 NAND inputs
Neoun2 eou odn vss vss nmos_lvt l=20n nfin=3 $ as Neoun1
Neoup1 eoux qb vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins, two in series
Neoup2 eou odn eoux vdd pmos_lvt l=20n nfin=6 $ as Neoup1
Neodn1 eod qb vss vss nmos_lvt l=20n nfin=3 $ NOR of qb and oup: 6 NAND inputs
Neodn2 eod oup vss vss nmos_lvt l=20n nfin=3 $ as Neodn1
Neodp1 eodx qb vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins, two in series
Neodp2 eod oup eodx vdd pmos_lvt l=20n nfin=6 $ as Neodp1

* up plates
* Low while tracking. NAND of the enable and the bit, then an inverter onto the plate.
Nlu0a mlu0 elu xlu0 vss nmos_lvt l=20n nfin=1 $ 1 fin: drives the plate inverter
Nlu0b xlu0 lc0 vss vss nmos_lvt l=20n nfin=1 $ in series with Nlu0a, same size
Nlu0c mlu0 elu vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu0d mlu0 lc0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu0n lu0 mlu0 vss vss nmos_lvt l=20n nfin=1 $ 31 aF plate within 10 ps
Nlu0p lu0 mlu0 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nlu0n
Nlu1a mlu1 elu xlu1 vss nmos_lvt l=20n nfin=1 $ as Nlu0a
Nlu1b xlu1 lc1 vss vss nmos_lvt l=20n nfin=1 $ in series with Nlu1a, same size
Nlu1c mlu1 elu vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu1d mlu1 lc1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu1n lu1 mlu1 vss vss nmos_lvt l=20n nfin=1 $ 62 aF plate within 10 ps
Nlu1p lu1 mlu1 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nlu1n
Nlu2a mlu2 elu xlu2 vss nmos_lvt l=20n nfin=1 $ as Nlu0a
Nlu2b xlu2 lc2 vss vss nmos_lvt l=20n nfin=1 $ in series with Nlu2a, same size
Nlu2c mlu2 elu vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu2d mlu2 lc2 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu2n lu2 mlu2 vss vss nmos_lvt l=20n nfin=1 $ 0.12 fF plate within 10 ps
Nlu2p lu2 mlu2 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nlu2n
Nlu3a mlu3 elu xlu3 vss nmos_lvt l=20n nfin=1 $ as Nlu0a
Nlu3b xlu3 lc3 vss vss nmos_lvt l=20n nfin=1 $ in series with Nlu3a, same size
Nlu3c mlu3 elu vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu3d mlu3 lc3 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu3n lu3 mlu3 vss vss nmos_lvt l=20n nfin=1 $ 0.25 fF plate within 10 ps
Nlu3p lu3 mlu3 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nlu3n
Nlu4a mlu4 elu xlu4 vss nmos_lvt l=20n nfin=1 $ as Nlu0a
Nlu4b xlu4 lc4 vss vss nmos_lvt l=20n nfin=1 $ in series with Nlu4a, same size
Nlu4c mlu4 elu vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu4d mlu4 lc4 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu4n lu4 mlu4 vss vss nmos_lvt l=20n nfin=1 $ 0.5 fF plate within 10 ps
Nlu4p lu4 mlu4 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nlu4n
Nlu5a mlu5 elu xlu5 vss nmos_lvt l=20n nfin=1 $ as Nlu0a
Nlu5b xlu5 lc5 vss vss nmos_lvt l=20n nfin=1 $ in series with Nlu5a, same size
Nlu5c mlu5 elu vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu5d mlu5 lc5 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu5n lu5 mlu5 vss vss nmos_lvt l=20n nfin=2 $ 1 fF plate within 10 ps
Nlu5p lu5 mlu5 vdd vdd pmos_lvt l=20n nfin=2 $ pull-up of the plate inverter, as Nlu5n
Nlu6a mlu6 elu xlu6 vss nmos_lvt l=20n nfin=1 $ as Nlu0a
Nlu6b xlu6 lc6 vss vss nmos_lvt l=20n nfin=1 $ in series with Nlu6a, same size
Nlu6c mlu6 elu vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu6d mlu6 lc6 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nlu6n lu6 mlu6 vss vss nmos_lvt l=20n nfin=4 $ 2 fF plate within 10 ps
Nlu6p lu6 mlu6 vdd vdd pmos_lvt l=20n nfin=4 $ pull-up of the plate inverter, as Nlu6n
Nou0a mou0 eou xou0 vss nmos_lvt l=20n nfin=1 $ 1 fin: drives the plate inverter
Nou0b xou0 oc0 vss vss nmos_lvt l=20n nfin=1 $ in series with Nou0a, same size
Nou0c mou0 eou vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou0d mou0 oc0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou0n ou0 mou0 vss vss nmos_lvt l=20n nfin=1 $ 31 aF plate within 10 ps
Nou0p ou0 mou0 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nou0n
Nou1a mou1 eou xou1 vss nmos_lvt l=20n nfin=1 $ as Nou0a
Nou1b xou1 oc1 vss vss nmos_lvt l=20n nfin=1 $ in series with Nou1a, same size
Nou1c mou1 eou vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou1d mou1 oc1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou1n ou1 mou1 vss vss nmos_lvt l=20n nfin=1 $ 62 aF plate within 10 ps
Nou1p ou1 mou1 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nou1n
Nou2a mou2 eou xou2 vss nmos_lvt l=20n nfin=1 $ as Nou0a
Nou2b xou2 oc2 vss vss nmos_lvt l=20n nfin=1 $ in series with Nou2a, same size
Nou2c mou2 eou vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou2d mou2 oc2 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou2n ou2 mou2 vss vss nmos_lvt l=20n nfin=1 $ 0.12 fF plate within 10 ps
Nou2p ou2 mou2 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nou2n
Nou3a mou3 eou xou3 vss nmos_lvt l=20n nfin=1 $ as Nou0a
Nou3b xou3 oc3 vss vss nmos_lvt l=20n nfin=1 $ in series with Nou3a, same size
Nou3c mou3 eou vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou3d mou3 oc3 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou3n ou3 mou3 vss vss nmos_lvt l=20n nfin=1 $ 0.25 fF plate within 10 ps
Nou3p ou3 mou3 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nou3n
Nou4a mou4 eou xou4 vss nmos_lvt l=20n nfin=1 $ as Nou0a
Nou4b xou4 oc4 vss vss nmos_lvt l=20n nfin=1 $ in series with Nou4a, same size
Nou4c mou4 eou vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou4d mou4 oc4 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou4n ou4 mou4 vss vss nmos_lvt l=20n nfin=1 $ 0.5 fF plate within 10 ps
Nou4p ou4 mou4 vdd vdd pmos_lvt l=20n nfin=1 $ pull-up of the plate inverter, as Nou4n
Nou5a mou5 eou xou5 vss nmos_lvt l=20n nfin=1 $ as Nou0a
Nou5b xou5 oc5 vss vss nmos_lvt l=20n nfin=1 $ in series with Nou5a, same size
Nou5c mou5 eou vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou5d mou5 oc5 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, 1 fin: drives only the plate inverter
Nou5n ou5 mou5 vss vss nmos_lvt l=20n nfin=2 $ 1 fF plate within 10 ps
Nou5p ou5 mou5 vdd vdd pmos_lvt l=20n nfin=2 $ pull-up of the plate inverter, as Nou5n

* down plates
* High while tracking. NAND of the enable and the bit straight onto the plate.
Nld0a ld0 eld xld0 vss nmos_lvt l=20n nfin=2 $ 31 aF plate within 10 ps, two in series
Nld0b xld0 lc0 vss vss nmos_lvt l=20n nfin=2 $ in series with Nld0a, same size
Nld0c ld0 eld vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld0d ld0 lc0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld1a ld1 eld xld1 vss nmos_lvt l=20n nfin=2 $ 62 aF plate within 10 ps, two in series
Nld1b xld1 lc1 vss vss nmos_lvt l=20n nfin=2 $ in series with Nld1a, same size
Nld1c ld1 eld vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld1d ld1 lc1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld2a ld2 eld xld2 vss nmos_lvt l=20n nfin=2 $ 0.12 fF plate within 10 ps, two in series
Nld2b xld2 lc2 vss vss nmos_lvt l=20n nfin=2 $ in series with Nld2a, same size
Nld2c ld2 eld vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld2d ld2 lc2 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld3a ld3 eld xld3 vss nmos_lvt l=20n nfin=2 $ 0.25 fF plate within 10 ps, two in series
Nld3b xld3 lc3 vss vss nmos_lvt l=20n nfin=2 $ in series with Nld3a, same size
Nld3c ld3 eld vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld3d ld3 lc3 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld4a ld4 eld xld4 vss nmos_lvt l=20n nfin=2 $ 0.5 fF plate within 10 ps, two in series
Nld4b xld4 lc4 vss vss nmos_lvt l=20n nfin=2 $ in series with Nld4a, same size
Nld4c ld4 eld vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld4d ld4 lc4 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nld5a ld5 eld xld5 vss nmos_lvt l=20n nfin=4 $ 1 fF plate within 10 ps, two in series
Nld5b xld5 lc5 vss vss nmos_lvt l=20n nfin=4 $ in series with Nld5a, same size
Nld5c ld5 eld vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up onto the plate, half the series pair's fins
Nld5d ld5 lc5 vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up onto the plate, half the series pair's fins
Nld6a ld6 eld xld6 vss nmos_lvt l=20n nfin=8 $ 2 fF plate within 10 ps, two in series
Nld6b xld6 lc6 vss vss nmos_lvt l=20n nfin=8 $ in series with Nld6a, same size
Nld6c ld6 eld vdd vdd pmos_lvt l=20n nfin=4 $ NAND pull-up onto the plate, half the series pair's fins
Nld6d ld6 lc6 vdd vdd pmos_lvt l=20n nfin=4 $ NAND pull-up onto the plate, half the series pair's fins
Nod0a od0 eod xod0 vss nmos_lvt l=20n nfin=2 $ 31 aF plate within 10 ps, two in series
Nod0b xod0 oc0 vss vss nmos_lvt l=20n nfin=2 $ in series with Nod0a, same size
Nod0c od0 eod vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod0d od0 oc0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod1a od1 eod xod1 vss nmos_lvt l=20n nfin=2 $ 62 aF plate within 10 ps, two in series
Nod1b xod1 oc1 vss vss nmos_lvt l=20n nfin=2 $ in series with Nod1a, same size
Nod1c od1 eod vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod1d od1 oc1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod2a od2 eod xod2 vss nmos_lvt l=20n nfin=2 $ 0.12 fF plate within 10 ps, two in series
Nod2b xod2 oc2 vss vss nmos_lvt l=20n nfin=2 $ in series with Nod2a, same size
Nod2c od2 eod vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod2d od2 oc2 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod3a od3 eod xod3 vss nmos_lvt l=20n nfin=2 $ 0.25 fF plate within 10 ps, two in series
Nod3b xod3 oc3 vss vss nmos_lvt l=20n nfin=2 $ in series with Nod3a, same size
Nod3c od3 eod vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod3d od3 oc3 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod4a od4 eod xod4 vss nmos_lvt l=20n nfin=2 $ 0.5 fF plate within 10 ps, two in series
Nod4b xod4 oc4 vss vss nmos_lvt l=20n nfin=2 $ in series with Nod4a, same size
Nod4c od4 eod vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod4d od4 oc4 vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up onto the plate, half the series pair's fins
Nod5a od5 eod xod5 vss nmos_lvt l=20n nfin=4 $ 1 fF plate within 10 ps, two in series
Nod5b xod5 oc5 vss vss nmos_lvt l=20n nfin=4 $ in series with Nod5a, same size
Nod5c od5 eod vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up onto the plate, half the series pair's fins
Nod5d od5 oc5 vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up onto the plate, half the series pair's fins

* wire load
Cwsb sb vss {0.15f*wfac}
Cws s vss {0.15f*wfac}
Cwup up vss {0.15f*wfac}
Cwdn dn vss {0.15f*wfac}
Cwoup oup vss {0.15f*wfac}
Cwodn odn vss {0.15f*wfac}
Cwfa fa vss {0.15f*wfac}
Cwqw qw vss {0.15f*wfac}
Cwqb qb vss {0.15f*wfac}
Cwelux elux vss {0.15f*wfac}
Cwelu elu vss {0.15f*wfac}
Cweldx eldx vss {0.15f*wfac}
Cweld eld vss {0.15f*wfac}
Cweoux eoux vss {0.15f*wfac}
Cweou eou vss {0.15f*wfac}
Cweodx eodx vss {0.15f*wfac}
Cweod eod vss {0.15f*wfac}
Cwmlu0 mlu0 vss {0.15f*wfac}
Cwmlu1 mlu1 vss {0.15f*wfac}
Cwmlu2 mlu2 vss {0.15f*wfac}
Cwmlu3 mlu3 vss {0.15f*wfac}
Cwmlu4 mlu4 vss {0.15f*wfac}
Cwmlu5 mlu5 vss {0.15f*wfac}
Cwmlu6 mlu6 vss {0.15f*wfac}
Cwxlu0 xlu0 vss {0.15f*wfac}
Cwxlu1 xlu1 vss {0.15f*wfac}
Cwxlu2 xlu2 vss {0.15f*wfac}
Cwxlu3 xlu3 vss {0.15f*wfac}
Cwxlu4 xlu4 vss {0.15f*wfac}
Cwxlu5 xlu5 vss {0.15f*wfac}
Cwxlu6 xlu6 vss {0.15f*wfac}
Cwlu0 lu0 vss {0.15f*wfac}
Cwlu1 lu1 vss {0.15f*wfac}
Cwlu2 lu2 vss {0.15f*wfac}
Cwlu3 lu3 vss {0.15f*wfac}
Cwlu4 lu4 vss {0.15f*wfac}
Cwlu5 lu5 vss {0.15f*wfac}
Cwlu6 lu6 vss {0.15f*wfac}
Cwmou0 mou0 vss {0.15f*wfac}
Cwmou1 mou1 vss {0.15f*wfac}
Cwmou2 mou2 vss {0.15f*wfac}
Cwmou3 mou3 vss {0.15f*wfac}
Cwmou4 mou4 vss {0.15f*wfac}
Cwmou5 mou5 vss {0.15f*wfac}
Cwxou0 xou0 vss {0.15f*wfac}
Cwxou1 xou1 vss {0.15f*wfac}
Cwxou2 xou2 vss {0.15f*wfac}
Cwxou3 xou3 vss {0.15f*wfac}
Cwxou4 xou4 vss {0.15f*wfac}
Cwxou5 xou5 vss {0.15f*wfac}
Cwou0 ou0 vss {0.15f*wfac}
Cwou1 ou1 vss {0.15f*wfac}
Cwou2 ou2 vss {0.15f*wfac}
Cwou3 ou3 vss {0.15f*wfac}
Cwou4 ou4 vss {0.15f*wfac}
Cwou5 ou5 vss {0.15f*wfac}
Cwxld0 xld0 vss {0.15f*wfac}
Cwxld1 xld1 vss {0.15f*wfac}
Cwxld2 xld2 vss {0.15f*wfac}
Cwxld3 xld3 vss {0.15f*wfac}
Cwxld4 xld4 vss {0.15f*wfac}
Cwxld5 xld5 vss {0.15f*wfac}
Cwxld6 xld6 vss {0.15f*wfac}
Cwld0 ld0 vss {0.15f*wfac}
Cwld1 ld1 vss {0.15f*wfac}
Cwld2 ld2 vss {0.15f*wfac}
Cwld3 ld3 vss {0.15f*wfac}
Cwld4 ld4 vss {0.15f*wfac}
Cwld5 ld5 vss {0.15f*wfac}
Cwld6 ld6 vss {0.15f*wfac}
Cwxod0 xod0 vss {0.15f*wfac}
Cwxod1 xod1 vss {0.15f*wfac}
Cwxod2 xod2 vss {0.15f*wfac}
Cwxod3 xod3 vss {0.15f*wfac}
Cwxod4 xod4 vss {0.15f*wfac}
Cwxod5 xod5 vss {0.15f*wfac}
Cwod0 od0 vss {0.15f*wfac}
Cwod1 od1 vss {0.15f*wfac}
Cwod2 od2 vss {0.15f*wfac}
Cwod3 od3 vss {0.15f*wfac}
Cwod4 od4 vss {0.15f*wfac}
Cwod5 od5 vss {0.15f*wfac}
.ends
