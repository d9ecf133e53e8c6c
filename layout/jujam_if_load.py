# JUJAM IF load layout

import os
import sys

import klayout.db as db

from drawing import (
    BUS_PITCH, BUS_WIDTH, CAPM_ENCLOSURE, COLUMN_WIDTH, Canvas, DEVICE_GAP, Device, Drawing, Frame, LABEL, LI,
    LICON, LVTN, LVTN_ENCLOSURE, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, PSDM, RAIL_GAP, RAIL_WIDTH,
    RESISTOR_IMPLANT, RESISTOR_NPC, RPM, RPM_END, RPM_SIDE, Row, STRAP_GAP, STRAP_H, TAP, TRACK_PITCH,
    TRACK_WIDTH, VIA1, VIA2, VIA3, VIA3_SIZE, draw_device, draw_mim, draw_resistor, nm, place, rail,
    resistor_implants, resistor_span, write,
)

# Device sizes, as in spice/jujam_if_load.spice: total W and L in um, fingers.
SOURCE = {"w": 102, "l": 1.5, "nf": 12}          # pfet_01v8_lvt base and segment sources, each drawn as two halves
SOURCE_DUMMY_FINGERS = 2                         # at each row end
RAIL_SWITCH = {"w": 120, "l": 0.15, "nf": 12}    # pfet_01v8, one half at each end of the source array
LN_SWITCH = {"w": 60, "l": 0.35, "nf": 6}        # nfet_01v8_lvt, each half in its own p-well
INPUT = {"w": 20, "l": 1, "nf": 2}               # nfet_01v8_lvt CMFB input pair, each device split in two halves
MIRROR = {"w": 1, "l": 0.5}                      # pfet_01v8_lvt
TAIL = {"w": 1, "l": 1}                          # nfet_01v8_lvt
MODE_INVERTER = {"n": 0.5, "p": 1, "l": 0.15}    # static, minimum
LOAD_UNIT = (0.69, 5.7)                          # res_high_po_0p69, R_L/4
DEGENERATION = (0.69, 0.8)                       # res_high_po_0p69
DIVIDER_WIDTH = 0.35                             # res_high_po_0p35
# Each divider resistor in equal series pieces, to fit under the decoupling plates.
# Every piece adds a head, so 12 pieces of 11.61 um keep each resistor at 150 kohm.
DIVIDER_PIECES = 12
DIVIDER_PIECE = 11.61
MILLER = 24                                      # cap_mim_m3_1, side in um
DECOUPLE = 16

# PMOS source array: each device's two halves sit point-symmetric about the
# array centre, one in each row, so every base and segment device of both
# sides shares one centroid. Row 2 holds row 1 in reverse.
SOURCES = {
    "segment_p1": ("outp", "segment_p1"), "segment_n1": ("outn", "segment_n1"),
    "base_p": ("outp", "degenerate_p"), "base_n": ("outn", "degenerate_n"),
    "segment_p2": ("outp", "segment_p2"), "segment_n2": ("outn", "segment_n2"),
}
SOURCE_ORDER = ["segment_p1", "segment_n1", "base_p", "base_n", "segment_p2", "segment_n2"]
CHANNEL_ORDER = ["degenerate_p", "segment_p1", "segment_p2", "rail", "segment_n2", "segment_n1", "degenerate_n"]
BUS_ORDER = ["outp", "outn", "pg"]
MIRRORED_BUS_ORDER = ["outn", "outp", "pg"]
# Degeneration resistors at each end of the channel: source net and the net of the far head.
LEFT_RESISTORS = {"degenerate_p": "vdd", "segment_p1": "rail", "segment_p2": "rail"}
RIGHT_RESISTORS = {"segment_n2": "rail", "segment_n1": "rail", "degenerate_n": "vdd"}

# Load row, left to right: (bottom head, top head) of each R_L/4 unit; OUTP's
# units mirror OUTN's about the centre tap. A dummy stands at each end.
LOAD_ROW = [
    ("outp", "branch_p"),    # branch_p
    ("outp", "load_p"),      # load_p1
    ("ct", "load_p"),        # load_p2
    ("ct", "load_n"),        # load_n2
    ("outn", "load_n"),      # load_n1
    ("outn", "branch_n"),    # branch_n
]

# CMFB input quad, left to right (ABBA): the drain of each half. The gate of
# each half follows from its drain: the sense device (drain MIRROR) takes CT,
# the reference device (drain CMFB) takes VCM.
QUAD_DRAINS = ["mirror", "cmfb", "cmfb", "mirror"]
INPUT_GATES = {"mirror": "ct", "cmfb": "vcm"}
QUAD_TRACKS = ["ct", "vcm", "mirror", "cmfb"]

# Output
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "jujam_if_load.gds")
TOP = "jujam_if_load"

# Extra layers
DNWELL = (64, 18)

