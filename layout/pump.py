# cp, the charge pump of pfd_cp_vcdl with C_lf and C_sw, drawn from cells/cp.sch (IHP SG13G2, KLayout script).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pump.py -rd out=build/layout_pump/cp.gds
#
# Floor plan (um, lower-left at 0,0; the pump sits at the block's upper right, the detector to its left, the line
# below). Rows are stacked so that each amplifier's PMOS and NMOS rows are neighbours (P3 over N2, P4 over N1):
#
#   top    vdd rail (Metal3) ...........................................................................
#          port band: ib_cp vpre_lo vpre_mid vpre_hi vsel1 vsel0 (Metal3) ............ pads on the right edge
#          P1  up source and cascode MPS MPC, replica MPSR MPCR (12 um fingers)     | CCF (11 um)
#          P2  amplifier tail MPTE, follower source MPO, bias PMOS MPR MPRC MPVP     | CCM (26 um)   CDUM (18 um)
#              MPVN, follower tail MPT                                              |
#          P3  amplifier PMOS MPE1-6, follower pair MPA1 MPA2 and loads MPL1-4       | C_lf + C_sw array: NCOL
#          N2  amplifier NMOS MNE1-6 MNTE, follower NMOS MNT MNA1 MNA2 MNL1-4        | columns of the 6.66 um
#   up/upb P4  switches MUP MUPB MUPR, select inverters, mux, hold gate MHP         | unit; C_sw's two units at
#   dn/dnb N1  switches MDN MDNB MDNR, inverters, mux, hold gate MHN, output MNO    | its centre        [csw pad]
#   hold   N3  down sink and cascode MNS MNC (4 um fingers)                         |
#          N4  replica MNSR MNCR, bias NMOS MNR MNRC MNVP MNVN MNPR MNPRC           | TopMetal1 bus (vctrl)
#          [vctrl pad] vctrl strap (Metal3) ............................................... [vctrl pad]
#   bottom vss rail (Metal3) ...........................................................................
#
# Left gutter: vdd, vss and the spines of nets whose devices sit on the left; right gutter (between the rows and the
# MIMs): the other spines, vctrl's between a vss and a vdd shield.
# Each transistor is one kit PCell; a schematic m is drawn as ng fingers of the schematic's w, and the single
# 16 um and 32 um devices (MPA1/2, MTxP, MHN, MHP) as 8 um fingers (LVS adds parallel fingers; sizes within 1 %).
# In a device the even diffusion columns (A, the source side) join in a Metal1 bar below the fingers, the odd
# columns (B) in one above, and the gates in a poly bar above the fingers with its contact at the device's left.
# Wiring: Metal1 in devices, Metal2 vertical (a stub from each device terminal up to the channel above its row, and
# the spines in the two gutters that join a net's channels), Metal3 horizontal (one track a net in each channel,
# the rails, the port band). Metal4 only inside the via stacks to the MIM plates; Metal5 and TopMetal1 only in the
# MIM column right of the right gutter (plates, the array's Metal5 row strips, its TopMetal1 straps and bus, the
# big MIMs' tabs and islands).
import pya

# C_lf and C_sw as units of one MIM (design review D5): their counts are cells/cp.sch's XCLF and XCSW m.
N_CLF = 60
N_CSW = 2
NCOL = 6            # array columns; rows follow
UNIT = 6.66         # MIM unit side (um), cells/cp.sch

L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_V2, L_M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
L_M5, L_TM1 = (67, 0), (126, 0)
L_NW = (31, 0)
L_M3PIN, L_M3TXT = (30, 2), (30, 25)

TRK = 0.64          # track pitch in a channel (Metal3 0.30 wide, 0.34 apart)
GAP = 1.0           # Activ to Activ between devices of a row
W_RAIL = 2.0

