# =============================================================================
# test_adc_codes.py  --  tests of the code and clock count post script
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "adc_codes.py"
sys.path.insert(0, str(SCRIPT.parent))
import adc_codes  # noqa: E402

PERIOD = 1 / 450e3
LSB = 1.4 / 256
VDIG = 1.8


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------
def write_run(folder, inputs, codes, end_edges=None, start_rises=True):
    """Back-to-back conversions as the converter gives them.

    The clock rises at (0.5 + n) periods, start rises at 2.1 periods, so
    edge 0 of the first conversion is at 2.5 periods. eoc of conversion k
    rises 1 ns after edge end_edges[k] counted from that conversion's edge 0,
    and data changes at the same moment.
    """
    end_edges = end_edges or [9] * len(codes)
    edge_zero = 2
    ends = []
    for edges in end_edges:
        ends.append(edge_zero + edges)
        edge_zero += edges
    last = ends[-1] + 3

    samples = []
    for n in range(last):
        rise = (0.5 + n) * PERIOD
        for offset in (-1e-9, 1e-9, PERIOD / 2 - 1e-9, PERIOD / 2 + 1e-9):
            samples.append(rise + offset)
    samples = sorted(set([0.0] + samples))

    def state(instant):
        clk = 0.0
        phase = (instant / PERIOD - 0.5) % 1.0
        if instant >= 0.5 * PERIOD - 1e-9 and phase < 0.5:
            clk = VDIG
        start = VDIG if instant > 2.1 * PERIOD and start_rises else 0.0
        eoc = 0.0
        data = 0
        for index, edge in enumerate(ends):
            launch = (0.5 + edge) * PERIOD + 1e-9
            if instant >= launch:
                data = codes[index]
                eoc = VDIG if instant < launch + PERIOD else 0.0
        bits = [VDIG if (data >> bit) & 1 else 0.0 for bit in range(7, -1, -1)]
        return [clk, start, eoc] + bits

    with open(folder / adc_codes.LOGIC_FILE, "w") as handle:
        names = ["time"] + [f"v({column})" for column in adc_codes.COLUMNS]
        handle.write(" ".join(names) + "\n")
        for instant in samples:
            handle.write(" ".join(f"{value:.12e}" for value in [instant] + state(instant)) + "\n")

    with open(folder / adc_codes.INPUTS_FILE, "w") as handle:
        handle.write(f"period {PERIOD}\nthreshold {VDIG / 2}\nlsb {LSB}\n")
        for value in inputs:
            handle.write(f"input {value}\n")


def centre(code):
    return (code - 127.5) * LSB


def run(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *options],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_exact_codes(tmp_path):
    codes = [2, 127, 128, 253]
    write_run(tmp_path, [centre(code) for code in codes], codes)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_error_lsb"] == 0
    assert values["eoc_clocks"] == 9
    assert "conversion 3: code 128, ideal 128" in result.stdout


def test_error_name(tmp_path):
    write_run(tmp_path, [centre(127)], [128])
    values = figures(run(tmp_path, "--error-name", "mid_error_lsb").stdout)
    assert values["mid_error_lsb"] == 1
    assert "code_error_lsb" not in values


def test_halved_code(tmp_path):
    write_run(tmp_path, [centre(128)], [64])
    assert figures(run(tmp_path).stdout)["code_error_lsb"] == 64


def test_bit_order(tmp_path):
    # d0 alone high is code 1, never 128
    write_run(tmp_path, [centre(1)], [1])
    result = run(tmp_path)
    assert "conversion 1: code 1, ideal 1" in result.stdout
    assert figures(result.stdout)["code_error_lsb"] == 0


@pytest.mark.parametrize("codes", [[33, 103], [31, 105]])
def test_worst_in_either_order(tmp_path, codes):
    # errors of 3 and 1 LSB in both orders
    write_run(tmp_path, [centre(30), centre(102)], codes)
    assert figures(run(tmp_path).stdout)["code_error_lsb"] == 3


@pytest.mark.parametrize("edges", [[9, 10], [10, 9]])
def test_late_end_of_conversion(tmp_path, edges):
    write_run(tmp_path, [centre(5), centre(6)], [5, 6], end_edges=edges)
    values = figures(run(tmp_path).stdout)
    assert values["eoc_clocks"] == 10
    assert values["code_error_lsb"] == 0


def test_ideal_code_clipped():
    assert adc_codes.ideal_code(0.31, LSB) == 184
    assert adc_codes.ideal_code(0.75, LSB) == 255
    assert adc_codes.ideal_code(-0.75, LSB) == 0
    assert adc_codes.ideal_code(-0.25 * LSB, LSB) == 127
    assert adc_codes.ideal_code(0.25 * LSB, LSB) == 128


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def test_missing_end_of_conversion(tmp_path):
    write_run(tmp_path, [centre(5), centre(6), centre(7)], [5, 6])
    result = run(tmp_path)
    assert result.returncode == 1
    assert "ends of conversion" in result.stderr
    assert "code_error_lsb" not in result.stdout


def test_no_start(tmp_path):
    write_run(tmp_path, [centre(5)], [5], start_rises=False)
    assert run(tmp_path).returncode == 1


def test_missing_files(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("name", ["adc_inputs_garbled.txt", "adc_inputs_no_lsb.txt"])
def test_garbled_inputs(tmp_path, name):
    write_run(tmp_path, [centre(5)], [5])
    (tmp_path / adc_codes.INPUTS_FILE).write_text((CASES / name).read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "code_error_lsb" not in result.stdout


def test_garbled_logic(tmp_path):
    write_run(tmp_path, [centre(5)], [5])
    (tmp_path / adc_codes.LOGIC_FILE).write_text((CASES / "adc_logic_garbled.txt").read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "code_error_lsb" not in result.stdout


@pytest.mark.parametrize("name", ["adc_logic_time_repeated.txt", "adc_logic_time_decreasing.txt"])
def test_time_not_increasing(tmp_path, name):
    write_run(tmp_path, [centre(5)], [5])
    (tmp_path / adc_codes.LOGIC_FILE).write_text((CASES / name).read_text())
    result = run(tmp_path)
    assert result.returncode == 1
    assert "time does not increase" in result.stderr
    assert "code_error_lsb" not in result.stdout


def test_time_apart_at_17_digits():
    # the two middle times print alike to 10 significant digits
    time, _ = adc_codes.read_logic(CASES / "adc_logic_time_close.txt")
    assert len(time) == 4
    assert f"{time[1]:.9e}" == f"{time[2]:.9e}"
    assert time[2] > time[1]


def test_missing_column(tmp_path):
    write_run(tmp_path, [centre(5)], [5])
    path = tmp_path / adc_codes.LOGIC_FILE
    path.write_text(path.read_text().replace("v(d3)", "v(dx)", 1))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "v(d3)" in result.stderr


def test_no_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
