.subckt trim VDD VSS TRIM0 TRIM1 TRIM2 ts0 ts1 ts2
* Each inverter is a stack of two minimum NMOS (0.15u/0.13u) under one 0.15u/0.5u PMOS, so the
* pin sees under 0.12 um2 of thin oxide and draws under 0.03 nA at ff and 100 C, where the
* 0.3u/4u stack of the first cut drew 15 nA. Gate tunnelling grows faster than the gate area:
* a 0.15u/0.25u stack draws 0.36 nA, and it also leaks more from VDD than the minimum length.
* The inverter only holds one switch gate, so it needs no strength. A PMOS stack of two minimum
* devices stalled power_up on its EN edge at tt and 100 C with a timestep error.
* Switches sit on the source side: a closed switch sees the full VDD on its gate, and an
* open one leaves its trim legs with a floating source and no current. At 1u/0.3u a
* closed switch drops 1.0 to 1.3 mV under bit 2 (one mirror unit in all), which moves
* that bit by under 3 % and by much less between corners.

* BIT 0
xi0na tb0 TRIM0 i0n VSS sg13_lv_nmos w=0.15u l=0.13u
xi0nb i0n TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xi0p tb0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xs0 ts0 tb0 VDD VDD sg13_lv_pmos w=1u l=0.3u

* BIT 1
xi1na tb1 TRIM1 i1n VSS sg13_lv_nmos w=0.15u l=0.13u
xi1nb i1n TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xi1p tb1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xs1 ts1 tb1 VDD VDD sg13_lv_pmos w=1u l=0.3u

* BIT 2
xi2na tb2 TRIM2 i2n VSS sg13_lv_nmos w=0.15u l=0.13u
xi2nb i2n TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xi2p tb2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xs2 ts2 tb2 VDD VDD sg13_lv_pmos w=1u l=0.3u
.ends trim
