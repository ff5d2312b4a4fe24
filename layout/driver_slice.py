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

MARGIN = 0.6
RAIL = 1.2
BAR = 0.4
M2_WIDTH = 0.7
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

    def via(bottom, top, x, y, **counts):
        stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top, **counts})
        cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return stack.dbbox().moved(pya.DVector(x, y))

    mp1, mp2, mp3, mp4, mp5, mp6 = (Device(layout, "pmos", sizes[name]) for name in TRANSISTORS[:6])
    mn1, mn2, mn3, mn4, mn5, mn6, mc = (Device(layout, "nmos", sizes[name]) for name in TRANSISTORS[6:])
    rd = Resistor(layout, sizes["RD"])

    # Columns, west to east: d, pd, shu driver, Rd, nd, n, ser driver
    # The shu driver sits west of Rd, so that shu lands about 9 um from the west edge, under the
    # bit's shu line, and the slice fits between the vss straps of the bits as the core places
    # them. The d and pd drops pass east of their NMOS. The verticals of n, nd, y and ser run
    # between the columns.
    def column_width(pmos, nmos):
        return max(pmos.activ.width(), nmos.activ.width() + 1.0 + M2_WIDTH)

    column_d = MARGIN
    column_pd = column_d + column_width(mp1, mn1) + 0.6
    n_x = column_pd + column_width(mp2, mn2) + 0.6
    shu_pad_x = n_x + M2_WIDTH / 2 + 0.6
    column_shu = shu_pad_x + 0.45
    rd_x = column_shu + max(mp6.activ.width(), mn6.activ.width()) + 0.8
    nd_x = rd_x + rd.outline.width() + 0.6
    column_nd = nd_x + 0.85
    column_n = column_nd + mc.activ.width() + 0.6 + mn4.activ.width() + 0.6
    y_x = column_n + max(mp3.activ.width(), mn3.activ.width()) + 0.85
    column_y = y_x + 0.85
    ser_x = column_y + max(mp5.activ.width(), mn5.activ.width()) + 0.85
    cell_width = ser_x + M2_WIDTH / 2 + MARGIN

    # Rows, bottom to top: vss rail, x bar, NMOS, NMOS drain bars, gate bars, PMOS drain bars,
    # PMOS, n bar, vdd rail
    n_bottom = RAIL + 0.8
    n_top = n_bottom + max(device.activ.height() for device in (mn1, mn2, mn3, mn4, mn5, mn6, mc))
    x_bar_bottom = RAIL + 0.25
    low_bar_bottom = n_top + 0.3
    gate_y = low_bar_bottom + BAR + 0.55
    high_bar_bottom = gate_y + 0.55
    p_bottom = high_bar_bottom + BAR + 0.3
    p_top = p_bottom + max(device.activ.height() for device in (mp1, mp2, mp3, mp4, mp5, mp6))
    n_bar_bottom = p_top + 0.3
    vdd_bottom = n_bar_bottom + BAR + 0.5
    cell_top = vdd_bottom + RAIL + 0.3

    for device, x in ((mp1, column_d), (mp2, column_pd), (mp5, column_y)):
        device.place(cell, x, p_bottom)
    for device, x in ((mn1, column_d), (mn2, column_pd), (mc, column_nd), (mn5, column_y)):
        device.place(cell, x, n_top - device.activ.height())
    mn4.place(cell, column_nd + mc.activ.width() + 0.6, n_top - mn4.activ.height())
    mp4.place(cell, mn4.activ.left, p_bottom)
    mn3.place(cell, column_n, n_top - mn3.activ.height())
    mp3.place(cell, column_n, p_bottom)

    # MN6 is placed under MP6 so that their drains line up on one strip
    mp6.place(cell, column_shu, p_bottom)
    mn6.place(cell, mp6.odd()[0].center().x - (mn6.strips[1].center().x - mn6.activ.left), n_top - mn6.activ.height())

    # Rd stands between the shu and nd columns, its north end level with the n bar
    rd.place(cell, rd_x, n_bar_bottom + BAR - (rd.north.top - rd.outline.bottom))

    # Rails and ties
    # The ties stop short of Rd, whose implant and EXTBlock keep 0.31 um from any pSD,
    # so the vdd side has one well west of Rd and one east of it.
    vss_rail = pya.DBox(0, 0, cell_width, RAIL)
    vdd_rail = pya.DBox(0, vdd_bottom, cell_width, vdd_bottom + RAIL)
    shape(METAL1, vss_rail)
    shape(METAL1, vdd_rail)
    rd_keepout = rd.outline.enlarged(0.45, 0)
    groups = [(MARGIN, rd_keepout.left - 0.3, (mp1, mp2, mp6)),
              (rd_keepout.right + 0.3, cell_width - MARGIN, (mp4, mp3, mp5))]

    def tie(kind, x0, x1, rail):
        tie_cell = layout.create_cell(kind, "SG13_dev", {"w": f"{round(x1 - x0, 3)}u", "l": "1u"})
        activ = _boxes(tie_cell, ACTIV, layout)[0]
        offset = pya.DVector(x0 - activ.left, rail.center().y - activ.center().y)
        cell.insert(pya.DCellInstArray(tie_cell.cell_index(), pya.DTrans(offset)))

    tie("ptap1", MARGIN, cell_width - MARGIN, vss_rail)
    for x0, x1, pmos in groups:
        tie("ntap1", x0, x1, vdd_rail)

        # One pSD box covers each group, because the PCells' own pSD leaves notches under 0.31 um between devices.
        well = pya.DBox(x0 - 0.25, high_bar_bottom + 0.1, x1 + 0.25, cell_top)
        implant = pya.DBox()
        for device in pmos:
            well += device.activ.enlarged(0.31, 0.31)
            implant += device.activ.enlarged(0.18, 0.3)
        shape(NWELL, well)
        shape(PSD, implant)

    # Source and drain strips
    def extend(strips, y):
        for strip in strips:
            shape(METAL1, pya.DBox(strip.left, min(strip.bottom, y), strip.right, max(strip.top, y)))

    def bar(strips, bottom, x_end=None):
        left = min([strip.left for strip in strips] + ([x_end - M2_WIDTH / 2] if x_end is not None else []))
        right = max([strip.right for strip in strips] + ([x_end + M2_WIDTH / 2] if x_end is not None else []))
        box = pya.DBox(left, bottom, right, bottom + BAR)
        extend(strips, box.center().y)
        shape(METAL1, box)
        return box

    extend(mp1.even() + mp6.even() + [mp4.strips[0], mp3.strips[1]] + mp5.even(), vdd_rail.bottom + 0.1)
    extend(mn1.strips[:1] + mn2.strips[:1] + mn6.strips[:1] + mc.strips + mn4.strips[:1] + mn5.even(),
           vss_rail.top - 0.1)

    # m1, between the two pull-ups of the NOR
    bar(mp1.odd() + mp2.even(), high_bar_bottom)

    # n: NOR drains, on Metal3 over the shu driver to Rd's north end and the gate of MP3 and MN3
    n_low = bar(mn1.strips[1:] + mn2.strips[1:], low_bar_bottom, n_x)
    n_high = bar(mp2.odd(), n_bar_bottom, n_x)
    n_y = n_high.center().y
    n_pad_x = column_n - 0.45
    shape(METAL1, pya.DBox(n_x - M2_WIDTH / 2, n_low.bottom, n_x + M2_WIDTH / 2, gate_y + 0.3))
    via("Metal1", "Metal2", n_x, gate_y)
    via("Metal1", "Metal2", n_x, n_y)
    shape(METAL2, pya.DBox(n_x - M2_WIDTH / 2, gate_y - 0.3, n_x + M2_WIDTH / 2, n_y + 0.3))
    via("Metal2", "Metal3", n_x, n_y)
    shape(METAL3, pya.DBox(n_x - M2_WIDTH / 2, n_y - 0.2, n_pad_x + 0.2, n_y + 0.2))
    rd_north = rd.north.center()
    via("Metal1", "Metal3", rd_north.x, rd_north.y, vn_columns=1, vn_rows=1)
    shape(METAL2, pya.DBox(rd_north.x - 0.2, rd_north.y - 0.2, rd_north.x + 0.2, rd_north.y + 0.2))
    shape(METAL1, pya.DBox(rd.north.left, rd.north.bottom, rd.north.right, rd.north.top))
    via("Metal2", "Metal3", n_pad_x, n_y, vn_columns=1, vn_rows=1)
    shape(METAL2, pya.DBox(n_pad_x - 0.2, gate_y - 0.15, n_pad_x + 0.2, n_y + 0.2))

    # x, between the two NAND pull-downs, under the NMOS row
    bar([mn4.strips[1], mn3.strips[0]], x_bar_bottom)

    # y: NAND drains onto the ser driver's gate
    y_low = bar(mn3.strips[1:], low_bar_bottom, y_x)
    y_high = bar([mp4.strips[1], mp3.strips[0]], high_bar_bottom, y_x)
    shape(METAL1, pya.DBox(y_x - M2_WIDTH / 2, y_low.bottom, y_x + M2_WIDTH / 2, y_high.top))

    # ser: driver drains at the east edge, back west on Metal3 to the shu driver's gate
    ser_low = bar(mn5.odd(), low_bar_bottom, ser_x)
    ser_high = bar(mp5.odd(), high_bar_bottom, ser_x)
    shape(METAL1, pya.DBox(ser_x - M2_WIDTH / 2, ser_low.bottom, ser_x + M2_WIDTH / 2, ser_high.top))
    via("Metal2", "Metal3", ser_x, gate_y, vn_columns=1, vn_rows=1)
    shape(METAL3, pya.DBox(shu_pad_x - 0.2, gate_y - 0.2, ser_x + 0.2, gate_y + 0.2))
    via("Metal1", "Metal3", shu_pad_x, gate_y, vn_columns=1, vn_rows=1)
    shape(METAL2, pya.DBox(shu_pad_x - 0.2, gate_y - 0.2, shu_pad_x + 0.2, gate_y + 0.2))

    shu_strip = mp6.odd()[0]
    shape(METAL1, pya.DBox(shu_strip.left, mn6.strips[1].bottom, shu_strip.right, shu_strip.top))

    # Gate bars
    # Each PCell finger is its own poly strip, so the fingers of both devices on one input are
    # joined by a bar between the rows and contacted once there.
    def gate(fingers, x):
        left = min([finger.left for finger in fingers] + [x - 0.15])
        right = max([finger.right for finger in fingers] + [x + 0.15])
        shape(GATPOLY, pya.DBox(left, gate_y - 0.15, right, gate_y + 0.15))
        for finger in fingers:
            if finger.bottom > gate_y:
                shape(GATPOLY, pya.DBox(finger.left, gate_y, finger.right, finger.bottom))
            else:
                shape(GATPOLY, pya.DBox(finger.left, finger.top, finger.right, gate_y))
        via("GatPoly", "Metal1", x, gate_y, vn_columns=1, vn_rows=1)
        shape(METAL1, pya.DBox(x - 0.16, gate_y - 0.16, x + 0.16, gate_y + 0.16))

    d_pad_x = mn1.activ.right + 0.5 + M2_WIDTH / 2
    pd_pad_x = mn2.activ.right + 0.5 + M2_WIDTH / 2
    gate(mp1.fingers + mn1.fingers, d_pad_x)
    gate(mp2.fingers + mn2.fingers, pd_pad_x)
    gate(mp6.fingers + mn6.fingers, shu_pad_x)
    gate(mc.fingers + mn4.fingers + mp4.fingers, nd_x)
    gate(mp3.fingers + mn3.fingers, n_pad_x)
    gate(mp5.fingers + mn5.fingers, y_x)
    d_pad = via("Metal1", "Metal2", d_pad_x, gate_y)
    pd_pad = via("Metal1", "Metal2", pd_pad_x, gate_y)
    via("Metal1", "Metal2", n_pad_x, gate_y, vn_columns=1, vn_rows=1)

    # nd from Rd's south end to the gate bar of MC, MN4 and MP4
    shape(METAL1, pya.DBox(rd.south.left, rd.south.bottom, nd_x + 0.2, rd.south.top))
    shape(METAL1, pya.DBox(nd_x - 0.2, rd.south.bottom, nd_x + 0.2, gate_y + 0.15))

    ser_pad = via("Metal1", "Metal2", ser_x, gate_y)
    shu_pad = via("Metal1", "Metal2", shu_strip.center().x, gate_y)

    # Metal2 drops to the cell edges
    ports = {}
    for name, pad, edge in (("d", d_pad, 0.0), ("pd", pd_pad, 0.0), ("ser", ser_pad, cell_top), ("shu", shu_pad, cell_top)):
        x = pad.center().x
        shape(METAL2, pya.DBox(x - M2_WIDTH / 2, min(edge, pad.bottom), x + M2_WIDTH / 2, max(edge, pad.top)))
        pin_bottom = edge - PIN_LENGTH if edge > 0 else edge
        ports[name] = (METAL2[0], 0, pya.DBox(x - M2_WIDTH / 2, pin_bottom, x + M2_WIDTH / 2, pin_bottom + PIN_LENGTH))
    ports["vdd"] = (METAL1[0], 0, vdd_rail)
    ports["vss"] = (METAL1[0], 0, vss_rail)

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
