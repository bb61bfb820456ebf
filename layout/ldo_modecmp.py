import pya

# Matched groups, each of one unit size, dummies at the row ends:
#   sense mirror   the input diode xmi (A) among the gain-of-5 units xmo (B), HV NMOS 1u/0.6u, three
#                  rows of ten. Two A units sit in the bottom row and two in the top row at the same
#                  places, and one in the middle row, which is placed three quarters of a unit right of
#                  the others. Five units can't share the centre of rows of ten, and the shift puts
#                  the centroids of A and B on the array's.
#   reference      the local diode xmld (L), the reference units xmr (R) and the hysteresis units xmh (H),
#                  HV PMOS 0.5u/0.5u, one row in the VIN well, mirror-symmetric about an H unit at its centre.
# The unmatched devices take a row for the reference sink and the FVF force input, an NMOS row for the
# decision path under the reference row, whose right end holds the hysteresis switch, the power-up hold
# and the first pull-up, a PMOS row for the drivers above it, and a VOUT well for the MODE pull-up.
# Rows are stacked and end at one edge, where a channel of one Metal3 column per net runs. Between two
# rows lies a band of Metal2 tracks that serves both, and each pin goes to the band above or below its
# device. A band holds either a well or substrate tie, or one track that both rows share.
# det and hyst never leave the band under the reference row, where det is the shared track, because
# their capacitance sets the decision delay. hyst lies next to det, which it follows until the switch opens.

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("ldo_modecmp")

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
MOS = {"hvp": ("pmosHV", "sg13_hv_pmos"), "hvn": ("nmosHV", "sg13_hv_nmos")}
TRACK_PITCH = 0.7
EDGE = 1.0       # device edge to the nearest track
TIE = 2.4        # height of a tie in its band
GAP = 0.36       # between units, so that three quarters of the sense pitch lie on the grid
COLUMN_PITCH = 1.0
X_RIGHT = 40.0   # every row ends here
PORTS = "VIN GND VOUT isns nbias bgood FORCE_2ST FORCE_FVF en enb MODE".split()
LOCAL = ["det", "hyst"]
COLUMNS = ["n1", "isns", "GND", "sink", "enb", "VIN", "en", "MODE", "lb", "VOUT", "nbias", "bgood",
           "FORCE_2ST", "FORCE_FVF"]


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    TOP.shapes(LAYOUT.layer(*LAYERS[name])).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def pcell(name, **params):
    return LAYOUT.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    TOP.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def via(x, y, bottom, top):
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    # The stack's inner pad of one via is under the minimum metal area, so it is widened.
    if (bottom, top) == ("Metal1", "Metal3"):
        box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def um(value):
    return f"{value:g}u"


def is_tie(entry):
    return isinstance(entry, tuple) and entry[0] == "tie"


# DEVICES

def mos(kind, w, l, drain, gate, source, sides="-+-"):
    """sides: where the drain, the gate and the source go, + to the band above the row, - below."""
    return {"kind": kind, "w": w, "l": l, "d": drain, "g": gate, "s": source, "sides": sides}


def width(units):
    return sum(unit["l"] + 0.68 for unit in units) + GAP * (len(units) - 1)


def pattern(text, units):
    return [units[key] for key in text]


def device_row(x0, y0, units):
    """Places the units from x0 and returns their pins as (net, side, x, y)."""
    pins = []
    x = snap(x0)
    for unit in units:
        name, model = MOS[unit["kind"]]
        w, l = unit["w"], unit["l"]
        place(pcell(name, w=um(w), l=um(l), ng="1", model=model), x, y0)
        active = l + 0.68
        drain, gate, source = unit["sides"]
        for net, side, px in ((unit["s"], source, x + 0.15), (unit["d"], drain, x + active - 0.15)):
            pins.append((net, side, px, y0 + (w - min(w, 0.5) if side == "+" else min(w, 0.5))))

        # The gate line moves away from a source or drain line that leaves on its side.
        assert l >= 0.45 or drain != gate or source != gate
        offset = 0.1 * ((source == gate) - (drain == gate))
        if gate == "+":
            y_gate = y0 + w + 0.45
            box("GatPoly", x + 0.34, y0 + w, x + 0.34 + l, y0 + w + 0.65)
        else:
            y_gate = y0 - 0.45
            box("GatPoly", x + 0.34, y0 - 0.65, x + 0.34 + l, y0)
        gx = x + 0.34 + l / 2
        via(gx, y_gate, "GatPoly", "Metal1")
        box("Metal1", gx - 0.13 + min(offset, 0), y_gate - 0.08, gx + 0.13 + max(offset, 0), y_gate + 0.08)
        pins.append((unit["g"], gate, gx + offset, y_gate))
        x += active + GAP
    box("ThickGateOx", x0 - 0.7, y0 - 0.7, x - GAP + 0.7, y0 + max(unit["w"] for unit in units) + 0.7)
    return pins


