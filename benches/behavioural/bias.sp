* bias stand-in
.subckt bias vbn vbp vcm vwl vwh vdd vss

* reference levels
Bvbn vbn vss V=0.3
Bvbp vbp vss V=V(vdd,vss)-0.3
Bvcm vcm vss V=V(vdd,vss)/2
Bvwh vwh vss V=V(vdd,vss)/2+0.125
Bvwl vwl vss V=V(vdd,vss)/2-0.08
.ends bias
