# JUJAM core layout

import os
import sys

from drawing import (
    BUS_PITCH, BUS_WIDTH, COLUMN_PITCH, COLUMN_WIDTH, Canvas, Device, Drawing, Frame, GROUP_GAP,
    LABEL, MET1, MET2, NWELL, NWELL_ENCLOSURE, RAIL_GAP, RAIL_WIDTH, Row, SD, SUPPLY_COLUMN_WIDTH,
    TRACK_PITCH, TRACK_WIDTH, draw_device, group_width, place, rail, write,
)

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

# Core-specific pitches, in nm
SOURCE_BUS_WIDTH = 1000  # each bus carries up to 480 uA along the array, so its drop stays near 1 mV
CHANNEL_PITCH = 1400
OUTER_RAIL_WIDTH = 2000  # the switches' return to the vss pins, under the 3 um wide-metal spacing rule
VDD_LINE_WIDTH = 2000    # met2 from the middle vdd pin to both blocks' columns; 0.6 um put 17 to 27 ohm there
CHANNEL_CLEAR = 400      # bus edge to the diffusion that it serves
STRAP_LENGTH = 2400      # array edge to the first switch, the same for all four source straps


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
    core = Drawing(TOP)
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
    write(core.layout, core.top, OUTPUT, "core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
