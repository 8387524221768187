# Receiver chain at ten points: baseline and four attempts

The pulse bench (rx_pulse, 175 bits through driver, coupler and chain after a
SAR trim) was run at the ten points of the architecture's section 4.1 on the
landed chain, and fifteen new chains were tried on the schematic with ngspice
probe decks built from the same bench body under each point's model header.
None of the new chains follows its pulses at every point, so the landed chain
is unchanged. The bench commit is 2d312ac.

## 1. Baseline on the extracted front end

`signoff sim signoff/myscoil.toml rx_pulse -j 4` with the bench added to the
configuration ran the rows receiver_temperature and receiver_fast_hot_low on
the drawn front end (7.4 CPU-min, 2.3 minutes). The results are given below.

| Point | Code | Errors of 175 | Delay (ps) | Rise - fall (ps) | Delay spread (ps) | Pulse (mV) | Chain (uA) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 0 | 0 | 469.6 | -24.8 | 79.1 | 66.1 | 1941 |
| tt, 1.2 V, 27 C | 0 | 0 | 431.8 | -7.0 | 39.5 | 73.6 | 2466 |
| tt, 1.2 V, 125 C | 0 | 0 | 417.9 | 3.7 | 32.1 | 79.4 | 3456 |
| ss, 1.14 V, -40 C | 0 | no edge timed | | | | | |
| ss, 1.14 V, 27 C | 0 | no edge timed | | | | | |
| ss, 1.14 V, 125 C | 1 | 0 | 626.7 | 0.9 | 58.1 | 48.8 | 2043 |
| ff, 1.26 V, -40 C | 0 | 0 | 317.7 | 9.9 | 30.5 | 105.2 | 3232 |
| ff, 1.26 V, 27 C | 0 | 7 | 313.7 | 11.1 | 34.5 | 112.9 | 3914 |
| ff, 1.26 V, 125 C | 0 | 4 | 317.4 | 16.9 | 52.6 | 118.6 | 5160 |
| ff, 1.14 V, 125 C, bcs passives | 0 | 0 | 366.6 | 18.7 | 186.0 | 92.7 | 4148 |

receiver_fast_hot_low is met on the drawn front end (4 errors on the
schematic in run record 2026-12-20-crossed-corners). receiver_temperature
misses at ss -40 C and 27 C, where neither figure exists, and at ff 27 C and
125 C.

ss at 125 C with bcs passives (`signoff sim benches/crossed.toml rx_pulse
--corner ss_fast_passives`, schematic front end) is given in section 6.

## 2. Operating points of the landed chain

The currents and gains below come from an operating point and an .ac run of
the schematic chain at code 0 with the latch in run mode, the coupler
replaced by a differential source through 10 ohm into the coupling
capacitors. rs is the restore output and g the latch's coupled input.

| Point | amplifier (uA a side) | restore 1 (uA) | restore 2 (uA) | latch input (uA) | gain to rs, 1 / 2 / 3 GHz (dB) | gain to g, 2 GHz (dB) |
|---|---|---|---|---|---|---|
| tt -40 C | 503 | 94 | 71 | 59 | 32.5 / 26.5 / 18.9 | 25.0 |
| tt 27 C | 677 | 133 | 99 | 81 | 31.4 / 27.3 / 20.9 | 25.8 |
| tt 125 C | 1005 | 204 | 149 | 120 | 28.4 / 26.2 / 21.6 | 24.7 |
| ss -40 C | 138 | 22 | 18 | 17 | 26.7 / 11.1 / 0.2 | 9.9 |
| ss 27 C | 252 | 41 | 33 | 30 | 29.3 / 17.8 / 7.9 | 16.6 |
| ss 125 C | 501 | 81 | 66 | 55 | 28.7 / 22.3 / 14.5 | 21.0 |
| ff -40 C | 917 | 262 | 166 | 138 | 29.3 / 27.9 / 24.7 | 26.2 |
| ff 27 C | 1139 | 324 | 205 | 170 | 27.9 / 26.8 / 24.3 | 25.1 |
| ff 125 C | 1550 | 418 | 270 | 218 | 25.4 / 24.5 / 22.7 | 22.8 |
| ff 1.14 V 125 C | 1237 | 266 | 189 | 150 | 26.5 / 25.2 / 22.1 | 23.5 |

