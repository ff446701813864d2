# =============================================================================
# settling.py  settling run with a behavioural ring and divider
# =============================================================================
import csv
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from kazclk import agreement, cosim, fits, measure, plots, twin
from kazclk.cosim import FIRST_EDGE, F_REF, F_TARGET, LOCK_WINDOW, T_REF, TIE_CYCLES, BenchError

CLOSE_CYCLE = 5                         # reference cycle at which the loop closes
PROBE_CYCLES = 4                        # probe run, cycles after the close
SETTLE_CYCLES = 360                     # settling run, cycles after the close; gear 5 came at 288 at ss
STEP_TARGET = 200e-12                   # first error, from the trip point
STEP_RANGE = (100e-12, 300e-12)
LAST_GEAR = twin.LAST_GEAR
LAST_GEAR_CYCLES = 25                   # least cycles in the last gear
LOADS = (1.5e-3, 3.5e-3)                # ring currents of the DAC window fit
WINDOW_CODES = (4, 59)                  # DAC codes the search accepts
WINDOW_MARGIN = 8e-3                    # VREG beyond the window in the ring fit
RING_LEVELS = 4
FIRST_BAND = 8
BRIDGE_RISE = 80e-12
PROBE_START = -1                        # first count of the divider after the release
HELD_STATE = 32                         # divider state while the logic holds it
FIRST_PERIOD = 48                       # first-period state of count 0
EARLIEST = -8                           # lowest first count
PULSE = 8                               # ring periods the divider output stays high
LATE_LIMIT = 0.5e-9                     # largest lag of a logic input
TRIP_PROBES = 7                         # halvings of the trip search, 1 ps at the end
TRIP_RANGE = (-20e-12, 108e-12)         # divider edge against the DTC edge

CORE_PINS = ["dtc_c2", "dtc_c1", "dtc_c0", "dtc_f5", "dtc_f4", "dtc_f3", "dtc_f2", "dtc_f1", "dtc_f0",
             "dac_d5", "dac_d4", "dac_d3", "dac_d2", "dac_d1", "dac_d0", "dac_dith",
             "en_bias", "en_ldo", "en_dac", "en_dtc"]
PROBES = ["dtc_out", "div_out", "ref_clk", "bbpd_sign", "vreg", "dith", "vref"]
EVENTS = {"ring": "d_ring", "divider": "d_divout", "release": "d_div_rst", "reference": "d_ref_clk"}
EVENTS.update({f"modulus{bit}": f"d_mod{bit}" for bit in range(5)})
LOGIC_PINS = CORE_PINS + ["div_p4", "div_p3", "div_p2", "div_p1", "div_p0", "div_rst"]
RUSAGE = {"op_total": r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
          "transient": r"Transient analysis time\s*=\s*([0-9.eE+-]+)",
          "points": r"Accepted timepoints\s*=\s*([0-9]+)",
          "rejected": r"Rejected timepoints\s*=\s*([0-9]+)"}


# =============================================================================
# Fits and presets
# =============================================================================

def window_at(window, load):
    """VREG at the window codes for one ring current, from two fitted loads."""
    return np.array([np.interp(load, LOADS, row) for row in window])


def first_code_step(preset, fraction=0x4000):
    """DTC code added to the offset at the first closed reference edge.

    The accumulator is parked at residue FFFF + fraction while open, 0x3FFF
    at N.F = 17.25, and the DTC map scales its complement by the DTC gain,
    exactly as the logic does.
    """
    residue = (0xFFFF + fraction) & 0xFFFF
    return (preset["gain"] * (0xFFFF ^ residue) + (1 << 19)) >> 20


