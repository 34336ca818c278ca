import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hatchsize import lookup, spice, tables
from hatchsize.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "tables"
MANIFEST = TABLES / "manifest.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# threshold and ID/W of one 2 um finger at L = 0.5 um, |VGS| = |VDS| = 0.6 V, VSB = 0, from ngspice operating
# points of each device at each corner. The two devices differ by 77 mV or more in threshold and by a factor of
# 2.6 or more in ID/W at every corner, so an exchange of their arrays fails
EXPECTED = {
    "tt": {"nmos": (0.2862, 31.71e-6), "pmos": (0.3639, 4.916e-6)},
    "ss_hot": {"nmos": (0.2661, 22.08e-6), "pmos": (0.3489, 4.250e-6)},
    "ff_cold": {"nmos": (0.2772, 46.66e-6), "pmos": (0.3478, 7.021e-6)},
    "ss_cold": {"nmos": (0.3743, 21.59e-6), "pmos": (0.4397, 2.895e-6)},
    "ff_hot": {"nmos": (0.1681, 37.88e-6), "pmos": (0.2557, 8.202e-6)},
}
PROCESS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40), "ss_cold": ("ss", -40),
           "ff_hot": ("ff", 125)}
COMPARED = ("id_w", "gm_id", "gm_gds", "ft", "vth", "vdsat", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "cjd_w")


def device_faults(path, corner):
    """the threshold and ID/W of each device in a table file against the values expected for that device"""
    faults = []
    with np.load(path, allow_pickle=False) as data:
        axis = {name: list(np.round(data[name], 6)) for name in ("length", "vsb", "vds", "vgs")}
        point = (axis["length"].index(0.5), axis["vsb"].index(0.0), axis["vds"].index(0.6), axis["vgs"].index(0.6))
        quantities = list(data["quantities"])
        width = json.loads(str(data["meta"]))["unit_width_um"]
        for device, (vth, id_w) in EXPECTED[corner].items():
            values = data[device][point]
            found_vth = values[quantities.index("vth")]
            found_id_w = values[quantities.index("ids")] / width
            if abs(found_vth - vth) > 0.01:
                faults.append(f"{corner} {device}: threshold {found_vth:.4f} V, expected {vth:.4f} V")
            if abs(found_id_w / id_w - 1) > 0.05:
                faults.append(f"{corner} {device}: ID/W {found_id_w:.4g} A/um, expected {id_w:.4g} A/um")
    return faults


def operating_point(folder, device, corner, length, vgs, vds, vsb, fingers=1):
    """ngspice operating point of one device, per width as the lookup gives it"""
    process, temp = PROCESS[corner]
    sign = -1 if device == "pmos" else 1
    width = fingers * tables.UNIT_WIDTH
    saved = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss")
    deck = ["* one device", f"vg g 0 {sign * vgs:.9g}", f"vd d 0 {sign * vds:.9g}", f"vb b 0 {-sign * vsb:.9g}",
            f"x1 d g 0 b sg13_lv_{device} w={width:g}u l={length:g}u ng={fingers}",
            f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", ".control", "op"]
    deck += [f"print @n.x1.nsg13_lv_{device}[{name}]" for name in saved]
    deck += [".endc", ".end", ""]
    log = spice.run(folder, "op", "\n".join(deck), "the operating point")
    value = {}
    for line in log.split("\n"):
        if match := re.fullmatch(r"\s*@n\.x1\.\w+\[(\w+)\]\s*=\s*(\S+)\s*", line):
            value[match[1]] = float(match[2])
    assert set(saved) <= set(value), log[-2000:]
    gate = value["cgg"] + value["cgsol"] + value["cgdol"]
    return {
        "id_w": value["ids"] / width,
        "gm_id": value["gm"] / value["ids"],
        "gm_gds": value["gm"] / value["gds"],
        "ft": value["gm"] / (2 * math.pi * gate),
        "vth": value["vth"],
        "vdsat": value["vdss"],
        "cgg_w": gate / width,
        "cgs_w": (value["cgs"] + value["cgsol"]) / width,
        "cgd_w": (value["cgd"] + value["cgdol"]) / width,
        "cdd_w": (value["cdd"] + value["cgdol"]) / width,
        "cjd_w": value["cjd"] / width,
    }


def differences(table, direct, limit):
    return [f"{key}: table {table[key]:.5g}, ngspice {direct[key]:.5g}" for key in COMPARED
            if abs(table[key] / direct[key] - 1) > limit]


# built tables

@pytest.mark.parametrize("corner", EXPECTED)
def test_each_device_holds_its_own_data(corner):
    assert device_faults(TABLES / f"{corner}.npz", corner) == []


def test_exchanged_devices_are_caught(tmp_path):
    with np.load(TABLES / "tt.npz", allow_pickle=False) as data:
        content = {key: data[key] for key in data.files}
    content["nmos"], content["pmos"] = content["pmos"], content["nmos"]
    np.savez_compressed(tmp_path / "tt.npz", **content)
    faults = device_faults(tmp_path / "tt.npz", "tt")
    assert any("nmos: threshold" in fault for fault in faults)
    assert any("pmos: ID/W" in fault for fault in faults)
    # the lookup trusts the data and answers with the exchanged device
    answer = lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)
    assert answer["vth"] == pytest.approx(EXPECTED["tt"]["pmos"][0], abs=1e-3)


