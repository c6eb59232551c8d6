# ==============================================================================
# cim_column.py
# Draws the cim_column cell array for SG13G2
# ==============================================================================
# Run as: klayout -zz -r layout/cim_column.py -rd out=build/layout/cim_column.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.

import klayout.db as db

try:
    OUT = out  # noqa: F821  (set by klayout -rd out=...)
except NameError:
    OUT = "build/layout/cim_column.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
PIN_LAYERS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67,
              "topmetal1": 126, "topmetal2": 134}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
ROWS        = 16
ROW_PITCH   = 4.8        # one cell row and one row of unit capacitors
COL_PITCH   = 4.2        # TopMetal1 plates 2.52 wide keep 1.68 apart
UNIT        = 2.5        # Cu, 2.5 um square
MIM_Y       = 1.15       # MIM bottom edge above the row's base
ARRAY_X     = 10.5       # MIM left edge of slot 0
COLUMNS     = 6        # of units
# Columns are drawn in slot order: the three SL columns side by side, a gap of
# two and a half column pitches, then the three REF columns. Alternating SL and
# REF straps coupled 37 fF between the two lines, which counts twice against
# the sum-line step; the gap leaves 0.8 fF, where a VSS strap in it would load
# SL by 4.5 fF.
SLOT        = {1: 0, 3: 1, 5: 2, 0: 4.5, 2: 5.5, 4: 6.5}
SL_COLUMNS   = (1, 3, 5)
REF_COLUMNS  = (0, 2, 4)
CELL_COLUMN = 1
VIA4_Y      = 1.8        # bottom-plate via above the MIM's bottom edge
LINE_PITCH  = 0.42       # Metal4 lines under a column, signal and VSS alternating
FIRST_LINE  = -0.45      # first line from the MIM's left edge
LINES       = 10
BOTTOM      = -5.3       # end of the Metal4 lines below the array
GAP_SHIELD  = 0.6        # Metal5 shield between two rows of plates

# Device origins in a row (x of each PCell, y of its active's bottom edge)
X_AQ, X_PDQ, X_PDQB, X_AQB, X_PD, X_TGN = 1.0, 2.1, 3.45, 4.5, 5.6, 6.7
X_PUQ  = X_PDQ - 0.115   # gates aligned with the NMOS below
X_PUQB = X_PDQB - 0.115
X_TGP  = X_PD + 0.03
Y_N, Y_P, Y_TGP = 1.05, 3.2, 3.0

# Horizontal lines inside a row
VSS_RAIL = (0.0, 0.26)
VDD_RAIL = (4.2, 4.46)
WWL_Y    = (0.55, 0.75)   # Metal2
QB_Y     = (1.75, 1.95)   # Metal2
Q_Y      = (2.35, 2.55)   # Metal2
BP_Y     = (2.85, 3.05)   # Metal3 and Metal4
ACTL_Y   = (3.55, 3.75)   # Metal2
VDD_X    = (8.0, 8.5)     # Metal4 supply lines through every row
VSS_X    = (8.8, 9.3)
STRIP_END = 9.5

def line_x(index):
    return FIRST_LINE + LINE_PITCH * index


ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("cim_column")
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y, x1, y1, x2, y2):
    number = PIN_LAYERS[name]
    pin = ly.layer(number, 2)
    top.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    top.shapes(ly.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"PCell {name} not found; is KLAYOUT_PATH set to the kit?")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
