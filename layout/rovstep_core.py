# Layout of rovstep_core from the kit's PCells, sized from the netlists.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (  # noqa: E402
    BAR, ROOT, bus, bus_box, capacitor, clear_spans, cmim, cut_array, extent, gate_resistor, ground_pad,
    inside, layer, line, load_driver_slice, new_layout, nmos, openings_for, pin, place, ptap, read_leaf, read_subckt,
    resistor_ends, rect, rhigh, rsil, save, snap, stack, supply_rails, switch, switch_rows, through_switch, too_wide,
    via,
    via_up, wiring, write_report,
)

TOP = "rovstep_core"
OUT = globals().get("out", os.path.join(ROOT, "build", "gds", TOP + ".gds"))
REPORT = os.path.splitext(OUT)[0] + "_wiring.txt"

# floorplan, um
BUS = 0.7            # switch drain and source buses
LINE_GAP = 4.0       # break in the RF line over each series switch
SLOT = 3.0           # RF line to the grounds beside it
NORTH = 6.0          # width of the vss ground north of the line
STUB = 3.0           # width of a stub to a coil pin
BREAK = 3.0          # between the line sections at a coil
ISLAND_GAP = 5.0     # between two bits' grounds; TM2.bR asks 5 um along runs over 50 um
LEG_CLEAR = 0.5      # a leg's TopMetal1 to the next break
CONTENT_GAP = 0.6    # lower metal of one bit to the next where no strap runs between them
STRAP_CLEAR = 0.3    # lower metal of a bit to the vss strap beside it
PAD = (4.0, 3.0)     # least ground pad under a shunt switch, wide by high
TAP_PAD = 2.0        # ground pad at a correction resistor's end
TAIL = 3.0           # row along the south edge for a correction resistor laid flat
MARGIN = 0.25        # a bit's content to the edge of its ground
STRAP_GAPS = (0, 2)  # the gaps after the first and third bit carry vss down
SLIT = 3.0           # opening in a ground wider than 30 um both ways (Slt.c)
STRAP = 0.7          # vss straps down the gaps

# Netlists

CORE = read_subckt(os.path.join(ROOT, "cells", "rovstep_core.spice"), "rovstep_core")
BITS = [(nets, model) for nets, model, _ in CORE.values() if model.startswith("bit_")]
DRIVER_INPUT = {nets[2]: nets[0] for nets, model, _ in CORE.values() if model == "driver_slice"}
BIAS = {nets[0]: values for nets, model, values in CORE.values() if model == "rhigh"}
TECH = wiring.read_interconnect()

ly = new_layout()


# One bit, with its series switch centred on x = 0 and that switch's active area starting at y = 0.
#
# The line runs west to east over the series switch, and the bit hangs south of it: the T arms
# under the switch's legs, the shunt arm down the middle with the shunt switch at its foot over
# its ground pad, and the correction branch to one side. The driver slice, the gate resistors and
# the gate contacts are on the other side, `side` (+1 east, -1 west).

