# Comparator decision measurement

from pathlib import Path

import numpy as np
import pytest

from mentank.measure import comparator
from mentank.measure.waveform import MeasureError

VDD = 1.2
STEP = 0.1e-9
END = 725e-9
CASES = Path(__file__).parent / "cases"
MARGIN = 0.02

# Input changes of the bench: (time, differential in margins, common mode drop)
CHANGES = [(0.0, 1, 0.3), (86e-9, -1, 0.3), (146e-9, 1, 0.1), (206e-9, -1, 0.1), (266e-9, -1, 0.2)]
CHANGES += [(306e-9 + 20e-9 * k, -1 + 0.1 * (k + 1), 0.2) for k in range(20)]
FIRST_DECISION = 45e-9


def bench(threshold=0.0, sign=1, det_at=None, polarity=1):
    """Waveforms shaped like the comparator bench's: det follows the input at each clock rise from
    the first decision, high where the differential exceeds threshold (V). det_at maps a decision
    time (ns) to a det level that overrides the ideal one; polarity turns the four blocks over."""
    time = np.arange(0, END + STEP / 2, STEP)
    phase = np.mod(time - 5e-9, 20e-9)
    columns = {
        "v(clk)": np.where((time >= 5e-9) & (phase < 10e-9), VDD, 0.0),
        "v(arm)": np.where(time >= 5.5e-9, VDD, 0.0),
        "v(diff)": np.zeros_like(time),
        "v(cm)": np.zeros_like(time),
        "v(det)": np.zeros_like(time),
    }
    for index, (at, level, drop) in enumerate(CHANGES):
        later = time >= at + 0.05e-9
        columns["v(diff)"][later] = (polarity if index < 4 else 1) * level * MARGIN
        columns["v(cm)"][later] = VDD - drop

    det_at = det_at or {}
    rises = 5e-9 + 20e-9 * np.arange(36)
    for rise in rises[rises >= FIRST_DECISION - 1e-12]:
        diff = columns["v(diff)"][np.searchsorted(time, rise)]
        level = VDD if sign * (diff - threshold) > 0 else 0.0
        key = round(rise * 1e9)
        level = det_at.get(key, level)
        columns["v(det)"][time >= rise + 1e-9] = level
    return time, columns


def write(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_known_answers():
    print("comparator: right decisions, threshold 5 mV")
    found = comparator.figures(*bench(threshold=0.005), VDD)
    assert found["wrong_decisions"] == 0
    assert found["decisions"] == 10
    assert found["threshold_mv"] == pytest.approx(5, abs=1e-6)


def test_negative_threshold():
    print("comparator: threshold -7 mV falls between the -8 and -6 mV steps")
    assert comparator.figures(*bench(threshold=-0.007), VDD)["threshold_mv"] == pytest.approx(-7, abs=1e-6)


@pytest.mark.parametrize("polarity", [1, -1])
def test_both_orders_of_polarity(polarity):
    print(f"comparator: blocks starting {'above' if polarity > 0 else 'below'} the threshold")
    time, columns = bench(polarity=polarity)
    found = comparator.decisions(time, columns, VDD)
    judged = [diff for _, diff, _, counted in found if counted]
    assert sum(1 for diff in judged if diff > 0) == (5 if polarity > 0 else 4)
    assert comparator.figures(time, columns, VDD)["wrong_decisions"] == 0


def test_wrong_decision_counts_once_settled():
    print("comparator: one wrong judged decision, one wrong decision before the input settled")
    # 125 ns is the second decision after the change at 86 ns; 105 ns is the first
    assert comparator.figures(*bench(det_at={125: VDD}), VDD)["wrong_decisions"] == 1
    assert comparator.figures(*bench(det_at={105: VDD}), VDD)["wrong_decisions"] == 0
    assert comparator.figures(*bench(det_at={125: VDD, 185: 0.0}), VDD)["wrong_decisions"] == 2


def test_undecided_level_is_wrong():
    print("comparator: det at half supply after a decision")
    assert comparator.figures(*bench(det_at={65: 0.6}), VDD)["wrong_decisions"] == 1


def test_swapped_output():
    print("comparator: det inverted counts every judged decision and gives no threshold")
    found = comparator.figures(*bench(sign=-1), VDD)
    assert found["wrong_decisions"] == 10
    assert found["threshold_mv"] is None


def test_threshold_beyond_the_margin():
    print("comparator: threshold 25 mV, beyond the ramp")
    found = comparator.figures(*bench(threshold=0.025), VDD)
    assert found["wrong_decisions"] == 5
    assert found["threshold_mv"] is None


@pytest.mark.parametrize("flicker, expected", [({505: VDD, 525: 0.0}, 5), ({465: VDD, 505: 0.0}, 3)])
def test_threshold_after_the_last_low(flicker, expected):
    print(f"comparator: det high once below the threshold, threshold {expected} mV")
    # ramp decisions: 505 ns at 0 mV, 525 ns at 2 mV, 545 ns at 4 mV, 565 ns at 6 mV
    threshold = 0.005 if expected == 5 else 0.003
    assert comparator.figures(*bench(threshold=threshold, det_at=flicker), VDD)["threshold_mv"] == \
        pytest.approx(expected, abs=1e-6)


def test_arm_never_rises():
    print("comparator: arm low throughout")
    time, columns = bench()
    columns["v(arm)"][:] = 0.0
    with pytest.raises(MeasureError, match="arm never rises"):
        comparator.figures(time, columns, VDD)


def test_one_polarity_only():
    print("comparator: every input above the threshold")
    time, columns = bench()
    columns["v(diff)"] = np.abs(columns["v(diff)"]) + 1e-3
    with pytest.raises(MeasureError, match="fewer than"):
        comparator.figures(time, columns, VDD)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("comparator: command line on a written table")
    write(tmp_path / "comparator.txt", *bench(threshold=0.005))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comparator.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"wrong_decisions": "0", "decisions": "10", "threshold_mv": "5"}


def test_missing_column(tmp_path, monkeypatch):
    print("comparator: table without det")
    time, columns = bench()
    del columns["v(det)"]
    write(tmp_path / "comparator.txt", time, columns)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comparator.main([str(tmp_path)]) == 1


def test_missing_file(tmp_path, monkeypatch):
    print("comparator: no table")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comparator.main([str(tmp_path)]) == 1


def test_garbled_file(monkeypatch):
    print("comparator: unreadable number")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert comparator.main([str(CASES), "--file", "comparator_garbled.txt"]) == 1
