import math
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import model_records  # noqa: E402
from model_run import RunError  # noqa: E402
from wrdata import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"


# sndr against amplitude

def curve(floor=-80.0, peak_input=-5, peak=73.0):
    """SNDR of a fixed noise floor up to -20 dBFS, then a bend to the peak and a fall into overload."""
    points = [(level, level - floor) for level in range(-80, -15, 5)]
    points += [(-15, 63.0), (-10, 69.0), (peak_input, peak), (-1, 66.0), (0, 45.0)]
    return points


def test_floor_gives_the_zero_crossing_and_dynamic_range():
    result = model_records.amplitude_figures(curve(floor=-80.0))
    assert result["zero_sndr_input_dbfs"] == pytest.approx(-80.0)
    assert result["dynamic_range_db"] == pytest.approx(80.0)
    assert result["linear_slope"] == pytest.approx(1.0)
    assert result["peak_sndr_db"] == 73.0 and result["peak_input_dbfs"] == -5


def test_floor_three_db_higher_moves_the_crossing_by_three_db():
    low = model_records.amplitude_figures(curve(floor=-80.0))
    high = model_records.amplitude_figures(curve(floor=-77.0))
    assert high["dynamic_range_db"] - low["dynamic_range_db"] == pytest.approx(-3.0)


def test_linear_part_stops_twenty_db_below_the_peak():
    # points above -25 dBFS lie off the line and must not move it
    points = [(level, level + 80.0) for level in range(-80, -20, 5)] + [(-20, 50.0), (-10, 60.0), (-5, 73.0)]
    result = model_records.amplitude_figures(points)
    assert result["linear_points"] == 12
    assert result["zero_sndr_input_dbfs"] == pytest.approx(-80.0)


def test_peak_is_the_larger_in_either_order():
    points = curve()
    first = [(level, 72.0 if level == -5 else value) for level, value in points] + [(-3, 73.5)]
    second = [(level, 73.5 if level == -5 else value) for level, value in points] + [(-3, 72.0)]
    assert model_records.amplitude_figures(first)["peak_input_dbfs"] == -3
    assert model_records.amplitude_figures(second)["peak_input_dbfs"] == -5
    assert model_records.amplitude_figures(list(reversed(first)))["peak_sndr_db"] == 73.5


@pytest.mark.parametrize("points", [
    [(-10, 60.0), (-5, 70.0), (0, 40.0)],
    [(-40, 40.0), (-30, 50.0), (-20, 60.0), (-5, 73.0)],
    [(-80, 0.0), (-70, 10.0), (-60, float("nan")), (-50, 30.0), (-5, 73.0)],
    [(-80, 0.0), (-80, 1.0), (-70, 10.0), (-60, 20.0), (-5, 73.0)],
])
def test_too_few_or_garbled_points_fail(points):
    with pytest.raises(MeasureError):
        model_records.amplitude_figures(points)


def test_sweep_holds_the_listed_inputs():
    levels = sorted(model_records.AMPLITUDES_DBFS)
    assert levels[0] == -80 and levels[-1] == 0 and -3 in levels and -1 in levels
    assert len(levels) == 19 and model_records.TONE_BIN in model_records.spectrum.TONE_BINS


# overload recovery

def rows_of(normal, overload, after):
    """Rows of clock, stage, x1, x2 from three lists of (x1, x2)."""
    rows = []
    for stage, stretch in enumerate((normal, overload, after)):
        rows += [(len(rows) + index, stage, x1, x2) for index, (x1, x2) in enumerate(stretch)]
    return rows


NORMAL = [(0.4 * math.sin(0.3 * n), 0.3 * math.cos(0.3 * n)) for n in range(400)]
OVERLOAD = [(min(0.4 + 0.075 * n, 1.2), 1.2) for n in range(40)]


def decay(clocks_out, count=300):
    """x1 falls by 0.1 V a clock from 1.2 V until it is inside, then follows the normal swing."""
    after = []
    for n in range(count):
        x1 = 1.2 - 0.1 * n if n < clocks_out else 0.4 * math.sin(0.3 * n)
        after.append((x1, 0.0))
    return after


@pytest.mark.parametrize("clocks_out", [1, 5, 8])
def test_recovery_counts_the_clocks_outside(clocks_out):
    after = decay(clocks_out)
    # the row at the end of the overload counts as clock 0
    result = model_records.recovery(rows_of(NORMAL, OVERLOAD, after), settle=0)
    assert result["recovery_clocks"] == clocks_out + 1


def test_late_excursion_counts_and_margin_holds():
    limit = max(abs(x1) for x1, _ in NORMAL)
    after = decay(3)
    after[200] = (1.01 * limit, 0.0)
    assert model_records.recovery(rows_of(NORMAL, OVERLOAD, after), settle=0)["recovery_clocks"] == 4
    after[200] = (-1.03 * limit, 0.0)
    assert model_records.recovery(rows_of(NORMAL, OVERLOAD, after), settle=0)["recovery_clocks"] == 202


def test_x2_alone_holds_the_recovery():
    after = decay(2)
    after[50] = (0.0, 0.35)
    assert model_records.recovery(rows_of(NORMAL, OVERLOAD, after), settle=0)["recovery_clocks"] == 52


