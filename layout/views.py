# Small PNG views of the drawn leaves for the docs (doc/layout_<cell>.png), from the GDS that
# layout/core.py wrote under build/layout/. Generated files: make views (this script) rewrites them.
#   klayout -zz -r layout/views.py       (KLAYOUT_PATH as for make layout)
import os
import sys

import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
CELLS = ["hr_bgcore", "hr_bgamp", "hr_ea", "hr_trim"]

try:
    for cell in CELLS:
        gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
        if not os.path.exists(gds):
            raise SystemExit(f"views.py: {gds} is missing (make layout first)")
        view = lay.LayoutView()
        view.load_layout(gds, 0)
        view.load_layer_props(LYP)
        view.max_hier()
        view.zoom_fit()
        out = os.path.join(ROOT, "doc", f"layout_{cell}.png")
        view.save_image(out, 800, 640)
        print(f"views.py: wrote {out}")
except BaseException:
    import traceback
    traceback.print_exc()
    sys.stdout.flush()
    os._exit(1)
