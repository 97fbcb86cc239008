import pytest

from filmek import cli
from filmek.kit import DEVICES, Kit, KitError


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
    assert "nokit" not in DEVICES
    with pytest.raises(KitError, match="nokit"):
        Kit().device("nokit")


def test_cli_rejects_unknown_kit(capsys, tmp_path):
    assert cli.main(["--kit", "nokit", "netlist", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
