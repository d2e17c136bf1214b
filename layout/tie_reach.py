# Substrate-tie reach of the drawn core: every part of N+ active in PWell within 20 um of a
# pSD-PWell tie, as rule LU.b of the kit's layout rules (section 7.2, Latch-up) asks.
#
# The kit's KLayout deck grows the ties by 20 um and flags an N+ active shape only when no part
# of it touches the grown ties, so a long shape with one end near a tie passes there with its
# other end out of reach. This script grows each tie by a 20 um disc, drawn as a 64-gon with its
# corners on the circle so that it never reaches further than 20 um, and reports each part of N+
# active left outside.
#
# Run as: klayout -b -r layout/tie_reach.py -rd gds=build/gds/meerkat_opamp.gds
# Exit 0: every part is within reach. 1: parts out of reach, listed. 2: the check could not run
# (no such file, no top cell, or no N+ active or no tie to judge).

import math
import os
import sys

import pya

REACH_UM = 20.0
DISC_CORNERS = 64

# GDS layers of the kit: (layer, datatype)
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (16, 0)

gds = globals().get("gds") or "build/gds/meerkat_opamp.gds"


def fail(message):
    print("tie_reach: cannot judge: " + message)
    sys.exit(2)


if not os.path.isfile(gds):
    fail("no file " + gds)
layout = pya.Layout()
layout.read(gds)
if len(layout.top_cells()) != 1:
    fail("%s has %d top cells, not one" % (gds, len(layout.top_cells())))
top = layout.top_cells()[0]
dbu = layout.dbu


def region(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    result = pya.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


activ, psd, nsd_block = region(ACTIV), region(PSD), region(NSD_BLOCK)
digisub = region(DIGISUB)
digisub_gap = digisub - digisub.sized(-1)
pwell = pya.Region(top.bbox()) - region(PWELL_BLOCK) - region(NWELL) - digisub_gap
n_active = (activ - (psd + nsd_block)) & pwell
ties = activ & psd & pwell
if n_active.is_empty():
    fail("no N+ active in PWell in " + gds)
if ties.is_empty():
    fail("no pSD-PWell tie in " + gds)

radius = REACH_UM / dbu
# int() rounds towards zero, which keeps every corner on or inside the circle
disc = pya.Polygon([pya.Point(int(radius * math.cos(2 * math.pi * k / DISC_CORNERS)),
                              int(radius * math.sin(2 * math.pi * k / DISC_CORNERS)))
                    for k in range(DISC_CORNERS)])
reach = ties.minkowski_sum(disc)
outside = (n_active - reach).merged()

print("tie_reach: %s, cell %s: %d N+ active shapes in PWell, %d ties, reach %g um"
      % (gds, top.name, n_active.count(), ties.count(), REACH_UM))
if outside.is_empty():
    print("tie_reach: PASS, every part of N+ active is within %g um of a tie" % REACH_UM)
    sys.exit(0)
for polygon in outside.each():
    box = polygon.bbox().to_dtype(dbu)
    print("tie_reach: out of reach: N+ active at (%.2f, %.2f) to (%.2f, %.2f)"
          % (box.left, box.bottom, box.right, box.top))
print("tie_reach: FAIL, %d parts of N+ active are more than %g um from a tie" % (outside.count(), REACH_UM))
sys.exit(1)
