#!/usr/bin/env python3
"""Capacitor ratios of tusladder from the ladder prototype (specification, The IP; architecture.md,
Signal path).

Prototype: doubly terminated RC1-L2-C3 ladder, equal terminations R = 1, 0.25 dB Chebyshev, n = 3,
passband edge w_p = 2*pi*3 kHz, clock f_s = 128 kHz. States V1, I2*R, V3, one LDI integrator each:

    C1 dV1/dt = (2 Vin - V1)/R - I2      input branch twice the termination branch (DR14)
    L2 dI2/dt = V1 - V3
    C3 dV3/dt = I2 - V3/R

Difference equations with the circuit's branch timing (DR1): INT1 and INT3 transfer charge in phi1
of period n, INT2 in phi2 after them. INT1's damping is delay-free, INT3's is delayed one period:

    v1[n] = v1[n-1] + (2 s1 u[n]  - v1[n]   - (s1/s2) i2[n-1]) / k1
    i2[n] = i2[n-1] + ((s2/s1) v1[n] - s2 v3[n])               / k2
    v3[n] = v3[n-1] + (i2[n-1] / s2 - v3[n-1])                 / k3

with k_j = f_s g_j / w_p = C_int/C_s before scaling, and v1, i2 scaled by s1, s2 so that all three
states reach the same peak as v3 over frequency (dynamic-range scaling). Each coefficient is a branch
capacitor over its integrating capacitor; the counts below are whole unit capacitors Cu.
"""
import json
import math
import sys

import numpy as np

FS = 128e3       # clock, Hz
FP = 3e3         # passband edge, Hz
RIPPLE_DB = 0.25
ORDER = 3
CU_W_UM = 5.6    # unit cap_cmim, square side (um): 1.5 fF/um^2 * 31.4 um^2 + 40 aF/um * 22.4 um = 48 fF
MIN_SWITCHED_UNITS = 11   # smallest switched capacitor >= 0.5 pF (architecture.md, Budgets: noise)
MAX_RATIO_ERROR = 0.01    # rounding of any one branch to whole units
CANDIDATES = 8            # integrating-capacitor sizes tried for each integrator


def chebyshev_g(order=ORDER, ripple_db=RIPPLE_DB):
    """Element values g_1..g_n of the equally terminated Chebyshev lowpass prototype."""
    beta = math.log(1 / math.tanh(ripple_db / 17.37))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(2, order + 1):
        g.append(4 * a[k - 2] * a[k - 1] / (b[k - 2] * g[-1]))
    return g


def coefficients(k, s1=1.0, s2=1.0):
    """Branch capacitor over integrating capacitor, per integrator and branch (magnitudes)."""
    k1, k2, k3 = k
    return {
        "int1": {"in": 2 * s1 / k1, "damp": 1 / k1, "i2": (s1 / s2) / k1},
        "int2": {"v1": (s2 / s1) / k2, "v3": s2 / k2},
        "int3": {"i2": (1 / s2) / k3, "damp": 1 / k3},
    }


def response(f, c, fs=FS):
    """States (v1, i2, v3) per unit input at frequency f, from the difference equations above,
    written with the branch coefficients c (capacitor ratios)."""
    zi = np.exp(-2j * np.pi * np.asarray(f, float) / fs)
    one = np.ones_like(zi)
    a = np.zeros(zi.shape + (3, 3), complex)
    i1, i2, i3 = c["int1"], c["int2"], c["int3"]
    # INT1: (1 - z^-1) v1 + damp v1 + c_i2 z^-1 i2 = c_in u     (damping delay-free)
    a[..., 0, 0] = (1 - zi) + i1["damp"]
    a[..., 0, 1] = i1["i2"] * zi
    # INT2: (1 - z^-1) i2 - c_v1 v1 + c_v3 v3 = 0               (reads v1[n], v3[n] in phi2)
    a[..., 1, 1] = 1 - zi
    a[..., 1, 0] = -i2["v1"] * one
    a[..., 1, 2] = i2["v3"] * one
    # INT3: (1 - z^-1) v3 + damp z^-1 v3 - c_i2 z^-1 i2 = 0      (damping delayed one period)
    a[..., 2, 2] = (1 - zi) + i3["damp"] * zi
    a[..., 2, 1] = -i3["i2"] * zi
    rhs = np.zeros(zi.shape + (3,), complex)
    rhs[..., 0] = i1["in"]
    return np.linalg.solve(a, rhs[..., None])[..., 0]


