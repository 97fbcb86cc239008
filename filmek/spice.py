import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

# One thread a run: the runs themselves share the cores.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset filetype=binary\n"


class SpiceError(Exception):
    pass


def run(deck, folder, init=""):
    """Run one deck in batch mode in its own folder; the log is kept beside it as ngspice.log."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + init)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    # ngspice can exit 0 after a failed analysis, so its own error lines count too.
    failed = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        tail = "\n".join((failed or (done.stdout + done.stderr).splitlines())[-5:])
        raise SpiceError(f"ngspice failed in {folder} (exit {done.returncode}):\n{tail}")
    return done.stdout


def printed(text):
    """The scalars that a deck prints as "name = value" lines, by lower-case name."""
    return {name.lower(): float(number) for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def _bare(name):
    """A saved device parameter without the v( ) or i( ) that ngspice wraps round some of them."""
    wrapped = re.fullmatch(r"[vi]\((@.*)\)", name)
    return wrapped.group(1) if wrapped else name


def read_raw(path):
    """The vectors of a real binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [_bare(entry.split()[1].lower()) for entry in header[index + 1:] if entry.startswith(("\t", " ")) and len(entry.split()) >= 3]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: raw header without its variable and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path}: complex raw files are not read")
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
