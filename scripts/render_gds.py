import argparse
import os
import struct
import sys
import tempfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from jurna.layout import layers as ly

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
MARGIN = 0.02  # of the larger cell side

STIPPLES = {
    "solid": "*",
    "left_hatch": """
        *...
        ...*
        ..*.
        .*..
    """,
    "right_hatch": """
        *...
        .*..
        ..*.
        ...*
    """,
    "wide_left_hatch": """
        *.......
        .......*
        ......*.
        .....*..
        ....*...
        ...*....
        ..*.....
        .*......
    """,
    "wide_right_hatch": """
        *.......
        .*......
        ..*.....
        ...*....
        ....*...
        .....*..
        ......*.
        .......*
    """,
    "hollow": ".",
}


@dataclass(frozen=True)
class Style:
    name: str
    spec: tuple
    colour: int
    stipple: str
    frame: int = None


# Listed in drawing order, wells first and metals last
STYLES = [
    Style("nwell", ly.NWELL, 0xf1e9cf, "solid", 0xc2ae74),
    Style("nsdm", ly.NSDM, 0xe9e9e9, "hollow", 0xd0d0d0),
    Style("psdm", ly.PSDM, 0xe9e9e9, "hollow", 0xd0d0d0),
    Style("diff", ly.DIFF, 0x7cc47c, "solid", 0x2e8e3e),
    Style("tap", ly.TAP, 0x6fb7c4, "solid", 0x1f6f8f),
    Style("poly", ly.POLY, 0xd0302c, "right_hatch"),
    Style("li1", ly.LI, 0x8a4fbf, "left_hatch"),
    Style("met1", ly.MET1, 0x2060d0, "wide_right_hatch"),
    Style("met2", ly.MET2, 0xe08a10, "wide_left_hatch"),
    Style("met3", ly.MET3, 0x30a0a0, "wide_right_hatch"),
    Style("capm", ly.CAPM, 0xb03080, "hollow"),
    Style("met4", ly.MET4, 0x606060, "left_hatch"),
]

VIEW_CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "text-visible": "false",
    "inst-visible": "false",
}


class RenderError(Exception):
    pass


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise RenderError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RenderError(f"{path}: cannot read GDS ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise RenderError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RenderError(f"{path}: {len(tops)} top cells ({names}), expected one")
    if tops[0].bbox().empty():
        raise RenderError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def text_chunk(keyword, text):
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def add_text(png, keyword, text):
    if not png.startswith(PNG_SIGNATURE):
        raise RenderError("KLayout did not write a PNG")

    # The note goes straight after IHDR, which is always 13 bytes long
    end_of_header = len(PNG_SIGNATURE) + 12 + 13
    return png[:end_of_header] + text_chunk(keyword, text) + png[end_of_header:]


def make_view(layout, top):
    view = klay.LayoutView()
    for name, value in VIEW_CONFIG.items():
        view.set_config(name, value)
    stipple_index = {name: view.add_stipple(name, pattern) for name, pattern in STIPPLES.items()}

    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.clear_layers()
    for style in STYLES:
        node = klay.LayerPropertiesNode()
        node.name = style.name
        node.source = f"{style.spec[0]}/{style.spec[1]}@{index + 1}"
        node.fill_color = style.colour
        node.frame_color = style.colour if style.frame is None else style.frame
        node.dither_pattern = stipple_index[style.stipple]
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    return view


def render(gds, png, width):
    layout, top = read_gds(gds)
    box = top.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))

    view = make_view(layout, top)
    view.zoom_box(box)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)

    # Render into a scratch file next to the target and rename it at the end,
    # so a failed run leaves no partial picture behind
    handle, scratch = tempfile.mkstemp(prefix=f".{png.stem}.", suffix=".png", dir=png.parent)
    os.close(handle)
    try:
        view.save_image_with_options(scratch, width, height, 1, 1, 1, box, False)
        data = Path(scratch).read_bytes()
        note = f"written by scripts/render_gds.py from {Path(gds).name} (cell {top.name})"
        Path(scratch).write_bytes(add_text(data, "Comment", note))
        os.replace(scratch, png)
    finally:
        if os.path.exists(scratch):
            os.unlink(scratch)
    view.destroy()
    return png, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="render_gds.py", description="Render group GDS cells into PNG pictures.")
    parser.add_argument("paths", nargs="+", metavar="PATH",
                        help="GDS and PNG, or several GDS files with --out-dir")
    parser.add_argument("--out-dir", help="write DIR/<name>.png for every GDS given")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels (default 1200)")
    args = parser.parse_args(argv)

    if args.out_dir:
        jobs = [(gds, Path(args.out_dir) / (Path(gds).stem + ".png")) for gds in args.paths]
    elif len(args.paths) == 2:
        jobs = [tuple(args.paths)]
    else:
        parser.error("give one GDS and one PNG, or --out-dir and the GDS files")
    if not 16 <= args.width <= 8000:
        parser.error("--width must be between 16 and 8000")

    try:
        # Check every input before the first picture is written
        for gds, _ in jobs:
            read_gds(gds)
        for gds, png in jobs:
            path, width, height = render(gds, png, args.width)
            print(f"{path}: {width} x {height} px, {path.stat().st_size / 1000:.1f} kB")
    except (RenderError, OSError, RuntimeError) as error:
        print(f"render_gds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
