# meerkat_opamp drawn core: kit PCells placed block by block, every wire an explicit shape.
# Run by `make layout` as: klayout -zz -r layout/meerkat_opamp.py -rd output=build/gds/meerkat_opamp.gds

import os

import pya

UM = 1000

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# one cut a via, with pads large enough for the minimum-area rules
VIA_SIZE = 0.19
VIA_PAD = 0.40
TOPVIA_SIZE = 0.42
TOPVIA_PAD = 1.64


def dbu(value):
    return int(round(value * UM))


class Drawer:
    """Shapes into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.library = pya.Library.library_by_name("SG13_dev")

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        box = pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def hwire(self, name, x1, x2, y, width):
        return self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        return self.box(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, bottom, top):
        """Single-cut via stack from metal bottom up to metal top, centred on (x, y)."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last):
            lower, upper = METALS[index], METALS[index + 1]
            cut = VIAS[lower]
            if cut == "TopVia1":
                size, pad = TOPVIA_SIZE, TOPVIA_PAD
                self.box("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            else:
                size, pad = VIA_SIZE, VIA_PAD
                self.box(lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.box(upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def label(self, metal, x, y, text):
        """Port or net label on a metal shape that covers (x, y)."""
        number, _ = LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        """One kit PCell, placed so that its own origin lands on (x, y); returns the instance."""
        declaration = self.library.layout().pcell_declaration(name)
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        transform = pya.Trans(rotation, mirror, dbu(x), dbu(y))
        return self.cell.insert(pya.CellInstArray(variant, transform))

    def instance(self, child, x, y, rotation=0, mirror=False):
        return self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, mirror, dbu(x), dbu(y))))


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 1.0 / UM
    return layout


def main():
    output = globals().get("output") or os.environ.get("MEERKAT_GDS", "build/gds/meerkat_opamp.gds")
    layout = new_layout()
    top = layout.create_cell("meerkat_opamp")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


if __name__ == "__main__":
    main()
