"""Wiring allowance of a cell from its layout generator's report of its wires, calibrated on an extraction."""

import hashlib
import itertools
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

from hatchsize.engine import ROOT, EngineError, read_toml

LAYERS = ("GatPoly", "Metal1", "Metal2", "Metal3")
FIGURES = ("area", "perimeter", "facing")
CUTS = ("Cont", "Via1", "Via2")
SUPPLIES = ("vdd", "vss")
CALIBRATION = ROOT / "layout" / "wiring.toml"
KIT = "ihp-sg13g2"

# capacitance models tried by the calibration: these figures of every layer, without and with the cut counts
FAMILIES = (("perimeter",), ("area",), ("area", "perimeter"), ("perimeter", "facing"), ("area", "facing"),
            ("area", "perimeter", "facing"))


class Report(NamedTuple):
    sizes: str
    nets: dict


class Allowance(NamedTuple):
    capacitance: dict
    resistance: dict


# generator report

def read_report(path):
    """the report of a cell's layout generator; nets maps each net to {"layers": {layer: {figure: value}}, "cuts": {cut:
    count}, "terminals": {(device, terminal): {"fingers": [...], "ohm": [...], "spread": value}}}"""
    text = read_toml(path, "wiring report")
    sizes = text.get("sizes")
    if not isinstance(sizes, str):
        raise EngineError(f"{path}: the wiring report names no sizes file")
    nets = text.get("net")
    if not isinstance(nets, dict) or not nets:
        raise EngineError(f"{path}: no [net] tables in the wiring report")
    report = {}
    for net, entry in nets.items():
        where = f"{path} [net.{net}]"
        if not isinstance(entry, dict):
            raise EngineError(f"{where}: not a table")
        layers = {}
        for layer in LAYERS:
            shape = entry.get(layer)
            if not isinstance(shape, dict):
                raise EngineError(f"{where}: no {layer}")
            layers[layer] = {figure: measure(shape, figure, f"{where} {layer}") for figure in FIGURES}
        cuts = entry.get("cuts")
        if not isinstance(cuts, dict):
            raise EngineError(f"{where}: no cuts")
        counts = {}
        for cut in CUTS:
            count = cuts.get(cut)
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise EngineError(f"{where}: {cut} cuts must be a count, not {count!r}")
            counts[cut] = count
        terminals = {}
        for device, table in entry.get("terminal", {}).items():
            if not isinstance(table, dict):
                raise EngineError(f"{where}: terminal {device} is not a table")
            for terminal, path_entry in table.items():
                terminals[(device, terminal)] = read_path(path_entry, f"{where} terminal {device}.{terminal}")
        report[net] = {"layers": layers, "cuts": counts, "terminals": terminals}
    return Report(sizes, report)


def measure(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise EngineError(f"{where}: {key} must be a number of at least 0, not {value!r}")
    return float(value)


def read_path(entry, where):
    if not isinstance(entry, dict):
        raise EngineError(f"{where}: not a table")
    fingers, ohms = entry.get("fingers"), entry.get("ohm")
    if not isinstance(fingers, list) or not isinstance(ohms, list) or not fingers or len(fingers) != len(ohms):
        raise EngineError(f"{where}: fingers and ohm must be lists of one length")
    for count in fingers:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise EngineError(f"{where}: finger count {count!r}")
    values = [measure({"ohm": value}, "ohm", where) for value in ohms]
    return {"fingers": fingers, "ohm": values, "spread": measure(entry, "spread", where)}


def generator(cell):
    return ROOT / "layout" / f"{cell.name}.py"


def layout_report(cell, sizes_path, work_dir):
    """runs the cell's generator on a sizes file in work_dir and returns its wiring report"""
    if shutil.which("klayout") is None:
        raise EngineError("klayout is not on the path")
    sizes_path = Path(sizes_path).resolve()
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    report, gds = work / f"{cell.name}.wires.toml", work / f"{cell.name}.gds"
    report.unlink(missing_ok=True)
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    # the kit's pcell library writes under the temp folder by fixed names, so every run has its own
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        environment = os.environ | {"PDK": KIT, "PDK_ROOT": str(kit_root), "TMPDIR": scratch,
                                    "KLAYOUT_PATH": str(kit_root / KIT / "libs.tech" / "klayout")}
        done = subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes_path}", "-rd", f"output={gds}", "-rd",
                               f"wires={report}", "-r", str(generator(cell))],
                              capture_output=True, text=True, env=environment, cwd=work)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise EngineError(f"layout/{cell.name}.py exited with status {done.returncode} on {sizes_path}: " + " | ".join(tail))
    if not report.exists():
        raise EngineError(f"layout/{cell.name}.py wrote no wiring report for {sizes_path}")
    return read_report(report)


