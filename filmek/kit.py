import dataclasses
import os
from pathlib import Path

KITS = ("sky130A",)


# DEVICE KINDS
@dataclasses.dataclass(frozen=True)
class Kind:
    model: str
    terminals: tuple  # in the model's order
    family: str  # mos, res or mim
    least: tuple  # w, l of one unit, um
    greatest: tuple = None  # w, l of one unit, um
    width: float = None  # the model's only width, so it takes no w
    grid: float = None  # w and l are whole multiples of this, um
    generator: str = None  # parameters of the gencell for one unit, after w and l
    rank: int = None  # row order in the tiler, top down; a kind without one is not tiled
    dummies: bool = False  # one dummy unit at each end of a row
    series: bool = False  # units of one device in series, else in parallel

    @property
    def gencell(self):
        return f"sky130::{self.model}"


# The ring of a MOS unit is set 0.02 um further out than the generator's own, so that the HVNTM of two nfets on
# either side of one shared ring bar is 0.72 um apart (hvntm.2).
TO_GUARD = 0.545
MOS_GENERATOR = f"nf 1 m 1 topc 1 botc 0 guard 1 viagl 100 viagr 100 set_x_to_guard {TO_GUARD}"

KINDS = {
    "nfet": Kind("sky130_fd_pr__nfet_g5v0d10v5", ("d", "g", "s", "b"), "mos", (0.42, 0.5),
                 grid=0.01, generator=MOS_GENERATOR, rank=1, dummies=True),
    "pfet": Kind("sky130_fd_pr__pfet_g5v0d10v5", ("d", "g", "s", "b"), "mos", (0.42, 0.5),
                 grid=0.01, generator=MOS_GENERATOR, rank=0, dummies=True),
    "res": Kind("sky130_fd_pr__res_xhigh_po_0p35", ("r0", "r1", "sub"), "res", (0.35, 0.5),
                width=0.35, generator="nx 1 m 1 guard 1 viagl 100 viagr 100", rank=2, series=True),
    # c0 is the top plate, c1 the metal 3 bottom plate
    "cap": Kind("sky130_fd_pr__cap_mim_m3_1", ("c0", "c1"), "mim", (2.0, 2.0), greatest=(30.0, 30.0)),
}


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name=None, root=None):
        self.name = name or os.environ.get("PDK", "sky130A")
        if self.name not in KITS:
            raise KitError(f"kit {self.name!r} is not supported; FILMEK knows {', '.join(KITS)}")
        self.root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        if not (self.root / self.name).is_dir():
            raise KitError(f"kit {self.name} is not installed under {self.root}")

    @property
    def models(self):
        return self.root / self.name / "libs.tech/combined/sky130.lib.spice"

    @property
    def magicrc(self):
        return self.root / self.name / "libs.tech/magic" / f"{self.name}.magicrc"

    def device(self, kind):
        if kind not in KINDS:
            raise KitError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")
        return KINDS[kind].model
