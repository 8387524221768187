des8 and rx_div words after reset, and first-stage slack

* ==============================================================================
* des8.sp                               deserialiser and word-clock divider
* ==============================================================================

.include circuits/clkbuf.sp
.include circuits/dff.sp
.include circuits/clktree.sp
.include circuits/replica.sp
.include circuits/rflop.sp
.include circuits/rx_div.sp
.include circuits/des8.sp

* Bit j of the stream is sent from 0.75 + 0.5j ns, so the clock source edge
* at n ns sits in the middle of bit 2n - 2 and the ckb edge half a period
* later in the middle of bit 2n - 1. rst is released at 2.5 ns with the clock
* gated, and en rises at 3.3 ns while in is high, so the first ck edge comes
* from the source edge at 4 ns and samples bit 6. Word k must then hold bits
* 6 + 8k to 13 + 8k.
*
* Figures, in ps where timed, at 50 % of vdd:
*   errors             wrong bits in the three words
*   first_hold_ps      least time from a clock pin edge of xr0, xe0 or xo0 to
*                      the next change of its d (first_setup_ps, from that
*                      change to the following edge)
*   word_hold_ps       the same for the word register against e0 and o0
*   word_delay_min_ps  ck250_rx rising to the first changed word bit
*                      (word_delay_max_ps, to the last)
*   divider_uw         rx_div supply power
* Slack is taken at the clock pin and does not include the flop's own setup
* or hold.

* ==============================================================================
* Stimulus
* ==============================================================================

vdd     vdd    0      {vdd}
vdiv    vddc   0      {vdd}

* ---- forwarded clock from the clock latch's q and qb -------------------------
vck     cks    0      pulse(0 {vdd} 1n 30p 30p 470p 1n)
vckb    cksb   0      pulse({vdd} 0 1n 30p 30p 470p 1n)
rck     cks    ckr    100
rckb    cksb   ckbr   100
xbck    ckr    in     vdd    0      clkbuf
xbckb   ckbr   inb    vdd    0      clkbuf
ven     ens    0      pwl(0 0 3.3n 0 3.33n {vdd})
ren     ens    en     1k
vrst    rsts   0      pwl(0 {vdd} 2.5n {vdd} 2.53n 0)
rrst    rsts   rst    1k

* ---- data latch outputs, bits 69 to 108 of PRBS7 (x^7 + x^6 + 1) from all ones ----
vd      ds     0      pwl(
+ 0 {vdd} 1.25n {vdd} 1.28n 0 2.75n 0 2.78n {vdd} 3.25n {vdd} 3.28n 0
+ 4.25n 0 4.28n {vdd} 4.75n {vdd} 4.78n 0 5.75n 0 5.78n {vdd}
+ 6.75n {vdd} 6.78n 0 7.25n 0 7.28n {vdd} 8.25n {vdd} 8.28n 0
+ 8.75n 0 8.78n {vdd} 9.25n {vdd} 9.28n 0 9.75n 0 9.78n {vdd}
+ 10.75n {vdd} 10.78n 0 11.25n 0 11.28n {vdd} 13.25n {vdd} 13.28n 0
+ 13.75n 0 13.78n {vdd} 14.75n {vdd} 14.78n 0 16.25n 0 16.28n {vdd}
+ 17.25n {vdd} 17.28n 0 17.75n 0 17.78n {vdd} 18.25n {vdd} 18.28n 0
+ 19.25n 0 19.28n {vdd} 19.75n {vdd} 19.78n 0 20.25n 0 20.28n {vdd}
+ )
vdb     dbs    0      pwl(
+ 0 0 1.25n 0 1.28n {vdd} 2.75n {vdd} 2.78n 0 3.25n 0 3.28n {vdd}
+ 4.25n {vdd} 4.28n 0 4.75n 0 4.78n {vdd} 5.75n {vdd} 5.78n 0
+ 6.75n 0 6.78n {vdd} 7.25n {vdd} 7.28n 0 8.25n 0 8.28n {vdd}
+ 8.75n {vdd} 8.78n 0 9.25n 0 9.28n {vdd} 9.75n {vdd} 9.78n 0
+ 10.75n 0 10.78n {vdd} 11.25n {vdd} 11.28n 0 13.25n 0 13.28n {vdd}
+ 13.75n {vdd} 13.78n 0 14.75n 0 14.78n {vdd} 16.25n {vdd} 16.28n 0
+ 17.25n 0 17.28n {vdd} 17.75n {vdd} 17.78n 0 18.25n 0 18.28n {vdd}
+ 19.25n {vdd} 19.28n 0 19.75n 0 19.78n {vdd} 20.25n {vdd} 20.28n 0
+ )
rd      ds     dr     100
rdb     dbs    dbr    100
xbd     dr     lq     vdd    0      clkbuf
xbdb    dbr    lqb    vdd    0      clkbuf

