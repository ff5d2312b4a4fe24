# Layout of one driver slice (NOR2, release delay, NAND2, ser and shu drivers) from the SG13_dev PCells.

import importlib.util
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
NETLIST = os.path.join(ROOT, "build", "netlists", "driver_slice.spice")
GDS = os.path.join(ROOT, "build", "gds", "driver_slice.gds")

_spec = importlib.util.spec_from_file_location("netlist", os.path.join(HERE, "netlist.py"))
netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(netlist)

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)

MARGIN = 0.45
RAIL = 1.2
RAIL_CLEAR = 0.6     # rail to the active of the row beside it
BAR = 0.4
BAR_GAP = 0.3        # device to its drain bar
GATE_GAP = 0.55      # drain bar to the middle of the gate row
DEVICE_GAP = 0.5
WIRE = 0.4           # Metal2 and Metal3 inside the slice
M2_WIDTH = 0.7       # ports
PIN_LENGTH = 1.0
TRANSISTORS = ("MP1", "MP2", "MP3", "MP4", "MP5", "MP6", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MC")


def read_sizes(path=NETLIST):
    """PCell parameters of the transistors (w, l, ng) and of Rd (w, l), by name (MP1 for XMP1)."""
    sizes = {}
    for name, (nets, model, values) in netlist.read_subckt(path, "driver_slice").items():
        size = {"w": netlist.um(values["w"]), "l": netlist.um(values["l"])}
        if model == "rhigh":
            size["b"] = "0"
        else:
            size["ng"] = str(int(values["ng"]))
        sizes[name[1:].upper()] = size
    missing = (set(TRANSISTORS) | {"RD"}) - set(sizes)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))} in driver_slice")
    return sizes


