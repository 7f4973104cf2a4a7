* clock loss detector
.subckt clkdet ckp lost vdd vss
* delayed copies of ckp
Ndelay1_n a1 ckp vss vss nmos_rvt l=20n nfin=1 $ minimum: light load on ckp
Ndelay1_p a1 ckp vdd vdd pmos_rvt l=20n nfin=1 $ minimum: light load on ckp
Ndelay2_n a2 a1 vss vss nmos_rvt l=60n nfin=1 $ long: sets the falling-edge reset pulse width
Ndelay2_p a2 a1 vdd vdd pmos_rvt l=60n nfin=1 $ long: sets the falling-edge reset pulse width
Ndelay3_n a3 a2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Ndelay3_p a3 a2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ca1 a1 vss {0.15f*wfac}
Ca2 a2 vss {0.15f*wfac}
Ca3 a3 vss {0.15f*wfac}

* reset on either edge
Nrise_clock timer ckp rise_mid vss nmos_rvt l=20n nfin=3 $ 3 fins: empties the timer within one pulse
Nrise_window rise_mid a3 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: empties the timer within one pulse
Nfall_clock timer a1 fall_mid vss nmos_rvt l=20n nfin=3 $ 3 fins: empties the timer within one pulse
Nfall_window fall_mid a2 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: empties the timer within one pulse
Crise_mid rise_mid vss {0.15f*wfac}
Cfall_mid fall_mid vss {0.15f*wfac}

* timer
Rcharge vdd timer {880k*rfac}
Ctimer timer vss {2.5f*cfac}

* threshold and output
Nsense_n sense timer vss vss nmos_rvt l=40n nfin=1 $ long, one fin: little crowbar current on the slow ramp
Nsense_p sense timer vdd vdd pmos_rvt l=40n nfin=1 $ long, one fin: little crowbar current on the slow ramp
Nout_n lost sense vss vss nmos_rvt l=20n nfin=2 $ 2 fins: drives the control logic and the correction stage
Nout_p lost sense vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives the control logic and the correction stage
Csense sense vss {0.15f*wfac}
Clost lost vss {0.15f*wfac}
.ends
