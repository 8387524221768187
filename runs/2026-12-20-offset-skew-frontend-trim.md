# Offset, front-end trim and clock-to-data delay

Rows: offset_residual, offset_raw, frontend_trim_step, clock_data_delay_latest
and clock_data_delay_earliest with their goal. Every figure is from the
schematic. The receiver chain is the one of commit c6b83b3 (3 pF coupling
capacitors, 500 ohm sense load). Runs were made one bench at a time with
`signoff sim ... -j 1`, through a development copy of signoff/myscoil.toml
that adds the offset and skew benches.

## 1. Offset after trim

Run: `signoff sim signoff/<config>.toml offset --corner C --samples 30 -j 1`
at tt, ss and ff. Each sample is trimmed at its corner's temperature and its
code is held at -40, 27 and 125 C. The worst sample of each corner is listed
below, with the CPU time of one run.

| Corner | residual_mv, worst | at | raw_mv, worst | step_mv | CPU s a run |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 5.37 | -40 C | 16.10 | 2.71 to 3.36 | 14.4 |
| ss, 1.14 V, 125 C | 9.87 | -40 C | 18.70 | 3.15 to 3.88 | 12.4 |
| ff, 1.26 V, -40 C | 6.72 | 125 C | 14.18 | 2.51 to 3.13 | 13.5 |

No operating point of these 90 runs needed more than gmin stepping, so the
bound on ngspice's pseudo-transient that the deck gained afterwards does not
change them.

The residual limit of 10 mV is met at every corner, with 0.13 mV to spare at
ss. That sample (ss sample 25) trims to code 0 at 125 C with 2.7 mV left,
and its chain's offset moves by 7 mV on the way to -40 C with no DAC current
flowing, so the DAC step's own drift is not the cause there. At ss, 22 of
the 30 samples have their worst residual at -40 C.

The run-mode flip thresholds of the same samples are listed below. A sample
with no figure was not flipped by any pulse up to about 48 mV at sp - sn.

| Corner | flip_up_mv | not flipped up | flip_down_mv | not flipped down |
|---|---|---|---|---|
| tt | 22.5 to 45.7 | 6 of 30 | 22.7 to 45.5 | 0 |
| ss | 33.4 to 55.7 | 12 of 30 | 37.5 to 56.5 | 12 of 30 |
| ff | 21.1 to 38.4 | 2 of 30 | 13.1 to 21.9 | 0 |

One ss sample also failed to take a forcing pulse in one trial, so it has no
flip figure. The thresholds are at or above the pulse of a full-drive
transition, which the plan puts near 30 mV, so a mismatch sample can miss
bits in the lane even with its offset trimmed.

## 2. Known case for the offset figures

A deliberate input offset was placed in series with the amplifier's sp input
in a copy of the deck and netlist under build/ (not committed), at tt with no
mismatch, on the receiver chain of commit 7cb8d52 and the deck as committed.
The figure without it is 2.05 mV (the chain's own offset), so a planted
offset V should read |V - 2.05 mV|.

| Planted | expected raw_mv | raw_mv | error | step there |
|---|---|---|---|---|
| +20 mV | 17.95 | 17.15 | 0.80 | 2.78 |
| -20 mV | 22.05 | 22.06 | 0.01 | 2.68 |
| +50 mV | 47.95 | 46.21 | 1.74 | 2.29 |
| -50 mV | 52.05 | 52.04 | 0.01 | 2.23 |

Every case is within a step, as it was on the chain of commit bf1340d. The
larger error on the positive side comes from the DAC's current into sn
moving the amplifier's common mode, which the DAC steps include as they
should.

## 3. Front-end trim step

Run: `signoff sim signoff/rx_frontend.toml frontend_trim --corner C -j 1`.
The front end alone gives the following range and largest step.

| Corner | range_mv | step_mv | CPU s |
|---|---|---|---|
| tt | 75.80 | 3.165 | 4.8 |
| ss | 88.08 | 3.701 | 3.4 |
| ff | 71.16 | 2.969 | 2.8 |

## 4. Clock-to-data delay

Run: `signoff sim signoff/<config>.toml skew --corner C -j 1`, which runs each
corner at -40, 27 and 125 C. The receivers are trimmed in the deck at each
point. Clock tree and replica are those of commit f3a9e3f. The mean delay
from a data crossing at the rflop d pin to the next ck or ckb edge, over the
15 transitions of the pattern, is given below.

| Corner | -40 C | 27 C | 125 C | CPU s a run |
|---|---|---|---|---|
| tt, 1.2 V | 249.9 | 248.6 | 245.5 | 59 |
| ss, 1.14 V | no figure | no figure | 240.5 | 55 to 72 |
| ff, 1.26 V | 250.7 | 251.4 | no figure | 68 |

Over the six points that gave a figure the delay changes by 10.9 ps, against
the goal of 40 ps. The goal is not met as a row, because three points give no
figure:
- ss at 27 C: the data latch does not toggle after its first transition, and
  the clock latch stays high after the first clock pulse. The pulse bench of
  the receiver shows the same at ss and 27 C.
- ss at -40 C: a trim read's operating point did not converge in gmin or
  source stepping, and the run was stopped by hand after 8 CPU-minutes in
  ngspice's pseudo-transient. The deck now bounds that pseudo-transient to
  20 ns, so the point fails in seconds.
- ff at 125 C: one of the 15 data crossings was missing or more than 150 ps
  from its place, so no figure was printed.

An earlier run on the receiver chain before commit c6b83b3 gave 242.6 to
244.6 ps at tt, 244.4 to 246.7 ps at ff and 232.7 ps at ss and 125 C, with
ss at -40 and 27 C failing in the same way.

Note: the flip figures of section 1 came from a deck whose flip trials 2 to 4
started from a stale operating point, so they followed the time step. The
deck was mended later (run record 2026-12-20-offset-flip, design note 7.26);
the samples that were not flipped are the same in number at tt and ff.
