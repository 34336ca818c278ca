"""Sizing engine: the parts that every cell shares. A cell package (hatchsize/NAME/) sizes the cell and hands the
engine a Cell table of what is particular to it."""

import math
import tomllib
from pathlib import Path
from typing import Callable, NamedTuple

from hatchsize.spice import KIT

ROOT = Path(__file__).resolve().parent.parent.parent


class EngineError(Exception):
    pass


class Target(NamedTuple):
    """a target that the engine checks and a bench measures: the purpose of the evaluations that check it (core
    for every figure at a point's own bias), the bench and its figure, the loop bench's load (free or loaded,
    None for another bench), the spec's bound (an attribute of the cell's spec) and its sense, the reading of the
    bench figure as the target's value from the prediction entry, and the points where it is checked (None for
    all)"""
    purpose: str
    bench: str
    figure: str
    load: str | None
    bound: str
    sense: str
    reading: Callable | None = None
    points: tuple | None = None


class Cell(NamedTuple):
    """what the engine is handed of a cell: its name (the sizes file's section and layout/NAME.py), the nets
    whose wiring the model carries, each input pin's path to a device terminal, the benches whose figures the
    sign-off rows print, the core points compared, the compared figures {prediction: (bench, figure, rule)} and
    the tolerance of each rule, the loop bench with its figures {prediction: (figure, loaded, rule)}, the mismatch
    comparison (point, bench, {prediction: figure}), the figure pairs whose order is compared {label: (bench,
    first, second, first name, second name)}, the figures a bench may print as one less the figure, and the
    targets {name: Target}"""
    name: str
    wired: tuple
    series: dict
    benches: tuple
    points: tuple
    figures: dict
    tolerances: dict
    loop_bench: str
    loop_figures: dict
    sigma: tuple
    ordered: dict
    complements: dict
    targets: dict


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise EngineError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise EngineError(f"{path}: garbled {what} ({error})") from None


def number(table, key, where, low=None, high=None):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EngineError(f"{where}: {key} must be a number, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise EngineError(f"{where}: {key} = {value:g} is outside {low:g} to {high:g}")
    return float(value)


def section(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, dict):
        raise EngineError(f"{where}: no [{key}] section")
    return value


def read_spec(path):
    """the spec file and the corners of the limits file it names"""
    path = Path(path)
    spec = read_toml(path, "spec file")
    kit = spec.get("kit")
    if kit != KIT:
        raise EngineError(f"{path}: kit {kit!r} is not supported, hatchsize sizes for {KIT} only")
    limits = spec.get("limits")
    if not isinstance(limits, str):
        raise EngineError(f"{path}: no limits file named")
    limits_path = ROOT / limits if not Path(limits).is_absolute() else Path(limits)
    corners = {}
    for corner in read_toml(limits_path, "limits file").get("corner", []):
        try:
            corners[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                       "temp": float(corner["temp"]), "res": corner.get("res", "typ")}
        except (KeyError, TypeError, ValueError):
            raise EngineError(f"{limits_path}: garbled corner {corner!r}") from None
    if not corners:
        raise EngineError(f"{limits_path}: no corners")
    return spec, corners


def config_rows(path):
    """(file, row) of every [[spec]] row of a sign-off configuration and of the files it includes, a relative path
    taken from the project root"""
    found, seen, queue = [], set(), [path]
    while queue:
        name = queue.pop(0)
        file = Path(name) if Path(name).is_absolute() else ROOT / name
        if file in seen:
            continue
        seen.add(file)
        config = read_toml(file, "sign-off configuration")
        include = config.get("include", [])
        queue += [include] if isinstance(include, str) else list(include)
        rows = config.get("spec", [])
        if not isinstance(rows, list):
            raise EngineError(f"{file}: garbled [[spec]] rows")
        found += [(file, row) for row in rows]
    return found


def row_points(path, corners, figures):
    """{target: sorted (corner, bias)} of every row of a sign-off configuration and the files it includes that
    checks a figure of a bench of the cell, where figures maps each predicted bench.figure to the target it
    checks; a row without corners checks every corner, one without a bias the benches' own bias of 1"""
    benches = {name.split(".")[0] for name in figures}
    found = {}
    for file, row in config_rows(path):
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(figure, str):
            raise EngineError(f"{file}: a row without a figure")
        if figure.split(".")[0] not in benches or row.get("stretch"):
            continue
        if figure not in figures:
            raise EngineError(f"{file}: row {row.get('name')!r} checks {figure}, which the engine does not predict")
        places, at = row.get("corners", list(corners)), row.get("at", {})
        if not isinstance(places, list) or not isinstance(at, dict):
            raise EngineError(f"{file}: row {row.get('name')!r} has garbled corners or at")
        unknown = [corner for corner in places if corner not in corners]
        if unknown:
            raise EngineError(f"{file}: row {row.get('name')!r} names corners {unknown} of no limits file")
        biases = at.get("bias", 1.0)
        biases = biases if isinstance(biases, list) else [biases]
        if not all(isinstance(bias, (int, float)) and not isinstance(bias, bool) and 0.1 <= bias <= 3
                   for bias in biases):
            raise EngineError(f"{file}: row {row.get('name')!r} has a bias that is not a number in 0.1 to 3")
        for corner in places:
            for bias in biases:
                found.setdefault(figures[figure], set()).add((corner, round(float(bias), 4)))
    return {target: sorted(places) for target, places in found.items()}


# sizes file

def value(number, digits=5):
    if isinstance(number, str):
        return '"' + number.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(number, bool):
        return "true" if number else "false"
    if isinstance(number, int):
        return str(number)
    text = f"{number:.{digits}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def describe(miss):
    name, point, value, limit, amount = miss[:5]
    if not math.isfinite(amount):
        return f"{name} at {point}: {miss[5]}"
    return f"{name} at {point}: {value:.4g} against {limit:.4g}, {'short' if amount > 0 else 'clear'} by {abs(amount):.3g}"


def marginal(checks):
    """checks whose prediction lies within the engine's tolerance of its bound, either side"""
    return [item for item in checks if math.isfinite(item[4]) and abs(item[4]) <= item[5]]
