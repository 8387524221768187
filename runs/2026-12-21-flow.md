# Both logic halves through the stock OpenROAD flow

Run: `signoff sim signoff/myscoil.toml flow --out build/flowhelper/sim` on
2026-12-21, at commit 742d6d3 with the working tree's flow files (flow/,
rtl/sources.f, myscoil/flow.py). The bench ran flow/run.sh, which took both
halves through the installed ORFS flow on ihp-sg13g2 side by side, with
NUM_CORES = 2 for each, on an 8-core machine that other runs shared. Every
figure is from the routed layout with the flow's own RC extraction, timed at
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a
5 % derate early and late.

## 1. Results

The figures of each half are given below. Cells exclude fill. Utilisation is
the cell area over the core area after all repairs; the floorplan started at
50 % (TX) and 45 % (RX).

| Figure | myscoil_tx | myscoil_rx |
|---|---|---|
| cells | 3,358 | 24,466 |
| flip-flops | 681 | 4,275 |
| core area (um^2) | 106,262 | 917,627 |
| utilisation | 0.638 | 0.518 |
| setup slack, slow (ns) | 0.9188 | 0.4431 |
| hold slack, slow (ns) | 0.1644 | 0.2098 |
| setup slack, fast (ns) | 2.1822 | 0.8795 |
| hold slack, fast (ns) | 0.0323 | 0.0788 |
| routing DRC after the last pass | 0 | 0 |
| antenna net violations | 0 | 0 |
| wall time, sum of steps (s) | 424 | 3,234 |
| CPU time (s) | 726 | 5,798 |

The bench printed slack_slow_ns = 0.1644, slack_fast_ns = 0.0323 and
violations = 0, and signoff judged flow_slack_slow, flow_slack_fast and
flow_violations as met. The worst setup path of the RX half ends at the FIFO's
read register (u_fifo.rdata_o), and its worst hold at the fast corner at a
register of the register block. The worst fast-corner hold of the TX half is
on ser_o, whose budget asks 0.15 ns past the byte clock edge.

## 2. Time

The bench took about 55 minutes of wall time and 108.7 CPU-min for both
halves, against the aim of under 15 minutes and 20 CPU-min. The RX half
alone took 96.6 CPU-min. Its largest steps are listed below.

| RX step | CPU-min |
|---|---|
| synthesis | 1.6 |
| placement | 6.0 |
| clock tree and its repair | 3.0 |
| global routing, of which pin access 17.1 | 22.7 |
| detailed routing, five passes (4,576, 550, 417, 3, 0 violations) | 58.9 |
| final report and extraction | 3.4 |

The detailed router's passes took 19.4, 18.7, 12.6 and 5.8 CPU-min. Pin
access alone costs about 75 ms a row group of cells (13,300 groups in the RX
half). The TX half routed in six passes (471, 74, 20, 2, 2 and 0 violations)
in 7.8 CPU-min.

## 3. What failed on the way

1. The first clock-tree repair of the RX half stopped at -1.27 ns on the FIFO
   write side's reset flops and iterated for minutes. The bound of 4 ns on that
   reset crossing counted the reset port's input delay from its reference pin,
   which carries the tree's mean latency even with -ignore_clock_latency. The
   bound is now one word period (8 ns).
2. With the word interface's 2 ns budget, rst_ni missed recovery at the
   250 MHz registers by 0.5 ns after the tree was built, because its buffer
   tree reaches 4,275 registers. It now has a budget of 1 ns.
3. At 45 % utilisation and a 0.3 capacity cut on every layer, pin access took
   15.5 CPU-min in global routing and 16.6 again in detailed routing, and the
   first detailed pass took 32.8 CPU-min with 7,781 violations, most of them
   on Metal2. The estimate for the whole route was over 100 CPU-min, and the
   run was stopped.
4. At 60 % utilisation the first detailed pass took 45.8 CPU-min with 8,468
   violations, so the run was stopped and the floorplan went back to 45 %.
