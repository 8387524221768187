# Receiver front end redrawn for the six-bit trim DAC

Row: frontend_trim_step (frontend_trim.step_mv, at most 6 mV at tt, ss and
ff), judged on the extracted netlist of the drawn rx_frontend, with the
slice's trim rows (trim_range, trim_step, trim_step_temperature) run on the
same netlist. The front end's schematic gained a sixth code bit (c5), a half
unit made of two array units in series (xs0, xh0), and the DAC reference
rx_dacref (xpd and xpa in the source array, xn1, xn2 and a 1 um by 14 um
rhigh), and layout/rx_frontend.py was redrawn for it. All runs were made on
2026-12-22 on the working tree above commit 2e8ef91, with ngspice 45 on one
thread a run and at most 3 cores. Every figure below is from the netlist that
Magic extracted from build/gds/rx_frontend.gds, unless it is marked as from
the schematic or the model.

## 1. Floorplan

The bands and the block's size are unchanged: 44.98 um by 138.795 um
(6243 um^2). The source array keeps its 104 sites in four rows of 26, now
with the 100 units listed below.

| Row | Sites, left to right | Units |
|---|---|---|
| 0 | D, PNNP six times, D | 24 sense sources, 2 dummies |
| 1 | 5555 44 3 2 R, M Q P N N P Q M, R 2 3 44 5555 | bits 5, 4, 3, 2, xpd (R), xm3 (M), xm4 (Q), 4 sense sources |
| 2 | 5555 44 3 0 H, M Q N P P N Q M, A 1 3 44 5555 | bits 5, 4, 3, 1, xs0 and xh0 (0, H), xpa (A), xm3, xm4, 4 sense sources |
| 3 | D, NPPN six times, D | 24 sense sources, 2 dummies |

Rows 0 and 3 keep their end dummies, because their sense sources set the
offset. Rows 1 and 2 end in bit 5 units, where an end unit moves a 16-unit
bit by a small part of a step. xpa sits on the vbp gate track of row 2, in
the one site left after the DAC, and xpd's two units stand either side of
the axis in row 1. The sense sources, the input pair's A B B A order and the
sp and sn routes are as before.

The DAC has six switch pairs and six logic slices. Its Metal3 lines are
chosen by a small column table in the script: every Metal3 line is entered
there, a line from a slice or a switch pair takes its own bit's column in the
array where it can, or else a free column, through a Metal4 jog under the
buses where it must. Metal4 buses (d5 to d0, g5 to g0, vbd, at 0.5 um pitch
over array rows 0 and 1) join the array's halves, and a net whose lines all
fall in one column gets no bus (d0, d1, g0, g1).

xn1 lies turned by 90 degrees right of the lower tail row (one 7 um finger),
and xn2 (one 4 um finger) and the rhigh stand in the column right of the
n-well, the rhigh opposite the bias rppd. vbd rises at x = 41.3 um from the
pass gates' bus to xn2's drain, and a runs from xpa's drain on Metal4 over
the PMOS load to xn1 and xn2.

## 2. Attempts

| Drawing | Result | Kept |
|---|---|---|
| 1: xn1 as four 1.75 um fingers in row N3, xn2 as two 2 um fingers in row N2, rhigh at y = 9.4 um | first build: 6 M4.c1 faults, LVS 48 PMOS groups against 47; second build: DRC clean, LVS matched, SIGNOFF PASS, but range and step 6 to 7 % over the schematic's | no |
| 2: xn1 turned as one 7 um finger, xn2 as one 4 um finger in the column, rhigh at y = 3.4 um | first build: 1 M1.d fault; second build: DRC clean, LVS matched, figures equal to the schematic's | yes |

The failures met are listed below.

