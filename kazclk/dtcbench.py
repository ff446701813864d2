# =============================================================================
# dtcbench.py  DTC delay table, mapped INL and tap stepping
# =============================================================================
"""python3 -m kazclk.dtcbench [carry]

The command bench `dtc`. One transient at the corner of the signoff header
runs the reference at 50 MHz through the reference buffer into the DTC and
the detector, and loads a new code after every rising edge as the logic does.
It times all 8 taps at all 64 fine codes, then swaps taps 0 and 7 every cycle
and counts the output edges, then disables the DTC.

At a corner where the model bench of the same sign-off has already
finished the same deck, the bench measures that run's waveform instead of
simulating it again (section "The model bench's run of the same deck"), and
prints table_run; its time_points and cpu_s are then those of that run, spent
in the model bench.

With `carry` it is the short bench `dtccarry`: the same fixture times fine
codes 0, 31, 32 and 63 at every tap, for the fine bank's cover and its step
at the bit-5 carry. A mismatch sample (SIGNOFF_SEED set) times only the
codes that the INL after the mapping reads, and prints that INL.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kazclk import fits, measure, ports, twin
from kazclk.cosim import ROOT, STDCELLS, BenchError

FIXTURE = ROOT / "benches/blocks/dtc_tb.sp"

PERIOD     = 20e-9                      # reference period
FALL       = 2e-9                       # first falling edge of the source
EDGE       = 1e-9                       # source edges
CODE_LAG   = 1e-9                       # code change after the rising source edge, as the logic's flops
CODE_EDGE  = 100e-12
MAX_STEP   = 20e-12                     # step limit from the reference edge until the output has risen
LEAD       = 0.1e-9                     # the limit starts this long before the middle of the source edge
WINDOW     = 9e-9                       # latest end of a window after the edge
OPTIONS    = "method=trap klu vntol=1e-4 abstol=1e-10"
RING_PERIOD = 1 / 450e6                 # range of the INL row

TABLE = [(tap, fine) for tap in range(8) for fine in range(64)]

# A mismatch sample feeds only row dtc_inl, so it times the codes that the
# mapping reads at tt (fine codes below 47 of taps 1 to 6) and the preset
# codes, in the table's order. It reads only codes followed by the same code
# as in the whole table (SAMPLE_READ), because the next code is written while
# the edge is still in the chain.
SAMPLE_FINES = 48
SAMPLE_CODES = ([(0, 0), (0, 1), (0, 63)]
                + [code for tap in range(1, 7) for code in [(tap, fine) for fine in range(SAMPLE_FINES)] + [(tap, 63)]]
                + [(7, 0), (7, 1)])
SAMPLE_READ = {code for code, after in zip(SAMPLE_CODES, SAMPLE_CODES[1:])
               if TABLE.index(after) == TABLE.index(code) + 1}
CARRY_FINES = (0, 31, 32, 63)
CARRY_CODES = [(tap, fine) for tap in range(8) for fine in CARRY_FINES]
STEPPING = [(0, 63), (7, 63)] * 4 + [(0, 0), (7, 0)] * 4
IDLE = 2                                # cycles with the DTC disabled at the end

PROBES = ["ref", "out"]


# =============================================================================
# Deck
# =============================================================================

def rise_time(cycle):
    """Rising source edge of a cycle, at the middle of its ramp."""
    return FALL + PERIOD / 2 + EDGE / 2 + cycle * PERIOD


def bit_source(name, node, levels, vdd, lag=CODE_LAG):
    """PWL of one logic output that takes levels[k] for the edge of cycle k.

    A code for cycle k is written 1 ns after the rising source edge of cycle
    k - 1, and the register in the DTC takes it on the falling edge.
    """
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = rise_time(cycle - 1) + lag
            points += [(start, levels[cycle - 1]), (start + CODE_EDGE, levels[cycle])]
    text = " ".join(f"{time:.6g} {vdd * level:g}" for time, level in points)
    lines = [f"V{name} {node} 0 pwl("]
    words = text.split()
    for index in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[index:index + 12]))
    lines.append("+ )")
    return lines


def sequence(codes=TABLE, stepping=STEPPING, idle=IDLE):
    """Codes and enable for every cycle of the run."""
    cycles = list(codes) + list(stepping)
    cycles += cycles[-1:] * idle
    enable = [1] * (len(codes) + len(stepping)) + [0] * idle
    return cycles, enable


def deck(vdd, codes=TABLE, stepping=STEPPING, idle=IDLE, max_step=MAX_STEP, options=OPTIONS):
    cycles, enable = sequence(codes, stepping, idle)
    stop = rise_time(len(cycles) - 1) + PERIOD / 2
    lines = ["kazclk dtc bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {STDCELLS}",
             f".include {FIXTURE}",
             "",
             "* reference, starting high so that the register takes the first code on a falling edge",
             f"Vref source 0 pulse({vdd:g} 0 {FALL:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
             "",
             "* code and enable"]
    for bit in range(3):
        lines += bit_source(f"c{bit}", f"c{bit}_src", [tap >> bit & 1 for tap, _ in cycles], vdd)
    for bit in range(6):
        lines += bit_source(f"f{bit}", f"f{bit}_src", [fine >> bit & 1 for _, fine in cycles], vdd)

    # The enable has no register, so it falls after the falling edge to
    # leave the last edge whole.
    lines += bit_source("en", "en_src", enable, vdd, PERIOD / 2 + CODE_LAG)

    # Step limit by window: from just before each rising edge at the
    # buffered reference until the output has risen the step is held to
    # max_step, elsewhere only the truncation error sets it. ngspice takes
    # the limit from tstep again on each resume unless nostepsizelimit is set.
    # A window also ends 9 ns after its edge, so that a lost output edge
    # costs one cycle at the limit and not the rest of the run.
    lines += ["", f".options {options}", ".control", "set num_threads=1",
              f"let high = {0.9 * vdd:g}",
              "save v(ref) v(out)",
              "set nostepsizelimit",
              f"stop when time > {rise_time(0) - LEAD:.6g}",
              f"tran {max_step:g} {stop:.6g}"]
    active = len(codes) + len(stepping)
    for cycle in range(active):
        lines += ["delete all", "unset nostepsizelimit", "stop when v(out) > $&high",
                  f"stop when time > {rise_time(cycle) + WINDOW:.6g}", "resume",
                  "delete all", "set nostepsizelimit"]
        if cycle + 1 < active:
            lines += [f"stop when time > {rise_time(cycle + 1) - LEAD:.6g}", "resume"]
    lines += ["resume", "unset nostepsizelimit"]
    lines += ["rusage all",
              "let time_points = length(time)",
              "print time_points",
              "set wr_singlescale",
              "set numdgt=15",
              "wrdata dtc.data v(ref) v(out)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(folder, vdd, **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dtc.sp").write_text(deck(vdd, **options))
    return subprocess.Popen(["ngspice", "-b", "dtc.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(folder, process, vdd, codes=TABLE, stepping=STEPPING, idle=IDLE):
    """Delays and edge counts of a finished run, as a dict."""
    folder = Path(folder)
    text = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    (folder / "dtc.log").write_text(text)
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"ngspice failed in the DTC run; see {folder / 'dtc.log'}")
    return run_result(folder, text, usage.ru_utime + usage.ru_stime, vdd, codes, stepping, idle)


def run_result(folder, text, seconds, vdd, codes, stepping, idle):
    """Delays and edge counts from a run's log text and its waveform file in folder."""
    if fits.FAILURE.search(text):
        raise BenchError(f"ngspice failed in the DTC run; see {folder / 'dtc.log'}")
    points = re.search(r"(?m)^time_points\s*=\s*([0-9.eE+]+)", text)
    if not points:
        raise BenchError("the DTC run printed no time-point count")
    try:
        time, values = measure.read_wrdata(folder / "dtc.data", PROBES, singlescale=True)
    except ValueError as failure:
        raise BenchError(f"DTC run: {failure}") from None
    result = waveform_result(time, values["ref"], values["out"], vdd, codes, stepping, idle)
    result.update(points=int(float(points[1])), seconds=seconds)
    return result


