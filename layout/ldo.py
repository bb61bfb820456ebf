import pya

# FLOORPLAN
# ldo_fvf takes the bottom, with its ports in one row along the middle of its upper edge. Above it a
# horizontal channel holds one Metal4 track per net, which the fvf ports reach on Metal3 risers. A
# vertical channel of one Metal3 column per net rises from it just left of those ports. On its left
# stand ldo_pass, mirrored so that x leaves its riser near the bottom and mg near the top, and above
# it ldo_bias, turned so that its ports face the columns. On its right stand ldo_modecmp, mirrored for
# the same reason, and above it ldo_stage2. Blocks on the left reach the columns on Metal2 and those on
# the right on Metal4, so lines from the two sides never meet.
#
# CURRENT DENSITY (SG13G2 Process Specification, section 2.15: 2 mA/um on Metal2 to Metal5,
# 15 mA/um on TopMetal1, 0.4 mA a via from Via1 to Via4, 1.4 mA a TopVia1)
#   VIN   20 mA   the pin sits on the pass block's own bus, 2.94 um of TopMetal1 (44 mA), no vias
#   VOUT  20 mA   the buses of M_MAIN and M_SUB joined by 2.94 um of TopMetal1 (44 mA), then a
#                 TopMetal1 line of 10 um (150 mA) to the pin, no vias
#   GND   2.8 mA  at most, mostly stage 2's mirror: 1.6 um of Metal3 and Metal4 (3.2 mA), 9 vias
#                 at each junction on its way (3.6 mA)
#   VIN   0.6 mA  to the other blocks: 0.8 um of Metal3 and Metal4 (1.6 mA), 4 vias at each
#                 junction, 2 TopVia1 and 8 Via4 under the pass block's bus

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("ldo")

NUMBER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
CUT = {  # the cut above each metal: layer, size, space, enclosure below and above
    "Metal1": (19, 0.19, 0.31, 0.05, 0.05), "Metal2": (29, 0.19, 0.31, 0.05, 0.05),
    "Metal3": (49, 0.19, 0.31, 0.05, 0.05), "Metal4": (66, 0.19, 0.31, 0.05, 0.05),
    "Metal5": (125, 0.42, 0.42, 0.1, 0.42),
}
WIDTH = {"GND": 1.6, "VIN": 0.8}  # tracks and columns
STUB = {("ldo_stage2", "GND"): 1.6, ("ldo_stage2", "VIN"): 0.8}
LINE = 0.3
TRACK_SPACE = 0.4
COLUMN_SPACE = 0.5
GAP = 2.0    # between the channels and the blocks
CLEAR = 1.0  # between the columns and the blocks beside them
VOUT_LINE = 10.0

H_ORDER = ["VIN", "GND", "VOUT", "VSNS", "VREF", "IBIAS", "FORCE_2ST", "FORCE_FVF", "MODE", "vcasn",
           "pbias", "bgood", "en", "enb", "x", "vctrl"]  # bottom to top
V_ORDER = ["IBIAS", "vcasn", "VOUT", "VIN", "pbias", "bgood", "en", "enb", "x", "mg", "isns",
           "FORCE_2ST", "FORCE_FVF", "MODE", "GND"]  # left to right, VIN well clear of x and mg
LEFT_PINS = ["VREF", "IBIAS", "FORCE_2ST", "FORCE_FVF", "MODE"]
RIGHT_PINS = ["VSNS", "GND"]
# Ports of the blocks that join another net here: the replica amplifier's follower output joins vctrl,
# and the NMOS bias gate that the blocks call nbias is the IBIAS pin's diode.
TOP_NET = {"vamp": "vctrl", "nbias": "IBIAS"}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(metal, x1, y1, x2, y2, datatype=0):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    TOP.shapes(LAYOUT.layer(NUMBER[metal], datatype)).insert(box)
    return box


