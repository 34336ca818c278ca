"""Sizing engine: targets in, device sizes and predicted figures out, one module per cell."""

import math
import tomllib
from pathlib import Path

from hatchsize.spice import KIT

ROOT = Path(__file__).resolve().parent.parent.parent


class EngineError(Exception):
    pass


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
