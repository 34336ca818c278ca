import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hatchsize import cli, features, spice
from hatchsize.features import FeatureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ROLL_OFF = 250e6


def grid(points=2000, start=1e8, stop=2e9):
    """the frequencies of ngspice's ac dec POINTS START STOP"""
    decades = math.log10(stop / start)
    return np.geomspace(start, stop, math.floor(points * decades + 1e-6) + 1)


def roll_off(frequency, corner=ROLL_OFF):
    return np.abs(1 / (1 + 1j * frequency / corner))


def resonance(frequency, centre, quality, rise):
    """1 + a times a second-order band-pass of unit peak, with 1 + a = rise in dB (a notch when negative)"""
    u = quality * (frequency / centre - centre / frequency)
    return np.abs(1 + (10 ** (rise / 20) - 1) / (1 + 1j * u))


def built_width(centre, quality, rise):
    """span at half the prominence of resonance()

    With g = 1 + a and u = Q (f/f0 - f0/f), |H|^2 = (g^2 + u^2) / (1 + u^2). Half the prominence in dB is
    |H|^2 = g, reached at u^2 = g, and there f+ - f- = f0 sqrt(g) / Q exactly.
    """
    return centre * math.sqrt(10 ** (rise / 20)) / quality


def quality_for(fraction, rise):
    return math.sqrt(10 ** (rise / 20)) / fraction


def test_resonance_as_seen_at_ss_cold_is_narrow():
    frequency = grid()
    found, narrow = features.find_features(frequency, roll_off(frequency) * resonance(frequency, 525e6, 500, 2))
    assert [feature.kind for feature in narrow] == ["peak"]
    assert narrow[0].frequency == pytest.approx(525e6, abs=1e6)
    # two points a width at 2000 points a decade, so only a factor of 2 is excluded here
    assert narrow[0].width == pytest.approx(built_width(525e6, 500, 2), rel=0.2)
    assert len(found) == 2


def test_small_resonance_between_points_is_found():
    frequency = grid()
    step = frequency[1] / frequency[0]
    centre = frequency[np.searchsorted(frequency, 525e6)] * math.sqrt(step)
    _, narrow = features.find_features(frequency, roll_off(frequency) * resonance(frequency, centre, 500, 0.2))
    peaks = [feature for feature in narrow if feature.kind == "peak"]
    assert len(peaks) == 1
    assert peaks[0].frequency == pytest.approx(centre, abs=1e6)
    assert features.FLOOR < peaks[0].prominence < 0.2


def test_broad_peaking_is_found_and_not_narrow():
    frequency = grid()
    quality = 1.0
    natural = 150e6 / math.sqrt(1 - 1 / (2 * quality ** 2))
    ratio = frequency / natural
    found, narrow = features.find_features(frequency, np.abs(1 / (1 - ratio ** 2 + 1j * ratio / quality)))
    assert [feature.kind for feature in found] == ["peak"]
    assert found[0].frequency == pytest.approx(150e6, rel=0.01)
    assert found[0].width > 0.3 * found[0].frequency
    assert narrow == []


def test_monotone_roll_off_holds_no_feature():
    frequency = grid()
    assert features.find_features(frequency, roll_off(frequency)) == ([], [])


@pytest.mark.parametrize("fractions", [(0.095, 0.105), (0.105, 0.095)])
def test_widths_either_side_of_the_limit(fractions):
    frequency = grid()
    centres = (200e6, 1.2e9)
    magnitude = np.ones_like(frequency)
    for centre, fraction in zip(centres, fractions):
        magnitude *= resonance(frequency, centre, quality_for(fraction, 2), 2)
    found, narrow = features.find_features(frequency, magnitude)

    peaks = [feature for feature in found if feature.kind == "peak"]
    assert len(peaks) == 2
    for peak, centre, fraction in zip(peaks, centres, fractions):
        assert peak.frequency == pytest.approx(centre, rel=1e-3)
        assert peak.width == pytest.approx(fraction * centre, rel=0.01)
    narrow_centre = centres[fractions.index(0.095)]
    assert [(feature.kind, round(feature.frequency / 1e6)) for feature in narrow] == [("peak", narrow_centre / 1e6)]


