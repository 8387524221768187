Myscoil trim sweep over all 127 codes, latch released
* ==============================================================================
* trim.sp                       trim range and step, 127 codes, over temperature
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
xfe   rp rn sgn c0 c1 c2 c3 c4 c5 fe vdd vss rx_frontend
xrs   fe rs vdd vss rx_restore
xlt   rs rel q qb vdd vss rx_latch
xrq   q  qr  vdd vss replica
xrqb  qb qbr vdd vss replica
csq   q  vss 3f                                          $ synchroniser flop input and 20 um of wire

* ---- latch release --------------------------------------------------------------
vrel  rel0 0  {vdd}
rrel  rel0 rel 1k

* ---- code bits from one swept voltage ------------------------------------------
* The code is the swept voltage of vcode. Steps of a whole code took a fresh
* operating point at some codes, and some of those failed (at -40 C) or came
* from the simulator's pseudo-transient, off by up to 2.3 mV.
.include code_sweep.sp

* ==============================================================================
* Sweep
* ==============================================================================
* All 127 codes at the corner's temperature give the range and the largest
* step, and q must change exactly once over them. The codes that a trim
* holds (magnitude up to 24) are then swept again at -40 and 125 C, and the
* mean step over them is printed at each temperature. Each temperature takes
* two sweeps out from code 0, whose first points are fresh operating points
* and must agree. A sweep that stops short leaves fewer points than codes,
* and then no figure of that temperature is printed. A far temperature equal
* to the corner's takes the corner's sweeps.

.control
set num_threads=1
setplot const
let vsup = @vdd[dc]
set vsup = $&vsup
let vdown = vector(64)
let vup = vector(64)
let qdown = vector(64)
let qup = vector(64)
set tcorner = 999
set corner = 0
set cold = 0
set hot = 0

* 999 stands for the corner's own temperature, read after its first sweep.
foreach temperature 999 -40 125
  set limit = 24
  set same = 0
  if $temperature = 999
    set limit = 63
  else
    let near = abs($temperature - $tcorner) lt 0.5
    set same = $&near
    if $same = 1
      if $temperature = -40
        set cold = $corner
      else
        set hot = $corner
      end
    end
  end

  * ---- two sweeps out from code 0, whole codes kept ----------------------------
  set swept = 0
  if $temperature = 999
    set swept = 1
  else
    if $corner ne 0
      if $same = 0
        set swept = 1
        option temp=$temperature
      end
    end
  end
  if $swept = 1
    foreach side -1 1
      let stop = $side*$limit
      let increment = $side*0.25
      let expected = 4*$limit + 1
      destroy all
      dc vcode 0 $&stop $&increment
      set sweep = $curplot
      let points = 0
      let points = length(v(q))
      if points = expected
        let vin = v(xfe.sp) - v(xfe.sn)
        let upper = v(q) gt 0.5*$vsup
        setplot const
        let index = 0
        while index le $limit
          if $side = -1
            let vdown[index] = {$sweep}.vin[4*index]
            let qdown[index] = {$sweep}.upper[4*index]
          else
            let vup[index] = {$sweep}.vin[4*index]
            let qup[index] = {$sweep}.upper[4*index]
          end
          let index = index + 1
        end
      else
        echo "trim sweep at $temperature C incomplete: $&points of $&expected points computed"
        set swept = 0
        break
      end
    end
  end

  * ---- figures of the temperature --------------------------------------------
  if $swept = 1
    setplot const
    let last = $limit
    let risesup = vup[1,last] - vup[0,last - 1]
    let risesdown = vdown[0,last - 1] - vdown[1,last]
    let smallest = vecmin(risesup)
    if vecmin(risesdown) < smallest
      let smallest = vecmin(risesdown)
    end
    let largest = vecmax(risesup)
    if vecmax(risesdown) > largest
      let largest = vecmax(risesdown)
    end
    let split = abs(vup[0] - vdown[0])
    let mean_mv = 1000*(vup[24] - vdown[24])/48
    if $temperature = 999
      let flips = floor(mean(abs(qup[1,last] - qup[0,last - 1]))*last + 0.5)
      let flips = flips + floor(mean(abs(qdown[1,last] - qdown[0,last - 1]))*last + 0.5)
      let up = vup[last] - vup[0]
      let down = vdown[0] - vdown[last]
      let range_mv = 1000*up
      if down < up
        let range_mv = 1000*down
      end
      let step_mv = 1000*largest
      let qlow = qdown[last]
      let qhigh = qup[last]
      if flips = 1 & qhigh = 1 & qlow = 0 & smallest > 0 & split < 1e-5
        echo "range_mv = $&range_mv"
        echo "step_mv = $&step_mv"
        echo "step_mean_mv = $&mean_mv"
        set corner = $&mean_mv
      else
        echo "trim sweep rejected: q changed $&flips times, smallest step $&smallest V, code 0 apart by $&split V"
      end
      let tnow = @rrel[temp]
      set tcorner = $&tnow
    else
      if smallest > 0 & split < 1e-5
        if $temperature = -40
          set cold = $&mean_mv
        else
          set hot = $&mean_mv
        end
      else
        echo "trim sweep at $temperature C rejected: smallest step $&smallest V, code 0 apart by $&split V"
      end
    end
  end
end

* ---- step over temperature ------------------------------------------------------
option temp=$tcorner
if $cold ne 0
  if $hot ne 0
    let change = 100*abs($hot/$cold - 1)
    echo "step_cold_mv = $cold"
    echo "step_hot_mv = $hot"
    echo "step_change_pct = $&change"
  end
end
.endc

.end
