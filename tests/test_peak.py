import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from hatchsize import features
from test_netlist import IDEAL_CDU, IDEAL_INPUTS, ROOT, cdu, generate, netlist, simulate
from test_zin import head, with_cell

# a second-order cell: Iz/Ip and Iz/In through a series RLC driven from a buffer, with Q = sqrt(L/C)/R = 2 at
# 100 MHz. Its peak over the DC value is Q / sqrt(1 - 1/(4 Q^2)) = 2.0656, or 6.30 dB
RESONANT = """\
eb b vss a vss 1
rs b c 250
ls c d 795.77n
cs d vss 3.1831p
gz vss z d vss 1m
.ends
"""

# the same, with p and n sensed across 5 kOhm, so that a load capacitor on them adds a pole
SENSED = IDEAL_INPUTS.replace("vsp p vss 0", "vsp p pr 0\nrpr pr vss 5k").replace(
    "vsn n vss 0", "vsn n nr 0\nrnr nr vss 5k") + RESONANT

# output conductance at z, so that a hold voltage that moves shows in Iz, and a cell whose input currents
# also drive vb, as a cell's common-gate devices couple into it; a hold that follows a replica on vb carries
# that to z
LEAKY = SENSED.replace(".ends", "rzo z vss 10k\n.ends")
KICKING = LEAKY.replace(".ends", "fkp vss vb vsp 1\nfkn vss vb vsn 1\n.ends")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("peak")
    shutil.copy(ROOT / "sizes.toml", folder / "sizes.toml")
    for script in ("gen_cdu.py", "gen_bench.py"):
        done = generate(script, folder / "sizes.toml", folder)
        assert done.returncode == 0, done.stderr
    return folder


def second_order(frequency, q=2.0, f0=100e6):
    s = 1j * frequency / f0
    return 1 / (s * s + s / q + 1)


def peaking(frequency, response):
    """the bench's definition: largest gain over the 100 kHz value in the band, 0 for a falling response"""
    gain = 20 * np.log10(np.abs(response) / abs(response[0]))
    return max(0.0, float(gain[1:].max()))


def bench_grid():
    points = int(round(2 * 1000)) + 1
    return np.concatenate([[1e5], 20e6 * 10 ** (np.arange(points) / 1000)])


def test_bench_is_cdu_ac_with_load_capacitors(generated):
    peak, cdu_ac = netlist(generated, "cdu_peak_tb"), netlist(generated, "cdu_ac_tb")
    extra = [line for line in head(peak) if line not in head(cdu_ac)]
    assert sorted(extra) == ["Cln n 0 350f m=1", "Clp p 0 350f m=1"]
    assert [line for line in head(cdu_ac) if line not in head(peak)] == []
    control = peak.split(".control", 1)[1]
    assert control.count("ac dec 1000 20e6 2e9") == 4
    assert control.count("ac lin 1 1e5 1e5") == 4
    for name in ("peak_p_db", "peak_n_db", "peak_p_loaded_db", "peak_n_loaded_db"):
        assert re.search(rf"(?m)^print {name}$", control), name
    assert control.index("alter @vhold[dc] = hold") < control.index("ac lin")


def test_ideal_cell_has_no_peaking(generated):
    figures, log = simulate(generated, with_cell(netlist(generated, "cdu_peak_tb"), IDEAL_CDU))
    # a one-pole response falls from 100 kHz on, so peaking reads 0, not a negative number
    for name in ("peak_p_db", "peak_n_db", "peak_p_loaded_db", "peak_n_loaded_db"):
        assert figures[name] == 0, name
    assert figures["peak_p_max"] < -0.01


def test_bench_measures_a_second_order_peak(generated):
    figures, _ = simulate(generated, with_cell(netlist(generated, "cdu_peak_tb"), IDEAL_INPUTS + RESONANT))
    q = 2.0
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert expected == pytest.approx(6.30, abs=0.01)
    for name in ("peak_p_db", "peak_n_db"):
        assert figures[name] == pytest.approx(expected, abs=0.05), name
    # p and n are held at 0 V by the ideal cell, so the load capacitors carry no current
    for name in ("peak_p_loaded_db", "peak_n_loaded_db"):
        assert figures[name] == pytest.approx(expected, abs=0.05), name


def test_load_sits_on_the_inputs(generated):
    """with 5 kOhm into each input, the loaded response gains a pole at 1/(2 pi 5 kOhm 350 fF), 91 MHz"""
    figures, _ = simulate(generated, with_cell(netlist(generated, "cdu_peak_tb"), SENSED))
    grid = bench_grid()
    unloaded = peaking(grid, second_order(grid))
    loaded = peaking(grid, second_order(grid) / (1 + 2j * math.pi * grid * 5e3 * 350e-15))
    assert loaded < unloaded - 0.2
    for side in "pn":
        assert figures[f"peak_{side}_db"] == pytest.approx(unloaded, abs=0.05)
        assert figures[f"peak_{side}_loaded_db"] == pytest.approx(loaded, abs=0.05)


