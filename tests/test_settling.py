# =============================================================================
# test_settling.py  known-answer checks of the settling run's measurements
# =============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from kazclk import measure, settling
from kazclk.cosim import BenchError

CASES  = Path(__file__).parent / "cases"
PS     = 1e-12
T_REF  = 20e-9
T_RING = 1 / 862.5e6


# -----------------------------------------------------------------------------
# Locked cycles about the trip point
# -----------------------------------------------------------------------------

def reference(count):
    return 5e-9 + T_REF * np.arange(count)


def test_locked_about_known_answer():
    ref = reference(10)
    error = np.array([200, 120, 80, 60, 40, 20, 50, 30, 45, 35]) * PS
    stop = ref[-1] + T_REF
    edges, errors = measure.cycle_errors(ref, ref + error, T_REF, stop)
    assert edges.size == 10
    assert measure.locked_about(errors, 33 * PS) == 8
    assert measure.locked_about(errors, 33 * PS, window=20 * PS) == 6


def test_swapped_trip_sign_changes_the_count():
    ref = reference(10)
    error = np.array([150, 90, 40, 70, 60, 10, 75, 30, 0, -10]) * PS
    _, errors = measure.cycle_errors(ref, ref + error, T_REF, ref[-1] + T_REF)
    assert measure.locked_about(errors, 33 * PS) == 8
    assert measure.locked_about(errors, -33 * PS) == 2


def test_missing_divider_edge_inside_the_window():
    ref = reference(12)
    div = np.delete(ref + 30 * PS, 7)
    _, errors = measure.cycle_errors(ref, div, T_REF, ref[-1] + T_REF)
    assert errors[7] == math.inf
    assert measure.locked_about(errors, 33 * PS) == 4


def test_last_reference_edge_without_its_divider_edge():
    ref = reference(12)
    div = ref[:-1] + 40 * PS
    stop = ref[-1] + 2e-9
    edges, errors = measure.cycle_errors(ref, div, T_REF, stop)
    assert edges.size == 11 and np.isfinite(errors).all()
    assert measure.locked_about(errors, 33 * PS) == 11

    # a run that lasts past the half period does owe that edge
    _, errors = measure.cycle_errors(ref, div, T_REF, ref[-1] + T_REF / 2)
    assert errors[-1] == math.inf and measure.locked_about(errors, 33 * PS) == 0


# -----------------------------------------------------------------------------
# Event files
# -----------------------------------------------------------------------------

def test_read_events_case_file():
    times, levels = measure.read_events(CASES / "ring_events.txt")
    assert list(levels) == [0, 1, 0, 1, 0, 1]
    np.testing.assert_allclose(measure.rising_events(times, levels), [0.58e-9, 1.74e-9, 2.9e-9], rtol=1e-12)


