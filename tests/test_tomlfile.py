import tomllib

import pytest

from filmek import tomlfile


class Refused(Exception):
    pass


def test_values_read_back():
    table = {"name": 'a "quoted" \\ name', "on": True, "width": 4.0, "ratio": 1.23456789, "units": (2, 4),
             "members": {"MT": 50, "MRL": 6}, "lengths": [0.5, 1.0]}
    text = "\n".join(f"{key} = {tomlfile.value(item)}" for key, item in table.items())
    back = tomllib.loads(text)
    assert back["name"] == table["name"] and back["on"] is True and back["width"] == 4.0
    assert back["ratio"] == 1.23457 and back["units"] == [2, 4] and back["members"] == {"MT": 50, "MRL": 6}
    assert back["lengths"] == [0.5, 1.0]


def test_missing_file_names_its_kind(tmp_path):
    with pytest.raises(Refused, match=r"none\.toml: no such sizes file"):
        tomlfile.read(tmp_path / "none.toml", Refused, "sizes")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[ota\nx = 1\n")
    with pytest.raises(Refused, match="not readable TOML"):
        tomlfile.read(path, Refused, "targets")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_bytes(b"\xff\xfe\x00x")
    with pytest.raises(Refused, match="not readable TOML"):
        tomlfile.read(path, Refused, "targets")
