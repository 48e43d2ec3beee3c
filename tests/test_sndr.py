# =============================================================================
# test_sndr.py  --  tests of the SNDR and ENOB measurement
# =============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "sndr.py"
sys.path.insert(0, str(SCRIPT.parent))
import sndr  # noqa: E402

LENGTH = 4096
CYCLES = 67
AMPLITUDE = 128 * 10 ** (-0.5 / 20)


def sine_codes(amplitude=AMPLITUDE, cycles=CYCLES, length=LENGTH, step=1, tones=()):
    """Codes of an ideal quantiser with a step of STEP codes.

    Each tone is (bin, amplitude in codes, phase) and is added to the sine
    ahead of the quantiser.
    """
    phase = 2 * math.pi * numpy.arange(length) / length
    level = amplitude * numpy.sin(cycles * phase + 0.3)
    for tone_bin, tone_amplitude, tone_phase in tones:
        level += tone_amplitude * numpy.cos(tone_bin * phase + tone_phase)
    codes = step * numpy.floor(level / step + 128 / step)
    return numpy.clip(codes, 0, 255).astype(int)


def write_codes(folder, codes, name="codes.txt"):
    path = folder / name
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def run(path, cycles=CYCLES):
    arguments = [sys.executable, str(SCRIPT), str(path)]
    if cycles is not None:
        arguments += ["--cycles", str(cycles)]
    return subprocess.run(arguments, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


def figures_of(folder, codes, cycles=CYCLES):
    result = run(write_codes(folder, codes), cycles)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_quantiser(tmp_path):
    # 6.02 * 8 + 1.76 - 0.5 = 49.43 dB and 7.918 bits for uniform quantisation
    # noise; this record gives 49.49 dB. 0.15 dB is far inside the 3 dB of a
    # doubled noise power and the 1.76 dB of a dropped constant.
    values = figures_of(tmp_path, sine_codes())
    assert set(values) == {"sndr_db", "enob", "sfdr_db", "signal_dbfs"}
    assert values["sndr_db"] == pytest.approx(49.43, abs=0.15)
    assert values["enob"] == pytest.approx(7.918, abs=0.025)
    assert values["enob"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02, abs=1e-3)
    assert values["signal_dbfs"] == pytest.approx(-0.5, abs=0.01)
    assert values["sfdr_db"] > values["sndr_db"] + 10


def test_seven_bit_quantiser(tmp_path):
    # a 2-code step quadruples the noise power, 6.02 dB and one bit down
    values = figures_of(tmp_path, sine_codes(step=2))
    assert values["sndr_db"] == pytest.approx(49.43 - 6.02, abs=0.15)
    assert values["enob"] == pytest.approx(6.918, abs=0.025)


def test_signal_level(tmp_path):
    values = figures_of(tmp_path, sine_codes(amplitude=AMPLITUDE / 2))
    assert values["signal_dbfs"] == pytest.approx(-6.52, abs=0.01)
    assert values["sndr_db"] == pytest.approx(49.43 - 6.02, abs=0.25)


def test_distortion_is_noise(tmp_path):
    # third harmonic of 4 codes: -29.6 dBc spur, and SNDR from its power of 8
    # plus quantisation at 1/12 code squared
    codes = sine_codes(tones=[(3 * CYCLES, 4, 0.0)])
    values = figures_of(tmp_path, codes)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (8 + 1 / 12))
    assert values["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert values["sfdr_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 4), abs=0.1)


def test_nyquist_bin_counts_once(tmp_path):
    # a tone at N/2 of 2 codes has power 4, not 2 as a tone below it would
    codes = sine_codes(tones=[(LENGTH // 2, 2, 0.0)])
    values = figures_of(tmp_path, codes)
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / (4 + 1 / 12))
    assert values["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert values["sfdr_db"] == pytest.approx(20 * math.log10(AMPLITUDE / 2) - 3.01, abs=0.1)


def test_odd_record(tmp_path):
    codes = sine_codes(length=4095, cycles=61)
    values = figures_of(tmp_path, codes, cycles=61)
    assert values["sndr_db"] == pytest.approx(49.43, abs=0.15)


def test_importable_matches_command(tmp_path):
    codes = sine_codes()
    values = figures_of(tmp_path, codes)
    found = sndr.sine_figures(list(codes), CYCLES)
    for name, value in values.items():
        assert found[name] == pytest.approx(value, abs=1e-4)


# -----------------------------------------------------------------------------
# Largest spur in both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("second, third, largest", [(6, 3, 6), (3, 6, 6), (2, 5, 5)])
def test_largest_spur(tmp_path, second, third, largest):
    codes = sine_codes(tones=[(2 * CYCLES, second, 1.0), (3 * CYCLES, third, 0.0)])
    values = figures_of(tmp_path, codes)
    assert values["sfdr_db"] == pytest.approx(20 * math.log10(AMPLITUDE / largest), abs=0.1)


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
    ("codes_short.txt", "shorter than 1024"),
    ("codes_garbled.txt", "garbled line 3"),
    ("codes_out_of_range.txt", "code 256 out of range"),
    ("codes_negative.txt", "code -1 out of range"),
])
def test_bad_file_fails(name, fault):
    check_fails(run(CASES / name), fault)


def test_record_of_1023_fails(tmp_path):
    codes = sine_codes(length=1023, cycles=67)
    check_fails(run(write_codes(tmp_path, codes)), "shorter than 1024")


@pytest.mark.parametrize("cycles, fault", [
    (64, "not coprime"),
    (2, "not coprime"),
    (2049, "not between"),
    (4095, "not between"),
    (0, "not between"),
    (-67, "not between"),
])
def test_bad_cycles_fail(tmp_path, cycles, fault):
    check_fails(run(write_codes(tmp_path, sine_codes()), cycles), fault)


def test_no_cycles_fails(tmp_path):
    result = run(write_codes(tmp_path, sine_codes()), cycles=None)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_constant_codes_fail(tmp_path):
    check_fails(run(write_codes(tmp_path, [128] * LENGTH)), "no signal at bin 67")


def test_sine_elsewhere_fails(tmp_path):
    codes = sine_codes(cycles=71)
    check_fails(run(write_codes(tmp_path, codes)), "no signal at bin 67: bin 71")


@pytest.mark.parametrize("codes", [[], [0.5] * LENGTH, [300] * LENGTH, [-1] * LENGTH])
def test_bad_array_fails(codes):
    with pytest.raises(sndr.CodesError):
        sndr.sine_figures(codes, CYCLES)
