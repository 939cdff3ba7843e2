# shared test helpers

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_ngspice(deck, folder, log_name="ngspice.log"):
    # Run in the given folder so relative writes and includes land there. A
    # missing ngspice raises here, so the test fails rather than skips.
    local = Path(folder) / Path(deck).name
    if Path(deck).resolve() != local.resolve():
        shutil.copy(deck, local)
    print(f"running ngspice on {local.name} in {folder}")
    with open(Path(folder) / log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", local.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=120)
    text = (Path(folder) / log_name).read_text(errors="replace")
    assert done.returncode == 0, f"ngspice failed on {local.name}:\n{text[-2000:]}"
    return text
