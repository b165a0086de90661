# Design notes

We keep here each design failure met on the way, with its cause and fix. Figures name the bench and corner that showed them, run with `signoff sim signoff/havenref.toml BENCH --corner CORNER` on the circuit of that time.

## EN shorted to an internal enable net

`power_up` at tt drew 88 uA with EN high and the loops never settled. The enable block had an internal net called `en` beside the port `EN`. SPICE names are not case-sensitive, so the two were one node and the EN buffer fought the pin driver. We renamed the internal nets `en_on` and `en_off`.

## Start-up sink held the loop at twice its current

With a weak sink of four stacked long NMOS devices, `power_up` at tt showed both loops settling near twice their design current. The sink was stronger than the sense copy at the operating point, so the injector never released and kept charging the NMOS stage gate. The sink is now ten stacked 0.15 um by 10 um devices, far weaker than the two-unit sense copy at the operating point, so the injector releases once the loop is running.

## Floating sense node in power-down

`power_down` drew 34 uA with EN low. The sink stack was off and the sense copy mirrored a clamped master, so the sense node floated to a mid-rail level and the decision inverter conducted. A small PMOS now holds each sense node at VDD while EN is low.

## Power-down leakage at ff and 100 C

The first cut drew about 140 nA with EN low in `power_down` at fast_hot, against 100 nA. Most of it was channel leakage of short NMOS devices with their gates at VSS and their drains at VDD, and gate leakage of wide devices. We added a footer to each NMOS stage that opens with EN, made the off NMOS devices in the trim, enable and decision inverters stacks of two long devices, and shrank every device whose gate sits at VDD in power-down. The same bench now reads 31 nA.

## First-cut VREF TC

The first cut showed about 350 ppm/C at the nominal code in `tempco` at tt, because the CTAT share was too large for the PTAT slope. We rebalanced R1 against R3 (now 48 and 42 units), so the nominal code sits near the flat point and the best code reaches 69 ppm/C.

## IREF low at tt

After the TC rebalance IREF read 0.86 uA in `power_up` at tt, outside 0.95 to 1.05 uA. The loop currents had dropped with the larger resistors. We rescaled the resistors while keeping the ratios that set VREF and its TC. IREF now reads 0.996 uA.

## Phase margin of 30 to 43 degrees

`stability` at tt first read 43 degrees for the PTAT loop and 30 degrees for the CTAT loop. Two things were wrong. The nulling resistor was 20 squares of rppd, about 5 kOhm, far below 1/gm of the NMOS stage, so it gave no useful zero. The loop was also broken at the OTA inverting input, which missed the positive path through the SCCT, so the PTAT loop gain read 14 dB at DC instead of 48.6 dB. We broke the loop at the NMOS stage gate, which every path crosses, and raised the nulling resistor to about 80 kOhm. The margins are now 65.6 and 66.3 degrees at tt.

## Tempco data under one name

The `tempco` deck wrote the data of every trim code under the same file name, so the post-processing read one code eight times. ngspice substitutes a variable inside a word only in the `{$code}` form. The deck now builds the name with that form.

## Line regulation ignored the corner supply

`signoff run` stopped the line_regulation row because the `line_reg` deck never used the corner's supply, which the row sets. The deck swept 1.0 to 1.32 V from the start. It now settles at the corner's supply first, prints VREF there, then steps through the sweep.

## Upper SCCT devices out of saturation

At ff and 100 C the diode-connected upper devices of the NMOS SCCT stack kept only 62 to 77 mV across drain and source (`scct_bias` at fast_hot, 52 to 66 mV at ff with wcs resistors), about 2 U_T, so V_PTAT bent and the VREF TC reached 146 ppm/C at fast_hot. V_PTAT also moved 42 to 105 mV for twice the loop current, because the 2u/8u lower devices ran in moderate inversion. A diode connection gives the upper device a drain-source voltage equal to its own gate-source voltage, which is 20 to 80 mV for a long lv NMOS in weak inversion at ff and 100 C. Widening the lower devices four to eight times with the ratio kept made it worse (6 to 40 mV), so no sizing of the diode-connected stack could work. The 1 um upper and 8 um lower devices also differed in threshold by about 90 mV, which added a corner-dependent term to V_PTAT.

Every SCCT device is now the same 16u/8u two-finger unit, the upper devices are ten units, and each SCCT gate is driven from its upper drain by an NMOS follower (0.5u/0.25u) with a diode load. `scct_bias` now reads an upper drain-source voltage of 417, 593 and 185 mV at tt, slow_cold and fast_hot (162 mV at ff with wcs resistors), and V_PTAT moves 9 to 20 mV for twice the current. On the way:
- A replica diode that set the gates with the upper drains at VDD moved V_PTAT by 3.5 to 5 mV over the supply range.
- Followers loaded by a replica of the stack current starved at ff and 100 C (upper V_DS 9 to 30 mV).
- A 0.3u/0.13u follower lifted the feed nodes until the feed PMOS left saturation at slow_cold, which cut PSR to 25.2 dB.
- 16u/2u units bent V_PTAT concave (VREF TC floor near 97 ppm/C at tt); 16u/8u units bend it least.

## Follower loop rang at ff and 100 C

With the followers in place `power_up` at ff, 100 C showed the feed node swinging between 0.18 and 0.37 V and V_PTAT by 40 mV, while VREF stayed steady only because R2 and 10 pF filtered it. The follower, the SCCT gate (about 1500 um2 of gate) and the stack form a local loop whose pole at the feed node was too light. Two NMOS gate capacitors cured it but stopped the EN-cycle transient at fast_hot and -20 C on a timestep error. A 20u by 20u cap_cmim (about 0.6 pF) now sits on each feed node. The loop already held with 40 fF.

## Narrow trim legs

The 0.15 um IREF trim legs carried 0.068 to 0.137 of a unit across the corners and temperatures (0.075 designed), and the 0.3 um VREF legs 0.166 to 0.220 (0.15 designed), because of the narrow-width effect. Every fractional and trim leg is now a series string of 2u/8u units: a string of eight carries 0.1248 to 0.1268 of a unit. The VREF LSB is a string of six and the IREF LSB a string of twelve. The 0.3u/0.3u trim switches dropped 3.0 to 3.7 mV under bit 2, about 6 % of that bit's current, and are now 1u/0.3u (1.0 to 1.3 mV).

