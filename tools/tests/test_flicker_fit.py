import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import flicker_fit  # noqa: E402

SCRIPT = pathlib.Path(flicker_fit.__file__)
CLOCK = 2.56e6
WHITE = (17e-9) ** 2
FLICKER = 4e-11
IN_BAND = math.log(1000)


def spectrum(tmp_path, flicker=FLICKER, white=WHITE, name="noise.txt"):
    """Density W + K/f from 10 Hz to 10 MHz at 20 points per decade, as wrdata writes it."""
    rows = ["frequency inoise_spectrum\n"]
    for k in range(6 * 20 + 1):
        f = 10 * 10 ** (k / 20)
        rows.append(f" {f:.8e}  {math.sqrt(white + flicker / f):.8e}\n")
    path = tmp_path / name
    path.write_text("".join(rows))
    return path


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def test_known_flicker_is_fitted(tmp_path):
    result = flicker_fit.figures(spectrum(tmp_path))
    assert result["white_v2hz"] == pytest.approx(WHITE, rel=0.01)
    assert result["flicker_fit_err_db"] < 1.0
    assert result["flicker_inband_v2"] == pytest.approx(FLICKER * IN_BAND, rel=0.05)
    assert 3 <= result["flicker_sections"] <= 12


def test_doubled_flicker_is_seen(tmp_path):
    base = flicker_fit.figures(spectrum(tmp_path, name="a.txt"))
    double = flicker_fit.figures(spectrum(tmp_path, flicker=2 * FLICKER, name="b.txt"))
    assert double["flicker_inband_v2"] / base["flicker_inband_v2"] == pytest.approx(2.0, rel=0.02)
    assert double["flicker_inband_v2"] != pytest.approx(FLICKER * IN_BAND, rel=0.05)
    assert double["white_v2hz"] == pytest.approx(base["white_v2hz"], rel=0.01)


def test_white_alone_leaves_no_flicker(tmp_path):
    frequency, density = flicker_fit.read_spectrum(spectrum(tmp_path, flicker=0.0))
    white, poles, gains = flicker_fit.fit(frequency, density, CLOCK)
    assert white == pytest.approx(WHITE, rel=1e-6)
    assert flicker_fit.section_power(poles, gains) < 1e-4 * WHITE * 20e3

    # the deviation in dB has no meaning without flicker, so the command fails
    done, _ = run(spectrum(tmp_path, flicker=0.0, name="white.txt"))
    assert done.returncode != 0
    assert "no flicker noise" in done.stderr
    assert done.stdout == ""


def test_fitted_sections_reproduce_the_power_in_time(tmp_path):
    white, poles, gains = flicker_fit.fit(*flicker_fit.read_spectrum(spectrum(tmp_path)), CLOCK)
    samples = flicker_fit.flicker_samples(poles, gains, 2 ** 18, seed=1)

    window = np.hanning(len(samples) + 1)[:-1]
    density = np.abs(np.fft.rfft(samples * window)) ** 2 * 2 / (CLOCK * (window ** 2).sum())
    step = CLOCK / len(samples)
    first, last = round(20 / step), round(20e3 / step)
    measured = density[first:last + 1].sum() * step
    fitted = flicker_fit.section_power(poles, gains, ((first - 0.5) * step, (last + 0.5) * step))
    assert measured == pytest.approx(fitted, rel=0.2)

    # a 2^18-clock record holds only a few cycles near 20 Hz, so its band power scatters
    # by about 14% rms from seed to seed, and the mean ratio per bin by about 3%
    model = flicker_fit.section_density(poles, gains, np.arange(first, last + 1) * step, CLOCK)
    assert (density[first:last + 1] / model).mean() == pytest.approx(1.0, abs=0.1)


def test_slow_section_starts_at_its_stationary_spread():
    pole, gain = math.exp(-2 * math.pi * 1.0 / CLOCK), 1e-6
    first = [flicker_fit.flicker_samples([pole], [gain], 4, seed)[0] for seed in range(400)]
    assert np.mean(np.square(first)) == pytest.approx(gain ** 2 / (1 - pole ** 2), rel=0.2)


def test_closed_form_band_power():
    pole, gain = math.exp(-2 * math.pi * 300 / CLOCK), 2e-6
    assert flicker_fit.section_power([pole], [gain], (0.0, CLOCK / 2)) == pytest.approx(gain ** 2 / (1 - pole ** 2), rel=1e-9)
    grid = np.geomspace(20, 20e3, 200001)
    values = flicker_fit.section_density([pole], [gain], grid, CLOCK)
    numeric = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    assert flicker_fit.section_power([pole], [gain]) == pytest.approx(numeric, rel=1e-6)


def test_nnls_is_not_clipped_least_squares():
    matrix = np.array([[1.0, 1.0], [1.0, 2.0], [1.0, 3.0]])
    target = np.array([3.0, 2.0, 1.0])
    assert np.linalg.lstsq(matrix, target, rcond=None)[0] == pytest.approx([4.0, -1.0])
    assert flicker_fit.nnls(matrix, target) == pytest.approx([2.0, 0.0], abs=1e-12)
    assert flicker_fit.nnls(matrix, -target) == pytest.approx([0.0, 0.0], abs=1e-12)
    assert flicker_fit.nnls(matrix, target[::-1]) == pytest.approx([0.0, 1.0], abs=1e-12)


@pytest.mark.parametrize("fitted, measured", [
    ([1.0, 10 ** 0.2, 10 ** -0.3], [1.0, 1.0, 1.0]),
    ([10 ** -0.3, 10 ** 0.2, 1.0], [1.0, 1.0, 1.0]),
    ([2.0, 2.0, 2.0], [2.0, 2 * 10 ** -0.2, 2 * 10 ** 0.3]),
])
def test_worst_deviation_either_sign_and_order(fitted, measured):
    assert flicker_fit.worst_deviation_db(fitted, measured) == pytest.approx(3.0, rel=1e-9)


def test_command_line_prints_figures(tmp_path):
    done, printed = run(spectrum(tmp_path), "--fclk", "2.56e6")
    assert done.returncode == 0, done.stderr
    names = list(printed)
    count = int(printed["flicker_sections"])
    assert names[:2] == ["white_v2hz", "flicker_sections"]
    assert names[2:2 + 2 * count] == [f"flicker_{kind}_{k}" for k in range(1, count + 1) for kind in ("pole", "gain")]
    assert names[2 + 2 * count:] == ["flicker_fit_err_db", "flicker_inband_v2"]
    poles = [printed[f"flicker_pole_{k}"] for k in range(1, count + 1)]
    gains = [printed[f"flicker_gain_{k}"] for k in range(1, count + 1)]
    assert all(0 < pole < 1 for pole in poles) and poles == sorted(poles, reverse=True)
    assert flicker_fit.section_power(poles, gains) == pytest.approx(printed["flicker_inband_v2"], rel=1e-4)


def test_missing_spectrum_fails(tmp_path):
    done, _ = run(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("text", [
    "1.0e+01 2.0e-07\n2.0e+01 garbage\n",
    "1.0e+01 2.0e-07 3.0\n",
    "".join(f"{f:e} 1e-8\n" for f in (1e3, 1e4, 1e5)),
    "",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    done, _ = run(path)
    assert done.returncode != 0
    assert done.stdout == ""
    with pytest.raises(flicker_fit.MeasureError):
        flicker_fit.figures(path)
