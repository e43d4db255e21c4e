#!/usr/bin/env python3
"""Behavioural model benches: block runs at the corner, their parameters, then the model in Icarus."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import density
import flicker_fit
import lag
import modulator_run
import overload
import spectrum
from modulator_run import RunError, figure
from wrdata import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "model" / "modulator.sv"
STREAM = ROOT / "model" / "stream_tb.sv"
DIVIDER = ROOT / "rtl" / "chop_divider.sv"
STREAM_SOURCES = [MODEL, DIVIDER, STREAM]
OVERLOAD_SOURCES = [MODEL, DIVIDER, ROOT / "model" / "overload_tb.sv"]
SEARCH = [ROOT / "rtl" / "trim_search.sv", DIVIDER, ROOT / "rtl" / "sinc3.sv", ROOT / "rtl" / "modulator_logic.sv",
          ROOT / "tb" / "search_tb.sv"]

BOLTZMANN = 1.380649e-23
OSR = 64
SETTLE = 256
AMPLITUDE = 0.5
AGREE_SETTLE = 32
AGREE_COUNT = 256
LAG_CLOCKS = 64

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


# block decks, run as signoff runs them: its header and netlist in place of the deck's own cells

def block_deck(name, header, netlist, extra=()):
    lines = (BENCHES / name).read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and match.group(1).startswith("../circuits/"):
            continue
        if match:
            line = f".include {BENCHES / match.group(1)}"
        if line.strip().lower() == ".end":
            body += [f".include {BENCHES / path}" for path in extra]
        body.append(line)
    return "\n".join(body) + "\n"


def run_block(folder, name, header, netlist, extra=(), stem=None):
    stem = stem or name.split(".")[0]
    place = folder / name.split(".")[0]
    place.mkdir(exist_ok=True)
    return place, modulator_run.simulate(place / f"{stem}.sp", block_deck(name, header, netlist, extra))


# each loop capacitor, by the nets it joins on the p and n side of its integrator
CAPACITORS = {
    "cs1": ("integrator1", ("BP", "TP"), ("BN", "TN")),
    "ci1": ("integrator1", ("SN", "X1P"), ("SP", "X1N")),
    "cg": ("integrator1", ("GAP", "GBP"), ("GAN", "GBN")),
    "cs2a": ("integrator2", ("AP", "TP"), ("AN", "TN")),
    "cs2b": ("integrator2", ("BP", "UP"), ("BN", "UN")),
    "ci2": ("integrator2", ("SN", "X2P"), ("SP", "X2N")),
}


def drawn_capacitors(circuit, nets):
    """The cap_cmim instances of a circuit that join the two nets, as their size parameters."""
    found = []
    for line in (ROOT / "circuits" / f"{circuit}.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3] == "cap_cmim":
            if {words[1].upper(), words[2].upper()} == {net.upper() for net in nets}:
                found.append(" ".join(words[4:]))
    if not found:
        raise RunError(f"circuits/{circuit}.spice has no cap_cmim between {nets[0]} and {nets[1]}")
    return found


def capacitor_deck(header):
    """Each loop capacitor as drawn in the integrators, driven at 1 MHz from one plate."""
    lines = ["loop capacitors as drawn, at the corner", f".include {header}"]
    measures = []
    for name, (circuit, *sides) in CAPACITORS.items():
        for side, nets in zip("pn", sides):
            node = f"{name}{side}"
            lines.append(f"v{node} {node} 0 dc 0 ac 1")
            for index, size in enumerate(drawn_capacitors(circuit, nets)):
                lines.append(f"x{node}_{index} {node} 0 cap_cmim {size}")
            measures += [f"let {node}_ff = -1e15*imag(v{node}#branch)/(2*pi*1e6)", f"echo {node}_ff = $&{node}_ff"]
    lines += [".control", "ac lin 1 1meg 1meg", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner():
    try:
        values = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("temp", "vdd", "fclk", "vrefp", "vrefn")}
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set")
    except ValueError as error:
        raise RunError(f"a corner parameter is not a number: {error}")
    return values


def loop_parameters(folder, header, netlist, window=True):
    """Loop, OTA and capacitor parameters at the corner, from the block decks."""
    where = corner()
    params = {
        "fclk": where["fclk"],
        "vfs": where["vrefp"] - where["vrefn"],
        "vdd": where["vdd"],
        "temp_c": where["temp"],
    }

    place = folder / "capacitors"
    place.mkdir(exist_ok=True)
    caps = modulator_run.simulate(place / "capacitors.sp", capacitor_deck(header))
    for name in CAPACITORS:
        params[name] = (figure(caps, f"{name}p_ff") + figure(caps, f"{name}n_ff")) / 2 * 1e-15

    _, ota1 = run_block(folder, "ota1_ac.sp", header, netlist)
    params["gain1"] = 10 ** (figure(ota1, "gain_db") / 20)
    params["fu1"] = figure(ota1, "ugf_mhz") * 1e6
    _, ota2 = run_block(folder, "ota2_ac.sp", header, netlist)
    params["gain2"] = 10 ** (figure(ota2, "gain_db") / 20)
    params["fu2"] = figure(ota2, "ugf_mhz") * 1e6

    if window:
        _, clocks = run_block(folder, "nonoverlap.sp", header, netlist)
        params["window"] = figure(clocks, "window2_ns") * 1e-9
    else:
        # half a clock stands in for the p2 window, which settles to 1e-7 either way
        params["window"] = 0.5 / params["fclk"]

    place, noise = run_block(folder, "ota1_noise.sp", header, netlist)
    params["cp1"] = figure(noise, "cin_pf") * 1e-12
    params["cgate"] = figure(noise, "cgate_pf") * 1e-12
    try:
        fit = flicker_fit.figures(place / "noise.txt", params["fclk"])
    except MeasureError as error:
        raise RunError(str(error))
    params["white1"] = fit["white_v2hz"]
    for name, value in fit.items():
        if name.startswith("flicker_pole_") or name.startswith("flicker_gain_"):
            params[name] = value
    params["flicker_inband_v2"] = fit["flicker_inband_v2"]
    params["flicker_fit_err_db"] = fit["flicker_fit_err_db"]

    _, ota2_offset = run_block(folder, "ota2_offset.sp", header, netlist)
    params["vos2"] = figure(ota2_offset, "offset2_mv") * 1e-3
    return params


def chop_parameters(folder, header, netlist):
    """The chopped mode's offset and the suppression of the straight offset, without mismatch."""
    _, chop = run_block(folder, "chop_offset.sp", header, netlist)
    return {
        "vos_chop": figure(chop, "chop_offset_mv") * 1e-3,
        "chop_suppression": 10 ** (figure(chop, "suppression_db") / 20),
    }


