# Planted DAC sign fault on training_time

Row: training_time (model.train_us, at most 50 us), with the planted fault
dac_sign_swapped. Every figure is from the link model, with parameters from
schematic block runs at the same corner. Runs were made one at a time with
`-j 1` through a development copy of signoff/myscoil.toml.

## 1. With the fault

The patch was applied with `patch -p1` to a copy of the working tree that
became commit 92c9767 (three docstrings and one comment were reworded after
these runs, with no change of code). Run:
`signoff sim signoff/<config>.toml model --corner C --samples 0 -j 1` at tt,
ss and ff.

| Corner | train_us | code_data | code_clock | timing_margin_ui | CPU s |
|---|---|---|---|---|---|
| tt | 60 (missed) | 31 | 31 | no value | 268 |
| ss | 60 (missed) | 31 | 31 | no value | 220 |
| ff | 60 (missed) | -31 | -31 | no value | 261 |

At each corner the logic bench's checks "all 16 lanes in RUN within 50 us",
"data_i equals data_o on every valid lane" and "no receiver flagged" failed,
and 60 us is the time simulated. The clock receiver did not follow its pulses
at the full code, so the link model gave no margin. At tt the chain's DC run
gave a DAC step of -2.445 mV and a trim range of 75.8 mV (same magnitudes as
without the fault). The path runs' fitted threshold moved from 9.03 to
8.96 mV at tt, since the idle steering switch now hangs on sn instead of sp.

## 2. Without the fault

Run: the same command at tt on the same working tree, without the patch.

| Corner | train_us | timing_margin_ui | code_data | code_clock | CPU s |
|---|---|---|---|---|---|
| tt | 33.114 | 0.69999 | 0 | 0 | 274 |

This is the figure before the change (33.114 us, 0.69999 UI).

## 3. Not run

ss and ff were not run without the fault after the change. The change leaves
the model's arithmetic unchanged for a positive step and a running clock. The
faults check (`signoff run ... --only faults`) was not run. The fault adds
three model runs, about 12.5 CPU-min, to a CI run already over its CPU budget
(pending row ci_cpu).
