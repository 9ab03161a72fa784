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
    assert noise.branch_ktc_psd(0.5e-12, 300.0, NYQ) == pytest.approx(2 * noise.branch_ktc_psd(1e-12, 300.0, NYQ))
    assert noise.branch_ktc_psd(1e-12, 400.0, NYQ) == pytest.approx(noise.branch_ktc_psd(1e-12, 300.0, NYQ) * 4 / 3)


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
