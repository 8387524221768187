# Offset bench: CPU of the flip trials and a stale operating point between them

Every figure is from the schematic. The deck before is that of commit
7211792, the deck after that of commit d3c03e3 (benches/offset.sp only).

## 1. CPU per sample, side by side

Runs: `signoff sim signoff/<development copy of myscoil.toml> offset --corner C --samples
30 -j 1 --out ...`, once from a copy of commit 7211792 ("before") and once
from a checkout of d3c03e3 ("after"), started together on one core each.
CPU is the user time of the whole command over 30. At tt the before run
overlapped an after run that stopped on its own check (a last step under
10 ns, fixed before the after run below), and the after run overlapped the
ss before run.

The CPU time of each pair is given below (user CPU s of the command).

| Corner | before, 30 samples | after, 30 samples | before a sample | after a sample | change |
|---|---|---|---|---|---|
| tt | 441.7 | 325.7 | 14.7 | 10.9 | -26 % |
| ss | 488.1 | 373.8 | 16.3 | 12.5 | -23 % |
| ff | 450.9 | 330.4 | 15.0 | 11.0 | -27 % |
| all 90 | 1380.8 | 1029.9 | 15.3 | 11.4 | -25 % |

Over the 90 samples of a whole CI run this is 23.0 CPU-min before and 17.2
CPU-min after.

Iteration counts from `rusage` at the end of the deck, tt sample 1, run one
after the other with ngspice alone:

| Count | before | after |
|---|---|---|
| Newton iterations, all analyses | 6975 | 4840 |
| of which in the flip transients | 5434 | 3299 |
| flip time points accepted | 1632 | 856 |
| flip time points rejected | 203 | 190 |
| CPU s (not side by side) | 17.1 | 12.0 |

Of the 4840, the ten DC reads take about 1100 and the four transient
operating points about 440. The forcing edges take about 455 a trial of
the remaining 800.

## 2. Figures

code, raw_mv and residual_mv are equal in all 90 samples (to the printed
digit). The before runs reproduce the whole CI run's per-sample logs of
5330add exactly. The flip figures change because the trials 2 to 4 now
start clean, so the per-sample check of flip_up_mv and flip_down_mv
against the old figures (1 mV or 3 %) fails where a bisection decision
moved by one step (about 3.2 mV at sp - sn). The comparison that decides
whether the new figures are right is against a reference: the old deck
with a 10 ps step and `reset` before each trial, so that every trial starts
from a freshly built circuit (scratch copy, run outside signoff on the
headers that signoff wrote for the same samples; its code, raw_mv and
residual_mv equal the before runs').

The flip figures of the three sets are compared below. A sample counts as
differing when a flip figure moves by more than 1 mV or 3 %, or is printed
in one run and not the other.

| Corner | after against before | before against reference | after against reference |
|---|---|---|---|
| tt | 12 of 30 | 12 of 30 | 2 of 30 |
| ss | 8 of 30 | 7 of 30 | 2 of 30 |
| ff | 10 of 30 | 10 of 30 | 3 of 30 |

Every difference is one bisection step. The old deck run at tt with a 10 ps
step and no `reset` differs from the reference in 21 of 30 samples, by up
to five steps, and one of its samples failed a forcing pulse, so the old
figures were set by the time step rather than by the receiver.

The samples that print no flip figure are counted below.

| Corner | no rising flip, before | after | reference | no falling flip, before | after | reference |
|---|---|---|---|---|---|---|
| tt | 6 | 6 | 6 | 0 | 0 | 0 |
| ss | 12 | 12 | 12 | 11 | 8 | 8 |
| ff | 2 | 2 | 2 | 0 | 0 | 0 |

## 3. Side question probes (tt sample 1, code -2 unless given)

Scratch decks outside the repository, one ngspice process, each probe one
transient ending on a 30 ns step, forcing pulse at 3 ns unless given.

| Probe | generator step | q at 0.95 ns | q at 20 ns | sp - sn peak | latch input before, less vm | pulse at latch input |
|---|---|---|---|---|---|---|
| as in the bench | 1.125 V | low | low | 48.5 mV | 11.3 mV | 203 mV |
| as in the bench | 1.5 V | high | high | 65.0 mV | 11.3 mV | 238 mV |
| as in the bench | 1.8 V | high | high | 78.2 mV | 11.3 mV | 256 mV |
| no forcing pulse | 1.125 V | low | low | 48.2 mV | 0.0 mV | 205 mV |
| no forcing pulse | 1.5 V | high | high | 63.7 mV | 0.0 mV | 244 mV |
| pulse at 9 ns | 1.125 V | low | low | 48.2 mV | 3.6 mV | 204 mV |
| pulse at 9 ns | 1.5 V | high | high | 63.7 mV | 3.6 mV | 243 mV |
| code -1 | 1.125 V | low | low | 47.9 mV | 12.4 mV | 167 mV |
| code -1 | 1.5 V | low | low | 64.1 mV | 12.4 mV | 192 mV |
| code -3 | 1.125 V | high | high | 48.1 mV | 8.4 mV | 268 mV |

The restore output sat at 0.812, 0.745 and 0.642 V before the pulse at
codes -1, -2 and -3. A 2.4 V step (105 mV at sp - sn, twice the search
range) flipped the latch and left it low again by the read, so the
response is not monotonic beyond the range. The stale operating point was
found on tt sample 28 (code 0) with the up step swept over the 15 levels of
the bisection: at a 10 ps step the latch input sat 9.4 mV above vm before
the pulse in the first transient and 48.1 mV in every later one, and the
latch flipped from 0.675 V on; run in fresh processes, 0.6 and 0.675 V both
sat at 9.4 mV and neither flipped.

## 4. Not done

The 35 % CPU aim was not reached (23 to 27 % a sample, 31 % fewer
iterations at tt sample 1). The remaining cost is mostly the ringing after
the forcing edges, the ten DC reads and the four transient operating
points, none of which could be cut without changing the forcing pulse or
the DC figures. The whole CI run was not made, nor pytest beyond
tests/test_bench_decks.py (12 passed). The design notes' section on
run-mode flip thresholds and the run record of the offset, skew and
front-end trim runs still quote the old flip figures.
