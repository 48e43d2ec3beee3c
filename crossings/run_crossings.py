#!/usr/bin/env python3
# =============================================================================
# run_crossings.py  --  block benches and DC codes at each crossing
# =============================================================================
"""Runs each block's shortest bench and the 16 DC code centres at every
crossing through signoff sim and tables what signoff printed. The verdicts are
signoff's own lines, copied."""

import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
TABLE = ROOT / "build" / "crossings" / "table.md"

# comp_noise is left out: its row runs it at 70 C whatever the crossing, so
# the comparator is crossed with the offset search and the memory bench.
# adc_dc is not the shortest converter bench, but it is the one that shows
# whether every code centre converts exactly.
BENCHES = {
    "comp_offset": "comparator",
    "comp_memory": "comparator",
    "dac_step": "DAC and drivers",
    "hold_droop": "hold",
    "adc_dc": "whole converter",
    "adc_mid": "whole converter",
}
CROSSINGS = {
    "slow": "ss, 0.75 V, 0 C, res and cap high",
    "slow_vdig_high": "ss, 0.75 V, 0 C, res and cap high, vdig 1.95 V",
    "fast_low_supply": "ff, 0.75 V, 70 C, res and cap low",
    "ss_passives_low": "ss, 0.75 V, 0 C, res and cap low",
    "ff_passives_high": "ff, 0.9 V, 70 C, res and cap high",
    "vdd_low_vdig_high": "tt, vdd 0.75 V, vdig 1.95 V, 27 C",
    "vdd_high_vdig_low": "tt, vdd 0.9 V, vdig 1.6 V, 27 C",
}


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------
def run(bench, crossing):
    out = f"build/crossings/{bench}.{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0",
               "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    figures = [line.split(":", 1)[1].strip() for line in lines
               if line.startswith(f"{bench} {crossing}") and ":" in line]
    rows = [line.strip() for line in lines if line.startswith("row ")]
    if result.returncode != 0 or not rows:
        rows.append(f"signoff sim exit {result.returncode}, "
                    + (result.stderr.strip().splitlines() or ["no message"])[-1])
    return result.returncode, figures, rows


def cell(text):
    return text.replace("|", "/")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=4,
                        help="runs at once, one ngspice thread each")
    arguments = parser.parse_args()
    benches = arguments.bench or list(BENCHES)
    crossings = arguments.crossing or list(CROSSINGS)

    table = ["| Block | Bench | Crossing | Signoff says | Figures |",
             "|---|---|---|---|---|"]
    cases = [(bench, crossing) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda case: run(*case), cases))
    failed = 0
    for (bench, crossing), (status, figures, rows) in zip(cases, results):
        print(f"--- {bench} at {crossing} ({CROSSINGS[crossing]})", flush=True)
        failed |= status != 0
        for line in rows:
            print(line)
        table.append(f"| {BENCHES[bench]} | {bench} | {crossing} | "
                     f"{cell('<br>'.join(rows))} | {cell('; '.join(figures))} |")

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text("\n".join(table) + "\n")
    print()
    print("\n".join(table))
    print(f"\ntable written to {TABLE.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
