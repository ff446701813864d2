# =============================================================================
# powerbench.py  whole-IP power at 900 MHz on transistors
# =============================================================================
import math
import resource
import sys
from pathlib import Path

import numpy as np

from kazclk import fits, locked, settling
from kazclk.cosim import F_REF, ROOT, T_REF, BenchError, raw_table
from kazclk.logicpower import logic_power

N_INTEGER = 18
FRACTION  = 0
F_POWER   = (N_INTEGER + FRACTION / 65536) * F_REF    # 900 MHz, post-divider 1, 200 fF on clk_out

# The closed window runs at the open runs' 20 ps (56 steps a ring cycle), so
# the frequency read in the still runs holds there and no meter run is needed.
STEP            = locked.OPEN_STEP
CLOSED_CYCLES   = 6
FIRST_CYCLE     = 1                     # the first closed cycle holds the restart
LEAST_CYCLES    = 4
STOP_SPARE      = 2e-9                  # past the last reference edge, for its ref_clk edge
FREQUENCY_LIMIT = 1e-3                  # ring frequency in the window against 900 MHz
SUM_TOLERANCE   = 1e-3                  # block currents against the supply current

TOP        = "kazclk"
TOP_PATH   = "xip"
SUPPLY     = "vdd"
REGULATED  = "vreg"
KIT_PREFIX = "sky130_fd_sc_hd__"

# power shares in print order
SHARES = {
    "ring_ldo":    "ring through the LDO",
    "ldo":         "LDO amplifier and minimum load",
    "bias":        "bias",
    "dac":         "DAC and filter",
    "divider":     "level shifter and divider",
    "outbuf":      "output buffer",
    "refbuf":      "reference buffer",
    "dtc":         "DTC",
    "detector":    "detector",
    "kit_buffers": "kit buffers",
}

# The ring's vdd pin feeds its level shifter and band decode.
BLOCK_SHARES = {
    "refbuf": "refbuf",
    "dtc":    "dtc",
    "bbpd":   "detector",
    "bias":   "bias",
    "dac":    "dac",
    "ldo":    "ldo",
    "ring":   "divider",
    "div":    "divider",
    "outbuf": "outbuf",
}


# -----------------------------------------------------------------------------
# Supply split of the analog top
# -----------------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_words(line):
    return line.split("$")[0].split()


def share_of(model):
    if model.startswith(KIT_PREFIX):
        return "kit_buffers"
    if model not in BLOCK_SHARES:
        raise BenchError(f"no power share for subckt {model}")
    return BLOCK_SHARES[model]


def split_supplies(text, top=TOP, path=TOP_PATH):
    """The analog top with every block's vdd behind its own 0 V source.

    Each block or kit cell placed in the top's subckts gets node
    vdd_INSTANCE, fed from vdd through source vsup_INSTANCE, and the ring's
    VREG pin gets source vldo_INSTANCE, whose power is moved from the LDO's
    share to the ring's. A subckt of the same text placed in the top keeps
    vdd and is split inside. Any other element on vdd fails, because its
    current would reach no share. Returns the text and one entry a source:
    vector, instance and the shares it adds to (+1) or takes from (-1).
    """
    lines = logical_lines(text)
    bodies, current = {}, None
    for index, line in enumerate(lines):
        words = element_words(line)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"garbled .subckt line {line!r}")
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif current is not None:
            bodies[current].append(index)
    if current is not None:
        raise BenchError(f"subckt {current} has no .ends")
    if top not in bodies:
        raise BenchError(f"no subckt {top}")

    # instance paths from the top down
    paths, pending = {top: path}, [top]
    while pending:
        name = pending.pop()
        for index in bodies[name]:
            words = element_words(lines[index])
            model = words[-1].lower()
            if words[0][0].lower() == "x" and model in bodies:
                if model in paths:
                    raise BenchError(f"subckt {model} is placed more than once")
                paths[model] = f"{paths[name]}.{words[0].lower()}"
                pending.append(model)

    # one source a supply pin
    sources = []
    for name in paths:
        for index in bodies[name]:
            words = element_words(lines[index])
            element = words[0].lower()
            nodes = [word.lower() for word in words[1:]]
            if element[0] != "x":
                if SUPPLY in nodes:
                    raise BenchError(f"{element} in {name} sits on {SUPPLY} outside a block")
                continue
            parameters = []
            while "=" in words[-1]:
                parameters.insert(0, words.pop())
            model = words[-1].lower()
            pins = [word.lower() for word in words[1:-1]]
            if model in bodies:
                continue
            share = share_of(model)
            if SUPPLY not in pins:
                raise BenchError(f"{element} ({model}) in {name} has no {SUPPLY} pin")
            added = [f"vsup_{element} {SUPPLY} {SUPPLY}_{element} 0"]
            sources.append(dict(vector=f"i(v.{paths[name]}.vsup_{element})", instance=f"{paths[name]}.{element}",
                                shares={share: 1}))
            renamed = {SUPPLY: f"{SUPPLY}_{element}"}
            if model == "ring":
                if REGULATED not in pins:
                    raise BenchError(f"{element} (ring) in {name} has no {REGULATED} pin")
                renamed[REGULATED] = f"{REGULATED}_{element}"
                added.append(f"vldo_{element} {REGULATED} {REGULATED}_{element} 0")
                sources.append(dict(vector=f"i(v.{paths[name]}.vldo_{element})",
                                    instance=f"{paths[name]}.{element}", shares={"ring_ldo": 1, "ldo": -1}))
            pins = [renamed.get(pin, pin) for pin in pins]
            lines[index] = "\n".join([" ".join([element, *pins, model, *parameters]), *added])

    if not sources:
        raise BenchError(f"no block in subckt {top}")
    header = ["* analog top with every block's supply behind its own 0 V source, written by the power bench"]
    return "\n".join(header + lines) + "\n", sources


