# =============================================================================
# test_model.py  known-answer checks of the phase-domain model
# =============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kazclk import modelbench
from kazclk.cosim import BenchError
from kazclk.model import Analog, ParameterError, Parameters, gain_margins, loop_latency

CASE = Path(__file__).parent / "cases" / "model_params.json"
ON = dict(en_bias=True, en_ldo=True, en_dac=True, en_ring=True, en_dtc=True)


def parameters(**changes):
    values = json.loads(CASE.read_text())["parameters"]
    values.update(changes)
    return Parameters(**values)


def pins(**changes):
    values = dict(band=8, dac_code=32, dither=0, dtc_coarse=2, dtc_fine=0, modulus=17, divider_reset=False, **ON)
    values.update(changes)
    return values


def run(analog, cycles, **changes):
    return [analog.cycle(**pins(**changes)) for _ in range(cycles)]


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def test_round_trip(tmp_path):
    original = parameters()
    original.save(tmp_path / "p.json", header=dict(generator="test"))
    assert Parameters.load(tmp_path / "p.json") == original


@pytest.mark.parametrize("field", ["trip_s", "band_hz", "divider_delay_s"])
def test_missing_field_fails(tmp_path, field):
    document = json.loads(CASE.read_text())
    del document["parameters"][field]
    (tmp_path / "p.json").write_text(json.dumps(document))
    with pytest.raises(ParameterError, match=field):
        Parameters.load(tmp_path / "p.json")


@pytest.mark.parametrize("field, value", [("trip_s", "30p"), ("dac_pole_hz", None), ("ldo_bandwidth_hz", float("nan")),
                                          ("band_hz", [850e6] * 15), ("dtc_tap_s", [1e-9] * 8)])
def test_garbled_field_fails(tmp_path, field, value):
    document = json.loads(CASE.read_text())
    document["parameters"][field] = value
    (tmp_path / "p.json").write_text(json.dumps(document))
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "p.json")


def linear_table(lsb=10e-12):
    return [[1e-9 + tap * 0.4e-9 + fine * lsb for fine in range(64)] for tap in range(8)]


def test_file_without_table_takes_the_linear_law():
    document = json.loads(CASE.read_text())
    assert "dtc_table_s" not in document["parameters"]
    loaded = parameters()
    assert loaded.dtc_table_s == []
    assert loaded.dtc_delay(3, 20) == pytest.approx(2.2e-9 + 20 * 10e-12, abs=1e-18)


def test_table_replaces_the_linear_law(tmp_path):
    table = linear_table()
    table[3][20] += 4e-12
    loaded = parameters(dtc_table_s=table)
    assert loaded.dtc_delay(3, 20) == pytest.approx(2.2e-9 + 20 * 10e-12 + 4e-12, abs=1e-18)
    assert loaded.dtc_delay(3, 21) == pytest.approx(2.2e-9 + 21 * 10e-12, abs=1e-18)
    loaded.save(tmp_path / "p.json")
    assert Parameters.load(tmp_path / "p.json").dtc_table_s == table


def test_table_tap_in_fine_loads():
    # taps 0.4 ns apart, fine loads of 10 ps the case's own: 40 loads a tap
    loaded = parameters(dtc_table_s=linear_table(), dtc_fine_lsb_s=10e-12)
    assert loaded.dtc_tap_loads == pytest.approx(40.0)
    assert parameters(dtc_table_s=linear_table(), dtc_fine_lsb_s=20e-12).dtc_tap_loads == pytest.approx(20.0)


def test_table_tap_without_a_table_fails():
    with pytest.raises(ParameterError):
        parameters().dtc_tap_loads


def test_table_small_fall_is_accepted():
    table = linear_table()
    table[5][32] = table[5][31] - 4e-12             # 0.4 of a mean step back
    assert parameters(dtc_table_s=table).dtc_delay(5, 32) == table[5][32]


