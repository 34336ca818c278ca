"""CDU sizing: gm/ID design of each device group, the operating point and small-signal figures at every
corner point from the gm/ID tables, the choice of Ib1, vag and the FVF topology."""

import math

from scipy.optimize import brentq

from hatchsize import lookup
from hatchsize.cdu import (BANDWIDTH_SHARE, ERROR_FLOOR, ERROR_SHARE, MARGIN_DEG, PEAK_DB, SIGMA_SHARE, SUPPLY_SHARE,
                           WIRED)
from hatchsize.cdu.model import PLAIN, SHIFT, booster_network, fvf_network, paths
from hatchsize.engine import EngineError, describe, marginal, number, read_toml, row_points, section, value
from hatchsize.engine.devices import figures, fingers, load, lookup_low, size_group, variance
from hatchsize.fvf import window
from hatchsize.network import NetworkError, loop_margin as network_margin
from hatchsize.resistor import RPPD_CORNERS
from hatchsize.resistor import length as rppd_length
from hatchsize.resistor import resistance
from hatchsize.tables import TABLES, TableError, UNIT_WIDTH

PORTS = ["vdd", "vss", "ib1", "vb", "p", "n", "z"]
TOPOLOGIES = ("plain", "shifted")

# name, kind, drain, gate, source, bulk, group, current in units of Ib1
DEVICES = (
    ("mpr", "pmos", "ib1", "ib1", "vdd", "vdd", "source", 1),
    ("mpp", "pmos", "ap", "ib1", "vdd", "vdd", "source", 4),
    ("mpn", "pmos", "an", "ib1", "vdd", "vdd", "source", 4),
    ("mpt", "pmos", "bt", "ib1", "vdd", "vdd", "source", 2),
    ("m1p", "nmos", "ap", "vb", "p", "vss", "common_gate", 4),
    ("m1n", "nmos", "an", "vb", "n", "vss", "common_gate", 4),
    ("m2p", "nmos", "p", "gp", "vss", "vss", "shunt", 4),
    ("m3p", "nmos", "d3", "gp", "vss", "vss", "shunt", 4),
    ("m5n", "nmos", "n", "gn", "vss", "vss", "shunt", 4),
    ("m4n", "nmos", "z", "gn", "vss", "vss", "shunt", 4),
    ("mfp", "nmos", "vdd", "ap", "gp", "vss", "follower", 1),
    ("mfn", "nmos", "vdd", "an", "gn", "vss", "follower", 1),
    ("msp", "nmos", "gp", "bl", "vss", "vss", "sink", 1),
    ("msn", "nmos", "gn", "bl", "vss", "vss", "sink", 1),
    ("mcp", "nmos", "vss", "cp", "vss", "vss", "capacitor", 0),
    ("mcn", "nmos", "vss", "cn", "vss", "vss", "capacitor", 0),
    ("m9", "nmos", "x", "g9", "d3", "vss", "cascode", 4),
    ("mba", "pmos", "bl", "p", "bt", "vdd", "booster", 1),
    ("mbb", "pmos", "g9", "d3", "bt", "vdd", "booster", 1),
    ("mbl", "nmos", "bl", "bl", "vss", "vss", "diode", 1),
    ("mbo", "nmos", "g9", "bl", "vss", "vss", "diode", 1),
    ("mvs", "nmos", "vc", "bl", "vss", "vss", "diode", 1),
    ("mvc", "pmos", "vc", "vc", "vdd", "vdd", "cascode_bias", 1),
    ("m7", "pmos", "xc", "x", "vdd", "vdd", "mirror", 4),
    ("m8", "pmos", "zc", "x", "vdd", "vdd", "mirror", 4),
    ("m7c", "pmos", "x", "vc", "xc", "vdd", "mirror_cascode", 4),
    ("m8c", "pmos", "z", "vc", "zc", "vdd", "mirror_cascode", 4),
)
RESISTORS = (("rcp", "ap", "cp"), ("rcn", "an", "cn"))
# the level shift and its lead-lag network; the plain fvf drives the shunt gates from node A
SHIFT_ONLY = ("mfp", "mfn", "msp", "msn", "mcp", "mcn", "rcp", "rcn")
GROUPS = ("source", "common_gate", "shunt", "follower", "diode", "booster", "cascode", "mirror", "mirror_cascode")

# mirror pairs of each path, reference first
PAIRS = {"p": (("m2p", "m3p"), ("m7", "m8")), "n": (("m5n", "m4n"),)}

# operating point sweeps: limit, the sweep after which updates are damped, and the settling step in V
SWEEPS = 200
DAMPED = 12
TOLERANCE = 1e-4