## Resistor unit too coarse to centre VREF

With 46 um rppd units (about 12 kOhm) one unit of R2 moved VREF by 4.8 %, too coarse to centre VREF between slow_cold and fast_hot while IREF stays within 0.95 to 1.05 uA at tt. The unit is now 1u by 23u (about 6 kOhm), with R1, R3 and R2 of 57, 95 and 42 units.

## Gmin note inside a printed figure

`stability` at fast_hot failed with "could not convert string to float: '9.995928282Note:'". The AC operating point needed gmin stepping, and the note on stderr landed inside a printed figure. The stability decks now run with line-buffered output.

## VREF at the resistor crossings

Once V_PTAT no longer followed the loop current, VREF followed the PMOS threshold through V_CTAT. A stand-alone PMOS SCCT moves V_CTAT by +47 and -49 mV at ss and ff at 27 C, at any length from 0.5 to 8 um. V_CTAT also follows the log of its PTAT feed current, so VREF moves about 14 mV between bcs and wcs resistors at ff and 100 C (31 mV in the first cut). The first cut met main_vref at the sign-off corners partly because its current-dependent V_PTAT rose with the bcs resistors that fast_hot pairs with ff devices. We made three attempts to narrow the spread, each measured with `power_up` on a copy of the configuration with the crossing corners:
- Upper SCCT devices at 4 um against 8 um lower devices, for a threshold term that rises at ff: the spread was unchanged once the TC was rebalanced.
- The flat point at a lower code: the ratio of VREF between the sign-off corners fell from 1.216 to 1.199, but the trim then loses its centre.
- A wider or narrower upper PMOS SCCT device: the relative spread of V_CTAT stayed at 7.3 to 7.8 %.

VREF reads 0.4440 V at ff with wcs resistors at 100 C and 1.32 V, 0.4427 V there at 1.0 V, and 0.5514 V at ss with bcs resistors at -20 C. The span from the lowest to the highest crossing is a ratio of 1.242, against 1.222 for the window of 0.45 to 0.55 V, so no centring meets both ends. IREF spans 0.790 to 1.225 uA, a ratio of 1.55 against 1.5. A CTAT term with less threshold spread, or a process-tracking term in V_PTAT, is needed. The rows stay listed as misses.

## Curvature of the VREF TC

At the best code VREF was bowed (curvature -1.19e-6 V/K2 at tt), which set a box TC floor of about 70 ppm/C. Almost all of it comes from V_CTAT (-1.11e-6 V/K2), and it did not move with the PMOS SCCT size, its feed (0.5 to 2 units) or its length (0.5 to 4 um). The stretch row vref_tc_typical read 78.2 ppm/C at code 3.

The bow is closer to a parabola than to a T ln T term, so a fit over -20 to 100 C favoured a current that turns on above about 40 C (about 20 ppm/C left) over a second CTAT voltage (about 59 ppm/C left). One sharp hinge near 40 C puts a kink of about 1e-3 of the mean into the 5 C sweep, close to the 1.5e-3 at which `tempco_post.py` takes a point for a solver artefact. The core now has three smaller hinges at staggered temperatures. Each hinge node gets a CTAT string current (0.45, 7/12 and 0.75 of a CTAT unit) and loses half a PTAT unit to a cascoded NMOS sink, so its four-unit PMOS diode carries max(0, I_P/2 - c_k I_C), with I_P and I_C the currents of one PTAT and one CTAT unit. Copies of the diodes add (2 h1 + h2 + 3 h3)/4 into VREF and half of that into IREF. The currents come from both loops, so the rppd TC still cancels in VREF, and nothing of the hinges feeds back into a loop. With a dead PTAT loop every hinge is off.

The trim ladder was re-centred with it: the LSB is a string of four units (was six), the fixed PTAT VREF legs are 2.75 units (was 3.5) and the CTAT VREF legs 4.25 units (was 4), with every IREF leg half of its VREF leg.

VREF at the best code at tt (`tempco`, core extracted; before on commit 779845e at code 3, after on commit 5095c15 at code 4):

| T (C) | -20 | -10 | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 | 80 | 90 | 100 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before (V) | 0.49334 | 0.49457 | 0.49556 | 0.49634 | 0.49688 | 0.49720 | 0.49729 | 0.49714 | 0.49675 | 0.49612 | 0.49523 | 0.49407 | 0.49264 |
| after (V) | 0.49612 | 0.49643 | 0.49652 | 0.49683 | 0.49727 | 0.49748 | 0.49748 | 0.49735 | 0.49733 | 0.49715 | 0.49683 | 0.49671 | 0.49719 |

The peak-to-peak VREF falls from 4.65 to 1.39 mV (78.2 to 23.4 ppm/C), and the largest second difference of the sweep is 4.8e-4 of the mean at tt, 3.1e-4 at slow_cold and 3.5e-4 at fast_hot. On the way:
- Thick-oxide NMOS sinks gave 25.5 ppm/C with little leakage, but the macro uses thin-oxide devices only, so they were replaced.
- Thin-oxide 2u/8u sinks raised the power-down current at fast_hot from 65.9 to 124 nA. With EN low the sink bias floats up on the leakage of its PMOS feed, and the hinge diodes copy the sink leakage into VREF and IREF. Sinks of 0.3u/10u gave 80.4 nA.
- Uncascoded 0.3u/10u sinks have their drains one PMOS diode below VDD, and their output resistance moved the hinge currents with the supply. Line regulation at fast_hot rose from 3.50 to 9.27 mV/V (limit 10), and the best code at fs moved from 5 at 1.0 V to 4 at 1.32 V. The review of the change found the same (K1). A cascode from a second diode pair brought it to 5.28 mV/V, and the power-down current to 73.4 nA (scratch copies of commit 9241abc with `--schematic`).

## Start-up injector that never released

