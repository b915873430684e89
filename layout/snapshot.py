import pya

GDS = globals().get("gds", "build/layout/comparator.gds")
PNG = globals().get("png", "doc/comparator_layout.png")
WIDTH = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(globals().get("lyp", "") or pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.box()
view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()))
print(f"{PNG}: {WIDTH} px wide")
