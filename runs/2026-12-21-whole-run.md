# Whole CI runs with the sized logic

Rows: ci_wall and ci_cpu (the specification's aims of 30 minutes and 240
CPU-min, and the 45 minutes that a whole run may take), lane_cpu and
flow_cpu. Both runs were made as `git clone -q . ../ci-clone && (cd
../ci-clone && HOME=$(mktemp -d) bash .ci/run)` with CI=true, on the 8-core
machine with nothing else running beside them. Every transistor figure is
from the lane, model and deck benches with the drawn front end simulated from
Magic's netlist with its parallel fingers merged; the flow's figures are from
its routed layout.

## 1. Results

The two runs are listed below. The wall and CPU times are the last lines of
the CI log (`ci wall time`, `ci cpu time`, user and system of every process
that the run waited for).

| Commit | Exit | Slice | Front end | Tests | Faults caught | Wall | CPU (user + system) |
|---|---|---|---|---|---|---|---|
| dfa94e5 | 2 | SIGNOFF FAIL: goals check in error | SIGNOFF PASS | 522 passed | 4 of 4 | 939 s (15.6 min) | 105.6 + 1.7 = 107.4 CPU-min |
| 83f2d4d | 0 | SIGNOFF OPEN | SIGNOFF PASS | 526 passed | 4 of 4 | 1147 s (19.1 min) | 125.5 + 1.9 = 127.4 CPU-min |

The run at dfa94e5 failed because the project's goals on the flow bench's
core areas and routing passes read no figure: in a configuration of kind
models signoff's goals see only the figures of specification rows (design
note 9.10). The run at 83f2d4d holds those figures in the flow bench instead
(pending row flow_goals) and printed every figure of the spec rows, the
lanes, the model and the flow of the run at dfa94e5 to the last digit, except
the CPU and wall times.

Both runs are within the 45 minutes allowed and the aims of 30 minutes and
240 CPU-min, so the rows ci_wall and ci_cpu leave the pending list. The run
at 4a54955, before the logic's sizing and the lane's step control, took 47.5
minutes and 315.9 CPU-min (run record 2026-12-21-flow, section 7).

## 2. CPU of every bench at 83f2d4d

The lane, lane_half and model commands print the CPU seconds of their own
ngspice and Icarus children (model_cpu_s for the block runs and the training,
lane_cpu_s for the lane transient). Their wall time is from the command's log
folder. The figures are listed below.

| Run | block runs and training (CPU-s) | lane transient (CPU-s) | wall (s) |
|---|---|---|---|
| lane tt | 133.0 | 378.8 | 865 |
| lane_half tt | 131.6 | 380.5 | 849 |
| lane ss | 124.9 | 343.0 | 813 |
| lane ss, sample 1 | stopped in the block runs | | 171 |
| lane ss, sample 2 | stopped in the block runs | | 168 |
| lane ff | 143.0 | 420.1 | 901 |
| lane ff, sample 1 | 232.7 | 416.3 | 982 |
| lane ff, sample 2 | 199.7 | 412.6 | 946 |
| model tt, ss, ff | 119.5, 111.6, 126.2 | | 156, 149, 159 |

The eight lane runs took 55.3 CPU-min with the two stopped ss samples counted
at their wall time, and the model benches 6.0 CPU-min. The lane at tt, which
makes its own block runs, took 511.8 CPU-s (8.5 CPU-min) of simulation,
within the 15 CPU-min of the row lane_cpu, which leaves the pending list. Its
transient took 378.8 CPU-s against 783.8 in the whole run at 8b08f2b: 8 % of
that comes from the step control of run record 2026-12-21-lane-cpu and the
rest from a machine less loaded, where each process runs faster (that record,
section 1).

The other benches are listed below. A deck bench's log gives no CPU time, so
its figure is the sum, over its runs, of the time from the deck's writing to
its log's last write; each run is one single-threaded ngspice, so these stand
for CPU seconds within the load's share.

