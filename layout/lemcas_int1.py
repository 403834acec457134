# lemcas_int1 layout

import os
import sys

# The three bootstrapped switches, as lemcas_bootsw draws them, with a and b its signal sides
BOOTSW = """
{name}.switch             nmos   6u     0.13u  1      1       {a} {name}.gate {b} vss
{name}.boost              cmim   18.2u  18.2u  -      1       {name}.top {name}.bottom
{name}.bottomreset        nmos   1u     0.13u  1      1       {name}.bottom {clkb} vss vss
{name}.topcharge          pmos   1u     0.13u  1      1       {name}.top {name}.gate vdd {name}.top
{name}.bottomload         cmim   7u     7u     -      1       {name}.bottom vss
{name}.bottomtrack        nmos   1u     0.13u  1      1       {a} {name}.gate {name}.bottom vss
{name}.gatepass           pmos   0.15u  0.45u  1      1       {name}.gate {name}.control {name}.top {name}.top
{name}.controlload        cmim   2.6u   2.6u   -      1       {name}.control {name}.bottom
{name}.controlstart       nmos   0.5u   0.13u  1      1       {name}.control {clk} {name}.bottom vss
{name}.controlhold        nmos   0.5u   0.13u  1      1       {name}.control {name}.gate {name}.bottom vss
{name}.controlrelease     pmos   0.5u   0.13u  1      1       {name}.control {clk} vdd vdd
{name}.limitupper         nmos   0.15u  4u     1      1       {name}.gate {name}.gate {name}.limit vss
{name}.limitlower         nmos   0.15u  4u     1      1       {name}.limit {name}.limit {name}.bottom vss
{name}.gateclamp          nmos   4u     0.13u  1      1       {name}.gate vdd {name}.clamp vss
{name}.clamphold          pmos   0.5u   0.13u  1      1       {name}.clamp {clkb} vdd vdd
{name}.gatereset          nmos   0.5u   0.13u  1      1       {name}.clamp {clkb} vss vss
"""

