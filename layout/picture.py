# Layout picture of a drawn cell
#
#     python3 layout/picture.py CELL.gds CELL.png [--upper]
#
# --upper adds Metal5, the MIM plates and TopMetal1, where the macro's wiring and straps run.

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((31, 0), "NWell", 0xb0b0b0, 1),
    ((1, 0), "Activ", 0x00c000, 1),
    ((5, 0), "GatPoly", 0xd00000, 1),
    ((128, 0), "PolyRes", 0xff8040, 1),
    ((8, 0), "Metal1", 0x3070ff, 5),
    ((10, 0), "Metal2", 0xe0c000, 5),
    ((30, 0), "Metal3", 0xc040c0, 5),
    ((50, 0), "Metal4", 0x20b0b0, 5),
]
UPPER = [
    ((67, 0), "Metal5", 0x806040, 5),
    ((36, 0), "MIM", 0xa0a0ff, 9),
    ((126, 0), "TopMetal1", 0x606060, 9),
]


def main(gds, png, upper=False, width=560):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.max_hier()

    # Draw a fixed, small set of layers
    for (layer, datatype), name, color, pattern in LAYERS + (UPPER if upper else []):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)

    # Frame the top cell with a small margin at its own aspect ratio
    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"picture: wrote {png} ({width} x {height} px)")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4) or sys.argv[3:] not in ([], ["--upper"]):
        sys.exit("usage: python3 layout/picture.py CELL.gds CELL.png [--upper]")
    main(sys.argv[1], sys.argv[2], upper=sys.argv[3:] == ["--upper"])
