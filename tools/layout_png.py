"""PNG of a drawn layout from its GDS, KLayout in batch, with the kit's layer colours.
$PYTHON_EXE tools/layout_png.py GDS PNG "caption" [width]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png, caption = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.set_config("text-lazy-rendering", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    cv = view.active_cellview()
    layout, top = cv.layout(), cv.cell
    box = top.dbbox()
    # the run that made the plot, written under the drawing
    li = layout.layer(235, 4)
    text = db.DText(caption, db.DTrans(box.left, box.bottom - 10))
    text.size = 6
    top.shapes(li).insert(text)
    view.add_missing_layers()
    view.zoom_box(box.enlarged(6, 14))
    height = int(width * (box.height() + 28) / (box.width() + 12))
    view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