@pytest.mark.parametrize("change", ["rows", "columns", "nan", "text", "fall", "flat", "taps"])
def test_garbled_table_fails(change):
    table = linear_table()
    if change == "rows":
        table = table[:7]
    elif change == "columns":
        table[2] = table[2][:63]
    elif change == "nan":
        table[4][10] = float("nan")
    elif change == "text":
        table[0][0] = "1n"
    elif change == "fall":
        table[6][40] = table[6][39] - 6e-12         # 0.6 of a mean step back
    elif change == "flat":
        table[1] = [table[1][0]] * 64
    else:
        table[3], table[4] = table[4], table[3]
    with pytest.raises(ParameterError, match="dtc_table_s"):
        parameters(dtc_table_s=table)


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "absent.json")
    (tmp_path / "broken.json").write_text('{"parameters": {"corner": "tt",')
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "broken.json")


# -----------------------------------------------------------------------------
# Ring and divider
# -----------------------------------------------------------------------------

def settled():
    """Model past its start-up, ring at 850 MHz on band 8 and code 32."""
    analog = Analog(parameters())
    run(analog, 600)
    return analog


@pytest.mark.parametrize("ppm, expected", [(0.0, 400), (50000.0, 420), (-50000.0, 380)])
def test_edge_count_follows_ring_offset(ppm, expected):
    analog = settled()
    analog.ring_offset(ppm)
    run(analog, 20)
    count = sum(len(result.divider_edges) for result in run(analog, 400))
    assert abs(count - expected) <= 1


def test_ring_frequency_at_band_and_code():
    analog = settled()
    assert analog.ring_hz == pytest.approx(850e6, rel=1e-4)
    run(analog, 300, dac_code=42)
    assert analog.ring_hz == pytest.approx(850e6 * (1 + 10 * 0.0026), rel=2e-4)
    run(analog, 300, band=9, dac_code=42)
    assert analog.ring_hz == pytest.approx(935e6 * (1 + 10 * 0.0026), rel=2e-4)


def test_restart_waits_one_modulus_after_first_ring_edge():
    analog = settled()
    run(analog, 3, divider_reset=True)
    results = run(analog, 4, modulus=20)
    edges = [edge + index * 20e-9 for index, result in enumerate(results) for edge in result.divider_edges]
    period = 1 / 850e6
    assert len(edges) >= 2
    assert edges[1] - edges[0] == pytest.approx(20 * period, rel=1e-4)
    assert 20 * period + 300e-12 < edges[0] <= 21 * period + 300e-12


def test_held_divider_gives_no_edges():
    analog = settled()
    results = run(analog, 20, divider_reset=True)
    assert all(not result.divider_edges for result in results)


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------

TAPS = [0.1e-9 + tap * 0.4e-9 for tap in range(8)]


def sign_and_error(coarse, fine):
    """Divider at 50 MHz exactly, restarted, with the DTC code held; last sign and error."""
    analog = Analog(parameters(dtc_tap_s=TAPS))
    run(analog, 600)
    run(analog, 3, divider_reset=True)
    result = run(analog, 40, dtc_coarse=coarse, dtc_fine=fine)[-1]
    return result.early, result.error_s


def test_detector_sign_follows_error():
    _, error = sign_and_error(0, 0)
    position = error + 30e-12 + TAPS[0]         # divider edge after the reference edge
    early, error = sign_and_error(math.ceil((position - 30e-12 + 100e-12 - TAPS[0]) / 0.4e-9), 0)
    assert error < -100e-12 and early == 1
    late, error = sign_and_error(math.floor((position - 30e-12 - 100e-12 - TAPS[0]) / 0.4e-9), 0)
    assert error > 100e-12 and late == 0


def test_detector_trip_point_sets_the_sign():
    _, error = sign_and_error(0, 0)
    position = error + 30e-12 + TAPS[0]
    coarse, rest = divmod(position - TAPS[0], 0.4e-9)
    # 10 ps of fine load either way of the point where the error is zero
    fine = round((rest - 30e-12) / 10e-12)
    early, error_early = sign_and_error(int(coarse), fine + 1)
    late, error_late = sign_and_error(int(coarse), fine - 1)
    assert (early, late) == (1, 0)
    assert error_early == pytest.approx(error_late - 20e-12, abs=1e-15)


