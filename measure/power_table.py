#!/usr/bin/env python3
# =============================================================================
# power_table.py  --  power by supply and block, as a datasheet table
# =============================================================================
"""Reads the converting and idle runs of one signoff sim folder at each corner
and writes the power of each supply, switching and static, as an .rst
fragment.

The converting runs are the adc_dc deck, run under the bench name
adc_dc_power so that no row judges them at corners the rows do not name.
Static power is adc_idle's draw with start held low. Switching power is the
draw over whole conversions less the static power.
"""

import argparse
import os
import re
import sys
import textwrap

import figure_lines

CONVERTING_BENCH = "adc_dc_power"
IDLE_BENCH = "adc_idle"
DRAWN_CELLS = ["sample_switch", "dac_array", "dac_driver", "comparator", "level_shifter"]

# supply, block, adc_dc figure, adc_idle figure
SUPPLIES = [
    ("vdd",   "comparator",    "comparator_nw", "idle_comparator_nw"),
    ("vrefp", "reference",     "reference_nw",  "idle_reference_nw"),
    ("vdig",  "level shifter", "shift_nw",      "idle_shift_nw"),
    ("vdig",  "drive",         "drive_nw",      "idle_drive_nw"),
]
ROW_BLOCKS = ["comparator", "reference", "level shifter"]
ROW_FIGURE = "power_nw"

# The bench prints six significant digits of each piece and of their sum.
SUM_TOLERANCE = 1e-4

CONVERSION_RATE = 50e3

# joins a figure to its unit when the notes are wrapped
KEEP = "\x00"

CONDITIONS_LINE = re.compile(r"^\*\s*run at\s+(.+)$")
VDIG_LINE = re.compile(r"^\.param\s+vdig\s*=\s*(\S+)\s*$", re.IGNORECASE)
VREF_LINE = re.compile(r"^\.param\s+vref\s*=\s*(\S+)\s*$", re.IGNORECASE)


class RunError(Exception):
    pass


# -----------------------------------------------------------------------------
# Run files
# -----------------------------------------------------------------------------
def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")


def read_figures(path, names):
    """Return {name: value} for each of names, printed exactly once."""
    return figure_lines.read_figures(read_text(path), names, path, RunError)


def check_extracted(path):
    text = read_text(path)
    plain = [cell for cell in DRAWN_CELLS
             if not re.search(rf"^\*\s*{cell}, extracted by Magic\s*$", text, re.MULTILINE)]
    if plain:
        raise RunError(f"not extracted in {path}: {' '.join(plain)}")


def read_conditions(path):
    """Return the corner's conditions line, vdig and vref from a run deck."""
    conditions = vdig = vref = None
    for line in read_text(path).splitlines():
        if conditions is None and (match := CONDITIONS_LINE.match(line)):
            conditions = match.group(1).strip()
        elif vdig is None and (match := VDIG_LINE.match(line)):
            vdig = match.group(1)
        elif vref is None and (match := VREF_LINE.match(line)):
            vref = match.group(1)
    if conditions is None or vdig is None or vref is None:
        raise RunError(f"no corner conditions, vdig or vref in {path}")
    try:
        vdig, vref = float(vdig), float(vref)
    except ValueError:
        raise RunError(f"garbled vdig or vref in {path}")
    if not vref > 0:
        raise RunError(f"vref must be positive in {path}")
    return conditions, vdig, vref


