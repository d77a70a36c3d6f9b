"""Layout picture for the documents"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from crumb import tech as kit

MOST_BYTES = 200_000


class PictureError(Exception):
    pass


def render(gds, png, width=1400, most_bytes=MOST_BYTES):
    """Draw the top cell of gds with the kit's layer colours into png; return its size in bytes."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise PictureError(f"{gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds} is not a readable GDS ({error})") from None
    if len(layout.top_cells()) != 1:
        raise PictureError(f"{gds} holds {len(layout.top_cells())} top cells, not one")
    box = layout.top_cells()[0].dbbox()
    if box.empty():
        raise PictureError(f"{gds} holds no shapes")
    lyp = kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise PictureError(f"{lyp} missing from the kit")

    # draw every level of the hierarchy, framed by the cell's box
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    if size > most_bytes:
        png.unlink()
        raise PictureError(f"{png} would be {size} bytes, more than {most_bytes}; give a smaller --width")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crumb.picture", description="render a layout to PNG")
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=1400, help="width in pixels (default 1400)")
    args = parser.parse_args(argv)
    try:
        size = render(args.gds, args.png, args.width)
    except (PictureError, kit.KitError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    print(f"picture: wrote {args.png} ({size} bytes) from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