Against tt, the amplifier runs at 0.20 times at ss -40 C and 2.29 times at
ff 125 C, and the latch input at 0.21 and 2.68 times, outside the 0.6 to 1.8
of the budget. The gain at 2 GHz falls by 16 dB from tt to ss -40 C.

The resistance of a restore feedback gate (1.5 um PMOS, 0.75 um NMOS, both
at 0.13 um) passing 0.6 V, from an operating point with 10 mV across it, and
the differential pulse at the sense nodes after an isolated data edge (at
least four bits to the next edge, ten edges a point, from the pulse bench
with the chain of attempt 6) are given below. The tail is the sense-node
voltage 1, 2 and 3 UI after the pulse's peak, as a share of the peak; it is
the coupling capacitors' 1.5 ns tail and the same for every chain tried.

| Point | feedback gate (kohm) | pulse peak (mV) | tail at 1 / 2 / 3 UI (%) |
|---|---|---|---|
| tt -40 C | 10.5 | 59.3 | -2.5 / -2.2 / -1.9 |
| tt 27 C | 7.0 | 66.0 | -3.1 / -2.6 / -2.3 |
| tt 125 C | 4.6 | 71.3 | -4.0 / -3.4 / -2.9 |
| ss -40 C | 46.5 | 35.1 | -2.4 / -2.0 / -1.8 |
| ss 27 C | 21.7 | 40.9 | -2.4 / -2.0 / -1.7 |
| ss 125 C | 10.3 | 45.1 | -3.6 / -3.1 / -2.7 |
| ff -40 C | 3.8 | 96.9 | -2.7 / -2.2 / -1.8 |
| ff 27 C | 3.1 | 103.3 | -3.2 / -2.6 / -2.2 |
| ff 125 C | 2.6 | 108.4 | -4.0 / -3.2 / -2.7 |
| ff 1.14 V 125 C | 3.4 | 84.2 | -4.4 / -3.5 / -3.0 |

The gate's resistance rises 6.6 times from tt to ss -40 C, against the
budget's two. The latch's pulse thresholds were not measured at the ten
points; run record 2026-12-20-slow-cold-receiver has them at five.

## 3. Node voltages at ss, 1.14 V, -40 C

The node voltages of the landed chain at code 0 are given below; they are
the measured side of the headroom sums in the design notes (section 3.16).

| Node | Voltage (V) |
|---|---|
| sense nodes sp, sn | 0.644 |
| amplifier mirror node a | 0.556 |
| amplifier tail | 0.089 |
| amplifier output, restore input | 0.563 |
| restore stage 1 output | 0.650 |
| restore stage 2 input | 0.583 |
| restore output rs | 0.453 |
| latch trip replica vm | 0.574 |

## 4. Attempts

Every attempt was run on the pulse bench at the ten points (about 1 CPU-min
a point, eight at a time). Widths are total widths at 0.13 um unless a length
is given. The results are listed below, each with the cause found.

| Attempt | Chain | Result | Cause |
|---|---|---|---|
| 1 | Amplifier pair 20 um as a 2:1 mirror of the sense diodes with a 64 um tail switch and 24 um PMOS mirror load; restore inverters 16 um PMOS and 8 um NMOS at 0.25 um, first feedback gate beside 1.9 kohm rppd, second stage with 6 kohm rppd and 100 fF in series and 3 kohm rppd feedback; latch input a 4 um NMOS pair on a rppd-biased 1 um diode with a PMOS mirror load, 15 fF kick and 160 kohm rhigh from the kick node against 15 kohm to the reference | q follows no pulse at tt, ss -40 C, ss and ff 125 C | gain from the sense nodes to g only 11 to 13.5 dB at 1 to 2 GHz at tt; the pair's output rises only by its mirror's 80 uA into about 25 fF, too slow for a 100 ps pulse |
| 2 | Amplifier pair 30 um (3:1) with a 36 um load, first feedback 2.9 kohm; latch input split into an NMOS and a PMOS gate, each coupled through 75 fF and held by 15 kohm rhigh at its own reference diode, off by source switches while released, 2 fF kick, resistive hysteresis from the output | q follows at no point (155, 131 and 150 errors where it moved at all) | the PMOS source switch dropped 50 mV and the two mirror ratios differed (5 and 4), so one state always won; the input devices in strong inversion gave too little current change for the kick to complete |
| 3 | As 2 with switch replicas in series with both reference diodes, ratio 10 on both sides, no resistive hysteresis, a weak keeper (0.3 um at 0.4 um and 0.8 um) opened while released | 72 to 211 errors at every point (91 at tt), fall delay 220 ps longer than rise at tt | the gates' overlap capacitance feeds the output swing back against the kick |
| 4 | As 3 with the amplifier pair at 40 um (4:1), first feedback 3.9 kohm, input ratio 5 | 94 to 157 errors at every point; at tt 135 errors with a mean delay of 132 ps and a spread of 61 ps | the latch decides within one lobe of the pulse and flips back on the opposite lobe that follows the main one by 50 to 80 ps (section 5) |
| 4b | As 4 with 25 fF and then 55 fF of MIM at the restore output | no fewer errors | the opposite lobe is in the received pulse itself, not made by the restore |

