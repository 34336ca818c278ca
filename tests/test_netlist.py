import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech"
FIGURES = ("alpha_p", "alpha_n", "track_err_p", "track_err_n", "bw_p_mhz", "bw_n_mhz", "idd_ua")

# ideal cells: Ip - 0.9 In into node a, and 100 uA from vdd besides the reference
IDEAL_INPUTS = """\
.subckt cdu vdd vss ib1 vb p n z
vsp p vss 0
vsn n vss 0
vref vdd ib1 0
rload vdd vss 12k
fp vss a vsp 1
fn a vss vsn 0.9
ra a vss 1k
"""

# Iz = Ip - 0.9 In through one pole at 100 MHz
IDEAL_CDU = IDEAL_INPUTS + """\
ca a vss 1.5915494p
gz vss z a vss 1m
.ends
"""


def cdu():
    with open(ROOT / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)["cdu"]


def dump(section, cell="cdu"):
    """sizes.toml text for a cell's section."""

    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, list):
            return "[" + ", ".join(map(value, item)) + "]"
        if isinstance(item, dict):
            return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
        return repr(item)

    lines = [f"[{cell}]"]
    # the engine's predictions are tables of their own, which the generators do not read
    lines += [f"{key} = {value(item)}" for key, item in section.items()
              if key not in ("device", "resistor") and not (isinstance(item, list) and item and isinstance(item[0], dict))]
    for table in ("device", "resistor"):
        for device in section.get(table, []):
            lines += ["", f"[[{cell}.{table}]]", *(f"{key} = {value(item)}" for key, item in device.items())]
    return "\n".join(lines) + "\n"


def environment(tmp_path):
    return os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT), "HOME": str(tmp_path),
                         "XSCHEM_USER_LIBRARY_PATH": str(tmp_path)}


def generate(script, sizes, out):
    return subprocess.run([sys.executable, str(XSCHEM / script), "--sizes", str(sizes), "--out", str(out)],
                          capture_output=True, text=True)


def netlist(tmp_path, name, tcl=""):
    assert shutil.which("xschem"), "xschem is not installed"
    (tmp_path / ".xschem").mkdir(exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(KIT / "xschem" / "xschemrc"),
                           "--tcl", f"set undo_type memory; {tcl}", "-o", str(tmp_path), str(tmp_path / f"{name}.sch")],
                          capture_output=True, text=True, env=environment(tmp_path), cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / f"{name}.spice").read_text()
    assert "IS MISSING" not in text
    return text


def microns(word):
    match = re.fullmatch(r"([\d.eE+-]+)u", word)
    assert match, f"no size in um: {word}"
    return float(match[1])


def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx" and words[5:6] and words[5].startswith("sg13_lv_"):
            sizes = dict(word.split("=", 1) for word in words[6:])
            found[words[0][1:]] = {"nets": words[1:5], "model": words[5], "w": microns(sizes["w"]),
                                   "l": microns(sizes["l"]), "ng": int(sizes["ng"]), "m": sizes["m"]}
    return found


@pytest.fixture
def generated(tmp_path):
    sizes = tmp_path / "sizes.toml"
    shutil.copy(ROOT / "sizes.toml", sizes)
    for script in ("gen_cdu.py", "gen_bench.py"):
        done = generate(script, sizes, tmp_path)
        assert done.returncode == 0, done.stderr
    return tmp_path


def test_cell_netlist_holds_every_device(generated):
    text = netlist(generated, "cdu", "set top_is_subckt 1")
    section = cdu()
    assert re.search(rf"(?m)^\.subckt cdu {' '.join(section['ports'])}$", text)

    # poly resistors: terminals, body net and size
    for part in section["resistor"]:
        line = re.search(rf"(?m)^X{part['name']} (\S+) (\S+) (\S+) rppd w=(\S+) l=(\S+) m=1 b=0$", text)
        assert line, part["name"]
        assert [line[1], line[2], line[3]] == [part["p"], part["m"], part["b"]]
        assert (microns(line[4]), microns(line[5])) == pytest.approx((part["w"], part["l"]))

    found = devices(text)
    assert sorted(found) == sorted(device["name"] for device in section["device"])
    for device in section["device"]:
        one = found[device["name"]]
        assert one["nets"] == [device[terminal] for terminal in "dgsb"], device["name"]
        assert one["model"] == f"sg13_lv_{device['kind']}"
        assert one["w"] == pytest.approx(device["w"])
        assert one["l"] == pytest.approx(device["l"])
        assert one["ng"] == device["ng"]
        assert one["m"] == "1"