def run(folder, vdd, codes=TABLE, stepping=STEPPING, idle=IDLE, **options):
    process = start(folder, vdd, codes=codes, stepping=stepping, idle=idle, **options)
    return finish(folder, process, vdd, codes, stepping, idle)


# =============================================================================
# The model bench's run of the same deck
# =============================================================================
# The model bench runs this bench's whole deck at its corner (module
# modelbench, folder dtc_table) and writes FINISHED there once that run has
# ended well, with the run's CPU time. In the same sign-off the corner's own
# bench reads that run instead of simulating the deck a second time, when
# the deck is the same text but for the two include lines of the run's own
# header and cells, the headers are the same text, and every subcircuit of
# this bench's cells is the same circuit in the model bench's cells.

SHARED_TABLE = ("model", "dtc_table")   # below the sign-off's spec folder, beside this bench's
FINISHED     = "finished"


def same_cells(own, other):
    """True when every subcircuit of the cells text own has the same ports and lines in other.

    Each side is read by ports.subckt_body, so comments, continuations and
    case do not count; a subcircuit missing, doubled or unended on either side
    is not the same.
    """
    names = [words[1].lower() for words in (line.split() for line in own.splitlines())
             if len(words) > 1 and words[0].lower() == ".subckt"]
    try:
        return bool(names) and all(ports.subckt_body(own, name) == ports.subckt_body(other, name)
                                   for name in names)
    except ports.PortError:
        return False


