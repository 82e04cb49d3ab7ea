import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = "/opt/pdk"
ZOOM = 3      # magnification of the switch quad
QUAD = 22.5   # half width of the slices and their rings, um


def main(gds, png, pdk_root=PDK_ROOT):
    layout = db.Layout()
    layout.read(gds)
    core = layout.top_cell()

    # whole core on the left, the switch quad magnified on the right
    quad = layout.cell(layout.clip(core.cell_index(), db.DBox(-QUAD, -QUAD, QUAD, QUAD)))
    plot = layout.create_cell("wimn_core_plot")
    box = core.dbbox()
    plot.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    centre = db.DVector(box.right + 20.0 + ZOOM * QUAD, box.bottom + ZOOM * QUAD)
    plot.insert(db.DCellInstArray(quad.cell_index(), db.DCplxTrans(ZOOM, 0, False, centre)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = plot
    view.load_layer_props(f"{pdk_root}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 520, 720)
    del index


if __name__ == "__main__":
    main(*sys.argv[1:])
