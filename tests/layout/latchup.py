# Latch-up distances of the layout, part by part (design rules, Latch-up):
#   LU.a  every part of P+ Activ inside NWell lies within 20 um of an NWell tie
#   LU.b  every part of N+ Activ outside NWell lies within 20 um of a substrate tie
# The kit's KLayout deck flags only a device that lies wholly beyond the 20 um,
# so a long device whose far end is out of reach passes there; this check
# measures every part. Layers as the kit's deck derives them.
# Usage: latchup.py GDS [TOPCELL]; exit 1 with each miss listed, 2 if it can't run.
import sys

import klayout.db as db

LIMIT_UM = 20.0

if len(sys.argv) < 2:
    print("usage: latchup.py GDS [TOPCELL]", file=sys.stderr)
    sys.exit(2)
layout = db.Layout()
try:
    layout.read(sys.argv[1])
except RuntimeError as error:
    print(f"latchup: can't read {sys.argv[1]}: {error}", file=sys.stderr)
    sys.exit(2)
top = layout.cell(sys.argv[2]) if len(sys.argv) > 2 else layout.top_cell()
if top is None:
    print("latchup: no top cell", file=sys.stderr)
    sys.exit(2)


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


activ = region(1, 0)
psd = region(14, 0)
nwell = region(31, 0)
if activ.is_empty():
    print("latchup: no Activ in the layout", file=sys.stderr)
    sys.exit(2)

n_activ = activ - psd
p_activ = activ & psd
n_fet = n_activ - nwell          # N+ Activ outside NWell
p_fet = p_activ & nwell          # P+ Activ inside NWell
substrate_tie = p_activ - nwell
well_tie = n_activ & nwell


def reach(ties):
    # a grown octagon stands for the circle of 20 um around each tie
    step = int(round(LIMIT_UM / layout.dbu))
    return ties.sized(step, step, 2)


misses = []
for rule, active, ties in (("LU.a", p_fet, well_tie), ("LU.b", n_fet, substrate_tie)):
    out = (active - reach(ties)).merged()
    for polygon in out.each():
        box = polygon.bbox()
        misses.append(f"{rule}: {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um "
                      f"beyond {LIMIT_UM} um of a tie at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")
    print(f"{rule}: {active.count()} shapes, {out.count()} parts out of reach")

for miss in misses:
    print(miss)
sys.exit(1 if misses else 0)
