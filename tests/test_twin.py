# =============================================================================
# test_twin.py  known-answer checks of the logic twin
# =============================================================================
import functools
import json
from pathlib import Path

import pytest

from kazclk import robust, twin
from kazclk.model import Analog, Parameters

CASE = Path(__file__).parent / "cases" / "model_params.json"
F_REF = 50e6


class StubRing:
    """A ring at a frequency set by band and DAC level, and a counting divider."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.phase = 0.0
        self.count = 0.0
        self.modulus = None

    def cycle(self, outputs):
        if not outputs.en_ring or outputs.divider_reset:
            self.modulus = None
            return 0
        if self.modulus is None:
            self.modulus = outputs.modulus
            self.count = 0.0
        self.count += self.frequency(outputs.band, outputs.dac_code + outputs.dither) / F_REF
        edges = 0
        while self.count >= self.modulus:
            self.count -= self.modulus
            self.modulus = outputs.modulus
            edges += 1
        return edges


def run_until(logic, ring, done, limit=20000):
    for _ in range(limit):
        logic.step(0, ring.cycle(logic.outputs()))
        if done():
            return
    raise AssertionError("the twin never reached the state")


def searched(frequency, n_integer=17, fraction=0x4000):
    logic = twin.Twin(n_integer=n_integer, fraction=fraction, dtc_gain=1855, dtc_step=40, dtc_offset=73,
                      ldo_wait=1)
    logic.start = 1
    return logic, StubRing(frequency)


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("numerator, denominator, expected", [(5, 2, 3), (-5, 2, -3), (7, 4, 2), (-7, 4, -2),
                                                              (1, 3, 0), (0, 9, 0)])
def test_rounding_half_away(numerator, denominator, expected):
    assert twin.round_half_away(numerator, denominator) == expected


@pytest.mark.parametrize("numerator, denominator, expected", [(5 * 32, 2, 80), (-5, 2, -3), (7, 4, 2),
                                                              (-7, 4, -2), (1, 3, 0), (-131072, 1, -2047)])
def test_serial_ratio_rounds_and_takes_twenty_cycles(numerator, denominator, expected):
    ratio = twin.Ratio()
    ratio.step(True, numerator, denominator)
    done = []
    for cycle in range(1, 25):
        ratio.step(False, 0, 0)
        if ratio.done:
            done.append(cycle)
    assert done == [twin.DIVIDE_BITS]
    assert ratio.quotient == expected


def test_dtc_code_open_and_saturated():
    assert twin.dtc_code(False, 0x1234, 1855, 40, 73) == (1, 33, 0, False)
    assert twin.dtc_code(True, 0x0000, 8191, 40, 73) == (7, 39, 0, False)
    # complement 0x8000 with gain 1600: 1600 / 32 codes
    assert twin.dtc_code(True, 0x7FFF, 1600, 40, 0) == (1, 10, 0, False)


def test_training_slot_moves_one_ring_period_inside_the_taps():
    # gain 1600 is 100 codes a period; residue FFFF maps to the offset
    assert twin.dtc_code(True, 0xFFFF, 1600, 40, 0, slot=True) == (2, 20, 1, False)
    assert twin.dtc_code(True, 0x0000, 1600, 40, 0, slot=False) == (2, 20, 0, False)
    assert twin.dtc_code(True, 0x0000, 1600, 40, 0, slot=True) == (0, 0, -1, False)
    # 300 + 100 codes would leave the eight taps of 40, so the slot is skipped
    assert twin.dtc_code(True, 0x8000, 1600, 40, 250, slot=True) == (7, 20, 0, False)


def test_borrow_takes_the_same_code_one_tap_down():
    # residue FFFF maps to the offset: 90 codes at step 40 are tap 2, load 10
    assert twin.dtc_code(True, 0xFFFF, 1600, 40, 90, slot=True, borrow=True) == (1, 50, 0, True)
    assert twin.dtc_code(True, 0xFFFF, 1600, 40, 90, slot=False, borrow=True) == (2, 10, 0, False)
    # load 30 + 40 passes the fine bank's 63, and tap 0 has no tap below
    assert twin.dtc_code(True, 0xFFFF, 1600, 40, 110, slot=True, borrow=True) == (2, 30, 0, False)
    assert twin.dtc_code(True, 0xFFFF, 1600, 40, 20, slot=True, borrow=True) == (0, 20, 0, False)
    # a slot of the step trim is no training period
    assert twin.dtc_code(True, 0x0000, 1600, 40, 0, slot=True, borrow=True)[2] == 0


@pytest.mark.parametrize("step, expected", [(40, 40 << 6), (0, (64 << 6) - 1), (100, (64 << 6) - 1), (3, 8 << 6)])
def test_step_start_from_the_register(step, expected):
    assert twin.step_start(step) == expected


def trimming(dtc_step=40):
    """A twin in its first closed cycle at N.F = 17.25, with the step trim running."""
    logic = twin.Twin(dtc_step=dtc_step)
    logic.start, logic.state = 1, twin.TRACK
    assert logic.step_training
    return logic


def history(logic, borrowed_now, back, before, tap=3):
    """The aligned cycle borrowed or plain, the cycle back cycles before it the other, all of one own tap."""
    depth = twin.STEP_REACH + 1
    logic.borrows = [borrowed_now] * depth
    logic.borrows[back] = not borrowed_now
    logic.taps = [tap] * depth
    logic.early_before = [before] * twin.STEP_REACH


@pytest.mark.parametrize("borrowed_early, plain_early, change", [(1, 0, -1), (0, 1, 1)])
@pytest.mark.parametrize("back", [1, 2, twin.STEP_REACH])
def test_step_vote_follows_the_borrowed_sign(borrowed_early, plain_early, change, back):
    """Early on a borrowed code means too large a step, in either order of the two cycles."""
    for borrowed_now in (True, False):
        logic = trimming()
        now, before = (borrowed_early, plain_early) if borrowed_now else (plain_early, borrowed_early)
        history(logic, borrowed_now, back, before)
        # the cycles other than the pair share the aligned cycle's borrow, so only the pair votes
        logic.early_before = [now] * twin.STEP_REACH
        logic.early_before[back - 1] = before
        start = logic.step_track
        logic._fall(now)
        logic._rise()
        assert logic.step_track - start == change * twin.STEP_STAGES[0][1]


@pytest.mark.parametrize("tap, signs", [(2, 1), (3, 0)])
def test_step_vote_needs_one_own_tap_and_different_signs(tap, signs):
    logic = trimming()
    history(logic, True, 1, signs)
    logic.taps[1] = tap
    start = logic.step_track
    logic._fall(0)
    logic._rise()
    assert logic.step_track == start


def test_step_trim_takes_smaller_steps_then_ends_after_its_cycles():
    moves = []
    for (end, size) in twin.STEP_STAGES:
        logic = trimming()
        logic.step_cycles = end - 1
        history(logic, True, 1, 1)
        logic.early_before = [0] * twin.STEP_REACH
        logic.early_before[0] = 1
        start = logic.step_track
        logic._fall(0)
        logic._rise()
        moves.append(logic.step_track - start)
    assert moves == [size for _, size in twin.STEP_STAGES] == [64, 16, 4]
    assert logic.step_trained and not logic.step_training


@functools.lru_cache(maxsize=None)
def tt_cold_start(fraction, dtc_step=twin.STEP_RESET, dtc_gain=None, limit=6000):
    """Twin and parameters after a model cold start at N = 17 on the tt parameters, up to lock or limit cycles.

    dtc_gain None writes the DTC fit's gain into DTC_GAIN.
    """
    parameters = Parameters.load(Path(twin.__file__).parent / "params_tt.json")
    analog = Analog(parameters, seed=1)
    logic = twin.Twin(n_integer=17, fraction=fraction, dtc_step=dtc_step, dtc_offset=parameters.dtc_offset,
                      dtc_gain=parameters.dtc_gain if dtc_gain is None else dtc_gain)
    logic.start = 1
    for _ in range(limit):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if logic.lock:
            break
    return logic, parameters


def trimmed(fraction, dtc_step):
    """Step, trained flag, lock and the table's tap in fine loads after a cold start from the fit's gain."""
    logic, parameters = tt_cold_start(fraction, dtc_step)
    return logic.step_used, logic.step_trained, logic.lock, parameters.dtc_tap_loads


@pytest.mark.parametrize("dtc_step", [twin.STEP_RESET, 26, 46])
@pytest.mark.parametrize("fraction", [0x0400, 0xFC00])
def test_step_trim_finds_the_tap_from_either_side(fraction, dtc_step):
    """From the reset and from starts below and above, near-integer words lock within two loads of the table's tap."""
    step, trained, locked, tap = trimmed(fraction, dtc_step)
    assert trained and locked
    assert abs(step - tap) <= 2.0


