.subckt ota mg cg o1 inp inm tail en_on VSS
* INPUT PAIR
* 10u/2u: wide enough to stay in weak inversion at half a mirror unit, where V_SG and
* the tail headroom at slow_cold are lowest and gm/I is highest, and 20 um2 per device
* keeps the offset small against V_PTAT and V_CTAT. The 2 um length holds the output
* resistance of the first stage for the loop gain.
* Bodies on the tail node, in their own n-well, to keep the tail headroom at 1.0 V.
xm1 d1 inp tail tail sg13_lv_pmos w=10u l=2u
xm2 o1 inm tail tail sg13_lv_pmos w=10u l=2u

* MIRROR LOAD
* Every NMOS here is a stack of two equal halves, matching the NMOS stage below. A W/L
* of 1/4 sets o1 and d1 near one NMOS V_GS, below the OTA tail node at fast_hot.
xm3a d1 d1 d1s VSS sg13_lv_nmos w=1u l=2u
xm3b d1s d1 VSS VSS sg13_lv_nmos w=1u l=2u
xm4a o1 d1 o1s VSS sg13_lv_nmos w=1u l=2u
xm4b o1s d1 VSS VSS sg13_lv_nmos w=1u l=2u

* NMOS STAGE
* Four times the load W/L at four times the current, so o1 and d1 match. The footer opens
* with EN low, since the stage alone leaks about 40 nA at ff and 100 C with its drain at VDD.
* The footer has half the W/L of the stage, but its gate sits at VDD, so it runs in deep
* triode and drops only a few mV.
xm5a mg cg m5s VSS sg13_lv_nmos w=4u l=2u
xm5b m5s cg m5f VSS sg13_lv_nmos w=4u l=2u
xm5f m5f en_on VSS VSS sg13_lv_nmos w=0.5u l=1u

* COMPENSATION
* The dominant pole sits at cg, with its capacitor returned to VSS. A Miller capacitor from
* cg to mg made the NMOS stage a diode to VSS from about 10 kHz up, working against the
* master's diode to VDD, so the mirror gates fell behind VDD and VREF amplified supply
* ripple near 100 kHz by up to 2.6 dB. About 15 pF sets fu near 100 kHz in the PTAT loop and
* 60 to 450 kHz in the CTAT loop, whose resistor-leg gain is about three times higher.
* Rz of about 26 kOhm adds a zero near 0.4 MHz against the pole of the CTAT resistor node.
* Two MIM squares, since the PDK allows at most 5625 um2 in one MIM device.
xcc0 cg cz cap_cmim w=71u l=71u
xcc1 cg cz cap_cmim w=71u l=71u
xrz cz VSS VSS rppd w=1u l=100u
.ends ota
