havenref supply current with EN low
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

* START, THEN EN LOW AT 150 US
* A start from the supply ramp with EN high takes up to about 80 us at ss, 1.0 V and 100 C,
* because the injector lets go at a few nanoamperes there and the OTA then charges its
* compensation capacitor from a tail current that grows with the loop.
vdd vdd 0 pwl(0 0 10u {vdd})
ven enx 0 pwl(0 0 10u {vdd} 150u {vdd} 150.2u 0)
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
save v(vref) i(vdd) i(viref) @n.xdut.xenable.xcpp.nsg13_lv_pmos[ids] @n.xdut.xenable.xccp.nsg13_lv_pmos[ids] @n.xdut.xenable.xcpn.nsg13_lv_nmos[ids] @n.xdut.xenable.xccn.nsg13_lv_nmos[ids]
tran 0.1u 300u
meas tran vref_on avg v(vref) from=140u to=150u
meas tran iref_on avg i(viref) from=140u to=150u
meas tran idd_a avg i(vdd) from=250u to=300u
meas tran vref_off find v(vref) at=300u
meas tran iref_off_a avg i(viref) from=250u to=300u
meas tran ptat_clamp_a avg @n.xdut.xenable.xcpp.nsg13_lv_pmos[ids] from=250u to=300u
meas tran ctat_clamp_a avg @n.xdut.xenable.xccp.nsg13_lv_pmos[ids] from=250u to=300u
meas tran ptat_gate_clamp_a avg @n.xdut.xenable.xcpn.nsg13_lv_nmos[ids] from=250u to=300u
meas tran ctat_gate_clamp_a avg @n.xdut.xenable.xccn.nsg13_lv_nmos[ids] from=250u to=300u

* A circuit that never ran proves nothing about its power-down.
let ran = (vref_on gt 0.3) * (vref_on lt 0.7) * (iref_on gt 0.3e-6) * (iref_on lt 3e-6)
let idd_na = -idd_a * 1e9
if ran = 0
  let idd_na = 1e6
end
let iref_off_na = iref_off_a * 1e9
let ptat_clamp_na = ptat_clamp_a * 1e9
let ctat_clamp_na = ctat_clamp_a * 1e9
let ptat_gate_clamp_na = ptat_gate_clamp_a * 1e9
let ctat_gate_clamp_na = ctat_gate_clamp_a * 1e9
echo "idd_na = $&idd_na"
echo "ran = $&ran"
echo "vref_off_v = $&vref_off"
echo "iref_off_na = $&iref_off_na"
echo "ptat_master_clamp_na = $&ptat_clamp_na"
echo "ctat_master_clamp_na = $&ctat_clamp_na"
echo "ptat_gate_clamp_na = $&ptat_gate_clamp_na"
echo "ctat_gate_clamp_na = $&ctat_gate_clamp_na"
.endc
.end
