* ==============================================================================
* rflop.sp                           sense-amplifier retiming flop with SR latch
* ==============================================================================

.subckt rflop d db ck q vdd vss

* ---- data delay --------------------------------------------------------------
* Two inverters delay the data by the sense amplifier's own latency, so the
* aperture sits on the ck pin. The input pair sees d and db swapped once.
xmd1    dn     d      vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 4.6 fF on each data pin
xmd2    dn     d      vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmd3    dbn    db     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 4.6 fF on each data pin
xmd4    dbn    db     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmd5    dd     dn     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ with the input pair, centres setup and hold at ss
xmd6    dd     dn     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmd7    dbd    dbn    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ with the input pair, centres setup and hold at ss
xmd8    dbd    dbn    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side

* ---- sense amplifier ---------------------------------------------------------
xmt     tail   ck     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ fast turn-on narrows the aperture
xmi1    xs     dd     tail   vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ light load on dd, full-swing inputs
xmi2    xr     dbd    tail   vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ light load on dbd, full-swing inputs
xmn1    sb     rb     xs     vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 times the p pair for regeneration gain
xmn2    rb     sb     xr     vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 times the p pair for regeneration gain
xmp1    sb     rb     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the high side during evaluation
xmp2    rb     sb     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the high side during evaluation
xmr1    sb     ck     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets well inside the 500 ps of ck low
xmr2    rb     ck     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets well inside the 500 ps of ck low
xmr3    xs     ck     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the memory of the last bit
xmr4    xr     ck     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the memory of the last bit

* ---- SR latch ----------------------------------------------------------------
xms1    qi     sb     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sets on sb low
xms2    qi     qbi    vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ hold while both inputs are high
xms3    qi     sb     ns     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of two
xms4    ns     qbi    vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of two
xms5    qbi    rb     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ resets on rb low
xms6    qbi    qi     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ hold while both inputs are high
xms7    qbi    rb     nr     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of two
xms8    nr     qi     vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stack of two

* ---- output ------------------------------------------------------------------
xmo1    q      qbi    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a des8 flop and 10 um of wire
xmo2    q      qbi    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmo3    qd     qi     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same load on both latch nodes
xmo4    qd     qi     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same load on both latch nodes

.ends rflop
