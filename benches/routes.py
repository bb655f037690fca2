"""routes bench: the drawn core's route resistances, from its extraction with resistance.

Reads the netlist that signoff hands the bench ($SIGNOFF_NETLIST: wisla_core extracted with
`parasitics = "rc"` in signoff/wisla_core.toml) and prints, for each route of
wisla.routes.CORE_ROUTES (from each pin or capacitor to all its devices' terminal strips),
`route_NAME_ohm = value`. A capacitance-only netlist, a missing terminal or an open route exits 1
with the reason on standard error. No corner bears on these figures (wire resistance at the
extraction's typical figures).
"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from wisla import MeasureError, routes  # noqa: E402


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("run this bench through signoff (signoff sim signoff/wisla_core.toml routes): no $SIGNOFF_NETLIST",
              file=sys.stderr)
        return 1
    try:
        values = routes.measure_all(pathlib.Path(netlist).read_text())
    except (OSError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, ohm in values.items():
        print(f"route_{name}_ohm = {ohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
