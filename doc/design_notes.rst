=====================
Myscoil design notes
=====================

Each note records a design failure met while building the slice: what was
seen, its cause, and the fix. Figures are from schematic simulation unless a
note says otherwise.

1. Transmitter
==============

1.1 Bridge current short by a third
-----------------------------------

The first bridge had a PMOS tail and PMOS steering devices with the output
near ground, and delivered 2.4 mA instead of 3.5 mA. With their sources near
ground the PMOS switches had little gate drive, and the tail node rose to
about 1 V, which put the tail into triode. The tail moved to an NMOS current
source at the bottom of the bridge, with PMOS switches straight to vdd.

1.2 Primary ringing
-------------------

The 2.3 nH primary rang with about 12 % overshoot on the coupler model (50 %
on a plain inductor), at about 11 GHz with 90 fF of node capacitance. The low
node of the bridge sees only the tail and a diode that is off, so nothing
damped it. A 150 ohm kit resistor across p and n was added, which gives a
55 ps edge with under 3 % overshoot at tt.

1.3 Edge measured from the overshoot
------------------------------------

The driver bench first took its 10 % and 90 % levels from the minimum and
maximum of the current, which include the overshoot, and printed a negative
edge time. The bench now takes settled levels in windows placed from the
current's zero crossing, so that they follow the path delay at each corner.

1.4 Damping resistor in place of the diode loads
------------------------------------------------

The 150 ohm resistor of note 1.2 set the driver's output impedance, where
the design calls for diode-connected devices. It was replaced by a pair of
diode-connected NMOS from p and n to a node sunk by 1.2 mA, which gives about
300 ohm across p and n at 1 GHz (tt) and damps the primary without the
resistor.

1.5 Tail charge dumped into the primary
---------------------------------------

The first diode-damped bridge overshot by 36 % of the swing at tt and 62 %
at ff. This was not ringing. When the shared top and steering gates crossed
at mid-supply, both steering devices were nearly off, the tail node fell to
50 mV, and its charge went into the primary. The top and steering gates now
have their own drivers, and the steering drivers pull up hard and fall
slowly, so that both steering devices conduct through the crossover.

1.6 Start-up that never let go
------------------------------

The first beta-multiplier start-up sensed the core node at about 0.42 V, so
at ff it never fully released and kept injecting about 5 uA into the
reference. It now senses the bias line, which leaks nothing once the
reference has started.

1.7 Bridge current over corners
-------------------------------

The first reference followed the supply and the resistor corner, so the
swing moved -27 % at ss and +36 % at ff. A beta-multiplier on a kit rppd
resistor, a wider enable header and tails of 0.3 um length bring this to
-13 % and +19 %. The output mirror is still near triode at ss, which is what
is left of the spread.

1.8 Resistor rating warnings
----------------------------

Lane runs printed OSDI warnings that the voltage on the driver's damping
resistor exceeded its rating. The kit's rppd leaves vmax at its default, so
the warning flagged a diverging Newton step during the operating point, not
a real overvoltage. The warning went away with the resistor (note 1.4).

2. Channel
==========

2.1 Filament coupling above the specification's coefficient
-----------------------------------------------------------

The Neumann filament model of two 5-turn spirals gives k = 0.42 at 20 um,
where the specification and the field-solver curve of "AC Coupled
Interconnect for Dense 3-D ICs" (Section IV-D, Fig. 7) give 0.25. Filaments
carry no current spread across the trace width and see no substrate, so they
overstate coupling. The stacked pair keeps 0.25, which gives the weaker
signal. The aggressor coefficients keep their filament values, so that
crosstalk is not understated.

2.2 Bad netlists passed silently
--------------------------------

ngspice exits 0 on some bad netlists (an ignored element line, or a value
such as 2.3q read as a model name), so the coupler command could print
figures from a broken deck. It now checks the log for errors and the output
table for shape and finite values, and deletes old output before each run.

3. Receiver
===========

3.1 Too much DC gain before the latch
-------------------------------------

The first chain had 70 to 140 V/V of DC gain from the amplifier input to the
latch input, so a residual offset of a few millivolts held the latch in one
state between pulses. A gate pair with a capacitor in parallel now couples
the two restore inverters. It keeps the DC gain near 10 V/V and passes the
pulse at a higher gain.

3.2 Starved amplifier tail
--------------------------

The self-biased tail sat near 80 mV with 48 uA a side, which left the pair
too slow for a 60 ps pulse. The pair was widened and the tail made 48 um
wide, for 140 uA a side.

3.3 Systematic offset at code zero
----------------------------------

The amplifier's output and its mirror node sat at different voltages, so the
latch input was 0.3 V off centre at code zero. Widening the mirror PMOS
centres it at tt.

3.4 Latch that fell back
------------------------

The latch began to flip on a pulse and then fell back. The forward inverter
and input stage were strengthened to three times the feedback inverter.

3.5 Latch that never flipped at ss
----------------------------------

At ss the restore stage gave about 190 mV of pulse at the latch, which
needs about twice its static threshold to flip on a 100 ps pulse, and the
residual after trim (up to one step times a DC gain of 10 to 25) sat inside
the same hysteresis window. The latch input is now AC-coupled through
150 fF onto a node held at a replica of the input inverter's trip point by a
long transmission gate. While rel is high a bypass gate makes the path
DC-coupled again, so the SAR still reads the offset of the whole chain. The
amplifier was also scaled up four times, which gave more signal at ss than
larger restore inverters did.

3.6 Rebound at ff
-----------------

At ff the restore output swung back by about 0.45 of its peak after each
pulse and the latch followed the rebound. Two causes were found. The phase-lead
network between the restore inverters differentiated the pulse, so the
second restore stage became a gain-of-2 stage with a 30 fF capacitor that
cancels the first stage's pole. The input coupling capacitors left an
opposite tail of the pulse area over 250 ohm times C, which the DC gain
amplified to 80 to 100 mV, so they grew from 3 pF to 9 pF a side.

3.7 Low state lost after runs of ones
-------------------------------------

Falling pulses and their tails are the larger ones, so the latch flipped back
high in the bits after long runs of ones. The PMOS feedback stack is now about
4.5 times the NMOS stack, and a 5 fF capacitor kicks the latch input towards
the new state after each flip. The NMOS stack is then set so that rising and
falling delays agree within 10 ps at every corner.

3.8 Late complement output
--------------------------

The lane's first eye at the retiming flops had its setup side closed by
about 65 ps at tt and 90 ps at ss more than the data alone explained. The
latch's qb was taken from the loaded feedback node, one stage after q, so the
flop's db input switched late. Both outputs now start at the same latch node
and reach the replicas three stages later, q through three inverters and qb
through an always-on pass gate and two inverters. In the lane at tt, qb's
transitions at the flops had come about 65 ps after q's. A copy of the pulse
bench that also records qb, run at tt with the new stage, shows qb about
14 ps ahead of q at the latch and at the replica outputs.

3.9 Retiming flop aperture after the clock
------------------------------------------

The first sense-amplifier flop had -23 ps of setup and 94 ps of hold at tt,
because the sense amplifier decides 50 to 80 ps after its clock crosses
mid-supply. Two inverters now delay d and db inside the cell, with a stronger
sense amplifier, which centres the aperture on the clock pin (38 ps setup and
37 ps hold at tt, 57 and 49 ps at ss).

3.10 Clock tree rise and fall
-----------------------------

The first clock tree fell 15 ps slower than it rose, and the replica ran
about 3.5 ps fast. The enable NAND's PMOS devices went from 3 um to 4 um and a
gate load was added at the replica output, which brings the tree's rise and
fall within 3 ps and the replica within 1 ps of the tree at every corner. A
later change of the tree's edges raised rflop setup at ss to 61.7 ps on a
falling d, and a larger first data inverter in rflop brought it back to
57.4 ps.

3.11 Coupling capacitors cut to fit the strip
---------------------------------------------

The 9 pF coupling capacitors (77.5 um square) did not fit the 45 um by 145 um
strip beside the spiral. At 3 pF with the 250 ohm sense loads the tail time
constant fell to 0.75 ns, and a pulse-bench run at tt showed the restore
output undershooting by about 130 mV after a 400 mV pulse, so the latch lost
its high state one bit after a rising pulse. The sense loads now run at
500 ohm (10 um at 190 uA, the same current density), which keeps the time
constant at 1.5 ns, and the DAC unit was halved in the bias mirror so that
the trim step is unchanged. With the latch's kick capacitor at 15 fF the latch
stopped flipping down at ss (48 errors in 175 bits), and at 5 fF it lost the
high state at ff on a rising pulse's opposite lobe. 6.6 fF gives 0 errors of
175 bits at tt, ss and ff on the pulse bench.

3.12 Slow settling after release
--------------------------------

While rel was high, the bypass gate held the latch input at the restore
output. The trim leaves that up to about 90 mV from the latch trip (one step
times a chain gain near 30), and after release the input returned to vm
through the long gate over tens of ns, which was the 50 ns settling seen in
the lane at ss. The input is now held at vm in both states. While rel is high
a tri-state calibration inverter drives the latch node from the restore
output, so the SAR still reads the DC offset of the whole chain, and vm got
100 fF because the pulse at the input pulled it. On the pulse and clock-pattern
benches at ss the old chain settled in 29 ns and 25 ns, the new one in 18 ns
and 19 ns.

3.13 Clock receiver duty
------------------------

On the 1 GHz pattern at ss (clock-pattern bench), q of the old chain was high
for 476 ps and qb led q by 16 to 18 ps, so ck to ckb was 42 ps short. The qb
pass gate was narrowed, which puts q and qb within 4.5 ps, and vm was moved a
little below the input inverter's trip, which shortens the falling delay. The
q duty error is now -6.5, +2.0 and -11.8 ps at tt, ss and ff, of which the
driver input contributes -13.4, -25.7 and -12.1 ps. At ss the receiver itself
adds +27.7 ps, which the transmit path happens to cancel.

3.14 Trim step over temperature
-------------------------------

The DAC step grows about 1.4 times from -40 C to 125 C, because the DAC
current develops its voltage across the loads' 1/gm. An rsil part in the bias
resistor lowers the DAC unit when hot and cut that growth to 1.24 at tt (1.17
with rsil alone), but it also moved the sense bias with temperature and cost
7 errors at ff on the pulse bench (6 at ss with rsil alone). rppd alone was
kept. The step is 2.80, 3.16 and 3.99 mV at -40, 27 and 125 C at tt.

3.15 Receiver chain starved at slow-cold
---------------------------------------

