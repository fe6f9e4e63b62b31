"""Draw hw_column, hw_bit and hw_half with klayout.db and write build/gds/CELL.gds."""

import os
import sys

import klayout.db as db

# DEVICE SIZES
# model is one of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt; w is the total width
PULL_UP = dict(model="pfet_01v8", w=1.0, l=0.25, nf=1)
PULL_DOWN = dict(model="nfet_01v8", w=2.0, l=0.5, nf=1)
ACCESS = dict(model="nfet_01v8", w=0.42, l=0.15, nf=1)
BIAS_P = dict(model="pfet_01v8", w=4.0, l=0.15, nf=4)  # xbp: half B's sits in half A's pull-up well
BIAS_V = dict(model="pfet_01v8", w=8.0, l=0.15, nf=8)  # xbv: in the VDDA well
BIAS_N = dict(model="nfet_01v8_lvt", w=8.0, l=0.5, nf=2)
ROW_SWITCH = dict(model="nfet_01v8", w=0.42, l=0.15, nf=1)
COLUMN_RESET = dict(model="nfet_01v8", w=0.42, l=2.0, nf=1)
MID_RESET = dict(model="nfet_01v8", w=0.42, l=2.0, nf=1)
OFFSET = dict(model="nfet_01v8", w=0.42, l=0.15, nf=1)  # both offset switches
UNIT = 9.07  # cap_mim_m3_1 w = l

ROWS = 16
PITCH = 10.6  # capm.2b: 1.2 um between bottom plates

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
# drawn first on these, sorted into diff, tap and implants at the end
SCRATCH = {"ndiff": (1000, 0), "pdiff": (1001, 0), "ntap": (1002, 0), "ptap": (1003, 0),
           "pc": (1004, 0), "lvt": (1005, 0)}

