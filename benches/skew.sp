Myscoil clock-to-data delay at the retiming flops
* ==============================================================================
* skew.sp                        clock-to-data delay, data and clock lanes
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ---- supply -------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

* ---- data, 2 Gb/s, 40 ps edges through 200 ohm ---------------------------------
* PRBS7 (x^7 + x^6 + 1, seed all ones), bits 0 to 51, bit k from k x 500 ps.
* Every edge of data and clock is a tanh with the mid-level crossing and the
* 10-90 % time (32 ps) of a 40 ps ramp. The corners of PWL and pulse sources
* are breakpoints, which cost a third of the transient's time points.
.param kedge = {2*atanh(0.8)/32p}
btd   tdi0 0  v = {vdd} + {vdd/2}*(
+ - tanh({kedge}*(time-3.52e-9)) + tanh({kedge}*(time-6.52e-9)) - tanh({kedge}*(time-7.02e-9))
+ + tanh({kedge}*(time-9.52e-9)) - tanh({kedge}*(time-10.52e-9)) + tanh({kedge}*(time-12.52e-9))
+ - tanh({kedge}*(time-13.02e-9)) + tanh({kedge}*(time-13.52e-9)) - tanh({kedge}*(time-14.02e-9))
+ + tanh({kedge}*(time-15.52e-9)) - tanh({kedge}*(time-17.52e-9)) + tanh({kedge}*(time-18.52e-9))
+ - tanh({kedge}*(time-19.02e-9)) + tanh({kedge}*(time-20.52e-9)) - tanh({kedge}*(time-21.02e-9))
+ + tanh({kedge}*(time-21.52e-9)) - tanh({kedge}*(time-22.52e-9)) + tanh({kedge}*(time-23.52e-9))
+ - tanh({kedge}*(time-25.02e-9)) + tanh({kedge}*(time-25.52e-9)))
rtd   tdi0 tdi 200

* ---- forwarded clock, 1 GHz, launched a quarter period after the data -------
* Low until 20 ps, then rising through mid-supply at 270 ps and falling at 770 ps.
btc   tci0 0  v = time < 20e-12 ? 0 : {vdd/2}*(1 + tanh({kedge*1n/(2*pi)}*sin(2*pi*1e9*(time-270e-12))))
rtc   tci0 tci 200

* ---- driver enable and drive mode ---------------------------------------------
vten  ten0 0  {vdd}
rten  ten0 ten 200
vthf  thf0 0  0
rthf  thf0 thf 200

* ---- TX die and channel -------------------------------------------------------
xtxd  tdi ten thf tpd tnd vdd vss tx_driver
xtxc  tci ten thf tpc tnc vdd vss tx_driver
xcpd  tpd tnd rpd rnd apd and vss coupler
xcpc  tpc tnc rpc rnc apc anc vss coupler
rapd  apd vss 50
rand  and vss 50
rapc  apc vss 50
ranc  anc vss 50

* ---- RX die, data lane --------------------------------------------------------
xfed  rpd rnd sgnd c0d c1d c2d c3d c4d c5d fed vdd vss rx_frontend
xrsd  fed rsd vdd vss rx_restore
xltd  rsd rel qd qbd vdd vss rx_latch
xrpq  qd  dq  vdd vss replica
xrpb  qbd dqb vdd vss replica
xfle  dq dqb ck  de vdd vss rflop
xflo  dq dqb ckb do vdd vss rflop

* ---- RX die, clock lane -------------------------------------------------------
xfec  rpc rnc sgnc c0c c1c c2c c3c c4c c5c fec vdd vss rx_frontend
xrsc  fec rsc vdd vss rx_restore
xltc  rsc rel qc qbc vdd vss rx_latch
xtree qc qbc clken ck ckb vdd vss clktree