def run_folder(runs, bench, corner):
    folder = os.path.join(runs, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise RunError(f"no run of {bench} at {corner} in {runs}")
    return folder


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------
def corner_power(runs, corner):
    """Return the corner's conditions and {block: (switching, static)} in nW."""
    converting_folder = run_folder(runs, CONVERTING_BENCH, corner)
    idle_folder = run_folder(runs, IDLE_BENCH, corner)
    for folder in (converting_folder, idle_folder):
        check_extracted(os.path.join(folder, "cells.spice"))

    conditions, vdig, vref = read_conditions(os.path.join(converting_folder, "run.sp"))
    if read_conditions(os.path.join(idle_folder, "run.sp")) != (conditions, vdig, vref):
        raise RunError(f"{CONVERTING_BENCH} and {IDLE_BENCH} ran at different "
                       f"conditions at {corner}")

    converting = read_figures(os.path.join(converting_folder, "run.log"),
                              [row[2] for row in SUPPLIES] + [ROW_FIGURE])
    idle = read_figures(os.path.join(idle_folder, "run.log"), [row[3] for row in SUPPLIES])

    row_sum = sum(converting[name] for _, block, name, _ in SUPPLIES if block in ROW_BLOCKS)
    if abs(row_sum - converting[ROW_FIGURE]) > SUM_TOLERANCE * abs(converting[ROW_FIGURE]):
        raise RunError(f"at {corner} the blocks sum to {row_sum:.4g} nW "
                       f"and {ROW_FIGURE} is {converting[ROW_FIGURE]:.6g}")

    power = {}
    for _, block, converting_name, idle_name in SUPPLIES:
        switching = converting[converting_name] - idle[idle_name]
        if not switching > 0:
            raise RunError(f"{block} at {corner} draws no more converting "
                           f"({converting[converting_name]:.4g} nW) than idle "
                           f"({idle[idle_name]:.4g} nW)")
        power[block] = (switching, idle[idle_name])
    return {"conditions": conditions, "vdig": vdig, "vref": vref,
            "power": power, "row": converting[ROW_FIGURE]}


# -----------------------------------------------------------------------------
# Fragment
# -----------------------------------------------------------------------------
def simple_table(header_rows, rows, widths, spans=None):
    """An .rst simple table. spans, if given, is a first header row of
    (text, columns covered) pairs, ruled with dashes beneath."""
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        text = "  ".join(cell.ljust(width) for cell, width in zip(cells, widths))
        return text.rstrip()

    lines = [rule]
    if spans:
        span_cells, span_widths = [], []
        column = 0
        for cell, count in spans:
            span_cells.append(cell)
            span_widths.append(sum(widths[column:column + count]) + 2 * (count - 1))
            column += count
        lines.append("  ".join(cell.ljust(width) for cell, width
                               in zip(span_cells, span_widths)).rstrip())
        lines.append("  ".join("-" * width for width in span_widths))
    lines += [line(cells) for cells in header_rows]
    lines.append(rule)
    lines += [line(cells) for cells in rows]
    lines.append(rule)
    return lines


def fragment(results, corners, command):
    label_width = 26
    number_width = 9

    spans = [("Corner", 1)] + [(corner, 2) for corner in corners]
    widths = [label_width] + [max(number_width, (len(corner) + 1) // 2)
                              for corner in corners for _ in range(2)]
    header = [["Supply, block"] + ["Switching", "Static"] * len(corners)]

    def cells(switching, static):
        return [f"{switching:.1f}", f"{static:.2f}"]

    rows = []
    for supply, block, _, _ in SUPPLIES:
        row = [f"{supply}, {block}"]
        for corner in corners:
            row += cells(*results[corner]["power"][block])
        rows.append(row)
        if block == ROW_BLOCKS[-1]:
            row = ["sum, power row"]
            for corner in corners:
                power = results[corner]["power"]
                row += cells(sum(power[name][0] for name in ROW_BLOCKS),
                             sum(power[name][1] for name in ROW_BLOCKS))
            rows.append(row)

    conditions = simple_table([["Corner", "Conditions", "vdig (V)"]],
                              [[corner, results[corner]["conditions"],
                                f"{results[corner]['vdig']:.2f}"] for corner in corners],
                              [max(len(corner) for corner in corners + ["Corner"]),
                               max(len(results[corner]["conditions"]) for corner in corners),
                               8])

    typical = corners[0]
    power = results[typical]["power"]
    reference = sum(power["reference"])
    share = 100 * reference / results[typical]["row"]
    charge_pc = reference * 1e-9 / results[typical]["vref"] / CONVERSION_RATE * 1e12
    totals = [f"{results[corner]['row']:.1f}{KEEP}nW at {corner}" for corner in corners]
    totals = totals[0] if len(totals) == 1 else ", ".join(totals[:-1]) + " and " + totals[-1]
    notes = (
        f"The power row's figure (power_nw of the adc_dc deck) is {totals}. "
        f"At {typical} the reference takes {share:.0f}{KEEP}% of it, {charge_pc:.2f}{KEEP}pC "
        f"from vrefp a conversion. Switching power is the average draw over 15 "
        f"conversions of the 16 DC inputs less the idle draw, in which start is "
        f"held low and the comparator stays in reset (adc_idle). Both benches ran "
        f"through ``signoff{KEEP}sim{KEEP}records/power.toml`` ({command}) on the extracted "
        f"sample switches, arrays, drivers, comparator and level shifter, with the "
        f"kit's logic cells as schematics. The corners ran at the following "
        f"conditions."
    )

    text = [
        ".. " + "=" * 76,
        ".. power_table.inc  --  power by supply and block",
        ".. " + "=" * 76,
        f".. Generated by measure/power_table.py from the runs of {command}. Do not edit.",
        "",
    ]
    text += simple_table(header, rows, widths, spans)
    text += [""] + [line.replace(KEEP, " ") for line in textwrap.wrap(notes, 78)] + [""]
    text += conditions
    return "\n".join(text) + "\n"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="power by supply and block")
    parser.add_argument("runs", help="signoff sim output folder of adc_dc and adc_idle")
    parser.add_argument("--corner", action="append", required=True,
                        help="corner to table, typical first")
    parser.add_argument("--out", required=True, help=".rst fragment to write")
    parser.add_argument("--command", default="make power",
                        help="command named in the fragment's first line")
    options = parser.parse_args(arguments[1:])

    corners = list(dict.fromkeys(options.corner))
    try:
        results = {corner: corner_power(options.runs, corner) for corner in corners}
    except RunError as error:
        print(f"power_table: {error}, so no table is written", file=sys.stderr)
        return 1

    text = fragment(results, corners, options.command)
    with open(options.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    print(f"table written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
