# =============================================================================
# test_twin_rtl.py  twin against the RTL on one shared case
# =============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kazclk import twin                                         # noqa: E402
from kazclk.model import Analog, Parameters                     # noqa: E402

PARAMETERS = ROOT / "kazclk" / "params_tt.json"
BENCH = ROOT / "rtl" / "tb" / "twin_case_tb.sv"
RATIO = 17.25
STEPPED = 17.75                         # ratio written in lock, a loss of lock
SEED = 1
START_CYCLE = 24
HELD = 1024                             # locked cycles before standby
RING_STEP_CYCLE = 64                    # a supply step in lock, ridden by the gear ladder
RING_STEP_PPM = 1500
STANDBY = 100
SEARCHED = 48                           # cycles into the search before standby
HIGH_BAND = 10                          # 17.75 needs code 57 on it at tt
FORCE_BAND = 0x5201                     # FORCE_BAND set, FORCED_CODE and FORCED_GEAR at reset
FORCE_OFF = 0x5200
WAKE_WAIT = 5
LIMIT = 20000
FINE_WORDS = 64                         # fine words compared after each lock
MOST_EDGES = 4                          # divider edges the testbench can fit in a cycle

FIELDS = ("state", "band", "code", "c16", "c48", "gain", "trained", "lock", "gear", "fine_word", "div_p",
          "div_rst", "dtc_c", "dtc_f", "dac_d", "dac_dith", "enables", "cal_fail", "integral_word", "step",
          "step_trained")


# -----------------------------------------------------------------------------
# Twin run
# -----------------------------------------------------------------------------

def control(start=0, standby=0):
    return 0x0, (standby << 2) | (start << 1)


def twin_row(logic):
    pins = logic.outputs()
    enables = (pins.en_bias | pins.en_ldo << 1 | pins.en_dac << 2 | pins.en_ring << 3 | pins.en_dtc << 4)
    return (logic.state, pins.band, logic.code, logic.c16, logic.c48, logic.gain, int(logic.trained),
            int(logic.lock), logic.filter.gear, logic.fine_word, pins.modulus, int(pins.divider_reset),
            pins.dtc_coarse, pins.dtc_fine, pins.dac_code, pins.dither, enables, int(logic.calibration_failed),
            logic.filter.integral >> 6, logic.step_used, int(logic.step_trained))


def run_twin():
    """Rows of the twin a cycle and the stimulus lines for the testbench."""
    parameters = Parameters.load(PARAMETERS)
    analog = Analog(parameters, seed=SEED)
    logic = twin.Twin()
    integer = int(RATIO)
    fraction = round((RATIO - integer) * 65536)
    cold_wait = twin.wait_units(parameters.startup_settle_s, parameters.ref_period_s, twin.LDO_WAIT)
    # DTC_STEP keeps its reset: the step trim sets the step from there.
    writes = {1: (0x2, fraction), 2: (0x1, integer), 4: (0x7, parameters.dtc_offset),
              5: (0x5, parameters.dtc_gain), 6: (0xB, cold_wait), START_CYCLE: control(start=1)}

    rows, lines = [], []
    phase, phase_cycle, locks = "cold", 0, 0
    for cycle in range(LIMIT):
        rows.append(twin_row(logic))
        result = analog.cycle(**logic.outputs().as_arguments())
        edges = len(result.divider_edges)
        if edges > MOST_EDGES:
            raise AssertionError(f"cycle {cycle}: {edges} divider edges, more than the testbench can replay")

        # case script, the write landing on the next edge
        if phase == "cold" and logic.lock:
            phase, phase_cycle, locks = "held", cycle, locks + 1
        elif phase == "held" and cycle == phase_cycle + RING_STEP_CYCLE:
            analog.ring_offset(RING_STEP_PPM)
        elif phase == "held" and cycle == phase_cycle + HELD:
            writes[cycle + 1] = control(start=1, standby=1)
            phase, phase_cycle = "standby", cycle
        elif phase == "standby" and cycle == phase_cycle + STANDBY:
            writes[cycle + 1] = control(start=1)
            phase = "wake"
        elif phase == "wake" and logic.lock:
            phase, phase_cycle = "relocked", cycle
        elif phase == "relocked" and cycle == phase_cycle + FINE_WORDS + 4:
            writes[cycle + 1] = (0x2, round((STEPPED - integer) * 65536))
            phase = "stepped"
        elif phase == "stepped" and logic.loss_count:
            phase, phase_cycle = "searching", cycle
        elif phase == "searching" and cycle == phase_cycle + SEARCHED:
            writes[cycle + 1] = control(start=1, standby=1)
            phase, phase_cycle = "search standby", cycle
        elif phase == "search standby" and cycle == phase_cycle + 8:
            writes[cycle + 1] = (0x3, HIGH_BAND)
        elif phase == "search standby" and cycle == phase_cycle + STANDBY:
            writes[cycle + 1] = control(start=1)
            phase = "rewake"

        # The band is forced for the DAC search after that wake, so that the
        # loop holds a code near 59 when the force is released in lock, and the
        # next standby moves it one band up.
        elif phase == "rewake" and logic.state == twin.DAC_FIRST:
            writes[cycle + 1] = (0xC, FORCE_BAND)
            phase = "forced"
        elif phase == "forced" and logic.lock:
            writes[cycle + 1] = (0xC, FORCE_OFF)
            phase, phase_cycle = "held high", cycle
        elif phase == "held high" and cycle == phase_cycle + FINE_WORDS + 4:
            writes[cycle + 1] = (0x10, WAKE_WAIT)
        elif phase == "held high" and cycle == phase_cycle + FINE_WORDS + 8:
            writes[cycle + 1] = control(start=1, standby=1)
            phase, phase_cycle = "recentre standby", cycle
        elif phase == "recentre standby" and cycle == phase_cycle + STANDBY:
            writes[cycle + 1] = control(start=1)
            phase = "recentre wake"
        elif phase == "recentre wake" and logic.lock:
            phase, phase_cycle = "done", cycle
        elif phase == "done" and cycle == phase_cycle + FINE_WORDS + 4:
            break
        write = writes.get(cycle + 1)
        if write is not None:
            logic.write(*write)
        lines.append(f"{int(write is not None)} {write[0] if write else 0} {write[1] if write else 0} "
                     f"{result.early} {edges}")
        logic.step(result.early, edges)
    else:
        rows.append(twin_row(logic))
    return rows, lines, phase


