# =============================================================================
# test_spur.py  known-answer checks of the spur and TIE measurements
# =============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kazclk import spur
from kazclk.cosim import BenchError
from kazclk.model import Parameters

RING = 862.5e6
REFERENCE = 50e6
SAMPLES = 17664                         # 1024 reference cycles of ring edges
CASE = Path(__file__).parent / "cases" / "model_params.json"


def tones(*pairs, samples=SAMPLES):
    """Phase record in radians, sampled at the ring rate, from (deviation, offset in Hz) pairs."""
    index = np.arange(samples)
    phase = np.zeros(samples)
    for number, (beta, offset) in enumerate(pairs):
        phase += beta * np.sin(2 * math.pi * offset * index / RING + 0.7 * number + 0.3)
    return phase


def edges_of(phase):
    """Ring edges that carry the phase record, a late edge being a negative phase."""
    index = np.arange(phase.size)
    return 1e-6 + index / RING - phase / (2 * math.pi * RING)


# -----------------------------------------------------------------------------
# Spur level
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("beta, offset", [(0.02, 3.3e6), (0.04, 3.3e6), (0.002, 17.77e6), (0.01, 312.4e6)])
def test_known_spur(beta, offset):
    found, dbc = spur.worst_spur(tones((beta, offset)), RING, REFERENCE)
    assert dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.5)
    assert found == pytest.approx(offset, abs=RING / SAMPLES)


def test_known_spur_from_edges():
    phase = tones((0.02, 6.1e6))
    found, dbc = spur.spur_of_edges(edges_of(phase), REFERENCE)
    assert dbc == pytest.approx(-40.0, abs=0.5)
    assert found == pytest.approx(6.1e6, rel=1e-3)


def test_twice_the_deviation_is_6_db_more():
    _, small = spur.worst_spur(tones((0.01, 9.4e6)), RING, REFERENCE)
    _, large = spur.worst_spur(tones((0.02, 9.4e6)), RING, REFERENCE)
    assert large - small == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("first, second, expected", [(0.02, 0.01, 3.3e6), (0.01, 0.02, 11.7e6)])
def test_larger_of_two_spurs(first, second, expected):
    found, dbc = spur.worst_spur(tones((first, 3.3e6), (second, 11.7e6)), RING, REFERENCE)
    assert found == pytest.approx(expected, abs=RING / SAMPLES)
    assert dbc == pytest.approx(-40.0, abs=0.5)


def test_reference_harmonics_are_excluded():
    phase = tones((0.3, REFERENCE), (0.1, 2 * REFERENCE), (0.005, 7.1e6))
    found, dbc = spur.worst_spur(phase, RING, REFERENCE)
    assert found == pytest.approx(7.1e6, abs=RING / SAMPLES)
    assert dbc == pytest.approx(20 * math.log10(0.0025), abs=0.5)


def test_tone_inside_the_carrier_guard_is_excluded():
    resolution = spur.GUARD_BINS * RING / SAMPLES
    phase = tones((0.1, resolution / 3), (0.004, 4.4e6))
    found, dbc = spur.worst_spur(phase, RING, REFERENCE)
    assert found == pytest.approx(4.4e6, abs=RING / SAMPLES)
    assert dbc == pytest.approx(20 * math.log10(0.002), abs=0.5)


def test_ramp_and_offset_are_removed():
    index = np.arange(SAMPLES)
    phase = tones((0.004, 4.4e6)) + 3.0 + 1e-3 * index
    _, dbc = spur.worst_spur(phase, RING, REFERENCE)
    assert dbc == pytest.approx(20 * math.log10(0.002), abs=0.5)


def test_clean_record_has_no_spur():
    found, dbc = spur.worst_spur(np.zeros(SAMPLES), RING, REFERENCE)
    assert math.isnan(found) and dbc == -math.inf


@pytest.mark.parametrize("record", [[], list(range(spur.MIN_SAMPLES - 1)), "short"])
def test_missing_or_short_record_fails(record):
    with pytest.raises(ValueError):
        spur.worst_spur(record if record != "short" else np.zeros((2, SAMPLES)), RING, REFERENCE)


def test_garbled_record_fails():
    phase = tones((0.01, 5e6))
    phase[100] = math.nan
    with pytest.raises(ValueError, match="finite"):
        spur.worst_spur(phase, RING, REFERENCE)
    with pytest.raises(ValueError, match="twice the reference"):
        spur.worst_spur(tones((0.01, 5e6)), 2 * REFERENCE, REFERENCE)


def test_garbled_edges_fail():
    edges = edges_of(tones((0.01, 5e6)))
    with pytest.raises(ValueError):
        spur.spur_of_edges(edges[:spur.MIN_SAMPLES - 1], REFERENCE)
    edges[500], edges[501] = edges[501], edges[500]
    with pytest.raises(ValueError):
        spur.spur_of_edges(edges, REFERENCE)


# -----------------------------------------------------------------------------
# TIE windows
# -----------------------------------------------------------------------------

def windowed_edges(amplitudes):
    """Ring edges over 20-cycle windows, each carrying a 2.5 MHz TIE cosine of its own amplitude."""
    period = 20e-9
    index = np.arange(int(len(amplitudes) * 20 * period * RING))
    ideal = index / RING
    amplitude = np.array(amplitudes)[np.minimum((ideal // (20 * period)).astype(int), len(amplitudes) - 1)]
    return ideal + amplitude * np.cos(2 * math.pi * 2.5e6 * ideal)


@pytest.mark.parametrize("amplitudes", [(5e-12, 10e-12, 5e-12, 5e-12), (10e-12, 5e-12, 5e-12, 5e-12),
                                        (5e-12, 5e-12, 5e-12, 10e-12)])
def test_worst_tie_window(amplitudes):
    found = spur.worst_tie(windowed_edges(amplitudes), 0.0, 20e-9, windows=4)
    assert found == pytest.approx(20e-12, rel=0.05)


def test_tie_window_without_edges_fails():
    edges = windowed_edges((5e-12, 5e-12))
    with pytest.raises(ValueError):
        spur.worst_tie(edges, 0.0, 20e-9, windows=4)


# -----------------------------------------------------------------------------
# Loop runs
# -----------------------------------------------------------------------------

def case():
    return Parameters(**json.loads(CASE.read_text())["parameters"])


@pytest.mark.parametrize("word", [-1, 1 << 16, 0.5])
def test_word_out_of_range_fails(word):
    with pytest.raises(ValueError):
        spur.fractional_spurs(case(), [word])


def test_loop_that_cannot_lock_fails():
    values = json.loads(CASE.read_text())["parameters"]
    values["band_hz"] = [hertz / 4 for hertz in values["band_hz"]]
    with pytest.raises(BenchError, match="0x4000"):
        spur.fractional_spurs(Parameters(**values), [0x4000])


def test_plot_of_a_missing_file_fails(tmp_path):
    from kazclk import spurplot
    with pytest.raises(ValueError):
        spurplot.draw(tmp_path / "absent.json", tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()