| Bench | runs | CPU-s |
|---|---|---|
| flow, myscoil_tx | 1 | 294.0 (wall 206.6) |
| flow, myscoil_rx (eight threads) | 1 | 1418.1 (wall 559.1) |
| logic, simulations and reset test | 1 | 101.0 (wall 218) |
| offset | 90 | 2256 |
| skew | 9 | 800 |
| trim | 3 | 101 |
| coupler | 3 | under 2 each |

The flow bench took 28.5 CPU-min and 594 s of wall time from start to end
(under the plan's 45 CPU-min and 10 minutes), with one detailed routing pass
a half, so the row flow_cpu leaves the pending list. The spec check took 983 s
of wall time and the three faults 120 s after it. The front end's
configuration ran beside it (DRC 41 s, its trim row 48 s, its layout fault
26 s), and so did the tests (526 passed in 195 s).

## 3. Not run

No whole run was made on a machine with 2 cores. At about 127 CPU-min such a
run would take over an hour; the CPU time of each process rises with the
load, so that figure is a lower bound.

## 3. Whole CI run at 6c42f76

The run at 6c42f76 added the rx_pulse bench at the ten points of the chain's
budget, the lane's crossing spread with the project's rows and margin goals,
the paths decks at each mismatch sample's trimmed codes (so that both ss
samples now run their lanes), and the offset bench's own searches for the raw
offset and each residual. It was made as above, on the same machine with
nothing else running beside it.

