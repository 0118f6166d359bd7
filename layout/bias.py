import pya

# The mirror row holds the reference and the four sinks as 0.5/4 fingers in one diffusion,
# the reference's two pairs at the second and fifth places, with a dummy at each end.
mirror_finger = (0.5, 4.0)
mirror_pairs = ["sink_bp", "reference_tail", "sink_cp", "sink_bcol", "reference_tail", "sink_ccol"]
cascode_drains = {"sink_bp": "VBP", "reference_tail": "IREF", "sink_cp": "VCP",
                  "sink_bcol": "VBCOL", "sink_ccol": "VCCOL"}
cascode_size = (1.0, 2.0)

# pMOS row from left to right: PCell width, length and fingers, strip nets, gate nets
pmos_row = [
    ("load_pair", 4.0, 5.0, 4, ["load_replica", "load_replica", "VDD", "source_cn", "source_cn"],
     ["load_replica", "VBP", "VBP", "source_cn"]),
    ("load_replica_cascode", 1.0, 4.0, 1, ["load_replica", "VBP"], ["VCP"]),
    ("source_cn_cascode", 1.0, 4.0, 1, ["source_cn", "VCN"], ["VCP"]),
    ("cp_replica", 1.0, 4.0, 1, ["load_drop", "VCP"], ["VCP"]),
    ("load_drop", 4.0, 1.0, 1, ["VDD", "load_drop"], ["load_drop"]),
    ("column_group", 24.0, 1.0, 4, ["VDD", "VDD", "column_replica", "VBCOL", "VBCOL"],
     ["VDD", "VBCOL", "VCCOL", "VBCOL"]),
    ("ccol_replica", 6.0, 1.0, 1, ["column_drop", "VCCOL"], ["VCCOL"]),
]
pmos_gap = 1.6

# horizontal Metal3 tracks between the nMOS and the pMOS, from the bottom
tracks = ["VSS", "column_drop", "VBCOL", "VCCOL", "VBP", "VCP", "VCN", "load_replica", "source_cn",
          "load_drop", "VDD"]
track_bottom = 7.4
track_pitch = 0.8

# decoupling capacitors: nets of the top and bottom plates, side, lower left corner, and the
# place of each plate's tap, from which Metal4 runs to the net's track
capacitor_column = 84.0
large_left = capacitor_column + 16.0
capacitors = {
    "cp": ("VCP", "VSS", 10.0, (capacitor_column, -4.0), (79.0, 4.0), (82.6, -2.0)),
    "cn": ("VCN", "VSS", 10.0, (capacitor_column, 9.5), (80.2, 17.0), (82.6, 11.5)),
    "ccol": ("VCCOL", "VDD", 10.0, (capacitor_column, 23.0), (81.4, 31.0), (82.6, 25.0)),
    "bp": ("VDD", "VBP", 40.0, (large_left, -4.0), (large_left - 3.5, 32.0), (large_left - 1.5, -1.0)),
    "bcol": ("VDD", "VBCOL", 40.0, (large_left + 44.0, -4.0), None, (large_left + 42.5, -1.0)),
}
# The two large top plates are both VDD and meet across their gap on TopMetal1.
bridge = (large_left + 39.0, 14.0, large_left + 45.0, 16.0)

mirror_bottom = 0.0
cascode_bottom = 1.8
pmos_bottom = 18.2
tap_height = 1.0
head_reach = 0.35
wire_width = 0.3
well_margin = 0.62
resistor_level = -3.0
resistor_left = -3.5

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")


def layer(number, datatype=0):
    return top.shapes(layout.layer(number, datatype))


poly, metal1, metal2, metal3, metal4, metal5, top_metal, nwell, thick_oxide = (
    layer(n) for n in (5, 8, 10, 30, 50, 67, 126, 31, 44))
metals = {1: metal1, 2: metal2, 3: metal3, 4: metal4, 5: metal5}
metal_names = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
pins = {n: layer(number, 2) for n, number in ((1, 8), (3, 30))}
texts = {n: layer(number, 25) for n, number in ((1, 8), (3, 30))}


def boxes(instance, number):
    found = instance.cell.shapes(layout.layer(number, 0)).each()
    return [shape.dbox.transformed(instance.dcplx_trans) for shape in found if shape.is_box()]


def place(cell, x, y, rotation=0):
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, 0, 0)))
    active = boxes(instance, 1)
    left = min(box.left for box in active)
    bottom = min(box.bottom for box in active)
    instance.transform(pya.DTrans(x - left, y - bottom))
    return instance


vias = {}


