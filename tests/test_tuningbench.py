# =============================================================================
# test_tuningbench.py  known-answer checks of the tuning bench
# =============================================================================
import os
import re

import numpy as np
import pytest

from kazclk import tuningbench as bench
from kazclk import tuningplot
from kazclk.cosim import BenchError

MHZ = 1e6


def bands(step=1.1, width=1.2, start=300 * MHZ):
    """Bands 10 % apart, each 20 % wide, so every overlap is 50 % of the lower band's span."""
    low = start * step ** np.arange(bench.BANDS)
    return low, low * width


# -----------------------------------------------------------------------------
# Range and overlap
# -----------------------------------------------------------------------------

def test_range_and_overlap_known_answer():
    low, high = bands()
    figures = bench.tuning_figures(low, high)
    assert figures["fmin"] == pytest.approx(300 * MHZ)
    assert figures["fmax"] == pytest.approx(300 * MHZ * 1.1 ** 15 * 1.2)
    assert figures["overlap"] == pytest.approx(50.0)


def test_overlap_is_taken_over_the_narrower_band():
    low, high = bands()
    # band 6 twice as wide at the top: the pair 6-7 divides by band 7, the pair 5-6 by band 5
    high[6] = low[6] * 1.4
    figures = bench.tuning_figures(low, high)
    lower = 100 * (high[5] - low[6]) / (high[5] - low[5])
    upper = 100 * (high[6] - low[7]) / (high[7] - low[7])
    assert lower == pytest.approx(50.0)
    assert upper == pytest.approx(100 * (1.4 - 1.1) / (1.1 * 0.2))
    assert figures["overlap"] == pytest.approx(50.0)


def test_overlap_divides_by_the_upper_band_when_it_is_narrower():
    low, high = bands()
    low[9] = low[8] * 1.15
    high[9] = low[9] * 1.1                   # span 0.115 of band 8's low end, band 8's is 0.2
    figures = bench.tuning_figures(low, high)
    assert figures["overlap"] == pytest.approx(100 * 0.05 / 0.115)
    assert figures["overlap_band"] == 8


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_smallest_overlap_in_either_place(first, second):
    low, high = bands()
    high[first] = low[first] * 1.15          # overlap (1.15 - 1.1) / 0.15 = 33.3 %
    high[second] = low[second] * 1.13        # overlap (1.13 - 1.1) / 0.13 = 23.1 %
    figures = bench.tuning_figures(low, high)
    assert figures["overlap"] == pytest.approx(100 * 0.03 / 0.13)
    assert figures["overlap_band"] == second


def test_gap_gives_negative_overlap():
    low, high = bands()
    high[8] = low[8] * 1.05                  # ends below band 9
    assert bench.tuning_figures(low, high)["overlap"] == pytest.approx(100 * (1.05 - 1.1) / 0.05)


@pytest.mark.parametrize("slow, fast", [(0, 15), (5, 12)])
def test_extremes_found_wherever_they_lie(slow, fast):
    low, high = bands()
    low[slow] = 200 * MHZ
    high[fast] = 2000 * MHZ
    figures = bench.tuning_figures(low, high)
    assert figures["fmin"] == 200 * MHZ
    assert figures["fmax"] == 2000 * MHZ


def test_codes_swapped_fail():
    low, high = bands()
    with pytest.raises(BenchError, match="does not rise"):
        bench.tuning_figures(high, low)


@pytest.mark.parametrize("damage", ["short", "nan", "zero", "flat"])
def test_garbled_bands_fail(damage):
    low, high = bands()
    if damage == "short":
        low = low[:-1]
    elif damage == "nan":
        high[4] = np.nan
    elif damage == "zero":
        low[2] = 0
    else:
        high[9] = low[9]
    with pytest.raises(BenchError):
        bench.tuning_figures(low, high)


# -----------------------------------------------------------------------------
# Windows and settling
# -----------------------------------------------------------------------------

def test_band_point_from_window_lengths():
    period = 1 / (800 * MHZ)
    figures = {"early_59_03": [bench.PERIODS * period * 1.0005], "late_59_03": [bench.PERIODS * period],
               "end_59_03": [100e-9], "vreg_59_03": [1.28]}
    frequency, drift, level, end = bench.band_point(figures, 59, 3, "test")
    assert frequency == pytest.approx(800 * MHZ)
    assert drift == pytest.approx(500, rel=1e-6)
    assert (level, end) == (1.28, 100e-9)


def test_drift_has_no_sign():
    figures = {"early_04_00": [1.0e-8], "late_04_00": [1.001e-8], "end_04_00": [1e-7], "vreg_04_00": [1.2]}
    assert bench.band_point(figures, 4, 0, "test")[1] == pytest.approx(1e6 * (1 - 1 / 1.001))


@pytest.mark.parametrize("damage", ["missing", "nan", "negative"])
def test_garbled_window_fails(damage):
    figures = {"early_59_03": [5e-9], "late_59_03": [5e-9], "end_59_03": [1e-7], "vreg_59_03": [1.28]}
    if damage == "missing":
        del figures["late_59_03"]
    elif damage == "nan":
        figures["early_59_03"] = [float("nan")]
    else:
        figures["late_59_03"] = [-5e-9]
    with pytest.raises(BenchError):
        bench.band_point(figures, 59, 3, "test")


def test_run_check_passes_and_counts_steps():
    steps = bench.check_run([1000 * MHZ, 900 * MHZ], [40e-9, 70e-9], [50e-9, 80e-9], 15e-12)
    assert steps == pytest.approx(1 / (1000 * MHZ * 15e-12))


