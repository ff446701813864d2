# =============================================================================
# runtime.py  CPU and wall time of a sign-off run
# =============================================================================
"""python3 -m kazclk.runtime RUN_FOLDER CONFIG TIMES_FILE

Every tool run of signoff leaves LOG.cmd, written just before the tool starts,
and LOG, written until it ends, so the wall time of each run is the difference
of their modification times. Each run is held against its bench's time-out
from the configuration. TIMES_FILE is the output of the shell's `times` after
the sign-off, whose second line gives the CPU time of every process that the
sign-off ran.
"""
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_MINUTES = 30
SHARE           = 0.5
CLOCK           = re.compile(r"^(\d+)m([0-9.]+)s$")


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

@dataclass
class ToolRun:
    folder: str
    bench: str
    seconds: float


def timeouts(config_path):
    """Time-out in seconds of every bench, with the configuration's patience."""
    config = tomllib.loads(Path(config_path).read_text())
    patience = max(1.0, float(config.get("patience", 1)))
    benches = config.get("bench")
    if not benches:
        raise ValueError(f"{config_path}: no [[bench]] entries")
    return {bench["name"]: 60.0 * patience * float(bench.get("minutes", DEFAULT_MINUTES)) for bench in benches}


def bench_of(relative):
    """The bench of a run folder, the part after 'spec', or None for a tool run outside the benches."""
    parts = Path(relative).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    return None


def tool_runs(root):
    root = Path(root)
    if not root.is_dir():
        raise ValueError(f"{root}: no run folder")
    runs = []
    for command in sorted(root.rglob("*.log.cmd")):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise ValueError(f"{command}: the tool left no log")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log}: written before its command")
        relative = command.parent.relative_to(root).as_posix()
        runs.append(ToolRun(relative, bench_of(relative), seconds))
    if not runs:
        raise ValueError(f"{root}: no tool runs")
    return runs


def child_cpu_seconds(times_path):
    """User plus system time of the children, the second line of `times`."""
    lines = [line.split() for line in Path(times_path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise ValueError(f"{times_path}: expected two lines of user and system time")
    total = 0.0
    for field in lines[1]:
        match = CLOCK.match(field)
        if not match:
            raise ValueError(f"{times_path}: unreadable time {field!r}")
        total += 60 * int(match[1]) + float(match[2])
    return total


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def over_share(runs, limits, share=SHARE):
    """Runs above the share of their bench's time-out, longest first."""
    unknown = sorted({run.bench for run in runs if run.bench} - limits.keys())
    if unknown:
        raise ValueError(f"runs of benches the configuration does not hold: {', '.join(unknown)}")
    late = [run for run in runs if run.bench and run.seconds > share * limits[run.bench]]
    return sorted(late, key=lambda run: run.seconds / limits[run.bench], reverse=True)


def longest_by_bench(runs):
    longest = {}
    for run in runs:
        if run.bench is None:
            continue
        if run.bench not in longest or run.seconds > longest[run.bench].seconds:
            longest[run.bench] = run
    return longest


def report(root, config_path, times_path):
    runs = tool_runs(root)
    limits = timeouts(config_path)
    cpu = child_cpu_seconds(times_path)
    late = over_share(runs, limits)
    outside = sum(run.seconds for run in runs if run.bench is None)
    print(f"sign-off CPU time: {cpu / 60:.1f} minutes over {len(runs)} tool runs")
    print(f"tool runs outside the benches: {outside:.0f} s of wall time")
    print(f"{'bench':<10} {'longest run':<40} {'wall s':>8} {'time-out s':>10} {'share':>6}")
    for bench, run in sorted(longest_by_bench(runs).items()):
        print(f"{bench:<10} {run.folder[-40:]:<40} {run.seconds:8.0f} {limits[bench]:10.0f} {run.seconds / limits[bench]:6.2f}")
    print(f"runs above {SHARE:.0%} of their time-out: {len(late)}")
    for run in late:
        print(f"  {run.folder}: {run.seconds:.0f} s of {limits[run.bench]:.0f} s")
    return cpu, late


def main(arguments):
    if len(arguments) != 3:
        raise ValueError("usage: python3 -m kazclk.runtime RUN_FOLDER CONFIG TIMES_FILE")
    report(*arguments)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, tomllib.TOMLDecodeError) as failure:
        print(f"runtime: {failure}", file=sys.stderr)
        sys.exit(1)
