* ==============================================================================
* stub_cells.sp               known-answer stand-ins for the cells and the kit
* ==============================================================================

* The deck that includes this sets vflip (V). rx_frontend decodes its code
* pins as sign and magnitude, with sgn high for a negative code and c0 the
* magnitude's bit 0, and gives 1 mV of sp - sn a code. Its inner nodes
* b_sgn and b_c0 to b_c5 hold each pin as 0 or 1 and code the signed code,
* so a deck can be read for the code that reached the pins. out and the
* latch's q go high where sp - sn passes vflip. Every other cell and the
* kit's devices hold each pin to ground through 1 Gohm.

.subckt rx_frontend inp inn sgn c0 c1 c2 c3 c4 c5 out vdd vss
b_sgn b_sgn 0  v = v(sgn) > 0.6 ? 1 : 0
b_c0  b_c0  0  v = v(c0) > 0.6 ? 1 : 0
b_c1  b_c1  0  v = v(c1) > 0.6 ? 1 : 0
b_c2  b_c2  0  v = v(c2) > 0.6 ? 1 : 0
b_c3  b_c3  0  v = v(c3) > 0.6 ? 1 : 0
b_c4  b_c4  0  v = v(c4) > 0.6 ? 1 : 0
b_c5  b_c5  0  v = v(c5) > 0.6 ? 1 : 0
bcode code  0  v = (1 - 2*v(b_sgn))*(v(b_c0) + 2*v(b_c1) + 4*v(b_c2) + 8*v(b_c3)
+ + 16*v(b_c4) + 32*v(b_c5))
bsp   spo   0  v = 0.6 + 0.5e-3*v(code)
rsp   spo   sp 500
bsn   sno   0  v = 0.6 - 0.5e-3*v(code)
rsn   sno   sn 500
bout  out   0  v = max(0, min(1.2, 0.6 + 10*(v(sp) - v(sn) - {vflip})))
rinp  inp   0  1g
rinn  inn   0  1g
rsgn  sgn   0  1g
rc0   c0    0  1g
rc1   c1    0  1g
rc2   c2    0  1g
rc3   c3    0  1g
rc4   c4    0  1g
rc5   c5    0  1g
rvdd  vdd   0  1g
rvss  vss   0  1g
.ends rx_frontend

.subckt rx_restore in out vdd vss
bout  out   0  v = v(in)
rin   in    0  1g
rvdd  vdd   0  1g
rvss  vss   0  1g
.ends rx_restore

.subckt rx_latch in rel q qb vdd vss
bg    g     0  v = v(in)
bvm   vm    0  v = 0.6
bx    x     0  v = max(0, min(1.2, 0.6 + 10*(v(g) - v(vm))))
bq    q     0  v = v(g) > v(vm) ? 1.2 : 0
bqb   qb    0  v = v(g) > v(vm) ? 0 : 1.2
rin   in    0  1g
rrel  rel   0  1g
rvdd  vdd   0  1g
rvss  vss   0  1g
.ends rx_latch

.subckt tx_driver in en half p n vdd vss
r1 in 0 1g
r2 en 0 1g
r3 half 0 1g
r4 p 0 1g
r5 n 0 1g
r6 vdd 0 1g
r7 vss 0 1g
.ends tx_driver

.subckt coupler tp tn rp rn ap an vss
r1 tp 0 1g
r2 tn 0 1g
r3 rp 0 1g
r4 rn 0 1g
r5 ap 0 1g
r6 an 0 1g
r7 vss 0 1g
.ends coupler

.subckt clkbuf in out vdd vss
r1 in 0 1g
r2 out 0 1g
r3 vdd 0 1g
r4 vss 0 1g
.ends clkbuf

.subckt replica in out vdd vss
r1 in 0 1g
r2 out 0 1g
r3 vdd 0 1g
r4 vss 0 1g
.ends replica

.subckt dff d ck q vdd vss
r1 d 0 1g
r2 ck 0 1g
r3 q 0 1g
r4 vdd 0 1g
r5 vss 0 1g
.ends dff

.subckt mux2 a b sel y vdd vss
r1 a 0 1g
r2 b 0 1g
r3 sel 0 1g
r4 y 0 1g
r5 vdd 0 1g
r6 vss 0 1g
.ends mux2

.subckt rflop d db ck q vdd vss
r1 d 0 1g
r2 db 0 1g
r3 ck 0 1g
r4 q 0 1g
r5 vdd 0 1g
r6 vss 0 1g
.ends rflop

.subckt clktree in inb en ck ckb vdd vss
r1 in 0 1g
r2 inb 0 1g
r3 en 0 1g
r4 ck 0 1g
r5 ckb 0 1g
r6 vdd 0 1g
r7 vss 0 1g
.ends clktree

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
r1 d 0 1g
r2 g 0 1g
r3 s 0 1g
r4 b 0 1g
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
r1 d 0 1g
r2 g 0 1g
r3 s 0 1g
r4 b 0 1g
.ends sg13_lv_pmos