@pytest.mark.parametrize("text", [
    "",
    "Time or Step\nd_ring\n",
    "0.0 0s\n1e-9 Us\n",
    "1e-9 0s\n0.5e-9 1s\n",
])
def test_read_events_garbled_fails(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_events(path)


def test_period_counts_known_answer():
    clock = T_RING * np.arange(1, 60)
    outputs = clock[[3, 20, 38, 55]] + 300 * PS
    assert list(measure.period_counts(clock, outputs)) == [17, 18, 17]


def test_level_at_just_after_events():
    events = (np.array([0.0, 1e-9, 2e-9]), np.array([0, 1, 0]))
    assert list(settling.level_at(events, [0.5e-9, 1e-9, 1.5e-9, 2.5e-9])) == [0, 1, 1, 0]


# -----------------------------------------------------------------------------
# Behavioural divider state table
# -----------------------------------------------------------------------------

def parse_states(text):
    table = {}
    state = out = None
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        tokens = line.split()
        if len(tokens) == 10:
            state, out = int(tokens[0]), tokens[1] == "1s"
            tokens = tokens[3:]
        assert len(tokens) == 7 and tokens[5] == "->"
        pattern = "".join(tokens[:5])
        table[(state, pattern)] = (int(tokens[6]), out)
    return table


def step(table, state, modulus):
    bits = "".join(str(modulus >> bit & 1) for bit in range(4, -1, -1))
    key = (state, bits) if (state, bits) in table else (state, "xxxxx")
    return table[key][0]


def outputs(table, state):
    return next(out for (key, _), (_, out) in table.items() if key == state)


@pytest.mark.parametrize("start, moduli", [(6, [17, 17, 17, 18]), (0, [18, 17]), (7, [9, 10, 31]),
                                           (-3, [18, 17, 17, 17])])
def test_divider_states_count_the_modulus(start, moduli):
    table = parse_states(settling.divider_states(start))
    state = settling.HELD_STATE
    rises = []
    for edge in range(400):
        modulus = moduli[len(rises) % len(moduli)] if rises else moduli[0]
        before = outputs(table, state)
        state = step(table, state, modulus)
        if outputs(table, state) and not before:
            rises.append(edge)
    assert rises[0] == moduli[0] - start
    periods = np.diff(rises)
    assert list(periods[:len(moduli) * 2]) == [moduli[(index + 1) % len(moduli)] for index in range(len(moduli) * 2)]


def test_divider_output_pulse_and_hold():
    table = parse_states(settling.divider_states(6))
    assert not outputs(table, settling.HELD_STATE)
    assert not any(outputs(table, settling.FIRST_PERIOD + count) for count in range(settling.EARLIEST, 32))
    assert [outputs(table, count) for count in range(10)] == [True] * settling.PULSE + [False] * 2
    assert step(table, settling.HELD_STATE, 17) == settling.FIRST_PERIOD + 6


# -----------------------------------------------------------------------------
# Phase step placement
# -----------------------------------------------------------------------------

def first_error(error, release, previous, later, shift):
    """First error after moving the ring edges later by shift and the count by later periods."""
    first = previous + T_RING
    edges = np.array([previous - T_RING, previous, first, first + T_RING]) + shift
    start = edges[edges > release][0]
    return error + (start - first) + later * T_RING


@pytest.mark.parametrize("error, gap", [(-400 * PS, 0.3e-9), (900 * PS, 1.0e-9), (233 * PS, 0.05e-9),
                                        (-2.1e-9, 0.7e-9)])
def test_place_step_reaches_the_target(error, gap):
    previous = 100e-9
    release = previous + gap
    target = 233 * PS
    later, shift, period = settling.place_step(error, release, previous, previous + T_RING, target)
    assert 0 <= shift < period
    moved = first_error(error, release, previous, later, shift)
    assert moved == pytest.approx(target, abs=1e-15)


def test_divider_start_out_of_range_fails():
    with pytest.raises(ValueError):
        settling.divider_states(settling.EARLIEST - 1)


def test_place_step_release_outside_the_period_fails():
    with pytest.raises(BenchError):
        settling.place_step(0.0, 102e-9, 100e-9, 100e-9 + T_RING, 233 * PS)


# -----------------------------------------------------------------------------
# Cycle file and its plot
# -----------------------------------------------------------------------------

def test_cycle_file_round_trip(tmp_path):
    from matplotlib.image import imread
    from kazclk.plots import lock_from_cycles

    dtc = reference(40)
    errors = 33 * PS + 300 * PS * np.exp(-np.arange(40) / 6.0)
    errors[5] = math.inf
    settling.write_cycles(tmp_path / "cycles.csv", dtc, errors, 33 * PS, np.zeros(40, dtype=int),
                          np.repeat([1, 2, 3], [14, 13, 13]), 2500 + np.arange(40))
    rows = (tmp_path / "cycles.csv").read_text().splitlines()
    assert rows[1].split(",")[3:5] == ["333.000", "300.000"]
    assert rows[6].split(",")[2] == "none"

    lock_from_cycles(tmp_path, tmp_path / "lock.png", "tt")
    assert imread(tmp_path / "lock.png").shape[:2] == (500, 800)
    assert (tmp_path / "lock.png").stat().st_size < 100_000


def test_plot_names_the_recorded_revision(tmp_path, monkeypatch):
    from kazclk import plots

    settling.write_cycles(tmp_path / "cycles.csv", reference(4), np.full(4, 40 * PS), 33 * PS,
                          np.zeros(4, dtype=int), np.full(4, 3), np.full(4, 2500))
    notes = []
    monkeypatch.setattr(plots, "lock_transient", lambda *args, note="", **kwargs: notes.append(note))
    plots.lock_from_cycles(tmp_path, tmp_path / "lock.png", "tt")
    (tmp_path / "revision.txt").write_text("0e5ef51\n")
    plots.lock_from_cycles(tmp_path, tmp_path / "lock.png", "tt")
    plots.lock_from_cycles(tmp_path, tmp_path / "lock.png", "tt", revision="abc1234")
    assert "revision not recorded" in notes[0]
    assert "revision 0e5ef51" in notes[1]
    assert "revision abc1234" in notes[2]


def test_revision_is_recorded(tmp_path):
    revision = settling.record_revision(tmp_path)
    assert re.fullmatch(r"[-.\w]+", revision)
    assert (tmp_path / "revision.txt").read_text() == revision + "\n"


def test_plot_of_an_empty_cycle_file_fails(tmp_path):
    from kazclk.plots import lock_from_cycles

    (tmp_path / "cycles.csv").write_text("cycle,t_dtc_ns,t_div_ns,error_ps,error_from_trip_ps,decision_early,gear,fine_word\n")
    with pytest.raises(ValueError):
        lock_from_cycles(tmp_path, tmp_path / "lock.png", "tt")


def test_core_trip_deck_holds_the_first_closed_code_and_searches_its_range():
    deck = settling.core_trip_deck(1.8, (4, 26))
    high = {line.split()[0][2:] for line in deck.splitlines() if line.startswith("v_") and line.split()[-1] == "1.8"}
    assert {"dtc_c2", "dtc_f4", "dtc_f3", "dtc_f1"} <= high
    assert not {"dtc_c1", "dtc_c0", "dtc_f5", "dtc_f2", "dtc_f0"} & high
    assert f"repeat {settling.TRIP_PROBES}" in deck
    assert "kazclk_core" in deck and "xd d_in 0 0 vdd vdd div_out sky130_fd_sc_hd__buf_2" in deck


def test_closed_deck_joins_the_logic_to_the_core_pins(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    fit = dict(level=[1.20, 1.30], frequency=[800e6, 900e6], draw=[2.0e-3, 2.4e-3])
    settling.write_deck(tmp_path, "run", 0, fit, 0.25, 250e-12, 1e-6, 1.8)
    deck = (tmp_path / "run.sp").read_text()
    core = next(line.split() for line in deck.splitlines() if line.startswith("xcore "))
    assert core[1:5] == ["ref_in", "ref_clk", "bbpd_sign", "div_clk"]
    assert "alogin [ref_clk bbpd_sign div_clk] [d_ref_clk d_bbpd_sign d_div_clk] logic_in" in deck
    assert "alogic [d_ref_clk d_bbpd_sign d_div_clk] [" in deck
    nodes = {word for line in deck.splitlines() if line.startswith("a") for word in re.split(r"[\s\[\]]+", line)}
    for node in settling.EVENTS.values():
        assert node in nodes, node


# -----------------------------------------------------------------------------
# DTC taps from the fit's log
# -----------------------------------------------------------------------------

def test_dtc_taps_from_the_fit_log(tmp_path):
    log = tmp_path / "dtc.log"
    log.write_text("".join(f"dtc_delay_{index} = {0.9 + 0.4 * index:.2f}E-09\n" for index in range(10)))
    assert settling.dtc_taps(log) == pytest.approx([(0.9 + 0.4 * index) * 1e-9 for index in range(8)])


def test_dtc_taps_missing_tap_fails(tmp_path):
    log = tmp_path / "dtc.log"
    log.write_text("".join(f"dtc_delay_{index} = 1.0E-09\n" for index in range(10) if index != 5))
    with pytest.raises(BenchError):
        settling.dtc_taps(log)


# -----------------------------------------------------------------------------
# Fits with and without the model decks
# -----------------------------------------------------------------------------

class FakeDeck:
    def __init__(self, name, seconds, started):
        self.name, self.seconds = name, seconds
        started.append(name)


def fake_fits(monkeypatch):
    """Every fit deck of fit_blocks replaced by a known answer; returns the decks started."""
    from kazclk import agreement, fits

    started = []
    seconds = {"dac_window": 1.0, "ring_bands": 2.0, "dtc": 4.0, "trip": 8.0, "ring_band9": 16.0,
               "dac_local": 32.0, "filters": 64.0, "dtc_loop": 128.0}

    def deck(name, *args, **kwargs):
        return FakeDeck(name, seconds[name], started)

    def finish_dac(deck, codes, count=1):
        return np.array([[1.18 + 1.6e-3 * code - 2e-3 * index for index in range(count)] for code in codes])

    def finish_ring(deck, levels, vdd, loaded=True):
        if not loaded:
            return None, np.array([800e6, 864e6]), np.array([2.5e-3, 2.6e-3]), None
        level = np.array(levels)
        return level, 862.5e6 + 2.3e12 * (level - 1.225), 2.4e-3 + 0.01 * (level - 1.225), 280e-12

    monkeypatch.setattr(fits, "start_dac", lambda folder, name, codes, **kwargs: deck(name))
    monkeypatch.setattr(fits, "start_ring", lambda folder, name, *args, **kwargs: deck(name))
    monkeypatch.setattr(fits, "Deck", lambda folder, name, *args: deck(name))
    monkeypatch.setattr(fits, "finish_dac", finish_dac)
    monkeypatch.setattr(fits, "finish_ring", finish_ring)
    monkeypatch.setattr(fits, "dtc_fit", lambda deck, period: dict(step=36, gain=1670, offset=92, lsb=1e-12,
                                                                   coarse=4e-10, fine_lsb=1.1e-11))
    monkeypatch.setattr(settling, "dtc_taps", lambda path: [0.9e-9 + 0.4e-9 * tap for tap in range(8)])
    monkeypatch.setattr(settling, "start_core_trip", lambda folder, vdd, presets: deck("trip"))
    monkeypatch.setattr(settling, "finish_core_trip", lambda detector: 27.65)
    monkeypatch.setattr(agreement, "start_filters", lambda folder, fit: deck("filters"))
    monkeypatch.setattr(agreement, "start_loop_codes", lambda folder, vdd, fit: (deck("dtc_loop"), [(4, 10)]))
    monkeypatch.setattr(agreement, "finish_filters", lambda filters: dict(pole_hz=8e6, pole_q=0.66, ldo_hz=40e6))
    monkeypatch.setattr(agreement, "finish_loop_codes", lambda loop_dtc, codes, taps: {(4, 10): 2.1e-9})
    return started


def test_fit_blocks_skips_the_model_decks(tmp_path, monkeypatch):
    started = fake_fits(monkeypatch)
    full = settling.fit_blocks(tmp_path, 1.8)
    everything = list(started)
    started.clear()
    bare = settling.fit_blocks(tmp_path, 1.8, agreement=False)

    assert {"filters", "dtc_loop"} <= set(everything)
    assert started == [name for name in everything if name not in ("filters", "dtc_loop")]
    assert "filters" in full and "loop_delays" in full
    assert "filters" not in bare and "loop_delays" not in bare
    assert full["cpu"] == 255.0 and bare["cpu"] == 63.0
    assert full["band"] == bare["band"] == 9 and full["word"] == bare["word"]
    for key in set(full) - {"filters", "loop_delays", "cpu"}:
        assert np.array_equal(full[key], bare[key]), key


# -----------------------------------------------------------------------------
# Gear sequence of a run
# -----------------------------------------------------------------------------

def test_gear_entries_known_answer():
    last = settling.LAST_GEAR
    gears = [1] * 32 + [2] * 64 + list(range(3, last + 1)) * 2 + [last] * 40
    entries, drops = settling.gear_entries(gears)
    assert entries[1] == 0 and entries[2] == 32 and entries[3] == 96
    assert entries[last] == 96 + last - 3
    assert drops == (1 if last > 3 else 0)
    assert settling.gear_entries([1, 2, 1, 2, 3])[1] == 1


@pytest.mark.parametrize("gears", [[], [1, 2.5, 3], [0, 1, 2], [1, settling.LAST_GEAR + 1], [1, math.nan]])
def test_garbled_gears_fail(gears):
    with pytest.raises(BenchError):
        settling.gear_entries(gears)


def test_locked_cycles_in_the_last_gear():
    last = settling.LAST_GEAR
    errors = np.array([200, 120, 40, 30, 35, 20, 25, 30, 40, 33]) * PS
    gears = [1, 1, 2, last - 1, last - 1, last, last, last, last, last]
    assert measure.locked_about(errors, 30 * PS) == 8
    assert settling.locked_in_last_gear(errors, 30 * PS, gears, 50 * PS) == 5
    assert settling.locked_in_last_gear(errors, 30 * PS, [last] * 10, 50 * PS) == 8
    assert settling.locked_in_last_gear(errors, 30 * PS, gears[:-1] + [last - 1], 50 * PS) == 0


def test_locked_cycles_in_the_last_gear_wrong_length_fails():
    with pytest.raises(BenchError):
        settling.locked_in_last_gear(np.zeros(5), 0.0, [settling.LAST_GEAR] * 4, 50 * PS)
