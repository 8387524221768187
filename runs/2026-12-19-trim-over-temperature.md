# Trim step over temperature at the typical process

Run: `signoff sim signoff/<config>.toml trim --corner tt --samples 0 --at temp=-40,27,125`
with the trim bench of the repository (schematic, tt models, 1.2 V).

| Temperature (C) | range_mv | step_mv |
|---|---|---|
| -40 | 65.27 | 2.750 |
| 27  | 72.75 | 3.088 |
| 125 | 85.88 | 3.810 |

The step grows by a factor of 1.39 from -40 C to 125 C, because the DAC
current develops its voltage across the sense loads' 1/gm, which rises as
mobility falls. A code found cold therefore corrects about 1.06 mV more per
step when hot: a receiver with 24 mV of raw offset, trimmed at -40 C with
code 9, is left with about 10 mV at 125 C. No bench holds a code across
temperature yet; the offset bench that will is on the pending list.
