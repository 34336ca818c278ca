import json
from pathlib import Path

import pytest

from hatchsize.bias import check as bias_check
from hatchsize.cddita import size as cddita
from hatchsize.cdu import CELL, size as cdu
from hatchsize.engine import EngineError, check, read_spec
from test_targets import ratios

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "build" / "signoff" / "cddita"
CONFIG = "signoff/cddita.toml"
SPEC = ROOT / "spec" / "cddita.toml"
BIASES = (0.6, 1.0, 1.6)


def corners():
    return read_spec(SPEC)[1]


def targets():
    spec, places = read_spec(SPEC)
    return cddita.targets(spec, places, str(SPEC), ROOT / "tables")[0]


# disagreements at points that the comparison at each corner's core bias never reached, found when it moved to the
# sign-off run's points (sign-off run of this revision's sizes); they stay in as listed misses
LISTED = {
    "pm_boost_deg at ff_cold bias=0.6": "the booster loop model reads 62.8 degrees against 73.5 on the bench at "
                                        "ff_cold with 0.6 times typical, 10.7 apart against a tolerance of 10",
    "alpha_n at ff_cold bias=1.6": "1 - alpha_n is predicted 0.00599 against 0.00810 on the bench at ff_cold with "
                                   "1.6 times typical, 0.00211 apart against a tolerance of 0.002",
}


def unlisted(wrong):
    return [item for item in wrong if item.split(":")[0] not in LISTED]


def listed(wrong):
    return sorted(item.split(":")[0] for item in wrong if item.split(":")[0] in LISTED)


# make test runs the sign-off run before pytest and records beside its report the hashes of what it judged, so
# the default design is compared with that run's benches and never simulated here a second time
@pytest.fixture(scope="module")
def run():
    try:
        return check.read_report(CELL, REPORT, CONFIG, corners(), ROOT)
    except EngineError as error:
        pytest.fail(f"{error}; make test runs the sign-off run before pytest")


def test_every_point_of_the_rows_is_held(run):
    measured, samples = run
    places = list(corners())
    for corner in places:
        for bench in ("cdu_ac", "cdu_peak", "zin"):
            assert (bench, corner, 1.0) in measured
        for bias in BIASES:
            assert ("cdu_peak", corner, bias) in measured
            assert {("fvf_loop", corner, bias, 0.0), ("fvf_loop", corner, bias, 350.0)} <= measured.keys()
        assert ("cdu_ac", corner, 1.6) in measured
    assert ("cdu_ac", "ss_cold", 0.6) in measured
    for key, names in (("cdu_ac", "tt", 1.0), ("alpha_p", "alpha_n")), \
            (("cdu_ac", "ss_hot", 1.6), ("track_err_p", "track_err_n")), \
            (("cdu_ac", "ff_hot", 1.6), ("track_err_p", "track_err_n")):
        for name in names:
            assert sorted(samples[key][name]) == list(range(1, 41))


def test_predictions_and_verdicts_hold_on_the_sign_off_run(run):
    measured, _ = run
    predicted = check.entries(CELL, ROOT / "sizes.toml")
    rows, wrong = check.compare_held(CELL, predicted, *run)
    said, disagree = check.verdicts_held(CELL, predicted, measured, targets())
    lines = [f"{where} {figure} predicted {guess:.5g} bench {value:.5g} {verdict}"
             for where, figure, guess, value, verdict in rows]
    lines += [f"{where} {figure} engine {engine} bench {value:.5g} {seen}" for where, figure, engine, value, seen
              in said]
    lines += [f"ratio {figure} {low[0]:.3f} ({low[1]}) to {high[0]:.3f} ({high[1]})"
              for figure, (low, high) in sorted(ratios(rows).items())]
    out = ROOT / "build" / "check"
    out.mkdir(parents=True, exist_ok=True)
    (out / "cddita.txt").write_text("\n".join(lines + wrong + disagree) + "\n")
    compared = {(where, figure) for where, figure, *_ in rows}
    for corner in corners():
        for figure in [*CELL.figures, *CELL.loop_figures]:
            assert (f"{corner} bias=1", figure) in compared
        for bias in BIASES:
            assert (f"{corner} bias={bias:g}", "pm_p_loaded_deg") in compared
    assert ("tt bias=1", "sigma_p") in compared and ("tt bias=1", "sigma_n") in compared
    judged = {(where, target) for where, target, *_ in said}
    for corner in corners():
        for target in ("track_p", "bw_n_mhz", "peak_p_loaded_db", "pm_n_loaded", "pm_boost"):
            assert (f"{corner} bias=1", target) in judged
    assert ("tt bias=1", "supply_ua") in judged
    assert unlisted(wrong + disagree) == []