def test_detector_uses_the_table():
    """A table 40 ps later than the linear law from one code on moves the error there by -40 ps."""
    _, linear = sign_and_error(2, 10)
    table = [[TAPS[tap] + fine * 10e-12 for fine in range(64)] for tap in range(8)]
    table[2][10:] = [delay + 40e-12 for delay in table[2][10:]]
    analog = Analog(parameters(dtc_tap_s=TAPS, dtc_table_s=table))
    run(analog, 600)
    run(analog, 3, divider_reset=True)
    result = run(analog, 40, dtc_coarse=2, dtc_fine=10)[-1]
    assert result.error_s == pytest.approx(linear - 40e-12, abs=1e-15)


def test_detector_idle_without_dtc():
    analog = settled()
    result = run(analog, 5, en_dtc=False)[-1]
    assert result.early == 0 and math.isnan(result.error_s)


# -----------------------------------------------------------------------------
# Supply
# -----------------------------------------------------------------------------

def test_vreg_settles_to_the_code():
    analog = settled()
    run(analog, 200, dac_code=40, dither=1)
    assert analog.vreg == pytest.approx(1.215 + 37 * 0.0013, abs=1e-6)


def test_cold_start_follows_the_table():
    analog = Analog(parameters())
    results = run(analog, 250)
    time = 250 * 20e-9
    assert results[-1].vreg == pytest.approx(1.2514 - 0.1 * (1 - time / 10e-6), abs=1e-4)


def test_wake_follows_its_own_table():
    analog = settled()
    run(analog, 10, en_ldo=False, en_ring=False)
    results = run(analog, 25)
    assert results[-1].vreg == pytest.approx(1.2514 - 0.05 * (1 - 25 * 20e-9 / 1e-6), abs=1e-4)


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    values = 1.25 - 0.1 * np.exp(-time / 2e-6)
    found = modelbench.settle_time(time, values, 0.0, 20e-6, 0.6e-3)
    assert found == pytest.approx(2e-6 * math.log(0.1 / 0.6e-3), rel=0.01)


def test_worst_in_both_orders():
    assert modelbench.worst([1666, 1700]) == 1700
    assert modelbench.worst([1700, 1666]) == 1700
    assert modelbench.worst([1700, None]) is None
    assert modelbench.worst([]) is None


def test_enable_steps():
    text = modelbench.steps_at([1e-6, 2e-6])
    assert text.split() == ["0", "{vdd*mode}", "1e-06", "{vdd*mode}", "1.00015e-06", "{vdd}",
                            "2e-06", "{vdd}", "2.00015e-06", "0"]


# -----------------------------------------------------------------------------
# DAC levels
# -----------------------------------------------------------------------------

UNIT = 1.3e-3


def level_table(carry=0.0, dither=0.98):
    """Codes 0 to 63 one UNIT apart from 1.2 V, the 31 to 32 carry carry units off, and the dither unit."""
    levels = [1.2 + code * UNIT + (carry * UNIT if code >= 32 else 0.0) for code in range(64)]
    return levels, [dither * UNIT] * 64


def test_levels_replace_the_line():
    levels, dither = level_table(carry=0.3)
    loaded = parameters(dac_level_v=levels, dac_dither_v=dither)
    assert loaded.dac_level(31, 0) == pytest.approx(1.2 + 31 * UNIT, abs=1e-12)
    assert loaded.dac_level(32, 0) - loaded.dac_level(31, 0) == pytest.approx(1.3 * UNIT, rel=1e-9)
    assert loaded.dac_level(31, 1) - loaded.dac_level(31, 0) == pytest.approx(0.98 * UNIT, rel=1e-9)
    assert loaded.vreg_static(31.5) == pytest.approx(1.2 + 31 * UNIT + 0.49 * UNIT, abs=1e-12)
    assert loaded.vreg_static(64) == pytest.approx(1.2 + 63.3 * UNIT + 0.98 * UNIT, abs=1e-12)


