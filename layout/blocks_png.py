# weyref drawn blocks picture

import re

import pya


def ports(name):
    text = open(f"spice/{name}.spice").read()
    return re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I).group(1).split()

# Read each drawn block into one layout, in top-aligned rows about 650 um wide
names = blocks.split()
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("weyref_blocks")
label = layout.layer(255, 0)
gap = 45.0
x = 0.0
y = 0.0
row_height = 0.0
for name in names:
    source = pya.Layout()
    source.read(f"build/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    if x > 0 and x + box.width() > 650.0:
        x = 0.0
        y -= row_height + 2 * gap
        row_height = 0.0
    row_height = max(row_height, box.height())
    shift = pya.DTrans(x - box.left, y - box.top)
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))

    # Copy the port labels of the block's top cell onto the picture's own layer
    named = set(ports(name))
    for index in source.layer_indexes():
        for shape in source.top_cell().shapes(index).each():
            if shape.is_text() and shape.text_string in named:
                named.discard(shape.text_string)
                top.shapes(label).insert(pya.DText(shape.text_string, shift * shape.dtext.trans))
    area = box.width() * box.height()
    top.shapes(label).insert(pya.DText(f"{name} {box.width():.0f} x {box.height():.0f} um", x, y + 12.0))
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {area:.0f} um2")
    x += box.width() + gap

# Draw a 50 um scale bar under the last row
y -= row_height + gap
top.shapes(label).insert(pya.DBox(0.0, y, 50.0, y + 3.0))
top.shapes(label).insert(pya.DText("50 um", 0.0, y - 10.0))

# Show the drawn layers and the port labels, on white
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "8")
view.set_config("text-font", "1")
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().cell("weyref_blocks").cell_index(), index)
view.add_missing_layers()
view.max_hier()
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (255, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    if (props.source_layer, props.source_datatype) == (255, 0):
        props.fill_color = 0x000000
        props.frame_color = 0x000000
    view.set_layer_properties(layer, props)
    layer.next()

# Write the picture
print(f"writing {png}")
view.zoom_fit()
view.save_image(png, 1400, 900)
