# headroom bench: device search, deck probes and margins

import os

import pytest

from conftest import CASES, ROOT
from okarange import headroom
from okarange.bench import BenchError, Probes, block_netlists, circuit, run_main
from okarange.netlist import Circuit, NetlistError, read_file, read_text

CASE = CASES / "headroom_blocks.spice"
EXTRACTED = CASES / "extracted_core.spice"
EXPECTED = [
    ("tia_core", "M5", ("vo", "g5", "in")),
    ("tia_core", "M1", ("g5", "ins", "vss")),
    ("bias", "vbl branch source", ("vbl", "nb1", "vdd")),
]
FIXTURE = os.path.join(ROOT, "benches", "fixture.inc")


def blocks():
    netlist = read_file(CASE)
    return Circuit(read_text("X1 vdd 0 in in vo tia_core\nX2 vdd 0 vbl nb1 bias", netlist=netlist))


def chain(netlist):
    top = headroom.CHAIN_TOP.format(fixture=FIXTURE)
    return circuit(str(ROOT), block_netlists(str(ROOT), str(netlist)), top)


def test_finds_devices_with_swapped_drain_and_continuation():
    print("M5 is written with drain and source swapped, M1 over two lines")
    units = headroom.find_units(blocks(), EXPECTED)
    assert [(unit.path, unit.swapped) for unit in units] == [
        ("x1.xm5", True), ("x1.xm1", False), ("x2.xmb3", False), ("x2.xmb3b", False)]


def test_missing_device_fails():
    print("a device that is not in the netlist must fail")
    with pytest.raises(NetlistError, match="no device M_S"):
        headroom.find_units(blocks(), EXPECTED + [("tia_core", "M_S", ("in", "vbs", "vss"))])


def test_wrong_gate_fails():
    print("a drain and source pair with another gate is no match")
    with pytest.raises(NetlistError, match="no device"):
        headroom.find_units(blocks(), [("tia_core", "M5", ("vo", "ins", "in"))])


def test_missing_block_fails():
    with pytest.raises(NetlistError, match="poststage"):
        headroom.find_units(blocks(), [("poststage", "tail", ("tail", "vbn", "vss"))])


def test_chain_probes_reach_through_the_hierarchy():
    print("schematic chain: probes run through xdut.xchain, four cases")
    flat = chain(ROOT / "spice" / "tia_core.spice")
    units = headroom.find_units(flat, headroom.SATURATED)
    lines = headroom.control_lines(flat, units, Probes(), core=False)
    text = "\n".join(lines)
    assert "@n.xdut.xchain.xcore.xm5.nsg13_lv_nmos[vdss]" in text
    assert "@n.xdut.xchain.xloop.xmc.nsg13_lv_nmos[vds]" in text
    assert "v(xdut.xchain.xcore.g5)" in text and "v(xdut.xchain.xpost.tail)" in text
    assert text.count("\nop") + text.startswith("op") == 4
    assert "alterparam ipd=250e-6" in text


def test_core_option_on_extracted_units():
    print("drawn core alone: every unit of the core, both ranges, no loop")
    top = headroom.CORE_TOP.format(sink=headroom.CORE_SINK_UA)
    netlists = block_netlists(str(ROOT), str(EXTRACTED), ("tia_core", "poststage", "bias"))
    flat = circuit(str(ROOT), netlists, top)
    core = [entry for entry in headroom.SATURATED if entry[0] == "tia_core"]
    units = headroom.find_units(flat, core)
    assert len(units) == 16
    assert units[1].probe("vds") == "@n.xcore.x1.nsg13_lv_nmos[vds]"
    assert [case[0] for case in headroom.cases(core=True)] == ["H_0uA", "L_0uA"]


def ngspice_text(units, first_vds=0.6, first_vdsat=0.15):
    # echo lines as the deck writes them, PMOS values negative
    biases = [(first_vds, first_vdsat), (0.98, 0.11), (-0.25, -0.19), (-0.65, -0.18)]
    lines = ["Circuit: okarange-tia headroom"]
    for case, *_ in headroom.cases(core=False):
        lines.append(f"probe {case}.vdd 1.2")
        lines.append(f"probe {case}.drop 320.5")
        lines.append(f"probe {case}.tail 410.0")
        for index, (vds, vdsat) in enumerate(biases[:len(units)]):
            lines.append(f"probe {case}.{index}.vds {vds}")
            lines.append(f"probe {case}.{index}.vdss {vdsat}")
    return "\n".join(lines)


