import pya

# FLOORPLAN
# One letter a unit of two fingers around one drain, bottom row first:
# m M_MAIN, p Mpd, s a sense copy, u M_SUB, - dummy (gate, drain and source on VIN).
# Mpd and Ms_main sit point-symmetric about the centre of M_MAIN's array, so the mirror is common-centroid.
MAIN = ["-mmmmmmpmmmmmmmmmmpmmmmmmmmmmpmmmmmmmm-",
        "-mmpmmmmmmmmmmpmmmmmmmmmmpmmmmmmmmmmpm-",
        "-mmmmmmmmmpmmmmmmmmsmpmmmmmmmmmmpmmmmm-",
        "-mmmmmpmmmmmmmmmmpmsmmmmmmmmpmmmmmmmmm-",
        "-mpmmmmmmmmmmpmmmmmmmmmmpmmmmmmmmmmpmm-",
        "-mmmmmmmmpmmmmmmmmmmpmmmmmmmmmmpmmmmmm-"]
SUB = ["---uuuuuuuuuuuuuuuuuuuuuuuuuuuuuuuuu---",
       "--uuuuuuuuuuuuuuuuusuuuuuuuuuuuuuuuuu--",
       "---uuuuuuuuuuuuuuuuuuuuuuuuuuuuuuuuu---"]

# DIMENSIONS (um)
PITCH = 0.78                # gate pitch of the HV PMOS at L = 0.4
GAP = 2.3                   # Activ to Activ between rows, room for a well tie and the gate line
STRIP = 0.13                # half width of the metal over a source or drain
ROW_LENGTH = 2 * len(MAIN[0]) * PITCH + 0.3
RIGHT = ROW_LENGTH - 0.02   # right edge of the last source strip
GATE_RISER = (RIGHT + 0.4, RIGHT + 1.0)
ISNS_RISER = (RIGHT + 1.5, RIGHT + 2.1)
DRAIN_STACK_X = RIGHT + 4.2
VIN_STACK_X = -2.2


ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ldo_pass")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "TopMetal1": (126, 0)}


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, x, y))


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def cuts(layer, x, y1, y2, step=0.5):
    """A column of 0.19 um cuts centred on x between y1 and y2."""
    count = max(1, int((y2 - y1 - 0.19) / step) + 1)
    start = (y1 + y2) / 2 - (count - 1) * step / 2
    for n in range(count):
        box(layer, x - 0.095, start + n * step - 0.095, x + 0.095, start + n * step + 0.095)


def row(units, width, y, nets):
    """One PCell of 2 fingers a unit with its gate line and drain tracks; returns the gate line's y and the tracks."""
    fingers = 2 * len(units)
    place("pmosHV", {"w": f"{fingers * width:g}u", "l": "0.4u", "ng": str(fingers), "model": "sg13_hv_pmos"}, 0, y)
    column = [0.15 + PITCH * c for c in range(fingers + 1)]
    active = [n for n, unit in enumerate(units) if unit != "-"]

    # Drain tracks on Metal3, narrow ones at the top; the main drain's reaches down over the well tie below,
    # short of the gate line there.
    tracks, edge = {}, width - 0.35
    for net in [nets[unit] for unit in "sp" if unit in units and unit in nets]:
        tracks[net] = (edge - 0.4, edge)
        edge -= 0.7
    main = next(iter(nets.values()))
    tracks[main] = (-1.6, edge)

    # SOURCES AND DRAINS
    for c, x in enumerate(column):
        box("Metal1", x - STRIP, y, x + STRIP, y + width)
        unit = units[min(c // 2, len(units) - 1)]
        if c % 2 == 0 or unit == "-":
            box("Metal2", x - STRIP, y, x + STRIP, y + width)
            cuts("Via1", x, y + 0.1, y + width - 0.1)
            continue
        bottom, top_ = tracks[nets[unit]]
        low, high = max(bottom, 0.35), top_
        box("Metal2", x - 0.2, y + low, x + 0.2, y + high)  # wider than the strip for Metal2's least area
        cuts("Via1", x, y + low, y + high)
        cuts("Via2", x, y + low, y + high)

    # DRAIN TRACKS
    ends = {main: DRAIN_STACK_X + 1.5, "mg": GATE_RISER[1], "isns": ISNS_RISER[1]}
    for net, (bottom, top_) in tracks.items():
        box("Metal3", 0.3, y + bottom, ends[net], y + top_)

    # GATES
    left, right = 2 * active[0], 2 * active[-1] + 1
    box("GatPoly", 0.34 + PITCH * left, y + width + 0.1, 0.74 + PITCH * right, y + width + 0.53)
    for f in range(left, right + 1):
        box("Cont", 0.46 + PITCH * f, y + width + 0.27, 0.62 + PITCH * f, y + width + 0.43)
    box("Metal1", 0.41 + PITCH * left, y + width + 0.22, GATE_RISER[1], y + width + 0.48)
    cuts("Via1", (GATE_RISER[0] + GATE_RISER[1]) / 2, y + width + 0.255, y + width + 0.445)

    # DUMMY GATES
    # Tied at the bottom to the dummy's own columns and to the well tie, all on VIN.
    for n, unit in enumerate(units):
        if unit == "-":
            box("GatPoly", 0.34 + PITCH * 2 * n, y - 0.47, 0.74 + PITCH * (2 * n + 1), y - 0.07)
            for f in (2 * n, 2 * n + 1):
                box("Cont", 0.46 + PITCH * f, y - 0.4, 0.62 + PITCH * f, y - 0.24)
            box("Metal1", column[2 * n] - STRIP, y - 0.7, column[2 * n + 2] + STRIP, y)
    return y + width + 0.35, {net: (y + bottom, y + top_) for net, (bottom, top_) in tracks.items()}


def gap(y):
    """Well tie and VIN bar below the row that starts at y. The bar stays off the gate line of the row below."""
    place("ntap1", {"w": f"{ROW_LENGTH:g}u", "l": "1u"}, 0, y - 1.6)
    box("Metal2", VIN_STACK_X - 1.4, y - GAP + 0.6, RIGHT, y + 0.1)
    for x in [1.0 + 1.0 * n for n in range(int(ROW_LENGTH - 1.5))]:
        box("Via1", x - 0.095, y - 1.195, x + 0.095, y - 1.005)
    place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 6, "vn_rows": 4,
                        "vt1_columns": 3, "vt1_rows": 2}, VIN_STACK_X, y - 0.8)


