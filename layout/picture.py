import os
import sys

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    cursor = view.begin_layers()
    while not cursor.at_end():
        props = cursor.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(cursor, props)
        cursor.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 800)


if __name__ == "__main__":
    main()
