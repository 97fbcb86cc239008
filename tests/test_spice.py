import numpy as np
import pytest

from filmek import spice
from filmek.spice import SpiceError

HEADER = ("Title: * raw under test\nDate: now\nPlotname: DC transfer characteristic\nFlags: real\n"
          "No. Variables: {count}\nNo. Points: {points}\nVariables:\n"
          "\t0\tv(v-sweep)\tvoltage\n\t1\ti(@m.x1.mnfet[id])\tcurrent\n\t2\t@m.x1.mnfet[gm]\tadmittance\nBinary:\n")


def raw(path, rows, count=3, points=None, flags="real"):
    header = HEADER.format(count=count, points=len(rows) if points is None else points).replace("Flags: real", f"Flags: {flags}")
    path.write_bytes(header.encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_vectors_by_name(tmp_path):
    found = spice.read_raw(raw(tmp_path / "a.raw", [[0.0, 1e-6, 2e-5], [0.1, 3e-6, 4e-5]]))
    assert list(found) == ["v(v-sweep)", "@m.x1.mnfet[id]", "@m.x1.mnfet[gm]"]
    assert found["@m.x1.mnfet[id]"].tolist() == [1e-6, 3e-6]
    assert found["v(v-sweep)"].tolist() == [0.0, 0.1]


def test_missing_and_garbled_raw_files(tmp_path):
    with pytest.raises(SpiceError, match="no raw file"):
        spice.read_raw(tmp_path / "none.raw")
    text = tmp_path / "text.raw"
    text.write_text("Title: ascii\nValues:\n 0 1\n")
    rows = [[0.0, 1e-6, 2e-5], [0.1, 3e-6, 4e-5]]
    cases = [
        (text, "not a binary raw file"),
        (raw(tmp_path / "short.raw", rows, points=3), "bytes of data for 3 points"),
        (raw(tmp_path / "names.raw", rows, count=4), "3 variable names for 4 variables"),
        (raw(tmp_path / "complex.raw", rows, flags="complex"), "complex"),
    ]
    headless = tmp_path / "headless.raw"
    headless.write_bytes(b"Title: x\nVariables:\nBinary:\n")
    cases.append((headless, "counts"))
    for path, why in cases:
        with pytest.raises(SpiceError, match=why):
            spice.read_raw(path)


def test_failed_run_raises(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run("* broken deck\nX1 a b nosuchsubcircuit\n.control\nop\n.endc\n.end\n", tmp_path / "run")
    assert (tmp_path / "run/ngspice.log").is_file()


# PRINTED SCALARS
def test_printed_scalars_by_lower_case_name():
    text = "Circuit: * deck\nVBL_v = 7.368008e-01\ngm_ratio = 3.624626e+00\nIndex   vb_v   gm_us\n0\t7.3e-01\t2.0e+02\n"
    assert spice.printed(text) == {"vbl_v": pytest.approx(0.7368008), "gm_ratio": pytest.approx(3.624626)}


def test_printed_leaves_out_what_is_not_a_number():
    text = "gm_ratio = nan-ish\nsupply_ua = \nerror = vector not found\nok = -1.5e-3 extra\n"
    assert spice.printed(text) == {}
