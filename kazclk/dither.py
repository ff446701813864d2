# =============================================================================
# dither.py  TIE that the DAC's code and dither sequence alone would give
# =============================================================================
"""python3 -m kazclk.dither CLOSED_RUN_FOLDER UNIT_RATIO POLE_HZ POLE_Q

An estimate, not a simulation: the logged DAC code plus dither unit of every
reference cycle, through the DAC filter's pole pair, sets the ring's
fractional frequency offset, and its integral is the ring's phase. The
estimate is compared with the clk_out TIE that the closed run measured in
the same window.

    u(t)     = code + dither of the cycle in progress, less the first cycle's
    y(s)     = w0^2 / (s^2 + s w0/Q + w0^2) . u(s)
    TIE(t)   = -UNIT_RATIO . integral of y dt       (a fast ring gives early edges)

The filter starts settled at the first cycle's value, whose own phase is a
line. Both TIEs are taken against their own fitted line, as the closed run
takes its TIE. UNIT_RATIO is the ring's fractional frequency change for one DAC
unit (ring gain times DAC unit), POLE_HZ and POLE_Q the DAC bench's pole pair.
"""
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from kazclk.cosim import BenchError
from kazclk.locked import LogicLog

GRID = 20e-12                           # integration step of the estimate


def applied_units(edges, codes, dithers):
    """Edges and the DAC units held from each edge to the next.

    The logic's log holds, in row k, the pins as they stood before rising
    edge k; the DAC takes its new code on that edge, so the value in effect
    from edge k to edge k+1 is the one logged in row k+1.
    """
    edges = np.asarray(edges, float)
    units = np.asarray(codes, float) + np.asarray(dithers, float)
    if edges.ndim != 1 or edges.size < 3 or units.shape != edges.shape:
        raise BenchError("the DAC log needs at least three rows of equal length")
    if np.any(np.diff(edges) <= 0):
        raise BenchError("the DAC log's edge times do not increase")
    return edges, units[1:]


def tie_estimate(edges, units, ratio, pole, q, at):
    """TIE at the times at, from units[k] held from edges[k] to edges[k + 1]."""
    edges, units, at = np.asarray(edges, float), np.asarray(units, float), np.asarray(at, float)
    if units.size != edges.size - 1 or units.size < 1:
        raise BenchError("one DAC value is needed between each two edges")
    if ratio <= 0 or pole <= 0 or q <= 0:
        raise BenchError("unit ratio, pole and Q must be positive")
    if at.size == 0 or at.min() < edges[0] or at.max() > edges[-1]:
        raise BenchError("TIE asked outside the logged cycles")
    grid = np.arange(edges[0], edges[-1] + GRID / 2, GRID)
    held = units[np.clip(np.searchsorted(edges, grid, side="right") - 1, 0, units.size - 1)]
    w0 = 2 * np.pi * pole
    _, filtered, _ = signal.lsim(signal.lti([w0 ** 2], [1, w0 / q, w0 ** 2]), held - units[0], grid)
    phase = -ratio * np.concatenate([[0.0], np.cumsum((filtered[1:] + filtered[:-1]) / 2) * GRID])
    return np.interp(at, grid, phase)


def detrended(times, values):
    """Values less their fitted line, as the closed run takes its TIE."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    design = np.column_stack([times - times.mean(), np.ones_like(times)])
    return values - design @ np.linalg.lstsq(design, values, rcond=None)[0]


def compare(folder, ratio, pole, q):
    folder = Path(folder)
    log = LogicLog(folder / "logic.log")
    window = folder / "tie_window.txt"
    if not window.is_file():
        window = folder / "tie_last_cycles.txt"
    try:
        tie = np.loadtxt(window, ndmin=2)
    except (OSError, ValueError) as failure:
        raise BenchError(f"no TIE in {folder}: {failure}") from None
    if tie.shape[1] != 2 or tie.shape[0] < 3:
        raise BenchError(f"garbled TIE in {window}")
    edges, units = applied_units(log.time, log.dac_d, log.dac_dith)
    inside = (tie[:, 0] >= edges[0]) & (tie[:, 0] <= edges[-1])
    if np.count_nonzero(inside) < 3:
        raise BenchError("the TIE window lies outside the logged cycles")
    times = tie[inside, 0]
    measured = detrended(times, tie[inside, 1])
    estimate = detrended(times, tie_estimate(edges, units, ratio, pole, q, times))
    return dict(estimate_pp=float(np.ptp(estimate)), measured_pp=float(np.ptp(measured)),
                correlation=float(np.corrcoef(estimate, measured)[0, 1]),
                rms_difference=float(np.std(estimate - measured)))


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    result = compare(argv[0], float(argv[1]), float(argv[2]), float(argv[3]))
    print(f"dither_tie_pp_ps = {result['estimate_pp'] * 1e12:.2f}")
    print(f"measured_tie_pp_ps = {result['measured_pp'] * 1e12:.2f}")
    print(f"correlation = {result['correlation']:.3f}")
    print(f"rms_difference_ps = {result['rms_difference'] * 1e12:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
