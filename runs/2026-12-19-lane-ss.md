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