At ss, 1.14 V and -40 C, and at ss and 27 C, neither receiver follows its
pulses. Every analog stage of the chain is biased by the supply against two
thresholds (the amplifier's self-biased tail, the restore inverters held at
their trip, the latch input at vm), and at slow-cold Vtn + \|Vtp\| comes within
about 0.1 V of the supply, so the bias currents fall 5 to 6 times from tt. The
restore's always-on transmission gates rise from 9.9 to 108 kohm, the gain
from the sense nodes to the latch node falls from 19.0 to -1.2 dB at 3 GHz,
and the latch's hysteresis grows (a 400 ps pulse must reach +375/-369 mV at
its input against +259/-209 mV at tt). The transmitter's vbb, passed from vb
by an always-on gate, also needs tens of ns to settle there. Minimum-length
NMOS is the slowest device near threshold at this corner, and 0.25 um NMOS
narrows its corner spread from 12 to 4 times. A restore with 0.25 um NMOS and
resistor-paralleled gates held its 2 GHz gain within 12.5 to 16.7 dB over the
corners, but no latch tried passed slow-cold without letting the tails
through at tt or at fast-hot low supply. The variants and their results are
in run record 2026-12-20-slow-cold-receiver, and the transmitter's part in
section 3.18.

3.16 Headroom of the chain at slow-cold
---------------------------------------

The sums below are for ss, 1.14 V and -40 C, with the node voltages of the
landed chain at code 0 from run record 2026-12-21-receiver-chain (section 3).
The clock lane carries the same subcircuits, so its sums are the same.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Stage
     - Sum against 1.14 V
     - Current (tt)
   * - sense
     - diode Vgs 0.644 V, bias source Vsd 0.496 V (about 0.1 V needed)
     - 138 uA a side (204)
   * - amplifier
     - tail 0.089 V, pair Vds 0.474 V, load Vsd 0.577 V; the pair's Vgs is
       0.555 V, near its threshold
     - 138 uA a side (677)
   * - restore stage 1
     - NMOS Vgs 0.563 V, PMOS Vsg 0.577 V, against Vtn + \|Vtp\| of about
       1.04 V; its feedback gate passes 0.650 V with 0.49 V on the NMOS gate
     - 22 uA (133)
   * - restore stage 2
     - NMOS Vgs 0.583 V, PMOS Vsg 0.557 V
     - 18 uA (99)
   * - latch input and vm replica
     - NMOS Vgs 0.574 V, PMOS Vsg 0.566 V
     - 17 uA (81)

Each inverter held at its trip has about 0.1 V for both overdrives, so its
current falls five to six times from tt, and the self-biased amplifier tail
takes 89 mV from a pair that has none to spare. An amplifier pair mirrored
from the sense diodes through a tail switch keeps its Vgs within the switch's
drop (7 mV with a 96 um switch) and its current at 0.64 times tt, and
0.25 um NMOS in the restore inverters raises their slow-cold current about
twice against minimum length (run record 2026-12-21-receiver-chain, section 4).

3.17 Fast latch on a two-lobed pulse
------------------------------------

Four chains were tried on the pulse bench at the ten points, with the
amplifier mirrored from the sense diodes, 0.25 um restore inverters beside
rppd feedback resistors, a high-pass second restore stage, and a latch input
biased from its own rppd reference with hysteresis from a kick capacitor.
The bias currents stayed within 0.6 to 1.8 times tt and the gain to the latch
input at 2 GHz within 7 dB over the points, but none of the latches followed
its pulses. The first input stage was a mirror-loaded pair, whose output
rose only by the mirror's current. A split-gate push-pull input then lost
to a 50 mV drop in its PMOS source switch and to unequal mirror ratios, and
with both mended its gates' overlap capacitance fed the output swing back
against the kick. The fastest variant decided in 132 ps at tt and then
flipped back on the pulse's opposite lobe, which follows the main lobe by 50
to 100 ps at 0 to 0.45 of its height. At ff that lobe is as large as the
whole pulse at ss, so no fixed threshold separates the two lobes at every
point. The landed latch decides in about 400 ps and integrates both lobes.
A pole near 1 GHz in the first restore stage merges the lobes, and a
keeper fed from the latch's reference then gave no error at ff and at ff,
1.14 V and 125 C. The ss points then failed, because the coupling
capacitors' 1.5 ns tail is about a quarter of a lobe after that pole and the
pulse at ff is about 3.4 times the pulse at ss, so no fixed hysteresis lies
above the ff tail and well under the ss lobe. A zero at 1.5 ns in the first
stage's feedback cancels most of that tail, and with it tt and ff lose 0 to
8 bits of 175, but at ss a one-bit lobe then lasts about 400 ps and the next
pulse cannot undo it, and raising the pole towards 1.5 GHz lets the ff lobes
through again. The pulse at ss has no opposite lobe because the driver's
current edge is slower there, so a transmit edge whose rate does not follow
the process, or a hysteresis that follows the pulse's height, is the next
step. The landed chain is unchanged (run record
2026-12-21-receiver-chain, fifteen attempts).

3.18 Transmitter current that follows temperature (open)
---------------------------------------------------------

The received pulse is the primary's current step through the coupler, and
that step runs from 3.2 mA at ss and -40 C to 11.7 mA at ff and 125 C, 3.7
times over the ten points of the receiver's budget. The transmitter's beta
multiplier runs near weak inversion, where its current rises with
temperature, and its 0.13 um PMOS mirrors copy it at unequal drain voltages
(4.05 core currents at ss, 5.1 at ff). The second leg's bias, passed from vb
through a transmission gate, takes about 50 ns to settle at ss and -40 C,
because neither device of the gate conducts well at 0.6 V there. The
receivers at ff, 27 C and 125 C lose bits to pulses of over 100 mV at the
sense nodes, and at slow-cold the pulse is half its tt height just where the
chain's gain is lowest.

A core that holds the gate of its unit device at I times an rppd resistor
(about Vgs/R), 0.26 um mirrors and a reference finger of the second leg's own
held the step within 6.2 to 8.8 mA over the ten points, and with the landed
chain the pulse bench then read every bit at ff, 27 C and 125 C. At 5.7 mA
at ss and 125 C the ss lane kept only 80.6 ps of setup margin; with 8 % more
current at every point (8.8 mA at ff and -40 C) the lanes at tt, ss and ff
read every bit with at least 106.2 ps on each side. It was not kept, because
its three new transistors shift the mismatch draws of every later device in a
deck, and on the new draws of the offset bench an ff sample's residual with
its code held to 125 C read 10.36 mV, as the 300-sample sweep outside CI had
already shown possible (11.86 mV at ff). With the old transistor list, which
keeps the draws, the transmission gate widened instead and the core at
8.4 kohm, the chain at ff lost 7 of its first bits, where the full pulse
arrives before the chain has settled from its release, and at 8.7 kohm the
step at ss and 125 C was 5.92 mA, under the 6.13 mA of the old driver. The
old beta multiplier gives 6.1 mA at ss and 125 C and 8.3 mA at ff and -40 C,
a ratio the Vgs/R cores tried do not reach (0.71 against 0.74).

A chain built on the new pulse followed its pulses at all ten points and at
ss, 125 C with bcs passives on the pulse bench (schematic), with the
amplifier's tail gate on vdd, 0.25 um NMOS in the restore inverters, a
31 kohm rppd beside the first restore gate, a 34 kohm rppd from the latch
input g to vm and a 9 fF kick. Its gain from the sense nodes to g at 2 GHz
(with 21 kohm beside the restore gate) lay within 22.0 and 29.5 dB over the
points, against 9.9 to 26.2 dB for the landed chain. It was not kept either,
because the amplifier's pair, at the sense loads' mirror ratio, carried a
systematic current into the restore stage that moved the stage's output 0.2 V
off its trip at ss, so the chain's threshold at ss and 125 C rose from 21 to
33-36 mV against pulses of about 50 mV above their baseline, and the link
model could not train the ss lane. Its 34 kohm leak is the cure found for a
second fault: the restore stage amplifies the coupling capacitors' tail after
a pulse (2 to 3 % of its height at the sense nodes) about 40 times, and
without the leak the latch input held 40 to 200 mV towards the other state
for a nanosecond after a pulse. The attempts and their figures are in run
record 2026-12-21-chain-repair.

3.19 Receiver offset and its drift by device group
--------------------------------------------------

The kit draws each MOS instance's threshold and mobility factor with sigmas
that fall with the square root of its area and multiplier (3.9 mV um and
0.5 % um for lv NMOS, 2.2 mV um and 0.33 % um for lv PMOS), and its width
and length with 4 nm and 2 nm, and an instance with mm_ok=0 draws nothing.
The offset at the amplifier input was split by device group with that
mismatch switched on for one group at a time (mm_ok=0 on every other
device), on 60 seeds at tt. Each flip point at code 0 was found by the offset
bench's own injection search at -40, 27 and 125 C, on the schematic (run
record 2026-12-22-dac-reference, section 5). With no mismatch the flip point
is +2.35 mV at 27 C and moves by +1.24 mV from -40 to 125 C. The sigma of
each group's flip point, and of its change from -40 to 125 C, are given
below.

=====================================  ======  ======  ======  ==================
Group                                  -40 C   27 C    125 C   change, -40 to
                                       (mV)    (mV)    (mV)    125 C (mV)
=====================================  ======  ======  ======  ==================
sense loads                            6.30    6.22    5.94    0.59
sense sources                          0.62    0.62    0.72    0.30
amplifier pair                         3.98    4.07    3.96    0.12
amplifier mirror load                  1.87    2.58    3.81    2.14
amplifier tail                         0.09    0.09    0.08    0.03
restore stage, latch and replicas      0.52    0.67    0.94    0.46
every device                           7.46    7.62    7.78    2.15
=====================================  ======  ======  ======  ==================

The sense loads and the amplifier pair set the offset, and both hold it over
temperature, because their mismatch shows as a threshold step at the
amplifier input. The chain's own drift at a held code is almost all the
amplifier's mirror load. Its mismatch reaches the input through the pair
and the self-biased tail, whose gain from the load rises with temperature
(the pair's I/gm alone rises from 68.8 to 103.1 mV at tt), so its part of
the offset grows from 1.87 to 3.81 mV sigma. This is the drift that the
offset bench prints as drift_mv and that sets the worst residuals (section
3.20), and a mirror load of longer or larger devices is where the chain's
repair can take it. With the units on the sense bias the DAC's mean step
over codes -24 to 24 grew 41.7, 42.7 and 43.0 % from -40 to 125 C at tt, ss
and ff, and on rx_dacref it grows 2.7, 5.2 and 2.4 %.

3.20 Trim DAC reference against the loads' gm
---------------------------------------------

The step is a DAC unit over the sense load's gm. rx_bias's current rises 1.68
to 1.70 times from -40 to 125 C at every corner, as a constant-gm core gives,
while the load's gm rises only 1.15 to 1.17 times, so a unit that is a share
of the sense current grows 1.44 to 1.46 times against the load's 1/gm (run
record 2026-12-22-dac-reference, section 1). A unit that rises about 1.16
times holds the step. The sense bias stays on rx_bias, and the DAC units
mirror a reference of their own, rx_dacref.

Three kinds were weighed. A constant-gm core of its own needs a resistor
whose value rises with temperature to slow its current down to 1.16 times.
By a hand estimate from the kit's temperature coefficients that is about
38 % of the resistor in rsil at 7 ohm a square, a strip 0.5 um wide and 50
to 150 um long, which the 6 um by 45 um left in the strip does not hold. A
sum of a PTAT and a CTAT current needs two cores and their start-ups. A
Vgs/R core on rhigh, whose resistance falls about 2300 ppm/K, needs a 1 um
by 14 um resistor and four transistors: the Vgs of an NMOS near weak
inversion falls with temperature about as fast as rhigh, and its density
sets the balance. That core was kept.