def trimmed_offset(folder, header, netlist):
    """The code that the DC rule finds without mismatch, and OTA1's offset there with CAL low."""
    _, trim = run_block(folder, "ota1_trim.sp", header, netlist)
    code = modulator_run.trim_code(trim, "code")
    return code, figure(trim, "offset_mv") * 1e-3


MODEL_KEYS = {"flicker_inband_v2", "flicker_fit_err_db"}


def write_parameters(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            if name not in MODEL_KEYS:
                handle.write(f"{name} {value:.12g}\n")


# the model in icarus

def compile_model(folder, sources, name):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RunError("iverilog or vvp is not on PATH")
    binary = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed on {name}: {(result.stderr or result.stdout).strip()[:300]}")
    return binary


def verilate_model(folder, sources, top, jobs=1):
    """The model built by Verilator, for the long records."""
    if not shutil.which("verilator"):
        raise RunError("verilator is not on PATH")
    # the clock's half period is computed at run time, which verilator flags as a possible #0
    command = ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-j", str(jobs), "--top-module", top,
               "-Mdir", str(folder / "obj"), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"verilator failed, see {folder / 'verilator_build.log'}")
    return folder / "obj" / f"V{top}"


def simulate_model(folder, binary, args, log):
    """Runs an Icarus build (.vvp) under vvp, or a Verilator build directly."""
    binary = pathlib.Path(binary)
    command = ["vvp", "-n", str(binary)] if binary.suffix == ".vvp" else [str(binary)]
    result = subprocess.run([*command, *args], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|error|%Error)", text, re.MULTILINE):
        raise RunError(f"model run failed, see {folder / log}")
    return text


