# =============================================================================
# logic_cases.py  self-checking cases of kazclk_logic around the model
# =============================================================================
import math
import time

import cocotb

from harness import LOCK_WINDOW, PARAMETERS, PORTS, Checks, Harness
from kazclk.model import Parameters
from kazclk.logicbench import accumulator_match, modulus_hazards
from kazclk.twin import (BAND_SEARCH, CENTRE_MAX, CENTRE_MIN, DAC_FIRST, LAST_GEAR, LDO, LMS_MINIMUM, NEIGHBOUR,
                         STANDBY, STEP_CYCLES, WAKE_COUNT)

LOCK_LIMIT = 6000                       # cycles from start to lock, twice the sequence
RELOCK_LIMIT = 4000
RELOCK_ROW = 1000                       # the relock limit, 20 us from standby cleared
WINDOW = 256
CODES = (4, 59)
GAIN_TOLERANCE = 0.05


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def split(ratio):
    integer = math.floor(ratio)
    return integer, round((ratio - integer) * 65536)


def reaching_bands(parameters, ratio, offset_ppm=0.0):
    target = ratio / parameters.ref_period_s
    scale = 1 + offset_ppm * 1e-6
    return [band for band in range(16)
            if parameters.ring_frequency(band, parameters.vreg_static(CODES[0])) * scale <= target
            <= parameters.ring_frequency(band, parameters.vreg_static(CODES[1])) * scale]


async def configure(harness, ratio, gain_scale=None):
    # The fraction goes first, so that N = 30 never meets a carry and a
    # modulus of 32 that five bits cannot hold.
    parameters = harness.parameters
    integer, fraction = split(ratio)
    await harness.set_field("fraction", fraction)
    await harness.set_field("n_integer", integer)
    # DTC_GAIN, DTC_STEP and DTC_OFFSET keep their resets, as a user leaves
    # them: LMS trains the gain, the step trim sets the step, and the
    # sequencer centres the offset. Only the LMS cases write the gain, as a
    # share of the right one at tt.
    if gain_scale is not None:
        await harness.set_field("dtc_gain", round(parameters.right_gain(ratio) * gain_scale))
    await harness.set_field("ldo_wait", harness.ldo_wait)


async def start(harness):
    await harness.set_field("start", 1)
    return harness.now()


async def wait_lock(harness, limit):
    return await harness.wait_for(lambda outputs: outputs["lock"] == 1, limit)


async def open_case(dut, name, ratio, gain_scale=None):
    harness = Harness(dut, name)
    checks = Checks(harness)
    await harness.start()
    await configure(harness, ratio, gain_scale)
    return harness, checks


def locked_window(harness, checks, first, ratio, label="", offset_ppm=0.0):
    """Checks over the WINDOW cycles from index first, which must all be recorded."""
    window = harness.cycles[first:first + WINDOW]
    prefix = f"{label} " if label else ""
    if len(window) < WINDOW:
        checks.check(f"{prefix}locked window recorded", False, f"{len(window)} of {WINDOW} cycles")
        return
    errors = [cycle.error_s for cycle in window]
    outside = [error for error in errors if not abs(error) <= LOCK_WINDOW]
    finite = [abs(error) for error in errors if math.isfinite(error)]
    checks.check(f"{prefix}detector offset within the lock window of the trip point", not outside,
                 f"{len(outside)} of {WINDOW} cycles outside 50 ps, worst {max(finite, default=math.nan) * 1e12:.1f} ps")
    held = sum(cycle.outputs["lock"] == 1 for cycle in window)
    checks.check(f"{prefix}lock held", held == WINDOW, f"lock in {held} of {WINDOW} cycles")
    codes = {cycle.outputs["dac_code"] for cycle in window}
    checks.check(f"{prefix}DAC code within 4 to 59", all(c is not None and CODES[0] <= c <= CODES[1] for c in codes),
                 f"codes {min(codes, default=None)} to {max(codes, default=None)}")
    bands = {cycle.outputs["band"] for cycle in window}
    reach = reaching_bands(harness.parameters, ratio, offset_ppm)
    checks.check(f"{prefix}band reaches the target within the code window", len(bands) == 1 and bands <= set(reach),
                 f"band {sorted(bands)}, bands that reach {reach}")
    edges = sum(len(cycle.edges) for cycle in window)
    checks.check(f"{prefix}divider edges {WINDOW} +- 1", abs(edges - WINDOW) <= 1, f"{edges} edges")