At ff with wcs passives, 1.32 V and -20 C, `power_up` read VREF 0.595 V after the EN cycle against 0.459 V after the supply ramp, and still printed started = 1. The weak sink of ten 0.15u/10u NMOS had its gates at en_on, so it grew with fast NMOS, cold and high supply, while the two-unit sense copy shrank with cold and wcs resistors. Both met near 0.34 uA and the injector stayed half on.

The sink is now mirrored from a bias set by a stack of 24 PMOS of 0.15u/10u with their gates at VSS, so it no longer follows the NMOS corner, and the sense copy is one master unit. A second sink unit is switched in while the injector fires, which gives the decision a hysteresis of two to one. The bias is shared, and each loop keeps its own sense, sinks, decision and injector. From operating points with the sense node held at VDD/2, the copy of a running loop is 3.9 to 5.6 times both sinks at the crossings (10.7 at tt), and one sink is 3.0 to 6.0 times the copy of a dead loop at ff and 100 C. On the way:
- Sensing the NMOS stage gate against a PMOS threshold released the injector once the stage drew about 50 nA, which went into the Miller capacitor rather than the master, so the loop hung there for about 40 us.
- An NMOS replica of the stage beside the sinks, meant to track dead-loop leakage, drew 20 nA at ff and 100 C and cut the release margin of the CTAT loop to 2.0.

## Started passed a hijacked loop

`power_up` and `spread` called a run started when VREF lay in 0.3 to 0.7 V and IREF in 0.3 to 3 uA. The stuck injector above, a VREF swinging by 45 mV and a 24 % step between the ramp and the EN cycle all printed started = 1. Both benches now also need both injector drain currents below 10 nA over the last 10 us, VREF within 1 mV peak to peak there and inside 0.45 to 0.55 V, and `power_up` needs VREF after the ramp and after the EN cycle to agree within 2 mV. The injector is probed by its drain current, so a slip that rewires its gate cannot hide a firing injector.

## Injector overshoot at fast NMOS and -20 C

With a 0.5u/4u injector, `wakeup` read 25.3 us at ff with wcs passives, 1.32 V and -20 C, and 34.0 us at sf there. The injector drove the stage gate to 0.43 V before the copy crossed the doubled sink, the master overshot, and the OTA then pulled the stage gate below VSS, so the loop sat near 11 nA per unit until the injector fired again. A 0.5u/8u injector settles in about 17 us there. A 1u/4u injector was slower at slow_cold (22.9 us), and 0.3u/8u, 0.5u/6u and 0.6u/8u were no better.

## EN level inside the first inverter's band

At fast_hot, EN held at 0.7 VDD left VREF 9.4 mV low in `en_level` on the first cut, and EN stepping between 0.3 and 0.7 VDD fired the injectors for a run of 10.4 us. The first EN inverter was strongly skewed and drove the clamps directly. EN now enters a Schmitt trigger (up at 0.52 to 0.59 VDD, down at 0.38 to 0.45 VDD) followed by two full-swing inverters for en_on and en_off.

## Timestep too small on the EN edge

With the Schmitt input driven straight from the 10 kOhm source, `power_up` stopped with "timestep too small, trouble with node en" at tt, and at ss and ff at -20 C on an EN edge. A 20 fF load fixed tt and ss only, and an RC filter ahead of the Schmitt stopped working once the injectors were lengthened. A 10 by 10 um MIM capacitor on EN (about 150 fF, 1.5 ns with the source) runs at every corner tried. With the bias switch at the top of the PMOS stack, the stack nodes sat near VSS with EN low and the EN edge stalled the transient at ss, 1.0 V, -20 C, so the switch is now an NMOS between the stack and the bias diode.

## Power-down current of the new start-up

With the bias stack gates at VSS, `power_down` at fast_hot first read 66.6 nA. An operating point with EN low showed 12.6 nA of gate current in the 24 stack devices, 8.6 nA in the lower NMOS of the Schmitt input and about 4 nA in each single off NMOS of the decision gates. The Schmitt lower NMOS went from 1 to 3 um long (its feedback device from 2 to 6 um, to keep the trip points), and each off NMOS of the decision gates became a stack of two, which gave 53.2 nA. Gating the stack from en_off removed its gate current (40.4 nA) but stalled the EN edge of `power_up` at -20 C, and a PMOS switch above the stack stalled `en_level` at ff with wcs passives, so neither was kept.

## First point of the tempco sweep

With the Schmitt input and the start-up latches in place, two of 40 `tempco` samples at tt stopped on "Transient op failed, timestep too small" in the operating point, and at ff with wcs passives, 1.0 V, the sweep of one code stopped at its first point, -20 C. In other runs that first point converged to a state 30 mV off the rest of the curve, which raised that code's TC. ngspice solves the first point of a DC sweep from scratch, and the cold point is where that fails. The operating point now starts from a nodeset of the enabled state (en_on at VDD, en_off at VSS) in `tempco`, `psr` and `stability`, and `tempco` sweeps each code from 100 C down to -20 C. Both failing runs then complete, with no step above 2 mV between neighbouring points.

## Split fingers moved V_PTAT

Drawing each one-finger NMOS SCCT device of the first cut as two PCells of half width, to interdigitate the pairs, moved V_PTAT in `core_bias` at tt from 257.6 mV to 237.7 mV. lvs still matched, because parallel devices are merged, but the model sees the width of each finger (the same netlist with ng=2 gave 237.4 mV). The layout script draws exactly the fingers that the netlist gives, one PCell per finger, and the redrawn core interdigitates the pairs per 16u/8u unit (ABBA along the first row, BAAB along the last).

## Core area and the feed capacitors

The redrawn core first measured 28076 um2, against the 20000 um2 goal that was set for the first-cut core. The 23 stack units and 114 PMOS cells with their dummies need the room, so the goal was raised to 30000 um2; the budget that binds is the 0.05 mm2 of the whole macro. With the feed capacitors raised to 2 pF and placed below the rows the core grew to 31153 um2. The capacitors now sit over the lowest rows, whose routing stays on Metal1 and Metal2, and the core measures 186.5 by 125.9 um (23480 um2).

## Layout script and picture

