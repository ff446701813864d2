# =============================================================================
# logicpower.py  power of the loop logic from OpenSTA
# =============================================================================
"""python3 -m kazclk.logicpower FOLDER

Power of kazclk_logic in lock at N.F = 18.0 and the typical Liberty corner,
from OpenSTA. The activity of every cell pin comes from a gate-level run of
the synthesised netlist in the logic bench's harness (case cold_start_18_0),
cut to its locked cycles. OpenSTA propagates activity only to pins the dump
leaves out, which unannotated_pins counts. The cell models run at
zero delay, which leaves glitches out. The netlist is not placed: its wires
are the Liberty's Small wire-load model, and one buffer drives the whole
clock net in place of a tree.
"""
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from kazclk.cosim import ROOT, T_REF, BenchError
from kazclk.logicbench import children_cpu, clean

RTL = ROOT / "rtl"
CASES = ROOT / "benches" / "logic"
DUMP = CASES / "power_dump.v"
TOP = "kazclk_logic"
CASE_MODULE = "logic_cases"
CASE = "cold_start_18_0"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = (KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v")

DONT_USE = ("*lpflow*", "*probe*", "*diode*", "*fill*", "*tap*", "*decap*", "*clkdly*", "*dlygate*", "*dlymetal*")
ABC_DRIVER = "sky130_fd_sc_hd__buf_1"   # the OpenROAD flow's sky130hd platform values
ABC_LOAD = 33.442
ABC_DELAY_PS = 10000                    # half a reference period, both edges clock
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_16"
INPUT_BUFFER = "sky130_fd_sc_hd__buf_2"
OUTPUT_LOAD_PF = 0.005                  # analog input behind each output, an estimate
WIRE_LOAD = "Small"

LOCKED_MINIMUM = 200                    # reference cycles
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
SUM_TOLERANCE = 1e-4
TOOLS = ("yosys", "iverilog", "vvp", "sta")


# =============================================================================
# Report parsers
# =============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})%$")
SHARES = re.compile(rf"^({NUMBER})%\s+({NUMBER})%\s+({NUMBER})%$")


def parse_power_report(text):
    """Totals and groups of OpenSTA's report_power, in mW.

    Every line must be one of the table's, with every group and the total
    once, powers in Watts, and the groups and columns adding up.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 4:
        raise BenchError("the power report is empty or cut short")
    if lines[0].split() != ["Group", "Internal", "Switching", "Leakage", "Total"]:
        raise BenchError(f"the power report starts with {lines[0]!r}, not its column titles")
    if lines[1].split() != ["Power"] * 4 + ["(Watts)"]:
        raise BenchError(f"the power report's unit line reads {lines[1]!r}, not Power in Watts")

    rows = {}
    rules = 0
    shares = None
    for line in lines[2:]:
        if re.fullmatch(r"-{20,}", line):
            rules += 1
            continue
        row = ROW.match(line)
        if row:
            name = row.group(1)
            if name in rows:
                raise BenchError(f"the power report has the row {name} twice")
            if name not in GROUPS + ("Total",):
                raise BenchError(f"the power report has an unknown row {name}")
            values = [float(value) for value in row.group(2, 3, 4, 5)]
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"the power report's row {name} is not finite")
            rows[name] = values
            continue
        if SHARES.match(line) and shares is None and "Total" in rows:
            shares = line
            continue
        raise BenchError(f"the power report has a line that is not part of its table: {line!r}")

    missing = [name for name in GROUPS + ("Total",) if name not in rows]
    if missing or rules != 2 or shares is None:
        raise BenchError(f"the power report lacks {', '.join(missing) or 'its rules or its share line'}")

    # consistency
    total = rows["Total"]
    scale = abs(total[3]) + 1e-15
    for column in range(4):
        summed = sum(rows[name][column] for name in GROUPS)
        if abs(summed - total[column]) > SUM_TOLERANCE * scale:
            raise BenchError(f"the power report's groups add up to {summed:.6e} W in column {column + 1}, "
                             f"not {total[column]:.6e} W")
    for name, values in rows.items():
        if abs(sum(values[:3]) - values[3]) > SUM_TOLERANCE * scale:
            raise BenchError(f"the power report's row {name} does not add up")

    figures = {"logic_mw": 1e3 * total[3], "internal_mw": 1e3 * total[0], "switching_mw": 1e3 * total[1],
               "leakage_mw": 1e3 * total[2]}
    for name in ("Sequential", "Combinational", "Clock"):
        figures[f"{name.lower()}_mw"] = 1e3 * rows[name][3]
    return figures


def parse_annotation(text):
    """Pin counts of report_activity_annotation, by origin."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*([a-z_]+)\s+(\d+)\s*", line)
        if not found or found.group(1) in counts:
            raise BenchError(f"the activity annotation has a line it should not: {line!r}")
        counts[found.group(1)] = int(found.group(2))
    if "vcd" not in counts:
        raise BenchError("no pin took its activity from the value-change dump")
    counts.setdefault("unannotated", 0)
    return counts