def modulus_checks(harness, checks, ratio, first):
    """Modulus against the accumulator over the locked cycles from first, and its clearance."""
    integer, fraction = split(ratio)
    moduli = [cycle.outputs["modulus"] for cycle in harness.cycles[first:]]
    if len(moduli) < WINDOW or None in moduli:
        checks.check("modulus sequence of the accumulator", False, f"{len(moduli)} samples, unknown ones included")
    else:
        residue = accumulator_match(moduli, integer, fraction)
        mean = sum(moduli) / len(moduli)
        checks.check("modulus sequence of the accumulator", residue is not None,
                     f"{len(moduli)} cycles, mean {mean:.5f}" + (f", start residue {residue:#06x}" if residue is not None else ""))

    # from the first closed cycle on, where the divider runs and the modulus matters
    closed = next((cycle.time_ns for cycle in harness.cycles
                   if cycle.outputs["gear"] and not cycle.outputs["divider_reset"]), None)
    if closed is None:
        checks.check("modulus clear of divider edges", False, "the loop never closed")
        return
    changes = [1e-9 * moment for moment in harness.modulus_changes if moment >= closed]
    edges = [1e-9 * edge for edge in harness.divider_edges if edge >= closed]
    hazards = modulus_hazards(changes, edges)
    checks.check("modulus clear of divider edges by 3 ns", not hazards and (changes or fraction == 0),
                 f"{len(hazards)} of {len(changes)} changes within 3 ns"
                 + (f", first at {hazards[0][0] * 1e9:.3f} ns against an edge at {hazards[0][1] * 1e9:.3f} ns"
                    if hazards else ""))


def finish(checks, started, **extra):
    checks.no_unknown()
    checks.model_accepted()
    checks.finish(time.process_time() - started, extra)


# -----------------------------------------------------------------------------
# Cold start
# -----------------------------------------------------------------------------
async def cold_start(dut, name, ratio):
    started = time.process_time()
    harness, checks = await open_case(dut, name, ratio)
    begin = await start(harness)
    waited = await wait_lock(harness, LOCK_LIMIT)
    checks.check("lock asserted", waited is not None, f"after {waited} cycles" if waited else f"none in {LOCK_LIMIT} cycles")
    if waited is not None:
        locked = harness.now()
        await harness.cycles_pass(WINDOW)
        locked_window(harness, checks, locked, ratio)
        modulus_checks(harness, checks, ratio, locked)
        checks.check("no calibration failure", harness.cycles[-1].outputs["cal_fail"] == 0)
    finish(checks, started, lock_cycles=waited, start_cycle=begin)


@cocotb.test()
async def cold_start_9_0(dut):
    await cold_start(dut, "cold_start_9_0", 9.0)


@cocotb.test()
async def cold_start_12_3456(dut):
    await cold_start(dut, "cold_start_12_3456", 12.3456)


@cocotb.test()
async def cold_start_17_25(dut):
    await cold_start(dut, "cold_start_17_25", 17.25)


@cocotb.test()
async def cold_start_18_0(dut):
    await cold_start(dut, "cold_start_18_0", 18.0)


# Near an integer ratio the residue walks the DTC's range slowly, and the
# reset gain, 1.2 times the right one at tt, leaves a slow sawtooth of phase
# that keeps the gear windows from balancing until LMS has trained; below the
# last gear only training signs that differ from the plain sign before them
# count.
@cocotb.test()
async def cold_start_17_0156(dut):
    await cold_start(dut, "cold_start_17_0156", 17 + 0x0400 / 65536)


@cocotb.test()
async def cold_start_17_9961(dut):
    await cold_start(dut, "cold_start_17_9961", 17 + 0xFF00 / 65536)


# -----------------------------------------------------------------------------
# Target out of reach
# -----------------------------------------------------------------------------
async def out_of_reach(dut, name, ratio, band, code):
    started = time.process_time()
    harness, checks = await open_case(dut, name, ratio)
    await start(harness)
    waited = await harness.wait_for(lambda outputs: outputs["cal_fail"] == 1, LOCK_LIMIT)
    checks.check("calibration-failure flag set", waited is not None,
                 f"after {waited} cycles" if waited else f"not in {LOCK_LIMIT} cycles")
    mark = harness.now()
    await harness.cycles_pass(2 * WINDOW)
    parked = harness.cycles[mark + 8:]
    bands = {cycle.outputs["band"] for cycle in parked}
    codes = {cycle.outputs["dac_code"] for cycle in parked}
    checks.check(f"parked at band {band}", bands == {band}, f"bands {sorted(bands, key=str)}")
    checks.check(f"parked at code {code}", codes == {code}, f"codes {sorted(codes, key=str)}")
    enables = {tuple(cycle.outputs[role] for role in ("en_bias", "en_ldo", "en_dac", "en_ring", "en_dtc"))
               for cycle in parked}
    checks.check("enables on while parked", enables == {(1, 1, 1, 1, 1)}, f"enables {sorted(enables, key=str)}")
    checks.check("loop open and unlocked while parked",
                 all(cycle.outputs["gear"] == 0 and cycle.outputs["lock"] == 0 for cycle in parked))
    checks.check("flag held", all(cycle.outputs["cal_fail"] == 1 for cycle in parked))
    status = await harness.get_field("cal_fail")
    checks.check("status register shows the failure", status == 1, f"0x0D bit 1 = {status}")
    finish(checks, started, flag_cycles=waited)