# Block pitches and clearances, in nm
CHANNEL_WIDTH = 400
CHANNEL_PITCH = 1200       # a degeneration resistor sits on each channel track at the array's ends
CHANNEL_CLEAR = 400
RESISTOR_CLEAR = 1500      # row end to the degeneration resistors
SWITCH_CLEAR = 1500        # degeneration resistors to the rail switch
SWITCH_TAP = 1300          # rail switch's diffusion to the far edge of the n-tap beside it
RAIL_SWITCH_SUPPLY = 2400  # rail switch's vdd line, from the channel centre
LOAD_PITCH = 1500
DIVIDER_PITCH = 1000
SUPPLY_PIN = 2000          # vdd and vss columns at the block's sides
EDGE_CLEAR = 600           # supply columns to the nearest drawing
OUTPUT_COLUMN = 800        # outp, outn and pg columns, two cuts at each landing
ISLAND_CLEAR = 700         # diffusion or tap to the ring around an isolated p-well
RING_INSIDE = 1330         # n-well ring inside the deep n-well's edge (at least 1.03 um)
RING_OUTSIDE = 400         # n-well ring outside it (at least 0.4 um)
DNWELL_CLEAR = 4500        # deep n-well to any other n-well
STRIPE = 2000              # n-well between the p-wells in the deep n-well
WELL_TAP = 400             # n-well past its tap
LINE_WIDTH = 600           # met2 lines of the supply nets
CUT1, CUT1_PITCH = 150, 320
CUT2, CUT2_PITCH = 200, 400
ENCLOSURE = 85             # metal past a cut, enough for every via level
TAB = 800                  # met3 landing of a MIM top-plate tab
TAB_CLEAR = 1340           # that landing to the plate's capm (capm.11 and capm.2b)
PLATE_CLEAR = 1400         # bottom plate to unrelated met3 (capm.2b_a asks 1.2 um past capm's 0.14 um margin)
PLATE_GAP = 2000           # capm to capm of the two decoupling capacitors, whose bottom plates differ
WELL_CLEAR = 1000          # poly resistor to an n-well edge
VSS_RISE = 700             # array's n-well edge to the vss rail above it, centre
MODE_B_RISE = 1400         # vss rail to the mode_b line, clear of the vss landings' met2
LOAD_RISE = 1000           # mode_b line to the load's poly


class Block(Drawing):
    """The top cell with via stacks, straight wires and well helpers."""

    def cut_box(self, layer, size, pitch, x1, y1, x2, y2):
        """As many cuts as fit in the box, on a pitch, centred."""
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        x0 = x1 + ((x2 - x1) - ((columns - 1) * pitch + size)) // 2 // 5 * 5
        y0 = y1 + ((y2 - y1) - ((rows - 1) * pitch + size)) // 2 // 5 * 5
        for i in range(columns):
            for j in range(rows):
                self.canvas.rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal on every level from low to high over the box, with cuts between them."""
        metals = [MET1, MET2, MET3]
        levels = metals[metals.index(low):metals.index(high) + 1]
        for layer in levels:
            self.canvas.rect(layer, x1, y1, x2, y2)
        for layer in levels[:-1]:
            via, size, pitch = (VIA1, CUT1, CUT1_PITCH) if layer == MET1 else (VIA2, CUT2, CUT2_PITCH)
            self.cut_box(via, size, pitch, x1 + ENCLOSURE, y1 + ENCLOSURE, x2 - ENCLOSURE, y2 - ENCLOSURE)

    def pad(self, x, y, low, high, size=400):
        self.stack(x - size // 2, y - size // 2, x + size // 2, y + size // 2, low, high)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire, horizontal or vertical, of the width given."""
        half = width // 2
        if y1 == y2:
            self.canvas.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.canvas.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError("wires run straight")

    def ring(self, x1, y1, x2, y2, holes):
        """Deep n-well over the box, and n-well over all of it but the p-well holes, past its edge.

        The n-well left between the holes is the ring and the stripes; the caller taps it.
        """
        c = self.canvas
        c.rect(DNWELL, x1, y1, x2, y2)
        well = db.Region(db.Box(x1 - RING_OUTSIDE, y1 - RING_OUTSIDE, x2 + RING_OUTSIDE, y2 + RING_OUTSIDE))
        for hole in holes:
            if hole.left < x1 + RING_INSIDE or hole.right > x2 - RING_INSIDE or \
                    hole.bottom < y1 + RING_INSIDE or hole.top > y2 - RING_INSIDE:
                raise ValueError("a p-well reaches into the ring")
            well -= db.Region(hole)
        self.top.shapes(self.layout.layer(*NWELL)).insert(well)


def tap_strip(block, x1, x2, y, kind, contacts):
    """A tap strip 500 nm tall with li along it, and mcon at the x positions given (a tie to the met1 crossing there)."""
    c = block.canvas
    c.rect(TAP, x1, y - 250, x2, y + 250)
    c.rect(PSDM if kind == "p" else NSDM, x1 - 130, y - 380, x2 + 130, y + 380)
    c.rect(LI, x1 + 40, y - 85, x2 - 40, y + 85)
    count = (x2 - x1 - 240 - 170) // 340 + 1
    start = x1 + ((x2 - x1) - ((count - 1) * 340 + 170)) // 2 // 5 * 5
    for k in range(count):
        c.rect(LICON, start + k * 340, y - 85, start + k * 340 + 170, y + 85)
    for x in contacts:
        c.rect(MCON, x - 85, y - 85, x + 85, y + 85)


def upright_tap(block, x, y1, y2, kind):
    """A tap strip 500 nm wide along y, contacted along its length up to met1."""
    c = block.canvas
    c.rect(TAP, x - 250, y1, x + 250, y2)
    c.rect(PSDM if kind == "p" else NSDM, x - 380, y1 - 130, x + 380, y2 + 130)
    c.rect(LI, x - 85, y1 + 40, x + 85, y2 - 40)
    c.rect(MET1, x - 200, y1 + 40, x + 200, y2 - 40)
    for pitch, layer in ((340, LICON), (360, MCON)):
        count = (y2 - y1 - 240 - 170) // pitch + 1
        start = y1 + ((y2 - y1) - ((count - 1) * pitch + 170)) // 2 // 5 * 5
        for k in range(count):
            c.rect(layer, x - 85, start + k * pitch, x + 85, start + k * pitch + 170)


def lvt_cover(block, placements, row):
    """One lvtn box over a whole row, so that the gaps between devices hold no lvtn spacing."""
    xs = [row.frame(x).x(0) for x, _ in placements] + [row.frame(x).x(d.width) for x, d in placements]
    x1, x2 = min(xs), max(xs)
    w = max(device.w for _, device in placements)
    ys = [row.y(0), row.y(w)]
    block.canvas.rect(LVTN, x1 - LVTN_ENCLOSURE, min(ys) - LVTN_ENCLOSURE, x2 + LVTN_ENCLOSURE, max(ys) + LVTN_ENCLOSURE)


