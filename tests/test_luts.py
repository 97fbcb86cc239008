import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from filmek import cli, luts
from filmek.kit import Kit, KitError
from filmek.luts import QUANTITIES, LutError, Table, Tables

CASES = Path(__file__).resolve().parent / "cases/luts"


@pytest.fixture(scope="module")
def nfet():
    return Table.load(CASES / "nfet_tt_27.npz")


@pytest.fixture(scope="module")
def pfet():
    return Table.load(CASES / "pfet_tt_27.npz")


def synthetic(ratio, step=0.1, current=None):
    """A table of one length whose gm/ID takes the given values at VGS nodes 0, step, 2 step, ..."""
    vgs = np.arange(len(ratio)) * step
    current = 1e-6 * np.exp(vgs) if current is None else np.asarray(current)
    shape = (2, 2, 2, len(vgs))
    data = {quantity: np.ones(shape) for quantity in QUANTITIES}
    data["id"] = np.broadcast_to(current, shape).copy()
    data["gm"] = np.broadcast_to(current * np.asarray(ratio), shape).copy()
    settings = {"width": 4.0, "kit": "sky130A"}
    return Table(settings, [1.0, 2.0], [0.0, 1.8], [0.0, 3.6], vgs, data)


# THE COMMITTED CASE
def test_case_was_written_by_filmek(nfet, pfet):
    for table, device in ((nfet, "nfet"), (pfet, "pfet")):
        assert table.settings["device"] == device
        assert table.settings["corner"] == "tt" and table.settings["temperature"] == 27
        assert table.settings["written_by"].startswith("filmek luts --small")


def test_grid_points_come_back_exactly(nfet):
    for il in (0, len(nfet.lengths) - 1):
        for ib in (0, len(nfet.vsb) - 1):
            for id_ in (1, len(nfet.vds) - 1):
                for ig in (0, 17, len(nfet.vgs) - 1):
                    point = nfet.point(nfet.lengths[il], nfet.vgs[ig], nfet.vds[id_], nfet.vsb[ib])
                    for quantity in QUANTITIES:
                        assert point[quantity] == nfet.data[quantity][il, ib, id_, ig]


def test_pfet_is_tabulated_as_magnitudes(pfet):
    point = pfet.point(1.0, 1.5, 1.8)
    assert point["id"] > 1e-6 and point["gm"] > 0 and point["vth"] > 0.5
    assert point["cgg"] > point["cgs"] > point["cgd"] > 0


def test_width_is_whole_units(nfet):
    for width in (1.0, 6.0, 3.99):
        with pytest.raises(LutError, match=r"w = .* is not a whole number of the table's 4 um units"):
            nfet.lookup("id", 1.0, 1.2, 1.8, w=width)
    assert nfet.lookup("id", 1.0, 1.2, 1.8, w=12.0) == 3 * nfet.lookup("id", 1.0, 1.2, 1.8)


@pytest.mark.parametrize("width", [0.0, -4.0, -8.0])
def test_width_of_no_units_is_refused(nfet, width):
    with pytest.raises(LutError, match=r"w = .* is not a whole number"):
        nfet.lookup("id", 1.0, 1.2, 1.8, w=width)


def test_width_scales_currents_and_capacitances(nfet):
    unit = nfet.point(1.0, 1.25, 1.65, 0.45)
    double = nfet.point(1.0, 1.25, 1.65, 0.45, w=8.0)
    assert double["id"] == pytest.approx(2 * unit["id"])
    assert double["cgg"] == pytest.approx(2 * unit["cgg"])
    assert double["vth"] == unit["vth"]


# RANGE LIMITS
@pytest.mark.parametrize("axis, low, high", [("vgs", 0.0, 3.6), ("vds", 0.0, 3.6), ("vsb", 0.0, 1.8)])
def test_each_bias_axis_ends_at_its_limit(nfet, axis, low, high):
    bias = {"vgs": 1.2, "vds": 1.8, "vsb": 0.0}
    for inside in (low, high):
        nfet.lookup("gm", 1.0, **{**bias, axis: inside})
    for outside in (low - 0.001, high + 0.001):
        with pytest.raises(LutError, match=rf"^{axis} = .* outside the table"):
            nfet.lookup("gm", 1.0, **{**bias, axis: outside})