Six more chains followed the finding of section 5, each on the pulse bench at
the ten points. Errors of 175 at each point are listed below in the order tt
-40 C, tt, tt 125 C, ss -40 C, ss 27 C, ss, ff, ff 27 C, ff 125 C and ff 1.14 V
125 C; a dash is a point where q followed no pulse.

| Attempt | Change against the one before | Errors of 175 |
|---|---|---|
| 5 | 55 fF across the first restore stage's feedback, a pole near 1 GHz that merges the two lobes | 29, 51, 86, -, -, 32, 133, 135, 135, 117 |
| 6 | second restore stage with 60 fF across its feedback, so that its gain above the pole is a capacitor ratio | 16 to 50 at tt, - or 149 at ss, 23 to 116 at ff |
| 7 | amplifier pair back to 3:1, the first stage's feedback 3.3 kohm with 49 fF, the second stage with its shelf's pole at 3 ns (rhigh 50 kohm with 60 fF, 330 kohm with 90 fF in series) | 14, 29, 55, 163, 93, 19, 113, 133, 128, 112 |
| 8 | latch keeper from the reference: a 1.2 um NMOS on vn and a 2.4 um PMOS on vp, switched by the kick node, with a 9 fF kick | 97, 13, 9, -, -, 163, 0, 0, 8, 0 |
| 9 | 3.3 kohm in the first stage's feedback in series with 6.6 kohm parallel to 380 fF, which cancels about two thirds of the coupling capacitors' 1.5 ns tail | 80, 14, 8, -, -, 166, 0, 0, 3, 0 |
| 10 | second stage as a limiter with a gain of 5 above its pole, 9 fF and then 14 fF kick | 26, 55, 71, 143, 75, 10, 135, 135, 135, 127 with 9 fF; 12, 15, 14, -, 134, 61, 115, 132, 117, 59 with 14 fF |

| 11 | attempt 9 with restore inverters 1.5 times wider (24 um PMOS, 12 um NMOS), 9 fF and then 7 fF kick | 73, 9, 3, -, -, -, 0, 0, 12, 5 with 9 fF; 9, 0, 0, -, 158, 95, 0, 4, 8, 0 with 7 fF |
| 12 | attempt 11 with the latch input at ratio 10 (8 um NMOS, 16 um PMOS) or 7.5, keeper at ratio 1.5 or 2.5 | 9 to 48 at tt, - or 112 to 172 at ss, 0 to 64 at ff; falling delay 50 to 170 ps longer than rising |

| 13 | attempt 11 with the cancellation's pole at 9 ns (3.3 kohm with 28 kohm parallel to 270 fF), kick node inverter 6 um / 3 um | 9, 5, 0, -, 141, 65, 0, 1, 4, 5 |
| 14 | attempt 13 with the first stage's pole near 1.5 GHz (20 fF), 7 fF and then 9 fF kick | 1, 5, 0, 172, 103, 19, 0, 13, 19, 6 with 7 fF; 9, 1, 0, -, 146, 70, 0, 0, 8, 0 with 9 fF |
| 15 | the chain of attempt 14 with the landed latch, its NMOS at 0.25 um and its devices once and twice as wide, the second stage's gain above its pole 2.4 and 1.7 | q follows its pulses at tt -40 C (0 and 50 errors), tt (15), ss 125 C (69) and ff -40 C (87) and nowhere else; the landed latch's thresholds want the landed chain's larger swing |

