from pathlib import Path

import pytest

from hatchsize.cddita import size as cddita
from hatchsize.cdu import CELL
from hatchsize.engine import EngineError, check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIM = (CASES / "predict_sim.txt").read_text()
MISMATCH = (CASES / "predict_mismatch.txt").read_text()


# the comparison itself, on recorded output of signoff sim (tests/cases); the default design against its own
# sign-off run, 40 mismatch samples at tt among them, is tests/test_default.py

def predicted():
    return check.predictions(CELL, CASES / "predict_sizes.toml")


def test_recorded_runs_agree():
    rows, wrong = check.compare(CELL, predicted(), check.parse_sim(SIM), check.parse_sim(MISMATCH), loops=True)
    assert wrong == [] and len(rows) == 4 * len(CELL.figures) + 4 * len(CELL.loop_figures) + 2


@pytest.mark.parametrize("name, point, change, fails", [
    ("pm_p_loaded_deg", "tt", 9.9, False), ("pm_p_loaded_deg", "tt", 10.1, True),
    ("pm_n_deg", "ss_cold", -9.9, False), ("pm_n_deg", "ss_cold", -10.1, True),
    ("gain_boost_db", "ff_hot", 1.4, False), ("gain_boost_db", "ff_hot", -1.6, True)])
def test_loop_tolerance_edge(name, point, change, fails):
    table = predicted()
    measured = check.parse_sim(SIM)
    bias = round(float(table[point]["bias"]), 4)
    load = 350.0 if name.endswith("loaded_deg") else 0.0
    figure = CELL.loop_figures[name][0]
    table[point][name] = measured[("fvf_loop", point, bias, load)][figure] + change
    _, wrong = check.compare(CELL, table, measured, loops=True)
    assert any(item.startswith(f"{name} at {point}") for item in wrong) == fails


def test_loop_gain_off_by_a_factor_of_two_fails():
    table = predicted()
    table["tt"]["gain_n_db"] += 6.02
    _, wrong = check.compare(CELL, table, check.parse_sim(SIM), loops=True)
    assert any(item.startswith("gain_n_db at tt") for item in wrong)


def test_free_and_loaded_margins_exchanged_fail():
    table = predicted()
    for point in CELL.points:
        entry = table[point]
        entry["pm_p_deg"], entry["pm_p_loaded_deg"] = entry["pm_p_loaded_deg"], entry["pm_p_deg"]
    _, wrong = check.compare(CELL, table, check.parse_sim(SIM), loops=True)
    assert any(item.startswith("pm_p_deg") for item in wrong)


def test_missing_loop_runs_fail():
    free = "\n".join(line for line in SIM.splitlines() if "load_ff=350" not in line)
    with pytest.raises(EngineError, match="no loaded fvf_loop run at tt"):
        check.compare(CELL, predicted(), check.parse_sim(free), loops=True)
    none = "\n".join(line for line in SIM.splitlines() if not line.startswith("fvf_loop ss_hot"))
    with pytest.raises(EngineError, match="no fvf_loop run at ss_hot"):
        check.compare(CELL, predicted(), check.parse_sim(none), loops=True)
    with pytest.raises(EngineError, match="printed no pm_boost_deg"):
        check.compare(CELL, predicted(), check.parse_sim(SIM.replace("pm_boost_deg=", "pm_booster_deg=")), loops=True)


