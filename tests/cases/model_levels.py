# =============================================================================
# model_levels.py  DAC levels of the synthetic corner
# =============================================================================
"""python3 tests/cases/model_levels.py

Writes dac_level_v and dac_dither_v of tests/cases/model_params.json as the
straight line through its codes 4 and 59, so that the synthetic corner's
model runs exactly as it does without them.
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kazclk.model import Parameters  # noqa: E402

CASE = Path(__file__).with_name("model_params.json")


def main():
    document = json.loads(CASE.read_text())
    values = document["parameters"]
    values.pop("dac_level_v", None)
    values.pop("dac_dither_v", None)
    line = Parameters(**values)
    values["dac_level_v"] = [line.vreg_static(code) for code in range(64)]
    values["dac_dither_v"] = [line.vreg_static(code + 1) - line.vreg_static(code) for code in range(64)]
    document["header"]["dac_levels"] = "straight line, written by python3 tests/cases/model_levels.py"
    CASE.write_text(json.dumps(document, indent=1) + "\n")


if __name__ == "__main__":
    main()
