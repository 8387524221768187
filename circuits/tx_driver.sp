* ==============================================================================
* tx_driver.sp                     H-bridge current driver, diode-set impedance
* ==============================================================================

.subckt tx_driver in en half p n vdd vss

* ==============================================================================
* Predriver
* ==============================================================================

* ---- true and complement -----------------------------------------------------
xmpi   inb    in     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ light load on the serialiser output
xmni   inb    in     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 2:1 to the p side
xmpt   in     vss    ina    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ always-on pass gate, delay of one inverter
xmnt   in     vdd    ina    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ always-on pass gate
xmpe   enb    en     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum logic
xmne   enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic

* ---- enable gating -----------------------------------------------------------
xmpa1  sa     ina    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ NOR, p side of the bridge
xmpa2  ha     enb    sa     vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ stacked pair, twice the inverter width
xmna1  ha     ina    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR
xmna2  ha     enb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR
xmpb1  sb     inb    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ NOR, n side of the bridge
xmpb2  hb     enb    sb     vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ stacked pair, twice the inverter width
xmnb1  hb     inb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR
xmnb2  hb     enb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR

* ---- buffers -----------------------------------------------------------------
xmpka  ka     ha     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ fanout of four
xmnka  ka     ha     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 to the p side
xmpkb  kb     hb     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ fanout of four
xmnkb  kb     hb     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 to the p side

* ---- gate drivers ------------------------------------------------------------
* The top and steering gates get their own drivers. The top drivers are kept
* weak because they set the 60 ps current edge, and a faster edge rings the
* primary. The steering drivers pull up harder than they pull down, so that
* both steering devices conduct through the crossover and the tail node does
* not collapse and dump its charge into the primary.
xmpta  gta    ka     vdd    vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 60 ps current edge at tt into the 48 um top gate
xmnta  gta    ka     vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ fast fall, both tops on through the crossover
xmptb  gtb    kb     vdd    vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 60 ps current edge at tt into the 48 um top gate
xmntb  gtb    kb     vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ fast fall, both tops on through the crossover
xmpsa  gsa    ka     vdd    vdd  sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u    $ fast rise into the 30 um steering gate
xmnsa  gsa    ka     vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ slow fall keeps the crossover high
xmpsb  gsb    kb     vdd    vdd  sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u    $ fast rise into the 30 um steering gate
xmnsb  gsb    kb     vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ slow fall keeps the crossover high

* ==============================================================================
* Bias
* ==============================================================================

* ---- beta multiplier ---------------------------------------------------------
* The core runs near weak inversion, where its current follows temperature
* and the kit resistor in opposite directions. Over tt, ss and ff it moves by
* about 5 %, against about 30 % for a resistor hung from the supply.
xmre   vr     enb    vdd    vdd  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u    $ header, 60 mV drop at ss keeps the output mirror saturated
xmc4   pg     pg     vr     vdd  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u      $ core mirror, 0.6 V gate drive at 50 uA
xmc3   a      pg     vr     vdd  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u      $ core mirror
xmc1   a      a      vss    vss  sg13_lv_nmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u     $ unit device, near weak inversion at 50 uA
xmc2   pg     a      sr     vss  sg13_lv_nmos w=64u l=0.26u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ eight units
xrc sr vss vss rppd w=0.5u l=4u                                                                           $ 2.2 kohm, 50 uA core current at tt

* ---- start-up ----------------------------------------------------------------
xms1   kick   vss    vr     vdd  sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak pull-up, under 5 uA when running
xms2   kick   vb     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ releases the start-up once vb is up
xms3   pg     kick   a      vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ pulls current through the core at power-up

* ---- reference ---------------------------------------------------------------
xmo    vb     pg     vr     vdd  sg13_lv_pmos w=34u l=0.13u ng=8 as=7.735p ad=6.46p ps=46.14u pd=37.04u  $ 4.25 core mirrors, 210 uA into the reference finger
xmr    vb     vb     vss    vss  sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ one finger of every tail and sink, 0.3 um against channel-length modulation
xmpd   vb     enb    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ parks the tails and sinks off while en is low
xcb vb vss cap_cmim w=15u l=15u                                                                          $ holds vb against the tail drain swing

* ---- second leg --------------------------------------------------------------
xmpo1  lo1    half   vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ NOR of half and enb
xmpo2  legon  enb    lo1    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ stacked pair
xmno1  legon  half   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR
xmno2  legon  enb    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR
xmpf   legoff legon  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ minimum logic
xmnf   legoff legon  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic
xmns   vb     legon  vbb    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ bias pass gate to the second leg
xmps   vb     legoff vbb    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ bias pass gate
xmnv   vbb    legoff vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ parks the second leg off
xcbb vbb vss cap_cmim w=10u l=10u                                                                      $ holds vbb while the pass gate settles

* ==============================================================================
* Bridge
* ==============================================================================

* ---- tails and diode sinks ---------------------------------------------------
* Each leg is a tail and a diode sink, so half drive halves both the bridge
* current and the diode bias.
xmta   s      vb     vss    vss  sg13_lv_nmos w=42u l=0.3u ng=7 as=8.88p ad=8.88p ps=50.96u pd=50.96u  $ 1.45 mA, seven reference fingers
xmtb   s      vbb    vss    vss  sg13_lv_nmos w=42u l=0.3u ng=7 as=8.88p ad=8.88p ps=50.96u pd=50.96u  $ 1.45 mA, off in half drive
xmxa   dc     vb     vss    vss  sg13_lv_nmos w=18u l=0.3u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u  $ 0.6 mA diode bias, three reference fingers
xmxb   dc     vbb    vss    vss  sg13_lv_nmos w=18u l=0.3u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u  $ 0.6 mA diode bias, off in half drive

* ---- switches ----------------------------------------------------------------
xmp1   p      gta    vdd    vdd  sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u  $ 0.2 V drop at 4.3 mA keeps dc 0.25 V up at ss
xmn1   p      gsa    s      vss  sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u      $ keeps 0.3 V across the tail at ss
xmp2   n      gtb    vdd    vdd  sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u  $ 0.2 V drop at 4.3 mA keeps dc 0.25 V up at ss
xmn2   n      gsb    s      vss  sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u      $ keeps 0.3 V across the tail at ss

* ---- output impedance --------------------------------------------------------
* The diode pair sets the output impedance (about 300 ohm across p and n) and
* damps the primary. Half of its 1.2 mA bias flows through the primary and
* adds to the swing, so the damping costs 0.6 mA of supply.
xmd1   p      p      dc     vss  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 0.6 mA each, 6 mS, near weak inversion
xmd2   n      n      dc     vss  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 0.6 mA each, 6 mS, near weak inversion

* ---- wire --------------------------------------------------------------------
cwp p  vss 10f  $ wire, 50 um of TopMetal to the spiral
cwn n  vss 10f  $ wire, 50 um of TopMetal to the spiral
cwd dc vss 4f   $ wire, 20 um of Metal2 between the diode sources

.ends tx_driver
