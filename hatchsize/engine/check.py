"""Predictions of a sizes file against the benches on the extracted cell, as signoff sim prints them or as the
sign-off run holds them. What is compared, and how closely, comes from the cell's table (hatchsize.engine.Cell)."""

import math
import re
from pathlib import Path

from hatchsize.engine import EngineError, read_toml

def agrees(cell, rule, guess, value):
    """a prediction against its bench figure by the rule's tolerance in the cell's table: the error 1 - x within a
    share of the bench's or a floor, the figure within an amount, or within a share of the bench's"""
    kind, tolerance = cell.tolerances[rule]
    if kind == "error":
        share, floor = tolerance
        error, measured = abs(1 - guess), abs(1 - value)
        return abs(error - measured) <= max(share * measured, floor)
    if kind == "absolute":
        return abs(guess - value) <= tolerance
    return value != 0 and abs(guess - value) <= tolerance * abs(value)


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


def predictions(cell, sizes):
    entries = read_toml(sizes, "sizes file").get(cell.name, {}).get("prediction")
    if not isinstance(entries, list) or not entries:
        raise EngineError(f"{sizes}: no [[{cell.name}.prediction]] entries")
    table = {}
    for entry in entries:
        if isinstance(entry, dict) and entry.get("kind") == "core" and isinstance(entry.get("point"), str):
            table[entry["point"]] = entry
    return table


def allowance(cell, sizes):
    """the wiring allowance in F that a sizes file was predicted with"""
    wired = read_toml(sizes, "sizes file").get(cell.name, {}).get("wiring_ff")
    if not isinstance(wired, dict) or any(net not in wired for net in cell.wired):
        raise EngineError(f"{sizes}: no wiring_ff with the nets {', '.join(cell.wired)}")
    return {net: number(str(wired[net]), str(sizes)) * 1e-15 for net in cell.wired}


def compare(cell, predicted, measured, mismatch=None, loops=False, points=None):
    """rows (point, figure, predicted, measured, verdict) and the list of disagreements at the cell's core points or
    at points; the figures of the loop bench too where loops is set"""
    rows, wrong = [], []
    points = cell.points if points is None else points
    for point in points:
        entry = predicted.get(point)
        if entry is None:
            raise EngineError(f"no prediction at {point}")
        bias = round(float(entry["bias"]), 4)
        for name, (bench, figure, rule) in cell.figures.items():
            key = (bench, point, bias)
            if key not in measured:
                raise EngineError(f"no {bench} run at {point} with bias {bias:g}")
            if figure not in measured[key]:
                raise EngineError(f"the {bench} run at {point} with bias {bias:g} printed no {figure}")
            if name not in entry:
                raise EngineError(f"no predicted {name} at {point}")
            guess, value = float(entry[name]), measured[key][figure]
            good = agrees(cell, rule, guess, value)
            rows.append((point, name, guess, value, "agrees" if good else "differs"))
            if not good:
                wrong.append(f"{name} at {point}: predicted {guess:.4g}, bench {value:.4g}")
        # pairs of figures in the same order, such as the bandwidths of two paths
        for label, (bench, first, second, one, other) in cell.ordered.items():
            said = float(entry[first]) < float(entry[second])
            seen = measured[(bench, point, bias)][first] < measured[(bench, point, bias)][second]
            if said != seen:
                wrong.append(f"{label} at {point}: predicted {one} {'below' if said else 'above'} {other}, bench "
                             f"{one} {'below' if seen else 'above'} {other}")
    if loops:
        more_rows, more_wrong = compare_loops(cell, predicted, measured, points)
        rows, wrong = rows + more_rows, wrong + more_wrong
    if mismatch is not None:
        more_rows, more_wrong = compare_sigma(cell, predicted, mismatch)
        rows, wrong = rows + more_rows, wrong + more_wrong
    return rows, wrong


def compare_sigma(cell, predicted, mismatch):
    """each predicted sigma against the spread of the cell's mismatch run"""
    rows, wrong = [], []
    point, bench, spreads = cell.sigma
    share = cell.tolerances["share"][1]
    entry = predicted.get(point)
    if entry is None:
        raise EngineError(f"no prediction at {point}")
    key = (bench, point, round(float(entry["bias"]), 4), "sigma")
    if key not in mismatch:
        raise EngineError(f"no mismatch run of {bench} at {point}")
    for name, figure in spreads.items():
        if figure not in mismatch[key]:
            raise EngineError(f"the mismatch run printed no sigma of {figure}")
        guess, value = float(entry[name]), mismatch[key][figure]
        good = value > 0 and abs(guess - value) <= share * value
        rows.append((point, name, guess, value, "agrees" if good else "differs"))
        if not good:
            wrong.append(f"{name} at {point}: predicted {guess:.4g}, 40 samples {value:.4g}")
    return rows, wrong


