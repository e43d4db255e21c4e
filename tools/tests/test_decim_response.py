import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import decim_response  # noqa: E402


def test_gain_in_band():
    assert decim_response.response_db(0.0) == pytest.approx(0.0)
    assert decim_response.response_db(1e3) == pytest.approx(-0.0268, abs=0.0005)
    assert decim_response.response_db(20e3) == pytest.approx(-11.76, abs=0.01)


def test_gain_at_the_band_edge_from_the_formula():
    # at fs / 128 the numerator is sin(pi / 2) = 1
    expected = 3 * 20 * math.log10(1 / (64 * math.sin(math.pi / 128)))
    assert decim_response.response_db(20e3) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("null", [40e3, 80e3, 120e3])
def test_nulls_at_multiples_of_the_output_rate(null):
    assert decim_response.response_db(null) == decim_response.FLOOR_DB
    assert decim_response.response_db(null - 2e3) > decim_response.FLOOR_DB + 10
    assert decim_response.response_db(null + 2e3) > decim_response.FLOOR_DB + 10


def test_order_and_decimation_scale_the_droop():
    edge = decim_response.response_db(20e3)
    assert decim_response.response_db(20e3, order=1) == pytest.approx(edge / 3)
    # by 32 the first null moves to 80 kHz and 20 kHz droops far less
    assert decim_response.response_db(20e3, decimation=32) == pytest.approx(-2.73, abs=0.01)
    assert decim_response.response_db(40e3, decimation=32) > -12


def test_gain_falls_through_the_band():
    gains = decim_response.response_db(np.linspace(0, 20e3, 101))
    assert np.all(np.diff(gains) < 0)


@pytest.mark.parametrize("frequency", [-1.0, 1.3e6, [1e3, -5.0]])
def test_frequency_outside_zero_to_half_the_clock_fails(frequency):
    with pytest.raises(ValueError):
        decim_response.response_db(frequency)
