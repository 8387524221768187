* ==============================================================================
* code_sweep.sp                     trim code bits from one swept voltage
* ==============================================================================
* The code is the voltage of vcode. sgn is high for a negative code, and c0 to
* c5 are bits 0 to 5 of the magnitude, each through 1 kohm. Each bit holds its
* level within 0.3 of every whole code and ramps between them, so that a DC
* sweep in quarter codes is solved from its neighbour at every point. Every
* floor() has a margin, because a node at a whole code can sit just under it.

vcode code  0  0
bmag  mag   0  v = abs(v(code))
bfl   whole 0  v = floor(v(mag) + 0.3)
bramp ramp  0  v = min(max((v(mag) - v(whole) - 0.3)/0.4, 0), 1)
bsgn  sgn0  0  v = {vdd}*min(max((-v(code) - 0.3)/0.4, 0), 1)
rsgn  sgn0  sgn 1k
bc0   c00   0  v = {vdd}*((1 - v(ramp))*(floor(v(whole) + 0.5) - 2*floor((v(whole) + 0.5)/2)) + v(ramp)*(floor(v(whole) + 1.5) - 2*floor((v(whole) + 1.5)/2)))
rc0   c00   c0 1k
bc1   c10   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/2) - 2*floor((v(whole) + 0.5)/4)) + v(ramp)*(floor((v(whole) + 1.5)/2) - 2*floor((v(whole) + 1.5)/4)))
rc1   c10   c1 1k
bc2   c20   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/4) - 2*floor((v(whole) + 0.5)/8)) + v(ramp)*(floor((v(whole) + 1.5)/4) - 2*floor((v(whole) + 1.5)/8)))
rc2   c20   c2 1k
bc3   c30   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/8) - 2*floor((v(whole) + 0.5)/16)) + v(ramp)*(floor((v(whole) + 1.5)/8) - 2*floor((v(whole) + 1.5)/16)))
rc3   c30   c3 1k
bc4   c40   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/16) - 2*floor((v(whole) + 0.5)/32)) + v(ramp)*(floor((v(whole) + 1.5)/16) - 2*floor((v(whole) + 1.5)/32)))
rc4   c40   c4 1k
bc5   c50   0  v = {vdd}*((1 - v(ramp))*(floor((v(whole) + 0.5)/32) - 2*floor((v(whole) + 0.5)/64)) + v(ramp)*(floor((v(whole) + 1.5)/32) - 2*floor((v(whole) + 1.5)/64)))
rc5   c50   c5 1k
