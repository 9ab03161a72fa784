import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import noise  # noqa: E402

NYQ = 64e3
# Switched on both plates, a branch samples kT/C on each phase and each side: 4kT/C differential.
# 1 pF at 300 K: 4 * 1.380649e-23 * 300 / 1e-12 = 1.6568e-8 V^2; kT/C or 2kT/C is a factor 4 or 2 off.
VAR_1P_300K = 1.6568e-8


def test_one_branch_is_4kt_over_c_differential():
    psd = noise.branch_ktc_psd(1e-12, 300.0, NYQ)
    assert psd * NYQ == pytest.approx(VAR_1P_300K, rel=1e-4)


def test_branch_psd_scales_with_c_and_t():
    # densities of 1e-13 V^2/Hz lie inside pytest.approx's default absolute tolerance (1e-12): ratios
    one = noise.branch_ktc_psd(1e-12, 300.0, NYQ)
    assert noise.branch_ktc_psd(0.5e-12, 300.0, NYQ) / one == pytest.approx(2.0, rel=1e-6)
    assert noise.branch_ktc_psd(1e-12, 400.0, NYQ) / one == pytest.approx(4 / 3, rel=1e-6)


def test_variance_through_coefficient_and_gain():
    # one branch of 1 pF in INT1 (coefficient 0.25) and one of 2 pF in INT3 (coefficient 0.5), each
    # seen through a flat injection gain (2 and 1) over the whole of 0..f_s/2
    n = 64001
    df = NYQ / n
    caps = {(1, "in"): 1e-12, (3, "i2"): 2e-12}
    coeff = {"int1": {"in": 0.25}, "int2": {}, "int3": {"i2": 0.5}}
    gains = {1: np.full(n, 2.0), 2: np.zeros(n), 3: np.full(n, 1.0)}
    var = noise.ktc_variance(caps, coeff, gains, 300.0, df, NYQ)
    want = VAR_1P_300K * (0.25 * 2) ** 2 + VAR_1P_300K / 2 * 0.5 ** 2
    assert var == pytest.approx(want, rel=1e-4)


def test_variance_of_half_the_band():
    n = 32000
    df = NYQ / 2 / n
    var = noise.ktc_variance({(2, "v1"): 1e-12}, {"int1": {}, "int2": {"v1": 1.0}, "int3": {}},
                             {1: None, 2: np.ones(n), 3: None}, 300.0, df, NYQ)
    assert var == pytest.approx(VAR_1P_300K / 2, rel=1e-4)


# OTA NOISE PER PHASE
# A synthetic OTA: white density S_W with a 1/f corner at 1 kHz, unity feedback a one-pole lowpass
# at F_U. Its unity-feedback white variance is S_W F_U pi/2; at feedback factor b its virtual ground
# is a one-pole lowpass at b F_U, variance b S_W F_U pi/2 (not S_W F_U pi/2 / b).
S_W = (30e-9) ** 2
F_U = 3e6
F_CORNER = 1e3


def synthetic_ota():
    f = np.logspace(0, 9, 1801)
    in_psd = S_W * (1 + F_CORNER / f)
    on_psd = in_psd / (1 + (f / F_U) ** 2)
    on_total = np.sqrt(np.trapezoid(on_psd, f))
    return f, in_psd, on_psd, on_total


def test_white_floor_of_the_synthetic_ota():
    white, var_1 = noise.white_floor(*synthetic_ota())
    # as ratios: S_W lies inside pytest.approx's default absolute tolerance (1e-12); the 1/f tail
    # still adds 0.16 % at the window's median frequency (630 kHz)
    assert white / S_W == pytest.approx(1.0, rel=3e-3)
    assert var_1 / (S_W * F_U * np.pi / 2) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("fc", [0.5 * F_U, 0.78 * F_U, F_U])
def test_white_variance_of_a_one_pole_phase(fc):
    # a virtual ground's spectrum in a phase of closed-loop bandwidth fc, with the OTA's 1/f below:
    # its sampled white variance is S_W fc pi/2 (b S_W GBW pi/2 in a transfer phase of feedback b)
    f = np.logspace(0, 9.5, 40001)
    psd = S_W * (1 + F_CORNER / f) / (1 + (f / fc) ** 2)
    got = noise.white_variance(f, psd)
    assert got / (S_W * fc * np.pi / 2) == pytest.approx(1.0, rel=0.01)


def test_white_variance_fails_on_a_broken_spectrum():
    f = np.logspace(0, 3, 101)
    with pytest.raises(SystemExit):
        noise.white_variance(f, np.ones_like(f))
    f = np.logspace(0, 9, 101)
    with pytest.raises(SystemExit):
        noise.white_variance(f, np.zeros_like(f))
    with pytest.raises(SystemExit):
        noise.white_variance(f, np.full_like(f, np.nan))


def test_white_floor_fails_on_a_broken_spectrum():
    f, in_psd, on_psd, on_total = synthetic_ota()
    with pytest.raises(SystemExit):
        noise.white_floor(f, np.zeros_like(in_psd), on_psd, on_total)
    with pytest.raises(SystemExit):
        noise.white_floor(f, in_psd, on_psd, 0.0)
    with pytest.raises(SystemExit):
        noise.white_floor(f[f < 1e5], in_psd[f < 1e5], on_psd[f < 1e5], on_total)


