.subckt startup VDD VSS en_on en_off ptat_mg ptat_cg ctat_mg ctat_cg
* Each loop has its own injector, which charges the NMOS stage gate while a copy of the
* master current is below a sink. The sink is mirrored from a PMOS stack, so it follows
* neither NMOS speed nor NMOS gate drive, and it doubles while the injector fires. The copy
* of a running loop is at least 3.8 times both sinks at every corner checked, and one sink is
* at least 3 times the copy of a dead loop.

* SINK BIAS
* About 24 nA at tt, 10 nA at ss, 1.0 V and 100 C, 41 nA at ff, 1.32 V and -20 C. The
* minimum width and the longest length of the kit keep the stack short. The gates sit at VSS,
* because gates driven from en_off stalled the transient on the EN edge. With EN low they draw
* about 13 nA of gate current at ff and 100 C.
xbt0 bias_t1 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
xbt1 bias_t2 VSS bias_t1 VDD sg13_lv_pmos w=0.15u l=10u
xbt2 bias_t3 VSS bias_t2 VDD sg13_lv_pmos w=0.15u l=10u
xbt3 bias_t4 VSS bias_t3 VDD sg13_lv_pmos w=0.15u l=10u
xbt4 bias_t5 VSS bias_t4 VDD sg13_lv_pmos w=0.15u l=10u
xbt5 bias_t6 VSS bias_t5 VDD sg13_lv_pmos w=0.15u l=10u
xbt6 bias_t7 VSS bias_t6 VDD sg13_lv_pmos w=0.15u l=10u
xbt7 bias_t8 VSS bias_t7 VDD sg13_lv_pmos w=0.15u l=10u
xbt8 bias_t9 VSS bias_t8 VDD sg13_lv_pmos w=0.15u l=10u
xbt9 bias_t10 VSS bias_t9 VDD sg13_lv_pmos w=0.15u l=10u
xbt10 bias_t11 VSS bias_t10 VDD sg13_lv_pmos w=0.15u l=10u
xbt11 bias_t12 VSS bias_t11 VDD sg13_lv_pmos w=0.15u l=10u
xbt12 bias_t13 VSS bias_t12 VDD sg13_lv_pmos w=0.15u l=10u
xbt13 bias_t14 VSS bias_t13 VDD sg13_lv_pmos w=0.15u l=10u
xbt14 bias_t15 VSS bias_t14 VDD sg13_lv_pmos w=0.15u l=10u
xbt15 bias_t16 VSS bias_t15 VDD sg13_lv_pmos w=0.15u l=10u
xbt16 bias_t17 VSS bias_t16 VDD sg13_lv_pmos w=0.15u l=10u
xbt17 bias_t18 VSS bias_t17 VDD sg13_lv_pmos w=0.15u l=10u
xbt18 bias_t19 VSS bias_t18 VDD sg13_lv_pmos w=0.15u l=10u
xbt19 bias_t20 VSS bias_t19 VDD sg13_lv_pmos w=0.15u l=10u
xbt20 bias_t21 VSS bias_t20 VDD sg13_lv_pmos w=0.15u l=10u
xbt21 bias_t22 VSS bias_t21 VDD sg13_lv_pmos w=0.15u l=10u
xbt22 bias_t23 VSS bias_t22 VDD sg13_lv_pmos w=0.15u l=10u
xbt23 bias_t24 VSS bias_t23 VDD sg13_lv_pmos w=0.15u l=10u
* Switch below the stack. Above it, the stack nodes fell to VSS with EN low and the EN edge
* stalled the transient at ss and -20 C. It is long because its drain sits at VDD with EN low.
xbts bias_t24 en_on bias VSS sg13_lv_nmos w=0.3u l=2u
* Three sink units, so each sink carries a third of the bias.
xbd0 bias bias VSS VSS sg13_lv_nmos w=0.3u l=2u
xbd1 bias bias VSS VSS sg13_lv_nmos w=0.3u l=2u
xbd2 bias bias VSS VSS sg13_lv_nmos w=0.3u l=2u

* PTAT SENSE
* One master unit, so the copy carries half the master current.
xpse ptat_sn ptat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* PTAT SINKS
* Same unit as the bias diodes. The second sink is switched in while the injector fires, and
* its switch is small because it carries only nanoamperes.
xpklo ptat_sn bias VSS VSS sg13_lv_nmos w=0.3u l=2u
xpkhi ptat_sn bias ptat_kx VSS sg13_lv_nmos w=0.3u l=2u
xpkx ptat_kx ptat_need VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* PTAT DECISION
* Hold the sense node low with EN low, so the injector fires on the EN edge itself. The hold
* is small because its gate sits at VDD then.
xphold ptat_sn en_off VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* The NMOS devices that are off with EN low are stacks of two long devices, and the PMOS
* devices are short enough to switch these gates within tens of nanoseconds.
xpina ptat_need ptat_sn ptat_ix VSS sg13_lv_nmos w=0.3u l=4u
xpinb ptat_ix ptat_sn VSS VSS sg13_lv_nmos w=0.3u l=4u
xpip ptat_need ptat_sn VDD VDD sg13_lv_pmos w=0.6u l=1u
xpna ptat_injb ptat_need ptat_nx VSS sg13_lv_nmos w=0.3u l=4u
xpnb ptat_nx en_on ptat_ny VSS sg13_lv_nmos w=0.3u l=4u
xpnc ptat_ny en_on VSS VSS sg13_lv_nmos w=0.3u l=4u
xppa ptat_injb ptat_need VDD VDD sg13_lv_pmos w=0.6u l=2u
xppb ptat_injb en_on VDD VDD sg13_lv_pmos w=0.6u l=2u

* PTAT INJECTOR
* About 1.7 to 2.2 uA into the stage gate at ss and 1.0 V, 5.6 uA at ff, 1.32 V and -20 C. The
* 8 um injector ran 5 us at ss, 1.0 V and 20 C with EN between the rails, and a 4 um one
* overshoots at ff and sf, -20 C, where the OTA can then pull the stage gate below VSS and the
* loop needs a second shot.
xpinj ptat_cg ptat_injb VDD VDD sg13_lv_pmos w=0.5u l=5u

* CTAT SENSE
xcse ctat_sn ctat_mg VDD VDD sg13_lv_pmos w=2u l=8u

* CTAT SINKS
xcklo ctat_sn bias VSS VSS sg13_lv_nmos w=0.3u l=2u
xckhi ctat_sn bias ctat_kx VSS sg13_lv_nmos w=0.3u l=2u
xckx ctat_kx ctat_need VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* CTAT DECISION
xchold ctat_sn en_off VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xcina ctat_need ctat_sn ctat_ix VSS sg13_lv_nmos w=0.3u l=4u
xcinb ctat_ix ctat_sn VSS VSS sg13_lv_nmos w=0.3u l=4u
xcip ctat_need ctat_sn VDD VDD sg13_lv_pmos w=0.6u l=1u
xcna ctat_injb ctat_need ctat_nx VSS sg13_lv_nmos w=0.3u l=4u
xcnb ctat_nx en_on ctat_ny VSS sg13_lv_nmos w=0.3u l=4u
xcnc ctat_ny en_on VSS VSS sg13_lv_nmos w=0.3u l=4u
xcpa ctat_injb ctat_need VDD VDD sg13_lv_pmos w=0.6u l=2u
xcpb ctat_injb en_on VDD VDD sg13_lv_pmos w=0.6u l=2u

* CTAT INJECTOR
xcinj ctat_cg ctat_injb VDD VDD sg13_lv_pmos w=0.5u l=5u
.ends startup
