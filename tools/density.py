#!/usr/bin/env python3
"""Ones density of the bitstream after the release of RSTI.

Reads an ngspice wrdata file (one time column, then v(clk), v(rsti), v(bs))
and prints figures as "name = number". Clock n is the n-th rising CLK edge
after RSTI falls; BS is read just before that edge, because it changes only
after the comparator has evaluated. The first clocks are discarded as settling.
"""

import argparse
import sys

from wrdata import MeasureError, read_rows


def read_table(path):
    return time_ordered(read_rows(path, ("time", "clk", "rsti", "bs")), path)


def time_ordered(rows, path):
    """Waveform rows checked for rising time, with rows of one time point merged."""
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    kept = [rows[0]]
    for row in rows[1:]:
        if row[0] < kept[-1][0]:
            raise MeasureError(f"{path}: time runs backwards at {row[0]:.6g} s")
        if row[0] == kept[-1][0]:
            # wrdata rounds two close time points to one value; keep the later
            kept[-1] = row
        else:
            kept.append(row)
    return kept


def crossings(rows, column, level, rising):
    found = []
    for before, after in zip(rows, rows[1:]):
        a, b = before[column] - level, after[column] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            found.append(before[0] + (after[0] - before[0]) * a / (a - b))
    return found


def value_at(rows, time):
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    before, after = rows[low], rows[high]
    share = (time - before[0]) / (after[0] - before[0])
    return [b + (a - b) * share for b, a in zip(before[1:], after[1:])]


def counted_bits(rows, count, lead=1e-9):
    """BS at the first count rising CLK edges after RSTI falls, and the times of the release and of those edges."""
    supply = max(row[1] for row in rows)
    if supply < 0.5:
        raise MeasureError("CLK never rises above 0.5 V")
    half = supply / 2
    releases = crossings(rows, 2, half, rising=False)
    if not releases:
        raise MeasureError("RSTI is never released")
    release = releases[-1]
    edges = [edge for edge in crossings(rows, 1, half, rising=True) if edge > release + lead]
    if len(edges) < count:
        raise MeasureError(f"only {len(edges)} clocks after the release of RSTI, {count} needed")
    bits = []
    for edge in edges[:count]:
        level = value_at(rows, edge - lead)[2]
        if 0.2 * supply < level < 0.8 * supply:
            raise MeasureError(f"BS is {level:.3f} V before the edge at {edge * 1e6:.4f} us, neither 0 nor 1")
        bits.append(int(level > half))
    return bits, release, edges[:count]


def ones_density(bits, settle, count, ideal):
    """Ones, density and its error in % of full scale over count bits after settle."""
    if len(bits) < settle + count:
        raise MeasureError(f"{len(bits)} bits, {settle + count} needed")
    ones = sum(bits[settle:settle + count])
    density = ones / count
    return {"ones": ones, "density": density, "density_err_pct": 100 * (2 * density - 1 - ideal)}


def measure(rows, settle, count, ideal, lead=1e-9):
    bits, release, edges = counted_bits(rows, settle + count, lead)
    return {
        **ones_density(bits, settle, count, ideal),
        "release_us": release * 1e6,
        "first_counted_us": edges[settle] * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata file: time, v(clk), v(rsti), v(bs)")
    parser.add_argument("--ideal", type=float, required=True, help="input as a share of full scale, -1 to 1")
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--count", type=int, default=256)
    args = parser.parse_args(argv)
    if not -1 <= args.ideal <= 1 or args.settle < 0 or args.count < 1:
        parser.error("--ideal lies in -1 to 1, --settle is 0 or more and --count 1 or more")
    try:
        figures = measure(read_table(args.table), args.settle, args.count, args.ideal)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
