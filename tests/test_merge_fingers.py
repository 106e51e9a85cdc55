import pytest

from tools import merge_fingers

SCHEMATIC = """.subckt stage a b out vdd
XMA out a vdd vdd sg13_hv_pmos w=20u l=2u ng=2 m=1
XMB b b vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
.ends
"""


def extraction(*devices):
    return "\n".join([".subckt stage a b out vdd", *devices, "C0 out vdd 1f", ".ends"]) + "\n"


FINGER = "w=10u l=2u as=1p ad=2p ps=4u pd=6u"


def test_fingers_gather_under_the_schematic_name():
    text, counts = merge_fingers.merge(extraction(
        f"X0 out a vdd vdd sg13_hv_pmos {FINGER}",
        f"X1 vdd a out vdd sg13_hv_pmos {FINGER}",
        "X2 b b vdd vdd sg13_hv_pmos w=10u l=1u",
        "X3 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u"), SCHEMATIC)
    assert counts == {"XMA": 2, "XMB": 1}
    line = next(line for line in text.splitlines() if line.startswith("XMA "))
    # the second finger is drawn the other way round, so its source junction joins the drain's
    assert line == "XMA out a vdd vdd sg13_hv_pmos w=2e-05 as=3e-12 ad=3e-12 ps=1e-05 pd=1e-05 l=2u ng=2"
    assert "C0 out vdd 1f" in text
    assert "X3" not in text
    assert text.index("XMB") < text.index(".ends")


def test_a_finger_that_belongs_nowhere_fails():
    with pytest.raises(ValueError, match="no schematic device"):
        merge_fingers.merge(extraction(
            f"X0 out a vdd vdd sg13_hv_pmos {FINGER}", f"X1 out a vdd vdd sg13_hv_pmos {FINGER}",
            "X2 b b vdd vdd sg13_hv_pmos w=10u l=1u", "X9 out b vdd vdd sg13_hv_pmos w=10u l=1u"), SCHEMATIC)


def test_a_missing_device_fails():
    with pytest.raises(ValueError, match="no fingers of XMB"):
        merge_fingers.merge(extraction(f"X0 out a vdd vdd sg13_hv_pmos {FINGER}",
                                       f"X1 out a vdd vdd sg13_hv_pmos {FINGER}"), SCHEMATIC)


def test_fingers_that_fall_short_of_the_width_fail():
    with pytest.raises(ValueError, match="add up to"):
        merge_fingers.merge(extraction(f"X0 out a vdd vdd sg13_hv_pmos {FINGER}",
                                       "X2 b b vdd vdd sg13_hv_pmos w=10u l=1u"), SCHEMATIC)


def test_fingers_are_named_after_their_device_and_keep_their_own_lines():
    text, counts = merge_fingers.name_fingers(extraction(
        f"X0 out a vdd vdd sg13_hv_pmos {FINGER}",
        f"X1 vdd a out vdd sg13_hv_pmos {FINGER}",
        "X2 b b vdd vdd sg13_hv_pmos w=10u l=1u",
        "X3 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u"), SCHEMATIC)
    assert counts == {"XMA": 2, "XMB": 1}
    assert f"XMA out a vdd vdd sg13_hv_pmos {FINGER}" in text
    assert f"XMA_2 vdd a out vdd sg13_hv_pmos {FINGER}" in text
    assert "XMB b b vdd vdd sg13_hv_pmos w=10u l=1u" in text
    assert "X3 " not in text


def test_gather_works_on_one_subcircuit_of_a_whole_netlist():
    cell = extraction(f"XMA out a vdd vdd sg13_hv_pmos {FINGER}", f"XMA_2 vdd a out vdd sg13_hv_pmos {FINGER}",
                      "XMB b b vdd vdd sg13_hv_pmos w=10u l=1u")
    netlist = ".subckt other x y\nX0 x y vdd vdd sg13_hv_pmos w=10u l=2u\n.ends\n" + cell
    text, counts = merge_fingers.gather(netlist, SCHEMATIC, "stage")
    assert counts == {"XMA": 2, "XMB": 1}
    assert "X0 x y vdd vdd sg13_hv_pmos w=10u l=2u" in text
    assert "XMA_2" not in text and "XMA out a vdd vdd sg13_hv_pmos w=2e-05" in text
    with pytest.raises(ValueError, match="0 definitions"):
        merge_fingers.gather(netlist, SCHEMATIC, "missing")
