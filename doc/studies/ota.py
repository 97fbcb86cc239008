import argparse
import concurrent.futures
import csv
import math
import os
import sys
import time
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from common import checkout  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SCRATCH = ROOT / "build/studies/ota"
RUNS = ROOT / "doc/runs"
PLOTS = ROOT / "doc/studies/ota"

# SQUARE LAW
STRONG = (2.0, 5.0)  # gm/ID band, 1/V, over which sqrt(ID) is fitted against VGS
EXTRACT_VDS = 1.0  # V

COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}

# filmek is imported in main from the commit's own copy.
luts = size = spice = design = Kit = None


class StudyError(Exception):
    pass


# NGSPICE
def bench(kit, source, point):
    """The tuning testbench at one point, with the supply current read at the upper edge after the five steps."""
    body = (source / "benches/tuning.sp").read_text().split("\n", 1)[1]
    # The last .param wins, so the point's supply goes just ahead of the control block.
    body = body.replace("\n.control\n", f"\n.param vdd={point.vdd:g}\n.control\n", 1)
    upper = ("\n* SUPPLY AT THE UPPER EDGE\nsetplot $rest\nalter vvb dc = {$rest}.vbh_v - {$rest}.vb0_v\nop\n"
             "let supply_ua = -1e6 * i(vdd)\nprint supply_ua\n"
             "* DELAY AT 1 MHZ AT BOTH EDGES\n"
             + "".join(f"setplot $rest\nalter vvb dc = {{$rest}}.vb{edge}_v - {{$rest}}.vb0_v\nac lin 1 1meg 1meg\n"
                       f"let delay_{edge}_ns = -1e9 * ph(i(vz)) / (2 * pi * 1e6)\nprint delay_{edge}_ns\n" for edge in "lh")
             + ".endc\n")
    body = body.replace("\n.endc\n", upper, 1)
    cells = (source / "cells/ota.spice").read_text()
    return f"* ota study at {point}\n.lib {kit.models} {point.corner}\n.temp {point.temperature:g}\n{cells}\n{body}"


def simulate(kit, source, point):
    folder = SCRATCH / f"{point.corner}_{point.vdd:g}_{point.temperature:g}"
    text = spice.run(bench(kit, source, point), folder)
    found = spice.printed(text)
    rows = (folder / "tuning_steps.txt").read_text().split("\n")[1:]
    steps = [tuple(float(field) for field in row.split()[1:3]) for row in rows if row.strip()]
    missing = [name for name in ("vbl_v", "vb0_v", "vbh_v", "supply_ua", "delay_l_ns", "delay_h_ns") if name not in found]
    if len(steps) != size.STEPS or missing:
        raise StudyError(f"{folder}: {len(steps)} of {size.STEPS} steps, and {', '.join(missing) or 'no value'} missing")
    return {"vb": [vb for vb, _ in steps], "gm": [1e-6 * gm for _, gm in steps], "supply": 1e-6 * found["supply_ua"],
            "delay": (1e-9 * found["delay_l_ns"], 1e-9 * found["delay_h_ns"]), "edges": (found["vbl_v"], found["vb0_v"], found["vbh_v"])}


def extract(table, l):
    """mu Cox (A/V^2) and VT (V) of the nfet from a straight line of sqrt(ID) against VGS in strong inversion."""
    current = table.line("id", l, EXTRACT_VDS)
    ratio = table.line("gm", l, EXTRACT_VDS) / current
    chosen = (ratio >= STRONG[0]) & (ratio <= STRONG[1])
    if chosen.sum() < 4:
        raise StudyError(f"{table.source}: {chosen.sum()} nodes with gm/ID of {STRONG[0]:g} to {STRONG[1]:g} /V")
    slope, intercept = np.polyfit(table.vgs[chosen], np.sqrt(current[chosen]), 1)
    return 2 * slope ** 2 * l / table.width, -intercept / slope


def square_law(sizes, prediction_m, mu_cox, vt, vb):
    """The paper's g_m = k (V_B1 - V_Tn - V_SS) with k = B mu Cox sqrt(1/2 (W/L)_tail (W/L)_pair), V_SS = 0."""
    groups = {group.name: group for group in sizes.groups}
    tail, pair = groups["tail"], groups["pair"]
    aspect_tail = tail.w * tail.members["MT"] / tail.l
    aspect_pair = pair.w * pair.members["M1"] / pair.l
    k = prediction_m * mu_cox * math.sqrt(0.5 * aspect_tail * aspect_pair)
    return [k * (v - vt) for v in vb]