def draw_bit(model, bias, side, driver, floor=None):
    cell = ly.create_cell(model)
    devices = {name: values for name, (nets, kind, values) in read_leaf(model).items()}
    ms, mp = devices["XMs"], devices["XMp"]
    caps_side = -side

    # series switch, its buses on Metal1 to Metal5 and its halves of the line on TopMetal1
    ms_rows = through_switch(cell, ms, side, BUS, LINE_GAP)
    columns, gate, y_in, y_out = ms_rows["columns"], ms_rows["gate"], ms_rows["y_in"], ms_rows["y_out"]
    x_centre, (leg_in, leg_out) = ms_rows["x_centre"], ms_rows["legs"]
    (gap_west, gap_east), tm_in, tm_out = ms_rows["gap"], ms_rows["tm_in"], ms_rows["tm_out"]

    # T arms under the legs, pushed apart where a short switch would put them on the shunt arm
    r1, r2, rsh = devices["XR1"], devices["XR2"], devices["XRsh"]
    if min(r1["w"], r2["w"]) < 1.3:
        raise ValueError(model + ": T arms narrower than the leg's via stack")
    x_arm_1 = snap(min(leg_in - 0.75, x_centre - rsh["w"] / 2 - 1.2 - r1["w"]))
    x_arm_2 = snap(max(leg_out + 0.75 - r2["w"], x_centre + rsh["w"] / 2 + 1.2))
    arm_1, arm_2 = rsil(ly, r1), rsil(ly, r2)
    y_arm = snap(y_out - BUS / 2 - 1.0 - resistor_ends(arm_1)[1].top)
    trans_1, trans_2 = place(cell, arm_1, x_arm_1, y_arm), place(cell, arm_2, x_arm_2, y_arm)
    south_1, north_1 = resistor_ends(arm_1, trans_1)
    south_2, north_2 = resistor_ends(arm_2, trans_2)

    # What the bit's own ground must cover: the line's legs and every part that carries RF. Gate
    # resistors, gate lines and the slice may reach under the gap to the next bit.
    rf = pya.DBox(leg_in - 0.4, y_out, leg_out + 0.4, y_in) + trans_1 * arm_1.dbbox() + trans_2 * arm_2.dbbox()
    for leg, north, y_bus in ((leg_in, north_1, y_in), (leg_out, north_2, y_out)):
        stack(cell, "Metal1", "Metal3", leg, north.center().y, columns=3, rows=1)
        rect(cell, "Metal3", leg - 0.4, north.center().y - 0.1, leg + 0.4, y_bus + BUS / 2)

    # gate resistor of the series switch, beyond the arm on the slice side
    if side > 0:
        x_rgs = snap(max(leg_out + 1.6, x_arm_2 + extent(arm_2, "GatPoly").width() + 1.6))
    else:
        x_rgs = snap(min(leg_in - 1.6, x_arm_1 - 1.6))
    ser_south, _ = gate_resistor(cell, devices["XRgs"], x_rgs, gate[1] - 0.7, *gate)

    # centre node and shunt arm
    y_mid = snap(south_1.center().y)
    bus(cell, "Metal2", "Metal3", south_1.left - 0.02, y_mid - 0.5, south_2.right + 0.02, y_mid + 0.5)
    shunt = rsil(ly, rsh)
    y_shunt = y_mid - resistor_ends(shunt)[1].center().y
    shunt_trans = place(cell, shunt, x_centre - rsh["w"] / 2, y_shunt)
    sh_south, sh_north = resistor_ends(shunt, shunt_trans)
    rf += shunt_trans * shunt.dbbox()
    for end in (south_1, south_2, sh_north):
        cut_array(cell, "Via1", end.left + 0.05, end.bottom + 0.035, end.right - 0.05, end.top - 0.035)

    # shunt switch over its ground pad, which is stacked straight up to the bit's TopMetal2 ground
    p_finger = extent(nmos(ly, mp), "Activ").height()
    y_mp = snap(sh_south.bottom - 0.8 - p_finger)
    y_sh_bus = y_mp + p_finger + 0.25
    y_pad = snap(y_mp - 0.18 - BAR - 0.2)
    p_columns, p_gate = switch(cell, mp, x_centre, y_mp, y_sh_bus, y_pad, side)
    drains = p_columns[1::2]
    rect(cell, "Metal1", min(drains[0].left, sh_south.left), y_sh_bus,
         max(drains[-1].right, sh_south.right), y_sh_bus + 0.5)
    rect(cell, "Metal1", sh_south.left, y_sh_bus + 0.5, sh_south.right, sh_south.bottom)
    half_pad = max(PAD[0], p_columns[-1].right - p_columns[0].left) / 2
    pad_box = pya.DBox(snap(x_centre - half_pad), snap(y_pad - PAD[1]), snap(x_centre + half_pad), y_pad)
    pad_stack = ground_pad(cell, pad_box.left, pad_box.bottom, pad_box.right, pad_box.top)
    rf += pad_box
    source_columns = wiring.Bar(("Metal1",), snap(y_mp - y_pad), snap(p_columns[-1].right - p_columns[0].left))
    pad_side = pad_box.right if side > 0 else pad_box.left
    x_rgp = snap(pad_side + side * 1.2)
    shu_south, shu_body = gate_resistor(cell, devices["XRgp"], x_rgp, p_gate[1] + 0.4, *p_gate, up=True)
    chain_bottom = pad_box.bottom - 0.3
    centre_side = max(abs(shu_body.left - x_centre), abs(shu_body.right - x_centre)) + 0.8
    if floor is None:
        return cell, {"chain_bottom": chain_bottom}

    # Driver slice: under the shunt chain where the core leaves room below it, else beside the
    # shunt switch on the slice side, on the floor either way.
    width, height = driver["width"], driver["height"]
    deep = chain_bottom - 1.5 - height < floor
    slice_y = snap(floor)
    slice_top = slice_y + height

    # Correction branch. Cb sits over the shunt arm right above sh; the capacitors may lie over
    # resistor bodies, whose coupling to x is well under a femtofarad, but never over a gate line.
    ca, cb, rs = devices["XCa"], devices["XCb"], devices["XRs"]
    drains_reach = max(abs(column.right - x_centre) for column in p_columns)
    x_sh_stack = snap(x_centre + caps_side * (max(drains_reach, sh_south.width() / 2) + 0.3 + 0.85))
    y_sh_stack = snap(max(y_sh_bus - 1.2, y_pad + 1.7 + 0.85))
    rect(cell, "Metal1", x_centre, y_sh_bus, x_sh_stack, y_sh_bus + 0.5)
    rect(cell, "Metal1", x_sh_stack - 0.85, y_sh_stack, x_sh_stack + 0.85, y_sh_bus + 0.5)
    bus(cell, "Metal1", "TopMetal1", x_sh_stack - 0.85, y_sh_stack - 0.85, x_sh_stack + 0.85, y_sh_stack + 0.85)
    tm1_ceiling = tm_out.bottom - 1.64

    reach = abs(x_rgs - x_centre) - 1.2 - 0.6
    if deep:
        reach = min(reach, centre_side - 1.2)
    cb_inner = min(cb["w"] / 2, reach, cb["w"] - abs(x_sh_stack - x_centre) - 1.2)
    cb_west = x_centre + side * cb_inner - (cb["w"] if side > 0 else 0)
    cb_mim, cb_plate = capacitor(cell, cb, cb_west, snap(y_sh_stack + 0.85 + 0.9))
    rect(cell, "TopMetal1", x_sh_stack - 0.85, y_sh_stack, x_sh_stack + 0.85, cb_plate.bottom + 0.3)
    if cb_plate.top > tm1_ceiling:
        raise ValueError(model + ": Cb reaches the line's TopMetal1")
    ca_child = cmim(ly, ca)
    ca_inset = extent(ca_child, "TopMetal1").bottom - extent(ca_child, "MIM").bottom
    ca_height = extent(ca_child, "TopMetal1").top - extent(ca_child, "MIM").bottom
    ca_above = snap(max(cb_mim.top + 0.6, cb_plate.top + 1.64 - ca_inset))
    cb_outer = cb_mim.right if caps_side > 0 else cb_mim.left
    x_metal = [(cb_mim.left - 0.6, cb_mim.bottom - 0.6, cb_mim.right + 0.6, cb_mim.top + 0.6)]

    y_ca_stack = snap(min(y_mid, tm_out.bottom - 2.52))
    if not deep and ca_above + ca_height <= tm1_ceiling:
        # Ca above Cb, tied to the centre node by a stack beside it
        ca_mim, ca_plate = capacitor(cell, ca, x_centre - ca["w"] / 2, ca_above)
        x_ca_stack = snap(x_centre + caps_side * (ca["w"] / 2 + 0.6 + 0.3 + 0.85))
        y_ca = snap(ca_mim.center().y)
        rf += bus_box(cell, "Metal3", "TopMetal1", x_ca_stack - 0.85, y_ca - 0.85, x_ca_stack + 0.85, y_ca + 0.85)
        rect(cell, "Metal3", x_ca_stack - 0.35, y_mid, x_ca_stack + 0.35, y_ca)
        rect(cell, "TopMetal1", x_ca_stack, y_ca - 0.85, ca_plate.center().x, y_ca + 0.85)
        rect(cell, "Metal5", ca_mim.left - 0.6, cb_mim.top, ca_mim.right + 0.6, ca_mim.bottom)
    else:
        if deep:
            # Ca under the centre node, with an x strip down to Cb
            ca_west = x_centre - ca["w"] / 2
        else:
            # Ca beside Cb, on the caps side
            ca_west = cb_outer + caps_side * 1.8 - (0 if caps_side > 0 else ca["w"])
        ca_mim, ca_plate = capacitor(cell, ca, ca_west, min(y_ca_stack - 1.9, tm1_ceiling) - ca["l"])
        x_ca = snap(ca_mim.center().x)
        near = south_2 if caps_side > 0 else south_1
        if abs(x_ca - x_centre) + 0.35 > abs(near.center().x - x_centre):
            rect(cell, "Metal3", near.center().x, y_mid - 0.5, x_ca + caps_side * 0.35, y_mid + 0.5)
        rect(cell, "Metal3", x_ca - 0.35, y_ca_stack, x_ca + 0.35, y_mid)
        rf += bus_box(cell, "Metal3", "TopMetal1", x_ca - 0.85, y_ca_stack - 0.85, x_ca + 0.85, y_ca_stack + 0.85)
        rect(cell, "TopMetal1", x_ca - 0.85, ca_plate.top - 0.3, x_ca + 0.85, y_ca_stack)
        if deep:
            x_strip = snap(x_centre + caps_side * ca["w"] / 2)
            rect(cell, "Metal5", x_strip - 0.5, cb_mim.top + 0.6, x_strip + 0.5, ca_mim.bottom - 0.6)
            x_metal.append((x_strip - 0.5, cb_mim.top, x_strip + 0.5, ca_mim.bottom))
        else:
            gap = sorted((cb_outer, ca_mim.left if caps_side > 0 else ca_mim.right))
            rect(cell, "Metal5", gap[0], max(cb_mim.bottom, ca_mim.bottom) - 0.6, gap[1],
                 min(cb_mim.top, ca_mim.top) + 0.6)
    x_metal.append((ca_mim.left - 0.6, ca_mim.bottom - 0.6, ca_mim.right + 0.6, ca_mim.top + 0.6))
    for box in x_metal:
        rf += pya.DBox(*box)
    rf += pya.DBox(x_sh_stack - 0.85, y_sh_stack - 0.85, x_sh_stack + 0.85, y_sh_stack + 0.85)

    # Rs: in a lane just past the sh stack with its pad below Cb, or past the plates, or else
    # flat along the south edge under a tail of the bit's ground, its far end to the east.
    rs_cell = rsil(ly, rs)
    rs_south, rs_north = resistor_ends(rs_cell)
    rs_length = rs_north.top - rs_south.bottom
    x_top = min(max(box[3] for box in x_metal) - 0.5, y_mid - 0.5 - 1.2)
    plates_outer = max(ca_mim.right, cb_mim.right) + 0.6 if caps_side > 0 else min(ca_mim.left, cb_mim.left) - 0.6
    lanes = [
        (snap(x_sh_stack + caps_side * (0.85 + 1.7 + TAP_PAD / 2)), cb_plate.bottom - 1.7 - 0.5),
        (snap(plates_outer + caps_side * 1.0), x_top),
    ]
    x_rs = None
    for lane_x, pad_ceiling in lanes:
        lane_top = snap(min(x_top, pad_ceiling + rs_length))
        if lane_top - rs_length - TAP_PAD - 0.3 >= floor:
            x_rs, y_top = lane_x, lane_top
            break
    if x_rs is not None:
        rs_trans = place(cell, rs_cell, x_rs - rs_south.center().x, y_top - rs_north.top)
        rs_head_south, rs_head_north = resistor_ends(rs_cell, rs_trans)
        rf += rs_trans * rs_cell.dbbox()
        y_head = snap(rs_head_north.center().y)
        stack(cell, "Metal1", "Metal5", x_rs, y_head)
        target = min(x_metal, key=lambda box: max(box[1] - y_head, y_head - box[3], 0))
        x_to = min(max(x_rs, target[0] + 0.3), target[2] - 0.3)
        y_to = min(max(y_head, target[1] + 0.3), target[3] - 0.3)
        rect(cell, "Metal5", min(x_rs, x_to) - 0.4, y_head - 0.31, max(x_rs, x_to) + 0.4, y_head + 0.31)
        rect(cell, "Metal5", x_to - 0.4, y_head, x_to + 0.4, y_to)
        ground_end = rs_head_south
        end_box = (x_rs - TAP_PAD / 2, ground_end.top - TAP_PAD, x_rs + TAP_PAD / 2, ground_end.top)
        ground_pad(cell, *end_box)
        rf += pya.DBox(*end_box)
        lane_x = x_rs
    else:
        if caps_side > 0:
            raise ValueError(model + ": Rs is longer than the core is deep, and only a west branch can lie flat")
        lane_x = None

    # A slice under the chain is too far from the shunt switch to tie its substrate, so a tap
    # goes beside the switch's gate resistor; the core runs it to the vss strap in the gap.
    tap = None
    if not deep:
        x_tap = snap(x_rgp + side * 1.05 - (0 if side > 0 else 1.0))
        tap = ptap(cell, x_tap, x_tap + 1.0, snap(y_mp), height=3.0)

    # the slice's edge towards the caps side stays clear of Rs and its pad
    if deep:
        inner = x_centre + side * centre_side
    else:
        inner = x_centre + caps_side * max(half_pad, abs(lanes[0][0] - x_centre) - TAP_PAD / 2 - 0.8)
    slice_x = snap(inner if side > 0 else inner - width)

    # Under the chain the shu line drops past the slice's ser port, so the two keep apart.
    while not deep and abs(slice_x + driver["ser"].center().x - x_rgp) < 0.8:
        slice_x = snap(slice_x + side * 0.4)

    # gate lines: each drops on Metal2 and jogs on Metal3 into its slice port
    def control(south, port, track):
        x, y = south.center().x, south.center().y
        via(cell, "Via1", x, y)
        x_port = slice_x + driver[port].center().x
        rect(cell, "Metal2", x - 0.2, min(y, track) - 0.2, x + 0.2, max(y + 0.145, track + 0.2))
        rect(cell, "Metal3", min(x, x_port) - 0.2, track - 0.2, max(x, x_port) + 0.2, track + 0.2)
        rect(cell, "Metal2", x_port - 0.2, slice_top - 0.4, x_port + 0.2, track + 0.2)
        via(cell, "Via2", x, track)
        via(cell, "Via2", x_port, track)

    control(ser_south, "ser", snap(slice_top + 1.7))
    control(shu_south, "shu", snap(slice_top + 0.9))

    # bias resistor sites above the input and output legs; the core places the resistors
    b_south, b_north = resistor_ends(rhigh(ly, bias))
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

    content = cell.dbbox() + pya.DBox(slice_x, slice_y, slice_x + width, slice_top)
    flat = None
    if lane_x is None:
        flat = (rs_cell, snap(cb_mim.left + 0.5), cb_mim.bottom)
        end_box = (0, 0, 0, 0)
    return cell, {
        "line": (tm_out.bottom, tm_in.top), "line_x": (leg_in - 0.4, leg_out + 0.4), "gap": (gap_west, gap_east),
        "sites": sites, "north": y_north, "x": (content.left, content.right), "rf_x": (rf.left, rf.right),
        "slice": (slice_x, slice_y), "pad": pad_box, "pad_stack": pad_stack, "source_columns": source_columns,
        "end": pya.DBox(*end_box), "tail": flat, "chain_bottom": chain_bottom,
        "tap": tap, "columns": (columns[0].left, columns[-1].right),
    }


