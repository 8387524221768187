* ==============================================================================
* rx_frontend.sp                      receiver front end with trim and bias
* ==============================================================================

.subckt rx_frontend inp inn sgn c0 c1 c2 c3 c4 out vdd vss

* ---- coupling -----------------------------------------------------------------
* The winding is a few ohms at DC and would swallow the DAC current, so it is
* coupled to the sense nodes through MIM capacitors. Each pulse leaves a tail
* of the opposite sign, of the pulse area over the time constant, and the
* latch must hold against it at ff.
xcp inp sp cap_cmim w=77.5u l=77.5u                                                              $ 9 pF, 2.3 ns with the 250 ohm load
xcn inn sn cap_cmim w=77.5u l=77.5u                                                              $ matches xcp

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