@cocotb.test()
async def out_of_reach_high(dut):
    await out_of_reach(dut, "out_of_reach_high", 30.0, 15, CODES[1])


# At tt the model's band 15 reaches 1,500 MHz near code 57, and 1,550 MHz
# lies above the top band at code 63.
@cocotb.test()
async def out_of_reach_above_top_band(dut):
    await out_of_reach(dut, "out_of_reach_above_top_band", 31.0, 15, CODES[1])


@cocotb.test()
async def out_of_reach_low(dut):
    await out_of_reach(dut, "out_of_reach_low", 5.0, 0, CODES[0])


# -----------------------------------------------------------------------------
# Events while locked
# -----------------------------------------------------------------------------
async def locked_start(dut, name, ratio, gain_scale=None):
    harness, checks = await open_case(dut, name, ratio, gain_scale)
    await start(harness)
    waited = await wait_lock(harness, LOCK_LIMIT)
    checks.check("first lock", waited is not None, f"after {waited} cycles" if waited else "none")
    return harness, checks, waited


@cocotb.test()
async def ratio_step_locked(dut):
    started = time.process_time()
    harness, checks, waited = await locked_start(dut, "ratio_step_locked", 17.25)
    if waited is not None:
        await harness.cycles_pass(64)
        losses = await harness.get_field("loss_count")
        step = harness.now()
        await harness.write(0x2, split(17.75)[1])
        lost = await harness.wait_for(lambda outputs: outputs["lock"] == 0, 2 * WINDOW + 16)
        checks.check("lock cleared by the count", lost is not None,
                     f"after {lost} cycles" if lost else f"still locked {2 * WINDOW + 16} cycles after the step")
        relocked = await wait_lock(harness, LOCK_LIMIT) if lost is not None else None
        checks.check("relock", relocked is not None, f"after {relocked} cycles" if relocked else "none")
        searched = any(cycle.outputs["gear"] == 0 for cycle in harness.cycles[step:])
        checks.check("band search restarted", searched)
        after = await harness.get_field("loss_count")
        checks.check("loss counter stepped by one", after == losses + 1, f"{losses} then {after}")
        if relocked is not None:
            locked = harness.now()
            await harness.cycles_pass(WINDOW)
            locked_window(harness, checks, locked, 17.75, "after relock")
    finish(checks, started)


# A step of 1,500 ppm is a 50 mV supply step. Its run of equal signs drops
# the last gear and then one gear each further 16 signs, until a gear catches
# the ring, so the loop rides it without a new search.
@cocotb.test()
async def supply_step_locked(dut):
    started = time.process_time()
    harness, checks, waited = await locked_start(dut, "supply_step_locked", 17.25)
    if waited is not None:
        await harness.cycles_pass(WINDOW)
        losses = await harness.get_field("loss_count")
        step = harness.now()
        band = harness.cycles[-1].outputs["band"]
        harness.analog.ring_offset(1500)
        await harness.cycles_pass(3 * WINDOW)
        regained = await wait_lock(harness, RELOCK_LIMIT)
        after = harness.cycles[step:]
        gears = {cycle.outputs["gear"] for cycle in after}
        checks.check(f"filter stepped back below gear {LAST_GEAR - 1}, never to the search",
                     min(gears) < LAST_GEAR - 1 and min(gears) >= 1, f"gears {sorted(gears)}")
        checks.check("band kept", {cycle.outputs["band"] for cycle in after} == {band})
        checks.check("divider never restarted", not any(cycle.outputs["divider_reset"] for cycle in after))
        checks.check("lock kept or regained", regained is not None)
        now = await harness.get_field("loss_count")
        checks.check("no loss of lock counted", now == losses, f"{losses} then {now}")
        locked = harness.now()
        await harness.cycles_pass(WINDOW)
        locked_window(harness, checks, locked, 17.25, "after the step", offset_ppm=1500)
    finish(checks, started)


# A step of 1 % slips whole reference periods in every gear, so the count
# in lock misses and lock is lost: the search runs again and the loop locks
# at the new point.
@cocotb.test()
async def frequency_step_loses_lock(dut):
    started = time.process_time()
    harness, checks, waited = await locked_start(dut, "frequency_step_loses_lock", 17.25)
    if waited is not None:
        await harness.cycles_pass(WINDOW)
        losses = await harness.get_field("loss_count")
        step = harness.now()
        harness.analog.ring_offset(10000)
        lost = await harness.wait_for(lambda outputs: outputs["lock"] == 0, 2 * 256 + 4)
        checks.check("lock cleared within two count windows", lost is not None,
                     f"after {lost} cycles" if lost else "still locked two count windows after the step")
        relocked = await wait_lock(harness, LOCK_LIMIT) if lost is not None else None
        checks.check("relock", relocked is not None, f"after {relocked} cycles" if relocked else "none")
        after = harness.cycles[step:]
        gears = [cycle.outputs["gear"] for cycle in after]
        checks.check("band search restarted", 0 in gears)
        now = await harness.get_field("loss_count")
        checks.check("loss counted once", now == losses + 1, f"{losses} then {now}")
        if relocked is not None:
            locked = harness.now()
            await harness.cycles_pass(WINDOW)
            locked_window(harness, checks, locked, 17.25, "after relock", offset_ppm=10000)
    finish(checks, started)


