havenref power-up at the nominal trim code
.include $ROOT/circuit/havenref.sp
* The truncation error is taken as estimated (trtol=1, against 7 by default). With the default,
* a step across an EN edge at ff and -20 C now and then stopped the run on "timestep too small"
* at node en, and tighter steps move no figure.
* The 1 TOhm shunt on every node is the one of tempco. Without it the operating point at zero
* supply found a singular matrix at ss with bcs passives and -20 C on the extracted core,
* and both fallbacks failed.
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

* SUPPLY RAMP, THEN AN EN LOW-HIGH CYCLE
vdd vdd 0 pwl(0 0 20u {vdd})
ven enx 0 pwl(0 0 20u {vdd} 100u {vdd} 100.2u 0 120u 0 120.2u {vdd})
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

.control
set num_threads=1
save v(vref) i(vdd) i(viref) v(vdd) @n.xdut.xstart.xpinj.nsg13_lv_pmos[ids] @n.xdut.xstart.xcinj.nsg13_lv_pmos[ids] v(xdut.ptat_o1) v(xdut.ctat_o1) v(xdut.ptat_tail) v(xdut.ctat_tail) v(xdut.xota_ptat.d1) v(xdut.xota_ctat.d1) v(xdut.ptat_v) v(xdut.ctat_v)
tran 0.1u 200u

* INJECTOR DRAIN CURRENTS
let ptat_inj = abs(@n.xdut.xstart.xpinj.nsg13_lv_pmos[ids])
let ctat_inj = abs(@n.xdut.xstart.xcinj.nsg13_lv_pmos[ids])

* Failing values first, because a meas that fails leaves its vector as it was.
let vref_ramp = 0
let vref_v = 0
let iref_ramp = 0
let iref_a = 0
let idd_a = 0
let vref_pp_ramp = 1
let vref_pp_cycle = 1
let ptat_inj_ramp = 1
let ctat_inj_ramp = 1
let ptat_inj_cycle = 1
let ctat_inj_cycle = 1

* AFTER THE SUPPLY RAMP
meas tran vref_ramp avg v(vref) from=90u to=100u
meas tran iref_ramp avg i(viref) from=90u to=100u
meas tran vref_pp_ramp pp v(vref) from=90u to=100u
meas tran ptat_inj_ramp max ptat_inj from=90u to=100u
meas tran ctat_inj_ramp max ctat_inj from=90u to=100u

* AFTER THE EN CYCLE
meas tran vref_v avg v(vref) from=190u to=200u
meas tran iref_a avg i(viref) from=190u to=200u
meas tran idd_a avg i(vdd) from=190u to=200u
meas tran vref_pp_cycle pp v(vref) from=190u to=200u
meas tran ptat_inj_cycle max ptat_inj from=190u to=200u
meas tran ctat_inj_cycle max ctat_inj from=190u to=200u

let iref_ua = iref_a * 1e6
let idd_ua = -idd_a * 1e6
let vref_pp_mv = 1000 * vref_pp_cycle
let vref_pp_ramp_mv = 1000 * vref_pp_ramp
let ramp_cycle_mv = 1000 * abs(vref_v - vref_ramp)
let injector_na = 1e9 * max(max(ptat_inj_ramp, ctat_inj_ramp), max(ptat_inj_cycle, ctat_inj_cycle))

* STARTED
* An injector counts as off below 10 nA. Each state must hold the main_vref window and a
* still VREF, and IREF must run, and the two states must agree.
let off_ramp = (ptat_inj_ramp lt 10e-9) * (ctat_inj_ramp lt 10e-9)
let off_cycle = (ptat_inj_cycle lt 10e-9) * (ctat_inj_cycle lt 10e-9)
let injectors_off = off_ramp * off_cycle
let ok_ramp = off_ramp * (vref_ramp ge 0.45) * (vref_ramp le 0.55) * (vref_pp_ramp lt 1e-3) * (iref_ramp gt 0.3e-6) * (iref_ramp lt 3e-6)
let ok_cycle = off_cycle * (vref_v ge 0.45) * (vref_v le 0.55) * (vref_pp_cycle lt 1e-3) * (iref_a gt 0.3e-6) * (iref_a lt 3e-6)
let agree = ramp_cycle_mv le 2
let started = ok_ramp * ok_cycle * agree

* The supply current of a circuit that did not start is void, so it prints a failing figure.
if started = 0
  let idd_ua = 1e6
end
echo "vref_v = $&vref_v"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "started = $&started"
echo "started_ramp = $&ok_ramp"
echo "started_cycle = $&ok_cycle"
echo "injectors_off = $&injectors_off"
echo "injector_na = $&injector_na"
echo "vref_ramp_v = $&vref_ramp"
echo "vref_pp_mv = $&vref_pp_mv"
echo "vref_pp_ramp_mv = $&vref_pp_ramp_mv"
echo "ramp_cycle_mv = $&ramp_cycle_mv"

* OPERATING POINTS OF THE LOOPS
meas tran ptat_ota_out find v(xdut.ptat_o1) at=199u
meas tran ctat_ota_out find v(xdut.ctat_o1) at=199u
meas tran vdd_end find v(vdd) at=199u
meas tran ptat_tail_node find v(xdut.ptat_tail) at=199u
meas tran ctat_tail_node find v(xdut.ctat_tail) at=199u
meas tran ptat_d1 find v(xdut.xota_ptat.d1) at=199u
meas tran ctat_d1 find v(xdut.xota_ctat.d1) at=199u
meas tran ptat_vp find v(xdut.ptat_v) at=199u
meas tran ctat_vc find v(xdut.ctat_v) at=199u
let ptat_tail_vsd = vdd_end - ptat_tail_node
let ctat_tail_vsd = vdd_end - ctat_tail_node
let ptat_in_vsd = ptat_tail_node - ptat_ota_out
let ctat_in_vsd = ctat_tail_node - ctat_ota_out
let ptat_ind_vsd = ptat_tail_node - ptat_d1
let ctat_ind_vsd = ctat_tail_node - ctat_d1
echo "ptat_ota_out_v = $&ptat_ota_out"
echo "ctat_ota_out_v = $&ctat_ota_out"
echo "ptat_tail_vsd_v = $&ptat_tail_vsd"
echo "ctat_tail_vsd_v = $&ctat_tail_vsd"
echo "ptat_input_vsd_v = $&ptat_in_vsd"
echo "ctat_input_vsd_v = $&ctat_in_vsd"
echo "ptat_diode_input_vsd_v = $&ptat_ind_vsd"
echo "ctat_diode_input_vsd_v = $&ctat_ind_vsd"
echo "v_ptat_v = $&ptat_vp"
echo "v_ctat_v = $&ctat_vc"
.endc
.end