@pytest.mark.xfail(reason="; ".join(f"{key}: {text}" for key, text in LISTED.items()), strict=False)
def test_listed_misses_of_the_sign_off_run(run):
    measured, _ = run
    predicted = check.entries(CELL, ROOT / "sizes.toml")
    _, wrong = check.compare_held(CELL, predicted, *run)
    _, disagree = check.verdicts_held(CELL, predicted, measured, targets())
    assert listed(wrong + disagree) == []


def test_wiring_allowance_holds_on_the_sign_off_extraction():
    rows, wrong = check.wiring_rows(CELL, check.allowance(CELL, ROOT / "sizes.toml"),
                                    check.wiring(REPORT / "netlists" / "cdu.spice"))
    assert len(rows) == len(CELL.wired)
    assert wrong == []


# the reader on a recorded run (tests/cases/report_values.csv, the values of a sign-off run of the sizes
# tests/cases/report_sizes.toml, those of revision 02c4ed4) in a tree made here

def tree(tmp_path, values=None):
    """a tree with a sizes file, netlists and a layout, and a run folder that judged them"""
    root = tmp_path / "tree"
    for name, text in (("sizes.toml", "[cdu]\n"), ("build/netlist/cdu.spice", "* cdu\n"),
                       ("benches/cdu_ac.spice", "* cdu_ac\n"), ("build/gds/cdu.gds", "gds")):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    folder = root / "build" / "signoff" / "cddita"
    (folder / "spec").mkdir(parents=True)
    files = check.judged_files(root)
    (folder / check.JUDGED).write_text("".join(f"{check.digest(path)}  {path.relative_to(root)}\n" for path in files))
    inputs = {"benches/cdu_ac.spice": check.digest(root / "benches" / "cdu_ac.spice")}
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {}}, "inputs": inputs}))
    text = (CASES / "report_values.csv").read_text()
    (folder / "spec" / "values.csv").write_text(text if values is None else values(text))
    return root, folder


def read(root, folder):
    return check.read_report(CELL, folder, CONFIG, corners(), root)


def test_recorded_run_is_read(tmp_path):
    measured, samples = read(*tree(tmp_path))
    assert measured[("cdu_ac", "tt", 1.0)]["idd_ua"] > 0
    assert len(samples[("cdu_ac", "tt", 1.0)]["alpha_p"]) == 40


