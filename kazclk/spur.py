# =============================================================================
# spur.py  fractional spurs and low-bit jitter of the model
# =============================================================================
"""python3 -m kazclk.spur PARAMETERS.json [WORD ...]
   python3 -m kazclk.spur --dither PARAMETERS.json

Runs the phase-domain model closed by the cycle twin of the logic at the
corner of a parameter file. It prints the worst spur at the ring output,
away from the carrier and the reference harmonics, over a sweep of fraction
words, and the worst 20-cycle TIE over long locked records at each value of
the six low bits of the fine word and at words next to the DAC's major
carry. The DTC delay and the DAC levels are the parameter file's tables
when it holds them. With --dither it prints the worst 20-cycle TIE of the
open ring under the dither alone at each value of the low bits.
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
STEP_CYCLES   = 128                     # settling after each swept word
TIE_RECORD    = 1024                    # locked record of each swept word
WALK_STEP     = 2                       # fine LSB a move between swept words
WALK_CYCLES   = 16                      # cycles after each move
TIE_CYCLES    = 20
MAJOR_CARRY   = 32 * 64                 # fine word of the DAC's 31 to 32 carry
CARRY_WORDS   = range(MAJOR_CARRY - 4, MAJOR_CARRY + 4)
DITHER_SETTLE = 64                      # open-loop cycles before each dither record
DITHER_RECORD = 512

# Fraction words of the default sweep. The pairs just off 0, 1/2 and 1 put
# the fundamental or its second harmonic close in, where the DTC walks its
# range slowly; 0x7F00 and 0x8100 lie 1/256 from the half. The simple ratios
# repeat a short residue pattern, and the odd words spread the residue over
# every code.
WORDS = (0x0400, 0x0C00, 0x2000, 0x3333, 0x4000, 0x4001, 0x5555, 0x6D3B, 0x7C00, 0x7F00,
         0x7FC0, 0x8000, 0x8100, 0x8400, 0xAAAB, 0xD9A1, 0xF400, 0xFC00)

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


def worst_window(edges, start, stop, period, cycles=TIE_CYCLES):
    """Worst peak-to-peak TIE over every window of whole reference cycles in a record.

    A window starts at every reference edge start + k period and holds the
    edges of the next cycles periods, each taken against its own fitted
    line as the transistor run takes its TIE. Gives (TIE, start of the
    worst window). The record runs from start to stop and must hold at least
    one window, with no gap of a whole period between edges.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise ValueError("a TIE record needs three or more finite edges")
    if not all(math.isfinite(value) for value in (start, stop, period)) or period <= 0:
        raise ValueError("the record's start, stop and period must be finite, the period positive")
    count = math.floor((stop - start) / period * (1 + 1e-12))
    if count < cycles:
        raise ValueError(f"the record holds {count} reference cycles, fewer than {cycles}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the edges of the record do not rise")
    inside = edges[(edges >= start) & (edges < start + count * period)]
    if inside.size < 3 or inside[0] - start >= period or start + count * period - inside[-1] >= period \
            or np.any(np.diff(inside) >= period):
        raise ValueError("the edges leave a gap of a whole reference period in the record")

    worst, where = -1.0, math.nan
    for index in range(count - cycles + 1):
        begin = start + index * period
        first, last = np.searchsorted(edges, [begin, begin + cycles * period])
        value = measure.tie_pp(edges[first:last])
        if value > worst:
            worst, where = value, begin
    return worst, where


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
    locked: bool = True                 # False: no lock within LOCK_CYCLES, and no spur


@dataclass
class WordResult:
    word: int                           # fine word the lock point was moved to
    tie_s: float                        # worst 20-cycle TIE of the record, nan when lock was lost
    window_s: float                     # start of the worst window
    lock_word: float                    # mean integrator over the record, in fine-word LSB
    lost: bool


