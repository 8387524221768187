# CPU time of the sign-off benches

Rows: prbs_typical, prbs_bits, margin_setup, margin_hold, energy_per_bit,
offset_residual, offset_raw, clock_data_delay_latest and
clock_data_delay_earliest, rerun after changes made only to save CPU time.
Every figure is from the schematic. Runs were made through a development
copy of signoff/myscoil.toml, one bench at a time. Cut lane decks were built
by a scratch script with lane.lane_deck on the kit's corner headers and the
circuits' netlists, with the trained codes of each corner (0 and 0 at tt and
ff, 1 and 1 at ss). The machine was shared with other runs, and one deck's
CPU time varied by up to 30 % between runs (the rflop deck at tt took 43.5
to 64.0 CPU-s), so every comparison below is of two runs made side by side,
with ngspice's counts of time points or operating points where they exist.

## 1. Lane at tt, whole command

Run: `signoff sim signoff/<config>.toml lane --corner tt --samples 0 -j 1`,
at commit 92c9767 and at commit 16503d6, side by side. CPU s from the
command's own figures and `/usr/bin/time -v`.

| Figure | 92c9767 | 16503d6 |
|---|---|---|
| errors (of bits) | 0 of 256 | 0 of 256 |
| setup_margin_ps | 152.46 | 151.51 |
| hold_margin_ps | 188.12 | 183.20 |
| energy_pj | 5.283 | 5.282 |
| model_error_pct | 31.87 | 32.70 |
| simulated UI | 307 | 297 |
| rflop bench (CPU s) | 53.4 | 44.6 |
| model block runs and training (CPU s) | 174.8 | 164.0 |
| lane transient (CPU s) | 971.2 | 768.6 |
| CPU s per simulated UI | 3.16 | 2.59 |
| whole command (CPU s) | 1205.9 | 983.6 |

The whole command took 18 % less CPU time and the lane transient 21 % less.
The same command at 92c9767 took 982 CPU-s in the run of the lane from
calibration to data, so on that day's machine the new lane would take about
800 CPU-s (13.3 CPU-min). The model's own figures did not change (setup and
hold margin 201.06 and 175.88 ps, train_us 33.1). The hold margin is 4.9 ps
lower, within the scatter of section 2.

## 2. Lane deck cut to 41.5 ns

The first 41.5 ns of the lane deck were run with `rusage all`. The CPU s of
the transient and its time points are given below; the reference is the PWL
deck with a 5 ps step limit.

| Corner | Clocks | Step limit | CPU s | Accepted | Rejected |
|---|---|---|---|---|---|
| tt | PWL | 50 ps | 269.3 | 3273 | 504 |
| tt | smooth | 50 ps | 231.1 | 2221 | 654 |
| tt | smooth, data and aggressor smooth too | 50 ps | 221.7 | 1912 | 680 |
| tt | PWL | 25 ps | 233.4 | 3338 | 350 |
| tt | smooth | 25 ps | 184.0 | 2317 | 423 |
| tt | PWL (reference) | 5 ps | 483.1 | 9551 | 0 |
| ss | PWL | 50 ps | 220.8 | 2875 | 426 |
| ss | smooth | 50 ps | 166.5 | 1807 | 501 |
| ss | smooth | 25 ps (40.5 ns) | 165.2 | 2068 | 162 |
| ss | smooth, trtol 3 | 50 ps (40.5 ns) | 240.9 | 2591 | 853 |
| ff | PWL | 50 ps | 334.4 | 3811 | 768 |
| ff | smooth | 25 ps | 276.0 | 2731 | 805 |

The mean delay of the dq and ck edges after those of the 5 ps reference is
given below (ps, from 12 ns on).

