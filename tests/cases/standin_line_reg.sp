.subckt havenref VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IREF
* CODE FROM THE STRAPPED PINS
bcode code VSS v = u(v(TRIM0) - 0.5 * v(VDD)) + 2 * u(v(TRIM1) - 0.5 * v(VDD)) + 4 * u(v(TRIM2) - 0.5 * v(VDD))
rcode code VSS 1meg

* VREF RISES 4 MV/V WITH VDD, AND 7 MV/V AT THE PEAK CODE
bvref VREF VSS v = level + (4m + 3m * u(0.5 - abs(v(code) - peak))) * (v(VDD) - 1)
iiref VDD IREF 1u
.ends havenref
