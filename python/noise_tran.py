#!/usr/bin/env python3
"""One seeded transient of the whole filter with a trrandom source at each OTA's input, sized from
the OTA's .noise, against the white OTA terms of the noise estimate (make noise-tran, outside CI).

ngspice's devices are silent in transient, so the sources are the only noise in the record: kT/C and
the OTAs' 1/f are not in it and not in the figures it is compared with.

    python3 python/noise_tran.py            as signoff's command bench (benches/noise_tran.toml)
    python3 python/noise_tran.py --post DIR the comparison again on the run folder DIR
"""
import json
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import blockrun  # noqa: E402
import ladder  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402

DECK = os.path.join(ROOT, "benches", "noise_tran.sp")
TS = 50e-9         # hold time of each trrandom draw: 156 steps a period, each a breakpoint
NSCALE = 10.0      # sources at 10 times the OTA's noise, so that the simulator's own error (about
                   # 20 uV over a record at reltol 1e-4) stays small against the output noise
NPER = 200         # periods simulated
NSETTLE = 40       # periods left out before the record: the start's offset decays with the
                   # slowest mode (17 periods) to under 0.1 of itself
T_SAMPLE = measure.T_SAMPLE   # output sampled 20 ns before phi1 falls, as the tones bench


# THE SOURCES' OWN SPECTRUM
# A draw of rms sigma held for TS has the one-sided PSD 2 sigma^2 TS sinc^2(f TS): the density S_w
# at low frequency for sigma = sqrt(S_w / (2 TS)), and less above (0.64 of it at 1/(2 TS) = 10 MHz).
# Each phase's prediction weights its .noise spectrum by sinc^2(f TS).

def sigma(white, ts, scale):
    """rms of each held draw for the low-frequency density white (V^2/Hz)."""
    return scale * math.sqrt(white / (2 * ts))


# SEED
# The header that signoff writes for the corner sets `.option seed=N` above the deck, and ngspice keeps
# the first seed option it reads (a second one only warns), so the trrandom draws follow the header's
# fixed seed; the deck sets none of its own and the record names the header's.

def seed_in_effect(header):
    """The first `.option(s) seed=N` of the header file: the seed the trrandom sources draw from."""
    for line in open(header):
        m = re.match(r"(?i)\s*\.options?\b.*\bseed\s*=\s*(\d+)", line)
        if m:
            return int(m[1])
    raise ValueError(f"{header} sets no seed: the record would not be reproducible")


# PREDICTION
# The white terms of python/noise.py with the sources' held spectrum: each phase's virtual-ground
# spectrum from its .noise run (noise.phase_noise) times sinc^2(f TS), integrated as the estimate
# integrates it, then through the gains of each phase to the output, over 0..F_BAND and 0..f_s/2.

def phase_variances(spectra, ts):
    """{k: {phase: (estimate's var, the held sources' var)}} of the virtual ground's samples."""
    return {k: {ph: (noise.white_variance(f, psd), noise.white_variance(f, psd * np.sinc(f * ts) ** 2))
                for ph, (f, psd) in by_phase.items()} for k, by_phase in spectra.items()}


def prediction(coeff, held_var, f_band=noise.F_BAND, fs=ladder.FS):
    """{"band": {term: var}, "full": {term: var}}: output variance of each white term."""
    out = {}
    for name, top in (("band", f_band), ("full", fs / 2)):
        f = np.linspace(1.0, top, 8001)
        terms = noise.ota_terms(f, coeff, held_var, np.zeros_like(f), fs / 2)
        out[name] = {f"{ph}{k}": terms[k][ph] for k in (1, 2, 3) for ph in ("transfer", "hold")}
    return out


