# Power-down section

from okarange.datasheet.text import EXTRACTED, span_row, table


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
