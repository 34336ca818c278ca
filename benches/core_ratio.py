#!/usr/bin/env python3
"""Settled Ib1 of both runs of the startup bench over the Ib1 that the engine predicts at the run's corner, and
how far Ib1 still moved over the second half of the time after the ramp, over the same prediction.

Run as the bench's post script: the runs are read from $SIGNOFF_DIR/run.log (ib1_fast_ua and ib1_fast_half for
the fast ramp, likewise slow), the prediction from the [[bias.prediction]] table of sizes.toml whose point is
$SIGNOFF_CORNER (ib1_ua). Ib1 is a fixed mirror of the core current, so each ratio is the core current over its
predicted working value. A core that has not settled still gives both figures, and the drift row fails it.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ("fast", "slow")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# lines of the deck's log that void its figures, the deck's own words for a short or unsettled run among them
VOID = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$|^.*simulation\(s\) aborted.*$|^.*timestep too small.*$|"
                  r"^.*ended early.*$")


class RatioError(Exception):
    pass


def predicted_ib1(path, corner):
    """ib1_ua of the one [[bias.prediction]] table whose point is corner"""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RatioError(f"{path}: {error}") from None
    bias = data.get("bias")
    if not isinstance(bias, dict):
        raise RatioError(f"{path}: no [bias] section")
    tables = bias.get("prediction")
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise RatioError(f"{path}: no [[bias.prediction]] tables")
    found = [table for table in tables if table.get("point") == corner]
    if not found:
        raise RatioError(f"{path}: no [[bias.prediction]] table for point {corner}")
    if len(found) > 1:
        raise RatioError(f"{path}: {len(found)} [[bias.prediction]] tables for point {corner}")
    value = found[0].get("ib1_ua")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RatioError(f"{path}: ib1_ua of point {corner} is not a positive number: {value!r}")
    return float(value)


def printed(text, path, name, run):
    words = re.findall(rf"(?m)^\s*{name}\s*=(.*)$", text)
    if not words:
        raise RatioError(f"{path}: no {name}, so the {run} run did not finish")
    if len(words) > 1:
        raise RatioError(f"{path}: {name} is printed {len(words)} times")
    word = words[0].strip()
    if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
        raise RatioError(f"{path}: {name} = {word!r} is not a number")
    return float(word)


def settled_ib1(path):
    """{run: (Ib1 at the end, Ib1 halfway through the time after the ramp)} in uA from the deck's log; each run
    must print both once"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RatioError(f"{path}: {error}") from None
    if void := VOID.search(text):
        raise RatioError(f"{path}: {void[0].strip()}")
    return {run: (printed(text, path, f"ib1_{run}_ua", run), printed(text, path, f"ib1_{run}_half", run) * 1e6)
            for run in RUNS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sizes", type=Path, default=ROOT / "sizes.toml")
    parser.add_argument("--log", type=Path, help="the deck's log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--corner", help="the point of the prediction (default $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)
    try:
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise RatioError("SIGNOFF_CORNER is not set: run as the post script of the startup bench, or give --corner")
        log = args.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise RatioError("SIGNOFF_DIR is not set: run as the post script of the startup bench, or give --log")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        predicted = predicted_ib1(args.sizes, corner)
        settled = settled_ib1(log)
    except RatioError as error:
        print(f"Error: {error}")
        return 1
    for run in RUNS:
        end, half = settled[run]
        print(f"core_ratio_{run} = {end / predicted:.6g}")
        print(f"drift_{run} = {abs(end - half) / predicted:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
