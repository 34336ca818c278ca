"""Loop gain by Tian's probe.

A bench names each loop by a probe pair: a 0 V source Vtian_NAME from the driving net to the gates it drives,
and a current source Itian_NAME into the driving net. Its control section runs each loop twice, once with the
voltage source at ac 1 (wrdata tian_NAME_v.txt: v(drive), v(gates)) and once with the current source at ac 1
(wrdata tian_NAME_i.txt: i(vtian_name)). With Tv = -v(drive)/v(gates) and Ti = (1 - i)/i, the loop gain is

    T = (Tv Ti - 1) / (Tv + Ti + 2)

(Tian et al., Striving for small-signal stability, 2001). A probe whose nets reach nothing else in the deck
stands for a net inside the cell: the gates that net drives in the cell are moved to a new port, so that the
probe sits between the net and its gates.

Run as the command of a bench: python3 -m hatchsize.loop benches/fvf_loop.spice
"""

import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PROBE = re.compile(r"(?im)^vtian_(\w+)\s+(\S+)\s+(\S+)\s")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# the first point must be past the loop's low-frequency poles by this much at most, or the sense is unknown
SENSE_LIMIT_DEG = 60.0
# past this turn from one point to the next, the unwrapped phase may be a whole turn out
PHASE_STEP_LIMIT_DEG = 90.0


class LoopError(Exception):
    pass


@dataclass
class Margin:
    pm_deg: float
    ugf_hz: float
    gain_db: float
    crossings: list = field(default_factory=list)
    note: str = ""


def read_wrdata(path, names):
    """frequencies and one complex column per name from a wrdata file of complex vectors (wr_singlescale,
    wr_vecnames)"""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty")
    header = [word.lower() for word in lines[0]]
    expected = ["frequency"] + [word for name in names for word in (name.lower(), name.lower())]
    if header != expected:
        raise LoopError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    frequency, columns = [], [[] for _ in names]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(expected) or not all(NUMBER.fullmatch(word) for word in row):
            raise LoopError(f"{path}: line {number} is not {len(expected)} numbers")
        values = [float(word) for word in row]
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}: line {number} holds a value that is not finite")
        frequency.append(values[0])
        for index, column in enumerate(columns):
            column.append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequency) < 2:
        raise LoopError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequencies do not rise from above 0")
    return frequency, columns


def loop_gain(v_drive, v_gates, i_probe):
    """Tian's loop gain at each point, from the voltage run (both sides of the probe) and the current run
    (current through the probe from the driving net to the gates)"""
    if not len(v_drive) == len(v_gates) == len(i_probe):
        raise LoopError("the voltage and current runs differ in length")
    result = []
    for drive, gates, current in zip(v_drive, v_gates, i_probe):
        if gates == 0 or current == 0:
            raise LoopError("the probe carries no signal: the loop is not closed through it")
        tv = -drive / gates
        ti = (1 - current) / current
        if tv + ti + 2 == 0:
            raise LoopError("the loop gain is undefined at a point (Tv + Ti = -2)")
        result.append((tv * ti - 1) / (tv + ti + 2))
    return result


def _unwrapped_degrees(values):
    phases, last = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            phase += 360.0 * round((last - phase) / 360.0)
        phases.append(phase)
        last = phase
    return phases


