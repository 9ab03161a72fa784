#!/usr/bin/env python3
import copy
import functools
import itertools
import json
import math
import sys

import numpy as np

FS = 128e3       # clock, Hz
FP = 3e3         # passband edge, Hz
SPEC_RIPPLE_DB = 0.25
RIPPLE_SPARE_DB = 0.01    # kept for finite OTA gain and parasitics
RIPPLE_DB = 0.22          # nominal design ripple, below the limit by the mismatch spread and the spare
MIN_ATTEN_DB = 33.0       # nominal attenuation at 12 kHz of the built counts
ORDER = 3
CU_W_UM = 5.6    # unit cap_cmim, square side (um): 1.5 fF/um^2 * 31.4 um^2 + 40 aF/um * 22.4 um = 48 fF
CU_SIGMA = 0.01 / CU_W_UM # cap_cmim mismatch: 1 % over the square root of the area in um^2, per unit
MC_SAMPLES = 1000
MC_SEED = 1
MIN_SWITCHED_UNITS = 11   # smallest switched capacitor >= 0.5 pF (noise budget)
MAX_RATIO_ERROR = 0.01    # rounding of any one branch to whole units
CANDIDATES = 8            # integrating-capacitor sizes tried for each integrator


# PROTOTYPE
# Doubly terminated RC1-L2-C3 ladder, R = 1, states V1, I2*R, V3, one LDI integrator each:
#     C1 dV1/dt = (2 Vin - V1)/R - I2      input branch twice the termination branch
#     L2 dI2/dt = V1 - V3
#     C3 dV3/dt = I2 - V3/R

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


# DIFFERENCE EQUATIONS
# INT1 and INT3 transfer in phi1 of period n, INT2 in phi2 after them. INT1's damping is
# delay-free and INT3's is delayed one period (a later choice moves the ripple or the stopband):
#     v1[n] = v1[n-1] + (2 s1 u[n]  - v1[n]   - (s1/s2) i2[n-1]) / k1
#     i2[n] = i2[n-1] + ((s2/s1) v1[n] - s2 v3[n])               / k2
#     v3[n] = v3[n-1] + (i2[n-1] / s2 - v3[n-1])                 / k3
# k_j = f_s g_j / w_p is C_int/C_s before scaling; s1, s2 scale v1 and i2 to v3's peak.

def coefficients(k, s1=1.0, s2=1.0):
    """Branch capacitor over integrating capacitor, per integrator and branch (magnitudes)."""
    k1, k2, k3 = k
    return {
        "int1": {"in": 2 * s1 / k1, "damp": 1 / k1, "i2": (s1 / s2) / k1},
        "int2": {"v1": (s2 / s1) / k2, "v3": s2 / k2},
        "int3": {"i2": (1 / s2) / k3, "damp": 1 / k3},
    }


def response(f, c, fs=FS, inject=None):
    """States (v1, i2, v3) at f per unit input, or per unit charge over C_int into integrator inject."""
    zi = np.exp(-2j * np.pi * np.asarray(f, float) / fs)
    i1, i2, i3 = c["int1"], c["int2"], c["int3"]
    shape = np.broadcast(zi, *(np.asarray(v) for n in (i1, i2, i3) for v in n.values())).shape
    zi = np.broadcast_to(zi, shape)
    one = np.ones(shape)
    a = np.zeros(shape + (3, 3), complex)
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
    rhs = np.zeros(shape + (3,), complex)
    if inject is None:
        rhs[..., 0] = i1["in"] * one
    else:
        # noise or offset at a virtual ground
        rhs[..., inject - 1] = 1.0
    return np.linalg.solve(a, rhs[..., None])[..., 0]


def step(state, u, c):
    """One clock period of the difference equations: (v1, i2, v3) after input u."""
    v1, i2, v3 = state
    i1, i2c, i3 = c["int1"], c["int2"], c["int3"]
    v1 = (v1 + i1["in"] * u - i1["i2"] * i2) / (1 + i1["damp"])    # INT1, phi1, damping delay-free
    v3 = v3 + i3["i2"] * i2 - i3["damp"] * v3                        # INT3, phi1, damping delayed
    i2 = i2 + i2c["v1"] * v1 - i2c["v3"] * v3                        # INT2, phi2, this period's v1, v3
    return v1, i2, v3


