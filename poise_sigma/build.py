"""Build every layout and netlist of the project into one folder."""

import sys
from pathlib import Path

from . import comparator

BLOCKS = {"comparator": comparator.comparator}


def main(arguments):
    folder = Path(arguments[0] if arguments else "build")
    for name, draw in BLOCKS.items():
        gds, spice = draw().write(folder)
        print(f"{name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
