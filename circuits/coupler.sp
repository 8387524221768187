* ==============================================================================
* coupler.sp                         stacked-spiral transformer with aggressor
* ==============================================================================

* Lumped transformer after "AC Coupled Interconnect for Dense 3-D ICs",
* Section IV-D (Fig. 6). Every spiral is a square 5-turn winding of 4.5 um
* TopMetal2 at 2 um space, 100 um outside, with a 6 um TopMetal1 underpass.
* Geometry, resistance, ladder fit and filament couplings come from
* myscoil/spiral.py.
*
* All three spirals are translated copies wound the same way, entered at the
* outer end (tp, rp, ap). The coefficients on the main inductors are:
*
*   pair                                      k         source
*   primary to secondary, 20 um above         +0.25     the specification's
*   aggressor to primary, 150 um, same die    -0.0101   Neumann filament model
*   aggressor to secondary, 150 um and 20 um  -0.0087   Neumann filament model
*
* The filament model gives +0.42 for the stacked pair at 20 um and falls to
* 0.25 only at 34 um. The pair keeps the specification's 0.25, which is the
* reference's field-solver value (Fig. 7) and gives the weaker signal. The
* aggressor values stay at the filament figures and are not scaled by
* 0.25/0.42, so that crosstalk is not understated. They are negative because
* the neighbour sits in the return flux outside the spiral. The ladders add
* 86 pH of internal inductance at low frequency, so the terminals read
* +0.241, -0.0097 and -0.0084 at 100 MHz.

.subckt coupler tp tn rp rn ap an vss

* ---- primary, TX die ---------------------------------------------------------
rp1  tp  p1  1.89                     $ half of 3.77 ohm (1383 um of 4.5 um TopMetal2 at 11 mohm/sq, underpass, 2 x 8 TopVia2)
rp2  p1  p2  0.380                    $ skin ladder section 1, half (fit to R_dc*sqrt(1+f/10.3 GHz), 2.7 % to 40 GHz)
lp2  p1  p2  27.0p                    $ corner 2.2 GHz
rp3  p2  p3  2.41                     $ skin ladder section 2, half
lp3  p2  p3  16.3p                    $ corner 23.6 GHz
lp   p3  p4  2.3n                     $ 5 turns, 100 um outside (modified Wheeler 2.32 nH, current sheet 2.30 nH)
rp4  p4  p5  2.41                     $ mirror of section 2 keeps the winding symmetric
lp4  p4  p5  16.3p
rp5  p5  p6  0.380                    $ mirror of section 1
lp5  p5  p6  27.0p
rp6  p6  tn  1.89                     $ other half of R_dc
cpu  tp  tn  2f                       $ underpass crossing 5 turns, 135 um^2 under 2.8 um of oxide

* ---- primary substrate -------------------------------------------------------
* A substrate resistivity of 50 ohm cm is assumed, because the kit's files on
* this machine do not state one.
cpox1  tp   pb1  20f                  $ half of 40 fF for the 8480 um^2 footprint over 11.2 um of oxide (er 4.1) and its edge fringe
rpsb1  pb1  vss  4.4k                 $ twice 2.2 kohm spreading into the bulk (rho/4r, r = 56 um)
cpsb1  pb1  vss  12f                  $ silicon time constant rho*eps = 53 ps over 4.4 kohm
cpox2  tn   pb2  20f
rpsb2  pb2  vss  4.4k
cpsb2  pb2  vss  12f

* ---- secondary, RX die -------------------------------------------------------
rs1  rp  s1  1.89                     $ same spiral as the primary
rs2  s1  s2  0.380
ls2  s1  s2  27.0p
rs3  s2  s3  2.41
ls3  s2  s3  16.3p
ls   s3  s4  2.3n
rs4  s4  s5  2.41
ls4  s4  s5  16.3p
rs5  s5  s6  0.380
ls5  s5  s6  27.0p
rs6  s6  rn  1.89
csu  rp  rn  2f

* ---- secondary substrate -----------------------------------------------------
* The RX die is thinned so that the spirals are 20 um apart, which leaves about
* 4 um of silicon under its 14 um back end. Its substrate is a thin resistive
* sheet to the tap ring, so the shunt resistance is higher than on the TX die.
csox1  rp   sb1  20f                  $ same back end as the TX die
rssb1  sb1  vss  14.4k                $ twice 7.2 kohm of 125 kohm/sq sheet from r = 56 um out to a tap ring at 81 um
cssb1  sb1  vss  3.7f                 $ 53 ps over 14.4 kohm
csox2  rn   sb2  20f
rssb2  sb2  vss  14.4k
cssb2  sb2  vss  3.7f

* ---- interwinding ------------------------------------------------------------
ci1  tp  rp  10f                      $ half of 20 fF for the footprint through 17 um of oxide, silicon and bond (2.45 aF/um^2)
ci2  tn  rn  10f

* ---- aggressor, neighbouring TX spiral ---------------------------------------
* Capacitance to the neighbour is left out because the 50 um gap between the
* spirals gives well under 1 fF.
ra1  ap  a1  1.89                     $ same spiral as the primary, one 150 um pitch away
ra2  a1  a2  0.380
la2  a1  a2  27.0p
ra3  a2  a3  2.41
la3  a2  a3  16.3p
la   a3  a4  2.3n
ra4  a4  a5  2.41
la4  a4  a5  16.3p
ra5  a5  a6  0.380
la5  a5  a6  27.0p
ra6  a6  an  1.89
cau  ap  an  2f
caox1  ap   ab1  20f
rasb1  ab1  vss  4.4k
casb1  ab1  vss  12f
caox2  an   ab2  20f
rasb2  ab2  vss  4.4k
casb2  ab2  vss  12f

* ---- magnetic coupling -------------------------------------------------------
kps  lp  ls   0.25                    $ the specification's value at 20 um, positive so that current into tp raises rp over rn
kap  la  lp  -0.0101                  $ filament model, 150 um lateral in the TX plane
kas  la  ls  -0.0087                  $ filament model, 150 um lateral and 20 um up

.ends coupler