def period_matrix(c):
    """State-update matrix of one period with no input: its eigenvalues are the ladder's modes."""
    return np.column_stack([step(column, 0.0, c) for column in np.eye(3)])


def modes(c=None):
    """The ladder's natural modes: z-plane poles of one period of the difference equations."""
    return np.linalg.eigvals(period_matrix(c or built_coefficients()))


def mode_columns(n, poles):
    """Real basis of the modes over periods n: p**n for a real pole, its real and imaginary parts
    for each complex pair."""
    columns = []
    for p in poles:
        if abs(p.imag) <= 1e-12:
            columns.append((p.real ** n))
        elif p.imag > 0:
            columns += [(p ** n).real, (p ** n).imag]
    return columns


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


def ripple_mismatch(units, samples=MC_SAMPLES, seed=MC_SEED):
    """Passband ripple of whole-unit counts under cap_cmim mismatch: mean, sigma and mean + 3 sigma."""
    rng = np.random.default_rng(seed)
    drawn = {}
    for name, u in units.items():
        # one draw of CU_SIGMA / sqrt(N) a capacitor of N units
        caps = {b: n * (1 + rng.standard_normal((samples, 1)) * CU_SIGMA / math.sqrt(n))
                for b, n in u.items() if b != "max_ratio_error"}
        drawn[name] = {b: caps[b] / caps["cint"] for b in caps if b != "cint"}
    band = np.abs(response(np.linspace(1.0, FP, 601)[None, :], drawn)[..., 2])
    ripple = 20 * np.log10(band.max(axis=1) / band.min(axis=1))
    return {"mean_db": float(ripple.mean()), "sigma_db": float(ripple.std()),
            "three_sigma_db": float(ripple.mean() + 3 * ripple.std())}


def ratios(units, ideal):
    return {name: {b: u[b] / u["cint"] for b in ideal[name]} for name, u in units.items()}


@functools.lru_cache(maxsize=None)
def _derive():
    g = chebyshev_g()
    wp = 2 * math.pi * FP
    k = [FS * gj / wp for gj in g]
    peaks = state_peaks(coefficients(k))
    s1, s2 = 1 / peaks[0], 1 / peaks[1]       # v3's peak is already ~1
    ideal = coefficients(k, s1, s2)

    # CANDIDATE COUNTS
    # Each integrating capacitor in whole units, its smallest branch at least MIN_SWITCHED_UNITS,
    # every branch rounded to within MAX_RATIO_ERROR.
    options = {}
    for name, branches in ideal.items():
        first = math.ceil(MIN_SWITCHED_UNITS / min(branches.values()))
        found = []
        for n_int in range(first, first + 200):
            counts = {b: round(v * n_int) for b, v in branches.items()}
            error = max(abs(counts[b] / n_int / v - 1) for b, v in branches.items())
            if error < MAX_RATIO_ERROR:
                found.append({"cint": n_int, **counts, "max_ratio_error": error})
            if len(found) == CANDIDATES:
                break
        options[name] = found

    # SMALLEST SET THAT HOLDS THE RIPPLE UNDER MISMATCH
    # Gain and attenuation within 0.01 dB and 0.05 dB of the ideal ratios', attenuation at least
    # MIN_ATTEN_DB, and the ripple at 3 sigma of capacitor mismatch within the limit less the spare.
    target = figures(ideal)
    sets = []
    for u1, u2, u3 in itertools.product(options["int1"], options["int2"], options["int3"]):
        units = {"int1": u1, "int2": u2, "int3": u3}
        total = sum(n for u in units.values() for b, n in u.items() if b != "max_ratio_error")
        sets.append((total, units))
    sets.sort(key=lambda item: item[0])
    for total, units in sets:
        got = figures(ratios(units, ideal))
        if (abs(got["gain_1k_db"] - target["gain_1k_db"]) < 0.01
                and abs(got["atten_12k_db"] - target["atten_12k_db"]) < 0.05
                and got["atten_12k_db"] >= MIN_ATTEN_DB
                and got["ripple_db"] <= SPEC_RIPPLE_DB - RIPPLE_SPARE_DB):
            spread = ripple_mismatch(units)
            if spread["three_sigma_db"] <= SPEC_RIPPLE_DB - RIPPLE_SPARE_DB:
                break
    else:
        raise SystemExit("ladder.py: no whole-unit capacitor set meets the rounding and ripple bounds")
    rounded = ratios(units, ideal)
    return {"g": g, "k": k, "scale": {"s1": s1, "s2": s2}, "ideal": ideal, "units": units,
            "figures_ideal": figures(ideal), "figures_rounded": figures(rounded),
            "ripple_mismatch": spread, "total_units": total,
            "state_peaks_rounded": list(state_peaks(rounded)), "cu_w_um": CU_W_UM}


