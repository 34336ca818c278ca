"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, one batch ngspice run per corner."""

import concurrent.futures
import hashlib
import json
import math
import os
import re
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from hatchsize import spice
from hatchsize.spice import KIT, SpiceError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cddita.limits.toml"
TABLES = ROOT / "tables"
MANIFEST = TABLES / "manifest.toml"
RUNS = ROOT / "build" / "tables"

DEVICES = ("nmos", "pmos")
# width of one finger in um: every device of the engine and of the layout is built from such fingers
UNIT_WIDTH = 2.0
LENGTHS = (0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
SOURCE_BULK = (0.0, 0.2, 0.4, 0.6)
STEP = 0.04
TOP = 1.32
# per point, for one finger of a device of several: currents, conductances and thresholds, and the
# capacitances with overlap but without the drain junction. Overlap has a part of fixed size per device
# (cgs_end, cgd_end), and the kit gives an odd finger count a drain of its own (cjd_single) where even counts
# share drains between finger pairs (cjd_pair, for two fingers)
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgs_end", "cgd_end", "cjd_single",
              "cjd_pair", "vth", "vdss")
SAVED = {"single": ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss"),
         "pair": ("cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd")}
FINGERS = {"single": 1, "pair": 2}
MODELS = ("models/cornerMOSlv.lib", "models/sg13g2_moslv_mod.lib", "models/sg13g2_moslv_parm.lib")
MODEL_FILES = MODELS + ("osdi/psp103.osdi", ".spiceinit")
GENERATOR = "hatchsize.tables"


class TableError(Exception):
    pass


def grid():
    points = int(round(TOP / STEP)) + 1
    return np.round(np.arange(points) * STEP, 6)


