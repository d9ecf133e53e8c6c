# JUJAM V_B generator layout

import os
import sys

import klayout.db as db

from drawing import (
    COLUMN_WIDTH, DEVICE_GAP, Device, Drawing, HEAD_LICON, LABEL, LVTN, LVTN_ENCLOSURE, MET1, MET2, MET3, NWELL,
    NWELL_ENCLOSURE, RAIL_GAP, RAIL_WIDTH, RPM_SIDE, RPM_WIDTH, Row, STRAP_GAP, STRAP_H, TAP_HEIGHT, TRACK_CLEAR,
    TRACK_PITCH, VIA1, VIA1_PITCH, VIA2, VIA2_SIZE, VIA_SIZE, draw_resistor, nm, rail, resistor_implants,
    resistor_span, write,
)

# Replica, drawn as the core's unit fingers: the same L, finger width, orientation and contacts.
FINGER_WIDTH = 1.0          # um, the core's unit finger
REPLICA_L = 0.5             # um, the core's unit L
REPLICA_FINGERS = 8         # eight fingers of a unit, for the section current's mismatch
DUMMY_FINGERS = 3           # tied-off dummy at each side of the replica, as at the core's row ends

# Mirrors and references, as in spice/jujam_vb_gen.spice: (total W in um, L in um, fingers)
REFERENCE = (2, 4, 1)       # IREF diode
TRACK = (32, 4, 4)          # Widlar device, 16 times the reference
NBIAS_DIODE = (2, 1, 1)     # CMFB tail reference
SWITCH = (6.66, 0.15, 3)    # replica switch, 8/24 of a base switch
MIRROR_L = 2                # feed, feed_out and feed_nbias share L
MIRROR_FINGER = 8           # um, feed and feed_out
FEED_OUT_FINGERS = 16
NBIAS_FINGER = 6.5          # um, feed_nbias's two fingers

# Resistors, res_high_po_0p35
RESISTOR_WIDTH = 0.35
# The Widlar resistor in two equal segments joined on met1, as in the schematic.
TRACK_RESISTOR = 64.0
TRACK_SEGMENTS = 2
FILTER_RESISTOR = 35.0      # one segment, no fold

# Output
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "jujam_vb_gen.gds")
TOP = "jujam_vb_gen"

# Block-specific pitches, in nm
CORE_GAP = 1290             # diffusion gap between the core's array items: two strip pitches less a strip
SUPPLY_PIN = 2000           # vdd and vss columns and pins
RESISTOR_CLEAR = 1200       # tap or n-well edge to resistor poly
SEGMENT_PITCH = 1200        # between the Widlar resistor's segments
VDD_RAIL_GAP = 300          # past the last minus track, where a row has no tracks there


class Transposed:
    """A canvas with x and y exchanged, to draw draw_resistor's bodies along x."""

    def __init__(self, canvas):
        self.canvas = canvas

    def rect(self, layer, x1, y1, x2, y2):
        self.canvas.rect(layer, y1, x1, y2, x2)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, y, x, size)


def place_gaps(items, start):
    """(device, gap after it) in a row from start."""
    placements, x = [], start
    for device, gap in items:
        placements.append((x, device))
        x += device.width + gap
    return placements, x - gap


def nmos_devices():
    """Replica and switch at the left, then the Widlar pair and the CMFB tail reference."""
    w, l, nf = SWITCH
    switch = Device("switch", "n", w, l, nf, d="rep_s", g="vdd", s="vss", d_side=-1, s_side=-1, g_side=1)
    replica = Device("replica", "n", REPLICA_FINGERS * FINGER_WIDTH, REPLICA_L, REPLICA_FINGERS,
                     d="rep", g="rep", s="rep_s", d_side=1, s_side=-1, g_side=1, lvt=True)
    dummy = lambda: Device("dummy", "n", DUMMY_FINGERS * FINGER_WIDTH, REPLICA_L, DUMMY_FINGERS,
                           d="vss", g="vss", s="vss", d_side=-1, s_side=-1, g_side=-1, lvt=True, tie=True)
    w, l, nf = TRACK
    track = Device("track", "n", w, l, nf, d="feed", g="iref", s="track_s", d_side=1, s_side=-1, g_side=1, lvt=True)
    w, l, nf = REFERENCE
    reference = Device("reference", "n", w, l, nf, d="iref", g="iref", s="vss", d_side=1, s_side=-1, g_side=1, lvt=True)
    w, l, nf = NBIAS_DIODE
    diode = Device("nbias_diode", "n", w, l, nf, d="nbias", g="nbias", s="vss", d_side=1, s_side=-1, g_side=1,
                   lvt=True)
    # Space the replica and its dummies as the core spaces its half units.
    items = [(switch, CORE_GAP), (dummy(), CORE_GAP), (replica, CORE_GAP), (dummy(), DEVICE_GAP),
             (track, DEVICE_GAP), (reference, DEVICE_GAP), (diode, DEVICE_GAP)]
    return items


