havenref with EN held between the rails
.include $ROOT/circuit/havenref.sp
* The truncation error is taken as estimated (trtol=1, against 7 by default). With the default,
* a step across an EN edge at ff and -20 C now and then stopped the run on "timestep too small"
* at node en, and tighter steps move no figure.
* With EN low at slow_cold most nodes float on femtoamperes, and the initial operating point fell
* back to ngspice's transient one even from a full nodeset. A 1 TOhm shunt on every node lets
* gmin stepping settle it, as in tempco, and moves VREF by under 1 uV.
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

* EN AT 0.7 VDD, THEN VDD, THEN STEPS OF 0.05 VDD DOWN TO 0.3 VDD AND BACK TO 0.7 VDD
* The last step holds for 70 us. Where the rising trip lies above 0.55 VDD the loops restart
* only on a later step, and VREF needs up to the 50 us of a wake-up before it is averaged.
vdd vdd 0 {vdd}
ven enx 0 pwl(0 0 5u 0 5.1u {0.7*vdd} 60u {0.7*vdd} 60.1u {vdd} 120u {vdd} 120.1u {0.7*vdd} 130u {0.7*vdd}
+ 130.1u {0.65*vdd} 140u {0.65*vdd} 140.1u {0.6*vdd} 150u {0.6*vdd} 150.1u {0.55*vdd}
+ 160u {0.55*vdd} 160.1u {0.5*vdd} 170u {0.5*vdd} 170.1u {0.45*vdd} 180u {0.45*vdd}
+ 180.1u {0.4*vdd} 190u {0.4*vdd} 190.1u {0.35*vdd} 200u {0.35*vdd} 200.1u {0.3*vdd}
+ 210u {0.3*vdd} 210.1u {0.35*vdd} 220u {0.35*vdd} 220.1u {0.4*vdd} 230u {0.4*vdd}
+ 230.1u {0.45*vdd} 240u {0.45*vdd} 240.1u {0.5*vdd} 250u {0.5*vdd} 250.1u {0.55*vdd}
+ 260u {0.55*vdd} 260.1u {0.6*vdd} 270u {0.6*vdd} 270.1u {0.65*vdd} 280u {0.65*vdd}
+ 280.1u {0.7*vdd} 350u {0.7*vdd})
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
set wr_singlescale
set wr_vecnames
save v(vref) i(viref) @n.xdut.xstart.xpinj.nsg13_lv_pmos[ids] @n.xdut.xstart.xcinj.nsg13_lv_pmos[ids]
tran 50n 350u

* Failing values first, because a meas that fails leaves its vector as it was.
let vref_low = 0
let vref_high = 1
let iref_high = 0
let vref_off = 1
let vref_back = 0
meas tran vref_low avg v(vref) from=50u to=60u
meas tran vref_high avg v(vref) from=110u to=120u
meas tran iref_high avg i(viref) from=110u to=120u
meas tran vref_off avg v(vref) from=205u to=210u
meas tran vref_back avg v(vref) from=340u to=350u

* Running means VREF in its window with EN at VDD, off with EN at 0.3 VDD, and back on
* at 0.7 VDD after the steps; anything else gets the failing shift.
let running = (vref_high gt 0.45) * (vref_high lt 0.55) * (iref_high gt 0.3e-6) * (iref_high lt 3e-6)
let turned_off = vref_off lt 0.05
let vref_shift_mv = 1000 * max(abs(vref_low - vref_high), abs(vref_back - vref_high))
if running * turned_off = 0
  let vref_shift_mv = 1000
end
echo "vref_en_low_v = $&vref_low"
echo "vref_en_high_v = $&vref_high"
echo "vref_en_off_v = $&vref_off"
echo "vref_en_back_v = $&vref_back"
echo "vref_shift_mv = $&vref_shift_mv"
echo "running = $&running"
echo "turned_off = $&turned_off"
wrdata en_level.dat @n.xdut.xstart.xpinj.nsg13_lv_pmos[ids] @n.xdut.xstart.xcinj.nsg13_lv_pmos[ids]
.endc
.end
