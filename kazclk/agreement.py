# =============================================================================
# agreement.py  phase model replayed against the settling run
# =============================================================================
import csv
import math
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from kazclk import fits, measure, twin
from kazclk.cosim import FIRST_EDGE, FRACTION, N_INTEGER, ROOT, T_REF, BenchError
from kazclk.model import BANDS, STEPS, Analog, ParameterError, Parameters

COLUMNS = ("cycle", "t_dtc_ns", "t_div_ns", "error_ps", "error_from_trip_ps", "decision_early", "gear",
           "fine_word")
LEAD = 1                                # model cycles before the first reference edge
ALIGN_TRIES = 6
ALIGN_TOLERANCE = 0.01e-12
BAND_RATIO = 1.08                       # spacing of the unused bands
PROBE_CURRENT = 2.5e-6                  # AC current into the DAC summing node
STEP_AT = 20e-9                         # DAC step in the filter deck
STEP_STOP = 420e-9
STEP_TAIL = 40e-9                       # final stretch averaged for the settled level
STEP_MAX = 0.2e-9
BRIDGE_RISE = 80e-12
SEED = 1

SETUP_IDLE = 3                          # setup edges before the first register write


# =============================================================================
# Cycle table of the settling run
# =============================================================================

def read_cycles(path):
    """Columns of a settling run's cycle table as arrays, times in seconds.

    A missing column, a garbled or short line, a cycle out of order or a
    decision other than 0 or 1 fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no cycle table")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows:
        raise BenchError(f"{path}: empty cycle table")
    header = rows[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    index = {name: header.index(name) for name in COLUMNS}
    table = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise BenchError(f"{path} line {number}: {len(row)} fields, not {len(header)}")
        for name in COLUMNS:
            text = row[index[name]].strip()
            if name == "t_div_ns" and text == "none":
                table[name].append(math.nan)
                continue
            try:
                value = float(text)
            except ValueError:
                raise BenchError(f"{path} line {number}: {name} = {text!r} is not a number") from None
            table[name].append(value)
    if not table["cycle"]:
        raise BenchError(f"{path}: no closed cycles")
    cycles = np.array(table["cycle"])
    if not np.array_equal(cycles, np.arange(cycles.size)):
        raise BenchError(f"{path}: cycles are not numbered 0, 1, 2 and on")
    decisions = np.array(table["decision_early"])
    if not np.all((decisions == 0) | (decisions == 1)):
        raise BenchError(f"{path}: a decision is neither 0 nor 1")
    for name in ("gear", "fine_word"):
        values = np.array(table[name])
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise BenchError(f"{path}: {name} holds a value that is not a whole number")
    return dict(cycle=cycles.astype(int), t_dtc=np.array(table["t_dtc_ns"]) * 1e-9,
                t_div=np.array(table["t_div_ns"]) * 1e-9, error=np.array(table["error_ps"]) * 1e-12,
                error_from_trip=np.array(table["error_from_trip_ps"]) * 1e-12,
                decision=decisions.astype(int), gear=np.array(table["gear"]).astype(int),
                fine_word=np.array(table["fine_word"]).astype(int))


def settle_cycles(errors, window):
    """Closed cycles before the trailing run within window, or None when the run never enters it."""
    errors = np.asarray(errors, dtype=float)
    locked = measure.locked_cycles(errors, window)
    return None if locked == 0 else int(errors.size - locked)


def largest_difference(model, run, step):
    """Largest |model - run| over the cycles, in percent of the step.

    Both records hold one detector time error a cycle, seconds. A record of
    another length, a missing error or a zero step fails, because the
    agreement is then undecided.
    """
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.ndim != 1 or model.shape != run.shape or model.size == 0:
        raise BenchError(f"the model gave {model.size} cycles against {run.size} of the run")
    if not math.isfinite(step) or step == 0:
        raise BenchError(f"phase step {step!r} is not a finite, non-zero time")
    undecided = np.flatnonzero(~np.isfinite(model) | ~np.isfinite(run))
    if undecided.size:
        raise BenchError(f"cycle {undecided[0]} has no detector error in the model or the run")
    return float(100 * np.max(np.abs(model - run)) / abs(step))


def common_offset(model, run, step):
    """Mean difference after the aligned first cycle, and the largest departure from it in percent of the step.

    The first cycle is aligned by construction, and any error in its
    measurement stays in every later cycle of a model driven by the same
    decisions; this separates that offset from the model's own departures.
    """
    largest_difference(model, run, step)
    difference = np.asarray(model, dtype=float) - np.asarray(run, dtype=float)
    if difference.size < 2:
        raise BenchError("an offset needs two or more cycles")
    offset = float(np.mean(difference[1:]))
    return offset, float(100 * np.max(np.abs(difference - offset)) / abs(step))


# =============================================================================
# Model of the settling run
# =============================================================================

def dac_line(word, codes, levels):
    """VREG at codes 4 and 59 on the line through the two codes either side of the word."""
    codes = np.asarray(codes, dtype=int)
    levels = np.asarray(levels, dtype=float)
    low = word >> 6
    if low not in codes or low + 1 not in codes:
        raise BenchError(f"DAC fit holds no levels at codes {low} and {low + 1}")
    first = float(levels[list(codes).index(low)])
    unit = float(levels[list(codes).index(low + 1)]) - first
    if unit <= 0:
        raise BenchError(f"DAC fit: VREG does not rise from code {low} to {low + 1}")
    return first + (4 - low) * unit, first + (59 - low) * unit


class LoopParameters(Parameters):
    """Model parameters whose DTC delay at the loop's own codes is the simulated one.

    Every other code keeps the linear tap and fine law of the DTC fit.
    """

    loop_delays = {}
    dac_delay_s = 0.0

    def dtc_delay(self, coarse, fine):
        measured = self.loop_delays.get((coarse, fine))
        return super().dtc_delay(coarse, fine) if measured is None else measured


def model_parameters(corner, fit, filters, loop_delays=None):
    """Model parameters from the settling run's own fits.

    fit holds the ring curve, DTC taps and fine LSB, divider delay, trip
    point and DAC levels that the settling run simulates at the corner;
    filters the DAC filter and LDO figures and the DAC's own delay, which
    is modelled only when positive; loop_delays the DTC delay at the loop's
    codes. The start-up tables are flat (the run starts from its
    operating point), the unused bands are spaced by BAND_RATIO, and the
    divider's high time is its PULSE ring periods at the middle of the
    curve; none of these comes from a simulation.
    """
    level = [float(value) for value in fit["level"]]
    frequency = [float(value) for value in fit["frequency"]]
    middle = len(level) // 2
    band = int(fit["band"])
    band_hz = [frequency[middle] * BAND_RATIO ** (index - band) for index in range(BANDS)]
    low, high = dac_line(fit["word"], fit["dac_codes"], fit["dac_levels"])
    flat = [0.0, T_REF]
    try:
        parameters = LoopParameters(
            corner=corner, ref_period_s=T_REF,
            dtc_tap_s=[float(value) for value in fit["taps"]], dtc_fine_lsb_s=float(fit["fine_lsb"]),
            dtc_step=int(fit["step"]), dtc_gain=int(fit["gain"]), dtc_offset=int(fit["offset"]),
            trip_s=float(fit["trip"]), detector_noise_s=float(fit["trip_resolution"]) / 2,
            vreg_code4_v=low, vreg_code59_v=high,
            dac_pole_hz=float(filters["pole_hz"]), dac_pole_q=float(filters["pole_q"]),
            ldo_bandwidth_hz=float(filters["ldo_hz"]),
            startup_time_s=flat, startup_error_v=[0.0, 0.0], startup_settle_s=0.0,
            wake_time_s=flat, wake_error_v=[0.0, 0.0], wake_settle_s=0.0,
            band_hz=band_hz, vreg_band_v=level[middle], ring_band=band,
            ring_vreg_v=level, ring_hz=frequency,
            divider_delay_s=float(fit["delay"]), divider_high_s=fit["pulse"] / frequency[middle])
    except ParameterError as failure:
        raise BenchError(f"model parameters of the settling run: {failure}") from None
    delays = dict(loop_delays or {})
    if any(not math.isfinite(value) or value <= 0 for value in delays.values()):
        raise BenchError("a DTC delay at a loop code is not a positive time")
    parameters.loop_delays = delays
    parameters.dac_delay_s = float(filters.get("dac_delay_s", 0.0))
    return parameters


class SettlingAnalog(Analog):
    """The model's analog side with the settling run's first divider period and the DAC's delay.

    The settling run's divider enters its first period at a count that may
    lie below zero, so that period is longer than the modulus by extra ring
    edges. The DAC's level reaches the filter dac_delay late, through a
    second-order Pade delay whose two states follow VREG in the state vector.
    """

    def __init__(self, parameters, extra, phase):
        super().__init__(parameters, seed=SEED)
        self.extra = extra
        self.phase = phase
        self.delay = max(float(getattr(parameters, "dac_delay_s", 0.0)), 0.0)
        if self.delay:
            first, second = self.delay / 2, self.delay ** 2 / 12
            w0 = 2 * math.pi * parameters.dac_pole_hz
            wl = 2 * math.pi * parameters.ldo_bandwidth_hz
            matrix = np.zeros((5, 5))
            matrix[:3, :3] = [[0.0, 1.0, 0.0], [-w0 * w0, -w0 / parameters.dac_pole_q, 0.0], [wl, 0.0, -wl]]
            matrix[1, 4] = w0 * w0 * -2 * first / second
            matrix[3, 4] = 1.0
            matrix[4, 3:] = [-1 / second, -first / second]
            drive = np.array([0.0, w0 * w0, 0.0, 0.0, 1.0])
            step = parameters.ref_period_s / STEPS
            block = np.zeros((6, 6))
            block[:5, :5] = matrix * step
            block[:5, 5] = drive * step
            discrete = expm(block)
            self.a_step, self.b_step = discrete[:5, :5], discrete[:5, 5]
            self.state = np.zeros(5)
            self.settled_delay = second

    def _enables(self, start, en_bias, en_ldo, en_dac, en_ring, en_dtc, level):
        super()._enables(start, en_bias, en_ldo, en_dac, en_ring, en_dtc, level)
        if self.delay and self.state.size == 3:
            self.state = np.concatenate([self.state, [self.settled_delay * level, 0.0]])

    def _divider(self, modulus, ring_edges):
        fresh = math.isnan(self.divider.next_edge) and not self.divider.held
        launched = super()._divider(modulus, ring_edges)
        if fresh and not math.isnan(self.divider.next_edge) and self.extra:
            self.divider.next_edge += self.extra
            self.extra = 0
        return launched


def setup_logic(fit):
    """The twin after the settling run's setup writes, one write a setup edge."""
    logic = twin.Twin()
    writes = [(0x1, N_INTEGER), (0x2, FRACTION), (0x3, fit["band"]), (0x4, fit["word"]), (0x5, fit["gain"]),
              (0x6, fit["step"]), (0x7, fit["offset"]), (0x8, 0x1F), (0x9, 0)]
    for _ in range(SETUP_IDLE):
        logic.step(0, 0)
    for address, data in writes:
        logic.write(address, data)
        logic.step(0, 0)
    logic.step(0, 0)
    return logic


