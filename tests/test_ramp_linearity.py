# =============================================================================
# test_ramp_linearity.py  --  tests of the ramp DNL and INL measurement
# =============================================================================
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "ramp_linearity.py"
sys.path.insert(0, str(SCRIPT.parent))
import ramp_linearity  # noqa: E402

HITS = 20
NAMES = {"dnl_max_lsb", "dnl_min_lsb", "dnl_lsb", "inl_max_lsb", "inl_min_lsb", "inl_lsb",
         "missing_codes"}


def ramp_codes(widths=None, hits=HITS, low=-3.0, high=3.0):
    """Codes of a ramp at HITS samples an LSB through a quantiser.

    Code c of 1 .. 254 is widths[c] LSB wide (1 unless given), so its
    transitions are multiples of 1/HITS and the samples, half a step off,
    never land on one. The ramp starts LOW LSB below the transition into
    code 1 and ends HIGH LSB above the transition into code 255.
    """
    widths = widths or {}
    steps = [widths.get(code, 1.0) for code in range(1, 255)]
    transitions = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    ramp = low + (numpy.arange(round((transitions[-1] + high - low) * hits)) + 0.5) / hits
    return numpy.searchsorted(transitions, ramp, side="right")


def write_codes(folder, codes, name="ramp.txt"):
    path = folder / name
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def figures_of(folder, codes):
    result = run(write_codes(folder, codes))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == NAMES
    return values


def assert_figures(values, expected):
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_ramp(tmp_path):
    codes = ramp_codes()
    assert numpy.bincount(codes)[1:255].tolist() == [HITS] * 254
    values = figures_of(tmp_path, codes)
    assert_figures(values, {"dnl_max_lsb": 0, "dnl_min_lsb": 0, "dnl_lsb": 0,
                            "inl_max_lsb": 0, "inl_min_lsb": 0, "inl_lsb": 0,
                            "missing_codes": 0})


def test_wide_code(tmp_path):
    # code 100 takes half of code 101: +0.5 then -0.5, and the upper
    # transition of code 100 sits half an LSB high
    codes = ramp_codes({100: 1.5, 101: 0.5})
    assert_figures(figures_of(tmp_path, codes),
                   {"dnl_max_lsb": 0.5, "dnl_min_lsb": -0.5, "dnl_lsb": 0.5,
                    "inl_max_lsb": 0.5, "inl_min_lsb": 0, "inl_lsb": 0.5,
                    "missing_codes": 0})

    dnl, inl, _ = ramp_linearity.linearity(codes)
    assert dnl[99] == pytest.approx(0.5) and dnl[100] == pytest.approx(-0.5)
    assert inl[98] == pytest.approx(0) and inl[99] == pytest.approx(0.5)
    assert inl[100] == pytest.approx(0)


def test_missing_code(tmp_path):
    codes = ramp_codes({100: 0.0, 101: 2.0})
    assert 100 not in codes
    assert_figures(figures_of(tmp_path, codes),
                   {"dnl_max_lsb": 1, "dnl_min_lsb": -1, "dnl_lsb": 1,
                    "inl_max_lsb": 0, "inl_min_lsb": -1, "inl_lsb": 1,
                    "missing_codes": 1})


def test_end_point_fit(tmp_path):
    # Code 100 two LSB wide and no code narrower: the average count is 255/254
    # of an LSB, so each other code reads 254/255 - 1 and code 100
    # 508/255 - 1. The fit lays the excess along the whole range, leaving
    # -99/255 below code 100 and +154/255 above it.
    codes = ramp_codes({100: 2.0})
    assert_figures(figures_of(tmp_path, codes),
                   {"dnl_max_lsb": 508 / 255 - 1, "dnl_min_lsb": 254 / 255 - 1,
                    "inl_max_lsb": 154 / 255, "inl_min_lsb": -99 / 255,
                    "inl_lsb": 154 / 255, "missing_codes": 0})


