# =============================================================================
# test_locked.py  known-answer checks of the locked run's measurements
# =============================================================================
import math

import numpy as np
import pytest

from kazclk import locked, replay, tieplot
from kazclk.cosim import PINS, BenchError, T_REF

PS = 1e-12
RING = 1 / 862.5e6
VDD = 1.8


# -----------------------------------------------------------------------------
# Divider count
# -----------------------------------------------------------------------------

def divider_from(moduli, delay, period=RING, start=10):
    """Ring edges and the divider edges they launch for a modulus sequence."""
    ring = np.arange(start + sum(moduli) + 10) * period
    launch = start + np.concatenate([[0], np.cumsum(moduli)])
    return ring, ring[launch] + delay


MODULI = [18, 17, 17, 17, 18, 17, 17, 17, 18, 17]


def test_counts_follow_the_moduli():
    ring, divider = divider_from(MODULI, 300 * PS)
    wrong, counts = locked.count_errors(ring, divider, MODULI)
    assert wrong == 0
    assert list(counts) == MODULI


def test_counts_with_a_delay_longer_than_a_ring_period():
    ring, divider = divider_from(MODULI, 1.4 * RING)
    wrong, counts = locked.count_errors(ring, divider, MODULI)
    assert wrong == 0
    assert list(counts) == MODULI


def test_one_period_long_or_short_counts():
    ring, divider = divider_from(MODULI, 300 * PS)
    long = list(MODULI)
    long[3] += 1
    assert locked.count_errors(ring, divider, long)[0] == 1
    short = list(MODULI)
    short[6] -= 1
    assert locked.count_errors(ring, divider, short)[0] == 1


def test_a_divider_edge_one_ring_cycle_late_counts_twice():
    ring, divider = divider_from(MODULI, 300 * PS)
    divider[4] += RING
    wrong, counts = locked.count_errors(ring, divider, MODULI)
    assert wrong == 2
    assert counts[3] == MODULI[3] + 1 and counts[4] == MODULI[4] - 1


def test_a_missing_divider_edge_counts():
    ring, divider = divider_from(MODULI, 300 * PS)
    divider = np.delete(divider, 5)
    expected = MODULI[:4] + [MODULI[4]] + MODULI[6:]
    wrong, counts = locked.count_errors(ring, divider, expected)
    assert wrong == 1
    assert counts[4] == MODULI[4] + MODULI[5]


def test_count_inputs_that_cannot_be_counted_fail():
    ring, divider = divider_from(MODULI, 300 * PS)
    with pytest.raises(BenchError):
        locked.count_errors(ring, divider, MODULI[:-1])
    with pytest.raises(BenchError):
        locked.count_errors(ring, divider[:1], [])
    with pytest.raises(BenchError):
        locked.count_errors(np.empty(0), divider, MODULI)
    with pytest.raises(BenchError):
        locked.count_errors(ring, divider[::-1], MODULI)


# -----------------------------------------------------------------------------
# Edge counter of the logic
# -----------------------------------------------------------------------------

COUNTER_REFERENCES = 8e-9 + np.arange(12) * T_REF


def counter_log(divider, lag=3, start=0):
    """Logged counts of a counter that sees every divider edge, lag reference edges late."""
    earlier = np.concatenate([[0.0] * lag, COUNTER_REFERENCES[:-lag]])
    return (start + np.searchsorted(divider, earlier)) % 4096


def test_counter_that_follows_the_divider_passes():
    divider = COUNTER_REFERENCES + 1.5e-9
    assert locked.counter_errors(counter_log(divider), COUNTER_REFERENCES, divider) == (9, 0)
    assert locked.counter_errors(counter_log(divider, start=4093), COUNTER_REFERENCES, divider) == (9, 0)


def test_counter_one_reference_edge_early_or_late_fails():
    # no divider edge in cycle 5 and two in cycle 7, so that the lag shows
    divider = np.sort(np.concatenate([np.delete(COUNTER_REFERENCES, 5), [COUNTER_REFERENCES[7] + 11e-9]]) + 1.5e-9)
    assert locked.counter_errors(counter_log(divider), COUNTER_REFERENCES, divider) == (9, 0)
    assert locked.counter_errors(counter_log(divider, lag=2), COUNTER_REFERENCES, divider) == (9, 2)
    assert locked.counter_errors(counter_log(divider, lag=4), COUNTER_REFERENCES, divider)[1] >= 2


def test_counter_of_both_edges_or_of_none_fails():
    divider = COUNTER_REFERENCES + 1.5e-9
    both = np.sort(np.concatenate([divider, divider + 8e-9]))
    assert locked.counter_errors(counter_log(both), COUNTER_REFERENCES, divider) == (9, 8)
    assert locked.counter_errors(np.zeros(12, dtype=int), COUNTER_REFERENCES, divider) == (9, 8)


def test_counter_inputs_that_cannot_be_judged_fail():
    divider = COUNTER_REFERENCES + 1.5e-9
    counts = counter_log(divider)
    with pytest.raises(BenchError):
        locked.counter_errors(counts[:-1], COUNTER_REFERENCES, divider)
    with pytest.raises(BenchError):
        locked.counter_errors(counts[:4], COUNTER_REFERENCES[:4], divider)
    with pytest.raises(BenchError):
        locked.counter_errors(counts, COUNTER_REFERENCES, np.empty(0))
    with pytest.raises(BenchError):
        locked.counter_errors(counts, COUNTER_REFERENCES, divider[::-1])


