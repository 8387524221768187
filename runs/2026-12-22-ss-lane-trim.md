# Nominal ss lane against its trim code, half-step DAC

The nominal ss lane lost setup margin when the trim DAC got its half unit.
This record gives the lane run that showed it and the runs that found the
cause. Every run is on transistors, with the extracted front end of the
drawing with rx_dacref and every other block from its schematic, at ss
(1.14 V, 125 C, wcs passives), outside the whole CI run.

## 1. The lane at the SAR's codes

Run: `signoff sim signoff/myscoil.toml lane --corner ss --samples 0 --out
build/work/lead/lane_ss` at commit f278fea, alone on one core.

| Figure | 5-bit DAC (whole CI run at cb7ed41) | half-step DAC |
|---|---|---|
| codes found by the logic on the model (data, clock) | 1, 1 | 3, 3 |
| residual left at the amplifier input (mV) | about 1.5 | 0.166 |
| errors of 256 | 0 | 0 |
| setup, hold margin (ps) | 113.0, 105.2 | 91.0, 105.0 |
| crossing spread (ps) | 155.0 | 173.4 |
| model's setup, hold margin (ps) | | 113.4, 104.8 |
| model against transistors (%) | 14.2 | 24.7 |
| energy a bit (pJ) | 4.36 | 4.38 |
| training time on the model (us) | 33.09 | 33.09 |

The model bench at ss (`signoff sim ... model --corner ss`, same commit)
printed "training failed its checks: data_i equals data_o on every valid
lane" and counted 192 errors in its 100,000-bit run, with train_us 33.09 and
timing_margin_ui 0.314.

## 2. Codes forced on a copy of the lane deck

The deck of section 1 was copied and run again by a script outside the
repository with the code sources changed, and its table read by
myscoil.lane.lane_figures with the rflop window of the same run (53.07 ps
setup, 54.26 ps hold). Each run took 260 to 276 CPU-s at the lane's 20 ps
step limit and trtol 14, and 728 to 740 CPU-s at 5 ps and trtol 7.

| Data code, clock code | Step limit | Setup (ps) | Hold (ps) | Spread (ps) | Errors |
|---|---|---|---|---|---|
| 0, 0 | 20 ps | 102.0 | 133.1 | 140.0 | 5 |
| 0, 2 | 20 ps | 81.1 | 148.9 | 129.3 | 5 |
| 1, 1 | 20 ps | 106.3 | 117.2 | 134.7 | 0 |
| 1, 2 | 20 ps | 91.0 | 126.3 | 135.4 | 0 |
| 2, 2 | 20 ps | 123.8 | 110.3 | 145.3 | 0 |
| 2, 3 | 20 ps | 117.1 | 110.4 | 145.4 | 0 |
| 3, 2 | 20 ps | 96.1 | 106.5 | 171.4 | 0 |
| 3, 3 | 20 ps | 91.0 | 105.0 | 173.4 | 0 |
| 2, 2 | 5 ps | 126.0 | 108.8 | 143.7 | 0 |
| 3, 3 | 5 ps | 91.3 | 105.1 | 173.1 | 0 |

Code 2 of the new DAC carries the same current as code 1 of the 5-bit DAC
(one unit), and gives 123.8 and 110.3 ps against that DAC's 113.0 and
105.2 ps, so the new front end at the same current is not worse.

## 3. The residual alone

At codes 2 and 2, an ideal DC current source (in the copy only) from the
data front end's supply into its sp node stood in for the half unit that
code 3 adds (about 3.2 uA at ss and 125 C).

| Current into sp | Setup (ps) | Hold (ps) | Spread (ps) |
|---|---|---|---|
| none (code 2) | 123.8 | 110.3 | 145.3 |
| 1.6 uA | 114.1 | 106.8 | 156.8 |
| 3.2 uA | 94.7 | 106.5 | 175.6 |
| none, code 3 | 96.1 | 106.5 | 171.4 |

The injected current reproduces code 3, so the loss follows the DC residual
at the amplifier input, not the half unit's devices, and a 5 ps step gives
the same margins, so it is not the simulator's step either.

## 4. Outcome

margin_setup (91.0 ps at ss) and model_agreement (24.7 % at ss), met with
the 5-bit DAC, stand in signoff/pending with these figures. The chain's
run-mode timing moves by about 25 ps a half step of residual at ss, which is
the receiver's lack of overdrive margin (design review R23, R29), and the
receiver chain's repair takes it (design note 3.23). No change to the chain
was tried here.
