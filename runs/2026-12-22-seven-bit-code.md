# Seven-bit trim code in the link model and the decks

The receiver's trim DAC gained a half unit (c0) below its five binary units,
so a code is sign and magnitude with magnitudes 0 to 63 (127 levels) over the
same full scale. The link model now takes sp - sn at every code from its
block runs in place of one mean step, and every deck that applies a code
drives sgn and c0 to c5. Every figure here is from the schematic front end
(`--schematic`), because the extracted front end is stale until the layout
is redrawn. The front end's DAC reference was being redesigned in the same
working tree, so the DAC table below is that of the schematic on the day and
will move with it.

Runs were made on 2026-12-22 on top of commit 2e8ef91 with the working
tree's changes, each pinned to two cores (`taskset -c 6,7`) on a shared
machine. The reference runs of commit 2e8ef91 itself (called HEAD below)
were made the same way from a copy of the commit (`git archive`), also on
the schematic.

## 1. What changed

The changes are listed below.

| Part | Change |
|---|---|
| plan | CODE_LIMIT is 63, DAC_CODES 127 and CODE_BITS sgn and c0 to c5. code_levels sets c0 from magnitude bit 0. |
| link | The parameter record holds dac_mv, sp - sn (mV) at codes -63 to 63, in place of dac_step_mv and trim_range_mv. full_scale_mv gives the correction at -63 and +63 from code 0, and the residual after trim is read from the table. trim_range_mv, the smaller reach, is derived. A table of the wrong length, not finite, not monotonic or one-sided is refused. AnalogSide takes one table for each receiver where given. |
| blocks | The chain's operating points at all 127 codes come from one DC sweep of a code voltage that behavioural sources decode into the bits, and the flip code is interpolated in that sweep. At a mismatch sample the lane's deck is swept the same way for both receivers. The SAR of the paths decks reads the sign, six magnitude bits and the last trial step (eight reads). |
| model | At a mismatch sample the data lanes train on the lane's data receiver's table and the clock receiver on its own. |
| decks | lane.sp has the ports sgn_d c0_d..c5_d and sgn_c c0_c..c5_c. skew.sp, rx_pulse.sp and rx_clock.sp drive c5, search magnitude bits 32 to 1 and set `option rshunt=1e12` (section 4). |

## 2. Cost of the code sweep

A sweep point is solved from its neighbour. Each bit that switches between
two points costs about 40 Newton iterations at tt and about 150 at ff and
-40 C, where many points fall back to gmin stepping, against about 4 for a
repeated code. The sweep therefore takes the magnitude in Gray order (-32,
-33, -35 ... -1, 0, 1, 3, 2 ... 32), so that each point changes one bit, and
the rows are put back in code order. The CPU time of each way of reading the
table is given below, in seconds of ngspice, each deck run alone on one core
unless noted.

| Deck | tt, nominal | ff, sample 1 |
|---|---|---|
| chain, 127 operating points in one run (dropped) | 23.1 | |
| chain, DC sweep in code order (dropped) | 13.9 | 21.6 |
| chain, DC sweep in code order with half steps (dropped) | 6.5 | 9.0 |
| chain, DC sweep in Gray order (kept) | 7.9 | 10.6 |
| lane, DC sweep in code order (dropped) | 242.5 | 404.5 (beside sample 2) |
| lane, DC sweep in code order with half steps (dropped) | | 548.6 |
| lane, DC sweep in Gray order (kept) | 122.1 | 268.1 |

Half steps put the DAC's logic inputs at mid-supply, which helped the chain
and cost the lane more than whole steps, so they were dropped. KLU and a
larger DC iteration limit (itl2) changed the chain's time by under 15 % or
lengthened it. Before this change the chain's reads took 4.7 CPU-s at tt
(HEAD, about 15 operating points), and one operating point of the lane deck
took 9.6 CPU-s, so the eight reads of its bisection cost about 50 CPU-s.

In the model bench at tt the chain's sweep took 8.8 CPU-s and the block runs
(measure) 84.3 CPU-s, against 4.7 and 97.8 at HEAD in a run made the same
way, so the 127 codes are within the scatter of the decks that run beside
them. At a mismatch sample the lane's sweep takes 122 CPU-s at tt and 268
CPU-s at ff, against about 50 CPU-s for the bisection at tt. The bisection
was not timed at ff.

## 3. Figures at tt

The benches were run with the following commands.

```
signoff sim signoff/myscoil.toml model --corner tt --samples 0 --schematic --out build/work/model/model_tt
signoff sim signoff/myscoil.toml rx_pulse --corner tt --at temp=27 --schematic -j 1 --out build/work/model/rx_pulse_tt
signoff sim signoff/myscoil.toml skew --corner tt --samples 0 --at temp=-40,27,125 --schematic -j 2 --out build/work/model/skew_tt
signoff sim signoff/myscoil.toml lane --corner tt --samples 0 --schematic --out build/work/model/lane_tt
signoff sim benches/crossed.toml rx_clock --corner tt --schematic -j 1 --out build/work/model/rx_clock_tt
```