@pytest.mark.parametrize("corner", EXPECTED)
def test_tables_are_from_this_kit_and_generator(corner):
    with np.load(TABLES / f"{corner}.npz", allow_pickle=False) as data:
        meta = json.loads(str(data["meta"]))
        size = (TABLES / f"{corner}.npz").stat().st_size
    process, temp = PROCESS[corner]
    assert meta["generator"] == "hatchsize.tables" and meta["kit"] == "ihp-sg13g2"
    assert (meta["process"], meta["temp"]) == (process, temp)
    assert meta["model_files"] == tables.model_files(KIT), "the kit's models changed"
    deck = tables.deck(process, temp)
    assert meta["deck_sha256"] == tables.hashlib.sha256(deck.encode()).hexdigest()
    assert size < 5e6


def test_two_builds_are_equal(tmp_path):
    corner = tables.corners()["tt"]
    path = tables.make("tt", corner, out=tmp_path / "tables", runs=tmp_path / "runs")
    with np.load(path, allow_pickle=False) as made, np.load(TABLES / "tt.npz", allow_pickle=False) as built:
        assert made.files == built.files
        for key in made.files:
            assert np.array_equal(made[key], built[key]), key


def test_writer_that_exchanges_the_devices_builds_and_is_caught(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "hatchsize", copy / "hatchsize", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("tables/manifest.toml", "signoff/cddita.limits.toml"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "swapped_writer.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # the copy's package comes first on the path, and its build passes the manifest check
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "hatchsize", "tables", "--corner", "tt", "--out", str(out)], cwd=copy,
                          capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stderr
    assert lookup.Table(out / "tt.npz", "tt").meta == lookup.load("tt").meta

    faults = device_faults(out / "tt.npz", "tt")
    assert any("nmos: threshold" in fault for fault in faults)
    assert any("pmos: ID/W" in fault for fault in faults)
    answer = lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=out)
    assert answer["vth"] == pytest.approx(EXPECTED["tt"]["pmos"][0], abs=1e-3)


# manifest of the table inputs

def copy_kit(tmp_path, monkeypatch):
    """the kit's files that the manifest names, under a PDK_ROOT of their own"""
    source = KIT / "libs.tech" / "ngspice"
    target = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in tables.read_manifest(MANIFEST)["files"]:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return target


def test_manifest_is_what_the_command_writes(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hatchsize", "tables", "--write-manifest", "--manifest",
                           str(tmp_path / "manifest.toml")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "manifest.toml").read_text() == MANIFEST.read_text()


def test_matching_inputs_pass(tmp_path, monkeypatch):
    recorded = tables.check_inputs()
    assert sorted(recorded["decks"]) == sorted(tables.corners())
    assert {"osdi/psp103.osdi", "osdi/psp103_nqs.osdi", "osdi/r3_cmc.osdi", "osdi/mosvar.osdi"} <= set(recorded["files"])
    copy_kit(tmp_path, monkeypatch)
    assert tables.check_inputs() == recorded


