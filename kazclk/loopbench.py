# =============================================================================
# loopbench.py  entry of the loop command benches
# =============================================================================
"""python3 -m kazclk.loopbench RUN, where RUN is one of

loop    the settling run, ring and divider behavioural and fitted at the corner
locked  the run on transistors alone, started in lock
full    the whole transistor deck from a phase step, outside CI

KAZCLK_LOOP_RUN, where set, names the run instead, so that `make loop-full`
can run the full loop through the bench `loop` and its corner header.
"""
import importlib
import os
import sys

from kazclk.cosim import BenchError

RUNS = {"loop": "kazclk.settling", "locked": "kazclk.locked", "full": "kazclk.full_loop"}


def main(arguments):
    name = os.environ.get("KAZCLK_LOOP_RUN") or (arguments[0] if arguments else "")
    if name not in RUNS:
        raise BenchError(f"unknown run {name!r}; expected one of {', '.join(RUNS)}")
    importlib.import_module(RUNS[name]).run()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