* ---- des8 and rx_div clock pins -----------------------------------------------
* Only their input inverters load ck and ckb, so those stand in for both blocks.
xmpd1 dck  ck   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd1 dck  ck   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd2 dckb ckb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd2 dckb ckb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpv1 vck  ck   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnv1 vck  ck   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpv2 vckb ckb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnv2 vckb ckb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cdck  dck  vss 10f                                       $ des8 clock buffer and its 25 um of wire
cdckb dckb vss 5f                                        $ des8 clock buffer on ckb
cvck  vck  vss 4f                                        $ rx_div clock gates
cvckb vckb vss 4f                                        $ rx_div clock gates

* ---- wire ---------------------------------------------------------------------
cwtpd tpd vss 8f                                         $ 40 um of TopMetal1, driver to spiral
cwtnd tnd vss 8f
cwtpc tpc vss 8f
cwtnc tnc vss 8f
cwrpd rpd vss 8f                                         $ 40 um of TopMetal1, spiral to sense
cwrnd rnd vss 8f
cwrpc rpc vss 8f
cwrnc rnc vss 8f
cwqd  qd  vss 3f                                         $ synchroniser pin and 10 um of Metal2
cwqc  qc  vss 3f
cwqbd qbd vss 2f                                         $ 10 um of Metal2 to the replica
cwqbc qbc vss 2f                                         $ 10 um of Metal2 to clktree
cwde  de  vss 3f                                         $ 10 um of Metal2 into des8
cwdo  do  vss 3f

* ---- latch release, clock enable and code bits through 1 kohm -----------------
vrel  rel0 0  {vdd}
rrel  rel0 rel 1k
vcken cken0 0 {vdd}
rcken cken0 clken 1k
vdsgn dsgn0 0 0
rdsgn dsgn0 sgnd 1k
vdc0  dc00 0  0
rdc0  dc00 c0d 1k
vdc1  dc10 0  0
rdc1  dc10 c1d 1k
vdc2  dc20 0  0
rdc2  dc20 c2d 1k
vdc3  dc30 0  0
rdc3  dc30 c3d 1k
vdc4  dc40 0  0
rdc4  dc40 c4d 1k
vdc5  dc50 0  0
rdc5  dc50 c5d 1k
vcsgn csgn0 0 0
rcsgn csgn0 sgnc 1k
vcc0  cc00 0  0
rcc0  cc00 c0c 1k
vcc1  cc10 0  0
rcc1  cc10 c1c 1k
vcc2  cc20 0  0
rcc2  cc20 c2c 1k
vcc3  cc30 0  0
rcc3  cc30 c3c 1k
vcc4  cc40 0  0
rcc4  cc40 c4c 1k
vcc5  cc50 0  0
rcc5  cc50 c5c 1k

.control
set num_threads=1

* The secondary spirals have no DC path of their own between their coupling
* capacitors, so their level at the transient's operating point would follow
* the trim reads before it. 1 Tohm from every node gives them one.
option rshunt=1e12

* The first Newton attempt is skipped, and the pseudo-transient that follows
* a failed gmin and source stepping is cut to 20 ns, so that an operating
* point that will not converge fails in seconds.
optran 0 1 1 1n 20n 0
setplot const
let vsup = @vdd[dc]
set vsup = $&vsup

* ==============================================================================
* Trim
* ==============================================================================
* Both receivers are trimmed together with rel high while both drivers hold
* their first level: sign at code 0, then magnitude bits 32 to 1, each kept
* while q still reads the first sign. The kept codes are set again at the end.
set magd = 0
set magc = 0
set firstd = 0
set firstc = 0
foreach bit 0 32 16 8 4 2 1 -1
  if $bit = 0
    let coded = 0
    let codec = 0
  else
    if $bit = -1
      let coded = (1 - 2*$firstd)*$magd
      let codec = (1 - 2*$firstc)*$magc
    else
      let coded = (1 - 2*$firstd)*($magd + $bit)
      let codec = (1 - 2*$firstc)*($magc + $bit)
    end
  end
  set coded = $&coded
  set codec = $&codec

  let mag = abs(coded)
  let level = $vsup*(coded lt 0)
  alter vdsgn dc = $&level
  foreach position 0 1 2 3 4 5
    let level = $vsup*(floor(mag/2^$position) % 2)
    alter vdc$position dc = $&level
  end
  let mag = abs(codec)
  let level = $vsup*(codec lt 0)
  alter vcsgn dc = $&level
  foreach position 0 1 2 3 4 5
    let level = $vsup*(floor(mag/2^$position) % 2)
    alter vcc$position dc = $&level
  end

  if $bit > -1
    destroy all
    op
    let qhighd = v(qd) gt 0.5*v(vdd)
    let qhighc = v(qc) gt 0.5*v(vdd)
    if $bit = 0
      set firstd = $&qhighd
      set firstc = $&qhighc
    else
      if qhighd = $firstd
        let kept = abs($coded)
        set magd = $&kept
      end
      if qhighc = $firstc
        let kept = abs($codec)
        set magc = $&kept
      end
    end
  end