@pytest.mark.parametrize("fraction", [0x0400, 0xFC00])
def test_near_integer_words_lock_from_the_reset_gain(fraction):
    """DTC_GAIN at its reset of 1900, 1.2 times the DTC's gain at tt, still trains and locks near an integer."""
    assert twin.Twin().gain_manual == twin.GAIN_RESET == 1900
    logic, parameters = tt_cold_start(fraction, dtc_gain=twin.GAIN_RESET, limit=2500)
    assert logic.lock and logic.trained
    assert abs(logic.gain / parameters.dtc_gain - 1) < 0.10


def test_centred_offset_from_the_gain():
    # round((8 * 36 - 1670 / 16) / 2) = 92
    assert twin.centred_offset(1670, 36) == 92
    assert twin.centred_offset(1855, 40) == round((8 * 40 - 1855 / 16) / 2)
    # 64 << 7 reads negative in 14 bits, and the sum wraps back to 173
    assert twin.centred_offset(2650, 64) == 173


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("table, expected", [
    ({3: 798.6e6, 4: 878.5e6}, 4),              # neighbour above nearer
    ({3: 820.0e6, 4: 902.0e6}, 3),              # kept band nearer
    ({4: 830.0e6, 5: 913.0e6}, 4),
    ({4: 780.0e6, 5: 858.0e6}, 5),
])
def test_band_search_finds_known_band(table, expected):
    (low, f_low), (high, f_high) = sorted(table.items())
    step = f_high / f_low

    def frequency(band, level):
        return f_low * step ** (band - low)

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.state == twin.DAC_FIRST)
    assert logic.band == expected


