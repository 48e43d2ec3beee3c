# =============================================================================
# test_code_widths.py  --  tests of the sweep code width post script
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "code_widths.py"
sys.path.insert(0, str(SCRIPT.parent))
import adc_codes  # noqa: E402
import code_widths  # noqa: E402
from test_adc_codes import LSB, write_run  # noqa: E402

SWEEP = [step / 4 for step in range(-18, 19)]


def ideal(levels):
    return [adc_codes.ideal_code(level * LSB, LSB) for level in levels]


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_sweep(tmp_path):
    write_run(tmp_path, [level * LSB for level in SWEEP], ideal(SWEEP))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"step_lsb": 0.25, "missing_codes": 0,
                      "widest_code_lsb": 1.0, "narrowest_code_lsb": 1.0}
    assert "input -4.50 LSB: code 123" in result.stdout
    assert "input +4.50 LSB: code 132" in result.stdout
    assert "code 123: 0.50 LSB, cut by the end of the sweep" in result.stdout
    assert "code 132: 0.75 LSB, cut by the end of the sweep" in result.stdout
    assert "code 127: 1.00 LSB" in result.stdout


def test_missing_code(tmp_path):
    codes = [129 if code == 128 else code for code in ideal(SWEEP)]
    write_run(tmp_path, [level * LSB for level in SWEEP], codes)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["missing_codes"] == 1
    assert values["narrowest_code_lsb"] == 0
    assert values["widest_code_lsb"] == 2.0
    assert "code 128: missing" in result.stdout


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_in_either_order(order):
    # one code 1.5 LSB wide and its neighbour 0.5 LSB, at either end
    codes = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 2, 2, 3, 3, 3, 3, 4]
    if order == "high first":
        codes = [4 - code for code in reversed(codes)]
    step, widths, missing = code_widths.code_widths([k / 4 for k in range(len(codes))], codes)
    inner = [widths[code] for code in (1, 2, 3)]
    assert step == 0.25
    assert missing == []
    assert max(inner) == 1.5
    assert min(inner) == 0.5


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def test_garbled_logic(tmp_path):
    write_run(tmp_path, [level * LSB for level in SWEEP], ideal(SWEEP))
    (tmp_path / adc_codes.LOGIC_FILE).write_text((CASES / "adc_logic_garbled.txt").read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "missing_codes" not in result.stdout


def test_uneven_inputs(tmp_path):
    levels = [-0.25, 0.0, 0.5, 0.75]
    write_run(tmp_path, [level * LSB for level in levels], ideal(levels))
    (tmp_path / adc_codes.INPUTS_FILE).write_text((CASES / "sweep_inputs_uneven.txt").read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not one step apart" in result.stderr
    assert "missing_codes" not in result.stdout
