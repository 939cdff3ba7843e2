# headroom bench: device search and margins

import pytest

from conftest import CASES
from okarange import headroom
from okarange.headroom import HeadroomError, find_devices, parse_output, read_subckts

CASE = CASES / "headroom_blocks.spice"
EXPECTED = [
    ("tia_core", "M5", ("vo", "g5", "in")),
    ("tia_core", "M1", ("g5", "ins", "vss")),
    ("bias", "vbl branch source", ("vbl", "nb1", "vdd")),
]


def devices():
    return find_devices(read_subckts(CASE), EXPECTED)


def test_finds_devices_with_swapped_drain_and_continuation():
    print("M5 is written with drain and source swapped, M1 over two lines")
    names = [(block, name, model) for block, label, name, model in devices()]
    assert names == [("tia_core", "xm5", "sg13_lv_nmos"), ("tia_core", "xm1", "sg13_lv_nmos"),
                     ("bias", "xmb3", "sg13_lv_pmos"), ("bias", "xmb3b", "sg13_lv_pmos")]


def test_missing_device_fails():
    print("a device that is not in the netlist must fail")
    with pytest.raises(HeadroomError, match="no device M_S"):
        find_devices(read_subckts(CASE), EXPECTED + [("tia_core", "M_S", ("in", "vbs", "vss"))])


def test_wrong_gate_fails():
    print("a drain and source pair with another gate is no match")
    with pytest.raises(HeadroomError, match="no device"):
        find_devices(read_subckts(CASE), [("tia_core", "M5", ("vo", "ins", "in"))])


def test_missing_block_fails():
    with pytest.raises(HeadroomError, match="poststage"):
        find_devices(read_subckts(CASE), [("poststage", "tail", ("tail", "vbn", "vss"))])


def ngspice_text(first_vds=0.6, first_vdsat=0.15):
    # echo lines as the deck writes them, PMOS values negative
    lines = ["Circuit: okarange-tia headroom"]
    for range_name in ("H", "L"):
        lines.append(f"node {range_name} 320.5 410.0")
        lines.append(f"device {range_name} 0 {first_vds} {first_vdsat}")
        lines.append(f"device {range_name} 1 0.98 0.11")
        lines.append(f"device {range_name} 2 -0.25 -0.19")
        lines.append(f"device {range_name} 3 -0.65 -0.18")
    return "\n".join(lines)


def test_margins_known_answer():
    print("margin is |VDS| - |VDS,sat| in mV, for NMOS and PMOS")
    results = parse_output(ngspice_text(), devices())
    assert [result[0] for result in results] == ["H", "L"]
    range_name, drop, tail, rows = results[0]
    assert (drop, tail) == (320.5, 410.0)
    margins = [row[-1] for row in rows]
    assert margins == pytest.approx([450.0, 870.0, 60.0, 470.0])


def test_margin_sign_and_scale():
    print("a device in triode shows a negative margin, not a mirrored one")
    rows = parse_output(ngspice_text(first_vds=0.1, first_vdsat=0.2), devices())[0][3]
    assert rows[0][-1] == pytest.approx(-100.0)


def test_missing_device_line_fails():
    text = "\n".join(line for line in ngspice_text().splitlines() if line != "device L 3 -0.65 -0.18")
    with pytest.raises(HeadroomError, match="range L"):
        parse_output(text, devices())


def test_missing_range_fails():
    text = "\n".join(line for line in ngspice_text().splitlines() if not line.startswith("node L"))
    with pytest.raises(HeadroomError, match="range L"):
        parse_output(text, devices())


def test_garbled_line_fails():
    text = ngspice_text().replace("device H 1 0.98 0.11", "device H 1 0.98 nan-ish")
    with pytest.raises(HeadroomError, match="unparsed"):
        parse_output(text, devices())


def test_main_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(HeadroomError, match="must be set"):
        headroom.main()
