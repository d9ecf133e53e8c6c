# JUJAM input network layout

import os
import sys

import klayout.db as db

from drawing import (
    CONTACT, IMPLANT_ENCLOSURE, LABEL, LI, LICON, LICON_PITCH, MCON, MCON_PITCH, MET1, MET2, MET3, MET4, PIN, PSDM,
    RPM_END, RPM_SIDE, RPM_WIDTH, TAP, VIA1, VIA2, VIA2_SIZE, VIA3, VIA3_PITCH, VIA3_SIZE, VIA_SIZE, Canvas,
    draw_mim, draw_resistor, nm, resistor_span, write,
)

# Device sizes, as in spice/jujam_input.spice, in um
COUPLING = 45                # 4 pF coupling capacitor, square
DECOUPLING = 30              # 1.8 pF on VB, square
RESISTOR_WIDTH = 0.35        # res_high_po_0p35
RESISTOR_LENGTH = 21         # about 20 kohm, 80 ns with the coupling capacitor

# Output
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "jujam_input.gds")
TOP = "jujam_input"

# Block pitches, in nm
PLATE_CLEAR = 1300           # bottom plate to other met3; capm.2b_a asks 1.2 um
PLATE_MARGIN = 200           # bottom plate past capm, as draw_mim draws it
PAD_HEIGHT = 2000            # gate pad at the top edge, and its pin
GATE_EXIT = 3000             # met4 from a coupling capacitor's top plate to its gate pad
GATE_VIA = 1500              # gate pad's top to the via stack on the resistor's head
VB_EXIT = 2000               # met4 from the decoupling capacitor's top plate to the vb pad
VB_VIA3_ROWS = 1600          # height of the via3 rows at the vb pad's top
VB_VIA2 = 600                # via3 rows to the via2 from the vb line
TAP_WIDTH = 500
RING_CLEAR = 500             # rpm to the tap ring
RING_GAP = 500               # tap ring to the plates beside it
SUPPLY_PIN = 3000            # vss pin at the top edge
SUPPLY_STRIP = 4000          # met3 from the decoupling plate to the vss pin
RF_PIN = 2000
LINE = 400                   # met2 vb line
PATCH = 400                  # met2 under a via1 and via2 stack
VIA3_MARGIN = 150            # met3 and met4 past a via3
HEAD_VIA = 400               # vb head's centre to its via1, towards the body's far end
TIES = (27000, 33000, 39000) # heights of the tap ring's ties to the vss plate
TIE_REACH = 500              # vss plate past the first and last tie


def via_stack(canvas, x, y, upper=True):
    """Via1 and, with upper, via2 at (x, y) on a met2 patch."""
    canvas.square(VIA1, x, y, VIA_SIZE)
    canvas.square(MET2, x, y, PATCH)
    if upper:
        canvas.square(VIA2, x, y, VIA2_SIZE)


def via3_array(canvas, x1, y1, x2, y2):
    """Via3 cuts on their pitch over the box, VIA3_MARGIN inside it."""
    room_x, room_y = x2 - x1 - 2 * VIA3_MARGIN - VIA3_SIZE, y2 - y1 - 2 * VIA3_MARGIN - VIA3_SIZE
    columns, rows = room_x // VIA3_PITCH + 1, room_y // VIA3_PITCH + 1
    x0 = (x1 + x2) // 2 - (columns - 1) * VIA3_PITCH // 2
    y0 = (y1 + y2) // 2 - (rows - 1) * VIA3_PITCH // 2
    for i in range(columns):
        for j in range(rows):
            canvas.square(VIA3, x0 + i * VIA3_PITCH, y0 + j * VIA3_PITCH, VIA3_SIZE)


def tap_strip(canvas, x1, y1, x2, y2):
    """A p-tap strip with li, met1 and a row of licon and mcon along its longer side.

    The contacts stop a strip width short of each end, clear of those of a
    strip that meets this one at a corner.
    """
    canvas.rect(TAP, x1, y1, x2, y2)
    canvas.rect(PSDM, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE, x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    canvas.rect(LI, x1, y1, x2, y2)
    canvas.rect(MET1, x1, y1, x2, y2)
    along_x = x2 - x1 >= y2 - y1
    low, high = (x1, x2) if along_x else (y1, y2)
    middle = (y1 + y2) // 2 if along_x else (x1 + x2) // 2
    for pitch, layer in ((LICON_PITCH, LICON), (MCON_PITCH, MCON)):
        count = (high - low - 2 * TAP_WIDTH - CONTACT) // pitch + 1
        start = low + (high - low - (count - 1) * pitch) // 2
        for k in range(count):
            centre = start + k * pitch
            canvas.square(layer, *((centre, middle) if along_x else (middle, centre)), CONTACT)


def tap_ring(canvas, x1, y1, x2, y2):
    tap_strip(canvas, x1, y1, x2, y1 + TAP_WIDTH)
    tap_strip(canvas, x1, y2 - TAP_WIDTH, x2, y2)
    tap_strip(canvas, x1, y1 + TAP_WIDTH, x1 + TAP_WIDTH, y2 - TAP_WIDTH)
    tap_strip(canvas, x2 - TAP_WIDTH, y1 + TAP_WIDTH, x2, y2 - TAP_WIDTH)


class Mirror:
    """A canvas seen unchanged (sign +1) or mirrored to x' = width - x (sign -1)."""

    def __init__(self, canvas, sign, width):
        self.canvas, self.sign, self.width = canvas, sign, width

    def x(self, x):
        return x if self.sign > 0 else self.width - x

    def rect(self, layer, x1, y1, x2, y2):
        self.canvas.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, self.x(x), y, size)

    def box(self, layer, box):
        self.rect(layer, box.left, box.bottom, box.right, box.top)