def write_split(source, target):
    source, target = Path(source), Path(target)
    text, sources = split_supplies(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return sources


# -----------------------------------------------------------------------------
# Power over whole reference cycles
# -----------------------------------------------------------------------------

def cycle_mean(time, value, edges):
    """Mean of value from the first edge to the last, whole cycles only."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.size != value.size or time.size < 2:
        raise BenchError(f"{time.size} times and {value.size} values")
    if edges.size < 2:
        raise BenchError(f"{edges.size} reference edges hold no whole cycle")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(edges) <= 0):
        raise BenchError("times and reference edges must be increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise BenchError("reference edges lie outside the run")
    first, last = edges[0], edges[-1]
    inside = (time > first) & (time < last)
    span = np.concatenate([[first], time[inside], [last]])
    level = np.concatenate([[np.interp(first, time, value)], value[inside], [np.interp(last, time, value)]])
    if not np.all(np.isfinite(level)):
        raise BenchError("value is not finite inside the cycles")
    return float(np.trapezoid(level, span) / (last - first))


def cycle_means(time, value, edges):
    """Mean of value over each whole cycle between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise BenchError(f"{edges.size} reference edges hold no whole cycle")
    return np.array([cycle_mean(time, value, edges[index:index + 2]) for index in range(edges.size - 1)])


def block_powers(time, supply, currents, sources, edges):
    """Mean power of each share over whole cycles, in W, from the supply voltage and the block currents."""
    powers = dict.fromkeys(SHARES, 0.0)
    fed = set()
    for source in sources:
        if source["vector"] not in currents:
            raise BenchError(f"no current {source['vector']}")
        power = cycle_mean(time, np.asarray(supply) * np.asarray(currents[source["vector"]]), edges)
        for share, sign in source["shares"].items():
            if share not in powers:
                raise BenchError(f"unknown share {share}")
            powers[share] += sign * power
            fed.add(share)
    missing = [share for share in SHARES if share not in fed]
    if missing:
        raise BenchError(f"no source feeds {', '.join(missing)}")
    return powers


def check_sum(powers, total, tolerance=SUM_TOLERANCE):
    """Relative difference of the shares' sum from the supply's power; fails beyond tolerance."""
    if not math.isfinite(total) or total <= 0:
        raise BenchError(f"supply power {total:.4g} W is not positive")
    difference = (sum(powers.values()) - total) / total
    if not abs(difference) <= tolerance:
        raise BenchError(f"block powers add up to {sum(powers.values()) * 1e3:.4f} mW against "
                         f"{total * 1e3:.4f} mW from the supply")
    return difference


def read_supplies(raw_path, sources):
    """Time, vdd, the IP's supply current, ref_clk and the block currents of a streamed run."""
    vectors, table = raw_table(raw_path)
    wanted = ["v(vdd)", "i(vsupply)", "v(ref_clk)"] + [source["vector"] for source in sources]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise BenchError(f"{raw_path}: no vector {', '.join(missing)}")
    time = np.array(table[:, 0])
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{raw_path}: time not increasing")
    column = {name: np.array(table[:, vectors.index(name)]) for name in wanted}
    currents = {source["vector"]: column[source["vector"]] for source in sources}
    return time, column["v(vdd)"], -column["i(vsupply)"], column["v(ref_clk)"], currents


def power_edges(reference_rises, first_edge):
    """Rising ref_clk edges from the one after the closed run's first reference edge."""
    edges = np.asarray(reference_rises, dtype=float)
    edges = edges[edges > first_edge + FIRST_CYCLE * T_REF - T_REF / 2]
    if edges.size < LEAST_CYCLES + 1:
        raise BenchError(f"{max(edges.size - 1, 0)} whole reference cycles, at least {LEAST_CYCLES} needed")
    return edges


# -----------------------------------------------------------------------------
# Start at 900 MHz
# -----------------------------------------------------------------------------

def presets_at(dtc_log, frequency):
    """DTC presets for the ring period at frequency, from the delays in the fit's DTC log."""
    path = Path(dtc_log)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    figures = {}
    for key, value in fits.FIGURE.findall(path.read_text()):
        figures.setdefault(key, []).append(float(value))
    delays = [fits.figure(figures, f"dtc_delay_{index}", "dtc") for index in range(len(fits.DTC_CODES))]
    return fits.dtc_presets(delays, 1 / frequency)


def start_code(codes, levels, level):
    """DAC code nearest a VREG level, on the line through the DAC's local levels."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.size < 2 or codes.size != levels.size or not np.all(np.isfinite(levels)):
        raise BenchError("the DAC's local fit needs two finite levels or more")
    slope, intercept = np.polyfit(codes, levels, 1)
    if not slope > 0:
        raise BenchError("VREG does not rise with the DAC code")
    return min(max(int(round((level - intercept) / slope)), 1), 62)


class PowerBench(locked.Bench):

    def __init__(self):
        super().__init__()
        self.ratio = dict(N_INTEGER=N_INTEGER, FRACTION=FRACTION)

    def power_run(self, start, word, shift, top):
        first_edge = start["first_edge"] + shift
        stop = first_edge + CLOSED_CYCLES * T_REF + STOP_SPARE
        return locked.Run(self, "closed", word, step=STEP, stop=stop, first_edge=first_edge, start=start,
                          close=True, raw=True, top=top)


def start_in_lock(bench):
    """Trip point, lock word and restart state of a closed window at 900 MHz.

    The settling run's fits at the corner give the band, the trip point and
    the DTC delays, from which the DTC presets are taken for the 900 MHz
    ring period. Still runs read the lock word, a settle run carries VREG
    to it, and the reference shift puts the first closed divider edge on
    the trip point, as in the run on transistors alone.
    """
    preset = bench.preset
    fit = settling.fit_blocks(bench.folder, bench.vdd, agreement=False)
    bench.seconds += fit["cpu"]
    dtc = presets_at(bench.folder / "fits" / "dtc.log", F_POWER)
    preset.update(band=fit["band"], step=dtc["step"], gain=dtc["gain"], offset=dtc["offset"], lsb=dtc["lsb"])
    trip = fit["trip"]
    level = fits.interpolate_level(fit["level"], fit["frequency"], F_POWER)
    current = float(np.interp(level, fit["level"], fit["draw"]))
    gain = locked.fine_gain(fit, bench.folder / "fits" / "dac_local.log", F_POWER)
    print(f"power_dtc_gain = {dtc['gain']}")
    print(f"power_dtc_offset = {dtc['offset']}")
    print(f"power_vreg_target_v = {level:.5f}")
    print(f"ring_gain_hz_per_lsb = {gain:.0f}")

    # lock word from still codes
    code = start_code(fit["dac_codes"], fit["dac_levels"], level)
    source = bench.cold_run(code, locked.preload(level, current),
                            fits.load_expression(fit["level"], fit["draw"])).finish()
    readings, tails = [], []
    for attempt in range(locked.STILL_ATTEMPTS):
        frequency, _, tail = locked.still_reading(source, None, 1.0)
        readings.append((code, frequency))
        tails.append(tail)
        lock = locked.still_lock_word(readings, gain, F_POWER)
        print(f"still_code_{attempt} = {code}")
        print(f"still_frequency_{attempt}_mhz = {frequency / 1e6:.5f}")
        print(f"lock_word_{attempt} = {lock:.2f}")
        within = min(max(math.floor(lock / 64), 1), 62)
        if within == code or attempt == locked.STILL_ATTEMPTS - 1:
            break
        code = within
        start = bench.restart_point(source, source.reference_edge(source.cycles) - locked.SAVE_LEAD)
        source = bench.still_run(f"still_{code}", start, code, locked.STILL_CYCLES).finish()

    # settle run at the lock word
    word = int(round(lock))
    if not locked.INTEGRAL_LOW >> 6 <= word <= locked.INTEGRAL_HIGH >> 6:
        raise BenchError(f"lock word {word} lies outside the integrator's range")
    measured = [tail for tail in tails if tail is not None]
    cycles = locked.settle_cycles(word - code * 64, measured[-1] if measured else None)
    settle = bench.settle_run(source, word, cycles).finish()
    print(f"settle_cycles = {cycles}")
    start = bench.restart_point(settle, settle.reference_edge(settle.cycles) - locked.SAVE_LEAD)

    # reference shift, every run at the same step
    moment = start["moment"]
    shift, divider_edge = locked.predicted_shift(settle.edges("xip.dtc_out") - moment,
                                                 settle.edges("xip.div_out") - moment,
                                                 start["first_edge"] + T_REF, 1.0, dict(dtc=0.0, divider=0.0), trip)
    if divider_edge + 1 / F_POWER > settle.time[-1] - moment:
        raise BenchError("the settle run ends before the divider edge that the closed run starts on")
    print(f"start_word = {word}")
    print(f"start_shift_ps = {shift * 1e12:.2f}")
    return trip, word, start, shift


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

def checked_logic(figures):
    """The logic's figures, failing on a missing or unusable total."""
    if not isinstance(figures, dict):
        raise BenchError("the logic's power came back without figures")
    value = figures.get("logic_mw")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"the logic's power is {value!r}, not a positive number of mW")
    return figures


