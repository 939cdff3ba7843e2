# Saturation headroom of every biased device

import argparse
import os

from okarange.bench import (BenchError, Probes, block_netlists, circuit, deck_text, environment,
                            progress, run_main, run_ngspice)

# devices meant to be saturated, found by their drain, gate and source nets
SATURATED = [
    ("tia_core", "M5", ("vo", "g5", "in")),
    ("tia_core", "M1", ("g5", "ins", "vss")),
    ("tia_core", "M_S", ("in", "vbs", "vss")),
    ("tia_core", "M5 replica", ("vr", "g5r", "inr")),
    ("tia_core", "M1 replica", ("g5r", "inrs", "vss")),
    ("tia_core", "M_S replica", ("inr", "vbs", "vss")),
    ("tia_core", "I_C0/4 sink", ("inr", "vbl", "vss")),
    ("poststage", "pair, vo side", ("outn", "vo", "tail")),
    ("poststage", "pair, vr side", ("outp", "vrf", "tail")),
    ("poststage", "tail", ("tailm", "vbn", "vss")),
    ("offset_loop", "OTA pair, diode side", ("mirror", "inn", "tail")),
    ("offset_loop", "OTA pair, output side", ("ota", "inp", "tail")),
    ("offset_loop", "OTA mirror output", ("ota", "mirror", "vdd")),
    ("offset_loop", "OTA tail", ("tailm", "vbl", "vss")),
    ("offset_loop", "M_P", ("diode", "ota", "psrc")),
    ("offset_loop", "M_C", ("in", "gate", "vss")),
    ("bias", "vbl branch sink", ("nb1", "ibias", "stack4")),
    ("bias", "vbl branch source", ("vbl", "nb1", "vbsrc")),
]
# the amplifier's devices meant to be saturated, in the lane
AMPLIFIER = [
    ("limamp", "stage 1 pair, x1n side", ("x1n", "inp", "tail1a")),
    ("limamp", "stage 1 pair, x1p side", ("x1p", "inn", "tail1a")),
    ("limamp", "stage 1 feedback pair, y1p side", ("y1p", "x1n", "tail1b")),
    ("limamp", "stage 1 feedback pair, y1n side", ("y1n", "x1p", "tail1b")),
    ("limamp", "stage 1 tail A", ("tail1am", "vbtail", "vss")),
    ("limamp", "stage 1 tail B", ("tail1bm", "vbtail", "vss")),
    ("limamp", "stage 2 pair, x2n side", ("x2n", "y1p", "tail2a")),
    ("limamp", "stage 2 pair, x2p side", ("x2p", "y1n", "tail2a")),
    ("limamp", "stage 2 feedback pair, y2p side", ("y2p", "x2n", "tail2b")),
    ("limamp", "stage 2 feedback pair, y2n side", ("y2n", "x2p", "tail2b")),
    ("limamp", "stage 2 tail A", ("tail2am", "vbtail", "vss")),
    ("limamp", "stage 2 tail B", ("tail2bm", "vbtail", "vss")),
    ("limamp", "stage 3 pair, x3n side", ("x3n", "y2p", "tail3a")),
    ("limamp", "stage 3 pair, x3p side", ("x3p", "y2n", "tail3a")),
    ("limamp", "stage 3 output pair, lap side", ("lap", "x3n", "tail3b")),
    ("limamp", "stage 3 output pair, lan side", ("lan", "x3p", "tail3b")),
    ("limamp", "stage 3 tail A", ("tail3am", "vbtail", "vss")),
    ("limamp", "stage 3 tail B", ("tail3bm", "vbtail", "vss")),
    ("limamp", "correction pair, x1p side", ("x1p", "ota", "auxtail")),
    ("limamp", "correction pair, x1n side", ("x1n", "mirror", "auxtail")),
    ("limamp", "correction tail", ("auxtailm", "vbtail", "vss")),
    ("limamp", "OTA pair, diode side", ("mirror", "sensep", "otatail")),
    ("limamp", "OTA pair, output side", ("ota", "sensen", "otatail")),
    ("limamp", "OTA mirror output", ("ota", "mirror", "vdd")),
    ("limamp", "OTA tail", ("otatailm", "vbtail", "vss")),
    ("limamp", "bias ratio device", ("pgate", "ibias_la", "degen")),
    ("limamp", "bias mirror output", ("vbtail", "pgate", "biassrc")),
]
RANGES = (("H", 1), ("L", 0))
PHOTOCURRENTS_UA = (0, 250)

# The sink stands in for M_C near where the loop settles with no photocurrent (op_point, tt).
# Photocurrent makes the loop sink that much more, which leaves the core's bias as it is.
CORE_SINK_UA = 100

CHAIN_TOP = """\
.include {fixture}
.param rng=1 ipd=0
Ipd vdd in dc {{ipd}}
"""

