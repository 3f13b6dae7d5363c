import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("r2r_ladder")

METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
METAL4 = layout.layer(50, 0)
METAL5 = layout.layer(67, 0)
VIA3 = layout.layer(49, 0)
POLY = layout.layer(5, 0)
NWELL = layout.layer(31, 0)
BURIED = layout.layer(32, 0)
CONTACT = layout.layer(6, 0)
TOPMETAL1 = layout.layer(126, 0)
TEXT = {METAL1: layout.layer(8, 25), METAL3: layout.layer(30, 25)}

LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
ROW_HEIGHT = 6.6
TRACK_SPACE = 0.5
UNIT_PITCH = 6.0
UNIT_LENGTH = 193.0
STRAP_WIDTH = 3.0
STRAP_SPACE = 6.0
CF_SIDE = 8.8

pcells = {}
pins = []

# base of the row being drawn: the row functions work in the row's own coordinates
row = {"y": 0.0}


def box(layer, x1, y1, x2, y2):
    y1, y2 = y1 + row["y"], y2 + row["y"]
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: v if isinstance(v, int) else str(v) for k, v in params.items()})
    cell = pcells[key]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y + row["y"])))
    return cell


def shapes_of(cell, layer, dx, dy):
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    found = [p.bbox().to_dtype(layout.dbu).moved(dx, dy) for p in region.each()]
    return sorted(found, key=lambda b: b.left)


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def via_up(x, y, via, metal):
    box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def stack_to_metal4(x, y):
    via1(x, y)
    via_up(x, y, VIA2, METAL3)
    via_up(x, y, VIA3, METAL4)


