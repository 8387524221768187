Myscoil pulse path, tx_driver to rx_latch, after a SAR trim
* ==============================================================================
* rx_pulse.sp                           SAR trim, then PRBS7 through the coupler
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supply -------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- data, 2 Gb/s, 40 ps edges through 200 ohm ---------------------------------
* Two lead-in bits (1 0) set the latch. PRBS7 (x^7 + x^6 + 1, seed all ones)
* starts at 2 ns and runs 127 bits plus the first five again.
vtin  tin0 0  pwl(0p 0 1000p 0 1040p {vdd} 1500p {vdd} 1540p 0 2000p 0 2040p {vdd}
+ 5500p {vdd} 5540p 0 8500p 0 8540p {vdd} 9000p {vdd} 9040p 0 11500p 0 11540p {vdd}
+ 12500p {vdd} 12540p 0 14500p 0 14540p {vdd} 15000p {vdd} 15040p 0 15500p 0
+ 15540p {vdd} 16000p {vdd} 16040p 0 17500p 0 17540p {vdd} 19500p {vdd} 19540p 0
+ 20500p 0 20540p {vdd} 21000p {vdd} 21040p 0 22500p 0 22540p {vdd} 23000p {vdd}
+ 23040p 0 23500p 0 23540p {vdd} 24500p {vdd} 24540p 0 25500p 0 25540p {vdd}
+ 27000p {vdd} 27040p 0 27500p 0 27540p {vdd} 28000p {vdd} 28040p 0 28500p 0
+ 28540p {vdd} 29000p {vdd} 29040p 0 30000p 0 30040p {vdd} 32500p {vdd} 32540p 0
+ 33000p 0 33040p {vdd} 33500p {vdd} 33540p 0 35500p 0 35540p {vdd} 37000p {vdd}
+ 37040p 0 38500p 0 38540p {vdd} 39000p {vdd} 39040p 0 40000p 0 40040p {vdd}
+ 40500p {vdd} 40540p 0 41500p 0 41540p {vdd} 42500p {vdd} 42540p 0 43000p 0
+ 43040p {vdd} 44000p {vdd} 44040p 0 44500p 0 44540p {vdd} 45000p {vdd} 45040p 0
+ 45500p 0 45540p {vdd} 46500p {vdd} 46540p 0 47000p 0 47040p {vdd} 49000p {vdd}
+ 49040p 0 49500p 0 49540p {vdd} 50500p {vdd} 50540p 0 52000p 0 52040p {vdd}
+ 53000p {vdd} 53040p 0 53500p 0 53540p {vdd} 54000p {vdd} 54040p 0 55000p 0
+ 55040p {vdd} 55500p {vdd} 55540p 0 56000p 0 56040p {vdd} 57500p {vdd} 57540p 0
+ 58000p 0 58040p {vdd} 59500p {vdd} 59540p 0 60500p 0 60540p {vdd} 61500p {vdd}
+ 61540p 0 62500p 0 62540p {vdd} 63000p {vdd} 63040p 0 63500p 0 63540p {vdd}
+ 64000p {vdd} 64040p 0 64500p 0 64540p {vdd} 65000p {vdd} 65040p 0 65500p 0
+ 65540p {vdd})
rtin  tin0 tin 200
vten  ten0 0  0
rten  ten0 ten 200
vthf  thf0 0  0
rthf  thf0 thf 200

* ---- driver and coupler -------------------------------------------------------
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
vrel  rel0 0  0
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
* Trim
* ==============================================================================
* The latch is released and the driver idle. The sign is read at code 0, and
* c4..c0 are then tried in turn, each kept while q still reads the first sign.
* A failed operating point leaves no q vector, so the run stops with an error.

.control
set num_threads=1
setplot const
let vsup = @vdd[dc]
set vsup = $&vsup
alter vrel dc = $vsup
alter vten dc = 0

destroy all
op
let qhigh = v(q) gt 0.5*v(vdd)
set first = $&qhigh
if $first = 1
  alter vsgn dc = $vsup
end

set magnitude = 0
foreach bit 4 3 2 1 0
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
* The run is linearized on the 2 ps grid first, so that the measures and the
* bit samples share one plot. Every transition from bit 4 on is timed from the
* 50 % crossing of tin to the next 50 % crossing of q in the same direction.
* Each measure is preset to -1 because a failed one keeps its old value. A q
* edge that is absent or more than 1 ns late counts as an error. q is then
* read at the middle of each bit, shifted by the mean delay.

alter vrel dc = 0
alter vten dc = $vsup
destroy all
tran 2p 68.8n
linearize v(tin) v(q) v(xfe.sp) v(xfe.sn)
let vin = v(xfe.sp) - v(xfe.sn)
let half = 0.5*@vdd[dc]
set half = $&half
meas tran peak max vin from=3.9n to=68.8n
meas tran trough min vin from=3.9n to=68.8n
let pulse_mv = 1000*peak
if -trough < peak
  let pulse_mv = -1000*trough
end
set pulse_mv = $&pulse_mv

let expected = vector(132)
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
+ 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0
+ 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0
+ 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1
let errors = 0
let rises = 0
let falls = 0
let rise_sum = 0
let fall_sum = 0
let fastest = 1
let slowest = 0
let index = 4
while index < 132
  if expected[index] ne expected[index - 1]
    let start = 2e-9 + index*500e-12 - 100e-12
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
    else
      let errors = errors + 1
    end
  end
  let index = index + 1
end

* ---- bit check on a uniform grid ----------------------------------------------
* Without a timed edge of each direction there is no delay to sample by, so no
* figure is printed.
if rises > 0 & falls > 0
  let rise_delay = rise_sum/rises
  let fall_delay = fall_sum/falls
  let mean_delay = 0.5*(rise_delay + fall_delay)
  let index = 4
  while index < 132
    let sample = floor((2e-9 + index*500e-12 + mean_delay + 250e-12)/2e-12 + 0.5)
    let level = v(q)[sample] gt $half
    let errors = errors + abs(level - expected[index])
    let index = index + 1
  end
  let delay_ps = 1e12*mean_delay
  let rise_delay_ps = 1e12*rise_delay
  let fall_delay_ps = 1e12*fall_delay
  let rise_fall_ps = rise_delay_ps - fall_delay_ps
  let delay_spread_ps = 1e12*(slowest - fastest)
  echo "errors = $&errors"
  echo "delay_ps = $&delay_ps"
  echo "rise_delay_ps = $&rise_delay_ps"
  echo "fall_delay_ps = $&fall_delay_ps"
  echo "rise_fall_ps = $&rise_fall_ps"
  echo "delay_spread_ps = $&delay_spread_ps"
  echo "pulse_mv = $pulse_mv"
else
  echo "pattern check incomplete: $&rises rising and $&falls falling edges timed"
end
.endc

.end
