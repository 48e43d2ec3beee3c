# =============================================================================
# test_dac_linearity.py  --  tests of the DNL measurement from bit weights
# =============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "dac_linearity.py"
sys.path.insert(0, str(SCRIPT.parent))
import dac_linearity  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def dnl_of(name):
    return dac_linearity.linearity(*dac_linearity.read_weights(CASES / name))


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_wide_msb_code():
    # P MSB half an LSB wide: code 128 alone is wide, the others share the
    # stretch of the end-point LSB.
    result = run(CASES / "weights_msb_wide.txt")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["dnl_lsb"] == pytest.approx(1.5 * 254 / 254.5 - 1, abs=1e-4)
    assert values["dnl_pass"] == 1
    assert values["gain_error_lsb"] == pytest.approx(0.5, abs=1e-4)

    dnl, _, _ = dnl_of("weights_msb_wide.txt")
    assert dnl[128] == pytest.approx(0.49705, abs=1e-4)
    assert dnl[127] == pytest.approx(254 / 254.5 - 1, abs=1e-4)


def test_missing_code():
    # P bit 0 weight zero: every code 4k+2 vanishes and 4k+3 doubles.
    values = figures(run(CASES / "weights_missing_code.txt").stdout)
    assert values["dnl_lsb"] == pytest.approx(2 * 254 / 253 - 1, abs=1e-4)
    assert values["dnl_pass"] == 0
    assert values["gain_error_lsb"] == pytest.approx(-1, abs=1e-4)

    dnl, _, _ = dnl_of("weights_missing_code.txt")
    assert dnl[2] == pytest.approx(-1, abs=1e-6)
    assert dnl[130] == pytest.approx(-1, abs=1e-6)


# -----------------------------------------------------------------------------
# Worst cases in both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name, positive, negative, worst, gain", [
    ("weights_positive_worst.txt", 1.4 * 254 / 254.1 - 1, 0.7 * 254 / 254.1 - 1, 0.39945, 0.4),
    ("weights_negative_worst.txt", 1.3 * 254 / 253.9 - 1, 0.6 * 254 / 253.9 - 1, 0.39976, -0.4),
])
def test_worst_in_both_orders(name, positive, negative, worst, gain):
    dnl, worst_found, gain_found = dnl_of(name)
    assert dnl[128] == pytest.approx(positive, abs=1e-5)
    assert dnl[127] == pytest.approx(negative, abs=1e-5)
    assert worst_found == pytest.approx(worst, abs=1e-5)
    assert gain_found == pytest.approx(gain, abs=1e-5)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    "weights_garbled.txt", "weights_short.txt", "weights_empty.txt", "weights_absent.txt",
])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_no_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert "=" not in result.stdout

    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert "=" not in result.stdout
