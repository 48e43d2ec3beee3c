# =============================================================================
# test_layout_areas.py  --  block areas and their sum
# =============================================================================
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "layout", "areas.py")
CASES = os.path.join(HERE, "cases")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, folder)],
                          capture_output=True, text=True)


def test_known_sum():
    result = run("areas_known")
    assert result.returncode == 0, result.stderr
    # 2 x 1000 + 2 x 4 + 14 x 3 + 200 + 50
    assert result.stdout.splitlines()[-1].split()[1] == "2300.0"
    assert "dac_driver" in result.stdout and "42.0" in result.stdout


def test_missing_figure_fails():
    assert run("areas_no_figure").returncode != 0


def test_missing_report_fails():
    assert run("no_such_folder").returncode != 0
