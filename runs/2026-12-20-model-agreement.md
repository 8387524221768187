# Model against transistors on sampling margin

Row: model_agreement (lane.model_error_pct, at most 20 %), the model's
sampling margin against the transistor lane's on the worse side. The
transistor margins below are those of the lane command on the schematic with
the circuits of commit 0242730: tt and ss from lane runs of 2026-12-20
(`signoff sim <config> lane --corner C --samples 0 -j 1`), ff from the run
record 2026-12-20-lane-cal-to-data (same circuits). Model figures come from
the model command at the same corner, or from the block runs of that corner
replayed through `python -m myscoil.blocks` with the corner's header and
netlist.

| Corner | Transistor setup / hold (ps) |
|---|---|
| tt | 152.5 / 188.1 |
| ss | 75.7 / 165.5 |
| ff | 170.2 / 192.8 |

## 1. Attempt 1: latch delay law and launch skew

The model as landed gave 196.8 / 175.9 ps at tt, about 82 / 167 ps at ss and
213.8 / 198 ps at ff, so 29.4, 8.9 and 25.6 % (run record
2026-12-20-lane-cal-to-data).

The transistor lane at tt showed three things that the model left out,
read from its dq, dqb, ck and ckb waveforms against the send time of each bit:
- The data's transitions at the flops spread over 86 ps, where the model's
  spread over 46 ps.
- A transition one UI after the latch's last flip comes 15 to 25 ps sooner
  than one after a longer run (tt, both polarities), and the paths deck of the
  block runs shows the same.
- ckb sits 6.5 ps before ck plus 500 ps in the lane, where the model put it
  32 ps after, because it built both edges from the data chain's delay law
  (a 36 ps rise-fall difference) where the clock latch's own q showed 3.5 ps.

## 2. Attempt 2: launch through ser8, measured clock path, latch recovery

The model now takes the data's launch from a run of ser8 into the driver with
the lane's bench phases and words (driver input after its ck1g edge, by
polarity and by the flop that samples the bit), ck and ckb after the ck1g
edges of the bits they sample from the paths deck (with des8 and rx_div as
their input stages load ck and ckb), and a saving of delay after a recent flip
fitted with the delay law (one time constant for both polarities).

| Corner | Model setup / hold (ps) | model_error_pct |
|---|---|---|
| tt | 160.2 / 187.7 | 5.0 |
| ss | 19.8 / 167.4 (code 1) | 73.9 |
| ff | 192.5 / 197.8 | 13.1 |

The ss figure is from the lane command's own run at ss. At ss the paths deck
ran every receiver at code 0, where the chain's own offset (4.7 mV) makes its
falling pulses late by 50 to 120 ps, while the lane runs at the trained code
1. A paths deck at code 1, run by hand at ss, gave rising and falling delays
within 40 ps of each other: in run mode one code moves the two polarities'
delays further, and the other way, than the model's DC residual gave.

## 3. Attempt 3: the paths deck at the trained code

The paths decks now run every receiver at the code that the logic's SAR
settles on for the chain's own offset (the last code before the residual
changes sign), and the thresholds are referred to the residual there. Flips are
paired with the transitions that caused them in order, so that a flip that
comes after the next transition has started at ss is no longer taken for the
next one's.

| Corner | Code | Model setup / hold (ps) | model_error_pct |
|---|---|---|---|
| tt | 0 | 160.7 / 186.3 | 5.4 |
| ss | 1 | 67.4 / 163.1 | 11.0 |
| ff | 0 | 190.4 / 196.9 | 11.9 |

tt and ss are replays of the block runs at the corner; ff is a model command
run. The row is met at every corner by this model on these circuits. The
lane command prints model_error_pct in CI, against the lane run there.
