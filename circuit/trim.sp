.subckt trim VDD VSS TRIM0 TRIM1 TRIM2 ts0 ts1 ts2
* The inverter NMOS is a stack of two long devices, since one lv NMOS with its gate at VSS
* leaks about 13 nA per um of width at ff and 100 C. The inverter PMOS (0.6u/2u) only
* drives one switch gate, so it is kept small and long for the same reason.
* Switches sit on the source side: a closed switch sees the full VDD on its gate, and an
* open one leaves its trim legs with a floating source and no current. At 1u/0.3u a
* closed switch drops 1.0 to 1.3 mV under bit 2 (one mirror unit in all), which moves
* that bit by under 3 % and by much less between corners.

* BIT 0
xi0na tb0 TRIM0 i0s VSS sg13_lv_nmos w=0.3u l=4u
xi0nb i0s TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=4u
xi0p tb0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=2u
xs0 ts0 tb0 VDD VDD sg13_lv_pmos w=1u l=0.3u

* BIT 1
xi1na tb1 TRIM1 i1s VSS sg13_lv_nmos w=0.3u l=4u
xi1nb i1s TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=4u
xi1p tb1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=2u
xs1 ts1 tb1 VDD VDD sg13_lv_pmos w=1u l=0.3u

* BIT 2
xi2na tb2 TRIM2 i2s VSS sg13_lv_nmos w=0.3u l=4u
xi2nb i2s TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=4u
xi2p tb2 TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=2u
xs2 ts2 tb2 VDD VDD sg13_lv_pmos w=1u l=0.3u
.ends trim
