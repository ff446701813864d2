# =============================================================================
# ringnoise.py  ring phase noise from impulse sensitivity and .noise
# =============================================================================
"""Free-running phase noise of the transistor ring at one band and VREG.

The estimate follows the impulse-sensitivity method of Hajimiri and Lee.
A charge dq injected into ring node n at phase x of the cycle leaves a
lasting phase shift h_n(x) dq, with h_n = Gamma_n / q_max. A noise current
of one-sided density S_n(x, f) at that node then gives the one-sided phase
noise

    S_phi(f) = sum_n mean_x[h_n(x)^2 S_white,n(x)] / (2 pi f)^2
             + sum_n sum_d (mean_x[h_n(x) sqrt(S_flicker,d(x, f))])^2 / (2 pi f)^2

where the white part is taken at the ring frequency and each device d keeps
its own flicker, so that its modulation over the cycle enters through the
mean of h times its own noise amplitude (Gamma_dc for a stationary source).

h_n(x) comes from charge kicks in one transient against an unkicked run of
the same deck. The noise densities come from .noise with the ring frozen at
points of its cycle: the three ring nodes are held by voltage sources at the
levels the running ring passes through, and the noise current of each node
is the current into its source. This is the quasi-static picture, in which a
device's noise follows its instantaneous bias, and it leaves out the current
that charges the node capacitance during an edge. ngspice's devices are
silent in transient, so everything here is an estimate from the schematic.
"""
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kazclk import fits, measure
from kazclk.cosim import ROOT, BenchError

NODES            = ("a", "b", "c")
KICKS_PER_NODE   = 16
KICK_SPACING     = 3                    # ring cycles from one kick to the next
KICK_CHARGE      = 10e-15               # coulomb, about 1.5 % of a node's swing
KICK_WIDTH       = 4e-12                # base of the triangular current pulse
STEPS            = 200                  # time steps a ring cycle
WARM_CYCLES      = 16
GAIN_STEP        = 5e-3                 # VREG step of the gain run
GAIN_SETTLE      = 4e-9
GAIN_CYCLES      = 10
BIAS_POINTS      = 24
NOISE_DECADES    = (3, 9)               # .noise sweep, 10 points a decade
OFFSET_DECADES   = (3, 8)               # phase-noise offsets returned
SUPPLY_OHMS      = 2
CURRENT_GUESS    = 3e-3                 # ring draw for the first source level
MIN_EDGES        = 6

DEVICE = re.compile(r"(?im)^\s*(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet_\w+)")


# =============================================================================
# Results
# =============================================================================

@dataclass
class RingNoise:
    frequency_hz: np.ndarray            # offsets
    psd_rad2_hz: np.ndarray             # one-sided S_phi, white plus flicker
    white_rad2_hz: np.ndarray
    flicker_rad2_hz: np.ndarray
    ring_hz: float
    k_vreg_hz_v: float
    vreg_ring_v: float                  # mean VREG at the ring
    vreg_source_v: float = math.nan     # source behind the 2 ohm
    current_a: float = math.nan         # mean ring draw from VREG
    kicks: dict = field(default_factory=dict)       # node -> (phase, h in rad/C)
    gamma_rms: dict = field(default_factory=dict)
    gamma_dc: dict = field(default_factory=dict)
    q_max: dict = field(default_factory=dict)
    time_points: int = 0
    seconds: float = 0.0

    def dbc_hz(self, offset_hz):
        """Single-sideband phase noise L = S_phi / 2 at an offset, in dBc/Hz."""
        value = np.exp(np.interp(np.log(offset_hz), np.log(self.frequency_hz), np.log(self.psd_rad2_hz)))
        return 10 * math.log10(value / 2)


# =============================================================================
# Decks
# =============================================================================