def cuts(metal, lower, upper):
    """Fills the overlap of a box on metal and a box on the metal above with cuts."""
    layer, size, space, below, above = CUT[metal]
    area = lower.enlarged(-below, -below) & upper.enlarged(-above, -above)
    assert not area.empty() and min(area.width(), area.height()) >= size - 1e-6, (metal, lower, upper)
    pitch = size + space
    columns = int((area.width() - size) / pitch + 1e-6) + 1
    rows = int((area.height() - size) / pitch + 1e-6) + 1
    for i in range(columns):
        for j in range(rows):
            x = snap(area.center().x + (i - (columns - 1) / 2) * pitch)
            y = snap(area.center().y + (j - (rows - 1) / 2) * pitch)
            cut = pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            TOP.shapes(LAYOUT.layer(layer, 0)).insert(cut)


def label(metal, net, box):
    rect(metal, box.left, box.bottom, box.right, box.top, 2)
    TOP.shapes(LAYOUT.layer(NUMBER[metal], 25)).insert(pya.DText(net, box.center().x, box.center().y))


def join(line, metal3, left):
    """Cuts between a line on Metal2 (from the left) or Metal4 (from the right) and a Metal3 shape."""
    if left:
        cuts("Metal2", line, metal3)
    else:
        cuts("Metal3", metal3, line)


def band(x1, x2, y, width):
    return pya.DBox(snap(min(x1, x2)), snap(y - width / 2), snap(max(x1, x2)), snap(y + width / 2))


# BLOCKS
class Block:
    def __init__(self, name):
        options = pya.LoadLayoutOptions()
        options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
        LAYOUT.read(f"build/layout/{name}.gds", options)
        self.name = name
        self.cell = LAYOUT.cell(name)
        self.turn(pya.DTrans())
        self.regions = {}

    def turn(self, orientation):
        self.trans = orientation
        self.box = self.cell.dbbox().transformed(orientation)

    def place(self, left, bottom):
        shift = pya.DVector(snap(left - self.box.left), snap(bottom - self.box.bottom))
        self.turn(pya.DTrans(shift) * self.trans)
        TOP.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))

    def region(self, metal):
        if metal not in self.regions:
            layer = LAYOUT.layer(NUMBER[metal], 0)
            self.regions[metal] = pya.Region(self.cell.begin_shapes_rec(layer)).merged()
        return self.regions[metal]

    def local(self, box):
        return pya.Region(box.transformed(self.trans.inverted()).to_itype(LAYOUT.dbu))

    def pins(self):
        """(net, metal, label, body) for every port, where body is the metal polygon under the label."""
        found = []
        for metal, number in NUMBER.items():
            texts = LAYOUT.find_layer(number, 25)
            if texts is None:
                continue
            for shape in self.cell.shapes(texts).each():
                if shape.is_text():
                    point = self.trans * pya.DPoint(shape.dtext.x, shape.dtext.y)
                    net = TOP_NET.get(shape.text_string, shape.text_string)
                    found.append((net, metal, point, self.body(metal, point)))
        return found

    def body(self, metal, point):
        probe = self.local(pya.DBox(point, point).enlarged(0.001, 0.001))
        return self.region(metal).interacting(probe)

    def bbox(self, region, within=None):
        """The box of a region of the block, cut to within if given, where the block stands."""
        if within is not None:
            region = region & self.local(within)
        return region.bbox().to_dtype(LAYOUT.dbu).transformed(self.trans)

    def clear(self, metal, body, lane):
        """True if nothing of the block on metal but body comes into lane."""
        return ((self.region(metal) - body) & self.local(lane)).is_empty()


fvf = Block("ldo_fvf")
passes = Block("ldo_pass")
passes.turn(pya.DTrans.M0)
bias = Block("ldo_bias")
bias.turn(pya.DTrans.R270)
stage2 = Block("ldo_stage2")
left_blocks = [passes, bias]
modecmp = Block("ldo_modecmp")
modecmp.turn(pya.DTrans.M90)
right_blocks = [stage2, modecmp]

