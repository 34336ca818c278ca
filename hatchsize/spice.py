"""Batch ngspice runs with the kit's settings."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"


class SpiceError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def run(run_dir, name, text, what, error=SpiceError, timeout=300):
    """one batch run in its own folder, with the kit's .spiceinit beside the deck; returns its output"""
    root = pdk_root()
    spiceinit = root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise error(f"{spiceinit}: the kit's .spiceinit is missing")
    if not shutil.which("ngspice"):
        raise error("ngspice is not installed")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    (run_dir / f"{name}.spice").write_text(text)
    environment = os.environ | {"PDK": KIT, "PDK_ROOT": str(root), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=run_dir, capture_output=True, text=True,
                              env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"{what} took longer than {timeout} s") from None
    log = run_dir / f"{name}.out"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise error(f"{what} failed with exit code {done.returncode}, see {log}")
    return done.stdout


def printed(log, begin, end, error=SpiceError):
    """{name: value} of the lines 'name = value' that a run printed between its markers begin and end, every line
    there read"""
    if begin not in log or end not in log:
        raise error("ngspice did not reach the end of the operating point")
    body = log.split(begin, 1)[1].split(end, 1)[0]
    values = {}
    for line in body.strip().split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise error(f"unparsed ngspice line: {line.strip()!r}")
        values[match[1]] = float(match[2])
    return values
