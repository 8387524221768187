# Crossed corners of the short benches

The sign-off corners pair slow process with high temperature and fast process
with low temperature. These runs cross them the other way, and cross the
devices against the passives, on the short benches of the receiver, the
retiming flop and the clock path. They are outside CI. Every figure is from
the schematic, with circuits and benches at commit 7cb8d52.

Run: `signoff sim benches/crossed.toml BENCH --corner C -j 1` for each bench
and corner. benches/crossed.toml is a configuration of kind models with its
own corners and rows, and it includes no locked limits.

## 1. Corners

The four crossed corners are listed below.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs |
| ss_fast_passives | ss | 1.14 | 125 | bcs |
| ff_slow_passives | ff | 1.26 | -40 | wcs |

## 2. Results

The figures of each bench are given below, with the CPU time of the run in
parentheses. A row of crossed.toml that fails is marked "fail".

| Bench | slow_cold | fast_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| trim range_mv / step_mv | 61.4 / 2.56 (29 s) | 98.6 / 4.17 (29 s) | 93.1 / 4.05 (28 s) | 64.9 / 2.72 (36 s) |
| rx_pulse errors of 175 | fail, q never follows (69 s) | fail, 4 (68 s) | 0 (57 s) | 0 (61 s) |
| rx_pulse pulse_mv | | 87.9 | 49.4 | 86.4 |
| rx_clock missed_edges | fail, q never follows (43 s) | 0 (44 s) | 0 (51 s) | 0 (52 s) |
| rx_clock duty_error_ps | | -28.3 | -3.8 | -12.4 |
| rflop setup_ps / hold_ps | 40.7 / fail 87.8 (63 s) | 48.6 / 39.8 (61 s) | 54.2 / 56.8 (57 s) | 35.3 / 35.0 (67 s) |
| skew clock_data_ps | fail, no data crossing (61 s) | fail, one crossing misplaced (57 s) | 242.2 (53 s) | 249.4 (62 s) |

## 3. Failures

Slow-cold is the corner that breaks. At ss, 1.14 V and -40 C neither the
data nor the clock receiver follows its pulses: q stays where the first
pulse put it, on the pulse bench, the clock bench and the skew bench alike.
The skew bench at ss and 27 C, a point of the locked skew rows, fails the
same way. One trim read of the skew bench at slow_cold also needed ngspice's
pseudo-transient to find its operating point.

At slow_cold the rflop hold is 87.8 ps against the 60 ps of the plan's
budget. Its setup is 40.7 ps, so the aperture is 128 ps wide and sits late on
the clock pin.

At fast_hot_low the pulse bench counts 4 errors in 175 bits, and the skew
bench finds one of its 15 data transitions missing or more than 150 ps from
its place. The skew bench at ff and 125 C, a point of the locked rows, gives
the same.

The trim rows hold at every crossed corner. Passives against devices cost
nothing on these benches. ss with fast passives has the smallest pulse
(49.4 mV) and the longest delays, and still makes no error.
