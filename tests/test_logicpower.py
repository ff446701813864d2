# =============================================================================
# test_logicpower.py  report parsers and locked window of the logic power
# =============================================================================
from pathlib import Path

import pytest

from kazclk import logicpower
from kazclk.cosim import BenchError
from kazclk.logicpower import cut_vcd, locked_run, parse_annotation, parse_power_report, read_cycles

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# -----------------------------------------------------------------------------
# Power report
# -----------------------------------------------------------------------------

def test_report_totals_in_mw():
    figures = parse_power_report((CASES / "logicpower_report.txt").read_text())
    assert figures["logic_mw"] == pytest.approx(1.510021, rel=1e-6)
    assert figures["internal_mw"] == pytest.approx(1.33, rel=1e-6)
    assert figures["switching_mw"] == pytest.approx(0.18, rel=1e-6)
    assert figures["leakage_mw"] == pytest.approx(2.1e-5, rel=1e-6)
    assert figures["sequential_mw"] == pytest.approx(1.220008, rel=1e-6)
    assert figures["combinational_mw"] == pytest.approx(0.190012, rel=1e-6)
    assert figures["clock_mw"] == pytest.approx(0.100001, rel=1e-6)


def test_garbled_report_raises():
    with pytest.raises(BenchError, match="not part of its table"):
        parse_power_report((CASES / "logicpower_garbled.txt").read_text())


def test_report_without_a_group_raises():
    with pytest.raises(BenchError, match="lacks Clock"):
        parse_power_report((CASES / "logicpower_missing.txt").read_text())


def test_report_in_other_units_raises():
    text = (CASES / "logicpower_report.txt").read_text().replace("(Watts)", "(mW)")
    with pytest.raises(BenchError, match="Watts"):
        parse_power_report(text)


def test_report_whose_groups_miss_the_total_raises():
    text = (CASES / "logicpower_report.txt").read_text()
    text = text.replace("Total                1.330000e-03", "Total                2.660000e-03")
    with pytest.raises(BenchError, match="add up"):
        parse_power_report(text)


def test_report_without_total_raises():
    lines = (CASES / "logicpower_report.txt").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("Total"))
    with pytest.raises(BenchError):
        parse_power_report(text)


def test_empty_report_raises():
    with pytest.raises(BenchError, match="empty"):
        parse_power_report("")


# -----------------------------------------------------------------------------
# Activity annotation
# -----------------------------------------------------------------------------

def test_annotation_counts():
    assert parse_annotation("vcd         20720\nunannotated     3\n") == {"vcd": 20720, "unannotated": 3}


def test_annotation_without_vcd_pins_raises():
    with pytest.raises(BenchError, match="value-change dump"):
        parse_annotation("unannotated  20720\n")


def test_annotation_with_a_stray_line_raises():
    with pytest.raises(BenchError, match="should not"):
        parse_annotation("vcd 20720\nWarning: no pins\n")


# -----------------------------------------------------------------------------
# Locked run
# -----------------------------------------------------------------------------

def records(locks, period=20.0):
    return [(period * index, lock) for index, lock in enumerate(locks)]


@pytest.mark.parametrize("locks, expected", [
    ([0, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0], (100.0, 180.0)),
    ([0, 1, 1, 1, 1, 1, 0, 1, 1, 1, 0], (20.0, 100.0)),
])
def test_longest_locked_run_in_either_order(locks, expected):
    assert locked_run(records(locks), minimum=3) == expected


def test_equal_runs_give_the_later():
    assert locked_run(records([1, 1, 1, 0, 1, 1, 1]), minimum=3) == (80.0, 120.0)


def test_unknown_lock_ends_a_run():
    assert locked_run(records([1, 1, None, 1, 1, 1]), minimum=2) == (60.0, 100.0)


def test_no_locked_cycle_raises():
    with pytest.raises(BenchError, match="no locked cycles"):
        locked_run(records([0, 0, None, 0]))


def test_cycle_record_with_unknown_lock(tmp_path):
    path = tmp_path / "case.cycles.csv"
    path.write_text("time_ns,modulus,lock\n180.000,18,0\n200.000,18,x\n220.000,18,1\n")
    assert read_cycles(path) == [(180.0, 0), (200.0, None), (220.0, 1)]


def test_short_locked_run_raises():
    with pytest.raises(BenchError, match="fewer than 5"):
        locked_run(records([0, 1, 1, 1, 1, 0]), minimum=5)


# -----------------------------------------------------------------------------
# Dump window
# -----------------------------------------------------------------------------

def changes(path):
    """(time, line) of every value change after the definitions, and the last time."""
    found, moment, body = [], None, False
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line.startswith("$enddefinitions"):
            body = True
        elif not body or not line or line.startswith("$"):
            continue
        elif line.startswith("#"):
            moment = int(line[1:])
        else:
            found.append((moment, line))
    return found, moment


# A small hand-written dump, written to a temporary file by each test.
WINDOW_VCD = """$date
	window case
$end
$timescale
	1ps
$end
$scope module top $end
$var wire 1 ! clk $end
$var wire 1 " sig $end
$var wire 2 # bus [1:0] $end
$scope module u1 $end
$var wire 1 " Y $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
b00 #
$end
#10
1!
#20
0!
#25
1"
#30
1!
#40
0!
0"
#45
b10 #
#50
1!
#55
1"
#60
0!
#70
1!
#80
0!
0"
#90
1!
1"
#100
0!
"""


@pytest.fixture
def window_vcd(tmp_path):
    path = tmp_path / "dump.vcd"
    path.write_text(WINDOW_VCD)
    return path


def test_window_keeps_its_start_and_drops_its_end(tmp_path, window_vcd):
    target = tmp_path / "window.vcd"
    transitions = cut_vcd(window_vcd, target, 40 * PS, 80 * PS)
    assert transitions == {"top/clk": 4, "top/sig": 2, "top/u1/Y": 2}

    found, last = changes(target)
    initial = [line for moment, line in found[:3]]
    assert sorted(initial) == sorted(['1!', '1"', 'b00 #'])
    assert found[3:] == [(0, '0!'), (0, '0"'), (5, 'b10 #'), (10, '1!'), (15, '1"'), (20, '0!'), (30, '1!')]
    assert last == 40


def test_window_in_other_time_units(tmp_path, window_vcd):
    source = tmp_path / "coarse.vcd"
    source.write_text(WINDOW_VCD.replace("1ps", "10ps"))
    transitions = cut_vcd(source, tmp_path / "window.vcd", 400 * PS, 800 * PS)
    assert transitions["top/clk"] == 4


def test_window_past_the_dump_raises(tmp_path, window_vcd):
    with pytest.raises(BenchError, match="ends"):
        cut_vcd(window_vcd, tmp_path / "window.vcd", 40 * PS, 120 * PS)


def test_window_before_the_dump_raises(tmp_path, window_vcd):
    source = tmp_path / "late.vcd"
    source.write_text(WINDOW_VCD.replace("#0\n", "#30\n"))
    with pytest.raises(BenchError, match="starts after"):
        cut_vcd(source, tmp_path / "window.vcd", 20 * PS, 60 * PS)


def test_empty_window_raises(tmp_path, window_vcd):
    with pytest.raises(BenchError, match="empty"):
        cut_vcd(window_vcd, tmp_path / "window.vcd", 40 * PS, 40 * PS)


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(logicpower.shutil, "which", lambda tool: None if tool == "sta" else "/usr/bin/" + tool)
    with pytest.raises(BenchError, match="missing sta"):
        logicpower.logic_power(tmp_path)
