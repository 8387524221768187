Myscoil pulse path, tx_driver to rx_latch, from calibration into PRBS7
* ==============================================================================
* rx_pulse.sp                     SAR trim, release, then PRBS7 through coupler
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supplies -----------------------------------------------------------------
* The front end and the rest of the chain have their own sources so that the
* receiver's current can be read apart from the driver's.
vdd   vdd   0  {vdd}
vdfe  vddfe 0  {vdd}
vdrx  vddrx 0  {vdd}
vss   vss   0  0

* ---- data, 2 Gb/s, 40 ps edges through 200 ohm ---------------------------------
* Idle low until 5 ns, two lead-in bits (1 0) to set the latch, then PRBS7
* (x^7 + x^6 + 1, seed all ones) from 6 ns for 175 bits, so that bits 9 to 48
* come round again 127 bits later.
vtin  tin0 0  pwl(0p 0 5000p 0 5040p {vdd} 5500p {vdd} 5540p 0 6000p 0 6040p {vdd}
+ 9500p {vdd} 9540p 0 12500p 0 12540p {vdd} 13000p {vdd} 13040p 0 15500p 0
+ 15540p {vdd} 16500p {vdd} 16540p 0 18500p 0 18540p {vdd} 19000p {vdd} 19040p 0
+ 19500p 0 19540p {vdd} 20000p {vdd} 20040p 0 21500p 0 21540p {vdd} 23500p {vdd}
+ 23540p 0 24500p 0 24540p {vdd} 25000p {vdd} 25040p 0 26500p 0 26540p {vdd}
+ 27000p {vdd} 27040p 0 27500p 0 27540p {vdd} 28500p {vdd} 28540p 0 29500p 0
+ 29540p {vdd} 31000p {vdd} 31040p 0 31500p 0 31540p {vdd} 32000p {vdd} 32040p 0
+ 32500p 0 32540p {vdd} 33000p {vdd} 33040p 0 34000p 0 34040p {vdd} 36500p {vdd}
+ 36540p 0 37000p 0 37040p {vdd} 37500p {vdd} 37540p 0 39500p 0 39540p {vdd}
+ 41000p {vdd} 41040p 0 42500p 0 42540p {vdd} 43000p {vdd} 43040p 0 44000p 0
+ 44040p {vdd} 44500p {vdd} 44540p 0 45500p 0 45540p {vdd} 46500p {vdd} 46540p 0
+ 47000p 0 47040p {vdd} 48000p {vdd} 48040p 0 48500p 0 48540p {vdd} 49000p {vdd}
+ 49040p 0 49500p 0 49540p {vdd} 50500p {vdd} 50540p 0 51000p 0 51040p {vdd}
+ 53000p {vdd} 53040p 0 53500p 0 53540p {vdd} 54500p {vdd} 54540p 0 56000p 0
+ 56040p {vdd} 57000p {vdd} 57040p 0 57500p 0 57540p {vdd} 58000p {vdd} 58040p 0
+ 59000p 0 59040p {vdd} 59500p {vdd} 59540p 0 60000p 0 60040p {vdd} 61500p {vdd}
+ 61540p 0 62000p 0 62040p {vdd} 63500p {vdd} 63540p 0 64500p 0 64540p {vdd}
+ 65500p {vdd} 65540p 0 66500p 0 66540p {vdd} 67000p {vdd} 67040p 0 67500p 0
+ 67540p {vdd} 68000p {vdd} 68040p 0 68500p 0 68540p {vdd} 69000p {vdd} 69040p 0
+ 69500p 0 69540p {vdd} 73000p {vdd} 73040p 0 76000p 0 76040p {vdd} 76500p {vdd}
+ 76540p 0 79000p 0 79040p {vdd} 80000p {vdd} 80040p 0 82000p 0 82040p {vdd}
+ 82500p {vdd} 82540p 0 83000p 0 83040p {vdd} 83500p {vdd} 83540p 0 85000p 0
+ 85040p {vdd} 87000p {vdd} 87040p 0 88000p 0 88040p {vdd} 88500p {vdd} 88540p 0
+ 90000p 0 90040p {vdd} 90500p {vdd} 90540p 0 91000p 0 91040p {vdd} 92000p {vdd}
+ 92040p 0 93000p 0 93040p {vdd})
rtin  tin0 tin 200

* ---- calibration state, then release at 1 ns ------------------------------------
* The operating point has the latch released and the driver idle, as during
* calibration. rel falls and the driver starts together at 1 ns. The driver's
* bias needs about 5 ns to reach its full current, so the data starts at 6 ns.
vten  ten0 0  pwl(0 0 1000p 0 1040p {vdd})
rten  ten0 ten 200
vthf  thf0 0  0
rthf  thf0 thf 200
vrel  rel0 0  pwl(0 {vdd} 1000p {vdd} 1040p 0)
rrel  rel0 rel 1k

* ---- driver and coupler -------------------------------------------------------
xtx   tin ten thf tp tn vdd vss tx_driver
xcp   tp tn rp rn ap an vss coupler
rap   ap vss 50
ran   an vss 50

