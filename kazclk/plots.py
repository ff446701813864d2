# =============================================================================
# plots.py  pictures of the loop transient
# =============================================================================
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MaxNLocator


def lock_transient(path_png, time, detector_error, fine_word_time, fine_word,
                   gear_time=None, gear=None, title="", ylabel="detector error (ps)", window=None, note=""):
    """Detector error and fine word against time, as a two-panel PNG.

    window draws the lock window as two lines at +-window seconds, and note
    goes in small type under the plot.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(detector_error, dtype=float)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)

    # detector error
    found = np.isfinite(error)
    top.plot(time[found] * 1e6, error[found] * 1e12, ".", markersize=2, color="tab:blue")
    if not found.all():
        # Missing divider edges have no finite error, so mark them along the top edge.
        limit = top.get_ylim()[1] if found.any() else 1.0
        top.plot(time[~found] * 1e6, np.full(np.count_nonzero(~found), limit), "x",
                 markersize=4, color="tab:red", label="no divider edge")
        top.legend(loc="upper right", fontsize=8)
    if window:
        for level in (-window, window):
            top.axhline(level * 1e12, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel(ylabel)
    top.grid(True, alpha=0.3)

    # fine word and gear
    bottom.step(np.asarray(fine_word_time, dtype=float) * 1e6, fine_word, where="post",
                color="tab:green", linewidth=1)
    bottom.set_ylabel("fine word")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    if gear_time is not None and gear is not None:
        # hold the last gear to the end of the run
        end = max(time.max(initial=0.0), np.max(fine_word_time, initial=0.0))
        steps = np.append(np.asarray(gear_time, dtype=float), max(end, np.max(gear_time)))
        levels = np.append(np.asarray(gear), np.asarray(gear)[-1])
        right = bottom.twinx()
        right.step(steps * 1e6, levels, where="post", color="tab:orange", linewidth=1)
        right.yaxis.set_major_locator(MaxNLocator(integer=True))
        right.set_ylabel("gear", color="tab:orange")

    if title:
        top.set_title(title, fontsize=10)
    if note:
        figure.text(0.01, 0.005, note, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03 if note else 0, 1, 1))
    figure.savefig(path_png, dpi=100)
    plt.close(figure)


def lock_from_cycles(folder, path_png, corner, window=50e-12):
    """Redraw the lock transient of a settling run from its cycle file."""
    rows = list(csv.DictReader(open(Path(folder) / "cycles.csv")))
    if not rows:
        raise ValueError(f"{folder}: no closed cycles")
    time = np.array([float(row["t_dtc_ns"]) for row in rows]) * 1e-9
    error = np.array([float(row["error_from_trip_ps"]) for row in rows]) * 1e-12
    lock_transient(path_png, time, error, time, [int(row["fine_word"]) for row in rows],
                   time, [int(row["gear"]) for row in rows],
                   title=f"kazclk settling run at N.F = 17.25, {corner} corner: "
                         "behavioural ring and divider fitted to schematic benches",
                   ylabel="time error from trip point (ps)", window=window,
                   note="Generated from the cycle file of the settling run (bench loop) by kazclk.plots.")


if __name__ == "__main__":
    lock_from_cycles(sys.argv[1], sys.argv[2], sys.argv[3])
