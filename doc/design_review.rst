==========================
Myscoil design review
==========================

1. Findings on the plan
=======================

The plan was read against the specification by reviewers who had no part in it.
Each finding below is a case that fails in the plan as first written, with the
fix that went into the design and the test or run that covers it. Status is
"built" where that test or run exists in this repository and runs in CI, and
"not built yet" or "still open" where it is still on the pending list.

The first review found nine faults, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - During calibration the forwarded clock is idle, so a read path through
       the retiming flops and des8 shows one stale bit for every SAR step, and
       the released clock latch can clock runt edges into des8.
     - breaks every trimmed row
     - Each receiver's q is read through a two-flop synchroniser on the RX
       die's own clock. clktree holds ck and ckb low while en is low.
     - lane bench: the lane runs from calibration to data and fails if ck or
       ckb crosses mid-supply while rel is high; the logic bench with the
       model's forwarded clock silent during calibration
     - built
   * - R2
     - The receiver's deadlines ran out before the transmitter left idle, one
       alignment word could not serve 15 slips, and CHECK timed from the
       wrong event.
     - breaks training
     - One schedule from the common reset with receiver deadlines, repeated
       alignment word, CHECK counted from the checker's lock.
     - logic bench: normal training, a clock that never comes; the model's
       train_us at every corner
     - built
   * - R3
     - A receiver beyond the trim range ends at code 31 and is reported in
       RUN.
     - breaks logic_overrange
     - Flag a SAR that ends at full scale while its last read still has the
       sign of its first decision.
     - logic bench: receivers at 2, 1.05 and 0.9 times the range, both
       signs
     - built
   * - R4
     - The kit's master-slave flop has its window 86 ps before the clock, so
       the setup side goes negative at ss.
     - breaks margin_setup
     - rflop centres its aperture on its clock pin.
     - rflop bench at every corner with clktree and replica slews; the lane's
       setup and hold margins use its figures at the same corner
     - built
   * - R5
     - The secondary winding shorts the two sense nodes at DC, so the trim DAC
       develops microvolts instead of millivolts.
     - breaks trim range and residual
     - Series MIM capacitors couple the winding to the sense nodes inside
       rx_frontend.
     - trim bench with the coupler's secondary and an idle tx_driver across
       the inputs
     - built
   * - R6
     - A sinking DAC near the sense bias starves a diode load at ss, and a
       plain SAR leaves up to one step of residual.
     - risks trim_step
     - The DAC only adds current, on the side that sgn selects. Residual
       budgeted as one step plus DNL and comparator resolution.
     - trim bench, all 63 codes at every corner; offset bench
     - built
   * - R7
     - Without mismatch every lane code is near zero, so no lane run carries
       DAC current.
     - hides R1 and R5
     - Lane runs on mismatch samples at ss and ff, with codes found on the
       lane's own netlist and seed.
     - prbs_mismatch rows; the lane prints both codes
     - built
   * - R8
     - Leaving IDLE could not reach RUN, and the clock latch can flip on the
       driver's enable edge.
     - breaks the idle mode
     - The TX repeats the alignment word for 9 us after IDLE; the RX re-enters
       WAIT_CLOCK with des8 and the FIFO reset.
     - logic bench: RUN, IDLE, RUN with both wake orders, the clock latch
       flipped on each return, every code kept
     - built
   * - R9
     - The CPU budget left out the faults and the analog configuration.
     - costs CI time
     - Budget of about 180 CPU minutes; block benches under a minute.
     - CI wall time recorded in the README
     - built

2. Second review
================

