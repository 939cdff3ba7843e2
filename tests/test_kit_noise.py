# kit resistors show their thermal noise in .noise

import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES

BOLTZMANN = 1.380649e-23


def run_case(folder):
    # copy the kit's start-up file beside the deck, as ngspice needs it to load the models
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(spiceinit), f"kit start-up file {spiceinit} not found"
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(CASES / "resistor_noise.cir", folder)

    print(f"running ngspice on resistor_noise.cir in {folder}")
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "resistor_noise.cir"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    for name in ("rp_ohm", "rh_ohm", "rp_noise", "rh_noise"):
        assert name in values, f"{name} missing from the ngspice output"
    return {name: float(value) for name, value in values.items()}


def test_rppd_and_rhigh_thermal_noise(tmp_path):
    values = run_case(tmp_path)
    temperature = 300.15
    for resistor in ("rp", "rh"):
        resistance = values[f"{resistor}_ohm"]
        expected = math.sqrt(4 * BOLTZMANN * temperature * resistance)
        print(f"{resistor}: {resistance:.1f} ohm, {values[resistor + '_noise']:.4g} V/rtHz "
              f"against 4kTR {expected:.4g}")
        assert values[f"{resistor}_noise"] == pytest.approx(expected, rel=0.01)