def read_bits(path, count):
    try:
        bits = spectrum.read_bits(path)
    except MeasureError as error:
        raise RunError(str(error))
    if len(bits) != count:
        raise RunError(f"{path} holds {len(bits)} bits, {count} expected")
    return bits


def stream(folder, binary, params_path, out, clocks, settle, code, noise, seed=1, level=0.0, amplitude=0.0, bin=0,
           chop=False):
    simulate_model(folder, binary, [
        f"+params={params_path}", f"+out={out}", f"+clocks={clocks}", f"+settle={settle}",
        f"+code={code}", f"+noise={int(noise)}", f"+seed={seed}", f"+level={level:.9g}",
        f"+amplitude={amplitude:.9g}", f"+bin={bin}", f"+chop={int(chop)}"], pathlib.Path(out).with_suffix(".log").name)
    return read_bits(folder / out, clocks)


# benches

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def printed_parameters(params, code, offset):
    return {
        "gain1_db": 20 * math.log10(params["gain1"]),
        "fu1_mhz": params["fu1"] / 1e6,
        "gain2_db": 20 * math.log10(params["gain2"]),
        "fu2_mhz": params["fu2"] / 1e6,
        "window_ns": params["window"] * 1e9,
        "cs1_pf": params["cs1"] * 1e12,
        "ci1_pf": params["ci1"] * 1e12,
        "cg_ff": params["cg"] * 1e15,
        "cs2a_pf": params["cs2a"] * 1e12,
        "cs2b_pf": params["cs2b"] * 1e12,
        "ci2_pf": params["ci2"] * 1e12,
        "cp1_pf": params["cp1"] * 1e12,
        "cgate_pf": params["cgate"] * 1e12,
        "chop_offset_mv": params["vos_chop"] * 1e3,
        "chop_suppression_db": 20 * math.log10(params["chop_suppression"]),
        "white_nv": math.sqrt(params["white1"]) * 1e9,
        "flicker_v2": params["flicker_inband_v2"],
        "flicker_fit_err_db": params["flicker_fit_err_db"],
        "ktc_v2": 4 * BOLTZMANN * (params["temp_c"] + 273.15) / (params["cs1"] * OSR),
        "trim_code": code,
        "offset_mv": offset * 1e3,
        "offset2_mv": params["vos2"] * 1e3,
    }


def model_inputs(folder, header, netlist):
    """Parameters at the DC rule's code, written to params.txt, the code, and OTA1's offset there."""
    params = loop_parameters(folder, header, netlist)
    params.update(chop_parameters(folder, header, netlist))
    code, offset = trimmed_offset(folder, header, netlist)
    params[f"vos_{code}"] = offset
    write_parameters(folder / "params.txt", params)
    return params, code, offset


def tones(folder, binary, params, code, chop, first_seed=1):
    """Worst and each tone's SNDR from five seeded -6 dBFS records in one mode."""
    mode = "chopped" if chop else "trimmed"
    records = []
    for index, bin in enumerate(spectrum.TONE_BINS):
        name = f"{mode}_tone{index + 1}.txt"
        stream(folder, binary, "params.txt", name, spectrum.RECORD_LENGTH, SETTLE, code,
               noise=True, seed=first_seed + index, amplitude=AMPLITUDE, bin=bin, chop=chop)
        records.append((folder / name, bin))
    try:
        return spectrum.figures(records, params["fclk"])
    except MeasureError as error:
        raise RunError(str(error))