In rx_dacref the follower xn2 holds the Vgs of xn1 (7 um by 1 um) across
21 kohm of rhigh, and the two-unit master xpd carries that current for the
DAC's units. xn1 takes one unit of the sense bias, so the reference has no
zero-current state of its own. Its unit is 6.18, 6.53 and 7.16 uA at -40, 27
and 125 C at tt (1.16 times), 5.51 to 6.40 uA at ss and 7.35 to 8.57 uA at
ff, and its unit over the load's gm at code 0 moves by -0.7, +1.3 and -0.5 %.
The trim bench's mean step over codes -24 to 24 at -40, 27 and 125 C is
given below, with the range and largest step over all 127 codes at the
corner's temperature (schematic).

=======  ==========================  ==========  ==========  =============
Corner   mean step at -40, 27,       change (%)  range (mV)  largest step
         125 C (mV)                                          (mV)
=======  ==========================  ==========  ==========  =============
tt       1.291, 1.281, 1.325         2.7         70.74       1.447
ss       1.237, 1.244, 1.301         5.2         73.26       1.453
ff       1.369, 1.353, 1.402         2.4         74.48       1.587
=======  ==========================  ==========  ==========  =============

The step at the ends of the range is about two thirds of the step near code
0 (0.91 against 1.45 mV at tt), because the DAC current raises the load's
gm. The half unit, two unit devices in series, gives 0.494 of bit 1 at tt.
On 30 samples a corner the residual with the code held from -40 to 125 C is
at most 4.98, 8.55 and 8.29 mV at tt, ss and ff, and the raw offset at most
20.0, 21.8 and 17.1 mV. The worst residuals are the chain's own drift at a
held code (7.17 to 8.67 mV on those samples, section 3.19), while the DAC's
part is at most 5.2 % of the held correction. Self-biased Vgs/R cores on
their own mirror, with three kinds of start-up, changed their step by 8.0 to
8.3 % at ss and were not kept (run record 2026-12-22-dac-reference, section 2).

rx_dacref adds the master xpd and xpa to the source array, and xn1, xn2
and the rhigh beside it. With the half unit's two sites the array holds 100
active units of its 104 sites, against 95 before, so the four dummies stay
at the ends of rows 0 and 3, whose sense sources set the offset, and rows 1
and 2 end in bit 5's units, where an end unit moves a 16-unit bit by a small
part of a step. xpd's two units sit either side of the strip's axis, and xpa
beside xm3 on the vbp track it needs.

3.21 Headroom of the DAC reference at slow-cold
-----------------------------------------------

The sums below are for ss, 1.14 V and -40 C with wcs passives, from the front
end's operating point at code 0 and code 63 (run record
2026-12-22-dac-reference, section 6).

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Branch
     - Sum against 1.14 V
     - Current
   * - xpa into xn1
     - xpa Vsd 0.331 V (Vdsat 0.154 V), xn1 Vds 0.809 V; xn1 Vgs 0.334 V
       against a threshold of 0.314 V
     - 4.75 uA
   * - xpd, xn2, xr
     - xpd Vsg 0.596 V, xn2 Vds 0.211 V (Vdsat 0.116 V), rhigh 0.334 V
     - 11.0 uA
   * - xn2's gate
     - a sits at xn1's Vgs plus xn2's Vgs (0.475 V), 0.809 V, under
       1.14 V less xpa's Vdsat by 0.18 V
     -
   * - DAC unit of bit 5 at code 63
     - unit Vsd 0.280 V (Vdsat 0.159 V), switch 0.149 V, sp 0.711 V
     - 5.16 uA a unit

The narrowest margin is xn2's 0.095 V of Vds over its Vdsat. At full code a
unit's Vsd is 0.32 V below the master's, and its current is 6 % under the
master's unit there, which the largest step of section 3.20 already holds.

3.22 Start-up of the DAC reference
----------------------------------

rx_dacref's only current into its core comes from rx_bias through xpa, so it
starts when rx_bias starts. The front end alone, at code 24 with its code
bits following vdd, was run on a 10 ns and a 1 ms supply ramp from 0 V at
tt, ss and ff at -40, 27 and 125 C. At every point vbd ended within 0.01 mV
of the operating point's, sp - sn settled within 2 % by 16 to 58 ns after the
10 ns ramp began, and on the 1 ms ramp it reached 2 % once vdd passed 0.86 to
1.03 V and stayed there (run record 2026-12-22-dac-reference, section 6).

3.23 Setup margin at ss with the half step (open)
-------------------------------------------------

With the half-step DAC the logic trims the nominal ss lane's data and clock
receivers to code 3, which leaves 0.17 mV of the chain's 4.1 mV offset, and
the lane's setup margin falls to 91.0 ps against 113.0 ps with the 5-bit DAC,
whose SAR had stopped at its code 1 (1.47 mV left, code 2 of the new DAC).
The copies of the ss lane's deck below were run with their codes forced,
on the extracted front end (run record 2026-12-22-ss-lane-trim).

=================================  ==========  =========  ==========  =======
Data code, clock code              setup (ps)  hold (ps)  spread      errors
                                                          (ps)        of 256
=================================  ==========  =========  ==========  =======
0, 2                               81.1        148.9      129.3       5
1, 2                               91.0        126.3      135.4       0
2, 2                               123.8       110.3      145.3       0
2, 3                               117.1       110.4      145.4       0
3, 2                               96.1        106.5      171.4       0
3, 3 (the SAR's codes)             91.0        105.0      173.4       0
2, 2 with 1.6 uA into sp           114.1       106.8      156.8       0
2, 2 with 3.2 uA into sp           94.7        106.5      175.6       0
=================================  ==========  =========  ==========  =======

A DC current of half a unit into sp at code 2 gives the margins of code 3,
and the SAR's codes with a 5 ps step in place of 20 ps give 91.3 and
105.1 ps, so the loss is the residual at the amplifier input and not the
half unit's own devices or the simulator's step. The chain's run-mode timing
moves by about 25 ps for each half step of residual, most likely because
the chain's run-mode DC gain (over 500 V/V to the restore stage's output)
carries the residual there and moves the pulse's overdrive at the latch
(design review R23 and R29, design note 7.9). That path was not probed. The 5-bit DAC left
the nominal ss lane near the best of that curve by the size of its step. The
link model at code 3 gives 113.4 and 104.8 ps, so model_agreement misses at
ss too (24.7 %), while its 100,000-bit run there counts 192 errors. Both
rows stand in signoff/pending, and the receiver chain's repair, which bounds
that DC gain, takes them. A DAC whose step lands the SAR on a chosen side
of the residual would hold the nominal corner only, and not the samples,
whose residuals fall anywhere within a step.

4. Clock path and deserialiser
==============================

4.1 ckb from a pass gate
------------------------

The forwarded clock's ckb was made from ck's input node through an always-on
pass gate, and the replica carried that gate only as load. At ss ckb rose
about 38 ps early on average in the lane. Each half of clktree now takes its
own clock-latch output (q for ck, qb for ckb) through identical stages, and
the replica is a copy of one half. The rflop bench gives a ck-to-ckb spacing
error under 0.6 ps and the replica within 1.4 ps of the tree at tt, ss and ff.

4.2 First deserialiser stage on a delayed ck
--------------------------------------------

des8 sampled de on ck two inverters late, while de changes one rflop
clock-to-q after ck. The des8 bench left 53 ps from that clock pin edge to the
next de change at ff. de is now retimed on ckb first, which leaves at least
551 ps at every corner without moving the word order.

4.3 Retiming aperture after the new clock edges
-----------------------------------------------

With the new clktree, rflop setup at ss rose to 63.8 ps on a falling d. q
falls one latch stage sooner than it rises, so the 10 % push-out rule allows a
falling q less delay. Larger second data inverters and a 2.5 um input pair
moved the aperture, which gives 54.2 ps setup and 56.8 ps hold at ss. Hold is
87.8 ps at ss, 1.14 V and -40 C, outside the sign-off corners.

4.4 Replica switching energy
----------------------------

A full copy of the clktree trunk in each replica cost 380 fJ a toggle at tt,
0.38 pJ a bit for the two replicas of a data lane. Every stage after the input
gate is now half width with half the load, which costs 0.19 pJ a bit and
stays within 1.9 ps of the full copy at every corner.

4.5 Slow clock enable latch
---------------------------

The first enable latch of the new clktree took over 330 ps to set at tt, so an
en edge early in the low phase of the clock waited a whole period. Its set
stack went from 1 um to 2 um and the keeper from 0.5 um to 1 um long. The
first pulse is now whole unless en rises within about 150 ps of the clock's
rising edge at ss, where it comes late and short (334 ps).

4.6 Sampling edges early in the eye at ss
-----------------------------------------

With the matched clock halves, the lane at ss gave 75.7 ps of setup margin
on the ck flop and 165.5 ps of hold margin on the ckb flop. Both edges sat
early in their eyes, ck by about 60 ps and ckb by about 25 ps, so a common
delay of about 45 ps balances the worst setup against the worst hold. The
replica tracks the clock tree stage for stage, so the delay has to be in
clktree alone. Two inverters between the gate and the predriver were tried
first on a short clock bench, and none of the sizings tried (2/1 um to
16/8 um) gave less than 51 ps at tt and 71 ps at ss, which would have taken
the ss hold margin under 100 ps. Each half of clktree now has a 3.5 um square
MIM capacitor (19 fF) on its gate output, which replica does not copy. It
delays ck and ckb by 46 ps at ss, 29 ps at tt and 19 ps at ff, and slows the
gate output's edge at ss from 64 to 116 ps (10 to 90 %). The lane at ss gave
122.7 ps setup and 122.6 ps hold margin (run record 2026-12-20-clock-delay).
The mismatch samples at ss still miss the stretch margin (98.0 and 61.9 ps of
setup). On sample 2 the ck edge is about 55 ps early and the ckb edge about
10 ps late in its eye, a difference between the even and odd eyes that a
delay common to both halves cannot remove.

5. Logic
========

5.1 Receiver left IDLE too early after a lost clock
---------------------------------------------------

In the two-die test (RTL), a transmitter stopped without a receiver request
put the receiver into IDLE through the FIFO running dry. The clock-present
flag was still set, since it needs 8 still cycles to clear, so the receiver
left IDLE at once and failed its clock deadline 1 us later. IDLE entered on a
lost clock now waits for the clock to stop and then return.

5.2 Stale words reached the user
--------------------------------

The first FIFO read on through a clock stop and replayed old entries with
valid_o set until the loss was detected. The FIFO now stops reading at zero
fill and tags every byte that it really wrote, and valid_o needs two tagged
words.

5.3 Logic bench on the wrong clock edge
---------------------------------------

