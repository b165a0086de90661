havenref VREF and start-up of one mismatch sample, waking from EN with the supply settled
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

* SUPPLY SETTLED FROM THE OPERATING POINT WITH EN LOW, EN RISES AT 5 US
* This is how the macro is used: the master gates sit at VDD and the NMOS stage gates at
* VSS, so nothing but the injectors can start the loops.
vdd vdd 0 {vdd}
ven enx 0 pwl(0 0 5u 0 5.1u {vdd})
ren enx en 10k
rt2 t2 vdd 10k
rt1 t1 0 10k
rt0 t0 0 10k

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref

.control
set num_threads=1
save v(vref) i(viref) i(vdd) v(vdd) @n.xdut.xstart.xpinj.nsg13_lv_pmos[ids] @n.xdut.xstart.xcinj.nsg13_lv_pmos[ids]
tran 50n 70u

* INJECTOR DRAIN CURRENTS
let ptat_inj = abs(@n.xdut.xstart.xpinj.nsg13_lv_pmos[ids])
let ctat_inj = abs(@n.xdut.xstart.xcinj.nsg13_lv_pmos[ids])

* Failing values first, because a meas that fails leaves its vector as it was.
let vref_off = 1
let vref_v = 0
let iref_a = 0
let idd_a = 0
let vref_pp = 1
let ptat_inj_max = 1
let ctat_inj_max = 1
meas tran vref_off avg v(vref) from=3u to=5u
meas tran vref_v avg v(vref) from=65u to=70u
meas tran iref_a avg i(viref) from=65u to=70u
meas tran idd_a avg i(vdd) from=65u to=70u
meas tran vref_pp pp v(vref) from=60u to=70u
meas tran ptat_inj_max max ptat_inj from=60u to=70u
meas tran ctat_inj_max max ctat_inj from=60u to=70u
let iref_ua = iref_a * 1e6
let idd_ua = -idd_a * 1e6
let vref_pp_mv = 1000 * vref_pp

* STARTED
* Off before EN rises. After it, both injectors off (below 10 nA), VREF still, and IREF
* running, over the last 10 us. A sample before trim may leave the 0.45 to 0.55 V window by
* the 8 % 3-sigma spread that VREF is allowed, so its VREF must lie inside that window
* widened by 8 % (0.414 to 0.594 V). A hijacked loop shows as a firing injector.
let was_off = vref_off lt 0.05
let injectors_off = (ptat_inj_max lt 10e-9) * (ctat_inj_max lt 10e-9)
let runs = (vref_v ge 0.414) * (vref_v le 0.594) * (vref_pp lt 1e-3) * (iref_a gt 0.3e-6) * (iref_a lt 3e-6)
let started = was_off * injectors_off * runs
echo "vref_off_v = $&vref_off"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "started = $&started"
echo "injectors_off = $&injectors_off"
echo "vref_pp_mv = $&vref_pp_mv"
.endc
.end
