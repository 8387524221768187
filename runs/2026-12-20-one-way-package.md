# One-way imports in the link model's package, and no shared results

The link model's package is layered so that data flows one way: block runs
give the parameter record, the link equations run on it, training and the
bathtub follow, and the lane compares its transistors with the result. The
lane's timing plan and the corner reader sit in one module at the bottom,
which every other step imports. No bench reads a result that another bench
or an earlier run made: each one makes its own block runs and training in
its own $SIGNOFF_DIR. This answers R19 and R21 of the design review. Every
figure below is from the schematic, with the circuits of commit 7932b90.

## 1. Modules

Each module and the package modules that it imports (at the top level or
inside a function) are given below, lowest first.

| Module | Contents | Imports from the package |
|---|---|---|
| plan | bit and word rates, bench edges and phases, the logic's sequence, latency, receiver counts, code bits and levels, run length, the corner reader | none |
| spice | ngspice runner, log check, printed figures, embedded bench bodies | none |
| measure, stimulus, coupler, bathtub, spiral | unchanged | none (stimulus is imported by netlist, blocks and lane) |
| imports | import graph of a package and its cycles | none |
| netlist | lane ports, logic control sources, lane netlist, control script, lane deck, probes | plan, stimulus |
| link | parameter record, link equations, analog side of the logic bench | plan |
| logic_bench | training on the RTL | link (inside a function) |
| blocks | block runs, rflop window, parameter fit | plan, spice, netlist, coupler, link, stimulus, measure |
| model | training, bathtub, model margins and the model's error against the lane | plan, blocks, link, logic_bench, bathtub |
| lane | transistor lane, word comparison, lane figures, the model and lane command | plan, spice, netlist, model, measure, stimulus |
| eye | eye at the rflop pins | plan, netlist, measure |
| trace | training trace | logic_bench |

The names were moved as given in the following table. Nothing else in the
moved code was changed.

| From | To | Names |
|---|---|---|
| lane | plan | UI, WORD_PERIOD, FIRST_CK250_RISE, WORD_START, SEND_START, CLOCK_EDGE, DATA_EDGE, CONTROL_EDGE, SOURCE_OHMS, CONTROL_OHMS, LOAD_F, AGGRESSOR_DELAY, MAX_STEP, PHASES, REL_FALL, EN_RISE, RST_FALL, CLKEN_RISE, COMPARE_FROM, COMPARED_WORDS, LATENCY_UI, CODE_BITS, code_levels, run_stop, simulated_ui, words_needed, aggressor_bits_needed, Corner, corner_from_environment |
| link | plan | RECEIVERS, LANES, CLOCK_RECEIVER, CODE_LIMIT |
| blocks (own copies, same values) | plan | UI, CLOCK_EDGE, DATA_EDGE, SOURCE_OHMS, CONTROL_OHMS |
| lane | spice | check_log, run_ngspice (now given the work folder), figures, embedded_body, defined_subcircuits |
| lane | netlist | UPPER_LEVELS, PROBES, lane_ports, control_pwl, lane_netlist, control_script, lane_deck |
| lane | blocks | rflop_window |

Before the move, blocks imported lane, lane imported model inside its
command, and model imported lane and blocks, so blocks, lane and model
formed one cycle. The check in tests/test_imports.py parses every import of
the package with ast and reports each group of modules that import one
another. It reports that group on the package of commit 7932b90 and none
on the package now, and it is tested on two cases of its own in
tests/cases (three modules in a cycle through a top-level, a function-level
and a relative import, and three modules without one).

## 2. Results no longer shared

The following were removed:
- myscoil/reuse.py, which kept deck outputs and training results under build/signoff/NAME/shared, and its tests.
- The reuse argument of the ngspice runner, and the claim and store around training in model.train.
- The module-level caches (functools.lru_cache) on link.response_by_ui and link.clock_offsets_ps.

