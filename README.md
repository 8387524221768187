# Myscoil

Myscoil is a vertical I/O slice for face-to-back die stacks in IHP SG13G2 1.2 V CMOS. A slice carries 16 data lanes and one forwarded clock lane at 2 Gb/s per lane with half-rate (1 GHz) clocking. Each lane crosses between the dies through a pair of stacked spirals (2.3 nH, k = 0.25 at 20 um) instead of a signal via, so the through vias are kept for power, ground and heat. The transmitter is an 8:1 CMOS serialiser and an H-bridge current driver. The transformer passes only the edges, and the receiver turns each current pulse back into NRZ with a low-impedance current sense, a self-biased amplifier, a restore stage and a latch. A binary-weighted current DAC at the sense nodes, with a half unit and a reference of its own, trims the receiver offset over 127 codes, and the training logic finds every code with the latches released and the drivers idle. The forwarded clock uses the same driver, coupler and receiver, launched a quarter clock period after the data. Its latch's two outputs drive the ck and ckb halves of the clock tree, which clock retiming flops on both edges into a 1:8 deserialiser. One resettable divider makes the word clock of all 16 deserialisers.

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

The figures below come from the whole CI run of 2026-12-22 at commit 4f1b8e3 (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores), which took 23.6 minutes and 140.3 CPU-min, and the runs at e602114, cb7d345 and f87247a printed the same figures (run record 2026-12-22-whole-run). The receiver front end is drawn, and every bench of the slice simulates its extracted netlist, while the other blocks are simulated from their schematics. The column Source says whether a figure comes from the model, from the schematic alone, or from transistors with the extracted front end (marked extracted). The limits are the specification's, except the crossing spread's, which is the timing budget's, and the trim step's change over temperature, which is the offset budget's (both project rows).

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, after trim | 0 | 0 of 256 | 0 of 256 | 0 of 256 | extracted, lane |
| PRBS7 errors, two mismatch samples | 0 | | no figure (sample 1) and 0 of 256 | 0 and 0 of 256 | extracted, lane |
| sampling margins on the mismatch samples, before and after the edge (ps, stretch) | at least 100 | | none and 104.2, 118.5 | 187.9, 174.5 and 204.7, 175.4 | extracted, lane |
| sampling margin before the retiming edge (ps) | at least 100 | 174.9 | 91.0 | 194.5 | extracted, lane |
| sampling margin after the retiming edge (ps) | at least 100 | 161.6 | 105.0 | 170.5 | extracted, lane |
| spread of the data crossings at the retiming flops against the next clock edge (ps) | at most 100 | 85.2 | 173.4 | 76.7 | extracted, lane |
| the same on the mismatch samples (ps) | at most 100 | | none and 142.3 | 78.2 and 60.2 | extracted, lane |
| energy a bit, data lane and a sixteenth of the clock path (pJ) | at most 10 (tt) | 5.30 | 4.38 | 6.73 | extracted, lane |
| half-drive PRBS7 errors (stretch), with its margins and crossing spread (ps) | 0 | 20 of 256, 38.5, -25.2 and 489.5 | | | extracted, lane_half |
| model against transistors on sampling margin (%) | at most 20 | 3.6 | 24.7 | 0.6 | model and extracted, lane |
| the same on the mismatch samples (%) | at most 20 | | none and 43.5 | 3.3 and 2.4 | model and extracted, lane |
| trim codes found by the logic on the model (data, clock) | | 1, 1 | 3, 3 | 0, 0 | model, lane |
| training time of all 17 receivers (us) | at most 50 | 33.09 | 33.09 | 33.09 | model, model |
| timing margin at an estimated 1e-12 error rate (UI, stretch) | at least 0.25 | 0.566 | 0.314 | 0.671 | model, model |
| residual offset after trim, worst of 30 samples, code held from -40 to 125 C (mV) | at most 10 | 4.17 | 7.10 | 5.74 | extracted, offset |
| raw offset, worst of 30 samples (mV, stretch) | at most 45 | 26.42 | 25.32 | 25.18 | extracted, offset |
| the chain's own offset drift at code 0 from -40 to 125 C, worst of 30 samples (mV) | | 5.01 | 7.93 | 4.77 | extracted, offset |
| smallest rising and falling pulse at the sense nodes that flips the trimmed latch, worst of 30 samples (mV) | at most 20 | 61.3, 48.5 | 94.0 (one sample none up to 1.8 V at the generator), 76.3 | 50.7, 28.4 | extracted, offset |
| trim range, smaller side (mV) | at least 45 | 70.74 | 73.26 | 74.48 | extracted, trim |
| largest trim step over 127 codes (mV) | at most 6 | 1.45 | 1.45 | 1.59 | extracted, trim |
| mean trim step over codes -24 to 24 at -40 and 125 C (mV), and its change (%) | at most 10 % | 1.29, 1.33, 2.7 | 1.24, 1.30, 5.2 | 1.37, 1.40, 2.4 | extracted, trim |
| pulse receiver errors of 175 at -40, 27, 125 C | 0 | 0, 0, 0 | none, 155, 7 | 0, 7, 4 | extracted, rx_pulse |
| pulse receiver errors of 175 at 1.14 V, 125 C | 0 | | | 0 | extracted, rx_pulse |
| clock-to-data delay at -40, 27, 125 C (ps) | change at most 40 | 281.0, 278.2, 276.7 | none, none, 284.6 | 269.0, 270.2, none | extracted, skew |
| rflop setup and hold at its pins, both flops (ps) | | 38.1, 33.9 | 53.1, 54.3 | 32.9, 36.0 | schematic, rflop window of the lane |
| coupler S21 at 1 GHz, 50 ohm ports (dB) | | -18.79 | | | channel model, coupler |
| aggressor coupling coefficient to the secondary | | -0.0084 | | | channel model, coupler |

