# Divider toggle-frequency measurement tests

import numpy as np
import pytest

from mentank.measure import divider_toggle
from mentank.measure.waveform import MeasureError

from test_clock import VDD, tank_and_output, write


def write_point(folder, mhz, dividing):
    """One toggle_f file: each cell in dividing divides by 2, the others by 4."""
    time, clk, half = tank_and_output(mhz * 1e6, periods=24)
    _, _, quarter = tank_and_output(mhz * 1e6, periods=24, stop=True)
    columns = {"clk_in": clk}
    for cell in divider_toggle.CELLS:
        columns[f"q_{cell}"] = half if cell in dividing else quarter
    write(folder / f"toggle_f{mhz}.txt", time, columns)


def test_highest_toggle_stops_at_the_first_failing_point():
    print("divider_toggle: the run of dividing points ends at the first failure")
    points = {1600: 0.1, 1650: 0.2, 1700: 5.0, 1750: 0.1}
    assert divider_toggle.highest_toggle(points) == 1650


def test_highest_toggle_does_not_depend_on_order():
    print("divider_toggle: the same points in the other order")
    points = {1750: 0.1, 1700: None, 1650: 0.2, 1600: 0.1}
    assert divider_toggle.highest_toggle(points) == 1650


def test_highest_toggle_is_zero_when_the_lowest_point_fails():
    print("divider_toggle: no dividing point")
    assert divider_toggle.highest_toggle({1600: 3.0, 1650: 0.1}) == 0


def test_folder_gives_each_cell_its_own_highest_point(tmp_path):
    print("divider_toggle: dfrbp_1 divides to 1650 MHz, dfrbp_2 to 1600, the latch pair nowhere")
    write_point(tmp_path, 1600, {"dfrbp_1", "dfrbp_2"})
    write_point(tmp_path, 1650, {"dfrbp_1"})
    write_point(tmp_path, 1700, set())
    found = divider_toggle.figures(tmp_path, VDD)
    assert found == {"dfrbp_1_max_mhz": 1650, "dfrbp_2_max_mhz": 1600, "latch_pair_max_mhz": 0}


def test_stuck_output_counts_as_no_toggling(tmp_path):
    print("divider_toggle: an output that never rises fails its point")
    time, clk, half = tank_and_output(1.6e9, periods=24)
    stuck = np.zeros_like(time)
    write(tmp_path / "toggle_f1600.txt", time, {"clk_in": clk, "q_dfrbp_1": stuck, "q_dfrbp_2": half,
                                                 "q_latch_pair": half})
    write_point(tmp_path, 1650, set(divider_toggle.CELLS))
    found = divider_toggle.figures(tmp_path, VDD)
    assert found["dfrbp_1_max_mhz"] == 0
    assert found["dfrbp_2_max_mhz"] == 1650


def test_missing_column_fails(tmp_path):
    print("divider_toggle: a file without the latch pair's column")
    time, clk, half = tank_and_output(1.6e9, periods=24)
    write(tmp_path / "toggle_f1600.txt", time, {"clk_in": clk, "q_dfrbp_1": half, "q_dfrbp_2": half})
    write_point(tmp_path, 1650, set())
    with pytest.raises(MeasureError):
        divider_toggle.figures(tmp_path, VDD)


def test_empty_folder_fails(tmp_path):
    print("divider_toggle: no files")
    with pytest.raises(MeasureError):
        divider_toggle.figures(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    print("divider_toggle: a garbled file")
    write_point(tmp_path, 1600, set())
    (tmp_path / "toggle_f1650.txt").write_text("time clk_in\n0 nonsense\n1 2\n")
    with pytest.raises(MeasureError):
        divider_toggle.figures(tmp_path, VDD)
