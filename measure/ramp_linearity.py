#!/usr/bin/env python3
# =============================================================================
# ramp_linearity.py  --  DNL and INL from the codes of a slow ramp
# =============================================================================
"""DNL and INL of every code from a code-density histogram of a slow ramp.

The ramp must overdrive both ends, so codes 0 and 255 collect the overdrive
and are left out. The LSB is the average count of codes 1 to 254, and

    DNL(c) = h(c) / h_avg - 1

for c = 1 .. 254, so a missing code reads -1. The transition into code c + 1
lies at the summed counts of codes 1 to c, and the INL of code c is the error
of that upper transition against the line through the first and last
transitions (end-point fit). This is the running sum of DNL(1) .. DNL(c),
and INL(254) is 0.
"""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402

CODES = sndr.CODES
INNER = CODES - 2
MIN_HITS = 8


class RampError(Exception):
    pass


# -----------------------------------------------------------------------------
# Histogram and linearity
# -----------------------------------------------------------------------------
def histogram(codes):
    try:
        values = sndr.check_codes(codes)
    except sndr.CodesError as error:
        raise RampError(str(error))
    return numpy.bincount(values, minlength=CODES)


def linearity(codes):
    """Return DNL and INL of codes 1 to 254 (arrays in LSB) and the count of missing codes."""
    hits = histogram(codes)
    for end in (0, CODES - 1):
        if hits[end] == 0:
            raise RampError(f"the ramp never reaches code {end}, so the end "
                            "transitions are not in the record")

    inner = hits[1:CODES - 1]
    average = inner.sum() / INNER
    if average < MIN_HITS:
        raise RampError(f"{average:.2f} hits a code on average, fewer than {MIN_HITS}")

    dnl = inner / average - 1
    transitions = numpy.cumsum(inner) / average
    inl = transitions - numpy.arange(1, INNER + 1)
    missing = int(numpy.count_nonzero(inner == 0))
    return dnl, inl, missing


def extremes(values):
    """Return (largest, smallest, largest magnitude) of signed values."""
    return float(numpy.max(values)), float(numpy.min(values)), float(numpy.max(numpy.abs(values)))


def write_table(path, dnl, inl):
    try:
        with open(path, "w") as handle:
            handle.write(f"{'code':>4}  {'dnl_lsb':>9}  {'inl_lsb':>9}\n")
            for code, (step, error) in enumerate(zip(dnl, inl), start=1):
                handle.write(f"{code:4d}  {step:9.4f}  {error:9.4f}\n")
    except OSError as error:
        raise RampError(f"cannot write {path}: {error.strerror}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="DNL and INL from the codes of a slow ramp")
    parser.add_argument("codes", help="file of output codes, one a line")
    parser.add_argument("--table", help="file for the DNL and INL of each code")
    options = parser.parse_args(arguments[1:])

    try:
        try:
            codes = sndr.read_codes(options.codes)
        except sndr.CodesError as error:
            raise RampError(str(error))
        dnl, inl, missing = linearity(codes)
        dnl_max, dnl_min, dnl_worst = extremes(dnl)
        inl_max, inl_min, inl_worst = extremes(inl)
        if options.table:
            write_table(options.table, dnl, inl)
    except RampError as error:
        print(f"ramp_linearity: {error}", file=sys.stderr)
        return 1

    print(f"dnl_max_lsb = {dnl_max:.4f}")
    print(f"dnl_min_lsb = {dnl_min:.4f}")
    print(f"dnl_lsb = {dnl_worst:.4f}")
    print(f"inl_max_lsb = {inl_max:.4f}")
    print(f"inl_min_lsb = {inl_min:.4f}")
    print(f"inl_lsb = {inl_worst:.4f}")
    print(f"missing_codes = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
