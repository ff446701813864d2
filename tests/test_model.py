# =============================================================================
# test_model.py  known-answer checks of the phase-domain model
# =============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kazclk import modelbench
from kazclk.model import Analog, ParameterError, Parameters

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