In the logic bench's normal case every compared word equalled the word sent
one cycle later. The top raises both clocks in one blocking step, so clk_i
still read low when the bench sampled on the rising edge of the 250 MHz clock,
and the bench took the wrong edges for word edges. The bench now reads and
drives on the falling edge of the 250 MHz clock, halfway between the edges
that the logic uses.

6. Link model
=============

6.1 Coupler impulse cut at time zero
------------------------------------

The coupler's impulse response was first taken from the inverse FFT of the
terminated S21 from t = 0. The 40 GHz band edge rings on both sides of zero,
and the part before zero wrapped to the end of the 100 ns record, so the 3 ns
response summed to -0.78 ohm instead of zero. Every transition then left a
tail of about 10 mV at the amplifier input in the model, against under 1 mV in
the schematic path run at tt. The response now starts 200 ps before the
current edge.

6.2 Decision on the amplifier input
-----------------------------------

With the threshold taken on the amplifier input's peaks, the model's latch
flipped back on the 35 % overshoot after every pulse (65,968 errors in
100,000 bits at tt in the model, none in the schematic path run). The
amplifier and restore stage smooth that 30 ps overshoot away. The decision
now uses the pulse through the chain's own pole (69.8 ps at tt, from .ac).

6.3 Delay longer than a bit at ss
---------------------------------

At ss the chain delay from the driver input to q is 590 to 700 ps, so the
path records paired flips with the wrong transition and the ss fit had five
points. Each flip is now paired with the transition that it answers. The
1/(peak - threshold) delay law also left 20 ps of median error at tt, and a
regenerative law (base - tau ln(peak)) leaves 3 ps.

6.4 Clock placed a period wrong
-------------------------------

The model's clock edge was centred on the delay at the far end of the delay
table, extrapolated to 400 mV, which gave 50,644 errors at ss in the model.
The clock is now centred on the data's own delay, and the table ends at 1.5
times the largest pulse simulated.

6.5 Threshold contradicted at mismatch samples
----------------------------------------------

The lane command stopped at every ss and ff mismatch sample, because the
path run found a missed pulse larger than the smallest flip (35.7 mV missed
against 13.9 mV flipped at ss, sample 1). An offset raises one polarity's
threshold and lowers the other's, and a mismatched latch keeps some memory
of the bits before, so flips and misses overlap. Each polarity's threshold
is now put where the fewest of its own pulses lie on the wrong side, the two
are averaged, and the number on the wrong side is printed. At the second ss
sample only the largest pulses of one polarity (21.5 to 26.8 mV) flipped the
latch, so that polarity's delay law could not be fitted. It now takes the
other polarity's regeneration time, and only its base delay is fitted.

6.6 Launch taken from a mux with ideal inputs
---------------------------------------------

The model placed each bit's launch on a grid a UI apart and timed the data
from the driver input of a paths deck whose last mux took ideal inputs. In
the transistor lane at tt the data's transitions at the flops spread over
86 ps where the model's spread over 46 ps, and they came 40 to 60 ps later
than the model put them. ser8's last stage launches rising bits about 20 ps
after falling ones and differs between the bits that ck and ckb sample. The
launch is now timed on a run of ser8 itself with the lane's bench phases and
words, for each polarity and each sampling flop.

6.7 Clock edges built from the data's delay law
-----------------------------------------------

ck and ckb were the launch skew plus the data chain's delay law at the clock
pulse plus the clock tree's delay. The law gave a 36 ps difference between
the clock latch's rising and falling delays where its q showed 3.5 ps at tt,
so ckb sat 32 ps after ck plus a UI in the model and 6.5 ps before it in the
lane. ck and ckb are now measured on the paths deck's 1 GHz pattern against
the ck1g edges, with des8's and rx_div's input stages on both nets, and the
law only moves them where the trained residual differs from the deck's.

6.8 Recovery of the latch after a flip
--------------------------------------

A transition one UI after the latch's last flip came 15 to 25 ps sooner than
one after a longer run at tt, and up to 60 ps at ss, in the lane and in the
paths deck alike, which the law of delay against peak could not follow. The
law is now fitted together with a saving that fades with the time since the
last flip, one time constant for both polarities. The median error of the
fit at tt fell from 3.1 to 1.6 ps.

6.9 Trim code moving the polarities the other way in run mode
-------------------------------------------------------------

With the launch, clock and recovery in, the model agreed within 5 % at tt and
13 % at ff but gave 19.8 ps of setup margin at ss against the transistors'
75.7 ps. The paths deck ran the receivers at code 0, where the chain's 4.7 mV
offset made falling pulses 50 to 120 ps late, and the model moved the
thresholds to the trained code 1 by the DC residual, which made falling
later still. A paths deck at code 1 gave the two polarities within 40 ps of
each other. The paths decks now run at the code that the logic's SAR settles
on for the chain's own offset, with the thresholds referred to the residual
there. Flips are also paired with their transitions in order, because at ss a
flip can come after the next transition has started and was taken for it.

6.10 Trim DAC read at every code
--------------------------------

The model took the DAC as one mean step from its end codes, while the built
step shrinks towards full scale (0.91 mV at the ends against 1.45 mV near
code 0 at tt), so the codes the logic found on the model could sit a step or
two from a transistor SAR's. The model now reads sp - sn at all 127 codes of
the chain at the corner, and of the lane deck at a mismatch sample, in one DC
sweep of a code voltage. Each switching bit costs about 40 Newton iterations
at tt and 150 at ff, so the sweep runs in Gray order, one bit changing a
point, which halved its cost (the chain from 13.9 to 7.9 CPU-s and the lane
deck at a sample from 242 to 122 CPU-s at tt). Half-code points and separate
operating points were tried and cost more (run record 2026-12-22-seven-bit-code).

7. Benches and measurement
==========================

7.1 Output redirect in a control line
-------------------------------------

In ngspice's control language a ``>`` inside a ``let`` line is an output
redirect, so a comparison wrote a stray file and returned a wrong value.
Comparisons use ``gt``. Vectors made with ``let`` also vanish when a new
transient makes a new plot, so values that a SAR keeps across runs are held
in ``set`` variables.

7.2 Unknown test in Icarus
--------------------------

Icarus 13 takes ``$isunknown({a, b})`` on a concatenation as true even when
every bit is known, so the word testbench stopped with a false error. The
testbench tests ``(^{...}) === 1'bx`` instead.

7.3 Received run ahead of the sent stream
-----------------------------------------

The first comparison searched only for a receiver that lags the sent stream
from its first bit. The lane leaves its start-up out, so the first compared
word lies well into the stream and the search found no match. The lane now
looks for the received run anywhere in the longer sent stream, which is
generated past the end of the run.

7.4 Start-up counted as errors
------------------------------

The first whole run on the final receiver gave one error at tt and 34 at ss,
every one of them in the first 40 ns of the PRBS run. The run starts from an
operating point, where the latch's AC-coupled input has no data history, and
it takes about 40 ns at ss to reach its running level. The lane then ran an
80 ns preamble and compared only after it. Since the latch input is held at
its running bias through calibration (note 3.12), the lane compares from the
fourth word edge after clken, about 23 ns into the run.

7.5 Constant name in a control script
-------------------------------------

The des8 bench first reported 2.718 errors, because a variable named ``e``
collided with ngspice's built-in constant. It was renamed.

7.6 Transient step of the lane
------------------------------

A lane run at tt took about 25 minutes of CPU with a 10 ps step limit, which
put a whole sign-off run over its time budget. The limit was raised to 50 ps
after the same tt lane with 25 ps gave 161.2 ps and 189.8 ps of setup and
hold margin, against 159.1 ps and 191.0 ps with 50 ps, with no error in
either. ngspice still shortens the step at every edge by its truncation
error control.

7.7 Control vector named like a net
-----------------------------------

The first two-flop rflop bench reported no edge for any search. Its bracket
vector lo had the name of the net lo, so assignments went to the node voltage
in the transient plot. The vectors were renamed lower and upper.

7.8 False operating point between SAR reads
-------------------------------------------

