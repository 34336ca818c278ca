"""Device figures by interpolation in the gm/ID tables."""

import functools
import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from hatchsize import spice, tables
from hatchsize.spice import KIT
from hatchsize.tables import DEVICES, GENERATOR, MANIFEST, QUANTITIES, TABLES, TableError

# interpolated columns: log of ID/W, ratios to ID, capacitances of one finger of a device of several, and
# the fixed overlap and drain junction terms
COLUMNS = ("log_idw", "gm_id", "log_gds_id", "gmb_id", "cgg", "cgs", "cgd", "cdd", "cgs_end", "cgd_end",
           "cjd_single", "cjd_pair", "vth", "vdsat")
GIVEN = ("gm_id", "id_w", "vgs")
# search grid along VGS for the largest gm/ID
FINE = 1001


class Table:
    """the tables of one corner, read from a file of hatchsize.tables"""

    def __init__(self, path, corner, kit=KIT, manifest=MANIFEST):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"no table for corner {corner!r} ({self.path} is missing, run hatchsize tables)")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                content = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
            raise TableError(f"{self.path}: garbled or truncated table file ({error})") from None
        self.check(content, corner, kit)
        self.check_inputs(corner, kit, manifest)
        self.corner = corner
        self.length = content["length"]
        self.vsb = content["vsb"]
        self.vgs = content["vgs"]
        # the first VDS point is zero, where ID and gm/ID vanish, so lookups start at the second
        self.vds = content["vds"][1:]
        self.width = self.meta["unit_width_um"]
        self.columns = {device: self.transform(content[device][:, :, 1:]) for device in DEVICES}
        self.axes = (np.log(self.length), self.vsb, self.vds)
        self.by_length = {}

    def check(self, content, corner, kit):
        missing = [key for key in ("meta", "length", "vsb", "vds", "vgs", "quantities", *DEVICES)
                   if key not in content]
        if missing:
            raise TableError(f"{self.path}: garbled table file, no {', '.join(missing)}")
        try:
            self.meta = json.loads(str(content["meta"]))
        except json.JSONDecodeError:
            raise TableError(f"{self.path}: garbled table file, unreadable metadata") from None
        if self.meta.get("generator") != GENERATOR:
            raise TableError(f"{self.path}: not written by {GENERATOR}")
        if self.meta.get("kit") != kit:
            raise TableError(f"{self.path}: a table of kit {self.meta.get('kit')!r}, not of kit {kit!r}")
        if self.meta.get("corner") != corner:
            raise TableError(f"{self.path}: a table of corner {self.meta.get('corner')!r}, not of {corner!r}")
        if tuple(content["quantities"]) != QUANTITIES:
            raise TableError(f"{self.path}: garbled table file, quantities {list(content['quantities'])}")
        axes = [content[key] for key in ("length", "vsb", "vds", "vgs")]
        for name, axis in zip(("length", "vsb", "vds", "vgs"), axes):
            if axis.ndim != 1 or len(axis) < 4 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{self.path}: garbled table file, axis {name} is not rising")
        shape = tuple(len(axis) for axis in axes) + (len(QUANTITIES),)
        for device in DEVICES:
            array = content[device]
            if array.shape != shape:
                raise TableError(f"{self.path}: garbled table file, {device} has shape {array.shape}, "
                                 f"expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{self.path}: garbled table file, {device} holds values that are not finite")
            for quantity in ("ids", "gds"):
                if not np.all(array[:, :, 1:, :, QUANTITIES.index(quantity)] > 0):
                    raise TableError(f"{self.path}: garbled table file, {device} has {quantity} that is not "
                                     f"positive")
        if content["vds"][0] != 0:
            raise TableError(f"{self.path}: garbled table file, the VDS axis does not start at zero")
        if not self.meta.get("unit_width_um", 0) > 0:
            raise TableError(f"{self.path}: garbled table file, no unit width")

    def check_inputs(self, corner, kit, manifest):
        """the table's recorded inputs against the manifest, which the kit must match as well"""
        recorded = inputs(corner, kit, str(manifest), str(spice.pdk_root()))
        files = self.meta.get("model_files")
        if not isinstance(files, dict) or not files:
            raise TableError(f"{self.path}: garbled table file, no model files in its metadata")
        for name, entry in sorted(files.items()):
            made = entry.get("sha256") if isinstance(entry, dict) else None
            if made != recorded["files"].get(name):
                raise TableError(f"{self.path}: made with another {name} than {manifest} records, run make tables")
        if self.meta.get("deck_sha256") != recorded["decks"].get(corner):
            raise TableError(f"{self.path}: made with another table deck than {manifest} records, run make tables")

    def transform(self, array):
        array = array.astype(np.float64)
        value = {quantity: array[..., index] for index, quantity in enumerate(QUANTITIES)}
        ids = value["ids"]
        columns = [np.log(ids / self.width), value["gm"] / ids, np.log(value["gds"] / ids), value["gmb"] / ids]
        columns += [value[name] for name in ("cgg", "cgs", "cgd", "cdd", "cgs_end", "cgd_end", "cjd_single",
                                              "cjd_pair", "vth", "vdss")]
        return np.stack(columns, axis=-1)

    def edges(self):
        return {"l": (self.length[0], self.length[-1]), "vds": (self.vds[0], self.vds[-1]),
                "vsb": (self.vsb[0], self.vsb[-1]), "vgs": (self.vgs[0], self.vgs[-1])}

    def curve(self, device, l, vds, vsb):
        """every column against VGS at one length, VDS and VSB, as a cubic spline"""
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
        edges = self.edges()
        for name, value in (("l", l), ("vds", vds), ("vsb", vsb)):
            low, high = edges[name]
            if not low <= value <= high:
                raise TableError(f"{name} = {value:g} is outside the {self.corner} table ({low:g} to {high:g})")
        # pchip on an interval needs only the two grid points on either side, so the interpolator is built
        # on that window alone. A sizing asks for few lengths, so the length is folded first, over the whole
        # VSB and VDS grid, and kept; VDS and then VSB follow on their windows
        key = (device, float(l))
        if key not in self.by_length:
            window = neighbours(self.axes[0], math.log(l))
            self.by_length[key] = pchip(self.axes[0][window], self.columns[device][window], math.log(l))
        values = self.by_length[key]
        rows, columns = neighbours(self.axes[1], vsb), neighbours(self.axes[2], vds)
        values = pchip(self.axes[2][columns], np.moveaxis(values[rows, columns], 1, 0), vds)
        values = pchip(self.axes[1][rows], values, vsb)
        return Spline(self.vgs, values, self.operator())

    def operator(self):
        """the coefficients of scipy's not-a-knot cubic spline on the VGS axis are linear in the values: the
        operator that makes them, found once from the spline of each unit vector"""
        if getattr(self, "_operator", None) is None:
            self._operator = np.stack([CubicSpline(self.vgs, unit).c for unit in np.eye(len(self.vgs))], axis=-1)
        return self._operator


