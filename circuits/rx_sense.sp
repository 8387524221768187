* ==============================================================================
* rx_sense.sp                               diode-load current sense, two sides
* ==============================================================================

.subckt rx_sense sp sn vbp vdd vss

* ---- loads --------------------------------------------------------------------
xnp  sp    sp    vss   vss   sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u  $ 4 mS at 380 uA, about 250 ohm into the node
xnn  sn    sn    vss   vss   sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u  $ matches xnp

* ---- bias sources -------------------------------------------------------------
xpp  sp    vbp   vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 28 DAC units, so the trim step follows the load
xpn  sn    vbp   vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xpp

.ends rx_sense
