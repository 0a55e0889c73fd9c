# Mirror symmetry of the extracted core

from pathlib import Path

import pytest

from mentank.measure import symmetry
from mentank.measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
PORTS = "vdd vss tankp tankn bank0p bank0n bank1p bank1n bank2p bank2n vgp vgn vgp_hold vgn_hold"


def worst(name):
    return symmetry.differences(symmetry.read_capacitances(CASES / name))[0]


def test_known_answer():
    difference, positive, negative, other, mirrored, from_p, from_n = worst("symmetry_known.spice")
    assert difference == pytest.approx(4.1e-15, rel=1e-6)
    assert (positive, negative, other, mirrored) == ("tankp", "tankn", "vdd", "vdd")
    assert from_p == pytest.approx(79.6e-15, rel=1e-6)
    assert from_n == pytest.approx(75.5e-15, rel=1e-6)


def test_ground_pieces_and_mirrored_other_net():
    ranked = symmetry.differences(symmetry.read_capacitances(CASES / "symmetry_known.spice"))
    found = {(entry[1], entry[3]): entry[0] for entry in ranked}
    assert found[("tankp", "vss")] == pytest.approx(0, abs=1e-21)
    assert found[("bank0p", "tankp")] == pytest.approx(0, abs=1e-21)
    assert found[("bank0p", "en_on")] == pytest.approx(2.7e-15, rel=1e-6)
    assert found[("vgp", "en_on")] == pytest.approx(0.2e-15, rel=1e-6)
    # coupling inside a pair is the same from both sides and is not compared
    assert ("tankp", "tankn") not in found


def test_crossed_coupling_is_mirrored():
    assert worst("symmetry_crossed.spice")[0] == pytest.approx(0, abs=1e-21)


def test_swapped_coupling_is_caught():
    difference, positive, _, other, _, _, _ = worst("symmetry_uncrossed.spice")
    assert difference == pytest.approx(2e-15, rel=1e-6)


@pytest.mark.parametrize("p_side, n_side", [("3f", "1f"), ("1f", "3f")])
def test_unequal_values_in_both_orders(tmp_path, p_side, n_side):
    lines = [f".subckt osc_core {PORTS}", f"C0 tankp vdd {p_side}", f"C1 tankn vdd {n_side}"]
    lines += [f"C{k + 2} {net} vss 1f" for k, net in enumerate(
        ["bank0p", "bank0n", "bank1p", "bank1n", "bank2p", "bank2n", "vgp", "vgn", "vgp_hold", "vgn_hold"])]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines + [".ends osc_core"]) + "\n")
    difference, positive, negative, other, _, _, _ = symmetry.differences(symmetry.read_capacitances(path))[0]
    assert difference == pytest.approx(2e-15, rel=1e-6)
    assert (positive, other) == ("tankp", "vdd")


def test_continuation_and_suffixes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt osc_core {PORTS}\nC0 tankp\n+ vdd 2.5fF\nC1 tankn vdd 0.0025p\n.ends\n")
    caps = symmetry.read_capacitances(path)
    assert caps[("tankp", "vdd")] == pytest.approx(2.5e-15)
    assert caps[("tankn", "vdd")] == pytest.approx(2.5e-15)


def test_floating_pieces_are_one_net():
    difference, positive, _, other, mirrored, from_p, from_n = worst("symmetry_floating.spice")
    assert difference == pytest.approx(0.3e-15, rel=1e-6)
    assert (positive, other, mirrored) == ("tankp", "floating", "floating")
    assert from_p == pytest.approx(0.8e-15, rel=1e-6)
    assert from_n == pytest.approx(0.5e-15, rel=1e-6)


def test_net_on_a_device_is_not_floating():
    caps = symmetry.read_capacitances(CASES / "symmetry_known.spice")
    assert caps[("bank0n", "en_on")] == pytest.approx(2.7e-15, rel=1e-6)
    assert not any("floating" in key for key in caps)


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="forty"):
        symmetry.read_capacitances(CASES / "symmetry_garbled.spice")


def test_missing_pair_net_fails():
    caps = symmetry.read_capacitances(CASES / "symmetry_crossed.spice")
    del caps[("vgn_hold", "vss")]
    with pytest.raises(MeasureError, match="vgn_hold"):
        symmetry.differences(caps)


def test_other_cell_only_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt buffer a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(MeasureError, match="no subcircuit osc_core"):
        symmetry.read_capacitances(path)


def test_main_missing_and_garbled(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert symmetry.main([]) == 1
    assert symmetry.main([str(tmp_path / "none.spice")]) == 1
    assert symmetry.main([str(CASES / "symmetry_garbled.spice")]) == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_the_figure_and_the_nets(capsys):
    assert symmetry.main([str(CASES / "symmetry_known.spice")]) == 0
    printed = capsys.readouterr()
    assert "mirror_difference_ff = 4.1" in printed.out
    assert "tankp to vdd 79.600 fF, tankn to vdd 75.500 fF" in printed.err
