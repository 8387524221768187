* ==============================================================================
* rx_dac.sp                               sign-magnitude trim current DAC
* ==============================================================================

.subckt rx_dac sp sn sgn c0 c1 c2 c3 c4 c5 vbd vdd vss

* The DAC only sources current, into the side that sgn selects, so neither
* sense load is ever starved. sgn low raises sp and moves q high. The units
* mirror rx_dacref, not the sense bias, so that the step holds over
* temperature. At full code each steering switch drops up to about 0.16 V
* (tt), and the units keep 0.28 V of Vsd against 0.16 V of Vdsat at ss,
* 1.14 V and -40 C.

* ---- sign ---------------------------------------------------------------------
xsi  sgnb  sgn   vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xsj  sgnb  sgn   vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* ---- bit 0, half a unit ------------------------------------------------------
* Two unit sources in series give half the unit current from the same drawn
* device, so the half step tracks the others (0.494 of bit 1 at tt).
xi0  c0b   c0    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj0  c0b   c0    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn0 g0    c0    vbd   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbd while the bit is set
xtp0 g0    c0b   vbd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo0  g0    c0    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs0  m0    g0    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ upper of two units in series
xh0  d0    g0    m0    vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lower of two units in series, half a unit
xa0  sp    sgn   d0    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sp while sgn is low
xb0  sn    sgnb  d0    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sn while sgn is high

* ---- bit 1, 1 unit ----------------------------------------------------------
xi1  c1b   c1    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj1  c1b   c1    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn1 g1    c1    vbd   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbd while the bit is set
xtp1 g1    c1b   vbd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo1  g1    c1    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs1  d1    g1    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 x the unit of rx_dacref
xa1  sp    sgn   d1    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sp while sgn is low
xb1  sn    sgnb  d1    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sn while sgn is high

* ---- bit 2, 2 units ---------------------------------------------------------
xi2  c2b   c2    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj2  c2b   c2    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn2 g2    c2    vbd   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbd while the bit is set
xtp2 g2    c2b   vbd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo2  g2    c2    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs2  d2    g2    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 x the unit of rx_dacref
xa2  sp    sgn   d2    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sp while sgn is low
xb2  sn    sgnb  d2    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sn while sgn is high

* ---- bit 3, 4 units ---------------------------------------------------------
xi3  c3b   c3    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj3  c3b   c3    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn3 g3    c3    vbd   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbd while the bit is set
xtp3 g3    c3b   vbd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo3  g3    c3    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs3  d3    g3    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 x the unit of rx_dacref
xa3  sp    sgn   d3    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ to sp while sgn is low
xb3  sn    sgnb  d3    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ to sn while sgn is high

* ---- bit 4, 8 units ---------------------------------------------------------
xi4  c4b   c4    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj4  c4b   c4    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn4 g4    c4    vbd   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbd while the bit is set
xtp4 g4    c4b   vbd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo4  g4    c4    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs4  d4    g4    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 x the unit of rx_dacref
xa4  sp    sgn   d4    vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ to sp while sgn is low
xb4  sn    sgnb  d4    vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ to sn while sgn is high

* ---- bit 5, 16 units --------------------------------------------------------
xi5  c5b   c5    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj5  c5b   c5    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn5 g5    c5    vbd   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbd while the bit is set
xtp5 g5    c5b   vbd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo5  g5    c5    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs5  d5    g5    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 x the unit of rx_dacref
xa5  sp    sgn   d5    vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ to sp while sgn is low
xb5  sn    sgnb  d5    vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ to sn while sgn is high
.ends rx_dac
