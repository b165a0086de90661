* Guesses for the first operating point of every DC analysis of the enabled macro, taken near
* 100 C where the tempco sweeps start and scaled with VDD where a node follows it. Without them
* gmin and source stepping often failed, and ngspice fell back to its transient operating point.
* Refresh them from a converged run when a node is renamed or moves by more than about 50 mV.

* ENABLE AND SUPPLY DETECTOR
.nodeset v(xdut.en_on)={vdd} v(xdut.en_off)=0 v(xdut.xenable.en_in)=0
+ v(xdut.xenable.supply_ok)={vdd} v(xdut.xenable.supply_low)=0

* START-UP DECISIONS AND SINK BIAS
* Taps of the 24-device sink bias stack, which gmin stepping could not settle from scratch.
.nodeset v(xdut.xstart.ptat_sn)={vdd} v(xdut.xstart.ctat_sn)={vdd} v(xdut.xstart.ptat_need)=0
+ v(xdut.xstart.ctat_need)=0 v(xdut.xstart.ptat_injb)={vdd} v(xdut.xstart.ctat_injb)={vdd}
+ v(xdut.xstart.bias)=0.08 v(xdut.xstart.bias_t6)={0.91*vdd} v(xdut.xstart.bias_t12)={0.8*vdd}
+ v(xdut.xstart.bias_t18)={0.67*vdd} v(xdut.xstart.bias_t24)=0.08

* LOOPS
.nodeset v(xdut.ptat_mg)={vdd-0.47} v(xdut.ctat_mg)={vdd-0.42}
+ v(xdut.ptat_cg)=0.2 v(xdut.ctat_cg)=0.17 v(xdut.ptat_o1)=0.2 v(xdut.ctat_o1)=0.17
+ v(xdut.ptat_tail)=0.45 v(xdut.ctat_tail)=0.43
+ v(xdut.ptat_v)=0.207 v(xdut.ctat_v)=0.212 v(xdut.ptat_r)=0.207 v(xdut.ctat_r)=0.212 v(vref)=0.5

* SCCT FOLLOWERS AND FEEDS
.nodeset v(xdut.xcore.ptat_da)=0.4 v(xdut.xcore.ptat_db)=0.52 v(xdut.xcore.ptat_ga)=0.12
+ v(xdut.xcore.ptat_gb)=0.22 v(xdut.xcore.ctat_top)=0.32

* TRIM SOURCES
* An open trim switch leaves its legs floating at about 0.25 V below VDD.
.nodeset v(xdut.ts0)={vdd-0.25} v(xdut.ts1)={vdd-0.25} v(xdut.ts2)={vdd-0.25}