# extracted netlist

def read_extracted(netlist):
    """resistors {net: [(node, node, ohms)]} and instances [(name, model, nodes, {parameter: text})] of a flat
    extracted netlist"""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise EngineError(f"{netlist}: {error.strerror}") from None
    resistors, devices = {}, []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "RrXx":
            continue
        if fields[0][0] in "Rr":
            if len(fields) < 4:
                raise EngineError(f"{netlist}: unparsed resistor {line!r}")
            one, two = fields[1:3]
            # magic ties floating pieces to ground through 1e15 Ohm
            if "0" in (one, two):
                continue
            if base(one) != base(two):
                raise EngineError(f"{netlist}: resistor {fields[0]} joins nets {base(one)} and {base(two)}")
            try:
                ohms = float(fields[3])
            except ValueError:
                raise EngineError(f"{netlist}: unparsed resistor {line!r}") from None
            if not math.isfinite(ohms) or ohms <= 0:
                raise EngineError(f"{netlist}: resistor {fields[0]} of {fields[3]}")
            resistors.setdefault(base(one), []).append((one, two, ohms))
            continue
        parameters = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
        positional = [item for item in fields[1:] if "=" not in item]
        if len(positional) < 2:
            raise EngineError(f"{netlist}: unparsed instance {line!r}")
        devices.append((fields[0], positional[-1], positional[:-1], parameters))
    if not resistors:
        raise EngineError(f"{netlist}: no resistors, so no rc extraction")
    return resistors, devices


def base(node):
    return node.split("__")[0]


def microns(text, where):
    scale = {"u": 1.0, "n": 1e-3}
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6
    except ValueError:
        raise EngineError(f"{where}: unparsed size {text!r}") from None


def terminal_nodes(devices, device, terminal, where):
    """the node of one terminal on each finger of a transistor of sizes.toml, found by model, length and nets"""
    model = f"sg13_lv_{device['kind']}"
    ends = sorted((device["d"], device["s"]))
    found = []
    for _, kind, nodes, parameters in devices:
        if kind != model or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        if base(gate) != device["g"] or sorted((base(drain), base(source))) != ends:
            continue
        if abs(microns(parameters.get("l", ""), where) - device["l"]) > 1e-3:
            continue
        if terminal == "g":
            found.append(gate)
        else:
            found.append(drain if base(drain) == device[terminal] else source)
    if not found:
        raise EngineError(f"{where}: no finger of {device['name']} ({model}, l = {device['l']:g} um, gate on "
                          f"{device['g']}, ends on {ends[0]} and {ends[1]})")
    return found


