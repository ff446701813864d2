# =============================================================================
# tuningbench.py  tuning range of every band, and supply pushing
# =============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kazclk.cosim import ROOT, STDCELLS, BenchError

DECK = ROOT / "benches/blocks/tuning_tb.sp"

BANDS = 16
CODES = (4, 59)
PERIODS = 2                             # ring periods a window, even because of the divider load
LEAD = 150e-9                           # first band of a run, ring start included
SETTLE = 12e-9                          # band change to the first window
GAP = 8e-9                              # first window to the second
EDGE = 100e-12                          # band word edges at the source
MIN_STEPS = 50                          # time steps a ring period
MAX_DRIFT_PPM = 1000                    # largest change between a band's two windows

# code, bands from the top down, time step, hold of each band after the first
# Upper and lower bands run apart so that each run's step gives about 50
# points to the period of its own top band, and each hold leaves room for
# three periods of its lowest band after SETTLE and GAP.
RUNS = [
    (59, range(15, 7, -1), 12e-12, 26e-9),
    (59, range(7, -1, -1), 28e-12, 32e-9),
    (4,  range(15, 7, -1), 14e-12, 27e-9),
    (4,  range(7, -1, -1), 32e-12, 35e-9),
]

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURE = re.compile(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)")
PSEUDO_TRANSIENT = re.compile(r"(?m)^Note: Transient op started")
BAND_SOURCE = re.compile(r"(?m)^vb([0-3])\s.*$")


# =============================================================================
# Decks
# =============================================================================

def circuit(text):
    """The bench's circuit, from the line after the title to its options."""
    lines = text.splitlines()
    end = [index for index, line in enumerate(lines) if line.lower().startswith(".options")]
    if len(end) != 1:
        raise BenchError("the tuning deck needs exactly one .options line")
    return "\n".join(lines[1:end[0] + 1]).replace("$ROOT", str(ROOT))


def band_times(count, hold):
    """Start of each band of a run. The first band holds LEAD, which takes in the ring's start."""
    return [0.0] + [LEAD + index * hold for index in range(count - 1)]


def band_sources(bands, hold):
    """Band word sources that step through bands, one each hold.

    The word comes from the same 50 ohm and kit buffers as the static
    word of the pushing deck.
    """
    bands = list(bands)
    if not bands or any(not 0 <= band < BANDS for band in bands):
        raise BenchError(f"bands {bands} out of range")
    starts = band_times(len(bands), hold)
    lines = []
    for bit in range(4):
        levels = ["{vs0}" if band >> bit & 1 else "0" for band in bands]
        points = ["0", levels[0]]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            points += [f"{start:.6g}", before, f"{start + EDGE:.6g}", after]
        lines.append(f"vb{bit}    sb{bit}  0     pwl({' '.join(points)})")
    return "\n".join(lines)


def sweep_body(text, code, bands, step, hold):
    """One run of the sweep: the bench's circuit at one code, the bands stepped."""
    # The operating point with KLU fell back on a pseudo-transient start at
    # code 4, tt, and left VREG 6 mV below vref. 1e11 ohm from every node
    # converges it and lowers VREG by 0.2 mV at that point. run_deck fails
    # a sweep run whose operating point falls back all the same.
    body = circuit(text)
    if "rshunt=1e12" not in body:
        raise BenchError("the tuning deck's options hold no rshunt=1e12")
    body = body.replace("rshunt=1e12", "rshunt=1e11")
    found = sorted(int(bit) for bit in BAND_SOURCE.findall(body))
    if found != [0, 1, 2, 3]:
        raise BenchError("the tuning deck must hold each band source vb0 to vb3 once")
    sources = band_sources(bands, hold).splitlines()
    body = BAND_SOURCE.sub(lambda match: sources[int(match.group(1))], body)
    body = re.sub(r"(?m)^(\.param\s.*\bcode=)\d+", rf"\g<1>{code}", body)
    if f"code={code}" not in body:
        raise BenchError("the tuning deck sets no DAC code parameter")

    # Each window is one trig-targ measure, because a measure keeps 7 digits.
    # Every band is timed twice, GAP apart, and the later window counts.
    bands = list(bands)
    starts = band_times(len(bands), hold)
    stop = LEAD + (len(bands) - 1) * hold
    lines = [".control", "set num_threads=1",
             "save v(xring.a) v(vreg)",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             "let points = length(time)",
             "print points",
             f"meas tran level avg v(vreg) from={stop - hold + SETTLE:.6g} to={stop:.6g}",
             "let half = level/2"]
    for band, end in zip(bands, starts[1:] + [stop]):
        early = end - hold + SETTLE
        late = early + GAP
        name = f"{code:02d}_{band:02d}"
        lines += [
            f"meas tran early_{name} trig v(xring.a) val=$&half rise=1 td={early:.6g} "
            f"targ v(xring.a) val=$&half rise={PERIODS + 1} td={early:.6g}",
            f"meas tran late_{name} trig v(xring.a) val=$&half rise=1 td={late:.6g} "
            f"targ v(xring.a) val=$&half rise={PERIODS + 1} td={late:.6g}",
            f"meas tran end_{name} when v(xring.a)=$&half rise={PERIODS + 1} td={late:.6g}",
            f"meas tran vreg_{name} avg v(vreg) from={late:.6g} to=$&end_{name}",
            f"print early_{name} late_{name} end_{name} vreg_{name}",
        ]
    lines += [".endc", ".end"]
    return body + "\n\n" + "\n".join(lines)