def _boxes(cell, layer, layout):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = set()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_box() or shapes.shape().is_polygon():
            found.add(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


class Device:
    def __init__(self, layout, kind, size):
        self.layout = layout
        self.pcell = layout.create_cell(kind, "SG13_dev", dict(size))
        self.activ = pya.DBox()
        for box in _boxes(self.pcell, ACTIV, layout):
            self.activ += box
        self.strips = [box for box in _boxes(self.pcell, METAL1, layout) if box.height() >= self.activ.height() - 1e-6]
        self.fingers = [box for box in _boxes(self.pcell, GATPOLY, layout) if box.height() > self.activ.height()]

    def place(self, cell, x, y):
        """Places the device with its active area's lower left corner at (x, y)."""
        shift = pya.DVector(x, y) - (self.activ.p1 - pya.DPoint())
        cell.insert(pya.DCellInstArray(self.pcell.cell_index(), pya.DTrans(shift)))
        self.activ = self.activ.moved(shift)
        self.strips = [box.moved(shift) for box in self.strips]
        self.fingers = [box.moved(shift) for box in self.fingers]

    def even(self):
        return self.strips[0::2]

    def odd(self):
        return self.strips[1::2]


class Resistor:
    """A vertical rhigh; its ends are the Metal1 of the south and north contacts."""

    def __init__(self, layout, size):
        self.pcell = layout.create_cell("rhigh", "SG13_dev", dict(size))
        self.outline = self.pcell.dbbox()
        ends = sorted(_boxes(self.pcell, METAL1, layout), key=lambda box: box.bottom)
        self.south, self.north = ends[0], ends[-1]

    def place(self, cell, x, y):
        """Places the resistor with its outline's lower left corner at (x, y)."""
        shift = pya.DVector(x, y) - (self.outline.p1 - pya.DPoint())
        cell.insert(pya.DCellInstArray(self.pcell.cell_index(), pya.DTrans(shift)))
        self.outline = self.outline.moved(shift)
        self.south, self.north = self.south.moved(shift), self.north.moved(shift)


def draw_driver_slice(layout, netlist=NETLIST):
    if layout.technology_name != "sg13g2":
        layout.technology_name = "sg13g2"
    sizes = read_sizes(netlist)
    cell = layout.create_cell("driver_slice")

    def shape(layer, box):
        cell.shapes(layout.layer(*layer)).insert(box)
        return box

    def via(bottom, top, x, y, **counts):
        stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top, **counts})
        cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return stack.dbbox().moved(pya.DVector(x, y))

    def cut(bottom, top, x, y):
        box = via(bottom, top, x, y, vn_columns=1, vn_rows=1)
        if bottom == "Metal1" and top == "Metal3":
            shape(METAL2, pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        return box

    def wire(layer, x0, y0, x1, y1, width=WIRE):
        """A straight run from (x0, y0) to (x1, y1), horizontal or vertical."""
        half = width / 2
        return shape(layer, pya.DBox(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    mp1, mp2, mp3, mp4, mp5, mp6 = (Device(layout, "pmos", sizes[name]) for name in TRANSISTORS[:6])
    mn1, mn2, mn3, mn4, mn5, mn6, mc = (Device(layout, "nmos", sizes[name]) for name in TRANSISTORS[6:])
    rd = Resistor(layout, sizes["RD"])

    # Two rows of logic share the middle vdd rail: the NOR2 and NAND2 below it and the ser and shu
    # drivers mirrored above it, with MC under the lower vss rail and Rd beside the drivers,
    # outside their well. nd runs down the west edge on Metal3, and the two vss rails are joined
    # on Metal3 down the east edge.

    # Columns of the lower row, west to east: nd, n, pd, d
    column_nd = MARGIN
    column_n = column_nd + max(mp4.activ.width(), mn4.activ.width()) + DEVICE_GAP
    n_x = column_n + max(mp3.activ.width(), mn3.activ.width()) + DEVICE_GAP
    column_pd = n_x + DEVICE_GAP
    column_d = column_pd + max(mp2.activ.width(), mn2.activ.width()) + 0.6
    lower_east = column_d + max(mp1.activ.width(), mn1.activ.width())

    # Columns of the upper row: Rd, then the ser driver (input y) and the shu driver (input ser)
    rd_x = MARGIN
    column_y = rd_x + rd.outline.width() + 0.75
    ser_x = column_y + max(mp5.activ.width(), mn5.activ.width()) + 0.6
    column_ser = ser_x + 0.6
    upper_east = column_ser + max(mp6.activ.width(), mn6.activ.width())

    vss_x = max(lower_east, upper_east) + 0.45
    cell_width = vss_x + 0.45

    # Rows, south to north
    mc_bar_top = 0.55
    mc_bottom = mc_bar_top + 0.18
    low_rail = mc_bottom + mc.activ.height() + RAIL_CLEAR
    x_bar_bottom = low_rail + RAIL + 0.25
    n_bottom = low_rail + RAIL + RAIL_CLEAR
    n_top = n_bottom + max(device.activ.height() for device in (mn1, mn2, mn3, mn4))
    n_top = max(n_top, x_bar_bottom + BAR + 0.25 + max(mn3.activ.height(), mn4.activ.height()))
    low_bar_bottom = n_top + BAR_GAP
    gate_a = low_bar_bottom + BAR + GATE_GAP
    high_bar_bottom = gate_a + GATE_GAP
    p_bottom = high_bar_bottom + BAR + BAR_GAP
    p_top = p_bottom + max(device.activ.height() for device in (mp1, mp2, mp3, mp4))
    n_bar_bottom = p_top + BAR_GAP
    vdd_bottom = n_bar_bottom + BAR + 0.5
    vdd_top = vdd_bottom + RAIL
    q_bottom = vdd_top + RAIL_CLEAR
    q_top = q_bottom + max(mp5.activ.height(), mp6.activ.height())
    ser_bar_bottom = q_top + BAR_GAP
    gate_b = ser_bar_bottom + BAR + GATE_GAP
    drain_bar_bottom = gate_b + GATE_GAP
    m_bottom = drain_bar_bottom + BAR + BAR_GAP
    m_top = m_bottom + max(mn5.activ.height(), mn6.activ.height())
    high_rail = m_top + RAIL_CLEAR
    cell_top = high_rail + RAIL + 0.2

    # devices
    mc.place(cell, MARGIN, mc_bottom)
    for device, x in ((mn4, column_nd), (mn3, column_n), (mn2, column_pd), (mn1, column_d)):
        device.place(cell, x, n_top - device.activ.height())
    for device, x in ((mp4, column_nd), (mp3, column_n), (mp2, column_pd), (mp1, column_d)):
        device.place(cell, x, p_bottom)
    mp5.place(cell, column_y, q_bottom)
    mn5.place(cell, column_y, m_bottom)
    mp6.place(cell, column_ser, q_bottom)
    mn6.place(cell, mp6.odd()[0].center().x - (mn6.strips[1].center().x - mn6.activ.left), m_bottom)

    # Rd with its south end just over the vdd rail. Its implant and EXTBlock keep 0.31 um from
    # any pSD, so the well and the vdd tie start east of it.
    rd.place(cell, rd_x, vdd_top + 0.35)
    if rd.outline.top > high_rail - 0.35:
        raise ValueError("driver_slice: Rd is taller than the upper row")

    # rails and ties
    low_rail_box = shape(METAL1, pya.DBox(0, low_rail, cell_width, low_rail + RAIL))
    vdd_rail_box = shape(METAL1, pya.DBox(0, vdd_bottom, cell_width, vdd_top))
    high_rail_box = shape(METAL1, pya.DBox(0, high_rail, cell_width, high_rail + RAIL))

    def tie(kind, x0, x1, rail):
        tie_cell = layout.create_cell(kind, "SG13_dev", {"w": f"{round(x1 - x0, 3)}u", "l": "1u"})
        activ = _boxes(tie_cell, ACTIV, layout)[0]
        offset = pya.DVector(x0 - activ.left, rail.center().y - activ.center().y)
        cell.insert(pya.DCellInstArray(tie_cell.cell_index(), pya.DTrans(offset)))

    well_west = rd.outline.right + 0.31
    tie("ptap1", MARGIN, cell_width - MARGIN, low_rail_box)
    tie("ptap1", MARGIN, cell_width - MARGIN, high_rail_box)
    tie("ntap1", MARGIN, cell_width - MARGIN, vdd_rail_box)

    # One well and one pSD box over both PMOS rows, because the PCells' own pSD leaves notches
    # under 0.31 um between devices. The lower row's well runs under Rd's column, which ends above it.
    lower = pya.DBox(MARGIN - 0.31, high_bar_bottom + 0.1, cell_width - MARGIN + 0.31, vdd_top + 0.25)
    upper = pya.DBox(well_west, vdd_bottom, cell_width - MARGIN + 0.31, q_top + 0.31)
    shape(NWELL, lower)
    shape(NWELL, upper)
    implant = pya.DBox()
    for device in (mp1, mp2, mp3, mp4):
        implant += device.activ.enlarged(0.18, 0.3)
    shape(PSD, implant)
    implant = pya.DBox()
    for device in (mp5, mp6):
        implant += device.activ.enlarged(0.18, 0.3)
    shape(PSD, implant)

    # Source and drain strips
    def extend(strips, y):
        for strip in strips:
            shape(METAL1, pya.DBox(strip.left, min(strip.bottom, y), strip.right, max(strip.top, y)))

    def bar(strips, bottom, x_end=None, width=M2_WIDTH):
        left = min([strip.left for strip in strips] + ([x_end - width / 2] if x_end is not None else []))
        right = max([strip.right for strip in strips] + ([x_end + width / 2] if x_end is not None else []))
        box = pya.DBox(left, bottom, right, bottom + BAR)
        extend(strips, box.center().y)
        return shape(METAL1, box)

    extend(mc.strips, low_rail + 0.1)
    extend(mn4.strips[:1] + mn2.strips[:1] + mn1.strips[:1], low_rail + RAIL - 0.1)
    extend(mp4.strips[:1] + mp3.strips[1:] + mp1.even(), vdd_bottom + 0.1)
    extend(mp5.even() + mp6.even(), vdd_top - 0.1)
    extend(mn5.even() + mn6.strips[:1], high_rail + 0.1)

    # m1, between the two pull-ups of the NOR
    bar(mp2.even() + mp1.odd(), high_bar_bottom)

    # x, between the two NAND pull-downs, under them
    bar([mn4.strips[1], mn3.strips[0]], x_bar_bottom)

    # y: NAND drains, up on Metal2 to the gate of the ser driver
    y_x = (mp4.activ.right + mp3.activ.left) / 2
    y_low = bar(mn3.strips[1:], low_bar_bottom, y_x, 0.3)
    y_high = bar([mp4.strips[1], mp3.strips[0]], high_bar_bottom, y_x, 0.3)
    shape(METAL1, pya.DBox(y_x - 0.15, y_low.bottom, y_x + 0.15, y_high.top))
    y_gate_x = mp5.fingers[0].center().x
    cut("Metal1", "Metal2", y_x, y_high.center().y)
    wire(METAL2, y_x, y_high.center().y, y_x, gate_b)
    wire(METAL2, y_x, gate_b, y_gate_x, gate_b)

    # n: NOR drains, on the low and high bars and a Metal2 riser at n_x, to the NAND's n input
    # and over the vdd rail to Rd's south end
    n_low = bar(mn2.strips[1:] + mn1.strips[1:], low_bar_bottom, n_x, WIRE)
    n_high = bar(mp2.odd(), n_bar_bottom, n_x, WIRE)
    shape(METAL1, pya.DBox(n_x - 0.2, n_low.bottom, n_x + 0.2, gate_a + 0.16))
    cut("Metal1", "Metal2", n_x, n_low.center().y)
    cut("Metal1", "Metal2", n_x, n_high.center().y)
    rd_south = rd.south.center()
    n_turn = rd_south.y
    wire(METAL2, n_x, n_low.center().y, n_x, n_turn)
    cut("Metal2", "Metal3", n_x, n_turn)
    wire(METAL3, n_x, n_turn, rd_south.x, n_turn)
    cut("Metal1", "Metal3", rd_south.x, n_turn)

    # ser: driver drains joined between the driver columns, which is also the shu driver's gate
    ser_high = bar(mp5.odd(), ser_bar_bottom, ser_x, WIRE)
    ser_low = bar(mn5.odd(), drain_bar_bottom, ser_x, WIRE)
    shape(METAL1, pya.DBox(ser_x - 0.2, ser_high.bottom, ser_x + 0.2, ser_low.top))

    # shu: MN6 sits under MP6 so that their drains line up on one strip
    shu_strip = mp6.odd()[0]
    shape(METAL1, pya.DBox(shu_strip.left, mp6.activ.bottom, shu_strip.right, mn6.activ.top))

    # Gate bars
    # Each PCell finger is its own poly strip, so the fingers of both devices on one input are
    # joined by a bar between the rows and contacted once there.
    def gate(fingers, x, y, contact=True):
        left = min([finger.left for finger in fingers] + [x - 0.15])
        right = max([finger.right for finger in fingers] + [x + 0.15])
        shape(GATPOLY, pya.DBox(left, y - 0.15, right, y + 0.15))
        for finger in fingers:
            if finger.bottom > y:
                shape(GATPOLY, pya.DBox(finger.left, y, finger.right, finger.bottom))
            elif finger.top < y:
                shape(GATPOLY, pya.DBox(finger.left, finger.top, finger.right, y))
        if contact:
            cut("GatPoly", "Metal1", x, y)
            shape(METAL1, pya.DBox(x - 0.16, y - 0.16, x + 0.16, y + 0.16))

    nd_gate_x = mn4.fingers[0].center().x
    pd_gate_x = (mn2.fingers[0].right + mp2.fingers[-1].left) / 2
    d_gate_x = (mn1.fingers[0].right + mp1.fingers[-1].left) / 2
    gate(mp4.fingers + mn4.fingers, nd_gate_x, gate_a)
    gate(mp3.fingers + mn3.fingers, n_x, gate_a)
    gate(mp2.fingers + mn2.fingers, pd_gate_x, gate_a)
    gate(mp1.fingers + mn1.fingers, d_gate_x, gate_a)
    gate(mp5.fingers + mn5.fingers, y_gate_x, gate_b)
    gate(mp6.fingers + mn6.fingers, ser_x, gate_b, contact=False)
    cut("GatPoly", "Metal1", ser_x, gate_b)
    cut("Metal1", "Metal2", y_gate_x, gate_b)

    # MC: its fingers joined by a bar under it, contacted at the west end for nd
    mc_gate_y = mc_bar_top - 0.15
    mc_gate_x = MARGIN - 0.2
    gate(mc.fingers, mc_gate_x, mc_gate_y)

    # nd: Rd's north end, down the west edge on Metal3 to the NAND's nd input and to MC
    nd_x = 0.25
    rd_north = rd.north.center()
    cut("Metal1", "Metal3", rd_north.x, rd_north.y)
    wire(METAL3, nd_x, rd_north.y, rd_north.x, rd_north.y)
    wire(METAL3, nd_x, mc_gate_y, nd_x, rd_north.y)
    for x, y in ((nd_gate_x, gate_a), (mc_gate_x, mc_gate_y)):
        cut("Metal1", "Metal3", x, y)
        wire(METAL3, nd_x, y, x, y)

    # vss rails joined down the east edge
    for rail in (low_rail_box, high_rail_box):
        via("Metal1", "Metal3", vss_x, rail.center().y, vn_columns=1, vn_rows=2)
        shape(METAL2, pya.DBox(vss_x - 0.2, rail.center().y - 0.4, vss_x + 0.2, rail.center().y + 0.4))
    wire(METAL3, vss_x, low_rail_box.center().y, vss_x, high_rail_box.center().y)

    # Ports: d, pd and vdd at the south edge, ser and shu at the north edge, on Metal2
    ports = {}
    vdd_x = mn3.activ.center().x
    cut("Metal1", "Metal2", vdd_x, vdd_rail_box.center().y)
    cut("Metal1", "Metal2", d_gate_x, gate_a)
    cut("Metal1", "Metal2", pd_gate_x, gate_a)
    ser_pad = via("Metal1", "Metal2", ser_x, ser_low.center().y, vn_columns=1, vn_rows=1)
    shu_pad = via("Metal1", "Metal2", shu_strip.center().x, (mp6.activ.top + gate_b) / 2, vn_columns=1, vn_rows=1)
    for name, x, y, edge in (("d", d_gate_x, gate_a, 0.0), ("pd", pd_gate_x, gate_a, 0.0),
                             ("vdd", vdd_x, vdd_rail_box.center().y, 0.0),
                             ("ser", ser_x, ser_pad.center().y, cell_top),
                             ("shu", shu_strip.center().x, shu_pad.center().y, cell_top)):
        wire(METAL2, x, y, x, edge, WIRE)
        pin_bottom = edge - PIN_LENGTH if edge > 0 else edge
        box = pya.DBox(x - M2_WIDTH / 2, pin_bottom, x + M2_WIDTH / 2, pin_bottom + PIN_LENGTH)
        shape(METAL2, box)
        ports[name] = (METAL2[0], 0, box)
    ports["vss"] = (METAL1[0], 0, low_rail_box)

    # Pins, so that the slice can be checked alone
    for name, (layer, _, box) in ports.items():
        cell.shapes(layout.layer(layer, 2)).insert(box)
        cell.shapes(layout.layer(layer, 25)).insert(pya.DText(name, pya.DTrans(box.center() - pya.DPoint())))

    return cell, ports


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cell, _ = draw_driver_slice(layout)
    for orphan in [index for index in layout.each_top_cell() if index != cell.cell_index()]:
        layout.delete_cell_rec(orphan)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"{GDS}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main()
