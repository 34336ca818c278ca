import importlib.util
import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
READER = CASES / "layout_summary.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
METALS = {8, 10, 30, 50, 67, 126, 134}
METAL3 = 30
TAPS = {"nmos": "ptap1", "pmos": "ntap1"}
# rows of at most 38.5 um keep every diffusion within 20 um of its ring (LU.a, LU.b)
ROW_LENGTH = 38.5


def environment(tmp_path):
    return os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT), "HOME": str(tmp_path), "TMPDIR": str(tmp_path),
                         "KLAYOUT_PATH": str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout")}


def draw(tmp_path, sizes, cell="cdu"):
    assert shutil.which("klayout"), "klayout is not installed"
    output = tmp_path / "x.gds"
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / f"{cell}.py"), "-rd", f"sizes={sizes}",
                           "-rd", f"output={output}"], capture_output=True, text=True, env=environment(tmp_path),
                          cwd=tmp_path)
    return done, output


def read_back(tmp_path, gds):
    try:
        import klayout.db as db
    except ImportError:
        # no kit on the path, so the cells are read as written and not drawn again by the kit's pcells
        plain = {key: value for key, value in environment(tmp_path).items() if key != "KLAYOUT_PATH"}
        done = subprocess.run(["klayout", "-zz", "-r", str(READER), "-rd", f"gds={gds}"], capture_output=True,
                              text=True, env=plain, cwd=tmp_path)
        assert done.returncode == 0, done.stderr
        return json.loads(done.stdout.strip().split("\n")[-1])
    spec = importlib.util.spec_from_file_location("layout_summary", READER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.summary(db, str(gds))


def built(tmp_path, sizes, ports, cell="cdu"):
    done, output = draw(tmp_path, sizes, cell)
    assert done.returncode == 0, done.stdout + done.stderr
    found = read_back(tmp_path, output)
    check(found, ports, cell)
    return found


def failed(tmp_path, sizes, message, cell="cdu"):
    done, output = draw(tmp_path, sizes, cell)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert not output.exists()


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def overlap(one, two):
    return one[0] < two[2] and two[0] < one[2] and one[1] < two[3] and two[1] < one[3]


def check(found, ports, cell="cdu"):
    assert found["top"] == [cell]
    labelled = {text for text, layer, *_ in found["labels"] if layer in METALS}
    assert set(ports) <= labelled, f"no metal label for {sorted(set(ports) - labelled)}"

    # transistors inside their own guard ring, pmos in NWell
    transistors = [item for item in found["instances"] if item["cell"] in TAPS]
    assert transistors
    for item in transistors:
        taps = [tap["active"] for tap in found["instances"] if tap["cell"] == TAPS[item["cell"]]]
        assert taps, f"no {TAPS[item['cell']]} around the {item['cell']} devices"
        hull = [min(tap[0] for tap in taps), min(tap[1] for tap in taps),
                max(tap[2] for tap in taps), max(tap[3] for tap in taps)]
        assert inside(item["active"], hull) and not any(overlap(item["active"], tap) for tap in taps), item
        assert item["well"] == ("inside" if item["cell"] == "pmos" else "outside"), item

    # each gate extension starts on its own active area and ends above every active area of the row
    actives = [item["active"] for item in transistors]
    assert found["gates"]
    for gate in found["gates"]:
        own = [active for active in actives if abs(active[3] - gate[1]) < 1e-3 and active[0] < gate[0] < active[2]]
        assert own, f"gate extension {gate} starts on no active area"
        row = [active for active in actives if abs(active[1] - own[0][1]) < 1e-3]
        assert gate[3] > max(active[3] for active in row), gate

    # port columns right of every ring
    rings = max(tap["active"][2] for tap in found["instances"] if tap["cell"] in TAPS.values())
    columns = [x for text, layer, datatype, x, y in found["labels"] if layer == METAL3]
    assert columns and min(columns) > rings


def rows_of(found, kind):
    actives = [item["active"] for item in found["instances"] if item["cell"] == kind]
    rows = {}
    for active in actives:
        rows.setdefault(round(active[1], 3), []).append(active)
    return [[min(active[0] for active in row), max(active[2] for active in row)] for row in rows.values()]


def mos(name, kind="nmos", w=1.0, ng=2, l=0.13, d="z", g="a"):
    rail = "vss" if kind == "nmos" else "vdd"
    return {"name": name, "kind": kind, "d": d, "g": g, "s": rail, "b": rail, "w": w, "l": l, "ng": ng}


def write_sizes(path, ports, devices, parts=(), cell="cdu"):
    lines = [f"[{cell}]", f"ports = {json.dumps(ports)}"]
    for table, items in (("device", devices), ("resistor", parts)):
        for item in items:
            lines += ["", f"[[{cell}.{table}]]", *(f"{key} = {json.dumps(value)}" for key, value in item.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def rppd(name, p="a", m="z", l=11.5):
    return {"name": name, "kind": "rppd", "p": p, "m": m, "b": "vss", "w": 0.5, "l": l}


# sizes.toml and the same cell in 2 um fingers, with the pmos mirror at l = 2 um and at l = 1 um
@pytest.mark.parametrize("sizes", ["sizes.toml", "tests/cases/sizes_2um.toml", "tests/cases/sizes_2um_l1.toml"])
def test_sizes_toml_builds(tmp_path, sizes):
    with open(ROOT / sizes, "rb") as handle:
        section = tomllib.load(handle)["cdu"]
    found = built(tmp_path, ROOT / sizes, section["ports"])

    cells = {item["cell"] for item in found["instances"]}
    assert {"nmos", "pmos", "ptap1", "ntap1"} <= cells
    assert found["nwell"]
    for kind in TAPS:
        assert all(right - left <= ROW_LENGTH + 1e-6 for left, right in rows_of(found, kind))


def test_missing_sizes_file_fails(tmp_path):
    failed(tmp_path, tmp_path / "absent.toml", "FileNotFoundError")


def test_garbled_sizes_file_fails(tmp_path):
    failed(tmp_path, CASES / "layout_garbled.toml", "TOMLDecodeError")


@pytest.mark.parametrize("field", ["b", "l"])
def test_device_missing_field_fails(tmp_path, field):
    device = mos("mz")
    del device[field]
    failed(tmp_path, write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], [device]), f"has no {field}")


# contacted finger of 0.3 um, widths on a 10 nm grid
@pytest.mark.parametrize("w, message", [(0.58, "under a contacted finger"), (0.61, "no multiple of 10 nm")])
def test_finger_width_past_limit_fails(tmp_path, w, message):
    sizes = write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], [mos("mz", w=w)])
    failed(tmp_path, sizes, message)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_finger_width_at_limit_builds(tmp_path, kind):
    ports = ["vss" if kind == "nmos" else "vdd", "a", "z"]
    found = built(tmp_path, write_sizes(tmp_path / "sizes.toml", ports, [mos("mz", kind, w=0.6)]), ports)
    assert [item["cell"] for item in found["instances"] if item["cell"] in TAPS] == [kind]


