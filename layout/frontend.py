import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import density

W = 190.0          # block width
SPIRAL = 68.5      # footprint of the committed T-coil, as model/tcoil.py sizes it
YS = 97.5          # lower edge of the spiral footprints
H = YS + SPIRAL
C = W / 2
OUTPUT = "build/layout/frontend.gds"

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("frontend")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "M3": (30, 0), "NWell": (31, 0), "TGO": (44, 0), "Via3": (49, 0),
    "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0), "TopVia1": (125, 0), "TM1": (126, 0),
    "TEXT": (63, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# HELPERS

class Side:
    """Coordinates of the p half; the n half is its mirror image about x = C."""

    def __init__(self, name):
        self.name = name

    def x(self, x):
        return x if self.name == "p" else W - x

    def box(self, x1, y1, x2, y2):
        a, b = self.x(x1), self.x(x2)
        return pya.DBox(min(a, b), min(y1, y2), max(a, b), max(y1, y2))


CENTRE = Side("p")   # centre-line geometry, drawn once


def local(s, box):
    """An absolute box of side s in the coordinates of the p half."""
    return s.box(box.left, box.bottom, box.right, box.top)


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def rect(name, box):
    box = pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    top.shapes(ly.layer(*LAYERS[name])).insert(box)
    return box


def label(metal, text, box):
    number = LAYERS[metal][0]
    top.shapes(ly.layer(number, 2)).insert(box)
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, box.center().x, box.center().y))


def cuts(name, box, size, space, enclosure):
    nx = max(1, int((box.width() - 2 * enclosure + space) / (size + space) + 1e-6))
    ny = max(1, int((box.height() - 2 * enclosure + space) / (size + space) + 1e-6))
    x0 = snap(box.center().x - (nx * size + (nx - 1) * space) / 2)
    y0 = snap(box.center().y - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = round(x0 + i * (size + space), 3)
            y = round(y0 + j * (size + space), 3)
            rect(name, pya.DBox(x, y, x + size, y + size))
    return nx * ny


def stack(box, bottom, top_metal):
    """Metal on every level from bottom to top_metal over box, with vias between."""
    low, high = METALS.index(bottom), METALS.index(top_metal)
    counts = {}
    for metal in METALS[low:high + 1]:
        if metal == "TM1":
            # TopMetal1 is at least 1.64 wide and encloses TopVia1 by 0.42
            grow = max(0.32, (1.64 - min(box.width(), box.height())) / 2)
            rect("TM1", box.enlarged(grow, grow))
        else:
            rect(metal, box)
    for k in range(low, high):
        if CUTS[k] == "TopVia1":
            counts["TopVia1"] = cuts("TopVia1", box, 0.42, 0.42, 0.1)
        else:
            counts[CUTS[k]] = cuts(CUTS[k], box, 0.19, 0.29, 0.05)
    return counts


# DC WIRING
# Every wire and via array on a DC path is drawn through wire() and via(), which record what
# was drawn against what the current needs. The currents are the fast corner's, where the cell
# draws the most (9.85 mA from vcc in operation), from an operating point of the schematic with
# the bias cell and the slicers, and density.MARGIN is added to each.
# In trim the loads and tails carry 1.9% more than in operation (4.301 and 2.151 mA), since the
# trim pair lifts the emitters by 0.67 V and the tails' Early effect follows. FAST holds the trim
# figures.

FAST = {
    "load": 4.381,         # each load, into the dummy device in trim
    "tail": 2.191,         # each Nx=8 tail in trim
    "divider": 0.597,
    "trim top": 0.649,     # xrdummytop, into the trim switch in operation
    "trim bottom": 0.065,  # xrdummybottom in trim
    "base": 0.002,         # CTLE or dummy base
}
LOAD = density.rated(FAST["load"])
TAIL = density.rated(FAST["tail"])
DIVIDER = density.rated(FAST["divider"])
TRIM_TOP = density.rated(FAST["trim top"])
TRIM_BOTTOM = density.rated(FAST["trim bottom"])
BASE = density.rated(FAST["base"])
VCC_SIDE = LOAD + DIVIDER + TRIM_TOP  # both dividers join the p half of the rail
VSS_SIDE = 2 * TAIL + max(DIVIDER, TRIM_TOP)  # the cm divider returns on the n half, trim's on the p half
SPINE = density.width("M4", 2 * TAIL)
RAIL = density.width("M3", VSS_SIDE)
DC = []


def record(path, side, current, layer, drawn, needed):
    DC.append((path, side.name if side else "", current, layer, drawn, needed))


def wire(path, metal, current, box, along, side=None):
    """A wire on a DC path; current flows along x or y, so its width is the box's other side."""
    if along not in ("x", "y"):
        raise ValueError(f"{path}: along must be x or y, got {along!r}")
    box = rect(metal, box)
    drawn = box.height() if along == "x" else box.width()
    record(path, side, current, metal, round(drawn, 3), density.width(metal, current))
    return box


def via(path, current, box, bottom, top_metal, side=None):
    """A via stack on a DC path; every level must hold the cuts that the current needs."""
    for cut, count in stack(box, bottom, top_metal).items():
        record(path, side, current, cut, count, density.cut_count(cut, current))


def place(pcell, params, x, y, side=CENTRE, rot=0, library="SG13_dev"):
    """Place a kit cell so that its box (rotated by rot quarter turns) starts at x, y of the p half."""
    device = ly.create_cell(pcell, library, params)
    box = device.dbbox().transformed(pya.DTrans(rot, False, 0, 0))
    trans = pya.DTrans(rot, False, x - box.left, y - box.bottom)
    if side.name == "n":
        trans = pya.DTrans(pya.DVector(W, 0)) * pya.DTrans(pya.DTrans.M90) * trans
    return top.insert(pya.DCellInstArray(device.cell_index(), trans))


def shapes(inst, name, datatype=0, local=False):
    number = LAYERS[name][0]
    index = ly.find_layer(number, datatype)
    found = set()
    if index is None:
        return []
    it = ly.cell(inst.cell_index).begin_shapes_rec(index)
    while not it.at_end():
        if it.shape().is_box() or it.shape().is_polygon():
            box = it.shape().dbbox().transformed(it.dtrans())
            if not local:
                box = box.transformed(inst.dcplx_trans)
            found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        it.next()
    return [pya.DBox(*b) for b in sorted(found)]


def tap(kind, box):
    """A substrate (ptap1) or well (ntap1) tie over box; returns its Metal1."""
    inst = top.insert(pya.DCellInstArray(
        ly.create_cell(kind, "SG13_dev", {"w": f"{box.width():.2f}u", "l": f"{box.height():.2f}u"}).cell_index(),
        pya.DTrans(box.left, box.bottom)))
    return shapes(inst, "M1")[0]


def mos(pcell, w, l, ng, x, y, side=CENTRE, hv=True, tied=False, bus=0.6, comb="M2"):
    """A MOS with its gates joined by a poly bar below the channel and its fingers combed:
    even fingers down to the source bus, odd ones up to the drain bus. A Metal1 comb is
    only for a gate tied to the source, whose fingers then cross the gate bar."""
    inst = place(pcell, {"w": w, "l": l, "ng": str(ng)}, x, y, side)
    act = max(shapes(inst, "Activ"), key=lambda b: b.area())
    strips = [b for b in shapes(inst, "M1") if b.height() > 0.5 * act.height()]
    strips.sort(key=lambda b: b.left)
    if side.name == "n":
        strips.reverse()
    gates = sorted(shapes(inst, "GatPoly"), key=lambda b: b.left)
    bar = act.bottom - 0.18
    rect("GatPoly", pya.DBox(gates[0].left - 0.1, bar - 0.34, gates[-1].right + 0.1, bar))
    for g in gates:
        cx = g.center().x
        rect("Cont", pya.DBox(cx - 0.08, bar - 0.25, cx + 0.08, bar - 0.09))
    ends = sorted(b.left for b in strips)[0] - 0.1, sorted(b.right for b in strips)[-1] + 0.1
    if not tied:
        ends = gates[0].left - 0.1, gates[-1].right + 0.1
    gate = rect("M1", pya.DBox(ends[0], bar - 0.30, ends[1], bar - 0.04))
    if hv:
        rect("TGO", pya.DBox(act.left - 0.62, act.bottom - 0.92, act.right + 0.62, act.top + 0.62))
    low = act.bottom - 1.0
    high = act.top + 0.4
    for i, strip in enumerate(strips):
        cx = strip.center().x
        if comb == "M1":
            if i % 2 == 0:
                rect("M1", pya.DBox(strip.left, low - bus, strip.right, act.top))
            else:
                rect("M1", pya.DBox(strip.left, act.bottom, strip.right, high + bus))
            continue
        rect("M1", pya.DBox(cx - 0.105, act.bottom, cx + 0.105, act.top))
        y = act.bottom + 0.07
        while y + 0.19 <= act.top - 0.07 + 1e-6:
            rect("Via1", pya.DBox(cx - 0.095, y, cx + 0.095, y + 0.19))
            y += 0.48
        if i % 2 == 0:
            rect("M2", pya.DBox(cx - 0.125, low - bus, cx + 0.125, act.top - 0.02))
            if tied:
                rect("Via1", pya.DBox(cx - 0.095, bar - 0.265, cx + 0.095, bar - 0.075))
        else:
            rect("M2", pya.DBox(cx - 0.125, act.bottom + 0.02, cx + 0.125, high + bus))
    lefts = sorted(strip.left for strip in strips)
    rights = sorted(strip.right for strip in strips)
    source = rect(comb, pya.DBox(lefts[0] - 0.05, low - bus, rights[-1] + 0.05, low))
    odd = sorted(strips[1::2], key=lambda b: b.left)
    drain = rect(comb, pya.DBox(odd[0].left - 0.05, high, odd[-1].right + 0.05, high + bus))
    return {"act": act, "gate": gate, "source": source, "drain": drain, "inst": inst}


def npn(nx, x, y, side=CENTRE, rot=0):
    """npn13G2 with its collector and base bars (Metal1) and emitter bar (Metal2)."""
    inst = place("npn13G2", {"Nx": nx}, x, y, side, rot)
    bars = shapes(inst, "M1", 2, local=True)
    trans = inst.dcplx_trans
    collector = max(bars, key=lambda b: b.top).transformed(trans)
    base = min(bars, key=lambda b: b.top).transformed(trans)
    emitter = shapes(inst, "M2", 0)[0]
    return {"c": collector, "b": base, "e": emitter, "box": inst.dbbox()}


def resistor(kind, w, l, x, y, side=CENTRE, rot=0):
    """rppd or rhigh, unbent; end a is the bar at the PCell's own bottom, end b at its top."""
    inst = place(kind, {"w": w, "l": l, "b": "0"}, x, y, side, rot)
    bars = shapes(inst, "M1", 0, local=True)
    trans = inst.dcplx_trans
    return {"a": min(bars, key=lambda b: b.bottom).transformed(trans),
            "b": max(bars, key=lambda b: b.bottom).transformed(trans), "box": inst.dbbox()}


def cap(size, x, y, side=CENTRE):
    """cap_cmim; x, y is the MIM corner of the p half; top plate on TopMetal1, bottom on Metal5."""
    inst = place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x - 0.6, y - 0.6, side)
    return {"top": shapes(inst, "TM1")[0], "bottom": shapes(inst, "M5")[0]}


