import pathlib
import random
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import lag  # noqa: E402

SCRIPT = pathlib.Path(lag.__file__)


def pseudo_random(count, seed=11):
    generator = random.Random(seed)
    return [generator.randint(0, 1) for _ in range(count)]


def shifted(delay, count=100):
    """Model and transistor bitstreams, the transistor's late by delay clocks."""
    source = pseudo_random(count + 10)
    model = source[5:5 + count]
    transistor = source[5 - delay:5 - delay + count]
    return model, transistor


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.mark.parametrize("delay", [1, -1, 3, -4, 4])
def test_known_lag_keeps_its_sign(delay):
    model, transistor = shifted(delay)
    assert transistor[10 + delay] == model[10]
    assert lag.best_lag(model, transistor) == (delay, 64)


def test_equal_streams_give_zero():
    bits = pseudo_random(68)
    assert lag.best_lag(bits, list(bits)) == (0, 64)


def test_late_transistor_with_errors():
    model, transistor = shifted(2)
    for clock in (5, 20, 41):
        transistor[clock] ^= 1
    assert lag.best_lag(model, transistor) == (2, 61)


def test_command_line_prints_lag_and_count(tmp_path):
    model, transistor = shifted(-1)
    done = run(write_bits(tmp_path / "model.txt", model), write_bits(tmp_path / "transistor.txt", transistor))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lag_clocks = -1", "lag_matches = 64"]


def test_tie_fails_and_names_the_lags(tmp_path):
    alternating = [0, 1] * 40
    with pytest.raises(lag.MeasureError, match=r"lags -4, -2, \+0, \+2, \+4"):
        lag.best_lag(alternating, alternating)

    done = run(write_bits(tmp_path / "model.txt", alternating), write_bits(tmp_path / "transistor.txt", alternating))
    assert done.returncode != 0
    assert "undecided" in done.stderr
    assert done.stdout == ""


def test_tie_between_two_lags_fails():
    # each transistor bit copies the model's bit one clock before or after it, taking
    # the two in turn where they differ, so lags -1 and +1 match equally often
    model = pseudo_random(80, seed=6)
    transistor = [model[1]] + [0] * 79
    turn = 1
    for clock in range(1, 79):
        before, after = model[clock - 1], model[clock + 1]
        transistor[clock] = before if turn > 0 else after
        if before != after:
            turn = -turn
    counts = {delay: lag.matches(model, transistor, delay) for delay in range(-4, 5)}
    best = max(counts.values())
    assert [delay for delay, count in counts.items() if count == best] == [-1, 1]
    with pytest.raises(lag.MeasureError, match=r"lags -1, \+1 each match"):
        lag.best_lag(model, transistor)


@pytest.mark.parametrize("model_length, transistor_length", [(67, 100), (100, 67), (10, 10)])
def test_short_stream_fails(model_length, transistor_length):
    bits = pseudo_random(100)
    with pytest.raises(lag.MeasureError, match="68 needed"):
        lag.best_lag(bits[:model_length], bits[:transistor_length])


@pytest.mark.parametrize("bad", [2, -1, 0.5, 1.0, "1", None])
def test_bad_bit_fails(bad):
    bits = pseudo_random(80)
    transistor = list(bits)
    transistor[30] = bad
    with pytest.raises(lag.MeasureError, match="clock 30"):
        lag.best_lag(bits, transistor)


def test_garbled_or_missing_file_fails(tmp_path):
    bits = pseudo_random(80)
    model = write_bits(tmp_path / "model.txt", bits)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(f"{bit}\n" for bit in bits[:40]) + "x\n" + "".join(f"{bit}\n" for bit in bits[40:]))
    for transistor in (garbled, tmp_path / "absent.txt"):
        done = run(model, transistor)
        assert done.returncode != 0
        assert done.stdout == ""
    short = write_bits(tmp_path / "short.txt", bits[:60])
    done = run(model, short)
    assert done.returncode != 0
    assert "68 needed" in done.stderr