def replay(parameters, fit, first_edge, cycles, close_cycle, decisions=None, extra=0, phase=0.0):
    """The model from the settling run's start.

    first_edge is the reference edge of the first closed cycle and cycles
    the closed cycles to run. With decisions the logic takes the run's own
    detector decision in every closed cycle instead of the model's. Returns
    the model's error from the trip point, its own decision, and the gear
    and fine word that stand when each closed cycle's reference edge comes,
    as the settling run's cycle log records them.
    """
    if decisions is not None and len(decisions) != cycles:
        raise BenchError(f"{len(decisions)} decisions for {cycles} closed cycles")
    analog = SettlingAnalog(parameters, extra, phase)
    logic = setup_logic(fit)
    record = dict(error=[], early=[], gear=[], fine_word=[])

    # Model cycle LEAD + r runs from reference edge r with the pins that edge
    # set, and its logic step is edge r + 1, on which a write lands.
    for model_cycle in range(LEAD + first_edge + cycles):
        edge = model_cycle - LEAD
        closed = edge - first_edge
        if edge + 1 == close_cycle:
            logic.write(0x0, 1)
        if -1 <= closed < cycles - 1:
            record["gear"].append(logic.filter.gear)
            record["fine_word"].append(logic.fine_word)
        result = analog.cycle(**logic.outputs().as_arguments())
        early = result.early
        if closed >= 0:
            record["error"].append(result.error_s)
            record["early"].append(early)
            if decisions is not None:
                early = int(decisions[closed])
        logic.step(early, len(result.divider_edges))
    return {key: np.array(value) for key, value in record.items()}, analog.cycle_count


