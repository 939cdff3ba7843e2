# Saturation headroom of every biased device
import os
import re
import subprocess
import sys

# devices meant to be saturated, found by their drain, gate and source nets
EXPECTED = [
    ("tia_core", "M5", ("vo", "g5", "in")),
    ("tia_core", "M1", ("g5", "ins", "vss")),
    ("tia_core", "M_S", ("in", "vbs", "vss")),
    ("tia_core", "M5 replica", ("vr", "g5r", "inr")),
    ("tia_core", "M1 replica", ("g5r", "inrs", "vss")),
    ("tia_core", "M_S replica", ("inr", "vbs", "vss")),
    ("tia_core", "I_C0/4 sink", ("inr", "vbl", "vss")),
    ("poststage", "pair, vo side", ("outn", "vo", "tail")),
    ("poststage", "pair, vr side", ("outp", "vrf", "tail")),
    ("poststage", "tail", ("tail", "vbn", "vss")),
    ("offset_loop", "OTA pair, diode side", ("mirror", "inn", "tail")),
    ("offset_loop", "OTA pair, output side", ("ota", "inp", "tail")),
    ("offset_loop", "OTA mirror output", ("ota", "mirror", "vdd")),
    ("offset_loop", "OTA tail", ("tail", "vbl", "vss")),
    ("offset_loop", "M_P", ("diode", "ota", "vdd")),
    ("offset_loop", "M_C", ("in", "gate", "vss")),
    ("bias", "vbl branch sink", ("nb1", "ibias", "vss")),
    ("bias", "vbl branch source", ("vbl", "nb1", "vdd")),
]
INSTANCE = {"tia_core": "xcore", "poststage": "xpost", "offset_loop": "xloop", "bias": "xbias"}
RANGES = (("H", 1), ("L", 0))


class HeadroomError(Exception):
    pass


def read_subckts(path):
    # join continuation lines first
    with open(path) as stream:
        lines = []
        for raw in stream:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    # collect MOS instances per subcircuit
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            model = next((word for word in words[1:] if word.lower().startswith("sg13_lv_")), None)
            if model:
                nets = [net.lower() for net in words[1:5]]
                subckts[current].append((words[0].lower(), model.lower(), nets))
    return subckts


def find_devices(subckts, expected=EXPECTED):
    # a match takes the gate net and the drain and source nets in either order
    found = []
    for block, label, (drain, gate, source) in expected:
        if block not in subckts:
            raise HeadroomError(f"subcircuit {block} is not in the netlists")
        matches = [(name, model) for name, model, nets in subckts[block]
                   if nets[1] == gate and {nets[0], nets[2]} == {drain, source}]
        if not matches:
            raise HeadroomError(f"{block}: no device {label} with drain {drain}, gate {gate}, "
                                f"source {source}")
        found += [(block, label, name, model) for name, model in matches]
    return found


def deck_text(header, netlists, top, devices):
    lines = ["okarange-tia headroom", f".include {header}"]
    lines += [f".include {netlist}" for netlist in netlists]
    lines += [f".include {top}", ".param rng=1",
              "Vdd vdd 0 {vdd}", "Iref vdd ibias 50u", "Vrng rng 0 {rng*vdd}", "Rrng rng rng_h 1k",
              "Cpd in 0 250f", "Cloadp outp 0 50f", "Cloadn outn 0 50f",
              "XDUT vdd 0 in rng_h ibias outp outn tia_top",
              ".control", "set num_threads=1"]
    for range_name, level in RANGES:
        lines += [f"alterparam rng={level}", "reset", "op",
                  "let drop = 1000*(v(vdd) - v(xdut.xcore.g5))",
                  "let tailv = 1000*v(xdut.xpost.tail)",
                  f'echo "node {range_name} $&drop $&tailv"']
        for index, (block, label, name, model) in enumerate(devices):
            device = f"@n.xdut.{INSTANCE[block]}.{name}.n{model}"
            lines += [f"let vds{index} = {device}[vds]", f"let vdss{index} = {device}[vdss]",
                      f'echo "device {range_name} {index} $&vds{index} $&vdss{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_output(text, devices):
    # read the node and device lines that the deck echoes
    nodes, biases = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] not in (["node"], ["device"]):
            continue
        try:
            if words[0] == "node" and len(words) == 4:
                nodes[words[1]] = (float(words[2]), float(words[3]))
            elif words[0] == "device" and len(words) == 5:
                biases[(words[1], int(words[2]))] = (float(words[3]), float(words[4]))
            else:
                raise ValueError
        except ValueError:
            raise HeadroomError(f"unparsed line from ngspice: {line!r}") from None

    # check that every range and device is there
    results = []
    for range_name, _ in RANGES:
        if range_name not in nodes:
            raise HeadroomError(f"no operating point for range {range_name}")
        drop, tail = nodes[range_name]
        rows = []
        for index, (block, label, name, model) in enumerate(devices):
            if (range_name, index) not in biases:
                raise HeadroomError(f"no bias for {block} {label} ({name}) in range {range_name}")
            vds, vdsat = biases[(range_name, index)]
            rows.append((block, label, name, abs(vds), abs(vdsat), 1000 * (abs(vds) - abs(vdsat))))
        results.append((range_name, drop, tail, rows))
    return results


def main():
    root = os.getcwd()
    run_dir = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    if not (run_dir and netlist and header):
        raise HeadroomError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER must be set")

    # take each block from the sign-off netlist, else from its schematic
    subckts = read_subckts(netlist)
    netlists = [netlist]
    for block in INSTANCE:
        if block not in subckts:
            schematic = os.path.join(root, "spice", f"{block}.spice")
            subckts.update(read_subckts(schematic))
            netlists.append(schematic)
    devices = find_devices(subckts)
    print(f"headroom: {len(devices)} devices found in {len(netlists)} netlists", file=sys.stderr)

    # run both ranges
    deck = os.path.join(run_dir, "headroom.sp")
    with open(deck, "w") as stream:
        stream.write(deck_text(header, netlists, os.path.join(root, "spice", "tia_top.spice"),
                               devices))
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    log = os.path.join(run_dir, "headroom.log")
    with open(log, "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|doAnalyses|singular", result.stdout,
                                           re.M | re.I):
        raise HeadroomError(f"ngspice failed, see {log}")

    # print one margin per device and range
    for range_name, drop, tail, rows in parse_output(result.stdout, devices):
        print(f"# range {range_name}: R_B drop {drop:.1f} mV, post-stage tail node {tail:.1f} mV")
        print(f"rb_drop_mv = {drop:.2f}")
        print(f"tail_mv = {tail:.2f}")
        for block, label, name, vds, vdsat, margin in rows:
            print(f"# range {range_name}, {block} {label} ({name}): VDS {vds:.3f} V, "
                  f"VDS,sat {vdsat:.3f} V")
            print(f"margin_mv = {margin:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (HeadroomError, OSError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        sys.exit(1)