| Corner | Run | dq, dqb | ck, ckb |
|---|---|---|---|
| tt | PWL, 50 ps | 4.2 to 5.6 | 6.4 to 7.8 |
| tt | smooth, 50 ps | 6.8 to 9.0 | 10.4 to 11.6 |
| tt | smooth, 25 ps | 7.8 to 8.8 | 9.0 to 11.5 |
| ss | PWL, 50 ps | 6.8 to 7.5 | 6.1 to 7.6 |
| ss | smooth, 50 ps | 9.5 to 13.1 | 11.9 to 13.2 |
| ss | smooth, 25 ps | 8.3 to 9.1 | 7.6 to 8.5 |

At ss the worst setup margin from 30 to 40 ns was 104.9 ps in the reference,
101.8 ps with the PWL clocks, 112.1 ps with the smooth clocks at 50 ps and
105.2 ps at 25 ps. At ss the words of the second and third word edges after
clken (17 and 21 ns) read without error in every run, and the setup margins
from 16 to 24 ns were 115 to 123 ps on the ckb flop and above 190 ps on the
ck flop, so the comparison now starts at the third edge. The ss mismatch
samples were not run.

## 3. Other benches

| Bench | Change | Before | After | Figures |
|---|---|---|---|---|
| rflop, tt | 7 transients, not 8 | 63.0, 55.1 CPU-s | 58.1, 49.5 CPU-s | same to the last digit at tt and ss |
| offset, tt, 30 samples | 10 to 12 reads a sample, not 13 to 15 | 451.6 CPU-s | 432.2 CPU-s | code and flip figures equal, raw within 1e-5 mV |
| skew, tt, three temperatures | tanh sources | 197.1 CPU-s | 147.6 CPU-s | -0.33, +0.11, -0.70 ps |
| skew, ss | tanh sources | 182.0 CPU-s | 140.8 CPU-s | +0.40 ps at 125 C |
| skew, ff | tanh sources | 201.2 CPU-s | 170.8 CPU-s | -1.34, -1.50 ps |
| lane_offsets, tt nominal deck | bisection, 8 operating points, not 16 | 89.6 CPU-s | 54.8 CPU-s | same offsets to the last digit |

The offset bench after the change gave these worst figures over 30 samples
(`signoff sim ... offset --corner C --samples 30 -j 2`): residual 5.368,
9.866 and 6.721 mV and raw 16.103, 18.702 and 14.181 mV at tt, ss and ff.
The skew points that gave no figure before (ss at -40 and 27 C, ff at
125 C) give none after. lane_offsets was run on the nominal tt deck only, not
at a mismatch sample.

## 4. Training

One training run (logic_bench.train on the committed tt parameters) took 36
to 46 CPU-s. With its calls timed, the link model's receive_lanes took 10.2
CPU-s and the rest of the Channel 1.3 CPU-s. The same RTL in Icarus with
cocotb reading the same handles every 250 MHz cycle and no analog side took
5 to 7 CPU-s for the same 35 us. Nothing was changed. The link model's window
extremes (a 16 x 40 x 7 by 7 x 250 product and its maximum and minimum for
each batch of five bytes) are the largest part that Python runs.

## 5. Not done

The ss and ff lanes, the half-drive lane and the mismatch samples were not
run with the changes, nor the whole CI run.

## 6. Whole CI run after the cuts

