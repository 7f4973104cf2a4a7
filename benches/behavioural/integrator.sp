* integrator stand-in
.subckt integrator cki ckib b0 b1 b2 rst vbn vbp vcm ca cb vdd vss

* band current
* Band code 4 is mapped to 51 uA, and each code step scales it by 1.25.
Bband band vss V=51u*pow(1.25, u(V(b0,vss)-V(vdd,vss)/2)+2*u(V(b1,vss)-V(vdd,vss)/2)+4*u(V(b2,vss)-V(vdd,vss)/2)-4)

* steering and reset weights
Bdir dir vss V=max(-1, min(1, V(ckib,cki)/V(vdd,vss)))
Brw rw vss V=max(0, min(1, V(rst,vss)/V(vdd,vss)))

* current steering and mid-level servo
* The servo is a 2 ns leak to vcm. It keeps each ramp pair mirror-symmetric about
* vcm, so a triangle released at vcm mid-ramp starts on its steady orbit.
Bca vss ca I=(1-V(rw,vss))*(V(band,vss)*V(dir,vss)+32u*V(vcm,ca))+V(rw,vss)*10m*V(vcm,ca)
Cca ca vss {64f*cfac}
Bcb vss cb I=(1-V(rw,vss))*(-V(band,vss)*V(dir,vss)+32u*V(vcm,cb))+V(rw,vss)*10m*V(vcm,cb)
Ccb cb vss {64f*cfac}
.ends integrator