def includes(text):
    """Header and cells of a deck written by deck(): its second and third lines."""
    lines = text.splitlines()
    if len(lines) < 3 or not all(line.startswith(".include ") for line in lines[1:3]):
        raise BenchError("a DTC deck without its header and cells includes")
    return Path(lines[1][len(".include "):]), Path(lines[2][len(".include "):])


def same_run(own_deck, other_deck):
    """True when other_deck simulates exactly what own_deck does (see the section's comment)."""
    own_header, own_cells = includes(own_deck)
    other_header, other_cells = includes(other_deck)
    if not other_header.is_file() or not other_cells.is_file():
        return False
    if own_header.read_text() != other_header.read_text():
        return False
    if not same_cells(own_cells.read_text(), other_cells.read_text()):
        return False
    swapped = other_deck.splitlines()
    swapped[1:3] = own_deck.splitlines()[1:3]
    return "\n".join(swapped) == "\n".join(own_deck.splitlines())


def shared_run(folder, vdd):
    """The model bench's finished run of this bench's deck at the same corner, or None."""
    folder = Path(folder).resolve()
    other = folder.parent.parent.joinpath(SHARED_TABLE[0], folder.name, SHARED_TABLE[1])
    if not (other / FINISHED).is_file() or not (other / "dtc.sp").is_file():
        return None
    if not same_run(deck(vdd), (other / "dtc.sp").read_text()):
        return None
    return other


def mark_finished(folder, result):
    """Written by the model bench after its run of this deck ended well."""
    (Path(folder) / FINISHED).write_text(f"{result['seconds']:.1f}\n")


def read_finished(folder, vdd):
    """Delays and edge counts of the whole deck's run that the model bench finished, as finish() gives them."""
    folder = Path(folder)
    try:
        seconds = float((folder / FINISHED).read_text())
    except ValueError:
        raise BenchError(f"{folder / FINISHED} holds no CPU time") from None
    return run_result(folder, (folder / "dtc.log").read_text(), seconds, vdd, TABLE, STEPPING, IDLE)


def dtc_table(folder, vdd):
    """Delay from the buffered reference edge to the DTC output edge, seconds, (8, 64)."""
    return run(folder, vdd)["table"]


# =============================================================================
# Waveforms
# =============================================================================