def align(parameters, fit, first_edge, close_cycle, target):
    """First-period extra edges and ring start phase that put the model's first error on target."""
    extra, phase, cpu = 0, 0.0, 0
    error = math.nan
    for _ in range(ALIGN_TRIES):
        record, count = replay(parameters, fit, first_edge, 1, close_cycle, extra=extra, phase=phase)
        cpu += count
        error = float(record["error"][0])
        if not math.isfinite(error):
            raise BenchError("the model found no divider edge at its first closed cycle")
        if abs(error - target) <= ALIGN_TOLERANCE:
            return extra, phase, cpu
        period = 1 / parameters.ring_frequency(parameters.ring_band, parameters.vreg_static(fit["word"] / 64))
        shift = target - error
        whole = round(shift / period)
        extra += whole
        phase -= (shift - whole * period) / period
    raise BenchError(f"the model's first error stays {(error - target) * 1e12:.2f} ps from the run's")


def compare(path, fit, filters, corner, close_cycle, window, loop_delays=None):
    """Driven and free model runs against the settling run's cycle table; prints and returns the figures."""
    table = read_cycles(path)
    parameters = model_parameters(corner, fit, filters, loop_delays)
    edges = np.round((table["t_dtc"] - FIRST_EDGE - 0.5 * T_REF) / T_REF).astype(int)
    if not np.array_equal(edges, edges[0] + np.arange(edges.size)):
        raise BenchError(f"{path}: the closed cycles are not one a reference edge")
    first_edge = int(edges[0])
    if first_edge <= close_cycle:
        raise BenchError(f"{path}: the first closed cycle precedes the close")
    run_error = table["error_from_trip"]
    step = float(run_error[0])
    cycles = run_error.size
    settle = settle_cycles(run_error, window)
    span = cycles if settle is None else settle + 1

    extra, phase, count = align(parameters, fit, first_edge, close_cycle, step)
    driven, simulated = replay(parameters, fit, first_edge, cycles, close_cycle, decisions=table["decision"],
                               extra=extra, phase=phase)
    free, simulated_free = replay(parameters, fit, first_edge, cycles, close_cycle, extra=extra, phase=phase)
    count += simulated + simulated_free

    agreement = largest_difference(driven["error"][:span], run_error[:span], step)
    offset, centred = common_offset(driven["error"][:span], run_error[:span], step)
    difference = driven["error"][:span] - run_error[:span]
    worst = int(np.argmax(np.abs(difference)))
    mismatches = int(np.count_nonzero((driven["fine_word"] != table["fine_word"]) |
                                      (driven["gear"] != table["gear"])))
    free_error = np.nan_to_num(free["error"], nan=math.inf)
    free_settle = settle_cycles(free_error, window)
    figures = dict(agreement_cycles=span, agreement_worst_cycle=worst,
                   agreement_worst_ps=float(difference[worst] * 1e12),
                   agreement_word_mismatches=mismatches,
                   agreement_pct=agreement,
                   agreement_offset_ps=offset * 1e12,
                   agreement_centred_pct=centred,
                   model_free_locked_cycles=measure.locked_cycles(free_error, window),
                   model_free_last_gear_cycles=int(np.count_nonzero(free["gear"] == twin.LAST_GEAR)),
                   model_cycles=count)
    if settle is not None:
        figures["run_settle_cycles"] = settle
    if free_settle is not None:
        figures["model_free_settle_cycles"] = free_settle
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    write_replay(Path(path).with_name("agreement.csv"), table, driven, free)
    return figures


