# vcdl, the delay line of pfd_cp_vcdl, drawn from cells/vcdl.sch (IHP SG13G2, KLayout script).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/line.py -rd out=build/layout_line/vcdl.gds
#
# Floor plan (um; 230 x 162.52, lower-left at 0,0). The line is the block's bottom row: the detector sits above its
# left part, the pump above its right part.
#
#   160.0 - 162.5  vdd rail, Metal3, full width
#   158.3 - 159.3  top pads: out (x 74.8, above the output pair), vctrl (x 222.4, at the right street)
#   127.4 - 157.7  the stage row: logic XI2 XI3 XI1 XG1 XG2 XG3 with MNT and CT (x 14-27), stages 1-8 left to right
#                  (x 29.7-66.5, pitch 4.6), MPO1/MNO1 and MPO2/MNO2, the row's ends (x 76-80: the bias strips
#                  and supplies meet the middle street); MIMs CPB CNF CSF CPF (x 86-199)
#    99 - 125      PMOS rows under one NWell: MPF | MSW0-3 (trim switches, L = 0.13); MPFB | MSF0-3; MPBD MPFD |
#                  MPF0-3 (each fast mirror under its switch)
#    61 - 96       the DC mirrors, L = 2 um, four rows under one NWell (ntap strip between B and C):
#                  MPD1 | MPT3a MPB1 MPTM; MPD2 | MPT3b MPB2; MPY1 | MPT2 MPT1 MPT0; MPY2 | MPY3 MPY4
#    48 - 59       NMOS row: MNS MNR MN0 MNB MNM | MNF MFA MFB MNFM (ptap strip above)
#     7 - 43       resistor field: rppd bars lying horizontal (b = 0), parallel bars stacked, a Metal1 strap over
#                  each end's heads: RNS RN0 RNR RFA RFA RFB RNF RPF2 / RPF / RT0-3 RPB RPD RPY / RSF RPT / RFB
#     3.1 - 4.1    bottom pads: in, ring, t0, t1, t2, t3 (x 1.0-7.5, on the left street), ib_vcdl (x 25.4)
#     0 - 2.5      vss rail, Metal3, full width
#
# Each transistor is one kit PCell with its m drawn as ng fingers of the schematic's w (the large ones in two or
# four PCells); LVS adds the parallel fingers and compares the total width. A device's even columns join in a Metal1
# comb on the gate's side, its odd columns in one on the far side, its gates in a poly bar with a Metal1 strip
# beyond the near comb; a diode has its drain on the near comb, joined to the gate strip by its outer columns.
# The eight stages are one drawn column stepped at STAGE_DX; their four bias gates and their vdd and vss combs run
# through all eight as continuous strips, so every stage's nodes see the same wiring.
# Wiring: Metal1 inside devices, Metal2 vertical, Metal3 horizontal in the channels between rows; verticals that
# pass several rows run in the left street (pads), the middle street (x 76.3-79.3: the stage row's bias and supply
# lines) and the right street (vctrl). Metal4 only under the MIMs' plate tabs (the stack to each plate, 0.4 um pads);
# nothing of this part's own above Metal3 elsewhere.
#
# Checked (signoff run of a scratch analog configuration of this part alone, --only drc,lvs,pex): the kit's DRC deck
# with no violation, LVS 126 devices and 11 ports matching cells/vcdl.sch's LVS netlist, pex (C only) 2896 fF of
# wiring. Not checked here: antennas, density (signoff runs neither on this part).
import os

import pya

LY_DBU = 0.001

# Layers (GDS layer, datatype) of the kit
L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_V2, L_M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
L_V3, L_M4, L_V4, L_M5, L_TV1, L_TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
L_NW, L_PSD = (31, 0), (14, 0)
L_M3PIN, L_M3TXT = (30, 2), (30, 25)


def snap(v):
    return round(v / 0.005) * 0.005