# =============================================================================
# Locked window
# =============================================================================

def locked_run(records, minimum=LOCKED_MINIMUM):
    """Times of the first and last cycle of the longest run of locked cycles.

    Runs of equal length go to the later one. A run shorter than minimum is
    an error.
    """
    best = None
    first = None
    for index, (moment, lock) in enumerate(records):
        if lock == 1:
            if first is None:
                first = index
            if best is None or index - first >= best[1] - best[0]:
                best = (first, index)
        else:
            first = None
    if best is None:
        raise BenchError("the run covers no locked cycles")
    count = best[1] - best[0] + 1
    if count < minimum:
        raise BenchError(f"the longest locked run holds {count} cycles, fewer than {minimum}")
    return records[best[0]][0], records[best[1]][0]


def read_cycles(path):
    """(time in ns, lock) of every cycle of a harness record, lock None when unknown."""
    records = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                moment = float(row["time_ns"])
            except (KeyError, TypeError, ValueError):
                raise BenchError(f"{path.name} has no time in a row") from None
            lock = row.get("lock")
            records.append((moment, int(lock) if lock in ("0", "1") else None))
    return records


# =============================================================================
# Value-change dump
# =============================================================================

UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


def split_change(line):
    """(value, id) of one value change."""
    if line[0] in "bBrR":
        parts = line.split()
        if len(parts) != 2:
            raise BenchError(f"a value change reads {line!r}")
        return parts[0].lower(), parts[1]
    if line[0] not in "01xXzZ" or not line[1:].strip():
        raise BenchError(f"a value change reads {line!r}")
    return line[0].lower(), line[1:].strip()


def cut_vcd(source, target, start_s, end_s):
    """Writes the changes in [start_s, end_s) of source to target, from time 0.

    The values before start_s become the initial values. Returns the
    transitions of every one-bit variable in the window, by its path (scopes
    and name joined by '/').
    """
    header = []
    paths = {}
    scopes = []
    unit = None
    values = {}
    counts = Counter()
    first_time = None
    last_time = None
    start = end = None
    writing = False

    with open(source) as handle, open(target, "w") as out:
        # header
        for line in handle:
            header.append(line)
            tokens = line.split()
            if not tokens:
                continue
            if tokens[0] == "$timescale":
                text = " ".join(tokens[1:])
                while "$end" not in text:
                    extra = next(handle, None)
                    if extra is None:
                        raise BenchError("the dump's timescale is cut short")
                    header.append(extra)
                    text += " " + extra.strip()
                found = re.fullmatch(r"(1|10|100)\s*(fs|ps|ns|us|ms|s)\s*\$end", text.strip())
                if not found:
                    raise BenchError(f"the dump's timescale reads {text!r}")
                unit = int(found.group(1)) * UNITS[found.group(2)]
            elif tokens[0] == "$scope":
                scopes.append(tokens[2])
            elif tokens[0] == "$upscope":
                scopes.pop()
            elif tokens[0] == "$var":
                if tokens[2] == "1":
                    paths.setdefault(tokens[3], []).append("/".join(scopes + [tokens[4]]))
            elif tokens[0] == "$enddefinitions":
                break
        else:
            raise BenchError("the dump has no end of definitions")
        if unit is None:
            raise BenchError("the dump has no timescale")
        start = round(start_s / unit)
        end = round(end_s / unit)
        if end <= start:
            raise BenchError("the window is empty")
        out.writelines(header)

        # changes
        for line in handle:
            line = line.strip()
            if not line or line.startswith("$"):
                continue
            if line[0] == "#":
                if not line[1:].isdigit():
                    raise BenchError(f"a time in the dump reads {line!r}")
                moment = int(line[1:])
                if first_time is None:
                    first_time = moment
                last_time = moment
                if moment >= end:
                    break
                if moment >= start and not writing:
                    if first_time > start:
                        raise BenchError("the dump starts after the window")
                    out.write("#0\n$dumpvars\n")
                    out.writelines(f"{value}{identifier}\n" if len(value) == 1 else f"{value} {identifier}\n"
                                   for identifier, value in values.items())
                    out.write("$end\n")
                    writing = True
                if writing:
                    out.write(f"#{moment - start}\n")
                continue
            value, identifier = split_change(line)
            if writing and len(value) == 1 and values.get(identifier) != value:
                counts[identifier] += 1
            values[identifier] = value
            if writing:
                out.write(line + "\n")
        if last_time is None or last_time < end:
            raise BenchError(f"the dump ends at {last_time} before the window's end at {end}")
        out.write(f"#{end - start}\n")

    return {path: counts[identifier] for identifier, names in paths.items() for path in names}