# ROW 1: CENTRE TAP, CLAMPS, CTLE PAIR, NEUTRALISATION, LOADS

VSS_RAIL = YS - 18.3    # bottom of the Metal3 ground rail under row 1
VCC_RAIL = YS - 16.5
Y2 = YS - 21.5          # top of row 2, the peaking network and the tails
CHANNEL = {"vss": 0.5}
for k, name in enumerate(("operate", "vbt", "vdd")):
    CHANNEL[name] = round(0.5 + RAIL + 0.7 + 1.4 * k, 2)
EMITTER_BOTTOM = Y2 - 48.0
EMITTER_X = 54.2        # outer edge of the CTLE emitter line
JOIN_X = 62.2           # inner edge of the dummy emitter's join, clear of the vcc stack
JOIN_Y = Y2 + 0.8       # lower edge of the join, clear of the bit 2 plate


def row1(s):
    centre_tap = s.x(SPIRAL / 2)

    # centre tap bus
    rect("M3", s.box(2.5, YS - 2.6, 86.0, YS - 1.6))
    rect("M3", pya.DBox(centre_tap - 1.0, YS - 2.6, centre_tap + 1.0, YS))
    label("M3", "x" + s.name, pya.DBox(centre_tap - 1.0, YS - 1.0, centre_tap + 1.0, YS))

    # gate-oxide compensation, gate up to the bus
    inst = place("nmosHV", {"w": "6.6u", "l": "2u", "ng": "1"}, 3.0, YS - 11.5, s)
    act = max(shapes(inst, "Activ"), key=lambda b: b.area())
    gate = shapes(inst, "GatPoly")[0]
    rect("GatPoly", pya.DBox(gate.left, act.top + 0.18, gate.right, act.top + 0.52))
    x = gate.left + 0.1
    while x + 0.16 <= gate.right - 0.1 + 1e-6:
        rect("Cont", pya.DBox(x, act.top + 0.27, x + 0.16, act.top + 0.43))
        x += 0.36
    rect("M1", pya.DBox(gate.left + 0.05, act.top + 0.22, gate.right - 0.05, act.top + 0.48))
    cx = gate.center().x
    rect("M1", pya.DBox(cx - 0.6, act.top + 0.22, cx + 0.6, YS - 1.6))
    stack(pya.DBox(cx - 0.6, YS - 2.6, cx + 0.6, YS - 1.6), "M1", "M3")
    rect("TGO", pya.DBox(act.left - 0.34, act.bottom - 0.52, act.right + 0.34, act.top + 0.9))
    for strip in [b for b in shapes(inst, "M1") if b.height() > 1.0]:
        rect("M1", pya.DBox(strip.left, act.bottom - 1.0, strip.right, act.bottom))
    tap("ptap1", pya.DBox(act.left, act.bottom - 2.6, act.right, act.bottom - 1.6))
    rect("M1", pya.DBox(act.left, VSS_RAIL, act.right, act.bottom - 1.0))
    stack(pya.DBox(act.left, VSS_RAIL, act.right, VSS_RAIL + 1.0), "M1", "M3")

    # clamp to vss, drain on the bus
    # Both clamps are combed in Metal1 alone. A Metal2 comb over their fingers added 33 fF at x.
    clamp = mos("nmosHV", "300u", "0.5u", 30, 8.0, YS - 13.52, s, tied=True, bus=1.0, comb="M1")
    act = clamp["act"]
    stack(clamp["drain"], "M1", "M3")
    tap("ptap1", pya.DBox(act.left, YS - 16.4, act.right, YS - 15.4))
    ground = rect("M1", pya.DBox(clamp["source"].left, VSS_RAIL, clamp["source"].right, clamp["source"].top))
    stack(pya.DBox(ground.left, VSS_RAIL, ground.right, VSS_RAIL + 1.0), "M1", "M3")

    # clamp to vcc in its own well
    clamp = mos("pmosHV", "123u", "0.5u", 12, 36.0, YS - 13.87, s, tied=True, bus=1.0, comb="M1")
    act = clamp["act"]
    stack(clamp["drain"], "M1", "M3")
    tap("ntap1", pya.DBox(act.left, YS - 16.7, act.right, YS - 15.7))
    rect("NWell", pya.DBox(act.left - 0.62, YS - 17.32, act.right + 0.62, act.top + 0.62))
    rect("TGO", s.box(34.0, act.bottom - 0.92, 37.0, act.top + 0.62))
    supply = rect("M1", pya.DBox(clamp["source"].left, YS - 16.7, clamp["source"].right, clamp["source"].top))
    rect("M3", s.box(36.0, VCC_RAIL, 58.0, VCC_RAIL + 1.0))
    stack(pya.DBox(supply.left, VCC_RAIL, supply.right, VCC_RAIL + 1.0), "M1", "M3")

    # CTLE device, base towards the bus
    q = npn(6, 50.0, YS - 9.8, s, rot=2)
    rect("M1", s.box(56.0, q["b"].bottom, 60.0, YS - 1.6))
    stack(s.box(56.0, YS - 2.6, 60.0, YS - 1.6), "M1", "M3")

    # The kit's emitter bar is too narrow for the current it gathers, so Metal2 widens it away
    # from the base. A strap above the bar added 0.3 fF at x through the base underneath.
    bar = local(s, q["e"])
    line = EMITTER_X - density.width("M4", LOAD)
    strap = bar.top - density.width("M2", LOAD)
    wire("CTLE emitter bar", "M2", LOAD, s.box(line, strap, bar.right, bar.top), "x", s)
    via("CTLE emitter to line", LOAD, s.box(line, strap, EMITTER_X, bar.top - 0.3), "M2", "M4", s)
    wire("CTLE emitter line, row 1", "M4", LOAD, s.box(line, Y2, EMITTER_X, bar.top - 0.3), "y", s)

    # load under the collector, landed on the whole collector bar
    load = resistor("rppd", "8u", "2.42u", 54.0, YS - 15.2, s)
    collector = local(s, q["c"])
    top_end = local(s, load["b"])
    wire("load to CTLE collector", "M1", LOAD,
         s.box(collector.left, top_end.bottom, collector.right, collector.top), "y", s)
    rect("M3", s.box(57.4, YS - 11.4, 93.4, YS - 10.6))
    stack(s.box(92.6, YS - 11.4, 93.4, YS - 10.6), "M3", "M4")
    rect("M4", s.box(92.6, 0.0, 93.4, YS - 10.6))

    # vcc rail on TopMetal1 from the pin at the centre, down to the load along its whole end.
    # On Metal5 it was twice as wide and added capacitance at x and at the outputs.
    end = local(s, load["a"])
    wire("load end to vcc", "M1", LOAD, s.box(end.left, VCC_RAIL, end.right, end.top), "y", s)
    # The p side's stack also passes the trim divider's current to the Metal3 rail.
    via("vcc rail to load", LOAD + TRIM_TOP,
        s.box(end.left + 0.3, VCC_RAIL, end.right - 0.3, VCC_RAIL + 1.0), "M1", "TM1", s)
    wire("vcc rail", "TM1", VCC_SIDE,
         s.box(end.left, VCC_RAIL, C, VCC_RAIL + density.width("TM1", VCC_SIDE)), "x", s)

    # neutralisation, base and emitter on the bus, collector across to the other output
    q = npn(6, 70.0, YS - 9.8, s, rot=2)
    rect("M2", pya.DBox(q["e"].left, q["e"].bottom, q["e"].right, q["b"].top + 0.05))
    cuts("Via1", pya.DBox(q["b"].left + 0.3, q["b"].bottom, q["b"].right - 0.3, q["b"].top), 0.19, 0.29, 0.02)
    rect("M1", s.box(76.0, q["b"].bottom, 80.0, YS - 1.6))
    stack(s.box(76.0, YS - 2.6, 80.0, YS - 1.6), "M1", "M3")
    # The crossings of both sides share Metal3, and the n side's runs 1.2 um lower.
    y = YS - 12.7 if s.name == "p" else YS - 13.9
    rect("M1", s.box(81.5, y - 0.4, 83.5, q["c"].top))
    stack(s.box(81.5, y - 0.4, 83.5, y + 0.4), "M1", "M3")
    rect("M3", s.box(81.5, y - 0.4, 97.4, y + 0.4))
    stack(s.box(96.6, y - 0.4, 97.4, y + 0.4), "M3", "M4")
    rect("M4", s.box(96.6, 0.0, 97.4, y + 0.4))

    # The trim dummy sits beside the load. At the bottom edge it drew 4 mA of trim current
    # along each output line.
    q = npn(6, 64.0, YS - 17.9, s)
    e, c, b = local(s, q["e"]), local(s, q["c"]), q["b"]

    # trim current from the load to the dummy collector, on Metal2 along the whole bar
    run = wire("load to dummy collector", "M2", LOAD,
               s.box(top_end.left, c.bottom, c.right, c.bottom + density.width("M2", LOAD)), "x", s)
    count = cuts("Via1", s.box(top_end.left, top_end.bottom, collector.right, local(s, run).top),
                 0.19, 0.29, 0.05)
    record("load to dummy collector", s, LOAD, "Via1", count, density.cut_count("Via1", LOAD))
    count = cuts("Via1", s.box(c.left, c.bottom, c.right, c.top), 0.19, 0.29, 0.05)
    record("dummy collector bar", s, LOAD, "Via1", count, density.cut_count("Via1", LOAD))
    stack(s.box(57.4, YS - 11.4, 59.0, YS - 10.6), "M2", "M3")
    # base on dummy_base, which meets the other side's at the centre line
    rect("M1", s.box(77.0, b.bottom, 80.6, b.top))
    via("dummy base", BASE, s.box(79.4, b.center().y - 0.3, 80.6, b.center().y + 0.3), "M1", "M3", s)
    wire("dummy base", "M3", BASE, s.box(79.4, b.center().y - 0.3, C, b.center().y + 0.3), "x", s)
    if s.name == "p":
        via("dummy base line", 2 * BASE,
            pya.DBox(C - 0.4, b.center().y - 0.3, C + 0.4, b.center().y + 0.3), "M3", "M4")

    # Trim current into the CTLE emitter line. A Metal4 strap runs along the emitter bar, and the
    # join passes below the load, away from the collector's Metal2 run above the bar. Over that run
    # it added 0.9 fF from the emitter to the output.
    via("dummy emitter bar", LOAD, s.box(e.left + 0.1, e.bottom + 0.1, e.right - 0.1, e.top - 0.1),
        "M2", "M4", s)
    width = density.width("M4", LOAD)
    strap = e.top - 0.1
    wire("dummy emitter strap", "M4", LOAD, s.box(JOIN_X, strap - width, e.right - 0.1, strap), "x", s)
    wire("dummy emitter to CTLE emitter line", "M4", LOAD,
         s.box(JOIN_X, JOIN_Y, JOIN_X + width, strap), "y", s)
    wire("dummy emitter to CTLE emitter line", "M4", LOAD,
         s.box(EMITTER_X - width, JOIN_Y, JOIN_X + width, JOIN_Y + width), "x", s)

    # substrate ties by the HBTs, and the ground rail
    tie = tap("ptap1", s.box(50.0, VSS_RAIL + 0.1, 63.0, VSS_RAIL + 0.9))
    stack(tie, "M1", "M3")
    rect("M3", s.box(0.5, VSS_RAIL, C, VSS_RAIL + 1.0))
    return b.center().y + 0.3