class Spline:
    """a cubic spline in VGS of every column, evaluated as scipy's CubicSpline evaluates it"""

    def __init__(self, x, values, operator):
        self.x = x
        # coefficients, highest power first, by interval and column
        self.c = np.einsum("kji,im->kjm", operator, values)

    def __call__(self, vgs):
        at = np.asarray(vgs, dtype=float)
        interval = np.clip(np.searchsorted(self.x, at, side="right") - 1, 0, len(self.x) - 2)
        step = (at - self.x[interval])[..., None]
        c = self.c[:, interval]
        return ((c[0] * step + c[1]) * step + c[2]) * step + c[3]


def pchip(x, y, value):
    """monotone cubic interpolation along the first axis of y at one value, as scipy's PchipInterpolator; only
    the derivatives at the two ends of the interval are formed"""
    steps = np.diff(x)
    slopes = np.diff(y, axis=0) / steps.reshape((-1,) + (1,) * (y.ndim - 1))
    last = len(x) - 1

    def derivative(k):
        if k == 0:
            return end_derivative(steps[0], steps[1], slopes[0], slopes[1])
        if k == last:
            return end_derivative(steps[-1], steps[-2], slopes[-1], slopes[-2])
        before, after = slopes[k - 1], slopes[k]
        w1, w2 = 2 * steps[k] + steps[k - 1], steps[k] + 2 * steps[k - 1]
        flat = (np.sign(before) != np.sign(after)) | (before == 0) | (after == 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            mean = (w1 / before + w2 / after) / (w1 + w2)
            return np.where(flat, 0.0, 1.0 / mean)

    k = int(np.clip(np.searchsorted(x, value, side="right") - 1, 0, len(x) - 2))
    h = steps[k]
    t = (value - x[k]) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * derivative(k)
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * derivative(k + 1))


def end_derivative(h0, h1, m0, m1):
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    wrong_sign = np.sign(d) != np.sign(m0)
    overshoot = (np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3 * np.abs(m0))
    return np.where(wrong_sign, 0.0, np.where(overshoot, 3 * m0, d))


