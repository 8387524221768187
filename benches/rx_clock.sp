Myscoil clock receiver, 1 GHz pattern from calibration into run
* ==============================================================================
* rx_clock.sp                       clock-lane settling, duty error and delay
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supplies -----------------------------------------------------------------
vdd   vdd   0  {vdd}
vdfe  vddfe 0  {vdd}
vdrx  vddrx 0  {vdd}
vss   vss   0  0

* ---- 1 GHz phase, 40 ps edges through 200 ohm, into the clock lane's mux -------
vck   ck0  0  pulse(0 {vdd} 500p 40p 40p 460p 1000p)
rck   ck0  ckin 200
xbuf  ckin ckq vdd vss clkbuf
xmux  vss vdd ckq txc vdd vss mux2
cwt   txc  vss 4f                                        $ 20 um of Metal2, mux to predriver

* ---- calibration state, then release at 1 ns ------------------------------------
vten  ten0 0  pwl(0 0 1000p 0 1040p {vdd})
rten  ten0 ten 200
vthf  thf0 0  0
rthf  thf0 thf 200
vrel  rel0 0  pwl(0 {vdd} 1000p {vdd} 1040p 0)
rrel  rel0 rel 1k

* ---- driver and coupler -------------------------------------------------------
xtx   txc ten thf tp tn vdd vss tx_driver
xcp   tp tn rp rn ap an vss coupler
rap   ap vss 50
ran   an vss 50

* ---- clock receiver -----------------------------------------------------------
* Each latch output drives a replica, which carries the input load of one half
* of clktree.
xfe   rp rn sgn c0 c1 c2 c3 c4 c5 fe vddfe vss rx_frontend
xrs   fe rs vddrx vss rx_restore
xlt   rs rel q qb vddrx vss rx_latch
xrq   q  qr  vddrx vss replica
xrqb  qb qbr vddrx vss replica
csq   q  vss 3f                                          $ synchroniser flop input and 20 um of wire

* ---- code bits, logic levels through 1 kohm -------------------------------------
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

* ==============================================================================
* Trim
* ==============================================================================

.control
set num_threads=1

* The secondary spiral has no DC path of its own between its coupling
* capacitors, so its level at the transient's operating point would follow
* the trim reads before it. 1 Tohm from every node gives it one.
option rshunt=1e12

setplot const
let vsup = @vdd[dc]
set vsup = $&vsup

destroy all
op
let qhigh = v(q) gt 0.5*v(vdd)
set first = $&qhigh
if $first = 1
  alter vsgn dc = $vsup
end

set magnitude = 0
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = $vsup
  destroy all
  op
  let qhigh = v(q) gt 0.5*v(vdd)
  if $&qhigh = $first
    let magnitude = $magnitude + 2^$bit
    set magnitude = $&magnitude
  else
    alter vc$bit dc = 0
  end
end
let code = $magnitude*(1 - 2*$first) + 0
echo "code = $&code"

* ==============================================================================
* Clock pattern
* ==============================================================================
* Each edge of txc from 5.5 ns on, once the driver has its full current, is
* timed to the next crossing of q in the same direction and of qb in the
* other, both searched from the txc edge. Measures are preset to -1 because a
* failed one keeps its old value, and an edge of q that is absent or more than
* 1 ns late is counted as missed.
*
* Figures are averaged over the last 10 ns. The duty error is the time q
* spends high against 500 ps. The pair error is the spacing from a rising q to
* the next rising qb against 500 ps, as ck and ckb will see it. The input duty
* error is that of txc, to which the receiver adds its own. The settling time
* runs from the release to the end of the last half period whose q delay lies
* more than 5 ps from its average.

destroy all
tran 2p 46n 0 10p
let half = 0.5*@vdd[dc]
set half = $&half
meas tran ife avg i(vdfe) from=35.5n to=45.5n
meas tran irx avg i(vdrx) from=35.5n to=45.5n
let frontend_ua = -1e6*ife
let chain_ua = -1e6*(ife + irx)

let count = 80
let delays = vector(80)
let intimes = vector(80)
let qtimes = vector(80)
let qbtimes = vector(80)
let missed = 0
let index = 0
while index < count
  let edge = 5.5e-9 + index*500e-12 - 50e-12
  set edge = $&edge
  let tin = -1
  let tq = -1
  let tqb = -1
  if index % 2 = 0
    meas tran tin when v(txc)=$half rise=1 td=$edge
    set from = $&tin
    meas tran tq when v(q)=$half rise=1 td=$from
    meas tran tqb when v(qb)=$half fall=1 td=$from
  else
    meas tran tin when v(txc)=$half fall=1 td=$edge
    set from = $&tin
    meas tran tq when v(q)=$half fall=1 td=$from
    meas tran tqb when v(qb)=$half rise=1 td=$from
  end
  let delay = tq - tin
  if tin > 0 & tq > tin & delay < 1e-9 & tqb > 0
    let delays[index] = delay
    let intimes[index] = tin
    let qtimes[index] = tq
    let qbtimes[index] = tqb
  else
    let missed = missed + 1
    let delays[index] = 1
  end
  let index = index + 1
end

* ---- averages over the last 10 ns ----------------------------------------------
let rise_sum = 0
let fall_sum = 0
let high_sum = 0
let pair_sum = 0
let input_sum = 0
let skew_rise = 0
let skew_fall = 0
let index = 60
while index < count
  if index % 2 = 0
    let rise_sum = rise_sum + delays[index]
    let skew_rise = skew_rise + qbtimes[index] - qtimes[index]
  else
    let fall_sum = fall_sum + delays[index]
    let skew_fall = skew_fall + qbtimes[index] - qtimes[index]
    let high_sum = high_sum + qtimes[index] - qtimes[index - 1]
    let pair_sum = pair_sum + qbtimes[index] - qtimes[index - 1]
    let input_sum = input_sum + intimes[index] - intimes[index - 1]
  end
  let index = index + 1
end
let rise_delay = rise_sum/10
let fall_delay = fall_sum/10

* ---- settling -----------------------------------------------------------------
let settle = 5.5e-9 - 1e-9
let index = 0
while index < count
  let final = rise_delay
  if index % 2 = 1
    let final = fall_delay
  end
  if abs(delays[index] - final) > 5e-12
    let settle = 5.5e-9 + (index + 1)*500e-12 - 1e-9
  end
  let index = index + 1
end

if missed = 0
  let rise_delay_ps = 1e12*rise_delay
  let fall_delay_ps = 1e12*fall_delay
  let duty_error_ps = 1e12*high_sum/10 - 500
  let pair_error_ps = 1e12*pair_sum/10 - 500
  let input_duty_error_ps = 1e12*input_sum/10 - 500
  let qb_skew_rise_ps = 1e12*skew_rise/10
  let qb_skew_fall_ps = 1e12*skew_fall/10
  let settle_ns = 1e9*settle
  echo "missed_edges = 0"
  echo "settle_ns = $&settle_ns"
  echo "duty_error_ps = $&duty_error_ps"
  echo "pair_error_ps = $&pair_error_ps"
  echo "input_duty_error_ps = $&input_duty_error_ps"
  echo "rise_delay_ps = $&rise_delay_ps"
  echo "fall_delay_ps = $&fall_delay_ps"
  echo "qb_skew_rise_ps = $&qb_skew_rise_ps"
  echo "qb_skew_fall_ps = $&qb_skew_fall_ps"
  echo "frontend_ua = $&frontend_ua"
  echo "chain_ua = $&chain_ua"
else
  echo "clock pattern check failed: $&missed of 80 edges of q missed"
end
.endc

.end
