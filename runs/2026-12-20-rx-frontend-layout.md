# Receiver front end layout

Row: frontend_trim_step (frontend_trim.step_mv, at most 6 mV at tt, ss and
ff), now judged on the extracted netlist of the drawn rx_frontend. The block
is drawn by layout/rx_frontend.py on the kit's PCells (SG13_dev), written to
build/gds/rx_frontend.gds by `make layout`, and signed off by
signoff/rx_frontend.toml. Every figure below is from the netlist that Magic
extracted from that GDS, unless it is marked as from the schematic. All runs
were made on 2026-12-20 on a machine shared with other work, with at most
3 cores.

## 1. Floorplan

The block is mirrored about a vertical axis. The two coupling capacitors
stand side by side at the top, and the circuit sits in a 44 um by 37 um area
under them. The bands are listed below from the bottom.

| Band | Contents |
|---|---|
| DAC logic NMOS | xtn and xj of each bit, the sign inverter's NMOS, the vbp bus of the pass gates |
| n-well | logic PMOS of each bit and xs1, the ten DAC switches turned by 90 degrees, the PMOS source array, the amplifier's PMOS load |
| NMOS rows | input pair (N1), tail and sense loads (N2), tail and bias core (N3) |
| capacitors | xcp (left) and xcn (right), 20.6 um by 98.2 um each |

The input pair is one row of 68 fingers: finger pairs of xn1 and xn2 in
A B B A order, with a tail finger and a dummy at each end. The sense loads
are P P N N N N P P with a dummy at each end, in the middle of row N2 and
under the sp and sn trunks. The PMOS load of the amplifier is 1 2 2 1 with
a dummy at each end. The source array holds 104 equal units (w=2u l=0.5u,
each on its own active area) in four rows of 26: xpp and xpn (28 each),
xm3 and xm4 (4 each), the DAC's 31 units, and 9 dummies on vdd, one at
each row end and one spare. The DAC units and xm3 and xm4 sit in the two
middle rows, mirrored about the axis, with xpp and xpn around them. The
rppd stands in a column of its own left of the n-well. A substrate ring
runs round the block with a tie under every NMOS row, and well ties run
between the PMOS rows. The sp and sn routes are mirror images: each
bottom plate drops through a Metal5 tab at 1 um from the axis onto a Metal3
trunk that runs down through every row, with vbp on the axis between them.

## 2. Schematic changes

The changes to the schematics are listed below. No device's W, L, fingers
or multiplicity changed.

