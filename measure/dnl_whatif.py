#!/usr/bin/env python3
# =============================================================================
# dnl_whatif.py  --  DNL at the planned MIM mismatch
# =============================================================================
"""Worst DNL over fixed-seed draws at the planned MIM mismatch.

The kit model that sign-off simulates draws MIM mismatch of 0.47 % over the
square root of the area in um2, while the array was sized for 2.8 %. The
nominal weights of a dac_weights run fix the parasitics of each side's
split network

    t: C6, C5, C4 to their plates, bridge Cb to x, Cp to ground
    x: C3, C2, C1, C0 to their plates, Cpx to ground

in which a falling plate k lowers t by vref Ck Cx / D on t and by
vref Ck Cb / D on x, with Ct and Cx the totals on each node and
D = Ct Cx - Cb^2. The weights fix only ratios, so Cu and the bridge are
taken as the drawn unit, and Cp and Cpx are fitted.
"""

import math
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_linearity  # noqa: E402

BITS = dac_linearity.BITS
UNIT_FF = 300.0
UNIT_AREA_UM2 = 12.1 * 12.1
PLANNED_MISMATCH = 0.028
UNIT_SIGMA = PLANNED_MISMATCH / math.sqrt(UNIT_AREA_UM2)
DRAWS = 40
DRAW_SEED = 2800
FIT_TOLERANCE_LSB = 0.1

# units of each plate, bit 6 to bit 0, then the bridge
PLATE_UNITS = {6: 4, 5: 2, 4: 1, 3: 8, 2: 4, 1: 2, 0: 1}
MSB_BITS = (6, 5, 4)
UNITS = sum(PLATE_UNITS.values()) + 1


class WhatIfError(Exception):
    pass


# -----------------------------------------------------------------------------
# Charge network
# -----------------------------------------------------------------------------
def network_weights(vref, plates, bridge, cp, cpx):
    """Weights of bits 0 to 6 for plate capacitances indexed by bit."""
    c_top = sum(plates[bit] for bit in MSB_BITS) + bridge + cp
    c_lsb = sum(plates[bit] for bit in range(BITS) if bit not in MSB_BITS) + bridge + cpx
    determinant = c_top * c_lsb - bridge * bridge
    if not determinant > 0:
        raise WhatIfError("the network has no positive determinant")
    weights = []
    for bit in range(BITS):
        coupling = c_lsb if bit in MSB_BITS else bridge
        weights.append(vref * plates[bit] * coupling / determinant)
    return weights


def unit_plates(units, unit=UNIT_FF):
    """Plate capacitances and bridge from a list of UNITS relative unit values."""
    if len(units) != UNITS:
        raise WhatIfError(f"{len(units)} units given, {UNITS} expected")
    plates = {}
    index = 0
    for bit in (6, 5, 4, 3, 2, 1, 0):
        plates[bit] = unit * sum(units[index:index + PLATE_UNITS[bit]])
        index += PLATE_UNITS[bit]
    return plates, unit * units[index]


# -----------------------------------------------------------------------------
# Fit of the nominal network
# -----------------------------------------------------------------------------
def fit_side(vref, weights):
    """Return (cp, cpx, residuals) in fF and volts for one side's weights.

    With every unit equal, each MSB weight is its units times
    a = vref Cu Cx / D and each LSB weight its units times b = vref Cu Cb / D,
    so Cx / Cu = a / b and Ct Cx - Cb^2 = vref Cu^2 / b.
    """
    if any(not weight > 0 for weight in weights):
        raise WhatIfError("a weight is not positive, so no network fits")
    msb = [bit for bit in range(BITS) if bit in MSB_BITS]
    lsb = [bit for bit in range(BITS) if bit not in MSB_BITS]
    a = (sum(PLATE_UNITS[bit] * weights[bit] for bit in msb)
         / sum(PLATE_UNITS[bit] ** 2 for bit in msb))
    b = (sum(PLATE_UNITS[bit] * weights[bit] for bit in lsb)
         / sum(PLATE_UNITS[bit] ** 2 for bit in lsb))

    lsb_total = a / b
    top_total = (vref / b + 1) / lsb_total
    cpx = (lsb_total - 16) * UNIT_FF
    cp = (top_total - 8) * UNIT_FF
    if not cp >= 0 or not cpx >= 0:
        raise WhatIfError(f"fitted parasitics are negative (Cp {cp:.2f} fF, Cpx {cpx:.2f} fF)")

    plates, bridge = unit_plates([1.0] * UNITS)
    fitted = network_weights(vref, plates, bridge, cp, cpx)
    residuals = [weights[bit] - fitted[bit] for bit in range(BITS)]
    return cp, cpx, residuals


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------
def draw_units(generator, sigma=UNIT_SIGMA):
    return [1.0 + sigma * generator.gauss(0.0, 1.0) for _ in range(UNITS)]


