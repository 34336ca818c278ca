"""Hand calculation of the cdu from one ngspice operating point.

The operating point is taken with the bias of the cdu_ac bench. Tracking and bandwidth then follow from
first-order small-signal models of the flipped voltage followers and of the PMOS output mirror, so the
figures can be compared with the bench and used to check a sizing by hand.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

from hatchsize import spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")
QUANTITIES = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "css", "cgsol", "cgdol",
              "cjs", "cjd")
NODES = ("p", "n", "ap", "an", "d3", "x", "xc", "zc", "z", "vb", "bt", "g9", "vc")
# shunt gates of the level-shifted fvf, and the devices that make them
SHIFT_NODES = ("gp", "gn")
SHIFT = {"p": ("mfp", "msp"), "n": ("mfn", "msn")}
# lead-lag network on node A: poly resistor and gate capacitor
COMPENSATION = {"p": ("rcp", "mcp"), "n": ("rcn", "mcn")}
# the kit's typical rppd model: sheet resistance in Ohm, both ends in Ohm m, and the width offset in m that
# the subcircuit and the r3_cmc model each add
RPPD_SHEET = 260.0
RPPD_ENDS = 70e-6
RPPD_DW = 12e-9
# sheet resistance of each resistor corner (cornerRES.lib, rsh_rppd), and the temperature coefficients of the
# body and of the ends (resistors_mod.lib, model res_rppd: tc1, tc2 and tc1rc) about 27 C
RPPD_CORNERS = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC1, RPPD_TC2, RPPD_TC1_ENDS = 170e-6, 0.4e-6, -950e-6
RPPD_TNOM = 27.0


class HandcalcError(Exception):
    pass


def device_kinds(sizes):
    try:
        with open(sizes, "rb") as handle:
            cell = tomllib.load(handle)["cdu"]
        return {device["name"]: device["kind"] for device in cell["device"]}, cell
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise HandcalcError(f"{sizes}: cannot read the cdu sizes ({error})") from None


def resistance(part, corner="typ", temp=27.0):
    """resistance in Ohm of a straight rppd strip, w and l in um, at a resistor corner of the kit and a
    temperature in C"""
    if part.get("kind") != "rppd":
        raise HandcalcError(f"{part.get('name')}: kind {part.get('kind')!r} is not an rppd")
    if corner not in RPPD_CORNERS:
        raise HandcalcError(f"unknown resistor corner {corner!r}, expected one of {', '.join(RPPD_CORNERS)}")
    width, length = part["w"] * 1e-6, part["l"] * 1e-6
    rise = temp - RPPD_TNOM
    body = RPPD_CORNERS[corner] * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)
    return RPPD_ENDS * (1 + RPPD_TC1_ENDS * rise) / width + body * length / (width + RPPD_DW)


def resistors(cell):
    return {part["name"]: part for part in cell.get("resistor", [])}


def shifted(kinds):
    """true for the level-shifted fvf, whose shunt gates are driven by a follower from node A"""
    return all(name in kinds for pair in SHIFT.values() for name in pair)


def nodes(kinds):
    return NODES + (SHIFT_NODES if shifted(kinds) else ())


def deck(netlist, cell, kinds, corner, vdd, temp, bias=1.0):
    """op deck with the bias of the cdu_ac bench, every bench current scaled by bias"""
    size = {device["name"]: device for device in cell["device"]}
    ratio = size["mpp"]["w"] / size["mpr"]["w"]
    ib1 = bias * cell["ib1_ua"]

    def copy(name):
        device = size[name]
        return f"sg13_lv_{device['kind']} w={device['w']:g}u l={device['l']:g}u ng={device['ng']}"

    lines = [
        "* cdu operating point for hatchsize.handcalc",
        f".include {netlist}",
        "xdut vdd 0 ib1 vb p n z cdu",
        f"Vdd vdd 0 {vdd:g}",
        f"Iref ib1 0 {ib1:g}u",
        f"Vag vag 0 {cell['vag']:g}",
        f"Ivb 0 vb {ratio * ib1:g}u",
        f"XMR vb vb vag 0 {copy('m1p')}",
        f"Ivr 0 vr {ratio * ib1:g}u",
        f"XMRR vr vr vag 0 {copy('m1p')}",
        f"Iar 0 ar {ratio * ib1:g}u",
        f"XM1R ar vr br 0 {copy('m1p')}",
        ".lib cornerRES.lib res_typ",
    ]
    if shifted(kinds):
        # replica follower on its own supply, at the sink's share of half the booster tail
        sink, diode = size["msp"], size["mbl"]
        share = (sink["w"] / sink["l"]) / (diode["w"] / diode["l"]) * size["mpt"]["w"] / size["mpr"]["w"] / 2
        lines += [f"XM2R br gr 0 0 {copy('m2p')}", f"Vrep vrep 0 {vdd:g}", f"XMFR vrep ar gr 0 {copy('mfp')}",
                  f"Ifr gr 0 {share * ib1:g}u"]
    else:
        lines += [f"XM2R br ar 0 0 {copy('m2p')}"]
    lines += [
        f"Vhold zh 0 {cell['vag']:g}",
        "Vpz z zh 0",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let hold = v(br)",
        "alter @vhold[dc] = hold",
        "op",
        "echo handcalc begin",
        "let idd = -i(vdd)",
        "print idd",
    ]
    for node in nodes(kinds):
        net = node if node in ("p", "n", "z", "vb") else f"xdut.{node}"
        lines += [f"let v_{node} = v({net})", f"print v_{node}"]
    for name, kind in kinds.items():
        for quantity in QUANTITIES:
            lines += [f"let {name}_{quantity} = @n.xdut.x{name}.nsg13_lv_{kind}[{quantity}]", f"print {name}_{quantity}"]
    lines += ["echo handcalc end", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(log, kinds):
    """values between the begin and end markers, every one of them present"""
    if "handcalc begin" not in log or "handcalc end" not in log:
        raise HandcalcError("ngspice did not reach the end of the operating point")
    body = log.split("handcalc begin", 1)[1].split("handcalc end", 1)[0]
    values = {}
    for line in body.strip().split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise HandcalcError(f"unparsed ngspice line: {line.strip()!r}")
        values[match[1]] = float(match[2])
    wanted = ["idd"] + [f"v_{node}" for node in nodes(kinds)]
    wanted += [f"{name}_{quantity}" for name in kinds for quantity in QUANTITIES]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise HandcalcError(f"ngspice printed no {', '.join(missing[:5])}")
    point = {"idd": values["idd"], "v": {node: values[f"v_{node}"] for node in nodes(kinds)}}
    point["device"] = {name: {quantity: values[f"{name}_{quantity}"] for quantity in QUANTITIES} for name in kinds}
    return point


def ngspice(run_dir, name, text, what):
    return spice.run(run_dir, name, text, what, error=HandcalcError)


def operating_point(run_dir, corner="tt", vdd=1.2, temp=27.0, netlist=None, sizes=None, bias=1.0):
    if corner not in CORNERS:
        raise HandcalcError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    netlist = Path(netlist or ROOT / "build" / "netlist" / "cdu.spice").resolve()
    if not netlist.is_file():
        raise HandcalcError(f"{netlist}: no cell netlist, run make netlist first")
    kinds, cell = device_kinds(sizes or ROOT / "sizes.toml")
    if not bias > 0:
        raise HandcalcError(f"bias {bias!r} must be above zero")
    log = ngspice(run_dir, "op", deck(netlist, cell, kinds, corner, vdd, temp, bias), "the operating point")
    point = parse(log, kinds)
    point["resistor"] = {name: resistance(part) for name, part in resistors(cell).items()}
    return point


# small-signal models

# the model's cgg, cdd and css are intrinsic: overlap and junction capacitances are added here
def gate_cap(device):
    return device["cgg"] + device["cgsol"] + device["cgdol"]


def drain_cap(device):
    return device["cdd"] + device["cgdol"] + device["cjd"]


def source_cap(device):
    return device["css"] + device["cgsol"] + device["cjs"]


def follower(point, shunt, copy, common_gate, source, shift=None, sensed=(), compensation=None):
    """terms of one flipped voltage follower: shunt device, its copy, the common-gate device, its load,
    where there is one the level shift (follower, sink) between node A and the shunt gates and the
    lead-lag network (resistor, capacitor) on node A, and the devices whose gates sense node B"""
    device = point["device"]
    m1, m2, m3, load = device[common_gate], device[shunt], device[copy], device[source]
    g1 = m1["gm"] + m1["gmb"] + m1["gds"]
    gain = g1 / (m1["gds"] + load["gds"])
    # charge for node A comes through the common-gate device from the input
    c_node = drain_cap(m1) + drain_cap(load)
    c_input = drain_cap(m2) + source_cap(m1) + sum(gate_cap(device[name]) for name in sensed)
    terms = {"g1": g1, "gain": gain, "gm_shunt": m2["gm"], "gds_shunt": m2["gds"],
             "gds1": m1["gds"], "gm_copy": m3["gm"], "gds_load": load["gds"], "c_input": c_input,
             "r_comp": None, "c_comp": None}
    if compensation:
        terms.update(r_comp=point["resistor"][compensation[0]], c_comp=gate_cap(device[compensation[1]]))
    if shift:
        mf, sink = device[shift[0]], device[shift[1]]
        g_f = mf["gm"] + mf["gmb"] + mf["gds"] + sink["gds"]
        # node A sees the follower's gate-drain and gate-bulk part, and the gate-source part less the
        # share that the source follows
        c_follower = gate_cap(mf) - (mf["cgs"] + mf["cgsol"]) * mf["gm"] / g_f
        terms.update(c_gate=c_node + c_follower, gm_f=mf["gm"], g_f=g_f,
                     c_shift=gate_cap(m2) + gate_cap(m3) + drain_cap(sink) + mf["cjs"])
    else:
        terms.update(c_gate=c_node + gate_cap(m2) + gate_cap(m3), gm_f=None)
    return terms


def shift_gain(terms, s):
    """follower gain from node A to the shunt gates, 1 without a level shift"""
    if terms["gm_f"] is None:
        return 1.0
    return terms["gm_f"] / (terms["g_f"] + s * terms["c_shift"])


def follower_response(terms, frequency):
    """copy current over input current at one frequency"""
    s = 2j * math.pi * frequency
    shift = shift_gain(terms, s)
    node = terms["gds_load"] + s * terms["c_gate"]
    if terms["r_comp"] is not None and frequency > 0:
        node += 1 / (terms["r_comp"] + 1 / (s * terms["c_comp"]))
    per_node = (terms["gm_shunt"] * shift + node
                + (terms["gds_shunt"] + s * terms["c_input"]) * (terms["gds1"] + node) / terms["g1"])
    return terms["gm_copy"] * shift / per_node


def mirror(point):
    """pmos output mirror, diode through its cascode at x"""
    device = point["device"]
    m7, m8 = device["m7"], device["m8"]
    c_x = gate_cap(m7) + gate_cap(m8) + drain_cap(device["m7c"]) + drain_cap(device["m9"])
    return {"gm7": m7["gm"], "gm8": m8["gm"], "c_x": c_x}


def mirror_response(terms, frequency):
    s = 2j * math.pi * frequency
    return (terms["gm8"] / terms["gm7"]) / (1 + s * terms["c_x"] / terms["gm7"])


def scan(low=1e5, high=1e11, per_decade=100):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def bandwidth(response, low=1e5, high=1e11):
    """first falling -3 dB frequency of |response| relative to its value at low: a log scan, then bisection"""
    edge = abs(response(low)) / math.sqrt(2)
    points = scan(low, high)
    for before, after in zip(points, points[1:]):
        if abs(response(after)) < edge:
            break
    else:
        raise HandcalcError("no -3 dB crossing below 100 GHz")
    low, high = before, after
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > edge:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def peaking(response, low=1e5, high=1e11):
    """largest |response| over its value at low, in dB"""
    level = abs(response(low))
    return 20 * math.log10(max(abs(response(f)) for f in scan(low, high)) / level)


def window(point, side, common_gate, shunt, source, shift=None):
    """node B must sit between Vdsat of the shunt device and node A less Vdsat of the common-gate device,
    where node A is VGS of the shunt device, plus VGS of the follower with a level shift; node A itself
    must stay Vdsat of its PMOS source under vdd"""
    device = point["device"]
    m1, m2, load = device[common_gate], device[shunt], device[source]
    node_a = m2["vgs"] + (device[shift[0]]["vgs"] if shift else 0.0)
    return {
        f"window_{side}": node_a - m1["vdss"] - m2["vdss"],
        f"margin_low_{side}": m2["vds"] - m2["vdss"],
        f"margin_high_{side}": m1["vds"] - m1["vdss"],
        f"margin_source_{side}": abs(load["vds"]) - abs(load["vdss"]),
    }


def add_wiring(terms, wiring, node_b, node_a, node_g):
    """wiring capacitance of the extracted layout on node B, node A and, with a level shift, node G"""
    terms["c_input"] += wiring[node_b]
    terms["c_gate"] += wiring[node_a]
    if terms["gm_f"] is not None:
        terms["c_shift"] += wiring[node_g]


def output_resistance(point):
    """resistance at z with p and n open: the drain of m4n beside the cascoded drain of m8c"""
    device = point["device"]
    m8, m8c = device["m8"], device["m8c"]
    cascode = m8["gds"] * m8c["gds"] / (m8c["gm"] + m8c["gmb"] + m8c["gds"] + m8["gds"])
    return 1 / (device["m4n"]["gds"] + cascode)


def estimate(point, wiring=None):
    """alpha, bandwidth and peaking of both paths, the terms behind them, and the fvf window; wiring adds
    capacitance in F on the nets p, n, ap, an, gp, gn and x"""
    shift = SHIFT if shifted(point["device"]) else {"p": None, "n": None}
    compensated = all(name in point.get("resistor", {}) or name in point["device"]
                      for pair in COMPENSATION.values() for name in pair)
    comp = COMPENSATION if compensated else {"p": None, "n": None}
    p = follower(point, "m2p", "m3p", "m1p", "mpp", shift["p"], sensed=("mba",), compensation=comp["p"])
    n = follower(point, "m5n", "m4n", "m1n", "mpn", shift["n"], compensation=comp["n"])
    out = mirror(point)
    if wiring:
        add_wiring(p, wiring, "p", "ap", "gp")
        add_wiring(n, wiring, "n", "an", "gn")
        out["c_x"] += wiring["x"]

    def path_p(frequency):
        return follower_response(p, frequency) * mirror_response(out, frequency)

    def path_n(frequency):
        return follower_response(n, frequency)

    # the booster holds d3 at p, so the output conductance of m2p and m3p cancels on the p side
    device = point["device"]
    booster_gain = device["mbb"]["gm"] / (device["mbb"]["gds"] + device["mbo"]["gds"])
    z_d3 = 1 / (device["m9"]["gm"] * (1 + booster_gain))
    p_static = dict(p, gds_shunt=0.0)
    # alpha, bandwidth and peaking from the nodal model of the whole cell, and the first-order figures beside them
    whole = paths(point, wiring)
    return {
        "alpha_p": whole["alpha_p"],
        "alpha_n": whole["alpha_n"],
        "bw_p_mhz": whole["bw_p_mhz"],
        "bw_n_mhz": whole["bw_n_mhz"],
        "peak_p_db": whole["peak_p_db"],
        "peak_n_db": whole["peak_n_db"],
        "alpha_p_first": (follower_response(p_static, 0) * mirror_response(out, 0)).real,
        "alpha_n_first": follower_response(n, 0).real,
        "bw_p_first_mhz": bandwidth(path_p) / 1e6,
        "bw_n_first_mhz": bandwidth(path_n) / 1e6,
        # voltage gain of the common-gate device from node B to node A, not the loop gain (see loops())
        "cg_gain_p": p["gain"],
        "cg_gain_n": n["gain"],
        "shift_gain_p": shift_gain(p, 0),
        "shift_gain_n": shift_gain(n, 0),
        "r_in_p": 1 / (p["gm_shunt"] * shift_gain(p, 0) * p["gain"]),
        "r_in_n": 1 / (n["gm_shunt"] * shift_gain(n, 0) * n["gain"]),
        "booster_gain": booster_gain,
        "z_d3": z_d3,
        "m3_drain_error": device["m3p"]["gds"] * z_d3,
        "pole_ap_mhz": p["gm_shunt"] * shift_gain(p, 0) / (2 * math.pi * p["c_gate"]) / 1e6,
        "pole_an_mhz": n["gm_shunt"] * shift_gain(n, 0) / (2 * math.pi * n["c_gate"]) / 1e6,
        **({"pole_gp_mhz": p["g_f"] / (2 * math.pi * p["c_shift"]) / 1e6,
            "pole_gn_mhz": n["g_f"] / (2 * math.pi * n["c_shift"]) / 1e6} if p["gm_f"] else {}),
        "pole_x_mhz": out["gm7"] / (2 * math.pi * out["c_x"]) / 1e6,
        "r_out_z": output_resistance(point),
        **window(point, "p", "m1p", "m2p", "mpp", shift["p"]),
        **window(point, "n", "m1n", "m5n", "mpn", shift["n"]),
        "idd_ua": point["idd"] * 1e6,
    }


# loop gains

# drain's share of the channel charge that a gate swing moves in saturation, as Cdg over Cgs: the charge
# partition of a long channel (4/15 over 2/3). Cdg makes a common-source device's transconductance gm - s Cdg,
# a right-half-plane zero near a third of its fT, which the first-order model above leaves out. The booster
# device mbb runs at the edge of saturation, where the share is taken smaller (saturation())
DRAIN_PARTITION = 0.4
SATURATION_V = 0.05
FVF_DEVICES = {"p": ("m1p", "mpp", "mfp", "msp", "m2p", "m3p", "rcp", "mcp"),
               "n": ("m1n", "mpn", "mfn", "msn", "m5n", "m4n", "rcn", "mcn")}
WIRED_NODES = {"p": ("p", "ap", "gp"), "n": ("n", "an", "gn")}


def saturation(device):
    """how far into saturation a device runs, from 0 at VDS = Vdsat to 1 at SATURATION_V beyond it: the
    drain's share of the gate charge is that of a pinched channel only past the edge"""
    if "vds" not in device or "vdss" not in device:
        return 1.0
    return min(1.0, max(0.0, (abs(device["vds"]) - abs(device["vdss"])) / SATURATION_V))


