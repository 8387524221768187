# Lane from calibration to data

Rows: prbs_typical, prbs_corners, prbs_bits, margin_setup, margin_hold,
energy_per_bit, model_agreement. Figures from the schematic lane (one data
lane and the clock lane, transistors) with the codes that the logic found on
the link model at the same corner.

## 1. Run

The lane deck starts in the calibration state and follows the logic's own
sequence in one transient. The codes are applied from time zero, and no
operating point is taken after it. The times of the sequence are given in the
table below.

| Event | Time (ns) |
|---|---|
| rel falls (latches leave calibration) | 2.0 |
| en rises (data, clock and aggressor drivers) | 2.5 |
| rst falls (word-clock divider released, clken still low) | 9.5 |
| clken rises | 11.5 |
| first compared word edge after | 22.5 |
| end of run | 153.5 (307 UI) |

The data lane sends PRBS7 from the RTL and the aggressor spiral is driven with
PRBS9 (x^9 + x^5 + 1) from the RTL. Words are read in the des8 order only, and
the bit in q0 of a word was sent 11 UI before the ck250_rx edge that loads it,
counted from the start of its ser8 slot. Offsets of less than one word either
side of that latency are searched. The divider's first word after clken
carries no data, and at ss the words of the second and third edges still
carried errors while the receivers settled after en.

## 2. Results

The figures of each corner are listed in the table below. The tt column is
`signoff sim signoff/<config>.toml lane --corner tt --samples 0` with the
lane command of the repository. The ss and ff columns are the same command
at ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| errors (of bits) | 0 of 256 | 0 of 256 | 0 of 256 |
| latency_offset_bits | 0 | -1 | 1 |
| setup_margin_ps | 152.1 | 75.7 | 170.2 |
| hold_margin_ps | 185.5 | 165.5 | 192.8 |
| energy_pj | 5.28 | 4.36 | 6.72 |
| code_data, code_clock | 0, 0 | 1, 1 | 0, 0 |
| rflop setup, hold (ps) | 37.4, 40.9 | 54.2, 56.8 | 35.3, 35.0 |
| model setup, hold margin (ps) | 196.8, 169.7 | 69.0, 56.6 | 213.8, 203.0 |
| model_error_pct | 29.4 | 8.9 | 25.6 |
| train_us | 33.1 | 33.1 | 33.1 |
| timing_margin_ui | 0.690 | 0.419 | 0.753 |

## 3. Cost

The CPU time of each step is given in the table below, from the command's
own figures (ngspice children) and from `/usr/bin/time -v` on the whole
command.

| Step | tt (CPU s) | ss (CPU s) | ff (CPU s) |
|---|---|---|---|
| rflop bench | 46.7 | 64.4 | 69.5 |
| model block runs | 103.9 | 121.1 | 109.8 |
| training (logic bench) | 38.8 | 43.1 | 28.5 |
| lane transient, 307 UI | 785.7 | 820.2 | 1141.4 |
| CPU s per simulated UI | 2.56 | 2.67 | 3.72 |
| whole command | 982 | 1057 | 1358 |

A lane run at tt takes 16.4 CPU-min, over the budget of 15 CPU-min. The
transient alone is 13.1 CPU-min, and 307 UI is close to the least that gives
254 compared bits after the receivers have settled.

## 4. Open

The setup margin at ss is 75.7 ps against the specification's 100 ps, on
the retiming flops with rflop's own ss window (54.2 ps setup). At ss the
bit in q0 was sent one UI earlier than at tt (latency offset -1), so the
forwarded ck sits early in the eye of the data it samples. The model's
agreement is 29.4 % at tt and 25.6 % at ff, against at most 20 %, because
the model gives 196.8 ps of setup margin at tt where the transistors give
152.1 ps (213.8 ps against 170.2 ps at ff). The lane was not run in
half-drive mode or on mismatch samples.

## 5. Earlier runs

Two scratch runs drove `transistor_lane` directly with a hand-built cell
netlist, before the lane command took its codes from the model. Their
figures are not sign-off figures, and they are kept for their cost and for
what they showed.

| Run | Circuits | Codes | UI | Lane CPU s | CPU s per UI |
|---|---|---|---|---|---|
| tt, SAR in the deck | clock path before the matched ckb | SAR, 0 and 0 | 364 | 1261 | 3.46 |
| tt, codes given | clock path before the matched ckb | 0 and 0 | 302 | 1012 | 3.35 |
| ss, codes given | matched ckb, shared divider | 0 and 0 | 299 | 717 | 2.40 |

The first run took each SAR read as a transient of its own. An operating
point that started from the end of the previous transient converged by
source stepping to a false solution (-56.7 V on the data driver's bridge and
21.8 A from the vtxd supply), so the SAR returned codes of 0 and the PRBS
transient started from that state. The lane now fails when a probe leaves
the supply range by more than 0.5 V or a supply current exceeds 0.2 A.

The ss run put the bit in q0 11.99 UI before its word edge, against 10.98 UI
at tt, so the forwarded ck took the neighbouring bit at ss. Its setup margin
was 50.3 ps on the ck flop from 25 ns on, and -9.6 ps on the ckb flop near
23 ns while the receivers still settled.