def corners(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
        found = {entry["name"]: {"process": entry["process"], "temp": float(entry["temp"])}
                 for entry in data["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{limits}: cannot read the corners ({error})") from None
    for name, corner in found.items():
        if corner["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise TableError(f"{limits}: corner {name} has unknown process {corner['process']!r}")
    return found


def check_kit(kit):
    if kit != KIT:
        raise TableError(f"hatchsize has tables for {KIT} only, not for kit {kit!r}")
    folder = spice.pdk_root() / kit
    if not folder.is_dir():
        raise TableError(f"no kit {kit} under {spice.pdk_root()}")
    return folder


def instance(device, length, bias, layout):
    return f"x{device[0]}{layout[0]}{length}_{bias}"


def probe(device, length, bias, layout, quantity):
    return f"@n.{instance(device, length, bias, layout)}.nsg13_lv_{device}[{quantity}]"


def probes():
    return [probe(device, length, bias, layout, quantity)
            for length in range(len(LENGTHS)) for bias in range(len(SOURCE_BULK)) for device in DEVICES
            for layout, saved in SAVED.items() for quantity in saved]


def deck(process, temp):
    """both devices, one finger and two, at every length and source-bulk voltage, on a nested sweep of VDS
    (inner) and VGS

    The PMOS copies see the negated gate and drain voltages, so their table holds VSG, VSD and VBS.
    """
    lines = ["* gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, written by hatchsize.tables",
             "vg g 0 0", "vd d 0 0", "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    for bias, vsb in enumerate(SOURCE_BULK):
        lines += [f"vbn{bias} bn{bias} 0 {-vsb:g}", f"vbp{bias} bp{bias} 0 {vsb:g}"]
    for length, value in enumerate(LENGTHS):
        for bias in range(len(SOURCE_BULK)):
            for device in DEVICES:
                nodes = "d g 0 bn" if device == "nmos" else "dp gp 0 bp"
                for layout, fingers in FINGERS.items():
                    lines.append(f"{instance(device, length, bias, layout)} {nodes}{bias} sg13_lv_{device} "
                                 f"w={fingers * UNIT_WIDTH:g}u l={value:g}u ng={fingers}")
    saved = probes()
    for start in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[start:start + 8]))
    last = f"{TOP:g}"
    lines += [f".lib cornerMOSlv.lib mos_{process}", f".temp {temp:g}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"dc vd 0 {last} {STEP:g} vg 0 {last} {STEP:g}"]
    for start in range(0, len(saved), 100):
        lines.append(f"wrdata part{start // 100}.txt " + " ".join(saved[start:start + 100]))
    lines += ["echo tables done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path):
    """the columns of one wrdata file by name"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: no sweep output ({error})") from None
    rows = text.strip().split("\n")
    names = rows[0].split()
    values = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        if len(fields) != len(names):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}: unparsed line {number}") from None
    array = np.array(values)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise TableError(f"{path}: empty sweep or values that are not finite")
    return dict(zip(names, array.T))


def assemble(columns):
    """arrays of shape (length, source-bulk, VDS, VGS, quantity) from the sweep columns"""
    axis = grid()
    points = len(axis)
    scale = columns.get("v-sweep")
    if scale is None or len(scale) != points * points:
        raise TableError(f"the sweep has {0 if scale is None else len(scale)} points, expected {points * points}")
    if not np.allclose(scale, np.tile(axis, points), atol=1e-6):
        raise TableError("the sweep points are not the table's VDS grid")
    arrays = {}
    for device in DEVICES:
        data = np.empty((len(LENGTHS), len(SOURCE_BULK), points, points, len(QUANTITIES)))
        for length in range(len(LENGTHS)):
            for bias in range(len(SOURCE_BULK)):
                saved = {}
                for layout, names in SAVED.items():
                    saved[layout] = {}
                    for quantity in names:
                        name = probe(device, length, bias, layout, quantity)
                        if name not in columns:
                            raise TableError(f"the sweep has no column {name}")
                        # rows run over VDS inside VGS
                        saved[layout][quantity] = columns[name].reshape(points, points).T
                for index, quantity in enumerate(QUANTITIES):
                    data[length, bias, :, :, index] = derive(saved, quantity)
        arrays[device] = data.astype(np.float32)
    return arrays


def derive(saved, quantity):
    single, pair = saved["single"], saved["pair"]
    with_overlap = {"cgg": ("cgsol", "cgdol"), "cgs": ("cgsol",), "cgd": ("cgdol",), "cdd": ("cgdol",)}
    if quantity in with_overlap:
        # the second finger of the pair, which holds no fixed part
        return sum(pair[name] - single[name] for name in (quantity,) + with_overlap[quantity])
    if quantity == "cgs_end":
        return 2 * single["cgsol"] - pair["cgsol"]
    if quantity == "cgd_end":
        return 2 * single["cgdol"] - pair["cgdol"]
    if quantity == "cjd_single":
        return single["cjd"]
    if quantity == "cjd_pair":
        return pair["cjd"]
    return single[quantity]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def kit_release(folder):
    """the first release heading of the kit's change log"""
    try:
        text = (folder / "CHANGELOG.md").read_text()
    except OSError:
        return "unknown"
    match = re.search(r"(?m)^## \[([^\]]+)\]\s*-?\s*(\S*)", text)
    return f"{match[1]} {match[2]}".strip() if match else "unknown"


def model_files(folder):
    files = {}
    for name in MODEL_FILES:
        path = folder / "libs.tech" / "ngspice" / name
        if not path.is_file():
            raise TableError(f"{path}: a model file of the kit is missing")
        stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
        files[name] = {"date": stamp, "sha256": digest(path)}
    return files


def ngspice_folder(folder):
    return folder / "libs.tech" / "ngspice"


def osdi_files(folder):
    """the OSDI binaries that the kit's .spiceinit loads, relative to its ngspice folder where they lie in it"""
    base = ngspice_folder(folder)
    spiceinit = base / ".spiceinit"
    try:
        text = spiceinit.read_text()
    except OSError as error:
        raise TableError(f"{spiceinit}: the kit's .spiceinit cannot be read ({error.strerror})") from None
    values = {"PDK_ROOT": str(folder.parent), "PDK": folder.name}
    found = []
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*osdi\s+(\S.*?)\s*", line)
        if not match:
            continue
        named = match[1].strip("'\"")
        unknown = [name for name in re.findall(r"\$\{?(\w+)\}?", named) if name not in values]
        if unknown:
            raise TableError(f"{spiceinit}: {named} uses the unknown variable {unknown[0]}")
        path = base / re.sub(r"\$\{?(\w+)\}?", lambda variable: values[variable[1]], named)
        if not path.is_file():
            raise TableError(f"{spiceinit}: it loads {path}, which is missing")
        found.append(path.relative_to(base).as_posix() if path.is_relative_to(base) else str(path))
    if not found:
        raise TableError(f"{spiceinit}: it loads no OSDI binary")
    return found


def input_files(folder):
    """SHA-256 of every file of the kit that a table run reads, by its path under the ngspice folder"""
    base = ngspice_folder(folder)
    hashes = {}
    for name in (*MODELS, *osdi_files(folder), ".spiceinit"):
        path = base / name
        if not path.is_file():
            raise TableError(f"{path}: a model file of the kit is missing")
        hashes[name] = digest(path)
    return hashes


def deck_hashes(known):
    return {name: hashlib.sha256(deck(corner["process"], corner["temp"]).encode()).hexdigest()
            for name, corner in known.items()}


def write_manifest(path=MANIFEST, kit=KIT, limits=LIMITS):
    folder = check_kit(kit)
    files = input_files(folder)
    decks = deck_hashes(corners(limits))
    lines = ["# generated by hatchsize tables --write-manifest: SHA-256 of the inputs of the gm/ID tables",
             f"kit = {json.dumps(kit)}", "", "[files]"]
    lines += [f"{json.dumps(name)} = {json.dumps(value)}" for name, value in sorted(files.items())]
    lines += ["", "[decks]"]
    lines += [f"{name} = {json.dumps(value)}" for name, value in decks.items()]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_manifest(path=MANIFEST):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no manifest of the table inputs (hatchsize tables --write-manifest writes it)") \
            from None
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: garbled manifest ({error})") from None
    if not isinstance(data.get("kit"), str):
        raise TableError(f"{path}: garbled manifest, no kit")
    for section in ("files", "decks"):
        entries = data.get(section)
        if not isinstance(entries, dict) or not entries:
            raise TableError(f"{path}: garbled manifest, no [{section}]")
        for name, value in entries.items():
            if not (isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value)):
                raise TableError(f"{path}: garbled manifest, {section} entry {name!r} is not a SHA-256")
    return data


def check_inputs(selected=None, kit=KIT, manifest=MANIFEST, limits=LIMITS):
    """the kit's files and the decks of the selected corners against the manifest; every difference is named"""
    known = corners(limits)
    recorded = read_manifest(manifest)
    if recorded["kit"] != kit:
        raise TableError(f"{manifest}: a manifest of kit {recorded['kit']!r}, not of kit {kit!r}")
    folder = check_kit(kit)
    base = ngspice_folder(folder)
    files = input_files(folder)
    wrong = []
    for name in sorted(set(files) | set(recorded["files"])):
        if name not in recorded["files"]:
            wrong.append(f"{base / name} is not in it")
        elif name not in files:
            wrong.append(f"{base / name} is no longer loaded by the .spiceinit")
        elif files[name] != recorded["files"][name]:
            wrong.append(f"{base / name} differs")
    decks = deck_hashes({name: known[name] for name in (selected or known) if name in known})
    for name, value in decks.items():
        if name not in recorded["decks"]:
            wrong.append(f"the table deck of corner {name} is not in it")
        elif value != recorded["decks"][name]:
            wrong.append(f"the table deck of corner {name} differs")
    if wrong:
        raise TableError(f"the table inputs differ from {manifest}: " + "; ".join(wrong) + " (if the kit or the "
                         "deck is meant to change, run hatchsize tables --write-manifest)")
    return recorded


def metadata(name, corner, folder, text):
    return {
        "generator": GENERATOR,
        "kit": KIT,
        "kit_release": kit_release(folder),
        "model_files": model_files(folder),
        "corner": name,
        "process": corner["process"],
        "temp": corner["temp"],
        "unit_width_um": UNIT_WIDTH,
        "deck_sha256": hashlib.sha256(text.encode()).hexdigest(),
        "devices": list(DEVICES),
        "layout": "length, vsb, vds, vgs, quantity; pmos voltages are vsg, vsd and vbs",
        "units": "A, S, F, V for one finger of unit_width_um; cgs_end, cgd_end and cjd_single once per device, "
                 "cjd_pair once per two fingers",
    }


def write(path, meta, arrays):
    axis = grid()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial.npz")
    np.savez_compressed(partial, meta=np.array(json.dumps(meta, sort_keys=True)), length=np.array(LENGTHS),
                        vsb=np.array(SOURCE_BULK), vds=axis, vgs=axis, quantities=np.array(QUANTITIES), **arrays)
    os.replace(partial, path)


def make(name, corner, kit=KIT, out=TABLES, runs=RUNS):
    folder = check_kit(kit)
    text = deck(corner["process"], corner["temp"])
    run_dir = Path(runs) / name
    for old in run_dir.glob("part*.txt"):
        old.unlink()
    try:
        log = spice.run(run_dir, "tables", text, f"the {name} table run", timeout=1800)
    except SpiceError as error:
        raise TableError(str(error)) from None
    if "tables done" not in log:
        raise TableError(f"the {name} table run stopped before its end, see {run_dir / 'tables.out'}")
    columns = {}
    parts = math.ceil(len(probes()) / 100)
    for part in range(parts):
        columns.update(read_columns(run_dir / f"part{part}.txt"))
    arrays = assemble(columns)
    path = Path(out) / f"{name}.npz"
    write(path, metadata(name, corner, folder, text), arrays)
    return path


def make_all(selected=None, kit=KIT, out=TABLES, runs=RUNS, jobs=None, limits=LIMITS, manifest=MANIFEST):
    known = corners(limits)
    selected = list(selected or known)
    unknown = [name for name in selected if name not in known]
    if unknown:
        raise TableError(f"no corner {', '.join(unknown)} in {limits}")
    check_kit(kit)
    check_inputs(selected, kit, manifest, limits)
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(selected)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(make, name, known[name], kit, out, runs) for name in selected}
        return [futures[name].result() for name in selected]


# threshold against finger width, the basis of UNIT_WIDTH
STUDY_WIDTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
STUDY_LENGTHS = (0.13, 0.5, 2.0)


def finger_study(run_dir=RUNS / "fingers", vgs=0.6, vds=0.6):
    """threshold and ID/W of single-finger devices of several widths at tt, 27 C"""
    lines = ["* threshold against finger width, written by hatchsize.tables", f"vg g 0 {vgs:g}", f"vd d 0 {vds:g}",
             f"vgp gp 0 {-vgs:g}", f"vdp dp 0 {-vds:g}"]
    cases = [(device, length, width) for device in DEVICES for length in STUDY_LENGTHS for width in STUDY_WIDTHS]
    for index, (device, length, width) in enumerate(cases):
        nodes = "d g 0 0" if device == "nmos" else "dp gp 0 0"
        lines.append(f"x{index} {nodes} sg13_lv_{device} w={width:g}u l={length:g}u ng=1")
    lines += [".lib cornerMOSlv.lib mos_tt", ".temp 27", ".control", "set num_threads=1", "op",
              "echo study begin"]
    for index, (device, _, _) in enumerate(cases):
        lines += [f"print @n.x{index}.nsg13_lv_{device}[vth]", f"print @n.x{index}.nsg13_lv_{device}[ids]"]
    lines += ["echo study end", ".endc", ".end", ""]
    try:
        log = spice.run(run_dir, "fingers", "\n".join(lines), "the finger width run")
    except SpiceError as error:
        raise TableError(str(error)) from None
    found = parse_study(log, len(cases))
    return [{"device": device, "l": length, "w": width, "vth": found[index]["vth"],
             "id_w": found[index]["ids"] / width} for index, (device, length, width) in enumerate(cases)]


def parse_study(log, count):
    if "study begin" not in log or "study end" not in log:
        raise TableError("the finger width run did not reach its end")
    found = {}
    for line in log.split("study begin", 1)[1].split("study end", 1)[0].strip().split("\n"):
        match = re.fullmatch(r"\s*@n\.x(\d+)\.\w+\[(vth|ids)\]\s*=\s*(\S+)\s*", line)
        if not match:
            raise TableError(f"unparsed line of the finger width run: {line.strip()!r}")
        try:
            found.setdefault(int(match[1]), {})[match[2]] = float(match[3])
        except ValueError:
            raise TableError(f"unparsed line of the finger width run: {line.strip()!r}") from None
    if sorted(found) != list(range(count)) or any(len(item) != 2 for item in found.values()):
        raise TableError("the finger width run printed too few values")
    return found
