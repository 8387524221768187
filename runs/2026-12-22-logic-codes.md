# Logic with 7-bit trim codes, and the flow's figures as rows

The trim DAC's half unit gives each receiver a sign and six magnitude bits.
The SARs now make a sign read and six magnitude steps (32 to 1) and then a
final read, each code register holds {sgn, c5..c0}, and a receiver is
flagged as out of range when it ends at |code| = 63 and the final read still
shows its first sign. The shared step timer's 3-bit step count runs to 7,
so it takes no new register. The flow bench prints its core areas and
routing passes, and project rows judge them.

## 1. Logic bench and tests

| Run | Result | CPU |
|---|---|---|
| `signoff sim signoff/myscoil.toml logic` on the tt record written from the schematic | 0 failures, overrange_flagged 4 (codes 63, -63, 63, -63; the 0.9x cases not flagged), reset_unknowns 0, training 33.09 us, word latency 10 clk_i cycles | 113.6 CPU-s |
| the same on the tt record written again from the drawn front end (make record, commit f278fea) | 0 failures, overrange_flagged 4, reset_unknowns 0 | not recorded |
| planted fault tx_idle_skips_align, applied to a copy | 4 failures (idle_wake does not return to RUN, in both orders) | 134 CPU-s |
| pytest on the logic, SAR, reset, link and flow tests | 110 passed | 33 s wall |

Calibration now ends at 1.65 us against its 4 us deadline; the seventh step
adds 25 cycles (0.2 us). The SAR's own testbench takes an ideal latch with a
1.5 mV step (94.5 mV full scale), and the link testbench's over-range
offsets are 1.08, -1.05 and 0.9 times that full scale. Before the tt record
was written again, the bench was checked on a record made outside the
repository (half the old step, full scale 69.7 mV); no figure of that check
is reported.

## 2. Flow

Both halves went through the stock flow with the 7-bit codes, first with
`WORK_HOME=/tmp/flow_logic NUM_CORES=3 bash flow/run.sh` on one half after
the other, and then through the flow bench (`NUM_CORES=2 signoff sim
signoff/myscoil.toml flow`), which gave the same figures and judged the new
rows.

| Figure | myscoil_tx | myscoil_rx |
|---|---|---|
| cells, without fill | 3,386 | 14,844 |
| flip-flops | 681 | 2,764 (2,747 before) |
| core area (um^2) | 101,810 | 524,677 (519,172 before) |
| utilisation | 0.669 | 0.574 |
| setup, hold slack at the slow corner (ns) | 0.9016, 0.1662 | 0.5574, 0.1679 |
| setup, hold slack at the fast corner (ns) | 2.1786, 0.0484 | 0.8802, 0.0635 |
| routing DRC, antenna violations | 0, 0 | 0, 0 |
| detailed routing passes, antenna diodes | 1, 12 | 1, 88 |
| CPU time of the flow bench, two threads a half (CPU-s) | 290.1 | 1163.3 |

The rows flow_rx_area, flow_tx_area, flow_rx_route_passes and
flow_tx_route_passes were met on that run, with flow_slack_slow (0.1662 ns),
flow_slack_fast (0.0484 ns) and flow_violations (0).
