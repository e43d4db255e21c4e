import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import decim_spectrum  # noqa: E402
import spectrum  # noqa: E402

SCRIPT = pathlib.Path(decim_spectrum.__file__)
WORDS = 2048
CLOCKS = 64 * WORDS
TONE_BIN = 61
FIRST = 10
EDGE = WORDS // 2


def cosine(amplitude, bin_number, length=WORDS, phase=0.0):
    return amplitude * np.cos(2 * np.pi * bin_number * np.arange(length) / length + phase)


def flat_noise(amplitude, length=WORDS):
    """A cosine at every bin from 1 to N/2 - 1, with phases that keep the windowed bins apart."""
    bins = np.arange(1, length // 2)
    values = np.zeros(length // 2 + 1, dtype=complex)
    values[1:length // 2] = amplitude * length / 2 * np.exp(1j * np.pi * 0.6180339887 * bins ** 2)
    return np.fft.irfft(values, length)


def known_snr_db(tone, noise, noise_bins):
    return 10 * math.log10((tone ** 2 / 2) / (noise_bins * noise ** 2 / 2))


def modulate(amplitude, tone_bin, length=CLOCKS):
    """Bits of the ideal loop (a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25, g = 0.0017) for a sine input."""
    first, second, bits = 0.0, 0.0, []
    for value in np.sin(2 * np.pi * tone_bin * np.arange(length) / length) * amplitude:
        decision = 1.0 if second >= 0 else -1.0
        bits.append(1 if decision > 0 else 0)
        first, second = (first + 0.25 * value - 0.25 * decision - 0.0017 * second,
                         second + 0.5 * first - 0.25 * decision)
    return np.array(bits)


def decimate(bits, order):
    """Words of a cic filter of the given order, the bits repeated so that the record is periodic."""
    values = 2 * np.tile(bits, 2) - 1
    response = np.ones(1)
    for _ in range(order):
        response = np.convolve(response, np.ones(64))
    words = np.convolve(values, response)[len(bits) + 63:2 * len(bits):64]
    return np.rint(words * 2 ** 18 / response.sum()).astype(int)


@pytest.fixture(scope="module")
def tone_bits():
    return modulate(0.5, TONE_BIN)


def write(path, values, header="# record"):
    path.write_text("\n".join([header] + [str(int(value)) for value in values]) + "\n")
    return path


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def test_band_follows_the_project_records():
    assert decim_spectrum.first_bin(2 ** 20) == 80
    assert decim_spectrum.first_bin(CLOCKS) == FIRST
    assert spectrum.band_edge_bin(CLOCKS, 2.56e6, 20e3) == EDGE


def test_tone_in_flat_noise_gives_known_snr():
    noise_bins = EDGE - FIRST - (2 * spectrum.TONE_SPREAD + 1)
    samples = cosine(0.5, TONE_BIN, phase=0.3) + flat_noise(2e-4)
    value = decim_spectrum.band_sndr_db(samples, TONE_BIN, FIRST, EDGE - 1)
    assert value == pytest.approx(known_snr_db(0.5, 2e-4, noise_bins), abs=0.2)


def test_doubled_noise_power_costs_3_db():
    tone = cosine(0.5, TONE_BIN, phase=1.1)
    base = decim_spectrum.band_sndr_db(tone + flat_noise(2e-4), TONE_BIN, FIRST, EDGE)
    doubled = decim_spectrum.band_sndr_db(tone + flat_noise(2e-4 * math.sqrt(2)), TONE_BIN, FIRST, EDGE)
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.05)


def test_nyquist_bin_is_in_band_and_low_bins_are_not():
    floor = cosine(0.5, TONE_BIN) + flat_noise(1e-7)
    quiet = decim_spectrum.band_sndr_db(floor, TONE_BIN, FIRST, EDGE)
    spur = 0.5 * 10 ** (-60 / 20)

    for inside in (EDGE - 5, 500, FIRST + 5, TONE_BIN + 8):
        assert decim_spectrum.band_sndr_db(floor + cosine(spur, inside), TONE_BIN, FIRST, EDGE) == pytest.approx(60, abs=0.1)

    # a spur on the nyquist bin has twice the power of a cosine of its amplitude, and
    # the window's leakage past that bin folds back into the band: three times in all
    coefficients = np.array([0.35875, 0.48829 / 2, 0.14128 / 2, 0.01168 / 2]) ** 2
    folded = 4 * coefficients.sum() / (coefficients[0] + 2 * coefficients[1:].sum())
    nyquist = spur * np.cos(np.pi * np.arange(WORDS))
    value = decim_spectrum.band_sndr_db(floor + nyquist, TONE_BIN, FIRST, EDGE)
    assert value == pytest.approx(60 - 10 * math.log10(folded), abs=0.05)
    for outside in (cosine(spur, FIRST - 5), cosine(spur, TONE_BIN + 1), np.full(WORDS, 0.1)):
        assert decim_spectrum.band_sndr_db(floor + outside, TONE_BIN, FIRST, EDGE) == pytest.approx(quiet, abs=0.05)


def test_lossless_words_beat_the_bits_and_a_short_filter_does_not(tone_bits, tmp_path):
    bits_path = write(tmp_path / "bits.txt", tone_bits)
    sinc3_path = write(tmp_path / "sinc3.txt", decimate(tone_bits, 3))
    sinc2_path = write(tmp_path / "sinc2.txt", decimate(tone_bits, 2))
    expected_bits = decim_spectrum.band_sndr_db(2 * tone_bits - 1.0, TONE_BIN, FIRST, EDGE)

    done, lossless = run(sinc3_path, bits_path, "--bin", TONE_BIN)
    assert done.returncode == 0, done.stderr
    assert lossless["sndr_bits_db"] == pytest.approx(expected_bits, abs=1e-4)
    assert 1 < lossless["sndr_margin_db"] < 3
    assert lossless["sndr_margin_db"] == pytest.approx(lossless["sndr_words_db"] - lossless["sndr_bits_db"], abs=1e-4)
    assert list(lossless) == ["sndr_bits_db", "sndr_words_db", "sndr_margin_db"]

    # one order short, the shaped noise above the band folds into it
    done, short = run(sinc2_path, bits_path, "--bin", TONE_BIN)
    assert done.returncode == 0, done.stderr
    assert short["sndr_bits_db"] == pytest.approx(expected_bits, abs=1e-4)
    assert short["sndr_margin_db"] < -10


def test_words_and_bits_given_the_other_way_round_fail(tone_bits, tmp_path):
    bits_path = write(tmp_path / "bits.txt", tone_bits)
    words_path = write(tmp_path / "words.txt", decimate(tone_bits, 3))
    done, _ = run(bits_path, words_path, "--bin", TONE_BIN)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.__setitem__(100, "12a"), "not a word"),
    (lambda lines: lines.__setitem__(100, "1.5"), "not a word"),
    (lambda lines: lines.pop(), "not 64 for each"),
    (lambda lines: lines.extend(["0"] * WORDS), "not 64 for each"),
    (lambda lines: lines.__setitem__(slice(1, None), []), "holds no words"),
])
def test_garbled_or_short_words_fail(tone_bits, tmp_path, change, message):
    bits_path = write(tmp_path / "bits.txt", tone_bits)
    lines = ["# words"] + [str(word) for word in decimate(tone_bits, 3)]
    change(lines)
    words_path = tmp_path / "words.txt"
    words_path.write_text("\n".join(lines) + "\n")
    done, _ = run(words_path, bits_path, "--bin", TONE_BIN)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_garbled_bits_fail(tone_bits, tmp_path):
    garbled = tone_bits.copy()
    garbled[7] = 2
    bits_path = write(tmp_path / "bits.txt", garbled)
    words_path = write(tmp_path / "words.txt", decimate(tone_bits, 3))
    done, _ = run(words_path, bits_path, "--bin", TONE_BIN)
    assert done.returncode != 0
    assert "not a bit" in done.stderr


def test_missing_file_fails(tone_bits, tmp_path):
    words_path = write(tmp_path / "words.txt", decimate(tone_bits, 3))
    done, _ = run(words_path, tmp_path / "absent.txt", "--bin", TONE_BIN)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("arguments", [[], ["--bin", "63"], ["--bin", "12"], ["--bin", "1022"], ["--bin", "x"]])
def test_missing_wrong_or_outside_tone_bin_fails(tone_bits, tmp_path, arguments):
    bits_path = write(tmp_path / "bits.txt", tone_bits)
    words_path = write(tmp_path / "words.txt", decimate(tone_bits, 3))
    done, _ = run(words_path, bits_path, *arguments)
    assert done.returncode != 0
    assert done.stdout == ""


def test_record_that_is_not_a_power_of_two_fails():
    with pytest.raises(decim_spectrum.MeasureError, match="power of two"):
        decim_spectrum.band_sndr_db(np.ones(1000), 61, FIRST, 500)