| Seen | Cause | Change |
|---|---|---|
| 6 M4.c1 (via3 without Metal4 enclosure) at the line ends of d0, d1, g0 and g1 | a via3 was drawn at every line's bus end, but no bus is drawn for a net with one column | a bus cut is drawn only where its bus is |
| LVS: one PMOS group too many, vbp with 6 PMOS gates against 5, one floating drain net | the n1 bus that joins xm4's two columns was left out of the new bus table, so the right half of xm4 drove no net | n1 and a entered the bus table |
| frontend_trim on drawing 1: range 74.97, 78.33, 78.27 mV and step 1.551, 1.581, 1.685 mV at tt, ss, ff, against 70.74, 73.26, 74.48 and 1.447, 1.453, 1.587 on the schematic | LVS compares total width, so four 1.75 um fingers matched xn1's single 7 um finger, but xn1's Vgs sets the DAC unit and the narrow fingers give another Vgs | xn1 and xn2 drawn as the schematic's single fingers |
| 1 M1.d (Metal1 area) at xn1's gate contact | the contact's Metal1 and a via1 pad together were under 0.09 um^2 | the contact takes the wider pad used for lone contacts |

The cause of the step change was checked on the tt deck of drawing 1 (run
folder of the analog run, edited copy): with xn1's four fingers replaced by
one instance w=7u l=1u, the deck printed range 70.66 mV and step 1.445 mV,
against 74.97 and 1.551 mV with the fingers. With drawing 2 the merged
netlist holds 71 MOS instances, one for each MOS of the schematic, and xn1
and xn2 carry the schematic's own junction areas.

## 3. Figures of the drawn block

The figures below are from `signoff run signoff/rx_frontend.toml -j 3`,
which ended SIGNOFF PASS in 32.8 s of wall time and 56.8 CPU-s (54.0 user,
2.7 system).

| Figure | Value |
|---|---|
| width and height (um) | 44.980 by 138.795 |
| area (um^2) | 6243, against 6525 |
| DRC errors under the kit's deck | 0 |
| LVS in netgen | 75 devices and 12 ports match |
| MOS in Magic's netlist, merged | 384, merged into 71 |
| rx_frontend.wiring_fF | 426.2 |
| pair_finger_open | caught by LVS (25 NMOS against 24, parallel ones as one) |

The merged netlist was compared group by group with the flattened
schematic (model, gate, bulk, source and drain nets, length and total
width): all 75 groups (71 MOS, 2 MIM, 2 resistors) are there with equal
widths. tests/test_parallel.py and tests/test_footprint.py pass (21 tests);
the merge test cases needed no change.

## 4. Wiring capacitance

The sums of the wiring capacitors in Magic's netlist of `make extract`
(build/extracted/rx_frontend.spice) are listed below, beside those of the
drawing before (run record 2026-12-20-rx-frontend-layout, section 10.3).

| Coupling | Before (fF) | Now (fF) |
|---|---|---|
| sp, all wiring | 58.4 | 58.7 |
| sn, all wiring | 57.2 | 57.1 |
| sp to sn | 11.9 | 12.0 |
| sp to vdd, vss, vbp | 13.0, 12.7, 5.3 | 13.1, 12.7, 5.1 |
| sn to vdd, vss, vbp | 13.5, 12.5, 5.6 | 13.6, 12.4, 5.4 |
| sp, sn to out | 1.7, 1.9 | 1.7, 1.9 |
| whole block | 402.4 | 426.2 |

The new DAC nodes and vbd couple at most 0.9 fF to sp or sn each, and all
of them are static in operation. vbd carries 19.1 fF, a 4.3 fF and b
2.7 fF. The Metal4 buses of d4 and d5 run side by side and carry 5.5 fF
between them.

## 5. Trim step on the extracted netlist