def compare_loops(cell, predicted, measured, points=None):
    """the loop gains and margins at each core point, free and with the largest load the bench ran"""
    rows, wrong = [], []
    loop = cell.loop_bench
    for point in cell.points if points is None else points:
        entry = predicted.get(point)
        if entry is None:
            raise EngineError(f"no prediction at {point}")
        bias = round(float(entry["bias"]), 4)
        loads = sorted(key[3] for key in measured if key[:3] == (loop, point, bias) and len(key) == 4)
        if not loads or loads[0] != 0:
            raise EngineError(f"no {loop} run at {point} with bias {bias:g} and its inputs free")
        if len(loads) < 2:
            raise EngineError(f"no loaded {loop} run at {point} with bias {bias:g}")
        for name, (figure, loaded, rule) in cell.loop_figures.items():
            figures = measured[(loop, point, bias, loads[-1] if loaded else 0.0)]
            if figure not in figures:
                raise EngineError(f"the {loop} run at {point} with bias {bias:g} printed no {figure}")
            if name not in entry:
                raise EngineError(f"no predicted {name} at {point}")
            guess, value = float(entry[name]), figures[figure]
            good = agrees(cell, rule, guess, value)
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


def wiring_rows(cell, allowance, extracted):
    """allowance against the extracted wiring on each net of the cell's model"""
    rows, wrong = [], []
    share = cell.tolerances["share"][1]
    for net in cell.wired:
        if net not in extracted:
            raise EngineError(f"the extracted netlist has no net {net}")
        guess, value = allowance[net], extracted[net]
        good = abs(guess - value) <= share * value
        rows.append(("wiring", net, guess * 1e15, value * 1e15, "agrees" if good else "differs"))
        if not good:
            wrong.append(f"wiring on {net}: allowance {guess * 1e15:.1f} fF, extracted {value * 1e15:.1f} fF")
    return rows, wrong


# the engine's verdicts against the benches'

def bench_values(cell, entry, measured, point):
    """the benches' figure of each target at one core point, as the engine checks it"""
    bias = round(float(entry["bias"]), 4)
    loop = cell.loop_bench

    def figure(bench, name, load=None):
        key = (bench, point, bias) + ((load,) if load is not None else ())
        if key not in measured or name not in measured[key]:
            raise EngineError(f"no {name} of {bench} at {point} with bias {bias:g}")
        return measured[key][name]

    loads = sorted(key[3] for key in measured if key[:3] == (loop, point, bias) and len(key) == 4)
    if not loads or loads[0] != 0 or len(loads) < 2:
        raise EngineError(f"no {loop} runs at {point} with bias {bias:g} free and loaded")
    found = {}
    for name, target in cell.targets.items():
        if target.points is not None and point not in target.points:
            continue
        load = None if target.load is None else loads[0] if target.load == "free" else loads[-1]
        value = figure(target.bench, target.figure, load)
        found[name] = target.reading(value, entry) if target.reading else value
    return found


def bounds(cell, targets):
    """bound and sense of each target the benches measure, from the spec's targets"""
    return {name: (getattr(targets, target.bound), target.sense) for name, target in cell.targets.items()}


def verdicts(cell, predicted, measured, targets, points=None):
    """rows (point, target, engine's verdict, bench figure, bench's verdict) at each core point, and the
    disagreements among the targets that the engine did not mark marginal"""
    rows, wrong = [], []
    limits = bounds(cell, targets)
    for point in cell.points if points is None else points:
        entry = predicted.get(point)
        if entry is None:
            raise EngineError(f"no prediction at {point}")
        missed, close = entry.get("missed"), entry.get("marginal")
        if not isinstance(missed, list) or not isinstance(close, list):
            raise EngineError(f"the prediction at {point} has no missed and marginal lists")
        for name, value in bench_values(cell, entry, measured, point).items():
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

# the hashes make records beside the report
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


def held_runs(cell, config, corners):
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
        if bench not in cell.benches:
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


def read_report(cell, folder, config, corners, root):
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
    for (row, where), (bench, name, corner, bias, load, sample) in held_runs(cell, config, corners).items():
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


def entries(cell, sizes):
    """every prediction of a sizes file by (point, bias)"""
    found = {}
    for entry in read_toml(sizes, "sizes file").get(cell.name, {}).get("prediction", []):
        if isinstance(entry, dict) and isinstance(entry.get("point"), str) and "bias" in entry:
            found[(entry["point"], round(float(entry["bias"]), 4))] = entry
    if not found:
        raise EngineError(f"{sizes}: no [[{cell.name}.prediction]] entries")
    return found


