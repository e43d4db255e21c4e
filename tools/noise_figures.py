#!/usr/bin/env python3
"""Noise figures of OTA1 from its .noise spectrum.

The input-referred density is fitted as white + flicker (S = W + K/f) between
200 kHz and 2 MHz. The flicker figure is the in-band integral of S - W from
20 Hz to 20 kHz, and the sampled figure is the white noise that the
integrator samples once per clock in p2, W * (pi/2) * beta * fu, of which
1/OSR lies in band. beta is Ci1 / (Ci1 + Cs1 + Cin). ngspice has no periodic
noise analysis, so both are estimates.
"""

import argparse
import math
import re
import sys

from wrdata import MeasureError, read_rows

OSR = 64
BAND = (20.0, 20e3)
FIT = (200e3, 2e6)


def read_spectrum(path):
    frequency, density = [], []
    for values in read_rows(path, ("frequency", "density")):
        if values[0] <= 0 or values[1] < 0 or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}: frequency or density out of range at {values[0]:.6g} Hz")
        if frequency and values[0] <= frequency[-1]:
            raise MeasureError(f"{path}: frequency does not rise at {values[0]:.6g} Hz")
        frequency.append(values[0])
        density.append(values[1] ** 2)
    if not frequency:
        raise MeasureError(f"{path} holds no spectrum")
    if frequency[0] > BAND[0] or frequency[-1] < FIT[1]:
        raise MeasureError(f"{path} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, less than {BAND[0]:g} Hz to {FIT[1]:g} Hz")
    return frequency, density


def power_at(frequency, density, at):
    # log-log interpolation of the power density
    for index in range(1, len(frequency)):
        if frequency[index] >= at:
            f0, f1 = frequency[index - 1], frequency[index]
            s0, s1 = density[index - 1], density[index]
            if s0 <= 0 or s1 <= 0:
                return s0 + (s1 - s0) * (at - f0) / (f1 - f0)
            share = math.log(at / f0) / math.log(f1 / f0)
            return math.exp(math.log(s0) + share * math.log(s1 / s0))
    raise MeasureError(f"{at:g} Hz lies outside the spectrum")


def white_and_flicker(frequency, density):
    low, high = FIT
    s_low, s_high = power_at(frequency, density, low), power_at(frequency, density, high)
    white = (high * s_high - low * s_low) / (high - low)
    if white <= 0:
        raise MeasureError("the fitted white density is not positive")
    # trapezoids on a fine log grid across the band
    points = 4000
    ratio = BAND[1] / BAND[0]
    grid = [BAND[0] * ratio ** (k / points) for k in range(points + 1)]
    values = [power_at(frequency, density, f) for f in grid]
    total = sum((grid[k + 1] - grid[k]) * (values[k] + values[k + 1]) / 2 for k in range(points))
    return white, total - white * (BAND[1] - BAND[0])


def read_log(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    found = {}
    for name in ("ugf_hz", "cin_pf", "ci1_pf", "cs1_pf"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{path} has no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {match.group(1)}")
        if not value > 0:
            raise MeasureError(f"{path}: {name} is not positive")
        found[name] = value
    return found


def figures(spectrum, log):
    frequency, density = read_spectrum(spectrum)
    white, flicker = white_and_flicker(frequency, density)
    params = read_log(log)
    beta = params["ci1_pf"] / (params["ci1_pf"] + params["cs1_pf"] + params["cin_pf"])
    sampled = white * math.pi / 2 * beta * params["ugf_hz"] / OSR
    return {
        "white_nv": 1e9 * math.sqrt(white),
        "flicker_v2": flicker,
        "beta": beta,
        "sampled_v2": sampled,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spectrum", help="wrdata file of the input-referred density, V/rtHz")
    parser.add_argument("log", help="run log holding ugf_hz, cin_pf, ci1_pf and cs1_pf")
    args = parser.parse_args()
    try:
        result = figures(args.spectrum, args.log)
    except MeasureError as error:
        print(f"noise_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
