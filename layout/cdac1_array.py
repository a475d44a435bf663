# First-stage capacitor array layout

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "cdac1_array.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Floorplan, in um. Column c of the inner array spans x0(c) .. x0(c) + PITCH, and the
# ring takes columns -1 and 10. Each half is drawn in (x, u): u = 0 is the channel-side
# edge of its row's MIM top plates and u grows into the switch channel between the rows.
PITCH = 4.5
CAP = 3.0
RIM = 0.14
HALF_CHANNEL = 10.4
# DWA pair j (positive unit j, negative unit 6-j) to its column; pair 7 is the eighth units
PAIR_COLUMNS = {0: 0, 1: 1, 2: 2, 3: 3, 7: 6, 4: 7, 5: 8, 6: 9}
CF_COLUMNS = (4, 5)
BOUNDARY_U = -15.8
FRAME_U = -8.24
FRAME_SIDE_U = 0.8
LEFT_EDGE = 0.0
RIGHT_EDGE = 56.8
RAIL_LEFT = 0.45
WELL_LEFT = 0.5
WELL_RIGHT = 53.8
LEFT_STRAPS = {"VSS": 0.75, "VCM": 1.25, "VREFN": 1.75, "VREFP": 2.25, "AMP_B": 2.75, "AMP_D": 3.25}
RIGHT_STRAPS = {"VCM": 54.5, "VSS": 55.0, "VDD": 55.5, "TOP_D": 56.0, "TOP_B": 56.5}

# Track offsets inside a column, shared by both halves
TRACK_CM, TRACK_CMB, TRACK_BOT, TRACK_UP, TRACK_DN = 1.25, 1.75, 2.25, 2.75, 3.25
TRACK_HALF = 0.16

# Channel bands (u)
VSS_RAIL = (0.80, 1.10)
PTAP = (0.79, 1.11)
GB_RAIL = (1.24, 1.54)
NPAD_U = 1.68
NDIFF_U = 2.23
BOT_STRAP = (3.50, 3.80)
VIN_RAIL = (3.94, 4.24)
VREFN_RAIL = (4.38, 4.68)
VCM_RAIL = (4.82, 5.12)
PPAD_U = 5.24
PDIFF_U = 5.79
BRIDGE_U = (6.87, 7.04)
VREFP_RAIL = (7.26, 7.56)
VCM2_RAIL = (7.70, 8.00)
VDD_RAIL = (HALF_CHANNEL - 0.15, HALF_CHANNEL + 0.15)
NTAP = (HALF_CHANNEL - 0.16, HALF_CHANNEL + 0.16)

# Gate-line band. Magic couples a met4 edge to every met3 shape within its 8 um side halo,
# whatever lies between, and to lower layers unless met3 covers them. The gate lines therefore
# run on met3 and met4 levels at least one halo from the top-plate met4 of both rows, and a
# VSS met3 sheet covers everything of theirs between the plates and the band.
HALO = 8.0
PLATE_METAL_EDGE = -CAP / 2 + 0.415
LEVEL_FIRST = PLATE_METAL_EDGE + HALO + 0.05
LEVEL_PITCH = 0.64
LEVEL_WIDTH = 0.34
LEVEL_COUNT = 11
LANDING_HALF = 0.355
# the sheet keeps 1.34 um from the plates (capm.11) and 0.4 um from the band (m3.3d)
SHEET = (1.35, LEVEL_FIRST - 0.4)

# Edge bands (u)
CF_RAIL = (-9.40, -9.00)
EDGE_VCM_RAIL = (-9.84, -9.54)
OUT_RAIL = (-10.28, -9.98)
CF_DIFF_TOP = -10.50
TOP_DIFF_U = -13.10
GATE_D_RAIL = (-13.50, -13.20)
GATE_B_RAIL = (-13.94, -13.64)
TOP_GATE_D_RAIL = (-14.10, -13.80)
TOP_GATE_B_RAIL = (-14.54, -14.24)
EDGE_VSS_RAIL = (-15.00, -14.70)
EDGE_VDD_RAIL = (-15.44, -15.14)
CF_LEFT, CF_RIGHT = 21.6, 31.6
TOP_LEFT = 49.1

# Top-plate exit over the ring column, kept clear of the last unit
EXIT_X = 50.8
EXIT_SHIFT = 0.9
BAR_LEFT = 4.0
STUB_X = 3.70


def x0(column):
    return (column + 1) * PITCH


def nm(value):
    return int(round(value * 1000))


