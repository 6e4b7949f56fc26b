# horiref reference core, drawn: hr_bgcore, hr_bgamp, hr_ea and hr_trim with the kit's PCells.
# One GDS per drawn leaf under build/layout/ (generated, never committed), ports labelled on metal
# in each top cell. Hand placement and short hand routes; each leaf's drawing is its own file
# beside this one (layout/<cell>.py, function draw(ly) -> top cell).
#
# Run (make layout):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cells="hr_ea hr_trim" -r layout/core.py
# With no cells given it draws all four. A failure of any drawing exits non-zero.
import importlib.util
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DRAWN = ["hr_bgcore", "hr_bgamp", "hr_ea", "hr_trim"]


def load(name):
    """The drawing module layout/<name>.py."""
    path = os.path.join(HERE, name + ".py")
    spec = importlib.util.spec_from_file_location("layout_" + name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, HERE)
    spec.loader.exec_module(mod)
    return mod


def build(name, outdir):
    """Draw one leaf into its own layout and write outdir/<name>.gds."""
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = load(name).draw(ly)
    if top.name != name:
        raise RuntimeError(f"layout/{name}.py drew a top cell named {top.name}")
    os.makedirs(outdir, exist_ok=True)
    out = os.path.join(outdir, name + ".gds")
    ly.write(out)
    return out


def main():
    want = globals().get("cells") or os.environ.get("HORIREF_CELLS") or " ".join(DRAWN)
    outdir = globals().get("outdir") or os.path.join(ROOT, "build", "layout")
    for name in want.split():
        if name not in DRAWN:
            raise SystemExit(f"core.py: {name} is not a drawn leaf ({', '.join(DRAWN)})")
        print(f"core.py: wrote {build(name, outdir)}")


try:
    main()
except BaseException as exc:  # klayout -zz keeps running on a Python error: exit non-zero
    import traceback
    traceback.print_exc()
    sys.stdout.flush()
    os._exit(1)
