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
SEED = 16
TS = 50e-9         # hold time of each trrandom draw: 156 steps a period, each a breakpoint
NSCALE = 10.0      # sources at 10 times the OTA's noise, so that the simulator's own error (about
                   # 20 uV over a record at reltol 1e-4) stays small against the output noise
NPER = 200         # periods simulated
NSETTLE = 40       # periods left out before the record: the start's offset decays with the
                   # slowest mode (17 periods) to under 0.1 of itself
T_SAMPLE = measure.T_SAMPLE   # output sampled 20 ns before phi1 falls, as the tones bench


# THE SOURCES' OWN SPECTRUM
# A draw of rms sigma held for TS has the one-sided PSD 2 sigma^2 TS sinc^2(f TS): the density S_w
# at low frequency for sigma = sqrt(S_w / (2 TS)), and less above. Its autocorrelation is the
# triangle sigma^2 (1 - |tau|/TS); through a one-pole lowpass h = wc exp(-wc t), whose own
# autocorrelation is wc/2 exp(-wc |tau|), the variance is
#     sigma^2 wc integral_0^TS (1 - tau/TS) exp(-wc tau) dtau = sigma^2 (1 - (1 - exp(-a))/a),  a = wc TS
# against S_w fc pi/2 = sigma^2 a/2 for a white source of the same low-frequency density.

def held_source_ratio(fc, ts):
    """Variance of held white noise through a one-pole lowpass at fc, over that of white noise of the
    same low-frequency density."""
    a = 2 * math.pi * fc * ts
    if a < 1e-4:
        return 1.0 - a / 3
    return 2 * (1 - (1 - math.exp(-a)) / a) / a


def sigma(white, ts, scale):
    """rms of each held draw for the low-frequency density white (V^2/Hz)."""
    return scale * math.sqrt(white / (2 * ts))


# PREDICTION
# The white terms of python/noise.py, each over 0..F_BAND and over 0..f_s/2, with the sources' held
# spectrum: the transfer phase through a loop of b f_u, the hold phase through f_u, where f_u is the
# unity-feedback -3 dB frequency from var_1 = S_w f_u pi/2.

def prediction(coeff, betas, white, var_1, ts, f_band=noise.F_BAND, fs=ladder.FS):
    f_u = 2 * var_1 / (math.pi * white)
    f_nyquist = fs / 2
    out = {}
    for name, top in (("band", f_band), ("full", f_nyquist)):
        f = np.linspace(1.0, top, 8001)
        df = f[1] - f[0]
        gains = noise.phase_gains(f, coeff, fs)
        var = {}
        for k in (1, 2, 3):
            transfer, hold = gains[k]
            var[f"transfer{k}"] = (held_source_ratio(betas[k] * f_u, ts) * noise.transfer_variance(betas[k], var_1)
                                   / f_nyquist * np.sum(np.abs(transfer) ** 2) * df)
            var[f"hold{k}"] = (held_source_ratio(f_u, ts) * noise.hold_variance(var_1) / f_nyquist
                               * np.sum(np.abs(hold) ** 2) * df)
        out[name] = var
    return out


# RECORD

def record(path, f_clock=ladder.FS, nper=NPER, nsettle=NSETTLE, offset=T_SAMPLE, scale=NSCALE):
    """Differential output samples of the record, referred back to the OTAs' own noise (over scale),
    their mean removed."""
    cols = measure.read_wrdata(path, ["outp", "outn"])
    instants = (np.arange(nsettle, nper) + 0.0) / f_clock + offset
    v = measure.sample(cols["time"], cols["outp"] - cols["outn"], instants) / scale
    if len(v) < 16:
        raise measure.RecordError(f"{len(v)} samples: too short a record")
    return v - v.mean()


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


def compare(folder, info):
    v = record(os.path.join(folder, "noise_tran.txt"), nper=info["nper"], nsettle=info["nsettle"],
               scale=info["nscale"])
    got = measured(v)
    want = {name: sum(terms.values()) for name, terms in info["prediction"].items()}
    print(f"noise_tran: {len(v)} samples, {info['nsettle']} periods left out, seed {info['seed']}, "
          f"sources {info['nscale']:g} x sized from .noise, held {info['ts'] * 1e9:g} ns", file=sys.stderr)
    for name, dof in (("band", 2 * got["bins"]), ("full", len(v))):
        lo, hi = chi2_interval(dof)
        print(f"noise_tran_{name}_uv = {math.sqrt(got[name]) * 1e6:.2f}")
        print(f"estimate_{name}_uv = {math.sqrt(want[name]) * 1e6:.2f}")
        print(f"ratio_{name} = {math.sqrt(got[name] / want[name]):.3f}")
        print(f"noise_tran: {name}: 90 % of records of {dof} degrees of freedom fall between "
              f"{math.sqrt(lo):.2f} and {math.sqrt(hi):.2f} times the rms they estimate", file=sys.stderr)
    for name, terms in info["prediction"].items():
        print(f"noise_tran: estimate {name}, uV: " + ", ".join(f"{k} {math.sqrt(x) * 1e6:.2f}" for k, x in terms.items()),
              file=sys.stderr)
    return 0


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--post":
            folder = argv[2]
            info = json.load(open(os.path.join(folder, "noise_tran.json")))
            return compare(folder, info)
        header, netlist, folder = blockrun.signoff_files()
        nper = int(os.environ.get("TUS_NOISE_NPER", NPER))
        nsettle = min(NSETTLE, nper // 2)
        carea, _ = noise.cap_area_density(header)
        caps, cint = noise.integrator_caps(carea)
        coeff = noise.ratios(caps, cint)
        betas = {k: noise.feedback_factor(k, caps, cint) for k in (1, 2, 3)}
        f_ota, in_psd, on_psd, on_total = noise.ota_noise(folder, header, netlist)
        white, var_1 = noise.white_floor(f_ota, in_psd, on_psd, on_total)
        nsig = sigma(white, TS, NSCALE)
        info = {"seed": SEED, "ts": TS, "nscale": NSCALE, "nper": nper, "nsettle": nsettle, "white": white,
                "var_1": var_1, "betas": betas, "nsig": nsig,
                "prediction": prediction(coeff, betas, white, var_1, TS)}
        json.dump(info, open(os.path.join(folder, "noise_tran.json"), "w"), indent=1)
        deck = blockrun.with_models(DECK, header, netlist).splitlines()
        deck.insert(3, "\n".join([
            f"* written by python/noise_tran.py: S_w = {white:.4g} V^2/Hz from the OTA's .noise",
            f".param nts={TS:g} nsig1={nsig:.6g} nsig2={nsig:.6g} nsig3={nsig:.6g} nper={nper}",
            ".csparam tstop={nper*tper}",
            f".options seed={SEED}"]))
        text = "\n".join(deck) + "\n"
        text = text.replace(".include ../build/", f".include {ROOT}/build/")
        blockrun.ngspice(folder, "noise_tran", text)
        return compare(folder, info)
    except (blockrun.RunError, measure.RecordError, OSError, KeyError, ValueError) as err:
        print(f"noise_tran.py: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
