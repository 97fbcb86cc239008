import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from filmek import design

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs/memcap/sizes.toml"
CONFIG = tomllib.loads((ROOT / "signoff/memcap.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff/memcap.limits.toml").read_text())
CELLS = ("conveyor", "ota")


# FIGURE MODELS
# Each fault's figure as a function of the finger counts, and its ideal value. Only ratios of fingers enter, so
# the move is what the mirror's geometry alone gives, before any error of the real circuit.
def alpha_p(counts):
    """B, the wp copy of the x output devices."""
    return counts["MPW"] / counts["MPX"]


def ota_gm(counts):
    """G over the pair's gm, the mean of the two halves: the straight PMOS mirror and the turned one."""
    return (counts["MPAO"] / counts["MPA"] + counts["MPBO"] / counts["MPB"] * counts["MNCO"] / counts["MNC"]) / 2


def alpha_p_move(before, after):
    return abs(alpha_p(after) / alpha_p(before) - 1)


def gm_error_move(before, after):
    """The tuning bench's error, |simulated - predicted| over simulated, with the prediction at the fault-free G."""
    return abs(ota_gm(after) - ota_gm(before)) / ota_gm(after)


def spec(name):
    return next(row for row in LIMITS["spec"] if row["name"] == name)


# fault: cell, the figure's move, its row, the least fraction of one device's fingers the patch must remove, and
# the count below which one finger is enough
MODELS = {
    "mirror_b": ("conveyor", alpha_p_move, "alpha_p_min", 1 / 4, 4),
    "mirror_m": ("ota", gm_error_move, "gm_error_pct", 1 / 2, 3),
}


def margin(row):
    """Distance of the row's limit from the figure's ideal value (alpha_p of 1, a gm error of 0)."""
    if row["name"].startswith("alpha_p"):
        return abs(1 - row.get("min", row.get("max")))
    return row["max"] / 100


def counts(path, cell):
    return {device: count for group in design.load(path, cell).groups for device, count in group.members.items()}


def changed(before, after):
    """The one device whose finger count a patch changes, and its count before and after."""
    found = [(device, before[device], after[device]) for device in before if before[device] != after[device]]
    assert len(found) == 1, f"a fault patch must change one device, not {found}"
    return found[0]


def strength(fault, before, after):
    """What is wrong with a patch's strength, or None: the figure must move by twice the row's margin, and the
    patch must remove the fraction of one device's fingers that the fault table names."""
    cell, move, row, fraction, few = MODELS[fault]
    device, old, new = changed(before, after)
    problems = []
    moved, needed = move(before, after), 2 * margin(spec(row))
    if moved < needed - 1e-12:
        problems.append(f"{fault} moves its figure by {100 * moved:.1f}%, less than twice the margin of {row} ({100 * needed:.1f}%)")
    removed = old - new
    if removed < (1 if old < few else fraction * old - 1e-12):
        problems.append(f"{fault} removes {removed} of {old} fingers of {device}, less than {fraction:g} of them")
    return "; ".join(problems) or None


def patched(tmp_path, patch):
    copy = tmp_path / "designs/memcap/sizes.toml"
    copy.parent.mkdir(parents=True)
    shutil.copy(SIZES, copy)
    assert shutil.which("patch"), "patch is needed to apply the fault patches"
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} does not apply to sizes.toml:\n{done.stdout}{done.stderr}"
    return copy


# THE FAULTS AGAINST THE COMMITTED SIZES
FAULTS = {entry["name"]: entry for entry in CONFIG["fault"]}


def test_every_fault_has_a_model():
    assert sorted(FAULTS) == sorted(MODELS)


@pytest.mark.parametrize("fault", sorted(MODELS))
def test_fault_is_strong_enough_at_the_committed_sizes(tmp_path, fault):
    entry = FAULTS[fault]
    assert entry["fails"] == f"spec:{MODELS[fault][2]}"
    copy = patched(tmp_path, entry["patch"])
    cell = MODELS[fault][0]
    for other in CELLS:
        if other != cell:
            assert counts(SIZES, other) == counts(copy, other), f"{fault} changes {other} too"
    assert strength(fault, counts(SIZES, cell), counts(copy, cell)) is None


@pytest.mark.parametrize("fault", sorted(MODELS))
def test_patch_says_it_is_a_deliberate_test_bug(fault):
    first = (ROOT / FAULTS[fault]["patch"]).read_text().split("\n", 1)[0]
    assert first.startswith("Deliberate test bug")


# THE STRENGTH CHECK ON HAND CASES
CONVEYOR = {"MPX": 4, "MPW": 4, "MPC": 2}
OTA = {"MPA": 2, "MPAO": 4, "MPB": 2, "MPBO": 4, "MNC": 2, "MNCO": 2}


def test_alpha_p_move_against_hand_value():
    assert alpha_p_move(CONVEYOR, {**CONVEYOR, "MPW": 3}) == pytest.approx(0.25)


def test_gm_error_move_against_hand_value():
    # The straight half doubles, so G is 1.5 times the prediction and the error is 0.5 / 1.5.
    assert gm_error_move(OTA, {**OTA, "MPA": 1}) == pytest.approx(1 / 3)
    assert gm_error_move(OTA, {**OTA, "MPAO": 2}) == pytest.approx(1 / 3)


@pytest.mark.parametrize("mpw, new, problems", [
    (10, 9, ["less than 0.25"]),  # moves 10%, just twice the 5% margin, but a tenth of the fingers
    (11, 10, ["moves its figure", "less than 0.25"]),  # 9.1%
    (20, 15, []),  # a quarter
    (20, 16, ["less than 0.25"]),  # one finger short of a quarter, though it moves 20%
    (3, 2, []),  # one finger of fewer than four
])
def test_mirror_b_strength_either_side_of_its_limits(mpw, new, problems):
    before = {"MPX": mpw, "MPW": mpw, "MPC": 2}
    found = strength("mirror_b", before, {**before, "MPW": new}) or ""
    assert [text for text in ("moves its figure", "less than 0.25") if text in found] == problems


@pytest.mark.parametrize("mpa, new, weak", [
    (2, 1, False),  # G up 1.5 times, 33.3% against 30%
    (4, 3, True),  # one finger of four: 14.3%
    (8, 4, False),  # half of the fingers
])
def test_mirror_m_strength_either_side_of_its_limits(mpa, new, weak):
    before = {**OTA, "MPA": mpa, "MPAO": 2 * mpa, "MPB": mpa, "MPBO": 2 * mpa}
    assert (strength("mirror_m", before, {**before, "MPA": new}) is not None) == weak


def test_output_mirror_halved_just_meets_twice_the_gm_margin():
    # Halving one output mirror moves the error by 33.3%; a third of it moves it by 20%, short of 30%.
    assert strength("mirror_m", OTA, {**OTA, "MPAO": 2}) is None
    six = {**OTA, "MPA": 3, "MPAO": 6, "MPB": 3, "MPBO": 6}
    assert "moves its figure" in strength("mirror_m", six, {**six, "MPAO": 4})


def test_patch_that_changes_two_devices_is_refused():
    with pytest.raises(AssertionError, match="must change one device"):
        strength("mirror_b", CONVEYOR, {**CONVEYOR, "MPW": 3, "MPX": 3})


def test_patch_that_does_not_apply_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    text = (ROOT / FAULTS["mirror_b"]["patch"]).read_text().replace("MPW = 4", "MPW = 40")
    stale.write_text(text)
    with pytest.raises(AssertionError, match="does not apply"):
        patched(tmp_path, stale)