* ==============================================================================
* Retiming, divider and deserialiser
* ==============================================================================

xtree   in     inb    en     ck     ckb    vdd    0      clktree
xrq     lq     dq     vdd    0      replica
xrqb    lqb    dqb    vdd    0      replica
xfle    dq     dqb    ck     de     vdd    0      rflop
xflo    dq     dqb    ckb    do     vdd    0      rflop
xdiv    ck     ckb    rst    wck    ck250_rx      vddc   0      rx_div
xdes    de do ck ckb wck q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 des8
cwde    de     0      3f                                     $ 10 um of Metal2 into des8
cwdo    do     0      3f                                     $ 10 um of Metal2 into des8
cwck    ck250_rx 0    20f                                    $ 100 um of Metal3 to the FIFO
cq0     q0     0      5f                                     $ FIFO pin and wire
cq1     q1     0      5f                                     $ FIFO pin and wire
cq2     q2     0      5f                                     $ FIFO pin and wire
cq3     q3     0      5f                                     $ FIFO pin and wire
cq4     q4     0      5f                                     $ FIFO pin and wire
cq5     q5     0      5f                                     $ FIFO pin and wire
cq6     q6     0      5f                                     $ FIFO pin and wire
cq7     q7     0      5f                                     $ FIFO pin and wire

.tran 10p 18.5n

* ==============================================================================
* Checks
* ==============================================================================

.control
set num_threads=1
save v(vdd) v(ck) v(ckb) v(ck250_rx) v(de) v(do) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdes.r0) v(xdes.e0) v(xdes.o0) v(xdes.cki) v(xdes.ckbi) v(xdes.wcki) i(vdiv)
compose stream values 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1
set ok = 1
run
meas tran vsup find v(vdd) at=1n > /dev/null
let vh = vsup/2

* ---- no clock while en is low ------------------------------------------------
meas tran ckidle max v(ck) from=0 to=3.3n > /dev/null
meas tran ckbidle max v(ckb) from=0 to=3.3n > /dev/null
if (ckidle gt 0.1*vsup) or (ckbidle gt 0.1*vsup)
  echo "des8: ck or ckb moved while en was low"
  set ok = 0
end

* ---- word clock --------------------------------------------------------------
meas tran hi max v(ck250_rx) from=5n to=18.5n > /dev/null
meas tran lo min v(ck250_rx) from=5n to=18.5n > /dev/null
if (hi - lo) lt vh
  echo "des8: ck250_rx does not toggle"
  set ok = 0
end

if $ok = 1
  meas tran w1 when v(ck250_rx)=vh rise=1 td=3.3n > /dev/null
  meas tran w2 when v(ck250_rx)=vh rise=2 td=3.3n > /dev/null
  let period = (w2 - w1)*1e9
  if abs(period - 4) gt 0.05
    echo "des8: ck250_rx period $&period ns"
    set ok = 0
  end

* ---- words from the second word-clock edge on --------------------------------
  let errors = 0
  let j = 0
  while j lt 3
    let ts = w2 + 1.5n + 4n*j
    let i = 0
    while i lt 8
      meas tran b find v(q$&i) at=$&ts > /dev/null
      let bit = b gt vh
      if bit ne stream[6 + 8*j + i]
        let errors = errors + 1
      end
      let i = i + 1
    end
    let j = j + 1
  end