def pushing_body(text):
    """The bench deck as it stands, band 10 at code 32."""
    return "\n".join(text.splitlines()[1:]).replace("$ROOT", str(ROOT))


def write_deck(folder, name, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [f"tuning bench {name}", f".include {header}", f".include {netlist}",
             f".include {STDCELLS}", body.strip()]
    if not lines[-1].rstrip().lower().endswith(".end"):
        lines.append(".end")
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(path, stepped_op=False):
    """Run one deck; its printed figures as name: [values] and its CPU seconds.

    With stepped_op, an operating point that needed ngspice's pseudo-transient
    start fails the run, because that start leaves the bias filters wrong.
    """
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    path.with_suffix(".log").write_text(text)
    if os.waitstatus_to_exitcode(status) != 0 or FAILURE.search(text):
        raise BenchError(f"ngspice failed in {path.name}; see {path.with_suffix('.log')}")
    if stepped_op and PSEUDO_TRANSIENT.search(text):
        raise BenchError(f"the operating point of {path.name} fell back on a pseudo-transient start")
    return figures_of(text), usage.ru_utime + usage.ru_stime


# =============================================================================
# Figures
# =============================================================================

def figures_of(text):
    figures = {}
    for key, value in FIGURE.findall(text):
        figures.setdefault(key, []).append(float(value))
    return figures


def last(figures, key, deck):
    if key not in figures:
        raise BenchError(f"{deck} printed no {key}")
    value = figures[key][-1]
    if not math.isfinite(value):
        raise BenchError(f"{deck} gave {key} = {value}")
    return value


def band_point(figures, code, band, deck):
    """Frequency, drift between the two windows in ppm, VREG and window end of one band."""
    name = f"{code:02d}_{band:02d}"
    early = last(figures, f"early_{name}", deck)
    late = last(figures, f"late_{name}", deck)
    if early <= 0 or late <= 0:
        raise BenchError(f"{deck}: band {band} at code {code} has a window of {early:g} or {late:g} s")
    drift = abs(early / late - 1) * 1e6
    return PERIODS / late, drift, last(figures, f"vreg_{name}", deck), last(figures, f"end_{name}", deck)


def check_run(frequencies, ends, changes, step):
    """Every window inside its band's hold, and every period MIN_STEPS time steps or more."""
    for frequency, end, change in zip(frequencies, ends, changes):
        if end > change:
            raise BenchError(f"a window ended at {end * 1e9:.2f} ns, after the band change at {change * 1e9:.2f} ns")
    steps = 1 / (max(frequencies) * step)
    if steps < MIN_STEPS:
        raise BenchError(f"{steps:.1f} time steps a ring period, below {MIN_STEPS}")
    return steps


def tuning_figures(low, high):
    """Range and overlap of the bands, from each band's frequency at codes 4 and 59.

    low and high hold one frequency a band, band 0 first. Overlap is taken
    between bands next to each other in the band word, in percent of the
    narrower band's span.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != (BANDS,) or high.shape != (BANDS,):
        raise BenchError(f"need {BANDS} bands at each code")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0):
        raise BenchError("a band frequency is missing or not positive")
    span = high - low
    if np.any(span <= 0):
        band = int(np.argmin(span))
        raise BenchError(f"band {band} does not rise from code 4 to code 59")
    overlap = 100 * (high[:-1] - low[1:]) / np.minimum(span[:-1], span[1:])
    worst = int(np.argmin(overlap))
    return dict(fmin=float(low.min()), fmax=float(high.max()), overlap=float(overlap[worst]),
                overlap_band=worst)


# =============================================================================
# Bench
# =============================================================================

def sweep(folder, text):
    """Frequency, VREG and drift of every band at both codes, and the run costs."""
    frequency = {code: np.full(BANDS, np.nan) for code in CODES}
    level = {code: np.full(BANDS, np.nan) for code in CODES}
    drift = {code: np.full(BANDS, np.nan) for code in CODES}
    points, seconds, steps = 0, 0.0, []
    for code, bands, step, hold in RUNS:
        bands = list(bands)
        name = f"sweep_{code:02d}_{bands[0]:02d}"
        figures, cpu = run_deck(write_deck(folder, name, sweep_body(text, code, bands, step, hold)),
                                stepped_op=True)
        seconds += cpu
        points += int(last(figures, "points", name))
        found, ends = [], []
        for band in bands:
            value, moved, vreg, end = band_point(figures, code, band, name)
            frequency[code][band], drift[code][band], level[code][band] = value, moved, vreg
            found.append(value)
            ends.append(end)
        changes = band_times(len(bands), hold)[1:] + [LEAD + (len(bands) - 1) * hold]
        steps.append(check_run(found, ends, changes, step))
    return frequency, level, drift, points, seconds, min(steps)


def run():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()

    # pushing and headroom, band 10 at code 32
    pushing, pushing_cpu = run_deck(write_deck(folder, "pushing", pushing_body(text)))
    for key in ["f_mhz", "vreg_v", "vref_v", "vdd_pin_v", "vreg_ripple_mv", "vreg_step_mv",
                "pushing_dc_ppm_mv", "pushing_step_ppm_mv", "pushing_ppm_mv",
                "headroom_src_mv", "headroom_pass_mv", "headroom_amp_mv",
                "points_dc", "points_step", "steps_cycle"]:
        print(f"{key} = {last(pushing, key, 'pushing'):.6g}")

    # every band at codes 4 and 59
    frequency, level, drift, points, sweep_cpu, steps = sweep(folder, text)
    for band in range(BANDS):
        for code in CODES:
            print(f"band_{band:02d}_code{code:02d}_mhz = {frequency[code][band] / 1e6:.3f}")
            print(f"band_{band:02d}_code{code:02d}_vreg_v = {level[code][band]:.5f}")
    worst_drift = max(float(np.max(values)) for values in drift.values())
    print(f"sweep_drift_ppm = {worst_drift:.1f}")
    print(f"sweep_steps_cycle = {steps:.1f}")
    print(f"points_sweep = {points}")
    print(f"cpu_pushing_s = {pushing_cpu:.1f}")
    print(f"cpu_sweep_s = {sweep_cpu:.1f}")
    print(f"cpu_seconds = {pushing_cpu + sweep_cpu:.1f}")
    if worst_drift > MAX_DRIFT_PPM:
        raise BenchError(f"a band moved {worst_drift:.0f} ppm between its two windows, "
                         f"over {MAX_DRIFT_PPM} ppm, so it had not settled")

    figures = tuning_figures(frequency[4], frequency[59])
    print(f"overlap_band = {figures['overlap_band']}")
    print(f"fmin_mhz = {figures['fmin'] / 1e6:.3f}")
    print(f"fmax_mhz = {figures['fmax'] / 1e6:.3f}")
    print(f"overlap_pct = {figures['overlap']:.2f}")


def main():
    try:
        run()
    except (BenchError, OSError, KeyError) as failure:
        print(f"tuning bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
