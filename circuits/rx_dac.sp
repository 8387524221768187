* ==============================================================================
* rx_dac.sp                               sign-magnitude trim current DAC
* ==============================================================================

.subckt rx_dac sp sn sgn c0 c1 c2 c3 c4 vbp vdd vss

* The DAC only sources current, into the side that sgn selects, so neither
* sense load is ever starved. sgn low raises sp and moves q high.

* ---- sign ---------------------------------------------------------------------
xsi  sgnb  sgn   vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xsj  sgnb  sgn   vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* ---- bit 0, 1 unit ----------------------------------------------------------
xi0  c0b   c0    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj0  c0b   c0    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn0 g0    c0    vbp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbp while the bit is set
xtp0 g0    c0b   vbp   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo0  g0    c0    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs0  d0    g0    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 x the sense bias unit
xa0  sp    sgn   d0    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sp while sgn is low, under 50 mV drop
xb0  sn    sgnb  d0    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sn while sgn is high, under 50 mV drop

* ---- bit 1, 2 units ---------------------------------------------------------
xi1  c1b   c1    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj1  c1b   c1    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn1 g1    c1    vbp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbp while the bit is set
xtp1 g1    c1b   vbp   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo1  g1    c1    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs1  d1    g1    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 x the sense bias unit
xa1  sp    sgn   d1    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sp while sgn is low, under 50 mV drop
xb1  sn    sgnb  d1    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to sn while sgn is high, under 50 mV drop

* ---- bit 2, 4 units ---------------------------------------------------------
xi2  c2b   c2    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj2  c2b   c2    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn2 g2    c2    vbp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbp while the bit is set
xtp2 g2    c2b   vbp   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo2  g2    c2    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs2  d2    g2    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 x the sense bias unit
xa2  sp    sgn   d2    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ to sp while sgn is low, under 50 mV drop
xb2  sn    sgnb  d2    vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ to sn while sgn is high, under 50 mV drop

* ---- bit 3, 8 units ---------------------------------------------------------
xi3  c3b   c3    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj3  c3b   c3    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn3 g3    c3    vbp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbp while the bit is set
xtp3 g3    c3b   vbp   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo3  g3    c3    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs3  d3    g3    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 x the sense bias unit
xa3  sp    sgn   d3    vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ to sp while sgn is low, under 50 mV drop
xb3  sn    sgnb  d3    vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ to sn while sgn is high, under 50 mV drop

* ---- bit 4, 16 units --------------------------------------------------------
xi4  c4b   c4    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xj4  c4b   c4    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtn4 g4    c4    vbp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ passes vbp while the bit is set
xtp4 g4    c4b   vbp   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ complement of the NMOS pass device
xo4  g4    c4    vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the source off
xs4  d4    g4    vdd   vdd   sg13_lv_pmos w=2u l=0.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 x the sense bias unit
xa4  sp    sgn   d4    vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ to sp while sgn is low, under 50 mV drop
xb4  sn    sgnb  d4    vdd   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ to sn while sgn is high, under 50 mV drop
.ends rx_dac
