# Draws one leaf's layout picture from its GDS with the kit's layer colours (make pictures).
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 900
height = max(200, min(1200, round(width * box.height() / box.width())))
view.save_image(png, width, height)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