5. Trials on the TX half's database after the clock tree gave 805 violations and
   232 CPU-s in the first pass with 0.3 on every layer, 650 and 165 CPU-s
   with 0.6 on Metal2, and 471 and 151 CPU-s with 0.8 on Metal2 and 0.5 on
   Metal3. The last is in flow/fastroute.tcl, and the detailed router now
   reuses the access points of global routing.
6. After global routing at 45 %, the RX read path to u_fifo.rdata_o kept
   -0.04 ns of setup slack. Timing repair now works to a setup margin of
   0.1 ns, and the path ends at +0.44 ns at the slow corner.

## 4. Not run

The kit's KLayout DRC deck and LVS were not run on the flow's GDS, and
signoff's own timing of the flat layout was not run, because the logic has
no configuration of kind block. The run at 60 % and the first run at 45 %
were stopped in detailed routing, so they give no final figures.

## 5. Whole CI run

Run: `bash .ci/run` in a fresh clone at commit 87b490a with an empty HOME, on
8 cores, on 2026-12-21, with NUM_CORES = 6 for the RX half and 2 for the TX
half. The flow bench printed the same figures as section 1 (slack_slow_ns =
0.1644, slack_fast_ns = 0.0323, violations = 0, 3,358 and 24,466 cells), and
flow_slack_slow, flow_slack_fast and flow_violations were met. Its halves took
842.5 and 6,103.7 CPU-s (115.8 CPU-min together).

signoff runs the benches in the order of the specification's rows, and the
flow's rows come last, so the bench started 23 minutes into the run, once the
eight transistor lanes, the offset, trim, skew and model benches and the logic
bench had left a slot. It ended 35 minutes later. The whole run took 3,782 s
(63.0 minutes) of wall time and 325.5 CPU-min, against 1,962 s and 201.6
CPU-min at 8b08f2b before the flow. It passed 473 tests, caught all four
planted faults, and ended SIGNOFF OPEN on the slice and SIGNOFF PASS on the
front end. It is over the 45 minutes that a whole run may take.

## 6. Routing time of the RX half, second round

Runs: `flow/run.sh` and the flow's own make targets on 2026-12-21, each in its
own WORK_HOME under /tmp, on this 8-core machine. The base run had the
machine to itself with eight threads. The trials ran two or three at a time
with four threads each, so their CPU times compare and their wall times do
not. Every trial started from the base run's synthesis or placement, which is
deterministic, and the two full runs at the end are both halves together.

| Run | change from the one above it | pin access (CPU-min) | first detailed pass: violations, CPU-min | detailed routing (CPU-min) | outcome |
|---|---|---|---|---|---|
| base | configuration at 87b490a, RX alone | 15.3 | 4,576, 17.5 | 51.4 | routed clean; RX 90.6 CPU-min, 22:44 wall |
| padding | one free site either side of each cell | 0.7 | 4,077, 16.2 | 43.3 | stopped after routing (below) |
| area script | padding and ABC_AREA = 1 | under 1 (12 s of wall) | 4,491, 19.0 | stopped | 28,075 cells after the tree against 23,734; synthesis 39 s against 91 s |
| density | padding and PLACE_DENSITY = 0.48 | under 1 (13 s of wall) | 4,365, 16.2 | stopped | no gain |
| new1 | padding, the router's own pin access, RX with 8 threads | 0.9 | 4,404, 16.6 | 42.4 and 16.0 after 4 diodes | routed clean; both halves 24:30 wall, RX 91.2 CPU-min |
| new2 | new1 and a second antenna repair with a 30 % margin after global routing | 0.6 | 4,404, 16.6 | as new1 | the repair found nothing, so it was not kept |
| timing | new2 and GPL_TIMING_DRIVEN = 0 | | | stopped | global placement 61 CPU-s against 495, but -4.66 ns of setup slack after placement against +0.33 |

The padded run stopped in the detailed router with an assertion in its guide
processing, after the antenna repair had placed a diode: -no_pin_access had
left the new diode without access points. The router now finds its own,
which with padding costs 51 CPU-s. The repair placed four diodes in new1 and
new2, and the router then went over the nets near them again for 16 CPU-min.

