# Written records for the post tests
import re

import numpy as np


def write(path, t, columns):
    """Write columns over t as an ngspice wrdata file with vector names."""
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row)
                                 for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    """Figures printed as 'name = value' lines."""
    return {name: float(value) for name, value
            in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
