havenref SCCT operating point and the V_PTAT change for a doubled SCCT current
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

vdd vdd 0 pwl(0 0 20u {vdd})
ven enx 0 pwl(0 0 20u {vdd})
ren enx en 10k
vt2 t2x 0 pwl(0 0 20u {vdd})
rt2 t2x t2 10k
rt1 t1 0 10k
rt0 t0 0 10k

* LOADS
cref vref 0 10p
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref

* CURRENT STEP INTO THE NMOS SCCT
* A bench PMOS on the PTAT master gate adds one more feed to each feed node at 150 us,
* so both SCCT pairs carry twice their current and their current ratio stays.
xpa xdut.xcore.ptat_da xdut.ptat_mg stepa vdd sg13_lv_pmos w=2u l=8u
xpb xdut.xcore.ptat_db xdut.ptat_mg stepb vdd sg13_lv_pmos w=2u l=8u
xsa stepa sw vdd vdd sg13_lv_pmos w=2u l=0.5u
xsb stepb sw vdd vdd sg13_lv_pmos w=2u l=0.5u
vsw swx 0 pwl(0 0 20u {vdd} 150u {vdd} 150.2u 0)
rsw swx sw 10k

.control
set num_threads=1
save v(vref) i(viref) v(vdd) v(xdut.ptat_v) v(xdut.ptat_r) v(xdut.ctat_v) v(xdut.ctat_r) v(xdut.xcore.ptat_da) v(xdut.xcore.ptat_db) v(xdut.xcore.ptat_x1) v(xdut.xcore.ctat_top) v(xdut.ts2)
tran 0.1u 250u

* BEFORE THE STEP
meas tran vref_a avg v(vref) from=140u to=150u
meas tran iref_a avg i(viref) from=140u to=150u
meas tran vdd_a avg v(vdd) from=140u to=150u
meas tran vp avg v(xdut.ptat_v) from=140u to=150u
meas tran vp_max max v(xdut.ptat_v) from=130u to=150u
meas tran vp_min min v(xdut.ptat_v) from=130u to=150u
meas tran vr1 avg v(xdut.ptat_r) from=140u to=150u
meas tran x1 avg v(xdut.xcore.ptat_x1) from=140u to=150u
meas tran da avg v(xdut.xcore.ptat_da) from=140u to=150u
meas tran db avg v(xdut.xcore.ptat_db) from=140u to=150u
meas tran vc avg v(xdut.ctat_v) from=140u to=150u
meas tran vr3 avg v(xdut.ctat_r) from=140u to=150u
meas tran top avg v(xdut.xcore.ctat_top) from=140u to=150u
meas tran ts2 avg v(xdut.ts2) from=140u to=150u

* AFTER THE STEP
meas tran vp2 avg v(xdut.ptat_v) from=240u to=250u
meas tran x12 avg v(xdut.xcore.ptat_x1) from=240u to=250u
meas tran da2 avg v(xdut.xcore.ptat_da) from=240u to=250u
meas tran db2 avg v(xdut.xcore.ptat_db) from=240u to=250u

let runs = (vref_a gt 0.3) * (vref_a lt 0.7) * (iref_a gt 0.3e-6) * (iref_a lt 3e-6)
echo "running = $&runs"
if runs eq 0
  echo "upper_vds_min_mv = 0"
  echo "ptat_doubling_mv = 1000"
  echo "v_ptat_ripple_mv = 1000"
  quit
end

let upper_a = (da - x1) * 1000
let upper_b = (db - vp) * 1000
let upper_min = min(upper_a, upper_b)
let upper_min_doubled = min((da2 - x12) * 1000, (db2 - vp2) * 1000)
let lower_a = x1 * 1000
let lower_b = (vp - x1) * 1000
let doubling = abs(vp2 - vp) * 1000
let ripple = (vp_max - vp_min) * 1000
let v_ptat = vp * 1000
let v_ctat = vc * 1000
let ctat_lower = (top - vc) * 1000
let ptat_error = (vp - vr1) * 1000
let ctat_error = (vc - vr3) * 1000
let switch_drop = (vdd_a - ts2) * 1000
echo "v_ptat_mv = $&v_ptat"
echo "upper_vds_min_mv = $&upper_min"
echo "upper_vds_min_doubled_mv = $&upper_min_doubled"
echo "ptat_doubling_mv = $&doubling"
echo "v_ptat_ripple_mv = $&ripple"
echo "upper_a_vds_mv = $&upper_a"
echo "upper_b_vds_mv = $&upper_b"
echo "lower_a_vds_mv = $&lower_a"
echo "lower_b_vds_mv = $&lower_b"
echo "v_ctat_mv = $&v_ctat"
echo "ctat_lower_vsd_mv = $&ctat_lower"
echo "ptat_loop_error_mv = $&ptat_error"
echo "ctat_loop_error_mv = $&ctat_error"
echo "trim_switch_drop_mv = $&switch_drop"
.endc
.end
