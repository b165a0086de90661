havenref VREF and IREF from -20 to 100 C at every trim code
.include $ROOT/circuit/havenref.sp
* Every code's sweep starts from a fresh operating point, and a few mismatch samples at ff
* and 100 C still failed to find one. A 1 TOhm shunt on every node moves VREF by at most
* 19 uV at tt and lets every one converge.
.option method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
ren vdd en 10k
vt0 t0x 0 0
vt1 t1x 0 0
vt2 t2x 0 0
rt0 t0x t0 10k
rt1 t1x t1 10k
rt2 t2x t2 10k

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref
.include $ROOT/benches/running_state.inc

* ONE CODE OR ALL
* A run with only_code at 0 to 7 sweeps that code alone, so that the codes of a quick
* characterisation can run side by side. Every row runs all eight.
.param only_code=-1
.csparam only_code={only_code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The supply comes from the source itself, because an operating point at the corner's
* temperature is not needed and failed to converge for some mismatch samples.
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"
* When gmin and source stepping both fail, ngspice takes the state after a short transient as
* the operating point. Its default of 10 us left the first point 37 mV low at tt and 21 mV low
* at fs and 100 C in mismatch samples, so the transient runs 200 us, well past the slowest
* start seen from EN (about 30 us). With the running-state nodesets no sweep has needed it. It
* stays as the last resort, and a code that takes it runs four to six times longer.
optran 1 1 1 100n 200u 0
let only = only_code
if only ge 0
  set codes = ( $&only )
else
  set codes = ( 0 1 2 3 4 5 6 7 )
end
foreach code $codes
  let c = $code
  let b2 = floor(c / 4)
  let b1 = floor(c / 2) - 2 * b2
  let b0 = c - 2 * floor(c / 2)
  let v0 = b0 * $vhigh
  let v1 = b1 * $vhigh
  let v2 = b2 * $vhigh
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  * Sweep down from 100 C. The first point of a sweep is solved from scratch, and at -20 C
  * some corners and samples found a wrong state there or failed to converge.
  dc temp 100 -20 -5
  let vref = v(vref)
  let iref = i(viref) * 1e6
  set fname = "tempco_code{$code}.dat"
  wrdata $fname vref iref
end
.endc
.end
