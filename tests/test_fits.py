# =============================================================================
# test_fits.py  known-answer checks of the block fits
# =============================================================================
import math

import numpy as np
import pytest

from kazclk import fits
from kazclk.cosim import BenchError
from kazclk.measure import read_wrdata

PS  = 1e-12
VDD = 1.8


# -----------------------------------------------------------------------------
# Detector trip point
# -----------------------------------------------------------------------------

def bisect(trip, early=-80.0, late=100.0, steps=9):
    offsets, decisions = [], []
    for _ in range(steps):
        middle = (early + late) / 2
        offsets.append(middle)
        decisions.append(1.0 if middle < trip else 0.0)
        if middle < trip:
            early = middle
        else:
            late = middle
    return offsets, decisions


@pytest.mark.parametrize("trip", [33.0, 47.0, -12.5])
def test_trip_known_answer(trip):
    offsets, decisions = bisect(trip)
    assert fits.trip_from_probes(offsets, decisions) == pytest.approx(trip, abs=0.4)


def test_trip_sign_follows_the_decision():
    offsets, decisions = bisect(30.0)
    assert fits.trip_from_probes(offsets, decisions) > 0
    offsets, decisions = bisect(-30.0)
    assert fits.trip_from_probes(offsets, decisions) < 0


@pytest.mark.parametrize("offsets, decisions", [
    ([10, 57, 34, 46], [0, 1, 0, 1]),                # late below early: swapped decision
    ([10, 20, 30, 40], [1, 1, 1, 1]),                # never flipped
    ([10, 20, 30, 40], [0, 0, 0, 0]),
    ([10, 20, 30], [1, 1, 0]),                       # too few probes
    ([10, 20, math.nan, 40], [1, 1, 0, 0]),
    ([10, 20, 30, 40], [1, 1, 0.5, 0]),
    ([10, 20, 30, 40], [1, 1, 0]),
])
def test_trip_garbled_probes_fail(offsets, decisions):
    with pytest.raises(BenchError):
        fits.trip_from_probes(offsets, decisions)


# -----------------------------------------------------------------------------
# DTC presets
# -----------------------------------------------------------------------------

def dtc_delays(coarse, fine_lsb, base=0.9e-9):
    taps = base + coarse * np.arange(8)
    return list(taps) + [taps[3] + 63 * fine_lsb, taps[4] + 63 * fine_lsb]


def test_dtc_presets_known_answer():
    period = 1 / 862.5e6
    presets = fits.dtc_presets(dtc_delays(400 * PS, 11.1 * PS), period)
    lsb = 400 * PS / 36
    assert presets["step"] == 36
    assert presets["lsb"] == pytest.approx(lsb)
    assert presets["gain"] == round(16 * period / lsb)
    assert presets["offset"] == round((8 * 36 - period / lsb) / 2)


def test_dtc_presets_catch_a_factor_of_two():
    period = 1 / 862.5e6
    fine = fits.dtc_presets(dtc_delays(400 * PS, 11.1 * PS), period)
    coarse = fits.dtc_presets(dtc_delays(400 * PS, 22.2 * PS), period)
    assert coarse["step"] == 18
    assert coarse["gain"] == pytest.approx(fine["gain"] / 2, rel=0.02)


@pytest.mark.parametrize("delays, period", [
    (dtc_delays(-400 * PS, 11.1 * PS), 1.16e-9),    # taps in the wrong order
    (dtc_delays(400 * PS, -11.1 * PS), 1.16e-9),    # fine load speeds the edge up
    (dtc_delays(400 * PS, 11.1 * PS)[:9], 1.16e-9),
    (dtc_delays(400 * PS, 11.1 * PS), 4e-9),        # one ring period beyond the range
    (dtc_delays(400 * PS, 100 * PS), 1.16e-9),      # under 8 fine codes a step
])
def test_dtc_presets_fail(delays, period):
    with pytest.raises(BenchError):
        fits.dtc_presets(delays, period)