# ---- rows of devices, left to right: (name, pmos?, finger w, l, fingers, A (source side), gate, B) or "T" (tap)
P, N = True, False
ROWS = [  # top to bottom
    ("P1", [
        "T",
        ("MPS", P, 12, 0.5, 15, "vdd", "vbp", "ps"),      # up source, 15 x 12/0.5
        ("MPC", P, 12, 0.3, 15, "ps", "vcp", "pc"),       # up cascode
        "T",
        ("MPSR", P, 12, 0.5, 3, "vdd", "vbp", "psr"),     # replica source, 3 of 15
        ("MPCR", P, 12, 0.3, 3, "psr", "vcp", "pcr"),     # replica cascode
        "T"]),
    ("P2", [
        "T",
        ("MPTE", P, 8, 0.5, 1, "vdd", "vbr", "tpe"),      # matching amplifier's PMOS tail (its pair is in P4)
        ("MPO", P, 8, 0.5, 20, "vdd", "vbr", "dum"),      # follower output source, 20 x 25 uA
        "T",
        ("MPR", P, 8, 0.5, 2, "vdd", "vbr", "npr"),       # PMOS reference
        ("MPRC", P, 8, 0.3, 2, "npr", "vcp", "vbr"),      # its cascode
        ("MPVP", P, 8, 0.4, 1, "vdd", "vcp", "vcp"),      # vcp diode
        ("MPVN", P, 8, 0.4, 1, "vdd", "vcp", "vcn"),      # copy into the vcn diode
        ("MPT", P, 8, 0.5, 1, "vdd", "vbr", "tp"),        # follower's PMOS tail
        "T"]),
    ("P3", [
        "T",
        ("MPE1", P, 2, 2.0, 1, "tpe", "vrep", "e1"),      # matching amplifier PMOS pair
        ("MPE2", P, 2, 2.0, 1, "tpe", "vctrl", "vbp"),
        ("MPE3", P, 4, 1.0, 1, "vdd", "e2", "e2"),        # matching amplifier loads (left: their nets' spines)
        ("MPE4", P, 4, 1.0, 1, "vdd", "e2", "vbp"),
        ("MPE5", P, 4, 1.0, 1, "vdd", "e3", "e3"),
        ("MPE6", P, 4, 1.0, 1, "vdd", "e3", "e4"),
        "T",
        ("MPA1", P, 8, 1.0, 2, "tp", "dum", "b1"),        # follower pair, 16/1 as 2 x 8
        ("MPA2", P, 8, 1.0, 2, "tp", "vctrl", "gn"),
        ("MPL1", P, 8, 1.0, 1, "vdd", "a1", "a1"),        # follower loads
        ("MPL2", P, 8, 1.0, 1, "vdd", "a1", "gn"),
        ("MPL3", P, 8, 1.0, 1, "vdd", "a2", "a2"),
        ("MPL4", P, 8, 1.0, 1, "vdd", "a2", "a3"),
        "T"]),
    ("N2", [
        "T",
        ("MNE1", N, 2, 1.0, 1, "vss", "e1", "e1"),        # matching amplifier NMOS
        ("MNE2", N, 2, 1.0, 1, "vss", "e1", "vbp"),
        ("MNTE", N, 4, 1.0, 1, "vss", "ib_cp", "tne"),
        ("MNE3", N, 1, 2.0, 1, "tne", "vrep", "e2"),
        ("MNE4", N, 1, 2.0, 1, "tne", "vctrl", "e3"),
        ("MNE5", N, 2, 1.0, 1, "vss", "e4", "e4"),
        ("MNE6", N, 2, 1.0, 1, "vss", "e4", "vbp"),
        "T",
        ("MNT", N, 4, 1.0, 1, "vss", "ib_cp", "tn"),      # follower NMOS
        ("MNA1", N, 8, 1.0, 1, "tn", "dum", "a1"),
        ("MNA2", N, 8, 1.0, 1, "tn", "vctrl", "a2"),
        ("MNL1", N, 4, 1.0, 1, "vss", "b1", "b1"),
        ("MNL2", N, 4, 1.0, 1, "vss", "b1", "gn"),
        ("MNL3", N, 4, 1.0, 1, "vss", "a3", "a3"),
        ("MNL4", N, 4, 1.0, 1, "vss", "a3", "gn"),
        "T"]),
    ("P4", [
        "T",
        ("MIS0BP", P, 1, 0.13, 1, "vdd", "vsel0", "s0b"),
        ("MIS1BP", P, 1, 0.13, 1, "vdd", "vsel1", "s1b"),
        ("MIHOLDBP", P, 1, 0.13, 1, "vdd", "hold", "holdb"),
        ("MTLP", P, 8, 0.13, 2, "m1", "vsel1", "vpre_lo"),  # preset mux, 16/0.13 as 2 x 8
        ("MTHP", P, 8, 0.13, 2, "m1", "s1b", "vpre_hi"),
        ("MTAP", P, 8, 0.13, 2, "psel", "vsel0", "m1"),
        ("MTMP", P, 8, 0.13, 2, "psel", "s0b", "vpre_mid"),
        "T",
        ("MHP", P, 8, 0.13, 4, "psel", "holdb", "vctrl"),   # hold gate, 32/0.13 as 4 x 8
        ("MUPR", P, 3.2, 0.13, 1, "pcr", "vss", "vrep"),  # replica switch, on
        ("MUPB", P, 3.2, 0.13, 5, "pc", "up", "dum"),     # idle side of the up switch
        ("MUP", P, 3.2, 0.13, 5, "pc", "upb", "vctrl"),   # up switch, last: its drain next to vctrl's spine
        "T"]),
    ("N1", [
        "T",
        ("MIS0BN", N, 0.5, 0.13, 1, "vss", "vsel0", "s0b"),
        ("MIS1BN", N, 0.5, 0.13, 1, "vss", "vsel1", "s1b"),
        ("MIHOLDBN", N, 0.5, 0.13, 1, "vss", "hold", "holdb"),
        ("MTLN", N, 8, 0.13, 1, "m1", "s1b", "vpre_lo"),
        ("MTHN", N, 8, 0.13, 1, "m1", "vsel1", "vpre_hi"),
        ("MTAN", N, 8, 0.13, 1, "psel", "s0b", "m1"),
        ("MTMN", N, 8, 0.13, 1, "psel", "vsel0", "vpre_mid"),
        "T",
        ("MNO", N, 8, 0.3, 4, "vss", "gn", "dum"),        # follower output stage
        ("MHN", N, 8, 0.13, 2, "vctrl", "hold", "psel"),  # hold gate, 16/0.13 as 2 x 8
        ("MDNR", N, 1.6, 0.13, 1, "ncr", "vdd", "vrep"),  # replica switch, on
        ("MDNB", N, 1.6, 0.13, 5, "nc", "dnb", "dum"),    # idle side of the down switch
        ("MDN", N, 1.6, 0.13, 5, "nc", "dn", "vctrl"),    # down switch, last: its drain next to vctrl's spine
        "T"]),
    ("N3", [
        "T",
        ("MNS", N, 4, 1.0, 15, "vss", "ib_cp", "ns"),     # down sink, 15 x 4/1
        ("MNC", N, 4, 0.3, 15, "ns", "vcn", "nc"),        # down cascode
        "T"]),
    ("N4", [
        "T",
        ("MNSR", N, 4, 1.0, 3, "vss", "ib_cp", "nsr"),    # replica sink
        ("MNCR", N, 4, 0.3, 3, "nsr", "vcn", "ncr"),
        ("MNR", N, 4, 1.0, 2, "vss", "ib_cp", "nr"),      # reference
        ("MNRC", N, 4, 0.3, 2, "nr", "vcn", "ib_cp"),
        ("MNVP", N, 4, 1.0, 2, "vss", "ib_cp", "vcp"),
        ("MNVN", N, 2, 0.8, 1, "vss", "vcn", "vcn"),      # vcn diode
        "T",
        ("MNPR", N, 4, 1.0, 2, "vss", "ib_cp", "nprn"),
        ("MNPRC", N, 4, 0.3, 2, "nprn", "vcn", "vbr"),
        "T"]),
]