def side_weights(vref, units, cp, cpx, residuals):
    """Weights of one drawn side, keeping the fit's residual of each bit.

    The residuals hold what the linear network leaves out (the comparator's
    input capacitance moves with the level of t), so a draw with no
    mismatch gives back the measured weights.
    """
    plates, bridge = unit_plates(units)
    weights = network_weights(vref, plates, bridge, cp, cpx)
    return [weight + residual for weight, residual in zip(weights, residuals)]


def summarise(worst_values, limit=dac_linearity.DNL_LIMIT):
    """Return (worst DNL of all draws, draws at most at the limit)."""
    if not worst_values:
        raise WhatIfError("no draws to summarise")
    return max(worst_values), sum(1 for value in worst_values if value <= limit)


def what_if(vref, weights_p, weights_n, draws=DRAWS, seed=DRAW_SEED, sigma=UNIT_SIGMA):
    lsb = 2 * vref / dac_linearity.CODES
    fits = {}
    for side, weights in (("p", weights_p), ("n", weights_n)):
        cp, cpx, residuals = fit_side(vref, weights)
        worst = max(abs(residual) for residual in residuals) / lsb
        if worst > FIT_TOLERANCE_LSB:
            raise WhatIfError(f"side {side} weights miss the split-array network by "
                              f"{worst:.3f} LSB, more than {FIT_TOLERANCE_LSB} LSB")
        fits[side] = (cp, cpx, residuals, worst)

    generator = random.Random(seed)
    worst_values = []
    for _ in range(draws):
        drawn = {}
        for side in ("p", "n"):
            cp, cpx, residuals, _ = fits[side]
            drawn[side] = side_weights(vref, draw_units(generator, sigma), cp, cpx, residuals)
        try:
            _, worst, _ = dac_linearity.linearity(vref, drawn["p"], drawn["n"])
        except dac_linearity.WeightsError as error:
            raise WhatIfError(str(error))
        worst_values.append(worst)
    return fits, worst_values


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 2:
        print("usage: dnl_whatif.py DAC_WEIGHTS_FILE", file=sys.stderr)
        return 2

    try:
        vref, weights_p, weights_n = dac_linearity.read_weights(arguments[1])
        fits, worst_values = what_if(vref, weights_p, weights_n)
        worst, passing = summarise(worst_values)
    except (dac_linearity.WeightsError, WhatIfError) as error:
        print(f"dnl_whatif: {error}", file=sys.stderr)
        return 1

    print(f"What-if at the planned MIM mismatch of {100 * PLANNED_MISMATCH:.1f} %/sqrt(um2) "
          f"({100 * UNIT_SIGMA:.3f} % a unit), not the kit model that sign-off simulates.")
    for side in ("p", "n"):
        cp, cpx, _, residual = fits[side]
        print(f"fit {side}: Cu {UNIT_FF:.0f} fF, bridge {UNIT_FF:.0f} fF, Cp {cp:.2f} fF, "
              f"Cpx {cpx:.2f} fF, worst residual {residual:.4f} LSB")
    print(f"draws = {len(worst_values)}")
    print(f"seed = {DRAW_SEED}")
    print(f"whatif_dnl_lsb = {worst:.4f}")
    print(f"whatif_draws_within_limit = {passing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
