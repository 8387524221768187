* ==============================================================================
* rx_frontend.sp                      receiver front end with trim and bias
* ==============================================================================

.subckt rx_frontend inp inn sgn c0 c1 c2 c3 c4 out vdd vss

* ---- coupling -----------------------------------------------------------------
* The winding is a few ohms at DC and would swallow the DAC current, so it is
* coupled to the sense nodes through MIM capacitors. Each pulse leaves a tail
* of the opposite sign, of the pulse area over the time constant. The sense
* loads run at 500 ohm to keep that time constant at 1.5 ns with 3 pF, and the
* latch's decision kick holds against what is left.
*
* The drawn block must fit a 45 um by 145 um strip beside its spiral. Rough
* areas, devices with a 1.5 allowance for wells, guard rings and routing:
*
*   part                               devices (um^2)   with allowance (um^2)
*   xcp, xcn, 45 um square each        4050             4140
*   rx_amp, 416 um of gate width       620              930
*   rx_sense, loads and 56 sources     250              380
*   rx_dac, 31 units and switches      190              290
*   rx_bias, rppd and core             70               110
*   total, against 6525 in the strip  5180             5850
xcp inp sp cap_cmim w=45u l=45u                                                                  $ 3 pF, 1.5 ns with the 500 ohm load
xcn inn sn cap_cmim w=45u l=45u                                                                  $ matches xcp

* ---- sense, amplifier, trim, bias ---------------------------------------------
xsense sp sn vbp vdd vss rx_sense
xdac   sp sn sgn c0 c1 c2 c3 c4 vbp vdd vss rx_dac
xamp   sp sn out vdd vss rx_amp
xbias  vbp vdd vss rx_bias

* ---- wire ---------------------------------------------------------------------
cwp sp vss 8f                                                                                    $ 40 um of Metal2 from the capacitor to the sense pair
cwn sn vss 8f                                                                                    $ matches cwp
cwo out vss 10f                                                                                  $ 50 um of Metal2 to rx_restore

.ends rx_frontend
