"""Predictions of sizes.toml against the benches on the extracted cdu, as printed by signoff sim."""

import math
import re
from pathlib import Path

from hatchsize.engine import EngineError, read_toml
from hatchsize.engine.cdu import (BANDWIDTH_SHARE, ERROR_FLOOR, ERROR_SHARE, MARGIN_DEG, PEAK_DB, SUPPLY_SHARE,
                                  WIRED)

TOLERANCE = 0.25
# compared figures at each point: prediction key, bench, bench figure, tolerance rule
FIGURES = {
    "alpha_p": ("cdu_ac", "alpha_p", "error"),
    "alpha_n": ("cdu_ac", "alpha_n", "error"),
    "bw_p_mhz": ("cdu_ac", "bw_p_mhz", "bandwidth"),
    "bw_n_mhz": ("cdu_ac", "bw_n_mhz", "bandwidth"),
    "peak_p_db": ("cdu_peak", "peak_p_db", "peak"),
    "peak_n_db": ("cdu_peak", "peak_n_db", "peak"),
    "peak_p_loaded_db": ("cdu_peak", "peak_p_loaded_db", "peak"),
    "peak_n_loaded_db": ("cdu_peak", "peak_n_loaded_db", "peak"),
    "rp": ("zin", "rp", "share"),
    "rn": ("zin", "rn", "share"),
    "rz": ("zin", "rz", "share"),
    "idd_ua": ("cdu_ac", "idd_ua", "supply"),
}
POINTS = ("tt", "ss_hot", "ff_hot", "ss_cold")
SIGMA_POINT = "tt"

# loop figures of the fvf_loop bench at the same points: prediction key, bench figure, loaded
LOOP_FIGURES = {
    "gain_p_db": ("gain_p_db", False), "pm_p_deg": ("pm_p_deg", False), "pm_p_loaded_deg": ("pm_p_deg", True),
    "gain_n_db": ("gain_n_db", False), "pm_n_deg": ("pm_n_deg", False), "pm_n_loaded_deg": ("pm_n_deg", True),
    "gain_boost_db": ("gain_boost_db", False), "pm_boost_deg": ("pm_boost_deg", False),
}
LOOP_POINTS = POINTS
GAIN_TOLERANCE_DB = 1.5
PM_TOLERANCE_DEG = MARGIN_DEG


def agrees(rule, guess, value):
    """a prediction against its bench figure by the figure's rule"""
    if rule == "error":
        error, measured = abs(1 - guess), abs(1 - value)
        return abs(error - measured) <= max(ERROR_SHARE * measured, ERROR_FLOOR)
    if rule == "peak":
        return abs(guess - value) <= PEAK_DB
    share = {"bandwidth": BANDWIDTH_SHARE, "supply": SUPPLY_SHARE, "share": TOLERANCE}[rule]
    return value != 0 and abs(guess - value) <= share * abs(value)


