# ------------------------------------------------------------------------------
# simulate.py    decks composed and run for command benches
# ------------------------------------------------------------------------------
"""Command benches run more than one ngspice process, because the trim logic in
d_cosim can serve one analysis a process. Each process gets signoff's header
(models, corner, seed) and netlist (the cells), then the project's deck."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# A gmin or source stepping that fails is followed by the next method, and an
# operating point that none of them finds ends in "simulation(s) aborted".
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                     r"can not be reused|mismatched XSPICE|Unable to open|no such vector|"
                     r"Too (few|many) parameters|Undefined parameter|(?<!stepping )failed!?\s*$", re.M)
TESTER = {"vdd": 1.8, "vpa": 3.3, "temp": 25.0}


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
class Conditions:
    """The corner that signoff hands to a command bench, from its environment."""

    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vpa = float(environment["SIGNOFF_VPA"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        self.corner = environment.get("SIGNOFF_CORNER", "")
        self.seed = environment.get("SIGNOFF_SEED", "")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def inline(path, folder, parents=()):
    """The file's text with the project's .include files read in, and $ROOT files
    given to d_cosim linked into the run folder. ngspice lowers the case of a
    sim_args path, so each such file is reached through a lower-case link."""
    path = Path(path).resolve()
    if path in parents:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not re.search(r"/libs\.tech/|/sky130_fd_pr/", match[1]):
            other = (path.parent / os.path.expandvars(match[1])).resolve()
            if not other.is_file():
                raise SimulationError(f"{path.name}: no file {match[1]}")
            lines.append(inline(other, folder, (*parents, path)))
            continue
        lines.append(re.sub(r'"\$ROOT/([^"]+)"', lambda found: f'"./{link(ROOT / found[1], folder)}"', line))
    return "\n".join(lines)


def link(target, folder):
    if not target.is_file():
        raise SimulationError(f"{target} is missing; run make rtl first")
    name = re.sub(r"[^a-z0-9_.]", "_", target.name.lower())
    place = folder / name
    place.unlink(missing_ok=True)
    place.symlink_to(target)
    return name


def compose(conditions, deck, params=None, temp=None):
    """A whole deck: header, cells, overrides, then the deck without its title and .end."""
    body = inline(ROOT / deck, conditions.folder).split("\n")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    params = {"vdd": conditions.vdd, "vpa": conditions.vpa} | (params or {})
    lines = [f"* {Path(deck).stem} at {conditions.corner or 'own conditions'}",
             f'.include "{conditions.header}"', f'.include "{conditions.netlist}"', *body]
    # The last .param wins, and a spare card keeps ngspice from losing the last override.
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".temp {conditions.temp if temp is None else temp}", ".param spare_override=0", ".end"]
    return "\n".join(lines) + "\n"


def run(conditions, deck, name, params=None, temp=None, minutes=15):
    """Run one deck and return its figures {name: value}. Any ngspice error raises."""
    return run_text(conditions, compose(conditions, deck, params, temp), name, minutes)


def run_text(conditions, text, name, minutes=15):
    """Run a composed deck held as text."""
    path = conditions.folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=conditions.folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (conditions.folder / f"{name}.log").write_text(log + cpu_line(before))
    failures = [line.strip() for line in log.split("\n") if FAILURE.search(line)]
    if done.returncode or failures:
        raise SimulationError(f"{name}: ngspice failed ({'; '.join(failures[:3]) or f'exit {done.returncode}'}), "
                              f"see {conditions.folder / (name + '.log')}")
    return figures(log)


def cpu_line(before):
    """The CPU time of the ngspice process that ended last, as a log line that no
    figure parser reads."""
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    user, system = after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime
    return f"\nngspice CPU time: {user + system:.2f} s (user {user:.2f} s, system {system:.2f} s)\n"


def require(found, names, source):
    """The figures, or an error that names the first one that source did not print."""
    for name in names:
        if name not in found:
            raise SimulationError(f"{source} printed no {name}")
    return found


def figures(text):
    found = {}
    for line in text.split("\n"):
        if match := FIGURE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


# ------------------------------------------------------------------------------
# Trim at the tester's conditions
# ------------------------------------------------------------------------------
def trim(conditions, itrim_ua=90.0, name="trim_search", need_done=True):
    """The code that the search finds at 25 C with the tester's supplies. A search
    that never raises DONE is an error unless need_done is false."""
    found = run(conditions, "benches/trim_search.sp", name, params=TESTER | {"itrim": f"{itrim_ua}u"},
                temp=TESTER["temp"])
    require(found, ("code", "done", "sat"), f"{name}: the search")
    if need_done and found["done"] < 0.5 and itrim_ua > 0:
        raise SimulationError(f"{name}: the search never raised DONE")
    return found