def neighbours(axis, value):
    """slice of the grid points that a pchip interval around value depends on"""
    interval = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    start = min(max(interval - 1, 0), len(axis) - 4)
    return slice(start, start + 4)


@functools.lru_cache(maxsize=16)
def inputs(corner, kit, manifest, root):
    """the manifest, once the kit under root and the corner's deck are found to match it"""
    return tables.check_inputs([corner], kit, manifest)


@functools.lru_cache(maxsize=16)
def load(corner, folder=TABLES, kit=KIT, manifest=MANIFEST):
    if kit != KIT:
        raise TableError(f"hatchsize has tables for {KIT} only, not for kit {kit!r}")
    return Table(Path(folder) / f"{corner}.npz", corner, kit, manifest)


def figures(table, spline, vgs, fingers):
    value = {name: float(number) for name, number in zip(COLUMNS, spline(vgs))}
    id_w = math.exp(value["log_idw"])
    gm_w = value["gm_id"] * id_w
    width = fingers * table.width
    total = {
        "cgg": fingers * value["cgg"] + value["cgs_end"] + value["cgd_end"],
        "cgs": fingers * value["cgs"] + value["cgs_end"],
        "cgd": fingers * value["cgd"] + value["cgd_end"],
        "cdd": fingers * value["cdd"] + value["cgd_end"],
    }
    if fingers % 2:
        total["cjd"] = value["cjd_single"] + (fingers - 1) // 2 * value["cjd_pair"]
    else:
        total["cjd"] = fingers // 2 * value["cjd_pair"]
    result = {
        "vgs": float(vgs),
        "id_w": id_w,
        "gm_id": value["gm_id"],
        "ft": gm_w * width / (2 * math.pi * total["cgg"]),
        "gm_gds": value["gm_id"] / math.exp(value["log_gds_id"]),
        "gmb_gm": value["gmb_id"] / value["gm_id"],
        "vth": value["vth"],
        "vdsat": value["vdsat"],
    }
    result.update({f"{name}_w": capacitance / width for name, capacitance in total.items()})
    return result


def solve(table, spline, given, target):
    low, high = table.vgs[0], table.vgs[-1]
    if given == "vgs":
        if not low <= target <= high:
            raise TableError(f"vgs = {target:g} is outside the {table.corner} table ({low:g} to {high:g})")
        return target

    column = COLUMNS.index("log_idw" if given == "id_w" else "gm_id")
    if given == "id_w":
        if not target > 0:
            raise TableError(f"id_w = {target:g} must be above zero")
        goal = math.log(target)
        start = low
    else:
        # gm/ID falls with VGS above its weak-inversion peak, and only that branch is answered
        goal = target
        fine = np.linspace(low, high, FINE)
        start = fine[int(np.argmax(spline(fine)[:, column]))]

    def error(vgs):
        return spline(vgs)[column] - goal

    first, last = error(start), error(high)
    if first * last > 0:
        span = sorted(spline([start, high])[:, column])
        if given == "id_w":
            span = [math.exp(value) for value in span]
        raise TableError(f"{given} = {target:g} is outside the {table.corner} table at this point "
                         f"({span[0]:.4g} to {span[1]:.4g})")
    return brentq(error, start, high, xtol=1e-9)


def lookup(device, corner, l, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None, fingers=1, kit=KIT,
           folder=TABLES):
    """figures of one device at one point, given exactly one of gm_id (1/V), id_w (A/um) or vgs (V)

    Lengths are in um, voltages in V and magnitudes for the PMOS (VSG, VSD, VBS). The device has the given
    number of unit fingers, which sets its fixed overlap and drain junction shares. Returned per width:
    id_w in A/um and capacitances in F/um (cgg, cgs, cgd and cdd with overlap, cjd the drain junction); ft in Hz
    from gm and cgg.
    """
    if not (isinstance(fingers, int) and fingers >= 1):
        raise TableError(f"fingers = {fingers!r} must be a whole number of at least 1")
    chosen = [(name, value) for name, value in zip(GIVEN, (gm_id, id_w, vgs)) if value is not None]
    if len(chosen) != 1:
        raise TableError(f"give exactly one of {', '.join(GIVEN)}")
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    table = load(corner, str(folder), kit)
    spline = table.curve(device, l, vds, vsb)
    given, target = chosen[0]
    return figures(table, spline, solve(table, spline, given, target), fingers)
