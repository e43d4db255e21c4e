#!/usr/bin/env python3
"""Lag at which the transistor bitstream best matches the model's.

Both bitstreams start at the first counted clock after RSTI is released. A lag
L pairs transistor[n + L] with model[n] over 64 clocks, so a positive lag
means the transistor bitstream is late. A best count shared by two lags is an
error.
"""

import argparse
import sys

from spectrum import read_bits
from wrdata import MeasureError

CLOCKS = 64
REACH = 4


def check_bits(bits, name, needed):
    if len(bits) < needed:
        raise MeasureError(f"{name} bitstream holds {len(bits)} clocks, {needed} needed")
    for index, bit in enumerate(bits):
        if bit not in (0, 1) or isinstance(bit, float):
            raise MeasureError(f"{name} bitstream: clock {index} is {bit!r}, not 0 or 1")


def matches(model, transistor, lag, clocks=CLOCKS):
    # a negative lag starts the window -lag clocks into the model, because the
    # transistor has no clocks before its first
    start = max(0, -lag)
    return sum(transistor[n + lag] == model[n] for n in range(start, start + clocks))


def best_lag(model, transistor, clocks=CLOCKS, reach=REACH):
    """(lag, matching clocks) of the single best lag in -reach to +reach."""
    check_bits(model, "model", clocks + reach)
    check_bits(transistor, "transistor", clocks + reach)
    counts = {lag: matches(model, transistor, lag, clocks) for lag in range(-reach, reach + 1)}
    best = max(counts.values())
    tied = [lag for lag, count in counts.items() if count == best]
    if len(tied) > 1:
        raise MeasureError(f"undecided: lags {', '.join(f'{lag:+d}' for lag in tied)} each match {best} of {clocks} clocks")
    return tied[0], best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("model", help="model bitstream, one bit per line")
    parser.add_argument("transistor", help="transistor bitstream, one bit per line")
    args = parser.parse_args(argv)
    try:
        lag, count = best_lag(read_bits(args.model), read_bits(args.transistor))
    except MeasureError as error:
        print(f"lag: {error}", file=sys.stderr)
        return 1
    print(f"lag_clocks = {lag}")
    print(f"lag_matches = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
