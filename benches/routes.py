"""routes bench: the drawn core's route resistances, from its extraction with resistance.

Reads the netlist that signoff hands the bench ($SIGNOFF_NETLIST: wisla_core extracted with
`parasitics = "rc"` in signoff/wisla_core.toml) and prints, for each route of
wisla.routes.CORE_ROUTES (from each pin or capacitor to all its devices' terminal strips),
`route_NAME_ohm = value`. A capacitance-only netlist, a missing terminal or an open route exits 1
with the reason on standard error. The two routes to the bank's fixed capacitor Cfix are left out
when cells/cap_bank.spice holds no Cfix (said on standard error). No corner bears on these figures
(wire resistance at the extraction's typical figures).
"""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from wisla import MeasureError, routes  # noqa: E402

CFIX_ROUTES = ("tank_cfix", "vss_cfix")     # the routes to the bank's fixed capacitor (Cfix's plates)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("run this bench through signoff (signoff sim signoff/wisla_core.toml routes): no $SIGNOFF_NETLIST",
              file=sys.stderr)
        return 1
    measured = routes.CORE_ROUTES
    if not re.search(r"^\s*XCfix\s", (ROOT / "cells" / "cap_bank.spice").read_text(), re.M | re.I):
        # the bank's fixed capacitor left the cells (cap_bank): its two routes join nothing
        measured = [r for r in measured if r.name not in CFIX_ROUTES]
        print(f"routes: cap_bank has no Cfix; {', '.join(CFIX_ROUTES)} not measured", file=sys.stderr)
    try:
        values = routes.measure_all(pathlib.Path(netlist).read_text(), measured)
    except (OSError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, ohm in values.items():
        print(f"route_{name}_ohm = {ohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