Run: `bash .ci/run` in a fresh clone at commit 5330add with an empty HOME,
on 8 cores, with the clock tree's delay and the reworked link model in. It
passed 369 tests and ended SIGNOFF OPEN on both configurations, in 2202 s of
wall time and 197.4 CPU-min user plus 2.5 system. The lane runs' own figures
are given below (CPU s; the model step includes the block runs and training,
and at a mismatch sample the lane's own receiver offsets).

| Run | rflop | model | lane transient | CPU s per UI |
|---|---|---|---|---|
| tt | 55 | 158 | 725 | 2.44 |
| tt, half drive | 52 | 158 | 728 | 2.45 |
| ss | 47 | 152 | 601 | 2.02 |
| ss, sample 1 | 47 | 250 | 602 | 2.03 |
| ss, sample 2 | 51 | 234 | 600 | 2.02 |
| ff | 58 | 168 | 914 | 3.08 |
| ff, sample 1 | 60 | 272 | 884 | 2.98 |
| ff, sample 2 | 55 | 255 | 864 | 2.91 |

The eight lane runs took about 138 CPU-min of the 200. One lane run at tt
took about 15.8 CPU-min against 15, and the whole run stays over 180 CPU-min
and 30 minutes (pending rows lane_cpu and ci_cpu).

## 7. Block runs shared within a sign-off run

The block decks and the training run of the model step are now kept for the
rest of a sign-off run and used again by any run with identical inputs
(design note 7.22, commits 9fdc564, a3a2002 and 00bcc3e). Runs:
`signoff sim <development copy of myscoil.toml> model --corner C --samples 0 -j 1`
with --out under that copy's build/signoff folder, so that the runs share it.

| Run | Wall | CPU (command) | Figures |
|---|---|---|---|
| tt, first | 2 min 54 s | 159.7 CPU-s model step, 63.8 rflop | train_us 33.114, margins 194.36/158.60 ps, 0.63182 UI, as the whole CI run of 5330add |
| tt, second, after the first | 7 s | 2.2 CPU-s model step | the same to the last digit |
| ss, first | 3 min 0 s | 184.9 CPU-s model step, 61.2 rflop | 117.66/118.69 ps, 0.38112 UI, as CI |
| ss, second, started 5 s after the first | 3 min 0 s | 7.7 CPU-s user in all | the same; it waited for every deck and the training of the first |
| ff, rflop inside the block runs | 2 min 31 s | 273.1 CPU-s model step with rflop | 208.77/175.72 ps, 0.6901 UI, rflop 32.853/36.026 ps, as CI |

In a whole CI run the model bench at each corner and the half-drive lane at
tt can take the block runs and training of the lane at that corner, about 13
CPU-min of the 200 of section 6. Under the planted DAC fault the rflop and
launch decks can be shared, and every deck that holds the front end runs
again.

## 8. Whole CI run at commit 3ed9b07

Run: `bash .ci/run` in a fresh clone at commit 3ed9b07 with an empty HOME,
on 8 cores, with the shared runs, the tests and the front end's sign-off run
beside the slice's, the 15 ps paths decks, the tanh lane sources and the
mended offset deck. It ended SIGNOFF FAIL: the lane at ss sample 2 stopped
in the link model before its transient (design note 7.27). 397 tests passed.
Wall time 1603 s (26.7 min), CPU 175.9 min user plus 2.2 system, without the
transient of that lane (about 500 CPU-s). Only the training was shared,
because each bench's netlist began with a comment naming the bench (note
7.22). The CPU s of the lane and model commands are given below.

| Run | model step (with rflop) | lane transient |
|---|---|---|
| lane tt | 180.1 | 615.6 |
| lane_half tt | 223.7 | 631.9 |
| lane ss | 209.1 | 488.8 |
| lane ss, sample 1 | 320.2 | 527.9 |
| lane ss, sample 2 | stopped | not run |
| lane ff | 239.7 | 891.1 |
| lane ff, sample 1 | 351.0 | 914.8 |
| lane ff, sample 2 | 330.6 | 892.9 |
| model tt, ss, ff | 187.3, 172.5, 203.8 | |
| model under the DAC fault, tt, ss, ff | 228.8, 216.2, 231.0 | |

The spec checks took 1314 s of wall time and the faults 239 s. A lane run
at tt took 13.3 CPU-min (rflop, block runs and lane transient).

## 9. Whole CI run at commit 00bcc3e

Run: `bash .ci/run` in a fresh clone at commit 00bcc3e with an empty HOME,
on 8 cores, after the key of the shared runs left out comments and cells a
deck does not reach, and with the link model's mend at ss sample 2. It
passed 400 tests and ended SIGNOFF OPEN on both configurations, with 0
errors of 256 in every lane run. Wall time 1740 s (29.0 min), CPU 184.1 min
user plus 2.3 system (186.4 CPU-min). The spec checks took 1470 s of wall
time and the faults 218 s. The model benches and the half-drive lane took
every block run and training from the lanes (2.6 to 2.8 CPU-s each), and
the DAC fault's model runs took the rflop and launch decks. The CPU s of the
lane commands are given below.