# gate length of at least 0.13 um, on a 10 nm grid
@pytest.mark.parametrize("length", [0.12, 0.135])
def test_gate_length_past_limit_fails(tmp_path, length):
    sizes = write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], [mos("mz", l=length)])
    failed(tmp_path, sizes, "under 0.13 um or off the 10 nm grid")


def test_gate_length_at_limit_builds(tmp_path):
    ports = ["vss", "a", "z"]
    built(tmp_path, write_sizes(tmp_path / "sizes.toml", ports, [mos("mz", l=0.13)]), ports)


# devices outside the floor plan get a row each, and the ring must hold the longest
@pytest.mark.parametrize("fingers", [(2, 12), (12, 2)])
def test_longest_row_sets_the_ring(tmp_path, fingers):
    devices = [mos("ma", ng=fingers[0], w=fingers[0] * 1.0), mos("mb", ng=fingers[1], w=fingers[1] * 1.0)]
    built(tmp_path, write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], devices), ["vss", "a", "z"])


# m1p and mfp share a row of the floor plan, in groups of their own
@pytest.mark.parametrize("widths", [(0.5, 2.0), (2.0, 0.5)])
def test_widest_finger_sets_the_row(tmp_path, widths):
    devices = [mos("m1p", w=2 * widths[0]), mos("mfp", w=2 * widths[1], d="y", g="b")]
    ports = ["vss", "a", "b", "y", "z"]
    found = built(tmp_path, write_sizes(tmp_path / "sizes.toml", ports, devices), ports)
    bottoms = {round(item["active"][1], 3) for item in found["instances"] if item["cell"] == "nmos"}
    assert len(bottoms) == 1