def write_replay(path, table, driven, free):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "run_error_ps", "driven_error_ps", "free_error_ps", "run_decision",
                         "driven_decision", "free_decision", "run_word", "driven_word", "free_word"])
        for cycle in range(table["cycle"].size):
            writer.writerow([cycle, f"{table['error_from_trip'][cycle] * 1e12:.3f}",
                             f"{driven['error'][cycle] * 1e12:.3f}", f"{free['error'][cycle] * 1e12:.3f}",
                             table["decision"][cycle], driven["early"][cycle], free["early"][cycle],
                             table["fine_word"][cycle], driven["fine_word"][cycle], free["fine_word"][cycle]])


# =============================================================================
# DAC filter and LDO at the loop's code
# =============================================================================

def filter_deck(code, expression):
    """AC response of the DAC filter and the LDO, then the DAC's step from code to code + 1.

    Every enable is high and the reference is held low, as in the DAC fit,
    with the fitted ring as load. A current into the DAC's summing node
    gives the filter's pole pair, and VREG over vref the LDO's bandwidth.
    The DAC pins then step at STEP_AT through BRIDGE_RISE and 200 ohm, as
    the logic drives them in the settling run.
    """
    step = code + 1
    lines = ["vsupply supply 0 {vdd}", "rsupply supply vdd 0.5",
             "vrefin  ref_in 0 0", "vdivout div_out 0 0", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    for bit in range(6):
        before, after = ("{vdd}" if code >> bit & 1 else "0"), ("{vdd}" if step >> bit & 1 else "0")
        lines += [f"vd{bit} sd{bit} 0 pwl(0 {before} {STEP_AT:g} {before} {STEP_AT + BRIDGE_RISE:g} {after})",
                  f"rd{bit} sd{bit} ld{bit} 200"]
    lines += ["xcore ref_in ref_clk bbpd_sign div_clk lo lo lo lo lo lo lo lo lo ld5 ld4 ld3 ld2 ld1 ld0 lo "
              "hi hi hi hi div_out vreg dtc_out dith vref vdd 0 kazclk_core",
              f"bload vreg 0 i = {expression}",
              f"iprobe 0 xcore.xdac.fb dc 0 ac {PROBE_CURRENT:g}",
              ".options method=trap",
              ".control",
              "set num_threads=1",
              "op",
              *fits.filter_ac_lines(PROBE_CURRENT),
              f"tran 50p {STEP_STOP:g} 0 {STEP_MAX:g}",
              f"meas tran before find v(vreg) at={STEP_AT:g}",
              f"meas tran after avg v(vreg) from={STEP_STOP - STEP_TAIL:g} to={STEP_STOP:g}",
              "let middle = (before + after)/2",
              f"meas tran half when v(vreg)=middle cross=1 from={STEP_AT:g}",
              "let rise = after - before",
              "let half_s = half",
              'echo "step_v = $&rise"',
              'echo "step_half_s = $&half_s"',
              "rusage time",
              ".endc"]
    return "\n".join(lines)


def model_half_time(filters, stop=STEP_STOP - STEP_AT, grain=0.05e-9):
    """Time for the model's filter and LDO to reach half a level step."""
    w0 = 2 * math.pi * filters["pole_hz"]
    wl = 2 * math.pi * filters["ldo_hz"]
    matrix = np.array([[0.0, 1.0, 0.0], [-w0 * w0, -w0 / filters["pole_q"], 0.0], [wl, 0.0, -wl]])
    block = np.zeros((4, 4))
    block[:3, :3] = matrix * grain
    block[:3, 3] = np.array([0.0, w0 * w0, 0.0]) * grain
    discrete = expm(block)
    state = np.zeros(3)
    count = int(round(stop / grain))
    levels = np.empty(count)
    for index in range(count):
        state = discrete[:3, :3] @ state + discrete[:3, 3]
        levels[index] = state[2]
    final = levels[-int(round(STEP_TAIL / grain)):].mean()
    crossed = np.flatnonzero(levels >= final / 2)
    if crossed.size == 0:
        raise BenchError("the model's filter never reaches half its step")
    index = int(crossed[0])
    below = levels[index - 1] if index else 0.0
    return grain * (index + (final / 2 - below) / (levels[index] - below))


def start_filters(folder, fit):
    expression = fits.load_expression(fit["level"], fit["draw"])
    return fits.Deck(folder, "filters", filter_deck(fit["word"] >> 6, expression),
                     [ROOT / "circuits/kazclk.sp"])


def finish_filters(deck):
    """Filter and LDO figures, and the DAC's delay beyond them.

    The DAC's switches and their drive come before the summing node, so
    the AC response leaves them out; the delay is the step's half time on
    transistors less the model's half time for the same filter and LDO.
    """
    figures = deck.finish()
    filters = {name: fits.figure(figures, name, deck.name) for name in ("pole_hz", "pole_q", "ldo_hz")}
    if fits.figure(figures, "step_v", deck.name) <= 0:
        raise BenchError("the DAC step did not raise VREG")
    half = fits.figure(figures, "step_half_s", deck.name) - STEP_AT
    filters["dac_delay_s"] = half - model_half_time(filters)
    for name, value in filters.items():
        print(f"filter_{name} = {value:.6g}")
    return filters


# =============================================================================
# DTC delay at the loop's own codes
# =============================================================================

def loop_codes(fit):
    """DTC codes of the closed loop at N.F = 17.25 with the preset gain, one a residue of the accumulator."""
    codes = set()
    residue = 0xFFFF
    for _ in range(1 << 16):
        residue = (residue + FRACTION) & 0xFFFF
        code = twin.dtc_code(True, residue, fit["gain"], fit["step"], fit["offset"])[:2]
        if code in codes:
            break
        codes.add(code)
    return sorted(codes)


def dtc_code_deck(vdd, codes):
    """The DTC fit's circuit, measured at the given codes in the same way."""
    body = fits.dtc_deck(vdd)
    marker = body.find(".options method=trap")
    if marker < 0:
        raise BenchError("the DTC fit deck has changed; its circuit can no longer be reused")
    lines = [body[:marker].rstrip(), ".options method=trap", ".control", "set num_threads=1"]
    for coarse, fine in codes:
        lines += [f"alter vc{bit} dc = {vdd if coarse >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"alter vf{bit} dc = {vdd if fine >> bit & 1 else 0}" for bit in range(6)]
        lines += ["tran 5p 14n 0 50p",
                  "let half = 0.5*v(vdd)[0]",
                  "meas tran delay trig v(ref) val=$&half rise=1 targ v(out) val=$&half rise=1",
                  f'echo "dtc_loop_{coarse}_{fine} = $&delay"',
                  "destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def start_loop_codes(folder, vdd, fit):
    """DTC deck at the loop's codes, leaving out fine code 0, which the DTC fit measured at every tap.

    Returns the deck, None when no code is left, and every loop code.
    """
    codes = loop_codes(fit)
    fresh = [code for code in codes if code[1] != 0]
    deck = fits.Deck(folder, "dtc_loop", dtc_code_deck(vdd, fresh)) if fresh else None
    return deck, codes


def finish_loop_codes(deck, codes, taps):
    """DTC delay at each loop code, from the deck or, at fine code 0, from the fit's taps."""
    figures = deck.finish() if deck is not None else {}
    if len(taps) != 8:
        raise BenchError(f"the DTC fit gave {len(taps)} taps, not 8")
    delays = {}
    for coarse, fine in codes:
        if fine == 0:
            delays[(coarse, fine)] = float(taps[coarse])
        elif deck is None:
            raise BenchError(f"no DTC deck for the loop code {coarse}, {fine}")
        else:
            delays[(coarse, fine)] = fits.figure(figures, f"dtc_loop_{coarse}_{fine}", deck.name)
    for (coarse, fine), delay in delays.items():
        print(f"dtc_loop_{coarse}_{fine}_ps = {delay * 1e12:.2f}")
    return delays
