# =============================================================================
# test_ringnoise.py  impulse sensitivity and noise combination checks
# =============================================================================
import math

import numpy as np
import pytest

from kazclk import ringnoise
from kazclk.cosim import ROOT, BenchError

PERIOD = 1e-9
START  = 2e-9
HEIGHT = 1e11                           # rad/C
CHARGE = ringnoise.KICK_CHARGE

OFFSETS = {("a", "rise"): 0.0, ("a", "fall"): 0.5,
           ("b", "rise"): 2 / 3, ("b", "fall"): 1 / 6,
           ("c", "rise"): 1 / 3, ("c", "fall"): 5 / 6}

SHAPES = {"a": lambda x: HEIGHT * np.sin(2 * np.pi * x),
          "b": lambda x: HEIGHT * np.cos(2 * np.pi * x),
          "c": lambda x: -0.5 * HEIGHT * np.ones_like(x)}


# -----------------------------------------------------------------------------
# Synthetic kick record
# -----------------------------------------------------------------------------

def kick_record(ringing=0.5):
    """Edges of an unkicked and a kicked ring with known sensitivities.

    Each kick moves every later edge by -h dq / (2 pi f), and the edges in
    the cycle right after it by a further decaying amount, which the window
    before the next kick must leave out.
    """
    schedule = ringnoise.kick_schedule(START + 16.5 * PERIOD, PERIOD)
    stop = schedule[-1][0] + 4 * PERIOD
    count = int(stop / PERIOD) + 2
    reference = {key: START + (np.arange(count) + offset) * PERIOD for key, offset in OFFSETS.items()}
    kicked = {key: times.copy() for key, times in reference.items()}
    delay = 0.0
    for time, _, node in schedule:
        phase = ((time - START - delay) / PERIOD) % 1.0
        shift = -SHAPES[node](np.array(phase)) * CHARGE / (2 * math.pi / PERIOD)
        delay += shift
        for key, times in kicked.items():
            later = reference[key] > time
            extra = ringing * shift * np.exp(-(reference[key] - time) / (0.3 * PERIOD))
            kicked[key] = np.where(later, times + shift + extra, times)
    return reference, kicked, schedule


def test_sensitivity_known_answer():
    reference, kicked, schedule = kick_record()
    kick_times = [item[0] for item in schedule]
    phases, shifts = ringnoise.lasting_shifts(reference, kicked, kick_times, PERIOD, kicked[("a", "rise")])
    h = ringnoise.sensitivity(phases, shifts, 1 / PERIOD, CHARGE)
    for phase, value, (_, _, node) in zip(phases, h, schedule):
        assert value == pytest.approx(float(SHAPES[node](np.array(phase))), abs=2e-3 * HEIGHT)


def test_kick_phases_follow_the_schedule():
    reference, kicked, schedule = kick_record(ringing=0.0)
    kick_times = [item[0] for item in schedule]
    phases, _ = ringnoise.lasting_shifts(reference, kicked, kick_times, PERIOD, kicked[("a", "rise")])
    expected = np.array([(item[1] + 0.5) % 1.0 for item in schedule])
    assert np.max(np.abs(phases - expected)) < 0.01
    assert len(schedule) == 48 and len(set(round(p, 6) for p in phases)) == 48


def test_later_edge_is_negative_phase():
    phases = np.linspace(0, 0.75, 4)
    h = ringnoise.sensitivity(phases, np.full(4, 2e-12), 1e9, 1e-14)
    assert np.all(h < 0)
    assert h[0] == pytest.approx(-2 * math.pi * 1e9 * 2e-12 / 1e-14)


def test_too_few_or_garbled_kicks_fail():
    with pytest.raises(BenchError):
        ringnoise.sensitivity([0.1, 0.2], [1e-12, 1e-12], 1e9, 1e-14)
    with pytest.raises(BenchError):
        ringnoise.sensitivity(np.linspace(0, 1, 5), [1e-12, np.nan, 0, 0, 0], 1e9, 1e-14)
    with pytest.raises(BenchError):
        ringnoise.sensitivity(np.linspace(0, 1, 5), np.zeros(5), 1e9, 0.0)


def test_missing_edges_fail():
    reference, kicked, schedule = kick_record()
    kick_times = [item[0] for item in schedule]
    empty = {key: times[times < START + 10 * PERIOD] for key, times in kicked.items()}
    with pytest.raises(BenchError):
        ringnoise.lasting_shifts(reference, empty, kick_times, PERIOD, kicked[("a", "rise")])
    with pytest.raises(BenchError):
        ringnoise.lasting_shifts(reference, kicked, kick_times[:1], PERIOD, kicked[("a", "rise")])
    late = kicked[("a", "rise")][kicked[("a", "rise")] > kick_times[3]]
    with pytest.raises(BenchError):
        ringnoise.lasting_shifts(reference, kicked, kick_times, PERIOD, late)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, -1.0])
    assert ringnoise.periodic(phases, values, [0.0])[0] == pytest.approx(0.0)
    assert ringnoise.periodic(phases, values, [1.25])[0] == pytest.approx(2.5)


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def test_cycle_levels():
    time = np.linspace(0, 10e-9, 20001)
    values = {node: 0.6 + 0.6 * np.sin(2 * np.pi * (time / PERIOD - shift))
              for node, shift in (("a", 0.25), ("b", 0.25 + 1 / 3), ("c", 0.25 + 2 / 3))}
    phases, levels = ringnoise.cycle_levels(time, values, 2e-9, PERIOD, 4)
    assert phases == pytest.approx([0.125, 0.375, 0.625, 0.875])
    assert levels[:, 0] == pytest.approx(0.6 - 0.6 * np.cos(2 * np.pi * phases), abs=1e-4)



