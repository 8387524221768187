rflop setup and hold at its pins, both clock phases, with clktree and replica edges

.include circuits/clkbuf.sp
.include circuits/dff.sp
.include circuits/clktree.sp
.include circuits/replica.sp
.include circuits/rflop.sp

* ==============================================================================
* rflop.sp                                  retiming flop setup and hold bench
* ==============================================================================

* Figures in ps, at 50 % of vdd, each the worse of the ck flop and the ckb
* flop and of both data polarities:
*   setup_ps    smallest time from d crossing to the clock crossing at which q
*               takes the new bit within 1.1 times its settled clock-to-q
*   hold_ps     smallest time from the clock crossing to the next d crossing
*               at which q still takes the bit that d held at the edge
*   clk_q_ps    settled clock-to-q (d changes 300 ps ahead at the sources)
*   tree_ps     in to ck, rising (tree_b_ps, inb to ckb)
*   replica_ps  replica in to out, rising
*   spacing_ps  ck rising to ckb rising minus 500 ps, from matched in and inb
*   match_ps    replica_ps minus tree_ps
* Each stream tests its own flop on the clock edges at 2, 4, 5 and 6 ns: setup
* of a rising d from a clean 0, setup of a falling d from a clean 1, then hold
* of a 1 and hold of a 0. A hold test passes when q ends at the held bit, so it does not
* need a clean start. The ckb stream repeats the ck stream 500 ps later. All
* eight edges are bisected together over -100 to 156 ps of source timing in
* seven runs, which resolves each to 2 ps. A search that never passes or never
* fails stops the bench without figures. The time step is held to 20 ps, which
* at ss reads setup, hold and tree delay within 2 ps of a 5 ps step at half
* the CPU time.

* ==============================================================================
* Stimulus
* ==============================================================================

.param sre = 300
.param sfe = 300
.param hre = 300
.param hfe = 300
.param sro = 300
.param sfo = 300
.param hro = 300
.param hfo = 300

vdd     vdd    0      {vdd}

* ---- clock latch outputs -----------------------------------------------------
vck     cks    0      pulse(0 {vdd} 1n 30p 30p 470p 1n)
vckb    cksb   0      pulse({vdd} 0 1n 30p 30p 470p 1n)
rck     cks    ckr    100
rckb    cksb   ckbr   100
xbck    ckr    in     vdd    0      clkbuf
xbckb   ckbr   inb    vdd    0      clkbuf
ven     ens    0      {vdd}
ren     ens    en     1k

* ---- data latch outputs, one stream for each flop ----------------------------
ve      ves    0      pwl(0 0 {2n-sre*1p} 0 {2.03n-sre*1p} {vdd} {4n-sfe*1p} {vdd} {4.03n-sfe*1p} 0
+                         4.4n 0 4.43n {vdd} {5n+hre*1p} {vdd} {5.03n+hre*1p} 0 {6n+hfe*1p} 0 {6.03n+hfe*1p} {vdd})
veb     vebs   0      pwl(0 {vdd} {2n-sre*1p} {vdd} {2.03n-sre*1p} 0 {4n-sfe*1p} 0 {4.03n-sfe*1p} {vdd}
+                         4.4n {vdd} 4.43n 0 {5n+hre*1p} 0 {5.03n+hre*1p} {vdd} {6n+hfe*1p} {vdd} {6.03n+hfe*1p} 0)
vo      vos    0      pwl(0 0 {2.5n-sro*1p} 0 {2.53n-sro*1p} {vdd} {4.5n-sfo*1p} {vdd} {4.53n-sfo*1p} 0
+                         4.9n 0 4.93n {vdd} {5.5n+hro*1p} {vdd} {5.53n+hro*1p} 0 {6.5n+hfo*1p} 0 {6.53n+hfo*1p} {vdd})
vob     vobs   0      pwl(0 {vdd} {2.5n-sro*1p} {vdd} {2.53n-sro*1p} 0 {4.5n-sfo*1p} 0 {4.53n-sfo*1p} {vdd}
+                         4.9n {vdd} 4.93n 0 {5.5n+hro*1p} 0 {5.53n+hro*1p} {vdd} {6.5n+hfo*1p} {vdd} {6.53n+hfo*1p} 0)
rve     ves    ver    100
rveb    vebs   vebr   100
rvo     vos    vor    100
rvob    vobs   vobr   100
xbe     ver    le     vdd    0      clkbuf
xbeb    vebr   leb    vdd    0      clkbuf
xbo     vor    lo     vdd    0      clkbuf
xbob    vobr   lob    vdd    0      clkbuf

