"""Operating point of the bias cell from the gm/ID tables at one point: the beta multiplier's current, the
currents it is mirrored into, the gm of the transconductor's input device, vag, the supply current, and the
loop of the vag replica."""

import math

from scipy.optimize import brentq

from hatchsize import fvf, resistor
from hatchsize.engine import EngineError
from hatchsize.engine.devices import figures, load
from hatchsize.network import loop_margin
from hatchsize.resistor import ResistorError

# resistor chains: strips NAME1, NAME2, ... in series
CHAINS = ("rcore", "rpcas", "rncas", "rtop", "rbot", "rlead")
# the vag replica in the order of fvf.loop_network: common gate, its source, follower, sink, shunt, copy, and the
# lead-lag network
REPLICA = ("m1r", "marpc", None, None, "m2r", None, "rlead", "mccr")
# fixed-point passes over the node voltages of the core, and the current bracket of its solution in A
PASSES = 12
DAMPING = 0.6
BRACKET = (5e-7, 6e-5)
STEP = 1.25
# the scan starts at this share of the core's current at tt
START = 0.4
# range of the tables' VDS and VSB
VDS, VSB = (0.04, 1.32), 0.6


def lookup_length(point, folder):
    return float(load(point["table"], folder).length[-1])


def chain(cell, name, point):
    """resistance in Ohm of a chain of rppd strips at the point's resistor corner and temperature"""
    strips = [part for part in cell["resistor"].values() if part["name"].rstrip("0123456789") == name]
    if not strips:
        raise EngineError(f"the bias cell has no resistor chain {name}")
    try:
        return sum(resistor.resistance(part, point["res"], point["temp"]) for part in strips)
    except ResistorError as error:
        raise EngineError(f"{name}: {error}") from None


def at(cell, name, point, folder, vds, vsb, ids=None, vgs=None):
    """one device's figures, its terminal voltages held inside the tables while a solution is sought"""
    device = cell["device"][name]
    vds, vsb = min(max(vds, VDS[0]), VDS[1]), min(max(vsb, 0.0), VSB)
    return figures(device, point["table"], vds, vsb, folder, ids=ids, vgs=vgs)


def settle(v, net, found):
    """a damped step of one node voltage towards its new value"""
    v[net] += DAMPING * (found - v[net])


def nodes(cell, point, folder, current):
    """device figures, node voltages and resistances of the core with current in the diode branch (mpb, mnb);
    mpa carries what mna mirrors of it"""
    ohms = {name: chain(cell, name, point) for name in ("rcore", "rpcas", "rncas")}
    vdd = point["vdd"]
    v = {"na": current * ohms["rncas"], "nb": current * ohms["rncas"], "pa": vdd - 0.25, "pb": vdd - 0.3,
         "vgn": 0.35, "vgp": vdd - 0.5, "vpcas": vdd - 0.8, "vncas": 0.45}
    found = {}
    for _ in range(PASSES):
        # nmos diode side: mnb at the diode current, mnbc on it, vncas from the copy of the cascode on rncas
        found["mnb"] = at(cell, "mnb", point, folder, v["nb"], 0.0, ids=current)
        settle(v, "vgn", found["mnb"]["vgs"])
        found["mncb"] = at(cell, "mncb", point, folder, 0.2, current * ohms["rncas"], ids=current)
        settle(v, "vncas", found["mncb"]["vgs"] + current * ohms["rncas"])
        found["mnbc"] = at(cell, "mnbc", point, folder, v["vgn"] - v["nb"], v["nb"], ids=current)
        settle(v, "nb", v["vncas"] - found["mnbc"]["vgs"])

        # mirrored side: mna at the diode's gate and its own drain voltage, behind mnac whose drain is vgp
        found["mna"] = at(cell, "mna", point, folder, v["na"], 0.0, vgs=v["vgn"])
        mirrored = found["mna"]["ids"]
        found["mnac"] = at(cell, "mnac", point, folder, v["vgp"] - v["na"], v["na"], ids=mirrored)
        settle(v, "na", v["vncas"] - found["mnac"]["vgs"])

        # pmos cascode bias: a copy of mpac on rpcas, its current sunk by mncs
        found["mncs"] = at(cell, "mncs", point, folder, v["vpcas"], 0.0, vgs=v["vgn"])
        sunk = found["mncs"]["ids"]
        found["mpcb"] = at(cell, "mpcb", point, folder, vdd - sunk * ohms["rpcas"] - v["vpcas"],
                           sunk * ohms["rpcas"], ids=sunk)
        settle(v, "vpcas", vdd - sunk * ohms["rpcas"] - found["mpcb"]["vgs"])

        # pmos side: mpa carries the mirrored current, mpb the diode current on rcore
        found["mpac"] = at(cell, "mpac", point, folder, v["pa"] - v["vgp"], vdd - v["pa"], ids=mirrored)
        settle(v, "pa", v["vpcas"] + found["mpac"]["vgs"])
        found["mpa"] = at(cell, "mpa", point, folder, vdd - v["pa"], 0.0, ids=mirrored)
        settle(v, "vgp", vdd - found["mpa"]["vgs"])
        found["mpbc"] = at(cell, "mpbc", point, folder, v["pb"] - v["vgn"], vdd - v["pb"], ids=current)
        settle(v, "pb", v["vpcas"] + found["mpbc"]["vgs"])
        v["sb"] = vdd - current * ohms["rcore"]
        found["mpb"] = at(cell, "mpb", point, folder, v["sb"] - v["pb"], current * ohms["rcore"], ids=current)
    return found, v, ohms


