* dcc stand-in
.subckt dcc in cki ckib vdd vss

* copy with 3 ps lag
* The input is already 50 % in the loop deck, so the stand-in only copies it.
Bcopy cp vss V=V(in,vss)
Bcopyb cpb vss V=V(vdd,vss)-V(in,vss)
Rcki cp cki 3k
Ccki cki vss 1f
Rckib cpb ckib 3k
Cckib ckib vss 1f
.ends dcc