class Network:
    """small-signal nodal model; None is ac ground (supplies, bulks and the bias nets)"""

    def __init__(self):
        self.nodes, self.parts = [], []

    def index(self, node):
        if node is None:
            return None
        if node not in self.nodes:
            self.nodes.append(node)
        return self.nodes.index(node)

    def admittance(self, a, b, value):
        """value(s) between nodes a and b"""
        self.parts.append(("y", self.index(a), self.index(b), value))

    def transfer(self, node, control, value):
        """a current value(s) v(control) leaving node"""
        self.parts.append(("g", self.index(node), self.index(control), value))

    def conductance(self, a, b, value):
        self.admittance(a, b, lambda s: value)

    def capacitor(self, a, b, value):
        self.admittance(a, b, lambda s: s * value)

    def mos(self, device, drain, gate, source):
        """channel, gate capacitances and the drain's share of the gate charge; the bulk is ac ground"""
        gm, gmb, gds = device["gm"], device["gmb"], device["gds"]
        for node, sign in ((drain, 1), (source, -1)):
            self.transfer(node, gate, lambda s, g=sign * gm: g)
            self.transfer(node, source, lambda s, g=-sign * (gm + gmb): g)
        self.conductance(drain, source, gds)
        intrinsic = device.get("cgd", 0.0)
        self.capacitor(gate, source, device["cgs"] + device["cgsol"])
        self.capacitor(gate, drain, intrinsic + device["cgdol"])
        self.capacitor(gate, None, device["cgg"] - device["cgs"] - intrinsic)
        self.capacitor(drain, None, device["cdd"] - intrinsic + device["cjd"])
        # the source's own charge is css, of which cgs is already coupled to the gate; in saturation the kit's
        # model can give css under cgs (a transcapacitance that this reciprocal model has no place for), and
        # that negative part is dropped
        self.capacitor(source, None, max(device["css"] - device["cgs"], 0.0) + device["cjs"])
        partition = DRAIN_PARTITION * device["cgs"] * saturation(device)
        self.transfer(drain, gate, lambda s: -s * partition)
        self.transfer(source, gate, lambda s: s * partition)

    def matrix(self, s, extra):
        """G + s C with room for extra unknowns; every element of the model is a conductance or s times a
        capacitance, so both matrices come from the values at s = 0 and s = 1"""
        size = len(self.nodes)
        if getattr(self, "stamped", None) != len(self.parts):
            pair = numpy.zeros((2, size, size), dtype=complex)
            for kind, a, b, value in self.parts:
                for k, y in enumerate((value(0.0), value(1.0) - value(0.0))):
                    if kind == "y":
                        for one, other in ((a, b), (b, a)):
                            if one is not None:
                                pair[k, one, one] += y
                                if other is not None:
                                    pair[k, one, other] -= y
                    elif a is not None and b is not None:
                        pair[k, a, b] += y
            self.stamped, self.pair = len(self.parts), pair
        matrix = numpy.zeros((len(s), size + extra, size + extra), dtype=complex)
        matrix[:, :size, :size] = self.pair[0] + s[:, None, None] * self.pair[1]
        return matrix

    def solve(self, frequency, currents, held):
        """node voltages with currents {node: A} driven into nodes and held {node: V} by ideal sources, at an
        array of frequencies; returns the voltages and, for each held node in order, the current that flows
        from the node into its source"""
        s = 2j * math.pi * numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        size = len(self.nodes)
        for node in list(currents) + list(held):
            if node not in self.nodes:
                raise HandcalcError(f"the network has no node {node}")
        matrix = self.matrix(s, len(held))
        vector = numpy.zeros((len(s), size + len(held)), dtype=complex)
        for node, value in currents.items():
            vector[:, self.nodes.index(node)] += value
        for k, (node, value) in enumerate(held.items()):
            row = self.nodes.index(node)
            matrix[:, row, size + k] += 1
            matrix[:, size + k, row] = 1
            vector[:, size + k] = value
        try:
            solved = numpy.linalg.solve(matrix, vector[..., None])[..., 0]
        except numpy.linalg.LinAlgError:
            raise HandcalcError("the cell model's node matrix is singular") from None
        return solved[:, :size], solved[:, size:]

    def loop(self, drive, gates, frequency):
        """Tian's loop gain at the wire from node drive to node gates, as the fvf_loop bench takes it, at one
        frequency or an array of them"""
        s = 2j * math.pi * numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        size = len(self.nodes)
        matrix = self.matrix(s, 1)
        x, y = self.nodes.index(drive), self.nodes.index(gates)
        # probe source from drive to gates, its current the last unknown
        matrix[:, x, size] += 1
        matrix[:, y, size] -= 1
        matrix[:, size, x], matrix[:, size, y] = 1, -1
        vectors = numpy.zeros((len(s), size + 1, 2), dtype=complex)
        vectors[:, size, 0] = 1
        vectors[:, x, 1] = 1
        try:
            solved = numpy.linalg.solve(matrix, vectors)
        except numpy.linalg.LinAlgError:
            raise HandcalcError("the loop model's node matrix is singular") from None
        tv = -solved[:, x, 0] / solved[:, y, 0]
        current = solved[:, size, 1]
        ti = (1 - current) / current
        gain = (tv * ti - 1) / (tv + ti + 2)
        return gain if numpy.ndim(frequency) else complex(gain[0])


