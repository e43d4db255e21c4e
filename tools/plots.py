#!/usr/bin/env python3
"""Datasheet plots from signoff runs of model_sine, ota1_ac and trim_range, and from the model records."""

import argparse
import csv
import math
import pathlib
import sys

import numpy as np

import spectrum
from wrdata import MeasureError, read_rows

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SPECTRUM_TONE = 3
RESET_CODE = 32
SIZE_INCHES = (8, 5)
DPI = 100


def pyplot():
    # imported here, so that the measurement functions and their tests do without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/plots.py", "Description": f"generated from {source}"})
    pyplot().close(figure)


# measurements

def psd_dbfs(samples):
    """One-sided power per bin in dB relative to a full-scale sine, through a Blackman-Harris window.

    Samples are in units of full scale (a bit is +-1). The bins of a tone add up to
    its power, and the bins of the band add up to the noise that sndr_db counts.
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 2 or length & (length - 1):
        raise MeasureError(f"record length {length} is not a power of two")
    window = spectrum.blackman_harris(length)
    power = np.abs(np.fft.rfft(samples * window)) ** 2 * 4 / (length * np.sum(window ** 2))
    power[0] /= 2
    power[-1] /= 2
    return 10 * np.log10(np.maximum(power, 1e-30))


def read_bode(path):
    """Frequency, gain in dB and phase in degrees from the wrdata file of ota1_ac."""
    rows = read_rows(path, ("frequency", "gain", "frequency", "phase"))
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} points")
    table = np.array(rows)
    if not np.allclose(table[:, 0], table[:, 2]):
        raise MeasureError(f"{path}: the gain and phase columns are not at the same frequencies")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise")
    return table[:, 0], table[:, 1], table[:, 3]


def read_offsets(path):
    """Input offset in volts at each of the 64 trim codes, from the wrdata file of trim_range."""
    rows = read_rows(path, ("code", "offset"))
    codes = [row[0] for row in rows]
    if codes != [float(code) for code in range(64)]:
        raise MeasureError(f"{path} does not hold codes 0 to 63 in order")
    offsets = np.array([row[1] for row in rows])
    if not np.all(np.isfinite(offsets)):
        raise MeasureError(f"{path}: an offset is not a number")
    return offsets


def read_records(path):
    """Rows of the model records file as dictionaries, comments left out."""
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["record", "quantity", "input_dbfs", "value", "unit"]:
        raise MeasureError(f"{path}: unexpected columns {reader.fieldnames}")
    rows = []
    for row in reader:
        try:
            row["value"] = float(row["value"])
            row["input_dbfs"] = float(row["input_dbfs"]) if row["input_dbfs"] else None
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: not a number in {row}")
        rows.append(row)
    return rows


def record_value(rows, record, quantity):
    found = [row["value"] for row in rows if row["record"] == record and row["quantity"] == quantity]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} rows of {record} {quantity}, one expected")
    return found[0]


# plots

def model_spectrum(path, tone_bin, png, clock_hz=spectrum.CLOCK_HZ, band_hz=spectrum.BAND_HZ):
    samples = 2 * np.array(spectrum.read_bits(path), dtype=float) - 1
    length = len(samples)
    power = psd_dbfs(samples)
    sndr = spectrum.sndr_db(samples, tone_bin, clock_hz, band_hz)
    tone = 10 * math.log10(sum(10 ** (power[tone_bin - spectrum.TONE_SPREAD:tone_bin + spectrum.TONE_SPREAD + 1] / 10)))
    frequency = np.arange(len(power)) * clock_hz / length

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.semilogx(frequency[1:], power[1:], linewidth=0.5, color="tab:blue")
    axes.axvline(band_hz, color="tab:red", linestyle="--", linewidth=1, label=f"band edge, {band_hz / 1e3:g} kHz")
    axes.set_xlim(clock_hz / length, clock_hz / 2)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(f"Model output at tt, {tone_bin * clock_hz / length / 1e3:.2f} kHz tone at {tone:.1f} dBFS, "
                   f"SNDR {sndr:.1f} dB")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right")
    axes.text(0.01, 0.02, f"{length} clocks, Blackman-Harris window, {clock_hz / 1e6:g} MHz clock",
              transform=axes.transAxes, fontsize=8)
    save(figure, png, f"{path}")
    return sndr


def bode(paths, png):
    """paths: corner name to bode.txt."""
    plt = pyplot()
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    for name, path in paths.items():
        frequency, gain, phase = read_bode(path)
        gain_axes.semilogx(frequency, gain, linewidth=1, label=name)
        phase_axes.semilogx(frequency, phase, linewidth=1, label=name)
    gain_axes.axhline(0, color="black", linewidth=0.5)
    gain_axes.set_ylabel("Gain (dB)")
    gain_axes.set_title("OTA1 open-loop gain into its integrating load, extracted")
    gain_axes.legend(loc="lower left")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, png, "ota1_ac runs at " + ", ".join(paths))


def trim_offset(paths, png):
    """paths: corner name to offset.txt."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    codes = np.arange(64)
    for name, path in paths.items():
        axes.plot(codes, read_offsets(path) * 1e3, marker=".", markersize=3, linewidth=0.8, label=name)
    axes.axvline(RESET_CODE, color="black", linestyle="--", linewidth=0.8, label="reset code 100000")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0, 63)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Input offset (mV)")
    axes.set_title("OTA1 input offset against trim code, extracted, without mismatch")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(figure, png, "trim_range runs at " + ", ".join(paths))


