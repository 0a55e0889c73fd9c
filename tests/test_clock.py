# Divided clock measurement tests

import numpy as np
import pytest

from mentank.measure import clock
from mentank.measure.waveform import MeasureError

VDD = 1.2
STEP = 1e-12


def tank_and_output(tank_hz, periods=40, shift=None, skip=None, stop=None):
    """A tank sine and its divided square with 5 ps edges.

    shift moves one output rising edge by a share of a tank period, skip drops one output
    period's falling and rising edges (a missed toggle), and stop makes the output a divide-by-4.
    """
    period = 1 / tank_hz
    time = np.arange(0, periods * period, STEP)
    vdiff = 0.5 * np.sin(2 * np.pi * tank_hz * time)

    # Output edges a quarter tank period after the tank's rising zero crossings
    toggles = (np.arange(periods) + 0.25) * period
    if stop:
        toggles = toggles[::2]
    levels = np.arange(len(toggles)) % 2 == 0
    if shift is not None:
        index, share = shift
        toggles[index] += share * period
    if skip is not None:
        toggles = np.delete(toggles, [skip, skip + 1])
        levels = np.delete(levels, [skip, skip + 1])
    out = np.zeros_like(time)
    for when, high in zip(toggles, levels):
        ramp = np.clip((time - when) / 5e-12 + 0.5, 0, 1)
        out = np.where(time >= when - 2.5e-12, VDD * ramp if high else VDD * (1 - ramp), out)
    return time, vdiff, out


