# Bench CPU times

import os

import pytest

from mentank import runtimes


def make_run(folder, start, end, log="run.log", text="x\n"):
    folder.mkdir(parents=True)
    for name, when in ((f"{log}.cmd", start), (log, end)):
        (folder / name).write_text(text if name == log else "x\n")
        os.utime(folder / name, (when, when))


def test_known_times(tmp_path):
    make_run(tmp_path / "wakeup" / "tt", 1000, 1300)
    make_run(tmp_path / "wakeup" / "ss_cold", 1000, 1100)
    make_run(tmp_path / "coil" / "tt", 2000, 2002, log="command.log")
    times = runtimes.bench_times(tmp_path)
    assert times["wakeup"] == (2, pytest.approx(400), pytest.approx(300), 2)
    assert times["coil"] == (1, pytest.approx(2), pytest.approx(2), 1)


def test_printed_cpu_time_is_taken_over_the_wall_clock(tmp_path):
    # ngspice's progress line carries no newline, so the CPU line can follow it
    make_run(tmp_path / "wakeup" / "tt", 1000, 1900, text="Reference value :  1e-07run cpu: 412.50 s\n")
    make_run(tmp_path / "wakeup" / "ff_hot", 1000, 1300, text="run cpu: 180.25 s\n")
    make_run(tmp_path / "model" / "tt", 0, 100, log="command.log", text="run cpu: 20 s\nrun cpu: 35.5 s\n")
    times = runtimes.bench_times(tmp_path)
    assert times["wakeup"] == (2, pytest.approx(592.75), pytest.approx(412.5), 0)
    assert times["model"] == (1, pytest.approx(55.5), pytest.approx(55.5), 0)


def test_runs_without_cpu_time_are_counted(tmp_path, capsys):
    make_run(tmp_path / "clock" / "tt", 0, 300, text="run cpu: 250 s\n")
    make_run(tmp_path / "clock" / "ss_cold", 0, 500)
    assert runtimes.bench_times(tmp_path)["clock"] == (2, pytest.approx(750), pytest.approx(500), 1)
    assert runtimes.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "clock" in printed and "750.0" in printed and "wall-timed runs" in printed


@pytest.mark.parametrize("value", ["12,5", "nan", "-3"])
def test_garbled_cpu_time_fails(tmp_path, value):
    make_run(tmp_path / "wakeup" / "tt", 0, 10, text=f"run cpu: {value} s\n")
    with pytest.raises(runtimes.TimingError):
        runtimes.bench_times(tmp_path)


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path / "a" / "r1", 0, 50)
    make_run(tmp_path / "a" / "r2", 0, 10)
    make_run(tmp_path / "b" / "r1", 0, 10)
    make_run(tmp_path / "b" / "r2", 0, 50)
    times = runtimes.bench_times(tmp_path)
    assert times["a"][2] == pytest.approx(50)
    assert times["b"][2] == pytest.approx(50)


def test_missing_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path / "none")]) == 1


def test_run_without_command_file_fails(tmp_path):
    (tmp_path / "wakeup" / "tt").mkdir(parents=True)
    (tmp_path / "wakeup" / "tt" / "run.log").write_text("x\n")
    with pytest.raises(runtimes.TimingError):
        runtimes.bench_times(tmp_path)
