# =============================================================================
# test_dtcbench.py  known-answer checks of the DTC bench
# =============================================================================
import math
import subprocess
import sys

import numpy as np
import pytest

from kazclk import dtcbench, fits, twin
from kazclk.cosim import BenchError

PS    = 1e-12
VDD   = 1.8
LSB   = 11 * PS
STEP  = 36


def linear_table(lsb=LSB, step=STEP, start=900 * PS):
    taps, fines = np.meshgrid(np.arange(8), np.arange(64), indexing="ij")
    return start + (taps * step + fines) * lsb


def swapped(table, first, second):
    """The table as seen with fine bits first and second swapped in the wiring."""
    out = np.empty_like(table)
    for fine in range(64):
        low, high = fine >> first & 1, fine >> second & 1
        wired = fine & ~(1 << first | 1 << second) | low << second | high << first
        out[:, fine] = table[:, wired]
    return out


# -----------------------------------------------------------------------------
# INL after the code mapping
# -----------------------------------------------------------------------------

def test_linear_table_has_no_inl():
    assert dtcbench.inl_after_mapping(linear_table()) < 1e-3 * PS


def test_gain_error_alone_is_fitted_out():
    assert dtcbench.inl_after_mapping(1.1 * linear_table()) < 1e-3 * PS
    assert dtcbench.inl_after_mapping(linear_table(), ring_period=1 / 600e6) < 1e-3 * PS


@pytest.mark.parametrize("bump", [20 * PS, -20 * PS])
def test_one_bump_gives_the_bump(bump):
    table = linear_table()
    table[3, 10] += bump
    mapping = dtcbench.mapped_deviation(table)
    worst = int(np.argmax(np.abs(mapping["deviation"])))
    assert (mapping["tap"][worst], mapping["fine"][worst]) == (3, 10)
    assert mapping["deviation"][worst] == pytest.approx(bump, rel=0.02)
    assert np.sign(mapping["deviation"][worst]) == np.sign(bump)


def test_bump_on_an_unused_code_is_not_seen():
    table = linear_table()
    table[3, 50] += 40 * PS
    assert dtcbench.inl_after_mapping(table) < 1e-3 * PS


@pytest.mark.parametrize("first, second, lsbs", [(0, 1, 1), (2, 3, 4)])
def test_swapped_fine_bits(first, second, lsbs):
    inl = dtcbench.inl_after_mapping(swapped(linear_table(), first, second))
    assert inl == pytest.approx(lsbs * LSB, rel=0.1)


@pytest.mark.parametrize("low, high", [((2, 5), (4, 7)), ((4, 7), (2, 5))])
def test_inl_picks_the_larger_bump_in_either_order(low, high):
    table = linear_table()
    table[low] += 10 * PS
    table[high] -= 15 * PS
    assert dtcbench.inl_after_mapping(table) == pytest.approx(15 * PS, rel=0.05)


def test_mapping_step_mismatch_is_inl():
    # A coarse step of 36.5 LSB mapped as 36 codes leaves a staircase of half
    # an LSB a tap, a quarter of an LSB either side of the fitted line.
    table = linear_table()
    table += np.arange(8)[:, None] * 0.5 * LSB
    assert dtcbench.inl_after_mapping(table) == pytest.approx(0.25 * LSB, rel=0.1)


def test_linear_codes_match_the_twin():
    residues = np.arange(0, 1 << 16, 97)
    for gain, step, offset in [(3232, 36, 43), (2180, 29, 25), (4871, 44, 24), (3000, 64, 100)]:
        linear, taps, fines = dtcbench.linear_codes(residues, gain, step, offset)
        for residue, tap, fine in zip(residues, taps, fines):
            assert (tap, fine, 0, False) == twin.dtc_code(True, int(residue), gain, step, offset)


@pytest.mark.parametrize("table", [
    np.full((8, 64), math.nan),
    np.zeros((8, 63)),
    np.zeros((7, 64)),
])
def test_garbled_table_fails(table):
    with pytest.raises(BenchError):
        dtcbench.inl_after_mapping(table)


