#!/usr/bin/env python3
"""First-order sections that reproduce OTA1's flicker noise in the model.

The white density is found as in noise_figures (W + K/f through the spectrum
at 200 kHz and 2 MHz) and taken off the .noise spectrum. What remains is
fitted with sections clocked at fclk, x[n] = a x[n-1] + c w[n] with
unit-variance white w, each of one-sided density
2 c^2 / (fclk |1 - a exp(-j 2 pi f / fclk)|^2). The poles are fixed at two
corners per decade from 1 Hz to fclk / 10, and c^2 >= 0 comes from
non-negative least squares on the error relative to the measured density,
from 10 Hz to 1 MHz.
"""

import argparse
import math
import sys

import numpy as np

from noise_figures import BAND, power_at, read_spectrum, white_and_flicker
from wrdata import MeasureError

CLOCK_HZ = 2.56e6
FIT = (10.0, 1e6)
LOWEST_CORNER = 1.0
CORNERS_PER_DECADE = 2
FIT_POINTS_PER_DECADE = 20


def nnls(matrix, target):
    """Lawson and Hanson's active-set solution of min |matrix x - target|, x >= 0."""
    rows, columns = matrix.shape
    tolerance = 10 * np.finfo(float).eps * np.abs(matrix).sum(axis=0).max() * max(rows, columns)
    solution = np.zeros(columns)
    passive = np.zeros(columns, dtype=bool)
    for _ in range(3 * columns):
        gradient = matrix.T @ (target - matrix @ solution)
        free = ~passive & (gradient > tolerance)
        if not free.any():
            return solution
        passive[np.argmax(np.where(free, gradient, -np.inf))] = True

        for _ in range(columns + 1):
            trial = np.zeros(columns)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target, rcond=None)[0]
            if (trial[passive] > tolerance).all():
                solution = trial
                break
            # step back to the first coefficient that reaches zero, and drop it
            blocked = passive & (trial <= tolerance)
            step = np.min(solution[blocked] / (solution[blocked] - trial[blocked]))
            solution = solution + step * (trial - solution)
            passive &= solution > tolerance
            solution[~passive] = 0.0
        else:
            raise MeasureError("non-negative least squares did not settle")
    raise MeasureError(f"non-negative least squares did not converge in {3 * columns} steps")


def section_density(poles, gains, frequency, clock_hz=CLOCK_HZ):
    """One-sided density of the sum of the sections at each frequency, V^2/Hz."""
    poles = np.asarray(poles, dtype=float)[None, :]
    gains = np.asarray(gains, dtype=float)[None, :]
    rotation = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float)[:, None] / clock_hz)
    return (2 * gains ** 2 / (clock_hz * np.abs(1 - poles * rotation) ** 2)).sum(axis=1)


def section_power(poles, gains, band=BAND, clock_hz=CLOCK_HZ):
    """Power of the sections between the band edges, V^2, in closed form."""
    total = 0.0
    for pole, gain in zip(poles, gains):
        ratio = (1 + pole) / (1 - pole)
        edges = [math.atan(ratio * math.tan(math.pi * f / clock_hz)) for f in band]
        total += 2 * gain ** 2 / (math.pi * (1 - pole ** 2)) * (edges[1] - edges[0])
    return total


def fit(frequency, density, clock_hz=CLOCK_HZ):
    """White density and the poles and gains of the sections with a non-zero gain."""
    white, _ = white_and_flicker(frequency, density)
    low, high = max(FIT[0], frequency[0]), min(FIT[1], frequency[-1], clock_hz / 2)
    points = max(2, round(FIT_POINTS_PER_DECADE * math.log10(high / low)) + 1)
    grid = np.geomspace(low, high, points)
    measured = np.array([power_at(frequency, density, f) for f in grid])
    if not (measured > 0).all():
        raise MeasureError(f"the density is zero at {grid[measured <= 0][0]:.6g} Hz")
    flicker = measured - white

    top = clock_hz / 10
    count = round(CORNERS_PER_DECADE * math.log10(top / LOWEST_CORNER)) + 1
    corners = np.geomspace(LOWEST_CORNER, top, count)
    # 1 - a is formed with expm1 because the lowest pole lies within 3e-6 of one
    poles = 1 + np.expm1(-2 * np.pi * corners / clock_hz)

    basis = np.column_stack([section_density([pole], [1.0], grid, clock_hz) for pole in poles])
    weighted = basis / measured[:, None]
    scale = np.linalg.norm(weighted, axis=0)
    squares = nnls(weighted / scale, flicker / measured) / scale
    kept = squares > 0
    return white, poles[kept], np.sqrt(squares[kept])


def worst_deviation_db(fitted, measured):
    fitted, measured = np.asarray(fitted, dtype=float), np.asarray(measured, dtype=float)
    if not (fitted > 0).all():
        raise MeasureError("the fitted flicker density is zero in the band")
    return float(np.abs(10 * np.log10(fitted / measured)).max())


def figures(path, clock_hz=CLOCK_HZ):
    frequency, density = read_spectrum(path)
    white, poles, gains = fit(frequency, density, clock_hz)

    inside = [k for k, f in enumerate(frequency) if BAND[0] <= f <= BAND[1]]
    if len(inside) < 2:
        raise MeasureError(f"{path} has fewer than two points from {BAND[0]:g} to {BAND[1]:g} Hz")
    band_frequency = np.array([frequency[k] for k in inside])
    band_flicker = np.array([density[k] for k in inside]) - white
    below = band_flicker <= 0
    if below.any():
        raise MeasureError(f"{path} shows no flicker noise above the white density at {band_frequency[below][0]:.6g} Hz")

    result = {"white_v2hz": white, "flicker_sections": len(poles)}
    for index, (pole, gain) in enumerate(zip(poles, gains), 1):
        result[f"flicker_pole_{index}"] = pole
        result[f"flicker_gain_{index}"] = gain
    result["flicker_fit_err_db"] = worst_deviation_db(section_density(poles, gains, band_frequency, clock_hz), band_flicker)
    result["flicker_inband_v2"] = section_power(poles, gains, BAND, clock_hz)
    return result


def flicker_samples(poles, gains, count, seed):
    """count samples of the summed sections, each started at its stationary spread."""
    generator = np.random.default_rng(seed)
    total = np.zeros(count)
    for pole, gain in zip(poles, gains):
        drive = gain * generator.standard_normal(count)
        state = gain / math.sqrt(1 - pole ** 2) * generator.standard_normal()
        samples = np.empty(count)
        for n in range(count):
            state = pole * state + drive[n]
            samples[n] = state
        total += samples
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spectrum", help="wrdata file of the input-referred density, V/rtHz")
    parser.add_argument("--fclk", type=float, default=CLOCK_HZ, help="clock of the sections, Hz")
    args = parser.parse_args(argv)
    if not args.fclk > 2 * FIT[1]:
        parser.error(f"--fclk must exceed {2 * FIT[1]:g} Hz")
    try:
        result = figures(args.spectrum, args.fclk)
    except MeasureError as error:
        print(f"flicker_fit: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name == "flicker_sections":
            print(f"{name} = {value}")
        elif name.startswith("flicker_pole_"):
            print(f"{name} = {value:.12g}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