# -----------------------------------------------------------------------------
# Filter moves
# -----------------------------------------------------------------------------

def filter_words(preset, directions, gear=locked.LAST_GEAR):
    """Fine words of the filter for a run of decisions, as the logic computes them."""
    kp, ki = locked.GAINS[gear]
    integral = preset << 6
    words = [preset, preset]
    for up in directions:
        integral = integral + ki if up else integral - ki
        words.append((integral >> 6) + (kp if up else -kp))
    return np.array(words), np.full(len(words), gear)


def test_moves_rebuilt_from_the_words():
    directions = [True, True, False, True, False, False, False, True]
    words, gears = filter_words(2307, directions)
    first, moves = locked.filter_moves(words, gears, 2307)
    assert first == 2
    assert list(moves) == [1 if up else -1 for up in directions]


def test_moves_in_gear_1_across_the_integer_part():
    directions = [True] * 5 + [False] * 3
    words, gears = filter_words(1000, directions, gear=1)
    assert list(locked.filter_moves(words, gears, 1000)[1]) == [1] * 5 + [-1] * 3


def test_a_word_off_both_candidates_is_garbled():
    words, gears = filter_words(2307, [True, False, True, True])
    words[4] += 1
    moves = locked.filter_moves(words, gears, 2307)[1]
    assert moves[2] == 0


def test_moves_need_a_moving_word_and_matching_gears():
    with pytest.raises(BenchError):
        locked.filter_moves(np.full(6, 2307), np.full(6, 3), 2307)
    words, gears = filter_words(2307, [True, False])
    with pytest.raises(BenchError):
        locked.filter_moves(words, gears[:-1], 2307)
    gears[:] = 0
    with pytest.raises(BenchError):
        locked.filter_moves(words, gears, 2307)


# -----------------------------------------------------------------------------
# Sign check
# -----------------------------------------------------------------------------

TRIP = 33 * PS
BAND = 5 * PS


def test_decisions_that_follow_the_edge_order_pass():
    errors = np.array([math.nan, -20, 10, 50, 80, 30, 36]) * PS
    early = np.array([False, True, True, False, False, True, False])
    moves = np.where(early, -1, 1)
    wrong, flags = locked.sign_errors(errors, early, moves, TRIP, BAND)
    assert wrong == 0 and not flags.any()


def test_a_swapped_decision_counts_either_way():
    errors = np.array([-20, 10, 50, 80]) * PS
    early = np.array([True, True, False, False])
    for index in (1, 2):
        swapped = early.copy()
        swapped[index] = not swapped[index]
        wrong, flags = locked.sign_errors(errors, swapped, np.where(swapped, -1, 1), TRIP, BAND)
        assert wrong == 1 and flags[index]


def test_a_move_against_its_decision_counts():
    errors = np.array([-20, 10, 50, 80]) * PS
    early = np.array([True, True, False, False])
    moves = np.where(early, -1, 1)
    moves[3] = -1
    wrong, flags = locked.sign_errors(errors, early, moves, TRIP, BAND)
    assert wrong == 1 and flags[3]
    moves[3] = 0
    assert locked.sign_errors(errors, early, moves, TRIP, BAND)[0] == 1


def test_decisions_inside_the_band_are_not_judged():
    errors = np.array([29, 37, math.nan]) * PS
    early = np.array([False, True, True])
    wrong, _ = locked.sign_errors(errors, early, np.where(early, -1, 1), TRIP, BAND)
    assert wrong == 0
    wrong, _ = locked.sign_errors(errors, early, np.where(early, -1, 1), TRIP, 3 * PS)
    assert wrong == 2


def test_sign_inputs_that_do_not_line_up_fail():
    with pytest.raises(BenchError):
        locked.sign_errors(np.zeros(3), np.zeros(2, bool), np.ones(3, int), TRIP, BAND)
    with pytest.raises(BenchError):
        locked.sign_errors(np.zeros(3), np.zeros(3, bool), np.ones(3, int), math.nan, BAND)


# -----------------------------------------------------------------------------
# Locked window and hand-over
# -----------------------------------------------------------------------------

def test_locked_window_is_the_last_whole_cycles_about_the_trip_point():
    errors = np.full(26, TRIP + 10 * PS)
    errors[4] = TRIP + 60 * PS
    assert locked.locked_window(errors, TRIP) == (5, 25)
    errors[4] = TRIP - 60 * PS
    assert locked.locked_window(errors, TRIP) == (5, 25)


def test_locked_window_too_short_either_side():
    errors = np.full(26, TRIP)
    errors[5] = TRIP + 51 * PS
    assert locked.locked_window(errors, TRIP) is None
    errors[5] = TRIP - 51 * PS
    assert locked.locked_window(errors, TRIP) is None
    errors[5] = math.nan
    assert locked.locked_window(errors, TRIP) is None
    errors = np.full(26, 45 * PS)
    assert locked.locked_window(errors, 0.0) == (5, 25)
    assert locked.locked_window(errors, -10 * PS) is None


