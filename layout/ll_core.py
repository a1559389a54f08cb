# klayout -zz -r layout/ll_core.py [-rd gds=PATH | -rd plot=PNG | -rd block=CELL], see make layout

import os

import klayout.db as db

GDS = globals().get("gds", "build/gds/ll_core.gds")

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0)}
LAY = {name: ly.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def um(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAY[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def wire(cell, layer, x1, y1, x2, y2, width=0.32):
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, lo, hi):
    for k in range(lo, hi):
        if k == 4:
            box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            continue
        box(cell, VIAS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for m in (k, k + 1):
            pad = 0.31 if m in (lo, hi) else 0.39
            box(cell, METALS[m], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def pcell(cell, kind, params, x, y, anchor="bottom", align="left"):
    # activ's left edge (or the first gate's centre) at x, its bottom (or top) at y; boxes come back in microns
    master = ly.create_cell(kind, "SG13_dev", params)
    found = {}
    for name in ("Activ", "Metal1", "GatPoly"):
        shapes = master.begin_shapes_rec(LAY[name])
        boxes = (db.Box(s.shape().bbox()).transformed(s.trans()) for s in shapes if not s.shape().is_text())
        found[name] = sorted(boxes, key=lambda b: (b.left, b.bottom))
    activ = db.Box()
    for one in found["Activ"]:
        activ += one
    if activ.empty():  # a capacitor: its origin is the MIM's lower left corner
        activ = db.Box(0, 0, 0, 0)
    dx = um(x) - (activ.left if align == "left" else found["GatPoly"][0].center().x)
    dy = um(y) - (activ.bottom if anchor == "bottom" else activ.top)
    cell.insert(db.CellInstArray(master.cell_index(), db.Trans(db.Vector(dx, dy))))
    move = lambda b: tuple(v / 1000 for v in (b.left + dx, b.bottom + dy, b.right + dx, b.top + dy))
    metal = []
    for one in map(move, found["Metal1"]):
        if one not in metal:
            metal.append(one)
    gates = []
    for one in map(move, found["GatPoly"]):
        if one not in gates:
            gates.append(one)
    return move(activ), metal, gates


class Mos:

    def __init__(self, cell, row, x, y, anchor, align="left", swap=False):
        self.name, model, self.d, self.g, self.s, w, l = row[:7]
        ng = row[7] if len(row) > 7 else 1
        self.swap = swap
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        self.activ, self.strips, gates = pcell(cell, PCELL[model], params, x, y, anchor, align)
        self.gate = gates[0]
        self.gates = gates


def gate_pad(cell, dev, side, yc=None, xc=None):
    # poly contact beyond the gate's upper (side +1) or lower end, at xc or the gate's centre
    a = dev.activ
    if yc is None:
        yc = a[3] + 0.36 if side > 0 else a[1] - 0.36
    at = xc
    for g in dev.gates:
        xc = (g[0] + g[2]) / 2 if at is None else at
        half = max(0.155, (g[2] - g[0]) / 2) if at is None else 0.155
        end = g[3] if side > 0 else g[1]
        box(cell, "GatPoly", g[0], end, g[2], yc)
        box(cell, "GatPoly", xc - half, yc - 0.155, xc + half, yc + 0.155)
        box(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(cell, "Metal1", xc - 0.155, yc - 0.155, xc + 0.155, yc + 0.155)
    if len(dev.gates) > 1:
        box(cell, "Metal1", dev.gates[0][0], yc - 0.155, dev.gates[-1][2], yc + 0.155)
    g = dev.gates[0]
    return ((g[0] + g[2]) / 2 if at is None else at), yc


def stub(cell, x, y0, y1, layer="Metal1"):
    wire(cell, layer, x, y0, x, y1, 0.31 if abs(y1 - y0) < 0.65 else 0.16)  # short ones wide: no notch
    via(cell, x, y1, 0, 1)


class Channels:
    # metal2 tracks a net and channel, metal3 risers between the channels of one net

    def __init__(self, cell, tracks, risers, reach=None):
        self.cell, self.tracks, self.risers = cell, tracks, risers
        self.xs = {}
        self.reach = reach or {}
        self.rise = {}  # net: a y that its riser reaches beyond its tracks

    def pin(self, channel, net, x, y):
        ty = self.tracks[channel][net]
        stub(self.cell, x, y, ty)
        self.xs.setdefault((channel, net), []).append(x)

    def sd(self, dev, channel, side):
        nets = [dev.d, dev.s] if len(dev.strips) == 2 else [dev.s, dev.d, dev.s]
        if getattr(dev, "swap", False):
            nets.reverse()
        for net, strip in zip(nets, dev.strips):
            self.pin(channel, net, (strip[0] + strip[2]) / 2, strip[3] if side > 0 else strip[1])

    def draw(self):
        for (channel, net), xs in self.xs.items():
            xs = xs + ([self.risers[net]] if net in self.risers else []) + list(self.reach.get((channel, net), ()))
            y = self.tracks[channel][net]
            wire(self.cell, "Metal2", min(xs), y, max(xs), y)
        for net, x in self.risers.items():
            ys = [self.tracks[c][n] for (c, n) in self.xs if n == net]
            for y in ys:
                via(self.cell, x, y, 1, 2)
            ys += [self.rise[net]] if net in self.rise else []
            if len(ys) > 1:
                wire(self.cell, "Metal3", x, min(ys), x, max(ys))


def tap(cell, kind, x, y, w=1.0, l=1.0, anchor="bottom"):
    activ, metal, _ = pcell(cell, kind, {"w": f"{w}u", "l": f"{l}u"}, x, y, anchor)
    return metal[0]


def label(cell, layer, net, x, y):
    number = LAYERS[layer][0]
    cell.shapes(ly.layer(number, 25)).insert(db.Text(net, um(x), um(y)))
    cell.shapes(ly.layer(number, 2)).insert(db.Box(um(x) - 100, um(y) - 100, um(x) + 100, um(y) + 100))


# ll_gate_select (circuit/ll_gate_select.sp): name, model, drain, gate, source, w, l
GATE_SELECT = [
    ("xmn1", "sg13_lv_nmos", "SELB", "SEL", "VSS", 0.15, 0.13),
    ("xmp1", "sg13_lv_pmos", "SELB", "SEL", "VDDA", 0.3, 0.13),
    ("xmn2", "sg13_lv_nmos", "BIAS_ON", "SELB", "VSS", 0.15, 0.13),
    ("xmn3", "sg13_lv_nmos", "BIAS_ON", "GND_LATE", "VSS", 0.15, 0.13),
    ("xmp2", "sg13_lv_pmos", "BIAS_P", "SELB", "VDDA", 0.3, 0.13),
    ("xmp3", "sg13_lv_pmos", "BIAS_ON", "GND_LATE", "BIAS_P", 0.3, 0.13),
    ("xmn4", "sg13_lv_nmos", "GND_ON", "SEL", "VSS", 0.15, 0.13),
    ("xmn5", "sg13_lv_nmos", "GND_ON", "BIAS_LATE", "VSS", 0.15, 0.13),
    ("xmp4", "sg13_lv_pmos", "GND_P", "SEL", "VDDA", 0.3, 0.13),
    ("xmp5", "sg13_lv_pmos", "GND_ON", "BIAS_LATE", "GND_P", 0.3, 0.13),
    ("xmn6", "sg13_lv_nmos", "BIAS_ON_N", "BIAS_ON", "VSS", 0.15, 0.13),
    ("xmp6", "sg13_lv_pmos", "BIAS_ON_N", "BIAS_ON", "VDDA", 0.3, 0.13),
    ("xmn7", "sg13_lv_nmos", "BIAS_LATE", "BIAS_ON_N", "VSS", 0.15, 0.13),
    ("xmp7", "sg13_lv_pmos", "BIAS_LATE", "BIAS_ON_N", "VDDA", 0.3, 0.13),
    ("xmn8", "sg13_lv_nmos", "GND_ON_N", "GND_ON", "VSS", 0.15, 0.13),
    ("xmp8", "sg13_lv_pmos", "GND_ON_N", "GND_ON", "VDDA", 0.3, 0.13),
    ("xmn9", "sg13_lv_nmos", "GND_LATE", "GND_ON_N", "VSS", 0.15, 0.13),
    ("xmp9", "sg13_lv_pmos", "GND_LATE", "GND_ON_N", "VDDA", 0.3, 0.13),
    ("xmtb", "sg13_hv_nmos", "GATE", "BIAS_ON", "VBIAS", 0.3, 0.45),
    ("xmtbp", "sg13_hv_pmos", "GATE", "BIAS_ON_N", "VBIAS", 0.3, 0.4),
    ("xmtg", "sg13_hv_nmos", "GATE", "GND_ON", "VSS", 0.3, 0.45),
    ("xmtgp", "sg13_hv_pmos", "GATE", "GND_ON_N", "VSS", 0.3, 0.4),
]
# columns of an nmos under a pmos on one poly line, then the thick-oxide switches on their own gates
GS_COLUMNS = [("xmn1", "xmp1"), ("xmn4", "xmp4"), ("xmn5", "xmp5"), ("xmn2", "xmp2"), ("xmn3", "xmp3"),
              ("xmn6", "xmp6"), ("xmn7", "xmp7"), ("xmn8", "xmp8"), ("xmn9", "xmp9")]
GS_SWITCHES = [("xmtb", "xmtbp"), ("xmtg", "xmtgp")]
# tracks: b below the nmos row, m between the rows (gates), u above the pmos row
GS_TRACKS = {"b": {"VBIAS": 0.3, "VSS": 0.9, "local": 1.5},
             "m": {"SEL": 3.15, "GND_LATE": 3.15, "BIAS_LATE": 3.75, "GND_ON_N": 3.75, "SELB": 4.35, "BIAS_ON": 4.35,
                   "BIAS_ON_N": 4.95, "GND_ON": 5.55},
             "u": {"local": 7.2, "VDDA": 7.8, "GND_P": 8.4, "BIAS_P": 8.4, "VBIAS": 8.4, "VSS": 9.0}}
# the column whose gate centre carries each output's Metal3 riser, one whose gate track is not the output's
GS_RISERS = {"SELB": 0, "GND_ON": 2, "BIAS_ON": 4, "BIAS_ON_N": 5, "BIAS_LATE": 6, "GND_ON_N": 7, "GND_LATE": 8}
# nmos row, pmos row, first column and column pitch of the logic cells
LOGIC_GRID = (2.4, 6.3, 2.0, 1.2)
GS_LOCAL = ["SELB", "GND_ON", "BIAS_ON", "BIAS_ON_N", "BIAS_LATE", "GND_ON_N", "GND_LATE", "GATE"]


def logic_tracks(channels, local):
    tracks = {c: dict(t) for c, t in channels.items()}
    for c in "bu":
        y = tracks[c].pop("local")
        tracks[c].update({net: y for net in local})
    return tracks


def columns(cell, ch, table, pairs, x0, pitch, yn, yp):
    # an nmos under a pmos on one poly line, the gate contact on its own track between the rows
    for i, (n, p) in enumerate(pairs):
        xc = x0 + i * pitch
        mn = Mos(cell, table[n], xc, yn, "top", "gate")
        mp = Mos(cell, table[p], xc, yp, "bottom", "gate")
        ch.sd(mn, "b", -1)
        ch.sd(mp, "u", +1)
        wire(cell, "GatPoly", xc, mn.gate[3], xc, mp.gate[1], 0.13)
        yc = ch.tracks["m"][mn.g]
        box(cell, "GatPoly", xc - 0.155, yc - 0.155, xc + 0.155, yc + 0.155)
        box(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        via(cell, xc, yc, 0, 1)
        ch.xs.setdefault(("m", mn.g), []).append(xc)


def logic_cell(name, devices, channels, local, riser_columns, pairs):
    # a row of columns with its taps at the left end; yn, yp, x0 and pitch as in ll_gate_select
    cell = ly.create_cell(name)
    table = {row[0]: row for row in devices}
    tracks = logic_tracks(channels, local)
    yn, yp, x0, pitch = LOGIC_GRID
    risers = {net: x0 + i * pitch for net, i in riser_columns.items()}
    ch = Channels(cell, tracks, risers)
    columns(cell, ch, table, pairs, x0, pitch, yn, yp)
    m = tap(cell, "ntap1", 0.0, yp)
    ch.pin("u", "VDDA", (m[0] + m[2]) / 2, m[3])
    m = tap(cell, "ptap1", 0.0, yn, anchor="top")
    ch.pin("b", "VSS", (m[0] + m[2]) / 2, m[1])
    return cell, table, tracks, risers, ch


def gate_select():
    cell, table, tracks, risers, ch = logic_cell("ll_gate_select", GATE_SELECT, GS_TRACKS, GS_LOCAL, GS_RISERS,
                                                 GS_COLUMNS)
    yn, yp, x0, pitch = LOGIC_GRID
    # thick-oxide switches: the pmos sit 0.8 um right of the nmos so that their gate wires pass each other
    xs = x0 + 8 * pitch + 1.5
    for i, (n, p) in enumerate(GS_SWITCHES):
        mn = Mos(cell, table[n], xs + 1.8 * i, yn, "top")
        mp = Mos(cell, table[p], xs + 0.8 + 1.8 * i, yp, "bottom")
        ch.sd(mn, "b", -1)
        ch.sd(mp, "u", +1)
        for dev, side in ((mn, +1), (mp, -1)):
            x, y = gate_pad(cell, dev, side)
            ch.pin("m", dev.g, x, y)
    box(cell, "ThickGateOx", xs - 0.3, yn - 0.9, xs + 1.8 + 1.43, yn + 0.6)
    box(cell, "ThickGateOx", xs + 0.8 - 0.62, yp - 0.62, xs + 2.6 + 1.08 + 0.62, yp + 0.92)
    risers.update({"GATE": xs + 0.5, "VBIAS": xs + 1.4, "VSS": xs + 3.9})
    right = xs + 2.6 + 1.08 + 0.62
    box(cell, "pSD", x0 - 0.6, yp - 0.3, x0 + 8 * pitch + 0.6, yp + 0.6)
    box(cell, "NWell", -0.24, yp - 0.62, right, yp + 0.92)
    # ports at the block's edges: sel on the left, the rest on the right
    ch.reach = {("m", "SEL"): [0.0], ("b", "GATE"): [right + 0.5], ("b", "VBIAS"): [right + 0.5],
                ("b", "VSS"): [right + 0.5], ("u", "VDDA"): [right + 0.5]}
    ch.draw()
    edge = right + 0.5
    cell.ports = {"SEL": ("Metal2", 0.0, tracks["m"]["SEL"]), "GATE": ("Metal2", edge, tracks["b"]["GATE"]),
                  "VBIAS": ("Metal2", edge, tracks["b"]["VBIAS"]), "VSS": ("Metal2", edge, tracks["b"]["VSS"]),
                  "VDDA": ("Metal2", edge, tracks["u"]["VDDA"])}
    return cell


# ll_drop (circuit/ll_drop.sp): name, model, drain, gate, source, w, l
DROP = [
    ("xdn1", "sg13_lv_nmos", "PCHG_B", "PCHG_N", "VSS", 0.15, 0.13),
    ("xdp1", "sg13_lv_pmos", "PCHG_B", "PCHG_N", "VDDA", 0.3, 0.13),
    ("xdn2", "sg13_lv_nmos", "PCHG_D", "PCHG_B", "VSS", 0.15, 0.13),
    ("xdp2", "sg13_lv_pmos", "PCHG_D", "PCHG_B", "VDDA", 0.3, 0.13),
    ("xkn1", "sg13_lv_nmos", "KICK", "PCHG_D", "VSS", 0.5, 0.13),
    ("xkn2", "sg13_lv_nmos", "KICK", "SEL", "VSS", 0.5, 0.13),
    ("xkp1", "sg13_lv_pmos", "KICK_P", "SEL", "VDDA", 0.5, 0.13),
    ("xkp2", "sg13_lv_pmos", "KICK", "PCHG_D", "KICK_P", 0.5, 0.13),
]
DROP_CAP = (26.25, 26.25)  # xck SENSE KICK cap_cmim w l
# columns from sel on the left to pchg_n on the right, laid out as in ll_gate_select
DROP_COLUMNS = [("xkn2", "xkp1"), ("xkn1", "xkp2"), ("xdn2", "xdp2"), ("xdn1", "xdp1")]
DROP_TRACKS = {"b": {"VSS": 0.9, "local": 1.5},
               "m": {"SEL": 3.15, "PCHG_B": 3.15, "PCHG_D": 3.75, "PCHG_N": 3.75},
               "u": {"local": 7.2, "VDDA": 7.8, "KICK_P": 8.4}}
DROP_RISERS = {"KICK": 1, "PCHG_D": 2, "PCHG_B": 3}


def drop():
    # the logic sits under the capacitor's upper right corner; kick, its bottom plate, shields the top plate
    # (sense) from the logic's wires
    cell, table, tracks, risers, ch = logic_cell("ll_drop", DROP, DROP_TRACKS, DROP_RISERS, DROP_RISERS, DROP_COLUMNS)
    yn, yp, x0, pitch = LOGIC_GRID
    right = x0 + 3 * pitch + 1.0
    box(cell, "pSD", x0 - 0.6, yp - 0.3, x0 + 3 * pitch + 0.6, yp + 0.8)
    box(cell, "NWell", -0.24, yp - 0.62, right, yp + 1.12)
    w, l = DROP_CAP
    x, y = right + 0.5 - w, 9.6 - l
    pcell(cell, "cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    via(cell, risers["KICK"], y + l + 0.3, 2, 4)
    ch.rise["KICK"] = y + l + 0.3
    ch.reach = {("m", "SEL"): [0.0], ("m", "PCHG_N"): [right], ("b", "VSS"): [right], ("u", "VDDA"): [0.0]}
    ch.draw()
    cell.ports = {"SEL": ("Metal2", 0.0, tracks["m"]["SEL"]), "PCHG_N": ("Metal2", right, tracks["m"]["PCHG_N"]),
                  "VSS": ("Metal2", right, tracks["b"]["VSS"]), "VDDA": ("Metal2", 0.0, tracks["u"]["VDDA"])}
    cell.cap = (x, y, x + w, y + l)
    return cell


# ll_trip (circuit/ll_trip.sp): name, model, drain, gate, source, w, l
TRIP = [
    ("xbias", "sg13_lv_nmos", "bias", "VBN", "VSS", 0.6, 4),
    ("xbias_diode", "sg13_lv_pmos", "bias", "bias", "VDDA", 0.5, 2),
    ("xhead_source", "sg13_lv_pmos", "head", "bias", "VDDA", 2, 2),
    ("xhead_follow", "sg13_hv_pmos", "VSS", "REF", "head", 2, 0.4),
    ("xin_p", "sg13_hv_pmos", "stage", "IN", "head", 2, 0.4),
    ("xarm", "sg13_lv_nmos", "stage", "stage_n", "foot", 0.3, 0.13),
    ("xstarve", "sg13_lv_nmos", "foot", "VBN", "VSS", 1.2, 4),
    ("xkeep_in", "sg13_hv_nmos", "stage", "IN", "keep", 0.3, 0.45),
    ("xkeep", "sg13_lv_nmos", "keep", "VBN", "VSS", 0.15, 6),
    ("xinv_p", "sg13_hv_pmos", "stage_n", "stage", "VDDA", 0.3, 1),
    ("xinv_n", "sg13_lv_nmos", "stage_n", "stage", "VSS", 1, 0.13),
    ("xout_p", "sg13_lv_pmos", "OUT", "stage_n", "VDDA", 0.6, 0.13),
    ("xout_n", "sg13_lv_nmos", "OUT", "stage_n", "VSS", 0.3, 0.13),
    ("xpd", "sg13_hv_nmos", "stage", "PD", "VSS", 0.3, 0.45),
]
TRIP_HEAD_CAP = (5, 5)  # xhead_cap head VSS cap_cmim w l
# rows, bottom to top: the sense-side row "a" (inside the guard ring, gates down to the sense line), the keeper
# "k", the nmos row "n" and the pmos row "p"; each entry is a device, the left edge of its Activ and whether its
# source strip is on the left. Heights follow from the widths in TRIP (trip_plan); x positions are set here.
TRIP_ROWS = {"a": [("xkeep_in", 6.0, False), ("xin_p", 9.0, False), ("xhead_follow", 12.7, True)],
             "k": [("xkeep", 1.0, False)],
             "n": [("xbias", 1.0, False), ("xstarve", 6.5, False), ("xarm", 12.0, True), ("xinv_n", 13.6, False),
                   ("xout_n", 15.2, False)],
             "p": [("xbias_diode", 1.8, False), ("xhead_source", 5.0, True), ("xinv_p", 9.0, False),
                   ("xout_p", 17.4, False)]}
# the tracks of each channel from the bottom: a under the ring, c over it (the keeper's sources and drains),
# g the gates of k and n, d the sources and drains of n and the gates of p, u the sources and drains of p;
# nets in one group share a track, their spans being apart
TRIP_TRACKS = {"a": [["stage", "VSS"], ["keep", "head"]], "c": [["keep"], ["VSS"], ["PD"]],
               "g": [["VBN"], ["stage_n"], ["stage"]],
               "d": [["VSS"], ["foot", "OUT"], ["bias"], ["stage"], ["stage_n"]],
               "u": [["VDDA"], ["bias", "head"], ["stage_n"], ["OUT"]]}
TRIP_RISERS = {"VBN": 1.8, "bias": 2.6, "VDDA": 5.0, "keep": 7.4, "stage": 8.1, "head": 12.5, "stage_n": 13.4,
               "VSS": 14.2, "REF": 14.9, "OUT": 16.3, "PD": 10.8}
# vss risers up to the channel beside the output riser, from the keeper's vss track; with the vss riser they
# keep the level riser away from stage_n and from the output
TRIP_SHIELDS = (15.6, 17.0)
TRIP_WIDTH = 20.0
# the power-down pull-down in the keeper's row, right of the keeper, and its gate contact's shift off the gate
# centre towards the drain, which keeps it clear of the source's stub
TRIP_PD_AT, TRIP_PD_PAD = 9.2, -0.1


def trip_plan():
    # each channel clears the row under it, and each row the channel under it
    table = {row[0]: row for row in TRIP}
    height = {row: max(max(0.3, table[name][5]) for name, *_ in entries) for row, entries in TRIP_ROWS.items()}
    rows, tracks = {"a": 2.0}, {"s": {"IN": 0.5, "REF": 2.0 - 0.36}}  # ref level with the gate contacts

    def channel(name, start):
        tracks[name] = {net: start + 0.6 * i for i, group in enumerate(TRIP_TRACKS[name]) for net in group}
        return start + 0.6 * (len(TRIP_TRACKS[name]) - 1)

    ring = channel("a", rows["a"] + height["a"] + 0.6) + 1.4
    rows["k"] = channel("c", ring + 1.0) + 0.6
    rows["n"] = channel("g", rows["k"] + height["k"] + 0.8) + 0.8
    rows["p"] = channel("d", rows["n"] + height["n"] + 0.6) + 0.9
    return rows, tracks, ring, channel("u", rows["p"] + height["p"] + 0.6) + 0.8


TRIP_Y, TRIP_TRACK_Y, TRIP_RING, TRIP_TOP = trip_plan()  # the guard ring's upper side runs along y = TRIP_RING


def trip():
    cell = ly.create_cell("ll_trip")
    table = {row[0]: row for row in TRIP}
    ch = Channels(cell, TRIP_TRACK_Y, dict(TRIP_RISERS))
    devs = {}
    for row, entries in TRIP_ROWS.items():
        y = TRIP_Y[row]
        for name, x, swap in entries:
            dev = Mos(cell, table[name], x, y, "bottom", swap=swap)
            devs[name] = dev
            # sources and drains go up, except the keeper's, which go down to the channel above the ring
            ch.sd(dev, {"a": "a", "k": "c", "n": "d", "p": "u"}[row], -1 if row == "k" else +1)
            if row == "a":
                ch.pin("s", dev.g, *gate_pad(cell, dev, -1))
            elif row == "k":
                ch.pin("g", dev.g, *gate_pad(cell, dev, +1, xc=5.6))
            else:
                ch.pin("g" if row == "n" else "d", dev.g, *gate_pad(cell, dev, -1))
    # power-down pull-down: stage up to its gate track, vss and pd down to the channel over the ring
    dev = Mos(cell, table["xpd"], TRIP_PD_AT, TRIP_Y["k"], "bottom")
    drain, source = dev.strips
    ch.pin("g", dev.d, (drain[0] + drain[2]) / 2, drain[3])
    ch.pin("c", dev.s, (source[0] + source[2]) / 2, source[1])
    centre = (dev.gate[0] + dev.gate[2]) / 2
    ch.pin("c", dev.g, *gate_pad(cell, dev, -1, xc=centre + TRIP_PD_PAD))
    # n-wells: the source node's well under the follower and the input, and vdda's over the pmos row
    a = [devs[n].activ for n in ("xin_p", "xhead_follow")]
    m = tap(cell, "ntap1", 10.9, TRIP_Y["a"] + 0.5)
    ch.pin("a", "head", (m[0] + m[2]) / 2, m[3])
    box(cell, "NWell", a[0][0] - 0.62, a[0][1] - 0.62, a[1][2] + 0.62, a[1][3] + 0.62)
    box(cell, "ThickGateOx", a[0][0] - 0.62, a[0][1] - 0.62, a[1][2] + 0.62, a[1][3] + 0.62)
    p = [devs[n].activ for n in ("xbias_diode", "xhead_source", "xinv_p", "xout_p")]
    yp = TRIP_Y["p"]
    # the tap as high as the row: a well over 3 um high gets a generated buried layer, which must not meet the
    # tap's nBuLay in a sliver (NBL.a)
    m = tap(cell, "ntap1", 13.6, yp, l=max(1.0, max(b[3] for b in p) - yp))
    ch.pin("u", "VDDA", (m[0] + m[2]) / 2, m[3])
    box(cell, "NWell", p[0][0] - 0.31, yp - 0.62, p[3][2] + 0.31, max(b[3] for b in p) + 0.31)
    box(cell, "pSD", p[0][0] - 0.18, yp - 0.3, p[1][2] + 0.18, p[1][3] + 0.3)
    # head capacitor over the nmos and pmos rows: bottom plate on the vss riser, top plate out to the head riser
    w, l = TRIP_HEAD_CAP
    x, y = 13.7, TRIP_Y["n"] + 1.0
    pcell(cell, "cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    via(cell, TRIP_RISERS["VSS"], y, 2, 4)
    yi = y + l / 2
    box(cell, "TopMetal1", TRIP_RISERS["head"], yi - 0.82, x + 1.0, yi + 0.82)
    via(cell, TRIP_RISERS["head"], yi, 2, 5)
    ch.rise.update({"VSS": TRIP_TOP, "head": yi, "REF": TRIP_TOP, "OUT": TRIP_TOP, "VDDA": TRIP_TOP, "VBN": TRIP_TOP,
                    "PD": TRIP_TOP})
    yc = TRIP_TRACK_Y["c"]["VSS"]
    for x in TRIP_SHIELDS:
        via(cell, x, yc, 1, 2)
        wire(cell, "Metal3", x, yc, x, TRIP_TOP)
    # the guard ring's upper side across the cell, and vss from it to the channel above
    tap(cell, "ptap1", 0.0, TRIP_RING - 0.3, w=TRIP_WIDTH, l=0.6)
    xv = TRIP_WIDTH - 1.5
    wire(cell, "Metal1", xv, TRIP_RING, xv, TRIP_TRACK_Y["c"]["VSS"], 0.3)
    via(cell, xv, TRIP_TRACK_Y["c"]["VSS"], 0, 1)
    ch.reach = {("c", "VSS"): [xv]}
    ch.draw()
    cell.ports = {"IN": ("Metal2", (devs["xin_p"].gate[0] + devs["xin_p"].gate[2]) / 2, TRIP_TRACK_Y["s"]["IN"])}
    cell.ports.update({net: ("Metal3", TRIP_RISERS[net], TRIP_TOP) for net in ("REF", "OUT", "VDDA", "VBN", "VSS", "PD")})
    cell.ports.update({f"SHIELD{i}": ("Metal3", x, TRIP_TOP) for i, x in enumerate(TRIP_SHIELDS)})
    cell.ports["RING"] = ("Metal1", xv, TRIP_RING)
    return cell


# ll_bias (circuit/ll_bias.sp): two strings of 48 equal rhigh units from vss (node 0) to the power-down switch's
# drain (node 48), each in one row with a dummy unit at both ends; the taps are the nodes between units
BIAS_STRINGS = {"d": {"w": 0.5, "l": 14, "taps": {7: "VL", 11: "VBN", 13: "VH"}},  # xrd1 to xrd48, the lower row
                "b": {"w": 0.5, "l": 7, "taps": {5: "VBIAS"}}}  # xrb1 to xrb48
BIAS_UNITS, BIAS_PITCH = 48, 1.4
# decoupling capacitors over the strings, each with its top plate's exit below it: net, w, l, left edge of the
# MIM and the x of its exit; xcvh and xcvl stand in the top cell (CORE_CAPS)
BIAS_CAPS = [("VBIAS", 36, 36, 0.6, 2.35), ("VBN", 30, 30, 38.8, 40.95)]
# tracks under (u) and over (o) each row, nearest first, to which bias_plan adds each tap on the side of its
# node (odd nodes are at the upper end); the risers take each port to the lower edge, and vl and vbn leave left
# of the upper detector's output, so that they come down to the detectors without crossing a trip output
BIAS_TRACKS = {"du": ["VSS", "STRING_TOP"], "do": [], "bu": ["VSS", "STRING_TOP"], "bo": []}
BIAS_RISERS = {"VSS": -1.5, "VBIAS": 2.35, "VH": 5.15, "VL": 17.8, "VBN": 20.6, "STRING_TOP": 70.95, "VREF": 84.0}
# the power-down switch right of the lower string's end, with its n-well tap beside it; its gate riser is the last
# gate's centre. The tap is as high as the switch, for the buried layer as in the detector's pmos row.
BIAS_SWITCH = ("xpd", "sg13_hv_pmos", "STRING_TOP", "PD", "VREF", 120, 0.6, 8)
BIAS_SWITCH_AT = 72.6
BIAS_BOTTOM = -4.0


def bias_plan():
    # the lower string starts at y = 0
    sides = {c: list(nets) for c, nets in BIAS_TRACKS.items()}
    for key, string in BIAS_STRINGS.items():
        for k, net in sorted(string["taps"].items(), reverse=True):
            sides[key + ("o" if k % 2 else "u")].append(net)
    rows, tracks, y = {}, {}, 0.0
    for key in ("d", "b"):
        under = sides[key + "u"]
        if key != "d":  # clear of the tracks over the string below
            y += 0.6 * (len(under) - 1) + 1.2
        rows[key] = y
        tracks[key + "u"] = {net: y - 1.2 - 0.6 * i for i, net in enumerate(under)}
        y += BIAS_STRINGS[key]["l"] + 1.2
        tracks[key + "o"] = {net: y + 0.6 * i for i, net in enumerate(sides[key + "o"])}
        y += 0.6 * len(sides[key + "o"])
    return rows, tracks, y + 1.4


def bias():
    cell = ly.create_cell("ll_bias")
    rows, tracks, ycap = bias_plan()
    ch = Channels(cell, tracks, dict(BIAS_RISERS))
    for key, string in BIAS_STRINGS.items():
        w, l, y0 = string["w"], string["l"], rows[key]
        heads = {}  # (position, end) -> centre of the head's Metal1, end 0 below and 1 above
        for i in range(BIAS_UNITS + 2):
            x = i * BIAS_PITCH
            pcell(cell, "rhigh", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y0)
            heads[i, 0] = (x + w / 2, y0 - 0.28)
            heads[i, 1] = (x + w / 2, y0 + l + 0.28)
        # unit k joins node k-1 to node k; odd units rise, even ones fall, so node k sits above for odd k
        node = {0: (1, 0), BIAS_UNITS: (BIAS_UNITS, BIAS_UNITS % 2 == 1)}
        for k in range(1, BIAS_UNITS):
            end = k % 2
            a, b = heads[k, end], heads[k + 1, end]
            box(cell, "Metal1", a[0] - 0.23, a[1] - 0.13, b[0] + 0.23, b[1] + 0.13)
            node[k] = (k, end)
        # dummies: both ends to vss, the left one also to node 0 beside it
        a, b = heads[0, 0], heads[1, 0]
        box(cell, "Metal1", a[0] - 0.23, a[1] - 0.13, b[0] + 0.23, b[1] + 0.13)
        for i, side in ((0, -1), (BIAS_UNITS + 1, +1)):
            xs = heads[i, 0][0] + side * 0.95
            wire(cell, "Metal1", xs, heads[i, 0][1], xs, heads[i, 1][1], 0.3)
            for end in (0, 1):
                h = heads[i, end]
                box(cell, "Metal1", min(xs, h[0]) - 0.23, h[1] - 0.13, max(xs, h[0]) + 0.23, h[1] + 0.13)
        ch.pin(key + "u", "VSS", *heads[0, 0])
        ch.pin(key + "u", "VSS", *heads[BIAS_UNITS + 1, 0])
        ch.pin(key + "u" if node[BIAS_UNITS][1] == 0 else key + "o", "STRING_TOP", *heads[node[BIAS_UNITS]])
        for k, net in string["taps"].items():
            ch.pin(key + ("o" if node[k][1] else "u"), net, *heads[node[k]])
    # capacitors: top plate out through TopMetal1 to an island of Metal5 over the riser, bottom plates joined on Metal5
    for net, w, l, x, xr in BIAS_CAPS:
        pcell(cell, "cmim", {"w": f"{w}u", "l": f"{l}u"}, x, ycap)
        yi = ycap - 1.12
        box(cell, "TopMetal1", xr - 0.82, yi, xr + 0.82, ycap + 1.0)
        via(cell, xr, yi, 2, 5)
        if xr == BIAS_RISERS[net]:
            ch.rise[net] = yi
            continue
        c = next(c for c in tracks if net in tracks[c])
        ch.reach[c, net] = [xr]
        via(cell, xr, tracks[c][net], 1, 2)
        wire(cell, "Metal3", xr, tracks[c][net], xr, yi)
    for joint in ((37.0, ycap + 12.0, 38.4, ycap + 16.0), (-1.8, ycap + 20.0, 0.6, ycap + 22.0)):
        box(cell, "Metal5", *joint)  # joins the bottom plates, and takes them to the vss riser
    via(cell, BIAS_RISERS["VSS"], ycap + 21.0, 2, 4)
    ch.rise["VSS"] = ycap + 21.0
    m = tap(cell, "ptap1", -3.2, -1.7)  # the substrate under the strings
    ch.pin("du", "VSS", (m[0] + m[2]) / 2, (m[1] + m[3]) / 2)
    # power-down switch: drains and sources up to their tracks over it, the gates joined below
    dev = Mos(cell, BIAS_SWITCH, BIAS_SWITCH_AT, 0.0, "bottom")
    a = dev.activ
    tracks["s"] = {"STRING_TOP": a[3] + 0.6, "VREF": a[3] + 1.2}
    for i, strip in enumerate(dev.strips):
        ch.pin("s", dev.s if i % 2 == 0 else dev.d, (strip[0] + strip[2]) / 2, strip[3])
    m = tap(cell, "ntap1", a[2] + 0.9, a[1], l=a[3] - a[1])
    ch.pin("s", "VREF", (m[0] + m[2]) / 2, m[3])
    right = a[2] + 0.9 + 1.0 + 0.62
    box(cell, "NWell", a[0] - 0.62, a[1] - 0.62, right, a[3] + 0.62)
    box(cell, "ThickGateOx", a[0] - 0.62, a[1] - 0.62, right, a[3] + 0.62)
    y = gate_pad(cell, dev, -1)[1]
    ch.risers["PD"] = (dev.gates[-1][0] + dev.gates[-1][2]) / 2
    via(cell, ch.risers["PD"], y, 0, 2)
    ch.rise["PD"] = y
    ports = [net for net in ch.risers if net != "STRING_TOP"]
    for net in ports:
        ch.rise.setdefault(net, BIAS_BOTTOM)
    ch.draw()
    for net in ports:  # every port's riser reaches the lower edge
        x = ch.risers[net]
        ys = [tracks[c][net] for c in tracks if net in tracks[c]] + [ch.rise[net]]
        wire(cell, "Metal3", x, BIAS_BOTTOM, x, max(ys))
    cell.ports = {net: ("Metal3", ch.risers[net], BIAS_BOTTOM) for net in ports}
    return cell



# ll_sense (circuit/ll_sense.sp) and ll_precharge (circuit/ll_precharge.sp): name, model, drain, gate, source, w, l, ng
SENSE = [("xm1", "sg13_lv_nmos", "SENSE", "GATE", "VSS", 9, 0.27, 2)]
SENSE_CAP = (18.25, 18.25)  # xcs SENSE VSS cap_cmim w l
PRECHARGE = [("xmp", "sg13_hv_pmos", "SENSE", "PCHG_N", "VDDA", 0.3, 0.4)]

# top-level plan: the two detectors side by side over the sense devices, all inside one guard ring; the gate
# selector to the left; the resistor strings and their capacitors above a channel of Metal4 buses
TRIP_GAP = 1.0
# the guard ring's left, bottom and right outer edges; its upper side runs through the detectors
RING = (-0.6, -11.6, 2 * TRIP_WIDTH + TRIP_GAP + 0.6)
SENSE_Y = TRIP_TRACK_Y["s"]["IN"]  # the sense line continues the detectors' input tracks
LANES = {"VDDA": -3.4, "VBIAS": -2.6, "VSS": -1.8, "VDDA_R": RING[2] + 0.8}  # Metal3 up the sides
# Metal4 buses over the detectors: the trip outputs run between two vss buses to the right edge, no level net
# crosses them, and pd runs over the upper vss bus
BUSES = {net: TRIP_TOP + 0.7 + 0.6 * i
         for i, net in enumerate(("VDDA", "VH", "VBIAS", "VSS", "TRIP_HI", "TRIP_LO", "VSS_TOP", "PD"))}
GS_AT, BIAS_AT = (-22.0, -5.9), (-18.8, BUSES["PD"] + 0.6 - BIAS_BOTTOM)
# ll_bias's level capacitors, drawn in the top cell: xcvh over the gate selector (its Metal5 bottom plate, on vss,
# shields what lies under it), xcvl right of the guard ring, so that neither detector has a plate over it;
# net, w, l, lower left corner of the MIM
CORE_CAPS = [("VH", 20, 20, (-22.16, -5.4)), ("VL", 20, 20, (43.8, -10.8))]
# c_s's lower left corner under the ring; ll_drop's capacitor sits 2 um left of it, tops level
CS_AT = (12.0, RING[1] - 1.9 - SENSE_CAP[1])


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(um(x), um(y)))))
    return {net: (layer, px + x, py + y) for net, (layer, px, py) in cell.ports.items()}


def core(gs, tr, bi, dr):
    top = ly.create_cell("ll_core")
    hi = place(top, tr, 0.0, 0.0)
    lo = place(top, tr, TRIP_WIDTH + TRIP_GAP, 0.0)
    g = place(top, gs, *GS_AT)
    b = place(top, bi, *BIAS_AT)
    drop_x = CS_AT[0] - 2.0 - dr.cap[2]
    d = place(top, dr, drop_x, CS_AT[1] + SENSE_CAP[1] - dr.cap[3])
    left, bottom, right = RING
    # guard ring: ptap1 strips on three sides, the detectors' strips and a filler between them on the fourth
    tap(top, "ptap1", left, bottom, w=right - left, l=0.6)
    tap(top, "ptap1", left, bottom + 0.6, w=0.6, l=TRIP_RING + 0.3 - bottom - 0.6)
    tap(top, "ptap1", right - 0.6, bottom + 0.6, w=0.6, l=TRIP_RING + 0.3 - bottom - 0.6)
    box(top, "Activ", TRIP_WIDTH - 0.1, TRIP_RING - 0.3, TRIP_WIDTH + TRIP_GAP + 0.1, TRIP_RING + 0.3)
    box(top, "pSD", TRIP_WIDTH - 0.1, TRIP_RING - 0.33, TRIP_WIDTH + TRIP_GAP + 0.1, TRIP_RING + 0.33)
    for x1, y1, x2, y2 in ((left, bottom, left + 0.6, bottom + 1.2), (right - 0.6, bottom, right, bottom + 1.2),
                           (left, TRIP_RING - 0.13, 0.4, TRIP_RING + 0.13),
                           (right - 0.6 - 1.0, TRIP_RING - 0.13, right, TRIP_RING + 0.13),
                           (TRIP_WIDTH - 0.4, TRIP_RING - 0.13, TRIP_WIDTH + TRIP_GAP + 0.4, TRIP_RING + 0.13)):
        box(top, "Metal1", x1, y1, x2, y2)
    ring_y = bottom + 0.3
    # m1: drain up to the sense line, sources down to the ring, both gates joined below on poly and taken under
    # the device to the gate selector's output
    m1 = Mos(top, SENSE[0], 5.0, -0.9, "top")
    xd = (m1.strips[1][0] + m1.strips[1][2]) / 2
    sense_xs = [xd, hi["IN"][1], lo["IN"][1]]
    wire(top, "Metal1", xd, m1.activ[3], xd, SENSE_Y, 0.16)
    via(top, xd, SENSE_Y, 0, 1)
    for strip in (m1.strips[0], m1.strips[2]):
        wire(top, "Metal1", (strip[0] + strip[2]) / 2, strip[1], (strip[0] + strip[2]) / 2, ring_y, 0.16)
    yg = m1.activ[1] - 0.36
    for gate in m1.gates:
        box(top, "GatPoly", gate[0], yg, gate[2], gate[1])
    box(top, "GatPoly", m1.gates[0][0], yg - 0.155, m1.gates[-1][2], yg + 0.155)
    box(top, "Cont", xd - 0.08, yg - 0.08, xd + 0.08, yg + 0.08)
    box(top, "Metal1", xd - 0.155, yg - 0.155, xd + 0.155, yg + 0.155)
    gate_y, xj = yg - 0.7, m1.activ[0] - 2.5
    stub(top, xd, yg, gate_y)
    wire(top, "Metal2", g["GATE"][1], g["GATE"][2], xj, g["GATE"][2])
    wire(top, "Metal2", xj, g["GATE"][2], xj, gate_y)
    wire(top, "Metal2", xj, gate_y, xd, gate_y)
    # c_s and the drop capacitor below the ring, their top plates (sense) joined on TopMetal1 and taken up to
    # the sense line; c_s's bottom plate to the ring
    w, l = SENSE_CAP
    xc, yc = CS_AT
    pcell(top, "cmim", {"w": f"{w}u", "l": f"{l}u"}, xc, yc)
    xs = xc + w / 2
    box(top, "TopMetal1", xs - 0.82, SENSE_Y, xs + 0.82, yc + l - 1.0)
    via(top, xs, SENSE_Y, 1, 5)
    via(top, xc - 0.3, yc + l + 0.3, 0, 4)
    wire(top, "Metal1", xc - 0.3, yc + l + 0.3, xc - 0.3, ring_y, 0.3)
    box(top, "TopMetal1", drop_x + dr.cap[2] - 1.0, yc + 1.5, xc + 1.0, yc + 5.5)
    # precharge switch in its own well with its tap, drain up to the sense line, gate down and out of the ring
    mp = Mos(top, PRECHARGE[0], 31.0, -1.8, "top")
    xd = (mp.strips[0][0] + mp.strips[0][2]) / 2
    sense_xs.append(xd)
    wire(top, "Metal1", xd, mp.activ[3], xd, SENSE_Y, 0.16)
    via(top, xd, SENSE_Y, 0, 1)
    m = tap(top, "ntap1", 33.3, -2.5)
    xv = (mp.strips[1][0] + mp.strips[1][2]) / 2
    box(top, "Metal1", xv - 0.08, -2.1, m[0] + 0.2, -1.8)
    box(top, "NWell", mp.activ[0] - 0.62, -2.74, m[2] + 0.32, -1.18)
    via(top, (m[0] + m[2]) / 2, (m[1] + m[3]) / 2, 0, 1)
    wire(top, "Metal2", (m[0] + m[2]) / 2, (m[1] + m[3]) / 2, LANES["VDDA_R"], (m[1] + m[3]) / 2)
    via(top, LANES["VDDA_R"], (m[1] + m[3]) / 2, 1, 2)
    wire(top, "Metal3", LANES["VDDA_R"], (m[1] + m[3]) / 2, LANES["VDDA_R"], BUSES["VDDA"])
    x, y = gate_pad(top, mp, -1)
    stub(top, x, y, -3.5)
    wire(top, "Metal2", x, -3.5, x, d["PCHG_N"][2])
    wire(top, "Metal2", x, d["PCHG_N"][2], d["PCHG_N"][1], d["PCHG_N"][2])
    label(top, "Metal2", "PCHG_N", x, bottom - 1.0)
    # drop logic: sel from the gate selector's input down the left edge, vdda from the left lane, vss to the ring
    x = g["SEL"][1] - 0.6
    via(top, x, g["SEL"][2], 1, 2)
    wire(top, "Metal3", x, g["SEL"][2], x, d["SEL"][2])
    via(top, x, d["SEL"][2], 1, 2)
    wire(top, "Metal2", x, d["SEL"][2], d["SEL"][1], d["SEL"][2])
    wire(top, "Metal3", LANES["VDDA"], d["VDDA"][2], LANES["VDDA"], g["VDDA"][2])
    via(top, LANES["VDDA"], d["VDDA"][2], 1, 2)
    wire(top, "Metal2", LANES["VDDA"], d["VDDA"][2], d["VDDA"][1], d["VDDA"][2])
    x = d["VSS"][1] + 0.3
    wire(top, "Metal2", d["VSS"][1], d["VSS"][2], x, d["VSS"][2])
    via(top, x, d["VSS"][2], 1, 2)
    wire(top, "Metal3", x, d["VSS"][2], x, ring_y)
    via(top, x, ring_y, 0, 2)
    # the sense line: both detectors' inputs, m1's drain, c_s and the precharge switch
    wire(top, "Metal2", min(sense_xs), SENSE_Y, max(sense_xs), SENSE_Y)
    # gate selector: vss to the ring, vdda, vbias and vss up the lanes on its right
    wire(top, "Metal2", g["VSS"][1], g["VSS"][2], left + 0.3, g["VSS"][2])
    via(top, left + 0.3, g["VSS"][2], 0, 1)
    for net in ("VDDA", "VBIAS", "VSS"):
        y = g[net][2]
        wire(top, "Metal2", g[net][1], y, LANES[net], y)
        via(top, LANES[net], y, 1, 2)
        wire(top, "Metal3", LANES[net], y, LANES[net], BUSES[net])
    wire(top, "Metal2", g["SEL"][1] - 0.6, g["SEL"][2], g["SEL"][1], g["SEL"][2])
    label(top, "Metal2", "SEL", g["SEL"][1] - 0.6, g["SEL"][2])
    # the bus channel: every Metal3 end that reaches it drops a via onto its bus
    shields = [t[port] for t in (hi, lo) for port in ("VSS", "SHIELD0", "SHIELD1")]
    drops = {"VDDA": [LANES["VDDA"], LANES["VDDA_R"], hi["VDDA"][1], lo["VDDA"][1]], "VH": [hi["REF"][1]],
             "VBIAS": [LANES["VBIAS"]], "VSS": [LANES["VSS"]] + [port[1] for port in shields],
             "TRIP_HI": [hi["OUT"][1]], "TRIP_LO": [lo["OUT"][1]], "VSS_TOP": [LANES["VSS"]],
             "PD": [hi["PD"][1], lo["PD"][1]]}
    for net, port in [("VDDA", hi["VDDA"]), ("VDDA", lo["VDDA"]), ("VH", hi["REF"]), ("TRIP_HI", hi["OUT"]),
                      ("TRIP_LO", lo["OUT"]), ("PD", hi["PD"]), ("PD", lo["PD"])] + [("VSS", port) for port in shields]:
        wire(top, "Metal3", port[1], port[2], port[1], BUSES[net])
    wire(top, "Metal3", LANES["VSS"], BUSES["VSS"], LANES["VSS"], BUSES["VSS_TOP"])
    for net in ("VH", "VBIAS", "VSS", "PD"):
        wire(top, "Metal3", b[net][1], b[net][2], b[net][1], BUSES[net])
        drops[net].append(b[net][1])
    # vbn straight down onto the upper detector's riser, and across on Metal4 at the foot of both risers
    wire(top, "Metal3", b["VBN"][1], b["VBN"][2], hi["VBN"][1], hi["VBN"][2])
    y = TRIP_TRACK_Y["g"]["VBN"]
    for t in (hi, lo):
        via(top, t["VBN"][1], y, 2, 3)
    wire(top, "Metal4", hi["VBN"][1], y, lo["VBN"][1], y)
    # level capacitors: top plates up through TopMetal1, bottom plates to the vss lane and to the ring's corner;
    # vh's top plate onto the riser of ll_bias, vl's down to a Metal4 wire that takes vl under the detectors'
    # outputs to the lower detector's level riser, over their vss tracks
    xl = CORE_CAPS[1][3][0] + 2.2
    for (net, w, l, (x, y)), xr in zip(CORE_CAPS, (b["VH"][1], xl)):
        pcell(top, "cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
        yi = y + l + 1.12
        box(top, "TopMetal1", xr - 0.82, y + l - 1.0, xr + 0.82, yi)
        via(top, xr, yi, 2, 5)
    x, y = CORE_CAPS[0][3]
    wire(top, "Metal3", b["VH"][1], y + CORE_CAPS[0][2] + 1.12, b["VH"][1], BUSES["VH"])
    via(top, LANES["VSS"], y + 10.0, 2, 4)
    x, y = CORE_CAPS[1][3]
    yl = TRIP_TRACK_Y["c"]["VSS"]
    wire(top, "Metal3", xl, y + CORE_CAPS[1][2] + 1.12, xl, yl)
    via(top, xl, yl, 2, 3)
    wire(top, "Metal3", b["VL"][1], b["VL"][2], b["VL"][1], yl)
    via(top, b["VL"][1], yl, 2, 3)
    via(top, lo["REF"][1], yl, 2, 3)
    wire(top, "Metal4", b["VL"][1], yl, xl, yl)
    box(top, "Metal5", right - 0.6, bottom, x, bottom + 0.6)
    via(top, right - 0.3, ring_y, 0, 4)
    edge = x + CORE_CAPS[1][1] + 0.6
    for net, xs in drops.items():
        for x in xs:
            via(top, x, BUSES[net], 2, 3)
        end = edge if net in ("TRIP_HI", "TRIP_LO", "VSS", "VSS_TOP") else max(xs)
        wire(top, "Metal4", min(xs), BUSES[net], end, BUSES[net])
    for net in ("VDDA", "VSS"):
        label(top, "Metal4", net, min(drops[net]), BUSES[net])
    for net in ("TRIP_HI", "TRIP_LO"):
        label(top, "Metal4", net, edge, BUSES[net])
    label(top, "Metal3", "VREF", b["VREF"][1], b["VREF"][2])
    label(top, "Metal4", "PD", max(drops["PD"]), BUSES["PD"])
    return top


def write_plot(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    extent = view.active_cellview().cell.dbbox()
    view.save_image(png, 800, int(800 * extent.height() / extent.width()))


if globals().get("plot"):
    write_plot(GDS, plot)
else:
    gs, tr, bi, dr = gate_select(), trip(), bias(), drop()
    BLOCKS = {"ll_gate_select": gs, "ll_trip": tr, "ll_bias": bi, "ll_drop": dr}
    core(gs, tr, bi, dr)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    if globals().get("block"):  # a block alone, labelled, for its own check in a scratch configuration
        for net, (layer, x, y) in BLOCKS[block].ports.items():
            label(BLOCKS[block], layer, net, x, y)
    options = db.SaveLayoutOptions()
    options.select_cell(ly.cell(globals().get("block") or "ll_core").cell_index())
    ly.write(GDS, options)
