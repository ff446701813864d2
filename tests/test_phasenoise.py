# =============================================================================
# test_phasenoise.py  known answers of the closed-loop noise estimate
# =============================================================================
import math

import numpy as np
import pytest

from kazclk import phasenoise
from kazclk.cosim import BenchError

RING_HZ = 900e6
K_VREG  = 2.16e9
GRID    = np.logspace(3, 8, 101)


def loop(**changes):
    values = dict(ref_period_s=20e-9, lsb_v=19.25e-6, kp_lsb=2, ki_lsb=1 / 64, pole_hz=6.15e6,
                  pole_q=0.67, ldo_hz=28e6, latency_cycles=1.0, n=18)
    values.update(changes)
    return phasenoise.Loop(**values)


def ring(level_at_1mhz=1e-11):
    """White frequency noise, S_phi = level (1 MHz / f)^2."""
    return GRID, level_at_1mhz * (1e6 / GRID) ** 2, RING_HZ


def flat(level):
    return GRID, np.full(GRID.size, level)


def run(**changes):
    arguments = dict(ring=ring(), vreg_noise={"ldo": flat((20e-9) ** 2)},
                     timing_noise={"dtc": flat((1e-12) ** 2 / 25e6)}, k_vreg_hz_v=K_VREG,
                     loop=loop(), deterministic_s=5e-12)
    arguments.update(changes)
    return phasenoise.estimate(**arguments)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_white_frequency_noise_integrates_to_closed_form():
    # An open loop (tiny LSB) leaves the ring as it is, so its jitter is the
    # integral of S (1 MHz / f)^2 from 10 kHz to 25 MHz.
    level = 1e-11
    result = run(ring=ring(level), vreg_noise={}, timing_noise={}, loop=loop(lsb_v=1e-30))
    integral = level * 1e12 * (1 / 10e3 - 1 / 25e6)
    expected = math.sqrt(integral) / (2 * math.pi * 900e6)
    assert result.rj_s["ring"] == pytest.approx(expected, rel=0.01)
    assert result.rj_total_s == pytest.approx(expected, rel=0.01)


def test_open_loop_gain_sets_the_error_and_gain():
    result = run(ring=ring(1e-20), vreg_noise={}, timing_noise={}, loop=loop(lsb_v=1e-30), deterministic_s=10e-12)
    assert result.k_bb == pytest.approx(math.sqrt(2 / math.pi) / 10e-12, rel=1e-3)
    assert result.k_bb * result.sigma_e_s == pytest.approx(math.sqrt(2 / math.pi), rel=1e-6)


def test_bandwidth_of_a_proportional_loop():
    # With the poles far out and no integral path, |A| = 1 where
    # f = K_bb Kp v_lsb K_vreg / (2 pi f_ring), about 1.17 MHz here.
    quiet = loop(ki_lsb=0, pole_hz=1e11, ldo_hz=1e11, latency_cycles=0)
    result = run(ring=ring(1e-20), vreg_noise={}, timing_noise={}, loop=quiet, deterministic_s=10e-12)
    expected = result.k_bb * 2 * 19.25e-6 * K_VREG / (2 * math.pi * RING_HZ)
    assert expected == pytest.approx(1.17e6, rel=0.02)
    assert result.bandwidth_hz == pytest.approx(expected, rel=0.03)


def test_source_scaled_by_four_in_power_doubles_its_jitter():
    result = run(vreg_noise={"ldo": flat(1e-16), "dac": flat(4e-16)},
                 timing_noise={"dtc": flat(1e-33), "divider": flat(4e-33)})
    assert result.rj_s["dac"] / result.rj_s["ldo"] == pytest.approx(2.0, rel=1e-9)
    assert result.rj_s["divider"] / result.rj_s["dtc"] == pytest.approx(2.0, rel=1e-9)


def test_total_is_root_sum_of_sources():
    result = run()
    assert result.rj_total_s == pytest.approx(math.sqrt(sum(v ** 2 for v in result.rj_s.values())))


def test_loop_high_passes_the_ring_and_low_passes_the_detector():
    result = run()
    grid = result.frequency_hz
    open_ring = (2 * math.pi * 900e6) ** 2 * 1e-11 * (1e6 / grid) ** 2 / (2 * math.pi * RING_HZ) ** 2
    ratio = result.phase_noise["ring"] / open_ring
    assert ratio[0] < 1e-3
    assert 0.5 < ratio[-1] < 2.0
    detector = result.phase_noise["dtc"] / ((2 * math.pi * 900e6) ** 2 * (1e-12) ** 2 / 25e6)
    assert detector[0] == pytest.approx(1.0, rel=0.05)
    assert detector[-1] < 0.2


def test_carrier_is_n_over_t():
    result = run()
    assert result.carrier_hz == pytest.approx(900e6)
    half = run(loop=loop(n=9), ring=(GRID, 1e-11 * (1e6 / GRID) ** 2, 450e6))
    assert half.carrier_hz == pytest.approx(450e6)


def test_ring_noise_far_from_the_carrier_fails():
    with pytest.raises(BenchError, match="N / T"):
        run(ring=(GRID, 1e-11 * (1e6 / GRID) ** 2, 800e6))


def test_larger_detector_error_lowers_the_gain():
    small = run(deterministic_s=2e-12)
    large = run(deterministic_s=20e-12)
    assert large.k_bb < small.k_bb
    assert large.sigma_e_s > small.sigma_e_s
    assert large.bandwidth_hz < small.bandwidth_hz


