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


def transient(share, chop=False):
    return modulator_run.transient(share, *modulator_run.signoff_paths(), chop=chop)[0]


@pytest.mark.parametrize("chop", [False, True])
def test_transient_gives_code_power_and_density(bench, chop):
    fake, folder = bench
    printed = transient(0.25, chop)
    assert printed["trim_code"] == 37
    assert printed["power_uw"] == pytest.approx(282.5)
    assert printed["ones"] == 160
    assert printed["density_err_pct"] == pytest.approx(0.0, abs=1e-9)
    deck = (folder / "transient.sp").read_text()
    assert ".param b5=1 b4=0 b3=0 b2=1 b1=0 b0=1" in deck
    assert f".param share=0.25 first=0.25 step=290 clocks=289 chop={int(chop)}" in deck
    assert "cells.spice" in deck and "header.spice" in deck
    assert "modulator_trim.inc" in (folder / "trim.sp").read_text()


def test_step_sets_first_and_leaves_the_density_out(bench):
    fake, folder = bench
    printed = modulator_run.transient(0.25, *modulator_run.signoff_paths(), chop=True, first=1.3, step=64, clocks=224,
                                      extra=".save v(xdut.x1p)\n")[0]
    assert "ones" not in printed and printed["power_uw"] == pytest.approx(282.5)
    deck = (folder / "transient.sp").read_text()
    assert ".param share=0.25 first=1.3 step=64 clocks=224 chop=1" in deck
    assert deck.index("modulator_run.inc") < deck.index(".save v(xdut.x1p)") < deck.index(".end")


def test_density_follows_share(bench):
    assert transient(-0.25)["density_err_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("change, message", [
    ("exit", "exited with 1"),
    ("error", "Error: measure"),
    ("no_code", "aborted"),
    ("garbled_power", "power_uw is not a number"),
    ("no_bitstream", "cannot read"),
])
def test_failed_simulation_fails(bench, monkeypatch, change, message):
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
    with pytest.raises(modulator_run.RunError, match=message):
        transient(0.25)


def test_outside_signoff_fails(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(modulator_run.RunError, match="SIGNOFF_NETLIST"):
        modulator_run.signoff_paths()


def test_time_step_stop_fails(bench):
    fake, _ = bench
    (fake / "transient.sp.out").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.0e-04\n")
    with pytest.raises(modulator_run.RunError, match="Timestep too small"):
        transient(0.25)
