import pya

GDS = globals().get("gds", "build/layout/comparator.gds")
PNG = globals().get("png", "doc/comparator_layout.png")
WIDTH = int(globals().get("width", "480"))

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print(f"{PNG}: {WIDTH} x {height} px of {box.width():.1f} x {box.height():.1f} um")
