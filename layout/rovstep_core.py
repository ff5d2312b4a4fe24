# Layout of rovstep_core from the kit's PCells, sized from the netlists.

import importlib.util
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# klayout -rd cell=bit_2db draws one bit alone, with pins in, out, ser, shu and vss
TOP = globals().get("cell", "rovstep_core")
OUT = globals().get("out", os.path.join(ROOT, "build", "gds", TOP + ".gds"))

GRID = 0.005
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29,
    "Metal3": 30, "MIM": 36, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut size, space, enclosure by the metal below and above
CUTS = {
    "Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05), "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5),
}

# floorplan, um
BUS = 0.7            # switch drain and source buses
BAR = 0.4            # gate poly bar
LINE_GAP = 4.0       # break in the RF line over each series switch
STUB = 3.0           # stub to a coil pin
GROUND_GAP = 2.5     # RF line to the TopMetal2 ground strips
GROUND_WIDTH = 3.0
BIT_SPACE = 2.0


def snap(value):
    return round(value / GRID) * GRID


def load(name):
    """A sibling script of this folder, as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(HERE, name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Netlists

netlist = load("netlist")
um, read_subckt = netlist.um, netlist.read_subckt

CORE = read_subckt(os.path.join(ROOT, "cells", "rovstep_core.spice"), "rovstep_core")
BITS = [(nets, model) for nets, model, _ in CORE.values() if model.startswith("bit_")]
DRIVER_INPUT = {nets[2]: nets[0] for nets, model, _ in CORE.values() if model == "driver_slice"}
BIAS = {nets[0]: values for nets, model, values in CORE.values() if model == "rhigh"}


# Layout primitives

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
pcells = {}


def layer(name, datatype=0):
    return ly.layer(LAYERS[name], datatype)


def rect(cell, name, x0, y0, x1, y1):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(name)).insert(box)
    return box


def pin(cell, name, box, text):
    cell.shapes(layer(name, 2)).insert(box)
    cell.shapes(layer(name, 25)).insert(pya.DText(text, box.center().x, box.center().y))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, child, x, y):
    trans = pya.DCplxTrans(1, 0, False, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    return trans


def shapes(child, name, trans=pya.DCplxTrans()):
    """Boxes of one layer of a PCell, west to east, in its parent's coordinates."""
    found = [trans * shape.dbbox() for shape in child.each_shape(layer(name)) if shape.is_box() or shape.is_polygon()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def extent(child, name, trans=pya.DCplxTrans()):
    return trans * child.dbbox_per_layer(layer(name))


def cut_array(cell, cut, x0, y0, x1, y1):
    """As many cuts as fit inside a box, centred."""
    size, space = CUTS[cut][:2]
    columns = int((x1 - x0 + space) / (size + space) + 1e-6)
    rows = int((y1 - y0 + space) / (size + space) + 1e-6)
    if columns > 3 and rows > 3 and cut.startswith("Via"):
        space = 0.29
        rows = int((y1 - y0 + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError("no room for %s in %s" % (cut, (x0, y0, x1, y1)))
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)


def inside(cut, x0, y0, x1, y1):
    """The part of a metal overlap that cuts may fill."""
    margin = max(CUTS[cut][2:])
    return x0 + margin, y0 + margin, x1 - margin, y1 - margin


def bus(cell, bottom, top, x0, y0, x1, y1):
    """One rectangle on every metal from bottom to top, joined by cut arrays."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rect(cell, METALS[index], x0, y0, x1, y1)
        if index > first:
            cut_array(cell, VIAS[index - 1], *inside(VIAS[index - 1], x0, y0, x1, y1))


def stack(cell, bottom, top, x, y, columns=2, rows=2):
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)


def gate_cuts(cell, switch, x0, y0, x1, y1):
    """Contacts joining a switch gate's poly bar to the Metal1 that runs to its gate resistor."""
    size, space = 0.16, 0.18
    count = int((x1 - x0 + space) / (size + space) + 1e-6)
    left = snap((x0 + x1 - count * size - (count - 1) * space) / 2)
    bottom = snap((y0 + y1 - size) / 2)
    for i in range(count):
        rect(cell, "Cont", left + i * (size + space), bottom, left + i * (size + space) + size, bottom + size)


# Devices

def nmos(device):
    return pcell("nmos", w=um(device["w"]), l=um(device["l"]), ng=str(int(device["ng"])))


def rsil(device):
    return pcell("rsil", w=um(device["w"]), l=um(device["l"]))


def rhigh(device):
    return pcell("rhigh", w=um(device["w"]), l=um(device["l"]), b="0")


def cmim(device):
    return pcell("cmim", w=um(device["w"]), l=um(device["l"]))


def capacitor(cell, device, x, y):
    """A cmim with its lower left MIM corner at (x, y). Returns the MIM and the top plate."""
    child = cmim(device)
    trans = place(cell, child, x, y)
    mim, plate = extent(child, "MIM", trans), extent(child, "TopMetal1", trans)

    # The PCell's top plate comes in steps of 1.26 um and is narrower than TopMetal1 allows
    # below w = 2.4 um, so such a plate is widened to 1.64 um.
    if min(plate.width(), plate.height()) < 1.64:
        half_width, half_height = max(plate.width(), 1.64) / 2, max(plate.height(), 1.64) / 2
        centre = mim.center()
        plate = rect(cell, "TopMetal1", centre.x - half_width, centre.y - half_height,
                     centre.x + half_width, centre.y + half_height)
    return mim, plate


def resistor_ends(child, trans=pya.DCplxTrans()):
    """Metal1 of the south and north contacts of a resistor PCell."""
    ends = sorted(shapes(child, "Metal1", trans), key=lambda box: box.bottom)
    return ends[0], ends[-1]


def switch(cell, name, device, x_centre, y_bottom, up, down):
    """A multi-finger NMOS with its gate bar on the south side and the gate contact at the west end.

    Odd columns (drain) run north to the bus edge `up`, even columns (source) run south across
    the gate bar to `down`. Returns the columns and the west end of the gate wire."""
    child = nmos(device)
    active = extent(child, "Activ")
    trans = place(cell, child, x_centre - active.width() / 2, y_bottom)
    columns = shapes(child, "Metal1", trans)
    fingers = shapes(child, "GatPoly", trans)
    top = y_bottom + active.height()
    bar_top, bar_bottom = y_bottom - 0.18, y_bottom - 0.18 - BAR
    west = columns[0].left
    rect(cell, "GatPoly", west - 0.82, bar_bottom, fingers[-1].right, bar_top)
    for index, column in enumerate(columns):
        if index % 2:
            rect(cell, "Metal1", column.left, top, column.right, up)
        else:
            rect(cell, "Metal1", column.left, down, column.right, y_bottom)
    gate_cuts(cell, name, west - 0.75, bar_bottom, west - 0.25, bar_top)
    gate_y = (bar_top + bar_bottom) / 2
    rect(cell, "Metal1", west - 0.80, gate_y - 0.1, west - 0.20, gate_y + 0.1)
    return columns, (west - 0.80, gate_y)


def gate_resistor(cell, device, x, y_top, gate_x, gate_y):
    """A vertical rhigh whose north contact takes the gate wire. Returns its south contact and body."""
    child = rhigh(device)
    south, north = resistor_ends(child)
    trans = place(cell, child, x - south.center().x, y_top - north.top)
    south, north = resistor_ends(child, trans)
    rect(cell, "Metal1", gate_x, gate_y - 0.1, north.right, gate_y + 0.1)
    rect(cell, "Metal1", north.left, north.bottom, north.right, gate_y + 0.1)
    return south, extent(child, "GatPoly", trans)


def control_line(cell, south, y_end):
    """Metal2 line from a gate resistor's south contact down to y_end."""
    x, y = south.center().x, south.center().y
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal2", x - 0.2, y_end, x + 0.2, y + 0.145)
    return x


def ptap(cell, x0, x1, y_bottom, height=0.5):
    child = pcell("ptap1", w=um(x1 - x0), l=um(height))
    return extent(child, "Metal1", place(cell, child, x0, y_bottom))


# One bit, with the series switch centred on x = 0 and its active area starting at y = 0

def draw_bit(model, bias):
    cell = ly.create_cell(model)
    netlist = os.path.join(ROOT, "build", "netlists", model + ".spice")
    devices = {name: values for name, (nets, kind, values) in read_subckt(netlist, model).items()}
    ms, mp = devices["XMs"], devices["XMp"]

    # series switch and its buses, Metal1 to Metal5
    finger = extent(nmos(ms), "Activ").height()
    y_in = snap(finger + 0.25 + BUS / 2)
    y_out = snap(-0.18 - BAR - 0.2 - BUS / 2)
    columns, gate = switch(cell, model + ".Ms", ms, 0, 0, y_in - BUS / 2, y_out + BUS / 2)
    x_centre = snap((columns[0].left + columns[-1].right) / 2)
    leg_in, leg_out = snap(columns[0].left - 1.8), snap(columns[-1].right + 1.8)
    in_east = max(column.right for index, column in enumerate(columns) if index % 2)
    bus(cell, "Metal1", "Metal5", leg_in - 0.4, y_in - BUS / 2, in_east, y_in + BUS / 2)
    bus(cell, "Metal1", "Metal5", columns[0].left, y_out - BUS / 2, leg_out + 0.4, y_out + BUS / 2)

    # Each TopMetal1 bus covers only its own half of the line. Side by side along the whole
    # switch they would add about 2 fF across it.
    middle = (y_in + y_out) / 2
    gap_west, gap_east = x_centre - LINE_GAP / 2, x_centre + LINE_GAP / 2
    tm_in = rect(cell, "TopMetal1", leg_in - 0.4, middle + 0.85, gap_west, y_in + 0.82)
    tm_out = rect(cell, "TopMetal1", gap_east, y_out - 0.82, leg_out + 0.4, middle - 0.85)
    cut_array(cell, "TopVia1", leg_in + 0.02, y_in - 0.25, gap_west - 0.42, y_in + 0.25)
    cut_array(cell, "TopVia1", gap_east + 0.42, y_out - 0.25, leg_out - 0.02, y_out + 0.25)
    for box in (tm_in, tm_out):
        cut_array(cell, "TopVia2", *inside("TopVia2", box.left, box.bottom, box.right, box.top))

    # T arms under the legs, pushed apart where a short switch would put them on the shunt arm
    r1, r2, rsh = devices["XR1"], devices["XR2"], devices["XRsh"]
    if min(r1["w"], r2["w"]) < 1.3:
        raise ValueError(model + ": T arms narrower than the leg's via stack")
    x_arm_1 = snap(min(leg_in - 0.75, x_centre - rsh["w"] / 2 - 1.2 - r1["w"]))
    x_arm_2 = snap(max(leg_out + 0.75 - r2["w"], x_centre + rsh["w"] / 2 + 1.2))
    arm_1, arm_2 = rsil(r1), rsil(r2)
    y_arm = snap(y_out - BUS / 2 - 1.0 - resistor_ends(arm_1)[1].top)
    south_1, north_1 = resistor_ends(arm_1, place(cell, arm_1, x_arm_1, y_arm))
    south_2, north_2 = resistor_ends(arm_2, place(cell, arm_2, x_arm_2, y_arm))
    for leg, north, y_bus in ((leg_in, north_1, y_in), (leg_out, north_2, y_out)):
        stack(cell, "Metal1", "Metal3", leg, north.center().y, columns=3, rows=1)
        rect(cell, "Metal3", leg - 0.4, north.center().y - 0.1, leg + 0.4, y_bus + BUS / 2)

    # gate resistor of the series switch, with its control line 3 um west of the arm
    x_gate_resistor = min(leg_in - 4.0, x_arm_1 - 3.25)
    ser_south, ser_body = gate_resistor(cell, devices["XRgs"], x_gate_resistor, gate[1] - 0.7, *gate)

    # centre node and shunt arm
    y_mid = snap(south_1.center().y)
    bus(cell, "Metal2", "Metal3", south_1.left - 0.02, y_mid - 0.5, south_2.right + 0.02, y_mid + 0.5)
    shunt = rsil(rsh)
    y_shunt = y_mid - resistor_ends(shunt)[1].center().y
    sh_south, sh_north = resistor_ends(shunt, place(cell, shunt, x_centre - rsh["w"] / 2, y_shunt))
    for end in (south_1, south_2, sh_north):
        cut_array(cell, "Via1", end.left + 0.05, end.bottom + 0.035, end.right - 0.05, end.top - 0.035)
    y_sh = snap(sh_south.center().y)

    # shunt switch, with its gate resistor to the south-west
    p_finger = extent(nmos(mp), "Activ").height()
    y_mp = snap(sh_south.bottom - 1.35 - p_finger)
    y_sh_bus = y_mp + p_finger + 0.25
    y_vss_bus = y_mp - 0.18 - BAR - 0.2
    p_columns, p_gate = switch(cell, model + ".Mp", mp, x_centre, y_mp, y_sh_bus, y_vss_bus)
    drains = p_columns[1::2]
    rect(cell, "Metal1", min(drains[0].left, sh_south.left), y_sh_bus,
         max(drains[-1].right, sh_south.right), y_sh_bus + 0.5)
    rect(cell, "Metal1", sh_south.left, y_sh_bus + 0.5, sh_south.right, sh_south.bottom)
    rect(cell, "Metal1", p_columns[0].left, y_vss_bus - 0.5, p_columns[-1].right, y_vss_bus)
    tap = ptap(cell, p_columns[0].left - 0.1, p_columns[-1].right + 0.1, y_vss_bus - 1.2)
    rect(cell, "Metal1", tap.left, tap.bottom, tap.right, y_vss_bus)
    shu_south, _ = gate_resistor(cell, devices["XRgp"], p_columns[0].left - 2.2, p_gate[1] - 0.7, *p_gate)

    # correction branch east of the shunt arm: Ca under the centre node, Cb level with sh, Rs beyond
    ca, cb, rs = devices["XCa"], devices["XCb"], devices["XRs"]
    x_sh_stack = snap(max(p_columns[-1].right, sh_south.right) + 1.4)
    x_column = snap(x_sh_stack + 1.72)
    x_ca = snap(x_column + ca["w"] / 2)
    y_ca_stack = snap(min(y_mid, tm_out.bottom - 2.52))
    rect(cell, "Metal3", x_ca - 0.35, y_ca_stack, x_ca + 0.35, y_mid)
    if x_ca + 0.35 > south_2.right:
        rect(cell, "Metal3", south_2.right - 0.5, y_mid - 0.5, x_ca + 0.35, y_mid + 0.5)
    stack(cell, "Metal3", "TopMetal1", x_ca, y_ca_stack)
    ca_mim, ca_plate = capacitor(cell, ca, x_column, y_ca_stack - 1.6 - ca["l"])
    rect(cell, "TopMetal1", x_ca - 0.82, ca_plate.top - 0.3, x_ca + 0.82, y_ca_stack)

    cb_mim, cb_plate = capacitor(cell, cb, x_column, min(y_sh, ca_mim.bottom - 2.0 - cb["l"] / 2) - cb["l"] / 2)
    y_sh_stack = snap(min(max(y_sh, cb_plate.bottom + 1.0), cb_plate.top - 1.0))
    rect(cell, "Via1", x_centre - 0.095, y_sh - 0.095, x_centre + 0.095, y_sh + 0.095)
    rect(cell, "Metal2", x_centre - 0.2, y_sh - 0.15, x_sh_stack + 0.35, y_sh + 0.15)
    rect(cell, "Metal2", x_sh_stack - 0.35, min(y_sh, y_sh_stack) - 0.15,
         x_sh_stack + 0.35, max(y_sh, y_sh_stack) + 0.15)
    stack(cell, "Metal2", "TopMetal1", x_sh_stack, y_sh_stack)
    rect(cell, "TopMetal1", x_sh_stack, y_sh_stack - 0.82, cb_plate.left + 0.3, y_sh_stack + 0.82)
    if cb_mim.top + 0.6 < ca_mim.bottom - 0.6:
        rect(cell, "Metal5", x_column - 0.6, cb_mim.top + 0.6, x_column + 0.4, ca_mim.bottom - 0.6)

    plate_east = x_column + max(ca["w"], cb["w"]) + 0.6
    y_tap = snap(ca_mim.center().y)
    rs_cell = rsil(rs)
    y_rs = y_tap - 0.45 - resistor_ends(rs_cell)[1].top
    rs_south, rs_north = resistor_ends(rs_cell, place(cell, rs_cell, plate_east + 1.2, y_rs))
    x_rs = snap(rs_north.center().x)
    rect(cell, "Metal1", x_rs - 0.35, rs_north.bottom, x_rs + 0.35, y_tap + 0.35)
    stack(cell, "Metal1", "Metal5", x_rs, y_tap)
    rect(cell, "Metal5", ca_mim.right, y_tap - 0.31, x_rs, y_tap + 0.31)

    # bias resistor sites above the input and output legs; the core places the resistors
    b_south, b_north = resistor_ends(rhigh(bias))
    y_bias = snap(y_in + BUS / 2 + 0.3 - b_south.bottom)
    y_north = snap(y_bias + b_north.top + 0.3)
    sites = []
    for leg in (leg_in, leg_out):
        sites.append((leg - b_south.center().x, y_bias))
        rect(cell, "Metal1", leg - 0.23, y_bias + b_north.bottom, leg + 0.23, y_north)
    rect(cell, "Metal1", leg_in - 0.23, y_in, leg_in + 0.23, y_bias + b_south.top)
    rect(cell, "Metal1", leg_out - 0.35, y_in - 0.35, leg_out + 0.35, y_bias + b_south.top)
    stack(cell, "Metal1", "Metal3", leg_out, y_in)
    rect(cell, "Metal3", leg_out - 0.4, y_out, leg_out + 0.4, y_in + 0.3)

    # vss: north strip with taps, south bus, and the east strap between them
    west = snap(ser_body.left - 1.0)
    east = snap(max(south_2.right, rs_north.right, leg_out + 0.4, plate_east) + 1.5)
    bottom = snap(min(rs_south.bottom - 0.2, tap.bottom, shu_south.bottom - 0.2, cb_mim.bottom - 0.6) - 1.0)
    rect(cell, "Metal1", west, y_north, east + 1.0, y_north + 1.0)
    ptap(cell, columns[0].left + 1.0, max(columns[-1].right - 1.0, columns[0].left + 2.0), y_north + 0.25)
    rect(cell, "Metal1", west, bottom - 1.0, east + 1.0, bottom)
    rect(cell, "Metal1", rs_south.left, bottom - 0.5, rs_south.right, rs_south.top)
    rect(cell, "Metal1", tap.center().x - 0.5, bottom - 0.5, tap.center().x + 0.5, tap.bottom + 0.1)
    bus(cell, "Metal1", "Metal2", east, bottom - 1.0, east + 1.0, y_north + 1.0)

    return cell, {
        "line": (tm_out.bottom, tm_in.top), "line_x": (leg_in - 0.4, leg_out + 0.4), "gap": (gap_west, gap_east),
        "sites": sites, "north": (y_north, y_north + 1.0), "outline": (west, bottom - 1.0, east + 1.0, y_north + 1.0),
        "strap": (east, east + 1.0), "ser": control_line(cell, ser_south, bottom - 1.5),
        "shu": control_line(cell, shu_south, bottom - 1.5), "control_end": bottom - 1.5,
    }


def bit_alone(model):
    cell, ports = draw_bit(model, next(iter(BIAS.values())))
    (y0, y1), (west, east), (gap_west, gap_east) = ports["line"], ports["line_x"], ports["gap"]
    pin(cell, "TopMetal2", rect(cell, "TopMetal2", west, y0, gap_west, y1), "in")
    pin(cell, "TopMetal2", rect(cell, "TopMetal2", gap_east, y0, east, y1), "out")
    end = ports["control_end"]
    for name in ("ser", "shu"):
        pin(cell, "Metal2", pya.DBox(ports[name] - 0.2, end, ports[name] + 0.2, end + 0.4), name)
    x0, y0 = ports["outline"][:2]
    pin(cell, "Metal1", pya.DBox(x0, y0, x0 + 1.0, y0 + 1.0), "vss")
    return cell


# The core: bits west to east on one RF line, driver slices below them

def load_driver_slice():
    cell, ports = load("driver_slice").draw_driver_slice(ly)
    return cell, {name: box for name, (number, datatype, box) in ports.items()}


def draw_core(name):
    core = ly.create_cell(name)

    # bits, with their line centres on y = 0, each far enough east that its driver slice clears
    # the slice and the vss strap of the bit before it
    slice_cell, port = load_driver_slice()
    slice_width, shu_offset = slice_cell.dbbox().width(), port["shu"].center().x
    bits, x_next, slice_next = [], 0.0, None
    for nets, model in BITS:
        cell, ports = draw_bit(model, BIAS[nets[0]])
        dx = x_next - ports["outline"][0]
        if slice_next is not None:
            dx = max(dx, slice_next - (ports["shu"] - shu_offset))
        dx, dy = snap(dx), snap(-sum(ports["line"]) / 2)
        place(core, cell, dx, dy)
        for (x, y), node in zip(ports["sites"], nets[:2]):
            place(core, rhigh(BIAS[node]), x + dx, y + dy)
        x_next = dx + ports["outline"][2] + BIT_SPACE
        slice_next = max(ports["strap"][1], ports["shu"] - shu_offset + slice_width) + dx + 1.0
        bits.append((nets, ports, dx, dy))

    line_low = min(ports["line"][0] + dy for nets, ports, dx, dy in bits)
    line_high = max(ports["line"][1] + dy for nets, ports, dx, dy in bits)
    strip_low = min(ports["north"][0] + dy for nets, ports, dx, dy in bits)
    strip_high = max(ports["north"][1] + dy for nets, ports, dx, dy in bits)
    y_bus = min(ports["outline"][1] + dy for nets, ports, dx, dy in bits) - 1.0
    first_slice = bits[0][1]["shu"] + bits[0][2] - shu_offset
    west, east = snap(min(-3.0, first_slice - 4.0)), snap(max(x_next - BIT_SPACE, slice_next) + 2.0)
    north = snap(max(line_high + GROUND_GAP + GROUND_WIDTH, strip_high + 1.0))

    # RF line on TopMetal2, broken over every series switch and at every coil
    sections, stubs = [], []
    for index, (nets, ports, dx, dy) in enumerate(bits):
        line_west, line_east = ports["line_x"][0] + dx, ports["line_x"][1] + dx
        gap_west, gap_east = ports["gap"][0] + dx, ports["gap"][1] + dx
        first, last = index == 0, index == len(bits) - 1
        line_west = west if first else line_west
        line_east = east if last else line_east
        rect(core, "TopMetal2", line_west, line_low, gap_west, line_high)
        rect(core, "TopMetal2", gap_east, line_low, line_east, line_high)
        sections.append((nets[0], nets[1], line_west, gap_west, gap_east, line_east))
        if first:
            pin(core, "TopMetal2", pya.DBox(west, line_low, west + 2.0, line_high), nets[0])
        else:
            stubs.append((nets[0], line_west))
        if last:
            pin(core, "TopMetal2", pya.DBox(east - 2.0, line_low, east, line_high), nets[1])
        else:
            stubs.append((nets[1], line_east - STUB))

    # stubs to the coil pins on the north edge
    for node, x0 in stubs:
        rect(core, "TopMetal2", x0, line_high, x0 + STUB, north)
        pin(core, "TopMetal2", pya.DBox(x0, north - 2.0, x0 + STUB, north), node)

    # ground strips beside the line, tied to the Metal1 strip of the taps and to the straps
    straps = [(west, west + 1.0)] + [(ports["strap"][0] + dx, ports["strap"][1] + dx) for nets, ports, dx, dy in bits]
    start = west
    for x0, x1 in sorted((x0 - 2.5, x0 + STUB + 2.5) for node, x0 in stubs) + [(east, east)]:
        if x0 - start >= 4.0:
            rect(core, "TopMetal2", start, north - GROUND_WIDTH, x0, north)
            count = max(1, int((x0 - start - 3.0) / 8.0))
            for i in range(count):
                x = snap(start + (x0 - start) * (i + 0.5) / count)
                if all(x + 1.0 < left or x - 1.0 > right for left, right in straps):
                    stack(core, "Metal1", "TopMetal2", x, (strip_low + strip_high) / 2)
        start = max(start, x1)
    south = line_low - GROUND_GAP
    rect(core, "TopMetal2", west, south - GROUND_WIDTH, east, south)
    rect(core, "Metal1", west, strip_low, east, strip_high)
    rect(core, "Metal1", west, y_bus - 1.5, east, y_bus)
    bus(core, "Metal1", "Metal2", west, y_bus - 1.5, west + 1.0, strip_high)
    for (x0, x1), (nets, ports, dx, dy) in zip(straps[1:], bits):
        rect(core, "Metal1", x0, y_bus - 1.5, x1, ports["outline"][1] + dy)
        rect(core, "Metal2", x0, y_bus - 1.5, x1, ports["outline"][1] + dy)
    for x0, x1 in straps:
        stack(core, "Metal2", "TopMetal2", (x0 + x1) / 2, south - GROUND_WIDTH / 2)

    # driver slices, each with its shu port under its bit's shu line
    track = y_bus - 2.7
    y_slice = snap(track - 1.2 - slice_cell.dbbox().top)
    y_pd = y_slice - 2.0
    south_edge = y_slice - 5.0
    vss_rail = (port["vss"].bottom + y_slice, port["vss"].top + y_slice)
    vdd_rail = (port["vdd"].bottom + y_slice, port["vdd"].top + y_slice)
    x_vdd = west + 2.5
    rect(core, "Metal1", west, vss_rail[0], east, vss_rail[1])
    rect(core, "Metal1", x_vdd - 0.35, vdd_rail[0], east, vdd_rail[1])
    pd_drops = []
    for nets, ports, dx, dy in bits:
        ser_x, shu_x, end = ports["ser"] + dx, ports["shu"] + dx, ports["control_end"] + dy + 0.1
        x_slice = snap(shu_x - port["shu"].center().x)
        place(core, slice_cell, x_slice, y_slice)

        # gate lines: shu straight down, ser jogs east on Metal3
        slice_ser = x_slice + port["ser"].center().x
        rect(core, "Metal2", shu_x - 0.2, y_slice + port["shu"].top, shu_x + 0.2, end)
        rect(core, "Metal2", ser_x - 0.2, track - 0.2, ser_x + 0.2, end)
        rect(core, "Metal3", ser_x - 0.2, track - 0.2, slice_ser + 0.2, track + 0.2)
        rect(core, "Metal2", slice_ser - 0.2, y_slice + port["ser"].top, slice_ser + 0.2, track + 0.2)
        for x in (ser_x, slice_ser):
            rect(core, "Via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)

        # control inputs
        d_x, pd_x = x_slice + port["d"].center().x, x_slice + port["pd"].center().x
        d_pin = rect(core, "Metal2", d_x - 0.35, south_edge, d_x + 0.35, y_slice + port["d"].top)
        pin(core, "Metal2", d_pin, DRIVER_INPUT[nets[2]])
        rect(core, "Metal2", pd_x - 0.35, y_pd - 0.35, pd_x + 0.35, y_slice + port["pd"].top)
        rect(core, "Via2", pd_x - 0.095, y_pd - 0.095, pd_x + 0.095, y_pd + 0.095)
        pd_drops.append(pd_x)
    rect(core, "Metal3", pd_drops[0] - 0.35, y_pd - 0.35, pd_drops[-1] + 0.35, y_pd + 0.35)
    pin(core, "Metal2", rect(core, "Metal2", pd_drops[0] - 0.35, south_edge, pd_drops[0] + 0.35, y_pd), "pd")

    # supply pins; the straps reach the slices' vss rail between the slices
    rect(core, "Metal2", x_vdd - 0.35, south_edge, x_vdd + 0.35, vdd_rail[1])
    cut_array(core, "Via1", *inside("Via1", x_vdd - 0.35, vdd_rail[0], x_vdd + 0.35, vdd_rail[1]))
    pin(core, "Metal2", pya.DBox(x_vdd - 0.35, south_edge, x_vdd + 0.35, south_edge + 1.0), "vdd")
    for x0, x1 in straps:
        rect(core, "Metal2", x0, south_edge if x0 == west else vss_rail[0], x1, y_bus - 1.5)
        cut_array(core, "Via1", *inside("Via1", x0, vss_rail[0], x1, vss_rail[1]))
    pin(core, "Metal2", pya.DBox(west, south_edge, west + 1.0, south_edge + 1.0), "vss")

    report(sections, stubs, line_high - line_low, north - line_high, (west, south_edge, east, north))
    return core


def report(sections, stubs, width, stub_length, outline):
    """Drawn TopMetal2 between the coil ports, for the estimate of the wiring inductance."""
    print("RF line on TopMetal2, %.2f um wide" % width)
    print("%-10s %8s %8s %8s %8s" % ("section", "in", "gap", "out", "total"))
    for node_in, node_out, x0, gap_west, gap_east, x1 in sections:
        print("%-10s %8.2f %8.2f %8.2f %8.2f um" % (
            node_in + "-" + node_out, gap_west - x0, gap_east - gap_west, x1 - gap_east, x1 - x0))
    for node, x0 in stubs:
        print("stub %-5s %.2f um long, %.2f um wide, at x = %.2f um" % (node, stub_length, STUB, x0))
    west, south, east, north = outline
    print("core %.2f x %.2f um, %.0f um2" % (east - west, north - south, (east - west) * (north - south)))


top = bit_alone(TOP) if TOP.startswith("bit_") else draw_core(TOP)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.clear_cells()
options.add_cell(top.cell_index())
ly.write(OUT, options)
print("wrote", OUT)
