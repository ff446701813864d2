# =============================================================================
# fits.py  block fits at the corner for the settling run
# =============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from kazclk import measure
from kazclk.cosim import ROOT, STDCELLS, BenchError

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURE = re.compile(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)")

RING_STEP = 20e-12                      # maximum step of the loop decks
PLATEAU = 7e-9                          # one VREG level of the ring fit
SETTLE = 1.5e-9                         # part of each level left out
START = 40e-9                           # first level held while the ring and band bank settle
RAMP = 0.3e-9
MIN_PERIODS = 2
BANK_HELD = 0.8                         # running mean of an off element's bottom node, in VREG
DELAY_SPREAD = 5e-12                    # largest spread of the divider delays


# =============================================================================
# Running decks
# =============================================================================

class Deck:
    """One ngspice deck of a fit, started at once and finished later."""

    def __init__(self, folder, name, body, includes=()):
        self.folder = Path(folder)
        self.name = name
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = [f"kazclk fit {name}",
                 f".include {os.environ['SIGNOFF_HEADER']}",
                 f".include {os.environ['SIGNOFF_NETLIST']}"]
        lines += [f".include {path}" for path in includes]
        lines += [f".include {STDCELLS}", body.strip(), ".end"]
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def finish(self):
        """Figures echoed by the deck, as name: [values in order]."""
        text = self.process.stdout.read()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.seconds = usage.ru_utime + usage.ru_stime
        (self.folder / f"{self.name}.log").write_text(text)
        if self.process.returncode != 0 or FAILURE.search(text):
            raise BenchError(f"ngspice failed in fit {self.name}; see {self.folder / (self.name + '.log')}")
        figures = {}
        for key, value in FIGURE.findall(text):
            figures.setdefault(key, []).append(float(value))
        return figures


def figure(figures, key, deck):
    if key not in figures:
        raise BenchError(f"fit {deck} printed no {key}")
    value = figures[key][-1]
    if not math.isfinite(value):
        raise BenchError(f"fit {deck} gave {key} = {value}")
    return value


def logic_source(name, node, level):
    """A logic level through 50 ohm into a kit buffer, as the logic drives it."""
    return [f"v{name} s{name} 0 {level}", f"r{name} s{name} i{name} 50",
            f"xb{name} i{name} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_1"]


# =============================================================================
# Detector trip point
# =============================================================================

def trip_from_probes(offsets, early):
    """Trip point from bisection probes, each an offset d - clk and a decision.

    The detector calls the divider early below the trip point and late above
    it, so every early probe must lie below every late one.
    """
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early, dtype=float)
    if offsets.size < 4 or offsets.size != early.size or not np.all(np.isfinite(offsets)):
        raise BenchError("detector fit: too few or garbled probes")
    if not np.all((early == 0) | (early == 1)):
        raise BenchError("detector fit: a decision is neither early nor late")
    if early.all() or not early.any():
        raise BenchError("detector fit: the decision never flipped inside the search range")
    below = offsets[early == 1].max()
    above = offsets[early == 0].min()
    if below >= above:
        raise BenchError(f"detector fit: early at {below:.2f} ps but late at {above:.2f} ps")
    return (below + above) / 2


# =============================================================================
# DTC delay
# =============================================================================

DTC_CODES = [(tap, 0) for tap in range(8)] + [(3, 63), (4, 63)]


def filter_ac_lines(probe):
    """AC control lines: the DAC filter's pole pair from a current probe into fb, and the LDO's bandwidth.

    The pole pair is read where the phase from the probe to vref has turned
    by 90 degrees, with its gain there as Q, and the LDO at -3 dB of VREG
    over vref.
    """
    return ["ac dec 50 100k 200meg",
            f"let h = v(vref)/{probe:g}",
            "let hn = abs(h)/abs(h[0])",
            "let ph = 180/pi*(cph(h) - cph(h[0]))",
            "meas ac f90 when ph=-90",
            "meas ac h90 find hn when ph=-90",
            "let l = v(vreg)/v(vref)",
            "let ln = abs(l)/abs(l[0])",
            "meas ac fldo when ln=0.7071",
            'echo "pole_hz = $&f90"',
            'echo "pole_q = $&h90"',
            'echo "ldo_hz = $&fldo"']


