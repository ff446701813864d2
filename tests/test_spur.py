# =============================================================================
# test_spur.py  known-answer checks of the spur and TIE measurements
# =============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kazclk import measure, spur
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
# Worst 20-cycle window
# -----------------------------------------------------------------------------

PERIOD = 20e-9
WIDTH = round(20 * PERIOD * RING)      # ring edges in one 20-cycle window


def stepped_edges(cycles, steps):
    """Ring edges over cycles reference periods, late by each (time, size) step from its time on."""
    ideal = np.arange(int(cycles * PERIOD * RING) + 1) / RING
    late = np.zeros_like(ideal)
    for time, size in steps:
        late[ideal >= time] += size
    return ideal + late


def holds(start, time):
    return start <= time < start + 20 * PERIOD


def test_single_step_sets_the_worst_window():
    # A step anywhere inside a window leaves nearly its whole size after the
    # line fit, most of it near the window's ends.
    edges = stepped_edges(200, [(100.5 * PERIOD, 30e-12)])
    tie, start = spur.worst_window(edges, 0.0, 200 * PERIOD, PERIOD)
    assert 30e-12 * (1 - 1.5 / WIDTH) <= tie <= 30e-12 * (1 + 1e-9)
    assert holds(start, 100.5 * PERIOD)


def test_ramp_is_taken_out_by_the_line():
    ideal = np.arange(int(100 * PERIOD * RING)) / RING
    edges = ideal * (1 + 200e-6) + 3e-9
    tie, _ = spur.worst_window(edges, 0.0, 100 * PERIOD, PERIOD)
    assert tie < 1e-15


def test_tie_is_that_of_the_transistor_run():
    edges = stepped_edges(40, [(7.3 * PERIOD, 12e-12), (30.1 * PERIOD, -20e-12)])
    tie, start = spur.worst_window(edges, 0.0, 40 * PERIOD, PERIOD)
    expected = max(measure.tie_pp(edges[(edges >= index * PERIOD) & (edges < (index + 20) * PERIOD)])
                   for index in range(21))
    assert tie == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("steps, large", [([(30.5 * PERIOD, 20e-12), (150.5 * PERIOD, 45e-12)], 150.5 * PERIOD),
                                          ([(30.5 * PERIOD, 45e-12), (150.5 * PERIOD, 20e-12)], 30.5 * PERIOD)])
def test_larger_of_two_windows_in_either_order(steps, large):
    tie, start = spur.worst_window(stepped_edges(200, steps), 0.0, 200 * PERIOD, PERIOD)
    assert 45e-12 * (1 - 1.5 / WIDTH) <= tie <= 45e-12 * (1 + 1e-9)
    assert holds(start, large)


def test_record_shorter_than_a_window_fails():
    edges = stepped_edges(19, [])
    with pytest.raises(ValueError, match="fewer than 20"):
        spur.worst_window(edges, 0.0, 19 * PERIOD, PERIOD)


def test_record_with_nan_fails():
    edges = stepped_edges(40, [])
    edges[300] = math.nan
    with pytest.raises(ValueError, match="finite"):
        spur.worst_window(edges, 0.0, 40 * PERIOD, PERIOD)


def test_record_with_a_gap_fails():
    edges = stepped_edges(40, [])
    edges = edges[(edges < 10 * PERIOD) | (edges > 11.5 * PERIOD)]
    with pytest.raises(ValueError, match="gap"):
        spur.worst_window(edges, 0.0, 40 * PERIOD, PERIOD)


def test_edges_out_of_order_fail():
    edges = stepped_edges(40, [])
    edges[100], edges[101] = edges[101], edges[100]
    with pytest.raises(ValueError, match="rise"):
        spur.worst_window(edges, 0.0, 40 * PERIOD, PERIOD)


# -----------------------------------------------------------------------------
# Low-bit sweep results
# -----------------------------------------------------------------------------

def word_result(word, tie, lost=False):
    return spur.WordResult(word=word, tie_s=tie, window_s=0.0, lock_word=float(word), lost=lost)


@pytest.mark.parametrize("ties", [(30e-12, 41e-12, 35e-12), (41e-12, 35e-12, 30e-12)])
def test_worst_swept_word_in_either_order(ties):
    words = [word_result(2046 + index, tie) for index, tie in enumerate(ties)]
    worst = spur.LowBitResult(words=words, base_word=2047.0, cycles=0).worst()
    assert worst.tie_s == 41e-12 and worst.word == 2046 + ties.index(41e-12)


def test_word_that_lost_lock_is_the_worst():
    words = [word_result(2046, 90e-12), word_result(2047, math.nan, lost=True), word_result(2048, 30e-12)]
    assert spur.LowBitResult(words=words, base_word=2047.0, cycles=0).worst().word == 2047


def test_low_bits_follow_the_word():
    words = [word_result(word, word * 1e-15) for word in range(1000, 1064)]
    result = spur.LowBitResult(words=words, base_word=1032.2, cycles=0)
    assert [item.word % 64 for item in result.low_bits()] == list(range(64))
    assert result.low_bits()[1000 % 64].word == 1000


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        spur.LowBitResult(words=[], base_word=0.0, cycles=0).worst()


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


