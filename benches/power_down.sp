havenref current with EN low at every trim code
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

* START AT CODE 4, EN LOW AT 150 US, THEN CODES 5, 6, 7, 0, 1, 2, 3 EVERY 10 US FROM 300 US
* The circuit is checked as running just before EN falls, well after the slowest start from
* a supply ramp with EN high.
* After EN falls the supply current decays with a time constant of about 16 us at ss, 1.0 V
* and 100 C, so code 4 is held for 150 us. After a code change the switch nodes of open bits
* settle within a few microseconds. The post script averages the last 4 us of each code's run
* and prints its change from the 4 us before as idd_drift_na.
* Each pin has a source of its own, so that its current is counted. A high trim pin ramps with
* the supply, so its junctions never forward-bias.
vdd vdd 0 pwl(0 0 10u {vdd})
ven enx 0 pwl(0 0 10u {vdd} 150u {vdd} 150.2u 0)
ren enx en 10k
vt0 t0x 0 pwl(0 0 300u 0 300.2u {vdd} 310u {vdd} 310.2u 0 320u 0 320.2u {vdd} 330u {vdd} 330.2u 0
+ 340u 0 340.2u {vdd} 350u {vdd} 350.2u 0 360u 0 360.2u {vdd})
rt0 t0x t0 10k
vt1 t1x 0 pwl(0 0 310u 0 310.2u {vdd} 330u {vdd} 330.2u 0 350u 0 350.2u {vdd})
rt1 t1x t1 10k
vt2 t2x 0 pwl(0 0 10u {vdd} 330u {vdd} 330.2u 0)
rt2 t2x t2 10k

* LOADS
cref vref 0 10p
vload iref 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(enx) v(t0x) v(t1x) v(t2x) v(vref) i(vdd) i(ven) i(vt0) i(vt1) i(vt2) i(vload)
+ @n.xdut.xenable.xcpp.nsg13_lv_pmos[ids] @n.xdut.xenable.xccp.nsg13_lv_pmos[ids]
+ @n.xdut.xenable.xcpn.nsg13_lv_nmos[ids] @n.xdut.xenable.xccn.nsg13_lv_nmos[ids]
tran 0.1u 370u
wrdata power_down.dat enx t0x t1x t2x vref i(vdd) i(ven) i(vt0) i(vt1) i(vt2) i(vload)
+ @n.xdut.xenable.xcpp.nsg13_lv_pmos[ids] @n.xdut.xenable.xccp.nsg13_lv_pmos[ids]
+ @n.xdut.xenable.xcpn.nsg13_lv_nmos[ids] @n.xdut.xenable.xccn.nsg13_lv_nmos[ids]
.endc
.end
