# =============================================================================
# test_make_tt.py  --  the README's one-input conversion at typical
# =============================================================================
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# A whole-converter transient on transistors with the cosimulated logic, so
# this test costs about half a minute of CPU on one thread once the logic and
# layouts are built, and more on a fresh tree.
def test_readme_example_code():
    result = subprocess.run(["make", "tt", "VIN=0.31"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    codes = re.findall(r"^conversion 1: code (\d+), ideal (\d+)$", result.stdout, re.MULTILINE)
    assert codes == [("184", "184")], result.stdout[-2000:]
