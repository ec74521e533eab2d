# Layout pictures from the built GDS
import pya

WIDTH = 600

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# load the cell with the kit's colours
index = view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# size the picture to the cell's aspect
box = view.cellview(index).cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
print(f"render: {png} ({WIDTH} x {height})")
