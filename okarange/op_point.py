# Operating point of both ranges, no photocurrent

import os

from okarange.bench import (Probes, block_netlists, circuit, deck_text, environment, progress,
                            run_main, run_ngspice)
from okarange.netlist import total

RANGES = (("H", 1), ("L", 0))
TOP = """\
.include {fixture}
.param rng=1
"""
DEVICES = {
    "i5": ("tia_core", "M5", ("vo", "g5", "in")),
    "i1": ("tia_core", "M1", ("g5", "ins", "vss")),
    "is": ("tia_core", "M_S", ("in", "vbs", "vss")),
    "ic": ("offset_loop", "M_C", ("in", "gate", "vss")),
    "itail": ("poststage", "tail", ("tailm", "vbn", "vss")),
}
FIGURES = ("in_v", "g5_v", "vo_v", "vr_v", "out_cm_v", "tail_v", "i5_ma", "i1_ma", "is_ma",
           "ic_ua", "itail_ma", "idd_ma")


def expressions(flat):
    # node voltages and currents summed over units
    units = {name: flat.units(block, label, *nets) for name, (block, label, nets) in DEVICES.items()}
    return {
        "in_v": "v(in)",
        "g5_v": f"v({flat.node('tia_core', 'g5')})",
        "vo_v": f"v({flat.node('tia_core', 'vo')})",
        "vr_v": f"v({flat.node('tia_core', 'vr')})",
        "out_cm_v": "(v(outp) + v(outn))/2",
        "tail_v": f"v({flat.node('poststage', 'tail')})",
        "i5_ma": "1000*" + total(units["i5"], "ids"),
        "i1_ma": "1000*" + total(units["i1"], "ids"),
        "is_ma": "1000*" + total(units["is"], "ids"),
        "ic_ua": "1e6*" + total(units["ic"], "ids"),
        "itail_ma": "1000*" + total(units["itail"], "ids"),
        "idd_ma": "-1000*i(vdd)",
    }


def main():
    root, run_dir, netlist, header = environment()
    top = TOP.format(fixture=os.path.join(root, "benches", "fixture.inc"))
    netlists = block_netlists(root, netlist)
    flat = circuit(root, netlists, top)
    figures = expressions(flat)

    # one operating point per range
    probes = Probes()
    control = []
    for range_name, level in RANGES:
        control += [f"alterparam rng={level}", "reset", "op"]
        for figure in FIGURES:
            control += probes.add(f"{range_name}.{figure}", figures[figure])
    values = probes.read(run_ngspice(deck_text("okarange-tia operating point", header, netlists,
                                               top, control), run_dir, "op_point", root))

    for range_name, _ in RANGES:
        progress("op_point", f"range {range_name}")
        print(f"# range {range_name}")
        for figure in FIGURES:
            print(f"{figure} = {values[f'{range_name}.{figure}']:.6g}")


if __name__ == "__main__":
    run_main("op_point", main)
