# Single wake-up run

import pytest

from mentank import wakeup_run
from mentank.measure.waveform import MeasureError

SIM_OUTPUT = """\
row wakeup_ready, met: 99.1 ns (at most 150 ns) at tt
row wakeup_gate, missed: 6.2 mV (from -5 to 5 mV) at tt
row bank_stress_wakeup, not measured: no figure
row wakeup_after_amplitude, met on the schematic: 3 ns (at least 0 ns) at tt
"""


@pytest.mark.parametrize("code, vtune, corner", [("0", "0.2", "tt"), ("7", "1.0", "ss_cold"), ("4", "0.6", "ff_hot")])
def test_settings_in_range(code, vtune, corner):
    assert wakeup_run.settings(code, vtune, corner) == (int(code), float(vtune), corner)


@pytest.mark.parametrize("code, vtune, corner, word", [
    ("8", "0.6", "tt", "CODE"), ("-1", "0.6", "tt", "CODE"), ("2.5", "0.6", "tt", "CODE"), ("x", "0.6", "tt", "CODE"),
    ("4", "0.19", "tt", "VTUNE"), ("4", "1.01", "tt", "VTUNE"), ("4", "volts", "tt", "VTUNE"),
    ("4", "0.6", "nokit", "CORNER"), ("4", "0.6", "", "CORNER"),
])
def test_settings_out_of_range(code, vtune, corner, word, capsys):
    with pytest.raises(wakeup_run.UsageError, match=word):
        wakeup_run.settings(code, vtune, corner)
    assert wakeup_run.main(["--check", "--code", code, "--vtune", vtune, "--corner", corner]) == 2
    message = capsys.readouterr().err
    print(message)
    assert message.startswith(f"wakeup: {word}=")


def test_missed_rows_are_read_in_order():
    assert wakeup_run.missed_rows(SIM_OUTPUT) == ["wakeup_gate", "bank_stress_wakeup"]
    assert wakeup_run.missed_rows(SIM_OUTPUT.replace("missed", "met")) == ["bank_stress_wakeup"]


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("mentank:spec:wakeup_gate   reason\ncrossings   run once\n")
    assert wakeup_run.pending_rows(pending) == {"wakeup_gate", "crossings"}
    assert wakeup_run.pending_rows(tmp_path / "none") == set()


def test_figures_of_a_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("ready_ns = 99.5\nfinal_swing_v = 0.81\nfinal_mhz = 2401.5\nother = 3\n")
    found = wakeup_run.figures_of(log)
    assert (found["ready_ns"], found["final_swing_v"], found["final_mhz"]) == (99.5, 0.81, 2401.5)

    # A missing figure or a missing log fails
    log.write_text("ready_ns = 99.5\nfinal_swing_v = 0.81\n")
    with pytest.raises(MeasureError, match="final_mhz"):
        wakeup_run.figures_of(log)
    with pytest.raises(MeasureError, match="missing"):
        wakeup_run.figures_of(tmp_path / "none.log")