# -----------------------------------------------------------------------------
# LMS
# -----------------------------------------------------------------------------
async def lms_case(dut, name, gain_scale):
    started = time.process_time()
    ratio = 9 + 1 / 1024
    harness, checks = await open_case(dut, name, ratio, gain_scale)
    right = harness.parameters.right_gain(ratio)
    await harness.watch("gain")
    begin = await start(harness)
    waited = await wait_lock(harness, LOCK_LIMIT)
    checks.check("lock asserted", waited is not None, f"after {waited} cycles" if waited else "none")
    acquire = next((index for index, cycle in enumerate(harness.cycles[begin:], begin)
                    if cycle.outputs["gear"] and not cycle.outputs["divider_reset"]), None)
    gains = [(index, harness.watched_field(cycle, "gain")) for index, cycle in enumerate(harness.cycles)]
    gains = [(index, gain) for index, gain in gains if gain is not None]
    extra = {"right_gain": right}
    if waited is not None and acquire is not None and gains:
        locked = harness.now()
        at_lock = [gain for index, gain in gains if index <= locked][-1]
        extra["gain_at_lock"] = at_lock
        checks.check("lock no earlier than 512 cycles into acquisition", locked - acquire >= 512,
                     f"{locked - acquire} cycles")
        checks.check("gain within 5 % of the right one at lock", abs(at_lock / right - 1) <= GAIN_TOLERANCE,
                     f"{at_lock} against {right:.0f}")
        unlocked_bad = [gain for index, gain in gains
                        if harness.cycles[index].outputs["lock"] == 1 and abs(gain / right - 1) > GAIN_TOLERANCE]
        checks.check("never locked with the gain off by more than 5 %", not unlocked_bad,
                     f"{len(unlocked_bad)} locked cycles with the gain off")
        trained = await harness.get_field("trained")
        checks.check("training finished at lock", trained == 1, f"trained bit {trained}")
        await harness.cycles_pass(WINDOW)
        locked_window(harness, checks, locked, ratio)
        final = [gain for index, gain in gains][-1] if gains else None
        latest = harness.watched_field(harness.cycles[-1], "gain")
        checks.check("gain within 5 % after lock", latest is not None and abs(latest / right - 1) <= GAIN_TOLERANCE,
                     f"{latest} against {right:.0f}")
        extra["final_gain"] = latest if latest is not None else final
    finish(checks, started, **extra)


@cocotb.test()
async def lms_training(dut):
    await lms_case(dut, "lms_training", 0.6)


@cocotb.test()
async def lock_waits_for_gain(dut):
    await lms_case(dut, "lock_waits_for_gain", 1.4)


# Training starts where the step trim ends, 384 cycles after the loop's first
# closed cycle, and lasts at least 512 cycles; the lock count runs from the
# entry into gear 5. At a fraction near 0 the residue walks the DTC's range
# once every 256 cycles, and a gain 5 % off leaves a sawtooth of phase that
# a count window can take as good, so lock must wait for the trained flag.
@cocotb.test()
async def lock_waits_for_training_near_integer(dut):
    started = time.process_time()
    ratio = 17 + 0x0100 / 65536
    harness, checks = await open_case(dut, "lock_waits_for_training_near_integer", ratio, 1.05)
    right = harness.parameters.right_gain(ratio)
    await harness.watch("trained")
    await start(harness)
    waited = await wait_lock(harness, LOCK_LIMIT)
    checks.check("lock asserted", waited is not None, f"after {waited} cycles" if waited else "none")
    extra = {"right_gain": right, "lock_cycles": waited}
    if waited is not None:
        locked = harness.now()
        await harness.cycles_pass(WINDOW)
        bits = [(cycle.outputs["lock"], harness.watched_field(cycle, "trained")) for cycle in harness.cycles]
        untrained = sum(lock == 1 and trained == 0 for lock, trained in bits)
        read = sum(lock == 1 and trained is not None for lock, trained in bits)
        checks.check("no lock before training ends", untrained == 0 and read >= WINDOW,
                     f"{untrained} of {read} locked cycles read with the trained bit clear")
        closed = next((index for index, cycle in enumerate(harness.cycles)
                       if cycle.outputs["gear"] and not cycle.outputs["divider_reset"]), None)
        checks.check("lock no earlier than 384 + 512 cycles after the first closed cycle",
                     closed is not None and locked - closed >= STEP_CYCLES + LMS_MINIMUM,
                     f"{locked - closed} cycles" if closed is not None else "the loop never closed")
        locked_window(harness, checks, locked, ratio)
        gain = await harness.get_field("gain")
        extra["gain_after_lock"] = gain
        checks.check(f"gain within 5 % of the right one {WINDOW} cycles after lock",
                     abs(gain / right - 1) <= GAIN_TOLERANCE, f"{gain} against {right:.0f}")
    finish(checks, started, **extra)


