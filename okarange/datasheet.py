# Datasheet from a whole sign-off run

import argparse
import csv
import datetime
import json
import os
import re
import sys
import textwrap

import numpy as np

from okarange.model_records import microamps
from okarange.rawfile import read_raw
from okarange.record import RecordError, number
from okarange.supply import RIPPLE_V, band_peak, input_referred_a

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
# the condition of the power-down rows' second run, as signoff writes it beside the corner
HOT_SUPPLY = "temp=85 vdd=1.26"
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
HEADROOM_LINE = re.compile(r"^# range (\w), (\d+) uA, (\S+) (.+?) \(([^)]*)\): VDS ([-\d.]+) V, "
                           r"VDS,sat ([-\d.]+) V$")
COMMAND_BENCHES = ("headroom", "rgc", "model", "prbs_h", "prbs_l")
BLOCKS = ("tia_core", "poststage", "offset_loop", "bias")
MACRO = "tia_top"
LEF = os.path.join(ROOT, "lef", "tia_top.lef")
MACRO_SCHEMATIC = os.path.join(ROOT, "spice", "tia_macro.spice")
# cap_cmim, from the kit's notes
MIM_FF_PER_UM2 = 1.5
EXTRACTED = "extracted IP"
CAP_LINE = re.compile(r"^X\S+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s+m=(\d+))?",
                      re.IGNORECASE)
SUPPLY_BANDS = (("100 kHz to 100 MHz", 100e3, 100e6), ("100 MHz to 2 GHz", 100e6, 2e9))
SUPPLY_RANGES = (("H", "1", "ac_h"), ("L", "0", "ac_l"))
TABLE = "\0"
WIDTH = 100


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"okarange.datasheet: {message}", file=sys.stderr, flush=True)


class Run:
    """Figures of one whole sign-off run, read from its folder."""

    def __init__(self, folder, blocks_folder, bond_folder):
        self.folder = folder
        self.spec = os.path.join(folder, "spec")
        report_path = os.path.join(folder, "report.json")
        self.report = read_json(report_path)
        self.finished = datetime.datetime.fromtimestamp(os.path.getmtime(report_path),
                                                        datetime.timezone.utc)
        self.rows = read_values(os.path.join(self.spec, "values.csv"))
        self.blocks_folder = blocks_folder
        self.blocks = {block: read_json(os.path.join(blocks_folder, block, "report.json"))
                       for block in BLOCKS}
        self.bond_folder = bond_folder
        self.bond_spec = os.path.join(bond_folder, "spec")

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"row {name} has no values in {self.spec}/values.csv")
        return self.rows[name]

    def at_corners(self, name, pick=None):
        # one value a corner, or the pick of several (the worst of a bench's printed list)
        values = {}
        for where, value in self.row(name):
            values.setdefault(where, []).append(value)
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise DatasheetError(f"row {name} has no value at {', '.join(missing)}")
        if pick is None and any(len(values[corner]) != 1 for corner in CORNERS):
            raise DatasheetError(f"row {name} has several values at a corner")
        return [(pick or min)(values[corner]) for corner in CORNERS]

    def printed(self, bench, corner, name, spec=None):
        # every value a bench printed under a name at one corner
        log = "command.log" if bench in COMMAND_BENCHES else "run.log"
        path = os.path.join(spec or self.spec, bench, corner, log)
        values = []
        for line in read_lines(path):
            match = FIGURE_LINE.match(line)
            if match and match.group(1) == name:
                values.append(number(match.group(2), path))
        if not values:
            raise DatasheetError(f"{path} prints no {name}")
        return values

    def at_hot_supply(self, name, pick=max):
        # the row's values where it runs again at 85 C and 1.26 V, one pick a corner's process
        values = {}
        for where, value in self.row(name):
            corner, _, condition = where.partition(" ")
            if condition == HOT_SUPPLY:
                values.setdefault(corner, []).append(value)
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise DatasheetError(f"row {name} has no value at {HOT_SUPPLY} for "
                                 f"{', '.join(missing)}")
        return [pick(values[corner]) for corner in CORNERS]

    def printed_at_corners(self, bench, name, pick=min):
        return [pick(self.printed(bench, corner, name)) for corner in CORNERS]

    def model(self, corner):
        return read_json(os.path.join(self.spec, "model", corner, "model.json"))

    def headroom(self):
        # least margin of each device over ranges, photocurrents and corners
        devices = {}
        for corner in CORNERS:
            path = os.path.join(self.spec, "headroom", corner, "command.log")
            lines = read_lines(path)
            count = 0
            for index, line in enumerate(lines):
                match = HEADROOM_LINE.match(line)
                if not match:
                    continue
                following = FIGURE_LINE.match(lines[index + 1]) if index + 1 < len(lines) else None
                if not following or following.group(1) != "margin_mv":
                    raise DatasheetError(f"{path}: no margin after {line!r}")
                range_name, current, block, label = match.group(1, 2, 3, 4)
                margin = number(following.group(2), path)
                key = (block, label)
                where = f"{corner}, range {range_name}, {current} uA"
                if key not in devices or margin < devices[key][0]:
                    devices[key] = (margin, where, float(match.group(6)), float(match.group(7)))
                count += 1
            if not count:
                raise DatasheetError(f"{path} holds no device margins")
        return devices


