"""pfd_cp_vcdl: the drawn block's top (spice/pfd_cp_vcdl.spice): the three parts' scripts placed, wired and labelled.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pfd_cp_vcdl.py -rd out=FILE.gds
(`make layout`; run from the project's root). Top cell `pfd_cp_vcdl`, every port labelled on Metal3 in it.

Floor plan (um; CH is the channel between parts):

    +---------------------------+----+--------------------------------------+
    | detector (layout/detector)| CV | pump with C_lf and C_sw (layout/pump)|
    +---------------------------+----+--------------------------------------+
    |                    CH: fbd and vctrl down to the line                  |
    +------------------------------------------------------------------------+
    | delay line (layout/line)                                               |
    +------------------------------------------------------------------------+

Each part keeps Metal1-Metal3 for its own wiring (and Metal4/Metal5 only where its MIM plates need them); the top's
wires run in the channels: Metal4 across (along x), Metal5 along (along y), each end a via stack onto the part's
Metal3 pad. The vertical channel CV carries up, upb, dn, dnb and hold from the detector's right edge to the pump's
left edge, and the detector's vdd to the pump's; the horizontal channel carries fbd (the line's output up to the
detector's buffer) and vctrl (the pump's output down to the line's V-to-I). Supplies: vss on a Metal3 strap along
the block's left side (the line's and the detector's vss rails run out to it; the pump's vss rail meets the
detector's across CV), vdd on a Metal3 strap along its right side (the line's and the pump's vdd rails). Before
writing, the script checks every top wire on Metal4 and Metal5 against the parts' own shapes on those layers
(an overlap is an error: no wire may touch a part's inner metal) and against the other top wires of other nets.
"""
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import detector  # noqa: E402
import line  # noqa: E402
import pump  # noqa: E402

CH = 12.0            # channel width between parts, um
W_WIRE = 0.6         # top wires on Metal4 and Metal5
PITCH = 1.6          # between parallel top wires in a channel
W_STRAP = 3.0        # the supply straps along the block's sides
GAP_STRAP = 3.0      # between a part's edge and a strap (other nets' rails end at the edge)
LAYERS = {"Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25)}

# the block's ports (spice/pfd_cp_vcdl.spice): the part and the part's own net that carries each
PORTS = [("ref", "det", "ref"), ("fbin", "line", "in"), ("fbd", "line", "out"), ("hold", "det", "hold"),
         ("near", "det", "near"), ("vctrl", "pump", "vctrl"), ("csw", "pump", "csw"), ("ib_cp", "pump", "ib_cp"),
         ("ib_vcdl", "line", "ib_vcdl"), ("vpre_lo", "pump", "vpre_lo"), ("vpre_mid", "pump", "vpre_mid"),
         ("vpre_hi", "pump", "vpre_hi"), ("vsel1", "pump", "vsel1"), ("vsel0", "pump", "vsel0"),
         ("t3", "line", "t3"), ("t2", "line", "t2"), ("t1", "line", "t1"), ("t0", "line", "t0"),
         ("ring", "line", "ring")]


class Top:
    def __init__(self, ly):
        self.ly = ly
        self.cell = ly.create_cell("pfd_cp_vcdl")
        self.li = {k: ly.layer(*v) for k, v in LAYERS.items()}
        self.wires = []                                      # (layer, net, DBox) of every top wire, for the checks
        self.vias = {}

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def box(self, layer, net, b):
        self.cell.shapes(self.li[layer]).insert(b)
        if layer in ("Metal4", "Metal5", "Metal3"):
            self.wires.append((layer, net, b))

    def via(self, bottom, top_layer, x, y):
        key = (bottom, top_layer)
        if key not in self.vias:
            self.vias[key] = self.ly.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top_layer,
                                                                          "vn_columns": 2, "vn_rows": 2})
        self.cell.insert(pya.DCellInstArray(self.vias[key].cell_index(), pya.DTrans(x, y)))

    def hseg(self, layer, net, x0, x1, y):
        lo, hi = min(x0, x1), max(x0, x1)
        self.box(layer, net, pya.DBox(lo - W_WIRE / 2, y - W_WIRE / 2, hi + W_WIRE / 2, y + W_WIRE / 2))

    def vseg(self, layer, net, x, y0, y1):
        lo, hi = min(y0, y1), max(y0, y1)
        self.box(layer, net, pya.DBox(x - W_WIRE / 2, lo - W_WIRE / 2, x + W_WIRE / 2, hi + W_WIRE / 2))

    def label(self, net, b):
        self.cell.shapes(self.li["Metal3.pin"]).insert(b)
        self.cell.shapes(self.li["Metal3.text"]).insert(pya.DText(net, pya.DTrans(b.center().x, b.center().y)))


