"""The sizer's predictions of the conveyor against the sign-off run of the committed sizes.

A run is recorded in doc/runs/signoff-COMMIT.csv, whose first line names the conveyor's sizes (the note of
sizes.toml). The sign-off figures are of the extracted cell at the 45 points and over 40 samples at tt.
"""
import csv
import statistics
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/memcap/sizes.toml"
RUNS = ROOT / "doc/runs"


def recorded(folder, note):
    """The values of each row of the one recorded run whose first line names these sizes."""
    found = [path for path in sorted(folder.glob("signoff-*.csv"))
             if path.read_text().partition("\n")[0].endswith(f"conveyor sizes: {note}")]
    if len(found) != 1:
        raise LookupError(f"{len(found)} recorded sign-off runs name the sizes '{note}'; record one run of them")
    values = {}
    for row in csv.DictReader(line for line in found[0].read_text().splitlines() if not line.startswith("#")):
        values.setdefault(row["row"], []).append(float(row["value"]))
    return values


@pytest.fixture(scope="module")
def sized():
    sizes = tomllib.loads(SIZES.read_text())["conveyor"]
    return sizes["predicted"], recorded(RUNS, sizes["note"])


def test_rx_range_against_sign_off(sized):
    predicted, run = sized
    assert predicted["rx_ohm"] == pytest.approx([min(run["conveyor_rx_ohm"]), max(run["conveyor_rx_ohm"])], rel=0.1)


def test_lag_and_peak_against_sign_off(sized):
    predicted, run = sized
    assert predicted["lag_pct_greatest"] == pytest.approx(max(run["conveyor_lag_pct"]), rel=0.1)
    assert predicted["peak_greatest"] == pytest.approx(max(run["conveyor_peak"]), abs=0.02)


def test_alpha_sigma_against_the_spread_of_the_samples(sized):
    # first review, finding 5: within 25% of the spread of the least alpha_p of each of the 40 samples
    predicted, run = sized
    samples = run["alpha_p_mc_min"]
    assert len(samples) == 40
    assert predicted["alpha_sigma_pct"] == pytest.approx(100 * statistics.stdev(samples), rel=0.25)


def test_alpha_error_supply_and_wn_offset_against_sign_off(sized):
    predicted, run = sized
    assert predicted["alpha_error_pct_greatest"] == pytest.approx(100 * (max(run["alpha_p_max"]) - 1), rel=0.2)
    assert predicted["supply_ua_greatest"] == pytest.approx(max(run["conveyor_idd_ua"]), rel=0.1)
    assert predicted["wn_offset_na_greatest"] == pytest.approx(max(run["conveyor_ioffn_na"]), rel=0.1)


# THE RECORD ITSELF
def write(folder, name, first, rows):
    (folder / name).write_text("\n".join([first, "row,where,value,unit,netlist"] +
                                         [f"{row},tt,{value},,layout" for row, value in rows]) + "\n")


def test_the_run_of_these_sizes_is_found(tmp_path):
    write(tmp_path, "signoff-aaaaaaa.csv", "# commit aaaaaaa; conveyor sizes: pair 8", [("conveyor_peak", 1.2)])
    write(tmp_path, "signoff-bbbbbbb.csv", "# commit bbbbbbb; conveyor sizes: pair 16", [("conveyor_peak", 1.4)])
    assert recorded(tmp_path, "pair 8") == {"conveyor_peak": [1.2]}
    assert recorded(tmp_path, "pair 16") == {"conveyor_peak": [1.4]}


@pytest.mark.parametrize("note, count", [("pair 4", 0), ("pair 8", 2)])
def test_no_run_or_two_runs_of_the_sizes_fail(tmp_path, note, count):
    write(tmp_path, "signoff-aaaaaaa.csv", "# commit aaaaaaa; conveyor sizes: pair 8", [("conveyor_peak", 1.2)])
    write(tmp_path, "signoff-ccccccc.csv", "# commit ccccccc; conveyor sizes: pair 8", [("conveyor_peak", 1.3)])
    with pytest.raises(LookupError, match=f"{count} recorded sign-off runs"):
        recorded(tmp_path, note)


def test_a_garbled_value_fails(tmp_path):
    write(tmp_path, "signoff-aaaaaaa.csv", "# commit aaaaaaa; conveyor sizes: pair 8", [("conveyor_peak", "1.2x")])
    with pytest.raises(ValueError):
        recorded(tmp_path, "pair 8")