def test_osdi_binaries_are_read_from_the_spiceinit():
    assert tables.osdi_files(KIT) == ["osdi/psp103.osdi", "osdi/psp103_nqs.osdi", "osdi/r3_cmc.osdi",
                                      "osdi/mosvar.osdi"]


@pytest.mark.parametrize("name", ["models/cornerMOSlv.lib", "models/sg13g2_moslv_mod.lib",
                                  "models/sg13g2_moslv_parm.lib", "osdi/psp103.osdi", "osdi/r3_cmc.osdi",
                                  ".spiceinit"])
def test_changed_kit_file_is_named(tmp_path, monkeypatch, name):
    kit = copy_kit(tmp_path, monkeypatch)
    with open(kit / name, "ab") as handle:
        handle.write(b"\n* changed\n")
    with pytest.raises(TableError, match=re.escape(f"{kit / name} differs")) as caught:
        tables.check_inputs()
    assert str(caught.value).count(" differs") == 1
    # refused before any run
    with pytest.raises(TableError, match=re.escape(f"{kit / name} differs")):
        tables.make_all(out=tmp_path / "tables", runs=tmp_path / "runs")
    assert not (tmp_path / "tables").exists() and not (tmp_path / "runs").exists()


def test_missing_osdi_binary_is_named(tmp_path, monkeypatch):
    kit = copy_kit(tmp_path, monkeypatch)
    (kit / "osdi" / "mosvar.osdi").unlink()
    with pytest.raises(TableError, match=re.escape(f"it loads {kit / 'osdi' / 'mosvar.osdi'}, which is missing")):
        tables.check_inputs()


def test_osdi_binary_added_to_the_spiceinit_is_named(tmp_path, monkeypatch):
    kit = copy_kit(tmp_path, monkeypatch)
    shutil.copy(kit / "osdi" / "r3_cmc.osdi", kit / "osdi" / "extra.osdi")
    with open(kit / ".spiceinit", "a") as handle:
        handle.write("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/extra.osdi'\n")
    with pytest.raises(TableError, match=re.escape(f"{kit / '.spiceinit'} differs; {kit / 'osdi' / 'extra.osdi'} "
                                                    "is not in it")):
        tables.check_inputs()


def test_changed_deck_is_named(tmp_path, monkeypatch):
    original = tables.deck

    def changed(process, temp):
        text = original(process, temp)
        return text.replace(".temp 125", ".temp 126") if process == "ss" else text

    monkeypatch.setattr(tables, "deck", changed)
    with pytest.raises(TableError, match="the table deck of corner ss_hot differs \\("):
        tables.check_inputs()
    tables.check_inputs(["tt", "ss_cold", "ff_cold"])
    with pytest.raises(TableError, match="the table deck of corner ss_hot differs"):
        tables.make_all(["ss_hot"], out=tmp_path / "tables", runs=tmp_path / "runs")
    assert not (tmp_path / "tables").exists()


def test_missing_manifest_fails(tmp_path):
    with pytest.raises(TableError, match="no manifest of the table inputs"):
        tables.make_all(out=tmp_path / "tables", manifest=tmp_path / "manifest.toml")
    done = subprocess.run([sys.executable, "-m", "hatchsize", "tables", "--manifest", str(tmp_path / "manifest.toml"),
                           "--out", str(tmp_path / "tables")], capture_output=True, text=True)
    assert done.returncode == 1 and "manifest.toml: no manifest" in done.stderr
    assert not (tmp_path / "tables").exists()


