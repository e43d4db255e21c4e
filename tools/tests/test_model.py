import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"


@pytest.fixture(scope="module")
def stream(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "stream.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "modulator.sv"),
                    str(ROOT / "rtl" / "chop_divider.sv"), str(ROOT / "model" / "stream_tb.sv")], check=True)

    def run(*args, clocks=288):
        out = folder / "bits.txt"
        subprocess.run(["vvp", "-n", str(binary), f"+params={IDEAL}", f"+out={out}", f"+clocks={clocks}",
                        "+noise=0", *args], check=True, capture_output=True)
        return [int(line) for line in out.read_text().splitlines() if not line.startswith("#")]
    return run


def loop(inputs, g=0.0017):
    """The plan's loop equations in units of full scale, from reset."""
    x1 = x2 = 0.0
    bits = []
    for u in inputs:
        y = 1 if x2 > 0 else -1
        bits.append(int(y > 0))
        x1, x2 = x1 + 0.25 * u - 0.25 * y - g * x2, x2 + 0.5 * x1 - 0.25 * y
    return bits


@pytest.mark.parametrize("level", [0.25, -0.5, 0.013])
def test_model_follows_the_loop_equations_from_release(stream, level):
    bits = stream(f"+level={level}")
    assert bits == loop([level] * 288)


def test_model_density_at_a_quarter_of_full_scale(stream):
    bits = stream("+level=0.25")
    assert sum(bits[32:288]) == 160


def test_first_counted_bit_is_the_decision_taken_in_reset(stream):
    # x2 is zero in reset, so the first counted bit is 0; a model that counted
    # one clock late would start with the second bit of the loop
    reference = loop([0.25] * 288)
    bits = stream("+level=0.25")
    assert bits[0] == 0 and bits[:8] == reference[:8] and bits[:8] != reference[1:9]


def test_offset_enters_as_a_negative_input(stream, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(IDEAL.read_text() + "vos_32 0.0006\n")
    out = tmp_path / "bits.txt"
    binary = tmp_path / "stream.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "modulator.sv"),
                    str(ROOT / "rtl" / "chop_divider.sv"), str(ROOT / "model" / "stream_tb.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+out={out}", "+clocks=288", "+noise=0",
                    "+level=0.25"], check=True, capture_output=True)
    bits = [int(line) for line in out.read_text().splitlines() if not line.startswith("#")]
    # 0.6 mV is 0.001 of full scale
    assert bits == loop([0.25 - 0.001] * 288)


def test_missing_parameter_file_fails(tmp_path):
    binary = tmp_path / "stream.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "modulator.sv"),
                    str(ROOT / "rtl" / "chop_divider.sv"), str(ROOT / "model" / "stream_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={tmp_path / 'none.txt'}", f"+out={tmp_path / 'b.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "cannot open" in result.stdout + result.stderr


def test_missing_supply_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in IDEAL.read_text().splitlines() if not line.startswith("vdd ")))
    binary = tmp_path / "stream.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "modulator.sv"),
                    str(ROOT / "rtl" / "chop_divider.sv"), str(ROOT / "model" / "stream_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+out={tmp_path / 'b.txt'}", "+clocks=8"],
                            capture_output=True, text=True)
    assert "a loop parameter is missing" in result.stdout + result.stderr



@pytest.mark.parametrize("line", ["vos_64 0.001", "vos_cal_-1 0.001", "flicker_pole_0 0.5", "flicker_gain_17 1e-6"])
def test_index_out_of_range_fails(tmp_path, line):
    params = tmp_path / "params.txt"
    params.write_text(IDEAL.read_text() + line + "\n")
    binary = tmp_path / "stream.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "modulator.sv"),
                    str(ROOT / "rtl" / "chop_divider.sv"), str(ROOT / "model" / "stream_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+out={tmp_path / 'b.txt'}", "+clocks=8"],
                            capture_output=True, text=True)
    assert f"{line.split()[0]} lies outside" in result.stdout + result.stderr
