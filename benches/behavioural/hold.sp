* hold stand-in
.subckt hold in out frz p0 p1 p2 p3 p4 p5 vbn vdd vss
.model hold_sw sw(vt={-vdd/2} vh=0 ron=1 roff=1e15)

* track while frz is low
Bin hin vss V=V(in,vss)
Strack hin top vss frz hold_sw

* trim plates, normalised to the supply
* The plates move from mid-rail after the switch opens, so each bit moves the
* held level by 2^k x 1.6 mV up or down, and a tracking hold ignores them.
Bp0 q0 vss V=V(p0,vss)/V(vdd,vss)
Bp1 q1 vss V=V(p1,vss)/V(vdd,vss)
Bp2 q2 vss V=V(p2,vss)/V(vdd,vss)
Bp3 q3 vss V=V(p3,vss)/V(vdd,vss)
Bp4 q4 vss V=V(p4,vss)/V(vdd,vss)
Bp5 q5 vss V=V(p5,vss)/V(vdd,vss)
C0 top q0 0.32f
C1 top q1 0.64f
C2 top q2 1.28f
C3 top q3 2.56f
C4 top q4 5.12f
C5 top q5 10.24f
Chold top vss 79.84f

* output buffer
Bout out vss V=V(top,vss)
.ends hold

* hold_trim stand-in
.subckt hold_trim frz slope sgn d0 d1 d2 d3 d4 d5 p0 p1 p2 p3 p4 p5 vdd vss

* freeze weight and direction
* The weight rises only on the upper half of the frz edge, after the hold has opened.
Bfw fw vss V=max(0, min(1, 2*V(frz,vss)/V(vdd,vss)-1))
Bsl sl vss V=max(0, min(1, V(slope,vss)/V(vdd,vss)))
Bsg sg vss V=max(0, min(1, V(sgn,vss)/V(vdd,vss)))
Bdir dir vss V=2*(V(sl,vss)*(1-V(sg,vss))+V(sg,vss)*(1-V(sl,vss)))-1

* plates, mid-rail until the freeze
Bp0 p0 vss V=V(vdd,vss)/2*(1+V(fw,vss)*V(dir,vss)*max(0, min(1, V(d0,vss)/V(vdd,vss))))
Bp1 p1 vss V=V(vdd,vss)/2*(1+V(fw,vss)*V(dir,vss)*max(0, min(1, V(d1,vss)/V(vdd,vss))))
Bp2 p2 vss V=V(vdd,vss)/2*(1+V(fw,vss)*V(dir,vss)*max(0, min(1, V(d2,vss)/V(vdd,vss))))
Bp3 p3 vss V=V(vdd,vss)/2*(1+V(fw,vss)*V(dir,vss)*max(0, min(1, V(d3,vss)/V(vdd,vss))))
Bp4 p4 vss V=V(vdd,vss)/2*(1+V(fw,vss)*V(dir,vss)*max(0, min(1, V(d4,vss)/V(vdd,vss))))
Bp5 p5 vss V=V(vdd,vss)/2*(1+V(fw,vss)*V(dir,vss)*max(0, min(1, V(d5,vss)/V(vdd,vss))))
.ends hold_trim