The trim DAC has a half unit below its five binary units (127 codes at the same range as the 63 codes before), and its units mirror a reference of their own, rx_dacref, in which the Vgs of an NMOS near weak inversion stands across an rhigh resistor, so that the unit follows the sense loads' gm over temperature. The mean step then moves by 2.7, 5.2 and 2.4 % from -40 to 125 C at tt, ss and ff, against 42 to 43 % with the units on the sense bias (design notes 3.19 to 3.22, run record 2026-12-22-dac-reference). The SARs make six magnitude steps, and the link model reads sp - sn at every code.

With the finer trim the nominal ss lane's receivers are trimmed to code 3, where the setup margin is 91.0 ps, against 123.8 ps at code 2, where the 5-bit DAC had left them. A DC current of half a unit gives the same loss, so the chain's run-mode timing follows the residual by about 25 ps a half step, which is the receiver's lack of overdrive margin (design review R23 and R29). The rows margin_setup and model_agreement, met at ss with the 5-bit DAC, stand in signoff/pending with these figures (design note 3.23, run record 2026-12-22-ss-lane-trim).

The other unmet rows are the receiver chain's too: the pulse receiver at ss and in three points at ff, the flip thresholds, the crossing spread, ss mismatch sample 1 (whose clock receiver lets ckb wander by 309 ps in the model's block runs) and half drive. At ss the lane also loses bits after long runs of equal bits, so the slice is claimed there only for runs no longer than PRBS7's seven. The transmitted pulse follows process and temperature by 3.4 times (design review R32), and fifteen chains were tried on it (design notes 3.15 to 3.18, run records 2026-12-21-receiver-chain and 2026-12-21-chain-repair). The skew bench gives no figure where the latches stop following their pulses. Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints. The design review is in doc/design_review.rst and the design failures met on the way in doc/design_notes.rst.

The lane runs one data lane and the clock lane on transistors from the calibration state through the logic's own sequence in one transient (rel falls, the drivers start, the word-clock divider is released while clken is low, clken rises). It compares 256 bits of PRBS7 after the deserialiser, from the third word edge after clken, with the codes that the logic found on the link model. The aggressor spiral carries PRBS9 from its own driver. A run of that length proves no low error rate, and ngspice adds no device noise in a transient. The link model times the data's launch on a run of ser8, takes ck and ckb from the clock path, fits the latch's faster flip soon after a previous flip, and runs its paths at the code that the SAR settles on (run record 2026-12-20-model-agreement). The bathtub assumes 3.0 ps rms of random jitter and the input noise from a .noise run turned into time through the decision pulse's slope. It is in doc/bathtub.png, drawn by the model bench at tt of the last CI run, which also gave the lane's waveforms for the eye below (`make plots` redraws both from a local run). The training trace of the model at tt is in doc/training_trace.png.