def test_range_beyond_the_taps_fails():
    with pytest.raises(BenchError):
        dtcbench.inl_after_mapping(linear_table(), ring_period=1 / 100e6)


def test_falling_table_fails():
    with pytest.raises(BenchError):
        dtcbench.inl_after_mapping(linear_table()[::-1, ::-1].copy())


# -----------------------------------------------------------------------------
# Mismatch samples
# -----------------------------------------------------------------------------

def sample_of(table):
    """The table as a mismatch sample times it, every other code unknown."""
    part = np.full((8, 64), math.nan)
    for tap, fine in dtcbench.SAMPLE_CODES:
        part[tap, fine] = table[tap, fine]
    return part


@pytest.mark.parametrize("tap, fine", [(3, 20), (1, 8), (6, 28)])
def test_sample_inl_is_that_of_the_whole_table(tap, fine):
    table = linear_table()
    table[tap, fine] += 7 * PS
    whole = dtcbench.mapped_deviation(table)
    sample = dtcbench.sample_deviation(sample_of(table))
    assert abs(sample["deviation"]).max() == pytest.approx(7 * PS * (1 - 1 / 250), rel=0.05)
    assert np.array_equal(sample["deviation"], whole["deviation"])


def test_every_read_sample_code_is_followed_as_in_the_whole_table():
    codes = dtcbench.SAMPLE_CODES
    following = dict(zip(codes, codes[1:]))
    for tap, fine in dtcbench.SAMPLE_READ:
        assert following[(tap, fine)] == ((tap + 1, 0) if fine == 63 else (tap, fine + 1))
    assert (1, dtcbench.SAMPLE_FINES - 1) not in dtcbench.SAMPLE_READ
    assert set(fits.DTC_CODES) <= dtcbench.SAMPLE_READ


def test_sample_mapping_beyond_its_codes_fails():
    # a fine step of 50 codes maps fine codes the sample does not time
    with pytest.raises(BenchError, match="does not time"):
        dtcbench.sample_deviation(sample_of(linear_table(lsb=8 * PS, step=50)))


def test_sample_with_a_missing_preset_code_fails():
    part = sample_of(linear_table())
    part[4, 63] = math.nan
    with pytest.raises(BenchError):
        dtcbench.sample_deviation(part)


def test_whole_table_is_not_a_sample():
    with pytest.raises(BenchError, match="does not time"):
        dtcbench.sample_deviation(linear_table())


