import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wiring  # noqa: E402

NETLIST = """.subckt tia_core in von vss
Cw0 in von 2e-15
Cw1 von vss 3fF
X0 in von cap_cmim l=5u w=5u
.ends tia_core
.subckt tia_hpbuf v1 inb vss
Cw0 v1 inb 1.5e-16
.ends tia_hpbuf
.subckt tia_bias a b
C9 a b 1p
.ends tia_bias
"""


def values(text, cell):
    inside, found = False, []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields[0].startswith("C"):
            found.append(wiring.farads(fields[3]))
    return found


def test_units():
    assert wiring.farads("2e-15") == pytest.approx(2e-15)
    assert wiring.farads("3fF") == pytest.approx(3e-15)
    assert wiring.farads("0.5p") == pytest.approx(5e-13)


def test_scales_only_the_drawn_cells():
    text, counts = wiring.scale_wiring(NETLIST)
    assert values(text, "tia_core") == pytest.approx([2.4e-15, 3.6e-15])
    assert values(text, "tia_hpbuf") == pytest.approx([1.8e-16])
    assert values(text, "tia_bias") == pytest.approx([1e-12])
    assert "X0 in von cap_cmim l=5u w=5u" in text
    assert counts == {"tia_core": 2, "tia_hpbuf": 1}


def test_schematic_netlist_fails():
    schematic = NETLIST.replace("Cw0 v1 inb 1.5e-16\n", "")
    with pytest.raises(wiring.WiringError, match="tia_hpbuf"):
        wiring.scale_wiring(schematic)


@pytest.mark.parametrize("value", ["abc", "2meg", "1x"])
def test_garbled_value_fails(value):
    with pytest.raises(wiring.WiringError):
        wiring.scale_wiring(NETLIST.replace("3fF", value))