def sndr_amplitude(records_path, png):
    rows = read_records(records_path)
    points = sorted((row["input_dbfs"], row["value"]) for row in rows
                    if row["record"] == "sndr_amplitude" and row["quantity"] == "sndr")
    if len(points) < 2:
        raise MeasureError(f"{records_path} holds {len(points)} SNDR points")
    peak = record_value(rows, "sndr_amplitude", "peak_sndr")
    peak_input = record_value(rows, "sndr_amplitude", "peak_input")
    zero = record_value(rows, "sndr_amplitude", "zero_sndr_input")
    tone = record_value(rows, "sndr_amplitude", "tone")

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    inputs = [point[0] for point in points]
    axes.plot(inputs, [point[1] for point in points], marker="o", markersize=4, label="model, noise on")
    axes.plot([zero, 0], [0, -zero], color="gray", linestyle="--", linewidth=0.8,
              label=f"linear part extended, 0 dB at {zero:.1f} dBFS")
    axes.plot([peak_input], [peak], marker="*", markersize=12, color="tab:red", linestyle="none",
              label=f"peak {peak:.1f} dB at {peak_input:g} dBFS")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(min(inputs[0], zero) - 2, 2)
    axes.set_xlabel("Input (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR against input at tt, {tone / 1e3:.2f} kHz tone, 20 kHz band")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    save(figure, png, f"{records_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", type=pathlib.Path, help="folder with the signoff runs sine/ and blocks/")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "doc" / "model_records.csv")
    parser.add_argument("--doc", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    blocks = args.runs / "blocks" / "spec"
    tone_bin = spectrum.TONE_BINS[SPECTRUM_TONE - 1]
    made = {
        "model_spectrum.png": lambda png: model_spectrum(
            args.runs / "sine" / "spec" / "model_sine" / "tt" / f"tone{SPECTRUM_TONE}.txt", tone_bin, png),
        "ota1_bode.png": lambda png: bode({name: blocks / "ota1_ac" / name / "bode.txt" for name in CORNERS}, png),
        "trim_offset.png": lambda png: trim_offset(
            {name: blocks / "trim_range" / name / "offset.txt" for name in CORNERS}, png),
        "sndr_amplitude.png": lambda png: sndr_amplitude(args.records, png),
    }
    failed = False
    for name, draw in made.items():
        try:
            draw(args.doc / name)
            print(f"{name}: {(args.doc / name).stat().st_size // 1024} kB")
        except MeasureError as error:
            print(f"plots: {name} not made: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