@pytest.mark.parametrize("change, message", [
    (None, "garbled manifest \\("),
    (('kit = "ihp-sg13g2"\n', ""), "garbled manifest, no kit"),
    (("[decks]", "[corners]"), "garbled manifest, no \\[decks\\]"),
    (('"osdi/psp103.osdi" = "a', '"osdi/psp103.osdi" = "'), "files entry 'osdi/psp103.osdi' is not a SHA-256"),
    (("tt = ", "tt = 1\n# "), "decks entry 'tt' is not a SHA-256"),
    (('kit = "ihp-sg13g2"', 'kit = "nokit"'), "a manifest of kit 'nokit'"),
])
def test_garbled_manifest_fails(tmp_path, change, message):
    if change is None:
        manifest = CASES / "manifest_garbled.toml"
    else:
        text = MANIFEST.read_text()
        assert change[0] in text
        manifest = tmp_path / "manifest.toml"
        manifest.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(TableError, match=message):
        tables.check_inputs(manifest=manifest)
    with pytest.raises(TableError, match=message):
        lookup.load("tt", str(TABLES), manifest=manifest)


@pytest.mark.parametrize("change, message", [
    (("model_files", "osdi/psp103.osdi"), "made with another osdi/psp103.osdi than"),
    (("model_files", ".spiceinit"), "made with another .spiceinit than"),
    (("deck_sha256", None), "made with another table deck than"),
])
def test_table_from_other_inputs_is_refused(tmp_path, change, message):
    with np.load(TABLES / "tt.npz", allow_pickle=False) as data:
        content = {key: data[key] for key in data.files}
    meta = json.loads(str(content["meta"]))
    if change[0] == "model_files":
        meta["model_files"][change[1]]["sha256"] = "0" * 64
    else:
        meta["deck_sha256"] = "0" * 64
    content["meta"] = np.array(json.dumps(meta, sort_keys=True))
    np.savez_compressed(tmp_path / "tt.npz", **content)
    with pytest.raises(TableError, match=re.escape(f"{tmp_path / 'tt.npz'}: ") + message):
        lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)


def test_table_is_refused_once_the_kit_differs_from_the_manifest(tmp_path, monkeypatch):
    shutil.copy(TABLES / "tt.npz", tmp_path / "tt.npz")
    kit = copy_kit(tmp_path, monkeypatch)
    assert lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)["vth"] > 0
    with open(kit / "models" / "sg13g2_moslv_parm.lib", "a") as handle:
        handle.write("* changed\n")
    lookup.load.cache_clear()
    lookup.inputs.cache_clear()
    with pytest.raises(TableError, match=re.escape(f"{kit / 'models' / 'sg13g2_moslv_parm.lib'} differs")):
        lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)


# lookup against ngspice

@pytest.mark.parametrize("device, corner, length, vds, vsb, given", [
    ("nmos", "tt", 0.6, 0.45, 0.3, {"gm_id": 15.0}),
    ("pmos", "ff_cold", 2.5, 0.7, 0.0, {"gm_id": 8.0}),
    ("nmos", "ff_cold", 0.26, 0.8, 0.0, {"id_w": 20e-6}),
    # triode, and between the two shortest lengths
    ("nmos", "tt", 0.5, 0.06, 0.0, {"gm_id": 12.0}),
    ("pmos", "tt", 1.0, 0.1, 0.2, {"gm_id": 20.0}),
    ("nmos", "tt", 0.15, 0.6, 0.0, {"gm_id": 14.0}),
])
def test_lookup_agrees_with_an_operating_point(tmp_path, device, corner, length, vds, vsb, given):
    table = lookup.lookup(device, corner, length, vds, vsb, **given)
    direct = operating_point(tmp_path, device, corner, length, table["vgs"], vds, vsb)
    assert differences(table, direct, 0.02) == []
    key, value = next(iter(given.items()))
    assert direct[key] == pytest.approx(value, rel=0.02)


@pytest.mark.parametrize("device, length", [("nmos", 0.13), ("pmos", 0.5)])
def test_ten_fingers_match_ten_times_the_table(tmp_path, device, length):
    table = lookup.lookup(device, "tt", length, 0.6, 0.2, gm_id=12.0, fingers=10)
    direct = operating_point(tmp_path, device, "tt", length, table["vgs"], 0.6, 0.2, fingers=10)
    assert differences(table, direct, 0.02) == []


