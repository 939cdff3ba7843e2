# Input stage: R_in and input pole, equations against .ac

import os

import numpy as np

from okarange.bench import (BenchError, Probes, block_netlists, circuit, deck_text, environment,
                            progress, run_main, run_ngspice)
from okarange.netlist import capacitance_sums
from okarange.rawfile import RawFileError, read_raw

DEVICES = {
    "m5": ("tia_core", "M5", ("vo", "g5", "in")),
    "m1": ("tia_core", "M1", ("g5", "ins", "vss")),
    "ms": ("tia_core", "M_S", ("in", "vbs", "vss")),
    "mc": ("offset_loop", "M_C", ("in", "gate", "vss")),
}

# quantities read from every unit, and the local net whose junction each device adds
QUANTITIES = {
    "m5": ("ids", "gm", "gmb", "gds", "cgg", "cgs", "csg", "css", "cgsol", "cgdol"),
    "m1": ("ids", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgsol", "cgdol"),
    "ms": ("cdd", "cgdol"),
    "mc": ("cdd", "cgdol"),
}
JUNCTIONS = {"m5": "in", "m1": "g5", "ms": "in", "mc": "in"}

REFERENCE_HZ = 10e6
TOP = """\
.include {fixture}
.param rng=1
Ipd vdd in dc 50u ac 1
"""


def probe_lines(flat, units, capacitors, probes):
    # PSP gives intrinsic and overlap values in its conduction frame, which here is the listed
    # drain and source for every unit, but junctions at the terminals as wired. A unit drawn
    # with drain and source swapped therefore needs only its junction picked by net.
    lines = []
    for device, device_units in units.items():
        for index, unit in enumerate(device_units):
            for quantity in QUANTITIES[device]:
                lines += probes.add(f"{device}.{index}.{quantity}", unit.probe(quantity))
            lines += probes.add(f"{device}.{index}.junction", unit.junction(JUNCTIONS[device]))

    # capacitors as simulated, so that the corner's wire scaling is in
    for placed in capacitors:
        lines += probes.add(f"cap.{placed.path}", placed.probe("capacitance"))

    # node voltages for R_B and R_L
    for key, node in (("vdd", "vdd"), ("g5", flat.node("tia_core", "g5")),
                      ("vo", flat.node("tia_core", "vo"))):
        lines += probes.add(f"v.{key}", f"v({node})")
    return lines


def unit_sum(values, units, device, quantity):
    return sum(values[f"{device}.{index}.{quantity}"] for index in range(len(units[device])))


def check_capacitors(values, capacitors):
    # plain C elements must simulate at the value the netlist gives them
    for placed in capacitors:
        if placed.element.name.startswith("c"):
            simulated = values[f"cap.{placed.path}"]
            if abs(simulated - placed.element.value) > 1e-4 * abs(placed.element.value):
                raise BenchError(f"{placed.path}: netlist gives {placed.element.value:.4g} F, "
                                 f"ngspice {simulated:.4g} F")


def stage(values, units, capacitors, in_node, g5_node):
    def total(device, quantity):
        return unit_sum(values, units, device, quantity)

    # conductances and the booster loop
    gm5, gmb5, gds5 = total("m5", "gm"), total("m5", "gmb"), total("m5", "gds")
    gm1, gds1 = total("m1", "gm"), total("m1", "gds")
    rb = (values["v.vdd"] - values["v.g5"]) / total("m1", "ids")
    rl = (values["v.vdd"] - values["v.vo"]) / total("m5", "ids")
    gb = 1 / rb + gds1
    boost = gm1 / gb

    # R_in = (1 + gds5 R_L) / (gm5 (1 + gm1/gB) + gmb5 + gds5), the body term not boosted
    rin = (1 + gds5 * rl) / (gm5 * (1 + boost) + gmb5 + gds5)

    # wiring and photodiode from the netlists
    simulated = {placed.path: values[f"cap.{placed.path}"] for placed in capacitors}
    wire_in, wire_g5, bridge = capacitance_sums(capacitors, in_node, g5_node, simulated)

    # charge derivatives at in and g5 (cXY = -dQX/dVY), overlaps kept apart by the model
    ovl5s, ovl5d = total("m5", "cgsol"), total("m5", "cgdol")
    ovl1s, ovl1d = total("m1", "cgsol"), total("m1", "cgdol")
    cm5 = total("m5", "junction") + total("m5", "css")
    cm1 = total("m1", "cgg") + ovl1s + ovl1d
    cms = total("ms", "junction") + total("ms", "cdd") + total("ms", "cgdol")
    cmc = total("mc", "junction") + total("mc", "cdd") + total("mc", "cgdol")
    cin = wire_in + bridge + cm5 + ovl5s + cm1 + cms + cmc
    cg5 = (wire_g5 + bridge + total("m5", "cgg") + ovl5s + ovl5d + total("m1", "junction")
           + total("m1", "cdd") + ovl1d)
    cforward = total("m5", "cgs") + ovl5s + total("m1", "cdg") + ovl1d + bridge
    creverse = total("m5", "csg") + ovl5s + total("m1", "cgd") + ovl1d + bridge
    return {
        "gm5": gm5, "gmb5": gmb5, "gds5": gds5, "gm1": gm1, "rb": rb, "rl": rl, "gb": gb,
        "boost": boost, "rin": rin, "wire_in": wire_in, "wire_g5": wire_g5, "bridge": bridge,
        "cin": cin, "cg5": cg5, "cforward": cforward, "creverse": creverse,
        "gs": (gm5 + gmb5 + gds5) / (1 + gds5 * rl), "gf": gm5 / (1 + gds5 * rl),
    }


def output_coupling(values, capacitors, in_node, g5_node, vo_node):
    # counted as grounded by the model, though vo moves against in
    pairs = ({in_node, vo_node}, {g5_node, vo_node})
    return sum(values[f"cap.{placed.path}"] for placed in capacitors
               if set(placed.nodes) in pairs)


def model_impedance(frequency, figures):
    # two-node model of in and g5
    s = 2j * np.pi * np.asarray(frequency)
    a11 = s * figures["cin"] + figures["gs"]
    a12 = -(s * figures["creverse"] + figures["gf"])
    a21 = figures["gm1"] - s * figures["cforward"]
    a22 = s * figures["cg5"] + figures["gb"]
    return a22 / (a11 * a22 - a12 * a21)


def pole(frequency, magnitude):
    # first fall through 1/sqrt(2) of the reference above the reference, linear in frequency
    reference = np.interp(REFERENCE_HZ, frequency, magnitude)
    edge = reference / np.sqrt(2)
    for index in range(1, len(frequency)):
        if frequency[index] <= REFERENCE_HZ:
            continue
        if magnitude[index - 1] >= edge > magnitude[index]:
            share = (magnitude[index - 1] - edge) / (magnitude[index - 1] - magnitude[index])
            return frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
    raise BenchError(f"|Z| never falls to {edge:.4g} ohm above {REFERENCE_HZ:.3g} Hz")


def photodiode(capacitors, in_node):
    found = [placed for placed in capacitors if not placed.parent and in_node in placed.nodes]
    if len(found) != 1:
        raise BenchError(f"expected one photodiode capacitor on {in_node} in the bench, "
                         f"found {len(found)}")
    return found[0]


def main():
    root, run_dir, netlist, header = environment()
    top = TOP.format(fixture=os.path.join(root, "benches", "fixture.inc"))
    netlists = block_netlists(root, netlist)
    flat = circuit(root, netlists, top)

    # find the units and every capacitor on in and g5
    units = {device: flat.units(block, label, *nets) for device, (block, label, nets)
             in DEVICES.items()}
    in_node, g5_node = flat.node("tia_core", "in"), flat.node("tia_core", "g5")
    capacitors = flat.capacitors([in_node, g5_node])
    diode = photodiode(capacitors, in_node)
    for device, device_units in units.items():
        swapped = sum(unit.swapped for unit in device_units)
        progress("rgc", f"{DEVICES[device][1]}: {len(device_units)} units, {swapped} swapped")
    progress("rgc", f"{len(capacitors)} capacitors on {in_node} and {g5_node}")

    # operating point, then .ac into a raw file
    probes = Probes()
    raw = os.path.join(run_dir, "rgc_ac.raw")
    control = ["op"] + probe_lines(flat, units, capacitors, probes)
    control += ["ac dec 100 1meg 100g", f"write {raw} v(in)"]
    output = run_ngspice(deck_text("okarange-tia input stage", header, netlists, top, control),
                         run_dir, "rgc", root)
    values = probes.read(output)
    check_capacitors(values, capacitors)
    figures = stage(values, units, capacitors, in_node, g5_node)
    coupling = output_coupling(values, capacitors, in_node, g5_node, flat.node("tia_core", "vo"))

    # the same from the transistors, photodiode taken off for R_in
    try:
        data = read_raw(raw)
        frequency = np.real(data["frequency"])
        zin = data["v(in)"]
    except (RawFileError, KeyError) as error:
        raise BenchError(f"no .ac result: {error}") from None
    if not np.all(np.isfinite(zin)):
        raise BenchError("the .ac result holds non-finite values")
    cpd = values[f"cap.{diode.path}"]
    zamp = zin / (1 - zin * 2j * np.pi * frequency * cpd)
    rin_ac = float(np.interp(REFERENCE_HZ, frequency, np.abs(zamp)))
    fin_ac = pole(frequency, np.abs(zin))
    fin_eq = pole(frequency, np.abs(model_impedance(frequency, figures)))

    # print the figures and the agreement
    for name, value in (("gm5_ms", 1e3 * figures["gm5"]), ("gmb5_ms", 1e3 * figures["gmb5"]),
                        ("gds5_ms", 1e3 * figures["gds5"]), ("gm1_ms", 1e3 * figures["gm1"]),
                        ("rb_ohm", figures["rb"]), ("rl_ohm", figures["rl"]),
                        ("boost", figures["boost"]), ("cin_wire_ff", 1e15 * figures["wire_in"]),
                        ("cg5_wire_ff", 1e15 * figures["wire_g5"]),
                        ("cbridge_ff", 1e15 * figures["bridge"]), ("cvo_ff", 1e15 * coupling),
                        ("cin_ff", 1e15 * figures["cin"]),
                        ("cg5_ff", 1e15 * figures["cg5"]),
                        ("cforward_ff", 1e15 * figures["cforward"]),
                        ("creverse_ff", 1e15 * figures["creverse"]),
                        ("rin_eq_ohm", figures["rin"]), ("rin_ac_ohm", rin_ac),
                        ("fin_eq_ghz", fin_eq / 1e9), ("fin_ac_ghz", fin_ac / 1e9),
                        ("rin_error_pct", 100 * abs(figures["rin"] - rin_ac) / rin_ac),
                        ("fin_error_pct", 100 * abs(fin_eq - fin_ac) / fin_ac)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_main("rgc", main)