def via_drop(block, x, y, along_y=False):
    """Three via1 cuts on a met1 strip, along x (or along y for an upright strip)."""
    for step in (-CUT1_PITCH, 0, CUT1_PITCH):
        if along_y:
            block.canvas.square(VIA1, x, y + step, CUT1)
        else:
            block.canvas.square(VIA1, x + step, y, CUT1)


def rail_landing(block, x, y, width, height):
    """Via1 cuts from a met2 strap down onto a met1 rail, over the box."""
    block.canvas.rect(MET2, x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    block.cut_box(VIA1, CUT1, CUT1_PITCH, x - width // 2 + 55, y - height // 2 + 55, x + width // 2 - 55,
               y + height // 2 - 55)


# ---------------------------------------------------------------- source array

def source_half(name, drain, source):
    fingers = SOURCE["nf"] // 2
    return Device(name, "p", SOURCE["w"] / 2, SOURCE["l"], fingers, d=drain, g="pg", s=source,
                  d_side=1, s_side=-1, g_side=1, lvt=True)


def source_dummy():
    w = SOURCE["w"] / SOURCE["nf"] * SOURCE_DUMMY_FINGERS
    return Device("dummy", "p", w, SOURCE["l"], SOURCE_DUMMY_FINGERS, d="vdd", g="vdd", s="vdd",
                  d_side=1, s_side=1, g_side=1, lvt=True, tie=True)


def degeneration_cell(block):
    """One degeneration resistor, drawn along y; placed turned, so that it runs along its channel track."""
    cell = block.layout.create_cell("jujam_if_load_degeneration")
    width, length = DEGENERATION
    heads = draw_resistor(Canvas(block.layout, cell), 0, 0, width, length, implants=False)
    return cell, heads[1][1]


def build_sources(block):
    """Two rows of source halves about a channel of source tracks at y = 0, with the degeneration resistors
    and a rail switch half at each end. Returns the buses, rails and the places the other parts join."""
    c = block.canvas
    dummy = source_dummy()
    halves = [source_half(name, *SOURCES[name]) for name in SOURCE_ORDER]
    top_devices = [dummy] + halves + [dummy]
    bottom_devices = [dummy] + halves[::-1] + [dummy]
    # Shift row 2 by one strip pitch, so that its source strips face row 1's
    # drain strips across the channel and the stubs of the two rows never meet.
    # The array stays point-symmetric about its centre.
    shift = halves[0].pitch
    top_placements = place(top_devices, 0)
    bottom_placements = place(bottom_devices, shift)
    x_right = top_placements[-1][0] + dummy.width + shift

    # channel of source tracks
    count = len(CHANNEL_ORDER)
    ys = {net: (count // 2 - k) * CHANNEL_PITCH for k, net in enumerate(CHANNEL_ORDER)}
    channel = {net: block.track(net, y, CHANNEL_WIDTH) for net, y in ys.items()}
    channel_half = (count // 2) * CHANNEL_PITCH + CHANNEL_WIDTH // 2

    # rows and their buses
    oy = channel_half + CHANNEL_CLEAR
    top = Row(block, top_placements, 0, 1, oy, 1)
    bottom = Row(block, bottom_placements, 0, 1, -oy, -1)
    buses = []
    for row, order in ((top, BUS_ORDER), (bottom, MIRRORED_BUS_ORDER)):
        buses.append({net: block.track(net, row.y(row.plus_u(k, BUS_WIDTH, BUS_PITCH)), BUS_WIDTH)
                      for k, net in enumerate(order)})
    u_rail = top.plus_u(len(BUS_ORDER) - 1, BUS_WIDTH, BUS_PITCH) + RAIL_GAP
    y_rail = oy + u_rail

    # end zones: resistors beyond the row ends, then the rail switch half
    span = resistor_span(DEGENERATION[1])
    resistor_x = -RESISTOR_CLEAR - span
    switch = Device("rail_switch", "p", RAIL_SWITCH["w"] / 2, RAIL_SWITCH["l"], RAIL_SWITCH["nf"] // 2,
                    d="rail", g="mode_b", s="vdd", d_side=-1, s_side=-1, g_side=1)
    switch_x = resistor_x - span - SWITCH_CLEAR - switch.width
    well_left = switch_x - SWITCH_TAP - WELL_TAP
    well_right = x_right - well_left

    # n-well over both rows and the end zones, with vdd rails over n-taps at top and bottom
    y_well = y_rail + RAIL_WIDTH // 2 + WELL_TAP
    c.rect(NWELL, well_left, -y_well, well_right, y_well)
    rails = [rail(block, "vdd", sign * y_rail, well_left, well_right, well_left + WELL_TAP,
                  well_right - WELL_TAP, "n") for sign in (1, -1)]
    top.route(list(buses[0].values()) + [rails[0]], list(channel.values()))
    bottom.route(list(buses[1].values()) + [rails[1]], list(channel.values()))
    lvt_cover(block, top_placements, top)
    lvt_cover(block, bottom_placements, bottom)

    # ends: left end as drawn, right end turned about the array centre
    cell, head = degeneration_cell(block)
    joins = {}
    for side, resistors in ((-1, LEFT_RESISTORS), (1, RIGHT_RESISTORS)):
        x = (lambda local: local) if side < 0 else (lambda local: x_right - local)
        outward = side
        # resistors on their tracks, turned to run along x
        centre = x(resistor_x)
        for net in resistors:
            block.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, centre, ys[net])))
        ry = [ys[net] for net in resistors]
        half_w = nm(DEGENERATION[0]) // 2
        x1, x2 = sorted((x(resistor_x - span), x(resistor_x + span)))
        c.rect(RPM, x1 - RPM_END, min(ry) - half_w - RPM_SIDE, x2 + RPM_END, max(ry) + half_w + RPM_SIDE)
        c.rect(PSDM, x1 - RESISTOR_IMPLANT, min(ry) - half_w - RESISTOR_IMPLANT,
               x2 + RESISTOR_IMPLANT, max(ry) + half_w + RESISTOR_IMPLANT)
        c.rect(NPC, x1 - RESISTOR_NPC, min(ry) - half_w - RESISTOR_NPC,
               x2 + RESISTOR_NPC, max(ry) + half_w + RESISTOR_NPC)
        inner = centre - outward * head
        outer = centre + outward * head
        # inner heads onto their channel tracks
        for net in resistors:
            via_drop(block, inner, ys[net])
            channel[net].xs.append(inner + outward * CUT1_PITCH)
        # far heads: segment resistors to a rail riser, the base resistor to its vdd rail
        rail_ys = [ys[net] for net, far in resistors.items() if far == "rail"]
        for net, far in resistors.items():
            if far == "rail":
                via_drop(block, outer, ys[net])
            else:
                y_to = y_rail if ys[net] > 0 else -y_rail
                block.wire(MET1, outer, ys[net], outer, y_to, 500)
        riser_far = max(rail_ys, key=abs)
        block.wire(MET2, outer, 0, outer, riser_far, 1000)

        # rail switch half across the channel: drains on the rail track, sources on a vdd line
        sx = x(switch_x) if side < 0 else x(switch_x) - switch.width
        frame = Frame(sx, -switch.w // 2)
        strips = draw_device(c, frame, switch)
        y_vdd = -outward * RAIL_SWITCH_SUPPLY
        vdd_line = block.track("vdd", y_vdd, LINE_WIDTH)
        for strip_x, terminal, _ in strips:
            if terminal == "d":
                block.canvas.square(VIA1, frame.x(strip_x), 0, CUT1)
                channel["rail"].xs.append(frame.x(strip_x))
            else:
                block.canvas.square(VIA1, frame.x(strip_x), y_vdd, CUT1)
                vdd_line.xs.append(frame.x(strip_x))
        channel["rail"].xs.append(outer)
        # gate strap contacted at every strip, joined by met1, with a met2 pad for the mode_b riser
        y_gate = frame.y(switch.strap_u())
        c.rect(MET1, sx, y_gate - 145, sx + switch.width, y_gate + 145)
        gate_x = sx + switch.width // 2
        c.rect(MET2, gate_x - 200, y_gate - 200, gate_x + 200, y_gate + 200)
        block.cut_box(VIA1, CUT1, CUT1_PITCH, gate_x - 200 + ENCLOSURE, y_gate - 145 + 55, gate_x + 200 - ENCLOSURE,
                   y_gate + 145 - 55)
        # An n-tap beside the switch keeps its diffusion within 15 um of a tap (LU.3); its met1 runs to the rail.
        tap_x = x(switch_x - SWITCH_TAP // 2)
        upright_tap(block, tap_x, -switch.w // 2, switch.w // 2, "n")
        block.wire(MET1, tap_x, outward * switch.w // 2, tap_x, -outward * y_rail, 400)
        block.via1(tap_x, y_vdd)
        vdd_line.xs.append(tap_x)
        joins[side] = {"mode_b": (gate_x, y_gate), "vdd_line": vdd_line}

    return {"x_right": x_right, "buses": buses, "rails": rails, "y_rail": y_rail, "y_well": y_well,
            "joins": joins, "well": (well_left, well_right), "dummy_width": dummy.width, "shift": shift}


# ---------------------------------------------------------------- load and LN switch

def build_load(block, xc, y_bottom):
    """Load row with its poly from y_bottom up; returns its head joins and extent."""
    c = block.canvas
    width, length = LOAD_UNIT
    span = resistor_span(length)
    yl = y_bottom + span
    xs = [xc + (2 * k - 7) * LOAD_PITCH // 2 for k in range(8)]
    heads = [draw_resistor(c, x, yl, width, length, implants=False) for x in xs]
    half_w = nm(width) // 2
    resistor_implants(c, xs[0] - half_w, yl - span, xs[-1] + half_w, yl + span)
    y_low, y_high = heads[0][0][1], heads[0][1][1]

    # join neighbouring heads of one net
    units = list(zip(xs[1:-1], LOAD_ROW))
    joins = {}
    for level, index in ((y_low, 0), (y_high, 1)):
        for (xa, nets_a), (xb, nets_b) in zip(units, units[1:]):
            if nets_a[index] == nets_b[index]:
                c.rect(MET1, xa, level - 300, xb, level + 300)
                joins[nets_a[index]] = ((xa + xb) // 2, level)
        for x, nets in units:
            joins.setdefault(nets[index], (x, level))
    # dummies: both heads joined; the caller ties them to vss
    for x in (xs[0], xs[-1]):
        c.rect(MET1, x - 295, y_low, x + 295, y_high)
    return {"y": yl, "span": span, "joins": joins, "dummies": (xs[0], xs[-1]), "y_high": y_high, "y_low": y_low,
            "top": yl + span + RPM_END, "left": xs[0] - half_w - RPM_SIDE, "right": xs[-1] + half_w + RPM_SIDE}


def build_switches(block, xc, inner, y_hole_bottom, tracks):
    """The two LN switch halves, each in its own p-well, mirrored about xc with their inner well edges inner from it.

    The halves are drawn turned, gate strap up, so that their strips leave downwards over their body taps to the
    branch tracks. Returns the gate strap level, the gate joins and the p-well boxes.
    """
    c = block.canvas
    halves = [
        Device("switch_p", "n", LN_SWITCH["w"], LN_SWITCH["l"], LN_SWITCH["nf"], d="branch_n", g="mode",
               s="branch_p", d_side=1, s_side=1, g_side=-1, lvt=True),
        Device("switch_n", "n", LN_SWITCH["w"], LN_SWITCH["l"], LN_SWITCH["nf"], d="branch_p", g="mode",
               s="branch_n", d_side=1, s_side=1, g_side=-1, lvt=True),
    ]
    w = halves[0].w
    width = halves[0].width
    tap_u = w + 300 + 250
    oy = y_hole_bottom + ISLAND_CLEAR + tap_u + 250
    holes = []
    gates = []
    for device, x in zip(halves, (xc - inner - ISLAND_CLEAR - width, xc + inner + ISLAND_CLEAR)):
        frame = Frame(x, oy, 1, -1)
        strips = draw_device(c, frame, device)
        # body tap below the strips, tied to the source strips that cross it
        sources = [frame.x(sx) for sx, terminal, _ in strips if terminal == "s"]
        tap_strip(block, x, x + width, frame.y(tap_u), "p", sources)
        for sx, terminal, u in strips:
            block.stub(frame.x(sx), frame.y(u), device.nets[terminal], tracks, -1)
        y_gate = frame.y(device.strap_u())
        c.rect(MET1, x, y_gate - 145, x + width, y_gate + 145)
        gates.append([frame.x(sx) for sx, _, _ in strips][1::2])
        holes.append(db.Box(x - ISLAND_CLEAR, y_hole_bottom, x + width + ISLAND_CLEAR,
                            y_gate + STRAP_H // 2 + ISLAND_CLEAR))
    return {"oy": oy, "y_gate": y_gate, "gates": gates, "holes": holes}


def build_inverter(block, x, y_rails, mode, mode_b, vdd_rail_x1):
    """Mode inverter below its rails at y_rails; gate and drain stubs run down to the mode and mode_b lines.

    The vdd rail reaches left to vdd_rail_x1; the vss rail is returned for the caller to extend.
    """
    c = block.canvas
    l = MODE_INVERTER["l"]
    p = Device("mode_p", "p", MODE_INVERTER["p"], l, 1, d="mode_b", g="mode", s="vdd", d_side=1, s_side=-1, g_side=1)
    n = Device("mode_n", "n", MODE_INVERTER["n"], l, 1, d="mode_b", g="mode", s="vss", d_side=1, s_side=-1, g_side=1)
    placements = [(0, p), (p.width + 1800, n)]
    oy = y_rails - 900
    row = Row(block, placements, x, 1, oy, -1)
    xp = (x - 600, x + p.width + 600)
    xn = (x + p.width + 1800 - 500, x + p.width + 1800 + n.width + 600)
    vdd = rail(block, "vdd", y_rails, vdd_rail_x1, xp[1], xp[0] + 100, xp[1] - 100, "n")
    vss = rail(block, "vss", y_rails, xn[0], xn[1], xn[0] + 100, xn[1] - 100, "p")
    row.route([mode, mode_b], [vdd, vss])
    well = (xp[0] - 400, oy - p.w - STRAP_GAP - STRAP_H - 400, xp[1] + 300, y_rails + 250 + WELL_TAP)
    c.rect(NWELL, *well)
    return {"vdd": vdd, "vss": vss, "right": xn[1], "well": well, "drains": [x + p.strips()[1][0],
            x + p.width + 1800 + n.strips()[1][0]]}


# ---------------------------------------------------------------- CMFB amplifier

def build_quad(block, xc, oy):
    """CMFB input quad centred on xc, tracks above: ct, vcm, mirror, cmfb. Returns the tracks, tail rail and well."""
    halves = []
    for k, drain in enumerate(QUAD_DRAINS):
        halves.append(Device("input_" + str(k), "n", INPUT["w"] / 2, INPUT["l"], INPUT["nf"] // 2, d=drain,
                             g=INPUT_GATES[drain], s="tail", d_side=1, s_side=-1, g_side=1, lvt=True))
    width = sum(d.width for d in halves) + DEVICE_GAP * (len(halves) - 1)
    x0 = (xc - width // 2) // 5 * 5
    placements = place(halves, x0)
    row = Row(block, placements, 0, 1, oy, 1)
    tracks = {net: block.track(net, row.y(row.plus_u(k)), TRACK_WIDTH) for k, net in enumerate(QUAD_TRACKS)}
    tail = rail(block, "tail", oy - 900, x0 - 300, x0 + width + 300, x0, x0 + width, "p")
    row.route(list(tracks.values()), [tail])
    lvt_cover(block, placements, row)
    w = halves[0].w
    hole = db.Box(x0 - ISLAND_CLEAR, oy - 1150 - ISLAND_CLEAR, x0 + width + ISLAND_CLEAR,
                  oy + w + STRAP_GAP + STRAP_H + ISLAND_CLEAR)
    return {"tracks": tracks, "tail": tail, "hole": hole, "row": row, "x0": x0, "width": width}


def build_mirror(block, x, y_mirror, tracks):
    """Mirror pair below its mirror and cmfb tracks, on an n-tap rail of its own."""
    c = block.canvas
    devices = [
        Device("mirror_in", "p", MIRROR["w"], MIRROR["l"], 1, d="mirror", g="mirror", s="vdd",
               d_side=1, s_side=-1, g_side=1, lvt=True),
        Device("mirror_out", "p", MIRROR["w"], MIRROR["l"], 1, d="cmfb", g="mirror", s="vdd",
               d_side=1, s_side=-1, g_side=1, lvt=True),
    ]
    placements = place(devices, x)
    probe = Row(block, placements, 0, 1, 0, 1)
    oy = y_mirror - probe.plus_u(0)
    row = Row(block, placements, 0, 1, oy, 1)
    x2 = placements[-1][0] + devices[-1].width
    vdd = rail(block, "vdd", oy - 900, x - 600, x2 + 900, x - 400, x2 + 400, "n")
    row.route(tracks, [vdd])
    lvt_cover(block, placements, row)
    well = (x - 800, oy - 900 - 250 - WELL_TAP, x2 + 800, oy + devices[0].w + 400)
    c.rect(NWELL, *well)
    return {"vdd": vdd, "well": well, "x2": x2}


def build_tail(block, x, tail, y_nbias):
    """Tail device below its nbias track and the tail line, source on a p-tap rail below it."""
    device = Device("tail", "n", TAIL["w"], TAIL["l"], 1, d="tail", g="nbias", s="vss",
                    d_side=1, s_side=-1, g_side=1, lvt=True)
    probe = Row(block, [(x, device)], 0, 1, 0, 1)
    oy = y_nbias - probe.plus_u(0)
    row = Row(block, [(x, device)], 0, 1, oy, 1)
    nbias = block.track("nbias", y_nbias, TRACK_WIDTH)
    vss = rail(block, "vss", oy - 900, x - 600, x + device.width + 600, x - 300, x + device.width + 300, "p")
    row.route([nbias, tail], [vss])
    lvt_cover(block, [(x, device)], row)
    return {"nbias": nbias, "vss": vss, "right": x + device.width + 600}


# ---------------------------------------------------------------- passives

def build_divider(block, x0, y_bottom):
    """Both divider resistors as one meander of equal pieces, vdd to vcm to vss, all three joins at the bottom.

    Returns the three head places and the extent.
    """
    c = block.canvas
    pieces = DIVIDER_PIECES
    if pieces % 2:
        raise ValueError("an even piece count keeps the vcm join at the bottom")
    span = resistor_span(DIVIDER_PIECE)
    y = y_bottom + span
    count = 2 * pieces
    heads = [draw_resistor(c, x0 + k * DIVIDER_PITCH, y, DIVIDER_WIDTH, DIVIDER_PIECE, implants=False)
             for k in range(count)]
    half_w = nm(DIVIDER_WIDTH) // 2
    resistor_implants(c, x0 - half_w, y - span, x0 + (count - 1) * DIVIDER_PITCH + half_w, y + span)
    # meander: the first piece enters at its bottom head, so even joins fall at the top and odd joins at the bottom
    for k in range(count - 1):
        level = 1 if k % 2 == 0 else 0
        xa, ya = heads[k][level]
        xb, _ = heads[k + 1][level]
        c.rect(MET1, xa - 130, ya - 300, xb + 130, ya + 300)
    xa, ya = heads[pieces - 1][0]
    xb, _ = heads[pieces][0]
    ends = {"vdd": heads[0][0], "vcm": ((xa + xb) // 2, ya), "vss": heads[-1][0]}
    return {"ends": ends, "left": x0 - half_w - RPM_SIDE, "right": x0 + (count - 1) * DIVIDER_PITCH + half_w + RPM_SIDE,
            "top": y + span + RPM_END, "bottom": y - span - RPM_END, "width": (count - 1) * DIVIDER_PITCH + 2 * half_w}


def mim(block, x, y, side):
    """A MIM plate centred on (x, y); returns its bottom and top boxes and the capm box."""
    bottom, top = draw_mim(block.canvas, x, y, side, side)
    capm = bottom.enlarged(-CAPM_ENCLOSURE, -CAPM_ENCLOSURE)
    return bottom, top, capm


def top_tab(block, top, capm, direction, at, reach=TAB_CLEAR + TAB):
    """A met4 tab from the top plate out past the capm, down through via3 to a met3 landing; returns the landing centre.

    direction is one of 'left', 'right', 'up', 'down'; at is the position along the edge; reach is the tab's
    length past the capm edge, at least TAB_CLEAR + TAB.
    """
    c = block.canvas
    if direction == "right":
        x, y = capm.right + reach - TAB // 2, at
        c.rect(MET4, top.right - 600, y - TAB // 2, capm.right + reach, y + TAB // 2)
    elif direction == "left":
        x, y = capm.left - reach + TAB // 2, at
        c.rect(MET4, capm.left - reach, y - TAB // 2, top.left + 600, y + TAB // 2)
    elif direction == "up":
        x, y = at, capm.top + reach - TAB // 2
        c.rect(MET4, x - TAB // 2, top.top - 600, x + TAB // 2, capm.top + reach)
    else:
        x, y = at, capm.bottom - reach + TAB // 2
        c.rect(MET4, x - TAB // 2, capm.bottom - reach, x + TAB // 2, top.bottom + 600)
    c.rect(MET3, x - TAB // 2, y - TAB // 2, x + TAB // 2, y + TAB // 2)
    c.square(VIA3, x, y, VIA3_SIZE)
    return x, y


def landing(block, x, y, track):
    """Via2 from a met3 landing at (x, y) down onto a met2 track."""
    block.canvas.square(VIA2, x, y, CUT2)
    track.xs.extend([x - 200, x + 200])


# ---------------------------------------------------------------- block

def main():
    block = Block(TOP)
    c = block.canvas

    # draw the source array, channel on y = 0
    print("drawing the source array")
    array = build_sources(block)
    x_right, y_rail, y_well = array["x_right"], array["y_rail"], array["y_well"]
    well_left, well_right = array["well"]
    xc = x_right // 2 // 5 * 5
    top_buses, bottom_buses = array["buses"]
    x_vdd = min(well_left, 0) - EDGE_CLEAR - SUPPLY_PIN // 2
    for track in array["rails"]:
        track.x1 = x_vdd - SUPPLY_PIN // 2

    # lay the vss rail and the mode_b line above the array's n-well
    y_vss = y_well + VSS_RISE
    y_mode_b = y_vss + MODE_B_RISE
    mode_b = block.track("mode_b", y_mode_b, TRACK_WIDTH)
    for side in (-1, 1):
        gate_x, y_gate = array["joins"][side]["mode_b"]
        block.wire(MET2, gate_x, y_gate, gate_x, y_mode_b, 400)
        mode_b.xs.append(gate_x)

    # draw the load row above them, OUTP, CT and OUTN heads down
    print("drawing the load row")
    load = build_load(block, xc, y_mode_b + LOAD_RISE)
    joins = load["joins"]

    # lay the branch tracks and the deep n-well's bottom above the load row
    y_dnwell = load["top"] + WELL_CLEAR + RING_OUTSIDE
    branch = {"branch_p": block.track("branch_p", y_dnwell + 300, TRACK_WIDTH),
              "branch_n": block.track("branch_n", y_dnwell + 300 + TRACK_PITCH, TRACK_WIDTH)}
    for net in ("branch_p", "branch_n"):
        x, y = joins[net]
        block.stub(x, y, net, list(branch.values()), 1)
    y_hole = y_dnwell + RING_INSIDE

    # draw the CMFB quad in the middle p-well and the LN switch halves on either side
    print("drawing the LN switch and the CMFB quad in their p-wells")
    probe_quad_width = 4 * Device("probe", "n", INPUT["w"] / 2, INPUT["l"], 1, d="d", g="g", s="s", d_side=1,
                                  s_side=-1, g_side=1).width + 3 * DEVICE_GAP
    inner = probe_quad_width // 2 + ISLAND_CLEAR + STRIPE
    switches = build_switches(block, xc, inner, y_hole, list(branch.values()))
    oy_quad = y_hole + ISLAND_CLEAR + 1150 + 150
    quad = build_quad(block, xc, oy_quad)
    tracks = quad["tracks"]
    mode = block.track("mode", switches["y_gate"], TRACK_WIDTH)
    for xs in switches["gates"]:
        for x in xs:
            block.via1(x, switches["y_gate"])
            mode.xs.append(x)

    # tap the deep n-well's top and run that vdd rail along the block
    y_top = tracks["cmfb"].y + RAIL_GAP
    holes = switches["holes"] + [quad["hole"]]
    dnwell_left = min(h.left for h in holes) - RING_INSIDE
    dnwell_right = max(h.right for h in holes) + RING_INSIDE
    dnwell_top = y_top + 250 + 350
    block.ring(dnwell_left, y_dnwell, dnwell_right, dnwell_top, holes)

    # run the tail line from the tail rail out of the deep n-well to the tail device
    tail = block.track("tail", quad["tail"].y, 400)
    tail_x = quad["x0"] + quad["width"]
    rail_landing(block, tail_x, tail.y, 400, 500)
    tail.xs.append(tail_x)
    x_tail = dnwell_right + RING_OUTSIDE + 1300
    tail_device = build_tail(block, x_tail, tail, tail.y - TRACK_PITCH)

    # place the mirror beside the deep n-well, clear of it
    print("drawing the mirror, tail and mode inverter")
    x_mirror = dnwell_right + DNWELL_CLEAR + 800
    mirror = build_mirror(block, x_mirror, tracks["mirror"].y, [tracks["mirror"], tracks["cmfb"]])

    # place the inverter past the mirror, its rails level with the top vdd rail
    x_inverter = mirror["well"][2] + 1300 + 1000
    inverter = build_inverter(block, x_inverter, y_top, mode, mode_b, x_vdd - SUPPLY_PIN // 2)
    rail(block, "vdd", y_top, dnwell_left, dnwell_right, dnwell_left + WELL_TAP, dnwell_right - WELL_TAP, "n")
    mirror_vdd = mirror["vdd"]
    block.wire(MET1, mirror_vdd.x2 - 300, mirror_vdd.y, mirror_vdd.x2 - 300, y_top, 600)
    tail_vss = tail_device["vss"]
    block.wire(MET1, tail_vss.x2 - 300, tail_vss.y, tail_vss.x2 - 300, y_vss, 600)

    # place the Miller capacitor past the inverter, its top plate's tab on the ct track
    print("drawing the capacitors and the divider")
    miller = nm(MILLER)
    capm_left = inverter["right"] + 1000
    miller_x = capm_left + miller // 2
    miller_y = y_top + 600 - miller // 2
    miller_bottom, miller_top, miller_capm = mim(block, miller_x, miller_y, MILLER)
    x, y = top_tab(block, miller_top, miller_capm, "left", tracks["ct"].y)
    landing(block, x, y, tracks["ct"])
    ct_x, ct_y = joins["ct"]
    block.stack(ct_x - 400, ct_y - 300, ct_x + 400, ct_y + 300, MET1, MET3)
    c.rect(MET3, ct_x - COLUMN_WIDTH // 2, ct_y, ct_x + COLUMN_WIDTH // 2, tracks["ct"].y + 200)
    landing(block, ct_x, tracks["ct"].y, tracks["ct"])

    # drop pg from the Miller's bottom plate over the array's last dummy, to both pg buses and the bottom edge
    y_edge = -y_well
    pg_x = x_right - array["shift"] - array["dummy_width"] // 2
    block.column("pg", pg_x, [top_buses["pg"], bottom_buses["pg"]], width=OUTPUT_COLUMN)
    c.rect(MET3, pg_x - OUTPUT_COLUMN // 2, y_edge, pg_x + OUTPUT_COLUMN // 2, miller_bottom.bottom + 100)

    # drop outp and outn from the load's bottom joins through the array to the bottom edge
    for net in ("outp", "outn"):
        x, y = joins[net]
        block.stack(x - 400, y - 300, x + 400, y + 300, MET1, MET3)
        block.column(net, x, [top_buses[net], bottom_buses[net]], width=OUTPUT_COLUMN)
        c.rect(MET3, x - OUTPUT_COLUMN // 2, y_edge, x + OUTPUT_COLUMN // 2, y)

    # tie the load's dummies to the vss rail
    for x in load["dummies"]:
        c.rect(MET1, x - 295, y_vss, x + 295, load["y_low"])

    # place the decoupling capacitors left of the deep n-well: decouple_h (vdd over vcm) outside, decouple_l
    # (vcm over vss) inside, both tops a tab below the vcm track
    decouple = nm(DECOUPLE)
    capm_top = tracks["vcm"].y - TAB // 2 - TAB_CLEAR
    high_x = x_vdd + SUPPLY_PIN // 2 + TAB_CLEAR + decouple // 2
    low_x = high_x + decouple + PLATE_GAP
    high_bottom, high_top, high_capm = mim(block, high_x, capm_top - decouple // 2, DECOUPLE)
    low_bottom, low_top, low_capm = mim(block, low_x, capm_top - decouple // 2, DECOUPLE)
    # join decouple_h's top plate to the vdd column and its bottom plate to the vcm track
    top_tab(block, high_top, high_capm, "left", high_capm.center().y, high_capm.left - x_vdd)
    c.rect(MET3, high_bottom.right - 1200, high_bottom.top - 100, high_bottom.right - 400, tracks["vcm"].y + 200)
    landing(block, high_bottom.right - 800, tracks["vcm"].y, tracks["vcm"])
    # join decouple_l's top plate to the vcm track
    x, y = top_tab(block, low_top, low_capm, "up", low_capm.left + 1200)
    landing(block, x, y, tracks["vcm"])

    # draw the divider under the decoupling plates, its joins at the bottom
    divider_width = (2 * DIVIDER_PIECES - 1) * DIVIDER_PITCH
    divider_x = (high_capm.left + low_capm.right) // 2 - divider_width // 2
    divider = build_divider(block, divider_x // 5 * 5, low_capm.top - 2 * resistor_span(DIVIDER_PIECE))
    ends = divider["ends"]
    # join the vss head down to the vss rail, the vcm join up to the vcm track, the vdd head left to the vdd column
    x, y = ends["vss"]
    c.rect(MET1, x - 130, y_vss, x + 130, y)
    x, y = ends["vcm"]
    via_drop(block, x, y)
    c.rect(MET2, x - CUT1_PITCH - 160, y - 200, x + CUT1_PITCH + 160, y + 200)
    c.rect(MET2, x - 300, y, x + 300, tracks["vcm"].y)
    x, y = ends["vdd"]
    via_drop(block, x, y, along_y=True)
    divider_vdd = block.track("vdd", y, LINE_WIDTH)
    c.rect(MET2, x - 200, y - CUT1_PITCH - 160, x + 200, y + CUT1_PITCH + 160)
    divider_vdd.xs.append(x)

    # lay the vss rail along the band, from the divider to the vss column past the Miller, and drop decouple_l's
    # bottom plate onto it
    x_vss = miller_bottom.right + PLATE_CLEAR + SUPPLY_PIN // 2
    band_vss = rail(block, "vss", y_vss, divider["left"], x_vss + SUPPLY_PIN // 2, divider["left"] + 300,
                    x_vss - SUPPLY_PIN // 2 - 300, "p")
    inverter["vss"].x2 = x_vss + SUPPLY_PIN // 2
    low_vss_x = low_capm.right - 1500
    block.column("vss", low_vss_x, [band_vss], width=SUPPLY_PIN)
    c.rect(MET3, low_vss_x - SUPPLY_PIN // 2, y_vss, low_vss_x + SUPPLY_PIN // 2, low_bottom.bottom + 100)

    # run the supply columns at the sides, from the bottom edge up
    vdd_tracks = array["rails"] + [array["joins"][-1]["vdd_line"], divider_vdd, inverter["vdd"]]
    block.column("vdd", x_vdd, vdd_tracks, width=SUPPLY_PIN)
    c.rect(MET3, x_vdd - SUPPLY_PIN // 2, y_edge, x_vdd + SUPPLY_PIN // 2, y_top)
    block.column("vss", x_vss, [band_vss, inverter["vss"]], width=SUPPLY_PIN)
    c.rect(MET3, x_vss - SUPPLY_PIN // 2, y_edge, x_vss + SUPPLY_PIN // 2, y_top)

    print(f"centre {xc / 1000:.2f} um, deep n-well {dnwell_left / 1000:.2f} to {dnwell_right / 1000:.2f} um")

    # label the ports at the bottom edge, and on their lines
    block.draw_tracks()
    for net, x, width in (("outp", joins["outp"][0], OUTPUT_COLUMN), ("outn", joins["outn"][0], OUTPUT_COLUMN),
                          ("pg", pg_x, OUTPUT_COLUMN), ("vdd", x_vdd, SUPPLY_PIN), ("vss", x_vss, SUPPLY_PIN)):
        block.pin(MET3, net, x, y_edge + width // 2, width)
    for net, track in (("cmfb", tracks["cmfb"]), ("nbias", tail_device["nbias"]), ("mode", mode)):
        block.pin(MET2, net, track.x2 - 200, track.y, TRACK_WIDTH)
    # label the probed and inner nets
    for net, track in (("tail", tail), ("ct", tracks["ct"]), ("vcm", tracks["vcm"]), ("mirror", tracks["mirror"]),
                       ("mode_b", mode_b), ("branch_p", branch["branch_p"]), ("branch_n", branch["branch_n"])):
        c.text(LABEL[MET2], net, (track.x1 + track.x2) // 10 * 5, track.y)

    # move the corner to the origin, and write
    box = block.top.bbox()
    block.top.transform(db.Trans(-box.left, -box.bottom))
    write(block.layout, block.top, OUTPUT, "jujam_if_load")
    return 0


if __name__ == "__main__":
    sys.exit(main())
