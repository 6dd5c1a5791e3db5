"""Picture of the drawn sense core for the README: writes doc/sense_core.png from
build/gds/sense_core.gds with the kit's layer properties (make core-png)."""
import os

import klayout.lay as lay

GDS = "build/gds/sense_core.gds"
PNG = "doc/sense_core.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PIXELS_PER_UM = 40

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
frame = view.active_cellview().cell.dbbox().enlarged(0.2)
view.zoom_box(frame)
view.save_image(PNG, round(frame.width() * PIXELS_PER_UM), round(frame.height() * PIXELS_PER_UM))
print(f"{PNG}: {os.path.getsize(PNG) // 1000} kB")