# Device table, flattened from the schematic. A device split into parts keeps its total width
# and fingers, and netgen merges the parts again. Parts are a count of equal parts or the
# fingers of each (38+37). Terminals are d g s b, or top bottom for cmim.
DEVICES = """
# name                    model  w        l      ng  parts  terminals
calinvp                   pmos   1u       0.13u  1   1      calb cal_en vdd vdd
calinvn                   nmos   0.5u     0.13u  1   1      calb cal_en vss vss
innandpa                  pmos   1u       0.13u  1   1      inclkb p1d vdd vdd
innandpb                  pmos   1u       0.13u  1   1      inclkb calb vdd vdd
innandna                  nmos   2u       0.13u  1   1      inclkb p1d innand vss
innandnb                  nmos   2u       0.13u  1   1      innand calb vss vss
ininvp                    pmos   2u       0.13u  1   1      inclk inclkb vdd vdd
ininvn                    nmos   1u       0.13u  1   1      inclk inclkb vss vss
calnandpa                 pmos   1u       0.13u  1   1      calclkb p1d vdd vdd
calnandpb                 pmos   1u       0.13u  1   1      calclkb cal_en vdd vdd
calnandna                 nmos   2u       0.13u  1   1      calclkb p1d calnand vss
calnandnb                 nmos   2u       0.13u  1   1      calnand cal_en vss vss
calinvclkp                pmos   2u       0.13u  1   1      calclk calclkb vdd vdd
calinvclkn                nmos   1u       0.13u  1   1      calclk calclkb vss vss
"""
DEVICES += BOOTSW.format(name="inputp", a="inp", b="botp", clk="inclk", clkb="inclkb")
DEVICES += BOOTSW.format(name="inputn", a="inn", b="botn", clk="inclk", clkb="inclkb")
DEVICES += BOOTSW.format(name="calshort", a="botp", b="botn", clk="calclk", clkb="calclkb")
DEVICES += """refap.n                   nmos   32u      0.13u  8   1      refp y1 dacp vss
refap.p                   pmos   64u      0.13u  8   1      refp y1b dacp vdd
refbp.n                   nmos   32u      0.13u  8   1      refn y1b dacp vss
refbp.p                   pmos   64u      0.13u  8   1      refn y1 dacp vdd
refan.n                   nmos   32u      0.13u  8   1      refn y1 dacn vss
refan.p                   pmos   64u      0.13u  8   1      refn y1b dacn vdd
refbn.n                   nmos   32u      0.13u  8   1      refp y1b dacn vss
refbn.p                   pmos   64u      0.13u  8   1      refp y1 dacn vdd
dacp.n                    nmos   32u      0.13u  8   1      dacp p2d botp vss
dacp.p                    pmos   64u      0.13u  8   1      dacp p2db botp vdd
dacn.n                    nmos   32u      0.13u  8   1      dacn p2d botn vss
dacn.p                    pmos   64u      0.13u  8   1      dacn p2db botn vdd
topp.n                    nmos   8u       0.13u  1   1      topp p1 vcmi vss
topp.p                    pmos   1u       0.13u  1   1      topp p1b vcmi vdd
topn.n                    nmos   8u       0.13u  1   1      topn p1 vcmi vss
topn.p                    pmos   1u       0.13u  1   1      topn p1b vcmi vdd
sump.n                    nmos   8u       0.13u  1   1      topp p2 sumn vss
sump.p                    pmos   1u       0.13u  1   1      topp p2b sumn vdd
sumn.n                    nmos   8u       0.13u  1   1      topn p2 sump vss
sumn.p                    pmos   1u       0.13u  1   1      topn p2b sump vdd
cloadp                    cmim   28.2u    28.2u  -   1      outp vss
cloadn                    cmim   28.2u    28.2u  -   1      outn vss
ota.mbn                   nmos   22u      2u     4   1      ib ib vss vss
ota.mbp                   nmos   25u      2u     5   1      ota.vbp ib vss vss
ota.mpd                   pmos   8u       0.5u   1   1      ota.vbp ota.vbp vdd vdd
ota.mbl                   nmos   25u      2u     5   1      ota.vbpl ib vss vss
ota.mpdl                  pmos   24u      1u     3   1      ota.vbpl ota.vbpl vdd vdd
ota.mbc                   nmos   25u      2u     5   1      ota.vbpc ib vss vss
ota.mpct                  pmos   3.5u     1u     1   1      ota.xc ota.vbpc vdd vdd
ota.mpcc                  pmos   16u      0.3u   2   1      ota.vbpc ota.vbpc ota.xc vdd
ota.mpt                   pmos   224u     0.5u   28  2      ota.tail ota.vbp vdd vdd
ota.mp1                   pmos   320u     0.3u   40  2      ota.foldn gatep ota.tail ota.tail
ota.mp2                   pmos   320u     0.3u   40  2      ota.foldp gaten ota.tail ota.tail
ota.mn1                   nmos   600u     0.5u   75  38+37  ota.foldn cmcota vss vss
ota.mn2                   nmos   600u     0.5u   75  38+37  ota.foldp cmcota vss vss
ota.mnc1                  nmos   80u      0.2u   10  1      outn ota.gn ota.foldn vss
ota.mnc2                  nmos   80u      0.2u   10  1      outp ota.gp ota.foldp vss
ota.mrs                   pmos   8u       0.5u   1   1      ota.vrefg ota.vbp vdd vdd
ota.mrt                   nmos   4u       0.5u   1   1      ota.vrefg ota.vrefg ota.vrefn vss
ota.mrb                   nmos   1.3u     1u     1   1      ota.vrefn ota.vrefg vss vss
ota.mfr                   pmos   32u      0.5u   4   1      ota.sfr ota.vrefn vss ota.sfr
ota.mfrs                  pmos   20u      2u     4   1      ota.sfr ota.vbp vdd vdd
ota.mfn                   pmos   32u      0.5u   4   1      ota.sfn ota.foldn vss ota.sfn
ota.mfns                  pmos   20u      2u     4   1      ota.sfn ota.vbp vdd vdd
ota.mfp                   pmos   32u      0.5u   4   1      ota.sfp ota.foldp vss ota.sfp
ota.mfps                  pmos   20u      2u     4   1      ota.sfp ota.vbp vdd vdd
ota.mb1t                  nmos   60u      2u     12  1      ota.bt1 ib vss vss
ota.mb1a                  nmos   16u      1u     2   1      ota.bm1 ota.sfr ota.bt1 vss
ota.mb1b                  nmos   16u      1u     2   1      ota.gn ota.sfn ota.bt1 vss
ota.mb1m                  pmos   4u       1.5u   1   1      ota.bm1 ota.bm1 vdd vdd
ota.mb1o                  pmos   4u       1.5u   1   1      ota.gn ota.bm1 vdd vdd
ota.mb2t                  nmos   60u      2u     12  1      ota.bt2 ib vss vss
ota.mb2a                  nmos   16u      1u     2   1      ota.bm2 ota.sfr ota.bt2 vss
ota.mb2b                  nmos   16u      1u     2   1      ota.gp ota.sfp ota.bt2 vss
ota.mb2m                  pmos   4u       1.5u   1   1      ota.bm2 ota.bm2 vdd vdd
ota.mb2o                  pmos   4u       1.5u   1   1      ota.gp ota.bm2 vdd vdd
ota.mpc1                  pmos   400u     0.3u   50  2      outn ota.vbpc ota.ldn vdd
ota.mpc2                  pmos   400u     0.3u   50  2      outp ota.vbpc ota.ldp vdd
ota.mpl1                  pmos   544u     1u     68  4      ota.ldn ota.vbpl vdd vdd
ota.mpl2                  pmos   544u     1u     68  4      ota.ldp ota.vbpl vdd vdd
ota.mrht                  pmos   4u       0.5u   1   1      vbcm ota.vbp vdd vdd
ota.mrhl                  pmos   24u      1u     3   1      vbcm ota.vbpl vdd vdd
ota.mrn                   nmos   25.2u    0.5u   4   1      vbcm vbcm vss vss
cmfb.ccp                  cmim   8.2u     8.2u   -   1      cmcfb outp
cmfb.ccn                  cmim   8.2u     8.2u   -   1      cmcfb outn
cmfb.cbp                  cmim   8.2u     8.2u   -   1      cmfb.tp cmfb.bp
cmfb.cbn                  cmim   8.2u     8.2u   -   1      cmfb.tn cmfb.bn
cmfb.s1.n                 nmos   1u       0.13u  1   1      cmfb.tp p1 vbcm vss
cmfb.s1.p                 pmos   2u       0.13u  1   1      cmfb.tp p1b vbcm vdd
cmfb.s2.n                 nmos   1u       0.13u  1   1      cmfb.bp p1 vcm vss
cmfb.s2.p                 pmos   2u       0.13u  1   1      cmfb.bp p1b vcm vdd
cmfb.s3.n                 nmos   1u       0.13u  1   1      cmfb.tn p1 vbcm vss
cmfb.s3.p                 pmos   2u       0.13u  1   1      cmfb.tn p1b vbcm vdd
cmfb.s4.n                 nmos   1u       0.13u  1   1      cmfb.bn p1 vcm vss
cmfb.s4.p                 pmos   2u       0.13u  1   1      cmfb.bn p1b vcm vdd
cmfb.s5.n                 nmos   1u       0.13u  1   1      cmfb.tp p2 cmcfb vss
cmfb.s5.p                 pmos   2u       0.13u  1   1      cmfb.tp p2b cmcfb vdd
cmfb.s6.n                 nmos   1u       0.13u  1   1      cmfb.bp p2 outp vss
cmfb.s6.p                 pmos   2u       0.13u  1   1      cmfb.bp p2b outp vdd
cmfb.s7.n                 nmos   1u       0.13u  1   1      cmfb.tn p2 cmcfb vss
cmfb.s7.p                 pmos   2u       0.13u  1   1      cmfb.tn p2b cmcfb vdd
cmfb.s8.n                 nmos   1u       0.13u  1   1      cmfb.bn p2 outn vss
cmfb.s8.p                 pmos   2u       0.13u  1   1      cmfb.bn p2b outn vdd
"""

