# VREF and IREF at the resistor crossings, attempt 2: flat point at a lower trim code

The resistor ratio was changed so that the flat point of the TC moved to a lower trim code. At the nominal code 4 the PTAT share of VREF is then larger, and the CTAT share, which carries the PMOS threshold, smaller.

Result, from `power_up` at the three sign-off corners: the ratio of the highest to the lowest VREF fell from 1.216 to 1.199, which is not enough for the crossings, whose span is 1.242 against the 1.222 of the window. The flat point also left the centre of the trim range, which the trim under mismatch needs (rows vref_tc_trimmed and best_code_range), so the change was undone.
