#!/usr/bin/env python3
# =============================================================================
# model_bench.py  --  block runs and the real-number model
# =============================================================================
"""Command bench of the real-number model (model_sine and model_dc).

Each run simulates the blocks it needs at its own corner and sample, takes
the model's parameters from their figures, converts on the model in Icarus
and judges the codes. Every block deck is assembled as sign-off assembles a
deck bench (the run's header, the cell netlist, then the deck), so a sample
draws the same mismatch in each block as the block's own bench does.
model_sine converts a coherent sine and a slow ramp from the same block runs.
"""

import argparse
import functools
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import adc_codes  # noqa: E402
import figure_lines  # noqa: E402
import ramp_linearity  # noqa: E402
import sndr  # noqa: E402

NGSPICE = os.environ.get("NGSPICE", "ngspice")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

CODES = 256
CLOCK_HZ = 450e3
HOLD_CLOCKS = 8
BITS = 7

# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
SINE_SAMPLES = 1024
SINE_CYCLES = 127
SINE_DBFS = -0.5
NOISE_SEED_BASE = 7001
ENOB_LIMIT = 7.3

# The ramp overdrives each end by more than the largest comparator offset
# that the sine survives, so that codes 0 and 255 are always reached and
# every inner code can be counted.
RAMP_HITS = 16
RAMP_OVERDRIVE_LSB = 8

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------
# The common modes of the offset and noise figures are those of the
# comp_offset and comp_noise decks (cm_list), and the droop levels those of
# hold_droop (code centres, P side above and N side below the common mode).
TRIP_CMS = (0.35, 0.175, 0.0875, 0.04375, 0.021875, 0.0109375, 0.00546875, 0.0027)
CM_HIGH = 0.35
CM_LOW = 0.0027
DROOP_CODES = (255, 225, 192, 128)

BLOCK_DECKS = {
    "dac_weights": "benches/dac_weights.sp",
    "comp_offset": "benches/comp_offset.sp",
    "comp_noise": "benches/comp_noise.sp",
    "hold_droop": "benches/hold_droop.sp",
}
WHOLE_DECK = ("adc_dc", "benches/adc_dc.sp")

BLOCK_FIGURES = {
    "dac_weights": [f"weight_{side}{bit}_v" for side in "pn" for bit in range(BITS - 1, -1, -1)],
    "comp_offset": [f"offset_cm{point}_mv" for point in range(len(TRIP_CMS))],
    "comp_noise": ["noise_cm_high_mv", "noise_cm_low_mv"],
    "hold_droop": [f"droop_{code}{side}_mv" for code in DROOP_CODES for side in "pn"],
}

FIGURES_FILE = "block_figures.txt"

# Measures that a deck's search expects to fail are its bench's may_fail in
# the sign-off configuration. comp_offset then prints no decision time, which
# the model does not read.
CONFIG = os.path.join(ROOT, "signoff", "khusar.toml")
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\w+)\s")

