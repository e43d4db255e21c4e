import math
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

TOOLS = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))
import rule_figures  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def write(tmp_path, shapes, name="cell.gds", child=None):
    """Write boxes (layer, x1, y1, x2, y2 in um) into cell TOP; child boxes go into a cell placed twice."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("CHILD")
        for layer, *box in child["shapes"]:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for dx, dy in child["places"]:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(path, capsys, *extra):
    code = rule_figures.main([str(path), *extra])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2, margin=0.1):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - margin, y1 - margin, x2 + margin, y2 + margin)]


# latch-up distance

@pytest.mark.parametrize("gap, expected", [(10.0, 15.0), (20.0, 25.0)])
def test_lub_pass_and_fail(tmp_path, capsys, gap, expected):
    path = write(tmp_path, nplus(0, 0, 5, 1) + tie(-gap - 1, 0, -gap, 1))
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_ties"] == 1
    assert figures["lub_max_um"] == pytest.approx(expected, abs=0.01)


def test_lub_strip_far_end_with_gate(tmp_path, capsys):
    shapes = nplus(0, 0, 30, 0.5) + tie(-1, 0, 0, 0.5, margin=0) + [(GATPOLY, 14.9, -0.2, 15.1, 0.7)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_max_um"] == pytest.approx(30.0, abs=0.005)


def test_lub_is_euclidean_at_a_corner(tmp_path, capsys):
    code, figures, _ = run(write(tmp_path, nplus(0, 0, 10, 10) + tie(-1, -1, 0, 0, margin=0)), capsys)
    assert code == 0
    assert figures["lub_max_um"] == pytest.approx(math.hypot(10, 10), abs=0.005)


def test_lub_gate_at_center_of_guard_ring(tmp_path, capsys):
    ring = [(ACTIV, -11, -11, 11, -10), (ACTIV, -11, 10, 11, 11), (ACTIV, -11, -10, -10, 10), (ACTIV, 10, -10, 11, 10)]
    ring_psd = [(PSD, -11.1, -11.1, 11.1, -9.9), (PSD, -11.1, 9.9, 11.1, 11.1),
                (PSD, -11.1, -11.1, -9.9, 11.1), (PSD, 9.9, -11.1, 11.1, 11.1)]
    gate = [(GATPOLY, -0.1, -1.5, 0.1, 1.5)]
    code, figures, _ = run(write(tmp_path, ring + ring_psd + nplus(-1, -1, 1, 1) + gate), capsys)
    assert code == 0
    assert figures["lub_ties"] == 1
    assert figures["lub_max_um"] == pytest.approx(10.0, abs=0.005)


@pytest.mark.parametrize("near, far", [((7, 8), (-19, -18)), ((-19, -18), (7, 8))])
def test_lub_worst_area_either_side(tmp_path, capsys, near, far):
    shapes = tie(-1, 0, 0, 1) + nplus(near[0], 0, near[1], 1) + nplus(far[0], 0, far[1], 1)
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_max_um"] == pytest.approx(18.0, abs=0.005)


def test_lub_nplus_in_nwell_not_counted(tmp_path, capsys):
    shapes = tie(-1, 0, 0, 1) + nplus(5, 0, 6, 1) + nplus(40, 0, 41, 1) + [(NWELL, 38, -2, 43, 3)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_max_um"] == pytest.approx(6.0, abs=0.005)


def test_lub_p_active_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = tie(-13, 0, -12, 1) + nplus(0, 0, 1, 1) + tie(3, 0, 4, 1) + [(NWELL, 2, -2, 5, 3)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["lub_ties"] == 1
    assert figures["lub_max_um"] == pytest.approx(13.0, abs=0.005)


def test_lub_flattens_instances(tmp_path, capsys):
    child = {"shapes": nplus(0, 0, 1, 1), "places": [(2, 0), (16, 0)]}
    code, figures, _ = run(write(tmp_path, tie(-1, 0, 0, 1), child=child), capsys)
    assert code == 0
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_max_um"] == pytest.approx(17.0, abs=0.005)


def test_lub_without_nplus(tmp_path, capsys):
    code, figures, _ = run(write(tmp_path, tie(0, 0, 1, 1)), capsys)
    assert code == 0
    assert figures["lub_nplus_areas"] == 0
    assert "lub_max_um" not in figures


def test_lub_without_tie_fails(tmp_path, capsys):
    code, figures, error = run(write(tmp_path, nplus(0, 0, 1, 1)), capsys)
    assert code != 0
    assert figures == {}
    assert "tie" in error


# wide-metal spacing

def beside(layer, width, length, space, neighbour=0.2, run=None):
    """A wide line along y from 0 and a neighbour at the given space on its right."""
    run = length if run is None else run
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + neighbour, run)]


@pytest.mark.parametrize("space", [0.25, 0.2])
def test_metal1_wide(tmp_path, capsys, space):
    code, figures, _ = run(write(tmp_path, beside(METAL1, 1.0, 5, space)), capsys)
    assert code == 0
    assert figures["m1_wide_lines"] == 1
    assert figures["m1_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m1_10um_lines"] == 0
    assert "m1_10um_space_um" not in figures


@pytest.mark.parametrize("space", [0.3, 0.2])
def test_metal3_wide(tmp_path, capsys, space):
    code, figures, _ = run(write(tmp_path, beside(METAL3, 0.5, 4, space)), capsys)
    assert code == 0
    assert figures["m3_wide_lines"] == 1
    assert figures["m3_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert "m2_wide_space_um" not in figures


@pytest.mark.parametrize("space", [0.8, 0.5])
def test_metal4_10um(tmp_path, capsys, space):
    code, figures, _ = run(write(tmp_path, beside(METAL4, 12, 20, space, neighbour=1.0)), capsys)
    assert code == 0
    assert figures["m4_10um_lines"] == 1
    assert figures["m4_10um_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m4_wide_lines"] == 2
    assert figures["m4_wide_space_um"] == pytest.approx(space, abs=1e-6)


def test_metal4_9um_is_not_10um_class(tmp_path, capsys):
    code, figures, _ = run(write(tmp_path, beside(METAL4, 9, 20, 0.5, neighbour=1.0)), capsys)
    assert code == 0
    assert figures["m4_10um_lines"] == 0
    assert "m4_10um_space_um" not in figures
    assert figures["m4_wide_space_um"] == pytest.approx(0.5, abs=1e-6)


def test_metal4_10um_short_run(tmp_path, capsys):
    shapes = beside(METAL4, 12, 20, 0.5, neighbour=1.0, run=10) + [(METAL4, -3, 0, -1, 20)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["m4_10um_space_um"] == pytest.approx(1.0, abs=1e-6)
    assert figures["m4_wide_space_um"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("space", [6.0, 4.0])
def test_topmetal2_wide(tmp_path, capsys, space):
    code, figures, _ = run(write(tmp_path, beside(TOPMETAL2, 6, 60, space, neighbour=2.0)), capsys)
    assert code == 0
    assert figures["tm2_wide_lines"] == 1
    assert figures["tm2_wide_space_um"] == pytest.approx(space, abs=1e-6)


def test_topmetal2_short_run_gives_halo(tmp_path, capsys):
    code, figures, _ = run(write(tmp_path, beside(TOPMETAL2, 6, 60, 3.0, neighbour=2.0, run=50)), capsys)
    assert code == 0
    assert figures["tm2_wide_lines"] == 1
    assert figures["tm2_wide_space_um"] == pytest.approx(50.0)


@pytest.mark.parametrize("left, right", [(0.3, 0.5), (0.5, 0.3)])
def test_metal2_worst_side_either_order(tmp_path, capsys, left, right):
    shapes = [(METAL2, 0, 0, 0.5, 5), (METAL2, -left - 0.2, 0, -left, 5), (METAL2, 0.5 + right, 0, 0.7 + right, 5)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["m2_wide_space_um"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.35, 0.25), (0.25, 0.35)])
def test_metal1_worst_line_either_order(tmp_path, capsys, first, second):
    shapes = beside(METAL1, 1.0, 5, first) + [(layer, x1 + 10, y1, x2 + 10, y2) for layer, x1, y1, x2, y2 in beside(METAL1, 1.0, 5, second)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["m1_wide_lines"] == 2
    assert figures["m1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("layer, width, prefix", [(METAL1, 0.3, "m1"), (METAL2, 0.39, "m2")])
def test_narrow_line_not_wide(tmp_path, capsys, layer, width, prefix):
    code, figures, _ = run(write(tmp_path, beside(layer, width, 5, 0.18)), capsys)
    assert code == 0
    assert figures[f"{prefix}_wide_lines"] == 0
    assert f"{prefix}_wide_space_um" not in figures


@pytest.mark.parametrize("run_length, expected", [(1.0, 0.4), (1.1, 0.2)])
def test_metal2_run_length_limit(tmp_path, capsys, run_length, expected):
    shapes = beside(METAL2, 0.5, 5, 0.2, run=run_length) + [(METAL2, -0.6, 0, -0.4, 5)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["m2_wide_space_um"] == pytest.approx(expected, abs=1e-6)


def test_joined_stub_adds_no_space(tmp_path, capsys):
    shapes = [(METAL1, 0, 0, 1, 5), (METAL1, 1, 2.4, 4, 2.6), (METAL1, 0.4, 5, 0.6, 8)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["m1_wide_lines"] == 1
    assert figures["m1_wide_space_um"] == pytest.approx(20.0)


def test_notch_counts_as_space(tmp_path, capsys):
    shapes = [(METAL1, 0, 0, 1, 5), (METAL1, 1, 0, 1.6, 0.5), (METAL1, 1.3, 0.5, 1.6, 5)]
    code, figures, _ = run(write(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["m1_wide_space_um"] == pytest.approx(0.3, abs=1e-6)


def test_lone_wide_line_gives_halo(tmp_path, capsys):
    code, figures, _ = run(write(tmp_path, [(METAL1, 0, 0, 1, 5)]), capsys)
    assert code == 0
    assert figures["m1_wide_lines"] == 1
    assert figures["m1_wide_space_um"] == pytest.approx(20.0)


# inputs that must fail

def test_missing_file(tmp_path, capsys):
    code, figures, error = run(tmp_path / "absent.gds", capsys)
    assert code != 0
    assert figures == {}
    assert "does not exist" in error


def test_random_bytes(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    code, figures, _ = run(path, capsys)
    assert code != 0
    assert figures == {}


def test_truncated_gds(tmp_path, capsys):
    path = write(tmp_path, tie(-1, 0, 0, 1) + nplus(0, 0, 5, 1))
    path.write_bytes(path.read_bytes()[:60])
    code, figures, _ = run(path, capsys)
    assert code != 0
    assert figures == {}


def test_empty_layout(tmp_path, capsys):
    code, figures, error = run(write(tmp_path, []), capsys)
    assert code != 0
    assert figures == {}
    assert "empty" in error


def test_missing_top_cell(tmp_path, capsys):
    code, figures, error = run(write(tmp_path, tie(-1, 0, 0, 1)), capsys, "--cell", "ota1")
    assert code != 0
    assert figures == {}
    assert "ota1" in error


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("ota1", "spare"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 5))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, figures, error = run(path, capsys)
    assert code != 0
    assert figures == {}
    assert "--cell" in error
    code, figures, _ = run(path, capsys, "--cell", "ota1")
    assert code == 0
    assert figures["m1_wide_lines"] == 1


def test_command_line_exit_status(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "rule_figures.py"), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


# rule check

@pytest.mark.parametrize("gap, code_expected", [(10.0, 0), (20.0, 2)])
def test_check_flags_a_tie_too_far(tmp_path, capsys, gap, code_expected):
    path = write(tmp_path, nplus(0, 0, 5, 1) + tie(-gap - 1, 0, -gap, 1))
    code, figures, err = run(path, capsys, "--check")
    assert code == code_expected
    assert "lub_max_um" in figures
    assert ("lub_max_um" in err) == (code_expected == 2)


@pytest.mark.parametrize("space, code_expected", [(0.3, 0), (0.2, 2)])
def test_check_flags_a_tight_wide_metal1(tmp_path, capsys, space, code_expected):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.5 + space, 0, 1.0 + space, 5)]
    code, figures, err = run(write(tmp_path, shapes), capsys, "--check")
    assert figures["m1_wide_space_um"] == pytest.approx(space, abs=0.001)
    assert code == code_expected
    assert ("m1_wide_space_um" in err) == (code_expected == 2)


def test_check_names_every_broken_rule(tmp_path):
    figures = [("lub_max_um", 25.0), ("m2_wide_space_um", 0.3), ("m3_wide_space_um", 0.2), ("m4_10um_space_um", 0.5)]
    names = [name for name, _, _ in rule_figures.broken(figures)]
    assert names == ["lub_max_um", "m3_wide_space_um", "m4_10um_space_um"]
    assert rule_figures.broken(list(reversed(figures)))[::-1] == rule_figures.broken(figures)