- A two-finger PCell joined by one poly bar at the Activ edge would cross the drain stripe 0.07 um above its last contact, so the fingers are extended one by one and joined 0.3 um above Activ.
- The layout picture lost most layers with the kit's layer properties loaded, and came out grey in monochrome, so the script sets its own colours. Metal5, MIM and TopMetal1 were added to show the capacitors.
- The planted layout fault had to be made again each time the line it changes moved.

## Sink bias stack stalled the tempco operating point

With the sweep starting at 100 C, `tempco` at fast_hot still stopped at the first point of one code, with "trouble with node xdut.xstart.bias_t1": gmin stepping could not settle the 24-device PMOS stack of the start-up sink bias from scratch. A nodeset of 0.3 V on the bias node and an operating-point iteration limit of 1000 let every code converge (a nodeset on every stack node, or a 1 TOhm shunt on every node, also worked). The nodeset is in `tempco`, `psr` and `stability`.

With both aids in place, one of 40 `tempco` samples at fast_hot still stopped at a fresh operating point, this time at a node of the R1 chain. A shunt of 1 TOhm from every node to ground (rshunt) lets that sample converge and moves VREF by at most 19 uV across the tt sweep against the run without it, well below a TC step. The shunt is set in `tempco` alone, whose eight fresh operating points per sample are where the failures were.

## Mismatch samples that started but printed started = 0

With the stricter start-up test, `spread` at slow_cold printed started = 0 for 5 of 40 samples (row spread_startup), although each had both injectors off and a still VREF. Their VREF sat near 0.551 V, just above the 0.55 V of the main window, because the sign-off corner itself reads 0.543 V and a sample before trim may move by its mismatch. The window of the start-up test in `spread` is now the main window widened by the 8 % 3-sigma spread that the specification allows before trim (0.414 to 0.594 V), and a hijacked loop still fails the test through its injector current.

## Supply ripple through the Miller capacitor

With Miller compensation from the NMOS stage gate (cg) to the master gate (mg), VREF amplified supply ripple by 1.5, 0.8 and 2.6 dB near 100 kHz at tt, slow_cold and fast_hot, and rejected only 31 to 32 dB at 1 kHz. An AC run of the supply into the source-gate voltage of the mirrors showed the cause. Above about 10 kHz the Miller capacitor ties cg to mg, so the NMOS stage acts as a diode from mg to VSS. It works against the master's diode to VDD, and the mirror gates keep only part of the supply ripple, so every output leg turns it into current. VREF gains about 14 dB on top of that, because its legs run at a gm/I near 15 into R2.

The capacitor now runs from cg to VSS through Rz, so mg has only VDD-referenced loads above the loop bandwidth. With a plain 10 pF the CTAT loop kept only 34 degrees at slow_cold, since its resistor leg has about three times the gain of the PTAT leg and its crossing moved up to 430 kHz, near the pole of the CTAT resistor node. A larger capacitor (20 pF) gave 56 degrees, and 15 pF with about 26 kOhm in series gives 72 to 86 degrees in both loops at the three corners. A series Rz of 100 kOhm or more pushed the CTAT crossing past 1 MHz and took its margin to 38 degrees and below. The worst rejection from 10 Hz to 10 MHz is now 24 to 26 dB, 1 kHz reads 42 to 52 dB, and wake-up fell to 8.5 to 20.7 us, since the master gate no longer drags the compensation capacitor with it.

## Slower power-on with EN tied high

The grounded compensation capacitor slowed the start from a supply ramp with EN tied high. At ss, 1.0 V and 100 C VREF settled 80.6 us after the ramp, against 14.9 us with the Miller capacitor. During the ramp the start-up sink runs from a low supply and lets the injector go at a few nanoamperes. The OTA then has to charge 15 pF from a tail current that grows only with the loop itself, where the Miller capacitor used to pull the master gate down with the stage gate. The wake-up from EN is not slowed (22.3 us there), since the sink then runs from the full supply. `power_down` now waits until 140 us before it checks that the circuit runs, and the `power_on` bench records the time for the datasheet. A start-up sink that holds its threshold at low supply would remove the delay, and was not tried.

## Noise of the rppd resistors

Before trusting `noise`, we checked that the kit's rppd makes noise in `.noise` at all, since its model is the r3_cmc OSDI module. One 1u by 23u unit fed with 1 uA (`tests/cases/rppd_noise.sp`, run by `tests/test_datasheet.py` at tt and 27 C) reads 5979 Ohm and 9.9554 nV/rtHz at 1 MHz, which is sqrt(4kTR) within 0.01 %. The unit also shows flicker noise under its bias current, 9.97 nV/rtHz at 1 kHz and 11.5 nV/rtHz at 10 Hz.

## Noise analysis that stopped on its operating point

The first `noise` deck stopped at tt with "Too many iterations without convergence", although the `op` just before it had converged through source stepping. The noise analysis solves its own operating point, and with no AC value on its input source it stopped without the gmin and source stepping fallbacks. The supply, which is the noise input, now carries `ac 1`, as in `psr`, and the analysis converges through the same fallbacks as the `op`.

## IREF above its compliance range raises VREF

Before the curvature hinges, `iref_compliance` at tt showed VREF 10.7 mV high with the IREF node at VDD, while 43 nA flowed into the IREF pin, and the rise was that current times R2 (9.3 to 12.6 mV over the three corners). The IREF and VREF trim legs of a bit share the source node of its switch, so with the bit off the node floats, and current from a high IREF node flows back through the IREF trim legs and out through the VREF trim legs into R2. At tt the source nodes of the two open bits (code 4) rise from 0.86 V with the IREF node at 0.6 V to 1.13 V with it at VDD. Inside the compliance range VREF moves by less than 0.05 mV, so we leave the circuit as it is and state the range in the datasheet.

## Wrong first points in the model sweeps

