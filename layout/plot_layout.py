import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    parser.add_argument("--width", type=int, default=1600, help="image width in pixels")
    parser.add_argument("--hide", default="189/4,7/21,111/0,28/0,44/0",
                        help="layers left out so that devices stay readable")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if args.cell:
        view.cellview(index).set_cell_name(args.cell)
    elif len(layout.top_cells()) != 1:
        sys.exit(f"{args.gds} has {len(layout.top_cells())} top cells; name one with --cell")
    view.load_layer_props(properties)

    hidden = {tuple(int(part) for part in item.split("/")) for item in args.hide.split(",") if item}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        iterator.next()

    view.max_hier()
    cell = view.cellview(index).cell
    bbox = cell.dbbox()
    margin = 0.03 * max(bbox.width(), bbox.height())
    target = bbox.enlarged(margin, margin)
    height = max(100, round(args.width * target.height() / target.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, target, False)

    print(f"{cell.name}: {bbox.width():.2f} x {bbox.height():.2f} um, image {args.png}")


if __name__ == "__main__":
    main()