# The core: bits west to east on one RF line, each with its ground island south of the line

def draw_core(name):
    core = ly.create_cell(name)
    slice_cell, driver = load_driver_slice(ly)

    # The slices pair up at the first and third coil, where the supply straps come down.
    sides = [+1, -1, +1, -1]

    # First pass for the depth of each bit's shunt chain, second pass at the common floor.
    depths = []
    for (nets, model), side in zip(BITS, sides):
        cell, ports = draw_bit(model, BIAS[nets[0]], side, driver)
        depths.append(ports["chain_bottom"] - sum(draw_line_band(model)) / 2)
        ly.delete_cell(cell.cell_index())
    floor = snap(min(depths) - 0.5)
    core_bottom = snap(floor - TAIL)
    tail_y = snap(core_bottom + TAIL / 2)

    bits = []
    for (nets, model), side in zip(BITS, sides):
        band = draw_line_band(model)
        dy = snap(-sum(band) / 2)
        cell, ports = draw_bit(model, BIAS[nets[0]], side, driver, floor - dy)
        bits.append([nets, model, side, cell, ports, dy])

    line_low = min(ports["line"][0] + dy for nets, model, side, cell, ports, dy in bits)
    line_high = max(ports["line"][1] + dy for nets, model, side, cell, ports, dy in bits)
    north_edge = snap(line_high + SLOT + NORTH)

    # Columns. Neighbouring islands keep ISLAND_GAP apart around each bit's RF parts, and the gap
    # is centred on the break in the line. Gate resistors, gate lines and slices may reach under
    # the gap, but keep clear of the vss strap down its middle where there is one.
    boundaries, previous = [], None
    for index, entry in enumerate(bits):
        nets, model, side, cell, ports, dy = entry
        (west, east), (rf_west, rf_east) = ports["x"], ports["rf_x"]
        line_west, line_east = ports["line_x"]
        if previous is None:
            dx = MARGIN - min(west, rf_west)
        else:
            keep = STRAP / 2 + STRAP_CLEAR if index - 1 in STRAP_GAPS else CONTENT_GAP / 2
            x_break = snap(max(previous[0] + ISLAND_GAP / 2 + MARGIN, previous[1] + keep,
                               previous[2] + BREAK / 2 + LEG_CLEAR))
            dx = max(x_break + ISLAND_GAP / 2 + MARGIN - rf_west, x_break + keep - west,
                     x_break + BREAK / 2 + LEG_CLEAR - line_west)
            boundaries.append(x_break)
        dx = snap(dx)
        previous = (dx + rf_east, dx + east, dx + line_east)
        entry.append(dx)
    west_edge = 0.0
    east_edge = snap(max(previous[:2]) + MARGIN)

    # A correction resistor too long for the core's depth lies flat in the row under the
    # floor, reaching as far west as it must for its ground end to stay inside the core.
    for nets, model, side, cell, ports, dy, dx in bits:
        if ports["tail"] is not None:
            rs_cell, x_up, plate_bottom = ports["tail"]
            span = rs_cell.dbbox().height() + TAP_PAD
            x_start = snap(min(x_up + dx - 1.0, east_edge - 1.0 - span))
            end, ports["head"] = draw_flat(core, rs_cell, x_start, tail_y, x_up + dx, plate_bottom + dy)
            east_edge = max(east_edge, snap(end.right + 1.0))
            ports["end"] = end.moved(pya.DVector(-dx, -dy))
    starts = [west_edge] + boundaries
    boundaries = boundaries + [east_edge]

    # bits and their bias resistors
    for nets, model, side, cell, ports, dy, dx in bits:
        place(core, cell, dx, dy)
        for (x, y), node in zip(ports["sites"], nets[:2]):
            place(core, rhigh(ly, BIAS[node]), x + dx, y + dy)

    # RF line on TopMetal2, broken over every series switch and at every coil, with the vss
    # ground north of it between the coil stubs, stacked onto a Metal1 strip that ties the series
    # switches' bodies
    spans, sections, stubs = [], [], []
    for index, (nets, model, side, cell, ports, dy, dx) in enumerate(bits):
        first, last = index == 0, index == len(bits) - 1
        line_west = west_edge if first else starts[index] + BREAK / 2
        line_east = east_edge if last else boundaries[index] - BREAK / 2
        gap_west, gap_east = ports["gap"][0] + dx, ports["gap"][1] + dx
        spans += [(line_west, gap_west), (gap_east, line_east)]
        sections.append((nets[0], nets[1], line_west, gap_west, gap_east, line_east))
        if not first:
            stubs.append((nets[0], line_west))
        if not last:
            stubs.append((nets[1], line_east - STUB))
    ends = ((bits[0][0][0], west_edge), (bits[-1][0][1], east_edge))
    pieces = line(core, spans, line_low, line_high, stubs, STUB, SLOT, north_edge, ends)
    strip = (min(ports["north"] + dy for nets, model, side, cell, ports, dy, dx in bits),
             max(ports["north"] + dy for nets, model, side, cell, ports, dy, dx in bits) + 1.0)
    for x0, x1 in pieces:
        for x in (x0 + 2.0, x1 - 2.0):
            bus(core, "Metal1", "TopMetal2", x - 1.0, strip[0], x + 1.0, strip[1] + 1.0)
    rect(core, "Metal1", west_edge, strip[0], east_edge, strip[1])
    for nets, model, side, cell, ports, dy, dx in bits:
        tie_west, tie_east = ports["columns"][0] + dx + 1.0, ports["columns"][1] + dx - 1.0
        ptap(core, tie_west, tie_east, strip[0] + 0.25)

    # driver slices
    slice_boxes = []
    for nets, model, side, cell, ports, dy, dx in bits:
        x, y = ports["slice"][0] + dx, ports["slice"][1] + dy
        place(core, slice_cell, x, y)
        slice_boxes.append((x, y, side, nets))

    # vss straps down the middle of the first and third coil's gap, from the strip under the
    # north ground to the substrate taps and the slices on either side
    for index, (nets, model, side, cell, ports, dy, dx) in enumerate(bits):
        if ports["tap"] is not None:
            tap = ports["tap"].moved(pya.DVector(dx, dy))
            x_vss = boundaries[index] if side > 0 else starts[index]
            y = tap.center().y
            rect(core, "Metal1", tap.left if side > 0 else x_vss - STRAP / 2, y - 0.5,
                 x_vss + STRAP / 2 if side > 0 else tap.right, y + 0.5)
            bus(core, "Metal1", "Metal4", x_vss - STRAP / 2, y - 0.5, x_vss + STRAP / 2, y + 0.5)
    for gap_index in STRAP_GAPS:
        x_vss = boundaries[gap_index]
        pair = slice_boxes[gap_index:gap_index + 2]
        low = min(y + driver["vss"].bottom for x, y, side, nets in pair)
        rect(core, "Metal4", x_vss - STRAP / 2, low, x_vss + STRAP / 2, strip[1])
        y = (strip[0] + strip[1]) / 2
        bus(core, "Metal1", "Metal4", x_vss - STRAP / 2, y - 0.5, x_vss + STRAP / 2, y + 0.5)
        for x, y, side, nets in pair:
            rail = driver["vss"].moved(pya.DVector(x, y))
            near = x + (driver["width"] if side > 0 else 0)
            rect(core, "Metal1", near - side * 0.5, rail.bottom, x_vss + side * 0.6, rail.top)
            bus(core, "Metal1", "Metal4", x_vss - STRAP / 2, rail.bottom, x_vss + STRAP / 2, rail.top)

    # pd on Metal3 and vdd on Metal4 along the row under the slices, each slice dropping onto
    # them on Metal2, with their pins on the south edge beside the first strap
    y_pd, y_vdd = snap(floor - 0.5), snap(core_bottom + 0.5)
    pd_pin_x, vdd_pin_x = snap(boundaries[0] + 1.0), snap(boundaries[0] - 1.0)
    drops = [pd_pin_x, vdd_pin_x]
    for x, y, side, nets in slice_boxes:
        pd_x, vdd_x = x + driver["pd"].center().x, x + driver["vdd"].center().x
        rect(core, "Metal2", pd_x - 0.35, y_pd - 0.35, pd_x + 0.35, y + driver["pd"].top)
        via_up(core, "Metal2", "Metal3", pd_x, y_pd)
        rect(core, "Metal2", vdd_x - 0.35, y_vdd - 0.35, vdd_x + 0.35, y + driver["vdd"].top)
        via_up(core, "Metal2", "Metal4", vdd_x, y_vdd)
        drops += [pd_x, vdd_x, x + driver["d"].center().x]
    supply_rails(core, drops, y_pd, y_vdd, pd_pin_x, vdd_pin_x, core_bottom)

    # control inputs straight down to the south edge
    control_pins = [pd_pin_x, vdd_pin_x]
    for x, y, side, nets in slice_boxes:
        d_x = x + driver["d"].center().x
        pin(core, "Metal2", rect(core, "Metal2", d_x - 0.35, core_bottom, d_x + 0.35, y + driver["d"].top),
            DRIVER_INPUT[nets[2]])
        control_pins.append(d_x)

    # The drops and the two rails share the tail row with a flat correction resistor, so they
    # must keep clear of its stacks.
    for nets, model, side, cell, ports, dy, dx in bits:
        if ports["tail"] is not None:
            end = ports["end"].moved(pya.DVector(dx, dy))
            if end.left - 0.5 < max(drops) + 0.35 and end.right + 0.5 > min(drops) - 0.35:
                raise ValueError(model + ": the pd and vdd rails run into the flat correction resistor's ground pad")
            for x in drops:
                for x0, x1 in ((end.left, end.right), ports["head"]):
                    if x0 - 0.8 < x < x1 + 0.8:
                        raise ValueError("a Metal2 drop at x = %.2f meets the flat correction resistor's stacks" % x)

    # Ground islands, one per bit, from the line's slot to the core's edges. The last bit's
    # island stops above a tail that another bit lays along the south edge.
    islands, tails = [], []
    for index, (nets, model, side, cell, ports, dy, dx) in enumerate(bits):
        if ports["tail"] is not None:
            tails.append((index, starts[index] + (0 if index == 0 else ISLAND_GAP / 2),
                          snap(ports["end"].right + dx + 0.5)))
    for index, (nets, model, side, cell, ports, dy, dx) in enumerate(bits):
        x0 = west_edge if index == 0 else starts[index] + ISLAND_GAP / 2
        x1 = east_edge if index == len(bits) - 1 else boundaries[index] - ISLAND_GAP / 2
        y1 = line_low - SLOT
        y0 = core_bottom
        for owner, t0, t1 in tails:
            if owner != index and t0 < x1 and t1 > x0:
                y0 = core_bottom + TAIL + 2.0
        boxes = [pya.DBox(x0, y0, x1, y1)]
        for owner, t0, t1 in tails:
            if owner == index:
                boxes.append(pya.DBox(t0, core_bottom, t1, core_bottom + TAIL))
        islands.append((nets[4], boxes))

    report = []
    for (net, boxes), (nets, model, side, cell, ports, dy, dx) in zip(islands, bits):
        region = pya.Region()
        for box in boxes:
            region.insert(box.to_itype(ly.dbu))
        region.merge()
        main = boxes[0]

        # the shortest way from the shunt switch's pad to an edge the island reaches
        pad = ports["pad"].moved(pya.DVector(dx, dy))
        choices = []
        if abs(main.bottom - core_bottom) < 1e-6:
            choices.append(("south", pad.bottom - core_bottom, main.width(), pad.width()))
        if abs(main.left - west_edge) < 1e-6:
            choices.append(("west", pad.left - west_edge, main.height(), pad.height()))
        if abs(main.right - east_edge) < 1e-6:
            choices.append(("east", east_edge - pad.right, main.height(), pad.height()))
        # The current spreads from the pad at about 45 degrees, so the bar widens by its length.
        edge, length, across, footprint = min(choices, key=lambda choice: choice[1])
        spread = min(across, footprint + length)
        path = wiring.GroundPath(model, net, (
            ports["source_columns"], ports["pad_stack"],
            wiring.Bar(("TopMetal2",), snap(length), snap(spread))))
        report.append(path)

        # island metal with openings where it is wider than 30 um both ways, kept off the pads
        keep = [pad.enlarged(3.0, 3.0), ports["end"].moved(pya.DVector(dx, dy)).enlarged(3.0, 3.0)]
        if edge == "south":
            keep.append(pya.DBox(pad.left - 2.0, core_bottom, pad.right + 2.0, pad.bottom))
        elif edge == "west":
            keep.append(pya.DBox(west_edge, pad.bottom - 2.0, pad.left, pad.top + 2.0))
        else:
            keep.append(pya.DBox(pad.right, pad.bottom - 2.0, east_edge, pad.top + 2.0))
        for box in boxes:
            for hole in openings_for(box, keep):
                region -= pya.Region(hole.to_itype(ly.dbu))
        if too_wide(region, ly):
            raise ValueError(net + ": the ground island is still wider than 30 um both ways somewhere")
        core.shapes(layer(ly, "TopMetal2")).insert(region)

        # pins where the island meets the core's edges, kept clear of the control pins
        south = pya.Region()
        for box in boxes:
            if abs(box.bottom - core_bottom) < 1e-6:
                south.insert(pya.DBox(box.left, core_bottom, box.right, core_bottom + 2.0).to_itype(ly.dbu))
        for edge_box in south.merged().each():
            span = edge_box.bbox().to_dtype(ly.dbu)
            for x0, x1 in clear_spans(span.left, span.right, control_pins):
                pin(core, "TopMetal2", pya.DBox(x0, core_bottom, x1, core_bottom + 2.0), net)
        for box in boxes:
            if abs(box.left - west_edge) < 1e-6:
                pin(core, "TopMetal2", pya.DBox(west_edge, box.bottom, west_edge + 2.0, box.top), net)
            if abs(box.right - east_edge) < 1e-6:
                pin(core, "TopMetal2", pya.DBox(east_edge - 2.0, box.bottom, east_edge, box.top), net)

    outline = (west_edge, core_bottom, east_edge, north_edge)
    report_wiring(sections, stubs, line_high - line_low, north_edge - line_high, outline, report,
                 min(NORTH, min(main.height() for net, (main, *rest) in islands)))
    return core