# ---- the channel above each row: its tracks bottom to top ("" leaves a slot free beside a left pad)
CHANNELS = {
    "P1": ["pcr", "psr", "pc", "ps", "vcp", "vbp", "vdd"],
    "P2": ["tp", "tpe", "vcn", "vcp", "npr", "vbr", "dum", "vdd"],
    "P3": ["e1", "tpe", "e2", "vbp", "e3", "vrep", "e4", "a1", "tp", "a2", "gn", "a3", "dum", "b1", "vdd", "vctrl"],
    "N2": ["e1", "tne", "e2", "vrep", "e3", "vbp", "e4", "ib_cp", "a1", "tn", "a2", "dum", "a3", "gn", "b1", "vss",
           "vctrl"],
    "P4": ["", "upb", "", "up", "", "pc", "pcr", "vrep", "holdb", "hold", "vsel0", "vsel1", "s0b", "s1b", "m1",
           "psel", "vpre_lo", "vpre_mid", "vpre_hi", "dum", "vss", "vctrl", "vdd"],
    "N1": ["", "dn", "", "dnb", "", "hold", "nc", "ncr", "vrep", "holdb", "vsel0", "vsel1", "s0b", "s1b", "m1",
           "psel", "vpre_lo", "vpre_mid", "vpre_hi", "gn", "dum", "vdd", "vctrl", "vss"],
    "N3": ["ns", "nc", "vcn", "ib_cp", "vss"],
    "N4": ["nprn", "nr", "nsr", "ncr", "vbr", "vcp", "vcn", "ib_cp", "vss"],
}

