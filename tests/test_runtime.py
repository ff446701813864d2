# =============================================================================
# test_runtime.py  checks of the sign-off run-time summary
# =============================================================================
import os
from pathlib import Path

import pytest

from kazclk import runtime

CASES = Path(__file__).parent / "cases"
START = 1_800_000_000


def tool_run(root, folder, seconds, name="command.log"):
    path = root / folder
    path.mkdir(parents=True, exist_ok=True)
    command, log = path / f"{name}.cmd", path / name
    command.write_text("cd . && true\n")
    log.write_text("done\n")
    os.utime(command, (START, START))
    os.utime(log, (START + seconds, START + seconds))


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def test_times_file_sums_children():
    assert runtime.child_cpu_seconds(CASES / "runtime_times.txt") == pytest.approx(3690.25 + 124.75)


def test_timeouts_take_patience_and_default():
    limits = runtime.timeouts(CASES / "runtime_config.toml")
    assert limits == {"dtc": pytest.approx(1800.0), "ring": pytest.approx(2700.0)}


def test_wall_time_from_command_and_log(tmp_path):
    tool_run(tmp_path, "spec/dtc/ff", 412.0)
    tool_run(tmp_path, "spec/ring/tt", 37.0, "ring_tb.log")
    runs = {run.folder: run for run in runtime.tool_runs(tmp_path)}
    assert runs["spec/dtc/ff"].seconds == pytest.approx(412.0)
    assert runs["spec/dtc/ff"].bench == "dtc"
    assert runs["spec/ring/tt"].bench == "ring"


# -----------------------------------------------------------------------------
# Worst runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(901.0, 1500.0), (1500.0, 901.0)])
def test_late_runs_longest_share_first(tmp_path, order):
    for index, seconds in enumerate(order):
        tool_run(tmp_path, f"spec/dtc/c{index}", seconds)
    tool_run(tmp_path, "spec/ring/tt", 1349.0)
    late = runtime.over_share(runtime.tool_runs(tmp_path), runtime.timeouts(CASES / "runtime_config.toml"))
    assert [run.seconds for run in late] == pytest.approx([1500.0, 901.0])


def test_half_time_out_is_not_late(tmp_path):
    tool_run(tmp_path, "spec/dtc/tt", 900.0)
    assert runtime.over_share(runtime.tool_runs(tmp_path), runtime.timeouts(CASES / "runtime_config.toml")) == []


# -----------------------------------------------------------------------------
# Missing or garbled inputs
# -----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    tool_run(tmp_path, "spec/dtc/tt", 10.0)
    (tmp_path / "spec/dtc/tt/command.log").unlink()
    with pytest.raises(ValueError, match="no log"):
        runtime.tool_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no tool runs"):
        runtime.tool_runs(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    tool_run(tmp_path, "spec/dtc/tt", -5.0)
    with pytest.raises(ValueError, match="before its command"):
        runtime.tool_runs(tmp_path)


def test_unknown_bench_fails(tmp_path):
    tool_run(tmp_path, "spec/power/tt", 10.0)
    with pytest.raises(ValueError, match="power"):
        runtime.over_share(runtime.tool_runs(tmp_path), runtime.timeouts(CASES / "runtime_config.toml"))


@pytest.mark.parametrize("text", ["", "0m1.0s 0m2.0s\n", "0m1.0s 0m2.0s\n1 minute 0m2.0s\n"])
def test_garbled_times_file_fails(tmp_path, text):
    path = tmp_path / "times.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        runtime.child_cpu_seconds(path)


def test_run_outside_benches_has_no_time_out(tmp_path):
    tool_run(tmp_path, "netlists", 4000.0, "lvs.log")
    tool_run(tmp_path, "spec/dtc/tt", 100.0)
    runs = runtime.tool_runs(tmp_path)
    assert {run.bench for run in runs} == {None, "dtc"}
    assert runtime.over_share(runs, runtime.timeouts(CASES / "runtime_config.toml")) == []
