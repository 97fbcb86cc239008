"""The OTA's delay against its mirror length and current, beside the supply, ratio and offset that each costs.

Each design is the sizer's own for one m, one length of both signal mirrors and one count of mirror input units, with
k, the tail, the replicas and the bias lengths as the design targets give them. The sizer's model (tables, the
tiler's metal and each unit's diffusion) predicts it at all 45 points. Writes doc/runs/ota_delay-COMMIT.csv and
prints its table.

    python3 doc/studies/ota_delay.py --commit HEAD [--jobs 6]
"""
import argparse
import concurrent.futures
import csv
import dataclasses
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from common import checkout  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SCRATCH = ROOT / "build/studies/ota_delay"
RUNS = ROOT / "doc/runs"
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0)  # um, of both signal mirrors
RATIOS = (2, 3)
INPUTS = (2, 4)  # units of each PMOS mirror input
COLUMNS = ("m", "mirror_l_um", "input_units", "i_mirror_lower_ua", "i_mirror_upper_ua", "delay_lower_ns", "delay_upper_ns",
           "delay_at", "supply_ua", "gm_ratio_least", "offset_systematic_mv", "offset_sigma_mv", "null_reach_mv")


def design(source, ratio, length, inputs):
    sys.path.insert(0, str(source))
    from filmek import luts, mismatch
    from filmek.kit import Kit
    from filmek.size import ota
    from filmek.size.core import TYPICAL, worst

    targets = ota.load_targets(source / "designs/memcap/targets.toml")
    lengths = dict(targets.lengths, pmirror=(length,), nmirror=(length,))
    targets = dataclasses.replace(targets, lengths=lengths, ratios=(ratio,), mirror_inputs=(inputs,))
    tables = luts.Tables(ROOT / "build/luts", Kit())
    fitted = mismatch.load(ROOT / "build/luts/mismatch.toml")
    # the bias lengths that the sized design holds, so that every row differs in its mirrors alone
    choice = ota.Choice(ratio=0, lengths={group: 0 for group in ota.GROUPS} | {"pbias": targets.lengths["pbias"].index(4.0),
                                                                               "nbias": targets.lengths["nbias"].index(2.0)},
                        scale=targets.replica_scales.index(3))
    sizes = ota.groups(targets, tables, choice)
    predictions = ota.predict(sizes, tables, targets)
    sigma, systematic, _, _ = ota.judge_offset(targets, sizes, fitted, predictions)
    lower = worst(predictions, lambda one: one.delay_lower, "max")
    upper = worst(predictions, lambda one: one.delay_upper, "max")
    typical = next(one for one in predictions if one.point == TYPICAL)
    return {
        "m": ratio, "mirror_l_um": length, "input_units": inputs,
        "i_mirror_lower_ua": f"{1e6 * typical.steps[0].tail / 2:.2f}", "i_mirror_upper_ua": f"{1e6 * typical.steps[-1].tail / 2:.2f}",
        "delay_lower_ns": f"{1e9 * lower.delay_lower:.2f}", "delay_upper_ns": f"{1e9 * upper.delay_upper:.2f}",
        "delay_at": str(lower.point),
        "supply_ua": f"{1e6 * max(one.supply for one in predictions):.1f}",
        "gm_ratio_least": f"{min(one.ratio for one in predictions):.3f}",
        "offset_systematic_mv": f"{1e3 * systematic:+.2f}", "offset_sigma_mv": f"{1e3 * sigma:.2f}",
        "null_reach_mv": f"{1e3 * (abs(systematic) + targets.null_range * sigma):.1f}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--commit", default="HEAD")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    name, source = checkout(args.commit, SCRATCH)
    cases = [(ratio, length, inputs) for inputs in INPUTS for ratio in RATIOS for length in LENGTHS]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(design, [source] * len(cases), *zip(*cases)))
    RUNS.mkdir(parents=True, exist_ok=True)
    path = RUNS / f"ota_delay-{name}.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# commit {name}, python3 doc/studies/ota_delay.py --commit {args.commit}; the sizer's model at 45 points\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print("| m | mirror L (um) | input units | mirror current, lower / upper (uA, tt) | delay lower / upper (ns) | supply (uA) "
          "| least G ratio | systematic offset (mV) | sigma(v_os) (mV) | null reach (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['m']} | {row['mirror_l_um']:g} | {row['input_units']} | {row['i_mirror_lower_ua']} / {row['i_mirror_upper_ua']} "
              f"| {row['delay_lower_ns']} / {row['delay_upper_ns']} | {row['supply_ua']} | {row['gm_ratio_least']} "
              f"| {row['offset_systematic_mv']} | {row['offset_sigma_mv']} | {row['null_reach_mv']} |")
    print(f"written {path}")


if __name__ == "__main__":
    main()