def test_single_finger_overlap_does_not_scale(tmp_path):
    # the fixed overlap of one finger, taken ten times, puts the gate capacitance far off at L = 0.13 um
    single = lookup.lookup("nmos", "tt", 0.13, 0.6, 0.2, gm_id=12.0)
    direct = operating_point(tmp_path, "nmos", "tt", 0.13, single["vgs"], 0.6, 0.2, fingers=10)
    assert single["cgg_w"] / direct["cgg_w"] > 1.2


def test_ft_agrees_with_the_current_gain(tmp_path):
    # an AC run with the gate driven and the drain held. The drain also takes a capacitive current, so the
    # current gain falls to one at gm / (2 pi sqrt(Cg^2 - Cd^2)), about 8 % above gm / (2 pi Cgg) here; both
    # capacitive currents are read from the same run at 10 MHz
    table = lookup.lookup("nmos", "tt", 0.5, 0.6, 0.0, gm_id=10.0, fingers=4)
    deck = "\n".join([
        "* current gain", f"vg g 0 dc {table['vgs']:.9g} ac 1", "vd d 0 0.6",
        "x1 d g 0 0 sg13_lv_nmos w=8u l=0.5u ng=4", ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".control",
        "ac dec 100 1e6 1e12", "let gain = abs(i(vd) / i(vg))", "meas ac ft when gain = 1",
        "let gate = imag(i(vg))", "let drain = imag(i(vd))", "meas ac cg find gate at=1e7",
        "meas ac cd find drain at=1e7", ".endc", ".end", ""])
    log = spice.run(tmp_path, "ft", deck, "the current gain run")
    found = {name: float(value) for name, value in re.findall(r"(?m)^\s*(ft|cg|cd)\s*=\s*(\S+)", log)}
    assert set(found) == {"ft", "cg", "cd"}, log[-2000:]
    unity = found["ft"] * math.sqrt(1 - (found["cd"] / found["cg"]) ** 2)
    assert found["ft"] / table["ft"] > 1.04
    assert table["ft"] == pytest.approx(unity, rel=0.02)
    assert table["cgg_w"] * 8 * 2 * math.pi * 1e7 == pytest.approx(abs(found["cg"]), rel=0.02)


# edges

EDGES = {"l": (0.13, 4.0), "vds": (0.04, 1.32), "vsb": (0.0, 0.6), "vgs": (0.0, 1.32)}
POINT = {"l": 0.5, "vds": 0.6, "vsb": 0.2, "vgs": 0.5}


def ask(device="nmos", **point):
    values = dict(POINT, **point)
    return lookup.lookup(device, "tt", values["l"], values["vds"], values["vsb"], vgs=values["vgs"])


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("name", EDGES)
def test_points_just_outside_each_edge_are_refused(device, name):
    low, high = EDGES[name]
    for inside, outside in ((low + 1e-3, low - 1e-3), (high - 1e-3, high + 1e-3)):
        assert ask(device, **{name: inside})["id_w"] > 0
        with pytest.raises(TableError, match=f"{name} = .* is outside the tt table"):
            ask(device, **{name: outside})


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_id_and_id_w_outside_the_curve_are_refused(device):
    table = lookup.load("tt", str(TABLES))
    spline = table.curve(device, 0.5, 0.6, 0.2)
    fine = np.linspace(0, 1.32, lookup.FINE)
    gm_id = spline(fine)[:, lookup.COLUMNS.index("gm_id")]
    log_idw = spline(fine)[:, lookup.COLUMNS.index("log_idw")]
    largest, smallest = gm_id.max(), gm_id[-1]
    assert lookup.lookup(device, "tt", 0.5, 0.6, 0.2, gm_id=largest * 0.999)["gm_id"] > 0
    assert lookup.lookup(device, "tt", 0.5, 0.6, 0.2, gm_id=smallest * 1.001)["vgs"] < 1.32
    for outside in (largest * 1.001, smallest * 0.999):
        with pytest.raises(TableError, match="gm_id = .* is outside the tt table at this point"):
            lookup.lookup(device, "tt", 0.5, 0.6, 0.2, gm_id=outside)
    low, high = math.exp(log_idw[0]), math.exp(log_idw[-1])
    assert lookup.lookup(device, "tt", 0.5, 0.6, 0.2, id_w=low * 1.001)["vgs"] > 0
    assert lookup.lookup(device, "tt", 0.5, 0.6, 0.2, id_w=high * 0.999)["vgs"] < 1.32
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(TableError, match="id_w = .* is outside the tt table at this point"):
            lookup.lookup(device, "tt", 0.5, 0.6, 0.2, id_w=outside)


