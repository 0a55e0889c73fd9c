# Output buffer measurement tests

import numpy as np
import pytest

from mentank.measure import buffer
from mentank.measure.waveform import MeasureError, running_mean

VDD = 1.2

NETLIST = """* cells
.subckt buffer vdd vss tankp tankn buf_en clk
XC1 tankp bias_p cap_cmim w=12e-6 l=12e-6 m=1
XR1 stage1_p bias_p vss rppd w=0.5e-6 l=60e-6 m=1 b=0
XM1 stage1_p bias_p head_p vdd sg13_lv_pmos w=20u l=0.25u ng=10 m=1
XM2 stage1_p bias_p vss vss sg13_lv_nmos w=18u l=0.25u ng=9 m=1
XM11 stage1_n bias_n head_n vdd sg13_lv_pmos w=20u l=0.25u ng=10 m=1
.ends
"""


def test_split_loop_moves_only_the_gates_on_the_node():
    print("buffer: probe copy of the cell")
    text = buffer.split_loop(NETLIST)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt buffer_loop vdd vss tankp tankn buf_en clk")
    assert "XM1 stage1_p loop_gate head_p vdd sg13_lv_pmos" in text
    assert "XM2 stage1_p loop_gate vss vss sg13_lv_nmos" in text
    assert "XM11 stage1_n bias_n head_n vdd" in text
    assert "XC1 tankp bias_p" in text and "XR1 stage1_p bias_p" in text
    assert "Vloop loop_gate bias_p dc 0 ac 0" in lines
    assert "Iloop 0 loop_gate dc 0 ac 0" in lines
    assert lines[-1] == ".ends buffer_loop"


EXTRACTED = """.subckt buffer vdd vss tankp tankn buf_en clk
X0 tankp__label13xt0 bias_p__label0xt1 cap_cmim l=12u w=12u
Rw61 bias_p bias_p__label0xt1 0.3
Rw63 bias_p bias_p__label0xt2 2.5
X15 head_p__label1xt2 bias_p__label0xt2 stage1_p__label5xt2 vdd__label4xt5 sg13_lv_pmos w=10u l=0.25u
X41 vss__label12xt13 bias_p__label0xt2 stage1_p__label5xt1 vss__label12xt12 sg13_lv_nmos w=9u l=0.25u
X37 vss__label12xt34 bias_pp stage1_n__label7xt0 vss__label12xt33 sg13_lv_nmos w=9u l=0.25u
.ends buffer
"""


def test_split_loop_takes_the_gates_on_pieces_of_an_extracted_node():
    print("buffer: probe copy of a netlist extracted with wire resistance")
    text = buffer.split_loop(EXTRACTED)
    assert "X15 head_p__label1xt2 loop_gate stage1_p__label5xt2" in text
    assert "X41 vss__label12xt13 loop_gate stage1_p__label5xt1" in text
    assert "X37 vss__label12xt34 bias_pp stage1_n__label7xt0" in text
    assert "Rw63 bias_p bias_p__label0xt2 2.5" in text
    assert "Vloop loop_gate bias_p dc 0 ac 0" in text


def test_split_loop_fails_when_the_node_is_only_gates():
    pieces_only = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Rw"))
    with pytest.raises(MeasureError):
        buffer.split_loop(pieces_only)


def test_split_loop_fails_without_the_cell_or_the_node():
    with pytest.raises(MeasureError):
        buffer.split_loop(NETLIST.replace("buffer", "other"))
    with pytest.raises(MeasureError):
        buffer.split_loop(NETLIST, node="nowhere")


def tian_runs(gain, ratio):
    """Probe readings for an inverting gain with output-to-input impedance ratio (see return_ratio)."""
    voltage_gain = gain + ratio
    current_gain = (1 + gain) / ratio
    vx = 1 / (1 + voltage_gain)
    vy = -voltage_gain / (1 + voltage_gain)
    return vx, vy, current_gain / (1 + current_gain)


@pytest.mark.parametrize("gain, ratio", [(10.0, 0.25), (3.0, 2.0), (-0.5, 0.25)])
def test_return_ratio_recovers_the_loaded_loop_gain(gain, ratio):
    print(f"buffer: Tian's loop gain for A = {gain}, Zout/Zin = {ratio}")
    assert buffer.return_ratio(*tian_runs(gain, ratio)) == pytest.approx(gain / (1 + ratio))


def two_pole(frequency, low, first, second):
    return low / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_a_two_pole_loop():
    print("buffer: phase margin of a two-pole loop")
    frequency = np.logspace(6, 11, 251)
    low, first, second = 20.0, 10e6, 1e9
    margin, crossover = buffer.phase_margin(frequency, two_pole(frequency, low, first, second))
    fine = np.logspace(6, 11, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole(fine, low, first, second)) - 1))]
    expected = 180 - np.degrees(np.arctan(exact / first) + np.arctan(exact / second))
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 60 < margin < 90


def test_phase_margin_sees_a_third_pole():
    print("buffer: a third pole at the crossover lowers the margin by about 45 degrees")
    frequency = np.logspace(6, 11, 251)
    gain = two_pole(frequency, 20.0, 10e6, 1e12)
    margin, crossover = buffer.phase_margin(frequency, gain)
    third = gain / (1 + 1j * frequency / crossover)
    lower, _ = buffer.phase_margin(frequency, third)
    assert margin - lower > 35