* ==============================================================================
* Retiming section of one lane
* ==============================================================================

xtree   in     inb    en     ck     ckb    vdd    0      clktree
xrpe    le     pe     vdd    0      replica
xrpeb   leb    peb    vdd    0      replica
xrpo    lo     po     vdd    0      replica
xrpob   lob    pob    vdd    0      replica
xfle    pe     peb    ck     de     vdd    0      rflop
xflo    po     pob    ckb    do     vdd    0      rflop

* ---- data pins of the other flop on each stream ------------------------------
xmpe1   pen    pe     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmne1   pen    pe     0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpe2   pebn   peb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmne2   pebn   peb    0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpo1   pon    po     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno1   pon    po     0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpo2   pobn   pob    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno2   pobn   pob    0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- des8 and rx_div as their pins see them ----------------------------------
* Only the first stages of des8 and the divider inputs load these nets, so
* they stand in for both blocks and keep each run short.
xmpc1   ckn    ck     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc1   ckn    ck     0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc2   cki    ckn    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmnc2   cki    ckn    0      0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb1   ckbn   ckb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb1   ckbn   ckb    0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb2   ckbi   ckbn   vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb2   ckbi   ckbn   0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd1   ckd    ck     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd1   ckd    ck     0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpd2   ckbd   ckb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd2   ckbd   ckb    0      0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0     de     ckbi   r0     vdd    0      dff
xo0     do     cki    o0     vdd    0      dff
cwde    de     0      3f                                     $ 10 um of Metal2 into des8
cwdo    do     0      3f                                     $ 10 um of Metal2 into des8

.tran 20p 7.7n

* ==============================================================================
* Searches
* ==============================================================================

.control
set num_threads=1
save v(vdd) v(in) v(inb) v(ck) v(ckb) v(le) v(pe) v(po) v(de) v(do)
setplot const
let lower = vector(8)*0 - 100
let upper = vector(8)*0 + 156
let trial = vector(8)*0 + 300
let fig = vector(8)*0
let npass = vector(8)*0
let nfail = vector(8)*0
let cq = vector(4)*0
let paths = vector(4)*0
set ok = 1

foreach step 0 1 2 3 4 5 6 7
  if $step gt 0
    let trial = (lower + upper)/2
  end
  let xv = trial[0]
  alterparam sre = $&xv
  let xv = trial[1]
  alterparam sfe = $&xv
  let xv = trial[2]
  alterparam hre = $&xv
  let xv = trial[3]
  alterparam hfe = $&xv
  let xv = trial[4]
  alterparam sro = $&xv
  let xv = trial[5]
  alterparam sfo = $&xv
  let xv = trial[6]
  alterparam hro = $&xv
  let xv = trial[7]
  alterparam hfo = $&xv
  reset
  run
  meas tran vsup find v(vdd) at=1n > /dev/null
  let vh = vsup/2

* ---- paths, from the settled run ---------------------------------------------
  if $step = 0
    meas tran tin when v(in)=vh rise=2 > /dev/null
    meas tran tck when v(ck)=vh rise=1 td=tin > /dev/null
    meas tran tinb when v(inb)=vh rise=2 > /dev/null
    meas tran tckb when v(ckb)=vh rise=1 td=tinb > /dev/null
    meas tran tle when v(le)=vh rise=1 > /dev/null
    meas tran tpe when v(pe)=vh rise=1 td=tle > /dev/null
    let paths[0] = (tck - tin)*1e12
    let paths[1] = (tckb - tinb)*1e12
    let paths[2] = (tpe - tle)*1e12
    let paths[3] = (tckb - tck)*1e12 - 500
  end

