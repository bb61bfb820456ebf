import pya

# Matched groups, each of one unit size, dummies at the row ends:
#   NMOS units   HV NMOS 2u/2u in two rows, point-mirrored about the array centre. xmin and xmps
#                cross over at the centre, a dummy stands beside them (left below, right above), and
#                the bleed xmbl fills both rows around them. xmca, the one odd unit, takes the
#                lower row's last centre slot and a bleed unit its mirrored place, which moves the
#                bleed's centroid by a thirty-third of xmca's offset.
#   PMOS units   HV PMOS 4u/2u in the VIN well, xmpd around xmcs (ACA). The half unit
#                xmgu stands beside them, outside the dummies, with the bgood inverters.
# xmgd, 100 um long, takes the bottom row alone, and xmcb and the inverters' NMOS share a row.
# Every row routes its sources and drains down to Metal2 tracks and its gates up to Metal2 tracks,
# and every track runs right to a channel of one Metal3 column per net. The MIM capacitor fills the
# room that xmgd's length leaves right of the channel, and reaches the channel on Metal4.

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("ldo_bias")

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
MOS = {"hvp": ("pmosHV", "sg13_hv_pmos"), "hvn": ("nmosHV", "sg13_hv_nmos")}
TRACK_PITCH = 0.7
COLUMN_PITCH = 0.8
PORTS = "VIN GND IBIAS VOUT pbias vcasn bgood".split()
INNER = "scas bgsense bgoodb".split()

