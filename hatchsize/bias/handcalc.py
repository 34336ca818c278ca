"""Hand calculation of the bias cell from one ngspice operating point.

The cell is run alone, as the startup and gm_track benches run it (ib1 on vdd, itune open). The engine's
prediction at the same point (hatchsize.bias.model) is printed beside every simulated figure, and the vag loop is
taken once more from the model with the simulated device figures in place of the tables'.
"""

import argparse
import sys
import tomllib
from pathlib import Path

from hatchsize import spice
from hatchsize.bias import model, size as sizing
from hatchsize.engine import EngineError, read_spec
from hatchsize.network import NetworkError

ROOT = Path(__file__).resolve().parent.parent.parent
QUANTITIES = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "css", "cgsol", "cgdol",
              "cjs", "cjd")
NODES = ("vgp", "vgn", "vncas", "pa", "pb", "na", "nb", "sb", "vtap", "vr", "ar", "su")
PORTS = ("vag", "vb", "vtail", "vpcas", "vload", "vcmfb")
# devices whose figures the loop model takes, and those whose currents are compared
LOOP_DEVICES = ("m1r", "m2r", "marpc", "mvb", "mvbpc", "mccr")
CURRENTS = {"core_ua": "mnb", "mirrored_ua": "mna", "ib1_ua": "mib"}
# figures compared: name, model key, scale to print
COMPARED = (("core_ua", 1), ("mirrored_ua", 1), ("ib1_ua", 1), ("idd_ua", 1), ("vag", 1), ("vtap", 1), ("vb", 1),
            ("node_a", 1))


class HandcalcError(Exception):
    pass


def read_cell(sizes):
    try:
        with open(sizes, "rb") as handle:
            cell = tomllib.load(handle)["bias"]
        cell["device"] = {device["name"]: device for device in cell["device"]}
        cell["resistor"] = {part["name"]: part for part in cell["resistor"]}
        cell["bench"]["input"]["kind"] = "pmos"
        return cell
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise HandcalcError(f"{sizes}: cannot read the bias sizes ({error})") from None


def deck(netlist, cell, corner, res, vdd, temp):
    """op deck of the cell alone, with the loads of its benches"""
    bench = cell["bench"]
    lines = [
        "* bias operating point for hatchsize.bias.handcalc",
        f".include {netlist}",
        f"xdut vdd 0 itune vdd vb vag vtail vpcas vload vcmfb bias",
        f"Vdd vdd 0 {vdd:g}",
        f"Cvag vag 0 {bench['load_vag_ff']:g}f",
        f"Cvb vb 0 {bench['load_vb_ff']:g}f",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".lib cornerRES.lib res_{res}",
        f".temp {temp:g}",
        ".option reltol=1e-6 vntol=1e-10 abstol=1e-15",
        ".control",
        "set num_threads=1",
        "op",
        "echo handcalc begin",
        "let idd = -i(vdd)",
        "print idd",
    ]
    for node in NODES:
        lines += [f"let v_{node} = v(xdut.{node})", f"print v_{node}"]
    for node in PORTS:
        lines += [f"let v_{node} = v({node})", f"print v_{node}"]
    for name in sorted(set(LOOP_DEVICES) | set(CURRENTS.values())):
        kind = cell["device"][name]["kind"]
        for quantity in QUANTITIES:
            lines += [f"let {name}_{quantity} = @n.xdut.x{name}.nsg13_lv_{kind}[{quantity}]", f"print {name}_{quantity}"]
    lines += ["echo handcalc end", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(log, cell):
    """values between the begin and end markers, every one of them present"""
    values = spice.printed(log, "handcalc begin", "handcalc end", HandcalcError)
    wanted = ["idd"] + [f"v_{node}" for node in NODES + PORTS]
    wanted += [f"{name}_{quantity}" for name in set(LOOP_DEVICES) | set(CURRENTS.values()) for quantity in QUANTITIES]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise HandcalcError(f"ngspice printed no {', '.join(missing[:5])}")
    return values


def simulated(values):
    """the figures of the operating point in the model's keys and units"""
    found = {key: abs(values[f"{name}_ids"]) * 1e6 for key, name in CURRENTS.items()}
    found.update(idd_ua=values["idd"] * 1e6, vag=values["v_vag"], vtap=values["v_vtap"], vb=values["v_vb"],
                 node_a=values["v_ar"])
    devices = {}
    for name in LOOP_DEVICES:
        device = {quantity: abs(values[f"{name}_{quantity}"]) for quantity in QUANTITIES}
        devices[name] = device
    return found, devices


def compare(predicted, found):
    """rows of figure, model, simulation and the model's error in percent"""
    rows = []
    for key, _ in COMPARED:
        guess, value = predicted[key], found[key]
        rows.append((key, guess, value, 100 * (guess / value - 1) if value else float("nan")))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias cell: the engine's model against one ngspice operating point")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "bias.spice")
    parser.add_argument("--sizes", type=Path, default=ROOT / "sizes.toml")
    parser.add_argument("--spec", type=Path, default=ROOT / "spec" / "cddita.toml")
    parser.add_argument("--corner", default="tt", help="a corner of the spec's limits or crossings file")
    parser.add_argument("--tables", type=Path, default=ROOT / "tables")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "handcalc" / "bias")
    args = parser.parse_args(argv)
    try:
        spec, corners = read_spec(args.spec)
        needs = sizing.Spec(spec, corners, str(args.spec), sizing.read_crossings(spec, str(args.spec)))
        points = {point["name"]: point for point in needs.points}
        if args.corner not in points:
            raise HandcalcError(f"{args.corner} is not a corner of {args.spec}")
        here = points[args.corner]
        corner = needs.corners[args.corner]
        if not args.netlist.is_file():
            raise HandcalcError(f"{args.netlist}: no netlist (make netlist)")
        cell = read_cell(args.sizes)
        cell["lead_ohm"] = model.chain(cell, "rlead", {"res": "typ", "temp": 27.0})
        cell["unit_ua"] = float(cell["core_ua"])
        cell["ratio"] = {"half_tail": cell["bench"]["input"]["ng"] / cell["device"]["mtr"]["ng"]}
        log = spice.run(args.run_dir / args.corner, "op", deck(args.netlist.resolve(), cell, corner["process"],
                                                                corner["res"], corner["vdd"], corner["temp"]),
                        "the operating point", error=HandcalcError)
        found, devices = simulated(parse(log, cell))
        predicted = model.operating_point(cell, here, args.tables)
        bench = cell["bench"]
        loads = (bench["load_vag_ff"] * 1e-15, bench["load_vb_ff"] * 1e-15)
        loop_model = model.vag_loop(cell, predicted, *loads, args.tables)
        loop_sim = model.vag_loop(cell, dict(predicted, device=devices, node_a=found["node_a"]), *loads, args.tables)
    except (HandcalcError, EngineError, NetworkError, spice.SpiceError) as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    print(f"bias at {args.corner}: {args.netlist}")
    print(f"{'figure':14}{'model':>12}{'ngspice':>12}{'error %':>10}")
    for key, guess, value, error in compare(predicted, found):
        print(f"{key:14}{guess:12.5g}{value:12.5g}{error:10.2f}")
    print(f"vag loop, model's devices: {loop_model['pm_deg']:.1f} deg, {loop_model['gain_db']:.1f} dB")
    print(f"vag loop, ngspice's devices: {loop_sim['pm_deg']:.1f} deg, {loop_sim['gain_db']:.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