def test_feedback_factors():
    caps = {(1, "in"): 3.0, (1, "damp"): 2.0, (1, "i2"): 1.0, (2, "v1"): 1.0, (2, "v3"): 1.0,
            (3, "i2"): 1.0, (3, "damp"): 2.0}
    cint = {1: 10.0, 2: 8.0, 3: 9.0}
    # INT1's delay-free damping lies across C_int in phi1; INT3's delayed damping is on the input side
    assert noise.feedback_factor(1, caps, cint) == pytest.approx(12.0 / 16.0)
    assert noise.feedback_factor(2, caps, cint) == pytest.approx(8.0 / 10.0)
    assert noise.feedback_factor(3, caps, cint) == pytest.approx(9.0 / 12.0)


def test_phase_loads():
    caps = {(1, "in"): 3.0, (1, "damp"): 2.0, (1, "i2"): 1.5, (2, "v1"): 1.25, (2, "v3"): 0.75,
            (3, "i2"): 1.75, (3, "damp"): 0.5}
    cint = {1: 10.0, 2: 8.0, 3: 9.0}
    loads = noise.phase_loads
    tiny = noise.TINY
    # (feedback, virtual ground to vcm, output load)
    assert loads(1, caps, cint, 5.0)["transfer"] == pytest.approx((12.0, 4.5, tiny))
    assert loads(1, caps, cint, 5.0)["hold"] == pytest.approx((10.0, tiny, 1.25))
    assert loads(2, caps, cint, 5.0)["transfer"] == pytest.approx((8.0, 2.0, tiny))
    assert loads(2, caps, cint, 5.0)["hold"] == pytest.approx((8.0, tiny, 1.5 + 1.75))
    assert loads(3, caps, cint, 5.0)["transfer"] == pytest.approx((9.0, 2.25, 5.0))
    assert loads(3, caps, cint, 5.0)["hold"] == pytest.approx((9.0, tiny, 0.75 + 0.5 + 5.0))


# REFERRAL TO THE OUTPUT
# Known answer from the time domain: the charge equations of the three integrators, period by
# period, with seeded white samples where each noise enters (a transfer-phase sample x_k on every
# branch that carries integrator k's virtual ground and, for INT3, straight on the output sample; a
# hold-phase sample e_k on each branch that reads integrator k's held output). The output variance
# over 0..f_s/2 must match the gains of noise.phase_gains integrated over the same band.
N_PERIODS = 120000
N_BURN = 2000


def time_domain_variance(c, which, k, var, seed=3):
    rng = np.random.default_rng(seed)
    n = N_PERIODS + N_BURN
    x = {j: np.zeros(n) for j in (1, 2, 3)}
    e = {j: np.zeros(n) for j in (1, 2, 3)}
    (x if which == "transfer" else e)[k][:] = rng.standard_normal(n) * np.sqrt(var)
    c1, c2, c3 = c["int1"], c["int2"], c["int3"]
    v1 = i2 = v3 = v3_held = 0.0
    y = np.zeros(n)
    for m in range(n):
        # phi1: INT1 and INT3 transfer, reading INT2's held output i2 + e2
        i2_read = i2 + e[2][m]
        v1 = (v1 - c1["i2"] * i2_read + (c1["in"] + c1["i2"]) * x[1][m]) / (1 + c1["damp"])
        v3 = v3 + c3["i2"] * i2_read - c3["damp"] * v3_held + (c3["i2"] + c3["damp"]) * x[3][m]
        y[m] = v3 + x[3][m]
        # phi2: INT2 transfers, reading the held outputs of INT1 and INT3; INT3's damping samples its
        # own held output for the next phi1
        v3_held = v3 + e[3][m]
        i2 = i2 + c2["v1"] * (v1 + e[1][m]) - c2["v3"] * v3_held + (c2["v1"] + c2["v3"]) * x[2][m]
    return float(np.var(y[N_BURN:]))


def phase_gain_variance(c, which, k, var):
    f = np.linspace(0.0, 64e3, 64001)
    gains = noise.phase_gains(f, c)
    g = gains[k][0 if which == "transfer" else 1]
    return var / 64e3 * np.trapezoid(np.abs(g) ** 2, f)


@pytest.mark.parametrize("which", ["transfer", "hold"])
@pytest.mark.parametrize("k", [1, 2, 3])
def test_each_term_against_the_time_domain(which, k):
    import ladder
    c = ladder.built_coefficients()
    want = time_domain_variance(c, which, k, 1.0)
    got = phase_gain_variance(c, which, k, 1.0)
    # a factor of 2 in a term, a lost branch or a sign between two readers moves it well past 5 %
    assert got == pytest.approx(want, rel=0.05)


def test_ota_terms_through_the_phase_variances():
    # each white term is its sample variance folded into 0..f_s/2 through its gain
    import ladder
    c = ladder.built_coefficients()
    f = np.linspace(0.0, 64e3, 64001)
    var = {1: {"transfer": 0.5, "hold": 2.0}, 2: {"transfer": 0.8, "hold": 1.0}, 3: {"transfer": 1.0, "hold": 3.0}}
    terms = noise.ota_terms(f, c, var, np.zeros_like(f), 64e3)
    for k in (1, 2, 3):
        for which in ("transfer", "hold"):
            assert terms[k][which] == pytest.approx(phase_gain_variance(c, which, k, var[k][which]), rel=1e-3)
        assert terms[k]["flicker"] == 0.0


def test_slow_noise_is_an_offset_at_dc():
    # at DC a slow input noise of OTA1 moves the output as an offset at INT1's virtual ground does
    import ladder
    c = ladder.built_coefficients()
    slow = noise.slow_gains(np.array([1e-3]), c)
    assert abs(slow[1][0]) == pytest.approx(ladder.offset_gain(c), rel=1e-4)
    for k in (2, 3):
        want = sum(c[f"int{k}"].values()) * ladder.response(0.0, c, inject=k)[2].real
        assert abs(slow[k][0]) == pytest.approx(abs(want), rel=1e-4)
