"""Primitive command line"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import capbank, devices, kit, primitives
from .devices import DeviceError

PROGRAM = "cunning"
GENERATOR = Path(__file__).resolve().parent / "generate.py"
RINGS = ("ptap", "ntap")
KIND = {"ptap": "nmos", "ntap": "pmos"}


class BadInput(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """An argument error is one line and exit code 2."""

    def error(self, message):
        raise BadInput(message)


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive length in um")
    return value


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def parser():
    top = Parser(
        prog=PROGRAM,
        description="Draw a layout primitive for IHP SG13G2 as GDS and a SPICE subcircuit.",
        epilog="Every argument is checked before anything is drawn, and a bad one gives one line on standard error "
               "and exit code 2. KLayout draws the cell into a temporary folder and prints to standard error. "
               "The GDS and the SPICE are written out only when drawing and the contact check succeeded, "
               "else the exit code is 1 and no file is left. Missing folders of -o and --spice are created.",
    )
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    def outputs(sub):
        sub.add_argument("-o", dest="output", metavar="PATH",
                         help="GDS file, its folder created when missing (default: standard output when redirected, else build/NAME.gds)")
        sub.add_argument("--spice", metavar="PATH", help="SPICE subcircuit file (default: beside the GDS, or build/NAME.spice)")
        sub.add_argument("--name", help="cell name (default from the arguments, such as mirror_1x4)")

    sub = commands.add_parser("mirror", help="current mirror of unit devices in a pattern, in a tap ring")
    sub.add_argument("--ratio", required=True,
                     help=f"input units to output units, such as 1:4, each side 1 to {primitives.RATIO_UNITS}")
    sub.add_argument("--w", type=number, required=True, help="width of one unit device, um")
    sub.add_argument("--l", type=number, required=True, help="length, um")
    sub.add_argument("--pattern", default="ABBA", help="ABBA, BAAB, ABAB or AB (A input, B output)")
    sub.add_argument("--dummies", action="store_true", help="a dummy device at each end of the row")
    sub.add_argument("--ring", default="ptap", help="ptap (NMOS mirror on vss) or ntap (PMOS mirror on vdd)")
    outputs(sub)

    sub = commands.add_parser("pair", help="differential pair of single-finger devices, in a tap ring")
    sub.add_argument("--w", type=number, required=True, help="width of one finger, um; each side has FINGERS of them")
    sub.add_argument("--l", type=number, required=True, help="length, um")
    sub.add_argument("--fingers", type=whole, required=True, help="fingers on each side")
    sub.add_argument("--centroid", action="store_true", help="common centroid (ABBA repeated); else ABAB")
    sub.add_argument("--dummies", action="store_true", help="a dummy device at each end of the row")
    sub.add_argument("--ring", default="ptap", help="ptap (NMOS pair) or ntap (PMOS pair)")
    outputs(sub)

    sub = commands.add_parser("idac", help="binary-weighted NMOS current DAC of unit sources, with its reference diode")
    sub.add_argument("--bits", type=whole, required=True, help=f"bit width, 1 to {primitives.DAC_BITS}")
    sub.add_argument("--unit-w", type=number, required=True, help="width of one unit source, um")
    sub.add_argument("--unit-l", type=number, required=True, help="length of one unit source, um")
    sub.add_argument("--switch-w", type=number, default=0.5, help="width of each unit's switch, um (default 0.5)")
    sub.add_argument("--switch-l", type=number, default=0.13, help="length of each unit's switch, um (default 0.13)")
    outputs(sub)

    sub = commands.add_parser("capbank", help="bank of unit cap_cmim, one top plate each, one bottom plate")
    sub.add_argument("--unit", required=True, help="unit width x length in um, such as 20x20")
    sub.add_argument("--count", type=whole, required=True, help=f"units, {capbank.COUNT_RANGE[0]} to {capbank.COUNT_RANGE[1]}")
    outputs(sub)
    return top


def size_name(value):
    return f"{value:g}".replace(".", "p")


def checked_spec(args):
    """The generator's spec, after every check that can be made before drawing."""
    spec = {"command": args.command}
    if args.command in ("mirror", "pair"):
        if args.ring not in RINGS:
            raise DeviceError(f"unknown ring {args.ring!r}; known: {', '.join(RINGS)}")
        devices.check_size(KIND[args.ring], args.w, args.l)
        spec.update(ring=args.ring, w=args.w, l=args.l, dummies=args.dummies)
    if args.command == "mirror":
        order = primitives.mirror_order(args.ratio, args.pattern)
        a_units, b_units = primitives.parse_ratio(args.ratio)
        spec.update(ratio=args.ratio, pattern=args.pattern, name=f"mirror_{a_units}x{b_units}", units=len(order))
    elif args.command == "pair":
        primitives.pair_order(args.fingers, args.centroid)
        spec.update(fingers=args.fingers, centroid=args.centroid, name=f"pair_w{size_name(args.w)}_f{args.fingers}")
    elif args.command == "idac":
        primitives.dac_order(args.bits)
        for w, l in ((args.unit_w, args.unit_l), (args.switch_w, args.switch_l)):
            devices.check_size("nmos", w, l)
        spec.update(bits=args.bits, unit_w=args.unit_w, unit_l=args.unit_l, switch_w=args.switch_w,
                    switch_l=args.switch_l, name=f"idac_{args.bits}b")
    elif args.command == "capbank":
        w, l = capbank.parse_unit(args.unit)
        capbank.check_count(args.count)
        spec.update(unit_w=w, unit_l=l, count=args.count, name=f"capbank_{args.count}")
    if args.name:
        if not args.name.isidentifier():
            raise DeviceError(f"cell name {args.name!r} is not a plain name")
        spec["name"] = args.name
    return spec