@dataclass
class LowBitResult:
    words: list                         # WordResult of every swept word, in fine-word order
    base_word: float                    # lock word at the base fraction, no offset
    cycles: int

    def low_bits(self):
        """Results of the 64 words about the base word, by their low six bits."""
        found = {result.word % 64: result for result in self.words if result.word in self.base_words()}
        return [found[bits] for bits in range(64)]

    def base_words(self):
        first = round(self.base_word) - 32
        return range(first, first + 64)

    def worst(self):
        """The swept word with the largest TIE; any word that lost lock is the worst."""
        if not self.words:
            raise ValueError("no swept word")
        lost = [result for result in self.words if result.lost or not math.isfinite(result.tie_s)]
        if lost:
            return lost[0]
        return max(self.words, key=lambda result: result.tie_s)


def start_loop(parameters, fraction, required=True):
    """Cold start of the model and twin at N.F = N_INTEGER + fraction/65536, to lock.

    The twin holds DTC_GAIN and DTC_STEP as the chip does, from their
    resets; the DTC bench's fits of the gain and the step are never
    written. With required False a loop
    that finds no lock within LOCK_CYCLES returns None as its lock cycle.
    """
    analog = Analog(parameters, seed=SEED)
    logic = twin.Twin(n_integer=N_INTEGER, fraction=fraction, dtc_offset=parameters.dtc_offset)
    logic.start = True
    for cycle in range(1, LOCK_CYCLES + 1):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if logic.calibration_failed:
            raise BenchError(f"the calibration failed at fraction word {fraction:#06x}")
        if logic.lock:
            return analog, logic, cycle
    if not required:
        return analog, logic, None
    raise BenchError(f"no lock within {LOCK_CYCLES} cycles at fraction word {fraction:#06x}")


def run_locked(analog, logic, cycles, label):
    """Ring edges and fine words of cycles run in lock; a loss of lock fails."""
    edges, words, lost = locked_record(analog, logic, cycles)
    if lost:
        raise BenchError(f"lock lost {label}")
    return edges, words


def locked_record(analog, logic, cycles):
    """Ring edges, fine words and whether lock was lost, over cycles; the run stops at a loss."""
    edges, words = [], []
    for _ in range(cycles):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if not logic.lock:
            return np.array(edges), np.array(words), True
        edges += result.ring_edges
        words.append(logic.filter.integral / 64)
    return np.array(edges), np.array(words), False


def spur_sweep(parameters, words=WORDS):
    """Worst spur at the ring output for each fraction word, each from its own cold start.

    Every word gets a cold start, so the band search, the DAC search and the
    LMS training of the DTC gain all run at that word, then SETTLE_CYCLES in
    lock and a record of RECORD_CYCLES. A word that finds no lock within
    LOCK_CYCLES is kept with locked False and no spur.
    """
    results = []
    for word in words:
        if not 0 <= word < 1 << 16 or int(word) != word:
            raise ValueError(f"fraction word {word!r} is not 16 bits")
        analog, logic, lock_cycle = start_loop(parameters, int(word), required=False)
        if lock_cycle is None:
            results.append(SpurResult(word=int(word), dbc=math.nan, offset_hz=math.nan, lock_cycle=-1,
                                      lock_word=math.nan, cycles=analog.cycle_count, locked=False))
            continue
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