def cycle_edges(time, ref, out, vdd, cycles):
    """Reference edges, first output edge and output edge counts of every cycle.

    A cycle runs from one rising edge of the buffered reference to the next.
    Output edges are counted at 20 % and at 80 % of the supply, so a runt
    counts at one level only, and the cycle's error is the larger miscount.
    """
    band = 0.05 * vdd
    ref_edges = measure.crossings(time, ref, 0.5 * vdd, "rise", band)
    if ref_edges.size != cycles:
        raise BenchError(f"DTC run: {ref_edges.size} reference edges for {cycles} cycles")
    ends = np.append(ref_edges[1:], ref_edges[-1] + PERIOD)
    middle = measure.crossings(time, out, 0.5 * vdd, "rise", band)
    low = measure.crossings(time, out, 0.2 * vdd, "rise", band)
    high = measure.crossings(time, out, 0.8 * vdd, "rise", band)

    def count(edges):
        return np.array([np.count_nonzero((edges >= begin) & (edges < end))
                         for begin, end in zip(ref_edges, ends)])

    first = np.full(cycles, math.nan)
    for index, (begin, end) in enumerate(zip(ref_edges, ends)):
        inside = middle[(middle >= begin) & (middle < end)]
        if inside.size:
            first[index] = inside[0] - begin
    return ref_edges, first, count(low), count(high)


def waveform_result(time, ref, out, vdd, codes=TABLE, stepping=STEPPING, idle=IDLE):
    cycles, enable = sequence(codes, stepping, idle)
    _, delays, low, high = cycle_edges(time, ref, out, vdd, len(cycles))
    active = len(codes) + len(stepping)
    errors = np.maximum(np.abs(low - 1), np.abs(high - 1))

    table = np.full((8, 64), math.nan)
    for (tap, fine), delay in zip(codes, delays[:len(codes)]):
        table[tap, fine] = delay
    if list(codes) == TABLE and not np.all(np.isfinite(table)):
        missing = [TABLE[index] for index in np.flatnonzero(~np.isfinite(delays[:len(codes)]))]
        raise BenchError(f"DTC run: no output edge at codes {missing[:8]}")

    step_delays = delays[len(codes):active]
    step_reference = np.array([table[tap, fine] for tap, fine in stepping])
    return dict(table=table, edge_errors=int(errors[:len(codes)].sum()),
                tap_step_edge_errors=int(errors[len(codes):active].sum()),
                disabled_edges=int(low[active:].sum() + high[active:].sum()),
                step_delays=step_delays, step_error=step_delays - step_reference)


# =============================================================================
# Figures of the table
# =============================================================================

def table_figures(table):
    """Span, coarse steps and fine cover of a full (8, 64) table, seconds."""
    table = checked_table(table)
    coarse = np.diff(table[:, 0])
    fine_span = table[:, 63] - table[:, 0]
    fine_lsb = fine_span / 63
    codes = np.arange(64)
    endpoint = table - (table[:, :1] + np.outer(fine_lsb, codes))
    dnl = np.diff(table, axis=1) / fine_lsb[:, None] - 1
    return dict(span=float(table.max() - table.min()),
                coarse_max=float(coarse.max()), coarse_min=float(coarse.min()),
                fine_ratio=float(fine_span.min() / coarse.max()),
                fine_lsb=float(fine_lsb.mean()),
                fine_inl=float(np.abs(endpoint).max()),
                fine_dnl=float(np.abs(dnl).max()))


def checked_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (8, 64) or not np.all(np.isfinite(table)):
        raise BenchError("DTC table: not 8 by 64 finite delays")
    return table


