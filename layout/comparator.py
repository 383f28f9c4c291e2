#!/usr/bin/env python3
# ============================================================================
#  comparator.py   StrongARM comparator layout with its trim bank
# ============================================================================

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ============================================================================
#  Layers and rules (nm)
# ============================================================================

LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),
    "metal1": (8, 0),   "via1":   (19, 0),  "metal2": (10, 0),
    "via2":   (29, 0),  "metal3": (30, 0),  "nwell":  (31, 0),
    "psd":    (14, 0),  "metal5": (67, 0),  "top1":   (126, 0),
    "text1":  (8, 25),  "text2":  (10, 25),
}

STUB    = 200    # metal1 from a diffusion strip or gate contact
RISER   = 280    # long metal1 verticals
PAD     = 290    # metal around a via1 or via2
TRACK   = 300    # metal2 track width
PITCH   = 600    # metal2 track pitch
RAIL    = 800    # supply rail height
LANE    = 600    # gate lane beyond a device's outer strip
GATE    = 450    # gate contact centre beyond the active edge

# Channel tracks, top to bottom. A stub from the PMOS row and one from the
# NMOS row share an x in three places, so each pair is ordered here: the
# PMOS net lies above the NMOS net (xb over fp, qb1 over qb and q).
# Most tracks run the width of the cell, so each net of a mirrored pair has
# mirrored neighbours, and the integrating nodes lie between static trim
# lines. CLKC lies between two VSSA shields, because a clock edge on a
# neighbouring trim line reaches its node through the bank units that are on,
# which differ from one side to the other. TRIMk runs on the left only and tnk
# on the right only, so each pair shares a track.
BITS    = range(5, -1, -1)
SHIELDS = ["shield_upper", "shield_lower"]
CHANNEL = ["q1", "OUTP", "xa", "xb", "OUTN", "qb1", "tp5", "shield_upper", "CLKC", "shield_lower", "tp4",
           "q", "qb", "tp3", "fp", "fn", "tp2", "DEC", "tp1", "tp0"] + [f"tn{k}" for k in BITS]
SHARED  = {f"TRIM{k}": f"tn{k}" for k in BITS}

SWAP = {"xa": "xb", "fp": "fn", "OUTP": "OUTN", "qb": "q", "qb1": "q1", "INP": "INN"}
SWAP.update({f"tp{k}": f"tn{k}" for k in BITS})
SWAP.update({value: key for key, value in SWAP.items()})
# The right inverter of a bit takes the left one's output.
SWAP.update({f"TRIM{k}": f"tp{k}" for k in BITS})

# ============================================================================
#  Logic columns (left half; the right half mirrors them with nets swapped)
# ============================================================================

# Each device gives its name, width (um), outer and inner strip nets, gate net
# and gate contact place. The contact lies beyond the outer strip ("strip"),
# or one lane further out ("lane") where that strip also runs to the channel.
COLUMNS = [
    (("xlpp",  1.0,  "VDDA", "xa",   "xb",   "strip"), ("xlnp",  1.0,  "fp",   "xa",   "xb",   "lane")),
    (("xopp",  0.15, "VDDA", "OUTP", "xa",   "strip"), ("xopn",  0.5,  "VSSA", "OUTP", "xa",   "strip")),
    (("xqb1p", 1.0,  "VDDA", "qb1",  "OUTP", "strip"), ("xqb1n", 0.5,  "VSSA", "qb",   "OUTP", "strip")),
    (("xqb2p", 1.0,  "qb1",  "qb",   "q",    "lane"),  ("xqb2n", 0.5,  "VSSA", "qb",   "q",    "strip")),
    (("xrxa",  0.5,  "VDDA", "xa",   "CLKC", "strip"), None),
    (("xrfp",  0.5,  "VDDA", "fp",   "CLKC", "strip"), None),
    (("xdecp", 0.45, "VDDA", "DEC",  "qb",   "strip"), ("xdecn", 0.3,  "VSSA", "DEC",  "qb",   "strip")),
]
COLUMNS += [((f"xtp{k}p", 0.15, "VDDA", f"tp{k}", f"TRIM{k}", "strip"),
             (f"xtp{k}n", 0.15, "VSSA", f"tp{k}", f"TRIM{k}", "strip")) for k in BITS]