def best_line(vb, gm):
    """The straight line of least squares through the five simulated steps: the most the square law can do."""
    slope, intercept = np.polyfit(vb, gm, 1)
    return [slope * v + intercept for v in vb], -intercept / slope


# PLOTS
def plot_gm(rows, path):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for temperature in (-40, 27, 125):
        chosen = [row for row in rows if row["corner"] == "tt" and row["vdd"] == 3.3 and row["temp"] == temperature]
        vb = [row["vb_v"] for row in chosen]
        colour = COLOURS[temperature]
        axis.plot(vb, [row["gm_ngspice_us"] for row in chosen], "o", color=colour)
        axis.plot(vb, [row["gm_table_us"] for row in chosen], "-", color=colour)
        # A square-law G at or below zero (V_B under V_T) is drawn at the floor of the axis.
        axis.plot(vb, [max(row["gm_square_us"], 1.0) for row in chosen], "--", color=colour)
    legend = [plt.Line2D([], [], color=COLOURS[temperature], lw=4, label=f"{temperature} C") for temperature in (-40, 27, 125)]
    legend += [plt.Line2D([], [], color="black", marker="o", ls="", label="ngspice"),
               plt.Line2D([], [], color="black", ls="-", label="tables"),
               plt.Line2D([], [], color="black", ls="--", label="square law, strong-inversion fit")]
    axis.legend(handles=legend, fontsize=7, loc="lower right")
    axis.set_yscale("log")
    axis.set_xlabel("V_B (V)")
    axis.set_ylabel("G (uS)")
    axis.set_title("OTA transconductance over the window, tt, 3.3 V", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_errors(rows, path):
    figure, axis = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for temperature in (-40, 27, 125):
        chosen = [row for row in rows if row["temp"] == temperature]
        x = [row["step"] + 0.25 * (temperature / 125) for row in chosen]
        axis.plot(x, [row["table_error_pct"] for row in chosen], "o", ms=3, color=COLOURS[temperature], label=f"tables, {temperature} C")
        axis.plot(x, [row["fit_error_pct"] for row in chosen], "x", ms=4, color=COLOURS[temperature], label=f"best straight line, {temperature} C")
    axis.set_xlabel("state step (0 lower edge, 4 upper edge)")
    axis.set_ylabel("error of G against ngspice (%)")
    axis.set_title("All 45 points: tables against the best square-law line", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN
def main():
    global luts, size, spice, design, Kit
    parser = argparse.ArgumentParser(description="the OTA's transconductance: square law, tables and ngspice")
    parser.add_argument("--tables", default="build/luts", help="the built tables (default: build/luts)")
    parser.add_argument("--commit", default="HEAD", help="the commit whose filmek, sizes, cell and testbench are run, and that names the run")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    started = time.monotonic()
    SCRATCH.mkdir(parents=True, exist_ok=True)
    name, source = checkout(args.commit, SCRATCH)
    sys.path.insert(0, str(source))
    from filmek import design, luts, size, spice
    from filmek.kit import Kit

    kit = Kit()
    folder = Path(args.tables)
    tables = luts.Tables(folder if folder.is_absolute() else ROOT / folder, kit)
    targets = size.load_targets(source / "designs/memcap/targets.toml")
    sizes = design.load(source / "designs/memcap/sizes.toml", "ota")
    points = size.points(targets)

    # RUNS
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pending = {pool.submit(simulate, kit, source, point): point for point in points}
        predicted = {point: size.Model(sizes, tables, point, targets.ibias).predict() for point in points}
        simulated = {}
        for count, future in enumerate(concurrent.futures.as_completed(pending), 1):
            simulated[pending[future]] = future.result()
            print(f"ota study: {count}/{len(points)} {pending[future]}, {time.monotonic() - started:.0f} s", flush=True)

    # FIGURES
    groups = {group.name: group for group in sizes.groups}
    m = groups["pmirror"].members["MPAO"] / groups["pmirror"].members["MPA"]
    rows, summary = [], []
    for point in points:
        found, one = simulated[point], predicted[point]
        mu_cox, vt = extract(tables.table("nfet", point.corner, point.temperature), groups["tail"].l)
        square = square_law(sizes, m, mu_cox, vt, found["vb"])
        fitted, fit_vt = best_line(found["vb"], found["gm"])
        for index in range(size.STEPS):
            gm = found["gm"][index]
            rows.append({
                "corner": point.corner, "vdd": point.vdd, "temp": int(point.temperature), "step": index,
                "vb_v": round(found["vb"][index], 6), "gm_ngspice_us": round(1e6 * gm, 4),
                "gm_table_us": round(1e6 * one.steps[index].gm, 4),
                "table_error_pct": round(100 * (one.steps[index].gm / gm - 1), 3),
                "gm_square_us": round(1e6 * square[index], 4), "square_error_pct": round(100 * (square[index] / gm - 1), 2),
                "gm_fit_us": round(1e6 * fitted[index], 4), "fit_error_pct": round(100 * (fitted[index] / gm - 1), 3),
            })
        edges = found["edges"]
        summary.append({
            "corner": point.corner, "vdd": point.vdd, "temp": int(point.temperature),
            "vbl_v": round(edges[0], 5), "vbh_v": round(edges[2], 5),
            "ratio_ngspice": round(found["gm"][-1] / found["gm"][0], 4), "ratio_table": round(one.ratio, 4),
            "s_ngspice_per_v": round(math.log(found["gm"][-1] / found["gm"][0]) / (edges[2] - edges[0]), 3),
            "s_table_per_v": round(math.log(one.ratio) / (one.edges[2] - one.edges[0]), 3),
            "supply_ngspice_ua": round(1e6 * found["supply"], 3), "supply_table_ua": round(1e6 * one.supply, 3),
            "delay_lower_ns": round(1e9 * found["delay"][0], 3), "delay_upper_ns": round(1e9 * found["delay"][1], 3),
            "mu_cox_ua_per_v2": round(1e6 * mu_cox, 3), "vt_v": round(vt, 4), "fit_vt_v": round(fit_vt, 4),
        })

    # FILES
    RUNS.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    built = tables.table("nfet", "tt", 27).settings
    origin = (f"# commit {name}, python3 doc/studies/ota.py --commit {args.commit}; cells/ota.spice (schematic) in benches/tuning.sp; "
              f"tables written by '{built['written_by']}' ({built['ngspice']})")
    for path, table in ((RUNS / f"ota_study-{name}.csv", rows), (RUNS / f"ota_study_points-{name}.csv", summary)):
        with path.open("w", newline="") as handle:
            handle.write(origin + "\n")
            writer = csv.DictWriter(handle, fieldnames=list(table[0]))
            writer.writeheader()
            writer.writerows(table)
        print(path)
    plot_gm(rows, PLOTS / "gm_window.png")
    plot_errors(rows, PLOTS / "gm_errors.png")

    # SUMMARY
    worst = max(rows, key=lambda row: abs(row["table_error_pct"]))
    fit = max(rows, key=lambda row: abs(row["fit_error_pct"]))
    square = max(rows, key=lambda row: abs(row["square_error_pct"]))
    print(f"ota study: table error worst {worst['table_error_pct']:+.3f}% at {worst['corner']}, {worst['vdd']:g} V, {worst['temp']} C, step {worst['step']}")
    print(f"ota study: best straight line worst {fit['fit_error_pct']:+.3f}% at {fit['corner']}, {fit['vdd']:g} V, {fit['temp']} C, step {fit['step']}")
    print(f"ota study: square law worst {square['square_error_pct']:+.2f}% at {square['corner']}, {square['vdd']:g} V, {square['temp']} C, step {square['step']}")
    for temperature in (-40, 27, 125):
        chosen = [row["s_ngspice_per_v"] for row in summary if row["temp"] == temperature]
        print(f"ota study: S at {temperature} C, ngspice {min(chosen):.2f} to {max(chosen):.2f} /V")
    top = max(summary, key=lambda row: row["supply_ngspice_ua"])
    print(f"ota study: supply at the upper edge, greatest {top['supply_ngspice_ua']:.2f} uA (tables {top['supply_table_ua']:.2f}) at {top['corner']}, {top['vdd']:g} V, {top['temp']} C")
    slow = max(summary, key=lambda row: max(row["delay_lower_ns"], row["delay_upper_ns"]))
    quick = min(summary, key=lambda row: min(row["delay_lower_ns"], row["delay_upper_ns"]))
    print(f"ota study: delay at 1 MHz, {min(quick['delay_lower_ns'], quick['delay_upper_ns']):.2f} ns at {quick['corner']}, {quick['vdd']:g} V, {quick['temp']} C "
          f"to {max(slow['delay_lower_ns'], slow['delay_upper_ns']):.2f} ns at {slow['corner']}, {slow['vdd']:g} V, {slow['temp']} C")
    print(f"ota study: {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
