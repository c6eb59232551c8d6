# ==============================================================================
# picture.py
# Small PNG of the drawn column for the documents
# ==============================================================================
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd out=PNG

import os

import klayout.lay as lay

WIDTH, HEIGHT = 420, 900
HIDDEN = {"Substrate", "HeatTrans", "TEXT", "nBuLay", "pSD", "Cont", "Via1", "Via2", "Via3", "Via4", "Vmim"}

view = lay.LayoutView()
view.load_layout(gds, True)  # noqa: F821  (set by klayout -rd gds=...)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
for layer in view.each_layer():
    if layer.source_datatype not in (0,) or layer.name.split(".")[0] in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)  # noqa: F821
print(f"picture: wrote {out}")  # noqa: F821
