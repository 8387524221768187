# Whole CI runs with the half-step trim DAC

Each run below was made in a fresh clone beside the project (empty HOME,
8 cores, `bash .ci/run`), with CI=true up to 35be619 (.ci/run reads no CI
variable). Wall time and CPU time (user and system of
every process that the run waited for) are the last lines of the CI log.

| Commit | Exit | Slice | Front end | Tests | Faults caught | Wall | CPU (user + system) |
|---|---|---|---|---|---|---|---|
| 4f1b8e3 | 2 | SIGNOFF FAIL: faults (dac_sign_swapped not caught) | SIGNOFF PASS | 646 passed | 3 of 4 | 1416 s (23.6 min) | 137.0 + 3.3 = 140.3 CPU-min |
| e602114 | 0 | SIGNOFF OPEN (21 of 31 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 649 passed | 4 of 4 | 1549 s (25.8 min) | 149.3 + 3.5 = 152.8 CPU-min |
| cb7d345 | 0 | SIGNOFF OPEN (21 of 31 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 650 passed | 4 of 4 | 1526 s (25.4 min) | 144.8 + 3.5 = 148.3 CPU-min |
| 35be619 | 0 | SIGNOFF OPEN (21 of 31 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 650 passed | 4 of 4 | 1242 s (20.7 min) | 121.5 + 2.7 = 124.2 CPU-min |
| f87247a | 0 | SIGNOFF OPEN (21 of 31 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 650 passed | 4 of 4 | 1235 s (20.6 min) | 121.1 + 3.0 = 124.1 CPU-min |

At 4f1b8e3 the planted DAC sign fault stopped the model bench in its block
runs, so training_time had no value, which signoff does not count as the
row going from pass to fail (design note 7.37). At e602114 the model's paths
run at the table's least residual where the SAR cannot trim, the fault gives
train_us = 60 us, and the run passes. cb7d345 writes the trim benches' swept
code bits once, in an included file, with the same deck text otherwise. Every
figure of the slice's and the front end's configurations was the same in the
first three runs, to the digit printed (checked on the lane, trim and row tables).
Every run is within the 45 minutes allowed and the aims of 30 minutes and
240 CPU-min.

## 1. CPU of every bench at e602114

The lane, lane_half and model commands print the CPU seconds of their own
ngspice and Icarus children (model_cpu_s for the block runs and the training,
lane_cpu_s for the lane transient). Their wall time is from the command's log
folder. A deck bench's log gives no CPU time, so its figure is the sum, over
its runs, of the time from the deck's writing to its log's last write.

| Run | block runs and training (CPU-s) | lane transient (CPU-s) | wall (s) |
|---|---|---|---|
| lane tt | 116.4 | 400.5 | 946 |
| lane_half tt | 119.7 | 391.3 | 946 |
| lane ss | 109.4 | 347.0 | 889 |
| lane ss, sample 1 | stopped in the block runs | | 203 |
| lane ss, sample 2 | 220.5 | 348.9 | 989 |
| lane ff | 134.7 | 421.8 | 984 |
| lane ff, sample 1 | 570.4 | 398.8 | 1373 |
| lane ff, sample 2 | 556.5 | 414.5 | 1376 |
| model tt, ss, ff | 138.9, 119.4, 152.8 | | 178, 173, 188 |

| Bench | runs | CPU-s |
|---|---|---|
| flow, myscoil_tx | 1 | 225.8 (wall 164.2) |
| flow, myscoil_rx (eight threads) | 1 | 1049.3 (wall 463.8) |
| logic, simulations and reset test | 1 | 120.7 |
| offset | 90 | 2763 |
| rx_pulse | 10 | 1004 |
| skew | 9 | 618 |
| trim | 3 | 84 |

The block runs of the ff samples take 556 to 570 CPU-s against 353 to 356
at 6c42f76, because the model reads the lane deck at all 127 codes at a
mismatch sample (design note 6.10). The spec check took 1378 s of wall time
and the three faults 131 s after it. The front end's configuration ran beside
it (DRC 37 s, its trim row 100 s, its layout fault 20 s), and so did the
tests (649 passed in 165 s).

## 2. CPU of every bench at 35be619 and f87247a

Both commits change documents only. The run at 35be619 was made with the
environment cleared (`env -i`, passing only PATH, PDK_ROOT, PDK, FLOW_HOME,
PYTHON_EXE, RUSTUP_HOME, an empty HOME and CI=true), and the one at f87247a
with the environment as it stands and an empty HOME (.ci/run reads no CI
variable). The spec and goal lines of the 35be619 log give the same figures
as cb7d345's. Every figure of the README's results table was compared with
the f87247a run's values and bench logs (margins, energy, codes, crossing
spreads, model errors, offset, drift, flip and trim figures, pulse errors and
clock-to-data delays) and is the same to the digit printed there.

Every bench took 8 to 35 % less CPU at 35be619 than at e602114, whose decks
differ only in where the trim benches write their code-bit sources, and
f87247a took about as much as 35be619. The machine's load from other work was
not recorded in any run, and no cause of the difference was found. The
figures are taken as in section 1.

| Run | block runs and training (CPU-s) | lane transient (CPU-s) | wall (s) |
|---|---|---|---|
| lane tt | 106.9 / 102.5 | 313.6 / 322.6 | 772 / 776 |
| lane_half tt | 106.5 / 103.4 | 305.9 / 314.8 | 754 / 777 |
| lane ss | 96.2 / 91.6 | 275.0 / 283.5 | 715 / 723 |
| lane ss, sample 1 | stopped in the block runs | | 176 / 170 |
| lane ss, sample 2 | 184.5 / 185.9 | 264.5 / 280.6 | 785 / 810 |
| lane ff | 121.6 / 118.1 | 340.3 / 337.7 | 804 / 801 |
| lane ff, sample 1 | 468.5 / 467.8 | 339.3 / 307.2 | 1126 / 1101 |
| lane ff, sample 2 | 464.7 / 460.0 | 338.1 / 308.9 | 1120 / 1091 |
| model tt, ss, ff | 100.5, 91.3, 113.9 / 103.9, 93.0, 116.8 | | 134, 126, 141 / 138, 133, 145 |

Each cell gives 35be619's figure, then f87247a's.

| Bench | runs | CPU-s, 35be619 | CPU-s, f87247a |
|---|---|---|---|
| flow, myscoil_tx | 1 | 191.1 (wall 139.1) | 196.3 (wall 142.4) |
| flow, myscoil_rx (eight threads) | 1 | 906.6 (wall 387.9) | 913.9 (wall 392.9) |
| logic, simulations and reset test | 1 | 93.6 | 103.3 |
| offset | 90 | 2437 | 2376 |
| rx_pulse | 10 | 651 | 693 |
| skew | 9 | 423 | 448 |
| trim | 3 | 71 | 69 |

The spec check took 1128 and 1102 s of wall time, the three faults 89 and
106 s after it, and the tests (650 passed) 155 and 147 s.

## 3. Not run

No whole run was made on a machine with 2 cores; at about 153 CPU-min it
would take over an hour and a quarter.
