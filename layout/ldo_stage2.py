import pya

# Matched groups, one unit of two fingers around a drain per letter, dummies (-) at the row ends:
#   gain-of-5 mirror  xmn1 (A) in xmn2 (B), HV NMOS 5u/0.45u, one row -BBABBBBBBABB- mirrored about
#                     its centre, so both share one centroid. The kill switch xmnk stands beside it.
#   M2                xm2, HV PMOS 3u/0.4u as in M_SUB, one row with its switch xmsw2 next to it.
#   I_off             xmoff, HV PMOS 4u/2u, ten rows of fifteen units in the VIN well.
# The unmatched devices (xmkeep and the diode's feed xmof, xmoffsw, xmhx, xmhm and I_off's diode xmod)
# end the NMOS and PMOS rows.
# Each of those two rows routes its sources and drains down to Metal2 tracks and its gates up to
# Metal2 tracks, and every track runs left to a channel of one Metal3 column per net at the block's
# edge. The I_off rows are drawn like the pass block's arrays: sources on Metal2 to a VIN bar and
# well tie between rows, drains on a Metal3 track over each row, gates on a Metal1 line.
# x and mg take the outermost columns, so their lines to the pass devices' gates leave at the edge.

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("ldo_stage2")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
MOS = {"hvp": ("pmosHV", "sg13_hv_pmos"), "hvn": ("nmosHV", "sg13_hv_nmos")}
PORTS = "x mg GND VIN enb bgood nbias".split()
COLUMNS = "x mg GND VIN enb bgood nbias d2 d2x poff soff".split()  # left to right, soff next to the I_off rows
# Up to about 2.3 mA flows in mg and GND and 0.4 mA in d2 and M2's source, so tracks and columns
# carry 2 mA/um of Metal2 or Metal3 and each junction 0.4 mA a via (SG13G2 Process Specification,
# section 2.15).
WIDTH = {"GND": 1.4, "mg": 1.2, "VIN": 0.8, "d2": 0.8}
TRACK = 0.3
SPACE = 0.4


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    TOP.shapes(LAYOUT.layer(*LAYERS[name])).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def pcell(name, **params):
    return LAYOUT.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    TOP.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def um(value):
    return f"{snap(value):g}u"


def cuts(layer, x, y1, y2, step=0.5):
    count = max(1, int((y2 - y1 - 0.19) / step) + 1)
    start = (y1 + y2) / 2 - (count - 1) * step / 2
    for n in range(count):
        box(layer, x - 0.095, start + n * step - 0.095, x + 0.095, start + n * step + 0.095)


def via(x, y, bottom, top, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)
    # The stack's inner pads are under Metal2's least area, so they are widened.
    if bottom == "Metal1" and top == "Metal3":
        box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def fit(width):
    """Via cuts that fit across a line of this width."""
    return max(1, int((width - 0.1 + 0.22) / 0.41))


# DEVICES
# A device is one PCell: the net of every source or drain column, from left to right, its gate,
# and the finger ranges of its dummies.

def mos(kind, w, l, columns, gate, dummies=()):
    return {"kind": kind, "w": w, "l": l, "columns": columns, "gate": gate, "dummies": list(dummies)}


def units(kind, w, l, pattern, source, drains, gate):
    columns = [source]
    dummies = []
    for n, unit in enumerate(pattern):
        columns += [drains.get(unit, source), source]
        if unit == "-":
            dummies.append((2 * n, 2 * n + 1))
    return mos(kind, w, l, columns, gate, dummies)


def pitch(device):
    return device["l"] + 0.38