def core(cell, point, folder):
    """the beta multiplier's diode-branch current: mpa's VSG equals the drop on rcore plus mpb's VSG"""

    def excess(current):
        found, v, ohms = nodes(cell, point, folder, current)
        return found["mpa"]["vgs"] - current * ohms["rcore"] - found["mpb"]["vgs"]

    # the excess falls with the current through the working point; the scan stops at the first sign change, and
    # a step that takes a device off its table is shortened, since the tables end past the working point
    low, high = BRACKET
    below, step = max(low, START * cell["unit_ua"] * 1e-6), STEP
    try:
        if excess(below) <= 0:
            raise EngineError(f"bias core at {point['name']}: the core does not balance above {below * 1e6:.3g} uA")
        while True:
            above = below * step
            if above > high:
                raise EngineError(f"bias core at {point['name']}: no balance of the core up to {high * 1e6:g} uA")
            try:
                sign = excess(above)
            except EngineError:
                step = math.sqrt(step)
                if step < 1.001:
                    raise
                continue
            if sign <= 0:
                break
            below = above
        current = brentq(excess, below, above, rtol=1e-7)
    except ValueError as error:
        raise EngineError(f"bias core at {point['name']}: {error}") from None
    found, v, ohms = nodes(cell, point, folder, current)
    return current, found, v, ohms


def mirrored(cell, name, point, folder, v, vds, vsb=0.0):
    """current of a mirror output at the core's gate voltage: nmos outputs on vgn, pmos on vgp"""
    device = cell["device"][name]
    gate = v["vgn"] if device["kind"] == "nmos" else point["vdd"] - v["vgp"]
    return at(cell, name, point, folder, vds, vsb, vgs=gate)