# -----------------------------------------------------------------------------
# Ring curve
# -----------------------------------------------------------------------------

def stepped_ring(levels, frequencies, currents, step=5 * PS):
    """Square ring clock whose frequency, VREG and current follow the levels."""
    windows = fits.plateau_windows(len(levels))
    stop = windows[-1][1] + fits.SETTLE / 2
    time = np.arange(0, stop, step)
    index = np.clip(((time - fits.START) // fits.PLATEAU).astype(int), 0, len(levels) - 1)
    frequency = np.asarray(frequencies)[index]
    phase = np.cumsum(frequency) * step
    clock = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    return time, clock, np.asarray(levels)[index], -np.asarray(currents)[index], windows


def test_ring_points_known_curve():
    levels = [1.21, 1.24, 1.27, 1.30]
    frequencies = [750e6, 808e6, 867e6, 926e6]
    currents = [2.29e-3, 2.51e-3, 2.74e-3, 2.97e-3]
    time, clock, vreg, current, windows = stepped_ring(levels, frequencies, currents)
    level, frequency, draw = fits.ring_points(time, clock, vreg, current, windows, VDD)

    np.testing.assert_allclose(level, levels, atol=1e-9)
    np.testing.assert_allclose(frequency, frequencies, rtol=2e-3)
    np.testing.assert_allclose(draw, currents, rtol=1e-9)


def test_interpolate_level_known_answer():
    level, frequency, _ = fits.check_curve([1.21, 1.24, 1.27], [750e6, 808e6, 867e6], [2e-3, 2.2e-3, 2.4e-3])
    assert fits.interpolate_level(level, frequency, 862.5e6) == pytest.approx(1.24 + 0.03 * 54.5 / 59, abs=1e-9)


def test_ring_points_stopped_ring_fails():
    time, clock, vreg, current, windows = stepped_ring([1.2, 1.3], [800e6, 900e6], [2e-3, 3e-3])
    with pytest.raises(BenchError):
        fits.ring_points(time, np.full_like(clock, VDD), vreg, current, windows, VDD)


def test_ring_points_from_a_file(tmp_path):
    time, clock, vreg, current, windows = stepped_ring([1.2, 1.3], [800e6, 900e6], [2e-3, 3e-3], step=20 * PS)
    path = tmp_path / "ring.data"
    np.savetxt(path, np.column_stack([time, clock, vreg, current]))
    time, waves = read_wrdata(path, ["ck", "vreg", "current"], singlescale=True)
    level, frequency, _ = fits.ring_points(time, waves["ck"], waves["vreg"], waves["current"], windows, VDD)
    np.testing.assert_allclose(frequency, [800e6, 900e6], rtol=5e-3)

    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["ck", "vreg", "current"], singlescale=True)


def bank_nodes(band, level=1.25):
    text = fits.bank_start(level, band)
    return {int(key[len("v(xring.e"):-1]): float(value)
            for key, value in (item.split("=") for item in text.split())}


def test_bank_start_known_answer():
    nodes = bank_nodes(11)
    assert sorted(nodes) == list(range(1, 16))
    assert all(nodes[element] == 0 for element in (12, 13, 14, 15))
    held = (fits.BANK_HELD - 0.5) * 1.25
    for element in (1, 4, 7, 10):                   # on node b, started at 0
        assert nodes[element] == pytest.approx(held, abs=1e-4)
    for element in (2, 3, 5, 6, 8, 9, 11):          # on nodes c and a, started at VREG
        assert nodes[element] == pytest.approx(1.25 + held, abs=1e-4)


def test_bank_start_band_edges():
    assert set(bank_nodes(0).values()) == {0.0}
    assert all(value > 0 for value in bank_nodes(15).values())
    assert bank_nodes(7)[7] > 0 and bank_nodes(7)[8] == 0


@pytest.mark.parametrize("level, band", [(1.25, 16), (1.25, -1), (0.0, 11), (math.nan, 11)])
def test_bank_start_garbled_fails(level, band):
    with pytest.raises(ValueError):
        fits.bank_start(level, band)


def test_ring_deck_starts_the_bank():
    deck = fits.ring_deck([1.2, 1.23], [11, 11], 1.8, "ring.data")
    assert f".ic {fits.bank_start(1.2, 11)}" in deck
    assert "tran 2e-11 " in deck


@pytest.mark.parametrize("level, frequency, draw", [
    ([1.2, 1.3], [900e6, 800e6], [2e-3, 3e-3]),     # slows down with VREG
    ([1.2, 1.2], [800e6, 900e6], [2e-3, 3e-3]),
    ([1.2, 1.3], [800e6, 900e6], [2e-3, -3e-3]),
    ([1.2], [800e6], [2e-3]),
    ([1.2, math.nan], [800e6, 900e6], [2e-3, 3e-3]),
])
def test_bad_curve_fails(level, frequency, draw):
    with pytest.raises(BenchError):
        fits.check_curve(level, frequency, draw)


def test_curve_sorted_in_either_order():
    level, frequency, draw = fits.check_curve([1.3, 1.2], [900e6, 800e6], [3e-3, 2e-3])
    assert list(level) == [1.2, 1.3] and list(frequency) == [800e6, 900e6] and list(draw) == [2e-3, 3e-3]


def test_target_outside_the_curve_fails():
    with pytest.raises(BenchError):
        fits.interpolate_level(np.array([1.2, 1.3]), np.array([700e6, 800e6]), 862.5e6)


# -----------------------------------------------------------------------------
# Divider delay
# -----------------------------------------------------------------------------

def edges_wave(edges, width, stop, step=2 * PS):
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = VDD
    return time, value


def test_divider_delay_known_answer():
    period = 1 / 862.5e6
    rings = 0.3e-9 + period * np.arange(60)
    time, ck = edges_wave(rings, period / 2, 72e-9)
    _, out = edges_wave(rings[[5, 22, 39, 56]] + 280 * PS, 9e-9, 72e-9)
    assert fits.divider_delay(time, ck, out, VDD) == pytest.approx(280 * PS, abs=3 * PS)


def test_divider_delay_spread_fails():
    period = 1 / 862.5e6
    rings = 0.3e-9 + period * np.arange(60)
    time, ck = edges_wave(rings, period / 2, 72e-9)
    _, out = edges_wave([rings[5] + 280 * PS, rings[22] + 400 * PS], 9e-9, 72e-9)
    with pytest.raises(BenchError):
        fits.divider_delay(time, ck, out, VDD)


def test_divider_delay_no_edge_fails():
    time, ck = edges_wave(np.arange(10) * 1e-9, 0.5e-9, 12e-9)
    with pytest.raises(BenchError):
        fits.divider_delay(time, ck, np.zeros_like(ck), VDD)


# -----------------------------------------------------------------------------
# DAC level and fine word
# -----------------------------------------------------------------------------

def test_fine_word_known_answer():
    codes = [37, 38, 39, 40]
    levels = [1.2640, 1.2651, 1.2662, 1.2673]
    assert fits.fine_word(1.26675, codes, levels) == round(64 * 39.5)
    assert fits.fine_word(1.2640, codes, levels) == 64 * 37


@pytest.mark.parametrize("codes, levels, target", [
    ([37, 38], [1.2651, 1.2640], 1.2645),           # VREG falls with the code
    ([38, 37], [1.2640, 1.2651], 1.2645),
    ([37, 38], [1.2640, 1.2651], 1.2700),           # outside the codes measured
])
def test_fine_word_fails(codes, levels, target):
    with pytest.raises(BenchError):
        fits.fine_word(target, codes, levels)


def test_load_expression_keeps_the_points():
    expression = fits.load_expression([1.2, 1.3], [2.3e-3, 2.97e-3])
    assert expression == "pwl(v(vreg), 1.200000, 2.300000e-03, 1.300000, 2.970000e-03)"
