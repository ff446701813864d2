# =============================================================================
# test_powerbench.py  known-answer checks of the power bench
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from kazclk import fits, powerbench, settling
from kazclk.cosim import PRESETS, ROOT, BenchError
from kazclk.powerbench import SHARES

CASES = Path(__file__).parent / "cases"
NS = 1e-9
MA = 1e-3
VDD = 1.8


def square_cycles(amplitudes, lead=1000, samples=4000, step=5e-12, outside=50 * MA):
    """A current high for the first half of each 20 ns cycle, at the cycle's amplitude, and large outside the cycles.

    The samples are placed by index, so that every edge falls on one, and the
    sample at the last edge still belongs to the last cycle's low half.
    """
    count = len(amplitudes)
    time = np.arange(2 * lead + count * samples + 1) * step
    value = np.full(time.size, outside)
    for index, amplitude in enumerate(amplitudes):
        start = lead + index * samples
        value[start:start + samples] = 0.0
        value[start:start + samples // 2] = amplitude
    value[lead + count * samples] = 0.0
    edges = time[lead + samples * np.arange(count + 1)]
    return time, value, edges


# -----------------------------------------------------------------------------
# Power over whole cycles
# -----------------------------------------------------------------------------

def test_square_wave_mean_over_whole_cycles():
    time, value, edges = square_cycles([1 * MA, 2 * MA, 3 * MA, 4 * MA])
    assert powerbench.cycle_mean(time, value, edges) == pytest.approx(1.25 * MA, rel=1e-3)


def test_partial_cycles_outside_the_edges_are_left_out():
    time, value, edges = square_cycles([1 * MA, 1 * MA, 1 * MA, 1 * MA], outside=0.0)
    quiet = powerbench.cycle_mean(time, value, edges)
    time, value, edges = square_cycles([1 * MA, 1 * MA, 1 * MA, 1 * MA], outside=500 * MA)
    assert powerbench.cycle_mean(time, value, edges) == pytest.approx(quiet, rel=1e-6)
    assert quiet == pytest.approx(0.5 * MA, rel=1e-3)


def test_a_window_shifted_by_half_a_cycle_reads_differently():
    time, value, edges = square_cycles([1 * MA, 2 * MA, 3 * MA, 4 * MA])
    shifted = powerbench.cycle_mean(time, value, edges[:-1] + 10 * NS)
    assert shifted != pytest.approx(1.25 * MA, rel=1e-2)


def test_each_cycle_in_either_order():
    time, value, edges = square_cycles([1 * MA, 2 * MA, 3 * MA, 4 * MA])
    rising = powerbench.cycle_means(time, value, edges)
    assert rising == pytest.approx([0.5 * MA, 1.0 * MA, 1.5 * MA, 2.0 * MA], rel=1e-3)
    time, value, edges = square_cycles([4 * MA, 3 * MA, 2 * MA, 1 * MA])
    falling = powerbench.cycle_means(time, value, edges)
    assert falling == pytest.approx([2.0 * MA, 1.5 * MA, 1.0 * MA, 0.5 * MA], rel=1e-3)
    assert rising.min() == pytest.approx(falling.min(), rel=1e-3)
    assert rising.max() == pytest.approx(falling.max(), rel=1e-3)
    assert rising.argmin() == 0 and falling.argmin() == 3


def test_edges_between_time_points_are_interpolated():
    time = np.linspace(0, 100 * NS, 101)
    edges = np.array([10.3, 30.3, 50.3]) * NS
    assert powerbench.cycle_mean(time, time, edges) == pytest.approx(30.3 * NS, rel=1e-9)


@pytest.mark.parametrize("edges", [[10 * NS], [], [30 * NS, 10 * NS], [10 * NS, 30 * NS, 30 * NS]])
def test_too_few_or_unordered_edges(edges):
    time, value, _ = square_cycles([1 * MA, 2 * MA])
    with pytest.raises(BenchError):
        powerbench.cycle_mean(time, value, edges)


def test_edges_outside_the_run():
    time, value, edges = square_cycles([1 * MA, 2 * MA])
    with pytest.raises(BenchError):
        powerbench.cycle_mean(time, value, np.append(edges, time[-1] + 20 * NS))
    with pytest.raises(BenchError):
        powerbench.cycle_mean(time, value, np.insert(edges, 0, -5 * NS))


def test_garbled_samples():
    time, value, edges = square_cycles([1 * MA, 2 * MA])
    broken = value.copy()
    broken[np.searchsorted(time, 20 * NS)] = np.nan
    with pytest.raises(BenchError):
        powerbench.cycle_mean(time, broken, edges)
    with pytest.raises(BenchError):
        powerbench.cycle_mean(time, value[:-1], edges)
    with pytest.raises(BenchError):
        powerbench.cycle_mean(time[::-1], value, edges)


def test_power_edges_start_after_the_first_closed_edge():
    first_edge = 12 * NS
    rises = first_edge + 0.4 * NS + 20 * NS * np.arange(7)
    edges = powerbench.power_edges(rises, first_edge)
    assert edges[0] == pytest.approx(rises[1])
    assert edges.size == 6
    with pytest.raises(BenchError):
        powerbench.power_edges(rises[:4], first_edge)


# -----------------------------------------------------------------------------
# Shares and the sum check
# -----------------------------------------------------------------------------

def constant_sources():
    """One source a share at a known current, and the ring's VREG current."""
    currents = {share: (index + 1) * 0.1 * MA for index, share in enumerate(SHARES) if share != "ring_ldo"}
    sources = [dict(vector=f"i({share})", shares={share: 1}) for share in currents]
    sources.append(dict(vector="i(vreg)", shares={"ring_ldo": 1, "ldo": -1}))
    currents = {f"i({share})": current for share, current in currents.items()}
    currents["i(ldo)"] = 8.3 * MA
    currents["i(vreg)"] = 8.0 * MA
    return sources, currents


def test_block_powers_known_currents():
    sources, currents = constant_sources()
    time = np.linspace(0, 100 * NS, 1001)
    supply = np.full(time.size, VDD)
    arrays = {name: np.full(time.size, value) for name, value in currents.items()}
    powers = powerbench.block_powers(time, supply, arrays, sources, [10 * NS, 30 * NS, 50 * NS])
    assert list(powers) == list(SHARES)
    assert powers["ring_ldo"] == pytest.approx(VDD * 8.0 * MA, rel=1e-9)
    assert powers["ldo"] == pytest.approx(VDD * 0.3 * MA, rel=1e-9)
    assert powers["bias"] == pytest.approx(VDD * currents["i(bias)"], rel=1e-9)
    total = VDD * sum(value for name, value in currents.items() if name != "i(vreg)")
    assert sum(powers.values()) == pytest.approx(total, rel=1e-9)


def test_block_powers_follow_the_supply_within_the_cycle():
    sources, currents = constant_sources()
    time, wave, edges = square_cycles([1.0, 1.0, 1.0], outside=0.0)
    supply = VDD * (1 + 0.1 * wave)
    arrays = {name: value * (1 + wave) for name, value in currents.items()}
    powers = powerbench.block_powers(time, supply, arrays, sources, edges)
    assert powers["dac"] == pytest.approx(currents["i(dac)"] * VDD * (1 + 2.2) / 2, rel=1e-3)


def test_block_powers_missing_current_or_share():
    sources, currents = constant_sources()
    time = np.linspace(0, 100 * NS, 101)
    supply = np.full(time.size, VDD)
    arrays = {name: np.full(time.size, value) for name, value in currents.items()}
    edges = [10 * NS, 30 * NS]
    with pytest.raises(BenchError):
        powerbench.block_powers(time, supply, {k: v for k, v in arrays.items() if k != "i(dtc)"}, sources, edges)
    with pytest.raises(BenchError):
        powerbench.block_powers(time, supply, arrays, [s for s in sources if s["vector"] != "i(detector)"], edges)
    with pytest.raises(BenchError):
        powerbench.block_powers(time, supply, arrays, sources + [dict(vector="i(dtc)", shares={"logic": 1})], edges)


def test_sum_check_both_ways():
    powers = {"ring_ldo": 14e-3, "ldo": 0.5e-3, "outbuf": 2e-3}
    assert powerbench.check_sum(powers, 16.5e-3) == pytest.approx(0.0, abs=1e-12)
    assert powerbench.check_sum(powers, 16.5e-3 * (1 + 5e-4)) == pytest.approx(-5e-4, rel=1e-2)
    with pytest.raises(BenchError):
        powerbench.check_sum(powers, 16.5e-3 * 1.01)
    with pytest.raises(BenchError):
        powerbench.check_sum(powers, 16.5e-3 * 0.99)
    for total in (0.0, -1e-3, float("nan")):
        with pytest.raises(BenchError):
            powerbench.check_sum(powers, total)


# -----------------------------------------------------------------------------
# Raw file
# -----------------------------------------------------------------------------

def write_raw(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names]).astype("<f8")
    header = ["Title: power test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())


def test_read_supplies_signs_and_columns(tmp_path):
    time = np.linspace(0, 10 * NS, 11)
    path = tmp_path / "closed.raw"
    write_raw(path, {"time": time, "v(vdd)": np.full(11, 1.79), "i(vsupply)": np.full(11, -12 * MA),
                     "v(ref_clk)": np.zeros(11), "i(v.xip.vsup_xout)": np.full(11, 1.5 * MA)})
    sources = [dict(vector="i(v.xip.vsup_xout)", shares={"outbuf": 1})]
    read_time, supply, current, reference, currents = powerbench.read_supplies(path, sources)
    assert read_time == pytest.approx(time)
    assert supply == pytest.approx(np.full(11, 1.79))
    assert current == pytest.approx(np.full(11, 12 * MA))
    assert currents["i(v.xip.vsup_xout)"] == pytest.approx(np.full(11, 1.5 * MA))
    with pytest.raises(BenchError):
        powerbench.read_supplies(path, sources + [dict(vector="i(v.xip.vsup_xdiv)", shares={"divider": 1})])
    with pytest.raises(BenchError):
        powerbench.read_supplies(tmp_path / "none.raw", sources)


# -----------------------------------------------------------------------------
# Supply split
# -----------------------------------------------------------------------------

def instance_lines(text):
    return [line.split() for line in text.splitlines() if line[:1].lower() == "x"]


def test_split_of_the_case_netlist():
    text, sources = powerbench.split_supplies((CASES / "power_top.sp").read_text(), top="top", path="xip")
    vectors = {source["vector"]: source["shares"] for source in sources}
    assert vectors == {
        "i(v.xip.vsup_xring)": {"divider": 1},
        "i(v.xip.vldo_xring)": {"ring_ldo": 1, "ldo": -1},
        "i(v.xip.vsup_xout)": {"outbuf": 1},
        "i(v.xip.xcore.vsup_xref)": {"refbuf": 1},
        "i(v.xip.xcore.vsup_xbuf)": {"kit_buffers": 1},
        "i(v.xip.xcore.vsup_xldo)": {"ldo": 1},
    }
    lines = {words[0]: words for words in instance_lines(text)}
    assert lines["xbuf"][1:6] == ["r", "vss", "vss", "vdd_xbuf", "vdd_xbuf"]
    assert lines["xring"][1] == "vreg_xring" and "vdd_xring" in lines["xring"]
    assert "vdd" in lines["xcore"]
    assert "vsup_xbuf vdd vdd_xbuf 0" in text
    assert "vldo_xring vreg vreg_xring 0" in text
    assert "Cw_r   r    vss  2f   $ wire estimate" in text


def test_split_of_the_analog_top():
    text, sources = powerbench.split_supplies((ROOT / "circuits/kazclk.sp").read_text())
    placed = [words for words in instance_lines(text) if words[-1] != "kazclk_core"]
    assert len(sources) == len(placed) + 1
    assert not any("vdd" in words[1:] for words in placed)
    fed = {share for source in sources for share in source["shares"]}
    assert fed == set(SHARES)
    assert {source["vector"] for source in sources} >= {"i(v.xip.xcore.vsup_xdtc)", "i(v.xip.vldo_xring)"}


@pytest.mark.parametrize("old, new", [
    ("xout   ck   s    clk  vdd  vss  outbuf", "xout   ck   s    clk  vdd  vss  pll"),
    ("Cw_ck  ck   vss  5f", "Cw_ck  ck   vdd  5f"),
    ("xout   ck   s    clk  vdd  vss  outbuf", "xout   ck   s    clk  vss  vss  outbuf"),
    (".ends top", ""),
    (".subckt top", ".subckt other"),
])
def test_split_refuses_a_garbled_top(old, new):
    text = (CASES / "power_top.sp").read_text()
    assert old in text
    with pytest.raises(BenchError):
        powerbench.split_supplies(text.replace(old, new), top="top", path="xip")


# -----------------------------------------------------------------------------
# Start at 900 MHz
# -----------------------------------------------------------------------------

def test_first_step_at_both_ratios():
    preset = PRESETS["tt"]
    assert settling.first_code_step(preset, 0x4000) == settling.first_code_step(preset) == 78
    assert settling.first_code_step(preset, 0) == 0
    assert settling.first_code_step(dict(gain=1600), 0x8000) == 50


def test_open_offset_follows_the_ratio():
    bench = powerbench.PowerBench.__new__(powerbench.PowerBench)
    bench.preset, bench.ratio = dict(gain=1656, offset=84), dict(FRACTION=0)
    assert bench.open_offset() == 84
    bench.ratio = {}
    assert bench.open_offset() == 84 + 78


DELAYS = [1.28677e-9, 1.69485e-9, 2.11069e-9, 2.52379e-9, 2.93354e-9, 3.34263e-9, 3.76235e-9, 4.17598e-9,
          3.15698e-9, 3.57007e-9]


def test_presets_for_the_ring_period_at_900_mhz(tmp_path):
    log = tmp_path / "dtc.log"
    log.write_text("".join(f"dtc_delay_{index} = {delay:.5E}\n" for index, delay in enumerate(DELAYS)))
    presets = powerbench.presets_at(log, 900e6)
    assert presets == fits.dtc_presets(DELAYS, 1 / 900e6)
    slower = fits.dtc_presets(DELAYS, 1 / 862.5e6)
    assert presets["gain"] == pytest.approx(slower["gain"] * 862.5 / 900, abs=1)
    assert presets["offset"] > slower["offset"]


def test_presets_need_every_delay(tmp_path):
    log = tmp_path / "dtc.log"
    log.write_text("".join(f"dtc_delay_{index} = {delay:.5E}\n" for index, delay in enumerate(DELAYS[:-1])))
    with pytest.raises(BenchError):
        powerbench.presets_at(log, 900e6)
    with pytest.raises(BenchError):
        powerbench.presets_at(tmp_path / "none.log", 900e6)


def test_start_code_from_the_local_levels():
    codes = [10, 11, 12, 13]
    levels = [1.2 + 1.25e-3 * code for code in codes]
    assert powerbench.start_code(codes, levels, 1.2 + 1.25e-3 * 27.4) == 27
    assert powerbench.start_code(codes, levels, 1.2 + 1.25e-3 * 27.6) == 28
    assert powerbench.start_code(codes, levels, 1.0) == 1
    assert powerbench.start_code(codes, levels, 1.5) == 62
    with pytest.raises(BenchError):
        powerbench.start_code(codes, levels[::-1], 1.23)
    with pytest.raises(BenchError):
        powerbench.start_code(codes[:1], levels[:1], 1.23)


# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

def test_logic_figures_pass_through():
    figures = dict(logic_mw=1.2, internal_mw=0.7)
    assert powerbench.checked_logic(figures) is figures


@pytest.mark.parametrize("figures", [{}, dict(logic_mw=0.0), dict(logic_mw=-0.5), dict(logic_mw=float("nan")),
                                     dict(logic_mw="1.2"), dict(logic_mw=True), None])
def test_logic_figures_unusable(figures):
    with pytest.raises(BenchError):
        powerbench.checked_logic(figures)


def test_logic_power_failure_fails_the_bench(monkeypatch, tmp_path):
    def failing(folder):
        raise BenchError("synthesis failed")
    monkeypatch.setattr(powerbench, "logic_power", failing)
    with pytest.raises(BenchError):
        powerbench.logic_figures(tmp_path)


def test_logic_power_called_on_its_folder(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(powerbench, "logic_power", lambda folder: seen.append(folder) or dict(logic_mw=1.5))
    assert powerbench.logic_figures(tmp_path / "logic")["logic_mw"] == 1.5
    assert seen == [tmp_path / "logic"]
    monkeypatch.setattr(powerbench, "logic_power", lambda folder: dict(logic_mw=0.0))
    with pytest.raises(BenchError):
        powerbench.logic_figures(tmp_path / "logic")
