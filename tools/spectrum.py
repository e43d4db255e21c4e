#!/usr/bin/env python3
"""In-band SNDR of 1-bit modulator records.

Each record is a text file of one bit per line (lines starting with # are
comments) and is paired with the coherent bin of its tone, as FILE:BIN. The
record is windowed with a 4-term Blackman-Harris window, the tone is the power
in its bin +-4, and the noise and distortion is the rest of bins 80 to the
band edge. The worst record gives sndr_db.
"""

import argparse
import math
import sys

import numpy as np

from wrdata import MeasureError

CLOCK_HZ = 2.56e6
BAND_HZ = 20e3
# 2^20 clocks hold one tone's estimate to about +-0.1 dB from seed to seed
RECORD_LENGTH = 2 ** 20
TONE_BINS = (497, 1073, 2097, 3153, 4209)
TONE_SPREAD = 4
FIRST_BIN = 80


def read_bits(path):
    bits = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if not text or text.startswith("#"):
                    continue
                if text not in ("0", "1"):
                    raise MeasureError(f"{path}:{number}: not a bit: {text[:60]}")
                bits.append(int(text))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not bits:
        raise MeasureError(f"{path} holds no bits")
    return bits


def blackman_harris(length):
    # periodic form, so a coherent tone stays within its bin +-3
    phase = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def band_edge_bin(length, clock_hz, band_hz):
    return math.floor(band_hz * length / clock_hz)


def sndr_db(samples, tone_bin, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 2 or length & (length - 1):
        raise MeasureError(f"record length {length} is not a power of two")
    edge = band_edge_bin(length, clock_hz, band_hz)
    if not FIRST_BIN <= edge < length // 2:
        raise MeasureError(f"band edge at bin {edge} lies outside bins {FIRST_BIN} to {length // 2 - 1}")
    if not FIRST_BIN <= tone_bin <= edge:
        raise MeasureError(f"tone bin {tone_bin} lies outside the band, bins {FIRST_BIN} to {edge}")

    power = np.abs(np.fft.rfft(samples * blackman_harris(length))) ** 2
    tone = power[tone_bin - TONE_SPREAD:tone_bin + TONE_SPREAD + 1].sum()
    band = np.arange(FIRST_BIN, edge + 1)
    noise = power[band[np.abs(band - tone_bin) > TONE_SPREAD]].sum()
    if not tone > 0 or not noise > 0:
        raise MeasureError(f"no power in the tone or in the noise band (tone bin {tone_bin})")
    return 10 * math.log10(tone / noise)


def figures(records, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Figures of each (path, tone bin) pair in the order given, then the worst SNDR."""
    if not records:
        raise MeasureError("no records given")
    result = {}
    lengths = set()
    for index, (path, tone_bin) in enumerate(records, 1):
        bits = read_bits(path)
        lengths.add(len(bits))
        if len(lengths) > 1:
            raise MeasureError(f"{path} holds {len(bits)} bits, unlike the records before it")
        samples = 2 * np.array(bits, dtype=float) - 1
        result[f"tone{index}_hz"] = tone_bin * clock_hz / len(bits)
        result[f"sndr_db_tone{index}"] = sndr_db(samples, tone_bin, clock_hz, band_hz)
    result["sndr_db"] = min(value for name, value in result.items() if name.startswith("sndr_db_"))
    return result


def record_argument(text):
    path, colon, tone_bin = text.rpartition(":")
    if not colon or not path:
        raise argparse.ArgumentTypeError(f"expected FILE:BIN, found {text}")
    try:
        return path, int(tone_bin)
    except ValueError:
        raise argparse.ArgumentTypeError(f"tone bin is not an integer in {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("records", nargs="+", type=record_argument, metavar="FILE:BIN",
                        help="bit record and the coherent bin of its tone")
    parser.add_argument("--fclk", type=float, default=CLOCK_HZ, help="clock frequency, Hz")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="band edge, Hz")
    args = parser.parse_args(argv)
    if not args.fclk > 0 or not args.band > 0:
        parser.error("--fclk and --band must be positive")
    try:
        result = figures(args.records, args.fclk, args.band)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
