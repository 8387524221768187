* ==============================================================================
* offset_chain.sp                 known-answer stand-in for the receiver chain
* ==============================================================================

* The test sets step, vzero, vflip, drift, tup and tdown. sp - sn is vzero
* plus one step a code, plus a pulse of 43 mV for each volt that the
* generator steps in 60 ps. The released chain reads q high above vflip,
* which moves by drift a degree from 27 C. The held latch flips up on a pulse
* above tup and down on one below -tdown. The pulse is differentiated by a
* capacitor and a current sense, because a behavioural ddt() reads zero in
* every transient after the first.

vdd   vdd  0  1.2
vss   vss  0  0
vrel  rel0 0  1.2
rrel  rel0 rel 1k
vsgn  sgn0 0  0
rsgn  sgn0 sgn 1k
vc0   c00  0  0
rc0   c00  c0 1k
vc1   c10  0  0
rc1   c10  c1 1k
vc2   c20  0  0
rc2   c20  c2 1k
vc3   c30  0  0
rc3   c30  c3 1k
vc4   c40  0  0
rc4   c40  c4 1k
vgp   gp0  0  pwl(0 0.6 1n 0.6)
rgp   gp0  tp 100
vgn   gn0  0  pwl(0 0.6 1n 0.6)
rgn   gn0  tn 100
rtn   tn   vss 1meg

.subckt stand_frontend sgn c0 c1 c2 c3 c4 tp tn static pulse
bcode code   0 v = (v(sgn) > 0.6 ? -1 : 1)*((v(c0) > 0.6 ? 1 : 0) + (v(c1) > 0.6 ? 2 : 0)
+ + (v(c2) > 0.6 ? 4 : 0) + (v(c3) > 0.6 ? 8 : 0) + (v(c4) > 0.6 ? 16 : 0))
bstat static 0 v = {vzero} + {step}*v(code)
edif  diff   0  tp tn 1
cdif  diff   dsense 1p
vdif  dsense 0  0
hpul  pulse  0  vdif 2.58
bsp   sp     0 v = 0.6 + 0.5*(v(static) + v(pulse))
bsn   sn     0 v = 0.6 - 0.5*(v(static) + v(pulse))
.ends stand_frontend

.subckt stand_latch static pulse rel q
vvm   vm     0  0.6
brs   rs     0  v = max(0, min(1.2, 0.6 + 40*(v(static) - {vflip} - {drift}*(temper - 27))))
bq    qt     0  v = v(rel) > 0.6 ? (v(rs) > 0.6 ? 1.2 : 0) : (v(q) > 0.6 ? (v(pulse) < -{tdown} ? 0 : 1.2)
+ : (v(pulse) > {tup} ? 1.2 : 0))
rq    qt     q  1k
cq    q      0  10f
.ends stand_latch

xfe   sgn c0 c1 c2 c3 c4 tp tn static pulse stand_frontend
xlt   static pulse rel q stand_latch
brsa  rs     0  v = v(xlt.rs)
