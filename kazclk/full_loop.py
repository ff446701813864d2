# =============================================================================
# full_loop.py  whole transistor loop from a phase step
# =============================================================================
"""The whole transistor deck with the logic in d_cosim, from a phase step.

Two open runs side by side at the preset fine word and two DAC units above it,
up to the cycle at which the loop closes, give the ring frequency and its gain,
so the preset can be corrected. The close run then starts from the corrected
preset, closes the loop at that cycle in gear 1 and runs through the gears.
It takes about an hour of one core a corner, so it runs outside CI
(`make loop-full`).
"""
import math
import os
from pathlib import Path

import numpy as np

from kazclk import measure, plots
from kazclk.cosim import (FIRST_EDGE, F_REF, F_TARGET, LOCK_WINDOW, PRESETS, T_REF, TIE_CYCLES, BenchError,
                          collect, compile_logic, frequency, launch, read_log, write_deck)

OPEN_STEP = 128                         # fine LSB between the two open runs
OPEN_WINDOW = 4                         # cycles of frequency measurement before close
CLOSE_CYCLE = 10                        # VREG settles from its unloaded start first
LOCK_CYCLES = 90


def open_runs(folder, preset, vdd):
    """Two open runs side by side, one fine-word step apart, to the cycle where the loop closes."""
    words = (preset["fine"], preset["fine"] + OPEN_STEP)
    runs = []
    for name, word in zip(("open_low", "open_high"), words):
        held = compile_logic(folder / name, name, preset, word, preset["offset"])
        write_deck(folder / name, name, held, FIRST_EDGE + CLOSE_CYCLE * T_REF, vdd)
        runs.append((name, launch(folder / name, name)))
    results = [collect(folder / name, name, process) for name, process in runs]
    start, stop = FIRST_EDGE + (CLOSE_CYCLE - OPEN_WINDOW) * T_REF, FIRST_EDGE + CLOSE_CYCLE * T_REF
    low, high = (frequency(time, values["xip.ck"], start, stop, vdd) for time, values, _, _ in results)
    gain = (high - low) / OPEN_STEP
    if gain <= 0:
        raise BenchError(f"the ring did not speed up with the fine word: {low:.6g} Hz then {high:.6g} Hz")
    corrected = int(round(words[0] + (F_TARGET - low) / gain))
    points = sum(result[2] for result in results)
    seconds = sum(result[3] for result in results)
    return low, gain, corrected, points, seconds


def run():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    preset = PRESETS[corner]

    # open loop: frequency and gain at the closing cycle
    low, gain, corrected, points_total, seconds_total = open_runs(folder, preset, vdd)
    print(f"open_f_mhz = {low / 1e6:.4f}")
    print(f"open_gain_khz_per_lsb = {gain / 1e3:.4f}")
    print(f"preset_word = {corrected}")
    if not 64 <= corrected <= 4031:
        raise BenchError(f"corrected fine word {corrected} lies outside the DAC range at band {preset['band']}")

    # close: lock from the restart
    held = compile_logic(folder, "close", preset, corrected, preset["offset"], close_cycle=CLOSE_CYCLE)
    stop = FIRST_EDGE + (CLOSE_CYCLE + LOCK_CYCLES) * T_REF
    write_deck(folder, "close", held, stop, vdd)
    time, values, points, seconds = collect(folder, "close", launch(folder, "close"))
    points_total, seconds_total = points_total + points, seconds_total + seconds

    ref_edges = measure.crossings(time, values["xip.dtc_out"], vdd / 2, "rise", hysteresis=0.05 * vdd)
    div_edges = measure.crossings(time, values["xip.div_out"], vdd / 2, "rise", hysteresis=0.05 * vdd)
    ref_edges = ref_edges[ref_edges > FIRST_EDGE + (CLOSE_CYCLE + 1) * T_REF]
    errors = measure.detector_errors(ref_edges, div_edges, T_REF)
    finite = [error for error in errors if math.isfinite(error)]
    locked = measure.locked_cycles(errors, LOCK_WINDOW)
    print(f"step_ps = {finite[0] * 1e12:.2f}" if finite else "step_ps = nan")
    print(f"closed_cycles = {len(errors)}")
    print(f"locked_cycles = {locked}")

    if locked >= TIE_CYCLES:
        start, stop_window = ref_edges[-TIE_CYCLES - 1], ref_edges[-1]
        out_edges = measure.crossings(time, values["clk_out"], vdd / 2, "rise", hysteresis=0.05 * vdd)
        window = out_edges[(out_edges >= start) & (out_edges < stop_window)]
        print(f"tie_pp_ps = {measure.tie_pp(window) * 1e12:.3f}")
        print(f"ref_spur_dbc = {measure.ref_spur_dbc(window, F_REF):.2f}")
        print(f"dither_toggles = {measure.toggles(time, values['xip.dith'], vdd / 2, start, stop_window, 0.05 * vdd)}")

    log = read_log(folder)
    plots.lock_transient(folder / "lock_transient.png", ref_edges[:len(errors)], np.asarray(errors),
                         log[:, 1] * 1e-9, log[:, 2], log[:, 1] * 1e-9, log[:, 3],
                         title=f"kazclk lock at N.F = 17.25, {corner} corner, schematic")
    print(f"time_points = {points_total}")
    print(f"cpu_seconds = {seconds_total:.1f}")
    print(f"simulated_us = {(3 * CLOSE_CYCLE + LOCK_CYCLES) * T_REF * 1e6 + 3 * FIRST_EDGE * 1e6:.3f}")