LINE = re.compile(r"^(\w+) (\w+) bias=([0-9.]+)(?: load_ff=([0-9.]+))?( mismatch)?: (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
SPREAD = re.compile(r"^(\w+)=\S+\.\.\S+\(sigma ([-+0-9.eE]+)\)$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise EngineError(f"{where}: unparsed value {text!r}") from None
    if not math.isfinite(value):
        raise EngineError(f"{where}: value {text!r} is not finite")
    return value


def parse_sim(text, where="signoff sim output"):
    """bench figures by (bench, corner, bias) from the lines 'BENCH CORNER bias=B: name=value, ...', and the
    sigma of each figure from the mismatch lines under the key (bench, corner, bias, 'sigma')"""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, bias, load, mismatch, body = match.groups()
        key = (bench, corner, round(float(bias), 4)) + (("sigma",) if mismatch else ())
        if load is not None:
            key += (float(load),)
        figures = {}
        for item in body.split(", "):
            pattern = SPREAD if mismatch else PAIR
            part = pattern.match(item.strip())
            if not part:
                raise EngineError(f"{where}: unparsed figure {item.strip()!r} in {line.strip()!r}")
            figures[part[1]] = number(part[2], where)
        found[key] = figures
    if not found:
        raise EngineError(f"{where}: no bench figures")
    return found


def predictions(sizes):
    cell = read_toml(sizes, "sizes file").get("cdu", {})
    entries = cell.get("prediction")
    if not isinstance(entries, list) or not entries:
        raise EngineError(f"{sizes}: no [[cdu.prediction]] entries")
    table = {}
    for entry in entries:
        if isinstance(entry, dict) and entry.get("kind") == "core" and isinstance(entry.get("point"), str):
            table[entry["point"]] = entry
    return table


def allowance(sizes):
    """the wiring allowance in F that a sizes file was predicted with"""
    cell = read_toml(sizes, "sizes file").get("cdu", {})
    wired = cell.get("wiring_ff")
    if not isinstance(wired, dict) or any(net not in wired for net in WIRED):
        raise EngineError(f"{sizes}: no wiring_ff with the nets {', '.join(WIRED)}")
    return {net: number(str(wired[net]), str(sizes)) * 1e-15 for net in WIRED}


def compare(predicted, measured, mismatch=None, loops=False, points=POINTS):
    """rows (point, figure, predicted, measured, verdict) and the list of disagreements; the loop figures of the
    fvf_loop bench too where loops is set"""
    rows, wrong = [], []
    for point in points:
        entry = predicted.get(point)
        if entry is None:
            raise EngineError(f"no prediction at {point}")
        bias = round(float(entry["bias"]), 4)
        for name, (bench, figure, rule) in FIGURES.items():
            key = (bench, point, bias)
            if key not in measured:
                raise EngineError(f"no {bench} run at {point} with bias {bias:g}")
            if figure not in measured[key]:
                raise EngineError(f"the {bench} run at {point} with bias {bias:g} printed no {figure}")
            if name not in entry:
                raise EngineError(f"no predicted {name} at {point}")
            guess, value = float(entry[name]), measured[key][figure]
            good = agrees(rule, guess, value)
            rows.append((point, name, guess, value, "agrees" if good else "differs"))
            if not good:
                wrong.append(f"{name} at {point}: predicted {guess:.4g}, bench {value:.4g}")
        # the bandwidths of the two paths in the same order
        said = float(entry["bw_p_mhz"]) < float(entry["bw_n_mhz"])
        seen = measured[("cdu_ac", point, bias)]["bw_p_mhz"] < measured[("cdu_ac", point, bias)]["bw_n_mhz"]
        if said != seen:
            wrong.append(f"bandwidth order at {point}: predicted p {'below' if said else 'above'} n, bench "
                         f"p {'below' if seen else 'above'} n")
    if loops:
        more_rows, more_wrong = compare_loops(predicted, measured, points)
        rows, wrong = rows + more_rows, wrong + more_wrong
    if mismatch is not None:
        more_rows, more_wrong = compare_sigma(predicted, mismatch)
        rows, wrong = rows + more_rows, wrong + more_wrong
    return rows, wrong


def compare_sigma(predicted, mismatch):
    """sigma of alpha of each path against the spread of a mismatch run of cdu_ac"""
    rows, wrong = [], []
    entry = predicted.get(SIGMA_POINT)
    if entry is None:
        raise EngineError(f"no prediction at {SIGMA_POINT}")
    key = ("cdu_ac", SIGMA_POINT, round(float(entry["bias"]), 4), "sigma")
    if key not in mismatch:
        raise EngineError(f"no mismatch run of cdu_ac at {SIGMA_POINT}")
    for side in "pn":
        figure = f"alpha_{side}"
        if figure not in mismatch[key]:
            raise EngineError(f"the mismatch run printed no sigma of {figure}")
        guess, value = float(entry[f"sigma_{side}"]), mismatch[key][figure]
        good = value > 0 and abs(guess - value) <= TOLERANCE * value
        rows.append((SIGMA_POINT, f"sigma_{side}", guess, value, "agrees" if good else "differs"))
        if not good:
            wrong.append(f"sigma_{side} at {SIGMA_POINT}: predicted {guess:.4g}, 40 samples {value:.4g}")
    return rows, wrong


def compare_loops(predicted, measured, points=LOOP_POINTS):
    """the loop gains and margins at each loop point, free and with the largest load the bench ran"""
    rows, wrong = [], []
    for point in points:
        entry = predicted.get(point)
        if entry is None:
            raise EngineError(f"no prediction at {point}")
        bias = round(float(entry["bias"]), 4)
        loads = sorted(key[3] for key in measured if key[:3] == ("fvf_loop", point, bias) and len(key) == 4)
        if not loads or loads[0] != 0:
            raise EngineError(f"no fvf_loop run at {point} with bias {bias:g} and p and n free")
        if len(loads) < 2:
            raise EngineError(f"no loaded fvf_loop run at {point} with bias {bias:g}")
        for name, (figure, loaded) in LOOP_FIGURES.items():
            figures = measured[("fvf_loop", point, bias, loads[-1] if loaded else 0.0)]
            if figure not in figures:
                raise EngineError(f"the fvf_loop run at {point} with bias {bias:g} printed no {figure}")
            if name not in entry:
                raise EngineError(f"no predicted {name} at {point}")
            guess, value = float(entry[name]), figures[figure]
            limit = GAIN_TOLERANCE_DB if name.startswith("gain") else PM_TOLERANCE_DEG
            good = abs(guess - value) <= limit
            rows.append((point, name, guess, value, "agrees" if good else "differs"))
            if not good:
                wrong.append(f"{name} at {point}: predicted {guess:.4g}, bench {value:.4g}")
    return rows, wrong


def wiring(netlist):
    """capacitance in F on each net of an extracted netlist, every capacitor counted on both of its nets"""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise EngineError(f"{netlist}: {error.strerror}") from None
    total = {}
    for line in lines:
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise EngineError(f"{netlist}: unparsed capacitor {line!r}")
        value = number(fields[3], str(netlist))
        for node in fields[1:3]:
            net = node.split("__")[0]
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise EngineError(f"{netlist}: no capacitors")
    return total


def wiring_rows(allowance, extracted):
    """allowance against the extracted wiring on each net of the engine's model"""
    rows, wrong = [], []
    for net in WIRED:
        if net not in extracted:
            raise EngineError(f"the extracted netlist has no net {net}")
        guess, value = allowance[net], extracted[net]
        good = abs(guess - value) <= TOLERANCE * value
        rows.append(("wiring", net, guess * 1e15, value * 1e15, "agrees" if good else "differs"))
        if not good:
            wrong.append(f"wiring on {net}: allowance {guess * 1e15:.1f} fF, extracted {value * 1e15:.1f} fF")
    return rows, wrong


# the engine's verdicts against the benches'

def bench_values(entry, measured, point):
    """the benches' figure of each target at one core point, as the engine checks it: tracking with the
    predicted sigma, since the corners run without mismatch"""
    bias = round(float(entry["bias"]), 4)

    def figure(bench, name, load=None):
        key = (bench, point, bias) + ((load,) if load is not None else ())
        if key not in measured or name not in measured[key]:
            raise EngineError(f"no {name} of {bench} at {point} with bias {bias:g}")
        return measured[key][name]

    loads = sorted(key[3] for key in measured if key[:3] == ("fvf_loop", point, bias) and len(key) == 4)
    if not loads or loads[0] != 0 or len(loads) < 2:
        raise EngineError(f"no fvf_loop runs at {point} with bias {bias:g} free and loaded")
    found = {}
    for side in "pn":
        found[f"track_{side}"] = abs(1 - figure("cdu_ac", f"alpha_{side}")) + 3 * float(entry[f"sigma_{side}"])
        found[f"bw_{side}_mhz"] = figure("cdu_ac", f"bw_{side}_mhz")
        found[f"peak_{side}_db"] = figure("cdu_peak", f"peak_{side}_db")
        found[f"peak_{side}_loaded_db"] = figure("cdu_peak", f"peak_{side}_loaded_db")
        found[f"pm_{side}"] = figure("fvf_loop", f"pm_{side}_deg", loads[0])
        found[f"pm_{side}_loaded"] = figure("fvf_loop", f"pm_{side}_deg", loads[-1])
    found["pm_boost"] = figure("fvf_loop", "pm_boost_deg", loads[0])
    if point == "tt":
        found["supply_ua"] = figure("cdu_ac", "idd_ua")
    return found


def bounds(targets):
    """bound and sense of each target the benches measure, from the spec's targets"""
    found = {}
    for side in "pn":
        found.update({f"track_{side}": (targets.track, "max"), f"bw_{side}_mhz": (targets.bw_mhz, "min"),
                      f"peak_{side}_db": (targets.peak_db, "max"), f"peak_{side}_loaded_db": (targets.peak_db, "max"),
                      f"pm_{side}": (targets.pm, "min"), f"pm_{side}_loaded": (targets.pm, "min")})
    found.update(pm_boost=(targets.pm, "min"), supply_ua=(targets.supply_ua, "max"))
    return found


def verdicts(predicted, measured, targets, points=POINTS):
    """rows (point, target, engine's verdict, bench figure, bench's verdict) at each core point, and the
    disagreements among the targets that the engine did not mark marginal"""
    rows, wrong = [], []
    limits = bounds(targets)
    for point in points:
        entry = predicted.get(point)
        if entry is None:
            raise EngineError(f"no prediction at {point}")
        missed, close = entry.get("missed"), entry.get("marginal")
        if not isinstance(missed, list) or not isinstance(close, list):
            raise EngineError(f"the prediction at {point} has no missed and marginal lists")
        for name, value in bench_values(entry, measured, point).items():
            judge_verdict(rows, wrong, point, name, value, limits[name], missed, close)
    return rows, wrong


def judge_verdict(rows, wrong, where, name, value, limit, missed, close):
    """the engine's verdict on one target against the bench's, appended to rows, and to wrong where they differ
    and the engine did not mark it marginal"""
    bound, sense = limit
    seen = "missed" if (value > bound if sense == "max" else value < bound) else "met"
    said = "marginal" if name in close else "missed" if name in missed else "met"
    rows.append((where, name, said, value, seen))
    if said != "marginal" and said != seen:
        wrong.append(f"{name} at {where}: the engine says {said}, the bench reads {value:.4g} against {bound:g} "
                     f"({seen})")


# the sign-off run of the default design, read at the points it holds

# benches of the cell whose figures the sign-off run's rows print, and the hashes make records beside the report
CELL_BENCHES = ("cdu_ac", "cdu_peak", "zin", "fvf_loop")
JUDGED = "judged.sha256"
WHERE = re.compile(r"^(\w+)((?: \w+=[-+0-9.eE]+)*)(?: sample (\d+))?$")


def digest(path):
    import hashlib
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise EngineError(f"{path}: {error.strerror}") from None


def judged_files(root):
    """the files whose hashes make records beside the report: the sizes, the schematic and bench netlists and
    the layouts"""
    root = Path(root)
    found = [root / "sizes.toml"]
    for pattern in ("build/netlist/*.spice", "benches/*.spice", "build/gds/*.gds"):
        matched = sorted(root.glob(pattern))
        if not matched:
            raise EngineError(f"{root}: no {pattern}")
        found += matched
    return found


def stale(folder, root):
    """paths whose hash recorded beside the report, or in the report's own inputs, is not the tree's"""
    folder, root = Path(folder), Path(root)
    try:
        lines = (folder / JUDGED).read_text().splitlines()
    except OSError:
        raise EngineError(f"{folder / JUDGED}: missing; make test records it beside the report") from None
    recorded = {}
    for line in lines:
        value, separator, name = line.partition("  ")
        if not separator or not re.fullmatch(r"[0-9a-f]{64}", value) or not name:
            raise EngineError(f"{folder / JUDGED}: unparsed line {line!r}")
        recorded[name] = value
    current = {str(path.relative_to(root)): digest(path) for path in judged_files(root)}
    found = sorted(name for name in recorded.keys() | current.keys() if recorded.get(name) != current.get(name))
    inputs = read_json(folder / "report.json").get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise EngineError(f"{folder / 'report.json'}: no inputs")
    found += sorted(name for name, value in inputs.items() if (root / name).is_file() and digest(root / name) != value)
    return found


def read_json(path):
    import json
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise EngineError(f"{path}: missing; the sign-off run writes it") from None
    except json.JSONDecodeError as error:
        raise EngineError(f"{path}: garbled ({error})") from None


def held_runs(config, corners):
    """{(row, where): (bench, figure, corner, bias, load, sample)} of every value of the cell's benches that the
    rows of a sign-off configuration print, with where as the run labels it"""
    from itertools import product

    from hatchsize.engine import config_rows
    found = {}
    for file, row in config_rows(config):
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(figure, str) or "." not in figure:
            raise EngineError(f"{file}: a row without a figure")
        bench, name = figure.split(".", 1)
        if bench not in CELL_BENCHES:
            continue
        # a mismatch row without corners runs at the typical corner alone
        at, samples = row.get("at", {}), row.get("samples", 0)
        typical = [name for name, corner in corners.items() if corner.get("process") == "tt"]
        places = row.get("corners", typical if samples else list(corners))
        if not isinstance(places, list) or not isinstance(at, dict) or not isinstance(samples, int):
            raise EngineError(f"{file}: row {row.get('name')!r} has garbled corners, at or samples")
        keys = list(at)
        values = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
        for corner in places:
            for combination in product(*values):
                labels = [f"{key}={value:g}" for key, value in zip(keys, combination)]
                setting = dict(zip(keys, combination))
                bias = round(float(setting.get("bias", 1.0)), 4)
                load = float(setting["load_ff"]) if "load_ff" in setting else None
                for sample in range(1, samples + 1) if samples else [None]:
                    where = " ".join([corner, *labels] + ([f"sample {sample}"] if sample else []))
                    found[(row["name"], where)] = (bench, name, corner, bias, load, sample)
    return found


def read_values(path):
    """{(row, where): value} of the values file of a sign-off run"""
    import csv
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError:
        raise EngineError(f"{path}: missing; the sign-off run writes it beside the report") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise EngineError(f"{path}: no header row,where,value")
    found = {}
    for line in lines[1:]:
        if len(line) >= 3 and line[2] == "":
            continue
        if len(line) < 3 or not WHERE.match(line[1]):
            raise EngineError(f"{path}: unparsed line {','.join(line)!r}")
        found[(line[0], line[1])] = number(line[2], str(path))
    return found


def read_report(folder, config, corners, root):
    """bench figures of the sign-off run in FOLDER, as parse_sim gives them, and the samples of each mismatch run
    as {(bench, corner, bias): {figure: {sample: value}}}, after checking that the run judged the files of ROOT
    as they are and that it printed every value that the rows of CONFIG hold"""
    folder = Path(folder)
    report = read_json(folder / "report.json")
    if "spec" not in report.get("checks", {}):
        raise EngineError(f"{folder / 'report.json'}: no spec check; the run left it out")
    if changed := stale(folder, root):
        raise EngineError(f"{folder}: the sign-off run judged other files than the tree's ({', '.join(changed[:3])}"
                          f"{' and more' if len(changed) > 3 else ''}); make test runs it anew")
    values = read_values(folder / "spec" / "values.csv")
    measured, samples = {}, {}
    missing = []
    for (row, where), (bench, name, corner, bias, load, sample) in held_runs(config, corners).items():
        if (row, where) not in values:
            missing.append(f"{row} at {where}")
            continue
        value = values[(row, where)]
        if sample is None:
            key = (bench, corner, bias) + ((load,) if load is not None else ())
            measured.setdefault(key, {})[name] = value
        else:
            samples.setdefault((bench, corner, bias), {}).setdefault(name, {})[sample] = value
    if missing:
        raise EngineError(f"{folder / 'spec' / 'values.csv'}: no value of {', '.join(missing[:4])}"
                          f"{' and more' if len(missing) > 4 else ''}")
    return measured, samples


def entries(sizes):
    """every prediction of a sizes file by (point, bias)"""
    cell = read_toml(sizes, "sizes file").get("cdu", {})
    found = {}
    for entry in cell.get("prediction", []):
        if isinstance(entry, dict) and isinstance(entry.get("point"), str) and "bias" in entry:
            found[(entry["point"], round(float(entry["bias"]), 4))] = entry
    if not found:
        raise EngineError(f"{sizes}: no [[cdu.prediction]] entries")
    return found


def spread(values, where):
    """standard deviation of a mismatch run's samples, with n - 1 as signoff sim prints it"""
    if len(values) < 2:
        raise EngineError(f"{where}: fewer than two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def held_points(measured):
    return sorted({key[1:3] for key in measured})


def bench_figure(measured, bench, point, bias, figure, load=None):
    """a figure of the run at one point, or None where the run holds none; 1 - alpha is held as the tracking
    error of the rows, which the error rule reads alike"""
    figures = measured.get((bench, point, bias) + ((load,) if load is not None else ()), {})
    if figure in figures:
        return figures[figure]
    if figure.startswith("alpha_") and f"track_err_{figure[-1]}" in figures:
        return 1 - figures[f"track_err_{figure[-1]}"]
    return None


def compare_held(predicted, measured, samples, sigma_samples=40):
    """rows (point, figure, predicted, measured, verdict) and disagreements at every point the run holds, for
    each figure it holds there; the loops free and with the largest load, and sigma of alpha from the samples at
    SIGMA_POINT with bias 1"""
    rows, wrong = [], []

    def judge(where, name, guess, value, good):
        rows.append((where, name, guess, value, "agrees" if good else "differs"))
        if not good:
            wrong.append(f"{name} at {where}: predicted {guess:.4g}, bench {value:.4g}")

    for point, bias in held_points(measured):
        entry = predicted.get((point, bias))
        if entry is None:
            raise EngineError(f"no prediction at {point} with bias {bias:g}")
        where = f"{point} bias={bias:g}"
        for name, (bench, figure, rule) in FIGURES.items():
            value = bench_figure(measured, bench, point, bias, figure)
            if value is None:
                continue
            if name not in entry:
                raise EngineError(f"no predicted {name} at {where}")
            judge(where, name, float(entry[name]), value, agrees(rule, float(entry[name]), value))
        widths = [bench_figure(measured, "cdu_ac", point, bias, f"bw_{side}_mhz") for side in "pn"]
        if None not in widths:
            said = float(entry["bw_p_mhz"]) < float(entry["bw_n_mhz"])
            if said != (widths[0] < widths[1]):
                wrong.append(f"bandwidth order at {where}: predicted p {'below' if said else 'above'} n")
        loads = sorted(key[3] for key in measured if key[:3] == ("fvf_loop", point, bias))
        if loads and (loads[0] != 0 or len(loads) < 2):
            raise EngineError(f"the fvf_loop runs at {where} are not free and loaded")
        for name, (figure, loaded) in LOOP_FIGURES.items() if loads else ():
            value = bench_figure(measured, "fvf_loop", point, bias, figure, loads[-1] if loaded else 0.0)
            if value is None:
                raise EngineError(f"the fvf_loop run at {where} printed no {figure}")
            limit = GAIN_TOLERANCE_DB if name.startswith("gain") else PM_TOLERANCE_DEG
            judge(where, name, float(entry[name]), value, abs(float(entry[name]) - value) <= limit)
    entry = predicted.get((SIGMA_POINT, 1.0))
    runs = samples.get(("cdu_ac", SIGMA_POINT, 1.0), {})
    if entry is None:
        raise EngineError(f"no prediction at {SIGMA_POINT} with bias 1")
    for side in "pn":
        found = runs.get(f"alpha_{side}", {})
        if sorted(found) != list(range(1, sigma_samples + 1)):
            raise EngineError(f"the mismatch run at {SIGMA_POINT} holds {len(found)} samples of alpha_{side}, not "
                              f"samples 1 to {sigma_samples}")
        value = spread(list(found.values()), f"alpha_{side} at {SIGMA_POINT}")
        guess = float(entry[f"sigma_{side}"])
        judge(f"{SIGMA_POINT} bias=1", f"sigma_{side}", guess, value, value > 0 and abs(guess - value) <= TOLERANCE * value)
    return rows, wrong


def verdicts_held(predicted, measured, targets):
    """rows (point, target, engine's verdict, bench figure, bench's verdict) at every point the run holds, for the
    targets the engine checks there whose figure the run holds, and the disagreements among those not marginal"""
    rows, wrong = [], []
    limits = bounds(targets)
    for point, bias in held_points(measured):
        entry = predicted.get((point, bias))
        if entry is None:
            raise EngineError(f"no prediction at {point} with bias {bias:g}")
        missed, close = entry.get("missed"), entry.get("marginal")
        purposes = entry.get("purposes")
        if not isinstance(missed, list) or not isinstance(close, list) or not isinstance(purposes, list):
            raise EngineError(f"the prediction at {point} with bias {bias:g} has no purposes, missed and marginal lists")
        everything = "core" in purposes
        loads = sorted(key[3] for key in measured if key[:3] == ("fvf_loop", point, bias))
        found = {}
        for side in "pn":
            if everything or "track" in purposes:
                alpha = bench_figure(measured, "cdu_ac", point, bias, f"alpha_{side}")
                if alpha is not None:
                    found[f"track_{side}"] = abs(1 - alpha) + 3 * float(entry[f"sigma_{side}"])
            if everything or "bw" in purposes:
                found[f"bw_{side}_mhz"] = bench_figure(measured, "cdu_ac", point, bias, f"bw_{side}_mhz")
            if everything or "peak" in purposes:
                for name in (f"peak_{side}_db", f"peak_{side}_loaded_db"):
                    found[name] = bench_figure(measured, "cdu_peak", point, bias, name)
            if (everything or "pm" in purposes) and loads:
                found[f"pm_{side}"] = bench_figure(measured, "fvf_loop", point, bias, f"pm_{side}_deg", loads[0])
                found[f"pm_{side}_loaded"] = bench_figure(measured, "fvf_loop", point, bias, f"pm_{side}_deg",
                                                          loads[-1])
        if (everything or "pm" in purposes) and loads:
            found["pm_boost"] = bench_figure(measured, "fvf_loop", point, bias, "pm_boost_deg", loads[0])
        if everything and point == "tt":
            found["supply_ua"] = bench_figure(measured, "cdu_ac", point, bias, "idd_ua")
        where = f"{point} bias={bias:g}"
        for name, value in found.items():
            if value is not None:
                judge_verdict(rows, wrong, where, name, value, limits[name], missed, close)
    return rows, wrong
