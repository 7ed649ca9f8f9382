import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from reduce import reduce, value  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B OUT VSS
X0 OUT A VSS VSS sg13_lv_nmos w=1u l=0.5u
X1 A B VSS rppd l=78u w=0.5u
Cw0 A OUT 2e-15
Cw1 B OUT 1e-16
Cw2 VSS net_body 6e-15
Cw3 A net_body 4e-17
Cw4 B net_body 2e-17
Cw5 OUT VSS 3e-15
Cw6 net_body OUT 1e-18
Rfloat0 net_body 0 1e15
.ends cell""".splitlines()


def loads(lines):
    return {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cg")}


def test_body_goes_to_the_resistor_ends():
    reduced = loads(reduce(NETLIST))
    body = 6e-15 + 4e-17 + 2e-17 + 1e-18
    # A and B couple most to the body, so each takes half of it; OUT only its own loads
    assert reduced["A"] == pytest.approx(body / 2)
    assert reduced["B"] == pytest.approx(body / 2 + 1e-16)
    assert reduced["OUT"] == pytest.approx(3e-15 + 1e-16)


def test_large_coupling_kept_small_one_grounded():
    reduced = reduce(NETLIST)
    couplings = [line.split() for line in reduced if line.startswith("Cc")]
    assert [(words[1], words[2]) for words in couplings] == [("A", "OUT")]
    assert float(couplings[0][3]) == pytest.approx(2e-15)
    assert not any("net_body" in line or "Rfloat" in line for line in reduced)


def test_threshold_both_ways():
    # with a threshold above 2 fF the A-OUT coupling becomes a load on both nets
    reduced = loads(reduce(NETLIST, coupling=3e-15))
    assert reduced["OUT"] == pytest.approx(3e-15 + 1e-16 + 2e-15)


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        reduce(NETLIST[:4] + ["Cw9 A OUT"] + NETLIST[4:])
    with pytest.raises(ValueError):
        reduce(NETLIST[:4] + ["Cw9 A OUT 2x"] + NETLIST[4:])
    with pytest.raises(ValueError):
        reduce([line for line in NETLIST if not line.startswith(".ends")])


def test_tied_piece_on_a_device_fails():
    with pytest.raises(ValueError):
        reduce(NETLIST[:2] + ["X9 net_body A VSS VSS sg13_lv_nmos w=1u l=1u"] + NETLIST[2:])


def test_value_units():
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("2e-15") == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        value("fF")


FINGERS = """* cell, extracted by Magic
.subckt cell A B OUT VSS
X0 OUT A VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.5u
X1 OUT A VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u
X2 VSS A OUT VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u
X3 OUT A VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u
X4 A B VSS rppd l=78u w=0.5u
X5 A B VSS rppd l=78u w=0.5u
.ends cell""".splitlines()


def test_identical_fingers_take_a_multiplier():
    devices = [line for line in reduce(FINGERS) if line.startswith("X")]
    # X1 and X3 are the same finger; the end finger X0, the flipped X2 and the resistors stay
    assert "X1 OUT A VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u m=2" in devices
    assert len(devices) == 5
    assert not any(line.startswith("X3") for line in devices)
    assert sum(line.startswith(("X0", "X2", "X4", "X5")) for line in devices) == 4


def test_a_given_multiplier_fails():
    with pytest.raises(ValueError):
        reduce(FINGERS[:2] + ["X9 OUT A VSS VSS sg13_lv_nmos w=1u l=0.5u m=2"] + FINGERS[2:])