def test_table(tmp_path):
    table = tmp_path / "table.txt"
    result = run(write_codes(tmp_path, ramp_codes({100: 0.0, 101: 2.0})), "--table", str(table))
    assert result.returncode == 0, result.stderr
    lines = table.read_text().splitlines()
    assert lines[0].split() == ["code", "dnl_lsb", "inl_lsb"]
    rows = [line.split() for line in lines[1:]]
    assert [int(row[0]) for row in rows] == list(range(1, 255))
    assert [float(value) for value in rows[99]] == [100, -1, -1]
    assert [float(value) for value in rows[100]] == [101, 1, 0]
    assert [float(value) for value in rows[98]] == [99, 0, 0]


# -----------------------------------------------------------------------------
# Worst cases in both orders
# -----------------------------------------------------------------------------
# Five codes off by 0.7, -0.2, -0.4, -0.4 and +0.3 LSB, negated and mirrored
# about the middle code, put the largest |DNL| and |INL| first or last and
# positive or negative.
STEPS = {60: 0.7, 61: -0.2, 150: -0.4, 151: -0.4, 220: 0.3}


def shifted(sign, mirror):
    return {(255 - code if mirror else code): 1 + sign * step for code, step in STEPS.items()}


@pytest.mark.parametrize("sign, mirror, expected", [
    (1, False, {"dnl_max_lsb": 0.7, "dnl_min_lsb": -0.4, "inl_max_lsb": 0.7, "inl_min_lsb": -0.3}),
    (-1, False, {"dnl_max_lsb": 0.4, "dnl_min_lsb": -0.7, "inl_max_lsb": 0.3, "inl_min_lsb": -0.7}),
    (1, True, {"dnl_max_lsb": 0.7, "dnl_min_lsb": -0.4, "inl_max_lsb": 0.3, "inl_min_lsb": -0.7}),
    (-1, True, {"dnl_max_lsb": 0.4, "dnl_min_lsb": -0.7, "inl_max_lsb": 0.7, "inl_min_lsb": -0.3}),
])
def test_worst_in_both_orders(tmp_path, sign, mirror, expected):
    values = figures_of(tmp_path, ramp_codes(shifted(sign, mirror)))
    assert_figures(values, expected)
    assert_figures(values, {"dnl_lsb": 0.7, "inl_lsb": 0.7, "missing_codes": 0})


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def check_fails(result, fault):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert fault in result.stderr


@pytest.mark.parametrize("name, fault", [
    ("codes_absent.txt", "cannot read"),
    ("codes_empty.txt", "no codes"),
    ("codes_garbled.txt", "garbled line 3"),
    ("codes_out_of_range.txt", "code 256 out of range"),
    ("codes_negative.txt", "code -1 out of range"),
    ("codes_short.txt", "never reaches code 0"),
])
def test_bad_file_fails(name, fault):
    check_fails(run(CASES / name), fault)


def test_too_few_hits_fail(tmp_path):
    check_fails(run(write_codes(tmp_path, ramp_codes(hits=7))), "7.00 hits a code on average")
    assert run(write_codes(tmp_path, ramp_codes(hits=8))).returncode == 0


@pytest.mark.parametrize("low, high, fault", [
    (0.5, 3.0, "never reaches code 0"),
    (-3.0, -0.5, "never reaches code 255"),
])
def test_ramp_short_of_an_end_fails(tmp_path, low, high, fault):
    check_fails(run(write_codes(tmp_path, ramp_codes(low=low, high=high))), fault)


def test_unwritable_table_fails(tmp_path):
    table = tmp_path / "absent" / "table.txt"
    check_fails(run(write_codes(tmp_path, ramp_codes()), "--table", str(table)), "cannot write")


@pytest.mark.parametrize("codes", [[], [1.5] * 5000, [256] * 5000])
def test_bad_array_fails(codes):
    with pytest.raises(ramp_linearity.RampError):
        ramp_linearity.linearity(codes)
