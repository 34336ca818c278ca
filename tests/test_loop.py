import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hatchsize import loop
from hatchsize.loop import LoopError
from test_netlist import ROOT
from test_peak import replica_hold

sys.path.insert(0, str(ROOT / "xschem"))
import gen_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
TWO_POLE = CASES / "loop_two_pole.spice"
HEADER = ".temp 27\n"

# the two-pole deck as it stands sits 0.7 degrees over 45, and 7.5 % more load on the driving net and the gates
# takes it 0.7 under
DESIGNS = {
    "over": {},
    "under": {"c_drive": 7.85e-15, "c_gates": 15.7e-15},
    "under_one": {"gm_drive": 5e-7},
    "positive": {"gm_drive": -1e-3},
    "open_end": {"c_mid": 1.59e-15, "c_drive": 0, "c_gates": 0},
}


def parameters(text):
    """names and values of the .param lines of a deck written in plain numbers"""
    found = {}
    for line in re.findall(r"(?m)^\.param (.*)$", text):
        for word in line.split():
            name, value = word.split("=")
            found[name] = float(value)
    return found


def header(design):
    overrides = DESIGNS[design]
    if not overrides:
        return HEADER
    return HEADER + ".param " + " ".join(f"{name}={value:g}" for name, value in overrides.items()) + "\n"


def hand_calculation(design):
    """T = gm_mid Z_mid gm_drive (Z_drive || Z_gates), two real poles: the gain at 100 kHz, the crossing and the
    margin. With x = f^2, |T| = 1 is (1 + x/f1^2)(1 + x/f2^2) = A0^2, a quadratic in x, with no root for A0 < 1."""
    values = parameters(TWO_POLE.read_text()) | DESIGNS[design]
    shunt = 1 / (1 / values["r_drive"] + 1 / values["r_gates"])
    a0 = values["gm_mid"] * values["r_mid"] * values["gm_drive"] * shunt
    f1 = 1 / (2 * math.pi * values["r_mid"] * values["c_mid"])
    f2 = 1 / (2 * math.pi * shunt * (values["c_drive"] + values["c_gates"]))
    gain = 20 * np.log10(abs(a0 / ((1 + 1j * 1e5 / f1) * (1 + 1j * 1e5 / f2))))
    if a0 < 1:
        return gain, None, None
    a, b, c = 1 / (f1 * f1 * f2 * f2), 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 * a0
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / f2))
    return gain, crossing, margin


def run_two_pole(folder, design, deck=None):
    margins, moved = loop.run(deck or TWO_POLE.read_text(), "", "cdu", header(design), folder)
    assert moved == {}
    assert list(margins) == ["two"]
    return margins["two"]


# hand calculation through ngspice

@pytest.mark.parametrize("design, side", [("over", 1), ("under", -1)])
def test_two_pole_loop_matches_the_hand_calculation(tmp_path, design, side):
    gain, crossing, margin = hand_calculation(design)
    assert side * (margin - 45) > 0.6
    found = run_two_pole(tmp_path, design)
    assert found.gain_db == pytest.approx(gain, abs=0.05)
    assert found.ugf_hz == pytest.approx(crossing, rel=0.005)
    assert found.pm_deg == pytest.approx(margin, abs=0.3)
    assert side * (found.pm_deg - 45) > 0
    assert found.note == "" and len(found.crossings) == 1


def test_misread_probe_misses_the_hand_calculation(tmp_path):
    """Tv with its sign lost, or the two sides of the probe read the other way round, moves the figures far past
    the tolerances of the hand check"""
    gain, _, _ = hand_calculation("over")
    run_two_pole(tmp_path, "over")
    frequency, (drive, gates) = loop.read_wrdata(tmp_path / "tian_two_v.txt", ["v(drive)", "v(drive_gates)"])
    _, (current,) = loop.read_wrdata(tmp_path / "tian_two_i.txt", ["i(vtian_two)"])
    unsigned = loop.loop_gain([-value for value in drive], gates, current)
    assert abs(20 * math.log10(abs(unsigned[0])) - gain) > 6
    swapped = loop.margin(frequency, loop.loop_gain(gates, drive, current))
    assert abs(swapped.gain_db - gain) > 6


