"""Targets of the block's cells as they follow one another: the bias cell's predicted core current at each of the
cdu's points sets the bias current the cdu is sized and judged at."""

import copy

from hatchsize.bias import size as bias
from hatchsize.cdu import size as cdu
from hatchsize.engine import EngineError


def cdu_points(spec, corners, where):
    """the cdu's points as the bias model evaluates them: every corner, then each [[cdu.point]] on its table"""
    points = [bias.point(name, corner) for name, corner in corners.items()]
    for index, extra in enumerate(spec.get("cdu", {}).get("point", [])):
        label = f"{where} [[cdu.point]] {index + 1}"
        if not isinstance(extra, dict) or extra.get("table") not in corners or not isinstance(extra.get("name"), str):
            raise EngineError(f"{label}: a point needs a name and a table that is a corner of the limits file")
        table = corners[extra["table"]]
        found = dict(table, vdd=extra.get("vdd", table["vdd"]), res=extra.get("res", table["res"]))
        points.append(dict(bias.point(extra["name"], found), table=extra["table"]))
    return points


def targets(spec, corners, where, folder):
    """the cdu's targets, at the bias cell's core current where the spec sizes a bias cell, and the bias cell's
    targets (None without one); a spec with a bias cell gives the cdu no bias currents of its own"""
    if "bias" not in spec:
        return cdu.Spec(spec, corners, where), None
    needs = bias.Spec(spec, corners, where, bias.read_crossings(spec, where))
    document = copy.deepcopy(spec)
    part = document.get("cdu")
    if not isinstance(part, dict):
        raise EngineError(f"{where}: no [cdu] section")
    if "bias" in part or any(isinstance(extra, dict) and "bias" in extra for extra in part.get("point", [])):
        raise EngineError(f"{where}: the bias cell sets the cdu's bias at each point, so [cdu.bias] and the "
                          "bias of each [[cdu.point]] must go")
    ratios = bias.core_ratios(needs, cdu_points(spec, corners, where), folder)
    part["bias"] = {name: ratios[name] for name in corners}
    for extra in part.get("point", []):
        extra["bias"] = ratios[extra["name"]]
    return cdu.Spec(document, corners, where), needs