# the whole cell with the bias of the cdu_ac bench: name, drain, gate, source; the bulks are ac ground, the
# sources of the bench are ideal, vb hangs on the diode copy of m1p and z is held by the bench
CELL = (("mpr", "ib1", "ib1", None), ("mpp", "ap", "ib1", None), ("mpn", "an", "ib1", None),
        ("mpt", "bt", "ib1", None), ("m1p", "ap", "vb", "p"), ("m1n", "an", "vb", "n"), ("m2p", "p", "gp", None),
        ("m3p", "d3", "gp", None), ("m5n", "n", "gn", None), ("m4n", "z", "gn", None), ("mfp", None, "ap", "gp"),
        ("mfn", None, "an", "gn"), ("msp", "gp", "bl", None), ("msn", "gn", "bl", None), ("mcp", None, "cp", None),
        ("mcn", None, "cn", None), ("m9", "x", "g9", "d3"), ("mba", "bl", "p", "bt"), ("mbb", "g9", "d3", "bt"),
        ("mbl", "bl", "bl", None), ("mbo", "g9", "bl", None), ("mvs", "vc", "bl", None), ("mvc", "vc", "vc", None),
        ("m7", "xc", "x", None), ("m8", "zc", "x", None), ("m7c", "x", "vc", "xc"), ("m8c", "z", "vc", "zc"))
