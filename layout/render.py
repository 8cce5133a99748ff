# ==============================================================================
# render.py  PNG of the column layout, whole and zoomed
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT_PX = 1400
ZOOM_UM   = 27.0
GAP_PX    = 12
SHOWN     = {"nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing",
             "li1.drawing", "mcon.drawing", "met1.drawing", "via.drawing", "met2.drawing"}


def panel(view, box, height_px):
    width_px = max(1, round(height_px * box.width() / box.height()))
    return view.get_pixels_with_options(width_px, height_px, 1, 1, 0.0, box)


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # only the drawing layers, so the implants do not hide the devices
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.name.split(" ")[0] in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    whole = view.active_cellview().layout().top_cell().dbbox()
    zoom = db.DBox(whole.left, whole.bottom, whole.right, whole.bottom + ZOOM_UM)
    left = panel(view, whole, HEIGHT_PX)
    right = panel(view, zoom, HEIGHT_PX)

    # both panels side by side on white
    image = lay.PixelBuffer(left.width() + GAP_PX + right.width(), HEIGHT_PX)
    image.fill(0xffffffff)
    for y in range(HEIGHT_PX):
        for x in range(left.width()):
            image.set_pixel(x, y, left.pixel(x, y))
        for x in range(right.width()):
            image.set_pixel(left.width() + GAP_PX + x, y, right.pixel(x, y))
    image.write_png(png)


if __name__ == "__main__":
    main()
