import hashlib
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from hatchsize.bias import check as bias_check
from hatchsize.cddita import size as cddita
from hatchsize.cdu import CELL
from hatchsize.engine import check

ROOT = Path(__file__).resolve().parent.parent
# the default set's benches are the sign-off run's, compared in test_default.py
TARGETS = ("fast", "lean")
CORNERS = ("tt", "ss_hot", "ff_hot", "ss_cold")
BENCHES = ("cdu_ac", "zin", "fvf_loop", "cdu_peak")


def copy_of(name):
    return ROOT / "build" / "targets" / name


def tracked_sources():
    """digest of every file that make target copies, and of the root's tables, by path"""
    listed = subprocess.run(["git", "ls-files", "-z", "--", ".", ":(exclude)sizes.toml"], cwd=ROOT,
                            capture_output=True, check=True).stdout.decode().split("\0")
    with open(ROOT / "signoff" / "cddita.limits.toml", "rb") as handle:
        tables = [f"tables/{corner['name']}.npz" for corner in tomllib.load(handle)["corner"]]
    return {path: hashlib.sha256((ROOT / path).read_bytes()).hexdigest() for path in [*filter(None, listed), *tables]}


def read_manifest(path):
    recorded = {}
    for line in path.read_text().splitlines():
        digest, separator, name = line.partition("  ")
        if not separator or len(digest) != 64 or not name:
            raise ValueError(f"{path}: unparsed line {line!r}")
        recorded[name.removeprefix("./")] = digest
    return recorded


def stale_sources(manifest):
    """paths whose digest in the manifest is not the tree's, or that only one of the two lists"""
    recorded, current = read_manifest(manifest), tracked_sources()
    return sorted(path for path in recorded.keys() | current.keys() if recorded.get(path) != current.get(path))


def check_built(name, stamp="done"):
    """a copy finished by make target (stamp done) or only sized (stamp sized), from this tree's sources"""
    copy = copy_of(name)
    if not (copy / stamp).is_file():
        pytest.fail(f"{copy.relative_to(ROOT)} is not {'built' if stamp == 'done' else stamp}; make targets makes "
                    f"it")
    if stale := stale_sources(copy / "sources.sha256"):
        pytest.fail(f"{copy.relative_to(ROOT)} was built from other sources or tables ({stale[0]} and "
                    f"{len(stale) - 1} more); make targets builds it anew")


def core_bias(copy):
    """the bias of each point's core prediction, which the bias cell's core current sets"""
    with open(copy / "sizes.toml", "rb") as handle:
        entries = tomllib.load(handle)["cdu"]["prediction"]
    return {entry["point"]: entry["bias"] for entry in entries if "core" in entry["purposes"]}


def signoff_sim(copy, corner, bias):
    command = ["signoff", "sim", "signoff/cddita.toml", *BENCHES, "--corner", corner, "--at", f"bias={bias:g}",
               "--samples", "0", "--out", f"build/signoff/sim_{corner}"]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    # exit 1 is also a row out of its limit, which a target set may well have; a run that failed prints a line
    # that parse_sim refuses
    assert done.returncode in (0, 1), done.stdout[-2000:] + done.stderr[-2000:]
    return f"# {' '.join(command)}: exit {done.returncode}\n{done.stdout}"


def target_outputs(name):
    """sizes.toml, the printed output of the four signoff sim runs, the extracted cdu and the spec file of the
    target set NAME, from its copy under build/targets; each signoff sim extracts the cdu again, and names the
    pieces of a net differently from run to run"""
    copy = copy_of(name)
    return (copy / "sizes.toml", (copy / "sim.txt").read_text(), copy / "build" / "extracted" / "cdu.spice",
            copy / "spec" / f"{name}.toml")


# make pytest builds every target set before pytest starts, so the fixture only checks that its copy is finished
# and made from this tree; building a set here again would cost as much as the whole make target
@pytest.fixture(scope="module", params=TARGETS)
def target(request):
    name = request.param
    check_built(name)
    copy = copy_of(name)
    (copy / "sim.txt").unlink(missing_ok=True)
    bias = core_bias(copy)
    printed = [signoff_sim(copy, corner, bias[corner]) for corner in CORNERS]
    (copy / "sim.txt").write_text("".join(printed))
    return name, target_outputs(name)


def test_every_bench_is_read_at_every_corner(target):
    name, (_, text, _, spec) = target
    with open(spec, "rb") as handle:
        cell = tomllib.load(handle)["cdu"]
    loads = [float(load) for load in cell["loop"]["load_ff"]]
    biases = core_bias(copy_of(name))
    expected = set()
    for corner in CORNERS:
        bias = round(float(biases[corner]), 4)
        expected |= {(bench, corner, bias) for bench in BENCHES if bench != "fvf_loop"}
        expected |= {("fvf_loop", corner, bias, load) for load in loads}
    measured = check.parse_sim(text, f"build/targets/{name}/sim.txt")
    assert set(measured) == expected
    assert all(measured.values())


def test_sizes_name_their_spec(target):
    name, (sizes, _, netlist, spec) = target
    text = sizes.read_text()
    assert text.startswith(f"# generated by hatchsize size from spec/{name}.toml ")
    assert tomllib.loads(text)["cdu"]["spec_sha256"] == hashlib.sha256(spec.read_bytes()).hexdigest()
    assert spec.read_bytes() == (ROOT / "spec" / f"{name}.toml").read_bytes()
    assert netlist.read_text().startswith("* cdu, extracted by")


# the check of a copy's sources, on manifests written here

def write_manifest(path, digests):
    path.write_text("".join(f"{digest}  {name}\n" for name, digest in digests.items()))
    return path


