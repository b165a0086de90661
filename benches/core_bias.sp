scct_core alone at its design currents
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* MASTER CURRENTS
iptat ptat_mg 0 0.5u
ictat ctat_mg 0 0.5u

* LEG LOADS
vpr ptat_r 0 0.25
vcr ctat_r 0 0.25
vpt ptat_tail 0 0.55
vct ctat_tail 0 0.55
vref vref 0 0.5
viref iref 0 0.6
rts0 ts0 vdd 10k
rts1 ts1 vdd 10k
rts2 ts2 vdd 10k

xdut vdd 0 ptat_mg ctat_mg ptat_v ctat_v ptat_r ctat_r ptat_tail ctat_tail vref iref ts0 ts1 ts2 scct_core

.control
set num_threads=1
save v(ptat_v) v(ptat_mg) v(vdd) i(vpr)
op

* A master that carries no current leaves ptat_v at a meaningless level.
let ran = (v(ptat_mg) gt 0.1) * (v(ptat_mg) lt v(vdd) - 0.1) * (i(vpr) gt 0.4u) * (i(vpr) lt 0.6u)
let vptat_mv = v(ptat_v) * 1000
if ran = 0
  let vptat_mv = 1e6
end
echo "vptat_mv = $&vptat_mv"
.endc
.end
