#!/usr/bin/env python3
# =============================================================================
# dac_linearity.py  --  DNL and end-transition error from DAC weights
# =============================================================================
"""DNL and end-transition error of the set-and-down conversion.

The weights file holds one line "vref VOLTS" and one line "SIDE BIT VOLTS"
for each of the seven switched plates of each side (SIDE p or n, BIT 6 to 0).
A weight is the fall of that side's top plate when the plate is pulled down.

Decision d7 compares VIN with 0. Decision d_i compares VIN with

    L_i = sum over k = i+1 .. 7 of (d_k ? +wP[k-1] : -wN[k-1])

because a fallen P plate lowers the P top plate. The transition into code c,
whose lowest set bit is m, is therefore T(c) = L_m with the upper bits of c,
for c = 1 .. 255. For c = 1 .. 254

    DNL(c) = (T(c+1) - T(c)) / LSB_avg - 1,   LSB_avg = (T(255) - T(1)) / 254

so a code that is missing or reversed reads -1 or less. The end-transition
error is the error of T(255) or T(1) against the ideal LSB of 2 vref / 256,
with T(255) ideally +127 LSB and T(1) ideally -127 LSB. Of the two ends the
one further from ideal is reported, positive when its transition lies
further from zero than ideal. It is printed as gain_error_lsb but is not the
gain error. The span T(255) - T(1) misses 254 LSB by the sum of both ends'
errors, which is about twice the reported one when the two sides' weights
agree.
"""

import math
import os
import sys

BITS = 7
CODES = 256
DNL_LIMIT = 0.5
FILE_NAME = "dac_weights.txt"


class WeightsError(Exception):
    pass


# -----------------------------------------------------------------------------
# Weights file
# -----------------------------------------------------------------------------
def read_weights(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WeightsError(f"cannot read {path}: {error.strerror}")

    vref = None
    weights = {"p": [None] * BITS, "n": [None] * BITS}
    for fields in lines:
        try:
            if len(fields) == 2 and fields[0] == "vref" and vref is None:
                vref = float(fields[1])
                if not vref > 0 or not math.isfinite(vref):
                    raise ValueError
                continue
            side, bit, value = fields
            bit = int(bit)
            value = float(value)
        except ValueError:
            raise WeightsError(f"garbled line in {path}: {' '.join(fields)}")
        if side not in weights or not 0 <= bit < BITS or not math.isfinite(value):
            raise WeightsError(f"garbled line in {path}: {' '.join(fields)}")
        if weights[side][bit] is not None:
            raise WeightsError(f"weight {side}{bit} given twice in {path}")
        weights[side][bit] = value

    if vref is None:
        raise WeightsError(f"no vref line in {path}")
    missing = [f"{side}{bit}" for side in "pn" for bit in range(BITS)
               if weights[side][bit] is None]
    if missing:
        raise WeightsError(f"weights missing in {path}: {' '.join(missing)}")
    return vref, weights["p"], weights["n"]


# -----------------------------------------------------------------------------
# Transitions and linearity
# -----------------------------------------------------------------------------
def transition(code, weights_p, weights_n):
    lowest = (code & -code).bit_length() - 1
    level = 0.0
    for k in range(lowest + 1, BITS + 1):
        if (code >> k) & 1:
            level += weights_p[k - 1]
        else:
            level -= weights_n[k - 1]
    return level


def linearity(vref, weights_p, weights_n):
    """Return (DNL by code, worst |DNL|, end-transition error), all in LSB."""
    levels = {code: transition(code, weights_p, weights_n) for code in range(1, CODES)}
    lsb_average = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    if not lsb_average > 0:
        raise WeightsError("end transitions are reversed, so no LSB can be formed")

    dnl = {code: (levels[code + 1] - levels[code]) / lsb_average - 1
           for code in range(1, CODES - 1)}
    worst = max(abs(value) for value in dnl.values())

    lsb = 2 * vref / CODES
    top = levels[CODES - 1] / lsb - (CODES // 2 - 1)
    bottom = -levels[1] / lsb - (CODES // 2 - 1)
    end_error = top if abs(top) >= abs(bottom) else bottom
    return dnl, worst, end_error


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], FILE_NAME)
    else:
        print("dac_linearity: no weights file given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2

    try:
        vref, weights_p, weights_n = read_weights(path)
        dnl, worst, end_error = linearity(vref, weights_p, weights_n)
    except WeightsError as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {worst:.4f}")
    print(f"dnl_pass = {1 if worst <= DNL_LIMIT else 0}")
    print(f"gain_error_lsb = {end_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
