# input-stage bench: model, pole search and ngspice failures

import numpy as np
import pytest

from conftest import CASES
from okarange import rgc
from okarange.bench import BenchError, Probes, check_log, run_ngspice
from okarange.netlist import Circuit, read_file, read_text

FREQUENCY = np.logspace(6, 11, 501)


def figures(**changes):
    values = {"cin": 500e-15, "cg5": 200e-15, "cforward": 0.0, "creverse": 0.0,
              "gs": 0.05, "gf": 0.0, "gm1": 0.0, "gb": 1e-3}
    values.update(changes)
    return values


def test_single_pole_known_answer():
    print("with the bridge terms gone the model is 1/(gs + s cin)")
    impedance = rgc.model_impedance(FREQUENCY, figures())
    assert abs(impedance[0]) == pytest.approx(20.0, rel=1e-3)
    expected = 0.05 / (2 * np.pi * 500e-15)
    assert rgc.pole(FREQUENCY, np.abs(impedance)) == pytest.approx(expected, rel=2e-3)


def test_booster_lowers_the_input_resistance():
    print("gm1 through the bridge divides the low-frequency impedance by 1 + gm1/gb")
    plain = abs(rgc.model_impedance([1e6], figures(gf=0.01))[0])
    boosted = abs(rgc.model_impedance([1e6], figures(gf=0.01, gm1=4e-3))[0])
    assert 1 / boosted == pytest.approx(1 / plain + 0.01 * 4, rel=1e-3)


def test_no_pole_in_range_fails():
    with pytest.raises(BenchError, match="never falls"):
        rgc.pole(FREQUENCY, np.ones_like(FREQUENCY))


def test_stage_sums_units_and_wiring():
    print("two M5 units, extracted wiring with a bridge into cin, cg5 and both bridge terms")
    flat = Circuit(read_text("XDUT vdd 0 in in inr inr rng_h pd vbs vbl vo vr tia_core",
                             netlist=read_file(CASES / "extracted_core.spice")))
    units = {device: flat.units(block, label, *nets)
             for device, (block, label, nets) in rgc.DEVICES.items() if device != "mc"}
    units["mc"] = units["ms"][:1]
    capacitors = flat.capacitors(["in", "xdut.g5"])
    values = {"v.vdd": 1.2, "v.g5": 0.88, "v.vo": 1.0}
    for device, device_units in units.items():
        for index, _ in enumerate(device_units):
            for quantity in rgc.QUANTITIES[device] + ("junction",):
                values[f"{device}.{index}.{quantity}"] = 0.0
    for index in range(4):
        values[f"m5.{index}.ids"] = 0.25e-3
        values[f"m5.{index}.gm"] = 3e-3
        values[f"m1.{index}.ids"] = 0.1e-3
        values[f"m1.{index}.gm"] = 1.5e-3
    for placed in capacitors:
        values[f"cap.{placed.path}"] = placed.element.value
    stage = rgc.stage(values, units, capacitors, "in", "xdut.g5")
    assert stage["rb"] == pytest.approx(800.0)
    assert stage["rl"] == pytest.approx(200.0)
    assert stage["gm5"] == pytest.approx(12e-3)
    assert stage["rin"] == pytest.approx(1 / (12e-3 * (1 + 6e-3 * 800)))
    assert stage["cin"] == pytest.approx(14.8e-15 + 0.85e-15, rel=1e-9)
    assert stage["cg5"] == pytest.approx(4.8e-15 + 0.85e-15, rel=1e-9)
    assert stage["cforward"] == stage["creverse"] == pytest.approx(0.85e-15, rel=1e-9)
    assert rgc.output_coupling(values, capacitors, "in", "xdut.g5", "xdut.vo") == pytest.approx(
        0.4e-15)


def test_capacitor_value_mismatch_fails():
    flat = Circuit(read_text("C1 in 0 12.4f"))
    with pytest.raises(BenchError, match="netlist gives"):
        rgc.check_capacitors({"cap.c1": 1.24e-14 * 1.01}, flat.capacitors(["in"]))


def test_truncated_ngspice_output_fails():
    probes = Probes()
    probes.add("h.gm", "1")
    probes.add("h.gds", "2")
    with pytest.raises(BenchError, match="no value from ngspice for h.gds"):
        probes.read("probe h.gm 0.011\n")
    with pytest.raises(BenchError, match="unparsed"):
        probes.read("probe h.gm 0.011\nprobe h.gd")
    with pytest.raises(BenchError, match="unparsed"):
        probes.read("probe h.gm 0.011 0.012\nprobe h.gds 1")


@pytest.mark.parametrize("log", [
    "Error: no such device or model name n.xdut.xm5.nsg13_lv_nmos",
    "doAnalyses: iteration limit reached\nop simulation(s) aborted",
    "Warning: source stepping failed\nNote: Transient op finished successfully",
])
def test_ngspice_failure_messages(log):
    with pytest.raises(BenchError, match="ngspice failed"):
        check_log("Circuit: x\n" + log + "\n", "run.log")


SOLVED = ("Warning: singular matrix:  check node xdut.x1.n\n\nNote: Starting dynamic gmin stepping\n"
          "Note: Dynamic gmin stepping completed\n")


def test_a_singular_matrix_solved_by_stepping_passes():
    check_log("Circuit: x\nprobe h.vos 0.003\n" + SOLVED, "run.log")


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node n\nNote: Starting dynamic gmin stepping\n"
    "Warning: singular matrix:  check node n\nWarning: Dynamic gmin stepping failed\n",
    "Warning: singular matrix:  check node n\nNo. of Data Rows : 1\n" + SOLVED,
    SOLVED + "Warning: singular matrix:  check node m\n",
])
def test_a_singular_matrix_left_unsolved_fails(log):
    with pytest.raises(BenchError, match="singular matrix"):
        check_log("Circuit: x\n" + log, "run.log")


def test_a_node_held_by_capacitors_fails(tmp_path):
    print("an operating point with a node held only by capacitors fails the run")
    deck = ("capacitor node\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 1k\nC1 b c 1p\nC2 c 0 1p\n"
            ".control\nop\nprint v(c)\n.endc\n.end\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        run_ngspice(deck, str(tmp_path), "capacitor_node", str(tmp_path))


def test_failed_ngspice_run_raises(tmp_path):
    print("a deck that probes a device that is not there fails the run")
    deck = "probe\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet x = @m1[gm]\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice failed"):
        run_ngspice(deck, str(tmp_path), "failing", str(tmp_path))
