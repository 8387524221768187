Myscoil receiver front end alone, trim step over all 127 codes
* ==============================================================================
* frontend_trim.sp                           trim step of rx_frontend, 127 codes
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supply -------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- secondary winding at DC --------------------------------------------------
rwd   inp  inn 9.4                                       $ winding and skin ladder at DC
rws   inn  vss 14.4k                                     $ substrate shunt of the RX die

* ---- front end and its load ---------------------------------------------------
xfe   inp inn sgn c0 c1 c2 c3 c4 c5 fe vdd vss rx_frontend
cfe   fe  vss 25f                                        $ rx_restore input gates and its feedback gate

* ---- code bits, logic levels through 1 kohm -----------------------------------
* The code is a swept voltage, with bits as in the trim bench: each holds its
* level within 0.3 of every whole code and ramps between them, so that a
* sweep in quarter codes is solved from its neighbour at every point.
vcode code  0  0
bmag  mag   0  v = abs(v(code))
bfl   whole 0  v = floor(v(mag) + 0.3)
bramp ramp  0  v = min(max((v(mag) - v(whole) - 0.3)/0.4, 0), 1)
bsgn  sgn0  0  v = {vdd}*min(max((-v(code) - 0.3)/0.4, 0), 1)
rsgn  sgn0  sgn 1k
bc0   c00   0  v = {vdd}*((1 - v(ramp))*(floor(v(whole) + 0.5) - 2*floor((v(whole) + 0.5)/2)) + v(ramp)*(floor(v(whole) + 1.5) - 2*floor((v(whole) + 1.5)/2)))
rc0   c00   c0 1k
bc1   c10   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/2) - 2*floor((v(whole) + 0.5)/4)) + v(ramp)*(floor((v(whole) + 1.5)/2) - 2*floor((v(whole) + 1.5)/4)))
rc1   c10   c1 1k
bc2   c20   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/4) - 2*floor((v(whole) + 0.5)/8)) + v(ramp)*(floor((v(whole) + 1.5)/4) - 2*floor((v(whole) + 1.5)/8)))
rc2   c20   c2 1k
bc3   c30   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/8) - 2*floor((v(whole) + 0.5)/16)) + v(ramp)*(floor((v(whole) + 1.5)/8) - 2*floor((v(whole) + 1.5)/16)))
rc3   c30   c3 1k
bc4   c40   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/16) - 2*floor((v(whole) + 0.5)/32)) + v(ramp)*(floor((v(whole) + 1.5)/16) - 2*floor((v(whole) + 1.5)/32)))
rc4   c40   c4 1k
bc5   c50   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/32) - 2*floor((v(whole) + 0.5)/64)) + v(ramp)*(floor((v(whole) + 1.5)/32) - 2*floor((v(whole) + 1.5)/64)))
rc5   c50   c5 1k

* ==============================================================================
* Sweep
* ==============================================================================
* The step is referred to the amplifier input as the change of sp - sn from
* one code to the next. Two sweeps run out from code 0, whose first points
* are fresh operating points and must agree. A sweep that stops short leaves
* fewer points than codes, and then no figure is printed.

.control
set num_threads=1
setplot const
let vdown = vector(64)
let vup = vector(64)
set swept = 1
foreach side -1 1
  let stop = 63*$side
  let increment = 0.25*$side
  destroy all
  dc vcode 0 $&stop $&increment
  set sweep = $curplot
  let points = 0
  let points = length(v(xfe.sp))
  if points = 253
    let vin = v(xfe.sp) - v(xfe.sn)
    setplot const
    let index = 0
    while index le 63
      if $side = -1
        let vdown[index] = {$sweep}.vin[4*index]
      else
        let vup[index] = {$sweep}.vin[4*index]
      end
      let index = index + 1
    end
  else
    echo "frontend trim sweep incomplete: $&points of 253 points computed"
    set swept = 0
    break
  end
end

* ---- figures ------------------------------------------------------------------
if $swept = 1
  setplot const
  let risesup = vup[1,63] - vup[0,62]
  let risesdown = vdown[0,62] - vdown[1,63]
  let smallest = vecmin(risesup)
  if vecmin(risesdown) < smallest
    let smallest = vecmin(risesdown)
  end
  let largest = vecmax(risesup)
  if vecmax(risesdown) > largest
    let largest = vecmax(risesdown)
  end
  let split = abs(vup[0] - vdown[0])
  let up = vup[63] - vup[0]
  let down = vdown[0] - vdown[63]
  let range_mv = 1000*up
  if down < up
    let range_mv = 1000*down
  end
  let step_mv = 1000*largest
  let smallest_mv = 1000*smallest
  if smallest > 0 & split < 1e-5
    echo "range_mv = $&range_mv"
    echo "step_mv = $&step_mv"
    echo "smallest_step_mv = $&smallest_mv"
  else
    echo "frontend trim sweep rejected: smallest step $&smallest V, code 0 apart by $&split V"
  end
end
.endc

.end