def probed_units():
    flat = blocks()
    units = headroom.find_units(flat, EXPECTED)
    probes = Probes()
    for case, *_ in headroom.cases(core=False):
        probes.add(f"{case}.vdd", "0")
        probes.add(f"{case}.drop", "0")
        probes.add(f"{case}.tail", "0")
        for index, _ in enumerate(units):
            probes.add(f"{case}.{index}.vds", "0")
            probes.add(f"{case}.{index}.vdss", "0")
    return units, probes


def test_margins_known_answer():
    print("margin is |VDS| - |VDS,sat| in mV, for NMOS and PMOS")
    units, probes = probed_units()
    results = headroom.margins(probes.read(ngspice_text(units)), units, core=False)
    assert [(result[0], result[1]) for result in results] == [
        ("H", 0), ("H", 250), ("L", 0), ("L", 250)]
    range_name, current, drop, tail, rows = results[0]
    assert (drop, tail) == (320.5, 410.0)
    assert [row[-1] for row in rows] == pytest.approx([450.0, 870.0, 60.0, 470.0])


def test_margin_sign_and_scale():
    print("a device in triode shows a negative margin, not a mirrored one")
    units, probes = probed_units()
    values = probes.read(ngspice_text(units, first_vds=0.1, first_vdsat=0.2))
    assert headroom.margins(values, units, core=False)[0][4][0][-1] == pytest.approx(-100.0)


def test_false_operating_point_fails():
    print("a VDS larger than the supply means ngspice converged to a false point")
    units, probes = probed_units()
    values = probes.read(ngspice_text(units, first_vds=7.58, first_vdsat=0.1))
    with pytest.raises(BenchError, match="more than the supply"):
        headroom.margins(values, units, core=False)


def test_missing_device_line_fails():
    units, probes = probed_units()
    text = "\n".join(line for line in ngspice_text(units).splitlines()
                     if line != "probe L_250uA.3.vds -0.65")
    with pytest.raises(BenchError, match="L_250uA.3.vds"):
        probes.read(text)


def test_garbled_line_fails():
    units, probes = probed_units()
    text = ngspice_text(units).replace("probe H_0uA.1.vds 0.98", "probe H_0uA.1.vds nan-ish")
    with pytest.raises(BenchError, match="unparsed"):
        probes.read(text)


def test_main_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="must be set"):
        headroom.main([])


def test_main_exits_non_zero_on_missing_device(monkeypatch, tmp_path, capsys):
    print("a core without M5 stops the bench before ngspice, with exit code 1")
    netlist = tmp_path / "tia_core.spice"
    text = EXTRACTED.read_text().replace("vo g5 in vss", "vo g5 in_open vss")
    netlist.write_text(text.replace("in g5 vo vss", "in_open g5 vo vss"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr("sys.argv", ["headroom", "--core"])
    with pytest.raises(SystemExit) as stop:
        run_main("headroom", headroom.main)
    assert stop.value.code == 1
    assert "no device M5" in capsys.readouterr().err


def test_every_amplifier_device_is_found_in_the_lane():
    print("lane schematic: every saturated device of the amplifier, once a unit")
    top = headroom.CHAIN_TOP.format(fixture=os.path.join(ROOT, "benches", "lane_fixture.inc"))
    blocks = ("tia_core", "poststage", "offset_loop", "bias", "limamp")
    flat = circuit(str(ROOT), block_netlists(str(ROOT), str(ROOT / "spice" / "limamp.spice"), blocks),
                   top)
    units = headroom.find_units(flat, headroom.AMPLIFIER)
    print(f"{len(units)} units of {len(headroom.AMPLIFIER)} devices")
    assert len(units) == len(headroom.AMPLIFIER)
    assert all(unit.path.startswith("xdut.xchain.xla.") for unit in units)
