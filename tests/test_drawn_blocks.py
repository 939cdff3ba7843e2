# drawn blocks in the sign-off configurations

import re
import tomllib

from conftest import ROOT
from test_makefile import make_variable

CONFIG = ROOT / "signoff" / "okarange_tia.toml"


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def drawn_cells(config):
    return {cell["name"]: cell.get("layout", "") for cell in config.get("cell", [])}


def netlists(config):
    return {cell["name"]: cell.get("extracted", "") for cell in config.get("cell", [])}


def command_benches_short_of_cells(config):
    # a command bench gets only the cells it lists extracted, the rest from schematics
    cells = set(config["library"]["cells"])
    short = {}
    for bench in config["bench"]:
        if "command" not in bench:
            continue
        listed = bench.get("cell", [])
        listed = {listed} if isinstance(listed, str) else set(listed)
        if cells - listed:
            short[bench["name"]] = sorted(cells - listed)
    return short


def patched_files(patch_text):
    return set(re.findall(r"^\+\+\+ b/(\S+)", patch_text, flags=re.MULTILINE))


def faults_short_of_layout(config, drawn):
    # a fault in a drawn block must reach its layout, or the rows never see it
    short = {}
    for fault in config.get("fault", []):
        files = patched_files((ROOT / fault["patch"]).read_text())
        for cell in drawn:
            if f"spice/{cell}.spice" not in files:
                continue
            if f"layout/{cell}.tcl" not in files or fault.get("build") != "make netlists":
                short[fault["name"]] = cell
    return short


def test_every_cell_is_drawn_and_built():
    config = load(CONFIG)
    drawn = drawn_cells(config)
    merged = netlists(config)
    built = make_variable("LAYOUTS")
    print(f"cells with a layout key: {sorted(drawn)}; make layout builds {built}")
    for cell in config["library"]["cells"]:
        assert drawn.get(cell) == f"build/layout/{cell}.gds", f"{cell} has no layout key"
        assert merged.get(cell) == f"build/netlists/{cell}.spice", f"{cell} is not the merged netlist"
        assert cell in built, f"make layout does not build {cell}"
        assert (ROOT / "layout" / f"{cell}.tcl").is_file(), f"no layout script for {cell}"
        assert (ROOT / "signoff" / f"{cell}.toml").is_file(), f"no configuration for {cell}"


def test_every_command_bench_takes_every_cell_extracted():
    short = command_benches_short_of_cells(load(CONFIG))
    print(f"command benches short of a cell: {short}")
    assert not short, f"these command benches would simulate schematics: {short}"


def test_a_bench_short_of_one_cell_is_found():
    config = load(CONFIG)
    for bench in config["bench"]:
        if bench["name"] == "headroom":
            bench["cell"] = ["tia_core", "poststage", "bias"]
    assert command_benches_short_of_cells(config) == {"headroom": ["offset_loop"]}


def test_every_fault_in_a_drawn_block_patches_its_layout():
    config = load(CONFIG)
    short = faults_short_of_layout(config, drawn_cells(config))
    print(f"faults checked: {[fault['name'] for fault in config['fault']]}")
    assert not short, f"these faults patch a drawn block's schematic alone: {short}"


def test_a_schematic_only_fault_is_found(tmp_path):
    patch = tmp_path / "schematic_only.patch"
    patch.write_text("Deliberate test bug: a copy for this test.\n\n"
                     "--- a/spice/bias.spice\n+++ b/spice/bias.spice\n")
    config = {"fault": [{"name": "schematic_only", "patch": str(patch), "build": "make netlists"}]}
    assert faults_short_of_layout(config, {"bias": "build/layout/bias.gds"}) == {
        "schematic_only": "bias"}
