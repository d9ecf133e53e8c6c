# JUJAM LO buffer layout

import os
import sys

from drawing import (
    COLUMN_WIDTH, MET2, NWELL, NWELL_ENCLOSURE, TRACK_WIDTH, VIA1, VIA_SIZE, VIA1_PITCH, Device, Drawing, Row, rail,
    write,
)

# Device sizes, as in spice/jujam_lo_buffer.spice: (total W in um, fingers)
LOGIC_L = 0.15
NMOS = (2, 2)                # fanout 2.5 into the core's gated paths and the drawn wire
PMOS = (4, 2)                # twice the NMOS, for equal edges

# Output
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "jujam_lo_buffer.gds")
TOP = "jujam_lo_buffer"

# Block pitches, in nm
SUPPLY_WIDTH = 2000          # met1 rail and met2 pin of each supply, at the bottom and top edges
SUPPLY_CLEAR = 400           # input track to the supply's met2
SIDE = 500                   # diffusion to the left and right edges, room for the met3 columns
TAP_INSET = 200              # block edge to the tap strip's end
VIA1_ENCLOSED = 320          # via1 with 85 of metal on each side


def supply(core, net, y, x1, x2, tap):
    """Met1 rail over a tap strip, met2 over it through a via1 array, and the pin on the met2."""
    track = rail(core, net, y, x1, x2, x1 + TAP_INSET, x2 - TAP_INSET, tap, SUPPLY_WIDTH)
    half = SUPPLY_WIDTH // 2
    core.canvas.rect(MET2, x1, y - half, x2, y + half)
    core.via_array(VIA1, VIA_SIZE, VIA1_PITCH, (x1 + x2) // 2, y, x2 - x1 - VIA1_ENCLOSED,
                   SUPPLY_WIDTH - VIA1_ENCLOSED)
    core.pin(MET2, net, (x1 + x2) // 2, y, SUPPLY_WIDTH)
    return track


def main():
    core = Drawing(TOP)

    # define the inverter: sources to the rails, drains to the middle, gates on the rail side
    nmos = Device("xn1", "n", NMOS[0], LOGIC_L, NMOS[1], d="out", g="in", s="vss", d_side=-1, s_side=1, g_side=1)
    pmos = Device("xp1", "p", PMOS[0], LOGIC_L, PMOS[1], d="out", g="in", s="vdd", d_side=-1, s_side=1, g_side=1)
    x_left, x_right = 0, nmos.width + 2 * SIDE

    # place the NMOS facing the vss rail
    probe = Row(core, [(0, nmos)], SIDE, 1, 0, -1)
    oy_n = probe.plus_u(0) + TRACK_WIDTH // 2 + SUPPLY_CLEAR + SUPPLY_WIDTH
    n_row = Row(core, [(0, nmos)], SIDE, 1, oy_n, -1)
    in_low = core.track("in", n_row.y(n_row.plus_u(0)))
    vss = supply(core, "vss", in_low.y - TRACK_WIDTH // 2 - SUPPLY_CLEAR - SUPPLY_WIDTH // 2, x_left, x_right, "p")
    out = core.track("out", n_row.y(n_row.minus_u(0)))

    # place the PMOS facing the vdd rail
    p_row = Row(core, [(0, pmos)], SIDE, 1, out.y - n_row.minus_u(0), 1)
    in_high = core.track("in", p_row.y(p_row.plus_u(0)))
    vdd = supply(core, "vdd", in_high.y + TRACK_WIDTH // 2 + SUPPLY_CLEAR + SUPPLY_WIDTH // 2, x_left, x_right, "n")

    # draw the devices and their stubs
    n_row.route([in_low, vss], [out])
    p_row.route([in_high, vdd], [out])

    # draw the met3 columns and pins
    edge = COLUMN_WIDTH // 2
    core.column("in", x_left + edge, [in_low, in_high], pin="in")
    core.column("out", x_right - edge, [out], pin="out")
    core.draw_tracks()

    # draw the n-well over the PMOS and the n-tap
    low, _ = p_row.diffusion_y("p")
    core.canvas.rect(NWELL, x_left, low - NWELL_ENCLOSURE, x_right, vdd.y + SUPPLY_WIDTH // 2)

    # write
    write(core.layout, core.top, OUTPUT, "lo buffer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
