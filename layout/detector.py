"""pfd_cp_vcdl_pfd: the detector of pfd_cp_vcdl (cells/pfd.sch), drawn with the kit's PCells and standard cells.

Run standalone:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/detector.py -rd out=FILE.gds
(top cell `pfd`, every port labelled on Metal3). The block's top script calls draw(ly) instead.

Floor plan (um, lower left at 0,0; 103.1 x 18.5):

    y 16.5-18.5  vdd rail, Metal3 (Metal1 rail under it at 17.5, with the top row's VDD and the PMOS sources)
    y 13.7-17.5  XSB (dfrbp)  |  PMOS hanging from the vdd rail, one column each ......  |  XSA (dfrbp)
    y 3.7-15.7   Metal3 tracks, 0.5 um pitch, over the whole width (over the devices too)
    y 1.2-6.8    XNR XBR XWU MCU |  NMOS standing on the vss rail, in the columns the PMOS leave  |  MCD XWD XBF
    y 0-2        vss rail, Metal3 (Metal1 rail under it at 1.2, with the bottom row's VSS and the NMOS sources)

    left edge: ref (below the tracks, into XBR), near, hold     right edge: up, hold, upb, dn, dnb
    bottom right corner: fbd (above the vss rail, into XBF; the mirror image of ref and its wire)

Columns: every transistor has its own columns (gate, and each strip that is not a supply); the NMOS and PMOS
alternate along x, so a column's Metal2 runs from its terminal straight to its net's Metal3 track without meeting
another net's Metal2. The order along x: the up flip-flop (ref side), the reset gate and the hold inverter, the dn
flip-flop as the up one's mirror, then the four output drivers and the dn dummies next to the right edge's pads.
The ref side's buffer and sampler (XBR, XSB) sit at the left end with the delay gate that clocks XSB (XWD, MCD);
the fbd side's (XBF, XSA) at the right end with XWU and MCU: cu and cd stay short (the window Tw rests on them:
with XWU at the left and XSA at the right, cu was 22 fF and Tw left the pump bench's 30-130 ps ramp), and refi and
fbdi each cross the part once, alike.
Equal loads (design review D2): refi and fbdi, qu and qd are drawn to equal track lengths (the shorter track is
carried on to the longer one's length), qdnt's track is carried on to qunt's extracted load; up, upb, dn and dnb
run the same way to their pads. The right end's cells are the left end's mirror image.
"""
import pya

STDCELL_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# kit layers (sg13g2.lyp)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25)}

H = 19.7                 # part height
Y_VSS = 1.2              # Metal1 vss rail centre (bottom standard-cell row's VSS)
Y_VDD = H - 1.0          # Metal1 vdd rail centre (top row's VDD)
YT_N = 7.0               # NMOS active top (gate contacts above it), the sources carried down to the vss rail
YB_P = 9.6               # PMOS active bottom (gate contacts below it), the sources carried up to the vdd rail:
                         # every terminal lies within 1.2 um of the tracks' middle, so the columns stay short
Y_ROW_B = 1.2            # bottom standard-cell row origin (R0: VSS at its bottom)
Y_ROW_T = Y_VDD - 3.78   # top standard-cell row origin (R0: VDD at its top, on the vdd rail)
TRACK_Y0, TRACK_P = 3.7, 0.5
X_LEFT = 2.4             # left margin: pads and the supply straps
X_RIGHT_MARGIN = 2.4

