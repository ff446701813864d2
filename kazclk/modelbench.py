# =============================================================================
# modelbench.py  block figures at the corner, then lock times
# =============================================================================
"""python3 -m kazclk.modelbench [--write PATH]

The command bench `model`. It simulates the block figures that the
phase-domain model needs at the corner of the signoff header, the DTC's
whole delay table and the DAC's code levels among them, then runs the model
with the cycle twin of the logic from power-up and from standby, sweeps the
fractional spur, the low-bit jitter and cold starts over ratios and start
states, and estimates random jitter from the noise benches. The twin holds
DTC_GAIN and DTC_STEP as the chip does, from their resets, never the DTC
fit's gain or step. It prints
cold_lock_us, relock_us, frac_spur_dbc, spur_unlocked_words,
model_worst_tie_ps, lock_failures, near_integer_unlocked_starts, near_half_slow_starts and rj_ps, and
saves the corner's
parameters and phase-noise estimate in its run folder. With --write it also saves the parameters as JSON for the
logic bench.
"""
import copy
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from kazclk import blocknoise, dtcbench, fits, measure, phasenoise, ringnoise, robust, settling, spur, twin
from kazclk.cosim import F_TARGET, FRACTION, N_INTEGER, ROOT, T_REF, BenchError
from kazclk.model import BANDS, Analog, ParameterError, Parameters, gain_margins, loop_latency

GENERATOR = "python3 -m kazclk.modelbench --write"

# -----------------------------------------------------------------------------
# Start-up deck
# -----------------------------------------------------------------------------
BIAS_ON    = 0.5e-6                     # en_bias rises
COLD_SPAN  = 36e-6                      # DAC and LDO enable to standby
STANDBY    = 2e-6
WAKE_SPAN  = 18e-6                      # LDO enable at wake to the end
SETTLED    = 1e-6                       # final stretch of each part, averaged
GRID       = 50e-9                      # step of the error tables
EDGE       = 150e-12
PROBE      = 2.5e-6                     # AC current into the DAC summing node
MAX_STEP   = 10e-9

# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
COLD_CYCLES    = 10000                  # longest cold start
HOLD_CYCLES    = 256                    # locked before standby
STANDBY_CYCLES = 100
WAKE_CYCLES    = 5000
WAKE_OFFSETS   = (10000.0, -10000.0)    # ring offset at wake, ppm
SEED           = 1

# -----------------------------------------------------------------------------
# Noise estimate
# -----------------------------------------------------------------------------
NOISE_INTEGER  = 18                     # 900 MHz, the random-jitter row
ERROR_CYCLES   = 256                    # locked cycles for the detector's own error
VREG_SOURCES   = ("ldo", "dac", "filter", "bias")
TIMING_SOURCES = None                   # every source that timing_noise returns

# -----------------------------------------------------------------------------
# DAC level deck
# -----------------------------------------------------------------------------
LEVEL_START = 32                        # code of the operating point
LEVEL_HOLD  = 400e-9                    # each code, with and without the dither unit
LEVEL_MEAN  = 40e-9                     # end of each hold, averaged
LEVEL_DRIFT = 20e-6                     # largest change between the last two averages

RUSAGE = re.compile(r"Accepted timepoints\s*=\s*([0-9]+)")


# =============================================================================
# Decks
# =============================================================================

def timeline():
    """Enable times of the start-up deck, as the sequencer sets them."""
    dac_on = BIAS_ON + twin.WAIT_BIAS * T_REF
    ring_on = dac_on + twin.WAIT_LDO * T_REF
    standby = dac_on + COLD_SPAN
    wake = standby + STANDBY
    return dict(bias=BIAS_ON, dac=dac_on, ring=ring_on, standby=standby, wake=wake,
                ring_wake=wake + twin.WAIT_WAKE * T_REF, stop=wake + WAKE_SPAN)


def enable_source(name, node, points):
    """A logic enable through 50 ohm into a kit buffer, high at {vdd*mode} before the first edge."""
    return [f"v{name} s{name} 0 pwl({points})", f"r{name} s{name} i{name} 50",
            f"xb{name} i{name} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1"]


def steps_at(edges, high="{vdd}"):
    """PWL text that toggles at each edge, at high times mode before the first."""
    current = "{vdd*mode}" if high == "{vdd}" else "{mode}"
    points = [f"0 {current}"]
    for index, edge in enumerate(edges):
        following = high if index % 2 == 0 else "0"
        points += [f"{edge:.9g} {current}", f"{edge + EDGE:.9g} {following}"]
        current = following
    return " ".join(points)


