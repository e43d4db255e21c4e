import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import flow_figures  # noqa: E402

ROUTE_TWO = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal2 spacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 30.0, 8.0 ) - ( 30.2, 8.1 ) on Layer Metal2
"""


def category(name, description):
    return f"<category><name>{name}</name><description>{description}</description><categories/></category>"


def item(name):
    return f"<item><category>'{name}'</category><cell>trim_search</cell><values><value>box: (0,0;1,1)</value></values></item>"


def lyrdb(names):
    categories = "".join([
        category("M1.b", "Min. Metal1 space or notch = 0.18"),
        category("M2.j/k", "Global Metal2 density [%] = 35.00 .. 60.00"),
        category("AFil.g2/g3", "Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00"),
        category("Cnt.a", "Min. and max. Cont width = 0.16"),
    ])
    items = "".join(item(name) for name in names)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories>{categories}</categories>'
            f"<cells/><items>{items}</items></report-database>\n")


def timing(setup, hold):
    return (f"worst slack max {setup}\nworst slack min {hold}\n"
            "Startpoint: count[2] (rising edge-triggered flip-flop clocked by clk)\n"
            "            0.105   slack (MET)\n")


def constraints(early="0.9500", late="1.0500"):
    return (f"create_clock -name clk -period 390.6250 [get_ports {{clk}}]\n"
            f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n")


def write_set(tmp_path, route=ROUTE_TWO, markers=("M1.b", "M2.j/k", "Cnt.a", "AFil.g2/g3"),
              slow=("190.25", "0.533"), fast=("194.4", "-0.012"), slow_sdc=None, fast_sdc=None):
    files = {
        "route": ("5_route_drc.rpt", route),
        "drc": ("6_drc.lyrdb", lyrdb(markers)),
        "slow_report": ("sta_slow.rpt", timing(*slow)),
        "fast_report": ("sta_fast.rpt", timing(*fast)),
        "slow_sdc": ("sta_slow.sdc", slow_sdc or constraints()),
        "fast_sdc": ("sta_fast.sdc", fast_sdc or constraints()),
    }
    paths = {}
    for key, (name, text) in files.items():
        paths[key] = tmp_path / name
        if text is not None:
            paths[key].write_text(text)
    return paths


def arguments(paths):
    return ["--route-drc", str(paths["route"]), "--drc", str(paths["drc"]),
            "--slow-report", str(paths["slow_report"]), "--slow-sdc", str(paths["slow_sdc"]),
            "--fast-report", str(paths["fast_report"]), "--fast-sdc", str(paths["fast_sdc"])]


def run(paths, capsys):
    code = flow_figures.main(arguments(paths))
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    run.err = captured.err
    return code, values


def test_known_reports(tmp_path, capsys):
    code, values = run(write_set(tmp_path), capsys)
    assert code == 0
    assert values == {
        "drc_violations": 4,
        "drc_density_markers": 2,
        "derate_pct": 5,
        "setup_slack_slow_ns": 190.25,
        "hold_slack_slow_ns": 0.533,
        "setup_slack_fast_ns": 194.4,
        "hold_slack_fast_ns": -0.012,
    }


def test_clean_reports_give_zero(tmp_path, capsys):
    code, values = run(write_set(tmp_path, route="", markers=("M2.j/k",)), capsys)
    assert code == 0
    assert values["drc_violations"] == 0
    assert values["drc_density_markers"] == 1


def test_corners_are_not_swapped(tmp_path, capsys):
    code, values = run(write_set(tmp_path, slow=("12.5", "0.9"), fast=("30.0", "0.2")), capsys)
    assert code == 0
    assert (values["setup_slack_slow_ns"], values["hold_slack_slow_ns"]) == (12.5, 0.9)
    assert (values["setup_slack_fast_ns"], values["hold_slack_fast_ns"]) == (30.0, 0.2)


@pytest.mark.parametrize("early, late, expected", [
    ("0.9700", "1.0500", 3.0),
    ("0.9500", "1.0300", 3.0),
    ("0.9000", "1.1000", 10.0),
])
def test_derate_is_the_smaller_side(tmp_path, capsys, early, late, expected):
    sdc = constraints(early, late)
    code, values = run(write_set(tmp_path, slow_sdc=sdc, fast_sdc=sdc), capsys)
    assert code == 0
    assert values["derate_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("slow_late, fast_late", [("1.0400", "1.0500"), ("1.0500", "1.0400")])
def test_derate_is_the_smaller_corner(tmp_path, capsys, slow_late, fast_late):
    paths = write_set(tmp_path, slow_sdc=constraints(late=slow_late), fast_sdc=constraints(late=fast_late))
    code, values = run(paths, capsys)
    assert code == 0
    assert values["derate_pct"] == pytest.approx(4.0)


def test_derate_on_cell_delays_alone_is_no_derate(tmp_path, capsys):
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    code, values = run(write_set(tmp_path, slow_sdc=sdc, fast_sdc=sdc), capsys)
    assert code == 0
    assert values["derate_pct"] == 0


def test_derate_by_delay_kind(tmp_path, capsys):
    sdc = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
           "set_timing_derate -early -net_delay 0.9400\nset_timing_derate -late -net_delay 1.0600\n")
    code, values = run(write_set(tmp_path, slow_sdc=sdc, fast_sdc=sdc), capsys)
    assert code == 0
    assert values["derate_pct"] == pytest.approx(5.0)


def test_missing_derate_is_zero(tmp_path, capsys):
    sdc = "create_clock -name clk -period 390.6250 [get_ports {clk}]\n"
    code, values = run(write_set(tmp_path, fast_sdc=sdc), capsys)
    assert code == 0
    assert values["derate_pct"] == 0


@pytest.mark.parametrize("missing", ["route", "drc", "slow_report", "fast_report", "slow_sdc", "fast_sdc"])
def test_missing_report_fails(tmp_path, capsys, missing):
    paths = write_set(tmp_path)
    paths[missing].unlink()
    code, values = run(paths, capsys)
    assert code == 1
    assert values == {}
    assert "missing" in run.err


@pytest.mark.parametrize("slack", ["INF", "abc", "nan"])
def test_unparsed_slack_fails(tmp_path, capsys, slack):
    code, values = run(write_set(tmp_path, fast=("194.4", slack)), capsys)
    assert code == 1
    assert values == {}


def test_slack_given_twice_fails(tmp_path, capsys):
    paths = write_set(tmp_path)
    paths["slow_report"].write_text(timing("190.25", "0.533") + "worst slack min 0.1\n")
    code, values = run(paths, capsys)
    assert code == 1
    assert "twice" in run.err


def test_report_without_slack_fails(tmp_path, capsys):
    paths = write_set(tmp_path)
    paths["slow_report"].write_text("Error: no paths\n")
    code, values = run(paths, capsys)
    assert code == 1
    assert "no worst slack" in run.err


def test_garbled_route_report_fails(tmp_path, capsys):
    code, values = run(write_set(tmp_path, route="violation type: Short\nsegmentation fault\n"), capsys)
    assert code == 1
    assert "unparsed" in run.err


@pytest.mark.parametrize("text", ["<report-database><categories>", "<other/>",
                                  "<report-database><categories/></report-database>"])
def test_garbled_drc_report_fails(tmp_path, capsys, text):
    paths = write_set(tmp_path)
    paths["drc"].write_text(text)
    code, values = run(paths, capsys)
    assert code == 1
    assert values == {}


def test_unparsed_derate_fails(tmp_path, capsys):
    code, values = run(write_set(tmp_path, slow_sdc="set_timing_derate -late one\n"), capsys)
    assert code == 1
    assert values == {}
