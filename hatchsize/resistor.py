"""The kit's rppd poly resistor: resistance of a drawn strip at a resistor corner and temperature, and the
drawn length for a resistance."""


class ResistorError(Exception):
    pass


# the kit's typical rppd model: sheet resistance in Ohm, both ends in Ohm m, and the width offset in m that
# the subcircuit and the r3_cmc model each add
RPPD_SHEET = 260.0
RPPD_ENDS = 70e-6
RPPD_DW = 12e-9
# sheet resistance of each resistor corner (cornerRES.lib, rsh_rppd), and the temperature coefficients of the
# body and of the ends (resistors_mod.lib, model res_rppd: tc1, tc2 and tc1rc) about 27 C
RPPD_CORNERS = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC1, RPPD_TC2, RPPD_TC1_ENDS = 170e-6, 0.4e-6, -950e-6
RPPD_TNOM = 27.0


def resistance(part, corner="typ", temp=27.0):
    """resistance in Ohm of a straight rppd strip, w and l in um, at a resistor corner of the kit and a
    temperature in C"""
    if part.get("kind") != "rppd":
        raise ResistorError(f"{part.get('name')}: kind {part.get('kind')!r} is not an rppd")
    if corner not in RPPD_CORNERS:
        raise ResistorError(f"unknown resistor corner {corner!r}, expected one of {', '.join(RPPD_CORNERS)}")
    width, length = part["w"] * 1e-6, part["l"] * 1e-6
    rise = temp - RPPD_TNOM
    body = RPPD_CORNERS[corner] * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)
    return RPPD_ENDS * (1 + RPPD_TC1_ENDS * rise) / width + body * length / (width + RPPD_DW)


def length(r_ohm, width):
    """drawn length in um of a straight rppd strip of r_ohm at the typical corner and 27 C, width in um; the
    inverse of resistance()"""
    w = width * 1e-6
    body = r_ohm - RPPD_ENDS / w
    if body <= 0:
        raise ResistorError(f"{r_ohm:g} Ohm is below the two ends of a {width:g} um rppd strip")
    return round(body * (w + RPPD_DW) / RPPD_SHEET * 1e6, 2)
