# =============================================================================
# test_robust.py  checks of the cold-start sweep's figures
# =============================================================================
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from kazclk import robust
from kazclk.cosim import BenchError
from kazclk.model import Analog, Parameters

CASE = Path(__file__).parent / "cases" / "model_params.json"


def start(n_integer=17, fraction=0x4000, index=0, lock=3000, cause="", tie=30e-12):
    return robust.StartResult(n_integer=n_integer, fraction=fraction, start=index, lock_cycle=lock,
                              cause=cause, tie_s=tie, cycles=lock + robust.AFTER_LOCK)


def failed(n_integer=17, fraction=0x4000, index=0, cause="no lock within 10000 cycles"):
    return start(n_integer, fraction, index, lock=-1, cause=cause, tie=math.nan)


# -----------------------------------------------------------------------------
# Counting and picking
# -----------------------------------------------------------------------------

def test_failures_are_counted():
    results = [start(index=0), failed(index=1), start(index=2), failed(index=3, cause="lock lost 12 cycles after lock")]
    assert robust.lock_failures(results) == 2
    assert robust.lock_failures([start(index=index) for index in range(8)]) == 0


@pytest.mark.parametrize("locks", [(3000, 4100, 3500), (4100, 3500, 3000)])
def test_slowest_lock_in_either_order(locks):
    results = [start(index=index, lock=lock) for index, lock in enumerate(locks)]
    slowest = robust.slowest_lock(results + [failed(index=5)])
    assert slowest.lock_cycle == 4100 and slowest.start == locks.index(4100)


@pytest.mark.parametrize("ties", [(20e-12, 38e-12, 25e-12), (38e-12, 25e-12, 20e-12)])
def test_worst_tie_in_either_order(ties):
    results = [start(index=index, tie=tie) for index, tie in enumerate(ties)]
    worst = robust.worst_tie([failed(index=7)] + results)
    assert worst.tie_s == 38e-12 and worst.start == ties.index(38e-12)


def test_sweep_with_no_lock_has_no_worst():
    results = [failed(index=index) for index in range(3)]
    assert robust.slowest_lock(results) is None and robust.worst_tie(results) is None
    assert robust.lock_failures(results) == 3


def test_locked_at_a_ratio():
    results = [start(18, 0, 0), failed(18, 0, 1), start(9, 0, 0)]
    assert robust.locked_at(results, 18, 0) == (1, 2)
    assert robust.locked_at(results, 9, 0) == (1, 1)
    with pytest.raises(ValueError):
        robust.locked_at(results, 13, 0x2E14)


@pytest.mark.parametrize("garbled", [start(tie=math.nan), start(lock=-1), start(lock=0), start(tie=-1e-12),
                                     failed(cause="")])
def test_garbled_start_fails(garbled):
    with pytest.raises(ValueError):
        robust.lock_failures([start(), garbled])


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        robust.lock_failures([])


def test_report_lists_every_failure(capsys):
    results = [start(9, 0, 0), failed(9, 0, 1), start(18, 0, 0, lock=4000, tie=41e-12), start(18, 0, 1)]
    robust.report(results, 20e-9)
    out = capsys.readouterr().out
    assert "lock_failures = 1" in out
    assert "robust start failure: N.F = 9.00000 start 1: no lock within 10000 cycles" in out
    assert "robust_lock_9_0 = 0" in out and "robust_lock_18_0 = 1" in out
    assert "robust_worst_lock_us = 80.000" in out and "robust_worst_tie_ps = 41.00" in out


# -----------------------------------------------------------------------------
# Sweep table and start states
# -----------------------------------------------------------------------------

def test_sweep_table():
    ratios = [n_integer + fraction / 65536 for n_integer, fraction in robust.RATIOS]
    assert len(ratios) >= 8 and len(set(ratios)) == len(ratios)
    assert {9.0, 17.25, 18.0} <= set(ratios) and min(ratios) == 9.0 and max(ratios) == 18.0
    assert len(robust.STARTS) >= 8
    phases = sorted(state[0] for state in robust.STARTS)
    assert phases[0] == 0 and phases[-1] < 1 and len(set(phases)) == len(phases)


