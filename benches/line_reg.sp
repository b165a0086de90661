havenref line regulation from 1.0 to 1.32 V
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

* START AT THE CORNER'S SUPPLY, THEN STEP FROM 1.0 TO 1.32 V, 40 US PER PLATEAU
vdd vdd 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.0 100u 1.0 101u 1.08 140u 1.08 141u 1.16 180u 1.16 181u 1.24 220u 1.24 221u 1.32 260u 1.32)
ven enx 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.0 100u 1.0 101u 1.08 140u 1.08 141u 1.16 180u 1.16 181u 1.24 220u 1.24 221u 1.32 260u 1.32)
ren enx en 10k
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
save v(vref) i(viref)
tran 0.1u 260u
meas tran vcorner avg v(vref) from=50u to=60u
meas tran v100 avg v(vref) from=90u to=100u
meas tran v108 avg v(vref) from=130u to=140u
meas tran v116 avg v(vref) from=170u to=180u
meas tran v124 avg v(vref) from=210u to=220u
meas tran v132 avg v(vref) from=250u to=260u
meas tran i100 avg i(viref) from=90u to=100u
meas tran i132 avg i(viref) from=250u to=260u
let vmax = max(max(max(v100, v108), max(v116, v124)), v132)
let vmin = min(min(min(v100, v108), min(v116, v124)), v132)
let vref_mv_per_v = (vmax - vmin) / 0.32 * 1000
let iref_pct_per_v = (i132 - i100) / i100 / 0.32 * 100
let running = (vmin gt 0.3) * (vmax lt 0.7) * (i100 gt 0.3e-6) * (i132 lt 3e-6)
if running = 0
  let vref_mv_per_v = 1000
end
echo "vref_mv_per_v = $&vref_mv_per_v"
echo "running = $&running"
echo "vref_corner_vdd_v = $&vcorner"
echo "vref_1v0_v = $&v100"
echo "vref_1v32_v = $&v132"
echo "iref_pct_per_v = $&iref_pct_per_v"

* VREF AGAINST SUPPLY
setplot new
let supply = 1.0 + 0.08 * vector(5)
let vref = vector(5)
let vref[0] = tran1.v100
let vref[1] = tran1.v108
let vref[2] = tran1.v116
let vref[3] = tran1.v124
let vref[4] = tran1.v132
setscale supply
wrdata line_reg.dat vref
.endc
.end
