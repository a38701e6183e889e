# ------------------------------------------------------------------------------
# tester.py    fuse map, test record and verdict of one part
# ------------------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path

BITS = ("code_in4", "code_in3", "code_in2", "code_in1", "code_in0")
FUSES = (*BITS, "code", "corner", "seed", "done", "sat")
RECORD = ("vdd", "vpa", "temp", "iq_ma", "iq_25c_ma", "iq_cold_ma", "iq_hot_ma")
LIMITS = Path(__file__).resolve().parents[1] / "signoff/wigeon_pa.limits.toml"
DRAWS = 100_000


def trimmed_current_limits():
    """Bounds of the trimmed cell current, from the specification's row iq_trim."""
    with open(LIMITS, "rb") as source:
        row = next(row for row in tomllib.load(source)["spec"] if row["name"] == "iq_trim")
    return row["min"], row["max"]


LOW_MA, HIGH_MA = trimmed_current_limits()


class PartError(Exception):
    pass


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------
def first_sample(draw):
    """The ngspice seed of the first sample that `signoff sim --seed DRAW` runs."""
    if isinstance(draw, bool) or not isinstance(draw, int) or not 0 <= draw < DRAWS:
        raise PartError(f"the draw must be a whole number from 0 to {DRAWS - 1}, not {draw!r}")
    # signoff numbers the samples of draw N from N * 10000 + 1, and takes N
    # modulo 100000, so a larger draw would repeat a smaller one.
    return draw * 10_000 + 1


def part_name(corner, seed):
    return f"{corner}_sample_{seed}"


# ------------------------------------------------------------------------------
# Files of name and value pairs
# ------------------------------------------------------------------------------
def write_pairs(path, pairs):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    width = max(map(len, pairs))
    path.write_text("".join(f"{name:<{width}}  {value}\n" for name, value in pairs.items()))


def read_pairs(path, names):
    """{name: text} of a file holding exactly these names, one a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PartError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PartError(f"{path}: cannot be read ({error})") from None

    pairs = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise PartError(f"{path}:{number}: a name and one value expected")
        name, value = fields
        if name not in names:
            raise PartError(f"{path}:{number}: unknown name '{name}'")
        if name in pairs:
            raise PartError(f"{path}:{number}: '{name}' is given twice")
        pairs[name] = value
    if missing := [name for name in names if name not in pairs]:
        raise PartError(f"{path}: no {', '.join(missing)}")
    return pairs


def _whole(path, name, text, low, high):
    if not re.fullmatch(r"\d+", text) or not low <= int(text) <= high:
        raise PartError(f"{path}: {name} must be a whole number from {low} to {high}, not '{text}'")
    return int(text)


# ------------------------------------------------------------------------------
# Fuse map
# ------------------------------------------------------------------------------
def write_fuses(path, code, corner, seed, done, sat):
    if not 0 <= code <= 31 or not re.fullmatch(r"\w+", corner) or seed < 1:
        raise PartError(f"no fuse map for code {code}, corner '{corner}', seed {seed}")
    bits = {name: (code >> (4 - index)) & 1 for index, name in enumerate(BITS)}
    write_pairs(path, bits | {"code": code, "corner": corner, "seed": seed, "done": int(bool(done)),
                              "sat": int(bool(sat))})


def read_fuses(path):
    """The fuse map as {name: value}, with the bits checked against the code."""
    pairs = read_pairs(path, FUSES)
    fuses = {name: _whole(path, name, pairs[name], 0, 1) for name in (*BITS, "done", "sat")}
    fuses["code"] = _whole(path, "code", pairs["code"], 0, 31)
    fuses["seed"] = _whole(path, "seed", pairs["seed"], 1, 10 ** 12)
    fuses["corner"] = pairs["corner"]
    if not re.fullmatch(r"\w+", fuses["corner"]):
        raise PartError(f"{path}: '{fuses['corner']}' is not a corner name")
    if sum(fuses[name] << (4 - index) for index, name in enumerate(BITS)) != fuses["code"]:
        raise PartError(f"{path}: the bits do not give code {fuses['code']}")
    return fuses


# ------------------------------------------------------------------------------
# Test record
# ------------------------------------------------------------------------------
def write_record(path, values):
    write_pairs(path, {name: f"{values[name]:.6g}" for name in RECORD})


def read_record(path):
    pairs = read_pairs(path, RECORD)
    values = {}
    for name, text in pairs.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise PartError(f"{path}: {name} '{text}' is not a number") from None
        if not math.isfinite(values[name]):
            raise PartError(f"{path}: {name} is not finite")
    return values


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------
def drift_pct(current, reference):
    if reference <= 0:
        raise PartError(f"no drift from a reference current of {reference} mA")
    return 100.0 * (current - reference) / reference


def worst(values):
    """The value farthest from zero, the first where two are equally far."""
    if not values:
        raise PartError("no value to pick the worst from")
    return max(values, key=abs)


def verdict(iq_ma, done, sat):
    """The reasons a part fails, none for a part that passes."""
    reasons = []
    if not done:
        reasons.append("the search never raised DONE")
    if sat:
        reasons.append("the search raised SAT")
    if not LOW_MA <= iq_ma <= HIGH_MA:
        reasons.append(f"cell current {iq_ma:.3f} mA is outside {LOW_MA} to {HIGH_MA} mA")
    return reasons