def test_window_past_band_change_fails():
    with pytest.raises(BenchError, match="after the band change"):
        bench.check_run([900 * MHZ, 1000 * MHZ], [40e-9, 81e-9], [50e-9, 80e-9], 15e-12)


def test_coarse_step_fails():
    with pytest.raises(BenchError, match="time steps"):
        bench.check_run([900 * MHZ, 1400 * MHZ], [40e-9, 70e-9], [50e-9, 80e-9], 15e-12)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def levels(source):
    points = re.search(r"pwl\((.*)\)", source).group(1).split()
    return points[1::2], [float(value) for value in points[0::2]]


def test_band_word_bits_and_times():
    hold = 30e-9
    lines = bench.band_sources([9, 8, 7], hold).splitlines()
    assert [line.split()[0] for line in lines] == ["vb0", "vb1", "vb2", "vb3"]
    bit0, times = levels(lines[0])
    bit3, _ = levels(lines[3])
    assert bit0 == ["{vs0}", "{vs0}", "0", "0", "{vs0}"]
    assert bit3 == ["{vs0}", "{vs0}", "{vs0}", "{vs0}", "0"]
    assert times == pytest.approx([0, bench.LEAD, bench.LEAD + bench.EDGE, bench.LEAD + hold,
                                   bench.LEAD + hold + bench.EDGE])


def test_sweep_deck_replaces_band_sources_and_code():
    text = bench.DECK.read_text()
    body = bench.sweep_body(text, 59, [15, 14], 12e-12, 32e-9)
    assert len(re.findall(r"(?m)^vb[0-3]\s.*pwl", body)) == 4
    assert len(re.findall(r"(?m)^vb[0-3]\s", body)) == 4
    assert re.search(r"(?m)^\.param\s.*\bcode=59\b", body)
    assert "$ROOT" not in body
    assert body.count("meas tran early_59_15") == 1 and body.count("meas tran late_59_14") == 1
    assert "tran 1.2e-11 1.82e-07 0 1.2e-11" in body
    assert "rshunt=1e11" in body and "rshunt=1e12" not in body


def test_deck_without_band_source_fails():
    text = bench.DECK.read_text().replace("\nvb2 ", "\nvbx ")
    with pytest.raises(BenchError, match="vb0 to vb3"):
        bench.sweep_body(text, 4, [3, 2], 30e-12, 40e-9)


def test_deck_without_shunt_fails():
    text = bench.DECK.read_text().replace("rshunt=1e12", "")
    with pytest.raises(BenchError, match="rshunt"):
        bench.sweep_body(text, 4, [3, 2], 30e-12, 40e-9)


def test_deck_without_options_fails():
    text = re.sub(r"(?m)^\.options.*$", "", bench.DECK.read_text())
    with pytest.raises(BenchError, match="options"):
        bench.sweep_body(text, 4, [3, 2], 30e-12, 40e-9)


def test_printed_figures_only():
    text = "f_mhz = 8.2446e+02\nearly_59_15 =  3.1e-09 targ=  1.5e-08\npoints = 4.45e+03\n"
    assert bench.figures_of(text) == {"f_mhz": [824.46], "points": [4450.0]}


# -----------------------------------------------------------------------------
# Plot input
# -----------------------------------------------------------------------------

def corner_log(folder, drop=None):
    low, high = bands()
    lines = ["fmin_mhz = 300", "fmax_mhz = 1500", "overlap_pct = 50"]
    for band in range(bench.BANDS):
        for code, values, level in ((4, low, 1.21), (59, high, 1.28)):
            lines.append(f"band_{band:02d}_code{code:02d}_mhz = {values[band] / MHZ:.3f}")
            lines.append(f"band_{band:02d}_code{code:02d}_vreg_v = {level}")
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_plot_reads_every_band(tmp_path):
    corner_log(tmp_path / "tt")
    frequency, level, summary = tuningplot.read_corner(tmp_path / "tt")
    low, high = bands()
    assert frequency[0] == pytest.approx(low, rel=1e-5)
    assert frequency[1] == pytest.approx(high, rel=1e-5)
    assert level[1, 7] == 1.28 and summary["overlap_pct"] == 50


def test_plot_fails_on_missing_band(tmp_path):
    corner_log(tmp_path / "ss", drop="band_12_code59_mhz")
    with pytest.raises(BenchError, match="band_12_code59_mhz"):
        tuningplot.read_corner(tmp_path / "ss")


def test_plot_fails_without_log(tmp_path):
    with pytest.raises(BenchError):
        tuningplot.read_corner(tmp_path / "ff")


# -----------------------------------------------------------------------------
# Running a deck
# -----------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    """An ngspice on PATH that prints output and exits with status."""
    binary = tmp_path / "bin"
    binary.mkdir()
    (tmp_path / "output.txt").write_text(output)
    script = binary / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("test deck\n.end\n")
    return deck


def test_deck_figures_and_log(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "Note: Dynamic gmin stepping completed\npoints = 4.45e+03\n")
    figures, seconds = bench.run_deck(deck, stepped_op=True)
    assert figures == {"points": [4450.0]} and seconds >= 0
    assert (tmp_path / "run.log").read_text().startswith("Note: Dynamic gmin")


@pytest.mark.parametrize("output, status", [("Error: measure  late_04_08  trig(TARG) : out of interval\n", 0),
                                            ("points = 1\n", 1),
                                            ("Note: Transient op started\npoints = 1\n", 0)])
def test_failed_deck_fails(tmp_path, monkeypatch, output, status):
    deck = fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(BenchError):
        bench.run_deck(deck, stepped_op=True)
