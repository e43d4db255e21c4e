#!/usr/bin/env python3
"""Whole-modulator bench: DC trim search, transient at the code found, ones density."""

import argparse
import fcntl
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import density

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"

# ngspice -b exits 0 after most failures inside .control, so its log is read too
FAILURES = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def figure(text, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"expected one line '{name} = number', found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise RunError(f"{name} is not a number: {values[0][:40]!r}")
    if not math.isfinite(value):
        raise RunError(f"{name} is {values[0]}")
    return value


def trim_code(text, name="trim_code"):
    value = figure(text, name)
    if value != round(value) or not 0 <= value <= 63:
        raise RunError(f"{name} {value:g} is not a 6-bit code")
    return int(round(value))


def code_params(code):
    return " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(5, -1, -1))


def simulate(deck, text):
    deck.write_text(text)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    failure = FAILURES.search(output)
    if failure:
        line = output[output.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise RunError(f"{deck.name}: {line.strip()[:80]}, see {log}")
    return output


def expanded(text, folder, within=()):
    """Deck text with every include in place and without comments or blank lines."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() == ".include" and len(words) > 1:
            path = (folder / words[1].strip("'\"")).resolve()
            if path in within:
                raise RunError(f"{path} includes itself")
            lines.append(expanded(path.read_text(), path.parent, within + (path,)))
        else:
            lines.append(stripped)
    return "\n".join(lines)


def simulate_once(deck, text, shared, outputs):
    """simulate, or take the result of a deck with the same expanded text that ran before in shared."""
    if shared is None:
        return simulate(deck, text)
    try:
        key = hashlib.sha256(expanded(text, deck.parent).encode()).hexdigest()[:20]
    except OSError as error:
        raise RunError(f"cannot read {error.filename} to compare decks")
    store = shared / key
    shared.mkdir(parents=True, exist_ok=True)
    with open(shared / f"{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "source").is_file():
            deck.write_text(text)
            for name in outputs:
                shutil.copyfile(store / name, deck.parent / name)
            output = (store / "log").read_text()
            deck.with_suffix(".log").write_text(output)
            shutil.copyfile(store / "source", deck.with_suffix(".from"))
            return output
        output = simulate(deck, text)
        store.mkdir(exist_ok=True)
        for name in outputs:
            shutil.copyfile(deck.parent / name, store / name)
        (store / "log").write_text(output)
        (store / "source").write_text(f"{deck}\n")
        return output


def transient(share, header, netlist, folder, shared=None):
    """DC trim rule, then the whole-modulator transient at its code. Returns the figures and the waveform rows."""
    figures = {}
    includes = f".include {header}\n.include {netlist}\n"

    trim = simulate(folder / "trim.sp", (
        "modulator trim search on bias, ota1 and trimdac\n"
        + includes
        + f".include {BENCHES / 'modulator_trim.inc'}\n"
        ".end\n"))
    code = trim_code(trim)
    figures["trim_code"] = code

    (folder / "bs.txt").unlink(missing_ok=True)
    output = simulate_once(folder / "transient.sp", (
        f"whole modulator at {share:+g} of full scale\n"
        + includes
        + f".param share={share:.6g}\n"
        f".param {code_params(code)}\n"
        f".include {BENCHES / 'modulator_run.inc'}\n"
        ".end\n"), shared, ["bs.txt"])
    figures["power_uw"] = figure(output, "power_uw")

    try:
        rows = density.read_table(folder / "bs.txt")
        figures.update(density.measure(rows, 32, 256, share))
    except density.MeasureError as error:
        raise RunError(str(error))
    return figures, rows


def run(share, header, netlist, folder, shared=None):
    figures, _ = transient(share, header, netlist, folder, shared)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def signoff_paths():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        paths = [os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; run this from signoff")
    return tuple(pathlib.Path(path).resolve() for path in paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--share", type=float, required=True, help="input as a share of full scale, -1 to 1")
    parser.add_argument("--shared", type=pathlib.Path,
                        help="folder in which benches of one signoff run share a transient of the same deck")
    args = parser.parse_args(argv)
    if not -1 <= args.share <= 1:
        parser.error("--share lies in -1 to 1")
    try:
        header, netlist, folder = signoff_paths()
        return run(args.share, header, netlist, folder, args.shared and args.shared.resolve())
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