| Run | model step (with rflop) | lane transient | CPU s per UI |
|---|---|---|---|
| lane tt | 244.9 | 691.2 | 2.33 |
| lane_half tt | 2.6 | 715.5 | 2.41 |
| lane ss | 233.6 | 588.7 | 1.98 |
| lane ss, sample 1 | 363.0 | 588.5 | 1.98 |
| lane ss, sample 2 | 331.4 | 566.2 | 1.91 |
| lane ff | 262.8 | 976.2 | 3.29 |
| lane ff, sample 1 | 403.5 | 949.3 | 3.20 |
| lane ff, sample 2 | 376.1 | 922.8 | 3.11 |
| model under the DAC fault, tt, ss, ff | 136.6, 129.4, 142.0 | | |

The eight lane runs took 137 CPU-min. The same decks took 10 to 20 % more
CPU time than in the run of section 8 (the tt lane transient 691.2 against
615.6 CPU-s, the ss one 588.7 against 488.8). In that run the lane at ss
sample 2 stopped early, so one core fewer was busy for most of it, which is
the likely cause. The same tt deck took 635.3 CPU-s with one other run
beside it (run record 2026-12-20-paths-step). A lane run at tt that made its
own block runs took 15.6 CPU-min.

A second whole run of the same code (commit 4f17bd3, which changed only
documents and the reasons of pending rows) printed the same figures to the
last digit. It took 1633 s (27.2 min) and 175.6 CPU-min user plus 2.3
system (177.9 CPU-min). Its lane commands took 898 (tt, with its block
runs), 683 (half drive), 787, 888 and 875 (ss and its samples), and 1216,
1299 and 1275 CPU-s (ff and its samples), and the model runs under the DAC
fault 114 to 118 CPU-s each. The tt lane took 14.96 CPU-min.

A third run of the same code (commit 35a33e4, which added a pending row)
again printed the same figures and 0 errors in all eight lane runs. It took
1696 s (28.3 min) and 180.8 CPU-min user plus 2.3 system (183.1 CPU-min);
its tt lane took 938.8 CPU-s (250.8 for the block runs with rflop and
training, 688.0 for the transient), 15.65 CPU-min.

## 10. Where the budget stands

Three rounds of cuts are recorded: the lane from calibration to data in one
transient with fewer simulated UI (run record 2026-12-20-lane-cal-to-data,
476 to 307 UI), then the smooth bench clocks, the 25 ps step limit, 297 UI
and fewer solves (sections 1 to 6 here: 247 to 200 CPU-min), then the shared
block runs, the paths decks, the lane's tanh sources and the offset deck's
flip trials (sections 7 to 9, run records 2026-12-20-paths-step and
2026-12-20-offset-flip: 200 to 177.9, 186.4 and 183.1 CPU-min in three runs
of the same code, and 37 to 27.2 to 29.0 minutes of wall time). The wall
time is within 30 minutes in every run; the CPU time is within 180 CPU-min
in one run of three. Its remaining cost is the
lane transients (about 100 CPU-min for eight runs of 297 UI, at an average
step of 21.6 ps at tt under the 25 ps limit and with 86 % of the time in
loading the PSP devices on 10 ns of the tt lane), the model step of the four
mismatch samples (24.6 CPU-min, of which 7.5 in the lane's operating
points for the receivers' offsets), and, from the CPU time a run of each
took alone, the offset bench (about 17 CPU-min) and the skew bench (about 7
CPU-min). A further cut needs fewer devices in the
lane (des8 and ser8 hold 620 of its 1160 transistors) or a cheaper latch
offset search at a mismatch sample; neither was made.
