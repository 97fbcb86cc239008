"""The sizer's predictions of the conveyor and the OTA against the sign-off run of the committed sizes.

A run is recorded in doc/runs/signoff-COMMIT.csv, whose first line names the sizes of each cell (the notes of
sizes.toml) and the port bench's elements, as "; conveyor sizes: NOTE; ota sizes: NOTE; port sizes: PARAMETERS". The sign-off figures are of the extracted cells at the 45
points and over 40 samples at tt.
"""
import csv
import statistics
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/memcap/sizes.toml"
ELEMENTS = ROOT / "designs/memcap/port.param"
RUNS = ROOT / "doc/runs"


def named(first):
    """The sizes that a record's first line names, by cell."""
    found = {}
    for field in first.split("; ")[1:]:
        cell, mark, note = field.partition(" sizes: ")
        if mark:
            found[cell] = note
    return found


def port_note():
    """The port bench's elements as a record names them, the .param line of port.param."""
    return ELEMENTS.read_text().split(".param", 1)[1].strip()


def recorded_rows(folder, notes):
    """The rows of the one recorded run whose first line names the sizes of every cell in notes."""
    found = [path for path in sorted(folder.glob("signoff-*.csv"))
             if all(named(path.read_text().partition("\n")[0]).get(cell) == note for cell, note in notes.items())]
    if len(found) != 1:
        raise LookupError(f"{len(found)} recorded sign-off runs name the sizes {notes}; record one run of them")
    return list(csv.DictReader(line for line in found[0].read_text().splitlines() if not line.startswith("#")))


def recorded(folder, notes):
    """The values of each row of that run."""
    values = {}
    for row in recorded_rows(folder, notes):
        values.setdefault(row["row"], []).append(float(row["value"]))
    return values


@pytest.fixture(scope="module")
def run():
    sizes = tomllib.loads(SIZES.read_text())
    return recorded(RUNS, {cell: sizes[cell]["note"] for cell in ("conveyor", "ota")} | {"port": port_note()})


@pytest.fixture(scope="module")
def sized(run):
    return tomllib.loads(SIZES.read_text())["conveyor"]["predicted"], run


@pytest.fixture(scope="module")
def ota_sized(run):
    return tomllib.loads(SIZES.read_text())["ota"]["predicted"], run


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


def test_ota_delay_against_sign_off(ota_sized):
    """The model with the tiler's metal and each unit's diffusion against the extracted cell, within 25% at both
    ends of each edge's range, so that a factor of 2 or a missing node fails."""
    predicted, run = ota_sized
    for edge in ("upper", "lower"):
        figures = run[f"ota_delay_{edge}_ns"]
        assert len(figures) == 45
        assert predicted[f"delay_{edge}_ns"] == pytest.approx([min(figures), max(figures)], rel=0.25), edge


def test_ota_supply_against_sign_off(ota_sized):
    predicted, run = ota_sized
    assert predicted["supply_ua_greatest"] == pytest.approx(max(run["ota_supply_ua"]), rel=0.03)


# THE RECORD ITSELF
def write(folder, name, first, rows):
    (folder / name).write_text("\n".join([first, "row,where,value,unit,netlist"] +
                                         [f"{row},tt,{value},,layout" for row, value in rows]) + "\n")


def test_the_run_of_these_sizes_is_found(tmp_path):
    write(tmp_path, "signoff-aaaaaaa.csv", "# commit aaaaaaa; conveyor sizes: pair 8; ota sizes: m 2", [("conveyor_peak", 1.2)])
    write(tmp_path, "signoff-bbbbbbb.csv", "# commit bbbbbbb; conveyor sizes: pair 16; ota sizes: m 2", [("conveyor_peak", 1.4)])
    write(tmp_path, "signoff-ccccccc.csv", "# commit ccccccc; conveyor sizes: pair 8; ota sizes: m 3", [("conveyor_peak", 1.3)])
    assert recorded(tmp_path, {"conveyor": "pair 8", "ota": "m 2"}) == {"conveyor_peak": [1.2]}
    assert recorded(tmp_path, {"conveyor": "pair 16", "ota": "m 2"}) == {"conveyor_peak": [1.4]}
    assert recorded(tmp_path, {"ota": "m 3", "conveyor": "pair 8"}) == {"conveyor_peak": [1.3]}


def test_a_run_that_names_one_cell_alone_is_not_found(tmp_path):
    write(tmp_path, "signoff-aaaaaaa.csv", "# commit aaaaaaa; conveyor sizes: pair 8", [("conveyor_peak", 1.2)])
    with pytest.raises(LookupError, match="0 recorded sign-off runs"):
        recorded(tmp_path, {"conveyor": "pair 8", "ota": "m 2"})


@pytest.mark.parametrize("note, count", [("pair 4", 0), ("pair 8", 2)])
def test_no_run_or_two_runs_of_the_sizes_fail(tmp_path, note, count):
    write(tmp_path, "signoff-aaaaaaa.csv", "# commit aaaaaaa; conveyor sizes: pair 8; ota sizes: m 2", [("conveyor_peak", 1.2)])
    write(tmp_path, "signoff-ccccccc.csv", "# commit ccccccc; conveyor sizes: pair 8; ota sizes: m 2", [("conveyor_peak", 1.3)])
    with pytest.raises(LookupError, match=f"{count} recorded sign-off runs"):
        recorded(tmp_path, {"conveyor": note, "ota": "m 2"})


def test_a_garbled_value_fails(tmp_path):
    write(tmp_path, "signoff-aaaaaaa.csv", "# commit aaaaaaa; conveyor sizes: pair 8; ota sizes: m 2", [("conveyor_peak", "1.2x")])
    with pytest.raises(ValueError):
        recorded(tmp_path, {"conveyor": "pair 8", "ota": "m 2"})
