* ==============================================================================
* mux2.sp                                      2:1 transmission-gate mux, buffered
* ==============================================================================

.subckt mux2 a b sel y vdd vss

* ---- select ------------------------------------------------------------------
xmps   selb   sel    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ one gate load on the clock net
xmns   selb   sel    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum device

* ---- transmission gates ------------------------------------------------------
xmna   a      selb   m      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a passes while sel is low
xmpa   a      sel    m      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ full swing at the TG output
xmnb   b      sel    m      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ b passes while sel is high
xmpb   b      selb   m      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ full swing at the TG output

* ---- output buffer -----------------------------------------------------------
xmp1   m1     m      vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ light load on the TG node
xmn1   m1     m      vss    vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ 2:1 to the p side
xmp2   y      m1     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u       $ 60 ps edge into the driver input at ss
xmn2   y      m1     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 2:1 to the p side

.ends mux2
