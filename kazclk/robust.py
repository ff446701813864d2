# =============================================================================
# robust.py  cold starts over ratios and start states
# =============================================================================
"""python3 -m kazclk.robust PARAMETERS.json

Cold-starts the phase-domain model, closed by the cycle twin of the logic
with DTC_GAIN and DTC_STEP at their resets, at every ratio of RATIOS from
every start state of STARTS, and prints the
lock failures, the slowest lock and the worst 20-cycle TIE after lock.
It then cold-starts the near-integer words of NEAR_INTEGER from the same
start states and prints the starts without lock, the slowest lock and the
largest gain error that LMS training ended with, and the words of NEAR_HALF,
whose starts without lock or with lock later than the specification's cold
lock of 50 us it counts.
"""
import math
import sys
from dataclasses import dataclass

from kazclk import spur, twin
from kazclk.cosim import BenchError
from kazclk.model import Analog, ParameterError, Parameters

# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------
LOCK_LIMIT   = 10000                    # cycles from start to the lock flag
AFTER_LOCK   = 256                      # locked cycles measured for TIE
SEED         = 1

# N.F as (integer, fraction word); 9.0, 17.25 and 18.0 with five fractional words between
RATIOS = ((9, 0x0000), (10, 0x4CCD), (11, 0xB852), (13, 0x2E14),
          (14, 0x9C29), (15, 0xE148), (17, 0x4000), (18, 0x0000))

# Start states: ring phase at power-up in reference periods, fraction
# accumulator, the modulator's two last errors in fine LSB, its alternation
# bit and its spread flag. The first is the state after reset.
STARTS = ((0.000, 0xFFFF,   0,   0, 0, 0),
          (0.125, 0x2000,  31, -20, 1, 0),
          (0.250, 0x5555, -32,  17, 0, 1),
          (0.375, 0x8000,  12,  30, 1, 1),
          (0.500, 0xA3D7, -20, -31, 0, 0),
          (0.625, 0x0001,  25,   9, 1, 1),
          (0.750, 0xFFFE, -25,  -9, 0, 1),
          (0.875, 0x7777,   5,  -5, 1, 0))
MODULATOR_STATE = ("error_1", "error_2", "alternate", "spread")

# Near-integer words, where the residue walks the DTC's range slowly and a
# gain error leaves a slow sawtooth of phase: 1/256 above and below 17, 1/128
# below 18, and 1/256 below 14.
NEAR_INTEGER = ((17, 0x0100), (17, 0xFE00), (17, 0xFF00), (13, 0xFF00))

# Words near the half, where the residue takes two values that walk slowly,
# at N = 9, where two ring periods pass the DTC's eight taps, and at 17, and
# 1/256 above 9; each from the same start states, timed against the cold lock.
NEAR_HALF = ((9, 0x7E00), (9, 0x7F00), (9, 0x8080), (17, 0x8080), (17, 0x8100), (9, 0x0100))
COLD_LOCK_S = 50e-6                     # the specification's cold lock


@dataclass
class StartResult:
    n_integer: int
    fraction: int
    start: int                          # index into STARTS
    lock_cycle: int                     # cycles from start to lock, -1 when it failed
    cause: str                          # empty when the start locked and held
    tie_s: float                        # worst 20-cycle TIE after lock, nan when it failed
    cycles: int                         # cycles simulated
    trained_gain: int = -1              # LMS gain on the edge training ended, -1 when it did not end

    @property
    def ratio(self):
        return self.n_integer + self.fraction / 65536

    @property
    def failed(self):
        return bool(self.cause)

    def label(self):
        return f"N.F = {self.ratio:.5f} start {self.start}"


# =============================================================================
# One start
# =============================================================================

def set_start(analog, logic, state, ratio):
    """Start state on a loop just built; the ring phase is in reference periods at the target."""
    phase, accumulator, *modulator = state
    missing = [name for name in MODULATOR_STATE if not hasattr(logic.modulator, name)]
    if missing:
        raise BenchError(f"the twin's modulator has no state {missing}")
    analog.phase = phase * ratio
    logic.accumulator = accumulator
    for name, value in zip(MODULATOR_STATE, modulator):
        setattr(logic.modulator, name, value)


