* ==============================================================================
* lane.sp                               one data lane and the clock lane
* ==============================================================================

* The data lane and the forwarded clock lane of one slice, from the TX die's
* bench phases to the RX die's words. The aggressor spiral of each coupler is
* brought out so that the bench can drive it. Supplies are split so that the
* energy of the data lane and of the clock path can be read apart.

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck250_in ck500_in ck1g_in ck1gb_in ck1gq_in
+ en half rel clken rst sgn_d c0_d c1_d c2_d c3_d c4_d c5_d
+ sgn_c c0_c c1_c c2_c c3_c c4_c c5_c
+ ap_d an_d ap_c an_c q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx
+ vdd_txd vdd_txc vdd_rxd vdd_rxc vss

* ---- TX die: phase buffers ---------------------------------------------------
xck250 ck250_in ck250  vdd_txd vss clkbuf
xck500 ck500_in ck500  vdd_txd vss clkbuf
xck1g  ck1g_in  ck1g   vdd_txd vss clkbuf
xck1gb ck1gb_in ck1gb  vdd_txd vss clkbuf
xck1gq ck1gq_in ck1g_q vdd_txc vss clkbuf

* ---- TX die: data lane -------------------------------------------------------
xser  d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ck1gb txd vdd_txd vss ser8
xdrvd txd en half tp_d tn_d vdd_txd vss tx_driver

* ---- TX die: clock lane ------------------------------------------------------
xmuxc vss vdd_txc ck1g_q txc vdd_txc vss mux2
xdrvc txc en half tp_c tn_c vdd_txc vss tx_driver

* ---- channel -----------------------------------------------------------------
xcpd tp_d tn_d rp_d rn_d ap_d an_d vss coupler
xcpc tp_c tn_c rp_c rn_c ap_c an_c vss coupler

* ---- RX die: data lane -------------------------------------------------------
xfed rp_d rn_d sgn_d c0_d c1_d c2_d c3_d c4_d c5_d fe_d vdd_rxd vss rx_frontend
xrsd fe_d rs_d vdd_rxd vss rx_restore
xltd rs_d rel q_d qb_d vdd_rxd vss rx_latch
xrpq q_d  dq  vdd_rxd vss replica
xrpb qb_d dqb vdd_rxd vss replica
xfle dq dqb ck  de vdd_rxd vss rflop
xflo dq dqb ckb do vdd_rxd vss rflop
xdes de do ck ckb wck q0 q1 q2 q3 q4 q5 q6 q7 vdd_rxd vss des8

* ---- RX die: clock lane ------------------------------------------------------
xfec rp_c rn_c sgn_c c0_c c1_c c2_c c3_c c4_c c5_c fe_c vdd_rxc vss rx_frontend
xrsc fe_c rs_c vdd_rxc vss rx_restore
xltc rs_c rel q_c qb_c vdd_rxc vss rx_latch
xtree q_c qb_c clken ck ckb vdd_rxc vss clktree
xdiv ck ckb rst wck ck250_rx vdd_rxc vss rx_div

* ---- wire --------------------------------------------------------------------
cw_tpd  tp_d  vss 8f                                       $ 40 um of TopMetal1, driver to spiral
cw_tnd  tn_d  vss 8f                                       $ 40 um of TopMetal1, driver to spiral
cw_tpc  tp_c  vss 8f                                       $ 40 um of TopMetal1, driver to spiral
cw_tnc  tn_c  vss 8f                                       $ 40 um of TopMetal1, driver to spiral
cw_rpd  rp_d  vss 8f                                       $ 40 um of TopMetal1, spiral to sense
cw_rnd  rn_d  vss 8f                                       $ 40 um of TopMetal1, spiral to sense
cw_rpc  rp_c  vss 8f                                       $ 40 um of TopMetal1, spiral to sense
cw_rnc  rn_c  vss 8f                                       $ 40 um of TopMetal1, spiral to sense
cw_txd  txd   vss 4f                                       $ 20 um of Metal2, ser8 to predriver
cw_txc  txc   vss 4f                                       $ 20 um of Metal2, mux to predriver
cw_qd   q_d   vss 3f                                       $ synchroniser pin and 10 um of Metal2
cw_qc   q_c   vss 3f                                       $ synchroniser pin and 10 um of Metal2
cw_qbc  qb_c  vss 2f                                       $ 10 um of Metal2 to clktree
cw_qbd  qb_d  vss 2f                                       $ 10 um of Metal2 to the replica
cw_rst  rst   vss 20f                                      $ 100 um of Metal2 from the RX logic
cw_ckrx ck250_rx vss 20f                                   $ 100 um of Metal3 to the FIFO
cw_de   de    vss 3f                                       $ 10 um of Metal2 into des8
cw_do   do    vss 3f                                       $ 10 um of Metal2 into des8

.ends lane
