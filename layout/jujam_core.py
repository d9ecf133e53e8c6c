# JUJAM core layout

import os
import sys

import klayout.db as db

# Device sizes, as in spice/jujam_core.spice: (total W in um, fingers).
# Pair B uses the same sizes as pair A. A resize is a change to one entry.
UNIT = {"w": 12.0, "l": 0.5, "nf": 12}    # nfet_01v8_lvt transconductor unit
DUMMY_FINGERS = 3                         # dummy at each row end, at least; the bus columns land on its strips
LOGIC_L = 0.15                            # every LO-path and mode device
MODE_INVERTER = {"n": (0.5, 1), "p": (1, 1)}
BASE_PATH = {
    "nor_n": (1, 1), "nor_p": (4, 2),         # NOR2: each of the two parallel NMOS and two series PMOS
    "first_n": (2, 1), "first_p": (4, 2),
    "driver_n": (5, 2), "driver_p": (10, 4),
    "switch_n": (20, 10), "switch_p": (40, 20),
}
SEGMENT_PATH = {
    "nor_n": (2, 1), "nor_p": (8, 4),
    "first_n": (4, 2), "first_p": (8, 4),
    "driver_n": (10, 4), "driver_p": (20, 8),
    "switch_n": (40, 20), "switch_p": (80, 40),
}

# Channel buses from row 1 to row 2, and the output and input buses of each row
# from its diffusion outward. Only the static segment buses lie next to a
# source bus of the other pair in low-power mode.
CHANNEL_ORDER = ["sa", "sas", "sbs", "sb"]
BUS_ORDER = ["outp", "outn", "gp", "gn"]
MIRRORED_BUS_ORDER = ["outn", "outp", "gn", "gp"]

# Output
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "jujam_core.gds")
TOP = "jujam_core"

# GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# Rules and pitches, in nm (5 nm grid)
SD = 290                 # source or drain contact region between gates, as in the kit's area formula
POLY_END = 150           # poly past diffusion, away from the strap
STRAP_GAP = 300          # diffusion to gate strap
STRAP_H = 330            # poly strap, encloses its licon by 80
CONTACT = 170            # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
CONTACT_END = 60         # diffusion past the last licon along a strip
M1_WIDTH = 260           # met1 strip, encloses a via by 55
VIA_SIZE = 150
VIA_END = 85             # met1 and met2 past a via at a wire end
VIA2_SIZE = 200
VIA1_PITCH = 320         # via1 at its 170 spacing
VIA2_PITCH = 400         # via2 at its 200 spacing
VIA1_ROOM = 260          # met1 or met2 width that one via1 needs, 55 each side
VIA2_ROOM_X = 370        # met3 width that one via2 needs, 85 each side
VIA2_ROOM_Y = 280        # met2 height that one via2 needs, 40 each side
TRACK_WIDTH = 300        # met2 logic track
TRACK_PITCH = 500
BUS_WIDTH = 600          # met2 bus to the outputs and inputs
BUS_PITCH = 900
SOURCE_BUS_WIDTH = 1000  # each bus carries up to 480 uA along the array, so its drop stays near 1 mV
CHANNEL_PITCH = 1400
TRACK_CLEAR = 300        # gate strap to the edge of the first track
RAIL_WIDTH = 600         # met1 over a tap strip
OUTER_RAIL_WIDTH = 2000  # the switches' return to the vss pins, under the 3 um wide-metal spacing rule
TAP_HEIGHT = 500
RAIL_GAP = 800           # last track to rail, centre to centre
COLUMN_WIDTH = 400       # met3 column
COLUMN_PITCH = 800
VDD_LINE_WIDTH = 2000    # met2 from the middle vdd pin to both blocks' columns; 0.6 um put 17 to 27 ohm there
SUPPLY_COLUMN_WIDTH = 1000  # vss and vdd columns, wide enough for via arrays at their rails
DEVICE_GAP = 500         # diffusion to diffusion inside a group
GROUP_GAP = 1200         # NMOS group to PMOS group
NWELL_ENCLOSURE = 200
IMPLANT_ENCLOSURE = 130
LVTN_ENCLOSURE = 180
CHANNEL_CLEAR = 400      # bus edge to the diffusion that it serves
STRAP_LENGTH = 2400      # array edge to the first switch, the same for all four source straps


def nm(um):
    """Length in nm on the 5 nm grid."""
    value = int(round(um * 1000))
    if value % 5:
        raise ValueError(f"{um} um is off the 5 nm grid")
    return value