def case():
    return Parameters(**json.loads(CASE.read_text())["parameters"])


def test_start_state_is_set():
    from kazclk import twin
    analog, logic = Analog(case()), twin.Twin()
    robust.set_start(analog, logic, robust.STARTS[3], 17.25)
    assert analog.phase == pytest.approx(0.375 * 17.25)
    assert logic.accumulator == 0x8000
    assert [getattr(logic.modulator, name) for name in robust.MODULATOR_STATE] == [12, 30, 1, 1]


def test_start_states_differ():
    assert len(set(robust.STARTS)) == len(robust.STARTS)
    assert all(len(state) == 2 + len(robust.MODULATOR_STATE) for state in robust.STARTS)
    assert robust.STARTS[0][1:] == (0xFFFF, 0, 0, 0, 0)


class Integrators:
    def __init__(self):
        self.first = self.second = self.alternate = self.code = self.dither = 0


def test_twin_without_the_modulator_state_fails():
    from kazclk import twin
    logic = twin.Twin()
    logic.modulator = Integrators()
    with pytest.raises(BenchError, match="modulator"):
        robust.set_start(Analog(case()), logic, robust.STARTS[1], 17.25)


def test_loop_that_cannot_lock_is_a_failure():
    values = json.loads(CASE.read_text())["parameters"]
    values["band_hz"] = [hertz / 4 for hertz in values["band_hz"]]
    result = robust.run_start(Parameters(**values), 17, 0x4000, 0)
    assert result.failed and result.lock_cycle == -1 and math.isnan(result.tie_s)
    assert "calibration" in result.cause or "no lock" in result.cause


def test_first_start_is_the_reset_state():
    from kazclk import twin
    logic = twin.Twin()
    reset = (logic.accumulator, *[getattr(logic.modulator, name) for name in robust.MODULATOR_STATE])
    assert robust.STARTS[0][1:] == reset and robust.STARTS[0][0] == 0


# -----------------------------------------------------------------------------
# Near-integer starts
# -----------------------------------------------------------------------------

def trained(n_integer, fraction, index, gain, lock=3000):
    result = start(n_integer, fraction, index, lock=lock)
    result.trained_gain = gain
    return result


class Dtc(SimpleNamespace):
    right_gain = Parameters.right_gain


DTC = Dtc(ref_period_s=20e-9, dtc_fine_lsb_s=17.06e-12)


def test_near_integer_words():
    assert robust.NEAR_INTEGER == ((17, 0x0100), (17, 0xFE00), (17, 0xFF00), (13, 0xFF00))


def test_right_gain_known_answer():
    # 16 x 20 ns / (17.99609 x 17.06 ps) = 1042.3; 13.99609 reads 14/18 times as far
    assert DTC.right_gain(17 + 0xFF00 / 65536) == pytest.approx(1042.3, abs=0.1)
    assert DTC.right_gain(13 + 0xFF00 / 65536) == pytest.approx(1340.2, abs=0.1)


@pytest.mark.parametrize("gains", [(1318, 1000), (1000, 1318)])
def test_worst_gain_error_in_either_order(gains):
    results = [trained(17, 0xFE00, index, gain) for index, gain in enumerate(gains)]
    worst, error = robust.worst_gain_error(results, DTC)
    assert worst.trained_gain == 1318
    assert error == pytest.approx(1318 / DTC.right_gain(17 + 0xFE00 / 65536) - 1)
    assert 0.25 < error < 0.28


def test_worst_gain_error_takes_the_size_of_either_sign():
    # 800 lies 23 % below the right gain, 1200 15 % above it
    results = [trained(17, 0xFF00, 0, 1200), trained(17, 0xFF00, 1, 800)]
    worst, error = robust.worst_gain_error(results, DTC)
    assert worst.trained_gain == 800 and error == pytest.approx(800 / 1042.3 - 1, abs=1e-4)