def test_length_axis(nfet):
    for outside in (0.49, 4.01):
        with pytest.raises(LutError, match=r"^l = .* outside the table"):
            nfet.lookup("gm", outside, 1.2, 1.8)
    with pytest.raises(LutError, match=r"^l = 0.7 um is not a table length"):
        nfet.lookup("gm", 0.7, 1.2, 1.8)


def test_unknown_quantity(nfet):
    with pytest.raises(LutError, match="gmoverid"):
        nfet.lookup("gmoverid", 1.0, 1.2, 1.8)


# MISSING AND GARBLED TABLES
def test_missing_table(tmp_path):
    with pytest.raises(LutError, match="no such table"):
        Table.load(tmp_path / "nfet_tt_27.npz")
    with pytest.raises(LutError, match="no such table"):
        Tables(tmp_path).table("nfet", "ss", 125)


def test_garbled_tables(tmp_path):
    text = tmp_path / "text.npz"
    text.write_text("id gm gds\n1 2 3\n")
    cut = tmp_path / "cut.npz"
    cut.write_bytes((CASES / "nfet_tt_27.npz").read_bytes()[:50000])
    with np.load(CASES / "nfet_tt_27.npz") as stored:
        arrays = dict(stored)
    short = tmp_path / "short.npz"
    np.savez(short, **{key: value for key, value in arrays.items() if key != "gds"})
    shape = tmp_path / "shape.npz"
    np.savez(shape, **{**arrays, "gm": arrays["gm"][:, :, :, :-1]})
    empty = tmp_path / "empty.npz"
    np.savez(empty, **{**arrays, "id": np.full_like(arrays["id"], np.nan)})
    for path, why in ((text, "garbled"), (cut, "garbled"), (short, "garbled.*gds"), (shape, "gm has shape"), (empty, "not finite")):
        with pytest.raises(LutError, match=why):
            Table.load(path)


@pytest.mark.parametrize("axis, nodes", [("vsb", [0.0]), ("vsb", [0.0, 0.0]), ("vds", [0.0, 3.6, 1.8]),
                                         ("vgs", [0.0, 0.1, 0.1, 0.3]), ("lengths", [2.0, 1.0])])
def test_axis_that_does_not_rise_is_refused(axis, nodes):
    axes = {"lengths": [1.0, 2.0], "vsb": [0.0, 1.8], "vds": [0.0, 1.8, 3.6], "vgs": [0.0, 0.1, 0.2, 0.3]}
    axes[axis] = nodes
    shape = tuple(len(axes[name]) for name in ("lengths", "vsb", "vds", "vgs"))
    data = {quantity: np.ones(shape) for quantity in QUANTITIES}
    with pytest.raises(LutError, match=f"axis {axis} is not rising"):
        Table({"width": 4.0}, axes["lengths"], axes["vsb"], axes["vds"], axes["vgs"], data)


@pytest.mark.parametrize("field, value", [("device", "pfet"), ("model", "sky130_fd_pr__pfet_g5v0d10v5"),
                                          ("temperature", 125), ("temperature", -40)])
def test_table_of_another_device_or_temperature_is_refused(tmp_path, field, value):
    with np.load(CASES / "nfet_tt_27.npz") as stored:
        arrays = dict(stored)
    settings = json.loads(str(arrays["settings"]))
    np.savez(tmp_path / "nfet_tt_27.npz", **{**arrays, "settings": json.dumps({**settings, field: value})})
    with pytest.raises(LutError, match=f"{field} is {value!r}"):
        Tables(tmp_path).table("nfet", "tt", 27)


def test_unknown_corner(tmp_path):
    shutil.copy(CASES / "nfet_tt_27.npz", tmp_path / "nfet_nokit_27.npz")
    with pytest.raises(LutError, match="no table for corner 'nokit'"):
        Tables(tmp_path).table("nfet", "nokit", 27)


def test_table_of_another_kit_or_corner_is_refused(tmp_path):
    with np.load(CASES / "nfet_tt_27.npz") as stored:
        arrays = dict(stored)
    settings = json.loads(str(arrays["settings"]))
    np.savez(tmp_path / "nfet_tt_27.npz", **{**arrays, "settings": json.dumps({**settings, "kit": "nokit"})})
    np.savez(tmp_path / "nfet_ss_27.npz", **arrays)
    with pytest.raises(LutError, match="kit is 'nokit'"):
        Tables(tmp_path).table("nfet", "tt", 27)
    with pytest.raises(LutError, match="corner is 'tt', not 'ss'"):
        Tables(tmp_path).table("nfet", "ss", 27)
    assert Tables(CASES).table("pfet", "tt", 27).settings["device"] == "pfet"


