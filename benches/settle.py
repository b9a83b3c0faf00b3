#!/usr/bin/env python3
# ==============================================================================
# settle.py    start-up settling times from the startup bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RUNS = {1: "1us_vddl_first", 2: "1us_vdda_first", 3: "100us_vddl_first", 4: "100us_vdda_first"}
VX_TOLERANCE_V = 4e-3
CURRENT_TOLERANCE = 0.02
FINAL_WINDOW_S = 5e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vdda = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDA"])
    run = measure.plot(measure.read_raw(folder / "startup.raw"), "Transient")
    time = measure.vector(run, "time")
    end = time[-1]
    worst = 0.0
    for index, name in RUNS.items():
        rails = [measure.crossings(time, measure.vector(run, f"v(vddl{index})"), 0.9 * vdd),
                 measure.crossings(time, measure.vector(run, f"v(vdda{index})"), 0.9 * vdda)]
        if not all(rails):
            raise measure.MeasureError(f"run {name}: a rail never reaches 90%")
        start = max(rail[0] for rail in rails)
        vx = measure.vector(run, f"v(xdut{index}.vx)")
        current = measure.vector(run, f"i(vl{index})")
        vx_final = measure.average(time, vx, end - FINAL_WINDOW_S, end)
        current_final = measure.average(time, current, end - FINAL_WINDOW_S, end)
        settle = max(measure.settle_time(time, vx, vx_final, VX_TOLERANCE_V, start),
                     measure.settle_time(time, current, current_final, CURRENT_TOLERANCE * abs(current_final), start))
        print(f"settle_us_{name} = {settle * 1e6:.4g}")
        worst = max(worst, settle)
    print(f"settle_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    measure.run(main)
