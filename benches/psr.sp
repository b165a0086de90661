havenref supply rejection from 10 Hz to 10 MHz
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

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
* VREF at the operating point is printed for comparison with power_up, since an earlier nodeset
* settled 90 mV low at slow_cold, still inside the running window.
.include $ROOT/benches/running_state.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* When gmin and source stepping fail, the transient that stands in for the operating point runs
* 200 us instead of 10 us, well past the slowest start from EN, as in tempco.
optran 1 1 1 100n 200u 0
op
let vref_dc = v(vref)
let iref_dc = i(viref)
let running = (vref_dc gt 0.3) * (vref_dc lt 0.7) * (iref_dc gt 0.3e-6) * (iref_dc lt 3e-6)
ac dec 20 10 10meg
meas ac gain_1k find vdb(vref) at=1k
meas ac gain_100k find vdb(vref) at=100k
meas ac gain_worst max vdb(vref) from=10 to=10meg
let gain_db = vdb(vref)
wrdata psr.dat gain_db
let psrr_1k_db = -gain_1k
let psrr_100k_db = -gain_100k
let psrr_worst_db = -gain_worst
let running = op1.running
* A dead operating point rejects the supply perfectly, so it must not pass.
if running = 0
  let psrr_1k_db = 0
  let psrr_100k_db = 0
  let psrr_worst_db = 0
end
echo "psrr_1k_db = $&psrr_1k_db"
echo "running = $&running"
echo "vref_dc_v = $&op1.vref_dc"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_worst_db = $&psrr_worst_db"
.endc
.end
