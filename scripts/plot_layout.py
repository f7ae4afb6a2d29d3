# ============================================================================
# plot_layout.py  drawn slicer pair rendered by KLayout
# ============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# SKY130 GDS layer, datatype, name, fill colour, dither pattern
LAYERS = [
    (64, 20, "nwell",  0xcfe2f3),
    (65, 20, "diff",   0x38a838),
    (66, 20, "poly",   0xd03030),
    (67, 20, "li1",    0xb48ee0),
    (68, 20, "met1",   0x3070d0),
    (69, 20, "met2",   0xe0b030),
    (70, 20, "met3",   0x30b0b0),
    (71, 20, "met4",   0x707070),
    (89, 44, "capm",   0xe070c0),
]
LEGEND = (255, 0)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.max_hier()
    box = top.dbbox()

    # legend right of the block, drawn into the loaded copy only
    legend = layout.layer(*LEGEND)
    for row, (layer, datatype, name, colour) in enumerate(LAYERS):
        y = box.top - 8.0 * row
        swatch = db.DBox(box.right + 6.0, y - 5.0, box.right + 11.0, y)
        top.shapes(layout.layer(layer, datatype)).insert(swatch)
        top.shapes(legend).insert(db.DText(name, box.right + 13.0, y - 4.0))

    view.clear_layers()
    for layer, datatype, name, colour in LAYERS + [(*LEGEND, "legend", 0x000000)]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    # scale bar of 20 um under the lower left corner
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 6.0)
    ruler.p2 = db.DPoint(box.left + 20.0, box.bottom - 6.0)
    ruler.fmt = "20 um"
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)

    view.zoom_box(db.DBox(box.left - 6.0, box.bottom - 14.0, box.right + 40.0, box.top + 6.0))
    view.save_image(png, 1600, 1600)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
