Myscoil receiver offset, trimmed by SAR and held over temperature
* ==============================================================================
* offset.sp                           raw and trimmed offset, flip thresholds
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supply -------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- idle transmitter, pulse generator and coupler ----------------------------
* The driver stays idle. The generator sits at mid-supply through 100 ohm a
* side and only moves during the flip test, where its steps set the primary
* current with 60 ps edges.
vtin  tin0 0  0
rtin  tin0 tin 200
vten  ten0 0  0
rten  ten0 ten 200
vthf  thf0 0  0
rthf  thf0 thf 200
xtx   tin ten thf tp tn vdd vss tx_driver
vgp   gp0  0  pwl(0 {vdd/2} 1n {vdd/2})
rgp   gp0  tp 100
vgn   gn0  0  pwl(0 {vdd/2} 1n {vdd/2})
rgn   gn0  tn 100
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

.control
set num_threads=1

* Gmin stepping goes straight to the released chain's operating point. The
* direct Newton attempt fails on its gain and doubles the cost of every read.
* The pseudo-transient that follows a failed gmin and source stepping is cut
* to 20 ns, so that an operating point that will not converge fails in
* seconds.
optran 0 1 1 1n 20n 0

setplot const
let vsup = @vdd[dc]
set vsup = $&vsup

* ==============================================================================
* Offset at the amplifier input
* ==============================================================================
* The offset is referred to the amplifier input as the differential voltage
* at the sense nodes (sp - sn) at which the released latch changes its
* decision, found through the DAC's own steps. Two adjacent codes that read q
* low and high bracket it, and the point between them is interpolated on the
* restore output (rs), which stays linear over one step, against the latch's
* trip replica (vm). The replica's own mismatch can put that point outside
* its bracket, and it is then held at the nearer end. The raw offset is that
* point less sp - sn at code 0, and the residual is its distance from sp - sn
* at the code that trim keeps.

* ---- SAR at the corner temperature --------------------------------------------
* Sign read at code 0, magnitude bits 16 to 1, each kept while q still reads
* the first sign. Every read is a fresh operating point with rel high. The
* last kept read is the held code and the last refused read is the code one
* step further out, so both are stored for the walk at this temperature.
set magnitude = 0
set first = 0
set reads = 0
set keptcode = 0
set refusedcode = 99
foreach bit 0 16 8 4 2 1
  if $bit = 0
    let code = 0
  else
    let code = (1 - 2*$first)*($magnitude + $bit)
  end
  if abs(code) > 31
    let code = (1 - 2*$first)*$magnitude
  end
  let mag = abs(code)
  let level = $vsup*(code lt 0)
  alter vsgn dc = $&level
  let level = $vsup*(mag % 2)
  alter vc0 dc = $&level
  let level = $vsup*(floor(mag/2) % 2)
  alter vc1 dc = $&level
  let level = $vsup*(floor(mag/4) % 2)
  alter vc2 dc = $&level
  let level = $vsup*(floor(mag/8) % 2)
  alter vc3 dc = $&level
  let level = $vsup*(floor(mag/16) % 2)
  alter vc4 dc = $&level
  set now = $&code
  destroy all
  op
  let qhigh = v(q) gt 0.5*v(vdd)
  let vin = v(xfe.sp) - v(xfe.sn)
  let restore = v(rs)
  let trip = v(xlt.vm)
  set before = $reads
  let count = $reads + 1 + 0*vin + 0*restore + 0*trip
  set reads = $&count
  if $reads = $before
    echo "offset: operating point failed at code $now"
    quit 1
  end
  if $bit = 0
    set first = $&qhigh
    set vzero = $&vin
  end
  if qhigh = $first
    let kept = abs($now)
    set magnitude = $&kept
    set keptcode = $now
    set keptq = $&qhigh
    set keptvin = $&vin
    set keptrestore = $&restore
    set kepttrip = $&trip
  else
    set refusedcode = $now
    set refusedq = $&qhigh
    set refusedvin = $&vin
    set refusedrestore = $&restore
    set refusedtrip = $&trip
  end
end
let held = (1 - 2*$first)*$magnitude
set held = $&held

* An instance reads its temperature only once an analysis has run.
let tcorner = @rrel[temp]
set tcorner = $&tcorner