def mid(band):
    return (band[0] + band[1]) / 2


def frame_inner():
    """x of the ring frame's inner edges beside the end units."""
    return x0(-1) + 0.75 + CAP + RIM, x0(10) + 0.75 - RIM


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cdac1_array")
        self.indices = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_indices = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}


class Half:
    """One row of units with its half of the channel and its edge band, drawn in (x, u)."""

    def __init__(self, drawing, base, sign, names):
        self.drawing = drawing
        self.base = base
        self.sign = sign
        self.names = names

    def y(self, u):
        return self.base + self.sign * u

    def box(self, layer, x1, u1, x2, u2):
        y1, y2 = sorted((self.y(u1), self.y(u2)))
        x1, x2 = sorted((x1, x2))
        shapes = self.drawing.cell.shapes(self.drawing.indices[layer])
        shapes.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def label(self, layer, text, x, u):
        shapes = self.drawing.cell.shapes(self.drawing.label_indices[layer])
        shapes.insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(self.y(u))))))


# Contacts and vias with their landing pads

def mcon(half, x, u):
    half.box("mcon", x - 0.085, u - 0.085, x + 0.085, u + 0.085)


def via1(half, x, u, met1=True, met2=True):
    half.box("via", x - 0.075, u - 0.075, x + 0.075, u + 0.075)
    if met1:
        half.box("met1", x - 0.16, u - 0.16, x + 0.16, u + 0.16)
    if met2:
        half.box("met2", x - 0.16, u - 0.16, x + 0.16, u + 0.16)


def via2(half, x, u, met3=True):
    half.box("via2", x - 0.1, u - 0.1, x + 0.1, u + 0.1)
    half.box("met2", x - 0.185, u - 0.185, x + 0.185, u + 0.185)
    if met3:
        half.box("met3", x - 0.25, u - 0.25, x + 0.25, u + 0.25)


def via3(half, x, u):
    half.box("via3", x - 0.1, u - 0.1, x + 0.1, u + 0.1)


def track(half, x, u1, u2):
    half.box("met2", x - TRACK_HALF, u1, x + TRACK_HALF, u2)


def rail(half, band, x1=RAIL_LEFT, x2=RIGHT_EDGE):
    half.box("met1", x1, band[0], x2, band[1])


# Transistors with vertical gates; the gate pads sit on the -u side

