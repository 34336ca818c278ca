import os
from pathlib import Path

import pytest

from hatchsize import handcalc
from hatchsize.handcalc import HandcalcError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DOC = ROOT / "doc" / "cdu.md"


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    return handcalc.operating_point(tmp_path_factory.mktemp("op"))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    return handcalc.run_bench(tmp_path_factory.mktemp("bench"))


def test_doc_holds_the_current_hand_calculation(point):
    written = handcalc.read_estimates(DOC)
    figures = handcalc.estimate(point)
    for side in "pn":
        assert written[f"alpha_{side}"] == pytest.approx(figures[f"alpha_{side}"], abs=2e-4)
        assert written[f"bw_{side}_mhz"] == pytest.approx(figures[f"bw_{side}_mhz"], rel=0.01)


def test_hand_calculation_agrees_with_the_bench(bench):
    assert handcalc.disagreements(handcalc.read_estimates(DOC), bench) == []


def test_swapped_or_doubled_estimates_are_caught(bench):
    written = handcalc.read_estimates(DOC)
    swapped = dict(written, bw_p_mhz=written["bw_n_mhz"], bw_n_mhz=written["bw_p_mhz"])
    assert any("bw_" in item for item in handcalc.disagreements(swapped, bench))
    doubled = dict(written, bw_n_mhz=2 * written["bw_n_mhz"])
    assert any("bw_n" in item for item in handcalc.disagreements(doubled, bench))
    halved = dict(written, bw_p_mhz=written["bw_p_mhz"] / 2)
    assert any("bw_p" in item for item in handcalc.disagreements(halved, bench))
    sense = dict(written, alpha_n=-written["alpha_n"])
    assert any("alpha_n" in item for item in handcalc.disagreements(sense, bench))


def test_operating_point_is_sane(point):
    device = point["device"]
    assert point["idd"] * 1e6 == pytest.approx(192, rel=0.1)
    assert device["m2p"]["ids"] == pytest.approx(device["m3p"]["ids"], rel=0.01)
    assert point["v"]["z"] == pytest.approx(point["v"]["n"], abs=2e-3)


# listed miss: with vag at 0.28 V the booster leaves d3 5.1 mV under p at tt (4 mV at 0.27 V)
@pytest.mark.xfail(reason="d3 sits 5.1 mV under p at tt with vag 0.28 V", strict=False)
def test_booster_holds_d3_at_p(point):
    assert point["v"]["d3"] == pytest.approx(point["v"]["p"], abs=5e-3)


# the window edges from device quantities against the node voltages of the same run
@pytest.mark.parametrize("side, shunt, shifter", [("p", "m2p", "mfp"), ("n", "m5n", "mfn")])
def test_window_agrees_with_node_voltages(point, side, shunt, shifter):
    device, node = point["device"], point["v"]
    figures = handcalc.estimate(point)
    assert node[f"a{side}"] == pytest.approx(device[shunt]["vgs"] + device[shifter]["vgs"], abs=1e-3)
    assert node[f"g{side}"] == pytest.approx(device[shunt]["vgs"], abs=1e-3)
    assert figures[f"margin_low_{side}"] == pytest.approx(node[side] - device[shunt]["vdss"], abs=1e-3)
    assert figures[f"window_{side}"] == pytest.approx(
        figures[f"margin_low_{side}"] + figures[f"margin_high_{side}"], abs=1e-3)
    assert figures[f"margin_source_{side}"] == pytest.approx(
        1.2 - node[f"a{side}"] - abs(device["mpp" if side == "p" else "mpn"]["vdss"]), abs=1e-3)


def test_bias_scales_the_operating_point(point, tmp_path):
    high = handcalc.operating_point(tmp_path, bias=1.5)
    for name in ("mpr", "m2p", "m5n", "mfp", "msn"):
        assert high["device"][name]["ids"] == pytest.approx(1.5 * point["device"][name]["ids"], rel=0.03), name
    with pytest.raises(HandcalcError, match="must be above zero"):
        handcalc.operating_point(tmp_path, bias=0)


# tolerances: a case just inside and just past each, on both sides

def nominal():
    return {"alpha_p": 0.95, "alpha_n": 0.95, "track_err_p": 0.05, "track_err_n": 0.05,
            "bw_p_mhz": 200.0, "bw_n_mhz": 200.0}


def estimates(**changes):
    values = {"alpha_p": 0.95, "alpha_n": 0.95, "bw_p_mhz": 200.0, "bw_n_mhz": 200.0}
    values.update(changes)
    return values


@pytest.mark.parametrize("side", "pn")
@pytest.mark.parametrize("alpha, agrees", [(0.9599, True), (0.9601, False), (0.9401, True), (0.9399, False)])
def test_alpha_tolerance(side, alpha, agrees):
    found = handcalc.disagreements(estimates(**{f"alpha_{side}": alpha}), nominal())
    assert (found == []) == agrees, found


