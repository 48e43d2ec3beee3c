#!/usr/bin/env python3
# =============================================================================
# figure_lines.py  --  figures that a deck prints as name = value
# =============================================================================
import math
import re

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, source, error):
    """Return {name: value} for each of names, printed exactly once in text.
    A missing, garbled, infinite or repeated figure raises error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise error(f"{source}: garbled figure line: {line.strip()}")
        if not math.isfinite(value):
            raise error(f"{source}: {name} is not finite")
        if name in found:
            raise error(f"{source}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{source}: missing {' '.join(missing)}")
    return found
