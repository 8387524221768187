* ==============================================================================
* rx_div.sp                      shared word-clock divider with reset
* ==============================================================================

* A two-stage Johnson counter on ck. Reset holds both stages at 0, so the
* first ck edge after release raises qa and the word clock. The word clock
* reaches the word registers about 500 ps after ck, midway between shift
* register moves, and on its second edge they take the four bit pairs that
* the rflops sampled on the first four ck edges.

.subckt rx_div ck ckb rst wck ck250_rx vdd vss

* ---- clock and reset inputs --------------------------------------------------
xmpi1   cn     ck     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ same pin load as the des8 clock buffer
xmni1   cn     ck     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 2:1 to the p side
xmpi2   cp     cn     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ drives eight TG gates
xmni2   cp     cn     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 2:1 to the p side
xmpd1   ckd    ckb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ same load on ckb as on ck
xmnd1   ckd    ckb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ same load on ckb as on ck
xmpr    rstb   rst    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ minimum logic
xmnr    rstb   rst    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic

* ==============================================================================
* Stage a, d = not qb
* ==============================================================================

* ---- master, transparent while ck is low -------------------------------------
xmna1   nb     cn     ma1    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ input TG, minimum
xmpa1   nb     cp     ma1    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ input TG, minimum
xmpa2   ma2    ma1    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ NAND with rstb, reset forces ma2 high
xmpa3   ma2    rstb   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ NAND with rstb
xmna2   ma2    ma1    xa     vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ stack of two, twice the dff width
xmna3   xa     rstb   vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ stack of two
xmpa4   ma3    ma2    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the input TG
xmna4   ma3    ma2    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xmna5   ma3    cp     ma1    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG, closed while ck is high
xmpa5   ma3    cn     ma1    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG

* ---- slave, transparent while ck is high -------------------------------------
xmna6   ma2    cp     sa1    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ slave TG, minimum
xmpa6   ma2    cn     sa1    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ slave TG, minimum
xmpa7   ya     rst    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ NOR with rst, reset forces sa2 low
xmpa8   sa2    sa1    ya     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ stack of two
xmna7   sa2    sa1    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper loop, minimum
xmna8   sa2    rst    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper loop, minimum
xmpa9   sa3    sa2    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the slave TG
xmna9   sa3    sa2    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xmnaa   sa3    cn     sa1    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG, closed while ck is low
xmpaa   sa3    cp     sa1    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG
xmpaq   qa     sa1    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ drives stage b and the word-clock predriver
xmnaq   qa     sa1    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 2:1 to the p side

* ==============================================================================
* Stage b, d = qa
* ==============================================================================

* ---- master, transparent while ck is low -------------------------------------
xmnb1   qa     cn     mb1    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ input TG, minimum
xmpb1   qa     cp     mb1    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ input TG, minimum
xmpb2   mb2    mb1    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ NAND with rstb, reset forces mb2 high
xmpb3   mb2    rstb   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ NAND with rstb
xmnb2   mb2    mb1    xb     vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ stack of two, twice the dff width
xmnb3   xb     rstb   vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ stack of two
xmpb4   mb3    mb2    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the input TG
xmnb4   mb3    mb2    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xmnb5   mb3    cp     mb1    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG, closed while ck is high
xmpb5   mb3    cn     mb1    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG

* ---- slave, transparent while ck is high -------------------------------------
xmnb6   mb2    cp     sb1    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ slave TG, minimum
xmpb6   mb2    cn     sb1    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ slave TG, minimum
xmpb7   yb     rst    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ NOR with rst, reset forces sb2 low
xmpb8   sb2    sb1    yb     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ stack of two
xmnb7   sb2    sb1    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper loop, minimum
xmnb8   sb2    rst    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper loop, minimum
xmpb9   sb3    sb2    vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the slave TG
xmnb9   sb3    sb2    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xmnba   sb3    cn     sb1    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG, closed while ck is low
xmpba   sb3    cp     sb1    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper TG
xmpbq   qb     sb1    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ feedback only
xmnbq   qb     sb1    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback only
xmpbn   nb     qb     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ buffers sb1 from the stage a input TG
xmnbn   nb     qb     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ buffers sb1 from the stage a input TG

* ==============================================================================
* Word clock to 16 lanes and the FIFO
* ==============================================================================

* ---- predriver and trunk -----------------------------------------------------
xmpw1   wp     qa     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ fanout of four from qa
xmnw1   wp     qa     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 2:1 to the p side
xmpw2   wq     wp     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ fanout of four into the trunk
xmnw2   wq     wp     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 2:1 to the p side
xmpw3   wt     wq     vdd    vdd  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ drives 17 branch inputs, about 130 fF
xmnw3   wt     wq     vss    vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ 2:1 to the p side
cwwt    wt     vss    10f                                                                                  $ wire, 50 um of Metal3 to the branch drivers

* ---- this lane, the other 15 and the FIFO ------------------------------------
xmpwb   wck    wt     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ 100 ps edge into one lane at ss
xmnwb   wck    wt     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 2:1 to the p side
cwwb    wck    vss    60f                                                                                  $ wire, 300 um of Metal3 to the lane
xmpwo   wo     wt     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 m=15 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ one driver for each other lane
xmnwo   wo     wt     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 to the p side
cwwo    wo     vss    900f                                                                                 $ wire, 15 branches of 300 um each
xmlwn   vss    wo     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=15 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ des8 word-clock buffer
xmlwp   vdd    wo     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ des8 word-clock buffer
xmpwf   ck250_rx wt   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ FIFO write clock, apart from the lanes
xmnwf   ck250_rx wt   vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 2:1 to the p side

.ends rx_div
