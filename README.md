# Myscoil

Myscoil is a vertical I/O slice for face-to-back die stacks in IHP SG13G2 1.2 V CMOS. A slice carries 16 data lanes and one forwarded clock lane at 2 Gb/s per lane with half-rate (1 GHz) clocking. Each lane crosses between the dies through a pair of stacked spirals (2.3 nH, k = 0.25 at 20 um) instead of a signal via, so the through vias are kept for power, ground and heat. The transmitter is an 8:1 CMOS serialiser and an H-bridge current driver. The transformer passes only the edges, and the receiver turns each current pulse back into NRZ with a low-impedance current sense, a self-biased amplifier, a restore stage and a latch. A binary-weighted current DAC at the sense nodes trims the receiver offset, and the training logic finds every code with the latches released and the drivers idle. The forwarded clock uses the same driver, coupler and receiver, launched a quarter clock period after the data. Its latch's two outputs drive the ck and ckb halves of the clock tree, which clock retiming flops on both edges into a 1:8 deserialiser. One resettable divider makes the word clock of all 16 deserialisers.

## 1. Block diagram

The data lane and the clock lane are shown below. One data lane and the clock lane are built at transistor level. The other 15 data lanes exist in the logic and the link model, and load the clock tree.

```
 TX die                                      channel             RX die
 word[7:0]  +------+  +-----------+  tp,tn +---------+ rp,rn  +-------------+  +------------+  +----------+  +---------+
 250 MHz -->| ser8 |->| tx_driver |=======>| coupler |=======>| rx_frontend |->| rx_restore |->| rx_latch |->| replica |--> d, db
            +------+  +-----------+        +---------+        | sense, amp  |  +------------+  +----------+  +---------+
 ck250 ck500 ck1g ^                          ^ ap,an          | dac, bias   |                                     |
 (clkbuf)                                    aggressor        +-------------+                                +----v----+
                                                                                                              | rflop x2 |-> des8 -> q[7:0]
 clock lane: mux2(0,1) on ck1g_q -> tx_driver -> coupler -> rx_frontend -> rx_restore -> rx_latch -> clktree -> +----------+
                                                                                        q, qb     ck, ckb       rx_div -> ck250_rx
```

The logic is split by die. myscoil_tx (TX die) runs the open-loop training schedule, a PRBS7 generator per lane and the 16:8 gearbox to ser8. myscoil_rx (RX die) holds 17 SAR trim engines that read each latch through a two-flop synchroniser, the gray-pointer FIFO from ck250_rx, the 8:16 gearbox with bit slip, PRBS7 checkers, the training sequencer and the register block.

## 2. Results