def test_starts_whose_training_did_not_end_have_no_gain_error():
    assert robust.worst_gain_error([failed(17, 0xFF00, 0), start(17, 0xFF00, 1)], DTC) is None
    worst, _ = robust.worst_gain_error([failed(17, 0xFF00, 0), trained(17, 0xFF00, 2, 1100)], DTC)
    assert worst.start == 2


def test_near_integer_report(capsys):
    results = [trained(17, 0x0100, 0, 1050, lock=2400), failed(17, 0xFE00, 1),
               trained(13, 0xFF00, 2, 1700, lock=2600)]
    robust.near_integer_report(results, DTC)
    out = capsys.readouterr().out
    assert "near_integer_unlocked_starts = 1" in out
    assert "near-integer start failure: N.F = 17.99219 start 1: no lock within 10000 cycles" in out
    assert "near_integer_worst_lock_us = 52.000" in out and "near_integer_worst_lock_start = 2" in out
    assert "near_integer_worst_gain_error_pct = 26.8" in out and "near_integer_worst_gain_error_ratio = 13.99609" in out
    assert "near_17_fe00_s1_trained_gain = -1" in out


def test_near_integer_report_of_a_garbled_start_fails():
    garbled = start(17, 0x0100, 0, lock=-5, cause="")
    with pytest.raises(ValueError):
        robust.near_integer_report([garbled], DTC)


# -----------------------------------------------------------------------------
# Near-half starts against the cold lock
# -----------------------------------------------------------------------------

def test_near_half_words():
    assert robust.NEAR_HALF == ((9, 0x7E00), (9, 0x7F00), (9, 0x8080), (17, 0x8080), (17, 0x8100), (9, 0x0100))
    assert robust.COLD_LOCK_S == 50e-6


def test_slow_starts_known_answer():
    # 2,500 cycles of 20 ns are the 50 us limit itself, 2,501 lie past it
    results = [start(9, 0x7E00, 0, lock=2500), start(9, 0x7E00, 1, lock=2501), failed(9, 0x7E00, 2),
               start(9, 0x7E00, 3, lock=1250)]
    unlocked, late = robust.slow_starts(results, 20e-9)
    assert [result.start for result in unlocked] == [2]
    assert [result.start for result in late] == [1]
    # at twice the period 1,250 cycles reach the limit and 2,500 pass it
    _, late = robust.slow_starts(results, 40e-9)
    assert [result.start for result in late] == [0, 1]


@pytest.mark.parametrize("locks", [(2400, 2700), (2700, 2400)])
def test_slow_starts_in_either_order(locks):
    results = [start(9, 0x8080, index, lock=lock) for index, lock in enumerate(locks)]
    _, late = robust.slow_starts(results, 20e-9)
    assert [result.lock_cycle for result in late] == [2700]


def test_slow_starts_needs_a_period_and_a_limit():
    with pytest.raises(ValueError):
        robust.slow_starts([start()], 0.0)
    with pytest.raises(ValueError):
        robust.slow_starts([start()], 20e-9, limit=0.0)
    with pytest.raises(ValueError):
        robust.slow_starts([], 20e-9)


def test_near_half_report(capsys):
    results = [start(9, 0x8080, 0, lock=2200), failed(9, 0x8080, 1), start(17, 0x8100, 2, lock=3000)]
    robust.near_half_report(results, DTC)
    out = capsys.readouterr().out
    assert "near_half_unlocked_starts = 1" in out
    assert "near_half_late_starts = 1" in out
    assert "near_half_slow_starts = 2" in out
    assert "near-half start failure: N.F = 9.50195 start 1: no lock within 10000 cycles" in out
    assert "near-half start late: N.F = 17.50391 start 2: lock after 60.00 us" in out
    assert "near_half_worst_lock_us = 60.000" in out and "near_half_worst_lock_start = 2" in out
    assert "half_9_8080_s1_lock_cycles = -1" in out


def test_near_half_report_of_a_garbled_start_fails():
    garbled = start(9, 0x7F00, 0, lock=3000, tie=math.nan)
    with pytest.raises(ValueError):
        robust.near_half_report([garbled], DTC)