def dtc_deck(vdd):
    """DTC delay from the buffered reference at each code of DTC_CODES.

    The reference starts high, so the code register is open at the operating
    point and takes the code on the first falling edge; the next rising edge
    is measured. The detector loads the output with its data inputs parked.
    """
    lines = [
        "vdd     vdd 0 {vdd}",
        "vref    source 0 pulse({vdd} 0 0.2n 1n 1n 6n 20n)",
        "rsource source pad 50",
        "cpad    pad 0 2p",
        "xref    pad ref vdd 0 refbuf",
        "xclk    ref 0 0 vdd vdd logic_clock sky130_fd_sc_hd__clkbuf_4",
        "clogic  logic_clock 0 20f",
        "xbias   bias_en ibias ildo idac vdd 0 bias",
        "rldo    ildo 0 50k",
        "rdac    idac 0 50k",
        "xdut    ref out c2 c1 c0 f5 f4 f3 f2 f1 f0 en ibias vdd 0 dtc",
        "xpd     out pd_d pd_db q vdd 0 bbpd",
        "vpdd    pd_d 0 0",
        "vpddb   pd_db 0 {vdd}",
    ]
    for bit in range(3):
        lines += logic_source(f"c{bit}", f"c{bit}", 0)
    for bit in range(6):
        lines += logic_source(f"f{bit}", f"f{bit}", 0)
    lines += logic_source("en", "en", "{vdd}") + logic_source("be", "bias_en", "{vdd}")
    lines += [".options method=trap", ".control", "set num_threads=1"]
    for index, (tap, fine) in enumerate(DTC_CODES):
        for bit in range(3):
            lines.append(f"alter vc{bit} dc = {vdd if tap >> bit & 1 else 0}")
        for bit in range(6):
            lines.append(f"alter vf{bit} dc = {vdd if fine >> bit & 1 else 0}")
        lines += ["tran 5p 14n 0 50p",
                  "let half = 0.5*v(vdd)[0]",
                  "meas tran delay trig v(ref) val=$&half rise=1 targ v(out) val=$&half rise=1",
                  f"let delay_{index} = delay",
                  f"echo \"dtc_delay_{index} = $&delay_{index}\"",
                  "destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def dtc_presets(delays, ring_period):
    """DTC presets of the logic from delays at DTC_CODES, in seconds.

    step is the fine codes per coarse step, gain the codes per ring period
    with 4 fraction bits, and offset centres one ring period of codes in the
    range of 8 coarse steps.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size != len(DTC_CODES) or not np.all(np.isfinite(delays)) or ring_period <= 0:
        raise BenchError("DTC fit: garbled delays")
    taps = delays[:8]
    coarse = np.diff(taps)
    if np.any(coarse <= 0):
        raise BenchError("DTC fit: the delay does not rise with the coarse tap")
    fine_span = np.mean([delays[8] - taps[3], delays[9] - taps[4]])
    if fine_span <= 0:
        raise BenchError("DTC fit: the fine load does not add delay")
    fine_lsb = fine_span / 63
    step = int(round(np.mean(coarse) / fine_lsb))
    if not 8 <= step <= 64:
        raise BenchError(f"DTC fit: {step} fine codes per coarse step is outside 8 to 64")
    lsb = np.mean(coarse) / step
    codes_per_period = ring_period / lsb
    if codes_per_period >= 8 * step:
        raise BenchError(f"DTC fit: one ring period is {codes_per_period:.1f} codes, beyond the {8 * step} in range")
    offset = int(round((8 * step - codes_per_period) / 2))
    return dict(step=step, lsb=lsb, gain=int(round(16 * codes_per_period)), offset=offset,
                coarse=float(np.mean(coarse)), fine_lsb=fine_lsb)


def dtc_fit(deck, ring_period):
    figures = deck.finish()
    delays = [figure(figures, f"dtc_delay_{index}", "dtc") for index in range(len(DTC_CODES))]
    presets = dtc_presets(delays, ring_period)
    print(f"dtc_coarse_step_ps = {presets['coarse'] * 1e12:.2f}")
    print(f"dtc_fine_lsb_ps = {presets['fine_lsb'] * 1e12:.3f}")
    print(f"dtc_step = {presets['step']}")
    print(f"dtc_gain = {presets['gain']}")
    print(f"dtc_offset = {presets['offset']}")
    return presets


# =============================================================================
# Ring and divider
# =============================================================================

def ring_deck(levels, bands, vdd, data, loaded=True):
    """Transistor ring on a stepped VREG, with its level shifter and next stage.

    levels are the VREG levels, each held one PLATEAU after a start of
    START, and bands the band code during each level. The divider counts 17
    and drives the kit inverter and the detector's data input, as in the
    top; the output buffer drives 200 fF. The run starts from zero (uic),
    because the operating point of the stopped TSPC chain does not converge.
    """
    bands = list(bands)
    if len(bands) != len(levels):
        raise ValueError("one band for each VREG level")
    edges = [START + index * PLATEAU for index in range(1, len(levels))]
    stop = START + len(levels) * PLATEAU

    def steps(values):
        points = ["0", f"{values[0]:.5g}"]
        for edge, before, after in zip(edges, values, values[1:]):
            points += [f"{edge:.5g}", f"{before:.5g}", f"{edge + RAMP:.5g}", f"{after:.5g}"]
        return " ".join(points)

    lines = [
        "vvdd    vdd 0 {vdd}",
        f"vvreg   vsrc 0 pwl({steps(levels)})",
        "rvreg   vsrc vreg 2",
        "xcdec   vreg 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223",
        "",
        "* ring nodes start as the disabled ring holds them, band bank as it runs",
        # The hold device of the disabled ring charges the band capacitors
        # far slower than VREG rises, so a ring enabled from zero sits near
        # its metastable point for several nanoseconds.
        f".ic v(vreg)={levels[0]:.5g} v(xring.a)={levels[0]:.5g} v(xring.b)=0 v(xring.c)={levels[0]:.5g}",
        f".ic {bank_start(levels[0], bands[0])}",
        "",
        "ven     sen 0 pulse(0 {vdd} 100p 100p 100p 1 2)",
        "ren     sen ien 50",
        "xben    ien 0 0 vdd vdd en sky130_fd_sc_hd__buf_1",
        "xring   vreg b3 b2 b1 b0 en ck vdd 0 ring",
        "cwck    ck 0 5f",
    ]
    for bit in range(4):
        lines += [f"vb{bit} sb{bit} 0 pwl({steps([vdd * (band >> bit & 1) for band in bands])})",
                  f"rb{bit} sb{bit} ib{bit} 50",
                  f"xbb{bit} ib{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_1"]
    if loaded:
        modulus = 17
        for bit in range(5):
            lines += logic_source(f"p{bit}", f"p{bit}", "{vdd}" if modulus >> bit & 1 else 0)
        lines += logic_source("rst", "rst", 0) + logic_source("s1", "s1", 0) + logic_source("s0", "s0", 0)
        lines += [
            "xdiv    ck p4 p3 p2 p1 p0 rst div_out vdd 0 div",
            "xout    ck s1 s0 clk_out vdd 0 outbuf",
            "cload   clk_out 0 200f",
            "xdivinv div_out 0 0 vdd vdd div_outb sky130_fd_sc_hd__inv_2",
            "xpd     pd_clk div_out div_outb sign vdd 0 bbpd",
            "vpdclk  pd_clk 0 0",
            "cwdiv   div_out 0 3f",
            "xdivclk div_out 0 0 vdd vdd div_clk sky130_fd_sc_hd__clkbuf_2",
            "cdivclk div_clk 0 10f",
        ]
    probes = "v(ck) v(vreg) i(vvreg)" + (" v(div_out)" if loaded else "")
    lines += [".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12",
              f"tran {RING_STEP:.4g} {stop:.4g} 0 {RING_STEP:.4g} uic",
              f"wrdata {data} {probes}",
              "rusage time",
              ".endc"]
    return "\n".join(lines)


def bank_start(level, band):
    """Initial bottom node of each band element, for a ring started at a = c = level, b = 0.

    An element is on while the band is below its index, and its switch then
    holds the node at ground. An off element's node follows its ring node
    through the capacitor, and its hold device settles the node's mean near
    BANK_HELD of VREG with a time constant of about 15 ns. Left at zero,
    the nodes dip below ground and the switches load the ring for tens of
    nanoseconds.
    """
    if not 0 <= band <= 15 or not level > 0:
        raise ValueError(f"band {band} or VREG {level} out of range")
    start = {"a": level, "b": 0.0, "c": level}
    values = []
    for element in range(1, 16):
        node = "bca"[(element - 1) % 3]
        value = 0.0 if band < element else start[node] + (BANK_HELD - 0.5) * level
        values.append(f"v(xring.e{element})={value:.5g}")
    return " ".join(values)


def plateau_windows(count):
    """Measurement window of each VREG level of ring_deck."""
    return [(START + index * PLATEAU + RAMP + SETTLE, START + (index + 1) * PLATEAU)
            for index in range(count)]


def ring_points(time, ck, vreg, current, windows, vdd):
    """Frequency, mean VREG and mean supply current in each window.

    current is the current into the VREG source, so the ring's draw is its
    negative. A window with fewer than MIN_PERIODS ring periods fails.
    """
    time = np.asarray(time, dtype=float)
    edges = measure.crossings(time, ck, vdd / 2, "rise", hysteresis=0.05 * vdd)
    points = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < MIN_PERIODS + 1:
            raise BenchError(f"ring fit: {max(inside.size - 1, 0)} ring periods between "
                             f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        first, last = inside[0], inside[-1]
        span = (time >= first) & (time <= last)
        points.append(((inside.size - 1) / (last - first),
                       np.trapezoid(vreg[span], time[span]) / (time[span][-1] - time[span][0]),
                       -np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])))
    frequency, level, draw = (np.array(column) for column in zip(*points))
    return level, frequency, draw


def divider_delay(time, ck, out, vdd):
    """Delay from the ring edge that launches each divider edge to that edge.

    The divider's output flop is clocked by the ring, so the launching edge
    is the last ring rising edge before the output edge.
    """
    rings = measure.crossings(time, ck, vdd / 2, "rise", hysteresis=0.05 * vdd)
    outs = measure.crossings(time, out, vdd / 2, "rise", hysteresis=0.05 * vdd)
    outs = outs[outs > rings[0]] if rings.size else outs
    if rings.size < 2 or outs.size == 0:
        raise BenchError("ring fit: no divider edge after a ring edge")
    delays = outs - rings[np.searchsorted(rings, outs) - 1]
    if delays.max() - delays.min() > DELAY_SPREAD:
        raise BenchError(f"ring fit: divider delays spread over {(delays.max() - delays.min()) * 1e12:.1f} ps")
    return float(np.median(delays))


def check_curve(level, frequency, draw):
    """The fitted ring must speed up and draw more with VREG."""
    level, frequency, draw = (np.asarray(array, dtype=float) for array in (level, frequency, draw))
    if level.size < 2 or not (level.size == frequency.size == draw.size):
        raise BenchError("ring fit: fewer than two points")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(frequency)) and np.all(np.isfinite(draw))):
        raise BenchError("ring fit: a point is not finite")
    order = np.argsort(level)
    level, frequency, draw = level[order], frequency[order], draw[order]
    if np.any(np.diff(level) <= 0) or np.any(np.diff(frequency) <= 0) or np.any(draw <= 0):
        raise BenchError("ring fit: frequency or current does not rise with VREG")
    return level, frequency, draw


def interpolate_level(level, frequency, target):
    """VREG at which the fitted curve gives target, linear between points."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"ring fit: {target / 1e6:.2f} MHz lies outside {frequency[0] / 1e6:.2f} "
                         f"to {frequency[-1] / 1e6:.2f} MHz")
    return float(np.interp(target, frequency, level))


