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

## 7. Not run with the drawing alone

When the drawing was first signed off, signoff/myscoil.toml had no layout key
for rx_frontend, so the lane and every other bench there still simulated the
schematic, which had lost its estimated wire loads (8 fF on each of sp and
sn, 10 fF on out, 20 fF on vbp). Section 9 gives the runs that followed.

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


## 9. The drawn block in the lane

signoff/myscoil.toml now names the layout and the merged netlist of
rx_frontend (`make extract`: Magic's netlist through `signoff extract`, then
layout/parallel.py), so every bench of the slice that instantiates the front
end simulates the drawn block. The lane at tt was run three ways with
`signoff sim signoff/myscoil.toml lane --corner tt --samples 0 -j 3`, on a
machine that other runs shared. The figures and CPU seconds are listed below.

| Front end | setup (ps) | hold (ps) | energy (pJ) | model error (%) | block runs (CPU-s) | lane transient (CPU-s) |
|---|---|---|---|---|---|---|
| schematic, before the drawing (run record 2026-12-20-one-way-package) | 176.58 | 165.00 | 5.284 | 3.98 | 216.0 | 634.6 |
| Magic's netlist, one instance a finger | 184.64 | 166.90 | 5.282 | 4.94 | 347.4 | 973.1 |
| merged netlist | 179.32 | 167.56 | 5.282 | 5.31 | 260.5 | 776.2 |

Every run gave 0 errors in 256 bits and the trim codes 0 and 0. The merged
netlist holds the same devices as Magic's, each group of equal fingers as
one instance with m set to their count, and draws the same DC currents in a
test on a small case (tests/test_parallel.py), so the 5.3 ps between its
setup margin and that of Magic's netlist comes from the transient's time
steps, which follow the number of device instances; note 7.17 of the design
notes records moves of the setup margin of up to 8 ps from the step alone. The trim bench at tt took
75 CPU-s on Magic's netlist and 24 CPU-s on the merged one, with the same
range and step.

## 10. Wiring capacitance of sp and sn

With the drawn block in the lane, the half-drive lane at tt made 1 error in
256 bits with a setup margin of 11 ps, where the schematic had made none,
and the setup margin of the ss lane fell from 122.9 to 114.3 ps. Magic's
netlist gave sp and sn about 84 fF of wiring each, against the 8 fF that
the schematic had estimated, and the pulse from each coupling capacitor
develops across about 500 ohm. The capacitors were turned round and the
sense nodes rerouted, with no change to any device's size or connection
other than the capacitors' terminal order.

### 10.1 Where the capacitance was

The GDS was clipped in KLayout to four horizontal bands, and each band was
extracted alone by Magic with the kit's rules, with sp and sn labelled on
their trunks and the rails on their ties. The band figures of the drawing
before the change are listed below. They add up to within 1 fF of the
whole extraction.

| Band | sp, all wiring (fF) | sp to sn (fF) | Cause |
|---|---|---|---|
| DAC switches (below 8 um) | 8.8 | 5.4 | the switches' sp and sn Metal2 tracks, 0.21 um apart over 22 um |
| source array | 23.2 | 4.6 | the sp and sn tracks 0.81 um apart, each crossing the other's drain strips |
| NMOS rows | 17.7 | 1.9 | the input pair's gate bars 0.225 um from the substrate ties (moving them 0.5 um away took about 4 fF off sp's 10.7 fF to vss in this band) |
| capacitors | 33.4 | 8.6 | the Metal5 bottom plates on sp and sn, 0.6 um apart over 99 um, with about 20 fF each to the substrate |

The Metal3 trunks face each other only above the top of the vbp line, over
about 10 um of the NMOS rows, so they account for no more than part of that
band's 1.9 fF.

### 10.2 Changes to the drawing

The changes to layout/rx_frontend.py are listed below.