def test_unknown_device_and_kit(tmp_path, capsys):
    with pytest.raises(LutError, match="nmos"):
        Tables(CASES).table("nmos", "tt", 27)
    with pytest.raises(LutError, match="res"):
        luts.build(Kit(), tmp_path, devices=("res",))
    with pytest.raises(KitError, match="nokit"):
        luts.build(Kit("nokit"), tmp_path)
    assert cli.main(["--kit", "nokit", "luts", "--out", str(tmp_path)]) == 2
    assert cli.main(["luts", "--devices", "nmos", "--out", str(tmp_path)]) == 2
    assert "nmos" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


# LOOK-UPS BY GM/ID AND CURRENT DENSITY
@pytest.mark.parametrize("ratio, low, high", [
    ([5, 10, 15, 19.9, 20.1, 19.8, 15, 10, 8, 6, 4], 0.4, 0.5),
    ([5, 10, 15, 19.8, 20.1, 19.9, 15, 10, 8, 6, 4], 0.5, 0.6),
])
def test_gmid_takes_the_branch_above_the_peak(ratio, low, high):
    table = synthetic(ratio)
    found = table.at_gmid(19.85, 1.0, 1.8)
    assert low < found["vgs"] < high
    assert found["gm"] / found["id"] == pytest.approx(19.85, rel=1e-6)


def test_gmid_ignores_the_rise_below_the_weakest_density():
    ratio = [33, 30, 25, 18, 17, 18.3, 15, 10, 8, 6, 4]
    current = [1e-15, 1e-14, 1e-12, 1e-10, 3.99e-9, 4.01e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4]
    found = synthetic(ratio, current=current).at_gmid(17.5, 1.0, 1.8)
    assert 0.5 < found["vgs"] < 0.6
    with pytest.raises(LutError, match="outside the table"):
        synthetic(ratio, current=current).at_gmid(20, 1.0, 1.8)
    current[5] = 3.99e-9  # node 5 is now below 1 nA/um of the 4 um unit, and the branch starts at node 6
    with pytest.raises(LutError, match=r"4 to 15 /V"):
        synthetic(ratio, current=current).at_gmid(17.5, 1.0, 1.8)


def test_gmid_outside_the_branch():
    table = synthetic([5, 10, 15, 19.9, 20.1, 19.8, 15, 10, 8, 6, 4])
    for outside in (20.2, 3.9):
        with pytest.raises(LutError, match=r"gm/ID = .* outside the table"):
            table.at_gmid(outside, 1.0, 1.8)
    assert table.at_gmid(20.1, 1.0, 1.8)["vgs"] == pytest.approx(0.4)
    assert table.at_gmid(4.0, 1.0, 1.8)["vgs"] == pytest.approx(1.0)


@pytest.mark.parametrize("gmid", [5, 10, 15, 18])
def test_gmid_round_trip(nfet, gmid):
    found = nfet.at_gmid(gmid, 1.0, 1.2, 0.3)
    again = nfet.point(1.0, found["vgs"], 1.2, 0.3)
    assert again["gm"] / again["id"] == pytest.approx(gmid, rel=1e-6)


def test_density_round_trip_and_limits(pfet):
    found = pfet.at_density(1e-7, 4.0, 1.8, w=8.0)
    assert found["id"] == pytest.approx(8.0 * 1e-7, rel=1e-6)
    top = pfet.line("id", 4.0, 1.8)[-1] / pfet.width
    for outside in (1.001 * top, 1e-30):
        with pytest.raises(LutError, match=r"id/w = .* outside the table"):
            pfet.at_density(outside, 4.0, 1.8)


