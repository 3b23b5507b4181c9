"""Drawn core cells from the kit's PCells, each mirrored about x = 0; units are nm."""
import os
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

ACTIV = (1, 0)
POLY = (5, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

TRACK = 200


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.masters = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, x, y))

    # devices

    def master(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.masters:
            self.masters[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.masters[key]

    def place(self, master, x, y, rotate=0, mirror=False):
        """Place a PCell with its active (or poly body) lower-left corner at (x, y).

        mirror flips it about its own vertical centre line before it is moved.
        """
        trans = db.Trans(rotate, False, 0, 0)
        if mirror:
            trans = db.Trans(db.Trans.M90) * trans
        body = self.region(master, ACTIV)
        if body.is_empty():
            body = self.region(master, POLY)
        bbox = body.transformed(trans).bbox()
        trans = db.Trans(db.Vector(x - bbox.left, y - bbox.bottom)) * trans
        self.cell.insert(db.CellInstArray(master.cell_index(), trans))
        return trans

    def region(self, master, layer):
        return db.Region(master.begin_shapes_rec(self.layout.layer(*layer)))

    def mos(self, kind, w, l, x, y, rotate=0, mirror=False):
        """A transistor; returns its strips (left to right, or bottom to top) and gate box."""
        master = self.master(kind, w=w, l=l, ng="1")
        trans = self.place(master, x, y, rotate, mirror)
        strips = sorted((p.bbox() for p in self.region(master, METAL1).merged().transformed(trans).each()),
                        key=lambda b: (b.left, b.bottom))
        gate = self.region(master, POLY).transformed(trans).bbox()
        if rotate % 2:
            strips.sort(key=lambda b: b.bottom)
        return Device(strips, gate)

    def resistor(self, l, x, y, flip=False, mirror=False):
        """An rppd folded once, its poly's lower-left corner at (x, y); returns its heads, left first.

        Each resistor is one device because Magic extracts every rppd body as a floating net of its
        own, and a bench with one such net per series bar ran twice as long.
        """
        master = self.master("rppd", w="0.5u", l=l, b="1")
        trans = self.place(master, x, y, rotate=2 if flip else 0, mirror=mirror)
        return sorted((p.bbox() for p in self.region(master, METAL1).merged().transformed(trans).each()),
                      key=lambda b: b.left)

    def resistor_size(self, l):
        box = self.region(self.master("rppd", w="0.5u", l=l, b="1"), POLY).bbox()
        return box.width(), box.height()

    def mos_pair(self, kind, w, l, x, y):
        """Two transistors mirrored about x = 0, the left one with its active starting at x."""
        width = self.region(self.master(kind, w=w, l=l, ng="1"), ACTIV).bbox().width()
        return {-1: self.mos(kind, w, l, x, y), 1: self.mos(kind, w, l, -x - width, y, mirror=True)}

    def tap(self, kind, x, y, **params):
        master = self.master(kind, **params)
        self.place(master, x, y)
        return self.region(master, ACTIV).moved(x, y).bbox()

    # wires

    def hwire(self, layer, y, x1, x2, width=TRACK):
        self.box(layer, x1, y - width // 2, x2, y + width // 2)

    def vwire(self, layer, x, y1, y2, width=TRACK):
        self.box(layer, x - width // 2, y1, x + width // 2, y2)

    def via1(self, x, y, vertical=True):
        """Via1 with Metal1 and Metal2 landings; the Metal1 endcaps run along the strip."""
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)
        if vertical:
            self.box(METAL1, x - 105, y - 145, x + 105, y + 145)
        else:
            self.box(METAL1, x - 145, y - 105, x + 145, y + 105)
        self.box(METAL2, x - 145, y - 100, x + 145, y + 100)

    def via2(self, x, y):
        """Via2 from a horizontal Metal2 track to a vertical Metal3 column."""
        self.box(VIA2, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL2, x - 145, y - 100, x + 145, y + 100)
        self.box(METAL3, x - 100, y - 145, x + 100, y + 145)

    def poly_contact(self, x, y):
        """Poly pad and contact; the caller draws the Metal1 over it."""
        self.box(POLY, x - 150, y - 150, x + 150, y + 150)
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)


class Device:
    def __init__(self, strips, gate):
        self.strips = strips
        self.gate = gate

    def strip(self, index):
        return self.strips[index]

    @property
    def gx(self):
        return self.gate.center().x

    @property
    def gy(self):
        return self.gate.center().y


def sx(box):
    return box.center().x


def sy(box):
    return box.center().y


def gate_contact(c, dev, x, y, top):
    """Poly from the gate's end to a contact at (x, y), which may sit beside the gate."""
    end = dev.gate.top if top else dev.gate.bottom
    c.box(POLY, min(dev.gate.left, x - 150), y + 150 if top else y - 150,
          max(dev.gate.right, x + 150), end)
    c.poly_contact(x, y)


def ring_stage(layout):
    c = Cell(layout, "ring_stage")

    # tail across the foot, turned so that its drain faces both halves equally
    tail = c.mos("nmos", "8u", "1u", -4000, 800, rotate=1)
    for side in (-1, 1):
        x = side * 4330
        c.poly_contact(x, tail.gy)
        c.box(METAL1, x - 150, tail.gy - 150, x + 150, tail.gy + 150)
    c.label(METAL1, "bias", -4330, tail.gy)

    # input pair, drains outside
    pair = [c.mos("nmos", "4u", "0.2u", -1030, 2780),
            c.mos("nmos", "4u", "0.2u", 150, 2780, mirror=True)]
    # loads and cross-coupled pair
    cross = [c.mos("pmos", "1.2u", "0.2u", -1030, 8860),
             c.mos("pmos", "1.2u", "0.2u", 150, 8860, mirror=True)]
    load = [c.mos("pmos", "4u", "0.2u", -2210, 8860),
            c.mos("pmos", "4u", "0.2u", 1330, 8860, mirror=True)]

    for side, name in ((0, "inp"), (1, "inn")):
        sign = 1 if side else -1
        # pair source to the tail's drain strip
        source = pair[side].strip(1 - side)
        c.box(METAL1, source.left, tail.strip(1).top, source.right, source.bottom)

        # input gate, jogged in toward the axis
        gate_contact(c, pair[side], sign * 400, 7120, top=True)
        c.box(METAL1, sign * 400 - 105, 6990, sign * 400 + 105, 7420)
        c.label(METAL1, name, sign * 400, 7300)

    # output columns: pair drain up to the cross-coupled drain
    outputs = ("outn", "outp")
    for side in (0, 1):
        sign = 1 if side else -1
        drain = pair[side].strip(side)
        top = cross[side].strip(side)
        c.box(METAL1, drain.left, drain.top, drain.right, top.bottom)
        c.label(METAL1, outputs[side], sx(drain), 8300)

        # load drain to the column over the pmos row
        load_drain = load[side].strip(1 - side)
        c.hwire(METAL2, 9460, sign * 1705, sign * 735)
        c.via1(sx(load_drain), 9460)
        c.via1(sx(top), 9460)

        # sources up to the rail
        for device in (load[side], cross[side]):
            source = device.strip(1 - side) if device is cross[side] else device.strip(side)
            c.box(METAL1, source.left, source.top, source.right, 13400)

    # cross-coupled gates, each reaching over to the other side's column
    # Both gate pads are drawn down to the lower track, so each track crosses one pad of the
    # other net and the two outputs stay equally loaded.
    for side in (0, 1):
        sign = 1 if side else -1
        gate_contact(c, cross[side], sign * 400, 8520, top=False)
        c.box(METAL1, sign * 400 - 105, 7605, sign * 400 + 105, 8650)
    c.hwire(METAL2, 8160, -545, 1025)
    c.via1(-400, 8160)
    c.via1(880, 8160)
    c.hwire(METAL2, 7750, -1025, 545)
    c.via1(400, 7750)
    c.via1(-880, 7750)

    # load gates on pbias, joined under the pair so that it stays clear of the output tracks
    for device in load:
        gate_contact(c, device, device.gx, 8520, top=False)
        c.box(METAL1, device.gx - 105, 5855, device.gx + 105, 8650)
        c.via1(device.gx, 6000)
    c.hwire(METAL2, 6000, -1915, 1915)
    c.label(METAL1, "pbias", -1770, 8000)

    # substrate ties and ground rail
    for k in range(-4, 5):
        c.tap("ptap1", k * 1000 - 250, 0, w="0.5u", l="0.5u")
    c.box(METAL1, -4700, 100, 4700, tail.strip(0).top)
    c.label(METAL1, "vss", 0, 300)

    # well ties and supply rail
    c.tap("ntap1", -2200, 13300, w="4.4u", l="0.6u")
    c.box(METAL1, -2600, 13330, 2600, 13870)
    c.box(NWELL, -2520, 8550, 2520, 14140)
    c.label(METAL1, "vddl", 0, 13600)
    return c


def d2s(layout):
    c = Cell(layout, "d2s")

    # tail across the foot
    tail = c.mos("nmos", "4.5u", "1u", -2250, 800, rotate=1)
    for side in (-1, 1):
        x = side * 2580
        c.poly_contact(x, tail.gy)
        c.box(METAL1, x - 150, tail.gy - 150, x + 150, tail.gy + 150)
    c.label(METAL1, "ibias", -2580, tail.gy)

    # input pair (inn drives the diode side) and mirror load
    pair = [c.mos("nmos", "1.5u", "0.13u", -960, 2780),
            c.mos("nmos", "1.5u", "0.13u", 150, 2780, mirror=True)]
    mirror = [c.mos("pmos", "4u", "0.13u", -960, 5800),
              c.mos("pmos", "4u", "0.13u", 150, 5800, mirror=True)]
    for side, name in ((0, "inn"), (1, "inp")):
        sign = 1 if side else -1
        source = pair[side].strip(1 - side)
        c.box(METAL1, source.left, tail.strip(1).top, source.right, source.bottom)
        gate_contact(c, pair[side], sign * 400, 4620, top=True)
        c.box(METAL1, sign * 400 - 105, 4490, sign * 400 + 105, 4920)
        c.label(METAL1, name, sign * 400, 4800)

        drain = pair[side].strip(side)
        c.box(METAL1, drain.left, drain.top, drain.right, mirror[side].strip(side).bottom)
        source = mirror[side].strip(1 - side)
        c.box(METAL1, source.left, source.top, source.right, 10300)

        # mirror gates on d1
        gate_contact(c, mirror[side], sign * 400, 5460, top=False)
        c.box(METAL1, sign * 400 - 105, 5160, sign * 400 + 105, 5590)
        c.via1(sign * 400, 5460)
    c.hwire(METAL2, 5460, -955, 545)
    c.via1(-810, 5460)

    # output inverter beside the pair, its gates joined by one Metal1 column
    up = c.mos("pmos", "4u", "0.13u", 2900, 5800)
    down = c.mos("nmos", "1u", "0.13u", 2900, 2780)
    gate_contact(c, up, 3150, 5460, top=False)
    gate_contact(c, down, 3150, 4120, top=True)
    c.box(METAL1, 3045, 3990, 3255, 5590)
    c.hwire(METAL2, 4900, 665, 3295)
    c.via1(810, 4900)
    c.via1(3150, 4900)
    c.box(METAL1, down.strip(1).left, down.strip(1).top, down.strip(1).right, up.strip(1).bottom)
    c.label(METAL1, "out", sx(up.strip(1)), 5000)
    c.box(METAL1, up.strip(0).left, up.strip(0).top, up.strip(0).right, 10300)
    c.box(METAL1, down.strip(0).left, 500, down.strip(0).right, down.strip(0).bottom)

    # substrate ties and ground rail
    for k in range(-2, 4):
        c.tap("ptap1", k * 1000 - 250, 0, w="0.5u", l="0.5u")
    c.box(METAL1, -2800, 100, 3400, tail.strip(0).top)
    c.label(METAL1, "vss", 0, 300)

    # well ties and supply rail
    c.tap("ntap1", -900, 10200, w="4.6u", l="0.6u")
    c.box(METAL1, -1000, 10230, 3800, 10770)
    c.box(NWELL, -1270, 5490, 4020, 11040)
    c.label(METAL1, "vddl", 0, 10500)
    return c


def ring_vi(layout):
    c = Cell(layout, "ring_vi")

    # transconductor (left) and tail replica (right), drains inside
    gm = c.mos("nmos", "8u", "1u", -1830, 800)
    replica = c.mos("nmos", "8u", "1u", 150, 800, mirror=True)
    # load replica (left) and tail bias mirror (right)
    diode = c.mos("pmos", "4u", "0.2u", -1030, 10300)
    mirror = c.mos("pmos", "4u", "0.2u", 150, 10300, mirror=True)

    for lower, upper, name in ((gm, diode, "pbias"), (replica, mirror, "bias")):
        side = 0 if lower is gm else 1
        drain = lower.strip(1 - side)
        c.box(METAL1, drain.left, drain.top, drain.right, upper.strip(1 - side).bottom)
        c.label(METAL1, name, sx(drain), 9800)
        source = upper.strip(side)
        c.box(METAL1, source.left, source.top, source.right, 14800)

    # pmos gates on pbias, pads turned outward clear of the drain columns
    for device, x in ((diode, -750), (mirror, 750)):
        gate_contact(c, device, x, 9960, top=False)
        c.box(METAL1, x - 105, 9660, x + 105, 10090)
        c.via1(x, 9960)
    c.hwire(METAL2, 9960, -895, 895)
    c.via1(-300, 9960)

    # nmos gates: vctrl, and the replica's diode
    gate_contact(c, gm, gm.gx, 9140, top=True)
    c.box(METAL1, gm.gx - 105, 9010, gm.gx + 105, 9440)
    c.label(METAL1, "vctrl", gm.gx, 9300)
    gate_contact(c, replica, replica.gx, 9140, top=True)
    c.box(METAL1, replica.gx - 105, 9010, replica.gx + 105, 9440)
    c.via1(replica.gx, 9140)
    c.via1(300, 9140)
    c.hwire(METAL2, 9140, 155, replica.gx + 145)

    # offset (50 um) and degeneration (42 um) resistors, each folded once, heads down on the rail
    # The folded length is chosen so that the kit's LVS length (2 l + 1.18 um) lies within 1 % of the
    # schematic's and the model's own length (2 l + 0.73 um) within 0.2 %.
    offset = c.resistor("24.64u", -4080, 1070)
    degeneration = c.resistor("20.6u", -6100, 1070)
    for heads in (offset, degeneration):
        c.box(METAL1, heads[0].left, 200, heads[0].right, heads[0].top)
    pbias_end, s1_end = offset[1], degeneration[1]
    c.via1(sx(pbias_end), sy(pbias_end), vertical=False)
    c.vwire(METAL2, sx(pbias_end), sy(pbias_end), 2000)
    c.hwire(METAL2, 2000, sx(pbias_end) - 100, -155)
    c.via1(-300, 2000)
    c.via1(sx(s1_end), sy(s1_end), vertical=False)
    c.vwire(METAL2, sx(s1_end), 4800, sy(s1_end))
    c.hwire(METAL2, 4800, sx(s1_end) - 100, sx(gm.strip(0)) + 145)
    c.via1(sx(gm.strip(0)), 4800)

    # substrate ties and ground rail
    source = replica.strip(1)
    c.box(METAL1, source.left, 200, source.right, source.bottom)
    for k in range(-6, 2):
        c.tap("ptap1", k * 1000 + 250, -100, w="0.5u", l="0.5u")
    c.box(METAL1, -6200, 0, 2000, 300)
    c.label(METAL1, "vss", 0, 150)

    # well ties and supply rail
    c.tap("ntap1", -1000, 14700, w="2u", l="0.6u")
    c.box(METAL1, -1100, 14730, 1100, 15270)
    c.box(NWELL, -1340, 9990, 1340, 15540)
    c.label(METAL1, "vddl", 0, 15000)
    return c


def outer(device, side):
    return device.strip(0 if side < 0 else 1)


def inner(device, side):
    return device.strip(1 if side < 0 else 0)


def latch(layout):
    c = Cell(layout, "latch")
    sides = (-1, 1)
    names = {-1: ("dp", "an", "bp", "x1", "qp"), 1: ("dn", "ap", "bn", "x2", "qn")}

    def tail(w, l, y, pad):
        device = c.mos("nmos", w, l, -int(float(w[:-1]) * 500), y, rotate=1)
        for side in sides:
            c.poly_contact(side * pad, device.gy)
            c.box(METAL1, side * pad - 150, device.gy - 150, side * pad + 150, device.gy + 150)
        c.box(METAL1, -3000, device.strip(0).bottom, 3000, device.strip(0).top)
        return device

    def sources_down(pair, device):
        for side in sides:
            strip = inner(pair[side], side)
            c.box(METAL1, strip.left, device.strip(1).top, strip.right, strip.bottom)

    def link(x1, y, x2):
        """Metal2 from a Metal1 pin at x1 to a Metal3 column at x2."""
        c.via1(x1, y)
        c.hwire(METAL2, y, min(x1, x2) - 145, max(x1, x2) + 145)
        c.via2(x2, y)

    # preamp: tail, pair with drains outside, neutralization devices beyond them
    ta = tail("4u", "1u", 800, 2330)
    c.label(METAL1, "ibias", -2330, ta.gy)
    pre = c.mos_pair("nmos", "2u", "0.45u", -1280, 2780)
    sources_down(pre, ta)
    neutral = c.mos_pair("nmos", "1u", "0.13u", -2300, 2780)
    for side in sides:
        drain = outer(pre[side], side)
        for x in (sx(neutral[side].strip(0)), sx(neutral[side].strip(1)), sx(drain)):
            c.via1(x, 3280)
        c.hwire(METAL2, 3280, side * 2295, side * 985)
        c.via2(side * 1385, 3280)

        gate_contact(c, pre[side], side * 400, 5120, top=True)
        c.box(METAL1, side * 400 - 105, 4990, side * 400 + 105, 6055)
        c.label(METAL1, names[side][0], side * 400, 5250)
        gate_contact(c, neutral[side], neutral[side].gx, 4120, top=True)
        c.box(METAL1, neutral[side].gx - 105, 3990, neutral[side].gx + 105, 6055)

    # Each input reaches over to the other side's neutralization gate. Both gate columns of each side
    # span both tracks, so each track crosses exactly one column of the other net.
    for side, y in ((-1, 5500), (1, 5910)):
        c.hwire(METAL2, y, side * 545, -side * (neutral[1].gx + 145))
        c.via1(side * 400, y)
        c.via1(-side * neutral[1].gx, y)

    # second stage, gates on the preamp outputs of the far side
    tb = tail("2u", "1u", 6500, 1330)
    second = c.mos_pair("nmos", "2u", "0.5u", -1330, 8480)
    sources_down(second, tb)
    for side in sides:
        # ibias from the preamp tail's pad
        c.via1(side * 2330, ta.gy)
        c.vwire(METAL2, side * 2330, ta.gy, 2040, width=290)
        c.via2(side * 2330, 2040)
        c.vwire(METAL3, side * 2330, 2040, 7340)
        c.via2(side * 2330, 7340)
        c.hwire(METAL2, 7340, min(side * 2330, side * 1330) - 145, max(side * 2330, side * 1330) + 145)
        c.via1(side * 1330, 7340)

        # preamp output column up to the second stage's gate, a port for the other bank's latch
        c.vwire(METAL3, side * 1385, 3280, 10820)
        c.label(METAL3, names[side][1], side * 1385, 6000)
        gate_contact(c, second[side], side * 400, 10820, top=True)
        c.box(METAL1, side * 400 - 105, 10690, side * 400 + 105, 11120)
        c.via2(side * 1385, 10820)
        c.via1(side * 400, 10820)
        c.hwire(METAL2, 10820, min(side * 1385, side * 400) - 145, max(side * 1385, side * 400) + 145)

        # second stage output column
        link(sx(outer(second[side], side)), 9480, side * 1800)
        c.vwire(METAL3, side * 1800, 9000, 15320)

    # input stage on clk, with its complementary gate loads outside
    st = tail("0.5u", "1u", 11500, 580)
    c.box(METAL1, -380, st.strip(1).bottom, 380, st.strip(1).top)
    fire = c.mos_pair("nmos", "1.5u", "0.3u", -1130, 13480)
    sources_down(fire, st)
    dummy = c.mos_pair("nmos", "1.5u", "0.3u", -2320, 13480)
    for side in sides:
        c.via1(side * 580, st.gy)
        gate_contact(c, fire[side], side * 400, 15320, top=True)
        c.box(METAL1, side * 400 - 105, 15190, side * 400 + 105, 15620)
        gate_contact(c, dummy[side], dummy[side].gx, 15320, top=True)
        c.box(METAL1, dummy[side].gx - 105, 15190, dummy[side].gx + 105, 15620)
        for x in (side * 400, dummy[side].gx):
            c.via1(x, 15320)
        c.hwire(METAL2, 15320, side * 255, side * (abs(dummy[side].gx) + 145))
        c.via2(side * 1800, 15320)
        for strip in dummy[side].strips:
            c.via1(sx(strip), 14230)
    c.hwire(METAL2, st.gy, -725, 725)
    c.via2(0, st.gy)
    c.hwire(METAL2, 14230, -3045, 3045)
    c.via2(0, 14230)
    c.label(METAL1, "clk", -580, st.gy)

    # regeneration nmos: cross-coupled pair inside, x1 and x2 devices outside
    c.box(METAL1, -3000, 15900, 3000, 16060)
    cross = c.mos_pair("nmos", "2u", "0.26u", -1150, 16300)
    kick = c.mos_pair("nmos", "1u", "0.26u", -2300, 16300)
    for side in sides:
        for device in (cross[side], kick[side]):
            strip = inner(device, side) if device is cross[side] else outer(device, side)
            c.box(METAL1, strip.left, 16060, strip.right, strip.bottom)
        drain = outer(cross[side], side)
        c.via1(sx(drain), 16800)
        c.via1(sx(inner(kick[side], side)), 16800)
        c.hwire(METAL2, 16800, min(sx(drain), sx(inner(kick[side], side))) - 145,
                max(sx(drain), sx(inner(kick[side], side))) + 145)

        # x1 and x2 from the input stage to the kick gates and the precharge drains
        link(sx(outer(fire[side], side)), 14650, side * 2300)
        c.vwire(METAL3, side * 2300, 14650, 20550)
        gate_contact(c, kick[side], kick[side].gx, 17640, top=True)
        c.box(METAL1, kick[side].gx - 105, 17510, kick[side].gx + 105, 17940)
        c.via1(kick[side].gx, 17640)
        c.hwire(METAL2, 17640, min(side * 2300, kick[side].gx) - 145, max(side * 2300, kick[side].gx) + 145)
        c.via2(side * 2300, 17640)

    # regeneration pmos over the nmos pair, its tail across the top
    load = c.mos_pair("pmos", "3u", "0.2u", -1150, 20300)
    # one p+ implant across the pair: the two PCells' implants would leave a 0.18 um notch between them
    c.box(PSD, -90, 20000, 90, 23600)
    precharge = c.mos_pair("pmos", "0.5u", "0.13u", -3600, 20300)
    rail = 24900
    tp = c.mos("pmos", "4u", "0.13u", -2000, rail - 1300, rotate=1)
    for side in sides:
        drain = outer(cross[side], side)
        c.box(METAL1, drain.left, drain.top, drain.right, 20300)
        c.label(METAL1, names[side][4], sx(drain), 19300)
        strip = inner(load[side], side)
        c.box(METAL1, strip.left, strip.top, strip.right, tp.strip(0).bottom)

        # gates of each inverter joined by one column from the nmos pad to the pmos pad
        gate_contact(c, cross[side], side * 400, 18640, top=True)
        gate_contact(c, load[side], side * 400, 19960, top=False)
        c.box(METAL1, side * 400 - 105, 18510, side * 400 + 105, 20090)

        # precharge
        gate_contact(c, precharge[side], precharge[side].gx, 19960, top=False)
        c.box(METAL1, precharge[side].gx - 105, 19660, precharge[side].gx + 105, 20090)
        c.via1(precharge[side].gx, 19960)
        link(sx(inner(precharge[side], side)), 20550, side * 2300)
        strip = outer(precharge[side], side)
        c.box(METAL1, strip.left, strip.top, strip.right, rail)

        # tail pads on clkb
        c.poly_contact(side * 2330, tp.gy)
        c.box(METAL1, side * 2330 - 150, tp.gy - 150, side * 2330 + 150, tp.gy + 150)
    c.label(METAL1, "clkb", -2330, tp.gy)

    # Cross-coupling: like the preamp inputs, each track crosses one gate column of the other net.
    for side, y in ((-1, 19100), (1, 19510)):
        c.hwire(METAL2, y, side * (1000 + 145), -side * 545)
        c.via1(side * 1000, y)
        c.via1(-side * 400, y)

    # clk reaches the precharge gates up the outside, clear of the qp and qn tracks
    for side in sides:
        c.vwire(METAL3, side * 2750, 14230, 19960)
        c.via2(side * 2750, 14230)
        c.via2(side * 2750, 19960)
        c.hwire(METAL2, 19960, min(side * 2750, precharge[side].gx) - 145,
                max(side * 2750, precharge[side].gx) + 145)
    c.vwire(METAL3, 0, st.gy, 14230)
    c.box(METAL1, tp.strip(1).left, tp.strip(1).bottom, tp.strip(1).right, rail)
    c.box(METAL1, -200, tp.strip(1).top, 200, rail)

    # load resistors folded once, heads up by the supply rail: 30 um on the preamp, 60 um on the second
    # stage (folded lengths as in ring_vi)
    for side in sides:
        x = 4400
        loads = []
        for l in ("14.55u", "29.65u"):
            width, height = c.resistor_size(l)
            heads = c.resistor(l, -x - width if side < 0 else x, rail - 600 - height, flip=True)
            loads.append(heads if side < 0 else heads[::-1])
            x += width + 840
        between = side * (4400 + c.resistor_size("14.55u")[0] + 420)
        for (outer_head, inner_head), x, y, column in ((loads[0], side * 3450, 4400, side * 1385),
                                                      (loads[1], between, 9000, side * 1800)):
            c.box(METAL1, sx(outer_head) - 150, outer_head.top, sx(outer_head) + 150, rail)
            c.via1(sx(inner_head), sy(inner_head), vertical=False)
            c.hwire(METAL2, sy(inner_head), min(sx(inner_head), x) - 145, max(sx(inner_head), x) + 145)
            c.via2(x, sy(inner_head))
            c.vwire(METAL3, x, y, sy(inner_head))
            c.via2(x, y)
            c.hwire(METAL2, y, min(x, column) - 145, max(x, column) + 145)
            c.via2(column, y)
        c.vwire(METAL3, side * 1385, 3280, 10820)
        c.vwire(METAL3, side * 1800, 9000, 15320)

    # substrate ties and ground rails
    for k in range(-3, 4):
        c.tap("ptap1", k * 1000 - 250, 0, w="0.5u", l="0.5u")
    c.box(METAL1, -3000, 100, 3000, 400)
    for side in sides:
        c.box(METAL1, side * 2700, 100, side * 3000, 16060)
        for y in (3000, 6000, 9000, 12000, 14800):
            c.tap("ptap1", side * 2850 - 250, y - 250, w="0.5u", l="0.5u")
    c.label(METAL1, "vss", 0, 250)

    # well ties and supply rail
    c.tap("ntap1", -3400, rail - 100, w="6.8u", l="0.6u")
    c.box(METAL1, -8400, rail - 70, 8400, rail + 470)
    c.box(NWELL, -3910, 19990, 3910, rail + 740)
    c.label(METAL1, "vddl", 0, rail + 200)
    return c


CELLS = {"ring_stage": ring_stage, "d2s": d2s, "ring_vi": ring_vi, "latch": latch}


def main(argv):
    out = argv[1]
    names = argv[2:] or list(CELLS)
    os.makedirs(out, exist_ok=True)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        top = layout.cell(name)
        # keep the PCell masters as plain subcells of this one top cell
        for cell in list(layout.each_cell()):
            if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
                cell.delete()
        layout.write(os.path.join(out, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv)