@pytest.mark.parametrize("fraction, expected", [(0xF333, 1), (0x0CCD, 0)])
def test_band_search_counts_against_the_whole_ratio(fraction, expected):
    # 9.95 lies at band 1 and 9.05 at band 0 of a ring at 450 MHz times 1.11 a band
    logic, ring = searched(lambda band, level: 450e6 * 1.11 ** band, n_integer=9, fraction=fraction)
    run_until(logic, ring, lambda: logic.state == twin.DAC_FIRST)
    assert logic.band == expected


def test_band_search_lengths():
    logic, ring = searched(lambda band, level: 17.25 * F_REF * 1.1 ** (band - 8))
    run_until(logic, ring, lambda: logic.state == twin.DAC_FIRST)
    entered = {name: cycle for cycle, name in logic.events}
    binary = twin.SETTLE_BAND + twin.COUNT_BAND + 1
    pair = twin.SETTLE_BAND + twin.COUNT_PAIR + 1
    assert entered["neighbour"] - entered["band search"] == 3 * binary + pair
    assert entered["dac first"] - entered["neighbour"] == pair


@pytest.mark.parametrize("step", [1.08, 1.11, 1.14])
def test_band_gap_is_the_pair_counted_over_64_cycles(step):
    # The last binary step and the neighbour count 64 cycles each, and their
    # difference sets the code move of a band step at standby.
    logic, ring = searched(lambda band, level: 17.25 * F_REF * step ** (band - 8.4))
    run_until(logic, ring, lambda: logic.state == twin.DAC_FIRST)
    assert abs(logic.band_gap - twin.COUNT_PAIR * (step - 1)) <= 1.5


@pytest.mark.parametrize("n_integer, fraction, band, code", [(7, 0x8000, 0, twin.CODE_MIN),
                                                             (31, 0x0001, 15, twin.CODE_MAX)])
def test_ratio_out_of_reach_parks_after_the_ldo_wait(n_integer, fraction, band, code):
    logic, ring = searched(lambda band, level: 800e6, n_integer=n_integer, fraction=fraction)
    run_until(logic, ring, lambda: logic.calibration_failed)
    assert (logic.band, logic.code) == (band, code)
    assert [name for _, name in logic.events] == ["bias", "ldo", "park"]
    assert logic.outputs().divider_reset


# -----------------------------------------------------------------------------
# DAC search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("target", [37.3, 20.6, 50.5])
def test_dac_search_lands_within_one_code(target):
    wanted = 17.25 * F_REF

    def frequency(band, level):
        return wanted * (1 + 0.0028 * (level - target))

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.state == twin.TRACK)
    assert abs(logic.code - target) <= 1
    assert not logic.calibration_failed


@pytest.mark.parametrize("target", [37.3, 20.6, 50.5])
def test_integrator_starts_at_the_unrounded_word(target):
    # The interpolation divides in eighths of a code; the DAC holds the
    # rounded code and the integrator starts at the eighth.
    wanted = 17.25 * F_REF

    def frequency(band, level):
        return wanted * (1 + 0.0028 * (level - target))

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.state == twin.TRACK)
    logic.step(0, ring.cycle(logic.outputs()))
    eighths = twin.round_half_away((256 - logic.c16) << 8, logic.c48 - logic.c16)
    assert logic.filter.integral >> 6 == 64 * twin.CODE_FIRST + 8 * eighths
    assert abs((logic.filter.integral >> 6) - 64 * logic.code) <= 32


def test_wait_units_cover_the_time():
    assert twin.wait_units(3.2e-6, 20e-9, 1) == 10
    assert twin.wait_units(3.21e-6, 20e-9, 1) == 11
    assert twin.wait_units(1e-6, 20e-9, twin.LDO_WAIT) == twin.LDO_WAIT
    assert (twin.WAIT_LDO, twin.WAIT_WAKE) == (160, 32)