def draw(device, x, y):
    """Places the PCell with its gate line on top and its dummies' gates tied below, and returns the
    x of its columns and gate contacts."""
    name, model = MOS[device["kind"]]
    w, l, step = device["w"], device["l"], pitch(device)
    fingers = len(device["columns"]) - 1
    place(pcell(name, w=um(w * fingers), l=um(l), ng=str(fingers), model=model), x, y)
    columns = [x + 0.15 + step * c for c in range(fingers + 1)]
    for column in columns:
        box("Metal1", column - 0.13, y, column + 0.13, y + w)

    dummy = {f for first, last in device["dummies"] for f in range(first, last + 1)}
    active = [f for f in range(fingers) if f not in dummy]
    contacts = [x + 0.34 + l / 2 + step * f for f in active]
    box("GatPoly", contacts[0] - l / 2, y + w + 0.1, contacts[-1] + l / 2, y + w + 0.53)
    for cx in contacts:
        box("Cont", cx - 0.08, y + w + 0.27, cx + 0.08, y + w + 0.43)
    box("Metal1", contacts[0] - 0.13, y + w + 0.22, contacts[-1] + 0.13, y + w + 0.48)

    for first, last in device["dummies"]:
        box("GatPoly", x + 0.34 + step * first, y - 0.47, x + 0.34 + step * last + l, y - 0.07)
        for f in range(first, last + 1):
            cx = x + 0.34 + l / 2 + step * f
            box("Cont", cx - 0.08, y - 0.4, cx + 0.08, y - 0.24)
        box("Metal1", columns[first] - 0.13, y - 0.75, columns[last + 1] + 0.13, y)
    return columns, contacts


# CHANNEL
column_x = {}
x = 0.4
for net in COLUMNS:
    width = WIDTH.get(net, TRACK)
    column_x[net] = snap(x + width / 2)
    x += width + 0.5
X_DEVICES = snap(x + 1.5)
reach = {net: [] for net in COLUMNS}


def to_column(net, y, layer, x_end, width=TRACK):
    """A horizontal line on layer from the net's column to x_end, joined to the column."""
    x = column_x[net]
    box(layer, x - WIDTH.get(net, TRACK) / 2, y - width / 2, x_end, y + width / 2)
    if layer != "Metal3":
        via(x, y, layer, "Metal3", fit(WIDTH.get(net, TRACK)), fit(width))
    reach[net].append(y)


# ROWS WITH TRACKS

