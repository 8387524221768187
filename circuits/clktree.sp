* ==============================================================================
* clktree.sp                        forwarded clock tree, ck and ckb, gated
* ==============================================================================

.subckt clktree in inb en ck ckb vdd vss

* ==============================================================================
* ck half, from the clock latch's q
* ==============================================================================

* ---- enable latch ------------------------------------------------------------
* The latch sets only while in is low, so ck starts on a whole pulse. It
* clears as soon as en falls, so a released clock latch never reaches ck.
xmpea   enbc   en     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ minimum logic
xmnea   enbc   en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmpes   sc     enbc   vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ set stack, wide against the keeper
xmpec   lc     in     sc     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ set only while in is low
xmnec   lc     enbc   vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ asynchronous clear
xmpek   lcb    lc     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ keeper loop
xmnek   lcb    lc     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper loop
xmpew   lc     lcb    vdd    vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmnew   lc     lcb    vss    vss  sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ weak keeper

* ---- gate, delay, predriver, trunk -------------------------------------------
xmpgca  nc     in     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ equal rise and fall with the stack below
xmpgcb  nc     lc     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ lc low holds ck low
xmngca  nc     in     sgc    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u     $ clock on the upper device, nearer the output
xmngcb  sgc    lc     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u     $ static while the clock runs
* The gate output is loaded with a MIM capacitor that replica does not copy,
* so ck and ckb sample 46 ps later than the data path's copy at ss (29 ps at
* tt, 19 ps at ff) and land nearer the middle of their eyes.
xcdc    nc     vss    cap_cmim w=3.5u l=3.5u                                                               $ 19 fF on the gate's own drive
xmppc   pc     nc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ fanout of four into the trunk
xmnpc   pc     nc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ 2:1 to the p side
xmptc   tc     pc     vdd    vdd  sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ drives 16 branch inputs, about 450 fF
xmntc   tc     pc     vss    vss  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ 2:1 to the p side
cwtc    tc     vss    10f                                                                                  $ wire, 50 um of Metal3 to the branch drivers

* ---- this lane and the other 15 ----------------------------------------------
xmpbc   ck     tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ 120 ps edge into one lane at ss
xmnbc   ck     tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ 2:1 to the p side
cwbc    ck     vss    60f                                                                                  $ wire, 300 um of Metal3 to the lane
xmpoc   oc     tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 m=15 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ one driver for each other lane
xmnoc   oc     tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 2:1 to the p side
cwoc    oc     vss    900f                                                                                 $ wire, 15 branches of 300 um each
xmlct   vss    oc     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 m=15 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ rflop tail, one per lane
xmlcr   vdd    oc     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ rflop reset devices, four of 0.5 um
xmlcn   vss    oc     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ des8 clock buffer
xmlcp   vdd    oc     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ des8 clock buffer

* ==============================================================================
* ckb half, from the clock latch's qb, a copy of the ck half
* ==============================================================================

* ---- enable latch ------------------------------------------------------------
* The ckb latch takes the ck latch's output, so ckb always starts 500 ps after
* the first ck edge and the word clock counts from a known edge.
xmpeb   enbd   lc     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ minimum logic
xmneb   enbd   lc     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmpds   sd     enbd   vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ set stack, wide against the keeper
xmped   ld     inb    sd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ set only while inb is low
xmned   ld     enbd   vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ asynchronous clear
xmpdk   ldb    ld     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ keeper loop
xmndk   ldb    ld     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper loop
xmpdw   ld     ldb    vdd    vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmndw   ld     ldb    vss    vss  sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ weak keeper

* ---- gate, delay, predriver, trunk -------------------------------------------
xmpgda  nd     inb    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ copy of the ck gate
xmpgdb  nd     ld     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ ld low holds ckb low
xmngda  nd     inb    sgd    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u     $ copy of the ck gate
xmngdb  sgd    ld     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u     $ copy of the ck gate
xcdd    nd     vss    cap_cmim w=3.5u l=3.5u                                                               $ copy of the ck delay
xmppd   pd     nd     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ copy of the ck predriver
xmnpd   pd     nd     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ copy of the ck predriver
xmptd   td     pd     vdd    vdd  sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ copy of the ck trunk
xmntd   td     pd     vss    vss  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ copy of the ck trunk
cwtd    td     vss    10f                                                                                  $ wire, 50 um of Metal3 to the branch drivers

* ---- this lane and the other 15 ----------------------------------------------
xmpbd   ckb    td     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ copy of the ck branch
xmnbd   ckb    td     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ copy of the ck branch
cwbd    ckb    vss    60f                                                                                  $ wire, 300 um of Metal3 to the lane
xmpod   od     td     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 m=15 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ one driver for each other lane
xmnod   od     td     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 2:1 to the p side
cwod    od     vss    900f                                                                                 $ wire, 15 branches of 300 um each
xmldt   vss    od     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 m=15 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ rflop tail, one per lane
xmldr   vdd    od     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ rflop reset devices, four of 0.5 um
xmldn   vss    od     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ des8 clock buffer
xmldp   vdd    od     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ des8 clock buffer

.ends clktree
