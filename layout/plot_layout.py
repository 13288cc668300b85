# Renders build/gds/{cell}.gds to doc/{cell}.png for the datasheet.

import argparse
import glob
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_FOLDER = os.path.join(ROOT, "build", "gds")
DOC_FOLDER = os.path.join(ROOT, "doc")
SCRIPT = "layout/plot_layout.py"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

LONG_SIDE = 800
MARGIN = 0.03
TITLE_BAND = 34
SCALE_BAND = 26
OVERSAMPLING = 3

# floorplan layers and pin labels
SHOWN = {(65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]

# pins closer than this in pixels share one label
CROWD_X = 40
CROWD_Y = 14

# The kit's sparse met4 stipple vanishes on black at this scale, so met4 gets a dotted fill
# in its own colour to show the buses.
DOTTED = {(71, 20)}


def default_cells():
    cells = []
    for path in sorted(glob.glob(os.path.join(GDS_FOLDER, "*.gds"))):
        name = os.path.splitext(os.path.basename(path))[0]
        if "test_" not in name and "dev" not in name:
            cells.append(name)
    return cells


def top_cell(layout, name):
    for cell in layout.top_cells():
        if cell.name == name:
            return cell
    return layout.top_cells()[0]


def pin_labels(layout, cell):
    labels = []
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.dtext.transformed(shapes.dtrans())
                labels.append((text.x, text.y, text.string))
            shapes.next()
    return labels


def group_labels(labels, scale):
    groups = []
    for x, y, name in sorted(labels, key=lambda label: (-label[1], label[0])):
        for group in groups:
            last_x, last_y, _ = group[-1]
            if abs(x - last_x) <= CROWD_X * scale and abs(y - last_y) <= CROWD_Y * scale:
                group.append((x, y, name))
                break
        else:
            groups.append([(x, y, name)])
    merged = []
    for group in groups:
        x = sum(member[0] for member in group) / len(group)
        y = sum(member[1] for member in group) / len(group)
        merged.append((x, y, " ".join(member[2] for member in group)))
    return merged


def marker(view, x0, y0, x1, y1, text, xalign, yalign):
    annotation = lay.Annotation()
    annotation.p1 = db.DPoint(x0, y0)
    annotation.p2 = db.DPoint(x1, y1)
    annotation.style = lay.Annotation.StyleLine
    annotation.outline = lay.Annotation.OutlineDiag
    annotation.main_position = lay.Annotation.PositionP1
    annotation.main_xalign = xalign
    annotation.main_yalign = yalign
    annotation.fmt = text
    view.insert_annotation(annotation)


def add_text_chunks(png, entries):
    # tEXt chunks go straight after IHDR, which always ends at byte 33
    chunks = b""
    for key, value in entries.items():
        data = key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    return png[:33] + chunks + png[33:]


def render(name):
    gds = os.path.join(GDS_FOLDER, name + ".gds")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    cell_view = view.active_cellview()
    cell = top_cell(cell_view.layout(), name)
    cell_view.cell = cell
    view.load_layer_props(LYP)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = source in SHOWN
        if source in DOTTED:
            properties.dither_pattern = 2
        layers.next()

    # grid dots off, its ruler stays as the scale bar
    view.set_config("background-color", "#000000")
    view.set_config("grid-style1", "invisible")
    view.set_config("grid-style2", "invisible")
    view.set_config("grid-show-ruler", "true")
    view.set_config("ruler-color", "#ffffff")
    view.set_config("ruler-halo", "true")
    view.set_config("text-visible", "false")
    view.set_config("default-font-size", "1")

    # picture size, with a title band above the cell and room for the scale bar below
    box = cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    framed = box.enlarged(margin, margin)
    bands = TITLE_BAND + SCALE_BAND
    if framed.width() >= framed.height():
        scale = framed.width() / LONG_SIDE
    else:
        scale = framed.height() / (LONG_SIDE - bands)
    width = round(framed.width() / scale)
    height = round(framed.height() / scale) + bands
    bottom = framed.bottom - SCALE_BAND * scale
    window = db.DBox(framed.left, bottom, framed.left + width * scale, bottom + height * scale)

    # Caption and pin names are rulers, because the view draws layout texts in layer colours
    # and on top of each other where pins crowd. The view ignores the alignment of a
    # zero-length ruler, so every pin gets a one-pixel stub away from its name.
    rule_y = framed.top + TITLE_BAND * scale * 0.25
    caption = f"{cell.name}   {box.width():.2f} µm x {box.height():.2f} µm"
    marker(view, box.left, rule_y, box.right, rule_y, caption, lay.Annotation.AlignLeft, lay.Annotation.AlignBottom)
    for x, y, text in group_labels(pin_labels(cell_view.layout(), cell), scale):
        if x < box.center().x:
            marker(view, x, y, x - scale, y, text, lay.Annotation.AlignLeft, lay.Annotation.AlignCenter)
        else:
            marker(view, x, y, x + scale, y, text, lay.Annotation.AlignRight, lay.Annotation.AlignCenter)

    pixels = view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, window)
    png = add_text_chunks(bytes(pixels.to_png_data()), {
        "Title": f"{cell.name} layout",
        "Software": SCRIPT,
        "Source": os.path.relpath(gds, ROOT),
    })
    os.makedirs(DOC_FOLDER, exist_ok=True)
    path = os.path.join(DOC_FOLDER, name + ".png")
    with open(path, "wb") as handle:
        handle.write(png)
    return path, width, height


def main():
    parser = argparse.ArgumentParser(description="Render cells from build/gds to doc/{cell}.png.")
    parser.add_argument("cells", nargs="*", help="cell names, default every drawn block")
    arguments = parser.parse_args()

    cells = arguments.cells or default_cells()
    missing = [name for name in cells if not os.path.exists(os.path.join(GDS_FOLDER, name + ".gds"))]
    if not cells or missing:
        sys.exit(f"no GDS for {' '.join(missing) or 'any cell'} in build/gds, run layout/draw_core.py first")
    for name in cells:
        path, width, height = render(name)
        print(f"{os.path.relpath(path, ROOT)}  {width} x {height} px  {os.path.getsize(path) / 1024:.0f} KB")


if __name__ == "__main__":
    main()