The first lane from calibration to data took each SAR read as a transient of
its own. An operating point that started from the end of the previous
transient converged by source stepping to a false solution (-56.7 V on the
data driver's bridge and 21.8 A from its supply), so the SAR returned codes
of 0 and the PRBS transient started from that state. The codes now come from
the logic on the link model and the lane runs one transient, and it fails
when a probe leaves the supply range by more than 0.5 V or a supply current
exceeds 0.2 A.

7.9 Run-mode flip thresholds near the pulse
-------------------------------------------

The offset bench at tt (30 samples) gives run-mode flip thresholds of 22 to
46 mV at the sense nodes, and 6 of 30 samples do not flip up on any pulse up
to about 48 mV (12 of 30 at ss). The restore stage's gain of about 38 V/V
saturates the pulse, so the threshold depends on where its output sits at DC,
which the trim moves by one step at a time. A trimmed mismatch sample can
therefore miss bits. No fix is in yet; the lane's mismatch samples are the
check.

7.10 Receiver stuck at ss below 125 C
-------------------------------------

At ss, 1.14 V and 27 C or -40 C, neither the data latch nor the clock latch
follows its pulses, and q stays where the first pulse put it, on the skew,
pulse and clock-pattern benches alike. The sign-off corner ss is at 125 C,
where the chain works. The cause is not analysed yet, so three points of the
skew rows and the slow-cold crossed corner have no figure.

7.11 Offset drift with temperature at ss
----------------------------------------

The worst residual at ss (9.87 mV at -40 C, 30 samples) is from a sample that
trims to code 0 at 125 C, so no DAC current flows and the 7 mV drift is the
chain's own offset moving with temperature, not the DAC step.

7.12 CPU line that stopped CI
-----------------------------

The first whole CI run with the CPU-time line ended with exit 1 after every
check had passed or stood open. The line read the children's times through a
pipe into ``read``, whose input had no newline, so ``read`` failed under
``set -e``, and ``times`` in a pipe runs in a subshell that has no children
anyway. The script now writes ``times`` to a file from its own shell and
prints the last line.

7.13 Planted fault stopped before its row
-----------------------------------------

The first planted circuit fault for the model, the clock tree's ck branch fed
from the predriver, stopped the model bench inside the rflop deck's fixed
measurement windows before training, and other slips stopped inside the
block runs. A crash is no catch, so no fault entry could name training_time.
The fault now planted is a swapped DAC sign (tests/faults/dac_sign_swapped.patch),
which leaves every block run able to measure, and the clock tree patch was
removed.

7.14 Negative DAC step refused by the parameter record
------------------------------------------------------

With the DAC's steering pairs gated the other way round, the chain's DC run
measured a step of -2.45 mV and a trim range of -75.8 mV at tt, and the
parameter record took only a positive step, so the model stopped before
training. The step is now recorded with its sign, positive where a positive
code raises sp - sn, and the trim range is the smaller reach from code 0 in
the step's own direction. A DAC that moves sp - sn only one way from code 0,
and a zero step, are still refused.

7.15 Link model stopped by a clock receiver at full code
--------------------------------------------------------

With the reversed DAC the logic's SAR ends every receiver at full code, which
leaves the clock receiver about 78 mV from its threshold against 42 mV pulses
at tt. The link model raised ClockStopped after training, so train_us was
never printed. The model now checks the clock receiver at its trained code
first, and where it does not follow its pulses the link is not run and the
margins are printed as NaN, which fails. The lane command stops before the
transistor lane in that case, because it has no model margin to compare.

7.16 PWL clock corners held the lane's time step down
-----------------------------------------------------

On 41.5 ns of the tt lane deck the transient took 3777 time points and 269
CPU-s. Every corner of the five PWL bench clocks is a breakpoint, about 8 a
ns, and ngspice cuts the step at each one. The clocks are now behavioural
sources (stimulus.smooth_clock) with tanh edges at the PWL ramp's mid-level
crossings and 10-90 % time, held low until a quarter period before the first
rise. A first version took the 30 ps ramp as the 10-90 % time, which made
every edge 2.4 ps later through one clkbuf. With the ramp's own 10-90 % time
(24 ps) the difference is 0.4 ps. Smooth data words and aggressor saved
another 3 to 4 % and were not kept.

7.17 Larger steps moved every lane edge late
--------------------------------------------

Against a run of the same deck with a 5 ps step limit, the dq and ck edges
came 4 to 8 ps late at tt and 6 to 8 ps late at ss with the PWL clocks and the
50 ps limit. With the smooth clocks at 50 ps they came 7 to 13 ps late, and
the worst setup margin of a 10 ns window moved by up to 8 ps. At a 25 ps
limit the smooth clocks put the edges 8 to 11 ps late at tt and 8 to 9 ps
late at ss, with ck moving with dq, and the window margins within the scatter
of the PWL run. The 25 ps limit also took less CPU time than 50 ps, because
far fewer steps were rejected, so the lane now runs at 25 ps.

7.18 Skew bench sources
-----------------------

The skew bench's PWL data and pulse clock cost it about a third of its time
points in breakpoints. Both are tanh sources now, with the same crossings and
10-90 % time. clock_data_ps moved by -0.7 to +0.4 ps at tt and ss and by -1.3
and -1.5 ps at ff.

7.19 Repeated operating points in the offset bench
--------------------------------------------------

The SAR's final rounding read repeated the read made at that code's lowest
set bit, so it could never change the code. The walk at the corner's own
temperature read the held code and the code one step out again, which are the
SAR's last kept and last refused reads. The rounding read is gone and those
two reads are taken from a store, so a sample needs 10 operating points
rather than 13, with the same code, residual and flip thresholds.

7.20 rflop search bracket narrowed past the edges
-------------------------------------------------

The rflop bench's search was narrowed from -100 to 156 ps to -4 to 124 ps of
source timing, where every edge found before lay (29 to 88 ps), to save one
of its eight transients. The clock tree then gained a delay that replica does
not copy (46 ps at ss), which moved the setup edges below -4 ps and the hold
edges above 124 ps at the sources, and the lane stopped at ss with no flop
window. The bracket is back at -100 to 156 ps.

7.21 Paths decks at a mismatch sample
-------------------------------------

The first whole run with the paths decks at the trained code stopped the lane
at both ss mismatch samples: at sample 1 the clock tree gave no edge, at
sample 2 dq did not follow q_d. At a sample every receiver of the paths decks
has an offset of its own, which the chain's DC run does not give, so the
code found for the chain (-1 at both) pushed those receivers off their
pulses. At a sample the paths decks now run at code 0 again, and at ss sample
1 the untrimmed clock receiver's edges still wandered by 273 ps over the
deck, so there ck and ckb are built from the data's launch, the clock
driver's skew, the chain's delay law and the clock tree's delays. The
nominal corners keep the measured clock path.

7.22 Block runs repeated by three benches at one corner
-------------------------------------------------------

The model bench, the lane and the half-drive lane each ran the rflop bench,
the coupler, the chain's DC reads, both paths decks, the noise run, the launch
deck and a training run at tt, and the first two at ss and ff, with the same
netlist and inputs. That was about 200 CPU-s a repeat, 13 CPU-min of the
whole run. Each deck's log and output files, and each training result, are
now kept under build/signoff/NAME/shared for the rest of that sign-off run,
keyed by the deck's lines and those of the files it includes, so a later or
concurrent run with the same inputs copies them and says so in its log. The
first whole run shared only the training: each bench's netlist begins with a
comment naming the bench, and the key read it. Comments are now left out of
the key, and so are the subcircuits that a deck does not reach, so under a
planted fault in the DAC the rflop and launch decks are shared while every
deck that holds the front end runs again. The decks that need no trim code
run side by side with the chain's DC reads, three at a time.

7.23 Paths decks held at a 10 ps step
-------------------------------------

The two paths decks took about 115 of the block runs' 147 CPU-s at tt. Their
bench clocks and bits were PWL sources under a 10 ps step limit, so the limit
set almost every time point (1867 of 1868 at tt, none rejected). Clocks and
bits are now tanh sources (stimulus.smooth_clock and stimulus.smooth_serial)
with the PWL ramps' crossings and 10-90 % times, and the limit is 15 ps. The
decks take 26 to 35 % less CPU time. The limit is not the lane's 25 ps,
because against a 2 ps step the decks' ck and ckb came 5 ps late at 15 ps and
13 to 14 ps late at 25 ps, which raised the model's tt setup margin by 5.4 ps.
At 15 ps the model's margins moved by 0.2 to 4.2 ps (run record
2026-12-20-paths-step).

7.24 Tanh sources moved the rflop window
----------------------------------------

Tanh clocks and data in the rflop bench cut its time points by 27 %, but the
tt setup figure rose from 38.1 to 41.4 ps, past the bench's 2 ps resolution.
The PWL corners force short steps just where the flop decides, and a 5 ps
step gives 35.8 ps, so the tanh runs lay further from it. The bench keeps its
PWL sources. A 25 ps step limit in the skew bench rejected more steps and
took more CPU time, so that bench is unchanged too.

7.25 Lane data words and aggressor as tanh sources
--------------------------------------------------

Note 7.16 left the data words and the aggressor as PWL sources. With the
paths decks' step settled, they were tried again on 41.5 ns of the tt lane:
12 % less CPU time (185.9 against 211.3 CPU-s, 1927 against 2295 time
points). They are now tanh sources (stimulus.smooth_word and
stimulus.smooth_serial). Over a whole tt lane single edges of dq, dqb, ck
and ckb moved by -9.4 to +10.9 ps, as far as a 25 ps step limit moves them
against a 5 ps one, and by +0.5 to +3.3 ps on average. The margins moved by
2.7 and 3.2 ps, and the ss and ff lanes stayed within 1.9 ps of their
earlier margins.

7.26 Flip trials started from a stale operating point
-----------------------------------------------------

Every flip transient after the first in the offset deck started with a
disturbance that the first did not have. On tt sample 28, with a flat
generator, the latch input swung 42 mV within 0.5 ns after a transient that
had ended on a 500 ps step, 0.04 mV after one that ended on a 100 ns step, and
not at all with the coupler's mutual inductances taken out of a scratch copy
of the netlist. The likely cause is that ngspice solves the next operating
point with the mutual inductances still stamped at the last step's
integration coefficient. Trials 2 to 4 thus met their pulse up to about 40 mV
off, and the flip figures followed the time step (21 of 30 tt samples moved
at a 10 ps step, by up to five bisection steps). Each trial now runs on to
1 us and ends on a 30 ns step, and the deck stops if a last step is under
10 ns. The 50 ps step limit and five generator corners a trial are gone,
which cut a sample's CPU time by 23 to 27 %. Against a reference that resets
the circuit before every trial, 2 to 3 samples a corner now differ by one
bisection step, against 7 to 12 before. code, raw_mv and residual_mv are
unchanged in all 90 samples (run record 2026-12-20-offset-flip). The samples
that no rising pulse up to about 48 mV flips are the receiver's and not the
bench's (note 7.9): at tt sample 1 one DAC step either way decides it.

7.27 Link model stopped at a mismatch sample by the error-rate slope
--------------------------------------------------------------------

The first whole run with the 15 ps paths decks stopped the lane at ss sample
2 before its transient. There the paths decks run untrimmed (note 7.21), the
fit of the delay law is poor (34 ps median error against 2 to 4 ps at the
nominal corners), training on the model does not finish, and the rising
threshold ends above the decision pulse's leading edge. The slope that turns
the input noise into time was then undefined and raised an error. The model
now prints NaN for its figures at an error rate in that case, which fail,
and keeps the link's own sampling margins. At a mismatch sample those are
not compared with the transistors', so the lane runs with the codes that the
calibration found, as before.

7.28 CPU time still over the budget
-----------------------------------

After three rounds of cuts three whole CI runs of the same code took 177.9,
183.1 and 186.4 CPU-min, and 27.2 to 29.0 minutes on 8 cores, against 180
CPU-min and 30 minutes. The eight lane
transients take about 100 CPU-min: their steps average 21.6 ps at tt under
the 25 ps limit, set by the truncation error of a circuit whose clocks,
data and words switch in every UI, and most of the time goes to the PSP
devices, of which des8 and ser8 hold 620 of the lane's 1160. The same decks
took 10 to 20 % more CPU time in a run where every core was busy than in one
with a core free, so the figure moves by several CPU-min between runs and
the budget has no margin. No cut that keeps every corner, sample and
compared bit was found beyond those recorded (run record 2026-12-20-cpu-time,
section 10), and the rows lane_cpu and ci_cpu stay open.

7.29 Kept block runs could stand in for a failing run
-----------------------------------------------------

The kept block runs of note 7.22 were keyed on deck text, so an input that
the key missed (a parameter set outside the deck, a file read by path) let a
clean result stand in for a run that would fail, and in the whole CI runs the
model benches and the half-drive lane made none of their own block runs. The
kept folder and every read of it are gone, so each bench makes its own block
runs and training in its own run folder. The model bench at tt now takes
about 230 CPU-s of its own (run record 2026-12-20-one-way-package).

7.30 Flip trial cut short at the end of its transient
-----------------------------------------------------

The first whole run with the drawn front end lost ss sample 5 of the offset
bench: trial 2's transient ended on a step of 8.5 ns, because after the
corner at 900 ns its steps came out at 10, 20, 20.5 and 41 ns and left 8.5 ns
to the stop, and the guard of note 7.26 stopped the bench. That trial started
clean, so its reads stand, and only the next trial's start is at risk. After
a trial that ends on a step under 10 ns, the generator is now held at its
last level through flat transients that stop 50, 100 and 150 ns later, until
one ends on a step of 10 ns or more, and the bench stops only if all three
end short. On ss sample 5 the first flat transient ended on a 45 ns step,
and the bench printed its flip figures.

7.31 Paths decks untrimmed at a mismatch sample
-----------------------------------------------

