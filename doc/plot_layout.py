# run by klayout -zz -rd gds=IN -rd png=OUT -r doc/plot_layout.py, or with gds="A B C", the cells side by side
# in that order at one scale, bottoms aligned
import pya

# layer, datatype, colour, dither pattern
LAYERS = [
    (31, 0, 0x9aa0a6, 2, "NWell"),
    (1, 0, 0x2ca02c, 2, "Activ"),
    (5, 0, 0xd62728, 3, "GatPoly"),
    (24, 0, 0x8c564b, 3, "RES"),
    (6, 0, 0x111111, 0, "Cont"),
    (8, 0, 0x1f77b4, 5, "Metal1"),
    (19, 0, 0x222222, 0, "Via1"),
    (10, 0, 0xc51b8a, 9, "Metal2"),
    (29, 0, 0x222222, 0, "Via2"),
    (30, 0, 0xff7f0e, 11, "Metal3"),
    (50, 0, 0x17becf, 12, "Metal4"),
    (67, 0, 0x8c8c00, 1, "Metal5"),
    (128, 0, 0x8c564b, 3, "PolyRes"),
    (36, 0, 0xbcbd22, 10, "MIM"),
]

layout = pya.Layout()
cells = []
for path in gds.split():
    layout.read(path)
    cells.append(next(c for c in layout.top_cells() if c not in cells))
if len(cells) == 1:
    picture = cells[0]
else:
    picture = layout.create_cell("cells")
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        picture.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = picture
view.clear_layers()
for layer, datatype, colour, dither, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = picture.dbbox()
scale = 800 / max(box.width(), box.height())
view.save_image(png, int(box.width() * scale) + 40, int(box.height() * scale) + 40)