def test_window_edges_take_whole_cycles_and_fail_on_a_short_record():
    outputs = 1e-9 + np.arange(400) * RING
    window = locked.window_edges(outputs, 10e-9, 10e-9 + 20 * T_REF)
    assert window.size == 345
    assert window[0] >= 10e-9 and window[-1] < 10e-9 + 20 * T_REF
    with pytest.raises(BenchError):
        locked.window_edges(outputs, 10e-9, 10e-9 + 10 * T_REF)
    with pytest.raises(BenchError):
        locked.window_edges(outputs, 10e-9 + 20 * T_REF, 10e-9)
    with pytest.raises(BenchError):
        locked.window_edges(outputs[:300], 10e-9, 10e-9 + 20 * T_REF)
    with pytest.raises(BenchError):
        locked.window_edges([], 10e-9, 10e-9 + 20 * T_REF)


def test_reference_shift_takes_the_first_divider_edge_late_enough():
    dtc = 5.0e-9
    divider = np.array([2.0e-9, 5.3e-9, 26.16e-9])
    assert locked.reference_shift(dtc, divider, TRIP, -0.4e-9) == pytest.approx(267 * PS)
    divider = np.array([4.8e-9, 25.66e-9])
    assert locked.reference_shift(dtc, divider, TRIP, -0.4e-9) == pytest.approx(-233 * PS)
    divider = np.array([4.5e-9, 25.36e-9])
    assert locked.reference_shift(dtc, divider, TRIP, -0.4e-9) == pytest.approx(20.327e-9)
    with pytest.raises(BenchError):
        locked.reference_shift(dtc, np.array([1e-9, 4e-9]), TRIP, -0.4e-9)


def test_reference_shift_reaches_down_to_its_limit():
    dtc = 10.0e-9
    edge = dtc + TRIP - locked.SHIFT_LIMIT
    assert locked.reference_shift(dtc, [edge - 1 * PS, edge + 1 * PS], TRIP) == pytest.approx(
        -locked.SHIFT_LIMIT + 1 * PS)
    assert locked.reference_shift(dtc, [edge - 1 * PS, edge + 20e-9], TRIP) == pytest.approx(
        20e-9 - locked.SHIFT_LIMIT)


# -----------------------------------------------------------------------------
# Step offsets and the predicted shift
# -----------------------------------------------------------------------------

RATIO = 1 + 600e-6


def test_step_offsets_of_the_dtc_and_the_divider():
    coarse_dtc = np.array([2.6e-9, 22.6e-9])
    coarse_divider = np.array([-3e-9, 4.1e-9, 24.97e-9])
    fine_dtc = coarse_dtc[:1] + 4 * PS
    fine_divider = coarse_divider[1:] / RATIO - 2 * PS
    offsets = locked.step_offsets(coarse_dtc, coarse_divider, fine_dtc, fine_divider, RATIO)
    assert offsets["dtc"] == pytest.approx(4 * PS, abs=1e-15)
    assert offsets["divider"] == pytest.approx(-2 * PS, abs=1e-15)
    swapped = locked.step_offsets(fine_dtc, coarse_divider, coarse_dtc, fine_divider, RATIO)
    assert swapped["dtc"] == pytest.approx(-4 * PS, abs=1e-15)


def test_step_offsets_without_a_pair_fail():
    with pytest.raises(BenchError):
        locked.step_offsets([2.6e-9], [4.1e-9], [3.6e-9], [4.1e-9], RATIO)
    with pytest.raises(BenchError):
        locked.step_offsets([2.6e-9], [4.1e-9], [2.6e-9], [], RATIO)


def test_predicted_shift_moves_the_edges_to_the_closed_step():
    offsets = dict(dtc=5 * PS, divider=-3 * PS)
    closed_edge = 28e-9
    dtc = [8e-9 + 2.7e-9, closed_edge + 2.7e-9, 48e-9 + 2.7e-9]
    divider = np.array([12.0e-9, 32.87e-9, 53.74e-9])
    shift, edge = locked.predicted_shift(dtc, divider, closed_edge, RATIO, offsets, TRIP)
    fine = divider / RATIO - 3 * PS
    expected = fine[1] - (closed_edge + 2.7e-9 + 5 * PS) - TRIP
    assert shift == pytest.approx(expected, abs=1e-15)
    assert edge == pytest.approx(fine[1], abs=1e-15)
    assert locked.predicted_shift(dtc, divider, closed_edge, 1.0, dict(dtc=0.0, divider=0.0), TRIP)[0] == \
        pytest.approx(divider[1] - closed_edge - 2.7e-9 - TRIP, abs=1e-15)


def test_predicted_shift_without_the_closed_dtc_edge_fails():
    with pytest.raises(BenchError):
        locked.predicted_shift([10.7e-9], [32.87e-9], 28e-9, RATIO, dict(dtc=0.0, divider=0.0), TRIP)


# -----------------------------------------------------------------------------
# Cycle table and phase
# -----------------------------------------------------------------------------

