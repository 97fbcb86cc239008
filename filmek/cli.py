import argparse
import sys
from pathlib import Path

from . import design, luts, mismatch, netlist, passives, report, size, spice
from .kit import KitError, Kit

CELLS = ("conveyor", "ota")
SIZES = "designs/memcap/sizes.toml"
TARGETS = "designs/memcap/targets.toml"


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="filmek")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--kit", default=None, help="kit name under PDK_ROOT (default: $PDK or sky130A)")
    verbs = parser.add_subparsers(dest="verb", required=True)
    made = verbs.add_parser("netlist", help="write cells/CELL.spice from the sizes")
    made.add_argument("--out", default="cells")
    made.add_argument("cells", nargs="*", default=list(CELLS))
    listed = verbs.add_parser("devices", help="write doc/CELL_devices.md, the device table, from the sizes")
    listed.add_argument("--out", default="doc")
    listed.add_argument("cells", nargs="*", default=list(CELLS))
    tiled = verbs.add_parser("tile", help="write build/tcl/CELL.tcl and run Magic to build/gds/CELL.gds")
    tiled.add_argument("--out", default="build")
    tiled.add_argument("cells", nargs="*", default=list(CELLS))
    tabulated = verbs.add_parser("luts", help="run ngspice over the devices, corners and temperatures into build/luts")
    tabulated.add_argument("--out", default="build/luts")
    tabulated.add_argument("-j", "--jobs", type=int, default=None, help="runs at a time (default: the cores this process may use)")
    tabulated.add_argument("--small", action="store_true", help="the coarse grid of the unit-test table")
    tabulated.add_argument("--devices", nargs="+", default=list(luts.DEVICES))
    tabulated.add_argument("--corners", nargs="+", default=list(luts.CORNERS), choices=luts.CORNERS)
    tabulated.add_argument("--temperatures", nargs="+", type=float, default=list(luts.TEMPERATURES))
    fitted = verbs.add_parser("mismatch", help="fit the Pelgrom coefficients from the kit's mismatch sections into build/luts")
    fitted.add_argument("--out", default="build/luts")
    fitted.add_argument("-j", "--jobs", type=int, default=2)
    sized = verbs.add_parser("size", help="size the OTA and the conveyor from the tables into OUT/sizes.toml and OUT/predicted.csv")
    sized.add_argument("--targets", default=TARGETS)
    sized.add_argument("--tables", default="build/luts")
    sized.add_argument("--out", default="build/filmek")
    args = parser.parse_args(argv)
    try:
        kit = Kit(args.kit)
        if args.verb == "luts":
            command = "filmek " + " ".join(sys.argv[1:] if argv is None else argv)
            grid = luts.SMALL if args.small else luts.FULL
            luts.build(kit, args.out, args.devices, args.corners, args.temperatures, grid, args.jobs, command)
            if not args.small:
                print(passives.build(kit, args.out, args.corners, args.temperatures, args.jobs))
            return 0
        if args.verb == "mismatch":
            print(mismatch.build(kit, args.out, args.jobs))
            return 0
        if args.verb == "size":
            targets = size.load_targets(args.targets)
            tables = luts.Tables(args.tables, kit)
            fitted = mismatch.load(Path(args.tables) / "mismatch.toml")
            resistors = passives.Resistors(Path(args.tables) / passives.FILE)
            result = size.size(targets, tables, resistors, fitted, log=lambda line: print(f"filmek size: {line}", flush=True))
            for path in size.write(targets, result, args.out, args.targets):
                print(path)
            return 0
        for cell in args.cells:
            sizes = design.load(args.sizes, cell)
            if args.verb == "netlist":
                print(_write(Path(args.out) / f"{cell}.spice", netlist.subcircuit(sizes, kit)))
            elif args.verb == "devices":
                print(_write(Path(args.out) / f"{cell}_devices.md", report.device_table(sizes, kit)))
            else:
                from . import tile
                print(tile.build(sizes, args.out, kit))
    except (KitError, design.SizesError, luts.LutError, mismatch.MismatchError, size.SizeError, spice.SpiceError,
            passives.PassivesError) as error:
        print(f"filmek: {error}", file=sys.stderr)
        return 2
    return 0
