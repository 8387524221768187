* ==============================================================================
* offset_chain.sp                 known-answer stand-in for the receiver chain
* ==============================================================================

* The test sets step, vzero, vflip, drift, trip, tup and tdown. sp - sn is
* vzero plus one step a code, plus a pulse of 43 mV for each volt that the
* generator steps in 60 ps. Each sense node sits behind 500 ohm, so the
* bench's injection moves sp - sn by 1 mV a uA. The released chain reads q
* high above vflip, which moves by drift a degree from 27 C. The trip
* replica (vm) sits trip above the level at which q changes, as a mismatched
* replica would. The held latch flips up on a pulse above tup and down on
* one below -tdown. The pulse is differentiated by a capacitor and a current
* sense, because a behavioural ddt() reads zero in every transient after the
* first.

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
vc5   c50  0  0
rc5   c50  c5 1k
vgp   gp0  0  pwl(0 0.6 1n 0.6)
rgp   gp0  tp 100
vgn   gn0  0  pwl(0 0.6 1n 0.6)
rgn   gn0  tn 100
rtn   tn   vss 1meg
iinj  xfe.sn xfe.sp  dc 0

.subckt stand_frontend sgn c0 c1 c2 c3 c4 c5 tp tn vin pulse
bcode code   0 v = (v(sgn) > 0.6 ? -1 : 1)*((v(c0) > 0.6 ? 1 : 0) + (v(c1) > 0.6 ? 2 : 0)
+ + (v(c2) > 0.6 ? 4 : 0) + (v(c3) > 0.6 ? 8 : 0) + (v(c4) > 0.6 ? 16 : 0)
+ + (v(c5) > 0.6 ? 32 : 0))
bstat static 0 v = {vzero} + {step}*v(code)
edif  diff   0  tp tn 1
cdif  diff   dsense 1p
vdif  dsense 0  0
hpul  pulse  0  vdif 2.58
bsp   spo    0  v = 0.6 + 0.5*(v(static) + v(pulse))
rsp   spo    sp 500
bsn   sno    0  v = 0.6 - 0.5*(v(static) + v(pulse))
rsn   sno    sn 500
evin  vin    0  sp sn 1
.ends stand_frontend

.subckt stand_latch vin pulse rel q
vvm   vm     0  {0.6 + trip}
brs   rs     0  v = max(0, min(1.2, 0.6 + 40*(v(vin) - {vflip} - {drift}*(temper - 27))))
bq    qt     0  v = v(rel) > 0.6 ? (v(rs) > 0.6 ? 1.2 : 0) : (v(q) > 0.6 ? (v(pulse) < -{tdown} ? 0 : 1.2)
+ : (v(pulse) > {tup} ? 1.2 : 0))
rq    qt     q  1k
cq    q      0  10f
.ends stand_latch

xfe   sgn c0 c1 c2 c3 c4 c5 tp tn vin pulse stand_frontend
xlt   vin pulse rel q stand_latch
brsa  rs     0  v = v(xlt.rs)