| Commit | Exit | Slice | Front end | Tests | Faults caught | Wall | CPU (user + system) |
|---|---|---|---|---|---|---|---|
| 6c42f76 | 0 | SIGNOFF OPEN (18 of 26 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 574 passed | 4 of 4 | 1739 s (29.0 min) | 196.8 + 2.7 = 199.5 CPU-min |

The run stays within the 45 minutes allowed and the aims of 30 minutes and
240 CPU-min, with 1 minute of wall time to spare against the aim. The
benches' times are listed below, measured as in section 2.

| Run | block runs and training (CPU-s) | lane transient (CPU-s) | wall (s) |
|---|---|---|---|
| lane tt | 174.5 | 507.6 | 1329 |
| lane_half tt | 173.7 | 505.4 | 1315 |
| lane ss | 163.8 | 453.9 | 1220 |
| lane ss, sample 1 | 301.7 | 446.9 | 1375 |
| lane ss, sample 2 | 278.6 | 439.5 | 1350 |
| lane ff | 189.7 | 561.0 | 1391 |
| lane ff, sample 1 | 355.7 | 556.0 | 1524 |
| lane ff, sample 2 | 352.8 | 535.1 | 1484 |
| model tt, ss, ff | 136.3, 127.5, 147.4 | | 178, 176, 206 |

| Bench | runs | CPU-s |
|---|---|---|
| flow, myscoil_tx | 1 | 387.2 |
| flow, myscoil_rx (eight threads) | 1 | 1856.9 |
| offset | 90 | 3440 |
| skew | 9 | 977 |
| rx_pulse | 10 | 954 |
| trim | 3 | 119 |

Against the run at 83f2d4d the whole run took 72 CPU-min more. The two ss
samples now run their lane transients (about 25 CPU-min with their block
runs), the paths decks' trim reads add 2 to 4 CPU-min at each sample, the
rx_pulse bench adds 16 CPU-min, and the offset bench's searches 20 CPU-min.
The rest is the load: every process runs slower with eight lanes, the flow's
eight routing threads and the deck benches side by side (the lane at tt
took 507.6 CPU-s for its transient against 378.8 at 83f2d4d, with the same
deck). The lane at tt took 682.1 CPU-s (11.4 CPU-min) of simulation, within
the 15 CPU-min of its former row lane_cpu. The flow took 37.4 CPU-min with
one routing pass a half.

## 4. Whole CI run at 1c2697d

After the run at 6c42f76 a reading of the change added a check that fails an
offset flip trial whose pulse at the sense nodes was not read, moved the
measurement window's check into one function of myscoil/measure.py, and
changed documents. The whole run was made again, as above, at 1c2697d.

| Commit | Exit | Slice | Front end | Tests | Faults caught | Wall | CPU (user + system) |
|---|---|---|---|---|---|---|---|
| 1c2697d | 0 | SIGNOFF OPEN (18 of 26 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 574 passed | 4 of 4 | 1068 s (17.8 min) | 124.7 + 1.9 = 126.6 CPU-min |

Every figure of the spec rows, the goals, the lanes and the offset bench was
the same as at 6c42f76, to the last digit printed. The run took 40 % less
wall and CPU time with the same benches and figures. The lane transients took
281 to 355 CPU-s against 440 to 561, the flow 21.7 CPU-min against 37.4, the
offset bench 2125 CPU-s against 3440, the skew bench 617 against 977, the
rx_pulse bench 738 against 954 and the trim bench 82 against 119. Nothing
else was started on the machine during either run, so the difference lies in the
machine's own speed at the time, which this record cannot separate further.

## 5. Whole CI runs at dcb65ee and cb7ed41

Two more whole runs were made in a fresh clone beside the project (empty
HOME, CI=true, 8 cores, `bash .ci/run`).

| Commit | Exit | Slice | Front end | Tests | Faults caught | Wall | CPU (user + system) |
|---|---|---|---|---|---|---|---|
| dcb65ee | 2 | SIGNOFF FAIL (offset_residual 10.36 mV at ff sample 26) | SIGNOFF PASS | 574 passed | 4 of 4 | about 18 min | not recorded |
| cb7ed41 | 0 | SIGNOFF OPEN (18 of 26 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 574 passed | 4 of 4 | 1377 s (23.0 min) | 158.2 + 2.4 = 160.6 CPU-min |

The run at dcb65ee carried a transmitter held within 6.2 to 8.8 mA; its new
transistors drew new mismatch samples, and one ff sample's residual read
10.36 mV against 10 mV (run record 2026-12-21-chain-repair, section 5). That
transmitter was taken out again at cb7ed41, whose circuits are those of
6c42f76. Its spec figures at tt and ss, the offset bench's and the ss
samples' are those of 6c42f76 to the digit. The decks of the lane and the
link model now give every node 1 Tohm to ground, and with it the ff lane and
the ff samples moved by under 1.2 ps of margin (ff setup and hold 192.7 and
171.4 ps against 193.1 and 170.9), the model's error at ff from 1.0 to 2.1 %,
and the half-drive lane to 46.6 and 34.1 ps of margin with 3 errors and a
model error of 358.8 % (46.1, 33.2 and 372 % before). The lane transients
took 375 to 466 CPU-s at the three corners.

## 6. Whole CI run at 7b90bb8

A reading of the change moved the decks' 1 Tohm option into one constant of
myscoil/netlist.py, with a test that the receiver and lane decks carry it,
and corrected the documents' reason for not keeping the held transmitter
current. The whole run was made again in a fresh clone beside the project
(empty HOME, 8 cores, `bash .ci/run`).

| Commit | Exit | Slice | Front end | Tests | Faults caught | Wall | CPU (user + system) |
|---|---|---|---|---|---|---|---|
| 7b90bb8 | 0 | SIGNOFF OPEN (18 of 26 spec items, 0 of 5 goals, every failure on the pending list) | SIGNOFF PASS | 575 passed | 4 of 4 | 1654 s (27.6 min) | 182.5 + 2.8 = 185.2 CPU-min |

Every lane, lane_half and offset figure read was the same as at cb7ed41, as
the decks are the same text. The run took 20 % more wall time with the same
benches; nothing else ran on the machine beside it.