# Each cut is 0.19 um; the metal below and above gets 0.05 um endcaps on two
# sides, so every landing is drawn 0.29 um square unless a line already runs
# through it.
def via(cut, lower, upper, x, y, lower_pad=True, upper_pad=True):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if lower_pad:
        box(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    if upper_pad:
        box(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y):
    """Metal1 up to a Metal4 line; the lone Metal2 and Metal3 pads are 0.38 um square for their area."""
    for cut in ("via1", "via2", "via3"):
        box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    for metal in ("metal2", "metal3"):
        box(metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def gate_contact(x_gate, y_low, y_high, x_pad):
    """Poly pad 0.30 um tall between y_low and y_high, centred on x_pad, joined to the gate."""
    left = min(x_gate - 0.065, x_pad - 0.15)
    right = max(x_gate + 0.065, x_pad + 0.15)
    box("gatpoly", left, y_low, right, y_high)
    middle = (y_low + y_high) / 2
    box("cont", x_pad - 0.08, middle - 0.08, x_pad + 0.08, middle + 0.08)
    box("metal1", x_pad - 0.155, middle - 0.155, x_pad + 0.155, middle + 0.155)
    return middle


# ------------------------------------------------------------------------------
# Cell row
# ------------------------------------------------------------------------------
# A dummy row ties every port of its cell (WWL, BL, BLB, ACTL, SL, VDD) to VSS,
# as the schematic's dummy rows do.
def cell_row(y0, dummy):
    def Y(value):
        return y0 + value

    # devices
    pcell("nmos", X_AQ,   Y(Y_N), w="0.3u",  l="0.13u", ng="1")
    pcell("nmos", X_PDQ,  Y(Y_N), w="0.3u",  l="0.13u", ng="1")
    pcell("nmos", X_PDQB, Y(Y_N), w="0.3u",  l="0.13u", ng="1")
    pcell("nmos", X_AQB,  Y(Y_N), w="0.3u",  l="0.13u", ng="1")
    pcell("nmos", X_PD,   Y(Y_N), w="0.15u", l="0.13u", ng="1")
    pcell("nmos", X_TGN,  Y(Y_N), w="0.3u",  l="0.13u", ng="1")
    pcell("pmos", X_PUQ,  Y(Y_P), w="0.15u", l="0.3u",  ng="1")
    pcell("pmos", X_PUQB, Y(Y_P), w="0.15u", l="0.3u",  ng="1")
    pcell("pmos", X_TGP,  Y(Y_TGP), w="0.76u", l="0.13u", ng="1")
    box("nwell", 1.6, Y(2.69), 9.04, Y(4.54))

    # taps and rails
    pcell("ptap1", 0.0, Y(0.0), w="0.78u", l="0.78u")
    pcell("ntap1", 7.8, Y(3.3), w="1u", l="1u")
    box("metal1", 0.0, Y(VSS_RAIL[0]), STRIP_END, Y(VSS_RAIL[1]))
    box("metal1", 1.6, Y(VDD_RAIL[0]), 9.2, Y(VDD_RAIL[1]))

    # sources on VSS and VDD
    for x in (X_PDQ + 0.58, X_PDQB + 0.07, X_PD + 0.07):
        box("metal1", x, Y(VSS_RAIL[1] - 0.05), x + 0.16, Y(Y_N + 0.2))
    for x in (X_PUQ + 0.81, X_PUQB + 0.07):
        box("metal1", x, Y(Y_P + 0.1), x + 0.16, Y(VDD_RAIL[0] + 0.05))

    # q: XAQ drain, XPDQ and XPUQ drains, gates of XPDQB, XPUQB and XTGN
    box("metal1", X_AQ + 0.58, Y(Y_N + 0.02), X_PDQ + 0.23, Y(Y_N + 0.28))
    box("metal1", X_PDQ - 0.045, Y(Y_N + 0.2), X_PDQ + 0.23, Y(Y_P + 0.1))
    # qb: XPDQB and XPUQB drains, XAQB, gates of XPDQ, XPUQ, XPD and XTGP
    box("metal1", X_PDQB + 0.58, Y(Y_N + 0.02), X_AQB + 0.23, Y(Y_N + 0.28))
    box("metal1", X_PDQB + 0.58, Y(Y_N + 0.2), X_PDQB + 0.855, Y(Y_P + 0.1))
    # bp: XPD, XTGN and XTGP
    box("metal1", X_PD + 0.64, Y(Y_N + 0.02), X_TGN + 0.23, Y(Y_N + 0.28))
    box("metal1", X_PD + 0.61, Y(Y_N + 0.2), X_PD + 0.80, Y(Y_TGP + 0.1))

    # gates joined through the middle band, contacts offset from the drain lines
    box("gatpoly", X_PDQ + 0.34, Y(1.4), X_PDQ + 0.47, Y(3.2))
    box("gatpoly", X_PDQB + 0.34, Y(1.4), X_PDQB + 0.47, Y(3.2))
    box("gatpoly", X_PD + 0.37, Y(1.4), X_PD + 0.50, Y(2.9))
    box("gatpoly", X_TGN + 0.34, Y(1.4), X_TGN + 0.47, Y(2.35))
    qb_gate1 = gate_contact(X_PDQ + 0.405, Y(1.70), Y(2.00), X_PDQ + 0.605)
    q_gate2 = gate_contact(X_PDQB + 0.405, Y(2.30), Y(2.60), X_PDQB + 0.205)
    qb_gate3 = gate_contact(X_PD + 0.435, Y(1.70), Y(2.00), X_PD + 0.235)
    q_gate4 = gate_contact(X_TGN + 0.405, Y(2.30), Y(2.60), X_TGN + 0.155)

    # word line gates below the access devices
    box("gatpoly", X_AQ + 0.34, Y(0.5), X_AQ + 0.47, Y(0.9))
    box("gatpoly", X_AQB + 0.34, Y(0.5), X_AQB + 0.47, Y(0.9))
    wwl1 = gate_contact(X_AQ + 0.405, Y(0.50), Y(0.80), X_AQ + 0.405)
    wwl2 = gate_contact(X_AQB + 0.405, Y(0.50), Y(0.80), X_AQB + 0.405)

    # Metal2 links
    for x, y in ((X_PDQ + 0.605, qb_gate1), (X_PDQB + 0.715, qb_gate1), (X_PD + 0.235, qb_gate3),
                 (X_PDQ + 0.09, Y(2.45)), (X_PDQB + 0.205, q_gate2), (X_TGN + 0.155, q_gate4)):
        via("via1", "metal1", "metal2", x, y, lower_pad=False, upper_pad=False)
    box("metal2", X_PDQ + 0.46, Y(QB_Y[0]), X_PD + 0.38, Y(QB_Y[1]))
    box("metal2", X_PDQ - 0.06, Y(Q_Y[0]), X_TGN + 0.30, Y(Q_Y[1]))

    # word line
    via("via1", "metal1", "metal2", X_AQ + 0.405, wwl1, lower_pad=False, upper_pad=False)
    via("via1", "metal1", "metal2", X_AQB + 0.405, wwl2, lower_pad=False, upper_pad=False)
    wwl_end = X_AQB + 0.81 if dummy else X_AQB + 0.55
    box("metal2", 0.0, Y(WWL_Y[0]), wwl_end, Y(WWL_Y[1]))

    # activation line: XTGP source in the PMOS band, XTGN drain through a Metal2 riser
    box("metal1", X_TGP + 0.045, Y(3.505), X_TGP + 0.255, Y(3.795))
    via("via1", "metal1", "metal2", X_TGP + 0.15, Y(3.65), lower_pad=False, upper_pad=False)
    box("metal1", X_TGN + 0.545, Y(Y_N - 0.05), X_TGN + 0.775, Y(Y_N + 0.35))
    via("via1", "metal1", "metal2", X_TGN + 0.66, Y(1.2), lower_pad=False, upper_pad=False)
    riser_low = -0.02 if dummy else 1.055
    box("metal2", X_TGN + 0.56, Y(riser_low), X_TGN + 0.76, Y(ACTL_Y[1]))
    box("metal2", 0.0, Y(ACTL_Y[0]), X_TGN + 0.76, Y(ACTL_Y[1]))

    # bit lines: landings on the access devices' outer terminals
    for x in (X_AQ + 0.15, X_AQB + 0.66):
        box("metal1", x - 0.115, Y(Y_N - 0.05), x + 0.115, Y(Y_N + 0.35))
        box("via1", x - 0.095, Y(1.105), x + 0.095, Y(1.295))
        box("metal2", x - 0.155, Y(0.965), x + 0.155, Y(1.445))
        if dummy:
            box("metal2", x - 0.1, Y(WWL_Y[0]), x + 0.1, Y(1.345))
        else:
            box("via2", x - 0.095, Y(1.105), x + 0.095, Y(1.295))

    # bottom plate up to Metal3 and across to the array
    box("metal1", X_PD + 0.60, Y(2.805), X_PD + 0.81, Y(3.095))
    for cut in ("via1", "via2"):
        box(cut, X_PD + 0.61, Y(2.855), X_PD + 0.80, Y(3.045))
    box("metal2", X_PD + 0.455, Y(2.805), X_PD + 0.955, Y(3.095))
    # under the replica column on Metal3, up to the cell's own unit
    x = column_x(CELL_COLUMN) + line_x(0)
    box("metal3", X_PD + 0.56, Y(BP_Y[0]), x + 0.15, Y(BP_Y[1]))
    box("via3", x - 0.095, Y(2.855), x + 0.095, Y(3.045))
    box("metal4", x - 0.1, Y(2.57), x + 0.1, Y(3.33))

    # supplies
    stack(sum(VSS_X) / 2, Y(0.13))
    stack(sum(VSS_X if dummy else VDD_X) / 2, Y(4.33))
    if dummy:
        # word line, bit lines and activation line on VSS
        box("metal2", 0.245, Y(0.29), 0.535, Y(WWL_Y[1]))
        via("via1", "metal1", "metal2", 0.39, Y(0.39), lower_pad=False, upper_pad=False)
        via("via1", "metal1", "metal2", X_TGN + 0.66, Y(0.13), lower_pad=False, upper_pad=False)


# ------------------------------------------------------------------------------
# Unit capacitor array
# ------------------------------------------------------------------------------
# Columns alternate REF, SL, REF, SL, REF, SL and a last REF strap: the replica
# cells (RPC), the cells, replica DAC units (RPD), DAC A, replica DAC units and
# the replica half unit, DAC B with the half unit. Every SL unit so has a REF
# strap on each side, and a moving bottom plate couples to REF alike in cells and
# DAC. The DAC's rows pair up point symmetrically, (DAC A, row r) with (DAC B,
# row 15 - r), so every binary group has its centroid at the middle of the two
# columns and a linear gradient cancels.
PAIRS = {0: ("DB0", "HMID")}
for r in (1, 3, 5, 7, 10, 12, 14, 15):
    PAIRS[r] = ("DB4", "DB4")
for r in (2, 6, 9, 13):
    PAIRS[r] = ("DB3", "DB3")
for r in (4, 11):
    PAIRS[r] = ("DB2", "DB2")
PAIRS[8] = ("DB1", "DB1")

# Metal4 lines under each column alternate signal and VSS, so every bottom-plate
# net has a VSS line on each side. A DAC net on a bare neighbour moves it through
# tens of fF and slows both. The even lines that reach a plate lie within its
# Metal5; HMID shares a line with DB1 above DB1's last unit.
TRACKS = {
    0: {"RPC": 0},
    1: {},
    2: {"RPD": 0},
    3: {"DB4": 0, "DB3": 2, "DB1": 4, "DB2": 6, "DB0": 8},
    4: {"RPD": 0, "HMIDR": 4},
    5: {"DB4": 0, "DB3": 2, "DB1": 4, "HMID": 4, "DB2": 6, "DBH": 8},
}
VSS_LINES   = (1, 3, 5, 7, 9)
VSS_VIAS    = (1, 3, 5, 7)   # the last line lies between two columns' Metal5
BUSES       = [("VSS", -1.0), ("DB4", -1.45), ("VSS", -1.9), ("DB3", -2.35), ("VSS", -2.8),
               ("DB2", -3.25), ("VSS", -3.7), ("DB1", -4.15), ("VSS", -4.6), ("RPD", -5.05)]


def line_of(column, net):
    if net == "VSS":
        return VSS_LINES[1]
    return 0 if column == CELL_COLUMN else TRACKS[column][net]


def unit_plan():
    """(column, row) -> (top net, bottom net) for every array slot."""
    plan = {}
    for column in range(COLUMNS):
        plan[(column, 0)] = ("VSS", "VSS")
        plan[(column, ROWS + 1)] = ("VSS", "VSS")
    plan[(CELL_COLUMN, 0)] = ("VSS", "dummy bp")
    plan[(CELL_COLUMN, ROWS + 1)] = ("VSS", "dummy bp")
    for row in range(1, ROWS + 1):
        plan[(0, row)] = ("REF", "RPC")
        plan[(CELL_COLUMN, row)] = ("SL", f"bp{row - 1}")
        plan[(2, row)] = ("REF", "RPD")
        plan[(4, row)] = ("REF", "RPD")
    for r, (net_a, net_b) in PAIRS.items():
        plan[(3, r + 1)] = ("SL", net_a)
        plan[(5, ROWS - r)] = ("SL", net_b)
    plan[(5, ROWS + 1)] = ("HMID", "DBH")
    plan[(4, 1)] = ("REF", "HMIDR")
    plan[(4, 0)] = ("HMIDR", "RPD")
    return plan


def column_x(column):
    return ARRAY_X + COL_PITCH * SLOT[column]


def unit(column, row, top_net, bottom_net):
    x, y = column_x(column), row * ROW_PITCH + MIM_Y
    pcell("cmim", x, y, w="2.5u", l="2.5u")
    via("via4", "metal4", "metal5", x + line_x(line_of(column, bottom_net)), y + VIA4_Y,
        lower_pad=False, upper_pad=False)
    outward = -1 if row == 0 else 1

    # top plate on VSS through its own bottom plate, past the array's edge
    if top_net == bottom_net == "VSS":
        edge = y if outward < 0 else y + UNIT
        box("metal5", x - 0.6, edge, x + UNIT + 0.6, edge + outward * 1.25)
        tv = edge + outward * 0.68
        box("topvia1", x + 1.04, tv - 0.21, x + 1.46, tv + 0.21)
        box("topmetal1", x - 0.01, edge, x + UNIT + 0.01, tv + outward * 0.63)

    # half-unit midpoint and the dummy cells' top plates: a Metal5 island beyond the array
    if top_net != bottom_net and top_net not in ("SL", "REF"):
        edge = y if outward < 0 else y + UNIT
        near, far = edge + outward * 0.84, edge + outward * 1.56
        track_x = x + line_x(line_of(column, top_net))
        box("metal5", min(x + 0.75, track_x - 0.25), near, max(x + 1.75, track_x + 0.25), far)
        tv = (near + far) / 2
        box("topvia1", x + 1.04, tv - 0.21, x + 1.46, tv + 0.21)
        box("topmetal1", x - 0.01, edge, x + UNIT + 0.01, tv + outward * 0.63)
        via("via4", "metal4", "metal5", track_x, tv, lower_pad=False, upper_pad=False)


def array():
    plan = unit_plan()
    for (column, row), (top_net, bottom_net) in sorted(plan.items()):
        unit(column, row, top_net, bottom_net)

    # reach of each bottom-plate line
    reach = {}
    for (column, row), (top_net, bottom_net) in plan.items():
        for net in (bottom_net, top_net):
            if net in TRACKS[column]:
                y = row * ROW_PITCH + MIM_Y + VIA4_Y
                if net == top_net != bottom_net and top_net not in ("SL", "REF"):
                    y = row * ROW_PITCH + MIM_Y + (UNIT + 1.2 if row else -1.2)
                low, high = reach.get((column, net), (y, y))
                reach[(column, net)] = (min(low, y), max(high, y))

    # Beside a half-unit midpoint the lines carry the lower unit's plate net
    # instead of VSS. Capacitance from the midpoint to VSS shrinks the half
    # unit's charge, while the same capacitance to the lower plate restores it.
    def vss_spans(column, index):
        spans = [(BOTTOM - 0.15, (ROWS + 1) * ROW_PITCH + MIM_Y + UNIT + 1.35)]
        for net in ("HMID", "HMIDR"):
            if (column, net) in reach and abs(TRACKS[column][net] - index) == 1:
                low, high = reach[(column, net)]
                low, high = low - 0.45, high + 0.45
                spans = [piece for start, end in spans
                         for piece in ((start, min(end, low)), (max(start, high), end)) if piece[1] - piece[0] > 1.0]
        return spans

    # Metal5 shields on VSS across the gaps between rows of the REF columns.
    # Without them the bottom-plate tracks see the REF straps through the gaps,
    # and a DAC step moves REF. The SL columns go without: there a shield would
    # load SL by 4 fF, while the DAC lines see SL in their own columns anyway.
    for column in REF_COLUMNS:
        x = column_x(column)
        for row in range(ROWS + 1):
            y = row * ROW_PITCH + MIM_Y + UNIT + 0.6 + 0.25
            box("metal5", x - 0.6, y, x + UNIT + 0.6, y + GAP_SHIELD)
            for index in VSS_VIAS:
                middle = y + GAP_SHIELD / 2
                if any(start + 0.2 < middle < end - 0.2 for start, end in vss_spans(column, index)):
                    via("via4", "metal4", "metal5", x + line_x(index), middle, lower_pad=False, upper_pad=False)

    # top-plate straps down each column over rows 1 to 16
    # Between two rows the SL and REF straps narrow to TopMetal1's least width,
    # 1.64 um, over the VSS gap shields, which they would otherwise load.
    for column in range(COLUMNS):
        x = column_x(column)
        box("topmetal1", x + 0.43, ROW_PITCH + MIM_Y, x + 2.07, ROWS * ROW_PITCH + MIM_Y + UNIT)

    # SL and REF joined across columns on TopMetal2
    for net, row, columns in (("SL", ROWS, SL_COLUMNS), ("REF", 1, REF_COLUMNS)):
        y = row * ROW_PITCH + MIM_Y + 1.25
        for column in columns:
            x = column_x(column) + 1.25
            box("topvia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        left = min(column_x(column) for column in columns) + 0.25
        right = max(column_x(column) for column in columns) + 2.25
        box("topmetal2", left, y - 1.0, right, y + 1.0)
        label("topmetal2", net, left + 1.0, y, left, y - 1.0, left + 2.0, y + 1.0)

    for (column, net), (low, high) in reach.items():
        x = column_x(column) + line_x(TRACKS[column][net])
        if net not in ("HMID", "HMIDR"):
            low = BOTTOM
        box("metal4", x - 0.1, low - 0.15, x + 0.1, high + 0.15)

    # midpoint lines flanked by the lower plate's net
    for (column, row), (top_net, bottom_net) in plan.items():
        if top_net in ("HMID", "HMIDR"):
            low, high = reach[(column, top_net)]
            for index in (TRACKS[column][top_net] - 1, TRACKS[column][top_net] + 1):
                x = column_x(column) + line_x(index)
                box("metal4", x - 0.1, low - 0.15, x + 0.1, high + 0.15)
                via("via4", "metal4", "metal5", x, row * ROW_PITCH + MIM_Y + VIA4_Y, lower_pad=False, upper_pad=False)

    # VSS lines between them, over the whole height of every line
    for column in TRACKS:
        for index in VSS_LINES:
            x = column_x(column) + line_x(index)
            for start, end in vss_spans(column, index):
                box("metal4", x - 0.1, start, x + 0.1, end)

    # nets used twice joined on Metal2 below the array, VSS between them;
    # Metal2 keeps the buses two levels from the Metal4 lines that cross them
    for net, y in BUSES:
        if net == "VSS":
            xs = [column_x(column) + line_x(index) for column in TRACKS for index in VSS_LINES]
            if y == BUSES[0][1]:
                xs.append(sum(VSS_X) / 2)
        else:
            xs = [column_x(column) + line_x(TRACKS[column][net]) for column in TRACKS if net in TRACKS[column]]
        for x in xs:
            box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if net != "VSS":
                # 0.2 um wide, so that the pads under neighbouring lines keep
                # 0.21 um apart; 0.72 um tall for Metal3's least area
                box("metal3", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            elif x == sum(VSS_X) / 2:
                box("metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        box("metal2", min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)

    # one Metal3 strip under each VSS line joins its vias to every VSS bus
    vss_buses = [y for net, y in BUSES if net == "VSS"]
    for column in TRACKS:
        for index in VSS_LINES:
            x = column_x(column) + line_x(index)
            box("metal3", x - 0.1, min(vss_buses) - 0.145, x + 0.1, max(vss_buses) + 0.145)

    # port labels on the track ends
    ends = {"DB4": 3, "DB3": 3, "DB2": 3, "DB1": 3, "DB0": 3, "DBH": 5, "RPC": 0, "RPD": 2}
    for net, column in ends.items():
        x = column_x(column) + line_x(TRACKS[column][net])
        label("metal4", net, x, BOTTOM + 0.1, x - 0.1, BOTTOM, x + 0.1, BOTTOM + 0.2)
    for net, column, row in (("HMID", 5, ROWS + 1), ("HMIDR", 4, 0)):
        x = column_x(column) + 1.25
        y = row * ROW_PITCH + MIM_Y + (UNIT + 1.2 if row else -1.2)
        label("metal5", net, x, y, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------
for row in range(ROWS + 2):
    cell_row(row * ROW_PITCH, dummy=row in (0, ROWS + 1))
array()

# supply lines and bit lines through the rows
height = (ROWS + 2) * ROW_PITCH
box("metal4", VDD_X[0], 0.0, VDD_X[1], height)
box("metal4", VSS_X[0], -1.15, VSS_X[1], height + 0.3)
for x in (X_AQ + 0.15, X_AQB + 0.66):
    box("metal3", x - 0.1, ROW_PITCH + 1.055, x + 0.1, ROWS * ROW_PITCH + 1.345)

# labels
label("metal4", "VDD", sum(VDD_X) / 2, ROW_PITCH * 8.5, VDD_X[0], ROW_PITCH * 8.5 - 0.25, VDD_X[1], ROW_PITCH * 8.5 + 0.25)
label("metal4", "VSS", sum(VSS_X) / 2, ROW_PITCH * 8.5, VSS_X[0], ROW_PITCH * 8.5 - 0.25, VSS_X[1], ROW_PITCH * 8.5 + 0.25)
for net, x in (("BL", X_AQ + 0.15), ("BLB", X_AQB + 0.66)):
    y = ROW_PITCH * 8 + 0.5
    label("metal3", net, x, y, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
for index in range(ROWS):
    y0 = (index + 1) * ROW_PITCH
    label("metal2", f"WWL{index}", 0.1, y0 + sum(WWL_Y) / 2, 0.0, y0 + WWL_Y[0], 0.2, y0 + WWL_Y[1])
    label("metal2", f"ACTL{index}", 0.1, y0 + sum(ACTL_Y) / 2, 0.0, y0 + ACTL_Y[0], 0.2, y0 + ACTL_Y[1])

ly.write(OUT)
print(f"cim_column: wrote {OUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