def test_narrow_notch_is_found():
    frequency = grid()
    _, narrow = features.find_features(frequency, roll_off(frequency) * resonance(frequency, 700e6, 300, -6))
    assert [feature.kind for feature in narrow] == ["notch"]
    assert narrow[0].frequency == pytest.approx(700e6, abs=1e6)
    assert narrow[0].prominence > 3


@pytest.mark.parametrize("rise", [2.0, -6.0])
def test_width_against_hand_calculation(rise):
    frequency = grid()
    kind = "peak" if rise > 0 else "notch"
    found, narrow = features.find_features(frequency, resonance(frequency, 525e6, 50, rise))
    assert [feature.kind for feature in found] == [kind]
    feature = found[0]
    assert feature.frequency == pytest.approx(525e6, abs=0.1e6)
    assert feature.prominence == pytest.approx(abs(rise), abs=0.02)
    assert feature.width == pytest.approx(built_width(525e6, 50, rise), rel=0.02)
    # the magnitude is symmetric in log frequency about its centre
    assert feature.low < 525e6 < feature.high
    assert math.sqrt(feature.low * feature.high) == pytest.approx(525e6, rel=1e-3)
    assert narrow == [feature]


@pytest.mark.parametrize("mirrored", [False, True])
def test_prominence_is_taken_to_the_higher_base_in_both_orders(mirrored):
    frequency = grid()
    position = np.log10(frequency)
    centre = math.log10(500e6)
    # a 3 dB bump on 0 dB with a step down to -1 dB on one side
    axis = position[0] + position[-1] - position if mirrored else position
    level = 3 * np.exp(-((axis - centre) / 0.01) ** 2) - 0.5 * (1 + np.tanh((axis - centre - 0.2) / 0.02))
    found, _ = features.find_features(frequency, 10 ** (level / 20))

    assert [feature.kind for feature in found] == ["peak"]
    if mirrored:
        centre = position[0] + position[-1] - centre
    assert found[0].frequency == pytest.approx(10 ** centre, rel=1e-4)
    assert found[0].prominence == pytest.approx(3, abs=0.01)
    half = 0.01 * math.sqrt(math.log(2))
    assert found[0].width == pytest.approx(10 ** (centre + half) - 10 ** (centre - half), rel=0.01)


@pytest.mark.parametrize("centre, edge", [(105e6, "low"), (1.9e9, "high")])
def test_feature_at_the_edge_reads_no_broader_than_it_is(centre, edge):
    frequency = grid()
    fraction = 0.2
    found, _ = features.find_features(frequency, resonance(frequency, centre, quality_for(fraction, 2), 2))
    assert [feature.kind for feature in found] == ["peak"]
    feature = found[0]
    assert feature.edge == edge
    assert feature.prominence < 2
    assert frequency[0] <= feature.low < centre < feature.high <= frequency[-1]
    assert feature.width < fraction * centre


def test_resonance_on_a_broad_peaking_stays_narrow():
    frequency = grid()
    natural = 150e6 / math.sqrt(0.5)
    ratio = frequency / natural
    magnitude = np.abs(1 / (1 - ratio ** 2 + 1j * ratio)) * resonance(frequency, 150e6, 500, 2)
    found, narrow = features.find_features(frequency, magnitude)
    assert [(feature.kind, round(feature.frequency / 1e6)) for feature in narrow] == [("peak", 150)]
    assert narrow[0].edge == "low"


def test_band_keeps_features_centred_in_it():
    frequency = grid(start=1e7, stop=2e9)
    magnitude = resonance(frequency, 50e6, 500, 2) * resonance(frequency, 525e6, 500, 2)
    _, narrow = features.find_features(frequency, magnitude, start=1e8, stop=2e9)
    assert [round(feature.frequency / 1e6) for feature in narrow] == [525]