# Metal3 tracks, bottom to top, each shared by nets whose spans do not meet (the self-check below confirms it).
# The reset loop's nets (xu, xd, qun, qdn, rst) and the long ones into the drivers (qunt, qdnt, qu, qd) have an
# empty track or a quiet one (hold, or an output track, which is empty left of the drivers) on each side: on a
# 0.5 um pitch two neighbours tripled a track's capacitance (pex of the first cut: qunt 14.9 fF, 5 of it to qdnt).
# Pads on the left edge: near, hold; on the right edge: up, hold, upb, dn, dnb, three tracks apart; the outputs'
# neighbours end before the drivers, so that the four outputs see the same (the nets that run to the right end
# keep to the tracks beside hold and above the fourteenth).
TRACKS = [["sb"],
          ["near", "up"],
          ["yu1", "rn1", "yd1"],
          ["sa"],
          ["hold"],
          ["cd", "cu"],
          [],
          ["upb"],
          ["xu", "xd"],
          [],
          ["qun", "qdn", "dn"],
          [],
          ["rst"],
          ["rb", "dnb"],
          ["xu1", "rp1", "xd1"],
          [],
          ["qu"],
          [],
          ["qunt"],
          [],
          ["refi"],
          [],
          ["fbdi"],
          [],
          ["qdnt"],
          [],
          ["qd"]]

# transistors left to right: name, n/p, w, l, ng, strip nets left to right (ng + 1), gate net; sizes as cells/pfd.sch
DEVICES = [
    # up flip-flop (ref side): the clock's pair, then qun's loads, then the reset's pair next to the reset gate
    ("MU1", "p", 1, 0.13, 1, ["vdd", "xu1"], "refi"),
    ("MU5", "n", 3, 0.13, 1, ["yu1", "qun"], "refi"),
    ("MU6", "n", 3, 0.13, 1, ["vss", "yu1"], "xu"),
    ("MU4", "p", 8, 0.13, 2, ["vdd", "qun", "vdd"], "xu"),
    ("MU7", "n", 6, 0.13, 2, ["vss", "qu", "vss"], "qun"),
    ("MU8", "p", 6, 0.13, 2, ["vdd", "qu", "vdd"], "qun"),
    ("MTUN", "n", 3, 0.13, 1, ["qun", "qunt"], "vdd"),
    ("MTUP", "p", 4, 0.13, 1, ["qun", "qunt"], "vss"),
    ("MU2", "p", 1, 0.13, 1, ["xu1", "xu"], "rst"),
    ("MU3", "n", 4, 0.13, 1, ["vss", "xu"], "rst"),
    # reset gate and hold inverter
    ("MRP1", "p", 8, 0.13, 2, ["vdd", "rp1", "vdd"], "qun"),
    ("MRN1", "n", 2, 0.13, 1, ["rn1", "rst"], "qun"),
    ("MRN3", "n", 3, 0.13, 1, ["vss", "rn1"], "rb"),
    ("MHIP", "p", 2, 0.13, 1, ["vdd", "rb"], "hold"),
    ("MHIN", "n", 1, 0.13, 1, ["vss", "rb"], "hold"),
    ("MRP3", "p", 2, 0.13, 1, ["vdd", "rst"], "rb"),
    ("MRN2", "n", 2, 0.13, 1, ["rn1", "rst"], "qdn"),
    ("MRP2", "p", 8, 0.13, 2, ["rp1", "rst", "rp1"], "qdn"),
    # dn flip-flop (fbd side), the up one's mirror
    ("MD3", "n", 4, 0.13, 1, ["xd", "vss"], "rst"),
    ("MD2", "p", 1, 0.13, 1, ["xd", "xd1"], "rst"),
    ("MTDP", "p", 4, 0.13, 1, ["qdnt", "qdn"], "vss"),
    ("MTDN", "n", 3, 0.13, 1, ["qdnt", "qdn"], "vdd"),
    ("MD8", "p", 6, 0.13, 2, ["vdd", "qd", "vdd"], "qdn"),
    ("MD7", "n", 2, 0.13, 1, ["qd", "vss"], "qdn"),
    ("MD4", "p", 8, 0.13, 2, ["vdd", "qdn", "vdd"], "xd"),
    ("MD6", "n", 3, 0.13, 1, ["yd1", "vss"], "xd"),
    ("MD5", "n", 3, 0.13, 1, ["qdn", "yd1"], "fbdi"),
    ("MD1", "p", 1, 0.13, 1, ["xd1", "vdd"], "fbdi"),
    # output drivers and the dn dummies
    ("MOUN", "n", 3, 0.13, 1, ["vss", "up"], "qunt"),
    ("MOUP", "p", 6, 0.13, 2, ["vdd", "up", "vdd"], "qunt"),
    ("MOUBN", "n", 3, 0.13, 1, ["vss", "upb"], "qu"),
    ("MOUBP", "p", 3, 0.13, 1, ["vdd", "upb"], "qu"),
    ("MODN", "n", 3, 0.13, 1, ["vss", "dn"], "qdnt"),
    ("MODP", "p", 7, 0.13, 2, ["vdd", "dn", "vdd"], "qdnt"),
    ("MLD", "n", 4, 0.13, 1, ["vss", "vss"], "dn"),
    ("MODBN", "n", 1.5, 0.13, 1, ["vss", "dnb"], "qd"),
    ("MODBP", "p", 7, 0.13, 2, ["vdd", "dnb", "vdd"], "qd"),
    ("MLDB", "n", 4, 0.13, 1, ["vss", "vss"], "dnb"),
]
X_DEV0 = 17.0            # first transistor (its gate column at 16.5, clear of XSB's Q column)

