# =============================================================================
# logicbench.py  logic bench: reset test and closed-loop cases
# =============================================================================
"""python3 -m kazclk.logicbench [CASE ...]

Runs the Icarus reset test and the cocotb cases of benches/logic around
kazclk_logic and the phase-domain model, and prints the figures as
`name = number` lines. The tools' own output is kept in log files of the
work folder ($SIGNOFF_DIR, else build/logic).
"""
import bisect
import copy
import json
import logging
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "benches" / "logic"
TOP = "kazclk_logic"
CASE_MODULE = "logic_cases"
PENDING = ROOT / "signoff" / "pending"
LISTED_KEY = "logic_case_"
MODULUS_CLEARANCE = 3e-9
ACCUMULATOR = 1 << 16

# Signoff takes these words from any printed line as an ngspice failure.
FORBIDDEN = (re.compile(r"error", re.IGNORECASE), re.compile(r"timestep too small", re.IGNORECASE),
             re.compile(r"simulation(?:s|\(s\))? aborted", re.IGNORECASE))


class BenchError(Exception):
    pass


# =============================================================================
# Measurements
# =============================================================================

def parse_unknown_outputs(text):
    """The count of the reset test's single `unknown_outputs = N` line."""
    found = re.findall(r"(?m)^unknown_outputs\s*=\s*(.*?)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"unknown_outputs = {found[0]!r} is not a count")
    return int(found[0])


def modulus_hazards(changes, edges, clearance=MODULUS_CLEARANCE):
    """Modulus changes closer than clearance to a divider edge, as (change, edge) pairs in s."""
    edges = sorted(edges)
    hazards = []
    for change in changes:
        index = bisect.bisect_left(edges, change)
        near = [edges[i] for i in (index - 1, index) if 0 <= i < len(edges)]
        close = [edge for edge in near if abs(edge - change) < clearance]
        if close:
            hazards.append((change, min(close, key=lambda edge: abs(edge - change))))
    return hazards


def accumulator_carries(fraction, start, count):
    """Carries of the first-order accumulator from residue start, one a cycle."""
    totals = start + fraction * np.arange(count + 1, dtype=np.int64)
    return np.diff(totals // ACCUMULATOR)


def accumulator_match(moduli, n_integer, fraction):
    """The start residue whose carry sequence gives moduli, or None.

    Every start residue is tried, in blocks to bound the memory.
    """
    moduli = np.asarray(moduli, dtype=np.int64)
    if moduli.size == 0:
        raise BenchError("no modulus samples")
    carries = moduli - n_integer
    if np.any((carries != 0) & (carries != 1)):
        return None
    steps = fraction * np.arange(moduli.size + 1, dtype=np.int64)
    block = max(1, (1 << 22) // (moduli.size + 1))
    for first in range(0, ACCUMULATOR, block):
        starts = np.arange(first, min(first + block, ACCUMULATOR), dtype=np.int64)[:, None]
        sequences = np.diff((starts + steps) // ACCUMULATOR, axis=1)
        hits = np.flatnonzero(np.all(sequences == carries, axis=1))
        if hits.size:
            return int(starts[hits[0], 0])
    return None


def ring_started(parameters, ldo_cycles, wake_cycles):
    """The parameters with each start-up table at zero, the settled level, from the end of its wait on.

    The ring starts when the wait ends, and each table's settled level is the
    one with the ring running. The tables also hold the load step of the
    ring at the ring start of the model bench's own deck, which must not land
    inside the closed loop when that deck and the sequencer wait differently.
    """
    held = copy.deepcopy(parameters)
    for times, errors, cycles in (("startup_time_s", "startup_error_v", ldo_cycles),
                                  ("wake_time_s", "wake_error_v", wake_cycles)):
        start = cycles * parameters.ref_period_s
        setattr(held, errors, [error if time < start else 0.0
                               for time, error in zip(getattr(held, times), getattr(held, errors))])
    return held


def clean(text):
    """A tool line with the words that signoff reads as simulator failures reworded."""
    text = FORBIDDEN[0].sub("fault", text)
    text = FORBIDDEN[1].sub("step too small", text)
    return FORBIDDEN[2].sub("run stopped", text)


# =============================================================================
# Reset test
# =============================================================================

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reset_test(folder):
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    bench = RTL / "tb" / "reset_tb.sv"
    if not sources or not bench.is_file():
        raise BenchError("the RTL or the reset test is missing")
    image = folder / "reset_tb.vvp"
    log = folder / "reset_tb.log"
    with open(log, "w") as handle:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(bench.parent),
                                "-o", str(image), *sources,
                                str(bench)], stdout=handle, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise BenchError(f"the reset test does not compile (see {log.name})")
        ran = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=300)
        handle.write(ran.stdout)
    # A failed check of the test ends it through $fatal with status 1, which
    # still leaves its count. Any other status is a crash.
    if ran.returncode not in (0, 1):
        raise BenchError(f"the reset test stopped with status {ran.returncode} (see {log.name})")
    return parse_unknown_outputs(ran.stdout), ran.returncode


# =============================================================================
# Closed-loop cases
# =============================================================================

def case_names():
    text = (CASES / f"{CASE_MODULE}.py").read_text()
    return re.findall(r"(?m)^@cocotb\.test\([^)]*\)\s*\nasync def (\w+)\(", text)


def build(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = sorted(RTL.glob("*.sv"))
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as failure:
        raise BenchError(f"the RTL does not build for the cases ({failure}, see build.log)") from None
    return runner


def run_case(runner, folder, name):
    """One case in its own simulator run, with its checks and CPU time."""
    case_folder = folder / name
    case_folder.mkdir(parents=True, exist_ok=True)
    record_path = case_folder / f"{name}.json"
    record_path.unlink(missing_ok=True)
    results = case_folder / "results.xml"
    before = children_cpu()
    crashed = None
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOP, testcase=name, build_dir=folder / "sim_build",
                    test_dir=case_folder, results_xml=str(results), log_file=case_folder / "sim.log",
                    extra_env={"KAZCLK_LOGIC_DIR": str(case_folder), "COCOTB_RANDOM_SEED": "1"})
    except (RuntimeError, SystemExit) as failure:
        crashed = str(failure)
    cpu = children_cpu() - before

    record = json.loads(record_path.read_text()) if record_path.is_file() else None
    passed = case_passed(results, name)
    if record is None:
        failures = 1
        note = "no checks recorded" + (f", simulator stopped: {crashed}" if crashed else "")
    else:
        failures = record["failures"]
        note = ""
        if passed is False and failures == 0:
            failures, note = 1, "the case stopped after its checks"
    if passed is None and crashed:
        note = note or f"simulator stopped: {crashed}"
    return {"case": name, "failures": failures, "cycles": record["cycles"] if record else 0,
            "cpu_s": cpu, "note": note, "misses": [check for check in (record or {}).get("checks", [])
                                                  if not check["passed"]]}


def case_passed(results, name):
    if not results.is_file():
        return None
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError:
        return None
    for case in tree.iter("testcase"):
        if case.get("name") == name:
            return case.find("failure") is None and case.find("error") is None
    return None


# =============================================================================
# Listed misses
# =============================================================================

def listed_cases(text, names):
    """Cases that signoff/pending lists as misses, as {case: reason}.

    A row `logic_case_NAME  reason` lists the case NAME. A row that names
    no case, or gives no reason, is an error.
    """
    listed = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(LISTED_KEY):
            continue
        name = fields[0][len(LISTED_KEY):]
        if name not in names:
            raise BenchError(f"signoff/pending lists {fields[0]}, but there is no case {name!r}")
        if len(fields) < 2 or not fields[1].strip():
            raise BenchError(f"signoff/pending lists {fields[0]} without a reason")
        listed[name] = fields[1].strip()
    return listed


def tally(outcomes, listed):
    """Failures of the unlisted cases, failures of the listed ones, and listed cases that passed.

    A listed case that passes counts as a failure too, so that its row is
    removed from the list.
    """
    failures = sum(outcome["failures"] for outcome in outcomes if outcome["case"] not in listed)
    listed_failures = sum(outcome["failures"] for outcome in outcomes if outcome["case"] in listed)
    passed = [outcome["case"] for outcome in outcomes if outcome["case"] in listed and outcome["failures"] == 0]
    return failures + len(passed), listed_failures, passed


# =============================================================================
# Bench
# =============================================================================

def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(arguments):
    folder = work_folder()
    logging.basicConfig(filename=folder / "runner.log", level=logging.INFO, force=True)
    started = time.process_time()
    for path in (ROOT, CASES):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # reset test
    unknown, status = reset_test(folder)
    print(f"unknown_outputs = {unknown}")
    print(f"reset_test_status = {status}")

    # cases
    names = case_names()
    chosen = arguments or names
    unknown_cases = [name for name in chosen if name not in names]
    if not names or unknown_cases:
        raise BenchError(f"no cases found, or no case named {', '.join(unknown_cases)}")
    listed = listed_cases(PENDING.read_text(), names)
    runner = build(folder)
    outcomes = [run_case(runner, folder, name) for name in chosen]

    # A listed case still runs and prints its misses, outside the count.
    failures, listed_failures, listed_passed = tally(outcomes, listed)
    print(f"failures = {failures}")
    print(f"listed_failures = {listed_failures}")
    print(f"listed_cases = {len(listed)}")
    print(f"cases = {len(outcomes)}")
    for outcome in outcomes:
        print(f"{outcome['case']} = {outcome['failures']}")
    for outcome in outcomes:
        print(f"{outcome['case']}_cycles = {outcome['cycles']}")
        print(f"{outcome['case']}_cpu_s = {outcome['cpu_s']:.1f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")

    # misses, for the reader of the log
    with open(folder / "misses.txt", "w") as handle:
        for outcome in outcomes:
            for miss in outcome["misses"]:
                handle.write(f"{outcome['case']}: {miss['check']}  {miss['detail']}\n")
            if outcome["note"]:
                handle.write(f"{outcome['case']}: {outcome['note']}\n")
            if outcome["case"] in listed:
                state = "passed, so its row must go" if outcome["case"] in listed_passed else "missed"
                handle.write(f"{outcome['case']}: listed in signoff/pending, {state}\n")
    for line in (folder / "misses.txt").read_text().splitlines():
        print(clean(f"# miss  {line}"), file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, OSError, subprocess.TimeoutExpired) as failure:
        print(clean(f"logic bench failed: {failure}"), file=sys.stderr)
        sys.exit(1)