After the second pass of the base run, 530 of the 550 violations were on
Metal2, 457 of them spacing and 93 shorts. The Metal2 rules ask for 0.144
um^2 of area, so every via from a pin to Metal3 needs a stub of 0.72 um, and
those stubs crowd each other whatever the placement.

New2 is the configuration of commit 61df9c5 (padding, the router's own pin
access, eight threads for the RX half). It gave slack_slow_ns = 0.1524,
slack_fast_ns = 0.0262 and violations = 0, with 3,385 and 24,484 cells, in
23:47 of wall time and 96.2 CPU-min for both halves (TX 9.2, RX 84.9). The
worst slow setup path of the RX half now ends at a reset pin of the
gearbox's byte register (0.614 ns).

The TX half with padding took 9.2 CPU-min against 14.0 in the whole CI run
at 87b490a.

## 7. Whole CI runs with the flow started early

Run 1: `bash .ci/run` in a fresh clone at commit 61df9c5 with an empty HOME,
on 8 cores, on 2026-12-21, with `signoff run -j 16` and the flow bench under
nice 10. It took 2683 s (44.7 minutes) and 307.2 CPU-min (301.9 user, 5.3
system), and ended SIGNOFF FAIL: the logic bench stopped at its reset test,
which it starts as a script, where the package that the test now imports
for rtl/sources.f was not on the path. The bench now runs the test as a
module, and a test runs it as the bench does. Every other figure equalled
the run at 87b490a (lanes, margins, energy, model error, training time,
residual and trim step), and the flow bench gave slack_slow_ns = 0.1524,
slack_fast_ns = 0.0262 and violations = 0, as new2 in section 6.

The flow bench started 9.5 minutes into the sign-off. Its RX half took 1718 s
of wall time and 88.6 CPU-min: 13.6 minutes up to detailed routing (10.5 on
an idle machine), of which global placement took 4:15 and 515 CPU-s, then
12:44 of detailed routing with the four diodes' second pass, and 2:01 of
final report. The three ff lanes took 32 to 35 minutes. The spec check took
2387 s and the faults 241 s.

Run 2: the same command at commit a7e3b3a, which runs the reset test as a
module, lets OpenROAD's idle threads sleep (OMP_WAIT_POLICY = PASSIVE, which
took the RX half's global placement from 514 to 220 CPU-s with the same
result), and ran the sign-off with `-j 24` and the flow bench without nice.
The load stood near 30 for the first ten minutes, the flow bench started
8.8 minutes into the sign-off and reached detailed routing 15.4 minutes
later, and the lanes' block runs took up to 19 minutes (ff, sample 1). At 35
minutes five lanes were still in their transients at 60 to 70 % of a core
each, so the run was stopped there, with no verdict, and run 3 went back to
two runs a core with the flow under nice 5.

Run 3: the same command at commit 4a54955, with `-j 16` and the flow bench
under nice 5. It passed 475 tests, caught all four planted faults, and ended
SIGNOFF OPEN on the slice, where every failing item is on the pending list,
and SIGNOFF PASS on the front end, with exit 0. It took 2849 s (47.5
minutes) and 315.9 CPU-min (310.5 user, 5.4 system), over the 45 minutes
allowed. Every transistor and model figure equalled those of run 1, and the
flow bench gave the figures of new2 in section 6 (TX 533 CPU-s, RX 5282
CPU-s). The flow bench started 10.2 minutes into the sign-off and its RX half
reached detailed routing 12.6 minutes later. Detailed routing took 10:40 for
its main passes (46.3 CPU-min on a loaded machine), and the second pass after
four antenna diodes about 3 minutes more. The last lane (ff, sample 1) ended
36.4 minutes into the sign-off and the flow 40.8 minutes in. The spec check
took 2467 s and the faults 309 s.

The whole run is bound by CPU time: about 300 CPU-min on 8 cores is 37.5
minutes with every core busy, before the faults, which run after every
other check. The flow's second routing pass after the antenna diodes (16
CPU-min and 3 minutes at the end of the flow) is the largest single item
that does no judged work, and it is not mended.
