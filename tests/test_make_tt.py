# =============================================================================
# test_make_tt.py  --  the README's one-input conversion at typical
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "scripts" / "check_vin.py"
sys.path.insert(0, str(CHECK.parent))
import check_vin  # noqa: E402

TOOLS = ["SIGNOFF", "NGSPICE", "VERILATOR", "PYTHON_EXE"]


# A whole-converter transient on transistors with the cosimulated logic, so
# this test costs about half a minute of CPU on one thread once the logic and
# layouts are built, and more on a fresh tree.
def test_readme_example_code():
    result = subprocess.run(["make", "tt", "VIN=0.31"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    codes = re.findall(r"^conversion 1: code (\d+), ideal (\d+)$", result.stdout, re.MULTILINE)
    assert codes == [("184", "184")], result.stdout[-2000:]


# -----------------------------------------------------------------------------
# make tt with every tool stubbed
# -----------------------------------------------------------------------------
# Each tool is a stub that only logs its call, and the build folder is a
# scratch one holding an up-to-date logic library, so these runs take well
# under a second and touch no real build.
def make_tt(tmp_path, vin):
    stub = tmp_path / "stub"
    stub.write_text('#!/bin/sh\necho "$*" >> "$STUB_LOG"\n')
    stub.chmod(0o755)
    build = tmp_path / "build"
    (build / "cosim").mkdir(parents=True)
    (build / "cosim" / "sar_logic.so").touch()
    log = tmp_path / "calls.log"
    command = ["make", "tt", f"VIN={vin}", f"BUILD={build}"] + [f"{tool}={stub}" for tool in TOOLS]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"STUB_LOG": str(log)}, timeout=60)
    calls = log.read_text().splitlines() if log.exists() else []
    return result, calls


@pytest.mark.parametrize("vin", ["abc", "2.5"])
def test_refused_before_any_build(tmp_path, vin):
    result, calls = make_tt(tmp_path, vin)
    assert result.returncode != 0
    assert result.stderr.splitlines()[0] == check_vin.MESSAGE.format(repr(vin))
    assert calls == []


def test_end_of_range_converted(tmp_path):
    result, calls = make_tt(tmp_path, "-0.7")
    assert calls[0] == "layout/dac_array.py", result.stdout + result.stderr
    assert calls[-1] == "sim signoff/khusar.toml adc_dc --corner tt --at vin=-0.7"


def test_empty_converts_code_centres(tmp_path):
    result, calls = make_tt(tmp_path, "")
    assert calls[-1] == "sim signoff/khusar.toml adc_dc --corner tt", result.stdout + result.stderr


# -----------------------------------------------------------------------------
# Check script
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["0.31", "-0.7", "0.7", "+0.7", "3.1e-1", "-7E-1", "70e-2",
                                  ".5", "0.", "0", "-0.000"])
def test_accepted(text):
    assert check_vin.accepted(text)


@pytest.mark.parametrize("text", ["0.7001", "-0.7001", "0.70000000000000001", "7e-0", "2.5",
                                  "1e999999999999999999"])
def test_past_range_refused(text):
    assert not check_vin.accepted(text)


@pytest.mark.parametrize("text", ["", " ", "abc", "0.31V", " 0.31", "0.31 ", "0.1,0.2", "0,31",
                                  "nan", "inf", "1e", "--0.3", "0x1", "0.3_1", "\u0660.\u0663",
                                  "0.31\n"])
def test_garbled_refused(text):
    assert not check_vin.accepted(text)


def test_message_is_one_line():
    result = subprocess.run([sys.executable, str(CHECK), "a'b\nc"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == check_vin.MESSAGE.format(repr("a'b\nc")) + "\n"
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("arguments", [[], ["0.1", "0.2"]])
def test_argument_count_refused(arguments):
    result = subprocess.run([sys.executable, str(CHECK), *arguments], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("make tt: VIN must be")