def pmos_devices():
    """Feed in the middle of feed_out's two halves, feed_nbias's fingers outside them, dummies at the ends.

    feed_out's halves and feed_nbias's fingers are point-symmetric about feed,
    so all three share one centroid along the row.
    """
    mirror = lambda name, w, nf, drain, **kind: Device(name, "p", w, MIRROR_L, nf, d=drain, g="feed", s="vdd",
                                                       d_side=1, s_side=-1, g_side=1, lvt=True, **kind)
    half = FEED_OUT_FINGERS // 2
    out = lambda: mirror("feed_out", MIRROR_FINGER * half, half, "rep")
    nbias = lambda: mirror("feed_nbias", NBIAS_FINGER, 1, "nbias")
    dummy = lambda: Device("dummy", "p", MIRROR_FINGER, MIRROR_L, 1, d="vdd", g="vdd", s="vdd",
                           d_side=-1, s_side=-1, g_side=-1, lvt=True, tie=True)
    row = [dummy(), nbias(), out(), mirror("feed", MIRROR_FINGER, 1, "feed"), out(), nbias(), dummy()]
    return [(device, DEVICE_GAP) for device in row]


def lvtn_over(canvas, row, placements):
    """One LVTN over a row's lvt devices; the devices' own boxes, 0.5 um apart, would leave 0.14 um gaps."""
    xs = [x for x, device in placements if device.lvt] + [x + device.width for x, device in placements if device.lvt]
    low, high = row.y(-LVTN_ENCLOSURE), row.y(row.w_max + LVTN_ENCLOSURE)
    canvas.rect(LVTN, min(xs) - LVTN_ENCLOSURE, min(low, high), max(xs) + LVTN_ENCLOSURE, max(low, high))