# standard cells: access points of their pins (local um, the centre of a Via1 inside the pin's Metal1)
# (on the 5 nm grid, from the kit's LEF pin rectangles)
PINS = {"sg13g2_buf_2": {"A": (1.945, 1.68), "X": (1.105, 1.0)},
        "sg13g2_dlygate4sd1_1": {"A": (0.535, 1.685), "X": (3.555, 2.69)},
        "sg13g2_dfrbp_1": {"D": (0.43, 1.48), "CLK": (6.72, 1.68), "Q": (13.35, 2.625), "RESET_B": (2.445, 1.735)},
        "sg13g2_and2_1": {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.025, 2.65)}}
WIDTH = {"sg13g2_buf_2": 2.4, "sg13g2_dlygate4sd1_1": 3.84, "sg13g2_dfrbp_1": 13.92, "sg13g2_and2_1": 2.4}


class Part:
    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell
        self.li = {k: ly.layer(*v) for k, v in LAYERS.items()}
        self.cols = {}          # net -> x of every Via2 on its track
        self.m2 = []            # (net, DBox) for the self-check
        self.m3 = []            # (net, DBox) for the self-check
        self.pending = []       # (net, x, y): terminals waiting for their columns

    def box(self, layer, x1, y1, x2, y2, net=None):
        b = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.li[layer]).insert(b)
        if layer in ("Metal2", "Metal3") and net:
            (self.m2 if layer == "Metal2" else self.m3).append((net, b))
        return b

    def via1(self, x, y, pad=True):
        """Via1 with a Metal1 pad (0.31 square) when the Metal1 under it is a narrow strip."""
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad:
            self.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, x, y):
        """Metal1 to Metal3 at (x, y): Via1, a 0.4 um Metal2 pad, Via2."""
        self.via1(x, y, pad=False)
        self.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via2(x, y)

    def drop(self, net, x, y):
        """A terminal at (x, y) (its Via1 drawn) whose column runs to the net's track: drawn by columns()."""
        self.cols.setdefault(net, []).append(x)
        self.pending.append((net, x, y))

    def columns(self):
        for net, x, y in self.pending:
            self.column(net, x, y)

    def column(self, net, x, y):
        """Metal2 from a Via1 at (x, y) to the net's track, where a Via2 lands."""
        yt = track_y(net)
        y0, y1 = min(y, yt) - 0.15, max(y, yt) + 0.15
        if y1 - y0 < 0.75:              # Metal2's least area (0.144 um2) on a 0.2 um column
            y0, y1 = (y0 + y1) / 2 - 0.375, (y0 + y1) / 2 + 0.375
        self.box("Metal2", x - 0.1, y0, x + 0.1, y1, net)
        self.via2(x, yt)


