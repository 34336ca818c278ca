"""Hand calculation of the cdu from one ngspice operating point.

The operating point is taken with the bias of the cdu_ac bench. Tracking, bandwidth and the loop gains then
follow from the cell's small-signal model (hatchsize.cdu.model), so the figures can be compared with the bench
and used to check a sizing by hand.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from hatchsize import spice
from hatchsize.cdu.model import estimate, loops, paths, shifted
from hatchsize.network import NetworkError, drain_cap, gate_cap
from hatchsize.resistor import resistance

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")
QUANTITIES = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "css", "cgsol", "cgdol",
              "cjs", "cjd")
NODES = ("p", "n", "ap", "an", "d3", "x", "xc", "zc", "z", "vb", "bt", "g9", "vc")
# shunt gates of the level-shifted fvf
SHIFT_NODES = ("gp", "gn")


class HandcalcError(Exception):
    pass


def device_kinds(sizes):
    try:
        with open(sizes, "rb") as handle:
            cell = tomllib.load(handle)["cdu"]
        return {device["name"]: device["kind"] for device in cell["device"]}, cell
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise HandcalcError(f"{sizes}: cannot read the cdu sizes ({error})") from None


def resistors(cell):
    return {part["name"]: part for part in cell.get("resistor", [])}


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
        "* cdu operating point for hatchsize.cdu.handcalc",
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
    values = spice.printed(log, "handcalc begin", "handcalc end", HandcalcError)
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
    text = ["* m3p drain impedance for hatchsize.cdu.handcalc", *body, *sources, "Iinj 0 d3 dc 0 ac 1",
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
    parser = argparse.ArgumentParser(prog="python3 -m hatchsize.cdu.handcalc", description=__doc__.split("\n")[0])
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
    except (HandcalcError, NetworkError) as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
