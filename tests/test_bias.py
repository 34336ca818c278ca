import copy
import math
import tomllib
from pathlib import Path

import pytest

from hatchsize.bias import check as bias_check, handcalc, model, size as bias
from hatchsize.cddita import size as cddita
from hatchsize.engine import EngineError, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "cddita.toml"
SIZES = ROOT / "sizes.toml"
NETLIST = ROOT / "build" / "netlist" / "bias.spice"
TABLES = ROOT / "tables"


def needs(spec=None, corners=None):
    if spec is None:
        spec, corners = read_spec(SPEC)
    return bias.Spec(spec, corners, str(SPEC), bias.read_crossings(spec, str(SPEC)))


def committed_cdu():
    cdu = tomllib.loads(SIZES.read_text())["cdu"]
    cdu["device"] = {device["name"]: device for device in cdu["device"]}
    return cdu


@pytest.fixture(scope="module")
def sized():
    targets = needs()
    return targets, bias.size(targets, committed_cdu(), TABLES, (0.6, 1.6), log=lambda text: None)


# spec

def test_points_are_the_corners_and_the_crossings():
    targets = needs()
    names = [point["name"] for point in targets.points]
    assert names[:5] == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"] and len(names) == 14
    assert targets.window == (212.5, 287.5)


@pytest.mark.parametrize("change, message", [
    (lambda spec: spec.pop("bias"), r"no \[bias\] section"),
    (lambda spec: spec["bias"].pop("design"), r"no \[design\] section"),
    (lambda spec: spec["bias"]["target"].update(gm_ua_v="500"), "gm_ua_v must be a number"),
    (lambda spec: spec["bias"]["target"].update(pm_deg=91), "pm_deg = 91 is outside"),
    (lambda spec: spec["bias"]["design"].update(divider_ua=0.4), "divider_ua = 0.4 is outside"),
])
def test_garbled_bias_spec_fails(change, message):
    spec, corners = read_spec(SPEC)
    change(spec)
    with pytest.raises(EngineError, match=message):
        needs(spec, corners)


@pytest.mark.parametrize("process, temp, table", [("tt", 27.0, "tt"), ("ss", 125.0, "ss_hot"),
                                                  ("ff", -40.0, "ff_cold"), ("ss", -40.0, "ss_cold")])
def test_point_takes_the_table_of_its_process_and_temperature(process, temp, table):
    found = bias.point("x", {"process": process, "temp": temp, "vdd": 1.2, "res": "typ"})
    assert found["table"] == table


def test_point_without_a_table_fails():
    with pytest.raises(EngineError, match="no table for process sf"):
        bias.point("x", {"process": "sf", "temp": 27.0, "vdd": 1.2, "res": "typ"})


def test_limits_without_a_gm_row_fails(tmp_path):
    limits = (ROOT / "signoff" / "cddita.limits.toml").read_text().replace('name = "gm"\n', 'name = "gx"\n')
    (tmp_path / "limits.toml").write_text(limits)
    spec, corners = read_spec(SPEC)
    spec["limits"] = str(tmp_path / "limits.toml")
    with pytest.raises(EngineError, match="no gm row"):
        needs(spec, corners)


def test_missing_crossings_file_fails(tmp_path):
    spec, _ = read_spec(SPEC)
    spec["crossings"] = str(tmp_path / "none.toml")
    with pytest.raises(EngineError, match="cannot read the crossings file"):
        bias.read_crossings(spec, "spec")


# picks of the worst

@pytest.mark.parametrize("order", [1, -1])
def test_spread_names_both_edges_in_either_order(order):
    results = [{"point": "a", "gm_stage_ua_v": 212.4}, {"point": "b", "gm_stage_ua_v": 250.0},
               {"point": "c", "gm_stage_ua_v": 287.6}][::order]
    assert sorted(model.spread(results, 212.5, 287.5)) == [("a", 212.4), ("c", 287.6)]


def test_spread_just_inside_is_clear():
    assert model.spread([{"point": "a", "gm_stage_ua_v": 212.5}, {"point": "b", "gm_stage_ua_v": 287.5}],
                        212.5, 287.5) == []


def test_ratios_need_the_typical_point():
    with pytest.raises(EngineError, match="no core current at tt"):
        model.ratios([{"point": "ss_hot", "core_ua": 5.0}])


def test_missing_resistor_chain_fails():
    with pytest.raises(EngineError, match="no resistor chain rcore"):
        model.chain({"resistor": {}}, "rcore", {"res": "typ", "temp": 27.0})


# the engine's figures

