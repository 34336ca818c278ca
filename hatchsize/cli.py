"""hatchsize command line."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

import hashlib

from hatchsize import features, lookup, tables
from hatchsize.bias import check as bias_check, size as bias
from hatchsize.cdu import CELL, size as cdu
from hatchsize.cddita import size as cddita
from hatchsize.engine import EngineError, check, describe, marginal, read_spec, wiring
from hatchsize.features import FeatureError
from hatchsize.network import NetworkError
from hatchsize.resistor import ResistorError
from hatchsize.spice import KIT
from hatchsize.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "build" / "tables" / "gm_id.png"

# printed figures: key, label, scale, unit
PRINTED = (
    ("vgs", "VGS", 1, "V"),
    ("id_w", "ID/W", 1e6, "uA/um"),
    ("gm_id", "gm/ID", 1, "1/V"),
    ("ft", "fT", 1e-9, "GHz"),
    ("gm_gds", "gm/gds", 1, ""),
    ("gmb_gm", "gmb/gm", 1, ""),
    ("vth", "VT", 1, "V"),
    ("vdsat", "Vdsat", 1, "V"),
    ("cgg_w", "Cgg/W", 1e15, "fF/um"),
    ("cgs_w", "Cgs/W", 1e15, "fF/um"),
    ("cgd_w", "Cgd/W", 1e15, "fF/um"),
    ("cdd_w", "Cdd/W", 1e15, "fF/um"),
    ("cjd_w", "Cjd/W", 1e15, "fF/um"),
)


def run_tables(arguments):
    if arguments.fingers:
        print(f"{'device':8}{'L/um':>6}{'W/um':>6}{'VT/mV':>8}{'ID/W uA/um':>12}")
        for row in tables.finger_study():
            print(f"{row['device']:8}{row['l']:6g}{row['w']:6g}{row['vth'] * 1e3:8.1f}{row['id_w'] * 1e6:12.3f}")
        return
    if arguments.write_manifest:
        print(f"wrote {tables.write_manifest(arguments.manifest, arguments.kit)}")
        return
    for path in tables.make_all(arguments.corner, arguments.kit, arguments.out, jobs=arguments.jobs,
                                manifest=arguments.manifest):
        print(f"wrote {path}")


def run_lookup(arguments):
    id_w = None if arguments.id_w is None else arguments.id_w * 1e-6
    result = lookup.lookup(arguments.device, arguments.corner, arguments.l, arguments.vds, arguments.vsb,
                           gm_id=arguments.gm_id, id_w=id_w, vgs=arguments.vgs, fingers=arguments.fingers,
                           kit=arguments.kit, folder=arguments.tables)
    print(f"{arguments.device} {arguments.corner} L = {arguments.l:g} um, VDS = {arguments.vds:g} V, "
          f"VSB = {arguments.vsb:g} V, {arguments.fingers} finger(s) of {tables.UNIT_WIDTH:g} um")
    for key, label, scale, unit in PRINTED:
        print(f"{label:8} {result[key] * scale:12.5g} {unit}")


def run_plot(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    known = tables.corners()
    figure, axes = plt.subplots(2, 2, figsize=(10, 8))
    for row, device in enumerate(tables.DEVICES):
        for corner in known:
            table = lookup.load(corner, str(arguments.tables), arguments.kit)
            spline = table.curve(device, arguments.l, arguments.vds, 0.0)
            points = [lookup.figures(table, spline, vgs, 1) for vgs in np.linspace(0.05, table.vgs[-1], 200)]
            gm_id = [point["gm_id"] for point in points]
            label = f"{corner} ({known[corner]['process']}, {known[corner]['temp']:g} C)"
            axes[row][0].semilogx([point["id_w"] * 1e6 for point in points], gm_id, label=label)
            axes[row][1].semilogy(gm_id, [point["ft"] * 1e-9 for point in points], label=label)
        axes[row][0].set(xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)", title=f"sg13_lv_{device}")
        axes[row][1].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", title=f"sg13_lv_{device}")
        for axis in axes[row]:
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=7)
    figure.suptitle(f"L = {arguments.l:g} um, |VDS| = {arguments.vds:g} V, VSB = 0, "
                    f"{tables.UNIT_WIDTH:g} um fingers (hatchsize plot)")
    figure.tight_layout()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"wrote {out}")


# passes of sizing and drawing until the wiring allowance settles: every net within the larger of 2 fF and 3 %,
# each input's series resistance within 2 Ohm
PASSES = 4
SETTLED_FF, SETTLED_SHARE, SETTLED_OHM = 2.0, 0.03, 2.0


def wiring_change(targets, drawn):
    """nets whose drawn allowance moved past the settling bounds from the one the sizes were predicted with"""
    moved = []
    for net in CELL.wired:
        before, after = targets.wiring[net] * 1e15, drawn.capacitance[net] * 1e15
        if abs(after - before) > max(SETTLED_FF, SETTLED_SHARE * after):
            moved.append(f"{net} {before:.1f} to {after:.1f} fF")
    for pin in "pn":
        before, after = targets.series[pin], drawn.resistance[pin]
        if abs(after - before) > SETTLED_OHM:
            moved.append(f"r{pin} {before:.1f} to {after:.1f} Ohm")
    return moved


def run_size(arguments):
    spec, corners = read_spec(arguments.spec)
    targets, needs = cddita.targets(spec, corners, str(arguments.spec), arguments.tables)
    if needs is not None:
        print("cdu bias at each point from the bias cell's core current: " +
              ", ".join(f"{point['name']} {point['bias']:.3g}" for point in targets.points))
    digest = hashlib.sha256(Path(arguments.spec).read_bytes()).hexdigest()
    # the first pass takes the spec's allowance, each later one the allowance of the layout the last sizes draw
    for count in range(1, PASSES + 1):
        topology, found = cdu.size(targets, arguments.tables, log=print)
        found[topology]["passes"] = count
        text = cdu.render(topology, found, arguments.spec.as_posix(), digest)
        with tempfile.TemporaryDirectory() as work:
            (Path(work) / "sizes.toml").write_text(text)
            drawn = wiring.allowance(CELL, wiring.layout_report(CELL, Path(work) / "sizes.toml", Path(work) / "layout"))
        moved = wiring_change(targets, drawn)
        print(f"pass {count}: the layout of these sizes moves " + (", ".join(moved) if moved else "no allowance"))
        if not moved:
            break
        targets.wiring = {net: drawn.capacitance[net] for net in CELL.wired}
        targets.series = dict(drawn.resistance)
    else:
        found[topology]["missed"].append(("wiring", f"pass {PASSES}", math.nan, math.nan, math.inf,
                                          f"the allowance did not settle in {PASSES} passes ({', '.join(moved)})"))
        text = cdu.render(topology, found, arguments.spec.as_posix(), digest)
    # the bias cell is sized for the cdu it feeds
    if needs is not None:
        covered = (min(targets.loop_bias), max(targets.loop_bias + [targets.track_bias]))
        sized = bias.size(needs, found[topology]["cell"], arguments.tables, covered, log=print)
        text += bias.render(sized, needs)
        for miss in sized["missed"]:
            print(f"missed {bias.describe_miss(miss)}")
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}: {topology} fvf, Ib1 {found[topology]['cell']['ib1_ua']:g} uA, "
          f"vag {found[topology]['cell']['vag']:g} V, after {count} passes")
    missed = found[topology]["missed"]
    for miss in missed:
        print(f"missed {describe(miss)}")
    for item in marginal(found[topology]["checks"]):
        print(f"marginal {describe(item)}")
    if missed:
        print(f"{len(missed)} targets missed; {cdu.binding(missed)[0]} binds ({describe(cdu.binding(missed))})")


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise EngineError(f"{path}: cannot read the {what} ({error.strerror})") from None


def run_check_bias(arguments):
    predicted = bias_check.predictions(arguments.sizes)
    measured = bias_check.parse_sim(read_text(arguments.sim, "signoff sim output"), str(arguments.sim))
    points = tuple(arguments.points.split(",")) if arguments.points else bias_check.POINTS
    rows, wrong = bias_check.compare(predicted, measured, points)
    print(f"{'point':10}{'figure':18}{'predicted':>12}{'bench':>12}  verdict")
    for point, name, guess, value, verdict in rows:
        print(f"{point:10}{name:18}{guess:12.5g}{value:12.5g}  {verdict}")
    if wrong:
        raise EngineError(f"{len(wrong)} predictions differ from the benches: " + "; ".join(wrong))


def run_check(arguments):
    if arguments.cell == "bias":
        return run_check_bias(arguments)
    if arguments.points is None:
        arguments.points = ",".join(CELL.points)
    predicted = check.predictions(CELL, arguments.sizes)
    measured = check.parse_sim(read_text(arguments.sim, "signoff sim output"), str(arguments.sim))
    mismatch = None
    if arguments.mismatch:
        mismatch = check.parse_sim(read_text(arguments.mismatch, "signoff sim output"), str(arguments.mismatch))
    points = tuple(arguments.points.split(","))
    rows, wrong = check.compare(CELL, predicted, measured, mismatch, loops=True, points=points)
    if arguments.netlist:
        more_rows, more_wrong = check.wiring_rows(CELL, check.allowance(CELL, arguments.sizes),
                                                  check.wiring(arguments.netlist))
        rows, wrong = rows + more_rows, wrong + more_wrong
    print(f"{'point':10}{'figure':18}{'predicted':>12}{'bench':>12}  verdict")
    for point, name, guess, value, verdict in rows:
        print(f"{point:10}{name:18}{guess:12.5g}{value:12.5g}  {verdict}")
    spec, corners = read_spec(arguments.spec)
    targets, _ = cddita.targets(spec, corners, str(arguments.spec), arguments.tables)
    said, disagree = check.verdicts(CELL, predicted, measured, targets, points)
    print(f"\n{'point':10}{'target':18}{'engine':>10}{'bench':>12}{'':>10}")
    for point, name, engine, value, seen in said:
        print(f"{point:10}{name:18}{engine:>10}{value:12.5g}{seen:>10}")
    wrong += disagree
    if wrong:
        raise EngineError(f"{len(wrong)} predictions or verdicts differ from the benches: " + "; ".join(wrong))


def run_wiring(arguments):
    extracted = check.wiring(arguments.netlist)
    for net in CELL.wired:
        if net not in extracted:
            raise EngineError(f"{arguments.netlist}: no net {net}")
        print(f"{net} = {extracted[net] * 1e15:.0f}")
    terminals = [(pin, *end) for pin, end in CELL.series.items()]
    for (pin, device, terminal), ohms in wiring.extracted_resistances(CELL, arguments.netlist, arguments.sizes,
                                                                       terminals).items():
        print(f"r_{pin} = {ohms:.1f} Ohm, pin {pin} to {device}.{terminal}")


def run_calibrate(arguments):
    result = wiring.calibrate(CELL, arguments.report, arguments.netlist, arguments.sizes)
    arguments.out.write_text(wiring.render(CELL, result, arguments.report, arguments.netlist))
    print(f"wrote {arguments.out}: {result['model']}, resistance scale {result['scale']:.4f}")
    for net, (value, model) in result["nets"].items():
        print(f"{net:6}{value:9.1f}{model:9.1f} fF{100 * (model / value - 1):+7.1f} %")
    for (net, device, terminal), (value, drawn) in result["terminals"].items():
        print(f"{net:6}{device + '.' + terminal:10}{value:8.2f}{drawn * result['scale']:8.2f} Ohm")


def parser():
    top = argparse.ArgumentParser(prog="hatchsize", description="sizing of current-mode blocks on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    made = commands.add_parser("tables", help="make the gm/ID tables, one ngspice run per corner")
    made.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    made.add_argument("--kit", default=KIT)
    made.add_argument("--out", type=Path, default=tables.TABLES)
    made.add_argument("--jobs", type=int, help="ngspice runs at once (default: the number of cores)")
    made.add_argument("--fingers", action="store_true", help="print threshold against finger width instead")
    made.add_argument("--manifest", type=Path, default=tables.MANIFEST, help="SHA-256 of the inputs")
    made.add_argument("--write-manifest", action="store_true",
                      help="write the manifest from the kit and the deck instead, when either is meant to change")
    made.set_defaults(run=run_tables)

    query = commands.add_parser("lookup", help="figures of one device at one point")
    query.add_argument("device", help="nmos or pmos")
    query.add_argument("--corner", default="tt")
    query.add_argument("--l", type=float, required=True, help="length in um")
    query.add_argument("--vds", type=float, required=True, help="V, magnitude for the pmos")
    query.add_argument("--vsb", type=float, default=0.0, help="V, magnitude for the pmos")
    given = query.add_mutually_exclusive_group(required=True)
    given.add_argument("--gm-id", type=float, help="1/V")
    given.add_argument("--id-w", type=float, help="uA/um")
    given.add_argument("--vgs", type=float, help="V, magnitude for the pmos")
    query.add_argument("--fingers", type=int, default=1, help="unit fingers of the device")
    query.add_argument("--kit", default=KIT)
    query.add_argument("--tables", type=Path, default=tables.TABLES)
    query.set_defaults(run=run_lookup)

    plot = commands.add_parser("plot", help="gm/ID against ID/W and fT at every corner, for the datasheet")
    plot.add_argument("--l", type=float, default=0.5, help="length in um")
    plot.add_argument("--vds", type=float, default=0.6)
    plot.add_argument("--kit", default=KIT)
    plot.add_argument("--tables", type=Path, default=tables.TABLES)
    plot.add_argument("--out", type=Path, default=PLOT)
    plot.set_defaults(run=run_plot)
    sizing = commands.add_parser("size", help="size the cdu from the targets of a spec file")
    sizing.add_argument("spec", type=Path)
    sizing.add_argument("--out", type=Path, default=ROOT / "sizes.toml")
    sizing.add_argument("--tables", type=Path, default=tables.TABLES)
    sizing.set_defaults(run=run_size)

    compared = commands.add_parser("check", help="predictions of sizes.toml against signoff sim output")
    compared.add_argument("sim", type=Path, help="output of signoff sim cdu_ac cdu_peak zin fvf_loop at each point's "
                          "core bias, or with --cell bias of signoff sim startup gm_track vag_loop")
    compared.add_argument("--cell", choices=("cdu", "bias"), default="cdu")
    compared.add_argument("--mismatch", type=Path, help="output of signoff sim cdu_ac with 40 samples at tt")
    compared.add_argument("--sizes", type=Path, default=ROOT / "sizes.toml")
    compared.add_argument("--netlist", type=Path, help="extracted cdu, to hold the wiring allowance to")
    compared.add_argument("--spec", type=Path, default=ROOT / "spec" / "cddita.toml",
                          help="spec file of the sizes, whose targets the verdicts are judged by")
    compared.add_argument("--points", help="points compared (default: the cdu's core points, or tt, ss_hot and "
                          "ff_hot for the bias cell)")
    compared.add_argument("--tables", type=Path, default=tables.TABLES,
                          help="gm/ID tables, for the bias cell's core current at each point")
    compared.set_defaults(run=run_check)

    wired = commands.add_parser("wiring", help="wiring capacitance of the engine's nets in an extracted cdu, in fF, "
                                "and the resistance from pins p and n to their shunt devices")
    wired.add_argument("netlist", type=Path)
    wired.add_argument("--sizes", type=Path, default=ROOT / "sizes.toml", help="the sizes the layout was drawn from")
    wired.set_defaults(run=run_wiring)

    fitted = commands.add_parser("calibrate", help="fit the wiring allowance to an extracted cdu")
    fitted.add_argument("report", type=Path, help="wiring report of layout/cdu.py (-rd wires=REPORT)")
    fitted.add_argument("netlist", type=Path, help="the same layout extracted with rc parasitics")
    fitted.add_argument("--sizes", type=Path, help="the sizes of the layout (default: the file the report names)")
    fitted.add_argument("--out", type=Path, default=wiring.CALIBRATION)
    fitted.set_defaults(run=run_calibrate)

    swept = commands.add_parser("features", help="narrow peaks and notches in dense AC sweeps (wrdata files)")
    features.add_arguments(swept)
    swept.set_defaults(run=features.run)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (TableError, EngineError, FeatureError, NetworkError, ResistorError) as error:
        print(f"hatchsize: {error}", file=sys.stderr)
        return 1
    return status or 0