* ---- slack of each register stage against its clock pin ----------------------
* Each expected data change is found from the start of the cycle that
* launches it, and its phase is taken modulo the 1 ns clock period.
  meas tran tck when v(xdes.cki)=vh rise=1 td=6n > /dev/null
  meas tran tckb when v(xdes.ckbi)=vh rise=1 td=6n > /dev/null
  meas tran twck when v(xdes.wcki)=vh rise=2 td=3.3n > /dev/null
  let first_hold = 1
  let first_setup = 1
  let word_hold = 1
  let word_setup = 1
  let old_hold = 1
  let n = 5
  while n le 16
    let t0 = n*1n
    let t1 = t0 + 0.5n
    let t2 = t0 + 1n
    if stream[2*n - 2] ne stream[2*n - 4]
      meas tran tx when v(de)=vh cross=1 td=$&t0 > /dev/null
      let phase = (tx - tckb) - floor((tx - tckb)/1n)*1n
      let first_hold = (phase lt first_hold) ? phase : first_hold
      let first_setup = (1n - phase lt first_setup) ? 1n - phase : first_setup
      let phase = (tx - tck) - floor((tx - tck)/1n)*1n
      let old_hold = (phase lt old_hold) ? phase : old_hold
      meas tran tx when v(xdes.r0)=vh cross=1 td=$&t1 > /dev/null
      let phase = (tx - tck) - floor((tx - tck)/1n)*1n
      let first_hold = (phase lt first_hold) ? phase : first_hold
      let first_setup = (1n - phase lt first_setup) ? 1n - phase : first_setup
      meas tran tx when v(xdes.e0)=vh cross=1 td=$&t2 > /dev/null
      let phase = (tx - twck) - floor((tx - twck)/1n)*1n
      let word_hold = (phase lt word_hold) ? phase : word_hold
      let word_setup = (1n - phase lt word_setup) ? 1n - phase : word_setup
    end
    if stream[2*n - 1] ne stream[2*n - 3]
      meas tran tx when v(do)=vh cross=1 td=$&t1 > /dev/null
      let phase = (tx - tck) - floor((tx - tck)/1n)*1n
      let first_hold = (phase lt first_hold) ? phase : first_hold
      let first_setup = (1n - phase lt first_setup) ? 1n - phase : first_setup
      meas tran tx when v(xdes.o0)=vh cross=1 td=$&t2 > /dev/null
      let phase = (tx - twck) - floor((tx - twck)/1n)*1n
      let word_hold = (phase lt word_hold) ? phase : word_hold
      let word_setup = (1n - phase lt word_setup) ? 1n - phase : word_setup
    end
    let n = n + 1
  end

* ---- word change after ck250_rx ---------------------------------------------
  meas tran w3 when v(ck250_rx)=vh rise=3 td=3.3n > /dev/null
  let first_change = 1
  let last_change = 0
  let i = 0
  while i lt 8
    if stream[14 + i] ne stream[6 + i]
      meas tran tx when v(q$&i)=vh cross=1 td=w3 > /dev/null
      let first_change = (tx - w3 lt first_change) ? tx - w3 : first_change
      let last_change = (tx - w3 gt last_change) ? tx - w3 : last_change
    end
    let i = i + 1
  end
  meas tran idiv avg i(vdiv) from=w1 to=w2 > /dev/null
end

* ---- figures -----------------------------------------------------------------
if $ok = 1
  let first_hold_ps = first_hold*1e12
  let first_setup_ps = first_setup*1e12
  let word_hold_ps = word_hold*1e12
  let word_setup_ps = word_setup*1e12
  let old_hold_ps = old_hold*1e12
  let div_uw = -idiv*vsup*1e6
  let word_min_ps = first_change*1e12
  let word_max_ps = last_change*1e12
  echo "errors = $&errors"
  echo "words = 3"
  echo "first_hold_ps = $&first_hold_ps"
  echo "first_setup_ps = $&first_setup_ps"
  echo "word_hold_ps = $&word_hold_ps"
  echo "word_setup_ps = $&word_setup_ps"
  echo "divider_uw = $&div_uw"
  echo "word_delay_min_ps = $&word_min_ps"
  echo "word_delay_max_ps = $&word_max_ps"
  echo "des8: de against cki, the former first stage, $&old_hold_ps ps"
else
  echo "des8: no figures"
end
.endc

.end