def test_sample_run_is_chosen_by_the_seed(monkeypatch, tmp_path):
    seen = {}

    def fake_run(folder, vdd, codes=dtcbench.TABLE, stepping=dtcbench.STEPPING, idle=dtcbench.IDLE, **options):
        seen["codes"] = codes
        raise BenchError("stop here")

    monkeypatch.setattr(dtcbench, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for seed, codes in (("3", dtcbench.SAMPLE_CODES), ("", dtcbench.TABLE)):
        monkeypatch.setenv("SIGNOFF_SEED", seed)
        with pytest.raises(SystemExit):
            dtcbench.main([])
        assert seen.pop("codes") == codes


# -----------------------------------------------------------------------------
# Figures of the table
# -----------------------------------------------------------------------------

def test_table_figures_known_answer():
    figures = dtcbench.table_figures(linear_table())
    assert figures["span"] == pytest.approx((7 * STEP + 63) * LSB)
    assert figures["coarse_max"] == pytest.approx(STEP * LSB)
    assert figures["fine_ratio"] == pytest.approx(63 / STEP)
    assert figures["fine_lsb"] == pytest.approx(LSB)
    assert figures["fine_inl"] < 1e-3 * PS
    assert figures["fine_dnl"] < 1e-6


@pytest.mark.parametrize("short, long", [(1, 6), (6, 1)])
def test_fine_cover_takes_the_worst_tap_and_step(short, long):
    table = linear_table()
    table[short] = table[short, 0] + np.arange(64) * 0.5 * LSB
    table[long + 1:] += 10 * LSB
    figures = dtcbench.table_figures(table)
    assert figures["coarse_max"] == pytest.approx((STEP + 10) * LSB)
    assert figures["fine_ratio"] == pytest.approx(31.5 / (STEP + 10))


def test_endpoint_inl_of_a_bow():
    table = linear_table()
    table[5] += 4 * PS * np.sin(np.pi * np.arange(64) / 63)
    assert dtcbench.table_figures(table)["fine_inl"] == pytest.approx(4 * PS, rel=0.01)


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def waveforms(delays, glitches=(), runts=(), missing=()):
    """Buffered reference and DTC output as piecewise-linear samples.

    Every cycle has a 50 ps reference edge and an output pulse with 60 ps
    edges that crosses the middle the cycle's delay later. A glitch adds a
    second full pulse and a runt a pulse to 0.3 of the supply, 9.4 ns after
    the reference edge.
    """
    ref = [(0.0, 0.0)]
    out = [(0.0, 0.0)]
    for cycle, delay in enumerate(delays):
        middle = dtcbench.rise_time(cycle)
        ref += [(middle - 25 * PS, 0.0), (middle + 25 * PS, VDD), (middle + 9e-9, VDD), (middle + 9.05e-9, 0.0)]
        if cycle in missing or math.isnan(delay):
            continue
        out += [(middle + delay - 30 * PS, 0.0), (middle + delay + 30 * PS, VDD),
                (middle + 9.2e-9, VDD), (middle + 9.26e-9, 0.0)]
        if cycle in glitches:
            out += [(middle + 9.4e-9, 0.0), (middle + 9.46e-9, VDD), (middle + 9.6e-9, VDD),
                    (middle + 9.66e-9, 0.0)]
        if cycle in runts:
            out += [(middle + 9.4e-9, 0.0), (middle + 9.46e-9, 0.3 * VDD), (middle + 9.52e-9, 0.0)]
    time = np.unique([moment for moment, _ in ref + out])
    return (time, np.interp(time, *zip(*ref)), np.interp(time, *zip(*out)))


def sequence_delays(codes, stepping, idle, table):
    cycles, enable = dtcbench.sequence(codes, stepping, idle)
    return [table[tap, fine] if on else math.nan for (tap, fine), on in zip(cycles, enable)]


def test_waveform_result_known_table():
    table = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table)
    result = dtcbench.waveform_result(*waveforms(delays), VDD)
    assert np.max(np.abs(result["table"] - table)) < 0.01 * PS
    assert result["edge_errors"] == 0
    assert result["tap_step_edge_errors"] == 0
    assert result["disabled_edges"] == 0
    assert np.max(np.abs(result["step_error"])) < 0.01 * PS


def test_stepping_delay_error_has_its_sign():
    table = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table)
    delays[512 + 3] += 7 * PS
    result = dtcbench.waveform_result(*waveforms(delays), VDD)
    assert result["step_error"][3] == pytest.approx(7 * PS, abs=0.01 * PS)
    assert np.count_nonzero(np.abs(result["step_error"]) > 0.01 * PS) == 1


@pytest.mark.parametrize("extra", ["glitches", "runts", "missing"])
def test_stepping_edge_errors_are_counted(extra):
    table = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table)
    result = dtcbench.waveform_result(*waveforms(delays, **{extra: (512 + 5, 512 + 9)}), VDD)
    assert result["tap_step_edge_errors"] == 2
    assert result["edge_errors"] == 0


def test_edge_while_disabled_is_counted():
    table = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table)
    delays[-1] = 1e-9
    result = dtcbench.waveform_result(*waveforms(delays), VDD)
    assert result["disabled_edges"] == 2


def test_missing_table_edge_fails():
    table = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table)
    with pytest.raises(BenchError, match="no output edge"):
        dtcbench.waveform_result(*waveforms(delays, missing=(100,)), VDD)


