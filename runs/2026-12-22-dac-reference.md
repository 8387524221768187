# Trim DAC on a reference of its own, with a half unit

The trim DAC took its units from the sense bias (vbp), so its step followed
the sense loads' overdrive and grew about 1.43 times from -40 to 125 C. The
DAC now has a half unit (c0) below its five binary units, 127 codes at the
same full scale, and its units mirror a Vgs/R reference on an rhigh resistor
(rx_dacref). Four references were tried on the schematic front end. The
fourth, whose Vgs device takes its current from the sense bias, was kept: its
mean step over codes -24 to 24 changes by 2.7, 5.2 and 2.4 % from -40 to
125 C at tt, ss and ff, against 41.7, 42.7 and 43.0 % with the units on the
sense bias. All runs are ngspice 45 with one thread a run, on the working
tree above commit 2e8ef91, with the front end from its schematic
(`--schematic`) and every other block from its schematic. The drawn front
end was not redrawn, so nothing here is from an extracted layout.

## 1. Sense loads and sense bias over temperature and process

The sense diode's current and gm were read from operating points of the
front end alone at code 0 (probe deck with the frontend_trim bench's
circuit under each corner's model header). The old DAC unit is a 28th of the
sense current, and the new one is half of rx_dacref's master current.

| Corner | Temperature (C) | Sense current (uA) | Load gm (mS) | Old unit / gm (mV) | New unit (uA) | New unit / gm (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V | -40 | 166.3 | 1.936 | 3.069 | 6.18 | 3.190 |
| tt, 1.2 V | 27 | 204.2 | 2.094 | 3.484 | 6.53 | 3.121 |
| tt, 1.2 V | 125 | 279.8 | 2.261 | 4.420 | 7.16 | 3.168 |
| ss, 1.14 V, wcs | -40 | 137.9 | 1.748 | 2.817 | 5.51 | 3.152 |
| ss, 1.14 V, wcs | 27 | 169.5 | 1.876 | 3.226 | 5.84 | 3.114 |
| ss, 1.14 V, wcs | 125 | 231.3 | 2.004 | 4.122 | 6.40 | 3.191 |
| ff, 1.26 V, bcs | -40 | 201.5 | 2.221 | 3.240 | 7.35 | 3.309 |
| ff, 1.26 V, bcs | 27 | 247.9 | 2.408 | 3.677 | 7.77 | 3.229 |
| ff, 1.26 V, bcs | 125 | 342.3 | 2.603 | 4.698 | 8.57 | 3.294 |

From -40 to 125 C the sense current rises 1.68 to 1.70 times at every corner
and the load's gm only 1.15 to 1.17 times, so a unit that is a share of the
sense current grows 1.44 to 1.46 times against the load's 1/gm. A unit that
rises with the load's gm, about 1.16 times, holds the step. The kept
reference's unit rises 1.16 to 1.17 times, and its unit/gm at code 0 moves by
-0.7, +1.3 and -0.5 %.

## 2. Attempts

Each reference was run with the trim bench of this change (section 4) at
tt, ss and ff, with a probe deck of the bench's own body for attempts 0 to 3
and through signoff for attempt 4 (`signoff sim signoff/myscoil.toml trim
--corner C --samples 0 --schematic`, and `--at temp=27` at ss and ff). The
steps are the mean step over codes -24 to 24 at each temperature, the range
and largest step are over all 127 codes at the corner's temperature.

| Attempt | Reference | Mean step at -40 / 27 / 125 C, tt (mV) | ss (mV) | ff (mV) | Change tt / ss / ff (%) | Range tt / ss / ff (mV) | Largest step tt / ss / ff (mV) |
|---|---|---|---|---|---|---|---|
| 0 | units on the sense bias vbp, as before | 1.243 / 1.404 / 1.761 | 1.137 / 1.294 / 1.622 | 1.320 / 1.491 / 1.887 | 41.7 / 42.7 / 43.0 | 76.78 / 89.28 / 72.06 | 1.596 / 1.879 / 1.525 |
| 1 | self-biased Vgs/R: xn1 3.75/1 um on a mirror unit, follower 4/0.5 um, rhigh 1 by 16 um, master of two units, kick start-up (weak pull-up, sense on a, kick on vbd) | 1.289 / 1.298 / 1.346 | 1.225 / 1.251 / 1.323 | 1.390 / 1.396 / 1.452 | 4.4 / 8.0 / 4.4 | 71.54 / 74.36 / 75.50 | 1.467 / 1.480 / 1.613 |
| 2 | as 1, start-up by a weak PMOS source (0.15/16 um) into a | 1.300 / 1.311 / 1.363 | 1.232 / 1.259 / 1.334 | 1.407 / 1.415 / 1.475 | 4.8 / 8.3 / 4.9 | 72.19 / 74.92 / 76.30 | 1.483 / 1.494 / 1.634 |
| 3 | as 1, start-up by a weak PMOS sink (0.15/8 um, gate on vss) on vbd | 1.294 / 1.303 / 1.353 | 1.225 / 1.252 / 1.325 | 1.407 / 1.411 / 1.466 | 4.5 / 8.1 / 4.2 | 71.81 / 74.45 / 76.34 | 1.473 / 1.482 / 1.635 |
| 4, kept | Vgs/R with xn1 7/1 um fed by one sense-bias unit, follower 4/0.5 um, rhigh 1 by 14 um, master of two units, no start-up of its own | 1.291 / 1.281 / 1.325 | 1.237 / 1.244 / 1.301 | 1.369 / 1.353 / 1.402 | 2.7 / 5.2 / 2.4 | 70.74 / 73.26 / 74.48 | 1.447 / 1.453 / 1.587 |

Attempt 0 is the landed DAC with its new half unit, run for comparison. The
offset bench was run on attempt 4 only (section 3), so no residual or raw
figure exists for attempts 0 to 3.

Attempt 1 was the first built. Its operating points in the receiver chain
were fragile: in a grid of fresh operating points at tt (-40, 27 and 125 C,
codes -63, -24, -10, 0, 10, 24 and 63) the one at -40 C and code -24 failed
in gmin stepping, source stepping and the pseudo-transient alike, and the
first trim bench, which stepped whole codes in one DC sweep, failed at -40 C.
The same grid failed once with the units on vbp (-40 C, code -10), once with
attempt 3 (-40 C, code -24) and once with attempt 4 (-40 C, code 24), so the
fault lies with the chain and the bench more than with the reference, and
the bench now sweeps in quarter codes (section 4). Attempt 2 had no failed
point in the grid, but its whole-code sweep at 27 C took 80 s against 11 s
and gave one point from the pseudo-transient, 2.3 mV off. An NMOS sink on
vbd (0.15/16 um, gate on vdd) raised the unit by 11 % and turned its unit/gm
from 1.02 to 0.95 times over temperature at tt, so it went no further.

Attempts 1 to 3 meet every trim row, but their step at ss changes by 8.0 to
8.3 % against the 10 % limit, and each needs a start-up whose zero-current
state the simulator must leave. Attempt 4 changes by 5.2 % at ss, has no
zero-current state of its own, and needs five devices.

## 3. Offset bench on the kept reference

`/usr/bin/time -v signoff sim signoff/myscoil.toml offset --corner C
--samples 30 --schematic -j 3`, one corner at a time, beside other runs on
the same machine. drift_mv is signed: the flip point at code 0 at 125 C less
that at -40 C.

| Figure | tt | ss | ff |
|---|---|---|---|
| residual, worst of 30 (mV, limit 10, aim 7) | 4.98 (sample 16) | 8.55 (sample 10) | 8.29 (sample 16) |
| residual, mean and sigma (mV) | 1.73, 0.94 | 3.21, 2.10 | 2.29, 1.58 |
| raw offset, worst of 30 (mV, stretch limit 45) | 20.01 (sample 9) | 21.81 (sample 9) | 17.06 (sample 9) |
| drift at code 0, range (mV) | -1.94 to 7.35 | -1.74 to 8.67 | -2.55 to 7.60 |
| drift at code 0, mean and sigma (mV) | 1.56, 2.19 | 2.84, 2.48 | 1.25, 2.43 |
| held code, range | -6 to 15 | -5 to 16 | -9 to 12 |
| step at the SAR's last two reads, mean (mV) | 1.37 | 1.38 | 1.47 |
| CPU time (s, user and system) | 302.1 | 338.8 | 323.6 |
| wall time (min:s) | 1:43 | 1:57 | 1:49 |

Every sample printed every trim figure and its drift. The worst residuals
follow the chain's own drift at a held code: ss sample 10 (code -1) reads
8.55 mV at -40 C after a drift of 7.17 mV, and sample 16 drifts by 7.35, 8.67
and 7.60 mV at tt, ss and ff. The DAC's part of the change of the held
correction is at most 5.2 % of it, under 1.2 mV for the worst raw offset.
The residual meets its 10 mV limit at every corner and misses the 7 mV aim
at ss and ff, by the chain's drift (design note 3.19). The rising and
falling flip rows are missed as before (worst 64.5 and 39.0 mV at tt), which
is the receiver chain's, not the DAC's.

## 4. Trim benches

The trim and frontend_trim benches sweep the code as a voltage in quarter
codes, with each bit held within 0.3 of every whole code and ramped between,
in two sweeps out from code 0. Whole-code steps in one sweep failed at -40 C,
where the Newton step from the neighbouring code did not converge and the
fallbacks started afresh, and one point taken from the pseudo-transient read
2.3 mV off. Bits computed with floor() of a node voltage at a whole code read
the code below at some codes, because the node sat 1e-9 under it, so every
floor now has a margin of 0.3 or 0.5. The benches' CPU times, from
`/usr/bin/time` around each signoff run, are given below.

| Bench | tt | ss | ff |
|---|---|---|---|
| trim (CPU-s) | 9.3 | 8.8 | 25.3 |
| frontend_trim (CPU-s) | 3.1 | 3.6 | 5.9 |
| frontend_trim range, largest and smallest step (mV) | 70.74, 1.447, 0.914 | 73.26, 1.453, 0.935 | 74.48, 1.587, 0.927 |

A copy of the trim deck whose bit 5 had eight units in place of sixteen was
rejected (smallest step -17.3 mV), with no range, step or temperature figure.

## 5. Offset makeup by device group

The kit's mismatch was switched on for one device group at a time (mm_ok=0
on every other device) in a probe deck of the offset bench's circuit, at tt
on 60 seeds. The flip point at code 0 was found at 27, -40 and 125 C by the
offset bench's own injection search. With no mismatch the flip point is
+2.35 mV at 27 C and moves by +1.24 mV from -40 to 125 C. The sigma of each
group's flip point, and of its change from -40 to 125 C, are given below.

| Group | Sigma at -40 C (mV) | at 27 C (mV) | at 125 C (mV) | Sigma of the change, -40 to 125 C (mV) |
|---|---|---|---|---|
| sense loads xnp, xnn | 6.30 | 6.22 | 5.94 | 0.59 |
| sense sources xpp, xpn | 0.62 | 0.62 | 0.72 | 0.30 |
| amplifier pair xn1, xn2 | 3.98 | 4.07 | 3.96 | 0.12 |
| amplifier mirror load xp1, xp2 | 1.87 | 2.58 | 3.81 | 2.14 |
| amplifier tail xn0 | 0.09 | 0.09 | 0.08 | 0.03 |
| restore stage, latch and replicas | 0.52 | 0.67 | 0.94 | 0.46 |
| every device | 7.46 | 7.62 | 7.78 | 2.15 |

The 60 seeds of the eight groups run (those above, and the mirror load with
the tail together) took about 1,370 CPU-s, three runs at a time.

## 6. Reference headroom and start-up

The operating point at ss, 1.14 V and -40 C (wcs passives) at code 0 and
code 63 gives the sums of design note 3.21. Start-up was run on the front end
alone at code 24, with the code bits following vdd, on a 10 ns and a 1 ms
ramp from 0 V, at tt, ss and ff at -40, 27 and 125 C. At every point vbd
ended within 0.01 mV of the operating point's. After the 10 ns ramp sp - sn
stayed within 2 % of its end value from 16 to 58 ns; on the 1 ms ramp it did
so once vdd passed 0.86 to 1.03 V and stayed there.

## 7. Not run

The extracted front end was not run, because the drawing does not carry the
new devices yet. The offset bench was not run at 300 samples, the pulse,
skew and lane benches were not run on this DAC, and no crossed corner was
run. Attempts 1 to 3 were not run on the offset bench.
