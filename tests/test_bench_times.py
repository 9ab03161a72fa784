import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
import bench_times  # noqa: E402


def touch(path, when):
    path.write_text("x")
    os.utime(path, (when, when))


def test_run_minutes_and_periods(tmp_path):
    for sample, length in (("slow_cold_sample_1", 600), ("fast_hot_sample_1", 1200)):
        run = tmp_path / "psrr" / sample
        run.mkdir(parents=True)
        touch(run / "run.sp", 1000)
        touch(run / "run.log", 1000 + length)
    rows = bench_times.table(tmp_path)
    assert rows == [("psrr", 2, 84, 20.0, 30.0, f"{1200 / 84:.1f}")]


def test_empty_run_fails(tmp_path):
    (tmp_path / "tones" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times.table(tmp_path)


def test_trim_periods_follow_the_bench():
    import trim  # noqa: E402
    assert bench_times.PERIODS["trim"] == 2 * trim.PERIODS + 2 * trim.STEP_PERIODS
