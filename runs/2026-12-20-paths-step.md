# CPU time of the paths decks, rflop, skew and the lane's data sources

Every figure is from the schematic. The machine was shared and one deck's
CPU time varied by up to 30 % between runs, so CPU times are compared for
two runs made side by side, with ngspice's counts of time points and
iterations (`rusage all` or `rusage tranpoints traniter`) where they exist.
The "before" decks are those of the whole CI run of commit 7211792 (its
paths, rflop, skew and lane decks, run again unchanged). That run was
stopped during its planted faults, so its spec folder is complete but it
gave no verdict. The "after" decks were built by lane.lane_deck and blocks.paths_deck on that run's corner
headers and netlists, with the same codes (0 at tt and ff, 1 at ss). The
changes are in commits 0998233 (paths decks, stimulus.smooth_serial and
stimulus.smooth_word) and 40266ba (lane data and aggressor sources), and
the signoff runs below were made on those trees.

## 1. Paths decks

Each pair below was run side by side, one deck per core (CPU s are user
plus system from `/usr/bin/time`).

| Corner | Deck | CPU s before | CPU s after | Time points before | after | Iterations before | after |
|---|---|---|---|---|---|---|---|
| tt | full | 37.5 | 27.3 | 1868 | 1092 | 6669 | 4289 |
| tt | half | 66.6 | 40.4 | 1867 | 1011 | 6194 | 3735 |
| ss | full | 35.3 | 28.0 | 1867 | 1012 | 6425 | 3916 |
| ss | half | 68.1 | 41.0 | 1867 | 1011 | 5952 | 3552 |
| ff | full | 38.4 | 30.1 | 1933 | 1166 | 7061 | 4774 |
| ff | half | 52.8 | 37.6 | 1867 | 1011 | 6176 | 3808 |

Both decks together took 104.0 against 67.7 CPU-s at tt (35 % less),
103.4 against 69.0 at ss (33 %) and 91.3 against 67.7 at ff (26 %). Over
the eleven model and lane runs of a whole CI run (three model runs, and lane
runs at tt twice and at ss and ff three times each) this is about 5.7
CPU-min.

The step limit was chosen on the tt full deck with tanh sources. Its
figures (the functions of blocks.measure on the deck's table) against a 2 ps
step limit are given below (ps, and mV for the amplifier-input peak
through the chain's pole).

| Run | CPU s | Time points | ck | ckb | Data delay | Peak |
|---|---|---|---|---|---|---|
| 2 ps (reference) | 141.9 | 7508 | 116.50 | 101.71 | 421.85 | 73.59 |
| PWL, 10 ps (before) | 32.9 | 1868 | 117.54 | 102.76 | 422.72 | 72.16 |
| tanh, 10 ps | 32.2 | 1511 | 119.01 | 103.77 | 422.86 | 72.15 |
| tanh, 15 ps (after) | 23.2 | 1092 | 121.74 | 106.97 | 424.06 | 71.26 |
| tanh, 20 ps | 26.1 | 882 | 125.56 | 110.03 | 425.66 | 69.76 |
| tanh, 25 ps | 19.0 | 829 | 130.56 | 114.60 | 426.94 | 68.36 |

The CPU s of this table come from runs in pairs (10 with 15 ps, 20 ps
beside the 2 ps run, 25 ps beside the PWL deck) and are not all side by
side with each other. At ss and ff the 15 ps decks put ck and ckb 3.2 to
4.9 ps and the data delay 0.9 to 1.5 ps later than the decks before.

## 2. Model figures

Run: `signoff sim signoff/<development copy of myscoil.toml> model --corner C --samples 0 -j 1`
at tt, ss and ff with the 15 ps decks, against the whole CI run's
spec/model/C/command.log. A tt run with a 25 ps limit is given too.
model_error_pct is computed by model.model_error_pct from these model
margins and the CI run's lane margins (tt 179.756/162.285, ss
122.666/125.11, ff 196.555/169.213 ps).

| Figure | tt CI | tt 15 ps | tt 25 ps | ss CI | ss 15 ps | ff CI | ff 15 ps |
|---|---|---|---|---|---|---|---|
| train_us | 33.114 | 33.114 | 33.114 | 33.114 | 33.114 | 33.114 | 33.114 |
| timing_margin_ui | 0.6318 | 0.6316 | 0.6379 | 0.3811 | 0.3805 | 0.6901 | 0.6918 |
| model_setup_margin_ps | 194.36 | 194.87 | 199.80 | 117.66 | 116.50 | 208.77 | 212.31 |
| model_hold_margin_ps | 158.60 | 158.42 | 156.92 | 118.69 | 120.65 | 175.72 | 171.50 |
| fit_median_error_ps | 3.23 | 4.18 | 4.93 | 3.87 | 3.82 | 2.45 | 2.95 |
| threshold_mv | 9.00 | 9.10 | 9.20 | 22.30 | 22.23 | 12.62 | 12.61 |
| model_error_pct | 2.27 | 2.38 | 3.31 | 4.08 | 5.03 | 3.84 | 1.35 |
| paths decks, CPU s | 115.2 | 69.2 | 56.3 | 111.8 | 63.2 | 117.1 | 64.3 |

The paths CPU s in this table are the commands' own figures and are not
side by side with the CI run (section 1 has those).

## 3. rflop bench

Run: the lane's embedded rflop deck at tt (CI's spec/lane/tt/rflop.sp),
with `rusage tranpoints traniter` after each of its eight transients.

