# pa_core layout
import json
import os
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import loop_inductance as loop  # noqa: E402

OUT = os.environ.get("LAYOUT_OUT", os.path.join(ROOT, "build", "layout"))
GRID = 0.005

# Layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "Substrate": (40, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut below each metal: name, size, space in large arrays, enclosure below and above
CUTS = {
    "Metal2": ("Via1", 0.19, 0.29, 0.06, 0.06),
    "Metal3": ("Via2", 0.19, 0.29, 0.06, 0.06),
    "Metal4": ("Via3", 0.19, 0.29, 0.06, 0.06),
    "Metal5": ("Via4", 0.19, 0.29, 0.06, 0.06),
    "TopMetal1": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal2": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}

# Metal stack of the kit's typical ITF, bottom and top in um above the substrate
STACK_Z = {
    "GatPoly": (0.40, 0.56), "Metal1": (1.08, 1.50), "Metal2": (2.00, 2.49),
    "Metal3": (3.03, 3.52), "Metal4": (4.06, 4.55), "Metal5": (5.09, 5.58),
    "TopMetal1": (6.43, 8.43), "TopMetal2": (11.23, 14.23),
}


def snap(value):
    return round(value / GRID) * GRID


def z_mid(layer):
    low, high = STACK_Z[layer]
    return (low + high) / 2


def z_thick(layer):
    low, high = STACK_Z[layer]
    return high - low


class Canvas:
    """Drawing helpers for one cell of the layout."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose if purpose else datatype)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(layer)).insert(kdb.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def cut_array(self, cut, size, space, x1, y1, x2, y2):
        """Fill a box with a centred array of square cuts."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
            raise ValueError(f"{self.name}: no room for {cut} in {x1, y1, x2, y2}")
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2, cuts=True):
        """Draw every metal from bottom to top over a box, with full cut arrays.

        The cuts keep 0.15 um from the box's edges, so that stacks can abut.
        """
        low = METALS.index(bottom)
        high = METALS.index(top)
        for metal in METALS[low:high + 1]:
            self.box(metal, x1, y1, x2, y2)
        if not cuts:
            return
        for metal in METALS[low + 1:high + 1]:
            cut, size, space, below, above = CUTS[metal]
            margin = max(below, above, 0.15)
            self.cut_array(cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def pin(self, layer, net, x1, y1, x2, y2):
        """Label a port: a pin box and its text, on metal that is drawn under it."""
        number, _ = LAYERS[layer]
        pin_layer = self.layout.layer(number, 2)
        box = kdb.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(pin_layer).insert(box)
        text = kdb.DText(net, kdb.DTrans(box.center().x, box.center().y))
        text.size = 0.5
        self.cell.shapes(pin_layer).insert(text)

    def place(self, child, x=0.0, y=0.0, rotation=0, mirror=False):
        trans = kdb.DTrans(rotation, mirror, snap(x), snap(y))
        return self.cell.insert(kdb.DCellInstArray(child.cell_index(), trans))

    def device(self, pcell, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """Place one kit PCell variant and return the placed instance."""
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        return self.place(variant, x, y, rotation, mirror)

    def shapes_of(self, instance, layer, purpose=None):
        """Boxes of a placed instance on one layer, in this cell's coordinates."""
        number, datatype = LAYERS[layer]
        index = self.layout.find_layer(number, datatype if purpose is None else purpose)
        if index is None:
            return []
        boxes = []
        iterator = self.layout.begin_shapes(instance.cell, index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon():
                box = shape.dbbox().transformed(iterator.dtrans()).transformed(instance.dcplx_trans)
                boxes.append((box.left, box.bottom, box.right, box.top))
            iterator.next()
        return sorted(boxes)


def write_cell(layout, cell, path):
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    options.write_context_info = False
    layout.write(path, options)
    print(f"wrote {os.path.relpath(path, ROOT)}")


# Damper: cap_cmim units from the centre tap to a middle node, rppd to VSS
#
# The centre tap enters on TopMetal1 at the bottom edge (y = 0), above a VSS
# strap that stacks Metal1 to Metal5. The rppd lies across the entry, its
# width along x, between that strap and the capacitors, so the current goes
# up into the top plates, comes back on the Metal5 bottom plates to the
# resistor and returns through the strap under the entry. The loop then
# encloses only the few um between the metal levels.

def draw_damper(layout, name, tap, unit_um, columns, rows, res_width, res_length):
    canvas = Canvas(layout, name)
    cap_pitch = unit_um + 1.2
    array_width = columns * cap_pitch - 1.2
    # Keep the feed under 30 um, the widest TopMetal1 that needs no slits
    feed = min(res_width + 4.0, 28.0)
    half = max(array_width / 2, feed / 2 + 2.0)
    centre = snap(half + 0.6)

    # Stack the VSS strap and tie under the entry
    strap_bottom, strap_top = 0.0, 3.0
    strap_half = max(res_width / 2 + 1.0, feed / 2)
    canvas.stack("Metal1", "Metal5", centre - strap_half, strap_bottom, centre + strap_half, strap_top)
    canvas.device("ptap1", {"w": f"{2 * strap_half - 1.0:.3f}u", "l": "1.0u"},
                        centre - strap_half + 0.5, 1.0)

    # Lay the rppd across the entry
    res_y = 4.0
    canvas.device("rppd", {"w": f"{res_width}u", "l": f"{res_length}u", "b": "0"},
                  centre - res_width / 2, res_y)
    res_top = res_y + res_length
    canvas.box("Metal1", centre - res_width / 2 + 0.02, strap_top - 0.5,
               centre + res_width / 2 - 0.02, res_y - 0.13)

    # Lift the middle node to the bottom plates
    head_bottom = res_top + 0.13
    head_top = head_bottom + 2.4
    canvas.stack("Metal1", "Metal5", centre - res_width / 2 + 0.02, head_bottom,
                 centre + res_width / 2 - 0.02, head_top)
    array_y = head_top + 1.4
    canvas.box("Metal5", centre - res_width / 2 + 0.02, head_bottom,
               centre + res_width / 2 - 0.02, array_y - 0.6)

    # Place the cap_cmim units and bridge their top plates
    left = centre - array_width / 2
    for column in range(columns):
        for row in range(rows):
            canvas.device("cmim", {"w": f"{unit_um}u", "l": f"{unit_um}u"},
                          left + column * cap_pitch, array_y + row * cap_pitch)
    inset = 0.47
    for column in range(columns - 1):
        x = left + (column + 1) * cap_pitch - 1.2
        for row in range(rows):
            y = array_y + row * cap_pitch
            canvas.box("TopMetal1", x - inset - 1.0, y + unit_um / 2 - 10.0,
                       x + 1.2 + inset + 1.0, y + unit_um / 2 + 10.0)
    for row in range(rows - 1):
        y = array_y + (row + 1) * cap_pitch - 1.2
        for column in range(columns):
            x = left + column * cap_pitch
            canvas.box("TopMetal1", x + unit_um / 2 - 10.0, y - inset - 1.0,
                       x + unit_um / 2 + 10.0, y + 1.2 + inset + 1.0)

    # Feed the centre tap into the top plates
    canvas.box("TopMetal1", centre - feed / 2, 0.0, centre + feed / 2, array_y + inset + 2.0)

    # Label the entry
    canvas.centre = centre
    canvas.feed = feed
    canvas.strap_half = strap_half
    canvas.pin("TopMetal1", tap, centre - feed / 2, 0.0, centre + feed / 2, 2.0)
    canvas.pin("Metal5", "VSS", centre - strap_half, 0.0, centre + strap_half, 2.0)

    # Trace the loop on the drawn coordinates
    array_depth = rows * cap_pitch - 1.2
    plate_reach = array_y + array_depth / 3
    via_y = (head_bottom + head_top) / 2
    strap_y = (strap_bottom + strap_top) / 2
    entry_y = 1.0
    top_z = z_mid("TopMetal1")
    bottom_z = z_mid("Metal5")
    m1_z = z_mid("Metal1")
    poly_z = z_mid("GatPoly")
    res_size = (res_width, 0, z_thick("GatPoly"))
    bars = [
        loop.Bar("centre-tap feed, TopMetal1", (centre, entry_y, top_z), (centre, plate_reach, top_z),
                 (feed, 0, z_thick("TopMetal1"))),
        loop.Bar("top to bottom plate", (centre, plate_reach, top_z), (centre, plate_reach, bottom_z),
                 (array_width, array_depth / 3, 0)),
        loop.Bar("bottom plates, Metal5", (centre, plate_reach, bottom_z), (centre, via_y, bottom_z),
                 (min(array_width, res_width), 0, z_thick("Metal5"))),
        loop.Bar("middle-node vias", (centre, via_y, bottom_z), (centre, via_y, m1_z),
                 (res_width, head_top - head_bottom, 0)),
        loop.Bar("resistor head, Metal1", (centre, via_y, m1_z), (centre, res_top, m1_z),
                 (res_width, 0, z_thick("Metal1"))),
        loop.Bar("resistor contacts", (centre, res_top, m1_z), (centre, res_top, poly_z),
                 (res_width, 0.3, 0)),
        loop.Bar("rppd body", (centre, res_top, poly_z), (centre, res_y, poly_z), res_size),
        loop.Bar("resistor tail contacts", (centre, res_y, poly_z), (centre, res_y, m1_z),
                 (res_width, 0.3, 0)),
        loop.Bar("VSS tail, Metal1", (centre, res_y, m1_z), (centre, strap_y, m1_z),
                 (res_width, 0, z_thick("Metal1"))),
        loop.Bar("VSS strap vias", (centre, strap_y, m1_z), (centre, strap_y, bottom_z),
                 (2 * strap_half, strap_top - strap_bottom, 0)),
        loop.Bar("VSS strap, Metal5", (centre, strap_y, bottom_z), (centre, entry_y, bottom_z),
                 (2 * strap_half, 0, z_thick("Metal5"))),
        loop.Bar("entry, VSS to tap", (centre, entry_y, bottom_z), (centre, entry_y, top_z),
                 (feed, 2.0, 0)),
    ]
    return canvas, bars


def draw_decap(layout):
    return draw_damper(layout, "pa_decap", "DCT", 40.0, 2, 2, 30.0, 1.6)


def draw_gct_damper(layout):
    return draw_damper(layout, "pa_gct_damper", "GCT", 45.0, 1, 1, 4.3, 1.6)


# pa_clamp: thin-oxide PD buffer, GCT clamp and fast-charge one-shot
#
# One row of nMOS over the VSS rail and one of pMOS under the VDD rail, each
# device in an x slot of its own, so that the Metal2 risers of the two rows
# never share a column. Every net but the rails has one Metal3 track in the
# channel between the rows. The two rppd lie under the VSS rail and the
# cap_cmim beside the rows.

CLAMP_DEVICES = [
    # name, type, w, l, ng, drain, gate, source
    ("MN1", "n", 0.3, 0.13, 1, "PDB", "PD", "VSS"),
    ("MP1", "p", 0.5, 0.13, 1, "PDB", "PD", "VDD"),
    ("MN2", "n", 0.5, 0.13, 1, "PDI", "PDB", "VSS"),
    ("MP2", "p", 1.0, 0.13, 1, "PDI", "PDB", "VDD"),
    ("MN3", "n", 1.0, 0.13, 1, "EN", "PDI", "VSS"),
    ("MP3", "p", 2.0, 0.13, 1, "EN", "PDI", "VDD"),
    ("MN4", "n", 4.0, 0.13, 2, "GCT", "PDI", "VSS"),
    ("MN12", "n", 0.5, 0.13, 1, "ER", "PDI", "VSS"),
    ("MP12", "p", 1.0, 0.13, 1, "ER", "PDI", "VDD"),
    ("MN5", "n", 0.5, 0.13, 1, "X", "PDI", "VSS"),
    ("MP6", "p", 1.0, 0.13, 1, "A", "X", "VDD"),
    ("MP7", "p", 1.0, 0.13, 1, "Y", "X", "A"),
    ("MN7", "n", 0.5, 0.13, 1, "Y", "X", "B"),
    ("MN6", "n", 0.5, 0.13, 1, "B", "X", "VSS"),
    ("MN8", "n", 0.3, 0.13, 1, "B", "Y", "VDD"),
    ("MP8", "p", 0.3, 0.13, 1, "A", "Y", "VSS"),
    ("MN9", "n", 0.5, 0.13, 1, "Z", "Y", "VSS"),
    ("MP9", "p", 1.0, 0.13, 1, "Z", "Y", "VDD"),
    ("MP10", "p", 4.0, 0.13, 1, "S", "Z", "VDD"),
    ("MP11", "p", 4.0, 0.13, 1, "FC", "PDI", "S"),
    ("MN10", "n", 1.0, 1.0, 1, "FC", "Z", "FS"),
    ("MN11", "n", 0.5, 0.13, 1, "FC", "PDI", "VSS"),
]
CLAMP_TRACKS = ["VSS", "GCT", "PD", "PDB", "PDI", "EN", "ER", "X", "B", "A", "Y", "Z",
                "S", "FC", "FS", "VDD"]
CLAMP_PORTS = ["PD", "GCT", "EN", "FC"]

RISER = 0.2        # Metal2 riser width
TRACK = 0.3        # Metal3 track width
TRACK_PITCH = 0.6
COLUMN = 0.51      # contact column pitch of a 0.13 um device
SLOT_GAP = 0.6


def via_pad(canvas, x, y):
    """Land a Via1 on Metal1 at (x, y)."""
    canvas.box("Metal1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)
    canvas.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def riser(canvas, x, y_from, y_to):
    """Metal2 from a Via1 at y_from to a Via2 on the Metal3 track at y_to."""
    low, high = sorted((y_from, y_to))
    high = max(high, low + 0.6)
    canvas.box("Metal2", x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
    canvas.box("Via2", x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)


def draw_mos(canvas, device, x_gate, rows, tracks, taps):
    """Place one MOS with its gate head one column left of its first strip."""
    name, kind, width, length, fingers, drain, gate, source = device
    pcell = "nmos" if kind == "n" else "pmos"
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
    variant = canvas.layout.create_cell(pcell, "SG13_dev", params)
    finger = width / fingers
    metal = kdb.Region(variant.begin_shapes_rec(canvas.layer("Metal1"))).merged()
    strips = sorted(box.to_dtype(canvas.layout.dbu) for box in (poly.bbox() for poly in metal.each()))
    poly = kdb.Region(variant.begin_shapes_rec(canvas.layer("GatPoly"))).merged()
    poly_right = max(box.to_dtype(canvas.layout.dbu).right for box in (p.bbox() for p in poly.each()))
    first = strips[0].center().x
    origin_x = x_gate + COLUMN - first
    if kind == "n":
        origin_y = rows["n_bottom"]
        bottom, top = origin_y, origin_y + finger
        head_y = top + 0.25
    else:
        origin_y = rows["p_bottom"]
        bottom, top = origin_y, origin_y + finger
        head_y = bottom - 0.25
    canvas.place(variant, origin_x, origin_y)

    # Contact the gate bar
    canvas.box("GatPoly", x_gate - 0.15, head_y - 0.15, origin_x + poly_right, head_y + 0.15)
    canvas.box("Cont", x_gate - 0.08, head_y - 0.08, x_gate + 0.08, head_y + 0.08)
    canvas.box("Metal1", x_gate - 0.15, head_y - 0.17, x_gate + 0.15, head_y + 0.17)
    canvas.box("Via1", x_gate - 0.095, head_y - 0.095, x_gate + 0.095, head_y + 0.095)
    riser(canvas, x_gate, head_y, tracks[gate])
    taps.setdefault(gate, []).append(x_gate)

    # Tie rail sources in Metal1, riser the rest
    rail = "VSS" if kind == "n" else "VDD"
    middle = (bottom + top) / 2
    for index, strip in enumerate(strips):
        x = origin_x + strip.center().x
        net = source if index % 2 == 0 else drain
        if net == rail:
            if kind == "n":
                canvas.box("Metal1", x - 0.08, rows["vss_top"] - 0.2, x + 0.08, bottom + 0.1)
            else:
                canvas.box("Metal1", x - 0.08, top - 0.1, x + 0.08, rows["vdd_bottom"] + 0.2)
        else:
            via_pad(canvas, x, middle)
            riser(canvas, x, middle, tracks[net])
            taps.setdefault(net, []).append(x)
    return origin_x + strips[-1].center().x


def draw_clamp(layout):
    canvas = Canvas(layout, "pa_clamp")
    rows = clamp_rows()
    tracks = {net: clamp_track_y(net) for net in CLAMP_TRACKS}
    vdd_top = rows["vdd_bottom"] + 1.6
    taps = {}

    # Riser the rails at the left edge
    riser(canvas, 0.6, 0.8, tracks["VSS"])
    canvas.box("Via1", 0.6 - 0.095, 0.8 - 0.095, 0.6 + 0.095, 0.8 + 0.095)
    riser(canvas, 1.2, rows["vdd_bottom"] + 0.8, tracks["VDD"])
    canvas.box("Via1", 1.2 - 0.095, rows["vdd_bottom"] + 0.705, 1.2 + 0.095, rows["vdd_bottom"] + 0.895)
    taps["VSS"] = [0.6]
    taps["VDD"] = [1.2]

    # Place the devices, one slot each
    x_gate = 2.0
    for device in CLAMP_DEVICES:
        last = draw_mos(canvas, device, x_gate, rows, tracks, taps)
        x_gate = last + SLOT_GAP + COLUMN - 0.15
    row_end = x_gate

    # Lay the rppd under the VSS rail
    def resistor(length, y, left):
        instance = canvas.device("rppd", {"w": "0.5u", "l": f"{length}u", "b": "0"},
                                 left + 0.43 + length, y, rotation=1)
        heads = canvas.shapes_of(instance, "Metal1")
        return [((box[0] + box[2]) / 2, (box[1] + box[3]) / 2) for box in heads]

    fs_head, vss_head = resistor(30.0, -2.4, row_end + 2.5)
    er_head, x_head = resistor(32.0, -4.9, row_end + 1.0)
    canvas.box("Metal1", vss_head[0] - 0.15, vss_head[1], vss_head[0] + 0.15, 0.2)
    for net, head in (("FS", fs_head), ("ER", er_head), ("X", x_head)):
        canvas.box("Via1", head[0] - 0.095, head[1] - 0.095, head[0] + 0.095, head[1] + 0.095)
        riser(canvas, head[0], head[1], tracks[net])
        taps[net].append(head[0])

    # Place the cap_cmim beside the rows
    cap_x = row_end + 4.0
    cap_y = 2.4
    canvas.device("cmim", {"w": "20u", "l": "20u"}, cap_x, cap_y)
    canvas.stack("Metal1", "Metal5", cap_x, 0.1, cap_x + 20.0, 1.5)
    canvas.box("Metal5", cap_x, 0.1, cap_x + 20.0, cap_y)
    island = cap_x + 21.6
    y = tracks["X"]
    canvas.box("Metal3", island - 0.5, y - TRACK / 2, island + 2.4, y + TRACK / 2)
    canvas.stack("Metal3", "Metal5", island, y - 1.2, island + 2.4, y + 1.2)
    canvas.stack("Metal5", "TopMetal1", island, y - 1.2, island + 2.4, y + 1.2)
    canvas.box("TopMetal1", cap_x + 19.0, y - 1.2, island + 2.4, y + 1.2)
    taps["X"].append(island + 1.2)

    # Draw the rails and ties
    right = max(x_head[0], island + 2.4) + 0.6
    canvas.box("Metal1", 0.0, 0.0, right, rows["vss_top"])
    canvas.device("ptap1", {"w": f"{right - 1.0:.3f}u", "l": "1.0u"}, 0.5, 0.3)
    canvas.box("Metal1", 0.0, rows["vdd_bottom"], row_end, vdd_top)
    canvas.device("ntap1", {"w": f"{row_end - 1.0:.3f}u", "l": "1.0u"}, 0.5, rows["vdd_bottom"] + 0.3)
    canvas.box("NWell", 0.0, rows["p_bottom"] - 0.9, row_end, vdd_top + 0.3)

    # Draw the tracks
    for net, xs in taps.items():
        if net in CLAMP_PORTS:
            xs = xs + [0.0]
        y = tracks[net]
        canvas.box("Metal3", max(0.0, min(xs) - 0.3), y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)

    # Label the ports
    for net in CLAMP_PORTS:
        y = tracks[net]
        canvas.pin("Metal3", net, 0.0, y - TRACK / 2, 0.6, y + TRACK / 2)
    canvas.pin("Metal1", "VSS", 0.0, 0.0, 2.0, rows["vss_top"])
    canvas.pin("Metal1", "VDD", 0.0, rows["vdd_bottom"], 2.0, vdd_top)
    return canvas


# pa_pair: the common-source pair as two mirrored rows
#
# Row U lies above the shared VSS strap and row L is its mirror image. Along
# each row the units alternate between the sides, and the slot that is P in
# row U is N in row L, so the P side's devices, buses and feeds are the mirror
# image of the N side's about the strap. Per row, the drain tracks (Metal3 to
# Metal5) lie next to the gate bars and the TopMetal1 gate tracks outside
# them; the P side takes the inner drain track and the outer gate track in
# row U, and the N side the same in row L.

PAIR_UNITS_PER_SIDE = 40
PAIR_UNIT_W = 30.0
PAIR_UNIT_L = 0.45
PAIR_UNIT_NG = 5
PAIR_DUMMIES_PER_END = 1
PAIR_SLOT_PITCH = 5.2
PAIR_TUNING_CAP_UM = 13.0
PAIR_GATE_OFFSET = 0.45          # gate riser, left of the first source column

PAIR_ROW_Y = 2.0                 # active edge nearest the strap
PAIR_STRAP_HALF = 1.2            # VSS strap, Metal1 to Metal5
PAIR_DRAIN_TRACKS = ((9.2, 12.2), (12.8, 15.8))
PAIR_GATE_TRACKS = ((17.6, 20.6), (22.3, 25.3))
PAIR_FEED = (0.9, 5.0)           # TopMetal1 feeds over row U (mirrored for row L)
PAIR_VERTICAL = 4.0              # TopMetal2 centre verticals


def pair_slots():
    """Side of every slot of row U: 'P', 'N' or 'dummy'; row L takes the other side."""
    per_row = PAIR_UNITS_PER_SIDE
    slots = ["dummy"] * PAIR_DUMMIES_PER_END
    slots += ["P" if index % 2 == 0 else "N" for index in range(per_row)]
    slots += ["dummy"] * PAIR_DUMMIES_PER_END
    return slots


def draw_pair(layout):
    canvas = Canvas(layout, "pa_pair")
    finger = PAIR_UNIT_W / PAIR_UNIT_NG
    variant = layout.create_cell("nmosHV", "SG13_dev", {
        "w": f"{PAIR_UNIT_W}u", "l": f"{PAIR_UNIT_L}u", "ng": str(PAIR_UNIT_NG)})
    metal = kdb.Region(variant.begin_shapes_rec(canvas.layer("Metal1"))).merged()
    columns = sorted(box.to_dtype(layout.dbu).center().x for box in (p.bbox() for p in metal.each()))
    poly = kdb.Region(variant.begin_shapes_rec(canvas.layer("GatPoly"))).merged()
    poly_boxes = sorted(box.to_dtype(layout.dbu) for box in (p.bbox() for p in poly.each()))
    sources = columns[0::2]
    drains = columns[1::2]
    poly_left = min(poly_boxes[0].left, sources[0] - 0.15)
    poly_right = max(poly_boxes[-1].right, sources[-1] + 0.15)
    slots = pair_slots()
    length = len(slots) * PAIR_SLOT_PITCH
    centre = length / 2
    top = PAIR_ROW_Y + finger
    bar = (top + 0.10, top + 0.70)
    head = (bar[0] + bar[1]) / 2

    def rect(layer, x1, y1, x2, y2, sign):
        canvas.box(layer, x1, sign * y1, x2, sign * y2)

    def vias(cut, x1, y1, x2, y2, sign):
        low, high = sorted((sign * y1, sign * y2))
        size, space = (0.42, 0.42) if cut == "TopVia1" else (0.9, 1.06) if cut == "TopVia2" else (0.19, 0.29)
        canvas.cut_array(cut, size, space, x1, low, x2, high)

    # Draw both rows
    for sign, flip in ((1, False), (-1, True)):
        for index, side in enumerate(slots):
            if side != "dummy" and sign < 0:
                side = "N" if side == "P" else "P"
            x0 = index * PAIR_SLOT_PITCH + (PAIR_SLOT_PITCH - 4.45) / 2
            canvas.place(variant, x0, sign * PAIR_ROW_Y, mirror=flip)
            rect("GatPoly", x0 + poly_left, bar[0], x0 + poly_right, bar[1], sign)
            for x in sources:
                rect("Cont", x0 + x - 0.08, head - 0.08, x0 + x + 0.08, head + 0.08, sign)
                rect("Metal1", x0 + x - 0.15, head - 0.15, x0 + x + 0.15, head + 0.15, sign)
                rect("Metal1", x0 + x - 0.08, PAIR_STRAP_HALF, x0 + x + 0.08, PAIR_ROW_Y + 0.1, sign)
            if side == "dummy":
                # Tie the dummy to the strap
                for x in sources:
                    rect("Metal1", x0 + x - 0.08, top - 0.1, x0 + x + 0.08, head, sign)
                for x in drains:
                    rect("Metal1", x0 + x - 0.08, PAIR_STRAP_HALF, x0 + x + 0.08, PAIR_ROW_Y + 0.1, sign)
                continue

            # Riser the drains to their track
            inner = (side == "P") == (sign > 0)
            drain_track = PAIR_DRAIN_TRACKS[0 if inner else 1]
            gate_track = PAIR_GATE_TRACKS[1 if inner else 0]
            # The drain vias sit at the far end of each strip, and the gate
            # leaves on one riser beside the device, so that no drain metal
            # runs along its own gate.
            for x in drains:
                x = x0 + x
                rect("Metal1", x - 0.145, top - 0.4, x + 0.145, top, sign)
                rect("Via1", x - 0.095, top - 0.295, x + 0.095, top - 0.105, sign)
                rect("Metal2", x - 0.15, top - 0.35, x + 0.15, drain_track[1] - 0.05, sign)
                vias("Via2", x - 0.15, drain_track[0] + 0.1, x + 0.15, drain_track[1] - 0.1, sign)

            # Strap the gate and riser it
            riser_x = x0 + sources[0] - PAIR_GATE_OFFSET
            rect("Metal1", riser_x - 0.15, head - 0.15, x0 + sources[-1] + 0.15, head + 0.15, sign)
            rect("Via1", riser_x - 0.095, head - 0.095, riser_x + 0.095, head + 0.095, sign)
            rect("Metal2", riser_x - 0.15, head - 0.15, riser_x + 0.15, gate_track[1] - 0.2, sign)
            rect("Via2", riser_x - 0.095, gate_track[1] - 0.5, riser_x + 0.095, gate_track[1] - 0.31, sign)
            left = riser_x - 0.4
            right = x0 + sources[-1] + 0.4
            pad = (gate_track[0] + 0.2, gate_track[1] - 0.2)
            for metal in ("Metal3", "Metal4", "Metal5"):
                rect(metal, left, pad[0], right, pad[1], sign)
            vias("Via3", left + 0.06, pad[0] + 0.06, right - 0.06, pad[1] - 0.06, sign)
            vias("Via4", left + 0.06, pad[0] + 0.06, right - 0.06, pad[1] - 0.06, sign)
            vias("TopVia1", left + 0.1, pad[0] + 0.42, right - 0.1, pad[1] - 0.42, sign)

        # Draw the drain and gate tracks
        start = PAIR_DUMMIES_PER_END * PAIR_SLOT_PITCH
        end = length - start
        for track in PAIR_DRAIN_TRACKS:
            for metal in ("Metal3", "Metal4", "Metal5"):
                rect(metal, start, track[0], end, track[1], sign)
            vias("Via3", start + 0.1, track[0] + 0.1, end - 0.1, track[1] - 0.1, sign)
            vias("Via4", start + 0.1, track[0] + 0.1, end - 0.1, track[1] - 0.1, sign)
        for track in PAIR_GATE_TRACKS:
            rect("TopMetal1", start - 1.0, track[0], end + 1.0, track[1], sign)

    # Stack the shared VSS strap
    canvas.stack("Metal1", "Metal5", 0.0, -PAIR_STRAP_HALF, length, PAIR_STRAP_HALF)
    canvas.device("ptap1", {"w": f"{length - 1.0:.3f}u", "l": "1.0u"}, 0.5, -0.5)
    canvas.box("ThickGateOx", -0.5, -(bar[1] + 0.5), length + 0.5, bar[1] + 0.5)

    # Join each net's tracks and feed at the centre
    def vertical(x, upper, lower, feed_sign, drain):
        x1, x2 = x - PAIR_VERTICAL / 2, x + PAIR_VERTICAL / 2
        canvas.box("TopMetal2", x1, -lower[1], x2, upper[1])
        for y1, y2 in ((upper[0], upper[1]), (-lower[1], -lower[0]), (feed_sign * PAIR_FEED[0], feed_sign * PAIR_FEED[1])):
            y1, y2 = sorted((y1, y2))
            if drain and (y1, y2) != tuple(sorted((feed_sign * PAIR_FEED[0], feed_sign * PAIR_FEED[1]))):
                canvas.box("TopMetal1", x1, y1 + 0.2, x2, y2 - 0.2)
                canvas.cut_array("TopVia1", 0.42, 0.42, x1 + 0.42, y1 + 0.62, x2 - 0.42, y2 - 0.62)
            canvas.cut_array("TopVia2", 0.9, 1.06, x1 + 0.5, y1 + 0.7, x2 - 0.5, y2 - 0.7)

    outer_gate, inner_gate = PAIR_GATE_TRACKS[1], PAIR_GATE_TRACKS[0]
    inner_drain, outer_drain = PAIR_DRAIN_TRACKS
    gp_x, gn_x = centre - 12.0, centre - 4.0
    dp_x, dn_x = centre + 4.0, centre + 12.0
    vertical(gp_x, outer_gate, inner_gate, 1, False)
    vertical(gn_x, inner_gate, outer_gate, -1, False)
    vertical(dp_x, inner_drain, outer_drain, 1, True)
    vertical(dn_x, outer_drain, inner_drain, -1, True)

    # Feed the gates from the left, the drains to the right
    left_edge = -8.0
    cap_x = length + 4.0
    right_edge = cap_x + PAIR_TUNING_CAP_UM + 6.0
    low, high = PAIR_FEED
    canvas.box("TopMetal1", left_edge, low, gp_x + PAIR_VERTICAL / 2, high)
    canvas.box("TopMetal1", left_edge, -high, gn_x + PAIR_VERTICAL / 2, -low)
    canvas.box("TopMetal1", dp_x - PAIR_VERTICAL / 2, low, right_edge, high)
    canvas.box("TopMetal1", dn_x - PAIR_VERTICAL / 2, -high, right_edge, -low)

    # Place the drain tuning cap
    cap_y = high + 2.0
    canvas.device("cmim", {"w": f"{PAIR_TUNING_CAP_UM}u", "l": f"{PAIR_TUNING_CAP_UM}u"}, cap_x, cap_y)
    canvas.box("TopMetal1", cap_x + 3.0, high - 1.0, cap_x + PAIR_TUNING_CAP_UM - 3.0, cap_y + 3.0)
    canvas.box("Metal5", cap_x + 1.0, -high + 0.5, cap_x + 5.0, cap_y)
    canvas.cut_array("TopVia1", 0.42, 0.42, cap_x + 1.1, -high + 0.9, cap_x + 4.9, -low - 0.4)

    # Label the ports
    canvas.pin("TopMetal1", "GP", left_edge, low, left_edge + 2.0, high)
    canvas.pin("TopMetal1", "GN", left_edge, -high, left_edge + 2.0, -low)
    canvas.pin("TopMetal1", "DP", right_edge - 2.0, low, right_edge, high)
    canvas.pin("TopMetal1", "DN", right_edge - 2.0, -high, right_edge, -low)
    canvas.pin("Metal5", "VSS", 0.0, -PAIR_STRAP_HALF, 2.0, PAIR_STRAP_HALF)
    return canvas


# pa_core: the frame that holds the parts
#
# Inputs enter on the left edge and outputs leave on the right edge, each
# pair of ports mirrored about the pair's VSS strap (y = 0) with its centre
# tap between them: the GCT damper faces the GCT entry and the decoupler the
# DCT entry. A VSS frame of Metal1 to Metal5 joins the pair's strap to the
# dampers' returns at the entries. pa_clamp sits under the left frame, and
# the room to its right is kept for pa_bias.

CORE_FEED = 4.0          # TopMetal1 width of the port feeds
CORE_VSS = 3.0           # width of the VSS frame
BIAS_ROOM_X = 100.0     # left end of the room under the pair kept for pa_bias


def draw_core(layout, pair, damper, decap, clamp):
    canvas = Canvas(layout, "pa_core")

    def extent(child):
        return child.cell.dbbox()

    # Place the GCT damper, entry facing left
    damp_box = extent(damper)
    damp_half = max(damper.centre - damp_box.left, damp_box.right - damper.centre)
    canvas.place(damper.cell, 0.0, damper.centre, rotation=3)
    damp_depth = damp_box.top

    # Place the pair
    pair_box = extent(pair)
    gate_jog = damp_depth + 3.0
    pair_x = gate_jog + CORE_FEED + 4.0 - pair_box.left
    canvas.place(pair.cell, pair_x, 0.0)
    pair_left = pair_x + pair_box.left
    pair_right = pair_x + pair_box.right
    strap_left = pair_x
    strap_right = pair_x + len(pair_slots()) * PAIR_SLOT_PITCH

    # Place the decoupler, entry facing right
    decap_box = extent(decap)
    drain_jog = pair_right
    right_edge = drain_jog + CORE_FEED + 4.0 + decap_box.top
    canvas.place(decap.cell, right_edge, -decap.centre, rotation=1)

    # Route the mirrored feeds
    low, high = PAIR_FEED
    gate_y = damp_half + 3.0
    drain_y = max(decap.centre - decap_box.left, decap_box.right - decap.centre) + 3.0
    for sign, gate, drain in ((1, "GP", "DP"), (-1, "GN", "DN")):
        def rect(layer, x1, y1, x2, y2):
            canvas.box(layer, x1, sign * y1, x2, sign * y2)
        rect("TopMetal1", 0.0, gate_y, gate_jog + CORE_FEED, gate_y + CORE_FEED)
        rect("TopMetal1", gate_jog, low, gate_jog + CORE_FEED, gate_y + CORE_FEED)
        rect("TopMetal1", gate_jog, low, pair_left + 1.0, high)
        rect("TopMetal1", pair_right - 1.0, low, drain_jog + CORE_FEED, high)
        rect("TopMetal1", drain_jog, low, drain_jog + CORE_FEED, drain_y + CORE_FEED)
        rect("TopMetal1", drain_jog, drain_y, right_edge, drain_y + CORE_FEED)
        y1, y2 = sorted((sign * gate_y, sign * (gate_y + CORE_FEED)))
        canvas.pin("TopMetal1", gate, 0.0, y1, 2.0, y2)
        y1, y2 = sorted((sign * drain_y, sign * (drain_y + CORE_FEED)))
        canvas.pin("TopMetal1", drain, right_edge - 2.0, y1, right_edge, y2)

    # Build the VSS frame
    # Pieces abut, and where a piece lies on a part's own strap it adds metal
    # only, so that no two cut arrays overlap.
    left_bar = gate_y + CORE_FEED + 3.0
    right_bar = drain_y + CORE_FEED + 3.0
    clamp_box = extent(clamp)
    clamp_top = -left_bar - CORE_VSS - 4.0
    clamp_y = clamp_top - clamp_box.top
    clamp_x = CORE_VSS + 1.0
    bottom = clamp_y + clamp_box.bottom

    def piece(x1, y1, x2, y2, keep_out=None):
        canvas.stack("Metal1", "Metal5", x1, y1, x2, y2, cuts=False)
        spans = [(y1, y2)] if keep_out is None else [(y1, -keep_out), (keep_out, y2)]
        for low_y, high_y in spans:
            canvas.stack("Metal1", "Metal5", x1, low_y, x2, high_y)

    left_top = left_bar + CORE_VSS
    right_top = right_bar + CORE_VSS
    piece(0.0, bottom, CORE_VSS, left_top, damper.strap_half + 0.5)
    piece(right_edge - CORE_VSS, -right_top, right_edge, right_top, decap.strap_half + 0.5)
    left_post = strap_left - 0.5 - 5.0
    right_post = strap_right
    for sign in (1, -1):
        y1, y2 = sorted((sign * left_bar, sign * left_top))
        piece(CORE_VSS, y1, left_post, y2)
        y1, y2 = sorted((sign * right_bar, sign * right_top))
        piece(right_post + 2.6, y1, right_edge - CORE_VSS, y2)
    piece(left_post, -left_top, left_post + 5.0, left_top)
    canvas.stack("Metal1", "Metal5", left_post + 5.0, -PAIR_STRAP_HALF, strap_left, PAIR_STRAP_HALF, cuts=False)
    piece(right_post, -right_top, right_post + 2.6, right_top)
    canvas.pin("Metal5", "VSS", 0.0, left_bar, CORE_VSS, left_top)

    # Place the clamp
    canvas.place(clamp.cell, clamp_x, clamp_y)
    canvas.box("Metal1", CORE_VSS - 0.5, clamp_y, clamp_x + 0.5, clamp_y + 1.6)

    # Bring GCT to the clamp on TopMetal2
    gct_y = clamp_y + clamp_track_y("GCT")
    canvas.box("TopMetal2", 0.0, gct_y - 1.0, CORE_VSS, 4.0)
    canvas.cut_array("TopVia2", 0.9, 1.06, 0.5, -3.5, 2.5, 3.5)
    stack_x = CORE_VSS + 0.5
    canvas.box("Metal3", stack_x, gct_y - TRACK / 2, clamp_x + 0.3, gct_y + TRACK / 2)
    canvas.box("Via3", stack_x + 0.2, gct_y - 0.095, stack_x + 0.39, gct_y + 0.095)
    canvas.box("Metal4", stack_x, gct_y - 0.25, stack_x + 2.0, gct_y + 0.25)
    canvas.box("Metal5", stack_x, gct_y - 1.0, stack_x + 2.0, gct_y + 1.0)
    canvas.cut_array("Via4", 0.19, 0.29, stack_x + 0.06, gct_y - 0.19, stack_x + 1.94, gct_y + 0.19)
    canvas.box("TopMetal1", 0.0, gct_y - 1.0, stack_x + 2.0, gct_y + 1.0)
    canvas.cut_array("TopVia1", 0.42, 0.42, stack_x + 0.1, gct_y - 0.58, stack_x + 1.58, gct_y + 0.58)
    canvas.cut_array("TopVia2", 0.9, 1.06, 0.5, gct_y - 0.5, 2.5, gct_y + 0.5)

    # Label the ports
    canvas.pin("TopMetal1", "GCT", 0.0, -damper.feed / 2, 2.0, damper.feed / 2)
    canvas.pin("TopMetal1", "DCT", right_edge - 2.0, -decap.feed / 2, right_edge, decap.feed / 2)
    pd_y = clamp_y + clamp_track_y("PD")
    canvas.pin("Metal3", "PD", clamp_x, pd_y - TRACK / 2, clamp_x + 0.6, pd_y + TRACK / 2)
    vdd = clamp_rows()["vdd_bottom"]
    canvas.pin("Metal1", "VDD", clamp_x, clamp_y + vdd, clamp_x + 2.0, clamp_y + vdd + 1.6)

    # Stub IBIAS at the room kept for pa_bias
    ibias_x = BIAS_ROOM_X + 10.0
    canvas.box("Metal3", ibias_x, bottom, ibias_x + 2.0, bottom + 4.0)
    canvas.pin("Metal3", "IBIAS", ibias_x, bottom, ibias_x + 2.0, bottom + 2.0)
    return canvas


def clamp_rows():
    """Row heights of pa_clamp, as draw_clamp sets them."""
    channel = 5.6
    channel_top = channel + TRACK_PITCH * len(CLAMP_TRACKS)
    p_bottom = channel_top + 0.9
    tallest = max(device[2] / device[4] for device in CLAMP_DEVICES if device[1] == "p")
    return {"vss_top": 1.6, "n_bottom": 2.6, "channel": channel, "p_bottom": p_bottom,
            "vdd_bottom": p_bottom + tallest + 0.9}


def clamp_track_y(net):
    return clamp_rows()["channel"] + TRACK_PITCH * (CLAMP_TRACKS.index(net) + 0.5)


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    # Draw the parts and the frame
    decap, decap_loop = draw_decap(layout)
    damper, damper_loop = draw_gct_damper(layout)
    clamp = draw_clamp(layout)
    pair = draw_pair(layout)
    core = draw_core(layout, pair, damper, decap, clamp)
    for canvas in (decap, damper, clamp, pair, core):
        box = canvas.cell.dbbox()
        print(f"{canvas.name:<14} {box.width():7.1f} x {box.height():6.1f} um")

    # Estimate the damper loops, each closed at its entry
    estimates = {
        "pa_decap": loop.report("pa_decap, DCT to VSS", decap_loop),
        "pa_gct_damper": loop.report("GCT damper, GCT to VSS", damper_loop),
    }

    # Write each part, the core and the estimates
    for canvas in (decap, damper, clamp, pair, core):
        write_cell(layout, canvas.cell, os.path.join(OUT, f"{canvas.name}.gds"))
    path = os.path.join(OUT, "loop_inductance.json")
    with open(path, "w") as handle:
        json.dump({name: {"loop_h": value, "bars": len(bars)} for (name, value), bars
                   in zip(estimates.items(), (decap_loop, damper_loop))}, handle, indent=1)
    print(f"wrote {os.path.relpath(path, ROOT)}")


main()
