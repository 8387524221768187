* ==============================================================================
* dff.sp                                   rising-edge master-slave flop, TG type
* ==============================================================================

.subckt dff d ck q vdd vss

* ---- local clock -------------------------------------------------------------
xmpc1  ckn    ck     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ one gate load on the clock net
xmnc1  ckn    ck     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum device
xmpc2  ckp    ckn    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives four TG gates
xmnc2  ckp    ckn    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum device

* ---- master, transparent while ck is low -------------------------------------
xmnm1  d      ckn    m1     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input TG, minimum
xmpm1  d      ckp    m1     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input TG, minimum
xmpm2  m2     m1     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ drives the slave TG and keeper
xmnm2  m2     m1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum device
xmpm3  m3     m2     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ weak keeper, loses to the input TG
xmnm3  m3     m2     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xmnm4  m3     ckp    m1     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ keeper TG, closed while ck is high
xmpm4  m3     ckn    m1     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ keeper TG

* ---- slave, transparent while ck is high -------------------------------------
xmns1  m2     ckp    s1     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ slave TG, minimum
xmps1  m2     ckn    s1     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ slave TG, minimum
xmps2  s2     s1     vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ keeper loop, minimum
xmns2  s2     s1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ keeper loop, minimum
xmps3  s3     s2     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ weak keeper, loses to the slave TG
xmns3  s3     s2     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper
xmns4  s3     ckn    s1     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ keeper TG, closed while ck is low
xmps4  s3     ckp    s1     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ keeper TG

* ---- output ------------------------------------------------------------------
xmpq   q      s1     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives a mux TG or half latch plus wire
xmnq   q      s1     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2:1 to the p side

.ends dff