def test_file_without_levels_takes_the_line(tmp_path):
    document = json.loads(CASE.read_text())
    del document["parameters"]["dac_level_v"], document["parameters"]["dac_dither_v"]
    (tmp_path / "p.json").write_text(json.dumps(document))
    loaded = Parameters.load(tmp_path / "p.json")
    assert loaded.dac_level_v == [] and loaded.dac_dither_v == []
    assert loaded.dac_level(40, 1) == pytest.approx(1.215 + 37 * 0.0013, abs=1e-9)


def test_levels_of_the_case_are_its_line():
    document = json.loads(CASE.read_text())
    levels = document["parameters"]["dac_level_v"]
    assert "model_levels.py" in document["header"]["dac_levels"]
    assert levels[4] == pytest.approx(1.215, abs=1e-12) and levels[59] == pytest.approx(1.2865, abs=1e-12)


def test_model_settles_to_the_level_of_its_code():
    levels, dither = level_table(carry=0.3)
    analog = Analog(parameters(dac_level_v=levels, dac_dither_v=dither))
    run(analog, 600)
    run(analog, 200, dac_code=32)
    assert analog.vreg == pytest.approx(levels[32], abs=1e-7)
    run(analog, 200, dac_code=31, dither=1)
    assert analog.vreg == pytest.approx(levels[31] + dither[31], abs=1e-7)


def test_levels_round_trip(tmp_path):
    levels, dither = level_table(carry=-0.2)
    original = parameters(dac_level_v=levels, dac_dither_v=dither)
    original.save(tmp_path / "p.json")
    assert Parameters.load(tmp_path / "p.json") == original


@pytest.mark.parametrize("change", ["short", "dither short", "nan", "text", "falls", "dither", "one of two"])
def test_garbled_levels_fail(change):
    levels, dither = level_table()
    if change == "short":
        levels = levels[:63]
    elif change == "dither short":
        dither = dither[1:]
    elif change == "nan":
        levels[20] = float("nan")
    elif change == "text":
        dither[5] = "1m"
    elif change == "falls":
        levels[32] = levels[31] - 10e-6
    elif change == "dither":
        dither[40] = 0.0
    else:
        dither = []
    with pytest.raises(ParameterError, match="dac_|DAC|dither"):
        parameters(dac_level_v=levels, dac_dither_v=dither)


def test_non_monotonic_dac_names_its_code():
    levels, dither = level_table(carry=-1.2)
    with pytest.raises(ParameterError, match="code 31 to 32"):
        parameters(dac_level_v=levels, dac_dither_v=dither)


# -----------------------------------------------------------------------------
# DAC level deck
# -----------------------------------------------------------------------------

def test_level_order_visits_every_code_about_the_start():
    order = modelbench.level_order()
    assert sorted(order) == [(code, dither) for code in range(64) for dither in (0, 1)]
    assert order[:4] == [(32, 0), (32, 1), (31, 0), (31, 1)]
    codes = np.array([code for code, _ in order], dtype=float)
    assert abs(np.mean(codes[:64]) - 32) < 1 and abs(np.mean(codes) - 31.5) < 1e-9


