# Layout of rovphase_core from the kit's PCells, sized from the netlists.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (  # noqa: E402
    ROOT, bus, capacitor, clear_spans, cut_array, extent, gate_resistor, ground_pad, inside, layer, line,
    load_driver_slice, netlist, new_layout, nmos, openings_for, pcell, pin, place, ptap, read_subckt,
    resistor_ends, rect, rhigh, rppd, rsil, save, snap, stack, supply_rails, switch, switch_rows, through_switch,
    too_wide, um, via,
    via_up, wiring, write_report,
)

TOP = "rovphase_core"
OUT = globals().get("out", os.path.join(ROOT, "build", "gds", TOP + ".gds"))
REPORT = os.path.splitext(OUT)[0] + "_wiring.txt"

# floorplan, um. The line, its slots and grounds and its height above the south edge are
# rovstep_core's, so that the two cores meet end to end with one coil between them.
HALF = 2.97          # half the line's width
SLOT = 3.0           # line or stub to the ground beside it
NORTH = 6.0          # width of the vss ground north of the line
DEPTH = 74.78        # line centre to the south edge
STUB = 3.0           # width of a stub to a coil pin
BREAK = 3.0          # between the line sections at a coil
ISLAND_GAP = 5.0     # between two bits' grounds; TM2.bR asks 5 um along runs over 50 um
BUS = 0.7            # switch drain and source buses
LINE_GAP = 4.0       # break in the line over the 22.5 deg bit's bypass switch
TAIL = 3.0           # row under the slices for the pd and vdd rails
PAD = 6.0            # depth of the ground pad under a shunt switch
LOW_PAD = 8.0        # least width of a low-pass shunt switch's pad, the farthest from the tongue
CLEAR = 0.6          # lower metal of one part to the next
MARGIN = 0.5         # a bit's content to the edge of its ground
MID = 3.4            # a pair's centre to its inner series switches
CAP_GAP = 3.6        # between a pair's two high-pass capacitors
STRAP = 0.7          # vss straps down the gaps
WINDOW = 15.0        # capacitors at least this wide get an opening in the ground above them
WINDOW_MARGIN = 2.0  # the opening beyond the top plate

LOW, HIGH = -HALF, HALF
NORTH_EDGE = snap(HIGH + SLOT + NORTH)
ISLAND_TOP = LOW - SLOT
SOUTH = -DEPTH
FLOOR = SOUTH + TAIL
TRUNK = {"ser": -4.55, "shu": -5.25}   # gate lines along each bit, on Metal3
BLOCK_TOP = -6.0                        # top of the shunt parts under the gate lines

# Netlists

CORE_PATH = os.path.join(ROOT, "cells", "rovphase_core.spice")
CORE = read_subckt(CORE_PATH, TOP)
CORE_PORTS = netlist.read_ports(CORE_PATH, TOP)
BITS = [(name, nets, model) for name, (nets, model, _) in CORE.items() if model.startswith("bit_")]
SLICES = {nets[3]: nets for nets, model, _ in CORE.values() if model == "driver_slice"}
BIAS = {nets[0]: (model, values) for nets, model, values in CORE.values() if model in ("rppd", "rhigh", "rsil")}
TECH = wiring.read_interconnect()

ly = new_layout()


class Leaf:
    """A bit's devices with their nets, as xschem netlisted it."""

    def __init__(self, model):
        path = os.path.join(ROOT, "build", "netlists", model + ".spice")
        self.model = model
        self.ports = netlist.read_ports(path, model)
        self.devices = read_subckt(path, model)
        self.ground = "rfgnd" if "rfgnd" in self.ports else "gnd"
        self.coil_pins = [port for port in self.ports
                          if port not in ("in", "out", "rf", "ser", "shu", "vss", self.ground)]

    def nets(self, name):
        return self.devices[name][0]

    def size(self, name):
        return self.devices[name][2]

    def named(self, kind):
        return [name for name, (nets, model, values) in self.devices.items() if model == kind]

    def touching(self, kind, *nets):
        return [name for name in self.named(kind) if all(net in self.nets(name)[:3] for net in nets)]

    def one(self, kind, *nets):
        found = self.touching(kind, *nets)
        if len(found) != 1:
            raise ValueError("%s: %d %s devices on %s, expected one" % (self.model, len(found), kind, nets))
        return found[0]

    def gate_resistor(self, switch):
        """The rhigh feeding a switch's gate, and the control net at its other end."""
        gate = self.nets(switch)[1]
        name = self.one("rhigh", gate)
        ends = self.nets(name)[:2]
        return name, ends[0] if ends[1] == gate else ends[1]

    def other(self, name, net):
        """The diffusion or plate net of a device other than `net`."""
        nets = self.nets(name)
        ends = (nets[0], nets[2]) if len(nets) == 4 else tuple(nets[:2])
        return ends[1] if ends[0] == net else ends[0]


# Shared parts of the bits

def control(cell, far, control_net, lines, dy=0.0):
    """A gate resistor's far end down on Metal2 to its control's gate line. Records the drop."""
    x, y = far.center().x, far.center().y
    track = TRUNK[control_net] - dy
    via(cell, "Via1", x, y)
    rect(cell, "Metal2", x - 0.2, min(y, track) - 0.2, x + 0.2, max(y + 0.145, track + 0.2))
    via(cell, "Via2", x, track)
    lines.setdefault(control_net, []).append(x)


def slice_at(cell, preferred, lines, driver, dy=0.0):
    """The slice's x nearest to `preferred` whose drops to its gate ports, from the gate lines down,
    miss all Metal2 and Metal3 already drawn there."""
    ceiling = min(TRUNK.values()) - dy - 0.3
    blocked = []
    for name in ("Metal2", "Metal3"):
        shapes = cell.begin_shapes_rec(layer(ly, name))
        while not shapes.at_end():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            if box.bottom < ceiling:
                blocked.append((box.left, box.right))
            shapes.next()
    for step in range(200):
        for x in (preferred + step * 0.5, preferred - step * 0.5):
            ports = [x + driver[control_net].center().x for control_net in lines]
            if not any(x0 - 0.6 < port < x1 + 0.6 for port in ports for x0, x1 in blocked):
                return snap(x)
    raise ValueError("no place for the driver slice's drops")