def test_dac_search_steps_a_band_above_the_window():
    wanted = 17.25 * F_REF

    def frequency(band, level):
        # band 10 needs code 70, band 11 code 31
        return wanted * 1.11 ** (band - 10) * (1 + 0.0028 * (level - 70))

    def band_only(band, level):
        return frequency(band, level) if band in (10, 11) else wanted * 1.11 ** (band - 10)

    logic, ring = searched(band_only)
    run_until(logic, ring, lambda: logic.state == twin.DAC_FIRST)
    logic.band = 10
    run_until(logic, ring, lambda: logic.state == twin.TRACK)
    assert logic.band == 11
    assert abs(logic.code - 70 + 1 / 0.0028 * (1 - 1 / 1.11)) <= 1.5
    assert [name for _, name in logic.events].count("dac first") == 2


def test_unreachable_target_parks_the_loop():
    def frequency(band, level):
        return 500e6 * (1 + 0.0028 * (level - 32))

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.calibration_failed)
    assert (logic.band, logic.code) == (15, twin.CODE_MAX)

    # the divider reset is registered, so it follows one edge later
    assert not logic.outputs().divider_reset
    logic.step(0, ring.cycle(logic.outputs()))
    assert logic.outputs().divider_reset


def test_falling_count_parks_at_mid_code():
    # faster ring at the lower code: c48 <= c16
    wanted = 17.25 * F_REF

    def frequency(band, level):
        return wanted * 1.1 ** (band - 8) * (1 - 0.0028 * (level - 32))

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.calibration_failed)
    assert logic.c48 <= logic.c16
    assert logic.code == twin.CODE_MID


# -----------------------------------------------------------------------------
# Filter and modulator
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("word", [1881, 2048 + 1, 2496, 2048 - 17, 2047, 2048, 2080])
def test_modulator_mean_is_the_word_less_the_floor(word):
    # Halving 3 e1 - e2 floors, which takes half an LSB off every odd value.
    modulator = twin.Modulator()
    total = odd = 0
    for _ in range(4096):
        odd += (3 * modulator.error_1 - modulator.error_2) & 1
        modulator.step(word, word, False)
        total += 64 * (modulator.code + modulator.dither)
    assert total / 4096 == pytest.approx(word - odd / 2 / 4096, abs=0.03)
    assert word - 0.5 <= total / 4096 <= word + 0.03


def test_modulator_follows_the_chosen_sign():
    up, down = twin.Modulator(), twin.Modulator()
    for _ in range(200):
        up.step(2100, 2000, False)
        down.step(2100, 2000, True)
    assert (up.code, down.code) in ((32, 31), (33, 31), (32, 30), (33, 30))
    assert up.code > down.code


def test_modulator_errors_stay_within_one_unit_at_every_low_bit():
    largest = 0
    for low in range(64):
        modulator = twin.Modulator()
        for index in range(2000):
            word = 2048 + low
            modulator.step(word + 2, word - 2, (index * 7) % 3 == 0)
            largest = max(largest, abs(modulator.error_1))
    assert 32 <= largest <= twin.ERROR_BOUND < twin.ERROR_LIMIT


def test_gain_table_is_damped_at_the_longest_latency():
    assert sorted(twin.GAINS) == list(range(1, twin.LAST_GEAR + 1))
    for kp, ki in twin.GAINS.values():
        assert ki / 64 * twin.LATENCY_MAX <= kp / 4
    assert twin.GAINS[twin.LAST_GEAR] == (2, 4)
    kps = [twin.GAINS[gear][0] for gear in range(1, twin.LAST_GEAR + 1)]
    assert all(new >= old / 2 for old, new in zip(kps, kps[1:]))


@pytest.mark.parametrize("strict", [False, True])
def test_gears_shift_on_balanced_windows(strict):
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048, strict=strict)
    assert pi.gear == 1
    gears = []
    for index in range(200):
        pi.step(True, True, index % 2, 2048, strict=strict)
        gears.append(pi.gear)
    assert gears[30] == 1 and gears[31] == 2 and gears[63] == 3 and gears[95] == 4 and gears[127] == 5
    assert gears[-1] == twin.LAST_GEAR


@pytest.mark.parametrize("early, alike, shifts", [(1, 18, True), (1, 19, False), (0, 18, True), (0, 19, False)])
def test_balance_is_four_of_thirty_two(early, alike, shifts):
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048)
    for index in range(32):
        pi.step(True, True, early if index < alike else 1 - early, 2048)
    assert pi.gear == (2 if shifts else 1)


@pytest.mark.parametrize("strict, gear", [(False, 2), (True, 1)])
def test_one_crossing_shifts_only_the_manual_path(strict, gear):
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048, strict=strict)
    for index in range(32):
        pi.step(True, True, int(index < 16), 2048, strict=strict)
    assert pi.gear == gear


