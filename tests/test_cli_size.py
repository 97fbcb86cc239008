import shutil
from pathlib import Path

from filmek import cli

CASES = Path(__file__).resolve().parent / "cases"


def run(capsys, tmp_path, options, kit=()):
    code = cli.main([*kit, "size", "--out", str(tmp_path / "out"), *options])
    return code, capsys.readouterr().err


def test_missing_targets_stop_the_sizer(capsys, tmp_path):
    code, error = run(capsys, tmp_path, ["--targets", str(tmp_path / "none.toml"), "--tables", str(CASES / "luts")])
    assert code == 2 and "no such targets file" in error
    assert not (tmp_path / "out").exists()


def test_targets_without_the_loop_stop_the_sizer(capsys, tmp_path):
    text = (CASES / "targets.toml").read_text()
    path = tmp_path / "targets.toml"
    path.write_text(text[:text.index("[loop]")])
    code, error = run(capsys, tmp_path, ["--targets", str(path), "--tables", str(CASES / "luts")])
    assert code == 2 and "no [loop] targets" in error


def test_tables_without_the_mismatch_fit_stop_the_sizer(capsys, tmp_path):
    code, error = run(capsys, tmp_path, ["--targets", str(CASES / "targets.toml"), "--tables", str(tmp_path)])
    assert code == 2 and "no such mismatch file" in error


def test_tables_without_the_resistors_stop_the_sizer(capsys, tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    shutil.copy(CASES / "mismatch.toml", tables / "mismatch.toml")
    code, error = run(capsys, tmp_path, ["--targets", str(CASES / "targets.toml"), "--tables", str(tables)])
    assert code == 2 and "passives.toml: no such passives file" in error
    assert not (tmp_path / "out").exists()


def test_unknown_kit_stops_the_sizer(capsys, tmp_path):
    code, error = run(capsys, tmp_path, ["--targets", str(CASES / "targets.toml")], kit=("--kit", "nokit"))
    assert code == 2 and "nokit" in error
    assert not (tmp_path / "out").exists()