def core_trip_deck(vdd, code):
    """Bisection of the detector's trip point behind the DTC, in the core.

    The DTC's own edge sets the clock input, which a kit buffer does not
    match: at tt the trip point came 8 ps lower than with a buffer on both
    inputs. The divider input comes through 50 ohm and a kit buffer, as in
    the settling run. A first edge places the divider's source on the DTC
    edge, and every probe echoes its offset and decision.
    """
    coarse, fine = code
    levels = {f"dtc_c{bit}": coarse >> bit & 1 for bit in range(3)}
    levels.update({f"dtc_f{bit}": fine >> bit & 1 for bit in range(6)})
    levels.update({f"dac_d{bit}": 32 >> bit & 1 for bit in range(6)})
    levels.update(dac_dith=0, en_bias=1, en_ldo=1, en_dac=1, en_dtc=1)
    lines = [".param base=12e-9 offset=0",
             "vsupply supply 0 {vdd}",
             "rsupply supply vdd 0.5",
             "vosc osc 0 pwl(0 {vdd} 0.5n {vdd} 1.5n 0 3.5n 0 4.5n {vdd})",
             "rosc osc ref_in 50",
             "cpad ref_in 0 2p",
             "vd d_source 0 pwl(0 0 {base + offset} 0 {base + offset + 100p} {vdd})",
             "rd d_source d_in 50",
             "xd d_in 0 0 vdd vdd div_out sky130_fd_sc_hd__buf_2"]
    for pin in CORE_PINS:
        lines += [f"v_{pin} o_{pin} 0 {vdd * levels[pin]:g}", f"rlog_{pin} o_{pin} l_{pin} 200"]
    lines += ["xcore ref_in ref_clk bbpd_sign div_clk " + " ".join(f"l_{pin}" for pin in CORE_PINS)
              + " div_out vreg dtc_out dith vref vdd 0 kazclk_core",
              ".options method=trap klu",
              ".control",
              "set num_threads=1",
              f"let half = {vdd / 2}",
              "tran 2p 13n 0 5p",
              "meas tran clk_edge when v(dtc_out)=half rise=1 from=3.5n",
              "meas tran d_edge when v(div_out)=half rise=1 from=3.5n",
              "let base = clk_edge - d_edge + 12e-9",
              "let stop = clk_edge + 5e-9",
              "let sample = clk_edge + 4.5e-9",
              'set base = "$&base"',
              'set stop = "$&stop"',
              'set sample = "$&sample"',
              "alterparam base = $base",
              "destroy all",
              f"set early = {TRIP_RANGE[0]:g}",
              f"set late = {TRIP_RANGE[1]:g}",
              f"repeat {TRIP_PROBES}",
              "  let middle = ($early + $late)/2",
              '  set middle = "$&middle"',
              "  alterparam offset = $middle",
              "  reset",
              "  tran 2p $stop 0 5p",
              "  meas tran level find v(bbpd_sign) at=$sample",
              "  meas tran clk_at when v(dtc_out)=half rise=1 from=3.5n",
              "  meas tran d_at when v(div_out)=half rise=1 from=3.5n",
              "  let probe_ps = 1e12*(d_at - clk_at)",
              "  let probe_early = level gt half",
              '  echo "probe_ps = $&probe_ps"',
              '  echo "probe_early = $&probe_early"',
              "  if level gt half",
              "    set early = $middle",
              "  else",
              "    set late = $middle",
              "  end",
              "  destroy all",
              "end",
              "rusage time",
              ".endc"]
    return "\n".join(lines)


def start_core_trip(folder, vdd, presets):
    offset = presets["offset"] + first_code_step(presets)
    code = divmod(offset, presets["step"])
    return fits.Deck(folder, "trip", core_trip_deck(vdd, code), [cosim.ROOT / "circuits/kazclk.sp"])


def finish_core_trip(deck):
    figures = deck.finish()
    if "probe_ps" not in figures or "probe_early" not in figures:
        raise BenchError("trip fit printed no probes")
    trip = fits.trip_from_probes(figures["probe_ps"], figures["probe_early"])
    print(f"trip_ps = {trip:.2f}")
    return trip


def spent(deck):
    """CPU seconds of a finished fit deck, printed under its name."""
    print(f"fit_{deck.name}_cpu_seconds = {deck.seconds:.1f}")
    return deck.seconds