def derive():
    return copy.deepcopy(_derive())


def steady_state_ic(f, amp, t_sample, c=None):
    """Differential (v1, i2, v3) that start a deck on the steady state of amp sin(2 pi f t)."""
    c = c or built_coefficients()
    w = 2 * math.pi * f
    x = response(f, c) * amp * np.exp(1j * w * t_sample)
    # The operating point at t = 0 (phi1 high) stands for the end of phi1 of period 0, where INT1
    # and INT3 hold v1[0] and v3[0] and INT2 holds i2[-1]. The input branch tracks u until
    # t_sample, so v1 starts short by c_in (u(t_sample) - u(0)).
    v1 = x[0].imag - c["int1"]["in"] * amp * math.sin(w * t_sample)   # u(0) = 0
    i2 = (x[1] * np.exp(-1j * w / FS)).imag
    v3 = x[2].imag
    return float(v1), float(i2), float(v3)


def offset_gain(c=None):
    """DC gain from an offset at INT1's virtual ground to the output."""
    c = c or built_coefficients()
    # every INT1 branch switches between the virtual ground and vcm, so each carries the offset
    return float(sum(c["int1"].values()) * response(0.0, c, inject=1)[2].real)


def offset_state(v3, c=None):
    """DC states (v1, i2, v3) of an offset at INT1's virtual ground, scaled to the output v3."""
    states = response(0.0, c or built_coefficients(), inject=1).real
    return tuple(float(x) for x in states / states[2] * v3)


def built_coefficients():
    """The capacitor ratios as built, from the whole-unit counts."""
    d = derive()
    return {name: {b: u[b] / u["cint"] for b in d["ideal"][name]} for name, u in d["units"].items()}


if __name__ == "__main__":
    if "--ic" in sys.argv:
        # ladder.py --ic T_SAMPLE F1 AMP1 [F2 AMP2 ...]: the .param line of a whole-filter deck
        # (benches/tones.sp) for the sum of these sines; the equations are linear.
        args = [float(x) for x in sys.argv[sys.argv.index("--ic") + 1:]]
        t_sample, tones = args[0], list(zip(args[1::2], args[2::2]))
        v1, i2, v3 = (sum(x) for x in zip(*(steady_state_ic(f, a, t_sample) for f, a in tones)))
        print(f".param v1ic={v1:.6f} i2ic={i2:.6f} v3ic={v3:.6f}")
        sys.exit(0)
    if "--offset-ic" in sys.argv:
        # ladder.py --offset-ic V3: the .param line that starts a deck on a DC output offset V3
        v1, i2, v3 = offset_state(float(sys.argv[sys.argv.index("--offset-ic") + 1]))
        print(f".param v1ic={v1:.6f} i2ic={i2:.6f} v3ic={v3:.6f}")
        sys.exit(0)
    if "--offset-gain" in sys.argv:
        print(f"{offset_gain():.4f}")
        sys.exit(0)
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
            print(key, ", ".join(f"{n} = {v:.4f}" for n, v in result[key].items()))
        print("ripple under cap_cmim mismatch (%d samples): " % MC_SAMPLES
              + ", ".join(f"{n} = {v:.4f}" for n, v in result["ripple_mismatch"].items()))
        print("state peaks (rounded ratios):", ", ".join(f"{x:.3f}" for x in result["state_peaks_rounded"]))
