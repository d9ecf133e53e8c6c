# JUJAM mixer assembly

import os
import sys

import klayout.db as db

from drawing import LABEL, MET1, MET2, MET3, MET4, PIN, VIA1, VIA2, VIA3, Canvas, write

# Inputs and output
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
OUTPUT = os.path.join(GDS, "jujam_mixer.gds")
TOP = "jujam_mixer_open"
BLOCKS = ["jujam_core", "jujam_lo_buffer", "jujam_input", "jujam_vb_gen", "jujam_if_load"]

# Core frame, in nm: the core sits at its own origin
CORE_LEFT, CORE_RIGHT = -32980, 116220
CORE_BOTTOM, CORE_TOP = -19240, 18190
CORE_VDD = (15440, 17440)        # met2 rail along the top edge
CORE_VSS_TOP = (13040, 15040)    # met1 rail under it
CORE_VSS_BOTTOM = (-19240, -17240)
CORE_DA = (-12890, -7780, 6380)  # met3 column: x, bottom, top
CORE_DB = (96130, -10580, 3580)
CORE_MODE = (-25435, -2345, -14140)  # met2 track: x1, x2, y
CORE_BUS_TOP = {"outp": 3130, "outn": 4030}  # met2 buses, reached by met3 between x 3 and 79.7 um
CORE_BUS_BOTTOM = {"gp": -10030, "gn": -9130}
CORE_FREE = (3000, 79700)        # met3 is free over this span of the core

# Leaf frames and the pin labels used here, in nm; the script checks them against each leaf's GDS
SIZES = {
    "jujam_lo_buffer": (2170, 12420),
    "jujam_input": (129740, 48830),
    "jujam_vb_gen": (53720, 31320),
    "jujam_if_load": (111785, 66730),
}
PINS = {
    "jujam_lo_buffer": {"in": (200, 6210), "out": (1970, 5710)},
    "jujam_input": {"gp": (44800, 47700), "gn": (84940, 47700), "vss": (64870, 47200), "vb": (64870, 1000)},
    "jujam_vb_gen": {"vb": (47455, 31120), "nbias": (42030, 31120), "vdd": (1000, 30320), "vss": (52720, 30320),
                     "iref": (38450, 200)},
    "jujam_if_load": {"outp": (51795, 400), "outn": (57795, 400), "pg": (90675, 400), "vdd": (1000, 1000),
                      "vss": (110785, 1000), "nbias": (70110, 50950), "mode": (82000, 62315), "cmfb": (76080, 64930)},
}
BUFFER, BUFFER_IN, BUFFER_OUT = SIZES["jujam_lo_buffer"], PINS["jujam_lo_buffer"]["in"], PINS["jujam_lo_buffer"]["out"]
BUFFER_SUPPLY = 2000             # met2 rails, vss at the bottom and vdd at the top
INPUT, INPUT_PINS = SIZES["jujam_input"], PINS["jujam_input"]
INPUT_PLATE_VSS = 15000          # bottom of the VB capacitor's plate, on vss
VB_GEN, VB_GEN_PINS = SIZES["jujam_vb_gen"], PINS["jujam_vb_gen"]
VB_GEN_SUPPLY = 2000             # width of its vdd and vss columns
LOAD, LOAD_PINS = SIZES["jujam_if_load"], PINS["jujam_if_load"]

LOAD_COLUMN = 800                # its output and PG columns
LOAD_MODE_X = 60000              # where the mode line is reached, clear of its other met3
LOAD_MODE_LINE = 40000           # met4 lines into the IF load, under its capacitors' met4
LOAD_NBIAS_LINE = 42000

