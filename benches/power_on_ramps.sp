havenref power-on from supply ramps of 1 us to 1 ms with EN tied high, into 10 pF
.include $ROOT/circuit/havenref.sp
* With the default trtol, the 1 ms ramp at ff and -10 C stopped with timestep too small at
* the EN node while the supply detector tripped.
* The 1 TOhm shunt on every node is the one of tempco. Without it the operating point at zero
* supply found a singular matrix at ss with bcs passives and -20 C on the extracted core,
* and both fallbacks failed.
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.param ramp=1u

* SUPPLY RAMP, EN AND TRIM2 TIED TO THE SUPPLY
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ren vdd en 10k
rt2 vdd t2 10k
rt1 t1 0 10k
rt0 t0 0 10k

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The 1 ms ramp at ff and -10 C once stopped with timestep too small at the EN node near
* VDD 0.41 V and completed with a maximum step of 0.5 us, which every ramp keeps.
foreach ramp 1u 20u 60u 1m
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 150u
  save v(vdd) v(vref)
  tran 0.2u $&stop 0 0.5u
  set fname = "power_on_ramp_{$ramp}.dat"
  wrdata $fname vdd vref
  destroy all
end
.endc
.end
