import argparse
import concurrent.futures
import csv
import os
import sys
import time
from pathlib import Path

# Set before numpy is imported. OpenBLAS otherwise starts a thread on every core for the splines, on top of
# the two ngspice runs.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from common import checkout  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SCRATCH = ROOT / "build/studies/luts"
RUNS = ROOT / "doc/runs"
PLOTS = ROOT / "doc/studies/luts"

# SAMPLING
SEED = 1
GMID = (4.0, 20.0)  # 1/V, the emulator's design region, with ID/W of at least luts.WEAKEST
BANDS = (("saturation", 0.4, 3.4, 40), ("low_vds", 0.05, 0.4, 20))  # name, VDS from, to (V), points a table
VSB = (0.0, 1.8)
ATTEMPTS = 10  # draws allowed for each point wanted
CLEAR_VGS = 0.005  # V from the nearest node
CLEAR_VDS = 0.005  # a fifth of the 25 mV step
NEAR_VSB = 0.03  # V, a point this close to a VSB node counts as on the node in the summary
COMPARED = ("id", "gm", "gds")
OTHERS = ("gmb", "vth", "cgg", "cgs", "cgd", "cdb", "cdd")  # compared in the accuracy run only
TARGET = 2.0  # % on gm
RATIO_BINS = ((4.0, 10.0), (10.0, 15.0), (15.0, 20.0))  # gm/ID, 1/V, for the summary

# INVERSION COEFFICIENT
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19  # kT/q at 27 C, V
SPECIFIC_AT = {"corner": "tt", "temperature": 27, "vds": 1.8, "vsb": 0.0}
CURVE_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
SKIPPED_GROUPS = ("ccomp",)  # MOS capacitors

COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green", "sf": "tab:red", "fs": "tab:purple",
           -40: "tab:blue", 27: "tab:green", 125: "tab:red"}


# filmek is imported in main from the commit's own copy.
design = luts = spice = Kit = None


class StudyError(Exception):
    pass


def near(value, nodes, clearance):
    return np.min(np.abs(np.asarray(nodes) - value)) < clearance


# POINTS
def draw(table, rng):
    """Off-grid points of one table, VGS set by the table for a drawn gm/ID."""
    points = []
    for band, low, high, count in BANDS:
        wanted = len(points) + count
        for _ in range(ATTEMPTS * count):
            if len(points) == wanted:
                break
            l = float(rng.choice(table.lengths))
            vsb, vds, gmid = rng.uniform(*VSB), rng.uniform(low, high), rng.uniform(*GMID)
            if near(vds, table.vds, CLEAR_VDS):
                continue
            try:
                found = table.at_gmid(gmid, l, vds, vsb)
            except luts.LutError:
                continue
            if near(found["vgs"], table.vgs, CLEAR_VGS):
                continue
            points.append({"band": band, "l": l, "vgs": found["vgs"], "vds": vds, "vsb": vsb,
                           **{f"{quantity}_table": found[quantity] for quantity in luts.QUANTITIES}})
        if len(points) < wanted:
            raise StudyError(f"{table.source}: only {count - wanted + len(points)} of {count} {band} points in {ATTEMPTS * count} draws")
    return points