# RECORD
# The output at the end of phi1 (INT3's transfer phase, as the tones bench samples it); each
# virtual ground at the end of phi1 and of phi2, 20 ns before each phase falls
# (benches/filter_bench.inc: phi1 falls at T/2 - gap - tr, phi2 at T - gap - tr).
T_PHI1 = measure.T_SAMPLE
T_PHI2 = 1 / ladder.FS - 100e-9 - 15e-9 - 20e-9
# the phase in which each integrator transfers (the other is its hold phase)
TRANSFER_AT = {1: T_PHI1, 2: T_PHI2, 3: T_PHI1}
HOLD_AT = {1: T_PHI2, 2: T_PHI1, 3: T_PHI2}


def samples(cols, pair, offset, nper, nsettle, scale, f_clock=ladder.FS):
    """v(pair[0]) - v(pair[1]) once a period at offset, over scale, mean removed."""
    instants = np.arange(nsettle, nper) / f_clock + offset
    v = measure.sample(cols["time"], cols[pair[0]] - cols[pair[1]], instants) / scale
    if len(v) < 16:
        raise measure.RecordError(f"{len(v)} samples: too short a record")
    return v - v.mean()


def record(path, nper=NPER, nsettle=NSETTLE, offset=T_SAMPLE, scale=NSCALE):
    """Differential output samples of the record, referred back to the OTAs' own noise (over scale),
    their mean removed."""
    cols = measure.read_wrdata(path, ["outp", "outn"])
    return samples(cols, ("outp", "outn"), offset, nper, nsettle, scale)


def virtual_grounds(path, nper=NPER, nsettle=NSETTLE, scale=NSCALE):
    """{k: {"transfer": samples, "hold": samples}} of each integrator's v(gp) - v(gn)."""
    names = [f"xdut.xint{k}.{side}" for k in (1, 2, 3) for side in ("gp", "gn")]
    cols = measure.read_wrdata(path, names)
    return {k: {"transfer": samples(cols, (f"xdut.xint{k}.gp", f"xdut.xint{k}.gn"), TRANSFER_AT[k], nper, nsettle, scale),
                "hold": samples(cols, (f"xdut.xint{k}.gp", f"xdut.xint{k}.gn"), HOLD_AT[k], nper, nsettle, scale)}
            for k in (1, 2, 3)}