@pytest.mark.parametrize("fingers", [(2, 12), (12, 2)])
def test_widest_ring_sets_the_columns(tmp_path, fingers):
    devices = [mos("mn", ng=fingers[0], w=fingers[0] * 1.0), mos("mp", "pmos", ng=fingers[1], w=fingers[1] * 1.0)]
    ports = ["vdd", "vss", "a", "z"]
    built(tmp_path, write_sizes(tmp_path / "sizes.toml", ports, devices), ports)


# poly resistors lie under the nmos ring, outside it, with a column for each terminal net
def test_resistor_builds(tmp_path):
    ports = ["vss", "a", "z"]
    found = built(tmp_path, write_sizes(tmp_path / "sizes.toml", ports, [mos("mz")], [rppd("ra")]), ports)
    resistors = [item for item in found["instances"] if item["cell"] == "rppd"]
    taps = [item["active"] for item in found["instances"] if item["cell"] == "ptap1"]
    assert len(resistors) == 1
    assert resistors[0]["box"][3] < min(tap[1] for tap in taps)


@pytest.mark.parametrize("field", ["b", "m"])
def test_resistor_missing_field_fails(tmp_path, field):
    part = rppd("ra")
    del part[field]
    failed(tmp_path, write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], [mos("mz")], [part]), f"has no {field}")


def test_resistor_off_the_substrate_net_fails(tmp_path):
    part = dict(rppd("ra"), b="a")
    failed(tmp_path, write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], [mos("mz")], [part]), "nmos bulk net")


def test_resistor_of_unknown_kind_fails(tmp_path):
    part = dict(rppd("ra"), kind="rpoly")
    failed(tmp_path, write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], [mos("mz")], [part]), "is not drawn")


# the tap pieces abut, so the contacts at the end of a side piece must keep the contact space from the
# contacts along the edge of the top piece; side lengths are stretched where they would not
TAP_CHECK = """
import sys
sys.path.insert(0, layout_dir)
import lib
for length in (2.30, 2.31, 2.33, 2.34, 2.36, 2.37):
    print(length, lib.end_margin(length), lib.clear_length(length, 1.0))
"""