The logic bench (`logic`, RTL in Icarus against the link model's tt record, which `make record` writes) gives 0 failed checks, 4 over-range receivers flagged (the 2x and 1.05x cases of both signs, with the 0.9x cases not flagged, at each side's full scale of the DAC's table) and 0 unknown outputs after reset. Its cases ck250_early_drift and ck250_late_jitter put the forwarded word clock's edge within 20 to 30 ps of the RX byte clock's edge over 2,000 words on every lane. The word latency from data_i to data_o is 10 clk_i cycles in its normal training case.

### 2.1 Drawn receiver front end

rx_frontend, with its coupling capacitors, trim DAC, the DAC's reference and bias, is drawn by layout/rx_frontend.py from the kit's PCells and stands in a strip 45 um wide beside its spiral. The two 3 pF capacitors stand side by side at the top with their bottom plates on the winding, and the circuit sits below them, mirrored about the strip's axis: the input pair in A B B A order and the sense loads interleaved, each with dummies, and the sense sources, bias mirror, DAC units and the DAC reference's two PMOS as 100 of 104 equal PMOS sites in one array. The figures of the drawn block are listed below, from the analog configuration's run in the same CI run, on Magic's netlist. The wiring of sp and sn is the sum of the wiring capacitors on each in Magic's netlist of `make extract` (run record 2026-12-22-rx-frontend-layout).

| Figure | Value |
|---|---|
| width and height (um) | 44.98 by 138.80, against 45 by 145 |
| area (um^2) | 6243 |
| DRC errors under the kit's deck | 0 |
| LVS in netgen | 75 devices and 12 ports match |
| wiring capacitance, whole block (fF) | 426.2 |
| wiring on sp, on sn, and between them (fF) | 58.7, 57.1, 12.0 |
| largest trim step of the front end alone at tt, ss, ff (mV) | 1.45, 1.45, 1.59 |

Magic gives each finger of the drawn block its own instance (384 transistors against 71 in the schematic), so the slice's benches simulate a netlist in which each group of equal fingers is one instance with m set to its count (layout/parallel.py, design note 8.5), which signoff matches against the schematic and whose capacitance it compares with its own extraction. The trim bench's range and steps on the extracted block equal the schematic's to within 0.01 mV at every corner (run record 2026-12-22-rx-frontend-layout).

![Layout of the receiver front end](doc/rx_frontend_layout.png)

![Eye at the rflop pins, tt](doc/eye_tt.png)

### 2.2 Logic through the stock flow

Both halves of the logic go through the kit's stock OpenROAD flow (`flow` bench, flow/run.sh) at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The RX half holds 2,765 register bits, with the FIFO kept at 8 entries and 7-bit trim codes (design note 11.1). The figures of each half are listed below, from the flow bench of the whole CI run at 4f1b8e3 (routed layout, eight threads for the RX half and two for the TX half, beside the transistor lanes).

| Figure | myscoil_tx | myscoil_rx |
|---|---|---|
| standard cells, without fill | 3,386 | 14,844 |
| flip-flops | 681 | 2,764 |
| core area (um^2) | 101,810 | 524,677 |
| utilisation after repair | 0.669 | 0.574 |
| worst setup and hold slack, slow corner (ns) | 0.90, 0.17 | 0.56, 0.17 |
| worst setup and hold slack, fast corner (ns) | 2.18, 0.05 | 0.88, 0.06 |
| routing DRC and antenna violations | 0, 0 | 0, 0 |
| detailed routing passes, antenna diodes | 1, 12 | 1, 88 |
| CPU time of the flow (CPU-min) | 3.6 | 16.3 |

The bench prints slack_slow_ns = 0.1662, slack_fast_ns = 0.0484 and violations = 0, which meet flow_slack_slow, flow_slack_fast and flow_violations, and each half's core area and routing passes, which the project's rows flow_rx_area (at most 550,000 um^2), flow_tx_area (at most 106,262 um^2), flow_rx_route_passes and flow_tx_route_passes (at most one) judge. The antenna diodes are placed after global routing against the kit's cumulative ratio less 50 %, so that the detailed router makes one pass (design notes 9.8 and 9.9).

The slice's area for each of its 17 lanes is listed below. The coupler site is the 150 um pitch of the spirals, and the front end stands within it, in the 45 um by 145 um strip beside its spiral. Each die's logic is shared over its 17 lanes.

| Area a lane (um^2) | TX die | RX die |
|---|---|---|
| coupler site | 22,500 | 22,500 |
| of which the drawn front end | | 6,243 |
| share of the logic's core | 5,989 | 30,863 |
| total | 28,489 | 53,363 |

The RX logic's share is 1.37 coupler sites. Logic within the coupler sites would need another architecture, without the FIFO (design note 11.4).

### 2.3 Longer sweeps outside CI

The sweeps below ran outside CI on the extracted front end, each recorded with its failures in runs/. The last two ran on the 5-bit DAC and have not been run again on the half-step DAC.

| Sweep | Result | Run record |
|---|---|---|
| offset bench, 300 samples a corner | worst residual 5.65, 9.80 and 7.82 mV at tt, ss and ff, none over 10 mV; worst raw offset 26.4, 25.3 and 25.2 mV; the chain's own drift at code 0 up to 7.3, 9.1 and 7.3 mV, against the 2.0 mV of the residual budget's line; no sample flips on a rising pulse within 20 mV at tt or ss; one ff flip transient stopped | 2026-12-22-offset-300 |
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
| 0x10 to 0x20 | CODE | ro | [6:0] {sgn, c5..c0} of receivers 0 to 16 (16 is the clock lane) |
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

A whole CI run prints its wall time and the CPU time of every process it waited for on its last lines (`ci wall time`, `ci cpu time`). The tests and the front end's sign-off run beside the slice's sign-off. Every bench makes its own block runs and training in its own run folder, and nothing is kept between benches or runs. The last run, at commit f87247a (`bash .ci/run` in a fresh clone beside the project, empty HOME, 8 cores), passed 650 tests, caught all four planted faults and ended SIGNOFF OPEN on the slice's configuration and SIGNOFF PASS on the front end's. It took 20.6 minutes of wall time and 124.1 CPU-minutes, within the 45 minutes allowed and the specification's 30 minutes and 240 CPU-minutes aimed at (20.7 minutes and 124.2 CPU-minutes at 35be619, 25.4 minutes and 148.3 CPU-minutes at cb7d345). The run at 4f1b8e3 printed the same figures in 23.6 minutes and 140.3 CPU-minutes and failed its faults check, because the planted DAC sign fault stopped the model bench before training (design note 7.37). The CPU time of every bench is in run record 2026-12-22-whole-run. signoff starts the benches in the order of the specification's rows, which puts the flow last, so the slice's sign-off runs with two bench runs a core (`signoff run -j`, set by the Makefile from nproc), which starts the flow bench early, beside the transistor lanes, under nice 5.

Single benches run at one corner with `make lane`, `make lane-half`, `make model CORNER=ss`, `make trim`, `make offset`, `make skew`, `make rflop`, `make logic`, `make coupler` and `make frontend-trim`. `make flow` takes both halves of the logic through the stock OpenROAD flow in a work folder outside the repository. The pulse bench also runs in CI at the ten points of the receiver chain's budget (rows receiver_temperature and receiver_fast_hot_low). The clock-pattern and deserialiser benches, the pulse bench on the schematic and the crossed corners run outside CI through benches/crossed.toml (`make pulse`, `make clock`, `make des8`, `make crossed`). The longer sweeps also run outside CI, each recorded in runs/: `make offset-300` (the offset bench at 300 samples a corner), `make model-long` (the link model over 1,000,000 bits a corner) and `make lane-crossed` (the transistor lane at the crossed corners), the last two through benches/long.toml. `make record` writes the logic bench's tt parameter record (tests/cases/link_parameters_tt.json) again from the block runs at tt, through the same file. `make plots` redraws the committed figures from the last runs.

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
