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


def draw_input(layout):
    cell = layout.create_cell("meerkat_input")
    draw = Drawer(layout, cell)

    # kit PCell geometry: S/D strips 0.15 um in from each diffusion edge, gates 0.34 um in
    def mos(kind, x, y, width, length, fingers):
        params = {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        draw.pcell(kind, params, x, y)
        pitch = length + 0.38
        strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
        gates = [x + 0.34 + length / 2 + index * pitch for index in range(fingers)]
        return strips, gates

    def tap(kind, x, y, width, height):
        draw.pcell(kind, {"w": f"{width:g}u", "l": f"{height:g}u"}, x, y)

    def cuts(layer, x, y):
        for offset in (-0.21, 0.21):
            draw.box(layer, x - 0.095, y + offset - 0.095, x + 0.095, y + offset + 0.095)

    def strip_to_bus(x, y):
        draw.box("Metal1", x - 0.15, y - 0.36, x + 0.15, y + 0.36)
        cuts("Via1", x, y)

    def bus_to_trunk(x, y):
        draw.box("Metal3", x - 0.3, y - 0.36, x + 0.3, y + 0.36)
        cuts("Via2", x, y)

    def bus(x1, x2, y):
        draw.hwire("Metal2", x1, x2, y, 1.0)

    def trunk(x, y1, y2):
        draw.vwire("Metal3", x, y1, y2, 0.6)

    def line(x1, x2, y):
        draw.hwire("Metal2", x1, x2, y, 0.36)

    def pad(x1, y1, x2, y2, name):
        draw.box("Metal3", x1, y1, x2, y2)
        draw.label("Metal3", (x1 + x2) / 2, (y1 + y2) / 2, name)

    # poly head past the channel end with one contact; side -1 is below the diffusion, +1 above
    def gate_head(x, length, edge, side):
        draw.box("GatPoly", x - length / 2, edge + side * 0.1, x + length / 2, edge + side * 0.62)
        centre = edge + side * 0.40
        draw.box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        draw.box("Metal1", x - 0.15, centre - 0.15, x + 0.15, centre + 0.15)
        return centre

    def strap(gates, length, edge, side, reach):
        for x in gates:
            centre = gate_head(x, length, edge, side)
        draw.box("Metal1", min(gates[0], reach) - 0.15, centre - 0.15, max(gates[-1], reach) + 0.15, centre + 0.15)
        return centre

    # Metal1 from a gate contact down or up to one Via1 on a channel line
    def drop(x, head, to):
        draw.box("Metal1", x - 0.15, min(head, to) - 0.15, x + 0.15, max(head, to) + 0.15)
        draw.box("Via1", x - 0.095, to - 0.095, x + 0.095, to + 0.095)

    # Gate lines between the two rows of a pair, A for INP and B for INN. Each row has a near
    # line of its own input and a far one of the other, so the wiring is the same for both
    # inputs under a half turn.
    def input_lines(upper_edge, right):
        lines = {"A1": upper_edge - 1.0, "B1": upper_edge - 1.65, "A2": upper_edge - 2.30, "B2": upper_edge - 2.95}
        for name, y in lines.items():
            x = x_inp if name[0] == "A" else x_inn
            line(x - 0.25, right, y)
            draw.via(x, y, "Metal2", "Metal3")
        return lines

    channel = 3.95
    x_inp, x_inn = 5.1, 6.3
    x_pp, x_pm, x_nt, x_swd = 32.0, 33.6, 34.7, 35.59
    x_np, x_nm = 39.4, 41.0
    x_vdd, x_vbpa = 54.0, 67.9

    # rails
    draw.box("Metal3", 4.5, 43.5, 70.0, 45.5)
    draw.label("Metal3", 10.0, 44.5, "VSS")
    draw.box("Metal3", 4.5, 103.0, 70.0, 105.0)
    draw.label("Metal3", 10.0, 104.0, "VDD")

    # substrate tie under VSS
    tap("ptap1", 7.5, 43.9, 59.7, 1.0)
    for x in (9.0, 13.0, 17.0, 21.0, 25.0, 29.0, 38.0, 42.0, 46.0, 50.0, 54.0, 58.0, 62.0):
        draw.via(x, 44.4, "Metal1", "Metal3")

    # n pair, ABBAAB over BAABBA
    n_x, n_low, n_width, n_fingers = 10.98, 47.0, 7.5, 12
    n_high = n_low + n_width + channel
    n_end = n_x + n_fingers * 1.38 + 0.3
    n_ties = (7.5, n_end + 2.48)
    n_lines = input_lines(n_high, n_x + 0.84 + (n_fingers - 1) * 1.38 + 0.3)
    n_buses = {}
    for y, pattern in ((n_high, "ABBAAB"), (n_low, "BAABBA")):
        strips, gates = mos("nmosHV", n_x, y, n_width, 1, n_fingers)
        edge, side, row = (y, -1, "1") if y == n_high else (y + n_width, 1, "2")
        nt, np, nm = y + 1.25, y + 3.75, y + 6.25
        n_buses[y] = {"NT": nt, "NP": np, "NM": nm}
        for unit, device in enumerate(pattern):
            strip_to_bus(strips[2 * unit + 1], np if device == "A" else nm)
            for gate in gates[2 * unit:2 * unit + 2]:
                drop(gate, gate_head(gate, 1, edge, side), n_lines[device + row])
        for source in strips[0::2]:
            strip_to_bus(source, nt)
        bus(strips[0] - 0.3, x_nt + 0.3, nt)
        bus(strips[1] - 0.3, x_np + 0.3, np)
        bus(strips[1] - 0.3, x_nm + 0.3, nm)

        # The pair's outer strips are NT, so the VSS dummies get diffusion of their own,
        # and one Metal1 plate ties gate and both strips to the side tie.
        for dummy_x in (n_x - 1.98, n_end + 0.3):
            mos("nmosHV", dummy_x, y, n_width, 1, 1)
            head = gate_head(dummy_x + 0.84, 1, edge, side)
            draw.box("Metal1", dummy_x + 0.69, min(head, edge), dummy_x + 0.99, max(head, edge))
            if dummy_x < n_x:
                draw.box("Metal1", n_ties[0] + 0.08, y, dummy_x + 1.61, y + n_width)
            else:
                draw.box("Metal1", dummy_x + 0.07, y, n_ties[1] + 0.92, y + n_width)
    for x in n_ties:
        tap("ptap1", x, n_low, 1.0, n_high + n_width - n_low)
        draw.box("Metal1", x + 0.08, 44.5, x + 0.92, n_low + 0.5)
    for y in (n_low, n_high):
        bus_to_trunk(x_nt, n_buses[y]["NT"])
    trunk(x_nt, n_buses[n_low]["NT"] - 0.36, n_buses[n_high]["NT"] + 0.36)

    # Switch mirror in two diffusions, XM5 XM5 XM4 XM4 XM4 and XM4 XM4 XM5 XM5 XM6 XM6, so XM4 and
    # XM5 share a centre. XM4's fifth finger has its drain strip to itself at the end of the first.
    m_x, m_y, m_width = 39.6, 47.0, 8
    left_strips, left_gates = mos("nmosHV", m_x, m_y, m_width, 2, 5)
    right_strips, right_gates = mos("nmosHV", m_x + 5 * 2.38 + 0.9, m_y, m_width, 2, 6)
    strips, gates = left_strips + right_strips, left_gates + right_gates
    m_strap = strap(gates, 2, m_y + m_width, 1, x_swd)
    draw.via(x_swd, m_strap, "Metal1", "Metal3")
    for source in left_strips[0::2] + right_strips[0::2]:
        draw.box("Metal1", source - 0.08, 44.5, source + 0.08, m_y)
    for drain in (left_strips[3], left_strips[5], right_strips[1]):
        draw.box("Metal1", drain - 0.08, m_y + m_width, drain + 0.08, m_strap)
    for drain in (left_strips[1], right_strips[3]):
        strip_to_bus(drain, n_buses[n_low]["NT"])
    bus(x_nt, right_strips[3] + 0.3, n_buses[n_low]["NT"])
    strip_to_bus(right_strips[5], 52.0)
    bus(right_strips[5] - 0.3, x_vbpa + 0.3, 52.0)
    bus_to_trunk(x_vbpa, 52.0)

    # p pair, ABBA over BAAB with a PT dummy at each end, then two fingers of the switch XM3
    p_x, p_low, p_width, p_fingers = 9.22, 67.5, 15.0, 20
    p_high = p_low + p_width + channel
    p_ties = (7.62, p_x + p_fingers * 1.38 + 0.9)
    p_lines = input_lines(p_high, p_x + 0.84 + 16 * 1.38 + 0.3)
    for y, pattern in ((p_high, "ABBAABBA"), (p_low, "BAABBAAB")):
        strips, gates = mos("pmosHV", p_x, y, p_width, 1, p_fingers)
        edge, side, row = (y, -1, "1") if y == p_high else (y + p_width, 1, "2")
        pt, pp, pm = y + 3.0, y + 7.5, y + 12.0
        for unit, device in enumerate(pattern):
            strip_to_bus(strips[2 * unit + 2], pp if device == "A" else pm)
            for gate in gates[2 * unit + 1:2 * unit + 3]:
                drop(gate, gate_head(gate, 1, edge, side), p_lines[device + row])
        for source in strips[1:18:2] + [strips[0], strips[18], strips[20]]:
            strip_to_bus(source, pt)
        for gate, tie in ((gates[0], strips[0]), (gates[17], strips[18])):
            head = gate_head(gate, 1, edge, side)
            draw.box("Metal1", tie - 0.08, min(head, edge), tie + 0.08, max(head, edge))
            draw.box("Metal1", min(tie - 0.08, gate - 0.15), head - 0.15, max(tie + 0.08, gate + 0.15), head + 0.15)
        for gate in gates[18:20]:
            gate_head(gate, 1, edge, side)
        draw.via(strips[19], y + 5.25, "Metal1", "Metal3")
        bus(p_ties[0] + 0.08, p_ties[1] + 0.88, pt)
        for x in p_ties:
            strip_to_bus(x + 0.5, pt)
        bus(strips[2] - 0.3, x_pp + 0.3, pp)
        bus(strips[2] - 0.3, x_pm + 0.3, pm)
        bus_to_trunk(x_pp, pp)
        bus_to_trunk(x_pm, pm)
    for x in p_ties:
        tap("ntap1", x, p_low, 1.0, p_high + p_width - p_low)
    draw.box("NWell", 7.0, 66.8, p_ties[1] + 1.62, p_high + p_width + 0.62)
    trunk(x_swd, m_strap - 0.2, p_high + 5.25 + 0.2)

    # XM3 gates of both rows joined across the channel
    vsw = p_high - 1.975
    for gate in gates[18:20]:
        draw.box("Metal1", gate - 0.15, p_low + p_width + 0.25, gate + 0.15, p_high - 0.25)
        draw.box("Via1", gate - 0.095, vsw - 0.095, gate + 0.095, vsw + 0.095)
    line(gates[18] - 0.25, 69.7, vsw)
    draw.via(69.5, vsw, "Metal2", "Metal3")

    # tail XM0; its PT bus runs on into the lower p row
    t_x, t_y, t_width = 47.28, 68.0, 8
    t_tie = t_y + t_width + 0.6
    strips, gates = mos("pmosHV", t_x, t_y, t_width, 2, 8)
    t_strap = strap(gates, 2, t_y, -1, 69.5)
    draw.via(69.5, t_strap, "Metal1", "Metal3")
    for drain in strips[1::2]:
        strip_to_bus(drain, p_low + 3.0)
    bus(p_ties[0] + 0.08, strips[7] + 0.3, p_low + 3.0)
    tap("ntap1", 42.52, t_tie, 24.1, 1.0)
    for source in strips[0::2]:
        draw.box("Metal1", source - 0.08, t_y + t_width, source + 0.08, t_tie + 0.4)
    draw.via(x_vdd, t_tie + 0.5, "Metal1", "Metal3")
    trunk(x_vdd, t_tie + 0.3, 103.0)

    # Power-down clamps XM13 and XM12 in one diffusion under the tail, SWD | VSS | PT. SWD drops
    # to the mirror's gate strap, VSS to the rail and PT rises to the tail's drain bus in Metal3.
    c_x, c_y = 55.2, 62.0
    strips, gates = mos("nmosHV", c_x, c_y, 1, 0.45, 2)
    draw.box("Metal1", strips[0] - 0.08, m_strap, strips[0] + 0.08, c_y)
    for x in strips[1:]:
        draw.via(x, c_y + 0.5, "Metal1", "Metal3")
    draw.vwire("Metal3", strips[1], 44.5, c_y + 0.5, 0.4)
    draw.vwire("Metal3", strips[2], c_y + 0.5, p_low + 3.0, 0.4)
    draw.via(strips[2], p_low + 3.0, "Metal2", "Metal3")
    enb = strap(gates, 0.45, c_y + 1, 1, gates[-1])
    draw.via(gates[-1], enb, "Metal1", "Metal2")
    line(gates[-1] - 0.25, 69.7, enb)
    draw.via(69.5, enb, "Metal2", "Metal3")

    # adders at 10 um fingers, pairs XM10 XM11 XM9 XM9 XM11 XM10 about one centre
    a_x, a_y, a_width = 42.52, 82.0, 10
    strips, gates = mos("pmosHV", a_x, a_y, a_width, 1, 12)
    a_strap = strap(gates, 1, a_y, -1, x_vbpa)
    draw.via(x_vbpa, a_strap, "Metal1", "Metal3")
    a_buses = {"NP": a_y + 3.5, "VBPA": a_y + 5.0, "NM": a_y + 6.5}
    for drain, net in zip(strips[1::2], ("NP", "NM", "VBPA", "VBPA", "NM", "NP")):
        strip_to_bus(drain, a_buses[net])
    bus(x_np - 0.3, strips[11] + 0.3, a_buses["NP"])
    bus(x_nm - 0.3, strips[9] + 0.3, a_buses["NM"])
    bus(strips[5] - 0.3, x_vbpa + 0.3, a_buses["VBPA"])
    bus_to_trunk(x_vbpa, a_buses["VBPA"])
    trunk(x_vbpa, 52.0 - 0.36, a_buses["VBPA"] + 0.36)
    tap("ntap1", 42.52, 102.45, 24.1, 1.0)
    for source in strips[0::2]:
        draw.box("Metal1", source - 0.08, a_y + a_width, source + 0.08, 102.9)
    for x in (44.0, 48.0, 52.0, 56.0, 60.0, 64.0):
        draw.via(x, 103.15, "Metal1", "Metal3")
    draw.box("NWell", 41.9, 66.8, 67.24, 104.07)

    # n outputs up under the VDD rail to the top edge
    for x, net in ((x_np, "NP"), (x_nm, "NM")):
        for y in (n_buses[n_low][net], n_buses[n_high][net], a_buses[net]):
            bus_to_trunk(x, y)
        trunk(x, n_buses[n_low][net] - 0.36, 102.7)
        draw.via(x, 102.45, "Metal2", "Metal3")
        draw.vwire("Metal2", x, 102.25, 107.7, 0.4)
        draw.via(x, 107.5, "Metal2", "Metal3")
        pad(x - 0.5, 107.0, x + 0.5, 108.0, net)

    # p outputs down under the VSS rail to the bottom edge
    for x, net, offset in ((x_pp, "PP", 7.5), (x_pm, "PM", 12.0)):
        trunk(x, 45.8, p_high + offset + 0.36)
        draw.via(x, 46.05, "Metal2", "Metal3")
        draw.vwire("Metal2", x, 42.3, 46.25, 0.4)
        draw.via(x, 42.5, "Metal2", "Metal3")
        pad(x - 0.5, 42.0, x + 0.5, 43.0, net)

    # inputs on the left edge
    trunk(x_inp, n_lines["A2"] - 0.3, 88.6)
    pad(4.5, 87.4, 5.6, 88.6, "INP")
    trunk(x_inn, 51.4, p_lines["B1"] + 0.3)
    pad(4.5, 51.4, x_inn + 0.3, 52.6, "INN")

    # bias pads on the right edge
    pad(69.0, t_strap - 0.5, 70.0, t_strap + 0.5, "VBPT")
    pad(69.0, vsw - 0.5, 70.0, vsw + 0.5, "VSW")
    pad(69.0, enb - 0.5, 70.0, enb + 0.5, "ENB")
    draw.box("Metal3", x_vbpa - 0.3, a_buses["VBPA"] - 0.5, 70.0, a_buses["VBPA"] + 0.5)
    draw.label("Metal3", 69.5, a_buses["VBPA"], "VBPA")

    # every device here is a 3.3 V one
    draw.box("ThickGateOx", 7.0, 43.3, 67.5, 104.1)
    return cell


# the output stage's Metal4 links between its bands, at the core's east edge; the comp's
# gate-to-gate capacitor takes GP from its strip as well
OUTPUT_STRIPS = {"GP": 170.5, "GN": 171.4, "OUT": 173.3}


def draw_summing(layout):
    cell = layout.create_cell("meerkat_summing")
    d = Drawer(layout, cell)
    pad_size = 1.2
    right_pad_x = 69.0
    ln_x = 3.0

    def shapes_of(variant, name):
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return []
        return [shape.dbbox() for shape in variant.shapes(index).each() if shape.is_box()]

    def mos(kind, width, length, fingers, x, y):
        """One PCell with its active's lower left on (x, y); returns strips and gates in um."""
        params = {"w": width, "l": length, "ng": str(fingers)}
        instance = d.pcell(kind, params, x, y)
        variant = layout.cell(instance.cell_index)
        active = max(shapes_of(variant, "Activ"), key=lambda box: box.area())
        strips = sorted(box.center().x + x for box in shapes_of(variant, "Metal1"))
        gates = sorted((box.left + x, box.right + x) for box in shapes_of(variant, "GatPoly"))
        return {"strips": strips, "gates": gates, "bottom": y, "top": y + active.height(),
                "left": x, "right": x + active.width()}

    def row(kind, width, length, order, x, y, shared, fingers=2):
        """Even-finger devices side by side in the given order of A and B. Neighbours with the
        same outer net share their outer strip, and the others are set 0.6 um apart."""
        devices = []
        for letter in order:
            if devices:
                last = devices[-1]
                if shared or last["name"] == letter:
                    x = last["strips"][-1] - 0.15
                else:
                    x = last["right"] + 0.6
            device = mos(kind, width, length, fingers, x, y)
            device["name"] = letter
            devices.append(device)
        return devices

    def gate_strap(gates, edge, direction):
        """Poly strap 0.25 um off the active edge with one contact a finger, under Metal1.
        Returns the y of the strap's centre line."""
        near = edge + direction * 0.25
        far = edge + direction * 0.75
        centre = (near + far) / 2
        left, right = gates[0][0], gates[-1][1]
        d.box("GatPoly", left, near, right, far)
        for gate_left, gate_right in gates:
            d.box("GatPoly", gate_left, edge, gate_right, near)
            middle = (gate_left + gate_right) / 2
            d.box("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
        d.hwire("Metal1", left, right, centre, 0.4)
        return centre

    def tap(kind, x1, y1, x2, y2):
        """ntap1 or ptap1 with its active on the given box; horizontal when wider than tall."""
        width, height = x2 - x1, y2 - y1
        if width > height:
            params = {"w": "%gu" % height, "l": "%gu" % width}
            d.pcell(kind, params, x2, y1, rotation=1)
        else:
            params = {"w": "%gu" % width, "l": "%gu" % height}
            d.pcell(kind, params, x1, y1)

    def strip_via(strip, y):
        d.via(strip, y, "Metal1", "Metal2")

    def resistor(width, length, x, y):
        """rppd lying along x, body from x to x + length over a bottom edge at y; returns the
        centres of its two heads."""
        d.pcell("rppd", {"w": "%gu" % width, "l": "%gu" % length, "b": "0"}, x, y + width, rotation=3)
        return {"left": x - 0.28, "right": x + length + 0.28, "y": y + width / 2}

    def pad(x, y, name):
        half = pad_size / 2
        d.box("Metal3", x - half, y - half, x + half, y + half)
        d.label("Metal3", x, y, name)

    # top band: pMOS, y 112 to 148

    # The top sources' own source nets TM and TP part the row at every change of device, so the
    # row is AABBBBAA, which needs two gaps instead of four.
    top_base = 125.0
    band_left = 3.2
    sources = row("pmosHV", "40u", "2u", "AABBBBAA", band_left, top_base, False)
    active_top = sources[0]["top"]

    # The cascodes start 10 um below the sources, so their 30 um fingers end level with the
    # source tops and fit the band's height. XM4 then sits under the sources.
    cascode_base = top_base - 10.0
    cascodes = row("pmosHV", "120u", "1u", "ABBA", sources[-1]["right"] + 1.0, cascode_base, False, 4)

    # VDD well tie under the rail
    vdd_tap = (band_left, 146.2, cascodes[-1]["right"], 147.2)
    tap("ntap1", *vdd_tap)
    d.hwire("Metal3", 2.5, 69.5, 147.0, 2.0)
    d.label("Metal3", 36.0, 147.0, "VDD")
    x = 7.0
    while x < vdd_tap[2] - 1.0:
        d.via(x, 146.7, "Metal1", "Metal3")
        x += 4.0

    # We add a second tie row under each group's gate strap, because LU.a allows at most
    # 20 um from any p+ active in the well to a tie.
    low_tap = (band_left, 122.7, sources[-1]["right"], 123.7)
    tap("ntap1", *low_tap)
    low_tap_y = (low_tap[1] + low_tap[3]) / 2
    gap_x = (sources[-1]["right"] + cascodes[0]["left"]) / 2
    cascode_tap = (gap_x - 0.3, cascode_base - 2.3, cascodes[-1]["right"], cascode_base - 1.3)
    tap("ntap1", *cascode_tap)
    cascode_tap_y = (cascode_tap[1] + cascode_tap[3]) / 2
    d.vwire("Metal1", gap_x, cascode_tap_y, vdd_tap[1] + 0.5, 0.3)
    d.hwire("Metal1", sources[-1]["strips"][-1] - 0.2, gap_x + 0.15, low_tap_y, 0.4)

    # One well, stepped down under the cascodes. We put the step 1.4 um inside the end of
    # the source tie row, because the deck derives nBuLay from NWell (shrunk 1.5 um, grown
    # 0.5 um) and a step near the row's end leaves an NBL.b notch against the tie.
    well_left = sources[0]["left"] - 0.62
    well_right = cascodes[-1]["right"] + 0.62
    well_step = low_tap[2] - 1.4
    cascode_left, cascode_right = cascodes[0]["left"], cascodes[-1]["right"]
    d.box("NWell", well_left, low_tap[1] - 0.24, well_right, vdd_tap[3] + 0.24)
    d.box("NWell", well_step, cascode_tap[1] - 0.24, well_right, low_tap[1])
    d.box("ThickGateOx", well_left, top_base - 0.62, well_right, active_top + 0.62)
    d.box("ThickGateOx", cascode_left - 0.62, cascode_base - 0.62, well_right, top_base)
    d.box("pSD", sources[0]["left"] - 0.18, top_base - 0.9, cascode_right + 0.18, active_top + 0.4)
    d.box("pSD", cascode_left - 0.18, cascode_base - 0.9, cascode_right + 0.18, top_base)

    # top sources XM0 (A, NM from TM) and XM1 (B, NP from TP)
    nm_y, np_y, lp_y, gp_y, tm_y, tp_y = 127.0, 128.0, 129.0, 130.0, 131.0, 132.0
    source_spans = {"A": [], "B": []}
    for device in sources:
        source_y = tm_y if device["name"] == "A" else tp_y
        for strip in device["strips"][0::2]:
            strip_via(strip, source_y)
            source_spans[device["name"]].append(strip)
        strip_via(device["strips"][1], nm_y if device["name"] == "A" else np_y)
    vbps_y = gate_strap([g for device in sources for g in device["gates"]], top_base, -1)

    # Degeneration XRM0 and XRM1 under the sources, alike and side by side, with their VDD ends
    # on the right where the source tie row takes them. Either can grow by 15 % to the right.
    top_resistors = {}
    for name, net, bottom in (("XRM0", "TM", 119.8), ("XRM1", "TP", 116.8)):
        top_resistors[net] = resistor(2, 23, band_left - 0.2, bottom)
    vdd_x = top_resistors["TM"]["right"]
    d.vwire("Metal1", vdd_x, top_resistors["TP"]["y"] - 0.15, low_tap_y, 0.3)
    for net, y, step in (("TM", tm_y, 0.0), ("TP", tp_y, 1.0)):
        head_x, head_y = top_resistors[net]["left"], top_resistors[net]["y"]
        riser_x = head_x + step
        d.via(head_x, head_y, "Metal1", "Metal2")
        d.hwire("Metal2", head_x - 0.2, riser_x + 0.2, head_y, 0.4)
        d.via(riser_x, head_y, "Metal2", "Metal3")
        d.vwire("Metal3", riser_x, head_y - 0.2, y + 0.2, 0.4)
        d.via(riser_x, y, "Metal2", "Metal3")
        source_spans["A" if net == "TM" else "B"].append(riser_x)
    for name, y in (("A", tm_y), ("B", tp_y)):
        d.hwire("Metal2", min(source_spans[name]) - 0.2, max(source_spans[name]) + 0.2, y, 0.4)

    # top cascodes XM2 (A, NM to LP) and XM3 (B, NP to GP), ABBA
    for device in cascodes:
        outer, inner = (nm_y, lp_y) if device["name"] == "A" else (np_y, gp_y)
        for strip in device["strips"][0::2]:
            strip_via(strip, outer)
        for strip in device["strips"][1::2]:
            strip_via(strip, inner)
    vcp_y = gate_strap([g for device in cascodes for g in device["gates"]], cascode_base, -1)

    d.hwire("Metal2", sources[0]["strips"][1] - 0.2, cascode_right, nm_y, 0.4)
    d.hwire("Metal2", sources[2]["strips"][1] - 0.2, cascode_right, np_y, 0.4)
    d.hwire("Metal2", cascode_left, right_pad_x, gp_y, 0.4)

    # floating source XM4 in its own well on LP, kept 3 um clear of the VDD well
    float_base = 115.0
    floating = mos("pmosHV", "16u", "1u", 4, 31.0, float_base)
    float_top = floating["top"]
    float_tap = (floating["right"] + 0.6, float_base, floating["right"] + 1.6, float_top)
    tap("ntap1", *float_tap)
    d.box("NWell", floating["left"] - 0.62, float_base - 1.2, float_tap[2] + 0.24, float_top + 0.62)
    d.box("ThickGateOx", floating["left"] - 0.62, float_base - 1.2, floating["right"] + 0.62, float_top + 0.62)
    d.box("pSD", floating["left"] - 0.18, float_base - 0.9, floating["right"] + 0.18, float_top + 0.4)
    float_lp_y, float_ln_y = 118.0, 116.0
    for strip in floating["strips"][0::2]:
        strip_via(strip, float_lp_y)
    for strip in floating["strips"][1::2]:
        strip_via(strip, float_ln_y)
    tap_x = (float_tap[0] + float_tap[2]) / 2
    strip_via(tap_x, float_lp_y)
    d.hwire("Metal2", floating["strips"][0] - 0.2, tap_x + 0.2, float_lp_y, 0.4)
    vabp_y = gate_strap(floating["gates"], float_base, -1)

    # LP up to the cascode drain bus
    lp_x = floating["strips"][2]
    d.via(lp_x, float_lp_y, "Metal2", "Metal3")
    d.via(lp_x, lp_y, "Metal2", "Metal3")
    d.vwire("Metal3", lp_x, float_lp_y, lp_y, 0.4)
    d.hwire("Metal2", lp_x - 0.2, cascode_right, lp_y, 0.4)

    # LN out to the left margin
    d.hwire("Metal2", ln_x, floating["strips"][-2] + 0.2, float_ln_y, 0.4)
    d.via(ln_x, float_ln_y, "Metal2", "Metal4")

    # top band ports
    pad(15.0, 112.7, "NM")
    d.via(15.0, nm_y, "Metal2", "Metal3")
    d.vwire("Metal3", 15.0, 112.7, nm_y, 0.4)
    pad(25.0, 112.7, "NP")
    d.via(25.0, np_y, "Metal2", "Metal3")
    d.vwire("Metal3", 25.0, 112.7, np_y, 0.4)

    pad(right_pad_x, gp_y, "GP")
    d.via(right_pad_x, gp_y, "Metal2", "Metal3")

    # VCP up on Metal2 to its pad
    vcp_x = sum(cascodes[-1]["gates"][-1]) / 2
    vcp_pad_y = 124.5
    d.via(vcp_x, vcp_y, "Metal1", "Metal2")
    d.vwire("Metal2", vcp_x, vcp_y, vcp_pad_y, 0.4)
    d.hwire("Metal2", vcp_x - 0.2, right_pad_x, vcp_pad_y, 0.4)
    d.via(right_pad_x, vcp_pad_y, "Metal2", "Metal3")
    pad(right_pad_x, vcp_pad_y, "VCP")

    # VCP capacitor XM11 under the cascode tie row
    # Fingers of 5.5 um would not leave 1.8 um (NW.b1) between its well and both the input
    # block's wells below and the floating source's well above, so we draw five of 4.4 um. A tie
    # column at the left end keeps every finger within 20 um of a tie (LU.a).
    cap_tie_x, cap_base = 14.7, 106.7
    vcp_cap = mos("pmosHV", "22u", "10u", 5, cap_tie_x + 1.6, cap_base)
    cap_top = vcp_cap["top"]
    tap("ntap1", cap_tie_x, cap_base, cap_tie_x + 1.0, cap_top)
    d.box("NWell", cap_tie_x - 0.62, cap_base - 0.62, vcp_cap["right"] + 0.62, cap_top + 0.62)
    d.box("NWell", well_step, cap_top, well_right, cascode_tap[1])
    d.box("ThickGateOx", cap_tie_x - 0.62, cap_base - 0.62, vcp_cap["right"] + 0.62, cap_top + 0.62)

    cap_vdd_y = cap_top + 0.5
    d.hwire("Metal1", cap_tie_x + 0.35, vcp_cap["strips"][-1] + 0.08, cap_vdd_y, 0.4)
    d.vwire("Metal1", cap_tie_x + 0.5, cap_base + 0.5, cap_vdd_y, 0.3)
    for strip in vcp_cap["strips"]:
        reach = cascode_tap_y if strip > cascode_tap[0] else cap_vdd_y
        d.vwire("Metal1", strip, cap_top - 0.5, reach, 0.16)

    cap_gate_y = gate_strap(vcp_cap["gates"], cap_base, -1)
    d.via(vcp_x, cap_gate_y, "Metal1", "Metal2")
    d.vwire("Metal2", vcp_x, cap_gate_y, vcp_y, 0.4)

    vbps_x = sum(sources[-1]["gates"][-1]) / 2
    vbps_route_y = 121.8
    d.via(vbps_x, vbps_y, "Metal1", "Metal3")
    d.vwire("Metal3", vbps_x, vbps_route_y, vbps_y, 0.4)
    d.hwire("Metal3", vbps_x - 0.2, right_pad_x, vbps_route_y, 0.4)
    pad(right_pad_x, vbps_route_y, "VBPS")

    vabp_x = sum(floating["gates"][-1]) / 2
    d.via(vabp_x, vabp_y, "Metal1", "Metal3")
    d.hwire("Metal3", vabp_x - 0.2, right_pad_x, vabp_y, 0.4)
    pad(right_pad_x, vabp_y, "VABP")

    # bottom band: nMOS, y 2 to 42

    # The bottom mirror is two rows of 10 um fingers, ABBA over BAAB, with the gates facing
    # across one strap. Its source nets SM and SP part each row where the device changes.
    bottom_base = 4.5
    lower = row("nmosHV", "20u", "1u", "ABBAABBAABBA", 5.0, bottom_base, False)
    upper_base = lower[0]["top"] + 1.5
    upper = row("nmosHV", "20u", "1u", "BAABBAABBAAB", 5.0, upper_base, False)
    mirror = lower + upper
    bottom_cascodes = row("nmosHV", "48u", "1u", "ABBA", lower[-1]["right"] + 1.0, bottom_base, False)
    mirror_top = upper[0]["top"]
    cascode_top = bottom_cascodes[0]["top"]

    # substrate tie under the VSS rail
    side_tap_x = bottom_cascodes[-1]["right"] + 0.6
    vss_tap = (5.0, 2.5, side_tap_x + 1.0, 3.5)
    tap("ptap1", *vss_tap)
    d.hwire("Metal3", 2.5, 69.5, 3.0, 2.0)
    d.label("Metal3", 36.0, 3.0, "VSS")
    x = 7.0
    while x < vss_tap[2] - 1.0:
        d.via(x, 3.0, "Metal1", "Metal3")
        x += 4.0

    # A second tie beside the taller cascodes keeps their far corner within 20 um of one.
    side_tap = (side_tap_x, bottom_base, side_tap_x + 1.0, cascode_top)
    tap("ptap1", *side_tap)
    d.vwire("Metal1", side_tap_x + 0.5, vss_tap[1] + 0.5, bottom_base + 0.5, 0.84)

    # A third tie along the top of the mirror's upper row, whose top edge is 22.5 um from the
    # rail's tie; LU.b allows at most 20 um from any part of N+ active to a tie. Its active starts
    # 0.45 um up so that its pSD keeps 0.4 um from the row's thick-oxide gates (pSD.j1), and it
    # ends 0.45 um under the resistors' SalBlock and EXTBlock (Sal.d, EXTB.c). It reaches VSS by
    # the two Metal3 drops that cross it, the slow resistors' on the left and the mode
    # switches' on the right.
    mirror_tie = (mirror[0]["left"], mirror_top + 0.45, upper[-1]["right"], mirror_top + 0.95)
    tap("ptap1", *mirror_tie)
    mirror_tie_y = (mirror_tie[1] + mirror_tie[3]) / 2

    d.box("ThickGateOx", mirror[0]["left"] - 0.27, bottom_base - 0.52,
          bottom_cascodes[-1]["right"] + 0.27, mirror_tie[3] + 0.27)
    d.box("ThickGateOx", bottom_cascodes[0]["left"] - 0.27, bottom_base - 0.52,
          bottom_cascodes[-1]["right"] + 0.27, cascode_top + 1.0)

    # mirror XM8 (A, PM over SM) and XM9 (B, PP over SP), each row with its own four buses
    pm_y, pp_y, ln_bus_y, gn_y = 6.0, 7.0, 8.0, 9.0
    mirror_buses = [
        (lower, {"PM": pm_y, "PP": pp_y, "SM": 10.0, "SP": 11.0}),
        (upper, {"PM": upper_base + 5.0, "PP": upper_base + 6.0, "SM": upper_base + 7.0, "SP": upper_base + 8.0}),
    ]
    bus_reach = {}
    for devices, buses in mirror_buses:
        for device in devices:
            drain, source = ("PM", "SM") if device["name"] == "A" else ("PP", "SP")
            for net, strips in ((source, device["strips"][0::2]), (drain, device["strips"][1:2])):
                for strip in strips:
                    strip_via(strip, buses[net])
                    bus_reach.setdefault(buses[net], []).append(strip)
    lower_gate_y = gate_strap([g for device in lower for g in device["gates"]], lower[0]["top"], 1)
    upper_gate_y = gate_strap([g for device in upper for g in device["gates"]], upper_base, -1)
    d.box("Metal1", lower[0]["gates"][0][0], lower_gate_y - 0.2, lower[-1]["gates"][-1][1], upper_gate_y + 0.2)
    mirror_gate_y = (lower_gate_y + upper_gate_y) / 2

    # Degeneration XRM8 and XRM9 over the mirror, alike and side by side, their SM and SP ends on
    # the left and their SM2 and SP2 ends on the right, at the mode switches.
    bottom_resistors = {}
    for name, net, bottom in (("XRM8", "SM", mirror_top + 1.6), ("XRM9", "SP", mirror_top + 4.6)):
        bottom_resistors[net] = resistor(2, 32, 5.2, bottom)
    for net, step in (("SM", 0.0), ("SP", 1.0)):
        head_x, head_y = bottom_resistors[net]["left"], bottom_resistors[net]["y"]
        riser_x = head_x + step
        d.via(head_x, head_y, "Metal1", "Metal2")
        d.hwire("Metal2", head_x - 0.2, riser_x + 0.2, head_y, 0.4)
        d.via(riser_x, head_y, "Metal2", "Metal3")
        stops = [buses[net] for _, buses in mirror_buses]
        d.vwire("Metal3", riser_x, min(stops) - 0.2, head_y + 0.2, 0.4)
        for y in stops:
            d.via(riser_x, y, "Metal2", "Metal3")
            bus_reach[y].append(riser_x)

    # mode switches XMS8 (A, drain SM2) and XMS9 (B, drain SP2) beside the resistor ends, sharing
    # their middle VSS strip, with the VSS drop to the rail on that strip
    switches = row("nmosHV", "20u", "0.45u", "AB", 38.7, mirror_top + 1.5, True)
    switch_top = switches[0]["top"]
    drains = {"SM": switches[0]["strips"][1], "SP": switches[1]["strips"][1]}
    vss_strips = switches[0]["strips"][0::2] + switches[1]["strips"][2:]
    d.box("ThickGateOx", switches[0]["left"] - 0.27, mirror_top, switches[-1]["right"] + 0.27, switch_top + 1.0)

    # The two drain routes land on their strips at the same height and have the same length, so
    # the 40 uA of fast mode sees the same wiring from SM2 and from SP2.
    land_y = (bottom_resistors["SM"]["y"] + bottom_resistors["SP"]["y"] + drains["SP"] - drains["SM"]) / 2
    for net, drain_x in drains.items():
        end_x, end_y = bottom_resistors[net]["right"], bottom_resistors[net]["y"]
        d.via(end_x, end_y, "Metal1", "Metal2")
        d.hwire("Metal2", end_x - 0.2, drain_x + 0.2, end_y, 0.4)
        d.vwire("Metal2", drain_x, min(end_y, land_y) - 0.2, max(end_y, land_y) + 0.2, 0.4)
        d.via(drain_x, land_y, "Metal1", "Metal3")

    switch_vss_y = switches[0]["bottom"] + 5.0
    for strip in vss_strips:
        strip_via(strip, switch_vss_y)
    d.hwire("Metal2", vss_strips[0] - 0.2, vss_strips[-1] + 0.2, switch_vss_y, 0.4)
    d.via(vss_strips[1], switch_vss_y, "Metal2", "Metal3")
    d.vwire("Metal3", vss_strips[1], 3.0, switch_vss_y + 0.2, 0.6)
    d.via(vss_strips[1], mirror_tie_y, "Metal1", "Metal3")

    mode_y = gate_strap([g for device in switches for g in device["gates"]], switch_top, 1)
    mode_x = sum(switches[-1]["gates"][-1]) / 2
    d.via(mode_x, mode_y, "Metal1", "Metal2")
    d.hwire("Metal2", mode_x - 0.2, right_pad_x, mode_y, 0.4)
    d.via(right_pad_x, mode_y, "Metal2", "Metal3")
    pad(right_pad_x, mode_y, "MODE")

    # Slow-mode degeneration XRM10 and XRM11 over the switches, alike and side by side, their SM2
    # and SP2 ends on the right and VSS ends on the left with a drop of their own. Either can grow
    # by 15 % to the right.
    slow_resistors = {}
    for name, net, bottom in (("XRM10", "SM", mode_y + 1.2), ("XRM11", "SP", mode_y + 2.7)):
        slow_resistors[net] = resistor(0.5, 40, 5.2, bottom)
    for net, drain_x in drains.items():
        end_x, end_y = slow_resistors[net]["right"], slow_resistors[net]["y"]
        d.vwire("Metal3", drain_x, land_y, end_y + 0.2, 0.4)
        d.via(drain_x, end_y, "Metal2", "Metal3")
        d.hwire("Metal2", drain_x - 0.2, end_x + 0.2, end_y, 0.4)
        d.via(end_x, end_y, "Metal1", "Metal2")
    slow_vss_x, slow_drop_x = slow_resistors["SM"]["left"], 3.9
    low_y, high_y = slow_resistors["SM"]["y"], slow_resistors["SP"]["y"]
    d.vwire("Metal1", slow_vss_x, low_y - 0.15, high_y + 0.15, 0.3)
    d.via(slow_vss_x, low_y, "Metal1", "Metal2")
    d.hwire("Metal2", slow_drop_x - 0.2, slow_vss_x + 0.2, low_y, 0.4)
    d.via(slow_drop_x, low_y, "Metal2", "Metal3")
    d.vwire("Metal3", slow_drop_x, 3.0, low_y + 0.2, 0.4)
    d.hwire("Metal1", slow_drop_x - 0.2, mirror_tie[0] + 0.5, mirror_tie_y, 0.4)
    d.via(slow_drop_x, mirror_tie_y, "Metal1", "Metal3")

    # bottom cascodes XM6 (A, PM to LN) and XM7 (B, PP to GN), ABBA
    for device in bottom_cascodes:
        outer, inner = (pm_y, ln_bus_y) if device["name"] == "A" else (pp_y, gn_y)
        for strip in device["strips"][0::2]:
            strip_via(strip, outer)
        for strip in device["strips"][1::2]:
            strip_via(strip, inner)
    vcn_y = gate_strap([g for device in bottom_cascodes for g in device["gates"]], cascode_top, 1)

    bottom_left, bottom_right = bottom_cascodes[0]["left"], bottom_cascodes[-1]["right"]
    for y in (pm_y, pp_y):
        bus_reach[y].append(bottom_right)
    for y, points in bus_reach.items():
        d.hwire("Metal2", min(points) - 0.2, max(points) + 0.2, y, 0.4)
    d.hwire("Metal2", bottom_left, right_pad_x, gn_y, 0.4)

    # LN: diode drain bus up to the mirror gates in the gap, gates out to the left margin
    diode_x = (mirror[-1]["right"] + bottom_left) / 2
    d.hwire("Metal2", diode_x - 0.2, bottom_right, ln_bus_y, 0.4)
    d.hwire("Metal1", ln_x, diode_x, mirror_gate_y, 0.4)
    d.via(diode_x, mirror_gate_y, "Metal1", "Metal3")
    d.via(diode_x, ln_bus_y, "Metal2", "Metal3")
    d.vwire("Metal3", diode_x, ln_bus_y, mirror_gate_y, 0.4)
    d.via(ln_x, mirror_gate_y, "Metal1", "Metal4")
    d.vwire("Metal4", ln_x, mirror_gate_y, float_ln_y, 0.4)

    # bottom band ports
    for x, net in ((20.0, "PM"), (30.0, "PP")):
        pad(x, 37.4, net)
        for _, buses in mirror_buses:
            d.via(x, buses[net], "Metal2", "Metal3")
        d.vwire("Metal3", x, pm_y, 37.4, 0.4)

    pad(right_pad_x, gn_y, "GN")
    d.via(right_pad_x, gn_y, "Metal2", "Metal3")

    # VCN down on Metal3 to its pad
    vcn_pad_y = 17.0
    d.hwire("Metal1", bottom_right - 1.0, right_pad_x, vcn_y, 0.4)
    d.via(right_pad_x, vcn_y, "Metal1", "Metal3")
    d.vwire("Metal3", right_pad_x, vcn_pad_y, vcn_y, 0.4)
    pad(right_pad_x, vcn_pad_y, "VCN")

    # power-down clamp XM10 right of the bottom cascodes, drain on the LN bus, source to the rail
    clamp = mos("nmosHV", "1u", "0.45u", 1, 61.35, 11.5)
    drain, source = clamp["strips"]
    d.vwire("Metal1", drain, ln_bus_y, clamp["bottom"], 0.16)
    d.via(drain, ln_bus_y, "Metal1", "Metal2")
    d.hwire("Metal2", bottom_right, drain + 0.2, ln_bus_y, 0.4)
    d.vwire("Metal1", source, 3.0, clamp["bottom"], 0.16)
    d.via(source, 3.0, "Metal1", "Metal3")
    enb_x = sum(clamp["gates"][0]) / 2
    enb_y = gate_strap(clamp["gates"], clamp["top"], 1)
    d.via(enb_x, enb_y, "Metal1", "Metal2")
    d.hwire("Metal2", enb_x - 0.2, right_pad_x, enb_y, 0.4)
    d.via(right_pad_x, enb_y, "Metal2", "Metal3")
    pad(right_pad_x, enb_y, "ENB")
    d.box("ThickGateOx", clamp["left"] - 0.27, clamp["bottom"] - 0.52, clamp["right"] + 0.27, clamp["top"] + 1.0)

    return cell


def draw_comp(layout):
    """Five cap_cmim in two columns and the eight switches, in the core's frame."""
    cell = layout.create_cell("meerkat_comp")
    draw = Drawer(layout, cell)

    # Capacitor width and length in um, each named by the net on its top plate. The cascode pair
    # fills the right column, its VDD-side capacitor on top, and adds up to 86.4 um. The left
    # column holds the slow pair and, at its foot, the gate-to-gate capacitor from GN to GP,
    # whose bottom plate is a Metal5 island on GP. It is 0.4 um narrower than the rest, which
    # keeps the island 0.6 um off the OUT sheet under the right column.
    sizes = {"CCP": (43.2, 32.4), "CCN": (43.2, 54.0), "CPSLOW": (43.2, 21.6), "CNSLOW": (43.2, 21.6),
             "GN": (42.8, 39.1)}
    pair = 86.4

    # top plates inside MIM, read from the kit's own variants, whose inset varies with the length
    declaration = draw.library.layout().pcell_declaration("cmim")
    cap_params, plate_boxes = {}, {}
    for net, (width, length) in sizes.items():
        cap_params[net] = {"w": f"{width:g}u", "l": f"{length:g}u"}
        variant = layout.cell(layout.add_pcell_variant(draw.library, declaration.id(), cap_params[net]))
        plate = variant.bbox_per_layer(draw.layer("TopMetal1"))
        plate_boxes[net] = [round(value * layout.dbu, 3) for value in (plate.left, plate.bottom, plate.right, plate.top)]

    # Plates of different nets face each other across every gap, so the gap follows TopMetal1's
    # 1.64 um space rather than MIM's 0.6 um. A pair shorter than 86.4 um has room to spare.
    tm_width = tm_space = 1.64
    facing = plate_boxes["CCP"][1] + sizes["CCN"][1] - plate_boxes["CCN"][3]
    spare = pair - sizes["CCP"][1] - sizes["CCN"][1]
    need = max(0.6, tm_space - facing - spare)
    gap = round(int(need / 0.05 + 0.999) * 0.05, 3)
    left_x = 86.0
    right_x = max(174.0 - sizes["CCP"][0], left_x + sizes["CPSLOW"][0] + gap)
    middle_y = 75.0
    top_y = round(middle_y + gap / 2 + pair / 2, 3)
    bottom_y = round(middle_y - gap / 2 - pair / 2, 3)

    # The slow plates meet the channel on the switch rows' tracks, 3.3 um apart about the middle.
    # CNSLOW sits low enough that its plate takes its track straight in; CPSLOW hangs from the
    # top and is reached by a drop. The island under the gate-to-gate capacitor keeps MIM's
    # Metal5 enclosure and the wide-metal space of 0.6 um from CNSLOW's bottom plate.
    slow_y = {"CPSLOW": middle_y + 1.65, "CNSLOW": middle_y - 1.65}
    cnslow_y = int((slow_y["CNSLOW"] - tm_width / 2 - plate_boxes["CNSLOW"][1]) / 0.05) * 0.05
    island_space = 0.6
    enclosure = 0.6
    island_top = bottom_y + sizes["GN"][1] + enclosure
    assert island_top + island_space + enclosure <= cnslow_y + 1e-6
    places = {
        "CCP": (right_x, round(top_y - sizes["CCP"][1], 3)),
        "CCN": (right_x, bottom_y),
        "CPSLOW": (left_x, round(top_y - sizes["CPSLOW"][1], 3)),
        "CNSLOW": (left_x, round(cnslow_y, 3)),
        "GN": (left_x, bottom_y),
    }
    plates = {}
    for net, (x, y) in places.items():
        draw.pcell("cmim", cap_params[net], x, y)
        left, bottom, right, top = plate_boxes[net]
        plates[net] = (x + left, y + bottom, x + right, y + top)

    # bottom plates on OUT, one Metal5 sheet out to the core's right edge around the island
    out_right = right_x + sizes["CCP"][0] + enclosure
    draw.box("Metal5", left_x - enclosure, island_top + island_space, out_right, top_y + enclosure)
    draw.box("Metal5", right_x - enclosure, bottom_y - enclosure, out_right, island_top + island_space)
    draw.label("Metal5", out_right - 0.3, middle_y, "OUT")

    # channel stacks sit 0.6 um off the Metal5 sheet
    stack_x = 84.4
    pad_x = 83.1

    def port(x, y, name):
        draw.box("Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        draw.label("Metal3", x, y, name)

    # Cascode caps: TopMetal1 around the slow caps' outer edge, down to Metal3 at the channel's
    # ends. Each route keeps its space from the outer plate edges of both columns.
    ends = {}
    for net, sign in (("CCP", 1), ("CCN", -1)):
        x1, y1, x2, y2 = plates[net]
        edge = y2 if sign > 0 else y1
        outer = max(plate[3] for plate in plates.values()) if sign > 0 else min(plate[1] for plate in plates.values())
        route_y = round(outer + sign * (tm_space + tm_width / 2), 3)
        centre = (x1 + x2) / 2
        draw.hwire("TopMetal1", stack_x - tm_width / 2, centre + 2.5, route_y, tm_width)
        draw.box("TopMetal1", centre - 2.5, edge - sign * 0.5, centre + 2.5, route_y)
        draw.via(stack_x, route_y, "Metal3", "TopMetal1")
        port(stack_x, route_y, net)
        ends[net] = route_y

    # Slow caps: TopMetal1 stubs into the channel on their tracks. A plate that stops short of
    # its track is reached by a TopMetal1 drop down the column's side, 1.64 um off the other
    # plates, with its stack moved under the drop.
    drop_x = round(plates["CNSLOW"][0] - tm_space - tm_width / 2 - 0.01, 2)
    slow_x = {}
    for net, y in slow_y.items():
        x1, y1, x2, y2 = plates[net]
        if y1 - 1e-6 <= y - tm_width / 2 and y + tm_width / 2 <= y2 + 1e-6:
            draw.box("TopMetal1", stack_x - tm_width / 2, y - tm_width / 2, x1 + 0.5, y + tm_width / 2)
            slow_x[net] = stack_x
        else:
            reach = y1 + tm_width / 2 if y < y1 else y2 - tm_width / 2
            draw.vwire("TopMetal1", drop_x, min(y, reach) - tm_width / 2, max(y, reach) + tm_width / 2, tm_width)
            draw.box("TopMetal1", drop_x - tm_width / 2, reach - tm_width / 2, x1 + 0.5, reach + tm_width / 2)
            slow_x[net] = drop_x
        draw.via(slow_x[net], y, "Metal2", "TopMetal1")

    # OUT: Metal5 tab from the sheet to a stack and the switches' pad
    draw.box("Metal5", stack_x - 0.4, middle_y - 0.4, left_x - enclosure + 0.1, middle_y + 0.4)
    draw.via(stack_x, middle_y, "Metal2", "Metal5")
    port(stack_x, middle_y, "OUT")

    # Horizontal Metal2 tracks between the two switch rows, top to bottom:
    # EN, MODEB, CPSLOW, OUT, CNSLOW, MODE, ENB.
    track = {
        "CPSLOW": slow_y["CPSLOW"], "OUT": middle_y, "CNSLOW": slow_y["CNSLOW"],
        "MODEB": slow_y["CPSLOW"] + 1.95, "EN": slow_y["CPSLOW"] + 3.95,
        "MODE": slow_y["CNSLOW"] - 1.95, "ENB": slow_y["CNSLOW"] - 3.95,
    }
    pmos_y = track["EN"] + 1.4
    nmos_top = track["ENB"] - 1.4

    def mos(kind, width, x, y, head):
        """One single-finger HV device, Activ corner at (x, y), gate contacted above (head 1) or below (-1)."""
        draw.pcell(kind, {"w": f"{width:g}u", "l": "0.45u", "ng": "1"}, x, y)
        gate = x + 0.565
        if head > 0:
            contact = y + width + 0.42
            draw.box("GatPoly", x + 0.34, y + width - 0.1, x + 0.79, y + width + 0.6)
        else:
            contact = y - 0.42
            draw.box("GatPoly", x + 0.34, y - 0.6, x + 0.79, y + 0.1)
        draw.box("Cont", gate - 0.08, contact - 0.08, gate + 0.08, contact + 0.08)
        draw.box("Metal1", gate - 0.2, contact - 0.2, gate + 0.2, contact + 0.2)
        return {"left": x + 0.15, "right": x + 0.98, "gate": gate, "contact": contact}

    def gate_to(device, net):
        draw.vwire("Metal1", device["gate"], device["contact"], track[net], 0.2)
        draw.via(device["gate"], track[net], "Metal1", "Metal2")

    def bridge(left, right, y):
        """Metal1 between the facing strips of two neighbours, with a stack up to Metal3; returns its x."""
        draw.box("Metal1", left["right"] - 0.08, y - 0.2, right["left"] + 0.08, y + 0.2)
        x = round((left["right"] + right["left"]) / 2, 3)
        draw.via(x, y, "Metal1", "Metal3")
        return x

    # Apart from the clamps, neighbours share a net and are bridged. The n row sits two places
    # right of the p row, so CPSLOW, OUT and CNSLOW line up and run straight down in Metal3.
    origin_x = 72.0
    pitch = 1.63

    # p row: VDD | XM6 | CCP, GP | XM0 | CPSLOW | XM3 | OUT | XM5 | CNSLOW
    xm6 = mos("pmosHV", 2, origin_x, pmos_y, -1)
    xm0 = mos("pmosHV", 4, origin_x + pitch, pmos_y, -1)
    xm3 = mos("pmosHV", 2, origin_x + 2 * pitch, pmos_y, -1)
    xm5 = mos("pmosHV", 2, origin_x + 3 * pitch, pmos_y, -1)
    p_bridge = pmos_y + 1.0
    ccp_x = xm6["right"]
    draw.via(ccp_x, p_bridge, "Metal1", "Metal3")
    cpslow_x = bridge(xm0, xm3, p_bridge)
    out_x = bridge(xm3, xm5, p_bridge)
    cnslow_x = round(cpslow_x + 2 * pitch, 3)
    draw.box("Metal1", xm5["right"] - 0.08, p_bridge - 0.2, cnslow_x, p_bridge + 0.2)
    draw.via(cnslow_x, p_bridge, "Metal1", "Metal3")

    # n row: CPSLOW | XM2 | OUT | XM4 | CNSLOW | XM1 | GN, CCN | XM7 | VSS, tops aligned
    first_n = origin_x + 2 * pitch
    xm2 = mos("nmosHV", 1, first_n, nmos_top - 1, 1)
    xm4 = mos("nmosHV", 1, first_n + pitch, nmos_top - 1, 1)
    xm1 = mos("nmosHV", 2, first_n + 2 * pitch, nmos_top - 2, 1)
    xm7 = mos("nmosHV", 1, first_n + 3 * pitch, nmos_top - 1, 1)
    n_bridge = nmos_top - 0.5
    draw.box("Metal1", cpslow_x, n_bridge - 0.2, xm2["left"] + 0.08, n_bridge + 0.2)
    draw.via(cpslow_x, n_bridge, "Metal1", "Metal3")
    bridge(xm2, xm4, n_bridge)
    bridge(xm4, xm1, n_bridge)
    ccn_x = xm7["left"]
    draw.via(ccn_x, n_bridge, "Metal1", "Metal3")

    # one pSD over the p row, since the devices' own implants leave notches under 0.31 um
    draw.box("pSD", origin_x - 0.18, pmos_y - 0.4, origin_x + 3 * pitch + 1.31, pmos_y + 4.4)

    # thick oxide over each row, gate heads included
    draw.box("ThickGateOx", origin_x - 0.62, pmos_y - 1.0, origin_x + 3 * pitch + 1.75, pmos_y + 4.62)
    draw.box("ThickGateOx", first_n - 0.27, nmos_top - 2.52, first_n + 3 * pitch + 1.4, nmos_top + 1.0)

    # gates
    gate_to(xm6, "EN")
    gate_to(xm0, "MODE")
    gate_to(xm3, "MODEB")
    gate_to(xm5, "MODEB")
    gate_to(xm2, "MODE")
    gate_to(xm4, "MODE")
    gate_to(xm1, "MODEB")
    gate_to(xm7, "ENB")
    starts = {"EN": xm6["gate"], "MODEB": xm3["gate"], "MODE": xm0["gate"], "ENB": xm7["gate"]}
    for net, start in starts.items():
        draw.hwire("Metal2", start, pad_x, track[net], 0.3)
        draw.via(pad_x, track[net], "Metal2", "Metal3")
        port(pad_x, track[net], net)

    # slow plates and OUT: Metal3 columns between the rows, Metal2 out to the stacks
    for net, x in (("CPSLOW", cpslow_x), ("OUT", out_x), ("CNSLOW", cnslow_x)):
        draw.vwire("Metal3", x, n_bridge, p_bridge, 0.4)
        draw.via(x, track[net], "Metal2", "Metal3")
        draw.hwire("Metal2", x, slow_x.get(net, stack_x), track[net], 0.3)

    # CCP and CCN: jog past the row ends in Metal3, then up or down the channel's right lane
    ccp_jog = pmos_y + 5.0
    draw.vwire("Metal3", ccp_x, p_bridge, ccp_jog, 0.4)
    draw.hwire("Metal3", ccp_x, stack_x + 0.3, ccp_jog, 0.4)
    draw.vwire("Metal3", stack_x, ccp_jog - 0.2, ends["CCP"], 0.6)
    ccn_jog = nmos_top - 4.0
    draw.vwire("Metal3", ccn_x, ccn_jog, n_bridge, 0.4)
    draw.hwire("Metal3", ccn_x, stack_x + 0.3, ccn_jog, 0.4)
    draw.vwire("Metal3", stack_x, ends["CCN"], ccn_jog + 0.2, 0.6)

    # GP and GN: Metal2 under the rails to pads at the channel's ends. Each strip is contacted
    # beyond the end of the shorter clamp beside it, so the two stacks stay apart.
    gate_ends = (
        ("GP", xm0["left"], pmos_y + 3.0, round(ends["CCP"] - 1.5, 3)),
        ("GN", xm1["right"], nmos_top - 1.5, round(ends["CCN"] + 1.5, 3)),
    )
    for net, x, contact_y, end_y in gate_ends:
        draw.via(x, contact_y, "Metal1", "Metal2")
        draw.vwire("Metal2", x, contact_y, end_y, 0.3)
        draw.hwire("Metal2", x - 0.15, pad_x, end_y, 0.3)
        draw.via(pad_x, end_y, "Metal2", "Metal3")
        port(pad_x, end_y, net)

    # Gate-to-gate capacitor. The top plate comes out on GN by a TopMetal1 stub into the channel,
    # between the bias block's Metal4 legs at 48.3 and 56.0 um, and a Metal3 drop to the GN pad.
    # The island takes GP from the output stage's GP strip by a Metal4 run under the right
    # column into its east margin, clear of the MIM.
    gate_y = 52.0
    x1, y1, x2, y2 = plates["GN"]
    draw.box("TopMetal1", pad_x - tm_width / 2, gate_y - tm_width / 2, x1 + 0.5, gate_y + tm_width / 2)
    draw.via(pad_x, gate_y, "Metal3", "TopMetal1")
    gn_pad_y = next(end_y for net, _, _, end_y in gate_ends if net == "GN")
    draw.vwire("Metal3", pad_x, gn_pad_y, gate_y, 0.3)
    island_x = left_x + sizes["GN"][0] + enclosure / 2
    island_y = 50.0
    for y in (island_y - 0.6, island_y, island_y + 0.6):
        draw.via(island_x, y, "Metal4", "Metal5")
    draw.box("Metal4", island_x - 0.2, island_y - 0.8, island_x + 0.2, island_y + 0.8)
    draw.hwire("Metal4", island_x - 0.2, OUTPUT_STRIPS["GP"] + 0.3, island_y, 0.6)

    # NWell on VDD, tied along the top; rails in Metal3
    rail_left, rail_right = 71.0, 83.5
    tap_y = ccp_jog + 1.5
    draw.box("NWell", origin_x - 0.9, pmos_y - 1.1, origin_x + 3 * pitch + 1.9, tap_y + 1.5)
    draw.pcell("ntap1", {"w": "6.8u", "l": "1u"}, origin_x - 0.4, tap_y)
    draw.vwire("Metal1", xm6["left"], pmos_y + 2.0, tap_y + 0.5, 0.16)
    draw.hwire("Metal3", rail_left, rail_right, tap_y + 0.5, 2.0)
    for x in (72.8, 74.8, 76.8):
        draw.via(x, tap_y + 0.5, "Metal1", "Metal3")
    draw.label("Metal3", rail_left + 1.0, tap_y + 0.5, "VDD")

    # substrate ties on VSS under the n row
    sub_y = ccn_jog - 2.5
    draw.pcell("ptap1", {"w": "7u", "l": "1u"}, first_n - 0.46, sub_y)
    draw.vwire("Metal1", xm7["right"], sub_y + 0.5, nmos_top - 1.0, 0.16)
    draw.hwire("Metal3", rail_left, rail_right, sub_y + 0.5, 2.0)
    # the third tie keeps its Metal2 pad clear of the GN drop
    for x in (76.0, 78.0, 81.0):
        draw.via(x, sub_y + 0.5, "Metal1", "Metal3")
    draw.label("Metal3", rail_left + 1.0, sub_y + 0.5, "VSS")

    return cell


def draw_output(layout):
    cell = layout.create_cell("meerkat_output")
    d = Drawer(layout, cell)

    # Every net that leaves a device runs on a horizontal Metal2 track below the top band's
    # devices or above the bottom band's. Drains and sources reach their track in Metal3,
    # gates in Metal1, so no two risers ever cross on one layer.
    pad_columns = (85.9, 87.3)
    strip_x = OUTPUT_STRIPS
    out_width = 2.4
    rail_left, rail_right = 85.3, 174.7

    def shapes_of(variant, name):
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return []
        return [shape.dbbox() for shape in variant.shapes(index).each() if shape.is_box()]

    def mos(kind, width, length, fingers, x, y):
        """One PCell with its active's lower left on (x, y); returns strips and gate centres in um."""
        params = {"w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)}
        instance = d.pcell(kind, params, x, y)
        variant = layout.cell(instance.cell_index)
        active = max(shapes_of(variant, "Activ"), key=lambda box: box.area())
        strips = sorted(box.center().x + x for box in shapes_of(variant, "Metal1"))
        gates = sorted(box.center().x + x for box in shapes_of(variant, "GatPoly"))
        return {"strips": strips, "gates": gates, "bottom": y,
                "top": y + active.height(), "left": x, "right": x + active.width()}

    def tap(kind, x1, y1, x2, y2):
        """ntap1 or ptap1 with its active on the given box; horizontal when wider than tall."""
        width, height = x2 - x1, y2 - y1
        if width > height:
            d.pcell(kind, {"w": "%gu" % height, "l": "%gu" % width}, x2, y1, rotation=1)
        else:
            d.pcell(kind, {"w": "%gu" % width, "l": "%gu" % height}, x1, y1)

    def rail(kind, tap_box, y, via_y, net):
        """Supply rail in Metal3 across the band, on a tie row joined to it every 4 um."""
        tap(kind, *tap_box)
        d.hwire("Metal3", rail_left, rail_right, y, 2.0)
        d.label("Metal3", 90.0, y, net)
        x = tap_box[0] + 1.0
        while x < tap_box[2] - 0.5:
            d.via(x, via_y, "Metal1", "Metal3")
            x += 4.0

    def head(x, length, edge, side, reach):
        """Poly head on one finger, contacted reach um off the active edge; side -1 is below."""
        d.box("GatPoly", x - length / 2, edge + side * 0.1, x + length / 2, edge + side * (reach + 0.22))
        centre = edge + side * reach
        d.box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        return centre

    def pad(x, y, name):
        d.box("Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        d.via(x, y, "Metal2", "Metal3")
        d.label("Metal3", x, y, name)

    def via_block(x, y, size, bottom, top):
        """Square stack of cut arrays for the load current, from metal bottom up to metal top."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
        count = int((size - 0.2 - 0.19) / 0.5) + 1
        start = -(count - 1) * 0.25
        for index in range(metals.index(bottom), metals.index(top) + 1):
            d.box(metals[index], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for index in range(metals.index(bottom), metals.index(top)):
            for column in range(count):
                for row in range(count):
                    cx, cy = x + start + column * 0.5, y + start + row * 0.5
                    d.box(cuts[metals[index]], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    class Band:
        """One band's devices and tracks. Devices stand on base with their gate heads on side
        (-1 below, +1 above), where the tracks run; the supply's tie row is on the other side.
        Every riser notes its x, and finish() draws each track just long enough."""

        def __init__(self, tracks, base, side, supply, tie_y):
            self.tracks = tracks
            self.base = base
            self.side = side
            self.supply = supply
            self.tie_y = tie_y
            self.reach = {net: [] for net in tracks}

        def riser(self, net, x, y):
            """Metal3 from a Metal1 point to the net's track."""
            track = self.tracks[net]
            d.via(x, y, "Metal1", "Metal3")
            d.vwire("Metal3", x, min(y, track) - 0.2, max(y, track) + 0.2, 0.4)
            d.via(x, track, "Metal2", "Metal3")
            self.reach[net].append(x)

        def gate(self, net, x, y):
            """Metal1 from a gate contact to the net's track."""
            track = self.tracks[net]
            d.box("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            d.vwire("Metal1", x, min(y, track), max(y, track), 0.2)
            d.via(x, track, "Metal1", "Metal2")
            self.reach[net].append(x)

        def strip(self, net, x, device):
            """Source or drain strip to its track, or straight to the tie row in Metal1 for the supply."""
            if net == self.supply:
                edge = device["top"] if self.side < 0 else device["bottom"]
                d.vwire("Metal1", x, min(edge, self.tie_y), max(edge, self.tie_y), 0.16)
                return
            height = device["top"] - device["bottom"]
            inset = min(0.3, height / 2)
            y = device["bottom"] + inset if self.side < 0 else device["top"] - inset
            self.riser(net, x, y)

        def single(self, kind, width, length, x, nets):
            """Single-finger device at x with nets (left strip, gate, right strip); returns it."""
            device = mos(kind, width, length, 1, x, self.base)
            left, gate_net, right = nets
            edge = device["bottom"] if self.side < 0 else device["top"]
            contact = head(device["gates"][0], length, edge, self.side, 0.42)
            self.gate(gate_net, device["gates"][0], contact)
            self.strip(left, device["strips"][0], device)
            self.strip(right, device["strips"][1], device)
            return device

        def port(self, net, column):
            x = pad_columns[column]
            pad(x, self.tracks[net], net)
            self.reach[net].append(x)

        def finish(self):
            for net, points in self.reach.items():
                if len(points) > 1:
                    d.hwire("Metal2", min(points) - 0.2, max(points) + 0.2, self.tracks[net], 0.4)

    def output_stage(band, kind, width, length, fingers, x, slow, nets):
        """Output device with the fingers listed in slow on the first gate tier and the rest on
        the second. Drains go to a wide Metal2 bus across the active and on to OUT in the strip."""
        device = mos(kind, width, length, fingers, x, band.base)
        slow_net, fast_net = nets
        edge = device["bottom"] if band.side < 0 else device["top"]
        tiers = {slow_net: [], fast_net: []}
        for index, gate in enumerate(device["gates"]):
            net = slow_net if index in slow else fast_net
            reach = 0.4 if net == slow_net else 1.1
            tiers[net].append(gate)
            head(gate, length, edge, band.side, reach)

        # tier lines, each run out past the device's left end to its riser
        for net, reach, offset in ((slow_net, 0.4, 0.6), (fast_net, 1.1, 1.4)):
            y = edge + band.side * reach
            riser_x = device["left"] - offset
            d.hwire("Metal1", riser_x - 0.2, tiers[net][-1] + 0.15, y, 0.3)
            band.riser(net, riser_x, y)

        centre = (device["bottom"] + device["top"]) / 2
        for strip in device["strips"][0::2]:
            band.strip(band.supply, strip, device)
        for strip in device["strips"][1::2]:
            for offset in (-0.6, 0.0, 0.6):
                d.via(strip, centre + offset, "Metal1", "Metal2")
        d.hwire("Metal2", device["strips"][1] - 0.2, strip_x["OUT"] + out_width / 2, centre, out_width)
        via_block(strip_x["OUT"], centre, out_width, "Metal2", "Metal4")
        d.label("Metal3", strip_x["OUT"], centre, "OUT")
        return device, centre

    def link(band, net):
        """Stack from the net's track up to its Metal4 wire in the strip."""
        x = strip_x[net]
        d.via(x, band.tracks[net], "Metal2", "Metal4")
        band.reach[net].append(x)
        return band.tracks[net]

    # top band: pMOS, y 122 to 148
    top_tracks = {"GN": 122.8, "GP": 123.5, "GPFAST": 124.2, "MODE": 124.9, "MODEB": 125.6,
                  "EN": 126.3, "VABP": 127.0}
    top = Band(top_tracks, 129.5, -1, "VDD", 146.5)

    # class-AB control pMOS XM0 in its own well on GP, tie on its source side
    ab_tap = (88.6, top.base, 89.6, top.base + 10.0)
    tap("ntap1", *ab_tap)
    control = mos("pmosHV", 10, 1, 1, ab_tap[2] + 0.6, top.base)
    contact = head(control["gates"][0], 1, control["bottom"], -1, 0.42)
    top.gate("VABP", control["gates"][0], contact)
    top.strip("GP", control["strips"][0], control)
    top.strip("GN", control["strips"][1], control)
    d.hwire("Metal1", ab_tap[0] + 0.5, control["strips"][0], top.base + 5.0, 0.4)
    # Ties under thick oxide need 0.62 um of well around them (NW.e1), as the devices do.
    d.box("NWell", ab_tap[0] - 0.62, top.base - 0.62, control["right"] + 0.62, control["top"] + 0.62)

    # mode switches and power-down clamp, nets as (left strip, gate, right strip)
    top_switches = (
        ("XM6", 2, 0.45, ("VDD", "MODE", "GPFAST")),
        ("XM5", 4, 0.45, ("GPFAST", "MODEB", "GP")),
        ("XM10", 2, 0.45, ("GP", "EN", "VDD")),
    )
    switches = []
    x = 131.0
    for _, width, length, nets in top_switches:
        switches.append(top.single("pmosHV", width, length, x, nets))
        x = switches[-1]["right"] + 1.5

    # one implant over the row, since the devices' own leave notches between them
    d.box("pSD", switches[0]["left"] - 0.18, top.base - 0.4, switches[-1]["right"] + 0.18,
          max(device["top"] for device in switches) + 0.4)

    # output pMOS: XM2 on GP, one finger in four, between XM4 fingers on GPFAST
    slow_p = (1, 5, 9, 13, 18, 22, 26, 30)
    out_p, out_p_y = output_stage(top, "pmosHV", 480, 0.5, 32, 140.0, slow_p, ("GP", "GPFAST"))

    # VDD rail and the well tie under it
    vdd_tap = (switches[0]["left"], 146.2, out_p["right"], 147.2)
    rail("ntap1", vdd_tap, 147.0, 146.7, "VDD")
    d.box("NWell", vdd_tap[0] - 0.62, top.base - 0.62, vdd_tap[2] + 0.62, vdd_tap[3] + 0.62)
    d.box("ThickGateOx", 87.9, 128.0, 169.3, 147.6)

    # ports on the left edge, in two columns so that pads on neighbouring tracks can't touch
    top.port("GP", 0)
    top.port("MODE", 0)
    top.port("MODEB", 1)
    top.port("EN", 0)
    top.port("VABP", 1)
    gp_top = link(top, "GP")
    gn_top = link(top, "GN")
    top.finish()

    # bottom band: nMOS, y 2 to 26
    bottom_tracks = {"GN": 19.9, "GNFAST": 20.6, "GP": 21.3, "VABNF": 22.0, "VABN": 22.7,
                     "MODE": 23.4, "MODEB": 24.1, "ENB": 24.8}
    bottom = Band(bottom_tracks, 5.0, 1, "VSS", 3.0)

    # VSS rail and the substrate tie under it
    vss_tap = (89.5, 2.5, 169.0, 3.5)
    rail("ptap1", vss_tap, 3.0, 3.0, "VSS")

    # class-AB control nMOS with their switches, then the mode switches and clamp on GN
    bottom_devices = (
        ("XM13", "nmosHV", 1, 0.45, ("VABN", "MODE", "VABNF")),
        ("XM15", "pmosHV", 2, 0.45, ("VABN", "MODEB", "VABNF")),
        ("XM14", "nmosHV", 1, 0.45, ("VABNF", "MODEB", "GN")),
        ("XM12", "nmosHV", 4, 1, ("GN", "VABNF", "GP")),
        ("XM1", "nmosHV", 0.5, 4, ("GP", "VABN", "GN")),
        ("XM11", "nmosHV", 1, 0.45, ("GN", "ENB", "VSS")),
        ("XM9", "nmosHV", 1, 0.45, ("VSS", "MODEB", "GNFAST")),
        ("XM8", "nmosHV", 2, 0.45, ("GNFAST", "MODE", "GN")),
    )
    x = 90.0
    for _, kind, width, length, nets in bottom_devices:
        device = bottom.single(kind, width, length, x, nets)
        x = device["right"] + 1.5
        if kind == "pmosHV":
            # The pMOS half of the VABN transmission gate gets a well of its own, tied to a VDD
            # pad that the top level joins to the bias block's well.
            well_tap = (device["right"] + 0.6, bottom.base, device["right"] + 1.6, device["top"])
            tap("ntap1", *well_tap)
            well_right = well_tap[2] + 0.62
            d.box("NWell", device["left"] - 0.62, bottom.base - 0.62, well_right, device["top"] + 0.62)
            tap_x = (well_tap[0] + well_tap[2]) / 2
            tap_y = (well_tap[1] + well_tap[3]) / 2
            d.via(tap_x, tap_y, "Metal1", "Metal3")
            d.label("Metal3", tap_x, tap_y, "VDD")
            x = well_right + 0.62

    # output nMOS: XM3 on GN, one finger in four, between XM7 fingers on GNFAST
    slow_n = (2, 5, 10, 13)
    out_n, out_n_y = output_stage(bottom, "nmosHV", 204, 1, 16, 146.0, slow_n, ("GN", "GNFAST"))

    d.box("ThickGateOx", 87.9, 2.1, 169.3, 19.5)

    # ports on the left edge
    bottom.port("GN", 0)
    bottom.port("VABN", 0)
    bottom.port("MODE", 1)
    bottom.port("MODEB", 0)
    bottom.port("ENB", 1)
    gp_bottom = link(bottom, "GP")
    gn_bottom = link(bottom, "GN")
    bottom.finish()

    # links between the bands, Metal4 in the strip x 170 to 175
    d.vwire("Metal4", strip_x["GP"], gp_bottom - 0.3, gp_top + 0.3, 0.6)
    d.vwire("Metal4", strip_x["GN"], gn_bottom - 0.3, gn_top + 0.3, 0.6)
    d.vwire("Metal4", strip_x["OUT"], out_n_y - out_width / 2, out_p_y + out_width / 2, out_width)

    return cell


def draw_bias(layout):
    """nMOS in the lower band, pMOS in one VDD well above it, the rppd column at the right.
    Strips and gate straps are Metal1, tracks along the rows Metal2, risers Metal3."""
    cell = layout.create_cell("meerkat_bias")
    d = Drawer(layout, cell)

    def shapes_of(variant, name):
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return []
        return [shape.dbbox() for shape in variant.shapes(index).each() if shape.is_box()]

    def chain(kind, finger, length, nets, gates, x, y):
        """One PCell of len(gates) fingers, diffusion's lower left on (x, y). nets names the
        strips from the left, gates the fingers; both are read back from the kit's variant."""
        count = len(gates)
        params = {"w": "%gu" % round(finger * count, 4), "l": "%gu" % length, "ng": str(count)}
        instance = d.pcell(kind, params, x, y)
        variant = layout.cell(instance.cell_index)
        active = max(shapes_of(variant, "Activ"), key=lambda box: box.area())
        strips = sorted(round(box.center().x + x, 3) for box in shapes_of(variant, "Metal1"))
        fingers = sorted((round(box.left + x, 3), round(box.right + x, 3)) for box in shapes_of(variant, "GatPoly"))
        assert len(strips) == len(nets) and len(fingers) == count, (nets, gates)
        return {"strips": list(zip(strips, nets)), "gates": [(a, b, g) for (a, b), g in zip(fingers, gates)],
                "left": x, "right": round(x + active.width(), 3), "bottom": y, "top": round(y + active.height(), 3),
                "finger": finger}

    def row(kind, specs, x, edge, top=False, gap=0.6):
        """Chains left to right, aligned on their bottom (or top) edge. Neighbours of one finger
        width whose facing strips carry one net share that strip."""
        chains = []
        for finger, length, nets, gates in specs:
            if chains:
                last = chains[-1]
                shared = last["strips"][-1][1] == nets[0] and abs(last["finger"] - finger) < 1e-6
                x = last["right"] - 0.3 if shared else last["right"] + gap
            chains.append(chain(kind, finger, length, nets, gates, x, edge - finger if top else edge))
        return chains

    def strap(chains, side, diodes=()):
        """Poly strap 0.25 to 0.75 um off the strap-side edge with a contact a finger, Metal1 over
        each run of gates on one net. Strips on a net in diodes run into their run's Metal1.
        Returns the runs with their Metal1 extent."""
        edge = chains[0]["top"] if side > 0 else chains[0]["bottom"]
        near, far, centre = edge + side * 0.25, edge + side * 0.75, edge + side * 0.5
        runs = []
        for x1, x2, net in sorted(g for c in chains for g in c["gates"]):
            if runs and runs[-1]["net"] == net:
                runs[-1]["gates"].append((x1, x2))
            else:
                runs.append({"net": net, "gates": [(x1, x2)]})
        for run in runs:
            run["x1"], run["x2"], run["y"] = run["gates"][0][0], run["gates"][-1][1], centre
            d.box("GatPoly", run["x1"], near, run["x2"], far)
            for x1, x2 in run["gates"]:
                d.box("GatPoly", x1, edge, x2, near)
                middle = (x1 + x2) / 2
                d.box("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
        for c in chains:
            for x, net in c["strips"]:
                for run in runs:
                    if net == run["net"] and net in diodes and run["x1"] - 0.3 < x < run["x2"] + 0.3:
                        d.box("Metal1", x - 0.08, min(edge, centre), x + 0.08, max(edge, centre))
                        run["x1"], run["x2"] = min(run["x1"], x - 0.08), max(run["x2"], x + 0.08)
        for index, run in enumerate(runs):
            if index:
                assert run["x1"] - runs[index - 1]["x2"] >= 0.18, run
            d.box("Metal1", run["x1"], centre - 0.2, run["x2"], centre + 0.2)
        return runs

    def tie(chains, tracks):
        """A Via1 on every strip whose net has a track, its Metal1 drawn out to the track when
        the track lies off the diffusion, and the tracks in Metal2. Returns each net's x span."""
        spans = {}
        for c in chains:
            for x, net in c["strips"]:
                if net not in tracks:
                    continue
                y = tracks[net]
                if y > c["top"] - 0.2:
                    d.box("Metal1", x - 0.08, c["top"] - 0.1, x + 0.08, y)
                elif y < c["bottom"] + 0.2:
                    d.box("Metal1", x - 0.08, y, x + 0.08, c["bottom"] + 0.1)
                d.via(x, y, "Metal1", "Metal2")
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            track(low, high, tracks[net])
        return spans

    def track(x1, x2, y):
        d.hwire("Metal2", min(x1, x2) - 0.2, max(x1, x2) + 0.2, y, 0.3)

    def riser(x, y1, y2, stops=()):
        """Metal3 from y1 to y2 with a Via2 onto each Metal2 track in stops."""
        d.vwire("Metal3", x, min(y1, y2) - 0.2, max(y1, y2) + 0.2, 0.4)
        for y in stops:
            d.via(x, y, "Metal2", "Metal3")

    def drop(x, y1, y2):
        """Metal1 from a gate strap to a Via1 on a Metal2 line."""
        d.vwire("Metal1", x, min(y1, y2) - 0.15, max(y1, y2) + 0.15, 0.3)
        d.via(x, y2, "Metal1", "Metal2")

    def gate_of(run, index=0):
        x1, x2 = run["gates"][index]
        return round((x1 + x2) / 2, 3)

    def tap(kind, x1, y1, x2, y2):
        """ntap1 or ptap1 with its active on the given box; horizontal when wider than tall."""
        width, height = x2 - x1, y2 - y1
        if width > height:
            d.pcell(kind, {"w": "%gu" % round(height, 3), "l": "%gu" % round(width, 3)}, x2, y1, rotation=1)
        else:
            d.pcell(kind, {"w": "%gu" % round(width, 3), "l": "%gu" % round(height, 3)}, x1, y1)

    def pad(x, y, name):
        d.box("Metal3", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        d.label("Metal3", x, y, name)

    def left_pad(y, name, reach):
        """Port on the left edge, joined by Metal2 to x = reach."""
        pad(pad_x, y, name)
        d.via(pad_x, y, "Metal2", "Metal3")
        track(pad_x, reach, y)

    def clamp(y, name):
        """pMOS clamp of the left column, drain strip across the pad line at y, gate to EN."""
        x, bottom = clamp_x, y - 1.0
        c = chain("pmosHV", 2, 0.45, [name, "VDD"], ["EN"], x, bottom)
        (gate_left, gate_right, _), = c["gates"]
        middle = (gate_left + gate_right) / 2
        d.box("GatPoly", gate_left, bottom - 0.75, gate_right, bottom)
        d.box("Cont", middle - 0.08, bottom - 0.58, middle + 0.08, bottom - 0.42)
        d.box("Metal1", x - 0.5, bottom - 0.7, middle + 0.15, bottom - 0.3)
        d.via(x - 0.3, bottom - 0.5, "Metal1", "Metal2")
        track(trunk_x["EN"], x - 0.3, bottom - 0.5)
        d.via(trunk_x["EN"], bottom - 0.5, "Metal2", "Metal3")
        d.via(c["strips"][0][0], y, "Metal1", "Metal2")
        d.box("Metal1", c["strips"][1][0] - 0.08, y + 0.4, column_x + 0.5, y + 0.8)
        return c

    pad_x = 86.6
    trunk_x = {"EN": 88.2, "ENB": 89.0, "MODE": 89.8, "MODEB": 90.6}
    clamp_x = 92.2
    column_x = 94.0
    vdd_trunk = 129.35
    right_x = 169.8
    right_pad_x = right_x - 0.6

    # rails
    d.box("Metal3", 86.0, 30.3, right_x, 32.3)
    d.label("Metal3", 100.0, 31.3, "VSS")
    d.box("Metal3", 86.0, 115.7, right_x, 117.7)
    d.label("Metal3", 100.0, 116.7, "VDD")
    tap("ptap1", 92.0, 30.8, 168.0, 31.8)
    for index in range(19):
        d.via(93.0 + 4.0 * index, 31.3, "Metal1", "Metal3")

    # n row 1: inverters, ENB clamps, root mirror (R0 R3 R0 R1 R0 R4 R2 R0 R3 R0, 1 um fingers), root switch
    n1 = 34.8
    inverter_n, clamps_n79, clamps_n02, root, root_switch = row("nmosHV", [
        (1, 0.45, ["ENB", "VSS", "MODEB"], ["EN", "MODE"]),
        (1, 0.45, ["VABN", "VSS", "VCN"], ["ENB", "ENB"]),
        (1, 0.45, ["VBNS", "VSS", "NR"], ["ENB", "ENB"]),
        (1, 2, ["VSS", "NR", "VSS", "VCP", "VSS", "NR", "VSS", "VBPT", "VSS", "NR", "VSS",
                "VCNREF", "VSS", "VSW", "VSS", "NR", "VSS", "VCP", "VSS", "NR", "VSS"], ["NR"] * 20),
        (2, 0.45, ["NR", "IBIAS", "NR"], ["EN", "EN"]),
    ], 92.0, n1)
    runs = strap([inverter_n, clamps_n79, clamps_n02, root, root_switch], -1, diodes=("NR",))
    en_y, mode_y, enb_y = 33.5, 32.75, 34.3
    drop(gate_of(runs[0]), runs[0]["y"], en_y)
    drop(gate_of(runs[1]), runs[1]["y"], mode_y)
    d.via(gate_of(runs[2]), enb_y, "Metal1", "Metal2")
    track(trunk_x["ENB"], gate_of(runs[2]), enb_y)
    d.via(trunk_x["ENB"], enb_y, "Metal2", "Metal3")
    drop(gate_of(runs[4]), runs[4]["y"], en_y)
    n1_tracks = {"VSS": 36.55, "NR": 37.3}
    tie([inverter_n, clamps_n79, clamps_n02, root, root_switch], n1_tracks)
    singles = {"ENB": 37.3, "MODEB": 38.05, "VABN": 38.8, "VCN": 39.55, "VBNS": 40.3,
               "VBPT": 38.05, "VCNREF": 38.05, "VSW": 38.8, "VCP": 39.55, "IBIAS": 40.3}
    stub = {}
    for c in (inverter_n, clamps_n79, clamps_n02, root, root_switch):
        for x, net in c["strips"]:
            if net in singles:
                tie([{"strips": [(x, net)], "top": c["top"], "bottom": c["bottom"]}], {net: singles[net]})
                stub.setdefault(net, []).append(x)
    track(stub["VCP"][0], stub["VCP"][-1], singles["VCP"])

    # EN and MODE run the whole width under the row, out to the right-hand pads
    track(pad_x, right_pad_x, en_y)
    track(trunk_x["MODE"], 167.2, mode_y)
    pad(pad_x, en_y, "EN")
    d.via(pad_x, en_y, "Metal2", "Metal3")
    d.via(trunk_x["EN"], en_y, "Metal2", "Metal3")
    d.via(trunk_x["MODE"], mode_y, "Metal2", "Metal3")
    d.via(right_pad_x, en_y, "Metal2", "Metal3")
    pad(right_pad_x, en_y, "EN")
    d.via(167.2, mode_y, "Metal2", "Metal3")
    d.vwire("Metal3", 167.2, mode_y, 35.5, 0.4)
    d.hwire("Metal3", 167.2, right_pad_x, 35.5, 0.4)
    pad(right_pad_x, 35.5, "MODE")
    track(stub["IBIAS"][0], right_pad_x, singles["IBIAS"])
    d.via(right_pad_x, singles["IBIAS"], "Metal2", "Metal3")
    pad(right_pad_x, singles["IBIAS"], "IBIAS")

    # inverter outputs to their trunks and pads
    left_pad(singles["ENB"], "ENB", stub["ENB"][0])
    d.via(trunk_x["ENB"], singles["ENB"], "Metal2", "Metal3")
    track(trunk_x["MODEB"], stub["MODEB"][0], singles["MODEB"])
    d.via(trunk_x["MODEB"], singles["MODEB"], "Metal2", "Metal3")
    left_pad(39.55, "MODE", trunk_x["MODE"])
    d.via(trunk_x["MODE"], 39.55, "Metal2", "Metal3")

    # n row 2: VBNS diode with the VBPS and VABP sinks, VCN diode XMD1 between the halves of XMD2,
    # the shift switch XMCNR, VABN stack
    n2 = 42.3
    legs = row("nmosHV", [
        (6, 2, ["VSS", "VBNS", "VSS", "VBPS", "VSS", "VBPS", "VSS", "VBNS", "VSS"], ["VBNS"] * 8),
        (7.5, 2, ["VSS", "VABP", "VSS"], ["VBNS"] * 2),
        (4.8, 1, ["CNSLOW", "RCN", "VCN", "RCN", "VCN", "RCN", "VCN", "RCN", "VCN", "RCN", "CNSLOW"], ["VCN"] * 10),
        (2, 0.45, ["CNSLOW", "VCN"], ["MODEB"]),
        (4, 0.45, ["RCN1", "VSS", "RCN1"], ["MODE"] * 2),
    ], 92.0, n2)
    stack = row("nmosHV", [
        (1.5, 1, ["ABNFAST", "VSS"], ["ABN1"]),
        (3.4, 1, ["VSS", "ABN1"], ["ABN1"]),
        (0.5, 4, ["ABN1", "VABN"], ["VABN"]),
    ], legs[-1]["right"] + 1.2, n2)
    control = chain("nmosHV", 4, 1, ["VABN", "ABN1"], ["ABNCTRL"], stack[-1]["right"] + 0.6, n2)
    switches = row("nmosHV", [
        (1, 0.45, ["ABN1", "ABNCTRL", "VABN"], ["MODEB", "MODE"]),
        (2, 0.45, ["ABNFAST", "ABN1"], ["MODE"]),
    ], control["right"] + 0.6, n2)

    # fast VCP feed XMR5 with its gate switches XMR6 and XMR7 at the end of the row
    vcp_feed = row("nmosHV", [
        (1, 0.45, ["NR", "NFAST", "VSS"], ["MODE", "MODEB"]),
        (7, 2, ["VSS", "VCP", "VSS", "VCP", "VSS"], ["NFAST"] * 4),
    ], switches[-1]["right"] + 0.6, n2)
    runs = strap(legs + stack + switches + vcp_feed, -1, diodes=("VBNS", "VCN", "ABN1", "VABN"))
    modeb_y, mode2_y = runs[0]["y"], runs[0]["y"] - 0.75
    modeb_runs = [run for run in runs if run["net"] == "MODEB"]
    for run in modeb_runs:
        d.via(gate_of(run), modeb_y, "Metal1", "Metal2")
    left_pad(modeb_y, "MODEB", gate_of(modeb_runs[-1]))
    d.via(trunk_x["MODEB"], modeb_y, "Metal2", "Metal3")
    mode_drops = [gate_of(run, -1) for run in runs if run["net"] == "MODE"]
    for x in mode_drops:
        drop(x, modeb_y, mode2_y)
    track(trunk_x["MODE"], mode_drops[-1], mode2_y)
    d.via(trunk_x["MODE"], mode2_y, "Metal2", "Metal3")

    # ABNCTRL: the control device's gate is contacted on top, onto its own track
    ctrl_y = 47.3
    (gate_left, gate_right, _), = control["gates"]
    gate_middle = (gate_left + gate_right) / 2
    d.box("GatPoly", gate_left, control["top"], gate_right, control["top"] + 0.75)
    d.box("Cont", gate_middle - 0.08, control["top"] + 0.42, gate_middle + 0.08, control["top"] + 0.58)
    drop(gate_middle, control["top"] + 0.5, ctrl_y)

    n2_tracks = {"VSS": 42.7, "VBNS": 43.45, "RCN": 43.45, "ABN1": 43.45, "VBPS": 44.2, "ABNFAST": 44.2,
                 "VABP": 44.95, "CNSLOW": 44.95, "VABN": 44.95, "VCN": 45.7, "RCN1": 46.45, "ABNCTRL": ctrl_y,
                 "NFAST": 44.2, "VCP": 45.7}
    spans = tie(legs + stack + [control] + switches + vcp_feed, n2_tracks)
    track(spans["ABNCTRL"][0], gate_middle, ctrl_y)

    # NR up to XMR6, NFAST from XMR5's gates to the switches' common strip, VCP down to XMR3's line
    nr_x = vcp_feed[0]["strips"][0][0]
    d.box("Metal1", nr_x - 0.08, vcp_feed[0]["top"] - 0.1, nr_x + 0.08, n2_tracks["NFAST"])
    d.via(nr_x, n2_tracks["NFAST"], "Metal1", "Metal3")
    riser(nr_x, n1_tracks["NR"], n2_tracks["NFAST"], [n1_tracks["NR"]])
    track(root_switch["strips"][-1][0], nr_x, n1_tracks["NR"])
    nfast_x = gate_of([run for run in runs if run["net"] == "NFAST"][0])
    d.via(nfast_x, modeb_y, "Metal1", "Metal3")
    riser(nfast_x, modeb_y, n2_tracks["NFAST"], [n2_tracks["NFAST"]])
    track(spans["NFAST"][0], nfast_x, n2_tracks["NFAST"])
    vcp_feed_x = [x for x, net in vcp_feed[1]["strips"] if net == "VCP"][0]
    riser(vcp_feed_x, singles["VCP"], n2_tracks["VCP"], [singles["VCP"], n2_tracks["VCP"]])
    track(stub["VCP"][-1], vcp_feed_x, singles["VCP"])
    d.box("ThickGateOx", 153.0, n2 - 1.0, vcp_feed[-1]["right"] + 0.5, vcp_feed[-1]["top"] + 0.5)

    # n band risers and VSS drops
    vcn_left, vabn_left, vbns_x = stub["VCN"][0], stub["VABN"][0], stub["VBNS"][0]
    left_pad(n2_tracks["VCN"], "VCN", spans["VCN"][0])
    riser(vcn_left, singles["VCN"], n2_tracks["VCN"], [singles["VCN"], n2_tracks["VCN"]])
    track(vbns_x, spans["VBNS"][0], n2_tracks["VBNS"])
    vabn_y = 48.3
    stack_vabn_x = control["strips"][0][0]
    left_pad(vabn_y, "VABN", stack_vabn_x)
    riser(vabn_left, singles["VABN"], vabn_y, [singles["VABN"], vabn_y])
    riser(stack_vabn_x, n2_tracks["VABN"], vabn_y, [n2_tracks["VABN"], vabn_y])
    for x, top in ((99.2, 51.0), (104.9, 42.7), (119.5, 51.0), (133.8, 42.7)):
        riser(x, 31.3, top, [36.55, 42.7, top] if top > 50 else [36.55, 42.7])
        if top > 50:
            d.via(x, top, "Metal1", "Metal2")

    # channel: substrate ties, then the VDD well
    tap("ptap1", 92.0, 50.5, 153.5, 51.5)
    rcn_y, rcp_y, rcp1_y = 49.5, 51.0, 52.0
    rcn_x = [x for x, net in legs[2]["strips"] if net == "RCN"][2]
    riser(rcn_x, n2_tracks["RCN"], rcn_y, [n2_tracks["RCN"], rcn_y])
    rcn1_start = spans["RCN1"][0]

    # p row 1: VBPT group in two facing rows with the tracks between them. The lower row ends
    # in the diode XMP0 and goes on with XMB4 on the same strap, then XMW1 and XMB8; the upper one
    # starts with XMP2 and XMP1's single finger. The upper row sits one pitch to the left so that
    # strips above one another carry one net.
    p1 = 54.8
    pitch = 2.38
    vbpt_nets = ["VDD", "VBNS", "VDD", "PSLOW", "VDD", "VBNS", "VDD", "VBNS", "VDD", "PSLOW", "VDD", "VBNS", "VDD"]
    lower = row("pmosHV", [
        (2, 2, vbpt_nets + ["VBPT"], ["VBPT"] * 13),
        (6.25, 2, ["VDD", "VABN", "VDD"], ["VBPT"] * 2),
        (8, 2, ["VDD", "SWREF", "VDD"], ["SWREF"] * 2),
        (2, 0.45, ["VABN", "ABNCTRL"], ["MODEB"]),
    ], 99.5, p1)
    upper_bottom = p1 + 5.65
    upper = row("pmosHV", [
        (2, 0.45, ["VBPT", "PSLOW"], ["MODE"]),
        (2, 2, ["PSLOW"] + vbpt_nets, ["VBPT"] * 13),
    ], 99.5 - pitch - 0.83, upper_bottom)
    lower_runs = strap(lower, -1, diodes=("VBPT", "SWREF"))
    upper_runs = strap(upper, 1, diodes=())
    vbpt_link = round(lower[0]["strips"][12][0] + pitch / 2, 3)
    d.box("Metal1", upper_runs[1]["x2"], upper_runs[1]["y"] - 0.2, vbpt_link + 0.15, upper_runs[1]["y"] + 0.2)
    d.vwire("Metal1", vbpt_link, lower_runs[0]["y"] - 0.2, upper_runs[1]["y"] + 0.2, 0.3)
    p1_tracks = {"VDD": 57.5, "VBNS": 58.25, "PSLOW": 59.0, "SWREF": 59.0, "VABN": 58.25}
    spans = tie(lower, p1_tracks)
    tie(upper, {"VDD": 57.5, "VBNS": 58.25, "PSLOW": 59.0, "VBPT": 59.75})
    vbpt_y = 59.75
    d.via(vbpt_link, vbpt_y, "Metal1", "Metal2")
    left_pad(vbpt_y, "VBPT", vbpt_link)
    riser(stub["VBPT"][0], singles["VBPT"], vbpt_y, [singles["VBPT"], vbpt_y])
    mode_line = 62.95
    d.via(gate_of(upper_runs[0]), mode_line, "Metal1", "Metal2")
    track(trunk_x["MODE"], gate_of(upper_runs[0]), mode_line)
    d.via(trunk_x["MODE"], mode_line, "Metal2", "Metal3")
    riser(vbns_x, singles["VBNS"], p1_tracks["VBNS"], [singles["VBNS"], n2_tracks["VBNS"], p1_tracks["VBNS"]])
    track(vbns_x, spans["VBNS"][0], p1_tracks["VBNS"])
    pad(vbns_x, 52.0, "VBNS")
    vabn_x = 134.5
    riser(vabn_x, vabn_y, p1_tracks["VABN"], [vabn_y, p1_tracks["VABN"]])
    track(spans["VABN"][1], vabn_x, p1_tracks["VABN"])

    # XMB8 takes ABNCTRL from its track below and MODEB from XMB7's gate in n row 2
    xmb8 = lower[-1]
    abnctrl_x = xmb8["strips"][1][0]
    d.via(abnctrl_x, p1 + 0.4, "Metal1", "Metal3")
    riser(abnctrl_x, ctrl_y, p1 + 0.4, [ctrl_y])
    track(abnctrl_x, gate_middle, ctrl_y)
    xmb8_gate = gate_of(lower_runs[-1])
    xmb7_gate = round(sum(switches[0]["gates"][0][:2]) / 2, 3)
    d.via(xmb8_gate, lower_runs[-1]["y"], "Metal1", "Metal2")
    track(xmb8_gate, xmb7_gate, lower_runs[-1]["y"])
    riser(xmb7_gate, modeb_y, lower_runs[-1]["y"], [modeb_y, lower_runs[-1]["y"]])

    # XMW2 in its own well on SWREF, 1.8 um clear of the VDD well
    swref = chain("pmosHV", 8, 2, ["SWREF", "VSW", "SWREF"], ["VSW"] * 2, xmb8["right"] + 3.04, p1)
    strap([swref], -1, diodes=("VSW",))
    tie([swref], {"SWREF": 59.0})
    tap("ntap1", swref["left"], 52.92, swref["right"], 53.92)
    swref_tie = swref["right"] + 0.55
    d.box("Metal1", swref["right"] - 0.3, 53.22, swref_tie + 0.15, 53.62)
    d.vwire("Metal1", swref_tie, 53.22, 59.0, 0.3)
    d.via(swref_tie, 59.0, "Metal1", "Metal2")
    track(spans["SWREF"][0], swref_tie, 59.0)
    d.box("NWell", swref["left"] - 0.62, 52.3, swref["right"] + 0.62, swref["top"] + 0.62)

    # VSW: the mirror leg rises to the line that joins XMW2's diode and the pad
    vsw_y = 56.0
    vsw_strip = swref["strips"][1][0]
    d.via(vsw_strip, vsw_y, "Metal1", "Metal2")
    left_pad(vsw_y, "VSW", vsw_strip)
    riser(stub["VSW"][0], singles["VSW"], vsw_y, [singles["VSW"], vsw_y])

    # p row 2: VCP diode XMC0 between the halves of XMC1, the ABP1 replica XMA0, XMA1 and its mode
    # switch, then XMC2 and XMCPR past the VBPT link, where their gates reach MODE and MODEB
    p2 = 64.4
    vcp_group = row("pmosHV", [
        (12, 1, ["CPSLOW", "RCP", "VCP", "RCP", "VCP", "RCP", "VCP", "RCP", "VCP", "RCP", "CPSLOW"],
         ["VCP"] * 10),
        (3.6, 0.5, ["ABPFAST", "VDD"], ["ABP1"]),
        (8, 0.5, ["VDD", "ABP1"], ["ABP1"]),
        (2, 0.45, ["ABP1", "ABPFAST"], ["MODEB"]),
    ], 96.0, p2)
    vcp_group += row("pmosHV", [
        (2, 0.45, ["VCP", "CPSLOW"], ["MODE"]),
        (8, 0.45, ["RCP1", "VDD", "RCP1"], ["MODEB", "MODEB"]),
    ], round(vbpt_link + 0.6, 3), p2)
    runs = strap(vcp_group, -1, diodes=("VCP", "ABP1"))
    modeb_gates = [gate_of(run) for run in runs if run["net"] == "MODEB"]
    mode_run = [run for run in runs if run["net"] == "MODE"][0]
    p2_line = runs[0]["y"]
    for x in modeb_gates:
        d.via(x, p2_line, "Metal1", "Metal2")
    track(trunk_x["MODEB"], modeb_gates[-1], p2_line)
    d.via(trunk_x["MODEB"], p2_line, "Metal2", "Metal3")
    mode_x = gate_of(mode_run)
    drop(mode_x, p2_line, mode_line)
    track(gate_of(upper_runs[0]), mode_x, mode_line)

    p2_tracks = {"RCP": 64.8, "CPSLOW": 65.55, "VCP": 66.3, "RCP1": 67.05, "ABPFAST": 67.05,
                 "ABP1": 67.8, "VABP": 68.55}
    ntap_mid = (77.3, 78.3)
    spans = tie(vcp_group, p2_tracks)
    for c in vcp_group[1:]:
        for x, net in c["strips"]:
            if net == "VDD":
                d.box("Metal1", x - 0.08, c["top"] - 0.1, x + 0.08, ntap_mid[0] + 0.3)
    rcp_x = 123.75
    track(spans["RCP"][1], rcp_x, p2_tracks["RCP"])
    d.via(rcp_x, p2_tracks["RCP"], "Metal2", "Metal3")
    riser(rcp_x, rcp_y, p2_tracks["RCP"], [rcp_y])
    rcp1_x = 128.55
    track(rcp1_x, spans["RCP1"][0], p2_tracks["RCP1"])
    riser(rcp1_x, rcp1_y, p2_tracks["RCP1"], [rcp1_y, p2_tracks["RCP1"]])
    vcp_x = stub["VCP"][0]
    left_pad(p2_tracks["VCP"], "VCP", spans["VCP"][0])
    riser(vcp_x, singles["VCP"], p2_tracks["VCP"], [singles["VCP"], p2_tracks["VCP"]])

    # XMA3 in its own well on ABP1
    well_right = vcp_group[-1]["right"] + 0.62
    replica = chain("pmosHV", 5, 1, ["ABP1", "VABP", "ABP1"], ["VABP"] * 2, well_right + 2.42, 66.0)
    strap([replica], -1, diodes=("VABP",))
    tie([replica], {"ABP1": p2_tracks["ABP1"], "VABP": p2_tracks["VABP"]})
    track(spans["ABP1"][0], replica["strips"][0][0], p2_tracks["ABP1"])
    tap("ntap1", replica["right"] + 0.6, replica["bottom"], replica["right"] + 1.6, replica["top"])
    d.box("Metal1", replica["strips"][2][0], 70.0, replica["right"] + 0.8, 70.4)
    d.box("NWell", replica["left"] - 0.62, replica["bottom"] - 0.62, replica["right"] + 2.22, replica["top"] + 0.62)
    vabp_x = [x for x, net in legs[1]["strips"] if net == "VABP"][0]
    track(vabp_x, replica["strips"][1][0], p2_tracks["VABP"])

    # p row 3: XMS1 on SBPS, then the VCNREF diode with XMD0, the switches XMD7 and XMD6 that
    # make DFAST, and XMD5
    p3 = 79.4
    vbps_group = row("pmosHV", [
        (16, 2, ["SBPS", "VBPS", "SBPS", "VBPS", "SBPS", "VBPS", "SBPS", "VBPS", "SBPS"], ["VBPS"] * 8),
        (2, 1, ["VCNREF", "VDD", "VCN", "VDD"], ["VCNREF"] * 3),
        (2, 0.45, ["VDD", "DFAST", "VCNREF"], ["MODE", "MODEB"]),
    ], 96.0, p3, gap=1.6)
    vbps_group.append(chain("pmosHV", 7, 1, ["VDD", "VCN", "VDD", "VCN", "VDD"], ["DFAST"] * 4,
                            vbps_group[-1]["right"] + 0.6, p3))
    runs = strap(vbps_group, -1, diodes=("VBPS", "VCNREF"))
    p3_tracks = {"SBPS": 79.8, "VBPS": 80.55, "VCN": 80.55, "DFAST": 82.5, "VCNREF": 84.0, "VDD": 85.5}
    spans = tie(vbps_group, p3_tracks)
    d.via(vdd_trunk, p3_tracks["VDD"], "Metal2", "Metal3")
    track(spans["VDD"][1], vdd_trunk, p3_tracks["VDD"])

    # DFAST from XMD5's gates up to the switches' common strip. The switches' own gates reach
    # MODE and MODEB in Metal2 under the strap, over the well tie row.
    dfast_x = gate_of([run for run in runs if run["net"] == "DFAST"][0])
    d.via(dfast_x, runs[0]["y"], "Metal1", "Metal3")
    riser(dfast_x, runs[0]["y"], p3_tracks["DFAST"], [p3_tracks["DFAST"]])
    track(spans["DFAST"][0], dfast_x, p3_tracks["DFAST"])
    for net, y in (("MODE", 78.0), ("MODEB", 77.25)):
        x = gate_of([run for run in runs if run["net"] == net][0])
        d.via(x, runs[0]["y"], "Metal1", "Metal2")
        d.vwire("Metal2", x, y - 0.15, runs[0]["y"], 0.3)
        track(trunk_x[net], x, y)
        d.via(trunk_x[net], y, "Metal2", "Metal3")

    # XRS1 outside the well, SBPS end at the bottom, with room to grow by 15 % upwards
    rs1_x, rs1_length = 135.2, 28.75
    d.pcell("rppd", {"w": "2u", "l": "%gu" % rs1_length, "b": "0"}, rs1_x, p3_tracks["SBPS"] + 0.28)
    rs1_head = rs1_x + 1.0
    d.via(rs1_head, p3_tracks["SBPS"], "Metal1", "Metal2")
    track(spans["SBPS"][1], rs1_head, p3_tracks["SBPS"])
    d.vwire("Metal1", rs1_head, p3_tracks["SBPS"] + rs1_length + 0.4, 116.9, 0.3)
    d.via(rs1_head, 116.7, "Metal1", "Metal3")
    vbps_x = 101.5
    left_pad(p3_tracks["VBPS"], "VBPS", spans["VBPS"][0])
    riser(vbps_x, n2_tracks["VBPS"], p3_tracks["VBPS"], [n2_tracks["VBPS"], p3_tracks["VBPS"]])
    vcn_x = 120.5
    track(spans["VCN"][1], vcn_x, p3_tracks["VCN"])
    riser(vcn_x, n2_tracks["VCN"], p3_tracks["VCN"], [n2_tracks["VCN"], p3_tracks["VCN"]])
    vcnref_x = stub["VCNREF"][0]
    track(clamp_x, vcnref_x, p3_tracks["VCNREF"])
    riser(vcnref_x, singles["VCNREF"], p3_tracks["VCNREF"], [singles["VCNREF"], p3_tracks["VCNREF"]])

    # VABP: up from XMA4 to the replica's track and on to its pad
    vabp_y = 97.0
    riser(vabp_x, n2_tracks["VABP"], vabp_y, [n2_tracks["VABP"], p2_tracks["VABP"], vabp_y])
    left_pad(vabp_y, "VABP", vabp_x)

    vbpa_y = 111.5

    # left column: EN clamps on the pad lines, VDD well ties beside them
    for y, name in ((vsw_y, "VSW"), (vbpt_y, "VBPT"), (p2_tracks["VCP"], "VCP"), (p3_tracks["VBPS"], "VBPS"),
                    (p3_tracks["VCNREF"], "VCNREF"), (vabp_y, "VABP"), (vbpa_y, "VBPA")):
        clamp(y, name)
    left_pad(vbpa_y, "VBPA", clamp_x + 0.15)

    # p inverters
    inverter_p = chain("pmosHV", 2, 0.45, ["ENB", "VDD", "MODEB"], ["EN", "MODE"], 96.5, 101.0)
    runs = strap([inverter_p], -1)
    drop(gate_of(runs[0]), runs[0]["y"], runs[0]["y"] - 0.75)
    track(trunk_x["EN"], gate_of(runs[0]), runs[0]["y"] - 0.75)
    d.via(trunk_x["EN"], runs[0]["y"] - 0.75, "Metal2", "Metal3")
    d.via(gate_of(runs[1]), runs[1]["y"], "Metal1", "Metal2")
    track(trunk_x["MODE"], gate_of(runs[1]), runs[1]["y"])
    d.via(trunk_x["MODE"], runs[1]["y"], "Metal2", "Metal3")
    enb_x, vdd_x, modeb_x = (x for x, _ in inverter_p["strips"])
    for x, y, net in ((enb_x, 102.5, "ENB"), (modeb_x, 101.75, "MODEB")):
        d.via(x, y, "Metal1", "Metal2")
        track(trunk_x[net], x, y)
        d.via(trunk_x[net], y, "Metal2", "Metal3")
    d.box("Metal1", vdd_x - 0.08, inverter_p["top"] - 0.1, vdd_x + 0.08, 116.5)

    # control trunks
    d.vwire("Metal3", trunk_x["EN"], en_y - 0.2, vbpa_y - 1.3, 0.4)
    d.vwire("Metal3", trunk_x["ENB"], enb_y - 0.2, 102.7, 0.4)
    d.vwire("Metal3", trunk_x["MODE"], mode_y - 0.2, 100.7, 0.4)
    d.vwire("Metal3", trunk_x["MODEB"], singles["MODEB"] - 0.2, 101.95, 0.4)

    # VDD well: ties along the bottom, up the left column, across the middle and the top
    lower_right = lower[-1]["right"]
    upper_right = vcp_group[-1]["right"]
    # The column's pieces stop 0.4 um short of the rows, since the contacts of abutting
    # ties collide; Metal1 bridges the gaps.
    tap("ntap1", column_x, 52.92, lower_right, 53.92)
    tap("ntap1", column_x, 54.32, column_x + 1.0, ntap_mid[0] - 0.4)
    tap("ntap1", column_x, ntap_mid[0], upper_right, ntap_mid[1])
    tap("ntap1", column_x, ntap_mid[1] + 0.4, column_x + 1.0, 115.8)
    tap("ntap1", column_x, 116.2, upper_right, 117.2)
    for y1, y2 in ((53.6, 54.7), (ntap_mid[0] - 0.8, ntap_mid[0] + 0.3), (ntap_mid[1] - 0.3, ntap_mid[1] + 0.8),
                   (115.4, 116.5)):
        d.box("Metal1", column_x + 0.08, y1, column_x + 0.92, y2)
    x = column_x + 2.0
    while x < upper_right - 0.5:
        d.via(x, 116.7, "Metal1", "Metal3")
        x += 4.0
    riser(vdd_trunk, 53.42, 116.7, [p1_tracks["VDD"]])
    for y in (53.42, sum(ntap_mid) / 2):
        d.via(vdd_trunk, y, "Metal1", "Metal3")
    track(column_x + 0.5, 99.65, p1_tracks["VDD"])
    d.via(column_x + 0.5, p1_tracks["VDD"], "Metal1", "Metal2")
    d.box("NWell", 91.5, 52.3, lower_right + 0.62, 63.42)
    d.box("NWell", 91.5, 63.42, upper_right + 0.62, 117.82)

    # implants and thick oxide over the p rows
    d.box("pSD", upper[0]["left"] - 0.18, p1 - 0.4, lower_right + 0.18, max(c["top"] for c in lower) + 0.4)
    d.box("pSD", 95.82, p2 - 0.4, upper_right + 0.18, p2 + 12.4)
    d.box("pSD", 95.82, p3 - 0.4, vbps_group[-1]["right"] + 0.18, p3 + 16.4)
    d.box("ThickGateOx", 91.0, 32.5, 154.0, 118.0)

    # rppd column: XRCN1 4 x 51 um from VSS, XRCN0 2 x 19.8 um, XRCP1 2 x 17.4 um, XRCP0 5 x 40.8 um
    # to VDD. Bottom ends carry the taps and the nets to the rows, so every resistor but XRCP0 has
    # an even count.
    column_left, bottom = 155.0, 54.0
    lengths = [51] * 4 + [19.8] * 2 + [17.4] * 2 + [40.8] * 5
    heads = []
    for index, length in enumerate(lengths):
        x = column_left + 1.4 * index
        d.pcell("rppd", {"w": "0.5u", "l": "%gu" % length, "b": "0"}, x, bottom)
        heads.append((x + 0.25, bottom - 0.28, bottom + length + 0.28))
    links = [(0, "top"), (1, "bottom"), (2, "top"), (3, "bottom"), (4, "top"), (6, "top"), (7, "bottom"),
             (8, "top"), (9, "bottom"), (10, "top"), (11, "bottom")]
    for index, end in links:
        y = heads[index][1] if end == "bottom" else heads[index][2]
        d.hwire("Metal1", heads[index][0] - 0.23, heads[index + 1][0] + 0.23, y, 0.3)
    head_y = heads[0][1]
    d.vwire("Metal1", heads[0][0], 51.0, head_y, 0.3)
    d.hwire("Metal1", 153.0, heads[0][0] + 0.15, 51.0, 0.4)
    ends = {"RCN1": (heads[3][0] + heads[4][0]) / 2, "RCN": heads[5][0], "RCP": heads[6][0],
            "RCP1": (heads[7][0] + heads[8][0]) / 2}
    for net, y in (("RCN1", n2_tracks["RCN1"]), ("RCN", rcn_y), ("RCP", rcp_y), ("RCP1", rcp1_y)):
        x = round(ends[net], 3)
        d.via(x, head_y, "Metal1", "Metal3")
        riser(x, y, head_y, [y])
    track(rcn1_start, ends["RCN1"], n2_tracks["RCN1"])
    track(rcn_x, ends["RCN"], rcn_y)
    track(rcp_x, ends["RCP"], rcp_y)
    track(rcp1_x, ends["RCP1"], rcp1_y)
    vdd_head = heads[-1]
    d.vwire("Metal1", vdd_head[0], vdd_head[2], 116.9, 0.3)
    d.via(vdd_head[0], 116.7, "Metal1", "Metal3")
    d.box("Metal3", right_x, 115.7, vdd_head[0] + 0.6, 117.7)

    return cell


# top level: the five blocks in the core's frame, joined in Metal4 and Metal5

CORE_WIDTH = 175.0
SIGNAL = 0.3
RAIL = 1.0

# Channel lanes in Metal5, west to east. Each carries one net across the channel between the
# bias block and the left column; NP and PP share the westernmost lane at different heights,
# which also lets their Metal5 runs from the left column reach it without crossing a lane.
# VCP sits west of MODE because their Metal4 legs meet at the output's top pads.
LANES = ["NP", "VCP", "VBPS", "VABP", "GP", "VBPA", "VSW", "VBPT", "VCN", "VABN", "GN", "EN", "ENB", "MODE", "MODEB"]
LANE_WEST = 71.0
LANE_PITCH = 0.8

# Legs from a lane to a block pad in Metal4: (net, block, pad index west to east or low to high)
LEGS = {
    "VBPT": [("bias", 0), ("input", 0)],
    "VSW": [("bias", 0), ("input", 0)],
    "VBPA": [("bias", 0), ("input", 0)],
    "VBPS": [("bias", 0), ("summing", 0)],
    "VCP": [("bias", 0), ("summing", 0)],
    "VCN": [("bias", 0), ("summing", 0)],
    "VABP": [("bias", 0), ("summing", 0), ("output", 0)],
    "VABN": [("bias", 0), ("output", 0)],
    "EN": [("bias", 0), ("comp", 0), ("output", 0)],
    "ENB": [("bias", 0), ("input", 0), ("summing", 0), ("comp", 0), ("output", 0)],
    "MODE": [("bias", 0), ("summing", 0), ("comp", 0), ("output", 0), ("output", 1)],
    "MODEB": [("bias", 0), ("comp", 0), ("output", 0), ("output", 1)],
    "GP": [("summing", 0), ("comp", 0), ("output", 0)],
    "GN": [("summing", 0), ("comp", 0), ("output", 0)],
}

# The VBPS pad faces the comp's EN pad across the channel, so its leg leaves the pad 1.45 um higher.
JOGS = {("VBPS", "bias"): 1.45}

# nets that the benches probe, labelled in the top cell
PROBED = ["VBPT", "VSW", "VBPS", "VBPA", "VCP", "VCN", "VABP", "VABN"]


def pads_of(cell, layout):
    """Port pads of a block cell from its Metal3 labels: name -> list of (x, y), sorted."""
    pads = {}
    index = layout.layer(LAYERS["Metal3"][0], 25)
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            position = (round(text.x * layout.dbu, 3), round(text.y * layout.dbu, 3))
            pads.setdefault(shape.text_string, []).append(position)
        shapes.next()
    return {name: sorted(places, key=lambda p: (p[1], p[0])) for name, places in pads.items()}


def draw_top(layout):
    top = layout.create_cell("meerkat_opamp")
    draw = Drawer(layout, top)
    blocks = {
        "input": draw_input(layout),
        "summing": draw_summing(layout),
        "comp": draw_comp(layout),
        "output": draw_output(layout),
        "bias": draw_bias(layout),
    }
    pads = {}
    for name, cell in blocks.items():
        draw.instance(cell, 0, 0)
        pads[name] = pads_of(cell, layout)

    def pad(block, net, which=0):
        places = pads[block][net]
        if block == "bias" and net in ("EN", "MODE"):
            places = sorted(places)
        return places[which]

    # channel lanes: Metal4 legs from each pad to the lane, Metal5 along the lane
    for position, net in enumerate(LANES):
        if net == "NP":
            continue
        lane = LANE_WEST + position * LANE_PITCH
        heights = []
        for block, which in LEGS[net]:
            x, y = pad(block, net, which)
            draw.via(x, y, "Metal3", "Metal4")
            leg = y + JOGS.get((net, block), 0.0)
            if leg != y:
                draw.vwire("Metal4", x, y, leg, SIGNAL)
            draw.hwire("Metal4", min(x, lane), max(x, lane), leg, SIGNAL)
            draw.via(lane, leg, "Metal4", "Metal5")
            heights.append(leg)
            if net in PROBED and block == "bias":
                draw.label("Metal4", (x + lane) / 2, leg, net)
        draw.vwire("Metal5", lane, min(heights), max(heights), SIGNAL)

    # folding nodes: NM and PM between the input block and the summing bands, NP and PP on to
    # the compensation capacitors over the westernmost lane
    lane = LANE_WEST

    def fold(net, input_pad, summing_pad, level, upper):
        (xi, yi), (xs, ys) = input_pad, summing_pad
        draw.via(xi, yi, "Metal3", "Metal4")
        draw.vwire("Metal4", xi, yi, level, SIGNAL)
        draw.via(xs, ys, "Metal3", "Metal4")
        draw.vwire("Metal4", xs, ys, level, SIGNAL)
        if upper:
            draw.via(xi, level, "Metal4", "Metal5")
            draw.via(xs, level, "Metal4", "Metal5")
            draw.hwire("Metal5", min(xi, xs), max(xi, xs), level, SIGNAL)
        else:
            draw.hwire("Metal4", min(xi, xs), max(xi, xs), level, SIGNAL)

    fold("NM", pad("input", "NM"), pad("summing", "NM"), 110.0, True)
    fold("PM", pad("input", "PM"), pad("summing", "PM"), 40.0, True)
    fold("NP", pad("input", "NP"), pad("summing", "NP"), 109.2, False)
    fold("PP", pad("input", "PP"), pad("summing", "PP"), 40.8, False)
    for net, comp_net, level in (("NP", "CCP", 109.2), ("PP", "CCN", 40.8)):
        x = pad("input", net)[0]
        cx, cy = pad("comp", comp_net)
        draw.via(x, level, "Metal4", "Metal5")
        draw.hwire("Metal5", x, lane, level, SIGNAL)
        draw.vwire("Metal5", lane, min(level, cy), max(level, cy), SIGNAL)
        draw.via(lane, cy, "Metal4", "Metal5")
        draw.hwire("Metal4", lane, cx, cy, SIGNAL)

    # supplies: Metal3 rails stretched to Metal4 trunks at the left edge, in the channel and
    # under the capacitors
    left = 1.0
    for net, rails, trunk in (
        ("VSS", [pad("summing", "VSS"), pad("input", "VSS")], (3.0, 44.5)),
        ("VDD", [pad("input", "VDD"), pad("summing", "VDD")], (104.0, 147.0)),
    ):
        for x, y in rails:
            draw.hwire("Metal3", left - 0.5, x, y, 2.0)
            draw.via(left, y, "Metal3", "Metal4")
        draw.vwire("Metal4", left, trunk[0], trunk[1], RAIL)

    channel = 72.0
    for net, rail_y, comp_y in (("VSS", 44.5, 62.0), ("VDD", 104.0, 89.0)):
        draw.hwire("Metal3", 69.0, channel + 0.5, rail_y, 2.0)
        draw.via(channel, rail_y, "Metal3", "Metal4")
        draw.via(channel, comp_y, "Metal3", "Metal4")
        draw.vwire("Metal4", channel, min(rail_y, comp_y), max(rail_y, comp_y), RAIL)

    for net, y in (("VSS", 3.0), ("VDD", 147.0)):
        draw.hwire("Metal3", 69.0, 86.0, y, 2.0)
        draw.label("Metal3", 77.0, y, net)
    column = 160.0
    for net, bias_y, band_y in (("VSS", 31.3, 3.0), ("VDD", 116.7, 147.0)):
        draw.via(column, bias_y, "Metal3", "Metal4")
        draw.via(column, band_y, "Metal3", "Metal4")
        draw.vwire("Metal4", column, min(bias_y, band_y), max(bias_y, band_y), RAIL)

    # well of the output stage's XM15 up to the bias block's lowest VDD tie row
    x, y = pad("output", "VDD")
    tie_y = 53.42
    draw.via(x, y, "Metal3", "Metal4")
    draw.via(x, tie_y, "Metal1", "Metal4")
    draw.vwire("Metal4", x, y, tie_y, SIGNAL)

    # pins
    for net in ("INP", "INN"):
        x, y = pad("input", net)
        draw.hwire("Metal3", 0.0, x, y, 0.6)
        draw.label("Metal3", 0.3, y, net)
    for net in ("EN", "MODE", "IBIAS"):
        x, y = max(pads["bias"][net])
        draw.hwire("Metal3", x, CORE_WIDTH, y, 0.6)
        draw.label("Metal3", CORE_WIDTH - 0.3, y, net)

    # OUT: the output stage's Metal4 riser onto the capacitors' Metal5 bottom plates
    out_x = pad("output", "OUT")[0]
    for dx in (-0.6, 0.0, 0.6):
        for dy in (-0.6, 0.0, 0.6):
            draw.via(out_x + dx, 75.0 + dy, "Metal4", "Metal5")
    draw.box("Metal4", out_x - 1.0, 70.0, out_x + 1.0, 80.0)
    draw.label("Metal4", out_x, 72.0, "OUT")

    # VBNS stays inside the bias block; a stub in the top cell carries its label for probing
    x, y = pad("bias", "VBNS")
    draw.via(x, y, "Metal3", "Metal4")
    draw.label("Metal4", x, y, "VBNS")
    return top


def main():
    output = globals().get("output") or os.environ.get("MEERKAT_GDS", "build/gds/meerkat_opamp.gds")
    layout = new_layout()
    draw_top(layout)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


if __name__ == "__main__":
    main()