def track_y(net):
    return TRACK_Y0 + TRACK_P * [i for i, t in enumerate(TRACKS) if net in t][0]


def mos(part, name, kind, w, l, ng, strips, gate, X):
    """One transistor: the kit's PCell, its gate contact on the tracks' side, a Via1 and a Metal2 column for each
    terminal that is not a supply, and each supply strip carried in Metal1 onto its rail. Returns the next X."""
    ly = part.ly
    pc = ly.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                        {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    wf = w / ng
    if kind == "n":
        yb = YT_N - wf
        part.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(X, yb)))
        to = lambda x, y: (X + x, yb + y)                                   # noqa: E731
        rail = yb - Y_VSS
    else:   # mirrored about x: the PCell's bottom edge on the vdd side
        yt = YB_P + wf
        part.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(X, yt))))
        to = lambda x, y: (X + x, yt - y)                                   # noqa: E731
        rail = Y_VDD - yt
        act = 0.3 + ng * (l + 0.38)     # its well carried up to the wells' strip along the vdd rail
        part.box("NWell", X - 0.31, yt, X + act + 0.31, Y_ROW_T + 1.75)

    def local_box(layer, x1, y1, x2, y2, net=None):
        (a, b), (c, d) = to(x1, y1), to(x2, y2)
        return part.box(layer, a, b, c, d, net)

    p = l + 0.38                        # strip pitch of the PCell
    xs = [0.15 + i * p for i in range(ng + 1)]
    xg = [x + p / 2 for x in xs[:-1]]
    xc = xg[0] if ng == 1 else xs[1]    # the gate contact: over the gate, or over the middle strip for two fingers
    half = max(l / 2, 0.15)
    local_box("GatPoly", xg[0] - half, wf + 0.18, xg[-1] + half, wf + 0.56)
    local_box("Cont", xc - 0.08, wf + 0.29, xc + 0.08, wf + 0.45)
    local_box("Metal1", -0.645, wf + 0.24, xc + 0.13, wf + 0.50)
    supply = "vss" if kind == "n" else "vdd"
    # gate: Via1 at the gate bar's left end, column at x = -0.5
    gx, gy = to(-0.5, wf + 0.37)
    part.via1(gx, gy, pad=False)
    if gate in ("vdd", "vss"):          # the gate tied to a rail: its column runs onto that rail's Metal3
        yr = Y_VDD if gate == "vdd" else Y_VSS
        part.box("Metal2", gx - 0.1, min(gy, yr) - 0.15, gx + 0.1, max(gy, yr) + 0.15, gate)
        part.via2(gx, yr)
    else:
        part.drop(gate, gx, gy)
    for x, net in zip(xs, strips):
        if net == supply:
            local_box("Metal1", x - 0.08, -rail, x + 0.08, 0.01)
        else:
            sx, sy = to(x, wf - 0.25)
            part.via1(sx, sy)
            part.drop(net, sx, sy)
    return X + xs[-1] + 1.04


def std_cell(part, lib, name, inst, x, y, nets, mirror=False):
    """A kit standard cell at (x, y), R0 (mirror: mirrored about its right edge, which then lies at x); nets maps
    its pins to the part's nets (a Via1 on each, then its column)."""
    ly = part.ly
    c = ly.cell(name)
    if c is None:
        c = ly.create_cell(name)
        c.copy_tree(lib.cell(name))
    part.cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0,
                                                                      pya.DVector(x, y))))
    at = {}
    for pin, net in nets.items():
        px, py = PINS[name][pin]
        if mirror:
            px = -px
        at[pin] = (x + px, y + py)
        if net is not None:
            part.via1(x + px, y + py, pad=False)
            part.drop(net, x + px, y + py)
    return at