def logic_figures(folder):
    """The logic's power from OpenSTA on the netlist synthesised to sky130_fd_sc_hd."""
    return checked_logic(logic_power(Path(folder)))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def process_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def report_window(bench, closed, trip, edges):
    """Lock figures of the closed window, and a failure when its ring is not at 900 MHz."""
    references, _, errors, _ = locked.cycle_table(closed.edges("ref_clk"), closed.edges("ref_clk", "fall"),
                                                  closed.edges("xip.dtc_out"), closed.edges("xip.div_out"),
                                                  closed.time, closed.values["bbpd_sign"], bench.vdd)
    tail = errors[FIRST_CYCLE:] - trip
    if tail.size:
        print(f"start_error_ps = {tail[0] * 1e12:.2f}")
        print(f"error_max_ps = {np.nanmax(np.abs(tail)) * 1e12:.2f}")
    offset = locked.mean_frequency(closed.ring, edges[0], edges[-1]) / F_POWER - 1
    print(f"closed_frequency_ppm = {offset * 1e6:.1f}")
    if abs(offset) > FREQUENCY_LIMIT:
        raise BenchError(f"the ring ran {offset * 1e6:.0f} ppm from {F_POWER / 1e6:.1f} MHz in the power window")


def run():
    bench = PowerBench()
    trip, word, start, shift = start_in_lock(bench)

    # closed window on the split supplies
    sources = write_split(ROOT / "circuits/kazclk.sp", bench.folder / "kazclk_supplies.sp")
    closed = bench.power_run(start, word, shift, bench.folder / "kazclk_supplies.sp").finish()
    time, supply, current, reference, currents = read_supplies(closed.folder / "closed.raw", sources)
    edges = power_edges(locked.rising(time, reference, bench.vdd), closed.first_edge)
    report_window(bench, closed, trip, edges)

    # analog shares
    total = cycle_mean(time, supply * current, edges)
    powers = block_powers(time, supply, currents, sources, edges)
    difference = check_sum(powers, total)
    cycles = cycle_means(time, supply * current, edges)
    print(f"power_cycles = {edges.size - 1}")
    print(f"vdd_v = {cycle_mean(time, supply, edges):.5f}")
    print(f"supply_sources = {len(sources)}")
    print(f"block_sum_ppm = {difference * 1e6:.1f}")
    print(f"cycle_mw_min = {cycles.min() * 1e3:.4f}")
    print(f"cycle_mw_max = {cycles.max() * 1e3:.4f}")
    for share, power in powers.items():
        print(f"{share}_mw = {power * 1e3:.4f}")
    print(f"analog_mw = {total * 1e3:.4f}")
    print(f"time_points = {bench.points}")
    print(f"analog_cpu_s = {bench.seconds:.1f}")

    # Analog from the whole transistor deck above, logic from OpenSTA on the
    # synthesised netlist with the activity of a logic bench run in lock.
    before = process_seconds()
    logic = logic_figures(bench.folder / "logic")
    spent = process_seconds() - before
    for name, value in logic.items():
        label = name if name.startswith("logic_") else f"logic_{name}"
        if label not in ("logic_mw", "logic_cpu_s") and isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{label} = {value:g}")
    print(f"logic_cpu_s = {spent:.1f}")
    print(f"logic_mw = {logic['logic_mw']:.4f}")
    print("power sources: analog blocks from the whole transistor deck in this run, "
          "logic from OpenSTA on the netlist synthesised to sky130_fd_sc_hd")
    print(f"total_mw = {total * 1e3 + logic['logic_mw']:.4f}")
    print(f"cpu_seconds = {process_seconds():.1f}")


def main():
    try:
        run()
    except (BenchError, KeyError, ValueError, OSError) as failure:
        print(f"power bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
