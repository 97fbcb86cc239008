import math
from pathlib import Path

import numpy as np
import pytest

from filmek import mismatch, spice
from filmek.kit import Kit, KitError
from filmek.mismatch import MismatchError


# EXTRACTION
def _square_law(overdrive, dvt, dbeta, beta=1e-3):
    return (1 + dbeta) * beta / 2 * (overdrive - dvt) ** 2


@pytest.mark.parametrize("dvt, dbeta", [(1e-3, -0.005), (-1e-3, 0.005), (2e-3, 0.01), (-2e-3, -0.01)])
def test_extract_square_law(dvt, dbeta):
    # gm/ID = 2 / overdrive, so 15 and 5 1/V sit at 0.1333 and 0.4 V.
    overdrive = np.array([2 / 15, 2 / 5])
    nominal = _square_law(overdrive, 0.0, 0.0)
    sampled = _square_law(overdrive, dvt, dbeta)[None, :]
    found_vt, found_beta = mismatch.extract((15.0, 5.0), nominal, sampled)
    assert found_vt[0] == pytest.approx(dvt, rel=0.02)
    assert found_beta[0] == pytest.approx(dbeta, rel=0.02, abs=1e-4)


def test_extract_hand_values():
    # ln(I/I0) of -0.15 and -0.04 at gm/ID of 15 and 5: dVT = 0.11 / 10 V, dbeta/beta = -0.15 + 15 * 0.011.
    nominal = np.array([1e-6, 1e-5])
    sampled = nominal * np.exp([-0.15, -0.04])
    found_vt, found_beta = mismatch.extract((15.0, 5.0), nominal, sampled[None, :])
    assert found_vt[0] == pytest.approx(0.011)
    assert found_beta[0] == pytest.approx(0.015)


@pytest.mark.parametrize("gmid", [(5.0, 5.0), (5.0, 15.0)])
def test_extract_needs_higher_gmid_first(gmid):
    with pytest.raises(MismatchError, match="higher gm/ID"):
        mismatch.extract(gmid, [1e-6, 1e-5], [[1e-6, 1e-5]])


def test_extract_rejects_zero_current():
    with pytest.raises(MismatchError, match="no current"):
        mismatch.extract((15.0, 5.0), [1e-6, 1e-5], [[0.0, 1e-5]])


@pytest.mark.parametrize("nominal", [[0.0, 1e-5], [1e-6, -1e-5]])
def test_extract_rejects_a_nominal_without_current(nominal):
    with pytest.raises(MismatchError, match="no current"):
        mismatch.extract((15.0, 5.0), nominal, [[1e-6, 1e-5]])


# BIAS POINTS
@pytest.mark.parametrize("ratio, expected", [
    ([1, 30, 16, 14.5, 6, 5.2, 4.9], [3, 6]),
    ([1, 30, 15.5, 14, 6, 5.1, 4.8], [2, 5]),
])
def test_bias_points_take_the_nearest(ratio, expected):
    gate = np.linspace(0, 1, len(ratio))
    assert mismatch.bias_points(gate, np.ones(len(ratio)), np.array(ratio, dtype=float)) == expected


def test_bias_points_skip_the_foot_below_the_peak():
    ratio = np.array([15.0, 25, 30, 20, 15.2, 8, 5.0])
    assert mismatch.bias_points(np.linspace(0, 1, 7), np.ones(7), ratio) == [4, 6]


@pytest.mark.parametrize("last, fails", [(5.24, False), (5.26, True)])
def test_bias_points_limit(last, fails):
    ratio = np.array([30, 15, 10, last])
    if fails:
        with pytest.raises(MismatchError, match="gm/ID reaches 5.26"):
            mismatch.bias_points(np.linspace(0, 1, 4), np.ones(4), ratio)
    else:
        assert mismatch.bias_points(np.linspace(0, 1, 4), np.ones(4), ratio) == [1, 3]


@pytest.mark.parametrize("current", [0.0, -1e-12])
def test_bias_points_need_current_at_every_gate_voltage(current):
    ratio = np.array([30, 15, 10, 5.0])
    currents = np.array([current, 1e-6, 1e-5, 1e-4])
    with pytest.raises(MismatchError, match="the nominal device carries no current"):
        mismatch.bias_points(np.linspace(0, 1, 4), currents, currents * ratio)


# FIT
def test_fit_hand_value():
    # sigma sqrt(W L) is 5 * 2 = 10 at L = 1 and 2 * 4 = 8 at L = 4, so A = 9.
    assert mismatch.fit((1.0, 4.0), (5.0, 2.0), width=4.0) == pytest.approx(9.0)


