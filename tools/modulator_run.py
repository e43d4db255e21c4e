"""Whole-modulator transient: DC trim rule, then the transient at the code found, and its ones density."""

import math
import os
import pathlib
import re
import subprocess

import density

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"

# charge tolerance after the release of RSTI, first and second run
CHGTOL = (5e-14, 1e-14)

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


def transient(share, header, netlist, folder, chop=False):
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

    # the relaxed charge tolerance first; a stop on a time step too small runs the
    # whole transient again at the start-up's tolerance, and the first log is kept
    deck = folder / "transient.sp"
    for attempt, chgtol in enumerate(CHGTOL, 1):
        (folder / "bs.txt").unlink(missing_ok=True)
        try:
            output = simulate(deck, (
                f"whole modulator at {share:+g} of full scale\n"
                + includes
                + f".param share={share:.6g} chop={int(chop)} chgtol_run={chgtol:g}\n"
                f".param {code_params(code)}\n"
                f".include {BENCHES / 'modulator_run.inc'}\n"
                ".end\n"))
            break
        except RunError as error:
            if attempt == len(CHGTOL) or "timestep too small" not in str(error).lower():
                raise
            deck.with_suffix(".log").rename(folder / f"transient_chgtol_{chgtol:g}.log")
    figures["transient_runs"] = attempt
    figures["power_uw"] = figure(output, "power_uw")

    try:
        rows = density.read_table(folder / "bs.txt")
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
