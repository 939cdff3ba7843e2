# PRBS bench time step against half of it, at the typical corner

import os
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from okarange import prbs_bench
from okarange.bench import BLOCKS, run_ngspice

MODELS = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"))


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    # typical corner header and the kit's start-up file, as signoff gives them to a bench
    folder = tmp_path_factory.mktemp("prbs_step")
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "ngspice")
    assert os.path.isdir(models), f"kit models {models} not found"
    lines = [f".lib {models}/models/{library} {section}" for library, section in MODELS]
    lines += [".option reltol=1e-4 method=gear", ".temp 27", ".param vdd=1.2"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(os.path.join(models, ".spiceinit"), folder / ".spiceinit")
    return folder


def run_pair(kit, range_name):
    # the bench's own step and half of it, side by side
    step = prbs_bench.RANGES[range_name][3]
    netlists = [str(ROOT / "spice" / f"{block}.spice") for block in BLOCKS]
    runs = {}
    for name, chosen in (("bench", step), ("half", step / 2)):
        folder = kit / f"{range_name}_{name}"
        folder.mkdir()
        deck = prbs_bench.amplitude_deck(str(ROOT), str(kit / "header.spice"), netlists,
                                         str(folder), range_name, "10u", 10e-6, chosen)
        runs[name] = (folder, deck)
    print(f"range {range_name.upper()}: steps {step:g} and {step / 2:g} s")
    return runs


def test_half_step_gives_the_same_eye(kit, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(kit))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    runs = {(range_name, name): run
            for range_name in ("h", "l") for name, run in run_pair(kit, range_name).items()}
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = [pool.submit(run_ngspice, deck, str(folder), "prbs_10u", str(ROOT))
                   for folder, deck in runs.values()]
    for future in futures:
        future.result()

    for range_name in ("h", "l"):
        bench, half = (prbs_bench.eye(str(runs[(range_name, name)][0]), range_name, "10u")
                       for name in ("bench", "half"))
        print(f"range {range_name.upper()}: opening {bench.opening_v * 1e3:.5f} mV against "
              f"{half.opening_v * 1e3:.5f} mV at half the step")
        assert bench.errors == half.errors == 0
        assert bench.opening_v == pytest.approx(half.opening_v, rel=0.01)
