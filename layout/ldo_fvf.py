import pya

# Matched groups, each of one unit size, dummies at the row ends:
#   control pair   Mc1 (xmc1a..d), its two-stage units (xmc1e1..e3), Mc2 and Mc3, LV PMOS 2u/4u
#                  in three rows. Mc1 sits at the four corners around Mc2, so both share one centroid.
#                  The two-stage units' source switches (LV PMOS 2u/0.13u) end the third row, in its well.
#   fold sink      xmfa against the replica stack xmfr/xmfr2, HV NMOS 2u/2u, four rows point-mirrored
#                  about the array centre, with xmfr and xmfr2 swapped in the mirrored rows.
#   x load         xmxl against xmxr/xmxr2, HV PMOS 4u/2u, arranged like the fold sink.
#   replica pair   xma1/xma2 as two 1u/8u fingers each, ABBA.
#   replica loads  xmal1/xmal2, HV PMOS 10u/8u, ABBA over BAAB.
# The switch driver (xmsdn, xmsdp) and the power-up devices held by bgood (xmhr, xmpo) are unmatched
# and take one row of their own at the top of each column, so no row below them grows.
# Every row routes its sources and drains down to Metal2 tracks and its gates up to Metal2 tracks.
# The NMOS rows and the resistors stand left of a channel of one Metal3 column per net, the PMOS
# rows right of it, and every track runs to the channel. Metal4 carries the resistor terminals and
# the capacitor plates to the channel. The MIM capacitors cover the whole block below the top rows.

LAYOUT = pya.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
TOP = LAYOUT.create_cell("ldo_fvf")

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
MOS = {
    "lvp": ("pmos", "sg13_lv_pmos"), "lvn": ("nmos", "sg13_lv_nmos"),
    "hvp": ("pmosHV", "sg13_hv_pmos"), "hvn": ("nmosHV", "sg13_hv_nmos"),
}
TRACK_PITCH = 0.7
COLUMN_PITCH = 0.8
PORTS = "VIN GND VOUT VSNS VREF x en enb nbias pbias vcasn vamp vctrl bgood".split()
INNER = "fold foldr sfr xr sxr vrep cmz cmy s2 c3 n3 n3s sink2 o1d o1 sa sb tail s2off".split()

tracks = []      # (net, y, x_min, x_max) on Metal2
tie_ends = []    # (net, y, x_min, x_max) on Metal1
m4_lines = []    # (net, y, x) on Metal4
wells = []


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


def row(y_base, x0, units, tie=None, well=None, tgo=False, gap=0.7):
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
            box("Metal1", px - 0.08, down_y[net], px + 0.08, y0 + 0.5)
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
    if tgo:
        box("ThickGateOx", x0 - 0.7, y0 - 0.7, x_end + 0.7, y0 + height + 0.7)
    top = max(up_y.values()) + 0.6
    if tie:
        net, kind = tie
        place(pcell(kind, w=um(snap(x_end - x0)), l="1u"), x0, top + 0.3)
        tie_ends.append((net, top + 0.8, x0 + 0.5, x_end - 0.5))
        top += 2.0
    if well:
        wells.append((well, x0 - 0.8, y0 - 0.8, x_end + 0.8, top - 0.3))
    return top + 0.4, x_end, (y0, y0 + height)


def mirrored(pattern, swap):
    return [swap.get(unit, unit) for unit in reversed(pattern)]


class Column:
    def __init__(self, x0):
        self.x0 = x0
        self.y = 0.0
        self.x_end = x0
        self.bands = []  # device heights, where no track runs

    def add(self, units, x0=None, **options):
        self.y, x_end, band = row(self.y, self.x0 if x0 is None else x0, units, **options)
        self.x_end = max(self.x_end, x_end)
        self.bands.append(band)


# NMOS COLUMN, LEFT OF THE CHANNEL
nmos = Column(2.0)
ptap = ("GND", "ptap1")