@pytest.mark.parametrize("first_early", [0, 1])
def test_shift_enters_at_the_mean_of_the_whole_word(first_early):
    # From I, alternate signs: the integrator steps by ki and back, and the
    # whole word adds kp one way. A late first sign makes the window mean
    # I + ki/2 + 0, since the proportional steps cancel in pairs.
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2000)
    kp, ki = twin.GAINS[1]
    integral, words = pi.integral, []
    for index in range(32):
        early = (index + first_early) % 2
        integral = integral - ki if early else integral + ki
        words.append(integral - 64 * kp if early else integral + 64 * kp)
        pi.step(True, True, early, 2000)
    assert pi.gear == 2
    assert pi.integral == sum(words) // 32
    assert pi.integral == (2000 << 6) + (ki // 2 if not first_early else -ki // 2)


def test_drop_returns_one_gear():
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048, gear_start=twin.LAST_GEAR)
    pi.step(True, True, 0, 2048)
    assert pi.gear == twin.LAST_GEAR
    pi.step(True, True, 0, 2048, gear_drop=True)
    assert pi.gear == twin.LAST_GEAR - 1


def test_gear_hold_keeps_gear_one():
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048, gear_hold=1, strict=True)
    for index in range(96):
        pi.step(True, True, index % 2, 2048, gear_hold=1, strict=True)
    assert pi.gear == 1


def test_gear_holds_on_one_sided_signs():
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048)
    for _ in range(64):
        pi.step(True, True, 1, 2048)
    assert pi.gear == 1
    assert pi.integral == (2048 << 6) - 64 * twin.GAINS[1][1]


# -----------------------------------------------------------------------------
# Closed loop with the model
# -----------------------------------------------------------------------------

def closed_loop(gain, until=lambda logic: logic.lock, extra=0, limit=8000, n_integer=17, fraction=0x4000):
    values = json.loads(CASE.read_text())["parameters"]
    parameters = Parameters(**values)
    analog = Analog(parameters)
    logic = twin.Twin(n_integer=n_integer, fraction=fraction, dtc_gain=gain, dtc_offset=parameters.dtc_offset,
                      ldo_wait=cold_wait(parameters))
    logic.start = 1
    for _ in range(limit):
        advance(logic, analog)
        if until(logic):
            break
    for _ in range(extra):
        advance(logic, analog)
    return logic, analog


def cold_wait(parameters):
    """LDO_WAIT that covers the synthetic corner's VREG settling, 10 us against the reset value's 3.2 us."""
    return twin.wait_units(parameters.startup_settle_s, 1 / F_REF, twin.LDO_WAIT)


def advance(logic, analog):
    result = analog.cycle(**logic.outputs().as_arguments())
    logic.step(result.early, len(result.divider_edges))


@functools.lru_cache(maxsize=None)
def cold_events(gain):
    """Lock, final gain and step events of a cold start, with the cycles of gear and training events."""
    values = json.loads(CASE.read_text())["parameters"]
    parameters = Parameters(**values)
    analog = Analog(parameters)
    logic = twin.Twin(dtc_gain=gain, dtc_offset=parameters.dtc_offset, ldo_wait=cold_wait(parameters))
    logic.start = 1
    marks = {"untrained_lock": 0}
    for _ in range(8000):
        gear = logic.filter.gear
        advance(logic, analog)
        cycle = logic.cycle
        if logic.filter.gear != gear:
            marks.setdefault(f"gear {logic.filter.gear}", cycle)
        if logic.state == twin.TRACK and logic._adapt():
            marks.setdefault("adapt", cycle)
        if logic.step_trained:
            marks.setdefault("step trained", cycle)
        if logic.lock and not logic.trained:
            marks["untrained_lock"] += 1
        if logic.lock:
            break
    return logic.lock, logic.gain, tuple(logic.events), tuple(sorted(marks.items()))


COLD_STEPS = ["bias", "ldo", "band search", "neighbour", "dac first", "dac second", "interpolate", "restart",
              "track", "trained"]


@pytest.mark.parametrize("start, direction", [(1484, 1), (2226, -1)])
def test_lms_moves_the_gain_toward_the_fit(start, direction):
    _, gain, _, _ = cold_events(start)
    assert (gain - start) * direction > 100


def test_cold_start_locks_on_the_synthetic_corner():
    lock, _, events, marks = cold_events(1855)
    assert lock
    names = [name for _, name in events]
    assert names[:10] == COLD_STEPS
    assert names[-1] == "lock"
    entered = {name: cycle for cycle, name in events}
    marks = dict(marks)
    assert entered["lock"] - marks[f"gear {twin.LAST_GEAR}"] >= twin.COUNT_LOCK
    assert entered["lock"] >= entered["trained"]


@pytest.mark.parametrize("start", [1484, 1855, 2226])
def test_lock_waits_for_training(start):
    _, _, events, marks = cold_events(start)
    entered = {name: cycle for cycle, name in events}
    assert dict(marks)["untrained_lock"] == 0
    assert entered["lock"] >= entered["trained"]


@pytest.mark.parametrize("start", [1484, 1855, 2226])
def test_training_starts_where_the_step_trim_ends(start):
    # Training starts on the edge the step trim ends, whatever the gear.
    _, _, events, marks = cold_events(start)
    marks = dict(marks)
    assert marks["adapt"] == marks["step trained"]