# FLOORPLAN
# Bands bottom first, each a list of entries bottom first: track nets, ties and gaps. A row lies
# between two bands. A net listed twice in a band has a track for the row below (the lower one) and
# one for the row above, and a pin on a tie's net can land on the tie itself.
UP = "+++"
DOWN = "---"
FLIPPED = "+-+"
SENSE = {"A": mos("hvn", 1, 0.6, "isns", "isns", "GND", "++-"),
         "B": mos("hvn", 1, 0.6, "sink", "isns", "GND", "++-"),
         "D": mos("hvn", 1, 0.6, "GND", "GND", "GND", DOWN)}
REFERENCE = {"L": mos("hvp", 0.5, 0.5, "lb", "lb", "VIN", UP),
             "R": mos("hvp", 0.5, 0.5, "det", "lb", "VIN", "-++"),
             "H": mos("hvp", 0.5, 0.5, "hyst", "lb", "VIN", "-++"),
             "D": mos("hvp", 0.5, 0.5, "VIN", "VIN", "VIN", UP)}
shift = 0.75 * (0.6 + 0.68 + GAP)
ptap = ("tie", "GND", "ptap1")
SENSE_BAND = ["isns", ("gap", 0.8), "sink", ptap]

BANDS = [
    [ptap],
    SENSE_BAND,
    SENSE_BAND,
    ["isns", ("gap", 0.8), "sink", ptap, "isns", "lb"],
    ["FORCE_FVF", "nbias", ptap, "MODE", "en", "FORCE_2ST", "sink", "enb", "VIN", "n1"],
    ["det", "hyst"],
    ["VIN", "lb", "bgood", "n1", "VIN", "en"],
    # This tie spans the reference row (row 5), whose far units have no other well tie within 20 um.
    ["enb", "VIN", ("tie", "VIN", "ntap1", 5), ("gap", 1.5), "enb"],
    ["MODE", "VOUT", ("tie", "VOUT", "ntap1")],
]
ROWS = [
    # sense mirror
    (pattern("DBBABBBBABBD", SENSE), -shift),
    (pattern("DBBBBBABBBBD", SENSE), 0.0),
    (pattern("DBBABBBBABBD", SENSE), -shift),
    # reference sink and FVF force input
    ([mos("hvn", 10, 0.45, "isns", "FORCE_FVF", "GND"), mos("hvn", 7.26, 2, "lb", "nbias", "GND")], 0.0),
    # decision path, NMOS
    ([mos("hvn", 1, 0.45, "MODE", "enb", "GND", DOWN), mos("hvn", 1.5, 0.45, "en", "enb", "GND", DOWN),
      mos("hvn", 4, 0.45, "enb", "n1", "GND", DOWN), mos("hvn", 0.3, 0.6, "n1", "det", "GND"),
      mos("hvn", 1, 0.45, "det", "FORCE_2ST", "GND", "+--"),
      mos("hvn", 2, 0.5, "det", "VIN", "sink", "+--")], 0.0),
    # reference, hysteresis switch, power-up hold, first pull-up
    (pattern("DRLRHRLRHRHRHRLRHRLRD", REFERENCE)
     + [mos("hvp", 0.5, 0.4, "det", "n1", "hyst"), mos("hvp", 0.5, 0.4, "det", "bgood", "VIN", "-++"),
        mos("hvp", 4, 0.4, "n1", "det", "VIN", FLIPPED)], 0.0),
    # drivers
    ([mos("hvp", 6, 0.4, "en", "enb", "VIN"), mos("hvp", 2, 0.4, "enb", "n1", "VIN", FLIPPED)], 0.0),
    # MODE pull-up
    ([mos("hvp", 2, 0.4, "MODE", "enb", "VOUT", FLIPPED)], 0.0),
]

# PLACEMENT
band_y = []      # y of each entry
band_pins = [[] for _ in BANDS]   # (net, from_row_below, x, y)
row_x = []
row_y = []
y = 0.0
for index, entries in enumerate(BANDS):
    if index > 0:
        y += EDGE - TRACK_PITCH
    ys = []
    for entry in entries:
        if is_tie(entry):
            ys.append(y + TIE / 2)
            y += TIE - TRACK_PITCH
        elif isinstance(entry, tuple):
            y += entry[1]
            ys.append(None)
        else:
            y += TRACK_PITCH
            ys.append(y)
    band_y.append(ys)
    if index < len(ROWS):
        units, offset = ROWS[index]
        x0 = X_RIGHT + offset - width(units)
        y0 = y + EDGE
        for net, side, x, y_pin in device_row(x0, y0, units):
            band_pins[index + (side == "+")].append((net, side == "+", x, y_pin))
        row_x.append(x0)
        row_y.append(y0)
        y = y0 + max(unit["w"] for unit in units)