def gate_lines(cell, lines, slice_x, slice_y, driver, dy=0.0):
    """Each control's gate line on Metal3 and its drop on Metal2 into the slice's port."""
    top = slice_y + driver["height"]
    for control_net, xs in lines.items():
        x_port = slice_x + driver[control_net].center().x
        track = TRUNK[control_net] - dy
        xs = xs + [x_port]
        rect(cell, "Metal3", min(xs) - 0.2, track - 0.2, max(xs) + 0.2, track + 0.2)
        rect(cell, "Metal2", x_port - 0.2, top - 0.4, x_port + 0.2, track + 0.2)
        via(cell, "Via2", x_port, track)


def shunt_switch(cell, device, x_centre, drain_top, side, pad_width=4.0):
    """A shunt switch hanging from its drain bar at drain_top, its sources on a ground pad below.

    Returns the drain bar, the pad, the pad's stack, the source columns as a bar and the gate end."""
    finger = extent(nmos(ly, device), "Activ").height()
    y_switch = snap(drain_top - 0.5 - 0.25 - finger)
    y_bar = y_switch + finger + 0.25
    y_pad = snap(y_switch - 0.18 - 0.4 - 0.2)
    columns, gate = switch(cell, device, x_centre, y_switch, y_bar, y_pad, side)
    drains = columns[1::2]
    drain = rect(cell, "Metal1", drains[0].left, y_bar, drains[-1].right, y_bar + 0.5)
    half = max(pad_width, columns[-1].right - columns[0].left) / 2
    pad = pya.DBox(snap(x_centre - half), snap(y_pad - PAD), snap(x_centre + half), y_pad)
    stack = ground_pad(cell, pad.left, pad.bottom, pad.right, pad.top)
    sources = wiring.Bar(("Metal1",), snap(y_switch - y_pad), snap(columns[-1].right - columns[0].left))
    return {"drain": drain, "pad": pad, "stack": stack, "sources": sources, "gate": gate,
            "box": pya.DBox(columns[0].left, y_switch, columns[-1].right, y_bar + 0.5)}


def shunt_gate(cell, leaf, switch_name, shunt, side, lines, dy=0.0):
    """A shunt switch's gate resistor standing beside its pad on the gate's side, run to its gate line."""
    name, control_net = leaf.gate_resistor(switch_name)
    pad = shunt["pad"]
    x = snap((pad.right if side > 0 else pad.left) + side * 1.2)
    far, body = gate_resistor(cell, leaf.size(name), x, shunt["gate"][1] + 0.4, *shunt["gate"], up=True)
    control(cell, far, control_net, lines, dy)

    # The switch is too far from the strip's taps for LU.b, so a tap of its own stands beside the
    # gate resistor; the substrate joins it to vss.
    x_tap = snap(x + side * 1.05 - (0 if side > 0 else 1.0))
    tap = ptap(cell, x_tap, x_tap + 1.0, snap(shunt["box"].bottom), height=2.5)
    return body + tap


def dc_return(cell, device, x, top, tap_side):
    """A DC return resistor hanging from `top` at x, its far end on a substrate tap beside it.
    Returns its near contact and the outline of the resistor and the tap."""
    child = rhigh(ly, device)
    south, north = resistor_ends(child)
    trans = place(cell, child, x - south.center().x, top - north.top)
    far, near = resistor_ends(child, trans)
    x_tap = snap(far.center().x + tap_side * 0.9 - (0 if tap_side > 0 else 1.0))
    tap = ptap(cell, x_tap, x_tap + 1.0, snap(far.bottom), height=1.0)
    rect(cell, "Metal1", min(far.left, tap.left), far.bottom, max(far.right, tap.right), far.top)

    # The substrate alone may not carry a resistor's end to vss, so the tap drops on Metal4 to the
    # vss rail along the slices.
    bus(cell, "Metal1", "Metal4", tap.left, tap.bottom, tap.right, tap.top)
    return near, trans * child.dbbox() + tap, tap


