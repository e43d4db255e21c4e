import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import density  # noqa: E402

PERIOD = 390.625e-9
EDGE = 1e-9
SUPPLY = 1.2


def waveform(bits, release_clock=3, extra=4):
    """CLK, RSTI and BS as a comparator would give them: bit n changes BS 40 ns after rising edge n."""
    rows = []
    total = release_clock + len(bits) + extra
    step = 5e-9
    time = 0.0
    while time < total * PERIOD:
        phase = time % PERIOD
        clock = SUPPLY if EDGE <= phase < PERIOD / 2 else 0.0
        if phase < EDGE:
            clock = SUPPLY * phase / EDGE
        elif PERIOD / 2 <= phase < PERIOD / 2 + EDGE:
            clock = SUPPLY * (1 - (phase - PERIOD / 2) / EDGE)
        release = release_clock * PERIOD + 10e-9
        rsti = SUPPLY if time < release else 0.0
        index = int((time - 40e-9) // PERIOD) - release_clock
        bs = SUPPLY if 0 <= index < len(bits) and bits[index] else 0.0
        rows.append([time, clock, rsti, bs])
        time += step
    return rows


def write(tmp_path, rows, name="bs.txt"):
    path = tmp_path / name
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def run(tmp_path, rows, ideal, capsys, **extra):
    path = write(tmp_path, rows)
    code = density.main([str(path), "--ideal", str(ideal)] + [f"--{key}={value}" for key, value in extra.items()])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    run.err = captured.err
    return code, figures


def test_exact_density_gives_zero_error(tmp_path, capsys):
    bits = [1] * 32 + [1] * 160 + [0] * 96 + [0]
    code, figures = run(tmp_path, waveform(bits), 0.25, capsys)
    assert code == 0
    assert figures["ones"] == 160
    assert figures["density"] == pytest.approx(0.625)
    assert figures["density_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_error_scale_and_sign(tmp_path, capsys):
    bits = [0] * 32 + [1] * 163 + [0] * 93 + [0]
    code, figures = run(tmp_path, waveform(bits), 0.25, capsys)
    assert code == 0
    assert figures["density_err_pct"] == pytest.approx(100 * (2 * 163 / 256 - 1 - 0.25), rel=1e-6)
    assert figures["density_err_pct"] == pytest.approx(2.34375, rel=1e-6)


def test_negative_input(tmp_path, capsys):
    bits = [1] * 32 + [1, 0, 0, 0] * 64 + [1]
    code, figures = run(tmp_path, waveform(bits), -0.5, capsys)
    assert code == 0
    assert figures["ones"] == 64
    assert figures["density_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_first_counted_clock_follows_release(tmp_path, capsys):
    # the decision before the window and the one after it differ from the window, so a
    # slip of one clock either way changes the count
    bits = [0] * 32 + [1] * 256 + [0]
    code, figures = run(tmp_path, waveform(bits), 1.0, capsys)
    assert code == 0
    assert figures["ones"] == 256
    bits = [1] * 32 + [0] * 256 + [1]
    code, figures = run(tmp_path, waveform(bits), -1.0, capsys)
    assert figures["ones"] == 0
    assert figures["first_counted_us"] == pytest.approx((3 + 1 + 32) * PERIOD * 1e6, abs=2e-3)


def test_settle_and_count_options(tmp_path, capsys):
    bits = [1] * 8 + [1, 0] * 8 + [1]
    code, figures = run(tmp_path, waveform(bits), 0.0, capsys, settle=8, count=16)
    assert code == 0
    assert figures["ones"] == 8


def test_missing_file_fails(tmp_path, capsys):
    assert density.main([str(tmp_path / "absent.txt"), "--ideal", "0.25"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    rows = waveform([1] * 300)
    path = write(tmp_path, rows)
    text = path.read_text().splitlines()
    text[50] = "1.0e-7 0.0 nan? 1.2"
    path.write_text("\n".join(text) + "\n")
    assert density.main([str(path), "--ideal", "0.25"]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_wrong_columns_fail(tmp_path, capsys):
    path = tmp_path / "short.txt"
    path.write_text("0 0 0\n1e-9 1.2 0\n")
    assert density.main([str(path), "--ideal", "0.25"]) == 1
    assert "columns" in capsys.readouterr().err


def test_too_few_clocks_fails(tmp_path, capsys):
    code, _ = run(tmp_path, waveform([1] * 100), 0.25, capsys)
    assert code == 1
    assert "clocks after the release" in run.err


def test_never_released_fails(tmp_path, capsys):
    rows = [[row[0], row[1], SUPPLY, row[3]] for row in waveform([1] * 300)]
    code, _ = run(tmp_path, rows, 0.25, capsys)
    assert code == 1


def test_undecided_bit_fails(tmp_path, capsys):
    rows = waveform([1] * 300)
    rows = [[t, c, r, 0.6 if t > 60 * PERIOD else b] for t, c, r, b in rows]
    code, _ = run(tmp_path, rows, 0.25, capsys)
    assert code == 1
    assert "neither 0 nor 1" in run.err


def test_repeated_time_points_are_accepted(tmp_path, capsys):
    rows = waveform([1] * 32 + [1] * 160 + [0] * 96 + [0])
    rows.insert(100, list(rows[100]))
    code, figures = run(tmp_path, rows, 0.25, capsys)
    assert code == 0
    assert figures["ones"] == 160


def test_time_running_backwards_fails(tmp_path, capsys):
    rows = waveform([1] * 300)
    rows[100][0] = rows[98][0]
    code, _ = run(tmp_path, rows, 0.25, capsys)
    assert code == 1
    assert "backwards" in run.err
