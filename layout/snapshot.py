# Layout snapshots
import os
import pya

GDS = os.environ.get("EIS_GDS_DIR", "build/gds")
DOC = os.environ.get("EIS_DOC_DIR", "doc")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Show the layers that carry the structure, and hide markers and text
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0), (36, 0)}

for cell in ("eis_mixer", "eis_ifamp"):
    view = pya.LayoutView()
    view.load_layout(os.path.join(GDS, cell + ".gds"), True)
    view.load_layer_props(LYP)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    width = 1400
    height = max(200, int(width * bbox.height() / bbox.width()))
    path = os.path.join(DOC, cell + ".png")
    view.save_image(path, width, height)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")
