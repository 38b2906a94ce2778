# Layout picture from a GDS
import os
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# Show every level with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Fit the picture to the cell
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = max(200, int(size * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, size, height)
print(f"png: wrote {png} ({os.path.getsize(png)} bytes)")