* ---- eight tests: flop f (0 on ck, 1 on ckb), test t -------------------------
  foreach f 0 1
    if $f = 0
      set clk = ck
      set pin = pe
      set out = de
    else
      set clk = ckb
      set pin = po
      set out = do
    end
    foreach t 0 1 2 3
      let kk = 4*$f + $t
      set k = "$&kk"
      let tn = (2 + 2*($t gt 0) + ($t gt 1) + ($t gt 2) - 0.3 + 0.5*$f)*1n
      meas tran tc when v($clk)=vh rise=1 td=$&tn > /dev/null
      if $t lt 2
        let tw = tc - 450p
      else
        let tw = tc - 150p
      end
      meas tran tx when v($pin)=vh cross=1 td=$&tw > /dev/null
      let rising = ($t eq 0) or ($t eq 2)
      let ci = 2*$f + 1 - rising
      set c = "$&ci"
      if $step = 0
        if $t lt 2
          if rising
            meas tran tq when v($out)=vh rise=1 td=tc > /dev/null
          else
            meas tran tq when v($out)=vh fall=1 td=tc > /dev/null
          end
          let cq[$c] = (tq - tc)*1e12
        end
      end
      let ta = tc + 1.1e-12*cq[$c]
      let tb = tc + 500p
      meas tran qa find v($out) at=$&ta > /dev/null
      meas tran qb find v($out) at=$&tb > /dev/null
      if rising
        let pass = (qa gt vh) and (qb gt vh)
      else
        let pass = (qa lt vh) and (qb lt vh)
      end
      if $t lt 2
        let pinps = (tc - tx)*1e12
      else
        let pinps = (tx - tc)*1e12
      end
      if $step = 0
        if pass = 0
          echo "rflop: test $k fails with 300 ps of margin at the sources"
          set ok = 0
        end
      else
        if pass
          let tv = trial[$k]
          let upper[$k] = tv
          let fig[$k] = pinps
          let npass[$k] = npass[$k] + 1
        else
          let tv = trial[$k]
          let lower[$k] = tv
          let nfail[$k] = nfail[$k] + 1
        end
      end
    end
  end
  destroy all
end

* ---- figures -----------------------------------------------------------------
setplot const
foreach k 0 1 2 3 4 5 6 7
  if (npass[$k] lt 1) or (nfail[$k] lt 1)
    echo "rflop: test $k has no edge inside -100 to 156 ps"
    set ok = 0
  end
end
if $ok = 1
  let setup = (fig[0] gt fig[1]) ? fig[0] : fig[1]
  let setupo = (fig[4] gt fig[5]) ? fig[4] : fig[5]
  let setup = (setupo gt setup) ? setupo : setup
  let hold = (fig[2] gt fig[3]) ? fig[2] : fig[3]
  let holdo = (fig[6] gt fig[7]) ? fig[6] : fig[7]
  let hold = (holdo gt hold) ? holdo : hold
  let clkq = vecmax(cq)
  let tree = paths[0]
  let treeb = paths[1]
  let rep = paths[2]
  let spacing = paths[3]
  let match = rep - tree
  echo "setup_ps = $&setup"
  echo "hold_ps = $&hold"
  echo "clk_q_ps = $&clkq"
  echo "tree_ps = $&tree"
  echo "tree_b_ps = $&treeb"
  echo "replica_ps = $&rep"
  echo "match_ps = $&match"
  echo "spacing_ps = $&spacing"
  let f0 = fig[0]
  let f1 = fig[1]
  let f2 = fig[2]
  let f3 = fig[3]
  let f4 = fig[4]
  let f5 = fig[5]
  let f6 = fig[6]
  let f7 = fig[7]
  echo "rflop: ck flop setup $&f0 $&f1 hold $&f2 $&f3, ckb flop setup $&f4 $&f5 hold $&f6 $&f7 (d rising, d falling, 1 held, 0 held)"
  let f0 = cq[0]
  let f1 = cq[1]
  let f2 = cq[2]
  let f3 = cq[3]
  echo "rflop: clock-to-q $&f0 $&f1 on ck, $&f2 $&f3 on ckb (q rising, q falling)"
else
  echo "rflop: a search failed, no figures"
end
.endc

.end
