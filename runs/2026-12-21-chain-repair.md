# Transmitter current and receiver chains tried on it

The transmitter's bridge current was found to follow temperature and process
by 3.7 times over the ten points of the receiver's budget. A driver that
holds it within 6.2 to 8.8 mA was built, and receiver chains were tried on
its pulse. Neither the driver nor the chain that followed its pulses at every
point on the pulse bench was kept (section 5). All runs below are ngspice 45 with one thread a run.
Probe decks were built from the benches' own bodies under each point's model
header; the bench runs name their command.

## 1. Bridge current step over the ten points

The step of the primary current after an isolated data edge and the
differential pulse at the sense nodes were read from a probe deck of the
driver, the coupler and the front end (schematic), with data edges 20 ns after
enable and 4 ns apart. The step is the change of the primary current, the
pulse is the rising edge's, and the lobe ratio is the opposite lobe over the
main one for the falling edge.

| Point | Step before (mA) | Pulse before (mV) | Step after (mA) | Pulse after (mV) | Lobe ratio after |
|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 5.82 | 57.4 | 7.91 | 80.9 | 0.43 |
| tt, 1.2 V, 27 C | 7.00 | 64.2 | 7.57 | 70.0 | 0.33 |
| tt, 1.2 V, 125 C | 8.64 | 69.7 | 6.93 | 55.8 | 0.20 |
| ss, 1.14 V, -40 C | 3.18 | 30.7 | 6.60 | 60.7 | 0.42 |
| ss, 1.14 V, 27 C | 4.45 | 38.6 | 6.63 | 54.7 | 0.31 |
| ss, 1.14 V, 125 C | 6.13 | 44.5 | 6.23 | 45.2 | 0.15 |
| ff, 1.26 V, -40 C | 8.34 | 93.4 | 8.82 | 99.7 | 0.46 |
| ff, 1.26 V, 27 C | 9.73 | 100.5 | 8.35 | 85.2 | 0.37 |
| ff, 1.26 V, 125 C | 11.65 | 105.5 | 7.50 | 66.9 | 0.26 |
| ff, 1.14 V, 125 C | 9.84 | 81.9 | 7.00 | 58.4 | 0.23 |

The driver after is that of attempt 14 (section 5): 8.7 kohm core resistor,
0.26 um mirrors, the second leg's own reference finger. It was not kept.

At 5 ns after enable, where the pulse bench starts its data, the old driver's
step at ss and -40 C was 1.84 mA, because the second leg's bias, passed from
vb through a transmission gate, settled over about 50 ns (vbb 0.39 V at 5 ns,
0.62 V at 90 ns against vb at 0.62 V). The second leg now has a reference
finger of its own.

## 2. Attempts

Each attempt was run on the pulse bench (175 bits after a SAR trim) with a
schematic front end at the points named. Errors are given at each point; a
dash is a point where q followed no pulse.