CELL_WIRED = ("p", "n", "ap", "an", "gp", "gn", "x")


def cell_network(point, wiring=None, load=0.0, series=None):
    """every device of the cell at its own point, the lead-lag networks, the bench's vb diode, the wiring
    capacitance on the nets of CELL_WIRED and load in F on each input; series in Ohm puts the wiring between
    each input pin (pin_p, pin_n) and its node B"""
    device = point["device"]
    shifted = all(name in device for pair in SHIFT.values() for name in pair)
    network = Network()
    for name, drain, gate, source in CELL:
        if name not in device:
            continue
        if not shifted:
            drain, gate, source = (PLAIN.get(net, net) for net in (drain, gate, source))
        network.mos(device[name], drain, gate, source)
    network.mos(point.get("bench", {}).get("xmr", device["m1p"]), "vb", "vb", None)
    for name, (resistor, capacitor) in COMPENSATION.items():
        if resistor in point.get("resistor", {}):
            network.conductance("a" + name, "c" + name, 1 / point["resistor"][resistor])
    for net in CELL_WIRED:
        if wiring and (shifted or net not in PLAIN):
            network.capacitor(net, None, wiring.get(net, 0.0))
    for side in "pn":
        resistance = (series or {}).get(side, 0.0)
        if resistance > 0:
            network.conductance("pin_" + side, side, 1 / resistance)
        else:
            network.conductance("pin_" + side, side, 1e6)
        network.capacitor("pin_" + side, None, load)
    return network