def start_ring(folder, name, levels, bands, vdd, loaded=True):
    includes = [ROOT / "circuits/div.sp"] if loaded else []
    return Deck(folder, name, ring_deck(levels, bands, vdd, f"{name}.data", loaded), includes)


def finish_ring(deck, levels, vdd, loaded=True):
    """Points (VREG, frequency, current) of each level, and the divider delay."""
    deck.finish()
    probes = ["ck", "vreg", "current"] + (["div_out"] if loaded else [])
    time, values = measure.read_wrdata(deck.folder / f"{deck.name}.data", probes, singlescale=True)
    level, frequency, draw = ring_points(time, values["ck"], values["vreg"], values["current"],
                                         plateau_windows(len(levels)), vdd)
    delay = divider_delay(time, values["ck"], values["div_out"], vdd) if loaded else None
    return level, frequency, draw, delay


# =============================================================================
# DAC, filter and LDO
# =============================================================================

def dac_deck(codes, currents=None, expression=None):
    """VREG at each DAC code, from the operating point of the core.

    The load is a fixed current at each of currents, or the fitted ring
    current as a B-source expression of v(vreg). The reference input is held
    low, so the DTC and the detector stay still.
    """
    if (currents is None) == (expression is None):
        raise ValueError("give currents or an expression")
    lines = [".param code=32 load=0",
             "vsupply supply 0 {vdd}", "rsupply supply vdd 0.5",
             "vrefin  ref_in 0 0", "vdivout div_out 0 0", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    for bit in range(6):
        lines += [f"vd{bit} sd{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}",
                  f"rd{bit} sd{bit} ld{bit} 200"]
    lines += ["xcore ref_in ref_clk bbpd_sign div_clk lo lo lo lo lo lo lo lo lo ld5 ld4 ld3 ld2 ld1 ld0 lo "
              "hi hi hi hi div_out vreg dtc_out dith vref vdd 0 kazclk_core",
              "iload vreg 0 {load}" if expression is None else f"bload vreg 0 i = {expression}",
              ".control", "set num_threads=1"]
    for code in codes:
        for index, current in enumerate(currents or [None]):
            lines += [f"alterparam code = {code}"]
            if current is not None:
                lines += [f"alterparam load = {current:.6g}"]
            lines += ["reset", "op", "let level = v(vreg)", f"echo \"vreg_{code}_{index} = $&level\""]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def start_dac(folder, name, codes, currents=None, expression=None):
    return Deck(folder, name, dac_deck(codes, currents, expression), [ROOT / "circuits/kazclk.sp"])


def finish_dac(deck, codes, count=1):
    """VREG as codes x loads."""
    figures = deck.finish()
    return np.array([[figure(figures, f"vreg_{code}_{index}", deck.name) for index in range(count)]
                     for code in codes])


def load_expression(level, draw):
    """Fitted ring current as a B-source expression of v(vreg)."""
    pairs = ", ".join(f"{x:.6f}, {y:.6e}" for x, y in zip(level, draw))
    return f"pwl(v(vreg), {pairs})"


def fine_word(target, codes, levels):
    """Fine word whose mean DAC level gives VREG = target, 64 LSB a code."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0) or np.any(np.diff(levels) <= 0):
        raise BenchError("DAC fit: VREG does not rise with the code")
    if not levels[0] <= target <= levels[-1]:
        raise BenchError(f"DAC fit: VREG {target:.4f} V lies outside {levels[0]:.4f} to {levels[-1]:.4f} V")
    return int(round(64 * np.interp(target, levels, codes)))