# TIES
tie_ends = []    # (net, y, x_min) on Metal1
for index, entries in enumerate(BANDS):
    for entry, y_tie in zip(entries, band_y[index]):
        if is_tie(entry):
            net, kind = entry[1:3]
            rows = entry[3:] or [row for row in (index - 1, index) if 0 <= row < len(ROWS)]
            x_min = min(row_x[row] for row in rows)
            place(pcell(kind, w=um(snap(X_RIGHT - x_min)), l="1u"), x_min, y_tie - 0.5)
            tie_ends.append((net, y_tie, x_min + 0.5))

# TRACKS
# The row below takes the lowest entry of its net and the row above the highest. No pin of the row
# below may reach past a pin of the row above, so that their Metal1 drops never meet, and no drop
# may cross a tie, whose strap is Metal1 too.
tracks = []      # (net, y, x_min, x_max) on Metal2
for index, entries in enumerate(BANDS):
    names = [entry[1] if is_tie(entry) else entry if isinstance(entry, str) else None for entry in entries]
    reached = {}
    highest_below = -1
    lowest_above = len(entries)
    for net, from_below, x, y_pin in band_pins[index]:
        positions = [k for k, name in enumerate(names) if name == net]
        assert positions, (index, net)
        if from_below:
            position = positions[0]
            highest_below = max(highest_below, position)
            crossed = entries[:position]
        else:
            position = positions[-1]
            lowest_above = min(lowest_above, position)
            crossed = entries[position + 1:]
        assert not any(is_tie(entry) for entry in crossed), (index, net)
        y_track = band_y[index][position]
        box("Metal1", x - 0.08, y_pin, x + 0.08, y_track)
        if is_tie(entries[position]):
            continue

        # A pin next to a via of its own track joins it on Metal1, because two vias would be too close.
        xs = reached.setdefault((net, y_track), [])
        near = [other for other in xs if abs(other - x) < 0.6]
        if near:
            box("Metal1", min(near + [x]) - 0.145, y_track - 0.105, max(near + [x]) + 0.145, y_track + 0.105)
        else:
            via(x, y_track, "Metal1", "Metal2")
        xs.append(x)
    assert highest_below <= lowest_above, index
    for (net, y_track), xs in reached.items():
        tracks.append((net, y_track, min(xs), max(xs)))

# WELLS
# Each reaches from its first row to its tie.
for first_row, band, net in ((5, 7, "VIN"), (7, 8, "VOUT")):
    y_tie = [y_entry for entry, y_entry in zip(BANDS[band], band_y[band]) if is_tie(entry)][0]
    box("NWell", row_x[first_row] - 0.8, row_y[first_row] - 0.8, X_RIGHT + 0.8, y_tie + 0.9)

# CHANNEL
column_x = {net: X_RIGHT + 1.5 + k * COLUMN_PITCH for k, net in enumerate(COLUMNS)}
reach = {net: [] for net in COLUMNS}
for net, y_track, x_min, x_max in tracks:
    x_end = x_max if net in LOCAL else column_x[net]
    box("Metal2", x_min - 0.15, y_track - 0.15, x_end + 0.15, y_track + 0.15)
    if net not in LOCAL:
        via(x_end, y_track, "Metal2", "Metal3")
        reach[net].append(y_track)
for net, y_tie, x_min in tie_ends:
    x = column_x[net]
    box("Metal1", x_min - 0.15, y_tie - 0.2, x + 0.15, y_tie + 0.2)
    via(x, y_tie, "Metal1", "Metal3")
    reach[net].append(y_tie)

# Each port is labelled at the top of its own column, so that no column runs further than its net needs.
for net, x in column_x.items():
    y_top = max(reach[net])
    box("Metal3", x - 0.15, min(reach[net]) - 0.4, x + 0.15, y_top + 0.4)
    if net in PORTS:
        box("Metal3.pin", x - 0.15, y_top - 0.25, x + 0.15, y_top + 0.4)
        TOP.shapes(LAYOUT.layer(*LAYERS["Metal3.text"])).insert(pya.DText(net, x, y_top + 0.1))

LAYOUT.write(out)