PLAIN = {"gp": "ap", "gn": "an"}
# the frequency of the tracking figures and input resistances, and the band of the peaking figure, as the benches
TRACK_HZ = 1e5
PEAK_BAND = (20e6, 2e9)


def paths(point, wiring=None, load=0.0, series=None, per_decade=200, peaks=True):
    """alpha, -3 dB frequency and peaking of Iz/Ip and Iz/In with z held, the input resistances with z held and
    the output resistance at z with p and n open, as cdu_ac, cdu_peak and zin take them; without peaks only
    alpha, the bandwidths and the input resistances"""
    network = cell_network(point, wiring, load, series)
    grid = numpy.array(scan(TRACK_HZ, 1e11, per_decade))
    found = {}
    for side, sign in (("p", 1), ("n", -1)):
        def response(frequency):
            voltages, currents = network.solve(frequency, {"pin_" + side: 1.0}, {"z": 0.0})
            return sign * currents[:, 0], voltages

        level, voltages = response(grid)
        found[f"alpha_{side}"] = float(level[0].real)
        found[f"r_{side}"] = float(abs(voltages[0, network.nodes.index("pin_" + side)]))
        edge = abs(level[0]) / math.sqrt(2)
        below = numpy.nonzero(abs(level) < edge)[0]
        if not len(below):
            raise HandcalcError(f"no -3 dB crossing of the {side} path below 100 GHz")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(30):
            middle = math.sqrt(low * high)
            if abs(response(numpy.array([middle]))[0][0]) > edge:
                low = middle
            else:
                high = middle
        found[f"bw_{side}_mhz"] = math.sqrt(low * high) / 1e6
        if not peaks:
            continue
        band = grid[(grid >= PEAK_BAND[0]) & (grid <= PEAK_BAND[1])]
        magnitude = abs(response(band)[0])
        top = int(numpy.argmax(magnitude))
        # the peak between its neighbours on the grid, by golden section
        low, high = band[max(top - 1, 0)], band[min(top + 1, len(band) - 1)]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(20):
            one, two = high - ratio * (high - low), low + ratio * (high - low)
            if abs(response(numpy.array([one]))[0][0]) > abs(response(numpy.array([two]))[0][0]):
                high = two
            else:
                low = one
        best = max(magnitude[top], abs(response(numpy.array([(low + high) / 2]))[0][0]))
        found[f"peak_{side}_db"] = max(0.0, 20 * math.log10(best / abs(level[0])))
    if peaks:
        _, currents = network.solve(numpy.array([TRACK_HZ]), {}, {"z": 1.0})
        found["r_z"] = float(1 / abs(currents[0, 0]))
    return found