def ring_devices(netlist):
    """MOS instances of the ring core whose drain or source is a ring node or a bank node."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\s*\.subckt\s+ring\b.*?^\s*\.ends", text)
    if not match:
        raise BenchError(f"{netlist}: no ring subcircuit")
    touched = set(NODES) | {"s1"} | {f"e{index}" for index in range(1, 16)}
    devices = []
    for name, drain, _gate, source, model in DEVICE.findall(match.group(0)):
        if drain.lower() in touched or source.lower() in touched:
            devices.append(f"{name.lower()}.m{model.lower()}")
    if not devices:
        raise BenchError(f"{netlist}: no ring devices found")
    return devices


def ring_lines(vdd, band, source, loaded=True):
    """Ring and its loads as in the ring bench, on VREG from a source.

    A 2 ohm source with the LDO's own four output MIMs stands in for the
    LDO output, as in the ring bench, so the kicks and the gain step see the
    supply impedance the ring sees in the core above a few MHz.
    """
    lines = [
        f"vvdd    vdd 0 {vdd}",
        f"vvreg   vsrc 0 {source}",
        f"rvreg   vsrc vreg {SUPPLY_OHMS}",
    ]
    lines += [f"xco{index} vreg 0 sky130_fd_pr__cap_mim_m3_1 w=224 l=224" for index in range(1, 5)]
    lines += ["cwvreg  vreg 0 20f"]
    for bit in range(4):
        lines += fits.logic_source(f"b{bit}", f"b{bit}", vdd if band >> bit & 1 else 0)
    lines += fits.logic_source("en", "en", vdd)
    lines += fits.logic_source("s1", "s1", 0) + fits.logic_source("s0", "s0", 0)
    lines += ["xring   vreg b3 b2 b1 b0 en ck vdd 0 ring", "cwck    ck 0 5f"]
    if not loaded:
        return lines
    lines += [
        "xout    ck s1 s0 clk_out vdd 0 outbuf",
        "cload   clk_out 0 200f",
        "xsync   0 ck rsync rsyncb vdd 0 div_flop",
        "xfired  0 ck fired firedb vdd 0 div_flop",
        "xheld   vdd ck held heldb vdd 0 div_flop",
        "xfire   0 ck fire fireb vdd 0 div_flop",
        "xgate0  vdd ck run0 vdd 0 div_latch",
        "xck0a   ck run0 ck0b vdd 0 div_nand",
        "xck0b   ck0b ck0 vdd 0 div_inv",
        "cwck0   ck0 0 4f",
    ]
    return lines


def start_lines(source, band):
    """Ring nodes and bank nodes as the running ring holds them, for the operating point."""
    level = source - SUPPLY_OHMS * CURRENT_GUESS
    return [f".ic v(vreg)={level:.5g} v(xring.a)={level:.5g} v(xring.b)=0 v(xring.c)={level:.5g}",
            f".ic {fits.bank_start(level, band)}"]


def period_deck(vdd, band, source, hint_hz):
    """Frequency, supply drop and VREG gain in one transient.

    The source steps up by GAIN_STEP after WARM_CYCLES cycles of the hint,
    and the frequency is measured again once the 2 ohm and MIM supply has
    settled.
    """
    step = 1 / (STEPS * hint_hz)
    change = WARM_CYCLES / hint_hz
    stop = change + GAIN_SETTLE + (GAIN_CYCLES + 2) / hint_hz
    steps = (f"pwl(0 {source:.6g} {change:.6g} {source:.6g} "
             f"{change + 0.2e-9:.6g} {source + GAIN_STEP:.6g})")
    lines = ring_lines(vdd, band, steps)
    lines += start_lines(source, band)
    lines += [".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12",
              "save v(xring.a) v(xring.b) v(xring.c) v(vreg) i(vvreg)",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "let points = length(time)",
              "echo \"time_points = $&points\"",
              "wrdata period.data v(xring.a) v(xring.b) v(xring.c) v(vreg) i(vvreg)",
              "rusage time", ".endc"]
    return "\n".join(lines), change


def kick_schedule(start, period):
    """Kick times (pulse centres), target phases and nodes, phases rising through the run."""
    schedule = []
    for index in range(KICKS_PER_NODE * len(NODES)):
        node = index % len(NODES)
        phase = (index // len(NODES) + (node + 0.5) / len(NODES)) / KICKS_PER_NODE
        schedule.append((start + (index * KICK_SPACING + phase) * period, phase, NODES[node]))
    return schedule


def kick_deck(vdd, band, source, period, schedule, stop):
    """Unkicked and kicked runs of one deck, with the same pulse breakpoints."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    step = period / STEPS
    lines = [".param kick=0"] + ring_lines(vdd, band, f"{source:.6g}")
    for node in NODES:
        points = ["0 0"]
        for time, _phase, target in schedule:
            if target == node:
                points.append(f"{time - KICK_WIDTH / 2:.7g} 0 {time:.7g} {{kick*{peak:.6g}}} "
                              f"{time + KICK_WIDTH / 2:.7g} 0")
        lines.append(f"ik{node} 0 xring.{node} pwl({' '.join(points)})")
    lines += start_lines(source, band)
    lines += [".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12",
              "save v(xring.a) v(xring.b) v(xring.c) v(vreg) i(vvreg)"]
    for name, kick in (("reference", 0), ("kicked", 1)):
        lines += [f"alterparam kick = {kick}", "reset",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  "let points = length(time)",
                  "echo \"time_points = $&points\"",
                  f"wrdata {name}.data v(xring.a) v(xring.b) v(xring.c) v(vreg) i(vvreg)",
                  "destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def noise_deck(vdd, band, source, levels, devices, ring_hz):
    """.noise of each ring node's current with the ring held at each bias point.

    levels is (points, 3) node voltages. The input source is a dummy, since
    only the output density is used. KLU is left out because it breaks .noise.
    An ac point at the ring frequency gives each node's capacitance to the
    held nodes and the rails, for q_max.
    The divider and output buffer are left off ck here, because with them the
    operating point fell back to a transient of about 3 s at every point. They
    sit behind the tap inverter and the level shifter, so they change neither
    the bias nor the noise of a device on a held ring node.
    """
    lines = ring_lines(vdd, band, f"{source:.6g}", loaded=False)
    for column, node in enumerate(NODES):
        lines += [f"vf{node} xring.{node} 0 {levels[0][column]:.6g}",
                  f"hi{node} i{node} 0 vf{node} 1"]
    lines += ["vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k",
              ".options sparse",
              ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set numdgt=8"]
    low, high = NOISE_DECADES
    for point, level in enumerate(levels):
        lines += [f"alter vf{node} dc = {value:.6g}" for node, value in zip(NODES, level)]
        for node in NODES:
            lines += [f"noise v(i{node}) vdummy dec 10 1e{low} 1e{high} 1",
                      "setplot previous"]
            names = ["onoise_spectrum"] + [f"onoise.m.xring.{device}.1overf" for device in devices]
            for chunk in range(0, len(names), 8):
                lines.append(f"wrdata noise_{point}_{node}_{chunk // 8}.data {' '.join(names[chunk:chunk + 8])}")
            lines += ["destroy all",
                      f"alter vf{node} ac = 1",
                      f"ac lin 1 {ring_hz:.6g} {ring_hz:.6g}",
                      f"let cap = abs(imag(i(vf{node}))) / (2 * pi * {ring_hz:.6g})",
                      f"echo \"cap_{point}_{node} = $&cap\"",
                      f"alter vf{node} ac = 0",
                      "destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


# =============================================================================
# Waveform measurements
# =============================================================================

def node_edges(time, values, level):
    """Mid-level crossings of the three ring nodes, both directions, as {(node, edge): times}."""
    return {(node, edge): measure.crossings(time, values[node], level, edge, hysteresis=0.1 * level)
            for node in NODES for edge in ("rise", "fall")}


def ring_frequency(edges, start, stop):
    """Mean frequency from node a's rising edges in a window."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < MIN_EDGES:
        raise BenchError(f"ring noise: {inside.size} edges of node a between "
                         f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def cycle_levels(time, values, rise, period, count):
    """Node voltages at count phases of the cycle that starts at a rising edge of node a."""
    phases = (np.arange(count) + 0.5) / count
    times = rise + phases * period
    levels = np.column_stack([np.interp(times, time, values[node]) for node in NODES])
    return phases, levels


def timing_offset(reference, kicked, start, stop):
    """Mean delay of the kicked run's edges against the reference in a window, over every node and edge."""
    delays = []
    for key, times in kicked.items():
        inside = times[(times >= start) & (times < stop)]
        ref = reference[key]
        if inside.size == 0 or ref.size == 0:
            continue
        nearest = ref[np.clip(np.searchsorted(ref, inside), 1, ref.size - 1)]
        before = ref[np.clip(np.searchsorted(ref, inside) - 1, 0, ref.size - 1)]
        pick = np.where(np.abs(inside - nearest) < np.abs(inside - before), nearest, before)
        delays.append(inside - pick)
    if not delays:
        raise BenchError(f"ring noise: no edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    delays = np.concatenate(delays)
    if delays.size < 3:
        raise BenchError(f"ring noise: {delays.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.mean(delays))


def lasting_shifts(reference, kicked, kick_times, period, rises):
    """Phase and lasting delay of each kick.

    The lasting delay is the kicked run's mean edge delay in the cycle before
    the next kick less that in the cycle before this one. reference and
    kicked are {(node, edge): times}, and rises are node a's rising edges of
    the kicked run, from which each kick's phase is taken.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) < 2 * period):
        raise BenchError("ring noise: kicks must be two or more cycles apart")
    ends = list(kick_times[1:]) + [kick_times[-1] + KICK_SPACING * period]
    windows = [(time - period, time - 0.05 * period) for time in [kick_times[0]] + ends]
    offsets = np.array([timing_offset(reference, kicked, start, stop) for start, stop in windows])
    shifts = np.diff(offsets)
    index = np.searchsorted(rises, kick_times) - 1
    if np.any(index < 0):
        raise BenchError("ring noise: a kick comes before the first edge of node a")
    phases = ((kick_times - rises[index]) / period) % 1.0
    return phases, shifts


def sensitivity(phases, shifts, frequency, charge):
    """Phase per unit charge, h = -2 pi f delay / dq, in rad/C (a later edge is a negative phase)."""
    if charge <= 0 or frequency <= 0:
        raise BenchError("ring noise: kick charge and frequency must be positive")
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.size != shifts.size or phases.size < 4 or not np.all(np.isfinite(shifts)):
        raise BenchError("ring noise: too few or garbled kicks")
    return -2 * math.pi * frequency * shifts / charge


def periodic(phases, values, at):
    """Periodic linear interpolation over one cycle."""
    order = np.argsort(phases)
    x = np.asarray(phases, dtype=float)[order]
    y = np.asarray(values, dtype=float)[order]
    x = np.concatenate([x[-1:] - 1, x, x[:1] + 1])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(at) % 1.0, x, y)


# =============================================================================
# Noise densities
# =============================================================================

def read_noise(folder, point, node, devices):
    """Total density and each device's flicker density of one node current, A^2/Hz."""
    names = ["total"] + devices
    frequency, columns = None, {}
    for chunk in range(0, len(names), 8):
        group = names[chunk:chunk + 8]
        path = Path(folder) / f"noise_{point}_{node}_{chunk // 8}.data"
        try:
            scale, values = measure.read_wrdata(path, group, singlescale=True)
        except ValueError as failure:
            raise BenchError(f"ring noise: {failure}") from None
        if frequency is None:
            frequency = scale
        elif scale.shape != frequency.shape or np.any(np.abs(scale / frequency - 1) > 1e-6):
            raise BenchError(f"{path}: frequency grid differs")
        columns.update(values)
    for name, values in columns.items():
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise BenchError(f"ring noise: density of {name} at point {point}, node {node} is not finite and positive")
    return frequency, columns["total"], np.array([columns[device] for device in devices])


def combine(phases, h, frequency, total, flicker, ring_hz, offsets):
    """One-sided phase noise, white and flicker, at the offsets.

    phases (P,), h {node: (P,) rad/C}, frequency (F,) of the .noise grid,
    total {node: (P, F)}, flicker {node: (P, D, F)}, all densities in A^2/Hz.
    """
    offsets = np.asarray(offsets, dtype=float)
    omega2 = (2 * math.pi * offsets) ** 2
    log_f = np.log(frequency)

    def at(values, where):
        return np.exp(np.interp(np.log(where), log_f, np.log(np.maximum(values, 1e-60))))

    white = np.zeros_like(offsets)
    flick = np.zeros_like(offsets)
    for node in NODES:
        points = len(phases)
        level = np.array([at(total[node][p], ring_hz) - sum(at(flicker[node][p][d], ring_hz)
                                                             for d in range(flicker[node].shape[1]))
                          for p in range(points)])
        level = np.maximum(level, 0.0)
        white += np.mean(h[node] ** 2 * level) / omega2
        for device in range(flicker[node].shape[1]):
            amplitude = np.array([np.sqrt(at(flicker[node][p][device], offsets)) for p in range(points)])
            flick += np.mean(h[node][:, None] * amplitude, axis=0) ** 2 / omega2
    return white, flick


# =============================================================================
# Top
# =============================================================================

def ring_noise_detail(folder, vdd, band, vreg, hint_hz=900e6):
    """Phase noise of the free-running ring at a band and a mean VREG at the ring, with its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 0 <= band <= 15:
        raise BenchError(f"ring noise: band {band} outside 0 to 15")
    devices = ring_devices(os.environ["SIGNOFF_NETLIST"])
    includes = [ROOT / "circuits/div.sp"]
    probes = ["a", "b", "c", "vreg", "current"]

    # frequency, gain and supply drop
    guess = vreg + SUPPLY_OHMS * CURRENT_GUESS
    body, change = period_deck(vdd, band, guess, hint_hz)
    deck = fits.Deck(folder, "period", body, includes)
    figures = deck.finish()
    points = int(sum(figures.get("time_points", [])))
    seconds = deck.seconds
    time, values = _read(folder / "period.data", probes)
    settled = (time > change / 2) & (time < change)
    level = float(np.mean(values["vreg"][settled]))
    rises = node_edges(time, values, level / 2)[("a", "rise")]
    before = rises[rises < change]
    if before.size < MIN_EDGES + 2:
        raise BenchError(f"ring noise: {before.size} ring cycles before the VREG step")
    frequency = ring_frequency(rises, before[-MIN_EDGES - 2], change)
    stepped = ring_frequency(rises, change + GAIN_SETTLE, time[-1])
    level_after = float(np.mean(values["vreg"][time >= change + GAIN_SETTLE]))
    if level_after - level < 0.5 * GAIN_STEP:
        raise BenchError("ring noise: VREG did not follow the gain step")
    k_vreg = (stepped - frequency) / (level_after - level)
    source = guess + vreg - level
    period = 1 / (frequency + k_vreg * (vreg - level))

    # kicked and unkicked runs
    start = (WARM_CYCLES + 0.5) * period
    schedule = kick_schedule(start, period)
    stop = schedule[-1][0] + (KICK_SPACING + 0.2) * period
    kicks = fits.Deck(folder, "kicks", kick_deck(vdd, band, source, period, schedule, stop), includes)
    figures = kicks.finish()
    points += int(sum(figures.get("time_points", [])))
    seconds += kicks.seconds
    time_ref, reference = _read(folder / "reference.data", probes)
    time_kick, kicked = _read(folder / "kicked.data", probes)
    level = float(np.mean(reference["vreg"][time_ref > start]))
    current = -float(np.mean(reference["current"][time_ref > start]))
    edges_ref = node_edges(time_ref, reference, level / 2)
    edges_kick = node_edges(time_kick, kicked, level / 2)
    rises = edges_ref[("a", "rise")]
    ring_hz = ring_frequency(rises, start, stop)
    period = 1 / ring_hz

    # .noise at points of a cycle in the middle of the unkicked run
    middle = rises[np.searchsorted(rises, (start + stop) / 2)]
    phases, levels = cycle_levels(time_ref, reference, middle, period, BIAS_POINTS)
    noise = fits.Deck(folder, "noise", noise_deck(vdd, band, source, levels, devices, ring_hz), includes)
    figures = noise.finish()
    seconds += noise.seconds
    capacitance = {node: float(np.mean([fits.figure(figures, f"cap_{point}_{node}", "noise")
                                        for point in range(BIAS_POINTS)])) for node in NODES}

    # impulse sensitivity
    kick_times = [item[0] for item in schedule]
    kick_nodes = [item[2] for item in schedule]
    kick_phases, shifts = lasting_shifts(edges_ref, edges_kick, kick_times, period, edges_kick[("a", "rise")])
    h_all = sensitivity(kick_phases, shifts, ring_hz, KICK_CHARGE)
    running = time_ref > start
    swing = {node: float(np.ptp(reference[node][running])) for node in NODES}
    h, kick_table, gamma_rms, gamma_dc, q_max = {}, {}, {}, {}, {}
    for node in NODES:
        mask = np.array([target == node for target in kick_nodes])
        kick_table[node] = (kick_phases[mask], h_all[mask])
        h[node] = periodic(kick_phases[mask], h_all[mask], phases)
        q_max[node] = capacitance[node] * swing[node]
        fine = periodic(kick_phases[mask], h_all[mask], (np.arange(360) + 0.5) / 360) * q_max[node]
        gamma_rms[node] = float(np.sqrt(np.mean(fine ** 2)))
        gamma_dc[node] = float(np.mean(fine))

    # noise densities at the bias points
    total, flicker = {}, {}
    grid = None
    for node in NODES:
        rows, flicks = [], []
        for point in range(BIAS_POINTS):
            grid, density, devices_flicker = read_noise(folder, point, node, devices)
            rows.append(density)
            flicks.append(devices_flicker)
        total[node] = np.array(rows)
        flicker[node] = np.array(flicks)

    offsets = np.logspace(*OFFSET_DECADES, 10 * (OFFSET_DECADES[1] - OFFSET_DECADES[0]) + 1)
    white, flick = combine(phases, h, grid, total, flicker, ring_hz, offsets)
    psd = white + flick
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise BenchError("ring noise: phase noise is not finite and positive")
    return RingNoise(frequency_hz=offsets, psd_rad2_hz=psd, white_rad2_hz=white, flicker_rad2_hz=flick,
                     ring_hz=float(ring_hz), k_vreg_hz_v=float(k_vreg), vreg_ring_v=level, vreg_source_v=source,
                     current_a=current,
                     kicks=kick_table, gamma_rms=gamma_rms, gamma_dc=gamma_dc, q_max=q_max,
                     time_points=points, seconds=seconds)


def ring_noise(folder, vdd, band, vreg):
    """(offset frequency, one-sided S_phi in rad^2/Hz, ring frequency, K_vreg in Hz/V), an estimate.

    vreg is the mean VREG at the ring. The source behind the 2 ohm is set
    from the drop the first run measures.
    """
    result = ring_noise_detail(folder, vdd, band, vreg)
    return result.frequency_hz, result.psd_rad2_hz, result.ring_hz, result.k_vreg_hz_v


def _read(path, probes):
    try:
        time, values = measure.read_wrdata(path, probes, singlescale=True)
    except ValueError as failure:
        raise BenchError(f"ring noise: {failure}") from None
    return time, values