def tracking_twin(gear, trained, acquired):
    """A twin in the track step with the step trained, in a gear, with LMS trained or not."""
    logic = trimming()
    logic.step_trained, logic.trained, logic.acquired = True, trained, acquired
    logic.filter.gear = gear
    return logic


@pytest.mark.parametrize("gear", [1, 2, twin.LAST_GEAR])
def test_training_does_not_wait_for_a_gear(gear):
    assert tracking_twin(gear, trained=False, acquired=False)._adapt()


def test_tracking_after_training_waits_for_the_settled_window_of_gear_4():
    assert not tracking_twin(2, trained=True, acquired=False)._adapt()
    assert tracking_twin(2, trained=True, acquired=True)._adapt()
    untrimmed = tracking_twin(2, trained=False, acquired=True)
    untrimmed.step_trained = False
    assert not untrimmed._adapt()


@pytest.mark.parametrize("n_integer", [9, 18])
def test_cold_start_locks_at_the_integer_ends(n_integer):
    logic, _ = closed_loop(1855, n_integer=n_integer, fraction=0, limit=10000)
    assert logic.lock and logic.filter.gear == twin.LAST_GEAR and logic.loss_count == 0


def test_loss_of_lock_clears_the_calibration():
    logic, analog = closed_loop(1855, extra=10)
    assert logic.lock and logic.calibrated
    logic.filter.integral = twin.INTEGRAL_HIGH
    for _ in range(3):
        advance(logic, analog)
    assert logic.loss_count == 1 and logic.state == twin.BAND_SEARCH and not logic.calibrated

    # standby in that search wakes through the whole search
    for _ in range(40):
        advance(logic, analog)
    logic.standby = 1
    for _ in range(20):
        advance(logic, analog)
    assert logic.state == twin.STANDBY
    logic.standby = 0
    for _ in range(3):
        advance(logic, analog)
    assert logic.state == twin.LDO


def test_track_cycle_is_the_sequence_sum():
    _, _, events, _ = cold_events(1855)
    entered = {name: cycle for cycle, name in events}
    values = json.loads(CASE.read_text())["parameters"]
    band = 3 * (twin.SETTLE_BAND + twin.COUNT_BAND + 1) + 2 * (twin.SETTLE_BAND + twin.COUNT_PAIR + 1)
    dac = 2 * (twin.SETTLE_DAC + twin.COUNT_DAC + 1)
    divide = twin.DIVIDE_BITS + 2
    expected = 1 + twin.WAIT_BIAS + 16 * cold_wait(Parameters(**values)) + band + dac + divide + twin.SETTLE_CODE
    assert entered["track"] == expected == 1565


def test_training_waits_for_the_step_trim_and_its_cycles():
    _, _, events, _ = cold_events(1855)
    entered = {name: cycle for cycle, name in events}
    assert entered["trained"] - entered["track"] >= twin.STEP_CYCLES + twin.LMS_MINIMUM


def standby_and_wake(logic, analog, ratio_write=False):
    """Standby for 50 cycles and wake.

    Gives the wake's step entries, counted from the cycle standby was
    cleared, and the gain held in standby. The edge that enters standby
    still takes the last tracking update.
    """
    logic.standby = 1
    advance(logic, analog)
    held = logic.gain
    for _ in range(50):
        advance(logic, analog)
    if ratio_write:
        logic.write(0x2, logic.fraction)
    advance(logic, analog)
    cleared = logic.cycle
    logic.standby = 0
    for _ in range(3000):
        advance(logic, analog)
        if logic.state == twin.TRACK:
            break
    return [(cycle - cleared, name) for cycle, name in logic.events if cycle > cleared], held


def test_standby_holds_the_integrator_as_a_code():
    logic, analog = closed_loop(1855, until=lambda logic: logic.state == twin.TRACK, extra=100)
    integral = logic.filter.integral >> 6
    logic.standby = 1
    advance(logic, analog)
    assert logic.state == twin.STANDBY
    assert logic.code == (integral + 32) >> 6
    advance(logic, analog)
    assert not logic.lock and logic.outputs().divider_reset


def test_wake_keeps_the_trained_gain():
    logic, analog = closed_loop(1855, until=lambda logic: logic.trained, extra=100)
    wake, gain = standby_and_wake(logic, analog)
    count = twin.SETTLE_WAKE + twin.COUNT_WAKE + 1
    wait = twin.WAIT_WAKE
    restart = 1 + wait + count + twin.DIVIDE_BITS + 2
    assert wake == [(1, "wake ldo"), (1 + wait, "wake count"), (1 + wait + count, "wake correct"),
                    (restart, "restart"), (restart + twin.SETTLE_CODE, "track")]
    assert logic.trained and logic.gain == gain


