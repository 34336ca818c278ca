import os
import subprocess
from pathlib import Path

import pytest

from hatchsize.engine import EngineError, check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIM = (CASES / "predict_sim.txt").read_text()
MISMATCH = (CASES / "predict_mismatch.txt").read_text()


def signoff_sim(out, *arguments):
    command = ["signoff", "sim", "signoff/cddita.toml", *arguments, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """the benches on the extracted cdu at each compared corner and core bias, and 40 mismatch samples at tt"""
    out = tmp_path_factory.mktemp("predictions")
    corners = signoff_sim(out / "corners", "cdu_ac", "zin", "fvf_loop", "--corner", "tt,ss_hot,ff_hot", "--at",
                          "bias=1,1.1,1.5", "--samples", "0")
    samples = signoff_sim(out / "mismatch", "cdu_ac", "--corner", "tt", "--at", "bias=1", "--samples", "40")
    return check.parse_sim(corners), check.parse_sim(samples), out / "corners" / "netlists" / "cdu.spice"


def test_predictions_agree_with_the_extracted_benches(extracted):
    measured, mismatch, _ = extracted
    rows, wrong = check.compare(check.predictions(ROOT / "sizes.toml"), measured, mismatch, loops=True)
    assert len(rows) == 8 + 8 + 3 + 2 + 3 * len(check.LOOP_FIGURES)
    assert wrong == []


def test_wiring_allowance_agrees_with_the_extraction(extracted):
    from hatchsize.engine import cdu, read_spec
    spec, corners = read_spec(ROOT / "spec" / "cddita.toml")
    allowance = cdu.Spec(spec, corners).wiring
    rows, wrong = check.wiring_rows(allowance, check.wiring(extracted[2]))
    assert wrong == []


# the comparison itself, on recorded output of signoff sim (tests/cases)

def predicted():
    return check.predictions(CASES / "predict_sizes.toml")


def test_recorded_runs_agree():
    rows, wrong = check.compare(predicted(), check.parse_sim(SIM), check.parse_sim(MISMATCH), loops=True)
    assert wrong == [] and len(rows) == 21 + 24


@pytest.mark.parametrize("name, point, change, fails", [
    ("pm_p_loaded_deg", "tt", 7.9, False), ("pm_p_loaded_deg", "tt", 8.1, True),
    ("pm_n_deg", "ss_hot", -7.9, False), ("pm_n_deg", "ss_hot", -8.1, True),
    ("gain_boost_db", "ff_hot", 1.4, False), ("gain_boost_db", "ff_hot", -1.6, True)])
def test_loop_tolerance_edge(name, point, change, fails):
    table = predicted()
    measured = check.parse_sim(SIM)
    bias = round(float(table[point]["bias"]), 4)
    load = 350.0 if name.endswith("loaded_deg") else 0.0
    figure = check.LOOP_FIGURES[name][0]
    table[point][name] = measured[("fvf_loop", point, bias, load)][figure] + change
    _, wrong = check.compare(table, measured, loops=True)
    assert any(item.startswith(f"{name} at {point}") for item in wrong) == fails


def test_loop_gain_off_by_a_factor_of_two_fails():
    table = predicted()
    table["tt"]["gain_n_db"] += 6.02
    _, wrong = check.compare(table, check.parse_sim(SIM), loops=True)
    assert any(item.startswith("gain_n_db at tt") for item in wrong)


def test_free_and_loaded_margins_exchanged_fail():
    table = predicted()
    for point in check.LOOP_POINTS:
        entry = table[point]
        entry["pm_p_deg"], entry["pm_p_loaded_deg"] = entry["pm_p_loaded_deg"], entry["pm_p_deg"]
    _, wrong = check.compare(table, check.parse_sim(SIM), loops=True)
    assert any(item.startswith("pm_p_deg") for item in wrong)


def test_missing_loop_runs_fail():
    free = "\n".join(line for line in SIM.splitlines() if "load_ff=350" not in line)
    with pytest.raises(EngineError, match="no loaded fvf_loop run at tt"):
        check.compare(predicted(), check.parse_sim(free), loops=True)
    none = "\n".join(line for line in SIM.splitlines() if not line.startswith("fvf_loop ss_hot"))
    with pytest.raises(EngineError, match="no fvf_loop run at ss_hot"):
        check.compare(predicted(), check.parse_sim(none), loops=True)
    with pytest.raises(EngineError, match="printed no pm_boost_deg"):
        check.compare(predicted(), check.parse_sim(SIM.replace("pm_boost_deg=", "pm_booster_deg=")), loops=True)


@pytest.mark.parametrize("name, point", [("bw_n_mhz", "tt"), ("rz", "ff_hot"), ("alpha_p", "ss_hot"),
                                         ("idd_ua", "tt"), ("sigma_p", "tt")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails(name, point, factor):
    table = predicted()
    table[point][name] = table[point][name] * factor
    _, wrong = check.compare(table, check.parse_sim(SIM), check.parse_sim(MISMATCH))
    assert any(item.startswith(f"{name} at {point}") for item in wrong)


@pytest.mark.parametrize("factor, fails", [(1.24, False), (1.26, True), (0.76, False), (0.74, True)])
def test_tolerance_edge(factor, fails):
    table = predicted()
    measured = check.parse_sim(SIM)
    table["tt"]["rp"] = measured[("zin", "tt", 1.0)]["rp"] * factor
    _, wrong = check.compare(table, measured, check.parse_sim(MISMATCH))
    assert any(item.startswith("rp at tt") for item in wrong) == fails


def test_exchanged_paths_fail():
    table = predicted()
    for point in ("tt", "ss_hot"):
        entry = table[point]
        entry["bw_p_mhz"], entry["bw_n_mhz"] = entry["bw_n_mhz"], entry["bw_p_mhz"]
        entry["alpha_p"], entry["alpha_n"] = entry["alpha_n"], entry["alpha_p"]
        entry["rp"], entry["rn"] = entry["rn"], entry["rp"]
    _, wrong = check.compare(table, check.parse_sim(SIM), check.parse_sim(MISMATCH))
    assert any(item.startswith("bandwidth order") for item in wrong)


def test_exchanged_bench_paths_fail():
    measured = check.parse_sim(SIM)
    for key, figures in measured.items():
        if key[0] == "cdu_ac":
            figures["bw_p_mhz"], figures["bw_n_mhz"] = figures["bw_n_mhz"], figures["bw_p_mhz"]
    _, wrong = check.compare(predicted(), measured, check.parse_sim(MISMATCH))
    assert any(item.startswith("bandwidth order") for item in wrong)


@pytest.mark.parametrize("cut, message", [("zin ss_hot bias=1.1", "no zin run at ss_hot"),
                                          ("cdu_ac ff_hot bias=1.5", "no cdu_ac run at ff_hot")])
def test_missing_run_fails(cut, message):
    text = "\n".join(line for line in SIM.splitlines() if not line.startswith(cut + ":"))
    with pytest.raises(EngineError, match=message):
        check.compare(predicted(), check.parse_sim(text), check.parse_sim(MISMATCH))


def test_missing_figure_fails():
    text = SIM.replace("bw_n_mhz=", "bw_x_mhz=")
    with pytest.raises(EngineError, match="printed no bw_n_mhz"):
        check.compare(predicted(), check.parse_sim(text), check.parse_sim(MISMATCH))


def test_garbled_output_fails():
    with pytest.raises(EngineError, match="unparsed"):
        check.parse_sim((CASES / "predict_sim_garbled.txt").read_text())
    with pytest.raises(EngineError, match="no bench figures"):
        check.parse_sim("")


def test_missing_mismatch_run_fails():
    with pytest.raises(EngineError, match="no mismatch run"):
        check.compare(predicted(), check.parse_sim(SIM), check.parse_sim(SIM))


def test_wiring_sums_both_nets_of_a_capacitor(tmp_path):
    (tmp_path / "cell.spice").write_text("* x\nCw0 ap__a1 an__b2 1e-15\nCw1 ap__c3 vss 2e-15\nR0 ap ap__a1 10\n")
    assert check.wiring(tmp_path / "cell.spice") == {"ap": pytest.approx(3e-15), "an": pytest.approx(1e-15),
                                                   "vss": pytest.approx(2e-15)}
    (tmp_path / "bad.spice").write_text("Cw0 ap__a1 an__b2 one\n")
    with pytest.raises(EngineError, match="unparsed value"):
        check.wiring(tmp_path / "bad.spice")
    with pytest.raises(EngineError):
        check.wiring(tmp_path / "none.spice")
