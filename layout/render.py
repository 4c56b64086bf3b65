# Picture of the drawn bank for doc/bank_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("nwell", 64, 20, "#d0d0a0"),
    ("diffusion", 65, 20, "#40a040"),
    ("tap", 65, 44, "#80c080"),
    ("poly", 66, 20, "#c04040"),
    ("local interconnect", 67, 20, "#b080d0"),
    ("metal1", 68, 20, "#4060e0"),
    ("metal2", 69, 20, "#e060c0"),
    ("metal3", 70, 20, "#40c0c0"),
    ("mim", 89, 44, "#f0a030"),
    ("metal4", 71, 20, "#909090"),
]


def render(gds, png, width=320):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, False)
    cell = view.cellview(index).layout().top_cell()
    if cell is None or cell.name != "bank":
        raise SystemExit(f"render: {gds} has no top cell bank")

    # solid, half-transparent fills keep the file small
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # keep the drawing's aspect ratio
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    print(f"render: {cell.name} {box.width():.1f} x {box.height():.1f} um -> {width} x {height} px")
    view.save_image(png, width, height)
    print(f"render: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
