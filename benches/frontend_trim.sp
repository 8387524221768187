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

* ---- code bits from one swept voltage ------------------------------------------
.include code_sweep.sp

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
