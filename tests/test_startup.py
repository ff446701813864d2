# =============================================================================
# test_startup.py  settling time of the start-up transients
# =============================================================================
import math

import numpy as np
import pytest

from kazclk import modelbench
from kazclk.cosim import BenchError

SPAN = 20e-6
TAU = 2e-6
BAND = 0.6e-3


def exponential(step=0.1, tau=TAU, points=20001):
    time = np.linspace(0.0, SPAN, points)
    return time, 1.25 - step * np.exp(-time / tau)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_exponential_settles_at_its_computed_time():
    time, values = exponential()
    expected = TAU * math.log(0.1 / BAND)
    assert modelbench.settle_time(time, values, 0.0, SPAN, BAND) == pytest.approx(expected, rel=0.01)


def test_twice_the_time_constant_reads_twice_as_long():
    time, fast = exponential(tau=TAU / 2)
    _, slow = exponential(tau=TAU)
    ratio = modelbench.settle_time(time, slow, 0.0, SPAN, BAND) / modelbench.settle_time(time, fast, 0.0, SPAN, BAND)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_time_counts_from_the_window_start():
    time, values = exponential()
    shifted = time + 3e-6
    expected = TAU * math.log(0.1 / BAND)
    found = modelbench.settle_time(shifted, values, 3e-6, 3e-6 + SPAN, BAND)
    assert found == pytest.approx(expected, rel=0.01)


def test_level_inside_the_band_from_the_start_reads_zero():
    time = np.linspace(0.0, SPAN, 2001)
    values = np.full_like(time, 1.25) + 0.1 * BAND * np.sin(time / TAU)
    assert modelbench.settle_time(time, values, 0.0, SPAN, BAND) == 0.0


# -----------------------------------------------------------------------------
# Never settles
# -----------------------------------------------------------------------------

def test_ramp_reads_the_whole_window():
    time = np.linspace(0.0, SPAN, 2001)
    values = 1.0 + 1e4 * time
    assert modelbench.settle_time(time, values, 0.0, SPAN, BAND) == pytest.approx(SPAN)


def test_oscillation_reads_the_whole_window():
    time = np.linspace(0.0, SPAN, 20001)
    values = 1.25 + 10 * BAND * np.sin(2 * math.pi * time / 0.3e-6)
    assert modelbench.settle_time(time, values, 0.0, SPAN, BAND) >= SPAN * 0.99


# -----------------------------------------------------------------------------
# Inputs that cannot decide
# -----------------------------------------------------------------------------

def test_empty_input_raises():
    with pytest.raises(BenchError):
        modelbench.settle_time(np.array([]), np.array([]), 0.0, SPAN, BAND)


def test_window_without_samples_raises():
    time, values = exponential()
    with pytest.raises(BenchError):
        modelbench.settle_time(time, values, 30e-6, 40e-6, BAND)


def test_unequal_lengths_raise():
    time, values = exponential()
    with pytest.raises(BenchError):
        modelbench.settle_time(time, values[:-1], 0.0, SPAN, BAND)


def test_values_that_are_not_numbers_raise():
    time, values = exponential()
    values[5000] = np.nan
    with pytest.raises(BenchError):
        modelbench.settle_time(time, values, 0.0, SPAN, BAND)


def test_times_that_run_backwards_raise():
    time, values = exponential()
    time = time[::-1].copy()
    with pytest.raises(BenchError):
        modelbench.settle_time(time, values, 0.0, SPAN, BAND)


@pytest.mark.parametrize("band", [0.0, -1e-3, math.nan])
def test_band_that_is_not_positive_raises(band):
    time, values = exponential()
    with pytest.raises(BenchError):
        modelbench.settle_time(time, values, 0.0, SPAN, band)