def test_tap_pieces_keep_the_contact_space(tmp_path):
    script = tmp_path / "taps.py"
    script.write_text(TAP_CHECK)
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"layout_dir={ROOT / 'layout'}"],
                          capture_output=True, text=True, env=environment(tmp_path), cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    rows = [[float(word) for word in line.split()] for line in done.stdout.split("\n") if line.strip()]
    assert len(rows) == 6
    for length, margin, clear in rows:
        # array of n contacts of 0.16 um at 0.34 um pitch, centred, 0.07 um from the diffusion edge
        count = int((length - 0.14 + 0.18 + 1e-6) // 0.34)
        assert margin == pytest.approx(0.07 + round((length - (count * 0.34 - 0.18 + 0.14)) / 2 / 0.005) * 0.005,
                                       abs=1e-6)
        assert clear >= length - 1e-9
        # a 1 um wide top piece has its contacts 0.08 um from its edge
        if margin + 0.08 >= 0.18 - 1e-9:
            assert clear == pytest.approx(length)
        else:
            assert clear > length
    assert any(clear > length for length, _, clear in rows)
    assert any(clear == pytest.approx(length) for length, _, clear in rows)


# 74 fingers of 0.13 um give 38.04 um, 75 give 38.55 um and split 38 and 37
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("fingers, count", [(74, 1), (75, 2)])
def test_long_device_splits_over_rows(tmp_path, kind, fingers, count):
    ports = ["vss" if kind == "nmos" else "vdd", "a", "z"]
    device = mos("mz", kind, w=float(fingers), ng=fingers)
    found = built(tmp_path, write_sizes(tmp_path / "sizes.toml", ports, [device]), ports)
    rows = rows_of(found, kind)
    assert len(rows) == count
    assert all(right - left <= ROW_LENGTH + 1e-6 for left, right in rows)
    assert len(found["gates"]) == fingers


# a single finger of l + 0.68 um
@pytest.mark.parametrize("length, builds", [(37.82, True), (37.83, False)])
def test_finger_longer_than_a_row_fails(tmp_path, length, builds):
    ports = ["vss", "a", "z"]
    sizes = write_sizes(tmp_path / "sizes.toml", ports, [mos("mz", ng=1, l=length)])
    if builds:
        assert len(rows_of(built(tmp_path, sizes, ports), "nmos")) == 1
    else:
        failed(tmp_path, sizes, "one finger is 38.51 um long, over the row length of 38.5 um")


def test_device_in_the_other_ring_fails(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.toml", ["vdd", "a", "z"], [mos("m1p", "pmos")])
    failed(tmp_path, sizes, "m1p: a pmos device in a row of the nmos ring")


# m2p and m3p form a matched group of the floor plan, which splits only into equal parts
@pytest.mark.parametrize("fingers", [(40, 80), (80, 40)])
def test_matched_group_splits_over_rows(tmp_path, fingers):
    ports = ["vss", "gp", "p", "d3"]
    devices = [mos("m2p", w=float(fingers[0]), ng=fingers[0], d="p", g="gp"),
               mos("m3p", w=float(fingers[1]), ng=fingers[1], d="d3", g="gp")]
    found = built(tmp_path, write_sizes(tmp_path / "sizes.toml", ports, devices), ports)
    rows = rows_of(found, "nmos")
    assert len(rows) == 2
    assert all(right - left <= ROW_LENGTH + 1e-6 for left, right in rows)


# 81 fingers of 0.51 um and no dummies, since a drain of the odd device ends the row
@pytest.mark.parametrize("fingers", [(41, 40), (40, 41)])
def test_group_without_a_common_factor_fails(tmp_path, fingers):
    devices = [mos("m2p", w=float(fingers[0]), ng=fingers[0], d="p", g="gp"),
               mos("m3p", w=float(fingers[1]), ng=fingers[1], d="d3", g="gp")]
    sizes = write_sizes(tmp_path / "sizes.toml", ["vss", "gp", "p", "d3"], devices)
    failed(tmp_path, sizes, f"m2p+m3p: 41.61 um long with [{fingers[0]}, {fingers[1]}] fingers, over the row length "
                            "of 38.5 um, and the counts share no factor")


# the fingers and the diffusion nets on either side of each, as lib.plan_rows gives them to draw_row
ROW_CHECK = """
import json
import sys
sys.path.insert(0, layout_dir)
import lib
rows = lib.plan_rows(kind, json.loads(plan), json.loads(devices), rail)
print(json.dumps([[[segment.fingers, segment.stripes, segment.width, segment.length] for segment in row.segments]
                  for row in rows]))
"""


def planned(tmp_path, devices, plan, kind="nmos", rail="vss"):
    script = tmp_path / "rows.py"
    script.write_text(ROW_CHECK)
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"layout_dir={ROOT / 'layout'}",
                           "-rd", f"kind={kind}", "-rd", f"rail={rail}", "-rd", f"plan={json.dumps(plan)}",
                           "-rd", f"devices={json.dumps(devices)}"],
                          capture_output=True, text=True, env=environment(tmp_path), cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(done.stdout.strip().split("\n")[-1])


def fingers_and_nets(rows, devices, rail="vss"):
    """finger count of each device in each row, checking the gate's diffusion nets and size"""
    counts = []
    for row in rows:
        found = {}
        for fingers, stripes, width, length in row:
            assert len(stripes) == len(fingers) + 1
            for k, name in enumerate(fingers):
                if name is None:
                    assert stripes[k] == stripes[k + 1] == rail
                    continue
                device = devices[name]
                assert {stripes[k], stripes[k + 1]} == {device["s"], device["d"]}, (name, stripes[k:k + 2])
                assert width == pytest.approx(device["w"] / device["ng"]) and length == device["l"]
                found[name] = found.get(name, 0) + 1
        counts.append(found)
    return counts


# equal finger widths share diffusion, unequal ones take pcells of two fingers
@pytest.mark.parametrize("fingers, width, count", [((40, 80), 1.0, 2), ((80, 40), 1.0, 2), ((40, 80), 2.0, 4)])
def test_split_group_keeps_fingers_and_nets(tmp_path, fingers, width, count):
    devices = {"ma": mos("ma", w=float(fingers[0]), ng=fingers[0], d="y", g="a"),
               "mb": mos("mb", w=width * fingers[1], ng=fingers[1], d="z", g="a")}
    counts = fingers_and_nets(planned(tmp_path, devices, [[["ma", "mb"]]]), devices)
    assert counts == [{"ma": fingers[0] // count, "mb": fingers[1] // count}] * count


def test_split_device_keeps_fingers_and_nets(tmp_path):
    devices = {"mz": mos("mz", w=75.0, ng=75, d="z", g="a"), "my": mos("my", w=4.0, ng=4, d="y", g="b")}
    counts = fingers_and_nets(planned(tmp_path, devices, [[["mz"], ["my"]]]), devices)
    assert counts == [{"mz": 38}, {"mz": 37, "my": 4}]


# bias cell

def test_bias_sizes_toml_builds(tmp_path):
    with open(ROOT / "sizes.toml", "rb") as handle:
        section = tomllib.load(handle)["bias"]
    found = built(tmp_path, ROOT / "sizes.toml", section["ports"], "bias")

    cells = [item["cell"] for item in found["instances"]]
    assert {"nmos", "pmos", "ptap1", "ntap1"} <= set(cells)
    assert found["nwell"]
    assert cells.count("rppd") == len(section["resistor"])
    assert len(found["gates"]) >= sum(device["ng"] for device in section["device"])
    for kind in TAPS:
        assert all(right - left <= ROW_LENGTH + 1e-6 for left, right in rows_of(found, kind))
    strips = max(item["box"][2] for item in found["instances"] if item["cell"] == "rppd")
    assert min(x for text, layer, datatype, x, y in found["labels"] if layer == METAL3) > strips


# the plan of layout/bias.py for a sizes file, as lib.plan_rows gives its rows to draw_row
PLAN_CHECK = """
import json
import sys
sys.path.insert(0, layout_dir)
import bias
import lib
ports, devices, parts = lib.read_sizes(sizes, "bias")
plan = bias.placeable(bias.PLAN, devices)
rows, named = {}, []
for kind, rail in (('nmos', 'vss'), ('pmos', 'vdd')):
    groups = [[[name for name in group if name in devices] for group in planned] for planned in plan[kind]]
    named += [name for planned in groups for group in planned for name in group]
    rows[kind] = [[[segment.fingers, segment.stripes, segment.width, segment.length] for segment in row.segments]
                  for row in lib.plan_rows(kind, groups, devices, rail)]
print(json.dumps({'rows': rows, 'named': named}))
"""


def bias_rows(tmp_path, sizes):
    script = tmp_path / "plan.py"
    script.write_text(PLAN_CHECK)
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"layout_dir={ROOT / 'layout'}",
                           "-rd", f"sizes={sizes}"], capture_output=True, text=True, env=environment(tmp_path),
                          cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout, json.loads(done.stdout.strip().split("\n")[-1])


# every device of sizes.toml planned once, with all its fingers, and each core pair in one row
def test_bias_plan_keeps_the_core_pairs(tmp_path):
    with open(ROOT / "sizes.toml", "rb") as handle:
        section = tomllib.load(handle)["bias"]
    _, found = bias_rows(tmp_path, ROOT / "sizes.toml")
    assert sorted(found["named"]) == sorted(device["name"] for device in section["device"])

    for kind, rail, pair in (("nmos", "vss", ("mna", "mnb")), ("pmos", "vdd", ("mpa", "mpb"))):
        devices = {device["name"]: device for device in section["device"] if device["kind"] == kind}
        counts = fingers_and_nets(found["rows"][kind], devices, rail)
        for name, device in devices.items():
            assert sum(row.get(name, 0) for row in counts) == device["ng"], name
        assert any(all(name in row for name in pair) for row in counts), counts


# 0.3 um and 2.38 um a finger at l = 2 um: 16 fingers fill 38.38 um, 17 need 40.76 um and share no factor, so
# the mirror is then placed device by device
@pytest.mark.parametrize("fingers, together", [(15, True), (16, False)])
def test_bias_group_that_fits_no_row_is_placed_apart(tmp_path, fingers, together):
    devices = [mos("mit", w=2.0 * fingers, ng=fingers, l=2.0, d="itune", g="itune"),
               mos("mits", w=2.0, ng=1, l=2.0, d="vtail", g="itune")]
    sizes = write_sizes(tmp_path / "sizes.toml", ["vss", "itune", "vtail"], devices, (), "bias")
    output, found = bias_rows(tmp_path, sizes)
    rows = found["rows"]["nmos"]
    assert ("placed device by device" in output) != together
    shared = [row for row in rows if {"mit", "mits"} <= {name for segment in row for name in segment[0]}]
    assert bool(shared) == together


def test_bias_missing_section_fails(tmp_path):
    failed(tmp_path, CASES / "sizes_2um.toml", "no [bias] section", "bias")


def test_bias_garbled_sizes_file_fails(tmp_path):
    failed(tmp_path, CASES / "layout_garbled.toml", "TOMLDecodeError", "bias")


@pytest.mark.parametrize("table, field", [("device", "ng"), ("resistor", "m")])
def test_bias_missing_field_fails(tmp_path, table, field):
    device, part = mos("mz"), rppd("ra")
    del (device if table == "device" else part)[field]
    sizes = write_sizes(tmp_path / "sizes.toml", ["vss", "a", "z"], [device], [part], "bias")
    failed(tmp_path, sizes, f"has no {field}", "bias")


# a net that only two strips use joins them directly and takes no column; a strip on a supply gets one
CHAIN_CHECK = """
import json
import sys
sys.path.insert(0, layout_dir)
import lib
devices, parts, ports = json.loads(devices), json.loads(parts), json.loads(ports)
joined = lib.chain_nets(devices, parts, ports)
order = [part['name'] for part in lib.chained(parts, joined)]
nets = None
if output:
    layout = lib.new_layout()
    _, nets, _ = lib.build(layout.create_cell('bias'), devices, {}, ports, parts)
    layout.write(output)
print(json.dumps({'joined': sorted(joined), 'order': order, 'nets': nets}))
"""


def chains(tmp_path, devices, parts, ports, output=""):
    script = tmp_path / "chains.py"
    script.write_text(CHAIN_CHECK)
    arguments = {"layout_dir": ROOT / "layout", "devices": json.dumps({item["name"]: item for item in devices}),
                 "parts": json.dumps(parts), "ports": json.dumps(ports), "output": output}
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in arguments.items():
        command += ["-rd", f"{key}={value}"]
    done = subprocess.run(command, capture_output=True, text=True, env=environment(tmp_path), cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(done.stdout.strip().split("\n")[-1])


def test_chains_are_ordered_and_joined(tmp_path):
    devices = [mos("mz", d="z", g="g")]
    parts = [rppd("rb1", p="a", m="rb_1"), rppd("rt2", p="rt_1", m="rt_2"), rppd("rx", p="z", m="g"),
             rppd("rt1", p="vss", m="rt_1"), rppd("rb2", p="rb_1", m="vss"), rppd("rt3", p="rt_2", m="z")]
    found = chains(tmp_path, devices, parts, ["vss", "a", "z"])
    assert found["joined"] == ["rb_1", "rt_1", "rt_2"]
    order = found["order"]
    assert order[:2] in (["rb1", "rb2"], ["rb2", "rb1"])
    assert order[2:5] in (["rt1", "rt2", "rt3"], ["rt3", "rt2", "rt1"])
    assert order[5] == "rx"


# 40 fingers of 0.13 um give a ring of about 23 um, which the 40 um strip overreaches and the 5 um strip does
# not; the strips differ in length in both orders, so that either end of a jumper is the outer one
@pytest.mark.parametrize("lengths", [(5.0, 10.0), (40.0, 10.0)])
def test_chain_joins_and_columns_clear_the_strips(tmp_path, lengths):
    ports = ["vdd", "vss", "a", "z"]
    devices = [mos("mn", ng=40, w=40.0, d="z", g="a"), mos("mp", "pmos", d="z", g="a")]
    parts = [rppd("r1", p="vdd", m="r_1", l=lengths[0]), rppd("r2", p="r_1", m="r_2", l=lengths[1]),
             rppd("r3", p="r_2", m="a", l=lengths[0])]
    output = tmp_path / "chain.gds"
    joined = chains(tmp_path, devices, parts, ports, str(output))
    assert joined["joined"] == ["r_1", "r_2"]
    assert "r_1" not in joined["nets"] and "r_2" not in joined["nets"]
    assert "vdd" in joined["nets"]

    found = read_back(tmp_path, output)
    check(found, ports, "bias")
    strips = [item["box"] for item in found["instances"] if item["cell"] == "rppd"]
    rings = [item["box"] for item in found["instances"] if item["cell"] in TAPS.values()]
    columns = [x for text, layer, datatype, x, y in found["labels"] if layer == METAL3]
    assert len(strips) == 3
    assert (max(box[2] for box in strips) > max(box[2] for box in rings)) == (max(lengths) > 20)
    assert min(columns) > max(box[2] for box in strips + rings)