# Capacitor array units, 23.04 um a side
UNIT = "23.04u"
UNIT_NETS = {"A": ("topp", "botp"), "B": ("topn", "botn"),
             "C": ("sumn", "outp"), "D": ("sump", "outn"), "x": ("vss", "vss")}

# Common-centroid array of Cs1 (A, B) and Cf1 (C, D) inside a ring of dummies (x).
# Every group is symmetric about the centre, so each centroid lands on it.
ARRAY = """
x x x x x x x x x x
x C D C D C D C D x
x D C B A D C D C x
x C D A B B A D C x
x C D C D A B C D x
x D C D C D C D C x
x x x x x x x x x x
"""

# Placement rows from top to bottom; name/k is part k of a split device
ROWS = [
    ("ota loads", False, "ota.mpl1/0 ota.mpl2/0 ota.mpl2/1 ota.mpl1/1 ota.mpl1/2 ota.mpl2/2 ota.mpl2/3 ota.mpl1/3 "
     "ota.mpdl ota.mrhl"),
    ("ota cascodes", True, "ota.mpc1/0 ota.mpc2/0 ota.mpc2/1 ota.mpc1/1 ota.mpcc ota.mpct ota.mpd ota.mrs ota.mrht "
     "ota.mfns ota.mfrs ota.mfps ota.mb1m ota.mb1o ota.mb2o ota.mb2m"),
    ("ota tail and pair", False, "ota.mpt/0 ota.mp1/0 ota.mp2/0 ota.mp2/1 ota.mp1/1 ota.mpt/1 ota.mfn ota.mfr ota.mfp"),
    ("ota nmos cascodes", True, "ota.mnc1 ota.mnc2 ota.mb1t ota.mb1a ota.mb1b ota.mb2b ota.mb2a ota.mb2t "
     "ota.mrt ota.mrb"),
    ("ota sinks", False, "ota.mn1/0 ota.mn2/0 ota.mn2/1 ota.mn1/1 ota.mbn ota.mbp ota.mbl ota.mbc ota.mrn"),
    ("small capacitors", False, "cmfb.ccp cmfb.ccn cmfb.cbp cmfb.cbn cloadp cloadn"),
    ("cmfb nmos", False, " ".join(f"cmfb.s{k}.n" for k in range(1, 9))),
    ("cmfb pmos", True, " ".join(f"cmfb.s{k}.p" for k in range(1, 9))),
    ("array", False, None),
    ("switch pmos", False, "inputp.topcharge inputp.gatepass inputp.controlrelease inputp.clamphold "
     "refap.p refbp.p dacp.p topp.p sump.p calinvp innandpa innandpb ininvp "
     "calshort.topcharge calshort.gatepass calshort.controlrelease calshort.clamphold "
     "calinvclkp calnandpa calnandpb sumn.p topn.p dacn.p refbn.p refan.p "
     "inputn.clamphold inputn.controlrelease inputn.gatepass inputn.topcharge"),
    ("switch nmos", True, "inputp.switch inputp.bottomtrack inputp.bottomreset inputp.controlstart "
     "inputp.controlhold inputp.limitupper inputp.limitlower inputp.gateclamp inputp.gatereset "
     "refap.n refbp.n dacp.n topp.n sump.n calinvn innandna innandnb ininvn "
     "calshort.switch calshort.bottomtrack calshort.bottomreset calshort.controlstart calshort.controlhold "
     "calshort.limitupper calshort.limitlower calshort.gateclamp calshort.gatereset "
     "calinvclkn calnandna calnandnb sumn.n topn.n dacn.n refbn.n refan.n "
     "inputn.gatereset inputn.gateclamp inputn.limitlower inputn.limitupper inputn.controlhold "
     "inputn.controlstart inputn.bottomreset inputn.bottomtrack inputn.switch"),
    ("boost capacitors", False, "inputp.boost inputp.bottomload inputp.controlload calshort.boost "
     "calshort.bottomload calshort.controlload inputn.controlload inputn.bottomload inputn.boost"),
]