def draw_flat(core, rs_cell, x_start, y_row, x_up, plate_bottom):
    """A correction resistor laid flat eastward from x_start, its x end strapped up to Cb on
    Metal5 at x_up and its ground end on a pad. Returns the pad and the x span of the stack at
    the x end."""
    frame = rs_cell.dbbox()
    trans = place(core, rs_cell, x_start - frame.bottom, y_row + (frame.left + frame.right) / 2, 270)
    head_west, head_east = resistor_ends(rs_cell, trans)
    x_head = snap(head_west.center().x)
    y_head = snap(head_west.center().y)
    stack(core, "Metal1", "Metal5", x_head, y_head)
    rect(core, "Metal5", x_head - 0.4, y_head - 0.4, x_up + 0.4, y_head + 0.4)
    rect(core, "Metal5", x_up - 0.4, y_head, x_up + 0.4, plate_bottom)
    pad = (head_east.left - 0.1, y_head - TAP_PAD / 2, head_east.left - 0.1 + TAP_PAD, y_head + TAP_PAD / 2)
    ground_pad(core, *pad)
    return pya.DBox(*pad), (x_head - 0.5, x_head + 0.5)


def draw_line_band(model):
    """The y extent of a bit's line band in its own coordinates, from its series switch alone."""
    devices = {name: values for name, (nets, kind, values) in read_leaf(model).items()}
    y_in, y_out = switch_rows(ly, devices["XMs"], BUS)
    return (y_out - 0.82, y_in + 0.82)




