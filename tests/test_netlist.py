# netlist reading: units by terminal nets, capacitor sums, broken files

import os

import pytest

from conftest import CASES, ROOT
from okarange.bench import block_netlists, circuit
from okarange.netlist import (Circuit, NetlistError, capacitance_sums, parse_value, read_file,
                              read_text, total)

EXTRACTED = CASES / "extracted_core.spice"
TOP = "XDUT vdd 0 in in inr inr rng_h pd vbs vbl vo vr tia_core"


def extracted():
    return Circuit(read_text(TOP, netlist=read_file(EXTRACTED)))


@pytest.mark.parametrize("text, value", [
    ("12.4f", 12.4e-15), ("3.6e-15", 3.6e-15), ("0.9fF", 0.9e-15), ("2.5p", 2.5e-12),
    ("1meg", 1e6), ("10", 10.0), ("-1u", -1e-6), ("4.7K", 4.7e3), (".5m", 0.5e-3)])
def test_spice_numbers(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3f", "", "f12"])
def test_bad_numbers_fail(text):
    with pytest.raises(NetlistError, match="not a SPICE number"):
        parse_value(text)


def test_extracted_units_with_swapped_diffusions():
    print("four units each of M5, M1 and M_S, some with drain and source swapped")
    flat = extracted()
    found = {label: flat.units("tia_core", label, *nets) for label, nets in (
        ("M5", ("vo", "g5", "in")), ("M1", ("g5", "ins", "vss")), ("M_S", ("in", "vbs", "vss")))}
    assert [unit.path for unit in found["M5"]] == ["xdut.x0", "xdut.x1", "xdut.x2", "xdut.x3"]
    assert [unit.swapped for unit in found["M5"]] == [False, True, False, True]
    assert [unit.swapped for unit in found["M1"]] == [False, True, False, False]
    assert [unit.swapped for unit in found["M_S"]] == [False, True, False, False]

    # junctions follow the wiring, so a swapped unit's diffusion on in is its drain
    assert found["M5"][0].junction("in") == "@n.xdut.x0.nsg13_lv_nmos[cjs]"
    assert found["M5"][1].junction("in") == "@n.xdut.x1.nsg13_lv_nmos[cjd]"
    assert total(found["M1"][:2], "ids") == ("(@n.xdut.x4.nsg13_lv_nmos[ids] + "
                                            "@n.xdut.x5.nsg13_lv_nmos[ids])")


def test_extracted_capacitance_sums():
    print("C elements on in and g5: grounded totals, bridge, in-to-ins dropped, inline comment")
    flat = extracted()
    g5 = flat.node("tia_core", "g5")
    assert g5 == "xdut.g5"
    capacitors = flat.capacitors(["in", g5])
    assert [placed.path for placed in capacitors] == [
        "xdut.c0", "xdut.c1", "xdut.c2", "xdut.c3", "xdut.c5", "xdut.c6", "xdut.cw9", "xdut.c10"]
    on_in, on_g5, bridge = capacitance_sums(capacitors, "in", g5)
    assert on_in == pytest.approx(12.4e-15 + 2.0e-15 + 0.4e-15, rel=1e-12)
    assert on_g5 == pytest.approx(3.1e-15 + 1.5e-15 + 0.2e-15, rel=1e-12)
    assert bridge == pytest.approx(0.85e-15, rel=1e-12)
    assert capacitors[0].probe("capacitance") == "@c.xdut.c0[capacitance]"
    with pytest.raises(NetlistError, match="no net g6"):
        flat.node("tia_core", "g6")


def committed_wire_loads_on(net):
    # the committed wire loads of tia_chain that touch one net, in farads
    values = {}
    for line in (ROOT / "spice" / "tia_wires.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XCW_") and net in words[1:3]:
            values[words[0].lower()] = parse_value(words[4].removeprefix("c="))
    assert values, f"no committed wire load on {net}"
    return values


def test_chain_capacitors_and_photodiode():
    print("closed chain: bench photodiode and the wire loads between blocks count on in")
    top = f".include {os.path.join(ROOT, 'benches', 'fixture.inc')}\n.param rng=1\n"
    flat = circuit(str(ROOT), block_netlists(str(ROOT), str(EXTRACTED)), top)
    g5 = flat.node("tia_core", "g5")
    assert g5 == "xdut.xchain.xcore.g5"
    capacitors = flat.capacitors(["in", g5])
    paths = [placed.path for placed in capacitors]
    wires = committed_wire_loads_on("in")
    print(f"wire loads on in: {wires}")
    assert "cpd" in paths and "xdut.xchain.xcw_in_vss" in paths
    assert set(f"xdut.xchain.{name}" for name in wires) <= set(paths)
    assert capacitors[paths.index("xdut.xchain.xcw_in_vss")].probe("x") == \
        "@c.xdut.xchain.xcw_in_vss.c1[x]"
    on_in, on_g5, bridge = capacitance_sums(capacitors, "in", g5)
    assert on_in == pytest.approx(250e-15 + sum(wires.values()) + 12.4e-15 + 2.0e-15 + 0.4e-15,
                                  rel=1e-12)
    assert (on_g5, bridge) == (pytest.approx(4.8e-15), pytest.approx(0.85e-15))


def test_an_include_inside_a_subcircuit_adds_to_it(tmp_path):
    (tmp_path / "loads.spice").write_text("* loads\nC1 a vss 2f\n")
    (tmp_path / "top.spice").write_text(".subckt s a vss\n.include loads.spice\nC2 a vss 1f\n.ends\n"
                                        "X1 n 0 s\n")
    netlist = read_file(tmp_path / "top.spice")
    assert [element.name for element in netlist.subckts["s"].elements] == ["c1", "c2"]


@pytest.mark.parametrize("included", [".ends\n", ".subckt t b\n.ends\n"])
def test_an_include_cannot_close_or_open_a_subcircuit_inside_one(tmp_path, included):
    (tmp_path / "loads.spice").write_text(included)
    (tmp_path / "top.spice").write_text(".subckt s a\n.include loads.spice\n.ends\n")
    with pytest.raises(NetlistError, match="no .subckt open in this file|.subckt inside s"):
        read_file(tmp_path / "top.spice")


def test_m_elements_and_c_parameter():
    text = """.subckt core d g s b
M0 d g s b nch w=1u l=0.1u
+ ad=1p
C0 d s c=2.2f
.ends
X1 n1 n2 0 0 core
"""
    flat = Circuit(read_text(text))
    unit = flat.units("core", "M0", "d", "g", "s")[0]
    assert unit.probe("gm") == "@m.x1.m0[gm]"
    assert flat.capacitors(["n1"])[0].element.value == pytest.approx(2.2e-15)


def test_garbled_transistor_fails():
    with pytest.raises(NetlistError, match="needs 4 nets"):
        read_file(CASES / "garbled_core.spice")


def test_truncated_netlist_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        read_file(CASES / "truncated_core.spice")


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nC1 x vss\n.ends", "without a value"),
    (".subckt a x\nC1 x vss 1.2.3f\n.ends", "without a value"),
    (".subckt a x\n#bad x y\n.ends", "unparsed"),
    (".ends", "no .subckt open in this file"),
    ("+ w=1u", "continuation"),
    (".include missing_file.spice", "not found"),
    (".subckt a x y\n.ends\nX1 n a", "1 nets for 2 ports"),
    (".subckt a x\n.ends\n.subckt a y\n.ends", "defined twice"),
])
def test_broken_lines_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        Circuit(read_text(text, "case"))