# -----------------------------------------------------------------------------
# RTL run
# -----------------------------------------------------------------------------

# The RTL replays the twin's model answers open loop. Every output of every
# cycle is compared, so the replay stands for the closed loop exactly as long
# as nothing differs.
def run_rtl(lines, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise AssertionError("Icarus is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus, record, image = folder / "stimulus.txt", folder / "record.txt", folder / "twin_case_tb.vvp"
    stimulus.write_text("\n".join(lines) + "\n")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "twin_case_tb", "-o", str(image),
                            *sources, str(BENCH)], capture_output=True, text=True)
    if built.returncode != 0:
        raise AssertionError(f"the testbench does not compile:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+record={record}"],
                         capture_output=True, text=True, timeout=300)
    if ran.returncode != 0 or not record.is_file():
        raise AssertionError(f"the testbench stopped with status {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    rows = []
    for number, text in enumerate(record.read_text().splitlines()):
        words = text.split()
        if len(words) != len(FIELDS) + 1 or int(words[0]) != number:
            raise AssertionError(f"record line {number + 1} is garbled: {text!r}")
        try:
            rows.append(tuple(int(word) for word in words[1:]))
        except ValueError:
            raise AssertionError(f"record line {number + 1} holds an unknown value: {text!r}") from None
    return rows


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def entries(rows):
    """(cycle, step) at each change of sequencer step."""
    found = [(0, twin.STEPS[rows[0][0]])]
    for cycle in range(1, len(rows)):
        if rows[cycle][0] != rows[cycle - 1][0]:
            found.append((cycle, twin.STEPS[rows[cycle][0]]))
    return found


def rises(rows, field):
    index = FIELDS.index(field)
    return [cycle for cycle in range(1, len(rows)) if rows[cycle][index] and not rows[cycle - 1][index]]


def summary(rows):
    """The quantities compared by name: step entries, search results, locks and fine words."""
    track = [cycle for cycle, name in entries(rows) if name == "track"]
    found = {"steps": entries(rows), "lock_cycles": rises(rows, "lock"), "trained_cycles": rises(rows, "trained")}
    for index, cycle in enumerate(track):
        band, code, c16, c48 = (rows[cycle][FIELDS.index(name)] for name in ("band", "code", "c16", "c48"))
        found[f"track_{index}"] = dict(cycle=cycle, band=band, code=code, c16=c16, c48=c48)
    fine = FIELDS.index("fine_word")
    for index, cycle in enumerate(found["lock_cycles"]):
        found[f"fine_words_{index}"] = [row[fine] for row in rows[cycle:cycle + FINE_WORDS]]
    return found


def compare(rtl, model):
    """Differences as lines: the named quantities first, then the first cycle each field differs."""
    lines = []
    if len(rtl) != len(model):
        lines.append(f"cycles recorded: RTL {len(rtl)}, twin {len(model)}")
    rtl_summary, twin_summary = summary(rtl), summary(model)
    for name in sorted(set(rtl_summary) | set(twin_summary)):
        if rtl_summary.get(name) != twin_summary.get(name):
            lines.append(f"{name}: RTL {rtl_summary.get(name)}, twin {twin_summary.get(name)}")
    for index, field in enumerate(FIELDS):
        for cycle, (left, right) in enumerate(zip(rtl, model)):
            if left[index] != right[index]:
                lines.append(f"{field} first differs at cycle {cycle}: RTL {left[index]}, twin {right[index]}")
                break
    return lines, rtl_summary, twin_summary


def shared_case(folder):
    model, lines, phase = run_twin()
    rtl = run_rtl(lines, folder)
    differences, rtl_summary, twin_summary = compare(rtl, model[:len(lines) + 1])
    return differences, rtl_summary, twin_summary, phase, model


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_rtl_and_twin_agree_on_the_shared_case(tmp_path):
    differences, _, twin_summary, phase, model = shared_case(tmp_path)
    assert phase == "done", f"the twin did not run the whole case within {LIMIT} cycles"
    assert len(twin_summary["lock_cycles"]) == 4
    assert not differences, "\n".join(differences)

    # the supply step in lock is ridden down the gears without a loss
    step = twin_summary["lock_cycles"][0] + RING_STEP_CYCLE
    gears = [row[FIELDS.index("gear")] for row in model[step:step + 512]]
    assert min(gears) <= 2 and gears[-1] == twin.LAST_GEAR

    # the standby in the search after the loss wakes through the LDO wait and a whole search
    steps = [name for _, name in twin_summary["steps"]]
    searched = next(index for index in range(1, len(steps))
                    if steps[index] == "standby" and steps[index - 1] == "band search")
    assert steps[searched:searched + 4] == ["standby", "ldo", "band search", "neighbour"]

    # the code held near 59 moves one band up at standby, and the wake needs no search
    last = len(steps) - 1 - steps[::-1].index("recentre")
    assert steps[last:] == ["recentre", "standby", "wake ldo", "wake count", "wake correct", "restart", "track"]
    forced, moved = twin_summary["track_2"], twin_summary["track_3"]
    assert forced["band"] == HIGH_BAND and forced["code"] > twin.CENTRE_MAX
    assert moved["band"] == HIGH_BAND + 1
    wake = [cycle for cycle, name in twin_summary["steps"] if name == "wake ldo"][-1]
    assert [cycle for cycle, name in twin_summary["steps"] if name == "wake count"][-1] == wake + 16 * WAKE_WAIT


def test_comparison_sees_a_one_cycle_shift():
    rows = [(twin.IDLE,) + (0,) * (len(FIELDS) - 1)] * 3 + [(twin.BIAS,) + (0,) * (len(FIELDS) - 1)] * 3
    shifted = rows[:2] + rows[3:] + rows[-1:]
    differences, _, _ = compare(rows, shifted)
    assert any(line.startswith("steps:") for line in differences)
    assert "state first differs at cycle 2: RTL 0, twin 1" in differences


def test_garbled_record_fails(tmp_path, monkeypatch):
    def broken(command, **options):
        if command[0] == "vvp":
            (tmp_path / "record.txt").write_text("0 0 8 x\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(subprocess, "run", broken)
    with pytest.raises(AssertionError, match="garbled"):
        run_rtl(["0 0 0 0 0"], tmp_path)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "twin_case"
    differences, rtl_summary, twin_summary, phase, _ = shared_case(folder)
    for name in sorted(twin_summary):
        print(f"{name}: RTL {rtl_summary.get(name)}")
        print(f"{' ' * len(name)}  twin {twin_summary.get(name)}")
    print(f"case ended in phase {phase}")
    print(f"{len(differences)} differences")
    for line in differences:
        print(f"  {line}")
    sys.exit(1 if differences else 0)
