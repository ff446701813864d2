# =============================================================================
# test_agreement.py  model replay against the settling run's cycle table
# =============================================================================
import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kazclk import agreement, measure
from kazclk.cosim import FIRST_EDGE, T_REF, BenchError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
CLOSE = 5
FIRST = 7                               # reference edge of the first closed cycle
WINDOW = 50e-12


def load_case():
    document = json.loads((CASES / "settling_fit.json").read_text())
    delays = {(coarse, fine): delay for coarse, fine, delay in document["loop_delays"]}
    return document["fit"], document["filters"], delays


def write_table(path, errors, decisions, gears, words, first=FIRST, trip=27.65 * PS):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(agreement.COLUMNS)
        for cycle, (error, decision, gear, word) in enumerate(zip(errors, decisions, gears, words)):
            edge = FIRST_EDGE + (first + cycle) * T_REF + 3e-9
            writer.writerow([cycle, f"{edge * 1e9:.6f}", f"{(edge + error + trip) * 1e9:.6f}",
                             f"{(error + trip) * 1e12:.3f}", f"{error * 1e12:.3f}", decision, gear, word])
    return path


# -----------------------------------------------------------------------------
# Difference measure
# -----------------------------------------------------------------------------

def test_identical_records_agree_exactly():
    run = np.array([200, 150, -40, 12, 3]) * PS
    assert agreement.largest_difference(run, run.copy(), 200 * PS) == 0


def test_offset_of_a_tenth_of_the_step():
    run = np.array([200, 150, -40, 12, 3]) * PS
    assert agreement.largest_difference(run + 20 * PS, run, 200 * PS) == pytest.approx(10, abs=1e-9)
    assert agreement.largest_difference(run - 20 * PS, run, -200 * PS) == pytest.approx(10, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cycle_in_both_orders(order):
    run = np.array([180, 90, -30, 10, 0, 5]) * PS
    model = run + np.array([5, -30, 12, 0, -8, 3])[::order] * PS
    assert agreement.largest_difference(model, run, 150 * PS) == pytest.approx(20, abs=1e-9)
    assert agreement.largest_difference(run, model, 150 * PS) == pytest.approx(20, abs=1e-9)


def test_common_offset_after_the_first_cycle():
    run = np.array([200, 150, -40, 12, 3]) * PS
    model = run + np.array([0, 20, 20, 20, 20]) * PS
    offset, centred = agreement.common_offset(model, run, 200 * PS)
    assert offset == pytest.approx(20 * PS)
    assert centred == pytest.approx(10)
    offset, centred = agreement.common_offset(run, model, 200 * PS)
    assert offset == pytest.approx(-20 * PS) and centred == pytest.approx(10)


def test_records_of_unequal_length_fail():
    with pytest.raises(BenchError):
        agreement.largest_difference(np.zeros(5), np.zeros(6), 200 * PS)


def test_missing_error_or_zero_step_fails():
    run = np.array([200, 100, 0]) * PS
    with pytest.raises(BenchError):
        agreement.largest_difference(np.array([200, math.nan, 0]) * PS, run, 200 * PS)
    with pytest.raises(BenchError):
        agreement.largest_difference(run, run, 0.0)


def test_settle_cycles_known_answer():
    errors = np.array([200, 120, 80, 60, 40, 20, -50, 30, 45]) * PS
    assert agreement.settle_cycles(errors, WINDOW) == 4
    errors[6] = -55 * PS
    assert agreement.settle_cycles(errors, WINDOW) == 7
    assert agreement.settle_cycles(np.array([200, 100, 60]) * PS, WINDOW) is None


# -----------------------------------------------------------------------------
# Cycle table
# -----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    errors = np.array([203.85, 229.08, -12.5]) * PS
    path = write_table(tmp_path / "cycles.csv", errors, [0, 0, 1], [1, 1, 1], [899, 933, 935])
    table = agreement.read_cycles(path)
    assert np.allclose(table["error_from_trip"], errors, atol=1e-3 * PS)
    assert list(table["decision"]) == [0, 0, 1] and list(table["fine_word"]) == [899, 933, 935]


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "cycles.csv", [200 * PS], [0], [1], [899])
    rows = [row.split(",") for row in path.read_text().splitlines()]
    path.write_text("\n".join(",".join(row[:5] + row[6:]) for row in rows) + "\n")
    with pytest.raises(BenchError, match="decision_early"):
        agreement.read_cycles(path)


@pytest.mark.parametrize("line", ["2,187.6,187.8,239.1,211.5,0,1", "2,187.6,187.8,239.1,2x1.5,0,1,935",
                                  "2,187.6,187.8,239.1,211.5,2,1,935", "5,187.6,187.8,239.1,211.5,0,1,935"])
