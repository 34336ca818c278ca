"""The flipped voltage follower with its level shift and lead-lag network on node A: first-order terms and
response, the window of node B, and the nodal model of its loop."""

import math

from hatchsize.network import Network, drain_cap, gate_cap, source_cap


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


def loop_network(point, names, load=0.0, wired=None, sensed=()):
    """one fvf: node A (the drains of the common-gate device and its source, the follower's gate, the lead-lag
    network), node G (the follower's source and its sink, opened before the gates of the shunt device and its
    copy) and node B (the input, with load in F, and the gates of the devices in sensed). names gives the
    common-gate device, its source, the follower, its sink, the shunt device, its copy, the lead-lag resistor
    and capacitor (the copy None where the shunt device has none); wired the wiring capacitance in F on nodes b,
    a and g. Without a level shift the gates hang on node A. Returns the network, the node that drives the loop
    and the node it drives."""
    device = point["device"]
    common, source, follower, sink, shunt, copy, resistor, capacitor = names
    wired = wired or {}
    shift = follower in device and sink in device
    network = Network()
    drive = "g" if shift else "a"
    network.mos(device[common], "a", None, "b")
    network.mos(device[source], "a", None, None)
    network.mos(device[shunt], "b", "gates", None)
    if copy is not None:
        network.mos(device[copy], None, "gates", None)
    if shift:
        network.mos(device[follower], None, "a", "g")
        network.mos(device[sink], "g", None, None)
        network.capacitor("g", None, wired.get("g", 0.0))
    else:
        network.capacitor("a", None, wired.get("g", 0.0))
    if resistor in point.get("resistor", {}) and capacitor in device:
        network.conductance("a", "m", 1 / point["resistor"][resistor])
        network.mos(device[capacitor], None, "m", None)
    for name in sensed:
        network.mos(device[name], None, "b", None)
    network.capacitor("a", None, wired.get("a", 0.0))
    network.capacitor("b", None, wired.get("b", 0.0) + load)
    return network, drive, "gates"