def test_envelope_is_taken_after_the_settling_clocks():
    normal = [(0.9, 0.0)] + NORMAL
    loose = model_records.recovery(rows_of(normal, OVERLOAD, decay(3)), settle=0)
    tight = model_records.recovery(rows_of(normal, OVERLOAD, decay(3)), settle=1)
    assert loose["x1_limit_v"] == pytest.approx(0.9 * 1.02)
    assert tight["x1_limit_v"] < 0.41 and tight["recovery_clocks"] == 4


def test_no_recovery_fails():
    after = decay(3)
    after[-1] = (0.8, 0.0)
    with pytest.raises(MeasureError):
        model_records.recovery(rows_of(NORMAL, OVERLOAD, after), settle=0)


def test_an_overload_inside_the_envelope_fails():
    with pytest.raises(MeasureError):
        model_records.recovery(rows_of(NORMAL, NORMAL[:20], decay(3)), settle=0)


def write_rows(path, rows, bits=True):
    lines = ["# clock, stage, x1, x2, bs"] + [f"{clock} {stage} {x1:.9e} {x2:.9e} 1" for clock, stage, x1, x2 in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_overload_round_trip(tmp_path):
    rows = rows_of(NORMAL[:5], OVERLOAD[:3], decay(2, count=4))
    read = model_records.read_overload(write_rows(tmp_path / "o.txt", rows))
    assert [row[:2] for row in read] == [row[:2] for row in rows]
    assert read[6][2] == pytest.approx(rows[6][2])


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:3] + ["3 0 0.1 garbled 1"] + lines[4:],
    lambda lines: lines[:3] + lines[4:],
    lambda lines: lines[:6] + [line.replace(" 1 ", " 0 ", 1) for line in lines[6:9]] + lines[9:],
    lambda lines: lines[:2] + ["1 0 0.1 0.1"] + lines[3:],
    lambda lines: lines[:10] + [lines[10].replace(" 2 ", " 0 ", 1)] + lines[11:],
])
def test_read_overload_rejects_broken_records(tmp_path, edit):
    rows = rows_of(NORMAL[:5], OVERLOAD[:3], decay(2, count=4))
    path = write_rows(tmp_path / "o.txt", rows)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError):
        model_records.read_overload(path)


def test_read_overload_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_records.read_overload(tmp_path / "none.txt")


# the overload testbench against the loop equations

def loop_states(inputs, limit, g=0.0017):
    """x1 and x2 of the plan's loop in units of full scale after each input, both clipped at limit."""
    x1 = x2 = 0.0
    states = []
    for u in inputs:
        y = 1 if x2 > 0 else -1
        x1, x2 = x1 + 0.25 * u - 0.25 * y - g * x2, x2 + 0.5 * x1 - 0.25 * y
        x1, x2 = max(-limit, min(limit, x1)), max(-limit, min(limit, x2))
        states.append((x1, x2))
    return states


def test_overload_bench_follows_the_clipped_loop(tmp_path):
    binary = tmp_path / "overload.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "modulator.sv"),
                    str(ROOT / "rtl" / "chop_divider.sv"), str(ROOT / "model" / "overload_tb.sv")], check=True)
    out = tmp_path / "overload.txt"
    subprocess.run(["vvp", "-n", str(binary), f"+params={IDEAL}", f"+out={out}", "+noise=0", "+level=0.25",
                    "+normal=40", "+overload=64", "+recovery=100", "+peak=1.3"], check=True, capture_output=True)
    rows = model_records.read_overload(out)
    assert len(rows) == 205 and rows[0][0] == 0

    # row n holds the state after n + 1 inputs; input j is the one applied at counted clock j - 1
    inputs = [1.3 if 40 <= j - 1 < 104 else 0.25 for j in range(len(rows))]
    expected = loop_states(inputs, limit=1.2 / 0.6)
    for (clock, stage, x1, x2), (e1, e2), j in zip(rows, expected, range(len(rows))):
        assert x1 == pytest.approx(0.6 * e1, abs=1e-9) and x2 == pytest.approx(0.6 * e2, abs=1e-9), clock
        assert stage == (0 if j - 1 < 40 else 1 if j - 1 < 104 else 2)
    assert max(abs(row[3]) for row in rows) == pytest.approx(1.2)


# parameters of the run

def test_trim_code_from_parameters(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("fclk 2.56e6\nvos_33 1e-5\nvos_cal_32 2e-5\n")
    assert model_records.trim_code(path) == (33, 2.56e6)
    path.write_text("fclk 2.56e6\nvos_33 1e-5\nvos_34 1e-5\n")
    with pytest.raises(RunError):
        model_records.trim_code(path)
    path.write_text("vos_33 1e-5\n")
    with pytest.raises(RunError):
        model_records.trim_code(path)
    with pytest.raises(RunError):
        model_records.trim_code(tmp_path / "none.txt")


def test_records_file_says_it_is_generated(tmp_path):
    path = tmp_path / "records.csv"
    model_records.write_records(path, "a run", [("sndr_amplitude", "sndr", -80, 2.5, "dB")],
                                [("overload_dc", "no recovery")])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by tools/model_records.py")
    assert lines[1:] == ["record,quantity,input_dbfs,value,unit", "sndr_amplitude,sndr,-80,2.5,dB",
                         "# overload_dc failed: no recovery"]
