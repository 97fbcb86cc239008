#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/../.."

sizes=(8/1 8/2 4/3 4/4)
samples=40
command="signoff sim signoff/memcap.toml tracking --schematic --corner tt --samples $samples --at vdd=3.3 --at temp=27 -j 3"
values=build/signoff/memcap.sim.tracking/spec/values.csv

commit=$(git rev-parse --short HEAD)
out=doc/runs/conveyor_matching-$commit.csv
scratch=$(mktemp -d /tmp/conveyor_matching.XXXXXX)
mkdir -p doc/runs
trap 'echo "conveyor_matching: failed, the copies are kept in $scratch" >&2' ERR

# The copies are taken from the commit, not the working tree, so that the CSV holds the commit's figures.
rows=()
for size in "${sizes[@]}"; do
  width=${size%/*}
  length=${size#*/}
  copy=$scratch/pout_${width}_${length}
  mkdir -p "$copy"
  git archive HEAD | tar -x -C "$copy"

  # POUT SIZE
  (cd "$copy" && python3 - "$width" "$length" <<'EOF'
import re
import sys
import tomllib

path = "designs/memcap/sizes.toml"
width, length = (float(value) for value in sys.argv[1:])
text = open(path).read()
block = re.search(r'(?ms)^\[\[conveyor\.group\]\]\nname = "pout"\n.*?(?=^\[|\Z)', text)
if not block:
    sys.exit("conveyor_matching: no pout group in " + path)
changed = re.sub(r"(?m)^w = .*$", f"w = {width}", block[0], count=1)
changed = re.sub(r"(?m)^l = .*$", f"l = {length}", changed, count=1)
new = text[:block.start()] + changed + text[block.end():]

expected = tomllib.loads(text)
pout = next(group for group in expected["conveyor"]["group"] if group["name"] == "pout")
pout.update(w=width, l=length)
if tomllib.loads(new) != expected:
    sys.exit("conveyor_matching: the edit of " + path + " reached more than the pout w and l")
open(path, "w").write(new)
EOF
  )

  # NETLIST
  (cd "$copy" && python3 -m filmek netlist > netlist.log)
  (cd "$copy" && python3 - "$width" "$length" <<'EOF'
import re
import sys
import tomllib

width, length = (float(value) for value in sys.argv[1:])
groups = {group["name"]: group for group in tomllib.load(open("designs/memcap/sizes.toml", "rb"))["conveyor"]["group"]}
units = sum(groups["pout"]["members"].values())
found = re.findall(r"(?m)^XMP[XWC]_\d+ .* w=(\S+) l=(\S+)$", open("cells/conveyor.spice").read())
if len(found) != units or any((float(w), float(l)) != (width, length) for w, l in found):
    sys.exit(f"conveyor_matching: cells/conveyor.spice does not hold MPX, MPW and MPC at {width}/{length} um")
EOF
  )

  # SIMULATION
  # signoff sim exits 1 when a row is missed, as the short units miss alpha_p_mc_max. A run that fails
  # leaves no value in values.csv, and the figures below refuse a missing sample.
  echo "pout $size um: $command" >&2
  status=0
  (cd "$copy" && $command > sim.log 2>&1) || status=$?
  if (( status > 1 )); then
    echo "conveyor_matching: signoff sim failed for pout $size um (exit $status), see $copy/sim.log" >&2
    exit 1
  fi

  # FIGURES
  rows+=("$(cd "$copy" && python3 - "$width" "$length" "$samples" "$values" <<'EOF'
import csv
import math
import statistics
import sys
import tomllib

width, length = (float(value) for value in sys.argv[1:3])
samples, path = int(sys.argv[3]), sys.argv[4]
point = "tt fmax=1000000.0 temp=27.0 vdd=3.3"
try:
    table = list(csv.DictReader(open(path)))
except OSError as error:
    sys.exit(f"conveyor_matching: {error}")

def taken(row, where):
    found = [line for line in table if line["row"] == row and line["where"] == where]
    if len(found) != 1 or found[0]["netlist"] != "schematic":
        sys.exit(f"conveyor_matching: {row} at {where} appears {len(found)} times on the schematic in {path}")
    value = float(found[0]["value"])
    if not math.isfinite(value):
        sys.exit(f"conveyor_matching: {row} at {where} is {value}")
    return value

def spread(row):
    numbers = [taken(row, f"{point} sample {sample}") for sample in range(1, samples + 1)]
    if sum(line["row"] == row for line in table) != samples:
        sys.exit(f"conveyor_matching: {row} has other than {samples} values in {path}")
    return statistics.mean(numbers), statistics.stdev(numbers)

groups = {group["name"]: group for group in tomllib.load(open("designs/memcap/sizes.toml", "rb"))["conveyor"]["group"]}
units = groups["pout"]["members"]["MPX"]
least, greatest = spread("alpha_p_mc_min"), spread("alpha_p_mc_max")
figures = [width, length, units, units * width * length, samples, *least, *greatest,
           taken("conveyor_rx_ohm", point), taken("conveyor_peak", point)]
print(",".join(f"{value:.6g}" for value in figures))
EOF
  )")
done

# CSV
{
  echo "# commit $commit, doc/studies/conveyor_matching.sh: pout w and l set in designs/memcap/sizes.toml, python3 -m filmek netlist, $command"
  echo "pout_w_um,pout_l_um,units,gate_area_um2,samples,alpha_p_min_mean,alpha_p_min_sigma,alpha_p_max_mean,alpha_p_max_sigma,rx_ohm,gamma_peak"
  printf '%s\n' "${rows[@]}"
} > "$out"
rm -rf "$scratch"
echo "$out"