def low_bit_sweep(parameters, carry_words=CARRY_WORDS, record=TIE_RECORD):
    """Worst 20-cycle TIE at every value of the fine word's low six bits and next to the major carry.

    The loop locks at BASE_FRACTION, and its mean fine word W0 is measured.
    The ring is then offset, as a process shift would move it, so that the
    lock point walks WALK_STEP fine LSB at a time, with the integrator moved
    alike, through every word from W0 - 32 to W0 + 31 and the carry words.
    At each swept word the loop settles STEP_CYCLES and then runs a locked
    record of record cycles, whose every 20-cycle window is measured. A
    word at which lock is lost keeps its place with no TIE, and the sweep
    goes on once the logic has locked again.
    """
    analog, logic, _ = start_loop(parameters, BASE_FRACTION)
    run_locked(analog, logic, SETTLE_CYCLES, "before the low-bit sweep")
    _, words = run_locked(analog, logic, WORD_CYCLES, "before the low-bit sweep")
    base = float(np.mean(words))
    period = parameters.ref_period_s
    band = logic.band

    def frequency(word):
        return parameters.ring_frequency(band, offset_level(parameters, word / 64))

    first = round(base) - 32
    targets = sorted(set(range(first, first + 64)) | set(carry_words))
    results = []
    here, stuck = round(base), False
    for target in targets:
        lost = stuck
        if not lost:
            here, lost = walk(analog, logic, here, target, lambda word: frequency(base) / frequency(word) - 1)
        if not lost:
            lost = locked_record(analog, logic, STEP_CYCLES)[2]
        if not lost:
            begin = analog.cycle_count * period
            edges, fine, lost = locked_record(analog, logic, record)
        if lost:
            results.append(WordResult(word=target, tie_s=math.nan, window_s=math.nan, lock_word=math.nan, lost=True))

            # The logic searches again after a loss, with the ring still
            # offset for this word, and the sweep goes on from there.
            stuck = stuck or not relock(analog, logic)
            continue
        tie, window = worst_window(edges, begin, begin + record * period, period)
        results.append(WordResult(word=target, tie_s=tie, window_s=window, lock_word=float(np.mean(fine)), lost=False))
    return LowBitResult(words=results, base_word=base, cycles=analog.cycle_count)


def dither_tie(parameters, record=DITHER_RECORD):
    """Worst 20-cycle TIE of the open ring under the dither alone, at each value of the six low bits.

    The loop locks at BASE_FRACTION and is then opened. Every output but the
    DAC's stays as it stands, and a modulator of the logic's own kind
    dithers a constant fine word, at the lock word's DAC code with each
    value of the low six bits in turn, for DITHER_SETTLE and then record
    cycles. Each window's TIE is taken against its own fitted line, which
    removes the word's frequency offset, so what is left is the dither that
    the RC filter passes, which no loop gain can take out. Gives 64 values
    in seconds, by low bits.
    """
    if record < TIE_CYCLES:
        raise ValueError(f"a dither record needs at least {TIE_CYCLES} cycles")
    analog, logic, _ = start_loop(parameters, BASE_FRACTION)
    run_locked(analog, logic, SETTLE_CYCLES, "before the dither record")
    held = logic.outputs().as_arguments()
    code = logic.filter.integral // 64 // 64
    period = parameters.ref_period_s
    ties = []
    for low in range(64):
        word = 64 * code + low
        modulator = twin.Modulator()

        def cycle():
            modulator.step(word, word, False, word)
            return analog.cycle(**dict(held, dac_code=modulator.code, dither=modulator.dither))

        for _ in range(DITHER_SETTLE):
            cycle()
        begin = analog.cycle_count * period
        edges = []
        for _ in range(record):
            edges += cycle().ring_edges
        ties.append(worst_window(np.array(edges), begin, begin + record * period, period)[0])
    return np.array(ties)


def offset_level(parameters, units):
    """VREG at a mean DAC level in units, on the line between neighbouring codes' levels.

    The sweep offsets the ring by this law rather than by vreg_static, whose
    fraction of a unit is the dither unit's at the code below. There the
    law jumps at a code edge by the code step less the dither unit, 6 to 7
    fine LSB at the 31-to-32 carry at ss and ff, and one walk step across it
    moved the ring 290 to 360 ppm more than asked, which lost lock.
    """
    levels = parameters.dac_level_v
    if not levels:
        return parameters.vreg_static(units)
    if not math.isfinite(units):
        raise ValueError(f"DAC level {units} is not finite")
    code = min(max(math.floor(units), 0), len(levels) - 2)
    return levels[code] + (units - code) * (levels[code + 1] - levels[code])


def relock(analog, logic, cycles=LOCK_CYCLES):
    """Cycles run until the lock flag is raised again; False when it is not within cycles."""
    for _ in range(cycles):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if logic.lock:
            return True
    return False


def walk(analog, logic, here, target, offset):
    """Lock point moved from word here to target, WALK_STEP at a time; (word reached, lock lost)."""
    while here != target:
        step = max(min(target - here, WALK_STEP), -WALK_STEP)
        here += step
        move_lock(analog, logic, offset(here), 64 * step)
        if locked_record(analog, logic, WALK_CYCLES)[2]:
            return here, True
    return here, False