CORE_TOP = """\
.param rng=1 isink={sink}u
Vdd vdd 0 {{vdd}}
Iref vdd ibias 50u
Vrng rng 0 {{rng*vdd}}
Rrng rng rng_h 1k
Vpd pd 0 0
Isink in 0 dc {{isink}}
XCORE vdd 0 in in inr inr rng_h pd vbs vbl vo vr tia_core
XPOST vdd 0 vo vr vbn rng_h pd outp outn poststage
XBIAS vdd 0 ibias pd vbn vbs vbl bias
"""


def cases(core):
    photocurrents = (0,) if core else PHOTOCURRENTS_UA
    return [(f"{range_name}_{current}uA", range_name, level, current)
            for range_name, level in RANGES for current in photocurrents]


def find_units(flat, expected):
    return [unit for block, label, nets in expected for unit in flat.units(block, label, *nets)]


def control_lines(flat, units, probes, core):
    # one operating point per range and photocurrent, then every unit's bias
    g5 = flat.node("tia_core", "g5")
    tail = flat.node("poststage", "tail")
    lines = []
    for case, _, level, current in cases(core):
        lines += [f"alterparam rng={level}"]
        if not core:
            lines += [f"alterparam ipd={current}e-6"]
        lines += ["reset", "op"]
        lines += probes.add(f"{case}.vdd", "v(vdd)")
        lines += probes.add(f"{case}.drop", f"1000*(v(vdd) - v({g5}))")
        lines += probes.add(f"{case}.tail", f"1000*v({tail})")
        for index, unit in enumerate(units):
            lines += probes.add(f"{case}.{index}.vds", unit.probe("vds"))
            lines += probes.add(f"{case}.{index}.vdss", unit.probe("vdss"))
    return lines


def margins(values, units, core):
    # margin is |VDS| - |VDS,sat|, so PMOS and reversed units read like NMOS
    results = []
    for case, range_name, _, current in cases(core):
        rows = []
        for index, unit in enumerate(units):
            vds = abs(values[f"{case}.{index}.vds"])
            vdsat = abs(values[f"{case}.{index}.vdss"])

            # reject a converged point that no supply could give
            # A wrong .op once put the mirror node of the offset loop 6 V below vss.
            if vds > values[f"{case}.vdd"] + 0.05:
                raise BenchError(f"{case}: {unit.path} has VDS {vds:.3f} V, more than the supply, "
                                 "so the operating point is false")
            rows.append((unit, vds, vdsat, 1000 * (vds - vdsat)))
        results.append((range_name, current, values[f"{case}.drop"], values[f"{case}.tail"],
                        rows))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okarange.headroom")
    parser.add_argument("--core", action="store_true",
                        help="tia_core alone, with a bench sink in place of the offset loop")
    parser.add_argument("--lane", action="store_true",
                        help="the amplifier's devices, in the lane")
    args = parser.parse_args(argv)
    root, run_dir, netlist, header = environment()
    name = "headroom_core" if args.core else "la_headroom" if args.lane else "headroom"

    # find the saturated units in the netlists that the deck includes
    if args.lane:
        blocks = ("tia_core", "poststage", "offset_loop", "bias", "limamp")
        expected = AMPLIFIER
        top = CHAIN_TOP.format(fixture=os.path.join(root, "benches", "lane_fixture.inc"))
    elif args.core:
        blocks = ("tia_core", "poststage", "bias")
        expected = [entry for entry in SATURATED if entry[0] == "tia_core"]
        top = CORE_TOP.format(sink=CORE_SINK_UA)
    else:
        blocks = ("tia_core", "poststage", "offset_loop", "bias")
        expected = SATURATED
        top = CHAIN_TOP.format(fixture=os.path.join(root, "benches", "fixture.inc"))
    netlists = block_netlists(root, netlist, blocks)
    flat = circuit(root, netlists, top)
    units = find_units(flat, expected)
    progress(name, f"{len(units)} units of {len(expected)} devices in {len(netlists)} netlists")

    # run every case in one deck
    probes = Probes()
    control = control_lines(flat, units, probes, args.core)
    deck = deck_text(f"okarange-tia {name}", header, netlists, top, control)
    output = run_ngspice(deck, run_dir, name, root)
    values = probes.read(output)

    # print one margin per unit and case
    for range_name, current, drop, tail, rows in margins(values, units, args.core):
        progress(name, f"range {range_name}, {current} uA: R_B drop {drop:.1f} mV, "
                       f"post-stage tail {tail:.1f} mV")
        if not args.core and not args.lane:
            print(f"rb_drop_mv = {drop:.2f}")
            print(f"tail_mv = {tail:.2f}")
        for unit, vds, vdsat, margin in rows:
            print(f"# range {range_name}, {current} uA, {unit.block} {unit.label} ({unit.path}): "
                  f"VDS {vds:.3f} V, VDS,sat {vdsat:.3f} V")
            print(f"margin_mv = {margin:.1f}")


if __name__ == "__main__":
    run_main("headroom", main)
