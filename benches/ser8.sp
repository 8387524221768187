ser8 testbench: six words through the 8:1 tree into the driver

* ==============================================================================
* ser8.sp                                  serialiser bit order and latency
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
vsup  vdd  0  {vdd}
vaux  vaux 0  {vdd}

* ---- phases, all rising edges at 2 ns + k x period ---------------------------
vc250 cp250 0     pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
vc500 cp500 0     pulse(0 {vdd} 1.975n 50p 50p 0.95n 2n)
vc1g  cp1g  0     pulse(0 {vdd} 1.975n 50p 50p 0.45n 1n)
vc1gb cp1gb 0     pulse({vdd} 0 1.975n 50p 50p 0.45n 1n)
rc250 cp250 cs250 100
rc500 cp500 cs500 100
rc1g  cp1g  cs1g  100
rc1gb cp1gb cs1gb 100
xb250 cs250 ck250 vaux 0 clkbuf
xb500 cs500 ck500 vaux 0 clkbuf
xb1g  cs1g  ck1g  vaux 0 clkbuf
xb1gb cs1gb ck1gb vaux 0 clkbuf

* ---- words, changing at the falling edges of ck250 ---------------------------
vd0   dp0 0     pwl(0 {0*vdd} 3.95n {0*vdd} 4.05n {1*vdd} 7.95n {1*vdd} 8.05n {1*vdd} 11.95n {1*vdd} 12.05n {0*vdd} 15.95n {0*vdd} 16.05n {1*vdd} 19.95n {1*vdd} 20.05n {0*vdd})
rd0   dp0 ds0  100
xbd0  ds0 d0   vaux 0 clkbuf
vd1   dp1 0     pwl(0 {1*vdd} 3.95n {1*vdd} 4.05n {1*vdd} 7.95n {1*vdd} 8.05n {0*vdd} 11.95n {0*vdd} 12.05n {0*vdd} 15.95n {0*vdd} 16.05n {0*vdd} 19.95n {0*vdd} 20.05n {1*vdd})
rd1   dp1 ds1  100
xbd1  ds1 d1   vaux 0 clkbuf
vd2   dp2 0     pwl(0 {0*vdd} 3.95n {0*vdd} 4.05n {0*vdd} 7.95n {0*vdd} 8.05n {1*vdd} 11.95n {1*vdd} 12.05n {1*vdd} 15.95n {1*vdd} 16.05n {0*vdd} 19.95n {0*vdd} 20.05n {1*vdd})
rd2   dp2 ds2  100
xbd2  ds2 d2   vaux 0 clkbuf
vd3   dp3 0     pwl(0 {0*vdd} 3.95n {0*vdd} 4.05n {1*vdd} 7.95n {1*vdd} 8.05n {1*vdd} 11.95n {1*vdd} 12.05n {0*vdd} 15.95n {0*vdd} 16.05n {1*vdd} 19.95n {1*vdd} 20.05n {0*vdd})
rd3   dp3 ds3  100
xbd3  ds3 d3   vaux 0 clkbuf
vd4   dp4 0     pwl(0 {1*vdd} 3.95n {1*vdd} 4.05n {0*vdd} 7.95n {0*vdd} 8.05n {0*vdd} 11.95n {0*vdd} 12.05n {1*vdd} 15.95n {1*vdd} 16.05n {1*vdd} 19.95n {1*vdd} 20.05n {0*vdd})
rd4   dp4 ds4  100
xbd4  ds4 d4   vaux 0 clkbuf
vd5   dp5 0     pwl(0 {1*vdd} 3.95n {1*vdd} 4.05n {0*vdd} 7.95n {0*vdd} 8.05n {0*vdd} 11.95n {0*vdd} 12.05n {1*vdd} 15.95n {1*vdd} 16.05n {0*vdd} 19.95n {0*vdd} 20.05n {1*vdd})
rd5   dp5 ds5  100
xbd5  ds5 d5   vaux 0 clkbuf
vd6   dp6 0     pwl(0 {0*vdd} 3.95n {0*vdd} 4.05n {1*vdd} 7.95n {1*vdd} 8.05n {0*vdd} 11.95n {0*vdd} 12.05n {1*vdd} 15.95n {1*vdd} 16.05n {1*vdd} 19.95n {1*vdd} 20.05n {0*vdd})
rd6   dp6 ds6  100
xbd6  ds6 d6   vaux 0 clkbuf
vd7   dp7 0     pwl(0 {1*vdd} 3.95n {1*vdd} 4.05n {0*vdd} 7.95n {0*vdd} 8.05n {1*vdd} 11.95n {1*vdd} 12.05n {0*vdd} 15.95n {0*vdd} 16.05n {1*vdd} 19.95n {1*vdd} 20.05n {0*vdd})
rd7   dp7 ds7  100
xbd7  ds7 d7   vaux 0 clkbuf

* ---- serialiser and its load -------------------------------------------------
.include circuits/ser8.sp
xser  d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g ck1gb out vdd 0 ser8
xdrv  out vaux 0 p n vaux 0 tx_driver
xcp   p n rp rn ap an 0 coupler
rterm rp rn 50
rap   ap 0  10
ran   an 0  10

.control
set num_threads=1
tran 10p 30n
let vhalf = v(vdd)[0]/2

* ---- latency from the capture edge of word 2 ---------------------------------
meas tran tlat trig v(cp250) val=$&vhalf rise=3 targ v(out) val=$&vhalf cross=1 td=13.3n
if (tlat < 3.5e-9) | (tlat > 4.3e-9)
  echo "ser8 bench: first bit of word 2 not found"
  quit 1
end
let latency = tlat*1e12
set lat = "$&tlat"
set latps = "$&latency"
set vh = "$&vhalf"

* ---- compare 48 bits at the centre of each bit -------------------------------
* A sample that can't be read stays at -1 and counts as an error.
linearize v(out)
compose expect values 0 1 0 0 1 1 0 1 1 1 0 1 0 0 1 0 1 0 1 1 0 0 0 1 0 0 1 0 1 1 1 0 1 0 0 1 1 0 1 1 0 1 1 0 0 1 0 0
let dt = time[1] - time[0]
let errors = 0
let bit = 0
while bit < 48
  let word = floor(bit/8)
  let t = 2e-9 + 4e-9*word + $lat + 0.25e-9 + 0.5e-9*(bit - 8*word)
  let index = floor((t - time[0])/dt + 0.5)
  let level = -1
  let level = v(out)[index] gt $vh
  if level ne expect[bit]
    let errors = errors + 1
  end
  let bit = bit + 1
end

* ---- glitch count over the same span -----------------------------------------
let first = floor((2e-9 + $lat + 0.25e-9 - time[0])/dt + 0.5)
let last = floor((22e-9 + $lat + 3.75e-9 - time[0])/dt + 0.5)
let above = v(out)[first,last] gt $vh
let count = length(above)
let crossings = mean(abs(above[1,count-1] - above[0,count-2]))*(count - 1)
let toggles = mean(abs(expect[1,47] - expect[0,46]))*47
let glitches = floor(crossings - toggles + 0.5)
echo "errors = $&errors"
echo "glitches = $&glitches"
echo "latency_ps = $latps"
.endc

.end