def test_wake_wait_is_its_own_register():
    logic, analog = closed_loop(1855, until=lambda logic: logic.trained, extra=100)
    cold = logic.ldo_wait
    logic.write(0x10, 3)
    advance(logic, analog)
    assert (logic.wake_wait, logic.ldo_wait) == (3, cold)
    wake, _ = standby_and_wake(logic, analog)
    assert wake[:2] == [(1, "wake ldo"), (1 + 48, "wake count")]


def test_wake_after_a_ratio_write_retrains():
    logic, analog = closed_loop(1855, until=lambda logic: logic.trained, extra=100)
    standby_and_wake(logic, analog, ratio_write=True)
    assert logic.state == twin.TRACK and not logic.trained


# -----------------------------------------------------------------------------
# Re-centring at standby entry
# -----------------------------------------------------------------------------

def held_at(code, band=None):
    """A locked loop whose integrator is moved to code, then standby entered and the re-centring run.

    The ring is offset so that the held code is the one it needs at its
    band, as a slow drift in lock would leave it.
    """
    logic, analog = closed_loop(1855, extra=50)
    parameters = analog.p
    locked = logic.filter.integral >> 12
    if band is not None:
        logic.band = band
    need = parameters.ring_frequency(logic.band, parameters.vreg_static(code))
    have = parameters.ring_frequency(logic.band, parameters.vreg_static(locked))
    logic.filter.integral = (code << 6) << 6
    logic.standby = 1
    advance(logic, analog)
    analog.ring_offset(1e6 * (have / need - 1))
    for _ in range(twin.DIVIDE_BITS + 4):
        advance(logic, analog)
    return logic, analog


@pytest.mark.parametrize("code, step", [(56, 1), (61, 1), (7, -1), (2, -1)])
def test_held_code_near_the_ends_moves_one_band(code, step):
    reference, _ = held_at(32)
    logic, _ = held_at(code)
    move = twin.round_half_away(logic.band_gap << 7, logic.c48 - logic.c16)
    assert [name for _, name in logic.events][-2:] == ["recentre", "standby"]
    assert logic.band == reference.band + step
    assert logic.code == code - step * move
    assert twin.CENTRE_MIN <= logic.code <= twin.CENTRE_MAX
    # The synthetic corner's bands lie 10 % apart, 35 to 38 codes of its DAC,
    # and a 64-cycle count resolves the gap of about 6 to one count.
    assert 25 <= move <= 45


@pytest.mark.parametrize("code", [8, 32, 55])
def test_held_code_inside_the_centre_stays(code):
    reference, _ = held_at(32)
    logic, _ = held_at(code)
    assert "recentre" not in [name for _, name in logic.events]
    assert (logic.band, logic.code) == (reference.band, code)


@pytest.mark.parametrize("code, band", [(58, 15), (5, 0)])
def test_held_code_at_the_end_bands_stays(code, band):
    logic, _ = held_at(code, band)
    assert "recentre" not in [name for _, name in logic.events]
    assert (logic.band, logic.code) == (band, code)


@pytest.mark.parametrize("code, drift", [(57, -1), (6, 1)])
def test_recentred_code_relocks_without_a_band_step(code, drift):
    # 1 % more drift at wake, towards the end the code was held near
    logic, analog = held_at(code)
    band = logic.band
    analog.ring_offset((1 + analog.offset) * (1 + drift * 0.01) * 1e6 - 1e6)
    cleared = logic.cycle
    logic.standby = 0
    for _ in range(2000):
        advance(logic, analog)
        if logic.lock:
            break
    names = [name for cycle, name in logic.events if cycle > cleared]
    assert logic.lock and logic.band == band
    assert names[:5] == ["wake ldo", "wake count", "wake correct", "restart", "track"]


@pytest.mark.parametrize("n_integer, fraction, start", [(17, 0xFF00, 1), (17, 0xFF00, 3), (17, 0xFE00, 0),
                                                         (17, 0x0100, 2), (13, 0xFF00, 5)])
def test_near_integer_words_lock_at_ss_from_the_resets(n_integer, fraction, start):
    """At ss the reset gain is 1.75 times the right one; near-integer starts that found no lock when every
    training sign counted in every gear lock within 50 us (model bench's ss parameters of revision e78718a)."""
    parameters = Parameters.load(Path(__file__).parent / "cases" / "model_params_ss.json")
    result = robust.run_start(parameters, n_integer, fraction, start)
    assert not result.failed and result.lock_cycle <= 2500


