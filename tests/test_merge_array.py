import pytest

from tools import merge_array

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.option seed=1
"""
MISMATCH_HEADER = HEADER.replace("mos_tt", "mos_tt_mismatch")
UNIT = "sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=50u pre_layout=0"


def array(counts, odd=None):
    """A small extracted array: counts units on each drain net, one line of odd sizes if asked."""
    lines = [".subckt dac_array mref ped b0 b1 b2 b3 b4 b5 b6 b7 vss"]
    number = 0
    for drain, count in counts.items():
        gate = "mref"
        for _ in range(count):
            lines.append(f"X{number} {drain} {gate} vss vss {UNIT}")
            number += 1
    if odd:
        lines.append(f"X{number} {odd}")
    lines += ["Cw0 b0 b1 5.2e-14", ".ends dac_array", ".subckt other a b", "X0 a b vss vss " + UNIT, ".ends"]
    return "\n".join(lines) + "\n"


def test_each_bit_becomes_one_device_with_its_count():
    text, counts = merge_array.merge_units(array({"mref": 4, "b7": 3, "b0": 1}))
    assert counts == {"mref": 4, "b7": 3, "b0": 1}
    body = text.split(".ends dac_array")[0]
    assert f"X0 mref mref vss vss {UNIT} m=4" in body
    assert f"X4 b7 mref vss vss {UNIT} m=3" in body
    assert f"X7 b0 mref vss vss {UNIT} m=1" in body
    assert "Cw0 b0 b1 5.2e-14" in body
    # the other subcircuit is left alone
    assert text.count(" m=") == 3


def test_schematic_counts_pass_and_say_so():
    text, said = merge_array.merged_for_run(HEADER, array(merge_array.UNITS))
    assert said.startswith("merged array: mref 256, ped 64, b0 1,")
    assert text.count(" m=") == 10


def test_a_mismatch_header_is_refused():
    with pytest.raises(ValueError, match="mismatch"):
        merge_array.merged_for_run(MISMATCH_HEADER, array(merge_array.UNITS))


def test_a_unit_with_other_sizes_is_refused():
    odd = f"b7 mref vss vss {UNIT.replace('w=2u', 'w=2.2u')}"
    with pytest.raises(ValueError, match="units on b7 differ"):
        merge_array.merge_units(array({"mref": 2, "b7": 2}, odd=odd))


def test_a_unit_on_another_gate_is_refused():
    odd = f"b7 ped vss vss {UNIT}"
    with pytest.raises(ValueError, match="units on b7 differ"):
        merge_array.merge_units(array({"b7": 2, "mref": 1}, odd=odd))


def test_a_unit_missing_from_a_bit_is_refused():
    counts = dict(merge_array.UNITS, b7=127)
    with pytest.raises(ValueError, match="not the schematic's"):
        merge_array.merged_for_run(HEADER, array(counts))


def test_a_netlist_without_the_array_fails():
    with pytest.raises(ValueError, match="0 definitions"):
        merge_array.merge_units(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="no .ends"):
        merge_array.merge_units(".subckt dac_array a b\nX0 a b vss vss " + UNIT + "\n")
