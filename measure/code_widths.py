#!/usr/bin/env python3
# =============================================================================
# code_widths.py  --  codes and code widths of a converter sweep
# =============================================================================
"""Reads a run of evenly spaced inputs in the files that adc_codes.py reads,
and prints each input's code, each code's width and the missing codes.

A code's width is the number of inputs that gave it times the input step, in
LSB. The lowest and the highest code seen are cut by the ends of the sweep, so
the widest and narrowest figures cover the codes between them only.
"""

import argparse
import os
import sys
from collections import Counter

import adc_codes
from adc_codes import RunError

STEP_TOLERANCE = 1e-3


# -----------------------------------------------------------------------------
# Widths
# -----------------------------------------------------------------------------
def input_step(levels):
    """Step of an ascending, evenly spaced sweep, in the unit of levels."""
    if len(levels) < 3:
        raise RunError(f"{len(levels)} inputs, a sweep needs at least 3")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not step > 0:
        raise RunError("the inputs do not rise")
    for index in range(1, len(levels)):
        if abs(levels[index] - levels[index - 1] - step) > STEP_TOLERANCE * step:
            raise RunError(f"inputs {index} and {index + 1} are not one step apart")
    return step


def code_widths(levels, codes):
    """Return (step, widths of the codes seen, missing codes) of a sweep."""
    if len(levels) != len(codes):
        raise RunError(f"{len(codes)} codes for {len(levels)} inputs")
    step = input_step(levels)
    counts = Counter(codes)
    lowest, highest = min(codes), max(codes)
    widths = {code: counts[code] * step for code in sorted(counts)}
    missing = [code for code in range(lowest + 1, highest) if code not in counts]
    return step, widths, missing


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="code widths of a converter sweep")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments[1:])
    if not options.folder:
        print("code_widths: no run folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2

    try:
        settings, inputs = adc_codes.read_inputs(os.path.join(options.folder, adc_codes.INPUTS_FILE))
        time, traces = adc_codes.read_logic(os.path.join(options.folder, adc_codes.LOGIC_FILE))
        results = adc_codes.conversions(settings, inputs, time, traces)
        levels = [value / settings["lsb"] for value in inputs]
        codes = [code for code, _, _ in results]
        step, widths, missing = code_widths(levels, codes)
    except RunError as error:
        print(f"code_widths: {error}", file=sys.stderr)
        return 1

    for level, code in zip(levels, codes):
        print(f"input {level:+.2f} LSB: code {code}")
    lowest, highest = min(widths), max(widths)
    for code in range(lowest, highest + 1):
        if code in missing:
            print(f"code {code}: missing")
        elif code in (lowest, highest):
            print(f"code {code}: {widths[code]:.2f} LSB, cut by the end of the sweep")
        else:
            print(f"code {code}: {widths[code]:.2f} LSB")

    inner = [widths.get(code, 0.0) for code in range(lowest + 1, highest)]
    print(f"step_lsb = {step:.4f}")
    print(f"missing_codes = {len(missing)}")
    if inner:
        print(f"widest_code_lsb = {max(inner):.2f}")
        print(f"narrowest_code_lsb = {min(inner):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
