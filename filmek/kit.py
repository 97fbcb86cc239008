import os
from pathlib import Path

KITS = ("sky130A",)

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "res": "sky130_fd_pr__res_xhigh_po_0p35",
}

# Least drawn sizes of the thick-oxide devices, um
LEAST = {"nfet": {"w": 0.42, "l": 0.5}, "pfet": {"w": 0.42, "l": 0.5}, "res": {"w": 0.35, "l": 0.5}}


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
        if kind not in DEVICES:
            raise KitError(f"device kind {kind!r} is not one of {', '.join(DEVICES)}")
        return DEVICES[kind]
