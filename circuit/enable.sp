.subckt enable VDD VSS EN en_on en_off ptat_o1 ptat_cg ptat_mg ctat_o1 ctat_cg ctat_mg
* Devices that are off while EN is low are long stacks, and devices whose gates sit at VDD
* then are small, because at ff and 100 C both the channel and the gate oxide leak nanoamperes.

* EN INPUT CAPACITOR
* About 150 fF, 1.5 ns with the 10 kOhm source. Without it the Schmitt gates hang on the pin
* alone and the transient stalls on the EN edge at -20 C.
xce EN VSS cap_cmim w=10u l=10u

* EN SCHMITT INPUT
* Trips up at 0.52 to 0.59 VDD and down at 0.38 to 0.45 VDD over the corners. The pull-up
* pair is twice as wide as the pull-down pair to centre the band, and the feedback devices set
* its width. The 3u lower NMOS leaks little with EN low, against the 6u NMOS feedback device.
xsp1 sp1 EN VDD VDD sg13_lv_pmos w=0.6u l=1u
xsp2 en_in EN sp1 VDD sg13_lv_pmos w=0.6u l=1u
xsn2 en_in EN sn1 VSS sg13_lv_nmos w=0.3u l=1u
xsn1 sn1 EN VSS VSS sg13_lv_nmos w=0.3u l=3u
xsfn VDD en_in sn1 VSS sg13_lv_nmos w=0.3u l=6u
xsfp VSS en_in sp1 VDD sg13_lv_pmos w=0.3u l=2u

* SUPPLY DETECTOR
* Holds en_on low while VDD is below its trip, so that a supply ramp with EN tied high starts
* the loops as an EN edge does. A PMOS with its gate at VSS pulls supply_ok up against four
* long NMOS with their gates at the detector supply. The NMOS stack wins at a low supply by its
* lower threshold, and the PMOS wins above the trip by its eight times larger W/L. Once
* supply_ok rises, supply_low opens the stack, so the detector carries only leakage (the
* supply current rises by about 60 nA at fast_hot) and stays set until EN falls. A short dip
* of the supply does not clear it. The detector hangs from its own switch on en_in, and
* supply_ok is cleared while EN is low.
xdh detect_top en_in VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xdp supply_ok VSS detect_top VDD sg13_lv_pmos w=0.6u l=10u
xdn0 supply_ok detect_top dn1 VSS sg13_lv_nmos w=0.3u l=10u
xdn1 dn1 detect_top dn2 VSS sg13_lv_nmos w=0.3u l=10u
xdn2 dn2 detect_top dn3 VSS sg13_lv_nmos w=0.3u l=10u
xdn3 dn3 detect_top dn4 VSS sg13_lv_nmos w=0.3u l=10u
* Short, because its gate sits at VDD with EN low.
xdns dn4 supply_low VSS VSS sg13_lv_nmos w=0.15u l=0.3u
xdclr supply_ok en_in VSS VSS sg13_lv_nmos w=0.15u l=0.3u

* SUPPLY DETECTOR OUTPUT
* The inverter runs from VDD, so that supply_low follows the supply from the first tenths of
* a volt, where the detector switch is still weak. Its NMOS is a stack of four long devices,
* eight times weaker than the PMOS, because a stronger one let the detector come up set at
* 100 C on a slow ramp. The PMOS is weaker than the detector PMOS, so that gmin stepping in an
* operating point raises supply_ok before supply_low and never holds the loops off.
xdip supply_low supply_ok VDD VDD sg13_lv_pmos w=0.3u l=10u
xdina supply_low supply_ok di1 VSS sg13_lv_nmos w=0.15u l=10u
xdinb di1 supply_ok di2 VSS sg13_lv_nmos w=0.15u l=10u
xdinc di2 supply_ok di3 VSS sg13_lv_nmos w=0.15u l=10u
xdind di3 supply_ok VSS VSS sg13_lv_nmos w=0.15u l=10u
* About 40 fF to VDD, so that a fast ramp lifts supply_low with the supply before any device
* can hold it.
xdcl supply_low VDD cap_cmim w=5u l=5u

* EN BUFFER
* A NOR of the Schmitt output and supply_low, then an inverter, drive the switches and
* clamps, so nothing is half on while EN sits inside the Schmitt band. The device of each
* that is off with EN low is a long stack, and the one that is on then is small.
xb1n en_on en_in VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xb1l en_on supply_low VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xb1pa en_on supply_low b1p VDD sg13_lv_pmos w=0.6u l=2u
xb1pb b1p en_in VDD VDD sg13_lv_pmos w=0.6u l=2u
xb2na en_off en_on b2s VSS sg13_lv_nmos w=0.3u l=4u
xb2nb b2s en_on VSS VSS sg13_lv_nmos w=0.3u l=4u
xb2p en_off en_on VDD VDD sg13_lv_pmos w=0.3u l=1u

* PTAT LOOP SWITCH AND CLAMPS
* Short switches add little to the stage gate, and the clamps only hold nodes at the rails.
xspn ptat_o1 en_on ptat_cg VSS sg13_lv_nmos w=0.5u l=0.5u
xspp ptat_o1 en_off ptat_cg VDD sg13_lv_pmos w=0.5u l=0.5u
xcpn ptat_cg en_off VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xcpp ptat_mg en_on VDD VDD sg13_lv_pmos w=1u l=0.5u

* CTAT LOOP SWITCH AND CLAMPS
xscn ctat_o1 en_on ctat_cg VSS sg13_lv_nmos w=0.5u l=0.5u
xscp ctat_o1 en_off ctat_cg VDD sg13_lv_pmos w=0.5u l=0.5u
xccn ctat_cg en_off VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xccp ctat_mg en_on VDD VDD sg13_lv_pmos w=1u l=0.5u

* ESTIMATED WIRE LOADS
* The regenerative nodes of the Schmitt input and of the supply detector need their wiring
* capacitance, because without it a flip stalled the transient with a timestep error.
cw_en_in en_in VSS 5f
cw_sp1 sp1 VSS 2f
cw_sn1 sn1 VSS 2f
cw_supply_ok supply_ok VSS 5f
cw_detect_top detect_top VSS 2f
.ends enable