ERROR_LINE = re.compile(r"\b(error|fatal|abort|aborted)\b", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def read_figures(text, names, source):
    """Return {name: value} for each of names, printed exactly once in text."""
    return figure_lines.read_figures(text, names, source, BenchError)


def model_parameters(figures, vref):
    """Return the model's block parameters as (name, value) pairs and its tables.

    The tables are the trip points against common mode and the droop against
    sampled level, each as (abscissa, value) pairs in ascending order.
    """
    if not vref > 0:
        raise BenchError("vref must be positive")
    lsb = 2 * vref / CODES
    common_mode = vref / 2

    parameters = []
    for side in "pn":
        for bit in range(BITS - 1, -1, -1):
            weight = figures[f"weight_{side}{bit}_v"]
            if not weight > 0:
                raise BenchError(f"weight {side}{bit} is not positive")
            parameters.append((f"weight_{side}{bit}", weight))
    parameters += [
        ("cm_high", CM_HIGH),
        ("cm_low", CM_LOW),
        ("noise_high", figures["noise_cm_high_mv"] * 1e-3),
        ("noise_low", figures["noise_cm_low_mv"] * 1e-3),
        ("hold_time", HOLD_CLOCKS / CLOCK_HZ * 1e9),
    ]
    if figures["noise_cm_high_mv"] < 0 or figures["noise_cm_low_mv"] < 0:
        raise BenchError("comparator noise is negative")

    trip = sorted((cm, figures[f"offset_cm{point}_mv"] * 1e-3)
                  for point, cm in enumerate(TRIP_CMS))

    droop = []
    for code in DROOP_CODES:
        offset = (code - (CODES - 1) / 2) * lsb / 2
        droop.append((common_mode + offset, figures[f"droop_{code}p_mv"] * 1e-3))
        droop.append((common_mode - offset, figures[f"droop_{code}n_mv"] * 1e-3))
    droop.sort()
    return parameters, {"trip": trip, "droop": droop}


def sine_stimulus(vref, samples=SINE_SAMPLES, cycles=SINE_CYCLES, dbfs=SINE_DBFS):
    if math.gcd(samples, cycles) != 1 or not 0 < cycles < samples // 2:
        raise BenchError(f"{cycles} cycles in {samples} samples is not coherent")
    amplitude = vref * 10 ** (dbfs / 20)
    return [("common_mode", vref / 2), ("amplitude", amplitude),
            ("samples", samples), ("cycles", cycles)]


def ramp_inputs(vref, hits=RAMP_HITS, overdrive=RAMP_OVERDRIVE_LSB):
    """Differential inputs of a slow ramp, hits a code, overdriving both ends."""
    lsb = 2 * vref / CODES
    low = -vref - overdrive * lsb
    high = vref + overdrive * lsb
    count = hits * (CODES + 2 * overdrive)
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def dc_stimulus(vref, inputs):
    if not inputs:
        raise BenchError("no DC inputs")
    return ([("common_mode", vref / 2), ("amplitude", 0), ("samples", 0), ("cycles", 0)]
            + [("input", value) for value in inputs])


def write_parameters(path, parameters, tables, stimulus, noise_seed):
    with open(path, "w") as handle:
        for name, value in stimulus + parameters:
            handle.write(f"{name} {value:.9g}\n")
        handle.write(f"noise_seed {noise_seed}\n")
        for table, points in tables.items():
            for abscissa, value in points:
                handle.write(f"{table} {abscissa:.9g} {value:.9g}\n")


def read_codes(path, expected):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    codes = []
    for line in lines:
        if not line.isdigit() or not 0 <= int(line) < CODES:
            raise BenchError(f"garbled code in {path}: {line}")
        codes.append(int(line))
    if len(codes) != expected:
        raise BenchError(f"{len(codes)} codes in {path}, {expected} expected")
    return codes


def code_difference(model_codes, transistor_codes):
    """Worst |model code - transistor code| over paired conversions."""
    if not model_codes or len(model_codes) != len(transistor_codes):
        raise BenchError(f"{len(model_codes)} model codes against "
                         f"{len(transistor_codes)} transistor codes")
    return max(abs(model - transistor)
               for model, transistor in zip(model_codes, transistor_codes))


# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------
def expand(path, lines):
    """Append the lines of a project file, with project includes inlined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    for line in text.splitlines():
        line = line.replace("$ROOT", ROOT)
        match = INCLUDE_LINE.match(line)
        if match and match.group(1).startswith(ROOT + "/"):
            expand(match.group(1), lines)
        else:
            lines.append(line)


def assemble_deck(deck, header, netlist):
    body = []
    expand(os.path.join(ROOT, deck), body)
    if not body:
        raise BenchError(f"{deck} is empty")
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


@functools.cache
def may_fail(bench):
    """Return the measures that bench's may_fail lists in the configuration."""
    try:
        with open(CONFIG, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {CONFIG}: {error}")
    return tuple(name for entry in benches if entry.get("name") == bench
                 for name in entry.get("may_fail", []))


def expected_failure(line, may_fail):
    match = MEASURE_ERROR.match(line)
    return bool(match) and match.group(1) in may_fail


def run_deck(name, deck, folder, header, netlist):
    """Run one deck in its own folder and return what it printed."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(assemble_deck(deck, header, netlist))
    try:
        result = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True)
    except OSError as error:
        raise BenchError(f"{name}: cannot start {NGSPICE}: {error.strerror}")
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
    errors = [line.strip() for line in output.splitlines()
              if ERROR_LINE.search(line) and not expected_failure(line, may_fail(name))]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return output


def run_blocks(settings):
    """Run every block deck and keep its figures in the run folder."""
    figures = {}
    for name, deck in BLOCK_DECKS.items():
        output = run_deck(name, deck, os.path.join(settings["dir"], name),
                          settings["header"], settings["netlist"])
        figures.update(read_figures(output, BLOCK_FIGURES[name], name))
    with open(os.path.join(settings["dir"], FIGURES_FILE), "w") as handle:
        handle.write(f"vref = {settings['vref']:.9g}\n")
        for name in all_block_figures():
            handle.write(f"{name} = {figures[name]:.9g}\n")
    return figures


def all_block_figures():
    return [name for names in BLOCK_FIGURES.values() for name in names]


def read_block_figures(path):
    """Return (vref, figures) from the figures file of a model run."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    figures = read_figures(text, ["vref"] + all_block_figures(), path)
    return figures.pop("vref"), figures


def run_model(folder, parameters, tables, stimulus, noise_seed, conversions):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    parameter_file = os.path.join(folder, "model_parameters.txt")
    codes_file = os.path.join(folder, "model_codes.txt")
    image = os.path.join(folder, "sar_adc_model.vvp")
    write_parameters(parameter_file, parameters, tables, stimulus, noise_seed)

    sources = [os.path.join(ROOT, path) for path in
               ("model/sar_adc_model_tb.sv", "model/sar_adc_model.sv", "rtl/sar_logic.sv")]
    steps = [
        ("iverilog", [IVERILOG, "-g2012", "-s", "sar_adc_model_tb", "-o", image] + sources),
        ("vvp", [VVP, "-n", image, f"+parameters={parameter_file}", f"+codes={codes_file}"]),
    ]
    for step, command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"model: cannot start {command[0]}: {error.strerror}")
        with open(os.path.join(folder, f"{step}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"model: {step} exited with {result.returncode}, "
                             f"see {folder}/{step}.log")
    return read_codes(codes_file, conversions)


def sndr_figures(codes, cycles):
    """sndr_db and enob of the model's codes, to the four places that sndr.py prints."""
    try:
        figures = sndr.sine_figures(codes, cycles)
    except sndr.CodesError as error:
        raise BenchError(f"sndr: {error}")
    return {name: round(figures[name], 4) for name in ("sndr_db", "enob")}


def missing_codes(codes):
    """Count of codes 1 to 254 that a ramp overdriving both ends never gives."""
    try:
        _, _, missing = ramp_linearity.linearity(codes)
    except ramp_linearity.RampError as error:
        raise BenchError(f"ramp_linearity: {error}")
    return missing


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def sine_bench(settings):
    figures = run_blocks(settings)
    parameters, tables = model_parameters(figures, settings["vref"])

    stimulus = sine_stimulus(settings["vref"])
    codes = run_model(os.path.join(settings["dir"], "model"), parameters, tables, stimulus,
                      settings["noise_seed"], SINE_SAMPLES)
    result = sndr_figures(codes, SINE_CYCLES)

    inputs = ramp_inputs(settings["vref"])
    codes = run_model(os.path.join(settings["dir"], "model_ramp"), parameters, tables,
                      dc_stimulus(settings["vref"], inputs), settings["noise_seed"], len(inputs))
    missing = missing_codes(codes)

    report_blocks(figures, settings["vref"])
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"enob = {result['enob']:.4f}")
    print(f"enob_pass = {1 if result['enob'] >= ENOB_LIMIT else 0}")
    print(f"missing_codes = {missing}")
    print(f"no_missing_pass = {1 if missing == 0 else 0}")


def dc_bench(settings):
    name, deck = WHOLE_DECK
    folder = os.path.join(settings["dir"], name)
    run_deck(name, deck, folder, settings["header"], settings["netlist"])
    try:
        run_settings, inputs = adc_codes.read_inputs(os.path.join(folder, adc_codes.INPUTS_FILE))
        time, traces = adc_codes.read_logic(os.path.join(folder, adc_codes.LOGIC_FILE))
        conversions = adc_codes.conversions(run_settings, inputs, time, traces)
    except adc_codes.RunError as error:
        raise BenchError(f"{name}: {error}")
    transistor_codes = [code for code, _, _ in conversions]

    figures = run_blocks(settings)
    parameters, tables = model_parameters(figures, settings["vref"])
    stimulus = dc_stimulus(settings["vref"], inputs)
    model_codes = run_model(os.path.join(settings["dir"], "model"), parameters, tables,
                            stimulus, settings["noise_seed"], len(inputs))

    report_blocks(figures, settings["vref"])
    for number, (vin, model, transistor) in enumerate(
            zip(inputs, model_codes, transistor_codes), start=1):
        print(f"input {number}: {vin * 1e3:+.3f} mV, model code {model}, transistor code {transistor}")
    print(f"code_diff_lsb = {code_difference(model_codes, transistor_codes)}")


def report_blocks(figures, vref):
    lsb_mv = 2 * vref / CODES * 1e3
    droops = [figures[name] for name in BLOCK_FIGURES["hold_droop"]]
    for point in range(len(TRIP_CMS)):
        print(f"trip_cm{point}_mv = {figures[f'offset_cm{point}_mv']:.4f}")
    print(f"noise_high_mv = {figures['noise_cm_high_mv']:.4f}")
    print(f"noise_low_mv = {figures['noise_cm_low_mv']:.4f}")
    print(f"droop_spread_lsb = {(max(droops) - min(droops)) / lsb_mv:.4f}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def environment():
    settings = {}
    for key in ("DIR", "HEADER", "NETLIST", "VREF"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set; run this bench through signoff")
        settings[key.lower()] = value
    try:
        settings["vref"] = float(settings["vref"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VREF is not a number: {settings['vref']}")
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a sample number: {seed}")
    settings["noise_seed"] = NOISE_SEED_BASE + (int(seed) if seed else 0)
    return settings


def main(arguments):
    parser = argparse.ArgumentParser(description="real-number model bench")
    parser.add_argument("stimulus", choices=["sine", "dc"])
    options = parser.parse_args(arguments[1:])
    try:
        settings = environment()
        if options.stimulus == "sine":
            sine_bench(settings)
        else:
            dc_bench(settings)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
