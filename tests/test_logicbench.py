# =============================================================================
# test_logicbench.py  measurements of the logic bench
# =============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from kazclk import logicbench
from kazclk.logicbench import (BenchError, accumulator_carries, accumulator_match, clean, modulus_hazards,
                               parse_unknown_outputs, ring_started)
from kazclk.model import Parameters

NS = 1e-9


# -----------------------------------------------------------------------------
# Modulus clearance
# -----------------------------------------------------------------------------
EDGES = [0.4 * NS, 20.4 * NS, 40.4 * NS]


@pytest.mark.parametrize("change, edge", [(17.5 * NS, 20.4 * NS), (23.3 * NS, 20.4 * NS)])
def test_change_inside_3_ns_either_side(change, edge):
    assert modulus_hazards([change], EDGES) == [(change, edge)]


@pytest.mark.parametrize("change", [17.3 * NS, 23.5 * NS, 10.4 * NS])
def test_change_outside_3_ns_either_side(change):
    assert modulus_hazards([change], EDGES) == []


def test_hazard_pairs_the_nearer_edge():
    edges = [10 * NS, 14 * NS]
    assert modulus_hazards([11.5 * NS], edges) == [(11.5 * NS, 10 * NS)]
    assert modulus_hazards([12.5 * NS], edges) == [(12.5 * NS, 14 * NS)]


def test_locked_timing_is_clear():
    # modulus launched on the falling edge, divider edges 1 to 2 ns after the rising edge
    changes = [(10 + 20 * k) * NS for k in range(50)]
    edges = [(1.5 + 20 * k) * NS for k in range(50)]
    assert modulus_hazards(changes, edges) == []
    assert len(modulus_hazards(changes, [edge + 7 * NS for edge in edges])) == 50


# -----------------------------------------------------------------------------
# Modulus sequence against the accumulator
# -----------------------------------------------------------------------------
def test_carries_of_a_quarter():
    assert list(accumulator_carries(0x4000, 0, 8)) == [0, 0, 0, 1, 0, 0, 0, 1]
    assert list(accumulator_carries(0x4000, 0xFFFF, 4)) == [1, 0, 0, 0]


def test_match_finds_the_start_residue():
    fraction = round(0.6789 * 65536)
    moduli = 15 + accumulator_carries(fraction, 0x1234, 300)
    start = accumulator_match(moduli, 15, fraction)
    assert start is not None
    assert list(15 + accumulator_carries(fraction, start, 300)) == list(moduli)


def test_match_rejects_a_moved_carry():
    fraction = 0x4000
    moduli = list(17 + accumulator_carries(fraction, 0, 64))
    moduli[3], moduli[4] = moduli[4], moduli[3]
    assert accumulator_match(moduli, 17, fraction) is None


def test_match_rejects_wrong_integer_and_fraction():
    moduli = 17 + accumulator_carries(0x4000, 0, 64)
    assert accumulator_match(moduli, 18, 0x4000) is None
    assert accumulator_match(moduli, 17, 0x8000) is None
    assert accumulator_match(np.append(moduli, 19), 17, 0x4000) is None


def test_match_needs_samples():
    with pytest.raises(BenchError):
        accumulator_match([], 17, 0x4000)


# -----------------------------------------------------------------------------
# Start-up tables
# -----------------------------------------------------------------------------
CASE = Path(__file__).parent / "cases" / "model_params.json"


@pytest.mark.parametrize("times, errors, cycles", [("startup_time_s", "startup_error_v", 160),
                                                   ("wake_time_s", "wake_error_v", 96)])
def test_tables_settle_when_the_ring_starts(times, errors, cycles):
    parameters = Parameters(**json.loads(CASE.read_text())["parameters"])
    grid = [0.25e-6 * step for step in range(41)]
    for name in (times, errors):
        setattr(parameters, name, grid if name == times else [0.1 * (1 - time / grid[-1]) for time in grid])
    held = ring_started(parameters, cycles, cycles)
    start = cycles * parameters.ref_period_s
    pairs = list(zip(getattr(held, times), getattr(held, errors), getattr(parameters, errors)))
    assert getattr(held, times) == grid
    assert all(error == before for time, error, before in pairs if time < start)
    assert all(error == 0.0 for time, error, _ in pairs if time >= start)
    assert any(before != 0.0 for time, _, before in pairs if time >= start)


# -----------------------------------------------------------------------------
# Reset test output
# -----------------------------------------------------------------------------
def test_unknown_outputs_parsed():
    text = "PASS  div_p never unknown\nunknown_outputs = 0\n20 passed, 0 failed\n"
    assert parse_unknown_outputs(text) == 0
    assert parse_unknown_outputs("FAIL  band never unknown\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["20 passed, 0 failed\n",
                                  "unknown_outputs = x\n",
                                  "unknown_outputs = -1\n",
                                  "unknown_outputs =\n",
                                  "unknown_outputs = 2 of 14\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n",
                                  "  unknown_outputs = 0\n"])
def test_missing_or_garbled_line_fails(text):
    with pytest.raises(BenchError):
        parse_unknown_outputs(text)


# -----------------------------------------------------------------------------
# Printed text
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["ERROR: Failed 1 of 14 tests", "Timestep too small at 1e-9",
                                  "3 simulation(s) aborted", "simulations aborted", "an error here"])
def test_simulator_words_reworded(text):
    cleaned = clean(text)
    assert "error" not in cleaned.lower()
    assert "timestep too small" not in cleaned.lower()
    assert "aborted" not in cleaned.lower()


# listed misses
NAMES = ["cold_start_9_0", "out_of_reach_high", "standby_wake"]


def test_listed_case_read_with_its_reason():
    text = "logic_flow  not built\nlogic_case_out_of_reach_high   reaches the target\n"
    assert logicbench.listed_cases(text, NAMES) == {"out_of_reach_high": "reaches the target"}


@pytest.mark.parametrize("text", ["logic_case_no_such_case  a reason\n", "logic_case_standby_wake\n",
                                  "logic_case_standby_wake    \n"])
def test_listed_case_unknown_or_without_reason_fails(text):
    with pytest.raises(logicbench.BenchError):
        logicbench.listed_cases(text, NAMES)


def outcomes(*pairs):
    return [{"case": case, "failures": failures} for case, failures in pairs]


def test_listed_failures_kept_out_of_the_count():
    counted = logicbench.tally(outcomes(("cold_start_9_0", 2), ("out_of_reach_high", 5)), {"out_of_reach_high": "x"})
    assert counted == (2, 5, [])


def test_listed_case_that_passes_is_a_failure():
    counted = logicbench.tally(outcomes(("cold_start_9_0", 0), ("out_of_reach_high", 0)), {"out_of_reach_high": "x"})
    assert counted == (1, 0, ["out_of_reach_high"])


def test_unlisted_failures_counted_in_either_order():
    first = logicbench.tally(outcomes(("cold_start_9_0", 3), ("standby_wake", 1)), {})
    second = logicbench.tally(outcomes(("standby_wake", 1), ("cold_start_9_0", 3)), {})
    assert first == second == (4, 0, [])
