* ==============================================================================
* ser8.sp                                      8:1 serialiser tree, 2 Gb/s output
* ==============================================================================

* ------------------------------------------------------------------------------
* Half latch, transparent while ck is low
* ------------------------------------------------------------------------------

.subckt ser8_latch d ck ckb q vdd vss

xmn1   d      ckb    x      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input TG, minimum
xmp1   d      ck     x      vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input TG, minimum
xmp2   xb     x      vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ forward inverter, drives keeper and output
xmn2   xb     x      vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum device
xmp3   xk     xb     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ weak keeper, loses to the input TG
xmn3   xk     xb     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xmn4   xk     ck     x      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ keeper TG, closed while ck is high
xmp4   xk     ckb    x      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ keeper TG
xmpq   q      xb     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ drives a mux TG plus wire
xmnq   q      xb     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 2:1 to the p side

.ends ser8_latch

* ------------------------------------------------------------------------------
* Serialiser
* ------------------------------------------------------------------------------

* Latency. The word captured at a rising edge of ck250 leaves in the order d0
* to d7, with d0 starting at the falling edge of ck1g 3.5 ns after that edge.
* Through the last mux2 the first bit reaches out 3.71 ns after the ck250 edge
* at its clkbuf input at tt (3.79 ns at ss, 3.66 ns at ff).

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ck1gb out vdd vss

* ---- local inverted clocks ---------------------------------------------------
xmp250 ck250b ck250  vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ drives four half latches
xmn250 ck250b ck250  vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 2:1 to the p side
xmp500 ck500b ck500  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives two half latches
xmn500 ck500b ck500  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum device

* ---- input flops on ck250 ----------------------------------------------------
xf0   d0     ck250  q0     vdd    vss    dff
xf1   d1     ck250  q1     vdd    vss    dff
xf2   d2     ck250  q2     vdd    vss    dff
xf3   d3     ck250  q3     vdd    vss    dff
xf4   d4     ck250  q4     vdd    vss    dff
xf5   d5     ck250  q5     vdd    vss    dff
xf6   d6     ck250  q6     vdd    vss    dff
xf7   d7     ck250  q7     vdd    vss    dff

* ---- 8:4 on ck250 ------------------------------------------------------------
* The b inputs go through latches open while ck250 is low, so that they change
* at its falling edge and hold across the rising edge that selects them.
xl4   q4     ck250  ck250b r4     vdd    vss    ser8_latch
xl5   q5     ck250  ck250b r5     vdd    vss    ser8_latch
xl6   q6     ck250  ck250b r6     vdd    vss    ser8_latch
xl7   q7     ck250  ck250b r7     vdd    vss    ser8_latch
xm10  q0     r4     ck250  s0     vdd    vss    mux2
xm11  q2     r6     ck250  s1     vdd    vss    mux2
xm12  q1     r5     ck250  s2     vdd    vss    mux2
xm13  q3     r7     ck250  s3     vdd    vss    mux2

* ---- 4:2 on ck500 ------------------------------------------------------------
* These half latches and the one on ck1g close on the edge that moves their
* input, so their hold rests on the select-to-output delay of the mux2 ahead.
xl1   s1     ck500  ck500b r1     vdd    vss    ser8_latch
xl3   s3     ck500  ck500b r3     vdd    vss    ser8_latch
xm20  s0     r1     ck500  ta     vdd    vss    mux2
xm21  s2     r3     ck500  tb     vdd    vss    mux2

* ---- 2:1 on ck1g -------------------------------------------------------------
xlb   tb     ck1g   ck1gb  rb     vdd    vss    ser8_latch
xm30  ta     rb     ck1g   out    vdd    vss    mux2

* ---- wire --------------------------------------------------------------------
cw250 ck250 vss 15f  $ wire, 75 um of Metal2 along 16 clock pins
cw500 ck500 vss 8f   $ wire, 40 um of Metal2 to four cells
cw1g  ck1g  vss 4f   $ wire, 20 um of Metal2 to the last stage
cw1gb ck1gb vss 4f   $ wire, 20 um of Metal2 to the last latch
cwout out   vss 10f  $ wire, 50 um of Metal3 to the driver

.ends ser8