The figures below come from the whole CI run of 2026-12-21 at commit cb7ed41 (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores), which took 23.0 minutes and 160.6 CPU-min, with the run records in runs/ (runs/2026-12-21-whole-run.md, section 5). The last run, at 7b90bb8, printed the same figures. The receiver front end is drawn, and every bench of the slice simulates its extracted netlist, while the other blocks are simulated from their schematics. The column Source says whether a figure comes from the model, from the schematic alone, or from transistors with the extracted front end (marked extracted). The limits are the specification's, except the crossing spread's, which is the timing budget's (a project row).

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, after trim | 0 | 0 of 256 | 0 of 256 | 0 of 256 | extracted, lane |
| PRBS7 errors, two mismatch samples | 0 | | 0 and 34 of 256 | 0 and 0 of 256 | extracted, lane |
| sampling margins on the mismatch samples, before and after the edge (ps, stretch) | at least 100 | | 64.5, 118.2 and -51.4, 3.5 | 195.9, 175.2 and 196.4, 170.8 | extracted, lane |
| sampling margin before the retiming edge (ps) | at least 100 | 182.8 | 113.0 | 192.7 | extracted, lane |
| sampling margin after the retiming edge (ps) | at least 100 | 170.9 | 105.2 | 171.4 | extracted, lane |
| spread of the data crossings at the retiming flops against the next clock edge (ps) | at most 100 | 73.3 | 155.0 | 77.0 | extracted, lane |
| the same on the mismatch samples (ps) | at most 100 | | 212.1 and 534.6 | 64.2 and 71.8 | extracted, lane |
| energy a bit, data lane and a sixteenth of the clock path (pJ) | at most 10 (tt) | 5.28 | 4.36 | 6.72 | extracted, lane |
| half-drive PRBS7 errors (stretch), with its margins and crossing spread (ps) | 0 | 3 of 256, 46.6, 34.1 and 485.3 | | | extracted, lane_half |
| model against transistors on sampling margin (%) | at most 20 | 8.5 | 14.2 | 2.1 | model and extracted, lane |
| the same on the mismatch samples (%) | at most 20 | | 26.8 and 339.8 | 3.6 and 2.1 | model and extracted, lane |
| trim codes found by the logic on the model (data, clock) | | 0, 0 | 1, 1 | 0, 0 | model, lane |
| training time of all 17 receivers (us) | at most 50 | 33.09 | 33.09 | 33.09 | model, model |
| timing margin at an estimated 1e-12 error rate (UI, stretch) | at least 0.25 | 0.629 | 0.368 | 0.668 | model, model |
| residual offset after trim, worst of 30 samples, code held from -40 to 125 C (mV) | at most 10 | 4.57 | 8.80 | 7.08 | extracted, offset |
| raw offset, worst of 30 samples (mV, stretch) | at most 45 | 14.01 | 15.18 | 14.85 | extracted, offset |
| smallest rising and falling pulse at the sense nodes that flips the trimmed latch, worst of 30 samples (mV) | at most 20 | 60.5, 47.1 | 94.9 (one sample none up to 94.6), 95.0 | 49.8, 28.5 | extracted, offset |
| trim range, smaller side (mV) | at least 45 | 75.8 | 88.1 | 71.2 | extracted, trim |
| largest trim step over 63 codes (mV) | at most 6 | 3.16 | 3.70 | 2.97 | extracted, trim |
| pulse receiver errors of 175 at -40, 27, 125 C | 0 | 0, 0, 0 | none, none, 0 | 0, 7, 4 | extracted, rx_pulse |
| pulse receiver errors of 175 at 1.14 V, 125 C | 0 | | | 0 | extracted, rx_pulse |
| clock-to-data delay at -40, 27, 125 C (ps) | change at most 40 | 283.1, 278.9, 276.8 | none, none, 290.0 | 269.1, 270.4, none | extracted, skew |
| rflop setup and hold at its pins, both flops (ps) | | 38.1, 33.9 | 53.1, 54.3 | 32.9, 36.0 | schematic, rflop window of the lane |
| coupler S21 at 1 GHz, 50 ohm ports (dB) | | -18.79 | | | channel model, coupler |
| aggressor coupling coefficient to the secondary | | -0.0084 | | | channel model, coupler |

The row prbs_mismatch is not met on the extracted front end. The paths decks of the model bench now trim each receiver to its own SAR code at a mismatch sample (design note 7.31), so both ss samples reach their lanes: sample 1 reads every bit with 64.5 ps of setup margin and its crossings spread over 212.1 ps, and sample 2 loses 34 bits, and there the logic's training on the model does not finish within the 60 us simulated. Both ff samples read every bit. The cause is the receiver's lack of overdrive margin under mismatch, which also shows in the offset bench's flip figures, in half drive and in the ss crossing spread (design review, R23 and R29). In half drive the data latch flips on pulses close to its threshold, so the step limit decides which bits are lost: a 5 ps step lost none, with 32.2 and 73.7 ps of margin (design note 12.2).

The receiver chain follows its pulses at tt at -40, 27 and 125 C, at ss and 125 C, at ff and -40 C, and at ff, 1.14 V and 125 C (row receiver_fast_hot_low, met), but not at ss and -40 C or 27 C, and it counts 7 and 4 errors at ff and 27 C and 125 C (row receiver_temperature). The headroom of each stage at slow-cold and the fifteen chains tried on the pulse bench are in design notes 3.16 and 3.17 and run record 2026-12-21-receiver-chain. None of them follows its pulses at every point, so the landed chain is unchanged. The transmitter's bridge current follows temperature and process by 3.7 times over the ten points (3.2 mA at ss and -40 C to 11.7 mA at ff and 125 C). A driver that held it within 6.2 to 8.8 mA took the errors at ff, 27 C and 125 C, and a chain with the amplifier's tail on vdd followed its pulses at all ten points on the pulse bench; neither was kept, because the driver's new transistors drew new mismatch samples on which the offset bench's residual read 10.36 mV at one ff sample (with the old transistor list the ff receivers lost their first bits or the ss step fell short), and the new chain's amplifier offset raised its threshold at ss and 125 C from 21 to 36 mV (design note 3.18, run record 2026-12-21-chain-repair).