def carry_figures(table):
    """Fine cover and the step at the bit-5 carry, from fine codes 0, 31, 32 and 63 of every tap.

    The carry step is given against the tap's mean fine LSB, as a DNL in
    LSB, and the worst tap's is returned with its sign.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (8, 64) or not np.all(np.isfinite(table[:, list(CARRY_FINES)])):
        raise BenchError("DTC carry table: codes 0, 31, 32 and 63 of every tap are not all finite")
    coarse = np.diff(table[:, 0])
    fine_span = table[:, 63] - table[:, 0]
    if np.any(fine_span <= 0) or np.any(coarse <= 0):
        raise BenchError("DTC carry table: the delay does not rise with the code")
    lsb = fine_span / 63
    dnl = (table[:, 32] - table[:, 31]) / lsb - 1
    worst = int(np.argmax(np.abs(dnl)))
    return dict(fine_ratio=float(fine_span.min() / coarse.max()), carry_dnl=float(dnl[worst]), carry_tap=worst)


# =============================================================================
# INL after the code mapping
# =============================================================================

def linear_codes(residues, gain, step, offset):
    """The logic's linear code, tap and fine load for closed-loop residues.

    The arithmetic is that of dtc_map outside a training slot, as
    twin.dtc_code computes it one residue at a time.
    """
    residues = np.asarray(residues, dtype=np.int64)
    divisor = twin.divisor_of(step)
    product = gain * (~residues & 0xFFFF)
    linear = (offset + ((product + 0x80000) >> 20 & 0x3FF)) & 0x7FF
    saturated = linear >= 8 * divisor
    tap = np.where(saturated, 7, linear // divisor)
    fine = np.where(saturated, divisor - 1, (linear % divisor) & 0x3F)
    return linear, tap, fine


def sample_deviation(table, ring_period=RING_PERIOD):
    """mapped_deviation of a mismatch sample's table, which holds only SAMPLE_CODES.

    A mapped code that the sample did not time, or whose next code differs
    from the whole table's, fails rather than being left out.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (8, 64):
        raise BenchError("DTC sample table: not 8 by 64 delays")
    timed = np.zeros((8, 64), dtype=bool)
    timed[tuple(np.array(SAMPLE_CODES).T)] = True
    if np.any(np.isfinite(table) & ~timed):
        raise BenchError("DTC sample table: a delay at a code that the sample does not time")
    presets, linear, tap, fine = mapped_codes(table, ring_period)
    readable = [(int(t), int(f)) in SAMPLE_READ and np.isfinite(table[t, f]) for t, f in zip(tap, fine)]
    if not all(readable):
        missing = sorted({(int(t), int(f)) for t, f, ok in zip(tap, fine, readable) if not ok})
        raise BenchError(f"DTC sample: the mapping reads codes the sample does not time, {missing[:4]}")
    return fitted_deviation(table, presets, linear, tap, fine)


def mapped_codes(table, ring_period):
    """Presets from the table's DTC_CODES, and the linear code, tap and fine code of every residue of one period."""
    presets = fits.dtc_presets([table[tap, fine] for tap, fine in fits.DTC_CODES], ring_period)
    linear, tap, fine = linear_codes(np.arange(1 << 16), presets["gain"], presets["step"], presets["offset"])
    linear, first = np.unique(linear, return_index=True)
    return presets, linear, tap[first], fine[first]


def fitted_deviation(table, presets, linear, tap, fine):
    delay = table[tap, fine]
    slope, intercept = np.polyfit(linear, delay, 1)
    if slope <= 0:
        raise BenchError("DTC mapping: the delay does not rise with the code")
    return dict(linear=linear, tap=tap, fine=fine, deviation=delay - (intercept + slope * linear),
                slope=slope, presets=presets)


def mapped_deviation(table, ring_period=RING_PERIOD):
    """Deviation of the mapped delays from their best straight line, seconds.

    Every residue of one ring period is mapped by the logic's rule with the
    presets that fits.dtc_presets takes from the table. The delays at the
    mapped codes are fitted with a straight line over the linear code, gain
    and offset free. The linear code is the residue scaled by the gain and
    rounded, so this is the fit over residue without the rounding, which is
    quantization and not INL. A residue beyond the range keeps its linear
    code but gets the clamped tap, so saturation shows as INL.
    """
    table = checked_table(table)
    return fitted_deviation(table, *mapped_codes(table, ring_period))


def inl_after_mapping(table, ring_period=RING_PERIOD):
    """Peak INL over one ring period after the code mapping and a best-fit gain, seconds."""
    return float(np.abs(mapped_deviation(table, ring_period)["deviation"]).max())