def fvf_network(point, side, load=0.0, wiring=None):
    """one fvf: node A (the drains of the common-gate device and its source, the follower's gate, the lead-lag
    network), node G (the follower's source and its sink, opened before the gates of the shunt device and its
    copy) and node B (the input, with load in F); without a level shift the gates hang on node A"""
    device = point["device"]
    common, source, follower, sink, shunt, copy, resistor, capacitor = FVF_DEVICES[side]
    wired = dict(zip(("b", "a", "g"), (wiring[net] for net in WIRED_NODES[side]))) if wiring else {}
    shift = follower in device and sink in device
    network = Network()
    drive = "g" if shift else "a"
    network.mos(device[common], "a", None, "b")
    network.mos(device[source], "a", None, None)
    network.mos(device[shunt], "b", "gates", None)
    network.mos(device[copy], None, "gates", None)
    if shift:
        network.mos(device[follower], None, "a", "g")
        network.mos(device[sink], "g", None, None)
        network.capacitor("g", None, wired.get("g", 0.0))
        if resistor in point.get("resistor", {}) and capacitor in device:
            network.conductance("a", "m", 1 / point["resistor"][resistor])
            network.mos(device[capacitor], None, "m", None)
    else:
        network.capacitor("a", None, wired.get("g", 0.0))
    if side == "p":
        network.mos(device["mba"], None, "b", None)
    network.capacitor("a", None, wired.get("a", 0.0))
    network.capacitor("b", None, wired.get("b", 0.0) + load)
    return network, drive, "gates"


