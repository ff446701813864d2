# =============================================================================
# test_replay.py  known-answer checks of the locked run's model replay
# =============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kazclk import replay
from kazclk.cosim import BenchError, T_REF
from kazclk.model import Parameters

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def parameters(**changes):
    values = json.loads((CASES / "model_params.json").read_text())["parameters"]
    flat = dict(startup_time_s=[0.0, T_REF], startup_error_v=[0.0, 0.0], startup_settle_s=0.0,
                wake_time_s=[0.0, T_REF], wake_error_v=[0.0, 0.0], wake_settle_s=0.0)
    values.update(flat, **changes)
    return Parameters(**values)


def fast_filter():
    """A filter and LDO fast enough that VREG follows the DAC within a few ps of phase."""
    return parameters(dac_pole_hz=3e9, dac_pole_q=0.5, ldo_bandwidth_hz=3e9)


def pins(dither, code=20):
    return [[code, level, 3, 10, 18 if cycle % 4 == 0 else 17] for cycle, level in enumerate(dither)]


def record_of(rows, closed_from=3, **changes):
    count = len(rows) - closed_from
    record = dict(corner="synthetic", band=8, pins=rows, closed_from=closed_from, run_error_s=[0.0] * count,
                  run_early=[0] * count, align_cycle=1, window_cycle=0,
                  window_edges_s=[k * 1e-9 for k in range(10)], reference_s=closed_from * T_REF,
                  output_lag_s=0.0)
    record.update(changes)
    return record


def ring_edges(frequencies, period=T_REF):
    """Rising edges of a ring whose frequency holds one value a cycle, from phase 0 at time 0."""
    edges, phase = [], 0.0
    for cycle, frequency in enumerate(frequencies):
        start = cycle * period
        following = phase + frequency * period
        for edge in range(math.floor(phase) + 1, math.floor(following) + 1):
            edges.append(start + (edge - phase) / frequency)
        phase = following
    return np.array(edges)


def sinusoid_edges(amplitude, count=400, period=1 / 862.5e6, cycle=T_REF):
    index = np.arange(count)
    return index * period + amplitude * np.sin(2 * np.pi * index * period / cycle)


# -----------------------------------------------------------------------------
# TIE difference
# -----------------------------------------------------------------------------

def test_tie_difference_of_two_sinusoids():
    result = replay.tie_difference(sinusoid_edges(10 * PS), sinusoid_edges(6 * PS))
    assert result["first_pp"] == pytest.approx(20 * PS, rel=0.02)
    assert result["second_pp"] == pytest.approx(12 * PS, rel=0.02)
    assert result["difference"] == pytest.approx(8 * PS, rel=0.03)
    assert result["gap"] == pytest.approx(4 * PS, rel=0.03)


def test_tie_difference_is_the_same_in_either_order():
    first, second = sinusoid_edges(3 * PS), sinusoid_edges(11 * PS)
    forward = replay.tie_difference(first, second)
    backward = replay.tie_difference(second, first)
    assert forward["difference"] == pytest.approx(backward["difference"])
    assert forward["gap"] == pytest.approx(backward["gap"])
    assert forward["first_pp"] == pytest.approx(backward["second_pp"])
    assert forward["difference"] == pytest.approx(16 * PS, rel=0.03)


def test_tie_difference_sees_a_swapped_sign_but_not_an_offset_or_a_ramp():
    first = sinusoid_edges(5 * PS)
    moved = first + 40 * PS + 1e-5 * first
    assert replay.tie_difference(first, moved)["gap"] < 0.01 * PS
    swapped = replay.tie_difference(first, sinusoid_edges(-5 * PS))
    assert swapped["difference"] < 0.01 * PS
    assert swapped["gap"] == pytest.approx(10 * PS, rel=0.03)


