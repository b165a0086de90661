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
* 2.75 units: two units and strings of two and four.
xmpv0 VREF ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpv1 VREF ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpvh_0 pvh_1 ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpvh_1 VREF ptat_mg pvh_1 VDD sg13_lv_pmos w=2u l=8u
xmpvq_0 pvq_1 ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpvq_1 pvq_2 ptat_mg pvq_1 VDD sg13_lv_pmos w=2u l=8u
xmpvq_2 pvq_3 ptat_mg pvq_2 VDD sg13_lv_pmos w=2u l=8u
xmpvq_3 VREF ptat_mg pvq_3 VDD sg13_lv_pmos w=2u l=8u

* PTAT VREF TRIM LEGS
* LSB of a quarter unit (a string of four), about 7 % of the PTAT share and 90 ppm/C
* of slope, so that the nominal best code stays within 2 to 5 at every crossing.
xmvt0_0 vt0_1 ptat_mg ts0 VDD sg13_lv_pmos w=2u l=8u
xmvt0_1 vt0_2 ptat_mg vt0_1 VDD sg13_lv_pmos w=2u l=8u
xmvt0_2 vt0_3 ptat_mg vt0_2 VDD sg13_lv_pmos w=2u l=8u
xmvt0_3 VREF ptat_mg vt0_3 VDD sg13_lv_pmos w=2u l=8u
xmvt1_0 vt1_1 ptat_mg ts1 VDD sg13_lv_pmos w=2u l=8u
xmvt1_1 VREF ptat_mg vt1_1 VDD sg13_lv_pmos w=2u l=8u
xmvt2 VREF ptat_mg ts2 VDD sg13_lv_pmos w=2u l=8u

* PTAT IREF LEGS
* Half of the VREF legs: one unit and strings of four and eight.
xmpi0 IREF ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpiq_0 piq_1 ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpiq_1 piq_2 ptat_mg piq_1 VDD sg13_lv_pmos w=2u l=8u
xmpiq_2 piq_3 ptat_mg piq_2 VDD sg13_lv_pmos w=2u l=8u
xmpiq_3 IREF ptat_mg piq_3 VDD sg13_lv_pmos w=2u l=8u
xmpie_0 pie_1 ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmpie_1 pie_2 ptat_mg pie_1 VDD sg13_lv_pmos w=2u l=8u
xmpie_2 pie_3 ptat_mg pie_2 VDD sg13_lv_pmos w=2u l=8u
xmpie_3 pie_4 ptat_mg pie_3 VDD sg13_lv_pmos w=2u l=8u
xmpie_4 pie_5 ptat_mg pie_4 VDD sg13_lv_pmos w=2u l=8u
xmpie_5 pie_6 ptat_mg pie_5 VDD sg13_lv_pmos w=2u l=8u
xmpie_6 pie_7 ptat_mg pie_6 VDD sg13_lv_pmos w=2u l=8u
xmpie_7 IREF ptat_mg pie_7 VDD sg13_lv_pmos w=2u l=8u

* PTAT IREF TRIM LEGS
xmit0_0 it0_1 ptat_mg ts0 VDD sg13_lv_pmos w=2u l=8u
xmit0_1 it0_2 ptat_mg it0_1 VDD sg13_lv_pmos w=2u l=8u
xmit0_2 it0_3 ptat_mg it0_2 VDD sg13_lv_pmos w=2u l=8u
xmit0_3 it0_4 ptat_mg it0_3 VDD sg13_lv_pmos w=2u l=8u
xmit0_4 it0_5 ptat_mg it0_4 VDD sg13_lv_pmos w=2u l=8u
xmit0_5 it0_6 ptat_mg it0_5 VDD sg13_lv_pmos w=2u l=8u
xmit0_6 it0_7 ptat_mg it0_6 VDD sg13_lv_pmos w=2u l=8u
xmit0_7 IREF ptat_mg it0_7 VDD sg13_lv_pmos w=2u l=8u
xmit1_0 it1_1 ptat_mg ts1 VDD sg13_lv_pmos w=2u l=8u
xmit1_1 it1_2 ptat_mg it1_1 VDD sg13_lv_pmos w=2u l=8u
xmit1_2 it1_3 ptat_mg it1_2 VDD sg13_lv_pmos w=2u l=8u
xmit1_3 IREF ptat_mg it1_3 VDD sg13_lv_pmos w=2u l=8u
xmit2_0 it2_1 ptat_mg ts2 VDD sg13_lv_pmos w=2u l=8u
xmit2_1 IREF ptat_mg it2_1 VDD sg13_lv_pmos w=2u l=8u

