"""Narrow peaks and notches in a dense AC sweep written by ngspice wrdata."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

START = 1e8
STOP = 2e9
POINTS = 2000
FRACTION = 0.1
# prominence floor in dB. A wrdata file carries nine significant digits (about 1e-7 dB) and a PSP stage swept
# at 4000 points a decade shows no extremum at all, while a Q-500 resonance 0.2 dB tall still stands 0.1 dB
# above its neighbours at 2000 points a decade when the points straddle its top
FLOOR = 0.05
# allowance on a step for the printed digits of the frequency column (eight or more significant digits)
DIGITS = 1e-4
DECIBEL = re.compile(r"^[vi]?db\(", re.IGNORECASE)


class FeatureError(Exception):
    pass


@dataclass(frozen=True)
class Feature:
    kind: str
    frequency: float
    prominence: float
    low: float
    high: float
    edge: str = ""

    @property
    def width(self):
        return self.high - self.low

    def narrow(self, fraction=FRACTION):
        return self.width < fraction * self.frequency


def read_sweep(path, column=None):
    """frequency and magnitude columns of a wrdata file written with wr_singlescale and wr_vecnames

    A complex vector is written as two columns of the same name (real, imaginary), and its magnitude is taken.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FeatureError(f"{path}: cannot read the sweep ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise FeatureError(f"{path}: empty file")

    names = lines[0][1]
    if names[0] != "frequency":
        raise FeatureError(f"{path}: no header line starting with frequency (write with set wr_vecnames)")
    if names.count("frequency") > 1:
        raise FeatureError(f"{path}: frequency is written more than once (write with set wr_singlescale)")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise FeatureError(f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FeatureError(f"{path}: unparsed number on line {number}") from None
    if not rows:
        raise FeatureError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        number = lines[1 + int(np.argmax(~np.all(np.isfinite(table), axis=1)))][0]
        raise FeatureError(f"{path}: a value that is not finite on line {number}")

    vectors = list(dict.fromkeys(names[1:]))
    if column is None:
        if len(vectors) != 1:
            raise FeatureError(f"{path}: {len(vectors)} vectors ({', '.join(vectors)}), name the one to read")
        column = vectors[0]
    if column not in vectors:
        raise FeatureError(f"{path}: no column {column} (the header names {', '.join(names)})")
    if DECIBEL.match(column):
        raise FeatureError(f"{path}: {column} is in dB, write the magnitude (vm or mag) instead")
    places = [place for place, name in enumerate(names) if name == column]
    if len(places) == 1:
        magnitude = table[:, places[0]]
    elif len(places) == 2 and places[1] == places[0] + 1:
        magnitude = np.hypot(table[:, places[0]], table[:, places[1]])
    else:
        raise FeatureError(f"{path}: column {column} is written {len(places)} times")

    frequency = table[:, 0]
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        number = lines[2 + int(np.argmax(steps <= 0))][0]
        raise FeatureError(f"{path}: frequency does not increase on line {number}")
    if frequency[0] <= 0:
        raise FeatureError(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    if np.any(magnitude <= 0):
        number = lines[1 + int(np.argmax(magnitude <= 0))][0]
        raise FeatureError(f"{path}: magnitude of {column} is not positive on line {number}")
    return frequency, magnitude


def check_coverage(frequency, start=START, stop=STOP, points=POINTS):
    """raise FeatureError unless the sweep spans start to stop with steps no coarser than ngspice's
    ac dec POINTS START STOP"""
    if not 0 < start < stop:
        raise FeatureError(f"the band {start:g} to {stop:g} Hz is empty")
    if points < 1:
        raise FeatureError(f"{points} points a decade asked")
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        span = f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz" if len(frequency) else "nothing"
        raise FeatureError(f"the sweep spans {span}, short of the band {start:.6g} to {stop:.6g} Hz")

    # ngspice fits a whole number of steps between its start and stop, so its step is a little longer than
    # a decade over the points asked
    decades = math.log10(stop / start)
    allowed = decades / max(math.floor(points * decades + 1e-6), 1) * (1 + DIGITS)
    position = np.log10(frequency)
    first = max(int(np.searchsorted(position, math.log10(start), side="right")) - 1, 0)
    last = min(int(np.searchsorted(position, math.log10(stop), side="left")), len(position) - 1)
    steps = np.diff(position[first:last + 1])
    widest = int(np.argmax(steps))
    if steps[widest] > allowed:
        raise FeatureError(f"{1 / steps[widest]:.1f} points a decade at {frequency[first + widest]:.6g} Hz, "
                           f"fewer than {points}")


def vertex(position, trace, top):
    """position of the top of a parabola through a sample and its two neighbours"""
    if top == 0 or top == len(trace) - 1:
        return position[top]
    x = position[top - 1:top + 2] - position[top]
    curve = np.polyfit(x, trace[top - 1:top + 2], 2)
    if curve[0] >= 0:
        return position[top]
    return position[top] + float(np.clip(-curve[1] / (2 * curve[0]), x[0], x[2]))


def find_features(frequency, magnitude, fraction=FRACTION, floor=FLOOR, start=None, stop=None):
    """peaks and notches of the magnitude in dB against log frequency whose prominence exceeds floor, and
    those of them narrower than fraction of their frequency; start and stop keep only features centred in
    that band

    The width is the span at half the prominence, interpolated in log frequency. When the higher base of a
    feature is the first or last point, the prominence is only what the sweep shows, so a feature cut by the
    sweep's edge can read narrower than it is but never broader. Such a feature is marked with that end (low
    or high).
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 3 or len(frequency) != len(magnitude):
        raise FeatureError(f"{len(frequency)} frequencies and {len(magnitude)} magnitudes, three or more needed")
    position = np.log10(frequency)
    level = 20 * np.log10(magnitude)
    index = np.arange(len(position))
    last = len(position) - 1

    found = []
    for kind, sense in (("peak", 1), ("notch", -1)):
        trace = sense * level
        tops, _ = signal.find_peaks(trace)
        if len(tops) == 0:
            continue
        prominence, left, right = signal.peak_prominences(trace, tops)
        kept = prominence > floor
        tops, prominence, left, right = tops[kept], prominence[kept], left[kept], right[kept]
        if len(tops) == 0:
            continue
        _, _, low, high = signal.peak_widths(trace, tops, rel_height=0.5, prominence_data=(prominence, left, right))
        for top, height, base_low, base_high, edge_low, edge_high in zip(tops, prominence, left, right, low, high):
            edge = ""
            if base_low == 0 and trace[0] >= trace[base_high]:
                edge = "low"
            elif base_high == last and trace[last] >= trace[base_low]:
                edge = "high"
            found.append(Feature(kind, 10 ** vertex(position, trace, top), float(height),
                                 10 ** np.interp(edge_low, index, position),
                                 10 ** np.interp(edge_high, index, position), edge))

    found.sort(key=lambda feature: feature.frequency)
    if start is not None:
        found = [feature for feature in found if feature.frequency >= start]
    if stop is not None:
        found = [feature for feature in found if feature.frequency <= stop]
    return found, [feature for feature in found if feature.narrow(fraction)]


def measure(path, start=START, stop=STOP, points=POINTS, fraction=FRACTION, column=None):
    """features of one sweep file in the band, and the narrow ones; FeatureError when the file is unreadable
    or does not cover the band"""
    frequency, magnitude = read_sweep(path, column)
    try:
        check_coverage(frequency, start, stop, points)
    except FeatureError as error:
        raise FeatureError(f"{path}: {error}") from None
    return find_features(frequency, magnitude, fraction, FLOOR, start, stop)


def describe(feature, fraction=FRACTION):
    text = (f"{feature.kind} at {feature.frequency / 1e6:.2f} MHz, {feature.prominence:.3f} dB, "
            f"width {feature.width / 1e6:.3f} MHz ({feature.width / feature.frequency:.2%} of its frequency)")
    if feature.edge:
        text += f", base at the {feature.edge} end of the sweep"
    if feature.narrow(fraction):
        text += ", narrow"
    return text


def report(paths, start=START, stop=STOP, points=POINTS, fraction=FRACTION, column=None, out=None):
    """prints the features of every sweep and a verdict line; returns 1 when a narrow feature is found or a
    sweep fails, else 0"""
    if not 0 < fraction < 1:
        raise FeatureError(f"fraction {fraction:g} is outside 0 to 1")
    out = out or sys.stdout
    narrow_count = 0
    narrow_files = []
    failed = []
    for path in paths:
        try:
            found, narrow = measure(path, start, stop, points, fraction, column)
        except FeatureError as error:
            print(f"failed: {error}", file=out)
            failed.append(str(path))
            continue
        for feature in found:
            print(f"{path}: {describe(feature, fraction)}", file=out)
        if not found:
            print(f"{path}: no feature of more than {FLOOR:g} dB", file=out)
        if narrow:
            narrow_count += len(narrow)
            narrow_files.append(str(path))

    parts = []
    if narrow_count:
        parts.append(f"{narrow_count} narrow feature{'s' * (narrow_count > 1)} found in {', '.join(narrow_files)}")
    if failed:
        parts.append(f"{len(failed)} of {len(paths)} sweeps failed ({', '.join(failed)})")
    if parts:
        print("result: " + "; ".join(parts), file=out)
        return 1
    print(f"result: no narrow feature, no feature narrower than {fraction:.0%} of its frequency between "
          f"{start:.6g} and {stop:.6g} Hz in {len(paths)} sweep{'s' * (len(paths) > 1)} of {points} points a decade "
          "or more", file=out)
    return 0


def add_arguments(parser):
    parser.add_argument("files", nargs="+", type=Path, help="wrdata files of AC sweeps")
    parser.add_argument("--from", dest="start", type=float, default=START, help="band start in Hz")
    parser.add_argument("--to", dest="stop", type=float, default=STOP, help="band stop in Hz")
    parser.add_argument("--points", type=int, default=POINTS, help="least points a decade")
    parser.add_argument("--fraction", type=float, default=FRACTION,
                        help="a feature narrower than this fraction of its frequency is narrow")
    parser.add_argument("--column", help="vector to read when a file holds more than one")


def run(arguments):
    return report(arguments.files, arguments.start, arguments.stop, arguments.points, arguments.fraction,
                  arguments.column)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatchsize.features",
                                     description="narrow peaks and notches in dense AC sweeps")
    add_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except FeatureError as error:
        print(f"hatchsize.features: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
