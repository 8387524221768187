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

The figures below come from the whole CI runs of 2026-12-20 (`bash .ci/run` in a fresh clone at commits 00bcc3e, 4f17bd3 and 35a33e4, which printed the same figures), except where a row names another run, with the run records in runs/. The column Source says whether a figure is from the schematic or from the model. The receiver front end is not drawn yet, so no figure is from an extracted layout. The limits are the specification's.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, after trim | 0 | 0 of 256 | 0 of 256 | 0 of 256 | schematic, lane |
| PRBS7 errors, two mismatch samples | 0 | | 0 and 0 of 256 | 0 and 0 of 256 | schematic, lane |
| sampling margins on the mismatch samples, before and after the edge (ps, stretch) | at least 100 | | 67.0, 100.6 and 56.5, 124.3 | 193.4, 176.9 and 197.2, 169.5 | schematic, lane |
| sampling margin before the retiming edge (ps) | at least 100 | 176.6 | 122.9 | 195.6 | schematic, lane |
| sampling margin after the retiming edge (ps) | at least 100 | 165.0 | 127.0 | 168.3 | schematic, lane |
| energy a bit, data lane and a sixteenth of the clock path (pJ) | at most 10 (tt) | 5.28 | 4.36 | 6.72 | schematic, lane |
| half-drive PRBS7 errors (stretch) | 0 | 0 of 256 | | | schematic, lane_half |
| model against transistors on sampling margin (%) | at most 20 | 4.0 | 5.2 | 1.9 | model and schematic, lane |
| trim codes found by the logic on the model (data, clock) | | 0, 0 | 1, 1 | 0, 0 | model, lane |
| training time of all 17 receivers (us) | at most 50 | 33.11 | 33.11 | 33.11 | model, model |
| timing margin at an estimated 1e-12 error rate (UI, stretch) | at least 0.25 | 0.632 | 0.380 | 0.692 | model, model |
| residual offset after trim, worst of 30 samples, code held from -40 to 125 C (mV) | at most 10 | 5.37 | 9.87 | 6.72 | schematic, offset |
| raw offset, worst of 30 samples (mV, stretch) | at most 45 | 16.10 | 18.70 | 14.18 | schematic, offset |
| trim range, smaller side (mV) | at least 45 | 75.8 | 88.1 | 71.2 | schematic, trim |
| largest trim step over 63 codes (mV) | at most 6 | 3.17 | 3.70 | 2.97 | schematic, trim |
| clock-to-data delay at -40, 27, 125 C (ps) | change at most 40 | 278.6, 276.8, 275.7 | none, none, 286.7 | 269.8, 270.7, none | schematic, skew |
| rflop setup and hold at its pins, both flops (ps) | | 38.1, 33.9 | 53.1, 54.3 | 32.9, 36.0 | schematic, rflop window of the lane |
| coupler S21 at 1 GHz, 50 ohm ports (dB) | | -18.79 | | | channel model, coupler |
| aggressor coupling coefficient to the secondary | | -0.0084 | | | channel model, coupler |

