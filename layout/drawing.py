# Drawing helpers shared by the core layout scripts.

import importlib.util
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "python"))

from rovstep import wiring  # noqa: E402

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
BAR = 0.4            # gate poly bar of a switch
PIN = 2.0            # depth of a pin on a core edge


def snap(value):
    return round(value / GRID) * GRID


def load(name):
    """A sibling script of this folder, as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(HERE, name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist = load("netlist")
um, read_subckt = netlist.um, netlist.read_subckt


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def read_leaf(model):
    """Instances of a leaf cell as xschem netlisted it: {name: (nets, kind, values)}."""
    return read_subckt(os.path.join(ROOT, "build", "netlists", model + ".spice"), model)


def save(layout, top, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(top.cell_index())
    layout.write(path, options)
    print("wrote", path)


# Shapes and cells

def layer(layout, name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def rect(cell, name, x0, y0, x1, y1):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def pin(cell, name, box, text):
    cell.shapes(layer(cell.layout(), name, 2)).insert(box)
    cell.shapes(layer(cell.layout(), name, 25)).insert(pya.DText(text, box.center().x, box.center().y))


_pcells = {}


def pcell(layout, name, **params):
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def place(cell, child, x, y, rotation=0):
    trans = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    return trans


def shapes(child, name, trans=pya.DCplxTrans()):
    """Boxes of one layer of a PCell, west to east, in its parent's coordinates."""
    index = layer(child.layout(), name)
    found = [trans * shape.dbbox() for shape in child.each_shape(index) if shape.is_box() or shape.is_polygon()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def extent(child, name, trans=pya.DCplxTrans()):
    return trans * child.dbbox_per_layer(layer(child.layout(), name))


# Cuts, stacks and buses

def cut_array(cell, cut, x0, y0, x1, y1):
    """As many cuts as fit inside a box, centred. Returns their number."""
    size, space = CUTS[cut][:2]
    columns = int((x1 - x0 + space) / (size + space) + 1e-6)
    rows = int((y1 - y0 + space) / (size + space) + 1e-6)
    if columns > 3 and rows > 3 and cut.startswith("Via"):
        space = 0.29
        columns = int((x1 - x0 + space) / (size + space) + 1e-6)
        rows = int((y1 - y0 + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError("no room for %s in %s" % (cut, (x0, y0, x1, y1)))
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def inside(cut, x0, y0, x1, y1):
    """The part of a metal overlap that cuts may fill."""
    margin = max(CUTS[cut][2:])
    return x0 + margin, y0 + margin, x1 - margin, y1 - margin


def bus(cell, bottom, top, x0, y0, x1, y1):
    """One rectangle on every metal from bottom to top, joined by cut arrays. Returns the cuts per level."""
    first, last = METALS.index(bottom), METALS.index(top)
    counts = []
    for index in range(first, last + 1):
        rect(cell, METALS[index], x0, y0, x1, y1)
        if index > first:
            counts.append(cut_array(cell, VIAS[index - 1], *inside(VIAS[index - 1], x0, y0, x1, y1)))
    return counts


def bus_box(cell, bottom, top, x0, y0, x1, y1):
    bus(cell, bottom, top, x0, y0, x1, y1)
    return pya.DBox(x0, y0, x1, y1)


def stack(cell, bottom, top, x, y, columns=2, rows=2):
    """The kit's via stack, centred on (x, y)."""
    place(cell, pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows),
          x, y)


def via(cell, cut, x, y):
    """One cut of Via1 to Via4 centred on (x, y)."""
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_up(cell, bottom, top, x, y):
    """Single cuts from one metal up to another at (x, y), with square pads on the metals between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last):
        via(cell, VIAS[index], x, y)
        if index > first:
            rect(cell, METALS[index], x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def supply_rails(cell, drops, y_pd, y_vdd, pd_x, vdd_x, bottom):
    """The pd rail on Metal3 and the vdd rail on Metal4 across the drops, each fed from its
    Metal2 pin at the south edge (bottom)."""
    rect(cell, "Metal3", min(drops) - 0.35, y_pd - 0.3, max(drops) + 0.35, y_pd + 0.3)
    rect(cell, "Metal4", min(drops) - 0.35, y_vdd - 0.3, max(drops) + 0.35, y_vdd + 0.3)
    pin(cell, "Metal2", rect(cell, "Metal2", pd_x - 0.35, bottom, pd_x + 0.35, y_pd + 0.35), "pd")
    via_up(cell, "Metal2", "Metal3", pd_x, y_pd)
    pin(cell, "Metal2", rect(cell, "Metal2", vdd_x - 0.35, bottom, vdd_x + 0.35, y_vdd + 0.35), "vdd")
    via_up(cell, "Metal2", "Metal4", vdd_x, y_vdd)


def ground_pad(cell, x0, y0, x1, y1):
    """A Metal1 pad stacked up to TopMetal2. Returns a wiring.Stack of its footprint and cuts."""
    counts = bus(cell, "Metal1", "TopMetal2", x0, y0, x1, y1)
    return wiring.Stack("Metal1", "TopMetal2", snap(x1 - x0), snap(y1 - y0), tuple(counts))


# Devices, sized from the netlists

def nmos(layout, device):
    return pcell(layout, "nmos", w=um(device["w"]), l=um(device["l"]), ng=str(int(device["ng"])))


def rsil(layout, device):
    return pcell(layout, "rsil", w=um(device["w"]), l=um(device["l"]))


def rhigh(layout, device):
    return pcell(layout, "rhigh", w=um(device["w"]), l=um(device["l"]), b="0")


def rppd(layout, device):
    return pcell(layout, "rppd", w=um(device["w"]), l=um(device["l"]), b="0")


def cmim(layout, device):
    return pcell(layout, "cmim", w=um(device["w"]), l=um(device["l"]))


def capacitor(cell, device, x, y):
    """A cmim with its lower left MIM corner at (x, y). Returns the MIM and the top plate."""
    child = cmim(cell.layout(), device)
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
    """Metal1 of the two contacts of a resistor PCell, south then north (west then east when laid flat)."""
    ends = shapes(child, "Metal1", trans)
    if abs(ends[0].left - ends[-1].left) < abs(ends[0].bottom - ends[-1].bottom):
        ends = sorted(ends, key=lambda box: box.bottom)
    return ends[0], ends[-1]


def ptap(cell, x0, x1, y_bottom, height=0.5):
    child = pcell(cell.layout(), "ptap1", w=um(x1 - x0), l=um(height))
    return extent(child, "Metal1", place(cell, child, x0, y_bottom))


def gate_cuts(cell, x0, y0, x1, y1):
    """Contacts joining a switch gate's poly bar to the Metal1 that runs to its gate resistor."""
    size, space = 0.16, 0.18
    count = int((x1 - x0 + space) / (size + space) + 1e-6)
    left = snap((x0 + x1 - count * size - (count - 1) * space) / 2)
    bottom = snap((y0 + y1 - size) / 2)
    for i in range(count):
        rect(cell, "Cont", left + i * (size + space), bottom, left + i * (size + space) + size, bottom + size)


def switch(cell, device, x_centre, y_bottom, up, down, side, contacts=True):
    """A multi-finger NMOS with its gate bar on the south side and the gate contact at one end.

    Odd columns (drain) run north to the bus edge `up`, even columns (source) run south across
    the gate bar to `down`. The gate contact sits at the east end for side = +1, the west end for
    -1. Returns the columns and the outer end of the gate wire."""
    child = nmos(cell.layout(), device)
    active = extent(child, "Activ")
    trans = place(cell, child, x_centre - active.width() / 2, y_bottom)
    columns = shapes(child, "Metal1", trans)
    fingers = shapes(child, "GatPoly", trans)
    top = y_bottom + active.height()
    bar_top, bar_bottom = y_bottom - 0.18, y_bottom - 0.18 - BAR
    end = columns[-1].right if side > 0 else columns[0].left
    rect(cell, "GatPoly", fingers[0].left if side > 0 else end - 0.82, bar_bottom,
         end + 0.82 if side > 0 else fingers[-1].right, bar_top)
    for index, column in enumerate(columns):
        if index % 2:
            rect(cell, "Metal1", column.left, top, column.right, up)
        else:
            rect(cell, "Metal1", column.left, down, column.right, y_bottom)
    if contacts:
        cut_west, cut_east = sorted((end + side * 0.25, end + side * 0.75))
        gate_cuts(cell, cut_west, bar_bottom, cut_east, bar_top)
    gate_y = (bar_top + bar_bottom) / 2
    rect(cell, "Metal1", end + side * 0.20, gate_y - 0.1, end + side * 0.80, gate_y + 0.1)
    return columns, (end + side * 0.80, gate_y)


def switch_rows(layout, device, bus_width):
    """Centre lines of a switch's drain bus (north) and source bus (south), fingers from y = 0."""
    finger = extent(nmos(layout, device), "Activ").height()
    return snap(finger + 0.25 + bus_width / 2), snap(-0.18 - BAR - 0.2 - bus_width / 2)


def through_switch(cell, device, side, bus_width, gap, contacts=True):
    """A series switch under the line with its fingers from y = 0, centred on its columns.

    The drain bus on the north side takes the line's west part (in) on TopMetal1 over the north
    half of the band, the source bus on the south side its east part (out) over the south half,
    and the line itself is broken for `gap` over the middle. Legs 1.8 um beyond each end carry
    the buses further west (in) and east (out). Returns the geometry as a dict."""
    y_in, y_out = switch_rows(cell.layout(), device, bus_width)
    columns, gate = switch(cell, device, 0, 0, y_in - bus_width / 2, y_out + bus_width / 2, side, contacts)
    x_centre = snap((columns[0].left + columns[-1].right) / 2)
    leg_in, leg_out = snap(columns[0].left - 1.8), snap(columns[-1].right + 1.8)
    in_east = max(column.right for index, column in enumerate(columns) if index % 2)
    bus(cell, "Metal1", "Metal5", leg_in - 0.4, y_in - bus_width / 2, in_east, y_in + bus_width / 2)
    bus(cell, "Metal1", "Metal5", columns[0].left, y_out - bus_width / 2, leg_out + 0.4, y_out + bus_width / 2)

    # Each TopMetal1 bus covers only its own half of the line. Side by side along the whole
    # switch they would add about 2 fF across it.
    middle = (y_in + y_out) / 2
    gap_west, gap_east = x_centre - gap / 2, x_centre + gap / 2
    tm_in = rect(cell, "TopMetal1", leg_in - 0.4, middle + 0.85, gap_west, y_in + 0.82)
    tm_out = rect(cell, "TopMetal1", gap_east, y_out - 0.82, leg_out + 0.4, middle - 0.85)
    cut_array(cell, "TopVia1", leg_in + 0.02, y_in - 0.25, gap_west - 0.42, y_in + 0.25)
    cut_array(cell, "TopVia1", gap_east + 0.42, y_out - 0.25, leg_out - 0.02, y_out + 0.25)
    for box in (tm_in, tm_out):
        cut_array(cell, "TopVia2", *inside("TopVia2", box.left, box.bottom, box.right, box.top))
    return {"columns": columns, "gate": gate, "y_in": y_in, "y_out": y_out, "x_centre": x_centre,
            "legs": (leg_in, leg_out), "gap": (gap_west, gap_east), "tm_in": tm_in, "tm_out": tm_out}


def gate_resistor(cell, device, x, y_edge, gate_x, gate_y, up=False):
    """A vertical rhigh whose near contact takes the gate wire, hanging below y_edge or standing
    above it. Returns its far contact and its body."""
    child = rhigh(cell.layout(), device)
    south, north = resistor_ends(child)
    if up:
        trans = place(cell, child, x - south.center().x, y_edge - south.bottom)
        near, far = resistor_ends(child, trans)
        rect(cell, "Metal1", near.left, gate_y - 0.1, near.right, near.top)
    else:
        trans = place(cell, child, x - south.center().x, y_edge - north.top)
        far, near = resistor_ends(child, trans)
        rect(cell, "Metal1", near.left, near.bottom, near.right, gate_y + 0.1)
    rect(cell, "Metal1", gate_x, gate_y - 0.1, near.center().x, gate_y + 0.1)
    return far, extent(child, "GatPoly", trans)


def load_driver_slice(layout):
    """The driver slice cell and its ports as boxes, with its width and height."""
    cell, ports = load("driver_slice").draw_driver_slice(layout)
    driver = {name: box for name, (number, datatype, box) in ports.items()}
    driver["width"], driver["height"] = cell.dbbox().width(), cell.dbbox().height()
    return cell, driver


# The RF line on TopMetal2, with ground on both sides

def spans_between(x0, x1, openings, least=2.0):
    """The parts of x0 to x1 outside the openings, each at least `least` long."""
    pieces, start = [], x0
    for o0, o1 in sorted(openings) + [(x1, x1)]:
        if o0 - start >= least:
            pieces.append((start, o0))
        start = max(start, o1)
    return pieces


def line(cell, spans, low, high, stubs, stub_width, slot, north_edge, ends):
    """The line from `low` to `high` over its x spans, a stub from it to each coil pin on the north
    edge, and the vss ground from the slot to the north edge between the stubs.

    stubs are (node, west x) or (node, west x, width); ends are the port at each end of the line,
    (node, edge x), west first. Every ground piece gets a pin along the north edge, and the ground
    beside each port a pin along the port's edge. Returns the ground pieces as x spans."""
    stubs = [(stub[0], stub[1], stub[2] if len(stub) > 2 else stub_width) for stub in stubs]
    for x0, x1 in spans:
        rect(cell, "TopMetal2", x0, low, x1, high)
    for node, x0, width in stubs:
        rect(cell, "TopMetal2", x0, high, x0 + width, north_edge)
        pin(cell, "TopMetal2", pya.DBox(x0, north_edge - PIN, x0 + width, north_edge), node)
    (west_node, west), (east_node, east) = ends
    pieces = spans_between(west, east, [(x0 - slot, x0 + width + slot) for node, x0, width in stubs])
    for x0, x1 in pieces:
        rect(cell, "TopMetal2", x0, high + slot, x1, north_edge)
        pin(cell, "TopMetal2", pya.DBox(x0, north_edge - PIN, x1, north_edge), "vss")
    for node, x0, x1 in ((west_node, west, west + PIN), (east_node, east - PIN, east)):
        pin(cell, "TopMetal2", pya.DBox(x0, low, x1, high), node)
        pin(cell, "TopMetal2", pya.DBox(x0, high + slot, x1, north_edge), "vss")
    return pieces


def clear_spans(x0, x1, pins, clearance=2.0):
    spans, start = [], x0
    for x in sorted(p for p in pins if x0 < p < x1):
        if x - clearance - start >= 2.0:
            spans.append((start, x - clearance))
        start = max(start, x + clearance)
    if x1 - start >= 2.0:
        spans.append((start, x1))
    return spans


def openings_for(box, keep, slit=3.0, longest=45.0):
    """Openings that leave no part of a ground box wider than 30 um both ways, clear of `keep`.

    Vertical slits every 24 um at most, each broken where it would cross a kept box, so the
    pieces stay joined along the ends and through the kept parts. A slit longer than `longest`
    is broken too, with a bridge of 4 um in its middle: TM2.bR asks 5 um of space beside metal
    wider than 5 um along a run of more than 50 um, and a slit is 3 um wide."""
    holes = []
    if box.width() <= 29.0 or box.height() <= 29.0:
        return holes
    count = int(box.width() // 24.0)
    for i in range(1, count + 1):
        x = snap(box.left + box.width() * i / (count + 1))
        spans = [(box.bottom + 4.0, box.top - 4.0)]
        for kept in keep:
            if kept.left - 1.0 < x + slit / 2 and kept.right + 1.0 > x - slit / 2:
                pieces = []
                for y0, y1 in spans:
                    if kept.bottom - 1.0 > y0:
                        pieces.append((y0, min(y1, kept.bottom - 1.0)))
                    if kept.top + 1.0 < y1:
                        pieces.append((max(y0, kept.top + 1.0), y1))
                spans = pieces
        while any(y1 - y0 > longest for y0, y1 in spans):
            y0, y1 = next(span for span in spans if span[1] - span[0] > longest)
            middle = snap((y0 + y1) / 2)
            spans.remove((y0, y1))
            spans += [(y0, middle - 2.0), (middle + 2.0, y1)]
        holes += [pya.DBox(x - slit / 2, y0, x + slit / 2, y1) for y0, y1 in spans if y1 - y0 >= 3.0]
    return holes


def too_wide(region, layout):
    """Whether some part of a metal region is wider than 30 um both ways (Slt.c)."""
    return not region.sized(int(-14.9 / layout.dbu)).is_empty()


# Wiring report

def write_report(path, width, slot, ground, wires, paths, tech, line_width=None):
    """The line's inductance per um, each wire of (name, nodes, line length, stub or None) and each
    ground path, as python/rovstep/wiring.py reads them back. With the line's width given, each
    wire's DC resistance too. Returns the lines written."""
    thickness = tech.conductors["TopMetal2"].thickness
    per_um = wiring.coplanar_inductance(width, slot, thickness, ground)
    lines = [wiring.format_line("TopMetal2", width, slot, thickness, ground, per_um)]
    for name, nodes, length, stub in wires:
        length = round(length, 2)
        inductance = wiring.wire_inductance(length, stub, round(per_um * 1e12, 4) * 1e-12, tech)
        resistance = wiring.wire_resistance(length, line_width, stub, tech) if line_width else None
        lines.append(wiring.format_wire(name, nodes, length, stub, inductance, resistance))
    for ground_path in paths:
        lines += wiring.format_path(ground_path, tech)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return lines