* ---- receiver chain -----------------------------------------------------------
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
* The sign is read at code 0, and c5..c0 (magnitudes 32 to 1, up to 63) are
* then tried in turn, each kept while q still reads the first sign. A failed
* operating point leaves no q vector, so the run stops with an error.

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
* Pattern
* ==============================================================================
* The run is linearized on the 2 ps grid so that measures and bit samples share
* one plot. Every transition is timed from the 50 % crossing of tin to the next
* 50 % crossing of q in the same direction, and each measure is preset to -1
* because a failed one keeps its old value. A q edge that is absent or more
* than 1 ns late counts as an error. q is then read in the middle of each bit,
* shifted by the mean delay.

destroy all
tran 2p 94.4n 0 10p
linearize v(tin) v(q) v(qb) v(xfe.sp) v(xfe.sn) i(vdfe) i(vdrx)
let vin = v(xfe.sp) - v(xfe.sn)
let half = 0.5*@vdd[dc]
set half = $&half
meas tran peak max vin from=5.5n to=94.4n
meas tran trough min vin from=5.5n to=94.4n
let pulse_mv = 1000*peak
if -trough < peak
  let pulse_mv = -1000*trough
end
set pulse_mv = $&pulse_mv

* ---- supply current over the second PRBS period --------------------------------
meas tran ife avg i(vdfe) from=69.5n to=93.5n
meas tran irx avg i(vdrx) from=69.5n to=93.5n
let frontend_ua = -1e6*ife
let chain_ua = -1e6*(ife + irx)

let expected = vector(176)
compose expected values 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0
+ 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
+ 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1
+ 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0
+ 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1
let delays = vector(176)
let errors = 0
let rises = 0
let falls = 0
let rise_sum = 0
let fall_sum = 0
let fastest = 1
let slowest = 0
let index = 1
while index < 176
  let delays[index] = 0
  if expected[index] ne expected[index - 1]
    let start = 5.5e-9 + index*500e-12 - 100e-12
    set start = $&start
    let tdata = -1
    let tq = -1
    if expected[index] = 1
      meas tran tdata when v(tin)=$half rise=1 td=$start
      meas tran tq when v(q)=$half rise=1 td=$start
    else
      meas tran tdata when v(tin)=$half fall=1 td=$start
      meas tran tq when v(q)=$half fall=1 td=$start
    end
    let delay = tq - tdata
    if tdata > 0 & tq > tdata & delay < 1e-9
      let delays[index] = delay
      if index > 63
        if expected[index] = 1
          let rises = rises + 1
          let rise_sum = rise_sum + delay
        else
          let falls = falls + 1
          let fall_sum = fall_sum + delay
        end
        if delay < fastest
          let fastest = delay
        end
        if delay > slowest
          let slowest = delay
        end
      end
    else
      let errors = errors + 1
    end
  end
  let index = index + 1
end

* ---- settling against the same bits one period later ---------------------------
* Bits 9 to 48 have the same seven predecessors 127 bits later, so any
* difference in their delay is left over from the release. The settling time
* runs from the release to the end of the last bit whose delay differs from
* its twin by more than 5 ps, and is the first pair's time when none does.
let settle = 0
let first_pair = 0
let index = 9
while index < 49
  if expected[index] ne expected[index - 1]
    let moment = 5.5e-9 + index*500e-12 - 1e-9
    if first_pair = 0
      let first_pair = moment
    end
    if abs(delays[index] - delays[index + 127]) > 5e-12
      let settle = moment + 500e-12
    end
  end
  let index = index + 1
end
if settle < first_pair
  let settle = first_pair
end

* ---- bit check on a uniform grid ----------------------------------------------
* Without a timed edge of each direction there is no delay to sample by, so no
* figure is printed.
if rises > 0 & falls > 0
  let rise_delay = rise_sum/rises
  let fall_delay = fall_sum/falls
  let mean_delay = 0.5*(rise_delay + fall_delay)
  let index = 1
  while index < 176
    let sample = floor((5.5e-9 + index*500e-12 + mean_delay + 250e-12)/2e-12 + 0.5)
    let level = v(q)[sample] gt $half
    let errors = errors + abs(level - expected[index])
    let index = index + 1
  end
  let delay_ps = 1e12*mean_delay
  let rise_delay_ps = 1e12*rise_delay
  let fall_delay_ps = 1e12*fall_delay
  let rise_fall_ps = rise_delay_ps - fall_delay_ps
  let delay_spread_ps = 1e12*(slowest - fastest)
  let settle_ns = 1e9*settle
  echo "errors = $&errors"
  echo "bits = 175"
  echo "settle_ns = $&settle_ns"
  echo "delay_ps = $&delay_ps"
  echo "rise_delay_ps = $&rise_delay_ps"
  echo "fall_delay_ps = $&fall_delay_ps"
  echo "rise_fall_ps = $&rise_fall_ps"
  echo "delay_spread_ps = $&delay_spread_ps"
  echo "pulse_mv = $pulse_mv"
  echo "frontend_ua = $&frontend_ua"
  echo "chain_ua = $&chain_ua"
else
  echo "pattern check incomplete: $&rises rising and $&falls falling edges timed"
end
.endc

.end