def booster_network(point):
    """the regulated cascode, opened before the cascode's gate: nodes g9, d3, the booster tail bt and the load
    diode bl, with p held by its own fvf loop; x is the cascoded diode of the output mirror"""
    device = point["device"]
    network = Network()
    network.mos(device["m9"], "x", "gates", "d3")
    network.mos(device["m7c"], "x", None, "xc")
    network.mos(device["m7"], "xc", "x", None)
    network.mos(device["m8"], None, "x", None)
    network.mos(device["m3p"], "d3", None, None)
    network.mos(device["mbb"], "g9", "d3", "bt")
    network.mos(device["mba"], "bl", None, "bt")
    network.mos(device["mpt"], "bt", None, None)
    network.mos(device["mbl"], "bl", "bl", None)
    network.mos(device["mbo"], "g9", "bl", None)
    for name in ("msp", "msn", "mvs"):
        if name in device:
            network.mos(device[name], None, "bl", None)
    return network, "g9", "gates"


def loop_margin(function, low=1e5, high=1e11, per_decade=100):
    """gain at low in dB, phase margin in degrees and unity-gain frequency in Hz of a loop gain function of an
    array of frequencies, by the rules of the fvf_loop bench"""
    from hatchsize import loop
    frequencies = scan(low, high, per_decade)
    try:
        found = loop.margin(frequencies, [complex(value) for value in function(numpy.array(frequencies))])
    except loop.LoopError as error:
        raise HandcalcError(f"loop model: {error}") from None
    return {"gain_db": found.gain_db, "pm_deg": found.pm_deg, "ugf_hz": found.ugf_hz}


def loops(point, loads=(0.0, 350e-15), wiring=None):
    """gain at 100 kHz, phase margin and unity-gain frequency of the p and n fvf loops at each load on p and n,
    and of the booster loop, as {name: figures}; names as the fvf_loop bench prints them"""
    result = {}
    for load in loads:
        suffix = "" if load == 0 else f"_{load * 1e15:.0f}ff"
        for side in "pn":
            network, drive, gates = fvf_network(point, side, load, wiring)
            result[f"{side}{suffix}"] = loop_margin(lambda frequency: network.loop(drive, gates, frequency))
    network, drive, gates = booster_network(point)
    result["boost"] = loop_margin(lambda frequency: network.loop(drive, gates, frequency))
    return result


# comparison with the cdu_ac bench

BENCH_FIGURES = ("alpha_p", "alpha_n", "track_err_p", "track_err_n", "bw_p_mhz", "bw_n_mhz")
COMPARED = ("alpha_p", "alpha_n", "bw_p_mhz", "bw_n_mhz")

# alpha within 0.01, its error 1 - alpha within a factor of 1.5, bandwidth within 25 %
ALPHA_TOLERANCE = 0.01
ERROR_FACTOR = 1.5
BANDWIDTH_TOLERANCE = 0.25


def bench_figures(log):
    """the figures the cdu_ac bench prints as 'name = value', every one of them present"""
    figures = {}
    for line in log.split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in BENCH_FIGURES:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise HandcalcError(f"unparsed bench figure: {line.strip()!r}") from None
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise HandcalcError(f"the bench printed no {', '.join(missing)}")
    return figures


def run_bench(run_dir, bench=None, netlist=None):
    """the cdu_ac bench on the schematic netlist at tt"""
    bench = Path(bench or ROOT / "benches" / "cdu_ac.spice")
    netlist = Path(netlist or ROOT / "build" / "netlist" / "cdu.spice").resolve()
    for path in (bench, netlist):
        if not path.is_file():
            raise HandcalcError(f"{path}: missing, run make netlist first")
    title, body = bench.read_text().split("\n", 1)
    if ".lib cornerMOSlv.lib mos_tt" not in body:
        raise HandcalcError(f"{bench}: the bench does not load the tt corner")
    body = body.replace(".control", ".control\nset num_threads=1", 1)
    log = ngspice(run_dir, "cdu_ac", f"{title}\n.include {netlist}\n{body}", "the bench")
    return bench_figures(log)