# Assembly pitches, in nm
BUFFER_GAP = 3000                # core edge to a buffer
BUFFER_Y = -7000                 # buffer's bottom, so that its output faces DA and DB
INPUT_GAP = 2000                 # core's bottom to the input network's top
LOAD_GAP = 6000                  # core's top to the IF load, room for three met4 lines
LOAD_X = -14300                  # centres the IF load over the core
INPUT_X = -20000                 # puts GP and GN over the core's free span
VB_GAP = 4000                    # room for the vdd and nbias lines under the input network
LINE = 600                       # met2 and met4 signal lines
SUPPLY_LINE = 2000
CHANNEL = {"mode": -41000, "nbias": -42400, "vdd": -44600}  # met4 columns left of the core
EDGE = -46000                    # left edge of the macro's pins
RF_COLUMN = 2000
RF_X = {"rfp": -15000, "rfn": 105000}
CUT = {VIA1: (150, 320), VIA2: (200, 400), VIA3: (200, 400)}
MARGIN = 100                     # metal past a cut


class Assembly:
    """The top cell, the leaf cells read from their GDS, and straight wires."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.canvas = Canvas(self.layout, self.top)
        for block in BLOCKS:
            path = os.path.join(GDS, block + ".gds")
            if not os.path.exists(path):
                raise FileNotFoundError(f"{path} is missing: draw the leaf blocks first")
            self.layout.read(path)
            print(f"read {path}")
        self.check_leaves()

    def check_leaves(self):
        """Check each leaf's size and the pin labels that the wires land on."""
        for block, (width, height) in SIZES.items():
            cell = self.layout.cell(block)
            box = cell.bbox()
            if (box.left, box.bottom, box.width(), box.height()) != (0, 0, width, height):
                raise ValueError(f"{block} is {box}, not {width} x {height} nm from the origin")
            labels = set()
            for layer in LABEL.values():
                for shape in cell.shapes(self.layout.layer(*layer)).each():
                    if shape.is_text():
                        labels.add((shape.text.string, shape.text.x, shape.text.y))
            for net, (x, y) in PINS[block].items():
                if (net, x, y) not in labels:
                    raise ValueError(f"{block} has no {net} label at {x}, {y} nm")
        print("leaf sizes and pins as expected")

    def place(self, block, x, y, mirror=False):
        cell = self.layout.cell(block)
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def rect(self, layer, x1, y1, x2, y2):
        self.canvas.rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def wire(self, layer, x1, y1, x2, y2, width=LINE):
        """A straight wire from centre to centre, with its ends past the points by half a width."""
        half = width // 2
        if y1 == y2 or x1 == x2:
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        else:
            raise ValueError("wires run straight")

    def cuts(self, via, x1, y1, x2, y2):
        """As many cuts as fit in the box with MARGIN of metal round them."""
        size, pitch = CUT[via]
        room_x, room_y = x2 - x1 - 2 * MARGIN - size, y2 - y1 - 2 * MARGIN - size
        if room_x < 0 or room_y < 0:
            raise ValueError("no room for a cut")
        columns, rows = room_x // pitch + 1, room_y // pitch + 1
        x0 = (x1 + x2) // 2 - (columns - 1) * pitch // 2
        y0 = (y1 + y2) // 2 - (rows - 1) * pitch // 2
        for i in range(columns):
            for j in range(rows):
                self.canvas.square(via, x0 + i * pitch, y0 + j * pitch, size)

    def stack(self, x, y, low, high, width=400, height=400):
        """Metal from low to high over a box centred on (x, y), with cuts between."""
        metals = [MET1, MET2, MET3, MET4]
        vias = {MET1: VIA1, MET2: VIA2, MET3: VIA3}
        levels = metals[metals.index(low):metals.index(high) + 1]
        box = (x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        for layer in levels:
            self.rect(layer, *box)
        for layer in levels[:-1]:
            self.cuts(vias[layer], *box)

    def pin(self, layer, name, x, y, size=400):
        self.canvas.square(PIN[layer], x, y, size)
        self.canvas.text(LABEL[layer], name, x, y)


def main():
    a = Assembly()

    # place the core at its origin
    a.place("jujam_core", 0, 0)

    # place the LO buffers beside the core, the right one mirrored
    left_x = CORE_LEFT - BUFFER_GAP - BUFFER[0]
    right_x = CORE_RIGHT + BUFFER_GAP + BUFFER[0]
    a.place("jujam_lo_buffer", left_x, BUFFER_Y)
    a.place("jujam_lo_buffer", right_x, BUFFER_Y, mirror=True)
    lo_y = BUFFER_Y + BUFFER_OUT[1]

    # draw the LO wires on met4 over the core to DA and DB
    for out_x, column in ((left_x + BUFFER_OUT[0], CORE_DA), (right_x - BUFFER_OUT[0], CORE_DB)):
        if not column[1] < lo_y < column[2]:
            raise ValueError("an LO wire misses its column")
        a.wire(MET4, out_x, lo_y, column[0], lo_y)
        a.stack(out_x, lo_y, MET3, MET4)
        a.stack(column[0], lo_y, MET3, MET4)
    print(f"LO wires {abs(CORE_DA[0] - left_x - BUFFER_OUT[0]) / 1000:.2f} um and "
          f"{abs(right_x - BUFFER_OUT[0] - CORE_DB[0]) / 1000:.2f} um")

    # join the buffers' rails to the core's rails
    for x1, x2, edge in ((left_x, left_x + BUFFER[0], CORE_LEFT), (right_x - BUFFER[0], right_x, CORE_RIGHT)):
        a.rect(MET2, x1, BUFFER_Y + BUFFER[1] - BUFFER_SUPPLY, x2, CORE_VDD[1])
        a.rect(MET2, x1, CORE_VDD[0], edge, CORE_VDD[1])
        a.rect(MET2, x1, CORE_VSS_BOTTOM[0], x2, BUFFER_Y + BUFFER_SUPPLY)
        a.rect(MET1, min(x1, edge), CORE_VSS_BOTTOM[0], max(x2, edge), CORE_VSS_BOTTOM[1])
        a.cuts(VIA1, x1, CORE_VSS_BOTTOM[0], x2, CORE_VSS_BOTTOM[1])

    # draw the LO inputs out to the edges
    lo_in = BUFFER_Y + BUFFER_IN[1]
    a.wire(MET3, left_x + BUFFER_IN[0], lo_in, EDGE, lo_in, 400)
    a.pin(MET3, "lop", EDGE + 200, lo_in)
    right_edge = right_x + 2000
    a.wire(MET3, right_x - BUFFER_IN[0], lo_in, right_edge, lo_in, 400)
    a.pin(MET3, "lon", right_edge - 200, lo_in)

    # place the input network under the core, GP and GN under the core's free span
    input_y = CORE_BOTTOM - INPUT_GAP - INPUT[1]
    a.place("jujam_input", INPUT_X, input_y)
    for net in ("gp", "gn"):
        x, y = INPUT_PINS[net]
        x += INPUT_X
        if not CORE_FREE[0] < x < CORE_FREE[1]:
            raise ValueError(f"{net} misses the core's free span")
        a.wire(MET3, x, input_y + y, x, CORE_BUS_BOTTOM[net])
        a.stack(x, CORE_BUS_BOTTOM[net], MET2, MET3, 600, 600)

    # join the input network's vss to the core's bottom rail
    vss_x = INPUT_X + INPUT_PINS["vss"][0]
    a.rect(MET3, vss_x - 1500, input_y + INPUT_PINS["vss"][1], vss_x + 1500, CORE_VSS_BOTTOM[1])
    a.stack(vss_x, (CORE_VSS_BOTTOM[0] + CORE_VSS_BOTTOM[1]) // 2, MET1, MET3, 3000, 2000)

    # draw the RF inputs down from the coupling capacitors' plates
    # (the edge is set once the V_B generator is placed)

    # place the V_B generator under the input network, its VB under the input's VB pad
    vb_x = INPUT_X + INPUT_PINS["vb"][0] - VB_GEN_PINS["vb"][0]
    vb_top = input_y - VB_GAP
    vb_y = vb_top - VB_GEN[1]
    a.place("jujam_vb_gen", vb_x, vb_y)
    bottom = vb_y

    # join VB straight up, and vss up into the VB capacitor's plate
    a.wire(MET3, vb_x + VB_GEN_PINS["vb"][0], vb_top - 400, vb_x + VB_GEN_PINS["vb"][0], input_y + 400, 400)
    supply_x = vb_x + VB_GEN_PINS["vss"][0]
    a.rect(MET3, supply_x - VB_GEN_SUPPLY // 2, vb_top - 400, supply_x + VB_GEN_SUPPLY // 2,
           input_y + INPUT_PLATE_VSS + 400)

    # draw the vdd and nbias lines under the input network, over to their columns
    vdd_line, nbias_line = vb_top + 1200, vb_top + 2700
    x = vb_x + VB_GEN_PINS["vdd"][0]
    a.rect(MET3, x - VB_GEN_SUPPLY // 2, vb_top - 400, x + VB_GEN_SUPPLY // 2, vdd_line + 400)
    a.stack(x, vdd_line, MET2, MET3, VB_GEN_SUPPLY, 800)
    a.wire(MET2, x, vdd_line, CHANNEL["vdd"], vdd_line, 800)
    a.stack(CHANNEL["vdd"], vdd_line, MET2, MET4, SUPPLY_LINE, 800)
    x = vb_x + VB_GEN_PINS["nbias"][0]
    a.wire(MET3, x, vb_top - 400, x, nbias_line, 400)
    a.stack(x, nbias_line, MET2, MET3)
    a.wire(MET2, x, nbias_line, CHANNEL["nbias"], nbias_line)
    a.stack(CHANNEL["nbias"], nbias_line, MET2, MET4, LINE, LINE)

    # draw the RF inputs down to the bottom edge
    for net, x in RF_X.items():
        a.rect(MET3, x - RF_COLUMN // 2, input_y + 400, x + RF_COLUMN // 2, bottom)
        a.pin(MET3, net, x, bottom + 1000, 1000)

    # draw IREF down to the bottom edge
    a.pin(MET3, "iref", vb_x + VB_GEN_PINS["iref"][0], bottom + 200)

    # draw the mode line out of the core to its column and the edge
    x = CORE_MODE[0] + 535
    # One cut on the 0.3 um track: 50 nm of met2 across it, as via2's rule allows.
    a.canvas.square(VIA2, x, CORE_MODE[2], CUT[VIA2][0])
    a.wire(MET3, x, CORE_MODE[2], EDGE, CORE_MODE[2], 400)
    a.stack(CHANNEL["mode"], CORE_MODE[2], MET3, MET4)
    a.pin(MET3, "mode", EDGE + 200, CORE_MODE[2])

    # join the vdd column to the left buffer's rail
    a.rect(MET2, EDGE, CORE_VDD[0], left_x, CORE_VDD[1])
    a.stack(CHANNEL["vdd"], (CORE_VDD[0] + CORE_VDD[1]) // 2, MET2, MET4, SUPPLY_LINE, 2000)
    a.wire(MET4, CHANNEL["vdd"], vdd_line, CHANNEL["vdd"], CORE_VDD[1] - 1000, SUPPLY_LINE)
    a.pin(MET2, "vdd", EDGE + 1000, (CORE_VDD[0] + CORE_VDD[1]) // 2, 1000)
    a.rect(MET1, EDGE, CORE_VSS_BOTTOM[0], left_x, CORE_VSS_BOTTOM[1])
    a.pin(MET1, "vss", EDGE + 1000, (CORE_VSS_BOTTOM[0] + CORE_VSS_BOTTOM[1]) // 2, 1000)

    # place the IF load over the core, its outputs over the core's free span
    load_x, load_y = LOAD_X, CORE_TOP + LOAD_GAP
    a.place("jujam_if_load", load_x, load_y)
    lines = {"outp": CORE_TOP + 1800, "outn": CORE_TOP + 3000, "pg": CORE_TOP + 4200}
    for net in ("outp", "outn"):
        x = load_x + LOAD_PINS[net][0]
        if not CORE_FREE[0] < x < CORE_FREE[1]:
            raise ValueError(f"{net} misses the core's free span")
        a.wire(MET3, x, load_y + 400, x, CORE_BUS_TOP[net], LOAD_COLUMN)
        a.stack(x, CORE_BUS_TOP[net], MET2, MET3, 600, 600)

    # draw the outputs and PG out to the right edge on met4, under the IF load
    for net, y in lines.items():
        x = load_x + LOAD_PINS[net][0]
        if net == "pg":
            a.wire(MET3, x, load_y + 400, x, y, LOAD_COLUMN)
        a.stack(x, y, MET3, MET4, LOAD_COLUMN, LINE)
        a.wire(MET4, x, y, right_edge, y)
        a.pin(MET4, net, right_edge - 300, y)

    # join the IF load's supply columns to the core's rails
    x = load_x + LOAD_PINS["vdd"][0]
    a.rect(MET3, x - SUPPLY_LINE // 2, load_y + 400, x + SUPPLY_LINE // 2, CORE_VDD[0])
    a.cuts(VIA2, x - SUPPLY_LINE // 2, CORE_VDD[0], x + SUPPLY_LINE // 2, CORE_VDD[1])
    x = load_x + LOAD_PINS["vss"][0]
    a.rect(MET3, x - SUPPLY_LINE // 2, load_y + 400, x + SUPPLY_LINE // 2, CORE_VSS_TOP[0])
    # Keep the met2 patch 0.5 um under the VDD rail, which the column crosses without a cut.
    patch = (x - SUPPLY_LINE // 2, CORE_VSS_TOP[0] + 100, x + SUPPLY_LINE // 2, CORE_VSS_TOP[1] - 100)
    a.rect(MET2, *patch)
    a.cuts(VIA2, *patch)
    a.cuts(VIA1, *patch)

    # draw the mode and nbias columns up the left side and across to the IF load on met4
    for net, y_rel, x_rel in (("mode", LOAD_MODE_LINE, LOAD_MODE_X), ("nbias", LOAD_NBIAS_LINE, LOAD_PINS["nbias"][0])):
        start = CORE_MODE[2] if net == "mode" else nbias_line
        y = load_y + y_rel
        a.wire(MET4, CHANNEL[net], start, CHANNEL[net], y)
        a.wire(MET4, CHANNEL[net], y, load_x + x_rel, y)
        a.stack(load_x + x_rel, y, MET3, MET4)
    x = load_x + LOAD_MODE_X
    target = load_y + LOAD_PINS["mode"][1]
    a.wire(MET3, x, load_y + LOAD_MODE_LINE, x, target, 400)
    # One cut on the 0.3 um line, as for the core's mode track.
    a.canvas.square(VIA2, x, target, CUT[VIA2][0])
    x, target = load_x + LOAD_PINS["nbias"][0], load_y + LOAD_PINS["nbias"][1]
    a.wire(MET3, x, load_y + LOAD_NBIAS_LINE, x, target, 400)
    a.canvas.square(VIA2, x, target, CUT[VIA2][0])

    # draw CMFB up to the top edge
    x, y = load_x + LOAD_PINS["cmfb"][0], load_y + LOAD_PINS["cmfb"][1]
    top = load_y + LOAD[1]
    a.wire(MET3, x, y, x, top - 200, 400)
    a.canvas.square(VIA2, x, y, CUT[VIA2][0])
    a.pin(MET3, "cmfb", x, top - 200)

    # move the macro's lower left corner to the origin
    box = a.top.bbox()
    a.top.transform(db.Trans(-box.left, -box.bottom))

    # write
    write(a.layout, a.top, OUTPUT, "mixer")

    # report the pins
    for layer in (MET1, MET2, MET3, MET4):
        for shape in a.top.shapes(a.layout.layer(*LABEL[layer])).each():
            text = shape.text
            print(f"pin {text.string:6s} met{layer[0] - 67} at {text.x / 1000:7.2f}, {text.y / 1000:7.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
