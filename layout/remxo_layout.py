# ---------------------------------------------------------------
# remxo_layout.py  REMXO core device, mirror and ladder layout
# ---------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

# ---------------------------------------------------------------
# Layers and rules (um)
# ---------------------------------------------------------------
ACTIV     = (1, 0)
POLY      = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
PSD       = (14, 0)
SUBSTRATE = (40, 0)
PIN       = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT      = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
METAL     = {1: METAL1, 2: METAL2, 3: METAL3}

GRID      = 0.005
POLY_END  = 0.18    # gate poly past the channel, as the PCell draws it
HEAD      = 0.36    # poly head under a gate contact
CONT_SIZE = 0.16
BAR       = 0.30    # Metal2 bar
RISER     = 0.30    # Metal3 riser
TAP       = 1.0     # tap strip width, the least nBuLay of an ntap1

# rhigh bend allowance of the kit's model: leff grows by
# 2 (w - RES_NARROW) / KAPPA + RES_SPACE for every bend
KAPPA      = 1.85
RES_NARROW = 0.04
RES_SPACE  = 0.18

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---------------------------------------------------------------
# Schematic sizes
# ---------------------------------------------------------------
# Sizes and nets come from the device lines of ip/NAME.sp, so the
# drawing follows the schematic. Placement and straps are fixed here.
def schematic(cell):
    scale = {"u": 1.0, "n": 1e-3}
    devices = {}
    with open(os.path.join(ROOT, "ip", cell + ".sp")) as deck:
        text = deck.read().replace("\n+", " ")
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        first = next(i for i, word in enumerate(words) if "=" in word)
        params = dict(word.split("=", 1) for word in words[first:])
        device = dict(nets=words[1:first - 1], model=words[first - 1],
                      ng=int(params.get("ng", "1")),
                      bends=int(params.get("b", "0")))
        for key in "w", "l":
            value = params.get(key, "0u")
            device[key] = float(value.rstrip("un")) * scale.get(value[-1], 1e6)
        devices[words[0].upper()] = device
    return devices


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.drawn = set()

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                      snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(spec)).insert(box)

    def label(self, level, text, x, y, w=0.2, h=0.2):
        self.box(PIN[level], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.top.shapes(self.layer(TEXT[level])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                sys.exit("PCell %s %s drew nothing" % (name, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(),
                                          db.DTrans(db.DVector(snap(x), snap(y)))))

    # A device as the PCell draws it, bottom left of its channel region at
    # (x, y). Strips are the x centres of the source and drain Metal1.
    def mos(self, name, device, x, y):
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        params = {"w": "%gu" % device["w"], "l": "%gu" % device["l"],
                  "ng": str(device["ng"])}
        cell = self.pcell(kind, params)
        self.place(cell, x, y)
        self.drawn.add(name)
        metal = self.layer(METAL1)
        poly = self.layer(POLY)
        strips = sorted({snap(x + s.dbbox().center().x)
                         for s in cell.each_shape(metal)})
        gates = sorted({(snap(x + s.dbbox().left), snap(x + s.dbbox().right))
                        for s in cell.each_shape(poly)})
        activ = cell.dbbox_per_layer(self.layer(ACTIV))
        return dict(strips=strips, gates=gates, bottom=snap(y),
                    top=snap(y + activ.height()), left=snap(x),
                    right=snap(x + activ.width()), nets=device["nets"])

    def outline(self, device):
        """Strip centres and Activ width of a device, relative to its corner."""
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        cell = self.pcell(kind, {"w": "%gu" % device["w"],
                                 "l": "%gu" % device["l"],
                                 "ng": str(device["ng"])})
        strips = sorted({snap(s.dbbox().center().x)
                         for s in cell.each_shape(self.layer(METAL1))})
        return strips, snap(cell.dbbox_per_layer(self.layer(ACTIV)).width())

    # An rhigh folded into legs along x, the contacts at the right end
    # (x, y). The legs are shortened by the kit's bend allowance, so the
    # model's effective length equals that of the straight schematic
    # resistor. Returns the y centres of its two contacts.
    def resistor(self, name, device, x, y, bends=1):
        straight = (device["bends"] + 1) * device["l"]
        bend = 2 / KAPPA * (device["w"] - RES_NARROW) + RES_SPACE
        leg = snap((straight + (device["bends"] - bends) * bend) / (bends + 1))
        cell = self.pcell("rhigh", {"w": "%gu" % device["w"], "l": "%gu" % leg,
                                    "b": str(bends)})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(
            db.DTrans.R90, db.DVector(snap(x), snap(y)))))
        self.drawn.add(name)
        pads = sorted(s.dbbox().center().x for s in cell.each_shape(self.layer(METAL1)))
        return [snap(y + pad) for pad in pads]

    def via(self, x, y, bottom, top, columns=1, rows=1):
        names = {0: "GatPoly", 1: "Metal1", 2: "Metal2", 3: "Metal3"}
        cell = self.pcell("via_stack", {"b_layer": names[bottom],
                                        "t_layer": names[top],
                                        "vn_columns": columns,
                                        "vn_rows": rows})
        self.place(cell, x, y)
        # Middle levels of a stack get pads of the least metal area
        for level in range(max(bottom, 1) + 1, top):
            self.box(METAL[level], x - 0.15, y - 0.26, x + 0.15, y + 0.26)

    def tap(self, kind, x1, y1, x2, y2):
        """A ptap1 or ntap1 strip; ntap1 strips are TAP wide (NBL.a)."""
        cell = self.pcell(kind, {"w": "%gu" % snap(x2 - x1),
                                 "l": "%gu" % snap(y2 - y1)})
        self.place(cell, x1, y1)

    # Four ptap1 strips with a gap at each corner, which is closed by
    # Activ, pSD and the substrate marker with no contacts, so the
    # contacts of neighbouring PCells keep their spacing. The PCells
    # inset their Metal1, so a full Metal1 frame is drawn over the ring.
    def ring(self, x1, y1, x2, y2):
        gap = 0.3
        self.tap("ptap1", x1, y1, x2, y1 + TAP)
        self.tap("ptap1", x1, y2 - TAP, x2, y2)
        self.tap("ptap1", x1, y1 + TAP + gap, x1 + TAP, y2 - TAP - gap)
        self.tap("ptap1", x2 - TAP, y1 + TAP + gap, x2, y2 - TAP - gap)
        for x in x1, x2 - TAP:
            for y in y1 + TAP, y2 - TAP - gap:
                self.box(ACTIV, x, y, x + TAP, y + gap)
                self.box(PSD, x - 0.03, y, x + TAP + 0.03, y + gap)
                self.box(SUBSTRATE, x, y, x + TAP, y + gap)
        inset = 0.08
        self.box(METAL1, x1 + inset, y1 + inset, x2 - inset, y1 + TAP - inset)
        self.box(METAL1, x1 + inset, y2 - TAP + inset, x2 - inset, y2 - inset)
        self.box(METAL1, x1 + inset, y1 + inset, x1 + TAP - inset, y2 - inset)
        self.box(METAL1, x2 - TAP + inset, y1 + inset, x2 - inset, y2 - inset)

    # Poly head over the ends of some gates, with one contact per gate
    # and a Metal1 bar over the contacts. side is +1 above the channel
    # and -1 below it. Returns the y of the Metal1 bar centre.
    def gate_strap(self, gates, bottom, top, side):
        if side > 0:
            y1 = top + POLY_END
        else:
            y1 = bottom - POLY_END - HEAD
        y2 = y1 + HEAD
        centre = (y1 + y2) / 2
        first = (gates[0][0] + gates[0][1]) / 2
        last = (gates[-1][0] + gates[-1][1]) / 2
        self.box(POLY, min(gates[0][0], first - 0.15), y1,
                 max(gates[-1][1], last + 0.15), y2)
        for left, right in gates:
            middle = (left + right) / 2
            self.box(CONT, middle - CONT_SIZE / 2, centre - CONT_SIZE / 2,
                     middle + CONT_SIZE / 2, centre + CONT_SIZE / 2)
        self.box(METAL1, min(gates[0][0] - 0.05, first - 0.18), centre - 0.13,
                 max(gates[-1][1] + 0.05, last + 0.18), centre + 0.13)
        return snap(centre)

    def strip(self, x, y1, y2):
        """Metal1 extension of a source or drain strip."""
        self.box(METAL1, x - 0.08, y1, x + 0.08, y2)

    def hbar(self, level, x1, x2, y, width=BAR):
        self.box(METAL[level], x1, y - width / 2, x2, y + width / 2)

    def vbar(self, level, x, y1, y2, width=RISER):
        self.box(METAL[level], x - width / 2, y1, x + width / 2, y2)

    def check(self, devices):
        missing = set(devices) - self.drawn
        extra = self.drawn - set(devices)
        if missing or extra:
            sys.exit("layout and schematic differ: missing %s, extra %s"
                     % (sorted(missing), sorted(extra)))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


