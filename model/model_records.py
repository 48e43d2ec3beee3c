#!/usr/bin/env python3
# =============================================================================
# model_records.py  --  model runs too long for sign-off
# =============================================================================
"""Ramp linearity, long spectra and a MIM mismatch what-if on the model.

Each corner is given by the folder of a model_sine run, whose block figures
set the model. The what-if redraws the MIM units of the nominal weights at
the planned 2.8 % over the square root of the area (measure/dnl_whatif.py,
the same draws as its DNL what-if) and keeps every other block figure.
"""

import argparse
import os
import random
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402

sys.path.insert(0, os.path.join(model_bench.ROOT, "measure"))
import dnl_whatif  # noqa: E402
import ramp_linearity  # noqa: E402

RAMP_HITS = 32
RAMP_OVERDRIVE_LSB = 4
LONG_SAMPLES = 16384
LONG_CYCLES = 1021
RAMP_FIGURES = ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "missing_codes"]


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def ramp_record(folder, vref, figures):
    parameters, tables = model_bench.model_parameters(figures, vref)
    inputs = model_bench.ramp_inputs(vref, hits=RAMP_HITS, overdrive=RAMP_OVERDRIVE_LSB)
    codes = model_bench.run_model(folder, parameters, tables, model_bench.dc_stimulus(vref, inputs),
                                  model_bench.NOISE_SEED_BASE, len(inputs))
    try:
        dnl, inl, missing = ramp_linearity.linearity(codes)
        ramp_linearity.write_table(os.path.join(folder, "ramp_table.txt"), dnl, inl)
    except ramp_linearity.RampError as error:
        raise RecordError(f"ramp_linearity: {error}")
    dnl_max, dnl_min, _ = ramp_linearity.extremes(dnl)
    inl_max, inl_min, _ = ramp_linearity.extremes(inl)
    values = (dnl_max, dnl_min, inl_max, inl_min)
    result = {name: round(value, 4) for name, value in zip(RAMP_FIGURES, values)}
    result["missing_codes"] = missing
    return result


def sine_record(folder, vref, figures, samples, cycles):
    parameters, tables = model_bench.model_parameters(figures, vref)
    stimulus = model_bench.sine_stimulus(vref, samples=samples, cycles=cycles)
    codes = model_bench.run_model(folder, parameters, tables, stimulus,
                                  model_bench.NOISE_SEED_BASE, samples)
    return model_bench.sndr_figures(codes, cycles)


def mismatch_whatif(folder, vref, figures, draws=dnl_whatif.DRAWS, seed=dnl_whatif.DRAW_SEED):
    """ENOB of each draw of the MIM units, in the order of dnl_whatif's draws."""
    fits = {}
    for side in "pn":
        weights = [figures[f"weight_{side}{bit}_v"] for bit in range(model_bench.BITS)]
        try:
            cp, cpx, residuals = dnl_whatif.fit_side(vref, weights)
        except dnl_whatif.WhatIfError as error:
            raise RecordError(f"side {side}: {error}")
        fits[side] = (cp, cpx, residuals)

    generator = random.Random(seed)
    enobs = []
    for draw in range(draws):
        drawn = dict(figures)
        for side in "pn":
            cp, cpx, residuals = fits[side]
            units = dnl_whatif.draw_units(generator)
            weights = dnl_whatif.side_weights(vref, units, cp, cpx, residuals)
            for bit, weight in enumerate(weights):
                drawn[f"weight_{side}{bit}_v"] = weight
        result = sine_record(os.path.join(folder, f"draw_{draw + 1}"), vref, drawn,
                             model_bench.SINE_SAMPLES, model_bench.SINE_CYCLES)
        enobs.append(result["enob"])
    return enobs


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="model records outside sign-off")
    parser.add_argument("--corner", nargs=2, action="append", metavar=("NAME", "RUN_FOLDER"),
                        required=True, help="a model_sine run folder and its corner name")
    parser.add_argument("--whatif", metavar="NAME", required=True,
                        help="corner whose block figures the mismatch what-if keeps")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments[1:])

    corners = dict(options.corner)
    if options.whatif not in corners:
        print(f"model_records: what-if corner {options.whatif} is not among the corners",
              file=sys.stderr)
        return 2

    lines = []
    failures = []

    def record(text):
        lines.append(text)
        print(text, flush=True)

    for name, run_folder in corners.items():
        try:
            vref, figures = model_bench.read_block_figures(
                os.path.join(run_folder, model_bench.FIGURES_FILE))
        except model_bench.BenchError as error:
            failures.append(f"{name}: {error}")
            continue

        try:
            result = sine_record(os.path.join(options.out, name, "long_sine"), vref, figures,
                                 LONG_SAMPLES, LONG_CYCLES)
            record(f"{name}: long spectrum of {LONG_SAMPLES} samples, {LONG_CYCLES} cycles")
            record(f"{name}_long_sndr_db = {result['sndr_db']:.3f}")
            record(f"{name}_long_enob = {result['enob']:.4f}")
        except model_bench.BenchError as error:
            failures.append(f"{name} long spectrum: {error}")

        try:
            result = ramp_record(os.path.join(options.out, name, "ramp"), vref, figures)
            record(f"{name}: ramp of {RAMP_HITS} conversions a code")
            for figure in RAMP_FIGURES:
                record(f"{name}_{figure} = {result[figure]:g}")
        except (model_bench.BenchError, RecordError) as error:
            failures.append(f"{name} ramp: {error}")

        if name == options.whatif:
            try:
                enobs = mismatch_whatif(os.path.join(options.out, name, "whatif"), vref, figures)
                passing = sum(1 for enob in enobs if enob >= model_bench.ENOB_LIMIT)
                record(f"{name}: what-if of {len(enobs)} draws at "
                       f"{100 * dnl_whatif.PLANNED_MISMATCH:.1f} %/sqrt(um2), seed "
                       f"{dnl_whatif.DRAW_SEED}, other blocks nominal")
                record(f"{name}_whatif_enob_min = {min(enobs):.4f}")
                record(f"{name}_whatif_enob_median = {statistics.median(enobs):.4f}")
                record(f"{name}_whatif_enob_max = {max(enobs):.4f}")
                record(f"{name}_whatif_draws_passing = {passing}")
            except (model_bench.BenchError, RecordError) as error:
                failures.append(f"{name} what-if: {error}")

    os.makedirs(options.out, exist_ok=True)
    with open(os.path.join(options.out, "records.txt"), "w") as handle:
        handle.write("\n".join(lines + [f"failed: {failure}" for failure in failures]) + "\n")
    for failure in failures:
        print(f"model_records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
