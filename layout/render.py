# Layout picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--cell", help="cell to show; default the one top cell")
    args = parser.parse_args(argv)

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    properties = os.path.join(kit, "sg13g2.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"render: missing {path}")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(index).layout()

    # Pick the top cell and show every level of it
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"render: no cell {args.cell} in {args.gds}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"render: {args.gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    view.cellview(index).cell = cell
    view.max_hier()
    view.zoom_fit()

    # Write the picture, its height from the cell's aspect ratio
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"render: cell {cell.name} is empty")
    height = max(100, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"render: {cell.name} {box.width():.2f} x {box.height():.2f} um -> {args.png}")


if __name__ == "__main__":
    main()
