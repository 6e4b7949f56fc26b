# Shared drawing helpers of the horiref reference core (klayout.db, IHP SG13G2 PCells of SG13_dev).
# Each drawn leaf has its own file beside this one with a draw(ly) function; core.py calls them.
import klayout.db as db

# GDS layer numbers of SG13G2 (sg13g2.lyp): (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2),
    "EXTBlock": (111, 0), "TEXT": (63, 0),
}
UM = 1000  # database units per um (dbu = 1 nm)


def layer(ly, name):
    """Layer index of a named SG13G2 layer in ly."""
    l, d = LAYERS[name]
    return ly.layer(l, d)


def um(x):
    """um -> database units (integer nm)."""
    return int(round(x * UM))


def box(x1, y1, x2, y2):
    """A box given in um."""
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def pcell(ly, name, **params):
    """One device of the kit's SG13_dev library; parameters as the PCell takes them: sizes as strings
    ('2u'), counts as the PCell's own type (via_stack's vn_columns, vn_rows: integers)."""
    c = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if c is None:
        raise RuntimeError(f"SG13_dev has no PCell {name} (is KLAYOUT_PATH set?)")
    return c


def place(top, child, x, y, rot=0, mirror=False):
    """Place child in top at (x, y) um, rotated by rot degrees (0/90/180/270); returns the instance."""
    t = db.Trans(rot // 90, mirror, um(x), um(y))
    return top.insert(db.CellInstArray(child.cell_index(), t))


def rect(top, lname, x1, y1, x2, y2):
    """A rectangle on a named layer, in um."""
    top.shapes(layer(top.layout(), lname)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(top, lname, pts, w):
    """A Manhattan wire of width w um through the points pts [(x, y) um], drawn as boxes with square ends."""
    h = w / 2.0
    for (x1, y1), (x2, y2) in zip(pts[:-1], pts[1:]):
        rect(top, lname, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def pin(top, metal, net, x1, y1, x2, y2):
    """A port of the top cell: metal drawing, the same box on its pin layer, and the net's label on it."""
    rect(top, metal, x1, y1, x2, y2)
    rect(top, metal + ".pin", x1, y1, x2, y2)
    ly = top.layout()
    top.shapes(layer(ly, metal + ".pin")).insert(
        db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


def bbox_um(inst_or_cell):
    """Bounding box in um as (x1, y1, x2, y2)."""
    b = inst_or_cell.bbox()
    return (b.left / UM, b.bottom / UM, b.right / UM, b.top / UM)


def shapes_um(cell, lname):
    """Merged polygons of a named layer in cell (hierarchy flattened), as boxes in um: for finding
    a PCell's terminals before routing to them."""
    ly = cell.layout()
    r = db.Region(cell.begin_shapes_rec(layer(ly, lname))).merged()
    return [(p.bbox().left / UM, p.bbox().bottom / UM, p.bbox().right / UM, p.bbox().top / UM)
            for p in r.each()]
