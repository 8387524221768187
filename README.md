# Myscoil

Myscoil is a vertical I/O slice for face-to-back die stacks in IHP SG13G2 1.2 V CMOS. A slice carries 16 data lanes and one forwarded clock lane at 2 Gb/s per lane with half-rate (1 GHz) clocking. Each lane crosses between the dies through a pair of stacked spirals (2.3 nH, k = 0.25 at 20 um) instead of a signal via, so the through vias are kept for power, ground and heat. The transmitter is an 8:1 CMOS serialiser and an H-bridge current driver. The transformer passes only the edges, and the receiver turns each current pulse back into NRZ with a low-impedance current sense, a self-biased amplifier, a restore stage and a latch. A binary-weighted current DAC at the sense nodes trims the receiver offset. The forwarded clock uses the same driver, coupler and receiver, launched a quarter clock period after the data, and clocks retiming flops on both edges into a 1:8 deserialiser.

## 1. Block diagram

The data lane and the clock lane are shown below. One data lane and the clock lane are built at transistor level.

```
 TX die                                      channel             RX die
 word[7:0]  +------+  +-----------+  tp,tn +---------+ rp,rn  +-------------+  +------------+  +----------+  +---------+
 250 MHz -->| ser8 |->| tx_driver |=======>| coupler |=======>| rx_frontend |->| rx_restore |->| rx_latch |->| replica |--> d, db
            +------+  +-----------+        +---------+        | sense, amp  |  +------------+  +----------+  +---------+
 ck250 ck500 ck1g ^                          ^ ap,an          | dac, bias   |                                     |
 (clkbuf)                                    aggressor        +-------------+                                +----v----+
                                                                                                              | rflop x2 |-> des8 -> q[7:0]
 clock lane: mux2(0,1) on ck1g_q -> tx_driver -> coupler -> rx_frontend -> rx_restore -> rx_latch -> clktree -> +----------+   ck250_rx
```

## 2. Results

The figures below are from the whole sign-off run of 2026-12-19 (`signoff run signoff/myscoil.toml`), bench and corner as named, unless a line says otherwise. Every figure is from the schematic: no block is drawn yet, so none is from an extracted layout, and the link model is not built yet. The limits are the specification's.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s, after trim | 0 | 0 of 272 | 6 of 272 | 0 of 272 | lane, schematic |
| PRBS7 errors, two mismatch samples | 0 | | 0 and 0 of 272 | 0 and 0 of 272 | lane, schematic |
| sampling margin before the retiming edge (ps) | at least 100 | 159.1 | -4.1 | 186.3 | lane, schematic |
| sampling margin after the retiming edge (ps) | at least 100 | 191.0 | 180.4 | 202.4 | lane, schematic |
| energy a bit, data lane and a sixteenth of the clock path (pJ) | at most 10 (tt) | 5.77 | 4.80 | 7.27 | lane, schematic |
| half-drive PRBS7 errors (stretch) | 0 | 0 of 272 | | | lane_half, schematic |
| trim range, smaller side (mV) | at least 45 | 72.8 | 74.6 | 69.6 | trim, schematic |
| largest trim step over 63 codes (mV) | at most 6 | 3.09 | 3.46 | 2.92 | trim, schematic |
| trim codes found by the lane's SAR (data, clock) | | 0, 0 | 0, 1 | -1, 0 | lane, schematic |
| rflop setup and hold at its pins (ps) | | 38.2, 36.8 | 49.1, 36.5 | 31.5, 34.1 | lane (rflop bench inside it), schematic |
| coupler S21 at 1 GHz, 50 ohm ports (dB) | | -18.79 | | | coupler, channel model |
| aggressor coupling coefficient to the secondary | | -0.0084 | | | coupler, channel model |

The lane compares 272 bits of PRBS7 after the deserialiser at each corner, after an 80 ns preamble that stands for the alignment words of the training schedule. A run of that length proves no low error rate, and ngspice adds no device noise in a transient. The trim step grows from 2.75 mV at -40 C to 3.81 mV at 125 C at tt (trim bench with `--at temp=-40,27,125`), which the offset bench still has to bound.

The aggressor coefficient comes from a Neumann filament model of the spirals (myscoil/spiral.py): a neighbouring 5-turn spiral of 100 um, one pitch of 150 um away in the transmitter's plane, couples to this lane's secondary with k = -0.0087 in the netlist (-0.0084 at the terminals, with the skin ladders) and to its primary with -0.0101. The same model gives 0.42 for the stacked pair at 20 um, where the specification's 0.25 is kept. The aggressor values are not scaled down by that ratio, so crosstalk is not understated.

Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints. The design review is in doc/design_review.rst and the design failures met on the way in doc/design_notes.rst. The eye at the retiming flops from the tt lane is in doc/eye_tt.png and the coupler's S21 in doc/coupler_s21.png.

![Eye at the rflop pins, tt](doc/eye_tt.png)


## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machines, together with ngspice 45, Icarus Verilog and Python 3.11. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification stand in `signoff/pending`, a whole run ends `SIGNOFF OPEN`.

The lane at the typical corner is run with the following command.

```
make lane
```

The tests, the whole sign-off run and the pending list are run with the following command, which is also what CI runs.

```
make check
```

A whole CI run (`bash .ci/run` in a fresh clone, empty HOME) took 43 minutes of wall time on 8 cores on 2026-12-19, over the 30 minutes aimed at. The eight transistor lane runs set it, and the three at ff take the longest.

Single benches run at one corner with `make trim CORNER=ss`, `make rflop` and `make coupler`. `make plots` redraws the committed figures from the last runs.

## 4. Repository

The repository is laid out as given in the following table.

| Path | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices; lane.sp is the assembly of both lanes |
| benches/ | ngspice decks: trim, rflop, ser8, tx_driver, rx_pulse |
| myscoil/ | the coupler command, the lane command, stimulus and measurement code |
| rtl/ | PRBS7 generator, 16:8 gearbox and the word testbench run in Icarus |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest tests; tests/cases holds inputs written for them |
| doc/ | design review, design notes and the committed figures |
