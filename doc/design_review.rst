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
     - trim bench, all 127 codes at every corner; offset bench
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
       the drawn block's footprint, 44.98 um by 138.80 um with the capacitors
       (the layout script refuses a block over 45 um by 145 um, and the
       analog configuration bounds its area to 6,525 um^2)
     - built

4. Review of the logic, model and corners
=========================================

A reading of the landed logic, model and corners (the receiver netlists, the
offset bench, the lane command, the shared block runs, the package's imports,
the pending list and the run records), with a whole CI run on a fresh clone,
found eight more cases. The following table gives each case as it stands in
this repository. R20 and R23 to R26 belong to the receiver chain's repair over
supply and temperature, which is not built yet, and their rows stand in
signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R19
     - Block runs and training results were kept under the sign-off's build
       folder and handed to any later bench whose deck text matched, so the
       model benches and the half-drive lane never made their own runs, and
       a kept result could stand in for a run that would now fail.
     - breaks the independence of benches
     - Nothing is kept between benches or runs. Each bench makes its own
       block runs and training in its own run folder.
     - the shared-run module and its reads removed; a test that runs one
       deck in two bench folders and finds nothing written outside them; the
       CPU time of every bench from a whole CI run (run record
       2026-12-20-bench-cpu)
     - built
   * - R20
     - The receiver chain follows its pulses only at the three sign-off
       corners. At ss and 27 C or -40 C neither receiver follows, and at ff,
       1.14 V and 125 C the pulse bench counts errors.
     - breaks the clock-to-data goal and prbs at ss below 125 C
     - Currents from the reference, a kit resistor beside each feedback gate,
       hysteresis from a capacitor ratio, a budget at ten points.
     - the rows receiver_temperature and receiver_fast_hot_low on the rx_pulse
       bench, which runs in CI at the ten points; ss at 125 C with bcs
       passives outside CI (run record 2026-12-21-receiver-chain)
     - open (receiver_fast_hot_low met on the drawn front end; ss at -40 C
       and 27 C and ff at 27 C and 125 C miss; a transmitter current held
       within 6.2 to 8.8 mA and a chain with the amplifier's tail on vdd were
       tried and not kept, design note 3.18)
   * - R21
     - The package imported in a circle (blocks from lane, lane from model,
       model from lane), so the model could not be imported without the
       lane command.
     - costs every change to the timing plan
     - The timing plan and corner reader, the ngspice runner and the lane
       netlist sit in low modules. Data flows one way from the block runs to
       the lane comparison.
     - a test that builds the package's import graph and fails on a cycle
       (itself tested on a planted cycle); the model and lane benches at tt
       gave the recorded figures after the move (run record
       2026-12-20-one-way-package)
     - built
   * - R22
     - With nothing shared, the whole run cannot hold 180 CPU-min.
     - costs every landing
     - The whole run must stay within 45 minutes on 8 cores; the 180 CPU-min
       and 30-minute aims stay open with their figures.
     - the CPU and wall time of each whole CI run, recorded with each landing
     - open (pending rows ci_cpu and ci_wall: 201.6 CPU-min and 32.7
       minutes in the whole CI run at 8b08f2b, 220.5 and 35.6 at 6c39c65)
   * - R23
     - The trimmed receiver has no sensitivity margin under mismatch. On the
       offset bench no rising pulse flips the latch on 6 of 30 samples at tt
       and 12 of 30 at ss, because the run-mode DC gain pushes the restore
       stage towards a rail.
     - breaks prbs at ss on a mismatch sample
     - The run-mode DC gain from the amplifier input to the latch input is
       bounded, and the smallest pulse that flips the trimmed latch is held
       to 20 mV each way.
     - the rows sensitivity_rising and sensitivity_falling on the offset
       bench, whose flip search reaches 1.8 V at the generator and prints its
       resolution (design note 7.32)
     - open (every sample now prints a figure but one at ss; worst 60.5,
       94.9 and 49.8 mV rising at tt, ss and ff)
   * - R24
     - An absolute receiver delay budget fails at ss with a perfect bias and
       misses the real risk, the data receiver against the clock receiver.
     - breaks the plan's own table
     - The budget holds the data-to-clock receiver delay difference within
       20 ps, with trim codes of opposite sign.
     - the skew bench at nine points and the goal
       clock_data_delay_change_ps
     - not built yet
   * - R25
     - An inverter held at its trip has about 0.1 V for both overdrives at
       ss, 1.14 V and -40 C, so it can take no series current source.
     - breaks the bias plan at slow-cold
     - The restore stages stay inverters held by transmission-gate feedback,
       the amplifier takes its current without a stacked tail, and each
       stage's headroom sum is written before its netlist.
     - the rows of R20 and R23; the headroom sums and the tried chains in
       the design notes (sections 3.16 and 3.17)
     - open (sums written; the chain with the amplifier's tail on vdd holds
       every point on the pulse bench but moves the restore stage 0.2 V off
       its trip at ss, run record 2026-12-21-chain-repair, section 4; not
       kept)
   * - R26
     - The model agrees with the transistors only at nominal full drive:
       39 to 300 % off on the mismatch samples and 69 % in half drive, and
       training does not finish at the second ss sample.
     - breaks the model row where training needs it
     - The model's receiver delay is taken against overdrive at each
       sample's trimmed code and drive mode, from the same netlist and seed.
     - the rows model_agreement_mismatch and model_agreement_half
     - not built yet

5. Review of the drawn front end, the flow and the datasheet
============================================================