# TERMINATION AND COMMON MODE, BETWEEN THE SPIRALS

def termination(s):
    term = resistor("rppd", "20u", "3.43u", 70.0, YS + 1.0, s)
    end = term["a"]
    tab = wire("termination to b", "M1", BASE, s.box(68.0, end.bottom - 0.7, 70.5, end.top), "y", s)
    label("M1", "b" + s.name, tab)
    wire("termination to cm", "M1", BASE, s.box(72.0, term["b"].bottom, 88.0, YS + 7.0), "y", s)
    count = cuts("Via1", s.box(72.0, YS + 6.2, 85.5, YS + 7.0), 0.19, 0.29, 0.05)
    record("termination to cm", s, BASE, "Via1", count, density.cut_count("Via1", BASE))
    wire("cm line, divider and bases", "M2", DIVIDER + 2 * BASE,
         s.box(70.2, YS + 6.2, C, YS + 7.0), "x", s)


def divider():
    # its lines to vcc and vss run down the centre 5 um clear of the output lines
    upper = resistor("rppd", "1u", "6.6u", 86.3, YS + 7.6, Side("p"))
    lower = resistor("rppd", "1u", "12u", 86.3, YS + 7.6, Side("n"))
    for name, r in (("upper", upper), ("lower", lower)):
        wire(f"divider {name}, end to cm", "M1", DIVIDER,
             pya.DBox(r["a"].left, YS + 6.2, r["a"].right, r["a"].top), "y")
        count = cuts("Via1", pya.DBox(r["a"].left, YS + 6.2, r["a"].right, YS + 7.0), 0.19, 0.29, 0.05)
        record(f"divider {name}, end to cm", None, DIVIDER, "Via1", count, density.cut_count("Via1", DIVIDER))
        end = r["b"]
        wire(f"divider {name}, far end", "M1", DIVIDER,
             pya.DBox(end.left, end.bottom, end.right, end.top + 0.8), "y")
        via(f"divider {name}, far end", DIVIDER, pya.DBox(end.left, end.top, end.right, end.top + 0.8),
            "M1", "M4")

    # vcc down to the rail under row 1
    end = upper["b"]
    wire("divider to vcc", "M4", DIVIDER, pya.DBox(end.left, VCC_RAIL, end.right, end.top + 0.8), "y")
    via("divider to vcc", DIVIDER, pya.DBox(end.left, VCC_RAIL, end.right, VCC_RAIL + 1.0), "M4", "TM1")

    # the centre ground line, from the cap's bottom plate to the bottom rail
    end = lower["b"]
    wire("divider to vss", "M4", DIVIDER, pya.DBox(end.left, 0.5, end.right, YS + 26.0), "y")
    stack(pya.DBox(end.left, YS + 25.0, end.right, YS + 26.0), "M4", "M5")
    stack(pya.DBox(end.left, VSS_RAIL, end.right, VSS_RAIL + 1.0), "M3", "M4")
    return end.left, end.right


