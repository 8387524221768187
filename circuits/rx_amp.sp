* ==============================================================================
* rx_amp.sp                         self-biased amplifier, single-ended output
* ==============================================================================

.subckt rx_amp inp inn out vdd vss

* ---- input pair ---------------------------------------------------------------
xn1  a     inp   tail  vss   sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u $ 0.7 mA a side, the charge per pulse sets the restore swing
xn2  out   inn   tail  vss   sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u $ matches xn1

* ---- mirror load --------------------------------------------------------------
xp1  a     a     vdd   vdd   sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u $ sized so that a sits at the restore stage's trip
xp2  out   a     vdd   vdd   sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u $ matches xp1

* ---- self-biased tail ---------------------------------------------------------
* The tail gate is the mirror node, so a rise of the input common mode lowers
* a and pulls the tail back. The tail runs at about 45 mV, near triode.
xn0  tail  a     vss   vss   sg13_lv_nmos w=192u l=0.13u ng=96 as=37.1p ad=36.5p ps=233u pd=228u $ wide, so 45 mV carries the pair current

.ends rx_amp