class Part:
    """The drawing state: layout, cell and the small helpers that put shapes at stated coordinates."""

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

    def pcell(self, name, params, x, y, rot=0):
        pc = self.ly.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DCplxTrans(1.0, rot, False, x, y)))
        return pc

    # --- vias: Via1 / Via2 of 0.19 um; pads 0.29 um square (0.05 um all round), or narrow (0.2 um across a
    # vertical Metal2 wire, 0.2 um high on a horizontal Metal3 one) where stubs run 0.48 um apart; m1=False on a
    # standard cell's pin, which is wide enough itself
    def v1(self, x, y, m1=True, narrow=False):
        x, y = snap(x), snap(y)
        a = 0.1 if narrow else 0.145
        self.box(L_V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if m1:
            self.box(L_M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(L_M2, x - a, y - 0.145, x + a, y + 0.145)

    def v2(self, x, y, narrow=False):
        x, y = snap(x), snap(y)
        a = 0.1 if narrow else 0.145
        self.box(L_V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(L_M2, x - a, y - 0.145, x + a, y + 0.145)
        self.box(L_M3, x - 0.145, y - a, x + 0.145, y + a)

    def v12(self, x, y, m1=True, narrow=False):
        self.v1(x, y, m1, narrow)
        self.v2(x, y, narrow)

    def m2v(self, x, y1, y2, w=0.3):
        x, y1, y2 = snap(x), snap(y1), snap(y2)
        self.box(L_M2, x - w / 2, min(y1, y2) - 0.145, x + w / 2, max(y1, y2) + 0.145)

    def m3h(self, y, x1, x2, w=0.3):
        y, x1, x2 = snap(y), snap(x1), snap(x2)
        self.box(L_M3, min(x1, x2) - 0.145, y - w / 2, max(x1, x2) + 0.145, y + w / 2)

    def m1h(self, y, x1, x2, w=0.3):
        self.box(L_M1, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)

    def mos(self, kind, wf, l, nf, x, y, gate="b", diode=False, bar=None):
        """One PCell of nf fingers of width wf at Activ lower-left (x, y). Returns the centre lines of its even comb
        ('e': columns 0, 2, ...), odd comb ('o') and gate strip ('g') as (y, x1, x2), and its x extent."""
        self.pcell(kind, {"w": "%.4gu" % (wf * nf), "l": "%.4gu" % l, "ng": str(nf)}, x, y)
        p = l + 0.38
        xl = x + nf * p + 0.3
        cols = [x + 0.15 + i * p for i in range(nf + 1)]
        gl = [x + 0.34 + i * p for i in range(nf)]
        if gate == "b":
            near = lambda o: y - o
            far = lambda o: y + wf + o
        else:
            near = lambda o: y + wf + o
            far = lambda o: y - o
        for i, c in enumerate(cols):
            if i % 2 == 0:
                self.box(L_M1, c - 0.08, near(0), c + 0.08, near(1.2 if diode and i in (0, nf - nf % 2) else 0.6))
            else:
                self.box(L_M1, c - 0.08, far(0), c + 0.08, far(0.6))
        bx1, bx2 = (gl[0] - 0.1, gl[-1] + l + 0.1) if bar is None else bar
        for g in gl:
            self.box(L_POLY, g, near(0), g + l, near(1.25))
            self.box(L_CONT, g + l / 2 - 0.08, near(1.1) - 0.08, g + l / 2 + 0.08, near(1.1) + 0.08)
        self.box(L_POLY, bx1, near(0.95), bx2, near(1.25))
        if diode:
            bx1, bx2 = x + 0.07, xl - 0.07
        self.box(L_M1, bx1, near(1.0), bx2, near(1.2))
        self.box(L_M1, x + 0.07, near(0.45), xl - 0.07, near(0.75))
        self.box(L_M1, x + 0.07, far(0.45), xl - 0.07, far(0.75))
        return {"e": (near(0.6), x + 0.07, xl - 0.07), "o": (far(0.6), x + 0.07, xl - 0.07),
                "g": (near(1.1), bx1, bx2), "x2": xl}

    def cmim(self, w, x, y):
        """A MIM of w x w um with its MIM corner at (x, y). The bottom plate (Metal5) leaves by a tab on the left, the
        top plate (TopMetal1) by a tab on the right; each tab comes down to a Metal3 landing through Metal4, which
        stays inside the capacitor's footprint. Returns the Metal3 landings (bottom, top) as points."""
        self.pcell("cmim", {"w": "%.4gu" % w, "l": "%.4gu" % w}, x, y)
        # bottom plate: Metal5 tab, Via4, Metal4, Via3 to Metal3
        bx, by = x - 1.2, y + 0.4
        self.box(L_M5, x - 1.6, y, x - 0.5, y + 1.6)
        for lv, lm in ((L_V4, L_M4), (L_V3, L_M3)):
            self.box(lv, bx - 0.095, by - 0.095, bx + 0.095, by + 0.095)
            self.box(lm, bx - 0.2, by - 0.2, bx + 0.2, by + 0.2)
        # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island, Via4, Metal4, Via3 to Metal3
        tx, ty = x + w + 1.8, y + 1.3
        self.box(L_TM1, x + w - 2.12, y + 0.48, x + w + 2.6, y + 2.12)
        self.box(L_TV1, tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
        self.box(L_M5, tx - 0.6, ty - 0.6, tx + 0.6, ty + 0.6)
        for lv, lm in ((L_V4, L_M4), (L_V3, L_M3)):
            self.box(lv, tx - 0.095, ty - 0.095, tx + 0.095, ty + 0.095)
            self.box(lm, tx - 0.2, ty - 0.2, tx + 0.2, ty + 0.2)
        return (bx, by), (tx, ty)

    def std(self, name, x, y):
        """A kit standard cell, copied once from the kit's GDS into this layout (only the cells used)."""
        c = self.ly.cell(name)
        if c is None:
            src = pya.Layout()
            src.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
            c = self.ly.create_cell(name)
            c.copy_tree(src.cell(name))
        self.cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x, y)))


# ---------------------------------------------------------------------------------------------------------------
# The stage row: eight starved inverters, the output pair, the input logic on the left.
# Heights (um) above the row's origin, from the bottom: ptap strip, MSNF (gate strip vbnf below it), MSN (vbnd
# above), MN, MP (the stage node s between them), MSPF (vbpf below), MSP (vbpd above), ntap strip.
STAGE_DX = 4.6          # a stage's pitch: a 4-finger L = 0.5 um device (3.82 um) and 0.78 um between stages
A_MSNF, A_MSN, A_MN, A_MP, A_MSPF, A_MSP = 2.3, 5.8, 10.6, 13.1, 17.9, 23.4   # Activ bottoms
Y_PTAP, Y_NTAP = -0.4, 29.0
# centre lines of the continuous strips and combs
Y_VBNF, Y_VSS1, Y_NPL, Y_VSS2, Y_VBND = 1.2, 1.7, 5.05, 8.4, 8.9
Y_NMN, Y_GMN, Y_S, Y_GMP, Y_PMP = 10.0, 9.5, 12.35, 16.2, 15.7
Y_VBPF, Y_VDD1, Y_PPL, Y_VDD2, Y_VBPD = 16.8, 17.3, 22.65, 28.0, 28.5
Y_PSTRIP, Y_NSTRIP = 0.1, 29.5
YC = 10.5               # the logic cells' origin (VSS rail centre)
G_DX = -0.9             # a stage's input via, left of its devices (on the previous stage's s plate)
PN_DX = 1.6             # the p and n verticals inside a stage


def stage_row(P, XS, YS):
    """Draws the line's stage row with its lower-left stage at (XS, YS); returns the row's named points."""
    X = lambda k: XS + k * STAGE_DX
    for k in range(8):
        x = X(k)
        P.mos("nmos", 2.0, 0.5, 4, x, YS + A_MSNF, gate="b")           # MSNF: S vss (even, below), D n
        P.mos("nmos", 2.0, 0.5, 4, x, YS + A_MSN, gate="t")            # MSN: S vss (even, above), D n
        P.mos("nmos", 1.0, 0.26, 4, x, YS + A_MN, gate="b")            # MN: S n (even, below), D s
        P.mos("pmos", 2.0, 0.26, 4, x, YS + A_MP, gate="t")            # MP: S p (even, above), D s
        P.mos("pmos", 4.0, 0.5, 4, x, YS + A_MSPF, gate="b")           # MSPF: S vdd (even, below), D p
        P.mos("pmos", 4.0, 0.5, 4, x, YS + A_MSP, gate="t")            # MSP: S vdd (even, above), D p
        # the n and p plates between the facing odd combs, the s plate out to the next stage's input via
        P.box(L_M1, x + 0.07, YS + Y_NPL - 0.3, x + 3.75, YS + Y_NPL + 0.3)
        P.box(L_M1, x + 0.07, YS + Y_PPL - 0.3, x + 3.75, YS + Y_PPL + 0.3)
        P.box(L_M1, x + 0.07, YS + Y_S - 0.3, x + STAGE_DX + G_DX + 0.15, YS + Y_S + 0.3)
        # n: MN's source comb down to the n plate; p: the p plate down to MP's source comb
        P.v1(x + PN_DX, YS + Y_NMN); P.v1(x + PN_DX, YS + Y_NPL); P.m2v(x + PN_DX, YS + Y_NPL, YS + Y_NMN)
        P.v1(x + PN_DX, YS + Y_PMP); P.v1(x + PN_DX, YS + Y_PPL); P.m2v(x + PN_DX, YS + Y_PMP, YS + Y_PPL)
    for k in range(10):
        # every input: MP's and MN's gate strips out to the input via, joined by Metal2, landing on the s plate
        x = X(k)
        gmp = Y_GMP if k < 9 else 15.7
        P.box(L_M1, x + G_DX - 0.145, YS + gmp - 0.1, x + 0.4, YS + gmp + 0.1)
        P.box(L_M1, x + G_DX - 0.145, YS + Y_GMN - 0.1, x + 0.4, YS + Y_GMN + 0.1)
        P.v1(x + G_DX, YS + gmp); P.v1(x + G_DX, YS + Y_GMN); P.m2v(x + G_DX, YS + Y_GMN, YS + gmp)
        if k > 0:
            P.v1(x + G_DX, YS + Y_S)
    # the output pair: MPO1/MNO1 (outb) at stage 9's place, MPO2/MNO2 (out) at stage 10's
    x9, x10 = X(8), X(9)
    P.mos("nmos", 1.0, 0.13, 4, x9, YS + A_MN, gate="b")               # MNO1: S vss (even, below), D outb
    P.mos("pmos", 2.0, 0.13, 4, x9, YS + A_MP, gate="t")               # MPO1: S vdd (even, above), D outb
    P.mos("nmos", 0.75, 0.13, 4, x10, YS + A_MN, gate="b")             # MNO2: 3 um in 4 fingers; S vss, D out
    P.mos("pmos", 1.5, 0.13, 4, x10, YS + A_MP, gate="t")              # MPO2: 6 um in 4 fingers; S vdd, D out
    P.box(L_M1, x9 + 0.07, YS + Y_S - 0.3, x9 + STAGE_DX + G_DX + 0.15, YS + Y_S + 0.3)
    P.box(L_M1, x10 + 0.07, YS + 11.8, x10 + 2.27, YS + Y_S + 0.3)
    P.box(L_M1, x10 + 0.07, YS + Y_S - 0.3, x10 + 3.85, YS + Y_S + 0.3)
    for x, yp in ((x9, 15.7), (x10, 15.2)):
        P.v1(x + 1.0, YS + yp); P.v1(x + 1.0, YS + Y_VDD1); P.m2v(x + 1.0, YS + yp, YS + Y_VDD1)
        P.v1(x + 1.0, YS + Y_NMN); P.v1(x + 1.0, YS + Y_VSS2); P.m2v(x + 1.0, YS + Y_VSS2, YS + Y_NMN)
    # continuous strips: the four bias gates (poly bar and Metal1), the vdd and vss combs, the tap strips
    XE0 = X(10)
    XE = XE0 + 4.0
    for yc in (Y_VBNF, Y_VBND, Y_VBPF, Y_VBPD):
        P.box(L_POLY, XS + 0.2, YS + yc - 0.15, X(7) + 3.7, YS + yc + 0.15)
        P.box(L_M1, XS + 0.2, YS + yc - 0.1, XE, YS + yc + 0.1)
    for yc in (Y_VSS1, Y_VDD2):
        P.box(L_M1, XS + 0.07, YS + yc - 0.15, XE, YS + yc + 0.15)
    for yc in (Y_VSS2, Y_VDD1):
        P.box(L_M1, XS - 17.0, YS + yc - 0.15, XE, YS + yc + 0.15)
    for k in range(11):
        P.pcell("ptap1", {"w": "1u", "l": "1u"}, X(k) + 1.5, YS + Y_PTAP)
        P.pcell("ntap1", {"w": "1u", "l": "1u"}, X(k) + 1.5, YS + Y_NTAP)
    P.box(L_M1, XS, YS + Y_PSTRIP - 0.3, XE, YS + Y_PSTRIP + 0.3)
    P.box(L_M1, XS, YS + Y_NSTRIP - 0.3, XE, YS + Y_NSTRIP + 0.3)
    P.box(L_NW, XS - 1.2, YS + A_MP - 0.31, XE0 + 0.3, YS + Y_NTAP + 1.24)
    P.box(L_NW, XS - 2.5, YS + A_MP - 0.31, XS - 1.0, YS + YC + 4.17)      # joins the logic cells' NWell
    # the row's right end: a Metal2 vertical a net, its vias on the strips it joins
    ends = {"vbnf": (0.6, [Y_VBNF]), "vbnd": (1.2, [Y_VBND]), "vbpf": (1.8, [Y_VBPF]), "vbpd": (2.4, [Y_VBPD]),
            "vss": (3.0, [Y_PSTRIP, Y_VSS1, Y_VSS2]), "vdd": (3.6, [Y_VDD1, Y_VDD2, Y_NSTRIP])}
    pts = {}
    for net, (dx, ys) in ends.items():
        for yc in ys:
            P.v1(XE0 + dx, YS + yc)
        pts[net] = (XE0 + dx, [YS + yc for yc in ys])
    # the output: its plate's via and a Metal2 vertical up to the top edge's pad (drawn by the caller)
    P.v1(x10 + 3.7, YS + Y_S)
    pts["out"] = (x10 + 3.7, YS + Y_S)
    # outb back to the logic on Metal3 (from stage 10's input vertical)
    P.v2(x10 + G_DX, YS + 13.9)
    pts["outb"] = (x10 + G_DX, YS + 13.9)
    pts["lin"] = (XS + G_DX, YS + Y_S)
    P.v2(XS + G_DX, YS + Y_S)
    pts["XE"] = XE
    return pts


def logic(P, x0, YS, pts):
    """The ring's input logic left of the stage row: XI2 XI3 XI1 XG1 XG2 XG3 abutted (cell origin x0), MNT, CT."""
    yc = YS + YC
    order = [("sg13g2_inv_1", "XI2"), ("sg13g2_inv_1", "XI3"), ("sg13g2_inv_1", "XI1"),
             ("sg13g2_nand2_1", "XG1"), ("sg13g2_nand2_1", "XG2"), ("sg13g2_nand2_1", "XG3")]
    pin = {}
    x = x0
    for cname, inst in order:
        P.std(cname, x, yc)
        if cname == "sg13g2_inv_1":
            pin[inst + ".A"] = (x + 0.47, yc + 1.685, True)
            pin[inst + ".Y"] = (x + 0.97, yc + 2.7, True)
            x += 1.44
        else:
            pin[inst + ".B"] = (x + 0.475, yc + 1.685, True)
            pin[inst + ".A"] = (x + 1.435, yc + 1.685, True)
            pin[inst + ".Y"] = (x + 0.96, yc + 2.7, True)
            x += 1.92
    # the cells' rails out to the left, to Metal2 stubs down to the vss comb and up to the vdd comb
    P.box(L_M1, x0 - 1.0, yc - 0.22, x0, yc + 0.22)
    P.box(L_M1, x0 - 1.0, yc + 3.78 - 0.22, x0, yc + 3.78 + 0.22)
    P.v1(x0 - 0.6, yc); P.v1(x0 - 0.6, YS + Y_VSS2); P.m2v(x0 - 0.6, YS + Y_VSS2, yc)
    P.v1(x0 - 0.6, yc + 3.78); P.v1(x0 - 0.6, YS + Y_VDD1); P.m2v(x0 - 0.6, yc + 3.78, YS + Y_VDD1)
    # tracks above (U) and below (B) the cells
    U = [yc + 3.78 + 0.7 + 0.6 * i for i in range(4)]
    B = [yc - 0.7 - 0.6 * i for i in range(3)]

    def net(points, ytrack):
        xs = []
        for (px, py, onpin) in points:
            P.v1(px, py, m1=not onpin, narrow=True); P.m2v(px, py, ytrack, w=0.2); P.v2(px, ytrack, narrow=True)
            xs.append(px)
        P.m3h(ytrack, min(xs), max(xs))

    net([pin["XI2.Y"], pin["XI3.A"]], U[0])                         # vtb
    net([pin["XG2.Y"], pin["XG3.B"]], U[0])                         # nb
    net([pin["XG1.Y"], pin["XG3.A"]], U[1])                         # na
    net([pin["XI3.Y"], pin["XG2.B"]], U[2])                         # en
    # MNT: the timer's reset, left of the cells; S vss (even comb, below), D vt (odd, above), G ringb
    mx, my = x0 - 3.2, yc + 0.6
    d = P.mos("nmos", 0.5, 0.13, 1, mx, my, gate="b")
    P.v1(mx + 0.17, d["e"][0], narrow=True); P.v1(mx + 0.17, YS + Y_VSS2, narrow=True)
    P.m2v(mx + 0.17, YS + Y_VSS2, d["e"][0], w=0.2)
    gx = mx + 0.77
    P.box(L_M1, d["g"][1], d["g"][0] - 0.1, gx + 0.145, d["g"][0] + 0.1)
    net([pin["XI1.Y"], pin["XG1.B"], (gx, d["g"][0], False)], U[3])      # ringb
    # CT, the timer's capacitor, above the cells: bottom plate to the vss comb, top plate on the vt track
    yvt = YS + 20.3
    (bx, by), (tx, ty) = P.cmim(6.0, x0, YS + 19.0)
    P.v2(bx, by); P.m2v(bx, by, YS + Y_VSS2); P.v1(bx, YS + Y_VSS2)
    # vt: CT's top plate, MNT's drain, XI2's input, on a Metal3 track at yvt
    net([(mx + 0.17, d["o"][0], False), pin["XI2.A"]], yvt)
    P.m3h(yvt, mx + 0.17, tx)
    # lin: XG3's output straight across on Metal3 to stage 1's input via
    lx, ly_ = pin["XG3.Y"][0], pts["lin"][1]
    P.v12(lx, ly_, m1=False, narrow=True); P.m3h(ly_, lx, pts["lin"][0])
    P.box(L_M2, snap(lx) - 0.1, snap(ly_) - 0.375, snap(lx) + 0.1, snap(ly_) + 0.375)    # Metal2's least area
    # outb: from stage 10's input vertical, on Metal3 to XG2's input A
    ox, oy = pin["XG2.A"][:2]
    P.v1(ox, oy, m1=False, narrow=True); P.m2v(ox, oy, pts["outb"][1], w=0.2); P.v2(ox, pts["outb"][1], narrow=True)
    P.m3h(pts["outb"][1], ox, pts["outb"][0])
    # in and ring: their pins' stubs go down to tracks B[0], B[1], which run out to the left
    return {"in": (pin["XG1.A"], B[0]), "ring": (pin["XI1.A"], B[1]), "vt": (mx + 0.17 - 0.6, yvt)}


# ---------------------------------------------------------------------------------------------------------------
# The bias part, under the stage row. Every device: gate strip and even comb below its Activ, odd comb above; a
# diode has its drain on the even comb (joined to its gate strip by its outer columns).
W = 230.0                       # the part's width; devices between x = 9 and 221, a middle street at 75.5-81
LEFT_PADS = {"in": 1.0, "ring": 2.3, "t0": 3.6, "t1": 4.9, "t2": 6.2, "t3": 7.5}   # bottom pads, their verticals
IB_PAD = 25.4                   # ib_vcdl's bottom pad, in a free lane of the resistor field
S_VBNF, S_VBND, S_VBPF, S_VBPD, S_VSS, S_VDD = 76.3, 76.9, 77.5, 78.1, 78.7, 79.3   # middle street = row ends
S_VCTRL = 222.4                 # vctrl's vertical, in the right street, up to its top pad
# name: (kind, finger w, l, fingers, x, diode, even, odd, gate)
DEVS = {
    # NMOS row: the bias input, the fast V-to-I, the n-side diodes
    "MNS": ("nmos", 7.68, 2.0, 8, 9.0, False, "ns", "vpf", "vbs"),        # standing current I_s
    "MNR": ("nmos", 8.0, 2.0, 2, 30.74, True, "ib_vcdl", "nr", "ib_vcdl"),
    "MN0": ("nmos", 8.0, 2.0, 4, 38.2, False, "n0", "vpd", "ib_vcdl"),
    "MNB": ("nmos", 2.94, 0.5, 8, 50.42, True, "vbnd0", "vss", "vbnd0"),
    "MNM": ("nmos", 2.94, 0.5, 4, 60.16, False, "vss", "vbpd0", "vbnd"),
    "MNF": ("nmos", 2.0, 0.5, 32, 81.0, True, "vbnf", "vss", "vbnf"),
    "MFA": ("nmos", 0.525, 0.5, 24, 111.86, False, "nfa", "vpf", "vctrl"),
    "MFB": ("nmos", 1.25, 0.5, 24, 135.68, False, "nfb", "vpf", "vctrl"),
    "MNFM": ("nmos", 2.0, 0.5, 32, 159.5, False, "vss", "vbpf", "vbnf"),
    # the DC mirrors, L = 2 um, rows A-D (m split over PCells: MPD 26+26, MPT3 32+32, MPB 20+20, MPY 4 x 25)
    "MPD1": ("pmos", 2.0, 2.0, 26, 9.0, True, "vpd", "zd", "vpd"),
    "MPT3a": ("pmos", 2.0, 2.0, 32, 81.0, False, "z3", "vbnd0", "vpdf"),
    "MPB1": ("pmos", 2.0, 2.0, 20, 159.86, False, "zb", "vbnd0", "vpdf"),
    "MPTM": ("pmos", 2.0, 2.0, 1, 213.0, False, "zt", "vt", "vpdf"),
    "MPD2": ("pmos", 2.0, 2.0, 26, 9.0, True, "vpd", "zd", "vpd"),
    "MPT3b": ("pmos", 2.0, 2.0, 32, 81.0, False, "z3", "vbnd0", "vpdf"),
    "MPB2": ("pmos", 2.0, 2.0, 20, 159.86, False, "zb", "vbnd0", "vpdf"),
    "MPY1": ("pmos", 2.0, 2.0, 25, 9.0, False, "zy", "nfb", "vpdf"),
    "MPT2": ("pmos", 2.0, 2.0, 32, 81.0, False, "z2", "vbnd0", "vpdf"),
    "MPT1": ("pmos", 2.0, 2.0, 16, 159.86, False, "z1", "vbnd0", "vpdf"),
    "MPT0": ("pmos", 2.0, 2.0, 8, 200.64, False, "z0", "vbnd0", "vpdf"),
    "MPY2": ("pmos", 2.0, 2.0, 25, 9.0, False, "zy", "nfb", "vpdf"),
    "MPY3": ("pmos", 2.0, 2.0, 25, 81.0, False, "zy", "nfb", "vpdf"),
    "MPY4": ("pmos", 2.0, 2.0, 25, 143.2, False, "zy", "nfb", "vpdf"),
    # trim switches (L = 0.13 um) and the fast PMOS diodes and mirrors (L = 0.5 um)
    "MPF": ("pmos", 2.0, 0.5, 52, 9.0, True, "vpf", "vdd", "vpf"),
    "MSW0": ("pmos", 1.0, 0.13, 16, 81.0, False, "vdd", "y0", "t0"),
    "MSW1": ("pmos", 1.0, 0.13, 32, 91.86, False, "vdd", "y1", "t1"),
    "MSW2": ("pmos", 1.0, 0.13, 64, 110.88, False, "vdd", "y2", "t2"),
    "MSW3": ("pmos", 1.0, 0.13, 128, 146.22, False, "vdd", "y3", "t3"),
    "MPFB": ("pmos", 1.34, 0.5, 40, 9.0, False, "vdd", "vbnf", "vpf"),
    "MSF0": ("pmos", 1.0, 0.13, 16, 81.0, False, "vdd", "yf0", "t0"),
    "MSF1": ("pmos", 1.0, 0.13, 32, 91.86, False, "vdd", "yf1", "t1"),
    "MSF2": ("pmos", 1.0, 0.13, 64, 110.88, False, "vdd", "yf2", "t2"),
    "MSF3": ("pmos", 1.0, 0.13, 128, 146.22, False, "vdd", "yf3", "t3"),
    "MPBD": ("pmos", 5.88, 0.5, 4, 9.0, True, "vbpd0", "vdd", "vbpd0"),
    "MPFD": ("pmos", 4.0, 0.5, 32, 15.22, True, "vbpf", "vdd", "vbpf"),
    "MPF0": ("pmos", 1.34, 0.5, 8, 81.0, False, "yf0", "vbnf", "vpf"),
    "MPF1": ("pmos", 1.34, 0.5, 16, 91.86, False, "yf1", "vbnf", "vpf"),
    "MPF2": ("pmos", 1.34, 0.5, 32, 110.88, False, "yf2", "vbnf", "vpf"),
    "MPF3": ("pmos", 1.34, 0.5, 64, 146.22, False, "yf3", "vbnf", "vpf"),
}
ROWS = [("N", ["MNS", "MNR", "MN0", "MNB", "MNM", "MNF", "MFA", "MFB", "MNFM"]),
        ("A", ["MPD1", "MPT3a", "MPB1", "MPTM"]), ("B", ["MPD2", "MPT3b", "MPB2"]),
        ("C", ["MPY1", "MPT2", "MPT1", "MPT0"]), ("D", ["MPY2", "MPY3", "MPY4"]),
        ("SA", ["MPF", "MSW0", "MSW1", "MSW2", "MSW3"]), ("SB", ["MPFB", "MSF0", "MSF1", "MSF2", "MSF3"]),
        ("PF", ["MPBD", "MPFD", "MPF0", "MPF1", "MPF2", "MPF3"])]
# channels under each row: (track levels, tap strip) -- C0 under row N ... C7 under row PF, C8 under the stages
CHANNELS = [(8, None), (6, "ptap"), (5, None), (7, "ntap"), (4, None), (6, None), (6, "ntap"), (4, None), (5, None)]

# the resistor field: (name, l, bars, x, first row, band); each group's bars stacked at PITCH_R, horizontal, with a
# Metal1 strap over each end's heads; the left end's net first
PITCH_R = 1.4
RGROUPS = [
    ("RNS", 4.06, 4, 10.0, 0, 1, "ns", "vss"), ("RN0", 7.8, 4, 16.0, 4, 1, "n0", "vss"),
    ("RNR", 3.9, 1, 18.0, 8, 1, "nr", "vss"), ("RFA1", 70.0, 12, 27.0, 0, 1, "vss", "nfa"),
    ("RFA2", 70.0, 12, 99.0, 0, 1, "nfa", "vss"), ("RFB", 37.0, 12, 171.0, 0, 1, "vss", "nfb"),
    ("RNF", 5.0, 1, 211.0, 0, 1, "vbnd0", "vbnd"), ("RPF2", 5.0, 1, 213.0, 2, 1, "vbpd0", "vbpd"),
    ("RPF", 195.0, 4, 12.0, 0, 2, "vpd", "vpdf"),
    ("RT0", 75.0, 4, 20.0, 0, 3, "y0", "z0"), ("RT1", 37.5, 4, 100.0, 0, 3, "y1", "z1"),
    ("RT2", 18.8, 4, 140.0, 0, 3, "y2", "z2"), ("RT3", 9.38, 4, 161.0, 0, 3, "y3", "z3"),
    ("RPB", 15.0, 4, 173.0, 0, 3, "vdd", "zb"), ("RPD", 11.5, 4, 190.0, 0, 3, "vdd", "zd"),
    ("RPY", 6.0, 4, 203.5, 0, 3, "vdd", "zy"),
    ("RSF", 195.0, 1, 22.0, 0, 4, "ib_vcdl", "vbs"), ("RPT", 150.0, 1, 25.0, 1, 4, "vdd", "zt"),
    # RFB's other 12 bars: four stacks of three, ends alternating so that neighbours share a strap
    ("RFB3a", 37.0, 3, 62.0, 0, 5, "vss", "nfb"), ("RFB3b", 37.0, 3, 102.0, 0, 5, "nfb", "vss"),
    ("RFB3c", 37.0, 3, 142.0, 0, 5, "vss", "nfb"), ("RFB3d", 37.0, 3, 182.0, 0, 5, "nfb", "vss"),
]
BAND_Y = {1: 7.0, 2: 24.5, 3: 30.8, 4: 37.1, 5: 39.9}     # first bar's lower edge of each band
R0 = {"vdd": 5.2, "vbpd": 5.8}                  # tracks under the field


def field(P):
    """The rppd bars; returns each group's end straps as {net: [(x, y), ...]}."""
    ends = {}
    for name, l, k, x, r0, band, nl, nr in RGROUPS:
        y0 = BAND_Y[band] + r0 * PITCH_R
        for i in range(k):
            P.pcell("rppd", {"w": "0.5u", "l": "%.4gu" % l, "b": "0"}, x + l, y0 + i * PITCH_R, rot=90)
        yb, yt = y0 + 0.02, y0 + (k - 1) * PITCH_R + 0.48
        P.box(L_M1, x - 0.43, yb, x - 0.13, yt)
        P.box(L_M1, x + l + 0.13, yb, x + l + 0.43, yt)
        ends.setdefault(nl, []).append((x - 0.28, (yb + yt) / 2, name))
        ends.setdefault(nr, []).append((x + l + 0.28, (yb + yt) / 2, name))
    # nfa's two straps (RFA1 right, RFA2 left) and vss's (RFA2 right, RFB left) joined across their gaps
    P.box(L_M1, 97.13, BAND_Y[1] + 0.02, 98.87, BAND_Y[1] + 11 * PITCH_R + 0.48)
    P.box(L_M1, 169.13, BAND_Y[1] + 0.02, 170.87, BAND_Y[1] + 11 * PITCH_R + 0.48)
    for x in (99.13, 139.13, 179.13):
        P.box(L_M1, x, BAND_Y[5] + 0.02, x + 2.74, BAND_Y[5] + 2 * PITCH_R + 0.48)
    return ends


def rows(P, y_start):
    """Places the device rows with their channels below; returns the devices' terminals, the channels' track
    levels and tap strip centres, and the top of the last row."""
    dev, chans, ay_of = {}, [], {}
    y = y_start
    for (name, names), (nlev, strip) in zip(ROWS, CHANNELS):
        sy = None
        if strip:
            sy = y + 0.5
            y += 1.6
        lev = [y + 0.6 * j for j in range(nlev)]
        chans.append((lev, sy, strip))
        ay = lev[-1] + 1.9
        ay_of[name] = ay
        top = 0
        for dn in names:
            kind, wf, l, nf, x, diode, ne, no, ng = DEVS[dn]
            d = P.mos(kind, wf, l, nf, x, ay, gate="b", diode=diode)
            d["x"] = x
            dev[dn] = d
            top = max(top, ay + wf + 0.75)
        if strip:
            tap = "ptap1" if strip == "ptap" else "ntap1"
            for k in range(int((W - 19.0) / 4.0) + 1):
                P.pcell(tap, {"w": "1u", "l": "1u"}, 9.0 + 4.0 * k, sy - 0.5)
            P.box(L_M1, 9.0, sy - 0.3, W - 9.0, sy + 0.3)
        y = top + 0.65
    nlev, strip = CHANNELS[-1]
    chans.append(([y + 0.6 * j for j in range(nlev)], None, None))
    # one NWell over the DC mirrors' four rows, one over the switch and fast rows (their tap strips inside)
    P.box(L_NW, 8.5, ay_of["A"] - 0.31, W - 8.5, ay_of["D"] + 2.31)
    P.box(L_NW, 8.5, ay_of["SA"] - 0.31, W - 8.5, ay_of["PF"] + 5.88 + 0.31)
    P.ay = ay_of
    return dev, chans


def route(P, ytrack, items):
    """One net's Metal3 track at ytrack and its Metal2 drops: ("t", x, y) a Metal1 terminal at (x, y) (Via1 there,
    Metal2 to the track, Via2); ("s", x) a Metal2 vertical drawn elsewhere (Via2 only); ("m", x, y) a MIM's Metal3
    landing (Via2 on the track, Metal2 up, Via2 under the landing)."""
    xs = []
    for it in items:
        if it[0] == "t":
            P.v1(it[1], it[2]); P.m2v(it[1], it[2], ytrack); P.v2(it[1], ytrack)
        elif it[0] == "s":
            P.v2(it[1], ytrack)
        else:
            P.v2(it[1], ytrack); P.m2v(it[1], ytrack, it[2]); P.v2(it[1], it[2])
        xs.append(it[1])
    P.m3h(ytrack, min(xs), max(xs))


def vert(P, x, y1, y2, v1=(), v2=()):
    """A Metal2 vertical from y1 to y2 at x, with Via1 at v1's heights and Via2 at v2's."""
    P.m2v(x, y1, y2)
    for y in v1:
        P.v1(x, y)
    for y in v2:
        P.v2(x, y)


def wire(P):
    """Every net of the bias part, by channel (C0 under the NMOS row ... C8 under the stages)."""
    d, ch, E = P.dev, P.ch, P.ends
    T = lambda n, t, dx: ("t", d[n]["x"] + dx, d[n][t][0])          # a device terminal's drop
    Y = lambda n, t: d[n][t][0]
    Lv = lambda c, j: ch[c][0][j]
    S = lambda x: ("s", x)
    end = lambda net, i=0: E[net][i]                                   # a resistor strap (x, y, group)
    tE = lambda net, i=0: ("t", E[net][i][0], E[net][i][1])
    # the resistor straps going up as verticals through several channels
    vpd = end("vpd")
    vert(P, vpd[0], vpd[1], Y("MPD2", "e"), v1=(vpd[1], Y("MPD1", "e"), Y("MPD2", "e")), v2=(Lv(1, 0),))
    ns = end("ns")
    vert(P, ns[0], ns[1], Y("MNS", "e"), v1=(ns[1], Y("MNS", "e")))
    # C0
    route(P, Lv(0, 0), [tE("ib_vcdl"), S(IB_PAD), T("MNR", "e", 3.5), T("MN0", "g", 1.3)])
    route(P, Lv(0, 0), [("t", 97.28, end("nfa")[1]), T("MFA", "e", 0.5)])
    route(P, Lv(0, 1), [tE("n0"), T("MN0", "e", 0.5)])
    y5 = BAND_Y[5] + PITCH_R + 0.25
    route(P, Lv(0, 1), [tE("nfb"), ("t", 100.5, y5), ("t", 180.5, y5), T("MFB", "e", 0.5)])
    route(P, Lv(0, 2), [tE("nr"), T("MNR", "o", 1.3)])
    route(P, Lv(0, 2), [T("MFA", "g", 1.3), T("MFB", "g", 1.3), S(S_VCTRL)])
    route(P, Lv(0, 3), [T("MNM", "e", 0.5), T("MNFM", "e", 0.5), S(S_VSS), ("t", 61.72, y5), ("t", 140.5, y5),
                        ("t", 219.28, y5)])
    route(P, Lv(0, 4), [T("MNS", "g", 5.0), tE("vbs")])
    route(P, Lv(0, 5), [T("MNB", "e", 0.5), tE("vbnd0")])
    route(P, Lv(0, 6), [T("MNM", "g", 1.3), tE("vbnd"), S(S_VBND)])
    route(P, Lv(0, 7), [T("MNF", "e", 0.5), T("MNFM", "g", 3.0), S(S_VBNF)])
    # C1 (the NMOS row's ptap strip joins the vss vertical)
    route(P, Lv(1, 0), [S(vpd[0]), T("MN0", "o", 0.5)])
    route(P, Lv(1, 0), [T("MPB1", "e", 1.5), tE("zb")])
    route(P, Lv(1, 1), [T("MNS", "o", 17.0), T("MFA", "o", 0.5), T("MFB", "o", 0.5)])
    route(P, Lv(1, 1), [T("MPTM", "e", 0.5), tE("zt")])
    route(P, Lv(1, 2), [T("MNB", "o", 0.5), T("MNF", "o", 0.25), S(S_VSS)])
    route(P, Lv(1, 2), [T("MPT3a", "g", 1.3), T("MPB1", "g", 2.3), T("MPTM", "g", 1.3), S(207.28)])
    route(P, Lv(1, 3), [T("MNM", "o", 0.5), tE("vbpd0")])
    route(P, Lv(1, 4), [T("MNFM", "o", 0.5), S(S_VBPF)])
    route(P, Lv(1, 5), [T("MPT3a", "e", 0.5), tE("z3")])
    # C2
    route(P, Lv(2, 0), [T("MPD1", "o", 61.5), tE("zd")])
    route(P, Lv(2, 1), [T("MPT3a", "o", 1.0), T("MPB1", "o", 1.5), S(210.72)])
    route(P, Lv(2, 2), [S(170.66), T("MPT3b", "e", 0.5)])
    route(P, Lv(2, 3), [T("MPT3b", "g", 1.3), T("MPB2", "g", 2.3), S(207.28)])
    route(P, Lv(2, 4), [S(188.28), T("MPB2", "e", 1.5)])
    # C3 (ntap strip)
    route(P, Lv(3, 0), [S(201.78), T("MPD2", "o", 61.5)])
    route(P, Lv(3, 1), [S(210.72), T("MPT3b", "o", 1.0), T("MPB2", "o", 1.5)])
    route(P, Lv(3, 2), [tE("zy"), T("MPY1", "e", 58.5)])
    route(P, Lv(3, 3), [S(207.28), T("MPY1", "g", 59.3), T("MPT2", "g", 1.3), T("MPT1", "g", 2.3), T("MPT0", "g", 1.3)])
    route(P, Lv(3, 4), [tE("z2"), T("MPT2", "e", 0.5)])
    route(P, Lv(3, 5), [tE("z1"), T("MPT1", "e", 1.5)])
    route(P, Lv(3, 6), [tE("z0"), T("MPT0", "e", 0.5)])
    # C4
    route(P, Lv(4, 0), [S(208.28), T("MPY1", "o", 58.5)])
    route(P, Lv(4, 1), [S(210.72), T("MPT2", "o", 1.0), T("MPT1", "o", 1.5), T("MPT0", "o", 0.5)])
    route(P, Lv(4, 2), [S(209.78), T("MPY2", "e", 58.5), T("MPY3", "e", 0.5), T("MPY4", "e", 0.5)])
    route(P, Lv(4, 3), [S(207.28), T("MPY2", "g", 59.3), T("MPY3", "g", 1.3), T("MPY4", "g", 1.3)])
    # C5
    route(P, Lv(5, 0), [S(208.28), T("MPY2", "o", 58.5), T("MPY3", "o", 1.0), T("MPY4", "o", 0.5)])
    route(P, Lv(5, 1), [S(S_VDD)] + [T("MSW%d" % k, "e", 0.5) for k in range(4)])
    for k in range(4):
        route(P, Lv(5, 2 + k), [S(LEFT_PADS["t%d" % k]), T("MSW%d" % k, "g", 1.3)])
    # C6 (ntap strip)
    for k, net in enumerate(("y0", "y1", "y2", "y3")):
        route(P, Lv(6, 0), [tE(net), T("MSW%d" % k, "o", 0.5)])
    route(P, Lv(6, 1), [S(S_VDD), T("MPF", "o", 31.0), T("MPFB", "e", 21.0)] + [T("MSF%d" % k, "e", 0.5) for k in range(4)])
    for k in range(4):
        route(P, Lv(6, 2 + k), [S(LEFT_PADS["t%d" % k]), T("MSF%d" % k, "g", 1.3)])
    # C7: yf0-3 straight down from the switches to the mirrors under them
    for k in range(4):
        x = d["MSF%d" % k]["x"] + 0.5
        vert(P, x, Y("MSF%d" % k, "o"), Y("MPF%d" % k, "e"), v1=(Y("MSF%d" % k, "o"), Y("MPF%d" % k, "e")))
    route(P, Lv(7, 0), [S(26.0)] + [T("MPF%d" % k, "g", 1.3) for k in range(4)])
    route(P, Lv(7, 1), [T("MPFB", "o", 31.0), S(S_VBNF)])
    route(P, Lv(7, 2), [S(60.66), T("MPBD", "e", 0.5)])
    route(P, Lv(7, 3), [S(S_VBPF), T("MPFD", "e", 0.8)])
    # vpf: one vertical from the NMOS row's track up through MPF (its diode) and MPFB's gate to C7
    vert(P, 26.0, Lv(1, 1), Lv(7, 0), v1=(Y("MPF", "e"), Y("MPFB", "g")), v2=(Lv(1, 1),))
    # vbpd0: from MNM's drain track up to C7
    vert(P, 60.66, Lv(1, 3), Lv(7, 2), v2=(Lv(1, 3),))
    # the straps' verticals that climb past their first channel
    vert(P, 210.72, Lv(0, 5), Lv(4, 1), v2=(Lv(0, 5),))
    vert(P, 207.28, E["vpdf"][0][1], Lv(8, 3), v1=(E["vpdf"][0][1],))
    vert(P, 208.28, Lv(0, 1), Lv(5, 0), v2=(Lv(0, 1),))
    vert(P, 209.78, Lv(3, 2), Lv(4, 2), v2=(Lv(3, 2),))
    vert(P, 170.66, Lv(1, 5), Lv(2, 2), v2=(Lv(1, 5),))
    vert(P, 188.28, Lv(1, 0), Lv(2, 4), v2=(Lv(1, 0),))
    vert(P, 201.78, end("zd")[1], Lv(3, 0), v1=(end("zd")[1],))
    vert(P, 217.28, Lv(0, 4), Lv(8, 2), v2=(Lv(0, 4),))
    return


def draw(ly, labels=False):
    if abs(ly.dbu - LY_DBU) > 1e-12:
        raise ValueError("layout/line.py draws in a 1 nm database unit")
    P = Part(ly, "pfd_cp_vcdl_line")
    ends = field(P)
    dev, ch = rows(P, 44.2)
    XS = S_VBNF - 0.6 - 10 * STAGE_DX
    YS = ch[-1][0][-1] + 1.6
    pts = stage_row(P, XS, YS)
    lg = logic(P, XS - 12.58, YS, pts)
    P.dev, P.ch, P.ends, P.pts, P.lg, P.XS, P.YS = dev, ch, ends, pts, lg, XS, YS
    wire(P)
    H = YS + 35.1
    # MIMs right of the stages: CPB (vdd / vbpd), CNF (vbnd / vss), CSF (vbs / vss), CPF (vdd / vpdf), 18 x 18 um
    mim = {}
    for name, x in (("CPB", 88.0), ("CNF", 118.0), ("CSF", 148.0), ("CPF", 178.0)):
        mim[name] = P.cmim(18.0, x, YS + 2.0)
    Lv = lambda c, j: ch[c][0][j]
    M = lambda n, i: ("m", mim[n][i][0], mim[n][i][1])              # i = 0 bottom plate, 1 top plate
    route(P, Lv(8, 0), [("s", S_VBNF)] + [("t", dev["MPF%d" % k]["x"] + 2.0, dev["MPF%d" % k]["o"][0]) for k in range(4)])
    route(P, Lv(8, 1), [("s", S_VDD), ("t", dev["MPBD"]["x"] + 1.0, dev["MPBD"]["o"][0]),
                        ("t", dev["MPFD"]["x"] + 4.78, dev["MPFD"]["o"][0]), M("CPB", 1), M("CPF", 1)])
    route(P, Lv(8, 2), [("s", S_VBPD), M("CPB", 0)])
    route(P, Lv(8, 2), [("s", 217.28), M("CSF", 1)])
    route(P, Lv(8, 3), [("s", S_VBND), M("CNF", 1)])
    route(P, Lv(8, 3), [("s", 207.28), M("CPF", 0)])
    route(P, Lv(8, 4), [("s", S_VSS), M("CNF", 0), M("CSF", 0)])
    # the middle street: the stage row's bias and supply verticals down to their channels
    vert(P, S_VBNF, Lv(0, 7), YS + Y_VBNF, v2=(Lv(7, 1), Lv(8, 0)))
    vert(P, S_VBND, Lv(0, 6), YS + Y_VBND)
    vert(P, S_VBPF, Lv(1, 4), YS + Y_VBPF, v2=(Lv(7, 3),))
    vert(P, S_VBPD, R0["vbpd"], YS + Y_VBPD, v2=(R0["vbpd"],))
    vert(P, S_VSS, 1.25, YS + Y_VSS2, v1=(ch[1][1],), v2=(1.25,))
    vert(P, S_VDD, R0["vdd"], H - 1.25, v1=(ch[3][1], ch[6][1]), v2=(R0["vdd"], H - 1.25))
    # under the field: vdd from the resistors' supply ends, vbpd from RPF2
    route(P, R0["vdd"], [("t", x, y) for (x, y, g) in ends["vdd"]] + [("s", S_VDD)])
    route(P, R0["vbpd"], [("t", x, y) for (x, y, g) in ends["vbpd"]] + [("s", S_VBPD)])
    # the field's vss ends straight down to the rail
    for (x, y, g) in ends["vss"]:
        if g.startswith("RFB"):
            continue                                   # RFB's joined to RFA2's strap, RFB3's go up to C0
        vert(P, x, 1.25, y, v1=(y,), v2=(1.25,))
    # rails: vss along the bottom, vdd along the top (Metal3, 2.5 um)
    P.box(L_M3, 0, 0, W, 2.5)
    P.box(L_M3, 0, H - 2.5, W, H)
    # pads: the bottom's on their verticals, the top's at the out vertical and vctrl's
    pins = {}
    def pad(net, x, y):
        x, y = snap(x), snap(y)
        P.box(L_M3, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        P.v2(x, y)
        pins[net] = [pya.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5)]
    yb, yt = 3.6, H - 3.7
    for net, x in LEFT_PADS.items():
        pad(net, x, yb)
    pad("ib_vcdl", IB_PAD, yb)
    vert(P, IB_PAD, yb, Lv(0, 0))
    for k in range(4):
        vert(P, LEFT_PADS["t%d" % k], yb, Lv(6, 2 + k), v2=(Lv(5, 2 + k),))
    (pin_in, yin), (pin_ring, yring) = lg["in"], lg["ring"]
    for net, (px, py, _), ytr in (("in", pin_in, yin), ("ring", pin_ring, yring)):
        P.v1(px, py, m1=False, narrow=True); P.m2v(px, py, ytr, w=0.2); P.v2(px, ytr, narrow=True)
        P.m3h(ytr, LEFT_PADS[net], px)
        vert(P, LEFT_PADS[net], yb, ytr, v2=(ytr,))
    ox, oy = pts["out"]
    pad("out", ox, yt)
    vert(P, ox, oy, yt)
    pad("vctrl", S_VCTRL, yt)
    vert(P, S_VCTRL, Lv(0, 2), yt)
    # vt: from MPTM's drain up to the logic's vt track, which runs out to it
    vx = dev["MPTM"]["x"] + 0.5
    vert(P, vx, dev["MPTM"]["o"][0], lg["vt"][1], v1=(dev["MPTM"]["o"][0],), v2=(lg["vt"][1],))
    P.m3h(lg["vt"][1], lg["vt"][0], vx)
    pins["vss"] = [pya.DBox(0, 0, W, 2.5)]
    pins["vdd"] = [pya.DBox(0, H - 2.5, W, H)]
    if labels:
        for net, boxes in pins.items():
            b = boxes[0]
            P.box(L_M3PIN, b.left, b.bottom, b.right, b.top)
            P.cell.shapes(P.li(L_M3TXT)).insert(pya.DText(net, b.center().x, b.center().y))
    return P.cell, pins


if __name__ == "__main__" or "out" in globals():
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    cell, pins = draw(ly, labels=True)
    cell.name = "vcdl"
    for c in [c for c in ly.top_cells() if c.cell_index() != cell.cell_index()]:
        ly.delete_cell_rec(c.cell_index())
    ly.write(out)
