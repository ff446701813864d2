# =============================================================================
# locked.py  whole transistor deck started in lock
# =============================================================================
"""Detector errors are t_div - t_dtc throughout, a late divider edge positive."""
import math
import os
import re
import resource
from pathlib import Path

import numpy as np

from kazclk import fits, measure, replay, settling, twin
from kazclk.agreement import model_half_time, model_parameters
from kazclk.settling import first_code_step
from kazclk.cosim import (F_REF, F_TARGET, FIRST_EDGE, FRACTION, N_INTEGER, PINS, PRESETS, ROOT, T_REF, BenchError,
                          collect, compile_logic, held_pins, launch, raw_table, write_deck)

CYCLES_PER_REF = N_INTEGER + FRACTION / 65536

# filter gains by gear as the logic holds them: proportional in fine LSB, integral in 1/64 LSB
GAINS = twin.GAINS
LAST_GEAR = max(GAINS)
INTEGRAL_LOW = twin.INTEGRAL_LOW
INTEGRAL_HIGH = twin.INTEGRAL_HIGH

COUNTER_LAG = 3                         # reference edges from a divider edge to its logged count
COUNTER_WIDTH = 12

LOG_COLUMNS = ("cycle", "time_ns", "fine_word", "gear", "dac_d", "dac_dith", "bbpd_q", "div_p",
               "div_rst", "dtc_c", "dtc_f", "edges")