# LV NMOS: two-stage sink mirror
F = mos("lvn", 4, 4, "sink2", "c3", "GND")
nmos.add([mos("lvn", 4, 4, "GND", "GND", "GND"), F, F, mos("lvn", 4, 4, "n3s", "c3", "GND"), F,
          mos("lvn", 4, 4, "GND", "GND", "GND")], tie=ptap)

# HV NMOS: cascodes and switches
nmos.add([mos("hvn", 6, 0.45, "x", "vcasn", "fold"), mos("hvn", 6, 0.45, "x", "vcasn", "fold"),
          mos("hvn", 3, 0.45, "xr", "vcasn", "foldr"),
          mos("hvn", 4, 0.45, "fold", "en", "sink2"),
          mos("hvn", 2, 0.45, "c3", "vcasn", "n3"), mos("hvn", 1, 0.45, "n3", "VIN", "n3s")],
         tie=ptap, tgo=True)

# HV NMOS: replica pair ABBA, tail, level shift
A = mos("hvn", 1, 8, "o1d", "VREF", "sa")
B = mos("hvn", 1, 8, "o1", "vrep", "sb")
DUMMY_PAIR = mos("hvn", 1, 8, "GND", "GND", "GND")
nmos.add([DUMMY_PAIR, A, B, B, A, DUMMY_PAIR, mos("hvn", 1, 2, "tail", "nbias", "GND"),
          mos("hvn", 2, 2, "vamp", "nbias", "GND"),
          mos("hvn", 10, 1, "VIN", "o1", "vamp"), mos("hvn", 10, 1, "VIN", "o1", "vamp"),
          mos("hvn", 1, 1, "VIN", "VREF", "o1")],
         tie=ptap, tgo=True)

# HV NMOS: fold sink xmfa (A) against xmfr (R) and xmfr2 (S)
SINK = {"A": mos("hvn", 2, 2, "fold", "nbias", "GND"),
        "R": mos("hvn", 1.975, 2, "foldr", "nbias", "sfr"),
        "S": mos("hvn", 1.975, 2, "sfr", "nbias", "GND"),
        "D": mos("hvn", 2, 2, "GND", "GND", "GND")}
sink_rows = ["ARASARASARA", "RASARASARAS"]
sink_rows += [mirrored(pattern, {"R": "S", "S": "R"}) for pattern in reversed(sink_rows)]
for pattern in sink_rows:
    nmos.add([SINK[key] for key in ["D", *pattern, "D"]], tie=ptap, tgo=True)

# RESISTORS, ABOVE THE NMOS ROWS
# Each terminal drops on Metal1 to a Metal4 line of its own height, so no two lines meet.


def resistor(kind, length, bends, x, y_body, ends):
    cell = pcell(kind, w="1u", l=um(length), b=str(bends), model=kind)
    place(cell, x, y_body)
    pins = sorted(pya.Region(cell.begin_shapes_rec(LAYOUT.layer(8, 2))).each(),
                  key=lambda p: (round(p.bbox().center().y / 1000), p.bbox().center().x))
    for polygon, (net, y_line) in zip(pins, ends):
        center = polygon.bbox().to_dtype(LAYOUT.dbu).center()
        px, py = x + center.x, y_body + center.y
        box("Metal1", px - 0.15, py, px + 0.15, y_line)
        via(px, y_line, "Metal1", "Metal4")
        m4_lines.append((net, y_line, px))
    return y_body + cell.dbbox().top


# Eight legs of 35.685 um and seven bends make the schematic's 294 um in the kit's model.
y_res = nmos.y + 9.5  # the resistors' terminal lines fall between the PMOS tracks that cross to the channel
nmos.y = resistor("rhigh", 35.685, 7, 2.0, y_res, [("sa", y_res - 3.2), ("tail", y_res - 0.8)])
resistor("rhigh", 35.685, 7, 14.0, y_res, [("sb", y_res - 4.0), ("tail", y_res - 0.8)])
resistor("rppd", 7.7, 0, 26.0, y_res, [("cmz", y_res - 1.6), ("cmy", y_res + 9.5)])
resistor("rppd", 7.7, 0, 29.0, y_res, [("cmy", y_res - 2.4), ("VOUT", y_res + 17.5)])

