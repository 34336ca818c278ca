"""Small-signal model of the cdu: its output mirror, the whole cell as a nodal network with the bias of the
cdu_ac bench, the paths and input resistances taken from it, the fvf and booster loops, and the first-order
estimates beside them."""

import math

import numpy

from hatchsize import fvf
from hatchsize.cdu import WIRED
from hatchsize.fvf import add_wiring, follower, follower_response, shift_gain, window
from hatchsize.network import Network, NetworkError, bandwidth, drain_cap, gate_cap, loop_margin, scan

# shunt gates of the level-shifted fvf, and the devices that make them
SHIFT = {"p": ("mfp", "msp"), "n": ("mfn", "msn")}
# the plain fvf drives its shunt gates from node A
PLAIN = {"gp": "ap", "gn": "an"}
# lead-lag network on node A: poly resistor and gate capacitor
COMPENSATION = {"p": ("rcp", "mcp"), "n": ("rcn", "mcn")}
# devices of each fvf in the order of fvf.loop_network, its nodes B, A and G, and the gates that sense node B
FVF_DEVICES = {"p": ("m1p", "mpp", "mfp", "msp", "m2p", "m3p", "rcp", "mcp"),
               "n": ("m1n", "mpn", "mfn", "msn", "m5n", "m4n", "rcn", "mcn")}
WIRED_NODES = {"p": ("p", "ap", "gp"), "n": ("n", "an", "gn")}
SENSED = {"p": ("mba",), "n": ()}


def shifted(kinds):
    """true for the level-shifted fvf, whose shunt gates are driven by a follower from node A"""
    return all(name in kinds for pair in SHIFT.values() for name in pair)


def mirror(point):
    """pmos output mirror, diode through its cascode at x"""
    device = point["device"]
    m7, m8 = device["m7"], device["m8"]
    c_x = gate_cap(m7) + gate_cap(m8) + drain_cap(device["m7c"]) + drain_cap(device["m9"])
    return {"gm7": m7["gm"], "gm8": m8["gm"], "c_x": c_x}


def mirror_response(terms, frequency):
    s = 2j * math.pi * frequency
    return (terms["gm8"] / terms["gm7"]) / (1 + s * terms["c_x"] / terms["gm7"])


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


# the whole cell with the bias of the cdu_ac bench: name, drain, gate, source; the bulks are ac ground, the
# sources of the bench are ideal, vb hangs on the diode copy of m1p and z is held by the bench
CONNECTIONS = (("mpr", "ib1", "ib1", None), ("mpp", "ap", "ib1", None), ("mpn", "an", "ib1", None),
               ("mpt", "bt", "ib1", None), ("m1p", "ap", "vb", "p"), ("m1n", "an", "vb", "n"),
               ("m2p", "p", "gp", None), ("m3p", "d3", "gp", None), ("m5n", "n", "gn", None),
               ("m4n", "z", "gn", None), ("mfp", None, "ap", "gp"), ("mfn", None, "an", "gn"),
               ("msp", "gp", "bl", None), ("msn", "gn", "bl", None), ("mcp", None, "cp", None),
               ("mcn", None, "cn", None), ("m9", "x", "g9", "d3"), ("mba", "bl", "p", "bt"),
               ("mbb", "g9", "d3", "bt"), ("mbl", "bl", "bl", None), ("mbo", "g9", "bl", None),
               ("mvs", "vc", "bl", None), ("mvc", "vc", "vc", None), ("m7", "xc", "x", None),
               ("m8", "zc", "x", None), ("m7c", "x", "vc", "xc"), ("m8c", "z", "vc", "zc"))


def cell_network(point, wiring=None, load=0.0, series=None):
    """every device of the cell at its own point, the lead-lag networks, the bench's vb diode, the wiring
    capacitance on the nets of WIRED and load in F on each input; series in Ohm puts the wiring between
    each input pin (pin_p, pin_n) and its node B"""
    device = point["device"]
    shifted = all(name in device for pair in SHIFT.values() for name in pair)
    network = Network()
    for name, drain, gate, source in CONNECTIONS:
        if name not in device:
            continue
        if not shifted:
            drain, gate, source = (PLAIN.get(net, net) for net in (drain, gate, source))
        network.mos(device[name], drain, gate, source)
    network.mos(point.get("bench", {}).get("xmr", device["m1p"]), "vb", "vb", None)
    for name, (resistor, capacitor) in COMPENSATION.items():
        if resistor in point.get("resistor", {}):
            network.conductance("a" + name, "c" + name, 1 / point["resistor"][resistor])
    for net in WIRED:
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
            raise NetworkError(f"no -3 dB crossing of the {side} path below 100 GHz")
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
    """the p or n fvf of the cell as fvf.loop_network models it, with the wiring of its nodes; the booster
    input mba senses node B of the p side"""
    wired = dict(zip(("b", "a", "g"), (wiring[net] for net in WIRED_NODES[side]))) if wiring else {}
    return fvf.loop_network(point, FVF_DEVICES[side], load, wired, SENSED[side])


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

