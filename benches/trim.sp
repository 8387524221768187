Myscoil trim sweep over all 63 codes, latch released
* ==============================================================================
* trim.sp                                   trim range and step, 63 codes
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supply -------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- idle transmitter and coupler ---------------------------------------------
vtin  tin0 0  0
rtin  tin0 tin 200
vten  ten0 0  0
rten  ten0 ten 200
vthf  thf0 0  0
rthf  thf0 thf 200
xtx   tin ten thf tp tn vdd vss tx_driver
xcp   tp tn rp rn ap an vss coupler
rap   ap vss 50
ran   an vss 50

* ---- receiver chain -----------------------------------------------------------
xfe   rp rn sgn c0 c1 c2 c3 c4 fe vdd vss rx_frontend
xrs   fe rs vdd vss rx_restore
xlt   rs rel q qb vdd vss rx_latch
xrq   q  qr  vdd vss replica
xrqb  qb qbr vdd vss replica
csq   q  vss 3f                                          $ synchroniser flop input and 20 um of wire

* ---- latch release and code bits, logic levels through 1 kohm -----------------
vrel  rel0 0  {vdd}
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

* ==============================================================================
* Sweep
* ==============================================================================
* Each code gets its own operating point, and every plot is destroyed first so
* that a failed point leaves no value behind. The point count only advances
* through a vector of the new operating point, so a failed point stops the
* count short of 63 and no figure is printed.

.control
set num_threads=1
set count = 0
foreach code -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  destroy all
  setplot const
  let vsup = @vdd[dc]
  let mag = abs($code)
  let bit0 = vsup*(mag % 2)
  let bit1 = vsup*(floor(mag/2) % 2)
  let bit2 = vsup*(floor(mag/4) % 2)
  let bit3 = vsup*(floor(mag/8) % 2)
  let bit4 = vsup*(floor(mag/16) % 2)
  if $code < 0
    alter vsgn dc = $&vsup
  else
    alter vsgn dc = 0
  end
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  alter vc4 dc = $&bit4
  op

  let vin = v(xfe.sp) - v(xfe.sn)
  let qhigh = v(q) gt 0.5*v(vdd)
  let point = $count + 1 + 0*vin
  set count = $&point
  if $code = -31
    set vlow = $&vin
    set qlow = $&qhigh
    set flips = 0
    set stepmax = 0
    set stepmin = 1
  else
    let step = vin - $prev
    let flip = $flips + abs(qhigh - $qprev)
    set flips = $&flip
    if step > $stepmax
      set stepmax = $&step
    end
    if step < $stepmin
      set stepmin = $&step
    end
  end
  if $code = 0
    set vzero = $&vin
  end
  set prev = $&vin
  set qprev = $&qhigh
end

* ---- figures ------------------------------------------------------------------
if $count = 63
  let up = $prev - $vzero
  let down = $vzero - $vlow
  let range_mv = 1000*up
  if down < up
    let range_mv = 1000*down
  end
  let step_mv = 1000*$stepmax
  if $flips = 1 & $qprev = 1 & $qlow = 0 & $stepmin > 0
    echo "range_mv = $&range_mv"
    echo "step_mv = $&step_mv"
  else
    echo "trim sweep rejected: q changed $flips times, smallest step $stepmin V"
  end
else
  echo "trim sweep incomplete: $count of 63 points computed"
end
.endc

.end
