# parallel fingers of an extracted netlist merged into one instance

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
from merge_units import MergeError, merge  # noqa: E402


def case_lines():
    return (CASES / "parallel_fingers.spice").read_text().splitlines()


def test_fingers_on_the_same_nets_become_one_instance():
    merged, devices = merge(case_lines())
    mos = [line for line in merged if "sg13_lv" in line]
    print("\n".join(mos))
    assert devices == 4
    assert mos[0] == ("X0 a g vss vss sg13_lv_nmos ad=2e-12 as=1e-12 pd=1e-05 ps=5e-06 "
                      "l=1u pre_layout=0 w=4u m=3")
    assert mos[3].startswith("X5 vdd vdd vdd vdd sg13_lv_pmos") and mos[3].endswith("m=2")
    assert "X7 a b vss rhigh l=15u w=0.5u" in merged
    assert "Cw0 a vss 1.5e-15" in merged


def test_a_finger_of_another_width_stays_apart():
    merged, _ = merge(case_lines())
    assert any(line.startswith("X4 a g vss vss") and "w=2u" in line for line in merged)
    assert any(line.startswith("X3 b g vss vss") and line.endswith("m=1") for line in merged)


def test_a_finger_without_junction_areas_is_refused():
    with pytest.raises(MergeError, match="junction areas"):
        merge(["X0 a g vss vss sg13_lv_nmos w=4u l=1u"])


def run(folder, netlist):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(spiceinit), f"kit start-up file {spiceinit} not found"
    folder.mkdir()
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(CASES / "parallel_fingers_bench.cir", folder)
    (folder / "fingers.spice").write_text(netlist)
    print(f"running ngspice in {folder}")
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "parallel_fingers_bench.cir"], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert set(values) == {"ia_ua", "ib_ua", "ya_us"}, done.stdout[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_merged_fingers_simulate_as_extracted(tmp_path):
    extracted = run(tmp_path / "extracted", "\n".join(case_lines()) + "\n")
    merged, _ = merge(case_lines())
    together = run(tmp_path / "merged", "\n".join(merged) + "\n")
    print(f"as extracted {extracted}, merged {together}")
    for name, value in extracted.items():
        assert together[name] == pytest.approx(value, rel=1e-6)