The runner tests that reuse's tests held (a known divider figure, a failed
deck) are now in tests/test_spice.py, with one that runs the same deck in
two bench folders under a build/signoff tree and checks that every run
simulates and that nothing is written outside its own folder. The analog
side keeps its clock offsets for each residual it meets within one
training, as part of the object that the training builds, and the block
decks of one bench still run side by side (three at a time).

## 3. Checks

The commands below were run on the working tree, on a machine shared with
two other jobs.

| Check | Command | Result |
|---|---|---|
| tests before the change | `.venv/bin/python -m pytest -q tests` | 400 passed |
| tests after the change | `.venv/bin/python -m pytest -q tests` | 399 passed (15 reuse tests gone, 5 runner tests and 9 import tests added) |
| deck text | every deck builder of both trees on the same corner, netlist and inputs (lane deck, lane netlist, both paths decks, launch deck, DC deck) | identical to the byte |
| model bench | `signoff sim signoff/myscoil.toml model --corner tt --samples 0 -j 3 --out build/pkg` | met, no deck taken from elsewhere |
| lane bench | `signoff sim signoff/myscoil.toml lane --corner tt --samples 0 -j 3 --out build/pkg` | met, no deck taken from elsewhere |

The figures of both benches against the tt column of the results table
(the whole CI runs of commits 00bcc3e, 4f17bd3 and 35a33e4) are given
below. The last three model figures are compared with the model run at tt
with the 15 ps paths decks (run record "CPU time of the paths decks, rflop,
skew and the lane's data sources", section 2).

| Figure | Before | Model bench | Lane bench |
|---|---|---|---|
| train_us | 33.11 | 33.114 | 33.114 |
| timing_margin_ui | 0.632 | 0.631551 | 0.631551 |
| trim codes (data, clock) | 0, 0 | 0, 0 | 0, 0 |
| rflop setup and hold (ps) | 38.1, 33.9 | 38.097, 33.902 | 38.097, 33.902 |
| errors | 0 of 256 | | 0 of 256 |
| setup_margin_ps | 176.6 | | 176.58 |
| hold_margin_ps | 165.0 | | 164.997 |
| energy_pj | 5.28 | | 5.28449 |
| model_error_pct | 4.0 | | 3.9843 |
| model_setup_margin_ps | 194.87 | 194.866 | 194.866 |
| model_hold_margin_ps | 158.42 | 158.423 | 158.423 |
| threshold_mv | 9.10 | 9.10 | 9.10 |

Every figure is the same within the digits printed before.

## 4. CPU time at tt

The CPU seconds of each bench with nothing shared are given below, from
the command's own figures and `/usr/bin/time -v` on the signoff command.
The figures with shared results are those of the whole CI run of commit
00bcc3e and the two runs of the same code after it (run record "CPU time
of the sign-off benches", section 9), in which the model bench ran after
the lane at the same corner.

| Bench | Part | Shared (CI) | Nothing shared |
|---|---|---|---|
| model | block runs with rflop, training and link | 2.6 to 2.8 | 222.3 |
| model | whole command, user plus system | | 229.3 (2 min 5 s wall) |
| lane | block runs with rflop, training and link | 244.9, 250.8 | 216.0 |
| lane | lane transient | 691.2, 688.0 | 634.6 (2.14 CPU-s a UI) |
| lane | whole command, user plus system | 898 to 939 | 858.3 (12 min 31 s wall) |

The lane at tt made its own block runs before as well, because it ran
first, so its CPU time is not changed by the removal. The model bench at
tt now takes about 220 CPU-s more than with shared results, as much as the
first model run of the record's section 7 (159.7 CPU-s and 63.8 for
rflop). The CPU time of one deck varied by up to 30 % between runs on this
machine, and these runs were not made side by side with the CI runs.

## 5. Not run

The ss and ff corners, the half-drive lane, the mismatch samples, the
planted faults and a whole CI run were not run, so the added CPU time of a
whole run (the model benches at ss and ff, the half-drive lane's block runs
and the DAC fault's model runs) is not measured here.
