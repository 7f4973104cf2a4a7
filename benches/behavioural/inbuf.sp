* inbuf stand-in
.subckt inbuf in p n vdd vss

* threshold at half supply
* The receivers stay analog so that the integrators see exact 50 % edges.
Bp pi vss V=V(vdd,vss)/2*(1+tanh((V(in,vss)-V(vdd,vss)/2)/10m))
Bn ni vss V=V(vdd,vss)/2*(1-tanh((V(in,vss)-V(vdd,vss)/2)/10m))

* 5 ps output pole
Rp pi p 5k
Cp p vss 1f
Rn ni n 5k
Cn n vss 1f
.ends inbuf