def test_fit_exact_pelgrom():
    lengths = (0.5, 1.0, 2.0, 4.0, 8.0)
    sigmas = [8.2 / math.sqrt(4.0 * length) for length in lengths]
    assert mismatch.fit(lengths, sigmas) == pytest.approx(8.2)


def test_fit_needs_a_sigma_a_length():
    with pytest.raises(MismatchError):
        mismatch.fit((1.0, 2.0), (3.0,))


def test_fit_needs_a_length():
    with pytest.raises(MismatchError, match="0 lengths for 0 sigmas"):
        mismatch.fit((), ())


def test_uncertainty_hand_value():
    assert mismatch.uncertainty(200, 5) == pytest.approx(1 / math.sqrt(1990))


# KIT COEFFICIENT
@pytest.mark.parametrize("kind, value", [("nfet", 8.2e-3), ("pfet", 12e-3)])
def test_kit_coefficient(kind, value):
    kit = Kit()
    assert mismatch.kit_coefficient(mismatch.models_global(kit), kit.device(kind)) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("text, match", [
    ("* sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03\n", "no sw_mm_vth0"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n", "no sw_mm_vth0"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-03x ; garbled\n", "not a number"),
])
def test_kit_coefficient_missing(tmp_path, text, match):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n" + text)
    with pytest.raises(MismatchError, match=match):
        mismatch.kit_coefficient(path, "sky130_fd_pr__nfet_g5v0d10v5")


def test_kit_coefficient_no_file(tmp_path):
    with pytest.raises(MismatchError, match="no such models file"):
        mismatch.kit_coefficient(tmp_path / "models_global.spice", "sky130_fd_pr__nfet_g5v0d10v5")


# DECK
def test_deck_draws_from_a_fixed_seed():
    text = mismatch.deck(Kit(), "pfet", "tt_mm", (1.0, 2.0), 3, 5)
    assert ".option seed=5" in text
    assert f"{Kit().models} tt_mm" in text
    assert text.count("sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=2.0") == 3
    assert "vd d 0 -1.8" in text and "dc vg 0 -5.0 -0.01" in text