Since note 7.21 the paths decks ran at code 0 at a mismatch sample, so the
delay law came from receivers as far from trim as their raw offsets, the
clock edges were built from the data's law, and on the drawn front end the
model bench stopped in its block runs at both ss samples. Each receiver of a
paths deck now runs at the code that the logic's SAR settles on for it. The
deck's own netlist is solved with its latches released and every receiver
on trim sources of its own, once for each of the SAR's seven reads, and only
q and the sense nodes are read, so the search needs no node inside
rx_restore or rx_latch. The transient must start at the sp - sn of the
trimmed operating point within 0.1 mV, which holds only while both draw the
same devices from the seed (they agreed within 1 uV at ff sample 1). A
receiver's residual is known to within one DAC step, so the model takes half
a step on the side of the sign read at code 0. The nominal decks are
unchanged to the byte, and the ff lane gave every figure of the whole CI run
at 2d312ac again.

With the receivers trimmed but ck and ckb still built from the data's law,
the model put the worse side on hold at both ss samples (13.5 and 12.7 ps)
where the lanes put it on setup (64.5 and -51.4 ps), and its error at ss
sample 1 was 222 %. The trimmed clock receiver follows its pulses at all
four samples, so ck and ckb are now measured on the paths deck at a sample
as at a nominal corner, at that receiver's own residual, and the built edges
are gone.

The samples are listed below. The ff lanes were run with `signoff sim
signoff/myscoil.toml lane --corner ff --samples 2` at c3fc557, and the ss
lanes with the same lane command outside signoff, on the headers that
signoff writes for those samples. The model with measured clock edges was
run with the model command outside signoff at the four samples, where it
gave the lanes' codes again, so the lane figures stand and the model error
is taken between the two. All are on the extracted front end. The codes are
those of each paths deck's receivers, errors are of 256 bits, and figures in
brackets are those of the whole CI run at 2d312ac, whose paths decks ran at
code 0.

======  =========  ===============  =============  ============  ============  ======  ===========  ========
Sample  Full deck  Half deck        Threshold      Model setup,  Lane setup,   Errors  Model error  Crossing
        d, c       d, s1, s2, s3    (mV)           hold (ps)     hold (ps)             (%)          spread
                                                                                                    (ps)
======  =========  ===============  =============  ============  ============  ======  ===========  ========
ff 1    0, 7       0, 2, 4, -2      27.25 (22.04)  199.2, 181.9  196.0, 175.9  0       3.4 (21.6)   62.7
ff 2    -1, 0      -3, 2, 0, -4     17.97 (36.15)  212.0, 174.8  195.3, 169.2  0       3.3 (4.5)    72.9
ss 1    0, 5       0, 2, 4, 0       18.15          47.2, 154.5   64.5, 118.2   0       26.8         212.1
ss 2    0, 2       0, 2, 1, -1      18.79          -17.4, 158.8  -51.4, 3.5    34      340          534.5
======  =========  ===============  =============  ============  ============  ======  ===========  ========

Both ss samples now reach their lanes, and neither holds the specification
there. At sample 2 the logic's training on the model does not finish within
the 60 us simulated, and the lane loses 34 bits with its crossings spread
over 534.5 ps. At sample 1 the lane reads every bit, but with 64.5 ps of
setup margin and a spread of 212.1 ps. These are the receiver's lack of
overdrive margin under mismatch (design review R23 and R29), which its repair
takes. The seven reads of both decks cost 26 to 76 CPU-s a sample,
depending on the load beside them.

7.32 Raw offset of zero where none was measured
-----------------------------------------------

The offset bench interpolated each flip point between the two codes that
bracket it, on the restore output against the latch's trip replica (vm), and
held the point at the nearer end of the bracket where the replica's own
mismatch put it outside. On tt sample 1 the latch changes its decision with
the restore output about 60 mV above vm, so the point was held at the held
code and the residual read 0 at all three temperatures. Where the held code
was 0 the raw offset read 0 as well (5 of 90 samples in the whole CI run and
28 of 900 at 300 samples a corner), and signoff took those zeros as figures.

Each flip point is now found by a search of its own with the code held. A
bench current source drives a differential current into sp and out of sn,
and DC sweeps of it read q at every point. The first sweep takes 17 points
centred on zero over 8, 32 and then 128 uA either way until q changes once,
and the next ones sweep the bracketing interval in up to 24 steps until sp -
sn across it is at most 0.05 mV. The raw offset is taken at code 0 and the
residual at the held code at -40, 27 and 125 C, each against sp - sn with no
injection. A flip point beyond 128 uA (about 130 mV at tt), a sweep that
fails and a sweep in which q changes more than once each fail the sample
without a figure. The bench now reads only sp, sn and q of the receiver. The
walks over codes at -40 and 125 C are gone, and the trim range there is
checked in DAC steps from the held code.

The flip search tried steps up to 1.2 V at the generator (about 51 mV at the
sense nodes) and printed nothing, without a range, where none flipped the
latch. It now covers steps up to 1.8 V (about 77 mV at tt), below the 2.4 V
forcing steps. Trial 1 tries 0.6 V and trials 2 to 4 bisect, which resolves
0.075 V (about 3.2 mV) below 0.6 V and 0.15 V above, and flip_resolution_mv
gives the bracket measured. A fifth trial at 1.8 V runs only in a direction
that has not flipped by then, so that a latch that never flips is told from
one that needs a large pulse, at no cost to a latch that flips. A first
version turned trial 1's forcing steps into its largest step by adding a
forcing step up at 1.5 ns. A falling pulse of 0.6 V then no longer flipped
several tt samples, whose falling figures rose from about 27 to about 37 mV,
because the latch remembers its flips for more than 10 ns. Every trial
therefore keeps the one waveform.

The figures of 30 samples a corner before and after the change are given
below. Both decks were run on 2026-12-21 with `signoff sim
signoff/myscoil.toml offset --corner C -j 1`, at 2d312ac and at 0075e6b, side
by side on a shared machine, on transistors with the front end from Magic's
netlist and every other block from its schematic.

=====================================  ======  ======  ======  ======  ======  ======
Figure                                 tt      tt      ss      ss      ff      ff
                                       before  after   before  after   before  after
=====================================  ======  ======  ======  ======  ======  ======
raw offset, worst (mV)                 14.43   14.01   15.93   15.18   14.34   14.85
raw offset of exactly 0                1       0       1       0       3       0
residual, worst (mV)                   4.10    4.57    8.38    8.80    6.93    7.08
residual of exactly 0                  1       0       0       0       1       0
samples with a rising flip figure      28      30      20      29      29      30
samples with a falling flip figure     30      30      22      30      30      30
flip_up_mv, worst (mV)                 50.92   60.53   58.92   94.89   39.22   49.76
flip_down_mv, worst (mV)               43.74   47.11   57.82   95.01   25.64   28.50
flip_resolution_mv, worst (mV)         --      7.34    --      10.17   --      5.97
CPU time of 30 samples (CPU-s)         260.4   329.7   203.9   275.6   265.6   352.8
=====================================  ======  ======  ======  ======  ======  ======

On one sample the raw offset moved by up to 1.42, 1.28 and 1.78 mV at tt, ss
and ff, and the residual by up to 1.14, 1.12 and 2.89 mV, which is the error
that the replica gave the interpolation. The ss sample without a rising
figure does not flip on a step of 1.8 V (94.6 mV at the sense nodes). The
CPU time, from /usr/bin/time around each run, rose by 27 %, 35 % and 33 %. A
sample needs 6 to 12 sweeps, each about 0.25 s for its first point and 6 ms
for every point after it, in place of the 4 operating points of the two
walks, and trial 5 ran on 4 samples at ss and on none at tt or ff.

7.33 Skew bench crossings lost after a half-unit trim
-----------------------------------------------------

The first skew run with the 7-bit code printed no figure at tt and -40 C
(11 data crossings missing or misplaced), with both receivers trimmed to code
1, while the same deck with the code forced to 1 after the sign read gave
277.3 ps. The two transients had started from operating points in which the
secondary spiral's nodes sat 32 mV apart, because the spiral has no DC path
of its own between its coupling capacitors and its level followed the SAR's
last read. skew.sp, rx_pulse.sp and rx_clock.sp now set option rshunt=1e12,
as the model's decks do. The SAR run then gave 277.0 ps, and rx_pulse moved
by under 0.3 ps.

7.34 Trim sweep in whole codes
------------------------------

Stepping the trim bench one whole code a point left the solver to find some
points afresh, and at -40 C some of those failed, while one that came from
ngspice's pseudo-transient read 2.3 mV off. The code is now a swept voltage
whose bits hold their levels within 0.3 of every whole code and ramp between
them, the sweep moves in quarter codes out from code 0 each way, and the two
sweeps' code-0 points must agree. A grid of fresh operating points failed
once at tt and -40 C with the old DAC as well (code -10), so the weakness
belongs to the chain at cold, not to the new reference.

7.35 Code bits read one code low
--------------------------------

The trim bench's code bits took floor() of a node that sits at a whole code,
and a node can settle just under it, so every even code repeated the odd one
before it. Every floor() now has a margin of 0.3 or 0.5 of a code.

7.36 Parameter record labelled schematic
----------------------------------------

The parameter record written from the drawn front end said "schematic",
because its writer looked for Magic's name in the cells' netlist, and signoff
heads the drawn block there with "rx_frontend, extracted by the project".
The writer now reads that line, with a test on both headers and on a
schematic, and the record was written again.

7.37 Planted sign fault stopped before training
-----------------------------------------------

With the model's paths decks run at the code of a transistor SAR, the
planted DAC sign fault left them at code 63, where the clock latch follows no
pulse, and the model bench stopped in its block runs. training_time then had
no value, which signoff does not count as the fault's row going from pass to
fail, and the whole CI run at 4f1b8e3 failed its faults check. Where the
SAR's code leaves more than one step of the chain's offset (an offset beyond
the range, or a DAC that moves sp - sn against the SAR's sign), the paths now
run at the table's code of least residual, where a trimmed receiver runs, and
the model meets the SAR's own code in training. On a copy with the fault the
logic ends every receiver at code 63 with its flag set, the model's clock
receiver follows no pulse there, and train_us is 60 us, which fails the row.

8. Layout
=========

8.1 Tail fingers with their gates on no net
-------------------------------------------

The first extraction of the drawn front end did not match. The two tail
fingers at the ends of the input pair's row had no gate connection, because
the Metal2 track of the mirror node stopped at the first tail strip, 10 nm
short of the stubs from their gate contacts. The track now runs over both
gates.

8.2 Dummy gates inside the substrate tie
----------------------------------------

The dummies of the tail rows had their gate contacts on the side of the
substrate tie, and their poly entered the tie's active area, so Magic found
a device in the tie and the dummies' gates reached no net. The contacts
moved to the side of the gate bar, and the outer strip carries them to the
tie.

8.3 First DRC run of the front end
----------------------------------

With LVS matched, the kit's deck found spacing and area faults: the tail rows
0.18 um from the pSD of their ties (pSD.j, Gat.d), gate bars 0.185 um from
wide ties (M1.e), 30 nm gaps between the PCells' pSD in each DAC slice
(pSD.b), lone via pads under the minimum area (M1.d, M2.d), notches where
square via pads met 0.2 um wires (M2.b to M4.b) and contacts of the ring off
the 5 nm grid. The rows moved up, one pSD rectangle covers each slice, the
Metal2 and Metal4 tracks are as wide as a via pad, and the third run was
clean (run record 2026-12-20-rx-frontend-layout, section 4).

8.4 Width and height of the drawn block
---------------------------------------

A goal on the block's width and height was refused, because an analog run
reports the bounding box only as its area. The analog configuration bounds
the area to 6,525 um^2, and the layout script refuses a block whose bounding
box is over the strip's 45 um by 145 um. The open item stands in
signoff/pending as a tool row.

8.5 One device a finger in Magic's netlist
------------------------------------------

Magic gives each finger and unit of the drawn front end its own instance,
375 transistors against the schematic's 58, and the tt lane with that
netlist took 1,320 CPU-s against 858 CPU-s on the schematic. The fingers of
one device sit on the same nets with the same sizes, areas and perimeters,
so layout/parallel.py writes each group as one instance with m set to its
count, which the kit's model evaluates exactly as the fingers (its mismatch
sigma falls with the square root of m), and drops the 21 dummies whose pins
all sit on one rail. Every wiring capacitor is kept. signoff matches that
netlist against the schematic in every run of the slice's configuration and
compares its capacitance with its own extraction. The tt lane then took
1,036 CPU-s. The analog configuration keeps Magic's own netlist, so its LVS
is of the GDS itself.

