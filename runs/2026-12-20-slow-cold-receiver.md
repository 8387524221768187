# Receivers at slow-cold and at ss room temperature

Every figure is from the schematic, with circuits at commit 0242730, unless a
row names a variant. Runs of signoff were single benches at one corner with
-j 1. The other runs are ngspice probe decks built from the same bench
netlists under the corner's model header (the rx_pulse figures of this
harness equal signoff's at tt and at fast_hot_low).

## 1. Baseline

The baseline runs are listed below.

| Run | Corner | Result | CPU |
|---|---|---|---|
| signoff sim benches/crossed.toml rx_pulse | slow_cold | fails, q never follows, code 0 | 63 s |
| signoff sim benches/crossed.toml rx_clock | slow_cold | fails, q and qb never follow | 49 s |
| signoff sim benches/crossed.toml rx_pulse | tt | 0 errors, 419.2 ps, 68.2 mV, chain 2469 uA | 65 s |
| signoff sim benches/crossed.toml rx_pulse | ss | 0 errors, 599.3 ps, 48.0 mV, chain 2045 uA | 65 s |
| probe, rx_pulse deck | fast_hot_low | 4 errors, 87.9 mV | 60 s |
| probe, rx_pulse deck | ff | 0 errors, 310.1 ps | 60 s |
| probe, rx_pulse deck | ss at 27 C | fails, q never follows | 60 s |

## 2. Operating points

The bias currents at code 0, with the latch released, are given below.

| Corner | amplifier (mA) | tail (mV) | restore 1 (uA) | restore 2 (uA) | vm replica (uA) | sense, a side (uA) |
|---|---|---|---|---|---|---|
| tt | 1.36 | 46 | 133 | 99 | 14.3 | 204 |
| ss | 1.01 | 80 | 81 | 66 | 9.1 | 231 |
| ff | 1.83 | 26 | 262 | 166 | 26.3 | 202 |
| slow_cold | 0.28 | 89 | 22 | 18 | 2.2 | 138 |
| fast_hot_low | 2.48 | 48 | 266 | 189 | 29.0 | 320 |

The restore's transmission gates, small-signal, are given below (kohm).

| Corner | feedback 1 | series | feedback 2 | latch hold (l = 1.5 um) |
|---|---|---|---|---|
| tt | 9.9 | 6.2 | 21.8 | 43 |
| ss | 18.7 | 10.2 | 42.3 | 77 |
| ss at 27 C | 45.7 | 24.3 | 90.6 | 68 |
| slow_cold | 107.5 | 58.5 | 178.9 | 64 |
| ff | 4.5 | 3.1 | 7.1 | 25 |

## 3. Gain and latch thresholds

The gain from the sense nodes to g (.ac at code 0) and the latch thresholds
are given below. DC is a slow ramp of g; the dynamic threshold is the height
of a 400 ps raised-cosine pulse through 1 kohm at the latch input.

| Corner | gain 1 GHz (dB) | gain 3 GHz (dB) | DC threshold (mV) | dynamic threshold (mV) |
|---|---|---|---|---|
| tt | 29.1 | 19.0 | +145/-66 | +259/-209 |
| ss | 26.7 | 12.8 | +145/-73 | |
| ss at 27 C | 27.4 | 6.4 | +179/-103 | |
| slow_cold | 24.9 | -1.2 | +213/-120 | +375/-369 |
| fast_hot_low | 23.9 | 19.7 | +119/-40 | |

## 4. Variants tried (rx_pulse, errors of 175)

The variants and their results are listed below.

| Variant | tt | ss | ff | fast_hot_low | ss at 27 C | slow_cold |
|---|---|---|---|---|---|---|
| amplifier, pair 32 um, tail gate high | 0 (419.4 ps) | | | | 63 | no edge |
| amplifier 48 um; restore with 0.25 um NMOS, twice the widths, gates paralleled by rppd; baseline latch | 0 (409.9 ps, chain 3092 uA) | 6 | 0 | 0 | 116 | no edge |
| as above with a 64 um pair, restore 2.5 times; latch with keeper 1.12 um, input PMOS 16 um, 0.25 um input NMOS, y inverter 2/1 um, kick 13.5 fF | 29 | 0 | | 29 | | 9 (81 of 85 edges, 663 ps) |
| as above, keeper limited by vm-gated devices | 23 | 110 | | 140 | | no edge |
| the 9-error variant with a 24 fF kick capacitor | 3 | | | | | 31 |
| the same with 0.7 um n keeper | 0 (401.3 ps) | | | | | 73 |

Not run: rx_clock beyond slow_cold, skew, trim, frontend_trim, the lane, and
the rflop hold at slow_cold.