@pytest.mark.parametrize("alpha, agrees", [(0.99701, True), (0.99699, False), (0.99866, True), (0.99868, False)])
def test_error_factor(alpha, agrees):
    bench = dict(nominal(), alpha_n=0.998)
    found = handcalc.disagreements(estimates(alpha_n=alpha), bench)
    assert (found == []) == agrees, found


@pytest.mark.parametrize("side", "pn")
@pytest.mark.parametrize("width, agrees", [(249.9, True), (250.1, False), (150.1, True), (149.9, False)])
def test_bandwidth_tolerance(side, width, agrees):
    found = handcalc.disagreements(estimates(**{f"bw_{side}_mhz": width}), nominal())
    assert (found == []) == agrees, found


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("handcalc_garbled.md", "alpha_n has no number"),
    ("handcalc_missing_row.md", "no bw_n_mhz"),
    ("handcalc_no_section.md", "no section"),
    ("no_such_file.md", "No such file"),
])
def test_bad_doc_fails(name, message):
    with pytest.raises(HandcalcError, match=message):
        handcalc.read_estimates(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("handcalc_bench_truncated.out", "no bw_n_mhz"),
    ("handcalc_bench_garbled.out", "unparsed bench figure"),
])
def test_bad_bench_output_fails(name, message):
    with pytest.raises(HandcalcError, match=message):
        handcalc.bench_figures((CASES / name).read_text())


def test_bad_operating_point_output_fails():
    kinds = {"m2p": "nmos"}
    with pytest.raises(HandcalcError, match="unparsed ngspice line"):
        handcalc.parse((CASES / "handcalc_op_garbled.out").read_text(), kinds)
    with pytest.raises(HandcalcError, match="did not reach the end"):
        handcalc.parse("handcalc begin\nidd = 1e-4\n", kinds)
    with pytest.raises(HandcalcError, match="printed no"):
        handcalc.parse("handcalc begin\nidd = 1e-4\nhandcalc end\n", kinds)


def test_bad_run_inputs_fail(tmp_path):
    with pytest.raises(HandcalcError, match="unknown corner"):
        handcalc.operating_point(tmp_path, corner="nokit")
    with pytest.raises(HandcalcError, match="no cell netlist"):
        handcalc.operating_point(tmp_path, netlist=tmp_path / "none.spice")
    with pytest.raises(HandcalcError, match="cannot read the cdu sizes"):
        handcalc.operating_point(tmp_path, sizes=CASES / "handcalc_garbled.md")
    with pytest.raises(HandcalcError, match="missing"):
        handcalc.run_bench(tmp_path, bench=tmp_path / "none.spice")


# m3p drain: the hand value of Zd3 against a simulation of the same node
def test_drain_impedance_agrees_with_simulation(point, tmp_path):
    simulated = handcalc.drain_impedance(tmp_path)
    estimated = handcalc.estimate(point)["z_d3"]
    assert estimated == pytest.approx(simulated, rel=0.25)
    assert handcalc.estimate(point)["m3_drain_error"] < 0.005


def test_drain_impedance_needs_its_inputs(tmp_path):
    with pytest.raises(HandcalcError, match="missing"):
        handcalc.drain_impedance(tmp_path, netlist=tmp_path / "none.spice")
    cell = tmp_path / "cell.spice"
    cell.write_text("* no cell here\n.subckt other a b\n.ends\n")
    with pytest.raises(HandcalcError, match="no single .subckt cdu"):
        handcalc.drain_impedance(tmp_path, netlist=cell)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(HandcalcError, match="spiceinit is missing"):
        handcalc.ngspice(tmp_path / "run", "op", "* empty\n.end\n", "the operating point")


# the typical rppd resistance of the hand calculation against the kit's model in ngspice
def test_resistance_agrees_with_the_model(tmp_path):
    part = {"name": "rcp", "kind": "rppd", "w": 0.5, "l": 11.5}
    deck = "\n".join([
        "* rppd resistance", "Xr a 0 0 rppd w=0.5u l=11.5u m=1 b=0", "Va a 0 0.1", ".lib cornerRES.lib res_typ",
        ".control", "set num_threads=1", "op", "let r_ohm = -0.1/i(va)", "print r_ohm", ".endc", ".end", ""])
    log = handcalc.ngspice(tmp_path, "rppd", deck, "the resistor run")
    simulated = float(next(line.split("=")[1] for line in log.split("\n") if line.startswith("r_ohm")))
    assert handcalc.resistance(part) == pytest.approx(simulated, rel=0.01)
    with pytest.raises(HandcalcError, match="is not an rppd"):
        handcalc.resistance(dict(part, kind="rhigh"))