The first `model` sweeps of scct_core stepped the PTAT master from 0.15 to 1.2 uA at each temperature. At tt the first point of the -10 C and -15 C sweeps (0.15 to 0.25 uA) came out with V_PTAT 70 to 80 mV below its neighbours, and only in some of the runs, depending on the run before. A nested DC sweep jumps from the top current of one temperature to the bottom current of the next, and the solver settled on a wrong point there. We first took it for a second state of the NMOS SCCT and its followers. The search recorded as R30 in the design review found one equilibrium there instead: the master current swept up and down at tt, ss and ff and at -20, -10, 27 and 100 C showed no hysteresis (largest difference 0.006 mV), the follower loops cut open had one crossing each, and transients from forced low states returned to the same point. The wrong points were a DC-solver artefact of the nested sweep. The masters are now swept downwards from 0.75 uA to 0.25 uA, so each temperature starts from the solution at its top current, and the fit stops if V_PTAT does not rise smoothly with the master current.

## Solver stalls in the model's block decks

- With the PTAT master off while the CTAT master was swept, the NMOS SCCT and its followers had no current, and the sweep went through gmin and source stepping at every point (39 s instead of 2 s). The PTAT master now runs at 0.5 uA during the CTAT sweep, and its share of VREF and IREF is taken away with the PTAT sweep at the same point.
- A relative tolerance of 1e-6 left the PSP devices in gmin stepping at most points and put some points on a wrong solution. The block decks keep reltol at 1e-4 and tighten abstol and vntol instead.
- In the mismatch samples a fresh operating point at -20 C failed for some samples ("Transient op failed, timestep too small"). Each point of a sample is now reached by a temperature walk down from 100 C. Some samples still failed on the walk while the CTAT master was off, because its diode gate floated with no current, so the CTAT master keeps 0.2 % of its current while the PTAT legs are measured alone. The shunt that cures the tempco bench made these walks fail, so the block decks run without it.

## Model spread widened by chance correlations

The first model drew each mismatch sample as a normal combination of the 24 block samples over all terms at once, so it kept every correlation that those samples showed. Between terms that share no device, such as the two OTA errors or the PTAT OTA error and the CTAT legs, those correlations reached 0.3 to 0.4 by chance, and they raised the model's 3-sigma spread to 3.4 to 4.1 % against 2.6 to 3.1 % from the transistors' 40 samples. Each term's own sigma agreed with the transistors (the PTAT loop error 2.2 mV in the model against 2.25 mV read from the whole circuit at tt). The model now draws groups of terms that share devices independently: the PTAT master with both SCCT feeds and every PTAT leg, the CTAT master with its legs, each OTA, and the resistor bank. The OTA deck of a block sample also draws from a seed of its own, because with the core deck's seed its first devices took the same numbers as the core's first devices.

## Trim pins in the power-down current

`power_down` counted the VDD current alone, at code 4. Once it counted every source (VDD, EN, each TRIM pin and the IREF load) at all eight codes, it read 108.7 nA at fast_hot against 100 nA with the trim block of commit f0f3d0c, at code 7: 61.2 nA from VDD and 15.4 nA into each high TRIM pin. The pin current was gate tunnelling in the trim inverter, whose 0.3u/4u NMOS stack and 0.6u/2u PMOS put 3.6 um2 of thin oxide on the pin. Tunnelling falls faster than the gate area with length. In an operating point of one trim bit at fast_hot, a pin high draws 1.9 nA into a 0.3u/0.5u inverter, 0.36 nA into a stack of two 0.15u/0.25u NMOS, and 0.023 nA into a stack of two 0.15u/0.13u NMOS. The 0.25u stack also leaked 1.6 nA from VDD with the pin low, against 0.3 nA for the minimum length.

Each trim inverter is now a stack of two 0.15u/0.13u NMOS under one 0.15u/0.5u PMOS, and the switches are unchanged. Every pin draws under 0.03 nA at either level, with EN low and with EN high, at the three corners at 100 C (from copies of `power_down` with EN held high and with EN low, commit adfc553), and row power_down_current reads 16.3, 3.85 and 62.7 nA at tt, slow_cold and fast_hot (`power_down` on the same commit). A stack of two minimum PMOS in place of the 0.5u PMOS stopped `power_up` at tt and 100 C with "timestep too small" on its EN edge, which the single PMOS does not.

The 62.7 nA at fast_hot is above the 50 nA we aim at. An operating point with EN low at fast_hot and code 7 splits the 61.5 nA from VDD into 23.5 nA in the start-up block, 22.1 nA in the enable block, 14.6 nA in the core and 1.3 nA in the trim block. The largest paths are:
- the top device of the 24-device sink bias stack, 12.8 nA, which feeds the gate current of the stack and 4.5 nA through the open bias switch
- the NMOS followers of the two NMOS SCCT gates (0.5u/0.25u, gate near VSS and drain at VDD), 6.4 and 5.1 nA of channel leakage
- the en_off inverter PMOS, 5.7 nA, which feeds the gate current of the clamps and hold devices on en_off
- the Schmitt feedback NMOS, 4.9 nA, through the lower Schmitt NMOS that is off with EN low
- the master clamps, 4.9 and 4.8 nA, through the NMOS stage and its footer in each OTA
- the decision inverter PMOS (2.9 nA each) and the PMOS that holds each injector off (2.2 nA each)

None of these is in the trim block, so reaching 50 nA needs changes in the start-up, enable or core blocks.

## Unsettled first point of a tempco sweep

`tempco` with 40 samples at tt (commit f0f3d0c) read 671.7 ppm/C at code 4 of sample 38. The first point of that sweep, at 100 C, lay at 0.4600 V against 0.4977 V at 95 C. A copy of the same deck at fs, 1.32 V and 100 C put the first point of code 0 of sample 20 21 mV below its curve (570 ppm/C). At both points gmin and source stepping had failed, and ngspice had taken the state after its transient fallback, which runs only 10 us by default and stopped before the loops had settled. The next point, reached by continuation, was back on the curve.

The fallback now runs 200 us (`optran` in the deck). Both first points then sit on their curves (0.4971 V and 0.4781 V), and sample 38 reads 77.2 ppm/C at code 3 (commit 9740623). `tempco_post.py` also fails a sample whose sweep has a point off its curve. A second difference between neighbouring points above 1.5e-3 of the mean (0.75 mV on VREF) prints 1e6 ppm/C, best code -1 and running = 0 for the whole sample, and the `model` bench stops on the same test. Over 40 samples the largest honest second difference was 1.8e-4 at tt and 3.6e-4 at fast_hot, and every sample at both corners passes, with the nominal TCs unchanged (78.1 ppm/C at code 3 at tt, 100.0 ppm/C at code 4 at fast_hot).

