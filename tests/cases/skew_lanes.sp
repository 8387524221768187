* ==============================================================================
* skew_lanes.sp                 known-answer stand-in for the clock and data lanes
* ==============================================================================

* Both latches read low and high while released, so the trim runs to full
* scale. The test adds dq, ck and ckb with known edge times.

vdd   vdd  0  1.2
vss   vss  0  0
vrel  rel0 0  1.2
rrel  rel0 rel 1k
vqd   qd   0  0
vqc   qc   0  1.2
vdsgn dsgn0 0 0
rdsgn dsgn0 vss 1k
vcsgn csgn0 0 0
rcsgn csgn0 vss 1k
vdc0  dc00 0  0
rdc0  dc00 vss 1k
vdc1  dc10 0  0
rdc1  dc10 vss 1k
vdc2  dc20 0  0
rdc2  dc20 vss 1k
vdc3  dc30 0  0
rdc3  dc30 vss 1k
vdc4  dc40 0  0
rdc4  dc40 vss 1k
vdc5  dc50 0  0
rdc5  dc50 vss 1k
vcc0  cc00 0  0
rcc0  cc00 vss 1k
vcc1  cc10 0  0
rcc1  cc10 vss 1k
vcc2  cc20 0  0
rcc2  cc20 vss 1k
vcc3  cc30 0  0
rcc3  cc30 vss 1k
vcc4  cc40 0  0
rcc4  cc40 vss 1k
vcc5  cc50 0  0
rcc5  cc50 vss 1k
