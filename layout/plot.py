import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("--out", required=True)
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2.0")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "false")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants and markers hide the devices, so only the drawn conductors are shown
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (66, 13), (68, 5), (69, 5), (70, 5)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

# room for the port names at the edges
box = view.active_cellview().cell.dbbox().enlarged(db.DVector(5, 3))
view.zoom_box(box)
height = int(args.width*box.height()/box.width())
view.save_image(args.out, args.width, height)
