"""Device figures from the gm/ID tables in the form of the cell models, whole-finger sizing and mismatch."""

import math

from hatchsize import lookup
from hatchsize.engine import EngineError
from hatchsize.tables import TableError, UNIT_WIDTH

# the kit's mismatch parameters (sg13g2_moslv_mismatch.lib): threshold in V um, mobility factor in um,
# and the absolute spread of the drawn length in um, each one sigma per device
MISMATCH = {"nmos": (0.0039, 0.005, 0.002), "pmos": (0.0022, 0.0033, 0.002)}


def figures(device, table, vds, vsb, folder, ids=None, vgs=None):
    """one device at one point in the form of the cell models (hatchsize.network): magnitudes, capacitances
    with overlap"""
    width = device["w"]
    if vds < lookup_low(table, folder):
        raise EngineError(f"{device['name']}: VDS = {vds * 1e3:.0f} mV at {table} is below the tables")
    try:
        if ids is not None:
            found = lookup.lookup(device["kind"], table, device["l"], vds, vsb, id_w=ids / width,
                                  fingers=device["ng"], folder=folder)
        else:
            found = lookup.lookup(device["kind"], table, device["l"], vds, vsb, vgs=vgs, fingers=device["ng"],
                                  folder=folder)
    except TableError as error:
        raise EngineError(f"{device['name']} at {table}: {error}") from None
    current = found["id_w"] * width
    gm = found["gm_id"] * current
    # source junction taken equal to the drain junction at the same finger count
    return {"ids": current, "vgs": found["vgs"], "vds": vds, "vsb": vsb, "vth": found["vth"],
            "vdss": found["vdsat"], "gm": gm, "gmb": found["gmb_gm"] * gm, "gds": gm / found["gm_gds"],
            "cgg": found["cgg_w"] * width, "cgs": found["cgs_w"] * width, "cgd": found["cgd_w"] * width,
            "cdd": found["cdd_w"] * width,
            "css": found["cgs_w"] * width, "cgsol": 0.0, "cgdol": 0.0, "cjs": found["cjd_w"] * width,
            "cjd": found["cjd_w"] * width}


def load(table, folder):
    try:
        return lookup.load(table, str(folder))
    except TableError as error:
        raise EngineError(str(error)) from None


def lookup_low(table, folder):
    return load(table, folder).vds[0]


def slope(device, table, vds, vsb, vgs, folder, step=0.004):
    """k = d ln gm / d ln ID at one point, from two lookups either side"""
    low = figures(device, table, vds, vsb, folder, vgs=vgs - step)
    high = figures(device, table, vds, vsb, folder, vgs=vgs + step)
    return math.log(high["gm"] / low["gm"]) / math.log(high["ids"] / low["ids"])


def fingers(width):
    return max(1, int(round(width / UNIT_WIDTH)))


def size_group(kind, group, current, vds, vsb, folder):
    """whole unit fingers for the group's gm/ID at tt"""
    try:
        found = lookup.lookup(kind, "tt", group["l"], vds, vsb, gm_id=group["gm_id"], folder=folder)
    except TableError as error:
        raise EngineError(f"gm/ID {group['gm_id']:g} at L = {group['l']:g} um: {error}") from None
    return fingers(current / found["id_w"])


def variance(device, point, table, folder):
    """square of one sigma of a device's relative current at its gate voltage from the kit's mismatch parameters:
    the threshold through gm/ID and the slope of gm with current, the mobility over the area, and the length"""
    area = device["w"] * device["l"]
    threshold, mobility, length = MISMATCH[device["kind"]]
    k = slope(device, table, point["vds"], point["vsb"], point["vgs"], folder)
    gm_id = point["gm"] / point["ids"]
    return ((k * gm_id * threshold) ** 2 + mobility ** 2) / area + (length / device["l"]) ** 2