def test_ring_frequency_needs_edges():
    edges = np.arange(10) * PERIOD
    assert ringnoise.ring_frequency(edges, 0, 1) == pytest.approx(1 / PERIOD)
    with pytest.raises(BenchError):
        ringnoise.ring_frequency(edges, 0, 3.5 * PERIOD)


# -----------------------------------------------------------------------------
# Combination
# -----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 9, 61)
OFFSET    = np.logspace(3, 8, 51)


def densities(white, flicker_at_1hz, points=8):
    total = {node: np.tile(white + flicker_at_1hz / FREQUENCY, (points, 1)) for node in "abc"}
    flicker = {node: np.tile(flicker_at_1hz / FREQUENCY, (points, 1, 1)) for node in "abc"}
    return total, flicker


def test_white_and_flicker_known_answers():
    points = 8
    phases = (np.arange(points) + 0.5) / points
    h = {"a": np.full(points, HEIGHT), "b": np.zeros(points), "c": np.zeros(points)}
    total, flicker = densities(1e-22, 1e-14)
    white, flick = ringnoise.combine(phases, h, FREQUENCY, total, flicker, 900e6, OFFSET)
    omega2 = (2 * np.pi * OFFSET) ** 2
    assert white == pytest.approx(HEIGHT ** 2 * 1e-22 / omega2, rel=1e-3)
    assert flick == pytest.approx(HEIGHT ** 2 * 1e-14 / OFFSET / omega2, rel=1e-3)


def test_flicker_needs_a_mean_sensitivity():
    # A sensitivity that swaps sign over the cycle has no mean, so a steady
    # flicker source does not turn into phase noise, while white noise still does.
    points = 8
    phases = (np.arange(points) + 0.5) / points
    swap = HEIGHT * np.where(np.arange(points) % 2 == 0, 1.0, -1.0)
    h = {"a": swap, "b": np.zeros(points), "c": np.zeros(points)}
    total, flicker = densities(1e-22, 1e-14)
    white, flick = ringnoise.combine(phases, h, FREQUENCY, total, flicker, 900e6, OFFSET)
    assert np.max(flick / white) < 1e-9
    assert white == pytest.approx(HEIGHT ** 2 * 1e-22 / (2 * np.pi * OFFSET) ** 2, rel=1e-3)


def test_nodes_add_in_power():
    points = 4
    phases = (np.arange(points) + 0.5) / points
    one = {"a": np.full(points, HEIGHT), "b": np.zeros(points), "c": np.zeros(points)}
    three = {node: np.full(points, HEIGHT) for node in "abc"}
    total, flicker = densities(1e-22, 0.0, points)
    single, _ = ringnoise.combine(phases, one, FREQUENCY, total, flicker, 900e6, OFFSET)
    triple, _ = ringnoise.combine(phases, three, FREQUENCY, total, flicker, 900e6, OFFSET)
    assert triple == pytest.approx(3 * single, rel=1e-9)


def test_phase_noise_in_dbc():
    result = ringnoise.RingNoise(frequency_hz=OFFSET, psd_rad2_hz=2e-10 * (1e6 / OFFSET) ** 2,
                                 white_rad2_hz=OFFSET * 0, flicker_rad2_hz=OFFSET * 0, ring_hz=9e8,
                                 k_vreg_hz_v=2e9, vreg_ring_v=1.2)
    assert result.dbc_hz(1e6) == pytest.approx(-100.0, abs=1e-6)
    assert result.dbc_hz(1e5) == pytest.approx(-80.0, abs=1e-6)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_ring_devices_are_the_core():
    devices = ringnoise.ring_devices(ROOT / "circuits/ring.sp")
    names = {device.split(".")[0] for device in devices}
    assert {"xp1", "xn1", "xn1e", "xp2", "xn2", "xp3", "xn3", "xs1", "xs15", "xh7"} <= names
    assert not names & {"xpt1", "xnt1", "xph1na", "xnlat1", "xpo2"}
    assert "xn2.msky130_fd_pr__nfet_01v8" in devices


def test_ring_devices_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing\n")
    with pytest.raises(BenchError):
        ringnoise.ring_devices(path)


def write_noise(folder, point, node, devices, values):
    names = ["total"] + devices
    for chunk in range(0, len(names), 8):
        group = names[chunk:chunk + 8]
        rows = [" ".join([f"{f:.8e}"] + [f"{values:.8e}"] * len(group)) for f in FREQUENCY]
        (folder / f"noise_{point}_{node}_{chunk // 8}.data").write_text("\n".join(rows) + "\n")


def test_read_noise(tmp_path):
    devices = [f"x{index}.mmodel" for index in range(10)]
    write_noise(tmp_path, 0, "a", devices, 1e-20)
    frequency, total, flicker = ringnoise.read_noise(tmp_path, 0, "a", devices)
    assert frequency == pytest.approx(FREQUENCY)
    assert total == pytest.approx(np.full(FREQUENCY.size, 1e-20))
    assert flicker.shape == (10, FREQUENCY.size)


def test_read_noise_missing_or_garbled_fails(tmp_path):
    devices = [f"x{index}.mmodel" for index in range(10)]
    with pytest.raises(BenchError):
        ringnoise.read_noise(tmp_path, 0, "a", devices)
    write_noise(tmp_path, 0, "a", devices, float("nan"))
    with pytest.raises(BenchError):
        ringnoise.read_noise(tmp_path, 0, "a", devices)
    write_noise(tmp_path, 0, "a", devices, 1e-20)
    (tmp_path / "noise_0_a_1.data").write_text("1e3 1e-20\n")
    with pytest.raises(BenchError):
        ringnoise.read_noise(tmp_path, 0, "a", devices)