def effective_resistance(resistors, port, sinks):
    """resistance from node port to the nodes sinks, with the current divided evenly over the entries of sinks
    (a node listed twice takes two shares): V(port) less the mean V(sink) per unit current, by nodal analysis"""
    nodes = {}
    for one, two, _ in resistors:
        for node in (one, two):
            nodes.setdefault(node, len(nodes))
    if not sinks:
        raise EngineError(f"no terminal node to reach from {port}")
    for node in [port, *sinks]:
        if node not in nodes:
            raise EngineError(f"no resistor reaches node {node}")

    # keep the piece that holds the port
    neighbours = {index: [] for index in nodes.values()}
    for one, two, _ in resistors:
        neighbours[nodes[one]].append(nodes[two])
        neighbours[nodes[two]].append(nodes[one])
    reached, queue = {nodes[port]}, [nodes[port]]
    while queue:
        for other in neighbours[queue.pop()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    apart = sorted(sink for sink in sinks if nodes[sink] not in reached)
    if apart:
        raise EngineError(f"node {apart[0]} is not joined to node {port}")

    order = {index: k for k, index in enumerate(sorted(reached))}
    conductance = np.zeros((len(order), len(order)))
    for one, two, ohms in resistors:
        a, b = nodes[one], nodes[two]
        if a not in order or a == b:
            continue
        i, j = order[a], order[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    current = np.zeros(len(order))
    for sink in sinks:
        current[order[nodes[sink]]] -= 1 / len(sinks)

    # the port is the reference node
    reference = order[nodes[port]]
    keep = [k for k in range(len(order)) if k != reference]
    voltage = np.zeros(len(order))
    if keep:
        voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return float(-np.mean([voltage[order[nodes[sink]]] for sink in sinks]))


def read_devices(cell, sizes):
    devices = {}
    for entry in read_toml(sizes, "sizes file").get(cell.name, {}).get("device", []):
        try:
            devices[entry["name"]] = {key: entry[key] for key in ("name", "kind", "d", "g", "s", "l")}
        except (KeyError, TypeError):
            raise EngineError(f"{sizes}: garbled device {entry!r}") from None
    if not devices:
        raise EngineError(f"{sizes}: no [[{cell.name}.device]] entries")
    return devices


def extracted_resistances(cell, netlist, sizes, terminals):
    """resistance in Ohm of the extracted network from each port to a terminal of a transistor, the current
    divided evenly over its fingers; terminals is [(port, device, terminal)]"""
    resistors, instances = read_extracted(netlist)
    devices = read_devices(cell, sizes)
    found = {}
    for port, device, terminal in terminals:
        if device not in devices:
            raise EngineError(f"{sizes}: no transistor {device}")
        if port not in resistors:
            raise EngineError(f"{netlist}: no resistors on net {port}")
        nodes = terminal_nodes(instances, devices[device], terminal, str(netlist))
        found[(port, device, terminal)] = effective_resistance(resistors[port], port, nodes)
    return found


# calibration

def features(report, terms):
    """the figure of each term, layer.figure or a cut, of every net of a report"""
    table = {}
    for net, entry in report.nets.items():
        row = []
        for term in terms:
            layer, _, figure = term.partition(".")
            row.append(entry["layers"][layer][figure] if figure else entry["cuts"][term])
        table[net] = row
    return table


def fit(rows, targets):
    """non-negative coefficients for the least sum of squared relative errors"""
    matrix = np.array(rows, dtype=float) / np.array(targets)[:, None]
    coefficients, _ = nnls(matrix, np.ones(len(targets)))
    return coefficients


def candidates():
    for figures, cuts in itertools.product(FAMILIES, (False, True)):
        terms = [f"{layer}.{figure}" for layer in LAYERS for figure in figures] + (list(CUTS) if cuts else [])
        name = " and ".join(figures) + (" with cuts" if cuts else "")
        yield name, terms


def calibrate(cell, report_path, netlist, sizes=None):
    """the capacitance model that best predicts each net left out of its fit, fitted to every net of the extraction
    but the substrate, and the scale from the drawn to the extracted resistance of every port's terminals"""
    from hatchsize.engine.check import wiring as extracted_capacitance

    report = read_report(report_path)
    given = sizes
    sizes = Path(sizes) if sizes is not None else resolve(report.sizes)
    extracted = extracted_capacitance(netlist)
    # magic's substrate node is vss, so its figure holds every net's capacitance to the substrate
    nets = sorted(net for net in report.nets if net != "vss")
    missing = [net for net in nets if net not in extracted]
    if missing:
        raise EngineError(f"{netlist}: no net {missing[0]} of the wiring report")
    targets = [extracted[net] * 1e15 for net in nets]

    trials = []
    for name, terms in candidates():
        table = features(report, terms)
        rows = [table[net] for net in nets]
        errors = []
        for left in range(len(nets)):
            kept = [k for k in range(len(nets)) if k != left]
            coefficients = fit([rows[k] for k in kept], [targets[k] for k in kept])
            errors.append(float(np.dot(rows[left], coefficients)) / targets[left] - 1)
        trials.append((math.sqrt(sum(error ** 2 for error in errors) / len(errors)), len(terms), name, terms))
    # on a tie to four places the model of fewer terms
    trials.sort(key=lambda trial: (round(trial[0], 4), trial[1]))
    _, _, name, terms = trials[0]
    table = features(report, terms)
    coefficients = fit([table[net] for net in nets], targets)
    modelled = {net: float(np.dot(table[net], coefficients)) for net in nets}

    wanted = [(net, device, terminal) for net, entry in sorted(report.nets.items())
              for device, terminal in sorted(entry["terminals"]) if net not in SUPPLIES]
    devices = read_devices(cell, sizes)
    wanted = [item for item in wanted if item[1] in devices]
    if not wanted:
        raise EngineError(f"{report_path}: no port terminals of a transistor")
    measured = extracted_resistances(cell, netlist, sizes, wanted)
    drawn = {item: report.nets[item[0]]["terminals"][item[1:]]["spread"] for item in wanted}
    ratios = [drawn[item] / measured[item] for item in wanted]
    scale = sum(ratios) / sum(ratio ** 2 for ratio in ratios)
    return {"model": name, "terms": dict(zip(terms, (float(value) for value in coefficients))), "scale": scale,
            "nets": {net: (extracted[net] * 1e15, modelled[net]) for net in nets},
            "terminals": {item: (measured[item], drawn[item]) for item in wanted},
            "trials": [(trial[2], trial[0]) for trial in trials],
            "sizes": report.sizes if given is None else str(given)}


def resolve(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def render(cell, result, report_path, netlist):
    """the calibration file"""
    report_path, netlist = Path(report_path), Path(netlist)
    title = netlist.read_text().split("\n", 1)[0].lstrip("* ").strip()
    lines = [f"# generated by hatchsize calibrate {report_path.as_posix()} {netlist.as_posix()}; do not edit",
             f"# report of layout/{cell.name}.py on {result['sizes']}, sha256 {digest(report_path)}",
             f"# netlist '{title}', sha256 {digest(netlist)}",
             "# capacitance of a net in fF: the sum of each term's coefficient times the report's figure (area in um2,",
             "# perimeter and facing in um, cuts as counts); resistance to a terminal in Ohm: scale times the report's",
             "# spread resistance", "",
             f'model = "{result["model"]}"', f"scale = {result['scale']:.5f}", "", "[capacitance]"]
    lines += [f'"{term}" = {value:.6g}' for term, value in result["terms"].items()]
    lines += ["", "# extracted and modelled capacitance in fF of every net the fit used", "[fit.capacitance]"]
    lines += [f"{net} = [{value:.2f}, {model:.2f}]" for net, (value, model) in result["nets"].items()]
    lines += ["", "# extracted and drawn spread resistance in Ohm of each port's terminals", "[fit.resistance]"]
    lines += [f'"{net}.{device}.{terminal}" = [{value:.2f}, {drawn:.2f}]'
              for (net, device, terminal), (value, drawn) in result["terminals"].items()]
    lines += ["", "# root mean square of the relative error on each net when it is left out of the fit, each model",
              "[fit.models]"]
    lines += [f'"{name}" = {error:.4f}' for name, error in result["trials"]]
    return "\n".join(lines) + "\n"


def read_calibration(path=CALIBRATION):
    text = read_toml(path, "wiring calibration")
    terms = text.get("capacitance")
    scale = text.get("scale")
    if not isinstance(terms, dict) or not terms:
        raise EngineError(f"{path}: no [capacitance] coefficients")
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not 0 < scale < 10:
        raise EngineError(f"{path}: scale must be a positive number, not {scale!r}")
    known = {f"{layer}.{figure}" for layer in LAYERS for figure in FIGURES} | set(CUTS)
    for term, value in terms.items():
        if term not in known:
            raise EngineError(f"{path}: unknown term {term!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise EngineError(f"{path}: coefficient of {term} must be a number of at least 0, not {value!r}")
    return {"terms": {term: float(value) for term, value in terms.items()}, "scale": float(scale)}


# allowance

def allowance(cell, report, calibration=CALIBRATION):
    """capacitance in F of every net of the report, each net of the cell's model among them, and the series
    resistance in Ohm from each input pin of the cell's table to its device terminal"""
    if not isinstance(report, Report):
        report = read_report(report)
    if not isinstance(calibration, dict):
        calibration = read_calibration(calibration)
    missing = [net for net in cell.wired if net not in report.nets]
    if missing:
        raise EngineError(f"the wiring report has no net {missing[0]}")
    terms = list(calibration["terms"])
    table = features(report, terms)
    coefficients = [calibration["terms"][term] for term in terms]
    capacitance = {net: float(np.dot(row, coefficients)) * 1e-15 for net, row in table.items()}
    resistance = {}
    for pin, (device, terminal) in cell.series.items():
        path = report.nets[pin]["terminals"].get((device, terminal))
        if path is None:
            raise EngineError(f"the wiring report has no path from pin {pin} to {device}.{terminal}")
        resistance[pin] = calibration["scale"] * path["spread"]
    return Allowance(capacitance, resistance)