def via_stack(block, x, y, met3_to=None):
    """Head met1 to met2 and met3: three via1 along the head, one via2 over them."""
    c = block.canvas
    for k in (-1, 0, 1):
        c.square(VIA1, x + k * VIA1_PITCH, y, VIA_SIZE)
    c.rect(MET2, x - VIA1_PITCH - 160, y - 200, x + VIA1_PITCH + 160, y + 200)
    c.square(VIA2, x, y, VIA2_SIZE)
    if met3_to is not None:
        c.rect(MET3, x - COLUMN_WIDTH // 2, min(y - 200, met3_to), x + COLUMN_WIDTH // 2, max(y + 200, met3_to))


def main():
    block = Drawing(TOP)
    c = block.canvas

    # place the NMOS row, diffusion from y = 0 up
    n_placements, n_end = place_gaps(nmos_devices(), 0)
    nmos = Row(block, n_placements, 0, 1, 0, 1)
    n_plus_nets = ["rep", "iref", "feed", "nbias", "vdd"]
    n_plus = {net: block.track(net, nmos.y(nmos.plus_u(k))) for k, net in enumerate(n_plus_nets)}
    n_minus = {net: block.track(net, nmos.y(nmos.minus_u(k))) for k, net in enumerate(["rep_s", "track_s"])}

    # stack the PMOS row above its tracks
    p_placements, p_end = place_gaps(pmos_devices(), 0)
    probe = Row(block, p_placements, 0, 1, 0, 1)
    p_plus_nets = ["feed", "rep", "nbias"]
    lowest = n_plus[n_plus_nets[-1]].y + TRACK_PITCH
    pmos = Row(block, p_placements, 0, 1, lowest + probe.plus_u(len(p_plus_nets) - 1), -1)
    p_plus = {net: block.track(net, pmos.y(pmos.plus_u(k))) for k, net in enumerate(p_plus_nets)}

    # lay the p-tap and n-tap rails
    x_left, x_right = -NWELL_ENCLOSURE - 100, max(n_end, p_end) + NWELL_ENCLOSURE + 100
    vss_y = nmos.y(nmos.minus_u(len(n_minus) - 1) - RAIL_GAP)
    vss = rail(block, "vss", vss_y, x_left, x_right, x_left + 300, x_right - 300, "p")
    vdd_y = pmos.y(-(STRAP_GAP + STRAP_H + TRACK_CLEAR + RAIL_WIDTH // 2 + VDD_RAIL_GAP))
    vdd = rail(block, "vdd", vdd_y, x_left, x_right, x_left + NWELL_ENCLOSURE, x_right - NWELL_ENCLOSURE, "n")

    # draw the devices and their stubs
    nmos.route(list(n_plus.values()), list(n_minus.values()) + [vss])
    pmos.route(list(p_plus.values()), [vdd])
    lvtn_over(c, nmos, n_placements)
    lvtn_over(c, pmos, p_placements)

    # cover the PMOS row with n-well
    p_low, _ = pmos.diffusion_y("p")
    c.rect(NWELL, x_left, p_low - NWELL_ENCLOSURE, x_right, vdd_y + TAP_HEIGHT // 2 + NWELL_ENCLOSURE)
    well_top = vdd_y + TAP_HEIGHT // 2 + NWELL_ENCLOSURE

    # draw the filter resistor above the n-well
    centre = {d.name: x + d.width // 2 for x, d in n_placements}
    half_width = nm(RESISTOR_WIDTH) // 2
    filter_y = well_top + RESISTOR_CLEAR + half_width
    filter_x = centre["replica"] + nm(FILTER_RESISTOR) // 2 + HEAD_LICON // 2
    heads = draw_resistor(Transposed(c), filter_y, filter_x, RESISTOR_WIDTH, FILTER_RESISTOR)
    rep_x, vb_x = sorted(u for _, u in heads)
    y_top = filter_y + max(half_width + RPM_SIDE, -(-RPM_WIDTH // 10) * 5)

    # fold the Widlar resistor below the p-tap
    segment = TRACK_RESISTOR / TRACK_SEGMENTS
    upper_y = vss_y - TAP_HEIGHT // 2 - RESISTOR_CLEAR - half_width
    lower_y = upper_y - SEGMENT_PITCH
    middle_x = (x_left + x_right) // 2 // 5 * 5
    segment_heads = {}
    for name, y in (("upper", upper_y), ("lower", lower_y)):
        heads = draw_resistor(Transposed(c), y, middle_x, RESISTOR_WIDTH, segment, implants=False)
        segment_heads[name] = sorted(u for _, u in heads)
    span = resistor_span(segment)
    resistor_implants(Transposed(c), lower_y - half_width, middle_x - span, upper_y + half_width, middle_x + span)
    y_bottom = lower_y - half_width - RPM_SIDE
    left_x, right_x = segment_heads["upper"]
    # Join the right heads on met1, the upper left head to the rail on met1,
    # and the lower left head to track_s on met2, across the rail.
    c.rect(MET1, right_x - 300, lower_y - 130, right_x + 300, upper_y + 130)
    c.rect(MET1, left_x - 300, upper_y - 130, left_x + 300, vss_y)
    via_x = left_x + 600
    c.square(VIA1, via_x, lower_y, VIA_SIZE)
    c.rect(MET2, via_x - 200, lower_y - 160, via_x + 200, n_minus["track_s"].y)
    n_minus["track_s"].xs.append(via_x)

    # run met3 columns between the rows and to the pins
    block.column("rep", rep_x, [n_plus["rep"], p_plus["rep"]])
    via_stack(block, rep_x, filter_y, p_plus["rep"].y)
    block.column("feed", centre["track"], [n_plus["feed"], p_plus["feed"]])
    block.column("nbias", centre["nbias_diode"], [n_plus["nbias"], p_plus["nbias"]])
    c.rect(MET3, centre["nbias_diode"] - COLUMN_WIDTH // 2, n_plus["nbias"].y, centre["nbias_diode"] + COLUMN_WIDTH // 2,
           y_top)
    block.column("iref", centre["reference"], [n_plus["iref"]])
    c.rect(MET3, centre["reference"] - COLUMN_WIDTH // 2, y_bottom, centre["reference"] + COLUMN_WIDTH // 2,
           n_plus["iref"].y)
    via_stack(block, vb_x, filter_y, y_top)

    # run supply columns to the top edge
    vdd_x, vss_x = x_left + SUPPLY_PIN // 2, x_right - SUPPLY_PIN // 2
    block.column("vdd", vdd_x, [n_plus["vdd"], vdd], width=SUPPLY_PIN)
    c.rect(MET3, vdd_x - SUPPLY_PIN // 2, n_plus["vdd"].y, vdd_x + SUPPLY_PIN // 2, y_top)
    block.column("vss", vss_x, [vss], width=SUPPLY_PIN)
    c.rect(MET3, vss_x - SUPPLY_PIN // 2, vss_y, vss_x + SUPPLY_PIN // 2, y_top)
    block.draw_tracks()

    # label the ports: iref on the outer edge, the rest facing the mixer
    block.pin(MET3, "iref", centre["reference"], y_bottom + COLUMN_WIDTH // 2, COLUMN_WIDTH)
    block.pin(MET3, "vb", vb_x, y_top - COLUMN_WIDTH // 2, COLUMN_WIDTH)
    block.pin(MET3, "nbias", centre["nbias_diode"], y_top - COLUMN_WIDTH // 2, COLUMN_WIDTH)
    block.pin(MET3, "vdd", vdd_x, y_top - SUPPLY_PIN // 2, SUPPLY_PIN)
    block.pin(MET3, "vss", vss_x, y_top - SUPPLY_PIN // 2, SUPPLY_PIN)

    # label the probed nets
    for name, track in (("feed", p_plus["feed"]), ("rep", n_plus["rep"]), ("rep_s", n_minus["rep_s"]),
                        ("track_s", n_minus["track_s"])):
        c.text(LABEL[MET2], name, (track.x1 + track.x2) // 10 * 5, track.y)

    # move the corner to the origin
    box = block.top.bbox()
    block.top.transform(db.Trans(-box.left, -box.bottom))

    # write
    write(block.layout, block.top, OUTPUT, "jujam_vb_gen")
    print(f"replica {REPLICA_FINGERS} fingers of {FINGER_WIDTH} um x {REPLICA_L} um;"
          f" Widlar resistor {TRACK_SEGMENTS} x {segment} um, filter {FILTER_RESISTOR} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
