"""PNGs of the drawn blocks through KLayout's viewer: the core alone, and the five blocks side by side.

Run with $PYTHON_EXE, which has the klayout module. The side-by-side picture is no top cell: the
blocks are only placed in a row for the eye, each with its name under it.
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ["foyrms_sqdiv", "foyrms_mirror", "foyrms_v2gen", "foyrms_lpf", "foyrms_pdown"]
CORE_PNG = ROOT / "doc/foyrms_sqdiv_layout.png"
BLOCKS_PNG = ROOT / "doc/foyrms_blocks_layout.png"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (32, 0), (14, 0), (36, 0), (126, 0), (63, 0)}
GAP = 20.0
HEIGHT = 900


def gds(name):
    path = ROOT / f"build/gds/{name}.gds"
    if not path.exists():
        sys.exit(f"{path.relative_to(ROOT)} is missing: run make layout first")
    return path


def side_by_side():
    """One layout holding every block, placed left to right on a common bottom edge, named on TEXT."""
    layout = db.Layout()
    layout.dbu = 0.001
    row = layout.create_cell("blocks")
    text = layout.layer(63, 0)
    x = 0.0
    for name in BLOCKS:
        part = db.Layout()
        part.read(str(gds(name)))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = db.DText(name, db.DTrans(x, -12.0))
        label.size = 8.0
        row.shapes(text).insert(label)
        x += box.width() + GAP
    return layout


def render(view, png, texts):
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # contacts, vias and markers clutter the picture at this scale
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN - ({(63, 0)} if not texts else set())
        view.set_layer_properties(layers, props)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.set_config("default-text-size", "10")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    box = view.cellview(0).layout().top_cell().dbbox()
    if texts:
        # room for the last block's name, which runs past its edge
        box = db.DBox(box.left, box.bottom, box.right + 60, box.top)
    width = round(HEIGHT * box.width() / box.height())
    height = HEIGHT
    if width > 2 * HEIGHT:
        width, height = 2 * HEIGHT, round(2 * HEIGHT * box.height() / box.width())
    view.zoom_box(box.enlarged(4, 4))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"{png.relative_to(ROOT)}: {width} x {height}, {png.stat().st_size // 1024} kB")


def main():
    if not LAYERS.exists():
        sys.exit(f"{LAYERS} is missing")

    core = lay.LayoutView()
    core.load_layout(str(gds("foyrms_sqdiv")), True)
    render(core, CORE_PNG, texts=False)

    blocks = lay.LayoutView()
    index = blocks.create_layout(True)
    blocks.cellview(index).layout().assign(side_by_side())
    blocks.select_cell(blocks.cellview(index).layout().cell("blocks").cell_index(), index)
    render(blocks, BLOCKS_PNG, texts=True)


if __name__ == "__main__":
    main()
