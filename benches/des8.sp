des8 words from de and do patterns, from both divider states

* ==============================================================================
* des8.sp                                       deserialiser word and start bench
* ==============================================================================

* The even stream (de) and the odd stream (do) change where the two retiming
* flops would launch them: de about 600 ps and do about 1050 ps after the
* clock source's rising edge. Pair k of the stream is (s[2k] on de, s[2k+1]
* on do). The clock runs from the start with en low, so ck and ckb stay low,
* and en rises at 1.5 ns. Both dividers start in state st (0 or 1), set by
* .ic on the slave nodes of their flops.
*
* Three words are read in each state, 2 ns after each rising edge of ck250_rx
* from 9 ns on. A word matches when q0..q7 equal s[n0]..s[n0+7] for one even
* n0 shared by the consecutive words (s[n0+8]..s[n0+15] for the next). The
* best even n0 is taken, and every bit that differs from it is an error.
* A ck250_rx that does not toggle stops the bench without a figure.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include circuits/clkbuf.sp
.include circuits/dff.sp
.include circuits/clktree.sp
.include circuits/des8.sp

* ==============================================================================
* Stimulus
* ==============================================================================

.param st = 0

vdd     vdd    0      {vdd}
vtree   vddt   0      {vdd}

* ---- forwarded clock, held off for the first 1.5 ns ------------------------------
vck     cks    0      pulse(0 {vdd} 1n 30p 30p 470p 1n)
rck     cks    ckr    100
xbck    ckr    in     vdd    0      clkbuf
ven     ens    0      pwl(0 0 1.5n 0 1.53n {vdd})
ren     ens    en     1k

* ---- even and odd streams, PRBS7 ---------------------------------------------------
vde     des    0      pwl(0 0
+ 1.60n 0 1.63n {vdd} 2.60n {vdd} 2.63n {vdd} 3.60n {vdd} 3.63n 0 4.60n 0
+ 4.63n 0 5.60n 0 5.63n 0 6.60n 0 6.63n 0 7.60n 0 7.63n {vdd} 8.60n {vdd}
+ 8.63n 0 9.60n 0 9.63n {vdd} 10.60n {vdd} 10.63n 0 11.60n 0 11.63n 0 12.60n 0
+ 12.63n 0 13.60n 0 13.63n {vdd} 14.60n {vdd} 14.63n {vdd} 15.60n {vdd} 15.63n
+ {vdd} 16.60n {vdd} 16.63n {vdd} 17.60n {vdd} 17.63n 0 18.60n 0 18.63n 0
+ 19.60n 0 19.63n {vdd} 20.60n {vdd} 20.63n 0 21.60n 0 21.63n 0 22.60n 0
+ 22.63n 0 23.60n 0 23.63n {vdd}
+ )
vdo     dos    0      pwl(0 {vdd}
+ 2.05n {vdd} 2.08n {vdd} 3.05n {vdd} 3.08n 0 4.05n 0 4.08n {vdd} 5.05n {vdd}
+ 5.08n 0 6.05n 0 6.08n {vdd} 7.05n {vdd} 7.08n {vdd} 8.05n {vdd} 8.08n 0
+ 9.05n 0 9.08n {vdd} 10.05n {vdd} 10.08n {vdd} 11.05n {vdd} 11.08n {vdd}
+ 12.05n {vdd} 12.08n {vdd} 13.05n {vdd} 13.08n 0 14.05n 0 14.08n {vdd} 15.05n
+ {vdd} 15.08n {vdd} 16.05n {vdd} 16.08n 0 17.05n 0 17.08n 0 18.05n 0 18.08n 0
+ 19.05n 0 19.08n {vdd} 20.05n {vdd} 20.08n {vdd} 21.05n {vdd} 21.08n 0 22.05n
+ 0 22.08n {vdd} 23.05n {vdd} 23.08n 0 24.05n 0 24.08n 0
+ )
rde     des    der    100
rdo     dos    dor    100
xbde    der    de     vdd    0      clkbuf
xbdo    dor    do     vdd    0      clkbuf

* ==============================================================================
* Device under test
* ==============================================================================

xtree   in     en     ck     ckb    vddt   0      clktree
xdes    de do ck ckb q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd 0 des8
cq0     q0     0      5f                                     $ FIFO pin and wire
cq1     q1     0      5f                                     $ FIFO pin and wire
cq2     q2     0      5f                                     $ FIFO pin and wire
cq3     q3     0      5f                                     $ FIFO pin and wire
cq4     q4     0      5f                                     $ FIFO pin and wire
cq5     q5     0      5f                                     $ FIFO pin and wire
cq6     q6     0      5f                                     $ FIFO pin and wire
cq7     q7     0      5f                                     $ FIFO pin and wire
cwck    ck250_rx 0    20f                                    $ wire to the FIFO

.ic v(xdes.xd2.s1)={vdd*(1-st)} v(xdes.xd4.s1)={vdd*(1-st)}

.tran 10p 21.5n

* ==============================================================================
* Word check
* ==============================================================================

.control
set num_threads=1
save v(vdd) v(ck250_rx) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd) i(vtree)
compose stream values 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0
set ok = 1
let errors = 0
let words = 0
foreach st 0 1
  alterparam st = $st
  reset
  run
  meas tran vsup find v(vdd) at=1n > /dev/null
  let vh = vsup/2
  meas tran hi max v(ck250_rx) from=9n to=21.5n > /dev/null
  meas tran lo min v(ck250_rx) from=9n to=21.5n > /dev/null
  if (hi - lo) lt vh
    echo "des8: ck250_rx does not toggle from state $st"
    set ok = 0
  else
    meas tran t0 when v(ck250_rx)=$&vh rise=1 td=9n > /dev/null
    meas tran t1 when v(ck250_rx)=$&vh rise=2 td=9n > /dev/null
    let period = (t1 - t0)*1e9
    if abs(period - 4) gt 0.05
      echo "des8: ck250_rx period $&period ns from state $st"
      set ok = 0
    end
    let word = vector(24)*0
    let j = 0
    while j lt 3
      let ts = t0 + 2n + 4n*j
      let i = 0
      while i lt 8
        meas tran b find v(q$&i) at=$&ts > /dev/null
        let word[8*j + i] = b gt vh
        let i = i + 1
      end
      let j = j + 1
    end
    let best = 99
    let n0 = 0
    while n0 le 24
      let part = stream[n0,n0+23]
      let miss = mean(abs(word - part))*24
      if miss lt best
        let best = miss
        let bestn = n0
      end
      let n0 = n0 + 2
    end
    echo "des8: state $st gives $&best errors in 24 bits, q0 = s[$&bestn]"
    let errors = errors + best
    let words = words + 3
  end
  destroy all
end
if $ok = 1
  echo "errors = $&errors"
  echo "words = $&words"
else
  echo "des8: no figures"
end
.endc

.end