A second reading of the plan found four more cases. None was simulated when it
was found. The following table gives each case as it stands in this
repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R10
     - Codes found at -40 C are kept at 125 C. The DAC step is a current
       across the 1/gm of a diode load, which rises with temperature while
       the raw offset hardly moves, so a large offset trimmed cold is
       over-corrected hot. The trim bench at tt gives a step of 2.75, 3.09
       and 3.81 mV at -40, 27 and 125 C, so a 24 mV receiver trimmed cold
       keeps about 10 mV hot. An offset bench that trims at the temperature
       where it measures cannot see it.
     - risks offset_residual
     - The offset bench holds each sample's cold code and reports the worst
       residual over the temperature range. A DAC current that tracks the
       sense loads' gm, or a recalibration command in IDLE, follows from its
       result.
     - offset bench: each sample's code is held from -40 to 125 C (worst
       residual 5.37, 9.87 and 6.72 mV at tt, ss and ff)
     - built
   * - R11
     - The two dies have no common wake event. With receiver deadlines counted
       from reset, or with the transmitter woken first, the alignment words
       are over before the receiver looks for them.
     - breaks the idle mode
     - The receiver waits in IDLE without a time-out until the forwarded
       clock returns and counts its deadlines from that event.
     - logic bench: IDLE with the transmitter woken first and the receiver
       12 us later, and the reverse
     - built
   * - R12
     - Each lane's des8 starts its own divider, so two lanes can align a word
       apart and still pass their own PRBS7 check, and a FIFO written on one
       lane's word clock samples the others mid-change.
     - breaks the 16-bit word
     - One resettable divider for all deserialisers, released in step with
       the forwarded clock, and a logic test across all lanes.
     - rx_div in the lane and the des8 bench; the logic bench compares the
       words of all 16 lanes in the same cycle
     - built
   * - R13
     - The transmitter cannot see when CHECK ends, so user data either reaches
       a lane still checking or PRBS7 reaches the user as data.
     - breaks the first data word
     - The transmitter holds PRBS7 past the latest receiver deadline and then
       sends a start word on every lane. Receive-data valid follows that word.
     - logic bench: no valid before the start word, data equal to what was
       sent on every lane
     - built

3. Review of the first lane
===========================

A reading of the landed lane (circuits, benches, the lane command, its run
records and the logs of a whole run) found five more cases. Each was checked
against the files that it names before the fix went in. The following table
gives each case as it stands in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R14
     - A lane run simulated about 476 UI to compare 272 bits, a third of it
       preamble, and the remaining benches would have put a 2-core machine
       past CI's limit.
     - costs every landing
     - The lane runs from calibration to data in one transient and compares
       from the third word edge after clken (297 UI for 256 bits). The
       receivers settle within 19 ns of release. The bench clocks, data and
       aggressor are smooth sources that set no breakpoints, the lane's step
       limit is 25 ps, the offset, skew and lane-offset searches take fewer
       solves, and the benches at one corner share identical block runs.
     - CPU time of every bench from the run's logs, recorded in the README
       and in the run records (2026-12-20-cpu-time for paired runs)
     - open: a lane at tt took 15.0 to 15.65 CPU-min, and the whole run
       177.9 to 186.4 CPU-min in 27.2 to 29.0 minutes, in three runs of the
       same code on 2026-12-20 (pending rows lane_cpu and ci_cpu, after three
       recorded rounds of cuts)
   * - R15
     - ckb came from ck's input node through an always-on pass gate, which
       replica carried only as load, so ckb rose about 38 ps early at ss.
     - breaks margin_setup at ss
     - clktree takes ck from the clock latch's q and ckb from its qb through
       identical stages. replica is a half-width copy of one half. The clock
       receiver's duty error is bounded on a clock-pattern bench.
     - rflop bench with both flops at every corner (ck-to-ckb spacing error
       under 0.6 ps); the lane's margins at every corner; the skew bench
     - built
   * - R16
     - The aggressor ran the data's own PRBS7 at an offset, the comparison
       searched 225 offsets and two word orders, and no transistor run crossed
       from calibration to data.
     - breaks every prbs row
     - The aggressor runs PRBS9 from the RTL. The comparison takes the des8
       order and offsets less than one word either side of the stated
       latency. The lane runs from the calibration state through the logic's
       sequence in one transient and fails on a clock edge at des8 while rel
       is high.
     - pytest cases in which the aggressor's bits and the data one word late
       count as errors; the lane run
     - built
   * - R17
     - The lane embedded the rflop bench with its own typical model line, so
       the ss and ff flop windows were typical ones.
     - overstates margin_setup and margin_hold
     - An embedded deck keeps only the corner's header and netlist, and a
       redefinition of a subcircuit in any log fails the run.
     - pytest on a log with that warning; the lane prints the rflop figures
       of its own corner
     - built
   * - R18
     - Two 9 pF coupling capacitors (77.5 um square) do not fit beside the
       spiral on a 150 um pitch.
     - breaks the layout
     - 3 pF a side at a 500 ohm sense load, which keeps the pulse tail's time
       constant at 1.5 ns. A device area budget of about 5,850 um^2 against
       6,525 um^2 of strip is kept beside the capacitors.
     - the lane and pulse bench at every corner with the resized front end;
       the drawn block's size (not drawn yet)
     - built on the schematic; layout not drawn yet
