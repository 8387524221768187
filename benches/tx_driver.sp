tx_driver testbench: full drive, half drive and idle into the coupler

* ==============================================================================
* tx_driver.sp                             driver swing, edge, energy and idle
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
vsup  vdd  0  {vdd}
vaux  vaux 0  {vdd}

* ---- 1 GHz phase through clkbuf, clock-lane mux gives 1010 at 2 Gb/s ---------
vck   ckp  0     pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rck   ckp  cks   100
xbuf  cks  ck1g  vaux 0 clkbuf
xhold ck1g 0     hold ckh vaux 0 mux2
xmux  0    vaux  ckh  in vaux 0 mux2

* ---- controls: full drive to 12 ns, half drive to 22 ns, then idle ----------
ven   enp   0     pwl(0 {vdd} 22n {vdd} 22.1n 0)
ren   enp   en    1k
vhalf halfp 0     pwl(0 0 12n 0 12.1n {vdd})
rhalf halfp half  1k
vhold holdp 0     pwl(0 0 24n 0 24.1n {vdd})
rhold holdp hold  1k

* ---- driver into the coupler -------------------------------------------------
xdrv  in en half p n vdd 0 tx_driver
vprim p  tp 0
xcp   tp n rp rn ap an 0 coupler
rterm rp rn 50
rap   ap 0  10
ran   an 0  10

.control
set num_threads=1
tran 2p 28n
let vd = v(vdd)[0]

* ---- full drive --------------------------------------------------------------
* The settling windows are placed from the zero crossing of the current, so
* they follow the path delay at every corner.
meas tran tcf when i(vprim)=0 rise=1 td=9n
if (tcf < 9e-9) | (tcf > 10e-9)
  echo "tx_driver bench: no full-drive reversal between 9 and 10 ns"
  quit 1
end
let w1 = tcf - 0.20e-9
let w2 = tcf - 0.08e-9
let w3 = tcf + 0.30e-9
let w4 = tcf + 0.42e-9
meas tran ilo avg i(vprim) from=$&w1 to=$&w2
meas tran ihi avg i(vprim) from=$&w3 to=$&w4
let swing = (ihi - ilo)*1e3
let th10 = ilo + 0.1*(ihi - ilo)
let th90 = ilo + 0.9*(ihi - ilo)
meas tran t10 when i(vprim)=th10 rise=1 td=$&w2
meas tran t90 when i(vprim)=th90 rise=1 td=$&w2
let edge = (t90 - t10)*1e12
meas tran ipk max i(vprim) from=8n to=12n
meas tran itr min i(vprim) from=8n to=12n
let peak = (ipk - itr)*1e3
let overshoot = 100*(ipk - ihi)/(ihi - ilo)

* ---- energy over eight bits ----------------------------------------------------
meas tran iavg avg i(vsup) from=8n to=12n
let energy = -iavg*vd*0.5e-9*1e12

* ---- half drive --------------------------------------------------------------
meas tran tch when i(vprim)=0 rise=1 td=19n
if (tch < 19e-9) | (tch > 20e-9)
  echo "tx_driver bench: no half-drive reversal between 19 and 20 ns"
  quit 1
end
let h1 = tch - 0.20e-9
let h2 = tch - 0.08e-9
let h3 = tch + 0.30e-9
let h4 = tch + 0.42e-9
meas tran hlo avg i(vprim) from=$&h1 to=$&h2
meas tran hhi avg i(vprim) from=$&h3 to=$&h4
let hswing = (hhi - hlo)*1e3
let hth10 = hlo + 0.1*(hhi - hlo)
let hth90 = hlo + 0.9*(hhi - hlo)
meas tran ht10 when i(vprim)=hth10 rise=1 td=$&h2
meas tran ht90 when i(vprim)=hth90 rise=1 td=$&h2
let hedge = (ht90 - ht10)*1e12

* ---- idle, in held low from 24 ns -------------------------------------------
meas tran iidle avg i(vsup) from=26n to=28n
let idle = -iidle*1e6

* ---- report ------------------------------------------------------------------
* swing_ma and half_swing_ma are settled levels, peak_ma includes overshoot.
* overshoot_pct is the rising edge's peak above its settled level.
echo "swing_ma = $&swing"
echo "peak_ma = $&peak"
echo "overshoot_pct = $&overshoot"
echo "edge_ps = $&edge"
echo "half_swing_ma = $&hswing"
echo "half_edge_ps = $&hedge"
echo "energy_pj = $&energy"
echo "idle_ua = $&idle"
.endc

.end
