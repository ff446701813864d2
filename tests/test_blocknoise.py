# =============================================================================
# test_blocknoise.py  known-answer checks of the block-noise sums
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from kazclk import blocknoise
from kazclk.cosim import BenchError

CASES = Path(__file__).parent / "cases"
NANO  = 1e-9

# -----------------------------------------------------------------------------
# Noise listings
# -----------------------------------------------------------------------------

NAN = math.nan

# ngspice ASCII raw layout of a noise spectrum, one vector a row of the table
def listing(title, table):
    names = [row[0] for row in table]
    points = len(table[0]) - 1
    lines = [f"Title: {title}", "Date: none", "Command: ngspice-45", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines.append(f"\t0\t{names[0]}\tfrequency\tgrid=3")
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names) if index]
    lines.append("Values:")
    for point in range(points):
        values = [f"{row[point + 1]:.15e}" if not math.isnan(row[point + 1]) else "nan" for row in table]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


VREG_TABLE = [
    ('frequency', 100000.0, 1000000.0),
    ('inoise_spectrum', 1e-06, 5e-07),
    ('onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8', 3e-09, 1.5e-09),
    ('onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.1overf', 2.23606797749979e-09, 1.118033988749895e-09),
    ('onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.id', 2e-09, 1e-09),
    ('onoise.m.xdac.xma1.msky130_fd_pr__nfet_01v8', 6e-09, 3e-09),
    ('onoise.m.xdac.xma1.msky130_fd_pr__nfet_01v8.id', 6e-09, 3e-09),
    ('onoise.m.xldo.xm1.msky130_fd_pr__nfet_01v8', 1.2e-08, 6e-09),
    ('onoise.m.xldo.xm1.msky130_fd_pr__nfet_01v8.1overf', 1.2e-08, 6e-09),
    ('onoise_r.xdac.xra.rbody', 4e-09, 2e-09),
    ('onoise_r.xdac.xra.rbody_1overf', 0.0, 0.0),
    ('onoise_r.xdac.xra.rbody_thermal', 4e-09, 2e-09),
    ('onoise_r.xdac.xrb1.rbody', 2e-09, 1e-09),
    ('onoise_r.xdac.xrb1.rbody_thermal', 2e-09, 1e-09),
    ('onoise_r.xload.rbody', 0.0, 0.0),
    ('onoise_rdrive_en', 1e-09, 5e-10),
    ('onoise_rdrive_en_thermal', 1e-09, 5e-10),
    ('onoise_spectrum', 1.449137674618944e-08, 7.24568837309472e-09),
]

OPEN_TABLE = [
    ('frequency', 100000.0, 1000000.0),
    ('inoise_spectrum', 1e-06, 5e-07),
    ('onoise.m.xbank.xw5.msky130_fd_pr__nfet_01v8', 3e-09, 1.5e-09),
    ('onoise.m.xbank.xw5.msky130_fd_pr__nfet_01v8.1overf', 0.0, 0.0),
    ('onoise.m.xbank.xw5.msky130_fd_pr__nfet_01v8.id', NAN, NAN),
    ('onoise.m.xbank.xw5.msky130_fd_pr__nfet_01v8.rd', 3e-09, 1.5e-09),
    ('onoise.m.xbank.xp1.msky130_fd_pr__pfet_01v8', 4e-09, 2e-09),
    ('onoise.m.xbank.xp1.msky130_fd_pr__pfet_01v8.1overf', 0.0, 0.0),
    ('onoise.m.xbank.xp1.msky130_fd_pr__pfet_01v8.id', 4e-09, 2e-09),
    ('onoise_rload', 1.2e-08, 6e-09),
    ('onoise_rload_thermal', 1.2e-08, 6e-09),
    ('onoise_spectrum', 1.3e-08, 6.5e-09),
]

NOISE_TEXT = listing("kazclk test case of a VREG noise listing", VREG_TABLE)
OPEN_TEXT  = listing("kazclk test case of a noise listing with an open channel", OPEN_TABLE)


@pytest.fixture
def noise_file(tmp_path):
    path = tmp_path / "vreg_noise.raw"
    path.write_text(NOISE_TEXT)
    return path


@pytest.fixture
def open_file(tmp_path):
    path = tmp_path / "open_channel.raw"
    path.write_text(OPEN_TEXT)
    return path


