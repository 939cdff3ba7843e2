# Layout and macro sections

import datetime
import os
import re

from okarange.datasheet.run import BLOCKS, DatasheetError, read_json, read_lines, read_values
from okarange.datasheet.text import table

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MACRO = "tia_top"
LEF = os.path.join(ROOT, "lef", "tia_top.lef")
MACRO_SCHEMATIC = os.path.join(ROOT, "spice", "tia_macro.spice")
# cap_cmim, from the kit's notes
MIM_FF_PER_UM2 = 1.5
CAP_LINE = re.compile(r"^X\S+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s+m=(\d+))?",
                      re.IGNORECASE)

BLOCK_ROLES = {
    "tia_core": "input stage, replica and both loads",
    "poststage": "reference filter, pair, loads and tail",
    "offset_loop": "output low-pass, OTA, integrator, M_P and the correction mirror",
    "bias": "reference diode, vbl branch and the sink's gate filter",
}


def capacitor_area(schematic):
    # cap_cmim plate area of one block, w times l times m, from its schematic
    total = 0.0
    for line in read_lines(schematic):
        match = CAP_LINE.match(line)
        if match:
            total += float(match.group(1)) * float(match.group(2)) * int(match.group(3) or 1)
    return total


def layout_section(run, pictures):
    rows = []
    areas = []
    plates = []
    runs = []
    for block in BLOCKS:
        report = run.blocks[block]
        area = report["figures"].get(f"{block}.area_um2")
        wiring = report["figures"].get(f"{block}.wiring_fF")
        if area is None or wiring is None:
            raise DatasheetError(f"the report of {block} gives no area or wiring capacitance")
        plate = capacitor_area(os.path.join(ROOT, "spice", f"{block}.spice"))
        finished = datetime.datetime.fromtimestamp(
            os.path.getmtime(os.path.join(run.blocks_folder, block, "report.json")),
            datetime.timezone.utc)
        areas.append(area)
        plates.append(plate)
        runs.append(f"``signoff run signoff/{block}.toml`` ({finished:%Y-%m-%d %H:%M UTC}, "
                    f"{report.get('verdict', 'unknown')})")
        rows.append([block, BLOCK_ROLES[block], f"{area:.0f}", f"{plate:.0f}",
                     f"{100 * plate / area:.0f}", f"{wiring:.1f}"])
    total, plate_total = sum(areas), sum(plates)
    rows.append(["sum", "", f"{total:.0f}", f"{plate_total:.0f}",
                 f"{100 * plate_total / total:.0f}", ""])
    lines = ["Layout", "------", "",
             f"Every block is drawn. Alone they take {total:.0f} um^2, and the cap_cmim plates "
             f"take {100 * plate_total / total:.0f} % of it; the macro that joins them follows "
             "below. Each area and wiring "
             "capacitance comes from the block's own sign-off run, which also checks DRC and "
             f"LVS: {', '.join(runs)}. The plate area is w times l of every cap_cmim in the "
             "block's schematic.", ""]
    lines += table(("block", "contents", "area, um^2", "cap_cmim plates, um^2", "share, %",
                    "extracted wiring, fF"), rows)
    lines += ["The matched groups of the core are rows of seven equal units, a dummy at each end "
              "and the replica at the centre, so a linear gradient along the row cancels between "
              "main and replica. The post-stage pair is a common-centroid row of fingers, and the "
              "OTA's pair and mirror are common-centroid, each with dummies.", ""]
    for block in BLOCKS:
        lines += [f".. image:: {pictures['layout'].format(block=block)}", ""]
    return lines


def read_lef(path):
    # the macro's size and each pin's layer and rectangles, from its LEF abstract
    size = None
    pins = {}
    pin = layer = None
    for line in read_lines(path):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin = words[1]
            pins[pin] = []
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif pin and words[0] == "LAYER":
            layer = words[1]
        elif pin and words[0] == "RECT":
            pins[pin].append((layer, *(float(word) for word in words[1:5])))
    if size is None or not pins or not all(pins.values()):
        raise DatasheetError(f"{path} gives no size or a pin without a shape")
    return size, pins


def pin_place(size, layer, x0, y0, x1, y1):
    # the edge that a pin shape touches and its span along that edge
    width, height = size
    if x0 == 0.0:
        return "left", y0, y1
    if x1 == width:
        return "right", y0, y1
    if y0 == 0.0:
        return "bottom", x0, x1
    if y1 == height:
        return "top", x0, x1
    raise DatasheetError(f"a {layer} pin shape at {x0}, {y0} does not reach the boundary")


def macro_section(run, pictures, lef=LEF, schematic=MACRO_SCHEMATIC):
    report_path = os.path.join(run.blocks_folder, MACRO, "report.json")
    report = read_json(report_path)
    area = report["figures"].get(f"{MACRO}.area_um2")
    if area is None:
        raise DatasheetError(f"the report of {MACRO} gives no area")
    finished = datetime.datetime.fromtimestamp(os.path.getmtime(report_path),
                                               datetime.timezone.utc)
    bandwidth = [value for _, value in
                 read_values(os.path.join(run.blocks_folder, MACRO, "spec", "values.csv"))
                 .get("macro_bw_l", [])]
    if not bandwidth:
        raise DatasheetError(f"the run of {MACRO} gives no macro_bw_l")
    (width, height), pins = read_lef(lef)
    blocks = sum(run.blocks[block]["figures"][f"{block}.area_um2"] for block in BLOCKS)
    plates = capacitor_area(schematic)
    where = (f"``signoff run signoff/{MACRO}.toml`` ({finished:%Y-%m-%d %H:%M UTC}, "
             f"{report.get('verdict', 'unknown')})")
    lines = ["The macro tia_top joins the four blocks in painted metal. Its outline is "
             f"{width:g} by {height:g} um, {area:.0f} um^2, of which the blocks take "
             f"{100 * blocks / area:.0f} %. The free area under the offset loop holds "
             f"{plates:.0f} um^2 of cap_cmim between vdd and vss, about "
             f"{plates * MIM_FF_PER_UM2 / 1e3:.1f} pF, in series with a damping resistor, so that "
             "it does not ring with a bond wire. Its run, " + where + ", checks DRC, LVS, the "
             "LEF abstract and one row on the macro alone: the range L bandwidth with the whole "
             f"macro extracted was {min(bandwidth):.2f} to {max(bandwidth):.2f} GHz over the four "
             "corners, against 3.85 GHz. The wire loads between the blocks in every figure of "
             "this page come from the same extraction, less what the blocks' own extractions "
             "hold (spice/tia_wires.spice, generated by layout/wire_loads.py).", "",
             "Each pin lies on the boundary, on the metal given; the LEF abstract "
             "(lef/tia_top.lef) gives the same shapes and covers the rest with obstructions. "
             "Positions are in um from the lower left corner.", ""]
    rows = []
    for pin, shapes in pins.items():
        for layer, x0, y0, x1, y1 in shapes:
            edge, start, end = pin_place((width, height), layer, x0, y0, x1, y1)
            rows.append([pin, layer, edge, f"{start:.2f}", f"{end:.2f}"])
    lines += table(("pin", "layer", "edge", "from", "to"), rows)
    lines += ["The photodiode's pin ``in`` lies on the bottom edge under the core, and outp and "
              "outn lie together on the top edge over the post-stage. vss is a strap along the "
              "left side and vdd a strap along the right side, joined to bars along the bottom "
              "and the top.", "",
              f".. image:: {pictures['macro']}", ""]
    return lines
