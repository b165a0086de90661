import sys

import pya

# Kit rules that the kit's deck checks only in part: its LU.b passes an N+ area that
# touches the 20 um reach of a tie anywhere, and it has no wide-metal spacing rules.
# Run as: klayout -zz -r layout/own_rules.py -rd gds=build/gds/scct_core.gds

REACH = 20.0
WIDE = [  # layer, name, width above, run above, space
    ((8, 0), "M1.wide", 0.3, 0.0, 0.22),
    ((10, 0), "M2.wide", 0.39, 1.0, 0.24), ((10, 0), "M2.wide10", 10.0, 10.0, 0.6),
    ((30, 0), "M3.wide", 0.39, 1.0, 0.24), ((30, 0), "M3.wide10", 10.0, 10.0, 0.6),
    ((50, 0), "M4.wide", 0.39, 1.0, 0.24), ((50, 0), "M4.wide10", 10.0, 10.0, 0.6),
    ((67, 0), "M5.wide", 0.39, 1.0, 0.24), ((67, 0), "M5.wide10", 10.0, 10.0, 0.6),
    ((134, 0), "TM2.wide", 5.0, 50.0, 5.0),
]

ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
um = 1.0 / ly.dbu


def region(layer, datatype):
    return pya.Region(top.begin_shapes_rec(ly.layer(layer, datatype))).merged()


def reach(ties):
    # Grow in 0.5 um octagon steps, as the kit's deck does, to stay near a true radius.
    grown = ties.dup()
    for _ in range(int(REACH / 0.5)):
        grown = grown.sized(int(0.5 * um), int(0.5 * um), 2)
    return grown


activ, psd, nwell, cont = region(1, 0), region(14, 0), region(31, 0), region(6, 0)
errors = {}

# LATCH-UP
p_in_well = activ & psd & nwell
well_ties = ((activ - psd) & nwell).interacting(cont)
n_outside = (activ - psd) - nwell
substrate_ties = ((activ & psd) - nwell).interacting(cont)
errors["LU.a"] = (p_in_well - reach(well_ties)).count()
errors["LU.b"] = (n_outside - reach(substrate_ties)).count()

# WIDE METAL
for (layer, datatype), name, width, run, space in WIDE:
    metal = region(layer, datatype)
    half = int(width * um / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    count = 0
    for polygon in metal.interacting(wide).each():
        own = pya.Region(polygon)
        others = metal - own
        checks = (wide & own).separation_check(others, int(space * um), False, pya.Region.Projection,
                                                None, int(run * um) if run else None)
        count += checks.count()
    errors[name] = count

for name, count in errors.items():
    print(f"{name} = {count}")
if any(errors.values()):
    sys.exit(1)