def test_lost_reference_edge_fails():
    table = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table)
    time, ref, out = waveforms(delays)
    keep = time < dtcbench.rise_time(len(delays) - 1) - 1e-9
    with pytest.raises(BenchError, match="reference edges"):
        dtcbench.waveform_result(time[keep], ref[keep], out[keep], VDD)


# -----------------------------------------------------------------------------
# Deck and simulator output
# -----------------------------------------------------------------------------

@pytest.fixture
def header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def pwl_points(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"V{name} "))
    words = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        words += line[1:].split()
    values = [float(word) for word in words]
    return list(zip(values[0::2], values[1::2]))


def test_code_is_written_between_edges(header):
    codes = [(0, 0), (5, 1), (2, 1)]
    text = dtcbench.deck(VDD, codes=codes, stepping=[], idle=0)
    assert "seed" not in text.lower()
    points = pwl_points(text, "c0")
    assert points[0] == (0.0, 0.0)
    rise = [time for time, level in points if level == VDD][0]
    fall = [time for time, level in points[2:] if level == 0][0]
    # up for cycle 1, after the edge of cycle 0 and before the falling edge of cycle 1
    assert dtcbench.rise_time(0) < rise < dtcbench.rise_time(1) - dtcbench.PERIOD / 2
    assert dtcbench.rise_time(1) < fall < dtcbench.rise_time(2) - dtcbench.PERIOD / 2
    assert pwl_points(text, "f0")[-1][1] == VDD


def test_enable_falls_after_the_last_edge(header):
    text = dtcbench.deck(VDD, codes=[(7, 63)], stepping=[(0, 63)], idle=2)
    points = pwl_points(text, "en")
    fall = [time for time, level in points if level == 0][0]
    assert dtcbench.rise_time(1) + 5e-9 < fall < dtcbench.rise_time(2)


