* probe deck for the development deck runner
.include corner.spice
.include ../../../spice/inbuf.sp
vdd vdd 0 {vdd}
.control
set num_threads=1
pre_osdi bsimcmg.osdi
op
.endc
.end
