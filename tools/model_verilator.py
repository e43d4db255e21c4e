#!/usr/bin/env python3
"""The model built by Verilator and run by Icarus on the same arguments, compared bit for bit."""

import argparse
import pathlib
import shutil
import subprocess
import sys

import model_run
import spectrum
from model_run import RunError

ROOT = model_run.ROOT
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
SOURCES = model_run.STREAM_SOURCES
# short, so that the test suite can build and run both
CLOCKS = 2 ** 14


def arguments(params, clocks=CLOCKS, chop=False):
    return [f"+params={params}", "+noise=1", "+seed=1", "+amplitude=0.5", f"+bin={spectrum.TONE_BINS[2] * clocks // spectrum.RECORD_LENGTH}",
            f"+clocks={clocks}", f"+settle={model_run.SETTLE}", "+code=32", f"+chop={int(chop)}"]


def compare(first, second, count):
    """The first clock at which two bit records differ, or None; both must hold count bits."""
    a = model_run.read_bits(first, count)
    b = model_run.read_bits(second, count)
    return next((clock for clock, (x, y) in enumerate(zip(a, b)) if x != y), None)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "verilator")
    parser.add_argument("--params", type=pathlib.Path, default=NOMINAL)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = args.work.resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # trimmed mode, then the conversion mode
    try:
        binary = model_run.verilate_model(folder, SOURCES, "stream_tb", args.jobs)
        icarus = model_run.compile_model(folder, SOURCES, "stream")
        for chop in (False, True):
            run_arguments = arguments(args.params.resolve(), chop=chop)
            mode = "chopped" if chop else "trimmed"
            result = subprocess.run([str(binary), *run_arguments, f"+out=verilator_{mode}.txt"], cwd=folder,
                                    capture_output=True, text=True)
            (folder / f"verilator_{mode}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0 or "%Error" in result.stdout + result.stderr:
                raise RunError(f"the verilator model failed, see {folder / f'verilator_{mode}.log'}")
            model_run.simulate_model(folder, icarus, [*run_arguments, f"+out=icarus_{mode}.txt"], f"icarus_{mode}.log")
            differs = compare(folder / f"verilator_{mode}.txt", folder / f"icarus_{mode}.txt", CLOCKS)
            if differs is not None:
                raise RunError(f"Verilator and Icarus differ first at counted clock {model_run.SETTLE + differs}, "
                               f"{mode} (see {folder})")
            print(f"model_verilator: Verilator and Icarus agree on all {CLOCKS} bits ({' '.join(run_arguments[1:])})")
    except RunError as error:
        print(f"model_verilator: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