# The step trim starts from DTC_STEP on the loop's first closed cycle and
# ends before the gain trains. Near an integer ratio the residue walks the
# taps slowly, and there a step more than a load or two off finds no lock.
# The two cases start above (the reset) and below the table's tap of about
# 35 loads.
async def step_case(dut, name, fraction, start_step):
    started = time.process_time()
    ratio = 17 + fraction / 65536
    harness, checks = await open_case(dut, name, ratio)
    if start_step is not None:
        await harness.set_field("dtc_step", start_step)
    parameters = harness.parameters
    tap = parameters.dtc_tap_loads
    await harness.watch("step_used")
    await start(harness)
    waited = await wait_lock(harness, LOCK_LIMIT)
    checks.check("lock asserted", waited is not None, f"after {waited} cycles" if waited else "none")
    extra = {"table_tap": round(tap, 2), "lock_cycles": waited}
    if waited is not None:
        locked = harness.now()
        await harness.cycles_pass(WINDOW)
        read = [(index, harness.watched_field(cycle, "step_used"), harness.watched_field(cycle, "step_trained"))
                for index, cycle in enumerate(harness.cycles)]
        read = [(index, step, trained) for index, step, trained in read if step is not None]
        at_lock = [step for index, step, _ in read if index <= locked]
        extra["step_at_lock"] = at_lock[-1] if at_lock else None
        checks.check("step within two loads of the DTC table's tap at lock",
                     bool(at_lock) and abs(at_lock[-1] - tap) <= 2.0,
                     f"{at_lock[-1] if at_lock else None} against {tap:.2f}")
        ended = next((index for index, _, trained in read if trained), None)
        checks.check("step trim ended before lock", ended is not None and ended < locked,
                     f"at cycle {ended}, lock at {locked}")
        after = {step for index, step, _ in read if ended is not None and index >= ended}
        checks.check("step held once trained", len(after) == 1, f"steps {sorted(after)} after the trim ended")
        locked_window(harness, checks, locked, ratio)
    finish(checks, started, **extra)


@cocotb.test()
async def step_trim_from_reset(dut):
    await step_case(dut, "step_trim_from_reset", 0x0400, None)


@cocotb.test()
async def step_trim_from_below(dut):
    await step_case(dut, "step_trim_from_below", 0xFC00, 26)


# -----------------------------------------------------------------------------
# Standby and wake
# -----------------------------------------------------------------------------
@cocotb.test()
async def standby_wake(dut):
    started = time.process_time()
    harness, checks, waited = await locked_start(dut, "standby_wake", 17.25)
    if waited is not None:
        await harness.cycles_pass(64)
        band = harness.cycles[-1].outputs["band"]
        losses = await harness.get_field("loss_count")
        await harness.set_field("standby", 1)
        await harness.cycles_pass(WINDOW)
        asleep = harness.cycles[-200:]
        checks.check("ring, LDO and DTC off in standby",
                     all(not cycle.outputs[role] for cycle in asleep for role in ("en_ring", "en_ldo", "en_dtc")))
        checks.check("band held in standby", {cycle.outputs["band"] for cycle in asleep} == {band})
        status = await harness.get_field("standby")
        checks.check("standby status", status == 1, f"0x0D bit 2 = {status}")
        await harness.watch("trained")

        harness.analog.ring_offset(10000)
        wake = harness.now()
        await harness.set_field("standby", 0)
        relocked = await wait_lock(harness, RELOCK_LIMIT)
        checks.check("relock after wake", relocked is not None, f"after {relocked} cycles" if relocked else "none")
        awake = harness.cycles[wake:]
        checks.check("band held through wake", {cycle.outputs["band"] for cycle in awake} == {band},
                     f"bands {sorted({cycle.outputs['band'] for cycle in awake}, key=str)}")
        acquire = next((index for index, cycle in enumerate(awake) if cycle.outputs["gear"]), None)
        before = awake[:acquire] if acquire is not None else awake
        codes = [cycle.outputs["dac_code"] for cycle in before
                 if cycle.outputs["en_ring"] and not cycle.outputs["divider_reset"]]
        distinct = len(set(codes))
        wait_wake = 16 * (await harness.get_field("wake_wait"))
        checks.check("one counting pass before acquisition",
                     acquire is not None and distinct <= 2 and acquire <= wait_wake + WINDOW + 96,
                     f"acquisition {acquire} cycles after wake, {distinct} DAC codes on the way")
        trained = [harness.watched_field(cycle, "trained") for cycle in awake]
        known = [bit for bit in trained if bit is not None]
        checks.check("training kept through wake", bool(known) and all(known),
                     f"trained bit set in {sum(known)} of {len(known)} cycles read after wake")
        after = await harness.get_field("loss_count")
        checks.check("wake counts no loss of lock", after == losses, f"{losses} then {after}")
        if relocked is not None:
            locked = harness.now()
            await harness.cycles_pass(WINDOW)
            locked_window(harness, checks, locked, 17.25, "after wake", offset_ppm=10000)
    finish(checks, started, relock_cycles=relocked)