The figures are listed below against HEAD on the schematic and against the
whole CI run at cb7ed41 (extracted front end, Myscoil, section 2).

| Figure | 7-bit code, schematic | HEAD, schematic | cb7ed41, extracted |
|---|---|---|---|
| trained codes on the model (data, clock) | 1, 1 | 0, 0 | 0, 0 |
| residual of the paths decks (mV) | 1.102 | 2.348 | |
| training time (us) | 33.09 | 33.09 | 33.09 |
| timing margin at 1e-12 (UI) | 0.614 | 0.633 | 0.629 |
| model margins, setup and hold (ps) | 187.4, 161.3 | 194.4, 158.3 | |
| lane errors | 0 of 256 | 0 of 256 | 0 of 256 |
| lane margins, setup and hold (ps) | 171.0, 162.0 | 180.5, 166.9 | 182.8, 170.9 |
| model against transistors (%) | 0.43 | 5.15 | 8.5 |
| crossing spread (ps) | 92.8 | 80.6 | 73.3 |
| energy a bit (pJ) | 5.30 | 5.28 | 5.28 |
| lane transient (CPU-s) | 347.7 | 324.0 | |
| rx_pulse at 27 C: errors of 175, code | 0, 1 | 0, 0 | 0 |
| rx_pulse at 27 C: delay, rise less fall, spread (ps) | 417.0, -4.4, 41.7 | 419.1, -8.3, 43.1 | |
| rx_pulse at 27 C and 1.14 V: errors, code | 0, 2 | 0, 0 | |
| skew at -40, 27, 125 C (ps) | 277.0, 276.8, 276.4 | 278.7, 276.8, 275.6 | 283.1, 278.9, 276.8 |
| skew trim codes at -40, 27, 125 C | 1, 1, 2 | 0, 0, 0 | |
| rx_clock: missed edges, code | 0, 1 | 0, 0 | |
| rx_clock: duty error, pair error, settling (ps, ps, ns) | -1.2, -3.6, 11.5 | -6.3, -8.5, 6.0 | |

The DAC of the schematic on the day reaches -71.54 and +71.54 mV at codes
-63 and +63. Its steps run from 1.47 mV next to code 0 down to 0.92 mV near
the ends, and the chain's own offset is 2.52 mV at the amplifier input. The
half unit lets the SAR reach code 1 (1.43 mV), where the five-bit DAC stayed
at 0, so the lane now runs half a step nearer its flip point. Against HEAD
its margins fell by 9.5 and 4.9 ps and its crossings spread 12.2 ps more.
The two runs differ in the code and also in the front end's DAC reference,
and no lane was run to tell the two apart.

The model bench was also run at two ff mismatch samples through a
configuration of its own with one row on train_us (`signoff sim
build/work/model/sample.toml model --corner ff --samples 2 -j 2
--schematic`), with the sweep still in code order. Both trained in 33.09 us,
with timing margins of 0.688 and 0.699 UI at an error rate of 1e-12 and codes
-10 and -6 (sample 1) and -11 and 1 (sample 2) for the data and clock
receivers. The SARs of the paths decks read eight times, at 24 to 48 CPU-s a
deck beside the other decks.

## 4. Failure: skew bench at tt and -40 C

The first skew run with the seven-bit code printed no figure at -40 C
(`skew: 11 data crossings missing or misplaced, 4 timed`), with both
receivers trimmed to code 1. The same deck with its codes forced to 1 after
the sign read gave 277.3 ps, and the two transients started from operating
points in which the secondary spirals' nodes differed by 32 mV (rp at +32 mV
and rn at -32 mV against 0). The spiral has no DC path of its own between
its coupling capacitors, so its level at the transient's operating point
followed the SAR's last read. The deck now sets `option rshunt=1e12`, as the
model's decks do, and the SAR run then gave 277.0 ps at code 1. rx_pulse.sp
and rx_clock.sp read their codes the same way before their transients and
got the same option. rx_pulse at tt and 27 C moved by under 0.3 ps.

## 5. Parameter record of the logic bench

tests/cases/link_parameters_tt.json was written again at the end by
`python -m myscoil.blocks --write tests/cases/link_parameters_tt.json`,
run through signoff at tt on the schematic by a configuration of its own
(`signoff sim build/work/model/record.toml record --corner tt --schematic`,
whose one bench runs that command). Its DAC reaches -70.74 and +70.74 mV,
its steps run from 1.45 to 0.91 mV, and the chain's offset is 2.52 mV. The
logic bench's normal_training and overrange cases ran against it with no
failed check and four receivers flagged (`python -m myscoil.logic_bench
--cases normal_training overrange`). The record must be written again on
the extracted front end once the layout is redrawn.

## 6. Not run

The offset, trim and frontend-trim benches (changed beside this work), the
model and lane at ss, the lane at ff and at the mismatch samples, the
half-drive lane and the crossed corners were not run. The model bench at the
mismatch samples was not run again with the sweep in Gray order. The
extracted front end was not simulated.
