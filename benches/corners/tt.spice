* tt corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 rfac=1.0 cfac=1.0 wfac=1