8.6 Wiring capacitance of the sense nodes
-----------------------------------------

With the drawn front end in the lane, the half-drive lane at tt made 1 error
in 256 bits and the ss lane lost 8.6 ps of setup margin. Magic gave sp and
sn about 84 fF of wiring each, against 8 fF estimated on the schematic, and
at the 500 ohm sense load that is a time constant of 42 ps against a pulse
of 60 to 80 ps. The largest part was the capacitors' Metal5 bottom plates,
which carried sp and sn, with about 20 fF each to the substrate and 8.6 fF
between the two plates, 0.6 um apart. The switches' sp and sn tracks,
0.21 um apart, added 5.4 fF between the two nodes, and the input pair's
gate bars, 0.225 um from the substrate ties, about 4 fF each to vss. The
top plates are now on sp and sn and the bottom plates on the winding, which
drives them at a few ohms. The capacitors stand 0.78 um further apart, the
tracks are spread and the ties moved away from the bars. sp and sn now
carry 58 fF each, 11.9 fF of it between them, and the half-drive lane at tt
gave 0 errors with 67 ps of setup margin (run record
2026-12-20-rx-frontend-layout, section 10). The nominal ss lane did not gain
from it: its setup margin was 112.4 ps, against 114.3 ps before the change
and 122.9 ps on the schematic, and the amplifier's own nodes (a, tail and
out, with 59, 64 and 30 fF of wiring) were left as drawn.

8.7 Mismatch samples drawn anew
-------------------------------

The merged netlist of the drawn front end holds its devices in another order
than the schematic, so at each mismatch sample of the lane the front end's
devices get other draws.
On the two new ss samples the lane fails: at sample 1 the model bench stops
before the transistor run, because the untrimmed clock receiver of its paths
deck follows no pulse (note 7.21), and at sample 2 the logic does not finish
training on the model and the lane counts 29 errors in 256 bits. Both ff
samples give 0 errors. Turning the capacitors round moved sample 2 from 63
to 29 errors and left sample 1 as it was. The causes are the receiver's lack
of sensitivity margin under mismatch and the model's untrimmed receivers at a
sample, which the repair of the receiver chain takes (design review, R23 and
R26), so prbs_mismatch stands in signoff/pending until then.

8.8 Planted fault lost to a clash of KLayout runs
-------------------------------------------------

In the second whole run with the drawn block, the build of the DAC sign
fault failed with a missing file /tmp/via_stack_code_pre.py, so the fault
counted as not caught. The kit's PCell library writes each preprocessed
module under a fixed name in the temporary folder, loads it and deletes it,
and the two DAC faults redraw the block side by side. Six KLayout runs of the
script started together failed twice in six. The Makefile now gives every
KLayout run a temporary folder of its own (TMPDIR), and four started
together all passed.

8.9 Wire to rx_restore lost with the front end's estimates
----------------------------------------------------------

The drawn front end lost its estimated wire loads, and with them cwo, the
10 fF of the 50 um Metal2 route from its out pin to rx_restore. That route
lies outside the drawn block, so the extraction does not hold it, and every
bench ran the route with no load from the first drawn runs on. The estimate
now sits on rx_restore's input (cwi), which every bench that joins the two
blocks instantiates. With it the whole CI run at 8b08f2b gave the half-drive
lane 3 errors in 256 bits (27.2 and 13.2 ps of margin, against 0 errors and
67.3 and 138.7 ps without it) and the ss lane 101.3 ps of hold margin
(112.1 ps without it), and both ss mismatch samples stopped in the model
bench. The earlier figures of notes 8.6 and 8.7 were made without the load.
The amplifier's output is a high-impedance node, and 10 fF there costs the
chain pulse height it has no margin for, which is the receiver's own fault
(design review, R23) and not mended here.

8.10 Reference transistor drawn as fingers
------------------------------------------

The first drawing of rx_dacref split xn1 into four 1.75 um fingers and xn2
into two. LVS compares total width, so it matched and the front end's own
sign-off passed, but xn1's Vgs sets the DAC unit, and the narrow fingers
raised the trim range and step by 6 to 7 % at every corner (74.97 against
70.74 mV and 1.551 against 1.447 mV at tt). xn1 is now one turned 7 um
finger and xn2 one 4 um finger, as in the schematic, and the extracted trim
figures equal the schematic's.

8.11 Via cuts on a bus that was not drawn
-----------------------------------------

The first build of the new array had six Metal4 enclosure faults (M4.c1) on
d0, d1, g0 and g1. A via3 was drawn at the bus end of every line, but a net
whose lines fall in one column gets no bus. A cut is now drawn only where its
bus is.

8.12 Half of xm4 on no net
--------------------------

LVS found one PMOS group too many and a floating drain, because the Metal4
bus that joins xm4's two columns had been left out of the new bus table. The
n1 and a buses are now in that table.

8.13 Metal1 area at a lone gate contact
---------------------------------------

One M1.d fault stood at xn1's gate, where the contact and its via pad came to
under 0.09 um^2. The contact now takes the wider pad of the other lone
contacts.


9. Logic flow
=============

The notes below come from the runs of the run records "Both logic halves
through the stock OpenROAD flow" and, from note 9.8 on, "The sized RX logic
through the stock OpenROAD flow in one routing pass". Every figure is from
the flow's routed layout.

9.1 Reset crossing bound counted the tree's latency
---------------------------------------------------

The first timing repair after the clock tree of myscoil_rx stopped at
-1.27 ns on the reset flops of the FIFO's write side and iterated for
minutes. The reset port's budget is given from its reference pin, which
carries the tree's mean latency, and set_max_delay -ignore_clock_latency still
counted it. The bound on that reset crossing is now one word period (8 ns),
which the two-flop release on the write clock allows.

9.2 Reset recovery at the byte clock
------------------------------------

With the word interface's 2 ns budget, rst_ni missed recovery at the 250 MHz
registers by 0.5 ns once the tree was built, because its buffer tree reaches
4,275 registers. The reset is released by a word-clock flop outside the
logic, and its budget is now 1 ns.

9.3 Routing time of the RX half
-------------------------------

At 45 % utilisation with a 0.3 capacity cut on every layer, pin access ran in
global routing and again in detailed routing (15.5 and 16.6 CPU-min), and the
first detailed pass took 32.8 CPU-min with 7,781 violations, most on Metal2.
At 60 % it took 45.8 CPU-min with 8,468. The detailed router then reused the
access points of global routing (until note 9.7), and global routing cuts
Metal2 by 0.8 and Metal3 by 0.5, which moves vertical runs to Metal4. On trials with the TX
half this took the first pass from 805 violations in 232 CPU-s to 471 in
151 CPU-s. The RX half's first pass then had 4,576 violations in 19.4 CPU-min
and was clean after five passes. The half still takes 96.6 CPU-min in all,
which sets the length of a whole CI run.

9.4 FIFO read path after global routing
---------------------------------------

The path into the FIFO's read register kept -0.04 ns of setup slack at the
slow corner after global routing. Timing repair now works to a setup margin
of 0.1 ns, and the path ends at +0.44 ns.

9.5 Hold buffers on the deserialised bytes
------------------------------------------

myscoil_rx needed 754 hold buffers. rx_byte_i is timed from the ck250_rx
port, while the FIFO's write registers see that clock about 1 ns later
through their tree, and the clk_byte_i and clk_i trees differ by about 0.5 ns.
The budget on rx_byte_i (0.1 to 0.7 ns after the ck250_rx edge at the port)
assumes that des8's word register and ck250_rx leave rx_div on one edge.

9.6 Flow bench started last in the whole run (open)
---------------------------------------------------

The whole CI run at 87b490a took 63.0 minutes, over the 45 that a run may
take. signoff starts the benches in the order of the specification's rows,
and the flow's rows come last, so the flow bench started 23 minutes into the
run, once the transistor lanes and the short benches had left a slot, and its
RX half then routed for 35 minutes with six threads (run record 2026-12-21-flow,
section 5). The RX half cannot route in much less than 20 minutes on eight
threads (note 9.7), so the fix is in when it starts. The sign-off now runs
with two bench runs a core (signoff -j), which takes the short benches
through beside the lanes and starts the flow about ten minutes in, where it
shares the machine with them under nice 5. The first whole run so, with the
flow under nice 10, took 44.7 minutes: the flow's steps up to detailed
routing took 13.6 minutes against 10.5 on an idle machine, and it ended about
five minutes after the last lane. With three runs a core and no nice, the
lanes' block runs took up to 19 minutes under a load of 30, and that run was
stopped at 35 minutes with five lanes still in their transients. OpenROAD's
idle OpenMP threads spun while they waited, which more than doubled the CPU
time of global placement on eight threads, so the flow sets OMP_WAIT_POLICY
to PASSIVE. With the flow under nice 5 the whole run took 47.5 minutes,
still over the 45 allowed: it is bound by its CPU time (about 300 CPU-min on
8 cores) and by the faults, which run after every other check (run record
2026-12-21-flow, section 7). The flow's second routing pass after four
antenna diodes (note 9.7) is the largest item left to cut.

9.7 Pin access and antenna diodes in the RX half
------------------------------------------------

The router's pin access searched the access patterns of every row of abutting
cells, 13,331 groups in the RX half, and took 15 CPU-min. A free site either
side of each cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT of 1) makes every cell its own group, and
the search takes under a CPU-minute. With the padding, a run in which the
antenna repair after routing placed a diode stopped with an assertion in the
detailed router, because -no_pin_access left the new diode without access
points, so the router now finds its own. The same repair sends the router
over the nets near its diodes again, 16 CPU-min for four diodes. A second
antenna repair after global routing, against ratios 30 % below the kit's,
found no net to mend, because the four come from the detailed router's own
wiring, so it was not kept.
The detailed router's two first passes take about 16 CPU-min each whatever
the placement: padding, a lower placement density (0.48) and the synthesis
area script each left 4,000 to 4,500 violations after the first pass, most
of them Metal2 spacing (run record 2026-12-21-flow, section 6).