def row(y_base, devices, tie):
    down, up = [], []
    for device in devices:
        for net in device["columns"]:
            if net not in down:
                down.append(net)
        if device["gate"] not in up:
            up.append(device["gate"])
    down_y = {}
    y = y_base + SPACE
    for net in down:
        down_y[net] = y + WIDTH.get(net, TRACK) / 2
        y += WIDTH.get(net, TRACK) + SPACE
    y0 = snap(y + 0.8)  # room for the dummies' gate ties
    height = max(device["w"] for device in devices)
    up_y = {net: snap(y0 + height + 1.0 + k * 0.7) for k, net in enumerate(up)}

    down_end, up_end = {}, {}
    x = X_DEVICES
    for device in devices:
        columns, contacts = draw(device, x, y0)
        for net, column in zip(device["columns"], columns):
            box("Metal1", column - 0.08, down_y[net], column + 0.08, y0 + 0.1)
            via(column, down_y[net], "Metal1", "Metal2")
            down_end[net] = max(down_end.get(net, 0), column)
        gate = device["gate"]
        gx = contacts[len(contacts) // 2]
        box("Metal1", gx - 0.1, y0 + device["w"] + 0.35, gx + 0.1, up_y[gate])
        via(gx, up_y[gate], "Metal1", "Metal2")
        up_end[gate] = max(up_end.get(gate, 0), gx)
        x = columns[-1] + 0.15 + 0.7
    x_end = x - 0.7

    for net, y in down_y.items():
        to_column(net, y, "Metal2", down_end[net] + 0.15, WIDTH.get(net, TRACK))
    for net, y in up_y.items():
        to_column(net, y, "Metal2", up_end[net] + 0.15)
    box("ThickGateOx", X_DEVICES - 0.9, y0 - 0.9, x_end + 0.9, y0 + height + 0.9)

    net, kind = tie
    top = max(up_y.values()) + 0.6
    place(pcell(kind, w=um(x_end - X_DEVICES), l="1u"), X_DEVICES, top + 0.3)
    to_column(net, top + 0.8, "Metal1", X_DEVICES + 0.5, 0.4)
    return top + 1.3 + SPACE, y0


# NMOS ROW: MIRROR, KILL SWITCH, KEEPER
mirror = units("hvn", 5, 0.45, "-BBABBBBBBABB-", "GND", {"A": "d2", "B": "mg"}, "d2")
kill = mos("hvn", 2, 0.45, ["GND", "d2"], "enb")
keeper = mos("hvn", 0.5, 10, ["GND", "mg"], "nbias")
feed = mos("hvn", 2, 2, ["GND", "poff"], "nbias")
y, _ = row(0.0, [mirror, kill, keeper, feed], ("GND", "ptap1"))

# PMOS ROW: M2 AND ITS SWITCH, OFFSET SWITCH, HOLDS
copy = units("hvp", 3, 0.4, "-uuuuuuuuuuuu-", "VIN", {"u": "d2x"}, "x")
switch = mos("hvp", 10, 0.4, ["d2x", "d2"] * 4, "enb")
offset_switch = mos("hvp", 10, 0.4, ["soff", "mg", "soff"], "enb")
hold_mg = mos("hvp", 4, 0.4, ["VIN", "mg"], "bgood")
hold_x = mos("hvp", 2, 0.4, ["VIN", "x"], "bgood")
diode = mos("hvp", 4, 2, ["VIN", "poff"], "poff")
y, y0_pmos = row(y, [copy, switch, offset_switch, hold_mg, hold_x, diode], ("VIN", "ntap1"))

# I_OFF ROWS
# Each gap holds the row below's gate line, a well tie and the VIN bar that takes the sources above.
offset = units("hvp", 4, 2, "-" + "o" * 15 + "-", "VIN", {"o": "soff"}, "poff")
GAP = 2.5
length = (len(offset["columns"]) - 1) * pitch(offset) + 0.3


def gap(y_row, tie=True):
    bottom, top = y_row - GAP + 0.85, y_row + 0.1
    to_column("VIN", (bottom + top) / 2, "Metal2", X_DEVICES + length, top - bottom)
    if tie:
        place(pcell("ntap1", w=um(length), l="1u"), X_DEVICES, y_row - GAP + 0.8)
        y_tie = y_row - GAP + 1.3
        for n in range(int(length - 1)):
            x_cut = X_DEVICES + 1.0 + n
            box("Via1", x_cut - 0.095, y_tie - 0.095, x_cut + 0.095, y_tie + 0.095)


# The PMOS row's well tie serves the first row, because a second tie so near would break the
# buried layer's spacing (NBL.b).
array_bottom = y
y += GAP
for n in range(10):
    gap(y, tie=n > 0)
    columns, contacts = draw(offset, X_DEVICES, y)
    for column, net in zip(columns, offset["columns"]):
        if net == "VIN":
            box("Metal2", column - 0.13, y, column + 0.13, y + 4)
            cuts("Via1", column, y + 0.1, y + 3.9)
        else:
            box("Metal2", column - 0.2, y + 1.4, column + 0.2, y + 2.6)
            cuts("Via1", column, y + 1.5, y + 2.5)
            cuts("Via2", column, y + 1.5, y + 2.5)
    drains = [column for column, net in zip(columns, offset["columns"]) if net == "soff"]
    to_column("soff", y + 2.0, "Metal3", drains[-1] + 0.2, 1.0)
    to_column("poff", y + 4.35, "Metal1", contacts[-1] + 0.13, 0.26)
    y += 4 + GAP
gap(y)
array_top = y - GAP + 2.6

# One rectangle, because the buried layer that the kit derives from a stepped well leaves notches.
box("NWell", X_DEVICES - 0.8, y0_pmos - 0.8, X_DEVICES + length + 0.8, array_top)
box("ThickGateOx", X_DEVICES - 0.62, array_bottom + 0.4, X_DEVICES + length + 0.62, array_top)

# COLUMNS AND PORTS
for net, x in column_x.items():
    half = WIDTH.get(net, TRACK) / 2
    low, high = min(reach[net]), max(reach[net])
    box("Metal3", x - half, low - 0.7, x + half, high + 0.7)
    if net in PORTS:
        box("Metal3.pin", x - half, high + 0.1, x + half, high + 0.7)
        TOP.shapes(LAYOUT.layer(*LAYERS["Metal3.text"])).insert(pya.DText(net, x, high + 0.4))

LAYOUT.write(out)