def test_training_below_the_last_gear_counts_only_signs_that_differ():
    """Below the last gear a training sign equal to the plain sign before it leaves the gain."""
    parameters = Parameters.load(Path(__file__).parent / "cases" / "model_params_ss.json")
    logic = twin.Twin(n_integer=17, fraction=0xFF00, dtc_offset=parameters.dtc_offset)
    analog = Analog(parameters, seed=1)
    logic.start = 1
    moved_alike = moved = 0
    for _ in range(3000):
        result = analog.cycle(**logic.outputs().as_arguments())
        training, before, gain = logic.training and logic.period_aligned != 0, logic.last_early, logic.gain
        gear = logic.filter.gear
        logic.step(result.early, len(result.divider_edges))
        if training and logic.gain != gain and gear < twin.LAST_GEAR:
            moved += 1
            moved_alike += logic.early_before[0] == before
    assert moved > 0 and moved_alike == 0


# -----------------------------------------------------------------------------
# Gain that follows the step trim, training slots kept, step slots in turn
# -----------------------------------------------------------------------------

def divided(logic):
    """The twin after its seed division has run once, 20 cycles."""
    for _ in range(twin.DIVIDE_BITS + 1):
        logic._fall(0)
        logic._rise()
    return logic


@pytest.mark.parametrize("n_integer, fraction, dtc_step, quotient, seed", [
    # 102,400 / 276 sixteenths = 371.0, and 371 x 40 / 8 = 1,855 (800 x 40 / 17.25 = 1,855.1)
    (17, 0x4000, 40, 371, 1855),
    # 102,400 / 152 = 673.7, and 674 x 28 / 8 = 2,359 (800 x 28 / 9.502 = 2,357.4)
    (9, 0x8080, 28, 674, 2359),
    # N.F = 1 gives 6,400, and 6,400 x 64 / 8 passes the gain's 13 bits
    (1, 0x0000, 64, 2047, 8191)])
def test_gain_seed_known_answer(n_integer, fraction, dtc_step, quotient, seed):
    logic = divided(twin.Twin(n_integer=n_integer, fraction=fraction, dtc_step=dtc_step))
    assert logic.gain_ratio.quotient == quotient
    assert logic._gain_seed() == seed


def test_gain_follows_the_step_while_the_trim_runs():
    logic = divided(trimming())
    logic.step_track = 30 << twin.STEP_BITS
    logic._fall(0)
    logic._rise()
    assert logic.gain == (371 * 30 + 4) >> 3 == 1391
    # a forced gain is the register's
    logic = divided(trimming())
    logic.force_gain, logic.gain_manual = 1, 2500
    logic._fall(0)
    logic._rise()
    assert logic.gain == 2500


def training_twin(gain, residue):
    """A twin in gain training with a slot on the pins for the given residue."""
    logic = trimming()
    logic.step_trained = True
    logic.gain, logic.accumulator, logic.slot = gain, residue, True
    assert logic.training
    return logic


@pytest.mark.parametrize("residue, period, slot_next", [(0x8000, 0, True), (0xF000, 1, False)])
def test_training_slot_stays_where_its_period_did_not_fit(residue, period, slot_next):
    # at a gain of 4,000 and a step of 40 a period from 0x8000 would pass the eight taps
    logic = training_twin(4000, residue)
    assert logic._map()[2] == period
    logic._fall(0)
    logic._rise()
    assert logic.slot == slot_next


@pytest.mark.parametrize("long_gap, slot_next", [(False, True), (True, False)])
def test_step_slot_waits_a_fourth_plain_code_in_turn(long_gap, slot_next):
    logic = trimming()
    logic.borrows = [False] * (twin.STEP_REACH + 1)
    logic.borrows[1] = True              # a borrowed code three cycles back
    logic.long_gap = long_gap
    logic._fall(0)
    logic._rise()
    assert logic.slot == slot_next


def test_borrowed_code_turns_the_gap():
    logic = trimming()
    logic.accumulator, logic.slot = 0x8000, True
    assert logic._map()[3]
    logic._fall(0)
    logic._rise()
    assert logic.long_gap


def test_step_and_gain_end_at_the_dtc_at_17_25():
    """From the resets at tt the trim ends at the table's tap and the gain at lock near the right gain."""
    logic, parameters = tt_cold_start(0x4000, twin.STEP_RESET, twin.GAIN_RESET)
    assert logic.lock
    assert abs(logic.step_used - parameters.dtc_tap_loads) <= 1
    assert abs(logic.gain / parameters.right_gain(17.25) - 1) < 0.05


@pytest.mark.parametrize("corner, n_integer, fraction, start", [
    ("ss", 9, 0x8080, 0), ("ss", 9, 0x8080, 1), ("ss", 17, 0x8100, 0),
    ("ff", 9, 0x7E00, 0), ("ff", 9, 0x7F00, 1), ("ff", 9, 0x0100, 4)])
def test_near_half_and_n9_starts_lock_within_50_us(corner, n_integer, fraction, start):
    """Starts that found no lock, or locked after 50 us, with the gain from the reset (model bench's parameters)."""
    parameters = Parameters.load(Path(__file__).parent / "cases" / f"model_params_{corner}.json")
    result = robust.run_start(parameters, n_integer, fraction, start)
    assert not result.failed and result.lock_cycle <= 2500