def via(x, y, bottom, upper, columns=1, rows=1):
    key = (bottom, upper, columns, rows)
    if key not in vias:
        vias[key] = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": metal_names.get(bottom, bottom), "t_layer": metal_names[upper],
            "vn_columns": columns, "vn_rows": rows})
    top.insert(pya.DCellInstArray(vias[key].cell_index(), pya.DTrans(x, y)))
    # Single vias leave pads under the minimum area of Metal2 to Metal4, so each gets a square.
    first = bottom + 1 if isinstance(bottom, int) else 1
    for metal in range(first, min(upper, 5)):
        metals[metal].insert(pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))


def wire(metal, x1, y1, x2, y2, width=wire_width):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).enlarged(width / 2)
    metals[metal].insert(box)
    return box


def label(metal, name, box):
    pins[metal].insert(box)
    texts[metal].insert(pya.DText(name, box.center().x, box.center().y))


def mos(pcell, width, length, fingers, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
    return place(cell, x, y)


def strips(instance):
    return sorted(boxes(instance, 8), key=lambda box: box.left)


def gates(instance):
    return sorted(boxes(instance, 5), key=lambda box: box.left)


def head(gate, y):
    poly.insert(pya.DBox(gate.left, min(y - 0.15, gate.bottom), gate.right, max(y + 0.15, gate.top)))
    columns = max(1, int(gate.width() / 0.6))
    via(gate.center().x, y, "GatPoly", 1, columns, 1)
    if columns == 1:
        metal1.insert(pya.DBox(gate.center().x - 0.2, y - 0.13, gate.center().x + 0.2, y + 0.13))
    return pya.DPoint(gate.center().x, y)


def stub(strip, y):
    end = strip.top if y > strip.center().y else strip.bottom
    metal1.insert(pya.DBox(strip.left, min(y, end), strip.right, max(y, end)))


# each terminal rises on Metal2 from below the tracks or on Metal4 from above them
track_levels = {net: track_bottom + index * track_pitch for index, net in enumerate(tracks)}
track_ends = {net: [] for net in tracks}


def riser(x, y, net, metal):
    level = track_levels[net]
    via(x, y, 1, metal)
    wire(metal, x, y, x, level, 0.3)
    if metal == 2:
        via(x, level, 2, 3)
    else:
        via(x, level, 3, 4)
    track_ends[net].append(x)


# substrate tie
tie_left, tie_right = -1.5, 77.0
substrate_tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{tie_right - tie_left:g}u", "l": "1.0u"})
tie = place(substrate_tie, tie_left, -1.6)
tie_metal = max(boxes(tie, 8), key=lambda box: box.area())
riser(tie_left + 0.5, tie_metal.center().y, "VSS", 2)

# mirror row
fingers = 2 * len(mirror_pairs) + 2
mirror = mos("nmosHV", fingers * mirror_finger[0], mirror_finger[1], fingers, 0, mirror_bottom)
mirror_strips = strips(mirror)
mirror_gates = gates(mirror)
mirror_heads = [head(gate, mirror_bottom + mirror_finger[0] + head_reach) for gate in mirror_gates]
tail_bar = wire(1, mirror_heads[1].x, mirror_heads[1].y, mirror_heads[-2].x, mirror_heads[-2].y)
for index, strip in enumerate(mirror_strips):
    if index % 2 == 1 or index in (0, len(mirror_strips) - 1):
        stub(strip, tie_metal.center().y)
# end dummies tied to VSS
for end, strip in ((mirror_heads[0], mirror_strips[0]), (mirror_heads[-1], mirror_strips[-1])):
    stub(strip, end.y)
    wire(1, strip.center().x, end.y, end.x, end.y)

# cascodes over the drains of the mirror pairs
iref_points = []
for index, net in enumerate(mirror_pairs):
    drain = mirror_strips[2 * index + 2]
    cascode = mos("nmosHV", cascode_size[0], cascode_size[1], 1, drain.center().x - 0.15, cascode_bottom)
    source, cascode_drain = strips(cascode)
    via(drain.center().x, drain.center().y, 1, 2)
    via(source.center().x, source.center().y, 1, 2)
    wire(2, drain.center().x, drain.center().y, source.center().x, source.center().y)
    iref_points.append(head(gates(cascode)[0], cascode_bottom + cascode_size[0] + head_reach))
    if net == "reference_tail":
        stub(drain, tail_bar.center().y)
        stub(cascode_drain, iref_points[-1].y)
    else:
        riser(cascode_drain.center().x, cascode_drain.center().y, cascode_drains[net], 2)
iref_bar = wire(1, iref_points[0].x, iref_points[0].y, iref_points[-1].x, iref_points[-1].y)

# replica of the input cascode on its triode drain device
replica_left = mirror_strips[-1].right + 4.5
input_drain = mos("nmosHV", 0.5, 7.0, 1, replica_left, mirror_bottom)
replica = mos("nmosHV", 4.0, 5.0, 1, replica_left, cascode_bottom)
drain_node, drain_ground = strips(input_drain)
replica_source, replica_drain = strips(replica)
stub(drain_node, replica_source.bottom)
stub(drain_ground, tie_metal.center().y)
lower_head = head(gates(input_drain)[0], mirror_bottom + 0.5 + head_reach)
upper_head = head(gates(replica)[0], cascode_bottom + 4.0 + head_reach)
for point in (lower_head, upper_head):
    wire(1, point.x, point.y, replica_drain.center().x, point.y)
    stub(replica_drain, point.y)
riser(upper_head.x, upper_head.y, "VCN", 2)

# column drop resistor, straight under the substrate tie
resistor_cell = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "67u"})
resistor = top.insert(pya.DCellInstArray(resistor_cell.cell_index(), pya.DTrans(1, False, 0, 0)))
body = pya.DBox()
for box in boxes(resistor, 5):
    body += box