def fractional_spurs(parameters, words=WORDS):
    return [(result.word, result.dbc) for result in spur_sweep(parameters, words)]


def unlocked(spurs):
    """Words of a spur sweep that found no lock."""
    return [result.word for result in spurs if not result.locked]


def worst_spur_of(spurs):
    """The locked word with the largest spur; a sweep with a word that found no lock has none."""
    if not spurs:
        raise ValueError("no swept word")
    missing = unlocked(spurs)
    if missing:
        raise BenchError("no lock at fraction words " + ", ".join(f"{word:#06x}" for word in missing))
    return max(spurs, key=lambda result: result.dbc)


def print_spurs(spurs):
    """Figures of a spur sweep; the worst is left out when a word found no lock."""
    for result in spurs:
        if not result.locked:
            print(f"spur_{result.word:04x}_lock = 0")
            continue
        print(f"spur_{result.word:04x}_dbc = {result.dbc:.2f}")
        print(f"spur_{result.word:04x}_offset_mhz = {result.offset_hz / 1e6:.4f}")
        print(f"spur_{result.word:04x}_lock_cycle = {result.lock_cycle}")
    print(f"spur_unlocked_words = {len(unlocked(spurs))}")


def low_bit_jitter(parameters):
    return np.array([result.tie_s for result in low_bit_sweep(parameters).low_bits()])


# =============================================================================
# Run
# =============================================================================

def print_low_bits(low):
    """Figures of a low-bit sweep; the worst is left out when a word lost lock."""
    base = set(low.base_words())
    for result in low.words:
        name = f"low_bits_{result.word % 64:02d}" if result.word in base else f"carry_word_{result.word}"
        print(f"{name}_tie_ps = {result.tie_s * 1e12:.2f}" if not result.lost else f"{name}_lock_lost = 1")
    losses = sum(result.lost for result in low.words)
    worst = low.worst()
    print(f"low_bit_base_word = {low.base_word:.2f}")
    print(f"low_bit_words = {len(low.words)}")
    print(f"low_bit_lock_losses = {losses}")
    print(f"model_worst_tie_word = {worst.word}")
    print(f"model_worst_tie_low_bits = {worst.word % 64}")
    if not losses:
        print(f"model_worst_tie_ps = {worst.tie_s * 1e12:.2f}")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime


def run_dither(parameters):
    ties = dither_tie(parameters)
    for low, tie in enumerate(ties):
        print(f"dither_low_bits_{low:02d}_tie_ps = {tie * 1e12:.2f}")
    print(f"dither_tie_median_ps = {np.median(ties) * 1e12:.2f}")
    print(f"dither_tie_worst_ps = {ties.max() * 1e12:.2f}")
    print(f"dither_tie_worst_low_bits = {int(np.argmax(ties))}")


def run(arguments):
    if not arguments:
        raise ValueError(__doc__.strip())
    if arguments[0] == "--dither":
        if len(arguments) != 2:
            raise ValueError(__doc__.strip())
        run_dither(Parameters.load(arguments[1]))
        return
    parameters = Parameters.load(arguments[0])
    words = [int(text, 0) for text in arguments[1:]] or list(WORDS)
    start = cpu_seconds()
    print(f"dtc_table_used = {int(bool(parameters.dtc_table_s))}")

    spurs = spur_sweep(parameters, words)
    print_spurs(spurs)
    for result in spurs:
        if result.locked:
            print(f"spur_{result.word:04x}_low_bits = {result.lock_word % 64:.1f}")
    spur_cycles = sum(result.cycles for result in spurs)
    spur_cpu = cpu_seconds() - start

    low = low_bit_sweep(parameters)
    print_low_bits(low)
    worst = worst_spur_of(spurs)
    print(f"frac_spur_dbc = {worst.dbc:.2f}")
    print(f"frac_spur_word = {worst.word}")
    print(f"frac_spur_offset_mhz = {worst.offset_hz / 1e6:.4f}")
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
