* ==============================================================================
* des8.sp                               1:8 deserialiser, self-starting dividers
* ==============================================================================

* Bit order. The rflop on ck gives de and the rflop on ckb gives do, and the
* bit on de was sampled 500 ps before the one on do. Both shift registers
* move on ck, so after an edge e0 holds the even bit s[2k] and o0 the odd bit
* s[2k+1], with e3 and o3 three pairs older. The word register takes
* q0..q7 = e3 o3 e2 o2 e1 o1 e0 o0 = s[n]..s[n+7] on the rising edge of
* ck250_rx, with n even and its multiple of 8 left to the lane's word search.
* The words change just after ck250_rx rises and hold for its whole period.

* The dividers are plain toggle flops, each of whose states lies on the count
* cycle, so they need no reset and start from whatever state power-up leaves.
* ck500 toggles on ckb, which places the word clock near the middle of the
* 1 ns in which the shift registers hold still.

.subckt des8 de do ck ckb q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss

* ---- clock buffers -----------------------------------------------------------
xmpc1   ckn    ck     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same pin load on ck and ckb
xmnc1   ckn    ck     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmpc2   cki    ckn    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives eight flop clock pins and wire
xmnc2   cki    ckn    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 to the p side
xmpb1   ckbn   ckb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same pin load on ck and ckb
xmnb1   ckbn   ckb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmpb2   ckbi   ckbn   vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one flop clock pin
xmnb2   ckbi   ckbn   vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
cwck    cki    vss    5f                                     $ wire, 25 um of Metal2 along the registers

* ---- shift registers ---------------------------------------------------------
xe0     de     cki    e0     vdd    vss    dff
xe1     e0     cki    e1     vdd    vss    dff
xe2     e1     cki    e2     vdd    vss    dff
xe3     e2     cki    e3     vdd    vss    dff
xo0     do     cki    o0     vdd    vss    dff
xo1     o0     cki    o1     vdd    vss    dff
xo2     o1     cki    o2     vdd    vss    dff
xo3     o2     cki    o3     vdd    vss    dff

* ---- dividers ----------------------------------------------------------------
xd2     t2     ckbi   ck500  vdd    vss    dff
xmpt2   t2     ck500  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback inverter, minimum
xmnt2   t2     ck500  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 to the p side
xd4     t4     ck500  ck250  vdd    vss    dff
xmpt4   t4     ck250  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback inverter, minimum
xmnt4   t4     ck250  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2:1 to the p side

* ---- word clock --------------------------------------------------------------
xmpw1   wckn   ck250  vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the divider output
xmnw1   wckn   ck250  vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 to the p side
xmpw2   wck    wckn   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives eight flop clock pins and wire
xmnw2   wck    wckn   vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 to the p side
xmpr2   ck250_rx wckn   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the wire to the FIFO, apart from wck
xmnr2   ck250_rx wckn   vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 to the p side
cwwck   wck    vss    5f                                     $ wire, 25 um of Metal2 along the registers

* ---- word register -----------------------------------------------------------
xq0     e3     wck    q0     vdd    vss    dff
xq1     o3     wck    q1     vdd    vss    dff
xq2     e2     wck    q2     vdd    vss    dff
xq3     o2     wck    q3     vdd    vss    dff
xq4     e1     wck    q4     vdd    vss    dff
xq5     o1     wck    q5     vdd    vss    dff
xq6     e0     wck    q6     vdd    vss    dff
xq7     o0     wck    q7     vdd    vss    dff

.ends des8