def test_core_sets_gm_r_between_strong_and_weak_inversion(sized):
    # a beta multiplier with mpb K = 4 times mpa gives gm(mpa) R = 2 (1 - 1 / sqrt(K)) = 1 in strong inversion and
    # ln(K) = 1.39 in weak inversion; mpb's body effect (its source on the resistor, its body on vdd) and the
    # short channel take it a little under 1, and a resistor or current wrong by a factor of 2 leaves 0.8 to 1.39
    targets, found = sized
    cell = found["cell"]
    here = bias.typical(targets)
    current, devices, _, ohms = model.core(cell, here, TABLES)
    product = devices["mpa"]["gm"] * ohms["rcore"]
    assert 0.8 < product < math.log(4)
    assert devices["mpa"]["vgs"] - devices["mpb"]["vgs"] == pytest.approx(current * ohms["rcore"], abs=1e-4)


def test_gm_is_centred_at_tt(sized):
    _, found = sized
    by_point = {result["point"]: result for result in found["results"]}
    assert by_point["tt"]["gm_stage_ua_v"] == pytest.approx(247, abs=0.5)


def test_every_point_outside_the_gm_window_is_listed_with_its_name(sized):
    targets, found = sized
    low, high = targets.window
    outside = {result["point"] for result in found["results"] if not low <= result["gm_stage_ua_v"] <= high}
    assert outside == {miss[1] for miss in found["missed"] if miss[0] == "gm_stage_ua_v"}


def test_gm_stays_inside_the_window_everywhere(sized):
    _, found = sized
    assert not [miss for miss in found["missed"] if miss[0] == "gm_stage_ua_v"]


def test_core_current_rises_hot_and_falls_cold(sized):
    # the constant-gm core draws more where the mobility is low and the resistor small
    _, found = sized
    ratio = model.ratios(found["results"])
    assert ratio["ss_cold"] < 0.8 < 1.0 < ratio["ss_hot"] < ratio["ff_hot"] < 1.6


def test_core_ratios_outside_the_rows_are_listed_on_both_sides(sized):
    targets, found = sized
    listed = {(miss[1], miss[3]) for miss in bias.misses(targets, found["results"], (0.8, 1.2))
              if miss[0] == "core_ratio"}
    assert ("ss_cold", 0.8) in listed and ("ff_hot", 1.2) in listed
    assert not [miss for miss in bias.misses(targets, found["results"], (0.6, 1.6)) if miss[0] == "core_ratio"]


def test_vag_loop_loses_margin_with_load(sized):
    targets, found = sized
    result = found["results"][0]
    light = model.vag_loop(found["cell"], result, targets.load_vag, found["load_vb"], TABLES)
    heavy = model.vag_loop(found["cell"], result, 3 * targets.load_vag, found["load_vb"], TABLES)
    assert heavy["pm_deg"] < light["pm_deg"] and heavy["ugf_hz"] < light["ugf_hz"]


def test_margin_under_the_target_is_listed(sized):
    targets, found = sized
    strict = copy.copy(targets)
    strict.pm = 120.0
    listed = {miss[1] for miss in bias.misses(strict, found["results"]) if miss[0] == "pm_vag_deg"}
    assert listed == {point["name"] for point in targets.points}


def test_lead_lag_takes_the_best_candidate_when_none_holds_the_target(sized):
    targets, found = sized
    strict = copy.copy(targets)
    strict.pm = 120.0
    lead = bias.lead_lag(strict, committed_cdu(), TABLES, found["r_core"], found["cell"]["divider"],
                         found["load_vb"], found["results"][:2])
    assert lead in [(length, fingers) for fingers in bias.CAP_FINGERS for length in bias.LEAD_LENGTHS]
    assert lead != found["cell"]["lead"]


def test_committed_sizes_hold_the_predictions_of_every_point():
    predictions = tomllib.loads(SIZES.read_text())["bias"]["prediction"]
    assert [entry["point"] for entry in predictions] == [point["name"] for point in needs().points]
    for entry in predictions:
        assert all(math.isfinite(entry[key]) for key in ("core_ua", "ib1_ua", "gm_ua_v", "vag", "idd_ua",
                                                          "pm_vag_deg"))


# the cdu at the bias cell's currents

def test_cdu_points_take_the_bias_cells_core_current():
    spec, corners = read_spec(SPEC)
    targets, _ = cddita.targets(spec, corners, str(SPEC), TABLES)
    by_point = {point["name"]: point["bias"] for point in targets.points}
    assert by_point["tt"] == 1.0
    assert 0.65 < by_point["ss_cold"] < 0.8 and 1.45 < by_point["ff_hot"] < 1.6
    assert 1.3 < by_point["ss_bcs_hot_1v32"] < 1.6 and 0.65 < by_point["ff_wcs_cold_1v32"] < 0.8


