* ==============================================================================
* rx_latch.sp                 AC-coupled pulse latch with release, buffered
* ==============================================================================

.subckt rx_latch in rel q qb vdd vss

* ---- release inverter ---------------------------------------------------------
xpr  relb  rel   vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xnr  relb  rel   vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* ---- input coupling -----------------------------------------------------------
* g is AC coupled and held at vm, a replica of the input inverter's trip, in
* both states. While rel is high the calibration inverter drives x from in
* directly, so a SAR reads the DC offset of the whole chain while xcc already
* holds in - vm. The latch then starts at its running bias when rel falls.
xcc in g cap_cmim w=10u l=10u                                                                    $ 150 fF, passes about 85 % of the pulse to g
xpm  vm    vm    vdd   vdd   sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ a little under a quarter, for equal rise and fall delay
xnm  vm    vm    vss   vss   sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ quarter of the input inverter
xcm vm vss cap_cmim w=8.2u l=8.2u                                                                $ 100 fF, keeps vm still under the pulse at g
xpf  g     vss   vm    vdd   sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ always on and weak, so the pulse and kick stay on g
xnf  g     vdd   vm    vss   sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ always on

* ---- calibration inverter, on while rel is high -------------------------------
xpk  kp    in    vdd   vdd   sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ half the input inverter, same ratio
xpe  x     relb  kp    vdd   sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ enable
xne  x     rel   kn    vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ enable
xnk  kn    in    vss   vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the input inverter

* ---- input and forward inverters ----------------------------------------------
xpi  x     g     vdd   vdd   sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u  $ against the feedback stack, sets the hysteresis
xni  x     g     vss   vss   sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ 2:1 to the p side
xpo  y     x     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, keeps x light
xno  y     x     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 to the p side

* ---- feedback, open while rel is high -----------------------------------------
* The p stack is about 4.5 times the n stack, not two, because the negative
* pulse and its tail are the larger ones. This raises the threshold out of the
* low state. xck kicks g by about 40 mV towards the new state after each flip,
* which holds against the opposite lobe of the pulse and the tail of the
* coupling capacitors.
xpc1 pc    y     vdd   vdd   sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u $ holds x high against the tail of a negative pulse
xpc2 x     rel   pc    vdd   sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u $ release switch, same width as its stack
xnc2 x     relb  nc    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ release switch
xnc1 nc    y     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds x low
xck y g cap_cmim w=2.1u l=2.1u                                                                   $ 6.6 fF, capacitive hysteresis

* ---- output buffers -----------------------------------------------------------
* q and qb both start at x and reach the replicas three stages later, q through
* three inverters and qb through an always-on pass gate and two inverters, so
* that the two retiming-flop inputs switch together. Taking qb from y would
* add the delay of the loaded feedback node to one side only.
xpa  a     x     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ light load on the latch node
xna  a     x     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 to the p side
xpt  x     vss   b     vdd   sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ always on, sized to the delay of xpa and xna
xnt  x     vdd   b     vss   sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u $ always on
xpa2 a2    a     vdd   vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ fanout of two
xna2 a2    a     vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2:1 to the p side
xpb2 b2    b     vdd   vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches xpa2
xnb2 b2    b     vss   vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches xna2
xpq  q     a2    vdd   vdd   sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ drives the replica or clktree input and wire
xnq  q     a2    vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 to the p side
xpqb qb    b2    vdd   vdd   sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ matches xpq
xnqb qb    b2    vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches xnq

.ends rx_latch
