# Photodiode bias and capacitance section

import datetime
import os

from okarange.datasheet.run import CORNERS, FIGURE_LINE, DatasheetError, read_lines
from okarange.datasheet.text import EXTRACTED, fixed, span_row, table
from okarange.record import number

CATHODES = (("own_hf_ua", "cathode quiet"), ("cathode_vdd_hf_ua", "cathode on vdd"),
            ("cathode_rc_hf_ua", "cathode through 200 ohm and 20 pF"))
RANGES = (("H", 0), ("L", 1))
CAPACITANCES_FF = (150, 200, 250, 300, 350, 400)


def pd_cap_figures(folder, corner):
    # every figure that the capacitance sweep printed at one corner
    path = os.path.join(folder, "spec", "pd_cap", corner, "run.log")
    figures = {}
    for line in read_lines(path):
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), path)
    return path, figures


def sweep_value(folder, corner, name):
    path, figures = pd_cap_figures(folder, corner)
    if name not in figures:
        raise DatasheetError(f"{path} prints no {name}")
    return figures[name]


def photodiode_section(run, pictures, pd_cap_folder):
    lines = ["Photodiode bias", "---------------", "",
             "The photodiode's cathode must sit on a quiet bias node, because ripple on it "
             "reaches ``in`` through the photodiode's own capacitance: 10 mV at 1 GHz on 250 fF "
             "is 15.7 uA, more than the smallest input. Feed the cathode from vdd through about "
             "200 ohm with 20 pF to vss, a pole near 40 MHz, which drops about 50 mV at 250 uA of "
             "light. Keep that filter outside the IP: fed from the IP's own vdd pin, it would carry "
             "the light through that pin.", "",
             "The supply bench gives the photocurrent that moves outp - outn as far as 10 mV of "
             "ripple on vdd, from 100 MHz to 2 GHz, with the cathode quiet (the IP's own figure), "
             "on vdd directly, and through the filter. These are figures with no row, from the "
             f"same whole run ({EXTRACTED}, supply).", ""]
    rows = []
    for name, label in CATHODES:
        for range_name, index in RANGES:
            values = []
            for corner in CORNERS:
                printed = run.printed("supply", corner, name)
                if len(printed) != 2:
                    raise DatasheetError(f"supply at {corner} printed {len(printed)} values of "
                                         f"{name}, not one a range")
                values.append(printed[index])
            rows.append(span_row(f"input current per 10 mV, 100 MHz to 2 GHz, {label}",
                                 range_name, values, 2, "uA", "", f"{EXTRACTED}, supply"))
    lines += table(("figure", "range", "min", "typ", "max", "unit", "limit", "source"), rows)
    lines += [f".. image:: {pictures['photodiode_bias']}", "",
              "Photocurrent per 10 mV of ripple at the four corners with the cathode quiet "
              "(solid), on vdd (dotted) and through the filter (dash-dot). The shaded band runs "
              "from 100 MHz to 2 GHz.", ""]

    # bandwidth and peaking against photodiode capacitance
    report = os.path.join(pd_cap_folder, "spec", "table.md")
    if not os.path.isfile(report):
        raise DatasheetError(f"no pd_cap run in {pd_cap_folder}")
    finished = datetime.datetime.fromtimestamp(os.path.getmtime(report), datetime.timezone.utc)
    lines += ["Photodiode capacitance", "----------------------", "",
              "Bandwidth falls and range L peaks more as the photodiode's capacitance grows. The "
              "table gives the -3 dB bandwidth at ss_hot, where it is lowest, and the peaking at "
              "ff_cold, where it is highest, with 50 uA of light and every block extracted (bench "
              "pd_cap, ``signoff sim signoff/okarange_tia.toml pd_cap --corner ss_hot,ff_cold`` that "
              f"finished on {finished:%Y-%m-%d %H:%M UTC}, on the same netlists). The peaking is "
              "taken from 1 MHz up, so a flat value is the offset loop's own low-frequency peak. "
              "No row judges these figures: the specification's rows hold at 250 fF.", ""]
    rows = []
    for capacitance in CAPACITANCES_FF:
        row = [str(capacitance)]
        for range_name in ("h", "l"):
            row.append(fixed(sweep_value(pd_cap_folder, "ss_hot",
                                         f"bw_{range_name}_{capacitance}ff_ghz"), 2))
        for range_name in ("h", "l"):
            row.append(fixed(sweep_value(pd_cap_folder, "ff_cold",
                                         f"peaking_{range_name}_{capacitance}ff_db"), 2))
        rows.append(row)
    lines += table(("photodiode, fF", "bandwidth H, GHz", "bandwidth L, GHz", "peaking H, dB",
                    "peaking L, dB"), rows)
    lines += [f".. image:: {pictures['photodiode_capacitance']}", ""]
    return lines