@pytest.mark.parametrize("first, second", [
    (sinusoid_edges(PS), sinusoid_edges(PS)[:-1]),
    (sinusoid_edges(PS)[:2], sinusoid_edges(PS)[:2]),
    (sinusoid_edges(PS)[::-1], sinusoid_edges(PS)[::-1]),
    (np.append(sinusoid_edges(PS)[:-1], np.nan), sinusoid_edges(PS)),
])
def test_tie_difference_of_unusable_records_fails(first, second):
    with pytest.raises(BenchError):
        replay.tie_difference(first, second)


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def test_replay_follows_a_dither_pattern_edge_by_edge():
    model = fast_filter()
    dither = [0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
    _, _, edges = replay.replay(model, record_of(pins(dither)))
    levels = [model.ring_frequency(8, model.vreg_static(20 + level)) for level in dither]
    expected = ring_edges(levels)
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 2 * PS
    result = replay.tie_difference(edges, expected)
    assert result["gap"] < 2 * PS
    assert result["first_pp"] > 40 * PS


def test_replay_of_an_alternating_unit_gives_half_a_unit_held_one_cycle():
    model = fast_filter()
    dither = [cycle % 2 for cycle in range(24)]
    _, _, edges = replay.replay(model, record_of(pins(dither)))
    low, high = (model.ring_frequency(8, model.vreg_static(20 + level)) for level in (0, 1))
    window = edges[(edges >= 4 * T_REF) & (edges < 24 * T_REF)]
    assert measure_pp(window) == pytest.approx(T_REF * (high - low) / (high + low), rel=0.05)


def measure_pp(edges):
    return replay.tie_difference(edges, edges)["first_pp"]


def self_record(model, dither, closed_from=3, window_cycle=4):
    """A record whose run is the model itself, phase 0 and no offset."""
    rows = pins(dither)
    record = record_of(rows, closed_from)
    errors, early, edges = replay.replay(model, record)
    start = (closed_from + window_cycle) * T_REF
    window = edges[(edges >= start) & (edges < start + 20 * T_REF)]
    record.update(run_error_s=[float(value) if math.isfinite(value) else None for value in errors],
                  run_early=[int(value) for value in early],
                  window_cycle=window_cycle, window_edges_s=[float(value) for value in window])
    frequency = replay.closed_frequency(record, edges, model)
    return record, frequency


DITHER = [0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 0]


def test_compare_of_the_model_against_itself_agrees(capsys, tmp_path):
    model = parameters()
    record, frequency = self_record(model, DITHER)
    figures = replay.compare(model, record, frequency, tmp_path / "replay_window.txt")
    written = np.loadtxt(tmp_path / "replay_window.txt", ndmin=2)
    assert written.shape == (len(record["window_edges_s"]), 2)
    assert figures["replay_difference_ps"] < 0.2
    assert figures["replay_tie_gap_ps"] < 0.2
    assert figures["replay_error_gap_ps"] < 0.5
    assert abs(figures["replay_offset_ppm"]) < 0.1
    assert figures["replay_tie_ps"] > 10
    assert "replay_difference_ps = " in capsys.readouterr().out


def test_compare_sees_a_ring_gain_twice_the_run(capsys):
    model = parameters()
    record, frequency = self_record(model, DITHER)
    curve = np.array(model.ring_hz)
    middle = curve[len(curve) // 2]
    steeper = parameters(ring_hz=list(middle + 2 * (curve - middle)))
    figures = replay.compare(steeper, record, frequency)
    tie = figures["replay_tie_ps"]
    assert figures["replay_difference_ps"] == pytest.approx(tie / 2, rel=0.15)


def test_compare_removes_a_static_frequency_offset():
    model = parameters()
    record, frequency = self_record(model, DITHER)
    figures = replay.compare(model, record, frequency * (1 + 300e-6))
    assert figures["replay_offset_ppm"] == pytest.approx(300, abs=1)
    assert figures["replay_difference_ps"] < 0.5


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def test_record_written_and_read_back(tmp_path):
    record = record_of(pins([0, 1] * 6))
    replay.write_record(tmp_path / "replay.json", record)
    assert replay.read_record(tmp_path / "replay.json") == record


def test_record_case_reads():
    record = replay.read_record(CASES / "replay_record.json")
    assert record["closed_from"] < len(record["pins"])


GARBLED = [
    dict(pins=[]),
    dict(pins=[[20, 0, 3, 10]] * 12),
    dict(pins=[[64, 0, 3, 10, 17]] * 12),
    dict(pins=[[20, 2, 3, 10, 17]] * 12),
    dict(pins=[[20, 0.5, 3, 10, 17]] * 12),
    dict(closed_from=12),
    dict(run_error_s=[0.0] * 20, run_early=[0] * 20),
    dict(run_early=[0] * 8),
    dict(run_early=[2] * 9),
    dict(run_error_s=[0.0, None] + [0.0] * 7),
    dict(run_error_s=[0.0, float("nan")] + [0.0] * 7),
    dict(window_cycle=9),
    dict(window_edges_s=[1e-9, 2e-9]),
    dict(window_edges_s=[3e-9, 2e-9, 1e-9]),
    dict(output_lag_s="late"),
    dict(band=16),
]


@pytest.mark.parametrize("change", GARBLED)
def test_garbled_or_short_records_fail(change):
    with pytest.raises(BenchError):
        replay.check_record(record_of(pins([0, 1] * 6), **change))


def test_record_without_a_key_fails():
    record = record_of(pins([0, 1] * 6))
    del record["window_edges_s"]
    with pytest.raises(BenchError):
        replay.check_record(record)


def test_record_file_missing_or_not_json_fails(tmp_path):
    with pytest.raises(BenchError):
        replay.read_record(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"pins": [[20, 0, 3')
    with pytest.raises(BenchError):
        replay.read_record(tmp_path / "bad.json")
