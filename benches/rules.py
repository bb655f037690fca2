"""rules bench: two of the kit's layout rules, measured on the drawn core's GDS.

Reads build/gds/wisla_core.gds (cell wisla_core; another GDS and cell may be given as the two
arguments) and prints, one `name = value` a line and nothing else:
  lu_b_margin_um          20 um minus lu_b_max_distance_um (LU.b)
  lu_b_max_distance_um    farthest part of N+ active outside NWell from a substrate tie
  lu_b_nplus_shapes, lu_b_ties   merged N+ areas and ties found (0 N+: nothing checked)
  RULE_wide_space_margin_um   least space beside a wide line minus the required space, for
                          RULE m1 (M1.e), m2to5 (Mn.e), wide10 (M1.f, Mn.f), tm2 (TM2.bR)
  RULE_wide_space_um      that space; the search cap (required + 5 um) where no neighbour is nearer
  RULE_wide_edges         edges of wide parts checked (0: no wide metal; the margin is the cap's)
  RULE_pairs_in_cap       facing pairs found within the cap
  gds_nmos_gates, netlist_nmos  NMOS gate fingers on the GDS and NMOS devices in the extracted
                          netlist that signoff hands the bench ($SIGNOFF_NETLIST): they must be
                          equal, or the GDS measured is not the one the other benches simulate
No corner bears on these figures. A missing or unreadable file or cell, or a count that differs,
exits 1 with the reason on standard error. Run by hand (no $SIGNOFF_NETLIST) the comparison is
left out and says so on standard error.
"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from wisla import rules  # noqa: E402

GDS = ROOT / "build" / "gds" / "wisla_core.gds"
TOP = "wisla_core"


def main(argv):
    if len(argv) > 2:
        print("usage: python3 benches/rules.py [GDS [CELL]]", file=sys.stderr)
        return 2
    gds = pathlib.Path(argv[0]) if argv else GDS
    top = argv[1] if len(argv) > 1 else TOP
    try:
        layout, cell = rules.load(gds, top)
        lub, wides = rules.measure(layout, cell)
        gates = rules.nmos_gates(layout, cell)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        devices = rules.netlist_nmos(pathlib.Path(netlist).read_text()) if netlist else None
    except (rules.LayoutError, OSError) as exc:
        print(f"rules: {exc}", file=sys.stderr)
        return 1
    if devices is None:
        print("rules: no $SIGNOFF_NETLIST: the GDS is not compared with an extracted netlist", file=sys.stderr)
    elif devices != gates:
        print(f"rules: {gds} holds {gates} NMOS gate fingers, {netlist} {devices} NMOS devices: "
              "not the layout that was extracted", file=sys.stderr)
        return 1
    if lub.worst_um:
        print(f"rules: LU.b farthest N+ near x {lub.worst_um[0]:.3f} um, y {lub.worst_um[1]:.3f} um",
              file=sys.stderr)
    for name, value in rules.figures(lub, wides).items():
        print(f"{name} = {value}")
    print(f"gds_nmos_gates = {gates}")
    if devices is not None:
        print(f"netlist_nmos = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