* ---- flip point at each temperature, code held --------------------------------
* The corner's own temperature comes first. From the held code the code is
* walked one step at a time until q changes, which brackets the flip point.
* At the corner's temperature a code that the SAR read is taken from its
* store rather than solved again.
set worst = 0
set pass = 0
foreach temperature $tcorner -40 27 125
  let skip = ($pass gt 0)*(abs($temperature - $tcorner) lt 0.5)
  if skip = 0
    option temp=$temperature
    let code = $held
    set start = -1
    set found = 0
    while $found = 0
      let mag = abs(code)
      let level = $vsup*(code lt 0)
      alter vsgn dc = $&level
      let level = $vsup*(mag % 2)
      alter vc0 dc = $&level
      let level = $vsup*(floor(mag/2) % 2)
      alter vc1 dc = $&level
      let level = $vsup*(floor(mag/4) % 2)
      alter vc2 dc = $&level
      let level = $vsup*(floor(mag/8) % 2)
      alter vc3 dc = $&level
      let level = $vsup*(floor(mag/16) % 2)
      alter vc4 dc = $&level
      set now = $&code
      set stored = 0
      if $pass = 0
        if $now = $keptcode
          set stored = 1
        end
        if $now = $refusedcode
          set stored = 2
        end
      end
      if $stored = 0
        destroy all
        op
        let qhigh = v(q) gt 0.5*v(vdd)
        let vin = v(xfe.sp) - v(xfe.sn)
        let restore = v(rs)
        let trip = v(xlt.vm)
        set before = $reads
        let count = $reads + 1 + 0*vin + 0*restore + 0*trip
        set reads = $&count
        if $reads = $before
          echo "offset: operating point failed at code $now and $temperature C"
          quit 1
        end
      end
      if $stored = 1
        let qhigh = $keptq
        let vin = $keptvin
        let restore = $keptrestore
        let trip = $kepttrip
      end
      if $stored = 2
        let qhigh = $refusedq
        let vin = $refusedvin
        let restore = $refusedrestore
        let trip = $refusedtrip
      end
      if $start = -1
        set start = $&qhigh
        set vheld = $&vin
      else
        if qhigh = 1 - $start
          set found = 1
        end
      end
      if $found = 0
        set vlast = $&vin
        set rlast = $&restore
        let code = $now + 1 - 2*$start
        if abs(code) > 31
          echo "offset: flip point outside the trim range at $temperature C"
          quit 1
        end
      end
    end

    * ---- interpolation between the bracketing codes ----------------------------
    if $start = 1
      let vlow = vin
      let rlow = restore
      let vhigh = $vlast
      let rhigh = $rlast
    else
      let vlow = $vlast
      let rlow = $rlast
      let vhigh = vin
      let rhigh = restore
    end
    let fraction = (trip - rlow)/(rhigh - rlow)
    if fraction < 0
      let fraction = 0
    end
    if fraction > 1
      let fraction = 1
    end
    let vflip = vlow + fraction*(vhigh - vlow)
    let residual = 1000*abs($vheld - vflip)
    if $pass = 0
      let raw = 1000*abs($vzero - vflip)
      set raw = $&raw
      let step = 1000*abs(vhigh - vlow)
      set step = $&step
    end
    if residual > $worst
      set worst = $&residual
    end
    echo "residual at $temperature C: $&residual mV"
    let next = $pass + 1
    set pass = $&next
  end
end
option temp=$tcorner

* ---- trim figures -------------------------------------------------------------
echo "code = $held"
echo "reads = $reads"
echo "step_mv = $step"
echo "raw_mv = $raw"
echo "residual_mv = $worst"

