# Clock delay for the ss sampling margin

Rows: margin_setup, margin_hold, prbs_corners, model_agreement at tt, ss
and ff; prbs_mismatch, margin_setup_mismatch and margin_hold_mismatch at
ss; clock_data_delay_latest and clock_data_delay_earliest with their
goal. Circuits at commit 062b253, which adds a 19 fF MIM capacitor to the
gate output of each clktree half. Every figure is from the schematic. Runs
were made one bench at a time through a development copy of
signoff/myscoil.toml, with `-j 1` unless noted.

## 1. Clock path and retiming flop

Run: `signoff sim signoff/<config>.toml rflop --corner C -j 1` at tt, ss
and ff, before the change (commit 92c9767) and after it. The figures are
given below.

| Figure (ps) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| setup_ps | 37.4 | 38.1 | 54.2 | 53.1 | 35.3 | 32.9 |
| hold_ps | 40.9 | 33.9 | 56.8 | 54.3 | 35.0 | 36.0 |
| tree_ps | 208.9 | 238.2 | 289.8 | 335.8 | 155.8 | 174.8 |
| replica_ps | 208.6 | 207.8 | 288.4 | 288.5 | 155.6 | 154.5 |
| match_ps | -0.3 | -30.4 | -1.4 | -47.2 | -0.2 | -20.2 |
| spacing_ps | -0.5 | -0.3 | -0.1 | 0.0 | -0.3 | 0.0 |

The rflop window stays within 60 ps on each side at every corner.

## 2. Lane

Run: `signoff sim signoff/<config>.toml lane --corner C --samples 0 -j 1`
at ss, then at tt and ff together. The figures are given below, with
those of the lane record of commit 92c9767 for comparison.

| Figure | tt | ss | ff |
|---|---|---|---|
| errors (of 256) | 0 | 0 | 0 |
| latency_offset_bits | 0 | -1 | 1 |
| setup_margin_ps | 180.9 (was 152.1) | 122.7 (was 75.7) | 194.5 (was 170.2) |
| hold_margin_ps | 167.8 (was 185.5) | 122.6 (was 165.5) | 170.9 (was 192.8) |
| model setup, hold margin (ps) | 230.4, 155.1 | 116.3, 13.2 | 236.0, 182.0 |
| model_error_pct | 7.5 | 89.3 | 6.5 |
| timing_margin_ui | 0.715 | 0.426 | 0.755 |
| energy_pj | 5.29 | 4.37 | 6.72 |
| lane transient, CPU s (307 UI) | 1027 | 815 | 1248 |

The tt and ff runs shared the machine with other work, which may account
for their higher CPU time than in the earlier record.

The margins of each flop in the ss run, from the same waveforms, are given
below (worst in each window, ps).

| Window (ns) | ck setup | ck hold | ckb setup | ckb hold |
|---|---|---|---|---|
| 20 to 30 | 243.8 | 157.4 | 166.6 | 143.3 |
| 30 to 60 | 139.4 | 151.1 | 177.5 | 132.5 |
| 60 to 100 | 122.7 | 152.7 | 161.5 | 122.6 |
| 100 to 160 | 139.8 | 156.0 | 170.0 | 129.5 |

margin_setup and margin_hold are met at all three corners. model_agreement
is missed at ss (89.3 % against at most 20 %) with the link model of commit
92c9767, whose hold side at ss was about 116 ps narrower than the
transistors'. The model was reworked on another branch at the same time (run
record 2026-12-20-model-agreement), and these model figures are not those of
the merged model.

The mismatch samples at ss were run with `signoff sim signoff/<config>.toml
lane --corner ss --samples 2 -j 2`, whose nominal run repeated the figures
above to the last digit. The figures are given below, with those of the
earlier ss record for sample 1 (sample 2 was not run there).

| Figure | ss sample 1 | ss sample 2 |
|---|---|---|
| errors (of 256) | 0 | 0 |
| setup_margin_ps | 98.0 (was 61.3) | 61.9 |
| hold_margin_ps | 119.4 (was 156.9) | 124.8 |
| rflop setup, hold (ps) | 49.1, 57.6 | 54.2, 53.2 |
| code_data, code_clock | -1, 0 | 0, -1 |
| model setup, hold margin (ps) | 196.0, 33.4 | 195.4, 92.4 |
| model_error_pct | 100.0 | 215.4 |
| train_us (model) | 33.1 | 60 (missed) |
| timing_margin_ui | 0.570 | 0.267 |
| lane transient, CPU s | 822 | 905 |

margin_setup_mismatch is missed on both samples, and margin_hold_mismatch
and prbs_mismatch are met. The margins of each flop on sample 2 are given
below (worst in each window, ps).

| Window (ns) | ck setup | ck hold | ckb setup | ckb hold |
|---|---|---|---|---|
| 20 to 30 | 222.3 | 163.8 | 127.1 | 155.3 |
| 30 to 60 | 85.4 | 167.2 | 143.7 | 130.7 |
| 60 to 100 | 61.9 | 172.2 | 147.5 | 127.5 |
| 100 to 160 | 93.2 | 177.6 | 132.7 | 124.8 |

On sample 2 the ck edge sits about 55 ps early in its eye and the ckb edge
about 10 ps late, so no delay common to both halves gives 100 ps on each
side there (at best about 95 ps).

## 3. Clock-to-data delay

Run: `signoff sim signoff/<config>.toml skew --corner C --samples 0 --at
temp=T -j 1` at tt (-40, 27, 125 C), ss (125 C) and ff (-40, 27 C). The
points left out gave no figure in the earlier clock-to-data record either
(receiver stuck at ss below 125 C, a misplaced crossing at ff and 125 C).
The figures in parentheses are from that record and were not rerun at
commit 92c9767.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, 1.2 V | 278.0 (was 249.9) | 277.5 (was 248.6) | 276.5 (was 245.5) |
| ss, 1.14 V | not run | not run | 286.3 (was 240.5) |
| ff, 1.26 V | 270.1 (was 250.7) | 271.2 (was 251.4) | not run |

Over the six points the delay changes by 16.2 ps (10.9 ps before), against
the goal of 40 ps. At tt the change over temperature fell from 4.4 ps to
1.6 ps. The added delay grows by 2.9 ps from -40 C to 125 C, and the delay
before the change fell by 4.4 ps over the same range.

## 4. Open

- margin_setup_mismatch at ss: 98.0 ps on sample 1 and 61.9 ps on sample 2.
  Sample 2 needs the even and odd edges moved apart, not a common delay.
  About 8 ps more delay at ss (a 3.8 um capacitor, 54.8 ps at ss on the
  short clock bench against 46.8 ps for 3.5 um) would bring sample 1 to
  about 106 ps setup and 111 ps hold and the nominal ss run to about 131
  and 115 ps, but it was not simulated in the lane.
- model_agreement at ss, as above (model of commit 92c9767), and the model's
  training missed its 50 us on ss sample 2 (train_us 60).
- The committed tt parameter record of the link model (tests/cases/
  link_parameters_tt.json) still holds the clock tree delay and rflop window
  of commit 92c9767 (clktree_ck_ps 208.5, hold_ps 40.9) on this branch. It
  was regenerated after the merge.
- The lane was not run at the crossed corners, and the rflop and skew
  benches were not run at slow_cold.