@pytest.mark.parametrize("where", ["table", "point"])
def test_cdu_bias_given_beside_a_bias_cell_fails(where):
    spec, corners = read_spec(SPEC)
    if where == "table":
        spec["cdu"]["bias"] = {name: 1.0 for name in corners}
    else:
        spec["cdu"]["point"][0]["bias"] = 1.1
    with pytest.raises(EngineError, match="the bias cell sets the cdu's bias"):
        cddita.targets(spec, corners, str(SPEC), TABLES)


# hand calculation from one operating point

def test_handcalc_reader_fails_without_its_markers():
    with pytest.raises(handcalc.HandcalcError, match="did not reach the end"):
        handcalc.parse("idd = 1\n", {})


def test_handcalc_reader_fails_on_a_garbled_line():
    with pytest.raises(handcalc.HandcalcError, match="unparsed ngspice line"):
        handcalc.parse("handcalc begin\nidd = one\nhandcalc end\n", {})


def test_handcalc_reader_fails_on_a_missing_value():
    with pytest.raises(handcalc.HandcalcError, match="printed no"):
        handcalc.parse("handcalc begin\nidd = 1\nhandcalc end\n", {})


def test_model_agrees_with_one_operating_point_of_the_schematic(tmp_path, capsys):
    # the schematic netlist at tt (make netlist); currents within 2 %, vag within 5 mV, the supply within 5 %,
    # and the loop margin from ngspice's device figures within 10 degrees of the model's
    assert handcalc.main(["--netlist", str(NETLIST), "--corner", "tt", "--run-dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in lines[2:10]}
    assert abs(rows["core_ua"][2]) < 2 and abs(rows["ib1_ua"][2]) < 2 and abs(rows["idd_ua"][2]) < 5
    assert abs(rows["vag"][0] - rows["vag"][1]) < 0.005
    margins = [float(line.split(":")[1].split()[0]) for line in lines[10:12]]
    assert abs(margins[0] - margins[1]) < 10


# comparison with the benches

def agreeing():
    predicted = {point: {"gm_stage_ua_v": 250.0, "idd_ua": 60.0, "vag": 0.29, "pm_vag_deg": 60.0}
                 for point in bias_check.POINTS}
    measured = {}
    for point in bias_check.POINTS:
        measured[("startup", point)] = {"core_ratio_fast": 1.0}
        measured[("gm_track", point)] = {"gm_stage_ua_v": 250.0, "idd_ua": 60.0, "vag_v": 0.29}
        measured[("vag_loop", point)] = {"pm_vag_deg": 60.0}
    return predicted, measured


@pytest.mark.parametrize("bench, figure, value, agrees", [
    ("vag_loop", "pm_vag_deg", 69.99, True), ("vag_loop", "pm_vag_deg", 70.01, False),
    ("vag_loop", "pm_vag_deg", 50.01, True), ("vag_loop", "pm_vag_deg", 49.99, False),
    ("gm_track", "gm_stage_ua_v", 200.1, True), ("gm_track", "gm_stage_ua_v", 199.9, False),
    ("gm_track", "vag_v", 0.2999, True), ("gm_track", "vag_v", 0.3001, False),
    ("startup", "core_ratio_fast", 0.801, True), ("startup", "core_ratio_fast", 0.799, False),
])
def test_bias_comparison_edges(bench, figure, value, agrees):
    predicted, measured = agreeing()
    measured[(bench, "ff_hot")][figure] = value
    rows, wrong = bias_check.compare(predicted, measured)
    assert (wrong == []) == agrees


def test_bias_comparison_fails_without_a_figure():
    predicted, measured = agreeing()
    del measured[("vag_loop", "tt")]
    assert bias_check.compare(predicted, measured)[1] == ["tt: vag_loop printed no pm_vag_deg"]


def test_bias_sim_output_is_read():
    text = ("startup tt: core_ratio_fast=0.98, drift_fast=0\ngm_track ff_hot: gm_stage_ua_v=286.3, idd_ua=88.9\n"
            "row startup, met: 0.98\n")
    assert bias_check.parse_sim(text) == {("startup", "tt"): {"core_ratio_fast": 0.98, "drift_fast": 0.0},
                                          ("gm_track", "ff_hot"): {"gm_stage_ua_v": 286.3, "idd_ua": 88.9}}


@pytest.mark.parametrize("text, message", [("", "no bench figures"), ("startup tt: core_ratio_fast=x\n", "not a number"),
                                           ("startup tt: core_ratio_fast\n", "unparsed figure"),
                                           ("startup tt: core_ratio_fast=nan\n", "not finite")])
def test_garbled_bias_sim_output_fails(text, message):
    with pytest.raises(EngineError, match=message):
        bias_check.parse_sim(text)