def sine(header, netlist, folder, first_seed=1):
    params, code, offset = model_inputs(folder, header, netlist)
    binary = verilate_model(folder, STREAM_SOURCES, "stream_tb")
    chopped = tones(folder, binary, params, code, chop=True, first_seed=first_seed)
    trimmed = tones(folder, binary, params, code, chop=False, first_seed=first_seed)
    print_figures(chopped)
    print_figures({name.replace("sndr_db", "sndr_trimmed_db"): value for name, value in trimmed.items()
                   if name.startswith("sndr_db")})
    print_figures(printed_parameters(params, code, offset))
    return 0


def read_parameters(path):
    """A parameter file as written by write_parameters, and the one code whose offset it holds with CAL low."""
    params = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            name, value = words
            params[name] = float(value)
        except ValueError:
            raise RunError(f"{path}:{number}: expected 'name number', found {line[:60]!r}")
    codes = [int(name[4:]) for name in params if re.fullmatch(r"vos_\d+", name)]
    if len(codes) != 1 or "fclk" not in params:
        raise RunError(f"{path} holds no clock or not exactly one trimmed offset")
    return params, codes[0]


def retone(run, first_seed, chop):
    """Five tones again from a finished model_sine run folder, with other seeds."""
    params, code = read_parameters(run / "params.txt")
    folder = run / f"seeds{first_seed}"
    folder.mkdir(exist_ok=True)
    shutil.copyfile(run / "params.txt", folder / "params.txt")
    binary = verilate_model(folder, STREAM_SOURCES, "stream_tb")
    figures = tones(folder, binary, params, code, chop, first_seed)
    print_figures({name if chop else name.replace("sndr_db", "sndr_trimmed_db"): value for name, value in figures.items()})
    return 0


def density_error_pct(bits, share, settle=AGREE_SETTLE, count=AGREE_COUNT):
    """Ones-density error in % of full scale, counted as the transistor benches count it."""
    try:
        return density.ones_density(bits, settle, count, share)["density_err_pct"]
    except MeasureError as error:
        raise RunError(str(error))


def agreement(model, transistor, share):
    """Density difference, first differing clock and lag of best match, model against transistors."""
    result = {
        "model_diff_pct": density_error_pct(model, share) - density_error_pct(transistor, share),
        "model_density_err_pct": density_error_pct(model, share),
        "first_differing_clock": next((n for n, (a, b) in enumerate(zip(model, transistor)) if a != b), len(model)),
    }
    # an undecided lag leaves lag_clocks out, so its row has no value, while the
    # density agreement still stands
    try:
        result["lag_clocks"], result["lag_matches"] = lag.best_lag(model, transistor, LAG_CLOCKS)
    except MeasureError as error:
        print(f"lag: {error}", file=sys.stderr)
    return result


def modulator(share, chop, header, netlist, folder):
    """Whole-modulator transient, then the model from the same release of RSTI with its noise off."""
    # block runs first, so a failing block stops the bench before the long transient
    params, found, offset = model_inputs(folder, header, netlist)
    binary = compile_model(folder, STREAM_SOURCES, "stream")

    figures, rows = modulator_run.transient(share, header, netlist, folder, chop)
    code = figures["trim_code"]
    if found != code:
        raise RunError(f"ota1_trim found code {found}, the modulator's trim deck {code}")
    transistor = density.counted_bits(rows, AGREE_SETTLE + AGREE_COUNT)[0]
    model = stream(folder, binary, "params.txt", "model_bits.txt", AGREE_SETTLE + AGREE_COUNT, 0, code,
                   noise=False, level=share, chop=chop)
    (folder / "transistor_bits.txt").write_text("".join(f"{bit}\n" for bit in transistor))

    print_figures(figures)
    print_figures(agreement(model, transistor, share))
    print_figures(printed_parameters(params, code, offset))
    return 0


