import os
import klayout.db as db
import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/vco.gds")
png = os.environ.get("PNG", "doc/layout_vco.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 900, 800)
print("layout plot: wrote", png, "from", gds)