# =============================================================================
# Synthesis
# =============================================================================

def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [str(path) for path in (LIBERTY, *CELL_MODELS, DUMP) if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")


def synthesise(folder):
    """The gate netlist of rtl/*.sv and its cell count."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError("rtl/ holds no sources")
    avoid = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    netlist, stat = folder / "netlist.v", folder / "stat.json"
    (folder / "abc.constr").write_text(f"set_driving_cell {ABC_DRIVER}\nset_load {ABC_LOAD}\n")
    script = f"""
read_liberty -lib {LIBERTY}
read_slang --top {TOP} {' '.join(str(path) for path in sources)}
synth -top {TOP} -flatten
dfflibmap {avoid} -liberty {LIBERTY}
abc {avoid} -liberty {LIBERTY} -constr {folder / 'abc.constr'} -D {ABC_DELAY_PS}
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
iopadmap -bits -inpad {CLOCK_BUFFER} X:A w:clk_ref
iopadmap -bits -inpad {INPUT_BUFFER} X:A i:* w:clk_ref %d
opt_clean -purge
check -assert
tee -q -o {stat} stat -json
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""
    (folder / "synth.ys").write_text(script)
    log = folder / "synth.log"
    with open(folder / "synth.err", "w") as handle:
        done = subprocess.run(["yosys", "-q", "-l", str(log), str(folder / "synth.ys")], stdout=subprocess.DEVNULL,
                              stderr=handle, env=dict(os.environ, TMPDIR="/tmp"), timeout=600)
    if done.returncode != 0 or not netlist.is_file():
        raise BenchError(f"synthesis failed (see {log})")
    try:
        modules = json.loads(stat.read_text())["modules"]
        cells = modules[f"\\{TOP}"]["num_cells"]
    except (OSError, ValueError, KeyError):
        raise BenchError(f"the synthesis statistics in {stat.name} are unreadable") from None
    if cells <= 0:
        raise BenchError("the netlist holds no cells")
    return netlist, cells


# =============================================================================
# Gate-level activity
# =============================================================================

def dumping_runner():
    try:
        from cocotb_tools.runner import Icarus
    except ImportError:
        raise BenchError("cocotb is not installed") from None

    # The stock runner passes -none to vvp, which silences $dumpvars, unless
    # it writes its own FST dump. OpenSTA reads VCD only.
    class DumpingIcarus(Icarus):
        def _test_command(self):
            return [[("-vcd" if part == "-none" else part) for part in command]
                    for command in super()._test_command()]

    return DumpingIcarus()


def simulate(folder, netlist):
    """The case's dump and cycle record from the netlist in the harness."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT, CASES):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    runner = dumping_runner()
    build = folder / "sim_build"

    # The cell models run at zero delay. The harness samples the outputs in
    # the read-only phase of the rising edge, where a clock-to-output delay
    # would leave the netlist a cycle behind the RTL.
    try:
        runner.build(sources=[*CELL_MODELS, netlist, DUMP], hdl_toplevel=TOP, build_dir=build, always=True,
                     defines={"FUNCTIONAL": 1, "UNIT_DELAY": ""}, build_args=["-s", DUMP.stem],
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as failure:
        raise BenchError(f"the netlist does not build for the harness ({failure}, see build.log)") from None

    vcd = folder / "activity.vcd"
    record = folder / f"{CASE}.json"
    for path in (vcd, record):
        path.unlink(missing_ok=True)
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOP, testcase=CASE, build_dir=build, test_dir=folder,
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
                    plusargs=[f"+power_vcd={vcd}"],
                    extra_env={"KAZCLK_LOGIC_DIR": str(folder), "COCOTB_RANDOM_SEED": "1"})
    except (RuntimeError, SystemExit) as failure:
        raise BenchError(f"the gate-level run stopped ({failure}, see sim.log)") from None

    cycles = folder / f"{CASE}.cycles.csv"
    if not all(path.is_file() for path in (record, vcd, cycles)):
        raise BenchError(f"the gate-level run of {CASE} left no record or no dump (see sim.log)")
    try:
        outcome = json.loads(record.read_text())
    except ValueError:
        raise BenchError(f"the record of {CASE} is unreadable") from None
    missed = [check["check"] for check in outcome.get("checks", []) if not check["passed"]]
    if outcome.get("failures", 1) or missed:
        raise BenchError(f"the gate-level run of {CASE} missed {', '.join(missed) or 'its checks'}")
    return vcd, cycles


def locked_activity(folder, vcd, cycles):
    """The dump cut to the locked cycles, and the count of reference cycles in it."""
    folder.mkdir(parents=True, exist_ok=True)
    first, last = locked_run(read_cycles(cycles))
    window = folder / "locked.vcd"
    transitions = cut_vcd(vcd, window, 1e-9 * first, 1e-9 * last)
    count = round(1e-9 * (last - first) / T_REF)

    # Both edges of every cycle, else the window or its time unit is wrong.
    clock = transitions.get(f"{TOP}/clk_ref")
    if clock != 2 * count:
        raise BenchError(f"clk_ref makes {clock} transitions in a window of {count} cycles")
    return window, count


# =============================================================================
# OpenSTA
# =============================================================================

def report_power(folder, netlist, window):
    script = f"""
read_liberty {LIBERTY}
read_verilog {netlist}
link_design {TOP}
create_clock -name clk_ref -period {T_REF * 1e9:g} [get_ports clk_ref]
create_clock -name div_clk -period {T_REF * 1e9:g} [get_ports div_clk]
set_wire_load_model -name {WIRE_LOAD}
set_load {OUTPUT_LOAD_PF} [all_outputs]
read_vcd -scope {TOP} {window}
report_activity_annotation > {folder / 'activity.rpt'}
report_power -digits 6 > {folder / 'power.rpt'}
"""
    (folder / "power.tcl").write_text(script)
    for name in ("activity.rpt", "power.rpt"):
        (folder / name).unlink(missing_ok=True)
    log = folder / "sta.log"
    with open(log, "w") as handle:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "power.tcl")],
                              stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if done.returncode != 0:
        raise BenchError(f"OpenSTA stopped with status {done.returncode} (see {log})")
    try:
        figures = parse_power_report((folder / "power.rpt").read_text())
        annotation = parse_annotation((folder / "activity.rpt").read_text())
    except OSError as failure:
        raise BenchError(f"an OpenSTA report is missing ({failure})") from None
    figures["annotated_pins"] = annotation["vcd"]
    figures["unannotated_pins"] = annotation["unannotated"]
    return figures


# =============================================================================
# Bench
# =============================================================================

def logic_power(folder):
    """Power of the logic in lock at N.F = 18.0, tt, in mW, with its cell and cycle counts."""
    folder = Path(folder)
    started = time.process_time() + children_cpu()
    check_tools()

    try:
        netlist, cells = synthesise(folder / "synth")
        vcd, cycles = simulate(folder / "gate", netlist)
        window, count = locked_activity(folder / "power", vcd, cycles)
        figures = report_power(folder / "power", netlist, window)
    except (OSError, UnicodeDecodeError, csv.Error, subprocess.TimeoutExpired) as failure:
        raise BenchError(f"the logic power run stopped: {failure}") from None

    for name in ("logic_mw", "internal_mw", "switching_mw"):
        if not figures[name] > 0:
            raise BenchError(f"{name} = {figures[name]} is not positive")
    if figures["leakage_mw"] < 0:
        raise BenchError("the leakage is negative")
    figures.update(cells=cells, activity_cycles=count,
                   cpu_s=time.process_time() + children_cpu() - started)
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m kazclk.logicpower FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        figures = logic_power(Path(arguments[0]).resolve())
    except BenchError as failure:
        print(clean(f"logic power failed: {failure}"), file=sys.stderr)
        sys.exit(1)
    print(f"activity from the gate-level netlist in case {CASE} of the logic bench, "
          f"{figures['activity_cycles']} locked cycles")
    for name in ("logic_mw", "internal_mw", "switching_mw", "leakage_mw", "sequential_mw", "combinational_mw",
                 "clock_mw"):
        print(f"{name} = {figures[name]:.5g}")
    for name in ("cells", "activity_cycles", "annotated_pins", "unannotated_pins"):
        print(f"{name} = {figures[name]}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
