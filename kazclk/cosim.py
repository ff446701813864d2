# =============================================================================
# cosim.py  logic co-simulation plumbing of the loop benches
# =============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from kazclk import measure, ports

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 50e6
T_REF = 1 / F_REF
N_INTEGER = 17
FRACTION = 0x4000                       # N.F = 17.25, 862.5 MHz
F_TARGET = (N_INTEGER + FRACTION / 65536) * F_REF
FIRST_EDGE = 5e-9                       # first rising reference edge
LOCK_WINDOW = 50e-12
TIE_CYCLES = 20

# -----------------------------------------------------------------------------
# Presets from the block benches, per corner
# -----------------------------------------------------------------------------
# band, fine word, DTC gain (codes per ring period, 4 fraction bits),
# fine codes per coarse step, DTC picoseconds per code
PRESETS = {
    "tt": dict(band=10, fine=1881, gain=1656, step=34, offset=84, lsb=11.2e-12),
    "ss": dict(band=12, fine=2496, gain=1138, step=29, offset=80, lsb=16.3e-12),
    "ff": dict(band=8, fine=2048, gain=2541, step=44, offset=96, lsb=7.3e-12),
}

PINS = ports.OUTPUT_PINS

PROBES = ["xip.dtc_out", "xip.div_out", "clk_out", "xip.ck", "xip.vreg", "xip.dith"]


REVERSAL = r"(?m)^Error: time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\) in Icarus Shim VPI!\n"
MAX_REVERSAL = 100e-12


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

def held_pins(preset, fine):
    """The pins at the operating point, as one integer.

    The divider reset and the ring enable start low and rise when the presets
    are in, because the divider's hold is armed by an output edge after its
    reset rises, and the ring needs a defined start.
    """
    modulus = N_INTEGER + (1 if FRACTION else 0)
    coarse, fine_load = divmod(preset["offset"], preset["step"])
    fields = [(modulus, 5), (0, 1), (coarse, 3), (fine_load, 6), (fine >> 6, 6), (0, 1),
              (preset["band"], 4), (1, 1), (1, 1), (1, 1), (0, 1), (1, 1), (0, 2)]
    value = 0
    for field, width in fields:
        value = (value << width) | (field & ((1 << width) - 1))
    return value


