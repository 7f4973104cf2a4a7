* ff corner
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp 125
.param vdd=0.735 rfac=0.8 cfac=0.8 wfac=1
