* ==============================================================================
* replica.sp                                 data copy of one clktree half
* ==============================================================================

.subckt replica in out vdd vss

* ---- input load --------------------------------------------------------------
xmpl    vdd    in     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ clock pin of the clktree enable latch

* ---- gate, predriver, trunk --------------------------------------------------
xmpga   nc     in     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ copy of the clktree gate
xmpgb   nc     vdd    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ held off, as with the enable latch set
xmnga   nc     in     sg     vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u     $ copy of the clktree gate
xmngb   sg     vdd    vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u     $ held on, as with the enable latch set
xmpp    pc     nc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ copy of the clktree predriver
xmnp    pc     nc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ copy of the clktree predriver
xmpt    tc     pc     vdd    vdd  sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ copy of the clktree trunk
xmnt    tc     pc     vss    vss  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ copy of the clktree trunk
cwtc    tc     vss    10f                                                                                  $ wire, 50 um of Metal3 as in clktree

* ---- other branches as gate load ---------------------------------------------
* The 15 other branch inverters of clktree are copied as bare gates, without
* their Miller charge, to save their switching power in every data lane.
xmon    vss    tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 15 branch inputs of clktree
xmop    vdd    tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 m=15 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 15 branch inputs of clktree

* ---- branch ------------------------------------------------------------------
xmpb    out    tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ copy of the clktree branch
xmnb    out    tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ copy of the clktree branch
cwb     out    vss    60f                                                                                  $ wire, 300 um of Metal3 as in clktree
* Two rflop data pins load less than a clock pin and the des8 and divider
* buffers, so gate load makes up the difference at the typical corner.
xmrn    vss    out    vss    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ clock-pin balance
xmrp    vdd    out    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ clock-pin balance

.ends replica