def moved(boxes, dx, dy):
    return [b.moved(dx, dy) for b in boxes]


def part_region(ly, cell, dx, dy, layer):
    """A placed part's own shapes on one layer, flattened, in the top's coordinates (DBU region)."""
    li = ly.find_layer(*LAYERS[layer])
    if li is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(li)).moved(int(round(dx / ly.dbu)), int(round(dy / ly.dbu)))


def check(top, placed):
    """No top wire on Metal4 or Metal5 touches a part's own shape on that layer, and no two top wires of different
    nets touch on the same layer (Metal3 included: the supply extensions and straps)."""
    ly = top.ly
    errors = []
    for layer in ("Metal4", "Metal5"):
        parts = pya.Region()
        for cell, dx, dy in placed:
            parts += part_region(ly, cell, dx, dy, layer)
        for lay, net, b in top.wires:
            if lay != layer:
                continue
            r = pya.Region(b.enlarged(0.21, 0.21).to_itype(ly.dbu))
            if not (r & parts).is_empty():
                errors.append(f"{layer} wire of {net} at {b} meets a part's own {layer}")
    for i, (la, na, ba) in enumerate(top.wires):
        for lb, nb, bb in top.wires[i + 1:]:
            if la == lb and na != nb and ba.enlarged(0.21, 0.21).overlaps(bb):
                errors.append(f"{la} wires of {na} and {nb} meet at {ba} / {bb}")
    if errors:
        raise RuntimeError("top wiring:\n  " + "\n  ".join(errors))


def pad_centre(boxes):
    b = boxes[0]
    return b.center().x, b.center().y


