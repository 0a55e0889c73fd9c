# CPU time of a simulation run

import os
import subprocess
import sys
from pathlib import Path

import pytest

from mentank import cputime

ROOT = Path(__file__).resolve().parent.parent


def test_own_process_time_is_read():
    name, seconds, parent = cputime.process_seconds(os.getpid())
    assert name.startswith("python")
    assert 0 <= seconds < 3600
    assert parent == os.getppid()


def test_no_simulator_among_the_callers_fails():
    with pytest.raises(LookupError):
        cputime.simulator_seconds(start=os.getpid())


def test_script_without_simulator_fails():
    done = subprocess.run([sys.executable, str(ROOT / "mentank" / "cputime.py")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no ngspice" in done.stderr


def test_simulator_time_from_a_deck(tmp_path):
    # A short transient calls the script from its control section, as every bench deck does.
    print("cputime test: running a 200 ns RC transient in ngspice")
    deck = tmp_path / "cpu.sp"
    deck.write_text("cpu test\nR1 a 0 1k\nV1 a 0 sin(0 1 1g)\n.control\ntran 1p 200n\n"
                    f"shell {sys.executable} {ROOT / 'mentank' / 'cputime.py'}\n.endc\n.end\n")
    before = cputime.child_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    spent = cputime.child_seconds() - before
    found = [line for line in done.stdout.splitlines() if cputime.MARK in line]
    assert len(found) == 1
    seconds = float(found[0].split(f"{cputime.MARK}: ")[1].split()[0])
    print(f"cputime test: ngspice printed {seconds:.2f} s, its process tree used {spent:.2f} s")

    # The tree also holds the shell and the script, a few tens of milliseconds
    assert 0.6 * spent < seconds <= spent + 0.02


def test_line_format():
    assert cputime.line(12.345) == "run cpu: 12.35 s"
