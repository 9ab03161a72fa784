#!/usr/bin/env python3
"""Supply rejection from the psrr bench's record (post of benches/psrr.sp).

psrr_db = 20 log10(ripple amplitude on avdd / 1 kHz amplitude of the differential output), both
taken from the same 128 samples, one a clock period at the end of phi1, after 0.5 ms of settling.
The output's DC offset (full-scale trim code) falls in bin 0 and is not counted.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    f_clock, n, t_rec, offset = 128e3, 128, 0.5e-3, measure.T_SAMPLE
    try:
        cols = measure.read_wrdata(os.path.join(folder, "psrr.txt"), ["outp", "outn", "avdd"])
        instants = t_rec + offset + np.arange(n) / f_clock
        vo = measure.sample(cols["time"], cols["outp"] - cols["outn"], instants)
        vs = measure.sample(cols["time"], cols["avdd"], instants)
        cycles = measure.coherent_cycles(1e3, f_clock, n)
        a_out = abs(measure.tone(vo, cycles)[0])
        a_sup = abs(measure.tone(vs, cycles)[0])
        if a_sup == 0:
            raise measure.RecordError("no ripple on avdd")
        if a_out == 0:
            raise measure.RecordError("output 1 kHz component is exactly zero: not a simulation")
    except measure.RecordError as err:
        print(f"psrr.py: {err}", file=sys.stderr)
        return 1
    print(f"psrr_db = {20 * math.log10(a_sup / a_out):.2f}")
    print(f"psrr_out_1k_uv = {a_out * 1e6:.2f}")
    print(f"offset_fullscale_mv = {np.mean(vo) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
