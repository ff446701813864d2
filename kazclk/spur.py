# =============================================================================
# spur.py  fractional spurs and low-bit jitter of the model
# =============================================================================
"""python3 -m kazclk.spur PARAMETERS.json [WORD ...]

Runs the phase-domain model closed by the cycle twin of the logic at the
corner of a parameter file. It prints the worst spur at the ring output,
away from the carrier and the reference harmonics, over a sweep of fraction
words, and the peak-to-peak TIE at each value of the six low bits of the
fine word. The DTC delay is the parameter
file's table when it holds one, else the linear law of its fit.
"""
import math
import resource
import sys
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import flattop

from kazclk import measure, twin
from kazclk.cosim import BenchError
from kazclk.model import Analog, ParameterError, Parameters

# -----------------------------------------------------------------------------
# Loop runs
# -----------------------------------------------------------------------------
N_INTEGER     = 17                      # 850 to 900 MHz over the fraction
BASE_FRACTION = 0x4000                  # N.F = 17.25 for the low-bit sweep
SEED          = 1
LOCK_CYCLES   = 10000                   # longest cold start
SETTLE_CYCLES = 128                     # after lock, before a spur record
RECORD_CYCLES = 1024                    # spur record, 48.8 kHz bins
WORD_CYCLES   = 256                     # lock word average before the low-bit sweep
STEP_CYCLES   = 100                     # settling after each low-bit step
WALK_CYCLES   = 24                      # settling of a step not measured
TIE_CYCLES    = 20
TIE_WINDOWS   = 8                       # worst of this many windows of TIE_CYCLES

# Fraction words of the default sweep. The pairs just off 0, 1/2 and 1 put
# the fundamental or its second harmonic close in, where the DTC walks its
# range slowly. The simple ratios repeat a short residue pattern, and the
# odd words spread the residue over every code.
WORDS = (0x0400, 0x0C00, 0x2000, 0x3333, 0x4000, 0x4001, 0x5555, 0x6D3B, 0x7C00, 0x7FC0,
         0x8000, 0x8400, 0xAAAB, 0xD9A1, 0xF400, 0xFC00)

# -----------------------------------------------------------------------------
# Spur measurement
# -----------------------------------------------------------------------------
GUARD_BINS  = 8                         # flat-top main lobe is 5 bins each side
MIN_SAMPLES = 16 * GUARD_BINS


# =============================================================================
# Spur measurement
# =============================================================================

def worst_spur(phase, sample_hz, reference_hz):
    """Largest phase-modulation tone as (offset in Hz, dBc).

    phase is in radians, sampled uniformly at sample_hz, which must exceed
    twice reference_hz. A tone of peak deviation beta gives 20 log10(beta/2).
    The carrier, the reference harmonics and the top of the band are kept
    GUARD_BINS away from, and only a local maximum of the spectrum counts,
    so the skirt of a guarded line is never taken for a spur. A record with
    no tone at all gives (nan, -inf).
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < MIN_SAMPLES:
        raise ValueError(f"a spur record needs at least {MIN_SAMPLES} samples")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase record holds a value that is not finite")
    if not sample_hz > 2 * reference_hz > 0:
        raise ValueError("the phase must be sampled above twice the reference")

    # windowed spectrum, line removed first
    index = np.arange(phase.size, dtype=float)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = flattop(phase.size, sym=False)
    spectrum = np.abs(np.fft.rfft(phase * window)) / window.sum()
    offsets = np.fft.rfftfreq(phase.size, 1 / sample_hz)

    # bins away from carrier, reference harmonics and the band edge
    resolution = GUARD_BINS * sample_hz / phase.size
    allowed = (offsets >= resolution) & (offsets <= sample_hz / 2 - resolution)
    for harmonic in np.arange(reference_hz, sample_hz / 2 + resolution, reference_hz):
        allowed &= np.abs(offsets - harmonic) >= resolution
    peak = np.zeros(spectrum.size, dtype=bool)
    peak[1:-1] = (spectrum[1:-1] >= spectrum[:-2]) & (spectrum[1:-1] > spectrum[2:])
    candidates = np.flatnonzero(allowed & peak)
    if candidates.size == 0:
        return math.nan, -math.inf
    best = candidates[np.argmax(spectrum[candidates])]
    return float(offsets[best]), 20 * math.log10(spectrum[best])


def edge_phase(edges):
    """Phase deviation in radians of clock edges against their fitted line, and the edge rate."""
    deviation = measure.tie(edges)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return -2 * math.pi * deviation / period, 1 / period


def spur_of_edges(edges, reference_hz):
    """Worst spur of a clock from its rising edges, as (offset in Hz, dBc)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < MIN_SAMPLES:
        raise ValueError(f"a spur record needs at least {MIN_SAMPLES} edges")
    phase, rate = edge_phase(edges)
    return worst_spur(phase, rate, reference_hz)