## EN edge that stopped the transient at ff and -20 C

`make crossings` on commit 1af84ce stopped two runs with "timestep too small, trouble with node en", and both stopped the same way on commit f0f3d0c. `en_level` at ff with wcs passives, 1.32 V and -20 C stopped at 250.06 us, while EN rose from 0.50 to 0.55 VDD. `power_up` at ff with wcs passives, 1.0 V and -20 C stopped at 100.05 us, while EN fell through 0.78 V, before the Schmitt input trips. The failure follows the exact step history rather than the circuit. The same `power_up` run completed with time steps of 70 to 150 ns instead of 100 ns and with its falling EN edge 150 to 400 ns long instead of 200 ns (17 variants), and `en_level` completed with steps of 40 to 60 ns instead of 50 ns (4 variants).

Both benches now take the truncation error as estimated (trtol=1 instead of 7), so that steps across an EN edge are shorter. Both crossing runs then complete (see `doc/crossings.md`). At tt, slow_cold and fast_hot every figure of both benches stayed within 3 ns of injector run and 0.2 uV of VREF, and the CPU time grew by 7 to 29 % (commit 1328177). Because the failure depends on the step history, a change of the enable or start-up circuit needs both benches run again at all twelve crossings.

## Start from a supply ramp with EN tied high at fs and 100 C

With EN tied high, `power_up` at fs, 1.0 V and 100 C (corner fs_hot_1v0 of the crossings) still read VREF 0.12 V 70 us after a 20 us ramp. A first run of `power_on_ramps` there, on the circuit of commit f0f3d0c, found the 20 us ramp not settled within its record and the 60 us ramp settled only after 105.7 us. Each injector fired once near VDD 0.5 V, peaked near 89 nA and let go, because the sink runs from the low supply. After the ramp the sense copy sat above the single sink while the stage gate crept up, since the OTA charges its 15 pF from a tail current that grows only with the loop. The same circuit starts from an EN edge at the full supply at every corner.

The enable block now holds en_on low with a supply detector until VDD has passed its trip, so that every ramp starts as an EN edge does. To find how high the trip must be, a scratch copy of `power_on_ramps` on the same circuit drove EN with an ideal step to the supply at a set VDD during the ramp. At fs, 1.0 V and 100 C the slowest ramp settled in 108 us with the step at 0.3 V, in 22.3 us at 0.4 V and in 17.5 to 19.2 us from 0.5 to 0.7 V. With ss devices and wcs passives at 1.0 V and 100 C it settled in 26.0 us at 0.4 V. At -20 C the trip must stay well below the 1.0 V supply.

The detector compares a PMOS with its gate at VSS (0.6u/10u) against four 0.3u/10u NMOS in series with their gates at the detector supply. At a low supply the NMOS stack wins by its lower threshold, and above the trip the PMOS wins by its eight times larger W/L. Through an inverter its output enters a NOR with the Schmitt output, in place of the first EN inverter, and it also opens the NMOS stack. The detector therefore latches once it has tripped and then carries only leakage, and it is reset when EN falls. A short dip of the supply does not reset it, and the loops then recover from the state that the dip left (`supply_dip` records it). It hangs from its own PMOS switch on the Schmitt output, so it draws nothing with EN low either. The enable block alone on a ramp of 1.32 V in 1 ms (a scratch deck on commit 03d1f0b, not kept in the project) trips at:

| Devices | -20 C | 27 C | 100 C |
|---|---|---|---|
| tt | 0.63 V | 0.57 V | 0.45 V |
| ss | 0.68 V | | 0.52 V |
| ff | 0.55 V | | 0.38 V |
| fs | 0.74 V | | 0.54 V |
| sf | 0.48 V | | 0.34 V |

The trip follows the difference of the PMOS and NMOS thresholds, so it is highest with fs devices at -20 C and lowest with sf devices at 100 C. On a 20 us ramp it comes 0.07 to 0.12 V later, and on a 1 us ramp en_on rises only after the ramp. Note that a dip of the supply while EN stays high is not caught, since the detector stays set until EN falls.

On commit 03d1f0b, `power_on_ramps` reads 14.0, 20.8 and 9.1 us at tt, slow_cold and fast_hot and 17.4 us at fs_hot_1v0, and row crossing_ramp_start reads 1. Wake-up from EN rose by 0.2 to 0.35 us (13.5, 21.1 and 8.8 us, against 13.3, 20.8 and 8.5 us in the CI run of commit eb7a472), and the supply current at tt reads 7.470 uA against 7.46 uA there. With EN low the detector adds 3.2 nA at ff, 1.32 V and 100 C (`power_down` at fast_hot, 68.3 nA against 65.1 nA on commit f0f3d0c).

On the way:
- Detectors whose hold-off node had to be high, or whose stack switch was driven from en_off, came up set in the first 0.2 to 0.3 V of a slow ramp at -20 C or at 100 C. The PMOS-driven nodes lag the supply there while NMOS leakage holds them low. The node that must be high before the trip is now supply_low, driven by an inverter from VDD and lifted by a 40 fF MIM capacitor on fast ramps, and the stack switch is driven by supply_low itself.
- With a strong inverter PMOS (0.6u/0.5u), `stability` at slow_cold found no operating point by gmin or source stepping, and the transient fallback left VREF at 0.4545 V, so the PTAT margin read -243.9 degrees. Under gmin stepping the detector held en_on low until late, and the loops could no longer reach their running state. The inverter PMOS (0.3u/10u) is now weaker than the detector PMOS, so supply_ok rises first, and the operating point converges by dynamic gmin stepping as before (76.1 degrees). Its NMOS had to become a stack of four 0.15u/10u devices to keep supply_low high on a slow ramp at 100 C, and their gates sit at VDD once the detector has tripped. Their gate current raises the supply current at fast_hot by about 60 nA (`power_up`, 8.043 uA on commit 03d1f0b against 7.985 uA on commit 855e9f2, whose inverter NMOS was one short device).
- A detector without the latch keeps its NMOS stack conducting, and a scratch run found about 110 nA in a 24-device stack at tt and 1.2 V.
- The inverter NMOS leaked 9 nA with EN low at ff and 100 C as a single 0.3u/0.5u device.
- The trip stopped the transient of `power_on_ramps` with timestep too small at the EN node, once on the 20 us ramp at fs, 1.0 V and 100 C and once on the 1 ms ramp at ff, 1.32 V and -10 C. Both complete with trtol=1, which the bench now sets.