| File | Change |
|---|---|
| circuits/rx_frontend.sp | xcp, xcn from w=45u l=45u to w=20.6u l=98.2u (3.044 pF by the kit's model, as before); cwp, cwn and cwo deleted; area table redone from the drawing |
| circuits/rx_bias.sp | cw deleted |

Each capacitor is 20.6 um wide, so that the two stand side by side and the
sp and sn routes can be mirror images. A 45 um square would not fit the
strip, and a 42 um by 48 um one has a Metal5 plate 43.2 um wide, over the
30 um above which the kit's deck asks for slits (Slt.c.M5); neither was
drawn. The top plates stay on inp and inn. The Metal5 bottom plates then carry sp and sn,
and add about 30 fF a side to the substrate, 1 % of the capacitor.
xm3 and xm4 (w=8u ng=4) are drawn as four unit devices each, like every
source in the array. LVS compares their total width.

## 3. Commands

The commands below were run from the project's root. Each sign-off call had
its own output folder.

| Step | Command |
|---|---|
| build | `make layout`, `make layout-png` |
| LVS and extraction while drawing | `signoff extract signoff/rx_frontend.toml rx_frontend --out build/fe_x` |
| DRC while drawing | `signoff run signoff/rx_frontend.toml --only drc -j 3 --out build/fe` |
| whole run | `signoff run signoff/rx_frontend.toml -j 3 --out build/fe -v` |
| fault alone | `signoff run signoff/rx_frontend.toml --only faults -j 3 --out build/fe2` |
| schematic trim | `signoff sim signoff/rx_frontend.toml frontend_trim --schematic -j 3 --out build/fe3` |
| CPU of one corner | `signoff sim signoff/rx_frontend.toml frontend_trim --corner C -j 1` with and without `--schematic`, out to build/fe4 and build/fe5 |

## 4. Failures on the way

The first extraction did not match. The two tail fingers at the ends of the
input pair row had their gates on no net, because the Metal2 track of a
stopped at the first tail strip, 0.01 um short of the stubs from their gate
contacts. The track now runs over both gates. The dummies of rows N2 and N3
had their gate contacts on the side of the substrate tie, whose active area
the poly then entered, so Magic found a device in the tie and the dummies'
gates reached no net. Those contacts moved to the other side, beside the
gate bar, and the outer strip carries them to the tie.

The first DRC run, with LVS matched, found the violations listed below.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| pSD.j, Gat.d | 115 each | rows N2 and N3 0.18 um from the pSD of the ties under them, poly 0.03 um from the tie | both rows moved 0.12 um up from those ties |
| M1.e | 5 | gate bars 0.185 um from the 0.34 um ties over more than 1 um | ties moved to 0.22 um |
| pSD.b | 10 | 0.03 um gaps between the PCells' pSD in each logic slice | one pSD rectangle over each slice |
| M1.b | 2 | a dummy's gate jog in row N1 0.095 um from the next vss strip | jog drawn over both strips |
| M1.d, M2.d | 15, 21 | lone via pads on gate contacts, and Metal2 segments of one unit | wider Metal1 at lone contacts, segments at least 0.5 um long |
| M2.b, M3.b, M4.b | 22, 23, 4 | square via pads on 0.2 um wires left notches under 0.21 um, and Metal3 lines 0.44 um apart met each other's pads | Metal2 and Metal4 tracks drawn 0.29 um wide, Metal3 lines at 0.2 um with bare cuts |
| cont_drw_Offgrid | 64 | contacts of the ring's sides off the 5 nm grid | snapped |

The second run found 7 M1.d violations, on the 0.3 um drains of xj and the
sign inverter and on the drain of xs1, whose via pads alone were under
0.09 um^2. Those pads were widened, and the third run was clean. No
simulation failed.

A goal on rx_frontend.width_um and rx_frontend.height_um was refused by the
goals check ("this run measured no figure rx_frontend.width_um"). An analog
run reports the bounding box only as rx_frontend.area_um2. Signoff computes
width and height for a [[spec]] row, and the rows are in the locked limits
file. The goal bounds the area to 6525 um^2 (45 um by 145 um) in their
place.

## 5. Figures

The sign-off run gave the figures below. Width and height are those of the
GDS's bounding box.

| Figure | Value |
|---|---|
| rx_frontend.area_um2 | 6063.6 um^2 |
| width, height | 44.2 um, 137.19 um |
| rx_frontend.wiring_fF | 418.5 fF |
| sp to vss, to vdd | 30.4 fF, 13.3 fF |
| sn to vss, to vdd | 30.0 fF, 13.0 fF |
| sp to sn | 21.5 fF |
| LVS | 61 devices and 11 ports match |
| DRC | no violation |

Each of sp and sn carries 84 fF of wiring capacitance in all. The sp to sn
figure was 29.4 fF until the sp and sn tracks over the source array were
moved 1.1 um apart.

The trim step and range of the front end alone are listed below, on the
extracted netlist and on the changed schematic. The schematic figures before
the change were 3.17, 3.70 and 2.97 mV.

| Corner | step_mv, extracted | step_mv, schematic | range_mv, extracted | CPU s, extracted | CPU s, schematic |
|---|---|---|---|---|---|
| tt | 3.1648 | 3.1648 | 75.80 | 15.9 | 5.6 |
| ss | 3.7007 | 3.7007 | 88.08 | 19.9 | 4.4 |
| ff | 2.9692 | 2.9692 | 71.16 | 16.2 | 4.1 |

The bench is a DC sweep, so the wiring capacitance does not enter it, and
the extracted devices have the schematic's sizes. The CPU times are of one
`signoff sim` call with `-j 1`, whose extracted runs include Magic's
extraction. The extracted front end has 375 transistors, one for each
finger and unit and 21 of them dummies, against 58 instances in the
schematic.

The last whole run of the analog configuration (lock, DRC, LVS, extraction,
the trim row at three corners, the goal and the fault) took 80.6 CPU-s
(77.8 user, 2.8 system) and 35.2 s of wall time with `-j 3`. Three earlier
whole runs of the same drawing took 81.5 to 89.5 CPU-s. `make layout` took
5.3 CPU-s.

## 6. Planted fault

tests/faults/pair_finger_open.patch starts the A side's gate bar in row N1
one finger late, so the first finger of xn1 has its gate on no net. It is
entered in signoff/rx_frontend.toml with build = "make layout" and
fails = "lvs". In the whole run and in the run of the faults alone, LVS
caught it (21 NMOS against 20 in the schematic, with parallel ones as one).

## 7. Not run

The main configuration was not run. signoff/myscoil.toml has no layout key
for rx_frontend yet, so the lane and every other bench there still simulate
the schematic, which has now lost its estimated wire loads (8 fF on each of
sp and sn, 10 fF on out, 20 fF on vbp). No lane, offset, trim or skew bench
was rerun after that change. Mismatch samples, the crossed corners, the
tests and a whole CI run were not run.

## 8. Floating net and DAC faults

### 8.1 Floating net

Magic's netlist holds one net on no device, net_1_35_3_4 (a_270_680# in
Magic's .ext). Its corner at 1.35 um, 3.4 um is the origin of the rppd, and
it is the resistor's own body. The kit's Magic rules extract the rppd as
`device rsubcircuit rppd pres ...`, in which the pres body identifies the
device and enters the .ext as a terminal of its own, like the gate of a MOS,
with 5200 ohm and 3.51 fF. ext2spice writes the resistor with its two ends
and the substrate only, so the body keeps its capacitance on a node that
reaches no device, and the netlist ties it off with Rfloat0. Its figures are
those of the body, listed below.

| Coupling | Value |
|---|---|
| area of the node | 20 um^2 (1 um by 20 um, the rppd's w and l) |
| to vss (substrate) | 3.51 fF |
| to vdd (the n-well, 0.65 um to its right) | 0.60 fF |
| to xbias_nr | 52 aF |
| to xdac_g4, sgn, sp, sn, vbp, xdac_d4 | 21 aF and less |

No shape of the drawing floats, so layout/rx_frontend.py was left as it is
and the image was not redrawn. The only loss is that the resistor's own
capacitance, which is spread between nr and vss, is not on nr, a DC node of
the bias core.

With the drawing rebuilt by `make extract` (10.0 CPU-s), the whole run
`signoff run signoff/rx_frontend.toml -j 3 --out build/flt -v` passed
(61 devices and 11 ports match, no DRC violation, trim step 3.7007 mV at ss,
pair_finger_open caught by LVS) in 96.9 CPU-s and 43.6 s.

### 8.2 DAC faults

The benches of signoff/myscoil.toml simulate the front end from the merged
netlist of its layout, so a fault in circuits/rx_dac.sp alone no longer
changes any simulation. Each DAC fault now makes the same slip in the
schematic and in layout/rx_frontend.py, and its entry has
build = "make extract", which redraws, matches and re-extracts the copy.
The changes of each patch are listed below.

| Fault | circuits/rx_dac.sp | layout/rx_frontend.py |
|---|---|---|
| dac_bit4_weight | xs4 from m=16 to m=8 | the eight bit 4 units in the third row of the source array drawn as spares on vdd |
| dac_sign_swapped | xa0 to xa4 gated by sgnb, xb0 to xb4 by sgn | the gate drops of xa taken to the sgnb track, those of xb to the sgn track |

Each patch was first applied to a copy of the tree, where `make extract`
matched in netgen and `signoff run signoff/rx_frontend.toml --only drc,lvs`
passed. The merged netlist held xs4 as one instance with m=8, or xa4 (to sp)
on xdac_sgnb and xb4 (to sn) on sgn.

Each fault was then checked with a copy of signoff/myscoil.toml that kept
only that fault and the one bench its row needs (trim or model), with
`signoff run signoff/dev_fault_NAME.toml --only faults -j 3 --out DIR`.
Under --only faults, signoff reruns the whole spec check on a clean copy to
see the row pass, since no spec results of the run exist. With every bench
listed that includes the lanes at three corners, and a first attempt of the
trim fault with the full copy was stopped for that reason. A whole run judges
the fault against its own spec results. The results are listed below, and
the CPU times are of the whole call (fault copy, clean copy and builds).

| Fault | Caught by | With the fault (tt, ss, ff) | Clean (tt, ss, ff) | CPU | Wall |
|---|---|---|---|---|---|
| dac_bit4_weight | spec:trim_step | sweep refused, smallest step -17.5, -20.0, -16.5 mV, no value | step_mv 3.1648, 3.7007, 2.9692 | 189.9 CPU-s | 84.6 s |
| dac_sign_swapped | spec:training_time | train_us 60 (not completed), codes 31, 31, -31 | train_us 33.114, codes 0, 1, 0 | 1405 CPU-s | 280.6 s |

signoff reported them as "caught by spec:trim_step: 3 of 3 runs gave no
value" and "caught by spec:training_time: 60 us (at most 50) at tt; 3 values
from 60 to 60, 3 outside". With the sign fault, every corner failed the
logic's checks that all lanes run within 50 us and that no receiver is
flagged. The model bench took 211 to 240 CPU-s a corner. It runs up to three
decks side by side at each corner, so the sign fault's call used about five
cores on average at -j 3, and -j 1 keeps such a call within three.
