import os
from pathlib import Path

import pytest

from hatchsize import network, resistor
from hatchsize.cdu import handcalc, model as cdu_model
from hatchsize.cdu.handcalc import HandcalcError
from hatchsize.network import NetworkError
from hatchsize.resistor import ResistorError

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
    figures = cdu_model.estimate(point)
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
    assert point["idd"] * 1e6 == pytest.approx(215, rel=0.1)
    assert device["m2p"]["ids"] == pytest.approx(device["m3p"]["ids"], rel=0.01)
    assert point["v"]["z"] == pytest.approx(point["v"]["n"], abs=2e-3)


# listed miss: the booster leaves d3 5.1 mV under p at tt (vag 0.29 V, Ib1 9 uA; 4 mV at 0.27 V)
@pytest.mark.xfail(reason="d3 sits 5.1 mV under p at tt with vag 0.29 V", strict=False)
def test_booster_holds_d3_at_p(point):
    assert point["v"]["d3"] == pytest.approx(point["v"]["p"], abs=5e-3)


# the window edges from device quantities against the node voltages of the same run
@pytest.mark.parametrize("side, shunt, shifter", [("p", "m2p", "mfp"), ("n", "m5n", "mfn")])
def test_window_agrees_with_node_voltages(point, side, shunt, shifter):
    device, node = point["device"], point["v"]
    figures = cdu_model.estimate(point)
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
    estimated = cdu_model.estimate(point)["z_d3"]
    assert estimated == pytest.approx(simulated, rel=0.25)
    assert cdu_model.estimate(point)["m3_drain_error"] < 0.005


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


# the rppd resistance of the hand calculation against the kit's model in ngspice, at each resistor corner and
# at the temperatures of the corners that use it
@pytest.mark.parametrize("corner, temp, length", [("typ", 27, 11.5), ("wcs", 125, 8.09), ("wcs", -40, 8.09),
                                                  ("bcs", -40, 4.16), ("bcs", 125, 4.16)])
def test_resistance_agrees_with_the_model(tmp_path, corner, temp, length):
    part = {"name": "rcp", "kind": "rppd", "w": 0.5, "l": length}
    deck = "\n".join([
        "* rppd resistance", f"Xr a 0 0 rppd w=0.5u l={length:g}u m=1 b=0", "Va a 0 0.1",
        f".lib cornerRES.lib res_{corner}", f".temp {temp}", ".control", "set num_threads=1", "op",
        "let r_ohm = -0.1/i(va)", "print r_ohm", ".endc", ".end", ""])
    log = handcalc.ngspice(tmp_path, "rppd", deck, "the resistor run")
    simulated = float(next(line.split("=")[1] for line in log.split("\n") if line.startswith("r_ohm")))
    assert resistor.resistance(part, corner, temp) == pytest.approx(simulated, rel=0.01)


def test_resistance_refuses_other_parts_and_corners():
    part = {"name": "rcp", "kind": "rppd", "w": 0.5, "l": 11.5}
    with pytest.raises(ResistorError, match="is not an rppd"):
        resistor.resistance(dict(part, kind="rhigh"))
    with pytest.raises(ResistorError, match="unknown resistor corner"):
        resistor.resistance(part, "nokit")
    # a slow resistor corner is about a tenth higher than typical, a fast one a tenth lower
    assert resistor.resistance(part, "wcs") / resistor.resistance(part) == pytest.approx(1.1, abs=0.01)
    assert resistor.resistance(part, "bcs") / resistor.resistance(part) == pytest.approx(0.9, abs=0.01)


# loop gains: the nodal model against the fvf_loop bench on the schematic netlist at tt

LOOP_KEYS = {"p": ("p", 0), "n": ("n", 0), "p_350ff": ("p", 350), "n_350ff": ("n", 350), "boost": ("boost", 0)}


@pytest.fixture(scope="module")
def loop_bench(tmp_path_factory):
    import subprocess
    out = tmp_path_factory.mktemp("loop")
    done = subprocess.run(["signoff", "sim", "signoff/cddita.toml", "fvf_loop", "--corner", "tt", "--schematic",
                           "--at", "bias=1", "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("fvf_loop tt bias=1.0 load_ff="):
            head, body = line.split(": ", 1)
            load = int(float(head.rsplit("=", 1)[1]))
            figures[load] = {key: float(value) for key, value in (item.split("=") for item in body.split(", "))}
    assert sorted(figures) == [0, 350], done.stdout[-2000:] + done.stderr[-2000:]
    return figures


def test_loop_model_agrees_with_the_bench(point, loop_bench):
    model = cdu_model.loops(point)
    for key, (name, load) in LOOP_KEYS.items():
        bench = loop_bench[load]
        assert model[key]["gain_db"] == pytest.approx(bench[f"gain_{name}_db"], abs=1.0), key
        # the booster model reads low: it holds p at ac ground and leaves out the bias lines that bl drives
        allowed = 12.0 if name == "boost" else 5.0
        assert model[key]["pm_deg"] == pytest.approx(bench[f"pm_{name}_deg"], abs=allowed), key
        assert model[key]["ugf_hz"] == pytest.approx(bench[f"ugf_{name}_mhz"] * 1e6, rel=0.15), key


def test_loop_model_loses_margin_to_the_load(point):
    model = cdu_model.loops(point)
    for side in "pn":
        assert model[f"{side}_350ff"]["pm_deg"] < model[side]["pm_deg"] - 5
        assert model[f"{side}_350ff"]["gain_db"] == pytest.approx(model[side]["gain_db"], abs=0.1)


def test_loop_margin_of_a_known_loop():
    """a two-pole loop, 100 / ((1 + s/w1)(1 + s/w2)) with poles at 1 MHz and 100 MHz: unity gain near 78.6 MHz
    and 180 - atan(f/1 MHz) - atan(f/100 MHz) degrees of margin there"""
    import math
    import numpy

    def gain(frequency):
        return 100 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 1e8))

    found = network.loop_margin(gain)
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 1e8))
    assert found["ugf_hz"] == pytest.approx(low, rel=0.01)
    assert found["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert found["gain_db"] == pytest.approx(20 * math.log10(abs(gain(1e5))), abs=1e-6)
    assert numpy.isclose(abs(gain(low)), 1)


def test_loop_margin_fails_where_the_sweep_ends_above_one():
    with pytest.raises(NetworkError, match="undecided"):
        network.loop_margin(lambda frequency: 10 / (1 + 1j * frequency / 1e12))


def test_loop_under_one_reads_no_margin():
    assert network.loop_margin(lambda frequency: 0.5 / (1 + 1j * frequency / 1e6))["pm_deg"] == 0


@pytest.mark.parametrize("vds, share", [(0.10, 0.0), (0.09, 0.0), (0.125, 0.5), (0.15, 1.0), (0.4, 1.0),
                                        (-0.125, 0.5)])
def test_drain_share_grows_past_the_edge_of_saturation(vds, share):
    assert network.saturation({"vds": vds, "vdss": 0.1 if vds > 0 else -0.1}) == pytest.approx(share)
    assert network.saturation({"gm": 1e-3}) == 1.0