# The band is forced for the DAC search, so that the loop locks with its code
# near one end of 4 to 59, as a slow drift in lock would leave it, and the
# force is released in lock. Standby entry must move the band one step and
# the code towards the centre. At wake the ring has drifted 1 % further
# towards that end, and the loop must relock through one counting pass
# within the relock row.
async def wake_near_end(dut, name, band, code, drift_ppm):
    started = time.process_time()
    parameters = Parameters.load(PARAMETERS)
    ratio = parameters.ring_frequency(band, parameters.vreg_static(code)) * parameters.ref_period_s
    harness, checks = await open_case(dut, name, ratio)
    await harness.set_field("band", band)
    await harness.watch("step")
    await start(harness)
    searched = await harness.wait_for(
        lambda outputs: harness.watched_field(harness.cycles[-1], "step") == DAC_FIRST, LOCK_LIMIT)
    checks.check("DAC search reached", searched is not None)
    await harness.set_field("force_band", 1)
    waited = await wait_lock(harness, LOCK_LIMIT)
    checks.check("first lock", waited is not None, f"after {waited} cycles" if waited else "none")
    extra = {"ratio": ratio}
    if waited is not None:
        await harness.set_field("force_band", 0)
        await harness.cycles_pass(WINDOW)
        held = await harness.get_field("code")
        step = 1 if held > CENTRE_MAX else -1
        extra.update(held_code=held, held_band=band)
        checks.check(f"held code outside {CENTRE_MIN} to {CENTRE_MAX}", not CENTRE_MIN <= held <= CENTRE_MAX,
                     f"code {held} at band {band}")
        losses = await harness.get_field("loss_count")
        checks.check("no loss before the first lock", losses == 0, f"{losses} losses")
        await harness.set_field("standby", 1)
        await harness.cycles_pass(WINDOW)
        asleep = harness.cycles[-100:]
        bands = {cycle.outputs["band"] for cycle in asleep}
        checks.check("band moved one step at standby entry", bands == {band + step},
                     f"bands {sorted(bands, key=str)} from band {band}")
        recentred = await harness.get_field("code")
        extra["recentred_code"] = recentred
        checks.check(f"code moved inside {CENTRE_MIN} to {CENTRE_MAX}", CENTRE_MIN <= recentred <= CENTRE_MAX,
                     f"code {held} to {recentred}")

        harness.analog.ring_offset(drift_ppm)
        await harness.watch("step")
        wake = harness.now()
        await harness.set_field("standby", 0)
        relocked = await wait_lock(harness, RELOCK_LIMIT)
        relock = harness.now() - wake if relocked is not None else None
        extra["relock_cycles"] = relock
        checks.check(f"relock within {RELOCK_ROW} cycles of standby cleared",
                     relock is not None and relock <= RELOCK_ROW,
                     f"after {relock} cycles" if relock is not None else "none")
        awake = harness.cycles[wake:]
        checks.check("band kept through wake", {cycle.outputs["band"] for cycle in awake} == {band + step},
                     f"bands {sorted({cycle.outputs['band'] for cycle in awake}, key=str)}")
        steps = [harness.watched_field(cycle, "step") for cycle in awake]
        steps = [value for index, value in enumerate(steps)
                 if value is not None and (index == 0 or value != steps[index - 1])]
        checks.check("one counting pass and no DAC search at wake", WAKE_COUNT in steps and DAC_FIRST not in steps,
                     f"steps {steps[:12]}")
        after = await harness.get_field("loss_count")
        checks.check("wake counts no loss of lock", after == losses, f"{losses} then {after}")
        if relocked is not None:
            locked = harness.now()
            await harness.cycles_pass(WINDOW)
            locked_window(harness, checks, locked, ratio, "after wake", offset_ppm=drift_ppm)
    finish(checks, started, **extra)


@cocotb.test()
async def wake_held_code_low(dut):
    await wake_near_end(dut, "wake_held_code_low", 11, 5.5, 10000)


@cocotb.test()
async def wake_held_code_high(dut):
    await wake_near_end(dut, "wake_held_code_high", 10, 57.5, -10000)