def test_generated_files_say_so(generated):
    for name in ("cdu.sch", "cdu.sym", "cdu_ac_tb.sch"):
        head = (generated / name).read_text().split("\n")[:10]
        assert any("generated by xschem/gen_" in line and "sizes.toml" in line for line in head), name


def test_bench_netlist(generated):
    text = netlist(generated, "cdu_ac_tb")
    section = cdu()
    size = {device["name"]: device for device in section["device"]}
    nets = {"vss": "0"}

    assert re.search(rf"(?m)^xdut {' '.join(nets.get(port, port) for port in section['ports'])} cdu$", text)
    # vb from a diode copy of m1p on vag; z held at the level of the source of a replica of the level-shifted
    # fvf, whose common-gate copy has a gate diode of its own and whose follower has a supply of its own
    found = devices(text)
    for name, copy, nets in (("MR", "m1p", ["vb", "vb", "vag", "0"]), ("MRR", "m1p", ["vr", "vr", "vag", "0"]),
                             ("M1R", "m1p", ["ar", "vr", "br", "0"]), ("M2R", "m2p", ["br", "gr", "0", "0"]),
                             ("MFR", "mfp", ["vrep", "ar", "gr", "0"])):
        assert found[name]["nets"] == nets, name
        assert found[name]["model"] == f"sg13_lv_{size[copy]['kind']}"
        assert (found[name]["w"], found[name]["l"], found[name]["ng"]) == \
            (size[copy]["w"], size[copy]["l"], size[copy]["ng"]), name

    # every bench current follows bias; the follower's is the sink's share of half the booster tail
    share = (size["msp"]["w"] / size["msp"]["l"]) / (size["mbl"]["w"] / size["mbl"]["l"]) \
        * size["mpt"]["w"] / size["mpr"]["w"] / 2
    for source, ratio in (("Ivb 0 vb", size["mpp"]["w"] / size["mpr"]["w"]),
                          ("Ivr 0 vr", size["mpp"]["w"] / size["mpr"]["w"]),
                          ("Iar 0 ar", size["mpp"]["w"] / size["mpr"]["w"]), ("Ifr gr 0", share)):
        found_ratio = re.search(rf"(?m)^{source} \{{([\d.]+)\*bias\*ib1\}}$", text)
        assert found_ratio and float(found_ratio[1]) == pytest.approx(ratio), source
    for line in ("Vdd vdd 0 {vdd}", "Vrep vrep 0 {vdd}", "Iref ib1 0 {bias*ib1}", "Vag vag 0 {vag}",
                 "Vhold zh 0 {vag}", "Vpz z zh 0", "Iinp 0 p dc 0 ac 1", "Iinn 0 n dc 0 ac 0",
                 f".param vdd=1.2 vag={section['vag']:g} ib1={section['ib1_ua']:g}u bias=1"):
        assert line in text.split("\n"), line
    assert not re.search(r"(?m)^E", text), "z must not be held by a controlled source"
    # the hold is set from the first operating point, before every analysis
    control = text.split(".control", 1)[1]
    assert control.index("alter @vhold[dc] = hold") < control.index("ac dec")
    assert not re.search(r"(?i)num_threads", text)


def test_bench_without_level_shift(tmp_path):
    """a plain fvf: the replica shunt device takes its gate from node A and no follower is copied"""
    section = cdu()
    names = {"mfp", "mfn", "msp", "msn"}
    section["device"] = [device for device in section["device"] if device["name"] not in names]
    for device in section["device"]:
        device["g"] = {"gp": "ap", "gn": "an"}.get(device["g"], device["g"])
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(dump(section))
    for script in ("gen_cdu.py", "gen_bench.py"):
        done = generate(script, sizes, tmp_path)
        assert done.returncode == 0, done.stderr
    text = netlist(tmp_path, "cdu_ac_tb")
    found = devices(text)
    assert found["M2R"]["nets"] == ["br", "ar", "0", "0"]
    assert "MFR" not in found
    assert not re.search(r"(?m)^(Vrep|Ifr) ", text)


def test_bench_refuses_a_follower_on_other_nets(tmp_path):
    section = cdu()
    for device in section["device"]:
        if device["name"] == "mfp":
            device["g"] = "an"
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(dump(section))
    done = generate("gen_bench.py", sizes, tmp_path)
    assert done.returncode != 0
    assert "mfp must follow" in done.stderr