def common_mode_cap():
    cap(40, 75.0, YS + 26.0)
    rect("M2", pya.DBox(79.6, YS + 6.2, 80.4, YS + 24.0))
    stack(pya.DBox(79.2, YS + 22.2, 81.2, YS + 24.0), "M2", "TM1")
    rect("TM1", pya.DBox(78.88, YS + 21.88, 81.52, YS + 27.0))


# TAILS

def tail(s, y, base_x, x1, x2, name):
    """One Nx=8 tail HBT (box bottom at y) over its eight 400 ohm units. The collector is strapped
    to the Metal4 emitter line between x1 and x2, the base goes to the line at base_x."""
    q = npn(8, 30.8, y, s)
    units = [resistor("rppd", "2u", "2.9u", 29.5 + 2.9 * k, y - 5.8, s) for k in range(8)]
    tops = [local(s, u["b"]) for u in units]
    bottoms = [local(s, u["a"]) for u in units]
    left = min(b.left for b in tops)
    right = max(b.right for b in tops)

    # emitter across the tops of the units, a few cuts on each
    rect("M1", s.box(left, tops[0].bottom, right, tops[0].top))
    wire(f"{name} tail emitter across its units", "M2", TAIL,
         s.box(left, tops[0].bottom, right, y + 1.0), "x", s)
    wire(f"{name} tail emitter", "M2", TAIL, s.box(33.4, y + 1.0, 47.8, q["e"].bottom + 0.5), "y", s)
    count = min(cuts("Via1", s.box(end.left, end.bottom, end.right, end.top), 0.19, 0.29, 0.02)
                for end in tops)
    record(f"{name} tail emitter to each unit", s, TAIL / 8, "Via1", count,
           density.cut_count("Via1", TAIL / 8))

    # units to the ground line, and along it to the spine
    tie = tap("ptap1", s.box(29.5, y - 7.2, 52.0, y - 6.4))
    wire(f"{name} tail units to the tie", "M1", TAIL,
         s.box(left, local(s, tie).bottom, right, bottoms[0].top), "y", s)
    via(f"{name} tail tie to ground line", TAIL, tie, "M1", "M3", s)
    line = density.width("M3", TAIL)
    wire(f"{name} tail ground line", "M3", TAIL, s.box(0.5, y - 7.2, 52.0, y - 7.2 + line), "x", s)
    via(f"{name} tail ground line to spine", TAIL, s.box(0.5, y - 7.2, 0.5 + SPINE, y - 7.2 + line),
        "M3", "M4", s)

    b = q["b"]
    rect("M1", s.box(29.8, b.bottom, 33.5, b.top))
    stack(s.box(29.8, b.center().y - 0.3, 31.4, b.center().y + 0.3), "M1", "M3")
    rect("M3", s.box(base_x - 0.4, b.center().y - 0.3, 31.4, b.center().y + 0.3))
    stack(s.box(base_x - 0.4, b.center().y - 0.3, base_x + 0.4, b.center().y + 0.3), "M3", "M4")

    # The kit's collector bar is too narrow for the tail current, so a strap runs along it.
    c = local(s, q["c"])
    strap = density.width("M1", TAIL)
    wire(f"{name} tail collector strap", "M1", TAIL, s.box(c.left, c.bottom, x2, c.bottom + strap), "x", s)
    via(f"{name} tail collector to line", TAIL, s.box(x1, c.bottom, x2, c.bottom + strap), "M1", "M4", s)
    return c