LEFT_ONLY    = {"xdecp", "xdecn"}
COLUMN_START = 2400
COLUMN_PITCH = 1710
SHIELD_END   = 500      # shield tie inside the end of the rails
# The clock risers of the PMOS row pass longer beside xb than beside xa, whose
# track lies one pitch higher. The tail switch's gate riser is placed where
# it couples more to xa by the same amount, so CLKC loads xa and xb alike.
U_TAIL_GATE  = -470

# A 0.15 um PCell device has a dogbone active 0.87 um wide instead of 0.81 um.
# Devices of a column are aligned at their inner edge, where every inner strip
# lies 0.15 um in, and gate contacts are placed 0.66 um in for all widths.
GATE_STRIP   = 660

# ============================================================================
#  Input quad and capacitors (u is the distance from the axis)
# ============================================================================

QUAD_INNER  = 600      # inner active edge of the inner quad column
QUAD_GAP    = 1200
ROW         = 2000     # active height of a quad row (one finger)
ROW_GAP     = 800
CHANNEL_GAP = 2300     # gate bar and two input tracks between a row and its dummies
U_VSS       = 6820     # ground spine beside the quad
U_INPUT     = 7800     # input gate riser
U_NODE      = 10000    # fp riser, clear of the NMOS row under xrxa and xrfp
CAP         = 2300     # MIM side, with the drawn wiring making up the node
U_CAP       = 11550    # inner MIM edge

# ============================================================================
#  Trim bank (left half, fp; the right half mirrors it on fn)
# ============================================================================

# One row of NMOS gates below the bottom rail, each weight a single gate
# given as name, width (um) and control line, as in the schematic. The
# dummy's line is VDDA on fp and VSSA on fn.
BANK = [
    ("xcp5", 5.12, "tp5"), ("xcp4", 2.56, "tp4"), ("xcp3", 1.28, "tp3"), ("xcp2", 0.64, "tp2"),
    ("xcp1", 0.31, "tp1"), ("xcp0", 0.15, "tp0"), ("xcpd", 0.15, "dummy"),
]
DUMMY      = {"left": "VDDA", "right": "VSSA"}
U_BANK     = 1200     # inner active edge of the bank row
BANK_GAP   = 400      # active space between units
U_DROP     = 16800    # first Metal3 drop from a control line to the bank
BANK_TOP   = 600      # upper gate line centre below the bottom rail


# ============================================================================
#  Drawing helpers
# ============================================================================