## Supply rejection operating point at ff and -20 C

`make crossings` on commit e1ad60a, the first run with the supply detector, printed no supply rejection at ff with wcs passives, 1.32 V and -20 C: gmin and source stepping failed in the operating point of `psr`, and the transient that ngspice then runs in its place stopped with "timestep too small" at node vref. A nodeset of the detector's nodes (supply_ok high, supply_low low) let it converge, but at slow_cold the same nodeset settled on VREF 0.4527 V against 0.5428 V from `power_up`, with a PSR 19 dB too good at 1 kHz, and the bench's running window (0.3 to 0.7 V) passed it. The bench now seeds the stage gates at 0.25 V as the stability deck does, runs the fallback transient for 200 us as `tempco` does, and prints VREF at its operating point. On commit 7ea55c1 it reads VREF 0.50719, 0.54281 and 0.45853 V at tt, slow_cold and fast_hot, equal to `power_up`, with PSR unchanged, and 0.45053 V and 54.6 dB at 1 kHz at ff with wcs passives and -20 C.

## Model block sweeps off their solution near -10 C

The CI run on commit e1ad60a stopped the `model` bench at slow_cold: V_PTAT of the core and trim sweep with the leg drains held high differed by 0.27 mV from the sweep with them held low at one point (-10 C, 0.6 uA), against the 0.1 mV that the fit allows between runs that should agree. Every other point agreed within 0.1 mV and most within 1 uV. The new trim inverters had changed the solver's path through the nested sweep. A limit of 500 iterations a point (`itl2`) cured that point but, in the next run at slow_cold, left code 2 with its drains held high 22 mV off near -10 C. With the default gmin of 1e-12 S added across every junction, the points near -10 C at slow_cold were poorly conditioned. With a gmin of 1e-15 S every run of the deck agrees with code 0 within 11 uV on V_PTAT and V_CTAT (a copy of the deck from that run), and the deck runs three times faster, so the block decks use it.

## Injector run with EN between the rails at ss and 20 C

Own row en_mid_level read 4.87 us at slow_cold against its 5 us limit, and with ss devices and wcs passives at 1.0 V and 20 C it read 4.969 us, with two of 12 mismatch samples at 5.003 and 5.005 us. The run peaks at mid temperature, where no bench ran. In a scratch wake-up deck at that crossing a 0.5u/6u injector ran 3.83 us and a 0.5u/4u one 2.65 us, but the 4u injector drove the stage gate to 0.42 V at ff with wcs passives, 1.32 V and -20 C and took 20.6 us to settle there (13.6 us with 8u). Both injectors are now 0.5u/5u. On commit 4e5ed09 the run reads 3.14 to 3.26 us at slow_cold from -20 to 100 C (peak near 30 C), 3.22 to 3.30 us over 12 samples at 20 and at 30 C, and 0.85 to 2.77 us at the other crossings. Wake-up is at most 17.9 us and the slowest power-on 17.6 us at any crossing, start-up holds everywhere, and the supply and power-down currents did not move. A new own row, en_mid_level_warm, runs `en_level` with 8 samples at slow_cold and 30 C.

## Supply ramp that stops the transient at large time steps

With EN tied high, a 1 ms supply ramp stops ngspice with "timestep too small" near the supply detector's trip (VDD about 0.56 V at tt) when the transient takes large steps. The node named changes from run to run (en, vref, a TRIM pin, the start-up bias). Over a matrix of maximum steps (1, 2, 5 and 10 us and none), TRIM sources (0 Ohm to 10 kOhm) and two option sets, 30 to 32 of 50 runs stopped at tt on commits 779845e and b5f0ae9. At the trip supply_low and supply_ok flip within a microsecond, en_on rises and both injectors fire at once. Once the first large step across that flip fails, every cut of it down to 1e-17 s fails as well. From the same accepted point a first step of 0.6 us walks through the flip, while a 5 us attempt followed by a cut to 0.625 us stops, so the retry starts from the diverged iterate and not from the last good solution. With the detector disabled the same runs still stopped, at the injectors' decision. Capacitance on every small internal node (2 fF), on supply_ok (100 and 500 fF), on en_on (200 fF and 1 pF) and 150 fF on each TRIM pin did not remove the stops, so no circuit change was kept. Every run with a maximum step of 0.5 us (30 cases over the three corners) and every run with ngspice's default maximum step at a 0.2 us print step completes, which the benches use. With a 1 us print step and ngspice's default options, 2 of 6 runs stop at slow_cold. An integrator's top-level run therefore needs a maximum step of 0.5 us or less through the supply ramp (scratch runs in `build/r40b`, outside the project).

## Operating points of the DC benches

Every `tempco` sample solved its eight operating points from scratch, and two or three codes a sample failed gmin and source stepping and took the 200 us transient fallback, four to six times slower than a converged point. Continuation between codes is not possible in ngspice, because every analysis starts again from its junction guess, and a nested code and temperature sweep failed at almost every code step. What blocked Newton were the floating strings of open trim legs and the OTA internal nodes. `tempco`, `psr` and the stability deck now include one list of running-state nodesets (`benches/running_state.inc`), written with VDD where a node follows it. With it no tempco run took the fallback in 24 samples at the three corners or at the five crossings of the CI configuration, and eight samples at tt took 81 s against 296 s (commit bd1367d, shared machine). A refreshed value of every node is not needed, because the values only start Newton: the hinge nodes of the curvature term converge without their own entries. `psr` and `stability` still take the fallback at the cold crossings with fast NMOS (ff and fs at -20 C), even from a nodeset of every node taken from the converged state, and VREF there still equals that of `power_up`. `en_level` took the fallback for its initial operating point with EN low at slow_cold and now has the 1 TOhm shunt of `tempco`.

