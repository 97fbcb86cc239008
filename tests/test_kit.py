import re

import pytest

from filmek import cli
from filmek.kit import KINDS, Kit, KitError


def test_default_kit_names_the_thick_oxide_devices():
    kit = Kit()
    assert kit.device("nfet") == "sky130_fd_pr__nfet_g5v0d10v5"
    assert kit.device("pfet") == "sky130_fd_pr__pfet_g5v0d10v5"
    assert kit.models.is_file()


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_kit_missing_from_root(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        Kit("sky130A", root=tmp_path)


def test_unknown_device():
    assert "nokit" not in KINDS
    with pytest.raises(KitError, match="nokit"):
        Kit().device("nokit")


def test_cli_rejects_unknown_kit(capsys, tmp_path):
    assert cli.main(["--kit", "nokit", "netlist", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# KIND TABLE
@pytest.fixture(scope="module")
def kit_text():
    kit = Kit()
    tech = kit.root / kit.name / "libs.tech"
    models = "\n".join(path.read_text(errors="replace") for path in sorted(tech.glob("combined/**/*.spice")))
    return re.sub(r"[ \t]+", " ", models), (tech / "magic" / f"{kit.name}.tcl").read_text(errors="replace")


@pytest.mark.parametrize("name", list(KINDS))
def test_kind_agrees_with_the_kit(kit_text, name):
    models, generators = kit_text
    kind = KINDS[name]
    assert re.search(rf"^\.subckt\s+{kind.model}\s+{' '.join(kind.terminals)}\s", models, re.MULTILINE)
    defaults = re.search(rf"^proc {kind.gencell}_defaults {{}} {{\n(.*?)\n}}", generators, re.MULTILINE | re.DOTALL)
    assert defaults, f"the kit has no generator {kind.gencell}"
    limits = {key: float(value) for key, value in re.findall(r"\b([wl]m(?:in|ax)) ([0-9.]+)", defaults.group(1))}
    assert kind.least == (limits["wmin"], limits["lmin"])
    assert kind.greatest == ((limits["wmax"], limits["lmax"]) if "lmax" in limits else None)
    assert kind.width == (limits["wmin"] if limits.get("wmax") == limits["wmin"] else None)