The benches below were run one corner at a time with `-j 1`. frontend_trim
is the analog configuration's bench (`signoff sim signoff/rx_frontend.toml
frontend_trim --corner C --samples 0`), and trim is the slice's
(`signoff sim signoff/myscoil.toml trim --corner C --samples 0`), which
read build/extracted/rx_frontend.merged.spice (checked line by line in
each run's cells file). The schematic figures are those of run record
2026-12-22-dac-reference.

| Corner | range (mV), extracted | range (mV), schematic | largest step (mV), extracted | largest step (mV), schematic | step_change_pct, extracted | step_change_pct, schematic |
|---|---|---|---|---|---|---|
| tt | 70.737 | 70.74 | 1.4471 | 1.447 | 2.66 | 2.7 |
| ss | 73.265 | 73.26 | 1.4528 | 1.453 | 5.20 | 5.2 |
| ff | 74.481 | 74.48 | 1.5868 | 1.587 | 2.40 | 2.4 |

Both benches gave the same range and step. The smallest step of
frontend_trim was 0.914, 0.935 and 0.927 mV. The trim bench's mean step over
codes -24 to 24 at -40 and 125 C was 1.2908 and 1.3252 mV at tt, 1.237 and
1.3014 mV at ss, and 1.3691 and 1.402 mV at ff. The CPU time of each call is
listed below (user and system time).

| Corner | frontend_trim (CPU-s) | trim (CPU-s) |
|---|---|---|
| tt | 8.2 | 10.1 |
| ss | 7.4 | 9.2 |
| ff | 20.7 | 20.3 |

## 6. Planted faults

Each patch was made with `diff -u` from copies of the working tree, applied
with `git apply --check` and `patch -p1` to a fresh copy under /tmp, built
there with `make extract` (which runs the LVS match), and the row it names
was run inside the copy.

| Fault | Change | LVS in the copy | Row run in the copy | Result |
|---|---|---|---|---|
| pair_finger_open | input pair's A gate bar one finger late | refused | the analog run's faults check | caught by LVS |
| dac_bit5_weight (was dac_bit4_weight) | xs5 m=16 to m=8; the 8 bit 5 units of array row 2 drawn as dummies | matched, xs5 merged with m=8 | trim at tt | sweep refused, smallest step -17.3 mV, no range_mv, step_mv or step_change_pct: trim_step gets no value |
| dac_sign_swapped | xa0 to xa5 on sgnb, xb0 to xb5 on sgn, in the schematic and the drawing | matched | model at tt | the paths decks' SAR ends at code 63 with 73.3 mV left, the clock tree gives no edge after the clock latch, the bench exits with 1: training_time gets no value |

The model bench at tt on a clean copy with the same drawing printed
train_us 33.09 (met), timing_margin_ui 0.566, codes 1 and 1, in 109.4
CPU-s; on the sign fault it took 85.5 CPU-s. The trim bench took 7.1 CPU-s
on the weight fault. The model bench runs its decks side by side, so its
calls used up to about 2.5 cores at `-j 1`. The [[fault]] entry of the weight fault in
signoff/myscoil.toml now names dac_bit5_weight and its patch.

## 7. Commands

The commands below were run from the project's root, or from the copy's
root for the faults. Run folders were under build/work/layout.

| Step | Command |
|---|---|
| build | `make layout`, `make extract`, `make layout-png` |
| DRC while drawing | `signoff run signoff/rx_frontend.toml --only drc -j 3 --out build/work/layout/drcN` |
| LVS while drawing | `signoff extract signoff/rx_frontend.toml rx_frontend --out build/work/layout/xN --to build/work/layout/xN/net` |
| analog sign-off | `signoff run signoff/rx_frontend.toml -j 3 --out build/work/layout/final -v` |
| trim benches | as in section 5, `--out build/work/layout/trim_C` and `ft_C` |
| faults | as in section 6, `signoff run signoff/rx_frontend.toml --only drc,lvs -j 1` in each DAC fault copy |
| tests | `.venv/bin/python -m pytest -q tests/test_parallel.py tests/test_footprint.py` |

## 8. Not run

The lanes, the offset, skew and rx_pulse benches, mismatch samples, the
model bench at ss and ff, the whole test suite and a whole CI run were not
run with this drawing. The faults were run at tt only, while a whole run
reruns each fault's row at every corner.
