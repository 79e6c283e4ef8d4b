"""PNG of a GDS with the kit's layer colours, texts hidden."""

import os
import sys

import klayout.lay as lay


def main(gds, png, longest=800):
    view = lay.LayoutView()
    view.load_layout(gds)
    box = view.cellview(0).cell.dbbox()
    scale = longest / max(box.width(), box.height())
    width, height = max(200, round(box.width() * scale)), max(200, round(box.height() * scale))
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    # The PCells' own 63/0 texts and our port labels cover the devices at this scale.
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