def drain_impedance(run_dir, bench=None, netlist=None):
    """impedance at the m3p drain at 100 kHz: the cell is flattened into the bench and 1 A AC injected at d3"""
    bench = Path(bench or ROOT / "benches" / "cdu_ac.spice")
    netlist = Path(netlist or ROOT / "build" / "netlist" / "cdu.spice")
    for path in (bench, netlist):
        if not path.is_file():
            raise HandcalcError(f"{path}: missing, run make netlist first")
    cell = netlist.read_text().split("\n")
    heads = [k for k, line in enumerate(cell) if line.startswith(".subckt cdu ")]
    ends = [k for k, line in enumerate(cell) if line.strip().lower() == ".ends"]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise HandcalcError(f"{netlist}: no single .subckt cdu")
    body = [re.sub(r"\bvss\b", "0", line) for line in cell[heads[0] + 1:ends[-1]] if line.startswith("X")]
    if not any(line.startswith("Xm3p d3 ") for line in body):
        raise HandcalcError(f"{netlist}: no m3p with its drain on d3")

    lines = bench.read_text().split("\n")
    try:
        control = next(k for k, line in enumerate(lines) if line.startswith(".control"))
    except StopIteration:
        raise HandcalcError(f"{bench}: no .control section") from None
    sources = [line for line in lines[1:control] if not line.lower().startswith("xdut ")]
    text = ["* m3p drain impedance for hatchsize.handcalc", *body, *sources, "Iinj 0 d3 dc 0 ac 1",
            ".control", "set num_threads=1", "op", "let hold = v(br)", "alter @vhold[dc] = hold",
            "alter @iinp[acmag]=0", "ac dec 1 1e5 1e5",
            "let zd3 = mag(v(d3))", "print zd3", ".endc", ".end", ""]

    log = ngspice(run_dir, "zd3", "\n".join(text), "the d3 impedance run")
    match = re.search(r"(?m)^zd3\s*=\s*(\S+)\s*$", log)
    if not match:
        raise HandcalcError(f"the d3 impedance run printed no zd3, see {Path(run_dir) / 'zd3.out'}")
    try:
        return float(match[1])
    except ValueError:
        raise HandcalcError(f"unparsed zd3: {match[1]!r}") from None


def read_estimates(path):
    """figures of the hand calculation table in doc/cdu.md: rows '| figure | estimate | ...'"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandcalcError(f"{path}: {error.strerror}") from None
    if "## Hand calculation" not in text:
        raise HandcalcError(f"{path}: no section 'Hand calculation'")
    section = text.split("## Hand calculation", 1)[1].split("\n## ", 1)[0]
    estimates = {}
    for line in section.split("\n"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or cells[0] not in COMPARED:
            continue
        try:
            estimates[cells[0]] = float(cells[1])
        except ValueError:
            raise HandcalcError(f"{path}: {cells[0]} has no number but {cells[1]!r}") from None
    missing = [name for name in COMPARED if name not in estimates]
    if missing:
        raise HandcalcError(f"{path}: the hand calculation table has no {', '.join(missing)}")
    return estimates


def disagreements(estimates, bench):
    """figures where the hand calculation and the bench part by more than the tolerances"""
    found = []
    for side in "pn":
        alpha, measured = estimates[f"alpha_{side}"], bench[f"alpha_{side}"]
        if abs(alpha - measured) > ALPHA_TOLERANCE:
            found.append(f"alpha_{side}: {alpha:.4f} against {measured:.4f}")
        error, measured_error = abs(1 - alpha), abs(1 - measured)
        if not measured_error / ERROR_FACTOR <= error <= measured_error * ERROR_FACTOR:
            found.append(f"1 - alpha_{side}: {error:.4f} against {measured_error:.4f}")
        width, measured_width = estimates[f"bw_{side}_mhz"], bench[f"bw_{side}_mhz"]
        if abs(width - measured_width) > BANDWIDTH_TOLERANCE * measured_width:
            found.append(f"bw_{side}_mhz: {width:.1f} against {measured_width:.1f}")
    return found


def report(point, figures):
    # capacitances with overlap and junction parts
    lines = ["device    ids/uA  vgs/V  vds/V vdsat/V  gm/uS  gds/uS  gm/id   cg/fF   cd/fF"]
    for name, values in point["device"].items():
        ids = abs(values["ids"])
        ratio = values["gm"] / ids if ids > 0 else float("nan")
        lines.append(f"{name:<8}{ids * 1e6:8.2f}{abs(values['vgs']):7.3f}{abs(values['vds']):7.3f}"
                     f"{abs(values['vdss']):8.3f}{values['gm'] * 1e6:7.1f}{values['gds'] * 1e6:8.2f}{ratio:7.1f}"
                     f"{gate_cap(values) * 1e15:8.1f}{drain_cap(values) * 1e15:8.1f}")
    lines.append("")
    lines.append("  ".join(f"{node}={value:.3f}" for node, value in point["v"].items()))
    lines.append("")
    lines += [f"{key} = {value:.5g}" for key, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatchsize.handcalc", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--bias", type=float, default=1.0, help="bench currents over their typical value")
    parser.add_argument("--netlist", help="cell netlist (default build/netlist/cdu.spice)")
    parser.add_argument("--sizes", help="sizes file (default sizes.toml)")
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "handcalc"))
    args = parser.parse_args(argv)
    try:
        point = operating_point(args.run_dir, args.corner, args.vdd, args.temp, args.netlist, args.sizes,
                                args.bias)
        print(report(point, estimate(point)))
        loaded = paths(point, load=350e-15)
        print("\n".join(f"{key}_loaded = {loaded[key]:.5g}" for key in ("peak_p_db", "peak_n_db")))
        for name, found in loops(point).items():
            print(f"loop_{name}: gain {found['gain_db']:.2f} dB at 100 kHz, unity gain at "
                  f"{found['ugf_hz'] / 1e6:.1f} MHz, phase margin {found['pm_deg']:.1f} degrees")
    except HandcalcError as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