def array(floorplan, width, nets, rows, top_rows, y):
    """Rows from y upwards, each with a drain stack to TopMetal1 on the first net named.
    Returns the gate lines, the tracks, the stack centres and the y above the array."""
    gates, tracks, stacks = [], [], []
    for units in floorplan:
        gap(y)
        gate, spans = row(units, width, y, nets)
        stack = sum(spans[next(iter(nets.values()))]) / 2
        place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 6, "vn_rows": rows,
                            "vt1_columns": 3, "vt1_rows": top_rows}, DRAIN_STACK_X, stack)
        gates.append(gate)
        tracks.append(spans)
        stacks.append(stack)
        y += width + GAP
    return gates, tracks, stacks, y


# ROWS
gates, tracks, stacks, y = array(MAIN, 6.25, {"m": "VMAIN", "p": "mg", "s": "isns"}, 8, 4, GAP)
gates_sub, tracks_sub, stacks_sub, height = array(SUB, 3.0, {"u": "VOUT", "s": "isns"}, 6, 3, y)
gap(height)

# WELL
box("NWell", -0.62, 0.08, ROW_LENGTH + 0.62, height + 0.02)
box("ThickGateOx", -0.62, 0.08, ROW_LENGTH + 0.62, height + 0.02)
for y_tie in (-1.5, height + 0.5):
    place("ptap1", {"w": f"{DRAIN_STACK_X + 1.4 - VIN_STACK_X + 1.4:g}u", "l": "1u"}, VIN_STACK_X - 1.4, y_tie)

# VIN, VMAIN AND VOUT ON TOPMETAL1
box("TopMetal1", VIN_STACK_X - 1.47, GAP - 0.8 - 1.05, VIN_STACK_X + 1.47, height - 0.8 + 1.05)
box("TopMetal1", DRAIN_STACK_X - 1.47, stacks[0] - 1.9, DRAIN_STACK_X + 1.47, stacks[-1] + 1.9)
box("TopMetal1", DRAIN_STACK_X - 1.47, stacks_sub[0] - 1.47, DRAIN_STACK_X + 1.47, stacks_sub[-1] + 1.47)

# RISERS
# x and mg each join their gate lines; mg also takes Mpd's drains, isns the drains of both sense copies.
mg = [sum(spans["mg"]) / 2 for spans in tracks]
isns = [sum(spans["isns"]) / 2 for spans in tracks + tracks_sub if "isns" in spans]
box("Metal2", GATE_RISER[0], mg[0] - 0.3, GATE_RISER[1], gates[-1] + 0.2)
box("Metal2", GATE_RISER[0], gates_sub[0] - 0.2, GATE_RISER[1], gates_sub[-1] + 0.2)
box("Metal2", ISNS_RISER[0], isns[0] - 0.3, ISNS_RISER[1], isns[-1] + 0.3)
for riser, joints in ((GATE_RISER, mg), (ISNS_RISER, isns)):
    for y_track in joints:
        cuts("Via2", sum(riser) / 2, y_track - 0.1, y_track + 0.1)

# PINS
label("TopMetal1", "VIN", VIN_STACK_X, height / 2)
label("TopMetal1", "VMAIN", DRAIN_STACK_X, (stacks[0] + stacks[-1]) / 2)
label("TopMetal1", "VOUT", DRAIN_STACK_X, (stacks_sub[0] + stacks_sub[-1]) / 2)
label("Metal2", "mg", sum(GATE_RISER) / 2, (gates[0] + gates[-1]) / 2)
label("Metal2", "x", sum(GATE_RISER) / 2, (gates_sub[0] + gates_sub[-1]) / 2)
label("Metal2", "isns", sum(ISNS_RISER) / 2, (isns[0] + isns[-1]) / 2)
label("Metal1", "GND", (VIN_STACK_X + DRAIN_STACK_X) / 2, -1.0)

top.flatten(-1, True)
ly.write(out)
