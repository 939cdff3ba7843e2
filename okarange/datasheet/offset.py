# Output offset section

from okarange.datasheet.run import CORNERS, DatasheetError
from okarange.datasheet.text import fixed, table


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
