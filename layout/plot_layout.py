import pya

GDS = globals()["gds"]
PNG = globals()["png"]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# drawn layers in kit colours; metal4 (the array's vss plate) and above left out so the devices show
SHOWN = {(65, 20): "#00cc66", (65, 44): "#996633", (66, 20): "#ff0000", (67, 20): "#cc66ff",
         (68, 20): "#3366ff", (69, 20): "#ff66cc", (70, 20): "#33cccc", (93, 44): None, (94, 20): None,
         (95, 20): None, (66, 44): None, (67, 44): None, (68, 44): None, (69, 44): None, (70, 44): None,
         (71, 20): None, (71, 44): None}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    colour = SHOWN.get(key)
    lp.visible = colour is not None
    if colour:
        lp.fill_color = lp.frame_color = int(colour[1:], 16)
        lp.dither_pattern = 0 if key in ((65, 20), (65, 44)) else 5
    view.set_layer_properties(it, lp)
    it.next()

# the longer side 900 pixels, the other following the drawn cell's own aspect ratio
box = view.cellview(0).layout().top_cell().dbbox()
scale = 900 / max(box.width(), box.height())
view.max_hier()
view.zoom_fit()
view.save_image(PNG, max(200, round(scale * box.width())), max(200, round(scale * box.height())))
