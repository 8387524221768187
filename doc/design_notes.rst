=====================
Myscoil design notes
=====================

Each note records a design failure met while building the lane: what was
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

4. Benches and measurement
==========================

4.1 Output redirect in a control line
-------------------------------------

In ngspice's control language a ``>`` inside a ``let`` line is an output
redirect, so a comparison wrote a stray file and returned a wrong value.
Comparisons use ``gt``. Vectors made with ``let`` also vanish when a new
transient makes a new plot, so values that a SAR keeps across runs are held
in ``set`` variables.

4.2 Unknown test in Icarus
--------------------------

Icarus 13 takes ``$isunknown({a, b})`` on a concatenation as true even when
every bit is known, so the word testbench stopped with a false error. The
testbench tests ``(^{...}) === 1'bx`` instead.

4.3 Received run ahead of the sent stream
-----------------------------------------

The first comparison searched only for a receiver that lags the sent stream
from its first bit. The lane leaves its start-up out, so the first compared
word lies well into the stream and the search found no match. The lane now
looks for the received run anywhere in the longer sent stream, which is
generated past the end of the run.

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

4.4 Start-up counted as errors
------------------------------

The first whole run on the final receiver gave one error at tt and 34 at ss,
every one of them in the first 40 ns of the PRBS run. The run starts from an
operating point, where the latch's AC-coupled input has no data history, and
it takes about 40 ns at ss to reach its running level. The lane now runs an
80 ns preamble, as the alignment words precede PRBS7 in the training
schedule, and compares only after it.

4.5 Constant name in a control script
-------------------------------------

The des8 bench first reported 2.718 errors, because a variable named ``e``
collided with ngspice's built-in constant. It was renamed.

4.6 Transient step of the lane
------------------------------

A lane run at tt took about 25 minutes of CPU with a 10 ps step limit, which
put a whole sign-off run over its time budget. The limit was raised to 50 ps
after the same tt lane with 25 ps gave 161.2 ps and 189.8 ps of setup and
hold margin, against 159.1 ps and 191.0 ps with 50 ps, with no error in
either. ngspice still shortens the step at every edge by its truncation
error control.
