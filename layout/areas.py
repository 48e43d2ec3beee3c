#!/usr/bin/env python3
# =============================================================================
# areas.py  --  drawn block areas and their sum in the core
# =============================================================================
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# instances of each drawn block in the analog core
INSTANCES = {
    "dac_array":     2,
    "sample_switch": 2,
    "dac_driver":    14,
    "comparator":    1,
    "level_shifter": 1,
}


def block_area(folder, cell):
    path = os.path.join(folder, cell, "report.json")
    with open(path) as handle:
        figures = json.load(handle)["figures"]
    key = f"{cell}.area_um2"
    if key not in figures:
        raise SystemExit(f"areas: {path} has no {key}")
    area = float(figures[key])
    if not area > 0:
        raise SystemExit(f"areas: {key} is not positive in {path}")
    return area


def main(arguments):
    folder = arguments[0] if arguments else os.path.join(ROOT, "build", "signoff")
    total = 0.0
    for cell, count in INSTANCES.items():
        area = block_area(folder, cell)
        total += count * area
        print(f"{cell:14s} {area:10.1f} um2 x {count:2d} = {count * area:10.1f} um2")
    print(f"{'sum':14s} {total:10.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
