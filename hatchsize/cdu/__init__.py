"""The current differencing unit: its model (model.py), sizing (size.py) and hand calculation (handcalc.py),
and the table of the cell that the engine is handed (CELL)."""

from hatchsize.engine import Cell, Target

# nets whose wiring capacitance the model carries
WIRED = ("p", "n", "ap", "an", "gp", "gn", "x")
# series resistance of each input: pin, device and terminal
SERIES = {"p": ("m2p", "d"), "n": ("m5n", "d")}
BENCHES = ("cdu_ac", "cdu_peak", "zin", "fvf_loop")
# core points compared by hatchsize check
POINTS = ("tt", "ss_hot", "ff_hot", "ss_cold")

# the engine's tolerance of each figure, as hatchsize check holds it against the benches: a prediction this close
# to its bound is marginal
ERROR_SHARE, ERROR_FLOOR = 0.25, 0.002
SIGMA_SHARE = 0.25
BANDWIDTH_SHARE = 0.15
PEAK_DB = 1.0
MARGIN_DEG = 10.0
SUPPLY_SHARE = 0.05
# input and output resistances, the wiring allowance and sigma of alpha
SHARE = 0.25
GAIN_DB = 1.5

# rule: kind, tolerance
TOLERANCES = {"error": ("error", (ERROR_SHARE, ERROR_FLOOR)), "bandwidth": ("relative", BANDWIDTH_SHARE),
              "supply": ("relative", SUPPLY_SHARE), "share": ("relative", SHARE), "peak": ("absolute", PEAK_DB),
              "gain": ("absolute", GAIN_DB), "margin": ("absolute", MARGIN_DEG)}

# compared figures at each point: prediction key, bench, bench figure, tolerance rule
FIGURES = {
    "alpha_p": ("cdu_ac", "alpha_p", "error"),
    "alpha_n": ("cdu_ac", "alpha_n", "error"),
    "bw_p_mhz": ("cdu_ac", "bw_p_mhz", "bandwidth"),
    "bw_n_mhz": ("cdu_ac", "bw_n_mhz", "bandwidth"),
    "peak_p_db": ("cdu_peak", "peak_p_db", "peak"),
    "peak_n_db": ("cdu_peak", "peak_n_db", "peak"),
    "peak_p_loaded_db": ("cdu_peak", "peak_p_loaded_db", "peak"),
    "peak_n_loaded_db": ("cdu_peak", "peak_n_loaded_db", "peak"),
    "rp": ("zin", "rp", "share"),
    "rn": ("zin", "rn", "share"),
    "rz": ("zin", "rz", "share"),
    "idd_ua": ("cdu_ac", "idd_ua", "supply"),
}

# loop figures of the fvf_loop bench at the same points: prediction key, bench figure, loaded, tolerance rule
LOOP_FIGURES = {
    "gain_p_db": ("gain_p_db", False, "gain"), "pm_p_deg": ("pm_p_deg", False, "margin"),
    "pm_p_loaded_deg": ("pm_p_deg", True, "margin"), "gain_n_db": ("gain_n_db", False, "gain"),
    "pm_n_deg": ("pm_n_deg", False, "margin"), "pm_n_loaded_deg": ("pm_n_deg", True, "margin"),
    "gain_boost_db": ("gain_boost_db", False, "gain"), "pm_boost_deg": ("pm_boost_deg", False, "margin"),
}


def tracking(side):
    """the tracking error of a path as the engine checks it: the bench's 1 - alpha with the predicted 3 sigma,
    since the corners run without mismatch"""
    return lambda alpha, entry: abs(1 - alpha) + 3 * float(entry[f"sigma_{side}"])


def targets():
    found = {}
    for side in "pn":
        found.update({
            f"track_{side}": Target("track", "cdu_ac", f"alpha_{side}", None, "track", "max", tracking(side)),
            f"bw_{side}_mhz": Target("bw", "cdu_ac", f"bw_{side}_mhz", None, "bw_mhz", "min"),
            f"peak_{side}_db": Target("peak", "cdu_peak", f"peak_{side}_db", None, "peak_db", "max"),
            f"peak_{side}_loaded_db": Target("peak", "cdu_peak", f"peak_{side}_loaded_db", None, "peak_db", "max"),
            f"pm_{side}": Target("pm", "fvf_loop", f"pm_{side}_deg", "free", "pm", "min"),
            f"pm_{side}_loaded": Target("pm", "fvf_loop", f"pm_{side}_deg", "loaded", "pm", "min"),
        })
    found["pm_boost"] = Target("pm", "fvf_loop", "pm_boost_deg", "free", "pm", "min")
    found["supply_ua"] = Target("core", "cdu_ac", "idd_ua", None, "supply_ua", "max", points=("tt",))
    return found


CELL = Cell(name="cdu", wired=WIRED, series=SERIES, benches=BENCHES, points=POINTS, figures=FIGURES,
            tolerances=TOLERANCES, loop_bench="fvf_loop", loop_figures=LOOP_FIGURES,
            sigma=("tt", "cdu_ac", {"sigma_p": "alpha_p", "sigma_n": "alpha_n"}),
            ordered={"bandwidth order": ("cdu_ac", "bw_p_mhz", "bw_n_mhz", "p", "n")},
            complements={"alpha_p": "track_err_p", "alpha_n": "track_err_n"}, targets=targets())