def test_density_at_either_end_of_the_sweep():
    table = synthetic([20, 18, 15, 10, 5], current=[1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
    assert table.at_density(1e-8 / 4, 1.0, 1.8)["vgs"] == 0.0
    assert table.at_density(1e-4 / 4, 1.0, 1.8)["vgs"] == pytest.approx(0.4)
    for outside in (0.999e-8 / 4, 1.001e-4 / 4):
        with pytest.raises(LutError, match=r"id/w = .* outside the table"):
            table.at_density(outside, 1.0, 1.8)


@pytest.mark.parametrize("current", [[1e-8, 1e-7, 1e-7, 1e-5, 1e-4], [1e-8, 1e-7, 1e-6, 1e-5, 0.9e-5]])
def test_density_of_a_current_that_does_not_rise_is_refused(current):
    table = synthetic([20, 18, 15, 10, 5], current=current)
    with pytest.raises(LutError, match="ID/W does not rise with vgs"):
        table.at_density(2e-8, 1.0, 1.8)


# AGAINST NGSPICE
def test_interpolation_against_a_direct_operating_point(tmp_path, nfet):
    """An off-grid point of the coarse committed table against ngspice at the same bias."""
    assert shutil.which("ngspice")
    kit = Kit()
    model = kit.device("nfet")
    vgs, vds, vsb = 1.234, 1.567, 0.321
    deck = "\n".join([
        "* direct operating point", f".lib {kit.models} tt", ".temp 27",
        f"Vd d 0 {vds}", f"Vg g 0 {vgs}", f"Vb b 0 {-vsb}", f"X1 d g 0 b {model} w=4 l=1",
        ".control", "op",
        f"print @m.x1.m{model}[id] @m.x1.m{model}[gm] @m.x1.m{model}[gds]", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    direct = {key: float(value) for key, value in re.findall(r"\[(\w+)\] = ([-+0-9.eE]+)", done.stdout)}
    table = nfet.point(1.0, vgs, vds, vsb)
    # The committed table's steps are 0.1 V in VGS, 0.3 V in VDS and 0.9 V in VSB, two to three times those of
    # the built tables, so it is held to 5%; the accuracy study holds the built ones to 2%.
    for quantity in ("id", "gm"):
        assert table[quantity] == pytest.approx(direct[quantity], rel=0.05)
    assert table["gds"] == pytest.approx(direct["gds"], rel=0.15)


# INTERPOLATION BETWEEN NODES
def separable(vsb, vds, vgs):
    """Every quantity at one bias: currents and conductances exponential along VGS and VSB, gds also along VDS,
    and every other dependence a straight line."""
    values = {}
    for quantity in QUANTITIES:
        along_vds = np.exp(-20 * vds) if quantity == "gds" else 0.01 + vds
        if quantity in ("id", "gm", "gds", "gmb"):
            values[quantity] = 1e-6 * np.exp(20 * vgs) * along_vds * np.exp(-3 * vsb)
        elif quantity == "vth":
            values[quantity] = 0.7 + 0.05 * vgs + 0.1 * vds + 0 * vsb  # flat along VSB
        else:
            values[quantity] = 1e-15 * (1 + vgs) * (1 + 2 * vds) * (1 + 0.5 * vsb)
    return values


@pytest.mark.parametrize("vsb, vds, vgs", [(0.3, 0.15, 0.2), (0.3, 0.2, 0.3), (0.45, 0.2, 0.2), (0.45, 0.3, 0.5),
                                           (0.0, 0.05, 0.55)])
def test_interpolation_follows_each_quantity_along_each_axis(vsb, vds, vgs):
    """Between nodes a table of exponentials and straight lines gives their own values back.

    gds falls e^2 for every 0.1 V of VDS, which a straight line between VDS nodes misses several fold.
    """
    nodes = {"vsb": np.array([0.0, 0.3, 0.6, 0.9]), "vds": np.array([0.0, 0.1, 0.2, 0.4]), "vgs": np.array([0.0, 0.2, 0.4, 0.6])}
    body, drain, gate = np.meshgrid(nodes["vsb"], nodes["vds"], nodes["vgs"], indexing="ij")
    data = {quantity: values[None] for quantity, values in separable(body, drain, gate).items()}
    table = Table({"width": 4.0}, [1.0], nodes["vsb"], nodes["vds"], nodes["vgs"], data)
    expected = separable(vsb, vds, vgs)
    for quantity in QUANTITIES:
        assert table.lookup(quantity, 1.0, vgs, vds, vsb) == pytest.approx(expected[quantity], rel=1e-9), quantity


# REBUILT NODES
# Nodes of the committed tables at two lengths and every third VGS step. VDS stays clear of 0 V, where ngspice's
# cdb changes with the step of the sweep.
REBUILT = luts.Grid((0.5, 4.0), 4.0, (0.0, 3.6, 0.3), ((0.3, 3.3, 1.5),), (0.0, 1.8, 0.9))


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rebuilt")
    luts.build(Kit(), folder, corners=("tt",), temperatures=(27,), grid=REBUILT, jobs=2)
    return {device: Table.load(folder / f"{device}_tt_27.npz") for device in luts.DEVICES}


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_rebuilt_nodes_match_the_committed_table(rebuilt, nfet, pfet, device):
    table, committed = rebuilt[device], {"nfet": nfet, "pfet": pfet}[device]
    lengths = [list(committed.lengths).index(length) for length in table.lengths]
    columns = [int(np.flatnonzero(np.isclose(committed.vds, vds))[0]) for vds in table.vds]
    rows = [int(np.flatnonzero(np.isclose(committed.vgs, vgs))[0]) for vgs in table.vgs]
    assert list(table.vsb) == list(committed.vsb)
    for quantity in QUANTITIES:
        expected = committed.data[quantity][lengths][:, :, columns][:, :, :, rows]
        assert np.allclose(table.data[quantity], expected, rtol=1e-6, atol=0), quantity


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_body_bias_raises_the_threshold(rebuilt, device):
    """VSB reverse-biases the body of either device, so vth rises and the current at a fixed VGS falls."""
    table = rebuilt[device]
    assert np.all(np.diff(table.data["vth"], axis=1) > 0.05)
    on = table.vgs >= 1.5
    assert np.all(np.diff(table.data["id"][..., on], axis=1) < 0)


def test_tables_reach_the_weakest_density():
    grid = luts.SMALL
    shape = (len(grid.lengths), len(grid.axis("vsb")), len(grid.axis("vds")), len(grid.axis("vgs")))
    current = np.full(shape, 1e-6)
    current[..., 0] = 0.999e-9 * grid.width
    luts.reaches_down(current, grid, "case")
    current[1, 0, :, 0] = 1.001e-9 * grid.width
    with pytest.raises(LutError, match="at l = 1 um the least ID/W is 1e-09"):
        luts.reaches_down(current, grid, "case")


def test_weakest_density_is_held_at_the_state_path_drain():
    grid = luts.SMALL
    vds = grid.axis("vds")
    shape = (len(grid.lengths), len(grid.axis("vsb")), len(vds), len(grid.axis("vgs")))
    current = np.full(shape, 1e-6)
    current[..., 0] = 0.5e-9 * grid.width
    current[0, 0, vds == 1.5, 0] = 2e-9 * grid.width
    with pytest.raises(LutError, match="at l = 0.5 um the least ID/W is 2e-09"):
        luts.reaches_down(current, grid, "case")


def test_vsb_between_nodes_follows_the_threshold():
    """An EKV device whose threshold rises 0.4 V/V with VSB, on VSB nodes 0.6 V apart.

    Following the threshold keeps the error under 0.2%; interpolating across the nodes at a fixed VGS gives 2.5 to 5%.
    """
    slope = 1.5 * 0.02585

    def threshold(vsb):
        return 0.7 + 0.4 * vsb

    def current(vgs, vsb):
        return 1e-6 * np.log1p(np.exp((vgs - threshold(vsb)) / (2 * slope))) ** 2

    vsb = np.round(np.arange(0, 1.81, 0.6), 6)
    vgs = np.round(np.arange(0, 2.01, 0.05), 6)
    vds = np.array([1.0, 2.0])
    gate, body = np.meshgrid(vgs, vsb)
    shape = (1, len(vsb), len(vds), len(vgs))
    data = {quantity: np.ones(shape) for quantity in QUANTITIES}
    data["id"] = np.broadcast_to(current(gate, body)[:, None, :], shape[1:])[None].copy()
    data["vth"] = np.broadcast_to(threshold(body)[:, None, :], shape[1:])[None].copy()
    table = Table({"width": 4.0}, [1.0], vsb, vds, vgs, data)
    for point in ((0.83, 0.15), (0.95, 0.45), (1.4, 1.65), (0.8, 0.05), (0.825, 0.3)):
        assert table.lookup("id", 1.0, point[0], 1.5, point[1]) == pytest.approx(current(*point), rel=2e-3)


def test_a_failed_run_leaves_no_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(luts, "deck", lambda *args: "* broken\nX1 d g 0 b nosuchmodel\n.control\nop\n.endc\n.end\n")
    arguments = ["luts", "--small", "--devices", "nfet", "--corners", "tt", "--temperatures", "27", "--out", str(tmp_path)]
    assert cli.main(arguments) == 2
    assert "ngspice failed" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


# SWEEPS READ BACK
# Two VDS segments, as in the full grid, so that the parts of one VSB step are joined.
SWEPT = luts.Grid((1.0, 2.0), 4.0, (0.0, 1.0, 0.25), ((0.0, 0.2, 0.1), (0.5, 1.5, 0.5)), (0.0, 0.6, 0.3))


def swept_current(length, vsb, vds, vgs):
    return 1e-10 * np.exp(5 * vgs) * (1 + vds) * (1 + length) * (1 + vsb)


def fake_sweeps(monkeypatch, device, gate_error=0.0, drain_error=0.0, short=False):
    """ngspice replaced by raw files of the SWEPT grid; an error is added at the last gate and drain of the last VSB step."""
    model = Kit().device(device)
    sign = 1 if device == "nfet" else -1
    vgs, vsb = SWEPT.axis("vgs"), SWEPT.axis("vsb")
    if short:
        vgs = vgs[:-1]

    def read_raw(path):
        step, part = (int(number) for number in re.fullmatch(r"vsb(\d+)_(\d+)\.raw", Path(path).name).groups())
        vds = luts._steps(*SWEPT.vds[part])
        drain, gate = np.repeat(vds, len(vgs)), np.tile(vgs, len(vds))
        vectors = {}
        for index, length in enumerate(SWEPT.lengths):
            for parameter in luts.PARAMETERS:
                vectors[f"@m.x{index}.m{model}[{parameter}]"] = np.full(len(gate), 1e-15)
            vectors[f"@m.x{index}.m{model}[id]"] = swept_current(length, vsb[step], drain, gate)
        if step == len(vsb) - 1:
            gate = gate.copy()
            gate[-1] += gate_error
            if part == len(SWEPT.vds) - 1:
                drain = drain.copy()
                drain[-1] += drain_error
        return {"v(v-sweep)": sign * gate, "v(d)": sign * drain, **vectors}

    monkeypatch.setattr(luts.spice, "run", lambda deck, folder, init="": "")
    monkeypatch.setattr(luts.spice, "read_raw", read_raw)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_a_sweep_on_the_grid_is_written(tmp_path, monkeypatch, device):
    fake_sweeps(monkeypatch, device, gate_error=0.9e-6, drain_error=-0.9e-6)
    table = Table.load(luts.build_one(Kit(), device, "tt", 27, SWEPT, tmp_path))
    assert list(table.vds) == [0.0, 0.1, 0.2, 0.5, 1.0, 1.5]
    length, vsb, vds, vgs = np.meshgrid(SWEPT.lengths, table.vsb, table.vds, table.vgs, indexing="ij")
    assert np.allclose(table.data["id"], swept_current(length, vsb, vds, vgs), rtol=1e-6, atol=0)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("error", [{"drain_error": 1.1e-6}, {"drain_error": -1.1e-6}, {"gate_error": 1.1e-6},
                                   {"gate_error": -1.1e-6}])
def test_a_sweep_off_the_grid_is_refused(tmp_path, monkeypatch, device, error):
    fake_sweeps(monkeypatch, device, **error)
    with pytest.raises(LutError, match="the swept voltages are not the table's grid"):
        luts.build_one(Kit(), device, "tt", 27, SWEPT, tmp_path)
    assert not list(tmp_path.glob("*.npz"))


def test_a_sweep_of_the_wrong_length_is_refused(tmp_path, monkeypatch):
    fake_sweeps(monkeypatch, "nfet", short=True)
    with pytest.raises(LutError, match=r"the sweeps gave 24 points, not 6 x 5"):
        luts.build_one(Kit(), "nfet", "tt", 27, SWEPT, tmp_path)
    assert not list(tmp_path.glob("*.npz"))


# PCHIP
@pytest.mark.parametrize("count", [2, 3, 4, 5, 9])
def test_pchip_matches_scipy(count):
    from scipy.interpolate import PchipInterpolator
    generator = np.random.default_rng(8)
    nodes = np.cumsum(generator.uniform(0.05, 0.3, count))
    values = np.stack([np.exp(3 * nodes), np.sin(4 * nodes), np.where(nodes > nodes.mean(), 1.0, 0.0)], axis=1)
    reference = PchipInterpolator(nodes, values, axis=0)
    points = np.linspace(nodes[0], nodes[-1], 101)
    assert np.allclose(luts._pchip(nodes, values, points), reference(points), rtol=1e-12, atol=1e-12)
    for x in points[::7]:
        assert np.allclose(luts._pchip(nodes, values, x), reference(x), rtol=1e-12, atol=1e-12)