def test_garbled_line_fails(tmp_path, line):
    path = write_table(tmp_path / "cycles.csv", [200 * PS, 190 * PS], [0, 0], [1, 1], [899, 933])
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(BenchError):
        agreement.read_cycles(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        agreement.read_cycles(tmp_path / "cycles.csv")


# -----------------------------------------------------------------------------
# Model of the settling run
# -----------------------------------------------------------------------------

def test_dac_line_through_the_codes_either_side():
    low, high = agreement.dac_line(899, [13, 14, 15], [1.0, 1.1, 1.3])
    assert low == pytest.approx(1.1 - 10 * 0.2)
    assert high == pytest.approx(1.1 + 45 * 0.2)
    with pytest.raises(BenchError):
        agreement.dac_line(899, [12, 13], [1.0, 1.1])


def test_loop_codes_at_tt():
    fit, _, delays = load_case()
    assert agreement.loop_codes(fit) == sorted(delays)


class StubDeck:
    name = "dtc_loop"

    def __init__(self, figures):
        self.figures = figures

    def finish(self):
        return self.figures


def test_loop_code_at_fine_zero_comes_from_the_taps():
    taps = [1.0e-9 + 0.4e-9 * tap for tap in range(8)]
    codes = [(2, 24), (4, 0), (4, 28)]
    deck = StubDeck({"dtc_loop_2_24": [2.36e-9], "dtc_loop_4_28": [3.22e-9], "dtc_loop_4_0": [9e-9]})
    delays = agreement.finish_loop_codes(deck, codes, taps)
    assert delays == {(2, 24): 2.36e-9, (4, 0): taps[4], (4, 28): 3.22e-9}
    assert agreement.finish_loop_codes(None, [(3, 0), (5, 0)], taps) == {(3, 0): taps[3], (5, 0): taps[5]}


def test_loop_deck_leaves_out_the_measured_codes(tmp_path, monkeypatch):
    from kazclk import fits

    fit, _, _ = load_case()
    bodies = []
    monkeypatch.setattr(fits, "Deck", lambda folder, name, body: bodies.append(body) or StubDeck({}))
    monkeypatch.setattr(agreement, "loop_codes", lambda fit: [(2, 20), (4, 0)])
    deck, codes = agreement.start_loop_codes(tmp_path, 1.8, fit)
    assert codes == [(2, 20), (4, 0)]
    assert "dtc_loop_2_20" in bodies[0] and "dtc_loop_4_0" not in bodies[0]
    monkeypatch.setattr(agreement, "loop_codes", lambda fit: [(4, 0)])
    assert agreement.start_loop_codes(tmp_path, 1.8, fit) == (None, [(4, 0)])


@pytest.mark.parametrize("deck, taps", [(StubDeck({"dtc_loop_2_24": [2.36e-9]}), [1e-9] * 7),
                                        (StubDeck({}), [1e-9] * 8), (None, [1e-9] * 8)])
def test_loop_code_missing_fails(deck, taps):
    with pytest.raises(BenchError):
        agreement.finish_loop_codes(deck, [(2, 24), (4, 0)], taps)


def test_wrong_length_of_decisions_fails():
    fit, filters, delays = load_case()
    parameters = agreement.model_parameters("tt", fit, filters, delays)
    with pytest.raises(BenchError):
        agreement.replay(parameters, fit, FIRST, 10, CLOSE, decisions=[0] * 9)


def test_measured_loop_delay_replaces_the_linear_law():
    fit, filters, delays = load_case()
    parameters = agreement.model_parameters("tt", fit, filters, delays)
    assert parameters.dtc_delay(4, 26) == delays[(4, 26)]
    assert parameters.dtc_delay(5, 3) == pytest.approx(fit["taps"][5] + 3 * fit["fine_lsb"])


def free_table(tmp_path, cycles, offset=0.0, flip=()):
    """A cycle table made of the model's own free run, from a 200 ps step."""
    fit, filters, delays = load_case()
    parameters = agreement.model_parameters("tt", fit, filters, delays)
    extra, phase, _ = agreement.align(parameters, fit, FIRST, CLOSE, 200 * PS)
    free, _ = agreement.replay(parameters, fit, FIRST, cycles, CLOSE, extra=extra, phase=phase)
    decisions = free["early"].copy()
    for cycle in flip:
        decisions[cycle] ^= 1
    path = write_table(tmp_path / "cycles.csv", free["error"] + offset, decisions, free["gear"], free["fine_word"])
    return path, fit, filters, delays, free


def test_model_driven_by_its_own_decisions_agrees(tmp_path):
    path, fit, filters, delays, free = free_table(tmp_path, 60)
    figures = agreement.compare(path, fit, filters, "tt", CLOSE, WINDOW, delays)
    assert figures["agreement_pct"] < 0.01
    assert figures["agreement_word_mismatches"] == 0
    assert figures["model_free_locked_cycles"] == measure.locked_cycles(free["error"], WINDOW)


def test_run_offset_after_the_start_shows(tmp_path):
    path, fit, filters, delays, free = free_table(tmp_path, 40)
    rows = list(csv.reader(path.open()))
    for row in rows[2:]:
        row[4] = f"{float(row[4]) + 20:.3f}"
    with path.open("w", newline="") as stream:
        csv.writer(stream).writerows(rows)
    figures = agreement.compare(path, fit, filters, "tt", CLOSE, WINDOW, delays)
    assert figures["agreement_pct"] == pytest.approx(10, abs=0.01)


def test_swapped_decision_moves_the_driven_model(tmp_path):
    path, fit, filters, delays, _ = free_table(tmp_path, 40, flip=(3,))
    figures = agreement.compare(path, fit, filters, "tt", CLOSE, WINDOW, delays)
    assert figures["agreement_word_mismatches"] > 0
    assert figures["agreement_pct"] > 5


# -----------------------------------------------------------------------------
# DAC filter, LDO and the DAC's delay
# -----------------------------------------------------------------------------

def test_half_time_of_a_critically_damped_pair():
    filters = dict(pole_hz=10e6, pole_q=0.5, ldo_hz=1e11)
    assert agreement.model_half_time(filters) == pytest.approx(1.67835 / (2 * math.pi * 10e6), rel=2e-3)


class Finished:
    def __init__(self, figures):
        self.figures, self.name = figures, "filters"

    def finish(self):
        return self.figures


def test_dac_delay_is_the_excess_half_time():
    filters = dict(pole_hz=10e6, pole_q=0.5, ldo_hz=1e11)
    half = agreement.model_half_time(filters)
    figures = {name: [value] for name, value in filters.items()}
    figures.update(step_v=[1.2e-3], step_half_s=[agreement.STEP_AT + half + 7e-9])
    assert agreement.finish_filters(Finished(figures))["dac_delay_s"] == pytest.approx(7e-9, abs=0.01e-9)


@pytest.mark.parametrize("missing", ["step_half_s", "ldo_hz"])
def test_filter_figure_missing_fails(missing):
    figures = dict(pole_hz=[6e6], pole_q=[0.67], ldo_hz=[27e6], step_v=[1.2e-3], step_half_s=[90e-9])
    del figures[missing]
    with pytest.raises(BenchError):
        agreement.finish_filters(Finished(figures))


def half_crossing(delay):
    """Time from a DAC step until the model's VREG at the cycle ends passes half the step."""
    fit, filters, delays = load_case()
    filters = dict(filters, pole_hz=1e6, pole_q=0.5, dac_delay_s=delay)
    parameters = agreement.model_parameters("tt", fit, filters, delays)
    analog = agreement.SettlingAnalog(parameters, 0, 0.0)
    pins = dict(band=fit["band"], dac_code=14, dither=0, dtc_coarse=4, dtc_fine=0, modulus=17,
                divider_reset=True, en_bias=True, en_ldo=True, en_dac=True, en_ring=True, en_dtc=True)
    start = analog.cycle(**pins).vreg
    levels = [start] + [analog.cycle(**dict(pins, dac_code=15)).vreg for _ in range(60)]
    final = parameters.vreg_static(15)
    times = T_REF * np.arange(len(levels))
    return float(np.interp((start + final) / 2, levels, times))


def test_dac_delay_shifts_the_step():
    assert half_crossing(7e-9) - half_crossing(0.0) == pytest.approx(7e-9, abs=0.5e-9)


def test_driven_words_follow_the_logic_of_a_settling_run():
    # first 272 closed cycles of the settling run at tt, through every gear shift, cut from the
    # cycles.csv that bench loop wrote on the working tree of 07:41 UTC with the five-gear logic;
    # gear and fine word come from the RTL's own cycle log
    fit, filters, delays = load_case()
    table = agreement.read_cycles(Path(__file__).parent / "cases" / "settling_cycles_tt.csv")
    parameters = agreement.model_parameters("tt", fit, filters, delays)
    driven, _ = agreement.replay(parameters, fit, FIRST, table["cycle"].size, CLOSE, decisions=table["decision"])
    assert list(driven["fine_word"]) == list(table["fine_word"])
    assert list(driven["gear"]) == list(table["gear"])