def run_start(parameters, n_integer, fraction, start):
    """Cold start from one start state, then AFTER_LOCK cycles in lock."""
    ratio = n_integer + fraction / 65536
    analog = Analog(parameters, seed=SEED + start)
    logic = twin.Twin(n_integer=n_integer, fraction=fraction, dtc_offset=parameters.dtc_offset)
    set_start(analog, logic, STARTS[start], ratio)
    logic.start = True

    trained_gain = -1

    def failure(cause, cycle=-1):
        return StartResult(n_integer=n_integer, fraction=fraction, start=start, lock_cycle=cycle,
                           cause=cause, tie_s=math.nan, cycles=analog.cycle_count, trained_gain=trained_gain)

    for cycle in range(1, LOCK_LIMIT + 1):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if logic.trained and trained_gain < 0:
            trained_gain = logic.gain
        if logic.calibration_failed:
            return failure(f"calibration failed at cycle {cycle}")
        if logic.lock:
            break
    else:
        return failure(f"no lock within {LOCK_LIMIT} cycles, {logic.step_name} in gear {logic.filter.gear}")

    period = parameters.ref_period_s
    begin = analog.cycle_count * period
    edges, _, lost = spur.locked_record(analog, logic, AFTER_LOCK)
    if lost:
        return failure(f"lock lost {analog.cycle_count - cycle} cycles after lock", cycle)
    tie, _ = spur.worst_window(edges, begin, begin + AFTER_LOCK * period, period)
    return StartResult(n_integer=n_integer, fraction=fraction, start=start, lock_cycle=cycle, cause="", tie_s=tie,
                       cycles=analog.cycle_count, trained_gain=trained_gain)


def sweep(parameters, ratios=RATIOS, starts=range(len(STARTS))):
    return [run_start(parameters, n_integer, fraction, start) for n_integer, fraction in ratios for start in starts]


# =============================================================================
# Figures of a sweep
# =============================================================================

def checked(results):
    results = list(results)
    if not results:
        raise ValueError("the sweep holds no start")
    for result in results:
        if result.failed:
            if not isinstance(result.cause, str) or result.lock_cycle < -1:
                raise ValueError(f"{result.label()}: garbled failure")
        elif not (isinstance(result.lock_cycle, int) and result.lock_cycle > 0 and math.isfinite(result.tie_s)
                  and result.tie_s >= 0):
            raise ValueError(f"{result.label()}: a start that locked needs a lock cycle and a TIE")
    return results


def lock_failures(results):
    return sum(result.failed for result in checked(results))


def slowest_lock(results):
    """The locked start with the most cycles to lock, or None when none locked."""
    locked = [result for result in checked(results) if not result.failed]
    return max(locked, key=lambda result: result.lock_cycle) if locked else None


def worst_tie(results):
    """The locked start with the largest TIE after lock, or None when none locked."""
    locked = [result for result in checked(results) if not result.failed]
    return max(locked, key=lambda result: result.tie_s) if locked else None


def locked_at(results, n_integer, fraction):
    """Starts that locked at one ratio, and the starts run there."""
    here = [result for result in checked(results) if (result.n_integer, result.fraction) == (n_integer, fraction)]
    if not here:
        raise ValueError(f"no start at N.F = {n_integer + fraction / 65536:.5f}")
    return sum(not result.failed for result in here), len(here)


def print_slowest(prefix, results, period):
    """Print the slowest locked start under prefix; nothing when no start locked."""
    slowest = slowest_lock(results)
    if slowest is not None:
        print(f"{prefix}_worst_lock_us = {slowest.lock_cycle * period * 1e6:.3f}")
        print(f"{prefix}_worst_lock_ratio = {slowest.ratio:.5f}")
        print(f"{prefix}_worst_lock_start = {slowest.start}")