# ROW 2: PEAKING CAPACITORS, MAIN TAILS AND EMITTER LINES

def row2(s):
    for size, x, y in ((17.9, 56.0, Y2 - 17.9), (12.6, 61.3, Y2 - 32.5), (8.9, 65.0, Y2 - 43.4)):
        cap(size, x, y, s)
        ym = y + size / 2
        stack(s.box(53.2, ym - 0.5, 54.2, ym + 0.5), "M4", "TM1")
        rect("TM1", s.box(52.88, ym - 0.82, x + 1.0, ym + 0.82))

    # Each tail taps the emitter line, which narrows below each tap. Below the lower tail it
    # carries no DC and keeps 1 um, to keep the emitter node small. The upper tap sits on the
    # outer part of the line, clear of the degeneration's via at the inner edge.
    inner = EMITTER_X - density.width("M4", TAIL)
    outer = EMITTER_X - density.width("M4", LOAD)
    upper = tail(s, Y2 - 8.0, 27.6, outer, outer + density.width("M4", TAIL), "main upper")
    lower = tail(s, Y2 - 24.0, 27.6, inner, EMITTER_X, "main lower")
    wire("CTLE emitter line, to the upper tail", "M4", LOAD, s.box(outer, upper.bottom, EMITTER_X, Y2), "y", s)
    wire("CTLE emitter line, to the lower tail", "M4", TAIL,
         s.box(inner, lower.bottom, EMITTER_X, upper.bottom), "y", s)
    rect("M4", s.box(EMITTER_X - 1.0, EMITTER_BOTTOM, EMITTER_X, lower.bottom))
    rect("M4", s.box(27.2, CHANNEL["vbt"], 28.0, Y2 - 5.5))
    stack(s.box(27.2, CHANNEL["vbt"], 28.0, CHANNEL["vbt"] + 0.8), "M3", "M4")

    # emitter line to the degeneration
    stack(s.box(53.2, Y2 - 1.2, 54.2, Y2 - 0.4), "M3", "M4")

    # shelf resistor, emitter end on top
    shelf = resistor("rppd", "1u", "1.8u", 70.0, Y2 - 56.0, s, rot=2)
    stack(s.box(53.2, EMITTER_BOTTOM, 54.2, EMITTER_BOTTOM + 0.8), "M3", "M4")
    end = shelf["a"]
    rect("M1", pya.DBox(end.left, end.bottom, end.right, EMITTER_BOTTOM + 0.8))
    stack(pya.DBox(end.left, EMITTER_BOTTOM, end.right, EMITTER_BOTTOM + 0.8), "M1", "M3")
    rect("M3", s.box(53.2, EMITTER_BOTTOM, 71.5, EMITTER_BOTTOM + 0.8))
    return shelf["b"]


def bleeders(s):
    """The three bleeders of one side, from each switch node to a substrate tie nearby."""
    # bit 2: top end on the bit 2 plate, bottom end on the tie row of bit 1
    r = resistor("rhigh", "0.5u", "7.4u", 75.2, Y2 - 22.0, s)
    rect("M1", s.box(74.0, Y2 - 14.2, 75.9, Y2 - 13.4))
    rect("M1", pya.DBox(r["b"].left, Y2 - 14.2, r["b"].right, r["b"].top))
    stack(s.box(74.0, Y2 - 14.2, 75.0, Y2 - 13.4), "M1", "M5")
    rect("M1", s.box(75.4, Y2 - 21.9, 85.2, Y2 - 21.1))
    rect("M1", pya.DBox(r["a"].left, Y2 - 21.9, r["a"].right, r["a"].top))

    # bit 1
    r = resistor("rhigh", "0.5u", "7.4u", 77.0, Y2 - 31.0, s)
    rect("M1", s.box(77.0, Y2 - 23.0, 78.2, r["b"].top))
    stack(s.box(77.0, Y2 - 23.0, 78.2, Y2 - 22.4), "M1", "M5")
    rect("M5", s.box(74.0, Y2 - 23.0, 78.2, Y2 - 20.6))
    rect("M1", s.box(77.2, Y2 - 31.3, 90.2, Y2 - 30.6))
    rect("M1", pya.DBox(r["a"].left, Y2 - 31.3, r["a"].right, r["a"].top))

    # bit 0: the tie is its own, on a ground line across the centre
    r = resistor("rhigh", "0.5u", "7.4u", 79.0, Y2 - 44.5, s)
    rect("M1", s.box(78.9, Y2 - 36.4, 80.1, r["b"].top))
    stack(s.box(78.9, Y2 - 36.4, 80.1, Y2 - 35.8), "M1", "M5")
    rect("M5", s.box(78.9, Y2 - 36.4, 80.1, Y2 - 34.5))
    tie = tap("ptap1", s.box(78.8, Y2 - 46.2, 80.2, Y2 - 45.2))
    rect("M1", pya.DBox(r["a"].left, tie.bottom, r["a"].right, r["a"].top))
    stack(tie, "M1", "M3")
    rect("M3", s.box(78.8, Y2 - 46.2, C, Y2 - 45.4))