| Attempt | Chain and transmitter | Result |
|---|---|---|
| 1 | landed chain, old driver with its reference finger scaled 0.6 and 0.8 times (ff points only) | 0 errors at ff, ff 27 C, ff 125 C and ff 1.14 V 125 C at 0.6; 2 at ff 125 C at 0.8. The ff errors came from pulses over about 90 mV |
| 2 | landed chain, old driver scaled 1.6 and 2.2 times (ss -40 C and 27 C only) | -, 102 at 1.6; -, 59 at 2.2 |
| 3 | amplifier tail gate on vdd, old driver | 0 at tt, ss 125 C; 66 at ss 27 C; 1 to 17 at ff; - at ss -40 C |
| 4 | landed chain, driver core at Vgs/R (8.2 kohm) with the vbb pass gate kept | 0 at eight points; 170 at ss 27 C; - at ss -40 C |
| 5 | as 3 with the driver of 4 and 0.25 um restore NMOS (10 um, 7 um), latch input and replica at 0.25 um or not, wider restore, weaker latch keeper, stronger restore feedback gates (ss -40 C, ss 27 C) | 14 and 5 errors at best (tail on vdd, 0.25 um restore, landed latch); 28 to 140 for the others. The errors at ss 27 C were bits 138 to 141, after a long run, where the restore output held 200 mV towards the other state for 1.5 ns |
| 6 | 0.25 um restore with rppd of 3 to 10 kohm beside every restore gate, landed amplifier | - at ss -40 C and 27 C; too little gain for the latch's thresholds |
| 7 | as the best of 5 with a rppd of 5 or 16 kohm from the latch input g to vm | 13 and 3 errors at ss -40 C and 27 C with 16 kohm; at tt and ff 0 to 26 errors |
| 8 | as 7 with a 21 kohm rppd beside the first restore gate | 24 at ss -40 C (bits 9 to 43, while the old second leg settled), 0 at ss 27 C, 7 at ff 27 C |
| 9 | driver with the second leg's own reference finger at 7.1, 7.7 and 8.9 kohm core resistor, landed chain | ff lost 5 to 7 of its first bits at the two lower resistors; at 8.9 kohm eight points gave 0 and ss -40 C and 27 C no figure; at 9.6 kohm ss 125 C lost 4 |
| 10 | driver of 9 at 8.9 kohm with the chain of 8 | 0 at nine points, 3 at ss -40 C (bits 22 and 149) |
| 11 | as 10 with the latch's g-to-vm resistor at 10, 23 and 34 kohm and the restore resistor at 31 and 47 kohm | 23 and 34 kohm gave 0 at every point and at ss 125 C with bcs passives; 47 kohm beside the restore let 17 errors through at ff; 10 kohm lost 29 at ss -40 C |
| 12 | as 11 (34 kohm) with the driver's PMOS mirrors at 0.26 um and twice as wide, its core device at 4 um and a 9.5 kohm core resistor | 0 at every point and at ss 125 C with bcs passives, with the step at ss and 125 C 5.71 mA against 4.99 |
| 13 | as 12 with the kick capacitor at 9 and 11 fF, the restore resistor at 31 and 47 kohm, and the latch's PMOS keeper stack at 1.6 and 1.2 um (section 5) | 9 fF and 31 kohm gave 0 at every point; 11 fF lost 6 at ss -40 C, 47 kohm 4 at ff; the weaker keepers lost 7 to 21 at ss -40 C and tt |

Attempt 11 with 34 kohm from g to vm and 21 kohm beside the first restore
gate was kept, because its delay spread at ss and -40 C was 101 ps against
121 ps with 23 kohm. The model bench of the lane then found the clock
receiver at ss and 125 C too close to its threshold (27.4 mV against pulses
of 30.6 to 35.3 mV), and the driver's mirrors were found to carry 4.05 core
currents at ss and 5.1 at ff, because their 0.13 um PMOS ran at unequal
drain voltages. Attempt 12 mends that, and on the schematic chain it gave the
figures below.

