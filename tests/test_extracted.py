# ============================================================================
# test_extracted.py  Simulation netlist of the extracted core
# ============================================================================

import pytest

from sauts.extracted import with_drawn_units, without_self_heating

NETLIST = """* dvbe_core, extracted by Magic
.subckt dvbe_core vssa vb0 e1 b1
X11 r3 vb0 vssa rppd l=0.27m w=2.6u b=0
XQ1 vb0 b1 e1 vssa npn13g2 nx=1
X70 vssa vssa vssa vssa npn13g2 nx=1
Cw1 b1 e1 2.2e-16
.ends dvbe_core"""


def test_every_bipolar_gets_selft_off():
    lines = without_self_heating(NETLIST).split("\n")
    assert lines[3] == "XQ1 vb0 b1 e1 vssa npn13g2 nx=1 selft=0"
    assert lines[4] == "X70 vssa vssa vssa vssa npn13g2 nx=1 selft=0"


def test_other_devices_are_untouched():
    lines = without_self_heating(NETLIST).split("\n")
    assert lines[2] == "X11 r3 vb0 vssa rppd l=0.27m w=2.6u b=0"
    assert lines[5] == "Cw1 b1 e1 2.2e-16"


def test_a_switch_that_is_on_is_turned_off():
    text = NETLIST.replace("XQ1 vb0 b1 e1 vssa npn13g2 nx=1", "XQ1 vb0 b1 e1 vssa npn13g2 selft=1 nx=1")
    assert without_self_heating(text).split("\n")[3] == "XQ1 vb0 b1 e1 vssa npn13g2 nx=1 selft=0"


@pytest.mark.parametrize("text", ["", "* empty\n.subckt a b\n.ends a", "XQ1 vb0 b1 e1 vssa npn13g2 nx=1"])
def test_missing_or_garbled_input_fails(text):
    with pytest.raises(ValueError):
        without_self_heating(text)


# ----------------------------------------------------------------------------
# Drawn units
# ----------------------------------------------------------------------------

SCHEMATIC = """.subckt dvbe_core vssa vb0 vbe cal_b cal_e
XQ1    vb0    b1     e1     vssa   npn13G2 Nx=1 selft=0
XQ3a   vbe    vbe    vssa   vssa   npn13G2 Nx=1 selft=0
XQ3b   vbe    vbe    vssa   vssa   npn13G2 Nx=1 selft=0
XQcal  cal_b  cal_b  cal_e  vssa   npn13G2 Nx=4 selft=0
.ends dvbe_core"""

MERGED = """.subckt dvbe_core vssa vb0 vbe cal_b cal_e
X69 vbe vbe vssa vssa npn13g2 nx=2
XQcal cal_b cal_b cal_e vssa npn13g2 nx=4
XQ1 vb0 b1 e1 vssa npn13g2 nx=1
.ends dvbe_core"""


def test_merged_units_are_split_as_drawn():
    lines = with_drawn_units(MERGED, SCHEMATIC).split("\n")
    assert lines[1:3] == ["XQ3a vbe vbe vssa vssa npn13g2 nx=1", "XQ3b vbe vbe vssa vssa npn13g2 nx=1"]


def test_single_instances_are_untouched():
    lines = with_drawn_units(MERGED, SCHEMATIC).split("\n")
    assert lines[3:5] == ["XQcal cal_b cal_b cal_e vssa npn13g2 nx=4", "XQ1 vb0 b1 e1 vssa npn13g2 nx=1"]


def test_a_merge_of_other_size_is_kept():
    text = MERGED.replace("nx=2", "nx=3")
    assert with_drawn_units(text, SCHEMATIC) == text