A reading of the drawn front end, the flow and the datasheet, with a whole CI
run on a fresh clone at eba04ed, found five more cases. The following table
gives the four that the sizing of the logic, the lane's measurements and the
offset bench take. R31 belongs to the model on every sample, which is not
built yet, and its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R27
     - The RX logic holds 4,276 register bits in 917,627 um^2 of core, 2.4
       times a coupler site for each lane, with the word held three times a
       lane and a timer in each of 17 SARs and 16 checkers. Its routing took
       88 of a whole run's 307 CPU-min, 16 of them a second detailed routing
       after four antenna diodes, and the run took 45.7 minutes.
     - breaks the case against vias; costs every landing
     - A register budget with a reason for each function (design notes,
       section 11), 2,748 bits with the FIFO kept at 8 entries; antenna
       diodes placed after global routing; the lane transient's step
       control checked against a 5 ps step.
     - the project's rows flow_rx_area, flow_tx_area, flow_rx_route_passes
       and flow_tx_route_passes on the flow bench's figures (R34); the
       logic bench's cases
       ck250_early_drift and ck250_late_jitter; the CPU of every bench in
       the whole run's record (run record 2026-12-21-whole-run)
     - built
   * - R28
     - prbs_mismatch, met on the schematic, failed at both ss samples of the
       drawn front end, where the model bench's untrimmed paths decks
       stopped before the lane; the ss hold margin was 101.3 ps and the
       half-drive lane erred.
     - breaks prbs at ss on a mismatch sample
     - The paths decks run each receiver at the code its SAR settles on at
       the sample; every margin at least 120 ps.
     - prbs_mismatch at both ss and ff samples; the project's goals of
       120 ps on the four margin rows
     - open (both ss samples reach their lanes; sample 2 loses 34 bits,
       design note 7.31)
   * - R29
     - The data crossings at the retiming flops spread over 73, 158 and
       437 ps at tt, ss and in half drive against 100 ps budgeted.
     - breaks margin at ss and in half drive
     - The lane prints the spread; the receiver's repair holds it within
       100 ps at full drive.
     - crossing_spread_ps from every lane run, with tests on known spreads;
       the project's rows crossing_spread and crossing_spread_mismatch
     - open (155.0 ps at ss, 212.1 and 534.5 ps at the ss samples)
   * - R30
     - The offset bench printed a raw offset of exactly 0 on 5 of 90
       samples, where its interpolation was held at a bracket's end.
     - hides the raw offset beside the residual
     - The raw offset and each residual are found by a search of their own,
       a bisection of a current injected at the sense nodes.
     - test cases whose flip point lies outside its code's bracket, which
       must not print 0, and one with a known offset (tests of the offset
       bench); the offset rows at 30 samples a corner
     - built

6. Review of the receiver chain's repair attempts and the sized logic
=====================================================================

A reading of the fifteen receiver chains tried, the transmitter tried on
them and the sized logic, with a whole CI run on a fresh clone at 2e8ef91,
found three more cases, listed in the following table. R32 belongs to the
transmitter, which is not changed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R32
     - The bridge current step runs from 3.18 mA at ss, 1.14 V and -40 C to
       11.65 mA at ff, 1.26 V and 125 C, so the pulse at the sense nodes
       runs from 30.7 to 105.5 mV and its opposite lobe from 0.15 to 0.46 of
       the main one, and no fixed latch threshold lies above the ff lobes
       and under the ss pulse.
     - breaks every receiver row at the ends of process, supply and
       temperature
     - The pulse is held at the transmitter and budgeted where it is
       received, at least 45 mV and at most 1.8 times the lowest point's,
       with a lobe of at most 0.35, at the ten points of the chain's budget.
     - project rows on the pulse bench's pulse and lobe at the ten points;
       receiver_temperature and receiver_fast_hot_low
     - not built yet
   * - R33
     - The SAR's sign-only read leaves a whole step, the step was a 28th of
       the sense bias and grew 1.43 times from -40 to 125 C, the chain's
       own offset drifts over temperature, and one ff sample of 300 read
       11.86 mV with its code held; the model took one mean step, so its
       codes could sit a step or two from a transistor SAR's.
     - breaks offset_residual at 300 samples; blocks R32
     - A half unit below the five binary units (127 codes), the units on
       rx_dacref (a Vgs over rhigh core whose slope follows the loads' gm),
       the residual budgeted in four lines, the model reading sp - sn at
       all 127 codes, and the mismatch samples of the new devices taken as
       the design's.
     - trim_range, trim_step and the project's row trim_step_temperature
       (the mean step at -40 and 125 C within 10 %, 2.7, 5.2 and 2.4 %);
       offset_residual on 30 samples a corner with drift_mv printed; the
       300-sample sweep (run record 2026-12-22-offset-300: worst 5.65, 9.80
       and 7.82 mV); the logic bench's over-range cases at the new full
       scale; a test that every deck applying a code reaches c5
     - built; the chain's drift (up to 9.05 mV against its 2.0 mV line) and
       the nominal ss lane's setup margin at the finer trim (91.0 ps, design
       note 3.23) stay with the receiver chain's repair
   * - R34
     - The flow bench judged its own core areas and routing passes, and a
       'tool:' row stood where a project row of the slice's configuration
       can bound them.
     - a check made outside signoff
     - Project rows on the flow bench's area and routing-pass figures; the
       bench prints its figures and judges none.
     - flow_rx_area, flow_tx_area, flow_rx_route_passes and
       flow_tx_route_passes
     - built
