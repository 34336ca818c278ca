"""The bias cell's predictions against the figures of its extracted benches."""

import math
import re

from hatchsize.engine import EngineError, read_toml

# compared figures: prediction, bench, figure, kind of tolerance and its size; startup prints the measured core
# current over the predicted one, which is read back as a prediction over 1
RULES = (
    ("core", "startup", "core_ratio_fast", "relative", 0.25),
    ("gm_stage_ua_v", "gm_track", "gm_stage_ua_v", "relative", 0.25),
    ("idd_ua", "gm_track", "idd_ua", "relative", 0.25),
    ("vag", "gm_track", "vag_v", "absolute", 0.01),
    ("pm_vag_deg", "vag_loop", "pm_vag_deg", "absolute", 10.0),
)
POINTS = ("tt", "ss_hot", "ff_hot")
LINE = re.compile(r"^(\w+) (\w+)(?: \w+=[0-9.]+)*: (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def parse_sim(text, where="signoff sim output"):
    """{(bench, corner): {figure: value}} from the lines 'BENCH CORNER: name=value, ...' of signoff sim"""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match[3].split(", "):
            part = PAIR.match(item.strip())
            if not part:
                raise EngineError(f"{where}: unparsed figure {item.strip()!r} in {line.strip()!r}")
            try:
                figures[part[1]] = float(part[2])
            except ValueError:
                raise EngineError(f"{where}: {part[1]} = {part[2]!r} is not a number") from None
            if not math.isfinite(figures[part[1]]):
                raise EngineError(f"{where}: {part[1]} is not finite")
        found[(match[1], match[2])] = figures
    if not found:
        raise EngineError(f"{where}: no bench figures")
    return found


def predictions(sizes):
    """{point: prediction} of the [[bias.prediction]] tables of a sizes file"""
    entries = read_toml(sizes, "sizes file").get("bias", {}).get("prediction")
    if not isinstance(entries, list) or not entries:
        raise EngineError(f"{sizes}: no [[bias.prediction]] entries")
    return {entry["point"]: entry for entry in entries if isinstance(entry, dict) and isinstance(entry.get("point"), str)}


def compare(predicted, measured, points=POINTS):
    """rows (point, figure, predicted, measured, verdict) and the disagreements, every rule at every point; a
    figure that the run or the sizes lack is a disagreement"""
    rows, wrong = [], []
    for point in points:
        for name, bench, figure, kind, size in RULES:
            if point not in predicted:
                wrong.append(f"{point}: no prediction")
                break
            value = measured.get((bench, point), {}).get(figure)
            if value is None:
                wrong.append(f"{point}: {bench} printed no {figure}")
                continue
            guess = 1.0 if name == "core" else predicted[point].get(name)
            if name == "core":
                guess, value = 1.0 / value if value > 0 else math.inf, 1.0
            if guess is None or not math.isfinite(guess):
                wrong.append(f"{point}: no predicted {name}")
                continue
            error = abs(guess - value) / abs(value) if kind == "relative" else abs(guess - value)
            verdict = "agrees" if error <= size else "differs"
            rows.append((point, name, guess, value, verdict))
            if verdict == "differs":
                bound = f"{100 * size:g} %" if kind == "relative" else f"{size:g}"
                wrong.append(f"{point} {name}: predicted {guess:.5g}, bench {value:.5g}, beyond {bound}")
    return rows, wrong
