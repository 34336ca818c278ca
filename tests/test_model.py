"""The engine's nodal model of the whole cell against the benches on the schematic netlist, without wiring."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hatchsize import spice
from hatchsize.cddita import size as cddita
from hatchsize.cdu import CELL, size as cdu
from hatchsize.engine import check, read_spec, read_toml

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "cddita.toml"
POINTS = ("tt", "ss_hot", "ff_hot", "ss_cold")
BENCHES = ("cdu_ac", "zin", "cdu_peak")
WORKERS = 2


def corners():
    limits = read_toml(ROOT / "signoff" / "cddita.limits.toml", "limits file")
    return {corner["name"]: corner for corner in limits["corner"]}


def at_corner(text, corner, bias):
    """a bench deck of benches/ moved from tt to a corner of the limits file, with its currents at bias"""
    swaps = [(".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib mos_{corner['process']}\n.temp {corner['temp']:g}"),
             (".lib cornerRES.lib res_typ", f".lib cornerRES.lib res_{corner.get('res', 'typ')}"),
             (".control", ".control\nset num_threads=1")]
    for old, new in swaps:
        if old not in text:
            raise AssertionError(f"the bench has no {old!r}")
        text = text.replace(old, new, 1)
    text, count = re.subn(r"(?m)^(\.param vdd=)\S+", rf"\g<1>{corner['vdd']:g}", text)
    text, more = re.subn(r"(?m)^(\.param .*\bbias=)\S+", rf"\g<1>{bias:g}", text)
    assert count == 1 and more == 1, "the bench has no .param vdd and bias"
    return text


def run(folder, bench, corner, bias):
    deck = at_corner((ROOT / "benches" / f"{bench}.spice").read_text(), corners()[corner], bias)
    log = spice.run(folder / f"{bench}_{corner}", bench, deck, f"{bench} at {corner}", timeout=1800)
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return (bench, corner, bias), figures


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    spec, limits = read_spec(SPEC)
    targets, _ = cddita.targets(spec, limits, str(SPEC), ROOT / "tables")
    biases = {point["name"]: point["bias"] for point in targets.points}
    jobs = [(bench, corner, biases[corner]) for corner in POINTS for bench in BENCHES]
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = dict(pool.map(lambda job: run(folder, *job), jobs))
    # the model without wiring, as the schematic has none
    targets.wiring = {net: 0.0 for net in targets.wiring}
    targets.series = {side: 0.0 for side in targets.series}
    cell = cdu.from_sizes(ROOT / "sizes.toml")
    names = {point["name"]: point for point in targets.points}
    predicted = {corner: cdu.predict(cell, targets, names[corner], loops=False) for corner in POINTS}
    return predicted, measured, biases


# bench figure, prediction, rule of hatchsize check
COMPARED = [("cdu_ac", "alpha_p", "alpha_p", "error"), ("cdu_ac", "alpha_n", "alpha_n", "error"),
            ("cdu_ac", "bw_p_mhz", "bw_p_mhz", "bandwidth"), ("cdu_ac", "bw_n_mhz", "bw_n_mhz", "bandwidth"),
            ("cdu_ac", "idd_ua", "idd_ua", "supply"), ("zin", "rp", "rp", "share"), ("zin", "rn", "rn", "share"),
            ("zin", "rz", "rz", "share"), ("cdu_peak", "peak_p_db", "peak_p_db", "peak"),
            ("cdu_peak", "peak_n_db", "peak_n_db", "peak"), ("cdu_peak", "peak_p_loaded_db", "peak_p_loaded_db", "peak"),
            ("cdu_peak", "peak_n_loaded_db", "peak_n_loaded_db", "peak")]


@pytest.mark.parametrize("corner", POINTS)
def test_model_agrees_with_the_schematic(schematic, corner):
    predicted, measured, biases = schematic
    wrong = []
    for bench, figure, name, rule in COMPARED:
        found = measured[(bench, corner, biases[corner])]
        assert figure in found, f"{bench} at {corner} printed no {figure}"
        if not check.agrees(CELL, rule, predicted[corner][name], found[figure]):
            wrong.append(f"{name}: model {predicted[corner][name]:.4g}, schematic {found[figure]:.4g}")
    assert wrong == []


def test_bandwidth_within_fifteen_percent_of_the_schematic(schematic):
    predicted, measured, biases = schematic
    for corner in POINTS:
        for side in "pn":
            bench = measured[("cdu_ac", corner, biases[corner])][f"bw_{side}_mhz"]
            assert abs(predicted[corner][f"bw_{side}_mhz"] / bench - 1) <= 0.15, (corner, side)


def test_corner_deck_moves_every_setting():
    text = (ROOT / "benches" / "cdu_ac.spice").read_text()
    moved = at_corner(text, corners()["ss_cold"], 0.6)
    assert ".lib cornerMOSlv.lib mos_ss\n.temp -40" in moved and ".lib cornerRES.lib res_wcs" in moved
    assert re.search(r"(?m)^\.param vdd=1\.08 .*\bbias=0\.6$", moved)
    with pytest.raises(AssertionError, match="mos_tt"):
        at_corner(moved, corners()["tt"], 1.0)