def measured(v, f_band=noise.F_BAND, fs=ladder.FS):
    """Variance over 0..f_s/2 (all of the samples) and over 0..f_band (rfft bins up to f_band, the
    mean's bin left out)."""
    n = len(v)
    spectrum = np.fft.rfft(v)
    freqs = np.fft.rfftfreq(n, 1 / fs)
    power = np.abs(spectrum) ** 2 / n ** 2
    power[1:(n + 1) // 2] *= 2         # one-sided, the Nyquist bin of an even record once
    band = power[(freqs > 0) & (freqs <= f_band)].sum()
    return {"full": float(np.mean(v ** 2)), "band": float(band), "bins": int(np.sum((freqs > 0) & (freqs <= f_band)))}


def chi2_interval(dof):
    """The 5 % and 95 % points of a variance estimate of dof degrees of freedom over its mean
    (Wilson-Hilferty)."""
    def point(z):
        return (1 - 2 / (9 * dof) + z * math.sqrt(2 / (9 * dof))) ** 3
    return point(-1.6449), point(1.6449)


def compare(folder, info, header, netlist):
    carea, _ = noise.cap_area_density(header)
    caps, cint = noise.integrator_caps(carea)
    coeff = noise.ratios(caps, cint)
    spectra = noise.phase_noise(folder, header, netlist, caps, cint)
    var = phase_variances(spectra, info["ts"])
    held = {k: {ph: v[1] for ph, v in by_phase.items()} for k, by_phase in var.items()}
    want = prediction(coeff, held)
    path = os.path.join(folder, "noise_tran.txt")
    v = record(path, nper=info["nper"], nsettle=info["nsettle"], scale=info["nscale"])
    got = measured(v)
    print(f"noise_tran: {len(v)} samples, {info['nsettle']} periods left out, seed {seed_in_effect(header)}, sources "
          f"{info['nscale']:g} x sized from .noise (S_w {info['white']:.4g} V^2/Hz), held {info['ts'] * 1e9:g} ns",
          file=sys.stderr)
    # each virtual ground at the end of each phase, against its .noise run with the held spectrum
    grounds = virtual_grounds(path, nper=info["nper"], nsettle=info["nsettle"], scale=info["nscale"])
    lo, hi = chi2_interval(len(v))
    for k in (1, 2, 3):
        for ph in ("transfer", "hold"):
            sim = float(np.mean(grounds[k][ph] ** 2))
            print(f"vg{k}_{ph}_tran_uv = {math.sqrt(sim) * 1e6:.2f}")
            print(f"vg{k}_{ph}_noise_uv = {math.sqrt(var[k][ph][1]) * 1e6:.2f}")
            print(f"noise_tran: vg{k} {ph}: the estimate's own (white sources) {math.sqrt(var[k][ph][0]) * 1e6:.2f} uV; "
                  f"ratio {math.sqrt(sim / var[k][ph][1]):.3f}", file=sys.stderr)
    print(f"noise_tran: each virtual ground: 90 % of records of {len(v)} independent samples fall between "
          f"{math.sqrt(lo):.2f} and {math.sqrt(hi):.2f} times the rms they estimate", file=sys.stderr)
    for name, dof in (("band", 2 * got["bins"]), ("full", len(v))):
        total = sum(want[name].values())
        lo, hi = chi2_interval(dof)
        print(f"noise_tran_{name}_uv = {math.sqrt(got[name]) * 1e6:.2f}")
        print(f"estimate_{name}_uv = {math.sqrt(total) * 1e6:.2f}")
        print(f"ratio_{name} = {math.sqrt(got[name] / total):.3f}")
        print(f"noise_tran: {name}: 90 % of records of about {dof} degrees of freedom fall between "
              f"{math.sqrt(lo):.2f} and {math.sqrt(hi):.2f} times the rms they estimate (fewer for a "
              f"lowpass record)", file=sys.stderr)
        print(f"noise_tran: estimate {name}, uV: " + ", ".join(f"{t} {math.sqrt(x) * 1e6:.2f}"
                                                             for t, x in want[name].items()), file=sys.stderr)
    return 0


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--post":
            folder = os.path.abspath(argv[2])
            info = json.load(open(os.path.join(folder, "noise_tran.json")))
            return compare(folder, info, os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice"))
        header, netlist, folder = blockrun.signoff_files()
        nper = int(os.environ.get("TUS_NOISE_NPER", NPER))
        nsettle = min(NSETTLE, nper // 2)
        f_ota, in_psd, on_psd, on_total = noise.ota_noise(folder, header, netlist)
        white, var_1 = noise.white_floor(f_ota, in_psd, on_psd, on_total)
        nsig = sigma(white, TS, NSCALE)
        info = {"seed": seed_in_effect(header), "ts": TS, "nscale": NSCALE, "nper": nper, "nsettle": nsettle, "white": white,
                "var_1": var_1, "nsig": nsig}
        json.dump(info, open(os.path.join(folder, "noise_tran.json"), "w"), indent=1)
        deck = blockrun.with_models(DECK, header, netlist).splitlines()
        deck.insert(3, "\n".join([
            f"* written by python/noise_tran.py: S_w = {white:.4g} V^2/Hz from the OTA's .noise",
            f".param nts={TS:g} nsig1={nsig:.6g} nsig2={nsig:.6g} nsig3={nsig:.6g} nper={nper}",
            ".csparam tstop={nper*tper}"]))
        text = "\n".join(deck) + "\n"
        # the run folder holds the deck: the noisy copies are reached from the project's build/
        text = text.replace(".include ../build/", f".include {ROOT}/build/")
        blockrun.ngspice(folder, "noise_tran", text)
        return compare(folder, info, header, netlist)
    except (blockrun.RunError, measure.RecordError, OSError, KeyError, ValueError) as err:
        print(f"noise_tran.py: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
