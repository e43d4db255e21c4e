import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import model_verilator  # noqa: E402
from model_run import RunError  # noqa: E402


def write(path, bits):
    path.write_text("# bs\n" + "".join(f"{bit}\n" for bit in bits))
    return path


def test_equal_records_agree(tmp_path):
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    assert model_verilator.compare(write(tmp_path / "a.txt", bits), write(tmp_path / "b.txt", bits), 8) is None


@pytest.mark.parametrize("clock", [0, 5, 7])
def test_first_difference_in_either_order(tmp_path, clock):
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    other = list(bits)
    other[clock] ^= 1
    other[-1] ^= clock != 7
    a, b = write(tmp_path / "a.txt", bits), write(tmp_path / "b.txt", other)
    assert model_verilator.compare(a, b, 8) == clock
    assert model_verilator.compare(b, a, 8) == clock


@pytest.mark.parametrize("other", [[1, 0, 0], [1, 0, 0, 1, 1, 0, 1, 0, 1], [], [1, 0, 2, 1, 1, 0, 1, 0]])
def test_short_long_or_garbled_record_fails(tmp_path, other):
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    with pytest.raises(RunError):
        model_verilator.compare(write(tmp_path / "a.txt", bits), write(tmp_path / "b.txt", other), 8)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RunError):
        model_verilator.compare(write(tmp_path / "a.txt", [1, 0]), tmp_path / "none.txt", 2)


def test_both_simulators_get_the_nominal_parameters_with_noise():
    arguments = model_verilator.arguments(model_verilator.NOMINAL)
    assert arguments[0] == f"+params={model_verilator.NOMINAL}" and "+noise=1" in arguments
    assert f"+clocks={2 ** 14}" in arguments and "+bin=32" in arguments and "+chop=0" in arguments
    assert "+chop=1" in model_verilator.arguments(model_verilator.NOMINAL, chop=True)


def test_verilator_and_icarus_agree_bit_for_bit(tmp_path, capsys):
    assert model_verilator.main(["--work", str(tmp_path / "work"), "--jobs", "2"]) == 0
    printed = capsys.readouterr().out
    assert "agree on all 16384 bits" in printed and "+chop=0" in printed and "+chop=1" in printed
