havenref VREF output resistance and the shift under a resistive load
.include $ROOT/circuit/havenref.sp
.option method=gear reltol=1e-4

vdd vdd 0 dc {vdd}
ren vdd en 10k
rt2 vdd t2 10k
rt1 t1 0 10k
rt0 t0 0 10k

* LOADS
* The user's load on VREF is a test current and a resistor to VSS, both off at first.
cref vref 0 10p
itest vref 0 dc 0
rload vref 0 1e15
viref iref irefx 0
vload irefx 0 0.6

xdut vdd 0 en t0 t1 t2 vref iref havenref
* Start from the enabled state and a running sink bias, as in the psr bench.
.nodeset v(xdut.en_on)={vdd} v(xdut.en_off)=0 v(xdut.xstart.bias)=0.3

.control
set num_threads=1
op
let vref_open = v(vref)
let iref_open = i(viref)
let running = (vref_open gt 0.3) * (vref_open lt 0.7) * (iref_open gt 0.3e-6) * (iref_open lt 3e-6)

* 10 NA DRAWN FROM VREF
alter itest dc = 10n
op
let vref_test = v(vref)
let iref_test = i(viref)
alter itest dc = 0

* 10 MOHM AND 1 MOHM TO VSS
alter rload resistance = 10meg
op
let vref_10meg = v(vref)
let iref_10meg = i(viref)
alter rload resistance = 1meg
op
let vref_1meg = v(vref)
let iref_1meg = i(viref)

let rout_kohm = (op1.vref_open - op2.vref_test) / 10n / 1e3
let shift_10meg_mv = (op3.vref_10meg - op1.vref_open) * 1e3
let shift_1meg_mv = (op4.vref_1meg - op1.vref_open) * 1e3
* Every operating point is solved afresh, so each must show the circuit running, which IREF
* does whatever loads VREF.
let iref_low = min(min(op2.iref_test, op3.iref_10meg), op4.iref_1meg)
let iref_high = max(max(op2.iref_test, op3.iref_10meg), op4.iref_1meg)
let running = op1.running * (iref_low gt 0.3e-6) * (iref_high lt 3e-6)
if running = 0
  let rout_kohm = 1e6
  let shift_10meg_mv = -1000
  let shift_1meg_mv = -1000
end
echo "vref_v = $&op1.vref_open"
echo "running = $&running"
echo "vref_rout_kohm = $&rout_kohm"
echo "vref_shift_10meg_mv = $&shift_10meg_mv"
echo "vref_shift_1meg_mv = $&shift_1meg_mv"
.endc
.end