# =============================================================================
# Bench
# =============================================================================

def report(result):
    """Print the bench's figures; False when the table cannot be mapped to codes.

    A fine bank that cannot cover a coarse step has no code mapping, so its
    INL is left unprinted and the row fails as not measured, while the span
    and fine cover still print.
    """
    table = result["table"]
    figures = table_figures(table)
    for tap in range(8):
        print(f"delay_c{tap}_ns = {table[tap, 0] * 1e9:.5f}")
    print(f"delay_c7_f63_ns = {table[7, 63] * 1e9:.5f}")
    print(f"coarse_step_max_ps = {figures['coarse_max'] * 1e12:.3f}")
    print(f"coarse_step_min_ps = {figures['coarse_min'] * 1e12:.3f}")
    print(f"span_ns = {figures['span'] * 1e9:.5f}")
    print(f"fine_ratio = {figures['fine_ratio']:.5f}")
    print(f"fine_lsb_ps = {figures['fine_lsb'] * 1e12:.4f}")
    print(f"fine_inl_ps = {figures['fine_inl'] * 1e12:.3f}")
    print(f"fine_dnl_lsb = {figures['fine_dnl']:.4f}")
    print(f"edge_errors = {result['edge_errors']}")
    print(f"tap_step_edge_errors = {result['tap_step_edge_errors']}")
    print(f"tap_step_delay_error_ps = {np.abs(result['step_error']).max() * 1e12:.3f}")
    print(f"disabled_edges = {result['disabled_edges']}")
    print(f"time_points = {result['points']}")
    print(f"cpu_s = {result['seconds']:.1f}")

    # mapping last
    try:
        mapping = mapped_deviation(table)
    except BenchError as failure:
        print(f"dtc bench: no code mapping, so no INL: {failure}", file=sys.stderr)
        return False
    print_mapping(mapping)
    return True


def print_mapping(mapping):
    worst = int(np.argmax(np.abs(mapping["deviation"])))
    presets = mapping["presets"]
    print(f"dtc_step = {presets['step']}")
    print(f"dtc_gain = {presets['gain']}")
    print(f"dtc_offset = {presets['offset']}")
    print(f"inl_ps = {abs(mapping['deviation'][worst]) * 1e12:.3f}")
    print(f"inl_tap = {mapping['tap'][worst]}")
    print(f"inl_fine = {mapping['fine'][worst]}")


def report_sample(result):
    """Print a mismatch sample's INL after the mapping, with its presets."""
    mapping = sample_deviation(result["table"])
    print(f"edge_errors = {result['edge_errors']}")
    print(f"time_points = {result['points']}")
    print(f"cpu_s = {result['seconds']:.1f}")
    print_mapping(mapping)


def report_carry(result):
    figures = carry_figures(result["table"])
    print(f"fine_ratio = {figures['fine_ratio']:.5f}")
    print(f"carry_dnl_lsb = {figures['carry_dnl']:.4f}")
    print(f"carry_dnl_abs_lsb = {abs(figures['carry_dnl']):.4f}")
    print(f"carry_tap = {figures['carry_tap']}")
    print(f"edge_errors = {result['edge_errors']}")
    print(f"time_points = {result['points']}")
    print(f"cpu_s = {result['seconds']:.1f}")


def main(arguments):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if arguments == ["carry"]:
            report_carry(run(folder, vdd, codes=CARRY_CODES, stepping=[], idle=0))
        elif arguments:
            raise ValueError(f"unknown arguments {arguments}")
        elif os.environ.get("SIGNOFF_SEED"):
            report_sample(run(folder, vdd, codes=SAMPLE_CODES, stepping=[], idle=0))
        else:
            shared = shared_run(folder, vdd)
            if shared is None:
                report(run(folder, vdd))
            else:
                # figures from the model bench's run of this same deck, measured here
                print(f"table_run = {shared.relative_to(folder.resolve().parent.parent)}")
                report(read_finished(shared, vdd))
    except (BenchError, KeyError, ValueError, OSError) as failure:
        print(f"dtc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
