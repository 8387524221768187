Myscoil receiver front end alone, trim step over all 63 codes
* ==============================================================================
* frontend_trim.sp                       trim step of rx_frontend, 63 codes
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
xfe   inp inn sgn c0 c1 c2 c3 c4 fe vdd vss rx_frontend
cfe   fe  vss 25f                                        $ rx_restore input gates and its feedback gate

* ---- code bits, logic levels through 1 kohm -----------------------------------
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
* The step is referred to the amplifier input as the change of sp - sn from
* one code to the next. Every plot is destroyed before the next operating
* point, so a failed point leaves no value behind and stops the count short
* of 63, and then no figure is printed.

.control
set num_threads=1
set count = 0
foreach code -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  destroy all
  setplot const
  let vsup = @vdd[dc]
  let mag = abs($code)
  let level = vsup*($code lt 0)
  alter vsgn dc = $&level
  let level = vsup*(mag % 2)
  alter vc0 dc = $&level
  let level = vsup*(floor(mag/2) % 2)
  alter vc1 dc = $&level
  let level = vsup*(floor(mag/4) % 2)
  alter vc2 dc = $&level
  let level = vsup*(floor(mag/8) % 2)
  alter vc3 dc = $&level
  let level = vsup*(floor(mag/16) % 2)
  alter vc4 dc = $&level
  op

  let vin = v(xfe.sp) - v(xfe.sn)
  let point = $count + 1 + 0*vin
  set count = $&point
  if $code = -31
    set vlow = $&vin
    set stepmax = 0
    set stepmin = 1
  else
    let step = vin - $prev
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
  let smallest_mv = 1000*$stepmin
  if $stepmin > 0
    echo "range_mv = $&range_mv"
    echo "step_mv = $&step_mv"
    echo "smallest_step_mv = $&smallest_mv"
  else
    echo "frontend trim sweep rejected: not monotonic, smallest step $stepmin V"
  end
else
  echo "frontend trim sweep incomplete: $count of 63 points computed"
end
.endc

.end