def margin(frequency, loop):
    """Phase margin: 180 degrees plus the phase of the loop gain where its magnitude crosses 1, the least over
    every crossing, with the phase unwrapped from the first point. A loop whose gain never exceeds 1 does not
    regulate and reads 0. A sweep that ends above 1, or whose phase turns by more than PHASE_STEP_LIMIT_DEG
    from one point to the next up to the last crossing, is undecided and fails."""
    if len(frequency) != len(loop) or len(loop) < 2:
        raise LoopError("the loop gain and its frequencies differ in length, or hold fewer than two points")
    magnitude = [abs(value) for value in loop]
    if any(value == 0 for value in magnitude):
        raise LoopError("the loop gain is exactly 0 at a point")
    decibels = [20 * math.log10(value) for value in magnitude]
    phase = _unwrapped_degrees(loop)
    gain_db = decibels[0]
    if decibels[-1] >= 0:
        raise LoopError(f"the loop gain is still {decibels[-1]:.2f} dB at {frequency[-1]:.4g} Hz, the end of the "
                        f"sweep, so its margin is undecided")
    if gain_db < 0:
        return Margin(0.0, math.nan, gain_db, [], "no unity-gain crossing: the loop gain is under 1 at the "
                      "first point, so the loop does not regulate")
    if abs(phase[0]) > SENSE_LIMIT_DEG:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} degrees at the first point, so the loop is "
                        f"not negative feedback there or the sweep starts too high")
    # past the last point above 1 the phase plays no part in any margin
    last = max(index for index, value in enumerate(decibels) if value >= 0)
    steps = [abs(b - a) for a, b in zip(phase[:last + 2], phase[1:last + 2])]
    widest = max(range(len(steps)), key=steps.__getitem__)
    if steps[widest] > PHASE_STEP_LIMIT_DEG:
        raise LoopError(f"the loop gain's phase turns by {steps[widest]:.1f} degrees between {frequency[widest]:.4g} "
                        f"and {frequency[widest + 1]:.4g} Hz, so it cannot be unwrapped there: the sweep is too "
                        f"coarse for a narrow feature of the loop")
    crossings = []
    for index in range(len(loop) - 1):
        a, b = decibels[index], decibels[index + 1]
        if (a >= 0) != (b >= 0):
            share = a / (a - b)
            low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
            at = 10 ** (low + share * (high - low))
            crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
            crossings.append((at, 180.0 + crossing_phase))
    if not crossings:
        raise LoopError("the loop gain falls from above 1 to below 1 without a crossing")
    worst = min(crossings, key=lambda crossing: crossing[1])
    return Margin(worst[1], worst[0], gain_db, crossings)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _family(node, nets):
    """the net a node of a netlist belongs to: the net itself, or one of its extracted pieces NET__*"""
    for net in nets:
        if node == net or node.startswith(net + "__"):
            return net
    return None


def open_gates(text, cell, nets):
    """The subcircuit CELL_loops: a copy of CELL in which every MOS gate on one of nets (or on one of its
    extracted pieces) is moved to the new node NET_gates. Its ports are CELL's, then NET and NET_gates for each
    net in order. Returns (text, {net: gates moved})."""
    lines = _logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line.strip())), None)
    if start is None:
        raise LoopError(f"the netlist has no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index].strip())),
               None)
    if end is None:
        raise LoopError(f".subckt {cell} has no .ends")
    head = lines[start].split()
    ports = head[2:]
    clash = [net for net in nets if net in ports or f"{net}_gates" in ports]
    if clash:
        raise LoopError(f"{', '.join(clash)} is a port of {cell}; a loop is opened on an inner net")
    moved = {net: 0 for net in nets}
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] in MOS_MODELS:
            net = _family(words[2], nets)
            if net:
                words[2] = f"{net}_gates"
                moved[net] += 1
                line = " ".join(words)
        body.append(line)
    for net in nets:
        if not moved[net]:
            raise LoopError(f"no MOS gate of {cell} is on net {net}")
        if not any(net in line.split()[1:] for line in body if line and line[0] not in "*"):
            raise LoopError(f"net {net} of {cell} is left with nothing on it once its gates are moved")
    extra = [name for net in nets for name in (net, f"{net}_gates")]
    out = [f".subckt {cell}_loops {' '.join(ports + extra)}", *body, ".ends"]
    return "\n".join(out) + "\n", moved


def probes(deck):
    """{loop name: (driving net, gates net)} of the deck's Tian probes, in order"""
    found = {}
    for name, drive, gates in PROBE.findall(deck):
        found[name.lower()] = (drive, gates)
    if not found:
        raise LoopError("the deck holds no Tian probe (Vtian_NAME)")
    for name in found:
        if not re.search(rf"(?im)^itian_{name}\s+0\s+{re.escape(found[name][0])}\s", deck):
            raise LoopError(f"probe {name} has no current source Itian_{name} from 0 into {found[name][0]}")
    return found


def _without_cell(lines, cell):
    """the deck's lines less its own copy of the cell, which the netlist under test replaces"""
    kept, inside = [], False
    for line in lines:
        if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line):
            inside = True
        if not inside:
            kept.append(line)
        elif re.match(r"(?i)\s*\.ends\b", line):
            inside = False
    return kept


def _elsewhere(lines, node, name):
    """whether any element of the deck other than the probe pair of loop name touches node"""
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+" or words[0].lower() in (f"vtian_{name}", f"itian_{name}"):
            continue
        if node in words[1:]:
            return True
    return False


