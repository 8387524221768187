* ==============================================================================
* rx_frontend.sp                      receiver front end with trim and bias
* ==============================================================================

.subckt rx_frontend inp inn sgn c0 c1 c2 c3 c4 c5 out vdd vss

* ---- coupling -----------------------------------------------------------------
* The winding is a few ohms at DC and would swallow the DAC current, so it is
* coupled to the sense nodes through MIM capacitors. Each pulse leaves a tail
* of the opposite sign, of the pulse area over the time constant. The sense
* loads run at 500 ohm to keep that time constant at 1.5 ns with 3 pF, and the
* latch's decision kick holds against what is left.
*
* The block is drawn by layout/rx_frontend.py in a 45 um by 145 um strip
* beside its spiral. Each capacitor is tall and narrow, so that both fit side
* by side and each Metal5 plate stays under the 30 um width that needs slits.
* The top plates are on the sense nodes and the Metal5 bottom plates on the
* winding, because a bottom plate carries about 20 fF to the substrate, which
* the winding drives at a few ohms. Drawn bands, bottom to top, 45.0 um wide:
*
*   band                                                height (um)   area (um^2)
*   DAC logic NMOS, substrate ring                      2.6           117
*   n-well: PMOS load, source array, DAC switches and   22.4          1008
*     logic PMOS, with the rppd, rhigh and xn2 beside it
*   NMOS rows: rx_amp pair and tail, rx_sense loads,    14.4          647
*     bias core, rx_dacref's xn1
*   xcp, xcn                                            99.4          4471
*   total, against 6525 in the strip                   138.8         6243
xcp sp inp cap_cmim w=20.6u l=98.2u                                                              $ 3.04 pF, 1.5 ns with the 500 ohm load; top plate on sp, away from the substrate
xcn sn inn cap_cmim w=20.6u l=98.2u                                                              $ matches xcp, top plate on sn

* ---- sense, amplifier, trim, bias ---------------------------------------------
* The sense bias and the DAC units have references of their own, so that the
* trim step stays flat over temperature while the sense bias is unchanged.
xsense sp sn vbp vdd vss rx_sense
xdac   sp sn sgn c0 c1 c2 c3 c4 c5 vbd vdd vss rx_dac
xamp   sp sn out vdd vss rx_amp
xbias  vbp vdd vss rx_bias
xdref  vbd vbp vdd vss rx_dacref

.ends rx_frontend