# overload: the input sits at the peak from power-up through OVERLOAD_CLOCKS counted
# clocks, the release clock among them, then steps to the level
OVERLOAD_PEAK = 1.3
OVERLOAD_LEVEL = 0.25
OVERLOAD_CLOCKS = 64
OVERLOAD_RECORD = 224

STATE_SAVES = """.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.control
set wr_singlescale
wrdata states.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
"""


def overload_run(header, netlist, folder):
    """Whole-modulator overload in the conversion mode, then the model from the same release with its noise off."""
    params, found, _ = model_inputs(folder, header, netlist)
    binary = compile_model(folder, OVERLOAD_SOURCES, "overload")

    figures, rows = modulator_run.transient(OVERLOAD_LEVEL, header, netlist, folder, chop=True,
                                            first=OVERLOAD_PEAK, step=OVERLOAD_CLOCKS, clocks=OVERLOAD_RECORD,
                                            extra=STATE_SAVES)
    code = figures["trim_code"]
    if found != code:
        raise RunError(f"ota1_trim found code {found}, the modulator's trim deck {code}")
    try:
        transistor, _, edges = density.counted_bits(rows, OVERLOAD_RECORD)
        states = overload.states(folder / "states.txt", edges)
    except MeasureError as error:
        raise RunError(str(error))

    # overload_tb's stage counter starts at the first counted clock, and with no
    # normal stage its input holds the peak through the release clock too, so its
    # overload count is one short of the transistor's
    simulate_model(folder, binary, [
        "+params=params.txt", "+out=model_overload.txt", f"+code={code}", "+noise=0", "+chop=1", "+normal=0",
        f"+overload={OVERLOAD_CLOCKS - 1}", f"+recovery={OVERLOAD_RECORD - OVERLOAD_CLOCKS - 1}",
        f"+peak={OVERLOAD_PEAK}", f"+level={OVERLOAD_LEVEL}"], "model_overload.log")
    try:
        model = overload.read_model(folder / "model_overload.txt")
        figures.update(overload.figures(transistor, model, states, OVERLOAD_CLOCKS))
    except MeasureError as error:
        raise RunError(str(error))
    (folder / "clocks.txt").write_text("# clock, transistor bs, x1 V, x2 V, ota1 output common mode V\n" + "".join(
        f"{index} {bit} {x1:.6f} {x2:.6f} {ocm:.6f}\n" for index, (bit, (x1, x2, ocm)) in enumerate(zip(transistor, states))))
    print_figures(figures)
    return 0


def search_rule(table):
    code = 0
    for bit in range(5, -1, -1):
        if table[code | 1 << bit] > 0:
            code |= 1 << bit
    return code


def rule_path(code):
    """The trial codes that the binary search visits on its way to code."""
    return [(code >> bit + 1 << bit + 1) | 1 << bit for bit in range(5, -1, -1)]


def codes_include(codes):
    # ngspice loses a .control on the first line of an included file, so a comment leads
    lines = ["* offsets at the listed codes with cal high", ".control", "setplot const", "op", "let high = @vdd[dc]", 'set high = "$&high"', "setplot const",
             "alter vshift dc = 0", "alter vcal dc = $high"]
    for code in codes:
        lines.append(f"* code {code}")
        for bit in range(5, -1, -1):
            lines.append(f"alter vt{bit} dc = {'$high' if code >> bit & 1 else 0}")
        lines += ["op", "let vos = v(inp) - v(inn)", 'set vos = "$&vos"', "setplot const", f"echo vos_cal_{code} = $vos"]
    lines += ["alter vcal dc = 0", ".endc"]
    return "\n".join(lines) + "\n"