def test_missing_report_fails(tmp_path):
    root, folder = tree(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(EngineError, match="report.json: missing"):
        read(root, folder)
    with pytest.raises(EngineError, match="missing"):
        read(root, tmp_path / "none")


def test_report_of_other_files_fails(tmp_path):
    root, folder = tree(tmp_path)
    (root / "sizes.toml").write_text("[cdu]\nib1_ua = 9.25\n")
    with pytest.raises(EngineError, match="other files than the tree's \\(sizes.toml"):
        read(root, folder)
    root, folder = tree(tmp_path / "bench")
    (root / "benches" / "cdu_ac.spice").write_text("* cdu_ac, other\n")
    with pytest.raises(EngineError, match="benches/cdu_ac.spice"):
        read(root, folder)
    root, folder = tree(tmp_path / "new")
    (root / "build" / "gds" / "bias.gds").write_text("gds")
    with pytest.raises(EngineError, match="build/gds/bias.gds"):
        read(root, folder)


def test_report_without_recorded_hashes_fails(tmp_path):
    root, folder = tree(tmp_path)
    (folder / check.JUDGED).unlink()
    with pytest.raises(EngineError, match="judged.sha256: missing"):
        read(root, folder)
    root, folder = tree(tmp_path / "garbled")
    (folder / check.JUDGED).write_text("0123  sizes.toml\n")
    with pytest.raises(EngineError, match="unparsed line"):
        read(root, folder)


def without(*lines):
    return lambda text: "".join(line for line in text.splitlines(keepends=True)
                                if not line.startswith(tuple(f"{name}," for name in lines)))


@pytest.mark.parametrize("line, message", [
    ("cdu_peak_n,ff_hot bias=1.6", "no value of cdu_peak_n at ff_hot bias=1.6"),
    ("cdu_gain_boost,ss_cold bias=0.6 load_ff=350", "no value of cdu_gain_boost at ss_cold bias=0.6 load_ff=350"),
    ("zin_rz,ff_cold", "no value of zin_rz at ff_cold")])
def test_missing_point_fails(tmp_path, line, message):
    with pytest.raises(EngineError, match=message):
        read(*tree(tmp_path, without(line)))


@pytest.mark.parametrize("line", ["cdu_alpha_p_mc,tt sample 17", "cdu_track_n_mc_ib_high,ff_hot bias=1.6 sample 40"])
def test_missing_sample_fails(tmp_path, line):
    name, where = line.split(",")
    with pytest.raises(EngineError, match=f"no value of {name} at {where}"):
        read(*tree(tmp_path, without(line)))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row,where,value", "row,place,value", 1), "no header"),
    (lambda text: text.replace("zin_rp,tt,", "zin_rp,tt bias=one,", 1), "unparsed line"),
    (lambda text: text.replace("zin_rp,tt,", "zin_rp,tt,1.6e+x", 1), "unparsed value"),
    (lambda text: "", "no header")])
def test_garbled_values_fail(tmp_path, change, message):
    with pytest.raises(EngineError, match=message):
        read(*tree(tmp_path, change))


# the comparison on the recorded run

def recorded(tmp_path):
    return check.entries(CELL, CASES / "report_sizes.toml"), *read(*tree(tmp_path))


def test_recorded_run_agrees_but_for_the_listed_misses(tmp_path):
    predicted, measured, samples = recorded(tmp_path)
    rows, wrong = check.compare_held(CELL, predicted, measured, samples)
    said, disagree = check.verdicts_held(CELL, predicted, measured, targets())
    assert unlisted(wrong + disagree) == [] and listed(wrong + disagree) == sorted(LISTED)
    assert len(rows) > 5 * (len(CELL.figures) + len(CELL.loop_figures)) and len(said) > 5 * 13


def test_spread_is_the_sample_deviation():
    assert check.spread([1.0, 2.0, 3.0, 4.0], "x") == pytest.approx((5 / 3) ** 0.5)
    with pytest.raises(EngineError, match="fewer than two"):
        check.spread([1.0], "x")


def test_spread_of_the_run_agrees_with_signoff_sim(tmp_path):
    """the sigma of alpha from the run's 40 samples against the sigma that signoff sim printed for 40 samples of
    the same sizes (tests/cases/predict_mismatch.txt)"""
    _, _, samples = recorded(tmp_path)
    printed = check.parse_sim((CASES / "predict_mismatch.txt").read_text())[("cdu_ac", "tt", 1.0, "sigma")]
    for side in "pn":
        values = list(samples[("cdu_ac", "tt", 1.0)][f"alpha_{side}"].values())
        assert check.spread(values, side) == pytest.approx(printed[f"alpha_{side}"], rel=0.005)