Attempts 8, 9 and 11 follow every pulse at ff and at ff 1.14 V 125 C, but at ss
the latch input's pulse (about 70 mV at 125 C) is too small against a 45 mV
kick, and no variant held both ends. In attempt 11 with the 7 fF kick the
ss latch input swings by about 80 mV, and the latch's output node then takes
500 ps to cross, because the input stage's current over the keeper's is small
at 125 C on slow devices; a wider input stage made the falling delay longer
at every point. In attempt 13 the kick node's inverter was found to take
about 300 ps at ss to follow the output node (a 1 um NMOS driving about 30 fF),
and a 3 um one cut the ss errors from 85 to 65. The rest at ss is
intersymbol interference: a one-bit pulse's lobe at the latch input lasts
about 400 ps, so the next pulse reaches only 57 mV from where the first one
left it. A pole at 1.5 GHz in attempt 14 brought ss at 125 C to 19 errors
and let 13 to 19 through at ff. The pulse at ss has no opposite lobe and the
pulse at ff has one of 0.44, because the driver's current edge is faster at
ff, so a transmit edge whose rate does not follow the process, or a hysteresis
that follows the pulse's height, would let one chain serve both ends; neither
was tried on the receiver. One transmit change was tried with the chain of
attempt 14 (7 fF kick): a rppd of 0.2, 0.6 or 1.1 kohm in series with each
top gate of the bridge, with the top gate drivers at 2.4 or 6 um. It moved
the pulse heights by under a quarter and the errors by a few bits at every
point (ss at 125 C 19 to 21, ff at 125 C 17 to 18), so the current edge is not
set by the top gate's RC alone. The reason is arithmetic on the pulse. A
lobe's tail after the coupling capacitors is about a quarter of the lobe at
the latch input once the chain low-passes the pulse, and the pulse at ff is
about 3.4 times the pulse at ss. A fixed hysteresis must exceed the ff tail and
stay under the ss lobe with margin, which needs the tail under about 13 % of
its lobe or a chain whose gain falls from ss to ff.

Attempts 3 and 4 meet the budget's bias line: the amplifier runs at 0.64
times its tt current at ss -40 C and 1.68 times at ff 125 C, and the latch
input at 0.69 and 1.56 times. Their gain from the sense nodes to the latch
input at 2 GHz lies between 14.5 dB (ss -40 C) and 21.5 dB (ff -40 C), within
7 dB over the ten points against 16 dB for the landed chain.

## 5. The received pulse

The differential pulse at the sense nodes after a rising data edge, from the
attempt-4 runs, is given below (the front end is the same in every attempt).

| Point | Main lobe (mV) | Opposite lobe (mV) | Delay after the main peak (ps) | Ratio |
|---|---|---|---|---|
| tt 27 C | 36.2 | -16.2 | about 100 | 0.45 |
| ss -40 C | 32.9 | -8.6 | 50 | 0.26 |
| ss 125 C | 51.4 | none below zero | 70 | 0.00 |
| ff -40 C | 90.9 | -39.6 | 70 | 0.44 |
| ff 1.14 V 125 C | 84.5 | -12.5 | 80 | 0.15 |

The opposite lobe at ff (-39.6 mV) is as large as the whole main lobe at ss
(51.4 mV), so no threshold fixed in volts separates the two lobes at every
point. The landed latch decides in about 400 ps, which integrates both lobes,
and its thresholds (+259/-209 mV at tt) were tuned against their net height.
A latch fast enough to decide within one lobe must either see a chain whose
bandwidth merges the two lobes before it, or hold a larger hysteresis for the
first 100 ps after each flip than later in the bit. Neither was tried here.

## 6. ss at 125 C with bcs passives

The schematic chain at ss, 1.14 V, 125 C with bcs passives gave the figures
below.

| Point | Code | Errors of 175 | Delay (ps) | Rise - fall (ps) | Delay spread (ps) | Pulse (mV) | Chain (uA) |
|---|---|---|---|---|---|---|---|
| ss, 1.14 V, 125 C, bcs passives (schematic) | 1 | 0 | 588.8 | -3.2 | 69.9 | 49.4 | 2264 |

The run took about 1 CPU-min.

## 7. Not run

rx_clock, skew, trim, offset and the lane were not run on any attempt,
because no attempt passed the pulse bench. The crossed lanes (make
lane-crossed) were not run again, because the chain is unchanged since run
record 2026-12-21-lane-crossed.