def poly_contact(x, y):
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(CONTACT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def pin(net, x, y, metal4=False):
    pins.append((net, x, y + row["y"], metal4))


# inverter, output on the left stripes
def driver(x, n_width, p_width, input_net):
    device("nmos", x, 1.2, w=f"{n_width}u", l="0.13u", ng="1")
    device("pmos", x, 2.6, w=f"{p_width}u", l="0.13u", ng="1")
    n_top = 1.2 + n_width
    p_top = 2.6 + p_width
    box(METAL1, x + 0.07, 0.79, x + 0.23, p_top)
    box(METAL1, x + 0.58, 0.0, x + 0.74, n_top)
    box(METAL1, x + 0.58, 2.6, x + 0.74, 5.5)
    box(POLY, x + 0.34, n_top, x + 0.47, 2.6)
    box(POLY, x + 0.34, 1.95, x + 1.45, 2.25)
    poly_contact(x + 1.3, 2.1)
    via1(x + 1.3, 2.1)
    pin(input_net, x + 1.3, 2.1)
    device("ptap1", x, -0.25, w="0.78u", l="0.78u")
    device("ntap1", x, 5.3, w="1u", l="1u")
    box(NWELL, x - 0.31, 2.29, x + 1.24, 6.54)
    return x + 0.15


# the tap pcell draws nbulay, whose pieces would stand closer than NBL.b allows, so it runs along the rail
def rails(x1, x2):
    box(METAL1, x1, -0.3, x2, 0.45)
    box(METAL1, x1, 5.3, x2, 6.3)
    box(NWELL, x1, 5.06, x2, 6.54)
    box(BURIED, x1, 5.06, x2, 6.54)


def inverter(x, input_net, output_net, n_width=0.5, p_width=1.0):
    output_x = driver(x + 0.6, n_width, p_width, input_net)
    box(METAL1, x + 0.1, 0.79, output_x + 0.08, 1.09)
    via1(x + 0.3, 0.94)
    pin(output_net, x + 0.3, 0.94)
    rails(x, x + 2.8)
    return x + 2.8


# nmos switch and its driver, odd stripes to D above and even stripes to S below
def switch(x, input_net, drain_net, source_net, width, fingers=4, length=0.13, n_width=0.3, p_width=2.0):
    finger = round(width / fingers, 3)
    cell = device("nmos", x, 1.2, w=f"{width}u", l=f"{length}u", ng=str(fingers))
    stripes = shapes_of(cell, METAL1, x, 1.2)
    gates = shapes_of(cell, POLY, x, 1.2)
    active_top = 1.2 + finger
    active_right = max(s.right for s in stripes) + 0.07
    for index, stripe in enumerate(stripes):
        if index % 2:
            box(METAL1, stripe.left, stripe.top, stripe.right, active_top + 0.55)
        else:
            box(METAL1, stripe.left, 0.7, stripe.right, stripe.bottom)
    odd = stripes[1::2]
    box(METAL1, odd[0].left - 0.2, active_top + 0.25, odd[-1].right + 0.2, active_top + 0.55)
    box(METAL1, stripes[0].left, 0.7, stripes[-1].right, 1.0)
    gate_x = active_right + 0.45
    box(POLY, gates[0].left, 0.8, gate_x, 1.05)
    poly_contact(gate_x, 0.94)
    driver_x = active_right + 1.06
    output_x = driver(driver_x, n_width, p_width, input_net)
    box(METAL1, gate_x - 0.15, 0.79, output_x + 0.08, 1.09)
    drain_x = (odd[0].left + odd[0].right) / 2
    via1(drain_x, active_top + 0.4)
    pin(drain_net, drain_x, active_top + 0.4)
    source_x = (stripes[-1].left + stripes[-1].right) / 2
    via1(source_x, 0.85)
    pin(source_net, source_x, 0.85)
    end = driver_x + 2.0
    rails(x, end)
    return end


# rppd unit, both ends on metal4: bottom end straight down and top end returned beside it (ends "down"),
# bottom down and top straight up ("split"), or top up and bottom returned beside it ("up")
def unit(x, y, bottom_net, top_net, ends="down"):
    device("rppd", x, y, w="2.5u", l=f"{UNIT_LENGTH}u", b="0")
    bottom_y = y - 0.28
    top_y = y + UNIT_LENGTH + 0.28
    return_x = x + 3.4
    stack_to_metal4(x + 1.25, bottom_y)
    stack_to_metal4(x + 2.2, top_y)
    if ends == "up":
        box(METAL4, x + 1.1, bottom_y - 0.2, return_x + 0.15, bottom_y + 0.2)
        box(METAL4, return_x - 0.15, bottom_y - 0.2, return_x + 0.15, top_y)
        pin(bottom_net, return_x, top_y, metal4=True)
    else:
        pin(bottom_net, x + 1.25, bottom_y, metal4=True)
    if ends == "down":
        box(METAL4, x + 2.05, top_y - 0.2, return_x + 0.15, top_y + 0.2)
        box(METAL4, return_x - 0.15, bottom_y, return_x + 0.15, top_y + 0.2)
        pin(top_net, return_x, bottom_y, metal4=True)
    else:
        pin(top_net, x + 2.2, top_y, metal4=True)


def injection(x, bit):
    x = inverter(x, f"INJ{bit}", f"INJN{bit}")
    return switch(x, f"INJN{bit}", "TI", f"N{bit}", 4.0, fingers=2, length=0.26, n_width=0.5, p_width=1.0)


# lower row: the horizontal switches, the reference switch and the msb leg's series switch
def lower_row(x):
    for bit in range(1, 8):
        x = inverter(x, f"HA{bit}", f"HAN{bit}")
        x = inverter(x, f"HB{bit}", f"HBN{bit}")
    rails(x, x + 2.0)
    x += 2.0
    for bit in range(1, 8):
        x = switch(x, f"HAN{bit}", f"N{bit - 1}", f"MA{bit}", HORIZONTAL_WIDTH[bit])
    x = switch(x, "TEN", "VREFN", "N7", 20.0, fingers=8)
    x = switch(x, "VSS", "N7", "NL7", 13.56, fingers=6)
    for bit in range(7, 0, -1):
        x = switch(x, f"HBN{bit}", f"N{bit - 1}", f"MB{bit}", HORIZONTAL_WIDTH[bit])
    for bit in range(8):
        x = injection(x, bit)
    return x


# upper row, above the array: every switch that joins a unit to SUM, in the order of its unit, so that
# the nets between them stay short
def upper_row(x):
    for bit in range(8):
        x = inverter(x, f"D{bit}", f"DN{bit}")
        x = inverter(x, f"DN{bit}", f"DP{bit}")
    x = inverter(x, "TERM", "TERMN")
    x = inverter(x, "TERMN", "TERMP")
    x = inverter(x, "TEN", "TENN")
    rails(x, x + 2.0)
    x += 2.0
    for name in UNITS:
        if name == "T":
            x = switch(x, "TERMN", "SUM", "LT", 8.0)
            x = switch(x, "TERMP", "LT", "VCM", 8.0)
        elif name == "RF":
            x = switch(x, "TEN", "SUM", "F", 8.5)
        elif name == "RFT":
            x = switch(x, "TENN", "SUM", "G", 8.5)
        elif name[0] == "L":
            bit = int(name[1])
            width, fingers = (12.0, 6) if bit == 7 else (8.0, 4)
            x = switch(x, f"DN{bit}", "SUM", f"L{bit}", width, fingers)
            x = switch(x, f"DP{bit}", f"L{bit}", "VCM", width, fingers)
            if bit == 7:
                centre = x
    return x, centre


HORIZONTAL_WIDTH = {7: 6.02, 6: 6.86, 5: 7.38, 4: 7.68, 3: 7.84, 2: 7.90, 1: 7.96}

# horizontal halves mirrored about the msb leg, feedback units beside it
UNITS = ["dummy"] + [f"HA{bit}" for bit in range(1, 8)] + ["L0", "L2", "L4", "RFT", "L6", "L7", "RF", "L5", "L3", "L1", "T"] + [f"HB{bit}" for bit in range(7, 0, -1)] + ["dummy"]

# nets that carry ladder current get wide tracks, the feedback nets only change the gain; SUM leans on
# its strap, and a narrow track keeps its capacitance down
WIDE_TRACKS = {"SUM": 0.6, "VCM": 3.0, "VREFN": 2.0}

# units whose switches are in the upper row, and the nets between the array and that row
LEG_REGION = {"L0", "L1", "L2", "L3", "L4", "L5", "L6", "L7", "RF", "RFT", "T"}
# from the array up: OUT and LT, which SUM never reaches in normal operation, then the legs, and the
# feedback nets nearest their switches
MIDDLE_NETS = ["OUT", "LT"] + [f"L{bit}" for bit in range(8)] + ["G", "F"]


def track_width(net):
    if net in WIDE_TRACKS:
        return WIDE_TRACKS[net]
    if net == "LT" or net[0] in "NLM" and net[-1].isdigit():
        return 1.5
    if net in ("OUT", "F", "G"):
        return 0.6
    return 0.4


def unit_nets(name):
    if name == "dummy":
        return "VSS", "VSS"
    if name == "T":
        return "LT", "N0"
    if name == "RF":
        return "F", "OUT"
    if name == "RFT":
        return "F", "G"
    bit = int(name[-1])
    if name[0] == "L":
        return f"L{bit}", f"N{bit}"
    return f"M{name[1]}{bit}", f"N{bit}"


# units with switches in the upper row are turned over: the end on a switch faces up, and both ends of
# the feedback units do; the msb leg meets N7 through its series switch
def unit_ends(name):
    bottom_net, top_net = unit_nets(name)
    if name not in LEG_REGION:
        return bottom_net, top_net, "down"
    if name == "L7":
        top_net = "NL7"
    return top_net, bottom_net, "up" if name in ("RF", "RFT") else "split"


def place_tracks(nets, y, first=()):
    positions = {}
    for net in list(first) + sorted(set(nets) - set(first)):
        y += track_width(net) / 2
        positions[net] = y
        y += track_width(net) / 2 + TRACK_SPACE + (STRAP_SPACE if net == "SUM" else 0.0)
    return positions, y


def draw_tracks(stack_pins, positions, strapped=()):
    for net, px, py, metal4 in stack_pins:
        y = positions[net]
        stub, via = (METAL4, VIA3) if metal4 else (METAL2, VIA2)
        box(stub, px - 0.15, min(py, y) - 0.2, px + 0.15, max(py, y) + 0.2)
        box(via, px - 0.095, y - 0.095, px + 0.095, y + 0.095)
    for net, y in positions.items():
        xs = [p[1] for p in stack_pins if p[0] == net]
        half = track_width(net) / 2
        if net in strapped:
            # along the switches the strap alone carries the net: metal3 under its via stacks, and out to Cf
            span = [p[1] for p in stack_pins if p[0] == net and not p[3]]
            for px in span:
                box(METAL3, px - 0.3, y - half, px + 0.3, y + half)
            box(METAL3, max(span) - 0.3, y - half, max(xs) + 0.3, y + half)
        else:
            box(METAL3, min(xs) - 0.3, y - half, max(xs) + 0.3, y + half)
        if net != "VSS":
            top.shapes(TEXT[METAL3]).insert(db.DText(net, db.DTrans(min(xs), y)))


# a supply rail's end, carried to metal4 by two via stacks
def rail_tap(x, y):
    stack_to_metal4(x - 0.25, y)
    stack_to_metal4(x + 0.25, y)
    for metal in (METAL2, METAL3):
        box(metal, x - 0.4, y - 0.25, x + 0.4, y + 0.25)


def main(path, image=None):
    lower_end = lower_row(0.0)

    # vss into the channel for the dummies
    box(METAL1, lower_end, -0.3, lower_end + 1.0, 0.45)
    via1(lower_end + 0.5, 0.1)
    pin("VSS", lower_end + 0.5, 0.1)

    # tracks under the array, then the array, the tracks above it and the upper row
    ends = {name: unit_ends(name) for name in UNITS}
    lower_nets = {p[0] for p in pins} | {end[0] for end in ends.values() if end[2] != "up"}
    lower_nets |= {end[1] for end in ends.values() if end[2] == "down"}
    lower_tracks, y = place_tracks(lower_nets, ROW_HEIGHT + 1.0)
    array_y = y + 3.0
    middle_tracks, y = place_tracks(MIDDLE_NETS, array_y + UNIT_LENGTH + 1.5, first=MIDDLE_NETS)
    row["y"] = y + 1.0
    upper_end, centre = upper_row(0.0)
    upper_y = row["y"]
    row["y"] = 0.0

    # array centred on the msb switches
    array_width = len(UNITS) * UNIT_PITCH
    array_x = centre - array_width / 2
    for index, name in enumerate(UNITS):
        bottom_net, top_net, unit_end = ends[name]
        unit(array_x + index * UNIT_PITCH, array_y, bottom_net, top_net, unit_end)

    # cf beside the upper row, on SUM above it and OUT below it
    side = CF_SIDE
    plate_x = upper_end + 16.0
    cap_x = plate_x - side / 2
    cap_y = upper_y - 3.0
    device("cmim", cap_x, cap_y, w=f"{side}u", l=f"{side}u")
    box(METAL5, cap_x - 0.6, cap_y + side, cap_x + side + 0.6, cap_y + side + 2.1)
    device("via_stack", plate_x, cap_y + side + 1.5, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
    pin("SUM", plate_x, cap_y + side + 1.5, metal4=True)
    plate_via_x = plate_x - 9.25
    device("via_stack", plate_via_x, cap_y + side / 2, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    box(TOPMETAL1, plate_via_x - 0.82, cap_y + side / 2 - 0.85, cap_x + 1.0, cap_y + side / 2 + 0.85)
    pin("OUT", plate_via_x, cap_y + side / 2, metal4=True)

    # every pin to its stack: below the array, between the array and the upper row, or above that row
    stacks = {"lower": [], "middle": [], "upper": []}
    for entry in pins:
        net, px, py = entry[:3]
        if py < array_y:
            stacks["lower"].append(entry)
        else:
            stacks["middle" if net in MIDDLE_NETS else "upper"].append(entry)
    upper_tracks, _ = place_tracks({p[0] for p in stacks["upper"]}, upper_y + ROW_HEIGHT + 1.0, first=("SUM", "VCM"))

    # TEN drives switches in both rows, joined at the left edge
    ten_x = -0.1
    stacks["lower"].append(("TEN", ten_x, lower_tracks["TEN"], True))
    stacks["upper"].append(("TEN", ten_x, upper_tracks["TEN"], True))
    box(METAL4, ten_x - 0.15, lower_tracks["TEN"], ten_x + 0.15, upper_tracks["TEN"])

    draw_tracks(stacks["lower"], lower_tracks)
    draw_tracks(stacks["middle"], {net: middle_tracks[net] for net in MIDDLE_NETS if any(p[0] == net for p in stacks["middle"])})
    draw_tracks(stacks["upper"], upper_tracks, strapped=("SUM",))

    # SUM and VCM strapped on topmetal1, whose low resistance keeps the legs' ends at one voltage
    for net in ("SUM", "VCM"):
        xs = [p[1] for p in stacks["upper"] if p[0] == net and not p[3]]
        y = upper_tracks[net]
        box(TOPMETAL1, min(xs) - 0.82, y - STRAP_WIDTH / 2, max(xs) + 0.82, y + STRAP_WIDTH / 2)
        for px in xs:
            device("via_stack", px, y, b_layer="Metal3", t_layer="TopMetal1", vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
            box(METAL4, px - 0.15, y - 0.25, px + 0.15, y + 0.25)

    # the upper row's supplies, brought down the left edge to the lower row's rails
    for base in (0.0, upper_y):
        box(METAL1, -3.3, base - 0.3, 0.0, base + 0.45)
        box(METAL1, -3.3, base + 5.3, 0.0, base + 6.3)
        rail_tap(-1.1, base + 0.075)
        rail_tap(-2.6, base + 5.8)
    box(METAL4, -1.6, 0.075 - 0.25, -0.6, upper_y + 0.075 + 0.25)
    box(METAL4, -3.1, 5.8 - 0.25, -2.1, upper_y + 5.8 + 0.25)

    top.shapes(TEXT[METAL1]).insert(db.DText("VSS", db.DTrans(1.0, 0.1)))
    top.shapes(TEXT[METAL1]).insert(db.DText("VDD", db.DTrans(1.0, 5.8)))
    layout.write(path)
    if image:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.save_image(image, 1000, 640)


# klayout -zz -rd output=FILE.gds [-rd image=FILE.png] -r layout/r2r_ladder.py
main(output, globals().get("image"))
