# ==============================================================================
# quantiser.py   Quantiser core layout from the kit's PCells
# ==============================================================================

import os
import sys

KLAYOUT_PATH = os.environ["KLAYOUT_PATH"]
for folder in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.insert(0, os.path.join(KLAYOUT_PATH, folder))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
}

CONT, CONT_SPACE, CONT_ENCL = 0.16, 0.18, 0.07
WELL_P_ENCL = 0.31                       # NWell around P+ Activ
TRACK = 0.2                              # Metal2 and Metal3 width
RAIL = 0.3                               # Metal1 rail width

# input wells: 4 x 4 array, the centre 2 x 2 active
WELL_WIDTH, WELL_HEIGHT = 7.68, 2.97
WELL_SPACE, ROW_SPACE = 2.0, 2.3
PITCH_X, PITCH_Y = WELL_WIDTH + WELL_SPACE, WELL_HEIGHT + ROW_SPACE
GAP_LINE = WELL_P_ENCL + ROW_SPACE / 2    # vss line below each well row

# vertical trunks, mirrored about x = 0 (the n side is on the left)
X_OUT = 5.5                              # outn, outp
X_GATE = 8.54                            # gn, gp
X_RST = 0.9
X_DRAIN_OUTER, X_DRAIN_INNER = 10.08, 9.28
X_TAP_OUTER, X_TAP_INNER = 6.34, 3.34