def worst_tie(edges, start, period, cycles=TIE_CYCLES, windows=TIE_WINDOWS):
    """Largest peak-to-peak TIE over consecutive windows of whole reference cycles."""
    edges = np.asarray(edges, dtype=float)
    worst = 0.0
    for window in range(windows):
        begin = start + window * cycles * period
        inside = edges[(edges >= begin) & (edges < begin + cycles * period)]
        worst = max(worst, measure.tie_pp(inside))
    return worst


# =============================================================================
# Loop runs
# =============================================================================

@dataclass
class SpurResult:
    word: int
    dbc: float
    offset_hz: float
    lock_cycle: int
    lock_word: float                    # mean integrator over the record, in fine-word LSB
    cycles: int


@dataclass
class LowBitResult:
    tie_s: list                         # by low bits 0 to 63
    lock_word: list                     # mean integrator in each TIE record, in fine-word LSB
    target_word: list                   # fine word each step aimed at
    base_word: float                    # lock word at the base fraction, no offset
    cycles: int


def start_loop(parameters, fraction):
    """Cold start of the model and twin at N.F = N_INTEGER + fraction/65536, to lock."""
    analog = Analog(parameters, seed=SEED)
    logic = twin.Twin(n_integer=N_INTEGER, fraction=fraction, dtc_gain=parameters.dtc_gain,
                      dtc_step=parameters.dtc_step, dtc_offset=parameters.dtc_offset)
    logic.start = True
    for cycle in range(1, LOCK_CYCLES + 1):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if logic.calibration_failed:
            raise BenchError(f"the calibration failed at fraction word {fraction:#06x}")
        if logic.lock:
            return analog, logic, cycle
    raise BenchError(f"no lock within {LOCK_CYCLES} cycles at fraction word {fraction:#06x}")


def run_locked(analog, logic, cycles, label):
    """Ring edges and fine words of cycles run in lock; a loss of lock fails."""
    edges, words = [], []
    for _ in range(cycles):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if not logic.lock:
            raise BenchError(f"lock lost {label}")
        edges += result.ring_edges
        words.append(logic.filter.integral / 64)
    return np.array(edges), np.array(words)


def spur_sweep(parameters, words=WORDS):
    """Worst spur at the ring output for each fraction word, each from its own cold start.

    Every word gets a cold start, so the band search, the DAC search and the
    LMS training of the DTC gain all run at that word, then SETTLE_CYCLES in
    lock and a record of RECORD_CYCLES.
    """
    results = []
    for word in words:
        if not 0 <= word < 1 << 16 or int(word) != word:
            raise ValueError(f"fraction word {word!r} is not 16 bits")
        analog, logic, lock_cycle = start_loop(parameters, int(word))
        label = f"at fraction word {word:#06x}"
        run_locked(analog, logic, SETTLE_CYCLES, label)
        edges, fine = run_locked(analog, logic, RECORD_CYCLES, label)
        offset, dbc = spur_of_edges(edges, 1 / parameters.ref_period_s)
        results.append(SpurResult(word=int(word), dbc=dbc, offset_hz=offset, lock_cycle=lock_cycle,
                                  lock_word=float(np.mean(fine)), cycles=analog.cycle_count))
    return results


def move_lock(analog, logic, offset, integral):
    """Ring offset as a fraction, and the integrator moved by integral, both from this edge on."""
    analog.ring_offset(offset * 1e6)
    moved = logic.filter.integral + integral
    logic.filter.integral = min(max(moved, twin.INTEGRAL_LOW + 64), twin.INTEGRAL_HIGH - 64)


