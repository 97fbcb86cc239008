"""The port loop: the sizer's pole model of the committed sizes beside the port bench on the extracted cells.

    python3 doc/studies/port_loop.py compare VALUES.csv   # model and bench at every point, doc/runs/port_loop-COMMIT.csv
    python3 doc/studies/port_loop.py trade                # the model's budgets against C_P, doc/runs/port_trade-COMMIT.csv
    python3 doc/studies/port_loop.py margin [--cp PF]     # the model's margin error at one point, doc/runs/port_margin-COMMIT.csv
    python3 doc/studies/port_loop.py sweep PF [PF ...]    # model and bench at that point against C_P, doc/runs/port_sweep-COMMIT.csv

VALUES.csv is a sign-off run's spec values (build/signoff/memcap/spec/values.csv) or a recorded run in doc/runs.
"""
import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from filmek import design, luts, passives  # noqa: E402
from filmek.kit import Kit  # noqa: E402
from filmek.size import conveyor, load_targets, loop, ota  # noqa: E402
from filmek.size.core import Point, points  # noqa: E402

RUNS = ROOT / "doc/runs"
SIM = "build/signoff/memcap.sim.port/spec/port"  # where signoff sim runs the port bench
SIZES = ROOT / "designs/memcap/sizes.toml"
TARGETS = ROOT / "designs/memcap/targets.toml"
MARGIN_POINT = Point("ss", 3.6, -40.0)  # where C_P of 20 pF oscillated at 13.9 MHz, A driven
MARGIN_SIDE, MARGIN_EDGE = "a", "upper"
TRADE = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 80.0, 100.0, 120.0, 140.0, 160.0, 180.0, 200.0]  # pF


def commit():
    name = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return name + ("-dirty" if dirty.strip() else "")


# MODEL
def predicted(chosen=None):
    """The port loop's paths of the committed sizes at each chosen point, by point."""
    kit = Kit()
    targets = load_targets(TARGETS)
    tables = luts.Tables(ROOT / "build/luts", kit)
    resistors = passives.Resistors(ROOT / "build/luts" / passives.FILE)
    chosen = chosen or points(targets.conveyor)
    otas = ota.predict(design.load(SIZES, "ota"), tables, targets.ota, chosen)
    conveyors = conveyor.predict(design.load(SIZES, "conveyor"), tables, resistors, targets.conveyor, chosen, kit)
    by_point = {one.point: one for one in conveyors}
    return targets, {one.point: loop.paths(one, by_point[one.point], targets.loop, targets.conveyor.c1) for one in otas}


def port_elements():
    text = (ROOT / "designs/memcap/port.param").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", text.split(".param", 1)[1])}


# BENCH
def point_of(where):
    """The point of a sign-off values row, as "ss temp=-40 vdd=3.6"."""
    words = where.split()
    fields = dict(word.split("=", 1) for word in words[1:])
    return Point(words[0], float(fields["vdd"]), float(fields["temp"]))


def bench_values(path):
    found = {}
    for row in csv.DictReader(line for line in Path(path).read_text().splitlines() if not line.startswith("#")):
        if row["row"].startswith("port_ac_"):
            found.setdefault(point_of(row["where"]), {})[row["row"]] = float(row["value"])
    if not found:
        raise SystemExit(f"{path}: no port_ac_ rows")
    return found


def bench_at(point, c_p):
    """The port bench's figures at one point with another C_P, from a sign-off simulation of the extracted cells."""
    arguments = ["signoff", "sim", "signoff/memcap.toml", "port", "--corner", point.corner, "--at", f"vdd={point.vdd:g}",
                 "--at", f"temp={point.temperature:g}", "--at", f"c_p={c_p:.6g}"]
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=600)
    # The sim prints the rows' figures only; the post script's own output is kept in the run's folder.
    logs = sorted((ROOT / SIM).glob("*/post.log"))
    if len(logs) != 1:
        raise SystemExit(f"signoff sim failed at {point}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", logs[0].read_text())}
    if "margin_a_upper_deg" not in figures:
        raise SystemExit(f"{logs[0]}: no margins")
    return figures


# STUDIES
def compare(path):
    targets, model = predicted()
    bench = bench_values(path)
    c_fixed = targets.loop.c_a + port_elements()["c_p"]
    rows = []
    for point, paths in model.items():
        measured = bench.get(point)
        if measured is None:
            raise SystemExit(f"{path}: no port rows at {point}")
        row = {"corner": point.corner, "vdd": point.vdd, "temp": point.temperature}
        for side in loop.SIDES:
            for edge in loop.EDGES:
                suffix = "" if edge == "upper" else "_lower"
                row[f"pinch_{side}{suffix}_model"] = f"{100 * loop.pinch(paths[side, edge], c_fixed):.3f}"
                row[f"pinch_{side}{suffix}_bench"] = f"{measured[f'port_ac_pinch_{side}{suffix}_pct']:.3f}"
                row[f"cm_{side}_{edge}_model"] = f"{1e12 * paths[side, edge].c_m:.3f}"
                row[f"cm_{side}_{edge}_bench"] = f"{measured[f'port_ac_cm_{side}_{edge}_pf']:.3f}"
        rows.append(row)
    return write(f"port_loop-{commit()}.csv", rows, f"# sizer's pole model of the committed sizes against the port bench "
                 f"of {Path(path).name}, C_A of {1e12 * targets.loop.c_a:g} pF and C_P of {1e12 * (c_fixed - targets.loop.c_a):.4g} pF")


