# Behavioural model section

from okarange.datasheet.run import CORNERS
from okarange.datasheet.text import fixed, table
from okarange.model_records import microamps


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
