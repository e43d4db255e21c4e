import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import spectrum  # noqa: E402

SCRIPT = pathlib.Path(spectrum.__file__)
LENGTH = spectrum.RECORD_LENGTH
EDGE = 8192
NOISE_BINS = EDGE - spectrum.FIRST_BIN + 1 - (2 * spectrum.TONE_SPREAD + 1)
CLOCK = np.arange(LENGTH)


def cosine(amplitude, bin_number, phase=0.0):
    return amplitude * np.cos(2 * np.pi * bin_number * CLOCK / LENGTH + phase)


def flat_noise(amplitude):
    """A cosine of the given amplitude at every bin from 1 to N/2 - 1.

    The phases rise as pi * g * k^2 (g the golden ratio), so the cross terms
    that the window leaves between neighbouring bins cancel across the band
    instead of adding up as random phases would. The in-band noise is then
    NOISE_BINS * amplitude^2 / 2 to within 0.01 dB.
    """
    bins = np.arange(1, LENGTH // 2)
    values = np.zeros(LENGTH // 2 + 1, dtype=complex)
    values[1:LENGTH // 2] = amplitude * LENGTH / 2 * np.exp(1j * np.pi * 0.6180339887 * bins ** 2)
    return np.fft.irfft(values, LENGTH)


def known_snr_db(tone, noise):
    return 10 * math.log10((tone ** 2 / 2) / (NOISE_BINS * noise ** 2 / 2))


def modulate(amplitude, tone_bin):
    """Bits of the ideal loop (a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25, g = 0.0017) for a sine input."""
    first, second, bits = 0.0, 0.0, []
    for value in np.sin(2 * np.pi * tone_bin * CLOCK / LENGTH) * amplitude:
        decision = 1.0 if second >= 0 else -1.0
        bits.append(1 if decision > 0 else 0)
        first, second = (first + 0.25 * value - 0.25 * decision - 0.0017 * second,
                         second + 0.5 * first - 0.25 * decision)
    return bits


def write_bits(path, bits, header=True):
    lines = (["# bs after the release of rsti"] if header else []) + [str(bit) for bit in bits]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def test_coherent_bins_in_use():
    assert LENGTH == 2 ** 20 and spectrum.FIRST_BIN == 80
    assert spectrum.TONE_BINS == (497, 1073, 2097, 3153, 4209)
    kilohertz = [bin_number * 2.56e6 / 2 ** 20 / 1e3 for bin_number in spectrum.TONE_BINS]
    assert kilohertz == pytest.approx([1.21, 2.62, 5.12, 7.70, 10.28], abs=0.006)
    assert spectrum.band_edge_bin(LENGTH, 2.56e6, 20e3) == EDGE


@pytest.mark.parametrize("tone_bin", spectrum.TONE_BINS)
def test_tone_in_flat_noise_gives_known_snr(tone_bin):
    samples = cosine(0.5, tone_bin, 0.3) + flat_noise(2e-4)
    assert spectrum.sndr_db(samples, tone_bin) == pytest.approx(known_snr_db(0.5, 2e-4), abs=0.2)


def test_doubled_noise_power_costs_3_db():
    tone = cosine(0.5, 2097, 1.1)
    base = spectrum.sndr_db(tone + flat_noise(2e-4), 2097)
    doubled = spectrum.sndr_db(tone + flat_noise(2e-4 * math.sqrt(2)), 2097)
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.05)


def test_band_and_tone_edges():
    floor = cosine(0.5, 1073) + flat_noise(2e-7)
    quiet = spectrum.sndr_db(floor, 1073)
    spur = 10 ** (-60 / 20) * 0.5

    # inside the band, and leaking past neither edge
    assert spectrum.sndr_db(floor + cosine(spur, EDGE - 3), 1073) == pytest.approx(60, abs=0.1)
    assert spectrum.sndr_db(floor + cosine(spur, 83), 1073) == pytest.approx(60, abs=0.1)
    assert spectrum.sndr_db(floor + cosine(spur, 1073 + 8), 1073) == pytest.approx(60, abs=0.1)

    # above the band edge, below bin 80 and within the tone's bins +-4
    for outside in (cosine(spur, EDGE + 8), cosine(spur, 76), cosine(spur, 1073 + 1), np.full(LENGTH, 0.1)):
        assert spectrum.sndr_db(floor + outside, 1073) == pytest.approx(quiet, abs=0.05)


@pytest.mark.parametrize("spur_bin", [1073 + 5, 1073 - 5, 80, EDGE])
def test_spur_beside_an_edge_is_split_by_the_window(spur_bin):
    # the window spreads a coherent spur over its bin +-3 in the shares W0^2, W1^2, W2^2
    # and W3^2, and only the spur's own bin and the three on the noise side are counted
    coefficients = np.array([0.35875, 0.48829 / 2, 0.14128 / 2, 0.01168 / 2]) ** 2
    counted = coefficients.sum() / (coefficients[0] + 2 * coefficients[1:].sum())
    samples = cosine(0.5, 1073) + flat_noise(1e-7) + cosine(0.5e-3, spur_bin)
    assert spectrum.sndr_db(samples, 1073) == pytest.approx(60 - 10 * math.log10(counted), abs=0.02)


def test_window_holds_an_off_bin_tone():
    window = spectrum.blackman_harris(LENGTH)
    assert window[0] == pytest.approx(6e-5, abs=1e-9)
    assert window[LENGTH // 2] == pytest.approx(1.0)
    assert window.mean() == pytest.approx(0.35875)

    # half a bin off, a rectangular window would leave the tone at about 13 dB
    assert spectrum.sndr_db(cosine(0.5, 2097.5), 2097) > 80


def test_five_tones_in_both_orders_give_the_worst(tmp_path):
    amplitudes = (0.5, 0.3, 0.02, 0.4, 0.1)
    records = []
    for amplitude, tone_bin in zip(amplitudes, spectrum.TONE_BINS):
        bits = modulate(amplitude, tone_bin)
        path = write_bits(tmp_path / f"tone_{tone_bin}.txt", bits)
        expected = spectrum.sndr_db(2 * np.array(bits) - 1.0, tone_bin)
        records.append((f"{path}:{tone_bin}", expected, tone_bin * 2.56e6 / LENGTH))
    figures = [value for _, value, _ in records]
    assert len({round(value, 1) for value in figures}) == 5
    assert min(figures) == records[2][1]

    for order in (records, records[::-1]):
        done, printed = run("--fclk", "2.56e6", "--band", "20e3", *[argument for argument, _, _ in order])
        assert done.returncode == 0, done.stderr
        for index, (_, expected, hertz) in enumerate(order, 1):
            assert printed[f"sndr_db_tone{index}"] == pytest.approx(expected, abs=1e-4)
            assert printed[f"tone{index}_hz"] == pytest.approx(hertz, rel=1e-5)
        assert printed["sndr_db"] == pytest.approx(records[2][1], abs=1e-4)
        assert list(printed)[-1] == "sndr_db"


def test_modulator_record_is_plausible(tmp_path):
    path = write_bits(tmp_path / "tone.txt", modulate(0.5, 2097), header=False)
    done, printed = run(f"{path}:2097")
    assert done.returncode == 0, done.stderr
    assert 60 < printed["sndr_db"] < 90


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.__setitem__(100, "2"), "not a bit"),
    (lambda lines: lines.__setitem__(100, "1 0"), "not a bit"),
    (lambda lines: lines.__setitem__(100, "0.5"), "not a bit"),
    (lambda lines: lines.pop(), "not a power of two"),
    (lambda lines: lines.extend(["1"] * 10), "not a power of two"),
])
def test_garbled_or_wrong_length_record_fails(tmp_path, change, message):
    lines = [str(bit) for bit in modulate(0.5, 497)]
    change(lines)
    path = tmp_path / "tone.txt"
    path.write_text("\n".join(lines) + "\n")
    done, _ = run(f"{path}:497")
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_unequal_record_lengths_fail(tmp_path):
    long = write_bits(tmp_path / "long.txt", modulate(0.5, 497))
    short = write_bits(tmp_path / "short.txt", modulate(0.5, 497)[:LENGTH // 2])
    done, _ = run(f"{long}:497", f"{short}:497")
    assert done.returncode != 0
    assert "unlike the records before it" in done.stderr
    assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    present = write_bits(tmp_path / "tone.txt", modulate(0.5, 497))
    done, _ = run(f"{present}:497", f"{tmp_path / 'absent.txt'}:1073")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("argument", ["{path}", "{path}:", "{path}:3.5", "{path}:8200", "{path}:79"])
def test_missing_or_bad_tone_bin_fails(tmp_path, argument):
    path = write_bits(tmp_path / "tone.txt", modulate(0.5, 497))
    done, _ = run(argument.format(path=path))
    assert done.returncode != 0
    assert done.stdout == ""


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing recorded\n")
    with pytest.raises(spectrum.MeasureError):
        spectrum.figures([(path, 497)])