def cascoded(cell, name, cascode, point, folder, v, drain):
    """current of an nmos mirror output behind its cascode at vncas, the cascode's drain at drain(current)"""
    current, node = mirrored(cell, name, point, folder, v, v["nb"])["ids"], v["nb"]
    for _ in range(PASSES // 2):
        found = at(cell, cascode, point, folder, drain(current) - node, node, ids=current)
        node = v["vncas"] - found["vgs"]
        current = mirrored(cell, name, point, folder, v, node)["ids"]
    return current


def reference_vsg(cell, name, point, folder, current):
    """VSG of a pmos reference diode that its cascode holds at the core's drain voltage"""
    return at(cell, name, point, folder, 0.25, 0.0, ids=current)["vgs"]


def pullup(cell, point, folder):
    """current of the start-up's pull-up, on at full gate drive with its drain near vss; a device longer than
    the tables is taken as the longest one scaled by the ratio of lengths, as a long channel scales"""
    device = dict(cell["device"]["msu1"])
    longest = lookup_length(point, folder)
    scale = min(1.0, longest / device["l"])
    device["l"] = min(device["l"], longest)
    found = at({"device": {"msu1": device}}, "msu1", point, folder, point["vdd"], 0.0, vgs=min(point["vdd"], VDS[1]))
    return found["ids"] * scale


def operating_point(cell, point, folder):
    """every figure of the cell at one point: currents in A, voltages in V"""
    current, found, v, ohms = core(cell, point, folder)
    vdd = point["vdd"]
    ratio = cell["ratio"]

    # outputs of the nmos mirror, each cascoded at vncas like mnb: the ib1 pin sits on vdd in the benches, and the
    # tail and cmfb references on their pmos diodes
    ib1 = cascoded(cell, "mib", "mibc", point, folder, v, lambda current: vdd)
    tail_reference = cascoded(cell, "mts", "mtsc", point, folder, v, lambda current: vdd - reference_vsg(cell, "mtr", point,
                                                                                                   folder, current))
    cmfb_reference = cascoded(cell, "mcs", "mcsc", point, folder, v, lambda current: vdd - reference_vsg(cell, "mcr", point,
                                                                                                  folder, current))
    pcas_bias = found["mncs"]["ids"]

    # outputs of the pmos copies of mpa, each cascoded at vpcas like mpa
    vsd = vdd - v["pa"]
    ncas_bias = mirrored(cell, "mpcs", point, folder, v, vsd)["ids"]
    vb_current = mirrored(cell, "mvbp", point, folder, v, vsd)["ids"]
    replica = mirrored(cell, "marp", point, folder, v, vsd)["ids"]
    reference = mirrored(cell, "mvrp", point, folder, v, vsd)["ids"]
    returned = mirrored(cell, "mvsp", point, folder, v, vsd)["ids"]

    # transconductor input device at half the tail, body on its source, drain on vag
    half_tail = tail_reference * ratio["half_tail"]
    gate = 0.5
    for _ in range(3):
        device = figures(cell["bench"]["input"], point["table"], gate, 0.0, folder, ids=half_tail)
        gate = device["vgs"]
    gm = device["gm"]

    # vag: the divider's tap, moved by what the return leaves of the vr diode's current, less the difference of
    # VGS between the vr diode and m1r
    top, bottom = chain(cell, "rtop", point), chain(cell, "rbot", point)
    tap = vdd * bottom / (top + bottom)
    diode = at(cell, "msd", point, folder, 0.3, 0.0, ids=returned)
    diode = at(cell, "msd", point, folder, diode["vgs"], 0.0, ids=returned)
    for _ in range(3):
        back = at(cell, "mvrs", point, folder, tap, 0.0, vgs=diode["vgs"])["ids"]
        tap = vdd * bottom / (top + bottom) + (reference - back) * top * bottom / (top + bottom)
    vr_diode = at(cell, "mvr", point, folder, 0.3, tap, ids=reference)
    vr_diode = at(cell, "mvr", point, folder, vr_diode["vgs"], tap, ids=reference)
    vr = tap + vr_diode["vgs"]
    vag = tap
    for _ in range(PASSES):
        shunt = at(cell, "m2r", point, folder, vag, 0.0, ids=replica + vb_current)
        node_a = shunt["vgs"]
        common = at(cell, "m1r", point, folder, node_a - vag, vag, ids=replica)
        vag = vr - common["vgs"]
    vb_diode = at(cell, "mvb", point, folder, 0.5, vag, ids=vb_current)
    vb_diode = at(cell, "mvb", point, folder, vb_diode["vgs"], vag, ids=vb_current)

    supply = (current + found["mpa"]["ids"] + pcas_bias + ncas_bias + ib1 + vb_current + replica + reference
              + returned + vdd / (top + bottom) + tail_reference + tail_reference + cmfb_reference
              + pullup(cell, point, folder))
    return {
        "point": point["name"], "table": point["table"], "core_ua": current * 1e6, "mirrored_ua": found["mpa"]["ids"] * 1e6,
        "ib1_ua": ib1 * 1e6, "tail_ua": 2 * half_tail * 1e6, "gm_ua_v": gm * 1e6, "gm_stage_ua_v": gm / 2 * 1e6,
        "vag": vag, "vtap": tap, "vb": vag + vb_diode["vgs"], "node_a": node_a, "idd_ua": supply * 1e6,
        "r_core": ohms["rcore"], "v": dict(v, vag=vag, vr=vr, ar=node_a),
        "device": {"m1r": common, "m2r": shunt, "mvb": vb_diode, "mvr": vr_diode,
                   "marpc": at(cell, "marpc", point, folder, vdd - 0.3 - node_a, 0.3, ids=replica),
                   "mvbpc": at(cell, "mvbpc", point, folder, vdd - 0.3 - vag - vb_diode["vgs"], 0.3, ids=vb_current)},
        "currents": {"replica": replica, "vb": vb_current, "reference": reference},
    }


def vag_loop(cell, result, load_vag, load_vb, folder, wired=None):
    """gain at 100 kHz, phase margin and unity-gain frequency of the vag replica's loop, opened at the gate of
    m2r as the vag_loop bench opens it, with vag and vb loaded as in the whole block; the vb diode hangs on vag"""
    here = {"table": result["table"]}
    capacitor = at(cell, "mccr", here, folder, VDS[0], 0.0, vgs=min(result["node_a"], VDS[1]))
    point = {"device": dict(result["device"], mccr=capacitor), "resistor": {"rlead": cell["lead_ohm"]}}
    wired = wired or {}
    network, drive, gates = fvf.loop_network(point, REPLICA, load_vag, wired)
    network.mos(result["device"]["mvb"], "vb", "vb", "b")
    network.mos(result["device"]["mvbpc"], "vb", None, None)
    network.capacitor("vb", None, load_vb)
    return loop_margin(lambda frequency: network.loop(drive, gates, frequency))


def spread(results, low, high):
    """the points whose Gm (half the input device's gm) leaves the window low to high, in uA/V"""
    return [(result["point"], result["gm_stage_ua_v"]) for result in results
            if not low <= result["gm_stage_ua_v"] <= high]


def ratios(results, typical="tt"):
    """core current over its value at the typical point, at every point"""
    base = next((result["core_ua"] for result in results if result["point"] == typical), None)
    if base is None or not math.isfinite(base) or base <= 0:
        raise EngineError(f"no core current at {typical}")
    return {result["point"]: result["core_ua"] / base for result in results}