def fit_blocks(folder, vdd, agreement=True):
    """Every fit at the corner, two ngspice runs at a time.

    With agreement false the filter and loop-code DTC decks, which only the
    model comparison reads, are not simulated and the result has no
    filters or loop_delays.
    """
    fit_folder = folder / "fits"
    cpu = 0.0

    # DAC window
    dac = fits.start_dac(fit_folder, "dac_window", WINDOW_CODES, currents=LOADS)
    window = fits.finish_dac(dac, WINDOW_CODES, len(LOADS))
    cpu += spent(dac)
    middle = float(np.mean(window))

    # band estimate on the bare ring, two bands a run
    quick = fits.start_ring(fit_folder, "ring_bands", [middle, middle], [FIRST_BAND, FIRST_BAND + 1], vdd,
                            loaded=False)
    dtc = fits.Deck(fit_folder, "dtc", fits.dtc_deck(vdd))
    _, bare, draw, _ = fits.finish_ring(quick, [middle, middle], vdd, loaded=False)
    cpu += spent(quick)
    if bare[1] <= bare[0]:
        raise BenchError(f"ring fit: band {FIRST_BAND + 1} is not faster than band {FIRST_BAND}")
    band = FIRST_BAND + int(round(math.log(F_TARGET / bare[0]) / math.log(bare[1] / bare[0])))
    low, high = window_at(window, float(np.mean(draw)))

    # DTC presets, then the detector's trip point behind the DTC beside the ring
    presets = fits.dtc_fit(dtc, 1 / F_TARGET)
    cpu += spent(dtc)
    taps = dtc_taps(fit_folder / "dtc.log")
    detector = start_core_trip(fit_folder, vdd, presets)

    # loaded ring at the band, over the DAC window
    for attempt in range(3):
        band = min(max(band, 0), 15)
        levels = list(np.linspace(low - WINDOW_MARGIN, high + WINDOW_MARGIN, RING_LEVELS))
        ring = fits.start_ring(fit_folder, f"ring_band{band}", levels, [band] * RING_LEVELS, vdd)
        level, frequency, draw, delay = fits.finish_ring(ring, levels, vdd)
        cpu += spent(ring)
        level, frequency, draw = fits.check_curve(level, frequency, draw)
        if frequency[0] <= F_TARGET <= frequency[-1]:
            break
        band += 1 if F_TARGET > frequency[-1] else -1
    else:
        raise BenchError(f"ring fit: no band reaches {F_TARGET / 1e6:.2f} MHz inside the DAC window")
    target = fits.interpolate_level(level, frequency, F_TARGET)
    load = float(np.interp(target, level, draw))
    gain = float(np.interp(target, level[1:] - np.diff(level) / 2, np.diff(frequency) / np.diff(level)))
    for index, (x, f, i) in enumerate(zip(level, frequency, draw)):
        print(f"ring_vreg_{index}_v = {x:.5f}")
        print(f"ring_f_{index}_mhz = {f / 1e6:.3f}")
        print(f"ring_i_{index}_ma = {i * 1e3:.4f}")
    print(f"ring_band = {band}")
    print(f"ring_vreg_target_v = {target:.5f}")
    print(f"ring_gain_pct_per_mv = {gain / F_TARGET * 1e-1:.4f}")
    print(f"ring_current_ma = {load * 1e3:.4f}")
    print(f"div_delay_fit_ps = {delay * 1e12:.2f}")

    # DAC codes either side of the target, with the fitted ring as load
    low, high = window_at(window, load)
    estimate = WINDOW_CODES[0] + (WINDOW_CODES[1] - WINDOW_CODES[0]) * (target - low) / (high - low)
    codes = [code for code in range(int(estimate) - 3, int(estimate) + 5) if 0 <= code <= 63]
    local = fits.start_dac(fit_folder, "dac_local", codes, expression=fits.load_expression(level, draw))
    levels_local = fits.finish_dac(local, codes)[:, 0]
    cpu += spent(local)
    trip = finish_core_trip(detector)
    cpu += spent(detector)
    word = fits.fine_word(target, codes, levels_local)
    unit = float(np.mean(np.diff(levels_local)))
    print(f"dac_window_low_v = {low:.5f}")
    print(f"dac_window_high_v = {high:.5f}")
    print(f"dac_unit_mv = {unit * 1e3:.4f}")
    print(f"preset_word = {word}")
    fit = dict(trip=trip * 1e-12, band=band, level=level, frequency=frequency, draw=draw, delay=delay,
               word=word, taps=taps, dac_codes=codes, dac_levels=list(levels_local), pulse=PULSE,
               trip_resolution=(TRIP_RANGE[1] - TRIP_RANGE[0]) / 2 ** TRIP_PROBES, **presets)

    print(f"fits_cpu_seconds = {cpu:.1f}")

    # filter, LDO and DAC step at the loop's code, and the DTC at the loop's codes, for the model
    if agreement:
        cpu += model_decks(fit_folder, vdd, fit)
    fit["cpu"] = cpu
    return fit


