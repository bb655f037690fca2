"""route_costs bench: what each route over its budget costs the whole LNA at one corner (outside CI).

`make route-costs` runs it at ss_bcs_hot through benches/route_costs/route_costs.toml. Every route of
wisla.routes.CORE_ROUTES over its budget on signoff's netlist (typical wire figures, as the routes
bench reads it) gets a scratch copy of that netlist in which the route's own resistors (the fewest
that dissipate 99% of its power in the route's measure: wisla.routes, Extraction.carrying) are
scaled to 0.1%, and the rf bench runs on it: `python3 benches/rf.py` with SIGNOFF_NETLIST and
SIGNOFF_DIR pointed at the copy and a folder of its own, every other variable as signoff set it, so
that the copy is then scaled to the corner's wire figures as every bench's netlist is. The rf bench
on signoff's netlist as it is gives the base. Two rf benches run at a time (each runs three
single-thread sessions).

Figures: base_nf_db, base_s21_db, and for each route over budget ROUTE_ohm (typical wire figures),
ROUTE_resistors (how many were scaled), ROUTE_s21_back_db (the S21 that the route's resistance
costs: S21 with it at 0.1% less the base) and ROUTE_nf_back_db (the base NF less NF with it at
0.1%). Each run trims as production does, so a cost holds any code that the route moves: the
table gives each run's codes. The table goes to route_costs.md in the run folder. Any rf run that
fails fails the bench.
"""
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from wisla import ngspice, routes  # noqa: E402

SCALE = 1e-3          # the route's own resistors at 0.1%
FRACTION = 0.99       # of the route's dissipated power
WORKERS = 2


class CostError(RuntimeError):
    pass


def scaled_copy(text, names, factor=SCALE):
    """The netlist with the resistors NAMES multiplied by FACTOR; every one must be found once."""
    wanted, found, out = set(names), set(), []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in wanted:
            if len(words) != 4 or words[0] in found:
                raise CostError(f"resistor line {line!r} cannot be scaled")
            ohm = ngspice.spice_number(words[3], units=("", "ohm", "ohms"))
            line = f"{words[0]} {words[1]} {words[2]} {ohm * factor:.6g}"
            found.add(words[0])
        out.append(line)
    if found != wanted:
        raise CostError(f"resistors not in the netlist: {sorted(wanted - found)[:5]}")
    return "\n".join(out) + "\n"


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            values[found[1]] = float(found[2])
    for name in ("nf_db", "s21_db", "tb_code", "tf_code"):
        if name not in values:
            raise CostError(f"the rf bench printed no {name}")
    return values


def rf_on(netlist, folder):
    """The rf bench on NETLIST in FOLDER, signoff's environment otherwise; its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rf.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=3600)
    (folder / "rf.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CostError(f"the rf bench on {netlist} failed: {done.stderr.strip()[-300:]}")
    return figures(done.stdout)


def main():
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise CostError(f"run through signoff (make route-costs): no ${name}")
    here = pathlib.Path(os.environ["SIGNOFF_DIR"])
    source = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    text = source.read_text()
    ex = routes.Extraction(text)
    over = {}
    for route in routes.CORE_ROUTES:
        ohm = route.measure(ex)
        if ohm > route.budget:
            names, share = route.carrying(ex, FRACTION)
            over[route.name] = (route, ohm, names, share)
    if not over:
        raise CostError("no route is over its budget: nothing to cost")
    jobs = {"base": (source, here / "base")}
    for name, (_, _, names, _) in over.items():
        copy = here / f"netlist_{name}.spice"
        copy.write_text(scaled_copy(text, names))
        jobs[name] = (copy, here / name)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(rf_on, *job) for name, job in jobs.items()}
    results = {name: future.result() for name, future in futures.items()}
    base = results["base"]
    out = {"base_nf_db": base["nf_db"], "base_s21_db": base["s21_db"]}
    corner = os.environ["SIGNOFF_CORNER"]
    table = [f"| route | budget | extracted, R and C (typical wires) | resistors at 0.1% (share of its power) | "
             f"S21 at {corner} with it at 0.1% | S21 back | NF with it at 0.1% | NF back | trimmed tb, tf |",
             "|---|---|---|---|---|---|---|---|---|",
             f"| (none: the base) | - | - | - | {base['s21_db']:.2f} dB | - | {base['nf_db']:.3f} dB | - | "
             f"{base['tb_code']:.0f}, {base['tf_code']:.0f} |"]
    for name, (route, ohm, names, share) in over.items():
        got = results[name]
        back_s21, back_nf = got["s21_db"] - base["s21_db"], base["nf_db"] - got["nf_db"]
        out.update({f"{name}_ohm": ohm, f"{name}_resistors": len(names),
                    f"{name}_s21_back_db": back_s21, f"{name}_nf_back_db": back_nf})
        table.append(f"| {name} | {route.budget:g} ohm | {ohm:.3f} ohm | {len(names)} ({share:.3f}) | "
                     f"{got['s21_db']:.2f} dB | {back_s21:+.2f} dB | {got['nf_db']:.3f} dB | {back_nf:+.3f} dB | "
                     f"{got['tb_code']:.0f}, {got['tf_code']:.0f} |")
    (here / "route_costs.md").write_text("\n".join(table) + "\n")
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure fails the bench
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