* ==============================================================================
* Flip thresholds in run mode
* ==============================================================================
* With rel low, each transient forces the latch low, tries one rising pulse,
* forces it high and tries one falling pulse. The pulse height is set by a
* current step in the primary and bisected for each direction, and the
* figure is the smallest pulse seen to flip the latch (sp - sn, peak less the
* level just before). Slow ramps set up each forcing step, so that only fast
* steps make pulses of any size. The first forcing step comes 3 ns into the
* transient, at the end of its ramp. The latch is read 0.9 ns after each
* pulse, and after the last read the generator holds its level to the end
* of the transient. The held code is set again first, because the walks
* leave the last code read.
let mag = abs($held)
let level = $vsup*($held lt 0)
alter vsgn dc = $&level
let level = $vsup*(mag % 2)
alter vc0 dc = $&level
let level = $vsup*(floor(mag/2) % 2)
alter vc1 dc = $&level
let level = $vsup*(floor(mag/4) % 2)
alter vc2 dc = $&level
let level = $vsup*(floor(mag/8) % 2)
alter vc3 dc = $&level
let level = $vsup*(floor(mag/16) % 2)
alter vc4 dc = $&level
alter vrel dc = 0
set uplow = 0
set uphigh = 1.2
set downlow = 0
set downhigh = 1.2
set upflip = 0
set downflip = 0
set forced = 1
foreach trial 1 2 3 4
  let up = ($uplow + $uphigh)/2
  let down = ($downlow + $downhigh)/2
  let mid = $vsup/2
  let force = 2.4
  let pa = mid + force/2
  let pb = mid + up/2
  let pc = mid - force/2
  let pd = mid - down/2
  let na = mid - force/2
  let nb = mid - up/2
  let nc = mid + force/2
  let nd = mid + down/2

  * Every corner of the generator is a breakpoint, after which the step
  * restarts at a tenth of the one before, so the ramps run straight into
  * the forcing edges with no hold.
  alter @vgp[pwl] = [ 0 $&mid 3n $&pa 3.06n $&mid 6n $&mid 6.06n $&pb 7n $&pb 8.8n $&pc 8.86n $&mid 11.8n $&mid 11.86n $&pd 900n $&pd ]
  alter @vgn[pwl] = [ 0 $&mid 3n $&na 3.06n $&mid 6n $&mid 6.06n $&nb 7n $&nb 8.8n $&nc 8.86n $&mid 11.8n $&mid 11.86n $&nd 900n $&nd ]
  set uptry = $&up
  set downtry = $&down
  set heldp = $&pd
  set heldn = $&nd
  destroy all

  * A transient that follows another one starts from a wrong operating
  * point unless the step that ended the one before was long. With a last
  * step of 500 ps the latch input swung 42 mV within 0.5 ns of a flat start,
  * and with 100 ns it moved 0.04 mV. Without the coupler's mutual
  * inductances it did not move at all, so the cause is most likely their
  * integration coefficient, which ngspice keeps from that last step while
  * it solves the next operating point. Each transient therefore runs on to
  * 1 us. The corner at 900 ns, where the steps have grown past 100 ns,
  * restarts them at 10 ns, so that the last step mostly comes out at 30 ns.
  * No tighter step limit is set, because the truncation-error control keeps
  * steps of about 10 ps through each pulse and the ringing after each
  * forcing step.
  tran 50p 1u 0 1u
  let points = length(time)
  let laststep = time[points - 1] - time[points - 2]
  let vin = v(xfe.sp) - v(xfe.sn)
  let half = 0.5*$vsup
  let qforced = -1
  let qup = -1
  let qhold = -1
  let qdown = -1
  meas tran qforced find v(q) at=5.9n > /dev/null
  meas tran qup find v(q) at=6.95n > /dev/null
  meas tran qhold find v(q) at=11.7n > /dev/null
  meas tran qdown find v(q) at=12.75n > /dev/null
  meas tran baseup find vin at=5.95n > /dev/null
  meas tran peakup max vin from=6n to=6.5n > /dev/null
  meas tran basedown find vin at=11.75n > /dev/null
  meas tran peakdown min vin from=11.8n to=12.3n > /dev/null
  if qforced > half | qhold < half | qforced < -0.5 | qhold < -0.5
    echo "offset: the forcing pulses did not set the latch in trial $trial"
    set forced = 0
  end
  if qup > half
    set uphigh = $uptry
    let height = 1000*(peakup - baseup)
    set upflip = $&height
  else
    set uplow = $uptry
  end
  if qdown < half
    set downhigh = $downtry
    let height = 1000*(basedown - peakdown)
    set downflip = $&height
  else
    set downlow = $downtry
  end

  * ---- hand a clean start to the next trial ----------------------------------
  * The steps can land so that the last one is cut short (8.5 ns after
  * 10, 20, 20.5 and 41 ns on one sample). This trial started clean and
  * stands, but the next one would not, so the generator is held at its
  * last level through flat transients that stop at other times until one
  * ends on a step of 10 ns or more. Three that all end short stop the
  * bench.
  set settle = 0
  while laststep < 10n
    if $settle = 3
      echo "offset: after trial $trial no flat transient ended on a step of 10 ns or more"
      quit 1
    end
    echo "offset: trial $trial ended on a step of $&laststep s, so the generator is held flat"
    alter @vgp[pwl] = [ 0 $heldp 900n $heldp ]
    alter @vgn[pwl] = [ 0 $heldn 900n $heldn ]
    destroy all
    let stop = 1u + ($settle + 1)*50n
    tran 1n $&stop 0 1u
    let points = length(time)
    let laststep = time[points - 1] - time[points - 2]
    let count = $settle + 1
    set settle = $&count
  end
end

* ---- flip figures -------------------------------------------------------------
* A trial whose forcing pulse failed leaves both searches unsound, so no flip
* figure is printed then. The trim figures above stand either way.
if $forced = 1
  if $upflip = 0
    echo "offset: no rising pulse up to 1.2 V at the generator flipped the latch"
  else
    echo "flip_up_mv = $upflip"
  end
  if $downflip = 0
    echo "offset: no falling pulse up to 1.2 V at the generator flipped the latch"
  else
    echo "flip_down_mv = $downflip"
  end
end
.endc

.end
