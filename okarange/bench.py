# Decks and ngspice runs for the command benches

import os
import re
import subprocess
import sys

from okarange.netlist import Circuit, NetlistError, read_file, read_text

BLOCKS = ("tia_core", "poststage", "offset_loop", "bias")
FAILURES = re.compile(r"^\s*error\b|doanalyses|simulation\(s\) aborted|"
                      r"iteration limit|timestep too small|no convergence|"
                      r"source stepping failed|transient op", re.M | re.I)
# A singular matrix passes only where gmin or source stepping then completes the operating point.
SINGULAR = re.compile(r"singular matrix", re.I)
STEPPING = re.compile(r"singular matrix|^note: starting .*stepping|gmin stepping failed|^\s*$", re.I)
STEPPED = re.compile(r"^note: .*stepping completed", re.I)
PROBE_LINE = re.compile(r"^probe\b", re.M)


class BenchError(Exception):
    pass


def progress(name, message):
    print(f"{name}: {message}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
    values = [os.environ.get(name) for name in names]
    if not all(values):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER must be set")
    return os.getcwd(), *values


def block_netlists(root, netlist, blocks=BLOCKS):
    # take each block from the sign-off netlist, else from its schematic
    given = read_file(netlist).subckts
    paths = [netlist]
    for block in blocks:
        if block not in given:
            paths.append(os.path.join(root, "spice", f"{block}.spice"))
    return paths


def circuit(root, netlists, top_text):
    # the same files and top lines that the deck includes, flattened
    netlist = None
    for path in netlists:
        netlist = read_file(path, root, netlist)
    return Circuit(read_text(top_text, "deck top", root, netlist))


class Probes:

    def __init__(self):
        self.keys = []

    def add(self, key, expression):
        if key in self.keys or " " in key:
            raise BenchError(f"probe key {key!r} is used twice or holds a space")
        index = len(self.keys)
        self.keys.append(key)
        return [f"let probe{index} = {expression}", f'echo "probe {key} $&probe{index}"']

    def read(self, text):
        # every echoed probe must hold one number, and every probe must be there
        values = {}
        for line in text.splitlines():
            if not PROBE_LINE.match(line):
                continue
            words = line.split()
            try:
                if len(words) != 3 or words[1] not in self.keys:
                    raise ValueError
                values[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"unparsed line from ngspice: {line!r}") from None
        missing = [key for key in self.keys if key not in values]
        if missing:
            raise BenchError(f"no value from ngspice for {', '.join(missing[:5])}"
                             + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
        return values


def deck_text(title, header, netlists, top_text, control):
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [top_text.rstrip("\n"), ".control", "set num_threads=1"]
    lines += control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, log):
    match = FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise BenchError(f"ngspice failed ({line.strip()!r}), see {log}")
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if not SINGULAR.search(line):
            continue
        rest = lines[number + 1:]
        follow = next((later for later in rest if not STEPPING.search(later)), "")
        if not STEPPED.search(follow):
            raise BenchError(f"ngspice failed ({line.strip()!r} and no stepping completed "
                             f"after it), see {log}")


def run_ngspice(deck, run_dir, name, root):
    # run from the project's root so that the decks' relative includes resolve
    path = os.path.join(run_dir, f"{name}.sp")
    log = os.path.join(run_dir, f"{name}.log")
    with open(path, "w") as stream:
        stream.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=root, capture_output=True, text=True)
    with open(log, "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(result.stdout + result.stderr, log)
    return result.stdout


def run_main(name, main):
    try:
        main()
    except (BenchError, NetlistError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
