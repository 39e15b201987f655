# ----------------------------------------------------------------------------
# png.py    Small PNG picture of a drawn block
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PIXELS = 900
LAYER_COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ============================================================================
# Layers shown
# ============================================================================

# Fill layers and text would hide the devices at this size.
SHOWN = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (6, 0),    # Cont
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (19, 0),   # Via1
    (29, 0),   # Via2
    (30, 0),   # Metal3
    (31, 0),   # NWell
    (14, 0),   # pSD
    (28, 0),   # SalBlock
    (44, 0),   # ThickGateOx
    (128, 0),  # PolyRes
}


def render(gds_path, png_path):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, int(WIDTH_PIXELS * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    if os.path.exists(LAYER_COLOURS):
        view.load_layer_props(LAYER_COLOURS)
    else:
        view.add_missing_layers()

    # hide what is not listed
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png_path, WIDTH_PIXELS, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: $PYTHON_EXE layout/png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
