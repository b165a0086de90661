.subckt scct_core VDD VSS ptat_mg ctat_mg ptat_v ctat_v ptat_r ctat_r ptat_tail ctat_tail VREF IREF ts0 ts1 ts2
* Every mirror PMOS is the 2u/8u unit, or a string of units in series where a leg
* needs a fraction of a unit. The unit runs near 0.25 uA in moderate inversion, so the
* tail legs keep a saturation voltage near 0.1 V, and its 16 um2 gives about 1 % current
* mismatch. Narrow legs were dropped because the narrow-width effect moved a 0.15 um
* leg from -10 to +80 % of its ratio across the corners, while a string of n units
* stays within 1.5 % of 1/n.

* PTAT MASTER
xmpm0 ptat_mg ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpm1 ptat_mg ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* PTAT RESISTOR LEG
xmpr0 ptat_r ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpr1 ptat_r ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* PTAT TAIL LEG
xmpt0 ptat_tail ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* NMOS SCCT FEEDS
xmpa ptat_da ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpb ptat_db ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* NMOS SCCT GATE FOLLOWERS
* Each SCCT gate is driven from its upper drain by a follower instead of a diode
* connection. At ff and 100 C the gates sit only 20 to 130 mV above VSS and a diode
* would leave the upper devices at about 2 U_T. At 0.25 um the halo implant gives the
* follower a threshold well above that of the stack, so every upper device keeps 0.16
* to 0.6 V across drain and source. A 0.13 um follower lifted the feed nodes so far
* that the feed PMOS left saturation at slow_cold and 1.0 V.
xnfa VDD ptat_da ptat_ga VSS sg13_lv_nmos w=0.5u l=0.25u
xnfb VDD ptat_db ptat_gb VSS sg13_lv_nmos w=0.5u l=0.25u
* Follower loads: a stack unit at the lower gate, and a quarter-width device at the
* upper gate, which sits one SCCT voltage higher.
xnla ptat_ga ptat_ga VSS VSS sg13_lv_nmos w=16u l=8u ng=2
xnlb ptat_gb ptat_gb VSS VSS sg13_lv_nmos w=4u l=8u

* FEED NODE CAPACITORS
* Each follower closes a local loop through the stack, with its slow pole at the feed
* node and its second pole at the SCCT gate, which carries about 1500 um2 of gate.
* Without a capacitor the loop rang at ff and 100 C and V_PTAT swung by 40 mV. About
* 2 pF keeps the faster loop near 60 degrees of phase margin at ff and 100 C, where
* 0.6 pF left 44 degrees. MIM, since NMOS gate capacitors here stopped the EN-cycle
* transient at ff and -20 C on a timestep error.
xcda ptat_da VSS cap_cmim w=36.5u l=36.5u
xcdb ptat_db VSS cap_cmim w=36.5u l=36.5u

* NMOS SCCT STACK
* Unit 16u/8u in two fingers. Upper devices are ten units, so each pair has a ratio
* of 10, and the lower pair carries both feeds. One length for every device keeps the
* threshold out of the ratio. The lower devices sit near the top of weak inversion:
* V_PTAT moves 9 to 20 mV for twice the current, and a wider unit would lower that
* further but bends V_PTAT concave against temperature.
xna1 ptat_x1 ptat_ga VSS VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_0 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_1 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_2 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_3 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_4 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_5 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_6 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_7 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_8 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xna2_9 ptat_da ptat_ga ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xnb1 ptat_v ptat_gb ptat_x1 VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_0 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_1 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_2 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_3 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_4 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_5 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_6 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_7 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_8 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2
xnb2_9 ptat_db ptat_gb ptat_v VSS sg13_lv_nmos w=16u l=8u ng=2

* PMOS SCCT FEED FROM PTAT
* A PTAT bias straightens the log term of V_SG.
xmpc ctat_top ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* PMOS SCCT
* Own n-well tied to ctat_top; the output is the middle node. A ratio of 20 at 1 um
* puts V_CTAT near 0.28 V at tt and 0.36 V at slow_cold, inside the CTAT OTA headroom.
xpc1 ctat_v VSS ctat_top ctat_top sg13_lv_pmos w=2u l=1u
xpc2 VSS VSS ctat_v ctat_top sg13_lv_pmos w=40u l=1u ng=4

* PTAT VREF LEGS
* 3.5 units: three units and a string of two.
xmpv0 VREF ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpv1 VREF ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpv2 VREF ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpvh_0 pvh_1 ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpvh_1 VREF ptat_mg pvh_1 VDD sg13_lv_pmos w=2u l=8u

