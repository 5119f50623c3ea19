import os
import pya

# run as: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/png.py

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# drawn layers only: active, poly and resistor poly, metal 1 to 5 with their vias, the MIM plate,
# top metal 1 and n-well
shown = {(1, 0), (5, 0), (128, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (31, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

# the frame follows the cell's outline, 1200 pixels along its longer side
box = view.cellview(0).layout().top_cell().dbbox()
scale = 1200.0 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
print(png, os.path.getsize(png), "bytes")