def test_lookup_at_a_table_point_returns_the_stored_values():
    with np.load(TABLES / "ss_hot.npz", allow_pickle=False) as data:
        stored = dict(zip(data["quantities"], data["pmos"][8, 2, 15, 12].astype(float)))
        point = (data["length"][8], data["vsb"][2], data["vds"][15], data["vgs"][12])
    length, vsb, vds, vgs = point
    answer = lookup.lookup("pmos", "ss_hot", length, vds, vsb, vgs=vgs)
    assert answer["id_w"] == pytest.approx(stored["ids"] / tables.UNIT_WIDTH, rel=1e-5)
    assert answer["gm_id"] == pytest.approx(stored["gm"] / stored["ids"], rel=1e-5)
    assert answer["vth"] == pytest.approx(stored["vth"], rel=1e-5)


# refusals

def test_missing_corner_is_refused():
    with pytest.raises(TableError, match="no table for corner 'nocorner'"):
        lookup.lookup("nmos", "nocorner", 0.5, 0.6, vgs=0.6)


def test_unknown_device_is_refused():
    with pytest.raises(TableError, match="unknown device 'nfet'"):
        lookup.lookup("nfet", "tt", 0.5, 0.6, vgs=0.6)


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(TableError, match="not for kit 'nokit'"):
        lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, kit="nokit")
    with pytest.raises(TableError, match="not for kit 'nokit'"):
        tables.make_all(["tt"], kit="nokit", out=tmp_path)
    done = subprocess.run([sys.executable, "-m", "hatchsize", "tables", "--kit", "nokit", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "nokit" in done.stderr
    assert not list(tmp_path.iterdir())


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="no kit ihp-sg13g2 under"):
        tables.make_all(["tt"], out=tmp_path / "tables")


def test_garbled_table_is_refused(tmp_path):
    shutil.copy(CASES / "table_garbled.npz", tmp_path / "tt.npz")
    with pytest.raises(TableError, match="garbled or truncated table file"):
        lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)


def test_truncated_table_is_refused(tmp_path):
    (tmp_path / "tt.npz").write_bytes((TABLES / "tt.npz").read_bytes()[:65536])
    with pytest.raises(TableError, match="garbled or truncated table file"):
        lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)


def test_table_of_another_corner_is_refused(tmp_path):
    shutil.copy(TABLES / "tt.npz", tmp_path / "ss_hot.npz")
    with pytest.raises(TableError, match="a table of corner 'tt', not of 'ss_hot'"):
        lookup.lookup("nmos", "ss_hot", 0.5, 0.6, vgs=0.6, folder=tmp_path)


def test_table_without_a_device_is_refused(tmp_path):
    with np.load(TABLES / "tt.npz", allow_pickle=False) as data:
        content = {key: data[key] for key in data.files if key != "pmos"}
    np.savez_compressed(tmp_path / "tt.npz", **content)
    with pytest.raises(TableError, match="garbled table file, no pmos"):
        lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)


def test_table_with_a_cut_array_is_refused(tmp_path):
    with np.load(TABLES / "tt.npz", allow_pickle=False) as data:
        content = {key: data[key] for key in data.files}
    content["nmos"] = content["nmos"][:, :, :, :-1]
    np.savez_compressed(tmp_path / "tt.npz", **content)
    with pytest.raises(TableError, match="nmos has shape"):
        lookup.lookup("pmos", "tt", 0.5, 0.6, vgs=0.6, folder=tmp_path)