def fake_ngspice(text, code=0):
    return subprocess.Popen([sys.executable, "-c", f"import sys; print({text!r}); sys.exit({code})"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_missing_simulator_output_fails(tmp_path):
    with pytest.raises(BenchError):
        dtcbench.finish(tmp_path, fake_ngspice("time_points = 100"), VDD)


def test_garbled_simulator_output_fails(tmp_path):
    (tmp_path / "dtc.data").write_text("0 0 0\n1e-9 0.5 nan\n2e-9 x 1\n")
    with pytest.raises(BenchError):
        dtcbench.finish(tmp_path, fake_ngspice("time_points = 100"), VDD)


def test_simulator_failure_fails(tmp_path):
    table = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table)
    time, ref, out = waveforms(delays)
    np.savetxt(tmp_path / "dtc.data", np.column_stack([time, ref, out]))
    assert np.max(np.abs(dtcbench.finish(tmp_path, fake_ngspice("time_points = 100"), VDD)["table"]
                         - table)) < 0.01 * PS
    with pytest.raises(BenchError):
        dtcbench.finish(tmp_path, fake_ngspice("time_points = 100", code=1), VDD)
    with pytest.raises(BenchError):
        dtcbench.finish(tmp_path, fake_ngspice("Error: no such device\ntime_points = 100"), VDD)
    with pytest.raises(BenchError):
        dtcbench.finish(tmp_path, fake_ngspice("points were not counted"), VDD)


# -----------------------------------------------------------------------------
# The model bench's run of the same deck
# -----------------------------------------------------------------------------

CELLS = """* refbuf
.subckt refbuf in out vdd vss
XMN1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends refbuf

* dtc
.subckt dtc ref out vdd vss
XMN1 out ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends dtc
"""
RING = """
* ring
.subckt ring en out vdd vss
XMN1 out en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends ring
"""


def bench_folders(tmp_path, monkeypatch, cells=CELLS, model_cells=CELLS + RING, header="* tt\n", model_header=None):
    """This bench's folder spec/dtc/tt and a finished model run at spec/model/tt/dtc_table, with their decks."""
    own = tmp_path / "spec" / "dtc" / "tt"
    model = tmp_path / "spec" / "model" / "tt"
    table = model / "dtc_table"
    for folder, cell_text, header_text in ((own, cells, header), (model, model_cells, model_header or header)):
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(header_text)
        (folder / "cells.spice").write_text(cell_text)
    table.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(model / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(model / "cells.spice"))
    (table / "dtc.sp").write_text(dtcbench.deck(VDD))
    (table / dtcbench.FINISHED).write_text("123.4\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(own / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(own / "cells.spice"))
    return own, table


def test_same_cells_take_each_subcircuit_of_the_own_side():
    assert dtcbench.same_cells(CELLS, CELLS + RING)
    assert dtcbench.same_cells(CELLS, RING + CELLS.upper())
    assert not dtcbench.same_cells(CELLS + RING, CELLS)
    assert not dtcbench.same_cells(CELLS, CELLS.replace("w=1 l=0.15", "w=1.5 l=0.15"))
    assert not dtcbench.same_cells("* no subcircuit\n", CELLS)


@pytest.mark.parametrize("garbled", [CELLS.replace(".ends dtc", ""), CELLS + CELLS])
def test_garbled_cells_are_not_the_same(garbled):
    assert not dtcbench.same_cells(CELLS, garbled)
    assert not dtcbench.same_cells(garbled, CELLS)


def test_model_run_of_the_same_deck_is_shared(tmp_path, monkeypatch):
    own, table = bench_folders(tmp_path, monkeypatch)
    assert dtcbench.shared_run(own, VDD) == table.resolve()


def test_model_run_is_not_shared_unfinished(tmp_path, monkeypatch):
    own, table = bench_folders(tmp_path, monkeypatch)
    (table / dtcbench.FINISHED).unlink()
    assert dtcbench.shared_run(own, VDD) is None


def test_model_run_is_not_shared_at_another_corner(tmp_path, monkeypatch):
    own, table = bench_folders(tmp_path, monkeypatch)
    ss = own.parent / "ss"
    ss.mkdir()
    assert dtcbench.shared_run(ss, VDD) is None


def test_model_run_is_not_shared_with_another_header(tmp_path, monkeypatch):
    own, _ = bench_folders(tmp_path, monkeypatch, model_header="* ss\n")
    assert dtcbench.shared_run(own, VDD) is None


def test_model_run_is_not_shared_with_another_circuit(tmp_path, monkeypatch):
    own, _ = bench_folders(tmp_path, monkeypatch, model_cells=CELLS.replace("w=1 l=0.15", "w=2 l=0.15") + RING)
    assert dtcbench.shared_run(own, VDD) is None


def test_model_run_is_not_shared_without_a_cell(tmp_path, monkeypatch):
    own, _ = bench_folders(tmp_path, monkeypatch, cells=CELLS + RING, model_cells=CELLS)
    assert dtcbench.shared_run(own, VDD) is None


def test_model_run_is_not_shared_with_another_deck(tmp_path, monkeypatch):
    own, table = bench_folders(tmp_path, monkeypatch)
    assert dtcbench.shared_run(own, 1.71) is None
    text = (table / "dtc.sp").read_text()
    (table / "dtc.sp").write_text(text.replace("set num_threads=1", "set num_threads=2"))
    assert dtcbench.shared_run(own, VDD) is None


def test_shared_run_is_measured_here(tmp_path, monkeypatch):
    own, table = bench_folders(tmp_path, monkeypatch)
    table_values = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table_values)
    np.savetxt(table / "dtc.data", np.column_stack(waveforms(delays)))
    (table / "dtc.log").write_text("time_points = 139855\n")
    result = dtcbench.read_finished(table, VDD)
    assert np.max(np.abs(result["table"] - table_values)) < 0.01 * PS
    assert result["points"] == 139855 and result["seconds"] == pytest.approx(123.4)
    (table / dtcbench.FINISHED).write_text("done\n")
    with pytest.raises(BenchError):
        dtcbench.read_finished(table, VDD)
    (table / dtcbench.FINISHED).write_text("123.4\n")
    (table / "dtc.log").write_text("Error: no such device\ntime_points = 139855\n")
    with pytest.raises(BenchError):
        dtcbench.read_finished(table, VDD)


def test_dtc_bench_reports_the_shared_run(tmp_path, monkeypatch, capsys):
    own, table = bench_folders(tmp_path, monkeypatch)
    table_values = linear_table()
    delays = sequence_delays(dtcbench.TABLE, dtcbench.STEPPING, dtcbench.IDLE, table_values)
    np.savetxt(table / "dtc.data", np.column_stack(waveforms(delays)))
    (table / "dtc.log").write_text("time_points = 139855\n")

    def no_run(*arguments, **options):
        raise AssertionError("the deck was simulated again")

    monkeypatch.setattr(dtcbench, "run", no_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(own))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    dtcbench.main([])
    figures = printed(capsys.readouterr().out)
    assert figures["table_run"] == "model/tt/dtc_table"
    assert float(figures["span_ns"]) == pytest.approx((7 * STEP + 63) * LSB * 1e9, rel=1e-3)
    assert figures["time_points"] == "139855"


# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------

def bench_result(table):
    return dict(table=table, edge_errors=0, tap_step_edge_errors=0, step_error=np.zeros(4),
                disabled_edges=0, points=1000, seconds=1.0)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_report_prints_inl_of_a_mappable_table(capsys):
    table = linear_table()
    table[3, 20] += 7 * PS
    assert dtcbench.report(bench_result(table))
    figures = printed(capsys.readouterr().out)
    assert float(figures["inl_ps"]) == pytest.approx(7, abs=1.5)
    assert float(figures["fine_ratio"]) == pytest.approx(63 / STEP, rel=1e-3)


def test_report_short_fine_bank_prints_cover_but_no_inl(capsys):
    table = linear_table(step=90)
    assert not dtcbench.report(bench_result(table))
    figures = printed(capsys.readouterr().out)
    assert "inl_ps" not in figures
    assert float(figures["fine_ratio"]) == pytest.approx(0.7, rel=1e-3)


# -----------------------------------------------------------------------------
# Short bench at the bit-5 carry
# -----------------------------------------------------------------------------

def carry_only(table):
    """The table as the short bench fills it, NaN off codes 0, 31, 32 and 63."""
    out = np.full_like(table, math.nan)
    out[:, list(dtcbench.CARRY_FINES)] = table[:, list(dtcbench.CARRY_FINES)]
    return out


def test_carry_figures_known_answer():
    figures = dtcbench.carry_figures(carry_only(linear_table()))
    assert figures["fine_ratio"] == pytest.approx(63 / STEP)
    assert abs(figures["carry_dnl"]) < 1e-6


def test_carry_of_16_missing_units_is_minus_16_lsb():
    table = linear_table()
    table[:, 32:] -= 16 * LSB
    figures = dtcbench.carry_figures(carry_only(table))
    assert figures["carry_dnl"] == pytest.approx((1 - 16) / (47 / 63) - 1, rel=1e-6)


@pytest.mark.parametrize("small, large", [(2, 5), (5, 2)])
def test_carry_takes_the_worst_tap_with_its_sign(small, large):
    table = linear_table()
    table[small, 32:] += 0.5 * LSB
    table[large, 32:] -= 2 * LSB
    figures = dtcbench.carry_figures(carry_only(table))
    assert figures["carry_tap"] == large
    assert figures["carry_dnl"] == pytest.approx((1 - 2) / (61 / 63) - 1, rel=1e-6)


@pytest.mark.parametrize("fine", [0, 31, 32, 63])
def test_carry_missing_code_fails(fine):
    table = carry_only(linear_table())
    table[4, fine] = math.nan
    with pytest.raises(BenchError):
        dtcbench.carry_figures(table)


def test_carry_falling_taps_fail():
    with pytest.raises(BenchError):
        dtcbench.carry_figures(carry_only(linear_table()[::-1]))
