"""Draw build/layout/array.gds (from `make layout`) as docs/array_layout.png with the kit's layer colours.

Run from the repository root: $PYTHON_EXE layout/plot_array.py [GDS] [PNG]
One picture of the whole array with its M-SVL, L-SVL and replica loads; Metal4 and above are hidden so that the
cells show.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds="build/layout/array.gds", png="docs/array_layout.png", width=900):
    width = int(width)
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}: run `make layout`")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    # hide the upper metals and the text layers' clutter; keep wells, diffusion, poly, contacts, Metal1, Metal2
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        name = p.source
        if any(name.startswith(f"{l}/") for l in ("49", "50", "66", "67", "126", "134")):
            p.visible = False
        if name.split("/")[-1].split("@")[0] in ("25",) or "/25" in name:
            p.visible = False
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"wrote {png} ({width} x {height} px, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main(*sys.argv[1:])