# ---- gutters: the spine (vertical Metal2) of each net that spans channels; left gutter x, right gutter offsets
LEFT_SPINES = {"vss": 2.0, "vdd": 3.4, "hold": 4.6, "e1": 5.6, "e2": 6.6, "e3": 7.6, "e4": 8.6,
               "tpe": 9.6}   # 1 um apart: less coupling along them
RIGHT_SPINES = ["pcr", "pc", "ncr", "nc", "dum", "gn", "a1", "a2", "a3", "b1", "vbp", "vrep", "tp", "vcn", "vcp", "vbr", "ib_cp",
                "vsel0", "vsel1", "vpre_lo", "vpre_mid", "vpre_hi", "m1", "psel", "s0b", "s1b", "holdb",
                "shield_vss", "vctrl", "shield_vdd"]   # vctrl's spine between a vss and a vdd shield (Metal2)
LEFT_PADS = ["up", "upb", "dn", "dnb", "hold"]
BAND = ["ib_cp", "vpre_lo", "vpre_mid", "vpre_hi", "vsel1", "vsel0"]   # top band, bottom to top, pads at right
X_ROWS = 11.0       # devices start right of the left gutter


class Part:
    """The drawing state and the helpers that put shapes at stated coordinates."""

    def __init__(self, ly, name):
        self.ly = ly
        self.cell = ly.create_cell(name)
        self.lidx = {}

    def li(self, l):
        if l not in self.lidx:
            self.lidx[l] = self.ly.layer(l[0], l[1])
        return self.lidx[l]

    def box(self, l, x1, y1, x2, y2):
        self.cell.shapes(self.li(l)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        pc = self.ly.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(x, y)))
        return pc

    def via(self, lv, lb, lt, x, y, eb=0.05, et=0.05):
        """A 0.19 um via with its two metals' landing (enclosure eb below, et above)."""
        self.box(lv, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(lb, x - 0.095 - eb, y - 0.095 - eb, x + 0.095 + eb, y + 0.095 + eb)
        self.box(lt, x - 0.095 - et, y - 0.095 - et, x + 0.095 + et, y + 0.095 + et)

    def v1(self, x, y):
        self.via(L_V1, L_M1, L_M2, x, y)

    def v2(self, x, y):
        self.via(L_V2, L_M2, L_M3, x, y)

    def stack(self, top, x, y, n=2, nt=2, bottom="Metal2"):
        """The kit's via stack from Metal2 (or Metal3) up to Metal5 or TopMetal1 at (x, y)."""
        p = {"b_layer": bottom, "t_layer": top, "vn_columns": n, "vn_rows": n}
        if top == "TopMetal1":
            p.update({"vt1_columns": nt, "vt1_rows": nt})
        self.pcell("via_stack", p, x, y)


def pcell_columns(pc, ly):
    """x centres of a placed MOS PCell's diffusion columns (its Metal1 stripes) and its height."""
    it = pc.begin_shapes_rec(ly.layer(8, 0))
    xs, top = set(), 0.0
    while not it.at_end():
        b = it.shape().dbbox().transformed(it.dtrans())
        xs.add(round(b.center().x, 3))
        top = max(top, b.top)
        it.next()
    return sorted(xs)


def mos(Pt, x, y0, d):
    """One transistor with its lower-left Activ at (x, y0); returns its width and its three stubs (x, y, net)."""
    name, pm, wf, l, ng, na, ng_, nb = d
    pc = Pt.pcell("pmos" if pm else "nmos", {"w": "%gu" % (wf * ng), "l": "%gu" % l, "ng": "%d" % ng}, x, y0)
    cols = [x + c for c in pcell_columns(pc, Pt.ly)]
    assert len(cols) == ng + 1, (name, cols)
    a, b = cols[0::2], cols[1::2]
    width = cols[-1] + 0.15 - x
    # A columns: Metal1 down to a bar under the fingers
    for c in a:
        Pt.box(L_M1, c - 0.08, y0 - 0.35, c + 0.08, y0)
    Pt.box(L_M1, a[0] - 0.145, y0 - 0.70, max(a[-1] + 0.08, a[0] + 0.145), y0 - 0.35)
    Pt.v1(a[0], y0 - 0.525)
    # B columns: Metal1 up across the gate bar to a bar above it
    for c in b:
        Pt.box(L_M1, c - 0.08, y0 + wf, c + 0.08, y0 + wf + 0.65)
    Pt.box(L_M1, min(b[0] - 0.08, b[-1] - 0.145), y0 + wf + 0.65, b[-1] + 0.145, y0 + wf + 1.0)
    Pt.v1(b[-1], y0 + wf + 0.825)
    # gates: a poly bar above the fingers, its contact left of the device
    yc = y0 + wf + 0.275
    Pt.box(L_POLY, x - 0.63, y0 + wf + 0.10, cols[-1] - 0.19, y0 + wf + 0.45)
    Pt.box(L_POLY, x - 0.63, yc - 0.18, x - 0.27, yc + 0.18)
    Pt.box(L_CONT, x - 0.53, yc - 0.08, x - 0.37, yc + 0.08)
    Pt.box(L_M1, x - 0.63, yc - 0.18, x - 0.27, yc + 0.18)
    Pt.v1(x - 0.45, yc)
    return width, wf + 1.0, [(x - 0.45, yc, ng_), (a[0], y0 - 0.525, na), (b[-1], y0 + wf + 0.825, nb)]


def tap(Pt, x, y0, pm):
    """A substrate (ptap1) or well (ntap1, 1 um for NBL.a) tie; returns its width and its stub."""
    if pm:
        Pt.pcell("ntap1", {"w": "1u", "l": "1u"}, x, y0)
        Pt.v1(x + 0.5, y0 + 0.5)
        return 1.0, 1.0, [(x + 0.5, y0 + 0.5, "vdd")]
    Pt.pcell("ptap1", {}, x, y0)
    Pt.v1(x + 0.39, y0 + 0.39)
    return 0.78, 0.78, [(x + 0.39, y0 + 0.39, "vss")]


def draw(ly, labels=False, name="pfd_cp_vcdl_pump"):
    ly.technology_name = "sg13g2"
    Pt = Part(ly, name)
    pins = {}

    # ---- transistor rows and their channels, bottom (N4) to top (P1); y advances through the stack
    y = W_RAIL + 3.2                        # above the vss rail and the vctrl strap
    tracks = {}                             # net -> [(y, x_min, x_max)] one a channel
    row_right = 0.0
    for rname, devs in reversed(ROWS):
        y0 = y + 0.8                        # Activ bottom; the A bars reach 0.7 below
        x, top, stubs, pm = X_ROWS, 0.0, [], None
        for d in devs:
            if d == "T":
                w, h, s = tap(Pt, x, y0, pm if pm is not None else rname.startswith("P"))
            else:
                pm = d[1]
                w, h, s = mos(Pt, x, y0, d)
            stubs += s
            top = max(top, h)
            x += w + GAP
        row_right = max(row_right, x)
        if rname.startswith("P"):           # one NWell over the row
            Pt.box(L_NW, X_ROWS - 1.0, y0 - 1.1, x - GAP + 0.6, y0 + top + 0.4)
        # channel above the row
        yc0 = y0 + top + 0.75
        order = CHANNELS[rname]
        ty = {n: yc0 + i * TRK for i, n in enumerate(order) if n}
        xs = {}
        for (sx, sy, net) in stubs:
            assert net in ty, (rname, net)
            Pt.box(L_M2, sx - 0.13, sy - 0.15, sx + 0.13, ty[net] + 0.15)
            Pt.v2(sx, ty[net])
            xs.setdefault(net, []).append(sx)
        for net, yy in ty.items():
            assert net in xs or net in ("vdd", "vss"), (rname, net)
            tracks.setdefault(net, []).append((yy, min(xs.get(net, [X_ROWS])), max(xs.get(net, [X_ROWS]))))
        y = yc0 + (len(order) - 1) * TRK + 0.6
    y_rows_top = y
    XR = row_right + 0.5                    # right gutter's first spine
    right_x = {n: XR + 1.0 * i for i, n in enumerate(RIGHT_SPINES)}
    XA0 = XR + 1.0 * len(RIGHT_SPINES) + 2.5  # MIMs start here

    # ---- MIM array: NCOL columns, C_sw's units at the centre; Metal5 row strips to vss, TopMetal1 column straps
    PX, PY = 8.0, UNIT + 1.2 + 2.0          # TopMetal1 plates 1.7 apart; Metal5 strips 2.0 apart
    ntot = N_CLF + N_CSW
    nrow = -(-ntot // NCOL)
    cc, rr = NCOL // 2, (nrow - 2) // 2     # C_sw in column cc, rows rr and rr + 1 (the centre, nearer the pad)
    YA = W_RAIL + 1.3 + 2.52                # first row's MIM bottom: its TopMetal1 bus sits on the vctrl strap
    kinds = {}
    k = 0
    for r in range(nrow):
        for c in range(NCOL):
            if c == cc and r in (rr, rr + 1):
                kinds[(r, c)] = "csw"
            elif k < N_CLF:
                kinds[(r, c)] = "clf"
                k += 1
    assert k == N_CLF
    mim = {"w": "%gu" % UNIT, "l": "%gu" % UNIT}
    for (r, c), kind in kinds.items():
        Pt.pcell("cmim", mim, XA0 + c * PX, YA + r * PY)
    xe = XA0 + (NCOL - 1) * PX + UNIT + 0.6     # strips' right end (last Metal5 edge)
    xs_vss = xe + 2.0                            # the array's vss spine (Metal2)
    for r in range(nrow):
        yb = YA + r * PY
        Pt.box(L_M5, XA0 - 0.6, yb - 0.6, xs_vss + 0.9, yb + UNIT + 0.6)
        Pt.stack("Metal5", xs_vss, yb + UNIT / 2)
    Pt.box(L_M2, xs_vss - 0.35, 0.5, xs_vss + 0.35, YA + (nrow - 1) * PY + UNIT / 2 + 0.4)
    for i in range(3):
        Pt.v2(xs_vss, 0.5 + 0.5 * i)
    # TopMetal1: bus under row 0 (vctrl), column straps between rows
    tm = lambda x1, y1, x2, y2: Pt.box(L_TM1, x1, y1, x2, y2)
    ybus = YA - 2.52
    tm(XA0 - 3.0, ybus - 1.0, xe - 0.6, ybus + 1.0)
    for c in range(NCOL):
        xc = XA0 + c * PX + UNIT / 2
        for r in range(-1, nrow - 1):
            lo, hi = kinds.get((r, c), "clf" if r < 0 else None), kinds.get((r + 1, c))
            if hi is None or lo is None or (lo == "csw") != (hi == "csw"):
                continue
            y1 = ybus + 1.0 if r < 0 else YA + r * PY + UNIT - 0.18
            tm(xc - 1.0, y1 - 0.1, xc + 1.0, YA + (r + 1) * PY + 0.28)
    # column cc above C_sw joins column cc - 1 in row rr + 2
    if (rr + 2, cc) in kinds:
        yc = YA + (rr + 2) * PY + UNIT / 2
        tm(XA0 + (cc - 1) * PX + UNIT - 0.6, yc - 1.0, XA0 + cc * PX + 0.6, yc + 1.0)
    # vctrl drops: TopMetal1 bus to the Metal3 strap at both ends of the bus
    y_vs = ybus
    for xd in (XA0 - 1.9, xe - 2.0):
        Pt.stack("TopMetal1", xd, y_vs)
    # C_sw: its strap between rows rr and rr + 1 drops to Metal3 through a Metal5 island in the strip gap
    xcs = XA0 + cc * PX + UNIT / 2
    ycs = YA + rr * PY + UNIT + 0.6 + 1.0
    Pt.stack("TopMetal1", xcs, ycs, n=2, nt=1, bottom="Metal3")
    # vctrl: column 0's strap drops to Metal3 the same way in the strip gap nearest the switches' tracks, so the
    # switches reach C_lf through a short spine; the bus's two drops feed the bottom strap and its pads
    yt = sum(t[0] for t in tracks["vctrl"]) / len(tracks["vctrl"])
    rd = min(range(nrow - 1), key=lambda r: abs(YA + r * PY + UNIT + 1.6 - yt))
    ydr = YA + rd * PY + UNIT + 0.6 + 1.0
    Pt.stack("TopMetal1", XA0 + UNIT / 2, ydr, n=2, nt=1)
    tracks["vctrl"].append((ydr, right_x["vctrl"], XA0 + UNIT / 2))

    # ---- the big MIMs above the array: CCM (vbp over vrep), CDUM (dum over vss), CCF (gn over dum)
    y_big = YA + (nrow - 1) * PY + UNIT + 0.6 + 3.0
    big = [("CCM", 26.0, "vbp", "vrep", XA0 + 3.0, y_big, 2.0),           # top plate's tab height last
           ("CDUM", 18.0, "dum", "vss", XA0 + 3.0 + 26.0 + 0.6 + 0.6 + 4.3, y_big, 6.0),
           ("CCF", 11.0, "gn", "dum", XA0 + 3.0, y_big + 26.0 + 1.2 + 3.0, 2.0)]
    drops = []                              # (x, y, net) Metal3 points the spines must reach
    for (nm, s, ntop, nbot, bx, by, ht) in big:
        Pt.pcell("cmim", {"w": "%gu" % s, "l": "%gu" % s}, bx, by)
        # top plate: a TopMetal1 tab to the left over its own Metal5 island
        tm(bx - 3.3, by + ht - 1.05, bx + 1.0, by + ht + 1.05)
        Pt.stack("TopMetal1", bx - 2.25, by + ht)
        drops.append((bx - 2.25, by + ht, ntop))
        # bottom plate: a Metal5 tab below-left with a stack to Metal3
        Pt.box(L_M5, bx - 0.6, by - 0.6, bx + 2.2, by - 2.0)
        Pt.stack("Metal5", bx + 1.2, by - 1.4)
        drops.append((bx + 1.2, by - 1.4, nbot))
    y_mims_top = y_big + 26.0 + 1.2 + 3.0 + 11.6

    # ---- height, rails and the top port band
    y_band0 = max(y_rows_top, y_mims_top) + 0.8
    H = y_band0 + 1.4 * len(BAND) + 0.6 + W_RAIL
    W = max(xs_vss + 0.9, big[1][4] + 18.6) + 2.5
    Pt.box(L_M3, 0, 0, W, W_RAIL)
    Pt.box(L_M3, 0, H - W_RAIL, W, H)
    pins["vss"] = [pya.DBox(0, 0, W, W_RAIL)]
    pins["vdd"] = [pya.DBox(0, H - W_RAIL, W, H)]
    for i, net in enumerate(BAND):
        yy = y_band0 + 1.4 * i
        tracks.setdefault(net, []).append((yy, right_x[net], W))
        pins[net] = [pya.DBox(W - 1.0, yy - 0.5, W, yy + 0.5)]
        Pt.box(L_M3, W - 1.0, yy - 0.5, W, yy + 0.5)
    # vctrl strap at the bottom: the bus's two drops, the bottom pad (on the left drop) and the right pad
    xpb = XA0 - 2.4
    Pt.box(L_M3, xpb, y_vs - 0.3, W, y_vs + 0.3)
    pins["vctrl"] = [pya.DBox(xpb, y_vs - 0.5, xpb + 1.0, y_vs + 0.5), pya.DBox(W - 1.0, y_vs - 0.5, W, y_vs + 0.5)]
    for b in pins["vctrl"]:
        Pt.box(L_M3, b.left, b.bottom, b.right, b.top)
    # csw: from its island down under row rr's Metal5 strip (vss shields it from vctrl's TopMetal1), then right
    ycw = YA + rr * PY + UNIT - 1.0
    Pt.box(L_M3, xcs - 0.15, ycw - 0.15, xcs + 0.15, ycs + 0.3)
    Pt.box(L_M3, xcs - 0.15, ycw - 0.15, W, ycw + 0.15)
    pins["csw"] = [pya.DBox(W - 1.0, ycw - 0.5, W, ycw + 0.5)]
    Pt.box(L_M3, W - 1.0, ycw - 0.5, W, ycw + 0.5)
    # big MIM drops: vss ones to the array's vss spine, the others to their right spines
    for (dx, dy, net) in drops:
        if net == "vss":
            Pt.box(L_M3, dx, dy - 0.3, xs_vss, dy + 0.3)
            Pt.box(L_M2, xs_vss - 0.35, YA, xs_vss + 0.35, dy + 0.4)
            Pt.v2(xs_vss, dy)
        else:
            tracks[net].append((dy, right_x[net], dx))

    # ---- the shields beside vctrl's spine: Metal2 from the vss rail, and from the vdd rail, past its whole length
    yv = [t[0] for t in tracks["vctrl"]]
    xsh = right_x["shield_vss"]
    Pt.box(L_M2, xsh - 0.13, 0.35, xsh + 0.13, max(yv) + 0.5)
    for yy in (0.5, 1.0, 1.5):
        Pt.v2(xsh, yy)
    xsh = right_x["shield_vdd"]
    Pt.box(L_M2, xsh - 0.13, min(yv) - 0.5, xsh + 0.13, H - 0.35)
    for yy in (H - 0.5, H - 1.0, H - 1.5):
        Pt.v2(xsh, yy)

    # ---- left pads
    for net in LEFT_PADS:
        yy, x1, x2 = tracks[net][0]
        tracks[net][0] = (yy, 0.0, x2)
        pins[net] = [pya.DBox(0, yy - 0.5, 1.0, yy + 0.5)]
        Pt.box(L_M3, 0, yy - 0.5, 1.0, yy + 0.5)

    # ---- tracks (Metal3) and spines (Metal2)
    for net, tl in tracks.items():
        xsp = LEFT_SPINES.get(net, right_x.get(net))
        multi = len(tl) > 1 or net in ("vdd", "vss")
        vias = []
        for (yy, x1, x2) in tl:
            if multi:
                assert xsp is not None, net
                x1, x2 = min(x1, xsp), max(x2, xsp)
                if all(abs(yy - v) > 0.45 for v in vias):   # a MIM's drop may land on a channel's track
                    Pt.v2(xsp, yy)
                    vias.append(yy)
            Pt.box(L_M3, max(x1 - 0.15, 0.0), yy - 0.15, min(x2 + 0.15, W), yy + 0.15)
        if multi:
            ys = [t[0] for t in tl]
            if net == "vss":
                ys.append(W_RAIL / 2)
            if net == "vdd":
                ys.append(H - W_RAIL / 2)
            wsp = 0.8 if net in ("vdd", "vss") else 0.26
            Pt.box(L_M2, xsp - wsp / 2, min(ys) - 0.15, xsp + wsp / 2, max(ys) + 0.15)
            if net in ("vdd", "vss"):
                Pt.v2(xsp, ys[-1])
    if labels:
        for net, bl in pins.items():
            b = bl[0]
            Pt.box(L_M3PIN, b.left, b.bottom, b.right, b.top)
            for l in (L_M3PIN, L_M3TXT):
                Pt.cell.shapes(Pt.li(l)).insert(pya.DText(net, b.center().x, b.center().y))
    return Pt.cell, pins


if __name__ == "__main__" or "out" in globals():
    ly = pya.Layout()
    ly.dbu = 0.001
    cell, pins = draw(ly, labels=True, name="cp")
    bb = cell.dbbox()
    print("cp: %.2f x %.2f um, bbox %s" % (bb.width(), bb.height(), bb))
    for net in sorted(pins):
        print("  pin %-9s %s" % (net, ", ".join(str(b) for b in pins[net])))
    ly.write(out)