@cocotb.test()
async def standby_ratio_write_retrains(dut):
    """A ratio written in standby makes the wake train the DTC gain again."""
    started = time.process_time()
    ratio = 17.5
    harness, checks, waited = await locked_start(dut, "standby_ratio_write_retrains", 17.25)
    if waited is not None:
        await harness.cycles_pass(64)
        await harness.set_field("standby", 1)
        await harness.cycles_pass(WINDOW)
        await harness.set_field("fraction", split(ratio)[1])
        await harness.watch("trained")
        wake = harness.now()
        await harness.set_field("standby", 0)
        relocked = await wait_lock(harness, LOCK_LIMIT)
        checks.check("relock after wake", relocked is not None, f"after {relocked} cycles" if relocked else "none")
        trained = [harness.watched_field(cycle, "trained") for cycle in harness.cycles[wake:]]
        checks.check("training restarted after wake", 0 in trained,
                     f"trained bit clear in {trained.count(0)} cycles after wake")
        if relocked is not None:
            locked = harness.now()
            gain = await harness.get_field("gain")
            right = harness.parameters.right_gain(ratio)
            checks.check("gain within 5 % of the right one at lock", abs(gain / right - 1) <= GAIN_TOLERANCE,
                         f"{gain} against {right:.0f}")
            await harness.cycles_pass(WINDOW)
            locked_window(harness, checks, locked, ratio, "after wake")
    finish(checks, started)


# -----------------------------------------------------------------------------
# Reset during the band search
# -----------------------------------------------------------------------------
@cocotb.test()
async def reset_in_band_search(dut):
    started = time.process_time()
    ratio = 12.3456
    harness, checks = await open_case(dut, "reset_in_band_search", ratio)
    await start(harness)
    ring = await harness.wait_for(lambda outputs: outputs["en_ring"] == 1, 2000)
    checks.check("band search reached", ring is not None)
    await harness.cycles_pass(100)
    searching = harness.cycles[-1].outputs
    checks.check("reset lands inside the search", searching["gear"] == 0 and searching["en_ring"] == 1)
    await harness.reset(4)
    await harness.cycles_pass(4)
    idle = harness.cycles[-1].outputs
    checks.check("idle after reset",
                 all(idle[role] == 0 for role in ("en_bias", "en_ldo", "en_dac", "en_ring", "en_dtc", "gear", "lock",
                                                  "cal_fail")) and idle["divider_reset"] == 1,
                 ", ".join(f"{PORTS[role]} {idle[role]}" for role in ("en_bias", "en_ring", "gear", "lock",
                                                                     "divider_reset")))
    control = await harness.read(0x0)
    checks.check("start bit cleared by reset", control & 0x2 == 0, f"control {control:#x}")
    await configure(harness, ratio)
    await start(harness)
    waited = await wait_lock(harness, LOCK_LIMIT)
    checks.check("lock after the restart", waited is not None, f"after {waited} cycles" if waited else "none")
    if waited is not None:
        locked = harness.now()
        await harness.cycles_pass(WINDOW)
        locked_window(harness, checks, locked, ratio)
    finish(checks, started)


# -----------------------------------------------------------------------------
# Modulus sequence
# -----------------------------------------------------------------------------
@cocotb.test()
async def modulus_sequence(dut):
    started = time.process_time()
    ratio = 15.6789
    harness, checks, waited = await locked_start(dut, "modulus_sequence", ratio)
    if waited is not None:
        locked = harness.now()
        await harness.cycles_pass(4 * WINDOW)
        modulus_checks(harness, checks, ratio, locked)
    finish(checks, started)


# -----------------------------------------------------------------------------
# Design review cases
# -----------------------------------------------------------------------------
@cocotb.test()
async def sign_run_returns_one_gear(dut):
    """32 equal signs in the last gear return the filter one gear and keep lock, band and code."""
    started = time.process_time()
    harness, checks, waited = await locked_start(dut, "sign_run_returns_one_gear", 17.25)
    if waited is not None:
        losses = await harness.get_field("loss_count")
        for sign in (1, 0):
            await harness.wait_for(lambda outputs: outputs["gear"] == LAST_GEAR and outputs["lock"] == 1,
                                   RELOCK_LIMIT)
            mark = harness.now()
            band = harness.cycles[-1].outputs["band"]
            code = harness.cycles[-1].outputs["dac_code"]
            harness.sign_override = sign
            await harness.cycles_pass(32)
            harness.sign_override = None
            await harness.cycles_pass(WINDOW)
            after = harness.cycles[mark:]
            gears = [cycle.outputs["gear"] for cycle in after]
            checks.check(f"run of 32 signs {sign} returns gear {LAST_GEAR - 1}",
                         LAST_GEAR - 1 in gears and min(gears) == LAST_GEAR - 1, f"gears {sorted(set(gears))}")
            checks.check(f"lock kept through signs {sign}", all(cycle.outputs["lock"] == 1 for cycle in after))
            checks.check(f"band kept after signs {sign}", {cycle.outputs["band"] for cycle in after} == {band})
            codes = [cycle.outputs["dac_code"] for cycle in after]
            checks.check(f"code kept within 2 after signs {sign}", max(abs(c - code) for c in codes) <= 2,
                         f"code {code}, then {min(codes)} to {max(codes)}")
            checks.check(f"no search after signs {sign}", not any(cycle.outputs["divider_reset"] for cycle in after))
        regained = await wait_lock(harness, RELOCK_LIMIT)
        checks.check("locked after the runs", regained is not None)
        now = await harness.get_field("loss_count")
        checks.check("no loss of lock counted", now == losses, f"{losses} then {now}")
    finish(checks, started)


