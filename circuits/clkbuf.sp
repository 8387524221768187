* ==============================================================================
* clkbuf.sp                                  non-inverting phase and data buffer
* ==============================================================================

.subckt clkbuf in out vdd vss

* ---- input stage -------------------------------------------------------------
xmp1   mid    in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small input load on the bench source resistor
xmn1   mid    in     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2:1 to the p side for a centred threshold

* ---- output stage ------------------------------------------------------------
xmp2   out    mid    vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ 30 ps edge into 100 fF of ck250 net at ss
xmn2   out    mid    vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ fanout of four from the input stage

.ends clkbuf