def model_decks(folder, vdd, fit):
    """Filter and loop-code DTC figures into fit; returns their CPU seconds."""
    filters = agreement.start_filters(folder, fit)
    loop_dtc, loop_codes = agreement.start_loop_codes(folder, vdd, fit)
    fit["filters"] = agreement.finish_filters(filters)
    fit["loop_delays"] = agreement.finish_loop_codes(loop_dtc, loop_codes, fit["taps"])
    seconds = filters.seconds + (loop_dtc.seconds if loop_dtc is not None else 0.0)
    print(f"model_decks_cpu_seconds = {seconds:.1f}")
    return seconds


def dtc_taps(path):
    """Delay at each coarse tap, fine code 0, as the DTC fit echoed it."""
    figures = {}
    for key, value in fits.FIGURE.findall(Path(path).read_text()):
        figures.setdefault(key, []).append(float(value))
    return [fits.figure(figures, f"dtc_delay_{tap}", "dtc") for tap in range(8)]


# =============================================================================
# Deck
# =============================================================================

def divider_states(start):
    """State table of the behavioural divider for XSPICE d_state.

    States 0 to 31 count ring edges from the last boundary, and the output is
    high for the first PULSE of them. HELD_STATE holds while the logic's
    restart is high. The first ring edge after the release enters the count
    at start, which may be negative, in the copy FIRST_PERIOD + count without
    an output, so the first period is p - start edges long. The modulus input
    is registered on the load output, which rises at each boundary and at the
    first edge.
    """
    if not EARLIEST <= start < 16:
        raise ValueError(f"first count {start} outside {EARLIEST} to 15")
    lines = ["* state  out load  modulus  next"]
    counts = [(0, count) for count in range(32)] + [(FIRST_PERIOD, count) for count in range(EARLIEST, 32)]
    for base, count in counts:
        out = "1s" if base == 0 and count < PULSE else "0s"
        load = "1s" if (base == 0 and count == 0) or (base == FIRST_PERIOD and count == start) else "0s"
        label = f"{base + count} {out} {load}"
        for modulus in range(32):
            bits = " ".join(str(modulus >> bit & 1) for bit in range(4, -1, -1))
            following = 0 if count >= modulus - 1 else base + count + 1
            lines.append(f"{label if modulus == 0 else ' ' * len(label)} {bits} -> {following}")
    lines.append(f"{HELD_STATE} 0s 0s x x x x x -> {FIRST_PERIOD + start}")
    return "\n".join(lines) + "\n"