# NETS
fvf.place(0, 0)
fvf_pins = [(net, fvf.bbox(body, band(point.x - 1.0, point.x + 1.0, point.y, 1.0)))
            for net, _, point, body in fvf.pins()]
stub_nets = {net for block in left_blocks + right_blocks
             for net, metal, _, _ in block.pins() if metal != "TopMetal1"}
h_nets = {net for net, _ in fvf_pins} | set(RIGHT_PINS) | (set(LEFT_PINS) & stub_nets)
h_order = [net for net in H_ORDER if net in h_nets]
v_order = [net for net in V_ORDER if net in stub_nets]
assert set(h_order) == h_nets and set(v_order) == stub_nets, (h_nets, stub_nets)

# HORIZONTAL CHANNEL
track_y = {}
y = fvf.box.top + 0.6
for net in h_order:
    track_y[net] = snap(y + WIDTH.get(net, LINE) / 2)
    y += WIDTH.get(net, LINE) + TRACK_SPACE
channel_top = max(y, fvf.box.top + 0.6 + VOUT_LINE) + GAP

# VERTICAL CHANNEL
columns_right = min(pin.left for _, pin in fvf_pins) - CLEAR
column_x = {}
x = columns_right
for net in reversed(v_order):
    column_x[net] = snap(x - WIDTH.get(net, LINE) / 2)
    x -= WIDTH.get(net, LINE) + COLUMN_SPACE
columns_left = x + COLUMN_SPACE

# PLACEMENT
passes.place(columns_left - CLEAR - passes.box.width(), channel_top)
modecmp.place(columns_right + CLEAR, channel_top)
upper = max(passes.box.top, modecmp.box.top) + GAP
bias.place(columns_left - CLEAR - bias.box.width(), upper)
stage2.place(columns_right + CLEAR, upper)
x_left = min(block.box.left for block in [fvf] + left_blocks)
x_right = max(block.box.right for block in [fvf] + right_blocks)

# STUBS
# Each port of the blocks beside the columns leaves on a horizontal line to its net's column.
spans = {net: [] for net in v_order}
for block in left_blocks + right_blocks:
    for net, pin_metal, point, body in block.pins():
        if pin_metal == "TopMetal1":
            continue
        left = block in left_blocks
        metal = "Metal2" if left else "Metal4"
        width = STUB.get((block.name, net), LINE)
        half = WIDTH.get(net, LINE) / 2
        x_end = column_x[net] + (half if left else -half)
        if pin_metal == "Metal2":
            # A riser of the pass block. It leaves at the label if nothing else of the block lies
            # between it and the columns there, or else at one of its ends.
            riser = block.bbox(body)
            for y in (point.y, riser.bottom + width / 2, riser.top - width / 2):
                if block.clear(metal, body, band(riser.right, block.box.right, y, width + 0.6)):
                    break
            else:
                raise RuntimeError(f"{net} can't leave {block.name}")
            line = rect(metal, riser.center().x, y - width / 2, x_end, y + width / 2)
        elif pin_metal == "Metal1":
            # The pass block's substrate ties, which carry no current
            tie = block.bbox(body)
            line = rect(metal, tie.right - 0.6, point.y - width / 2, x_end, point.y + width / 2)
            cuts("Metal1", block.bbox(body, line), line)
        else:
            # A Metal3 column of the block, widened to the line where the line leaves it, so that the
            # cuts there carry the line's current. A Metal4 line crosses the whole column, because the
            # blocks on the right have no Metal4.
            piece = block.bbox(body, band(point.x - 1.0, point.x + 1.0, point.y, 1.0))
            start = point.x - 0.2 if left else max(point.x + 0.2, piece.right)
            line = rect(metal, start, point.y - width / 2, x_end, point.y + width / 2)
            pad = rect("Metal3", piece.left, min(piece.bottom, line.bottom), piece.right,
                       max(piece.top, line.top))
            join(line, pad, left)
        join(line, pya.DBox(column_x[net] - half, line.bottom, column_x[net] + half, line.top), left)
        spans[net] += [line.bottom, line.top]