def report_wiring(sections, stubs, width, stub_length, outline, paths, ground):
    """Drawn TopMetal2 between the coil ports and each bit's ground path, with their estimates."""
    lines = ["RF line on TopMetal2, %.2f um wide" % width,
             "%-10s %8s %8s %8s %8s" % ("section", "in", "gap", "out", "total")]
    for node_in, node_out, x0, gap_west, gap_east, x1 in sections:
        lines.append("%-10s %8.2f %8.2f %8.2f %8.2f um" % (
            node_in + "-" + node_out, gap_west - x0, gap_east - gap_west, x1 - gap_east, x1 - x0))
    for node, x0 in stubs:
        lines.append("stub %-5s %.2f um long, %.2f um wide, at x = %.2f um" % (node, stub_length, STUB, x0))
    west, south, east, north = outline
    lines.append("core %.2f x %.2f um, %.0f um2" % (east - west, north - south, (east - west) * (north - south)))
    print("\n".join(lines))

    stub = (stub_length, STUB)
    wires = [("Lwire0", ("w0", "rfi"), sections[0][3] - sections[0][2], None)]
    for index, name in enumerate(["1", "2", "3"]):
        before, after = sections[index], sections[index + 1]
        wires.append(("Lwire%sa" % name, (before[1], "w%sa" % name), before[5] - before[4], stub))
        wires.append(("Lwire%sb" % name, ("w%sb" % name, after[0]), after[3] - after[2], stub))
    wires.append(("Lwire4", ("rfo", "w4"), sections[-1][5] - sections[-1][4], None))
    print("\n".join(write_report(REPORT, width, SLOT, ground, wires, paths, TECH)))


save(ly, draw_core(TOP), OUT)