def deck(kit, device, corner, temperature, width, points):
    model = kit.device(device)
    sign = 1 if device == "nfet" else -1
    lines = [f"* direct operating points of {model}, {corner}, {temperature:g} C", f".lib {kit.models} {corner}", f".temp {temperature:g}"]
    for index, point in enumerate(points):
        lines += [f"X{index} d{index} g{index} 0 b{index} {model} w={width:g} l={point['l']:g}",
                  f"Vd{index} d{index} 0 {sign * point['vds']:.9f}",
                  f"Vg{index} g{index} 0 {sign * point['vgs']:.9f}",
                  f"Vb{index} b{index} 0 {-sign * point['vsb']:.9f}"]
    lines.append(".control")
    for index in range(len(points)):
        lines.append("save " + " ".join(f"@m.x{index}.m{model}[{parameter}]" for parameter in luts.PARAMETERS))
    lines += ["op", "write op.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(kit, tables, device, corner, temperature, points):
    table = tables.table(device, corner, temperature)
    folder = SCRATCH / luts.name(device, corner, temperature)
    spice.run(deck(kit, device, corner, temperature, table.width, points), folder)
    raw = spice.read_raw(folder / "op.raw")
    model = kit.device(device)
    rows = []
    for index, point in enumerate(points):
        row = {"device": device, "corner": corner, "temperature": temperature, **point}
        # The direct values are combined from ngspice's parameters exactly as the tables combine them.
        try:
            combined = luts._quantities(raw, f"@m.x{index}.m{model}")
        except KeyError as missing:
            raise StudyError(f"{folder}: ngspice gave no {missing}") from None
        for quantity in luts.QUANTITIES:
            row[f"{quantity}_direct"] = direct = float(combined[quantity][0])
            row[f"{quantity}_error_pct"] = 100 * (row[f"{quantity}_table"] - direct) / direct
        row["gmid_direct"] = row["gm_direct"] / row["id_direct"] if row["id_direct"] > 0 else float("nan")
        row["in_region"] = int(GMID[0] <= row["gmid_direct"] <= GMID[1] and not weak(row, table.width))
        rows.append(row)
    return rows


def weak(row, width):
    return row["id_direct"] / width < luts.WEAKEST


# CONVEYOR AT REST
def specific(table, l):
    """gm/ID plateau, slope factor and specific current per square at one length, from the EKV relation at IC = 1."""
    current = table.line("id", l, SPECIFIC_AT["vds"], SPECIFIC_AT["vsb"])
    gm = table.line("gm", l, SPECIFIC_AT["vds"], SPECIFIC_AT["vsb"])
    if np.any(current <= 0):
        raise StudyError(f"{table.source}: no positive current at every VGS node, l = {l:g} um")
    ratio = gm / current

    # The long nfets' gm/ID rises again below about a nanoampere a square, so the plateau is the first maximum
    # met coming down from strong inversion, not the largest value of the line.
    top = len(ratio) - 1
    while top > 0 and ratio[top - 1] >= ratio[top]:
        top -= 1
    plateau = ratio[top]
    found = table.at_gmid(plateau * 2 / (1 + np.sqrt(5)), l, SPECIFIC_AT["vds"], SPECIFIC_AT["vsb"])
    if found["vgs"] < table.vgs[top]:
        raise StudyError(f"{table.source}: IC = 1 falls below the gm/ID plateau at l = {l:g} um")
    highest = int(np.argmax(ratio))
    return {"l": l, "plateau_gmid": float(plateau), "plateau_vgs": float(table.vgs[top]),
            "line_max_gmid": float(ratio[highest]), "line_max_vgs": float(table.vgs[highest]),
            "ic1_vgs": float(found["vgs"]), "slope": float(1 / (THERMAL * plateau)),
            "ispec_per_square": float(found["id"] * l / table.width)}


def instances(path, models):
    """Nodes, model, w and l of every MOS instance of the subcircuit, and its ports."""
    ports, found = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx" and ports is not None and len(words) > 5 and words[5] in models:
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = {"nodes": words[1:5], "model": words[5], "w": float(values["w"]), "l": float(values["l"])}
    if not ports or not found:
        raise StudyError(f"{path}: no subcircuit with MOS instances")
    return ports, found


def rest_deck(kit, source, ports, units):
    bench = (source / "benches/tracking.sp").read_text().splitlines()
    if ".control" not in bench:
        raise StudyError("benches/tracking.sp: no control block")
    body = bench[1:bench.index(".control")]
    placed = [line for line in body if line.startswith("Xdut ")]
    if len(placed) != 1:
        raise StudyError("benches/tracking.sp: not exactly one Xdut line")
    outside = dict(zip(ports, placed[0].split()[1:-1]))
    nets = sorted({node for unit in units.values() for node in unit["nodes"]})
    lines = ["* conveyor at rest, operating point of the tracking testbench", f".lib {kit.models} tt", ".temp 27",
             f".include {source / 'cells/conveyor.spice'}", *body, ".control"]
    for name, unit in units.items():
        lines.append("save " + " ".join(f"@m.xdut.{name.lower()}.m{unit['model']}[{quantity}]" for quantity in COMPARED))
    lines.append("save " + " ".join(f"v({outside.get(net, f'xdut.{net}')})" for net in nets if outside.get(net) != "0"))
    lines += ["op", "write rest.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", outside


def conveyor(kit, tables, source):
    sizes = design.load(source / "designs/memcap/sizes.toml", "conveyor")
    ports, found = instances(source / "cells/conveyor.spice", {kit.device(device) for device in luts.DEVICES})
    groups = [group for group in sizes.groups if group.kind in luts.DEVICES and group.name not in SKIPPED_GROUPS]
    units = {unit: found[unit] for group in groups for device in group.members for unit in group.units(device)}
    text, outside = rest_deck(kit, source, ports, units)
    folder = SCRATCH / "conveyor_rest"
    spice.run(text, folder)
    raw = spice.read_raw(folder / "rest.raw")

    def voltage(net):
        net = outside.get(net, f"xdut.{net}")
        return 0.0 if net == "0" else float(raw[f"v({net.lower()})"][0])

    rows = []
    for group in groups:
        table = tables.table(group.kind, SPECIFIC_AT["corner"], SPECIFIC_AT["temperature"])
        fit = specific(table, group.l)
        per_square = fit["ispec_per_square"]
        sign = 1 if group.kind == "nfet" else -1
        first = len(rows)
        try:
            table.units(group.w)
            tabulated_width = True
        except luts.LutError:
            tabulated_width = False
        for device in group.members:
            direct = {quantity: 0.0 for quantity in COMPARED}
            tabulated = {quantity: 0.0 for quantity in COMPARED}
            for unit in group.units(device):
                instance = found[unit]
                if (instance["w"], instance["l"]) != (group.w, group.l):
                    raise StudyError(f"cells/conveyor.spice: {unit} is {instance['w']:g}/{instance['l']:g} um, "
                                     f"not the sizes' {group.w:g}/{group.l:g} um")
                for quantity in COMPARED:
                    direct[quantity] += float(raw[f"@m.xdut.{unit.lower()}.m{instance['model']}[{quantity}]"][0])
                drain, gate, source_node, body = (voltage(net) for net in instance["nodes"])
                bias = {"vgs": sign * (gate - source_node), "vds": sign * (drain - source_node), "vsb": sign * (source_node - body) + 0.0}
                if tabulated_width:
                    point = table.point(group.l, bias["vgs"], bias["vds"], bias["vsb"], w=group.w)
                    for quantity in COMPARED:
                        tabulated[quantity] += point[quantity]
            count = group.members[device]
            rows.append({
                "group": group.name, "device": device, "kind": group.kind, "w": group.w, "l": group.l, "units": count, **bias,
                "in_tables": int(tabulated_width), "id_per_unit": direct["id"] / count, "gm": direct["gm"], "gm_table": tabulated["gm"],
                "gmid_direct": direct["gm"] / direct["id"],
                "gmid_table": tabulated["gm"] / tabulated["id"] if tabulated_width else "",
                "gm_error_pct": 100 * (tabulated["gm"] - direct["gm"]) / direct["gm"] if tabulated_width else "",
                "slope": fit["slope"], "ispec_per_square": per_square,
                "ic": direct["id"] / count / (per_square * group.w / group.l),
            })

        # group figures from the sums over its devices
        members = rows[first:]
        current = sum(row["id_per_unit"] * row["units"] for row in members)
        gm = sum(row["gm"] for row in members)
        units_in_group = sum(row["units"] for row in members)
        for row in members:
            row["group_id_per_unit"] = current / units_in_group
            row["group_gmid"] = gm / current
            row["group_ic"] = current / units_in_group / (per_square * group.w / group.l)
            row["group_gm_error_pct"] = 100 * (sum(member["gm_table"] for member in members) - gm) / gm if tabulated_width else ""
    return rows


# WRITING
def write(path, header, rows, fields):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {header}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(fields)
        for row in rows:
            writer.writerow([f"{row[field]:.6g}" if isinstance(row[field], float) else row[field] for field in fields])


def summary(rows, width):
    kept = [row for row in rows if row["in_region"]]
    print(f"\n{len(kept)} of {len(rows)} points have a direct gm/ID of {GMID[0]:g} to {GMID[1]:g} /V "
          f"and a direct ID/W of at least {1e9 * luts.WEAKEST:g} nA/um")
    below = [row for row in rows if weak(row, width)]
    print(f"{len(below)} are below {1e9 * luts.WEAKEST:g} nA/um", end="")
    if below:
        worst = {quantity: max(below, key=lambda row: abs(row[f"{quantity}_error_pct"])) for quantity in COMPARED}
        print(", largest errors " + ", ".join(f"{quantity} {worst[quantity][f'{quantity}_error_pct']:+.2f}% ({where(worst[quantity])})"
                                               for quantity in COMPARED), end="")
    print()
    others = [row["gmid_direct"] for row in rows if not row["in_region"] and not weak(row, width)]
    print(f"{len(others)} others are outside the region" + (f", direct gm/ID {min(others):.2f} to {max(others):.2f} /V" if others else ""))
    print(f"{sum(abs(row['gm_error_pct']) > TARGET for row in kept)} points in the region have a gm error beyond {TARGET:g}%")
    for device in luts.DEVICES:
        for band, *_ in BANDS:
            print(f"\n{device}, {band}: largest |gm error| per corner and temperature, with the largest |id| and |gds| errors")
            for corner in luts.CORNERS:
                for temperature in luts.TEMPERATURES:
                    chosen = [row for row in kept if (row["device"], row["band"], row["corner"], row["temperature"]) == (device, band, corner, temperature)]
                    if not chosen:
                        raise StudyError(f"{device} {corner} {temperature} C has no {band} point in the region")
                    worst = max(chosen, key=lambda row: abs(row["gm_error_pct"]))
                    largest = {quantity: max(abs(row[f"{quantity}_error_pct"]) for row in chosen) for quantity in COMPARED}
                    print(f"  {corner} {temperature:4d} C  gm {worst['gm_error_pct']:+7.2f}% at l {worst['l']:g} vgs {worst['vgs']:.3f} "
                          f"vds {worst['vds']:.3f} vsb {worst['vsb']:.3f} gm/ID {worst['gmid_direct']:.2f}  "
                          f"|id| {largest['id']:.2f}% |gds| {largest['gds']:.2f}%, {len(chosen)} points")
            every = [row for row in kept if (row["device"], row["band"]) == (device, band)]
            worst = max(every, key=lambda row: abs(row["gm_error_pct"]))
            beyond = sum(abs(row["gm_error_pct"]) > TARGET for row in every)
            print(f"  largest: gm {worst['gm_error_pct']:+.2f}% at {worst['corner']} {worst['temperature']} C, l {worst['l']:g}, "
                  f"vgs {worst['vgs']:.3f}, vds {worst['vds']:.3f}, vsb {worst['vsb']:.3f}, gm/ID {worst['gmid_direct']:.2f}, "
                  f"id {worst['id_direct']:.3g} A; "
                  f"{beyond} of {len(every)} points beyond {TARGET:g}%")
            for quantity in COMPARED + OTHERS:
                largest = max(every, key=lambda row: abs(row[f"{quantity}_error_pct"]))
                print(f"  largest {quantity} {largest[f'{quantity}_error_pct']:+.2f}% ({where(largest)})")
            for low, high in RATIO_BINS:
                part = [row for row in every if low <= row["gmid_direct"] < high or row["gmid_direct"] == high == GMID[1]]
                if part:
                    print(f"  gm/ID {low:g} to {high:g} /V: largest |gm| {max(abs(row['gm_error_pct']) for row in part):.2f}%, "
                          f"{sum(abs(row['gm_error_pct']) > TARGET for row in part)} of {len(part)} points beyond {TARGET:g}%")
            for label, test in (("within", lambda row: near(row["vsb"], luts.FULL.axis("vsb"), NEAR_VSB)),
                                ("further than", lambda row: not near(row["vsb"], luts.FULL.axis("vsb"), NEAR_VSB))):
                part = [row for row in every if test(row)]
                if part:
                    print(f"  VSB {label} {NEAR_VSB:g} V of a node: largest |gm| {max(abs(row['gm_error_pct']) for row in part):.2f}%, "
                          f"{sum(abs(row['gm_error_pct']) > TARGET for row in part)} of {len(part)} points beyond {TARGET:g}%")


def where(row):
    return (f"{row['device']} {row['corner']} {row['temperature']} C, l {row['l']:g} vgs {row['vgs']:.3f} vds {row['vds']:.3f} "
            f"vsb {row['vsb']:.3f}, gm/ID {row['gmid_direct']:.2f}, id {row['id_direct']:.3g} A")


def error_plot(rows, key, labels, path, title):
    kept = [row for row in rows if row["in_region"]]
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True, dpi=100)
    for axis, device in zip(axes, luts.DEVICES):
        for label in labels:
            for band, marker in (("saturation", "o"), ("low_vds", "x")):
                chosen = [row for row in kept if row["device"] == device and row[key] == label and row["band"] == band]
                axis.scatter([row["gmid_direct"] for row in chosen], [row["gm_error_pct"] for row in chosen], s=8, marker=marker, linewidths=0.8,
                             color=COLOURS[label], label=f"{label:g} C" if key == "temperature" else label, alpha=0.7)
        for level in (-TARGET, TARGET):
            axis.axhline(level, color="grey", linewidth=0.8, linestyle="--")
        axis.set_title(device, fontsize=9)
        axis.set_xlabel("gm/ID (1/V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("gm error, table against ngspice (%)", fontsize=8)
    unique = {}
    for handle, label in zip(*axes[0].get_legend_handles_labels()):
        unique.setdefault(label, handle)
    axes[1].legend(unique.values(), unique.keys(), fontsize=7, title="o saturation, x low VDS", title_fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bias_plot(rows, path, title):
    kept = [row for row in rows if row["in_region"] and row["band"] == "saturation"]
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True, dpi=100)
    for axis, device in zip(axes, luts.DEVICES):
        chosen = [row for row in kept if row["device"] == device]
        axis.scatter([row["vsb"] for row in chosen], [row["gm_error_pct"] for row in chosen], s=8, color="tab:blue", alpha=0.7)
        for node in luts.FULL.axis("vsb"):
            axis.axvline(node, color="grey", linewidth=0.6, linestyle=":")
        for level in (-TARGET, TARGET):
            axis.axhline(level, color="grey", linewidth=0.8, linestyle="--")
        axis.set_title(f"{device}, saturation band", fontsize=9)
        axis.set_xlabel("VSB (V), table nodes dotted", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, axis="y")
    axes[0].set_ylabel("gm error, table against ngspice (%)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def inversion_plot(tables, rest, path, title):
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True, dpi=100)
    for axis, device in zip(axes, luts.DEVICES):
        table = tables.table(device, SPECIFIC_AT["corner"], SPECIFIC_AT["temperature"])
        for l in CURVE_LENGTHS:
            per_square = specific(table, l)["ispec_per_square"]
            current = table.line("id", l, SPECIFIC_AT["vds"], SPECIFIC_AT["vsb"])
            gm = table.line("gm", l, SPECIFIC_AT["vds"], SPECIFIC_AT["vsb"])
            level = current / (per_square * table.width / l)
            shown = (level >= 1e-3) & (level <= 1e3)
            axis.semilogx(level[shown], gm[shown] / current[shown], linewidth=1, label=f"L {l:g} um")

        # groups that sit on one spot share a label
        spots = []
        for row in rest:
            if row["kind"] != device or any(row["group"] in names for *_, names in spots):
                continue
            for spot in spots:
                if abs(np.log(spot[0] / row["group_ic"])) < 0.1 and abs(spot[1] / row["group_gmid"] - 1) < 0.03:
                    spot[2].append(row["group"])
                    break
            else:
                spots.append((row["group_ic"], row["group_gmid"], [row["group"]]))
        for ic, gmid, names in spots:
            axis.plot(ic, gmid, "k.", markersize=6)
            axis.annotate(", ".join(names), (ic, gmid), fontsize=6, xytext=(3, 3), textcoords="offset points")
        axis.set_title(device, fontsize=9)
        axis.set_xlabel("inversion coefficient", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("gm/ID (1/V)", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    global design, luts, spice, Kit
    parser = argparse.ArgumentParser(description="accuracy of the lookup tables against direct ngspice runs")
    parser.add_argument("--tables", default="build/luts", help="the built tables (default: build/luts)")
    parser.add_argument("--commit", default="HEAD", help="the commit whose filmek, cell and testbench are run, and that names the run")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    started = time.monotonic()
    SCRATCH.mkdir(parents=True, exist_ok=True)
    name, source = checkout(args.commit, SCRATCH)
    sys.path.insert(0, str(source))
    from filmek import design, luts, spice
    from filmek.kit import Kit

    try:
        kit = Kit()
        folder = Path(args.tables)
        tables = luts.Tables(folder if folder.is_absolute() else ROOT / folder, kit)
        RUNS.mkdir(parents=True, exist_ok=True)
        PLOTS.mkdir(parents=True, exist_ok=True)

        # DRAW
        runs = [(device, corner, temperature) for device in luts.DEVICES for corner in luts.CORNERS for temperature in luts.TEMPERATURES]
        drawn = {run: draw(tables.table(*run), np.random.default_rng([SEED, index])) for index, run in enumerate(runs)}
        print(f"luts study: {sum(map(len, drawn.values()))} points drawn, {time.monotonic() - started:.0f} s", flush=True)

        # DIRECT RUNS
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            pending = {pool.submit(compare, kit, tables, *run, drawn[run]): run for run in runs}
            rest = pool.submit(conveyor, kit, tables, source)
            for count, future in enumerate(concurrent.futures.as_completed(pending), 1):
                results[pending[future]] = future.result()
                device, corner, temperature = pending[future]
                print(f"luts study: {count}/{len(runs)} {device} {corner} {temperature:g} C, {time.monotonic() - started:.0f} s", flush=True)
            rest_rows = rest.result()
        rows = [row for run in runs for row in results[run]]

        # RUNS FILES
        built = tables.table("nfet", "tt", 27).settings
        origin = f"tables of {args.tables} written by '{built['written_by']}' ({built['ngspice']})"
        accuracy = RUNS / f"luts_accuracy-{name}.csv"
        write(accuracy, f"commit {name}, python3 doc/studies/luts.py --tables {args.tables} --commit {name}: {origin}; seed {SEED}; "
                        f"VGS from the table for a drawn gm/ID; error = 100 (table - direct) / direct; "
                        f"in_region: direct gm/ID {GMID[0]:g} to {GMID[1]:g} /V and direct ID/W at least "
                        f"{1e9 * luts.WEAKEST:g} nA/um ({built['width']:g} um unit)",
              rows, ["device", "corner", "temperature", "band", "l", "vgs", "vds", "vsb", "gmid_direct", "in_region",
                     *(f"{quantity}_{kind}" for quantity in luts.QUANTITIES for kind in ("direct", "table", "error_pct"))])
        print(accuracy.relative_to(ROOT))
        placed = RUNS / f"luts_conveyor-{name}.csv"
        write(placed, f"commit {name}, python3 doc/studies/luts.py --tables {args.tables} --commit {name}: the conveyor at the "
                      f"operating point of the tracking testbench (tt, 27 C, 3.3 V); IC from the {origin} at tt, 27 C, "
                      f"VDS {SPECIFIC_AT['vds']:g} V, VSB 0; group {', '.join(SKIPPED_GROUPS)} and the dummies left out; "
                      f"gmid_table and gm_error_pct from the tt 27 C table at each unit's terminal voltages, "
                      f"empty where in_tables is 0 (w not a whole number of the table's units); "
                      f"group columns from the sums over the group's devices",
              rest_rows, ["group", "device", "kind", "w", "l", "units", "vgs", "vds", "vsb", "in_tables", "id_per_unit", "gmid_direct",
                          "gmid_table", "gm_error_pct", "slope", "ispec_per_square", "ic", "group_id_per_unit", "group_gmid",
                          "group_ic", "group_gm_error_pct"])
        print(placed.relative_to(ROOT))
        fits = [{"device": device, **specific(tables.table(device, SPECIFIC_AT["corner"], SPECIFIC_AT["temperature"]), l)}
                for device in luts.DEVICES for l in luts.FULL.lengths]
        plateaus = RUNS / f"luts_specific-{name}.csv"
        write(plateaus, f"commit {name}, python3 doc/studies/luts.py --tables {args.tables} --commit {name}: {origin}; "
                        f"gm/ID along VGS at tt, 27 C, VDS {SPECIFIC_AT['vds']:g} V, VSB 0; the plateau is the first maximum "
                        f"coming down from VGS 3.6 V, the line maximum the largest value; slope n = 1 / (kT/q plateau); "
                        f"ispec_per_square = ID L / W where gm/ID = 2 plateau / (1 + sqrt 5) (IC = 1)",
              fits, ["device", "l", "plateau_gmid", "plateau_vgs", "line_max_gmid", "line_max_vgs", "ic1_vgs", "slope",
                     "ispec_per_square"])
        print(plateaus.relative_to(ROOT))

        # PLOTS
        error_plot(rows, "corner", luts.CORNERS, PLOTS / "gm_error_corner.png", f"gm error by corner, accuracy run of {name}")
        error_plot(rows, "temperature", luts.TEMPERATURES, PLOTS / "gm_error_temperature.png", f"gm error by temperature, accuracy run of {name}")
        bias_plot(rows, PLOTS / "gm_error_vsb.png", f"gm error against VSB, accuracy run of {name}")
        inversion_plot(tables, rest_rows, PLOTS / "gmid_ic.png",
                       f"tt, 27 C, VDS 1.8 V, VSB 0; dots: conveyor run of {name}")

        summary(rows, built["width"])
        print("\nconveyor at rest")
        for row in rest_rows:
            unit, group = ((f"{row[key]:+.2f}%" if row["in_tables"] else "outside the tables") for key in ("gm_error_pct", "group_gm_error_pct"))
            print(f"  {row['group']:6s} {row['device']:5s} L {row['l']:g} id {1e6 * row['id_per_unit']:.3f} uA a unit, gm/ID {row['gmid_direct']:.2f}, "
                  f"IC {row['ic']:.3g}, table gm {unit}, vgs {row['vgs']:.3f} vds {row['vds']:.3f} vsb {row['vsb']:.3f}; "
                  f"group {1e6 * row['group_id_per_unit']:.3f} uA a unit, gm/ID {row['group_gmid']:.2f} IC {row['group_ic']:.3g} n {row['slope']:.3f} "
                  f"ispec {1e9 * row['ispec_per_square']:.1f} nA, table gm {group}")
        print(f"\nluts study: {time.monotonic() - started:.0f} s")
    except (StudyError, luts.LutError, spice.SpiceError, design.SizesError) as error:
        print(f"luts study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