# COLUMNS
for net in v_order:
    half = WIDTH.get(net, LINE) / 2
    if net in h_nets:
        spans[net] += [track_y[net] - half, track_y[net] + half]
    column = rect("Metal3", column_x[net] - half, min(spans[net]), column_x[net] + half, max(spans[net]))
    if net in h_nets:
        cuts("Metal3", column, band(column.left, column.right, track_y[net], 2 * half))

# RISERS FROM THE FVF PORTS
ends = {net: [] for net in h_nets}
for net in set(v_order) & h_nets:
    ends[net] += [column_x[net] - WIDTH.get(net, LINE) / 2, column_x[net] + WIDTH.get(net, LINE) / 2]
risers = {}
for net, pin in fvf_pins:
    riser = rect("Metal3", pin.left, pin.bottom, pin.right, track_y[net] + LINE / 2)
    cuts("Metal3", riser, band(riser.left, riser.right, track_y[net], LINE))
    ends[net] += [riser.left, riser.right]
    risers[net] = riser
for net in h_nets & set(LEFT_PINS):
    ends[net].append(x_left)
for net in RIGHT_PINS:
    ends[net].append(x_right)

# VOUT
# The buses of both pass devices are joined, and the lower one drops into a line over the horizontal
# channel that runs to the pin at the right edge.
bus = {net: passes.bbox(body) for net, metal, _, body in passes.pins() if metal == "TopMetal1"}
low, high = sorted((bus["VMAIN"], bus["VOUT"]), key=lambda box: box.bottom)
rect("TopMetal1", max(low.left, high.left), low.top, min(low.right, high.right), high.bottom)
line = rect("TopMetal1", low.left, fvf.box.top + 0.6, x_right, fvf.box.top + 0.6 + VOUT_LINE)
rect("TopMetal1", low.left, line.bottom, low.right, low.bottom)
label("TopMetal1", "VOUT", pya.DBox(x_right - 2.0, line.bottom, x_right, line.top))

# The other blocks take VOUT from the line, through a stack above the fvf port.
x_port = risers["VOUT"].center().x
pad = rect("Metal5", x_port - 0.31, track_y["VOUT"] - 0.31, x_port + 0.31, track_y["VOUT"] + 0.31)
ends["VOUT"] += [pad.left, pad.right]
cuts("Metal4", band(pad.left, pad.right, track_y["VOUT"], LINE), pad)
cuts("Metal5", pad, line)

# VIN
# The other blocks take VIN from the pass block's bus, which drops to their track at the left edge.
vin = bus["VIN"]
pad = rect("Metal5", vin.center().x - 1.0, track_y["VIN"] - WIDTH["VIN"] / 2, vin.center().x + 1.0,
           track_y["VIN"] + WIDTH["VIN"] / 2)
strip = rect("TopMetal1", vin.left, pad.bottom - 0.5, vin.right, vin.bottom)
ends["VIN"] += [pad.left, pad.right]
cuts("Metal4", pad, pad)
cuts("Metal5", pad, strip)
label("TopMetal1", "VIN", pya.DBox(vin.left, vin.center().y - 1.0, vin.right, vin.center().y + 1.0))

# TRACKS AND THE OTHER PORTS
# VSNS leaves beside the VOUT pin, where the load joins the two, and runs on its own track to the fvf
# port, so that nothing inside the regulator ties it to VOUT.
for net in h_order:
    track = rect("Metal4", min(ends[net]), track_y[net] - WIDTH.get(net, LINE) / 2, max(ends[net]),
                 track_y[net] + WIDTH.get(net, LINE) / 2)
    if net in LEFT_PINS:
        label("Metal4", net, pya.DBox(track.left, track.bottom, track.left + 0.6, track.top))
    if net in RIGHT_PINS:
        label("Metal4", net, pya.DBox(track.right - 0.6, track.bottom, track.right, track.top))

LAYOUT.write(out)
