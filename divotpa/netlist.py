"""Parameter values read from SPICE files."""

import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def parse_value(text):
    """Read a SPICE number such as 2.8n, 300f or 1e-9."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_params(path, subckt=None):
    """Return the .param values of a file, or of one subcircuit in it."""
    lines = Path(path).read_text().splitlines()
    inside = subckt is None
    found = False
    params = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and subckt is not None:
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            found = found or inside
        elif head == ".ends":
            inside = subckt is None
        elif head == ".param" and inside:
            for item in words[1:]:
                name, sign, value = item.partition("=")
                if not sign:
                    raise ValueError(f"{path}: unreadable .param item {item!r}")
                params[name.lower()] = parse_value(value)
    if subckt is not None and not found:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    if not params:
        raise ValueError(f"{path}: no .param values")
    return params
