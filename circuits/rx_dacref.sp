* ==============================================================================
* rx_dacref.sp                           trim DAC unit reference, Vgs over rhigh
* ==============================================================================

.subckt rx_dacref vbd vbp vdd vss

* ---- core ---------------------------------------------------------------------
* The follower xn2 holds the Vgs of xn1 across xr, so the unit is Vgs/R. xn1
* runs near weak inversion, where its Vgs falls with temperature, and rhigh
* falls about as fast, so the unit rises with the sense loads' gm and the
* step stays flat. xn1 takes its current from the sense bias, so the core
* has no zero-current state of its own and needs no start-up.
xpa  a     vbp   vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one sense bias unit into xn1, need not match the array
xn1  a     b     vss   vss   sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ density that cancels the load's slope
xn2  vbd   a     b     vss   sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ follower, keeps 0.21 V of Vds at ss, 1.14 V and -40 C
xr   b     vss   vss   rhigh w=1u l=14u                                                         $ about 21 kohm, 13 uA at tt, 1 um by 14 um
xpd  vbd   vbd   vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two DAC units in the source array, the mirror's master

.ends rx_dacref
