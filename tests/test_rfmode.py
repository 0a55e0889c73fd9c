# RF model study

import pytest

from mentank import rfmode

FINGERS = [
    ("X0 vdd__label2xt57 tankn__label1xt56 tankp__label0xt47 vdd__label2xt18 sg13_lv_pmos w=7.5u l=0.13u", True),
    ("X1 tail__a_n5446_42942t4 tankp__label0xt55 tankn__label1xt46 vss__label3xt191 sg13_lv_nmos w=5.1u", True),
    ("X16 bank2n__a_1_2t2 bit2__a_3_4t2 bank2p vss sg13_lv_nmos w=4.8u l=0.13u", True),
    ("X8 vtune__label9xt1 vgn vtune__label9xt1 vtune__label9xt0 sg13_lv_pmos w=5u l=0.35u rfmode=1", False),
    ("X22 tail__a_1t2 tail__a_1t0 tail__a_1t1 vss sg13_lv_nmos w=5.1u l=0.13u", False),
    ("X40 vdd vdd vdd vdd sg13_lv_pmos w=7.5u l=0.13u", False),
    ("X41 bank1n bit1 bank_bias vdd sg13_lv_pmos w=0.5u l=4u", False),
    ("X42 bank1n bit2 bank1p vss sg13_lv_nmos w=4u l=0.13u", False),
    ("X9 vss net_1 vss rhigh l=40u w=0.5u", False),
]


@pytest.mark.parametrize("line, wanted", FINGERS)
def test_tank_device(line, wanted):
    assert rfmode.tank_device(line.split()) is wanted


def test_ac_figures():
    text = "Circuit: x\nc0_v200_f0_mhz = 2546.29\nc0_v200_gcore_ms = -8.19\nrun cpu: 17 s\n"
    assert rfmode.ac_figures(text) == {"c0_v200_f0_mhz": 2546.29, "c0_v200_gcore_ms": -8.19}


def test_swing_deck_one_point(tmp_path):
    deck = rfmode.swing_deck(tmp_path, 7, "1.0", "10n").read_text()
    assert "foreach bit 1\n" in deck
    assert "foreach vt 1.0\n" in deck
    assert "tran 5p 10n 0 5p" in deck
    assert ".include osc_core.spice" in deck
    assert ".include stimulus.inc" not in deck