def test_cycle_table_pairs_edges_and_samples_the_sign():
    references = 3e-9 + np.arange(4) * T_REF
    falls = references + T_REF / 2
    dtc = references + 1.5e-9
    divider = np.array([dtc[1] + 40 * PS, dtc[2] - 25 * PS, dtc[3] + 10 * PS])
    sign_time = np.array([0, dtc[1] + 2e-9, dtc[1] + 2.1e-9, dtc[2] + 2e-9, dtc[2] + 2.1e-9, 1e-6])
    sign_value = np.array([0, 0, VDD, VDD, 0, 0])
    table = locked.cycle_table(references, falls, dtc, divider, sign_time, sign_value, VDD)
    np.testing.assert_allclose(table[1], dtc)
    assert math.isnan(table[2][0])
    np.testing.assert_allclose(table[2][1:], [40 * PS, -25 * PS, 10 * PS], atol=1e-18)
    assert list(table[3]) == [False, True, False, False]


def test_ring_phase_and_frequency():
    edges = np.arange(100) / 862.5e6
    assert locked.mean_frequency(edges, 3.3e-9, 53.3e-9) == pytest.approx(862.5e6, rel=1e-12)
    with pytest.raises(BenchError):
        locked.ring_phase(edges, [200e-9])


# -----------------------------------------------------------------------------
# Logic log
# -----------------------------------------------------------------------------

LOG_ROWS = ["0 3.4610 2307 3 36 1 1 18 1 2 16 4094", "1 23.4610 2307 3 36 0 1 18 0 3 3 4095",
            "2 43.4610 2309 3 36 0 0 17 0 4 40 0"]