@pytest.mark.parametrize("bench", ["cdu_peak_tb", "cdu_ac_tb", "zin_tb"])
def test_hold_does_not_follow_vb(generated, bench):
    """a cell that drives vb with its input current leaves z, held by a dc source, where it was"""
    text = netlist(generated, bench)
    quiet, _ = simulate(generated, with_cell(text, LEAKY))
    kicked, _ = simulate(generated, with_cell(text, KICKING))
    names = {"cdu_peak_tb": ("peak_p_db", "peak_n_db"), "cdu_ac_tb": ("alpha_p", "alpha_n", "bw_p_mhz"),
             "zin_tb": ("rp", "rn")}[bench]
    for name in names:
        assert kicked[name] == pytest.approx(quiet[name], rel=1e-6, abs=1e-9), name


def test_hold_sits_at_the_replica_node(generated):
    text = netlist(generated, "cdu_peak_tb").replace(
        "alter @vhold[dc] = hold\n", "alter @vhold[dc] = hold\nop\nlet held = v(z)\nlet replica = v(br)\n"
        "print held\nprint replica\n", 1)
    figures, _ = simulate(generated, with_cell(text, LEAKY))
    assert figures["held"] == pytest.approx(figures["replica"], abs=1e-9)
    assert figures["replica"] == pytest.approx(cdu()["vag"], abs=0.03)


# the extracted cell at ss_cold, bias 1, where the replica hold of the first benches rang at 525 MHz

# ngspice fits whole steps between the ends, so a sweep of 2000 a decade comes out slightly coarser
DENSE = "ac dec 2100 90e6 2.2e9"
SWEEPS = ("peak_p", "peak_n", "peak_p_loaded", "peak_n_loaded")


# the replica devices of the first benches, which copied the cell of that time (follower at Ib1, m1 at 24/0.5 um)
FIRST_REPLICA = {"XM1R ": "XM1R ar vb br 0 sg13_lv_nmos w=24u l=0.5u ng=12 m=1",
                 "XMFR ": "XMFR vrep ar gr 0 sg13_lv_nmos w=34u l=0.5u ng=17 m=1",
                 "Ifr ": "Ifr gr 0 {1*bias*ib1}"}


def replica_hold(text):
    """the first benches' hold: z driven by a unity vcvs from the replica's node B, whose common-gate copy
    shares vb with the cell, with the replica devices of those benches"""
    lines = [line for line in text.split("\n") if not line.startswith(("Ivr ", "XMRR ", "alter @vhold"))]
    for start, line in FIRST_REPLICA.items():
        found = [index for index, old in enumerate(lines) if old.startswith(start)]
        assert len(found) == 1, start
        lines[found[0]] = line
    text = "\n".join(lines)
    assert "Vhold zh 0 {vag}" in text
    return text.replace("Vhold zh 0 {vag}", "Ez zh 0 br 0 1")


@pytest.fixture(scope="module")
def dense():
    bench = ROOT / "benches" / "cdu_peak.spice"
    assert bench.is_file(), f"{bench} is missing, run make netlist first"
    (ROOT / "build" / "tests").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="peak_dense_", dir=ROOT / "build" / "tests"))
    text = bench.read_text()
    assert text.count("ac dec 1000 20e6 2e9") == 4
    text = text.replace("ac dec 1000 20e6 2e9", DENSE)
    (folder / "mended.spice").write_text(text)
    (folder / "replica.spice").write_text(replica_hold(text))
    relative = folder.relative_to(ROOT)
    (folder / "dense.toml").write_text(
        'include = "signoff/cddita.toml"\n\n'
        f'[[bench]]\nname = "peak_mended"\ndeck = "{relative}/mended.spice"\n\n'
        f'[[bench]]\nname = "peak_replica"\ndeck = "{relative}/replica.spice"\n')
    done = subprocess.run(["signoff", "sim", str(relative / "dense.toml"), "peak_mended", "peak_replica",
                           "--corner", "ss_cold", "--at", "bias=1", "--samples", "0", "--out", str(folder / "out")],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {bench: folder / "out" / "spec" / bench / "ss_cold_bias_1.0" for bench in ("peak_mended", "peak_replica")}


@pytest.mark.parametrize("sweep", SWEEPS)
def test_mended_hold_leaves_no_narrow_feature(dense, sweep):
    _, narrow = features.measure(dense["peak_mended"] / f"{sweep}.txt", start=1e8, stop=2e9, points=2000)
    assert narrow == [], "; ".join(features.describe(feature) for feature in narrow)


@pytest.mark.parametrize("sweep", ["peak_p", "peak_n"])
def test_replica_hold_shows_its_resonance(dense, sweep):
    _, narrow = features.measure(dense["peak_replica"] / f"{sweep}.txt", start=1e8, stop=2e9, points=2000)
    assert any(500e6 < feature.frequency < 550e6 for feature in narrow), \
        "; ".join(features.describe(feature) for feature in narrow) or "no narrow feature"