PORTS = ("vdd vss inp inn outp outn refp refn vcmi vcm ib y1 y1b p1 p1b p1d p1db p2 p2b p2d p2db "
         "cal_en sump sumn gatep gaten cmcfb cmcota").split()

# Track and trunk order. The two halves of each node that floats during a phase run side by
# side, so that any clock couples into both alike. vss and vdd keep them off the clocks and the
# top plates off the bottom plates, and each summing node lies next to the top plate that joins
# it in p2. The outputs are split, because their coupling loads the amplifier.
FIRST = "vss gatep gaten sumn sump topn topp vdd botp botn outp".split()
LAST = "outn".split()


def halves(net):
    return {"n": 0, "p": 2}.get(net[-1], 1)


def track_order(net):
    if net in FIRST:
        return (0, FIRST.index(net), net)
    if net in LAST:
        return (2, LAST.index(net), net)
    return (1, halves(net), net)


# Layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, NWELL = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (31, 0)

# Rules with a little margin
TRACK_PITCH = 0.8
WIDE_PITCH = 1.6
TRACK_WIDTH = 0.3
LINE_WIDTH = 0.26
TRUNK_PITCH = 0.8
DEVICE_GAP = 1.0
SEGMENT_GAP = 2.6
TAP_EVERY = 12.0
CHANNEL_MARGIN = 0.6