@pytest.mark.parametrize("name, where, factor, fails", [
    ("idd_ua", ("tt", 1.0), 1.049, False), ("idd_ua", ("tt", 1.0), 1.051, True),
    ("bw_p_mhz", ("ss_cold", 0.6), 1.14, False), ("bw_p_mhz", ("ss_cold", 0.6), 1.16, True),
    ("rz", ("ff_hot", 1.0), 2.0, True), ("sigma_n", ("tt", 1.0), 0.5, True), ("sigma_n", ("tt", 1.0), 0.8, False)])
def test_held_tolerance_edge(tmp_path, name, where, factor, fails):
    predicted, measured, samples = recorded(tmp_path)
    if name.startswith("sigma"):
        value = check.spread(list(samples[("cdu_ac", "tt", 1.0)]["alpha_n"].values()), name)
    else:
        bench = {"idd_ua": "cdu_ac", "bw_p_mhz": "cdu_ac", "rz": "zin"}[name]
        value = measured[(bench, *where)][name]
    predicted[where][name] = value * factor
    _, wrong = check.compare_held(CELL, predicted, measured, samples)
    assert any(item.startswith(f"{name} at {where[0]} bias={where[1]:g}:") for item in wrong) == fails


def test_held_loads_in_either_order_pick_the_largest(tmp_path):
    predicted, measured, samples = recorded(tmp_path)
    entry = predicted[("ss_hot", 0.6)]
    entry["pm_p_loaded_deg"] = measured[("fvf_loop", "ss_hot", 0.6, 0.0)]["pm_p_deg"]
    _, wrong = check.compare_held(CELL, predicted, measured, samples)
    assert any(item.startswith("pm_p_loaded_deg at ss_hot bias=0.6") for item in wrong)
    reordered = dict(reversed(list(measured.items())))
    _, again = check.compare_held(CELL, predicted, reordered, samples)
    assert again == wrong


def test_held_loaded_margin_alone_fails(tmp_path):
    predicted, measured, samples = recorded(tmp_path)
    del measured[("fvf_loop", "ff_cold", 1.6, 0.0)]
    with pytest.raises(EngineError, match="not free and loaded"):
        check.compare_held(CELL, predicted, measured, samples)


def test_held_point_without_prediction_fails(tmp_path):
    predicted, measured, samples = recorded(tmp_path)
    del predicted[("ss_hot", 1.6)]
    with pytest.raises(EngineError, match="no prediction at ss_hot with bias 1.6"):
        check.compare_held(CELL, predicted, measured, samples)
    with pytest.raises(EngineError, match="no prediction at ss_hot with bias 1.6"):
        check.verdicts_held(CELL, predicted, measured, targets())


@pytest.mark.parametrize("said, value, disagrees", [("met", 149.0, True), ("met", 151.0, False),
                                                    ("missed", 151.0, True), ("missed", 149.0, False),
                                                    ("marginal", 149.0, False)])
def test_held_verdicts_disagree_only_where_not_marginal(tmp_path, said, value, disagrees):
    predicted, measured, _ = recorded(tmp_path)
    entry = predicted[("ss_hot", 1.0)]
    entry["missed"] = [name for name in entry["missed"] if name != "bw_n_mhz"] + (["bw_n_mhz"] if said == "missed" else [])
    entry["marginal"] = [name for name in entry["marginal"] if name != "bw_n_mhz"] + (["bw_n_mhz"] if said == "marginal" else [])
    measured[("cdu_ac", "ss_hot", 1.0)]["bw_n_mhz"] = value
    _, wrong = check.verdicts_held(CELL, predicted, measured, targets())
    assert any(item.startswith("bw_n_mhz at ss_hot bias=1") for item in wrong) == disagrees


