havenref IREF against the voltage of its load, from VSS to VDD
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

vdd vdd 0 dc {vdd}
ren vdd en 10k
rt2 vdd t2 10k
rt1 t1 0 10k
rt0 t0 0 10k

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref
* Start from the enabled state and a running sink bias, as in the psr bench.
.nodeset v(xdut.en_on)={vdd} v(xdut.en_off)=0 v(xdut.xstart.bias)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vref_dc = v(vref)
let iref_dc = i(viref)
let iref_ua = iref_dc * 1e6
let running = (vref_dc gt 0.3) * (vref_dc lt 0.7) * (iref_dc gt 0.3e-6) * (iref_dc lt 3e-6)
echo "iref_ua = $&iref_ua"
echo "running = $&running"

* SWEEP THE LOAD
let vhigh = @vdd[dc]
set vhigh = "$&vhigh"
dc vload 0 $vhigh 5m
let iref = i(viref) * 1e6
let vref = v(vref)
wrdata iref_compliance.dat iref vref
.endc
.end