def pin(canvas, layer, name, x, y, size):
    """Port label and pin shape on the same metal."""
    canvas.square(PIN[layer], x, y, size)
    canvas.text(LABEL[layer], name, x, y)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    c = Canvas(layout, top)

    # size the coupling capacitor and the gate pad above it
    plate = nm(COUPLING) + 2 * PLATE_MARGIN
    pad_low = plate + PLATE_CLEAR
    height = pad_low + PAD_HEIGHT

    # size the tap ring; the resistor's gate head ends level with the gate pad
    span = resistor_span(RESISTOR_LENGTH)
    rpm_half = max(nm(RESISTOR_WIDTH) // 2 + RPM_SIDE, -(-RPM_WIDTH // 10) * 5)
    ring_x1 = plate + RING_GAP
    ring_x2 = ring_x1 + 2 * (TAP_WIDTH + RING_CLEAR + rpm_half)
    resistor_x = (ring_x1 + ring_x2) // 2
    resistor_y = height - TAP_WIDTH - RING_CLEAR - RPM_END - span
    ring_y1 = resistor_y - span - RPM_END - RING_CLEAR - TAP_WIDTH

    # size the decoupling capacitor on the axis, its top level with the coupling capacitors'
    decoupling = nm(DECOUPLING)
    axis_x = ring_x2 + RING_GAP + PLATE_MARGIN + decoupling // 2
    width = 2 * axis_x
    cvb_y = plate - PLATE_MARGIN - decoupling // 2
    vb_pad_top = cvb_y - decoupling // 2 - PLATE_MARGIN - PLATE_CLEAR

    for sign, (rf, gate) in ((1, ("rfp", "gp")), (-1, ("rfn", "gn"))):
        half = Mirror(c, sign, width)

        # draw the coupling capacitor, top plate on the gate
        _, top_plate = draw_mim(half, plate // 2, plate // 2, COUPLING, COUPLING)
        pin(c, MET3, rf, half.x(plate // 2), RF_PIN // 2, RF_PIN)

        # draw the gate pad over the capacitor's inner corner
        exit_x1, exit_x2 = top_plate.right - GATE_EXIT, top_plate.right
        half.rect(MET4, exit_x1, top_plate.top - 1000, exit_x2, height - VIA3_MARGIN)
        half.rect(MET3, exit_x1 - 100, pad_low, resistor_x + PATCH // 2, height)
        via3_array(half, exit_x1, pad_low, exit_x2, height)
        pin(c, MET3, gate, half.x((exit_x1 + resistor_x) // 2), height - PAD_HEIGHT // 2, PAD_HEIGHT)

        # draw the gate-bias resistor, gate head up
        low_head, _ = draw_resistor(half, resistor_x, resistor_y, RESISTOR_WIDTH, RESISTOR_LENGTH)
        via_stack(half, resistor_x, height - GATE_VIA)
        vb_y = low_head[1] - HEAD_VIA
        via_stack(half, resistor_x, vb_y, upper=False)
        half.rect(MET2, resistor_x - LINE // 2, vb_y - LINE // 2, axis_x, vb_y + LINE // 2)

        # tie the tap ring to the vss plate on its inner side
        tap_ring(half, ring_x1, ring_y1, ring_x2, height)
        tie_x = ring_x2 - TAP_WIDTH // 2
        for y in TIES:
            via_stack(half, tie_x, y)
        half.rect(MET3, tie_x - PATCH // 2 - 100, min(TIES) - TIE_REACH, axis_x, max(TIES) + TIE_REACH)

    # draw the decoupling capacitor, top plate on vb
    bottom, top_plate = draw_mim(c, axis_x, cvb_y, DECOUPLING, DECOUPLING)
    c.rect(MET3, axis_x - SUPPLY_STRIP // 2, bottom.top - 100, axis_x + SUPPLY_STRIP // 2, height)
    pin(c, MET3, "vss", axis_x, height - SUPPLY_PIN // 2, SUPPLY_PIN)

    # draw the vb pad below it, reached by met4 from the top plate and met2 from the resistors
    half_exit = VB_EXIT // 2
    c.rect(MET3, axis_x - half_exit, 0, axis_x + half_exit, vb_pad_top)
    exit_low = vb_pad_top - VB_VIA3_ROWS
    c.rect(MET4, axis_x - half_exit, exit_low, axis_x + half_exit, top_plate.bottom + 1000)
    via3_array(c, axis_x - half_exit, exit_low, axis_x + half_exit, vb_pad_top)
    vb_via = exit_low - VB_VIA2
    c.square(VIA2, axis_x, vb_via, VIA2_SIZE)
    c.rect(MET2, axis_x - LINE // 2, vb_via - PATCH // 2, axis_x + LINE // 2, vb_y + LINE // 2)
    pin(c, MET3, "vb", axis_x, VB_EXIT // 2, VB_EXIT)

    # write
    write(layout, top, OUTPUT, "input network")
    return 0


if __name__ == "__main__":
    sys.exit(main())
