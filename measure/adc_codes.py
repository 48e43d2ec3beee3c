#!/usr/bin/env python3
# =============================================================================
# adc_codes.py  --  output codes and end of conversion from converter runs
# =============================================================================
"""Codes, code errors and end-of-conversion clocks of a converter run.

The deck writes two files in its run folder. adc_inputs.txt holds the lines

    period SECONDS
    threshold VOLTS
    lsb VOLTS
    input VOLTS        (one line for each conversion, in order)

and adc_logic.txt is ngspice wrdata output with one time column and the
columns clk, start, eoc, d7 .. d0 under a header of vector names.

Each code is read half a clock period after its eoc rises. The ideal code
is floor(VIN / LSB + 128), clipped to 0 and 255. The end of conversion is
counted in rising clock edges, from the edge that samples start (edge 0) to
the edge that launches eoc; back to back, the edge that launches one eoc is
edge 0 of the next conversion.
"""

import argparse
import math
import os
import sys

CODES = 256
INPUTS_FILE = "adc_inputs.txt"
LOGIC_FILE = "adc_logic.txt"
BITS = ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
COLUMNS = ["clk", "start", "eoc"] + BITS


class RunError(Exception):
    pass


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def read_inputs(path):
    settings = {}
    inputs = []
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    for fields in lines:
        try:
            name, value = fields
            value = float(value)
        except ValueError:
            raise RunError(f"garbled line in {path}: {' '.join(fields)}")
        if not math.isfinite(value):
            raise RunError(f"garbled line in {path}: {' '.join(fields)}")
        if name == "input":
            inputs.append(value)
        elif name in ("period", "threshold", "lsb") and name not in settings:
            if not value > 0:
                raise RunError(f"{name} must be positive in {path}")
            settings[name] = value
        else:
            raise RunError(f"garbled line in {path}: {' '.join(fields)}")
    missing = [name for name in ("period", "threshold", "lsb") if name not in settings]
    if missing:
        raise RunError(f"missing in {path}: {' '.join(missing)}")
    if not inputs:
        raise RunError(f"no input line in {path}")
    return settings, inputs


def read_logic(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    names = [name.lower() for name in header]
    wanted = {}
    for column in COLUMNS:
        label = f"v({column})"
        if label not in names:
            raise RunError(f"column {label} missing in {path}")
        wanted[column] = names.index(label)
    if len(names) < 2:
        raise RunError(f"no time column in {path}")

    time = []
    traces = {column: [] for column in COLUMNS}
    for fields in rows:
        if len(fields) != len(names):
            raise RunError(f"garbled row in {path}: {' '.join(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"garbled row in {path}: {' '.join(fields)}")
        if time and not values[0] > time[-1]:
            raise RunError(f"time does not increase in {path} at {fields[0]}")
        time.append(values[0])
        for column, index in wanted.items():
            traces[column].append(values[index])
    if len(time) < 2:
        raise RunError(f"too few rows in {path}")
    return time, traces


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
def rising_edges(time, trace, threshold):
    edges = []
    for index in range(1, len(time)):
        low, high = trace[index - 1], trace[index]
        if low < threshold <= high:
            share = (threshold - low) / (high - low)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def level_at(time, trace, instant):
    if not time[0] <= instant <= time[-1]:
        raise RunError(f"no sample at {instant:.6g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span > 0 else 0.0
    return trace[low] + share * (trace[high] - trace[low])


def ideal_code(vin, lsb):
    return min(CODES - 1, max(0, math.floor(vin / lsb + CODES // 2)))


# -----------------------------------------------------------------------------
# Conversions
# -----------------------------------------------------------------------------
def conversions(settings, inputs, time, traces):
    """Return a list of (code, ideal, clocks), one for each input."""
    threshold = settings["threshold"]
    period = settings["period"]
    clocks = rising_edges(time, traces["clk"], threshold)
    starts = rising_edges(time, traces["start"], threshold)
    ends = rising_edges(time, traces["eoc"], threshold)
    if not starts:
        raise RunError("start never rises")
    if len(ends) < len(inputs):
        raise RunError(f"{len(ends)} ends of conversion for {len(inputs)} inputs")

    edge_zero = next((edge for edge in clocks if edge > starts[0]), None)
    if edge_zero is None:
        raise RunError("no clock edge after start")

    results = []
    for vin, end in zip(inputs, ends):
        count = sum(1 for edge in clocks if edge_zero < edge <= end)
        code = 0
        for bit in BITS:
            code = 2 * code + (1 if level_at(time, traces[bit], end + period / 2) > threshold else 0)
        results.append((code, ideal_code(vin, settings["lsb"]), count))
        edge_zero = max(edge for edge in clocks if edge <= end)
    return results


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="codes of a converter run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--error-name", default="code_error_lsb")
    options = parser.parse_args(arguments[1:])
    if not options.folder:
        print("adc_codes: no run folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2

    try:
        settings, inputs = read_inputs(os.path.join(options.folder, INPUTS_FILE))
        time, traces = read_logic(os.path.join(options.folder, LOGIC_FILE))
        results = conversions(settings, inputs, time, traces)
    except RunError as error:
        print(f"adc_codes: {error}", file=sys.stderr)
        return 1

    for number, (code, ideal, _) in enumerate(results, start=1):
        print(f"conversion {number}: code {code}, ideal {ideal}")
    worst_error = max(abs(code - ideal) for code, ideal, _ in results)
    worst_clocks = max(clocks for _, _, clocks in results)
    print(f"{options.error_name} = {worst_error}")
    print(f"eoc_clocks = {worst_clocks}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
