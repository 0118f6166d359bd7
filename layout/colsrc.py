import pya

# sizes of each device, as in the schematic
device_width = 24.0
device_length = 1.0
device_fingers = 4

# source and cascode fingers in one diffusion, mirrored pairs about the centre
gate_order = ["source", "cascode", "cascode", "source"] * (device_fingers // 2)
gate_nets = {"source": "VBCOL", "cascode": "VCCOL"}

# The kit's DRC wants an ntap1 1 um wide (NBL.a) and 0.62 um of NWell around it under ThickGateOx (NW.e1).
tap_width = 1.0
tap_enclosure = 0.62
tap_space = 0.6
gate_head = 0.4
gate_head_space = 0.22
contact_size = 0.16
bus_height = 0.8
well_margin = 0.62

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("colsrc")


def layer(number, datatype=0):
    return top.shapes(layout.layer(number, datatype))


poly, contact, metal1, metal2, nwell, thick_oxide = (layer(n) for n in (5, 6, 8, 10, 31, 44))
pins = {1: layer(8, 2), 2: layer(10, 2)}
texts = {1: layer(8, 25), 2: layer(10, 25)}


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def shapes_of(cell, number):
    found = cell.shapes(layout.layer(number, 0)).each()
    return sorted((shape.dbox for shape in found), key=lambda wire: wire.left)


def label(metal, name, wire):
    pins[metal].insert(wire)
    texts[metal].insert(pya.DText(name, wire.center().x, wire.center().y))


# devices
device = layout.create_cell("pmosHV", "SG13_dev", {
    "w": f"{2 * device_width:g}u", "l": f"{device_length:g}u", "ng": str(2 * device_fingers)})
place(device, 0, 0)
finger = device_width / device_fingers
diffusion = max(shapes_of(device, 1), key=lambda wire: wire.area())
gates = shapes_of(device, 5)
strips = shapes_of(device, 8)

# drain and source nets along the diffusion
strip_nets = ["VDD"]
for kind in gate_order:
    before = strip_nets[-1]
    if kind == "source":
        strip_nets.append("middle" if before == "VDD" else "VDD")
    else:
        strip_nets.append("COL" if before == "middle" else "middle")

# gate heads and their Metal1 bars, source above and cascode below
head_bottoms = {"source": finger + gate_head_space, "cascode": -gate_head_space - gate_head}
gate_bars = {}
for kind, bottom in head_bottoms.items():
    chosen = [gate for gate, order in zip(gates, gate_order) if order == kind]
    for gate in chosen:
        head = pya.DBox(gate.left, bottom, gate.right, bottom + gate_head)
        poly.insert(gate + head)
        for x in (gate.left + device_length / 4, gate.right - device_length / 4):
            contact.insert(pya.DBox(pya.DPoint(x, head.center().y), pya.DPoint(x, head.center().y)).enlarged(contact_size / 2))
    bar = pya.DBox(chosen[0].left, bottom + 0.05, chosen[-1].right, bottom + gate_head - 0.05)
    metal1.insert(bar)
    gate_bars[gate_nets[kind]] = bar

# well taps at both ends
tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{tap_width:g}u", "l": f"{finger:g}u"})
tap_left = diffusion.left - tap_space - tap_width
tap_right = diffusion.right + tap_space
for x in (tap_left, tap_right):
    place(tap, x, 0)

# Metal2 buses across the strips
via = layout.create_cell("via_stack", "SG13_dev", {
    "b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 2})
bus_middles = {"VDD": finger * 0.2, "middle": finger * 0.5, "COL": finger * 0.8}
buses = {}
for net, y in bus_middles.items():
    ends = [strip.center().x for strip, name in zip(strips, strip_nets) if name == net]
    if net == "VDD":
        ends += [tap_left + tap_width / 2, tap_right + tap_width / 2]
    for x in ends:
        place(via, x, y)
    buses[net] = pya.DBox(min(ends) - 0.4, y - bus_height / 2, max(ends) + 0.4, y + bus_height / 2)
    metal2.insert(buses[net])

# one well and one thick oxide over the block
well = pya.DBox(tap_left - tap_enclosure, -well_margin, tap_right + tap_width + tap_enclosure, finger + well_margin)
nwell.insert(well)
thick_oxide.insert(well)

# ports
for net, bar in gate_bars.items():
    label(1, net, bar)
for net in ("VDD", "COL"):
    label(2, net, buses[net])

layout.write(output)