| Sources, step limit | setup_ps | hold_ps | clk_q_ps | Time points | Iterations |
|---|---|---|---|---|---|
| PWL and pulse, 20 ps (as is) | 38.097 | 33.902 | 233.675 | 4938 | 18444 |
| PWL and pulse, 19 ps | 38.302 | 34.046 | 233.669 | | |
| PWL and pulse, 5 ps | 35.788 | 36.417 | 232.545 | 13571 | |
| tanh, 20 ps | 41.362 | 33.535 | 234.342 | 3601 | 14625 |
| tanh clocks, PWL data, 20 ps | 40.826 | 34.267 | 234.171 | 4131 | 16184 |
| PWL clocks, tanh data, 20 ps | 41.176 | 34.727 | 233.692 | 4374 | 16898 |

The tanh sources move setup by 2.7 to 3.3 ps, outside the bench's 2 ps
resolution, so benches/rflop.sp was not changed. The CPU times of these
runs were not taken side by side.

## 4. Skew bench

Run: CI's spec/skew/tt_temp_27/run.sp with `rusage` after the trim and the
transient, and the same deck with `tran 20p 26n 0 25p`, side by side.

| Run | CPU s | Accepted | Rejected | Iterations | clock_data_ps | spread_ps | latency_ps |
|---|---|---|---|---|---|---|---|
| 20 ps (as is) | 41.0 | 1403 | 118 | 6456 | 276.787 | 19.84 | 645.48 |
| 25 ps | 46.7 | 1228 | 229 | 6311 | 276.217 | 22.34 | 649.26 |

The trim's operating points took 6.8 and 8.9 CPU-s of these runs. No
change was made, so the nine skew points keep the CI run's figures.

## 5. Lane deck, tanh data and aggressor

Run: the first 41.5 ns of the tt lane deck (CI's spec/lane/tt/lane.sp with
the stop time cut, against the deck built with the tanh sources on the same
words), side by side, with `rusage all`.

| Data and aggressor | CPU s | Accepted | Rejected | Iterations |
|---|---|---|---|---|
| PWL | 211.3 | 2295 | 356 | 11658 |
| tanh | 185.9 | 1927 | 292 | 10312 |

The single edges of dq, dqb, ck and ckb after 12 ns moved by -7.2 to
+9.9 ps, and by -0.2 to +2.1 ps on average for each net and direction.

The whole tt lane was run with the tanh sources through
`signoff sim signoff/<development copy of myscoil.toml> lane --corner tt --samples 0 -j 1`
(the 15 ps paths decks in). CI's tt lane deck was run again with
`rusage all` alongside it, and its lane.dat came out identical to the CI
run's.

| Figure | CI run (PWL) | tanh data and aggressor |
|---|---|---|
| errors | 0 of 256 | 0 of 256 |
| setup_margin_ps | 179.756 | 176.580 |
| hold_margin_ps | 162.285 | 164.997 |
| energy_pj | 5.2837 | 5.2845 |
| model_error_pct | 2.27 | 3.98 |
| lane transient, CPU s | 681.6 (rerun alongside), 670.6 (CI) | 635.3 |
| accepted time points | 8401 | 6888 |
| CPU s per simulated UI | 2.29 (rerun), 2.26 (CI) | 2.14 |
| rflop bench, CPU s | 66.6 (CI) | 56.7 |
| model step, CPU s | 202.3 (CI) | 139.8 |
| rflop, model and lane transient, CPU s | 939.5 (CI) | 831.8 |

Over the whole run the single edges of dq, dqb, ck and ckb moved by -9.4
to +10.9 ps, and by +0.5 to +3.3 ps on average for each net and direction.

The ss and ff lanes were run the same way, once each, with the tanh sources
and the 15 ps paths decks. They were not run beside the decks before, so
their CPU times are compared with the CI run's own figures only.

| Figure | ss CI | ss tanh | ff CI | ff tanh |
|---|---|---|---|---|
| errors | 0 of 256 | 0 of 256 | 0 of 256 | 0 of 256 |
| latency_offset_bits | -1 | -1 | 1 | 1 |
| setup_margin_ps | 122.666 | 122.949 | 196.555 | 195.573 |
| hold_margin_ps | 125.110 | 127.046 | 169.213 | 168.295 |
| energy_pj | 4.3644 | 4.3648 | 6.7185 | 6.7194 |
| model_setup_margin_ps | 117.659 | 116.499 | 208.766 | 212.310 |
| model_hold_margin_ps | 118.687 | 120.650 | 175.719 | 171.503 |
| model_error_pct | 4.08 | 5.25 | 3.84 | 1.91 |
| lane transient, CPU s | 574.1 | 568.2 | 977.7 | 924.2 |
| accepted time points | 7577 | 6488 | 10138 | 8769 |
| model step, CPU s | 198.5 | 144.9 | 201.1 | 146.4 |

## 6. Not done

The half-drive lane and the mismatch samples were not run with the new
paths decks or the tanh lane sources, nor the whole CI run. The paths
decks were not run at a mismatch sample. The ss and ff lanes were not run
beside the decks before.