def switch(w, ng, top_y, name, gate_x):
    """A peaking switch centred on the block, with its substrate tie and its gate pad."""
    pitch = 0.83
    width = ng * pitch + 0.3
    m = mos("nmosHV", w, "0.45u", ng, C - width / 2 - 0.27, top_y - 5.0 - 0.52, CENTRE)
    act = m["act"]
    tie = tap("ptap1", pya.DBox(act.left, act.bottom - 2.9, act.right, act.bottom - 2.1))
    stack(tie, "M1", "M3")
    rect("M3", pya.DBox(tie.left, tie.bottom, max(tie.right, GROUND[1]), tie.top))
    stack(pya.DBox(GROUND[0], tie.bottom, GROUND[1], tie.top), "M3", "M4")
    g = m["gate"]
    rect("M1", pya.DBox(gate_x, g.bottom, g.left + 0.2, g.top))
    pad = rect("M1", pya.DBox(gate_x, g.center().y - 0.4, gate_x + 1.6, g.center().y + 0.4))
    label("M1", name, pad)
    return m


def centre_column():
    # degeneration across the emitters, turned a quarter
    r = resistor("rppd", "4u", "2.68u", C - 1.95, Y2 - 3.0, CENTRE, rot=1)
    for end, spine in ((r["b"], 53.2), (r["a"], W - 53.2)):
        box = pya.DBox(end.left - 0.25, Y2 - 1.2, end.right + 0.25, Y2 - 0.4)
        rect("M1", pya.DBox(end.left - 0.25, end.bottom, end.right + 0.25, end.top))
        stack(box, "M1", "M3")
        rect("M3", pya.DBox(min(spine, box.left), Y2 - 1.2, max(spine, box.right), Y2 - 0.4))

    # bit 2: drain bus to the p plate, source bus to the n plate
    m = switch("240u", 48, Y2 - 4.5, "ctle2", 72.0)
    drain, source = m["drain"], m["source"]
    rect("M2", pya.DBox(72.8, drain.bottom, drain.left + 0.2, drain.top))
    stack(pya.DBox(72.8, drain.bottom, 74.4, drain.top), "M2", "M5")
    rect("M2", pya.DBox(source.right - 0.2, source.bottom, W - 72.8, source.top))
    stack(pya.DBox(W - 74.4, source.bottom, W - 72.8, source.top), "M2", "M5")

    # bit 1: the p side reaches its plate round the end of the bit 2 plate
    m = switch("120u", 24, Y2 - 14.0, "ctle1", 82.0)
    drain, source = m["drain"], m["source"]
    rect("M2", pya.DBox(79.5, drain.bottom, drain.left + 0.2, drain.top))
    stack(pya.DBox(79.5, drain.bottom, 81.1, drain.top), "M2", "M5")
    rect("M5", pya.DBox(79.5, Y2 - 21.6, 81.1, drain.top))
    rect("M5", pya.DBox(74.0, Y2 - 21.6, 81.1, Y2 - 20.6))
    rect("M2", pya.DBox(source.right - 0.2, source.bottom, W - 72.8, source.top))
    stack(pya.DBox(W - 74.4, source.bottom, W - 72.8, source.top), "M2", "M5")

    # bit 0: both sides come down to their plates
    m = switch("60u", 12, Y2 - 23.5, "ctle0", 87.0)
    drain, source = m["drain"], m["source"]
    rect("M2", pya.DBox(82.0, drain.bottom, drain.left + 0.2, drain.top))
    stack(pya.DBox(82.0, drain.bottom, 83.6, drain.top), "M2", "M5")
    rect("M5", pya.DBox(82.0, Y2 - 35.0, 83.6, drain.top))
    rect("M5", pya.DBox(74.0, Y2 - 35.0, 83.6, Y2 - 34.0))
    rect("M2", pya.DBox(source.right - 0.2, source.bottom, W - 81.4, source.top))
    stack(pya.DBox(W - 83.0, source.bottom, W - 81.4, source.top), "M2", "M5")
    rect("M5", pya.DBox(W - 83.0, Y2 - 35.0, W - 81.4, source.top))
    rect("M5", pya.DBox(W - 83.0, Y2 - 35.0, W - 74.0, Y2 - 34.0))
    stack(pya.DBox(GROUND[0], Y2 - 46.2, GROUND[1], Y2 - 45.4), "M3", "M4")


def shelf_and_fixed_peaking(shelf_p, shelf_n):
    # shelf capacitor left of the centre line, fixed peaking capacitor right of it
    cap(15.5, 73.0, Y2 - 65.5)
    cap(8.9, 101.5, Y2 - 58.9)

    # shelf_p to the shelf top plate
    box = pya.DBox(shelf_p.left - 0.3, shelf_p.bottom - 0.8, shelf_p.right + 0.3, shelf_p.top)
    stack(box, "M1", "TM1")
    rect("TM1", pya.DBox(box.left - 0.32, box.bottom - 0.32, 74.5, box.top + 0.32))

    # shelf_n to the shelf bottom plate, under the fixed capacitor
    box = pya.DBox(shelf_n.left - 0.3, shelf_n.bottom - 0.8, shelf_n.right + 0.3, shelf_n.top)
    stack(box, "M1", "M3")
    y = box.bottom
    rect("M3", pya.DBox(89.2, y, box.right, y + 0.8))
    stack(pya.DBox(89.2, y, 90.4, y + 0.8), "M3", "M5")
    rect("M5", pya.DBox(88.0, y, 90.4, y + 0.8))

    # emitter_p across to the fixed capacitor's top plate
    rect("M3", pya.DBox(71.5, EMITTER_BOTTOM, 100.6, EMITTER_BOTTOM + 0.8))
    stack(pya.DBox(99.2, EMITTER_BOTTOM, 100.6, EMITTER_BOTTOM + 0.8), "M3", "TM1")
    rect("TM1", pya.DBox(98.78, EMITTER_BOTTOM - 3.5, 103.5, EMITTER_BOTTOM + 1.22))

    # emitter_n to the fixed capacitor's bottom plate
    rect("M3", pya.DBox(W - 78.8, EMITTER_BOTTOM, W - 71.5, EMITTER_BOTTOM + 0.8))
    stack(pya.DBox(W - 78.8, EMITTER_BOTTOM, W - 77.6, EMITTER_BOTTOM + 0.8), "M3", "M5")
    rect("M5", pya.DBox(110.0, Y2 - 50.6, W - 77.6, EMITTER_BOTTOM + 0.8))


# TAIL BASE CAPACITOR AND TRIM INVERTER