def pad(part, pins, net, x1, y1, labels):
    """A 1 um Metal3 pad at (x1, y1) for port net."""
    b = part.box("Metal3", x1, y1, x1 + 1.0, y1 + 1.0, net)
    pins.setdefault(net, []).append(b)
    if labels:
        part.box("Metal3.pin", x1, y1, x1 + 1.0, y1 + 1.0)
        part.cell.shapes(part.li["Metal3.text"]).insert(pya.DText(net, x1 + 0.5, y1 + 0.5))
    return b


def draw(ly, labels=False, name="pfd_cp_vcdl_pfd"):
    import os
    ly.technology_name = "sg13g2"
    cell = ly.create_cell(name)
    part = Part(ly, cell)
    lib = pya.Layout()
    lib.read(os.path.join(os.environ["PDK_ROOT"], STDCELL_GDS))
    pins = {}

    # ---- left end: top row XSB samples refi at cd; bottom row XNR, XBR, XWD (cd = fbdi delayed) and MCD.
    # Their Metal2 columns keep clear of each other: XSB's D 2.83, CLK 9.12, Q 15.75 (down); XNR 3.7-5.4,
    # XBR 6.8, XWD 8.6 and 11.7, MCD 12.1 (up).
    xsb = std_cell(part, lib, "sg13g2_dfrbp_1", "XSB", X_LEFT, Y_ROW_T, {"D": "refi", "CLK": "cd", "Q": "sb", "RESET_B": None})
    xnr = std_cell(part, lib, "sg13g2_and2_1", "XNR", 3.3, Y_ROW_B, {"A": "sa", "B": "sb", "X": "near"})
    xbr = std_cell(part, lib, "sg13g2_buf_2", "XBR", 5.7, Y_ROW_B, {"A": None, "X": "refi"})
    std_cell(part, lib, "sg13g2_dlygate4sd1_1", "XWD", 8.1, Y_ROW_B, {"A": "fbdi", "X": "cd"})
    mos(part, "MCD", "n", 1, 0.6, 1, ["vss", "vss"], "cd", 12.75)

    # ---- the transistors
    X = X_DEV0
    p_cols, n_cols = [], []
    for i, dev in enumerate(DEVICES):
        if i and dev[1] == "p" and DEVICES[i - 1][1] == "p":
            X += 0.4                    # two PMOS side by side: their wells 0.67 apart (NW.b), not joined into
                                        # a region wide enough to grow a buried layer (NBL.b against the taps')
        (p_cols if dev[1] == "p" else n_cols).append(X)
        X = mos(part, *dev, X)
    x_dev_end = X

    # ---- right end: the left end's mirror image: XSA (samples fbdi at cu), XWU (cu = refi delayed) and XBF mirrored,
    # MCU where MCD is, so that fbdi's columns and wires are refi's; XNR's place there stays empty.
    W = round((x_dev_end + 0.3 + WIDTH["sg13g2_dfrbp_1"] + X_RIGHT_MARGIN) * 20) / 20
    xr = W - X_RIGHT_MARGIN - WIDTH["sg13g2_dfrbp_1"]
    xsa = std_cell(part, lib, "sg13g2_dfrbp_1", "XSA", W - X_LEFT, Y_ROW_T,
                   {"D": "fbdi", "CLK": "cu", "Q": "sa", "RESET_B": None}, mirror=True)
    mos(part, "MCU", "n", 1, 0.6, 1, ["vss", "vss"], "cu", W - 14.03)
    std_cell(part, lib, "sg13g2_dlygate4sd1_1", "XWU", W - 8.1, Y_ROW_B, {"A": "refi", "X": "cu"}, mirror=True)
    xbf = std_cell(part, lib, "sg13g2_buf_2", "XBF", W - 5.7, Y_ROW_B, {"A": None, "X": "fbdi"}, mirror=True)

    # ---- RESET_B of both samplers to the row's VDD (schematic: vdd)
    for at in (xsb, xsa):
        x, y = at["RESET_B"]
        part.via1(x, y, pad=False)
        part.box("Metal2", x - 0.1, y - 0.15, x + 0.1, Y_VDD + 0.15, "vdd")
        part.via1(x, Y_VDD, pad=False)

    # ---- rails: Metal3 vss along the bottom, vdd along the top, 2 um; Metal1 rails under them
    vss3 = part.box("Metal3", 0, 0, W, 2.0, "vss")
    vdd3 = part.box("Metal3", 0, H - 2.0, W, H, "vdd")
    pins["vss"], pins["vdd"] = [vss3], [vdd3]
    part.box("Metal1", 1.25, Y_VSS - 0.22, W - 1.25, Y_VSS + 0.22)
    part.box("Metal1", 1.25, Y_VDD - 0.22, W - 1.25, Y_VDD + 0.22)
    # the other rows' rails (top row VSS, bottom row VDD) carried to Metal2 straps in the margins
    part.box("Metal1", 1.25, Y_ROW_T - 0.22, X_LEFT + 0.1, Y_ROW_T + 0.22)
    part.box("Metal1", W - X_RIGHT_MARGIN - 0.1, Y_ROW_T - 0.22, W - 1.25, Y_ROW_T + 0.22)
    part.box("Metal1", 1.25, Y_ROW_B + 3.78 - 0.22, 3.4, Y_ROW_B + 3.78 + 0.22)
    part.box("Metal1", W - 5.8, Y_ROW_B + 3.78 - 0.22, W - 1.25, Y_ROW_B + 3.78 + 0.22)
    for xv, xg in ((1.95, 1.45), (W - 1.95, W - 1.45)):
        # vdd strap: top rail (Via2) down to the bottom row's VDD (Via1); vss strap: bottom rail up to the top row's VSS
        part.box("Metal2", xv - 0.1, Y_ROW_B + 3.78 - 0.15, xv + 0.1, Y_VDD + 0.15, "vdd")
        part.via2(xv, Y_VDD)
        part.via1(xv, Y_ROW_B + 3.78, pad=False)
        part.via1(xv, Y_VDD, pad=False)
        part.box("Metal2", xg - 0.1, Y_VSS - 0.15, xg + 0.1, Y_ROW_T + 0.15, "vss")
        part.via2(xg, Y_VSS)
        part.via1(xg, Y_VSS, pad=False)
        part.via1(xg, Y_ROW_T, pad=False)

    # ---- taps: ptap1 on the vss rail under each PMOS column, ntap1 on the vdd rail over an NMOS column every
    #      4 um or more, each with a Metal1-Metal3 stack into the rail
    for i, x in enumerate(p_cols):
        t = ly.create_cell("ptap1", "SG13_dev", {})
        part.cell.insert(pya.DCellInstArray(t.cell_index(), pya.DTrans(x + 0.015, Y_VSS - 0.39)))
        part.stack(x + 0.405, Y_VSS)
    last = -10.0
    for x in n_cols:
        if x - last < 4.0:              # nBuLay under each ntap1: 1.5 um apart at least (NBL.b)
            continue
        last = x
        t = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        part.cell.insert(pya.DCellInstArray(t.cell_index(), pya.DTrans(x - 0.095, Y_VDD - 0.5)))
        part.stack(x + 0.405, Y_VDD)
    # NWell: one strip along the vdd rail over the transistors (2.79 um, under the 2.99 um from which the deck
    # grows a buried layer), joining both samplers' wells and the PMOS PCells' own wells
    part.box("NWell", X_LEFT + 13.92, Y_ROW_T + 1.74, xr + 0.2, H - 0.25)

    # ---- tracks, matched pairs carried to equal length, pads
    span = {n: [min(v) - 0.15, max(v) + 0.15] for n, v in part.cols.items()}
    for a, b in (("refi", "fbdi"), ("qu", "qd")):
        la, lb = span[a][1] - span[a][0], span[b][1] - span[b][0]
        short = a if la < lb else b     # carried on towards the part's middle
        if sum(span[short]) / 2 < W / 2:
            span[short][1] = span[short][0] + max(la, lb)
        else:
            span[short][0] = span[short][1] - max(la, lb)
    # Trims from the extraction (the tracks' neighbours differ): qdnt's track, shorter than qunt's, carried on
    # 0.5 um towards the middle (pex without it: qunt 8.11 fF, qdnt 8.52 fF with 4.5 um); qd's, beside the vdd
    # rail's side, carried on 9 um less than qu's length (with the full length: qu 8.62 fF, qd 9.66 fF)
    span["qdnt"][0] -= 0.5
    span["qd"][0] += 9.0
    outs = ("up", "upb", "dn", "dnb")
    x_out = min(span[n][0] for n in outs)
    for n in outs:
        span[n] = [x_out, W - 0.5]
    span["hold"] = [0.5, W - 0.5]
    span["near"][0] = 0.5
    if labels:                          # standalone: each track's span, for the record
        for net, (x0, x1) in sorted(span.items(), key=lambda kv: kv[1][0]):
            print(f"track {net:5s} {x0:7.2f} {x1:7.2f}")
    part.columns()
    for net, (x0, x1) in span.items():
        y = track_y(net)
        part.box("Metal3", x0, y - 0.1, x1, y + 0.1, net)
    for net in outs + ("hold",):
        pad(part, pins, net, W - 1.0, track_y(net) - 0.5, labels)
    for net in ("hold", "near"):
        pad(part, pins, net, 0.0, track_y(net) - 0.5, labels)
    # ref from the left edge, fbd at the bottom right corner, each 1 um pad and an equal Metal3 wire into its buffer's A
    for net, at, x_pad in (("ref", xbr, 0.0), ("fbd", xbf, None)):
        x, y = at["A"]
        length = xbr["A"][0] - 1.0
        if x_pad is None:               # fbd: the mirror image of ref's, at the bottom right corner
            x_pad = x + length
            part.box("Metal3", x - 0.2, y - 0.1, x_pad, y + 0.1, net)
        else:
            part.box("Metal3", x_pad + 1.0, y - 0.1, x + 0.2, y + 0.1, net)
        part.stack(x, y)
        pad(part, pins, net, x_pad, y - 0.5, labels)
    if labels:
        for net in ("vdd", "vss"):
            b = pins[net][0]
            part.box("Metal3.pin", b.left, b.bottom, b.right, b.top)
            part.cell.shapes(part.li["Metal3.text"]).insert(pya.DText(net, b.left + 1.0, b.center().y))
    check(part)
    return cell, pins