def read_json(path):
    try:
        with open(path) as stream:
            return json.load(stream)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_lines(path):
    try:
        with open(path, errors="replace") as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_values(path):
    rows = {}
    try:
        with open(path, newline="") as stream:
            for entry in csv.DictReader(stream):
                rows.setdefault(entry["row"], []).append((entry["where"],
                                                          number(entry["value"], path)))
    except (OSError, KeyError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    return rows


def table(header, rows):
    rows = [[str(item) for item in row] for row in rows]
    widths = [max(len(item) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(items):
        return "  ".join(item.ljust(width) for item, width in zip(items, widths)).rstrip()

    return [TABLE + item for item in [rule, line(header), rule] + [line(row) for row in rows] + [rule]] + [""]


def fixed(value, digits):
    return f"{value:.{digits}f}"


def span_row(name, range_name, values, digits, unit, limit, source):
    # least, typical (tt) and greatest over the four corners
    return [name, range_name, fixed(min(values), digits), fixed(values[0], digits),
            fixed(max(values), digits), unit, limit, source]


INTRO = """\
okarange-tia is a photodiode transimpedance front end for a short-reach optical receive lane on
IHP SG13G2. It turns the photocurrent of a 250 fF photodiode into a differential voltage for the
limiting amplifier that follows. You choose between two ranges with the pin rng_h. Range H gives
high gain for 2.5 Gb/s and range L wide band for 5 Gb/s.

The input is a regulated cascode, whose booster lowers the input resistance so that the
photodiode's capacitance does not set the bandwidth. A quarter-scale replica of the input stage
sets the reference of a resistively loaded differential post-stage, and a DC-offset loop sinks a
correction current at the input until the output offset is gone. The pin pd powers the IP down.
The IP has no logic: rng_h and pd drive switches and a few transistor-level inverters inside the
analog blocks, so there is no logic bench, reset test or digital flow.
"""

PINS = [
    ("in", "input", "photodiode anode. The photocurrent flows into this pin."),
    ("rng_h", "input", "range select, CMOS level. vdd selects range H, vss range L."),
    ("pd", "input", "power-down, CMOS level. vdd powers the IP down, vss runs it."),
    ("ibias", "input", "50 uA reference current, sunk by the IP"),
    ("outp, outn", "output", "differential output. outp - outn rises with photocurrent."),
    ("vdd", "supply", "1.14 to 1.26 V"),
    ("vss", "ground", ""),
]

CONDITIONS = [
    ("supply voltage", "1.14", "1.2", "1.26", "V"),
    ("temperature", "-20", "27", "85", "C"),
    ("photodiode capacitance", "", "250", "", "fF"),
    ("photocurrent, peak to peak", "10", "", "500", "uA"),
    ("reference current into ibias", "", "50", "", "uA"),
    ("load on outp and on outn", "", "50", "", "fF"),
]

def settle_fine(run):
    # time to 1 mV after a range change, at the corners where range_switch runs
    values = {}
    for where, _ in run.row("range_settle"):
        values[where] = run.printed("range_switch", where, "settle_1mv_ns")
    if "tt" not in values:
        raise DatasheetError("range_switch has no value at tt")
    return values


def use_text(run):
    settle = [value for _, value in run.row("range_settle")]
    fine = [value for values in settle_fine(run).values() for value in values]
    offsets = [abs(value) for row in ("offset_h", "offset_l") for _, value in run.row(row)]
    half_swing = 10 ** (run.at_corners("zt_h")[0] / 20) * 10e-6 / 2
    return f"""\
Connect the photodiode between vdd and in, so that its current flows into in. The offset loop
takes the mean photocurrent away, so you need no coupling capacitor. Feed ibias from a 50 uA
reference.

Set rng_h before traffic starts, and change it only between bursts. After a change of range the
output came within 15 mV again in {min(settle):.0f} to {max(settle):.0f} ns, but within 1 mV only
after {min(fine):.0f} to {max(fine):.0f} ns, because the offset loop removes the last millivolt at the
pace of its low corner (range_switch at tt and ss_cold). At 10 uA pp the output swings only
{2e3 * half_swing:.1f} mV pp in range H at tt, so wait for the longer time before you send the
smallest input.

Hold pd at vss to run the IP. With pd at vdd it powers down but keeps sinking the reference, so
that a shared reference is not disturbed, and light may keep falling on the photodiode; after pd
falls, wait for the wake-up time given under Power-down before traffic.

The output is not trimmed. Its offset reaches {max(offsets):.1f} mV at mean plus 3 sigma,
more than half the swing at 10 uA pp ({1e3 * half_swing:.1f} mV in range H at tt), so the stage that
follows must remove the offset before it slices. The model's sensitivity below shows what an
untrimmed offset costs.
"""


def write(run, path, pictures):
    when = run.finished.strftime("%Y-%m-%d %H:%M UTC")
    source = (f"the whole sign-off run ``signoff run signoff/okarange_tia.toml`` that finished on "
              f"{when}, verdict {run.report.get('verdict', 'unknown')}")
    lines = [f".. Generated by python3 -m okarange.datasheet {run.folder}; do not edit.", "",
             "okarange-tia datasheet", "======================", ""]
    lines += INTRO.splitlines() + [""]

    # pins and conditions
    lines += ["Pins", "----", ""]
    lines += table(("pin", "direction", "use"), PINS)
    lines += ["Operating conditions", "--------------------", ""]
    lines += table(("condition", "min", "typ", "max", "unit"), CONDITIONS)
    lines += ["Using the front end", "-------------------", ""] + use_text(run).splitlines() + [""]

    # performance
    lines += ["Performance", "-----------", "",
              f"Every figure below comes from {source}. That run simulates the top level with "
              "all four blocks extracted from their layouts, joined by the wire loads that the "
              "extraction of the drawn macro gives between them (see Layout). Min and max are "
              "taken over the four "
              "corners tt (1.2 V, 27 C), ss_cold (1.14 V, -20 C), ss_hot (1.14 V, 85 C) and "
              "ff_cold (1.26 V, -20 C), with nominal devices unless mismatch is named, and typ is "
              "tt. The source column says which bench printed the figure. The model's own "
              "figures follow in a section of their own.", ""]
    extracted = EXTRACTED
    rows = [
        span_row("transimpedance at 100 MHz", "H", run.at_corners("zt_h"), 1, "dBohm",
                 ">= 46", f"{extracted}, ac_h"),
        span_row("transimpedance at 100 MHz", "L", run.at_corners("zt_l"), 1, "dBohm",
                 ">= 40", f"{extracted}, ac_l"),
        span_row("-3 dB bandwidth", "H", run.at_corners("bw_h"), 2, "GHz", ">= 2.0",
                 f"{extracted}, ac_h"),
        span_row("-3 dB bandwidth", "L", run.at_corners("bw_l"), 2, "GHz", ">= 3.5",
                 f"{extracted}, ac_l"),
        span_row("gain peaking", "H", run.printed_at_corners("ac_h", "peaking_db"), 2, "dB", "",
                 f"{extracted}, ac_h"),
        span_row("gain peaking", "L", run.printed_at_corners("ac_l", "peaking_db"), 2, "dB", "",
                 f"{extracted}, ac_l"),
        ["gain peaking, 30 mismatch samples", "H", "", "", fixed(max(
            value for _, value in run.row("peaking_h")), 2), "dB", "<= 1 (stretch)",
         f"{extracted}, ac_h at tt"],
        ["gain peaking, 30 mismatch samples", "L", "", "", fixed(max(
            value for _, value in run.row("peaking_l")), 2), "dB", "<= 1 (stretch)",
         f"{extracted}, ac_l at tt"],
        span_row("R_in at low frequency", "H", run.printed_at_corners("rgc", "rin_ac_ohm"), 1,
                 "ohm", "", f"{extracted}, rgc"),
        span_row("R_in at the -3 dB frequency", "H", run.at_corners("rin_edge_h"), 1, "ohm",
                 "<= 60 (stretch)", f"{extracted}, ac_h"),
        span_row("R_in at the -3 dB frequency", "L", run.at_corners("rin_edge_l"), 1, "ohm",
                 "<= 60 (stretch)", f"{extracted}, ac_l"),
        span_row("input noise, 10 MHz to 2 GHz", "H", run.at_corners("noise_h"), 2, "uA rms",
                 "<= 1.6", f"{extracted}, noise_h"),
        span_row("input noise, 10 MHz to 2 GHz", "L",
                 run.printed_at_corners("model", "in_rms_l_ua", max), 2, "uA rms", "",
                 f"{extracted}, .noise in the model bench"),
        span_row("vertical eye, 5 Gb/s, 100 uA pp", "L", run.at_corners("eye_l"), 1, "%",
                 ">= 60", f"{extracted}, eye_l"),
        span_row("bit errors, 10, 100 and 500 uA pp", "H", run.at_corners("function", max), 0, "",
                 "0", f"{extracted}, prbs_h"),
        span_row("bit errors, 10, 100 and 500 uA pp", "L", run.at_corners("function_l", max), 0, "",
                 "0", f"{extracted}, prbs_l"),
        ["supply power, idle, 1.2 V", "L", "", fixed(run.row("power_l")[0][1], 2), "", "mW",
         "<= 9", f"{extracted}, power_l at tt"],
    ]
    lines += table(("figure", "range", "min", "typ", "max", "unit", "limit", "source"), rows)
    lines += [f".. image:: {pictures['zt']}", "",
              "Transimpedance of both ranges at the four corners, 50 uA of photocurrent, with "
              "the limits of the specification dashed and 3 dB below the gain limit dotted.", "",
              f".. image:: {pictures['noise']}", "",
              "Input-referred noise density of both ranges at the four corners.", "",
              f".. image:: {pictures['eyes']}", "",
              "Eyes at tt of the last PRBS7 period of prbs_h and prbs_l at 10, 100 and 500 uA "
              "pp. ngspice's devices make no noise in a transient, so these eyes show the "
              "pattern's own spread only. The model's eyes with noise are on the page Long-PRBS "
              "records of the model.", ""]

    # supply rejection
    lines += supply_section(run, pictures)

    # offset
    lines += offset_section(run)

    # loops, start-up and range change
    lines += ["Loops, start-up and range change", "--------------------------------", ""]
    rows = [
        span_row("booster loop phase margin", "both", run.at_corners("rgc_pm", min), 1, "deg",
                 ">= 45", f"{extracted}, stab_rgc"),
        span_row("offset loop phase margin", "both", run.at_corners("loop_pm", min), 1, "deg",
                 ">= 60", f"{extracted}, stab_loop"),
        span_row("offset loop low corner", "both", run.at_corners("loop_corner", max), 3, "MHz",
                 "<= 1", f"{extracted}, stab_loop"),
        span_row("start-up to 15 mV of the final output", "both", run.at_corners("startup", max), 1,
                 "us", "<= 20", f"{extracted}, startup"),
    ]
    settle = [value for _, value in run.row("range_settle")]
    settle_tt = [value for where, value in run.row("range_settle") if where == "tt"]
    if not settle_tt:
        raise DatasheetError("row range_settle has no value at tt")
    rows.append(["settling to 15 mV after a range change", "both", fixed(min(settle), 0),
                 fixed(max(settle_tt), 0), fixed(max(settle), 0), "ns", "<= 1000 (stretch)",
                 f"{extracted}, range_switch at tt and ss_cold"])
    fine = settle_fine(run)
    every = [value for values in fine.values() for value in values]
    rows.append(["settling to 1 mV after a range change", "both", fixed(min(every), 0),
                 fixed(max(fine["tt"]), 0), fixed(max(every), 0), "ns", "",
                 f"{extracted}, range_switch at tt and ss_cold"])
    lines += table(("figure", "range", "min", "typ", "max", "unit", "limit", "source"), rows)
    lines += ["The loop figures are the worst over both ranges and over 0 and 250 uA of DC "
              "photocurrent. Start-up ramps the supply with rng_h following it, in both ranges. "
              "The range change is timed in both directions.", ""]

    # power-down
    lines += power_down_section(run)

    # headroom
    lines += ["Saturation margin", "-----------------", "",
              "Each device meant to be saturated keeps VDS - VDS,sat above the limit of 50 mV. "
              "The table gives the least margin of each device over both ranges, 0 and 250 uA of "
              "DC photocurrent and the four corners, from the headroom bench of the same run "
              f"({EXTRACTED}).", ""]
    rows = [[block, label, fixed(margin, 1), where]
            for (block, label), (margin, where, _, _) in sorted(run.headroom().items(),
                                                                key=lambda item: item[1][0])]
    lines += table(("block", "device", "least margin, mV", "where"), rows)

    # model
    lines += model_section(run, pictures)

    # layout
    lines += layout_section(run, pictures)
    lines += macro_section(run, pictures)

    with open(path, "w") as stream:
        stream.write("\n".join(wrapped(lines)) + "\n")
    progress(f"wrote {path}")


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


def wrapped(lines):
    # fill every paragraph to the page width, tables and directives as they are
    result = []
    paragraph = []
    for line in lines + [""]:
        if line.startswith(TABLE) or line.startswith("..") or not line.strip():
            if paragraph:
                result += textwrap.wrap(" ".join(paragraph), WIDTH, break_on_hyphens=False)
                paragraph = []
            result.append(line.removeprefix(TABLE))
        elif set(line) <= set("=-") or (result and not result[-1].strip() and len(line) < 40
                                         and not paragraph):
            result.append(line)
        else:
            paragraph.append(line.strip())
    while result and not result[-1]:
        result.pop()
    return result


def supply_currents(run, corner, level, ac_bench, spec, bench):
    # photocurrent per 10 mV of ripple from one supply run and the same corner's transimpedance
    supply = read_raw(os.path.join(spec, bench, corner, f"{bench}_{level}.raw"))
    ac = read_raw(os.path.join(run.spec, ac_bench, corner, "ac.raw"))
    frequency = np.real(supply["frequency"])
    current = input_referred_a(frequency, supply["v(outp)"] - supply["v(outn)"],
                               ac["frequency"], ac["v(outp)"] - ac["v(outn)"])
    return frequency, current


def bond_finished(run):
    path = os.path.join(run.bond_folder, "spec", "table.md")
    if not os.path.isfile(path):
        raise DatasheetError(f"no supply_bond run in {run.bond_folder}")
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)


def supply_section(run, pictures):
    ripple_mv = f"{1e3 * RIPPLE_V:g} mV"
    lines = ["Supply rejection", "----------------", "",
             "The gain from a ripple on vdd to outp - outn is taken with an AC source on vdd alone, "
             "the photocurrent (50 uA) and the reference fed from a quiet supply of their own "
             f"(bench supply, {EXTRACTED}). The limits are the project's own.", ""]
    rows = []
    for name, (span, _, _), limit in (("lf_db", SUPPLY_BANDS[0], "<= -20"),
                                      ("hf_db", SUPPLY_BANDS[1], "<= -6 (stretch)")):
        for index, (range_name, _, _) in enumerate(SUPPLY_RANGES):
            for bench, spec, source, row_limit in (
                    ("supply", run.spec, f"{EXTRACTED}, supply", limit),
                    ("supply_bond", run.bond_spec, f"{EXTRACTED}, supply_bond", "")):
                values = []
                for corner in CORNERS:
                    printed = run.printed(bench, corner, name, spec)
                    if len(printed) != 2:
                        raise DatasheetError(f"{bench} at {corner} printed {len(printed)} values of "
                                             f"{name}, not one a range")
                    values.append(printed[index])
                wire = ", bond wire" if bench == "supply_bond" else ""
                rows.append(span_row(f"largest supply gain, {span}{wire}", range_name, values, 1,
                                     "dB", row_limit, source))
    lines += table(("figure", "range", "min", "typ", "max", "unit", "limit", "source"), rows)

    # the same ripple as an input current
    finished = bond_finished(run)
    resonance = []
    for corner in CORNERS:
        for _, level, _ in SUPPLY_RANGES:
            bond = read_raw(os.path.join(run.bond_spec, "supply_bond", corner,
                                         f"supply_bond_{level}.raw"))
            resonance.append(band_peak(np.real(bond["frequency"]), np.abs(bond["v(vdd)"]),
                                       100e6, 20e9)[1])
    lines += [f"Referred to the input, {ripple_mv} of ripple moves outp - outn as far as the "
              "photocurrent below does. It is the supply gain divided by the transimpedance at the "
              "same frequency, from the supply bench and ac_h or ac_l of the same run. Compare it "
              "with the smallest input of 10 uA pp. Above 1 GHz the ripple weighs more in range L, "
              "whose gain is lower.", "",
              "The bond-wire rows feed the ripple through 1 nH and 0.5 ohm in series with vdd, as "
              "a package would, with no decoupling of your own on the pin; the macro's own "
              "decoupling (see Layout) is in the netlist (bench supply_bond, "
              "``signoff sim signoff/okarange_tia.toml supply_bond --corner "
              f"tt,ss_cold,ss_hot,ff_cold`` that finished on {finished:%Y-%m-%d %H:%M UTC}, on the "
              "same netlists). It is a figure for you to plan with and no row judges it. The wire "
              "resonates with the IP's own capacitance on vdd between "
              f"{min(resonance) / 1e9:.1f} and {max(resonance) / 1e9:.1f} GHz, where the ripple "
              "on the pin peaks, and this raises the ripple at the output from 1 to 2 GHz.", ""]
    rows = []
    for band, low, high in SUPPLY_BANDS:
        for range_name, level, ac_bench in SUPPLY_RANGES:
            for bench, spec, wire in (("supply", run.spec, ""),
                                      ("supply_bond", run.bond_spec, ", bond wire")):
                values = []
                for corner in CORNERS:
                    frequency, current = supply_currents(run, corner, level, ac_bench, spec, bench)
                    values.append(1e6 * band_peak(frequency, current, low, high)[0])
                rows.append(span_row(f"largest input current, {band}{wire}", range_name, values,
                                     2, "uA", "", f"{EXTRACTED}, {bench} and {ac_bench}"))
    lines += table(("figure", "range", "min", "typ", "max", "unit", "limit", "source"), rows)
    lines += [f".. image:: {pictures['supply']}", "",
              "Gain from vdd to outp - outn at the four corners, with the limit from 100 kHz to "
              "100 MHz dashed and the stretch limit from 100 MHz to 2 GHz dotted. The dashed "
              "curves take the ripple through the bond wire.", "",
              f".. image:: {pictures['supply_input']}", "",
              f"Photocurrent per {ripple_mv} of ripple at the four corners, from an ideal source "
              "(solid) and through the bond wire (dashed). The shaded band runs from 100 MHz to "
              "2 GHz.", ""]
    return lines


def offset_section(run):
    lines = ["Output offset", "-------------", "",
             "The offset is untrimmed, with the loop closed. The rows take 30 mismatch samples "
             "(seeds 1 to 30) at each corner. The model bench runs the same closed-loop operating "
             "point over the same seeds with the kit's mismatch sections, so its mean and sigma "
             "sit beside the rows' own. The limit of 15 mV holds for mean plus and minus 3 "
             "sigma.", ""]
    rows = []
    difference = 0.0
    for range_name, row in (("H", "offset_h"), ("L", "offset_l")):
        ends = {}
        for where, value in run.row(row):
            corner = where.split(",")[0].strip()
            ends.setdefault(corner, []).append(value)
        for corner in CORNERS:
            if len(ends.get(corner, [])) != 2:
                raise DatasheetError(f"row {row} at {corner} needs mean - 3 sigma and mean + 3 "
                                     f"sigma, found {ends.get(corner)}")
            low, high = sorted(ends[corner])
            model = run.model(corner)["ranges"][range_name.lower()]
            difference = max(difference, abs(1e3 * model["offset_mean_v"] - (low + high) / 2),
                             abs(1e3 * model["offset_sigma_v"] - (high - low) / 6))
            rows.append([range_name, corner, fixed((low + high) / 2, 2),
                         fixed((high - low) / 6, 2), fixed(low, 2), fixed(high, 2),
                         fixed(1e3 * model["offset_mean_v"], 2),
                         fixed(1e3 * model["offset_sigma_v"], 2)])
    lines += table(("range", "corner", "mean, mV", "sigma, mV", "mean - 3 sigma",
                    "mean + 3 sigma", "model mean", "model sigma"), rows)
    if difference < 0.005:
        agreement = ("The model's agree with them to every digit shown, because the model bench "
                     "draws the same mismatch.")
    else:
        agreement = f"The model's differ from them by up to {difference:.2f} mV."
    lines += ["The mean and sigma of the rows are recovered from the mean - 3 sigma and mean + 3 "
              f"sigma that signoff records. {agreement} A record of 300 samples at tt is on the "
              "page Offset across mismatch (``make offset-record``).", ""]
    return lines


def power_down_section(run):
    extracted = EXTRACTED
    current = run.at_corners("pd_current", max)
    hot = run.at_hot_supply("pd_current_hot")
    outputs = run.at_corners("pd_outputs", max)
    outputs_hot = run.at_hot_supply("pd_outputs_hot")
    high = run.printed_at_corners("pd", "in_high_v", max)
    rows = [
        span_row("current into vdd, pd high", "both", current, 2, "uA", "<= 2",
                 f"{extracted}, pd"),
        span_row("the same at 85 C and 1.26 V", "both", hot, 2, "uA", "<= 2",
                 f"{extracted}, pd"),
        span_row("abs(outp - outn), pd high", "both", outputs, 4, "mV", "<= 15",
                 f"{extracted}, pd"),
        span_row("the same at 85 C and 1.26 V", "both", outputs_hot, 4, "mV", "<= 15",
                 f"{extracted}, pd"),
        span_row("highest level of in, pd high, 0 to 500 uA", "both", high, 3, "V",
                 "<= vdd + 0.1", f"{extracted}, pd"),
        span_row("wake-up to 15 mV of the final output", "both",
                 run.at_corners("wake_up", max), 1, "us", "<= 20", f"{extracted}, wake_up"),
    ]
    lines = ["Power-down", "----------", "",
             "With pd at vdd the IP draws the current below from its vdd pin, measured through a "
             "zero-volt source in that pin alone, with the photocurrent and the reference fed "
             "from a supply of their own. The IP keeps sinking the 50 uA into ibias, so that a "
             "shared reference is not disturbed, and keeps the input sink biased, so that light "
             "still flows to vss and ``in`` stays near vss. Leakage is worst with ff devices hot "
             "at the high supply, which no corner holds, so the current and the outputs are also "
             "given with each corner's process at 85 C and 1.26 V. Each figure is the worst over "
             "both ranges and 0 and 250 uA of DC photocurrent; the input's level is the highest "
             "over a sweep from 0 to 500 uA.", ""]
    lines += table(("figure", "range", "min", "typ", "max", "unit", "limit", "source"), rows)
    lines += ["Wake-up starts from the operating point with pd high and ends when outp, outn "
              "and outp - outn are each within 15 mV of their final values, in both ranges at 0 "
              "and 250 uA. In power-down the integrator of the offset loop is held near the "
              "voltage at which the correction source carries a seventh of its balance current, "
              "so the loop resumes from there.", ""]
    return lines


def model_section(run, pictures):
    lines = ["Behavioural model", "-----------------", "",
             "The model bench fits, for each range, ``Z(s) = Z0 (1 + s/w_z) / (1 + s/(Q w_p) + "
             "s^2/w_p^2)`` times a second-order high-pass for the offset loop to the .ac of the "
             "top level at each corner, with every block extracted. Z0 is the magnitude of Z at 100 MHz. The "
             "high-pass is fitted below 10 MHz and the poles and zero from 10 MHz to 1.5 times the "
             "-3 dB frequency. The model also holds the noise from .noise, the offset over 30 "
             "seeds and a compression curve from a DC sweep of photocurrent with the loop held. "
             "Its own transimpedance and bandwidth are held to the specification's limits, and its "
             "range L bandwidth must lie within 10 % of the .ac.", ""]
    rows = []
    for corner in CORNERS:
        def printed(name):
            return run.printed("model", corner, name)[0]

        rows.append([corner, fixed(printed("zt_h_db"), 1), fixed(printed("bw_h_ghz"), 2),
                     fixed(printed("zt_l_db"), 1), fixed(printed("bw_l_ghz"), 2),
                     fixed(printed("bw_l_error_pct"), 1), fixed(printed("low_cut_h_khz"), 0),
                     fixed(printed("low_cut_l_khz"), 0)])
    lines += table(("corner", "Zt H, dBohm", "BW H, GHz", "Zt L, dBohm", "BW L, GHz",
                    "BW L error, %", "low cut H, kHz", "low cut L, kHz"), rows)

    # sensitivity
    lines += ["Sensitivity is the photocurrent for Q = 7 (bit error rate 1e-12) with the slicer at "
              "zero. It is computed on a PRBS15 segment of 100000 bits through the model, with the "
              "output noise from .noise, once with no offset and once with the end of mean plus or "
              "minus 3 sigma of the model's offset further from zero.", ""]
    rows = []
    for corner in CORNERS:
        sensitivity = run.model(corner)["sensitivity"]
        for name in ("h", "l"):
            found = sensitivity[name]
            rows.append([corner, name.upper(), fixed(found["q_10u"], 2),
                         microamps(found["ipp_a"]), fixed(1e3 * found["offset_v"], 2),
                         microamps(found["ipp_offset_a"])])
    lines += table(("corner", "range", "Q at 10 uA pp", "input for Q = 7", "offset, mV",
                    "input for Q = 7 with offset"), rows)
    highest = max(run.model(corner)["sensitivity"][name]["q_10u"]
                  for corner in CORNERS for name in ("h", "l"))
    if highest < 7:
        lines += [f"At 10 uA pp the model's Q is {highest:.1f} or less, so the specification's "
                  "smallest input gives no errors in the 127 judged bits of the transistor runs but "
                  "would not reach a bit error rate of 1e-12."]
    lines += ["The long-PRBS eyes and the sensitivity against offset are on the page Long-PRBS "
              "records of the model (``make model-records``).", "",
              f".. image:: {pictures['sensitivity']}", "",
              "Input for Q = 7 against a fixed output offset, from the model fitted at tt, drawn by "
              "``make model-records``. The dotted lines mark the 3-sigma offset of each range.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okarange.datasheet",
                                     description="Write the datasheet from a whole sign-off run.")
    parser.add_argument("run", help="folder of the whole signoff run of okarange_tia")
    parser.add_argument("--blocks", default="build/signoff",
                        help="folder holding the signoff run of each drawn block")
    parser.add_argument("--bond", default="build/signoff/supply_bond",
                        help="folder of the signoff sim run of supply_bond")
    parser.add_argument("--out", default="doc/datasheet.rst", help="page to write")
    args = parser.parse_args(argv)
    pictures = {"zt": "zt_corners.png", "noise": "noise_density.png", "eyes": "eyes_tt.png",
                "layout": "{block}_layout.png", "sensitivity": "model_sensitivity.png",
                "supply": "supply_rejection.png", "supply_input": "supply_input.png",
                "macro": "tia_top_layout.png"}
    try:
        run = Run(args.run, args.blocks, args.bond)
        progress(f"{args.run}: verdict {run.report.get('verdict')}, "
                 f"{sum(len(values) for values in run.rows.values())} values")
        write(run, args.out, pictures)
    except (DatasheetError, RecordError, ValueError, KeyError) as error:
        print(f"okarange.datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
