"""Recovery of the whole modulator from an overload, against the model driven alike.

Transistor bit n is BS read before the (n + 1)-th rising CLK edge after RSTI falls,
so it carries the input sampled in the clock after edge n - 1 of the count. With
the input stepped back after clock step, bit step + 1 is the first that carries
the normal input, and recovery is counted in clocks from there, until the ones
density over the next 32 clocks is within 2 %FS of the density that the model
settles to. The model's own recovery is counted the same way.
"""

import math

import density
from wrdata import MeasureError, read_rows

WINDOW = 32
TOLERANCE_PCT = 2.0

# the integrators' state is read this long before each rising edge, at the end of p2
STATE_LEAD = 5e-9


def read_model(path):
    """Bits and differential x1 and x2 of overload_tb's rows (clock, stage, x1, x2, bs)."""
    bits, x1, x2 = [], [], []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 5:
                raise ValueError
            clock, value1, value2, bit = int(words[0]), float(words[2]), float(words[3]), int(words[4])
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected clock, stage, x1, x2, bs: {line.strip()[:60]}")
        if clock != len(bits) or bit not in (0, 1) or not (math.isfinite(value1) and math.isfinite(value2)):
            raise MeasureError(f"{path}:{number}: clock {clock} out of order or a value out of range")
        bits.append(bit)
        x1.append(value1)
        x2.append(value2)
    if not bits:
        raise MeasureError(f"{path} holds no rows")
    return bits, x1, x2


def window_pct(bits, start):
    return 100 * (2 * sum(bits[start:start + WINDOW]) / WINDOW - 1)


def recovery(bits, step, level_pct):
    """Clocks after the overload until the ones density over the next WINDOW clocks is within
    TOLERANCE_PCT of level_pct, and how many later windows are more than one bit off it.

    bits[step + 1] is the first bit that carries the input after the overload."""
    first = step + 1
    last = len(bits) - WINDOW
    if last < first:
        raise MeasureError(f"the record ends {first - last} clocks before the first window after the overload")
    for start in range(first, last + 1):
        if abs(window_pct(bits, start) - level_pct) <= TOLERANCE_PCT:
            later = sum(abs(window_pct(bits, other) - level_pct) > 200 / WINDOW + TOLERANCE_PCT
                        for other in range(start + 1, last + 1))
            return start - first, later
    raise MeasureError(f"no window within {TOLERANCE_PCT:g} %FS of {level_pct:g} %FS in {last - first + 1} after the overload")


def settled_pct(bits, clocks=3 * WINDOW):
    """Ones density over the last clocks of a record, in % of full scale."""
    if len(bits) < clocks:
        raise MeasureError(f"{len(bits)} bits, {clocks} needed")
    return 100 * (2 * sum(bits[-clocks:]) / clocks - 1)


def states(path, edges, lead=STATE_LEAD):
    """x1, x2 (differential) and OTA1's output common mode at the end of each counted clock's p2."""
    kept = density.time_ordered(read_rows(path, ("time", "x1p", "x1n", "x2p", "x2n")), path)
    if kept[0][0] > edges[0] - lead or kept[-1][0] < edges[-1] - lead:
        raise MeasureError(f"{path} does not span the counted clocks")
    result = []
    for edge in edges:
        x1p, x1n, x2p, x2n = density.value_at(kept, edge - lead)
        result.append((x1p - x1n, x2p - x2n, (x1p + x1n) / 2))
    return result


def figures(transistor, model_rows, state_rows, step):
    """Recovery of both against the model's settled density, peaks and the common-mode excursion.

    model_rows are overload_tb's, whose row n holds transistor bit n + 1."""
    model_bits, model_x1, model_x2 = model_rows
    level = settled_pct(model_bits)
    clocks, later = recovery(transistor, step, level)
    model_clocks, _ = recovery(model_bits, step - 1, level)
    settled = state_rows[-WINDOW:]
    reference = sum(row[2] for row in settled) / len(settled)
    excursion = max((row[2] - reference for row in state_rows), key=abs)
    return {
        "recovery_clocks": clocks,
        "model_recovery_clocks": model_clocks,
        "windows_off_after": later,
        "density_after_pct": settled_pct(transistor),
        "model_density_after_pct": level,
        "x1_peak_v": max(abs(row[0]) for row in state_rows),
        "x2_peak_v": max(abs(row[1]) for row in state_rows),
        "model_x1_peak_v": max(map(abs, model_x1)),
        "model_x2_peak_v": max(map(abs, model_x2)),
        "ocm1_settled_v": reference,
        "ocm1_excursion_mv": 1e3 * excursion,
    }