# -----------------------------------------------------------------------------
# Noise listing by source
# -----------------------------------------------------------------------------

def grouped(path):
    frequency, vectors = blocknoise.read_noise(path)
    return frequency, blocknoise.group_noise(vectors, blocknoise.VREG_RULES)


def test_listing_reads_both_points(noise_file):
    frequency, vectors = blocknoise.read_noise(noise_file)
    assert list(frequency) == [1e5, 1e6]
    assert len(vectors) == 18
    assert vectors["onoise_r.xdac.xra.rbody"][1] == pytest.approx(2 * NANO)


def test_grouping_known_answer(noise_file):
    _, groups = grouped(noise_file)
    expected = dict(bias=9, filter=16, dac=40, ldo=144, load=0, drivers=1, total=210)
    for source, value in expected.items():
        assert groups[source][0] == pytest.approx(value * NANO ** 2, abs=1e-24), source
        assert groups[source][1] == pytest.approx(value * NANO ** 2 / 4, abs=1e-24), source


def test_filter_resistor_is_not_counted_as_dac(noise_file):
    _, groups = grouped(noise_file)
    assert groups["filter"][0] == pytest.approx(16 * NANO ** 2)
    assert groups["dac"][0] == pytest.approx(40 * NANO ** 2)


@pytest.mark.parametrize("name, path", [
    ("onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8", "xbias.xmn1.msky130_fd_pr__nfet_01v8"),
    ("onoise_r.xdac.xra.rbody", "xdac.xra.rbody"),
    ("onoise_rdrive_en", "rdrive_en"),
    ("onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.id", None),
    ("onoise_r.xdac.xra.rbody_thermal", None),
    ("onoise_rdrive_en_1overf", None),
])
def test_device_paths(name, path):
    assert blocknoise.device_path(name) == path


@pytest.mark.parametrize("name", ["onoise", "onoise.xbias", "noise_r.xdac.xra.rbody", "onoise.M.xbias.xm1", "onoise_9"])
def test_garbled_device_name_fails(name):
    with pytest.raises(BenchError):
        blocknoise.device_path(name)


def rewrite(tmp_path, old, new, count=1):
    text = NOISE_TEXT
    assert old in text
    path = tmp_path / "case.raw"
    path.write_text(text.replace(old, new, count))
    return path


def test_unknown_instance_fails(tmp_path):
    path = rewrite(tmp_path, "onoise.m.xldo.xm1.msky130_fd_pr__nfet_01v8\t",
                   "onoise.m.xpump.xm1.msky130_fd_pr__nfet_01v8\t")
    _, vectors = blocknoise.read_noise(path)
    with pytest.raises(BenchError, match="belongs to no source"):
        blocknoise.group_noise(vectors, blocknoise.VREG_RULES)


def test_garbled_name_in_listing_fails(tmp_path):
    path = rewrite(tmp_path, "onoise_rdrive_en\t", "onoise rdrive_en\t")
    with pytest.raises(BenchError):
        _, vectors = blocknoise.read_noise(path)
        blocknoise.group_noise(vectors, blocknoise.VREG_RULES)


def test_sum_off_the_total_fails(tmp_path):
    path = rewrite(tmp_path, "\t1.449137674618944e-08", "\t2.898275349237888e-08")
    _, vectors = blocknoise.read_noise(path)
    with pytest.raises(BenchError, match="total"):
        blocknoise.group_noise(vectors, blocknoise.VREG_RULES)


def test_missing_device_part_of_the_sum_fails(tmp_path):
    path = rewrite(tmp_path, "\t12\tonoise_r.xdac.xrb1.rbody\t", "\t12\tonoise_r.xdac.xrb1.rbody_1overf\t")
    _, vectors = blocknoise.read_noise(path)
    with pytest.raises(BenchError, match="total"):
        blocknoise.group_noise(vectors, blocknoise.VREG_RULES)


