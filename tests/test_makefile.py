# make run against the sign-off rows

import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIG = ROOT / "signoff" / "okarange_tia.toml"
LANE = ROOT / "signoff" / "okarange_lane.toml"
RUNS = [(CONFIG, "BENCHES"), (LANE, "LANE_BENCHES")]


def make_variable(name):
    # let make itself expand the variable, continuation lines and all
    done = subprocess.run(["make", "-s", "--no-print-directory", "--eval",
                           f"print-variable: ; @echo $({name})", "print-variable"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    print(f"make {name}: {done.stdout.strip()}")
    return done.stdout.split()


def configuration(path):
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.get("include")
    if included:
        parent = configuration(ROOT / included)
        config["spec"] = parent.get("spec", []) + config.get("spec", [])
    return config


def benches_read_at_tt(config):
    # the bench of every row that runs at the typical corner
    return {row["figure"].split(".")[0] for row in config["spec"]
            if "tt" in row.get("corners", ["tt"])}


@pytest.mark.parametrize("config_path, variable", RUNS)
def test_make_run_holds_every_row_at_tt(config_path, variable):
    config = configuration(config_path)
    listed = make_variable(variable)
    read = benches_read_at_tt(config)
    print(f"rows at tt read {len(read)} benches: {sorted(read)}")
    assert read, "no row found in the configuration"
    assert not read - set(listed), f"make run leaves out {sorted(read - set(listed))}"


@pytest.mark.parametrize("config_path, variable", RUNS)
def test_make_run_names_real_benches(config_path, variable):
    config = configuration(config_path)
    names = {bench["name"] for bench in config["bench"]}
    listed = make_variable(variable)
    assert len(listed) == len(set(listed)), "a bench is listed twice"
    assert not set(listed) - names, f"no such bench: {sorted(set(listed) - names)}"


def test_rows_read_at_tt_by_corner():
    # a row limited to other corners is not read at tt, one without corners is
    config = {"spec": [{"figure": "a.x"}, {"figure": "b.y", "corners": ["tt", "ss_cold"]},
                       {"figure": "c.z", "corners": ["ss_hot"]}]}
    assert benches_read_at_tt(config) == {"a", "b"}
