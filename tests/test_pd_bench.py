# power-down benches: the measured pin carries the IP's own current only (Design review, D2)

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches"


def elements(deck):
    # element name to its node list, from a plain deck without continuation lines
    found = {}
    for line in (BENCHES / deck).read_text().splitlines():
        words = line.split()
        if words and words[0][0].upper() in "VIR" and not line.startswith("*"):
            found[words[0].lower()] = [word.lower() for word in words[1:3]]
    return found


def test_pin_current_through_a_zero_volt_source():
    print("pd.sp: the supply reaches vdd only through vpin, a source of 0 V")
    parts = elements("pd.sp")
    assert parts["vpin"] == ["supply", "vdd"]
    line = next(line for line in (BENCHES / "pd.sp").read_text().splitlines()
                if line.lower().startswith("vpin "))
    assert line.split()[3] == "0"
    feeding_vdd = [name for name, nodes in parts.items() if "vdd" in nodes]
    assert feeding_vdd == ["vpin"]


@pytest.mark.parametrize("deck", ["pd.sp", "wake_up.sp"])
def test_light_and_reference_fed_apart(deck):
    print(f"{deck}: the photocurrent and the reference come from a node of their own")
    parts = elements(deck)
    for name in ("iref", "ipd"):
        plus = parts[name][0]
        assert plus not in ("vdd", "supply"), f"{name} draws from {plus}"
    assert parts["vown"] == ["own", "0"]