def startup_deck(level, draw, vdd):
    """Bias, DAC, filter and LDO in the core from enable, with the fitted ring current.

    The ring current follows the enables of the sequencer: on after WAIT_LDO
    at cold start and WAIT_WAKE at wake, off in standby. With mode = 1 every
    enable and the load start on, for the AC run of the filter and the LDO.
    """
    times = timeline()
    pairs = ", ".join(f"{x:.6f}, {y:.6e}" for x, y in zip([0.0] + list(level), [0.0] + list(draw)))
    lines = [".param mode=1",
             "vsupply supply 0 {vdd}", "rsupply supply vdd 0.5",
             "vrefin  ref_in 0 0", "vdivout div_out 0 0", "vlo lo 0 0"]
    for bit in range(6):
        lines += [f"vd{bit} sd{bit} 0 {vdd * (32 >> bit & 1):g}", f"rd{bit} sd{bit} ld{bit} 200"]
    lines += enable_source("bias", "en_bias", steps_at([times["bias"]]))
    lines += enable_source("dac", "en_dac", steps_at([times["dac"]]))
    lines += enable_source("ldo", "en_ldo", steps_at([times["dac"], times["standby"], times["wake"]]))
    lines += enable_source("dtc", "en_dtc", "0 0")
    ring = steps_at([times["ring"], times["standby"], times["ring_wake"]], high="1")
    lines += [f"vring ringon 0 pwl({ring})",
              "xcore ref_in ref_clk bbpd_sign div_clk lo lo lo lo lo lo lo lo lo ld5 ld4 ld3 ld2 ld1 ld0 lo "
              "en_bias en_ldo en_dac en_dtc div_out vreg dtc_out dith vref vdd 0 kazclk_core",
              f"bload vreg 0 i = v(ringon) * max(pwl(v(vreg), {pairs}), 0)",
              f"iprobe 0 xcore.xdac.fb dc 0 ac {PROBE:g}",
              ".options method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set numdgt=10",
              "op",
              *fits.filter_ac_lines(PROBE),
              "alterparam mode = 0",
              "reset",
              f"tran {MAX_STEP:g} {times['stop']:.6g} 0 {MAX_STEP:g}",
              "wrdata startup.data v(vref) v(vreg)",
              "rusage all",
              ".endc"]
    return "\n".join(lines)


def level_order(start=LEVEL_START):
    """Codes of the level deck, alternating about start so that their mean stays there.

    Each code is held without and then with the dither unit. The DAC's
    reference node settles with a 2 kHz filter, which a code held for 50 us
    would move by about 2 % of a unit a code. Codes visited on both sides of
    the start in turn keep that node at the start's operating point, as the
    loop's 50 MHz steps do.
    """
    codes = [start]
    for distance in range(1, 64):
        codes += [code for code in (start - distance, start + distance) if 0 <= code < 64]
    return [(code, dither) for code in codes for dither in (0, 1)]


