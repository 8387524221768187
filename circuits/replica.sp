* ==============================================================================
* replica.sp                                       data copy of the clktree path
* ==============================================================================

.subckt replica in out vdd vss

* ---- input split -------------------------------------------------------------
xmpa    inb    in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same input load as clktree on the latch
xmna    inb    in     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmps    ack    inb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the ck side of clktree
xmns    ack    inb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmnx    inb    vdd    ackb   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the ckb pass gate, load only
xmpx    inb    vss    ackb   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the ckb pass gate, load only
xmpxa   nx     ackb   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copy of the ckb gate, load only
xmpxb   nx     vdd    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copy of the ckb gate, load only
xmnxa   nx     ackb   sx     vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ copy of the ckb gate, load only
xmnxb   sx     vdd    vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ copy of the ckb gate, load only
xmpxl   vdd    nx     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ predriver input as load
xmnxl   vss    nx     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ predriver input as load

* ---- gate, predriver, trunk --------------------------------------------------
xmpgca  nc     ack    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copy of the clktree gate
xmpgcb  nc     vdd    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ enable side held off, as with en high
xmngca  nc     ack    sgc    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ copy of the clktree gate
xmngcb  sgc    vdd    vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ enable side held on, as with en high
xmppc   pc     nc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copy of the clktree predriver
xmnpc   pc     nc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copy of the clktree predriver
xmptc   tc     pc     vdd    vdd  sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ copy of the clktree trunk
xmntc   tc     pc     vss    vss  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ copy of the clktree trunk
cwtc    tc     vss    10f                                    $ wire, 50 um of Metal3 as in clktree

* ---- other branches as gate load ---------------------------------------------
* The 15 other branch inverters of clktree are copied as bare gates, without
* their Miller charge, to save their switching power in every data lane.
xmon    vss    tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 15 branch inputs of clktree
xmop    vdd    tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 m=15 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 15 branch inputs of clktree

* ---- branch ------------------------------------------------------------------
xmpbc   out    tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copy of the clktree branch
xmnbc   out    tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copy of the clktree branch
cwbc    out    vss    60f                                    $ wire, 300 um of Metal3 as in clktree
* Two rflop data pins load less than a clock pin and des8, so gate load
* makes up the difference. Set for equal delay at the typical corner.
xmrn    vss    out    vss    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ clock-pin balance
xmrp    vdd    out    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clock-pin balance

.ends replica
