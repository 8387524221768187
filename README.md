# Myscoil

Myscoil is a vertical I/O slice for face-to-back die stacks in IHP SG13G2 1.2 V CMOS. A slice carries 16 data lanes and one forwarded clock lane at 2 Gb/s per lane with half-rate (1 GHz) clocking. Each lane crosses between the dies through a pair of stacked spirals (2.3 nH, k = 0.25 at 20 um) instead of a signal via, so the through vias are kept for power, ground and heat. The transmitter is an 8:1 CMOS serialiser and an H-bridge current driver. The transformer passes only the edges, and the receiver turns each current pulse back into NRZ with a low-impedance current sense, a self-biased amplifier, a restore stage and a latch. A binary-weighted current DAC at the sense nodes trims the receiver offset. The forwarded clock uses the same driver, coupler and receiver, launched a quarter clock period after the data, and clocks retiming flops on both edges into a 1:8 deserialiser.

## 1. Block diagram

The data lane and the clock lane are shown below. One data lane and the clock lane are built at transistor level.

```
 TX die                                      channel             RX die
 word[7:0]  +------+  +-----------+  tp,tn +---------+ rp,rn  +-------------+  +------------+  +----------+  +---------+
 250 MHz -->| ser8 |->| tx_driver |=======>| coupler |=======>| rx_frontend |->| rx_restore |->| rx_latch |->| replica |--> d, db
            +------+  +-----------+        +---------+        | sense, amp  |  +------------+  +----------+  +---------+
 ck250 ck500 ck1g ^                          ^ ap,an          | dac, bias   |                                     |
 (clkbuf)                                    aggressor        +-------------+                                +----v----+
                                                                                                              | rflop x2 |-> des8 -> q[7:0]
 clock lane: mux2(0,1) on ck1g_q -> tx_driver -> coupler -> rx_frontend -> rx_restore -> rx_latch -> clktree -> +----------+   ck250_rx
```

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machines, together with ngspice 45, Icarus Verilog and Python 3.11. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification stand in `signoff/pending`, a whole run ends `SIGNOFF OPEN`.

The lane at the typical corner is run with the following command.

```
make lane
```

The tests, the whole sign-off run and the pending list are run with the following command, which is also what CI runs.

```
make check
```

Single benches run at one corner with `make trim CORNER=ss`, `make rflop` and `make coupler`. `make plots` redraws the committed figures from the last runs.

## 4. Repository

The repository is laid out as given in the following table.

| Path | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on the kit's devices; lane.sp is the assembly of both lanes |
| benches/ | ngspice decks: trim, rflop, ser8, tx_driver, rx_pulse |
| myscoil/ | the coupler command, the lane command, stimulus and measurement code |
| rtl/ | PRBS7 generator, 16:8 gearbox and the word testbench run in Icarus |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest tests; tests/cases holds inputs written for them |
| doc/ | design review, design notes and the committed figures |
