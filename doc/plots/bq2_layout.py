# =============================================================================
# bq2_layout.py      picture of the drawn closed-loop biquad
# =============================================================================
# Run from the project's root after `make layout`:
#   klayout -zz -r doc/plots/bq2_layout.py

import os

import klayout.lay as lay

GDS    = "build/layout/dg_bq2.gds"
PNG    = "doc/plots/bq2_layout.png"
TOP    = "dg_bq2"
WIDTH  = 1400
HEIGHT = 600
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}    # kit text and marker layers

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# only drawn shapes
props = view.begin_layers()
while not props.at_end():
    node = props.current()
    visible = node.source_layer >= 0 and node.source_datatype == 0
    node.visible = visible and (node.source_layer, node.source_datatype) not in HIDDEN
    props.next()

cellview = view.active_cellview()
cellview.cell = cellview.layout().cell(TOP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