@pytest.mark.parametrize("name, point", [("bw_n_mhz", "tt"), ("rz", "ff_hot"), ("alpha_p", "ss_hot"),
                                         ("idd_ua", "tt"), ("rn", "ss_cold"), ("sigma_p", "tt")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails(name, point, factor):
    table = predicted()
    if name.startswith("alpha"):
        # a factor of 2 in the error 1 - alpha
        table[point][name] = 1 - (1 - table[point][name]) * factor
    else:
        table[point][name] = table[point][name] * factor
    _, wrong = check.compare(CELL, table, check.parse_sim(SIM), check.parse_sim(MISMATCH))
    assert any(item.startswith(f"{name} at {point}") for item in wrong)


@pytest.mark.parametrize("name, factor, fails", [("rp", 1.24, False), ("rp", 1.26, True), ("rp", 0.76, False),
                                                 ("rp", 0.74, True), ("bw_p_mhz", 1.14, False),
                                                 ("bw_p_mhz", 1.16, True), ("bw_n_mhz", 0.86, False),
                                                 ("bw_n_mhz", 0.84, True), ("idd_ua", 1.049, False),
                                                 ("idd_ua", 1.051, True)])
def test_tolerance_edge(name, factor, fails):
    table = predicted()
    measured = check.parse_sim(SIM)
    bench = {"rp": "zin", "bw_p_mhz": "cdu_ac", "bw_n_mhz": "cdu_ac", "idd_ua": "cdu_ac"}[name]
    table["tt"][name] = measured[(bench, "tt", 1.0)][name] * factor
    _, wrong = check.compare(CELL, table, measured, check.parse_sim(MISMATCH))
    assert any(item.startswith(f"{name} at tt") for item in wrong) == fails


@pytest.mark.parametrize("error, bench, fails", [(0.0079, 0.006, False), (0.0081, 0.006, True),
                                                 (0.0374, 0.03, False), (0.0376, 0.03, True),
                                                 (0.0224, 0.03, True), (0.0041, 0.006, False),
                                                 (0.0039, 0.006, True)])
def test_tracking_error_tolerance_is_a_quarter_or_its_floor(error, bench, fails):
    assert check.agrees(CELL, "error", 1 - error, 1 - bench) != fails


@pytest.mark.parametrize("change, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_peaking_tolerance_is_one_decibel(change, fails):
    table = predicted()
    measured = check.parse_sim(SIM)
    table["ss_hot"]["peak_n_loaded_db"] = measured[("cdu_peak", "ss_hot", 1.1)]["peak_n_loaded_db"] + change
    _, wrong = check.compare(CELL, table, measured)
    assert any(item.startswith("peak_n_loaded_db at ss_hot") for item in wrong) == fails


def test_exchanged_paths_fail():
    table = predicted()
    for point in CELL.points:
        entry = table[point]
        entry["bw_p_mhz"], entry["bw_n_mhz"] = entry["bw_n_mhz"], entry["bw_p_mhz"]
        entry["alpha_p"], entry["alpha_n"] = entry["alpha_n"], entry["alpha_p"]
        entry["rp"], entry["rn"] = entry["rn"], entry["rp"]
    _, wrong = check.compare(CELL, table, check.parse_sim(SIM), check.parse_sim(MISMATCH))
    assert any(item.startswith("bandwidth order") for item in wrong)


def test_exchanged_bench_paths_fail():
    measured = check.parse_sim(SIM)
    for key, figures in measured.items():
        if key[0] == "cdu_ac":
            figures["bw_p_mhz"], figures["bw_n_mhz"] = figures["bw_n_mhz"], figures["bw_p_mhz"]
    _, wrong = check.compare(CELL, predicted(), measured, check.parse_sim(MISMATCH))
    assert any(item.startswith("bandwidth order") for item in wrong)


@pytest.mark.parametrize("cut, message", [("zin ss_hot bias=1.1", "no zin run at ss_hot"),
                                          ("cdu_ac ff_hot bias=1.5", "no cdu_ac run at ff_hot"),
                                          ("cdu_peak ss_cold bias=0.6", "no cdu_peak run at ss_cold")])
def test_missing_run_fails(cut, message):
    text = "\n".join(line for line in SIM.splitlines() if not line.startswith(cut + ":"))
    with pytest.raises(EngineError, match=message):
        check.compare(CELL, predicted(), check.parse_sim(text), check.parse_sim(MISMATCH))


def test_missing_figure_fails():
    text = SIM.replace("bw_n_mhz=", "bw_x_mhz=")
    with pytest.raises(EngineError, match="printed no bw_n_mhz"):
        check.compare(CELL, predicted(), check.parse_sim(text), check.parse_sim(MISMATCH))


def test_garbled_output_fails():
    with pytest.raises(EngineError, match="unparsed"):
        check.parse_sim((CASES / "predict_sim_garbled.txt").read_text())
    with pytest.raises(EngineError, match="no bench figures"):
        check.parse_sim("")


def test_missing_mismatch_run_fails():
    with pytest.raises(EngineError, match="no mismatch run"):
        check.compare(CELL, predicted(), check.parse_sim(SIM), check.parse_sim(SIM))


# the engine's verdicts against the benches'

def targets():
    from hatchsize.cdu import size as cdu
    from hatchsize.engine import read_spec
    spec, corners = read_spec(ROOT / "spec" / "cddita.toml")
    return cddita.targets(spec, corners, str(ROOT / "spec" / "cddita.toml"), ROOT / "tables")[0]


def test_recorded_verdicts_agree():
    rows, wrong = check.verdicts(CELL, predicted(), check.parse_sim(SIM), targets())
    assert wrong == [] and len(rows) == 4 * 13 + 1


@pytest.mark.parametrize("said, value, disagrees", [("met", 149.0, True), ("met", 151.0, False),
                                                    ("missed", 151.0, True), ("missed", 149.0, False),
                                                    ("marginal", 149.0, False), ("marginal", 151.0, False)])
def test_verdicts_disagree_only_where_not_marginal(said, value, disagrees):
    table = predicted()
    measured = check.parse_sim(SIM)
    entry = table["tt"]
    entry["missed"] = [name for name in entry["missed"] if name != "bw_n_mhz"] + (["bw_n_mhz"] if said == "missed" else [])
    entry["marginal"] = [name for name in entry["marginal"] if name != "bw_n_mhz"] + (["bw_n_mhz"] if said == "marginal" else [])
    measured[("cdu_ac", "tt", 1.0)]["bw_n_mhz"] = value
    _, wrong = check.verdicts(CELL, table, measured, targets())
    assert any(item.startswith("bw_n_mhz at tt") for item in wrong) == disagrees


def test_prediction_without_verdict_lists_fails():
    table = predicted()
    del table["ss_cold"]["marginal"]
    with pytest.raises(EngineError, match="no missed and marginal lists"):
        check.verdicts(CELL, table, check.parse_sim(SIM), targets())


def test_wiring_sums_both_nets_of_a_capacitor(tmp_path):
    (tmp_path / "cell.spice").write_text("* x\nCw0 ap__a1 an__b2 1e-15\nCw1 ap__c3 vss 2e-15\nR0 ap ap__a1 10\n")
    assert check.wiring(tmp_path / "cell.spice") == {"ap": pytest.approx(3e-15), "an": pytest.approx(1e-15),
                                                   "vss": pytest.approx(2e-15)}
    (tmp_path / "bad.spice").write_text("Cw0 ap__a1 an__b2 one\n")
    with pytest.raises(EngineError, match="unparsed value"):
        check.wiring(tmp_path / "bad.spice")
    with pytest.raises(EngineError):
        check.wiring(tmp_path / "none.spice")
