=================
Myscoil datasheet
=================

1. The slice
============

Myscoil is a vertical I/O slice for face-to-back die stacks in IHP SG13G2
1.2 V CMOS. A slice carries 16 data lanes and one forwarded clock lane between
two stacked dies at 2 Gb/s per lane, with half-rate (1 GHz) clocking. Each
lane crosses through a pair of stacked spirals (2.3 nH, k = 0.25 at 20 um) in
place of a signal via, which leaves the through vias for power, ground and
heat.

The transformer passes only edges. On the TX die an 8:1 CMOS serialiser (ser8)
feeds an H-bridge current driver (tx_driver) whose output impedance is set by
diode-connected devices. Each transition reaches the RX die as a short current
pulse, which a low-impedance current sense, a self-biased amplifier, a restore
stage and a latch turn back into NRZ. A binary-weighted current DAC at the
sense nodes trims the receiver offset, and the training logic finds the code
of all 17 receivers after reset with the drivers idle. The forwarded clock
uses the same driver, coupler and receiver, launched a quarter clock period
after the data. Its latch drives the ck and ckb halves of the clock tree,
which clock retiming flops (rflop) on both edges into a 1:8 deserialiser
(des8). One resettable divider (rx_div) makes the word clock of all 16
deserialisers.

The data lane and the clock lane are shown below.

::

  TX die                                    channel             RX die
  word[7:0]  +------+  +-----------+ tp,tn +---------+ rp,rn  +-------------+  +------------+  +----------+  +---------+
  250 MHz -->| ser8 |->| tx_driver |======>| coupler |=======>| rx_frontend |->| rx_restore |->| rx_latch |->| replica |--> dq, dqb
             +------+  +-----------+       +---------+        | sense, amp  |  +------------+  +----------+  +---------+
                                             ^ ap,an          | dac, bias   |                                    |
                                             aggressor        +-------------+                               +----v-----+
                                                                                                            | rflop x2 |-> des8 -> q[7:0]
  clock lane: mux2 on ck1g_q -> tx_driver -> coupler -> rx_frontend -> rx_restore -> rx_latch -> clktree -> +----------+
                                                                                     q, qb     ck, ckb        rx_div -> ck250_rx

The parts of the slice and the form in which each is verified are listed
below.

=====================================  ==========================================================
Part                                   Form
=====================================  ==========================================================
ser8, clkbuf, mux2, tx_driver          transistors, hand-written SPICE on the kit's devices
coupler                                lumped channel model of two spirals and an aggressor
rx_frontend                            drawn from the kit's PCells, simulated from its extraction
rx_restore, rx_latch, replica          transistors, schematic
clktree, rflop, des8, rx_div           transistors, schematic
other 15 data lanes                    logic (RTL) and link model only
logic of both dies                     SystemVerilog RTL, simulated in Icarus
=====================================  ==========================================================

One data lane and the clock lane are built at transistor level and simulated
in ngspice 45. Schematic blocks carry estimated wire loads. The other 15 data
lanes exist in the logic and in the bit-by-bit link model, and load the clock
tree as the clock pins and wire of their flops. The implementation of the
logic is given in section 9.


2. Pins and word interface
==========================

Both dies must leave reset together and take their clocks from the same stack
reference, because the RX die meets the TX die's open-loop schedule with
deadlines counted from reset (section 4). Each die's logic has a plain
register port (6-bit address, 16-bit data, write enable), whose read data is
registered and valid one clk_i cycle after the address.

2.1 TX die (myscoil_tx)
-----------------------

The ports of the TX die's logic are listed below. Lane k uses bits 16k+15 to
16k of a word bus and bits 8k+7 to 8k of a byte bus.

================  =====  ===  ==========  ========================================================
Port              Width  Dir  Clock       Meaning
================  =====  ===  ==========  ========================================================
clk_i             1      in               125 MHz word clock
clk_byte_i        1      in               250 MHz byte clock (ck250), twice clk_i with rising edges aligned
rst_ni            1      in   async       reset, active low
data_i            256    in   clk_i       user words of lanes 0 to 15, taken while ready_o is high
ready_o           1      out  clk_i       user data taken, high from the word after the start word
ser_o             128    out  clk_byte_i  bytes to ser8 d0..d7 of each lane, low byte of a word first
drv_en_o          1      out  clk_i       en of the 16 data drivers
clk_en_o          1      out  clk_i       en of the clock lane's driver
half_o            1      out  clk_i       half of all drivers (CTRL bit 1)
reg_addr_i        6      in   clk_i       register address
reg_we_i          1      in   clk_i       register write enable
reg_wdata_i       16     in   clk_i       register write data
reg_rdata_o       16     out  clk_i       register read data
================  =====  ===  ==========  ========================================================

2.2 RX die (myscoil_rx)
-----------------------

The ports of the RX die's logic are listed below. Receiver 16 is the clock
lane's. The parameter SettleCycles (16 by default) is the number of clk_i
cycles that a trim engine waits after each code change before it reads.

