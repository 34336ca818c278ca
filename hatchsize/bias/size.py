"""Sizing of the bias cell: the transconductor's input device for its gm, the beta multiplier of its copies and
the resistor that sets its current, the mirrors into every output, the vag divider and replica with the lead-lag
network that holds the replica's loop, and the predictions at every corner and crossing."""

import math

from scipy.optimize import brentq

from hatchsize import lookup, resistor
from hatchsize.bias import model
from hatchsize.engine import ROOT, EngineError, number, read_toml, section, value
from hatchsize.engine.devices import figures
from hatchsize.network import NetworkError
from hatchsize.resistor import ResistorError
from hatchsize.tables import TABLES, UNIT_WIDTH, TableError

PORTS = ("vdd", "vss", "itune", "ib1", "vb", "vag", "vtail", "vpcas", "vload", "vcmfb")
TYPICAL = "tt"
# lead-lag candidates: strip length of rlead in um and fingers of the gate capacitor mccr
LEAD_LENGTHS = (2.0, 4.0, 6.0, 8.0, 10.0, 14.0, 20.0)
CAP_FINGERS = (2, 4, 6, 8, 12, 16, 24)
# divider strips, the least and the most, and the error in V of vag at tt that ends the search at fewer strips
STRIPS = (8, 40)
DIVIDER_V = 0.005


class Spec:
    """the [bias] part of a spec file"""

    def __init__(self, spec, corners, where, crossings=()):
        bias = section(spec, "bias", where)
        target = section(bias, "target", f"{where} [bias]")
        design = section(bias, "design", f"{where} [bias]")
        place = f"{where} [bias.target]"
        self.gm = number(target, "gm_ua_v", place, 50, 5000) * 1e-6
        self.pm = number(target, "pm_deg", place, 0, 90)
        self.vag = number(target, "vag", place, 0.1, 0.6) if "vag" in target else None
        place = f"{where} [bias.design]"
        self.input_l = number(design, "input_l", place, 0.13, 10)
        self.input_gm_id = number(design, "input_gm_id", place, 3, 28)
        self.k = number(design, "core_ratio", place, 1.5, 16)
        self.units = int(number(design, "input_units", place, 1, 64))
        self.nmos_l = number(design, "nmos_l", place, 0.13, 10)
        self.nmos_fingers = int(number(design, "nmos_fingers", place, 1, 32))
        self.pmos_cascode_l = number(design, "pmos_cascode_l", place, 0.13, 10)
        self.nmos_cascode_l = number(design, "nmos_cascode_l", place, 0.13, 10)
        self.pcas_v = number(design, "pcas_v", place, 0.05, 0.5)
        self.ncas_v = number(design, "ncas_v", place, 0.05, 0.5)
        self.reference_l = number(design, "reference_l", place, 0.13, 10)
        self.return_l = number(design, "return_l", place, 0.13, 10)
        self.shunt_l = number(design, "shunt_l", place, 0.13, 10)
        self.capacitor_l = number(design, "capacitor_l", place, 0.13, 10)
        self.divider = number(design, "divider_ua", place, 0.5, 50) * 1e-6
        self.load_l = number(design, "load_l", place, 0.13, 20)
        self.load_fingers = int(number(design, "load_fingers", place, 1, 64))
        self.pullup_l = number(design, "pullup_l", place, 1, 40)
        self.pullup_w = number(design, "pullup_w", place, 0.15, 10)
        self.strip_width = number(design, "strip_width", place, 0.5, 5)
        self.strip_length = number(design, "strip_length", place, 2, 100)
        self.load_vag = number(design, "load_vag_ff", place, 0, 10000) * 1e-15
        self.wiring_vb = number(design, "wiring_vb_ff", place, 0, 10000) * 1e-15
        self.where = where
        self.corners = dict(corners)
        for name, corner in crossings:
            self.corners.setdefault(name, corner)
        self.window = gm_window(spec, where)
        self.points = [point(name, corner) for name, corner in self.corners.items()]