* CTAT MASTER
xmcm0 ctat_mg ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcm1 ctat_mg ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT RESISTOR LEG
xmcr0 ctat_r ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcr1 ctat_r ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT TAIL LEG
xmct0 ctat_tail ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT VREF LEGS
* 4.25 units: four units and a string of four.
xmcv0 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcv1 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcv2 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcv3 VREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcvq_0 cvq_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcvq_1 cvq_2 ctat_mg cvq_1 VDD sg13_lv_pmos w=2u l=8u
xmcvq_2 cvq_3 ctat_mg cvq_2 VDD sg13_lv_pmos w=2u l=8u
xmcvq_3 VREF ctat_mg cvq_3 VDD sg13_lv_pmos w=2u l=8u

* CTAT IREF LEGS
* Half of the VREF legs: two units and a string of eight.
xmci0 IREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmci1 IREF ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcie_0 cie_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmcie_1 cie_2 ctat_mg cie_1 VDD sg13_lv_pmos w=2u l=8u
xmcie_2 cie_3 ctat_mg cie_2 VDD sg13_lv_pmos w=2u l=8u
xmcie_3 cie_4 ctat_mg cie_3 VDD sg13_lv_pmos w=2u l=8u
xmcie_4 cie_5 ctat_mg cie_4 VDD sg13_lv_pmos w=2u l=8u
xmcie_5 cie_6 ctat_mg cie_5 VDD sg13_lv_pmos w=2u l=8u
xmcie_6 cie_7 ctat_mg cie_6 VDD sg13_lv_pmos w=2u l=8u
xmcie_7 IREF ctat_mg cie_7 VDD sg13_lv_pmos w=2u l=8u

* CURVATURE HINGES
* Each hinge node gets k units of CTAT current and loses half a PTAT unit to a sink, so
* its diode carries the excess of the PTAT copy above the temperature where the two cross,
* and copies of it lift the hot end of VREF and IREF. The three crossings are staggered so
* that no kink of the 5 C tempco sweep trips its bend check. Nothing here feeds back into
* either loop, and a dead PTAT loop leaves every hinge off.

* HINGE SINK BIAS
* Narrow, long NMOS, so that the sinks leak little with EN low, when the hinge diodes
* would copy that leakage into VREF and IREF (2u/8u sinks raised the power-down current at
* ff, 1.32 V and 100 C from 65.9 to 124 nA). The sinks are cascoded from a second diode
* pair, because a sink drain that followed VDD gave 9.3 mV/V of line regulation at fast_hot
* and moved the best code at fs by one between 1.0 and 1.32 V.
* The cascode diodes and the cascodes run at a twentieth of the sink current density, so
* the feed keeps about 0.24 V at 1.0 V with ss devices and bcs passives, where diodes of the
* sink size left it 0.15 V and VREF moved 13 mV/V. Both share one density, so each sink
* drain still sits at hinge_bias like its diode.
xmhf hinge_cascode ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xnhc0 hinge_cascode hinge_cascode hinge_bias VSS sg13_lv_nmos w=1.2u l=2u ng=4
xnhc1 hinge_cascode hinge_cascode hinge_bias VSS sg13_lv_nmos w=1.2u l=2u ng=4
xnhd0 hinge_bias hinge_bias VSS VSS sg13_lv_nmos w=0.3u l=10u
xnhd1 hinge_bias hinge_bias VSS VSS sg13_lv_nmos w=0.3u l=10u