@cocotb.test()
async def standby_in_search_after_loss(dut):
    """A standby entered in the search that follows a loss of lock wakes through a whole search."""
    started = time.process_time()
    ratio = 17.75
    harness, checks, waited = await locked_start(dut, "standby_in_search_after_loss", 17.25)
    if waited is not None:
        await harness.cycles_pass(64)
        losses = await harness.get_field("loss_count")
        await harness.set_field("fraction", split(ratio)[1])
        lost = await harness.wait_for(lambda outputs: outputs["lock"] == 0, 2 * WINDOW + 16)
        checks.check("lock lost after the ratio write", lost is not None,
                     f"after {lost} cycles" if lost else "still locked")
        after = await harness.get_field("loss_count")
        checks.check("loss counted", after == losses + 1, f"{losses} then {after}")
        await harness.watch("step")
        await harness.cycles_pass(48)
        step = harness.watched_field(harness.cycles[-1], "step")
        checks.check("standby entered during the band search", step == BAND_SEARCH, f"step {step}")
        await harness.set_field("standby", 1)
        await harness.cycles_pass(WINDOW)
        asleep = harness.cycles[-100:]
        checks.check("ring, LDO and DTC off in standby",
                     all(not cycle.outputs[role] for cycle in asleep for role in ("en_ring", "en_ldo", "en_dtc")))
        await harness.watch("step")
        wake = harness.now()
        await harness.set_field("standby", 0)
        relocked = await wait_lock(harness, LOCK_LIMIT)
        checks.check("lock after wake", relocked is not None, f"after {relocked} cycles" if relocked else "none")
        steps = [harness.watched_field(cycle, "step") for cycle in harness.cycles[wake:]]
        steps = [step for step in steps if step is not None]
        seen = [step for index, step in enumerate(steps) if index == 0 or step != steps[index - 1]]
        checks.check("wake through the LDO wait and the whole search",
                     seen[:4] == [STANDBY, LDO, BAND_SEARCH, NEIGHBOUR] and WAKE_COUNT not in seen,
                     f"steps {seen[:12]}")
        if relocked is not None:
            locked = harness.now()
            await harness.cycles_pass(WINDOW)
            locked_window(harness, checks, locked, ratio, "after wake")
    finish(checks, started, relock_cycles=relocked)


@cocotb.test()
async def count_slip_clears_lock(dut):
    """Divider edges lost or gained at the pin: off by 1 keeps lock, off by 2 clears it."""
    # An integer ratio keeps the fraction path out of this case, so that only
    # the edges taken at the pin move the count.
    started = time.process_time()
    ratio = 18.0
    harness, checks, waited = await locked_start(dut, "count_slip_clears_lock", ratio)
    if waited is not None:
        settled = harness.now()
        await harness.cycles_pass(WINDOW)
        locked_window(harness, checks, settled, ratio, "before the slip")
        losses = await harness.get_field("loss_count")
        harness.drop_edges = 1
        kept = await harness.wait_for(lambda outputs: outputs["lock"] == 0, 2 * WINDOW + 16)
        checks.check("one lost edge keeps lock", kept is None, f"lock cleared after {kept} cycles" if kept else "")

        harness.drop_edges = 2
        lost = await harness.wait_for(lambda outputs: outputs["lock"] == 0, 2 * WINDOW + 16)
        checks.check("two lost edges clear lock", lost is not None, f"after {lost} cycles" if lost else "still locked")
        after = await harness.get_field("loss_count")
        checks.check("loss counted", after == losses + 1, f"{losses} then {after}")

        relocked = await wait_lock(harness, LOCK_LIMIT) if lost is not None else None
        checks.check("relock after the slip", relocked is not None)
        if relocked is not None:
            await harness.cycles_pass(16)
            harness.extra_edges = 2
            gained = await harness.wait_for(lambda outputs: outputs["lock"] == 0, 2 * WINDOW + 16)
            checks.check("two extra edges clear lock", gained is not None,
                         f"after {gained} cycles" if gained else "still locked")
    finish(checks, started)


# Targets 0.2 % either side of the boundary between bands 10 and 11, taken
# as the geometric mean of the two bands at code 32, where the neighbour
# window decides. Each must lock with its code inside 4 to 59.
def band_boundary(side):
    parameters = Parameters.load(PARAMETERS)
    boundary = math.sqrt(parameters.band_hz[10] * parameters.band_hz[11]) * parameters.ref_period_s
    return boundary * (1 + side * 0.002)


@cocotb.test()
async def band_boundary_below(dut):
    await cold_start(dut, "band_boundary_below", band_boundary(-1))


@cocotb.test()
async def band_boundary_above(dut):
    await cold_start(dut, "band_boundary_above", band_boundary(1))
