* ==============================================================================
* replica.sp                            half-width copy of one clktree half
* ==============================================================================

* Every stage after the input is half the width of its clktree copy and drives
* half the load, so the delay matches at half the switching energy. The input
* gate keeps the full clktree load on the latch output, so q_d and q_c switch
* alike.

.subckt replica in out vdd vss

* ---- input load --------------------------------------------------------------
xmpl    vdd    in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ clock pin of the clktree enable latch
xmpi    vdd    in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ other half of the clktree gate input
xmni    vss    in     vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ other half of the clktree gate input

* ---- gate, predriver, trunk --------------------------------------------------
xmpga   nc     in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ half the clktree gate
xmpgb   nc     vdd    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ held off, as with the enable latch set
xmnga   nc     in     sg     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ half the clktree gate
xmngb   sg     vdd    vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ held on, as with the enable latch set
xmpp    pc     nc     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ half the clktree predriver
xmnp    pc     nc     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ half the clktree predriver
xmpt    tc     pc     vdd    vdd  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ half the clktree trunk
xmnt    tc     pc     vss    vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ half the clktree trunk
cwtc    tc     vss    5f                                                                                   $ wire, 25 um of Metal3

* ---- other branches as gate load ---------------------------------------------
* The 15 other branch inverters of clktree are copied as bare gates, without
* their Miller charge, to save their switching power in every data lane.
xmon    vss    tc     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 15 branch inputs at half width
xmop    vdd    tc     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 15 branch inputs at half width

* ---- branch ------------------------------------------------------------------
* Two rflop data pins do not scale with the copy, so the wire is cut to 12 fF
* for equal rising delay with clktree at the typical corner.
xmpb    out    tc     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ half the clktree branch
xmnb    out    tc     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ half the clktree branch
cwb     out    vss    12f                                                                                  $ wire, 60 um of Metal3 to the rflops
xmrn    vss    out    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ clock-pin balance

.ends replica
