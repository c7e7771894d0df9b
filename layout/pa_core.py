# pa_core layout
import json
import os
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import current_density as current  # noqa: E402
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
        self.risers = []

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
            return {}
        counts = {}
        for metal in METALS[low + 1:high + 1]:
            cut, size, space, below, above = CUTS[metal]
            margin = max(below, above, 0.15)
            counts[cut] = self.cut_array(cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)
        return counts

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
    ]
    canvas.bars = bars
    canvas.entry = loop.Bar("entry, VSS to tap", (centre, entry_y, bottom_z), (centre, entry_y, top_z),
                            (feed, 2.0, 0))
    return canvas, bars


def draw_decap(layout):
    return draw_damper(layout, "pa_decap", "DCT", 40.0, 2, 2, 30.0, 1.6)


def draw_gct_damper(layout):
    return draw_damper(layout, "pa_gct_damper", "GCT", 45.0, 1, 1, 3.5, 2.0)


def start_logic_cell(canvas, rows, tracks):
    """Rail risers of a two-row logic cell; returns the VDD rail top and the first taps."""

    # Riser the rails at the left edge
    riser(canvas, 0.6, 0.8, tracks["VSS"])
    canvas.box("Via1", 0.6 - 0.095, 0.8 - 0.095, 0.6 + 0.095, 0.8 + 0.095)
    riser(canvas, 1.2, rows["vdd_bottom"] + 0.8, tracks["VDD"])
    canvas.box("Via1", 1.2 - 0.095, rows["vdd_bottom"] + 0.705, 1.2 + 0.095, rows["vdd_bottom"] + 0.895)
    return rows["vdd_bottom"] + 1.6, {"VSS": [0.6], "VDD": [1.2]}


def finish_logic_cell(canvas, rows, taps, tracks, ports, right, row_end, vdd_top):
    """Rails, well ties, channel tracks and port labels of a two-row logic cell."""

    # Draw the rails and ties
    canvas.box("Metal1", 0.0, 0.0, right, rows["vss_top"])
    canvas.device("ptap1", {"w": f"{right - 1.0:.3f}u", "l": "1.0u"}, 0.5, 0.3)
    canvas.box("Metal1", 0.0, rows["vdd_bottom"], row_end, vdd_top)
    canvas.device("ntap1", {"w": f"{row_end - 1.0:.3f}u", "l": "1.0u"}, 0.5, rows["vdd_bottom"] + 0.3)
    canvas.box("NWell", 0.0, rows["p_bottom"] - 0.9, row_end, vdd_top + 0.3)

    # Draw the tracks
    for net, xs in taps.items():
        if net in ports:
            xs = xs + [0.0]
        y = tracks[net]
        canvas.box("Metal3", max(0.0, min(xs) - 0.3), y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)

    # Label the ports
    for net in ports:
        y = tracks[net]
        canvas.pin("Metal3", net, 0.0, y - TRACK / 2, 0.6, y + TRACK / 2)
    canvas.pin("Metal1", "VSS", 0.0, 0.0, 2.0, rows["vss_top"])
    canvas.pin("Metal1", "VDD", 0.0, rows["vdd_bottom"], 2.0, vdd_top)


# pa_clamp: thin-oxide PD buffer, GCT clamp and fast-charge one-shot
#
# One row of nMOS over the VSS rail and one of pMOS under the VDD rail, with
# the channel between them. The GCT clamp sits at the left edge by the GCT
# entry, then the PD buffer and the EN driver by their ports, the one-shot's
# driver and reset, the Schmitt trigger, and the FC driver at the right end
# next to its degeneration resistor. The two rppd lie under the VSS rail past
# the rows and the cap_cmim beside them.

