* ss corner
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param vdd=0.665 rfac=1.2 cfac=1.2 wfac=1