class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cassar_comparator")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}
        self.tracks = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layers[layer]).insert(db.Text(name, db.Trans(x, y)))

    def variant(self, pcell, **params):
        """A kit PCell as a static cell, with its geometry checked."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            proxy = self.layout.create_cell(pcell, "SG13_dev", params)
            if proxy is None:
                raise RuntimeError(f"SG13_dev has no PCell {pcell}")
            index = self.layout.convert_cell_to_static(proxy.cell_index())
            cell = self.layout.cell(index)
            cell.name = f"{pcell}_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
            self.layout.delete_cell(proxy.cell_index())
            self.variants[key] = cell
            if pcell in ("nmos", "pmos"):
                strips = self.shapes(cell, "metal1")
                contacts = self.shapes(cell, "cont")
                contacted = all(any(strip.contains(contact.center()) for contact in contacts) for strip in strips)
                if len(strips) != params["ng"] + 1 or not contacted:
                    raise RuntimeError(f"{cell.name}: the PCell drew strips without contacts")
        return self.variants[key]

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

    def place(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    # Wiring
    def via1(self, x, y):
        self.square("via1", x, y, 190)
        self.square("metal1", x, y, PAD)
        self.square("metal2", x, y, PAD)

    def via2(self, x, y):
        self.square("via2", x, y, 190)
        self.square("metal2", x, y, PAD)
        self.square("metal3", x, y, PAD)

    def drop(self, x, y1, y2, rail=False):
        """Metal3 from a Metal2 track, or a Metal1 rail, down to a Metal2 track."""
        self.via2(x, y1)
        self.via2(x, y2)
        self.box("metal3", x - TRACK // 2, y1, x + TRACK // 2, y2)
        if rail:
            # M2.d: the pad between the vias still needs 0.144 um2
            self.via1(x, y1)
            self.box("metal2", x - PAD // 2, y1 - 300, x + PAD // 2, y1 + 300)

    def poly_contact(self, x, y):
        self.square("poly", x, y, 300)
        self.square("cont", x, y, 160)
        self.square("metal1", x, y, 300)

    def vertical(self, x, y1, y2, width=STUB, layer="metal1"):
        self.box(layer, x - width // 2, y1, x + width // 2, y2)

    def track(self, key, y):
        self.tracks.setdefault(key, [y, []])

    def connect(self, key, x, via=True):
        y, points = self.tracks[key]
        points.append(x)
        if via:
            self.via1(x, y)

    def draw_tracks(self):
        for y, points in self.tracks.values():
            # M2.d: a track with one via still needs 0.144 um2
            reach = max(PAD // 2, (600 - max(points) + min(points)) // 2)
            self.box("metal2", min(points) - reach, y - TRACK // 2, max(points) + reach, y + TRACK // 2)

    def rail(self, y, x1, x2, gaps, tie):
        """A metal1 rail on y..y+RAIL with taps, cut at each gap and bridged on metal2."""
        edges = [x1] + [x for gap in sorted(gaps) for x in (gap - 450, gap + 450)] + [x2]
        for left, right in zip(edges[::2], edges[1::2]):
            self.box("metal1", left, y, right, y + RAIL)
            for x in range(left + 400, right - 1200, 2600):
                self.place(tie, db.Trans(x, y + 10))
        for gap in gaps:
            self.box("metal2", gap - 750, y + 250, gap + 750, y + 550)
            self.via1(gap - 600, y + 400)
            self.via1(gap + 600, y + 400)


class Half:
    """Drawing in u (distance from the axis) for one side, nets renamed on the right."""

    def __init__(self, drawing, side):
        self.drawing, self.side = drawing, side

    def x(self, u):
        return -u if self.side == "left" else u

    def net(self, name):
        return name if self.side == "left" else SWAP.get(name, name)

    def box(self, layer, u1, y1, u2, y2):
        self.drawing.box(layer, self.x(u1), y1, self.x(u2), y2)

    def place(self, cell, u_outer, y):
        if self.side == "left":
            self.drawing.place(cell, db.Trans(db.Trans.R0, -u_outer, y))
        else:
            self.drawing.place(cell, db.Trans(db.Trans.M90, u_outer, y))

    def device(self, cell, u_outer, y):
        """Place a device whose active starts at u_outer, inner side toward the axis."""
        self.place(cell, u_outer, y)
        to_u = lambda local: u_outer - local
        strips = [to_u(box.center().x) for box in self.drawing.shapes(cell, "metal1")]
        gates = [(to_u(box.right), to_u(box.left)) for box in self.drawing.shapes(cell, "poly")]
        active = self.drawing.shapes(cell, "activ")[0]
        return strips, gates, (y + active.bottom, y + active.top)


# ============================================================================
#  Cell
# ============================================================================

def build(path):
    drawing = Layout()
    halves = [Half(drawing, "left"), Half(drawing, "right")]
    ptap = drawing.variant("ptap1", w="0.78u", l="0.78u")
    # NBL.a: the nBuLay that ntap1 draws must be 1 um wide.
    ntap = drawing.variant("ntap1", w="1u", l="0.78u")

    # Vertical plan
    y_bottom_rail = 0
    dummy_low     = y_bottom_rail + RAIL + 1000
    row2          = dummy_low + ROW + CHANNEL_GAP
    row1          = row2 + ROW + ROW_GAP
    dummy_high    = row1 + ROW + CHANNEL_GAP
    y_nmos_rail   = dummy_high + ROW + 1000
    y_nmos        = y_nmos_rail + RAIL + 700
    y_fn_track    = y_nmos + 2100
    y_pmos_top    = y_fn_track + (len(CHANNEL) - 1) * PITCH + 2050
    y_vdd_rail    = y_pmos_top + 700

    for index, name in enumerate(reversed(CHANNEL)):
        drawing.track(name, y_fn_track + index * PITCH)
    for name, partner in SHARED.items():
        drawing.track(name, drawing.tracks[partner][0])
    # fp lies next to the tail track in one row and fn in the other
    for row, base, sense, order in (("row1", row1, 1, ("fp", "fn")), ("row2", row2 + ROW, -1, ("fn", "fp"))):
        for offset, name in zip((350, 1000, 1650), ("tail",) + order):
            drawing.track((row, name), base + sense * offset)
    for row, edge, sense in (("row1", row1 + ROW, 1), ("row2", row2, -1)):
        drawing.track((row, "INP"), edge + sense * 1050)
        drawing.track((row, "INN"), edge + sense * 1650)

    # ------------------------------------------------------------------------
    # Logic rows and channel
    # ------------------------------------------------------------------------

    u_last = COLUMN_START + (len(COLUMNS) - 1) * COLUMN_PITCH + 1300 + 2 * SHIELD_END
    for half in halves:
        for index, pair in enumerate(COLUMNS):
            u_inner = COLUMN_START + index * COLUMN_PITCH
            for spec, kind in zip(pair, ("pmos", "nmos")):
                if spec is None or (half.side == "right" and spec[0] in LEFT_ONLY):
                    continue
                name, width, outer, inner, gate, lane = spec
                cell = drawing.variant(kind, w=f"{width}u", l="0.13u", ng=1)
                size = drawing.shapes(cell, "activ")[0].width()
                sense = -1 if kind == "pmos" else 1
                y = y_pmos_top - drawing.shapes(cell, "activ")[0].top if kind == "pmos" else y_nmos
                (u_out, u_in), gates, (bottom, top) = half.device(cell, u_inner + size, y)
                middle = (bottom + top) // 2
                edge = bottom if kind == "pmos" else top
                rail = y_vdd_rail if kind == "pmos" else y_nmos_rail + RAIL

                # source and drain
                for u, net in ((u_out, outer), (u_in, inner)):
                    if net in ("VDDA", "VSSA"):
                        drawing.vertical(half.x(u), middle, rail)
                    else:
                        y_track = drawing.tracks[half.net(net)][0]
                        drawing.vertical(half.x(u), middle, y_track)
                        drawing.connect(half.net(net), half.x(u))

                # gate contact beyond the channel-side edge
                u_gate = u_inner + GATE_STRIP + (LANE if lane == "lane" else 0)
                y_gate = edge + sense * GATE
                g_in, g_out = gates[0]
                half.box("poly", g_in, edge, g_out, y_gate)
                half.box("poly", g_in, y_gate - 150, u_gate, y_gate + 150)
                drawing.poly_contact(half.x(u_gate), y_gate)
                drawing.vertical(half.x(u_gate), y_gate, drawing.tracks[half.net(gate)][0])
                drawing.connect(half.net(gate), half.x(u_gate))

    # tail switch with its drain strip on the axis
    switch = drawing.variant("nmos", w="0.15u", l="1u", ng=1)
    source, drain = (box.center().x for box in drawing.shapes(switch, "metal1"))
    poly, active = drawing.shapes(switch, "poly")[0], drawing.shapes(switch, "activ")[0]
    drawing.place(switch, db.Trans(-drain, y_nmos))
    middle, y_gate = y_nmos + active.center().y, y_nmos + active.top + GATE
    drawing.vertical(source - drain, middle, y_nmos_rail + RAIL)
    drawing.box("poly", poly.left - drain, y_nmos + active.top, poly.right - drain, y_gate + 150)
    drawing.poly_contact(poly.right - drain - 150, y_gate)
    drawing.box("metal1", poly.right - drain - 150, y_gate - 150, U_TAIL_GATE, y_gate + 150)
    drawing.vertical(U_TAIL_GATE, y_gate, drawing.tracks["CLKC"][0])
    drawing.connect("CLKC", U_TAIL_GATE)
    drawing.vertical(0, drawing.tracks[("row2", "tail")][0], middle, RISER)
    drawing.connect(("row1", "tail"), 0)
    drawing.connect(("row2", "tail"), 0)

    # clock shields, tied to the NMOS rail beyond the last column
    for key in SHIELDS:
        for half in halves:
            drawing.vertical(half.x(u_last - SHIELD_END), y_nmos_rail + RAIL // 2, drawing.tracks[key][0])
            drawing.connect(key, half.x(u_last - SHIELD_END))

    # supplies and wells
    drawing.rail(y_nmos_rail, -u_last, u_last, [-U_NODE, 0, U_NODE], ptap)
    drawing.box("metal1", -u_last, y_vdd_rail, u_last, y_vdd_rail + RAIL)
    for x in range(-u_last + 300, u_last - 1000, 2400):
        drawing.place(ntap, db.Trans(x, y_vdd_rail + 10))

    # The deck grows its own nBuLay 1 um inside a wide well. The well reaches
    # 1.3 um past every ntap1 so that the nBuLay of each tap lies in it.
    pmos_bottom = y_pmos_top - 1000
    drawing.box("nwell", -u_last - 1300, pmos_bottom - 1000, u_last + 1300, y_vdd_rail + RAIL + 1300)
    drawing.box("psd", -u_last, pmos_bottom - 800, u_last, y_pmos_top + 300)

    # ------------------------------------------------------------------------
    # Input quad, dummies and integrating capacitors
    # ------------------------------------------------------------------------

    half_pair = drawing.variant("nmos", w="4u", l="0.5u", ng=2)
    size = drawing.shapes(half_pair, "activ")[0].width()
    columns = [QUAD_INNER, QUAD_INNER + size + QUAD_GAP]
    poly_shapes = sorted(drawing.shapes(half_pair, "poly"), key=lambda box: -box.left)

    def quad_device(half, u_inner, y, sense):
        """One half device, its two gates joined by a bar beyond the edge that sense faces."""
        strips, gates, (bottom, top) = half.device(half_pair, u_inner + size, y)
        edge = top if sense > 0 else bottom
        y_gate = edge + sense * GATE
        for g_in, g_out in gates:
            half.box("poly", g_in, edge, g_out, y_gate)
        half.box("poly", min(g[0] for g in gates), y_gate - 150, max(g[1] for g in gates), y_gate + 150)
        drawing.poly_contact(half.x(strips[1]), y_gate)
        return strips, edge, y_gate

    for half in halves:
        rows = [(row1, 1, "row1", "INP", "fp"), (row2, -1, "row2", "INN", "fn")]
        for y, sense, row, gate, drain in rows:
            strips, edge, y_gate = quad_device(half, columns[0], y, sense)
            drawing.vertical(half.x(strips[1]), y_gate, drawing.tracks[(row, half.net(gate))][0])
            drawing.connect((row, half.net(gate)), half.x(strips[1]))
            drawing.connect((row, half.net(drain)), half.x(strips[1]))
            drawing.connect((row, "tail"), half.x(strips[0]))
            drawing.connect((row, "tail"), half.x(strips[2]))

            # side dummy tied to the ground spine
            strips, edge, y_gate = quad_device(half, columns[1], y, sense)
            half.box("metal1", columns[1], edge - sense * 200, U_VSS, y_gate + sense * 250)

        # Poly of the rows above and below
        # The rows keep the gate pattern of the quad's neighbours but carry no
        # active, so they extract to no device.
        for y, sense in ((dummy_high, 1), (dummy_low, -1)):
            for u_inner in columns:
                gates = [(u_inner + size - box.right, u_inner + size - box.left) for box in poly_shapes]
                y_gate = y + (ROW if sense > 0 else 0) + sense * GATE
                for (g_in, g_out), box in zip(gates, poly_shapes):
                    half.box("poly", g_in, y + box.bottom, g_out, y + box.top)
                    half.box("poly", g_in, y + (ROW if sense > 0 else 0), g_out, y_gate)
                half.box("poly", gates[0][0], y_gate - 150, gates[-1][1], y_gate + 150)

        # ground spine, gate riser and node riser
        half.box("metal1", U_VSS - 200, y_bottom_rail, U_VSS + 200, y_nmos_rail + RAIL)
        low, high = drawing.tracks[("row2", half.net("INP"))][0], drawing.tracks[("row1", half.net("INP"))][0]
        drawing.vertical(half.x(U_INPUT), low, high, RISER)
        drawing.connect(("row1", half.net("INP")), half.x(U_INPUT))
        drawing.connect(("row2", half.net("INP")), half.x(U_INPUT))
        drawing.text("text1", half.net("INP"), half.x(U_INPUT), (low + high) // 2)

        node = half.net("fp")
        drawing.vertical(half.x(U_NODE), y_bottom_rail - BANK_TOP, drawing.tracks[node][0], RISER)
        for key in (("row1", node), ("row2", node), node):
            drawing.connect(key, half.x(U_NODE))

        # capacitor: top plate to the node riser, bottom plate to the bottom rail
        cap = drawing.variant("cmim", w=f"{CAP / 1000:g}u", l=f"{CAP / 1000:g}u")
        y_cap = (row1 + row2 + ROW) // 2 - CAP // 2
        half.place(cap, U_CAP + CAP, y_cap)
        stack_top = drawing.variant("via_stack", b_layer="Metal1", t_layer="TopMetal1")
        stack_bottom = drawing.variant("via_stack", b_layer="Metal1", t_layer="Metal5")
        drawing.place(stack_top, db.Trans(half.x(U_NODE), y_cap + CAP // 2))
        # The PCell insets its TopMetal1 from the MIM edge below 5 um, so the
        # strap covers the whole MIM, 20 nm past its edge as a 5 um one does.
        half.box("top1", U_NODE - 820, y_cap - 20, U_CAP + CAP + 20, y_cap + CAP + 20)
        u_tie = U_CAP + CAP // 2
        drawing.place(stack_bottom, db.Trans(half.x(u_tie), y_bottom_rail + RAIL // 2))
        half.box("metal5", u_tie - 350, y_bottom_rail + RAIL // 2, u_tie + 350, y_cap)

    # ------------------------------------------------------------------------
    # Trim bank
    # ------------------------------------------------------------------------

    # The row hangs below a Metal1 gate line and runs both strips of a unit
    # down to the unit's own track. The fp riser meets the gate line through a
    # gap in the bottom rail. Each unit's line comes down on Metal3, from the
    # channel or from a rail.
    y_gate = y_bottom_rail - BANK_TOP
    y_top = y_gate - GATE
    y_track = y_top - int(max(width for _, width, _ in BANK) * 1000) - 900
    rails = {"VDDA": y_vdd_rail + RAIL // 2, "VSSA": y_bottom_rail + RAIL // 2}

    u_bank = 0
    for half in halves:
        u_drop, u = U_DROP, U_BANK
        for offset, (name, width, line) in enumerate(BANK):
            net = DUMMY[half.side] if line == "dummy" else half.net(line)
            key = ("bank", net)
            drawing.track(key, y_track - offset * PITCH)
            cell = drawing.variant("nmos", w=f"{width:g}u", l="0.45u", ng=1)
            active = drawing.shapes(cell, "activ")[0]
            strips, gates, (bottom, top) = half.device(cell, u + active.width(), y_top - active.top)
            for g_in, g_out in gates:
                half.box("poly", g_in, top, g_out, y_gate + 150)
                drawing.poly_contact(half.x((g_in + g_out) // 2), y_gate)
            for strip in strips:
                drawing.vertical(half.x(strip), (bottom + top) // 2, drawing.tracks[key][0])
                drawing.connect(key, half.x(strip))

            x = half.x(u_drop)
            drawing.connect(key, x, via=False)
            if line == "dummy":
                drawing.drop(x, rails[net], drawing.tracks[key][0], rail=True)
            else:
                drawing.connect(half.net(line), x, via=False)
                drawing.drop(x, drawing.tracks[half.net(line)][0], drawing.tracks[key][0])
            u_drop += PITCH
            u += active.width() + BANK_GAP
        half.box("metal1", U_BANK, y_gate - 150, max(u - BANK_GAP, U_NODE + RISER // 2), y_gate + 150)
        u_bank = max(u_bank, u)

    u_rail = max(U_CAP + CAP, u_bank, U_DROP + (len(BANK) - 1) * PITCH) + 700
    drawing.rail(y_bottom_rail, -u_rail, u_rail, [-U_NODE, U_NODE], ptap)
    drawing.draw_tracks()

    # ------------------------------------------------------------------------
    # Port labels
    # ------------------------------------------------------------------------

    for name in ["CLKC", "OUTP", "OUTN", "DEC"] + [f"TRIM{k}" for k in BITS]:
        y, points = drawing.tracks[name]
        drawing.text("text2", name, points[0], y)
    drawing.text("text1", "VDDA", 0, y_vdd_rail + RAIL // 2)
    drawing.text("text1", "VSSA", -3000, y_nmos_rail + RAIL // 2)

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(path, options)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: comparator.py OUT.gds")
    build(sys.argv[1])
