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
xfe   rp rn sgn c0 c1 c2 c3 c4 c5 fe vdd vss rx_frontend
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
vc5   c50  0  0
rc5   c50  c5 1k

* ---- offset search ------------------------------------------------------------
* A differential current into sp and out of sn moves sp - sn with the code
* held. It is zero except in the offset sweeps.
iinj  xfe.sn xfe.sp  dc 0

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
* decision. The SAR finds the code that trim keeps. Every flip point is then
* found by a search of its own, with the code held and sp - sn moved by iinj,
* so that no figure rests on the DAC's steps or on the latch's trip replica.
* The raw offset is the flip point at code 0 less sp - sn there with no
* injection, and the residual is the same at the held code, at each
* temperature.

* ---- SAR at the corner temperature --------------------------------------------
* Sign read at code 0, magnitude bits 32 to 1, each kept while q still reads
* the first sign. Every read is a fresh operating point with rel high. The
* last kept read and the last refused read are one code apart, so they give
* the DAC step at the flip point.
set magnitude = 0
set first = 0
set reads = 0
set keptcode = 0
set refusedcode = 99
foreach bit 0 32 16 8 4 2 1
  if $bit = 0
    let code = 0
  else
    let code = (1 - 2*$first)*($magnitude + $bit)
  end
  if abs(code) > 63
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
  let level = $vsup*(floor(mag/32) % 2)
  alter vc5 dc = $&level
  set now = $&code
  destroy all
  op
  let qhigh = v(q) gt 0.5*v(vdd)
  let vin = v(xfe.sp) - v(xfe.sn)
  set before = $reads
  let count = $reads + 1 + 0*vin
  set reads = $&count
  if $reads = $before
    echo "offset: operating point failed at code $now"
    quit 1
  end
  if $bit = 0
    set first = $&qhigh
  end
  if qhigh = $first
    let kept = abs($now)
    set magnitude = $&kept
    set keptcode = $now
    set keptvin = $&vin
  else
    set refusedcode = $now
    set refusedvin = $&vin
  end
end
let held = (1 - 2*$first)*$magnitude
set held = $&held

* An instance reads its temperature only once an analysis has run.
let tcorner = @rrel[temp]
set tcorner = $&tcorner