def swept(word, dbc, locked=True):
    return spur.SpurResult(word=word, dbc=dbc, offset_hz=1e6, lock_cycle=2000 if locked else -1,
                           lock_word=2048.0, cycles=3000, locked=locked)


@pytest.mark.parametrize("first, second", [(-41.0, -33.0), (-33.0, -41.0)])
def test_worst_spur_in_either_order(first, second):
    worst = spur.worst_spur_of([swept(0x0400, first), swept(0x8000, second)])
    assert worst.dbc == -33.0


def test_word_without_lock_is_counted_and_leaves_no_worst(capsys):
    spurs = [swept(0x0400, math.nan, locked=False), swept(0x8000, -41.0)]
    assert spur.unlocked(spurs) == [0x0400]
    with pytest.raises(BenchError, match="0x0400"):
        spur.worst_spur_of(spurs)
    spur.print_spurs(spurs)
    printed = capsys.readouterr().out
    assert "spur_0400_lock = 0" in printed and "spur_unlocked_words = 1" in printed
    assert "spur_0400_dbc" not in printed


def test_empty_spur_sweep_has_no_worst():
    with pytest.raises(ValueError):
        spur.worst_spur_of([])


def test_plot_of_a_missing_file_fails(tmp_path):
    from kazclk import spurplot
    with pytest.raises(ValueError):
        spurplot.draw(tmp_path / "absent.json", tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


# -----------------------------------------------------------------------------
# Offset law of the low-bit sweep
# -----------------------------------------------------------------------------

def stepped(carry):
    """The synthetic corner with its 31-to-32 step scaled by carry and its dither unit unchanged."""
    values = json.loads(CASE.read_text())["parameters"]
    levels = values["dac_level_v"]
    step = levels[32] - levels[31]
    values["dac_level_v"] = levels[:32] + [level + (carry - 1) * step for level in levels[32:]]
    return Parameters(**values)


def test_offset_law_of_straight_levels_is_the_line():
    parameters = case()
    for units in (4.0, 17.25, 31.9, 32.0, 58.5):
        assert spur.offset_level(parameters, units) == pytest.approx(parameters.vreg_static(units), abs=1e-9)


@pytest.mark.parametrize("carry", [0.8945, 1.0998])
def test_offset_law_has_no_jump_at_a_carry_of_either_sign(carry):
    parameters = stepped(carry)
    unit = parameters.dac_level_v[31] - parameters.dac_level_v[30]
    below, above = (spur.offset_level(parameters, 32 + delta) for delta in (-1e-6, 1e-6))
    assert abs(above - below) < 1e-8
    middle = spur.offset_level(parameters, 31.5)
    assert middle == pytest.approx(parameters.dac_level_v[31] + 0.5 * carry * unit, rel=1e-9)
    jump = parameters.vreg_static(32) - parameters.vreg_static(32 - 1e-9)
    assert abs(jump) == pytest.approx(abs(carry - 1) * unit, rel=1e-3)


def test_offset_law_rejects_a_garbled_level():
    with pytest.raises(ValueError):
        spur.offset_level(case(), math.nan)


# -----------------------------------------------------------------------------
# Dither alone in the open ring
# -----------------------------------------------------------------------------

def dithered(scale):
    """The synthetic corner with the dither unit's step scaled at every code."""
    values = json.loads(CASE.read_text())["parameters"]
    values["dac_dither_v"] = [scale * step for step in values["dac_dither_v"]]
    return Parameters(**values)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_dither_tie_follows_the_dither_step(scale):
    single = spur.dither_tie(dithered(1.0), record=64)
    scaled = spur.dither_tie(dithered(scale), record=64)
    assert single.shape == scaled.shape == (64,)
    assert single.max() > 2e-12
    assert scaled.max() == pytest.approx(scale * single.max(), rel=0.1)


@pytest.mark.parametrize("ties, low", [([1e-12, 3e-12, 2e-12], 1), ([3e-12, 1e-12, 2e-12], 0)])
def test_dither_worst_in_either_order(monkeypatch, capsys, ties, low):
    monkeypatch.setattr(spur, "dither_tie", lambda parameters: np.array(ties))
    spur.run_dither(None)
    printed = capsys.readouterr().out
    assert "dither_tie_worst_ps = 3.00" in printed
    assert f"dither_tie_worst_low_bits = {low}" in printed


def test_dither_record_shorter_than_a_window_fails():
    with pytest.raises(ValueError):
        spur.dither_tie(case(), record=spur.TIE_CYCLES - 1)


@pytest.mark.parametrize("arguments", [["--dither"], ["--dither", "a.json", "b.json"]])
def test_dither_run_without_one_parameter_file_fails(arguments):
    with pytest.raises(ValueError):
        spur.run(arguments)


def test_dither_run_of_a_missing_file_fails(tmp_path):
    with pytest.raises((OSError, ValueError)):
        spur.run(["--dither", str(tmp_path / "absent.json")])