def compile_logic(folder, name, preset, fine, offset, close_cycle=0, defines=(), extra_parameters=None,
                  extra_sources=()):
    folder.mkdir(parents=True, exist_ok=True)
    held = held_pins(dict(preset, offset=offset), fine)
    parameters = dict(N_INTEGER=N_INTEGER, FRACTION=FRACTION, BAND=preset["band"], PRESET=fine,
                      DTC_GAIN=preset["gain"], DTC_STEP=preset["step"], DTC_OFFSET=offset,
                      CLOSE_CYCLE=close_cycle,
                      HELD=held, MASK=held)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/loop/loop_logic.sv")]
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(folder / f"{name}.vvp")]
    parameters.update(extra_parameters or {})
    command += [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()]
    command += [f"-D{define}" for define in defines]
    sources += [str(path) for path in extra_sources]
    done = subprocess.run(command + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return held


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def board(vdd, first_edge=FIRST_EDGE):
    """Supply through the package and the reference oscillator into ref_in."""
    return [
        "* supply through the package",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        "",
        "* reference oscillator, 50 ohm, pad",
        f"vosc osc 0 pulse(0 {vdd} {first_edge - 0.5e-9:.6g} 1n 1n 9n 20n)",
        "rosc osc ref_in 50",
        "cpad ref_in 0 2p",
    ]


def logic(name, outputs, vdd):
    """The logic in Icarus through d_cosim, with its inputs bridged from the top's pins."""
    inputs = " ".join(f"d_{pin}" for pin in ports.INPUT_PINS)
    return [
        "* logic",
        f"alogin [{' '.join(ports.INPUT_PINS)}] [{inputs}] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f"alogic [{inputs}] [{' '.join(outputs)}] logic_model",
        f'.model logic_model d_cosim simulation="ivlng" sim_args=["{name}.vvp"] delay=20p',
    ]


def write_deck(folder, name, held, stop, vdd, probes=PROBES, *, step=20e-12, first_edge=FIRST_EDGE,
               state=None, raw=False, gmin=None, uic=False, extra=(), top=None):
    """Write the whole-deck run.

    state names a file of .ic lines to start from, and raw streams every node
    to NAME.raw instead of writing the probes, so that a later run can start
    from this one's last time point. With uic the run skips the operating
    point and starts from the .ic lines, every other node at 0 V. extra
    holds the bench's own lines for this run alone, and top replaces
    circuits/kazclk.sp as the netlist of the analog top.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    digital = [f"d_{pin}" for pin in PINS]
    analog = [f"l_{pin}" for pin in PINS]
    masked = [("~" if held >> (len(PINS) - 1 - index) & 1 else "") + node for index, node in enumerate(digital)]
    lines = [
        f"kazclk closed loop {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/div.sp'}",
        f".include {top or ROOT / 'circuits/kazclk.sp'}",
        f".include {STDCELLS}",
    ]
    lines += ["", *board(vdd, first_edge), "", "* the IP and its load",
        "xip ref_in clk_out " + " ".join(ports.INPUT_PINS + analog) + " vdd 0 kazclk",
        "cload clk_out 0 200f",
        "",
        *logic(name, masked, vdd),
        f"alogout [{' '.join(digital)}] [{' '.join(f'o_{pin}' for pin in PINS)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p",
    ]
    lines += [f"rlog_{pin} o_{pin} l_{pin} 200" for pin in PINS]
    if extra:
        lines += ["", *extra]
    if state:
        lines += ["", "* start from the saved state of an earlier run", f".include {state}"]

    lines += ["", ".options method=trap reltol=1e-3 klu" + (f" gmin={gmin:g}" if gmin else "")]
    if raw:
        lines += [f".tran {step:.4g} {stop:.6g} 0 {step:.4g}" + (" uic" if uic else "")]
    lines += [".control", "set num_threads=1", "set xtrtol=7", "set numdgt=15"]
    if raw:
        # Streamed to the file, so ngspice holds no vectors and prints the row count itself.
        lines += ["set filetype=binary", f"run {name}.raw", "rusage all"]
    else:
        lines += [
            "save " + " ".join(f"v({probe})" for probe in probes),
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}" + (" uic" if uic else ""),
            "rusage all",
            "print length(time)",
            "set wr_singlescale",
            f"wrdata {name}.data " + " ".join(f"v({probe})" for probe in probes),
        ]
    lines += [".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


def launch(folder, name):
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def collect(folder, name, process, probes=PROBES):
    text, _ = process.communicate()
    text = check_log(folder, name, text, process.returncode)
    points = re.search(r"length\(time\)\s*=\s*([0-9.eE+]+)|No\. of Data Rows\s*:\s*([0-9]+)", text)
    seconds = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", text)
    if not points or not seconds:
        raise BenchError(f"run {name} printed no time-point count or analysis time")
    if (folder / f"{name}.raw").is_file():
        time, values = read_raw(folder / f"{name}.raw", [f"v({probe})" for probe in probes])
        values = dict(zip(probes, values.values()))
    else:
        time, values = measure.read_wrdata(folder / f"{name}.data", probes, singlescale=True)
    return time, values, int(float(points[1] or points[2])), float(seconds[1])


def check_log(folder, name, text, returncode):
    """Keep the log of a run, and fail on any ngspice error or a late logic input."""
    (folder / f"{name}.log").write_text(text)

    # ngspice cut a step back after Icarus had moved on; the logic then sees
    # an input up to that far late, which the 50 MHz logic tolerates.
    reversals = [float(before) - float(after) for before, after in re.findall(REVERSAL, text)]
    text = re.sub(REVERSAL, "", text)
    if reversals and max(reversals) > MAX_REVERSAL:
        raise BenchError(f"run {name}: the logic saw an input {max(reversals) * 1e12:.1f} ps late; see {folder / (name + '.log')}")
    if returncode != 0 or re.search(r"simulation\(s\) aborted|Timestep too small|^Error", text, re.M):
        raise BenchError(f"ngspice failed in run {name}; see {folder / (name + '.log')}")
    return text


def raw_table(path, transient=True):
    """Vector names and the mapped rows of an ngspice binary raw file of real data.

    A run cut short leaves fewer rows than its header promises, and a run
    still streaming has 0 in the header, so the row count comes from the size.
    A transient has time first and at least two rows, an operating point one.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(1 << 22)
    marker = head.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    lines = head[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count = int(fields["No. Variables"])
        start = lines.index("Variables:")
        vectors = [lines[start + 1 + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise BenchError(f"{path}: unreadable raw header") from None
    plot = "Transient Analysis" if transient else "Operating Point"
    if fields.get("Flags") != "real" or fields.get("Plotname") != plot or (vectors[0] == "time") != transient:
        raise BenchError(f"{path}: not a real {plot.lower()}")
    offset = marker + len("Binary:\n")
    rows = (path.stat().st_size - offset) // (8 * count)
    if rows < (2 if transient else 1):
        raise BenchError(f"{path}: no data")
    return vectors, np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(rows, count))


def read_raw(path, names):
    """Time and the named vectors of a binary raw file."""
    vectors, table = raw_table(path)
    time = np.array(table[:, 0])
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time not increasing")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"{path}: no vector {', '.join(missing)}")
    return time, {name: np.array(table[:, vectors.index(name)]) for name in names}


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def frequency(time, clock, start, stop, vdd):
    edges = measure.crossings(time, clock, vdd / 2, "rise", hysteresis=0.05 * vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10:
        raise BenchError(f"only {len(edges)} ring edges between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def read_log(folder):
    path = folder / "logic.log"
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise BenchError(f"{path} is empty")
    return np.array([[float(item) for item in row] for row in rows])