class Spec:
    """the [cdu] part of the spec file, checked"""

    def __init__(self, spec, corners, where="spec"):
        cdu = section(spec, "cdu", where)
        target = section(cdu, "target", f"{where} [cdu]")
        self.track = number(target, "track", f"{where} [cdu.target]", 1e-4, 0.05)
        self.bw_mhz = number(target, "bw_mhz", f"{where} [cdu.target]", 1, 1e5)
        self.supply_ua = number(target, "supply_ua", f"{where} [cdu.target]", 1, 1e4)
        self.window = number(target, "window_mv", f"{where} [cdu.target]", 0, 300) * 1e-3

        bias = section(cdu, "bias", f"{where} [cdu]")
        self.points = []
        for name, corner in corners.items():
            factor = number(bias, name, f"{where} [cdu.bias]", 0.1, 3)
            self.points.append({"name": name, "table": name, "vdd": corner["vdd"], "temp": corner["temp"],
                                "process": corner["process"], "res": corner["res"], "bias": factor, "locked": True,
                                "loop": True})
        for index, extra in enumerate(cdu.get("point", [])):
            label = f"{where} [[cdu.point]] {index + 1}"
            table = extra.get("table") if isinstance(extra, dict) else None
            if table not in corners:
                raise EngineError(f"{label}: table {table!r} is not a corner of the limits file")
            if not isinstance(extra.get("name"), str):
                raise EngineError(f"{label}: no name")
            res = extra.get("res", corners[table]["res"])
            if res not in RPPD_CORNERS:
                raise EngineError(f"{label}: res {res!r} is not one of {', '.join(RPPD_CORNERS)}")
            self.points.append({"name": extra["name"], "table": table, "vdd": number(extra, "vdd", label, 0.9, 1.5),
                                "temp": corners[table]["temp"], "process": corners[table]["process"], "res": res,
                                "bias": number(extra, "bias", label, 0.1, 3), "locked": False,
                                "loop": extra.get("loop", False)})
            if not isinstance(self.points[-1]["loop"], bool):
                raise EngineError(f"{label}: loop must be true or false")
        self.track_bias = number(section(cdu, "track_bias", f"{where} [cdu]"), "bias", f"{where} [cdu.track_bias]",
                                 0.1, 3)

        search = section(cdu, "search", f"{where} [cdu]")
        self.ib1_range = self.range(search, "ib1_ua", f"{where} [cdu.search]", 0.5, 100)
        self.vag_range = self.range(search, "vag", f"{where} [cdu.search]", 0.1, 0.6)

        wiring = section(cdu, "wiring", f"{where} [cdu]")
        self.wiring = {net: number(wiring, net, f"{where} [cdu.wiring]", 0, 1e4) * 1e-15 for net in WIRED}

        groups = section(cdu, "group", f"{where} [cdu]")
        self.groups = {}
        for name in GROUPS:
            group = section(groups, name, f"{where} [cdu.group]")
            self.groups[name] = {"l": number(group, "l", f"{where} [cdu.group.{name}]", 0.13, 4),
                                 "gm_id": number(group, "gm_id", f"{where} [cdu.group.{name}]", 2, 30)}
        shift = section(cdu, "shift", f"{where} [cdu]")
        self.follower_ratio = int(number(shift, "follower_ratio", f"{where} [cdu.shift]", 1, 4))
        if self.follower_ratio != shift["follower_ratio"]:
            raise EngineError(f"{where} [cdu.shift]: follower_ratio must be a whole number")
        headroom = section(cdu, "headroom", f"{where} [cdu]")
        label = f"{where} [cdu.headroom]"
        names = [point["name"] for point in self.points]
        if headroom.get("point") not in names:
            raise EngineError(f"{label}: point {headroom.get('point')!r} is not one of {', '.join(names)}")
        self.headroom = {"point": headroom["point"], "bias": number(headroom, "bias", label, 0.1, 3),
                         "l": number(headroom, "l", label, 0.13, 4),
                         "gm_id": number(headroom, "gm_id", label, 2, 30),
                         "tail_v": number(headroom, "tail_v", label, 0, 1)}
        compensation = section(cdu, "compensation", f"{where} [cdu]")
        label = f"{where} [cdu.compensation]"
        self.compensation = {"r_width": number(compensation, "r_width", label, 0.5, 10),
                             "c_length": number(compensation, "c_length", label, 0.13, 4)}
        self.r_range = self.range(compensation, "r_ohm", label, 100, 1e5)
        self.c_range = self.range(compensation, "c_ff", label, 1, 5000)
        self.compensation["r_ohm"] = self.r_range[len(self.r_range) // 2]
        self.compensation["c_ff"] = self.c_range[len(self.c_range) // 2]
        self.pm = number(target, "pm_deg", f"{where} [cdu.target]", 0, 90)
        self.peak_db = number(target, "peak_db", f"{where} [cdu.target]", 0, 20)
        self.series = {side: number(wiring, f"r{side}_ohm", f"{where} [cdu.wiring]", 0, 1e4) for side in "pn"}
        rows = spec.get("rows")
        if rows is None:
            self.rows = {}
        elif not isinstance(rows, str):
            raise EngineError(f"{where}: rows must name a sign-off configuration")
        else:
            self.rows = row_points(rows, corners, ROW_FIGURES)
        loop = section(cdu, "loop", f"{where} [cdu]")
        self.loop_bias = self.values(loop, "bias", f"{where} [cdu.loop]", 0.1, 3)
        self.loop_loads = [value * 1e-15 for value in self.values(loop, "load_ff", f"{where} [cdu.loop]", 0, 1e4)]

    @staticmethod
    def values(table, key, where, low, high):
        found = table.get(key)
        if not (isinstance(found, list) and found and all(isinstance(item, (int, float))
                                                          and not isinstance(item, bool) for item in found)):
            raise EngineError(f"{where}: {key} must be a list of numbers")
        if not all(low <= item <= high for item in found):
            raise EngineError(f"{where}: {key} = {found} is outside {low:g} to {high:g}")
        return [float(item) for item in found]

    @staticmethod
    def range(table, key, where, low, high):
        value = table.get(key)
        if not (isinstance(value, list) and len(value) == 3
                and all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)):
            raise EngineError(f"{where}: {key} must be [first, last, step]")
        first, last, step = (float(item) for item in value)
        if not (low <= first <= last <= high and step > 0):
            raise EngineError(f"{where}: {key} = {value} is outside {low:g} to {high:g} or has no step")
        count = int(round((last - first) / step))
        return [round(first + index * step, 6) for index in range(count + 1)]


# the rows of the sign-off configuration whose figures the engine predicts, and the target each one checks
ROW_FIGURES = {"cdu_ac.track_err_p": "track", "cdu_ac.track_err_n": "track", "cdu_ac.bw_p_mhz": "bw",
               "cdu_ac.bw_n_mhz": "bw", "cdu_peak.peak_p_db": "peak", "cdu_peak.peak_n_db": "peak",
               "cdu_peak.peak_p_loaded_db": "peak", "cdu_peak.peak_n_loaded_db": "peak", "fvf_loop.pm_p_deg": "pm",
               "fvf_loop.pm_n_deg": "pm", "fvf_loop.pm_boost_deg": "pm"}


# sizing

def design(spec, topology, ib1_ua, vag, folder=TABLES):
    """device list of one topology at Ib1, every group at its gm/ID with the expected VDS at tt"""
    ib1 = ib1_ua * 1e-6
    # expected magnitudes at tt: vds, vsb of each group
    where = {"source": (0.35, 0), "common_gate": (0.45, vag), "shunt": (vag, 0), "follower": (0.7, 0.4),
             "diode": (0.25, 0), "booster": (0.3, 0), "cascode": (0.4, vag), "mirror": (0.25, 0),
             "mirror_cascode": (0.3, 0.25), "cascode_bias": (0.6, 0)}
    counts = {}
    for name, kind, *_nets, group, ratio in DEVICES:
        if group in ("capacitor", "cascode_bias", "sink") or group in counts:
            continue
        current = ib1 if group in ("source", "diode") else ratio * ib1
        if group == "follower":
            current = spec.follower_ratio * ib1
        counts[group] = size_group(kind, spec.groups[group], current, *where[group], folder)
    # the follower sinks are copies of the booster load diode
    counts["sink"] = spec.follower_ratio * counts["diode"]

    devices = {}
    for name, kind, drain, gate, source, bulk, group, ratio in DEVICES:
        if topology == "plain" and name in SHIFT_ONLY:
            continue
        nets = [PLAIN.get(net, net) if topology == "plain" else net for net in (drain, gate, source, bulk)]
        if group == "capacitor":
            count, length = capacitor_fingers(spec, vag, folder), spec.compensation["c_length"]
        elif group == "cascode_bias":
            count, length = 1, cascode_bias_length(spec, ib1, folder)
        else:
            count = counts[group] * (ratio if group == "source" else 1)
            length = spec.groups["diode" if group == "sink" else group]["l"]
        devices[name] = {"name": name, "kind": kind, "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                         "w": count * UNIT_WIDTH, "l": length, "ng": count, "group": group}
    resistors = {}
    if topology == "shifted":
        width = spec.compensation["r_width"]
        for name, plus, minus in RESISTORS:
            resistors[name] = {"name": name, "kind": "rppd", "p": plus, "m": minus, "b": "vss", "w": width,
                               "l": rppd_length(spec.compensation["r_ohm"], width)}
    return {"topology": topology, "ib1_ua": ib1_ua, "vag": vag, "device": devices, "resistor": resistors}


def cascode_bias_length(spec, ib1, folder):
    """length of the one-finger pmos diode mvc whose VSG at Ib1 centres the output mirror's cascode gate vc at
    tt: m7 needs VSG(mvc) above VSG(m7c) + Vdsat(m7), m7c needs it below VSG(m7) + VSG(m7c) - Vdsat(m7c)"""
    mirror, cascode = spec.groups["mirror"], spec.groups["mirror_cascode"]
    try:
        m7 = lookup.lookup("pmos", "tt", mirror["l"], 0.25, 0.0, gm_id=mirror["gm_id"], folder=folder)
        m7c = lookup.lookup("pmos", "tt", cascode["l"], 0.3, 0.25, gm_id=cascode["gm_id"], folder=folder)
    except TableError as error:
        raise EngineError(f"output mirror: {error}") from None
    low, high = m7c["vgs"] + m7["vdsat"], m7["vgs"] + m7c["vgs"] - m7c["vdsat"]
    if high <= low:
        raise EngineError(f"the output mirror leaves no room for its cascode gate ({low:.3f} to {high:.3f} V)")
    target = (low + high) / 2
    lengths = load("tt", folder).length

    def excess(length):
        found = lookup.lookup("pmos", "tt", length, target, 0.0, vgs=target, folder=folder)
        return math.log(found["id_w"] * UNIT_WIDTH / ib1)

    if excess(lengths[0]) < 0 or excess(lengths[-1]) > 0:
        raise EngineError(f"no length of a {UNIT_WIDTH:g} um pmos diode gives VSG = {target:.3f} V at Ib1")
    return round(brentq(excess, lengths[0], lengths[-1], xtol=1e-4), 2)


def capacitor_fingers(spec, vag, folder, c_ff=None):
    """nmos gate capacitor for c_ff at tt, its gate at node A (about vag + 0.5 V), source and drain at vss"""
    length = spec.compensation["c_length"]
    probe = {"name": "mcp", "kind": "nmos", "w": UNIT_WIDTH, "l": length, "ng": 1}
    point = figures(probe, "tt", 0.04, 0.0, folder, vgs=min(vag + 0.5, 1.2))
    return fingers((spec.compensation["c_ff"] if c_ff is None else c_ff) * 1e-15 / point["cgg"] * UNIT_WIDTH)


# operating point

# operating points already found, by the cell's sizes without its lead-lag network, which carries no current
SOLVED = {}


def operating_point(cell, point, folder=TABLES, bias=None):
    """node voltages and device figures at one corner point, with the bias of the cdu_ac bench"""
    network = ("mcp", "mcn")
    key = (cell["topology"], cell["ib1_ua"], cell["vag"], str(folder), point["name"], point["table"], point["vdd"],
           point["bias"] if bias is None else bias,
           tuple((name, device["w"], device["l"], device["ng"]) for name, device in sorted(cell["device"].items())
                 if name not in network))
    if key not in SOLVED:
        if len(SOLVED) > 2000:
            SOLVED.clear()
        SOLVED[key] = solve_point(cell, point, folder, bias)
    op = SOLVED[key]
    found = dict(op, v=dict(op["v"]), device=dict(op["device"]))
    if cell["topology"] == "shifted":
        for name, net in (("mcp", "ap"), ("mcn", "an")):
            found["device"][name] = figures(cell["device"][name], point["table"], lookup_low(point["table"], folder),
                                            0.0, folder, vgs=op["v"][net])
    found["resistor"] = resistances(cell, point)
    return found


def resistances(cell, point):
    """the lead-lag resistors at the point's resistor corner and temperature"""
    return {name: resistance(part, point.get("res", "typ"), point["temp"])
            for name, part in cell["resistor"].items()}


def solve_point(cell, point, folder=TABLES, bias=None):
    table, vdd = point["table"], point["vdd"]
    factor = point["bias"] if bias is None else bias
    device = cell["device"]
    shifted = cell["topology"] == "shifted"
    ib1 = factor * cell["ib1_ua"] * 1e-6
    ratio = device["mpp"]["w"] / device["mpr"]["w"]
    vag = cell["vag"]
    high = load(table, folder).vsb[-1]
    floor = lookup_low(table, folder)
    fig, clamped, starved = {}, set(), set()

    def at(name, vds, vsb=0.0, **given):
        # a pmos bulk at vdd 1.32 V can sit a little beyond the last vsb of the tables, and a sweep on its way
        # a little below zero
        if high < vsb <= high + 0.1:
            clamped.add(name)
            vsb = high
        elif -0.02 <= vsb < 0:
            clamped.add(name)
            vsb = 0.0
        # the sweeps may pass below the first vds of the tables on their way; the settled point may not
        if vds < floor:
            starved.add(name)
            vds = floor
        fig[name] = figures(device[name], table, vds, vsb, folder, **given)
        return fig[name]

    def diode(name, current, vsb=0.0, start=0.5):
        value = start
        for _ in range(100):
            new = at(name, value, vsb, ids=current)["vgs"]
            if abs(new - value) < TOLERANCE:
                return new
            value = new
        raise EngineError(f"the diode {name} did not settle at {point['name']}")

    # bench bias: ib1 into the diode mpr, vb from a diode copy of m1p at ratio Ib1 on vag
    vsg_r = diode("mpr", ib1)
    replica = dict(device["m1p"], name="m1p replica")
    value = 0.5
    for _ in range(100):
        new = figures(replica, table, value, vag, folder, ids=ratio * ib1)["vgs"]
        if abs(new - value) < TOLERANCE:
            break
        value = new
    vb = vag + new
    bench = {"xmr": figures(replica, table, new, vag, folder, ids=ratio * ib1)}

    sides = {"p": ("mpp", "m1p", "m2p", "mfp", "msp"), "n": ("mpn", "m1n", "m5n", "mfn", "msn")}
    v = {"ap": 0.7 if shifted else 0.45, "an": 0.7 if shifted else 0.45, "p": vag, "n": vag, "gp": 0.4,
         "gn": 0.4, "bt": vag + 0.45, "bl": 0.45, "vc": vdd - 0.6, "x": vdd - 0.5, "xc": vdd - 0.15,
         "zc": vdd - 0.15, "d3": vag, "g9": vag + 0.35}
    for sweep in range(SWEEPS):
        old = dict(v)
        starved.clear()
        # booster pair: mba into the diode mbl, mbb into the copy mbo, so the pair's balance sets d3
        tail = at("mpt", vdd - v["bt"], vgs=vsg_r)["ids"]
        v["bl"] = brentq(lambda gate: at("mbl", gate, vgs=gate)["ids"] + at("mbo", v["g9"], vgs=gate)["ids"] - tail,
                         0.1, vdd, xtol=1e-5)
        copied = at("mbo", v["g9"], vgs=v["bl"])["ids"]
        at("mbl", v["bl"], vgs=v["bl"])
        v["bt"] = v["p"] + at("mba", v["bt"] - v["bl"], vdd - v["bt"], ids=tail - copied)["vgs"]
        # the booster's balance moves d3 and with it the mirror's current, so its step is halved
        d3, _, _ = booster(at, v, vdd, floor, starved)
        v["d3"] = v["d3"] + 0.5 * (d3 - v["d3"])
        i3 = at("m3p", v["d3"], vgs=v["gp"])["ids"]
        v["g9"] = v["d3"] + at("m9", v["x"] - v["d3"], v["d3"], ids=i3)["vgs"]
        for side, (source, common, shunt, follower, sink) in sides.items():
            current = at(source, vdd - v["a" + side], vgs=vsg_r)["ids"]
            v[side] = vb - at(common, v["a" + side] - v[side], v[side], ids=current)["vgs"]
            v["g" + side] = at(shunt, v[side], ids=current)["vgs"]
            if shifted:
                sunk = at(sink, v["g" + side], vgs=v["bl"])["ids"]
                v["a" + side] = v["g" + side] + at(follower, vdd - v["g" + side], v["g" + side], ids=sunk)["vgs"]
            else:
                v["a" + side] = v["g" + side]
        sunk = at("mvs", v["vc"], vgs=v["bl"])["ids"]
        v["vc"] = vdd - at("mvc", vdd - v["vc"], ids=sunk)["vgs"]
        # the bench holds z at node B of its replica
        v["x"], v["xc"], settled = mirror_diode(at, v, vdd, floor, i3, high + 0.09)
        i8 = at("m8", vdd - v["zc"], vgs=vdd - v["x"])["ids"]
        v["zc"] = v["vc"] + at("m8c", v["zc"] - v["n"], vdd - v["zc"], ids=i8)["vgs"]
        if max(abs(v[key] - old[key]) for key in v) < TOLERANCE and settled:
            break
        # a sweep that has not settled by now is damped, which stops the swing of a stage near the linear region
        if sweep >= DAMPED:
            v = {key: old[key] + 0.4 * (v[key] - old[key]) for key in v}
    else:
        raise EngineError(f"the operating point at {point['name']} did not settle in {SWEEPS} sweeps")

    if starved:
        raise EngineError(f"{', '.join(sorted(starved))} at {point['name']}: VDS under the first point of the "
                          f"tables, {floor * 1e3:.0f} mV")
    v.update(z=v["n"], vb=vb, ib1=vdd - vsg_r)
    at("m4n", v["z"], vgs=v["gn"])
    if shifted:
        for name, net in (("mcp", "ap"), ("mcn", "an")):
            fig[name] = figures(device[name], table, lookup_low(table, folder), 0.0, folder, vgs=v[net])
    if not shifted:
        v.pop("gp"), v.pop("gn")
    idd = sum(fig[name]["ids"] for name in ("mpr", "mpp", "mpn", "mpt", "mvc", "m7", "m8"))
    if shifted:
        idd += fig["mfp"]["ids"] + fig["mfn"]["ids"]
    resistors = resistances(cell, point)
    return {"idd": idd, "v": v, "device": fig, "resistor": resistors, "vdd": vdd, "clamped": sorted(clamped),
            "bench": bench}


def root(excess, guess, low, high, step=0.02):
    """root of a falling function near guess within low to high: a bracket of step either side of the guess
    first, then the whole range; where the range holds no root, a sweep on its way takes the nearer end"""
    for left, right in ((max(low, guess - step), min(high, guess + step)), (low, high)):
        if right > left and excess(left) > 0 > excess(right):
            return brentq(excess, left, right, xtol=1e-5)
    return min((low, high), key=lambda end: abs(excess(end)))


def mirror_diode(at, v, vdd, floor, current, reach):
    """x and xc of the cascoded diode m7, m7c at the current of m3p: xc rises until the cascode's VSG above vc
    meets it, and its excess falls as xc rises"""
    def diode(xc):
        return vdd - at("m7", vdd - xc, ids=current)["vgs"]

    def excess(xc):
        # near vdd m7 has too little VDS for the current: xc must come down
        try:
            x = diode(xc)
        except EngineError:
            return -1.0
        return v["vc"] + at("m7c", max(xc - x, floor), vdd - xc, ids=current)["vgs"] - xc

    # the cascode's bulk-source voltage stays on the tables
    low, high = max(v["vc"] + 0.05, vdd - reach), vdd - floor
    xc = root(excess, min(max(v["xc"], low), high), low, high)
    settled = abs(excess(xc)) <= 1e-3
    return diode(xc), xc, settled


def booster(at, v, vdd, floor, starved):
    """d3 where mbb carries what its load copy mbo sinks at g9, which sits VGS(m9) above d3 at the current of
    m3p; the current falls as d3 rises, so the root is single. Returns d3, g9 and the current of m3p."""
    def g9(d3):
        i3 = at("m3p", d3, vgs=v["gp"])["ids"]
        return d3 + at("m9", v["x"] - d3, d3, ids=i3)["vgs"], i3

    def excess(d3):
        gate = g9(d3)[0]
        return at("mbb", v["bt"] - gate, vdd - v["bt"], vgs=v["bt"] - d3)["ids"] - at("mbo", gate, vgs=v["bl"])["ids"]

    kept = set(starved)
    try:
        d3 = root(excess, v["d3"], max(floor, v["p"] - 0.15), v["p"] + 0.15)
    except EngineError:
        d3 = v["p"]
    starved.clear()
    starved.update(kept)
    gate, i3 = g9(d3)
    at("mbb", v["bt"] - gate, vdd - v["bt"], vgs=v["bt"] - d3)
    at("mbo", gate, vgs=v["bl"])
    return d3, gate, i3


def from_sizes(path):
    """the cell of a sizes file, as design() returns it"""
    cell = read_toml(path, "sizes file").get("cdu")
    if not isinstance(cell, dict) or "device" not in cell:
        raise EngineError(f"{path}: no [cdu] devices")
    try:
        devices = {entry["name"]: dict(entry) for entry in cell["device"]}
        resistors = {entry["name"]: dict(entry) for entry in cell.get("resistor", [])}
        shifted = all(name in devices or name in resistors for name in SHIFT_ONLY)
        return {"topology": "shifted" if shifted else "plain", "ib1_ua": float(cell["ib1_ua"]),
                "vag": float(cell["vag"]), "device": devices, "resistor": resistors}
    except (KeyError, TypeError, ValueError) as error:
        raise EngineError(f"{path}: garbled [cdu] section ({error})") from None


# figures at one point

def sigma(op, table, folder):
    """one sigma of alpha for each path: every mirror pair's gm ratio from the kit's mismatch parameters"""
    result = {}
    for side, pairs in PAIRS.items():
        total = 0.0
        for pair in pairs:
            for name in pair:
                total += variance(op["device_size"][name], op["device"][name], table, folder)
        result[side] = math.sqrt(total)
    return result


def predict(cell, spec, point, folder=TABLES, bias=None, loops=False):
    """figures of the cell at one point from the nodal model of the whole cell, with the loop gains where loops
    is set"""
    op = operating_point(cell, point, folder, bias)
    op["device_size"] = cell["device"]
    spread = sigma(op, point["table"], folder)
    try:
        free = paths(op, spec.wiring, 0.0, spec.series)
        loaded = paths(op, spec.wiring, max(spec.loop_loads), spec.series)
    except NetworkError as error:
        raise EngineError(f"{point['name']}: {error}") from None
    result = {"point": point["name"], "bias": point["bias"] if bias is None else bias, "vdd": point["vdd"],
              "temp": point["temp"], "process": point["process"]}
    for side in "pn":
        result[f"alpha_{side}"] = free[f"alpha_{side}"]
        result[f"sigma_{side}"] = spread[side]
        result[f"track_{side}"] = abs(1 - free[f"alpha_{side}"]) + 3 * spread[side]
    for side in "pn":
        result[f"bw_{side}_mhz"] = free[f"bw_{side}_mhz"]
    for side in "pn":
        result[f"peak_{side}_db"] = free[f"peak_{side}_db"]
        result[f"peak_{side}_loaded_db"] = loaded[f"peak_{side}_db"]
    result.update(rp=free["r_p"], rn=free["r_n"], rz=free["r_z"], idd_ua=op["idd"] * 1e6)
    shift = SHIFT if cell["topology"] == "shifted" else {"p": None, "n": None}
    for side, common, shunt, source in (("p", "m1p", "m2p", "mpp"), ("n", "m1n", "m5n", "mpn")):
        edges = window(op, side, common, shunt, source, shift[side])
        for edge in ("margin_low", "margin_high", "margin_source"):
            result[f"{edge}_{side}"] = edges[f"{edge}_{side}"]
    if loops:
        result.update(loop_figures(op, spec))
    result["v"] = {net: round(level, 4) for net, level in op["v"].items()}
    result["clamped"] = op["clamped"]
    return result


# loops

def loop_figures(op, spec, loads=None, per_decade=100):
    """gain at 100 kHz in dB and phase margin of each loop: gain_NAME_db and pm_NAME_deg free, and
    pm_NAME_loaded_deg with the largest load of [cdu.loop] on p and n"""
    loaded = max(spec.loop_loads if loads is None else loads)
    found = {}
    for load, suffix in ((0.0, ""), (loaded, "_loaded")):
        for side in "pn":
            network, drive, gates = fvf_network(op, side, load, spec.wiring)
            figures_ = loop_margin(network, drive, gates, per_decade)
            found[f"pm_{side}{suffix}_deg"] = figures_["pm_deg"]
            if not suffix:
                found[f"gain_{side}_db"] = figures_["gain_db"]
    network, drive, gates = booster_network(op)
    figures_ = loop_margin(network, drive, gates, per_decade)
    found.update(pm_boost_deg=figures_["pm_deg"], gain_boost_db=figures_["gain_db"])
    return found


def loop_margin(network, drive, gates, per_decade):
    try:
        return network_margin(lambda frequency: network.loop(drive, gates, frequency), per_decade=per_decade)
    except NetworkError as error:
        raise EngineError(str(error)) from None


def compensated(cell, r_ohm, count):
    """the cell with both lead-lag resistors at r_ohm and both capacitors at count fingers"""
    devices = {name: dict(device) for name, device in cell["device"].items()}
    for name in ("mcp", "mcn"):
        devices[name].update(w=count * UNIT_WIDTH, ng=count)
    resistors = {name: dict(part, l=rppd_length(r_ohm, part["w"])) for name, part in cell["resistor"].items()}
    return dict(cell, device=devices, resistor=resistors, r_ohm=r_ohm)


def recompensate(op, cell, point, folder):
    """an operating point with the lead-lag network of cell: the network carries no current, so only the
    resistance and the capacitor's gate capacitance at node A change"""
    changed = dict(op, device=dict(op["device"]), resistor=dict(op["resistor"]))
    for name, net in (("mcp", "ap"), ("mcn", "an")):
        table = point["table"]
        changed["device"][name] = figures(cell["device"][name], table, lookup_low(table, folder), 0.0, folder,
                                          vgs=op["v"][net])
    changed["resistor"] = resistances(cell, point)
    return changed


def least_margin(spec, ops, per_decade, floor=None, first=None):
    """least phase margin of the two fvf loops over the loop points and loads, and where; with a floor, the
    search stops at the first margin under it, which is then returned. first names a loop to try before the
    others, as (point key, load, side)."""
    loops = [(key, load, side) for key in ops for load in spec.loop_loads for side in "pn"]
    if first in loops:
        loops.remove(first)
        loops.insert(0, first)
    worst = (math.inf, "", None)
    for key, load, side in loops:
        network, drive, gates = fvf_network(ops[key], side, load, spec.wiring)
        margin = loop_margin(network, drive, gates, per_decade)["pm_deg"]
        if margin < worst[0]:
            worst = (margin, f"{side} at {key[0]}, bias {key[1]:g}, {load * 1e15:.0f} fF", (key, load, side))
            if floor is not None and margin < floor:
                break
    return worst[:2] + (worst[2],)


def choose_compensation(spec, cell, folder=TABLES, log=print, per_decade=100):
    """the lead-lag network on the grids of [cdu.compensation] that holds every fvf loop to pm_deg at each loop
    bias and load at every loop point, and of those the one with the widest least bandwidth at the core bias;
    where none does, the one with the largest least margin. The network carries no current, so the operating
    points are taken once. A network is dropped at its first loop under the target, tried first on the loop
    that failed the last network, and its bandwidth is found only when it holds every loop."""
    ops, failed = loop_points(spec, cell, folder)
    cores = [(point, operating_point(cell, point, folder)) for point in spec.points]
    counts = sorted({capacitor_fingers(spec, cell["vag"], folder, c_ff) for c_ff in spec.c_range})
    trials = [compensated(cell, r_ohm, count) for count in counts for r_ohm in spec.r_range]

    def loops_of(trial):
        return {key: recompensate(op, trial, point, folder) for key, (point, op) in ops.items()}

    candidates, first = [], None
    for trial in trials:
        margin = least_margin(spec, loops_of(trial), per_decade, spec.pm, first)
        if margin[0] < spec.pm:
            first = margin[2]
            continue
        width = min(min(found["bw_p_mhz"], found["bw_n_mhz"])
                    for found in (paths(recompensate(op, trial, point, folder), spec.wiring,
                                                 0.0, spec.series, 50, peaks=False) for point, op in cores))
        candidates.append((trial, margin[:2], width))
    if not candidates:
        # none holds the target: every network's least margin, in full
        candidates = [(trial, least_margin(spec, loops_of(trial), per_decade)[:2], math.nan) for trial in trials]
    trial, margin, width = pick_compensation(candidates, spec.pm)
    if math.isnan(width):
        width = min(min(found["bw_p_mhz"], found["bw_n_mhz"])
                    for found in (paths(recompensate(op, trial, point, folder), spec.wiring,
                                                 0.0, spec.series, 50, peaks=False) for point, op in cores))
    count = trial["device"]["mcp"]["ng"]
    log(f"compensation: {trial['r_ohm']:g} Ohm and {count} capacitor fingers, least fvf margin "
        f"{margin[0]:.1f} degrees ({margin[1]}), least bandwidth {width:.0f} MHz")
    return trial, margin, failed


def pick_compensation(candidates, target):
    """of (cell, (margin, where), bandwidth), the widest that meets the margin target, else the largest margin;
    the first of equals"""
    meeting = [candidate for candidate in candidates if candidate[1][0] >= target]
    if meeting:
        return max(meeting, key=lambda candidate: candidate[2])
    return max(candidates, key=lambda candidate: candidate[1][0])


def loop_points(spec, cell, folder):
    """operating points at each loop bias of every locked corner and of each point marked loop, and a miss for
    each that cannot be found"""
    ops, failed = {}, []
    for point in spec.points:
        if not (point["locked"] or point["loop"]):
            continue
        for bias in spec.loop_bias:
            try:
                ops[(point["name"], bias)] = (point, operating_point(cell, point, folder, bias))
            except EngineError as error:
                failed.append(("operating point", f"{point['name']} at bias {bias:g}", math.nan, math.nan,
                               math.inf, str(error)))
    return ops, failed


# constraints

NODE_V = 0.01


def plan(spec):
    """{(point, bias): purposes} of every evaluation: each point at its core bias, each locked corner at the
    tracking bias, each locked corner and point marked loop at each bias of [cdu.loop], and every corner and bias
    of the rows"""
    runs = {}
    names = {point["name"]: point for point in spec.points}
    for point in spec.points:
        runs.setdefault((point["name"], round(point["bias"], 4)), set()).add("core")
        if point["locked"]:
            runs.setdefault((point["name"], round(spec.track_bias, 4)), set()).add("track")
        if point["locked"] or point["loop"]:
            for bias in spec.loop_bias:
                runs.setdefault((point["name"], round(bias, 4)), set()).add("pm")
    for target, places in spec.rows.items():
        for corner, bias in places:
            if corner not in names:
                raise EngineError(f"rows name corner {corner}, which is no point of the spec")
            runs.setdefault((corner, bias), set()).add(target)
    return runs


def checked(spec, result, purposes, topology):
    """every target checked at one evaluation, as (target, where, value, bound, amount, tolerance), with amount
    the shortfall in the figure's unit, at or under zero where the target is met"""
    where = result["point"] + ("" if "core" in purposes else f" at bias {result['bias']:g}")
    found = []

    def floor(name, value, bound, tolerance):
        found.append((name, where, value, bound, bound - value, tolerance))

    def ceiling(name, value, bound, tolerance):
        found.append((name, where, value, bound, value - bound, tolerance))

    for side in "pn":
        if purposes & {"core", "track"}:
            error = abs(1 - result[f"alpha_{side}"])
            tolerance = max(ERROR_SHARE * error, ERROR_FLOOR) + SIGMA_SHARE * 3 * result[f"sigma_{side}"]
            ceiling(f"track_{side}", result[f"track_{side}"], spec.track, tolerance)
        if purposes & {"core", "bw"}:
            width = result[f"bw_{side}_mhz"]
            floor(f"bw_{side}_mhz", width, spec.bw_mhz, BANDWIDTH_SHARE * width)
        if purposes & {"core", "peak"}:
            ceiling(f"peak_{side}_db", result[f"peak_{side}_db"], spec.peak_db, PEAK_DB)
            ceiling(f"peak_{side}_loaded_db", result[f"peak_{side}_loaded_db"], spec.peak_db, PEAK_DB)
    if purposes & {"core", "pm"} and "pm_p_deg" in result:
        for name in ("pm_p", "pm_p_loaded", "pm_n", "pm_n_loaded", "pm_boost"):
            floor(name, result[f"{name}_deg"], spec.pm, MARGIN_DEG)
    if "core" in purposes:
        # the plain fvf may run its shunt devices in the linear region, since each mirror pair sees equal
        # drain voltages (d3 held at p, z at node B)
        edges = ["margin_high", "margin_source"] + (["margin_low"] if topology == "shifted" else [])
        for side in "pn":
            for edge in edges:
                bound = spec.window if edge != "margin_source" else 0.0
                floor(f"{edge}_{side}", result[f"{edge}_{side}"], bound, NODE_V)
        if result["point"] == "tt":
            ceiling("supply_ua", result["idd_ua"], spec.supply_ua, SUPPLY_SHARE * result["idd_ua"])
    return found


def verdicts(cell, spec, results):
    """every target checked at every evaluation"""
    return [item for result in results
            for item in checked(spec, result, set(result["purposes"]), cell["topology"])]


def shortfalls(cell, spec, results):
    """every target missed, as (target, point, value, limit, amount, tolerance) with amount in the figure's unit"""
    return [item for item in verdicts(cell, spec, results) if item[4] > 0]


def evaluate(cell, spec, folder=TABLES, loops=False):
    """figures at every evaluation of plan(); one whose operating point cannot be found is returned as a miss.
    Loop gains are taken at the core and loop points where loops is set."""
    results, failed = [], []
    names = {point["name"]: point for point in spec.points}
    for (name, bias), purposes in sorted(plan(spec).items()):
        point = names[name]
        kind = "core" if "core" in purposes else "track" if "track" in purposes else "row"
        try:
            result = predict(cell, spec, point, folder, None if kind == "core" else bias,
                             loops and bool(purposes & {"core", "pm"}))
        except EngineError as error:
            where = name + ("" if kind == "core" else f" at bias {bias:g}")
            failed.append(("operating point", where, math.nan, math.nan, math.inf, str(error)))
            continue
        results.append(dict(result, kind=kind, purposes=sorted(purposes)))
    return results, failed


# search

def window_margins(cell, spec, folder):
    """least margin of node B against the lower and the upper window edge over the points at their core bias"""
    low = high = math.inf
    for point in spec.points:
        try:
            op = operating_point(cell, point, folder)
        except EngineError:
            return -math.inf, -math.inf
        shift = SHIFT if cell["topology"] == "shifted" else {"p": None, "n": None}
        for side, common, shunt, source in (("p", "m1p", "m2p", "mpp"), ("n", "m1n", "m5n", "mpn")):
            edges = window(op, side, common, shunt, source, shift[side])
            low = min(low, edges[f"margin_low_{side}"])
            high = min(high, edges[f"margin_high_{side}"])
    return low, high


def vag_ceiling(spec, folder):
    """highest vag that leaves the transconductor's tail its headroom at the headroom point: the pmos input pair,
    sized at its gm/ID at tt and run at bias times that current, sits VSG above vag with its drain on vag, and
    the tail needs tail_v under vdd"""
    headroom = spec.headroom
    point = next(item for item in spec.points if item["name"] == headroom["point"])
    try:
        # the width follows the current, so only the current density at tt and the bias enter
        sized = lookup.lookup("pmos", "tt", headroom["l"], 0.5, 0.0, gm_id=headroom["gm_id"], folder=folder)
        density = headroom["bias"] * sized["id_w"]
        vsg = 0.5
        for _ in range(4):
            vsg = lookup.lookup("pmos", point["table"], headroom["l"], vsg, 0.0, id_w=density, folder=folder)["vgs"]
    except TableError as error:
        raise EngineError(f"transconductor input pair at {point['name']}: {error}") from None
    return point["vdd"] - vsg - headroom["tail_v"], vsg


def pick_vag(grid, score, ceiling):
    """the vag on the grid, at or under the ceiling, whose nearer window edge is farthest, the lower of two equal
    ones; where no grid value is under the ceiling, the lowest

    Node B follows vag while node A hardly moves, so the lower margin rises and the upper one falls about one for
    one with vag, and the least of the two has a single maximum: the climb starts where the margins of the middle
    value put the centre, and moves while a neighbour is better.
    """
    allowed = [value for value in grid if value <= ceiling + 1e-9] or grid[:1]
    least = lambda index: min(score(allowed[index]))
    middle = len(allowed) // 2
    low, high = score(allowed[middle])
    step = allowed[1] - allowed[0] if len(allowed) > 1 else 1.0
    index = middle
    if math.isfinite(low) and math.isfinite(high):
        index = min(len(allowed) - 1, max(0, middle + round((high - low) / 2 / step)))
    while index > 0 and least(index - 1) >= least(index):
        index -= 1
    while index < len(allowed) - 1 and least(index + 1) > least(index):
        index += 1
    return allowed[index], least(index)


def choose_vag(spec, topology, ib1_ua, folder):
    """vag centred in the fvf window at the worst points, under the headroom ceiling of the transconductor"""
    scores = {}

    def score(value):
        if value not in scores:
            scores[value] = window_margins(design(spec, topology, ib1_ua, value, folder), spec, folder)
        return scores[value]

    ceiling, _ = vag_ceiling(spec, folder)
    return pick_vag(spec.vag_range, score, ceiling)


def headroom_check(spec, vag, folder):
    ceiling, _ = vag_ceiling(spec, folder)
    return [("headroom", spec.headroom["point"], vag, ceiling, vag - ceiling, NODE_V)]


# targets that the current trades; the window, the headroom and an operating point are not
TRADED = ("track_", "bw_", "peak_", "pm_", "supply_ua")


def relative(miss):
    name, point, value, limit, amount = miss[:5]
    return amount / abs(limit) if limit else amount / 0.1


def hard(missed):
    """misses that no current can trade: the window edges, the headroom and an operating point that fails"""
    return [miss for miss in missed if not miss[0].startswith(TRADED)]


def attempt(spec, topology, ib1_ua, vag, folder, compensate=False, log=print):
    cell = design(spec, topology, ib1_ua, vag, folder)
    loop_missed = []
    if compensate:
        if topology == "shifted":
            cell, margin, loop_missed = choose_compensation(spec, cell, folder, log)
        else:
            _, loop_missed = loop_points(spec, cell, folder)
    results, failed = evaluate(cell, spec, folder, loops=compensate)
    checks = verdicts(cell, spec, results) + headroom_check(spec, vag, folder)
    missed = failed + [item for item in checks if item[4] > 0] + [miss for miss in loop_missed if miss not in failed]
    return cell, results, missed, checks


def before_loops(missed):
    """misses that stand before the lead-lag network is chosen: the loops and the peaking follow the network"""
    return [miss for miss in missed if not miss[0].startswith(("pm_", "peak_"))]


def search(spec, topology, folder=TABLES, log=print):
    """the least Ib1 on the search grid that meets every target, at the vag of choose_vag; where no Ib1
    in the supply share does, the largest one with its misses"""
    grid = spec.ib1_range
    middle = grid[len(grid) // 2]
    probe = design(spec, topology, middle, spec.vag_range[len(spec.vag_range) // 2], folder)
    per_ib1 = operating_point(probe, spec.points[0], folder, bias=1.0)["idd"] * 1e6 / middle
    allowed = [value for value in grid if value * per_ib1 <= spec.supply_ua] or grid[:1]
    top = allowed[-1]
    ceiling, vsg = vag_ceiling(spec, folder)
    vag, room = choose_vag(spec, topology, top, folder)
    log(f"{topology}: {per_ib1:.2f} Ib1 from vdd, Ib1 up to {top:g} uA in the supply share, vag {vag:g} V "
        f"leaves {room * 1e3:.0f} mV")
    cell, results, missed, checks = attempt(spec, topology, top, vag, folder)
    found = {"room": room, "per_ib1": per_ib1, "ceiling": ceiling, "vsg": vsg}
    if before_loops(missed):
        log(f"{topology}: Ib1 {top:g} uA misses {', '.join(sorted({miss[0] for miss in before_loops(missed)}))}")
        cell, results, missed, checks = attempt(spec, topology, top, vag, folder, compensate=True, log=log)
        return dict(found, cell=cell, results=results, missed=missed, checks=checks)

    low, high = 0, len(allowed) - 1
    best = cell
    while low < high:
        middle = (low + high) // 2
        trial = before_loops(attempt(spec, topology, allowed[middle], vag, folder)[2])
        log(f"{topology}: Ib1 {allowed[middle]:g} uA {'meets every target' if not trial else 'misses ' + trial[0][0]}"
            " before the loops")
        if trial:
            low = middle + 1
        else:
            high, best = middle, design(spec, topology, allowed[middle], vag, folder)
    cell = best
    revised, room = choose_vag(spec, topology, cell["ib1_ua"], folder)
    if revised != vag and not before_loops(attempt(spec, topology, cell["ib1_ua"], revised, folder)[2]):
        cell = design(spec, topology, cell["ib1_ua"], revised, folder)
    log(f"{topology}: Ib1 {cell['ib1_ua']:g} uA, vag {cell['vag']:g} V meets every target before the loops")
    # the lead-lag network is sized last, at the chosen Ib1 and vag
    cell, results, missed, checks = attempt(spec, topology, cell["ib1_ua"], cell["vag"], folder, compensate=True,
                                            log=log)
    return dict(found, cell=cell, results=results, missed=missed, checks=checks, room=room)


def binding(missed):
    return max(missed, key=relative)


def size(spec, folder=TABLES, log=print):
    """both topologies: the plain fvf where it meets every target, else the level shift where it does; else the
    topology without a hard miss and with the smaller largest miss"""
    found = {topology: dict(search(spec, topology, folder, log), wiring=spec.wiring, series=spec.series)
             for topology in TOPOLOGIES}
    for topology in TOPOLOGIES:
        if not found[topology]["missed"]:
            return topology, found
    return min(TOPOLOGIES, key=lambda topology: (bool(hard(found[topology]["missed"])),
                                                 relative(binding(found[topology]["missed"])))), found


# sizes file

NOTES = {
    "source": "bias mirror: Ib1 diode, 4 Ib1 into each node A, 2 Ib1 to the booster",
    "common_gate": "fvf common-gate devices",
    "shunt": "fvf shunt devices and their copies",
    "follower": "level shift from node A to the shunt gates",
    "sink": "follower sinks, copies of the booster load diode",
    "capacitor": "lead-lag capacitors on node A",
    "cascode": "regulated cascode on the m3p drain",
    "booster": "booster pair, p against d3",
    "diode": "booster load mirror and the cascode bias sink",
    "cascode_bias": "cascode gate bias of the output mirror",
    "mirror": "pmos output mirror",
    "mirror_cascode": "output mirror cascodes",
}
PREDICTED = ("alpha_p", "alpha_n", "sigma_p", "sigma_n", "track_p", "track_n", "bw_p_mhz", "bw_n_mhz",
             "peak_p_db", "peak_n_db", "peak_p_loaded_db", "peak_n_loaded_db", "rp", "rn", "rz", "idd_ua",
             "margin_low_p", "margin_high_p",
             "margin_source_p", "margin_low_n", "margin_high_n", "margin_source_n")
LOOP_PREDICTED = ("gain_p_db", "pm_p_deg", "pm_p_loaded_deg", "gain_n_db", "pm_n_deg", "pm_n_loaded_deg",
                  "gain_boost_db", "pm_boost_deg")


def render(topology, found, spec_path, spec_hash):
    cell, results, missed = found[topology]["cell"], found[topology]["results"], found[topology]["missed"]
    lines = [f"# generated by hatchsize size from {spec_path} (hatchsize.cdu); edit the spec, not this file",
             f"# w is the total width in um over ng fingers of {UNIT_WIDTH:g} um, l in um", "",
             "[cdu]", f"ports = [{', '.join(value(port) for port in PORTS)}]", f"topology = {value(topology)}",
             f"ib1_ua = {value(cell['ib1_ua'])}", f"vag = {value(cell['vag'])}",
             "# highest vag that leaves the transconductor's tail its headroom, and the input pair's VSG there",
             f"vag_ceiling = {value(found[topology]['ceiling'])}", f"headroom_vsg = {value(found[topology]['vsg'])}",
             f"spec_sha256 = {value(spec_hash)}",
             f"targets_met = {value(not missed)}",
             "# wiring allowance of the model, from the layout of the sizes of the pass before (the spec's in the first):",
             "# capacitance in fF on each net, resistance in Ohm from each input pin to its shunt device",
             f"wiring_passes = {value(found[topology].get('passes', 1))}",
             "wiring_ff = {" + ", ".join(f"{net} = {value(c * 1e15, 4)}" for net, c in found[topology]["wiring"].items())
             + "}",
             "series_ohm = {" + ", ".join(f"{pin} = {value(r, 4)}" for pin, r in found[topology]["series"].items())
             + "}",
             "# targets missed, and targets whose prediction lies within the engine's tolerance of the bound",
             f"missed = [{', '.join(value(describe(miss)) for miss in missed)}]",
             f"marginal = [{', '.join(value(describe(item)) for item in marginal(found[topology]['checks']))}]"]
    group = None
    for name, device in cell["device"].items():
        if device["group"] != group:
            group = device["group"]
            lines += ["", f"# {NOTES[group]}"]
        else:
            lines.append("")
        lines.append("[[cdu.device]]")
        lines += [f"{key} = {value(device[key])}" for key in ("name", "kind", "d", "g", "s", "b", "w", "l", "ng")]
    for index, (name, part) in enumerate(cell["resistor"].items()):
        lines += ["", "# lead-lag resistors on node A, in series with the capacitors" if index == 0 else "",
                  "[[cdu.resistor]]"]
        lines += [f"{key} = {value(part[key])}" for key in ("name", "kind", "p", "m", "b", "w", "l")]

    lines += ["", "# predicted figures at each point: kind core at its core bias, track at the tracking bias, row at a bias",
              "# that a row of the sign-off configuration checks; purposes name the targets checked there, and missed and",
              "# marginal the targets of each verdict; bandwidths in MHz, resistances in Ohm, margins in V, peaking in dB"]
    checks = found[topology]["checks"]
    for result in results:
        where = result["point"] + ("" if result["kind"] == "core" else f" at bias {result['bias']:g}")
        here = [item for item in checks if item[1] == where]
        lines += ["", "[[cdu.prediction]]", f"point = {value(result['point'])}", f"kind = {value(result['kind'])}",
                  f"purposes = [{', '.join(value(name) for name in result['purposes'])}]",
                  f"process = {value(result['process'])}", f"vdd = {value(result['vdd'])}",
                  f"temp = {value(result['temp'])}", f"bias = {value(result['bias'])}"]
        lines += [f"{key} = {value(result[key])}" for key in PREDICTED]
        lines += [f"{key} = {value(result[key])}" for key in LOOP_PREDICTED if key in result]
        lines.append(f"missed = [{', '.join(value(item[0]) for item in here if item[4] > 0)}]")
        lines.append(f"marginal = [{', '.join(value(item[0]) for item in marginal(here))}]")
        lines.append("v = {" + ", ".join(f"{net} = {value(level, 4)}" for net, level in result["v"].items()) + "}")

    lines += ["", "# window margins of node B of both topologies at the core bias, least of the two sides, in V"]
    for name in TOPOLOGIES:
        other = found[name]
        lines += ["", "[[cdu.fvf]]", f"name = {value(name)}", f"ib1_ua = {value(other['cell']['ib1_ua'])}",
                  f"vag = {value(other['cell']['vag'])}", f"chosen = {value(name == topology)}"]
        for result in [item for item in other["results"] if item["kind"] == "core"]:
            low = min(result["margin_low_p"], result["margin_low_n"])
            high = min(result["margin_high_p"], result["margin_high_n"])
            lines.append(f"{result['point']} = {{low = {value(low, 3)}, high = {value(high, 3)}, "
                         f"idd_ua = {value(result['idd_ua'], 4)}}}")
        lines.append(f"missed = [{', '.join(value(describe(miss)) for miss in other['missed'])}]")
    return "\n".join(lines) + "\n"