def test_noisier_ring_lowers_the_gain():
    quiet = run(ring=ring(1e-12))
    noisy = run(ring=ring(1e-10))
    assert noisy.k_bb < quiet.k_bb
    assert noisy.sigma_random_s > quiet.sigma_random_s


def test_vreg_noise_goes_through_the_ring_gain():
    # Doubling K_vreg at the same loop gain product quadruples the VREG source's open-loop density.
    base = run(ring=ring(1e-20), vreg_noise={"ldo": flat(1e-16)}, timing_noise={}, loop=loop(lsb_v=1e-30))
    double = run(ring=ring(1e-20), vreg_noise={"ldo": flat(1e-16)}, timing_noise={}, loop=loop(lsb_v=1e-30),
                 k_vreg_hz_v=2 * K_VREG)
    assert double.rj_s["ldo"] == pytest.approx(2 * base.rj_s["ldo"], rel=1e-6)
    expected = math.sqrt(1e-16 * (K_VREG / RING_HZ) ** 2 / (2 * math.pi) ** 2 * (1 / 10e3 - 1 / 25e6))
    assert base.rj_s["ldo"] == pytest.approx(expected, rel=0.01)


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def test_worst_in_both_orders():
    quiet = run(ring=ring(1e-12))
    noisy = run(ring=ring(1e-10))
    assert noisy.rj_total_s > quiet.rj_total_s
    assert phasenoise.worst({"tt": quiet, "ss": noisy})[0] == "ss"
    assert phasenoise.worst({"ss": noisy, "tt": quiet})[0] == "ss"
    assert phasenoise.worst({"ff": noisy, "tt": quiet})[0] == "ff"


def test_worst_of_nothing_or_garbled_fails():
    with pytest.raises(BenchError):
        phasenoise.worst({})
    with pytest.raises(BenchError):
        phasenoise.worst({"tt": run(), "ss": None})


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    dict(ring=(GRID, GRID)),
    dict(ring=(GRID, np.full(GRID.size, np.nan), RING_HZ)),
    dict(ring=(GRID[:50], np.ones(50), RING_HZ)),
    dict(ring=(GRID[::-1], np.ones(GRID.size), RING_HZ)),
    dict(ring=(GRID, np.ones(GRID.size), 0.0)),
    dict(vreg_noise={"ldo": (GRID, -np.ones(GRID.size))}),
    dict(vreg_noise={"ldo": (GRID, np.ones(GRID.size - 1))}),
    dict(vreg_noise={"ldo": None}),
    dict(vreg_noise=[("ldo", flat(1e-16))]),
    dict(timing_noise={"ring": flat(1e-33)}),
    dict(timing_noise={"dtc": (GRID[GRID > 2e4], np.ones(np.count_nonzero(GRID > 2e4)))}),
    dict(k_vreg_hz_v=0.0),
    dict(k_vreg_hz_v=float("nan")),
    dict(deterministic_s=-1e-12),
    dict(loop=None),
])
def test_garbled_input_fails(changes):
    with pytest.raises(BenchError):
        run(**changes)


def test_bad_loop_fails():
    with pytest.raises(BenchError):
        loop(pole_hz=-1.0)
    with pytest.raises(BenchError):
        loop(latency_cycles=float("nan"))


def test_loop_without_phase_margin_fails():
    # An integral path with almost no proportional step is a double integrator.
    with pytest.raises(BenchError, match="phase margin"):
        run(loop=loop(kp_lsb=1e-6, ki_lsb=1.0), ring=ring(1e-20), deterministic_s=1e-12)


def test_latency_lowers_the_margin():
    short = run(loop=loop(latency_cycles=0.5))
    long = run(loop=loop(latency_cycles=3.0))
    assert long.phase_margin_deg < short.phase_margin_deg


# -----------------------------------------------------------------------------
# Saved estimate and its picture
# -----------------------------------------------------------------------------

def test_save_and_load_round_trip(tmp_path):
    result = run()
    result.save(tmp_path / "estimate.json", {"run": "a test", "corner": "tt"})
    loaded, header = phasenoise.PhaseNoiseEstimate.load(tmp_path / "estimate.json")
    assert header["corner"] == "tt"
    assert loaded.rj_total_s == result.rj_total_s
    assert loaded.phase_noise["ring"] == pytest.approx(result.phase_noise["ring"])


def test_load_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        phasenoise.PhaseNoiseEstimate.load(tmp_path / "none.json")
    run().save(tmp_path / "estimate.json", {"run": "a test", "corner": "tt"})
    text = (tmp_path / "estimate.json").read_text().replace('"rj_total_s"', '"rj_sum"')
    (tmp_path / "garbled.json").write_text(text)
    with pytest.raises(BenchError):
        phasenoise.PhaseNoiseEstimate.load(tmp_path / "garbled.json")


def test_plot_needs_its_run(tmp_path):
    from kazclk import noiseplot
    result = run()
    noiseplot.draw(result, {"run": "a test", "corner": "tt", "stand_ins": ["ldo"]}, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000
    with pytest.raises(BenchError):
        noiseplot.draw(result, {"corner": "tt"}, tmp_path / "other.png")


def test_several_solutions_keep_the_most_jitter():
    # Long latency peaks the loop, so more than one gain meets its own error.
    result = run(loop=loop(latency_cycles=10.0, kp_lsb=16), ring=ring(1e-20), deterministic_s=1e-12)
    assert result.solutions > 1
    assert "most jitter" in result.notes[-1]
    assert result.k_bb * result.sigma_e_s == pytest.approx(math.sqrt(2 / math.pi), rel=1e-6)