resistor.transform(pya.DTrans(resistor_left - body.left, resistor_level - body.center().y))
resistor_ends = sorted(boxes(resistor, 8), key=lambda box: box.left)
riser(resistor_ends[0].center().x, resistor_ends[0].center().y, "VDD", 2)
riser(resistor_ends[-1].center().x, resistor_ends[-1].center().y, "column_drop", 2)

# pMOS row, gates reached from below and sources tied to the well tap above
tap_level = pmos_bottom + max(width / fingers for _, width, _, fingers, _, _ in pmos_row) + 0.8
supply_strips = []
x = 0.0
for name, width, length, count, strip_nets, gate_nets in pmos_row:
    device = mos("pmosHV", width, length, count, x, pmos_bottom)
    x = max(box.right for box in boxes(device, 1)) + pmos_gap
    device_strips = strips(device)
    level = pmos_bottom - head_reach
    for index, (gate, net) in enumerate(zip(gates(device), gate_nets)):
        point = head(gate, level)
        left, right = device_strips[index], device_strips[index + 1]
        if strip_nets[index] == strip_nets[index + 1] == net:
            # a dummy, tied to the strips on both sides
            stub(left, level)
            stub(right, level)
            wire(1, left.center().x, level, right.center().x, level)
        elif index > 0 and gate_nets[index - 1] == net and strip_nets[index] != net:
            wire(1, previous.x, level, point.x, level)
        else:
            riser(point.x, point.y, net, 4)
        previous = point
    risen = set()
    for strip, net in zip(device_strips, strip_nets):
        if net == "VDD":
            stub(strip, tap_level + tap_height / 2)
            supply_strips.append(strip)
        elif net in track_levels and net not in risen:
            riser(strip.center().x, strip.center().y, net, 4)
            risen.add(net)
pmos_right = x - pmos_gap

# well tap along the top
well_tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{pmos_right:g}u", "l": f"{tap_height:g}u"})
place(well_tap, 0, tap_level)
riser(supply_strips[0].center().x, supply_strips[0].center().y, "VDD", 4)

# capacitors, reached by Metal4 from the tracks
for upper_net, lower_net, side, (left, bottom), upper_tap, lower_tap in capacitors.values():
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
    top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(left, bottom)))
    for net, tap_place, plate in ((lower_net, lower_tap, 5), (upper_net, upper_tap, 6)):
        if tap_place is None:
            continue
        x, level = tap_place
        if plate == 5:
            metal5.insert(pya.DBox(x - 0.35, level - 0.5, left, level + 0.5))
        else:
            top_metal.insert(pya.DBox(x - 0.82, level - 0.82, left + 1.0, level + 0.82))
        via(x, level, 4, plate, 2, 2)
        wire(4, x, level, x, track_levels[net], 0.4)
        via(x, track_levels[net], 3, 4)
        track_ends[net].append(x)
top_metal.insert(pya.DBox(*bridge))

# tracks
track_boxes = {}
for net, ends in track_ends.items():
    level = track_levels[net]
    track_boxes[net] = wire(3, min(ends), level, max(ends), level)

# one well over the pMOS row and its tap, one thick oxide over every diffusion
pmos_active = pya.DBox(0, pmos_bottom, pmos_right, tap_level + tap_height)
nwell.insert(pmos_active.enlarged(well_margin))
diffusions = pya.Region(top.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
thick_oxide.insert(diffusions.enlarged(0.3))

# ports
label(1, "IREF", iref_bar)
for net in ("VBP", "VCP", "VCN", "VBCOL", "VCCOL", "VDD", "VSS"):
    label(3, net, track_boxes[net])

layout.write(output)