def test_lookup_needs_exactly_one_given_value():
    with pytest.raises(TableError, match="exactly one"):
        lookup.lookup("nmos", "tt", 0.5, 0.6)
    with pytest.raises(TableError, match="exactly one"):
        lookup.lookup("nmos", "tt", 0.5, 0.6, gm_id=12, vgs=0.5)
    with pytest.raises(TableError, match="whole number"):
        lookup.lookup("nmos", "tt", 0.5, 0.6, vgs=0.5, fingers=0)


# sweep output

def test_garbled_sweep_output_is_refused():
    with pytest.raises(TableError, match="unparsed line 3"):
        tables.read_columns(CASES / "tables_sweep_garbled.txt")
    with pytest.raises(TableError, match="line 3 has 2 fields, expected 3"):
        tables.read_columns(CASES / "tables_sweep_short.txt")
    with pytest.raises(TableError, match="no sweep output"):
        tables.read_columns(CASES / "no_such_sweep.txt")


def test_sweep_without_every_point_or_column_is_refused():
    points = len(tables.grid())
    scale = np.tile(tables.grid(), points)
    with pytest.raises(TableError, match="the sweep has no column"):
        tables.assemble({"v-sweep": scale})
    with pytest.raises(TableError, match="the sweep has .* points, expected"):
        tables.assemble({"v-sweep": scale[:-1]})
    with pytest.raises(TableError, match="not the table's VDS grid"):
        tables.assemble({"v-sweep": scale[::-1].copy()})


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(TableError, match="no corner nocorner"):
        tables.make_all(["nocorner"], out=tmp_path)
    with pytest.raises(TableError, match="cannot read the corners"):
        tables.corners(CASES / "no_such_limits.toml")


# finger width study

def test_finger_study_agrees_with_the_doc(tmp_path):
    text = (ROOT / "doc" / "tables.md").read_text()
    rows = re.findall(r"(?m)^\| ([\d.]+) \| ([\d./ ]+) \| ([\d./ ]+) \|$", text)
    written = {}
    for width, nmos, pmos in rows:
        for device, values in (("nmos", nmos), ("pmos", pmos)):
            for length, value in zip(tables.STUDY_LENGTHS, values.split(" / ")):
                written[device, length, float(width)] = float(value)
    assert len(written) == 2 * len(tables.STUDY_LENGTHS) * len(tables.STUDY_WIDTHS)
    for row in tables.finger_study(tmp_path):
        assert row["vth"] * 1e3 == pytest.approx(written[row["device"], row["l"], row["w"]], abs=0.06)


def test_garbled_finger_study_output_is_refused():
    good = "study begin\n@n.x0.nsg13_lv_nmos[vth] = 4.5e-01\n@n.x0.nsg13_lv_nmos[ids] = 4.2e-05\nstudy end\n"
    assert tables.parse_study(good, 1)[0] == {"vth": 0.45, "ids": 4.2e-05}
    with pytest.raises(TableError, match="unparsed line"):
        tables.parse_study(good.replace("4.5e-01", "4.5e-01 V"), 1)
    with pytest.raises(TableError, match="unparsed line"):
        tables.parse_study(good.replace("4.5e-01", "four"), 1)
    with pytest.raises(TableError, match="too few values"):
        tables.parse_study(good, 2)
    with pytest.raises(TableError, match="did not reach its end"):
        tables.parse_study(good.replace("study end", ""), 1)


# command line

def test_lookup_command_prints_the_point():
    done = subprocess.run([sys.executable, "-m", "hatchsize", "lookup", "pmos", "--corner", "ss_cold", "--l", "1",
                           "--vds", "0.4", "--vsb", "0.2", "--gm-id", "14", "--fingers", "6"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^gm/ID\s+14 1/V$", done.stdout)
    assert re.search(r"(?m)^fT\s+\S+ GHz$", done.stdout)
    refused = subprocess.run([sys.executable, "-m", "hatchsize", "lookup", "pmos", "--l", "5", "--vds", "0.4",
                              "--vgs", "0.5"], capture_output=True, text=True)
    assert refused.returncode == 1 and "l = 5 is outside the tt table" in refused.stderr


def test_plot_is_written(tmp_path):
    out = tmp_path / "gm_id.png"
    done = subprocess.run([sys.executable, "-m", "hatchsize", "plot", "--out", str(out)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