## The model and the hinges

The model's core sweeps hold the master of one loop while the other is swept, so the hinges, which pass the excess of a PTAT copy over a CTAT copy, were read as PTAT leg current with the CTAT master off. The block sweeps now hold the three hinge nodes at VDD, and a deck of its own measures the hinge currents into VREF and IREF with both masters following the model's operating point through temperature (and the CTAT master at 0.8 to 1.2 times its value), hinges free against held. The model adds them as a term of its own, read against the ratio of the two master currents, with two mismatch terms. One point of the old sweep (0.35 uA, -20 C, code 0, drains high) had landed 3.6 mV low on another DC solution, and with the hinges held every run agrees within 8 uV. The re-centred ladder lowers VREF at code 0 in the model's 1000 samples to 0.371 V at fast_hot, so the held VREF drain of the block sweeps now reaches down to 0.34 V. signoff read the tt error of 0.063 mV as a figure that might lack its unit prefix, so the bench lists vref_error_mv as printed, as `en_level` does for its shift.

## Zero-supply operating point at slow_cold

Since the curvature hinges, the first operating point of the transient benches that start from a zero supply (`power_up`, `spread`, `line_reg`, `wakeup`, `power_on_ramps` and `scct_bias`) fails gmin and source stepping at slow_cold, on a singular matrix reported at internal nodes of the rppd units, and ngspice takes its transient fallback (the notes of the CI run on commit 3182e16). The same bench on the circuit before the hinges (commit b5f0ae9) converges, and so does the hinge circuit at tt and fast_hot. The state at zero supply is every node at VSS, which the fallback reaches, and every one of these benches checks after the ramp or the EN edge that both loops run, so no figure rests on it. We have not found which hinge node makes the matrix singular. At ss with bcs passives and -20 C the fallback itself failed, so `power_up` and `power_on_ramps` now shunt every node by 1 TOhm, as `tempco` does, and both complete there.

## Hinge bias without headroom at 1.0 V

With ss devices, bcs passives and 100 C, `line_reg` read 13.08 mV/V at the nominal code and 14.93 mV/V at code 7, against 10 mV/V (`signoff sim signoff/havenref_crossings.toml line_reg --corner ss_bcs_hot_1v0` on commit f514a6c). The bench had run only at the three sign-off corners, where slow_cold pairs ss devices with wcs passives at -20 C, and `make crossings` did not run it. The PTAT unit xmhf feeds the two stacked NMOS diode pairs of the hinge bias, and there hinge_cascode sat at 0.849 V with a 1.0 V supply. xmhf kept 0.15 V across it and left saturation below about 1.1 V, hinge_bias fell by 11 mV, and the three sinks and the hinge currents into VREF fell with the supply. bcs passives raise the currents and ss devices the thresholds, so this crossing is the tightest. With both bias nodes held at their 1.32 V values the same sweep read 5.4 mV/V.

The cascode diodes and the three cascodes are now 1.2u/2u in four fingers of 0.3 um, at a twentieth of the current density of the bias diodes and the sinks. There hinge_cascode sits 0.10 V (at -20 C) to 0.17 V (at 100 C) lower, and xmhf keeps 0.24 to 0.32 V. The cascodes and their diodes share one density, so each sink drain still sits at hinge_bias, as its diode does. The same run on commit 49a0fbe reads 5.79 mV/V at code 4 and 7.68 mV/V at code 7.

On the way:
- Lower-density cascode diodes alone (0.3u/2.5u, 0.3u/1u and 2u/10u) lowered the sink drains with them, to 0.17 V with ff devices, wcs passives, 1.0 V and 100 C against 0.27 V for their diodes. The sinks carried less, and VREF there fell by 1.7 to 3.1 mV (scratch probe decks on the schematic).
- Single 2 um wide devices would raise the fourth NMOS row by 1.7 um and take the core over its 30000 um2 area goal. Four 0.3 um fingers keep the row height and the core area (29795 um2).
- With EN low the new cascodes no longer starve the sinks of the leakage that they mirror, and the power-down current at fast_hot rose from 73.1 to 76.8 nA (`signoff run signoff/havenref.toml` on commit 49a0fbe).
- Code 7 reads 3.1 to 5.6 mV/V more than code 0 (the most at ss_bcs_hot_1v0), because the source switch of a trim bit drops more at 1.0 V. `line_reg` now judges the worst of the eight codes.
- At 1.0 V VREF and IREF now read what they read at 1.32 V. With ss devices and bcs passives VREF reads 0.5521 V at 1.32 V and 60 C, before the change and after it. At ss_bcs_hot_1v0 (1.0 V, 100 C) it now reads 0.5502 V, against 0.5477 V with the starved hinges, and IREF 1.2003 uA against 1.195 uA. Over 1.0 and 1.32 V and -20, 27, 60 and 100 C at the two resistor crossings (`power_up`), VREF spans 0.4420 to 0.5521 V and IREF 0.7906 to 1.2202 uA, against 0.4419 to 0.5521 V and 0.7901 to 1.2202 uA on commit f514a6c. Rows crossing_vref and crossing_iref now also miss at ss_bcs_hot_1v0, and their pending reasons give the extremes over both supplies.

## Transistor spread after the redrawn core

The 40 samples of `spread` on the extracted core read a 3-sigma spread of 3.03, 2.57 and 3.85 % at tt, slow_cold and fast_hot on commit 49a0fbe, against 1.82, 1.75 and 2.00 % on commit 3182e16. The circuit change does not cause this. On the schematic netlist the same 40 samples at tt read 2.79 % on commit f514a6c and 2.80 % on commit 49a0fbe, each sample 0.07 to 0.12 mV above its value before. On the extracted netlist the samples changed order as well (sample 36 read 0.4945 V before and 0.4797 V after), so a redrawn core gives the same seeds a new draw. Forty samples leave a sigma uncertain by about 11 %, and the earlier draw sat low. The model's spread (3.15, 2.83 and 3.87 %) now lies within 1.1 times the transistors', so the gap of 1.6 to 2 times seen on commit 3182e16 came, as far as these runs show, from that low draw.