@pytest.mark.parametrize("old, new", [
    ("\t6.000000000000000e-09", "\tsix"),
    ("\t6.000000000000000e-09", "\tnan"),
    ("\t6.000000000000000e-09", "\t-6.000000000000000e-09"),
    ("No. Points: 2", "No. Points: 3"),
    ("Plotname: Noise Spectral Density Curves", "Plotname: Integrated Noise"),
    ("\t0\tfrequency", "\t0\tfreq"),
    (" 1\t1.000000000000000e+06", " 2\t1.000000000000000e+06"),
])
def test_garbled_listing_fails(tmp_path, old, new):
    with pytest.raises(BenchError):
        blocknoise.read_noise(rewrite(tmp_path, old, new))


def test_truncated_listing_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("\n".join(NOISE_TEXT.splitlines()[:-3]) + "\n")
    with pytest.raises(BenchError):
        blocknoise.read_noise(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        blocknoise.read_noise(tmp_path / "absent.raw")


# -----------------------------------------------------------------------------
# Voltage to edge time
# -----------------------------------------------------------------------------

def test_one_millivolt_on_one_volt_a_nanosecond_is_one_picosecond():
    frequency = np.logspace(3, 9, 61)
    density = np.full(frequency.size, 1e-6 / (frequency[-1] - frequency[0]))
    for slew in (1e9, -1e9):
        psd = blocknoise.timing_psd(density, slew)
        rms = math.sqrt(blocknoise.integrate(frequency, psd, frequency[0], frequency[-1]))
        assert rms == pytest.approx(1e-12, rel=1e-9)


def test_slower_edge_gives_more_jitter():
    density = np.full(3, 1e-18)
    assert blocknoise.timing_psd(density, 0.5e9)[0] == pytest.approx(4 * blocknoise.timing_psd(density, 1e9)[0])


@pytest.mark.parametrize("slew", [0.0, math.nan, math.inf])
def test_no_edge_fails(slew):
    with pytest.raises(BenchError):
        blocknoise.timing_psd(np.ones(3), slew)


def test_slew_at_known_ramps():
    time = np.linspace(0, 2e-9, 2001)
    assert blocknoise.slew_at(time, 1e9 * time, 0.9, 0.0) == pytest.approx(1e9)
    assert blocknoise.slew_at(time, 1.8 - 0.5e9 * time, 0.9, 0.0) == pytest.approx(-0.5e9)
    with pytest.raises(BenchError):
        blocknoise.slew_at(time, 1e9 * time, 0.9, 1.5e-9)


# -----------------------------------------------------------------------------
# Integration, sampling and aperture
# -----------------------------------------------------------------------------

def test_integral_of_a_power_law():
    frequency = np.logspace(0, 1, 5)
    assert blocknoise.integrate(frequency, 1 / frequency, 1, 10) == pytest.approx(math.log(10))
    assert blocknoise.integrate(frequency, 2 * frequency, 2, 5) == pytest.approx(21)


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(3, 6, 4)
    with pytest.raises(BenchError):
        blocknoise.integrate(frequency, np.ones(4), 100, 1e5)


def lowpass(level, corner, stop=1e13):
    frequency = np.logspace(3, math.log10(stop), 201)
    return frequency, level / (1 + (frequency / corner) ** 2)


def test_fold_keeps_the_variance():
    frequency, psd = lowpass(1e-30, 1e9)
    points, folded = blocknoise.fold(frequency, psd, 50e6)
    assert points[-1] == pytest.approx(25e6)
    whole = 1e-30 * 1e9 * math.pi / 2
    assert blocknoise.integrate(points, folded, points[0], points[-1]) == pytest.approx(whole, rel=0.01)
    assert folded[0] == pytest.approx(1e-30 + whole / 25e6, rel=0.01)


def test_fold_extends_a_falling_tail():
    frequency, psd = lowpass(1e-30, 1e9, stop=1e11)
    points, folded = blocknoise.fold(frequency, psd, 50e6)
    assert blocknoise.integrate(points, folded, points[0], points[-1]) == pytest.approx(1e-21 * math.pi / 2, rel=0.01)


def test_fold_of_a_spectrum_still_flat_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(BenchError, match="too slowly"):
        blocknoise.fold(frequency, np.ones(frequency.size), 50e6)


def test_aperture_noise_bandwidth():
    frequency = np.logspace(3, 15, 601)
    window = 50e-12
    seen = blocknoise.aperture(frequency, np.ones(frequency.size), window)
    whole = blocknoise.integrate(frequency, seen, frequency[0], frequency[-1])
    assert whole == pytest.approx(1 / (2 * window), rel=0.01)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def names_of(text):
    return [line.split()[0] for line in text.splitlines()[1:-1]]


def test_cut_keeps_the_named_lines_and_their_loads():
    text, ports = blocknoise.extract(CASES / "cut_chain.sp", "chain", ["XA*"], "front")
    lines = text.splitlines()
    assert ports == ["mid", "in"]
    assert lines[0] == ".subckt front mid in vdd vss"
    assert lines[-1] == ".ends front"
    assert names_of(text) == ["XA1", "XA2", "XCM", "Cwmid"]
    assert "l=0.15" in lines[2]


def test_cut_can_drop_lines():
    text, ports = blocknoise.extract(CASES / "cut_chain.sp", "chain", None, "rest", drop=["xc1"])
    assert names_of(text) == ["XA1", "XA2", "XB1", "XB2", "XCM", "Cwmid"]
    assert ports == ["in", "out"]


def test_instance_wires_ports_by_name():
    line = blocknoise.instance("xcut", "front", ["mid", "in"], {"in": "pad"})
    assert line == "xcut xcut_mid pad vdd 0 front"


@pytest.mark.parametrize("subckt, keep, drop", [("chain", ["XA1", "XZ9"], ()), ("loop", ["XA1"], ()),
                                                ("chain", None, ["XZ9"])])
def test_cut_of_something_absent_fails(subckt, keep, drop):
    with pytest.raises(BenchError):
        blocknoise.extract(CASES / "cut_chain.sp", subckt, keep, "part", drop=drop)


def test_cut_of_a_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        blocknoise.extract(tmp_path / "absent.sp", "chain", ["XA1"], "part")


def test_cut_of_an_unended_subcircuit_fails(tmp_path):
    path = tmp_path / "open.sp"
    path.write_text("\n".join(line for line in (CASES / "cut_chain.sp").read_text().splitlines()
                              if not line.startswith(".ends")) + "\n")
    with pytest.raises(BenchError, match="no end"):
        blocknoise.extract(path, "chain", ["XA1"], "part")


@pytest.mark.parametrize("code, bits, dither", [(0, [0] * 6, 0), (32, [1, 0, 0, 0, 0, 0], 0),
                                                (5, [0, 0, 0, 1, 0, 1], 0), (63, [1] * 6, 0), (64, [1] * 6, 1)])
def test_code_bits(code, bits, dither):
    assert blocknoise.code_bits(code) == (bits, dither)


@pytest.mark.parametrize("code", [-1, 65, 32.0, "32"])
def test_code_out_of_range_fails(code):
    with pytest.raises(BenchError):
        blocknoise.code_bits(code)


def test_load_current_out_of_range_fails():
    with pytest.raises(BenchError):
        blocknoise.vreg_deck(1.8, 32, 0.0)
    with pytest.raises(BenchError):
        blocknoise.vreg_deck(1.8, 32, math.nan)


def test_dtc_pins_at_the_code():
    levels = blocknoise.dtc_levels(1.8)
    assert [levels[f"c{bit}"] for bit in (2, 1, 0)] == [0, 1.8, 1.8]
    assert [levels[f"f{bit}"] for bit in (5, 4, 3, 2, 1, 0)] == [1.8, 0, 0, 0, 0, 0]


# -----------------------------------------------------------------------------
# Open channels
# -----------------------------------------------------------------------------

BANK     = CASES / "open_channel.sp"
SWITCH   = "xbank.xw5.msky130_fd_pr__nfet_01v8"
KEEPER   = "xbank.xp1.msky130_fd_pr__pfet_01v8"
BANK_RULES = [("bank", ["xbank.*"]), ("load", ["rload"])]
ON       = dict(gds=0.05, vds=0.0, vgs=1.8, vth=0.76, vdsat=0.2)


def open_listing(tmp_path, old=None, new=None):
    text = OPEN_TEXT
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "open.raw"
    path.write_text(text)
    return path


def test_channel_noise_known_answer():
    assert blocknoise.channel_psd(1e-3, 300.0) == pytest.approx(1.657e-23, rel=1e-3)
    assert blocknoise.channel_psd(2e-3, 150.0) == pytest.approx(1.657e-23, rel=1e-3)


@pytest.mark.parametrize("gds, temperature", [(0.0, 300.0), (-1e-3, 300.0), (math.nan, 300.0), (1e-3, 0.0),
                                              (1e-3, math.nan)])
def test_channel_noise_of_no_channel_fails(gds, temperature):
    with pytest.raises(BenchError):
        blocknoise.channel_psd(gds, temperature)


def test_open_channel_fails_unless_asked(open_file):
    with pytest.raises(BenchError, match="NaN"):
        blocknoise.read_noise(open_file)
    _, vectors = blocknoise.read_noise(open_file, open_channels=True)
    assert blocknoise.open_channels(vectors) == [SWITCH]


def test_unfilled_channel_fails_in_the_sum(open_file):
    _, vectors = blocknoise.read_noise(open_file, open_channels=True)
    with pytest.raises(BenchError, match="NaN"):
        blocknoise.group_noise(vectors, BANK_RULES)


def test_fill_known_answer(open_file):
    frequency, vectors = blocknoise.read_noise(open_file, open_channels=True)
    fill = np.array([16e-18, 4e-18])
    filled = blocknoise.fill_channels(vectors, {SWITCH: fill})
    assert filled[f"onoise.m.{SWITCH}.id"] == pytest.approx([4e-9, 2e-9])
    assert filled[f"onoise.m.{SWITCH}"] == pytest.approx([5e-9, 2.5e-9])
    groups = blocknoise.group_noise(filled, BANK_RULES)
    assert groups["bank"] == pytest.approx([41e-18, 41e-18 / 4])
    assert groups["load"] == pytest.approx([144e-18, 36e-18])
    assert groups["total"] == pytest.approx([185e-18, 185e-18 / 4])
    added = blocknoise.group_fills({SWITCH: fill}, BANK_RULES)
    assert list(added) == ["bank"] and added["bank"] == pytest.approx(fill)
    share = blocknoise.fill_share(frequency, filled, {SWITCH: fill})[SWITCH]
    assert share == pytest.approx(16 / 185, rel=1e-6)


def test_fill_through_a_unit_gain_is_four_k_t_gds(open_file):
    _, vectors = blocknoise.read_noise(open_file, open_channels=True)
    gds = 1e-3
    fill = blocknoise.channel_psd(gds, 300.0) * (np.ones(2) / (gds * (1 / gds))) ** 2
    filled = blocknoise.fill_channels(vectors, {SWITCH: fill})
    assert filled[f"onoise.m.{SWITCH}.id"] ** 2 == pytest.approx([1.657e-23] * 2, rel=1e-3)


@pytest.mark.parametrize("fills", [{}, {KEEPER: np.ones(2) * 1e-18},
                                   {SWITCH: np.ones(2) * 1e-18, KEEPER: np.ones(2) * 1e-18},
                                   {SWITCH: np.array([1e-18, math.nan])}, {SWITCH: np.array([1e-18, -1e-18])},
                                   {SWITCH: np.ones(3) * 1e-18}])
def test_fill_of_the_wrong_channels_fails(fills, open_file):
    _, vectors = blocknoise.read_noise(open_file, open_channels=True)
    with pytest.raises(BenchError):
        blocknoise.fill_channels(vectors, fills)


@pytest.mark.parametrize("old, new", [
    ("\tnan\n\t3.000000000000000e-09\n\t4.0", "\t4.000000000000000e-09\n\t3.000000000000000e-09\n\t4.0"),
])
def test_partly_open_channel_fails(tmp_path, old, new):
    with pytest.raises(BenchError):
        _, vectors = blocknoise.read_noise(open_listing(tmp_path, old, new), open_channels=True)
        blocknoise.open_channels(vectors)


@pytest.mark.parametrize("old, new", [
    ("\t0.000000000000000e+00\n\tnan", "\tnan\n\tnan"),
    ("\t1.200000000000000e-08\n\t1.200000000000000e-08", "\t1.200000000000000e-08\n\tnan"),
    ("\t0.000000000000000e+00\n\tnan", "\t0.000000000000000e+00\n\t-1.0e-09"),
])
def test_other_bad_densities_still_fail(tmp_path, old, new):
    with pytest.raises(BenchError):
        blocknoise.read_noise(open_listing(tmp_path, old, new), open_channels=True)


def test_on_switches_pass():
    blocknoise.check_switch(SWITCH, ON)
    blocknoise.check_switch(KEEPER, dict(ON, vgs=-1.8, vth=-0.6))
    blocknoise.check_switch(KEEPER, dict(ON, vgs=-1.8, vth=0.6))
    blocknoise.check_switch(SWITCH, dict(ON, vds=-0.9e-3))


@pytest.mark.parametrize("path, change", [
    (SWITCH, dict(vds=0.5)),                      # saturation
    (SWITCH, dict(vds=1e-3)),                     # at the bound
    (SWITCH, dict(vds=-2e-3)),
    (SWITCH, dict(vds=0.15e-3, vdsat=0.1e-3)),    # past vdsat
    (SWITCH, dict(vgs=0.3)),                      # off
    (KEEPER, dict(vgs=1.8, vth=-0.6)),            # pfet with an nfet's bias
    (SWITCH, dict(gds=0.0)),
    (SWITCH, dict(gds=math.nan)),
    (SWITCH, dict(vth=math.nan)),
    ("xload.rbody", {}),
])
def test_other_open_channels_fail(path, change):
    with pytest.raises(BenchError):
        blocknoise.check_switch(path, dict(ON, **change))


@pytest.mark.parametrize("missing", ["gds", "vds", "vdsat"])
def test_missing_operating_value_fails(missing):
    point = dict(ON)
    del point[missing]
    with pytest.raises(BenchError, match=missing):
        blocknoise.check_switch(SWITCH, point)


def test_terminals_through_the_hierarchy():
    nodes, cell, parameters = blocknoise.terminals(SWITCH, [BANK.read_text()])
    assert nodes == ["xbank.b5", "gate", "0", "0"]
    assert cell == "sky130_fd_pr__nfet_01v8"
    assert parameters == ["w=16", "l=0.15", "ad=4.64", "as=4.64"]
    nodes, _, _ = blocknoise.terminals(KEEPER, [BANK.read_text()])
    assert nodes == ["fine", "gate", "xbank.vdd", "xbank.vdd"]


@pytest.mark.parametrize("path, text", [
    ("xbank.xw9.msky130_fd_pr__nfet_01v8", None),
    ("xother.xw5.msky130_fd_pr__nfet_01v8", None),
    ("xbank.msky130_fd_pr__nfet_01v8", None),
    (SWITCH, "xbank fine gate bank\n"),
    (SWITCH, "xbank fine gate 0 bank\n"),
])
def test_terminals_of_something_absent_fail(path, text):
    texts = [BANK.read_text()] if text is None else [BANK.read_text().replace("xbank fine gate 0 bank\n", text)]
    if text == "xbank fine gate 0 bank\n":
        texts.append(text)
    with pytest.raises(BenchError):
        blocknoise.terminals(path, texts)


def test_gain_is_taken_at_the_noise_frequencies(tmp_path):
    grid = np.logspace(3, 6, 31) * 1.002
    grid[0], grid[-1] = 1e3, 1.001e6
    path = tmp_path / "gain.data"
    path.write_text("".join(f" {f:.15e}  {2e-3 * f:.15e} \n" for f in grid))
    frequency = np.logspace(3, 6, 31)
    assert blocknoise.transfer(path, "gain", frequency) == pytest.approx(2e-3 * frequency, rel=1e-6)
    with pytest.raises(BenchError, match="span"):
        blocknoise.transfer(path, "gain", np.logspace(3, 7, 41))
    with pytest.raises(BenchError):
        blocknoise.transfer(tmp_path / "absent.data", "gain", frequency)


def test_corner_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.param vdd=1.89\n.temp -40\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert blocknoise.corner_temperature() == pytest.approx(233.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert blocknoise.corner_temperature() == pytest.approx(233.15)
    for given in ("27", "-40 C", ""):
        monkeypatch.setenv("SIGNOFF_TEMP", given)
        with pytest.raises(BenchError, match="disagrees"):
            blocknoise.corner_temperature()
    monkeypatch.delenv("SIGNOFF_TEMP")
    header.write_text("* ff\n.param vdd=1.89\n")
    with pytest.raises(BenchError, match="temp"):
        blocknoise.corner_temperature()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(BenchError, match="header"):
        blocknoise.corner_temperature()
