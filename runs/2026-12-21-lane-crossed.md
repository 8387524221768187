# Transistor lane at the crossed corners

The whole transistor lane (calibration, training by the logic, PRBS7 at
2 Gb/s through the coupler, retiming and deserialisation) was run at the four
crossed corners of run record 2026-12-20-crossed-corners, on Magic's netlist
of the drawn front end with its parallel fingers merged, as CI runs the lane
at tt, ss and ff. The run is outside CI.

Run: `make -o build/extracted/rx_frontend.merged.spice lane-crossed JOBS=1` on
2026-12-21 at commit 742d6d3, with the working tree's changes to Makefile,
myscoil/lane.py and myscoil/model.py and the new configuration
benches/long.toml. The target runs `signoff sim benches/long.toml lane -j 1
--out build/sweeps/lane_crossed --corner
slow_cold,fast_hot_low,ss_fast_passives,ff_slow_passives`. The changes to the
Python add a bit count for the model's long run, which the lane command leaves
at its default. The `-o` keeps make from remaking the extraction, whose inputs
were newer than its netlist. A fresh extraction of the present GDS (`signoff
extract` and layout/parallel.py into a separate folder) gave the merged
netlist in build/extracted byte for byte.

## 1. Configuration

benches/long.toml is a configuration of kind models with the sign-off and the
crossed corners, no locked limits, and the front end's [[cell]] entry of
signoff/myscoil.toml (layout and extracted netlist), so every other block is
simulated from its schematic and rx_frontend from the extracted layout. Its
lane bench runs the command of the slice's own lane bench. benches/crossed.toml
was not changed, and its benches still run on the schematic. The rows on the
lane at the crossed corners are listed below.

| Row | Figure | Limit |
|---|---|---|
| crossed_errors | lane.errors | at most 0 bits |
| crossed_bits | lane.bits | at least 254 |
| crossed_setup | lane.setup_margin_ps | at least 100 ps |
| crossed_hold | lane.hold_margin_ps | at least 100 ps |
| crossed_agreement | lane.model_error_pct | at most 20 % |

## 2. Results

The figures of the transistor lane at each corner are given below. All are
from transistors with the extracted front end.

| Figure | slow_cold | fast_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| errors of bits compared | stopped in the block runs | 0 of 256 | 0 of 256 | 0 of 256 |
| setup margin (ps) | | 168.4 | 103.1 | 197.1 |
| hold margin (ps) | | 137.2 | 125.2 | 171.6 |
| model against transistors (%) | | 9.6 | 2.7 | 3.8 |
| energy a bit (pJ) | | 7.15 | 4.76 | 5.92 |
| latency offset found (bits) | | 0 | -1 | +1 |
| clock edges while released | | 0 | 0 | 0 |

The figures of the model and the block runs at each corner, which the lane
takes its codes and flop window from, are given below.

| Figure | slow_cold | fast_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| trained codes, data and clock | | 1, 1 | 1, 1 | 0, 0 |
| training time (us) | | 33.1 | did not complete (60) | 33.1 |
| model setup and hold margin (ps) | | 157.1, 150.3 | 106.0, 134.3 | 221.2, 165.1 |
| timing margin at 1e-12 (UI) | | 0.570 | 0.388 | 0.701 |
| rflop setup, hold, clock to q (ps) | | 48.7, 40.3, 205.8 | 51.3, 44.9, 334.4 | 34.5, 35.3, 173.3 |
| latch threshold of the fit (mV) | | 18.40 | 23.24 | 31.09 |

Every lane that reached its transient made no error and met every row of
section 1. The smallest margin is the setup side at ss_fast_passives, 3.1 ps
above its limit. The whole CI run at 8b08f2b, whose netlists are those of this
commit, gave 117.3 ps of setup and 101.3 ps of hold margin at ss (Myscoil,
section 2). Fast passives at the slow hot corner thus take 14.2 ps from the
setup side and give 23.9 ps to the hold side, which moves the sampling edge
about 19 ps earlier in an eye about 10 ps wider. fast_hot_low has the largest
energy a bit, from its fast devices at 125 C.

