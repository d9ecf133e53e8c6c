# SKY130 drawing primitives

import os

import klayout.db as db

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
TRACK_CLEAR = 300        # gate strap to the edge of the first track
RAIL_WIDTH = 600         # met1 over a tap strip
TAP_HEIGHT = 500
RAIL_GAP = 800           # last track to rail, centre to centre
COLUMN_WIDTH = 400       # met3 column
COLUMN_PITCH = 800
SUPPLY_COLUMN_WIDTH = 1000  # vss and vdd columns, wide enough for via arrays at their rails
DEVICE_GAP = 500         # diffusion to diffusion inside a group
GROUP_GAP = 1200         # NMOS group to PMOS group
NWELL_ENCLOSURE = 200
IMPLANT_ENCLOSURE = 130
LVTN_ENCLOSURE = 180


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


class Drawing:
    """The top cell, its tracks and the helpers that wire to them."""

    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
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
        return ((Drawing.cuts(room, VIA2_PITCH) - 1) * VIA2_PITCH + VIA2_SIZE) // 2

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


# Passive layers
POLY_RESISTOR = (66, 13)   # poly.res marker over the body
RPM = (86, 20)
CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)
LABEL[MET4] = (71, 5)
PIN[MET4] = (71, 16)

# Passive rules, in nm, as the kit's own resistor and MIM cells draw them
HEAD = 2080                # poly past the body at each end
HEAD_LICON = 2000          # licon slot along the head, from the body's end
RPM_SIDE = 290             # rpm past the poly across the resistor
RPM_END = 200              # rpm past the poly along it
RPM_WIDTH = 1270           # rpm.1a, wider than a 0.35 um body with its side margins
RESISTOR_IMPLANT = 110     # psdm past the poly
RESISTOR_NPC = 95          # npc past the poly
CAPM_ENCLOSURE = 200       # met3 past capm
VIA3_SIZE = 200
VIA3_PITCH = 400
VIA3_INSET = 300           # capm edge to the first via3 centre


def draw_resistor(canvas, x, y, width, length, implants=True):
    """A res_high_po body centred on (x, y), running along y, with a contacted head at each end.

    width and length are the body's, in um; the extracted l is the body's length.
    Returns the met1 centres of the two heads, (low, high).
    """
    w, l = nm(width), nm(length)
    half_w, half_l = w // 2, l // 2
    poly_end = half_l + HEAD
    canvas.rect(POLY, x - half_w, y - poly_end, x + half_w, y + poly_end)
    canvas.rect(POLY_RESISTOR, x - half_w, y - half_l, x + half_w, y + half_l)
    if implants:
        side = max(half_w + RPM_SIDE, -(-RPM_WIDTH // 10) * 5)
        canvas.rect(RPM, x - side, y - poly_end - RPM_END, x + side, y + poly_end + RPM_END)
        canvas.rect(PSDM, x - half_w - RESISTOR_IMPLANT, y - poly_end - RESISTOR_IMPLANT,
                    x + half_w + RESISTOR_IMPLANT, y + poly_end + RESISTOR_IMPLANT)
        canvas.rect(NPC, x - half_w - RESISTOR_NPC, y - poly_end - RESISTOR_NPC,
                    x + half_w + RESISTOR_NPC, y + poly_end + RESISTOR_NPC)
    heads = []
    for sign in (-1, 1):
        inner, outer = y + sign * half_l, y + sign * poly_end
        low, high = min(inner, outer), max(inner, outer)
        # licon slot from the body's end, 80 short of the poly's end
        slot = (inner, inner + sign * HEAD_LICON)
        canvas.rect(LICON, x - 95, min(slot), x + 95, max(slot))
        li_x = max(half_w, 85 + 40)
        canvas.rect(LI, x - li_x, low - (80 if sign > 0 else 0), x + li_x, high + (80 if sign < 0 else 0))
        columns = max(1, (2 * li_x - 40 - CONTACT) // MCON_PITCH + 1)
        rows = (HEAD_LICON - CONTACT) // MCON_PITCH + 1
        centre = (slot[0] + slot[1]) // 2
        for i in range(columns):
            for j in range(rows):
                cx = x + (2 * i - (columns - 1)) * MCON_PITCH // 2
                cy = centre + (2 * j - (rows - 1)) * MCON_PITCH // 2
                canvas.square(MCON, cx, cy, CONTACT)
        m1_x = max(li_x - 50, M1_WIDTH // 2)
        canvas.rect(MET1, x - m1_x, min(slot) - 50, x + m1_x, max(slot) + 50)
        heads.append((x, centre))
    return heads


def resistor_implants(canvas, x1, y1, x2, y2):
    """Rpm, psdm and npc over a group of resistors whose poly spans (x1, y1) to (x2, y2)."""
    canvas.rect(RPM, x1 - RPM_SIDE, y1 - RPM_END, x2 + RPM_SIDE, y2 + RPM_END)
    canvas.rect(PSDM, x1 - RESISTOR_IMPLANT, y1 - RESISTOR_IMPLANT, x2 + RESISTOR_IMPLANT, y2 + RESISTOR_IMPLANT)
    canvas.rect(NPC, x1 - RESISTOR_NPC, y1 - RESISTOR_NPC, x2 + RESISTOR_NPC, y2 + RESISTOR_NPC)


def resistor_span(length):
    """Half the poly length of a resistor body of length um, in nm."""
    return nm(length) // 2 + HEAD


def draw_mim(canvas, x, y, width, length):
    """A cap_mim_m3_1 centred on (x, y): met3 bottom plate, capm top plate, via3 array to a met4 top plate.

    Returns the met3 box (bottom plate) and the met4 box (top plate).
    """
    w, l = nm(width), nm(length)
    canvas.rect(CAPM, x - w // 2, y - l // 2, x + w // 2, y + l // 2)
    bottom = db.Box(x - w // 2 - CAPM_ENCLOSURE, y - l // 2 - CAPM_ENCLOSURE,
                    x + w // 2 + CAPM_ENCLOSURE, y + l // 2 + CAPM_ENCLOSURE)
    canvas.box(MET3, bottom)
    columns = (w - 2 * VIA3_INSET) // VIA3_PITCH + 1
    rows = (l - 2 * VIA3_INSET) // VIA3_PITCH + 1
    for i in range(columns):
        for j in range(rows):
            cx = x + (2 * i - (columns - 1)) * VIA3_PITCH // 2
            cy = y + (2 * j - (rows - 1)) * VIA3_PITCH // 2
            canvas.square(VIA3, cx, cy, VIA3_SIZE)
    inset = VIA3_INSET - VIA3_SIZE // 2 - 65
    top = db.Box(x - w // 2 + inset, y - l // 2 + inset, x + w // 2 - inset, y + l // 2 - inset)
    canvas.box(MET4, top)
    return bottom, top


def write(layout, top, path, title):
    """Write the GDS and report the cell's size."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}")
    print(f"{title} {box.width():.2f} um x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")