def low_bit_sweep(parameters):
    """Peak-to-peak TIE at each value of the fine word's low six bits.

    The loop locks at BASE_FRACTION, and its mean fine word W0 is measured.
    The ring is then offset, as a process shift would move it, so that the
    lock point moves one fine LSB a step through W0 - 32 to W0 + 31. The
    integrator is moved by the same LSB at each step, so the loop does not
    slew there through its small gear-3 gain, and it settles STEP_CYCLES
    before the TIE windows. Each result is filed under the low bits of its
    intended lock word.

    The TIE over 20 cycles moves from one window to the next about as much
    as it moves between low-bit values, with or without detector noise, so
    each value takes the worst of TIE_WINDOWS windows.
    """
    analog, logic, _ = start_loop(parameters, BASE_FRACTION)
    run_locked(analog, logic, SETTLE_CYCLES, "before the low-bit sweep")
    _, words = run_locked(analog, logic, WORD_CYCLES, "before the low-bit sweep")
    base = float(np.mean(words))
    period = parameters.ref_period_s
    band = logic.band

    def frequency(word):
        return parameters.ring_frequency(band, parameters.vreg_static(word / 64))

    tie_s, measured, aimed = [math.nan] * 64, [math.nan] * 64, [0] * 64
    start = round(base) - 32
    for target in range(round(base) - 1, start - 1, -1):
        move_lock(analog, logic, frequency(base) / frequency(target) - 1, -64)
        run_locked(analog, logic, WALK_CYCLES, f"walking to fine word {target}")
    for target in range(start, start + 64):
        if target != start:
            move_lock(analog, logic, frequency(base) / frequency(target) - 1, 64)
        label = f"at fine word {target}"
        run_locked(analog, logic, STEP_CYCLES, label)
        begin = analog.cycle_count * period
        edges, words = run_locked(analog, logic, TIE_WINDOWS * TIE_CYCLES, label)
        tie_s[target % 64] = worst_tie(edges, begin, period)
        measured[target % 64] = float(np.mean(words))
        aimed[target % 64] = target
    return LowBitResult(tie_s=tie_s, lock_word=measured, target_word=aimed, base_word=base,
                        cycles=analog.cycle_count)


def fractional_spurs(parameters, words=WORDS):
    return [(result.word, result.dbc) for result in spur_sweep(parameters, words)]


def low_bit_jitter(parameters):
    return np.array(low_bit_sweep(parameters).tie_s)


# =============================================================================
# Run
# =============================================================================

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime


def run(arguments):
    if not arguments:
        raise ValueError(__doc__.strip())
    parameters = Parameters.load(arguments[0])
    words = [int(text, 0) for text in arguments[1:]] or list(WORDS)
    start = cpu_seconds()
    print(f"dtc_table_used = {int(bool(parameters.dtc_table_s))}")

    spurs = spur_sweep(parameters, words)
    for result in spurs:
        print(f"spur_{result.word:04x}_dbc = {result.dbc:.2f}")
        print(f"spur_{result.word:04x}_offset_mhz = {result.offset_hz / 1e6:.4f}")
        print(f"spur_{result.word:04x}_low_bits = {result.lock_word % 64:.1f}")
    worst = max(spurs, key=lambda result: result.dbc)
    spur_cycles = sum(result.cycles for result in spurs)
    spur_cpu = cpu_seconds() - start

    low = low_bit_sweep(parameters)
    tie = np.array(low.tie_s)
    for bits, value in enumerate(tie):
        print(f"low_bits_{bits:02d}_tie_pp_ps = {value * 1e12:.2f}")
    drift = np.array(low.lock_word) - np.array(low.target_word)

    print(f"frac_spur_dbc = {worst.dbc:.2f}")
    print(f"frac_spur_word = {worst.word}")
    print(f"frac_spur_offset_mhz = {worst.offset_hz / 1e6:.4f}")
    print(f"low_bit_tie_max_ps = {tie.max() * 1e12:.2f}")
    print(f"low_bit_tie_min_ps = {tie.min() * 1e12:.2f}")
    print(f"low_bit_worst = {int(np.argmax(tie))}")
    print(f"low_bit_base_word = {low.base_word:.2f}")
    print(f"low_bit_word_error_max_lsb = {np.max(np.abs(drift)):.2f}")
    print(f"spur_cycles = {spur_cycles}")
    print(f"low_bit_cycles = {low.cycles}")
    print(f"spur_cpu_seconds = {spur_cpu:.1f}")
    print(f"low_bit_cpu_seconds = {cpu_seconds() - start - spur_cpu:.1f}")


def main(arguments):
    try:
        run(arguments)
    except (BenchError, ParameterError, ValueError) as failure:
        print(f"spur sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