def grid(value):
    """Round down to the 5 nm grid."""
    return (value // 5) * 5


class Frame:
    """Maps a device's (x, u) to the top cell: x' = ox + sx x, y' = oy + sy u."""

    def __init__(self, ox=0, oy=0, sx=1, sy=1):
        self.ox, self.oy, self.sx, self.sy = ox, oy, sx, sy

    def x(self, x):
        return self.ox + self.sx * x

    def y(self, u):
        return self.oy + self.sy * u

    def box(self, x1, u1, x2, u2):
        xa, xb, ya, yb = self.x(x1), self.x(x2), self.y(u1), self.y(u2)
        return db.Box(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))


class Canvas:
    """One cell and its layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, box):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(box)

    def rect(self, layer, x1, y1, x2, y2):
        self.box(layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))


class Device:
    """One MOSFET: fingers, nets and the side (+1 or -1 in u) that each terminal leaves by."""

    def __init__(self, name, kind, w_total, l, nf, d, g, s, d_side, s_side, g_side, lvt=False, tie=False):
        self.name, self.kind, self.lvt, self.tie = name, kind, lvt, tie
        self.nf = nf
        self.l = nm(l)
        self.w = nm(w_total / nf)
        self.nets = {"d": d, "g": g, "s": s}
        self.sides = {"d": d_side, "s": s_side, "g": g_side}
        self.pitch = self.l + SD
        self.width = nf * self.l + (nf + 1) * SD

    def strips(self):
        """(x centre, terminal) of each source or drain strip; sources at the ends."""
        return [(SD // 2 + k * self.pitch, "s" if k % 2 == 0 else "d") for k in range(self.nf + 1)]

    def strap_u(self):
        if self.sides["g"] > 0:
            return self.w + STRAP_GAP + STRAP_H // 2
        return -STRAP_GAP - STRAP_H // 2

    def gate_xs(self):
        """Strips where the gate is contacted: those that leave by the other side, or all when tied."""
        if self.tie:
            return [x for x, _ in self.strips()]
        xs = [x for x, terminal in self.strips() if self.sides[terminal] != self.sides["g"]]
        if not xs:
            raise ValueError(f"{self.name}: no free strip for the gate contact")
        return xs


def draw_device(canvas, frame, device):
    """Diffusion, fingers, strap, contacts and the met1 of each strip, in the device's frame."""
    w, width = device.w, device.width
    box = lambda layer, x1, u1, x2, u2: canvas.box(layer, frame.box(x1, u1, x2, u2))

    # diffusion and implants
    box(DIFF, 0, 0, width, w)
    # Reach half the device gap sideways, so that the implants of neighbours merge.
    implant = NSDM if device.kind == "n" else PSDM
    side = DEVICE_GAP // 2 + 5
    box(implant, -side, -IMPLANT_ENCLOSURE, width + side, w + IMPLANT_ENCLOSURE)
    if device.lvt:
        box(LVTN, -LVTN_ENCLOSURE, -LVTN_ENCLOSURE, width + LVTN_ENCLOSURE, w + LVTN_ENCLOSURE)

    # fingers and gate strap
    strap = device.strap_u()
    if device.sides["g"] > 0:
        finger_low, finger_high = -POLY_END, strap + STRAP_H // 2
    else:
        finger_low, finger_high = strap - STRAP_H // 2, w + POLY_END
    for k in range(device.nf):
        x = SD + k * device.pitch
        box(POLY, x, finger_low, x + device.l, finger_high)
    box(POLY, 0, strap - STRAP_H // 2, width, strap + STRAP_H // 2)
    box(NPC, -100, strap - 185, width + 100, strap + 185)
    box(LI, -40, strap - 115, width + 40, strap + 115)

    # source and drain strips
    licons = max(1, (w - 2 * CONTACT_END + LICON_PITCH - CONTACT) // LICON_PITCH)
    licon_start = grid((w - (licons * LICON_PITCH - (LICON_PITCH - CONTACT))) // 2)
    li_low = licon_start - 80
    li_high = licon_start + (licons - 1) * LICON_PITCH + CONTACT + 80
    mcons = max(1, (li_high - li_low - CONTACT) // MCON_PITCH + 1)
    mcon_start = li_low + grid((li_high - li_low - (mcons * MCON_PITCH - (MCON_PITCH - CONTACT))) // 2)
    strips = []
    for x, terminal in device.strips():
        for k in range(licons):
            u = licon_start + k * LICON_PITCH
            box(LICON, x - 85, u, x + 85, u + CONTACT)
        box(LI, x - 85, li_low, x + 85, li_high)
        for k in range(mcons):
            u = mcon_start + k * MCON_PITCH
            box(MCON, x - 85, u, x + 85, u + CONTACT)
        m1_low, m1_high = mcon_start - 60, mcon_start + (mcons - 1) * MCON_PITCH + CONTACT + 60
        box(MET1, x - M1_WIDTH // 2, m1_low, x + M1_WIDTH // 2, m1_high)
        strips.append((x, terminal, (m1_low + m1_high) // 2))

    # gate contacts at every free strip, to keep the strap's poly short
    for x in device.gate_xs():
        box(LICON, x - 85, strap - 85, x + 85, strap + 85)
        box(MCON, x - 85, strap - 85, x + 85, strap + 85)
        box(MET1, x - M1_WIDTH // 2, strap - 145, x + M1_WIDTH // 2, strap + 145)
    return strips


class Track:
    """A horizontal met2 track, or a met1 rail over a tap strip (kind 'rail')."""

    def __init__(self, net, y, width=TRACK_WIDTH, kind="met2", x1=None, x2=None, tap=None):
        self.net, self.y, self.width, self.kind = net, y, width, kind
        self.x1, self.x2 = x1, x2
        self.tap = tap
        self.xs = []

    def reaches(self, x):
        if self.kind == "rail":
            return self.x1 + M1_WIDTH // 2 <= x <= self.x2 - M1_WIDTH // 2
        return True


class Core:
    """The top cell, its tracks and the helpers that wire to them."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.canvas = Canvas(self.layout, self.top)
        self.tracks = []

    def track(self, *args, **keywords):
        track = Track(*args, **keywords)
        self.tracks.append(track)
        return track

    def via1(self, x, y):
        self.canvas.square(VIA1, x, y, VIA_SIZE)

    def stub(self, x, y_from, net, side_tracks, toward):
        """Met1 from y_from to the farthest track of net on one side, with a via at each met2 track of it."""
        targets = [t for t in side_tracks if t.net == net and t.reaches(x)]
        if not targets:
            raise ValueError(f"no track for net {net} at x = {x / 1000:.3f} um")
        farthest = max(targets, key=lambda t: toward * t.y)
        if farthest.kind == "rail":
            y_end = farthest.y
        else:
            y_end = farthest.y + toward * (VIA_SIZE // 2 + VIA_END)
        self.canvas.rect(MET1, x - M1_WIDTH // 2, y_from, x + M1_WIDTH // 2, y_end)
        for track in targets:
            if track.kind == "met2":
                self.via1(x, track.y)
                track.xs.append(x)

    def column(self, net, x, tracks, pin=None, width=COLUMN_WIDTH):
        """Met3 from the lowest to the highest of its tracks, with via2 (and via1 on a rail) at each.

        A column wider than COLUMN_WIDTH lands through via arrays on a met2 pad,
        so a supply column does not funnel its current through one cut.
        """
        ys = [t.y for t in tracks]
        landing = [self.landing(t, width) for t in tracks]
        end = max([300] + [rows_extent + 85 for _, rows_extent in landing])
        low, high = min(ys) - end, max(ys) + end
        self.canvas.rect(MET3, x - width // 2, low, x + width // 2, high)
        for track, (pad_h, _) in zip(tracks, landing):
            if track.net != net:
                raise ValueError(f"column {net} lands on track {track.net}")
            if track.kind == "rail":
                if not (track.x1 <= x - max(300, width // 2) and x + max(300, width // 2) <= track.x2):
                    raise ValueError(f"column {net} at {x} misses its rail")
                self.via_array(VIA1, VIA_SIZE, VIA1_PITCH, x, track.y, width - VIA1_PITCH,
                               min(pad_h, track.width) - VIA1_ROOM)
                self.canvas.rect(MET2, x - max(200, width // 2), track.y - pad_h // 2,
                                 x + max(200, width // 2), track.y + pad_h // 2)
            else:
                reach = max(0, self.via2_extent(width - VIA2_ROOM_X) + 85 - 200)
                track.xs.extend([x - reach, x + reach])
            self.via_array(VIA2, VIA2_SIZE, VIA2_PITCH, x, track.y, width - VIA2_ROOM_X, pad_h - VIA2_ROOM_Y)
        if pin:
            y = (low + high) // 2
            self.pin(MET3, pin, x, y, width)

    @staticmethod
    def cuts(room, pitch):
        """How many cuts on a pitch fit in room, at least one."""
        return max(1, room // pitch + 1)

    @staticmethod
    def via2_extent(room):
        """Half the span of a via2 row that fits in room."""
        return ((Core.cuts(room, VIA2_PITCH) - 1) * VIA2_PITCH + VIA2_SIZE) // 2

    def landing(self, track, width):
        """Height of the met2 under a column at a track, and the half span of its via2 rows."""
        if width == COLUMN_WIDTH:
            pad_h = 400
        elif track.kind == "rail":
            pad_h = max(700, track.width)
        else:
            pad_h = track.width
        return pad_h, self.via2_extent(pad_h - VIA2_ROOM_Y)

    def via_array(self, layer, size, pitch, x, y, room_x, room_y):
        """Cuts on a pitch, as many as fit in the room, centred on (x, y)."""
        columns, rows = self.cuts(room_x, pitch), self.cuts(room_y, pitch)
        for i in range(columns):
            for j in range(rows):
                cx = x + (2 * i - (columns - 1)) * pitch // 2
                cy = y + (2 * j - (rows - 1)) * pitch // 2
                self.canvas.square(layer, cx, cy, size)

    def pin(self, layer, name, x, y, size):
        """Port label and pin shape on the same metal."""
        self.canvas.square(PIN[layer], x, y, size)
        self.canvas.text(LABEL[layer], name, x, y)

    def draw_tracks(self):
        for track in self.tracks:
            half = track.width // 2
            if track.kind == "rail":
                self.draw_rail(track)
                continue
            if not track.xs:
                raise ValueError(f"track {track.net} connects nothing")
            x1, x2 = min(track.xs) - 200, max(track.xs) + 200
            if track.x1 is not None:
                x1, x2 = min(x1, track.x1), max(x2, track.x2)
            self.canvas.rect(MET2, x1, track.y - half, x2, track.y + half)
            track.x1, track.x2 = x1, x2

    def draw_rail(self, track):
        """Met1 rail over a tap strip, contacted along its length."""
        c = self.canvas
        y, half = track.y, track.width // 2
        c.rect(MET1, track.x1, y - half, track.x2, y + half)
        tap_x1, tap_x2 = track.tap_x1, track.tap_x2
        c.rect(TAP, tap_x1, y - TAP_HEIGHT // 2, tap_x2, y + TAP_HEIGHT // 2)
        implant = PSDM if track.tap == "p" else NSDM
        c.rect(implant, tap_x1 - IMPLANT_ENCLOSURE, y - TAP_HEIGHT // 2 - IMPLANT_ENCLOSURE,
               tap_x2 + IMPLANT_ENCLOSURE, y + TAP_HEIGHT // 2 + IMPLANT_ENCLOSURE)
        c.rect(LI, tap_x1 + 40, y - 85, tap_x2 - 40, y + 85)
        count = (tap_x2 - tap_x1 - 240 - CONTACT) // LICON_PITCH + 1
        start = tap_x1 + grid((tap_x2 - tap_x1 - (count - 1) * LICON_PITCH - CONTACT) // 2)
        for k in range(count):
            c.rect(LICON, start + k * LICON_PITCH, y - 85, start + k * LICON_PITCH + CONTACT, y + 85)
        count = (tap_x2 - tap_x1 - 200 - CONTACT) // MCON_PITCH + 1
        start = tap_x1 + grid((tap_x2 - tap_x1 - (count - 1) * MCON_PITCH - CONTACT) // 2)
        for k in range(count):
            c.rect(MCON, start + k * MCON_PITCH, y - 85, start + k * MCON_PITCH + CONTACT, y + 85)


def rail(core, net, y, x1, x2, tap_x1, tap_x2, tap, width=RAIL_WIDTH):
    track = core.track(net, y, width, "rail", min(x1, x2), max(x1, x2), tap)
    track.tap_x1, track.tap_x2 = min(tap_x1, tap_x2), max(tap_x1, tap_x2)
    return track


class Row:
    """Devices side by side on one diffusion edge (u = 0), with tracks on the +u and -u sides."""

    def __init__(self, core, placements, ox, sx, oy, sy):
        self.core, self.placements = core, placements
        self.ox, self.sx, self.oy, self.sy = ox, sx, oy, sy
        self.w_max = max(device.w for _, device in placements)

    def y(self, u):
        return self.oy + self.sy * u

    def plus_u(self, k, width=TRACK_WIDTH, pitch=TRACK_PITCH):
        return self.w_max + STRAP_GAP + STRAP_H + TRACK_CLEAR + width // 2 + k * pitch

    def minus_u(self, k, width=TRACK_WIDTH, pitch=TRACK_PITCH):
        return -(STRAP_GAP + STRAP_H + TRACK_CLEAR + width // 2 + k * pitch)

    def frame(self, x):
        return Frame(self.ox + self.sx * x, self.oy, self.sx, self.sy)

    def route(self, plus, minus, cells=None):
        """Draw each device (or place its cell) and wire its strips and gate to the tracks."""
        sides = {1: plus, -1: minus}
        for x, device in self.placements:
            frame = self.frame(x)
            if cells and device.name in cells:
                cell, strips = cells[device.name]
                mirror = db.Trans.M0 if self.sy < 0 else db.Trans.R0
                self.core.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(mirror, frame.x(0), frame.y(0))))
            else:
                strips = draw_device(self.core.canvas, frame, device)
            for strip_x, terminal, u in strips:
                side = device.sides[terminal]
                self.core.stub(frame.x(strip_x), frame.y(u), device.nets[terminal], sides[side], self.sy * side)
            if device.tie:
                continue
            for strip_x in device.gate_xs():
                side = device.sides["g"]
                self.core.stub(frame.x(strip_x), frame.y(device.strap_u()), device.nets["g"], sides[side],
                               self.sy * side)

    def diffusion_y(self, kind):
        ys = []
        for _, device in self.placements:
            if device.kind == kind:
                ys += [self.y(0), self.y(device.w)]
        return min(ys), max(ys)


def place(devices, start):
    """Devices one after the other from start, DEVICE_GAP apart."""
    placements, x = [], start
    for device in devices:
        placements.append((x, device))
        x += device.width + DEVICE_GAP
    return placements


def group_width(devices):
    return sum(device.width for device in devices) + DEVICE_GAP * (len(devices) - 1)


def logic_devices(pair, segment, sizes, with_mode):
    """NOR2, two inverters and, in one block, the mode inverter: (NMOS, PMOS).

    The drivers sit next to the gap between the groups, where the column to
    the switch gate runs, so that the driver output stays short. The middle
    net f leaves by the rail side, so that its stubs run beside supply stubs
    and not beside the inverters' other terminals.
    """
    suffix = pair + ("s" if segment else "")
    g, f, n, m = "g" + suffix, "f" + suffix, "n" + suffix, "g" + suffix + "_m"
    d = "d" + pair
    enable = "mode_b" if segment else "vss"
    size = lambda key: sizes[key]
    mos = lambda name, kind, key, **nets: Device(name, kind, size(key)[0], LOGIC_L, size(key)[1], **nets)
    nmos = [
        mos(g + "_n1", "n", "nor_n", d=g, g=d, s="vss", d_side=-1, s_side=1, g_side=1),
        mos(g + "_n2", "n", "nor_n", d=g, g=enable, s="vss", d_side=-1, s_side=1, g_side=1),
        mos(f + "_n", "n", "first_n", d=f, g=g, s="vss", d_side=1, s_side=1, g_side=-1),
        mos(n + "_n", "n", "driver_n", d=n, g=f, s="vss", d_side=-1, s_side=1, g_side=1),
    ]
    pmos = [
        mos(n + "_p", "p", "driver_p", d=n, g=f, s="vdd", d_side=-1, s_side=1, g_side=1),
        mos(f + "_p", "p", "first_p", d=f, g=g, s="vdd", d_side=1, s_side=1, g_side=-1),
        mos(g + "_p2", "p", "nor_p", d=g, g=d, s=m, d_side=-1, s_side=-1, g_side=1),
        mos(g + "_p1", "p", "nor_p", d=m, g=enable, s="vdd", d_side=-1, s_side=1, g_side=1),
    ]
    if with_mode:
        w, fingers = MODE_INVERTER["n"]
        nmos.insert(0, Device("mode_n", "n", w, LOGIC_L, fingers, d="mode_b", g="mode", s="vss",
                              d_side=1, s_side=1, g_side=-1))
        w, fingers = MODE_INVERTER["p"]
        pmos.append(Device("mode_p", "p", w, LOGIC_L, fingers, d="mode_b", g="mode", s="vdd",
                           d_side=1, s_side=1, g_side=-1))
    return nmos, pmos


def switch_devices(pair, segment, sizes):
    suffix = pair + ("s" if segment else "")
    n, source = "n" + suffix, "s" + suffix
    w, fingers = sizes["switch_n"]
    nmos = Device(source + "_n", "n", w, LOGIC_L, fingers, d=source, g=n, s="vss", d_side=-1, s_side=1, g_side=1)
    w, fingers = sizes["switch_p"]
    pmos = Device(source + "_p", "p", w, LOGIC_L, fingers, d=source, g=n, s="vdd", d_side=-1, s_side=1, g_side=1)
    return nmos, pmos


def block_extent(pair, with_mode):
    """(first PMOS x, last PMOS x) of a block: NMOS from the array side, the column gap, PMOS beyond."""
    n_width, p_width = 0, 0
    for segment in (False, True):
        sizes = SEGMENT_PATH if segment else BASE_PATH
        switch_n, switch_p = switch_devices(pair, segment, sizes)
        logic_n, logic_p = logic_devices(pair, segment, sizes, with_mode and segment)
        n_width = max(n_width, switch_n.width, group_width(logic_n))
        p_width = max(p_width, switch_p.width, group_width(logic_p))
    p_start = n_width + GROUP_GAP
    return p_start, p_start + p_width


def build_half(core, pair, segment, channel, v, ox, sx, with_mode, p_start, x_end):
    """Source switch on its channel bus and the LO gates beyond its rail; v = +1 above the channel, -1 below."""
    sizes = SEGMENT_PATH if segment else BASE_PATH
    switch_n, switch_p = switch_devices(pair, segment, sizes)
    logic_n, logic_p = logic_devices(pair, segment, sizes, with_mode)
    suffix = pair + ("s" if segment else "")
    p_end = p_start + max(switch_p.width, group_width(logic_p))
    x = lambda local: ox + sx * local

    # switch row: drains on the channel bus, sources and gate away from it
    oy = channel.y + v * (channel.width // 2 + CHANNEL_CLEAR)
    switch_row = Row(core, [(0, switch_n), (p_start, switch_p)], ox, sx, oy, v)
    gate_track = core.track("n" + suffix, switch_row.y(switch_row.plus_u(0)))
    y_rail = switch_row.y(switch_row.plus_u(0) + RAIL_GAP)

    # shared rails: p-tap under the NMOS, n-tap under the PMOS
    vss = rail(core, "vss", y_rail, x(-1400), x(p_start - 600), x(-1000), x(p_start - 600), "p")
    vdd = rail(core, "vdd", y_rail, x(p_start - 100), x(x_end + COLUMN_PITCH + 600),
               x(p_start - 100), x(p_end), "n")
    switch_row.route([gate_track, vss, vdd], [channel])

    # logic row, facing the rail
    plus_nets = ["f" + suffix, "d" + pair] + (["mode_b"] if segment else ["vss"])
    placements = place(logic_n, 0) + place(logic_p, p_start)
    probe = Row(core, placements, ox, sx, 0, 1)
    u_rail = probe.plus_u(len(plus_nets) - 1) + RAIL_GAP
    logic_row = Row(core, placements, ox, sx, y_rail + v * u_rail, -v)
    plus = [core.track(net, logic_row.y(logic_row.plus_u(k))) for k, net in enumerate(plus_nets)]
    # Keep each inverter's input track away from its output track: the
    # coupling between them acts as Miller capacitance on the weak early stages.
    minus_nets = ["g" + suffix, "n" + suffix, "g" + suffix + "_m"] + (["mode"] if with_mode else [])
    minus = {net: core.track(net, logic_row.y(logic_row.minus_u(k))) for k, net in enumerate(minus_nets)}
    logic_row.route(plus + [vss, vdd], list(minus.values()))
    edge = logic_row.y(logic_row.minus_u(len(minus_nets) - 1) - TRACK_PITCH)

    # driver output to the switch gate, in the gap between the groups
    core.column("n" + suffix, x(p_start - GROUP_GAP + 600), [minus["n" + suffix], gate_track])

    # n-well over both PMOS groups and the n-tap
    ys = list(switch_row.diffusion_y("p")) + list(logic_row.diffusion_y("p"))
    core.canvas.rect(NWELL, x(p_start - 300), min(ys) - NWELL_ENCLOSURE, x(p_end + 300), max(ys) + NWELL_ENCLOSURE)
    return {"edge": edge, "vss": vss, "vdd": vdd, "plus": {t.net: t for t in plus}}


def build_block(core, pair, channels, ox, sx, sy, with_mode):
    """Both halves of one side: base switch on the sy side of the channel, segment switch on the other."""
    p_start, x_end = block_extent(pair, with_mode)
    base = build_half(core, pair, False, channels["s" + pair], sy, ox, sx, False, p_start, x_end)
    segment = build_half(core, pair, True, channels["s" + pair + "s"], -sy, ox, sx, with_mode, p_start, x_end)
    edges = (base["edge"], segment["edge"])
    return {"base": base, "segment": segment, "ox": ox, "sx": sx, "p_start": p_start, "x_end": x_end,
            "top": max(edges), "bottom": min(edges)}


def connect_block(core, block, pair, top_vss, bottom_vss, vdd_line, mode_b_line):
    """Met3 columns: supplies, LO input and MODE_B."""
    x = lambda local: block["ox"] + block["sx"] * local
    base, segment = block["base"], block["segment"]
    # Widen the supply columns to 1 um, so that via arrays replace the
    # single via1 and via2 that each landing had, about 8 ohm in series.
    core.column("vss", x(-800), [top_vss, bottom_vss, base["vss"], segment["vss"]], width=SUPPLY_COLUMN_WIDTH)
    # LO input beside the driver columns, over the first PMOS
    core.column("d" + pair, x(block["p_start"] - GROUP_GAP + 600 + COLUMN_PITCH),
                [base["plus"]["d" + pair], segment["plus"]["d" + pair]], pin="d" + pair)
    first = block["x_end"] + 800
    core.column("vdd", x(first), [vdd_line, base["vdd"], segment["vdd"]], width=SUPPLY_COLUMN_WIDTH)
    core.column("mode_b", x(first + SUPPLY_COLUMN_WIDTH // 2 + 300 + COLUMN_WIDTH // 2), [segment["plus"]["mode_b"], mode_b_line])


def array_items():
    """Row 1 of the transconductor array, left to right: (name, drain, gate, source) of each half unit.

    Row 2 holds the same halves in reverse order, so every unit's two halves
    lie point-symmetric about the array centre.
    """
    units = {
        "a1": ("outn", "gp", "sa"), "a2": ("outp", "gn", "sa"),
        "b1": ("outp", "gp", "sb"), "b2": ("outn", "gn", "sb"),
        "as1": ("outn", "gp", "sas"), "as2": ("outn", "gp", "sas"),
        "as3": ("outp", "gn", "sas"), "as4": ("outp", "gn", "sas"),
        "bs1": ("outp", "gp", "sbs"), "bs2": ("outp", "gp", "sbs"),
        "bs3": ("outn", "gn", "sbs"), "bs4": ("outn", "gn", "sbs"),
    }
    order = ["as1", "bs1", "as3", "bs3", "a1", "b2", "a2", "b1", "bs4", "as4", "bs2", "as2"]
    return [(name,) + units[name] for name in order]


def build_array(core, x0, channel_top, channel_bottom):
    """Twelve units as 24 half-unit instances in two rows, with dummies at the row ends."""
    half_fingers = UNIT["nf"] // 2
    if UNIT["nf"] % 2:
        raise ValueError("the unit needs an even finger count to split into two halves")
    unit_w = UNIT["w"] / 2
    half = Device("half", "n", unit_w, UNIT["l"], half_fingers, d="d", g="g", s="s",
                  d_side=1, s_side=-1, g_side=1, lvt=True)

    # Widen the dummy when its strips are closer than the met3 column pitch.
    pitch = half.pitch
    step = -(-(COLUMN_WIDTH + 300) // pitch)
    dummy_fingers = max(DUMMY_FINGERS, (len(BUS_ORDER) - 1) * step)
    dummy = Device("dummy", "n", UNIT["w"] / UNIT["nf"] * dummy_fingers, UNIT["l"], dummy_fingers,
                   d="vss", g="vss", s="vss", d_side=1, s_side=1, g_side=1, lvt=True, tie=True)

    # cells drawn once
    cells = {}
    for device, name in ((half, "jujam_unit_half"), (dummy, "jujam_unit_dummy")):
        cell = core.layout.create_cell(name)
        strips = draw_device(Canvas(core.layout, cell), Frame(), device)
        cells[device.name] = (cell, strips)

    # slots: one strip pitch each, one empty slot between items
    items = [("dummy",)] + array_items() + [("dummy",)]
    slots, slot = [], 0
    for item in items:
        slots.append(slot)
        slot += (dummy_fingers if item[0] == "dummy" else half_fingers) + 2

    def placements(sequence, shift):
        result = []
        for start, item in zip(slots, sequence):
            if item[0] == "dummy":
                device = dummy
            else:
                _, drain, gate, source = item
                device = Device("half", "n", unit_w, UNIT["l"], half_fingers, d=drain, g=gate, s=source,
                                d_side=1, s_side=-1, g_side=1, lvt=True)
            result.append(((start + shift) * pitch, device))
        return result

    rows = []
    for sign, channel, sequence, shift in ((1, channel_top, items, 0), (-1, channel_bottom, items[::-1], 1)):
        oy = channel.y + sign * (channel.width // 2 + CHANNEL_CLEAR)
        rows.append(Row(core, placements(sequence, shift), x0, 1, oy, sign))
    width = (slot - 1) * pitch + SD
    return rows, cells, width, [x for x, _ in dummy.strips()][::step]


def main():
    core = Core()
    c = core.canvas

    # channel buses between the two array rows
    channels = {name: core.track(name, -k * CHANNEL_PITCH, SOURCE_BUS_WIDTH) for k, name in enumerate(CHANNEL_ORDER)}

    # transconductor array, and its buses in mirrored order on the two rows
    rows, cells, array_width, column_xs = build_array(core, 0, channels[CHANNEL_ORDER[0]], channels[CHANNEL_ORDER[-1]])
    buses = []
    for row, order in zip(rows, (BUS_ORDER, MIRRORED_BUS_ORDER)):
        buses.append({name: core.track(name, row.y(row.plus_u(k, BUS_WIDTH, BUS_PITCH)), BUS_WIDTH)
                      for k, name in enumerate(order)})

    # side blocks: pair A on the left, pair B on the right, point-symmetric about the array
    left = build_block(core, "a", channels, -STRAP_LENGTH, -1, 1, True)
    right = build_block(core, "b", channels, array_width + STRAP_LENGTH, 1, -1, False)

    # global rails and lines
    x_left = -STRAP_LENGTH - left["x_end"] - 3 * COLUMN_PITCH
    x_right = array_width + STRAP_LENGTH + right["x_end"] + 3 * COLUMN_PITCH
    array_top = max(b.y for b in buses[0].values())
    array_bottom = min(b.y for b in buses[1].values())
    y_top = max(left["top"], right["top"], array_top + BUS_PITCH) + RAIL_WIDTH // 2 + OUTER_RAIL_WIDTH // 2
    y_bottom = min(left["bottom"], right["bottom"], array_bottom - BUS_PITCH) - RAIL_WIDTH // 2 - OUTER_RAIL_WIDTH // 2
    top_vss = rail(core, "vss", y_top, x_left, x_right, x_left + 300, x_right - 300, "p", OUTER_RAIL_WIDTH)
    bottom_vss = rail(core, "vss", y_bottom, x_left, x_right, x_left + 300, x_right - 300, "p", OUTER_RAIL_WIDTH)
    vdd_line = core.track("vdd", y_top + OUTER_RAIL_WIDTH // 2 + 400 + VDD_LINE_WIDTH // 2, VDD_LINE_WIDTH,
                          x1=x_left, x2=x_right)
    mode_b_line = core.track("mode_b", vdd_line.y + VDD_LINE_WIDTH // 2 + 300 + TRACK_WIDTH // 2, TRACK_WIDTH)

    # array rows: sources to the channel, drains and gates to the buses, dummies to the rails
    rows[0].route(list(buses[0].values()) + [top_vss], list(channels.values()), cells)
    rows[1].route(list(buses[1].values()) + [bottom_vss], list(channels.values()), cells)

    # bus columns over the dummies at both ends
    for end_x in (rows[0].placements[0][0], rows[0].placements[-1][0]):
        for k, name in enumerate(BUS_ORDER):
            core.column(name, end_x + column_xs[k], [buses[0][name], buses[1][name]])

    connect_block(core, left, "a", top_vss, bottom_vss, vdd_line, mode_b_line)
    connect_block(core, right, "b", top_vss, bottom_vss, vdd_line, mode_b_line)
    core.draw_tracks()
    mode = [t for t in core.tracks if t.net == "mode"][0]
    core.pin(MET2, "mode", (mode.x1 + mode.x2) // 2, mode.y, TRACK_WIDTH)

    # ports and probed nets
    core.pin(MET2, "vdd", (x_left + x_right) // 2, vdd_line.y, BUS_WIDTH)
    core.pin(MET1, "vss", (x_left + x_right) // 2, y_top, RAIL_WIDTH)

    # supply pins at the rail ends, beside the switches
    for end_x in (x_left + RAIL_WIDTH // 2, x_right - RAIL_WIDTH // 2):
        core.pin(MET2, "vdd", end_x, vdd_line.y, BUS_WIDTH)
        for y in (y_top, y_bottom):
            core.pin(MET1, "vss", end_x, y, RAIL_WIDTH)
    for name in BUS_ORDER:
        track = buses[0][name]
        core.pin(MET2, name, array_width // 2, track.y, BUS_WIDTH)
    for name, x in (("sa", -STRAP_LENGTH // 2), ("sas", -STRAP_LENGTH // 2),
                    ("sb", array_width + STRAP_LENGTH // 2), ("sbs", array_width + STRAP_LENGTH // 2)):
        c.text(LABEL[MET2], name, x, channels[name].y)

    # write
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    core.layout.write(OUTPUT)
    box = core.top.dbbox()
    print(f"wrote {OUTPUT}")
    print(f"core {box.width():.2f} um x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
