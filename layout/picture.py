"""Picture of a built layout: python layout/picture.py LAYOUT.gds OUT.png (KLayout's Python, $PYTHON_EXE)."""

import os
import sys

import klayout.lay as lay

# diffusion, wells and implants drown the wiring at this scale, so only
# these layers (GDS layer/datatype) are shown
SHOWN = {
    (64, 18): "deep n-well",
    (64, 20): "n-well",
    (65, 20): "diffusion",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li",
    (68, 20): "metal1",
    (69, 20): "metal2",
    (70, 20): "metal3",
    (71, 20): "metal4",
    (89, 44): "MIM",
}


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    layout, picture = arguments
    if not os.path.isfile(layout):
        sys.exit(f"picture.py: no layout {layout}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"picture.py: no layer properties {properties}")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(properties)
    shown = 0
    for node in view.each_layer():
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
    if shown == 0:
        sys.exit("picture.py: none of the shown layers is in the layer properties")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(picture, 2000, 900)
    if not os.path.isfile(picture) or os.path.getsize(picture) == 0:
        sys.exit(f"picture.py: {picture} was not written")
    print(f"picture.py: {picture} from {layout}")


if __name__ == "__main__":
    main(sys.argv[1:])
