# Core layout picture

import argparse
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#6060ff", "nwell"),
    ((65, 20), "#30c030", "diff"),
    ((65, 44), "#208020", "tap"),
    ((66, 20), "#ff3030", "poly"),
    ((86, 20), "#c08040", "rpm"),
    ((68, 20), "#4080ff", "met1"),
    ((69, 20), "#ff40ff", "met2"),
    ((70, 20), "#00c0c0", "met3"),
    ((71, 20), "#ffb000", "met4"),
    ((89, 44), "#a0a0a0", "capm"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # Place both cells side by side
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in ("vi", "hbridge"):
        source = db.Layout()
        source.read(str(Path(args.gds) / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
        print(f"{name}: {box.width():.0f} x {box.height():.0f} um")

    with tempfile.TemporaryDirectory() as folder:
        path = str(Path(folder) / "core.gds")
        layout.write(path)

        # Draw the chosen layers only, with solid fill
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(path, True)
        view.clear_layers()
        for (number, datatype), colour, name in LAYERS:
            props = lay.LayerPropertiesNode()
            props.source = f"{number}/{datatype}@1"
            props.fill_color = int(colour[1:], 16)
            props.frame_color = int(colour[1:], 16)
            props.dither_pattern = 0
            props.transparent = True
            props.name = name
            view.insert_layer(view.end_layers(), props)
        view.max_hier()
        view.zoom_fit()
        height = int(args.width * top.dbbox().height() / top.dbbox().width())
        view.save_image(args.out, args.width, height)
    print(f"picture written to {args.out}")


if __name__ == "__main__":
    main()