def test_probe_put_in_backwards_reads_under_one(tmp_path):
    """a probe from the gates to the driving net reads the reverse transmission, near -6 dB at 60 dB of loop
    gain, so the loop reads as not regulating"""
    deck = TWO_POLE.read_text()
    for old, new in (("Vtian_two drive drive_gates", "Vtian_two drive_gates drive"),
                     ("Itian_two 0 drive ", "Itian_two 0 drive_gates "),
                     ("v(drive) v(drive_gates)", "v(drive_gates) v(drive)")):
        assert deck.count(old) == 1
        deck = deck.replace(old, new)
    found = run_two_pole(tmp_path, "over", deck)
    assert found.pm_deg == 0 and found.note
    assert found.gain_db == pytest.approx(-6.02, abs=0.1)


def test_loop_under_one_prints_no_margin(tmp_path, monkeypatch, capsys):
    gain, _, _ = hand_calculation("under_one")
    assert gain < -6
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text(header("under_one"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert loop.main([str(TWO_POLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "pm_two_deg = 0.000" in lines
    assert any(line.startswith("loop two: no unity-gain crossing") for line in lines)
    printed = float(next(line for line in lines if line.startswith("gain_two_db = ")).split("=")[1])
    assert printed == pytest.approx(gain, abs=0.05)
    assert not any(line.startswith("ugf_two_mhz") for line in lines)


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(LoopError, match="not negative feedback"):
        run_two_pole(tmp_path, "positive")


def test_sweep_that_ends_above_one_fails(tmp_path):
    with pytest.raises(LoopError, match="undecided"):
        run_two_pole(tmp_path, "open_end")


# margin and loop gain on made-up arrays

# 47 points a decade, so that no crossing falls on a point
GRID = 10 ** np.arange(5, 11 + 1e-9, 1 / 47)


def shaped(decibels, degrees):
    """a loop gain whose magnitude in dB and phase in degrees run straight, in log frequency, between knots at
    each decade from 100 kHz to 100 GHz"""
    knots = np.arange(5, 12)
    magnitude = np.interp(np.log10(GRID), knots, decibels)
    phase = np.interp(np.log10(GRID), knots, degrees)
    return list(GRID), list(10 ** (magnitude / 20) * np.exp(1j * np.radians(phase)))


# crossings at 10^6.5, 10^7.5 and 10^8.5 Hz
THREE_CROSSINGS = [20, 10, -10, 10, -10, -30, -50]


@pytest.mark.parametrize("degrees, least", [
    ([-10, -140, -160, -100, -120, -150, -170], 6.5),
    ([-10, -100, -120, -140, -160, -170, -175], 8.5),
])
def test_least_margin_over_every_crossing(degrees, least):
    found = loop.margin(*shaped(THREE_CROSSINGS, degrees))
    assert [round(math.log10(at), 6) for at, _ in found.crossings] == [6.5, 7.5, 8.5]
    assert sorted(round(value, 6) for _, value in found.crossings) == [30, 50, 70]
    assert found.pm_deg == pytest.approx(30)
    assert found.ugf_hz == pytest.approx(10 ** least)
    assert found.gain_db == pytest.approx(20)
    assert "3 unity-gain crossings, the least margin is printed" in loop.report({"two": found})


ONE_CROSSING = [30, 20, 10, -10, -30, -50, -70]


@pytest.mark.parametrize("start", [59, -59])
def test_phase_inside_the_sense_limit_passes(start):
    found = loop.margin(*shaped(ONE_CROSSING, [start, start - 30, start - 60, start - 90, -200, -250, -270]))
    assert found.ugf_hz == pytest.approx(10 ** 7.5)
    assert found.pm_deg == pytest.approx(180 + start - 75)


@pytest.mark.parametrize("start", [61, -61, 180])
def test_phase_past_the_sense_limit_fails(start):
    with pytest.raises(LoopError, match="not negative feedback"):
        loop.margin(*shaped(ONE_CROSSING, [start, start - 30, start - 60, start - 90, -200, -250, -270]))


def test_unwrapped_phase_carries_past_minus_180():
    found = loop.margin(*shaped(ONE_CROSSING, [-10, -60, -150, -210, -250, -270, -270]))
    assert found.pm_deg == pytest.approx(180 - 180)
    found = loop.margin(*shaped(ONE_CROSSING, [-10, -80, -180, -240, -250, -270, -270]))
    assert found.pm_deg == pytest.approx(-30)


def phase_jump(degrees):
    """a loop gain whose phase falls by degrees within one step at 16 MHz, as a narrow feature does"""
    frequency, values = shaped(ONE_CROSSING, [-10, -30, -50, -70, -90, -110, -130])
    jump = int(np.searchsorted(GRID, 10 ** 7.2))
    return frequency, values[:jump] + [value * cmath.exp(-1j * math.radians(degrees)) for value in values[jump:]]


def test_phase_jump_inside_the_step_limit_passes():
    assert loop.margin(*phase_jump(85)).pm_deg == pytest.approx(180 - 60 - 85)


@pytest.mark.parametrize("degrees", [95, 190])
def test_phase_jump_past_the_step_limit_fails(degrees):
    """a fall of 190 degrees reads as a rise of 170 once unwrapped, and the margin would read 360 degrees high"""
    with pytest.raises(LoopError, match="cannot be unwrapped"):
        loop.margin(*phase_jump(degrees))


def test_phase_jump_past_the_last_crossing_is_left_alone():
    """far above the crossing, where the gain is 40 dB under 1, a narrow feature turns no margin"""
    frequency, values = shaped(ONE_CROSSING, [-10, -30, -50, -70, -90, -110, -130])
    turned = values[:-1] + [values[-1] * cmath.exp(-1j * math.radians(190))]
    assert abs(turned[-1]) < 0.1
    assert loop.margin(frequency, turned).pm_deg == pytest.approx(loop.margin(frequency, values).pm_deg)


def test_gain_under_one_reads_no_margin():
    found = loop.margin(*shaped([-0.01, -5, -10, -20, -30, -40, -50], [0, -45, -90, -90, -90, -90, -90]))
    assert found.pm_deg == 0 and math.isnan(found.ugf_hz)
    assert found.gain_db == pytest.approx(-0.01)
    assert "no unity-gain crossing" in found.note
    printed = loop.report({"two": found}).splitlines()
    assert printed[0].startswith("loop two: no unity-gain crossing")
    assert "pm_two_deg = 0.000" in printed and not any(line.startswith("ugf_") for line in printed)


@pytest.mark.parametrize("end", [0, 0.01])
def test_gain_at_one_at_the_end_of_the_sweep_fails(end):
    with pytest.raises(LoopError, match="undecided"):
        loop.margin(*shaped([40, 30, 20, 10, 5, 2, end], [-10, -45, -90, -90, -90, -90, -90]))


def test_gain_just_under_one_at_the_end_passes():
    found = loop.margin(*shaped([40, 30, 20, 10, 5, 2, -0.01], [-10, -45, -90, -90, -90, -90, -90]))
    assert math.log10(found.ugf_hz) == pytest.approx(11 - 0.01 / 2.01, abs=1e-9)


@pytest.mark.parametrize("frequency, values", [([], []), ([1e5], [10]), ([1e5, 1e6, 1e7], [10, 0.1]),
                                               ([1e5, 1e6], [10, 0.1, 0.01])])
def test_margin_needs_two_points_of_each(frequency, values):
    with pytest.raises(LoopError, match="differ in length"):
        loop.margin(frequency, values)


def test_margin_of_a_zero_fails():
    with pytest.raises(LoopError, match="exactly 0"):
        loop.margin([1e5, 1e6, 1e7], [10, 0, 0.1])


def test_loop_gain_by_hand():
    # Tv = 2, Ti = 3: T = (6 - 1)/(2 + 3 + 2)
    assert loop.loop_gain([-2], [1], [0.25]) == [pytest.approx(5 / 7)]
    # gates that take none of the injected current leave Tv alone
    assert loop.loop_gain([-40], [1], [1e-12]) == [pytest.approx(40, rel=1e-9)]
    # the sense of Tv: a driving net that follows the gates in phase is positive feedback
    assert loop.loop_gain([40], [1], [1e-12])[0].real < 0


@pytest.mark.parametrize("drive, gates, current", [([1, 2], [1, 2], [1]), ([1], [1, 2], [1, 2]),
                                                   ([1, 2], [1], [1, 2])])
def test_loop_gain_of_mismatched_runs_fails(drive, gates, current):
    with pytest.raises(LoopError, match="differ in length"):
        loop.loop_gain(drive, gates, current)


@pytest.mark.parametrize("drive, gates, current, message", [([1], [0], [0.5], "no signal"),
                                                            ([1], [1], [0], "no signal"),
                                                            ([3], [1], [0.5], "undefined")])
def test_loop_gain_of_a_dead_probe_fails(drive, gates, current, message):
    with pytest.raises(LoopError, match=message):
        loop.loop_gain(drive, gates, current)


# wrdata files

NAMES = ["v(drive)", "v(drive_gates)"]


def test_wrdata_file_is_read():
    frequency, (drive, gates) = loop.read_wrdata(CASES / "loop_good.txt", NAMES)
    assert frequency == [1e5, 1.04712855e5, 1.09647820e5]
    assert drive[0] == complex(9.93148420e-01, -7.60170363e-04)
    assert gates[2] == complex(-6.85266697e-03, -8.33489151e-04)


@pytest.mark.parametrize("name, message", [
    ("loop_missing.txt", "missing"),
    ("loop_empty.txt", "empty"),
    ("loop_wrong_header.txt", "expected frequency v\\(drive\\)"),
    ("loop_header_only.txt", "fewer than two"),
    ("loop_one_point.txt", "fewer than two"),
    ("loop_short_row.txt", "line 3 is not 5 numbers"),
    ("loop_not_number.txt", "line 3 is not 5 numbers"),
    ("loop_nan.txt", "line 3 is not 5 numbers"),
    ("loop_inf.txt", "line 3 is not 5 numbers"),
    ("loop_overflow.txt", "line 3 holds a value that is not finite"),
    ("loop_falling.txt", "do not rise"),
    ("loop_repeated.txt", "do not rise"),
    ("loop_zero_frequency.txt", "do not rise"),
])
def test_garbled_wrdata_fails(name, message):
    assert (CASES / name).is_file() == (name != "loop_missing.txt")
    with pytest.raises(LoopError, match=message):
        loop.read_wrdata(CASES / name, NAMES)


def test_current_file_of_other_frequencies_fails(tmp_path):
    (tmp_path / "tian_two_v.txt").write_text((CASES / "loop_good.txt").read_text())
    (tmp_path / "tian_two_i.txt").write_text(" frequency i(vtian_two) i(vtian_two)\n 1e5 0.5 0\n 1.1e5 0.5 0\n"
                                             " 1.2e5 0.5 0\n")
    with pytest.raises(LoopError, match="different frequencies"):
        loop.read_loops(tmp_path, {"two": ("drive", "drive_gates")})


# opening the gates of a cell

# follower mf drives g, which m2 and m3 take on their gates; inside the cell bias reaches a gate alone, and gb
# is a neighbour whose name starts as g's does
SCHEMATIC = """\
.subckt amp vdd vss in out bias
Xmp a in vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
Xmf vdd a g vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Xms g bias vss vss sg13_lv_nmos w=2u l=3u ng=1 m=1
Xm2 out g vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
Xm3 d3 g vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
Xm4 d3 gb vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
Xmb gb gb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
Xr a c vss rppd w=0.5u l=10u m=1 b=0
Xmc vss c vss vss sg13_lv_nmos w=4u l=4u ng=2 m=1
.ends
"""

# as extracted: g in pieces g__*, joined by wire resistors, one device written over two lines
EXTRACTED = """\
.subckt amp vdd vss in out bias
X0 a__a_1t1 in vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X1 vdd a__a_1t4 g vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X2 g__a_1t9 bias vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=3u
X3 out g__a_1t2 vss vss
+ sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X4 out g__a_1t5 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X5 d3 g__a_1t5 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X6 d3 gb__a_2t1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X7 gb gb vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=1u
Rw1 g g__a_1t2 12.5
Rw2 g__a_1t2 g__a_1t5 8.2
Rw3 g g__a_1t9 3.1
Rw4 a__a_1t1 a__a_1t4 20.4
Rw5 gb gb__a_2t1 5.5
C1 g__a_1t2 vss 1.2f
C2 g__a_1t5 vss 0.8f
.ends amp
"""


def body(text, cell):
    return text.split(f".subckt {cell}", 1)[1].split(".ends", 1)[0].split("\n")[1:-1]


@pytest.mark.parametrize("cell, moved", [(SCHEMATIC, ["Xm2", "Xm3"]), (EXTRACTED, ["X3", "X4", "X5"])])
def test_gates_move_to_a_port_of_their_own(cell, moved):
    opened, counts = loop.open_gates(cell, "amp", ["g"])
    assert counts == {"g": len(moved)}
    assert opened.startswith(".subckt amp_loops vdd vss in out bias g g_gates\n")
    lines = body(opened, "amp_loops")
    assert sorted(line.split()[0] for line in lines if "g_gates" in line.split()) == moved
    assert all(line.split()[2] == "g_gates" for line in lines if line.split()[0] in moved)
    # the rest of the cell is as it was, with its continuation lines joined
    original = loop._logical_lines("\n".join(body(cell, "amp")))
    unmoved = [line for line in lines if line.split()[0] not in moved]
    assert unmoved == [line for line in original if line.split()[0] not in moved]
    assert not any(line.split()[2].startswith("g__") for line in lines if " sg13_lv_" in line)


def test_two_nets_open_in_order():
    opened, counts = loop.open_gates(SCHEMATIC, "amp", ["gb", "g"])
    assert counts == {"gb": 2, "g": 2}
    assert opened.startswith(".subckt amp_loops vdd vss in out bias gb gb_gates g g_gates\n")


@pytest.mark.parametrize("cell, nets, message", [
    (SCHEMATIC, ["d3"], "no MOS gate of amp is on net d3"),
    (SCHEMATIC, ["out"], "out is a port of amp"),
    (SCHEMATIC, ["bias"], "bias is a port of amp"),
    (SCHEMATIC.replace(" bias\n", "\n", 1), ["bias"], "net bias of amp is left with nothing"),
    (EXTRACTED.replace(" bias\n", "\n", 1), ["bias"], "net bias of amp is left with nothing"),
    (SCHEMATIC.replace(".subckt amp", ".subckt amplifier"), ["g"], "no .subckt amp"),
    (SCHEMATIC.replace(".ends", ""), ["g"], "has no .ends"),
])
def test_gates_that_cannot_move_fail(cell, nets, message):
    with pytest.raises(LoopError, match=message):
        loop.open_gates(cell, "amp", nets)


# a bench of amp with its own copy of the cell and of the models, which the netlist under test replaces
BENCH = """\
* amp loop bench
xamp vdd 0 in out bias amp
Vdd vdd 0 1.2
Vin in 0 0.6
Vbias bias 0 0.5
Rout out vdd 10k
Vtian_g g g_gates dc 0 ac 0
Itian_g 0 g dc 0 ac 0
.subckt amp vdd vss in out bias
Rstale vdd vss 1
.ends
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.control
ac dec 50 1e5 1e11
.endc
.end
"""


def test_bench_deck_opens_the_cell_behind_its_probe():
    text, loops, moved = loop.bench_deck(BENCH, SCHEMATIC, "amp", "* corner\n.temp 27\n")
    assert loops == {"g": ("g", "g_gates")} and moved == {"g": 2}
    lines = text.split("\n")
    assert lines[0] == "* amp loop bench"
    assert "xamp vdd 0 in out bias g g_gates amp_loops" in lines
    assert "Rstale vdd vss 1" not in lines and not any(line.startswith(".lib") for line in lines)
    assert lines.count(".subckt amp vdd vss in out bias") == 1
    assert lines.count(".subckt amp_loops vdd vss in out bias g g_gates") == 1
    # the header follows the deck's own parameters, so that its values hold
    assert lines.index(".param vdd=1.2") < lines.index(".temp 27") < lines.index(".control")
    assert lines[-2:] == [".end", ""]


def test_bench_probe_leaves_the_cell_alone():
    bench = BENCH.replace("Rout out vdd 10k", "Rout out vdd 10k\nRg g_gates 0 1k")
    text, loops, moved = loop.bench_deck(bench, SCHEMATIC, "amp", HEADER)
    assert loops == {"g": ("g", "g_gates")} and moved == {}
    assert "xamp vdd 0 in out bias amp" in text.split("\n") and "amp_loops" not in text


@pytest.mark.parametrize("old, new, message", [
    ("Itian_g 0 g dc 0 ac 0\n", "", "no current source Itian_g"),
    ("Itian_g 0 g dc", "Itian_g 0 g_gates dc", "no current source Itian_g"),
    ("Vtian_g g g_gates dc 0 ac 0\nItian_g 0 g dc 0 ac 0\n", "", "no Tian probe"),
    ("xamp vdd 0 in out bias amp\n", "xamp vdd 0 in out bias amp\nxspare vdd 0 in out bias amp\n",
     "one instance of amp, not 2"),
    ("Vtian_g g g_gates", "Vtian_g g g_open", "must run from g to g_gates"),
    ("Rout out vdd 10k", "Rout out vdd 10k\nRg g 0 1k", "its driving net g is not"),
])
def test_bench_that_cannot_be_opened_fails(old, new, message):
    assert BENCH.count(old) == 1
    bench = BENCH.replace(old, new)
    with pytest.raises(LoopError, match=message):
        loop.bench_deck(bench, SCHEMATIC, "amp", HEADER)


def test_schematic_bench_opens_the_gates_of_each_loop():
    bench, cell = ROOT / "benches" / "fvf_loop.spice", ROOT / "build" / "netlist" / "cdu.spice"
    assert bench.is_file() and cell.is_file(), "run make netlist first"
    text, loops, moved = loop.bench_deck(bench.read_text(), cell.read_text(), "cdu", HEADER)
    assert loops == {"p": ("gp", "gp_gates"), "n": ("gn", "gn_gates"), "boost": ("g9", "g9_gates")}
    assert moved == {"gp": 2, "gn": 2, "g9": 1}
    lines = body(text, "cdu_loops")
    gates = {net: sorted(line.split()[0] for line in lines if line.split()[2] == f"{net}_gates")
             for net in ("gp", "gn", "g9")}
    assert gates == {"gp": ["Xm2p", "Xm3p"], "gn": ["Xm4n", "Xm5n"], "g9": ["Xm9"]}
    assert "xdut vdd 0 ib1 vb p n z gp gp_gates gn gn_gates g9 g9_gates cdu_loops" in text.split("\n")


# command line

def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([str(TWO_POLE)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("Error:") and "SIGNOFF_NETLIST" in out


def test_main_with_a_missing_deck_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "empty.spice").write_text("")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.setenv(name, str(tmp_path / "empty.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert loop.main([str(tmp_path / "nothing.spice")]) == 1
    assert capsys.readouterr().out.startswith("Error:")


# the extracted cell through signoff

def signoff_sim(prefix, benches, corner, at):
    """benches {name: deck text} run through signoff sim on the extracted cell at one point; {bench: its run
    folder}"""
    (ROOT / "build" / "tests").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=prefix, dir=ROOT / "build" / "tests"))
    relative = folder.relative_to(ROOT)
    config = ['include = "signoff/cddita.toml"\n']
    for name, text in benches.items():
        (folder / f"{name}.spice").write_text(text)
        config.append(f'[[bench]]\nname = "{name}"\ncommand = "python3 -m hatchsize.loop {relative}/{name}.spice"\n'
                      f'cell = "cdu"\n')
    (folder / "loops.toml").write_text("\n".join(config))
    command = ["signoff", "sim", str(relative / "loops.toml"), *benches, "--corner", corner, "--samples", "0",
               "--out", str(folder / "out")]
    for value in at:
        command += ["--at", value]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    folders = {}
    for name in benches:
        runs = sorted((folder / "out" / "spec" / name).glob(f"{corner}_*"))
        assert len(runs) == 1, f"{name}: {runs}"
        folders[name] = runs[0]
    return folders


def figures(folder):
    """the figures a run of hatchsize.loop printed, and its other lines"""
    log = (folder / "command.log").read_text()
    found = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log)}
    return found, [line for line in log.splitlines() if " = " not in line]


def fvf_loop_bench():
    bench = ROOT / "benches" / "fvf_loop.spice"
    assert bench.is_file(), f"{bench} is missing, run make netlist first"
    return bench.read_text()


def replaced(text, changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def replica_loop_bench(text):
    """the first benches' replica hold, with a probe where its follower MFR drives the gate of M2R"""
    text = replaced(replica_hold(text), [
        ("XM2R br gr 0 0 ", "XM2R br gr_gates 0 0 "),
        ("Vtian_p ", "Vtian_replica gr gr_gates dc 0 ac 0\nItian_replica 0 gr dc 0 ac 0\nVtian_p "),
        (".endc", gen_bench.loop_case("replica", "gr") + ".endc"),
    ])
    assert "Ez zh 0 br 0 1" in text and "XM1R ar vb br " in text
    return text


def node_a_bench(text):
    """the n loop opened at node A, where the follower mfn takes its gate, in place of its probe at gn"""
    return replaced(text, [
        ("Vtian_n gn gn_gates ", "Vtian_n_at_a an an_gates "),
        ("Itian_n 0 gn ", "Itian_n_at_a 0 an "),
        (gen_bench.loop_case("n", "gn"), gen_bench.loop_case("n_at_a", "an")),
    ])


@pytest.fixture(scope="module")
def replica():
    return signoff_sim("loop_replica_", {"loop_replica": replica_loop_bench(fvf_loop_bench())}, "ss_cold",
                       ["bias=1"])["loop_replica"]


# fvf_loop itself runs as loop_node_g, so that no row of the project judges this run: its rows miss at 350 fF
@pytest.fixture(scope="module")
def node_a():
    text = fvf_loop_bench()
    return signoff_sim("loop_node_a_", {"loop_node_g": text, "loop_node_a": node_a_bench(text)}, "tt",
                       ["bias=1", "load_ff=350"])


def test_replica_hold_has_no_margin(replica):
    found, notes = figures(replica)
    # its probe sits on bench nets, so the cell's three loops open as in fvf_loop and no fourth
    assert [note.split(":")[0] for note in notes] == ["net gp", "net gn", "net g9"]
    assert {"pm_p_deg", "pm_n_deg", "pm_boost_deg"} <= set(found)
    assert found["pm_replica_deg"] < 45
    assert 500 < found["ugf_replica_mhz"] < 550


def test_only_the_follower_takes_its_gate_from_node_a(node_a):
    """each finger of mfn is a device of its own in the extracted cell, between vdd and gn"""
    _, notes = figures(node_a["loop_node_a"])
    with open(ROOT / "sizes.toml", "rb") as handle:
        follower = next(device for device in tomllib.load(handle)["cdu"]["device"] if device["name"] == "mfn")
    assert f"net an: {follower['ng']} gates moved behind the probe" in notes
    assert not any(note.startswith("net gn") for note in notes)
    lines = body((node_a["loop_node_a"] / "loop.sp").read_text(), "cdu_loops")
    moved = [line.split() for line in lines if " an_gates " in line]
    assert len(moved) == follower["ng"]
    for words in moved:
        assert words[2] == "an_gates" and words[5] == "sg13_lv_nmos" and "l=0.5u" in words
        assert sorted(node.split("__")[0] for node in (words[1], words[3])) == ["gn", "vdd"]


def test_n_loop_reads_alike_at_node_a_and_node_g(node_a):
    """the two break points of one loop read a little apart, as the loop is not unilateral at either; 2 degrees
    and 0.5 dB sit well inside a phase error of 20 degrees and a factor of 2 (6 dB) in loop gain"""
    (at_g, _), (at_a, _) = figures(node_a["loop_node_g"]), figures(node_a["loop_node_a"])
    assert at_a["pm_n_at_a_deg"] == pytest.approx(at_g["pm_n_deg"], abs=2)
    assert at_a["gain_n_at_a_db"] == pytest.approx(at_g["gain_n_db"], abs=0.5)
    assert at_a["pm_p_deg"] == pytest.approx(at_g["pm_p_deg"], abs=0.05)