def point(name, corner):
    """a corner as the engine evaluates it: the table of its process and temperature, its supply and passives"""
    process, temp = corner["process"], corner["temp"]
    if process == "tt":
        table = "tt"
    elif process in ("ss", "ff") and temp in (-40.0, 125.0):
        table = f"{process}_{'hot' if temp > 27 else 'cold'}"
    else:
        raise EngineError(f"corner {name}: no table for process {process} at {temp:g} C")
    return {"name": name, "table": table, "vdd": corner["vdd"], "temp": temp, "res": corner.get("res", "typ")}


def gm_window(spec, where):
    """the locked gm row's bounds on Gm in uA/V, from the limits file the spec names"""
    limits = spec.get("limits")
    if not isinstance(limits, str):
        raise EngineError(f"{where}: no limits file named")
    path = ROOT / limits
    rows = [row for row in read_toml(path, "limits file").get("spec", []) if row.get("name") == "gm"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise EngineError(f"{path}: no gm row with min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def read_crossings(spec, where):
    """corners of the crossings file the spec names, none where it names none"""
    name = spec.get("crossings")
    if name is None:
        return []
    if not isinstance(name, str):
        raise EngineError(f"{where}: crossings must name a file")
    found = []
    for corner in read_toml(ROOT / name, "crossings file").get("corner", []):
        try:
            found.append((corner["name"], {"process": corner["process"], "vdd": float(corner["vdd"]),
                                           "temp": float(corner["temp"]), "res": corner.get("res", "typ")}))
        except (KeyError, TypeError, ValueError):
            raise EngineError(f"{name}: garbled corner {corner!r}") from None
    return found


def device(name, kind, drain, gate, source, fingers, length, group, width=None):
    body = "vdd" if kind == "pmos" else "vss"
    return {"name": name, "kind": kind, "d": drain, "g": gate, "s": source, "b": body,
            "w": width if width is not None else fingers * UNIT_WIDTH, "l": round(length, 2), "ng": int(fingers),
            "group": group}


def strips(name, plus, minus, ohms, width, longest, group):
    """a chain of equal rppd strips from plus to minus of ohms at tt, none longer than longest um"""
    try:
        total = resistor.length(ohms, width)
        count = max(1, math.ceil(total / longest))
        length = resistor.length(ohms / count, width)
    except ResistorError as error:
        raise EngineError(f"{name}: {error}") from None
    nets = [plus] + [f"{name}_{k}" for k in range(1, count)] + [minus]
    return {f"{name}{k + 1}": {"name": f"{name}{k + 1}", "kind": "rppd", "p": nets[k], "m": nets[k + 1], "b": "vss",
                               "w": width, "l": length, "group": group} for k in range(count)}


def input_device(spec, folder):
    """fingers of the input device, a whole number of core units, and its current for the gm target at tt"""
    try:
        found = lookup.lookup("pmos", TYPICAL, spec.input_l, 0.5, 0.0, gm_id=spec.input_gm_id, folder=folder)
    except TableError as error:
        raise EngineError(f"input device: {error}") from None
    width = spec.gm / spec.input_gm_id / found["id_w"]
    units = max(1, round(width / UNIT_WIDTH / spec.units))
    fingers = units * spec.units
    probe = {"name": "input", "kind": "pmos", "w": fingers * UNIT_WIDTH, "l": spec.input_l, "ng": fingers}

    def excess(current):
        vgs = 0.5
        for _ in range(3):
            vgs = figures(probe, TYPICAL, vgs, 0.0, folder, ids=current)["vgs"]
        return math.log(figures(probe, TYPICAL, vgs, 0.0, folder, ids=current)["gm"] / spec.gm)

    try:
        current = brentq(excess, spec.gm / 40, spec.gm / 3, rtol=1e-7)
    except ValueError:
        raise EngineError(f"no current of a {fingers}-finger input device gives gm = {spec.gm * 1e6:g} uA/V") from None
    return probe, current, units


# the cdu that the core's own current is found with, before the cdu is sized: the outputs it sets (the ib1 sink
# and the vb diode) play no part in the core
PROVISIONAL = {"ib1_ua": 9.0, "vag": 0.29, "device": {"m1p": {"ng": 21, "l": 0.5}}}


def design(spec, cdu, folder, r_core, lead=(10.0, 8), divider=(29, 7)):
    """device list of the bias cell for the cdu's sizes, with rcore in Ohm, the lead-lag strip length and
    capacitor fingers, and the divider's strips in all and below the tap"""
    probe, current, units = input_device(spec, folder)
    unit = current / spec.units
    nn, lp, lpc, ln, lnc = spec.nmos_fingers, spec.input_l, spec.pmos_cascode_l, spec.nmos_l, spec.nmos_cascode_l
    ib1 = cdu["ib1_ua"] * 1e-6
    m1 = cdu["device"]["m1p"]
    nib = max(1, round(ib1 / unit * nn))
    # the vb diode runs at the current density of the cdu's m1 at the Ib1 the sink gives
    density = 4 * unit * nib / nn / m1["ng"]
    nvb = max(1, round(unit * units / density))
    tail_units = 2 * spec.units
    devices = [
        # core
        device("mpa", "pmos", "pa", "vgp", "vdd", units, lp, "core"),
        device("mpac", "pmos", "vgp", "vpcas", "pa", units, lpc, "core"),
        device("mpb", "pmos", "pb", "vgp", "sb", round(spec.k * units), lp, "core"),
        device("mpbc", "pmos", "vgn", "vpcas", "pb", round(spec.k * units), lpc, "core"),
        device("mna", "nmos", "na", "vgn", "vss", nn, ln, "core"),
        device("mnac", "nmos", "vgp", "vncas", "na", nn, lnc, "core"),
        device("mnb", "nmos", "nb", "vgn", "vss", nn, ln, "core"),
        device("mnbc", "nmos", "vgn", "vncas", "nb", nn, lnc, "core"),
        # cascode bias
        device("mpcb", "pmos", "vpcas", "vpcas", "pcb", units, lpc, "cascode bias"),
        device("mncs", "nmos", "vpcas", "vgn", "vss", nn, ln, "cascode bias"),
        device("mncb", "nmos", "vncas", "vncas", "ncb", nn, lnc, "cascode bias"),
        device("mpcs", "pmos", "pcs", "vgp", "vdd", units, lp, "cascode bias"),
        device("mpcsc", "pmos", "vncas", "vpcas", "pcs", units, lpc, "cascode bias"),
        # start-up
        device("msu1", "pmos", "su", "vss", "vdd", 1, spec.pullup_l, "start-up", width=spec.pullup_w),
        device("msu2", "nmos", "su", "vncas", "vss", 4, 1.0, "start-up"),
        device("msu3", "nmos", "vgp", "su", "vss", 1, 2.0, "start-up"),
        device("msu4", "nmos", "vpcas", "su", "vss", 1, 2.0, "start-up"),
        # ib1 and vb
        device("mib", "nmos", "ibs", "vgn", "vss", nib, ln, "ib1 and vb"),
        device("mibc", "nmos", "ib1", "vncas", "ibs", nib, lnc, "ib1 and vb"),
        device("mvbp", "pmos", "vbp", "vgp", "vdd", units, lp, "ib1 and vb"),
        device("mvbpc", "pmos", "vb", "vpcas", "vbp", units, lpc, "ib1 and vb"),
        device("mvb", "nmos", "vb", "vb", "vag", nvb, m1["l"], "ib1 and vb"),
        # vag reference
        device("mvrp", "pmos", "vrp", "vgp", "vdd", 1, spec.reference_l, "vag reference"),
        device("mvrpc", "pmos", "vr", "vpcas", "vrp", 1, lpc, "vag reference"),
        device("mvr", "nmos", "vr", "vr", "vtap", 1, m1["l"], "vag reference"),
        device("mvsp", "pmos", "vsp", "vgp", "vdd", 1, spec.reference_l, "vag reference"),
        device("mvspc", "pmos", "vsd", "vpcas", "vsp", 1, lpc, "vag reference"),
        device("msd", "nmos", "vsd", "vsd", "vss", 1, spec.return_l, "vag reference"),
        device("mvrs", "nmos", "vtap", "vsd", "vss", 1, spec.return_l, "vag reference"),
        # vag replica
        device("marp", "pmos", "arp", "vgp", "vdd", 1, spec.reference_l, "vag replica"),
        device("marpc", "pmos", "ar", "vpcas", "arp", 1, lpc, "vag replica"),
        device("m1r", "nmos", "ar", "vr", "vag", 1, m1["l"], "vag replica"),
        device("m2r", "nmos", "vag", "ar", "vss", 1, spec.shunt_l, "vag replica"),
        device("mccr", "nmos", "vss", "cr", "vss", lead[1], spec.capacitor_l, "vag replica"),
        # references of the transconductor and its cmfb
        device("mtr", "pmos", "tr", "vtail", "vdd", units, lp, "references"),
        device("mtrc", "pmos", "vtail", "vpcas", "tr", units, lpc, "references"),
        device("mts", "nmos", "ts", "vgn", "vss", nn, ln, "references"),
        device("mtsc", "nmos", "vtail", "vncas", "ts", nn, lnc, "references"),
        device("mit", "nmos", "itune", "itune", "vss", tail_units, ln, "references"),
        device("mits", "nmos", "vtail", "itune", "vss", 1, ln, "references"),
        device("mlp", "pmos", "lp", "vtail", "vdd", units, lp, "references"),
        device("mlpc", "pmos", "vload", "vpcas", "lp", units, lpc, "references"),
        device("mlr", "nmos", "vload", "vload", "vss", spec.load_fingers, spec.load_l, "references"),
        device("mcr", "pmos", "cr1", "vcmfb", "vdd", units, lp, "references"),
        device("mcrc", "pmos", "vcmfb", "vpcas", "cr1", units, lpc, "references"),
        device("mcs", "nmos", "cs", "vgn", "vss", nn, ln, "references"),
        device("mcsc", "nmos", "vcmfb", "vncas", "cs", nn, lnc, "references"),
    ]
    width, longest = spec.strip_width, spec.strip_length
    resistors = {}
    resistors |= strips("rcore", "vdd", "sb", r_core, width, longest, "core")
    resistors |= strips("rpcas", "vdd", "pcb", spec.pcas_v / unit, width, longest, "cascode bias")
    resistors |= strips("rncas", "ncb", "vss", spec.ncas_v / unit, width, longest, "cascode bias")
    total, below = divider
    share = typical(spec)["vdd"] / spec.divider / total
    resistors |= strips("rtop", "vdd", "vtap", share * (total - below), width, longest, "vag reference")
    resistors |= strips("rbot", "vtap", "vss", share * below, width, longest, "vag reference")
    try:
        resistors |= {"rlead1": {"name": "rlead1", "kind": "rppd", "p": "ar", "m": "cr", "b": "vss", "w": width,
                                 "l": lead[0], "group": "vag replica"}}
        lead_ohm = resistor.resistance(resistors["rlead1"])
    except ResistorError as error:
        raise EngineError(f"rlead: {error}") from None
    input_fingers = probe["ng"]
    bench = {
        "input": {"name": "input", "kind": "pmos", "w": input_fingers * UNIT_WIDTH, "l": lp, "ng": input_fingers},
        "tail": {"name": "tail", "kind": "pmos", "w": input_fingers * UNIT_WIDTH, "l": lp, "ng": input_fingers},
        "tail_cascode": {"name": "tail_cascode", "kind": "pmos", "w": input_fingers * UNIT_WIDTH, "l": lpc,
                         "ng": input_fingers},
    }
    return {"device": {item["name"]: item for item in devices}, "resistor": resistors, "bench": bench,
            "lead_ohm": lead_ohm, "lead": lead, "divider": divider, "unit_ua": unit * 1e6,
            "ratio": {"half_tail": spec.units}, "input_ua": current * 1e6}


def vb_load(cdu, folder):
    """gate capacitance in F of the cdu's m1 devices on vb at tt, at their drain and source voltages"""
    vag = cdu["vag"]
    total = 0.0
    for name in ("m1p", "m1n"):
        item = cdu["device"][name]
        found = figures(item, TYPICAL, 0.4, vag, folder, ids=4 * cdu["ib1_ua"] * 1e-6)
        total += found["cgg"]
    return total


def typical(spec):
    found = [item for item in spec.points if item["name"] == TYPICAL]
    if not found:
        raise EngineError(f"{spec.where}: no corner {TYPICAL}")
    return found[0]


def core_resistor(spec, cdu, folder):
    """rcore in Ohm that gives the input device its gm at tt: first the drop that mpa's VSG leaves over mpb's at
    the unit current, found again with mpb's source on the new drop, then trimmed on the predicted gm"""
    here = typical(spec)
    ohms = 10e3
    for _ in range(8):
        cell = design(spec, cdu, folder, ohms)
        target = cell["unit_ua"] * 1e-6
        found, _, _ = model.nodes(cell, here, folder, target)
        drop = found["mpa"]["vgs"] - found["mpb"]["vgs"]
        if drop <= 0:
            raise EngineError(f"mpa's VSG at {target * 1e6:.3g} uA does not exceed mpb's at tt")
        ohms = ohms * drop / (target * model.chain(cell, "rcore", here))
    # the tail's mirror does not copy the core exactly, so the resistor is trimmed for the input device's gm,
    # which follows 1/R
    for _ in range(3):
        cell = design(spec, cdu, folder, ohms)
        ohms *= model.operating_point(cell, here, folder)["gm_ua_v"] * 1e-6 / spec.gm
    return ohms


# core ratios already found, by spec, points and tables; a command or a test process asks for the same ones often
RATIOS = {}


def core_ratios(spec, points, folder):
    """core current over its value at tt at each point {name: ratio}, the points as point() makes them"""
    key = (repr(sorted(vars(spec).items())), repr(points), str(folder))
    if key not in RATIOS:
        cell = design(spec, PROVISIONAL, folder, core_resistor(spec, PROVISIONAL, folder))
        base = model.core(cell, typical(spec), folder)[0]
        RATIOS[key] = {here["name"]: round(model.core(cell, here, folder)[0] / base, 4) for here in points}
    return dict(RATIOS[key])


def divider_strips(spec, cdu, cell, folder):
    """strips in all and below the tap: the fewest whose vag at tt at the nominal supply lies within DIVIDER_V of
    the target, else those nearest it"""
    here = typical(spec)
    target = spec.vag if spec.vag is not None else cdu["vag"]
    offset = model.operating_point(cell, here, folder)
    offset = offset["vag"] - offset["vtap"]
    best = None
    for total in range(STRIPS[0], STRIPS[1] + 1):
        for below in range(1, total):
            error = abs(here["vdd"] * below / total + offset - target)
            if best is None or error < best[0]:
                best = (error, total, below)
        if best[0] <= DIVIDER_V:
            break
    return best[1], best[2]


def lead_lag(spec, cdu, folder, r_core, divider, load_vb, results):
    """the smallest capacitor, then the shortest strip, whose vag loop holds the margin target at every point;
    where none does, the candidate with the largest least margin"""
    best = None
    for fingers in CAP_FINGERS:
        for length in LEAD_LENGTHS:
            cell = design(spec, cdu, folder, r_core, (length, fingers), divider)
            least = math.inf
            for result in results:
                try:
                    least = min(least, model.vag_loop(cell, result, spec.load_vag, load_vb, folder)["pm_deg"])
                except NetworkError:
                    least = -math.inf
                if least < spec.pm:
                    break
            if least >= spec.pm:
                return (length, fingers)
            if best is None or least > best[0]:
                best = (least, (length, fingers))
    return best[1]


def size(spec, cdu, folder=TABLES, covered=None, log=print):
    """the bias cell for the cdu's sizes: its devices and a prediction at every point; covered is the range of
    bias currents over typical that the cdu's rows are held at, which the core current must stay in"""
    load_vb = vb_load(cdu, folder) + spec.wiring_vb
    r_core = core_resistor(spec, cdu, folder)
    divider = divider_strips(spec, cdu, design(spec, cdu, folder, r_core), folder)
    # the operating point does not depend on the lead-lag network
    results = [model.operating_point(design(spec, cdu, folder, r_core, divider=divider), here, folder)
               for here in spec.points]
    lead = lead_lag(spec, cdu, folder, r_core, divider, load_vb, results)
    cell = design(spec, cdu, folder, r_core, lead, divider)
    for result in results:
        try:
            result.update({f"{key}_vag": found for key, found in
                           model.vag_loop(cell, result, spec.load_vag, load_vb, folder).items()})
        except NetworkError as error:
            raise EngineError(f"vag loop at {result['point']}: {error}") from None
    missed = misses(spec, results, covered)
    base = next(result["core_ua"] for result in results if result["point"] == TYPICAL)
    log(f"bias: core {base:.3g} uA at tt, rcore {r_core / 1e3:.2f} kOhm, divider {divider[1]} of "
        f"{divider[0]} strips, lead-lag {lead[0]:g} um and {lead[1]} fingers, {len(missed)} targets missed")
    return {"cell": cell, "results": results, "missed": missed, "load_vb": load_vb, "r_core": r_core}


def misses(spec, results, covered=None):
    """targets missed at every point: Gm outside the gm row's window, the core current over typical outside the
    range covered, and the vag loop's margin under the target"""
    missed = []
    low, high = spec.window
    for name, gm in model.spread(results, low, high):
        bound, amount = (low, low - gm) if gm < low else (high, gm - high)
        missed.append(("gm_stage_ua_v", name, gm, bound, amount, 0.0))
    base = next(result["core_ua"] for result in results if result["point"] == TYPICAL)
    for result in results:
        ratio = result["core_ua"] / base
        if covered and not covered[0] <= ratio <= covered[1]:
            bound = covered[0] if ratio < covered[0] else covered[1]
            missed.append(("core_ratio", result["point"], ratio, bound, abs(ratio - bound), 0.0))
        if result["pm_deg_vag"] < spec.pm:
            missed.append(("pm_vag_deg", result["point"], result["pm_deg_vag"], spec.pm,
                           spec.pm - result["pm_deg_vag"], 0.0))
    return missed


PREDICTED = ("core_ua", "ib1_ua", "tail_ua", "gm_ua_v", "gm_stage_ua_v", "vag", "vb", "node_a", "idd_ua",
             "pm_deg_vag", "gain_db_vag", "ugf_hz_vag")


def render(found, spec):
    """the [bias] section of sizes.toml"""
    cell = found["cell"]
    base = next(result["core_ua"] for result in found["results"] if result["point"] == TYPICAL)
    lines = ["", "# bias cell, sized by hatchsize.bias for the cdu above", "[bias]",
             f"ports = [{', '.join(value(port) for port in PORTS)}]",
             "# core current and the input device's current at tt, in uA, and the core resistor in Ohm",
             f"core_ua = {value(base)}", f"input_ua = {value(cell['input_ua'])}", f"r_core = {value(found['r_core'])}",
             f"targets_met = {value(not found['missed'])}",
             f"missed = [{', '.join(value(describe_miss(miss)) for miss in found['missed'])}]"]
    for item in cell["device"].values():
        lines += ["", "[[bias.device]]"] + [f"{key} = {value(item[key])}" for key in
                                              ("name", "group", "kind", "d", "g", "s", "b", "w", "l", "ng")]
    for item in cell["resistor"].values():
        lines += ["", "[[bias.resistor]]"] + [f"{key} = {value(item[key])}" for key in
                                                ("name", "group", "kind", "p", "m", "b", "w", "l")]
    lines += ["", "# the gm_track bench's copies of the transconductor's input device and of half its tail, and the",
              "# loads in fF that the benches hang on vag and vb, those the vag loop is sized for", "[bias.bench]"]
    for name, item in cell["bench"].items():
        lines.append(f"{name} = {{w = {value(item['w'])}, l = {value(item['l'])}, ng = {item['ng']}}}")
    lines += [f"load_vag_ff = {value(spec.load_vag * 1e15)}", f"load_vb_ff = {value(found['load_vb'] * 1e15)}"]
    lines += ["", "# predictions at every corner and crossing: currents in uA, voltages in V, the vag loop's margin",
              "# in degrees and its gain at 100 kHz in dB; core_ratio is the core current over its value at tt"]
    for result in found["results"]:
        lines += ["", "[[bias.prediction]]", f"point = {value(result['point'])}",
                  f"core_ratio = {value(result['core_ua'] / base, 4)}"]
        for key in PREDICTED:
            name = {"pm_deg_vag": "pm_vag_deg", "gain_db_vag": "gain_vag_db", "ugf_hz_vag": "ugf_vag_mhz"}.get(key, key)
            number_ = result[key] / 1e6 if key == "ugf_hz_vag" else result[key]
            lines.append(f"{name} = {value(number_, 5)}")
    return "\n".join(lines) + "\n"


def describe_miss(miss):
    name, where, found, bound, amount = miss[:5]
    return f"{name} at {where}: {found:.4g} against {bound:.4g}, short by {amount:.3g}"
