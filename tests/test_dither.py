# =============================================================================
# test_dither.py  known-answer checks of the dither TIE estimate
# =============================================================================
import numpy as np
import pytest

from kazclk import dither
from kazclk.cosim import BenchError, T_REF

PS = 1e-12
RATIO = 0.00284                         # one DAC unit, fractional frequency
STEP = RATIO * T_REF                    # phase of one unit held one cycle, 56.8 ps
FAST = 2e9                              # a pole far above the reference


def edges(count):
    return 5e-9 + np.arange(count) * T_REF


def test_one_unit_for_one_cycle_moves_the_phase_by_its_step():
    times = edges(8)
    units = np.array([0, 0, 1, 0, 0, 0, 0], float)
    tie = dither.tie_estimate(times, units, RATIO, FAST, 0.5, times)
    assert tie[2] == pytest.approx(0, abs=0.5 * PS)
    # a fast ring gives early edges, so the TIE falls by the step
    assert tie[3] == pytest.approx(-STEP, rel=0.01)
    assert tie[-1] == pytest.approx(-STEP, rel=0.01)


def test_slow_poles_spread_the_step_but_keep_its_size():
    times = edges(40)
    units = np.zeros(39)
    units[2] = 1
    tie = dither.tie_estimate(times, units, RATIO, 6e6, 0.66, times)
    assert -tie[3] < 0.5 * STEP
    assert tie[-1] == pytest.approx(-STEP, rel=0.01)


def test_a_logged_row_applies_from_the_edge_before_it():
    times = edges(8)
    rows = np.zeros(8, int)
    rows[3] = 1                         # logged before edge 3, held from edge 2 to edge 3
    held_from, units = dither.applied_units(times, rows, np.zeros(8, int))
    assert held_from.size == units.size + 1
    tie = dither.tie_estimate(held_from, units, RATIO, FAST, 0.5, times)
    assert tie[2] == pytest.approx(0, abs=0.5 * PS)
    assert tie[3] == pytest.approx(-STEP, rel=0.01)


def test_dither_unit_counts_as_one_code():
    times = edges(6)
    codes = np.array([13, 13, 13, 14, 13, 13])
    dithers = np.array([0, 0, 1, 0, 0, 0])
    _, units = dither.applied_units(times, codes, dithers)
    assert list(units) == [13, 14, 14, 13, 13]


def test_detrended_removes_a_line_only():
    times = np.arange(10.0)
    bump = np.zeros(10)
    bump[5] = 1.0
    out = dither.detrended(times, 3 * times + 2 + bump)
    assert np.ptp(out) == pytest.approx(1.0, rel=0.1)


@pytest.mark.parametrize("times, codes", [
    (np.array([0.0, 2e-8, 1e-8, 3e-8]), np.zeros(4)),      # edges not increasing
    (edges(5), np.zeros(4)),                                 # one row short
    (edges(2), np.zeros(2)),                                 # too few rows
])
def test_garbled_log_fails(times, codes):
    with pytest.raises(BenchError):
        dither.applied_units(times, codes, np.zeros(len(codes)))


def test_time_outside_the_log_fails():
    times = edges(5)
    with pytest.raises(BenchError):
        dither.tie_estimate(times, np.zeros(4), RATIO, FAST, 0.5, [times[-1] + 1e-9])
    with pytest.raises(BenchError):
        dither.tie_estimate(times, np.zeros(4), -RATIO, FAST, 0.5, times)


def write_run(folder, units, tie_scale):
    times = edges(len(units))
    rows = [f"{k} {t * 1e9:.4f} 879 3 {u} 0 0 17 0 3 10 {k}" for k, (t, u) in enumerate(zip(times, units))]
    (folder / "logic.log").write_text("\n".join(rows) + "\n")
    held_from, held = dither.applied_units(times, units, np.zeros(len(units)))
    clk = np.arange(times[0], times[-1], 1 / 862.5e6)
    tie = tie_scale * dither.tie_estimate(held_from, held, RATIO, 6.17e6, 0.66, clk)
    np.savetxt(folder / "tie_window.txt", np.column_stack([clk, tie]))


def test_compare_finds_its_own_estimate(tmp_path):
    units = [13, 14, 13, 14, 14, 14, 13, 13, 14, 13, 14, 14, 13, 14]
    write_run(tmp_path, units, 1.0)
    result = dither.compare(tmp_path, RATIO, 6.17e6, 0.66)
    assert result["correlation"] == pytest.approx(1.0, abs=1e-6)
    assert result["estimate_pp"] == pytest.approx(result["measured_pp"], rel=1e-6)


def test_compare_tells_a_measured_tie_of_twice_the_size(tmp_path):
    units = [13, 14, 13, 14, 14, 14, 13, 13, 14, 13, 14, 14, 13, 14]
    write_run(tmp_path, units, 2.0)
    result = dither.compare(tmp_path, RATIO, 6.17e6, 0.66)
    assert result["measured_pp"] == pytest.approx(2 * result["estimate_pp"], rel=1e-6)


def test_compare_of_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(BenchError):
        dither.compare(tmp_path, RATIO, 6.17e6, 0.66)
    write_run(tmp_path, [13, 14, 13, 14, 13], 1.0)
    (tmp_path / "tie_window.txt").write_text("1 2 3\n")
    with pytest.raises(BenchError):
        dither.compare(tmp_path, RATIO, 6.17e6, 0.66)
