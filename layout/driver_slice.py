# Layout of one driver slice (NOR2 of d and pd onto ser, inverter onto shu) from the SG13_dev PCells.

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
PSD = (14, 0)
NWELL = (31, 0)

MARGIN = 0.6
RAIL = 1.2
BAR = 0.4
M2_WIDTH = 0.7
PIN_LENGTH = 1.0


def read_sizes(path=NETLIST):
    """PCell parameters w, l and ng of the six transistors, by name (MP1 for XMP1)."""
    sizes = {name[1:].upper(): {"w": netlist.um(values["w"]), "l": netlist.um(values["l"]), "ng": str(int(values["ng"]))}
             for name, (nets, model, values) in netlist.read_subckt(path, "driver_slice").items()}
    missing = {"MP1", "MP2", "MP3", "MN1", "MN2", "MN3"} - set(sizes)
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

    mp1, mp2, mp3 = (Device(layout, "pmos", sizes[name]) for name in ("MP1", "MP2", "MP3"))
    mn1, mn2, mn3 = (Device(layout, "nmos", sizes[name]) for name in ("MN1", "MN2", "MN3"))

    # Columns: MP1 over MN1 (d), MP2 over MN2 (pd), MP3 over MN3 (ser)
    # The d and pd drops pass beside their NMOS, and ser drops in the gap before MP3.
    def column_width(pmos, nmos):
        return max(pmos.activ.width(), nmos.activ.width() + 1.0 + M2_WIDTH)

    column1 = MARGIN
    column2 = column1 + column_width(mp1, mn1) + 0.6
    ser_x = column2 + column_width(mp2, mn2) + 0.8
    column3 = ser_x + 0.8
    cell_width = column3 + max(mp3.activ.width(), mn3.activ.width()) + MARGIN

    # Rows, bottom to top: vss rail, NMOS, ser bar, gate bars, mid bar, PMOS, MP2 drain bar, vdd rail
    n_top = RAIL + 0.8 + max(device.activ.height() for device in (mn1, mn2, mn3))
    ser_bar_bottom = n_top + 0.3
    gate_y = ser_bar_bottom + BAR + 0.55
    mid_bar_bottom = gate_y + 0.55
    p_bottom = mid_bar_bottom + BAR + 0.3
    p_top = p_bottom + max(device.activ.height() for device in (mp1, mp2, mp3))
    drain_bar_bottom = p_top + 0.3
    vdd_bottom = drain_bar_bottom + BAR + 0.5
    cell_top = vdd_bottom + RAIL + 0.3

    for device, x in ((mp1, column1), (mp2, column2), (mp3, column3)):
        device.place(cell, x, p_bottom)
    for device, x in ((mn1, column1), (mn2, column2), (mn3, column3)):
        device.place(cell, x, n_top - device.activ.height())

    # Rails and ties
    vss_rail = pya.DBox(0, 0, cell_width, RAIL)
    vdd_rail = pya.DBox(0, vdd_bottom, cell_width, vdd_bottom + RAIL)
    shape(METAL1, vss_rail)
    shape(METAL1, vdd_rail)
    tie_length = f"{round(cell_width - 2 * MARGIN, 3)}u"
    for kind, rail in (("ptap1", vss_rail), ("ntap1", vdd_rail)):
        tie = layout.create_cell(kind, "SG13_dev", {"w": tie_length, "l": "1u"})
        activ = _boxes(tie, ACTIV, layout)[0]
        offset = pya.DVector(MARGIN - activ.left, rail.center().y - activ.center().y)
        cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(offset)))

    # Well and implant over the PMOS row
    # One pSD box covers the row, because the PCells' own pSD leaves notches under 0.31 um between devices.
    well = pya.DBox(0, mid_bar_bottom + 0.1, cell_width, cell_top)
    implant = pya.DBox()
    for device in (mp1, mp2, mp3):
        well += device.activ.enlarged(0.31, 0.31)
        implant += device.activ.enlarged(0.18, 0.3)
    shape(NWELL, well)
    shape(PSD, implant)

    # Source and drain strips
    def extend(strips, y):
        for strip in strips:
            shape(METAL1, pya.DBox(strip.left, min(strip.bottom, y), strip.right, max(strip.top, y)))

    extend(mp1.even() + mp3.even(), vdd_rail.bottom + 0.1)
    extend(mn1.even() + mn2.even() + mn3.even(), vss_rail.top - 0.1)

    mid_bar = pya.DBox(mp1.odd()[0].left, mid_bar_bottom, mp2.even()[-1].right, mid_bar_bottom + BAR)
    extend(mp1.odd() + mp2.even(), mid_bar.center().y)
    shape(METAL1, mid_bar)

    drain_bar = pya.DBox(mp2.odd()[0].left, drain_bar_bottom, ser_x + M2_WIDTH / 2, drain_bar_bottom + BAR)
    extend(mp2.odd(), drain_bar.center().y)
    shape(METAL1, drain_bar)

    ser_bar = pya.DBox(mn1.odd()[0].left, ser_bar_bottom, ser_x + M2_WIDTH / 2, ser_bar_bottom + BAR)
    extend(mn1.odd() + mn2.odd(), ser_bar.center().y)
    shape(METAL1, ser_bar)

    # MN3 is placed under MP3 so that their drains line up on one strip
    shu_strip = mp3.odd()[0]
    shape(METAL1, pya.DBox(shu_strip.left, mn3.odd()[0].bottom, shu_strip.right, shu_strip.top))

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
        return via("Metal1", "Metal2", x, gate_y)

    d_pad = gate(mp1.fingers + mn1.fingers, mn1.activ.right + 0.5 + M2_WIDTH / 2)
    pd_pad = gate(mp2.fingers + mn2.fingers, mn2.activ.right + 0.5 + M2_WIDTH / 2)
    ser_pad = gate(mp3.fingers + mn3.fingers, ser_x)
    shape(METAL1, pya.DBox(ser_x - M2_WIDTH / 2, ser_bar.bottom, ser_x + M2_WIDTH / 2, gate_y))
    via("Metal1", "Metal2", ser_x, drain_bar.center().y)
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