| Part | Before | After |
|---|---|---|
| xcp, xcn | top plates (TopMetal1) on inp and inn, Metal5 bottom plates on sp and sn, MIM edges 1.8 um apart | top plates on sp and sn, bottom plates on inp and inn, MIM edges 2.58 um apart |
| top plate to trunk | Metal5 tab below each bottom plate | TopMetal1 tab at the inner corner of each top plate, a TopVia1 below the bottom plate, then Metal5 to the trunk |
| trunks | Metal3 at 1.0 um from the axis, down to the switches' tracks | Metal3 at 1.2 um from the axis, down to row 0 of the source array |
| switches' tracks | sp at 7.2 um, sn at 7.7 um, joined to the trunks | sp at 6.85 um, sn at 7.9 um, rising on Metal3 to row 0 at x = 7.0 and 11.8 um |
| array rows 0 and 3 | sp and sn 1.1 um apart, sn facing both vbp gate tracks | sn 0.25 um and sp 1.75 um above the row's bottom, each facing one vbp gate track |
| input pair | gate bars 0.225 um from the substrate ties | 0.725 um |
| sense loads | sn's gate bar 0.18 um above sp's and 0.22 um below the tie | 0.51 um and 0.5 um |

In circuits/rx_frontend.sp the capacitors became `xcp sp inp cap_cmim` and
`xcn sn inn cap_cmim`, so that the MIM's top plate comes first, and the
area table follows the new bands. The block grew from 44.2 um by 137.19 um
to 44.98 um by 138.795 um (6243 um^2, against 6525 um^2 in the strip). The
extra width is the wider gap between the capacitors, and the extra height
is the space at the gate bars.

Two choices keep the coupling from switching nets balanced. sp at the top
of row 3 faces the amplifier's out track in the PMOS load, as sn's gate bar
faces the out track in the input pair, and sn at the bottom of row 0 faces
its own track from the switches. Moving the out track of the input pair
between its tail and a tracks was tried and dropped, since it took out's
coupling to a from 4.0 to 10.2 fF.

### 10.3 Capacitance after the change

The sums of the wiring capacitors on sp and sn in Magic's netlist
(build/extracted/rx_frontend.spice) are listed below.

| Coupling | sp before (fF) | sp after (fF) | sn before (fF) | sn after (fF) |
|---|---|---|---|---|
| all wiring | 83.6 | 58.4 | 84.6 | 57.2 |
| to the other sense node | 21.5 | 11.9 | 21.5 | 11.9 |
| to vss | 30.4 | 12.7 | 30.0 | 12.5 |
| to vdd | 13.3 | 13.0 | 13.0 | 13.5 |
| to vbp | 3.3 | 5.3 | 6.8 | 5.6 |
| to its own winding (inp, inn) | 4.4 | 4.7 | 4.4 | 4.7 |
| to out | 1.6 | 1.7 | 1.9 | 1.9 |

rx_frontend.wiring_fF fell from 418.5 to 402.4 fF. inp and inn now carry
28.8 fF each (16.5 fF before), of which 19.7 fF to vss is the bottom plate.
Apart from the rails, no other net moved by more than 0.9 fF. The 4.7 fF
from each sense node to its own winding lies in parallel with its 3.04 pF
capacitor and loads nothing.

The band figures after the change are listed below.

| Band | sp, all wiring (fF) | sp to sn (fF) |
|---|---|---|
| DAC switches | 5.4 | 1.7 |
| source array | 23.4 | 3.6 |
| NMOS rows | 14.7 | 1.8 |
| capacitors | 14.6 | 4.8 |

The largest part of the coupling left is between the two TopMetal1 top
plates, 3.02 um apart over 98 um. The strip's width sets that gap. Of the
source array's 12 fF to vdd a side, about 8 fF by Magic's Metal1 sidewall
coefficient is the units' drain strips beside the source strips of their
own and the next unit.

### 10.4 Checks

The checks below were run from the project's root with at most 2 cores.

