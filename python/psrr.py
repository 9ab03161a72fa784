#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ladder  # noqa: E402
import measure  # noqa: E402

F_CLOCK = 128e3
F_RIPPLE = 1e3
# Half a cycle of the ripple, after 20 periods from the deck's initial state (benches/psrr.sp). The
# record is free of noise, so the tone at its known frequency, a constant and the ladder's three
# modes are well apart in 64 samples; tests/test_psrr.py holds the fit to known answers over it.
N_RECORD = 64
T_RECORD = 20 / F_CLOCK


def ripple_fit(samples, f_tone, f_sample, poles=()):
    """Complex amplitude of the tone at f_tone in samples taken at f_sample, fitted with a constant
    and the ladder's modes (poles); a record need not hold whole cycles of the tone."""
    # the modes take the settling tail, the constant the sample's offset
    n = np.arange(len(samples))
    w = 2 * np.pi * f_tone / f_sample
    columns = [np.cos(w * n), np.sin(w * n), np.ones_like(n, dtype=float)] + ladder.mode_columns(n, poles)
    basis = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(coef[0], -coef[1])


FLOOR_MARGIN_DB = 10.0        # the floor reads at least this much better than the figure


def amplitudes(folder, nominal=None):
    """1 kHz amplitude on avdd and at the output, and the output's mean."""
    # a record with no ripple on avdd reads against `nominal`, the ripple the bench would apply
    cols = measure.read_wrdata(os.path.join(folder, "psrr.txt"), ["outp", "outn", "avdd"])
    instants = T_RECORD + measure.T_SAMPLE + np.arange(N_RECORD) / F_CLOCK
    vo = measure.sample(cols["time"], cols["outp"] - cols["outn"], instants)
    vs = measure.sample(cols["time"], cols["avdd"], instants)
    a_out = abs(ripple_fit(vo, F_RIPPLE, F_CLOCK, ladder.modes()))
    a_sup = abs(ripple_fit(vs, F_RIPPLE, F_CLOCK))
    if a_sup < 1e-6:
        if not nominal:
            raise measure.RecordError(f"{folder}: no ripple on avdd")
        a_sup = float(nominal)
    if a_out == 0:
        raise measure.RecordError(f"{folder}: output 1 kHz component is exactly zero: not a simulation")
    return a_sup, a_out, float(np.mean(vo))


def floor(ripple_folder, floor_folder, nominal):
    """A sample's PSRR figure against its own no-ripple record, read against the nominal ripple."""
    a_sup, a_out, _ = amplitudes(ripple_folder)
    cols = measure.read_wrdata(os.path.join(floor_folder, "psrr.txt"), ["outp", "outn", "avdd"])
    if np.ptp(cols["avdd"]) > 1e-6:
        raise measure.RecordError(f"{floor_folder}: {np.ptp(cols['avdd']) * 1e3:.3g} mV p-p on avdd in the no-ripple record")
    _, a_floor, offset = amplitudes(floor_folder, nominal)
    psrr_db = 20 * math.log10(a_sup / a_out)
    floor_db = 20 * math.log10(float(nominal) / a_floor)
    print(f"psrr_db = {psrr_db:.2f}")
    print(f"psrr_out_1k_uv = {a_out * 1e6:.3f}")
    print(f"floor_db = {floor_db:.2f}")
    print(f"floor_out_1k_uv = {a_floor * 1e6:.3f}")
    print(f"floor_offset_mv = {offset * 1e3:.3f}")
    print(f"floor_margin_db = {floor_db - psrr_db:.2f}")
    return 0 if floor_db - psrr_db >= FLOOR_MARGIN_DB else 1


def main(argv):
    try:
        if argv[:1] == ["--floor"]:
            if len(argv) != 4:
                raise measure.RecordError("usage: psrr.py --floor RIPPLE_RUN NO_RIPPLE_RUN NOMINAL_V")
            code = floor(argv[1], argv[2], argv[3])
            if code:
                print(f"psrr.py: floor less than {FLOOR_MARGIN_DB:g} dB above the figure", file=sys.stderr)
            return code
        folder = os.environ.get("SIGNOFF_DIR", ".")
        a_sup, a_out, offset = amplitudes(folder, os.environ.get("TUS_NOMINAL_RIPPLE"))
    except (measure.RecordError, ValueError) as err:
        print(f"psrr.py: {err}", file=sys.stderr)
        return 1
    print(f"psrr_db = {20 * math.log10(a_sup / a_out):.2f}")
    print(f"psrr_out_1k_uv = {a_out * 1e6:.2f}")
    print(f"offset_fullscale_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
