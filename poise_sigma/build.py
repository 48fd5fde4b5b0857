"""Build every layout and netlist of the project, or one primitive from parameters."""

import sys
import tomllib
from pathlib import Path

import klayout.db as db

from .blocks import comparator, converter, modulator, phases, retimer
from .primitives import GENERATORS

BLOCKS = {"comparator": comparator.comparator, "retimer": retimer.retimer, "modulator": modulator.modulator,
          "phase_first": phases.phase_first, "phase_delayed": phases.phase_delayed,
          "converter_stage": converter.stage_block, "converter": converter.converter}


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


def cells(arguments, folder):
    """Write primitives from parameters: 'device model=nfet_01v8 w=0.42 l=0.15 fingers=4' or a TOML file."""
    for kind, parameters in points(arguments):
        if kind not in GENERATORS:
            print(f"unknown generator {kind!r}; use one of {', '.join(GENERATORS)}", file=sys.stderr)
            return 2
        block = GENERATORS[kind](db.Layout(), **parameters)
        gds, spice = block.write(folder)
        print(f"{block.name}: {gds} {spice}")
    return 0


def main(arguments):
    """python -m poise_sigma.build [FOLDER] | --cell GENERATOR key=value ... [--out FOLDER]"""
    if arguments and arguments[0] == "--cell":
        arguments = arguments[1:]
        folder = "build"
        if "--out" in arguments:
            where = arguments.index("--out")
            folder = arguments[where + 1]
            arguments = arguments[:where] + arguments[where + 2:]
        if not arguments:
            print(main.__doc__, file=sys.stderr)
            return 2
        return cells(arguments, folder)

    folder = Path(arguments[0] if arguments else "build")
    for name, draw in BLOCKS.items():
        gds, spice = draw().write(folder)
        print(f"{name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
