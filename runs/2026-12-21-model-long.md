# Link model over a million bits

The link model's long run (PRBS7 data with a PRBS9 neighbour, bit by bit
through the measured pulse, latch, recovery and retiming) was run over
1,000,000 bits at tt, ss and ff, against the 100,000 bits of the model bench
in CI. Its blocks were measured at each corner as the model bench measures
them, with the drawn front end from Magic's netlist. Every figure here is from
the model. The run is outside CI.

Run: `make -o build/extracted/rx_frontend.merged.spice model-long JOBS=1` on
2026-12-21 at commit 742d6d3, with the working tree's changes to Makefile,
myscoil/lane.py, myscoil/model.py and tests/test_lane_figures.py, and the new
files benches/long.toml and tests/test_long_run.py. The target runs `signoff
sim benches/long.toml model_long --corner tt,ss,ff -j 1 --out
build/sweeps/model_long`, whose bench runs `.venv/bin/python -m myscoil.lane
model --bits 1000000`. The extraction was not remade (run record
2026-12-21-lane-crossed, opening).

## 1. Bit count and figures

The model and lane commands take `--bits N` for the long run, 100,000 by
default, so CI's figures are unchanged. The model command prints four more
figures, listed below.

| Figure | Meaning |
|---|---|
| long_errors | errors of the long run |
| long_bits | bits of the long run |
| long_ber | long_errors over long_bits, or 3 / long_bits (95 % upper bound) with no error |
| bathtub_ber | the bathtub's rate at the present sampling edges, each flop weighted by its share of the bits |

bathtub_ber uses the bathtub's own assumptions: the dual-Dirac spread of the
long run's margins, and a Gaussian of 3 ps rms random jitter with both
receivers' input noise from the .noise run, scaled by the transition
density.

## 2. Results

The figures at each corner are given below.

| Figure | tt | ss | ff |
|---|---|---|---|
| long_errors of long_bits | 0 of 1,000,000 | 0 of 1,000,000 | 0 of 1,000,000 |
| long_ber (upper bound, no error) | 3e-6 | 3e-6 | 3e-6 |
| bathtub_ber | below 1e-300 (prints 0) | 4.5e-221 | below 1e-300 (prints 0) |
| random spread of the bathtub (ps rms) | 3.1 | 3.5 | 3.0 |
| setup and hold margin, worst bit (ps) | 200.2, 156.7 | 112.1, 120.1 | 206.6, 169.3 |
| timing margin at 1e-12 (UI) | 0.630 | 0.368 | 0.669 |
| trained codes, data and clock | 0, 0 | 1, 1 | 0, 0 |
| training time (us) | 33.1 | 33.1 | 33.1 |

The random spread is read from the title of each corner's bathtub plot. At tt
and ff the rate underflows the double-precision range. There the worse margin
lies about 50 (tt) and 56 (ff) spreads from its edge, against about 32 at ss.
The timing margins at 1e-12 equal those of the 100,000-bit model bench in the
whole CI run at 8b08f2b (0.630, 0.368 and 0.669 UI, Myscoil, section 2).

## 3. What the count means

The long run is deterministic. It carries no noise, and its stream repeats
every 64,897 bits (127 times 511), the joint period of the data's PRBS7 and
the neighbour's PRBS9. A million bits are therefore about 15 passes over the
same patterns, and the upper bound 3e-6 assumes independent trials, which
these bits are not. The count shows only that no pattern of the joint period
errs. On the committed tt parameter record of the tests, the long run gave
the same worst margins to 0.1 fs over 100,000 and 1,000,000 bits (194.6492
and 160.0237 ps). The rate of the link with its random noise and jitter is
the bathtub's figure, which the long run does not test.

## 4. Time and memory

The long run's link step was first timed alone on the committed tt parameter
record. The figures are given below.

| Bits | link step (CPU-s) | peak memory (MB) |
|---|---|---|
| 100,000 | 2.2 | 505 |
| 1,000,000 | 17.0 | 4035 |

Memory grows with the bit count, because each bit's decision pulse is held on
a 2 ps grid for the data and the neighbour. Three corners side by side would
need about 12 GB, so the target was run with JOBS=1.

In the run, the link step (both runs) took 13.3, 13.0 and 10.1 CPU-s at tt,
ss and ff, against 1.2 to 1.3 CPU-s for 100,000 bits in the lane runs of run
record 2026-12-21-lane-crossed. The whole command took 277.6, 251.3 and
273.8 CPU-s, nearly all in the block runs and the training. The target took
471 s of wall time (7.9 min) and 821.5 CPU-s (13.7 CPU-min: 784.1 user, 37.5
system) from `/usr/bin/time -v`, with a peak of 4.14 GB.

## 5. Not run

The long run was not made on mismatch samples, in half-drive mode, or at the
crossed corners. No stream longer than the joint period of its sources, or
with noise in the bit-by-bit run, was tried.

## 6. Later change to the printed figure

After this run, the model command prints `bathtub_log10_ber`, the log10 of
the same rate summed in the log domain, in place of `bathtub_ber`, so that
a rate below the smallest float prints its exponent instead of 0. The long
run has not been repeated with it, so the table above keeps the figures as
they were printed.