def test_phase_margin_needs_gain_above_one_and_a_crossing():
    frequency = np.logspace(6, 11, 51)
    with pytest.raises(MeasureError):
        buffer.phase_margin(frequency, two_pole(frequency, 0.5, 10e6, 1e9))
    with pytest.raises(MeasureError):
        buffer.phase_margin(frequency, np.full(51, 5.0 + 0j))


def square_clock(period, low, edge, cycles=40, step=0.5e-12, fall_edge=None):
    """Trapezoid clock starting low; edge and fall_edge are 0-100% ramp times."""
    fall_edge = edge if fall_edge is None else fall_edge
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    high = period - low
    rise_at = low - edge / 2
    fall_at = period - fall_edge / 2
    clk = np.where(phase < rise_at, 0.0, VDD)
    ramp_up = (phase >= rise_at) & (phase < rise_at + edge)
    clk = np.where(ramp_up, VDD * (phase - rise_at) / edge, clk)
    ramp_down = phase >= fall_at
    clk = np.where(ramp_down, VDD * (1 - (phase - fall_at) / fall_edge), clk)
    wrap = phase < fall_edge / 2 - 1e-15
    clk = np.where(wrap, VDD * (0.5 - phase / fall_edge), clk)
    assert high > 0
    return time, clk


def test_clock_shape_reads_edges_and_phases():
    print("buffer: 20-80% edges and phases of a known clock")
    time, clk = square_clock(400e-12, 220e-12, 30e-12, fall_edge=60e-12)
    rise, fall, low, high = buffer.clock_shape(time, clk, VDD, 1e-9)
    assert rise == pytest.approx(18e-12, abs=0.5e-12)
    assert fall == pytest.approx(36e-12, abs=0.5e-12)
    assert low == pytest.approx(220e-12, abs=1e-12)
    assert high == pytest.approx(180e-12, abs=1e-12)


def test_clock_shape_fails_on_a_stuck_clock():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        buffer.clock_shape(time, np.full_like(time, VDD / 2), VDD, 0)


def test_running_mean_removes_the_drive():
    time = np.arange(0, 10e-9, 1e-12)
    value = 0.5 + 0.2 * np.sin(2 * np.pi * 2.5e9 * time)
    _, mean = running_mean(time, value, 0.4e-9)
    assert np.max(np.abs(mean - 0.5)) < 2e-3


def transient(tau=2e-9, t_en=3e-9, final=0.5):
    """Bias settling exponentially from 0 after enable under a 2.5 GHz ripple, with a clean clock."""
    time, clk = square_clock(0.4e-9, 0.22e-9, 20e-12, cycles=80)
    after = np.clip(time - t_en, 0, None)
    bias = np.where(time < t_en, 0.0, final * (1 - np.exp(-after / tau)))
    bias = bias + 0.15 * np.sin(2 * np.pi * 2.5e9 * time)
    en = np.where(time < t_en, 0.0, VDD)
    idd = np.where(time < t_en, 1e-7, 1e-3)
    return time, {"bias": bias, "en": en, "clk": clk, "idd": idd}


def test_transient_figures_settle_and_power():
    print("buffer: settling of an exponential bias, and supply power")
    time, columns = transient()
    found = buffer.transient_figures(time, columns, VDD, 0.4e-9)
    expected = 2 * np.log(0.5 / 0.02) + 0.2
    assert found["settle_ns"] == pytest.approx(expected, abs=0.3)
    assert found["bias_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["active_mw"] == pytest.approx(1.2, rel=1e-3)
    assert found["off_ua"] == pytest.approx(0.1, rel=1e-3)
    assert found["low_ns"] == pytest.approx(0.22, abs=2e-3)


def test_transient_figures_fail_when_the_bias_does_not_settle():
    time, columns = transient(tau=200e-9)
    columns["bias"] = columns["bias"] + 0.1 * (time > time[-1] - 1e-9)
    with pytest.raises(MeasureError):
        buffer.transient_figures(time, columns, VDD, 0.4e-9)


def test_loop_figures_from_a_file(tmp_path):
    print("buffer: loop file with a two-pole gain")
    frequency = np.logspace(6, 11, 251)
    gain = two_pole(frequency, 20.0, 10e6, 1e9)
    rows = np.column_stack([frequency, gain.real, gain.imag])
    path = tmp_path / "buffer_loop.txt"
    path.write_text("frequency loop_gain loop_gain\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    found = buffer.loop_figures(path)
    assert found["loop_gain_low"] == pytest.approx(abs(gain[0]), rel=1e-6)
    assert 60 < found["phase_margin_deg"] < 90


def test_loop_figures_fail_on_missing_and_garbled_files(tmp_path):
    print("buffer: missing and garbled loop files fail")
    with pytest.raises(MeasureError):
        buffer.loop_figures(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("frequency loop_gain loop_gain\n1e6 2.0 x\n" * 12)
    with pytest.raises(MeasureError):
        buffer.loop_figures(path)