CLAMP_FLOOR = [
    # name, type, w, l, ng, drain, gate, source (or the nets of a stack's strips)
    ("MN4", "n", 4.0, 0.13, 2, "GCT", "PDI", "VSS"),
    ("MN1", "n", 0.3, 0.13, 1, "PDB", "PD", "VSS"),
    ("MP1", "p", 0.5, 0.13, 1, "PDB", "PD", "VDD"),
    ("MN2", "n", 0.5, 0.13, 1, "PDI", "PDB", "VSS"),
    ("MP2", "p", 1.0, 0.13, 1, "PDI", "PDB", "VDD"),
    ("MN3", "n", 1.0, 0.13, 1, "EN", "PDI", "VSS"),
    ("MP3", "p", 2.0, 0.13, 1, "EN", "PDI", "VDD"),
    ("MN12", "n", 0.5, 0.13, 1, "ER", "PDI", "VSS"),
    ("MP12", "p", 1.0, 0.13, 1, "ER", "PDI", "VDD"),
    ("MN5", "n", 0.5, 0.13, 1, "X", "PDI", "VSS"),

    # Schmitt trigger: each stack is one two-finger device, its middle strip the inner node
    ("MN8", "n", 0.3, 0.13, 1, "B", "Y", "VDD"),
    ("MN6+MN7", "n", 1.0, 0.13, 2, None, "X", ("VSS", "B", "Y")),
    ("MP6+MP7", "p", 2.0, 0.13, 2, None, "X", ("VDD", "A", "Y")),
    ("MP8", "p", 0.3, 0.13, 1, "A", "Y", "VSS"),
    ("MN9", "n", 0.5, 0.13, 1, "Z", "Y", "VSS"),
    ("MP9", "p", 1.0, 0.13, 1, "Z", "Y", "VDD"),

    ("MN11", "n", 0.5, 0.13, 1, "FC", "PDI", "VSS"),
    ("MP10", "p", 4.0, 0.13, 1, "S", "Z", "VDD"),
    ("MP11", "p", 4.0, 0.13, 1, "FC", "PDI", "S"),
    ("MN10", "n", 1.0, 1.0, 1, "FC", "Z", "FS"),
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


def riser(canvas, x, y_from, y_to, net=None):
    """Metal2 from a Via1 at y_from to a Via2 on the Metal3 track at y_to.

    Stacked groups share x. A riser that would touch another net's riser
    stops the build, and one that lands on its own net's track beside a
    riser from the other row is bridged to it on Metal2 and shares its Via2.
    """
    low, high = sorted((y_from, y_to))
    high = max(high, low + 0.6)
    via = True
    if net is not None:
        for other_x, other_low, other_high, other, other_to in canvas.risers:
            apart = abs(other_x - x)
            if apart >= RISER + 0.21 or other_low >= high + 0.51 or low >= other_high + 0.51:
                continue
            if other == net and apart > 0.001 and abs(other_to - y_to) < 0.001:
                canvas.box("Metal2", min(x, other_x) - RISER / 2, y_to - 0.25,
                           max(x, other_x) + RISER / 2, y_to + 0.25)
                via = False
            elif other != net or apart > 0.001:
                raise ValueError(f"{canvas.name}: {net} riser at x {x:.2f} meets {other}")
        canvas.risers.append((x, low, high, net, y_to))
    canvas.box("Metal2", x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
    if via:
        canvas.box("Via2", x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)


def draw_mos(canvas, device, x_gate, rows, tracks, taps):
    """Place one MOS with its gate head one column left of its first strip.

    The source field may be a tuple of one net a strip, for a series stack
    drawn as one device. A gate on the row's rail is tied to the first strip
    in Metal1, which is how the dummies are drawn.
    """
    name, kind, width, length, fingers, drain, gate, source = device
    pcell = {"n": "nmos", "p": "pmos", "h": "nmosHV"}[kind]
    kind = "p" if kind == "p" else "n"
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
    canvas.instance = canvas.place(variant, origin_x, origin_y)
    rail = "VSS" if kind == "n" else "VDD"
    if isinstance(source, tuple):
        nets = list(source)
    else:
        nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
    if len(nets) != len(strips):
        raise ValueError(f"{canvas.name}: {name} has {len(strips)} strips, {len(nets)} nets")

    # Contact the gate bar
    canvas.box("GatPoly", x_gate - 0.15, head_y - 0.15, origin_x + poly_right, head_y + 0.15)
    canvas.box("Cont", x_gate - 0.08, head_y - 0.08, x_gate + 0.08, head_y + 0.08)
    canvas.box("Metal1", x_gate - 0.15, head_y - 0.17, x_gate + 0.15, head_y + 0.17)
    if gate == rail:
        # Tie a dummy's gate to its first strip, which is on the rail
        x = origin_x + first
        canvas.box("Metal1", x_gate - 0.15, head_y - 0.17, x + 0.08, head_y + 0.17)
        canvas.box("Metal1", x - 0.08, min(head_y - 0.17, bottom), x + 0.08, max(head_y + 0.17, top))
    else:
        canvas.box("Via1", x_gate - 0.095, head_y - 0.095, x_gate + 0.095, head_y + 0.095)
        riser(canvas, x_gate, head_y, tracks[gate], gate)
        taps.setdefault(gate, []).append(x_gate)

    # Tie rail strips in Metal1, riser the rest
    middle = (bottom + top) / 2
    for strip, net in zip(strips, nets):
        x = origin_x + strip.center().x
        if net == rail:
            if kind == "n":
                canvas.box("Metal1", x - 0.08, rows["vss_top"] - 0.2, x + 0.08, bottom + 0.1)
            else:
                canvas.box("Metal1", x - 0.08, top - 0.1, x + 0.08, rows["vdd_bottom"] + 0.2)
        else:
            via_pad(canvas, x, middle)
            riser(canvas, x, middle, tracks[net], net)
            taps.setdefault(net, []).append(x)
    return origin_x + strips[-1].center().x


def matched(name, kind, finger, length, pattern, members):
    """Devices of a matched group along a row, one unit finger a pattern letter.

    Each run of one letter is a device of shared diffusion, and '-' is a
    dummy finger with every terminal on the row's rail.
    """
    rail = "VDD" if kind == "p" else "VSS"
    members = dict(members, **{"-": (f"{name}_dummy", rail, rail, rail)})
    devices = []
    run = 1
    for index, letter in enumerate(pattern):
        if index + 1 < len(pattern) and pattern[index + 1] == letter:
            run += 1
            continue
        label, drain, gate, source = members[letter]
        devices.append((label, kind, finger * run, length, run, drain, gate, source))
        run = 1
    return devices


def draw_device_row(canvas, floor, rows, tracks, taps, x_gate=2.0):
    """Place a logic cell's devices left to right; returns the row end.

    Each device takes an x slot of its own, except in a stack, where a pMOS
    group lies over an nMOS group, shifted by hand so that their risers
    miss each other. A run of thick-oxide devices keeps 1.2 um more at each
    end than the thin-oxide slots and is covered by one ThickGateOx box, so
    that the devices' own boxes merge.
    """
    thick = []
    kinds = [device[1] for device in floor] + [None]
    for index, device in enumerate(floor):
        if device[0] == "stack":
            _, upper, lower, shift = device
            x_gate = max(draw_device_row(canvas, lower, rows, tracks, taps, x_gate),
                         draw_device_row(canvas, upper, rows, tracks, taps, x_gate + shift))
            continue
        is_thick = device[1] == "h"
        if is_thick and (index == 0 or kinds[index - 1] != "h"):
            x_gate += 1.2
        last = draw_mos(canvas, device, x_gate, rows, tracks, taps)
        if is_thick:
            thick += canvas.shapes_of(canvas.instance, "ThickGateOx")
        x_gate = last + SLOT_GAP + COLUMN - 0.15
        if is_thick and kinds[index + 1] != "h":
            canvas.box("ThickGateOx", min(box[0] for box in thick), min(box[1] for box in thick),
                       max(box[2] for box in thick), max(box[3] for box in thick))
            thick = []
            x_gate += 1.2
    return x_gate


def draw_clamp(layout):
    canvas = Canvas(layout, "pa_clamp")
    rows = clamp_rows()
    tracks = {net: clamp_track_y(net) for net in CLAMP_TRACKS}
    vdd_top, taps = start_logic_cell(canvas, rows, tracks)

    # Place the devices as the floor plan lists them
    row_end = draw_device_row(canvas, CLAMP_FLOOR, rows, tracks, taps)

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

    finish_logic_cell(canvas, rows, taps, tracks, CLAMP_PORTS,
                      max(x_head[0], island + 2.4) + 0.6, row_end, vdd_top)
    return canvas


# pa_bias: thin-oxide logic, replica servo, fast-charge reference and bypass
#
# An nMOS row over the VSS rail and a pMOS row under the VDD rail, with the
# channel between them. From the GCT entry at the left: the resistors under
# the VSS rail, the bypass switch and its dummy next to the two on GB, the
# enable and fast-charge logic, the servo column, the switches and the fast
# column. In each column a PMOS mirror lies over its thick-oxide group, all
# of them matched groups of one unit finger with dummies at their ends. The
# 2 pF cap_cmim is at the right end. The replica XMR is drawn in the pair
# array, and VB and IBIAS come down on Metal4 from the cell's top.

BIAS_LOGIC = [
    # name, type, w, l, ng, drain, gate, source
    ("IE1", "n", 1.0, 0.13, 1, "ENB", "EN", "VSS"),
    ("IE2", "p", 2.0, 0.13, 1, "ENB", "EN", "VDD"),
    ("IF1", "n", 2.0, 0.13, 1, "FCB", "FC", "VSS"),
    ("IF2", "p", 0.3, 1.0, 1, "FCB", "FC", "VDD"),
    ("ID1", "n", 2.0, 0.13, 1, "FCD", "FCB", "VSS"),
    ("ID2", "p", 4.0, 0.13, 1, "FCD", "FCB", "VDD"),
    ("CV", "n", 1.0, 0.13, 1, "VB", "ENB", "VSS"),
    ("SE", "n", 4.0, 0.13, 1, "SE", "EN", "VSS"),
    ("PE", "p", 1.0, 0.13, 1, "SD", "EN", "VDD"),
]

# Servo mirror, XPA to XPB 1 to 4 in 5 um fingers, common centroid
BIAS_SERVO_MIRROR = matched("servo", "p", 5.0, 0.5, "-BBABB-", {
    "A": ("PA", "SD", "SD", "VDD"),
    "B": ("PB", "VB", "SD", "VDD"),
})

BIAS_SERVO_SWITCHES = [
    ("PH", "p", 10.0, 0.5, 1, "SS", "IBIAS", "PH"),
    ("RS", "p", 20.0, 0.13, 4, "RHA", "FCD", "VB"),
    ("MC", "n", 8.0, 0.13, 1, "NS", "FCD", "VSS"),
    ("PU", "p", 2.0, 0.13, 1, "NP", "FCD", "VDD"),
]

# Fast-charge mirror, XP1 to XP2 1 to 10 in 10 um fingers, XP1 split about the middle
BIAS_FAST_MIRROR = matched("fast", "p", 10.0, 0.2, "-" + "F" * 6 + "P" + "F" * 8 + "P" + "F" * 6 + "-", {
    "P": ("P1", "NP", "NP", "VDD"),
    "F": ("P2", "VF", "NP", "VDD"),
})

# Sense and VB load, XMS to XRL 2 to 1 in the replica's 6 um finger, common centroid
BIAS_SENSE = matched("sense", "h", 6.0, 0.45, "-SRSSRS-", {
    "S": ("MS", "SD", "IBIAS", "SS"),
    "R": ("RL", "VB", "VB", "VSS"),
})

# Fast replica XMF and its reference XMM, 10 to 1, XMM at the middle of XMF
BIAS_FAST_REPLICA = matched("replica", "h", 6.0, 0.45, "-" + "F" * 40 + "M" * 8 + "F" * 40 + "-", {
    "M": ("MM", "NP", "VB", "NS"),
    "F": ("MF", "VF", "VF", "VSS"),
})

BIAS_BYPASS = [
    ("BP", "p", 100.0, 0.13, 20, "GB", "FCB", "VF"),
    ("BD", "p", 50.0, 0.13, 10, "GB", "FC", "GB"),
]

BIAS_FLOOR = (BIAS_BYPASS + BIAS_LOGIC
              + [("stack", BIAS_SERVO_MIRROR, BIAS_SENSE, 3.3)]
              + BIAS_SERVO_SWITCHES
              + [("stack", BIAS_FAST_MIRROR, BIAS_FAST_REPLICA, 8.0)])

BIAS_TRACKS = ["VSS", "GCT", "EN", "FC", "ENB", "FCB", "SE", "PH", "IBIAS", "SS", "NS", "FCD", "VB",
               "RHA", "SD", "VF", "NP", "GB", "VDD"]
BIAS_PORTS = ["GCT", "EN", "FC", "IBIAS"]
BIAS_RESISTORS = [
    # kit cell, w, l, first head, second head, row y, left end
    ("rppd", 2.0, 7.2, "GCT", "GB", -2.6, 1.6),
    ("rhigh", 2.0, 1.4, "RHA", "GB", -6.1, 3.0),
    ("rppd", 1.0, 13.0, "SS", "SE", -9.6, 4.3),
    ("rppd", 1.0, 7.4, "VDD", "PH", -12.6, 5.5),
]
BIAS_CAP_UM = 37.0


def flat(floor):
    """Every device of a floor plan, stacks opened."""
    devices = []
    for item in floor:
        devices += flat(item[1]) + flat(item[2]) if item[0] == "stack" else [item]
    return devices


def bias_rows():
    """Row heights of pa_bias, as draw_bias sets them."""
    devices = flat(BIAS_FLOOR)
    n_tallest = max(device[2] / device[4] for device in devices if device[1] != "p")
    p_tallest = max(device[2] / device[4] for device in devices if device[1] == "p")
    channel = 2.6 + n_tallest + 1.0
    p_bottom = channel + TRACK_PITCH * len(BIAS_TRACKS) + 0.9
    return {"vss_top": 1.6, "n_bottom": 2.6, "channel": channel, "p_bottom": p_bottom,
            "vdd_bottom": p_bottom + p_tallest + 0.9}


def bias_track_y(net):
    return bias_rows()["channel"] + TRACK_PITCH * (BIAS_TRACKS.index(net) + 0.5)


def draw_bias(layout, drops):
    """drops: x range of each Metal4 drop from the pair's replica, by net."""
    canvas = Canvas(layout, "pa_bias")
    rows = bias_rows()
    tracks = {net: bias_track_y(net) for net in BIAS_TRACKS}
    vdd_top, taps = start_logic_cell(canvas, rows, tracks)

    # Lay the resistors under the VSS rail at the left end
    heads_x = []
    for pcell, width, length, first, second, y, left in BIAS_RESISTORS:
        instance = canvas.device(pcell, {"w": f"{width}u", "l": f"{length}u", "b": "0"},
                                 left + 0.43 + length, y, rotation=1)
        heads = canvas.shapes_of(instance, "Metal1")
        for net, head in zip((first, second), heads):
            x = (head[0] + head[2]) / 2
            y_head = (head[1] + head[3]) / 2
            canvas.box("Via1", x - 0.095, y_head - 0.095, x + 0.095, y_head + 0.095)
            riser(canvas, x, y_head, tracks[net], net)
            taps.setdefault(net, []).append(x)
            heads_x.append(x)
    heads_x.sort()
    if heads_x[0] < 1.65 or any(b - a < 0.45 for a, b in zip(heads_x, heads_x[1:])):
        raise ValueError(f"pa_bias: resistor risers too close, {heads_x}")

    # Place the bypass, the logic and the matched groups
    row_end = draw_device_row(canvas, BIAS_FLOOR, rows, tracks, taps, max(heads_x) + 0.8)

    # Place the cap_cmim past the rows
    cap_x = row_end + 1.0
    cap_y = 2.4
    cap = BIAS_CAP_UM
    canvas.device("cmim", {"w": f"{cap}u", "l": f"{cap}u"}, cap_x, cap_y)
    canvas.stack("Metal1", "Metal5", cap_x, 0.1, cap_x + cap, 1.5)
    canvas.box("Metal5", cap_x, 0.1, cap_x + cap, cap_y)
    island = cap_x + cap + 1.6
    y = tracks["IBIAS"]
    canvas.box("Metal3", island - 0.5, y - TRACK / 2, island + 2.4, y + TRACK / 2)
    canvas.stack("Metal3", "Metal5", island, y - 1.2, island + 2.4, y + 1.2)
    canvas.stack("Metal5", "TopMetal1", island, y - 1.2, island + 2.4, y + 1.2)
    canvas.box("TopMetal1", cap_x + cap - 1.0, y - 1.2, island + 2.4, y + 1.2)
    taps["IBIAS"].append(island + 1.2)

    # Bring VB and IBIAS down from the replica in the pair
    canvas.drops = drops
    canvas.drop_top = vdd_top + 1.0
    for net, (x1, x2) in drops.items():
        x = (x1 + x2) / 2
        y = tracks[net]
        canvas.box("Metal4", x1, y - 0.2, x2, canvas.drop_top)
        canvas.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        taps[net].append(x)

    finish_logic_cell(canvas, rows, taps, tracks, BIAS_PORTS, island + 3.0, row_end, vdd_top)
    return canvas



# pa_pair: the common-source pair and its neutralisers, three rows a half
#
# The array has two halves, mirror images about the VSS strap at y = 0, and
# the lower half is the upper half with the two sides exchanged: a device
# drawn for side A is a P device above the strap and an N device below it.
# Every row alternates the two sides' active devices along x and holds the
# neutralisers among them, and every x slot is P in one half and N in the
# other, so both sides have the same centroid in x and y.
#
# Each half has three rows of unit devices (w=30u ng=5) with fingers along
# y. Row 1 has its gates toward the centre strap and row 3 toward row 2;
# rows 1 and 2 face each other with their drains, rows 2 and 3 with their
# gates. Per x slot the two rows that face each other have the same drain
# (rows 1 and 2) or the same gate (rows 2 and 3), so one connection serves
# both. Gate tracks are TopMetal1 and drain tracks TopMetal2, each track on
# the row ends that it serves; the gate tracks meet TopMetal1 collectors in
# the room at the middle of the array, where the TopMetal2 gate feeds end,
# and the drain tracks meet TopMetal1 collectors beyond the right end.
#
# The replica XMR of pa_bias is one four-finger diffusion of the pair's
# fingers, centred on the strap in the room, its two middle fingers XMR and
# the outer two dummies, so its centroid is the pair's and each XMR finger
# is an inner finger. VB (Metal2) and IBIAS (Metal3) leave it downwards
# between the two gate collectors.

PAIR_UNIT = {"w": "30u", "l": "0.45u", "ng": "5"}
PAIR_DUMMY = {"w": "12u", "l": "0.45u", "ng": "2"}
PAIR_FINGER = 6.0
PAIR_STRIP_PITCH = 0.83
PAIR_ACTIVE = 4.45
PAIR_PITCH = 5.0
PAIR_COLUMNS = 22
PAIR_ROOM_SLOTS = 2            # middle of the array: the gate collectors and the replica
PAIR_REPLICA = {"w": "24u", "l": "0.45u", "ng": "4"}   # XMR's two fingers between two dummy fingers
PAIR_REPLICA_ACTIVE = 3.62
PAIR_DUMMY_ACTIVE = 1.96
PAIR_UNIT_GAP = 0.55           # active to active between neighbouring devices of a row
PAIR_STRAP = 0.8               # half width of the centre VSS strap
PAIR_HEAD_CLEAR = 0.68         # active edge to the VSS strap on the gate side
PAIR_LINK_INSET = 0.8          # Metal5 gate links of rows 2 and 3, from the slot edges

# Rows of the upper half: name, 1 for gates below the fingers or -1 above,
# and the y of the active edge on the gate side
PAIR_ROWS = (("U1", 1, 1.48), ("U2", -1, 17.0), ("U3", 1, 19.96))
PAIR_G2_STRAP = (17.68, 19.28)
PAIR_OUTER_BAR = (28.6, 28.6, 40.0)     # Metal1 from, Metal2 and Metal3 from, top
PAIR_STRAP_UPPER = (1.0, 0.8)  # Metal2 to Metal4 of the centre and G2 straps, centred, past the wide end

# Tracks of the upper half, (bottom, top) in um
PAIR_GATE_TRACKS = {"C0": (2.0, 4.0), "G2A": (16.0, 18.0), "G2B": (22.0, 24.0)}
PAIR_DRAIN_TRACKS = {"D1B": (6.0, 8.0), "D1A": (12.0, 14.0), "D3A": (26.0, 28.0), "D3B": (36.0, 38.0)}
PAIR_FEED = (1.0, 4.0)         # TopMetal2 gate feed over the C0 track

# Sides of the left eleven slots; the right eleven are their mirror image
PAIR_SIDES_LEFT = "AABBAABBAAB"
PAIR_PATTERNS = {
    "U1": ("MA", "NB", "MB", "NA"),
    "U2": ("MA", "MA", "MB", "MB"),
    "U3": ("MA", "NA", "MB", "NB"),
}

# Gate and drain of each unit type: M active, N neutraliser
PAIR_NETS = {"MA": ("A", "A"), "MB": ("B", "B"), "NA": ("A", "B"), "NB": ("B", "A")}


def pair_rows():
    """Unit types of the upper half, row by row, slot 0 at the left.

    The right half of each row is the mirror image of its left half. Row 3's
    last unit is a neutraliser rather than an active device, which gives 45
    active devices and 21 neutralisers a half.
    """
    rows = {}
    for name, pattern in PAIR_PATTERNS.items():
        left = [pattern[index % 4] for index in range(len(PAIR_SIDES_LEFT))]
        rows[name] = left + left[::-1]
    rows["U3"][-1] = "NA"
    return rows


def pair_orientations(units):
    """Pick the source end of each active unit so that no two facing strips
    belong to different drains.

    An active unit has a source strip at one end and a drain strip at the
    other ("SD": source at the left). Facing strips of two drain nets would
    couple DP to DN, so the pick is a shortest path over the row that
    forbids that and prefers facing drains of the same net.
    """
    def ends(unit, orient):
        if unit is None:
            return (None, None)
        drain = "D" + PAIR_NETS[unit][1]
        if unit.startswith("N"):
            return (drain, drain)
        return ("S", drain) if orient == "SD" else (drain, "S")

    def cost(left, right):
        if left is None or right is None or "S" in (left, right):
            return 1
        return 0 if left == right else None

    states = {(None, None): (0, [])}
    for unit in units:
        choices = ("SD", "DS") if unit and unit.startswith("M") else (None,)
        following = {}
        for (_, right_end), (total, picks) in states.items():
            for orient in choices:
                left_end, new_right = ends(unit, orient)
                step = cost(right_end, left_end)
                if step is None:
                    continue
                key = (orient, new_right)
                if key not in following or following[key][0] > total + step:
                    following[key] = (total + step, picks + [orient])
        if not following:
            raise RuntimeError(f"pa_pair: no orientation avoids facing drains in {units}")
        states = following
    return min(states.values())[1]


def pair_slot_x(column):
    """Left edge of a unit column's active area."""
    slot = 1 + column + (PAIR_ROOM_SLOTS if column >= PAIR_COLUMNS // 2 else 0)
    return slot * PAIR_PITCH


def pair_room():
    """x range kept for the replica fingers, between the middle columns."""
    left = pair_slot_x(PAIR_COLUMNS // 2 - 1) + PAIR_PITCH
    return left, left + PAIR_ROOM_SLOTS * PAIR_PITCH


def pair_replica_x():
    """Left edge of the replica's active area, centred in the room."""
    left, right = pair_room()
    centre = (left - PAIR_PITCH + PAIR_ACTIVE + right) / 2
    return snap(centre - PAIR_REPLICA_ACTIVE / 2)


def pair_replica_exits():
    """x ranges of the VB (Metal2) and IBIAS (Metal3) lines that leave the replica."""
    x0 = pair_replica_x()
    drain = x0 + strip_x(2)
    return {"VB": (x0 + strip_x(1) + 0.13, x0 + strip_x(1) + 0.43), "IBIAS": (drain - 0.145, drain + 0.145)}


def replica_geometry(layout):
    """Strip centres and finger spans of the replica cell, from the kit's PCell."""
    cell = layout.create_cell("nmosHV", "SG13_dev", PAIR_REPLICA)

    def boxes(layer):
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        return sorted(poly.bbox().to_dtype(layout.dbu) for poly in region.each())

    strips = [(box.left + box.right) / 2 for box in boxes("Metal1")]
    fingers = [(box.left, box.right) for box in boxes("GatPoly")]
    return cell, strips, fingers, boxes("Activ")[0].right


def draw_replica(canvas, layout, dummy):
    """The replica XMR across the centre strap, in the room between the collectors.

    One four-finger diffusion of the pair's 6 um fingers, drawn like a unit:
    the two middle fingers are XMR and share the IBIAS strip, and the outer
    fingers are dummies on VSS, so each XMR finger is an inner finger with a
    shared source strip, as in the units. The diffusion is centred on y = 0,
    so it maps onto itself in the mirror between the halves. Its gates are
    contacted at both ends and joined on Metal2 (VB), the IBIAS strip is
    lifted to Metal3 along its length, and both leave downwards.
    """
    cell, strips, fingers, active = replica_geometry(layout)
    x0 = pair_replica_x()
    y0 = -PAIR_FINGER / 2
    canvas.place(cell, x0, y0)

    # Place a two-finger dummy on each side, as a unit's neighbours
    for x in (x0 - PAIR_UNIT_GAP - PAIR_DUMMY_ACTIVE, x0 + active + PAIR_UNIT_GAP):
        canvas.place(dummy, x, y0)
        for sign in (1, -1):
            row = Row(canvas, x, sign, sign * y0)
            draw_heads(row, 2, 0, 0, tie=(0.07, 1.89))
            draw_sources(row, [0, 1, 2])

    # Contact every gate at both ends, tie the outer fingers to their strips
    for sign in (1, -1):
        row = Row(canvas, x0, sign, sign * y0)
        for index, (left, right) in enumerate(fingers):
            centre = (left + right) / 2
            row.box("GatPoly", left, -0.47, right, -0.1)
            row.box("Cont", centre - 0.08, -0.40, centre + 0.08, -0.24)
            row.box("Metal1", centre - 0.145, -0.50, centre + 0.145, -0.14)
            if index in (1, 2):
                row.box("Via1", centre - 0.095, -0.415, centre + 0.095, -0.225)
        for first, second in ((0, 1), (3, 4)):
            row.box("Metal1", strips[first] - 0.08, -0.50, strips[second] + 0.08, -0.14)
        for index in (0, 1, 3, 4):
            row.box("Metal1", strips[index] - 0.08, -0.50, strips[index] + 0.08, 0.1)
        row.box("Metal2", strips[1] - 0.15, -0.50, strips[3] + 0.15, -0.14)

    # Join the two ends' VB bars over the source strips
    for index in (1, 3):
        canvas.box("Metal2", x0 + strips[index] - 0.15, y0 - 0.5, x0 + strips[index] + 0.15, -y0 + 0.5)

    # Lift the IBIAS strip to Metal3 along its length
    x = x0 + strips[2]
    reach = PAIR_FINGER / 2 - 0.3
    for metal in ("Metal1", "Metal2", "Metal3"):
        canvas.box(metal, x - 0.145, -reach - 0.05, x + 0.145, reach + 0.05)
    for cut in ("Via1", "Via2"):
        canvas.cut_array(cut, 0.19, 0.22, x - 0.095, -reach, x + 0.095, reach)
    return (x0 - PAIR_UNIT_GAP - PAIR_DUMMY_ACTIVE, x0 + active + PAIR_UNIT_GAP + PAIR_DUMMY_ACTIVE)


def pair_strap_cut():
    """x range where the centre strap's Metal1 is cut for the IBIAS strip."""
    x = pair_replica_x() + strip_x(2)
    return (x - 0.145 - 0.25, x + 0.145 + 0.25)


def pair_collectors():
    """x ranges of the TopMetal1 gate collectors in the room, GP then GN.

    They keep the TopMetal1 space from the drain pads of the units on
    either side, which reach 0.31 um beyond their outer drain strips.
    """
    left, right = pair_room()
    low = left - PAIR_PITCH + strip_x(5) + 0.31 + 1.66
    high = right + strip_x(0) - 0.31 - 1.66
    width = (high - low - 1.66) / 2
    return ((low, low + width), (high - width, high))


class Row:
    """Local coordinates of one unit: x from the unit's left edge, y from its
    gate-side active edge, positive into the fingers."""

    def __init__(self, canvas, x0, sign, base):
        self.canvas = canvas
        self.x0 = x0
        self.sign = sign
        self.base = base
        self.counts = {}

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        return self.canvas.box(layer, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def cuts(self, cut, x1, y1, x2, y2, space=None):
        size, default = VIA_SIZES[cut]
        space = default if space is None else space
        low, high = sorted((self.y(y1), self.y(y2)))
        count = self.canvas.cut_array(cut, size, space, self.x0 + x1, low, self.x0 + x2, high)
        self.counts[cut] = self.counts.get(cut, 0) + count
        return count

    def local(self, y):
        return (y - self.base) * self.sign


VIA_SIZES = {"Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22), "Via4": (0.19, 0.22),
             "TopVia1": (0.42, 0.42), "TopVia2": (0.9, 1.06)}


def strip_x(index):
    return 0.15 + PAIR_STRIP_PITCH * index


def finger_x(index):
    return 0.34 + PAIR_STRIP_PITCH * index


def unit_strips(unit, orient, count=6):
    """Sources and drains of a unit as lists of strip indices."""
    if unit is None:
        return list(range(count)), []
    if unit.startswith("N"):
        return [], list(range(count))
    even = [index for index in range(count) if index % 2 == 0]
    odd = [index for index in range(count) if index % 2 == 1]
    return (even, odd) if orient == "SD" else (odd, even)


def draw_heads(row, fingers, x1, x2, tie=None, upper=None):
    """Contact every finger at its gate end and strap the contacts on
    Metal2 from x1 to x2, and on Metal3 and Metal4 over upper (default the
    same). With tie, the heads join the source strips on Metal1 instead
    (dummies)."""
    for index in range(fingers):
        left = finger_x(index)
        centre = left + 0.225
        row.box("GatPoly", left, -0.47, left + 0.45, -0.1)
        row.box("Cont", centre - 0.08, -0.40, centre + 0.08, -0.24)
        row.box("Metal1", centre - 0.145, -0.50, centre + 0.145, -0.14)
        if tie is None:
            row.box("Via1", centre - 0.095, -0.415, centre + 0.095, -0.225)
    if tie is not None:
        row.box("Metal1", tie[0], -0.50, tie[1], -0.14)
        return
    row.box("Metal2", x1, -0.50, x2, -0.14)
    low, high = (x1, x2) if upper is None else (max(x1, upper[0]), min(x2, upper[1]))
    for metal in ("Metal3", "Metal4"):
        row.box(metal, low, -0.50, high, -0.14)
    for cut in ("Via2", "Via3"):
        row.cuts(cut, low + 0.05, -0.415, high - 0.05, -0.225)


def draw_sources(row, strips):
    for index in strips:
        x = strip_x(index)
        row.box("Metal1", x - 0.08, -PAIR_HEAD_CLEAR - 0.1, x + 0.08, 0.1)


def draw_drain_end(row, strips, via_low, via_high):
    """Vias on each drain strip between via_low and via_high, Metal2 stubs
    up to a Metal2 bar beyond the fingers."""
    row.strip_vias = []
    for index in strips:
        x = strip_x(index)
        row.box("Metal1", x - 0.145, via_low - 0.05, x + 0.145, min(via_high + 0.05, PAIR_FINGER))
        row.strip_vias.append(row.cuts("Via1", x - 0.095, via_low, x + 0.095, via_high))
        row.box("Metal2", x - 0.145, via_low - 0.05, x + 0.145, PAIR_FINGER + 0.56)
    first, last = strip_x(strips[0]), strip_x(strips[-1])
    row.box("Metal2", first - 0.145, PAIR_FINGER + 0.2, last + 0.145, PAIR_FINGER + 0.56)
    return first - 0.145, last + 0.145


def draw_drain_stack(row, strips, pad_low, pad_high, width=None):
    """Lift a unit's drains to a TopMetal1 pad between pad_low and pad_high
    (local), under the drain track. Returns the pad in global coordinates."""
    first, last = strip_x(strips[0]), strip_x(strips[-1])
    if width is not None:
        middle = (first + last) / 2
        first, last = middle - width / 2 + 0.31, middle + width / 2 - 0.31
    if pad_low < PAIR_FINGER - 0.5:
        # Stack on the strips inside the fingers
        low, high = max(pad_low + 0.1, 0.3), min(pad_high - 0.1, PAIR_FINGER - 0.1)
        for index in strips:
            x = strip_x(index)
            for metal in ("Metal3", "Metal4"):
                row.box(metal, x - 0.145, low - 0.05, x + 0.145, high + 0.05)
            for cut in ("Via2", "Via3", "Via4"):
                row.cuts(cut, x - 0.095, low, x + 0.095, high)
    elif pad_low < PAIR_FINGER + 1.0:
        # Stack on a Metal2 plate from the bar up to the pad
        low, high = PAIR_FINGER + 0.2, pad_high
        for metal in ("Metal2", "Metal3", "Metal4"):
            row.box(metal, first - 0.145, low, last + 0.145, high)
        for cut in ("Via2", "Via3", "Via4"):
            row.cuts(cut, first - 0.05, low + 0.06, last + 0.05, high - 0.06, space=0.29)
    else:
        # Stack on the bar, then a Metal5 riser to the pad
        low, high = PAIR_FINGER + 0.2, PAIR_FINGER + 0.56
        for metal in ("Metal3", "Metal4"):
            row.box(metal, first - 0.145, low, last + 0.145, high)
        for cut in ("Via2", "Via3", "Via4"):
            row.cuts(cut, first - 0.05, low + 0.085, last + 0.05, high - 0.085)
        row.box("Metal5", first - 0.145, low, last + 0.145, pad_high)
    row.box("Metal5", first - 0.31, pad_low, last + 0.31, pad_high)
    row.cuts("TopVia1", first + 0.11, pad_low + 0.42, last - 0.11, pad_high - 0.42)
    x1, y1, x2, y2 = row.box("TopMetal1", first - 0.31, pad_low, last + 0.31, pad_high)
    row.counts["TopVia2"] = row.canvas.cut_array("TopVia2", 0.9, 1.06, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
    return (x1, y1, x2, y2)


def draw_pair_half(layout, name, crossing):
    """One half of the array; crossing is the part of a slot, 'left' or
    'right', where row 1's gates cross to the other half's C0 track."""
    canvas = Canvas(layout, name)
    rows = pair_rows()
    unit = layout.create_cell("nmosHV", "SG13_dev", PAIR_UNIT)
    dummy = layout.create_cell("nmosHV", "SG13_dev", PAIR_DUMMY)
    pads = {key: [] for key in PAIR_DRAIN_TRACKS}
    canvas.stacks = []
    part = (0.2, 1.6) if crossing == "left" else (PAIR_ACTIVE - 1.6, PAIR_ACTIVE - 0.2)
    orient = {key: pair_orientations(units[:PAIR_COLUMNS // 2]) + pair_orientations(units[PAIR_COLUMNS // 2:])
              for key, units in rows.items()}
    units_of = {}

    # Place the units and their dummies
    for key, sign, base in PAIR_ROWS:
        trans_mirror = sign < 0
        for column, kind in enumerate(rows[key]):
            x0 = pair_slot_x(column)
            canvas.place(unit, x0, base, mirror=trans_mirror)
            units_of[(key, column)] = (kind, orient[key][column], Row(canvas, x0, sign, base))
        for x0 in (pair_slot_x(0) - 0.55 - 1.96, pair_slot_x(PAIR_COLUMNS - 1) + PAIR_ACTIVE + 0.55):
            canvas.place(dummy, x0, base, mirror=trans_mirror)
            row = Row(canvas, x0, sign, base)
            draw_heads(row, 2, 0, 0, tie=(0.07, 1.89))
            draw_sources(row, [0, 1, 2])

    # Wire each unit's heads, sources and drain end
    for (key, column), (kind, side, row) in units_of.items():
        sources, drains = unit_strips(kind, side)
        draw_sources(row, sources)
        if key == "U3":
            # Run row 3's sources on to the outer bar too, a second return past the drain bar
            for index in sources:
                x = strip_x(index)
                row.box("Metal1", x - 0.08, PAIR_FINGER - 0.1, x + 0.08, row.local(PAIR_OUTER_BAR[0]) + 0.1)
        # Where row 1 crosses to the other half, keep Metal3 and Metal4 to
        # this half's part of the slot, out from under the other's riser
        crosses = key == "U1" and PAIR_NETS[kind][0] == "B"
        draw_heads(row, 5, 0.42, PAIR_ACTIVE - 0.42, upper=part if crosses else None)
        gate, drain = PAIR_NETS[kind]
        row.counts = {}

        # Lift the drains: row 1 to the D1 B track, row 2 to D1 A, row 3 to D3
        if key == "U1":
            track = PAIR_DRAIN_TRACKS["D1B"] if drain == "B" else None
        elif key == "U2":
            track = PAIR_DRAIN_TRACKS["D1A"] if drain == "A" else None
        else:
            track = PAIR_DRAIN_TRACKS["D3" + drain]
        if track is None:
            draw_drain_end(row, drains, 4.9, 5.9)
            continue
        low, high = sorted((row.local(track[0]), row.local(track[1])))
        low, high = low + 0.05, high - 0.05
        if low < PAIR_FINGER - 0.5:
            draw_drain_end(row, drains, max(low + 0.1, 0.3), min(high - 0.1, 5.9))
        else:
            draw_drain_end(row, drains, 4.9, 5.9)
        width = 2.6 if low > PAIR_FINGER + 1.0 else None
        pads[("D1" if key != "U3" else "D3") + drain].append(draw_drain_stack(row, drains, low, high, width))
        if kind.startswith("M"):
            canvas.stacks.append((row.counts, row.strip_vias))

    # Link rows 1 and 2 across the drain channel
    for column in range(PAIR_COLUMNS):
        lower = units_of[("U1", column)][2]
        upper = units_of[("U2", column)][2]
        canvas.box("Metal2", lower.x0 + 1.5, lower.y(PAIR_FINGER + 0.2), lower.x0 + 2.95, upper.y(PAIR_FINGER + 0.2))

    # Lift the gates: row 1 to the C0 tracks, rows 2 and 3 together to G2
    c0_low, c0_high = PAIR_GATE_TRACKS["C0"]
    for column in range(PAIR_COLUMNS):
        kind, _, row = units_of[("U1", column)]
        if PAIR_NETS[kind][0] == "A":
            x1, x2 = row.x0 + 0.2, row.x0 + PAIR_ACTIVE - 0.2
            y1, y2, track = row.y(-0.5), c0_high, (c0_low, c0_high)
        else:
            # Cross to the other half's track in this half's part of the slot
            x1, x2 = row.x0 + part[0], row.x0 + part[1]
            y1, y2, track = -c0_high, row.y(-0.14), (-c0_high, -c0_low)
        canvas.box("Metal5", x1, y1, x2, y2)
        canvas.cut_array("Via4", 0.19, 0.22, max(x1, row.x0 + 0.42) + 0.05, row.y(-0.415),
                         min(x2, row.x0 + PAIR_ACTIVE - 0.42) - 0.05, row.y(-0.225))
        canvas.cut_array("TopVia1", 0.42, 0.42, x1 + 0.1, track[0] + 0.42, x2 - 0.1, track[1] - 0.42)

        kind, _, lower = units_of[("U2", column)]
        upper = units_of[("U3", column)][2]
        track = PAIR_GATE_TRACKS["G2" + PAIR_NETS[kind][0]]
        x1, x2 = lower.x0 + PAIR_LINK_INSET, lower.x0 + PAIR_ACTIVE - PAIR_LINK_INSET
        canvas.box("Metal5", x1, min(track[0], lower.y(-0.14)), x2, max(track[1], upper.y(-0.14)))
        for head in (lower, upper):
            head.cuts("Via4", PAIR_LINK_INSET + 0.05, -0.415, PAIR_ACTIVE - PAIR_LINK_INSET - 0.05, -0.225)
        canvas.cut_array("TopVia1", 0.42, 0.42, x1 + 0.1, track[0] + 0.42, x2 - 0.1, track[1] - 0.42)

    # Merge neighbouring drain pads of one net on TopMetal1
    for key, boxes in pads.items():
        boxes.sort()
        for left, right in zip(boxes, boxes[1:]):
            if right[0] - left[2] < 1.64:
                for metal in ("Metal5", "TopMetal1"):
                    canvas.box(metal, left[2] - 0.1, max(left[1], right[1]), right[0] + 0.1,
                               min(left[3], right[3]))
    canvas.pads = pads

    # Strap the sources of rows 2 and 3 and tie the substrate under it
    length = pair_slot_x(PAIR_COLUMNS - 1) + PAIR_ACTIVE + 0.55 + 1.96 + 3.0
    canvas.box("Metal1", -0.5, PAIR_G2_STRAP[0], length, PAIR_G2_STRAP[1])
    cut = pair_strap_cut()
    canvas.box("Metal1", -0.5, 0.0, cut[0], PAIR_STRAP)
    canvas.box("Metal1", cut[1], 0.0, length, PAIR_STRAP)
    middle = (PAIR_G2_STRAP[0] + PAIR_G2_STRAP[1]) / 2
    canvas.device("ptap1", {"w": f"{length - 1.5:.3f}u", "l": "1.0u"}, 0.25, middle - 0.5)

    # Double both straps on Metal2 to Metal4, clear of the room
    # The room keeps the replica's Metal2 and Metal3 on the centre strap, and the
    # risers carry the G2 strap there. Beside the gate heads the upper metals
    # are 1.0 and 0.8 um wide, because at the minimum space they added about 140 fF to
    # each gate. Only the first three slots, where the whole strap meets the left end
    # bar, keeps the full width.
    room = pair_room()
    risers = pair_risers()
    canvas.strap_vias = []
    ends = (-0.5 + PAIR_VSS_END, length - PAIR_VSS_END)
    g2_middle = sum(PAIR_G2_STRAP) / 2
    wide = pair_wide_end()
    for full, narrow, gap in (((0.0, PAIR_STRAP - 0.06), (0.0, PAIR_STRAP_UPPER[0] / 2), room),
                              ((PAIR_G2_STRAP[0] + 0.06, PAIR_G2_STRAP[1] - 0.06),
                               (g2_middle - PAIR_STRAP_UPPER[1] / 2, g2_middle + PAIR_STRAP_UPPER[1] / 2),
                               (risers[0][0], risers[1][1]))):
        for x1, x2, (low, high) in ((ends[0], wide, full), (wide, gap[0], narrow), (gap[1], ends[1], narrow)):
            counts = canvas.stack("Metal1", "Metal4", x1, low, x2, high)
            canvas.strap_vias.append(min(counts.values()) / (x2 - x1))

    # Draw the outer VSS bar past row 3 on Metal1 to Metal3
    # It keeps 0.65 um past the row 3 drain plates and stays under Metal4, so
    # that it adds little to the drains. Metal2 and Metal3 stop short of the
    # lower half's VB and IBIAS exits.
    exits = pair_exit_gap()
    canvas.box("Metal1", -0.5, PAIR_OUTER_BAR[0], length, PAIR_OUTER_BAR[2])
    for x1, x2 in ((ends[0], exits[0]), (exits[1], ends[1])):
        canvas.stack("Metal1", "Metal3", x1, PAIR_OUTER_BAR[1], x2, PAIR_OUTER_BAR[2])

    # Rise from the centre strap to the outer bar in the room, one each side of the replica
    for x1, x2 in risers:
        canvas.stack("Metal1", "Metal4", x1, 0.0, x2, PAIR_OUTER_BAR[1])
    canvas.length = length
    return canvas


def pair_wide_end():
    """x up to which both straps keep their full width from the left end bar."""
    return pair_slot_x(3)


def pair_risers():
    """x ranges of the two VSS risers in the room, mirrored about its centre."""
    left, right = pair_room()
    centre = (left - PAIR_PITCH + PAIR_ACTIVE + right) / 2
    return ((centre - 4.425, centre - 2.33), (centre + 2.33, centre + 4.425))


def pair_exit_gap():
    """x range that the outer bars leave to VB and IBIAS on Metal2 and Metal3."""
    exits = pair_replica_exits()
    return (exits["VB"][0] - 0.65, exits["IBIAS"][1] + 0.65)


PAIR_VSS_END = 2.4             # width of the VSS bars at the array ends
PAIR_RING = 1.0                # width of the substrate tie ring
PAIR_RIGHT_JOIN = 3.4          # half height of the VSS join from the right end to the cap post
PAIR_DRAIN_COLLECTOR = 4.0     # width of the TopMetal1 drain collectors, two TopVia2 a track
PAIR_CAP_UM = 17.4


def draw_tie_ring(canvas, x1, y1, x2, y2):
    """A ptap ring of PAIR_RING width on Metal1 inside the box."""
    width = PAIR_RING
    sides = ((x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2),
             (x1 + width, y1, x2 - width, y1 + width), (x1 + width, y2 - width, x2 - width, y2))
    for index, (a, b, c, d) in enumerate(sides):
        for layer in ("Activ", "Substrate", "Metal1"):
            canvas.box(layer, a, b, c, d)
        canvas.box("pSD", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        if index < 2:
            canvas.cut_array("Cont", 0.16, 0.18, a + 0.2, b + 0.2, c - 0.2, d - 0.2)
        else:
            canvas.cut_array("Cont", 0.16, 0.18, a + 0.3, b + 0.2, c - 0.3, d - 0.2)


def pair_extent():
    """x of the array's outer dummy edges."""
    left = pair_slot_x(0) - 0.55 - 1.96
    right = pair_slot_x(PAIR_COLUMNS - 1) + PAIR_ACTIVE + 0.55 + 1.96
    return left, right


def pair_feed_left():
    """x where the gate feeds enter the pair."""
    return pair_extent()[0] - 8.5


def mirrored(span, sign):
    low, high = span
    return (low, high) if sign > 0 else (-high, -low)


def draw_pair(layout):
    canvas = Canvas(layout, "pa_pair")
    upper = draw_pair_half(layout, "pa_pair_upper", "left")
    lower = draw_pair_half(layout, "pa_pair_lower", "right")
    canvas.place(upper.cell)
    canvas.place(lower.cell, mirror=True)
    canvas.stacks = upper.stacks + lower.stacks
    canvas.strap_vias = upper.strap_vias + lower.strap_vias
    canvas.length = upper.length
    left, right = pair_extent()
    feed_left = pair_feed_left()
    (gp1, gp2), (gn1, gn2) = pair_collectors()
    top = max(PAIR_DRAIN_TRACKS["D3B"][1], PAIR_DRAIN_TRACKS["D3A"][1])

    # Place the replica across the centre strap
    span = draw_replica(canvas, layout, layout.create_cell("nmosHV", "SG13_dev", PAIR_DUMMY))

    # Tie the centre strap to the substrate on both sides of the replica, bar the strap ends
    strap_end = right + 3.0
    tie_gap = (span[0] - 1.0, span[1] + 1.0)
    canvas.device("ptap1", {"w": f"{tie_gap[0] - 0.25:.3f}u", "l": "1.0u"}, 0.25, -0.5)
    canvas.device("ptap1", {"w": f"{strap_end - 1.5 - tie_gap[1]:.3f}u", "l": "1.0u"}, tie_gap[1], -0.5)
    vss_left = (-0.5, -0.5 + PAIR_VSS_END)
    vss_right = (strap_end - PAIR_VSS_END, strap_end)
    bar_top = PAIR_OUTER_BAR[2]
    for x1, x2 in (vss_left, vss_right):
        canvas.stack("Metal1", "Metal5", x1, -bar_top, x2, bar_top)
    oxide_top = PAIR_ROWS[2][2] + PAIR_FINGER + 0.55
    canvas.box("ThickGateOx", left - 0.5, -oxide_top, right + 0.5, oxide_top)

    # Ring the array with a substrate tie, crossed by the VSS joins at both ends
    ring = (vss_left[0] - 0.6 - PAIR_RING, -(PAIR_OUTER_BAR[0] + PAIR_RING),
            vss_right[1] + 0.6 + PAIR_RING, PAIR_OUTER_BAR[0] + PAIR_RING)
    draw_tie_ring(canvas, *ring)
    canvas.ring = ring

    # Draw the gate tracks: side A above the strap is GP, below it GN
    # A track that a collector of the other net crosses is cut there and
    # bridged on TopMetal2; the C0 tracks are bridged by their own feeds.
    bridge_end = gn2 + 1.64 + 2.4
    for sign, own, other in ((1, (gp1, gp2), (gn1, gn2)), (-1, (gn1, gn2), (gp1, gp2))):
        c0 = mirrored(PAIR_GATE_TRACKS["C0"], sign)
        cut = (other[0] - 1.64, other[1] + 1.64)
        canvas.box("TopMetal1", feed_left, c0[0], cut[0], c0[1])
        canvas.box("TopMetal1", cut[1], c0[0], right, c0[1])
        feed = mirrored(PAIR_FEED, sign)
        canvas.box("TopMetal2", feed_left, feed[0], bridge_end, feed[1])
        middle = (c0[0] + c0[1]) / 2
        canvas.cut_array("TopVia2", 0.9, 1.06, feed_left + 0.5, middle - 0.45, cut[0] - 0.5, middle + 0.45)
        canvas.cut_array("TopVia2", 0.9, 1.06, cut[1] + 0.5, middle - 0.45, bridge_end - 0.5, middle + 0.45)

        crossed = mirrored(PAIR_GATE_TRACKS["G2A"], sign)
        canvas.box("TopMetal1", left, crossed[0], cut[0], crossed[1])
        canvas.box("TopMetal1", cut[1], crossed[0], right, crossed[1])
        canvas.box("TopMetal2", cut[0] - 2.4, crossed[0], cut[1] + 2.4, crossed[1])
        middle = (crossed[0] + crossed[1]) / 2
        for x in (cut[0] - 1.4, cut[1] + 1.4):
            canvas.cut_array("TopVia2", 0.9, 1.06, x - 0.45, middle - 0.45, x + 0.45, middle + 0.45)
        outer = mirrored(PAIR_GATE_TRACKS["G2B"], sign)
        canvas.box("TopMetal1", left, outer[0], right, outer[1])

    # Join each net's gate tracks in both halves
    gp_span = (-PAIR_GATE_TRACKS["G2B"][1], PAIR_GATE_TRACKS["G2A"][1])
    canvas.box("TopMetal1", gp1, gp_span[0], gp2, gp_span[1])
    canvas.box("TopMetal1", gn1, -gp_span[1], gn2, -gp_span[0])

    # Draw the drain tracks: side A above the strap is DP, below it DN
    collector_dp = (vss_right[1] + 2.0, vss_right[1] + 2.0 + PAIR_DRAIN_COLLECTOR)
    collector_dn = (collector_dp[1] + 6.0, collector_dp[1] + 6.0 + PAIR_DRAIN_COLLECTOR)
    track_end = collector_dn[1]
    spans = {"DP": [], "DN": []}
    for sign in (1, -1):
        for key, span in PAIR_DRAIN_TRACKS.items():
            span = mirrored(span, sign)
            net = "DP" if (key.endswith("A")) == (sign > 0) else "DN"
            canvas.box("TopMetal2", left, span[0], track_end, span[1])
            collector = collector_dp if net == "DP" else collector_dn
            middle = (span[0] + span[1]) / 2
            canvas.collector_vias = min(getattr(canvas, "collector_vias", 99), canvas.cut_array(
                "TopVia2", 0.9, 1.06, collector[0] + 0.5, middle - 0.45, collector[1] - 0.5, middle + 0.45))
            spans[net].append(span)
    for net, collector in (("DP", collector_dp), ("DN", collector_dn)):
        low = min(span[0] for span in spans[net])
        high = max(span[1] for span in spans[net])
        canvas.box("TopMetal1", collector[0], low, collector[1], high)

    # Place the drain caps at the exits, out of the collectors' coupling range
    cap_x = track_end + 8.5
    exit_span = PAIR_DRAIN_TRACKS["D1A"]
    cap_y = exit_span[0] - 8.0
    post = (cap_x + PAIR_CAP_UM + 0.6, cap_x + PAIR_CAP_UM + 3.0)
    for sign in (1, -1):
        span = mirrored(exit_span, sign)
        canvas.device("cmim", {"w": f"{PAIR_CAP_UM}u", "l": f"{PAIR_CAP_UM}u"}, cap_x, sign * cap_y,
                      mirror=sign < 0)
        canvas.box("TopMetal2", track_end, span[0], post[1], span[1])
        middle = (span[0] + span[1]) / 2
        canvas.cut_array("TopVia2", 0.9, 1.06, cap_x + 1.1, middle - 0.45, cap_x + PAIR_CAP_UM - 1.1, middle + 0.45)
    plate = cap_y + PAIR_CAP_UM + 0.6
    canvas.stack("Metal1", "Metal5", post[0], -plate, post[1], plate)
    canvas.stack("Metal1", "Metal5", vss_right[1], -PAIR_RIGHT_JOIN, post[0], PAIR_RIGHT_JOIN)

    # Bring VB and IBIAS out of the lower half between the gate collectors
    exits = pair_replica_exits()
    vb, ibias = exits["VB"], exits["IBIAS"]
    bottom = -PAIR_DRAIN_TRACKS["D3B"][1]
    canvas.box("Metal2", vb[0], bottom, vb[1], -PAIR_FINGER / 2 - 0.14)
    canvas.box("Metal3", ibias[0], bottom, ibias[1], -PAIR_FINGER / 2 + 0.3)
    canvas.exits = exits
    canvas.exit_y = bottom

    # Label the ports
    for sign, gate, drain in ((1, "GP", "DP"), (-1, "GN", "DN")):
        feed = mirrored(PAIR_FEED, sign)
        canvas.pin("TopMetal2", gate, feed_left, feed[0], feed_left + 2.0, feed[1])
        span = mirrored(exit_span, sign)
        canvas.pin("TopMetal2", drain, post[1] - 2.0, span[0], post[1], span[1])
    canvas.pin("Metal1", "VSS", vss_left[0], -PAIR_STRAP, vss_left[1], PAIR_STRAP)
    canvas.feed_left = feed_left
    canvas.vss_left = vss_left
    canvas.post_top = plate
    return canvas


# pa_core: the frame that holds the parts
#
# Inputs enter on the left edge and outputs leave on the right edge, each
# pair of ports mirrored about the pair's VSS strap (y = 0) with its centre
# tap between them: the GCT damper faces the GCT entry and the decoupler the
# DCT entry. The gate and drain feeds are TopMetal1 and TopMetal2 together.
# A VSS frame of Metal1 to Metal5 joins the pair's strap ends and its cap
# post to the dampers' returns at the entries. pa_clamp sits under the left
# frame and pa_bias under pa_clamp, their left edges in line.

CORE_FEED = 6.0          # width of the port feeds, TopMetal1 and TopMetal2
CORE_VSS = 3.0           # width of the VSS frame
CORE_CROSSING = 6.0     # gaps above and below the GN feed, where GCT changes layer
CORE_PARTS_X = CORE_VSS + 1.0   # left edge of pa_clamp and pa_bias
CORE_REPLICA_JOG = 12.0         # VB's jog to its drop, below the pair's bottom edge


def core_columns(damper):
    """x of the gate jog, the left VSS post and the pair in pa_core."""
    gate_jog = damper.cell.dbbox().top + 3.0
    left_post = (gate_jog + CORE_FEED + 2.0, gate_jog + CORE_FEED + 2.0 + CORE_VSS)
    return gate_jog, left_post, left_post[1] + 2.0 - pair_feed_left()


def bias_drops(damper, clamp):
    """x ranges in pa_bias of the Metal4 drops that bring VB and IBIAS from the pair.

    IBIAS drops straight under its exit from the pair. VB drops just past
    the clamp, near the end of its own track, so that its track is not
    stretched along IBIAS and RHA to the pair's middle.
    """
    pair_x = core_columns(damper)[2]
    x1, x2 = pair_replica_exits()["IBIAS"]
    vb = snap(clamp.cell.dbbox().right + 2.0)
    return {"VB": (vb, vb + 0.3), "IBIAS": (pair_x + x1 - CORE_PARTS_X, pair_x + x2 - CORE_PARTS_X)}


def feed_box(canvas, x1, y1, x2, y2, skip=(0.0, 0.0)):
    """A feed on TopMetal1 and TopMetal2 with TopVia2 along it, none within
    skip of its start and end, where it meets the next piece."""
    canvas.box("TopMetal1", x1, y1, x2, y2)
    canvas.box("TopMetal2", x1, y1, x2, y2)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if x2 - x1 > y2 - y1:
        x1, x2 = x1 + skip[0], x2 - skip[1]
    else:
        y1, y2 = y1 + skip[0], y2 - skip[1]
    canvas.cut_array("TopVia2", 0.9, 1.06, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)


def draw_core(layout, pair, damper, decap, clamp, bias):
    canvas = Canvas(layout, "pa_core")

    def extent(child):
        return child.cell.dbbox()

    # Place the GCT damper, entry facing left
    damp_box = extent(damper)
    damp_half = max(damper.centre - damp_box.left, damp_box.right - damper.centre)
    canvas.place(damper.cell, 0.0, damper.centre, rotation=3)

    # Place the pair right of the gate jogs and the VSS post
    pair_box = extent(pair)
    gate_jog, left_post, pair_x = core_columns(damper)
    canvas.place(pair.cell, pair_x, 0.0)
    pair_right = pair_x + pair_box.right

    # Place the decoupler, entry facing right
    decap_box = extent(decap)
    right_post = (pair_right, pair_right + CORE_VSS)
    drain_jog = right_post[1] + 2.0
    right_edge = drain_jog + CORE_FEED + 4.0 + decap_box.top
    canvas.place(decap.cell, right_edge, -decap.centre, rotation=1)

    # Route the mirrored feeds
    gate_low, gate_high = PAIR_FEED
    exit_low, exit_high = PAIR_DRAIN_TRACKS["D1A"]
    gate_y = damp_half + CORE_CROSSING
    drain_y = max(decap.centre - decap_box.left, decap_box.right - decap.centre) + 3.0
    for sign, gate, drain in ((1, "GP", "DP"), (-1, "GN", "DN")):
        def feed(x1, y1, x2, y2, skip=(0.0, 0.0)):
            if sign < 0 and y2 - y1 > x2 - x1:
                skip = skip[::-1]
            feed_box(canvas, x1, sign * y1, x2, sign * y2, skip)
        feed(0.0, gate_y, gate_jog + CORE_FEED, gate_y + CORE_FEED, (0.0, CORE_FEED))
        feed(gate_jog, gate_low, gate_jog + CORE_FEED, gate_y + CORE_FEED)
        canvas.box("TopMetal2", gate_jog, sign * gate_low, pair_x + pair.feed_left + 2.0, sign * gate_high)
        canvas.box("TopMetal2", pair_right - 1.0, sign * exit_low, drain_jog + CORE_FEED, sign * exit_high)
        feed(drain_jog, exit_low, drain_jog + CORE_FEED, drain_y + CORE_FEED)
        feed(drain_jog, drain_y, right_edge, drain_y + CORE_FEED, (CORE_FEED, 0.0))
        y1, y2 = sorted((sign * gate_y, sign * (gate_y + CORE_FEED)))
        canvas.pin("TopMetal2", gate, 0.0, y1, 2.0, y2)
        y1, y2 = sorted((sign * drain_y, sign * (drain_y + CORE_FEED)))
        canvas.pin("TopMetal2", drain, right_edge - 2.0, y1, right_edge, y2)

    # Build the VSS frame
    # Pieces abut, and where a piece lies on a part's own strap it adds metal
    # only, so that no two cut arrays overlap.
    left_bar = gate_y + CORE_FEED + CORE_CROSSING
    right_bar = drain_y + CORE_FEED + 3.0
    clamp_box = extent(clamp)
    clamp_top = -left_bar - CORE_VSS - 4.0
    clamp_y = clamp_top - clamp_box.top
    clamp_x = CORE_PARTS_X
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
    for sign in (1, -1):
        y1, y2 = sorted((sign * left_bar, sign * left_top))
        piece(CORE_VSS, y1, left_post[0], y2)
        y1, y2 = sorted((sign * right_bar, sign * right_top))
        piece(right_post[1], y1, right_edge - CORE_VSS, y2)
    piece(left_post[0], -left_top, left_post[1], left_top)
    join = PAIR_OUTER_BAR[2]
    canvas.stack("Metal1", "Metal5", left_post[1], -join, pair_x + pair.vss_left[0] + 0.1, join)
    piece(right_post[0], -right_top, right_post[1], right_top, pair.post_top + 0.5)
    canvas.pin("Metal5", "VSS", 0.0, left_bar, CORE_VSS, left_top)

    # Double the pair's return to the VSS port on both top metals
    # The whole supply current comes back through the left post and the stub
    # beside the port. TopMetal2 keeps 2 um from the gate feeds that cross the
    # post, and the lower stub stays on Metal1 to Metal5 under the GCT column.
    canvas.stack("Metal5", "TopMetal2", 0.0, left_bar, left_post[0], left_top)
    for sign in (1, -1):
        y1, y2 = sorted((sign * (PAIR_FEED[1] + 2.0), sign * left_top))
        canvas.stack("TopMetal1", "TopMetal2", left_post[0], y1, left_post[1], y2)
    canvas.stack("Metal5", "TopMetal1", left_post[0], -left_top, left_post[1], left_top)
    canvas.pin("TopMetal2", "VSS", 0.0, left_bar, CORE_VSS, left_top)
    canvas.return_width = CORE_VSS
    canvas.join_length = pair_x + pair.vss_left[0] - left_post[1]

    # Place the clamp
    canvas.place(clamp.cell, clamp_x, clamp_y)
    canvas.box("Metal1", CORE_VSS - 0.5, clamp_y, clamp_x + 0.5, clamp_y + 1.6)

    # Place pa_bias under the clamp, its left edge in line with the clamp's
    bias_box = extent(bias)
    bias_x = clamp_x
    bias_y = clamp_y + clamp_box.bottom - 2.0 - bias_box.top
    canvas.place(bias.cell, bias_x, bias_y)
    canvas.box("Metal1", CORE_VSS - 0.5, bias_y, bias_x + 0.5, bias_y + 1.6)
    bottom = bias_y + bias_box.bottom
    piece(0.0, bottom, CORE_VSS, clamp_y + clamp_box.bottom)

    # Run VB and IBIAS from the pair's exits to the drops into pa_bias on Metal4
    # Change layer and jog 12 um below the pair, because a jog just under its
    # bottom edge runs 50 um along the DP track there.
    switch = pair.exit_y - CORE_REPLICA_JOG
    for net, (x1, x2) in pair.exits.items():
        x1, x2 = pair_x + x1, pair_x + x2
        x = (x1 + x2) / 2
        canvas.box("Metal2" if net == "VB" else "Metal3", x1, switch - 0.3, x2, pair.exit_y)
        canvas.box("Metal3", x1, switch - 0.3, x2, switch + 0.3)
        cuts = ("Via2", "Via3") if net == "VB" else ("Via3",)
        for cut in cuts:
            canvas.box(cut, x - 0.095, switch - 0.095, x + 0.095, switch + 0.095)
        drop1, drop2 = (bias_x + x for x in bias.drops[net])
        canvas.box("Metal4", min(x1, drop1), switch - 0.3, max(x2, drop2), switch + 0.3)
        canvas.box("Metal4", drop1, bias_y + bias.drop_top - 0.5, drop2, switch + 0.3)

    # Bring GCT down the frame on TopMetal2 to the clamp and pa_bias
    clamp_gct = clamp_y + clamp_track_y("GCT")
    bias_gct = bias_y + bias_track_y("GCT")
    # GCT passes under the GN feed on Metal5, changing layer in the gaps
    # above and below the feed, because the frame takes Metal1 to Metal5 at
    # the edge and the feed takes both top metals.
    stack_x = CORE_VSS + 0.5
    upper = -(damp_half + CORE_CROSSING / 2)
    lower = -(gate_y + CORE_FEED + CORE_CROSSING / 2)
    canvas.box("TopMetal2", 0.0, upper - 1.0, CORE_VSS, 4.0)
    entry = damper.feed / 2 - 0.5
    canvas.cut_array("TopVia2", 0.9, 1.06, 0.5, -entry, 2.5, entry)
    canvas.box("TopMetal2", 0.0, bias_gct - 1.0, CORE_VSS, lower + 1.0)
    canvas.box("Metal5", stack_x, lower - 1.0, stack_x + 2.0, upper + 1.0)
    for y in (upper, lower):
        canvas.box("TopMetal1", 0.0, y - 1.0, stack_x + 2.0, y + 1.0)
        canvas.cut_array("TopVia1", 0.42, 0.42, stack_x + 0.1, y - 0.58, stack_x + 1.58, y + 0.58)
        canvas.cut_array("TopVia2", 0.9, 1.06, 0.5, y - 0.5, 2.5, y + 0.5)
    for gct_y in (clamp_gct, bias_gct):
        canvas.box("Metal3", stack_x, gct_y - TRACK / 2, clamp_x + 0.3, gct_y + TRACK / 2)
        canvas.box("Via3", stack_x + 0.2, gct_y - 0.095, stack_x + 0.39, gct_y + 0.095)
        canvas.box("Metal4", stack_x, gct_y - 0.25, stack_x + 2.0, gct_y + 0.25)
        canvas.box("Metal5", stack_x, gct_y - 1.0, stack_x + 2.0, gct_y + 1.0)
        canvas.cut_array("Via4", 0.19, 0.29, stack_x + 0.06, gct_y - 0.19, stack_x + 1.94, gct_y + 0.19)
        canvas.box("TopMetal1", 0.0, gct_y - 1.0, stack_x + 2.0, gct_y + 1.0)
        canvas.cut_array("TopVia1", 0.42, 0.42, stack_x + 0.1, gct_y - 0.58, stack_x + 1.58, gct_y + 0.58)
        canvas.cut_array("TopVia2", 0.9, 1.06, 0.5, gct_y - 0.5, 2.5, gct_y + 0.5)

    # Join EN, FC and VDD of the clamp and pa_bias on Metal2 in the gap
    # left of both
    clamp_vdd = clamp_y + clamp_rows()["vdd_bottom"] + 0.8
    bias_vdd = bias_y + bias_rows()["vdd_bottom"] + 0.8
    joins = (
        ("Metal1", "Via1", CORE_VSS + 0.34, clamp_vdd, bias_vdd),
        ("Metal3", "Via2", CORE_VSS + 0.75, clamp_y + clamp_track_y("EN"), bias_y + bias_track_y("EN")),
        ("Metal3", "Via2", CORE_VSS + 1.16, clamp_y + clamp_track_y("FC"), bias_y + bias_track_y("FC")),
    )
    for layer, cut, x, y_clamp, y_bias in joins:
        half = 0.8 if layer == "Metal1" else TRACK / 2
        canvas.box("Metal2", x - 0.1, y_bias - 0.25, x + 0.1, y_clamp + 0.25)
        for y in (y_clamp, y_bias):
            canvas.box(layer, x - 0.12 if layer == "Metal1" else x - 0.15, y - half, clamp_x + 0.3, y + half)
            canvas.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # Trace each damper's return through the frame to the pair's strap
    pair_left = pair_x + (pair.vss_left[0] + pair.vss_left[1]) / 2
    pair_right_bar = pair_x + pair_extent()[1] + 3.0 - PAIR_VSS_END / 2
    canvas.meshes = {
        "pa_gct_damper": frame_meshes(
            [turned(bar, lambda x, y: (y, damper.centre - x)) for bar in damper.bars],
            1.0, (left_bar + left_top) / 2, (left_post[0] + left_post[1]) / 2, pair_left,
            (gate_low + gate_high) / 2, gate_jog + CORE_FEED / 2, gate_y + CORE_FEED / 2,
            damper.strap_half, "gate"),
        "pa_decap": frame_meshes(
            [turned(bar, lambda x, y: (right_edge - y, x - decap.centre)) for bar in decap.bars],
            right_edge - 1.0, (right_bar + right_top) / 2, (right_post[0] + right_post[1]) / 2,
            pair_right_bar, (exit_low + exit_high) / 2, drain_jog + CORE_FEED / 2,
            drain_y + CORE_FEED / 2, decap.strap_half, "drain"),
    }

    # Label the ports
    canvas.pin("TopMetal1", "GCT", 0.0, -damper.feed / 2, 2.0, damper.feed / 2)
    canvas.pin("TopMetal1", "DCT", right_edge - 2.0, -decap.feed / 2, right_edge, decap.feed / 2)
    pd_y = clamp_y + clamp_track_y("PD")
    canvas.pin("Metal3", "PD", clamp_x, pd_y - TRACK / 2, clamp_x + 0.6, pd_y + TRACK / 2)
    vdd = clamp_rows()["vdd_bottom"]
    canvas.pin("Metal1", "VDD", clamp_x, clamp_y + vdd, clamp_x + 2.0, clamp_y + vdd + 1.6)
    ibias_y = bias_y + bias_track_y("IBIAS")
    canvas.pin("Metal3", "IBIAS", clamp_x, ibias_y - TRACK / 2, clamp_x + 0.6, ibias_y + TRACK / 2)
    return canvas


def turned(bar, move):
    """A damper bar in the core, its cell turned a quarter by move(x, y)."""
    start = move(*bar.start[:2]) + (bar.start[2],)
    end = move(*bar.end[:2]) + (bar.end[2],)
    size = (bar.size[1], bar.size[0], bar.size[2])
    return loop.Bar(bar.name, start, end, size, bar.closing)


def frame_meshes(damper, entry_x, bar_y, post_x, strap_x, exit_y, jog_x, port_y, strap_half, feed):
    """The damper's loop closed at the pair's strap, one mesh for each half of the frame.

    The VSS current leaves the damper's strap, splits between the frame's
    two halves and meets again on the post beside the pair, which it joins
    on the strap stub. The loop is closed through the pair's feed on that
    half back to the port and across the port edge. The feeds and the
    windings are modelled elsewhere, so their bars close the loop only.
    """
    frame_z, frame_t = (STACK_Z["Metal1"][0] + STACK_Z["Metal5"][1]) / 2, 4.5
    stub_z, stub_t = (STACK_Z["Metal1"][0] + STACK_Z["Metal3"][1]) / 2, 2.44
    feed_z, feed_t = z_mid("TopMetal2"), z_thick("TopMetal2")
    side = 1.0 if strap_x > entry_x else -1.0
    frame_x = entry_x + side * 0.5
    meshes = []
    for sign in (1.0, -1.0):
        y_bar, y_exit, y_port = sign * bar_y, sign * exit_y, sign * port_y
        half = "upper" if sign > 0 else "lower"
        frame = [
            loop.Bar("strap into frame", (entry_x, 0, z_mid("Metal5")), (entry_x, 0, frame_z),
                     (CORE_VSS, 2 * strap_half, 0)),
            loop.Bar("strap to frame edge", (entry_x, 0, frame_z), (frame_x, 0, frame_z),
                     (0, 2 * strap_half, frame_t)),
            loop.Bar(f"frame edge, {half}", (frame_x, 0, frame_z), (frame_x, y_bar, frame_z),
                     (CORE_VSS, 0, frame_t)),
            loop.Bar(f"frame bar, {half}", (frame_x, y_bar, frame_z), (post_x, y_bar, frame_z),
                     (0, CORE_VSS, frame_t)),
            loop.Bar(f"frame post, {half}", (post_x, y_bar, frame_z), (post_x, 0, frame_z),
                     (CORE_VSS, 0, frame_t)),
            loop.Bar("post into stub", (post_x, 0, frame_z), (post_x, 0, stub_z),
                     (CORE_VSS, 2 * PAIR_STRAP, 0)),
            loop.Bar("stub to pair strap", (post_x, 0, stub_z), (strap_x, 0, stub_z),
                     (0, 2 * PAIR_STRAP, stub_t)),
        ]
        closing = [
            ((strap_x, 0, stub_z), (strap_x, 0, feed_z), (PAIR_VSS_END, 2 * PAIR_STRAP, 0)),
            ((strap_x, 0, feed_z), (strap_x, y_exit, feed_z), (PAIR_VSS_END, 0, feed_t)),
            ((strap_x, y_exit, feed_z), (jog_x, y_exit, feed_z), (0, 3.0, feed_t)),
            ((jog_x, y_exit, feed_z), (jog_x, y_port, feed_z), (CORE_FEED, 0, feed_t)),
            ((jog_x, y_port, feed_z), (entry_x, y_port, feed_z), (0, CORE_FEED, feed_t)),
            ((entry_x, y_port, feed_z), (entry_x, 0, feed_z), (2.0, 0, feed_t)),
            ((entry_x, 0, feed_z), (entry_x, 0, z_mid("TopMetal1")), (2.0, 2.0, 0)),
        ]
        names = ("strap up to the feed", "into the feed", "feed to the jog", "feed jog",
                 "feed to the port", "across the port edge", "port to the tap")
        closing = [loop.Bar(f"{feed} {name}, {half}", *bar, closing=True)
                   for name, bar in zip(names, closing)]
        meshes.append((0.5, damper + frame + closing))
    return meshes


# Current density of the pair and its supply paths
#
# The drain side is a tree, so each path's share of the supply current is
# counted from the units behind it. The VSS side is a mesh of straps, risers,
# bars and end bars, solved as a resistor network with each active unit's
# current injected at its own slot and the left post as the return.

# Supply currents in mA: Psat is the sweep's top level at ff_cold, 57.16 mW at
# 1.32 V, and the VSWR 2 figure is the worst phase of a review run
SUPPLIES = (("quiescent", 12.5), ("Psat, ff_cold", 57.16 / 1.32), ("VSWR 2, ff_cold", 54.0))
UNIT_SHARE = 1 / 90            # each of the 90 active units carries an equal share


def active(kind):
    return 1 if kind.startswith("M") else 0


def pair_track_units():
    """Active units behind each drain track of the upper half."""
    rows = pair_rows()
    units = {key: 0 for key in PAIR_DRAIN_TRACKS}
    for column in range(PAIR_COLUMNS):
        drain = PAIR_NETS[rows["U2"][column]][1]
        units["D1" + drain] += active(rows["U1"][column]) + active(rows["U2"][column])
        units["D3" + PAIR_NETS[rows["U3"][column]][1]] += active(rows["U3"][column])
    return units


def vss_network(pair, join_length):
    """The pair's VSS mesh as a resistor network, with each unit's share injected."""
    rows = pair_rows()
    network = current.Network()
    metals = ("Metal2", "Metal3", "Metal4")
    strap = [("Metal1", 2 * PAIR_STRAP)] + [(metal, PAIR_STRAP_UPPER[0]) for metal in metals]
    g2 = [("Metal1", PAIR_G2_STRAP[1] - PAIR_G2_STRAP[0])] + [(metal, PAIR_STRAP_UPPER[1]) for metal in metals]
    strap_end = [("Metal1", 2 * PAIR_STRAP)] + [(metal, 2 * (PAIR_STRAP - 0.06)) for metal in metals]
    g2_end = [("Metal1", PAIR_G2_STRAP[1] - PAIR_G2_STRAP[0])] + [
        (metal, PAIR_G2_STRAP[1] - PAIR_G2_STRAP[0] - 0.12) for metal in metals]
    outer = [("Metal1", PAIR_OUTER_BAR[2] - PAIR_OUTER_BAR[0])] + [
        (metal, PAIR_OUTER_BAR[2] - PAIR_OUTER_BAR[1]) for metal in metals[:2]]
    riser_width = pair_risers()[0][1] - pair_risers()[0][0]
    riser = [(metal, riser_width) for metal in ("Metal1",) + metals]
    end_bar = [(metal, PAIR_VSS_END) for metal in METALS[:5]]
    ends = {"L": pair.vss_left[0] + PAIR_VSS_END / 2, "R": pair.length - PAIR_VSS_END / 2}
    rise = {side: (x1 + x2) / 2 for side, (x1, x2) in zip(("rl", "rr"), pair_risers())}
    column_x = [pair_slot_x(column) + PAIR_ACTIVE / 2 for column in range(PAIR_COLUMNS)]
    half = PAIR_COLUMNS // 2
    levels = {"C": 0.0, "G": sum(PAIR_G2_STRAP) / 2, "O": (PAIR_OUTER_BAR[1] + PAIR_OUTER_BAR[2]) / 2}

    def chain(path, nodes, layers, gap_layers=None, gap=None, end_layers=None):
        for (x1, a), (x2, b) in zip(nodes, nodes[1:]):
            use = gap_layers if gap is not None and (a, b) == gap else layers
            if end_layers is not None and x2 <= pair_wide_end():
                use = end_layers
            network.bar(path, a, b, use, x2 - x1)

    # Straps and bars along x
    left = [(column_x[c], ("C", c)) for c in range(half)]
    right = [(column_x[c], ("C", c)) for c in range(half, PAIR_COLUMNS)]
    chain("centre strap", [(ends["L"], ("E", "L", "C"))] + left + [(rise["rl"], ("C", "rl"))], strap,
          end_layers=strap_end)
    chain("centre strap", [(rise["rr"], ("C", "rr"))] + right + [(ends["R"], ("E", "R", "C"))], strap)
    for h in (1, -1):
        nodes = ([(ends["L"], ("E", "L", "G", h))] + [(column_x[c], ("G", h, c)) for c in range(half)]
                 + [(rise["rl"], ("G", h, "rl")), (rise["rr"], ("G", h, "rr"))]
                 + [(column_x[c], ("G", h, c)) for c in range(half, PAIR_COLUMNS)]
                 + [(ends["R"], ("E", "R", "G", h))])
        chain("G2 strap", nodes, g2, g2[:1], (("G", h, "rl"), ("G", h, "rr")), g2_end)
        chain("outer bar", [(ends["L"], ("E", "L", "O", h))] + [(column_x[c], ("O", h, c)) for c in range(half)]
              + [(rise["rl"], ("O", h, "rl")), (rise["rr"], ("O", h, "rr"))]
              + [(column_x[c], ("O", h, c)) for c in range(half, PAIR_COLUMNS)]
              + [(ends["R"], ("E", "R", "O", h))], outer)

        # Row 3's source strips, from the G2 strap through the unit to the outer bar
        for column in range(PAIR_COLUMNS):
            count = len(unit_strips(rows["U3"][column], "SD")[0])
            if not count:
                continue
            strips = [("Metal1", 0.16)] * count
            finger_middle = PAIR_ROWS[2][2] + PAIR_FINGER / 2
            network.bar("row 3 source strips", ("G", h, column), ("S", h, column), strips,
                        finger_middle - levels["G"])
            network.bar("row 3 source strips", ("S", h, column), ("O", h, column), strips,
                        PAIR_OUTER_BAR[0] - finger_middle)

        # Risers and end bars along y
        for side in ("rl", "rr"):
            network.bar("riser", ("C", side), ("G", h, side), riser, levels["G"])
            network.bar("riser", ("G", h, side), ("O", h, side), riser, levels["O"] - levels["G"])
        for side in ("L", "R"):
            network.bar("end bar", ("E", side, "C"), ("E", side, "G", h), end_bar, levels["G"])
            network.bar("end bar", ("E", side, "G", h), ("E", side, "O", h), end_bar, levels["O"] - levels["G"])

        # Join the left end bar to the frame's post, a slice of the join for each level
        middle = (levels["G"] + levels["O"]) / 2
        for key, height in (("G", middle - levels["G"] / 2), ("O", PAIR_OUTER_BAR[2] - middle)):
            network.bar("VSS join to the frame", ("E", "L", key, h), "post",
                        [(metal, height) for metal in METALS[:5]], join_length)
    network.bar("VSS join to the frame", ("E", "L", "C"), "post",
                [(metal, levels["G"]) for metal in METALS[:5]], join_length)

    # Inject each active unit's share at its slot
    injections = {}
    for column in range(PAIR_COLUMNS):
        injections[("C", column)] = 2 * active(rows["U1"][column]) * UNIT_SHARE
        for h in (1, -1):
            injections[("G", h, column)] = active(rows["U2"][column]) * UNIT_SHARE
            if active(rows["U3"][column]):
                injections[("S", h, column)] = UNIT_SHARE
    return network, injections


def current_rows(pair, core):
    """Rows of (path, drawn, share of the supply current, limit in mA)."""
    rows = []
    per_finger = UNIT_SHARE / 5
    strip_contacts = 17
    rows.append(("Source and drain strip of two fingers", "Metal1, 0.16 um",
                 2 * per_finger, current.metal_capacity([("Metal1", 0.16)])))
    rows.append(("Contacts of a strip", f"{strip_contacts} contacts",
                 2 * per_finger, current.cut_capacity("Cont", strip_contacts)))

    # Drain side, one side of the pair
    stacks = pair.stacks
    via1 = min(min(vias) for _, vias in stacks)
    rows.append(("Drain strip to Metal2", f"{via1} Via1 a strip", 2 * per_finger,
                 current.cut_capacity("Via1", via1)))
    for cut in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        count = min(counts[cut] for counts, _ in stacks)
        rows.append((f"Drain stack of a unit and its linked neighbour, {cut}", f"{count} {cut}",
                     2 * UNIT_SHARE, current.cut_capacity(cut, count)))
    tracks = pair_track_units()
    exit_units = tracks["D1A"]
    busiest = max(tracks.values())
    side_units = sum(tracks.values())
    rows.append(("Drain track", "TopMetal2, 2 um", busiest * UNIT_SHARE,
                 current.metal_capacity([("TopMetal2", 2.0)])))
    rows.append(("Drain track to its collector", f"{pair.collector_vias} TopVia2", busiest * UNIT_SHARE,
                 current.cut_capacity("TopVia2", pair.collector_vias)))
    lower = tracks["D1B"] + tracks["D3B"]
    rows.append(("Drain collector", f"TopMetal1, {PAIR_DRAIN_COLLECTOR:g} um",
                 max(lower, tracks["D3A"]) * UNIT_SHARE,
                 current.metal_capacity([("TopMetal1", PAIR_DRAIN_COLLECTOR)])))
    rows.append(("Drain collector to the exit track", f"{pair.collector_vias} TopVia2",
                 (side_units - exit_units) * UNIT_SHARE, current.cut_capacity("TopVia2", pair.collector_vias)))
    rows.append(("Drain exit to the port feed", "TopMetal2, 2 um", 0.5,
                 current.metal_capacity([("TopMetal2", 2.0)])))
    rows.append(("DP and DN port feed", f"TopMetal1 and TopMetal2, {CORE_FEED:g} um", 0.5,
                 current.metal_capacity([("TopMetal1", CORE_FEED), ("TopMetal2", CORE_FEED)])))

    # Source side: strap vias, then the mesh
    density = min(pair.strap_vias)
    rows.append(("Strap vias between Metal1 and Metal4, per slot", f"{int(density * PAIR_PITCH)} of each",
                 2 * UNIT_SHARE, current.cut_capacity("Via1", int(density * PAIR_PITCH))))
    network, injections = vss_network(pair, core.join_length)
    upper = [f"Metal2 to Metal4 {width:g} um (1.48 um in the first three slots)" for width in PAIR_STRAP_UPPER]
    drawn = {"centre strap": f"Metal1 1.6 um, {upper[0]}",
             "G2 strap": f"Metal1 1.6 um, {upper[1]}, Metal1 alone between the risers",
             "outer bar": f"Metal1 to Metal3, {PAIR_OUTER_BAR[2] - PAIR_OUTER_BAR[0]:.2f} um",
             "riser": "Metal1 to Metal4, 2.1 um",
             "row 3 source strips": "Metal1, 0.16 um, two or three a unit", "end bar": "Metal1 to Metal5, 2.4 um",
             "VSS join to the frame": f"Metal1 to Metal5, {2 * PAIR_OUTER_BAR[2]:g} um"}
    for path, (share, capacity) in network.solve(injections, "post").items():
        rows.append((path[0].upper() + path[1:], drawn[path], share, capacity))
    total = current.metal_capacity([(metal, core.return_width) for metal in METALS])
    rows.append(("Frame post and stub to the VSS port", f"Metal1 to TopMetal2, {core.return_width:g} um",
                 1.0, total))
    crossing = current.metal_capacity([(metal, core.return_width) for metal in METALS[:6]])
    rows.append(("Frame post under the gate feeds", f"Metal1 to TopMetal1, {core.return_width:g} um",
                 0.5, crossing))
    return rows


def clamp_rows():
    """Row heights of pa_clamp, as draw_clamp sets them."""
    channel = 5.6
    channel_top = channel + TRACK_PITCH * len(CLAMP_TRACKS)
    p_bottom = channel_top + 0.9
    tallest = max(device[2] / device[4] for device in CLAMP_FLOOR if device[1] == "p")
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
    decap, _ = draw_decap(layout)
    damper, _ = draw_gct_damper(layout)
    clamp = draw_clamp(layout)
    bias = draw_bias(layout, bias_drops(damper, clamp))
    pair = draw_pair(layout)
    core = draw_core(layout, pair, damper, decap, clamp, bias)
    for canvas in (decap, damper, clamp, bias, pair, core):
        box = canvas.cell.dbbox()
        print(f"{canvas.name:<14} {box.width():7.1f} x {box.height():6.1f} um")

    # Estimate the damper loops, closed at the pair's strap
    for name, canvas in (("pa_decap", decap), ("GCT damper", damper)):
        value = loop.loop_inductance(canvas.bars + [canvas.entry])
        print(f"{name}: closed at its entry, {value * 1e12:.1f} pH")
    estimates = {
        "pa_decap": loop.report("pa_decap, DCT to the pair's VSS", core.meshes["pa_decap"]),
        "pa_gct_damper": loop.report("GCT damper, GCT to the pair's VSS", core.meshes["pa_gct_damper"]),
    }

    # Check the current density of every supply path
    rows = current_rows(pair, core)
    lines = current.table(rows, SUPPLIES)
    print("\n".join(lines))
    for failure in current.failures(rows, SUPPLIES):
        print(f"over the limit: {failure}")

    # Write each part, the core and the estimates
    for canvas in (decap, damper, clamp, bias, pair, core):
        write_cell(layout, canvas.cell, os.path.join(OUT, f"{canvas.name}.gds"))
    path = os.path.join(OUT, "loop_inductance.json")
    with open(path, "w") as handle:
        json.dump({name: {"loop_h": value, "bars": sum(len(bars) for _, bars in core.meshes[name])}
                   for name, value in estimates.items()}, handle, indent=1)
    print(f"wrote {os.path.relpath(path, ROOT)}")
    path = os.path.join(OUT, "current_density.rst")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {os.path.relpath(path, ROOT)}")


main()
