rflop setup and hold at its pins, with clktree and replica edges

* ==============================================================================
* rflop.sp                                    retiming flop setup and hold bench
* ==============================================================================

* Figures, all in ps and taken at 50 % of vdd:
*   setup_ps    smallest time from d crossing to the rising ck crossing at which
*               q takes the new bit within 1.1 times its settled clock-to-q;
*               the worse of a rising and a falling d
*   hold_ps     smallest time from the rising ck crossing to the next d crossing
*               at which q still takes the bit that d held at the edge, same rule
*   clk_q_ps    settled clock-to-q, ck rising to q, the worse of q rising and
*               falling (d changes 300 ps ahead of the edge at the sources)
*   tree_ps     clktree in rising to ck rising
*   replica_ps  replica in rising to out rising
* Each edge is found by bisection on the source timing. The two ends of the
* bracket are simulated first, and a bracket that does not hold one pass and
* one fail stops the bench without printing the figure.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include circuits/clkbuf.sp
.include circuits/dff.sp
.include circuits/clktree.sp
.include circuits/replica.sp
.include circuits/rflop.sp

* ==============================================================================
* Stimulus
* ==============================================================================

.param tedge = 2n
.param lead  = 300
.param trail = 2000
.param pol   = 1
.param vold  = {vdd*(1-pol)}
.param vnew  = {vdd*pol}
.param t1    = {tedge-lead*1p}
.param t2    = {tedge+trail*1p}
.csparam tedge = {tedge}

vdd     vdd    0      {vdd}

* ---- forwarded clock ---------------------------------------------------------
vck     cks    0      pulse(0 {vdd} 1n 30p 30p 470p 1n)
rck     cks    ckr    100
xbck    ckr    in     vdd    0      clkbuf
ven     ens    0      {vdd}
ren     ens    en     1k

* ---- latch outputs of the data lane -------------------------------------------
vd      ds     0      pwl(0 {vold} {t1} {vold} {t1+30p} {vnew} {t2} {vnew} {t2+30p} {vold})
vdb     dbs    0      pwl(0 {vnew} {t1} {vnew} {t1+30p} {vold} {t2} {vold} {t2+30p} {vnew})
rd      ds     dr     100
rdb     dbs    dbr    100
xbd     dr     lq     vdd    0      clkbuf
xbdb    dbr    lqb    vdd    0      clkbuf

* ==============================================================================
* Retiming section of one lane
* ==============================================================================

xtree   in     en     ck     ckb    vdd    0      clktree
xrq     lq     d      vdd    0      replica
xrqb    lqb    db     vdd    0      replica
xdut    d      db     ck     de     vdd    0      rflop
xodd    d      db     ckb    do     vdd    0      rflop

* ---- des8 as its pins see it ---------------------------------------------------
* Only the first stages of des8 load these nets, so they stand in for the whole
* deserialiser and keep each search point short.
xmpc1   ckn    ck     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc1   ckn    ck     0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb1   ckbn   ckb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb1   ckbn   ckb    0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc2   cki    ckn    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmnc2   cki    ckn    0      0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe0     de     cki    e0     vdd    0      dff
xo0     do     cki    o0     vdd    0      dff
cwde    de     0      3f                                     $ wire
cwdo    do     0      3f                                     $ wire

.tran 5p 3.1n

* ==============================================================================
* Searches
* ==============================================================================

.control
set num_threads=1
save v(vdd) v(in) v(ck) v(lq) v(d) v(de)
set ok = 1

* ---- settled clock-to-q and path delays --------------------------------------
foreach p 1 0
  alterparam pol = $p
  alterparam lead = 300
  alterparam trail = 2000
  reset
  run
  meas tran vsup find v(vdd) at=1n > /dev/null
  let vh = vsup/2
  meas tran tck when v(ck)=$&vh rise=1 td=$&tedge > /dev/null
  let tq = 0
  if $p = 1
    meas tran tq when v(de)=$&vh rise=1 td=$&tedge > /dev/null
    meas tran tin when v(in)=$&vh rise=1 td=$&tedge > /dev/null
    meas tran tlq when v(lq)=$&vh rise=1 td=0.8n > /dev/null
    meas tran tdq when v(d)=$&vh rise=1 td=0.8n > /dev/null
    let tree = (tck - tin)*1e12
    let rep = (tdq - tlq)*1e12
    set tree_ps = "$&tree"
    set replica_ps = "$&rep"
  else
    meas tran tq when v(de)=$&vh fall=1 td=$&tedge > /dev/null
  end
  let cq = (tq - tck)*1e12
  if cq le 0
    echo "rflop: q did not settle for polarity $p"
    set ok = 0
  end
  set cq$p = "$&cq"
  destroy all
end

* ---- setup (mode 1) and hold (mode 2) edges, d rising (p 1) and falling (p 0) --
foreach mode 1 2
  foreach p 1 0
    alterparam pol = $p
    if $mode = 1
      alterparam trail = 2000
    else
      alterparam lead = 600
    end
    set lo = -150
    set hi = 250
    set edge = none
    foreach step 0 1 2 3 4 5 6 7 8
      if $step = 0
        set x = $hi
      else
        if $step = 1
          set x = $lo
        else
          let mid = ($lo + $hi)/2
          set x = "$&mid"
        end
      end
      if $mode = 1
        alterparam lead = $x
      else
        alterparam trail = $x
      end
      reset
      run
      meas tran vsup find v(vdd) at=1n > /dev/null
      let vh = vsup/2
      meas tran tck when v(ck)=$&vh rise=1 td=$&tedge > /dev/null
      if $p = 1
        let tchk = tck + 1.1e-12*$cq1
      else
        let tchk = tck + 1.1e-12*$cq0
      end
      let tend = tck + 500p
      meas tran qa find v(de) at=$&tchk > /dev/null
      meas tran qb find v(de) at=$&tend > /dev/null
      if $p = 1
        let pass = (qa gt vh) and (qb gt vh)
      else
        let pass = (qa lt vh) and (qb lt vh)
      end
      meas tran tdx when v(d)=$&vh cross=$mode td=0.8n > /dev/null
      if $mode = 1
        let pin = (tck - tdx)*1e12
      else
        let pin = (tdx - tck)*1e12
      end
      if $step = 0
        if pass = 0
          echo "rflop: mode $mode polarity $p fails at the passing end of the bracket"
          set ok = 0
        end
      else
        if $step = 1
          if pass = 1
            echo "rflop: mode $mode polarity $p passes at the failing end of the bracket"
            set ok = 0
          end
        else
          if pass = 1
            set hi = $x
            set edge = "$&pin"
          else
            set lo = $x
          end
        end
      end
      destroy all
    end
    set fig$mode$p = $edge
  end
end

* ---- figures -------------------------------------------------------------------
if $ok = 1
  let setup = max($fig11, $fig10)
  let hold = max($fig21, $fig20)
  let clkq = max($cq1, $cq0)
  echo "setup_ps = $&setup"
  echo "hold_ps = $&hold"
  echo "clk_q_ps = $&clkq"
  echo "tree_ps = $tree_ps"
  echo "replica_ps = $replica_ps"
  echo "rflop: setup $fig11 (d rising) $fig10 (d falling), hold $fig21 $fig20, clock-to-q $cq1 $cq0"
else
  echo "rflop: a search failed, no figures"
end
.endc

.end
