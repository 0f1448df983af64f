# ------------------------------------------------------------------------------
# plot_core.py: PNG of the drawn reference core
# ------------------------------------------------------------------------------
# klayout -zz -r layout/plot_core.py -rd gds=build/extracted/ref_core.gds -rd png=doc/ref_core.png
import os

import pya

# ---- Layers shown (GDS layer/datatype, colour, stipple)
LAYERS = [
    ("nwell", "64/20", 0xb8b8f0, 0),
    ("diff",  "65/20", 0x30a030, 0),
    ("tap",   "65/44", 0x90c890, 0),
    ("poly",  "66/20", 0xd03030, 0),
    ("li1",   "67/20", 0xa070e0, 0),
    ("met1",  "68/20", 0x3070ff, 0),
    ("via",   "68/44", 0x202020, 0),
    ("met2",  "69/20", 0xff9000, 0),
]
WIDTH = 1200
OVERVIEW_HEIGHT = 150
ZOOM = pya.DBox(-1.0, -1.0, 74.0, 27.5)      # the PNP array and the row's left end, um
ZOOM_HEIGHT = int(WIDTH * ZOOM.height() / ZOOM.width())

# ---- Read and check the input
# KLayout leaves a missing -rd variable undefined and writes a blank picture of an empty layout.
for variable in ("gds", "png"):
    if variable not in globals():
        raise RuntimeError(f"plot_core.py: -rd {variable}=... is missing")

layout = pya.Layout(True)
layout.read(gds)
if layout.cells() == 0:
    raise RuntimeError(f"plot_core.py: {gds} holds no cell")
top = layout.top_cell()
shown = [layout.find_layer(*[int(n) for n in source.split("/")]) for _, source, _, _ in LAYERS]
if not any(index is not None and not top.bbox_per_layer(index).empty() for index in shown):
    raise RuntimeError(f"plot_core.py: {top.name} in {gds} has no shape on the layers shown")

# Kit cells carry dimension notes as text; only the top cell's port names are shown.
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for layer in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(layer).each(pya.Shapes.STexts)]
        for shape in texts:
            cell.shapes(layer).erase(shape)

view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()
for name, source, colour, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
text_node = pya.LayerPropertiesNode()
text_node.source = "68/5"
text_node.frame_color = 0x000000
view.insert_layer(view.end_layers(), text_node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "false")
view.set_config("default-text-size", "1.5")

# ---- Render: the whole core above, the array and the row's left end below
view.zoom_fit()
overview = view.get_pixels(WIDTH, OVERVIEW_HEIGHT)
view.zoom_box(ZOOM)
zoom = view.get_pixels(WIDTH, ZOOM_HEIGHT)

image = pya.PixelBuffer(WIDTH, OVERVIEW_HEIGHT + ZOOM_HEIGHT)
image.fill(0xffffffff)
for y in range(OVERVIEW_HEIGHT):
    for x in range(WIDTH):
        image.set_pixel(x, y, overview.pixel(x, y))
for y in range(ZOOM_HEIGHT):
    for x in range(WIDTH):
        image.set_pixel(x, OVERVIEW_HEIGHT + y, zoom.pixel(x, y))
# write_png fails silently (an unwritable path leaves no file), so the picture is written beside the
# target and moved into place only once it reads back as a PNG.
partial = png + ".partial"
if os.path.exists(partial):
    os.remove(partial)
image.write_png(partial)
if not os.path.isfile(partial) or open(partial, "rb").read(8) != b"\x89PNG\r\n\x1a\n":
    raise RuntimeError(f"plot_core.py: could not write {png}")
os.replace(partial, png)