# RULES
CONTACT = 0.17
GATE_SPACE = 0.06  # licon to gate
END = 0.06  # diff beyond the last contact
ENDCAP = 0.13
PAD = 0.33  # poly pad height around a gate contact
PAD_GAP = 0.16  # licon.9 with psdm.5a: 0.235 um from a poly contact to p diffusion


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {}
        for name, (layer, datatype) in {**LAYERS, **SCRATCH}.items():
            self.index[name] = self.layout.layer(layer, datatype)
        for name, (layer, datatype) in LABELS.items():
            self.index[name + ".label"] = self.layout.layer(layer, datatype)

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x0, y0, x1, y1):
        grid = lambda v: 5 * round(v * 200)  # 5 nm manufacturing grid
        box = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        cell.shapes(self.index[layer]).insert(box)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, round(x * 1000), round(y * 1000)))

    # CONTACTS AND VIAS
    def mcon(self, cell, x, y):
        self.box(cell, "li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via(self, cell, x, y):
        self.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, cell, x, y):
        self.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(cell, "met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def via3(self, cell, x, y):
        self.box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(cell, "met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box(cell, "met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def wire(self, cell, layer, points, width):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            half = width / 2
            self.box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    # TRANSISTORS
    def mos(self, cell, x0, y0, device, pads=(0,), side="up", bar=True):
        """A row of fingers with vertical gates; returns contact column centres, gate centres,
        the diffusion's y span and the gate contacts' centres."""
        finger = device["w"] / device["nf"]
        length = device["l"]
        pitch = length + 2 * GATE_SPACE + CONTACT
        count = device["nf"]
        width = 2 * END + CONTACT + count * pitch
        y1 = y0 + finger
        kind = "pdiff" if device["model"].startswith("pfet") else "ndiff"
        self.box(cell, kind, x0, y0, x0 + width, y1)
        if device["model"].endswith("_lvt"):
            self.box(cell, "lvt", x0, y0, x0 + width, y1)

        columns = [x0 + END + CONTACT / 2 + k * pitch for k in range(count + 1)]
        gates = [c + CONTACT / 2 + GATE_SPACE + length / 2 for c in columns[:-1]]
        rows = max(1, int((finger - 2 * 0.06 + 0.17) // 0.34))
        first = y0 + (finger - (rows * 0.34 - 0.17)) / 2
        for c in columns:
            for r in range(rows):
                yc = first + r * 0.34
                self.box(cell, "licon", c - 0.085, yc, c + 0.085, yc + 0.17)
            self.box(cell, "li", c - 0.085, first - 0.08, c + 0.085, first + (rows - 1) * 0.34 + 0.25)

        # gates and contact pads
        if side == "up":
            pad0, pad1 = y1 + PAD_GAP, y1 + PAD_GAP + PAD
            low, high = y0 - ENDCAP, pad0
        else:
            pad0, pad1 = y0 - PAD_GAP - PAD, y0 - PAD_GAP
            low, high = pad1, y1 + ENDCAP
        for g in gates:
            self.box(cell, "poly", g - length / 2, low, g + length / 2, high)
        if bar and count > 1:
            self.box(cell, "poly", gates[0] - length / 2, pad0, gates[-1] + length / 2, pad1)
        contacts = []
        for k in pads:
            g = gates[k]
            half = max(length / 2, 0.135)
            self.box(cell, "poly", g - half, pad0, g + half, pad1)
            yc = (pad0 + pad1) / 2
            self.box(cell, "pc", g - 0.085, yc - 0.085, g + 0.085, yc + 0.085)
            self.box(cell, "li", g - 0.175, yc - 0.085, g + 0.175, yc + 0.085)
            contacts.append((g, yc))
        return dict(columns=columns, gates=gates, y0=y0, y1=y1, x0=x0, x1=x0 + width, pads=contacts,
                    li0=first - 0.08, li1=first + (rows - 1) * 0.34 + 0.25)

    def gate_contact(self, cell, x, y):
        self.box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box(cell, "pc", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(cell, "li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)

    def tap_strip(self, cell, kind, x0, x1, yc):
        """A horizontal tap strip with its local interconnect and metal 1 rail."""
        self.box(cell, kind, x0, yc - 0.205, x1, yc + 0.205)
        count = int((x1 - x0 - 0.45) // 0.34) + 1
        start = x0 + 0.2
        for k in range(count):
            xc = start + k * 0.34
            self.box(cell, "licon", xc, yc - 0.085, xc + 0.17, yc + 0.085)
        self.box(cell, "li", x0, yc - 0.085, x1, yc + 0.085)
        for k in range(int((x1 - x0 - 0.6) // 0.48) + 1):
            xc = x0 + 0.335 + k * 0.48
            self.box(cell, "mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.box(cell, "met1", x0, yc - 0.17, x1, yc + 0.17)

    def tap_column(self, cell, kind, xc, y0, y1):
        """A vertical tap 0.41 um wide with a column of contacts; returns the li centre."""
        self.box(cell, kind, xc - 0.205, y0, xc + 0.205, y1)
        rows = max(1, int((y1 - y0 - 0.24 + 0.17) // 0.34))
        first = y0 + (y1 - y0 - (rows * 0.34 - 0.17)) / 2
        for r in range(rows):
            self.box(cell, "licon", xc - 0.085, first + r * 0.34, xc + 0.085, first + r * 0.34 + 0.17)
        self.box(cell, "li", xc - 0.085, first - 0.08, xc + 0.085, first + (rows - 1) * 0.34 + 0.25)

    # FINISHING
    def finish(self, top):
        """Sort scratch layers into diff, tap, implants, npc and lvtn on the top cell."""
        def region(name):
            return db.Region(top.begin_shapes_rec(self.index[name]))

        def closed(shapes, gap):
            grow = round(gap * 500)
            return shapes.sized(grow).sized(-grow)

        ndiff, pdiff, ntap, ptap = region("ndiff"), region("pdiff"), region("ntap"), region("ptap")
        pc, lvt = region("pc"), region("lvt")
        psdm = closed((pdiff + ptap).sized(125), 0.38)
        nsdm = closed((ndiff + ntap).sized(125), 0.38) - psdm
        top.shapes(self.index["nsdm"]).insert(nsdm)
        top.shapes(self.index["psdm"]).insert(psdm)
        top.shapes(self.index["npc"]).insert(closed(pc.sized(100), 0.27))
        top.shapes(self.index["lvtn"]).insert(closed(lvt.sized(180), 0.38))
        top.shapes(self.index["diff"]).insert((ndiff + pdiff).merged())
        top.shapes(self.index["tap"]).insert((ntap + ptap).merged())
        top.shapes(self.index["licon"]).insert(pc)
        for name in SCRATCH:
            self.layout.clear_layer(self.index[name])


# HALF
def half_plan():
    """Coordinates of the half, from the outer edge (x = 0) and the VSS edge (y = 0)."""
    plan = {}
    pull_down_x = 2.0
    gate_x = pull_down_x + 2 * END + CONTACT / 2 + CONTACT / 2 + PULL_DOWN["l"] / 2
    plan["gate_x"] = gate_x
    plan["pull_down"] = (pull_down_x, 0.5)
    access_width = 2 * END + CONTACT + ACCESS["l"] + 2 * GATE_SPACE + CONTACT
    access_x = gate_x - PULL_DOWN["l"] / 2 - 0.08 - access_width
    access_y = 0.5 + PULL_DOWN["w"] + 0.3
    plan["access"] = (access_x, access_y)
    plan["wl_y"] = access_y + ACCESS["w"] + PAD_GAP + PAD / 2
    plan["blx_y"] = access_y + ACCESS["w"] / 2
    plan["in_y"] = plan["wl_y"] + 0.685
    plan["out_y"] = 1.0
    pull_down_right = pull_down_x + 2 * END + 2 * CONTACT + 2 * GATE_SPACE + PULL_DOWN["l"]
    bias_n_x = max(pull_down_right + 0.37, gate_x + PULL_DOWN["l"] / 2 + 0.69)
    plan["bias_n"] = (bias_n_x, 0.5)
    bias_n_top = 0.5 + BIAS_N["w"] / BIAS_N["nf"]
    plan["bias_n_bar"] = 0.5 + BIAS_N["w"] / BIAS_N["nf"] / 2
    pull_up_y = max(bias_n_top + 0.86, plan["in_y"] + 0.6)
    pull_up_x = gate_x - PULL_UP["l"] / 2 - END - CONTACT - GATE_SPACE
    plan["pull_up"] = (pull_up_x, pull_up_y)
    pull_up_right = pull_up_x + 2 * END + 2 * CONTACT + 2 * GATE_SPACE + PULL_UP["l"]
    plan["well_tap_x"] = pull_up_right + 0.3 + 0.205
    plan["bias_x"] = plan["well_tap_x"]
    pull_up_top = pull_up_y + PULL_UP["w"]
    plan["plate_y"] = pull_up_top + 0.2
    plan["x_y"] = plan["plate_y"] - 0.505
    plan["xb_y"] = plan["plate_y"] + 0.505
    plan["tap_mcon_y"] = pull_up_y + 0.11
    plan["pull_up_vdda_y"] = plan["xb_y"] + 0.6
    trunk_x = pull_up_x + END + CONTACT / 2
    bias_p_x = trunk_x - (END + CONTACT + GATE_SPACE + BIAS_V["l"] / 2)
    finger = BIAS_V["w"] / BIAS_V["nf"]
    plan["bias_p"] = (bias_p_x, PITCH - 0.5 - finger)
    plan["bias_p_bar"] = PITCH - 0.5 - finger / 2
    partner_width = 2 * END + CONTACT + BIAS_P["nf"] * (BIAS_P["l"] + 2 * GATE_SPACE + CONTACT)
    own_width = 2 * END + CONTACT + (BIAS_P["nf"] + BIAS_V["nf"]) * (BIAS_V["l"] + 2 * GATE_SPACE + CONTACT)
    bias_n_width = 2 * END + CONTACT + BIAS_N["nf"] * (BIAS_N["l"] + 2 * GATE_SPACE + CONTACT)
    # the partner's gate contact drops to IN in local interconnect, clear of the bias NMOS
    pad_offset = partner_width - (END + CONTACT + GATE_SPACE + BIAS_P["l"] / 2) + 0.7
    partner_x = max(plan["well_tap_x"] + 0.205 + 0.3, bias_n_x + bias_n_width + 0.35 - pad_offset)
    plan["partner"] = (partner_x, pull_up_y)
    plan["obias_y"] = pull_up_y + 0.15
    plan["well_right"] = plan["well_tap_x"] + 0.205 + 0.18
    partner_pad = partner_x + pad_offset
    center = max(bias_n_x + bias_n_width + 0.7, bias_p_x + own_width + 0.2, partner_pad + 1.0)
    plan["center"] = round(center * 10 + 0.499) / 10
    plan["bl_x"] = 0.3
    plan["riser_x"] = 0.8
    return plan


PLAN = half_plan()
CENTER = PLAN["center"]
WIDTH = 2 * CENTER
JUMP_OUT = 0.9  # offsets of the cross-coupling jumpers from the centre
JUMP_IN = 0.45


def draw_half(drawing, name, own, partner=None):
    """Half of the bit with its own bias PMOS fingers (own) in the VDDA well and, where the
    bit asks for it, the other half's bias PMOS (partner) in this half's pull-up well."""
    cell = drawing.cell(name)
    p = PLAN
    box = lambda layer, *c: drawing.box(cell, layer, *c)

    # rails and taps
    drawing.tap_strip(cell, "ptap", 0.0, CENTER, 0.0)
    bias_p_x, bias_p_y = p["bias_p"]
    drawing.tap_strip(cell, "ntap", bias_p_x, CENTER, PITCH)
    box("met1", 0.0, PITCH - 0.17, bias_p_x, PITCH + 0.17)
    box("nwell", bias_p_x - 0.18, bias_p_y - 0.18, CENTER + 0.18, PITCH + 0.385)

    # pull-down and pull-up share one gate line
    gate_x = p["gate_x"]
    pull_down = drawing.mos(cell, *p["pull_down"], PULL_DOWN, pads=())
    pull_up = drawing.mos(cell, *p["pull_up"], PULL_UP, pads=(), side="down")
    neck = pull_up["y0"] - 0.3
    box("poly", gate_x - PULL_DOWN["l"] / 2, pull_down["y1"], gate_x + PULL_DOWN["l"] / 2, neck)
    box("poly", gate_x - PULL_UP["l"] / 2, neck, gate_x + PULL_UP["l"] / 2, pull_up["y0"])
    in_x = gate_x + max(PULL_DOWN["l"] / 2, 0.135) + 0.25
    box("poly", gate_x, p["in_y"] - 0.165, in_x, p["in_y"] + 0.165)
    drawing.gate_contact(cell, in_x, p["in_y"])
    drawing.mcon(cell, in_x, p["in_y"])

    # access device
    access = drawing.mos(cell, *p["access"], ACCESS, pads=())
    wl_x = access["gates"][0] - 0.05
    box("poly", access["gates"][0] - ACCESS["l"] / 2, access["y1"], access["gates"][0] + ACCESS["l"] / 2, access["y1"] + PAD_GAP)
    drawing.gate_contact(cell, wl_x, p["wl_y"])
    drawing.mcon(cell, wl_x, p["wl_y"])

    # bias inverter
    bias_n = drawing.mos(cell, *p["bias_n"], BIAS_N)
    bias_p = drawing.mos(cell, bias_p_x, bias_p_y, own, side="down")

    # sources to the rails
    for c in pull_down["columns"][1:] + bias_n["columns"][0::2]:
        box("li", c - 0.085, 0.0, c + 0.085, pull_down["li1"] if c in pull_down["columns"] else bias_n["li1"])
    for c in bias_p["columns"][0::2]:
        box("li", c - 0.085, bias_p["li0"], c + 0.085, PITCH)

    # OUT trunk: access, pull-down, pull-up and both bias gates
    trunk_low = access["columns"][1] - 0.085
    trunk_high = pull_up["columns"][0] + 0.085
    trunk_left = pull_up["columns"][0] - 0.085
    box("li", trunk_low, pull_down["li0"], trunk_high, access["li1"])
    box("li", trunk_left, access["li1"] - 0.01, trunk_high, bias_p["pads"][0][1] + 0.085)
    gx, gy = bias_n["pads"][0]
    box("li", trunk_left, gy - 0.085, gx, gy + 0.085)
    drawing.mcon(cell, pull_down["columns"][0], p["out_y"])
    box("met1", pull_down["columns"][0], p["out_y"] - 0.13, CENTER - JUMP_OUT + 0.16, p["out_y"] + 0.13)

    # IN line to the centre
    box("met1", in_x, p["in_y"] - 0.13, CENTER - JUMP_IN + 0.16, p["in_y"] + 0.13)

    # WL across the half, BLX down to its bitline
    box("met1", 0.0, p["wl_y"] - 0.13, CENTER, p["wl_y"] + 0.13)
    drawing.mcon(cell, access["columns"][0], p["blx_y"])
    box("met1", p["bl_x"], p["blx_y"] - 0.13, access["columns"][0], p["blx_y"] + 0.13)
    drawing.via(cell, p["bl_x"], p["blx_y"])
    box("met2", p["bl_x"] - 0.15, 0.0, p["bl_x"] + 0.15, PITCH)

    # row lines that the bit uses
    box("met1", 0.0, p["x_y"] - 0.13, CENTER, p["x_y"] + 0.13)
    box("met1", 0.0, p["xb_y"] - 0.13, CENTER, p["xb_y"] + 0.13)

    # BIAS: bias drains, well tap, strap
    well_x = p["well_tap_x"]
    drawing.tap_column(cell, "ntap", well_x, pull_up["y0"], pull_up["y1"])
    drawing.mcon(cell, well_x, p["tap_mcon_y"])
    drawing.via(cell, p["bias_x"], p["tap_mcon_y"])
    for device, y in ((bias_n, p["bias_n_bar"]), (bias_p, p["bias_p_bar"])):
        drains = device["columns"][1::2]
        for c in drains:
            drawing.mcon(cell, c, y)
        box("met1", min(drains[0], p["bias_x"]) - 0.16, y - 0.13, drains[-1] + 0.145, y + 0.13)
        drawing.via(cell, p["bias_x"], y)
    box("met2", p["bias_x"] - 0.15, p["bias_n_bar"], p["bias_x"] + 0.15, p["bias_p_bar"])

    # the other half's bias PMOS: gate IN, drain OBIAS, sources to the pull-up's VDDA
    well_right = p["well_right"]
    vdda_x = pull_up["columns"][1]
    if partner:
        other = drawing.mos(cell, *p["partner"], partner, pads=())
        pad_x = other["gates"][-1] + 0.7
        pad0 = other["y1"] + PAD_GAP
        box("poly", other["gates"][-1], pad0, pad_x + 0.135, pad0 + PAD)
        drawing.gate_contact(cell, pad_x, pad0 + PAD / 2)
        box("li", pad_x - 0.085, p["in_y"], pad_x + 0.085, pad0 + PAD / 2)
        drawing.mcon(cell, pad_x, p["in_y"])
        sources = other["columns"][0::2]
        top = other["li1"] + 0.17
        for c in sources:
            box("li", c - 0.085, other["li0"], c + 0.085, top + 0.17)
        box("li", vdda_x - 0.085, top, sources[-1] + 0.085, top + 0.17)
        drains = other["columns"][1::2]
        for c in drains:
            drawing.mcon(cell, c, p["obias_y"])
            drawing.via(cell, c, p["obias_y"])
        box("met2", drains[0], p["obias_y"] - 0.15, CENTER, p["obias_y"] + 0.15)
        drawing.label(cell, "met2", "OBIAS", CENTER - 0.2, p["obias_y"])
        well_right = other["x1"] + 0.18
    box("nwell", pull_up["x0"] - 0.18, pull_up["y0"] - 0.18, well_right, pull_up["y1"] + 0.18)

    # pull-up source to VDDA
    box("li", vdda_x - 0.085, pull_up["li0"], vdda_x + 0.085, p["pull_up_vdda_y"] + 0.085)
    drawing.mcon(cell, vdda_x, p["pull_up_vdda_y"])
    drawing.via(cell, vdda_x, p["pull_up_vdda_y"])
    drawing.via(cell, vdda_x, PITCH)
    box("met2", vdda_x - 0.15, p["pull_up_vdda_y"], vdda_x + 0.15, PITCH)

    # PORTS
    drawing.label(cell, "met2", "BLX", p["bl_x"], 1.0)
    drawing.label(cell, "met1", "WL", 0.1, p["wl_y"])
    drawing.label(cell, "met1", "IN", CENTER - JUMP_IN, p["in_y"])
    drawing.label(cell, "met1", "OUT", CENTER - JUMP_OUT, p["out_y"])
    drawing.label(cell, "met2", "BIAS", p["bias_x"], p["bias_n_bar"] + 1.0)
    drawing.label(cell, "met1", "VDDA", 0.1, PITCH)
    drawing.label(cell, "met1", "VSS", 0.1, 0.0)
    return cell


# UNIT
CAP_X = 1.2
CAP_Y = (PITCH - UNIT) / 2
TAB_Y = PLAN["plate_y"]
STRIP = 0.4  # COL and MID spines
SPINE = WIDTH + 1.5  # clear of BLB


def draw_unit(drawing, cell, y, flip=False, tab_via2=True, tab_via3=False):
    """One MIM unit in the pitch from y, its bottom plate with a tab on the left for the
    riser, the top plate's contacts and metal 4 cover."""
    tab = (y + PITCH - TAB_Y) if flip else (y + TAB_Y)
    x0, y0, x1, y1 = CAP_X, y + CAP_Y, CAP_X + UNIT, y + CAP_Y + UNIT
    drawing.box(cell, "capm", x0, y0, x1, y1)
    drawing.box(cell, "met3", x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    drawing.box(cell, "met3", 0.55, tab - 0.25, x0, tab + 0.25)
    # Contact the top plate at its right edge only and run COL beside the units: Magic counts
    # metal 4 over the capm as coupling to the bottom plate (about 1.5 fF for a strip across
    # the unit), on top of the device.
    middle = y + PITCH / 2
    drawing.box(cell, "met4", x1 - 0.405, middle - 0.165, SPINE + STRIP / 2, middle + 0.165)
    drawing.box(cell, "via3", x1 - 0.34, middle - 0.1, x1 - 0.14, middle + 0.1)
    if tab_via2:
        drawing.via2(cell, 0.8, tab)
    if tab_via3:
        drawing.via3(cell, 0.8, tab)
    return tab


# BIT
def draw_bit(drawing):
    cell = drawing.cell("hw_bit")
    p = PLAN
    box = lambda layer, *c: drawing.box(cell, layer, *c)

    # half A's xbp has its well on VDDA, so it joins xbv; half B's xbp sits in half A's well
    merged = dict(BIAS_V, w=BIAS_V["w"] + BIAS_P["w"], nf=BIAS_V["nf"] + BIAS_P["nf"])
    half_a = draw_half(drawing, "hw_half_a", merged, partner=BIAS_P)
    half_b = draw_half(drawing, "hw_half_b", BIAS_V)
    cell.insert(db.CellInstArray(half_a.cell_index(), db.Trans(0, False, 0, 0)))
    cell.insert(db.CellInstArray(half_b.cell_index(), db.Trans(2, True, round(WIDTH * 1000), 0)))
    box("met2", CENTER, p["obias_y"] - 0.15, WIDTH - p["bias_x"], p["obias_y"] + 0.15)

    # row switch and plate reset in series: VSS, XB, plate, X, b2
    switch = dict(ROW_SWITCH, nf=2, w=2 * ROW_SWITCH["w"])
    width = 2 * END + CONTACT + 2 * (ROW_SWITCH["l"] + 2 * GATE_SPACE + CONTACT)
    device = drawing.mos(cell, CENTER - width / 2, p["plate_y"] - ROW_SWITCH["w"] / 2, switch,
                         pads=(0,), side="up", bar=False)
    (gx, gy), = device["pads"]
    g = device["gates"][1]
    pad1 = device["y0"] - PAD_GAP
    box("poly", g - 0.135, pad1 - PAD, g + 0.135, pad1)
    yc = pad1 - PAD / 2
    box("pc", g - 0.085, yc - 0.085, g + 0.085, yc + 0.085)
    box("li", g - 0.175, yc - 0.085, g + 0.175, yc + 0.085)
    box("poly", g - ROW_SWITCH["l"] / 2, pad1, g + ROW_SWITCH["l"] / 2, device["y0"])
    drawing.mcon(cell, gx, gy)
    drawing.mcon(cell, g, yc)
    vss, plate, b2 = device["columns"]
    box("li", vss - 0.085, 0.0, vss + 0.085, device["li1"])
    drawing.mcon(cell, plate, p["plate_y"])
    drawing.mcon(cell, b2, p["plate_y"])
    box("met1", p["riser_x"], p["plate_y"] - 0.13, plate + 0.145, p["plate_y"] + 0.13)
    drawing.via(cell, p["riser_x"], p["plate_y"])
    box("met1", b2 - 0.145, p["plate_y"] - 0.13, WIDTH - p["bias_x"] + 0.16, p["plate_y"] + 0.13)
    drawing.via(cell, WIDTH - p["bias_x"], p["plate_y"])

    # cross-coupling: OUT of each half to IN of the other
    a_out, b_in = CENTER - JUMP_OUT, CENTER + JUMP_IN
    b_out, a_in = CENTER + JUMP_OUT, CENTER - JUMP_IN
    middle = (p["out_y"] + p["in_y"]) / 2
    above = p["in_y"] + 0.55
    for x, y in ((a_out, p["out_y"]), (b_in, p["in_y"]), (b_out, p["out_y"]), (a_in, p["in_y"])):
        drawing.via(cell, x, y)
    drawing.wire(cell, "met2", [(a_out, p["out_y"]), (a_out, middle), (b_in, middle), (b_in, p["in_y"])], 0.3)
    drawing.wire(cell, "met2", [(b_out, p["out_y"]), (b_out, above), (a_in, above), (a_in, p["in_y"])], 0.3)

    draw_unit(drawing, cell, 0.0)
    return cell


def label_bit(drawing, cell):
    p = PLAN
    drawing.label(cell, "met2", "BL", p["bl_x"], 1.0)
    drawing.label(cell, "met2", "BLB", WIDTH - p["bl_x"], 1.0)
    drawing.label(cell, "met1", "WL", 0.1, p["wl_y"])
    drawing.label(cell, "met1", "X", 0.1, p["x_y"])
    drawing.label(cell, "met1", "XB", 0.1, p["xb_y"])
    drawing.label(cell, "met4", "COL", SPINE, PITCH / 2)
    drawing.label(cell, "met1", "VDDA", 0.1, PITCH)
    drawing.label(cell, "met1", "VSS", 0.1, 0.0)


# COLUMN
def draw_column(drawing, bit):
    cell = drawing.cell("hw_column")
    p = PLAN
    box = lambda layer, *c: drawing.box(cell, layer, *c)
    vss_x, vdda_x = -1.0, SPINE + 1.5
    top = ROWS * PITCH

    # bits, mirrored in pairs so that they share rails
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.Trans(0, False, 0, round(row * PITCH * 1000))
        else:
            trans = db.Trans(0, True, 0, round((row + 1) * PITCH * 1000))
        cell.insert(db.CellInstArray(bit.cell_index(), trans))

    # supplies
    box("met2", vss_x - 0.2, -PITCH + 0.5, vss_x + 0.2, top + 3 * PITCH - 0.5)
    box("met2", vdda_x - 0.2, PITCH - 0.2, vdda_x + 0.2, top + PITCH + 2.0)
    for row in range(0, ROWS + 1, 2):
        box("met1", vss_x - 0.2, row * PITCH - 0.17, 0.0, row * PITCH + 0.17)
        drawing.via(cell, vss_x, row * PITCH)
    for row in range(1, ROWS, 2):
        box("met1", WIDTH, row * PITCH - 0.17, vdda_x + 0.2, row * PITCH + 0.17)
        drawing.via(cell, vdda_x, row * PITCH)

    # COL spine beside the bits' units
    box("met4", SPINE - STRIP / 2, PITCH / 2 - 0.165, SPINE + STRIP / 2, top + 2.19)

    # dummy units, top and bottom plates tied to VSS
    for y in (-PITCH, top + 2 * PITCH):
        tab = draw_unit(drawing, cell, y, tab_via3=True)
        box("met4", 0.61, tab - 0.3, CAP_X + UNIT - 0.075, tab + 0.3)
        box("met4", CAP_X + UNIT - 0.405, y + PITCH / 2, CAP_X + UNIT - 0.075, tab + 0.3)
        box("met2", vss_x, tab - 0.185, 0.8, tab + 0.185)

    # half unit: COL-side unit over a VSS plane, then the driven unit
    low, high = top, top + PITCH
    col_tab = draw_unit(drawing, cell, low)
    ofsb_tab = draw_unit(drawing, cell, high)
    join = low + 2.0
    box("met3", CAP_X + UNIT, join - 0.25, SPINE + 0.25, join + 0.25)
    drawing.via3(cell, SPINE, join)
    box("met4", SPINE - STRIP / 2, low + PITCH / 2 - 0.165, SPINE + STRIP / 2, high + PITCH / 2 + 0.165)
    plane = (1.3, low - 0.17, CAP_X + UNIT + 0.14 + 0.2, low + PITCH - CAP_Y + 0.14)
    box("met2", *plane)
    for k in range(8):
        drawing.via(cell, 2.0 + k * 1.0, low)

    # MID down to its reset through a metal 3 island clear of the units
    island = SPINE + 0.8
    box("met4", SPINE, high - 0.3, island + 0.3, high + 0.3)
    box("met3", island - 0.3, high - 0.3, island + 0.3, high + 0.3)
    drawing.via3(cell, island, high)
    drawing.via2(cell, island, high)
    box("met2", island - 0.15, col_tab, island + 0.15, high)
    drawing.via(cell, island, col_tab)

    # column reset (COL to VCR) and midpoint reset (MID to VSS), gates on RST
    y = col_tab - 0.21
    reset = drawing.mos(cell, 1.3, y, COLUMN_RESET)
    mid_x = reset["x1"] + 0.62
    middle = drawing.mos(cell, mid_x, y, MID_RESET)
    drawing.mcon(cell, reset["columns"][0], col_tab)
    box("met1", 0.8, col_tab - 0.13, reset["columns"][0], col_tab + 0.13)
    drawing.via(cell, 0.8, col_tab)
    vcr_y = col_tab + 1.1
    vcr = reset["columns"][1]
    box("li", vcr - 0.085, reset["li0"], vcr + 0.085, vcr_y + 0.085)
    drawing.mcon(cell, vcr, vcr_y)
    box("met1", 0.0, vcr_y - 0.13, vcr + 0.145, vcr_y + 0.13)
    rst_y = reset["pads"][0][1]
    for gx, gy in reset["pads"] + middle["pads"]:
        drawing.mcon(cell, gx, gy)
    box("met1", 0.0, rst_y - 0.13, middle["pads"][0][0] + 0.145, rst_y + 0.13)
    source = middle["columns"][0]
    box("li", source - 0.085, low, source + 0.085, middle["li1"])
    drawing.mcon(cell, middle["columns"][1], col_tab)
    box("met1", middle["columns"][1], col_tab - 0.13, island, col_tab + 0.13)

    # offset driver in the driven unit's pitch, with its own VSS strip
    drawing.tap_strip(cell, "ptap", 0.0, WIDTH, high)
    box("met1", vss_x - 0.2, high - 0.17, 0.0, high + 0.17)
    drawing.via(cell, vss_x, high)
    # VSS, OFSN, OFSB, OFS, VDDA in one diffusion
    drive = drawing.mos(cell, 1.6, high + 0.9, dict(OFFSET, nf=2, w=2 * OFFSET["w"]), bar=False)
    vss, ofsb, vdda = drive["columns"]
    ofsn_x, ofsn_y = drive["pads"][0]
    g = drive["gates"][1]
    pad1 = drive["y0"] - PAD_GAP
    box("poly", g - 0.135, pad1 - PAD, g + 0.135, pad1)
    box("poly", g - OFFSET["l"] / 2, pad1, g + OFFSET["l"] / 2, drive["y0"])
    ofs_y = pad1 - PAD / 2
    drawing.gate_contact(cell, g, ofs_y)
    drawing.mcon(cell, g, ofs_y)
    drawing.mcon(cell, ofsn_x, ofsn_y)
    box("met1", 0.0, ofs_y - 0.13, g + 0.145, ofs_y + 0.13)
    box("met1", 0.0, ofsn_y - 0.13, ofsn_x + 0.145, ofsn_y + 0.13)
    box("li", vss - 0.085, high, vss + 0.085, drive["li1"])
    middle = (drive["y0"] + drive["y1"]) / 2
    drawing.mcon(cell, ofsb, middle)
    box("met1", 0.8, middle - 0.13, ofsb, middle + 0.13)
    drawing.via(cell, 0.8, middle)
    box("met2", 0.65, middle, 0.95, ofsb_tab)
    drawing.via(cell, 0.8, ofsb_tab)
    drawing.mcon(cell, vdda, middle)
    box("met1", vdda, middle - 0.13, vdda_x + 0.2, middle + 0.13)
    drawing.via(cell, vdda_x, middle)

    # PORTS
    for row in range(ROWS):
        flip = row % 2 == 1
        base = (row + 1) * PITCH if flip else row * PITCH
        at = (lambda y: base - y) if flip else (lambda y: base + y)
        drawing.label(cell, "met1", f"WL{row}", 0.1, at(p["wl_y"]))
        drawing.label(cell, "met1", f"X{row}", 0.1, at(p["x_y"]))
        drawing.label(cell, "met1", f"XB{row}", 0.1, at(p["xb_y"]))
    drawing.label(cell, "met2", "BL", p["bl_x"], 1.0)
    drawing.label(cell, "met2", "BLB", WIDTH - p["bl_x"], 1.0)
    drawing.label(cell, "met1", "RST", 0.1, rst_y)
    drawing.label(cell, "met1", "OFS", 0.1, ofs_y)
    drawing.label(cell, "met1", "OFSN", 0.1, ofsn_y)
    drawing.label(cell, "met1", "VCR", 0.1, vcr_y)
    drawing.label(cell, "met4", "COL", SPINE, PITCH)
    drawing.label(cell, "met2", "VDDA", vdda_x, 2 * PITCH)
    drawing.label(cell, "met2", "VSS", vss_x, 2 * PITCH)
    return cell


def build(name):
    drawing = Drawing()
    top = bit = draw_bit(drawing)
    if name == "hw_bit":
        label_bit(drawing, bit)
    else:
        top = draw_column(drawing, bit)
    drawing.finish(top)
    return drawing.layout, top


def main():
    folder = os.path.join("build", "gds")
    os.makedirs(folder, exist_ok=True)
    names = sys.argv[1:] or ["hw_bit", "hw_column"]
    for name in names:
        layout, top = build(name)
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        box = top.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
