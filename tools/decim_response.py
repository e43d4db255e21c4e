#!/usr/bin/env python3
"""Draws doc/decim_response.png, the gain of the sinc3 decimator against frequency."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CLOCK_HZ = 2.56e6
DECIMATION = 64
ORDER = 3
FLOOR_DB = -120.0
SIZE_INCHES = (8, 4.5)
DPI = 100


def response_db(frequency_hz, clock_hz=CLOCK_HZ, decimation=DECIMATION, order=ORDER):
    """Gain relative to DC of a cic filter, |sin(pi f M / fs) / (M sin(pi f / fs))| ^ order, in dB."""
    frequency = np.asarray(frequency_hz, dtype=float)
    if np.any(frequency < 0) or np.any(frequency > clock_hz / 2):
        raise ValueError(f"frequencies must lie from 0 to {clock_hz / 2:g} Hz")
    phase = np.pi * frequency / clock_hz
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(phase == 0, 1.0, np.sin(decimation * phase) / (decimation * np.sin(phase)))
        gain = order * 20 * np.log10(np.abs(ratio))
    return np.maximum(gain, FLOOR_DB)


def draw(png):
    # imported here, so that the response and its test do without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0, 80e3, 1601)
    null = CLOCK_HZ / DECIMATION
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(frequency / 1e3, response_db(frequency), linewidth=1, color="tab:blue")
    for marked, offset in ((1e3, (8, -14)), (20e3, (8, 6))):
        gain = float(response_db(marked))
        axes.plot([marked / 1e3], [gain], marker="o", markersize=5, color="tab:red")
        axes.annotate(f"{gain:.2f} dB at {marked / 1e3:g} kHz", (marked / 1e3, gain),
                      xytext=offset, textcoords="offset points", fontsize=9)
    axes.axvline(20, color="tab:red", linestyle="--", linewidth=0.8, label="band edge, 20 kHz")
    axes.axvline(null / 1e3, color="gray", linestyle=":", linewidth=1,
                 label=f"null at {null / 1e3:g} kHz, output rate and chop")
    axes.set_xlim(0, 80)
    axes.set_ylim(FLOOR_DB, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title(f"sinc{ORDER} decimator by {DECIMATION} at {CLOCK_HZ / 1e6:g} MHz")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower center", bbox_to_anchor=(0.74, 0.03), fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={"Software": "tools/decim_response.py",
                                           "Description": "generated from the cic response formula"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--png", type=pathlib.Path, default=ROOT / "doc" / "decim_response.png")
    args = parser.parse_args(argv)
    draw(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
