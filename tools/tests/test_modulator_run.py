import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import modulator_run  # noqa: E402
from test_density import waveform  # noqa: E402

FAKE_NGSPICE = """#!/bin/sh
echo "$PWD/$2" >> "$FAKE/calls"
[ "$2" = transient.sp ] && sleep "${FAKE_SLEEP:-0}"
cat "$FAKE/$2.out" 2>/dev/null
if [ "$2" = transient.sp ] && [ -f "$FAKE/bs.txt" ]; then
    cp "$FAKE/bs.txt" bs.txt
fi
exit "${FAKE_STATUS:-0}"
"""


def test_figure_known_answer():
    text = "idd_avg = -2.3e-04 from= 1e-05 to= 1e-04\npower_uw = 282.46\n"
    assert modulator_run.figure(text, "power_uw") == pytest.approx(282.46)


@pytest.mark.parametrize("text", [
    "",
    "power = 282\n",
    "power_uw = 282\npower_uw = 283\n",
    "power_uw = \n",
    "power_uw = 2.8e2uW\n",
    "power_uw = nan\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(modulator_run.RunError):
        modulator_run.figure(text, "power_uw")


@pytest.mark.parametrize("printed, code", [("32", 32), ("3.200000e+01", 32), ("0", 0), ("63", 63)])
def test_trim_code_known_answer(printed, code):
    assert modulator_run.trim_code(f"Note: done\ntrim_code = {printed}\n") == code


@pytest.mark.parametrize("printed", ["32.5", "64", "-1", "", "$code"])
def test_trim_code_out_of_range_or_garbled_fails(printed):
    with pytest.raises(modulator_run.RunError):
        modulator_run.trim_code(f"trim_code = {printed}\n")


def test_code_bits_order():
    assert modulator_run.code_params(32) == "b5=1 b4=0 b3=0 b2=0 b1=0 b0=0"
    assert modulator_run.code_params(1) == "b5=0 b4=0 b3=0 b2=0 b1=0 b0=1"
    assert modulator_run.code_params(37) == "b5=1 b4=0 b3=0 b2=1 b1=0 b0=1"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    fake = tmp_path / "fake"
    binary = tmp_path / "bin"
    folder = tmp_path / "run"
    for path in (fake, binary, folder):
        path.mkdir()
    ngspice = binary / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    ngspice.chmod(0o755)
    (fake / "trim.sp.out").write_text("trim_code = 37\n")
    (fake / "transient.sp.out").write_text("idd_avg = -2.35e-04\npower_uw = 282.5\n")
    bits = [1] * 32 + [1] * 160 + [0] * 96 + [0]
    (fake / "bs.txt").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in waveform(bits)))
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE", str(fake))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return fake, folder


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_run_prints_code_power_and_density(bench, capsys):
    fake, folder = bench
    assert modulator_run.main(["--share", "0.25"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 37
    assert printed["power_uw"] == pytest.approx(282.5)
    assert printed["ones"] == 160
    assert printed["density_err_pct"] == pytest.approx(0.0, abs=1e-9)
    transient = (folder / "transient.sp").read_text()
    assert ".param b5=1 b4=0 b3=0 b2=1 b1=0 b0=1" in transient
    assert ".param share=0.25" in transient
    assert "cells.spice" in transient and "header.spice" in transient
    assert "modulator_trim.inc" in (folder / "trim.sp").read_text()


def test_density_follows_share(bench, capsys):
    assert modulator_run.main(["--share", "-0.25"]) == 0
    assert figures(capsys.readouterr().out)["density_err_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("change, message", [
    ("exit", "exited with 1"),
    ("error", "Error: measure"),
    ("no_code", "aborted"),
    ("garbled_power", "power_uw is not a number"),
    ("no_bitstream", "cannot read"),
])
def test_failed_simulation_prints_nothing(bench, capsys, monkeypatch, change, message):
    fake, _ = bench
    if change == "exit":
        monkeypatch.setenv("FAKE_STATUS", "1")
    elif change == "error":
        (fake / "transient.sp.out").write_text("Error: measure idd_avg failed\npower_uw = 282.5\n")
    elif change == "no_code":
        (fake / "trim.sp.out").write_text("doAnalyses: simulation(s) aborted\n")
    elif change == "garbled_power":
        (fake / "transient.sp.out").write_text("power_uw = -idd_avg*1e6\n")
    else:
        (fake / "bs.txt").unlink()
    assert modulator_run.main(["--share", "0.25"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")
    assert message in captured.err


def test_outside_signoff_fails(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert modulator_run.main(["--share", "0.25"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def shared_run(tmp_path, monkeypatch, name, share="0.25", header="* tt\n.temp 27\n", cells="* cells\n.subckt x a\n.ends\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return modulator_run.main(["--share", share, "--shared", str(tmp_path / "shared")]), folder


def transient_calls(fake):
    return [line for line in (fake / "calls").read_text().splitlines() if line.endswith("transient.sp")]


def test_same_deck_runs_once_and_both_print_its_figures(bench, tmp_path, monkeypatch, capsys):
    fake, _ = bench
    first, first_folder = shared_run(tmp_path, monkeypatch, "mod_dc25", cells="* The cells of bench mod_dc25\n.subckt x a\n.ends\n")
    first_printed = figures(capsys.readouterr().out)
    second, second_folder = shared_run(tmp_path, monkeypatch, "model_agree", cells="* The cells of bench model_agree\n.subckt x a\n.ends\n")
    second_printed = figures(capsys.readouterr().out)
    assert first == second == 0
    assert transient_calls(fake) == [str(first_folder / "transient.sp")]
    assert second_printed == first_printed
    assert (second_folder / "bs.txt").read_bytes() == (first_folder / "bs.txt").read_bytes()
    assert (second_folder / "transient.from").read_text().strip() == str(first_folder / "transient.sp")
    assert "model_agree" in (second_folder / "transient.sp").read_text()


@pytest.mark.parametrize("change", ["share", "header", "cells"])
def test_different_decks_each_run(bench, tmp_path, monkeypatch, change):
    fake, _ = bench
    assert shared_run(tmp_path, monkeypatch, "one")[0] == 0
    other = {"share": {"share": "-0.25"}, "header": {"header": "* ss_cold\n.temp 0\n"},
             "cells": {"cells": "* cells\n.subckt x b\n.ends\n"}}[change]
    assert shared_run(tmp_path, monkeypatch, "two", **other)[0] == 0
    assert len(transient_calls(fake)) == 2


def test_failed_transient_is_not_shared(bench, tmp_path, monkeypatch, capsys):
    fake, _ = bench
    (fake / "transient.sp.out").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.5e-05\n")
    assert shared_run(tmp_path, monkeypatch, "one")[0] == 1
    assert shared_run(tmp_path, monkeypatch, "two")[0] == 1
    assert len(transient_calls(fake)) == 2
    assert "Timestep too small" in capsys.readouterr().err


def test_missing_include_fails(bench, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "lone"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert modulator_run.main(["--share", "0.25", "--shared", str(tmp_path / "shared")]) == 1
    assert "header.spice" in capsys.readouterr().err


def test_expanded_drops_comments_and_follows_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.inc").write_text("* inner\nr1 a b 1k\n")
    (tmp_path / "outer.inc").write_text("* outer\n\n.include sub/inner.inc\nc1 b 0 1p\n")
    text = "title\n.include outer.inc\n* note\n.end\n"
    assert modulator_run.expanded(text, tmp_path) == "title\nr1 a b 1k\nc1 b 0 1p\n.end"
    (tmp_path / "loop.inc").write_text(".include loop.inc\n")
    with pytest.raises(modulator_run.RunError):
        modulator_run.expanded(".include loop.inc\n", tmp_path)


def test_second_bench_waits_for_the_running_transient(bench, tmp_path, monkeypatch):
    fake, _ = bench
    monkeypatch.setenv("FAKE_SLEEP", "1")
    script = pathlib.Path(modulator_run.__file__)
    runs = []
    for name in ("mod_dc25", "model_agree"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "header.spice").write_text("* tt\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {name}\n")
        environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder))
        runs.append(subprocess.Popen([sys.executable, str(script), "--share", "0.25", "--shared", str(tmp_path / "shared")],
                                     env=environment, stdout=subprocess.PIPE, text=True))
    printed = [run.communicate(timeout=60)[0] for run in runs]
    assert [run.returncode for run in runs] == [0, 0]
    assert printed[0] == printed[1] and "ones = 160" in printed[0]
    assert len(transient_calls(fake)) == 1