def test_log_reads_its_columns(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("\n".join(LOG_ROWS) + "\n")
    log = locked.LogicLog(path)
    assert len(log) == 3
    np.testing.assert_allclose(log.time, [3.461e-9, 23.461e-9, 43.461e-9])
    assert list(log.fine_word) == [2307, 2307, 2309]
    assert list(log.div_p) == [18, 18, 17]
    assert list(log.dtc_f) == [16, 3, 40]
    assert list(log.edges) == [4094, 4095, 0]
    assert log.row_at(24e-9) == 1
    with pytest.raises(BenchError):
        log.row_at(80e-9)


@pytest.mark.parametrize("text", ["", "\n\n", LOG_ROWS[0] + "\n0 5.0 2307 3 36 1 1 18 1 2 16\n",
                                  "0 3.4610 2307 3 36 x 1 18 1 2 16 4\n", LOG_ROWS[1] + "\n" + LOG_ROWS[0] + "\n"])
def test_log_empty_or_garbled_fails(tmp_path, text):
    path = tmp_path / "logic.log"
    path.write_text(text)
    with pytest.raises(BenchError):
        locked.LogicLog(path)


def test_log_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        locked.LogicLog(tmp_path / "logic.log")


# -----------------------------------------------------------------------------
# Saved state
# -----------------------------------------------------------------------------

def write_raw(path, names, rows):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_state_of_the_last_point_before_the_save(tmp_path):
    names = ["time", "v(supply)", "v(xip.ck)", "v(m.x1.msky130#body)", "v(l_en_ring)", "i(vsupply)"]
    rows = [[0.0, 1.8, 0.1, 0.0, 0.0, -1e-3], [1e-9, 1.8, 0.7, 0.0, 1.7, -1e-3], [2e-9, 1.8, 1.2, 0.0, 1.8, -1e-3]]
    write_raw(tmp_path / "run.raw", names, rows)
    moment, voltages = locked.save_state(tmp_path / "run.raw", 1.5e-9, tmp_path / "state.ic")
    assert moment == 1e-9
    assert voltages == {"xip.ck": 0.7, "l_en_ring": 1.7}
    text = (tmp_path / "state.ic").read_text()
    assert "+ v(xip.ck)=0.7\n" in text and "+ v(l_en_ring)=1.7\n" in text
    assert "supply" not in text.split("\n", 1)[1] and "#" not in text and "i(" not in text
    with pytest.raises(BenchError):
        locked.save_state(tmp_path / "run.raw", -1e-9, tmp_path / "state.ic")


def test_state_from_a_garbled_raw_fails(tmp_path):
    (tmp_path / "run.raw").write_bytes(b"Title: test\nNo. Variables: 2\n")
    with pytest.raises(BenchError):
        locked.save_state(tmp_path / "run.raw", 1e-9, tmp_path / "state.ic")
    with pytest.raises(BenchError):
        locked.save_state(tmp_path / "none.raw", 1e-9, tmp_path / "state.ic")


def test_held_pins_from_state_levels():
    levels = {f"l_{pin}": 0.0 for pin in PINS}
    levels["l_div_p4"] = 1.79
    levels["l_en_ring"] = 1.2
    levels["l_out_s0"] = 0.85
    held = locked.held_from_state(levels, VDD)
    assert held == (1 << len(PINS) - 1) | (1 << len(PINS) - 1 - PINS.index("en_ring"))
    del levels["l_band0"]
    with pytest.raises(BenchError):
        locked.held_from_state(levels, VDD)


def test_first_code_step_matches_the_dtc_map():
    assert locked.first_code_step(dict(gain=1656)) == 78
    assert locked.first_code_step(dict(gain=2541)) == 119
    assert locked.first_code_step(dict(gain=1138)) == 53


# -----------------------------------------------------------------------------
# Start from the fits and the core
# -----------------------------------------------------------------------------

def write_dac_log(path, levels):
    path.write_text("".join(f"vreg_{code}_0 = {level}\n" for code, level in levels.items()))
    return path


def test_fine_gain_from_ring_slope_and_dac_unit(tmp_path):
    # 2 GHz/V ring slope and a 1.28 mV DAC unit give 40 kHz a fine LSB
    fit = dict(level=[1.20, 1.25, 1.30], frequency=[812.5e6, 912.5e6, 1012.5e6])
    log = write_dac_log(tmp_path / "dac_local.log", {30: 1.2000, 31: 1.20128, 32: 1.20256})
    assert locked.fine_gain(fit, log) == pytest.approx(40e3, rel=1e-6)


def test_fine_gain_picks_the_slope_at_the_target(tmp_path):
    log = write_dac_log(tmp_path / "dac_local.log", {30: 1.2000, 31: 1.20128})
    steep_first = dict(level=[1.20, 1.25, 1.30], frequency=[837.5e6, 987.5e6, 1037.5e6])
    steep_last = dict(level=[1.20, 1.25, 1.30], frequency=[712.5e6, 762.5e6, 912.5e6])
    assert locked.fine_gain(steep_first, log) == pytest.approx(3e9 * 1.28e-3 / 64, rel=1e-6)
    assert locked.fine_gain(steep_last, log) == pytest.approx(3e9 * 1.28e-3 / 64, rel=1e-6)


@pytest.mark.parametrize("levels", [{}, {30: 1.2}, {30: 1.2, 31: 1.19}])
def test_fine_gain_needs_a_rising_dac(tmp_path, levels):
    fit = dict(level=[1.20, 1.25, 1.30], frequency=[812.5e6, 912.5e6, 1012.5e6])
    with pytest.raises(BenchError):
        locked.fine_gain(fit, write_dac_log(tmp_path / "dac_local.log", levels))


def test_fine_gain_without_its_log_fails(tmp_path):
    fit = dict(level=[1.20, 1.25, 1.30], frequency=[812.5e6, 912.5e6, 1012.5e6])
    with pytest.raises(BenchError):
        locked.fine_gain(fit, tmp_path / "dac_local.log")


def test_core_nodes_map_into_the_whole_deck():
    assert locked.whole_deck_node("xcore.xdac.vo") == "xip.xcore.xdac.vo"
    assert locked.whole_deck_node("vreg") == "xip.vreg"
    assert locked.whole_deck_node("l_dac_d5") == "l_dac_d5"
    assert locked.whole_deck_node("vdd") == "vdd"
    for own in ("supply", "osc", "o_dac_d5", "held_div", "div_out"):
        assert locked.whole_deck_node(own) is None


def test_pin_level_reads_the_held_word():
    held = 1 << (len(PINS) - 1 - PINS.index("dac_d5"))
    assert locked.pin_level(held, "dac_d5", VDD) == VDD
    assert locked.pin_level(held, "dac_d4", VDD) == 0.0


# -----------------------------------------------------------------------------
# Report of a closed run
# -----------------------------------------------------------------------------

def square(time, edges, vdd=VDD, ramp=20 * PS, start_high=False):
    """A logic waveform toggling at each edge time, with linear ramps."""
    edges = np.asarray(edges, dtype=float)
    before = (np.arange(edges.size) % 2 == 0) != start_high
    points = np.column_stack([edges, edges + ramp]).ravel()
    levels = np.column_stack([np.where(before, 0.0, vdd), np.where(before, vdd, 0.0)]).ravel()
    return np.interp(time, np.concatenate([[time[0]], points]),
                     np.concatenate([[vdd if start_high else 0.0], levels]))


class ClosedRun:
    """Waveforms and cycle log of a closed run in lock, built from known edges."""

    def __init__(self, folder, trip=35 * PS, swap=None, count_slip=None, cycles=26, counter_slip=None):
        self.folder = folder
        self.trip = trip
        self.word = 1000
        moduli = [18, 17, 17, 17] * 8
        first_reference = 8e-9
        references = first_reference + np.arange(cycles) * T_REF
        stop = references[-1] + 11e-9

        # divider edges from the moduli, ring edges underneath, DTC edges before them
        periods = np.array(moduli[:cycles])
        if count_slip is not None:
            periods[count_slip] += 1
        divider = first_reference + 1e-9 + RING * np.concatenate([[0], np.cumsum(periods)])[:cycles]
        ring = divider[0] - 0.3e-9 + RING * np.arange(-int(divider[0] / RING) + 1, 600)
        ring = ring[(ring > 0.1e-9) & (ring < stop - 0.1e-9)]
        wander = 8 * PS * np.where(np.arange(cycles) % 3 == 0, 1, -1)
        errors = trip + wander
        dtc = divider - errors

        # decisions, as the logic samples them at the falling reference edge
        early = errors < trip
        if swap is not None:
            early[swap] = not early[swap]

        # fine words through the last gear's filter, a move two rows after its decision
        kp, ki = locked.GAINS[locked.LAST_GEAR]
        integral = self.word << 6
        words = [self.word, self.word]
        for decision in early[:cycles - 2]:
            integral += -ki if decision else ki
            words.append((integral >> 6) + (-kp if decision else kp))
        gears = [0] + [locked.LAST_GEAR] * (cycles - 1)
        # the logic's counter, three reference edges behind the divider edges at div_clk
        counted = 4090 + np.searchsorted(divider + 90 * PS, np.concatenate([[0.0] * 3, references[:-3]]))
        if counter_slip is not None:
            counted[counter_slip:] += 1
        rows = [f"{row} {references[row] * 1e9:.4f} {words[row]} {gears[row]} 15 0 0 {moduli[row]} 0 3 10 "
                f"{counted[row] % 4096}" for row in range(cycles)]
        (folder / "logic.log").write_text("\n".join(rows) + "\n")
        self.log = locked.LogicLog(folder / "logic.log")

        self.time = np.arange(0, stop, 5 * PS)
        sign_edges = []
        level = False
        for edge, decision in zip(dtc, early):
            if decision != level:
                sign_edges.append(edge + 0.3e-9)
                level = decision
        ring_falls = ring + RING / 2
        self.values = {
            "ref_clk": square(self.time, np.sort(np.concatenate([references, references + T_REF / 2]))),
            "xip.dtc_out": square(self.time, np.sort(np.concatenate([dtc, dtc + 2e-9]))),
            "xip.div_out": square(self.time, np.sort(np.concatenate([divider, divider + 8 * RING]))),
            "div_clk": square(self.time, np.sort(np.concatenate([divider, divider + 8 * RING])) + 90 * PS),
            "bbpd_sign": square(self.time, sign_edges),
            "xip.ck": square(self.time, np.sort(np.concatenate([ring, ring_falls]))),
            "clk_out": square(self.time, np.sort(np.concatenate([ring, ring_falls])) + 60 * PS),
            "xip.dith": square(self.time, references[1:] + 1e-9),
        }
        self.ring = locked.rising(self.time, self.values["xip.ck"], VDD)

    def edges(self, probe, edge="rise"):
        find = locked.rising if edge == "rise" else locked.falling
        return find(self.time, self.values[probe], VDD)


class Bench:
    vdd = VDD


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_report_of_a_clean_closed_run(tmp_path, capsys):
    run = ClosedRun(tmp_path)
    locked.report(Bench(), run, run.trip, run.word)
    figures = figures_of(capsys.readouterr().out)
    assert figures["count_errors"] == 0
    assert figures["counted_periods"] >= 24
    assert figures["edge_count_rows"] == 23
    assert figures["edge_count_errors"] == 0
    assert figures["sign_errors"] == 0
    assert figures["sign_judged"] == 24
    assert figures["start_error_ps"] == pytest.approx(-8, abs=0.5)
    assert figures["locked_cycles"] == 25
    assert figures["tie_pp_ps"] < 1
    assert figures["dither_toggles"] == 20
    window = np.loadtxt(tmp_path / "tie_window.txt", ndmin=2)
    assert window.shape[0] == 345
    references = run.edges("ref_clk")
    assert references[5] <= window[0, 0] < references[5] + RING
    assert references[25] - RING <= window[-1, 0] < references[25]


def test_report_without_a_locked_window_keeps_the_last_cycles_for_the_plot(tmp_path, capsys):
    run = ClosedRun(tmp_path)
    locked.report(Bench(), run, run.trip + 200 * PS, run.word)
    figures = figures_of(capsys.readouterr().out)
    assert figures["locked_cycles"] == 0
    assert "tie_pp_ps" not in figures and "ref_spur_dbc" not in figures
    assert not (tmp_path / "tie_window.txt").exists()
    last = np.loadtxt(tmp_path / "tie_last_cycles.txt", ndmin=2)
    assert last.shape == (345, 2)
    assert np.loadtxt(tmp_path / "detector_errors.txt", ndmin=2).shape == (26, 2)
    tieplot.draw(tmp_path, tmp_path / "tie.png", "tt", 235.0)
    assert (tmp_path / "tie.png").stat().st_size > 1000


def test_tie_plot_draws_the_model_replay_beside_the_run(tmp_path, capsys):
    run = ClosedRun(tmp_path)
    locked.report(Bench(), run, run.trip, run.word)
    window = np.loadtxt(tmp_path / "tie_window.txt", ndmin=2)
    np.savetxt(tmp_path / "replay_window.txt", window + [[1e-6, 2 * PS]])
    tieplot.draw(tmp_path, tmp_path / "tie.png", "tt", 35.0)
    assert (tmp_path / "tie.png").stat().st_size > 1000
    (tmp_path / "replay_window.txt").write_text("0.0 x\n")
    with pytest.raises(BenchError):
        tieplot.draw(tmp_path, tmp_path / "tie.png", "tt", 35.0)


def test_tie_plot_without_its_files_fails(tmp_path):
    with pytest.raises(BenchError):
        tieplot.draw(tmp_path, tmp_path / "tie.png", "tt", 35.0)


@pytest.mark.parametrize("swap", [4, 11])
def test_report_counts_a_swapped_decision(tmp_path, capsys, swap):
    run = ClosedRun(tmp_path, swap=swap)
    locked.report(Bench(), run, run.trip, run.word)
    assert figures_of(capsys.readouterr().out)["sign_errors"] == 1


def test_report_counts_a_long_divider_period(tmp_path, capsys):
    run = ClosedRun(tmp_path, count_slip=6)
    locked.report(Bench(), run, run.trip, run.word)
    figures = figures_of(capsys.readouterr().out)
    assert figures["count_errors"] == 1
    assert figures["sign_errors"] == 0


def test_report_counts_a_counter_slip(tmp_path, capsys):
    run = ClosedRun(tmp_path, counter_slip=9)
    locked.report(Bench(), run, run.trip, run.word)
    figures = figures_of(capsys.readouterr().out)
    assert figures["edge_count_errors"] == 26 - 9
    assert figures["count_errors"] == 0


def test_report_without_a_log_row_for_each_reference_fails(tmp_path):
    run = ClosedRun(tmp_path)
    rows = (tmp_path / "logic.log").read_text().splitlines()
    (tmp_path / "logic.log").write_text("\n".join(rows[1:]) + "\n")
    run.log = locked.LogicLog(tmp_path / "logic.log")
    with pytest.raises(BenchError):
        locked.report(Bench(), run, run.trip, run.word)


# -----------------------------------------------------------------------------
# Model replay record
# -----------------------------------------------------------------------------

def log_of(folder, rows, name="logic.log"):
    """A cycle log with the given (dac_d, dac_dith, div_p, dtc_c, dtc_f) a row."""
    lines = [f"{row} {3.461 + 20 * row:.4f} 2307 3 {code} {dither} 0 {modulus} 0 {coarse} {fine} {row}"
             for row, (code, dither, modulus, coarse, fine) in enumerate(rows)]
    (folder / name).write_text("\n".join(lines) + "\n")
    return locked.LogicLog(folder / name)


def test_cycle_pins_take_the_codes_of_the_next_row_and_the_modulus_of_their_own(tmp_path):
    log = log_of(tmp_path, [(13, 1, 18, 2, 24), (14, 0, 17, 4, 28), (13, 1, 17, 4, 0), (14, 1, 18, 3, 12)])
    assert locked.cycle_pins(log, 4) == [[14, 0, 4, 28, 18], [13, 1, 4, 0, 17], [14, 1, 3, 12, 17],
                                         [14, 1, 3, 12, 18]]
    assert locked.cycle_pins(log, 2) == [[14, 0, 4, 28, 18], [13, 1, 4, 0, 17]]
    with pytest.raises(BenchError):
        locked.cycle_pins(log, 5)
    with pytest.raises(BenchError):
        locked.cycle_pins(log, 0)


def test_history_starts_at_the_still_code_and_holds_the_closed_row_over_the_shift(tmp_path):
    settle = log_of(tmp_path, [(14, 0, 18, 4, 28), (13, 1, 18, 4, 28), (14, 0, 18, 4, 28), (13, 0, 18, 4, 28)],
                    "settle.log")
    closed = log_of(tmp_path, [(14, 1, 18, 4, 28), (13, 1, 17, 4, 0)], "closed.log")
    history = locked.history_pins(12, settle, 3, closed, 4e-9)
    assert history == [[12, 0, 4, 28, 18], [13, 1, 4, 28, 18], [14, 0, 4, 28, 18], [14, 1, 4, 28, 18]]
    longer = locked.history_pins(12, settle, 3, closed, 14e-9)
    assert len(longer) == len(history) + 1 and longer[-1] == longer[-2] == [14, 1, 4, 28, 18]
    with pytest.raises(BenchError):
        locked.history_pins(12, settle, 5, closed, 4e-9)


def test_output_lag_behind_the_ring():
    ring = np.arange(50) * RING
    assert locked.output_lag(ring, ring[10:20] + 210 * PS) == pytest.approx(210 * PS)
    assert locked.output_lag(ring, ring[10:20] + RING + 210 * PS) == pytest.approx(210 * PS)
    with pytest.raises(BenchError):
        locked.output_lag(ring[5:], ring[2:8] + 10 * PS)
    with pytest.raises(BenchError):
        locked.output_lag(ring, [])


def test_replay_record_of_a_closed_run(tmp_path, capsys):
    run = ClosedRun(tmp_path)
    table = locked.report(Bench(), run, run.trip, run.word)
    capsys.readouterr()
    bench = Bench()
    bench.corner, bench.preset = "tt", dict(band=11)
    history = [[15, 0, 3, 10, 18]] * 3
    record = locked.replay_record(bench, run, table, run.trip, history)
    assert record["closed_from"] == 3
    assert len(record["pins"]) == 3 + table["references"].size
    assert record["pins"][3] == [15, 0, 3, 10, 18] and record["pins"][4][4] == 17
    assert record["window_cycle"] == table["references"].size - 21
    assert record["run_error_s"][1] == pytest.approx(-8 * PS, abs=0.5 * PS)
    assert record["output_lag_s"] == pytest.approx(60 * PS, abs=2 * PS)
    assert len(record["window_edges_s"]) == table["window"].size
    assert replay.read_record(tmp_path / "replay_record.json") == record


def test_still_lock_word_from_one_reading_uses_the_gain():
    gain = 40e3
    assert locked.still_lock_word([(14, 862.5e6 - 10 * gain)], gain) == pytest.approx(906)
    assert locked.still_lock_word([(14, 862.5e6 + 10 * gain)], gain) == pytest.approx(886)


def test_still_lock_word_takes_the_secant_of_two_codes_in_either_order():
    gain = 40e3
    low, high = (12, 862.5e6 - 84 * 45e3), (14, 862.5e6 + 44 * 45e3)
    assert locked.still_lock_word([low, high], gain) == pytest.approx(13 * 64 + 20)
    assert locked.still_lock_word([high, low], gain) == pytest.approx(13 * 64 + 20)


def test_still_lock_word_between_neighbouring_codes_takes_their_secant_in_either_order():
    gain = 40e3
    low, high = (13, 862.5e6 - 20 * 45e3), (14, 862.5e6 + 44 * 45e3)
    assert locked.still_lock_word([low, high], gain) == pytest.approx(13 * 64 + 20)
    assert locked.still_lock_word([high, low], gain) == pytest.approx(13 * 64 + 20)


@pytest.mark.parametrize("secant", [15e3, 90e3, -45e3])
def test_still_lock_word_keeps_the_gain_for_a_secant_outside_a_factor_of_two(secant):
    gain = 40e3
    readings = [(13, 862.5e6 - 100 * secant), (15, 862.5e6 + 28 * secant)]
    nearest = min(readings, key=lambda reading: abs(reading[1] - 862.5e6))
    expected = nearest[0] * 64 + (862.5e6 - nearest[1]) / gain
    assert locked.still_lock_word(readings, gain) == pytest.approx(expected)


@pytest.mark.parametrize("readings, gain", [([], 40e3), ([(14, 862e6)], 0.0), ([(64, 862e6)], 40e3),
                                            ([(14, -1.0)], 40e3), ([(14, math.nan)], 40e3)])
def test_still_lock_word_rejects_garbled_readings(readings, gain):
    with pytest.raises(BenchError):
        locked.still_lock_word(readings, gain)


def test_still_pins_hold_the_code_with_the_dither_off():
    word = locked.still_pins(0b101101)
    high = [name for index, name in enumerate(PINS) if word >> (len(PINS) - 1 - index) & 1]
    assert high == ["dac_d5", "dac_d3", "dac_d2", "dac_d0"]
    assert locked.still_pins(0) == 0
    with pytest.raises(BenchError):
        locked.still_pins(64)


def test_preload_draws_the_ring_current():
    lines = locked.preload(1.2, 2.4e-3)
    length = float(lines[-1].split("l=")[1])
    assert length * locked.POLY_OHMS == pytest.approx(500, rel=1e-3)
    assert "xip.vreg 0" in lines[-1]
    with pytest.raises(BenchError):
        locked.preload(1.2, 0.0)


class StillRun:
    def __init__(self, period, first_edge, cycles):
        self.ring = np.arange(0, 200e-9, period)
        self.first_edge, self.cycles = first_edge, cycles

    def reference_edge(self, cycles):
        return self.first_edge + cycles * T_REF


def test_still_reading_scales_the_mean_by_the_step_ratio():
    coarse, fine = 1 / 862.0e6, 1 / 862.5e6
    source = StillRun(coarse, 5e-9, 5)
    meter = StillRun(fine, 8e-9, 0)
    frequency, ratio, tail = locked.still_reading(source, meter)
    assert tail is None
    assert ratio == pytest.approx(coarse / fine, rel=1e-6)
    assert frequency == pytest.approx(862.5e6, rel=1e-6)
    meter.ring = meter.ring[meter.ring < 20e-9]
    with pytest.raises(BenchError):
        locked.still_reading(source, meter)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_value_adds_the_geometric_tail_in_either_direction(sign):
    final, ratio = 862.5e6, 0.5
    values = [final + sign * 4e6 * ratio ** index for index in range(5)]
    assert locked.settled_value(values) == pytest.approx((final, ratio), abs=1.0)
    slower = [final + sign * 4e6 * 0.65 ** index for index in range(5)]
    assert locked.settled_value(slower) == pytest.approx((final, 0.65), abs=1.0)


def test_settled_value_takes_the_mean_within_the_noise_or_without_a_tail():
    assert locked.settled_value([862.40e6, 862.45e6, 862.43e6]) == (pytest.approx(862.44e6), None)
    assert locked.settled_value([862.0e6, 863.0e6, 862.2e6]) == (pytest.approx(862.6e6), None)
    assert locked.settled_value([862.0e6, 862.5e6, 863.0e6]) == (pytest.approx(862.75e6), None)


def test_settle_cycles_follow_the_step_and_the_ratio():
    assert locked.settle_cycles(12, 0.5) == 6
    assert locked.settle_cycles(-12, 0.5) == 6
    assert locked.settle_cycles(37, 0.65) == locked.SETTLE_MAX
    assert locked.settle_cycles(17, 0.4) == 5
    assert locked.settle_cycles(0, 0.5) == locked.SETTLE_MIN
    assert locked.settle_cycles(12, None) == locked.SETTLE_CYCLES
    with pytest.raises(BenchError):
        locked.settle_cycles(12, 1.2)


@pytest.mark.parametrize("values", [[862e6, 863e6], [862e6, math.nan, 863e6]])
def test_settled_value_rejects_short_or_garbled_input(values):
    with pytest.raises(BenchError):
        locked.settled_value(values)


def test_still_reading_takes_a_given_ratio_without_the_meter():
    source = StillRun(1 / 862.0e6, 5e-9, 5)
    frequency, ratio, _ = locked.still_reading(source, None, 1.0005)
    assert ratio == 1.0005
    assert frequency == pytest.approx(862.0e6 * 1.0005, rel=1e-6)
