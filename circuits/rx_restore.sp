* ==============================================================================
* rx_restore.sp                            inverter pair held at mid-supply
* ==============================================================================

.subckt rx_restore in out vdd vss

* ---- first stage, transimpedance ----------------------------------------------
xp1  mid   in    vdd   vdd   sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u $ takes the amplifier's output current
xn1  mid   in    vss   vss   sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u  $ 2:1 puts the trip near mid-supply
xpf1 in    vss   mid   vdd   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ feedback gate, about 3 kohm
xnf1 in    vdd   mid   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ feedback gate

* ---- second stage, gain of two ------------------------------------------------
* The series gate pair is twice the feedback pair. The capacitor across it
* cancels the pole of the first stage, so the pulse keeps its height without
* overshoot (flat to 1 GHz at ss).
xps  mid   vss   n2    vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the feedback gate below
xns  mid   vdd   n2    vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice the feedback gate below
xcs mid n2 cap_cmim w=4.4u l=4.4u                                                                $ 30 fF, zero at the first stage's pole
xp2  out   n2    vdd   vdd   sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  $ drives the latch input and its coupling capacitor
xn2  out   n2    vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ same ratio as the first stage
xpf2 n2    vss   out   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ feedback gate
xnf2 n2    vdd   out   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback gate

* ---- wire ---------------------------------------------------------------------
* The route from rx_frontend lies outside the drawn block, whose extraction
* stops at its out pin, so its estimate sits here on the input.
cwi in vss 10f                                                                                   $ 50 um of Metal2 from rx_frontend's out
cw out vss 6f                                                                                    $ 30 um of Metal2 to rx_latch

.ends rx_restore
