import pytest

from measure.ci_cost import CostError, bench_figure, lock_units, main, times_seconds

TIMES = "0m1.500s 0m0.500s\n520m54.000s 4m24.000s\n"


def test_times_known_answer():
    assert times_seconds(TIMES) == pytest.approx(2.0 + 520 * 60 + 54 + 4 * 60 + 24)


def test_times_garbled_fails():
    for text in ("", "0m1.5s 0m0.5s\n", "0m1.5s 0m0.5s\n1.5 0.5\n", "0m1.5s\n0m2s 0m1s\n"):
        with pytest.raises(CostError):
            times_seconds(text)


def test_bench_figure():
    assert bench_figure("cpu_minutes = 28.5\nbench_cpu_minutes = 37.8\n") == pytest.approx(37.8)
    for text in ("cpu_minutes = 28.5\n", "bench_cpu_minutes = 37.8\nbench_cpu_minutes = 38\n",
                 "bench_cpu_minutes = fast\n", "bench_cpu_minutes = nan\n", "bench_cpu_minutes = 0\n"):
        with pytest.raises(CostError):
            bench_figure(text)


def test_known_ratio_both_ways():
    assert lock_units(520.9, 37.8) == pytest.approx(13.78, abs=0.01)
    assert lock_units(37.8, 520.9) == pytest.approx(0.0726, abs=1e-4)
    with pytest.raises(CostError):
        lock_units(520.9, 0)


def write(tmp_path, bench="bench_cpu_minutes = 37.8\n", times=TIMES):
    log = tmp_path / "build" / "spec" / "lock_int" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(bench)
    (tmp_path / "times.txt").write_text(times)
    return [str(tmp_path / "times.txt"), "--bench-log", str(tmp_path / "build" / "**" / "lock_int" / "tt" / "command.log")]


def test_main_passes_under_the_limit(tmp_path, capsys):
    assert main(write(tmp_path)) == 0
    assert "ci_cost_lock_units = 13.90" in capsys.readouterr().out


def test_main_fails_over_the_limit(tmp_path, capsys):
    assert main(write(tmp_path, bench="bench_cpu_minutes = 20\n")) == 1
    out = capsys.readouterr().out
    assert "ci_cost_lock_units = 26.27" in out and "exceed" in out


def test_main_fails_without_a_report(tmp_path):
    arguments = write(tmp_path)
    assert main([arguments[0], "--bench-log", str(tmp_path / "nowhere" / "command.log")]) == 1
    assert main([str(tmp_path / "missing.txt")] + arguments[1:]) == 1


def test_main_fails_on_a_garbled_report(tmp_path):
    assert main(write(tmp_path, bench="bench_cpu_minutes = ?\n")) == 1