class LogicLog:
    """The logic's cycle log: one row a rising reference edge, values before that edge."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        rows = []
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if not line.strip():
                continue
            tokens = line.split()
            if len(tokens) != len(LOG_COLUMNS):
                raise BenchError(f"{path}:{number}: {len(tokens)} fields, expected {len(LOG_COLUMNS)}")
            try:
                rows.append([float(tokens[1])] + [int(token) for token in tokens[:1] + tokens[2:]])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number in {line!r}") from None
        if not rows:
            raise BenchError(f"{path} is empty")
        table = np.array(rows)
        self.time = table[:, 0] * 1e-9
        if np.any(np.diff(self.time) <= 0):
            raise BenchError(f"{path}: times not increasing")
        for index, name in enumerate(LOG_COLUMNS[:1] + LOG_COLUMNS[2:], start=1):
            setattr(self, name, table[:, index].astype(int))

    def __len__(self):
        return self.time.size

    def row_at(self, moment):
        """Index of the row whose rising edge lies within half a reference period of moment."""
        index = int(np.argmin(np.abs(self.time - moment)))
        if abs(self.time[index] - moment) > T_REF / 2:
            raise BenchError(f"no logged reference edge near {moment * 1e9:.3f} ns")
        return index


# -----------------------------------------------------------------------------
# Divider count
# -----------------------------------------------------------------------------

def divider_counts(ring_edges, divider_edges):
    """Ring cycles in each divider period, between consecutive divider edges.

    Each boundary is placed half a ring period after the ring edge that
    launched the divider edge, found from the median delay, so a few tens of
    ps of wander in that delay cannot move a ring edge across it.
    """
    ring = np.asarray(ring_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    if ring.size < 3 or divider.size < 2:
        raise BenchError(f"{ring.size} ring edges and {divider.size} divider edges are too few to count")
    if np.any(np.diff(ring) <= 0) or np.any(np.diff(divider) <= 0):
        raise BenchError("edge times must be increasing")
    if divider[0] <= ring[0] or divider[-1] >= ring[-1]:
        raise BenchError("divider edges must lie inside the ring edges")

    period = float(np.median(np.diff(ring)))
    launch_index = np.searchsorted(ring, divider) - 1
    delay = float(np.median(divider - ring[launch_index]))
    boundaries = divider - delay + period / 2
    return np.diff(np.searchsorted(ring, boundaries))


def count_errors(ring_edges, divider_edges, expected):
    """Divider periods whose ring-cycle count differs from the modulus sent for them.

    expected holds one modulus for each divider edge but the last, the value
    on the divider's modulus pins when that edge fell, which the divider takes
    for the period the edge starts.
    """
    counts = divider_counts(ring_edges, divider_edges)
    expected = np.asarray(expected, dtype=int)
    if expected.size != counts.size:
        raise BenchError(f"{expected.size} moduli for {counts.size} divider periods")
    return int(np.count_nonzero(counts != expected)), counts


def counter_errors(counted, references, divider_edges, lag=COUNTER_LAG, width=COUNTER_WIDTH):
    """Log rows whose advance of the logic's edge counter differs from the divider edges at div_clk.

    Row k holds the count of divider edges before reference edge k - lag,
    because two synchroniser flops and the output register lie between the
    Gray counter and the log, which reads before edge k's update. Rows are
    judged from the lag-th on, each against that first judged row. Returns
    the rows judged and the rows that disagree.
    """
    counted = np.asarray(counted, dtype=int)
    references = np.asarray(references, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    if counted.size != references.size:
        raise BenchError(f"{counted.size} logged counts for {references.size} reference edges")
    if references.size < lag + 2:
        raise BenchError(f"{references.size} reference edges are too few for a counter lag of {lag}")
    if divider.size == 0:
        raise BenchError("no divider edge at div_clk")
    if np.any(np.diff(references) <= 0) or np.any(np.diff(divider) <= 0):
        raise BenchError("edge times must be increasing")
    rows = np.arange(lag, references.size)
    seen = np.searchsorted(divider, references[rows - lag])
    advance = (counted[rows] - counted[rows[0]]) % (1 << width)
    return rows.size, int(np.count_nonzero(advance != seen - seen[0]))


# -----------------------------------------------------------------------------
# Detector sign and fine-word move
# -----------------------------------------------------------------------------

def filter_moves(fine_words, gears, preset):
    """Direction of each fine-word update, rebuilt from the logged words.

    The integrator starts at the preset word, and each update must land on
    exactly one of the two words that the filter prepares from its state,
    integral + Ki + Kp or integral - Ki - Kp. Returns +1 (up), -1 (down) or 0
    (neither, a garbled update) for every word after the first that differs
    from the preset.
    """
    words = np.asarray(fine_words, dtype=int)
    gears = np.asarray(gears, dtype=int)
    if words.size != gears.size:
        raise BenchError("fine words and gears differ in length")
    moved = np.flatnonzero(words != preset)
    if moved.size == 0:
        raise BenchError("the fine word never left its preset")

    first = int(moved[0])
    integral = preset << 6
    moves = []
    for index in range(first, words.size):
        gear = int(gears[index - 1])
        if gear not in GAINS:
            raise BenchError(f"gear {gear} in a closed cycle")
        kp, ki = GAINS[gear]
        up = min(integral + ki, INTEGRAL_HIGH)
        down = max(integral - ki, INTEGRAL_LOW)
        if words[index] == (up >> 6) + kp:
            moves.append(1)
            integral = up
        elif words[index] == (down >> 6) - kp:
            moves.append(-1)
            integral = down
        else:
            moves.append(0)
    return first, np.array(moves, dtype=int)


def sign_errors(errors, early, moves, trip, band):
    """Cycles whose decision or fine-word move disagrees with the edge order.

    errors are t_div - t_dtc per cycle (nan without a divider edge), early
    the detector's decision as the logic captured it (True: divider early),
    and moves the fine-word move that decision caused (+1 up, -1 down). The
    edge order is judged against the trip point: further than band below it
    the divider is early, further than band above it late, and inside the
    band every decision is accepted. A move must follow its decision in every
    cycle.
    """
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early, dtype=bool)
    moves = np.asarray(moves, dtype=int)
    if not errors.size == early.size == moves.size:
        raise BenchError(f"{errors.size} errors, {early.size} decisions and {moves.size} moves")
    if band < 0 or not math.isfinite(trip):
        raise BenchError("the offset band needs a finite trip point and a band of at least 0")

    judged = np.isfinite(errors) & (np.abs(errors - trip) > band)
    order_early = errors < trip
    wrong_decision = judged & (early != order_early)
    wrong_move = moves != np.where(early, -1, 1)
    flags = wrong_decision | wrong_move
    return int(np.count_nonzero(flags)), flags


# -----------------------------------------------------------------------------
# Saved state
# -----------------------------------------------------------------------------

# Nodes held by the bench's own sources take no initial condition.
SOURCE_NODES = ("v(supply)", "v(osc)")


def write_state(vectors, row, ic_path, label):
    """Write a row of node voltages as .ic lines and return them by name.

    Internal device nodes (names with #) are left to the operating point,
    which solves them with every circuit node held.
    """
    row = np.asarray(row, dtype=float)
    nodes = [(column, name) for column, name in enumerate(vectors)
             if name.startswith("v(") and "#" not in name and name not in SOURCE_NODES]
    if not nodes or not np.all(np.isfinite(row)):
        raise BenchError(f"no usable state in {label}")
    lines = [f"* state of {label}", ".ic"]
    lines += [f"+ {name}={row[column]:.12g}" for column, name in nodes]
    Path(ic_path).write_text("\n".join(lines) + "\n")
    return {name[2:-1]: float(row[column]) for column, name in nodes}


def save_state(raw_path, moment, ic_path):
    """Write the node voltages of the last time point at or before moment as .ic lines.

    Returns that point's time and its node voltages by name.
    """
    vectors, table = raw_table(raw_path)
    time = np.asarray(table[:, 0])
    index = int(np.searchsorted(time, moment, side="right")) - 1
    if index < 0:
        raise BenchError(f"{raw_path}: no time point before {moment * 1e9:.3f} ns")
    label = f"{Path(raw_path).name} at {time[index]:.15g} s"
    return float(time[index]), write_state(vectors, table[index], ic_path, label)


def save_operating_point(raw_path, ic_path):
    """Write the node voltages of an operating point as .ic lines and return them."""
    vectors, table = raw_table(raw_path, transient=False)
    return write_state(vectors, table[0], ic_path, f"the operating point in {Path(raw_path).name}")


def held_from_state(voltages, vdd):
    """The logic pins at a saved state, as the integer the logic holds until its presets are in."""
    value = 0
    for pin in PINS:
        level = voltages.get(f"l_{pin}")
        if level is None:
            raise BenchError(f"the saved state has no node l_{pin}")
        value = (value << 1) | (level > vdd / 2)
    return value


# -----------------------------------------------------------------------------
# Core operating point
# -----------------------------------------------------------------------------

FILTER_PROBE   = 2.5e-6                 # AC current into the DAC summing node
DITHER_AT      = 5e-9                   # dither-unit step of the loaded core
DITHER_STOP    = 185e-9
DITHER_TAIL    = 40e-9                  # the model's settled level is averaged over as long a tail
DITHER_MAX     = 0.2e-9
BRIDGE_RISE    = 80e-12                 # edge of the logic's pins

# core ports that are named nodes of the whole deck's top
CORE_PORTS = {"vreg": "xip.vreg", "dtc_out": "xip.dtc_out", "dith": "xip.dith", "vref": "xip.vref"}


def pin_level(held, pin, vdd):
    return vdd if held >> (len(PINS) - 1 - PINS.index(pin)) & 1 else 0.0


def core_deck(held, vdd, load):
    """Operating point of the core alone (bias, DAC, filters, LDO, DTC, detector) at the held pins.

    The core holds no bistable loop once the reference is still, so Newton
    converges here where the whole deck stalls. The LDO is unloaded, as it is
    with the ring off. The fitted ring current is then switched onto VREG
    for the AC response of the DAC filter and the LDO, and for a step of the
    dither unit, as the logic drives it, that gives the DAC's own delay.
    """
    if pin_level(held, "dac_dith", vdd):
        raise BenchError("the core's dither unit must start off for its step")
    lines = [".param ringload=0",
             "vsupply supply 0 {vdd}", "rsupply supply vdd 0.5",
             "vosc osc 0 0", "rosc osc ref_in 50", "cpad ref_in 0 2p",
             "vdivout held_div 0 0", "rdivout held_div div_out 200"]
    for pin in settling.CORE_PINS:
        level = f"{pin_level(held, pin, vdd):g}"
        if pin == "dac_dith":
            level = f"pwl(0 0 {DITHER_AT:g} 0 {DITHER_AT + BRIDGE_RISE:g} {vdd:g})"
        lines += [f"v_{pin} o_{pin} 0 {level}", f"rlog_{pin} o_{pin} l_{pin} 200"]
    lines += ["xcore ref_in ref_clk bbpd_sign div_clk " + " ".join(f"l_{pin}" for pin in settling.CORE_PINS)
              + " div_out vreg dtc_out dith vref vdd 0 kazclk_core",
              f"bload vreg 0 i = {{ringload}}*{load}",
              f"iprobe 0 xcore.xdac.fb dc 0 ac {FILTER_PROBE:g}",
              ".options method=trap klu",
              ".control", "set num_threads=1", "op", "set filetype=binary", "write core.raw",
              "alterparam ringload=1", "reset",
              *fits.filter_ac_lines(FILTER_PROBE),
              f"tran 50p {DITHER_STOP:g} 0 {DITHER_MAX:g}",
              f"meas tran before find v(vreg) at={DITHER_AT:g}",
              f"meas tran after avg v(vreg) from={DITHER_STOP - DITHER_TAIL:g} to={DITHER_STOP:g}",
              "let middle = (before + after)/2",
              f"meas tran half when v(vreg)=middle cross=1 from={DITHER_AT:g}",
              "let rise = after - before",
              "let half_s = half",
              'echo "step_v = $&rise"',
              'echo "step_half_s = $&half_s"',
              "rusage time",
              ".endc"]
    return "\n".join(lines)


def whole_deck_node(name):
    """The whole deck's node for a node of the core deck, or None for the core deck's own sources."""
    if name.startswith("xcore."):
        return "xip." + name
    if name in CORE_PORTS:
        return CORE_PORTS[name]
    if name in ("vdd", "ref_in", "ref_clk", "bbpd_sign") or name.startswith("l_"):
        return name
    return None


def core_state(folder, held, vdd, ic_path, load):
    """Solve the core's operating point and write its node voltages as the whole deck's .ic lines.

    Returns the CPU seconds and the filter figures of the loaded core.
    """
    deck = fits.Deck(folder, "core", core_deck(held, vdd, load), [ROOT / "circuits/kazclk.sp"])
    figures = deck.finish()
    vectors, table = raw_table(folder / "core.raw", transient=False)
    nodes = {}
    for column, vector in enumerate(vectors):
        name = vector[2:-1] if vector.startswith("v(") and vector.endswith(")") else vector
        target = None if "#" in name else whole_deck_node(name)
        if target:
            nodes[target] = float(table[0, column])
    if "xip.vreg" not in nodes or not all(math.isfinite(value) for value in nodes.values()):
        raise BenchError(f"no usable core operating point in {folder / 'core.raw'}")
    lines = ["* operating point of the core alone", ".ic"]
    lines += [f"+ v({name})={value:.12g}" for name, value in sorted(nodes.items())]
    Path(ic_path).write_text("\n".join(lines) + "\n")
    filters = {name: fits.figure(figures, name, "core") for name in ("pole_hz", "pole_q", "ldo_hz")}
    if fits.figure(figures, "step_v", "core") <= 0:
        raise BenchError("the dither unit's step did not raise VREG")
    half = fits.figure(figures, "step_half_s", "core") - DITHER_AT
    filters["dac_delay_s"] = half - model_half_time(filters, stop=DITHER_STOP - DITHER_AT)
    print(f"core_op_cpu_s = {deck.seconds:.1f}")
    print(f"core_vreg_v = {nodes['xip.vreg']:.5f}")
    for name, value in filters.items():
        print(f"filter_{name} = {value:.6g}")
    return deck.seconds, filters


# -----------------------------------------------------------------------------
# Edges and phase
# -----------------------------------------------------------------------------

def rising(time, value, vdd):
    return measure.crossings(time, value, vdd / 2, "rise", hysteresis=0.05 * vdd)


def falling(time, value, vdd):
    return measure.crossings(time, value, vdd / 2, "fall", hysteresis=0.05 * vdd)


def ring_phase(edges, moments):
    """Ring phase in cycles at each moment, by interpolation between edges."""
    edges = np.asarray(edges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if edges.size < 2 or np.any(moments < edges[0]) or np.any(moments > edges[-1]):
        raise BenchError("a phase was asked for outside the ring edges")
    return np.interp(moments, edges, np.arange(edges.size, dtype=float))


def mean_frequency(edges, start, stop):
    """Average ring frequency between two moments, from the phase at each."""
    if stop <= start:
        raise BenchError("the frequency window is empty")
    first, last = ring_phase(edges, [start, stop])
    return (last - first) / (stop - start)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

GMIN           = 1e-10                  # 0.1 nS at every junction, as in every run of the bench
QUIET          = 5e-6                   # digital blocks settle from 0 V with the core at its operating point
QUIET_STEP     = 50e-9
OPEN_STEP      = 20e-12
CLOSED_STEP    = 1 / (F_TARGET * 200)   # 200 time steps a ring cycle
OPEN_CYCLES    = 5                      # ring start on a preloaded VREG
STILL_CYCLES   = 12                     # after a code step, 0.65^12 of it left at ss where no tail is resolved
SETTLE_CYCLES  = 6                      # from a still code to the lock word without a measured tail
SETTLE_MIN     = 4
SETTLE_MAX     = 10
SETTLE_RESIDUE = 0.25                   # fine LSB of the step left at the closed run's start
MEASURE_CYCLES = 2                      # VREG means printed for each still run
TAIL_CYCLES    = 3                      # cycle values of a settling tail
TAIL_NOISE     = 100e3                  # Hz, about three times a 20 ps cycle's frequency scatter
SAVE_LEAD      = 8e-9                   # before a rising reference edge, in the reference's low phase
METER_LEAD     = 2.5e-9                 # from a save point to the window of the step ratio, past one ring period at 450 MHz
CLOSED_CYCLES  = 25
SHIFT_LIMIT    = 3e-9                   # earliest reference shift, which keeps the logic's setup clear
HANDOVER_REACH = 56e-9                  # settle run past its save point, beyond every divider edge a shift takes
EDGE_SPARE     = 2.5e-9                 # past a frequency window, two ring edges at least
PAIR_LIMIT     = 0.5e-9                 # an edge of one step paired with the other step's
STILL_ATTEMPTS = 2
SIGN_BAND      = 5e-12
LOCK_WINDOW    = 50e-12
TIE_CYCLES     = 20
POLY_OHMS      = 48.2                   # res_generic_po per square at w = 1 um, typical

PROBES = ["xip.ck", "xip.dtc_out", "xip.div_out", "div_clk", "clk_out", "ref_clk", "bbpd_sign", "xip.vreg",
          "xip.dith"]
DAC_PINS = ["dac_d5", "dac_d4", "dac_d3", "dac_d2", "dac_d1", "dac_d0", "dac_dith"]


def pin_mask(names):
    """The logic pins named, as a mask in the order of the logic's pin word."""
    return sum(1 << (len(PINS) - 1 - PINS.index(name)) for name in names)


def still_pins(code):
    """DAC pins held at a code with the dither unit off, as the logic's pin word."""
    if not 0 <= code <= 63:
        raise BenchError(f"DAC code {code} outside 0 to 63")
    return sum(1 << (len(PINS) - 1 - PINS.index(f"dac_d{bit}")) for bit in range(6) if code >> bit & 1)


def preload(level, current):
    """A kit poly resistor from VREG that draws the ring's current at its level.

    The quiet run has the ring off, so without it the LDO starts the open
    run unloaded and VREG falls by tens of mV when the ring starts.
    """
    if not level > 0 or not current > 0:
        raise BenchError(f"preload at {level:.4g} V and {current:.4g} A is not positive")
    length = level / current / POLY_OHMS
    return [f"* preload of the ring's current, {level / current:.0f} ohm",
            f"xpreload xip.vreg 0 sky130_fd_pr__res_generic_po w=1 l={length:.3f}"]


class Run:
    """One ngspice run of the whole deck with the logic, in its own folder.

    The divider runs free in every run. An open run holds the DTC at the code
    of the first closed edge, so its DTC edges are the ones the closed run
    will see at that edge. still holds the DAC at a code with the dither unit
    off, so that its frequency can be read in one modulus period.
    """

    def __init__(self, bench, name, word, *, step, stop, first_edge, start=None, close=False, raw=False,
                 hold=False, initial=None, still=None, extra=(), top=None):
        self.bench, self.name, self.word = bench, name, word
        self.folder = bench.folder / name
        self.first_edge, self.close, self.hold = first_edge, close, hold
        self.replayed = start["replayed"] if start else 0
        preset = bench.preset
        offset = preset["offset"] if close else bench.open_offset()
        low = ["div_rst", "en_ring"] if hold else ["div_rst"]
        parameters = dict(bench.ratio, FAST_CYCLES=self.replayed - (1 if close else 0),
                          CLOSE_IN_SETUP=int(close), START_GEAR=LAST_GEAR if close else 0,
                          LOW_PINS=pin_mask(low), HOLD_ALL=int(hold))
        if still is not None:
            parameters.update(KEEP_PINS=pin_mask(DAC_PINS), KEPT=still_pins(still))
        held = None
        if start:
            held = start["held"]
            parameters.update(HELD=held, MASK=held)
        compiled = compile_logic(self.folder, name, preset, word, offset, extra_parameters=parameters)
        self.held = compiled if held is None else held
        write_deck(self.folder, name, self.held, stop, bench.vdd, PROBES, step=step, first_edge=first_edge,
                   state=start["state"] if start else initial, raw=raw, gmin=GMIN, uic=initial is not None,
                   extra=extra, top=top)
        self.process = launch(self.folder, name)

    def finish(self):
        time, values, self.points, self.seconds = collect(self.folder, self.name, self.process, PROBES)
        text = (self.folder / f"{self.name}.log").read_text()
        transient = re.search(r"Transient analysis time\s*=\s*([0-9.]+)", text)
        self.op_seconds = self.seconds - float(transient[1]) if transient else math.nan
        self.time, self.values = time, values
        self.log = None if self.hold else LogicLog(self.folder / "logic.log")
        self.ring = rising(time, values["xip.ck"], self.bench.vdd)
        self.bench.account(self)
        return self

    def edges(self, probe, edge="rise"):
        find = rising if edge == "rise" else falling
        return find(self.time, self.values[probe], self.bench.vdd)

    def reference_edge(self, cycles):
        """Time of the rising reference edge after this many of the run's own cycles."""
        return self.first_edge + cycles * T_REF

    def vreg_means(self, cycles):
        """Mean VREG over each of the run's last reference cycles before the edge after cycles."""
        stop = self.reference_edge(cycles)
        time, vreg = self.time, self.values["xip.vreg"]
        means = []
        for begin in stop - T_REF * np.arange(MEASURE_CYCLES, 0, -1):
            inside = (time >= begin) & (time <= begin + T_REF)
            means.append(float(np.trapezoid(vreg[inside], time[inside]) / np.ptp(time[inside])))
        return means


class Bench:

    def __init__(self):
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        if self.corner not in PRESETS:
            raise BenchError(f"no presets for corner {self.corner}")
        self.preset = dict(PRESETS[self.corner])
        self.ratio = {}                 # logic parameters of a ratio other than N.F = 17.25
        self.points = 0
        self.seconds = 0.0

    def open_offset(self):
        """DTC code of the first closed edge, which the open runs hold."""
        return self.preset["offset"] + first_code_step(self.preset, self.ratio.get("FRACTION", FRACTION))

    def account(self, run):
        self.points += run.points
        self.seconds += run.seconds
        print(f"run_{run.name}_cpu_s = {run.seconds:.1f}")
        print(f"run_{run.name}_op_s = {run.op_seconds:.1f}")
        print(f"run_{run.name}_points = {run.points}")

    def cold_run(self, code, load, ring_current):
        """Open run at a still DAC code from the core's operating point.

        The whole deck's operating point stalls on its latches, while the
        core's converges in seconds with every filter at its DC level. The
        quiet run starts from the core's state with every other node at 0 V
        (uic), the ring off, the reference still, the pins held and VREG
        preloaded, and lets the ring, divider, buffers and LDO settle.
        ring_current, the fitted ring current as an expression of VREG,
        loads the core for its filter figures.
        """
        word = code << 6
        held = held_pins(dict(self.preset, offset=self.open_offset()), word)
        initial = self.folder / "state_core.ic"
        seconds, self.filters = core_state(self.folder / "core", held, self.vdd, initial, ring_current)
        self.seconds += seconds
        quiet = Run(self, "quiet", word, step=QUIET_STEP, stop=QUIET, first_edge=1.0, raw=True, hold=True,
                    initial=initial, extra=load).finish()
        start = self.restart_point(quiet, QUIET)
        start.update(replayed=0, first_edge=FIRST_EDGE)
        return self.still_run("open", start, code, OPEN_CYCLES)

    def still_run(self, name, start, code, cycles):
        """Open run at a still DAC code, one reference period past just after its save point."""
        stop = start["first_edge"] + cycles * T_REF - SAVE_LEAD + METER_LEAD + T_REF + EDGE_SPARE
        run = Run(self, name, code << 6, step=OPEN_STEP, stop=stop, first_edge=start["first_edge"], start=start,
                  raw=True, still=code)
        run.cycles = cycles
        return run

    def meter_run(self, source, code):
        """One reference period of a still run again at the closed run's step, from just after its save point."""
        start = self.restart_point(source, source.reference_edge(source.cycles) - SAVE_LEAD)
        stop = start["first_edge"] - SAVE_LEAD + METER_LEAD + T_REF + EDGE_SPARE
        return Run(self, f"meter_{code}", code << 6, step=CLOSED_STEP, stop=stop, first_edge=start["first_edge"],
                   start=start, still=code)

    def settle_run(self, source, word, cycles):
        """Open run at the lock word from a source's save point, on past its own save point.

        Past the save point it holds the divider edge that the closed run
        starts on, for the reference shift.
        """
        start = self.restart_point(source, source.reference_edge(source.cycles) - SAVE_LEAD)
        stop = start["first_edge"] + cycles * T_REF - SAVE_LEAD + HANDOVER_REACH
        run = Run(self, f"settle_{word}", word, step=OPEN_STEP, stop=stop,
                  first_edge=start["first_edge"], start=start, raw=True)
        run.cycles = cycles
        return run

    def closed_run(self, name, start, word, shift, cycles):
        first_edge = start["first_edge"] + shift
        stop = first_edge + cycles * T_REF + 11e-9
        return Run(self, name, word, step=CLOSED_STEP, stop=stop, first_edge=first_edge, start=start, close=True)

    def restart_point(self, source, save):
        """State, held pins, first reference edge and replay count of a restart at save."""
        state = self.folder / f"state_{source.name}.ic"
        moment, voltages = save_state(source.folder / f"{source.name}.raw", save, state)
        cycles = 0 if source.hold else int(np.count_nonzero(source.log.time < moment))
        first_edge = source.reference_edge(cycles) - moment
        return dict(state=state, held=held_from_state(voltages, self.vdd), first_edge=first_edge,
                    replayed=source.replayed + cycles, moment=moment)


# -----------------------------------------------------------------------------
# Hand-over and closed-run figures
# -----------------------------------------------------------------------------

def reference_shift(dtc_edge, divider_edges, trip, earliest=-SHIFT_LIMIT):
    """Shift of the reference that puts a divider edge at the trip point after the DTC edge.

    A later reference moves the DTC edge later by the same time, while the
    free-running divider keeps its edges, so the error t_div - t_dtc falls by
    the shift. The divider edge taken is the first that needs a shift of at
    least earliest.
    """
    shifts = np.asarray(divider_edges, dtype=float) - dtc_edge - trip
    usable = shifts[shifts >= earliest]
    if usable.size == 0:
        raise BenchError("no divider edge late enough for the DTC edge at hand-over")
    return float(usable.min())


def cycle_table(ref_rises, ref_falls, dtc_edges, divider_edges, sign_time, sign_value, vdd):
    """One row a reference cycle: reference edge, DTC edge, detector error and captured decision.

    The decision is the sign level at the falling reference edge after the
    DTC edge, where the logic samples it. A cycle with no divider edge within
    half a reference period of its DTC edge has a nan error.
    """
    rows = []
    dtc = np.asarray(dtc_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    falls = np.asarray(ref_falls, dtype=float)
    for reference in ref_rises:
        following = dtc[(dtc > reference) & (dtc < reference + T_REF / 2)]
        if following.size == 0:
            break
        edge = following[0]
        capture = falls[falls > edge]
        if capture.size == 0 or capture[0] > reference + T_REF:
            break
        error = math.nan
        if divider.size:
            nearest = divider[np.argmin(np.abs(divider - edge))]
            if abs(nearest - edge) <= T_REF / 2:
                error = nearest - edge
        level = float(np.interp(capture[0], sign_time, sign_value))
        rows.append((reference, edge, error, level > vdd / 2))
    if not rows:
        raise BenchError("no complete reference cycle in the closed run")
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3].astype(bool)


def locked_window(errors, trip, window=LOCK_WINDOW, cycles=TIE_CYCLES):
    """Edges that bound the last whole cycles of the trailing run within window of the trip point.

    errors holds one value a reference edge, and a cycle runs from its edge
    to the next. Returns (first, last), the indices of the window's first
    and closing edge, cycles apart, when the trailing locked run holds all
    cycles + 1 of them, else None.
    """
    errors = np.asarray(errors, dtype=float)
    relative = np.where(np.isfinite(errors), errors - trip, math.inf)
    locked = measure.locked_cycles(relative, window)
    if locked < cycles + 1:
        return None
    return errors.size - 1 - cycles, errors.size - 1


def window_edges(outputs, start, stop, cycles=TIE_CYCLES):
    """Output edges from start up to stop, which must be cycles reference periods apart."""
    if abs(stop - start - cycles * T_REF) > T_REF / 4:
        raise BenchError(f"the TIE window spans {(stop - start) / T_REF:.2f} reference periods, not {cycles}")
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size == 0 or outputs[-1] < stop:
        raise BenchError("the output edges end inside the TIE window")
    return outputs[(outputs >= start) & (outputs < stop)]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def still_lock_word(readings, gain, target=F_TARGET):
    """Fine word of lock from readings of the ring at still DAC codes.

    readings holds (code, frequency at the closed step) in the order taken.
    The word is found from the reading nearest the target, with the slope of
    the last two readings when they lie at different codes and that slope
    is within a factor of two of gain (Hz a fine LSB), else with gain.

    The bench takes its second reading at the code the first estimate falls
    in, so that two readings bracket the word and the secant spans the code
    step the word crosses, carries with their DNL included.
    """
    if not readings:
        raise BenchError("no still-code reading")
    if not gain > 0:
        raise BenchError(f"ring gain {gain:.4g} Hz a fine LSB is not positive")
    for code, frequency in readings:
        if not 0 <= code <= 63 or not frequency > 0:
            raise BenchError(f"reading {frequency:.6g} Hz at code {code} is not usable")
    slope = gain
    if len(readings) > 1:
        (first, low), (second, high) = readings[-2:]
        if first != second:
            secant = (high - low) / ((second - first) * 64)
            if gain / 2 <= secant <= gain * 2:
                slope = secant
    code, frequency = min(readings, key=lambda reading: abs(reading[1] - target))
    return code * 64 + (target - frequency) / slope


def settled_value(values, noise=TAIL_NOISE):
    """Final value of a run settling geometrically, and the ratio a cycle, from its last three cycle values.

    A still run after a code step has not settled, and its cycle values
    close in by a near-constant ratio a cycle (about 0.5 at tt, 0.65 at ss).
    The tail x + d r / (1 - r) is added when the last two changes have the
    same sign, a ratio below 0.9 and a last change above noise; otherwise
    the mean of the last two values is taken and the ratio is None.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise BenchError("a settling tail needs three finite cycle values")
    first, last = np.diff(values[-3:])
    if abs(last) > noise and first * last > 0 and last / first < 0.9:
        ratio = last / first
        return float(values[-1] + last * ratio / (1 - ratio)), float(ratio)
    return float(np.mean(values[-2:])), None


def settle_cycles(step, ratio):
    """Cycles for VREG to close a word step to within SETTLE_RESIDUE, at a settling ratio a cycle."""
    if ratio is None:
        return SETTLE_CYCLES
    if not 0 < ratio < 1:
        raise BenchError(f"settling ratio {ratio:.3g} a cycle is not between 0 and 1")
    if abs(step) <= SETTLE_RESIDUE:
        return SETTLE_MIN
    cycles = math.ceil(math.log(abs(step) / SETTLE_RESIDUE) / math.log(1 / ratio))
    return min(max(cycles, SETTLE_MIN), SETTLE_MAX)


def reading_end(source):
    """End of a still run's reading window, one reference period from just after its save point."""
    return source.reference_edge(source.cycles) - SAVE_LEAD + METER_LEAD + T_REF


def still_reading(source, meter, ratio=None):
    """Settled ring frequency of a still run at the closed step, and the step ratio.

    The frequency over each of the source's last reference periods up to
    the reading window's end is taken at the open step, and their settled
    value is scaled by the ratio of the two steps. The settling ratio a
    cycle of the tail, or None, is returned too. The ratio is taken over
    the window, which the meter run repeats, unless it is given from an
    earlier reading (it held within 10 ppm between codes at tt and ss).
    """
    stop = reading_end(source)
    if ratio is None:
        moment = source.reference_edge(source.cycles) - meter.first_edge
        coarse = mean_frequency(source.ring, stop - T_REF, stop)
        fine = mean_frequency(meter.ring, stop - T_REF - moment, stop - moment)
        ratio = fine / coarse
    cycles = [mean_frequency(source.ring, stop - (index + 1) * T_REF, stop - index * T_REF)
              for index in range(TAIL_CYCLES - 1, -1, -1)]
    settled, tail = settled_value(cycles)
    return settled * ratio, ratio, tail


def paired_offsets(coarse, fine, limit=PAIR_LIMIT):
    """fine - coarse for each fine edge with a coarse edge within limit."""
    coarse = np.asarray(coarse, dtype=float)
    offsets = []
    for edge in np.asarray(fine, dtype=float):
        if coarse.size:
            nearest = coarse[np.argmin(np.abs(coarse - edge))]
            if abs(nearest - edge) <= limit:
                offsets.append(edge - nearest)
    return np.array(offsets)


def step_offsets(coarse_dtc, coarse_divider, fine_dtc, fine_divider, ratio):
    """DTC and divider edge offsets of the closed step against the open step after one restart.

    All edges are timed from the restart. A DTC edge at the closed step lies
    dtc after the open step's, and a divider edge at elapsed time t of the
    open step lies at t / ratio + divider at the closed step, as the ring
    runs faster there by the step ratio from the restart on.
    """
    dtc = paired_offsets(coarse_dtc, fine_dtc)
    coarse_divider = np.asarray(coarse_divider, dtype=float)
    scaled = coarse_divider[coarse_divider > 0] / ratio
    divider = paired_offsets(scaled, fine_divider)
    if dtc.size == 0 or divider.size == 0:
        raise BenchError(f"{dtc.size} DTC and {divider.size} divider edges of the meter run pair with its source")
    return dict(dtc=float(np.median(dtc)), divider=float(np.median(divider)))


def predicted_shift(dtc_edges, divider_edges, closed_edge, ratio, offsets, trip):
    """Reference shift of the closed run, from an open-step run restarted at the same save point.

    The DTC edge of the first closed reference edge and the divider edges
    are moved to the closed step by the meter's offsets and step ratio.
    Returns the shift and the divider edge it takes.
    """
    dtc = np.asarray(dtc_edges, dtype=float)
    dtc = dtc[(dtc > closed_edge) & (dtc < closed_edge + T_REF / 2)]
    if dtc.size == 0:
        raise BenchError("the settle run has no DTC edge at the first closed cycle")
    divider = np.asarray(divider_edges, dtype=float)
    divider = divider[divider > 0] / ratio + offsets["divider"]
    edge = float(dtc[0]) + offsets["dtc"]
    shift = reference_shift(edge, divider, trip)
    return shift, edge + trip + shift


def fine_gain(fit, dac_log, frequency_at=F_TARGET):
    """Ring gain in Hz a fine LSB at frequency_at, from the ring fit and the DAC's local fit."""
    level, frequency = np.asarray(fit["level"]), np.asarray(fit["frequency"])
    target = fits.interpolate_level(level, frequency, frequency_at)
    slope = float(np.interp(target, level[1:] - np.diff(level) / 2, np.diff(frequency) / np.diff(level)))
    path = Path(dac_log)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    points = sorted((int(code), float(value)) for code, value in
                    re.findall(r"(?m)^vreg_([0-9]+)_0\s*=\s*([-+0-9.eE]+)\s*$", path.read_text()))
    if len(points) < 2:
        raise BenchError(f"{path}: fewer than two DAC levels")
    codes, levels = np.array(points).T
    unit = float(np.polyfit(codes, levels, 1)[0])
    if not slope > 0 or not unit > 0:
        raise BenchError(f"ring slope {slope:.4g} Hz/V or DAC unit {unit:.4g} V is not positive")
    return slope * unit / 64


def print_vreg(name, means):
    for index, mean in enumerate(means):
        print(f"vreg_{name}_{index}_mv = {mean * 1e3:.4f}")


def run():
    bench = Bench()
    preset = bench.preset

    # trip point, DTC presets, band and fine word from the settling run's fits at the corner
    fit = settling.fit_blocks(bench.folder, bench.vdd, agreement=False)
    bench.seconds += fit["cpu"]
    trip = fit["trip"]
    preset.update({key: fit[key] for key in ("band", "step", "gain", "offset", "lsb")})
    preset.update(fine=fit["word"], ring_gain=fine_gain(fit, bench.folder / "fits" / "dac_local.log"))
    print(f"ring_gain_hz_per_lsb = {preset['ring_gain']:.0f}")
    level = fits.interpolate_level(fit["level"], fit["frequency"], F_TARGET)
    current = float(np.interp(level, fit["level"], fit["draw"]))

    # frequency at still DAC codes, read at the closed step
    code = min(max(int(round(preset["fine"] / 64)), 1), 62)
    source = bench.cold_run(code, preload(level, current), fits.load_expression(fit["level"], fit["draw"])).finish()
    meter = bench.meter_run(source, code).finish()
    readings, tails = [], []
    for attempt in range(STILL_ATTEMPTS):
        frequency, ratio, tail = still_reading(source, meter, ratio if attempt else None)
        if not attempt:
            offsets = meter_offsets(source, meter, ratio)
        readings.append((code, frequency))
        tails.append(tail)
        lock = still_lock_word(readings, preset["ring_gain"])
        print_vreg(source.name, source.vreg_means(source.cycles + 1))
        print(f"still_code_{attempt} = {code}")
        print(f"still_frequency_{attempt}_mhz = {frequency / 1e6:.5f}")
        print(f"step_ratio_ppm_{attempt} = {(ratio - 1) * 1e6:.1f}")
        if tail is not None:
            print(f"tail_ratio_{attempt} = {tail:.3f}")
        print(f"lock_word_{attempt} = {lock:.2f}")
        within = min(max(math.floor(lock / 64), 1), 62)
        if within == code or attempt == STILL_ATTEMPTS - 1:
            break
        code = within
        start = bench.restart_point(source, source.reference_edge(source.cycles) - SAVE_LEAD)
        source = bench.still_run(f"still_{code}", start, code, STILL_CYCLES).finish()
    print(f"step_dtc_offset_ps = {offsets['dtc'] * 1e12:.2f}")
    print(f"step_divider_offset_ps = {offsets['divider'] * 1e12:.2f}")

    # the lock word with the modulator running, for as many cycles as the last tail needs
    word = int(round(lock))
    if not INTEGRAL_LOW >> 6 <= word <= INTEGRAL_HIGH >> 6:
        raise BenchError(f"lock word {word} lies outside the integrator's range")
    measured = [tail for tail in tails if tail is not None]
    cycles = settle_cycles(word - code * 64, measured[-1] if measured else None)
    settle = bench.settle_run(source, word, cycles).finish()
    print(f"settle_cycles = {cycles}")
    print_vreg(settle.name, settle.vreg_means(settle.cycles - 1))
    start = bench.restart_point(settle, settle.reference_edge(settle.cycles) - SAVE_LEAD)

    # reference shift from the settle run past its save point, moved to the closed step
    moment = start["moment"]
    shift, divider_edge = predicted_shift(settle.edges("xip.dtc_out") - moment, settle.edges("xip.div_out") - moment,
                                          start["first_edge"] + T_REF, ratio, offsets, trip)
    if divider_edge + 1 / F_TARGET > settle.time[-1] - moment:
        raise BenchError("the settle run ends before the divider edge that the closed run starts on")
    preparation = bench.seconds

    # closed run
    closed = bench.closed_run("closed", start, word, shift, CLOSED_CYCLES).finish()
    print(f"start_word = {word}")
    print(f"start_lock_estimate = {lock:.2f}")
    print(f"start_shift_ps = {shift * 1e12:.2f}")
    table = report(bench, closed, trip, word)

    # model replay over the same window
    before = resource.getrusage(resource.RUSAGE_SELF)
    history = history_pins(code, settle.log, int(np.count_nonzero(settle.log.time < moment)), closed.log, shift)
    run_replay(bench, closed, table, trip, history, fit, bench.filters, word)
    after = resource.getrusage(resource.RUSAGE_SELF)

    print(f"time_points = {bench.points}")
    print(f"preparation_cpu_s = {preparation:.1f}")
    print(f"closed_cpu_s = {closed.seconds:.1f}")
    print(f"replay_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"cpu_seconds = {bench.seconds:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"process_cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")


def meter_offsets(source, meter, ratio):
    """Step offsets of the DTC and divider edges, from the meter run and its source timed from the restart."""
    moment = source.reference_edge(source.cycles) - meter.first_edge
    return step_offsets(source.edges("xip.dtc_out") - moment, source.edges("xip.div_out") - moment,
                        meter.edges("xip.dtc_out"), meter.edges("xip.div_out"), ratio)


def report(bench, closed, trip, word):
    vdd = bench.vdd
    time, values, log = closed.time, closed.values, closed.log
    references, dtc, errors, early = cycle_table(closed.edges("ref_clk"), closed.edges("ref_clk", "fall"),
                                                 closed.edges("xip.dtc_out"), closed.edges("xip.div_out"),
                                                 time, values["bbpd_sign"], vdd)
    rows = np.array([log.row_at(moment) for moment in references])
    if np.any(rows != np.arange(rows.size)):
        raise BenchError("the logic's cycle log does not follow the reference edges")

    # The first reference edge still carries the open DTC code, so the
    # closed cycles start at the second.
    first = 1
    if references.size <= first or not np.isfinite(errors[first]):
        raise BenchError("no divider edge at the first closed cycle")
    print(f"start_error_ps = {(errors[first] - trip) * 1e12:.2f}")
    print(f"closed_cycles = {references.size - first}")

    # count check
    divider = closed.edges("xip.div_out")
    divider = divider[divider >= dtc[0] - T_REF / 2]
    expected = [log.div_p[log.row_at(moment)] for moment in divider[:-1]]
    count_wrong, counts = count_errors(closed.ring, divider, expected)
    print(f"count_errors = {count_wrong}")
    print(f"counted_periods = {counts.size}")

    # logic's edge counter on the top's div_clk
    judged_rows, counter_wrong = counter_errors(log.edges, references, closed.edges("div_clk"))
    print(f"edge_count_rows = {judged_rows}")
    print(f"edge_count_errors = {counter_wrong}")

    # sign check
    moved_from, moves = filter_moves(log.fine_word, log.gear, word)
    decisions = np.arange(moved_from - 2, moved_from - 2 + moves.size)
    judged = decisions[(decisions >= 0) & (decisions < references.size)]
    sign_wrong, flags = sign_errors(errors[judged], early[judged], moves[judged - (moved_from - 2)], trip,
                                    SIGN_BAND)
    print(f"sign_errors = {sign_wrong}")
    print(f"sign_judged = {judged.size}")
    outside = np.isfinite(errors[judged]) & (np.abs(errors[judged] - trip) > SIGN_BAND)
    print(f"sign_judged_by_order = {int(np.count_nonzero(outside))}")

    # locked window
    span = locked_window(errors[first:], trip)
    tail = errors[first:] - trip
    print(f"locked_cycles = {measure.locked_cycles(np.where(np.isfinite(tail), tail, math.inf), LOCK_WINDOW)}")
    print(f"error_max_ps = {np.nanmax(np.abs(tail)) * 1e12:.2f}")
    window_rows = np.arange(first, references.size)
    print(f"closed_word_offset_lsb = {np.mean(log.fine_word[window_rows]) - word:.2f}")
    average = mean_frequency(closed.ring, references[first], references[-1])
    print(f"closed_frequency_ppm = {(average / F_TARGET - 1) * 1e6:.1f}")
    np.savetxt(closed.folder / "detector_errors.txt", np.column_stack([references, errors]),
               header="reference edge (s), t_div - t_dtc (s)")
    outputs = closed.edges("clk_out")

    # Without a locked window the rows get no figure; the last cycles' TIE
    # is kept for the plot only.
    table = dict(references=references, errors=errors, early=early)
    if span is None:
        if references.size <= TIE_CYCLES:
            raise BenchError(f"the closed run holds {references.size} reference edges, a window needs {TIE_CYCLES + 1}")
        table["window_cycle"] = references.size - 1 - TIE_CYCLES
        start, stop = references[-1 - TIE_CYCLES], references[-1]
        window = window_edges(outputs, start, stop)
        np.savetxt(closed.folder / "tie_last_cycles.txt", np.column_stack([window, measure.tie(window)]),
                   header="clk_out edge (s), TIE (s), last cycles, no locked window")
        table["window"] = window
        return table
    table["window_cycle"] = first + span[0]
    start, stop = references[first + span[0]], references[first + span[1]]
    window = window_edges(outputs, start, stop)
    table["window"] = window
    print(f"tie_pp_ps = {measure.tie_pp(window) * 1e12:.2f}")
    print(f"ref_spur_dbc = {measure.ref_spur_dbc(window, F_REF):.2f}")
    toggles = measure.toggles(time, values["xip.dith"], vdd / 2, start, stop, 0.05 * vdd)
    print(f"dither_toggles = {toggles}")
    np.savetxt(closed.folder / "tie_window.txt", np.column_stack([window, measure.tie(window)]),
               header="clk_out edge (s), TIE (s)")
    return table


# -----------------------------------------------------------------------------
# Model replay
# -----------------------------------------------------------------------------

def cycle_pins(log, cycles):
    """Pins in force over each of a run's first cycles, as rows of the replay record.

    A row holds the pins before its reference edge, so the DAC, dither and
    DTC codes set at an edge come from the next row, and the last cycle
    keeps the last row's. The divider takes the modulus of the cycle's own
    row at its edge in that cycle.
    """
    if not 0 < cycles <= len(log):
        raise BenchError(f"{cycles} cycles asked of a log of {len(log)} rows")
    rows = []
    for cycle in range(cycles):
        following = min(cycle + 1, len(log) - 1)
        rows.append([int(log.dac_d[following]), int(log.dac_dith[following]), int(log.dtc_c[following]),
                     int(log.dtc_f[following]), int(log.div_p[cycle])])
    return rows


def history_pins(code, source_log, cycles, closed_log, shift):
    """Pins from the still code up to the closed run's reference edge 0.

    The model starts settled at the still code, follows the source run's
    cycles up to its save point, and holds the pins of the closed run's row
    0 over the cycle before edge 0, which the reference shift lengthens.
    """
    if not 0 < cycles <= len(source_log):
        raise BenchError(f"{cycles} source cycles asked of a log of {len(source_log)} rows")
    rows = [[code, 0, int(source_log.dtc_c[0]), int(source_log.dtc_f[0]), int(source_log.div_p[0])]]
    rows += cycle_pins(source_log, cycles)[:-1]
    held = [int(closed_log.dac_d[0]), int(closed_log.dac_dith[0]), int(closed_log.dtc_c[0]),
            int(closed_log.dtc_f[0]), int(source_log.div_p[cycles - 1])]
    return rows + [held] * (1 + int(round(shift / T_REF)))


def output_lag(ring_edges, outputs):
    """Median delay from a ring edge to the output edge that follows it."""
    ring = np.asarray(ring_edges, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    index = np.searchsorted(ring, outputs) - 1
    if outputs.size == 0 or np.any(index < 0):
        raise BenchError("an output edge has no ring edge before it")
    return float(np.median(outputs - ring[index]))


def replay_record(bench, closed, table, trip, history):
    """The record of the closed run that the model replays."""
    references, errors = table["references"], table["errors"]
    record = dict(corner=bench.corner, band=int(bench.preset["band"]),
                  pins=history + cycle_pins(closed.log, references.size), closed_from=len(history),
                  run_error_s=[float(error - trip) if math.isfinite(error) else None for error in errors],
                  run_early=[int(value) for value in table["early"]], align_cycle=1,
                  window_cycle=int(table["window_cycle"]), window_edges_s=[float(edge) for edge in table["window"]],
                  reference_s=float(references[0]), output_lag_s=output_lag(closed.ring, table["window"]))
    replay.write_record(closed.folder / "replay_record.json", record)
    return record


def run_replay(bench, closed, table, trip, history, fit, filters, word):
    """The phase model over the closed run's window from the same start, and its TIE against the run's."""
    record = replay_record(bench, closed, table, trip, history)
    parameters = model_parameters(bench.corner, dict(fit, word=word), filters)
    references = table["references"]
    frequency = replay.edge_frequency(closed.ring, references[0], references[-1])
    return replay.compare(parameters, record, frequency, closed.folder / "replay_window.txt")