def trim(header, netlist, folder):
    """The DC rule on the sample, then the search logic on the model with the sample's offsets.

    Offsets are simulated at each code that a search visits: the rule's own path
    first, then any code that the model reports it was run without.
    """
    runs = []
    table = {}

    def sweep(codes):
        extra = []
        if codes:
            include = folder / "ota1_trim" / f"codes{len(runs)}.inc"
            include.parent.mkdir(exist_ok=True)
            include.write_text(codes_include(codes))
            extra = [include]
        _, text = run_block(folder, "ota1_trim.sp", header, netlist, extra, stem=f"ota1_trim{len(runs)}")
        runs.append(text)
        found = modulator_run.trim_code(text, "code")
        if found != modulator_run.trim_code(runs[0], "code"):
            raise RunError("the DC rule found different codes in two runs of one sample")
        for code in codes:
            table[code] = figure(text, f"vos_cal_{code}")
        return found

    code_rule = sweep([])
    sweep(rule_path(code_rule))
    if search_rule(table) != code_rule:
        raise RunError(f"the DC rule found {code_rule}, the same rule on its swept offsets {search_rule(table)}")

    params = loop_parameters(folder, header, netlist, window=False)
    binary = compile_model(folder, [MODEL, *SEARCH], "search")
    # noise off, noise on, then noise off with CHOP left toggling through the search
    codes = {}
    for noise, chop in ((False, False), (True, False), (False, True)):
        for attempt in range(64):
            for code, value in table.items():
                params[f"vos_cal_{code}"] = value
            write_parameters(folder / "params.txt", params)
            text = simulate_model(folder, binary, ["+params=params.txt", f"+noise={int(noise)}", "+seed=7",
                                                   f"+chop={int(chop)}"],
                                  f"search_noise{int(noise)}_chop{int(chop)}_{attempt}.log")
            missing = sorted({int(code) for code in re.findall(r"^missing offset: code (\d+) cal 1$", text, re.MULTILINE)})
            if not missing:
                break
            sweep(missing)
        else:
            raise RunError("the search kept asking for offsets that were not simulated")
        codes[noise, chop] = modulator_run.trim_code(text)

    print_figures({
        "code_diff": codes[False, False] - code_rule,
        "code_diff_chop": codes[False, True] - code_rule,
        "code_rule": code_rule,
        "code_search": codes[False, False],
        "code_search_chop": codes[False, True],
        "code_search_noisy": codes[True, False],
        "disagreements_noisy": int(codes[True, False] != code_rule),
        "codes_simulated": len(table),
        "offset_untrimmed_mv": figure(runs[0], "offset_untrimmed_mv"),
        "offset_trimmed_mv": figure(runs[0], "offset_mv"),
        "offset2_mv": params["vos2"] * 1e3,
    })
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    benches = parser.add_subparsers(dest="bench", required=True)
    sine_bench = benches.add_parser("sine", help="five -6 dBFS tones on long records")
    sine_bench.add_argument("--first-seed", type=int, default=1, help="seed of the first tone; the others follow")
    whole = benches.add_parser("modulator", help="whole-modulator transient and the model beside it")
    whole.add_argument("--share", type=float, required=True, help="input as a share of full scale, -1 to 1")
    whole.add_argument("--chop", action="store_true", help="conversion mode, CHOP toggling")
    benches.add_parser("trim", help="DC rule and the search on the model, one mismatch sample")
    benches.add_parser("overload", help="whole-modulator overload and recovery, conversion mode")
    again = benches.add_parser("retone", help="outside signoff: a model_sine run's tones with other seeds")
    again.add_argument("run", type=pathlib.Path, help="run folder of a finished model_sine")
    again.add_argument("--first-seed", type=int, required=True)
    again.add_argument("--chop", action="store_true", help="conversion mode, CHOP toggling")
    args = parser.parse_args(argv)
    if args.bench == "modulator" and not -1 <= args.share <= 1:
        parser.error("--share lies in -1 to 1")
    try:
        if args.bench == "retone":
            return retone(args.run.resolve(), args.first_seed, args.chop)
        header, netlist, folder = modulator_run.signoff_paths()
        if args.bench == "sine":
            return sine(header, netlist, folder, args.first_seed)
        if args.bench == "modulator":
            return modulator(args.share, args.chop, header, netlist, folder)
        if args.bench == "overload":
            return overload_run(header, netlist, folder)
        return trim(header, netlist, folder)
    except (RunError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
