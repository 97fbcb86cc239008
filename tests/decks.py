import shutil
import subprocess

from filmek import spice


def run(folder, bench, cells, parameters="", models="", init="", control="", timeout=120):
    """A bench as sign-off runs it: models and cells first, the deck's own lines after its title."""
    assert shutil.which("ngspice"), "ngspice is needed for the bench tests"
    body = bench.read_text().split("\n", 1)[1]
    deck = folder / "deck.sp"
    # The last .param wins, as in sign-off's runs.
    body = body.replace("\n.control\n", f"\n{parameters}\n.control\n{control}", 1)
    deck.write_text(f"* {bench.stem} under test\n{models}\n{cells}\n{body}")
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\n{init}\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return done, spice.printed(done.stdout)
