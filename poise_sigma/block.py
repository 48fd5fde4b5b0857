"""A drawn cell together with the subcircuit written from the same parameters."""

import dataclasses
import sys
import tomllib
from pathlib import Path

import klayout.db as db


@dataclasses.dataclass
class Block:
    name: str
    cell: db.Cell
    ports: list
    netlist: str
    pins: dict = dataclasses.field(default_factory=dict)
    inner: db.DBox = None
    # A cell does not keep its layout alive, so the block holds it.
    layout: db.Layout = dataclasses.field(default=None, repr=False, compare=False)

    def write(self, folder):
        folder = Path(folder)
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        (folder / "spice").mkdir(parents=True, exist_ok=True)
        gds = folder / "gds" / f"{self.name}.gds"
        self.cell.write(str(gds))
        spice = folder / "spice" / f"{self.name}.spice"
        spice.write_text(self.netlist)
        return gds, spice


def generators():
    from . import guard, mos
    return {"device": mos.device, "input_pair": mos.input_pair, "cross_pair": mos.cross_pair,
            "guard_ring": guard.guard_ring}


def value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def points(arguments):
    """Parameter points from a TOML file of [[generator]] tables, or from 'generator key=value ...'."""
    if len(arguments) == 1 and arguments[0].endswith(".toml"):
        table = tomllib.loads(Path(arguments[0]).read_text())
        return [(kind, entry) for kind, entries in table.items() for entry in entries]
    kind, *pairs = arguments
    return [(kind, {key: value(text) for key, text in (pair.split("=", 1) for pair in pairs)})]


def main(arguments):
    """python -m poise_sigma.block device model=nfet_01v8 w=0.42 l=0.15 fingers=4 [--out build]"""
    folder = "build"
    if "--out" in arguments:
        where = arguments.index("--out")
        folder = arguments[where + 1]
        arguments = arguments[:where] + arguments[where + 2:]
    if not arguments:
        print(main.__doc__)
        return 2
    known = generators()
    for kind, parameters in points(arguments):
        if kind not in known:
            print(f"unknown generator {kind!r}; use one of {', '.join(known)}", file=sys.stderr)
            return 2
        layout = db.Layout()
        block = known[kind](layout, **parameters)
        gds, spice = block.write(folder)
        print(f"{block.name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