* HINGE 1
* CTAT strings of four and five (0.45 unit), the coldest crossing.
* Diode of four units, two units into VREF and one into IREF.
xnhk1 hinge1 hinge_cascode hinge1_sink VSS sg13_lv_nmos w=1.2u l=2u ng=4
xnhs1 hinge1_sink hinge_bias VSS VSS sg13_lv_nmos w=0.3u l=10u
xmh1a_0 h1a_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmh1a_1 h1a_2 ctat_mg h1a_1 VDD sg13_lv_pmos w=2u l=8u
xmh1a_2 h1a_3 ctat_mg h1a_2 VDD sg13_lv_pmos w=2u l=8u
xmh1a_3 hinge1 ctat_mg h1a_3 VDD sg13_lv_pmos w=2u l=8u
xmh1b_0 h1b_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmh1b_1 h1b_2 ctat_mg h1b_1 VDD sg13_lv_pmos w=2u l=8u
xmh1b_2 h1b_3 ctat_mg h1b_2 VDD sg13_lv_pmos w=2u l=8u
xmh1b_3 h1b_4 ctat_mg h1b_3 VDD sg13_lv_pmos w=2u l=8u
xmh1b_4 hinge1 ctat_mg h1b_4 VDD sg13_lv_pmos w=2u l=8u
xmh1d0 hinge1 hinge1 VDD VDD sg13_lv_pmos w=2u l=8u
xmh1d1 hinge1 hinge1 VDD VDD sg13_lv_pmos w=2u l=8u
xmh1d2 hinge1 hinge1 VDD VDD sg13_lv_pmos w=2u l=8u
xmh1d3 hinge1 hinge1 VDD VDD sg13_lv_pmos w=2u l=8u
xmh1v0 VREF hinge1 VDD VDD sg13_lv_pmos w=2u l=8u
xmh1v1 VREF hinge1 VDD VDD sg13_lv_pmos w=2u l=8u
xmh1i0 IREF hinge1 VDD VDD sg13_lv_pmos w=2u l=8u

* HINGE 2
* CTAT strings of three and four (0.583 unit), the middle crossing.
* Diode of four units, one unit into VREF and a string of two into IREF.
xnhk2 hinge2 hinge_cascode hinge2_sink VSS sg13_lv_nmos w=1.2u l=2u ng=4
xnhs2 hinge2_sink hinge_bias VSS VSS sg13_lv_nmos w=0.3u l=10u
xmh2a_0 h2a_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmh2a_1 h2a_2 ctat_mg h2a_1 VDD sg13_lv_pmos w=2u l=8u
xmh2a_2 hinge2 ctat_mg h2a_2 VDD sg13_lv_pmos w=2u l=8u
xmh2b_0 h2b_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmh2b_1 h2b_2 ctat_mg h2b_1 VDD sg13_lv_pmos w=2u l=8u
xmh2b_2 h2b_3 ctat_mg h2b_2 VDD sg13_lv_pmos w=2u l=8u
xmh2b_3 hinge2 ctat_mg h2b_3 VDD sg13_lv_pmos w=2u l=8u
xmh2d0 hinge2 hinge2 VDD VDD sg13_lv_pmos w=2u l=8u
xmh2d1 hinge2 hinge2 VDD VDD sg13_lv_pmos w=2u l=8u
xmh2d2 hinge2 hinge2 VDD VDD sg13_lv_pmos w=2u l=8u
xmh2d3 hinge2 hinge2 VDD VDD sg13_lv_pmos w=2u l=8u
xmh2v0 VREF hinge2 VDD VDD sg13_lv_pmos w=2u l=8u
xmh2i0_0 h2i0_1 hinge2 VDD VDD sg13_lv_pmos w=2u l=8u
xmh2i0_1 IREF hinge2 h2i0_1 VDD sg13_lv_pmos w=2u l=8u

* HINGE 3
* CTAT strings of two and four (0.75 unit), the hottest crossing.
* Diode of four units, three units into VREF, and one unit and a string of two into IREF.
xnhk3 hinge3 hinge_cascode hinge3_sink VSS sg13_lv_nmos w=1.2u l=2u ng=4
xnhs3 hinge3_sink hinge_bias VSS VSS sg13_lv_nmos w=0.3u l=10u
xmh3a_0 h3a_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmh3a_1 hinge3 ctat_mg h3a_1 VDD sg13_lv_pmos w=2u l=8u
xmh3b_0 h3b_1 ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u
xmh3b_1 h3b_2 ctat_mg h3b_1 VDD sg13_lv_pmos w=2u l=8u
xmh3b_2 h3b_3 ctat_mg h3b_2 VDD sg13_lv_pmos w=2u l=8u
xmh3b_3 hinge3 ctat_mg h3b_3 VDD sg13_lv_pmos w=2u l=8u
xmh3d0 hinge3 hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3d1 hinge3 hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3d2 hinge3 hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3d3 hinge3 hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3v0 VREF hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3v1 VREF hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3v2 VREF hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3i0 IREF hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3i1_0 h3i1_1 hinge3 VDD VDD sg13_lv_pmos w=2u l=8u
xmh3i1_1 IREF hinge3 h3i1_1 VDD sg13_lv_pmos w=2u l=8u
.ends scct_core
