# =============================================================================
# replay.py  phase model replayed against the locked run
# =============================================================================
import json
import math
from pathlib import Path

import numpy as np

from kazclk import measure
from kazclk.agreement import SettlingAnalog
from kazclk.cosim import BenchError

ALIGN_TRIES    = 6
ALIGN_LIMIT    = 0.2e-12                # first closed error of the model against the run's
PIN_FIELDS     = ("dac_code", "dither", "dtc_coarse", "dtc_fine", "modulus")
RECORD_KEYS    = ("corner", "band", "pins", "closed_from", "run_error_s", "run_early", "align_cycle",
                  "window_cycle", "window_edges_s", "reference_s", "output_lag_s")


# -----------------------------------------------------------------------------
# Record of the closed run
# -----------------------------------------------------------------------------

def check_record(record, source="record"):
    """Fail on a record of the closed run that is short, garbled or inconsistent.

    pins holds one row a model cycle, the logic's pins in force from that
    cycle's reference edge: DAC code, dither unit, DTC coarse and fine code,
    and the divider modulus. closed_from is the model cycle of the closed
    run's reference edge 0, and the run's error from the trip point and
    decision follow for each closed cycle. window_edges_s are the output
    edges of the TIE window in the closed run's time, reference_s that run's
    reference edge 0, and output_lag_s the output edge's lag behind its ring
    edge.
    """
    if not isinstance(record, dict):
        raise BenchError(f"{source}: not a record")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    pins = record["pins"]
    if not isinstance(pins, list) or not pins:
        raise BenchError(f"{source}: no pin rows")
    for number, row in enumerate(pins):
        if not isinstance(row, list) or len(row) != len(PIN_FIELDS):
            raise BenchError(f"{source}: pin row {number} does not hold {len(PIN_FIELDS)} values")
        if any(isinstance(value, bool) or not isinstance(value, int) for value in row):
            raise BenchError(f"{source}: pin row {number} holds a value that is not a whole number")
        code, dither, coarse, fine, modulus = row
        if not (0 <= code < 64 and dither in (0, 1) and 0 <= coarse < 8 and 0 <= fine < 64 and 1 <= modulus < 32):
            raise BenchError(f"{source}: pin row {number} = {row} is out of range")

    closed_from = record["closed_from"]
    errors, early = record["run_error_s"], record["run_early"]
    if not isinstance(closed_from, int) or not 0 <= closed_from < len(pins):
        raise BenchError(f"{source}: closed_from {closed_from!r} lies outside the pin rows")
    if not isinstance(errors, list) or not isinstance(early, list) or len(errors) != len(early):
        raise BenchError(f"{source}: run errors and decisions differ in length")
    if closed_from + len(errors) > len(pins):
        raise BenchError(f"{source}: {len(errors)} closed cycles but pins for {len(pins) - closed_from}")
    if any(value not in (0, 1) or isinstance(value, bool) for value in early):
        raise BenchError(f"{source}: a decision is neither 0 nor 1")
    for value in errors:
        if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise BenchError(f"{source}: run error {value!r} is not a time")

    for key in ("align_cycle", "window_cycle"):
        if not isinstance(record[key], int) or not 0 <= record[key] < len(errors):
            raise BenchError(f"{source}: {key} {record[key]!r} lies outside the closed cycles")
    if errors[record["align_cycle"]] is None:
        raise BenchError(f"{source}: the run has no error at the cycle the model is aligned on")
    edges = record["window_edges_s"]
    if not isinstance(edges, list) or len(edges) < 3:
        raise BenchError(f"{source}: the window holds fewer than three output edges")
    try:
        measure.tie(edges)
    except (TypeError, ValueError) as failure:
        raise BenchError(f"{source}: window edges: {failure}") from None
    for key in ("reference_s", "output_lag_s"):
        if isinstance(record[key], bool) or not isinstance(record[key], (int, float)) \
                or not math.isfinite(record[key]):
            raise BenchError(f"{source}: {key} is not a time")
    if not isinstance(record["band"], int) or not 0 <= record["band"] < 16:
        raise BenchError(f"{source}: band {record['band']!r} outside 0 to 15")
    return record


def write_record(path, record):
    check_record(record, str(path))
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no replay record")
    try:
        record = json.loads(path.read_text())
    except ValueError as failure:
        raise BenchError(f"{path}: {failure}") from None
    return check_record(record, str(path))


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def replay(parameters, record, extra=0, phase=0.0, offset_ppm=0.0):
    """The model driven by the record's pins from its first cycle.

    The model's filter starts settled at the first row's DAC level. extra
    ring edges lengthen the divider's first period, phase is the ring's
    start phase in cycles, and offset_ppm a constant ring frequency offset.
    Returns the model's error from the trip point and its own decision at
    each closed cycle, and every ring edge in model time.
    """
    analog = SettlingAnalog(parameters, extra, phase)
    analog.ring_offset(offset_ppm)
    errors, early, edges = [], [], []
    closed_from = record["closed_from"]
    for cycle, row in enumerate(record["pins"]):
        pins = dict(zip(PIN_FIELDS, row))
        result = analog.cycle(band=record["band"], divider_reset=False, en_bias=True, en_ldo=True, en_dac=True,
                              en_ring=True, en_dtc=True, **pins)
        edges += result.ring_edges
        if cycle >= closed_from:
            errors.append(result.error_s)
            early.append(result.early)
    count = len(record["run_error_s"])
    return np.array(errors[:count], dtype=float), np.array(early[:count], dtype=int), np.array(edges)