================  =====  ===  ==========  ========================================================
Port              Width  Dir  Clock       Meaning
================  =====  ===  ==========  ========================================================
clk_i             1      in               125 MHz word clock of the RX die
clk_byte_i        1      in               250 MHz byte clock, twice clk_i with rising edges aligned
rst_ni            1      in   async       reset, active low
q_i               17     in   async       latch output q of receivers 0 to 16
rel_o             1      out  clk_i       rel of all 17 latches
code_o            119    out  clk_i       trim code of receiver k on bits 7k+6 to 7k, {sgn, c5..c0}
clken_o           1      out  clk_i       en of clktree
div_rst_o         1      out  clk_i       rst of rx_div, also clears the word FIFO
ck250_rx_i        1      in               250 MHz word clock from rx_div
rx_byte_i         128    in   ck250_rx_i  des8 q0..q7 of each lane, q0 on the lowest bit
data_o            256    out  clk_i       received words of lanes 0 to 15
valid_o           16     out  clk_i       word of lane k valid
reg_addr_i        6      in   clk_i       register address
reg_we_i          1      in   clk_i       register write enable
reg_wdata_i       16     in   clk_i       register write data
reg_rdata_o       16     out  clk_i       register read data
================  =====  ===  ==========  ========================================================

2.3 Word interface
------------------

A word is 16 bits of one lane, sent bit 0 first. The TX die takes a word from
each lane at each rising edge of clk_i while ready_o is high, and its 16:8
gearbox hands ser8 the low byte and then the high byte on clk_byte_i. ser8
sends d0 first. On the RX die des8 loads q0..q7 with the oldest bit in q0 on
the rising edge of ck250_rx. The bytes cross to the RX die's clk_byte_i
through an 8-entry gray-pointer FIFO, and an 8:16 gearbox with a bit slip for
each lane rebuilds the words on clk_i.

The words are sent as they are, without scrambling or coding. At ss the slice
is claimed only for runs of equal bits no longer than seven, as in PRBS7,
because after longer runs the lane loses bits there (section 10).

valid_o rises in the same clk_i cycle for all lanes that passed training, one
word after the last lane saw the start word. data_o therefore carries the
words of all lanes as they were sent together. A lane that is flagged or
failed never asserts valid_o. data_o and valid_o are driven from the
gearbox's word register and the one-word deskew register through a
multiplexer, without an output register, and settle within the 2 ns output
budget before each clk_i edge. The logic bench (RTL of both dies in Icarus
against the link model's committed tt parameter record, whole CI run at e602114)
checks that data_o equals data_i on each valid lane, that the words
of all lanes arrive in the same cycle and that no valid word comes before the
start word, with 0 failed checks. Two of its cases put the ck250_rx edge 20 ps
before and 20 ps after the clk_byte_i edge, drift it from one side to the
other over 2,000 edges and jitter it within 30 ps either side, and compare
2,000 words on every lane with no lane leaving RUN.

The latency from a word on data_i to the same word on data_o is 10 clk_i
cycles (80 ns) in the logic bench's normal training case, whose channel holds
each lane's bits for 40 to 55 bit times in place of ser8, the coupler, the
receiver and des8. The analog part is planned at 11 UI at tt, from the start of a bit's ser8 slot
to the ck250_rx edge that loads the bit into q0 of the word register, and the
lane bench searches less than one word either side of it. The clock path's
delay against the data path's moves it by one bit at ss and at ff (latency
offset -1 and +1 in the lane bench of the whole CI run at e602114), and the
bit slip absorbs that.

2.4 Analog pins between logic and slice
---------------------------------------

The signals between each die's logic and the transistor slice are listed
below. The lane bench drives the logic outputs through 1 kohm with 100 ps
edges, and its figures assume that drive.

==========  =================  ==========================  ===================================================
Logic port  Slice pin          Block                       Function
==========  =================  ==========================  ===================================================
ser_o       d0..d7             ser8 of each lane           byte taken on a rising edge of ck250, d0 sent first
drv_en_o    en                 tx_driver of each lane      high drives the bridge, low stops its current
clk_en_o    en                 tx_driver of the clock      as drv_en_o, for the clock lane
half_o      half               tx_driver of all lanes      high turns off one of the two equal legs
rel_o       rel                rx_latch of all receivers   high releases the latch, and q follows the chain's offset
code_o      sgn, c5..c0        rx_frontend                 sign and magnitude, sgn = 1 for a negative code
clken_o     en                 clktree                     low holds ck and ckb low
div_rst_o   rst                rx_div                      high holds the shared word-clock divider in reset
q_i         q                  rx_latch of each receiver   asynchronous, read through a two-flop synchroniser
ck250_rx_i  ck250_rx           rx_div                      word clock of all 16 des8
rx_byte_i   q0..q7             des8 of each lane           word register, on ck250_rx
==========  =================  ==========================  ===================================================

The trim code has 127 levels from -63 to +63. c0 is a half unit and c1 to c5
are 1 to 16 units. A positive code raises q, and a receiver whose q is high
at code 0 is therefore trimmed to a negative code. The trim DAC only adds
current, on the side that sgn selects, and its units mirror a reference of
their own (rx_dacref), so that its step holds over temperature.


3. Modes
========

3.1 Full and half drive
-----------------------

The slice runs in full drive after reset. CTRL bit 1 of the TX die sets half
drive on all drivers, which turns off one of the two equal legs of each bridge
and halves the current step. The logic switches drive on a running link
without retraining (logic bench, whole CI run at e602114). The errors and the
energy a bit of each mode are listed below, from the lane and lane_half
benches of the whole CI run at e602114 (transistors with the extracted front
end, 256 bits of PRBS7 at 2 Gb/s compared). The energy is that of the data
lane and one sixteenth of the clock path, against the specification's 10 pJ a
bit at tt.