## 3. Failures

At slow_cold (ss, 1.14 V, -40 C, wcs passives) the command stopped in the
block runs with `the clock tree gave no ck or ckb edge after the clock
latch`, after 84 s, so there is no lane transient and no lane figure, and all
five rows are reported as not measured. In the paths run at code 0 neither
the data latch's q nor the clock latch's q moved at all over the 16 data and
26 clock transitions, although the pulse at the amplifier input reached +37.0
and -42.1 mV on the data lane and +37.3 and -41.8 mV on the clock lane. This
is the receiver failure of run records 2026-12-20-crossed-corners and
2026-12-20-slow-cold-receiver, seen there on rx_pulse and rx_clock with the
schematic front end. The latter found the gain from the sense nodes to the
latch input down to -1.2 dB at 3 GHz at this corner (19.0 dB at tt) and the
latch's dynamic threshold up to about 370 mV (about 210 to 260 mV at tt), so
the pulse never reaches the latch's threshold. The drawn front end does not
change that.

At ss_fast_passives the logic's training did not complete in the 60 us
simulated, and failed its checks "all 16 lanes in RUN within 50 us" and
"data_i equals data_o on every valid lane". The codes that it left (1 and 1)
were the same as those of fast_hot_low, and the transistor lane made no
error with them, so the failure is in the model's training at this corner
and not in the receiver. It was not looked into further. The lane has no row
on training, and no row of benches/long.toml reads train_us.

## 4. Time

The CPU time of each run, from the command's own figures (block runs and
training, and the lane transient), and its wall time are given below. The
lanes ran one after another.

| Corner | block runs and training (CPU-s) | lane transient (CPU-s) | CPU-s per UI | wall (s) |
|---|---|---|---|---|
| slow_cold | stopped in the block runs | | | 89 |
| fast_hot_low | 227.8 | 713.4 | 2.40 | 869 |
| ss_fast_passives | 260.0 | 628.0 | 2.11 | 817 |
| ff_slow_passives | 282.6 | 1020.5 | 3.44 | 1225 |

The whole target took 3007 s of wall time (50.1 min) and 3347 CPU-s (55.8
CPU-min: 3316.5 user, 31.0 system) from `/usr/bin/time -v`, beside the
offset sweep of run record 2026-12-21-offset-300 on two other cores. The lane
transients took the CPU time of the lanes at the neighbouring sign-off
corners within 10 % (ss 606 to 637 CPU-s, ff 1053 to 1109, run record
2026-12-20-bench-cpu).

## 5. Not run

The lane was not run on mismatch samples or in half-drive mode at the
crossed corners, and not at slow_cold with any change to the receiver.

## 6. Run at 6c42f76

The target was run again with the lane's crossing spread and the paths
decks of design note 7.31 (`make lane-crossed JOBS=4` at commit 6c42f76, the
receiver circuits unchanged, the lane transient at the 20 ps step limit of
run record 2026-12-21-lane-cpu). Its figures are given below, from
transistors with the extracted front end.

| Figure | slow_cold | fast_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| errors of bits compared | stopped in the block runs | 0 of 256 | 0 of 256 | 0 of 256 |
| setup margin (ps) | | 167.0 | 109.4 | 196.5 |
| hold margin (ps) | | 142.1 | 122.5 | 173.5 |
| crossing spread at the flops (ps) | | 117.0 | 162.4 | 70.2 |
| model against transistors (%) | | 5.8 | 3.1 | 5.0 |
| energy a bit (pJ) | | 7.15 | 4.76 | 5.92 |
| trained codes, data and clock | | 1, 1 | 1, 1 | 0, 0 |
| training time on the model (us) | | 33.09 | did not complete (60) | 33.09 |

slow_cold stopped again with `the clock tree gave no ck or ckb edge after the
clock latch`, because neither latch follows its pulses there (run record
2026-12-21-receiver-chain). At ss_fast_passives the logic's training on the
model again did not complete within the 60 us simulated, and the lane read
every bit with the codes it left. The crossing spread is over the 100 ps of
the timing budget at fast_hot_low and ss_fast_passives, as at ss.
