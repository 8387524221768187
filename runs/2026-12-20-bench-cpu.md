# CPU time of every bench, nothing shared

Run: `bash .ci/run` in a fresh clone at commit 033a30b with an empty HOME, on
8 cores, on 2026-12-20. Every bench made its own block runs and training in
its own run folder, and every bench of the slice simulated the extracted
front end (the merged netlist of `make extract`). The run passed 420 tests,
ended SIGNOFF OPEN on signoff/myscoil.toml but for one planted fault whose
build failed (design note 8.8), and SIGNOFF PASS on signoff/rx_frontend.toml.
Wall time 2026 s (33.8 min), CPU 197.3 min user plus 2.9 system (200.2
CPU-min), from the last lines of the CI log.

## 1. Command benches

The lane and model commands print the CPU seconds of their own ngspice
children (model_cpu_s for the block runs, the rflop window and the training;
lane_cpu_s for the lane transient), taken from wait4. The figures are listed
below with the wall time of each run.

| Run | block runs and training (CPU-s) | lane transient (CPU-s) | CPU-s per UI | wall (s) |
|---|---|---|---|---|
| lane tt | 250.2 | 775.2 | 2.61 | 1110 |
| lane_half tt | 251.4 | 725.8 | 2.44 | 1045 |
| lane ss | 243.0 | 606.6 | 2.04 | 936 |
| lane ss, sample 1 | stopped in the block runs | | | 241 |
| lane ss, sample 2 | 327.3 | 592.8 | 2.00 | 1011 |
| lane ff | 264.8 | 1079.9 | 3.64 | 1519 |
| lane ff, sample 1 | 448.3 | 1078.4 | 3.63 | 1694 |
| lane ff, sample 2 | 373.2 | 1064.1 | 3.58 | 1625 |
| model tt, ss, ff | 260.4, 250.0, 285.3 | | | 226, 213, 214 |

The eight lane runs took about 139 CPU-min (ss sample 1 counted at its wall
time), and the model benches 13.3 CPU-min. With the block runs shared, the
model benches and the half-drive lane took 2.6 to 2.8 CPU-s each for their
block runs (run record 2026-12-20-cpu-time, section 9), so not sharing adds
about 17 CPU-min. The lane transients at ff took 1064 to 1080 CPU-s against
922 to 976 on the schematic front end (section 9 of that record), and at tt
775 against 688 to 691.

## 2. Deck benches

A deck bench runs one single-threaded ngspice a corner or sample, and its
log gives no CPU time, so the time from the deck's writing to the log's
last write is given below. Each run had a core of its own for most of it,
so these stand for CPU seconds within a few per cent.

| Bench | runs | sum of run times (s) |
|---|---|---|
| offset | 90 | 1335 |
| skew | 9 | 712 |
| trim | 3 | 118 |

The logic bench took 288 s of wall time and the coupler 2 s a corner.

## 3. Checks and the rest

The spec check of the slice took 1698 s of wall time and its faults 257 s
(the trim runs of the DAC weight fault, the logic fault, and the DAC sign
fault, whose build failed). The analog configuration took 195 s of wall
time beside it (DRC 81 s, the trim row on Magic's netlist at three corners
71 s, the layout fault 36 s), and the tests 296 s.

## 4. Where the budget stands

The run is within the 45 minutes allowed and over both aims, 30 minutes and
180 CPU-min (pending rows ci_wall and ci_cpu). The three ff lanes set the
wall time, at 25 to 28 minutes each, and the eight lane runs are 70 % of the
CPU time. Against the 183.1 CPU-min of the last run with shared block
runs on the schematic front end, not sharing costs about 17 CPU-min and the
drawn front end about 9 more in the lane transients (516 CPU-s over the seven
that ran), while the lane at ss sample 1, which stopped in its block runs,
spent about 14 CPU-min less than a whole lane run. The levers left are those of
section 10 of run record 2026-12-20-cpu-time: fewer simulated UI or fewer
devices in the lanes.

## 5. Whole CI run at commit 6c39c65

Run: `bash .ci/run` in a fresh clone at commit 6c39c65, which gives every
KLayout run its own temporary folder and changes only documents and the
pending list besides. It passed 420 tests, caught all four planted faults
(the DAC sign fault now built and failed training_time at tt, ss and ff),
ended SIGNOFF OPEN on signoff/myscoil.toml and SIGNOFF PASS on
signoff/rx_frontend.toml, and printed the figures of the run at 033a30b to
the last digit. Wall time 2136 s (35.6 min), CPU 217.5 min user plus 3.0
system (220.5 CPU-min). The spec check took 1755 s of wall time and the
faults 306 s. The lane commands took the CPU seconds below, a few per cent
over those of section 1, with the DAC sign fault's three model runs beside
them.

| Run | block runs and training (CPU-s) | lane transient (CPU-s) |
|---|---|---|
| lane tt | 265.8 | 805.2 |
| lane_half tt | 268.1 | 761.2 |
| lane ss | 259.5 | 630.1 |
| lane ss, sample 2 | 345.0 | 637.4 |
| lane ff | 288.3 | 1108.8 |
| lane ff, sample 1 | 468.0 | 1102.6 |
| lane ff, sample 2 | 388.9 | 1083.3 |

The 20.3 CPU-min over the run at 033a30b are the DAC sign fault's model runs
at three corners, which did not run there, and the load that they added to
the lanes beside them.

## 6. Whole CI run at commit 8b08f2b

Run: `git clone -q . ../ci-clone && (cd ../ci-clone && HOME=$(mktemp -d) bash
.ci/run)` at commit 8b08f2b, which puts the 10 fF estimate of the route from
the front end's out pin on rx_restore's input (design note 8.9) and changes
code and documents otherwise without touching a simulated netlist. It passed
421 tests, caught all four planted faults, and ended SIGNOFF OPEN on
signoff/myscoil.toml and SIGNOFF PASS on signoff/rx_frontend.toml. Wall time
1962 s (32.7 min), CPU 199.0 min user plus 2.6 system (201.6 CPU-min). The
spec check took 1596 s of wall time and the faults 302 s. Both ss mismatch
lanes stopped in their block runs, after 218 and 221 s, so the run is that
much shorter than one in which they reach their transients (section 5).

| Run | block runs and training (CPU-s) | lane transient (CPU-s) |
|---|---|---|
| lane tt | 258.5 | 783.8 |
| lane_half tt | 255.6 | 756.5 |
| lane ss | 241.7 | 605.8 |
| lane ss, samples 1 and 2 | stopped in the block runs | |
| lane ff | 273.6 | 1064.4 |
| lane ff, sample 1 | 445.1 | 1067.4 |
| lane ff, sample 2 | 378.6 | 1053.1 |

The six lane runs that reached their transients took 119.7 CPU-min, the
three at ff 71.4 of them.