def build(ly):
    top = Top(ly)
    det, p_det = detector.draw(ly)
    pmp, p_pmp = pump.draw(ly)
    lin, p_lin = line.draw(ly)
    bd, bp, bl = det.dbbox(), pmp.dbbox(), lin.dbbox()
    # placement: the line at the bottom; the detector and the pump above it, their bottoms level
    y_up = bl.top + CH
    x_det, y_det = 0.0, y_up
    x_pmp, y_pmp = bd.right + CH, y_up
    top.place(lin, 0.0, 0.0)
    top.place(det, x_det, y_det)
    top.place(pmp, x_pmp, y_pmp)
    P = {"det": {k: moved(v, x_det, y_det) for k, v in p_det.items()},
         "pump": {k: moved(v, x_pmp, y_pmp) for k, v in p_pmp.items()},
         "line": {k: moved(v, 0.0, 0.0) for k, v in p_lin.items()}}
    x_right = max(x_pmp + bp.right, bl.right)

    # the vertical channel CV: up, upb, dn, dnb, hold, each a Metal5 run at its own x, Metal4 across to the pads
    cv0 = bd.right
    for k, net in enumerate(("up", "upb", "dn", "dnb", "hold")):
        x = cv0 + 2.0 + k * PITCH
        # the detector's pad on its right edge, the pump's on its left edge
        xa, ya = pad_centre([max(P["det"][net], key=lambda bb: bb.center().x)])
        xb, yb = pad_centre([min(P["pump"][net], key=lambda bb: bb.center().x)])
        for (xp, yp) in ((xa, ya), (xb, yb)):
            top.via("Metal3", "Metal4", xp, yp)
            top.hseg("Metal4", net, xp, x, yp)
            top.via("Metal4", "Metal5", x, yp)
        top.vseg("Metal5", net, x, ya, yb)

    # the horizontal channel: fbd from the line's output (its top edge) up to the detector's fbd pad (its right
    # edge), and vctrl from the pump's right-edge pad, out past the pump's right edge (its bottom pad sits by C_lf's
    # plates), down into the channel and across to the line's V-to-I pad (its top edge); Metal4 along the channel,
    # Metal5 up and down
    y_f, y_v = bl.top + 4.0, bl.top + 4.0 + 3 * PITCH
    xo, yo = pad_centre(P["line"]["out"])
    xf, yf = pad_centre(P["det"]["fbd"])
    for (xp, yp) in ((xo, yo), (xf, yf)):
        top.via("Metal3", "Metal4", xp, yp)
        top.via("Metal4", "Metal5", xp, yp)
        top.vseg("Metal5", "fbd", xp, yp, y_f)
        top.via("Metal4", "Metal5", xp, y_f)
    top.hseg("Metal4", "fbd", xo, xf, y_f)
    xr, yr = pad_centre([max(P["pump"]["vctrl"], key=lambda bb: bb.center().x)])
    xs = x_pmp + bp.right + 2.5
    xl, yl = pad_centre(P["line"]["vctrl"])
    top.via("Metal3", "Metal4", xr, yr)
    top.hseg("Metal4", "vctrl", xr, xs, yr)
    top.via("Metal4", "Metal5", xs, yr)
    top.vseg("Metal5", "vctrl", xs, yr, y_v)
    top.via("Metal4", "Metal5", xs, y_v)
    top.hseg("Metal4", "vctrl", xs, xl, y_v)
    top.via("Metal4", "Metal5", xl, y_v)
    top.vseg("Metal5", "vctrl", xl, y_v, yl)
    top.via("Metal4", "Metal5", xl, yl)
    top.via("Metal3", "Metal4", xl, yl)

    # supplies: vss strap on the left, vdd strap on the right (Metal3), rails run out to them; the pump's vss rail
    # meets the detector's across CV; the detector's vdd reaches the pump's through a Metal5 run in CV
    xs0, xs1 = -GAP_STRAP - W_STRAP, -GAP_STRAP
    xd0, xd1 = x_right + GAP_STRAP, x_right + GAP_STRAP + W_STRAP
    ytop = max(y_det + bd.top, y_pmp + bp.top)
    top.box("Metal3", "vss", pya.DBox(xs0, 0.0, xs1, ytop))
    top.box("Metal3", "vdd", pya.DBox(xd0, 0.0, xd1, ytop))
    for b in P["line"]["vss"] + P["det"]["vss"]:
        top.box("Metal3", "vss", pya.DBox(xs0, b.bottom, b.left, b.top))
    for b in P["line"]["vdd"] + P["pump"]["vdd"]:
        top.box("Metal3", "vdd", pya.DBox(b.right, b.bottom, xd1, b.top))
    dv = P["det"]["vss"][0]
    pv = min(P["pump"]["vss"], key=lambda bb: bb.center().y)
    top.box("Metal3", "vss", pya.DBox(dv.right, max(dv.bottom, pv.bottom), pv.left, min(dv.top, pv.top)))
    x = cv0 + 2.0 + 5 * PITCH + 1.0
    dd = max(P["det"]["vdd"], key=lambda bb: bb.center().y)
    pd = max(P["pump"]["vdd"], key=lambda bb: bb.center().y)
    for b in (dd, pd):
        xe = b.right if b is dd else b.left
        top.box("Metal3", "vdd", pya.DBox(min(xe, x) - 0.5, b.center().y - 0.5, max(xe, x) + 0.5, b.center().y + 0.5))
        top.via("Metal3", "Metal4", x, b.center().y)
        top.via("Metal4", "Metal5", x, b.center().y)
    top.vseg("Metal5", "vdd", x, dd.center().y, pd.center().y)

    # labels: every port on its pad in the top cell; the supplies on their straps
    outer = {"hold": min, "vctrl": max}      # hold on the detector's left edge, vctrl on the pump's right edge
    for port, part, pnet in PORTS:
        top.label(port, outer.get(port, min)(P[part][pnet], key=lambda bb: bb.center().x))
    top.label("vss", pya.DBox(xs0, 0.0, xs1, 2.0))
    top.label("vdd", pya.DBox(xd0, 0.0, xd1, 2.0))

    check(top, [(det, x_det, y_det), (pmp, x_pmp, y_pmp), (lin, 0.0, 0.0)])
    return top.cell


def main():
    out = globals().get("out") or "build/layout/pfd_cp_vcdl.gds"
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    cell = build(ly)
    # the PCells' library proxies become plain cells in the GDS
    ly.cleanup()
    for c in [c for c in ly.each_cell() if c.cell_index() != cell.cell_index() and c.is_top()]:
        ly.delete_cell(c.cell_index())
    ly.write(out)
    b = cell.dbbox()
    print(f"wrote {out}: pfd_cp_vcdl {b.width():.1f} x {b.height():.1f} um")


main()