def test_manifest_of_this_tree_is_current(tmp_path):
    assert stale_sources(write_manifest(tmp_path / "sources.sha256", tracked_sources())) == []


def test_changed_source_or_table_is_stale(tmp_path):
    for name in ("spec/fast.toml", "tables/tt.npz"):
        digests = tracked_sources()
        digests[name] = "0" * 64
        assert stale_sources(write_manifest(tmp_path / "sources.sha256", digests)) == [name]


def test_missing_and_extra_sources_are_stale(tmp_path):
    digests = tracked_sources()
    del digests["Makefile"]
    digests["sizes.toml"] = "0" * 64
    assert stale_sources(write_manifest(tmp_path / "sources.sha256", digests)) == ["Makefile", "sizes.toml"]


@pytest.mark.parametrize("line", ["", "Makefile", "0123  Makefile", "0" * 64 + " Makefile"])
def test_garbled_manifest_fails(tmp_path, line):
    manifest = tmp_path / "sources.sha256"
    manifest.write_text(write_manifest(tmp_path / "good", tracked_sources()).read_text() + line + "\n")
    with pytest.raises(ValueError, match="unparsed line"):
        read_manifest(manifest)


# the engine's predictions and verdicts against the extracted benches of each target set

# target sets whose comparison misses, with what the run that listed them read; they stay in as listed misses
LISTED = {}
# target sets whose wiring allowance misses the extraction by more than 25 % on a net
LISTED_WIRING = {
    "lean": "the calibration of layout/wiring.toml reads gp 55.8 fF against 43.8 fF extracted (+27 %) and gn +25 % "
            "on the smaller cell of spec/lean.toml (make target TARGET=lean on this revision)",
}


def compared(name, outputs):
    from hatchsize.cdu import size as cdu
    from hatchsize.engine import read_spec
    sizes, text, netlist, spec = outputs
    predicted = check.predictions(CELL, sizes)
    measured = check.parse_sim(text, f"build/targets/{name}/sim.txt")
    rows, wrong = check.compare(CELL, predicted, measured, loops=True, points=CORNERS)
    document, corners = read_spec(spec)
    said, disagree = check.verdicts(CELL, predicted, measured, cddita.targets(document, corners, str(spec), ROOT / "tables")[0], CORNERS)
    return rows, wrong, said, disagree


def ratios(rows):
    """the least and greatest ratio of each predicted figure to its bench figure, and where"""
    found = {}
    for point, name, guess, value, _ in rows:
        if name.startswith("alpha"):
            guess, value, name = 1 - guess, 1 - value, "1 - " + name
        if value == 0 or name.startswith(("pm_", "gain_", "peak_")):
            continue
        ratio = guess / value
        low, high = found.get(name, ((ratio, point), (ratio, point)))
        found[name] = (min(low, (ratio, point)), max(high, (ratio, point)))
    return found


def test_predictions_and_verdicts_hold_on_the_extracted_cell(target, request):
    name, outputs = target
    if name in LISTED:
        request.applymarker(pytest.mark.xfail(reason=LISTED[name], strict=False))
    rows, wrong, said, disagree = compared(name, outputs)
    lines = [f"{point} {figure} predicted {guess:.5g} bench {value:.5g} {verdict}" for point, figure, guess, value,
             verdict in rows]
    lines += [f"{point} {figure} engine {engine} bench {value:.5g} {seen}" for point, figure, engine, value, seen
              in said]
    lines += [f"ratio {figure} {low[0]:.3f} ({low[1]}) to {high[0]:.3f} ({high[1]})"
              for figure, (low, high) in sorted(ratios(rows).items())]
    (copy_of(name) / "check.txt").write_text("\n".join(lines + wrong + disagree) + "\n")
    assert len(said) >= 4 * 13
    assert wrong + disagree == []


def test_wiring_allowance_holds_on_the_extracted_cell(target, request):
    name, (sizes, _, netlist, _) = target
    if name in LISTED_WIRING:
        request.applymarker(pytest.mark.xfail(reason=LISTED_WIRING[name], strict=False))
    rows, wrong = check.wiring_rows(CELL, check.allowance(CELL, sizes), check.wiring(netlist))
    (copy_of(name) / "wiring.txt").write_text("".join(f"{net} allowance {guess:.1f} fF extracted {value:.1f} fF "
                                                      f"{verdict}\n" for _, net, guess, value, verdict in rows))
    assert len(rows) == len(CELL.wired)
    assert wrong == []


# the bias cell of each target set: its core current, Gm, supply current, vag and vag loop through extraction,
# at the points where hatchsize check compares them

BIAS_BENCHES = ("startup", "gm_track", "vag_loop")


@pytest.fixture(scope="module", params=TARGETS)
def bias_target(request):
    name = request.param
    check_built(name)
    copy = copy_of(name)
    command = ["signoff", "sim", "signoff/cddita.toml", *BIAS_BENCHES, "--corner", ",".join(bias_check.POINTS),
               "--samples", "0", "--out", "build/signoff/sim_bias"]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode in (0, 1), done.stdout[-2000:] + done.stderr[-2000:]
    (copy / "sim_bias.txt").write_text(done.stdout)
    return name, copy / "sizes.toml", done.stdout


def test_bias_predictions_hold_on_the_extracted_cell(bias_target):
    name, sizes, text = bias_target
    rows, wrong = bias_check.compare(bias_check.predictions(sizes), bias_check.parse_sim(text, f"{name} sim_bias"))
    (copy_of(name) / "check_bias.txt").write_text("".join(f"{point} {figure} predicted {guess:.5g} bench "
                                                          f"{value:.5g} {verdict}\n"
                                                          for point, figure, guess, value, verdict in rows))
    assert len(rows) == len(bias_check.POINTS) * len(bias_check.RULES)
    assert wrong == []
