Myscoil pulse path, tx_driver to rx_latch, after a SAR trim
* ==============================================================================
* rx_pulse.sp                       SAR trim, then 32 bits through the coupler
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supply -------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- data, 2 Gb/s, 40 ps edges through 200 ohm ---------------------------------
* Two lead-in bits (1 0) set the latch before the counted pattern, which starts
* at 2 ns and holds isolated bits and runs of three and seven.
vtin  tin0 0  pwl(0 0 1000p {0*vdd} 1040p {1*vdd} 1500p {1*vdd} 1540p {0*vdd}
+ 2500p {0*vdd} 2540p {1*vdd} 3000p {1*vdd} 3040p {0*vdd} 4000p {0*vdd} 4040p
+ {1*vdd} 5000p {1*vdd} 5040p {0*vdd} 5500p {0*vdd} 5540p {1*vdd} 7000p
+ {1*vdd} 7040p {0*vdd} 8500p {0*vdd} 8540p {1*vdd} 12000p {1*vdd} 12040p
+ {0*vdd} 15500p {0*vdd} 15540p {1*vdd} 16000p {1*vdd} 16040p {0*vdd} 16500p
+ {0*vdd} 16540p {1*vdd} 17000p {1*vdd} 17040p {0*vdd} 17500p {0*vdd} 17540p
+ {1*vdd})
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
* The delay is taken on the first rising and first falling data edge of the
* counted pattern, and q is read at the middle of each bit after that delay.

alter vrel dc = 0
alter vten dc = $vsup
destroy all
tran 2p 18.5n
let vin = v(xfe.sp) - v(xfe.sn)
let half = 0.5*@vdd[dc]
meas tran peak max vin from=1.9n to=18.5n
meas tran trough min vin from=1.9n to=18.5n
meas tran delay_rise trig v(tin) val=$&half rise=1 td=2.4n targ v(q) val=$&half rise=1 td=2.4n
meas tran delay_fall trig v(tin) val=$&half fall=1 td=2.9n targ v(q) val=$&half fall=1 td=2.9n
let pulse_mv = 1000*peak
if -trough < peak
  let pulse_mv = -1000*trough
end
let delay_ps = 0.5e12*(delay_rise + delay_fall)
let delay = 0.5*(delay_rise + delay_fall)
set delay = $&delay
set delay_ps = $&delay_ps
set pulse_mv = $&pulse_mv
set half = $&half

* ---- bit check on a uniform grid ----------------------------------------------
* A delay outside 1 ns means the latch missed the first edges, and a sample
* that can't be computed leaves checked short of 32. Either way no error count
* is printed.
linearize v(q)
let expected = vector(32)
compose expected values 0 1 0 0 1 1 0 1 1 1 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 0 1 0 1
let errors = 0
let checked = 0
if $delay gt 0 & $delay lt 1e-9
  let index = 0
  while index < 32
    let sample = floor((2e-9 + index*500e-12 + $delay + 250e-12)/2e-12 + 0.5)
    let level = v(q)[sample] gt $half
    let errors = errors + abs(level - expected[index])
    let checked = checked + 1 + 0*level
    let index = index + 1
  end
end
if checked = 32
  echo "errors = $&errors"
else
  echo "bit check incomplete, delay $delay s"
end
echo "delay_ps = $delay_ps"
echo "pulse_mv = $pulse_mv"
.endc

.end
