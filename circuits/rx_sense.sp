* ==============================================================================
* rx_sense.sp                               diode-load current sense, two sides
* ==============================================================================

.subckt rx_sense sp sn vbp vdd vss

* ---- loads --------------------------------------------------------------------
xnp  sp    sp    vss   vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 2 mS at 190 uA, about 500 ohm into the node
xnn  sn    sn    vss   vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ matches xnp

* ---- bias sources -------------------------------------------------------------
xpp  sp    vbp   vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 28 array units, about 190 uA into the load at tt
xpn  sn    vbp   vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xpp

.ends rx_sense