| Point | Code | Errors of 175 | Delay (ps) | Rise - fall (ps) | Delay spread (ps) | Pulse (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 0 | 0 | 391.0 | 1.7 | 43.0 | 76.4 |
| tt, 1.2 V, 27 C | 0 | 0 | 398.9 | 4.8 | 36.6 | 66.2 |
| tt, 1.2 V, 125 C | 1 | 0 | 418.0 | 20.4 | 45.5 | 57.8 |
| ss, 1.14 V, -40 C | 3 | 0 | 549.7 | -9.2 | 85.6 | 54.9 |
| ss, 1.14 V, 27 C | 3 | 0 | 545.9 | -2.6 | 66.0 | 49.3 |
| ss, 1.14 V, 125 C | 3 | 0 | 558.6 | 13.8 | 53.9 | 37.9 |
| ff, 1.26 V, -40 C | 0 | 0 | 309.1 | 25.0 | 52.0 | 93.6 |
| ff, 1.26 V, 27 C | 0 | 0 | 314.3 | 24.5 | 55.6 | 80.8 |
| ff, 1.26 V, 125 C | 0 | 0 | 332.0 | 29.2 | 49.8 | 65.8 |
| ff, 1.14 V, 125 C | 1 | 0 | 381.6 | 32.5 | 60.0 | 60.3 |
| ss, 1.14 V, 125 C, bcs passives | 4 | 0 | 546.1 | 10.3 | 50.0 | 37.4 |

## 3. Pulse bench on the drawn front end, landed chain

`signoff sim signoff/myscoil.toml rx_pulse -j 4` with the driver of attempt
14 and the landed chain took 1.8 minutes and 6.1 CPU-min. Pulse is
the peak of sp - sn.

| Point | Code | Errors of 175 | Delay (ps) | Rise - fall (ps) | Delay spread (ps) | Pulse (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 0 | 0 | 439.9 | -18.7 | 60.6 | 90.6 |
| tt, 1.2 V, 27 C | 0 | 0 | 426.8 | -7.4 | 39.8 | 79.7 |
| tt, 1.2 V, 125 C | 0 | 0 | 429.4 | 6.4 | 28.7 | 64.0 |
| ss, 1.14 V, -40 C | 0 | no edge timed | | | | |
| ss, 1.14 V, 27 C | 0 | 147 | 726.3 | -232.8 | 397.6 | 55.6 |
| ss, 1.14 V, 125 C | 1 | 0 | 625.5 | 0.3 | 58.6 | 49.1 |
| ff, 1.26 V, -40 C | 0 | 0 | 315.7 | 9.7 | 31.7 | 111.8 |
| ff, 1.26 V, 27 C | 0 | 0 | 318.7 | 11.5 | 30.4 | 96.4 |
| ff, 1.26 V, 125 C | 0 | 0 | 332.3 | 18.8 | 34.1 | 77.4 |
| ff, 1.14 V, 125 C | 0 | 0 | 384.1 | 15.3 | 35.6 | 66.7 |

Against the old driver (run record 2026-12-21-receiver-chain, section 1), ff
at 27 C and 125 C lost 7 and 4 bits and now lose none. ss at -40 C and 27 C
still fail, with the chain's gain at 2 GHz 16 dB under tt there.

## 4. The new chain on the drawn front end

Attempt 11 (driver of attempt 9 at 8.9 kohm) was drawn, with the amplifier's
tail gate taken to vdd in the layout generator (DRC clean, LVS matched by
`signoff run signoff/rx_frontend.toml --only drc,lvs`). On that front end:

- `signoff sim signoff/myscoil.toml rx_pulse -j 4` gave 0 errors of 175 at
  every point (2.3 minutes, 7.6 CPU-min), with delay spreads of 30.7 to
  135.9 ps;
- `signoff sim signoff/myscoil.toml offset --corner ss -j 4` (30 samples, 1.9
  minutes, 6.6 CPU-min) gave a residual of 0.42 to 9.52 mV after trim (8.80 mV
  with the landed chain), a raw offset of 0.47 to 19.68 mV, falling flips of
  28.4 to 54.0 mV, and no rising flip on 3 samples;
- `signoff sim signoff/myscoil.toml lane -j 8` (8.1 minutes, 32.8 CPU-min)
  gave 0 errors at tt with 5.83 pJ a bit; at ss the link model's training did
  not complete and its clock receiver was found outside its pulses, so the
  lane had no codes; the half-drive paths decks at the samples stopped on a
  singular operating point (the secondary spiral has no DC path, now given
  1 Tohm at every node).

With the driver of attempt 12 the lane bench (7.4 minutes, 27.7 CPU-min)
gave 2 errors at ff with a crossing spread of 212.6 ps, and the ss lane again
had no training. The ff lane deck was run again with probes on the data
receiver: after a rising pulse the latch input held about -60 mV for 400 ps
(the pulse's opposite lobe and the coupling tail through the restore stage)
and the latch fell back, 2.3 ns late. The same deck with the kick capacitor at
9 fF and 11 fF read every edge with a delay spread of 51.6 and 43.5 ps.

At ss and 125 C the model's threshold was 32.8 to 34.8 mV (21.2 mV with the
landed chain). The paths decks at ss show why: with the chain at code 4 the
pulses sit on a baseline of about +12 mV at the sense nodes, rising pulses of
44.1 to 44.7 mV above zero missed and 52.5 to 53.4 mV flipped, and falling
pulses of 24.1 to 25.6 mV below zero flipped, so the threshold is about 36 mV
from the baseline each way against full pulses of about 50 mV. An operating
point at code 0 put the first restore stage's output at 0.735 V at ss and
125 C and 0.758 V at ss and -40 C against a trip near 0.55 V, and the restore
output at 0.27 V: the amplifier's pair at the sense loads' mirror ratio
carries a systematic current into the restore stage, which the trim takes out
only at the sense nodes. The pulse bench at ss showed the same margin: with
the driver's current 18 % lower the chain read every bit at ss, and at 28 %
lower it lost 6 at 125 C and 14 at -40 C.

## 5. What was kept

The new chain was taken back out of the schematic and the layout generator,
and the driver of attempt 12 was run with the landed chain on the lane bench
(`signoff sim signoff/myscoil.toml lane -j 8`, 13.7 minutes, 65.2 CPU-min,
the three corners and four samples): tt and ff read every bit, but ss kept
only 80.6 ps of setup margin (113.0 ps with the old driver) with the model
37.2 % off, because its step at ss and 125 C was 5.71 mA against 6.13 mA.
The driver's core resistor was then cut from 9.5 to 8.7 kohm (attempt 14),
which raises the step by 8 % at every point, and the ss lane (`signoff sim
signoff/myscoil.toml lane --corner ss --samples 0 -j 4`) gave 0 errors,
111.1 and 106.2 ps of setup and hold margin, a model error of 13.7 % and a
crossing spread of 156.8 ps; the tt and ff lanes gave 0 errors with 183.1 and
170.4 ps and 191.8 and 172.4 ps. The whole CI run at dcb65ee with that driver
then failed on offset_residual: 10.36 mV at ff sample 26 against 10 mV. The
driver's three new transistors change the mismatch draw of every later device
in the offset deck, so its 30 samples a corner are new ones, and on them one
ff sample's residual, trimmed at -40 C and held to 125 C, exceeds the limit,
as the 300-sample sweep had shown possible. The same run gave 0 errors of 256
in half drive at tt (the stretch row, 3 errors with the old driver), a model
error of 107.0 % in half drive, 156.8 ps of crossing spread at ss, and at ss
sample 1 a link model that found no sampling margin.

A driver with the old transistor list (Vgs/R core, 0.26 um mirrors, the
second leg's transmission gate widened to 8 um) gave a step of 5.92 mA at ss
and 125 C with an 8.7 kohm core resistor, and with 8.4 kohm the pulse bench
lost 7 bits at ff and at ff 27 C (schematic), in the first bits after release.
A beta multiplier with 0.26 um mirrors kept 10.7 mA at ff and 125 C. After the
whole run, a Vgs/R core with a 2.5 um unit device (flatter over temperature,
old transistor list, 8.5 kohm) gave 6.25 mA at ss and 125 C and 8.81 mA at ff
and -40 C, the same ratio of 0.71 (probe deck, schematic). The old
driver was kept. The driver of attempt 14 passed every lane and pulse point it
was run at, but failed the offset bench on the samples that its new
transistors draw; the drivers that keep the old transistor list either lost
the first bits at ff or gave under 6.13 mA at ss and 125 C, the old driver's
step there (8.34 mA at ff and -40 C).

The receiver decks of the link model and the lane deck give every node 1 Tohm
to ground; with the old driver the operating points of the half-drive paths
deck at ss sample 1 read the same to 1 uV with and without it.

## 6. Pair ratio of the new chain

After the whole run, the new chain of attempt 13 was run once more on the
schematic with its input pair halved (32 um, 3.2 times the sense loads) to
see whether the restore stage's operating point follows the pair ratio. At
code 0 the first restore stage's output moved to 0.504 V at ss and 125 C
(0.735 V with 64 um) but to 0.435 and 0.417 V at tt and ff (0.572 and 0.460 V
with 64 um), so the pair's systematic current changes sign between the
corners. The gain to g at 1 GHz fell to 20.3 dB at ff and 24.3 dB at tt, and
the pulse bench lost 0 to 62 bits at nine of the eleven points. A pair with
its tail on vdd needs the restore stage's trip to set its mirror node, which
was not tried.

## 7. Not run

The skew, trim and rx_clock benches were not run on the new chain outside the
clock receiver's ten points (every edge followed, duty error -48 to +1 ps),
and the crossed lanes (make lane-crossed) were not run again.
