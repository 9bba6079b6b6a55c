# Layout picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


UNIT_COLOURS = {"Cf": 0xd62728, "C2": 0x1f77b4, "C1": 0x2ca02c, "dummy": 0x7f7f7f}


def read_units(path):
    units = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"render: cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 5 or words[0] not in UNIT_COLOURS:
            sys.exit(f"render: {path} line {number}: expected a role and four coordinates: {line!r}")
        try:
            units.append((words[0], *map(float, words[1:])))
        except ValueError:
            sys.exit(f"render: {path} line {number}: not a number: {line!r}")
    if not units:
        sys.exit(f"render: {path} holds no unit")
    return units


def colour_units(view, layout, cell, units):
    """Fill every unit's square on a layer of its own role, drawn above the kit's layers."""
    for number, role in enumerate(UNIT_COLOURS):
        layer = layout.layer(1000 + number, 0)
        for _, x1, y1, x2, y2 in (unit for unit in units if unit[0] == role):
            cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
        properties = lay.LayerPropertiesNode()
        properties.source = f"{1000 + number}/0@1"
        properties.name = role
        properties.fill_color = UNIT_COLOURS[role]
        properties.frame_color = UNIT_COLOURS[role]
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)


def picture_box(outline):
    """The cell with room for the pin names, most of it below for the south pins."""
    return db.DBox(outline.left - 4.0, outline.bottom - 7.0, outline.right + 5.0, outline.top + 1.0)


def edge_label(name, position, outline, margin=0.6, size=1.2):
    """A pin name just outside the edge that the pin lies on, or None for a pin inside."""
    text = db.DText(name, db.DTrans(db.DTrans.R0, position.x, position.y))
    text.size = size
    if position.y - outline.bottom < 1.0:
        text.trans = db.DTrans(db.DTrans.R90, position.x + size / 3, outline.bottom - margin)
        text.halign, text.valign = db.HAlign.HAlignRight, db.VAlign.VAlignCenter
    elif position.x - outline.left < 1.0:
        text.trans = db.DTrans(db.DTrans.R0, outline.left - margin, position.y)
        text.halign, text.valign = db.HAlign.HAlignRight, db.VAlign.VAlignCenter
    elif outline.right - position.x < 1.0:
        text.trans = db.DTrans(db.DTrans.R0, outline.right + margin, position.y)
        text.halign, text.valign = db.HAlign.HAlignLeft, db.VAlign.VAlignCenter
    else:
        return None
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--cell", help="cell to show; default the one top cell")
    parser.add_argument("--units", help="unit map (role x1 y1 x2 y2 in um) to colour by role")
    args = parser.parse_args(argv)

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    properties = os.path.join(kit, "sg13g2.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"render: missing {path}")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView(True)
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

    # Replace the layout's text with the top cell's edge pins, set outside the outline
    pins = [(shape.text_string, shape.text_dpos) for layer in layout.layer_indexes()
            for shape in cell.shapes(layer).each() if shape.is_text()]
    for each in layout.each_cell():
        for layer in layout.layer_indexes():
            for shape in [shape for shape in each.shapes(layer).each() if shape.is_text()]:
                each.shapes(layer).erase(shape)
    outline = cell.dbbox()
    label_layer = layout.layer(1100, 0)
    for name, position in pins:
        label = edge_label(name, position, outline)
        if label is not None:
            cell.shapes(label_layer).insert(label)
    labels = lay.LayerPropertiesNode()
    labels.source = "1100/0@1"
    labels.name = "pins"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)
    view.set_config("default-text-size", "1.0")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")

    # Colour the units by role over the drawn layers
    if args.units:
        colour_units(view, layout, cell, read_units(args.units))
    view.max_hier()
    view.zoom_box(picture_box(cell.dbbox()))

    # Write the picture, its height from the cell's aspect ratio
    box = picture_box(cell.dbbox())
    if cell.dbbox().empty() or box.width() <= 0:
        sys.exit(f"render: cell {cell.name} is empty")
    height = max(100, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"render: {cell.name} {box.width():.2f} x {box.height():.2f} um -> {args.png}")


if __name__ == "__main__":
    main()