def test_coverage():
    features.check_coverage(grid(2000))
    features.check_coverage(grid(2000, 1e7, 1e10))
    with pytest.raises(FeatureError, match="fewer than 2000"):
        features.check_coverage(grid(1999))
    with pytest.raises(FeatureError, match="short of the band"):
        features.check_coverage(grid(2000, stop=1.9e9))
    with pytest.raises(FeatureError, match="short of the band"):
        features.check_coverage(grid(2000, start=1.1e8))
    for hole in (3, -4):
        with pytest.raises(FeatureError, match="fewer than 2000"):
            features.check_coverage(np.delete(grid(2000), hole))


GARBLED = [
    ("features_empty.txt", "empty file"),
    ("features_garbled_number.txt", "unparsed number on line 3"),
    ("features_short_row.txt", "line 4 has 1 fields"),
    ("features_no_vector.txt", "0 vectors"),
    ("features_no_header.txt", "no header line"),
    ("features_decreasing.txt", "does not increase on line 5"),
    ("features_repeated_row.txt", "does not increase on line 4"),
    ("features_nan.txt", "not finite on line 4"),
    ("features_zero.txt", "not positive on line 4"),
    ("features_repeated_frequency.txt", "wr_singlescale"),
    ("features_decibel.txt", "in dB"),
]


@pytest.mark.parametrize("name, message", GARBLED + [("absent.txt", "cannot read")])
def test_garbled_sweep_fails(name, message, capsys):
    with pytest.raises(FeatureError, match=message):
        features.read_sweep(CASES / name)
    assert features.main([str(CASES / name)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("result: 1 of 1 sweeps failed")


def test_missing_column_fails(tmp_path):
    with pytest.raises(FeatureError, match=r"no column vm\(z\)"):
        features.read_sweep(CASES / "features_decreasing.txt", "vm(z)")


def test_arguments_that_cannot_hold_fail(capsys):
    assert features.main([str(CASES / "features_empty.txt"), "--fraction", "0"]) == 1
    assert "fraction" in capsys.readouterr().err


@pytest.fixture(scope="module")
def tanks(tmp_path_factory):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    runs = {}
    for quality in (500, 2):
        folder = tmp_path_factory.mktemp(f"tank_q{quality}")
        deck = (CASES / f"features_tank_q{quality}.spice").read_text()
        spice.run(folder, "tank", deck, f"tank of Q {quality}")
        runs[quality] = folder
    return runs


def test_ngspice_tanks(tanks):
    _, narrow = features.measure(tanks[500] / "sweep.txt")
    peaks = [feature for feature in narrow if feature.kind == "peak"]
    assert len(peaks) == 1
    assert peaks[0].frequency == pytest.approx(525e6, abs=2e6)

    found, narrow = features.measure(tanks[2] / "sweep.txt")
    assert narrow == []
    assert [feature.kind for feature in found] == ["peak"]


def test_ngspice_complex_columns_give_the_magnitude(tanks):
    frequency, magnitude = features.read_sweep(tanks[500] / "sweep.txt")
    same_frequency, same_magnitude = features.read_sweep(tanks[500] / "complex.txt")
    assert np.array_equal(frequency, same_frequency)
    assert same_magnitude == pytest.approx(magnitude, rel=1e-7)


def test_command_line(tanks, capsys):
    high, low = str(tanks[500] / "sweep.txt"), str(tanks[2] / "sweep.txt")
    done = subprocess.run([sys.executable, "-m", "hatchsize.features", high, low], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1].startswith("result: 1 narrow feature found in")

    assert cli.main(["features", low]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("result: no narrow feature")
    assert cli.main(["features", low, "--to", "3e9"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("result: 1 of 1 sweeps failed")
    assert cli.main(["features", low, str(CASES / "features_nan.txt")]) == 1
    assert "1 of 2 sweeps failed" in capsys.readouterr().out.splitlines()[-1]