def edge_frequency(edges, start, stop):
    """Mean frequency of the rising edges between two moments, whole periods from the first to the last."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 10:
        raise BenchError(f"only {inside.size} ring edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def closed_frequency(record, edges, parameters):
    """Mean ring frequency of the model from the closed run's reference edge 0 to its last."""
    period = parameters.ref_period_s
    start = record["closed_from"] * period
    return edge_frequency(edges, start, start + (len(record["run_error_s"]) - 1) * period)


def align(parameters, record, run_frequency):
    """Frequency offset, first-period extra edges and start phase that put the model on the run.

    The offset makes the model's mean ring frequency over the closed cycles
    the run's, which a TIE's line fit removes anyway, and the edges and
    phase put the model's error at the alignment cycle on the run's.
    """
    if not run_frequency > 0:
        raise BenchError(f"run frequency {run_frequency!r} is not positive")
    _, _, edges = replay(parameters, record)
    offset = (run_frequency / closed_frequency(record, edges, parameters) - 1) * 1e6
    target = record["run_error_s"][record["align_cycle"]]
    extra, phase = 0, 0.0
    error = math.nan
    for _ in range(ALIGN_TRIES):
        errors, _, edges = replay(parameters, record, extra, phase, offset)
        error = float(errors[record["align_cycle"]])
        if not math.isfinite(error):
            raise BenchError("the model found no divider edge at the cycle it is aligned on")
        if abs(error - target) <= ALIGN_LIMIT:
            return extra, phase, offset
        period = 1 / run_frequency
        shift = target - error
        whole = round(shift / period)
        extra += whole
        phase -= (shift - whole * period) / period
    raise BenchError(f"the model's aligned error stays {(error - target) * 1e12:.2f} ps from the run's")


def model_window(record, edges, parameters):
    """The model's ring edges that match the run's window edges, as many as those."""
    run = np.asarray(record["window_edges_s"], dtype=float)
    shift = record["closed_from"] * parameters.ref_period_s - record["reference_s"] - record["output_lag_s"]
    period = float(np.median(np.diff(run)))
    first = int(np.searchsorted(edges, run[0] + shift - period / 2))
    window = edges[first:first + run.size]
    if window.size != run.size:
        raise BenchError(f"the model ran {window.size} ring edges in a window of {run.size}")
    return window


# -----------------------------------------------------------------------------
# TIE difference
# -----------------------------------------------------------------------------

def tie_difference(first, second):
    """Peak-to-peak TIE of two edge records of one window, and how far apart they are.

    Each record is fitted with its own line. Returns both peak-to-peak
    figures, their difference as a magnitude, and the largest difference
    of the two TIEs edge by edge. The records must hold the same number of
    edges, at least three each.
    """
    if min(np.size(first), np.size(second)) < 3:
        raise BenchError("TIE difference of fewer than three edges")
    try:
        first_tie = measure.tie(first)
        second_tie = measure.tie(second)
    except (TypeError, ValueError) as failure:
        raise BenchError(f"TIE difference: {failure}") from None
    if first_tie.size != second_tie.size:
        raise BenchError(f"TIE difference of {first_tie.size} edges against {second_tie.size}")
    first_pp = float(np.ptp(first_tie))
    second_pp = float(np.ptp(second_tie))
    return dict(first_pp=first_pp, second_pp=second_pp, difference=abs(first_pp - second_pp),
                gap=float(np.max(np.abs(first_tie - second_tie))))


def compare(parameters, record, run_frequency, path=None):
    """The replay over the run's own window; prints and returns its figures.

    path, where given, receives the model's window edges and their TIE.
    """
    extra, phase, offset = align(parameters, record, run_frequency)
    errors, early, edges = replay(parameters, record, extra, phase, offset)
    window = model_window(record, edges, parameters)
    result = tie_difference(record["window_edges_s"], window)
    if path is not None:
        np.savetxt(path, np.column_stack([window, measure.tie(window)]), header="model ring edge (s), TIE (s)")

    run_errors = np.array([math.nan if value is None else value for value in record["run_error_s"]])
    judged = np.isfinite(run_errors)
    if not np.all(np.isfinite(errors[judged])):
        raise BenchError("the model lost its divider edge in a closed cycle")
    gap = np.abs(errors[judged] - run_errors[judged])
    figures = dict(replay_tie_ps=result["second_pp"] * 1e12,
                   replay_difference_ps=result["difference"] * 1e12,
                   replay_tie_gap_ps=result["gap"] * 1e12,
                   replay_error_gap_ps=float(gap.max()) * 1e12,
                   replay_decision_differences=int(np.count_nonzero(early != np.array(record["run_early"]))),
                   replay_offset_ppm=offset,
                   replay_edges=int(window.size))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return figures