def trade():
    targets, model = predicted()
    chosen = list(model.items())
    rows = []
    for c_p in TRADE:
        fixed = targets.loop.c_a + 1e-12 * c_p
        edges = [(point, key, path) for point, paths in chosen for key, path in paths.items()]
        row = {"c_p_pf": c_p}
        for side in loop.SIDES:
            row[f"pinch_{side}_pct"] = f"{100 * max(loop.pinch(path, fixed) for _, key, path in edges if key[0] == side):.3f}"
            row[f"margin_{side}_deg"] = f"{min(loop.phase_margin(path, fixed) for _, key, path in edges if key[0] == side):.1f}"
        changes = loop.changes(chosen, fixed)
        row["change_pct"] = f"{100 * min(one.change for one in changes):.2f}"
        spans = loop.spans(chosen, fixed)
        row["x_upper_125c"] = f"{min(spans[125.0]):.3f}"
        row["x_upper_-40c"] = f"{max(spans[-40.0]):.3f}"
        rows.append(row)
    return write(f"port_trade-{commit()}.csv", rows, "# sizer's pole model of the committed sizes: worst pinch at either edge, "
                 "least phase margin, least change over the window at 125 C, and x at the upper edge, against C_P")


def margin(c_p):
    targets, model = predicted([MARGIN_POINT])
    path = model[MARGIN_POINT][MARGIN_SIDE, MARGIN_EDGE]
    figures = bench_at(MARGIN_POINT, 1e-12 * c_p)
    modelled = loop.phase_margin(path, targets.loop.c_a + 1e-12 * c_p)
    measured = figures[f"margin_{MARGIN_SIDE}_{MARGIN_EDGE}_deg"]
    row = {"corner": MARGIN_POINT.corner, "vdd": MARGIN_POINT.vdd, "temp": MARGIN_POINT.temperature, "side": MARGIN_SIDE,
           "edge": MARGIN_EDGE, "c_p_pf": c_p, "model_deg": f"{modelled:.2f}", "bench_deg": f"{measured:.2f}",
           "error_deg": f"{modelled - measured:.2f}"}
    return write(f"port_margin-{commit()}.csv", [row], "# the model's phase margin less the port bench's (signoff sim, "
                 "extracted cells) at one point with the given C_P")


def sweep(values):
    """Model and bench at the margin's point on both sides with the state at the upper edge, for each C_P."""
    targets, model = predicted([MARGIN_POINT])
    rows = []
    for c_p in values:
        fixed = targets.loop.c_a + 1e-12 * c_p
        figures = bench_at(MARGIN_POINT, 1e-12 * c_p)
        row = {"c_p_pf": c_p}
        for side in loop.SIDES:
            path = model[MARGIN_POINT][side, MARGIN_EDGE]
            margin_of, gain_of = loop.stability(path.c_m * path.sampled / fixed)
            row |= {f"pinch_{side}_model": f"{100 * loop.pinch(path, fixed):.3f}", f"pinch_{side}_bench": f"{figures[f'pinch_{side}_pct']:.3f}",
                    f"margin_{side}_model": f"{margin_of:.2f}", f"margin_{side}_bench": f"{figures[f'margin_{side}_upper_deg']:.2f}",
                    f"gain_{side}_model": f"{gain_of:.2f}", f"gain_{side}_bench": f"{figures[f'gain_{side}_upper_db']:.2f}"}
        rows.append(row)
    return write(f"port_sweep-{commit()}.csv", rows, f"# the model and the port bench (signoff sim, extracted cells) at "
                 f"{MARGIN_POINT}, upper edge, both sides, against C_P")


def write(name, rows, first):
    path = RUNS / name
    with path.open("w", newline="") as file:
        file.write(first + "\n")
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(path.read_text())
    return path


def main():
    parser = argparse.ArgumentParser()
    verbs = parser.add_subparsers(dest="verb", required=True)
    verbs.add_parser("compare").add_argument("values")
    verbs.add_parser("trade")
    verbs.add_parser("sweep").add_argument("cp", type=float, nargs="+", help="pF")
    margins = verbs.add_parser("margin")
    margins.add_argument("--cp", type=float, default=None, help="pF; the sizer's least C_P for the phase margin by default")
    args = parser.parse_args()
    if args.verb == "compare":
        compare(args.values)
    elif args.verb == "trade":
        trade()
    elif args.verb == "sweep":
        sweep(args.cp)
    else:
        import tomllib
        least = tomllib.loads(SIZES.read_text())["loop"]["predicted"]["c_p_least_pf"]
        margin(args.cp if args.cp is not None else least)


if __name__ == "__main__":
    main()