* ==============================================================================
* Flip point by injection
* ==============================================================================
* The first search takes code 0 at the corner's temperature, and the others
* the held code at that temperature, then at -40, 27 and 125 C, and last
* code 0 again at -40 and 125 C for the chain's own drift. Each one
* sweeps iinj over 17 points centred on zero, widening from 8 to 32 to 128 uA
* either way until q changes exactly once, and then sweeps the interval that
* brackets the change again, in up to 24 steps, until sp - sn across it is at
* most 0.05 mV. The flip point is the middle of that bracket, within 0.025 mV.
* A flip point beyond 128 uA either way (about 130 mV of sp - sn at tt) is not
* found, and the sample fails without a figure. sp - sn with no injection is
* the middle point of the window that brackets the flip. Every sweep point
* is an operating point solved from its neighbour, at about a twentieth of
* the cost of a fresh one. The raw offset is printed as soon as it is found,
* so that it stands if a later search fails. A search that another one has
* already made (code 0 held, or a temperature equal to the corner's) is
* taken from it.
set resolution = 5e-5
set sweeps = 0
set worst = 0
set round = 0
foreach temperature $tcorner $tcorner -40 27 125 -40 125
  let near = abs($temperature - $tcorner) lt 0.5
  set atcorner = $&near
  set skip = 0
  set reuse = 0
  set stored = 9999
  set now = $held
  if $round = 0
    set now = 0
  end
  if $round = 1
    if $refusedcode = 99
      echo "offset: flip point outside the trim range at $tcorner C"
      quit 1
    end
    if $held = 0
      set reuse = 1
    end
  end
  if $round > 1
    if $atcorner = 1
      set skip = 1
    end
  end
  if $round > 4
    set now = 0
    set skip = 0
    set reuse = 1
    if $atcorner = 1
      set stored = $zerocorner
    else
      if $held = 0
        if $temperature = -40
          set stored = $heldcold
        else
          set stored = $heldhot
        end
      else
        set reuse = 0
      end
    end
  end
  if $skip = 0
    if $reuse = 0
      option temp=$temperature
      let mag = abs($now)
      let level = $vsup*($now lt 0)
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
      let level = $vsup*(floor(mag/32) % 2)
      alter vc5 dc = $&level

      * ---- windows around zero injection ------------------------------------
      set found = 0
      foreach half 8e-6 32e-6 128e-6
        let istep = $half/8
        set istep = $&istep
        destroy all
        dc iinj -$half $half $istep
        let points = 0
        let points = length(v(q))
        if points < 17
          echo "offset: the sweep of iinj to $half A failed at code $now and $temperature C"
          quit 1
        end
        let count = $sweeps + 1
        set sweeps = $&count
        let vin = v(xfe.sp) - v(xfe.sn)
        let upper = v(q) gt 0.5*$vsup
        let change = abs(upper[1,16] - upper[0,15])
        let changes = floor(mean(change)*16 + 0.5)
        if changes > 1
          echo "offset: q changed $&changes times in the sweep to $half A at code $now and $temperature C"
          quit 1
        end
        if changes = 1
          let position = vector(16)
          let index = floor(mean(change*position)*16 + 0.5)
          set index = $&index
          let ilow = -$half + $index*$istep
          set ilow = $&ilow
          let ihigh = $ilow + $istep
          set ihigh = $&ihigh
          let vlow = vin[$index]
          set vlow = $&vlow
          let vhigh = vin[$index + 1]
          set vhigh = $&vhigh
          let vbase = vin[8]
          set vbase = $&vbase
          set found = 1
          break
        end
      end
      if $found = 0
        echo "offset: no flip point within 128 uA of injection either way at code $now and $temperature C"
        quit 1
      end

      * ---- bracket narrowed to the resolution ----------------------------------
      * Each sweep starts one step before the bracket and ends one after, so
      * that a flip point that lands on an end of the bracket still falls
      * between two points of the same sweep. Half a step more at the top
      * keeps the last point if the step is rounded up in its last digit.
      set rounds = 0
      let width = abs($vhigh - $vlow)
      while width > $resolution
        if $rounds = 4
          echo "offset: the bracket at code $now and $temperature C did not close to 0.05 mV"
          quit 1
        end
        let intervals = ceil(width/(0.9*$resolution))
        if intervals > 24
          let intervals = 24
        end
        let intervals = intervals + 2
        set intervals = $&intervals
        let istep = ($ihigh - $ilow)/($intervals - 2)
        set istep = $&istep
        let start = $ilow - $istep
        set start = $&start
        let stop = $ihigh + 1.5*$istep
        set stop = $&stop
        destroy all
        dc iinj $start $stop $istep
        let points = 0
        let points = length(v(q))
        if points < $intervals + 1
          echo "offset: the sweep of iinj from $start A failed at code $now and $temperature C"
          quit 1
        end
        let count = $sweeps + 1
        set sweeps = $&count
        let vin = v(xfe.sp) - v(xfe.sn)
        let upper = v(q) gt 0.5*$vsup
        let change = abs(upper[1,$intervals] - upper[0,$intervals - 1])
        let changes = floor(mean(change)*$intervals + 0.5)
        if changes ne 1
          echo "offset: q changed $&changes times from $start to $stop A at code $now and $temperature C"
          quit 1
        end
        let position = vector($intervals)
        let index = floor(mean(change*position)*$intervals + 0.5)
        set index = $&index
        let ilow = $start + $index*$istep
        let ihigh = ilow + $istep
        set ilow = $&ilow
        set ihigh = $&ihigh
        let vlow = vin[$index]
        set vlow = $&vlow
        let vhigh = vin[$index + 1]
        set vhigh = $&vhigh
        let width = abs($vhigh - $vlow)
        let count = $rounds + 1
        set rounds = $&count
      end
      let vflip = ($vlow + $vhigh)/2
      set vflip = $&vflip
      let offset = 1000*abs($vflip - $vbase)
      set offset = $&offset
      let bracket = 1000*abs($vhigh - $vlow)
      echo "flip point at code $now and $temperature C: $offset mV from sp - sn with no injection, bracket $&bracket mV"
    end

    * ---- raw offset, residual and trim range, drift at code 0 ------------------
    * Away from the corner's temperature the flip point is out of the trim
    * range if it lies past code 63 either way, counted in DAC steps at the
    * corner's temperature. The drift is signed: the flip point at code 0 at
    * 125 C less that at -40 C, each against sp - sn with no injection.
    if $stored = 9999
      let signed = 1000*($vflip - $vbase)
      set signed = $&signed
    else
      set signed = $stored
    end
    if $round = 0
      echo "raw_mv = $offset"
      set zerocorner = $signed
    end
    if $round > 0
      if $round < 5
        let reach = abs($held + ($vflip - $vbase)/(($refusedvin - $keptvin)/($refusedcode - $keptcode)))
        if reach > 63
          echo "offset: flip point outside the trim range at $temperature C, about code $&reach"
          quit 1
        end
        if $offset > $worst
          set worst = $offset
        end
        echo "residual at $temperature C: $offset mV"
        if $temperature = -40
          set heldcold = $signed
        end
        if $temperature = 125
          set heldhot = $signed
        end
      end
    end
    if $round > 4
      echo "code 0 at $temperature C, signed: $signed mV"
      if $temperature = -40
        set zerocold = $signed
      else
        set zerohot = $signed
      end
    end
  end
  let next = $round + 1
  set round = $&next
end
alter iinj dc = 0
option temp=$tcorner

* ---- trim figures -------------------------------------------------------------
let step = 1000*abs($refusedvin - $keptvin)
echo "code = $held"
echo "reads = $reads"
echo "sweeps = $sweeps"
echo "step_mv = $&step"
echo "residual_mv = $worst"
let drift = $zerohot - $zerocold
echo "drift_mv = $&drift"

* ==============================================================================
* Flip thresholds in run mode
* ==============================================================================
* With rel low, each transient forces the latch low, tries one rising pulse,
* forces it high and tries one falling pulse. The pulse height is set by a
* current step in the primary and searched for each direction, and the
* figure is the smallest pulse seen to flip the latch (sp - sn, peak less the
* level just before). Slow ramps set up each forcing step, so that only fast
* steps make pulses of any size. The first forcing step comes 3 ns into the
* transient, at the end of its ramp. The latch is read 0.9 ns after each
* pulse, and after the last read the generator holds its level to the end
* of the transient. The held code is set again first, because the searches
* leave the last code read.
*
* The search covers steps up to 1.8 V at the generator (about 77 mV at
* sp - sn at tt). Trial 1 tries a third of that and trials 2 to 4 bisect the
* bracket left, so the search resolves 0.075 V (about 3.2 mV) below 0.6 V and
* 0.15 V above. Trial 5 runs only where a direction has not flipped yet, and
* tries 1.8 V there, so that a latch that never flips is told from one that
* needs a large pulse. It comes last rather than first because a trial costs
* about a seventh of a sample's CPU time and is wasted on every latch that
* flips below 1.65 V. A direction that does not flip at 1.8 V prints no
* figure and says so. The forcing steps stay at 2.4 V, above every trial,
* so that a failed forcing is told apart from both. flip_resolution_mv is the
* height of the smallest pulse seen to flip less that of the largest seen
* not to, the wider of the two directions.
*
* The trials keep one waveform, because the latch remembers its flips for
* longer than a trial's first 10 ns. On tt sample 25 a falling pulse of 0.6 V
* at 11.8 ns flipped it after a transient that started with the step at
* 3 ns and not after one with an extra forcing step up at 1.5 ns.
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
let level = $vsup*(floor(mag/32) % 2)
alter vc5 dc = $&level
alter vrel dc = 0
set largest = 1.8
set uplow = 0
set uphigh = $largest
set downlow = 0
set downhigh = $largest
set upflip = 0
set downflip = 0
set upmiss = 0
set downmiss = 0
set forced = 1
foreach trial 1 2 3 4 5
  set upshare = 0.5
  set downshare = 0.5
  if $trial = 1
    set upshare = 0.333333333333
    set downshare = 0.333333333333
  end
  if $trial = 5
    if $upflip = 0
      set upshare = 1
    end
    if $downflip = 0
      set downshare = 1
    end
    if $upshare = 0.5
      if $downshare = 0.5
        break
      end
    end
  end
  let up = $uplow + $upshare*($uphigh - $uplow)
  let down = $downlow + $downshare*($downhigh - $downlow)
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
  let baseup = 99
  let peakup = 99
  let basedown = 99
  let peakdown = 99
  meas tran qforced find v(q) at=5.9n > /dev/null
  meas tran qup find v(q) at=6.95n > /dev/null
  meas tran qhold find v(q) at=11.7n > /dev/null
  meas tran qdown find v(q) at=12.75n > /dev/null
  meas tran baseup find vin at=5.95n > /dev/null
  meas tran peakup max vin from=6n to=6.5n > /dev/null
  meas tran basedown find vin at=11.75n > /dev/null
  meas tran peakdown min vin from=11.8n to=12.3n > /dev/null
  if qforced < -0.5 | qup < -0.5 | qhold < -0.5 | qdown < -0.5
    echo "offset: trial $trial gave no reading of q"
    set forced = 0
    break
  end
  if baseup > 9 | peakup > 9 | basedown > 9 | peakdown > 9
    echo "offset: trial $trial gave no reading of the pulse at the sense nodes"
    set forced = 0
    break
  end
  if qforced > half | qhold < half
    echo "offset: the forcing pulses did not set the latch in trial $trial"
    set forced = 0
  end
  let height = 1000*(peakup - baseup)
  if qup > half
    set uphigh = $uptry
    set upflip = $&height
  else
    set uplow = $uptry
    set upmiss = $&height
  end
  let height = 1000*(basedown - peakdown)
  if qdown < half
    set downhigh = $downtry
    set downflip = $&height
  else
    set downlow = $downtry
    set downmiss = $&height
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
  set spread = 0
  if $upflip = 0
    echo "offset: no rising pulse up to $largest V at the generator ($upmiss mV at the sense nodes) flipped the latch"
  else
    echo "flip_up_mv = $upflip"
    let spread = $upflip - $upmiss
    set spread = $&spread
  end
  if $downflip = 0
    echo "offset: no falling pulse up to $largest V at the generator ($downmiss mV at the sense nodes) flipped the latch"
  else
    echo "flip_down_mv = $downflip"
    let spread = $downflip - $downmiss
    if spread > $spread
      set spread = $&spread
    end
  end
  if $spread > 0
    echo "flip_resolution_mv = $spread"
  end
end
.endc

.end