def garbled(section, case):
    devices = section["device"]
    if case == "missing ng":
        del devices[0]["ng"]
    elif case == "unknown kind":
        devices[-1]["kind"] = "nfet"
    elif case == "zero width":
        devices[1]["w"] = 0
    elif case == "fractional fingers":
        devices[1]["ng"] = 1.5
    elif case == "repeated name":
        devices[2]["name"] = devices[0]["name"]
    elif case == "no ports":
        del section["ports"]
    elif case == "loose port":
        section["ports"].append("spare")
    elif case == "resistor without body":
        del section["resistor"][0]["b"]
    elif case == "unknown resistor kind":
        section["resistor"][0]["kind"] = "rpoly"
    elif case == "resistor named as a device":
        section["resistor"][0]["name"] = devices[0]["name"]
    return section


@pytest.mark.parametrize("case", ["missing ng", "unknown kind", "zero width", "fractional fingers", "repeated name",
                                  "no ports", "loose port", "resistor without body", "unknown resistor kind",
                                  "resistor named as a device"])
def test_garbled_sizes_fail(tmp_path, case):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(dump(garbled(cdu(), case)))
    done = generate("gen_cdu.py", sizes, tmp_path)
    assert done.returncode != 0
    assert "gen_cdu:" in done.stderr
    assert not (tmp_path / "cdu.sch").exists()


def test_smallest_sizes_pass(tmp_path):
    section = cdu()
    section["device"][0].update(w=0.15, l=0.13, ng=1)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(dump(section))
    assert generate("gen_cdu.py", sizes, tmp_path).returncode == 0


def test_bench_needs_its_bias_values(tmp_path):
    section = cdu()
    del section["ib1_ua"]
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(dump(section))
    assert generate("gen_bench.py", sizes, tmp_path).returncode != 0


def simulate(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(KIT / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.spice"], capture_output=True, text=True, cwd=folder,
                          env=environment(folder), timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = {}
    for line in done.stdout.split("\n"):
        # print lines, and meas lines with the point where they were taken
        if match := re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*", line):
            figures[match[1]] = float(match[2])
    return figures, done.stdout


def with_ideal_cell(bench, sweep=None):
    """The bench with the ideal cdu in front of its own copy, which ngspice then ignores."""
    if sweep:
        bench = bench.replace("ac dec 50 1e4 1e10", sweep)
    title, body = bench.split("\n", 1)
    return f"{title}\n{IDEAL_CDU}{body}"


def test_bench_measures_the_ideal_cell(generated):
    figures, _ = simulate(generated, with_ideal_cell(netlist(generated, "cdu_ac_tb")))
    assert figures["alpha_p"] == pytest.approx(1, abs=1e-3)
    assert figures["alpha_n"] == pytest.approx(0.9, abs=1e-3)
    assert figures["track_err_p"] == pytest.approx(0, abs=1e-3)
    assert figures["track_err_n"] == pytest.approx(0.1, abs=1e-3)
    assert figures["bw_p_mhz"] == pytest.approx(100, rel=0.02)
    assert figures["bw_n_mhz"] == pytest.approx(100, rel=0.02)
    assert figures["idd_ua"] == pytest.approx(100 + cdu()["ib1_ua"], rel=1e-3)


def test_bias_scales_the_bench_currents(generated):
    # signoff appends the row's parameters after the bench's own, and the last one holds
    bench = netlist(generated, "cdu_ac_tb").replace(".control", ".param bias=1.5\n.control", 1)
    figures, _ = simulate(generated, with_ideal_cell(bench))
    assert figures["idd_ua"] == pytest.approx(100 + 1.5 * cdu()["ib1_ua"], rel=1e-3)
    assert figures["alpha_n"] == pytest.approx(0.9, abs=1e-3)


def test_bench_prints_no_bandwidth_without_a_crossing(generated):
    figures, log = simulate(generated, with_ideal_cell(netlist(generated, "cdu_ac_tb"), "ac dec 50 1e3 5e7"))
    assert "bw_p_mhz" not in figures and "bw_n_mhz" not in figures
    assert re.search(r"(?m)^\s*meas ac f3db_p .*failed!", log)
    assert figures["alpha_p"] == pytest.approx(1, abs=1e-3)
    assert figures["track_err_n"] == pytest.approx(0.1, abs=1e-3)


def test_bench_runs_the_cell(generated):
    bench = netlist(generated, "cdu_ac_tb")
    figures, log = simulate(generated, bench)
    assert "Error" not in log
    assert set(FIGURES) <= set(figures)
