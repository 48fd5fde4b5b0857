"""A PNG of a built layout for the notes: python -m poise_sigma.picture GDS PNG [WIDTH]."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def picture(gds, png, width=1400):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(Path(gds).stem)
    if top is None:
        raise ValueError(f"{gds} holds no cell named {Path(gds).stem}")
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.03))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    picture(arguments[0], arguments[1], int(arguments[2]) if len(arguments) == 3 else 1400)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
