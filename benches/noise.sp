havenref output noise of VREF from 10 Hz to 10 MHz
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

* The noise input must have an AC value, or the noise analysis skips the fallbacks of its
* operating point and stops.
vdd vdd 0 dc {vdd} ac 1
ren vdd en 10k
rt2 vdd t2 10k
rt1 t1 0 10k
rt0 t0 0 10k

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref
* Start the operating point from the enabled state and a running sink bias, as in the psr bench.
.nodeset v(xdut.en_on)={vdd} v(xdut.en_off)=0 v(xdut.xstart.bias)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref_dc = v(vref)
let iref_dc = i(viref)
let running = (vref_dc gt 0.3) * (vref_dc lt 0.7) * (iref_dc gt 0.3e-6) * (iref_dc lt 3e-6)

* 20 points a decade put 1 kHz and 100 kHz on points 40 and 80
noise v(vref) vdd dec 20 10 10meg
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
setplot noise2
let nv_1k = noise1.density[40] * 1e9
let nv_100k = noise1.density[80] * 1e9
let uv_rms = onoise_total * 1e6

* A dead operating point is quiet, so it must not read as a low-noise reference.
if op1.running = 0
  let nv_1k = 1e6
  let nv_100k = 1e6
  let uv_rms = 1e6
end
echo "noise_1k_nv = $&nv_1k"
echo "noise_100k_nv = $&nv_100k"
echo "noise_uv_rms = $&uv_rms"
echo "running = $&op1.running"
.endc
.end