KLAYOUT_PATH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_PATH, "python"))
sys.path.append(os.path.join(KLAYOUT_PATH, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def microns(text):
    return float(text.rstrip("u"))


def read_devices():
    devices = {}
    for line in DEVICES.strip().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, model, w, l, ng, parts, *nets = line.split()
        if model == "cmim":
            fingers = [1]
        elif "+" in parts:
            fingers = [int(n) for n in parts.split("+")]
        else:
            fingers = [int(ng) // int(parts)] * int(parts)
        devices[name] = dict(model=model, w=w, l=l, ng=ng, fingers=fingers, nets=nets)
    return devices


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("lemcas_int1")
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        grid = lambda v: int(round(v * 200)) * 5  # noqa: E731
        self.top.shapes(index).insert(pya.Box(grid(min(x0, x1)), grid(min(y0, y1)),
                                              grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, flip):
        transform = pya.Trans(pya.Trans.M0 if flip else pya.Trans.R0,
                              int(round(x * 200)) * 5, int(round(y * 200)) * 5)
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        return [box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.merged().each())]

    def label(self, net, layer, x, y):
        text_layer = self.layout.layer(layer[0], 25)
        self.top.shapes(text_layer).insert(pya.DText(net, pya.DTrans(x, y)))
        self.square((layer[0], 2), x, y, 0.2)


class Row:
    """Devices of one row in local coordinates, with their pins."""

    def __init__(self, drawing, flip):
        self.drawing = drawing
        self.flip = flip
        self.items = []
        self.boxes = []
        self.pins = []
        self.low = -0.8
        self.high = 0.8
        self.x = 0.0
        self.capacitors = False

    def add_box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, x0, y0, x1, y1))

    def pin(self, net, x, y, side):
        self.pins.append((net, x, y, side))

    def stack(self, x, y, reach):
        # Lift a first-metal pin to the fourth metal, pads stretched for the area rule
        for via in (VIA1, VIA2, VIA3):
            self.add_box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (METAL2, METAL3, METAL4):
            self.add_box(metal, x - 0.13, y - 0.15 + min(reach, 0), x + 0.13, y + 0.15 + max(reach, 0))

    def mos(self, device, part):
        model, ng = device["model"], int(device["ng"])
        fingers = device["fingers"][part]
        w = microns(device["w"]) * fingers / ng
        drain, gate, source, _ = device["nets"]
        cell = self.drawing.pcell(model, {"w": f"{w:g}u", "l": device["l"], "ng": fingers})
        strips = sorted(self.drawing.shapes_of(cell, METAL1), key=lambda b: b.left)
        height = strips[0].top
        width = self.drawing.shapes_of(cell, ACTIV)[0].right
        x0 = self.x
        self.items.append((cell, x0))

        # Raise the gate bar and drain pads above a finger under 1 um, so the pads keep apart
        top = max(height, 1.0)
        if top > height:
            for finger in self.drawing.shapes_of(cell, GATPOLY):
                self.add_box(GATPOLY, x0 + finger.left, height, x0 + finger.right, top + 0.3)
            for strip in strips[1::2]:
                self.add_box(METAL1, x0 + strip.left, height - 0.1, x0 + strip.right, top)

        # gate bar above the fingers
        self.add_box(GATPOLY, x0, top + 0.16, x0 + width, top + 0.5)
        gate_x = x0 + (strips[0].left + strips[0].right) / 2
        self.add_box(CONT, gate_x - 0.08, top + 0.27, gate_x + 0.08, top + 0.43)
        self.add_box(METAL1, x0, top + 0.21, x0 + width, top + 0.49)
        self.stack(gate_x, top + 0.35, 0.3)
        self.pin(gate, gate_x, top + 0.35, "up")

        # sources down, drains up
        for k, strip in enumerate(strips):
            x = x0 + (strip.left + strip.right) / 2
            if k % 2 == 0:
                self.add_box(METAL1, x - 0.13, 0.0, x + 0.13, 0.36)
                self.stack(x, 0.18, -0.3)
                self.pin(source, x, 0.18, "down")
            else:
                self.add_box(METAL1, x - 0.13, top - 0.36, x + 0.13, top)
                self.stack(x, top - 0.18, 0.3)
                self.pin(drain, x, top - 0.18, "up")
        self.high = max(self.high, top + 1.0)
        self.x = x0 + width + DEVICE_GAP
        return x0, x0 + width, height

    def tap(self, kind, net, height):
        cell = self.drawing.pcell(kind, {"w": "1u", "l": f"{height:g}u"})
        x0 = self.x + (0.3 if kind == "ntap1" else 0.0)
        self.items.append((cell, x0))
        x = x0 + 0.5
        self.add_box(METAL1, x - 0.3, 0.16, x + 0.3, 0.5)
        self.stack(x, 0.3, -0.3)
        self.pin(net, x, 0.3, "down")
        self.x = x0 + 1.0 + DEVICE_GAP + (0.3 if kind == "ntap1" else 0.0)

    def capacitor(self, w, top, bottom):
        size = microns(w)
        cell = self.drawing.pcell("cmim", {"w": w, "l": w})
        x0 = self.x + 0.6
        self.items.append((cell, x0))
        self.capacitors = True

        # top plate through the top metal
        tx = x0 + 0.3 * size
        self.add_box(TOPMETAL1, tx - 0.9, -4.6, tx + 0.9, 1.0)
        self.add_box(TOPVIA1, tx - 0.21, -3.81, tx + 0.21, -3.39)
        self.add_box(METAL5, tx - 0.35, -3.95, tx + 0.35, -3.25)
        self.cap_stack(tx, -3.6)
        self.pin(top, tx, -3.6, "down")

        # bottom plate through the fifth metal
        bx = x0 + 0.75 * size
        self.add_box(METAL5, bx - 0.35, -3.1, bx + 0.35, -0.5)
        self.cap_stack(bx, -2.8)
        self.pin(bottom, bx, -2.8, "down")
        self.low = min(self.low, -4.8)
        self.high = max(self.high, size + 0.8)
        self.x = x0 + size + 0.6 + DEVICE_GAP

    def cap_stack(self, x, y):
        for via in (VIA4, VIA3, VIA2):
            self.add_box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (METAL4, METAL3, METAL2):
            self.add_box(metal, x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def bulk_segments(devices, names):
    """Group consecutive devices of one model and bulk net."""
    segments = []
    for ref in names:
        name = ref.split("/")[0]
        device = devices[name]
        key = (device["model"], device["nets"][3] if device["model"] != "cmim" else None)
        if not segments or segments[-1][0] != key:
            segments.append((key, []))
        segments[-1][1].append(ref)
    return segments


def build_row(drawing, devices, names, flip):
    row = Row(drawing, flip)
    for index, ((model, bulk), refs) in enumerate(bulk_segments(devices, names.split())):
        if index:
            row.x += SEGMENT_GAP
        if model == "cmim":
            for ref in refs:
                device = devices[ref]
                row.capacitor(device["w"], *device["nets"])
            continue
        parts = []
        for ref in refs:
            name, _, part = ref.partition("/")
            parts.append((devices[name], int(part or 0)))
        height = max(max(microns(d["w"]) / int(d["ng"]) for d, _ in parts), 1.0)
        tap = "ntap1" if model == "pmos" else "ptap1"
        start = row.x
        row.tap(tap, bulk, height)
        last_tap = row.x
        for device, part in parts:
            if row.x - last_tap > TAP_EVERY:
                row.tap(tap, bulk, height)
                last_tap = row.x
            row.mos(device, part)
        row.tap(tap, bulk, height)
        if model == "pmos":
            row.add_box(NWELL, start - 0.1, -0.6, row.x - DEVICE_GAP + 0.6, height + 0.6)
    return row


def build_array(drawing):
    rows = []
    counters = {}
    group_names = {"A": "csp", "B": "csn", "C": "cfp", "D": "cfn", "x": "dummy"}
    pattern = [line.split() for line in ARRAY.strip().splitlines()]
    for line in pattern:
        row = Row(drawing, False)
        for letter in line:
            counters[letter] = counters.get(letter, 0) + 1
            row.capacitor(UNIT, *UNIT_NETS[letter])
        rows.append((f"array {len(rows)}", row))
    counts = {group_names[k]: v for k, v in counters.items()}
    print("array units:", counts)
    return rows


def main(path):
    devices = read_devices()
    drawing = Drawing()

    # Check that every device and part is placed once
    placed = [ref for _, _, names in ROWS if names for ref in names.split()]
    wanted = [name if len(d["fingers"]) == 1 else f"{name}/{k}"
              for name, d in devices.items() for k in range(len(d["fingers"]))]
    if sorted(placed) != sorted(wanted):
        raise SystemExit(f"placement differs from the table: missing {sorted(set(wanted) - set(placed))}, "
                         f"extra {sorted(set(placed) - set(wanted))}, twice {sorted({r for r in placed if placed.count(r) > 1})}")

    # Build rows in local coordinates
    print("placing rows")
    rows = []
    for title, flip, names in ROWS:
        if names is None:
            rows.extend(build_array(drawing))
        else:
            rows.append((title, build_row(drawing, devices, names, flip)))

    # Gather the nets of every channel; channel k lies above row k
    channels = [dict() for _ in range(len(rows) + 1)]
    for k, (_, row) in enumerate(rows):
        for net, x, y, side in row.pins:
            up = (side == "up") != row.flip
            channel = channels[k if up else k + 1]
            channel.setdefault(net, [])

    # Stack channels and rows downwards
    print("stacking", len(rows), "rows")
    y = 0.0
    channel_tracks = []
    row_origin = []
    for k in range(len(rows) + 1):
        nets = sorted(channels[k], key=track_order)
        top = y - CHANNEL_MARGIN

        # Space the long tracks under the capacitors wider, for less coupling
        pitch = WIDE_PITCH if k and rows[k - 1][1].capacitors else TRACK_PITCH
        tracks = {net: top - i * pitch for i, net in enumerate(nets)}
        channel_tracks.append(tracks)
        y = top - max(len(nets) - 1, 0) * pitch - CHANNEL_MARGIN
        if k < len(rows):
            row = rows[k][1]
            height = row.high - row.low
            origin = y - row.high if not row.flip else y + row.low
            row_origin.append(origin)
            y -= height

    # Draw rows and their pin wires
    spans = {}
    pin_x = {}
    for k, (title, row) in enumerate(rows):
        origin = row_origin[k]
        sign = -1 if row.flip else 1
        for cell, x0 in row.items:
            drawing.place(cell, x0, origin, row.flip)
        for layer, x0, y0, x1, y1 in row.boxes:
            drawing.box(layer, x0, origin + sign * y0, x1, origin + sign * y1)
        for net, x, y_pin, side in row.pins:
            up = (side == "up") != row.flip
            channel = k if up else k + 1
            y_track = channel_tracks[channel][net]
            y_global = origin + sign * y_pin
            if up:
                drawing.box(METAL4, x - LINE_WIDTH / 2, y_global, x + LINE_WIDTH / 2, y_track + 0.15)
                drawing.square(VIA3, x, y_track, 0.19)
            else:
                drawing.box(METAL2, x - LINE_WIDTH / 2, y_global, x + LINE_WIDTH / 2, y_track - 0.15)
                drawing.square(VIA2, x, y_track, 0.19)
            low, high = spans.setdefault((channel, net), [x, x])
            spans[(channel, net)] = [min(low, x), max(high, x)]
            pin_x.setdefault(net, []).append(x)

    # Trunks on the fourth metal
    channels_of = {}
    for channel, net in spans:
        channels_of.setdefault(net, []).append(channel)
    trunk_nets = [net for net in channels_of if len(channels_of[net]) > 1 or net in PORTS]
    span = {net: max(channels_of[net]) - min(channels_of[net]) for net in trunk_nets}

    # A net whose pins lie nearer the right edge of the rows around its channels takes a trunk there
    def edge(net):
        low, high = max(min(channels_of[net]) - 1, 0), min(max(channels_of[net]), len(rows) - 1)
        return max(rows[k][1].x for k in range(low, high + 1))

    right = sorted((net for net in trunk_nets if net not in FIRST + LAST
                    and edge(net) - sum(pin_x[net]) / len(pin_x[net]) < sum(pin_x[net]) / len(pin_x[net])),
                   key=lambda net: (span[net], net))
    trunk_x = {}
    taken = []
    for net in right:
        low, high = min(channels_of[net]), max(channels_of[net])
        x = edge(net) + 2.0
        while any(abs(x - other) < TRUNK_PITCH and low <= top and bottom <= high for other, bottom, top in taken):
            x += TRUNK_PITCH
        trunk_x[net] = x
        taken.append((x, low, high))

    # Keep the pairs nearest the rows and the longest trunks outermost
    outer = sorted((net for net in trunk_nets if net in FIRST + LAST), key=lambda net: (FIRST + LAST).index(net))
    inner = sorted((net for net in trunk_nets if net not in outer + right), key=lambda net: (-span[net], halves(net), net))
    trunk_x.update({net: -2.0 - i * TRUNK_PITCH for i, net in enumerate(reversed(inner + outer))})
    trunk_nets = inner + outer + right
    print("trunks:", len(trunk_nets), "of them right:", len(right))
    for (channel, net), (low, high) in spans.items():
        y_track = channel_tracks[channel][net]
        if net in trunk_x:
            if net in right:
                high = trunk_x[net]
            else:
                low = trunk_x[net]
            drawing.square(VIA3, trunk_x[net], y_track, 0.19)
        drawing.box(METAL3, low - 0.25, y_track - TRACK_WIDTH / 2, max(high, low + 0.6) + 0.25,
                    y_track + TRACK_WIDTH / 2)
    # A port that no device uses still gets a labelled stub
    for net in PORTS:
        if net not in channels_of:
            trunk_x[net] = min(trunk_x.values()) - TRUNK_PITCH
            trunk_nets.append(net)
    for net in trunk_nets:
        ys = [channel_tracks[c][net] for c in channels_of[net]] if net in channels_of else [-0.3]
        x = trunk_x[net]
        drawing.box(METAL4, x - LINE_WIDTH / 2, min(ys) - 0.3, x + LINE_WIDTH / 2, max(ys) + 0.3)
        if net in PORTS:
            drawing.label(net, METAL4, x, max(ys))

    drawing.layout.write(path)
    box = drawing.top.dbbox()
    print(f"wrote {path}: {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lemcas_int1.gds")
