# Small layouts for the tie-reach check, drawn as raw kit layers (no PCells).
# Run as: klayout -b -r tests/cases/tie_reach/draw.py -rd case=NAME -rd output=FILE.gds
#   one_end: a 30 um N+ active strip with a tie beside its left end only; its right 10 um or so
#            are out of reach, and the kit deck's LU.b passes it because its left end is near
#   both_ends: the same strip with a second tie beside its right end; every part within reach
#   no_tie: the strip alone, which the check cannot judge

import pya

ACTIV, PSD = (1, 0), (14, 0)

if case not in ("one_end", "both_ends", "no_tie"):
    raise RuntimeError("no case " + case)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tie_case")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def tie(x):
    box(ACTIV, x, 2.0, x + 1.0, 3.0)
    box(PSD, x - 0.03, 1.97, x + 1.03, 3.03)


box(ACTIV, 0.0, 0.0, 30.0, 1.0)
if case in ("one_end", "both_ends"):
    tie(0.0)
if case == "both_ends":
    tie(29.0)
layout.write(output)