def report(results, period):
    """Print the sweep's figures; every failed start is listed with its cause."""
    results = checked(results)
    for result in results:
        name = f"robust_{result.n_integer}_{result.fraction:04x}_s{result.start}"
        print(f"{name}_lock_cycles = {result.lock_cycle}")
        if result.failed:
            print(f"robust start failure: {result.label()}: {result.cause}")
        else:
            print(f"{name}_tie_ps = {result.tie_s * 1e12:.2f}")
    print(f"robust_starts = {len(results)}")
    print(f"robust_lock_limit_cycles = {LOCK_LIMIT}")
    for n_integer, fraction in ((9, 0), (18, 0)):
        locked, count = locked_at(results, n_integer, fraction)
        print(f"robust_lock_{n_integer}_0_starts = {locked}")
        print(f"robust_lock_{n_integer}_0 = {int(locked == count)}")
    print_slowest("robust", results, period)
    worst = worst_tie(results)
    if worst is not None:
        print(f"robust_worst_tie_ps = {worst.tie_s * 1e12:.2f}")
        print(f"robust_worst_tie_ratio = {worst.ratio:.5f}")
        print(f"robust_worst_tie_start = {worst.start}")
    print(f"lock_failures = {lock_failures(results)}")


def worst_gain_error(results, parameters):
    """The start whose training ended farthest from the right gain, with that error as a fraction.

    None when no start ended its training.
    """
    ended = [result for result in checked(results) if result.trained_gain >= 0]
    if not ended:
        return None

    def error(result):
        return result.trained_gain / parameters.right_gain(result.ratio) - 1

    worst = max(ended, key=lambda result: abs(error(result)))
    return worst, error(worst)


def slow_starts(results, period, limit=COLD_LOCK_S):
    """Starts without lock and starts that locked later than limit, as two lists."""
    if not period > 0 or not limit > 0:
        raise ValueError("a reference period and a time limit above zero are needed")
    results = checked(results)
    return ([result for result in results if result.failed],
            [result for result in results if not result.failed and result.lock_cycle * period > limit])


def near_half_report(results, parameters):
    """Print the near-half figures; every slow start is listed with its cause or its lock time."""
    results = checked(results)
    period = parameters.ref_period_s
    unlocked, late = slow_starts(results, period)
    for result in results:
        print(f"half_{result.n_integer}_{result.fraction:04x}_s{result.start}_lock_cycles = {result.lock_cycle}")
    for result in unlocked:
        print(f"near-half start failure: {result.label()}: {result.cause}")
    for result in late:
        print(f"near-half start late: {result.label()}: lock after {result.lock_cycle * period * 1e6:.2f} us")
    print(f"near_half_starts = {len(results)}")
    print_slowest("near_half", results, period)
    print(f"near_half_unlocked_starts = {len(unlocked)}")
    print(f"near_half_late_starts = {len(late)}")
    print(f"near_half_slow_starts = {len(unlocked) + len(late)}")


def near_integer_report(results, parameters):
    """Print the near-integer figures; every failed start is listed with its cause."""
    results = checked(results)
    for result in results:
        name = f"near_{result.n_integer}_{result.fraction:04x}_s{result.start}"
        print(f"{name}_lock_cycles = {result.lock_cycle}")
        print(f"{name}_trained_gain = {result.trained_gain}")
        if result.failed:
            print(f"near-integer start failure: {result.label()}: {result.cause}")
    print(f"near_integer_starts = {len(results)}")
    print_slowest("near_integer", results, parameters.ref_period_s)
    worst = worst_gain_error(results, parameters)
    if worst is not None:
        result, error = worst
        print(f"near_integer_worst_gain_error_pct = {error * 100:.1f}")
        print(f"near_integer_worst_gain_error_ratio = {result.ratio:.5f}")
        print(f"near_integer_worst_gain_error_start = {result.start}")
    print(f"near_integer_unlocked_starts = {lock_failures(results)}")


# =============================================================================
# Run
# =============================================================================

def main(arguments):
    try:
        if len(arguments) != 1:
            raise ValueError(__doc__.strip())
        parameters = Parameters.load(arguments[0])
        report(sweep(parameters), parameters.ref_period_s)
        near_integer_report(sweep(parameters, NEAR_INTEGER), parameters)
        near_half_report(sweep(parameters, NEAR_HALF), parameters)
    except (BenchError, ParameterError, ValueError) as failure:
        print(f"robustness sweep stopped: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