def bias_site(cell, x, y):
    """A stack from the line's TopMetal2 down to Metal1 inside the band, where a DC return joins."""
    bus(cell, "Metal1", "TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    return x


# The 22.5 deg bit: a bypass switch under the line across a series arm, with a shunt arm after it.
# Drawn with the bypass switch's fingers from y = 0; the core places it at dy.

def draw_bypass(leaf, name, nets, dy, driver):
    cell = ly.create_cell(leaf.model)
    series = leaf.one("sg13_lv_nmos", "in", "out")
    shunt = leaf.one("sg13_lv_nmos", leaf.ground)
    x_node = leaf.other(shunt, leaf.ground)
    arm = leaf.named("rsil")[0]
    m_node = leaf.other(arm, "in")
    arm_cap = leaf.one("cap_cmim", m_node)
    shunt_cap = leaf.one("cap_cmim", x_node)
    x_return = leaf.one("rhigh", x_node)
    lines, keep = {}, []

    def core_y(y):
        return y - dy

    # bypass switch under the line, its gate towards the east
    rows = through_switch(cell, leaf.size(series), +1, BUS, LINE_GAP)
    columns, (leg_in, leg_out), tm_out = rows["columns"], rows["legs"], rows["tm_out"]
    y_in, y_out = rows["y_in"], rows["y_out"]
    rg_name, rg_control = leaf.gate_resistor(series)
    far, _ = gate_resistor(cell, leaf.size(rg_name), snap(leg_out + 1.6), rows["gate"][1] - 0.7, *rows["gate"])
    control(cell, far, rg_control, lines, dy)

    # series arm: the rsil hangs under the in leg, joined to the in bus by a Metal3 leg
    arm_cell = rsil(ly, leaf.size(arm))
    x_arm = snap(leg_in - 0.75)
    y_arm = snap(y_out - BUS / 2 - 1.0 - resistor_ends(arm_cell)[1].top)
    arm_trans = place(cell, arm_cell, x_arm, y_arm)
    arm_south, arm_north = resistor_ends(arm_cell, arm_trans)
    stack(cell, "Metal1", "Metal3", leg_in, arm_north.center().y, columns=3, rows=1)
    rect(cell, "Metal3", leg_in - 0.4, arm_north.center().y, leg_in + 0.4, y_in + BUS / 2)
    arm_box = arm_trans * arm_cell.dbbox()

    # series capacitor beside the arm: its plate on the arm's far end, its bottom on the out bus
    plate_ceiling = tm_out.bottom - 1.64
    cs = leaf.size(arm_cap)
    cs_x = snap(arm_box.right + 0.6)
    cs_mim, cs_plate = capacitor(cell, cs, cs_x, snap(plate_ceiling - 0.05 - cs["l"]))
    rect(cell, "Metal5", cs_mim.left - 0.6, cs_mim.top, cs_mim.left + 1.4, y_out + BUS / 2)
    # The arm's far end reaches the capacitor's plate by a stack and a TopMetal1 bar kept TM1.b
    # under the plate, and a strap up into the plate kept clear of its corner (MIM.e).
    bar_top = snap(min(arm_south.top, cs_plate.bottom - 1.7))
    rect(cell, "Metal1", arm_south.left, bar_top - 1.64, arm_south.right, arm_south.top)
    bus(cell, "Metal1", "TopMetal1", arm_south.left, bar_top - 1.64, arm_south.right, bar_top)
    x_m = snap(cs_mim.left + 1.5)
    rect(cell, "TopMetal1", arm_south.left, bar_top - 1.64, x_m + 0.82, bar_top)
    rect(cell, "TopMetal1", x_m - 0.82, bar_top - 1.64, x_m + 0.82, cs_plate.bottom + 0.3)

    # shunt capacitor under the out half of the line, its plate on the out bus's TopMetal1
    cp = leaf.size(shunt_cap)
    cp_x = snap(max(cs_mim.right + 2.0, rows["gap"][1] + 0.5))
    cp_top = snap(min(tm_out.bottom - 1.75, y_out - BUS / 2 - 0.3 - 0.6))
    cp_mim, cp_plate = capacitor(cell, cp, cp_x, cp_top - cp["l"])
    strap = snap(min(cp_plate.width(), cp_mim.width() - 1.2) / 2)
    rect(cell, "TopMetal1", cp_mim.center().x - strap, cp_plate.top - 0.3, cp_mim.center().x + strap, tm_out.top)

    # shunt switch under it on its ground pad, the capacitor's bottom stacked down to its drains
    sp = leaf.size(shunt)
    x_shunt = snap(cp_mim.center().x)
    # The pad, 4 um under the drains, keeps clear of the series capacitor's plates.
    drain_top = snap(min(core_y(BLOCK_TOP), cp_mim.bottom - 0.6 - CLEAR, cs_mim.bottom - 0.6 - 0.3 + 4.0,
                         cs_plate.bottom - 1.7 + 4.0))
    arm_shunt = shunt_switch(cell, sp, x_shunt, drain_top, +1)
    stack_box = pya.DBox(x_shunt - 0.8, arm_shunt["drain"].bottom, x_shunt + 0.8, cp_mim.bottom)
    bus(cell, "Metal1", "Metal5", stack_box.left, arm_shunt["drain"].bottom, stack_box.right, arm_shunt["drain"].top)
    rect(cell, "Metal5", stack_box.left, arm_shunt["drain"].bottom, stack_box.right, cp_mim.bottom)
    gate_body = shunt_gate(cell, leaf, shunt, arm_shunt, +1, lines, dy)

    # DC return of the shunt node, west of the pad
    near, return_box, tap = dc_return(cell, leaf.size(x_return), snap(arm_shunt["pad"].left - 0.8),
                                      arm_shunt["drain"].top, -1)
    rect(cell, "Metal1", near.left, arm_shunt["drain"].bottom, arm_shunt["drain"].left, arm_shunt["drain"].top)

    # driver slice on the floor, west of the shunt switch's pad
    slice_y = core_y(FLOOR)
    slice_x = slice_at(cell, cs_mim.center().x - driver["width"] / 2, lines, driver, dy)
    gate_lines(cell, lines, slice_x, slice_y, driver, dy)

    # DC return site of the in node, west of the arm
    sites = {}
    if nets[0] in BIAS:
        sites[nets[0]] = (snap(arm_box.left - 2.6), core_y(0.4))
        bias_site(cell, sites[nets[0]][0], core_y(0.4))

    content = cell.dbbox() + pya.DBox(slice_x, slice_y, slice_x + driver["width"], slice_y + driver["height"])
    return cell, {
        "x": (content.left, content.right), "nodes": (nets[0], nets[1]),
        "line": [(None, rows["gap"][0]), (rows["gap"][1], None)],
        "sites": sites, "slice": (slice_x, slice_y), "stubs": [], "tongue": None,
        "pads": [(shunt, arm_shunt)], "cuts": [], "taps": [(columns[0].left, columns[-1].right)],
        "returns": [pya.DBox(tap.left, tap.bottom, tap.right, tap.top)],
        "keep": keep + [arm_shunt["pad"].enlarged(3.0, 3.0)], "section": (rows["gap"][0], rows["gap"][1]),
    }


# The 11.25 deg bit: a switched capacitor from the line node to the bit's ground, the capacitor
# right under the line and its switch below the gate lines.

def draw_shunt(leaf, name, nets, driver):
    cell = ly.create_cell(leaf.model)
    switch_name = leaf.one("sg13_lv_nmos", leaf.ground)
    x_node = leaf.other(switch_name, leaf.ground)
    cap = leaf.one("cap_cmim", "rf")
    if leaf.nets(cap)[0] != "rf":
        raise ValueError(leaf.model + ": the capacitor's top plate must be the line node")
    x_return = leaf.one("rhigh", x_node)
    lines = {}

    # capacitor under the line, its plate joined to the line's TopMetal2 through TopVia2
    c1 = leaf.size(cap)
    mim, plate = capacitor(cell, c1, snap(-c1["w"] / 2), snap(HIGH - 0.55 - c1["l"]))
    top = pya.DBox(plate.left, max(plate.bottom, LOW), plate.right, min(plate.top, HIGH))
    cut_array(cell, "TopVia2", *inside("TopVia2", top.left, top.bottom, top.right, top.top))

    # the switch below the gate lines, its drains stacked up to the capacitor's bottom plate
    device = leaf.size(switch_name)
    drain_top = snap(min(BLOCK_TOP, mim.bottom - 0.6 - CLEAR))
    arm = shunt_switch(cell, device, 0.0, drain_top - 0.8, +1)
    rect(cell, "Metal5", -0.8, drain_top - 0.8, 0.8, mim.bottom - 0.3)
    bus(cell, "Metal1", "Metal5", -0.8, arm["drain"].bottom, 0.8, drain_top - 0.3)
    shunt_gate(cell, leaf, switch_name, arm, +1, lines)

    near, return_box, tap = dc_return(cell, leaf.size(x_return), snap(arm["pad"].left - 0.8), arm["drain"].top, -1)
    rect(cell, "Metal1", near.left, arm["drain"].bottom, arm["drain"].left, arm["drain"].top)

    # The slice's drops to its gate ports must not cross the switch's ground pad.
    slice_y = FLOOR
    slice_x = slice_at(cell, -driver["width"] / 2, lines, driver)
    gate_lines(cell, lines, slice_x, slice_y, driver)

    sites = {}
    if nets[0] in BIAS:
        sites[nets[0]] = (snap(plate.right + 1.64 + 1.0), 0.4)
        bias_site(cell, *sites[nets[0]])

    content = cell.dbbox() + pya.DBox(slice_x, slice_y, slice_x + driver["width"], slice_y + driver["height"])
    return cell, {
        "x": (content.left, content.right), "nodes": (nets[0], nets[0]),
        "line": [(None, None)], "sites": sites, "slice": (slice_x, slice_y), "stubs": [], "tongue": None,
        "pads": [(switch_name, arm)], "cuts": [], "taps": [], "keep": [arm["pad"].enlarged(3.0, 3.0)],
        "section": (0.0, 0.0),
        "returns": [pya.DBox(tap.left, tap.bottom, tap.right, tap.top)],
    }


# The 45, 90 and 180 deg bits: a high-pass T and a low-pass pi between in and out, chosen by a
# series switch at each end of each path. Drawn about the pair's centre at x = 0, the in half to
# the west and the out half its mirror to the east.
#
# Along the line from the centre outward: the high-pass series switch, the stub of the low-pass
# coil's end, the low-pass series switch, then the line. Under the gate lines: a strap from the
# high-pass switch down to its capacitor, the high-pass shunt switch, and under the stub the
# low-pass shunt capacitor and switch. Under all that the two high-pass capacitors meet in the
# middle, where the stub of the high-pass coil rises to the north edge. The bit's ground comes
# up beside that stub as a tongue, for the high-pass coil's return.

def pair_roles(leaf):
    coil_pins = leaf.coil_pins
    halves = {}
    for port in ("in", "out"):
        half = {}
        for switch_name in leaf.touching("sg13_lv_nmos", port):
            other = leaf.other(switch_name, port)
            key = "l" if other in coil_pins else "h"
            half["series_" + key], half[key + "n"] = switch_name, other
        half["shunt_h"] = leaf.one("sg13_lv_nmos", half["hn"], leaf.ground)
        half["shunt_l"] = leaf.one("sg13_lv_nmos", half["ln"], leaf.ground)
        half["cap_h"] = leaf.one("cap_cmim", half["hn"])
        half["cap_l"] = leaf.one("cap_cmim", half["ln"], leaf.ground)
        if leaf.nets(half["cap_l"])[0] != half["ln"]:
            raise ValueError(leaf.model + ": a low-pass capacitor's top plate must be its coil node")
        halves[port] = half
    hp = leaf.other(halves["in"]["cap_h"], halves["in"]["hn"])
    if hp != leaf.other(halves["out"]["cap_h"], halves["out"]["hn"]):
        raise ValueError(leaf.model + ": the two high-pass capacitors share no node")
    for half in halves.values():
        returns = leaf.touching("rppd", half["hn"], hp)
        if returns:
            half["return_h"] = leaf.one("rppd", half["hn"], hp)
    return halves, hp


def draw_pair(leaf, name, nets, driver):
    cell = ly.create_cell(leaf.model)
    halves, hp = pair_roles(leaf)
    port_nets = dict(zip(leaf.ports, nets))
    lines, pads, taps, stubs, sites, line_spans, wires = {}, [], [], [], {}, [], {}

    # rows of the four series switches, centred on the line
    series = [halves[port][key] for port in halves for key in ("series_h", "series_l")]
    rows = [switch_rows(ly, leaf.size(device), BUS) for device in series]
    y_in_rel, y_out_rel = max(row[0] for row in rows), rows[0][1]
    y0 = snap(-(y_in_rel + y_out_rel) / 2)
    y_in, y_out = y0 + y_in_rel, y0 + y_out_rel
    if y_in + 0.82 > HIGH or y_out - 0.82 < LOW:
        raise ValueError(leaf.model + ": the series switches do not fit under the line")
    tm_north, tm_south = (0.85, y_in + 0.82), (y_out - 0.82, -0.85)

    block_bottom, straps = BLOCK_TOP, {}
    for port, s in (("in", -1), ("out", +1)):
        half = halves[port]

        def x(u):
            return snap(s * u)

        def box(layer_name, u0, y_low, u1, y_high):
            return rect(cell, layer_name, min(x(u0), x(u1)), y_low, max(x(u0), x(u1)), y_high)

        def stack_box(bottom, top, u0, y_low, u1, y_high):
            return bus(cell, bottom, top, min(x(u0), x(u1)), y_low, max(x(u0), x(u1)), y_high)

        def cuts(cut, u0, y_low, u1, y_high):
            cut_array(cell, cut, *inside(cut, min(x(u0), x(u1)), y_low, max(x(u0), x(u1)), y_high))

        def u_span(boxes):
            us = [abs(value) for item in boxes for value in (item.left, item.right)]
            return min(us), max(us)

        sh, sl = leaf.size(half["series_h"]), leaf.size(half["series_l"])
        len_h, len_l = extent(nmos(ly, sh), "Activ").width(), extent(nmos(ly, sl), "Activ").width()

        # high-pass series switch, its gate resistor towards the centre
        cols_h, gate_h = switch(cell, sh, x(MID + len_h / 2), y0, y_in - BUS / 2, y_out + BUS / 2, -s)
        r_name, r_control = leaf.gate_resistor(half["series_h"])
        far, _ = gate_resistor(cell, leaf.size(r_name), snap(gate_h[0] - s * 0.8), gate_h[1] - 0.7, *gate_h)
        control(cell, far, r_control, lines)
        h_inner, h_outer = u_span(cols_h)

        # the low-pass coil's stub, then the low-pass series switch with its gate resistor outward
        u_stub = snap(MID + len_h + 2.0)
        u_l = snap(u_stub + STUB + 0.6)
        cols_l, gate_l = switch(cell, sl, x(u_l + len_l / 2), y0, y_in - BUS / 2, y_out + BUS / 2, s)
        r_name, r_control = leaf.gate_resistor(half["series_l"])
        u_gate_l = abs(gate_l[0]) + 0.8
        far, _ = gate_resistor(cell, leaf.size(r_name), x(u_gate_l), gate_l[1] - 0.7, *gate_l)
        control(cell, far, r_control, lines)
        l_inner, l_outer = u_span(cols_l)
        taps.append((min(x(h_inner), x(l_outer)), max(x(h_inner), x(l_outer))))

        # buses: in or out along the north of both switches on Metal1 to TopMetal1, the high-pass
        # node hn along the south of the first and the coil node ln along the south of the second
        stack_box("Metal1", "Metal5", h_inner, y_in - BUS / 2, l_outer, y_in + BUS / 2)
        stack_box("Metal1", "Metal5", h_inner, y_out - BUS / 2, h_outer, y_out + BUS / 2)
        stack_box("Metal1", "Metal5", u_stub, y_out - BUS / 2, l_outer, y_out + BUS / 2)
        # The line itself stops at the low-pass switch's outer end, so it lies over neither coil
        # node; the port reaches both switches on TopMetal1 and the buses.
        u_line = snap(l_outer + 0.5)
        box("TopMetal1", h_inner, tm_north[0], u_line + 2.5, tm_north[1])
        box("TopMetal1", h_inner, tm_south[0], h_outer, tm_south[1])
        box("TopMetal1", u_stub, tm_south[0], l_outer, tm_south[1])
        for u0, u1, y_bus in ((h_inner, l_outer, y_in), (h_inner, h_outer, y_out), (u_stub, l_outer, y_out)):
            x0, x1 = sorted((x(u0), x(u1)))
            cut_array(cell, "TopVia1", x0 + 0.42, y_bus - 0.25, x1 - 0.42, y_bus + 0.25)
        cuts("TopVia2", u_line, tm_north[0], u_line + 2.0, tm_north[1])
        cuts("TopVia2", u_stub, tm_south[0], u_stub + STUB, tm_south[1])
        box("TopMetal2", u_stub, LOW, u_stub + STUB, HIGH)
        stubs.append((port_nets[half["ln"]], min(x(u_stub), x(u_stub + STUB))))
        wires[half["ln"]] = (snap(NORTH_EDGE - sum(tm_south) / 2), STUB)
        line_spans.append((None, x(u_line)) if s < 0 else (x(u_line), None))

        # DC return site of the port's node, beyond the low-pass switch's gate resistor
        if port_nets[port] in BIAS:
            u_site = snap(u_gate_l + 0.45 + CLEAR + 1.0)
            y_site = snap(sum(tm_north) / 2)
            sites[port_nets[port]] = (x(u_site), y_site)
            bias_site(cell, x(u_site), y_site)

        # strap from the high-pass switch's south bus down to its capacitor, on the capacitor's
        # hn plate: TopMetal1 for a top plate, Metal5 for a bottom one
        strap_layer = "TopMetal1" if leaf.nets(half["cap_h"])[0] == half["hn"] else "Metal5"
        strap_outer = snap(MID + min(len_h, 4.0))
        straps[port] = (strap_layer, strap_outer, s)

        # high-pass shunt switch beside the strap, its drains stacked up to it
        ph = leaf.size(half["shunt_h"])
        width = max(4.0, extent(nmos(ly, ph), "Activ").width())
        u_ph = snap(strap_outer + 1.8 + width / 2)
        shunt_h = shunt_switch(cell, ph, x(u_ph), BLOCK_TOP - 1.0, s)
        drain = shunt_h["drain"]
        box("Metal1", strap_outer - 1.5, drain.bottom, u_ph, drain.top)
        stack_box("Metal1", strap_layer, strap_outer - 1.5, drain.bottom, strap_outer - 0.2, drain.top + 1.0)
        hp_gate = shunt_gate(cell, leaf, half["shunt_h"], shunt_h, s, lines)
        pads.append((half["shunt_h"], shunt_h))
        block_bottom = min(block_bottom, shunt_h["pad"].bottom)

        # low-pass shunt capacitor beside the stub's foot and its shunt switch under both, the
        # coil node coming down from the line on TopMetal1
        cl = leaf.size(half["cap_l"])
        u_cl = snap(u_stub + STUB + 0.9)
        mim_l, plate_l = capacitor(cell, cl, min(x(u_cl), x(u_cl + cl["w"])), snap(BLOCK_TOP - 0.6 - cl["l"]))
        plate_inner = min(abs(plate_l.left), abs(plate_l.right))
        box("TopMetal1", u_stub, plate_l.bottom, plate_inner + 0.3, plate_l.top)
        u_ground = snap(max(abs(plate_l.left), abs(plate_l.right)) + 1.64)
        m5_outer = snap(u_cl + cl["w"] + 0.6)
        box("Metal5", m5_outer - 0.3, mim_l.top + 0.6 - 2.0, u_ground + 0.5, mim_l.top + 0.6)
        stack_box("Metal5", "TopMetal2", u_ground, mim_l.top + 0.6 - 2.0, u_ground + 2.0, mim_l.top + 0.6)

        # The switch may lie under the capacitor, but its pad keeps clear of the bottom plate, and
        # the stack on its drains clear of the gate lines.
        # A wide switch moves outward, clear of the high-pass shunt's gate resistor and tap, and its
        # drain bar reaches back under the stub.
        pl = leaf.size(half["shunt_l"])
        drain_top = snap(min(BLOCK_TOP - 1.5, mim_l.bottom - 0.6 + 3.7, plate_l.bottom - 1.7 + 4.0))
        half_l = max(LOW_PAD, extent(nmos(ly, pl), "Activ").width()) / 2
        hp_outer = max(abs(hp_gate.left), abs(hp_gate.right))
        u_sl = snap(max(u_stub + STUB / 2, hp_outer + 1.0 + half_l))
        shunt_l = shunt_switch(cell, pl, x(u_sl), drain_top, s, LOW_PAD)
        drain_l = shunt_l["drain"]
        box("Metal1", u_stub + 0.3, drain_l.bottom, abs(drain_l.left if s > 0 else drain_l.right), drain_l.top)
        box("TopMetal1", u_stub, drain_top, u_stub + STUB, tm_south[1])
        stack_box("Metal1", "TopMetal1", u_stub + 0.3, drain_top - 0.5, u_stub + STUB - 0.3, drain_top + 1.5)
        shunt_gate(cell, leaf, half["shunt_l"], shunt_l, s, lines)
        pads.append((half["shunt_l"], shunt_l))
        block_bottom = min(block_bottom, shunt_l["pad"].bottom, mim_l.bottom - 0.6)

        halves[port]["geometry"] = {"u_stub": u_stub, "u_outer": max(l_outer, u_gate_l + 0.45,
                                                                       u_ground + 2.0)}

    # the two high-pass capacitors, meeting in the middle, and the straps down to them
    # The plates keep TM1.b from the pads above them.
    cap_top = snap(block_bottom - 1.75)
    plates = {}
    for port, s in (("in", -1), ("out", +1)):
        ch = leaf.size(halves[port]["cap_h"])
        x0 = CAP_GAP / 2 if s > 0 else -CAP_GAP / 2 - ch["w"]
        mim, plate = capacitor(cell, ch, snap(x0), snap(cap_top - ch["l"]))
        plates[port] = (mim, plate)
        strap_layer, strap_outer, _ = straps[port]
        x0, x1 = sorted((s * MID, s * strap_outer))
        if strap_layer == "TopMetal1":
            rect(cell, "TopMetal1", x0, plate.top - 0.3, x1, tm_south[1])
        else:
            rect(cell, "Metal5", x0, mim.top + 0.3, x1, y_out + BUS / 2)

    # the high-pass coil's node where the two capacitors meet, a stack from Metal5 to TopMetal2
    # just above them, reached by a tab from each capacitor's hp plate
    junction = pya.DBox(-1.5, snap(cap_top + 1.75), 1.5, snap(cap_top + 3.75))
    for port, s in (("in", -1), ("out", +1)):
        mim, plate = plates[port]
        inner = min(abs(plate.left), abs(plate.right))
        x0, x1 = sorted((s * 1.0, s * (inner + 1.8)))
        if straps[port][0] == "TopMetal1":
            rect(cell, "Metal5", x0, mim.top + 0.3, x1, junction.top)
        else:
            rect(cell, "TopMetal1", x0, plate.top - 1.0, x1, junction.top)
    bus(cell, "Metal5", "TopMetal2", junction.left, junction.bottom, junction.right, junction.top)
    rect(cell, "TopMetal2", -1.5, junction.bottom, 1.5, HIGH)
    stubs.append((port_nets[hp], -1.5))
    wires[hp] = (snap(NORTH_EDGE - junction.center().y), STUB)

    # DC returns across the high-pass capacitors, where the bit has them: each stands on the
    # junction's Metal5 and reaches its half's strap at the head
    for port, s in (("in", -1), ("out", +1)):
        name = halves[port].get("return_h")
        if name is None:
            continue
        child = rppd(ly, leaf.size(name))
        south, north = resistor_ends(child)
        x_r = snap(s * 1.3)
        trans = place(cell, child, x_r - south.center().x, junction.top + 0.6 - south.bottom)
        foot, head = resistor_ends(child, trans)
        bus(cell, "Metal1", "Metal5", x_r - 0.5, junction.top - 1.0, x_r + 0.5, foot.top)
        strap_layer = straps[port][0]
        x0, x1 = sorted((s * (MID + 0.2), s * (MID + 1.8)))
        y = head.center().y
        rect(cell, "Metal1", min(x_r, x0), y - 0.23, max(x_r, x1), y + 0.23)
        bus(cell, "Metal1", strap_layer, x0, y - 0.7, x1, y + 0.7)

    # the ground's tongue beside it
    gnd = port_nets[leaf.ground]
    tongue = (1.5 + SLOT, snap(halves["out"]["geometry"]["u_stub"] - SLOT))
    rect(cell, "TopMetal2", tongue[0], ISLAND_TOP - 0.5, tongue[1], HIGH)
    stubs.append((gnd, tongue[0], tongue[1] - tongue[0]))

    # island cuts: the slot around the hp stub below the line, and windows over large capacitors
    cuts = [pya.DBox(-1.5 - SLOT, junction.bottom - SLOT, 1.5 + SLOT, ISLAND_TOP)]
    keep = []
    windows = [plates[port][1].enlarged(WINDOW_MARGIN, WINDOW_MARGIN) for port in plates
               if plates[port][0].width() >= WINDOW]
    # Two windows with less than TM2.a between them become one.
    if len(windows) == 2 and windows[1].left - windows[0].right < 2.5:
        windows = [windows[0] + windows[1]]
    cuts += windows
    keep += [window.enlarged(2.0, 2.0) for window in windows]
    for switch_name, arm in pads:
        keep.append(arm["pad"].enlarged(3.0, 3.0))

    # driver slice under the capacitors, its ser and shu ports reached by drops in the middle
    cap_bottom = min(plates[port][0].bottom for port in plates) - 0.6
    slice_x, slice_y = slice_at(cell, -driver["width"] / 2, lines, driver), FLOOR
    if slice_y + driver["height"] > cap_bottom:
        raise ValueError(leaf.model + ": no room for the driver slice under the capacitors")
    gate_lines(cell, lines, slice_x, slice_y, driver)

    content = cell.dbbox() + pya.DBox(slice_x, slice_y, slice_x + driver["width"], slice_y + driver["height"])
    outer = max(halves[port]["geometry"]["u_outer"] for port in halves)
    content += pya.DBox(-outer, 0, outer, 0)
    return cell, {
        "x": (content.left, content.right), "nodes": (nets[leaf.ports.index("in")], nets[leaf.ports.index("out")]),
        "line": line_spans, "sites": sites, "slice": (slice_x, slice_y), "stubs": stubs,
        "tongue": (gnd, tongue), "pads": pads, "cuts": cuts, "taps": taps, "keep": keep, "wires": wires,
        "section": (line_spans[0][1], line_spans[1][0]),
    }


# The core: bits west to east on one RF line, each over its own ground island south of the line

def draw_core():
    core = ly.create_cell(TOP)
    slice_cell, driver = load_driver_slice(ly)

    bits = []
    for name, nets, model in BITS:
        leaf = Leaf(model)
        dy = 0.0
        if "rf" in leaf.ports:
            cell, ports = draw_shunt(leaf, name, nets, driver)
        elif leaf.coil_pins:
            cell, ports = draw_pair(leaf, name, nets, driver)
        else:
            y_in, y_out = switch_rows(ly, leaf.size(leaf.one("sg13_lv_nmos", "in", "out")), BUS)
            dy = snap(-(y_in + y_out) / 2)
            cell, ports = draw_bypass(leaf, name, nets, dy, driver)
        ports["port_nets"] = dict(zip(leaf.ports, nets))
        ports["ground"] = ports["port_nets"][leaf.ground]
        bits.append([name, nets, model, cell, ports, dy])

    # columns: neighbouring islands keep ISLAND_GAP apart around each bit, centred on the break
    breaks, previous = [], None
    for entry in bits:
        west, east = entry[4]["x"]
        if previous is None:
            dx = MARGIN - west
        else:
            x_break = snap(previous + ISLAND_GAP / 2 + MARGIN)
            breaks.append(x_break)
            dx = x_break + ISLAND_GAP / 2 + MARGIN - west
        dx = snap(dx)
        previous = dx + east
        entry.append(dx)
    west_edge, east_edge = 0.0, snap(previous + MARGIN)
    starts, ends = [west_edge] + breaks, breaks + [east_edge]

    for name, nets, model, cell, ports, dy, dx in bits:
        place(core, cell, dx, dy)

    # RF line on TopMetal2 with its coil stubs, the internal stubs and tongues, and the vss ground
    # north of it
    spans, sections, stubs = [], [], []
    for index, (name, nets, model, cell, ports, dy, dx) in enumerate(bits):
        first, last = index == 0, index == len(bits) - 1
        line_west = west_edge if first else starts[index] + BREAK / 2
        line_east = east_edge if last else ends[index] - BREAK / 2
        for x0, x1 in ports["line"]:
            spans.append((line_west if x0 is None else x0 + dx, line_east if x1 is None else x1 + dx))
        west_node, east_node = ports["nodes"]
        section_west, section_east = ports["section"]
        sections.append((west_node, east_node, line_west, section_west + dx, section_east + dx, line_east))
        if not first:
            stubs.append((west_node, line_west))
        if not last:
            stubs.append((east_node, line_east - STUB))
        stubs += [(stub[0], stub[1] + dx) + tuple(stub[2:]) for stub in ports["stubs"]]
    ends_pins = ((bits[0][4]["nodes"][0], west_edge), (bits[-1][4]["nodes"][1], east_edge))
    pieces = line(core, spans, LOW, HIGH, stubs, STUB, SLOT, NORTH_EDGE, ends_pins)

    # DC returns of the line, standing north of it onto a Metal1 strip that ties the series
    # switches' bodies and meets the vss ground at the ends of each of its pieces
    strip = None
    for name, nets, model, cell, ports, dy, dx in bits:
        for node, (x, y) in ports["sites"].items():
            kind, values = BIAS[node]
            child = pcell(ly, kind, w=um(values["w"]), l=um(values["l"]), b="0")
            south, north = resistor_ends(child)
            trans = place(core, child, x + dx - south.center().x, HIGH + 0.4 - south.bottom)
            south, north = resistor_ends(child, trans)
            rect(core, "Metal1", south.left, y + dy + 0.8, south.right, south.top)
            strip = (north.bottom, north.bottom + 1.0)
    if strip is None:
        raise ValueError("no DC return on the line")
    rect(core, "Metal1", west_edge, strip[0], east_edge, strip[1])
    for x0, x1 in pieces:
        for x in ((x0 + 2.0, x1 - 2.0) if x1 - x0 >= 7.7 else ((x0 + x1) / 2,)):
            bus(core, "Metal1", "TopMetal2", x - 1.0, strip[0], x + 1.0, strip[1] + 1.0)
    for name, nets, model, cell, ports, dy, dx in bits:
        for x0, x1 in ports["taps"]:
            ptap(core, x0 + dx + 1.0, x1 + dx - 1.0, strip[0] + 0.25)

    # driver slices on the floor; vss along their lower rail, pd on Metal3 and vdd on Metal4 under
    # them, each slice dropping onto them on Metal2
    slice_boxes = []
    for name, nets, model, cell, ports, dy, dx in bits:
        x, y = ports["slice"][0] + dx, ports["slice"][1] + dy
        place(core, slice_cell, x, y)
        slice_boxes.append((x, y, SLICES[ports["port_nets"]["shu"]]))
    rail = (FLOOR + driver["vss"].bottom, FLOOR + driver["vss"].top)
    rect(core, "Metal1", slice_boxes[0][0], rail[0], slice_boxes[-1][0] + driver["width"], rail[1])
    # A DC return's drop lands on the rail beside the slices, never inside one.
    for name, nets, model, cell, ports, dy, dx in bits:
        for tap in ports.get("returns", []):
            x = tap.center().x + dx
            land = x
            for x_slice, y_slice, slice_nets in slice_boxes:
                if x_slice - 0.6 < land < x_slice + driver["width"] + 0.6:
                    land = min((x_slice - 0.6, x_slice + driver["width"] + 0.6), key=lambda edge: abs(edge - x))
            rect(core, "Metal4", x - 0.3, rail[0], x + 0.3, tap.top + dy)
            rect(core, "Metal4", min(x, land) - 0.3, rail[0], max(x, land) + 0.3, rail[1])
            bus(core, "Metal1", "Metal4", land - 0.3, rail[0], land + 0.3, rail[1])
    for x_break in breaks:
        rect(core, "Metal4", x_break - STRAP / 2, rail[0], x_break + STRAP / 2, strip[1])
        bus(core, "Metal1", "Metal4", x_break - STRAP / 2, rail[0], x_break + STRAP / 2, rail[1])
        bus(core, "Metal1", "Metal4", x_break - STRAP / 2, strip[0], x_break + STRAP / 2, strip[1])

    y_pd, y_vdd = snap(FLOOR - 0.5), snap(SOUTH + 0.5)
    pd_pin_x, vdd_pin_x = snap(breaks[0] + 1.0), snap(breaks[0] - 1.0)
    drops = [pd_pin_x, vdd_pin_x]
    control_pins = [pd_pin_x, vdd_pin_x]
    for x, y, slice_nets in slice_boxes:
        pd_x, vdd_x, d_x = (x + driver[port].center().x for port in ("pd", "vdd", "d"))
        rect(core, "Metal2", pd_x - 0.35, y_pd - 0.35, pd_x + 0.35, y + driver["pd"].top)
        via_up(core, "Metal2", "Metal3", pd_x, y_pd)
        rect(core, "Metal2", vdd_x - 0.35, y_vdd - 0.35, vdd_x + 0.35, y + driver["vdd"].top)
        via_up(core, "Metal2", "Metal4", vdd_x, y_vdd)
        pin(core, "Metal2", rect(core, "Metal2", d_x - 0.35, SOUTH, d_x + 0.35, y + driver["d"].top), slice_nets[0])
        drops += [pd_x, vdd_x, d_x]
        control_pins.append(d_x)
    supply_rails(core, drops, y_pd, y_vdd, pd_pin_x, vdd_pin_x, SOUTH)

    # ground islands, one per bit, from the line's slot to the south edge
    paths = []
    for index, (name, nets, model, cell, ports, dy, dx) in enumerate(bits):
        gnd = ports["ground"]
        x0 = west_edge if index == 0 else starts[index] + ISLAND_GAP / 2
        x1 = east_edge if index == len(bits) - 1 else ends[index] - ISLAND_GAP / 2
        main = pya.DBox(x0, SOUTH, x1, ISLAND_TOP)
        region = pya.Region(main.to_itype(ly.dbu))
        shift = pya.DVector(dx, dy)
        for cut in ports["cuts"]:
            region -= pya.Region(cut.moved(shift).to_itype(ly.dbu))
        keep = [box.moved(shift) for box in ports["keep"]]
        for hole in openings_for(main, keep):
            region -= pya.Region(hole.to_itype(ly.dbu))
        if too_wide(region, ly):
            raise ValueError(gnd + ": the ground island is still wider than 30 um both ways somewhere")
        if ports["tongue"] is not None:
            tongue_x = ports["tongue"][1]
            region += pya.Region(pya.DBox(tongue_x[0] + dx, ISLAND_TOP - 0.5, tongue_x[1] + dx,
                                          ISLAND_TOP).to_itype(ly.dbu))
        region.merge()
        if region.count() != 1:
            raise ValueError("%s: the ground island falls into %d pieces" % (gnd, region.count()))
        core.shapes(layer(ly, "TopMetal2")).insert(region)

        for x0_pin, x1_pin in clear_spans(x0, x1, control_pins):
            pin(core, "TopMetal2", pya.DBox(x0_pin, SOUTH, x1_pin, SOUTH + 2.0), gnd)
        if index == 0:
            pin(core, "TopMetal2", pya.DBox(west_edge, SOUTH, west_edge + 2.0, ISLAND_TOP), gnd)
        if index == len(bits) - 1:
            pin(core, "TopMetal2", pya.DBox(east_edge - 2.0, SOUTH, east_edge, ISLAND_TOP), gnd)

        # each shunt switch's path from its sources to the nearest edge that the island reaches
        for device, arm in ports["pads"]:
            pad = arm["pad"].moved(shift)
            choices = [(pad.bottom - SOUTH, main.width(), pad.width())]
            if index == 0:
                choices.append((pad.left - west_edge, main.height(), pad.height()))
            if index == len(bits) - 1:
                choices.append((east_edge - pad.right, main.height(), pad.height()))
            # The current spreads from the pad at about 45 degrees, so the bar widens by its length.
            options = []
            for length, across, footprint in choices:
                spread = min(across, footprint + length)
                options.append((wiring.Bar(("TopMetal2",), snap(length), snap(spread)),))
            if ports["tongue"] is not None:
                x0, x1 = (value + dx for value in ports["tongue"][1])
                length = ISLAND_TOP - pad.top + max(0.0, x0 - pad.right, pad.left - x1)
                options.append((wiring.Bar(("TopMetal2",), snap(length), snap(min(main.width(), pad.width() + length))),
                                wiring.Bar(("TopMetal2",), snap(NORTH_EDGE - ISLAND_TOP), snap(x1 - x0))))
            best = min(options, key=lambda bars: sum(bar.inductance(TECH) for bar in bars))
            paths.append(wiring.GroundPath("%s_%s" % (model, device), gnd, (arm["sources"], arm["stack"]) + best))

    # Where an island's window stops just short of a bit's own TopMetal2, the two leave a notch
    # under TM2.b's 2 um in the merged metal: fill it, on the same net as both sides.
    tm2 = layer(ly, "TopMetal2")
    for pair in pya.Region(core.begin_shapes_rec(tm2)).merged().notch_check(int(2.0 / ly.dbu)).each():
        a, b = pair.first.bbox(), pair.second.bbox()
        if a.width() == 0 and b.width() == 0:
            core.shapes(tm2).insert(pya.Box(min(a.left, b.left), max(a.bottom, b.bottom),
                                            max(a.left, b.left), min(a.top, b.top)))
        elif a.height() == 0 and b.height() == 0:
            core.shapes(tm2).insert(pya.Box(max(a.left, b.left), min(a.bottom, b.bottom),
                                            min(a.right, b.right), max(a.bottom, b.bottom)))
        else:
            raise ValueError("a TopMetal2 notch that is not between two parallel edges: %s" % pair)

    outline = (west_edge, SOUTH, east_edge, NORTH_EDGE)
    for index, (name, nets, model, cell, ports, dy, dx) in enumerate(bits):
        print("%-14s x %7.2f to %7.2f um, centre %7.2f" % (model, starts[index], ends[index], dx))
    report_wiring(bits, sections, outline, paths)
    return core


def report_wiring(bits, sections, outline, paths):
    """The core's size and its RF wiring, with the estimates that cells/rovphase.spice carries."""
    west, south, east, north = outline
    print("core %.2f x %.2f um, %.0f um2" % (east - west, north - south, (east - west) * (north - south)))
    stub = (snap(NORTH_EDGE - HIGH), STUB)
    width = 2 * HALF
    last = len(sections)
    wires = [("Lwire0", ("w0", sections[0][0]), sections[0][3] - sections[0][2], None)]
    for index in range(1, last):
        before, after = sections[index - 1], sections[index]
        wires.append(("Lwire%da" % index, (before[1], "w%da" % index), before[5] - before[4], stub))
        wires.append(("Lwire%db" % index, ("w%db" % index, after[0]), after[3] - after[2], stub))
    wires.append(("Lwire%d" % last, (sections[-1][1], "w%d" % last), sections[-1][5] - sections[-1][4], None))
    for name, nets, model, cell, ports, dy, dx in bits:
        for node, (length, stub_width) in sorted(ports.get("wires", {}).items()):
            net = ports["port_nets"][node]
            wires.append(("Lwire_" + net, (net, "w" + net), 0.0, (length, stub_width)))
    lines = write_report(REPORT, width, SLOT, NORTH, wires, paths, TECH, line_width=width)
    print("\n".join(lines))


save(ly, draw_core(), OUT)
