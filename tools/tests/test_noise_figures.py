import math
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import noise_figures  # noqa: E402

SCRIPT = pathlib.Path(noise_figures.__file__)
WHITE = (15e-9) ** 2
CORNER = 1e5


def spectrum(tmp_path, white=WHITE, corner=CORNER, name="noise.txt", points_per_decade=20):
    """Density W + K/f with K = W * corner, from 10 Hz to 10 MHz, as wrdata writes it."""
    rows = []
    for k in range(6 * points_per_decade + 1):
        f = 10 * 10 ** (k / points_per_decade)
        rows.append(f"{f:.8e} {math.sqrt(white + white * corner / f):.8e}\n")
    path = tmp_path / name
    path.write_text("".join(rows))
    return path


def run_log(tmp_path, ugf=20e6, cin=1.0, ci1=4.0, cs1=1.0):
    path = tmp_path / "run.log"
    path.write_text(f"ugf_hz              =  {ugf:e}\ncin_pf = {cin}\nci1_pf = {ci1}\ncs1_pf = {cs1}\n")
    return path


def test_known_white_and_flicker(tmp_path):
    result = noise_figures.figures(spectrum(tmp_path), run_log(tmp_path))
    assert result["white_nv"] == pytest.approx(15.0, rel=0.01)
    # the in-band integral of W * corner / f over 20 Hz to 20 kHz is W * corner * ln(1000)
    assert result["flicker_v2"] == pytest.approx(WHITE * CORNER * math.log(1000), rel=0.02)


def test_sampled_noise_formula(tmp_path):
    result = noise_figures.figures(spectrum(tmp_path), run_log(tmp_path, ugf=20e6, cin=1.0))
    beta = 4.0 / (4.0 + 1.0 + 1.0)
    assert result["beta"] == pytest.approx(beta, rel=1e-9)
    assert result["sampled_v2"] == pytest.approx(WHITE * math.pi / 2 * beta * 20e6 / 64, rel=0.01)


def test_factor_of_two_in_power_is_seen(tmp_path):
    base = noise_figures.figures(spectrum(tmp_path, name="a.txt"), run_log(tmp_path))
    double = noise_figures.figures(spectrum(tmp_path, white=2 * WHITE, name="b.txt"), run_log(tmp_path))
    assert double["sampled_v2"] / base["sampled_v2"] == pytest.approx(2.0, rel=0.02)
    assert double["flicker_v2"] / base["flicker_v2"] == pytest.approx(2.0, rel=0.02)
    assert double["white_nv"] / base["white_nv"] == pytest.approx(math.sqrt(2), rel=0.01)


def test_flicker_and_white_are_not_swapped(tmp_path):
    quiet_flicker = noise_figures.figures(spectrum(tmp_path, corner=1e3, name="a.txt"), run_log(tmp_path))
    loud_flicker = noise_figures.figures(spectrum(tmp_path, corner=1e5, name="b.txt"), run_log(tmp_path))
    assert loud_flicker["flicker_v2"] > 50 * quiet_flicker["flicker_v2"]
    assert loud_flicker["white_nv"] == pytest.approx(quiet_flicker["white_nv"], rel=0.02)


def test_feedback_factor_follows_input_capacitance(tmp_path):
    small = noise_figures.figures(spectrum(tmp_path), run_log(tmp_path, cin=0.5))
    large = noise_figures.figures(spectrum(tmp_path), run_log(tmp_path, cin=2.0))
    assert small["beta"] > large["beta"]
    assert small["sampled_v2"] / large["sampled_v2"] == pytest.approx((4 + 1 + 2) / (4 + 1 + 0.5), rel=1e-6)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise_figures.MeasureError):
        noise_figures.figures(tmp_path / "absent.txt", run_log(tmp_path))


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1.0e+01 2.0e-07\n2.0e+01 garbage\n")
    with pytest.raises(noise_figures.MeasureError):
        noise_figures.figures(path, run_log(tmp_path))


def test_short_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{f:e} 1e-8\n" for f in (1e3, 1e4, 1e5)))
    with pytest.raises(noise_figures.MeasureError):
        noise_figures.figures(path, run_log(tmp_path))


def test_missing_log_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ugf_hz = 2e7\ncin_pf = 1\nci1_pf = 4\n")
    with pytest.raises(noise_figures.MeasureError):
        noise_figures.figures(spectrum(tmp_path), log)


def test_command_line_prints_nothing_on_failure(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt"), str(run_log(tmp_path))],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_line_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(spectrum(tmp_path)), str(run_log(tmp_path))],
                          capture_output=True, text=True)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["white_nv", "flicker_v2", "beta", "sampled_v2"]
