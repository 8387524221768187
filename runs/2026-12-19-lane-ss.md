# Lane at ss: errors and setup margin

Rows: prbs_corners (ss), margin_setup (ss). Figures from the schematic lane,
`signoff run signoff/myscoil.toml` (bench lane, corner ss: 1.14 V, 125 C).

## Attempt 1

Receiver as first closed at every corner on the pulse bench, no preamble
(comparison from 20 ns), 160 ns run, 25 ps step limit.

| Figure | tt | ss | ss sample 1 | ss sample 2 |
|---|---|---|---|---|
| errors (of 272) | 1 | 34 | 8 | 34 |
| setup_margin_ps | -9.1 | -49.0 | -25.9 | |
| hold_margin_ps | 187.5 | -10.3 | -40.0 | |

Every error lay in the first 40 ns. The latch's qb reached the retiming
flops 65 ps (tt) to 90 ps (ss) after q, because it was taken from the loaded
feedback node.

## Attempt 2

Latch outputs matched (both three stages from the same node), 80 ns
preamble, 220 ns run, 50 ps step limit.

| Figure | tt | ss | ss sample 1 | ss sample 2 |
|---|---|---|---|---|
| errors (of 272) | 0 | 6 | 0 | 0 |
| setup_margin_ps | 159.1 | -4.1 | 61.9 | 93.6 |
| hold_margin_ps | 191.0 | 180.4 | 148.0 | 146.8 |

The six errors at ss lie in the first two words after the preamble (84.7 ns
and 92.7 ns). At ss the forwarded clock's ckb rises on average 38 ps before
the middle of the ck period, which takes that much from the setup side of
the odd flop, and one ckb edge near 94 ns came 233 ps after ck.

## Next

A preamble of 120 ns at ss was started as a third attempt and stopped
unfinished, to keep the machine for the whole sign-off run. The open causes
are the latch input's settling time and the clock lane's duty error.

## Whole run in a fresh clone

The same configuration as attempt 2, run by `bash .ci/run` in a fresh clone,
gave the same tt and ss figures to the last digit, and at ff: 0 errors of 272
(nominal and both mismatch samples), setup margin 186.3 ps and hold margin
202.4 ps (nominal). The run ended SIGNOFF OPEN after 43 minutes.

## Attempt 3 (2026-12-20)

The clock path was rebuilt (ck from the clock latch's q and ckb from its qb
through identical stages, a half-width replica), the coupling capacitors went
to 3 pF at a 500 ohm sense load, the latch input is held at its running bias
through calibration, and the lane runs from calibration to data in one
transient with the codes that the logic found on the link model. Command:
`signoff sim signoff/<config>.toml lane --corner ss --samples 2`, schematic.

| Figure | ss | ss sample 1 |
|---|---|---|
| errors (of 256) | 0 | 0 |
| setup_margin_ps | 75.7 | 61.3 |
| hold_margin_ps | 165.5 | 156.9 |
| rflop setup, hold (ps) | 54.2, 56.8 | 49.7, 62.5 |

The margins of each flop over the run, from the same waveforms, are given
below for the nominal ss run (worst in each window, ps).

| Window (ns) | ck setup | ck hold | ckb setup | ckb hold |
|---|---|---|---|---|
| 20 to 30 | 193.6 | 201.7 | 122.3 | 185.3 |
| 30 to 60 | 89.2 | 192.9 | 131.7 | 173.5 |
| 60 to 100 | 75.7 | 195.6 | 116.7 | 165.5 |
| 100 to 160 | 93.1 | 197.5 | 124.2 | 173.7 |

The worst setup is on the ck flop in the steady part of the run, so it is no
longer the settling of the receivers. The ck edge sits about 60 ps before the
middle of its eye and the ckb edge about 25 ps before it. Two causes are
left: a common offset of about 40 ps, where the data's pattern-dependent
late transitions (64 ps of delay spread on the pulse bench at ss) are not
matched by the clock lane's regular pattern, and a difference of about 35 ps
between the even and odd eyes, from the duty of the clock lane or of the
last serialiser stage. Delaying both clock halves by about 40 ps at ss (two
inverters in clktree that replica does not copy) would leave both sides over
100 ps at ss and, scaled by the corner, at tt and ff on these figures, but it
was not simulated. The row stays open with 75.7 ps as its best figure.