def licon_column(half, x, u1, u2):
    """Licons centred over [u1, u2] at 0.34 um pitch with their li strip; returns its ends."""
    count = int((u2 - u1 - 0.08 + 0.17) / 0.34 + 1e-6)
    span = count * 0.34 - 0.17
    start = (u1 + u2 - span) / 2
    for k in range(count):
        low = start + k * 0.34
        half.box("licon", x - 0.085, low, x + 0.085, low + 0.17)
    half.box("li", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
    return start - 0.08, start + span + 0.08


def mos(half, x_start, u_bottom, width, length, gates, lvt):
    """A diffusion with `gates` fingers; returns S/D column centres, gate centres and li strips."""
    columns, centres = [], []
    x = x_start
    for k in range(gates + 1):
        columns.append(x + 0.145)
        x += 0.29
        if k < gates:
            centres.append(x + length / 2)
            x += length
    u_top = u_bottom + width
    half.box("diff", x_start, u_bottom, x, u_top)
    strips = [licon_column(half, column, u_bottom, u_top) for column in columns]
    for centre in centres:
        half.box("poly", centre - length / 2, u_bottom - 0.55, centre + length / 2, u_top + 0.13)
    if lvt:
        half.box("lvtn", centres[0] - length / 2 - 0.18, u_bottom - 0.18,
                 centres[-1] + length / 2 + 0.18, u_top + 0.18)
    return columns, centres, strips


def gate_pad(half, x1, x2, u_pad, centre):
    """Poly pad over [x1, x2] x [u_pad, u_pad + 0.33] with one licon at `centre`, npc and li."""
    half.box("poly", x1, u_pad, x2, u_pad + 0.33)
    half.box("licon", centre - 0.085, u_pad + 0.08, centre + 0.085, u_pad + 0.25)
    half.box("npc", centre - 0.185, u_pad - 0.02, centre + 0.185, u_pad + 0.35)
    half.box("li", centre - 0.085, u_pad - 0.01, centre + 0.085, u_pad + 0.34)


def single_gate_pad(half, centre, length, u_pad):
    width = max(length, 0.33)
    gate_pad(half, centre - width / 2, centre + width / 2, u_pad, centre)


def strip_to(half, x, strip, u_end):
    """Extends an li strip to u_end and puts an mcon there."""
    low, high = strip
    half.box("li", x - 0.085, min(low, u_end - 0.115), x + 0.085, max(high, u_end + 0.115))
    mcon(half, x, u_end)


# Taps

def tap_row(half, kind, x1, x2, band):
    """A horizontal tap strip with licons, li and mcons onto the met1 rail over it."""
    implant = "psdm" if kind == "p" else "nsdm"
    half.box("tap", x1, band[0], x2, band[1])
    half.box(implant, x1 - 0.125, band[0] - 0.125, x2 + 0.125, band[1] + 0.125)
    centre = mid(band)
    count = int((x2 - x1 - 0.24 + 0.17) / 0.34 + 1e-6)
    start = (x1 + x2 - (count * 0.34 - 0.17)) / 2
    for k in range(count):
        left = start + k * 0.34
        half.box("licon", left, centre - 0.085, left + 0.17, centre + 0.085)
        if k % 4 == 1:
            half.box("mcon", left, centre - 0.085, left + 0.17, centre + 0.085)
    half.box("li", start - 0.08, centre - 0.085, start + count * 0.34 - 0.17 + 0.08, centre + 0.085)


def tap_column(half, kind, x1, x2, u1, u2, u_rail):
    """A vertical tap strip whose li runs on to an mcon on the rail at u_rail."""
    implant = "psdm" if kind == "p" else "nsdm"
    half.box("tap", x1, u1, x2, u2)
    half.box(implant, x1 - 0.125, u1 - 0.125, x2 + 0.125, u2 + 0.125)
    x = (x1 + x2) / 2
    strip_to(half, x, licon_column(half, x, u1 + 0.08, u2 - 0.08), u_rail)


# Capacitor units

def via3_array(half, x, u, count):
    """A count x count via3 array at 0.5 um pitch centred on (x, u), with its met4."""
    reach = 0.25 * (count - 1)
    for i in range(count):
        for j in range(count):
            via3(half, x - reach + 0.5 * i, u - reach + 0.5 * j)
    half.box("met4", x - reach - 0.165, u - reach - 0.165, x + reach + 0.165, u + reach + 0.165)


def unit_cap(half, column):
    """A unit with its plate tab and via2 on the channel side, where its bottom-plate net leaves."""
    left = x0(column) + 0.75
    centre = left + CAP / 2
    half.box("capm", left, -CAP, left + CAP, 0)
    half.box("met3", left - RIM, -CAP - RIM, left + CAP + RIM, RIM)
    via3_array(half, centre, -CAP / 2, 2)
    half.box("met3", centre - 0.3, 0, centre + 0.3, 0.45)
    via2(half, centre, 0.25, met3=False)


def dummy_cap(half, column, u_top, tie, shift=0.0):
    """A ring unit whose top plate is tied to the VSS frame on its outer side. Its met4 stays
    small and away from the units, which would otherwise couple to it."""
    left = x0(column) + 0.75
    centre_x, centre_u = left + CAP / 2 + shift, u_top - CAP / 2
    half.box("capm", left, u_top - CAP, left + CAP, u_top)
    if tie == "down":
        edge = u_top - CAP
        for dx in (-0.25, 0.25):
            via3(half, centre_x + dx, edge + 0.35)
            via3(half, centre_x + dx, edge - 0.35)
        half.box("met4", centre_x - 0.415, edge - 0.515, centre_x + 0.415, edge + 0.515)
    else:
        edge = left if tie == "left" else left + CAP
        for du in (-0.25, 0.25):
            via3(half, edge + 0.35, centre_u + du)
            via3(half, edge - 0.35, centre_u + du)
        half.box("met4", edge - 0.515, centre_u - 0.415, edge + 0.515, centre_u + 0.415)


# Switches of one unit in the channel

def unit_switches(half, column):
    """Bottom-plate switches of one unit, wired to the rails, its plate and its gate vias."""
    base = x0(column)

    # place the nfets: VCM (lvt), VIN, VREFN
    n_cm = mos(half, base + 0.885, NDIFF_U, 0.65, 0.15, 1, True)
    n_in = mos(half, base + 1.885, NDIFF_U, 1.0, 0.15, 1, False)
    n_rn = mos(half, base + 2.885, NDIFF_U, 0.65, 0.15, 1, False)
    for device in (n_cm, n_in, n_rn):
        single_gate_pad(half, device[1][0], 0.15, NPAD_U)

    # wire the nfet sources to their rails and the drains to one strap
    strip_to(half, n_cm[0][0], n_cm[2][0], mid(VCM_RAIL))
    strip_to(half, n_cm[0][1], n_cm[2][1], mid(BOT_STRAP))
    strip_to(half, n_in[0][0], n_in[2][0], mid(BOT_STRAP))
    strip_to(half, n_in[0][1], n_in[2][1], mid(VIN_RAIL))
    strip_to(half, n_rn[0][0], n_rn[2][0], mid(BOT_STRAP))
    strip_to(half, n_rn[0][1], n_rn[2][1], mid(VREFN_RAIL))
    half.box("met1", n_cm[0][1] - 0.145, BOT_STRAP[0], n_rn[0][0] + 0.145, BOT_STRAP[1])

    # take the input gate to its rail and the others up to met2
    gate = n_in[1][0]
    half.box("li", gate - 0.085, mid(GB_RAIL) - 0.115, gate + 0.085, NPAD_U)
    mcon(half, gate, mid(GB_RAIL))
    pad_u = NPAD_U + 0.165
    for device in (n_cm, n_rn):
        gate = device[1][0]
        mcon(half, gate, pad_u)
        half.box("met1", gate - 0.16, pad_u - 0.145, gate + 0.16, pad_u + 0.145)
        half.box("via", gate - 0.075, pad_u - 0.075, gate + 0.075, pad_u + 0.075)

    # place the pfets: VCM (lvt, L = 0.35) and VREFP
    p_cm = mos(half, base + 1.135, PDIFF_U, 1.0, 0.35, 1, True)
    p_rp = mos(half, base + 2.385, PDIFF_U, 1.0, 0.15, 1, False)
    single_gate_pad(half, p_cm[1][0], 0.35, PPAD_U)
    single_gate_pad(half, p_rp[1][0], 0.15, PPAD_U)

    # wire the pfet sources to their rails and join the drains in li
    strip_to(half, p_cm[0][0], p_cm[2][0], mid(VCM2_RAIL))
    strip_to(half, p_rp[0][1], p_rp[2][1], mid(VREFP_RAIL))
    for device, k in ((p_cm, 1), (p_rp, 0)):
        x = device[0][k]
        half.box("li", x - 0.085, device[2][k][0], x + 0.085, BRIDGE_U[1])
    half.box("li", p_cm[0][1] - 0.085, BRIDGE_U[0], p_rp[0][0] + 0.085, BRIDGE_U[1])
    x_bot, bridge_u = base + TRACK_BOT, mid(BRIDGE_U)
    mcon(half, x_bot, bridge_u)
    via1(half, x_bot, bridge_u, met2=False)

    # take the pfet gates up to met2, the lvt one across to its track
    pad_u = PPAD_U + 0.165
    gate, x_track = p_cm[1][0], base + TRACK_CMB
    mcon(half, gate, pad_u)
    half.box("met1", gate - 0.145, pad_u - 0.145, x_track + 0.16, pad_u + 0.145)
    half.box("via", x_track - 0.075, pad_u - 0.075, x_track + 0.075, pad_u + 0.075)
    gate = p_rp[1][0]
    mcon(half, gate, pad_u)
    half.box("met1", gate - 0.16, pad_u - 0.145, gate + 0.16, pad_u + 0.145)
    half.box("via", gate - 0.075, pad_u - 0.075, gate + 0.075, pad_u + 0.075)

    # join the plate tab to both drain straps
    track(half, x_bot, 0.065, BRIDGE_U[1] + 0.075)
    via1(half, x_bot, mid(BOT_STRAP), met1=False, met2=False)


# Channel between the rows

def channel(half):
    for band in (VSS_RAIL, GB_RAIL, VIN_RAIL, VREFN_RAIL, VCM_RAIL, VREFP_RAIL, VCM2_RAIL, VDD_RAIL):
        rail(half, band)
    tap_row(half, "p", WELL_LEFT + 0.1, WELL_RIGHT - 0.1, PTAP)
    tap_row(half, "n", WELL_LEFT + 0.2, WELL_RIGHT - 0.2, NTAP)
    half.box("nwell", WELL_LEFT, PDIFF_U - 0.18, WELL_RIGHT, HALF_CHANNEL)
    half.box("nsdm", WELL_LEFT, NDIFF_U - 0.125, WELL_RIGHT, NDIFF_U + 1.125)
    half.box("psdm", WELL_LEFT, PDIFF_U - 0.125, WELL_RIGHT, PDIFF_U + 1.125)
    for text, band in ((half.names["VIN"], VIN_RAIL), (half.names["GB"], GB_RAIL)):
        half.label("met1", text, RAIL_LEFT + 0.1, mid(band))

    # cover the switches and their gate tracks with the VSS sheet, down to the ring frame at
    # both sides where the straps pass the ends of the top-plate bar
    inner_left, inner_right = frame_inner()
    half.box("met3", LEFT_EDGE, SHEET[0], RIGHT_EDGE, SHEET[1])
    half.box("met3", LEFT_EDGE, FRAME_SIDE_U, inner_left, SHEET[0])
    half.box("met3", inner_right, FRAME_SIDE_U, RIGHT_EDGE, SHEET[0])
    for x in (LEFT_STRAPS["VSS"], RIGHT_STRAPS["VSS"]):
        via2(half, x, SHEET[0] + 0.4, met3=False)


# Unit row

def row(half):
    for column in range(10):
        unit_cap(half, column)
        if column not in CF_COLUMNS:
            unit_switches(half, column)

    # join the top plates by one bar, from just short of the ring to the exit
    half.box("met4", BAR_LEFT, -CAP / 2 - 0.15, EXIT_X + 0.2, -CAP / 2 + 0.15)

    # drop the Cf plates to their switches in met1, keeping a stub like a unit's track
    for column in CF_COLUMNS:
        x = x0(column) + TRACK_BOT
        via1(half, x, 0.25, met2=False)
        half.box("met1", x - 0.16, CF_RAIL[0], x + 0.16, 0.41)
        track(half, x, 0.065, 2.0)


# Ring of dummy units

def ring(half):
    for column in range(10):
        dummy_cap(half, column, -4.5, "down")
    dummy_cap(half, -1, -4.5, "down", -EXIT_SHIFT)
    dummy_cap(half, 10, -4.5, "down", EXIT_SHIFT)
    dummy_cap(half, -1, 0, "left")
    dummy_cap(half, 10, 0, "right")

    # draw one met3 frame for the ring's plates and tie it to the left VSS strap
    plate_top = -4.5 + RIM
    inner_left, inner_right = frame_inner()
    outer_right = x0(10) + 0.75 + CAP + RIM + 0.6
    half.box("met3", LEFT_EDGE, FRAME_U, outer_right, plate_top)
    half.box("met3", LEFT_EDGE, FRAME_U, inner_left, FRAME_SIDE_U)
    half.box("met3", inner_right, FRAME_U, outer_right, FRAME_SIDE_U)
    via2(half, LEFT_STRAPS["VSS"], 0.45, met3=False)

    # put a VSS met2 stub between the bar's end and the left straps. Magic couples the end to
    # the nearest met2 strap in spite of the frame above it, so the stub takes that place.
    half.box("met2", STUB_X - 0.15, -CAP / 2 - 0.8, STUB_X + 0.16, 0.7)
    half.box("via2", STUB_X - 0.1, 0.35, STUB_X + 0.1, 0.55)


# Edge band: feedback-capacitor switches and top-plate switches

def edge(half):
    names = half.names
    for band in (EDGE_VCM_RAIL, EDGE_VSS_RAIL, EDGE_VDD_RAIL):
        rail(half, band)
    for band in (GATE_D_RAIL, GATE_B_RAIL):
        rail(half, band, RAIL_LEFT, CF_RIGHT)
    for band in (CF_RAIL, OUT_RAIL):
        rail(half, band, CF_LEFT, CF_RIGHT)

    # place the Cf pfets: reset (AMP_D) and two amplify fingers (AMP_B) on one diffusion
    columns, centres, strips = mos(half, 22.0, CF_DIFF_TOP - 2.0, 2.0, 0.35, 3, True)
    pad_u = CF_DIFF_TOP - 2.55
    single_gate_pad(half, centres[0], 0.35, pad_u)
    gate_pad(half, centres[1] - 0.175, centres[2] + 0.175, pad_u, columns[2])
    for x, strip, band in zip(columns, strips, (EDGE_VCM_RAIL, CF_RAIL, OUT_RAIL, CF_RAIL)):
        strip_to(half, x, strip, mid(band))
    strip_to(half, centres[0], (pad_u, pad_u + 0.33), mid(GATE_D_RAIL))
    strip_to(half, columns[2], (pad_u, pad_u + 0.33), mid(GATE_B_RAIL))
    half.box("psdm", 21.875, CF_DIFF_TOP - 2.125, 24.335, CF_DIFF_TOP + 0.125)
    tap_row(half, "n", 22.0, 24.2, (EDGE_VDD_RAIL[0] - 0.01, EDGE_VDD_RAIL[1] + 0.01))
    half.box("nwell", 21.82, EDGE_VDD_RAIL[0] - 0.19, 24.39, CF_DIFF_TOP + 0.18)

    # place the Cf nfets: amplify (AMP_D) and reset (AMP_B)
    amplify = mos(half, 24.8, CF_DIFF_TOP - 2.0, 2.0, 0.15, 1, True)
    reset = mos(half, 25.8, CF_DIFF_TOP - 1.0, 1.0, 0.15, 1, True)
    for device, width, bands, gate_band in ((amplify, 2.0, (OUT_RAIL, CF_RAIL), GATE_D_RAIL),
                                            (reset, 1.0, (CF_RAIL, EDGE_VCM_RAIL), GATE_B_RAIL)):
        columns, centres, strips = device
        for x, strip, band in zip(columns, strips, bands):
            strip_to(half, x, strip, mid(band))
        pad_u = CF_DIFF_TOP - width - 0.55
        single_gate_pad(half, centres[0], 0.15, pad_u)
        strip_to(half, centres[0], (pad_u, pad_u + 0.33), mid(gate_band))
    half.box("nsdm", 24.675, CF_DIFF_TOP - 2.125, 26.655, CF_DIFF_TOP + 0.125)
    tap_row(half, "p", 24.6, 31.4, (EDGE_VSS_RAIL[0] - 0.01, EDGE_VSS_RAIL[1] + 0.01))

    # run the residue output to the cell edge
    via1(half, 31.0, mid(OUT_RAIL), met1=False)
    track(half, 31.0, BOUNDARY_U, mid(OUT_RAIL) + 0.16)
    half.label("met2", names["OUT"], 31.0, BOUNDARY_U + 0.3)

    # place the top-plate switches, two fingers each around a shared drain
    for band in (TOP_GATE_D_RAIL, TOP_GATE_B_RAIL):
        rail(half, band, TOP_LEFT, RIGHT_EDGE)
    half.box("met1", 50.19, CF_RAIL[0], 52.38, CF_RAIL[1])
    pad_u = TOP_DIFF_U - 0.55
    for x_start, length, gate_band, implant in ((49.75, 0.15, TOP_GATE_D_RAIL, "nsdm"),
                                                (51.45, 0.35, TOP_GATE_B_RAIL, "psdm")):
        columns, centres, strips = mos(half, x_start, TOP_DIFF_U, 3.0, length, 2, True)
        width = max(length, 0.33)
        gate_pad(half, centres[0] - width / 2, centres[1] + width / 2, pad_u, columns[1])
        strip_to(half, columns[1], (pad_u, pad_u + 0.33), mid(gate_band))
        for x, strip, band in zip(columns, strips, (EDGE_VCM_RAIL, CF_RAIL, EDGE_VCM_RAIL)):
            strip_to(half, x, strip, mid(band))
        half.box(implant, x_start - 0.125, TOP_DIFF_U - 0.125, columns[-1] + 0.27, TOP_DIFF_U + 3.125)
    tap_column(half, "p", 49.15, 49.47, TOP_DIFF_U, TOP_DIFF_U + 3.0, mid(EDGE_VSS_RAIL))
    tap_column(half, "n", 53.3, 53.62, TOP_DIFF_U, TOP_DIFF_U + 3.0, mid(EDGE_VDD_RAIL))
    half.box("nwell", 51.27, TOP_DIFF_U - 0.18, 53.8, TOP_DIFF_U + 3.18)

    # bring the top plate down over the ring units' VSS plates, then onto the drains
    x_stack, u_stack = 51.25, mid(CF_RAIL)
    via1(half, x_stack, u_stack, met1=False)
    via2(half, x_stack, u_stack)
    via3(half, x_stack, u_stack)
    half.box("met4", EXIT_X - 0.2, u_stack - 0.25, x_stack + 0.25, u_stack + 0.25)
    half.box("met4", EXIT_X - 0.2, u_stack - 0.25, EXIT_X + 0.2, -CAP / 2 + 0.15)
    half.label("met4", names["TOP"], EXIT_X, u_stack)


# Gate lines: met2 tracks from the gate pads under the sheet, then met3 and met4 levels in
# the band out to the cell sides

def level_u(position):
    return LEVEL_FIRST + LEVEL_PITCH * position


def fits(slot, x, line_x):
    """Whether a line at x can join the lines already on one level (slot -> x)."""
    taken = dict(line_x)
    taken[slot] = x
    gap = 0.25 + 0.3 + LANDING_HALF
    left3, left4 = taken.get((3, "left")), taken.get((4, "left"))
    right3, right4 = taken.get((3, "right")), taken.get((4, "right"))
    rules = [(left3, left4, gap), (right4, right3, gap), (left3, right4, gap), (left4, right3, gap),
             (left4, right4, 0.8), (left3, right3, 0.8)]
    return all(a is None or b is None or b - a >= need for a, b, need in rules)


def assign_levels(lines):
    """Gives every line a level and a metal. Per side, the met3 levels take the lines whose
    tracks are nearest the cell edge, so a met4 line's via pad clears the met3 line below it.
    A bottom-half line must sit below a top-half line on the same track."""
    for side in ("left", "right"):
        group = sorted((line for line in lines if line["side"] == side), key=lambda line: line["x"])
        outer = group[:LEVEL_COUNT] if side == "left" else group[-LEVEL_COUNT:]
        names = {line["name"] for line in outer}
        for line in group:
            line["metal"] = 3 if line["name"] in names else 4
    order = sorted(lines, key=lambda line: (line["half"] == "top", line["x"]))
    levels = [dict() for _ in range(LEVEL_COUNT)]

    def place(index):
        if index == len(order):
            return True
        line = order[index]
        slot = (line["metal"], line["side"])
        for position, taken in enumerate(levels):
            if slot in taken:
                continue
            below = line.get("below")
            if below is not None and not ("level" in below and below["level"] < position):
                continue
            if not fits(slot, line["x"], {k: v["x"] for k, v in taken.items()}):
                continue
            taken[slot] = line
            line["level"] = position
            if place(index + 1):
                return True
            del taken[slot]
            del line["level"]
        return False

    if not place(0):
        raise RuntimeError("no level assignment for the gate lines")


def gate_lines(bottom, top):
    span = 2 * HALF_CHANNEL
    pad_n, pad_p = NPAD_U + 0.165, PPAD_U + 0.165
    assert level_u(LEVEL_COUNT - 1) + LEVEL_WIDTH <= span - LEVEL_FIRST

    # collect the lines in the bottom half's u: name, track x, gate via, side and crossing
    lines = []

    def add(name, x, u_via, side, half, crossing=False):
        line = {"name": name, "x": x, "via": u_via, "side": side, "half": half, "crossing": crossing}
        lines.append(line)
        return line

    for pair, column in PAIR_COLUMNS.items():
        base = x0(column)
        side = "left" if column < 4 else "right"
        if pair == 7:
            add("TRK_B", base + TRACK_CM, pad_n, side, "bottom", True)
            add("TRK_D", base + TRACK_CMB, span - pad_p, side, "top", True)
            continue
        cm_side = "right" if column == 3 else side
        up = add(f"UB{pair}", base + TRACK_UP, pad_p, side, "bottom")
        down = add(f"DD{pair}", base + TRACK_DN, pad_n, side, "bottom")
        add(f"CM{pair}", base + TRACK_CM, pad_n, cm_side, "bottom", True)
        add(f"DB{pair}", base + TRACK_UP, span - pad_p, side, "top")["below"] = up
        add(f"UD{pair}", base + TRACK_DN, span - pad_n, side, "top")["below"] = down
        add(f"CMB{pair}", base + TRACK_CMB, span - pad_p, cm_side, "top", True)
    assign_levels(lines)

    # draw each level with its via stack and the track down or up to its gate
    for line in lines:
        name, x, side = line["name"], line["x"], line["side"]
        low = level_u(line["level"])
        u = low + LEVEL_WIDTH / 2
        layer = f"met{line['metal']}"
        x1, x2 = (LEFT_EDGE, x + 0.25) if side == "left" else (x - 0.25, RIGHT_EDGE)
        bottom.box(layer, x1, low, x2, low + LEVEL_WIDTH)
        via2(bottom, x, u, met3=False)
        if line["metal"] == 4:
            bottom.box("met3", x - LANDING_HALF, low, x + LANDING_HALF, low + LEVEL_WIDTH)
            via3(bottom, x, u)
        if not line["crossing"]:
            track(bottom, x, min(line["via"], u) - 0.185, max(line["via"], u) + 0.185)
        edge_x = LEFT_EDGE + 0.2 if side == "left" else RIGHT_EDGE - 0.2
        bottom.label(layer, name, edge_x, u)

    # cross the channel with the shared CM and CMB tracks
    for pair, column in PAIR_COLUMNS.items():
        base = x0(column)
        track(bottom, base + TRACK_CM, pad_n - 0.16, span - pad_n + 0.16)
        track(bottom, base + TRACK_CMB, pad_p - 0.16, span - pad_p + 0.16)
        if pair == 7:
            track(bottom, base + TRACK_UP, pad_p - 0.16, span - pad_p + 0.16)
            via1(bottom, base + TRACK_UP, mid(VDD_RAIL), met1=False)
            for half in (bottom, top):
                track(half, base + TRACK_DN, mid(VSS_RAIL) - 0.16, pad_n + 0.16)
                via1(half, base + TRACK_DN, mid(VSS_RAIL), met1=False)


# Straps at the cell sides

def straps(bottom, top):
    span = 2 * HALF_CHANNEL

    def mirror(u):
        return span - u

    # strap the right side: supplies, VCM and the top-plate switch gates
    right = {
        "VCM": (EDGE_VCM_RAIL, (EDGE_VCM_RAIL, VCM_RAIL, VCM2_RAIL)),
        "VSS": (EDGE_VSS_RAIL, (EDGE_VSS_RAIL, VSS_RAIL)),
        "VDD": (EDGE_VDD_RAIL, (EDGE_VDD_RAIL, VDD_RAIL)),
        "TOP_D": (TOP_GATE_D_RAIL, (TOP_GATE_D_RAIL,)),
        "TOP_B": (TOP_GATE_B_RAIL, (TOP_GATE_B_RAIL,)),
    }
    for name, (end, bands) in right.items():
        x = RIGHT_STRAPS[name]
        track(bottom, x, mid(end) - 0.16, mirror(mid(end) - 0.16))
        for half in (bottom, top):
            for band in bands:
                via1(half, x, mid(band), met1=False)
    for name in ("TOP_D", "TOP_B"):
        bottom.label("met2", name, RIGHT_STRAPS[name], BOUNDARY_U + 2.0)

    # strap the left side: the references of both halves and the Cf switch gates
    left = {
        "VSS": (0.45, 0.29, (VSS_RAIL,)),
        "VCM": (mid(VCM_RAIL), 0.16, (VCM_RAIL, VCM2_RAIL)),
        "VREFN": (mid(VREFN_RAIL), 0.16, (VREFN_RAIL,)),
        "VREFP": (mid(VREFP_RAIL), 0.16, (VREFP_RAIL,)),
        "AMP_B": (mid(GATE_B_RAIL), 0.16, (GATE_B_RAIL,)),
        "AMP_D": (mid(GATE_D_RAIL), 0.16, (GATE_D_RAIL,)),
    }
    for name, (end, reach, bands) in left.items():
        x = LEFT_STRAPS[name]
        track(bottom, x, end - reach, mirror(end - reach))
        for half in (bottom, top):
            for band in bands:
                via1(half, x, mid(band), met1=False)
        bottom.label("met2", name, x, HALF_CHANNEL - 0.6 if name.startswith("V") else BOUNDARY_U + 5.0)
    bottom.label("met1", "VDD", RAIL_LEFT + 0.1, mid(VDD_RAIL))


def main():
    drawing = Drawing()
    base = -BOUNDARY_U
    bottom = Half(drawing, base, 1, {"VIN": "VINP", "GB": "GBP", "TOP": "TOPP", "OUT": "OUTP"})
    top = Half(drawing, base + 2 * HALF_CHANNEL, -1, {"VIN": "VINN", "GB": "GBN", "TOP": "TOPN", "OUT": "OUTN"})

    print("cdac1_array: drawing the rows, the channel and the ring")
    for half in (bottom, top):
        row(half)
        channel(half)
        ring(half)

    print("cdac1_array: drawing the edge switches, the gate lines and the straps")
    for half in (bottom, top):
        edge(half)
    gate_lines(bottom, top)
    straps(bottom, top)

    # merge each drawn layer
    for index in drawing.indices.values():
        shapes = drawing.cell.shapes(index)
        region = db.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)

    box = drawing.cell.bbox()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    drawing.layout.write(OUT)
    print(f"cdac1_array: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