def steering(s, base_x):
    """The 0.5 pF cap from vbt to vss beside the tail base line, and the inverter that makes
    operate from trim. The gate bar carries trim from its port."""
    cap(18, 4.0, Y2 - 18.0, s)
    rect("M5", s.box(0.5, Y2 - 10.0, 3.6, Y2 - 9.0))
    stack(s.box(0.5, Y2 - 10.0, 1.5, Y2 - 9.0), "M4", "M5")
    stack(s.box(24.4, Y2 - 9.5, 25.6, Y2 - 8.5), "M3", "TM1")
    rect("TM1", s.box(21.0, Y2 - 9.82, 25.92, Y2 - 8.18))
    rect("M3", s.box(24.4, Y2 - 9.5, base_x + 0.4, Y2 - 8.5))
    stack(s.box(base_x - 0.4, Y2 - 9.5, base_x + 0.4, Y2 - 8.5), "M3", "M4")

    bottom = Y2 - 27.0
    up = mos("pmos", "2u", "0.13u", 1, 11.0 - 0.31, bottom - 0.31, s, hv=False)
    down = mos("nmos", "1u", "0.13u", 1, 14.0, bottom - 0.18, s, hv=False)
    rect("NWell", s.box(8.6, bottom - 0.4, 12.2, Y2 - 21.6))
    well = tap("ntap1", s.box(9.0, bottom, 10.0, Y2 - 22.0))
    gate = rect("M1", s.box(3.6, bottom - 0.48, local(s, down["gate"]).right, bottom - 0.22))

    # vdd: the well tie and the inverter's source
    rect("M2", s.box(9.0, bottom - 1.6, 10.0, Y2 - 22.0))
    cuts("Via1", well, 0.19, 0.29, 0.05)
    rect("M2", pya.DBox(min(well.left, up["source"].left), up["source"].bottom,
                        max(well.right, up["source"].right), up["source"].top))
    stack(s.box(9.0, bottom - 1.6, 10.0, bottom - 1.0), "M2", "M4")
    rect("M4", s.box(9.0, CHANNEL["vdd"], 10.0, bottom - 1.0))
    stack(s.box(9.0, CHANNEL["vdd"], 10.0, CHANNEL["vdd"] + 0.8), "M3", "M4")

    # vss: the n source, a tie under it, down to the tail ground line
    source = down["source"]
    rect("M2", pya.DBox(source.left, Y2 - 30.4 - 0.8, source.right, bottom - 1.0))
    tie = tap("ptap1", pya.DBox(source.left, Y2 - 29.9, source.right, Y2 - 29.2))
    cuts("Via1", tie, 0.19, 0.29, 0.02)
    cuts("Via2", pya.DBox(source.left, Y2 - 31.2, source.right, Y2 - 30.4), 0.19, 0.29, 0.05)

    # operate: the inverter output down to its channel
    a, b = up["drain"], down["drain"]
    rect("M2", pya.DBox(min(a.left, b.left), a.bottom, max(a.right, b.right), a.top))
    rect("M2", pya.DBox(b.left, b.bottom, b.right, a.top))
    stack(s.box(12.8, a.bottom, 13.6, a.top), "M2", "M4")
    rect("M4", s.box(12.8, CHANNEL["operate"], 13.6, a.top))
    stack(s.box(12.8, CHANNEL["operate"], 13.6, CHANNEL["operate"] + 0.8), "M3", "M4")
    return gate


# TRIM BASE, UNDER THE INVERTER

DUMMY_BASE_Y = CHANNEL["vdd"] + 1.5   # Metal3 line of dummy_base from the centre line


def trim_base(top_of_line):
    """The divider that sets dummy_base in trim and the hv switch that holds it at vss in
    operation, drawn once, left of the p side's tails."""
    y = DUMMY_BASE_Y
    wire("dummy base line", "M4", 2 * BASE, pya.DBox(C - 0.4, y, C + 0.4, top_of_line), "y")
    via("dummy base line", 2 * BASE, pya.DBox(C - 0.4, y, C + 0.4, y + 0.8), "M3", "M4")
    wire("dummy base line", "M3", 2 * BASE, pya.DBox(29.0, y, C, y + 0.8), "x")

    # top resistor, with vcc from the Metal3 rail of row 1 beside the tail base line
    wire("trim divider to vcc", "M3", TRIM_TOP, pya.DBox(26.0, VCC_RAIL, 55.0, VCC_RAIL + 1.0), "x")
    via("trim divider to vcc", TRIM_TOP, pya.DBox(26.0, VCC_RAIL, 26.8, VCC_RAIL + 1.0), "M3", "M4")
    top = resistor("rhigh", "1u", "3u", 25.0, y + 1.5)
    end = top["b"]
    tab = pya.DBox(end.left, end.top, end.right, end.top + 0.8)
    wire("trim divider to vcc", "M4", TRIM_TOP, pya.DBox(26.0, tab.bottom, 26.8, VCC_RAIL + 1.0), "y")
    wire("trim divider top, vcc end", "M1", TRIM_TOP, pya.DBox(end.left, end.bottom, end.right, tab.top), "y")
    via("trim divider top, vcc end", TRIM_TOP, tab, "M1", "M4")
    rect("M4", pya.DBox(tab.left, tab.bottom, 26.8, tab.top))
    end = top["a"]
    wire("trim divider top, base end", "M1", TRIM_TOP, pya.DBox(end.left, y, end.right, end.top), "y")
    via("trim divider top, base end", TRIM_TOP, pya.DBox(end.left, y, end.right, y + 0.8), "M1", "M3")

    # switch drain up to dummy_base
    m = mos("nmosHV", "20u", "0.45u", 4, 16.73, y + 3.56)
    act, drain, source, gate = m["act"], m["drain"], m["source"], m["gate"]
    record("trim switch drain bus", None, TRIM_TOP, "M2", round(drain.height(), 3),
           density.width("M2", TRIM_TOP))
    riser = pya.DBox(drain.right - 0.8, y, drain.right, drain.top)
    via("trim switch drain", TRIM_TOP, pya.DBox(riser.left, drain.bottom, riser.right, drain.top), "M2", "M4")
    wire("trim switch drain", "M4", TRIM_TOP, riser, "y")
    via("trim switch drain to the divider", TRIM_TOP, pya.DBox(riser.left, y, riser.right, y + 0.8),
        "M3", "M4")
    wire("trim switch drain to the divider", "M3", TRIM_TOP, pya.DBox(riser.left, y, 29.0, y + 0.8), "x")

    # switch source and tie down to the ground rail
    tie = tap("ptap1", pya.DBox(act.left, act.bottom - 2.9, act.right, act.bottom - 2.1))
    cuts("Via1", tie, 0.19, 0.29, 0.05)
    rect("M2", pya.DBox(tie.left, tie.bottom, tie.right, source.top))
    record("trim switch source bus", None, TRIM_TOP, "M2", round(source.height(), 3),
           density.width("M2", TRIM_TOP))
    ground = pya.DBox(source.left + 0.1, tie.bottom + 0.1, source.left + 1.1, source.top - 0.1)
    via("trim switch source to vss", TRIM_TOP, ground, "M2", "M4")
    wire("trim switch source to vss", "M4", TRIM_TOP, pya.DBox(ground.left, 0.5, ground.right, ground.top), "y")
    via("trim switch source to vss", TRIM_TOP, pya.DBox(ground.left, 0.5, ground.right, 0.5 + RAIL),
        "M3", "M4")

    # switch gate down to the operate channel
    rect("M1", pya.DBox(14.6, gate.bottom, gate.left + 0.2, gate.top))
    pad = pya.DBox(14.6, gate.center().y - 0.4, 15.4, gate.center().y + 0.4)
    stack(pad, "M1", "M4")
    rect("M4", pya.DBox(14.6, CHANNEL["operate"], 15.4, pad.top))
    stack(pya.DBox(14.6, CHANNEL["operate"], 15.4, CHANNEL["operate"] + 0.8), "M3", "M4")

    # bottom resistor along the dummy_base line, far end down to the ground rail
    bottom = resistor("rhigh", "0.5u", "13.3u", 29.0, y + 1.3, rot=1)
    near, far = sorted((bottom["a"], bottom["b"]), key=lambda b: b.left)
    tab = pya.DBox(near.right - 0.8, y, near.right, near.top)
    wire("trim divider bottom, base end", "M1", TRIM_BOTTOM, tab, "y")
    via("trim divider bottom, base end", TRIM_BOTTOM, pya.DBox(tab.left, y, tab.right, y + 0.8), "M1", "M3")
    tab = pya.DBox(far.left, far.bottom, far.left + 0.8, far.bottom + 0.8)
    via("trim divider bottom to vss", TRIM_BOTTOM, tab, "M1", "M4")
    wire("trim divider bottom to vss", "M4", TRIM_BOTTOM, pya.DBox(tab.left, 0.5, tab.right, tab.top), "y")
    via("trim divider bottom to vss", TRIM_BOTTOM, pya.DBox(tab.left, 0.5, tab.right, 0.5 + RAIL), "M3", "M4")


