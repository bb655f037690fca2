"""Wire and via resistance at a corner, for an extraction written at typical figures.

signoff's extraction with resistance writes Magic's typical wire and via figures at every corner,
with no temperature coefficient. The benches simulate a copy of it whose wire and via resistors
are scaled to the corner:

    scale = k_passive * (1 + tc * (T - T_REF))

k_passive is the kit's maximum figure over its typical one with worst-case passives (res_wcs),
its minimum over its typical with best-case passives (res_bcs), and 1 at typical (res_typ); tc is
the metal's first-order temperature coefficient. Figures from "SG13G2 Process Specification",
Rev. 1.2, section 2.13 (sheet resistances and their temperature coefficients) and section 2.14
(contact and via resistances), min / target / max:

    Metal1 85 / 110 / 135 mohm/sq          TC 3400 ppm/K
    Metal2 to Metal5 73 / 88 / 103 mohm/sq TC 3500 ppm/K
    TopMetal1 15 / 18 / 21 mohm/sq         TC 3700 ppm/K
    TopMetal2 7.5 / 11 / 14.5 mohm/sq      TC 3800 ppm/K
    Via1 to Via4 5 / 9 / 20 ohm a cut
    TopVia1 1 / 2.2 / 4 ohm a cut
    TopVia2 0.5 / 1.1 / 2.2 ohm a cut
    contacts on nSD, pSD 8 / 17 / 22, on GatPoly 8 / 15 / 20 ohm a contact

Magic's resistance extraction reduces each net to a network of resistors between its sub-nodes
and names none of them by layer, so every resistor takes the larger factor of all the layers:
max/target 20/9 = 2.22 (Via1 to Via4) with worst-case passives, min/target 15/18 = 0.833
(TopMetal1) with best-case ones. The section gives no temperature coefficient for contacts and
vias; they take the metals' too, the larger one: 3800 ppm/K above T_REF and 3400 ppm/K below it.
T_REF is 27 C, the kit models' nominal temperature (the section names no temperature of its own).

The copy carries the passive factor in each resistor's value and the temperature coefficient as
its tc1 (relative to ngspice's nominal 27 C), so that a deck's `.temp` or `option temp` moves the
wires with the devices: the production trim at 27 C sees the corner's wires at 27 C, and the
corner's own temperature sees scale() in full.
"""

import pathlib
import re

from .errors import MeasureError
from .ngspice import spice_number

T_REF = 27.0

# max / target and min / target of each layer (section 2.13 and 2.14 above)
RATIOS = {
    "Metal1": (85 / 110, 135 / 110),
    "Metal2-5": (73 / 88, 103 / 88),
    "TopMetal1": (15 / 18, 21 / 18),
    "TopMetal2": (7.5 / 11, 14.5 / 11),
    "Via1-4": (5 / 9, 20 / 9),
    "TopVia1": (1 / 2.2, 4 / 2.2),
    "TopVia2": (0.5 / 1.1, 2.2 / 1.1),
    "Cont nSD/pSD": (8 / 17, 22 / 17),
    "Cont GatPoly": (8 / 15, 20 / 15),
}
TC = {"Metal1": 3400e-6, "Metal2-5": 3500e-6, "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}

PASSIVE = {
    "res_typ": 1.0,
    "res_wcs": max(high for _, high in RATIOS.values()),
    "res_bcs": max(low for low, _ in RATIOS.values()),
}


class WireScaleError(MeasureError):
    """A corner whose passives or temperature are not known, or a netlist that cannot be scaled."""


def passive_corner(header):
    """The resistor corner (res_typ, res_wcs or res_bcs) named by a corner header's .lib line; a
    mismatch sample's header names the same corner's mismatch section (res_wcs_mismatch)."""
    found = re.findall(r"(?im)^\.lib\s+\S*cornerRES\.lib\s+(\S+)\s*$", header)
    if len(found) != 1:
        raise WireScaleError(f"the header names {len(found)} resistor corners (cornerRES.lib), not one")
    name = re.sub(r"_mismatch$", "", found[0].lower())
    if name not in PASSIVE:
        raise WireScaleError(f"resistor corner {found[0]!r} is not one of {sorted(PASSIVE)}")
    return name


def coefficient(temp):
    """The metals' temperature coefficient whose factor is the larger at TEMP: the largest above
    T_REF, the smallest below it."""
    return max(TC.values()) if temp >= T_REF else min(TC.values())


def temperature_factor(temp):
    """1 + tc (T - T_REF), with the larger of the metals' factors at that temperature."""
    return 1 + coefficient(temp) * (temp - T_REF)


def scale(passive, temp):
    """The factor on every extracted wire and via resistor at a resistor corner and temperature."""
    if passive not in PASSIVE:
        raise WireScaleError(f"resistor corner {passive!r} is not one of {sorted(PASSIVE)}")
    if not -60 <= temp <= 150:
        raise WireScaleError(f"temperature {temp} C is outside what the metals' coefficients cover")
    return PASSIVE[passive] * temperature_factor(temp)


def is_wire(line):
    """An extracted wire or via resistor: an R element between two nodes, not a poly resistor's
    floating-body tie (Magic's Rfloat, 1e15 ohm)."""
    line = line.lstrip()
    return bool(re.match(r"(?i)R", line)) and not re.match(r"(?i)Rfloat", line)


def scale_netlist(text, factor, tc1=None):
    """The extracted netlist with every wire and via resistor multiplied by factor, and given the
    temperature coefficient tc1 (per kelvin from 27 C) when one is given.

    Returns (text, count). A resistor line that is not 'Rname node node value' with a number for
    its value fails: nothing is copied unscaled."""
    if not factor > 0:
        raise WireScaleError(f"a scale of {factor} is not a resistance factor")
    if tc1 is not None and not 0 <= tc1 < 0.01:
        raise WireScaleError(f"a temperature coefficient of {tc1} per kelvin is not a metal's")
    out, count = [], 0
    for line in text.splitlines():
        if is_wire(line):
            words = line.split()
            if len(words) != 4:
                raise WireScaleError(f"unreadable resistor line: {line!r}")
            try:
                value = spice_number(words[3])
            except MeasureError:
                raise WireScaleError(f"unreadable resistor value: {line!r}") from None
            if not value > 0:
                raise WireScaleError(f"resistor of {value} ohm: {line!r}")
            line = f"{words[0]} {words[1]} {words[2]} {value * factor:.6g}"
            if tc1 is not None:
                line += f" tc1={tc1:g}"
            count += 1
        out.append(line)
    return "\n".join(out) + "\n", count


def write_scaled(source, dest, header, temp):
    """Write the netlist SOURCE scaled to the corner of HEADER to DEST: each wire and via resistor
    at the passive factor, with the coefficient whose factor is the larger at TEMP as its tc1.

    Returns (scale at TEMP, scale at T_REF, count of resistors scaled)."""
    passive = passive_corner(header)
    at_temp = scale(passive, temp)
    text, count = scale_netlist(pathlib.Path(source).read_text(), PASSIVE[passive], coefficient(temp))
    pathlib.Path(dest).write_text(text)
    return at_temp, PASSIVE[passive], count
