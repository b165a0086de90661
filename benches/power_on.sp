havenref power-on with EN tied high, into 10 pF
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

* SUPPLY RAMP, EN FOLLOWS IT
vdd vdd 0 pwl(0 0 10u {vdd})
ven enx 0 pwl(0 0 10u {vdd})
ren enx en 10k
vt2 t2x 0 pwl(0 0 10u {vdd})
rt2 t2x t2 10k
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
save v(en) v(vref)
tran 20n 250u


wrdata wakeup.dat en vref
.endc
.end