The lane at ss samples near the middle of its eyes: each clktree half carries a 19 fF MIM capacitor on its gate output that the replica does not copy, which delays ck and ckb by 46 ps at ss, 29 ps at tt and 19 ps at ff (run record 2026-12-20-clock-delay). The link model times the data's launch on a run of ser8, takes ck and ckb from the clock path on the 1 GHz pattern, fits the latch's faster flip soon after a previous flip, and runs its paths at the code that the SAR settles on (run record 2026-12-20-model-agreement). At a mismatch sample its paths decks run at each receiver's own trimmed code and its clock edges come from the trimmed clock receiver; it agrees within 3.6 % at the ff samples and misses by 26.8 and 339.8 % at the ss samples, and in half drive by 358.8 %, so the rows model_agreement_mismatch and model_agreement_half stand in signoff/pending (design review, R26).

The logic bench (`logic`, RTL in Icarus against the link model's tt record) gives 0 failed checks, 4 over-range receivers flagged (the 2x and 1.05x cases of both signs, with the 0.9x cases not flagged) and 0 unknown outputs after reset. Two of its cases put the forwarded word clock's edge next to the RX byte clock's edge, where the FIFO's read side may see each write pointer one byte clock earlier or later. ck250_early_drift trains with ck250_rx 20 ps before clk_byte_i and, once in RUN, drifts it to 20 ps after over 2,000 edges. ck250_late_jitter trains 20 ps after and then moves each of 2,000 edges by a seeded draw within 30 ps either side. Each compares 2,000 words on every lane, and requires valid on all lanes at every word and RUN at every poll of the state register. The bench times every ck250_rx edge against clk_byte_i and checks that the logic saw the edges that were applied. The word latency from data_i to data_o is 10 clk_i cycles in its normal training case, with the bench's channel holding each lane's bits for 40 to 55 bit times.

The lane runs one data lane and the clock lane on transistors from the calibration state through the logic's own sequence in one transient (rel falls, the drivers start, the word-clock divider is released while clken is low, clken rises). It compares 256 bits of PRBS7 after the deserialiser, from the third word edge after clken, with the codes that the logic found on the link model. The aggressor spiral carries PRBS9 from its own driver. A run of that length proves no low error rate, and ngspice adds no device noise in a transient. The bathtub assumes 3.0 ps rms of random jitter and the input noise from a .noise run turned into time through the decision pulse's slope. It is in doc/bathtub.png, drawn by the model bench at tt of that CI run, which also gave the lane's waveforms for the eye below (`make plots` redraws both from a local run). The training trace of the model at tt is in doc/training_trace.png.

The skew bench gives no figure at ss at -40 C and 27 C, where the receiver latches stop following their pulses, nor at ff and 125 C, where one data transition is missing. The cause is analysed in design notes 3.15 to 3.17 and run records 2026-12-20-slow-cold-receiver and 2026-12-21-receiver-chain; it is not mended. The crossed corners are recorded in runs/2026-12-20-crossed-corners.md. Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints. The design review is in doc/design_review.rst and the design failures met on the way in doc/design_notes.rst.

### 2.1 Drawn receiver front end

rx_frontend, with its coupling capacitors, trim DAC and bias, is drawn by layout/rx_frontend.py from the kit's PCells and stands in a strip 45 um wide beside its spiral. The two 3 pF capacitors stand side by side at the top with their bottom plates on the winding, and the circuit sits below them, mirrored about the strip's axis: the input pair in A B B A order and the sense loads interleaved, each with dummies, and the sense sources, bias mirror and 31 DAC units as 104 equal PMOS units in one array. The figures of the drawn block are listed below. Size, area, DRC, LVS, the whole block's wiring and the trim step come from the analog configuration's run in the same CI run, on Magic's netlist. The wiring of sp and sn is the sum of the wiring capacitors on each in Magic's netlist of `make extract` (run record 2026-12-20-rx-frontend-layout, section 10).

| Figure | Value |
|---|---|
| width and height (um) | 44.98 by 138.80, against 45 by 145 |
| area (um^2) | 6243 |
| DRC errors under the kit's deck | 0 |
| LVS in netgen | 61 devices and 11 ports match |
| wiring capacitance, whole block (fF) | 402.4 |
| wiring on sp, on sn, and between them (fF) | 58.4, 57.2, 11.9 |
| largest trim step of the front end alone at tt, ss, ff (mV) | 3.16, 3.70, 2.97 |

Magic gives each finger of the drawn block its own instance (375 transistors against 58 in the schematic), so the slice's benches simulate a netlist in which each group of equal fingers is one instance with m set to its count (layout/parallel.py, design note 8.5), which signoff matches against the schematic and whose capacitance it compares with its own extraction. The figures that moved between the schematic front end (whole CI run at 35a33e4) and the extracted one (8b08f2b) are listed below.

| Figure | Schematic | Extracted |
|---|---|---|
| setup margin at tt, ss, ff (ps) | 176.6, 122.9, 195.6 | 185.7, 117.3, 195.3 |
| hold margin at tt, ss, ff (ps) | 165.0, 127.0, 168.3 | 166.9, 101.3, 170.3 |
| model against transistors at tt, ss, ff (%) | 4.0, 5.2, 1.9 | 6.1, 18.5, 0.6 |
| timing margin at 1e-12 at tt, ss, ff (UI) | 0.632, 0.380, 0.692 | 0.630, 0.368, 0.669 |
| half-drive lane at tt | 0 errors | 3 errors, 27.2 and 13.2 ps |
| ss mismatch samples | 0 and 0 errors | no run at either (new draws) |
| residual offset, worst at tt, ss, ff (mV) | 5.37, 9.87, 6.72 | 4.10, 8.38, 6.93 (new draws) |

The ss lane lost 5.6 ps of setup margin and 25.7 ps of hold margin against the schematic, to the wiring of the sense nodes, the amplifier's own nodes and the route to rx_restore, after the capacitors were turned round to take their bottom plates off sp and sn (design notes 8.6 and 8.9).

![Layout of the receiver front end](doc/rx_frontend_layout.png)

![Eye at the rflop pins, tt](doc/eye_tt.png)

### 2.2 Logic through the stock flow

Both halves of the logic go through the kit's stock OpenROAD flow (`flow` bench, flow/run.sh) at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The RX half holds 2,748 register bits against 4,276 before its sizing, with the FIFO kept at 8 entries (design note 11.1). The figures of each half are listed below, from the flow bench of the whole CI run at 83f2d4d (routed layout, eight threads for the RX half and two for the TX half, beside the transistor lanes). The run at 6c42f76 gave the same cells, areas, slacks and passes, with 6.5 and 30.9 CPU-min under a heavier load.

| Figure | myscoil_tx | myscoil_rx |
|---|---|---|
| standard cells, without fill | 3,386 | 14,548 |
| flip-flops | 681 | 2,747 |
| core area (um^2) | 101,810 | 519,172 |
| utilisation after repair | 0.669 | 0.570 |
| worst setup and hold slack, slow corner (ns) | 0.90, 0.17 | 0.64, 0.15 |
| worst setup and hold slack, fast corner (ns) | 2.18, 0.05 | 0.88, 0.04 |
| routing DRC and antenna violations | 0, 0 | 0, 0 |
| detailed routing passes, antenna diodes | 1, 12 | 1, 97 |
| CPU time of the flow (CPU-min) | 4.9 | 23.6 |

The bench prints slack_slow_ns = 0.1481, slack_fast_ns = 0.0446 and violations = 0, which meet flow_slack_slow, flow_slack_fast and flow_violations. The antenna diodes are placed after global routing against the kit's cumulative ratio less 50 %, so that the detailed router makes one pass (design notes 9.8 and 9.9). The bench fails when the RX core is over 550,000 um^2, the TX core over 106,262 um^2 or a half routes twice, because signoff's goals cannot bound these figures in this configuration (pending row flow_goals).

The slice's area for each of its 17 lanes is listed below. The coupler site is the 150 um pitch of the spirals, and the front end stands within it, in the 45 um by 145 um strip beside its spiral. Each die's logic is shared over its 17 lanes.

| Area a lane (um^2) | TX die | RX die |
|---|---|---|
| coupler site | 22,500 | 22,500 |
| of which the drawn front end | | 6,243 |
| share of the logic's core | 5,989 | 30,540 |
| total | 28,489 | 53,040 |

The RX logic's share is 1.36 coupler sites. Logic within the coupler sites would need another architecture, without the FIFO (design note 11.4).

### 2.3 Longer sweeps outside CI

The sweeps below ran outside CI on the extracted front end, each recorded with its failures in runs/.

| Sweep | Result | Run record |
|---|---|---|
| offset bench, 300 samples a corner | worst residual 6.19, 9.78 and 11.86 mV at tt, ss and ff (one ff sample of 300 over the 10 mV limit, by its drift over temperature); worst raw offset 20.5, 20.2 and 21.4 mV; no sample flips on a rising pulse within 20 mV | 2026-12-21-offset-300 |
| link model, 1,000,000 bits a corner | 0 errors at tt, ss and ff; the model carries no noise and its stream repeats every 64,897 bits, so this is no statistical bound | 2026-12-21-model-long |
| transistor lane at the crossed corners | 0 errors of 256 at fast_hot_low, ss_fast_passives and ff_slow_passives, with every margin over 100 ps; at slow_cold the lane stops in its block runs (neither latch follows its pulses), and at ss_fast_passives the training on the model does not complete | 2026-12-21-lane-crossed |

The datasheet for integrators is doc/datasheet.rst.

## 3. Registers

Each die has a plain register port (6-bit address, 16-bit data, write enable), with read data registered and valid one clock cycle after the address. Unlisted addresses read as zero. The TX die's registers are listed below.

| Address | Name | Bits | Access | Reset | Field |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | rw | 1 | enable, low holds the drivers off and the schedule still |
| | | 1 | rw | 0 | half drive on every driver |
| | | 2 | rw | 0 | idle request |
| 0x01 | STATUS | 2:0 | ro | 1 | schedule state: 0 off, 1 quiet, 2 alignment word, 3 PRBS7, 4 start word, 5 user data, 6 idle |
| | | 4 | ro | 0 | data drivers enabled |
| | | 5 | ro | 0 | clock lane driver enabled |
| | | 6 | ro | 0 | user data taken (ready) |

The RX die's registers are listed below.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] enable (reset 1), [1] idle request |
| 0x01 | STATE | ro | [2:0] sequencer state, [4] forwarded clock present, [5] FIFO filled, [6] calibration late, [7] no clock by its deadline, [8] clock receiver flagged |
| 0x02 | TRAINED | ro | [15:0] lane passed CHECK |
| 0x03 | RUN | ro | [15:0] lane valid |
| 0x04 | FAIL | ro | [15:0] lane failed or out of range |
| 0x05 | RANGE | ro | [15:0] receiver flagged in calibration (out of range, or not done by the deadline) |
| 0x06 | TIMER | ro | [12:0] schedule timer in 8 ns cycles |
| 0x08 to 0x0B | SLIP | ro | bit slip of lanes 4n to 4n+3, 4 bits each |
| 0x10 to 0x20 | CODE | ro | [5:0] {sgn, c4..c0} of receivers 0 to 16 (16 is the clock lane) |
| 0x30 to 0x3F | ERRORS | ro | [3:0] PRBS7 words in error of lanes 0 to 15 while locked, saturating at 15, cleared at each training |

The RX sequencer states are 0 OFF, 1 CAL, 2 WAIT_CLOCK, 3 ALIGN, 4 CHECK, 5 RUN, 6 IDLE and 7 FAIL. A rising edge of the idle request enters IDLE, which keeps every code. The RX leaves IDLE when the forwarded clock returns after a stop, or when the request is cleared while the clock still runs, and counts its deadlines from the clock's return. The alignment word is 0xF948 and the start word 0x00FF, both sent bit 0 first (rtl/myscoil_pkg.sv).

## 4. Use

The project needs the sign-off command `signoff`, which is installed on the design machines, together with ngspice 45, KLayout with the kit's PCells, Magic and netgen (which signoff runs), Icarus Verilog 13, Python 3.11, and the OpenROAD flow scripts ($FLOW_HOME) with OpenROAD and Yosys for the logic. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification stand in `signoff/pending`, a whole run ends `SIGNOFF OPEN`.

The front end's layout is drawn into build/gds with `make layout` and extracted with `make extract`, which the sign-off targets do first. The GDS and the netlists are built, never committed.

The lane at the typical corner is run with the following command.

```
make lane
```

The tests, the whole sign-off run of both configurations (signoff/myscoil.toml and signoff/rx_frontend.toml) and the pending list are run with the following command, which is also what CI runs.

```
make check
```

A whole CI run prints its wall time and the CPU time of every process it waited for on its last lines (`ci wall time`, `ci cpu time`). The tests and the front end's sign-off run beside the slice's sign-off. Every bench makes its own block runs and training in its own run folder, and nothing is kept between benches or runs. The last run, at commit 7b90bb8 (`bash .ci/run` in a fresh clone beside the project, empty HOME, 8 cores), passed 575 tests, caught all four planted faults and ended SIGNOFF OPEN on the slice's configuration and SIGNOFF PASS on the front end's, with the figures of the run at cb7ed41. It took 27.6 minutes of wall time and 185.2 CPU-minutes (23.0 and 160.6 at cb7ed41), within the 45 minutes allowed and the specification's 30 minutes and 240 CPU-minutes aimed at. The run before it, at dcb65ee, failed on offset_residual with a transmitter that was then taken out (runs/2026-12-21-whole-run.md, section 5). The run at 6c42f76, with the same benches and figures, took 29.0 minutes and 199.5 CPU-minutes on a slower machine; against the run at 83f2d4d (19.1 minutes, 127.4 CPU-minutes) both add the rx_pulse bench at ten points, the two ss samples' lanes and the offset bench's searches. The CPU time of every bench is in run record 2026-12-21-whole-run. The sized RX logic took the flow bench from 97 to 28.5 CPU-minutes in one routing pass a half. The run at 4a54955, before the sizing, took 47.5 minutes and 315.9 CPU-minutes. signoff starts the benches in the order of the specification's rows, which puts the flow last, so the slice's sign-off still runs with two bench runs a core (`signoff run -j`, set by the Makefile from nproc), which starts the flow bench early, beside the transistor lanes, under nice 5.

Single benches run at one corner with `make lane`, `make lane-half`, `make model CORNER=ss`, `make trim`, `make offset`, `make skew`, `make rflop`, `make logic`, `make coupler` and `make frontend-trim`. `make flow` takes both halves of the logic through the stock OpenROAD flow in a work folder outside the repository. The pulse bench also runs in CI at the ten points of the receiver chain's budget (rows receiver_temperature and receiver_fast_hot_low). The clock-pattern and deserialiser benches, the pulse bench on the schematic and the crossed corners run outside CI through benches/crossed.toml (`make pulse`, `make clock`, `make des8`, `make crossed`). The longer sweeps also run outside CI, each recorded in runs/: `make offset-300` (the offset bench at 300 samples a corner), `make model-long` (the link model over 1,000,000 bits a corner) and `make lane-crossed` (the transistor lane at the crossed corners), the last two through benches/long.toml. `make plots` redraws the committed figures from the last runs.

## 5. Repository

The repository is laid out as given in the following table.

| Path | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices; lane.sp is the assembly of both lanes |
| benches/ | ngspice decks: trim, offset, skew, rflop, des8, frontend_trim, rx_pulse, rx_clock, ser8, tx_driver; crossed.toml for the crossed corners |
| myscoil/ | the coupler command, the lane and model command, the link model (plan, spice, netlist, blocks, link, bathtub, model, each importing only those before it), the logic bench runner, stimulus and measurement code |
| layout/ | the front end's KLayout script, its footprint check, its picture and the merge of parallel fingers in its extracted netlist |
| rtl/ | myscoil_tx and myscoil_rx with their modules, the PRBS generators and the lane's word testbench; rtl/tb holds the cocotb bench and the reset test |
| flow/ | the script, configuration and constraints that take both halves of the logic through the stock OpenROAD flow |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| tests/ | pytest tests; tests/cases holds inputs written for them, tests/faults the planted faults |
| runs/ | records of the runs behind the figures, failures too |
| doc/ | the datasheet, design review, design notes and the committed figures |