def write(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_clean_division_gives_half_frequency_and_small_error():
    print("clock: clean divide-by-2 of 2.4 GHz")
    time, vdiff, out = tank_and_output(2.4e9)
    assert clock.out_frequency(time, out, VDD, 1e-9) == pytest.approx(1.2e9, rel=1e-3)
    assert clock.divide_error(time, vdiff, out, VDD, 1e-9) < 0.2


def test_shifted_edge_gives_its_share_of_two_tank_periods():
    print("clock: one edge late by 10% of a tank period, 5% of two")
    time, vdiff, out = tank_and_output(2.4e9, shift=(20, 0.1))
    assert clock.divide_error(time, vdiff, out, VDD, 1e-9) == pytest.approx(5.0, abs=0.2)


def test_missed_toggle_is_caught():
    print("clock: one missed toggle")
    time, vdiff, out = tank_and_output(2.4e9, skip=20)
    assert clock.divide_error(time, vdiff, out, VDD, 1e-9) == pytest.approx(100, abs=1)


def test_divide_by_four_is_caught():
    print("clock: a divide-by-4 halves the frequency and doubles the period")
    time, vdiff, out = tank_and_output(2.4e9, stop=True)
    assert clock.out_frequency(time, out, VDD, 1e-9) == pytest.approx(0.6e9, rel=1e-3)
    assert clock.divide_error(time, vdiff, out, VDD, 1e-9) == pytest.approx(100, abs=1)


def test_window_starts_after_start():
    print("clock: a missed toggle before the window start is not counted")
    time, vdiff, out = tank_and_output(2.4e9, skip=2)
    assert clock.divide_error(time, vdiff, out, VDD, 4e-9) < 0.2
    assert clock.divide_error(time, vdiff, out, VDD, 0) == pytest.approx(100, abs=1)


def test_no_output_edges_fails():
    time, vdiff, out = tank_and_output(2.4e9)
    with pytest.raises(MeasureError):
        clock.divide_error(time, vdiff, np.zeros_like(out), VDD, 0)


def files(tmp_path):
    time, vdiff, out = tank_and_output(2.4e9)
    ready = np.where(time > 2e-9, VDD, 0.0)
    write(tmp_path / "clean.txt", time, {"vdiff": vdiff, "clk_out": out, "ready": ready})
    time, vdiff, out = tank_and_output(2.5e9, shift=(20, 0.1))
    ready = np.where(time > 2e-9, VDD, 0.0)
    write(tmp_path / "late.txt", time, {"vdiff": vdiff, "clk_out": out, "ready": ready})


def figures(capsys, argv):
    assert clock.main(argv) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("order", [("clean.txt", "late.txt"), ("late.txt", "clean.txt")])
def test_main_takes_the_worse_file_and_the_first_frequency(tmp_path, capsys, order):
    print(f"clock: files in the order {order}")
    files(tmp_path)
    found = figures(capsys, [str(tmp_path), *order, "--vdd", str(VDD)])
    assert found["divide_error_pct"] == pytest.approx(5.0, abs=0.2)
    first_mhz = 1200 if order[0] == "clean.txt" else 1250
    assert found["out_mhz"] == pytest.approx(first_mhz, rel=2e-3)


def test_main_starts_where_ready_rises(tmp_path, capsys):
    print("clock: a missed toggle before ready is not counted")
    time, vdiff, out = tank_and_output(2.4e9, skip=2)
    ready = np.where(time > 4e-9, VDD, 0.0)
    write(tmp_path / "early.txt", time, {"vdiff": vdiff, "clk_out": out, "ready": ready})
    found = figures(capsys, [str(tmp_path), "early.txt", "--vdd", str(VDD)])
    assert found["divide_error_pct"] < 0.2


def test_main_reads_both_settings_at_the_typical_supply(tmp_path, capsys):
    print("clock: centre and top files by default at 1.2 V")
    files(tmp_path)
    (tmp_path / "clean.txt").rename(tmp_path / clock.CENTRE_FILE)
    (tmp_path / "late.txt").rename(tmp_path / clock.TOP_FILE)
    found = figures(capsys, [str(tmp_path), "--vdd", "1.2"])
    assert found["out_mhz"] == pytest.approx(1200, rel=2e-3)
    assert found["divide_error_pct"] == pytest.approx(5.0, abs=0.2)


def test_main_reads_the_top_setting_alone_at_other_supplies(tmp_path, capsys):
    print("clock: top file alone by default at 1.08 V")
    files(tmp_path)
    (tmp_path / "late.txt").rename(tmp_path / clock.TOP_FILE)
    found = figures(capsys, [str(tmp_path), "--vdd", "1.08"])
    assert "out_mhz" not in found
    assert found["top_mhz"] == pytest.approx(1250, rel=2e-3)
    assert found["divide_error_pct"] == pytest.approx(5.0, abs=0.2)


def test_main_fails_without_the_centre_file_at_the_typical_supply(tmp_path):
    print("clock: centre file missing at 1.2 V")
    files(tmp_path)
    (tmp_path / "late.txt").rename(tmp_path / clock.TOP_FILE)
    assert clock.main([str(tmp_path), "--vdd", "1.2"]) == 1


def test_main_fails_on_a_missing_file(tmp_path):
    print("clock: a missing file fails")
    files(tmp_path)
    assert clock.main([str(tmp_path), "clean.txt", "absent.txt", "--vdd", str(VDD)]) == 1


def test_main_fails_on_a_garbled_file(tmp_path):
    print("clock: a garbled file fails")
    files(tmp_path)
    text = (tmp_path / "late.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "late.txt").write_text("\n".join(text) + "\n")
    assert clock.main([str(tmp_path), "clean.txt", "late.txt", "--vdd", str(VDD)]) == 1


def test_main_fails_on_a_missing_column(tmp_path):
    print("clock: a file without ready fails when no start is given")
    time, vdiff, out = tank_and_output(2.4e9)
    write(tmp_path / "noready.txt", time, {"vdiff": vdiff, "clk_out": out})
    assert clock.main([str(tmp_path), "noready.txt", "--vdd", str(VDD)]) == 1
    assert clock.main([str(tmp_path), "noready.txt", "--vdd", str(VDD), "--start-ns", "1"]) == 0
