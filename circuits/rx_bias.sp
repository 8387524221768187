* ==============================================================================
* rx_bias.sp                            constant-gm reference with start-up
* ==============================================================================

.subckt rx_bias vbp vdd vss

* ---- beta multiplier ----------------------------------------------------------
xm1  n1    n1    vss   vss   sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ unit side, long for a stable Vgs
xm2  vbp   n1    nr    vss   sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ K = 4 against xm1
xm3  vbp   vbp   vdd   vdd   sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ four array units of 6.8 uA at tt
xm4  n1    vbp   vdd   vdd   sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ matches xm3
xr nr vss vss rppd w=1u l=20u                                                                    $ about 5.4 kohm, sets the unit within 12 % over corners

* ---- start-up -----------------------------------------------------------------
* The core has a zero-current state. xs3 pulls vbp down until n1 rises, and
* xs2 then holds st low, so the start-up draws about 1 uA once running.
xs1  st    vss   vdd   vdd   sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, loses to xs2 at every corner
xs2  st    n1    vss   vss   sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ senses the running core
xs3  vbp   st    vss   vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ kick into the PMOS diode

.ends rx_bias
