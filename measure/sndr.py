#!/usr/bin/env python3
# =============================================================================
# sndr.py  --  SNDR and ENOB of a coherent sine record
# =============================================================================
"""SNDR, ENOB, SFDR and signal level from the output codes of a coherent sine.

The record holds N codes, one integer from 0 to 255 a line, and the sine
makes exactly K cycles in it, with K below N/2 and coprime with N. No window
is applied, so the signal is bin K alone. DC is left out, and every other bin
up to N/2 is noise and distortion. Bins 1 to N/2 - 1 count twice in the
one-sided power, and the bin at N/2 of an even record once.

ENOB is (SNDR - 1.76) / 6.02 with no correction for the signal level, and the
signal level is the amplitude at bin K against the 128-code amplitude of a
full-scale sine.
"""

import argparse
import math
import re
import sys

import numpy

CODES = 256
FULL_SCALE_CODES = CODES / 2
MIN_RECORD = 1024
INTEGER = re.compile(r"[+-]?[0-9]+")


class CodesError(Exception):
    pass


# -----------------------------------------------------------------------------
# Codes file
# -----------------------------------------------------------------------------
def read_codes(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CodesError(f"cannot read {path}: {error.strerror}")

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if not INTEGER.fullmatch(text):
            raise CodesError(f"garbled line {number} in {path}: {text}")
        code = int(text)
        if not 0 <= code < CODES:
            raise CodesError(f"code {code} out of range 0 to {CODES - 1} "
                             f"at line {number} in {path}")
        codes.append(code)
    if not codes:
        raise CodesError(f"no codes in {path}")
    return codes


def check_codes(codes):
    """Return the codes as an integer array, refusing any outside 0 to 255."""
    values = numpy.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise CodesError("no codes given")
    if not numpy.issubdtype(values.dtype, numpy.integer):
        raise CodesError("codes are not integers")
    if values.min() < 0 or values.max() >= CODES:
        raise CodesError(f"codes out of range 0 to {CODES - 1}")
    return values.astype(numpy.int64)


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------
def check_cycles(cycles, length):
    if length < MIN_RECORD:
        raise CodesError(f"record of {length} codes is shorter than {MIN_RECORD}")
    if not 0 < cycles < length / 2:
        raise CodesError(f"{cycles} cycles is not between 0 and half the record "
                         f"of {length} codes")
    if math.gcd(cycles, length) != 1:
        raise CodesError(f"{cycles} cycles is not coprime with the record of "
                         f"{length} codes, so the sine repeats inside it")


def power_spectrum(codes):
    """One-sided power of bins 0 to N/2, in codes squared."""
    length = len(codes)
    spectrum = numpy.fft.rfft(numpy.asarray(codes, dtype=float)) / length
    power = numpy.abs(spectrum) ** 2
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def sine_figures(codes, cycles):
    """Return sndr_db, enob, sfdr_db and signal_dbfs of a coherent sine."""
    values = check_codes(codes)
    check_cycles(cycles, len(values))
    if values.min() == values.max():
        raise CodesError(f"no signal at bin {cycles}: every code is {values[0]}")
    power = power_spectrum(values)

    signal = power[cycles]
    others = numpy.delete(power[1:], cycles - 1)
    largest = int(numpy.argmax(others))
    spur = others[largest]
    spur_bin = largest + 1 if largest + 1 < cycles else largest + 2
    if spur >= signal:
        raise CodesError(f"no signal at bin {cycles}: bin {spur_bin} holds as much "
                         "power or more")
    noise = others.sum()
    if not noise > 0:
        raise CodesError("the record holds no noise or distortion, so SNDR is unbounded")

    sndr = 10 * math.log10(signal / noise)
    amplitude = math.sqrt(2 * signal)
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10 * math.log10(signal / spur),
        "signal_dbfs": 20 * math.log10(amplitude / FULL_SCALE_CODES),
    }


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="SNDR and ENOB of a coherent sine record")
    parser.add_argument("codes", help="file of output codes, one a line")
    parser.add_argument("--cycles", type=int, required=True,
                        help="sine cycles in the record")
    options = parser.parse_args(arguments[1:])

    try:
        figures = sine_figures(read_codes(options.codes), options.cycles)
    except CodesError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    for name in ("sndr_db", "enob", "sfdr_db", "signal_dbfs"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