def spread(values, where):
    """standard deviation of a mismatch run's samples, with n - 1 as signoff sim prints it"""
    if len(values) < 2:
        raise EngineError(f"{where}: fewer than two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def held_points(measured):
    return sorted({key[1:3] for key in measured})


def bench_figure(cell, measured, bench, point, bias, figure, load=None):
    """a figure of the run at one point, or None where the run holds none; a figure that the rows print as one
    less the figure (1 - alpha as the tracking error) is read back, which the error rule reads alike"""
    figures = measured.get((bench, point, bias) + ((load,) if load is not None else ()), {})
    if figure in figures:
        return figures[figure]
    if cell.complements.get(figure) in figures:
        return 1 - figures[cell.complements[figure]]
    return None


def compare_held(cell, predicted, measured, samples, sigma_samples=40):
    """rows (point, figure, predicted, measured, verdict) and disagreements at every point the run holds, for
    each figure it holds there; the loops free and with the largest load, and each sigma from the samples at the
    cell's mismatch point with bias 1"""
    rows, wrong = [], []
    loop = cell.loop_bench

    def judge(where, name, guess, value, good):
        rows.append((where, name, guess, value, "agrees" if good else "differs"))
        if not good:
            wrong.append(f"{name} at {where}: predicted {guess:.4g}, bench {value:.4g}")

    for point, bias in held_points(measured):
        entry = predicted.get((point, bias))
        if entry is None:
            raise EngineError(f"no prediction at {point} with bias {bias:g}")
        where = f"{point} bias={bias:g}"
        for name, (bench, figure, rule) in cell.figures.items():
            value = bench_figure(cell, measured, bench, point, bias, figure)
            if value is None:
                continue
            if name not in entry:
                raise EngineError(f"no predicted {name} at {where}")
            judge(where, name, float(entry[name]), value, agrees(cell, rule, float(entry[name]), value))
        for label, (bench, first, second, one, other) in cell.ordered.items():
            pair = [bench_figure(cell, measured, bench, point, bias, name) for name in (first, second)]
            if None not in pair:
                said = float(entry[first]) < float(entry[second])
                if said != (pair[0] < pair[1]):
                    wrong.append(f"{label} at {where}: predicted {one} {'below' if said else 'above'} {other}")
        loads = sorted(key[3] for key in measured if key[:3] == (loop, point, bias))
        if loads and (loads[0] != 0 or len(loads) < 2):
            raise EngineError(f"the {loop} runs at {where} are not free and loaded")
        for name, (figure, loaded, rule) in cell.loop_figures.items() if loads else ():
            value = bench_figure(cell, measured, loop, point, bias, figure, loads[-1] if loaded else 0.0)
            if value is None:
                raise EngineError(f"the {loop} run at {where} printed no {figure}")
            judge(where, name, float(entry[name]), value, agrees(cell, rule, float(entry[name]), value))
    point, bench, spreads = cell.sigma
    share = cell.tolerances["share"][1]
    entry = predicted.get((point, 1.0))
    runs = samples.get((bench, point, 1.0), {})
    if entry is None:
        raise EngineError(f"no prediction at {point} with bias 1")
    for name, figure in spreads.items():
        found = runs.get(figure, {})
        if sorted(found) != list(range(1, sigma_samples + 1)):
            raise EngineError(f"the mismatch run at {point} holds {len(found)} samples of {figure}, not "
                              f"samples 1 to {sigma_samples}")
        value = spread(list(found.values()), f"{figure} at {point}")
        guess = float(entry[name])
        judge(f"{point} bias=1", name, guess, value, value > 0 and abs(guess - value) <= share * value)
    return rows, wrong


def verdicts_held(cell, predicted, measured, targets):
    """rows (point, target, engine's verdict, bench figure, bench's verdict) at every point the run holds, for the
    targets the engine checks there whose figure the run holds, and the disagreements among those not marginal"""
    rows, wrong = [], []
    limits = bounds(cell, targets)
    loop = cell.loop_bench
    for point, bias in held_points(measured):
        entry = predicted.get((point, bias))
        if entry is None:
            raise EngineError(f"no prediction at {point} with bias {bias:g}")
        missed, close = entry.get("missed"), entry.get("marginal")
        purposes = entry.get("purposes")
        if not isinstance(missed, list) or not isinstance(close, list) or not isinstance(purposes, list):
            raise EngineError(f"the prediction at {point} with bias {bias:g} has no purposes, missed and marginal lists")
        everything = "core" in purposes
        loads = sorted(key[3] for key in measured if key[:3] == (loop, point, bias))
        where = f"{point} bias={bias:g}"
        for name, target in cell.targets.items():
            if not (everything or target.purpose in purposes):
                continue
            if target.points is not None and point not in target.points:
                continue
            if target.load is not None and not loads:
                continue
            load = None if target.load is None else loads[0] if target.load == "free" else loads[-1]
            value = bench_figure(cell, measured, target.bench, point, bias, target.figure, load)
            if value is None:
                continue
            value = target.reading(value, entry) if target.reading else value
            judge_verdict(rows, wrong, where, name, value, limits[name], missed, close)
    return rows, wrong
