import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import overload  # noqa: E402
from wrdata import MeasureError  # noqa: E402

STEP = 64


def settled(count, phase=0):
    # +25% of full scale: five ones in every eight clocks
    pattern = [1, 1, 0, 1, 1, 0, 1, 0]
    return [pattern[(index + phase) % 8] for index in range(count)]


def record(late, count=224):
    """Bits with the overload through bit STEP, late extra ones after it, then +25% of full scale."""
    bits = [0] + [1] * STEP + [1] * late + [0] * late + settled(count)
    return bits[:count]


@pytest.mark.parametrize("late", [0, 5, 12])
def test_recovery_counts_the_late_clocks(late):
    # late extra ones then as many zeros: the window from the first clock after them is back
    clocks, later = overload.recovery(record(late), STEP, 25.0)
    assert clocks <= 2 * late and later == 0
    if late:
        assert clocks > 0


def test_recovery_is_counted_from_the_clock_after_the_step():
    bits = [0] + [1] * (STEP + 10) + settled(160)
    assert overload.recovery(bits, STEP, 25.0)[0] == 10
    assert overload.recovery(bits, STEP - 4, 25.0)[0] == 14


def test_recovery_follows_the_level():
    bits = [0] + [1] * STEP + settled(160)
    assert overload.recovery(bits, STEP, 25.0)[0] == 0
    with pytest.raises(MeasureError, match="no window"):
        overload.recovery(bits, STEP, -25.0)


def test_one_bit_off_is_not_recovered_but_later_windows_may_be_one_bit_off():
    # one one more in a 32-clock window is 6.25 %FS
    bits = [0] + [1] * STEP + settled(160)
    assert bits[STEP + 3] == 0
    shifted = bits[:STEP + 3] + [1] + bits[STEP + 4:]
    assert overload.recovery(shifted, STEP, 25.0)[0] == 3
    twice = bits[:STEP + 40] + [1 - bit for bit in bits[STEP + 40:STEP + 42]] + bits[STEP + 42:]
    assert overload.recovery(twice, STEP, 25.0)[1] == 0


def test_windows_off_after_recovery_are_counted():
    bits = [0] + [1] * STEP + settled(100) + [1] * 60
    clocks, later = overload.recovery(bits, STEP, 25.0)
    assert clocks == 0 and later > 20


def test_no_recovery_in_the_record_fails():
    with pytest.raises(MeasureError, match="no window"):
        overload.recovery([0] + [1] * 224, STEP, 25.0)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="end"):
        overload.recovery(record(0)[:STEP + 20], STEP, 25.0)


def test_settled_density():
    assert overload.settled_pct([1] * 100 + settled(96)) == pytest.approx(25)
    assert overload.settled_pct(settled(96) + [0] * 96) == pytest.approx(-100)
    with pytest.raises(MeasureError):
        overload.settled_pct(settled(95))


def test_window_density():
    assert overload.window_pct([1] * 32, 0) == pytest.approx(100)
    assert overload.window_pct([0] * 32, 0) == pytest.approx(-100)
    assert overload.window_pct(settled(32), 0) == pytest.approx(25)


def model_file(path, rows):
    path.write_text("# clock, stage, x1, x2, bs\n" + "".join(
        f"{clock} 1 {x1:.9e} {x2:.9e} {bit}\n" for clock, (x1, x2, bit) in enumerate(rows)))
    return path


def test_read_model(tmp_path):
    bits, x1, x2 = overload.read_model(model_file(tmp_path / "m.txt", [(0.5, -0.25, 1), (-1.2, 0.1, 0)]))
    assert bits == [1, 0] and x1 == [0.5, -1.2] and x2 == [-0.25, 0.1]


@pytest.mark.parametrize("text", ["", "0 1 0.5 0.1\n", "0 1 0.5 0.1 2\n", "1 1 0.5 0.1 1\n", "0 1 nan 0.1 1\n"])
def test_read_model_garbled_fails(tmp_path, text):
    path = tmp_path / "m.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        overload.read_model(path)


def test_read_model_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        overload.read_model(tmp_path / "none.txt")


def states_file(path, times, x1p, x1n):
    path.write_text("".join(f"{t:.9e} {a:.9e} {b:.9e} 0.6 0.6\n" for t, a, b in zip(times, x1p, x1n)))
    return path


def test_states_read_before_each_edge(tmp_path):
    # x1p ramps 1 V per us from 0.6 V, x1n stays at 0.6 V
    times = [index * 1e-8 for index in range(201)]
    path = states_file(tmp_path / "s.txt", times, [0.6 + t * 1e6 for t in times], [0.6] * len(times))
    rows = overload.states(path, [1e-6, 1.5e-6])
    assert rows[0][0] == pytest.approx(0.995, abs=1e-6)
    assert rows[1][0] == pytest.approx(1.495, abs=1e-6)
    assert rows[1][2] == pytest.approx(0.6 + 1.495 / 2, abs=1e-6)
    assert rows[0][1] == pytest.approx(0.0)


def test_states_short_waveform_fails(tmp_path):
    times = [index * 1e-8 for index in range(50)]
    path = states_file(tmp_path / "s.txt", times, [0.6] * 50, [0.6] * 50)
    with pytest.raises(MeasureError, match="span"):
        overload.states(path, [1e-7, 1e-6])


def test_figures_pick_the_largest_excursion_of_either_sign():
    transistor = [0] + [1] * (STEP + 3) + settled(156)
    model_bits = ([1] * (STEP + 6) + settled(154))[:len(transistor) - 1]
    model = (model_bits, [0.1] * len(model_bits), [0.2] * len(model_bits))
    for low, high in ((-0.030, 0.020), (-0.020, 0.030)):
        states = [(0.3, 0.1, 0.6)] * 100 + [(0.9, -0.4, 0.6 + low), (-0.7, 0.2, 0.6 + high)] + [(0.2, 0.1, 0.6)] * 122
        result = overload.figures(transistor, model, states, STEP)
        assert result["recovery_clocks"] == 3 and result["model_recovery_clocks"] == 6
        assert result["model_density_after_pct"] == pytest.approx(25)
        assert result["x1_peak_v"] == pytest.approx(0.9) and result["x2_peak_v"] == pytest.approx(0.4)
        assert result["ocm1_settled_v"] == pytest.approx(0.6)
        assert result["ocm1_excursion_mv"] == pytest.approx(1e3 * (low if abs(low) > high else high))
        assert result["model_x1_peak_v"] == pytest.approx(0.1)