# HV NMOS: switch driver pull-down
nmos.add([mos("hvn", 1, 0.45, "s2off", "en", "GND")], tie=ptap, tgo=True)

# PMOS COLUMN, RIGHT OF THE CHANNEL
x_channel = nmos.x_end + 3.0
column_x = {net: x_channel + k * COLUMN_PITCH for k, net in enumerate(PORTS + INNER)}
pmos = Column(max(column_x.values()) + 3.0)
pmos.y = 9.5  # above the Metal4 lines of the lower capacitors

# LV PMOS: control pair, Mc2 at the centre of Mc1's four units
unit_pitch = 4 + 0.68 + 0.7
a = mos("lvp", 2, 4, "fold", "vctrl", "VSNS")
e = mos("lvp", 2, 4, "fold", "vctrl", "s2")
dummy_sense = mos("lvp", 2, 4, "VSNS", "VSNS", "VSNS")
dummy_replica = mos("lvp", 2, 4, "vrep", "vrep", "vrep")
pmos.add([dummy_sense, a, e, e, a, dummy_sense], tie=("VSNS", "ntap1"), well="VSNS")
pmos.add([dummy_replica, mos("lvp", 2, 4, "c3", "vctrl", "vrep"), mos("lvp", 2, 4, "foldr", "vctrl", "vrep"),
          dummy_replica, dummy_replica], x0=pmos.x0 + unit_pitch / 2, tie=("vrep", "ntap1"), well="vrep")
switch = mos("lvp", 2, 0.13, "s2", "s2off", "VSNS")
pmos.add([dummy_sense, a, e, dummy_sense, a, dummy_sense, switch, switch, switch, switch],
         tie=("VSNS", "ntap1"), well="VSNS")

# HV PMOS: one VIN well from here up
ntap = ("VIN", "ntap1")
pmos.y += 1.5
vin_well_bottom = pmos.y
pmos.add([mos("hvp", 10, 0.4, "vrep", "xr", "VIN"), mos("hvp", 10, 0.4, "vrep", "xr", "VIN"),
          mos("hvp", 10, 0.4, "cmy", "enb", "VOUT"), mos("hvp", 10, 0.4, "cmy", "enb", "VOUT"),
          mos("hvp", 10, 0.4, "cmy", "enb", "VOUT"), mos("hvp", 10, 0.4, "cmy", "enb", "VOUT")],
         tie=ntap, tgo=True)

# HV PMOS: x load xmxl (L) against xmxr (R) and xmxr2 (S)
LOAD = {"L": mos("hvp", 4, 2, "x", "pbias", "VIN"),
        "R": mos("hvp", 3.975, 2, "xr", "pbias", "sxr"),
        "S": mos("hvp", 3.975, 2, "sxr", "pbias", "VIN"),
        "D": mos("hvp", 4, 2, "VIN", "VIN", "VIN")}
load_rows = ["LRLSLR", "SLRLSL"]
load_rows += [mirrored(pattern, {"R": "S", "S": "R"}) for pattern in reversed(load_rows)]
for pattern in load_rows:
    pmos.add([LOAD[key] for key in ["D", *pattern, "D"]], tie=ntap, tgo=True)

# HV PMOS: replica amplifier loads xmal1 (P) and xmal2 (Q)
AMP = {"P": mos("hvp", 10, 8, "o1d", "o1d", "VIN"), "Q": mos("hvp", 10, 8, "o1", "o1d", "VIN"),
       "D": mos("hvp", 10, 8, "VIN", "VIN", "VIN")}
for pattern in ("DPQQPD", "DQPPQD"):
    pmos.add([AMP[key] for key in pattern], tie=ntap, tgo=True)

# HV PMOS: switch driver pull-up, replica pass hold, o1 preset
pmos.add([mos("hvp", 2, 0.4, "s2off", "en", "VSNS"), mos("hvp", 1, 0.4, "xr", "bgood", "VIN"),
          mos("hvp", 4, 0.4, "o1", "bgood", "VREF")], tie=ntap, tgo=True)
