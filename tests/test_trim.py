import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import ladder  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

T = trim.T
DVDD = 1.2
OFFSET = 3.1e-3
STEP = 1.02e-3
# The output is right only from 0.3 us before the sampling instant to phi1's fall, wrong elsewhere;
# cmp_out changes 60 ns after each strobe and holds until the next.
VALID = (measure.T_SAMPLE - 0.3e-6, measure.T_SAMPLE + 0.015e-6)


def right(vout, sw):
    return int(vout > 0) ^ sw


MODES = {
    "right": right,
    "stuck_0": lambda vout, sw: 0,
    "stuck_1": lambda vout, sw: 1,
    "reversed": lambda vout, sw: 1 - right(vout, sw),
    "follows_swap": lambda vout, sw: sw,
}


def write_record(path, code, mode, dvdd=DVDD, read_level=None, tail=None):
    """One record of trim.PERIODS periods at `code`; cmp_out decides as MODES[mode]. tail(k) is
    added to the output in period k."""
    settled = OFFSET + (code - 32) * STEP
    strobes = [(2, 0)] + trim.STROBES
    # cmp_out's level after each strobe: the value set at (period + 0.75) T + 60 ns
    edges = [((p + 0.75) * T + 60e-9, MODES[mode](settled, sw)) for p, sw in strobes]
    rows = []
    for k in range(trim.PERIODS):
        t0 = k * T
        vout = settled + (tail(k) if tail else 0.0)
        instants = [t0, t0 + VALID[0] - 1e-12, t0 + VALID[0], t0 + VALID[1], t0 + VALID[1] + 1e-12,
                    t0 + 0.75 * T + 60e-9 - 1e-12, t0 + 0.75 * T + 60e-9, t0 + T - 1e-12]
        for n, t in enumerate(instants):
            diff = vout if n in (2, 3) else -vout - 0.05
            level = 0
            for te, d in edges:
                if t >= te:
                    level = d
            cmp = dvdd * level
            if read_level is not None and t > (trim.STROBES[0][0] + 0.75) * T:
                cmp = read_level
            rows.append((t, 1.5 + diff / 2, 1.5 - diff / 2, cmp, dvdd))
    with open(path, "w") as f:
        f.write(" time v(outp) v(outn) v(cmp_out) v(dvdd)\n")
        for row in rows:
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return measure.read_wrdata(str(path), ["outp", "outn", "cmp_out", "dvdd"])


def records(tmp_path, mode, **kw):
    return {code: write_record(tmp_path / f"trim{code}.txt", code, mode, **kw) for code in trim.CODES}


def test_right_polarity_offset_and_step(tmp_path):
    offset, step, wrong = trim.figures(records(tmp_path, "right"))
    assert offset == pytest.approx(OFFSET, abs=1e-6)
    assert step == pytest.approx(STEP, rel=1e-4)
    assert wrong == 0


def test_settling_tail_fitted_out(tmp_path):
    # each code's own tail in the ladder's three modes, 4 mV at period 0: the window's mean keeps
    # about a third of it, the fit none
    poles = ladder.modes()
    def tail(sign):
        return lambda k: sign * 4e-3 * float(np.real(sum(p ** k for p in poles)) / 3)
    recs = {code: write_record(tmp_path / f"trim{code}.txt", code, "right", tail=tail(s))
            for code, s in zip(trim.CODES, (1, -0.5))}
    offset, step, wrong = trim.figures(recs)
    assert offset == pytest.approx(OFFSET, abs=1e-6)
    assert step == pytest.approx(STEP, rel=1e-4)
    assert wrong == 0
    window = np.arange(*trim.FIT)
    mean_error = np.mean([tail(1)(k) for k in window])
    assert abs(mean_error) > 2e-4


@pytest.mark.parametrize("mode, count", [("stuck_0", 2), ("stuck_1", 2), ("reversed", 4),
                                         ("follows_swap", 2)])
def test_wrong_comparator_paths_counted(tmp_path, mode, count):
    assert trim.figures(records(tmp_path, mode))[2] == count


def test_cmp_out_between_levels_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="not a logic level"):
        trim.figures(records(tmp_path, "right", read_level=0.6))


def test_dead_logic_supply_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="logic supply"):
        trim.figures(records(tmp_path, "right", dvdd=0.0))


def test_missing_cmp_out_fails(tmp_path):
    path = tmp_path / "trim60.txt"
    path.write_text(" time v(outp) v(outn) v(dvdd)\n0 1.5 1.5 1.2\n1e-3 1.5 1.5 1.2\n")
    with pytest.raises(measure.RecordError, match="no column cmp_out"):
        measure.read_wrdata(str(path), ["outp", "outn", "cmp_out", "dvdd"])