9.8 Antenna margin without effect on the kit's rules
----------------------------------------------------

A second repair_antennas after global routing with -ratio_margin 50 found no
net on the TX half, although four input nets stood at 58 to 80 % of the
antenna ratio on their global routes. OpenROAD's margin tightens only the
partial ratios, and the kit gives its metal layers a cumulative ratio alone
(200 without diffusion), so the margin changed nothing. This is probably also
why the repair with a 30 % margin of note 9.7 found no net. The flow now
lowers every routing layer's cumulative ratio by 50 % for the length of its
own repair with diodes, puts the kit's ratio back and checks it. The TX half
at 50 % got 9 diodes and the sized RX half 97 (6 from the stock repair), and
both routed in one detailed pass with no antenna violation, which removes the
second pass of note 9.7 (run record 2026-12-21-flow-sized, sections 3 and 4).
The margin does not rule a second pass out: the worst RX net after detailed
routing stood at 70 % of the ratio at a gate where its global route gave 3 %,
because the detailed router wired it otherwise (note 9.9). The repair after
detailed routing therefore stays on, and the bench prints each half's number
of passes.

9.9 Second routing pass at 55 % utilisation
--------------------------------------------

With a floorplan at 55 % in place of 50 %, the sized RX half's core shrank
from 519,172 to 474,197 um^2, but the antenna check after detailed routing
found one net, fifo_byte[87], and the diode of the repair cost a second
routing pass of 5.4 CPU-min, so the half took 34.4 CPU-min against 25.1. On
its global route the net stood at 3 % of the cumulative ratio, and after
detailed routing its wire up to Metal3 covers 305 times the gate's area,
against the 200 allowed without a diode. The detailed router wired the net
otherwise than its global route, and no margin on the global routes can
foresee that. The RX half stays at 50 %, where it routed in one pass. The TX
half, whose routing is light, starts at 52 % (101,810 um^2) and routed in one
pass with 12 diodes (run record 2026-12-21-flow-sized, section 4).

9.10 Goals on the flow's figures
--------------------------------

The project's goals on flow.rx_area_um2, flow.tx_area_um2 and each half's
routing passes failed the goals check of the whole CI run at dfa94e5 with an
error: in a configuration of kind models, signoff's goals read only the
figures of specification rows (spec.*), and the flow bench's own figures have
no row. The goals are gone, and the flow bench itself fails when a half's core
is over its budget or a half routes twice, with tests of its own. The item
stands in signoff/pending as a tool row (flow_goals).

9.11 Flow figures judged by the configuration
---------------------------------------------

The goals of 9.10 could not read the flow's figures, but a row can, as the
lane's crossing spread is bounded. The flow bench now prints each half's
core area and routing passes and judges none of them, and the project's
rows flow_rx_area (at most 550,000 um^2), flow_tx_area (at most 106,262
um^2), flow_rx_route_passes and flow_tx_route_passes (at most one) bound
them. The tool row flow_goals is gone. A flow run with the 7-bit codes gave
524,677 and 101,810 um^2 and one pass a half, with 0.1662 and 0.0484 ns of
slack at the slow and fast corners (flow bench through signoff, outside the
whole run, two threads a half).

10. Long sweeps
===============

10.1 Residual over temperature on one sample of 300 (open)
----------------------------------------------------------

The offset bench at 300 samples a corner (run record 2026-12-21-offset-300,
extracted front end) found ff sample 222, trimmed at -40 C to code 5, at
11.86 mV with its code held at 125 C, against 10 mV. Its offset moves by about
12 mV over temperature, which is the chain's own drift at a held code (the
plan's R23). The same run stopped two flip transients with 'Timestep too
small' on the slow ramp after the rising pulse, and read a raw offset of 0 on
28 samples, where the deck held the interpolated flip point at its bracket's
end. The bench now finds the raw offset and each residual by a search of its
own (note 7.32). On the half-step DAC with its own reference the sweep was
run again (run record 2026-12-22-offset-300): no residual of 900 is over
10 mV (9.80 mV worst, at ss), because the step and its change over
temperature shrank, but the chain's drift at code 0 still reaches 9.05 mV and
makes every worst residual. It goes with the receiver chain's repair. One ff
flip transient stopped with 'Timestep too small' at the same time and node as
on the first sweep.

10.2 Training on the model at ss with fast passives (open)
----------------------------------------------------------

At ss_fast_passives the logic's training on the link model did not complete
in 60 us, while the transistor lane gave 0 errors with the codes it left
(run record 2026-12-21-lane-crossed). The cause was not analysed.

11. Logic size
==============

11.1 Register budget
--------------------

The first RX half held 4,276 register bits, and its stock synthesis took
414,706 um^2 of cells and 917,627 um^2 of core after routing, 2.4 times a
coupler site for each lane. Its word was held three times a lane after the
FIFO, every SAR and checker kept a timer of its own although they run in
lockstep, and each lane counted bit errors in 16 bits. The register bits of
each function are listed below, counted by yosys after proc on the RTL of
each revision (eba04ed and the sized half).

=====================================  =====  =====  ==============================================================
Function                               Today  Built  Reason for what is kept
=====================================  =====  =====  ==============================================================
FIFO memory                            1,024  1,024  8 entries of one byte a lane; 5 to 6 entries are in flight
FIFO read register                     129    0      the gearbox takes the entry under the read pointer directly
FIFO pointers, synchronisers, resets   35     35     gray pointer, its two-flop synchronisers, reset release
gearbox byte pairs and window          902    387    three bytes a lane; with the entry under the read pointer they
                                                     hold the 31 bits that a word at any slip needs
gearbox word register                  257    257    the slipped word on clk_i, one a lane
alignment                              176    129    slip and a count of 8 matches a lane; one shared pacing flop
                                                     replaces a hold counter in every lane
PRBS7 checkers                         368    219    PRBS state, lock run, locked, in-error and passed a lane; one
                                                     10-bit window count for all lanes
error counts                           256    64     4 bits a lane, words in error, saturating
latch synchronisers                    34     34     two flops for each of 17 latch outputs
SAR timers and searches                323    99     one step timer for all 17; votes, trial step and flag each
codes                                  102    119    sign and six magnitude bits of 17 receivers, read by the DACs
start detection and deskew             307    307    one word of delay for lanes that see the start word first
output word and valid                  272    0      data_o is the gearbox word or the deskew word
sequencer                              73     73     state, schedule timer, clock presence, flags
register block                         18     18     enable, idle request, registered read data
total                                  4,276  2,765
=====================================  =====  =====  ==============================================================

The Built column is the half with the trim DAC's half unit, whose codes
hold one bit more for each receiver (17). The SARs' row is unchanged,
because the seventh step still fits the shared timer's 3-bit step count.
The plan's estimate was about 2,400 bits. The built half keeps 256 bits
more in the gearbox's word register, because the byte window moves on every
byte clock and clk_i must take the word at the edge between, and 64 bits
more in the error counts, which the register map keeps.

The TX half holds 692 bits (16:8 gearbox 544, PRBS7 generators 112, schedule
16, controls and registers 20) and is not changed. The lane's stimulus is
made by the same gearbox module, so its timing stays as the transistor lanes
were run. Its word register (256) and the per-lane byte toggles (30 beyond
one) could go in a later revision.

11.2 Cell area
--------------

The stock synthesis of the sized RX half takes 261,584 um^2 of cells, of
which 134,572 um^2 are 2,747 flip-flops, against 414,706 um^2 for the first
half (same flow configuration, speed script). The area script took it to
259,298 um^2 only, so it is not used. The largest remaining blocks, from a
separate synthesis of each module with the kit's typical Liberty, are the
FIFO at 81,200 um^2 (its memory flops, their load-enable multiplexers and
the read multiplexer), the gearbox at 52,900 um^2 and the 16 checkers at
2,000 um^2 each.

11.3 Byte pairs with load enables
---------------------------------

The first sized gearbox kept the FIFO's byte and two byte pairs a lane that
moved only on the byte clock edge between two word edges, so that the
slipped word could be read on clk_i without a register. Its stock synthesis
took 306,054 um^2: the kit has no flip-flop with a load enable, so each of
the 496 pair bits took a multiplexer, and the 16-way select per bit was
mapped to 4:1 multiplexers. The window now shifts on every byte clock with
no enable, clk_i takes the slipped word at the edge between (a half-word
path), and the slip is a four-stage shift. A slip step now reaches the word
one cycle later, so the alignment search compares on alternate cycles.

11.4 Logic within the coupler sites
-----------------------------------

Each die's logic within its 17 coupler sites (0.38 mm^2 of core at a
routable 50 %, about 190,000 um^2 of cells) needs another architecture. The
FIFO is 41 % of the RX half's register bits and 31 % of its cells. With the
forwarded word clock brought into a fixed phase against clk_byte_i by a delay
line trained with the other codes, the bytes could be taken in the RX die's
own clock with one retiming byte a lane and no FIFO. That leaves about 1,820
register bits (the FIFO's 1,059 out, 128 in) and about 187,000 um^2 of cells,
just within the sites. The kit's SRAM macros have a
single port, so they cannot serve a FIFO between two clocks. The other
course is logic placed under the spirals, which the coupler model does not
cover.

12. Lane CPU time
=================

12.1 Step control of the lane transient
---------------------------------------

The lane transient ran at a 25 ps step limit with the default trtol of 7.
Against the same decks at a 5 ps limit it read the setup margin 4.10 ps high
at tt and 6.94 ps high at ss, and the hold margin 4.04 ps low at ss, while
19 % of its time points at tt and 28 % at ff were rejected by the truncation
test, each after a full Newton solve (run record 2026-12-21-lane-cpu,
sections 1 to 3). A 20 ps limit with trtol 14 holds the step at its limit
with few rejected points and reads both margins within 3 ps of the 5 ps run
at tt and ss (tt +1.16 and +1.80 ps, ss +2.71 and -0.19 ps), in 11 % fewer
Newton iterations at tt and 29 % fewer at ff, and 2 % more at ss, where few
points were rejected before. trtol 14 at 25 ps was cheaper still but read the
tt setup margin 4.05 ps low, so it was not kept. At ff the hold margin reads
3.01 ps below the 5 ps run (3.54 ps before).

12.2 Half drive at tt follows the step (open)
---------------------------------------------

The half-drive lane at tt loses 3 bits of 256 at a 25 ps and at a 20 ps step
limit, 1 bit at 10 ps and none at 5 ps, and its hold margin reads 13.2, 33.2,
53.6 and 73.7 ps at those limits (run record 2026-12-21-lane-cpu, section 6).
In half drive the data latch flips on pulses close to its threshold, where
its delay follows the log of the overdrive, so a few ps of integration error
decide whether a late flip still meets its flop. The figures of the pending
rows half_drive and model_agreement_half are therefore partly the step's. No
step limit was changed for half drive, since it would cost the lane_half run
two to three times its CPU time, and a run below 5 ps has not been made.
