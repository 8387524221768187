* ==============================================================================
* des8.sp                             1:8 deserialiser on the shared word clock
* ==============================================================================

* The rflop on ck gives de and the rflop on ckb gives do, so the bit on de was
* sampled 500 ps before the one on do. de is retimed on ckb first, because de
* changes one rflop clock-to-q after ck and the shift registers' clock is only
* two inverters behind it. Both shift registers then move on ck, so after a ck
* edge e0 holds the even bit s[2k] and o0 the odd bit s[2k+1], with e3 and o3
* three pairs older. The word register takes q0..q7 = e3 o3 e2 o2 e1 o1 e0 o0
* = s[n]..s[n+7] on the rising edge of wck from rx_div, which comes about
* 300 ps after the shift registers move.

.subckt des8 de do ck ckb wck q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* ---- clock buffers -----------------------------------------------------------
xmpc1   ckn    ck     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ same pin load on ck and ckb
xmnc1   ckn    ck     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 2:1 to the p side
xmpc2   cki    ckn    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ drives eight flop clock pins and wire
xmnc2   cki    ckn    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 2:1 to the p side
xmpb1   ckbn   ckb    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ same pin load on ck and ckb
xmnb1   ckbn   ckb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 2:1 to the p side
xmpb2   ckbi   ckbn   vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ drives one flop clock pin
xmnb2   ckbi   ckbn   vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 2:1 to the p side
xmpw1   wckn   wck    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ light load on the rx_div branch
xmnw1   wckn   wck    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 2:1 to the p side
xmpw2   wcki   wckn   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ drives eight flop clock pins and wire
xmnw2   wcki   wckn   vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 2:1 to the p side
cwck    cki    vss    5f                                                                                   $ wire, 25 um of Metal2 along the registers
cwwck   wcki   vss    5f                                                                                   $ wire, 25 um of Metal2 along the registers

* ---- shift registers ---------------------------------------------------------
xr0     de     ckbi   r0     vdd    vss    dff
xe0     r0     cki    e0     vdd    vss    dff
xe1     e0     cki    e1     vdd    vss    dff
xe2     e1     cki    e2     vdd    vss    dff
xe3     e2     cki    e3     vdd    vss    dff
xo0     do     cki    o0     vdd    vss    dff
xo1     o0     cki    o1     vdd    vss    dff
xo2     o1     cki    o2     vdd    vss    dff
xo3     o2     cki    o3     vdd    vss    dff

* ---- word register -----------------------------------------------------------
xq0     e3     wcki   q0     vdd    vss    dff
xq1     o3     wcki   q1     vdd    vss    dff
xq2     e2     wcki   q2     vdd    vss    dff
xq3     o2     wcki   q3     vdd    vss    dff
xq4     e1     wcki   q4     vdd    vss    dff
xq5     o1     wcki   q5     vdd    vss    dff
xq6     e0     wcki   q6     vdd    vss    dff
xq7     o0     wcki   q7     vdd    vss    dff

.ends des8