tracks = []      # (net, y, x_min, x_max) on Metal2
tie_ends = []    # (net, y, x_min, x_max) on Metal1
m4_lines = []    # (net, y, x) on Metal4


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    TOP.shapes(LAYOUT.layer(*LAYERS[name])).insert(
        pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def pcell(name, **params):
    return LAYOUT.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    TOP.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(x, y, bottom, top):
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    # The stack's inner pads of one via are under the minimum metal area, so they are widened.
    if bottom in METALS and top in METALS:
        for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def um(value):
    return f"{value:g}u"


# DEVICE ROWS

def mos(kind, w, l, drain, gate, source):
    return {"kind": kind, "w": w, "l": l, "d": drain, "g": gate, "s": source}


def row(y_base, x0, units, tie, well=False, gap=0.7):
    down = []
    up = []
    for unit in units:
        for net in (unit["s"], unit["d"]):
            if net not in down:
                down.append(net)
        if unit["g"] not in up:
            up.append(unit["g"])
    down_y = {net: y_base + 0.5 + k * TRACK_PITCH for k, net in enumerate(down)}
    y0 = y_base + 0.5 + len(down) * TRACK_PITCH + 0.5
    height = max(unit["w"] for unit in units)
    up_y = {net: y0 + height + 1.2 + k * TRACK_PITCH for k, net in enumerate(up)}

    x = x0
    pins = {}
    for unit in units:
        name, model = MOS[unit["kind"]]
        w, l = unit["w"], unit["l"]
        place(pcell(name, w=um(w), l=um(l), ng="1", model=model), x, y0)
        active = l + 0.68
        for net, px in ((unit["s"], x + 0.15), (unit["d"], x + active - 0.15)):
            box("Metal1", px - 0.08, down_y[net], px + 0.08, y0 + min(w, 0.5))
            via(px, down_y[net], "Metal1", "Metal2")
            pins.setdefault((net, down_y[net]), []).append(px)
        gx = x + 0.34 + l / 2
        box("GatPoly", x + 0.34, y0 + w, x + 0.34 + l, y0 + w + 0.65)
        via(gx, y0 + w + 0.45, "GatPoly", "Metal1")
        box("Metal1", gx - 0.1, y0 + w + 0.45, gx + 0.1, up_y[unit["g"]])
        via(gx, up_y[unit["g"]], "Metal1", "Metal2")
        pins.setdefault((unit["g"], up_y[unit["g"]]), []).append(gx)
        x += active + gap
    x_end = x - gap

    for (net, y), xs in pins.items():
        tracks.append((net, y, min(xs), max(xs)))
    box("ThickGateOx", x0 - 0.7, y0 - 0.7, x_end + 0.7, y0 + height + 0.7)
    top = max(up_y.values()) + 0.6
    net, kind = tie
    place(pcell(kind, w=um(snap(x_end - x0)), l="1u"), x0, top + 0.3)
    tie_ends.append((net, top + 0.8, x0 + 0.5, x_end - 0.5))
    if well:
        box("NWell", x0 - 1.2, y0 - 1.2, x_end + 1.2, top + 1.7)
    return top + 2.4, x_end


X0 = 2.0
PTAP = ("GND", "ptap1")
NTAP = ("VIN", "ntap1")
y = 0.0

# HV NMOS: bgood pull-down xmgd alone
y, _ = row(y, X0, [mos("hvn", 0.3, 100, "bgsense", "VIN", "GND")], PTAP)

# HV NMOS: 2u/2u units, the bleed (B) around xmin (I), xmps (P), xmca (C) and two dummies (D)
UNIT = {"I": mos("hvn", 2, 2, "IBIAS", "IBIAS", "GND"), "P": mos("hvn", 2, 2, "pbias", "IBIAS", "GND"),
        "C": mos("hvn", 2, 2, "vcasn", "vcasn", "scas"), "B": mos("hvn", 2, 2, "VOUT", "IBIAS", "GND"),
        "D": mos("hvn", 2, 2, "GND", "GND", "GND")}
lower = "BBBBBBBBDIPCBBBBBBBB"
upper = "".join(reversed(lower)).replace("C", "B")
assert sorted(lower + upper) == sorted("IIPPDDC" + "B" * 33)
for pattern in (lower, upper):
    y, x_end = row(y, X0, [UNIT[key] for key in "D" + pattern + "D"], PTAP)

# HV NMOS: cascode foot and the inverters' pull-downs
y, _ = row(y, X0, [mos("hvn", 2, 8, "scas", "vcasn", "GND"), mos("hvn", 0.5, 0.45, "bgoodb", "bgsense", "GND"),
                   mos("hvn", 1, 0.45, "bgood", "bgoodb", "GND")], PTAP)

# HV PMOS: pbias units xmpd (A) and xmcs (C), then xmgu and the inverters' pull-ups
SOURCE = {"A": mos("hvp", 4, 2, "pbias", "pbias", "VIN"), "C": mos("hvp", 4, 2, "vcasn", "pbias", "VIN"),
          "D": mos("hvp", 4, 2, "VIN", "VIN", "VIN")}
y, _ = row(y, X0, [SOURCE[key] for key in "DACAD"]
           + [mos("hvp", 2, 2, "bgsense", "pbias", "VIN"), mos("hvp", 1, 0.4, "bgoodb", "bgsense", "VIN"),
              mos("hvp", 2, 0.4, "bgood", "bgoodb", "VIN")], NTAP, well=True)

# CHANNEL
x_channel = x_end + 3.0
column_x = {net: x_channel + k * COLUMN_PITCH for k, net in enumerate(PORTS + INNER)}
reach = {net: [] for net in column_x}

# MIM CAPACITORS
# Each top plate leaves on TopMetal1 below its capacitor, where a stack lands it on Metal4 clear of
# the bottom plate's Metal5. The pbias capacitor stands right of the bgsense one, tops aligned, and
# both bottom plates meet one GND line.
SIDE = 11.5
SIDE_P = 24.0


def mim(net, side, x_cap, y_cap):
    place(pcell("cmim", w=um(side), l=um(side), model="cap_cmim"), x_cap, y_cap)
    x_land, y_land = x_cap + 3.0, y_cap - 2.5
    box("TopMetal1", x_land - 1.0, y_land, x_land + 1.0, y_cap + 3.0)
    via(x_land, y_land, "Metal4", "TopMetal1")
    m4_lines.append((net, y_land, x_land))


x_cap = max(column_x.values()) + 3.0
y_cap = y - SIDE - 4.0
mim("bgsense", SIDE, x_cap, y_cap)
mim("pbias", SIDE_P, x_cap + SIDE + 3.0, y_cap + SIDE - SIDE_P)
x_ground = x_cap + SIDE + 3.0 + SIDE_P - 3.0
via(x_ground, y_cap + 6.0, "Metal4", "Metal5")
via(x_cap + 8.0, y_cap + 6.0, "Metal4", "Metal5")
m4_lines.append(("GND", y_cap + 6.0, x_ground))

# Tracks that start right of their column, as xmgd's drain does, run back to it on Metal2.
for net, y_track, x_min, x_max in tracks:
    x = column_x[net]
    box("Metal2", min(x_min, x) - 0.15, y_track - 0.15, max(x_max, x) + 0.15, y_track + 0.15)
    via(x, y_track, "Metal2", "Metal3")
    reach[net].append(y_track)
for net, y_tie, x_min, x_max in tie_ends:
    x = column_x[net]
    box("Metal1", min(x_min, x) - 0.15, y_tie - 0.2, max(x_max, x) + 0.15, y_tie + 0.2)
    via(x, y_tie, "Metal1", "Metal3")
    reach[net].append(y_tie)
for net, y_line, x_from in m4_lines:
    x = column_x[net]
    box("Metal4", x_from, y_line - 0.15, x, y_line + 0.15)
    via(x, y_line, "Metal3", "Metal4")
    reach[net].append(y_line)

# Ports are labelled at the top of their columns.
y_label = max(max(values) for values in reach.values()) + 1.0
for net, x in column_x.items():
    y_top = y_label if net in PORTS else max(reach[net])
    box("Metal3", x - 0.15, min(reach[net]) - 0.4, x + 0.15, y_top + 0.4)
    if net in PORTS:
        box("Metal3.pin", x - 0.15, y_top - 0.5, x + 0.15, y_top + 0.15)
        TOP.shapes(LAYOUT.layer(*LAYERS["Metal3.text"])).insert(pya.DText(net, x, y_top - 0.2))

LAYOUT.write(out)
