# Bench wall-clock times

import os

import pytest

from mentank import runtimes


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    for name, when in ((f"{log}.cmd", start), (log, end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))


def test_known_times(tmp_path):
    make_run(tmp_path / "wakeup" / "tt", 1000, 1300)
    make_run(tmp_path / "wakeup" / "ss_cold", 1000, 1100)
    make_run(tmp_path / "coil" / "tt", 2000, 2002, log="command.log")
    times = runtimes.bench_times(tmp_path)
    assert times["wakeup"] == (2, pytest.approx(400), pytest.approx(300))
    assert times["coil"] == (1, pytest.approx(2), pytest.approx(2))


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