==========  ==================  =================  =================
Mode        tt                  ss                 ff
==========  ==================  =================  =================
full drive  0 errors, 5.30 pJ   0 errors, 4.38 pJ  0 errors, 6.73 pJ
half drive  20 errors, 3.99 pJ  not run            not run
==========  ==================  =================  =================

Full drive keeps the specification's 100 ps of sampling margin on each side of
the retiming edge at tt and ff, and at ss on the hold side only (section 5.1).
Half drive kept 38.5 ps before the edge and -25.2 ps after it at tt, with
the receivers trimmed to code 1. In half drive the data latch flips on pulses
close to its threshold, so the trim's residual and the simulator's step decide
which bits are lost. With the 5-bit DAC at code 0 the lane lost 3 bits, and
the same deck with a 5 ps step limit lost none (run record "CPU time of the
transistor lane", section 6).

Half drive is a stretch row of the specification, and it misses on the drawn
front end. The chain has no pulse-height margin for the halved pulse once the
route from the front end to rx_restore carries its 10 fF estimate (design
notes, note 8.9). Before that load was restored the half-drive lane at tt gave
0 errors with 67.3 and 138.7 ps of margin (run record "Receiver front end
layout", section 10.5). Half drive should not be used until the receiver chain
is repaired.

3.2 IDLE
--------

IDLE stops the data and clock drivers and keeps all trim codes, and no
calibration is needed to return. The TX die enters IDLE while its CTRL bit 2
is high, from any state. The RX die enters IDLE on a rising edge of its CTRL
bit 1 from any state after calibration, or by itself when the forwarded clock
stops or the FIFO runs dry while words are expected. A TX die that goes idle
alone therefore puts the RX die into IDLE through the lost clock. In IDLE the
RX die holds the divider out of reset and clktree enabled, so that it sees the
forwarded clock return. The energy drawn in IDLE was not measured.

The dies have no common event for leaving IDLE. The TX die leaves IDLE when
its request is cleared and repeats the alignment word for 9 us, sends PRBS7
for 18 us and then the start word. User data thus follows from 27 us after the
TX die wakes. The RX die waits in IDLE with no time-out. When the forwarded
clock returns it sets its timer to the schedule's 6 us and counts the later
deadlines from there. The two wake orders behave as listed below.

============  =================================================================================
Wake order    Behaviour
============  =================================================================================
TX first      The forwarded clock returns and the RX die leaves IDLE as soon as it sees it, whether
              or not its request has been cleared. Clearing the RX request afterwards has no effect.
RX first      The RX request is cleared while the clock is stopped, and the RX die stays in IDLE
              until the TX die wakes and the clock returns.
============  =================================================================================

In either order the RX die resets the divider and the FIFO, aligns and checks
the lanes again and returns to RUN with the codes it had. The clock latch can
come back in the other state, which moves all lanes by one bit, and the bit
slip takes it up. The logic bench (whole CI run at e602114) covers both orders
with 12 us between the two wakes and a flipped clock latch on each return. An
RX die whose request is cleared while the clock never stopped leaves IDLE at
once.


4. Training
===========

4.1 Schedule
------------

The TX die runs an open-loop schedule from reset, and the RX die meets it with
deadlines counted from the same reset (or from the clock's return after IDLE).
The schedule of the sequencers is listed below, in us from reset. The TX times
and RX deadlines are counts of 8 ns clk_i cycles in the logic.

=========  ================================  ==========================================  =================================
Time (us)  TX die                            RX die                                      RX deadline
=========  ================================  ==========================================  =================================
0 to 6     data and clock drivers off        CAL: rel high, 17 trim engines in parallel  4 us, else the receiver is flagged
6 to 15    clock on, alignment word 0xF948   WAIT_CLOCK: divider and FIFO reset, then    clock and filled FIFO by 7 us,
           on every lane                     clken, then ALIGN by bit slip on each lane  every lane aligned by 15 us
15 to 33   PRBS7 on every lane               CHECK: 1024 error-free words a lane, in a   lock by 16 us, done by 32 us
                                             window opened once every lane is locked
from 33    start word 0x00FF, then user      RUN from the start word, valid_o per lane
           data (ready_o)
=========  ================================  ==========================================  =================================

In CAL each receiver's trim engine reads q through the synchroniser, takes the
majority of 7 reads at each step, finds the sign and six magnitude bits and
makes a final read one code beyond the result. The 17 engines share one step
timer, so they finish together. In CHECK one window of 1024 words, opened once
every lane is locked or at the lock deadline, serves all 16 checkers. A lane
that stays locked through it with no word in error has passed. While a lane
has not, the window opens again, until the done deadline. In WAIT_CLOCK the RX die resets
the divider with clktree held low, releases the reset four clk_i cycles later
and raises clken four cycles after that. The divider thus starts on the first
forwarded edge, and no runt edge reaches it. A missed deadline sends the lanes
concerned to FAIL, and a missing clock or a flagged clock receiver sends all
lanes there.

The time until all 16 lanes are valid is 33.09 us at tt, ss and ff, against
the specification's 50 us. It comes from the model, with the RTL sequencers
run against the link model of each corner (model bench, whole CI run at e602114).
The training trace below shows the two sequencers on the link
model's committed tt parameter record, drawn by the trace command.

.. image:: training_trace.png
   :alt: Trim codes, lane states and sequencer states from reset to RUN on the link model at tt

4.2 Registers
-------------

The TX die's registers are listed below. Unlisted addresses and bits read as
zero.

=======  ======  ====  ======  =====  =========================================================================
Address  Name    Bits  Access  Reset  Field
=======  ======  ====  ======  =====  =========================================================================
0x00     CTRL    0     rw      1      enable, low holds the drivers off and the schedule in OFF
                 1     rw      0      half drive on all drivers
                 2     rw      0      idle request
0x01     STATUS  2:0   ro      1      schedule state: 0 off, 1 quiet, 2 alignment word, 3 PRBS7, 4 start word,
                                      5 user data, 6 idle
                 4     ro      0      data drivers enabled
                 5     ro      0      clock lane driver enabled
                 6     ro      0      user data taken (ready)
=======  ======  ====  ======  =====  =========================================================================

Setting enable again after it was cleared restarts the TX schedule from the
quiet state. The RX die's registers are listed below.

============  =======  ======  =====  ==============================================================================
Address       Name     Access  Bits   Field
============  =======  ======  =====  ==============================================================================
0x00          CTRL     rw      0      enable (reset 1)
                               1      idle request (reset 0)
0x01          STATE    ro      2:0    sequencer state: 0 OFF, 1 CAL, 2 WAIT_CLOCK, 3 ALIGN, 4 CHECK, 5 RUN, 6 IDLE,
                                      7 FAIL
                               4      forwarded clock present
                               5      FIFO filled
                               6      calibration late (not all receivers done by 4 us)
                               7      no forwarded clock by its 7 us deadline
                               8      clock receiver flagged in CAL
0x02          TRAINED  ro      15:0   lane passed CHECK
0x03          RUN      ro      15:0   lane valid
0x04          FAIL     ro      15:0   lane failed or flagged
0x05          RANGE    ro      15:0   lane receiver flagged in CAL (out of range, or not done by the CAL deadline)
0x06          TIMER    ro      12:0   schedule timer in 8 ns cycles
0x08 to 0x0B  SLIP     ro      15:0   bit slip of lanes 4n to 4n+3, 4 bits each
0x10 to 0x20  CODE     ro      6:0    {sgn, c5..c0} of receivers 0 to 16
0x30 to 0x3F  ERRORS   ro      3:0    PRBS7 words in error of lanes 0 to 15, saturating at 15, cleared at each training
============  =======  ======  =====  ==============================================================================

Clearing the RX enable holds the sequencer in OFF, and setting it again
restarts training from CAL. The clock-present flag sets after four clk_i
cycles in which the FIFO's write pointer moved and clears after eight in which
it stood still.

4.3 Over-range flag
-------------------

A receiver is flagged when its trim engine ends at full scale (code -63 or
+63) and a last read still shows the sign of its first decision, or when it
has not finished by the 4 us CAL deadline. A flagged data receiver sets its
bit in RANGE and FAIL, its lane stays out of RUN and never asserts valid_o,
and its code is kept for reading in CODE. A flagged clock receiver sets STATE
bit 8 and fails all lanes. The logic bench (whole CI run at e602114) flags the
receivers at 2 and 1.05 times each side's full scale of the DAC's table, of
both signs (4 flagged, each at code -63 or +63), and does not flag those at
0.9 times.

After training, the integrator should read FAIL, RANGE and STATE. Where STATE
bit 6 is clear, a flagged data receiver has an offset beyond the trim range
(at least 71.2 mV on the smaller side, section 6), far outside the worst raw
offset of the offset bench (26.42 mV, section 6). The lane should then be
taken as defective and its traffic mapped to the other lanes. A flagged clock
receiver leaves the slice with no forwarded clock, and the slice cannot be
used. A second training needs both dies restarted together, since the RX die
calibrates with the drivers off and counts its deadlines from the restart. A
common reset does that. A restart through the two CTRL enable bits was not run
on the logic bench.


5. Timing
=========

5.1 Sampling margins
--------------------

A sampling margin is how far the retiming edge can move toward one side before
rflop captures a wrong bit. It includes rflop's setup or hold time. The worst
margins over both flops and all 256 compared bits are listed below, from the
lane bench of the whole CI run at e602114 (transistors with the extracted
front end), against the specification's 100 ps on each side. The lane
transient runs at a 20 ps step limit with trtol 14, which reads both margins
within 3 ps of a 5 ps step at tt and ss (run record "CPU time of the
transistor lane", section 3).

=====================================  =====  =====  =====
Figure                                 tt     ss     ff
=====================================  =====  =====  =====
setup margin, before the edge (ps)     174.9  91.0   194.5
hold margin, after the edge (ps)       161.6  105.0  170.5
crossing spread at the flops (ps)      85.2   173.4  76.7
model against transistors (%)          3.6    24.7   0.6
rflop setup at its pins (ps)           38.1   53.1   32.9
rflop hold at its pins (ps)            33.9   54.3   36.0
=====================================  =====  =====  =====

The rflop window is from the schematic, measured by the lane bench's own rflop
run at the same corner. The model's agreement is on the worse side, and the
specification allows 20 %. The crossing spread is the peak-to-peak spread of
the data crossings at the flop pins against the next clock edge, over the
compared bits, which the timing budget holds to 100 ps at full drive. On the
two ff mismatch samples the lane gave 187.9 and 174.5 ps, and 204.7 and
175.4 ps, with 0 errors. ss sample 2 gave 104.2 and 118.5 ps with 0 errors,
and ss sample 1 stopped in the model's block runs (section 10).

The ss setup margin misses the specification's 100 ps. The logic trims the
nominal ss lane's receivers to code 3, which leaves 0.17 mV of the chain's
offset, and there the lane keeps 91.0 ps. At code 2 (1.47 mV left), where the
5-bit DAC had left it, the lane keeps 123.8 ps, and a DC current of half a
unit at code 2 gives the margin of code 3, so the chain's run-mode timing
follows the residual by about 25 ps a half step (design notes, note 3.23,
and run record "Nominal ss lane against its trim code, half-step DAC"). The
receiver chain has no overdrive margin for it (section 10).

The timing budget for each side of the retiming edge at the slow corner is
listed below, with the lines that a measurement replaces. The crossing spread
stands for the receiver's rise and fall difference, ISI and crosstalk, half of
it on each side. rflop's hold at ss, 1.14 V and -40 C (87.8 ps, schematic, run
record "Crossed corners of the short benches") lies outside the sign-off
corners, and the last column shows what it leaves there with the budget's
other lines.

==============================================  ======  ======  ==========  ================
Line (ps)                                       budget  budget  ss, with    ss -40 C, hold,
                                                setup   hold    measured    measured rflop
                                                                lines
==============================================  ======  ======  ==========  ================
half UI                                         250     250     250, 250    250
receiver rise and fall, ISI and crosstalk       50      50      86.7, 86.7  50
static skew                                     20      20      20, 20      20
random jitter over the run                      10      10      10, 10      10
rflop setup or hold at its pins                 60      60      53.1, 54.3  87.8
margin left                                     110     110     80.2, 79.0  82.2
==============================================  ======  ======  ==========  ================

The hold side at ss keeps 5.0 ps over the specification's 100 ps. Each clktree
half carries a 19 fF MIM capacitor on its gate output that replica does not
copy, which delays ck and ckb by 46 ps at ss, 29 ps at tt and 19 ps at ff and
places the ss edge near the middle of its eye (run record "Clock delay for the
ss sampling margin", schematic).

The eye at the rflop pins at each corner is shown below, drawn from the
waveforms of the lane bench in the whole CI run at e602114 (transistors with
the extracted front end) and folded on the forwarded ck and ckb edges after
start-up.

.. image:: eye_tt.png
   :alt: Eye of dq and dqb at the rflop pins, lane at tt

.. image:: eye_ss.png
   :alt: Eye of dq and dqb at the rflop pins, lane at ss

.. image:: eye_ff.png
   :alt: Eye of dq and dqb at the rflop pins, lane at ff

5.2 Clock-to-data delay
-----------------------

The clock-to-data delay is the mean time from a data transition at a rflop d
pin to the next ck or ckb edge, over the 15 transitions of the skew bench's
pattern, with both receivers trimmed at each point. The figures are listed
below, from the skew bench of the whole CI run at e602114 (transistors with
the extracted front end).

==============  =========  =========  =========
Delay (ps)      -40 C      27 C       125 C
==============  =========  =========  =========
tt, 1.2 V       281.0      278.2      276.7
ss, 1.14 V      no figure  no figure  284.6
ff, 1.26 V      269.0      270.2      no figure
==============  =========  =========  =========

The six points with a figure lie between 269.0 and 284.6 ps, within the
specification's change of 40 ps. Three points give no figure, and the row is
therefore not met. At ss at -40 C and 27 C neither receiver latch follows its
pulses, and at ff and 125 C one of the 15 data transitions is missing (design
notes, note 3.15, and run record "Receivers at slow-cold and at ss room
temperature"). The slice is therefore not claimed at ss below 125 C, nor at ff
and 125 C.

5.3 Timing margin at an estimated error rate
--------------------------------------------

A 256-bit transistor run proves no low error rate, and ngspice adds no device
noise in a transient. The error rate is therefore estimated by the link model,
which runs 100,000 bits of PRBS7 with a PRBS9 neighbour at each corner from
block simulations made at that corner, and draws a dual-Dirac bathtub for each
retiming flop. The deterministic part is the spread of the model's margins.
The random part is Gaussian, from the assumptions listed below.

==============================  =================================================================
Assumption                      Value
==============================  =================================================================
random jitter                   3.0 ps rms, clock and data paths together, assumed and not simulated
input noise of each receiver    0.250, 0.336 and 0.197 mV rms at tt, ss and ff
noise to time                   input noise over the slope of the decision pulse at its threshold,
                                for the data and the clock receiver
total random spread at tt       3.1 ps rms, as printed on the bathtub below
error needs a transition        each side's rate scaled by the stream's transition density
==============================  =================================================================

The input noise comes from the .noise run of the model bench's block runs
(whole CI run at e602114 at tt, and a run of the same block runs at ss and ff outside
it), as the output noise that the run prints, integrated from 10 MHz to
20 GHz at the front end's output, over the gain that it prints from the
amplifier input to that output at 2 GHz. The bathtub at tt below is from the
same run.

.. image:: bathtub.png
   :alt: Bathtub of both retiming flops from the link model at tt

The width of the bathtub at an estimated 1e-12 error rate, for the worse of
the two flops, is 0.566 UI at tt, 0.314 UI at ss and 0.671 UI at ff (model
bench, whole CI run at e602114), against the stretch row's 0.25 UI. These are
estimates from the model. At ss the model's 100,000-bit run counts 192 errors
at the trimmed code 3, which the bathtub's Gaussian tails do not show
(section 5.1).

Outside CI the model was run over 1,000,000 bits at each corner with the
5-bit DAC (make model-long, run record "Link model over a million bits"), and
not again with the half-step DAC. It counted 0 errors
at tt, ss and ff, and its margins and widths at 1e-12 equal those of the
100,000-bit runs. The model adds no noise to its bit stream, and the stream
of PRBS7 data with a PRBS9 neighbour repeats every 64,897 bits, so the count
is no statistical bound on the error rate.


6. Electrical
=============

The specification asks for 1.14 to 1.26 V (1.2 V with 5 %) and -40 to 125 C.
The slice is signed off at the three corners listed below. The crossed corners
and the points that section 10 lists are outside what is claimed.

======  =======  ==========  ===================  ================
Corner  Process  Supply (V)  Temperature (C)      Passives
======  =======  ==========  ===================  ================
tt      tt       1.2         27                   typical
ss      ss       1.14        125                  wcs
ff      ff       1.26        -40                  bcs
======  =======  ==========  ===================  ================

The energy a bit of each mode is listed in section 3.1. The trim and offset
figures, referred to the amplifier input, are listed below. The trim figures
are from the trim bench over all 127 codes, and the mean step over the codes
-24 to 24 at -40 and 125 C. The offset figures are from the
offset bench, with 30 mismatch samples a corner, each trimmed at its corner's
temperature and held from -40 to 125 C. The raw offset and each residual are
found by a bisection of a current injected at the sense nodes, to 0.05 mV of
sp - sn. Both benches ran in the whole CI run at e602114 on transistors with
the extracted front end.

===========================================  ======  ======  ======  ======================
Figure                                       tt      ss      ff      Limit
===========================================  ======  ======  ======  ======================
trim range, smaller side of zero (mV)        70.74   73.26   74.48   at least 45
largest step between adjacent codes (mV)     1.45    1.45    1.59    at most 6
mean step at -40 C (mV)                      1.29    1.24    1.37
mean step at 125 C (mV)                      1.33    1.30    1.40
change of the mean step (%)                  2.7     5.2     2.4     at most 10 (project)
residual offset after trim, worst (mV)       4.17    7.10    5.74    at most 10
raw offset before trim, worst (mV)           26.42   25.32   25.18   at most 45 (stretch)
offset drift at code 0, -40 to 125 C (mV)    5.01    7.93    4.77
===========================================  ======  ======  ======  ======================

The DAC has a half unit below its five binary units, and its units mirror
a reference of their own (a Vgs over an rhigh resistor), so that the step
follows the sense loads' gm over temperature rather than the sense bias
(design notes, notes 3.19 to 3.22). Outside CI the offset bench was run at
300 samples a corner (make offset-300, run record "Receiver offset over 300
mismatch samples, half-step DAC", extracted front end). The worst residual
was 5.65 mV at tt, 9.80 mV at ss and 7.82 mV at ff, none over the 10 mV
limit, and the worst raw offset 26.4, 25.3 and 25.2 mV.

The residual is bounded by one DAC step, because the trim engine reads only
the sign, and the half unit makes that step 1.45 to 1.59 mV at most. Codes
are found at one temperature and held over the whole range, and the residual
figures include that. The largest part of the worst residuals is the
chain's own offset drift at code 0 over temperature, up to 9.1 mV on the 300
samples, from the amplifier's mirror load (design notes, note 3.19).


7. Coupler
==========

The coupler is the project's own lumped model of two stacked square spirals (5
turns of TopMetal2, 100 um outside, 2.3 nH each) with k = 0.25 at 20 um,
skin-effect ladders, interwinding capacitance and substrate shunts. A third
spiral on the TX die stands for the nearest neighbouring coupler, one site
pitch of 150 um away in a 4 by 5 array of coupler sites, and is driven by the
benches with PRBS9. Its coefficients on the main inductors come from a Neumann
filament model (-0.0101 to the primary, -0.0087 to the secondary) and are not
scaled down to the stacked pair's 0.25, so that crosstalk is not understated.
They are negative because the neighbour sits in the return flux outside the
spiral.

The coupler bench (channel model, whole CI run at 8b08f2b) gives the figures
below, from an ngspice .ac run through scikit-rf.

=============================================  =========
Figure                                         Value
=============================================  =========
S21 at 1 GHz, 50 ohm differential ports (dB)   -18.79
aggressor coupling coefficient to secondary    -0.0084
=============================================  =========

The coefficient is taken from the inductance matrix at 100 MHz, where the
ladders' internal inductance is included. S21 against frequency is shown
below. The coupler passes only edges, so S21 rises with frequency up to a peak
at a few GHz and falls beyond it.

.. image:: coupler_s21.png
   :alt: Coupler S21 from 100 MHz to 20 GHz with 50 ohm ports

The substrate resistivity is assumed (50 ohm cm) because the kit's files do
not state one, and the RX die is taken as thinned so that the spirals are
20 um apart.


8. Drawn receiver front end
===========================

rx_frontend, with its two 3 pF coupling capacitors, the sense loads, the
amplifier, the trim DAC, the DAC's reference and the bias, is drawn by one
KLayout script from the
kit's PCells and stands in a strip 45 um wide beside its spiral. The
capacitors stand side by side at the top with their top plates on the sense
nodes sp and sn, and the circuit sits below them, mirrored about the strip's
axis. Its figures are listed below, from the analog configuration's run in the
whole CI run at e602114, on Magic's netlist.

==================================================  =====================================
Figure                                              Value
==================================================  =====================================
width and height (um)                               44.98 by 138.80, against 45 by 145
area (um^2)                                         6243, against 6525
ports                                               inp, inn, sgn, c0..c5, out, vdd, vss
DRC errors under the kit's deck                     0
LVS in netgen                                       75 devices and 12 ports match
wiring capacitance, whole block (fF)                426.2
largest trim step of the front end alone (mV)       1.45, 1.45, 1.59 at tt, ss, ff
==================================================  =====================================

The kit's antenna rules were not run, density rules were not run on this
block, and only capacitance is extracted, with no wire resistance.

The wiring capacitance of the sense nodes is listed below. It is the sum of
the wiring capacitors on each net in Magic's netlist of the block (make
extract at e602114, extracted layout).

=============================  =======  =======
Coupling                       sp (fF)  sn (fF)
=============================  =======  =======
all wiring                     58.7     57.1
to the other sense node        12.0     12.0
to vss                         12.7     12.4
to vdd                         13.1     13.6
to vbp                         5.1      5.4
to its own winding (inp, inn)  4.7      4.7
to out                         1.7      1.9
=============================  =======  =======

The route from the front end's out pin to rx_restore lies outside the drawn
block and is not extracted. Its estimate, 10 fF for 50 um of Metal2, sits on
rx_restore's input in all benches. The amplifier's output is a high-impedance
node, where a longer route costs pulse height. Magic extracts each finger as a
separate device (384 transistors), and the slice's benches simulate a netlist
in which each group of equal fingers is one instance with its count as m (71
instances), which is matched against the schematic in each run.

.. image:: rx_frontend_layout.png
   :alt: Layout of rx_frontend, coupling capacitors at the top and the circuit below


9. Implementation of the logic
==============================

Each half of the logic is taken through the kit's stock OpenROAD flow by one
script (flow/run.sh, ``make flow``), from the same RTL file list that the logic
bench compiles. The flow synthesises with the kit's standard cells, places,
builds the clock trees, routes and times the routed layout at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a 5 % derate on
every delay. The constraints give each half its 125 MHz word clock and 250 MHz
byte clock, and the RX half the forwarded ck250_rx into its FIFO. The FIFO's
gray pointers, its memory read and the q synchronisers are bounded as
crossings, and every analog pin has its budget beside it in the constraints.
The RX half holds 2,765 register bits: an 8-entry FIFO of one byte a lane,
a byte window and a word register a lane for the bit slip, one word of deskew
a lane, one step timer for the 17 trim engines and one check window for the
16 checkers, and 7-bit trim codes (design notes, section 11). The figures
of each half are listed below, from the flow bench of the whole CI run at e602114
(routed layout, the
flow's own extraction). The antenna diodes are placed after global routing,
and each half routes in one detailed pass.

==========================================  ===========  ===========
Figure                                      myscoil_tx   myscoil_rx
==========================================  ===========  ===========
standard cells, without fill                3,386        14,844
flip-flops                                  681          2,764
core area (um^2)                            101,810      524,677
utilisation after repair                    0.669        0.574
setup and hold slack, slow corner (ns)      0.90, 0.17   0.56, 0.17
setup and hold slack, fast corner (ns)      2.18, 0.05   0.88, 0.06
routing DRC and antenna violations          0, 0         0, 0
detailed routing passes, antenna diodes     1, 12        1, 88
==========================================  ===========  ===========

The area of the slice for each of its 17 lanes is listed below. The coupler
site is the 150 um pitch of the spirals. The drawn front end stands within
it, in the strip beside its spiral, and each die's logic is shared over its
17 lanes.

==========================================  ===========  ===========
Area a lane (um^2)                          TX die       RX die
==========================================  ===========  ===========
coupler site                                22,500       22,500
of which the drawn front end                             6,243
share of the logic's core                   5,989        30,863
total                                       28,489       53,363
==========================================  ===========  ===========

The worst slack over both halves is 0.166 ns at the slow corner and 0.048 ns
at the fast corner, both hold. The kit's KLayout DRC deck and LVS were not run
on the flow's layout, and the logic is not signed off as a drawn block. The
register outputs to the slice (codes, rel, clken, the divider reset) assume
2 ns of the word period outside the logic, and the deserialised bytes arrive
within 0.1 to 0.7 ns of the ck250_rx edge at the RX die's logic.


10. What is not claimed
=======================

No error rate is proved by transistor runs. Each lane run compares 256 bits of
PRBS7 after the deserialiser, and ngspice adds no device noise in a transient.
The error rates given here are estimates of the link model, with the jitter
and noise of section 5.3. The channel is modelled by the project, and no
compliance with any interface standard is claimed.

The rows that are still open, with the best figure of each, are listed below.
Stretch rows are marked as such.

.. list-table::
   :header-rows: 1
   :widths: 22 52 26

   * - Row
     - Status and best figure
     - Run
   * - PRBS7 on the mismatch samples
     - ss sample 2 and both ff samples give 0 errors of 256. ss sample 1
       stops in the model's block runs, where its trimmed clock receiver
       lets ckb wander by 309 ps.
     - whole CI run at e602114
   * - sampling margin before the edge
     - 91.0 ps at ss, against 100 ps, with the receivers trimmed to code 3
       (123.8 ps at code 2). tt and ff keep 174.9 and 194.5 ps.
     - whole CI run at e602114, and run record "Nominal ss lane against its trim code, half-step DAC"
   * - model agreement
     - 24.7 % at ss against 20 %. 3.6 and 0.6 % at tt and ff.
     - whole CI run at e602114
   * - margins on the mismatch samples (stretch)
     - None at ss sample 1, 104.2 and 118.5 ps at ss sample 2. 187.9 and
       174.5 ps, and 204.7 and 175.4 ps, at ff.
     - whole CI run at e602114
   * - crossing spread at full drive (project row)
     - 173.4 ps at ss and 142.3 ps at ss sample 2, against 100 ps. 85.2 and
       76.7 ps at tt and ff, 78.2 and 60.2 ps at the ff samples.
     - whole CI run at e602114
   * - margins of at least 120 ps (project goals)
     - 91.0 ps setup and 105.0 ps hold at ss; the ss samples as above.
     - whole CI run at e602114
   * - clock-to-data delay change
     - No figure at ss -40 C, ss 27 C and ff 125 C. The six other points lie
       within 269.0 to 284.6 ps.
     - whole CI run at e602114
   * - receiver over temperature
     - 0 errors of 175 at tt -40, 27 and 125 C and ff -40 C. 7 and 4 errors
       at ff 27 C and 125 C, 7 at ss 125 C (trimmed to code 3) and 155 at
       ss 27 C. At ss -40 C the latch never follows its pulses. At ff,
       1.14 V, 125 C the pulse bench counts no error (a met row).
     - rx_pulse bench, whole CI run at e602114, extracted
   * - rflop at ss, 1.14 V, -40 C
     - Hold of 87.8 ps against the 60 ps of the timing budget.
     - run record "Crossed corners of the short benches", schematic
   * - sensitivity to rising pulses
     - The worst of 30 trimmed samples is 61.3, 94.0 and 50.7 mV at tt, ss
       and ff, against 20 mV. One ss sample flips on no rising pulse up to
       1.8 V at the generator, the search's reach.
     - offset bench, whole CI run at e602114, extracted
   * - sensitivity to falling pulses
     - The worst of 30 trimmed samples is 48.5, 76.3 and 28.4 mV, against
       20 mV.
     - offset bench, whole CI run at e602114, extracted
   * - half drive (stretch)
     - 20 errors of 256 at tt, with 38.5 and -25.2 ps of margin and crossings
       spread over 489.5 ps.
     - whole CI run at e602114
   * - model agreement, half drive
     - 1809 % against 20 %.
     - whole CI run at e602114
   * - model agreement, mismatch samples
     - 3.3 and 2.4 % on the ff samples, 43.5 % on ss sample 2 and none on
       ss sample 1, against 20 %.
     - whole CI run at e602114
   * - offset over 300 samples
     - The residual is within 10 mV on all 900 samples (9.80 mV worst at
       ss), but the chain's own drift at code 0 reaches 9.1 mV against the
       2.0 mV of the residual budget's line, and one ff flip transient
       stopped.
     - run record "Receiver offset over 300 mismatch samples, half-step
       DAC", extracted
   * - lane at the crossed corners
     - With the 5-bit DAC, at ss, 1.14 V and -40 C the lane stops before its
       transient, because neither latch follows its pulses, and at ss,
       1.14 V, 125 C with fast passives the logic's training on the model
       does not complete within 60 us. fast_hot_low and ff_slow_passives
       give 0 errors of 256 with every margin over 100 ps. Not run with the
       half-step DAC.
     - run record "Transistor lane at the crossed corners", extracted

The receiver chain biases each stage by the supply against two thresholds, so
at slow-cold its currents fall 5 to 6 times and neither receiver follows its
pulses (design notes, notes 3.15 to 3.17). Fifteen chains with their currents
taken from a reference were tried on the pulse bench at the ten points of the
chain's budget, and none follows its pulses at every point (run record
"Receiver chain at ten points"). The transmitter's current step follows
temperature and process by 3.7 times over those points. A driver that held it
within 6.2 to 8.8 mA, and a chain that then followed its pulses at every
point on the pulse bench, were tried and not kept (design notes, note 3.18,
and run record "Transmitter current and receiver chains tried on it"). The sensitivity rows, the ss mismatch
samples and half drive share one cause, the receiver's lack of sensitivity
margin under mismatch (design review, R23), and so does the ss setup margin,
which follows the trim's residual by about 25 ps a half step. The mending of
the receiver chain over supply and temperature is not built, so the slice is
claimed only at tt and ff of section 6, in full drive, on the nominal devices
and the two ff mismatch samples, and at ss with 91.0 ps of setup margin and
only for runs of equal bits no longer than seven. At ss the data latch flips
late on the first pulse after a longer run, and the lane loses the bits that
follow.

The tool row on the width and height of the drawn block is open as well. It
does not bear on the silicon, and the drawn block's width and height are held
by its layout script.
