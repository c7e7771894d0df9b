# Current density of the drawn paths
"""DC current of each drawn path against the kit's limits at 105 C.

The limits are those of the SG13G2 Process Specification, section 2.15,
Maximum Current Densities (11 years at 105 C). A stack of metals shares a
current in proportion to each layer's conductance, with the typical sheet
resistances of the kit's Magic extraction rules, and a path holds when
every layer of it is within its own limit.
"""

import numpy as np

# mA per um of width, and the narrow-line limit in mA below the width given
METAL_LIMITS = {
    "Metal1": (1.0, 0.36, 0.36), "Metal2": (2.0, 0.3, 0.6), "Metal3": (2.0, 0.3, 0.6),
    "Metal4": (2.0, 0.3, 0.6), "Metal5": (2.0, 0.3, 0.6), "TopMetal1": (15.0, 0.0, 0.0),
    "TopMetal2": (16.0, 0.0, 0.0),
}
CUT_LIMITS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
              "TopVia1": 1.4, "TopVia2": 10.0}
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
             "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}


def layer_limit(layer, width):
    per_um, narrow, absolute = METAL_LIMITS[layer]
    return absolute if width <= narrow else per_um * width


def metal_capacity(layers):
    """Largest current in mA of a stack [(layer, width um)], each layer within its limit."""
    if not layers:
        raise ValueError("a path with no metal")
    conductance = [width / SHEET_OHM[layer] for layer, width in layers]
    total = sum(conductance)
    return min(layer_limit(layer, width) * total / share
               for (layer, width), share in zip(layers, conductance))


def cut_capacity(cut, count):
    if count < 1:
        raise ValueError(f"a path with no {cut}")
    return CUT_LIMITS[cut] * count


def conductance_per_um(layers):
    """Siemens times um of a stack, for a length in um."""
    return sum(width / SHEET_OHM[layer] for layer, width in layers)


class Network:
    """A resistor network of metal bars, solved for the current of every bar."""

    def __init__(self):
        self.nodes = {}
        self.bars = []

    def node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def bar(self, path, a, b, layers, length):
        if length <= 0:
            raise ValueError(f"{path}: a bar of no length between {a} and {b}")
        self.bars.append((path, self.node(a), self.node(b), conductance_per_um(layers) / length,
                          metal_capacity(layers)))

    def solve(self, injections, ground):
        """Worst current in each path (mA) for currents in mA injected at nodes."""
        count = len(self.nodes)
        matrix = np.zeros((count, count))
        for _, a, b, g, _ in self.bars:
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        source = np.zeros(count)
        for name, current in injections.items():
            source[self.nodes[name]] += current
        keep = [index for index in range(count) if index != self.nodes[ground]]
        voltage = np.zeros(count)
        voltage[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)], source[keep])
        worst = {}
        for path, a, b, g, capacity in self.bars:
            current = abs(g * (voltage[a] - voltage[b]))
            if path not in worst or current / capacity > worst[path][0] / worst[path][1]:
                worst[path] = (current, capacity)
        return worst


def table(rows, supplies):
    """Lines of an RST list-table: path, drawn, and current and ratio at each supply current.

    rows: (path, drawn, current in mA at a supply current of 1 mA, capacity in mA).
    """
    header = ["Path", "Drawn", "Limit (mA)"] + [f"{name} (mA, ratio)" for name, _ in supplies]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 26 30 10 " + " ".join(["12"] * len(supplies)), ""]
    for cells in [header] + [[path, drawn, f"{capacity:.2f}"] + [
            f"{share * supply:.2f}, {share * supply / capacity:.2f}" for _, supply in supplies]
            for path, drawn, share, capacity in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def failures(rows, supplies):
    return [f"{path} at {name}: {share * supply:.2f} mA against {capacity:.2f} mA"
            for path, _, share, capacity in rows for name, supply in supplies
            if share * supply > capacity]