def check(part):
    """Self-check of the script's own wiring (not a router): no two nets' Metal2 or Metal3 closer than 0.21 um
    (0.24 on Metal3, for its wide rails and pads)."""
    bad = []
    for layer, shapes, gap in (("Metal2", part.m2, 0.21), ("Metal3", part.m3, 0.24)):
        shapes = sorted(shapes, key=lambda nb: nb[1].left)
        for i, (na, a) in enumerate(shapes):
            for nb, b in shapes[i + 1:]:
                if b.left >= a.right + gap:
                    break
                if na != nb and a.enlarged(pya.DVector(gap / 2 - 1e-4, gap / 2 - 1e-4)).overlaps(
                        b.enlarged(pya.DVector(gap / 2 - 1e-4, gap / 2 - 1e-4))):
                    bad.append((layer, na, nb, a, b))
    for layer, na, nb, a, b in bad:
        print(f"{layer} clash: {na} {a} against {nb} {b}")
    if bad:
        raise SystemExit(f"{len(bad)} clashes")


if __name__ == "__main__" or "out" in globals():
    ly = pya.Layout()
    ly.dbu = 0.001
    top, pins = draw(ly, labels=True, name="pfd")
    for net, boxes in sorted(pins.items()):
        print(net, " ".join(f"({b.left:.2f},{b.bottom:.2f};{b.right:.2f},{b.top:.2f})" for b in boxes))
    print(f"size {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    ly.write(out)  # noqa: F821  (given with -rd out=FILE)