def level_waveform(levels, dither, order, settle=60e-9):
    """VREG through the hold of each point, moving exponentially to its level."""
    hold = modelbench.LEVEL_HOLD
    time = np.arange(0.0, len(order) * hold + 1e-12, 1e-9)
    target = np.array([levels[code] + flag * dither[code] for code, flag in order])
    index = np.minimum((time // hold).astype(int), len(order) - 1)
    previous = np.concatenate([[target[0]], target[:-1]])[index]
    since = time - index * hold
    return time, target[index] + (previous - target[index]) * np.exp(-since / settle * 5)


def test_levels_read_from_a_known_waveform():
    levels, dither = level_table(carry=0.25, dither=0.97)
    order = modelbench.level_order()
    time, vreg = level_waveform(levels, dither, order)
    found, steps = modelbench.dac_levels(time, vreg, order)
    assert found == pytest.approx(levels, abs=1e-9)
    assert steps == pytest.approx(dither, abs=1e-9)
    assert (found[32] - found[31]) / UNIT == pytest.approx(1.25, abs=1e-5)


def test_level_still_moving_fails():
    levels, dither = level_table()
    order = modelbench.level_order()
    time, vreg = level_waveform(levels, dither, order, settle=2e-6)
    with pytest.raises(BenchError, match="still moves"):
        modelbench.dac_levels(time, vreg, order)


@pytest.mark.parametrize("change", ["short run", "nan", "order"])
def test_garbled_level_waveform_fails(change):
    levels, dither = level_table()
    order = modelbench.level_order()
    time, vreg = level_waveform(levels, dither, order)
    if change == "short run":
        time, vreg = time[:time.size // 2], vreg[:time.size // 2]
    elif change == "nan":
        vreg[500] = math.nan
    else:
        order = order[:-1] + [order[0]]
    with pytest.raises(BenchError):
        modelbench.dac_levels(time, vreg, order)


def test_level_deck_steps_every_code_and_the_dither_unit():
    deck = modelbench.level_deck([1.2, 1.3], [2e-3, 3e-3], 1.8)
    assert "xdac    d5 d4 d3 d2 d1 d0 dith dac_on idac vref vdd 0 dac" in deck
    assert "bload vreg 0 i = max(pwl(v(vreg), 1.200000, 2.000000e-03, 1.300000, 3.000000e-03), 0)" in deck
    assert f"tran {modelbench.MAX_STEP:g} {128 * modelbench.LEVEL_HOLD:.6g}" in deck
    assert "wrdata levels.data v(vreg)" in deck


# -----------------------------------------------------------------------------
# Loop latency
# -----------------------------------------------------------------------------

def test_latency_of_a_double_real_pole():
    # Q = 0.5 is a double pole at w0, with 2/w0 of group delay: 51.3 ns at 6.2 MHz
    latency = loop_latency(6.2e6, 0.5, 1e15, 20e-9)
    assert latency == pytest.approx(1 + 2 / (2 * math.pi * 6.2e6) / 20e-9, rel=1e-6)
    assert latency == pytest.approx(3.567, abs=1e-3)


def test_latency_is_the_first_moment_of_the_model_response():
    values = json.loads(CASE.read_text())["parameters"]
    values.update(dac_pole_hz=6.2e6, dac_pole_q=0.67, ldo_bandwidth_hz=28e6)
    analog = Analog(Parameters(**values))
    state, response = np.zeros(3), []
    for _ in range(400 * 20):
        state = analog.a_step @ state + analog.b_step
        response.append(state[2])
    step = 20e-9 / 20
    moment = np.sum(1 - np.array(response)) * step + step / 2
    expected = loop_latency(6.2e6, 0.67, 28e6, 20e-9) - 1
    assert moment / 20e-9 == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx((1 / (0.67 * 2 * math.pi * 6.2e6) + 1 / (2 * math.pi * 28e6)) / 20e-9)


def test_lower_pole_is_later():
    assert loop_latency(5e6, 0.67, 28e6, 20e-9) > loop_latency(8e6, 0.67, 28e6, 20e-9) + 0.8


@pytest.mark.parametrize("garbled", [(0.0, 0.67, 28e6, 20e-9), (6e6, -0.67, 28e6, 20e-9),
                                     (6e6, 0.67, math.nan, 20e-9), (6e6, 0.67, 28e6, None)])
def test_garbled_latency_fails(garbled):
    with pytest.raises(ParameterError):
        loop_latency(*garbled)


def test_gain_margins():
    margins = gain_margins({1: (32, 128), 5: (2, 4)}, 3.0)
    assert margins[1] == pytest.approx((8.0, 6.0, 2.0))
    assert margins[5] == pytest.approx((0.5, 0.1875, 0.3125))
    assert gain_margins({1: (4, 64)}, 2.0)[1][2] == pytest.approx(-1.0)


@pytest.mark.parametrize("gains, latency", [({}, 3.0), ({1: (32,)}, 3.0), ({1: (32, -1)}, 3.0), ({1: (32, 2)}, 0.0)])
def test_garbled_gains_fail(gains, latency):
    with pytest.raises(ParameterError):
        gain_margins(gains, latency)