# BUILD

GROUND = divider()
shelf = {}
for side in (Side("p"), Side("n")):
    dummy_base_top = row1(side)
    termination(side)
    shelf[side.name] = row2(side)
    bleeders(side)
trim_gate = steering(Side("p"), 27.6)
trim_base(dummy_base_top)
common_mode_cap()
centre_column()
shelf_and_fixed_peaking(shelf["p"], shelf["n"])

# GROUND SPINES, CHANNELS AND PORTS

# The tail currents reach the vss pin only down the spines and along the bottom rail. The spines
# stop below row 1, so no share of them runs through the ground rail there and the centre line.
for side in (Side("p"), Side("n")):
    wire("vss spine", "M4", 2 * TAIL, side.box(0.5, 0.5, 0.5 + SPINE, Y2 - 9.0), "y", side)
    via("vss spine to rail", 2 * TAIL, side.box(0.5, 0.5, 0.5 + SPINE, 0.5 + RAIL), "M3", "M4", side)
    wire("vss rail", "M3", VSS_SIDE, side.box(0.5, 0.5, C, 0.5 + RAIL), "x", side)
via("divider to vss rail", DIVIDER, pya.DBox(GROUND[0], 0.5, GROUND[1], 0.5 + RAIL), "M3", "M4")
for name, y in CHANNEL.items():
    if name != "vss":
        rect("M3", pya.DBox(2.5, y, W - 2.5, y + 0.8))
label("M3", "vss", pya.DBox(W / 2 - 10, 0.5, W / 2 - 8, 1.5))
label("M3", "vbt", pya.DBox(2.5, CHANNEL["vbt"], 3.5, CHANNEL["vbt"] + 0.8))
label("M3", "vdd", pya.DBox(2.5, CHANNEL["vdd"], 3.5, CHANNEL["vdd"] + 0.8))
label("M4", "outn", pya.DBox(92.6, 0.0, 93.4, 1.0))
label("M4", "outp", pya.DBox(96.6, 0.0, 97.4, 1.0))
label("TM1", "vcc", pya.DBox(C - 2.0, VCC_RAIL, C + 2.0, VCC_RAIL + density.width("TM1", VCC_SIDE)))
g = trim_gate
rect("M1", pya.DBox(2.5, g.bottom, g.left + 0.2, g.top))
stack(pya.DBox(2.5, g.bottom - 0.3, 3.5, g.top + 0.3), "M1", "M3")
label("M3", "trim", pya.DBox(2.5, g.bottom - 0.3, 3.5, g.top + 0.3))

# T-COIL FOOTPRINTS
# The spirals stay a model. Their places are outlined on the kit's annotation layer only.
for side in (Side("p"), Side("n")):
    outline = side.box(0.0, YS, SPIRAL, H)
    for edge in (pya.DBox(outline.left, outline.bottom, outline.right, outline.bottom + 0.2),
                 pya.DBox(outline.left, outline.top - 0.2, outline.right, outline.top),
                 pya.DBox(outline.left, outline.bottom, outline.left + 0.2, outline.top),
                 pya.DBox(outline.right - 0.2, outline.bottom, outline.right, outline.top)):
        rect("TEXT", edge)
    centre = outline.center()
    top.shapes(ly.layer(*LAYERS["TEXT"])).insert(pya.DText(f"tcoil {side.name}", centre.x, centre.y))

# DC CHECK
# One row for each path and layer, shared by the sides that draw it alike. Nothing is written
# when a row falls short.
rows = {}
for path, side, current, layer, drawn, needed in DC:
    sides = rows.setdefault((path, current, layer, drawn, needed), [])
    if side not in sides:
        sides.append(side)
print(f"DC paths at the fast corner's currents plus {density.MARGIN - 1:.0%}")
print(f"{'path':42s} {'side':4s} {'mA':>6s} {'layer':7s} {'drawn':>10s} {'needed':>10s}")
short = []
for (path, current, layer, drawn, needed), sides in rows.items():
    unit = "um" if layer in density.MIN_WIDTH else "cuts"
    verdict = "" if drawn >= needed else "  short"
    if verdict:
        short.append(path)
    print(f"{path:42s} {' '.join(sides):4s} {current:6.3f} {layer:7s} "
          f"{drawn:5g} {unit:4s} {needed:5g} {unit:4s}{verdict}")
if short:
    print(f"DC check failed: {', '.join(sorted(set(short)))} short of the kit's current density")
    sys.exit(1)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
ly.write(OUTPUT)
area = W * H
print(f"spiral footprint {SPIRAL:.1f} um x {SPIRAL:.1f} um, two along the top edge")
print(f"layout {W:.1f} um x {H:.1f} um, area {area:.0f} um2")
print(f"written {OUTPUT}")