def destinations(args, name):
    """GDS path or None for standard output, and the SPICE path."""
    if args.output:
        gds = Path(args.output)
    elif not sys.stdout.isatty():
        gds = None
    else:
        gds = Path("build") / f"{name}.gds"
    if args.spice:
        netlist = Path(args.spice)
    elif gds is not None:
        netlist = gds.with_suffix(".spice")
    else:
        netlist = Path("build") / f"{name}.spice"
    return gds, netlist


def missing_folders(folder):
    """Folders from the outermost missing one down to folder."""
    missing = []
    while not folder.exists() and folder != folder.parent:
        missing.append(folder)
        folder = folder.parent
    return missing[::-1]


def write_out(pairs):
    """Copy each source beside its target under a temporary name, then rename all; on failure leave nothing."""
    pairs = [(source, target) for source, target in pairs if target is not None]
    made_folders, staged, placed = [], [], []
    try:
        # Stage every file beside its target
        for source, target in pairs:
            if target.is_dir():
                raise IsADirectoryError(f"{target} is a folder, not a file")
            made_folders += missing_folders(target.parent)
            target.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(prefix=f".{target.name}.", suffix=".part", dir=target.parent)
            os.close(handle)
            staged.append((Path(name), target))
            shutil.copyfile(source, name)

        # Rename only when every file is staged
        for partial, target in staged:
            partial.replace(target)
            placed.append(target)
    except OSError:
        for partial, _ in staged:
            partial.unlink(missing_ok=True)
        for target in placed:
            target.unlink(missing_ok=True)
        for folder in reversed(made_folders):
            try:
                folder.rmdir()
            except OSError:
                pass
        raise


def generate(spec, gds, netlist):
    """Draw in a temporary folder, then copy out; nothing is written on failure."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH")
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    with tempfile.TemporaryDirectory(prefix="cunning-") as folder:
        folder = Path(folder)
        (folder / "spec.json").write_text(json.dumps(spec))
        command = [klayout, "-zz", "-r", str(GENERATOR), "-rd", f"spec={folder / 'spec.json'}",
                   "-rd", f"gds={folder / 'cell.gds'}", "-rd", f"spice={folder / 'cell.spice'}"]
        result = subprocess.run(command, env=environment, stdout=sys.stderr, stderr=sys.stderr, stdin=subprocess.DEVNULL)
        made = folder / "cell.gds", folder / "cell.spice"
        if result.returncode != 0 or not all(path.is_file() and path.stat().st_size for path in made):
            raise RuntimeError(f"KLayout did not draw {spec['name']} (exit {result.returncode}); see its lines above")
        write_out([(made[0], gds), (made[1], netlist)])
        if gds is None:
            sys.stdout.buffer.write(made[0].read_bytes())
            sys.stdout.flush()


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        spec = checked_spec(args)
        gds, netlist = destinations(args, spec["name"])
    except (BadInput, DeviceError, kit.KitError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2
    try:
        generate(spec, gds, netlist)
    except (RuntimeError, OSError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    print(f"{spec['name']}: GDS to {gds if gds else 'standard output'}, SPICE to {netlist}", file=sys.stderr)
    return 0
