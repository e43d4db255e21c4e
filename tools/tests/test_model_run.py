import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import model_run  # noqa: E402


def test_rule_path_known_answers():
    assert model_run.rule_path(32) == [32, 48, 40, 36, 34, 33]
    assert model_run.rule_path(0) == [32, 16, 8, 4, 2, 1]
    assert model_run.rule_path(63) == [32, 48, 56, 60, 62, 63]
    assert model_run.rule_path(37) == [32, 48, 40, 36, 38, 37]


def linear_table(zero_code, step=0.85e-3):
    # offset falls with the code and crosses zero between zero_code and zero_code + 1
    return [step * (zero_code + 0.5 - code) for code in range(64)]


@pytest.mark.parametrize("code", [0, 1, 17, 31, 32, 33, 62, 63])
def test_search_rule_lands_on_the_last_positive_code(code):
    assert model_run.search_rule(linear_table(code)) == code


def test_search_rule_saturates_beyond_the_span():
    assert model_run.search_rule([1e-3] * 64) == 63
    assert model_run.search_rule([-1e-3] * 64) == 0


def test_search_rule_keeps_a_bit_only_for_a_positive_offset():
    table = linear_table(40)
    table[40] = 0.0
    assert model_run.search_rule(table) == 39


def test_codes_include_sets_each_bit():
    text = model_run.codes_include([37, 2])
    lines = text.splitlines()
    assert lines[0].startswith("*") and lines[1] == ".control" and lines[-1] == ".endc"
    block = text[text.index("* code 37"):text.index("* code 2")]
    levels = [line.split()[-1] for line in block.splitlines() if line.startswith("alter vt")]
    assert levels == ["$high", "0", "0", "$high", "0", "$high"]
    assert "echo vos_cal_37 = $vos" in text and "echo vos_cal_2 = $vos" in text
    assert "alter vcal dc = $high" in text and lines[-2] == "alter vcal dc = 0"


def test_block_deck_swaps_the_cells_for_the_netlist(tmp_path):
    text = model_run.block_deck("ota1_trim.sp", "/run/header.spice", "/run/cells.spice", ["/run/codes.inc"])
    lines = text.splitlines()
    assert lines[0] == "ota1 offset after the dc trim search"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("../circuits" in line for line in lines)
    assert f".include {model_run.BENCHES / 'ota1_dc.inc'}" in lines
    assert lines[-2:] == [".include /run/codes.inc", ".end"]


def test_capacitor_deck_takes_the_drawn_sizes():
    text = model_run.capacitor_deck("/run/header.spice")
    assert "xcgp_0 cgp 0 cap_cmim w=2.076u l=2.076u" in text
    assert sum(line.startswith("xci1p_") for line in text.splitlines()) == 4
    assert sum(line.startswith("xcs2an_") for line in text.splitlines()) == 2
    for name in model_run.CAPACITORS:
        assert f"echo {name}p_ff = $&{name}p_ff" in text and f"echo {name}n_ff = $&{name}n_ff" in text


def test_capacitor_deck_fails_without_the_capacitor(monkeypatch):
    monkeypatch.setitem(model_run.CAPACITORS, "cg", ("integrator1", ("GAP", "NOWHERE"), ("GAN", "GBN")))
    with pytest.raises(model_run.RunError):
        model_run.capacitor_deck("/run/header.spice")


def test_density_error_known_answer():
    bits = [0] * 32 + [1] * 160 + [0] * 96
    assert model_run.density_error_pct(bits, 0.25) == pytest.approx(0.0)
    bits[40] = 0
    assert model_run.density_error_pct(bits, 0.25) == pytest.approx(-100 / 128)
    assert model_run.density_error_pct([1] * 288, -0.5) == pytest.approx(150.0)


def test_density_error_needs_the_whole_window():
    with pytest.raises(model_run.RunError):
        model_run.density_error_pct([1] * 287, 0.25)


def write_bits(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    return path


def test_read_bits_skips_the_header(tmp_path):
    path = write_bits(tmp_path, "# header\n1\n0\n1\n")
    assert model_run.read_bits(path, 3) == [1, 0, 1]


@pytest.mark.parametrize("text, count", [("1\n0\n", 3), ("1\n0\n2\n", 3), ("1\nx\n0\n", 3), ("1\n0\n1\n1\n", 3)])
def test_read_bits_garbled_or_short_fails(tmp_path, text, count):
    with pytest.raises(model_run.RunError):
        model_run.read_bits(write_bits(tmp_path, text), count)


def test_read_bits_missing_file_fails(tmp_path):
    with pytest.raises(model_run.RunError):
        model_run.read_bits(tmp_path / "none.txt", 3)


def test_write_parameters_leaves_out_printed_figures(tmp_path):
    path = tmp_path / "params.txt"
    model_run.write_parameters(path, {"cs1": 1e-12, "flicker_inband_v2": 2e-10, "vos_cal_33": -2.5e-4})
    assert path.read_text() == "cs1 1e-12\nvos_cal_33 -0.00025\n"


def test_corner_needs_the_signoff_parameters(monkeypatch):
    for name in ("TEMP", "VDD", "FCLK", "VREFP", "VREFN"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.delenv("SIGNOFF_VREFN")
    with pytest.raises(model_run.RunError):
        model_run.corner()
    monkeypatch.setenv("SIGNOFF_VREFN", "0.3x")
    with pytest.raises(model_run.RunError):
        model_run.corner()


def ideal_bits(share, count=288, g=0.0017):
    x1 = x2 = 0.0
    bits = []
    for _ in range(count):
        y = 1 if x2 > 0 else -1
        bits.append(int(y > 0))
        x1, x2 = x1 + 0.25 * share - 0.25 * y - g * x2, x2 + 0.5 * x1 - 0.25 * y
    return bits


def test_agreement_of_equal_streams():
    bits = ideal_bits(0.25)
    result = model_run.agreement(bits, bits, 0.25)
    assert result["model_diff_pct"] == 0 and result["lag_clocks"] == 0 and result["lag_matches"] == 64
    assert result["first_differing_clock"] == 288


def test_agreement_finds_a_late_transistor_and_the_density_difference():
    model = ideal_bits(0.25)
    transistor = [0] + model[:-1]
    transistor[200] = 1 - transistor[200]
    result = model_run.agreement(model, transistor, 0.25)
    assert result["lag_clocks"] == 1
    assert result["model_diff_pct"] == pytest.approx(100 / 128 * (sum(model[32:]) - sum(transistor[32:])))
    assert result["first_differing_clock"] == 1


def test_agreement_leaves_an_undecided_lag_out(capsys):
    model = [0, 1] * 144
    transistor = [1, 0] * 144
    result = model_run.agreement(model, transistor, 0.25)
    assert "lag_clocks" not in result and "lag_matches" not in result
    assert result["model_diff_pct"] == 0
    assert "undecided" in capsys.readouterr().err


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    assert model_run.main(["sine"]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_share_out_of_range_fails(capsys):
    with pytest.raises(SystemExit):
        model_run.main(["modulator", "--share", "1.5"])
    assert "--share lies in -1 to 1" in capsys.readouterr().err
