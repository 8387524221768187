* ==============================================================================
* clktree.sp                            forwarded clock tree, both phases, gated
* ==============================================================================

.subckt clktree in en ck ckb vdd vss

* ---- input split -------------------------------------------------------------
xmpa    inb    in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one small gate load on the latch buffer
xmna    inb    in     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmps    ack    inb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same delay as the pass gate beside it
xmns    ack    inb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmnx    inb    vdd    ackb   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always on, stands in for one inverter
xmpx    inb    vss    ackb   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sized so that ckb rises within 7 ps of its slot

* ---- ck: gate, predriver, trunk ----------------------------------------------
xmpgca  nc     ack    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ en low holds ck low
xmpgcb  nc     en     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ equal rise and fall with the stack below
xmngca  nc     ack    sgc    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ clock on the upper device, nearer the output
xmngcb  sgc    en     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ enable, static while the clock runs
xmppc   pc     nc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ fanout of four into the trunk
xmnpc   pc     nc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ rise and fall matched within 3 ps
xmptc   tc     pc     vdd    vdd  sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ drives 16 branch inputs, about 450 fF
xmntc   tc     pc     vss    vss  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 2:1 to the p side
cwtc    tc     vss    10f                                    $ wire, 50 um of Metal3 to the branch drivers

* ---- ck: this lane and the other 15 ------------------------------------------
xmpbc   ck     tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 120 ps edge into one lane at ss
xmnbc   ck     tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2:1 to the p side
cwbc    ck     vss    60f                                    $ wire, 300 um of Metal3 to the lane
xmpoc   oc     tc     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 m=15 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ one driver for each other lane
xmnoc   oc     tc     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2:1 to the p side
cwoc    oc     vss    900f                                   $ wire, 15 branches of 300 um each
xmlct   vss    oc     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 m=15 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ two rflop tails, one per lane on this phase
xmlcr   vdd    oc     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ rflop reset devices, four of 0.5 um
xmlcn   vss    oc     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ des8 clock buffer
xmlcp   vdd    oc     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ des8 clock buffer

* ---- ckb: gate, predriver, trunk ---------------------------------------------
xmpgda  nd     ackb   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ en low holds ckb low
xmpgdb  nd     en     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ equal rise and fall with the stack below
xmngda  nd     ackb   sgd    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ clock on the upper device, nearer the output
xmngdb  sgd    en     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ enable, static while the clock runs
xmppd   pd     nd     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ fanout of four into the trunk
xmnpd   pd     nd     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ rise and fall matched within 3 ps
xmptd   td     pd     vdd    vdd  sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ drives 16 branch inputs, about 450 fF
xmntd   td     pd     vss    vss  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 2:1 to the p side
cwtd    td     vss    10f                                    $ wire, 50 um of Metal3 to the branch drivers

* ---- ckb: this lane and the other 15 -----------------------------------------
xmpbd   ckb    td     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 120 ps edge into one lane at ss
xmnbd   ckb    td     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2:1 to the p side
cwbd    ckb    vss    60f                                    $ wire, 300 um of Metal3 to the lane
xmpod   od     td     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 m=15 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ one driver for each other lane
xmnod   od     td     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2:1 to the p side
cwod    od     vss    900f                                   $ wire, 15 branches of 300 um each
xmldt   vss    od     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 m=15 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ two rflop tails, one per lane on this phase
xmldr   vdd    od     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ rflop reset devices, four of 0.5 um
xmldn   vss    od     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ des8 clock buffer
xmldp   vdd    od     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ des8 clock buffer

.ends clktree
