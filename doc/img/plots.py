#!/usr/bin/env python3
# =============================================================================
# plots.py  --  datasheet plots from recorded runs
# =============================================================================
"""Draws the datasheet's PNG plots in doc/img from the run folders that
`make plots` fills. A plot whose source is missing is an error."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import model_records  # noqa: E402
import sndr  # noqa: E402

IMAGES = ROOT / "doc" / "img"
BUILD = ROOT / "build"

LSB = 1.4 / 256
STYLE = {"figure.figsize": (6.0, 3.6), "figure.dpi": 100, "font.size": 9,
         "axes.grid": True, "grid.alpha": 0.3}


def save(figure, name):
    path = IMAGES / name
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def table(path, columns):
    if not path.is_file():
        raise SystemExit(f"plots: missing {path.relative_to(ROOT)}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 10:
        raise SystemExit(f"plots: {path.relative_to(ROOT)} is not a table of {columns} columns")
    return data


# -----------------------------------------------------------------------------
# MSB settling on the extracted array
# -----------------------------------------------------------------------------
def dac_step():
    wave = BUILD / "plots" / "dac_step" / "spec" / "dac_step" / "slow" / "dac_step_wave.txt"
    data = table(wave, 3)
    time, top, gate = data[:, 0], data[:, 1], data[:, 2]

    edge = time[np.argmax(gate > 0.5 * gate.max())]
    final = top[time > time[-1] - 50e-9].mean()
    window = (time > edge - 0.1e-6) & (time < edge + 0.6e-6)
    shown = (time[window] - edge) * 1e9

    figure, (whole, close) = plt.subplots(1, 2)
    whole.plot(shown, top[window], lw=1)
    whole.set_xlabel("time after the MSB edge (ns)")
    whole.set_ylabel("top plate t (V)")
    close.plot(shown, (top[window] - final) / LSB, lw=1)
    close.axhline(0.25, color="k", lw=0.6, ls="--")
    close.axhline(-0.25, color="k", lw=0.6, ls="--")
    close.set_ylim(-2, 2)
    close.set_xlabel("time after the MSB edge (ns)")
    close.set_ylabel("error (LSB)")
    figure.suptitle("MSB step, extracted array, slow (ss, 0.75 V, 0 C)")
    figure.tight_layout()
    save(figure, "dac_step_slow.png")


# -----------------------------------------------------------------------------
# Model: transfer curve with DNL and INL
# -----------------------------------------------------------------------------
def codes_of(path):
    if not path.is_file():
        raise SystemExit(f"plots: missing {path.relative_to(ROOT)}")
    return np.array(sndr.read_codes(str(path)))


def ramp():
    folder = BUILD / "model" / "slow_70" / "ramp"
    codes = codes_of(folder / "model_codes.txt")
    linearity = table(folder / "ramp_table.txt", 3)
    inputs = np.array(model_bench.ramp_inputs(
        0.7, hits=model_records.RAMP_HITS, overdrive=model_records.RAMP_OVERDRIVE_LSB))
    if len(inputs) != len(codes):
        raise SystemExit(f"plots: {len(codes)} ramp codes for {len(inputs)} inputs")

    figure, (transfer, dnl, inl) = plt.subplots(3, 1, figsize=(6.0, 6.4), sharex=False)
    transfer.step(inputs, codes, where="post", lw=0.8)
    transfer.set_xlabel("differential input (V)")
    transfer.set_ylabel("code")
    dnl.plot(linearity[:, 0], linearity[:, 1], lw=0.8)
    dnl.set_ylabel("DNL (LSB)")
    inl.plot(linearity[:, 0], linearity[:, 2], lw=0.8)
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    for axis in (dnl, inl):
        axis.set_ylim(-0.5, 0.5)
        axis.set_xlim(0, 255)
    figure.suptitle("Model, slow 70 C: transfer curve, DNL and INL from a ramp")
    figure.tight_layout()
    save(figure, "model_ramp_slow_70.png")


# -----------------------------------------------------------------------------
# Model: spectrum
# -----------------------------------------------------------------------------
def spectrum():
    folder = BUILD / "model" / "tt" / "long_sine"
    codes = codes_of(folder / "model_codes.txt")
    power = sndr.power_spectrum(codes)
    full_scale = (sndr.FULL_SCALE_CODES ** 2) / 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(len(power)) * 50.0 / len(codes)

    figure, axis = plt.subplots()
    axis.plot(frequency[1:], level[1:], lw=0.5)
    axis.set_xlim(0, 25)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Model, tt: spectrum of {len(codes)} samples at 50 kS/s")
    figure.tight_layout()
    save(figure, "model_spectrum_tt.png")


PLOTS = {"dac_step": dac_step, "ramp": ramp, "spectrum": spectrum}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", nargs="*", choices=[[], *PLOTS], default=[])
    names = parser.parse_args().plot or list(PLOTS)
    plt.rcParams.update(STYLE)
    for name in names:
        PLOTS[name]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
