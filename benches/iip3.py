#!/usr/bin/env python3
# ==============================================================================
# iip3.py    input third-order intercept from the two-tone run
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TONES_HZ = (3.995e9, 4.005e9)
TONE_DBM = -30.0
WINDOW_S = (30e-9, 230e-9)


def intercept_dbm(fundamental, product, tone_dbm):
    """IIP3 from the output amplitudes of one fundamental and its third-order product."""
    return tone_dbm + (measure.db20(fundamental) - measure.db20(product)) / 2


def main():
    run = measure.plot(measure.read_raw(Path(os.environ["SIGNOFF_DIR"]) / "iip3.raw"), "Transient")
    time = measure.vector(run, "time")
    output = [p - n for p, n in zip(measure.vector(run, "v(outp)"), measure.vector(run, "v(outn)"))]
    low, high = TONES_HZ
    amplitude = {name: measure.phasor(time, output, frequency, *WINDOW_S)
                 for name, frequency in (("low", low), ("high", high), ("im_low", 2 * low - high), ("im_high", 2 * high - low))}
    figure = min(intercept_dbm(amplitude["low"], amplitude["im_low"], TONE_DBM),
                 intercept_dbm(amplitude["high"], amplitude["im_high"], TONE_DBM))
    print(f"im3_dbc = {measure.db20(amplitude['im_low']) - measure.db20(amplitude['low']):.4g}")
    print(f"iip3_dbm = {figure:.4g}")


if __name__ == "__main__":
    measure.run(main)
