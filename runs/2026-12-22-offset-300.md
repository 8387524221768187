# Receiver offset over 300 mismatch samples, half-step DAC

The offset bench trims the receiver by its SAR (a sign read and six
magnitude steps) at the corner's temperature, finds the residual with that
code held at -40, 27 and 125 C, the chain's own drift at code 0 from -40 to
125 C, and then the smallest rising and falling pulse at the sense nodes
that flips the trimmed latch in run mode. CI runs it on 30 samples a corner.
Here it ran on 300 samples at each of tt, ss and ff, on the drawn front end
with rx_dacref (Magic's netlist, fingers merged) and every other block from
its schematic. All figures are from transistors. The run is outside CI.

Run: `make offset-300 JOBS=5` on 2026-12-22 at commit f278fea, beside a lane
run on one core. The target runs `signoff sim signoff/myscoil.toml offset
--corner tt,ss,ff --samples 300 -j 5 --out build/sweeps/offset300`. The 900
runs took 29.3 minutes of wall time (the first run.log at 04:02:06, the last
at 04:31:10); their CPU time was not recorded. The new devices draw new
mismatch samples, so these are not the samples of the sweep of 2026-12-21.

## 1. Residual, raw offset and drift

The figures of each corner are given below, over all 300 runs of each (the
trim figures of ff sample 117 were printed before its flip transient failed,
section 3). Raw offset and drift are taken as magnitudes for their worst,
mean and sigma. The residual is the worst of the three temperatures.

| Figure | tt | ss | ff |
|---|---|---|---|
| residual, worst (mV, limit 10) | 5.65 (sample 265) | 9.80 (sample 235) | 7.82 (sample 265) |
| residual, mean and sigma (mV) | 1.77, 1.01 | 2.69, 1.83 | 2.39, 1.58 |
| residual over 7 mV, over 10 mV | 0, 0 | 9, 0 | 3, 0 |
| raw magnitude, worst (mV, stretch limit 45) | 26.42 (sample 10) | 25.32 (sample 10) | 25.18 (sample 10) |
| raw magnitude, mean and sigma (mV) | 6.30, 4.72 | 6.93, 4.87 | 6.20, 4.70 |
| drift at code 0, -40 to 125 C, range (mV) | -4.59 to 7.26 | -4.32 to 9.05 | -5.60 to 7.27 |
| drift magnitude, mean and sigma (mV) | 1.98, 1.51 | 2.80, 2.01 | 2.10, 1.54 |
| held code, range | -12 to 22 | -11 to 20 | -13 to 20 |
| DAC step at the flip point, mean and worst (mV) | 1.36, 1.66 | 1.36, 1.54 | 1.47, 1.78 |

No residual is over the specification's 10 mV, against one of 900 (11.86 mV
at ff) with the 5-bit DAC on the sense bias. Samples 1 to 30 carry CI's
seeds and give a worst residual of 4.17, 7.10 and 5.74 mV and a worst raw
offset of 26.42, 25.32 and 25.18 mV.

## 2. The residual budget's four lines

The plan budgets the worst residual in four lines (6.9 mV in all). Where
each landed on this sweep is given below.

| Line | Budget (mV) | On the sweep |
|---|---|---|
| one step at the trimming temperature | 2.0 | at most 1.66, 1.54 and 1.78 mV at tt, ss and ff (the step at each sample's flip point) |
| DNL and comparator resolution | 0.8 | the largest step over 127 codes is 1.447, 1.453 and 1.587 mV at the three corners (trim bench), within the first line; the flip search resolves 0.05 mV |
| change of the held correction from -40 to 125 C | 2.1 | the mean step moves 2.7, 5.2 and 2.4 % (trim bench), at most 1.3 mV on the largest correction of 25 mV |
| the chain's own drift at code 0 | 2.0 | up to 7.26, 9.05 and 7.27 mV, 1.98, 2.80 and 2.10 mV mean |

The first three lines hold. The chain's drift is over its line by up to 7 mV
and makes every worst residual: ss sample 235 (trimmed at 125 C to code -4,
1.41 mV left) reads 9.80 mV at -40 C, and its offset at code 0 moves by 8.15
mV. By the split of design note 3.19 the drift comes from the amplifier's
mirror load, and it belongs to the receiver chain's repair.

## 3. Flip thresholds and the run that failed

| Figure | tt | ss | ff |
|---|---|---|---|
| rising flip figures | 300 of 300 | 297 of 300 | 299 of 300 |
| flip_up, worst and mean (mV, limit 20) | 68.04, 43.14 | 94.60, 62.75 | 50.67, 34.48 |
| falling flip figures | 300 of 300 | 300 of 300 | 299 of 300 |
| flip_down, worst and mean (mV, limit 20) | 48.52, 31.32 | 86.64, 50.41 | 28.48, 19.03 |
| flips within 20 mV, rising and falling | 0, 0 | 0, 0 | 1, 240 |

Both sensitivity rows fail at every corner, as on the 5-bit DAC: the restore
stage saturates the pulse and the latch's threshold follows the corner
(design notes 7.9 and 3.15 to 3.17). Three ss samples flip on no rising
pulse up to 1.8 V at the generator.

One run failed: at ff sample 117 the flip transient of trial 4 stopped with
`Timestep too small` at 7.32 ns (node tin), as ff sample 115 did on the
sweep of 2026-12-21 at the same time and node. The deck then printed no flip
figure, and signoff counts that run as not measured for all four rows. Its
trim figures, printed before the transient, are in section 1.

## 4. Not run

The failed run was not repeated with other simulator settings. No corner
other than tt, ss and ff and no second draw of samples was run.