* PTAT VREF TRIM LEGS
* LSB of 1/6 unit (a string of six), about 4 % of the PTAT share and 40 ppm/C of TC.
xmvt0_0 vt0_1 ptat_mg ts0 VDD sg13_lv_pmos w=2u l=8u
xmvt0_1 vt0_2 ptat_mg vt0_1 VDD sg13_lv_pmos w=2u l=8u
xmvt0_2 vt0_3 ptat_mg vt0_2 VDD sg13_lv_pmos w=2u l=8u
xmvt0_3 vt0_4 ptat_mg vt0_3 VDD sg13_lv_pmos w=2u l=8u
xmvt0_4 vt0_5 ptat_mg vt0_4 VDD sg13_lv_pmos w=2u l=8u
xmvt0_5 VREF ptat_mg vt0_5 VDD sg13_lv_pmos w=2u l=8u
xmvt1_0 vt1_1 ptat_mg ts1 VDD sg13_lv_pmos w=2u l=8u
xmvt1_1 vt1_2 ptat_mg vt1_1 VDD sg13_lv_pmos w=2u l=8u
xmvt1_2 VREF ptat_mg vt1_2 VDD sg13_lv_pmos w=2u l=8u
xmvt2a_0 vt2a_1 ptat_mg ts2 VDD sg13_lv_pmos w=2u l=8u
xmvt2a_1 vt2a_2 ptat_mg vt2a_1 VDD sg13_lv_pmos w=2u l=8u
xmvt2a_2 VREF ptat_mg vt2a_2 VDD sg13_lv_pmos w=2u l=8u
xmvt2b_0 vt2b_1 ptat_mg ts2 VDD sg13_lv_pmos w=2u l=8u
xmvt2b_1 vt2b_2 ptat_mg vt2b_1 VDD sg13_lv_pmos w=2u l=8u
xmvt2b_2 VREF ptat_mg vt2b_2 VDD sg13_lv_pmos w=2u l=8u

* PTAT IREF LEGS
* Half of the VREF legs: one unit and strings of two and four.
xmpi0 IREF ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpih_0 pih_1 ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpih_1 IREF ptat_mg pih_1 VDD sg13_lv_pmos w=2u l=8u
xmpiq_0 piq_1 ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpiq_1 piq_2 ptat_mg piq_1 VDD sg13_lv_pmos w=2u l=8u
xmpiq_2 piq_3 ptat_mg piq_2 VDD sg13_lv_pmos w=2u l=8u
xmpiq_3 IREF ptat_mg piq_3 VDD sg13_lv_pmos w=2u l=8u

* PTAT IREF TRIM LEGS
xmit0_0 it0_1 ptat_mg ts0 VDD sg13_lv_pmos w=2u l=8u
xmit0_1 it0_2 ptat_mg it0_1 VDD sg13_lv_pmos w=2u l=8u
xmit0_2 it0_3 ptat_mg it0_2 VDD sg13_lv_pmos w=2u l=8u
xmit0_3 it0_4 ptat_mg it0_3 VDD sg13_lv_pmos w=2u l=8u
xmit0_4 it0_5 ptat_mg it0_4 VDD sg13_lv_pmos w=2u l=8u
xmit0_5 it0_6 ptat_mg it0_5 VDD sg13_lv_pmos w=2u l=8u
xmit0_6 it0_7 ptat_mg it0_6 VDD sg13_lv_pmos w=2u l=8u
xmit0_7 it0_8 ptat_mg it0_7 VDD sg13_lv_pmos w=2u l=8u
xmit0_8 it0_9 ptat_mg it0_8 VDD sg13_lv_pmos w=2u l=8u
xmit0_9 it0_10 ptat_mg it0_9 VDD sg13_lv_pmos w=2u l=8u
xmit0_10 it0_11 ptat_mg it0_10 VDD sg13_lv_pmos w=2u l=8u
xmit0_11 IREF ptat_mg it0_11 VDD sg13_lv_pmos w=2u l=8u
xmit1_0 it1_1 ptat_mg ts1 VDD sg13_lv_pmos w=2u l=8u
xmit1_1 it1_2 ptat_mg it1_1 VDD sg13_lv_pmos w=2u l=8u
xmit1_2 it1_3 ptat_mg it1_2 VDD sg13_lv_pmos w=2u l=8u
xmit1_3 it1_4 ptat_mg it1_3 VDD sg13_lv_pmos w=2u l=8u
xmit1_4 it1_5 ptat_mg it1_4 VDD sg13_lv_pmos w=2u l=8u
xmit1_5 IREF ptat_mg it1_5 VDD sg13_lv_pmos w=2u l=8u
xmit2_0 it2_1 ptat_mg ts2 VDD sg13_lv_pmos w=2u l=8u
xmit2_1 it2_2 ptat_mg it2_1 VDD sg13_lv_pmos w=2u l=8u
xmit2_2 IREF ptat_mg it2_2 VDD sg13_lv_pmos w=2u l=8u

* CTAT MASTER
xmcm0 ctat_mg ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcm1 ctat_mg ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT RESISTOR LEG
xmcr0 ctat_r ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcr1 ctat_r ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT TAIL LEG
xmct0 ctat_tail ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT VREF LEGS
xmcv0 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcv1 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcv2 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcv3 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT IREF LEGS
xmci0 IREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmci1 IREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
.ends scct_core
