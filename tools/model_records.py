#!/usr/bin/env python3
"""Long records of the model at the parameters of one model_sine run: SNDR against input amplitude and overload recovery."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

import model_run
import plots
import spectrum
from model_run import RunError
from wrdata import MeasureError

ROOT = model_run.ROOT
OVERLOAD_TB = ROOT / "model" / "overload_tb.sv"

AMPLITUDES_DBFS = tuple(range(-80, 1, 5)) + (-3, -1)
TONE_BIN = spectrum.TONE_BINS[2]
SEED = 1
LINEAR_BELOW_PEAK_DB = 20
LINEAR_POINTS = 3

OVERLOAD_PEAK = 1.3
OVERLOAD_CLOCKS = 256
NORMAL_CLOCKS = 32768
RECOVERY_CLOCKS = 8192
ENVELOPE_SETTLE = 256
# the largest swing of a long normal stretch is widened a little, so that a rare
# peak after the overload is not taken for a slow recovery
ENVELOPE_MARGIN = 0.02
OVERLOAD_INPUTS = {
    "overload_tone": {"amplitude": 0.5, "bin": TONE_BIN},
    "overload_dc": {"level": 0.5},
}


# parameters of the run

def trim_code(params_path):
    try:
        text = pathlib.Path(params_path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {params_path}: {error.strerror}")
    codes = re.findall(r"^vos_(\d+)\s", text, re.MULTILINE)
    if len(codes) != 1:
        raise RunError(f"{params_path} holds {len(codes)} offsets at CAL low, one expected")
    clock = re.search(r"^fclk\s+(\S+)\s*$", text, re.MULTILINE)
    if not clock:
        raise RunError(f"{params_path} holds no fclk")
    return int(codes[0]), float(clock.group(1))


# sndr against amplitude

def amplitude_figures(points):
    """Peak SNDR and its input, and the input where the line fitted to the linear part reaches 0 dB.

    points are (input in dBFS, SNDR in dB). The linear part is every point at least
    LINEAR_BELOW_PEAK_DB below the peak's input, and the line has unit slope, as a
    noise floor that does not move with the input gives.
    """
    if len(points) < LINEAR_POINTS + 1:
        raise MeasureError(f"{len(points)} points, at least {LINEAR_POINTS + 1} needed")
    inputs = np.array([point[0] for point in points], dtype=float)
    sndr = np.array([point[1] for point in points], dtype=float)
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(sndr)):
        raise MeasureError("a point is not a number")
    if len(set(inputs)) != len(inputs):
        raise MeasureError("two points at one input")
    peak = int(np.argmax(sndr))
    linear = inputs <= inputs[peak] - LINEAR_BELOW_PEAK_DB
    if linear.sum() < LINEAR_POINTS:
        raise MeasureError(f"{linear.sum()} points lie {LINEAR_BELOW_PEAK_DB} dB below the peak's input, "
                           f"{LINEAR_POINTS} needed for the line")
    floor = float(np.mean(inputs[linear] - sndr[linear]))
    slope = float(np.polyfit(inputs[linear], sndr[linear], 1)[0])
    return {
        "peak_sndr_db": float(sndr[peak]),
        "peak_input_dbfs": float(inputs[peak]),
        "zero_sndr_input_dbfs": floor,
        "dynamic_range_db": -floor,
        "linear_slope": slope,
        "linear_points": int(linear.sum()),
    }


def sweep(folder, binary, code, clock_hz, jobs):
    def one(dbfs):
        name = f"sndr_{abs(dbfs):02d}{'m' if dbfs < 0 else ''}dbfs.txt"
        bits = model_run.stream(folder, binary, "params.txt", name, spectrum.RECORD_LENGTH, model_run.SETTLE, code,
                                noise=True, seed=SEED, amplitude=10 ** (dbfs / 20), bin=TONE_BIN)
        return dbfs, spectrum.sndr_db(2 * np.array(bits, dtype=float) - 1, TONE_BIN, clock_hz)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return sorted(pool.map(one, AMPLITUDES_DBFS))


# overload recovery

def read_overload(path):
    """Rows of clock, stage, x1, x2 as overload_tb writes them, checked for order and completeness."""
    rows = []
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 5:
                raise ValueError
            clock, stage, x1, x2, _ = int(words[0]), int(words[1]), float(words[2]), float(words[3]), int(words[4])
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected clock, stage, x1, x2, bs: {line.strip()[:60]}")
        if stage not in (0, 1, 2) or not (math.isfinite(x1) and math.isfinite(x2)):
            raise MeasureError(f"{path}:{number}: stage {stage} or a value out of range")
        if rows and (clock != rows[-1][0] + 1 or stage < rows[-1][1]):
            raise MeasureError(f"{path}:{number}: clock {clock} or stage {stage} out of order")
        rows.append((clock, stage, x1, x2))
    stages = {row[1] for row in rows}
    if stages != {0, 1, 2}:
        raise MeasureError(f"{path} lacks stage {', '.join(str(s) for s in sorted({0, 1, 2} - stages))}")
    return rows


def recovery(rows, settle=ENVELOPE_SETTLE, margin=ENVELOPE_MARGIN):
    """Clocks of normal input after the overload until x1 and x2 are back within their envelope for good.

    The envelope is the largest |x1| and |x2| of the normal stretch before the
    overload, after settle clocks, widened by margin. Zero means that the state at
    the end of the overload was already inside.
    """
    normal = [row for row in rows if row[1] == 0 and row[0] >= rows[0][0] + settle]
    if not normal:
        raise MeasureError(f"no clock of normal input after the first {settle}")
    limit1 = (1 + margin) * max(abs(row[2]) for row in normal)
    limit2 = (1 + margin) * max(abs(row[3]) for row in normal)
    overload = [row for row in rows if row[1] == 1]
    after = [overload[-1]] + [row for row in rows if row[1] == 2]

    def inside(row):
        return abs(row[2]) <= limit1 and abs(row[3]) <= limit2

    if all(inside(row) for row in overload):
        raise MeasureError("the overload never drove x1 or x2 out of the envelope")
    outside = [index for index, row in enumerate(after) if not inside(row)]
    if outside and outside[-1] == len(after) - 1:
        raise MeasureError(f"x1 or x2 still outside the envelope {len(after) - 1} clocks after the overload")
    return {
        "recovery_clocks": outside[-1] + 1 if outside else 0,
        "x1_limit_v": limit1,
        "x2_limit_v": limit2,
        "x1_overload_v": max(abs(row[2]) for row in overload),
        "x2_overload_v": max(abs(row[3]) for row in overload),
    }


def overload_record(folder, binary, code, name, drive):
    out = f"{name}.txt"
    arguments = ["+params=params.txt", f"+out={out}", f"+code={code}", f"+seed={SEED}", "+noise=1",
                 f"+normal={NORMAL_CLOCKS}", f"+overload={OVERLOAD_CLOCKS}", f"+recovery={RECOVERY_CLOCKS}",
                 f"+peak={OVERLOAD_PEAK}", f"+clocks={spectrum.RECORD_LENGTH}"]
    arguments += [f"+{key}={value}" for key, value in drive.items()]
    model_run.simulate_model(folder, binary, arguments, f"{name}.log")
    return recovery(read_overload(folder / out))


# records and their file

UNITS = {
    "peak_sndr_db": ("peak_sndr", "dB"),
    "peak_input_dbfs": ("peak_input", "dBFS"),
    "zero_sndr_input_dbfs": ("zero_sndr_input", "dBFS"),
    "dynamic_range_db": ("dynamic_range", "dB"),
    "linear_slope": ("linear_slope", "dB/dB"),
    "linear_points": ("linear_points", ""),
    "recovery_clocks": ("recovery", "clocks"),
    "x1_limit_v": ("x1_envelope", "V"),
    "x2_limit_v": ("x2_envelope", "V"),
    "x1_overload_v": ("x1_overload_peak", "V"),
    "x2_overload_v": ("x2_overload_peak", "V"),
}


def write_records(path, source, rows, failures):
    lines = [f"# generated by tools/model_records.py (make model-records) from the model with the tt parameters of {source}",
             "record,quantity,input_dbfs,value,unit"]
    for record, quantity, level, value, unit in rows:
        level = "" if level is None else f"{level:g}"
        lines.append(f"{record},{quantity},{level},{value:.6g},{unit}")
    lines += [f"# {record} failed: {reason}" for record, reason in failures]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=pathlib.Path, help="model_sine's run folder at tt, holding params.txt")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "records" / "model")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "model_records.csv")
    parser.add_argument("--plot", type=pathlib.Path, default=ROOT / "doc" / "sndr_amplitude.png")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    args.work = args.work.resolve()
    rows, failures = [], []
    try:
        code, clock_hz = trim_code(args.run / "params.txt")
        args.work.mkdir(parents=True, exist_ok=True)
        (args.work / "params.txt").write_text((args.run / "params.txt").read_text())
        stream = model_run.compile_model(args.work, model_run.STREAM_SOURCES, "stream")
        overload = model_run.compile_model(args.work, [model_run.MODEL, model_run.DIVIDER, OVERLOAD_TB], "overload")
    except RunError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    try:
        points = sweep(args.work, stream, code, clock_hz, args.jobs)
        rows += [("sndr_amplitude", "sndr", level, value, "dB") for level, value in points]
        rows.append(("sndr_amplitude", "tone", None, TONE_BIN * clock_hz / spectrum.RECORD_LENGTH, "Hz"))
        for name, value in amplitude_figures(points).items():
            rows.append(("sndr_amplitude", UNITS[name][0], None, value, UNITS[name][1]))
    except (RunError, MeasureError) as error:
        failures.append(("sndr_amplitude", str(error)))

    for name, drive in OVERLOAD_INPUTS.items():
        try:
            for key, value in overload_record(args.work, overload, code, name, drive).items():
                rows.append((name, UNITS[key][0], None, value, UNITS[key][1]))
        except (RunError, MeasureError) as error:
            failures.append((name, str(error)))

    source = f"a model_sine run (trim code {code}, seed {SEED})"
    write_records(args.out, source, rows, failures)
    for record, reason in failures:
        print(f"model_records: {record} FAILED: {reason}", file=sys.stderr)
    if not failures:
        plots.sndr_amplitude(args.out, args.plot)
    for record, quantity, level, value, unit in rows:
        where = f" at {level:g} dBFS" if level is not None else ""
        print(f"{record} {quantity}{where}: {value:.6g} {unit}".rstrip())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
