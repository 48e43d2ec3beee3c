# =============================================================================
# test_dnl_whatif.py  --  tests of the DNL what-if at planned MIM mismatch
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "dnl_whatif.py"
sys.path.insert(0, str(SCRIPT.parent))
import dac_linearity  # noqa: E402
import dnl_whatif  # noqa: E402

VREF = 0.7


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_binary_network():
    # Cp of Cu/16 and no Cpx make the determinant exactly 128 units
    plates, bridge = dnl_whatif.unit_plates([1.0] * dnl_whatif.UNITS)
    weights = dnl_whatif.network_weights(VREF, plates, bridge, 300.0 / 16, 0.0)
    for bit in range(7):
        assert weights[bit] == pytest.approx(VREF * 2 ** bit / 128, rel=1e-12)


def test_fit_recovers_parasitics():
    # the case was written from Cp 30 fF and Cpx 10 fF with every unit 300 fF
    vref, weights_p, _ = dac_linearity.read_weights(CASES / "weights_network_known.txt")
    cp, cpx, residuals = dnl_whatif.fit_side(vref, weights_p)
    assert cp == pytest.approx(30.0, abs=1e-6)
    assert cpx == pytest.approx(10.0, abs=1e-6)
    assert max(abs(value) for value in residuals) < 1e-10


def test_msb_units_one_percent_high():
    # The four bit-6 units of P at 1.01 on the binary network: Ct grows by
    # 0.04 units, so D = 8.1025 * 16 - 1 = 128.64.
    units = [1.01] * 4 + [1.0] * (dnl_whatif.UNITS - 4)
    drawn = dnl_whatif.side_weights(VREF, units, 300.0 / 16, 0.0, [0.0] * 7)
    determinant = 8.1025 * 16 - 1
    expected = [VREF * 1 / determinant, VREF * 2 / determinant, VREF * 4 / determinant,
                VREF * 8 / determinant, VREF * 16 / determinant, VREF * 32 / determinant,
                VREF * 4.04 * 16 / determinant]
    assert drawn == pytest.approx(expected, rel=1e-12)

    # the wide MSB stretches code 128 alone
    ideal = [VREF * 2 ** bit / 128 for bit in range(7)]
    dnl, worst, _ = dac_linearity.linearity(VREF, drawn, ideal)
    assert worst == pytest.approx(abs(dnl[128]))
    assert dnl[128] > 0.3


def test_no_spread_gives_nominal():
    vref, weights_p, weights_n = dac_linearity.read_weights(CASES / "weights_network_known.txt")
    _, nominal, _ = dac_linearity.linearity(vref, weights_p, weights_n)
    _, worst_values = dnl_whatif.what_if(vref, weights_p, weights_n, draws=3, sigma=0.0)
    assert worst_values == pytest.approx([nominal] * 3, abs=1e-12)


def test_fixed_seed_repeats():
    first = run(CASES / "weights_network_known.txt")
    second = run(CASES / "weights_network_known.txt")
    assert first.returncode == 0
    assert first.stdout == second.stdout
    values = figures(first.stdout)
    assert values["draws"] == dnl_whatif.DRAWS
    assert 0 < values["whatif_dnl_lsb"] < 1
    assert "What-if" in first.stdout


def test_spread_scales_with_sigma():
    # the DNL of a binary network comes from the draw alone, so it halves
    # with the unit sigma
    plates, bridge = dnl_whatif.unit_plates([1.0] * dnl_whatif.UNITS)
    ideal = dnl_whatif.network_weights(VREF, plates, bridge, 300.0 / 16, 0.0)
    _, full = dnl_whatif.what_if(VREF, ideal, ideal, draws=5, sigma=0.01)
    _, half = dnl_whatif.what_if(VREF, ideal, ideal, draws=5, sigma=0.005)
    for wide, narrow in zip(full, half):
        assert narrow == pytest.approx(wide / 2, rel=0.05)


# -----------------------------------------------------------------------------
# Worst in both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[0.3, 0.6, 0.2], [0.6, 0.3, 0.2], [0.2, 0.3, 0.6]])
def test_worst_in_any_order(values):
    worst, within = dnl_whatif.summarise(values)
    assert worst == 0.6
    assert within == 2


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    "weights_garbled.txt", "weights_short.txt", "weights_empty.txt", "weights_absent.txt",
    "weights_msb_wide.txt", "weights_missing_code.txt",
])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_no_argument_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_no_draws_fails():
    with pytest.raises(dnl_whatif.WhatIfError):
        dnl_whatif.summarise([])