# ---------------------------------------------------------------
# remxo_core_fet: 16 fingers in a substrate ring
# ---------------------------------------------------------------
def core_fet():
    devices = schematic("remxo_core_fet")
    drawing = Drawing("remxo_core_fet")
    fet = drawing.mos("XM1", devices["XM1"], 0, 0)
    strips, gates = fet["strips"], fet["gates"]
    top, bottom = fet["top"], fet["bottom"]

    # Gate strap above the fingers
    gate_y = drawing.gate_strap(gates, bottom, top, +1)

    # Sources to a Metal1 bar below
    source_y = bottom - POLY_END - 0.45
    for x in strips[0::2]:
        drawing.strip(x, source_y, bottom)
    drawing.box(METAL1, strips[0] - 0.08, source_y - 0.3,
                strips[-1] + 0.08, source_y)

    # Drains to a Metal2 bar across the middle
    drain_y = (bottom + top) / 2
    for x in strips[1::2]:
        drawing.via(x, drain_y, 1, 2)
    drawing.hbar(2, strips[1] - 0.15, strips[-2] + 0.15, drain_y, 0.4)

    # Substrate ring
    margin = 0.9
    x1, x2 = fet["left"] - margin - TAP, fet["right"] + margin + TAP
    y1, y2 = source_y - 0.3 - margin - TAP, gate_y + 0.13 + margin + TAP
    drawing.ring(x1, y1, x2, y2)

    # Ports
    drains = strips[1::2]
    drawing.label(2, "D", drains[len(drains) // 2], drain_y)
    drawing.label(1, "G", (gates[0][0] + gates[-1][1]) / 2, gate_y)
    drawing.label(1, "S", (strips[0] + strips[-1]) / 2, source_y - 0.15)
    drawing.label(1, "B", (x1 + x2) / 2, y1 + TAP / 2)
    drawing.check(devices)
    return drawing


# ---------------------------------------------------------------
# remxo_mirror: NMOS sinks, K = 4 PMOS pair, enable switches
# ---------------------------------------------------------------
# Sink units, left to right, between two dummies: the reference
# diode XN0 and the sinks XN1 and XN2 share one centroid.
SINK_ORDER = ["XN2", "XN2", "XN1", "XN2", "XN2", "XN0", "XN2", "XN1",
              "XN2", "XN0", "XN2", "XN2", "XN1", "XN2", "XN2"]

# PMOS finger pairs, one drain strip each: XP0 is every fifth pair.
PAIR_ORDER = ["XP1", "XP1", "XP0", "XP1", "XP1"] * 8

UNIT_GAP  = 0.50    # Activ between separate unit devices
ROW_GAP   = 3.00    # NMOS channel top to PMOS channel bottom
TAP_GAP   = 1.00    # channel edge to tap strip


def unit_of(devices, names):
    """One finger of each named device, which must all be alike."""
    units = {(devices[n]["w"] / devices[n]["ng"], devices[n]["l"],
              devices[n]["model"]) for n in names}
    if len(units) != 1:
        sys.exit("devices %s do not share one finger size" % names)
    w, l, model = units.pop()
    return dict(w=snap(w), l=l, ng=1, model=model, nets=[])


def mirror():
    devices = schematic("remxo_mirror")
    drawing = Drawing("remxo_mirror")
    for name in ("XN0", "XN1", "XN2"):
        if SINK_ORDER.count(name) != devices[name]["ng"]:
            sys.exit("sink order does not hold the fingers of " + name)
    for name in ("XP0", "XP1"):
        if 2 * PAIR_ORDER.count(name) != devices[name]["ng"]:
            sys.exit("pair order does not hold the fingers of " + name)

    # ---------------------------------------------------------------
    # NMOS row
    # ---------------------------------------------------------------
    y_n = TAP + TAP_GAP + POLY_END + HEAD
    sink = unit_of(devices, ["XN0", "XN1", "XN2"])
    level = {"IN_LAD": y_n + 1.2, "PSUM": y_n + 2.4, "IREF": y_n + 3.6}

    # Enable inverter and reference switch, left of the sinks
    x = 1.6
    nen = drawing.mos("XNEN", devices["XNEN"], x, y_n)
    x = nen["right"] + 0.8
    noff = drawing.mos("XNOFF", devices["XNOFF"], x, y_n)
    x = noff["right"] + 1.2

    # Sink units between dummies
    units = []
    for name in ["dummy"] + SINK_ORDER + ["dummy"]:
        unit = drawing.mos(name, sink, x, y_n)
        unit["name"] = name
        units.append(unit)
        x = unit["right"] + UNIT_GAP
    drawing.drawn.discard("dummy")
    n_top = y_n + sink["w"]

    # Bias outputs, top-aligned so their gates join the sink strap
    x += 0.3
    n3 = drawing.mos("XN3", devices["XN3"], x, n_top - devices["XN3"]["w"])
    x = n3["right"] + 1.0
    n4 = drawing.mos("XN4", devices["XN4"], x, n_top - devices["XN4"]["w"])
    n_right = n4["right"]

    # Sources down to the substrate strip
    for device in [nen, noff, n3, n4] + units:
        drawing.strip(device["strips"][0], TAP / 2, device["bottom"])
    for unit in units[0], units[-1]:
        drawing.strip(unit["strips"][1], TAP / 2, unit["bottom"])
        y = drawing.gate_strap(unit["gates"], unit["bottom"], unit["top"], -1)
        drawing.box(METAL1, unit["strips"][0] - 0.08, y - 0.13,
                    unit["strips"][1] + 0.08, y + 0.13)

    # Sink drains to their bars
    for unit in units[1:-1]:
        net = devices[unit["name"]]["nets"][0]
        drawing.via(unit["strips"][1], level[net], 1, 2)
    active = units[1:-1]
    drawing.hbar(2, active[0]["strips"][1] - 0.15,
                 active[-1]["strips"][1] + 0.15, level["IN_LAD"])
    drawing.hbar(2, noff["strips"][1] - 0.15,
                 active[-1]["strips"][1] + 0.15, level["IREF"])

    # Common gate strap, and the diode from the IREF bar up to it
    gates = [g for unit in active for g in unit["gates"]]
    y_gate = drawing.gate_strap(gates, y_n, n_top, +1)
    for device in n3, n4:
        drawing.gate_strap(device["gates"], device["bottom"], device["top"], +1)
    drawing.box(METAL1, gates[0][0] - 0.05, y_gate - 0.13,
                n4["gates"][-1][1] + 0.05, y_gate + 0.13)
    for unit in active:
        if unit["name"] == "XN0":
            drawing.vbar(2, unit["strips"][1], level["IREF"], y_gate, 0.29)
            drawing.via(unit["strips"][1], y_gate, 1, 2)

    # Reference switch drain up to the IREF bar
    drawing.via(noff["strips"][1], y_n + 1.0, 1, 2)
    drawing.vbar(2, noff["strips"][1], y_n + 1.0, level["IREF"], 0.29)

    # Bias outputs
    for device, net in (n3, "IPK"), (n4, "IBS"):
        y = device["top"] - 0.5
        drawing.via(device["strips"][1], y, 1, 2)
        drawing.hbar(2, device["strips"][1] - 0.25,
                     device["strips"][1] + 0.25, y, 0.4)
        drawing.label(2, net, device["strips"][1], y)

    # ---------------------------------------------------------------
    # PMOS row
    # ---------------------------------------------------------------
    y_p = n_top + ROW_GAP
    p_level = {"PSUM": y_p + 3.0, "XO": y_p + 6.0}
    pen = drawing.mos("XPEN", devices["XPEN"], nen["left"], y_p)
    poff = drawing.mos("XPOFF", devices["XPOFF"], pen["right"] + 0.8, y_p)
    finger = unit_of(devices, ["XP0", "XP1"])
    pair = dict(finger, ng=2 * len(PAIR_ORDER) + 2)
    pair["w"] = snap(finger["w"] * pair["ng"])
    pp = drawing.mos("pair", pair, max(poff["right"] + 1.2, units[0]["left"]), y_p)
    drawing.drawn.discard("pair")
    drawing.drawn.update(["XP0", "XP1"])
    p_top = pp["top"]
    strips = pp["strips"]

    # Sources up to the well strip; the dummy fingers at both ends are
    # tied off at their own gate heads.
    y_ntap = p_top + TAP_GAP + POLY_END
    for device in pen, poff:
        drawing.strip(device["strips"][0], device["top"], y_ntap + TAP / 2)
    for x in strips[1::2] + [strips[0], strips[-1]]:
        drawing.strip(x, p_top, y_ntap + TAP / 2)
    for index in 0, -1:
        gate = pp["gates"][index]
        y = drawing.gate_strap([gate], y_p, p_top, +1)
        left = strips[index] if index == 0 else strips[-2]
        drawing.box(METAL1, left - 0.08, y - 0.13, left + 0.08 +
                    strips[1] - strips[0], y + 0.13)

    # Pair drains to their bars
    drains = strips[2:-2:2]
    for x, name in zip(drains, PAIR_ORDER):
        net = devices[name]["nets"][0]
        drawing.via(x, p_level[net], 1, 2)
    drawing.hbar(2, drains[0] - 0.15, drains[-1] + 0.15, p_level["XO"], 0.5)

    # Gate strap of the pair, tied to the PSUM bar at every XP0 pair
    y_pgate = drawing.gate_strap(pp["gates"][1:-1], y_p, p_top, -1)
    for x, name in zip(drains, PAIR_ORDER):
        if name == "XP0":
            drawing.vbar(2, x, y_pgate, p_level["PSUM"], 0.29)
            drawing.via(x, y_pgate, 1, 2)

    # Enable switches: EN gates, ENB and PSUM drains
    y_en = drawing.gate_strap(pen["gates"] + poff["gates"], y_p, pen["top"], -1)
    drawing.via(poff["strips"][1], y_p + 1.0, 1, 2)
    drawing.vbar(2, poff["strips"][1], y_p + 1.0, p_level["PSUM"], 0.29)

    # ---------------------------------------------------------------
    # PSUM riser, right of both rows
    # ---------------------------------------------------------------
    x_psum = max(n_right, pp["right"]) + 1.2
    drawing.hbar(2, poff["strips"][1] - 0.15, x_psum, p_level["PSUM"])
    drawing.hbar(2, active[0]["strips"][1] - 0.15, x_psum, level["PSUM"])
    drawing.box(METAL1, pp["gates"][-2][1], y_pgate - 0.13, x_psum, y_pgate + 0.13)
    drawing.via(x_psum, level["PSUM"], 2, 3)
    drawing.via(x_psum, p_level["PSUM"], 2, 3)
    drawing.via(x_psum, y_pgate, 1, 3)
    drawing.vbar(3, x_psum, level["PSUM"] - 0.1, p_level["PSUM"] + 0.1)

    # ---------------------------------------------------------------
    # EN and ENB risers, left of both rows
    # ---------------------------------------------------------------
    x_enb = nen["strips"][1]
    drawing.via(x_enb, y_n + 0.25, 1, 3)
    drawing.via(x_enb, y_p + 0.25, 1, 3)
    drawing.vbar(3, x_enb, y_n + 0.15, y_p + 0.35)
    y = drawing.gate_strap(noff["gates"], y_n, noff["top"], +1)
    drawing.box(METAL1, x_enb - 0.145, y - 0.13, noff["gates"][0][1], y + 0.13)
    drawing.via(x_enb, y, 1, 3)

    x_en = nen["gates"][0][0] - 0.6
    y = drawing.gate_strap(nen["gates"], y_n, nen["top"], +1)
    drawing.box(METAL1, x_en - 0.145, y - 0.13, nen["gates"][0][1], y + 0.13)
    drawing.via(x_en, y, 1, 3)
    drawing.box(METAL1, x_en - 0.145, y_en - 0.13, pen["gates"][0][1], y_en + 0.13)
    drawing.via(x_en, y_en, 1, 3)
    drawing.vbar(3, x_en, y - 0.1, y_en + 0.1)

    # ---------------------------------------------------------------
    # Taps and well
    # ---------------------------------------------------------------
    x_left = x_en - 1.0
    drawing.tap("ptap1", x_left, 0, n_right + 0.6, TAP)
    drawing.tap("ntap1", x_left, y_ntap, pp["right"] + 0.6, y_ntap + TAP)
    drawing.box(NWELL, x_left - 0.24, y_pgate - 0.5,
                pp["right"] + 0.84, y_ntap + TAP + 0.24)

    # ---------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------
    middle = (active[0]["left"] + active[-1]["right"]) / 2
    drawing.label(2, "IREF", middle, level["IREF"])
    drawing.label(2, "IN_LAD", middle, level["IN_LAD"])
    drawing.label(3, "PSUM", x_psum, (level["PSUM"] + p_level["PSUM"]) / 2)
    drawing.label(2, "XO", (pp["left"] + pp["right"]) / 2, p_level["XO"])
    drawing.label(3, "EN", x_en, (y_n + y_p) / 2)
    drawing.label(1, "VSS", middle, TAP / 2)
    drawing.label(1, "VDD", (pp["left"] + pp["right"]) / 2, y_ntap + TAP / 2)
    drawing.check(devices)
    return drawing


# ---------------------------------------------------------------
# remxo_ladder: unit array, switch drivers below, gate line bias above
# ---------------------------------------------------------------
# Each stage is drawn alike, MSB first: the vertical branch, its dump
# and out halves, then the horizontal unit. The dumped termination
# follows stage 0, and the bias units follow it at the LSB end, where
# the replica copies the LSB branch. One dummy closes each end.
def stage_units(k):
    return ["XV%dA" % k, "XV%dB" % k, "XD%d" % k, "XO%d" % k, "XH%d" % k]


TERMINATION = ["XT1", "XT2", "XT3"]
BIAS_UNITS  = ["XR1", "XR2", "XR3", "XR4", "XB1", "XB2", "XB3", "XB4",
               "XF1", "XF2", "XF3", "XF4"]
RESISTORS   = ["XRB", "XRG", "XRD"]
BITS        = range(9, -1, -1)

# Metal2 level of each source and drain net in the unit array, as a
# fraction of the unit width
LEVELS = [("PSUM", 0.92), ("PDUMP", 0.80), (r"V\d+B|T2|F2|VDD", 0.68),
          (r"V\d+A|T1|F[13]", 0.56), ("VREP", 0.44), ("VGL|VDRV", 0.32),
          (r".*", 0.20)]

DRIVER_GAP = 1.60   # PMOS driver channel top to NMOS driver channel bottom
RES_PITCH  = 2.60   # folded rhigh rows
BAND_GAP   = 2.00   # rhigh rows to the bias NWell


def level_of(net, width):
    for pattern, fraction in LEVELS:
        if re.fullmatch(pattern, net):
            return fraction * width


def ladder():
    devices = schematic("remxo_ladder")
    drawing = Drawing("remxo_ladder")
    names = ([n for k in BITS for n in stage_units(k)] + TERMINATION +
             BIAS_UNITS)
    unit = unit_of(devices, names)
    width = unit["w"]

    # ---------------------------------------------------------------
    # Rows, bottom up
    # ---------------------------------------------------------------
    y_pd = TAP + 0.8
    p_w = devices["XPQ0"]["w"]
    y_nd = y_pd + p_w + DRIVER_GAP
    n_w = devices["XNQ0"]["w"]
    y_link = (y_pd + p_w + y_nd) / 2
    y_ptap = y_nd + n_w + 0.6
    y_u = y_ptap + TAP + 0.3 + POLY_END + HEAD
    u_top = y_u + width

    # ---------------------------------------------------------------
    # Unit array
    # ---------------------------------------------------------------
    x = 2.0
    units = []
    for name in ["dummy"] + names + ["dummy"]:
        device = drawing.mos(name, unit, x, y_u)
        device["name"] = name
        device["nets"] = devices[name]["nets"] if name in devices else []
        units.append(device)
        x = device["right"] + UNIT_GAP
    drawing.drawn.discard("dummy")
    x_left, x_right = units[0]["left"] - 1.4, units[-1]["right"] + 1.4
    by_name = {device["name"]: device for device in units[1:-1]}

    # Source and drain bars; each net runs from its first strip to its
    # last, and nets on one level must not meet.
    spans = {}
    for device in units[1:-1]:
        drain, gate, source = device["nets"][:3]
        for net, x in (source, device["strips"][0]), (drain, device["strips"][1]):
            y = y_u + level_of(net, width)
            drawing.via(x, y, 1, 2)
            left, right, _ = spans.get(net, (x, x, y))
            spans[net] = (min(left, x), max(right, x), y)
    spans["PSUM"] = (x_left, x_right, spans["PSUM"][2])
    bars = sorted((y, left, right, net) for net, (left, right, y) in spans.items())
    for (y, left, right, net), after in zip(bars, bars[1:] + [None]):
        if after and after[0] == y and after[1] < right + 0.6:
            sys.exit("nets %s and %s meet on one level" % (net, after[3]))
        reach = max(0.15, (0.6 - right + left) / 2)
        drawing.hbar(2, left - reach, right + reach, y)

    def bar(net):
        return spans[net][2]

    # Gate straps above the array, one per gate net. The unit gates' VGL
    # strap runs from the left edge over the switched pairs, whose gates
    # are strapped below.
    straps = {}
    y_strap = None
    for device in units[1:-1]:
        gate = device["nets"][1]
        if re.fullmatch(r"[PQ]\d+", gate):
            continue
        y_strap = drawing.gate_strap(device["gates"], y_u, u_top, +1)
        left = device["gates"][0][0] - 0.05
        right = device["gates"][-1][1] + 0.05
        first, last = straps.get(gate, (left, right))
        straps[gate] = (min(first, left), max(last, right))
    straps["VGL"] = (x_left, straps["VGL"][1])
    ordered = sorted((left, right, net) for net, (left, right) in straps.items())
    for (left, right, net), after in zip(ordered, ordered[1:] + [None]):
        if after and after[0] < right + 0.6:
            sys.exit("gate straps %s and %s meet" % (net, after[2]))
        drawing.box(METAL1, left, y_strap - 0.13, right, y_strap + 0.13)

    # Dummies tied to the substrate strip below
    for device in units[0], units[-1]:
        y = drawing.gate_strap(device["gates"], y_u, u_top, -1)
        for x in device["strips"]:
            drawing.strip(x, y_ptap + TAP / 2, y_u)
        drawing.box(METAL1, device["strips"][0] - 0.08, y - 0.13,
                    device["strips"][1] + 0.08, y + 0.13)

    # ---------------------------------------------------------------
    # Metal3 risers, one per net, each at its own x
    # ---------------------------------------------------------------
    # Each riser lands on a Metal1 or Metal2 shape of its net at the
    # listed heights and crosses everything else, which is on lower metal.
    def strip_of(name, index):
        return by_name[name]["strips"][index]

    def centre_of(name):
        left, right = by_name[name]["gates"][0]
        return snap((left + right) / 2)

    risers = {"PDUMP": strip_of("XT3", 1), "VGL": strip_of("XR1", 1),
              "VDRV": strip_of("XR3", 1), "VSINK": centre_of("XR4"),
              "VREP": strip_of("XB1", 1), "GTOP": centre_of("XB1"),
              "BTOP": centre_of("XB2"), "VSHIFT": strip_of("XB3", 0),
              "PSUM": strip_of("XF3", 1), "VDD": strip_of("XF4", 1)}
    landings = {net: [] for net in risers}
    for net in "PDUMP", "VGL", "VDRV", "VREP", "VSHIFT", "PSUM", "VDD":
        landings[net].append((bar(net), 2))
    for net in "VGL", "VDRV", "VREP":
        landings[net].append((y_strap, 1))

    # The followers' gates reach the PSUM bar, the topmost, on Metal2
    x = strip_of("XF1", 1)
    drawing.vbar(2, x, bar("PSUM"), y_strap, 0.29)
    drawing.via(x, y_strap, 1, 2)

    # ---------------------------------------------------------------
    # Switch drivers, one pair of inverters under each switched pair
    # ---------------------------------------------------------------
    for k in BITS:
        inputs = {}
        for half, inverter in ("XD", "Q"), ("XO", "P"):
            switch = by_name["%s%d" % (half, k)]
            nmos = devices["XN%s%d" % (inverter, k)]
            pmos = devices["XP%s%d" % (inverter, k)]
            x_gate = (switch["gates"][0][0] + switch["gates"][0][1]) / 2

            # Output bar under the switch gate, NMOS and PMOS drains
            x0 = x_gate - 1.405
            n = drawing.mos("XN%s%d" % (inverter, k), nmos, x0, y_nd)
            c = (n["gates"][0][0] + n["gates"][0][1]) / 2
            p_width = drawing.outline(pmos)[1]
            p = drawing.mos("XP%s%d" % (inverter, k), pmos,
                            c - p_width / 2, y_pd)
            drawing.via(n["strips"][1], y_nd + n_w / 2, 1, 2)
            drawing.via(p["strips"][1], y_pd + p_w / 2, 1, 2)
            y_gate = drawing.gate_strap(switch["gates"], y_u, u_top, -1)
            drawing.via(x_gate, y_gate, 1, 2)
            drawing.box(METAL2, p["strips"][1] - 0.145, y_pd + p_w / 2 - 0.1,
                        n["strips"][1] + 0.145, y_nd + n_w / 2)
            drawing.vbar(2, x_gate, y_nd + n_w / 2 - 0.1, y_gate + 0.1, 0.29)

            # Sources to the substrate strip and to the VDRV well strip
            drawing.strip(n["strips"][0], n["top"], y_ptap + TAP / 2)
            drawing.strip(p["strips"][0], TAP / 2, y_pd)

            # Input: one poly line through both gates, contact between
            drawing.box(POLY, c - 0.25, p["top"], c + 0.25, n["bottom"])
            drawing.box(CONT, c - CONT_SIZE / 2, y_link - CONT_SIZE / 2,
                        c + CONT_SIZE / 2, y_link + CONT_SIZE / 2)
            drawing.box(METAL1, c - 0.18, y_link - 0.13, c + 0.18, y_link + 0.13)
            inputs[inverter] = (c, x_gate)

        # Q drives the P inverter; CODE enters the Q inverter from the left
        c_q, x_q = inputs["Q"]
        c_p, _ = inputs["P"]
        drawing.via(x_q, y_link, 1, 2)
        drawing.box(METAL1, x_q - 0.145, y_link - 0.13, c_p + 0.18, y_link + 0.13)
        x_code = c_q - 1.1
        drawing.box(METAL1, x_code - 0.145, y_link - 0.13, c_q, y_link + 0.13)
        drawing.via(x_code, y_link, 1, 2)
        drawing.box(METAL2, x_code - 0.15, y_link - 0.26, x_code + 0.15, y_link + 0.26)
        drawing.label(2, "CODE%d" % k, x_code, y_link)

    # ---------------------------------------------------------------
    # Taps and driver well
    # ---------------------------------------------------------------
    y_ttap = y_strap + 0.13 + 0.8
    drawing.tap("ntap1", x_left, 0, x_right, TAP)
    drawing.tap("ptap1", x_left, y_ptap, x_right, y_ptap + TAP)
    drawing.tap("ptap1", x_left, y_ttap, x_right, y_ttap + TAP)
    drawing.box(NWELL, x_left - 0.24, -0.24, x_right + 0.24, y_pd + p_w + 0.5)
    landings["VDRV"].append((TAP / 2, 1))

    # Both substrate strips on one VSS net
    for x in x_left + 0.6, x_right - 0.6:
        drawing.via(x, y_ptap + TAP / 2, 1, 3)
        drawing.via(x, y_ttap + TAP / 2, 1, 3)
        drawing.vbar(3, x, y_ptap + TAP / 2 - 0.1, y_ttap + TAP / 2 + 0.1)

    # ---------------------------------------------------------------
    # Shift sink above the top substrate strip
    # ---------------------------------------------------------------
    # The sink's last drain lies just past the VSHIFT riser, and the
    # diode-connected reference sits to its left.
    y_a = y_ttap + TAP + 0.5
    strips, _ = drawing.outline(devices["XSS"])
    x = risers["VSHIFT"] + 0.9 - strips[1::2][-1]
    sink = drawing.mos("XSS", devices["XSS"], x, y_a)
    reference_width = drawing.outline(devices["XSD"])[1]
    reference = drawing.mos("XSD", devices["XSD"],
                            x - 1.0 - reference_width, y_a)
    y_mid = y_a + devices["XSS"]["w"] / devices["XSS"]["ng"] / 2
    for x in sink["strips"][0::2] + reference["strips"][:1]:
        drawing.strip(x, y_ttap + TAP / 2, y_a)
    for x in sink["strips"][1::2]:
        drawing.via(x, y_mid, 1, 2)
    drawing.hbar(2, sink["strips"][1] - 0.15, sink["strips"][-2] + 0.15, y_mid)
    y_sink = drawing.gate_strap(reference["gates"] + sink["gates"], y_a,
                                sink["top"], +1)
    x = reference["strips"][1]
    drawing.via(x, y_mid, 1, 2)
    drawing.vbar(2, x, y_mid, y_sink, 0.29)
    drawing.via(x, y_sink, 1, 2)
    landings["VSHIFT"].append((y_mid, 2))
    landings["VSINK"].append((y_sink, 1))

    # ---------------------------------------------------------------
    # Feed resistors, folded, contacts at the bias units
    # ---------------------------------------------------------------
    # A Metal1 stub runs right from each contact to its net's riser.
    x_contact = by_name["XR1"]["left"]
    y_res = y_sink + 0.13 + 1.4
    for name in RESISTORS:
        device = devices[name]
        pads = drawing.resistor(name, device, x_contact, y_res)
        for net, y in zip(device["nets"][:2], pads):
            drawing.box(METAL1, x_contact + 0.15, y - 0.13,
                        risers[net] + 0.15, y + 0.13)
            landings[net].append((y, 1))
        y_res += RES_PITCH
    y_res_top = y_res - RES_PITCH + 1.38

    # ---------------------------------------------------------------
    # PMOS row: dump diode and resistor feeds, VDD well
    # ---------------------------------------------------------------
    # Each feed's drain lies on its riser; the dump diode sits to their
    # left and its drain bar crosses the PDUMP riser.
    y_p = y_res_top + BAND_GAP + 0.5 + POLY_END + HEAD
    feeds = []
    for name, net in ("XPG", "GTOP"), ("XPB", "BTOP"):
        strips, _ = drawing.outline(devices[name])
        feeds.append(drawing.mos(name, devices[name],
                                 risers[net] - strips[1], y_p))
        landings[net].append((y_p + devices[name]["w"] / 2, 1))
    strips, dump_width = drawing.outline(devices["XPD"])
    dump = drawing.mos("XPD", devices["XPD"],
                       feeds[0]["left"] - 1.0 - dump_width, y_p)
    p_top = max(device["top"] for device in feeds + [dump])
    y_ntap = p_top + TAP_GAP + POLY_END

    # Sources up to the well strip
    for device in feeds + [dump]:
        for x in device["strips"][0::2]:
            drawing.strip(x, device["top"], y_ntap + TAP / 2)

    # Dump diode: drains on one bar, tied to the gate strap below
    y_mid = y_p + devices["XPD"]["w"] / devices["XPD"]["ng"] / 2
    drains = dump["strips"][1::2]
    for x in drains:
        drawing.via(x, y_mid, 1, 2)
    drawing.hbar(2, drains[0] - 0.15, drains[-1] + 0.15, y_mid)
    y_dump = drawing.gate_strap(dump["gates"], y_p, dump["top"], -1)
    for x in drains[::4]:
        drawing.vbar(2, x, y_dump, y_mid, 0.29)
        drawing.via(x, y_dump, 1, 2)
    landings["PDUMP"].append((y_mid, 2))

    # Feed gates on one strap, out to the PSUM riser
    gates = feeds[0]["gates"] + feeds[1]["gates"]
    y_feed = drawing.gate_strap(gates, y_p, p_top, -1)
    drawing.box(METAL1, gates[-1][1], y_feed - 0.13,
                risers["PSUM"] + 0.2, y_feed + 0.13)
    landings["PSUM"].append((y_feed, 1))

    # Well and its VDD strip
    x1 = dump["left"] - 0.6
    x2 = max(risers["VDD"], risers["PSUM"]) + 0.8
    drawing.tap("ntap1", x1, y_ntap, x2, y_ntap + TAP)
    drawing.box(NWELL, x1 - 0.24, y_dump - 0.5, x2 + 0.24, y_ntap + TAP + 0.24)
    landings["VDD"].append((y_ntap + TAP / 2, 1))

    # ---------------------------------------------------------------
    # Risers
    # ---------------------------------------------------------------
    for net, x in risers.items():
        heights = [y for y, _ in landings[net]]
        if len(heights) < 2:
            sys.exit("riser %s lands only once" % net)
        drawing.vbar(3, x, min(heights) - 0.1, max(heights) + 0.1)
        for y, level in landings[net]:
            drawing.via(x, y, level, 3)

    # ---------------------------------------------------------------
    # Ports and probed nets
    # ---------------------------------------------------------------
    for net in "IN_LAD", "PSUM", "N0", "PDUMP", "VGL":
        left, right, y = spans[net]
        drawing.label(2, net, (left + right) / 2, y)
    drawing.label(1, "VSS", (x_left + x_right) / 2, y_ptap + TAP / 2)
    drawing.label(1, "VDD", (x1 + x2) / 2, y_ntap + TAP / 2)
    drawing.check(devices)
    return drawing


CELLS = {"remxo_core_fet": core_fet, "remxo_mirror": mirror,
         "remxo_ladder": ladder}


# ---------------------------------------------------------------
# Picture of a drawn cell, from its GDS
# ---------------------------------------------------------------
def picture(gds, png, width=1400):
    import pya
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech",
                                       "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # PCell name texts and the thermal markers only clutter the picture
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        if props.source_layer in (51, 52, 63):
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)


# ---------------------------------------------------------------
# Entry: -rd out=DIR draws every cell, -rd png=DIR pictures them
# ---------------------------------------------------------------
chosen = [globals()["cell"]] if "cell" in globals() else list(CELLS)
if "png" in globals():
    for name in chosen:
        picture(os.path.join(globals()["gds"], name + ".gds"),
                os.path.join(globals()["png"], name + ".png"))
else:
    for name in chosen:
        CELLS[name]().write(os.path.join(globals().get("out", "build/gds"),
                                         name + ".gds"))