def test_sweep_fails_on_a_missing_vector(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, init="": "")
    monkeypatch.setattr(spice, "read_raw", lambda path: {"v(v-sweep)": np.zeros(3)})
    with pytest.raises(MismatchError, match="no vector"):
        mismatch.sweep(Kit(), "nfet", "tt", (1.0,), 2, 1, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        mismatch.device(Kit(), "nfet", tmp_path, lengths=(1.0,), samples=2)


def test_wrong_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        mismatch.build(Kit("nokit"), tmp_path)
    assert not list(tmp_path.iterdir())


def test_unknown_kind(tmp_path):
    with pytest.raises(MismatchError, match="res"):
        mismatch.device(Kit(), "res", tmp_path)


# DEVICE FROM DRAWN SAMPLES
def pelgrom_sweep(a_vt, a_beta, calls):
    """mismatch.sweep replaced by an EKV device whose samples are drawn at exactly a_vt (mV um) and a_beta (% um).

    Every sample's current is the nominal one times exp(dbeta/beta - (gm/ID) dVT), which the extraction inverts
    exactly, and the kit's delvto is that dVT with the pfet's sign.
    """
    def sweep(kit, kind, section, lengths, samples, seed, folder):
        calls.append((kind, section, seed))
        gate = np.round(np.arange(0, mismatch.GATE + 1e-9, mismatch.STEP), 6)
        slope = 2 * 1.5 * 0.02585
        inversion = np.log1p(np.exp((gate - 0.7) / slope))
        nominal = 1e-6 * inversion ** 2
        gm = 2e-6 * inversion / (1 + np.exp(-(gate - 0.7) / slope)) / slope
        unit = np.linspace(-1, 1, samples)
        unit = unit / np.std(unit, ddof=1)
        area = np.sqrt(mismatch.WIDTH * np.asarray(lengths))[:, None]
        dvt, dbeta = 1e-3 * a_vt * unit / area, 1e-2 * a_beta * unit[::-1] / area
        shape = (len(lengths), samples, len(gate))
        if section == mismatch.NOMINAL:
            current, drawn = np.broadcast_to(nominal, shape), np.zeros(shape[:2])
        else:
            current = nominal * np.exp(dbeta[..., None] - (gm / nominal) * dvt[..., None])
            drawn = dvt * (-1 if kind == "pfet" else 1)
        return gate, current, np.broadcast_to(gm, shape), drawn

    return sweep


@pytest.mark.parametrize("kind, kit_vt", [("nfet", 8.2), ("pfet", 12.0)])
def test_device_figures_against_hand_values(tmp_path, monkeypatch, kind, kit_vt):
    calls = []
    monkeypatch.setattr(mismatch, "sweep", pelgrom_sweep(9.0, 0.5, calls))
    lengths = (1.0, 4.0)
    table = mismatch.device(Kit(), kind, tmp_path, lengths=lengths, samples=5, seed=3)
    assert calls == [(kind, "tt", 3), (kind, "tt_mm", 3)]
    # sigma(VT) of 9 / sqrt(4 L) mV and sigma(beta) of 0.5 / sqrt(4 L) %, so 4.5 and 2.25 mV, 0.25 and 0.125 %
    assert table["sigma_vt"] == pytest.approx([4.5, 2.25], rel=1e-9)
    assert table["sigma_drawn"] == pytest.approx([4.5, 2.25], rel=1e-9)
    assert table["sigma_beta"] == pytest.approx([0.25, 0.125], rel=1e-9)
    assert table["a_vt"] == pytest.approx(9.0, rel=1e-9)
    # the difference of two devices: sqrt(2) * 9 = 12.7279 mV um
    assert table["a_vt_pair"] == pytest.approx(12.727922, rel=1e-6)
    assert table["a_beta"] == pytest.approx(0.5, rel=1e-9)
    assert table["a_vt_kit"] == pytest.approx(kit_vt)
    assert table["a_vt_difference"] == pytest.approx(9.0 / kit_vt - 1, rel=1e-9)
    assert table["a_vt_uncertainty"] == pytest.approx(1 / math.sqrt(16))
    for high, low in table["gmid"]:
        assert high == pytest.approx(15, rel=0.05) and low == pytest.approx(5, rel=0.05)


def test_mirror_pair_from_the_fitted_coefficients(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "sweep", pelgrom_sweep(9.0, 0.5, []))
    table = mismatch.device(Kit(), "nfet", tmp_path, lengths=(1.0, 4.0), samples=5)
    loaded = mismatch.load(mismatch.write({"nfet": table}, tmp_path / "mismatch.toml"))
    # one device of 4 by 1 um: 4.5 mV and 0.25 %; at gm/ID = 15 the pair has sqrt(2) hypot(0.0675, 0.0025)
    assert loaded.mirror("nfet", 4.0, 1.0, 15.0) == pytest.approx(0.0955257, rel=1e-5)


@pytest.mark.parametrize("samples, fails", [(1, True), (2, False)])
def test_device_needs_two_samples(tmp_path, monkeypatch, samples, fails):
    monkeypatch.setattr(mismatch, "sweep", pelgrom_sweep(9.0, 0.5, []))
    if fails:
        with pytest.raises(MismatchError, match="1 samples give no sigma"):
            mismatch.device(Kit(), "nfet", tmp_path, lengths=(1.0,), samples=samples)
    else:
        table = mismatch.device(Kit(), "nfet", tmp_path, lengths=(1.0,), samples=samples)
        assert table["sigma_vt"] == pytest.approx([4.5], rel=1e-9)


def test_device_needs_the_kit_library(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(MismatchError, match="no such library"):
        mismatch.device(Kit(root=tmp_path), "nfet", tmp_path / "run")


def test_build_draws_each_kind_from_its_own_seed(tmp_path, monkeypatch):
    calls = []

    def device(kit, kind, folder, seed):
        calls.append((kind, Path(folder), seed))
        return _table(model=kit.device(kind), seed=seed)

    monkeypatch.setattr(mismatch, "device", device)
    for out in ("first", "second"):
        loaded = mismatch.load(mismatch.build(Kit(), tmp_path / out, jobs=1))
        assert loaded.tables["nfet"]["seed"] != loaded.tables["pfet"]["seed"]
    seeds = {kind: seed for kind, _, seed in calls}
    assert sorted(calls) == sorted((kind, tmp_path / out / "run" / kind, seeds[kind]) for out in ("first", "second")
                                   for kind in ("nfet", "pfet"))
    assert seeds["nfet"] == mismatch.SEED


# TOML
def _table(**changes):
    table = {"model": "sky130_fd_pr__nfet_g5v0d10v5", "corner": "tt_mm", "temperature": 27.0, "width": 4.0,
             "lengths": [1.0, 4.0], "samples": 200, "seed": 1, "a_vt": 10.0, "a_vt_kit": 8.2, "a_beta": 1.0,
             "sigma_vt": [5.0, 2.5], "sigma_beta": [0.5, 0.25]}
    table.update(changes)
    return {key: value for key, value in table.items() if value is not None}


def test_round_trip_and_hand_values(tmp_path):
    path = mismatch.write({"nfet": _table()}, tmp_path / "mismatch.toml")
    loaded = mismatch.load(path)
    # a_vt = 10 mV um and a_beta = 1 % um over 4 um2 give 5 mV and 0.5 %
    assert loaded.sigma_vt("nfet", 2.0, 2.0) == pytest.approx(5e-3)
    assert loaded.sigma_beta("nfet", 4.0, 1.0) == pytest.approx(5e-3)
    # sqrt(2) sqrt((10 * 5e-3)^2 + 5e-3^2) = sqrt(2) * 0.0502494
    assert loaded.mirror("nfet", 2.0, 2.0, 10.0) == pytest.approx(0.0710634, rel=1e-5)


def test_least_fields_load(tmp_path):
    table = _table(a_vt=1e-9, a_beta=0.0, temperature=27, lengths=[1, 4])
    loaded = mismatch.load(mismatch.write({"nfet": table}, tmp_path / "mismatch.toml"))
    assert loaded.sigma_beta("nfet", 4.0, 1.0) == 0.0
    assert loaded.tables["nfet"]["temperature"] == 27.0 and isinstance(loaded.tables["nfet"]["temperature"], float)
    assert loaded.sigma_vt("nfet", 1.0, 1.0) == pytest.approx(1e-12)


def test_missing_device(tmp_path):
    loaded = mismatch.load(mismatch.write({"nfet": _table()}, tmp_path / "mismatch.toml"))
    with pytest.raises(MismatchError, match="pfet"):
        loaded.sigma_vt("pfet", 4.0, 1.0)


@pytest.mark.parametrize("w, l", [(0.0, 1.0), (1.0, -0.5)])
def test_no_gate_area(tmp_path, w, l):
    loaded = mismatch.load(mismatch.write({"nfet": _table()}, tmp_path / "mismatch.toml"))
    with pytest.raises(MismatchError, match="no gate area"):
        loaded.sigma_vt("nfet", w, l)


def test_missing_file(tmp_path):
    with pytest.raises(MismatchError, match="no such mismatch file"):
        mismatch.load(tmp_path / "mismatch.toml")


@pytest.mark.parametrize("text", ["[nfet\na_vt = 8.2\n", "", "nfet = 3\n", "\xff\xfe[nfet]"])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "mismatch.toml"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(MismatchError):
        mismatch.load(path)


@pytest.mark.parametrize("changes", [
    {"a_vt": None}, {"a_vt": "8.2"}, {"samples": 200.0}, {"seed": True}, {"a_vt": 0.0}, {"a_beta": -0.1},
    {"sigma_vt": [5.0]}, {"sigma_beta": [0.5, "x"]}, {"sigma_beta": [0.5]}, {"lengths": [1.0, "4"]},
    {"sigma_vt": [5.0, True]}, {"a_vt": -1e-9},
])
def test_bad_fields(tmp_path, changes):
    path = mismatch.write({"nfet": _table(**changes)}, tmp_path / "mismatch.toml")
    with pytest.raises(MismatchError, match="nfet"):
        mismatch.load(path)


# REAL RUN
def test_nfet_run_matches_the_kit(tmp_path):
    samples = 100
    table = mismatch.device(Kit(), "nfet", tmp_path, lengths=(1.0,), samples=samples)
    expected = 8.2 / math.sqrt(4.0 * 1.0)  # mV, from sw_mm_vth0
    bound = 3 * mismatch.uncertainty(samples, 1)  # 21 %, so a factor of sqrt(2) is caught
    assert table["a_vt_kit"] == pytest.approx(8.2)
    assert abs(table["sigma_vt"][0] / expected - 1) < bound
    # the draws the kit made, read back from the instances
    assert table["sigma_vt"][0] == pytest.approx(table["sigma_drawn"][0], rel=0.03)
    assert table["sigma_beta"][0] < 0.1 * 100 * table["gmid"][0][0] * table["sigma_vt"][0] * 1e-3
    assert table["gmid"][0][0] == pytest.approx(15, rel=0.05) and table["gmid"][0][1] == pytest.approx(5, rel=0.05)