def bench_deck(deck, cells, cell, header):
    """The deck that runs: the bench with the cell's loops opened. Probes whose nets reach nothing else in the
    bench are the cell's loops: its instance of cell becomes one of CELL_loops, whose new ports meet the
    probes. Returns (deck text, {loop: (drive, gates)}, {net: gates moved})."""
    loops = probes(deck)
    lines = _without_cell(_logical_lines(deck), cell)
    control = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), len(lines))
    elements = lines[:control]
    inner = {name: nets for name, nets in loops.items() if not _elsewhere(elements, nets[1], name)}
    for name, (drive, gates) in inner.items():
        if _elsewhere(elements, drive, name):
            raise LoopError(f"probe {name}: its gates net {gates} is free but its driving net {drive} is not")
        if gates != f"{drive}_gates":
            raise LoopError(f"probe {name} of the cell must run from {drive} to {drive}_gates")
    moved = {}
    if inner:
        opened, moved = open_gates(cells, cell, [drive for drive, _ in inner.values()])
        instances = [index for index, line in enumerate(elements)
                     if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == cell.lower()]
        if len(instances) != 1:
            raise LoopError(f"the deck must hold one instance of {cell}, not {len(instances)}")
        words = lines[instances[0]].split()
        lines[instances[0]] = " ".join(words[:-1] + [node for nets in inner.values() for node in nets]
                                       + [f"{cell}_loops"])
        cells = cells + "\n" + opened
    # the deck's own models give way to the corner's; its .param lines come first, so the header's win
    kept = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(lib|include|end)\b", line)]
    control = next((index for index, line in enumerate(kept) if line.strip().lower() == ".control"), len(kept))
    text = "\n".join([lines[0], cells, *kept[:control], header,
                      ".param " + " ".join(f"loop_spare{n}=0" for n in range(20)),
                      *kept[control:], ".end"]) + "\n"
    return text, loops, moved


def read_loops(folder, loops):
    """{loop: Margin} from the wrdata files of each probe's two runs"""
    result = {}
    for name, (drive, gates) in loops.items():
        frequency, (v_drive, v_gates) = read_wrdata(Path(folder) / f"tian_{name}_v.txt", [f"v({drive})", f"v({gates})"])
        current_frequency, (current,) = read_wrdata(Path(folder) / f"tian_{name}_i.txt", [f"i(vtian_{name})"])
        if current_frequency != frequency:
            raise LoopError(f"loop {name}: the voltage and current runs have different frequencies")
        result[name] = margin(frequency, loop_gain(v_drive, v_gates, current))
    return result


def report(margins):
    lines = []
    for name, found in margins.items():
        if found.note:
            lines.append(f"loop {name}: {found.note}")
        lines.append(f"pm_{name}_deg = {found.pm_deg:.3f}")
        lines.append(f"gain_{name}_db = {found.gain_db:.3f}")
        if math.isfinite(found.ugf_hz):
            lines.append(f"ugf_{name}_mhz = {found.ugf_hz / 1e6:.3f}")
        if len(found.crossings) > 1:
            lines.append(f"loop {name}: {len(found.crossings)} unity-gain crossings, the least margin is printed")
    return "\n".join(lines)


def run(deck, cells, cell, header, folder, timeout=600):
    """write the deck in folder, run ngspice with the kit's .spiceinit, and read the loops"""
    folder = Path(folder)
    text, loops, moved = bench_deck(deck, cells, cell, header)
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise LoopError(f"{spiceinit}: the kit's .spiceinit is missing")
    if not shutil.which("ngspice"):
        raise LoopError("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    for name in loops:
        for kind in "vi":
            (folder / f"tian_{name}_{kind}.txt").unlink(missing_ok=True)
    (folder / "loop.sp").write_text(text)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {"PDK": "ihp-sg13g2", "PDK_ROOT": str(root), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran longer than {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "loop.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", line, re.I)]
    if done.returncode != 0 or errors:
        raise LoopError(f"ngspice failed in {folder}: {(errors or [f'exit code {done.returncode}'])[0].strip()}")
    return read_loops(folder, loops), moved


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tian loop gain of each probe of a bench, as a signoff command")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--cell", default="cdu")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise LoopError(f"{', '.join(missing)} not set: run as a signoff command")
        deck = args.deck.read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        margins, moved = run(deck, cells, args.cell, header, os.environ["SIGNOFF_DIR"])
    except (LoopError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for net, count in moved.items():
        print(f"net {net}: {count} gates moved behind the probe")
    print(report(margins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