# drain tracks, and rows by the bottom of their Activ
Y_DN, Y_DP = -18.4, -19.0
Y_SINGLE = -21.4
Y_RAIL = -22.1
Y_LATCH_TOP, Y_LATCH_BOTTOM = -26.6, -30.6
Y_PTAP = -32.6
Y_SPEED_TOP, Y_SPEED_BOTTOM = -35.5, -38.5
Y_BIAS = -45.31
LATCH_WIDTH = 3.0


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.variants = {}
        self.sign = 1

    # --------------------------------------------------------------------------
    # Primitives
    # --------------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = self.sign * x1, self.sign * x2
        shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(shape)

    def hline(self, layer, x1, x2, y, width=TRACK):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=TRACK):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def pcell(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        mirror = mirror != (self.sign < 0)
        rotation = db.Trans.M90 if mirror else db.Trans.R0
        trans = db.Trans(rotation, um(self.sign * x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def via(self, x, y, bottom="Metal1", top="Metal2"):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": 1, "vn_rows": 1}, x, y)
        if bottom == "Metal1" and top == "Metal3":
            self.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, layer, text, x, y):
        self.box(layer + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        trans = db.Trans(um(self.sign * x), um(y))
        self.top.shapes(self.index[layer + "pin"]).insert(db.Text(text, trans))

    def mirrored(self, draw):
        for sign in (1, -1):
            self.sign = sign
            draw()
        self.sign = 1

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def mos(self, kind, w, l, x, y, ng=1, mirror=False):
        """Place a MOS PCell; x is the centre of its first contact column."""
        params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
        if mirror:
            self.pcell(kind, params, x + 0.15, y, mirror=True)
        else:
            self.pcell(kind, params, x - 0.15, y)
        pitch = l + 0.38
        step = -pitch if mirror else pitch
        columns = [x + i * step for i in range(ng + 1)]
        gates = [(columns[i] + columns[i + 1]) / 2 for i in range(ng)]
        return columns, gates

    def gate_pad(self, x, l, y_edge, up=True, offset=0.35):
        """Gate contact beyond the Activ edge; returns the pad centre."""
        y = y_edge + offset if up else y_edge - offset
        self.box("poly", x - l / 2, y_edge, x + l / 2, y)
        self.via(x, y, "GatPoly", "Metal1")
        self.box("m1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)
        return y

    def contacts(self, x1, y1, x2, y2):
        """A row or column of contacts centred in a box."""
        def count(span):
            return max(1, int((span - 2 * CONT_ENCL + CONT_SPACE) // (CONT + CONT_SPACE)))
        nx, ny = count(x2 - x1), count(y2 - y1)
        used_x = nx * CONT + (nx - 1) * CONT_SPACE
        used_y = ny * CONT + (ny - 1) * CONT_SPACE
        x0 = (x1 + x2 - used_x) / 2
        y0 = (y1 + y2 - used_y) / 2
        for i in range(nx):
            for j in range(ny):
                cx = x0 + i * (CONT + CONT_SPACE)
                cy = y0 + j * (CONT + CONT_SPACE)
                self.box("cont", cx, cy, cx + CONT, cy + CONT)

    def ptap(self, x1, y1, x2, y2, contacts=True):
        self.box("activ", x1, y1, x2, y2)
        self.box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("m1", x1, y1, x2, y2)
        if contacts:
            self.contacts(x1, y1, x2, y2)

    def ntap(self, x1, y1, x2, y2):
        self.pcell("ntap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
        self.box("m1", x1, y1 + 0.13, x2, y2 - 0.13)


# ------------------------------------------------------------------------------
# Input quad
# ------------------------------------------------------------------------------

def well_centre(column):
    return (column - 1.5) * PITCH_X


def well_bottom(row):
    return -row * PITCH_Y


def input_well(d, column, row, active):
    """One input well: a two-finger PMOS, its n-well tie and its gate pad."""
    xc, y = well_centre(column), well_bottom(row)
    d.box("nwell", xc - WELL_WIDTH / 2, y - WELL_P_ENCL, xc + WELL_WIDTH / 2, y - WELL_P_ENCL + WELL_HEIGHT)
    columns, _ = d.mos("pmos", 3, 3, xc - 3.38, y, ng=2)

    # The tie stops short of the well sides, because the buried layer under
    # ntap1 must keep 3.2 um from the tie of the next well (NBL.c).
    d.ntap(xc - 2.9, y + 1.9, xc + 2.9, y + 2.42)

    # both fingers to one gate pad below the Activ
    d.box("poly", xc - 3.19, y - 0.48, xc + 3.19, y - 0.18)
    d.via(xc, y - 0.33, "GatPoly", "Metal1")
    d.vline("m1", xc, y - GAP_LINE, y - 0.25, width=0.26)

    if active:
        d.via(columns[0], y + 0.35)
        d.via(columns[2], y + 0.35)
        d.via(columns[1], y + 1.15)
    else:
        # dummy: drain, sources, gate and well all on vss
        for x in columns:
            d.box("m1", x - 0.08, y + 1.4, x + 0.08, y + 2.29)
            d.box("m1", min(x - 0.08, xc - 2.5), y + 2.03, max(x + 0.08, xc + 2.5), y + 2.29)
        d.box("m1", xc - 0.08, y - 0.3, xc + 0.08, y + 0.1)
    return columns


def input_quad(d):
    top = well_bottom(0) - WELL_P_ENCL + WELL_HEIGHT
    bottom = well_bottom(3) - WELL_P_ENCL

    def half():
        # wells, columns 0 and 1 of each row; (1, 1) is INP and (1, 2) is INN
        for row in range(4):
            for column in (0, 1):
                input_well(d, column, row, active=(column == 1 and row in (1, 2)))

        # vss lines in the gaps between rows, into the ring
        for row in range(3):
            y = well_bottom(row) - GAP_LINE
            d.hline("m1", -2 * PITCH_X - 0.6, 0.0, y, width=RAIL)

        # sources to the tail trunk, drains to their own trunks
        xc = well_centre(1)
        for row, x_trunk in ((1, -X_DRAIN_OUTER), (2, -X_DRAIN_INNER)):
            y = well_bottom(row)
            d.hline("m2", xc - 3.38 - 0.145, 0.0, y + 0.35)
            d.hline("m2", x_trunk - 0.1, xc, y + 1.15)
            d.via(x_trunk, y + 1.15, "Metal2", "Metal3")
        d.vline("m3", -X_DRAIN_OUTER, well_bottom(1) + 1.15, Y_DP - 0.1)
        d.vline("m3", -X_DRAIN_INNER, well_bottom(2) + 1.15, Y_DP - 0.1)

        # each input well tied up to its port on its own wire
        for row, x_tap in ((1, -X_TAP_OUTER), (2, -X_TAP_INNER)):
            y = well_bottom(row) + 2.16
            d.via(x_tap, y, "Metal1", "Metal3")
            d.vline("m3", x_tap, y, 6.1)

    d.mirrored(half)

    # substrate guard ring
    inner_x = 2 * PITCH_X - WELL_SPACE / 2 + 1.0
    d.ptap(-inner_x - 0.6, bottom - 1.6, inner_x + 0.6, bottom - 1.0)
    d.ptap(-inner_x - 0.6, top + 1.0, inner_x + 0.6, top + 1.6)
    d.ptap(-inner_x - 0.6, bottom - 1.0, -inner_x, top + 1.0)
    d.ptap(inner_x, bottom - 1.0, inner_x + 0.6, top + 1.0)

    # tail trunk
    for row in (1, 2):
        d.via(0, well_bottom(row) + 0.35, "Metal2", "Metal3")

    # input ports: INP reaches wells (1, 1) and (2, 2), INN wells (1, 2) and (2, 1)
    d.via(-X_TAP_OUTER, 5.4, "Metal2", "Metal3")
    d.via(X_TAP_INNER, 5.4, "Metal2", "Metal3")
    d.hline("m2", -X_TAP_OUTER - 0.145, X_TAP_INNER + 0.145, 5.4)
    d.via(X_TAP_OUTER, 6.0, "Metal2", "Metal3")
    d.via(-X_TAP_INNER, 6.0, "Metal2", "Metal3")
    d.hline("m2", -X_TAP_INNER - 0.145, X_TAP_OUTER + 0.145, 6.0)
    d.label("m2", "inp", -X_TAP_OUTER, 5.4)
    d.label("m2", "inn", X_TAP_OUTER, 6.0)
    return bottom - 1.6


# ------------------------------------------------------------------------------
# Latch and speed-up quads
# ------------------------------------------------------------------------------

def cross_quad(d, kind, w, l, y_top, y_bottom, tie_y, dummy_gap=0.3):
    """2 x 2 cross-coupled pair, sources on the axis, dummies at the row ends.

    The upper left device drives outp and the lower left device outn; the
    mirror image holds their twins, so both outputs see the same wiring.
    """
    pitch = l + 0.38
    activ = 0.3 + pitch
    pad_above = y_top + w + 0.35
    pad_below = y_bottom - 0.35
    gate_x = -pitch / 2
    drain_x = -pitch

    dummy_x = -activ + 0.15 - dummy_gap - activ + 0.15

    def half():
        for y, up in ((y_top, True), (y_bottom, False)):
            d.mos(kind, w, l, 0.0, y, mirror=True)
            d.gate_pad(gate_x, l, y + w if up else y, up)

            # dummy, shorted to the source net
            columns, gates = d.mos(kind, w, l, dummy_x, y)
            pad = d.gate_pad(gates[0], l, y + w if up else y, up)
            d.hline("m1", columns[0] - 0.08, columns[1] + 0.08, pad, width=0.36)
            for x in columns:
                d.box("m1", x - 0.08, min(y, pad), x + 0.08, max(y + w, pad))
        d.vline("m1", dummy_x, tie_y - 0.08, y_top + w, width=0.16)
        d.hline("m1", dummy_x - 0.08, dummy_x + 1.0, tie_y, width=0.16)

        # local: upper gate and lower drain to the own-side trunk
        d.via(gate_x, pad_above)
        d.hline("m2", -X_OUT, gate_x, pad_above)
        d.via(-X_OUT, pad_above, "Metal2", "Metal3")
        d.via(drain_x, y_bottom + w / 2)
        d.hline("m2", -X_OUT, drain_x, y_bottom + w / 2)
        d.via(-X_OUT, y_bottom + w / 2, "Metal2", "Metal3")

    d.mirrored(half)

    # sources on the axis
    d.vline("m1", 0, y_bottom, y_top + w, width=0.16)
    d.vline("m1", 0, tie_y, y_bottom, width=0.16)

    # crossings: upper drains and lower gates to the far trunk
    upper_n, upper_p = y_top + 0.3 * w, y_top + 0.7 * w
    d.via(-drain_x, upper_n)
    d.hline("m2", -X_OUT, -drain_x + 0.145, upper_n)
    d.via(-X_OUT, upper_n, "Metal2", "Metal3")
    d.via(drain_x, upper_p)
    d.hline("m2", drain_x - 0.145, X_OUT, upper_p)
    d.via(X_OUT, upper_p, "Metal2", "Metal3")

    lower_p, lower_n = pad_below, pad_below - 0.55
    d.via(gate_x, lower_p)
    d.hline("m2", gate_x - 0.145, X_OUT, lower_p)
    d.via(X_OUT, lower_p, "Metal2", "Metal3")
    d.vline("m1", -gate_x, lower_n, pad_below, width=0.26)
    d.via(-gate_x, lower_n)
    d.hline("m2", -X_OUT, -gate_x + 0.145, lower_n)
    d.via(-X_OUT, lower_n, "Metal2", "Metal3")
    return lower_n


# ------------------------------------------------------------------------------
# Reset, pass and inverter devices
# ------------------------------------------------------------------------------

def singles(d):
    y = Y_SINGLE

    def half():
        # reset and pass devices share the output column
        d.mos("nmos", 1, 0.5, -1.65, y, mirror=True)
        d.mos("nmos", 1, 0.5, -2.53, y, mirror=True)
        rst_pad = d.gate_pad(-2.09, 0.5, y + 1.0)
        gate_pad = d.gate_pad(-2.97, 0.5, y + 1.0)
        d.vline("m1", -1.65, Y_RAIL, y, width=0.16)

        # output column and inverter gate to the output trunk
        d.via(-2.53, y + 0.8)
        d.hline("m2", -X_OUT, -2.53, y + 0.8)
        d.mos("nmos", 0.3, 0.13, -6.65, y, mirror=True)
        inverter_pad = d.gate_pad(-6.905, 0.13, y + 0.3, offset=0.5)
        d.hline("m1", -X_OUT, -6.905, inverter_pad, width=0.16)
        d.via(-X_OUT, inverter_pad, "Metal1", "Metal3")
        d.vline("m1", -6.65, Y_RAIL, y, width=0.16)

        # pass gate and inverter drain on the gate trunk
        d.via(-2.97, gate_pad)
        d.hline("m2", -X_GATE, -2.97, gate_pad)
        d.via(-X_GATE, gate_pad, "Metal2", "Metal3")
        d.hline("m1", -X_GATE, -7.16, y + 0.15, width=0.16)
        d.via(-X_GATE, y + 0.15, "Metal1", "Metal3")

        # reset trunk
        d.via(-X_RST, rst_pad, "Metal1", "Metal3")

    d.mirrored(half)
    d.hline("m1", -2.09, 2.09, y + 1.35, width=0.16)

    # pass drains up to the drain tracks: dn on the left, dp on the right
    d.vline("m1", -3.41, y + 1.0, Y_DN + 0.1, width=0.16)
    d.via(-3.41, Y_DN)
    d.vline("m1", 3.41, y + 1.0, Y_DP + 0.1, width=0.16)
    d.via(3.41, Y_DP)
    d.hline("m2", -X_DRAIN_OUTER - 0.1, X_DRAIN_INNER + 0.1, Y_DN)
    d.hline("m2", -X_DRAIN_INNER - 0.1, X_DRAIN_OUTER + 0.1, Y_DP)
    d.via(-X_DRAIN_OUTER, Y_DN, "Metal2", "Metal3")
    d.via(X_DRAIN_INNER, Y_DN, "Metal2", "Metal3")
    d.via(-X_DRAIN_INNER, Y_DP, "Metal2", "Metal3")
    d.via(X_DRAIN_OUTER, Y_DP, "Metal2", "Metal3")

    # vss rail under the row
    d.hline("m1", -9.9, 9.9, Y_RAIL, width=RAIL)
    d.vline("m1", 0, Y_LATCH_TOP + LATCH_WIDTH, Y_RAIL, width=0.16)


# ------------------------------------------------------------------------------
# Bias row and inverter PMOS
# ------------------------------------------------------------------------------

def bias_row(d, spd_tie_y):
    y = Y_BIAS
    d.box("nwell", -9.6, y - 1.24, 9.6, y + 2.31)
    d.ntap(-9.35, y - 1.0, 9.35, y - 0.48)

    # tail in the middle, drain on the axis; bias left, speed-up source right
    d.mos("pmos", 4, 2, -2.38, y, ng=2)
    d.mos("pmos", 2, 2, -2.38, y, mirror=True)
    d.mos("pmos", 2, 2, 2.38, y)
    d.box("poly", -4.91, y + 2.1, 4.57, y + 2.4)
    d.via(-4.76, y + 2.25, "GatPoly", "Metal1")
    d.box("m1", -4.84, y + 2.0, -4.68, y + 2.4)
    d.via(0, y + 1.0, "Metal1", "Metal3")
    d.vline("m1", 4.76, y + 2.0, spd_tie_y, width=0.16)

    # ibias to its port
    d.via(-4.76, y + 2.25)
    d.hline("m2", -11.0, -4.76, y + 2.25)
    d.label("m2", "ibias", -10.8, y + 2.25)

    def half():
        d.vline("m1", -2.38, y - 0.7, y, width=0.16)

        # dummy, shorted to vdd
        columns, gates = d.mos("pmos", 2, 2, -7.74, y)
        pad = d.gate_pad(gates[0], 2, y + 2.0)
        d.hline("m1", columns[0] - 0.08, columns[1] + 0.08, pad, width=0.36)
        for x in columns:
            d.box("m1", x - 0.08, y - 0.7, x + 0.08, pad)

        # inverter PMOS: drain on the gate trunk, gate to the output trunk
        d.mos("pmos", 0.3, 0.13, -9.05, y)
        inverter_pad = d.gate_pad(-8.795, 0.13, y + 0.3, offset=0.5)
        d.via(-8.795, inverter_pad)
        d.hline("m2", -8.795, -X_OUT, inverter_pad)
        d.via(-X_OUT, inverter_pad, "Metal2", "Metal3")
        d.via(-X_GATE, y + 0.15, "Metal1", "Metal3")
        d.box("m1", -X_GATE - 0.15, y - 0.03, -X_GATE + 0.15, y + 0.33)
        d.vline("m1", -9.05, y - 0.7, y, width=0.16)
        d.box("psd", -8.25, y - 0.3, -8.03, y + 0.6)

    d.mirrored(half)
    return y - 1.0, y + 0.8


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build():
    d = Drawing("quantiser")
    ring_bottom = input_quad(d)

    # tail trunk from the input sources to the tail drain
    d.vline("m3", 0, well_bottom(1) + 0.35, Y_BIAS + 1.0)

    singles(d)
    latch_end = cross_quad(d, "nmos", LATCH_WIDTH, 3, Y_LATCH_TOP, Y_LATCH_BOTTOM, Y_PTAP + 0.25)

    # substrate ties around the NMOS devices, joined to the guard ring
    d.ptap(-9.9, Y_PTAP, 9.9, Y_PTAP + 0.5)
    d.ptap(-9.9, Y_PTAP + 0.5, -9.4, ring_bottom, contacts=False)
    d.ptap(9.4, Y_PTAP + 0.5, 9.9, ring_bottom, contacts=False)
    d.contacts(-9.9, Y_PTAP + 1.0, -9.4, ring_bottom - 0.5)
    d.contacts(9.4, Y_PTAP + 1.0, 9.9, ring_bottom - 0.5)
    d.label("m1", "vss", -9.65, Y_PTAP + 0.25)

    # speed-up pair in its own well, tied to its common source
    speed_tie = Y_SPEED_BOTTOM - 1.9
    d.box("nwell", -5.82, speed_tie - 0.24, 5.82, Y_SPEED_TOP + 2.31)
    speed_end = cross_quad(d, "pmos", 2, 2, Y_SPEED_TOP, Y_SPEED_BOTTOM, speed_tie + 0.26)
    d.ntap(-5.5, speed_tie, 5.5, speed_tie + 0.52)

    vdd_y, inverter_y = bias_row(d, speed_tie + 0.26)
    d.label("m1", "vdd", -8.0, vdd_y + 0.26)

    # output trunks, output ports and the reset port
    def half():
        d.vline("m3", -X_OUT, inverter_y, Y_SINGLE + 0.8 + 0.1)
        d.vline("m3", -X_GATE, Y_BIAS + 0.15, Y_SINGLE + 1.35 + 0.1)
        d.via(-X_OUT, Y_LATCH_TOP - 0.5, "Metal2", "Metal3")
        d.hline("m2", -11.0, -X_OUT, Y_LATCH_TOP - 0.5)
        d.vline("m3", -X_RST, Y_BIAS - 1.7, Y_SINGLE + 1.35)
        d.via(-X_RST, Y_BIAS - 1.7, "Metal2", "Metal3")

    d.mirrored(half)
    d.label("m2", "outn", -10.8, Y_LATCH_TOP - 0.5)
    d.label("m2", "outp", 10.8, Y_LATCH_TOP - 0.5)
    d.hline("m2", -X_RST - 0.145, X_RST + 0.145, Y_BIAS - 1.7)
    d.label("m2", "rst", 0, Y_BIAS - 1.7)

    # flatten and keep only the port labels
    d.top.flatten(True)
    ports = {"inp", "inn", "outp", "outn", "rst", "ibias", "vdd", "vss"}
    for layer in d.layout.layer_indexes():
        shapes = d.top.shapes(layer)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text_string not in ports:
                shapes.erase(shape)
    return d


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/quantiser.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    d = build()
    d.layout.write(out)


if __name__ == "__main__":
    main()
