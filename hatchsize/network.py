"""Small-signal nodal solver of the cell models, and the response figures taken from it."""

import math

import numpy

from hatchsize import loop


class NetworkError(Exception):
    pass


# the model's cgg, cdd and css are intrinsic: overlap and junction capacitances are added here
def gate_cap(device):
    return device["cgg"] + device["cgsol"] + device["cgdol"]


def drain_cap(device):
    return device["cdd"] + device["cgdol"] + device["cjd"]


def source_cap(device):
    return device["css"] + device["cgsol"] + device["cjs"]


# drain's share of the channel charge that a gate swing moves in saturation, as Cdg over Cgs: the charge
# partition of a long channel (4/15 over 2/3). Cdg makes a common-source device's transconductance gm - s Cdg,
# a right-half-plane zero near a third of its fT, which a first-order model leaves out. The booster
# device mbb runs at the edge of saturation, where the share is taken smaller (saturation())
DRAIN_PARTITION = 0.4
SATURATION_V = 0.05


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
                raise NetworkError(f"the network has no node {node}")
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
            raise NetworkError("the node matrix is singular") from None
        return solved[:, :size], solved[:, size:]

    def loop(self, drive, gates, frequency):
        """Tian's loop gain at the wire from node drive to node gates, as a loop bench takes it, at one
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
            raise NetworkError("the loop model's node matrix is singular") from None
        tv = -solved[:, x, 0] / solved[:, y, 0]
        current = solved[:, size, 1]
        ti = (1 - current) / current
        gain = (tv * ti - 1) / (tv + ti + 2)
        return gain if numpy.ndim(frequency) else complex(gain[0])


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
        raise NetworkError("no -3 dB crossing below 100 GHz")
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


def loop_margin(function, low=1e5, high=1e11, per_decade=100):
    """gain at low in dB, phase margin in degrees and unity-gain frequency in Hz of a loop gain function of an
    array of frequencies, by the rules of a loop bench (hatchsize.loop)"""
    frequencies = scan(low, high, per_decade)
    try:
        found = loop.margin(frequencies, [complex(value) for value in function(numpy.array(frequencies))])
    except loop.LoopError as error:
        raise NetworkError(f"loop model: {error}") from None
    return {"gain_db": found.gain_db, "pm_deg": found.pm_deg, "ugf_hz": found.ugf_hz}

