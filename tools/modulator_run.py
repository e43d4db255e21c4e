"""Whole-modulator transient: DC trim rule, then the transient at the code found, and its ones density."""

import math
import os
import pathlib
import re
import subprocess

import density

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"

# counted clocks after the release of RSTI: 32 settling and 256 counted, and the
# one whose decision is read at the last edge
CLOCKS = 289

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


def transient(share, header, netlist, folder, chop=False, first=None, step=None, clocks=CLOCKS, extra=""):
    """DC trim rule, then the whole-modulator transient at its code. Returns the figures and the waveform rows.

    The input sits at first until clock step after the release of RSTI and at share
    after it; by default it sits at share throughout. extra is added to the deck."""
    if first is None:
        first, step = share, clocks + 1
    figures = {}
    includes = f".include {header}\n.include {netlist}\n"

    trim = simulate(folder / "trim.sp", (
        "modulator trim search on bias, ota1 and trimdac\n"
        + includes
        + f".include {BENCHES / 'modulator_trim.inc'}\n"
        ".end\n"))
    code = trim_code(trim)
    figures["trim_code"] = code

    deck = folder / "transient.sp"
    (folder / "bs.txt").unlink(missing_ok=True)
    output = simulate(deck, (
        f"whole modulator at {share:+g} of full scale\n"
        + includes
        + f".param share={share:.6g} first={first:.6g} step={step:d} clocks={clocks:d} chop={int(chop)}\n"
        f".param {code_params(code)}\n"
        f".include {BENCHES / 'modulator_run.inc'}\n"
        + extra
        + ".end\n"))
    figures["power_uw"] = figure(output, "power_uw")

    try:
        rows = density.read_table(folder / "bs.txt")
        if step > clocks:
            figures.update(density.measure(rows, 32, 256, share))
    except density.MeasureError as error:
        raise RunError(str(error))
    return figures, rows


def signoff_paths():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        paths = [os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; run this from signoff")
    return tuple(pathlib.Path(path).resolve() for path in paths)