The lane at ss now samples near the middle of its eyes: each clktree half carries a 19 fF MIM capacitor on its gate output that the replica does not copy, which delays ck and ckb by 46 ps at ss, 29 ps at tt and 19 ps at ff (run record 2026-12-20-clock-delay). The link model times the data's launch on a run of ser8, takes ck and ckb from the clock path on the 1 GHz pattern, fits the latch's faster flip soon after a previous flip, and runs its paths at the code that the SAR settles on (run record 2026-12-20-model-agreement). At a mismatch sample the model's sampling margins are not compared with the transistors', and at the second ss sample the logic does not finish training on the model (its link errs on that sample's offsets), which the model bench reports as a training time of 60 us, the time simulated. There the decision pulse also stays below the rising threshold of the model's untrimmed paths, so the model gives no timing margin at an error rate (design note 7.27). The lane still runs with the codes that the calibration found.

The logic bench (`logic`, RTL in Icarus against the link model's tt record) gives 0 failed checks, 4 over-range receivers flagged (the 2x and 1.05x cases of both signs, with the 0.9x cases not flagged) and 0 unknown outputs after reset.

The lane runs one data lane and the clock lane on transistors from the calibration state through the logic's own sequence in one transient (rel falls, the drivers start, the word-clock divider is released while clken is low, clken rises). It compares 256 bits of PRBS7 after the deserialiser, from the third word edge after clken, with the codes that the logic found on the link model. The aggressor spiral carries PRBS9 from its own driver. A run of that length proves no low error rate, and ngspice adds no device noise in a transient. The bathtub assumes 3.0 ps rms of random jitter and the input noise from a .noise run turned into time through the decision pulse's slope. It is in doc/bathtub.png, and the training trace of the model at tt is in doc/training_trace.png.

The skew bench gives no figure at ss at -40 C and 27 C, where the receiver latches stop following their pulses, nor at ff and 125 C, where one data transition is missing. The cause is analysed in design note 3.15 and run record 2026-12-20-slow-cold-receiver; it is not mended. The crossed corners are recorded in runs/2026-12-20-crossed-corners.md. Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints. The design review is in doc/design_review.rst and the design failures met on the way in doc/design_notes.rst.

![Eye at the rflop pins, tt](doc/eye_tt.png)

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
| 0x30 to 0x3F | ERRORS | ro | [15:0] PRBS7 bit errors of lanes 0 to 15, saturating, cleared at each training |

The RX sequencer states are 0 OFF, 1 CAL, 2 WAIT_CLOCK, 3 ALIGN, 4 CHECK, 5 RUN, 6 IDLE and 7 FAIL. A rising edge of the idle request enters IDLE, which keeps every code. The RX leaves IDLE when the forwarded clock returns after a stop, or when the request is cleared while the clock still runs, and counts its deadlines from the clock's return. The alignment word is 0xF948 and the start word 0x00FF, both sent bit 0 first (rtl/myscoil_pkg.sv).

## 4. Use

The project needs the sign-off command `signoff`, which is installed on the design machines, together with ngspice 45, Icarus Verilog 13 and Python 3.11. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification stand in `signoff/pending`, a whole run ends `SIGNOFF OPEN`.

The lane at the typical corner is run with the following command.

```
make lane
```

The tests, the whole sign-off run of both configurations (signoff/myscoil.toml and signoff/rx_frontend.toml) and the pending list are run with the following command, which is also what CI runs.

```
make check
```

A whole CI run prints its wall time and the CPU time of every process it waited for on its last lines (`ci wall time`, `ci cpu time`). The tests and the front end's sign-off run beside the slice's sign-off. Three runs of 2026-12-20 on the same code (`bash .ci/run` in a fresh clone, empty HOME, 8 cores) passed 400 tests and ended SIGNOFF OPEN on both configurations with the same figures. The last, at commit 35a33e4, took 28.3 minutes of wall time and 183.1 CPU-minutes; the runs at 4f17bd3 and 00bcc3e took 27.2 and 29.0 minutes and 177.9 and 186.4 CPU-minutes. The wall time is within the 30 minutes aimed at, but the CPU time is over the 180 CPU-minutes in two runs of three (pending row ci_cpu), so a 2-core machine needs about 90 to 95 minutes. The eight transistor lane runs take about 135 CPU-minutes, and a lane run at tt that makes its own block runs took 15.0 to 15.6 CPU-minutes (run record 2026-12-20-cpu-time, sections 8 to 10).

Single benches run at one corner with `make model CORNER=ss`, `make trim`, `make offset`, `make skew`, `make rflop`, `make logic`, `make coupler` and `make frontend-trim`. The receiver pulse, clock-pattern and deserialiser benches, and the crossed corners, run outside CI through benches/crossed.toml (`make pulse`, `make clock`, `make des8`, `make crossed`). `make plots` redraws the committed figures from the last runs.

## 5. Repository

The repository is laid out as given in the following table.

| Path | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices; lane.sp is the assembly of both lanes |
| benches/ | ngspice decks: trim, offset, skew, rflop, des8, frontend_trim, rx_pulse, rx_clock, ser8, tx_driver; crossed.toml for the crossed corners |
| myscoil/ | the coupler command, the lane and model command, the link model (blocks, link, bathtub, model), the logic bench runner, stimulus and measurement code |
| rtl/ | myscoil_tx and myscoil_rx with their modules, the PRBS generators and the lane's word testbench; rtl/tb holds the cocotb bench and the reset test |
| signoff/ | the locked limits, the project's two configurations and the pending list |
| tests/ | pytest tests; tests/cases holds inputs written for them, tests/faults the planted faults |
| runs/ | records of the runs behind the figures, failures too |
| doc/ | design review, design notes and the committed figures |