| Step | Command | Result |
|---|---|---|
| build | `make layout`, `make extract` | 44.980 um by 138.795 um, 375 MOS merged into 58 |
| analog sign-off | `signoff run signoff/rx_frontend.toml -j 2 --out build/pc -v` | PASS: no DRC violation, 61 devices and 11 ports match, 402.4 fF, trim step 3.7007 mV at ss, area 6243 um^2, pair_finger_open caught by LVS |
| fault patches | `patch -p1 --dry-run` of each patch on a copy of the tree | all three apply with no offset or fuzz |
| DAC faults | each DAC patch on a copy, `make extract`, `signoff run signoff/rx_frontend.toml --only drc,lvs -j 1` | DRC and LVS pass, xs4 with m=8, or xa on sgnb and xb on sgn |
| half-drive lane | `make extract && signoff sim signoff/myscoil.toml lane_half --corner tt --samples 0 -j 2 --out build/pc_half` | section 10.5 |
| picture | `make layout-png` | doc/rx_frontend_layout.png |

The analog run took 104.0 CPU-s of user time and 4.0 of system time, and
60.2 s of wall time. The trim figures are as in section 5 (step 3.1648,
3.7007 and 2.9692 mV, range 75.80, 88.08 and 71.16 mV at tt, ss and ff),
since the bench is a DC sweep. The three fault patches needed new hunk line
numbers only. Their text, context and slip are unchanged.

### 10.5 Half-drive lane

The half-drive lane at tt on the new drawing gave the figures below.

| Figure | Value |
|---|---|
| errors | 0 in 256 bits |
| setup_margin_ps | 67.257 |
| hold_margin_ps | 138.729 |
| model_setup_margin_ps, model_hold_margin_ps | 198.118, 157.999 |
| model_error_pct | 194.568 |
| energy_pj | 4.031 |
| code_data, code_clock | 0, 0 |
| lane transient | 696.8 CPU-s for 297 UI |
| whole call | 930.1 CPU-s of user time, 8.2 of system time, 827.5 s of wall time |

The row half_drive is met. The row model_agreement_half misses its 20 %,
as it did on the schematic (69.3 % in signoff/pending), and now by more,
since the model still predicts 198 ps of setup margin. The amplifier's
nodes were not changed. In Magic's netlist a, tail and out carry about
59, 64 and 30 fF of wiring, where the schematic had estimated 10 fF on out
alone.

### 10.6 Not run

The ss lane, the lane at tt, the model benches, the offset, trim and skew
benches of signoff/myscoil.toml, mismatch samples, the tests and a whole CI
run were not run with this drawing, so the ss setup margin of 114.3 ps was
not rechecked.

## 11. The ss lanes after the change

The ss lanes were run on the drawing of section 10 with
`signoff sim signoff/myscoil.toml lane --corner ss --samples 2 -j 4 --out build/lead_ss`,
beside other runs. The figures are listed below with those of the first
whole CI run on the drawing of section 9 (commit 6fa12c3) and those of the
schematic (whole CI run at 35a33e4).

| Lane at ss | schematic | drawing of section 9 | drawing of section 10 |
|---|---|---|---|
| nominal: errors, setup, hold (ps) | 0, 122.9, 127.0 | 0, 114.3, 111.4 | 0, 112.4, 112.1 |
| sample 1 | 0 errors, 67.0, 100.6 | model bench stopped: no ck or ckb edge after the clock latch | the same |
| sample 2 | 0 errors, 56.5, 124.3 | 63 errors, train_us 60, setup 50.3, hold -5.4 | 29 errors, train_us 60, setup -27.7, hold -44.3 |

Both ff samples gave 0 errors in the whole CI run at 6fa12c3 (setup 192.6
and 194.1 ps, hold 172.2 and 172.1 ps). The merged netlist orders the
front end's devices otherwise than the schematic, so a sample gives the
front end's devices other mismatch draws, and the ss samples here are not
those of the schematic runs. At sample 1 the paths
deck runs the clock receiver untrimmed (design note 7.21), and its offset
keeps it from following the pulses, so the model has no clock tree delay and
the lane does not start. At sample 2 training on the model does not finish,
the codes come from an unfinished search (data 4, clock 0), and the data
receiver misses bits. Neither cause is in the drawing: they are the
receiver's lack of sensitivity margin under mismatch and the model's
untrimmed receivers at a sample (design review, R23 and R26), both taken by
the repair of the receiver chain. prbs_mismatch stands in signoff/pending
with these figures.