wells.append(("VIN", pmos.x0 - 1.2, vin_well_bottom, pmos.x_end + 1.2, pmos.y))

for net, x1, y1, x2, y2 in wells:
    box("NWell", x1, y1, x2, y2)

# MIM CAPACITORS
# Bottom plates drop through Metal4 to the channel. Each top plate leaves on TopMetal1 over the
# block's edge or over the gap above its capacitor, where a stack lands it on Metal4. Lines that
# cross the PMOS column or its hops to the channel keep to the heights of its devices, where it has
# no Metal4 of its own.


def capacitor(side, x, y_cap, top_net, bottom_net, landing, y_land, y_bottom, height=None):
    height = height or side
    place(pcell("cmim", w=um(side), l=um(height), model="cap_cmim"), x, y_cap)
    y_plate = y_cap + 3.0 if y_land < y_cap else y_cap + height - 3.0
    box("TopMetal1", x + landing - 1.0, y_land, x + landing + 1.0, y_plate)
    via(x + landing, y_land, "Metal4", "TopMetal1")
    m4_lines.append((top_net, y_land, x + landing))
    via(x + landing + 4.0, y_bottom, "Metal4", "Metal5")
    m4_lines.append((bottom_net, y_bottom, x + landing + 4.0))


def band_center(index):
    low, high = pmos.bands[index]
    return snap((low + high) / 2)


CAP_GAP = 4.0 + 1.2
y_low = 4.2
y_high = y_low + 73 + CAP_GAP
capacitor(73, 2.0, y_low, "vctrl", "GND", 40.0, 1.6, band_center(1))
capacitor(69, 2.0 + 73 + CAP_GAP, y_low, "x", "cmz", 40.0, 0.1, band_center(3))
capacitor(66, 2.0, y_high, "o1", "GND", 30.0, band_center(10) - 0.7, 91.8)
capacitor(36, 2.0 + 66 + CAP_GAP, y_high, "cmz", "cmy", 10.0, 121.0, 90.0)
capacitor(20, 2.0 + 66 + 36 + 2 * CAP_GAP, y_high, "xr", "vrep", 6.0, 117.0, 92.0)
capacitor(80, 2.0 + 66 + CAP_GAP, y_high + 42, "c3", "GND", 20.0, band_center(10) + 0.7, 136.0, height=24)

# CHANNEL
# The PMOS column reaches the channel on Metal4, so that its lines cross the NMOS column's Metal2
# tracks and Metal1 tie straps instead of meeting them.
reach = {net: [] for net in column_x}
x_hop = pmos.x0 - 1.0
right = []
for net, y_track, x_min, x_max in tracks:
    x = column_x[net]
    if x_min > x:
        box("Metal2", x_hop - 0.15, y_track - 0.15, x_max + 0.15, y_track + 0.15)
        via(x_hop, y_track, "Metal2", "Metal4")
        right.append((net, y_track, x_hop))
        continue
    box("Metal2", x_min - 0.15, y_track - 0.15, x + 0.15, y_track + 0.15)
    via(x, y_track, "Metal2", "Metal3")
    reach[net].append(y_track)
for net, y_tie, x_min, x_max in tie_ends:
    x = column_x[net]
    if x_min > x:
        box("Metal1", x_hop - 0.15, y_tie - 0.2, x_max + 0.15, y_tie + 0.2)
        via(x_hop, y_tie, "Metal1", "Metal4")
        right.append((net, y_tie, x_hop))
        continue
    box("Metal1", x_min - 0.15, y_tie - 0.2, x + 0.15, y_tie + 0.2)
    via(x, y_tie, "Metal1", "Metal3")
    reach[net].append(y_tie)

# Metal4 lines of different nets must not overlap, because nothing else would show the short.
spans = []
for net, y_line, x_from in m4_lines + right:
    x = column_x[net]
    span = (min(x_from, x) - 0.5, max(x_from, x) + 0.5)
    for other, y_other, (left, right_end) in spans:
        assert other == net or abs(y_other - y_line) > 0.6 or span[1] < left or right_end < span[0], \
            (net, other, y_line)
    spans.append((net, y_line, span))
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