end
echo "trim codes: data $coded, clock $codec"

* ==============================================================================
* Pattern
* ==============================================================================
* The run starts from the operating point with rel low, so the AC-coupled
* nodes start at their running average. The data crossing of each transition
* at the rflop d pin is searched from half a UI ahead of where the mean path
* delay puts it, and the next rising edge of ck or ckb is its clock edge. A
* crossing more than 150 ps from its place counts as an error and no figure
* is printed.
alter vrel dc = 0
destroy all
tran 20p 26n
let half = 0.5*$vsup
set half = $&half
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
+ 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1

* ---- path delay from the first transition after a run of five ------------------
let tfirst = -1
meas tran tfirst when v(dq)=$half rise=1 td=9.5n > /dev/null
if tfirst < 9.5e-9
  echo "skew: no data crossing after 9.5 ns"
  quit 1
end
let latency = tfirst - 9.52e-9

* ---- each transition from bit 19 to bit 47 -------------------------------------
let count = 0
let errors = 0
let sum = 0
let sum_even = 0
let count_even = 0
let sum_early = 0
let count_early = 0
let shortest = 1
let longest = 0
let index = 19
while index < 48
  if bits[index] ne bits[index - 1]
    let launch = index*500e-12 + 20e-12
    let start = launch + latency - 250e-12
    let tx = -1
    let tck = -1
    let tckb = -1
    meas tran tx when v(dq)=$half cross=1 td=$&start > /dev/null
    if abs(tx - launch - latency) < 150e-12
      meas tran tck when v(ck)=$half rise=1 td=$&tx > /dev/null
      meas tran tckb when v(ckb)=$half rise=1 td=$&tx > /dev/null
      let edge = tck
      if tckb < tck
        let edge = tckb
      end
      let delay = edge - tx
      if tck > tx & tckb > tx
        let count = count + 1
        let sum = sum + delay
        if tck < tckb
          let count_even = count_even + 1
          let sum_even = sum_even + delay
        end
        if index < 34
          let count_early = count_early + 1
          let sum_early = sum_early + delay
        end
        if delay < shortest
          let shortest = delay
        end
        if delay > longest
          let longest = delay
        end
      else
        let errors = errors + 1
      end
    else
      let errors = errors + 1
    end
  end
  let index = index + 1
end

* ---- figures ------------------------------------------------------------------
let count_odd = count - count_even
let count_late = count - count_early
if errors = 0 & count_even > 0 & count_odd > 0 & count_early > 0 & count_late > 0
  let clock_data_ps = 1e12*sum/count
  let even_ps = 1e12*sum_even/count_even
  let odd_ps = 1e12*(sum - sum_even)/count_odd
  let drift_ps = 1e12*((sum - sum_early)/count_late - sum_early/count_early)
  let spread_ps = 1e12*(longest - shortest)
  let latency_ps = 1e12*latency
  echo "transitions = $&count"
  echo "latency_ps = $&latency_ps"
  echo "clock_data_even_ps = $&even_ps"
  echo "clock_data_odd_ps = $&odd_ps"
  echo "clock_data_spread_ps = $&spread_ps"
  echo "clock_data_drift_ps = $&drift_ps"
  echo "clock_data_ps = $&clock_data_ps"
else
  echo "skew: $&errors data crossings missing or misplaced, $&count timed"
end
.endc

.end