def write_deck(folder, name, held, fit, phase, delay, stop, vdd):
    digital = [f"d_{pin}" for pin in cosim.PINS]
    masked = [("~" if held >> (len(cosim.PINS) - 1 - index) & 1 else "") + node
              for index, node in enumerate(digital)]
    controls = " ".join(f"{x:.6f}" for x in fit["level"])
    frequencies = " ".join(f"{f:.6e}" for f in fit["frequency"])
    modulus = " ".join(f"d_mod{bit}" for bit in range(4, -1, -1))
    lines = [
        f"kazclk settling run {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {cosim.ROOT / 'circuits/kazclk.sp'}",
        f".include {cosim.STDCELLS}",
        "",
        *cosim.board(vdd),
        "",
        "* reference buffer, DTC, detector, bias, DAC, filter and LDO",
        "xcore ref_in ref_clk bbpd_sign div_clk " + " ".join(f"l_{pin}" for pin in CORE_PINS)
        + " div_out vreg dtc_out dith vref vdd 0 kazclk_core",
        "",
        "* ring fitted at the corner, and its supply current",
        "aring vreg d_ring ring_model",
        f".model ring_model d_osc cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5",
        f"+ init_phase={phase:.6f} rise_delay=1e-12 fall_delay=1e-12",
        f"bring vreg 0 i = {fits.load_expression(fit['level'], fit['draw'])}",
        "",
        *cosim.logic(name, masked, vdd),
        "",
        "* divider counting ring edges, modulus registered at each boundary",
        f"adiv [{modulus}] d_ring d_div_rst [d_divout d_load] divider_count",
        f'.model divider_count d_state clk_delay={delay:.6e} reset_delay=1e-12 state_file="divider_states.txt"',
        f"+ reset_state={HELD_STATE}",
    ]
    lines += [f"amod{bit} d_div_p{bit} d_load null null d_mod{bit} null modulus_flop" for bit in range(5)]
    lines += [
        ".model modulus_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
        "",
        "* logic pins and divider edge through kit buffers",
        f"alogout [{' '.join(f'd_{pin}' for pin in CORE_PINS)} d_divout] "
        f"[{' '.join(f'o_{pin}' for pin in CORE_PINS)} o_div] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={BRIDGE_RISE:.0e} t_fall={BRIDGE_RISE:.0e}",
    ]
    lines += [f"rlog_{pin} o_{pin} l_{pin} 200" for pin in CORE_PINS]
    lines += [
        "rdiv o_div i_div 200",
        "xdivbuf i_div 0 0 vdd vdd div_out sky130_fd_sc_hd__buf_2",
        "",
        # KLU took a quarter less CPU on the probe run at tt and moved its edges no more than a 3 %
        # change of reltol does (19 ps), the run's own numerical spread.
        ".options method=trap reltol=3e-4 klu",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "set numdgt=15",
        f"tran 20p {stop:.6g} 0 1n",
        "rusage all",
        "print length(time)",
        "set wr_singlescale",
        f"wrdata {name}.data " + " ".join(f"v({probe})" for probe in PROBES),
    ]
    lines += [f"eprint {node} > {name}_{key}.txt" for key, node in EVENTS.items()]
    lines += [f"eprint d_{pin} > {name}_pin_{pin}.txt" for pin in LOGIC_PINS]
    lines += [".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


def run_loop(folder, name, fit, word, phase, start, delay, cycles, vdd):
    """Compile the logic, run the deck and read back what it wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    preset = dict(band=fit["band"], gain=fit["gain"], step=fit["step"], offset=fit["offset"])
    held = cosim.compile_logic(folder, name, preset, word, fit["offset"], close_cycle=CLOSE_CYCLE)
    (folder / "divider_states.txt").write_text(divider_states(start))
    stop = FIRST_EDGE + (CLOSE_CYCLE + cycles) * T_REF + 2e-9
    write_deck(folder, name, held, fit, phase, delay, stop, vdd)
    process = cosim.launch(folder, name)
    text = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    (folder / f"{name}.log").write_text(text)
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"ngspice failed in run {name}; see {folder / (name + '.log')}")
    return read_run(folder, name, stop, usage.ru_utime + usage.ru_stime)


def read_run(folder, name, stop, cpu):
    """Log, waveforms and event records of one run."""
    text = (folder / f"{name}.log").read_text()

    # The shim reports each time step that ngspice took back after the logic
    # had run to its end; an input inside that step reached the logic late.
    # The logic's inputs are the reference and the sign, both still for
    # nanoseconds around their use, so only a lag of LATE_LIMIT is refused.
    reversals = [float(before) - float(after) for before, after in re.findall(cosim.REVERSAL, text)]
    text = re.sub(cosim.REVERSAL, "", text)
    if reversals and max(reversals) > LATE_LIMIT:
        raise BenchError(f"run {name}: the logic saw an input {max(reversals) * 1e12:.1f} ps late")
    if re.search(r"simulation\(s\) aborted|Timestep too small|^Error", text, re.M):
        raise BenchError(f"ngspice failed in run {name}; see {folder / (name + '.log')}")
    counts = {}
    for key, pattern in RUSAGE.items():
        found = re.search(pattern, text)
        if not found:
            raise BenchError(f"run {name} printed no {key} count")
        counts[key] = float(found[1])
    time, values = measure.read_wrdata(folder / f"{name}.data", PROBES, singlescale=True)
    events = {key: measure.read_events(folder / f"{name}_{key}.txt") for key in EVENTS}
    pins = {pin: measure.read_events(folder / f"{name}_pin_{pin}.txt") for pin in LOGIC_PINS}
    return dict(time=time, values=values, events=events, pins=pins, counts=counts, cpu=cpu,
                reversal=max(reversals, default=0.0), stop=stop, folder=folder, name=name)


# =============================================================================
# Measurements of a run
# =============================================================================

def level_at(events, at):
    """Level of a digital node just after each time in at."""
    times, levels = events
    index = np.searchsorted(times, np.asarray(at, dtype=float), side="right") - 1
    return np.where(index >= 0, levels[np.clip(index, 0, None)], 0)


def release_time(run):
    """Time at which the logic released the divider for the closed loop."""
    times, levels = run["events"]["release"]
    falls = times[1:][(levels[1:] == 0) & (levels[:-1] == 1)]
    if falls.size != 1:
        raise BenchError(f"run {run['name']}: the divider was released {falls.size} times")
    return float(falls[0])


def check_divider(run, delay, vdd):
    """Every divider period counted right and every edge seen at the detector.

    Returns the delay from the launching ring edge to the divider edge at the
    detector, seconds, one value an edge after the release.
    """
    ring = measure.rising_events(*run["events"]["ring"])
    launched = measure.rising_events(*run["events"]["divider"])
    launched = launched[launched > release_time(run)]
    outs = measure.crossings(run["time"], run["values"]["div_out"], vdd / 2, "rise", hysteresis=0.05 * vdd)
    outs = outs[outs > launched[0] - 1e-9] if launched.size else outs[:0]
    outs = outs[outs < run["stop"] - 1e-9]
    launched = launched[launched < outs[-1] + 1e-9] if outs.size else launched
    if launched.size == 0 or launched.size != outs.size:
        raise BenchError(f"run {run['name']}: {launched.size} divider edges launched, {outs.size} at the detector")
    counts = measure.period_counts(ring, launched)
    moduli = sum(level_at(run["events"][f"modulus{bit}"], launched[:-1] + 10e-12) << bit for bit in range(5))
    wrong = np.flatnonzero(counts != moduli)
    if wrong.size:
        raise BenchError(f"run {run['name']}: {wrong.size} divider periods differ from their modulus, "
                         f"the first ending at {launched[wrong[0] + 1] * 1e9:.3f} ns")
    return outs - (launched - delay)


def check_pins(run):
    """Every logic pin after each rising reference edge as the logic set it."""
    log = cosim.read_log(run["folder"])
    edges = log[:, 1] * 1e-9
    columns = {"dac_d": (4,), "dac_dith": (5,), "div_p": (7,), "div_rst": (8,), "dtc_c": (9,), "dtc_f": (10,)}
    wrong = 0
    for pin in LOGIC_PINS:
        field, bit = (pin.rstrip("0123456789"), int(pin[-1])) if pin[-1].isdigit() else (pin, 0)
        if field.startswith("en_"):
            wanted = np.ones(len(edges) - 1, dtype=int)
        else:
            wanted = (log[1:, columns[field][0]].astype(int) >> bit) & 1
        found = level_at(run["pins"][pin], edges[:-1] + 0.75 * T_REF)
        wrong += int(np.count_nonzero(found != wanted))
    return wrong


def closed_cycles(run, vdd):
    """Reference edges at the detector from the first divider edge after the release, and their errors."""
    dtc = measure.crossings(run["time"], run["values"]["dtc_out"], vdd / 2, "rise", hysteresis=0.05 * vdd)
    div = measure.crossings(run["time"], run["values"]["div_out"], vdd / 2, "rise", hysteresis=0.05 * vdd)
    div = div[div > release_time(run)]
    if div.size == 0:
        raise BenchError(f"run {run['name']}: no divider edge at the detector after the release")
    first = int(np.argmin(np.abs(dtc - div[0])))
    return measure.cycle_errors(dtc[first:], div, T_REF, run["stop"])


def ring_edges_at_release(run):
    """Release time and the ring rising edges either side of it."""
    release = release_time(run)
    ring = measure.rising_events(*run["events"]["ring"])
    after = int(np.searchsorted(ring, release, side="right"))
    return release, ring[after - 1], ring[after]


def place_step(error, release, previous, first, target):
    """Shift of the divider's first count, in ring periods, and of the ring edges.

    The ring edges move later by shift, less than a period; the first of them
    after the release starts the count, and each period added to the first
    count moves the first divider edge one ring period later.
    """
    period = first - previous
    gap = release - previous
    if not 0 <= gap < period:
        raise BenchError("divider release lies outside the ring period around it")
    wanted = target - error
    whole = math.floor(wanted / period)
    shift = wanted - whole * period
    return whole + (1 if shift > gap else 0), shift, period


def ring_frequency(run, start, stop):
    ring = measure.rising_events(*run["events"]["ring"])
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 10:
        raise BenchError(f"run {run['name']}: only {inside.size} ring edges between {start:.3g} and {stop:.3g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def cycle_table(run, dtc, errors, vdd):
    """Decision, gear and fine word of each closed cycle."""
    falls = measure.crossings(run["time"], run["values"]["ref_clk"], vdd / 2, "fall", hysteresis=0.05 * vdd)
    index = np.searchsorted(falls, dtc)
    if np.any(index >= falls.size):
        raise BenchError(f"run {run['name']}: a closed cycle has no falling reference edge")
    decisions = (measure.sample(run["time"], run["values"]["bbpd_sign"], falls[index]) > vdd / 2).astype(int)
    log = cosim.read_log(run["folder"])
    rows = np.searchsorted(log[:, 1] * 1e-9, dtc, side="right") - 1
    if np.any(rows < 0):
        raise BenchError(f"run {run['name']}: a closed cycle precedes the cycle log")
    return decisions, log[rows, 3].astype(int), log[rows, 2].astype(int)


def gear_entries(gears):
    """First closed cycle of each gear reached, and the number of drops to a lower gear.

    gears holds the gear of each closed cycle; a gear outside 1 to LAST_GEAR
    or a value that is not a whole number fails.
    """
    gears = np.asarray(gears, dtype=float)
    if gears.ndim != 1 or gears.size == 0:
        raise BenchError("no gears to read")
    if not np.all(np.isfinite(gears)) or np.any(gears != np.round(gears)):
        raise BenchError("a gear is not a whole number")
    gears = gears.astype(int)
    if np.any((gears < 1) | (gears > LAST_GEAR)):
        raise BenchError(f"a gear lies outside 1 to {LAST_GEAR}")
    entries = {}
    for cycle, gear in enumerate(gears):
        entries.setdefault(int(gear), cycle)
    drops = int(np.count_nonzero(np.diff(gears) < 0))
    return entries, drops


def locked_in_last_gear(errors, trip, gears, window):
    """Trailing cycles within window of the trip point that are also in the last gear."""
    gears = np.asarray(gears)
    if gears.size != np.asarray(errors).size:
        raise BenchError(f"{gears.size} gears for {np.asarray(errors).size} cycles")
    locked = measure.locked_about(errors, trip, window)
    outside = np.flatnonzero(gears[gears.size - locked:] != LAST_GEAR)
    return locked if outside.size == 0 else int(locked - 1 - outside[-1])


def write_cycles(path, dtc, errors, trip, decisions, gears, words):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "t_dtc_ns", "t_div_ns", "error_ps", "error_from_trip_ps", "decision_early",
                         "gear", "fine_word"])
        for cycle, (edge, error, decision, gear, word) in enumerate(zip(dtc, errors, decisions, gears, words)):
            arrival = f"{(edge + error) * 1e9:.6f}" if math.isfinite(error) else "none"
            writer.writerow([cycle, f"{edge * 1e9:.6f}", arrival, f"{error * 1e12:.3f}",
                             f"{(error - trip) * 1e12:.3f}", decision, gear, word])


# =============================================================================
# Run
# =============================================================================

def record_revision(folder):
    """Project revision of the run, with -dirty for uncommitted changes."""
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=cosim.ROOT,
                          capture_output=True, text=True)
    revision = done.stdout.strip() if done.returncode == 0 else ""
    (folder / "revision.txt").write_text((revision or "unknown") + "\n")
    return revision


def run():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    record_revision(folder)
    close_loop(folder, fit_blocks(folder, vdd), os.environ["SIGNOFF_CORNER"], vdd)


def close_loop(folder, fit, corner, vdd):
    """Probe run, step placement and the settling run, with their figures."""
    cpu = fit["cpu"]
    trip = fit["trip"]

    # probe run: first error and ring phase at the release
    # The divider's own delay is first guessed from the bridge and a kit
    # buffer of about 60 ps, then corrected from the probe's measured chain.
    delay = fit["delay"] - BRIDGE_RISE / 2 - 60e-12
    probe = run_loop(folder / "probe", "probe", fit, fit["word"], 0.0, PROBE_START, delay, PROBE_CYCLES, vdd)
    cpu += probe["cpu"]
    print(f"probe_cpu_seconds = {probe['cpu']:.1f}")
    frequency = ring_frequency(probe, FIRST_EDGE + (CLOSE_CYCLE - 2) * T_REF, FIRST_EDGE + CLOSE_CYCLE * T_REF)
    print(f"probe_f_mhz = {frequency / 1e6:.4f}")
    correction = fit["delay"] - float(np.mean(check_divider(probe, delay, vdd)))
    delay += correction
    _, errors = closed_cycles(probe, vdd)
    release, previous, first = ring_edges_at_release(probe)
    later, shift, period = place_step(errors[0] + correction, release, previous, first, trip + STEP_TARGET)
    start = PROBE_START - later
    if not EARLIEST <= start < 16:
        raise BenchError(f"the step needs the divider to start at count {start}")
    phase = (-360.0 * shift / period) % 360.0
    print(f"divider_start_count = {start}")
    print(f"ring_start_phase_deg = {phase:.3f}")

    # settling run
    settle = run_loop(folder, "settle", fit, fit["word"], phase, start, delay, SETTLE_CYCLES, vdd)
    cpu += settle["cpu"]
    print(f"settle_cpu_seconds = {settle['cpu']:.1f}")
    delays = check_divider(settle, delay, vdd)
    pin_errors = check_pins(settle)
    dtc, errors = closed_cycles(settle, vdd)
    step = errors[0] - trip
    decisions, gears, words = cycle_table(settle, dtc, errors, vdd)
    write_cycles(folder / "cycles.csv", dtc, errors, trip, decisions, gears, words)
    locked = measure.locked_about(errors, trip, LOCK_WINDOW)

    print(f"div_delay_ps = {np.mean(delays) * 1e12:.2f}")
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"closed_cycles = {len(errors)}")
    entries, drops = gear_entries(gears)
    for gear in range(1, LAST_GEAR + 1):
        print(f"gear{gear}_cycles = {int(np.count_nonzero(gears == gear))}")
        print(f"gear{gear}_entry_cycle = {entries.get(gear, -1)}")
    print(f"gear_drops = {drops}")
    print(f"locked_cycles = {locked}")
    print(f"locked_last_gear_cycles = {locked_in_last_gear(errors, trip, gears, LOCK_WINDOW)}")
    if locked >= TIE_CYCLES:
        ring = measure.rising_events(*settle["events"]["ring"])
        window = ring[(ring >= dtc[-TIE_CYCLES - 1]) & (ring < dtc[-1])]
        print(f"tie_pp_ps = {measure.tie_pp(window) * 1e12:.3f}")
        print(f"ref_spur_dbc = {measure.ref_spur_dbc(window, F_REF):.2f}")

    plots.lock_from_cycles(folder, folder / "lock_transient.png", corner, LOCK_WINDOW)

    # phase model driven by the run's decisions, then free, from the same start
    before = resource.getrusage(resource.RUSAGE_SELF)
    agreement.compare(folder / "cycles.csv", fit, fit["filters"], corner, CLOSE_CYCLE, LOCK_WINDOW,
                      fit["loop_delays"])
    after = resource.getrusage(resource.RUSAGE_SELF)
    model_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    cpu += model_cpu
    print(f"model_cpu_seconds = {model_cpu:.2f}")
    counts = settle["counts"]
    print(f"pin_errors = {pin_errors}")
    print(f"op_seconds = {counts['op_total'] - counts['transient']:.1f}")
    print(f"time_points = {int(counts['points'])}")
    print(f"rejected_points = {int(counts['rejected'])}")
    print(f"cycles = {CLOSE_CYCLE + SETTLE_CYCLES}")
    print(f"transient_cpu_seconds = {counts['transient']:.1f}")
    print(f"reversal_max_ps = {max(probe['reversal'], settle['reversal']) * 1e12:.1f}")
    print(f"cpu_seconds = {cpu:.1f}")

    if pin_errors:
        raise BenchError(f"{pin_errors} logic pin levels differ from what the logic set")
    if np.count_nonzero(gears == LAST_GEAR) < LAST_GEAR_CYCLES:
        raise BenchError(f"the loop held {np.count_nonzero(gears == LAST_GEAR)} cycles in gear {LAST_GEAR}, "
                         f"fewer than {LAST_GEAR_CYCLES}")
    if not STEP_RANGE[0] <= abs(step) <= STEP_RANGE[1]:
        raise BenchError(f"the loop closed from a {step * 1e12:.1f} ps step, outside 100 to 300 ps")