def figures(c):
    """Gain at 1 kHz, attenuation at 12 kHz relative to 1 kHz, passband ripple 0-3 kHz (dB)."""
    h1, h12 = (abs(response(f, c)[2]) for f in (1e3, 12e3))
    band = np.abs(response(np.linspace(1.0, FP, 3001), c)[:, 2])
    def db(x):
        return 20 * np.log10(x)

    return {"gain_1k_db": db(h1), "atten_12k_db": db(h1) - db(h12),
            "ripple_db": db(band.max()) - db(band.min())}


def state_peaks(c):
    """Peak gain of each state over 0 to f_s/2."""
    return np.abs(response(np.linspace(1.0, FS / 2, 20001), c)).max(axis=0)


def derive():
    g = chebyshev_g()
    wp = 2 * math.pi * FP
    k = [FS * gj / wp for gj in g]
    peaks = state_peaks(coefficients(k))
    s1, s2 = 1 / peaks[0], 1 / peaks[1]       # v3's peak is already ~1
    ideal = coefficients(k, s1, s2)
    # Each integrating capacitor in whole units, its smallest branch at least MIN_SWITCHED_UNITS,
    # every branch rounded to within MAX_RATIO_ERROR; of those, the set with the fewest units whose
    # gain and attenuation stay within 0.01 dB and 0.05 dB of the ideal ratios' and whose passband
    # ripple stays within the specified 0.25 dB.
    options = {}
    for name, branches in ideal.items():
        first = math.ceil(MIN_SWITCHED_UNITS / min(branches.values()))
        found = []
        for n_int in range(first, first + 200):
            counts = {b: round(v * n_int) for b, v in branches.items()}
            err = max(abs(counts[b] / n_int / v - 1) for b, v in branches.items())
            if err < MAX_RATIO_ERROR:
                found.append({"cint": n_int, **counts, "max_ratio_error": err})
            if len(found) == CANDIDATES:
                break
        options[name] = found
    target = figures(ideal)
    best = None
    for u1 in options["int1"]:
        for u2 in options["int2"]:
            for u3 in options["int3"]:
                units = {"int1": u1, "int2": u2, "int3": u3}
                total = sum(sum(v for b, v in u.items() if b != "max_ratio_error") for u in units.values())
                if best is not None and total >= best[0]:
                    continue
                got = figures({n: {b: u[b] / u["cint"] for b in ideal[n]} for n, u in units.items()})
                if (abs(got["gain_1k_db"] - target["gain_1k_db"]) < 0.01
                        and abs(got["atten_12k_db"] - target["atten_12k_db"]) < 0.05
                        and got["ripple_db"] <= RIPPLE_DB):
                    best = (total, units)
    if best is None:
        raise SystemExit("ladder.py: no whole-unit capacitor set meets the rounding bounds")
    units = best[1]
    rounded = {name: {b: u[b] / u["cint"] for b in ideal[name]} for name, u in units.items()}
    return {"g": g, "k": k, "scale": {"s1": s1, "s2": s2}, "ideal": ideal, "units": units,
            "figures_ideal": figures(ideal), "figures_rounded": figures(rounded),
            "state_peaks_rounded": list(state_peaks(rounded)), "cu_w_um": CU_W_UM}


if __name__ == "__main__":
    result = derive()
    if "--json" in sys.argv:
        print(json.dumps(result, indent=1, default=float))
    else:
        print("g =", ", ".join(f"{x:.4f}" for x in result["g"]))
        print("k = C_int/C_s before scaling =", ", ".join(f"{x:.3f}" for x in result["k"]))
        print("scale s1 = %.4f, s2 = %.4f" % (result["scale"]["s1"], result["scale"]["s2"]))
        for name, u in result["units"].items():
            print(name, ", ".join(f"{b} = {v}" for b, v in u.items() if b != "max_ratio_error"),
                  "Cu; worst ratio error %.2f %%" % (100 * u["max_ratio_error"]))
        for key in ("figures_ideal", "figures_rounded"):
            print(key, ", ".join(f"{n} = {v:.3f}" for n, v in result[key].items()))
        print("state peaks (rounded ratios):", ", ".join(f"{x:.3f}" for x in result["state_peaks_rounded"]))
