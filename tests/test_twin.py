# =============================================================================
# test_twin.py  known-answer checks of the logic twin
# =============================================================================
import json
from pathlib import Path

import pytest

from kazclk import twin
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


def searched(frequency, fraction=0x4000):
    logic = twin.Twin(n_integer=17, fraction=fraction, dtc_gain=1855, dtc_step=40, dtc_offset=73, ldo_wait=16)
    logic.start = True
    return logic, StubRing(frequency)


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("numerator, denominator, expected", [(5, 2, 3), (-5, 2, -3), (7, 4, 2), (-7, 4, -2),
                                                              (1, 3, 0), (0, 9, 0)])
def test_rounding_half_away(numerator, denominator, expected):
    assert twin.round_half_away(numerator, denominator) == expected


def test_dtc_code_open_and_saturated():
    assert twin.dtc_code(False, 0x1234, 1855, 40, 73) == (1, 33)
    assert twin.dtc_code(True, 0x0000, 8191, 40, 73) == (7, 39)
    # complement 0x8000 with gain 1600: 1600 / 32 codes
    assert twin.dtc_code(True, 0x7FFF, 1600, 40, 0) == (1, 10)


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("table, expected", [
    ({3: 798.6e6, 4: 878.5e6}, 4),              # last trial slow, neighbour above nearer
    ({3: 820.0e6, 4: 902.0e6}, 3),              # last trial slow, itself nearer
    ({4: 830.0e6, 5: 913.0e6}, 4),              # last trial fast, neighbour below nearer
    ({4: 780.0e6, 5: 858.0e6}, 5),              # last trial fast, itself nearer
])
def test_band_search_finds_known_band(table, expected):
    (low, f_low), (high, f_high) = sorted(table.items())
    step = f_high / f_low

    def frequency(band, level):
        return f_low * step ** (band - low)

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.state == "dac")
    assert logic.band == expected


# -----------------------------------------------------------------------------
# DAC search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("target", [37.3, 20.6, 50.5])
def test_dac_search_lands_within_one_code(target):
    wanted = 17.25 * F_REF

    def frequency(band, level):
        return wanted * (1 + 0.0028 * (level - target))

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.state == "acquire")
    assert abs(logic.code - target) <= 1
    assert not logic.calibration_failed


def test_dac_search_steps_a_band_above_the_window():
    wanted = 17.25 * F_REF

    def frequency(band, level):
        # band 10 needs code 70, band 11 code 31
        return wanted * 1.11 ** (band - 10) * (1 + 0.0028 * (level - 70))

    def band_only(band, level):
        return frequency(band, level) if band in (10, 11) else wanted * 1.11 ** (band - 10)

    logic, ring = searched(band_only)
    run_until(logic, ring, lambda: logic.state == "dac")
    logic.band = 10
    run_until(logic, ring, lambda: logic.state == "acquire")
    assert logic.band == 11
    assert abs(logic.code - 70 + 1 / 0.0028 * (1 - 1 / 1.11)) <= 1.5


def test_unreachable_target_parks_the_loop():
    def frequency(band, level):
        return 500e6 * (1 + 0.0028 * (level - 32))

    logic, ring = searched(frequency)
    run_until(logic, ring, lambda: logic.calibration_failed)
    assert logic.code == twin.CODE_MAX
    assert not logic.close


# -----------------------------------------------------------------------------
# Filter and modulator
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("word", [1881, 2048 + 1, 2496, 2048 - 17])
def test_modulator_mean_is_the_word(word):
    modulator = twin.Modulator()
    total = 0
    for _ in range(4096):
        modulator.step(word, word, False)
        total += 64 * (modulator.code + modulator.dither)
    assert total / 4096 == pytest.approx(word, abs=0.1)


def test_gears_shift_on_balanced_windows():
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048)
    assert pi.gear == 1
    gears = []
    for index in range(96):
        pi.step(True, True, index % 2, 2048)
        gears.append(pi.gear)
    assert gears[30] == 1 and gears[31] == 2 and gears[63] == 3


def test_gear_holds_on_one_sided_signs():
    pi = twin.PiFilter()
    pi.step(True, False, 0, 2048)
    for _ in range(64):
        pi.step(True, True, 1, 2048)
    assert pi.gear == 1
    assert pi.integral == (2048 << 6) - 64 * 128


# -----------------------------------------------------------------------------
# Closed loop with the model
# -----------------------------------------------------------------------------

def closed_loop(gain):
    values = json.loads(CASE.read_text())["parameters"]
    parameters = Parameters(**values)
    analog = Analog(parameters)
    logic = twin.Twin(n_integer=17, fraction=0x4000, dtc_gain=gain, dtc_step=parameters.dtc_step,
                      dtc_offset=parameters.dtc_offset)
    logic.start = True
    for _ in range(6000):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if logic.lock:
            break
    return logic


@pytest.mark.parametrize("start, direction", [(1484, 1), (2226, -1)])
def test_lms_moves_the_gain_toward_the_fit(start, direction):
    logic = closed_loop(start)
    assert (logic.gain - start) * direction > 100


def test_cold_start_locks_on_the_synthetic_corner():
    logic = closed_loop(1855)
    assert logic.lock
    names = [name for _, name in logic.events]
    assert names[:6] == ["start", "ldo", "band search", "DAC search", "acquire", "trained"]
    assert names[-1] == "lock"


def test_cold_lock_cycle_is_the_sequence_sum():
    logic = closed_loop(1855)
    searches = 5 * (twin.SETTLE_BAND + twin.COUNT_BAND) + 2 * (twin.SETTLE_DAC + twin.COUNT_DAC)
    searches += twin.SETTLE_DAC + twin.COUNT_FINAL
    expected = 1 + twin.WAIT_BIAS + twin.WAIT_LDO + searches + 1 + twin.LMS_MINIMUM + twin.COUNT_LOCK
    assert logic.cycle == expected == 3058