def level_deck(level, draw, vdd):
    """Bias, DAC, filter and LDO with the fitted ring current, stepping every code and the dither unit.

    The blocks are connected as in the core, with the DTC's bias diode on
    the bias's DTC output as in the DAC bench, and every code input is driven
    through a kit buffer.
    """
    order = level_order()
    pairs = ", ".join(f"{x:.6f}, {y:.6e}" for x, y in zip(level, draw))

    def pwl(bit_of):
        values = [bit_of(point) for point in order]
        points = [f"0 {vdd * values[0]:g}"]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                edge = index * LEVEL_HOLD
                points += [f"{edge:.9g} {vdd * values[index - 1]:g}", f"{edge + EDGE:.9g} {vdd * values[index]:g}"]
        return " ".join(points)

    lines = ["vsupply supply 0 {vdd}", "rsupply supply vdd 0.5",
             "xbias   bias_on idtc ildo idac vdd 0 bias",
             "xdac    d5 d4 d3 d2 d1 d0 dith dac_on idac vref vdd 0 dac",
             "xldo    vref vreg ldo_on ildo vdd 0 ldo",
             "cwvref  vref 0 3f",
             "xltc    idtc idtc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "ven     sen 0 {vdd}", "ren     sen ien 50"]
    for name in ("bias_on", "dac_on", "ldo_on"):
        lines.append(f"xb{name} ien 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1")
    for bit in range(6):
        lines += [f"vd{bit} sd{bit} 0 pwl({pwl(lambda point, bit=bit: point[0] >> bit & 1)})",
                  f"rd{bit} sd{bit} ld{bit} 200",
                  f"xbd{bit} ld{bit} 0 0 vdd vdd d{bit} sky130_fd_sc_hd__buf_2"]
    lines += [f"vdt sdt 0 pwl({pwl(lambda point: point[1])})", "rdt sdt ldt 200",
              "xbdt ldt 0 0 vdd vdd dith sky130_fd_sc_hd__buf_2",
              f"bload vreg 0 i = max(pwl(v(vreg), {pairs}), 0)",
              ".options method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set numdgt=12",
              f"tran {MAX_STEP:g} {len(order) * LEVEL_HOLD:.6g} 0 {MAX_STEP:g}",
              "wrdata levels.data v(vreg)",
              "rusage all",
              ".endc"]
    return "\n".join(lines)


def dac_levels(time, vreg, order, hold=LEVEL_HOLD, mean=LEVEL_MEAN, drift=LEVEL_DRIFT):
    """VREG at codes 0 to 63 and the dither unit's step at each, from the level deck.

    Each hold ends with two averages of length mean, and a level that still
    moves by more than drift between them fails.
    """
    time, vreg = np.asarray(time, dtype=float), np.asarray(vreg, dtype=float)
    if time.size < 2 or time.shape != vreg.shape or not np.all(np.isfinite(vreg)):
        raise BenchError("DAC levels: garbled waveform")
    if sorted(order) != [(code, dither) for code in range(64) for dither in (0, 1)]:
        raise BenchError("DAC levels: the order does not hold every code once with and without dither")
    if time[-1] < len(order) * hold - mean / 2:
        raise BenchError(f"DAC levels: the run ends at {time[-1] * 1e6:.3f} us, before the last code")

    def average(start, stop):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"DAC levels: no time point between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        return float(np.trapezoid(vreg[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    found = {}
    for index, point in enumerate(order):
        end = (index + 1) * hold
        last, before = average(end - mean, end), average(end - 2 * mean, end - mean)
        if abs(last - before) > drift:
            raise BenchError(f"DAC levels: code {point[0]}, dither {point[1]} still moves "
                             f"{(last - before) * 1e6:.1f} uV at the end of its hold")
        found[point] = last
    levels = [found[(code, 0)] for code in range(64)]
    dither = [found[(code, 1)] - found[(code, 0)] for code in range(64)]
    return levels, dither


def error_table(time, values, start, stop):
    """VREG less its level over the last SETTLED before stop, from start on a grid."""
    final = float(np.mean(values[(time >= stop - SETTLED) & (time <= stop)]))
    grid = np.arange(0.0, stop - start + GRID / 2, GRID)
    return grid, np.interp(start + grid, time, values) - final, final


def settle_time(time, values, start, stop, band):
    """Time after start from which values stay within band of their final level.

    The final level is the mean over the last SETTLED before stop. Values
    still outside the band at stop give the whole window, stop - start.
    Inputs that cannot decide it raise BenchError.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise BenchError(f"settle time: {time.shape} times against {values.shape} values")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise BenchError(f"settle time: empty window {start} to {stop}")
    if not (math.isfinite(band) and band > 0):
        raise BenchError(f"settle time: band {band} is not positive")
    inside = (time >= start) & (time <= stop)
    tail = inside & (time >= stop - SETTLED)
    if np.count_nonzero(inside) < 2 or not np.any(tail):
        raise BenchError(f"settle time: no samples from {start} to {stop}")
    window, level = time[inside], values[inside]
    if not (np.all(np.isfinite(window)) and np.all(np.isfinite(level))):
        raise BenchError("settle time: values are not finite")
    if np.any(np.diff(window) <= 0):
        raise BenchError("settle time: times do not increase")
    final = float(np.mean(values[tail]))
    outside = np.nonzero(np.abs(level - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == level.size - 1:
        return float(stop - start)
    return float(window[outside[-1]] - start)


def band_deck(levels, bands, vdd, name):
    """Bare ring on one VREG, each band held two plateaus, so that slow bands get three edges."""
    body = fits.ring_deck([level for level in levels for _ in range(2)],
                          [band for band in bands for _ in range(2)], vdd, f"{name}.data", loaded=False)
    return body.replace("rusage time", "rusage all")


def band_windows(count):
    return [(fits.START + 2 * index * fits.PLATEAU + fits.RAMP + fits.SETTLE,
             fits.START + (2 * index + 2) * fits.PLATEAU) for index in range(count)]


def finish_bands(deck, count, vdd):
    deck.finish()
    time, values = measure.read_wrdata(deck.folder / f"{deck.name}.data", ["ck", "vreg", "current"],
                                       singlescale=True)
    return fits.ring_points(time, values["ck"], values["vreg"], values["current"], band_windows(count), vdd)


def divider_high(deck, vdd):
    """Shortest high time of the divider output in the loaded ring fit."""
    time, values = measure.read_wrdata(deck.folder / f"{deck.name}.data", ["ck", "vreg", "current", "div_out"],
                                       singlescale=True)
    rises = measure.crossings(time, values["div_out"], vdd / 2, "rise", hysteresis=0.05 * vdd)
    falls = measure.crossings(time, values["div_out"], vdd / 2, "fall", hysteresis=0.05 * vdd)
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(highs) < 2:
        raise BenchError("ring fit: fewer than two divider pulses")
    return float(min(highs))


def time_points(deck):
    text = (deck.folder / f"{deck.name}.log").read_text()
    found = RUSAGE.findall(text)
    return int(found[-1]) if found else 0


# =============================================================================
# Block figures
# =============================================================================

def measure_blocks(folder, vdd, corner):
    fit_folder = folder / "fits"
    decks = {}

    # DAC window, and the DTC bench's whole deck beside the decks that follow;
    # the DTC bench at this corner reads this run where it starts after it ends
    table_folder = folder / dtcbench.SHARED_TABLE[1]
    table_run = dtcbench.start(table_folder, vdd)
    dac = fits.start_dac(fit_folder, "dac_window", settling.WINDOW_CODES, currents=settling.LOADS)
    window = fits.finish_dac(dac, settling.WINDOW_CODES, len(settling.LOADS))
    decks.update(dac_window=dac)
    middle = float(np.mean(window))

    # band table, eight bands a run
    low_bands, high_bands = list(range(8)), list(range(8, BANDS))
    lower = fits.Deck(fit_folder, "bands_low", band_deck([middle] * 8, low_bands, vdd, "bands_low"))
    level_low, bare_low, draw_low = finish_bands(lower, 8, vdd)
    upper = fits.Deck(fit_folder, "bands_high", band_deck([middle] * 8, high_bands, vdd, "bands_high"))
    level_high, bare_high, draw_high = finish_bands(upper, 8, vdd)
    decks.update(bands_low=lower, bands_high=upper)

    # DTC presets from the table at the codes of the DTC fit
    table = dtcbench.finish(table_folder, table_run, vdd)
    dtcbench.mark_finished(table_folder, table)
    delays = [float(table["table"][tap, fine]) for tap, fine in fits.DTC_CODES]
    presets = fits.dtc_presets(delays, 1 / F_TARGET)
    bare = np.concatenate([bare_low, bare_high])
    band_levels = np.concatenate([level_low, level_high])
    band_draw = np.concatenate([draw_low, draw_high])
    if np.any(np.diff(bare) <= 0):
        raise BenchError("band table: the bare ring does not speed up with every band")

    # detector beside the loaded ring at the loop band
    detector = settling.start_core_trip(fit_folder, vdd, presets)
    band = int(np.argmin(np.abs(np.log(bare / F_TARGET))))
    for attempt in range(3):
        low, high = settling.window_at(window, float(band_draw[band]))
        levels = list(np.linspace(low - settling.WINDOW_MARGIN, high + settling.WINDOW_MARGIN, settling.RING_LEVELS))
        ring = fits.start_ring(fit_folder, f"ring_band{band}", levels, [band] * settling.RING_LEVELS, vdd)
        level, frequency, draw, delay = fits.finish_ring(ring, levels, vdd)
        level, frequency, draw = fits.check_curve(level, frequency, draw)
        decks[f"ring_band{band}"] = ring
        if frequency[0] <= F_TARGET <= frequency[-1]:
            break
        band = min(max(band + (1 if F_TARGET > frequency[-1] else -1), 0), BANDS - 1)
    else:
        raise BenchError(f"ring fit: no band reaches {F_TARGET / 1e6:.2f} MHz inside the DAC window")
    high_time = divider_high(ring, vdd)

    # start-up of bias, DAC and LDO, and the DAC's code levels, with the fitted ring current
    startup = fits.Deck(fit_folder, "startup", startup_deck(level, draw, vdd),
                        [ROOT / "circuits/kazclk.sp"])
    trip = settling.finish_core_trip(detector)
    decks["trip"] = detector
    levels_deck = fits.Deck(fit_folder, "dac_levels", level_deck(level, draw, vdd))
    figures = startup.finish()
    decks["startup"] = startup
    levels_deck.finish()
    decks["dac_levels"] = levels_deck
    level_time, level_values = measure.read_wrdata(levels_deck.folder / "levels.data", ["vreg"], singlescale=True)
    dac_level_v, dac_dither_v = dac_levels(level_time, level_values["vreg"], level_order())
    pole = fits.figure(figures, "pole_hz", "startup")
    q = fits.figure(figures, "pole_q", "startup")
    ldo = fits.figure(figures, "ldo_hz", "startup")

    # loaded to bare ring at the loop band, on the band table's level
    target = fits.interpolate_level(level, frequency, F_TARGET)
    load = float(np.interp(target, level, draw))
    window_low, window_high = settling.window_at(window, load)
    reference = float(np.mean(band_levels))
    scale = float(np.interp(band_levels[band], level, frequency, left=np.nan, right=np.nan)) / bare[band]
    if not math.isfinite(scale):
        curve = np.polyfit(level, frequency, 1)
        scale = float(np.polyval(curve, band_levels[band])) / bare[band]
    band_hz = bare * scale * _curve_ratio(level, frequency, reference, band_levels)

    # start-up tables
    times = timeline()
    time, values = measure.read_wrdata(startup.folder / "startup.data", ["vref", "vreg"], singlescale=True)
    unit = (window_high - window_low) / (settling.WINDOW_CODES[1] - settling.WINDOW_CODES[0])
    cold_time, cold_error, _ = error_table(time, values["vreg"], times["dac"], times["standby"])
    wake_time, wake_error, _ = error_table(time, values["vreg"], times["wake"], times["stop"])
    cold_settle = settle_time(time, values["vreg"], times["dac"], times["standby"], unit / 2)
    wake_settle = settle_time(time, values["vreg"], times["wake"], times["stop"], unit / 2)

    # The ring starts WAIT_LDO after the LDO, and its current moves VREG and,
    # through the supply, vref. Each part is therefore also settled on its own.
    vreg, vref = values["vreg"], values["vref"]
    before = (time >= times["ring"] - SETTLED) & (time < times["ring"])
    after = (time >= times["standby"] - SETTLED) & (time < times["standby"])
    extra = dict(vref_settle_us=settle_time(time, vref, times["dac"], times["ring"], unit / 2) * 1e6,
                 vreg_unloaded_settle_us=settle_time(time, vreg, times["dac"], times["ring"], unit / 2) * 1e6,
                 vreg_unloaded_offset_mv=(np.mean(vreg[before]) - np.mean(vreg[after])) * 1e3,
                 ring_start_settle_us=settle_time(time, vreg, times["ring"], times["standby"], unit / 2) * 1e6,
                 wake_unloaded_settle_us=settle_time(time, vreg, times["wake"], times["ring_wake"], unit / 2) * 1e6,
                 wake_ring_settle_us=settle_time(time, vreg, times["ring_wake"], times["stop"], unit / 2) * 1e6)

    parameters = Parameters(
        corner=corner, ref_period_s=T_REF,
        dtc_tap_s=[float(value) for value in delays[:8]], dtc_fine_lsb_s=float(presets["fine_lsb"]),
        dtc_step=int(presets["step"]), dtc_gain=int(presets["gain"]), dtc_offset=int(presets["offset"]),
        trip_s=trip * 1e-12,
        detector_noise_s=(settling.TRIP_RANGE[1] - settling.TRIP_RANGE[0]) / 2 ** settling.TRIP_PROBES / 2,
        vreg_code4_v=float(window_low), vreg_code59_v=float(window_high),
        dac_pole_hz=pole, dac_pole_q=q, ldo_bandwidth_hz=ldo,
        startup_time_s=[float(value) for value in cold_time], startup_error_v=[float(value) for value in cold_error],
        startup_settle_s=cold_settle,
        wake_time_s=[float(value) for value in wake_time], wake_error_v=[float(value) for value in wake_error],
        wake_settle_s=wake_settle,
        band_hz=[float(value) for value in band_hz], vreg_band_v=reference, ring_band=band,
        ring_vreg_v=[float(value) for value in level], ring_hz=[float(value) for value in frequency],
        divider_delay_s=float(delay), divider_high_s=high_time,
        dac_level_v=dac_level_v, dac_dither_v=dac_dither_v)

    parameters.dtc_table_s = table["table"].tolist()
    parameters.check()
    extra.update(band_scale=scale, ring_target_vreg_v=target, ring_current_ma=load * 1e3,
                 dtc_table_inl_ps=dtcbench.inl_after_mapping(table["table"]) * 1e12,
                 dtc_table_points=table["points"])
    return parameters, decks, extra, table


def _curve_ratio(level, frequency, reference, band_levels):
    """Each band's frequency moved from its measured VREG to the table's common level."""
    slope = np.polyfit(level, frequency, 1)
    return np.polyval(slope, reference) / np.polyval(slope, band_levels)


# =============================================================================
# Model runs
# =============================================================================

def new_loop(parameters, n_integer=N_INTEGER, fraction=FRACTION):
    analog = Analog(parameters, seed=SEED)
    logic = twin.Twin(n_integer=n_integer, fraction=fraction, dtc_offset=parameters.dtc_offset)
    return analog, logic


def advance(analog, logic, cycles, until=None):
    """Run the loop cycle by cycle; the cycle at which until() held, or None."""
    for index in range(cycles):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        if until is not None and until():
            return index + 1
    return None


def cold_start(parameters, n_integer=N_INTEGER, fraction=FRACTION):
    analog, logic = new_loop(parameters, n_integer, fraction)
    logic.start = True
    cycles = advance(analog, logic, COLD_CYCLES, lambda: logic.lock or logic.calibration_failed)
    return analog, logic, cycles


def relock(analog, logic, ppm):
    """Cycles from standby cleared to lock, with the ring offset by ppm at wake, on copies of a locked loop."""
    analog, logic = copy.deepcopy(analog), copy.deepcopy(logic)
    if not logic.lock:
        return None, analog
    advance(analog, logic, HOLD_CYCLES)
    if not logic.lock:
        return None, analog
    logic.standby = True
    advance(analog, logic, STANDBY_CYCLES)
    analog.ring_offset(ppm)
    logic.standby = False
    cycles = advance(analog, logic, WAKE_CYCLES, lambda: logic.lock)
    return cycles, analog


def tracking(logic):
    return logic.filter.gear == max(twin.GAINS) and logic.trained


def locked_error(analog, logic, cycles=ERROR_CYCLES):
    """Rms detector time error over cycles in the last gear with the gain trained, on copies of the loop."""
    analog, logic = copy.deepcopy(analog), copy.deepcopy(logic)
    errors = []
    for _ in range(cycles):
        result = analog.cycle(**logic.outputs().as_arguments())
        logic.step(result.early, len(result.divider_edges))
        errors.append(result.error_s)
    errors = np.array(errors)
    if not tracking(logic) or not np.all(np.isfinite(errors)):
        raise BenchError("the run for the detector's error left the last gear or lost an edge")
    return float(np.sqrt(np.mean(errors ** 2)))


def carrier_point(parameters, carrier):
    """Band and settled VREG of the ring at carrier, the band whose VREG lies nearest mid-window."""
    low, high = parameters.vreg_code4_v, parameters.vreg_code59_v
    middle = (low + high) / 2
    found = []
    for band in range(BANDS):
        if parameters.ring_frequency(band, low) <= carrier <= parameters.ring_frequency(band, high):
            vreg = brentq(lambda level: parameters.ring_frequency(band, level) - carrier, low, high)
            found.append((abs(vreg - middle), band, vreg))
    if not found:
        raise BenchError(f"no band reaches {carrier / 1e6:.1f} MHz inside DAC codes 4 to 59")
    _, band, vreg = min(found)
    return band, vreg


def worst(values):
    """Largest of the figures, any missing one making the worst missing."""
    values = list(values)
    if not values or any(value is None for value in values):
        return None
    return max(values)


# =============================================================================
# Run
# =============================================================================

def revision():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("no git revision for the parameter file")
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    if changed.returncode != 0:
        raise BenchError("no git status for the parameter file")
    dirty = " with uncommitted changes" if changed.stdout.strip() else ""
    return done.stdout.strip() + dirty


def print_parameters(parameters):
    for name, value in parameters.__dict__.items():
        if name == "corner":
            continue
        if name in ("startup_time_s", "wake_time_s"):
            print(f"{name.replace('_time_s', '_table_points')} = {len(value)}")
            continue
        if name == "dtc_table_s":
            print(f"dtc_table_codes = {sum(len(row) for row in value)}")
            continue
        if name == "dac_level_v":
            print_levels(value, parameters.dac_dither_v)
            continue
        if name == "dac_dither_v":
            continue
        if name in ("startup_error_v", "wake_error_v"):
            print(f"{name.replace('_error_v', '_error_at_start_v')} = {value[0]:.6g}")
            continue
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{name}_{index} = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")


def print_levels(levels, dither):
    """DNL, the major carry and the dither unit, in units of the mean step over codes 4 to 59."""
    levels, dither = np.asarray(levels), np.asarray(dither)
    unit = (levels[59] - levels[4]) / 55
    dnl = np.diff(levels) / unit - 1
    print(f"dac_level_unit_mv = {unit * 1e3:.5f}")
    print(f"dac_level_code32_v = {levels[32]:.6f}")
    print(f"dac_dnl_max_lsb = {dnl.max():.4f}")
    print(f"dac_dnl_max_code = {int(np.argmax(dnl)) + 1}")
    print(f"dac_dnl_min_lsb = {dnl.min():.4f}")
    print(f"dac_dnl_min_code = {int(np.argmin(dnl)) + 1}")
    print(f"dac_carry_31_32_lsb = {(levels[32] - levels[31]) / unit:.4f}")
    print(f"dac_dither_unit_lsb = {np.mean(dither) / unit:.4f}")
    print(f"dac_dither_spread_lsb = {np.ptp(dither) / unit:.5f}")


def print_latency(parameters):
    """Loop latency D at the corner's poles, and Kp/4 against Ki D for every gear of the logic."""
    latency = loop_latency(parameters.dac_pole_hz, parameters.dac_pole_q, parameters.ldo_bandwidth_hz,
                           parameters.ref_period_s)
    margins = gain_margins(twin.GAINS, latency)
    print(f"loop_latency_cycles = {latency:.4f}")
    for gear, (quarter, product, margin) in margins.items():
        print(f"gear{gear}_kp_quarter_lsb = {quarter:.4f}")
        print(f"gear{gear}_ki_d_lsb = {product:.4f}")
        print(f"gear{gear}_ki_d_margin_lsb = {margin:.4f}")
    print(f"ki_d_margin_min_lsb = {min(margin for _, _, margin in margins.values()):.4f}")


def run(arguments):
    write = None
    if arguments:
        if arguments[0] != "--write" or len(arguments) != 2:
            raise BenchError("usage: python3 -m kazclk.modelbench [--write PATH]")
        write = Path(arguments[1])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters, decks, extra, table = measure_blocks(folder, vdd, corner)
    spice_cpu = sum(deck.seconds for deck in decks.values()) + table["seconds"]
    points = sum(time_points(deck) for deck in decks.values()) + table["points"]

    print_parameters(parameters)
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    print_latency(parameters)
    header = dict(generator=GENERATOR, corner=corner, revision=revision())
    parameters.save(folder / "model_parameters.json", header=dict(header, generator="python3 -m kazclk.modelbench"))
    if write is not None:
        parameters.save(write, header=header)

    # model: cold start, then wake with the ring off either way
    start = resource.getrusage(resource.RUSAGE_SELF)
    analog, logic, cold = cold_start(parameters)
    printed = set()
    for cycle, name in logic.events:
        label = name.replace(" ", "_")
        if label not in printed:
            printed.add(label)
            print(f"cold_{label}_cycle = {cycle}")
    print(f"cold_band = {logic.band}")
    print(f"cold_code = {logic.code}")
    print(f"cold_c16 = {logic.c16}")
    print(f"cold_c48 = {logic.c48}")
    print(f"cold_dtc_gain = {logic.gain}")
    print(f"cold_dtc_step = {logic.step_used}")
    print(f"calibration_failed = {int(logic.calibration_failed)}")
    if logic.calibration_failed:
        raise BenchError("the calibration failed at N.F = 17.25, so no lock time can be given")
    if cold is None:
        raise BenchError(f"no lock within {COLD_CYCLES} cycles of power-up")
    wakes = []
    simulated = analog.cycle_count
    for ppm in WAKE_OFFSETS:
        cycles, wake_analog = relock(analog, logic, ppm)
        simulated += wake_analog.cycle_count - analog.cycle_count
        label = "fast" if ppm > 0 else "slow"
        print(f"relock_{label}_cycles = {cycles if cycles is not None else -1}")
        wakes.append(cycles)

    # fractional spur
    spurs = spur.spur_sweep(parameters)
    spur.print_spurs(spurs)
    simulated += sum(result.cycles for result in spurs)

    # low-bit sweep over long locked records
    low_bits = spur.low_bit_sweep(parameters)
    spur.print_low_bits(low_bits)
    simulated += low_bits.cycles

    # cold starts over ratios and start states
    starts = robust.sweep(parameters)
    robust.report(starts, parameters.ref_period_s)
    simulated += sum(result.cycles for result in starts)

    # cold starts at near-integer words from the same start states
    near = robust.sweep(parameters, robust.NEAR_INTEGER)
    robust.near_integer_report(near, parameters)
    simulated += sum(result.cycles for result in near)

    # cold starts near the half and just above N = 9, timed against the cold lock
    half = robust.sweep(parameters, robust.NEAR_HALF)
    robust.near_half_report(half, parameters)
    simulated += sum(result.cycles for result in half)

    # detector's own error at 900 MHz, for the bang-bang gain
    # The lock flag is not needed here, so the last gear with the gain
    # trained is taken as the locked state.
    noise_analog, noise_logic, noise_lock = cold_start(parameters, NOISE_INTEGER, 0)
    print(f"noise_lock_cycle = {noise_lock if noise_lock is not None else -1}")
    if not tracking(noise_logic):
        raise BenchError(f"the loop is not in the last gear with the gain trained {COLD_CYCLES} cycles "
                         f"after power-up at N = {NOISE_INTEGER}")
    deterministic = locked_error(noise_analog, noise_logic)
    simulated += noise_analog.cycle_count + ERROR_CYCLES
    used = resource.getrusage(resource.RUSAGE_SELF)
    model_cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime

    # noise benches at the 900 MHz point
    band, vreg = carrier_point(parameters, NOISE_INTEGER / parameters.ref_period_s)
    ring = ringnoise.ring_noise_detail(folder / "ring_noise", vdd, band, vreg)
    code = int(round(4 + (vreg - parameters.vreg_code4_v) / parameters.vreg_unit_v))
    supply = blocknoise.vreg_noise(folder / "vreg_noise", vdd, code, ring.current_a)
    timing = blocknoise.timing_noise(folder / "timing_noise", vdd)
    missing = [name for name in VREG_SOURCES if name not in supply]
    if missing:
        raise BenchError(f"VREG noise has no source {missing}")
    loop = phasenoise.Loop.from_parameters(parameters, n=NOISE_INTEGER)
    estimate = phasenoise.estimate((ring.frequency_hz, ring.psd_rad2_hz, ring.ring_hz),
                                   {name: supply[name] for name in VREG_SOURCES}, dict(timing),
                                   ring.k_vreg_hz_v, loop, deterministic)
    estimate.save(folder / "phase_noise.json",
                  dict(run=f"bench model at {corner}, revision {header['revision']}", corner=corner,
                       source="schematic, estimate from .noise and impulse sensitivity", stand_ins=[]))
    spice_cpu += ring.seconds + supply.seconds + timing.seconds
    points += ring.time_points + supply.time_points + timing.time_points
    print(f"noise_band = {band}")
    print(f"noise_vreg_v = {vreg:.5f}")
    print(f"noise_dac_code = {code}")
    print(f"ring_noise_mhz = {ring.ring_hz / 1e6:.3f}")
    print(f"ring_k_vreg_mhz_v = {ring.k_vreg_hz_v / 1e6:.2f}")
    print(f"ring_current_noise_ma = {ring.current_a * 1e3:.4f}")
    for offset in (1e5, 1e6):
        print(f"ring_free_pn_{offset / 1e6:g}mhz_dbc_hz = {ring.dbc_hz(offset):.2f}")
    for name in ("load", "drivers"):
        if name in supply:
            share = blocknoise.integrate(*supply[name], 1e5, 25e6)
            print(f"vreg_{name}_not_counted_uv = {math.sqrt(share) * 1e6:.3f}")
    for name, value in estimate.rj_s.items():
        print(f"rj_{name.replace(' ', '_')}_ps = {value * 1e12:.3f}")
    print(f"detector_deterministic_ps = {deterministic * 1e12:.3f}")
    print(f"detector_sigma_ps = {estimate.sigma_e_s * 1e12:.3f}")
    print(f"bang_bang_gain_per_s = {estimate.k_bb:.4g}")
    print(f"noise_bandwidth_mhz = {estimate.bandwidth_hz / 1e6:.4f}")
    print(f"noise_phase_margin_deg = {estimate.phase_margin_deg:.1f}")

    print(f"model_cycles = {simulated}")
    print(f"time_points = {points}")
    print(f"spice_cpu_seconds = {spice_cpu:.1f}")
    print(f"model_cpu_seconds = {model_cpu:.1f}")
    print(f"cpu_seconds = {spice_cpu + used.ru_utime + used.ru_stime:.1f}")

    # rows
    print(f"cold_lock_us = {cold * T_REF * 1e6:.3f}")
    slowest = worst(wakes)
    if slowest is None:
        raise BenchError(f"no lock within {WAKE_CYCLES} cycles of a wake")
    print(f"relock_us = {slowest * T_REF * 1e6:.3f}")
    if not spur.unlocked(spurs):
        print(f"frac_spur_dbc = {spur.worst_spur_of(spurs).dbc:.2f}")
    print(f"rj_ps = {estimate.rj_total_s * 1e12:.3f}")


def main(arguments):
    try:
        run(arguments)
    except (BenchError, ParameterError, ValueError, KeyError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
