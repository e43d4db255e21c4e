#!/usr/bin/env python3
"""In-band SNDR of the sinc3 words against that of the bitstream they were taken from.

The words file holds one signed word per line and the bits file one bit per line
over the same clocks, 64 for each word (lines starting with # are comments).
Both records are windowed as in spectrum.py and judged over the same bins, from
195 Hz to the 20 kHz band edge, which is the words' Nyquist bin. The tone is
the power in its bin +-4.
"""

import argparse
import math
import sys

import numpy as np

import spectrum
from wrdata import MeasureError

DECIMATION = 64


def read_words(path):
    words = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if not text or text.startswith("#"):
                    continue
                try:
                    words.append(int(text))
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a word: {text[:60]}") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not words:
        raise MeasureError(f"{path} holds no words")
    return words


def first_bin(length):
    """The project's lowest bin, 80 of 2^20 clocks, for a record of this many clocks."""
    return max(1, spectrum.FIRST_BIN * length // spectrum.RECORD_LENGTH)


def band_sndr_db(samples, tone_bin, first, edge):
    """Tone in its bin +-4 over the rest of bins first to edge, through the Blackman-Harris window."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 2 or length & (length - 1):
        raise MeasureError(f"record length {length} is not a power of two")
    if not 0 < first <= edge <= length // 2:
        raise MeasureError(f"band of bins {first} to {edge} does not fit a record of {length}")
    if not first + spectrum.TONE_SPREAD <= tone_bin <= edge - spectrum.TONE_SPREAD:
        raise MeasureError(f"tone bin {tone_bin} and its neighbours lie outside bins {first} to {edge}")

    power = np.abs(np.fft.rfft(samples * spectrum.blackman_harris(length))) ** 2
    band = np.arange(first, edge + 1)
    if power[band].argmax() + first != tone_bin:
        raise MeasureError(f"tone bin {tone_bin} is not the largest in the band")
    tone = power[tone_bin - spectrum.TONE_SPREAD:tone_bin + spectrum.TONE_SPREAD + 1].sum()
    noise = power[band[np.abs(band - tone_bin) > spectrum.TONE_SPREAD]].sum()
    if not noise > 0:
        raise MeasureError("no power in the noise band")
    return 10 * math.log10(tone / noise)


def figures(words, bits, tone_bin, clock_hz=spectrum.CLOCK_HZ, band_hz=spectrum.BAND_HZ):
    if len(bits) != DECIMATION * len(words):
        raise MeasureError(f"{len(bits)} bits for {len(words)} words, not {DECIMATION} for each")
    edge = spectrum.band_edge_bin(len(bits), clock_hz, band_hz)
    if edge != len(words) // 2:
        raise MeasureError(f"band edge at bin {edge}, not at the words' Nyquist bin {len(words) // 2}")
    first = first_bin(len(bits))
    bits_db = band_sndr_db(2 * np.asarray(bits, dtype=float) - 1, tone_bin, first, edge)
    words_db = band_sndr_db(words, tone_bin, first, edge)
    return {"sndr_bits_db": bits_db, "sndr_words_db": words_db, "sndr_margin_db": words_db - bits_db}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("words", help="sinc3 words, one a line")
    parser.add_argument("bits", help="bitstream over the same clocks, one bit a line")
    parser.add_argument("--bin", type=int, required=True, help="coherent bin of the tone in either record")
    parser.add_argument("--fclk", type=float, default=spectrum.CLOCK_HZ, help="clock frequency, Hz")
    parser.add_argument("--band", type=float, default=spectrum.BAND_HZ, help="band edge, Hz")
    args = parser.parse_args(argv)
    if not args.fclk > 0 or not args.band > 0:
        parser.error("--fclk and --band must be positive")
    try:
        result = figures(read_words(args.words), spectrum.read_bits(args.bits), args.bin, args.fclk, args.band)
    except MeasureError as error:
        print(f"decim_spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
