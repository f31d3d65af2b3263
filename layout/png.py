# ==============================================================================
# png.py -- picture of a GDS with the kit's layer colours
# ==============================================================================
# $PYTHON_EXE layout/png.py build/layout/core.gds doc/layout-core.png
# Hides texts and the contact and Vmim cuts, so the picture shows the plates,
# devices and wires; its height follows the layout's aspect.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
hidden = {(63, 0), (51, 0), (52, 0), (129, 0), (6, 0), (40, 0), (128, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) not in hidden and node.source_layer >= 0
    it.next()
view.set_config('background-color', '#ffffff')
view.set_config('text-visible', 'false')
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1200, max(200, int(1200 * box.height() / box.width()) + 60))