def test_held_tracking_verdict_adds_the_predicted_spread(tmp_path):
    predicted, measured, _ = recorded(tmp_path)
    entry = predicted[("tt", 1.6)]
    entry["missed"] = [name for name in entry["missed"] if name != "track_p"]
    entry["marginal"] = [name for name in entry["marginal"] if name != "track_p"]
    sigma = float(entry["sigma_p"])
    measured[("cdu_ac", "tt", 1.6)]["track_err_p"] = 0.041 - 3 * sigma
    _, wrong = check.verdicts_held(CELL, predicted, measured, targets())
    assert any(item.startswith("track_p at tt bias=1.6") for item in wrong)


# the bias cell's predictions against the same run: the core current, Gm, the supply current, vag and the vag
# loop's margin at tt, ss_hot and ff_hot

BIAS_ROWS = {"startup": ("startup", "core_ratio_fast"), "gm_track": ("gm_track", "gm_stage_ua_v"),
             "bias_idd": ("gm_track", "idd_ua"), "bias_vag": ("gm_track", "vag_v"),
             "vag_pm": ("vag_loop", "pm_vag_deg")}


def bias_measured(folder, root):
    """{(bench, corner): {figure: value}} of the bias rows of a sign-off run of this tree"""
    if changed := check.stale(folder, root):
        raise EngineError(f"{folder}: the sign-off run judged other files than the tree's ({', '.join(changed[:3])})")
    measured = {}
    for (row, where), value in check.read_values(Path(folder) / "spec" / "values.csv").items():
        if row in BIAS_ROWS:
            bench, figure = BIAS_ROWS[row]
            measured.setdefault((bench, where), {})[figure] = value
    return measured


def test_bias_predictions_hold_on_the_sign_off_run():
    rows, wrong = bias_check.compare(bias_check.predictions(ROOT / "sizes.toml"), bias_measured(REPORT, ROOT))
    assert len(rows) == 3 * len(bias_check.RULES)
    assert wrong == []


@pytest.mark.parametrize("figure, factor", [("gm_stage_ua_v", 2.0), ("gm_stage_ua_v", 0.5), ("idd_ua", 2.0)])
def test_bias_comparison_fails_on_a_factor_of_two(figure, factor):
    predicted = bias_check.predictions(ROOT / "sizes.toml")
    measured = {}
    for point in bias_check.POINTS:
        entry = predicted[point]
        measured[("startup", point)] = {"core_ratio_fast": 1.0}
        measured[("gm_track", point)] = {"gm_stage_ua_v": entry["gm_stage_ua_v"], "idd_ua": entry["idd_ua"],
                                         "vag_v": entry["vag"]}
        measured[("vag_loop", point)] = {"pm_vag_deg": entry["pm_vag_deg"]}
    assert bias_check.compare(predicted, measured)[1] == []
    measured[("gm_track", "ss_hot")][figure] *= factor
    assert [line.split()[:2] for line in bias_check.compare(predicted, measured)[1]] == [["ss_hot", figure + ":"]]


# finding 1 of the design review: Gm over its value at tt within 0.89 to 1.13 at every corner, which the rppd
# corners and temperature alone take up

def gm_ratios(values):
    return {corner: value / values["tt"] for corner, value in values.items()}


def test_predicted_gm_over_typical_lies_within_the_rppd_spread():
    predicted = bias_check.predictions(ROOT / "sizes.toml")
    ratios = gm_ratios({corner: predicted[corner]["gm_stage_ua_v"] for corner in corners()})
    assert all(0.89 <= ratio <= 1.13 for ratio in ratios.values()), ratios


# a listed miss: the extracted Gm spans 0.88 (ss_hot) to 1.135 (ff_hot) of its value at tt on revision 02c4ed4
@pytest.mark.xfail(reason="extracted Gm/Gm(tt) 0.880 at ss_hot and 1.134 at ff_hot", strict=False)
def test_extracted_gm_over_typical_lies_within_the_rppd_spread():
    measured = bias_measured(REPORT, ROOT)
    ratios = gm_ratios({corner: measured[("gm_track", corner)]["gm_stage_ua_v"] for corner in corners()})
    assert all(0.89 <= ratio <= 1.13 for ratio in ratios.values()), ratios
