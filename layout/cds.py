import pya

# device sizes, as in the schematic: PCell, width, length, fingers
devices = {
    "switch": ("nmosHV", 10.0, 0.45, 2),
    "release_upper": ("nmosHV", 4.0, 0.6, 1),
    "release_lower": ("nmosHV", 4.0, 0.45, 1),
    "discharge": ("nmosHV", 2.0, 0.45, 1),
    "input": ("nmosHV", 1.0, 1.0, 1),
    "connect_gate": ("nmosHV", 1.0, 0.45, 1),
    "connect_clock": ("nmosHV", 1.0, 0.45, 1),
    "clock_bar_n": ("nmosHV", 0.5, 0.45, 1),
    "connect": ("pmosHV", 4.0, 0.4, 1),
    "charge": ("pmosHV", 2.0, 0.4, 1),
    "connect_off": ("pmosHV", 1.0, 0.4, 1),
    "clock_bar_p": ("pmosHV", 1.0, 0.4, 1),
}
hold_side = 19.3
boost_side = 14.0

# the two gates, reset on the left and signal on the right
gates = {"reset": {"clock": "SHR", "hold": "VR"}, "signal": {"clock": "SHS", "hold": "VS"}}
# The hold capacitors' Metal5 plates are wider than 10 um, so the pitch keeps them 0.6 um apart
# (M5.f). The kit's KLayout deck reports no M5.f marker at 0.5 um, so the space is set here.
gate_pitch = 21.1

# Each gate is drawn at its own offset from one description, so the two are copies. Its devices
# lie under its bootstrap capacitor and its switch to their left, just under the hold capacitor,
# whose node then reaches the top plate in under 3 um. The bootstrap capacitor reaches down over
# the buses, which keeps its top plate 3.9 um from the hold capacitor's. A supply riser stands at
# the left of each gate, between the signal switch and the reset gate's capacitor, and one more
# closes the row.
riser_x = 0.4
hold_corner = (0.9, 18.8)
boost_corner = (6.2, 0.9)

# lower left corners of the diffusions
nmos_bottom = 3.4
pmos_bottom = 9.4
corners = {
    "switch": (1.7, 11.3),
    "release_upper": (5.92, nmos_bottom),
    "discharge": (8.63, nmos_bottom),
    "input": (10.36, nmos_bottom),
    "clock_bar_n": (14.15, nmos_bottom),
    "connect": (5.92, pmos_bottom),
    "charge": (9.2, pmos_bottom),
    "connect_off": (13.42, pmos_bottom),
}
# Neighbours on one net share a strip, their diffusions overlapping by its 0.3 um: the release
# pair at its middle node, the input, connect-gate and connect-clock stack at the bottom plate and
# the connect node, and the VDD pMOS.
overlap = 0.3
shared = {"release_lower": "release_upper", "connect_gate": "input", "connect_clock": "connect_gate",
          "clock_bar_p": "connect_off"}
# The bootstrap pMOS's well rises with the top plate to the column level plus VDD, so it keeps
# 1.8 um of PWell from the VDD pMOS's well (NW.b1). Each well has its own tie: x, y, height.
boost_tap = (7.6, pmos_bottom, 2.0)
supply_tap = (15.88, pmos_bottom, 1.0)
# The kit's DRC wants an ntap1 1 um wide (NBL.a) and 0.62 um of NWell around it under ThickGateOx (NW.e1).
tap_width = 1.0
well_margin = 0.62

# levels of the horizontal wires, from the substrate tie along the bottom
tie_height = 1.0
column_level = 1.8
nmos_head_levels = (2.95, 2.45)
connect_level = 7.95
gate_level = 8.45
pmos_head_level = 8.95
switch_column_level = 10.35
switch_head_level = 10.85
well_bar_level = 13.9
hold_stack_level = 17.25
# verticals that pass the devices; the connect pMOS is contacted right of its gate, clear of the
# gate node's riser on its left
connect_head_x = 6.8
clock_down_x = 16.0
supply_down_x = 17.5
boost_stack_x = 4.5
wire_width = 0.3
track_width = 0.2
bus_width = 0.5

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cds")


def layer(number, datatype=0):
    return top.shapes(layout.layer(number, datatype))


poly, metal1, metal2, metal3, metal4, top_metal, nwell, thick_oxide = (
    layer(n) for n in (5, 8, 10, 30, 50, 126, 31, 44))
metals = {1: metal1, 2: metal2, 3: metal3, 4: metal4, 6: top_metal}
metal_names = {1: "Metal1", 2: "Metal2", 3: "Metal3", 5: "Metal5", 6: "TopMetal1"}
pins = {n: layer(number, 2) for n, number in ((1, 8), (2, 10), (3, 30))}
texts = {n: layer(number, 25) for n, number in ((1, 8), (2, 10), (3, 30))}


def boxes(instance, number):
    found = instance.cell.shapes(layout.layer(number, 0)).each()
    return [shape.dbox.transformed(instance.dcplx_trans) for shape in found if shape.is_box()]


def place(cell, x, y):
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, 0)))
    active = boxes(instance, 1)
    instance.transform(pya.DTrans(x - min(box.left for box in active), y - min(box.bottom for box in active)))
    return instance


def diffusion(instance):
    return max(boxes(instance, 1), key=lambda box: box.area())


vias = {}


def via(x, y, bottom, upper, columns=1, rows=1):
    key = (bottom, upper, columns, rows)
    if key not in vias:
        vias[key] = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": metal_names.get(bottom, bottom), "t_layer": metal_names[upper],
            "vn_columns": columns, "vn_rows": rows})
    top.insert(pya.DCellInstArray(vias[key].cell_index(), pya.DTrans(x, y)))


def wire(metal, x1, y1, x2, y2, width=wire_width):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).enlarged(width / 2)
    metals[metal].insert(box)
    return box


def track(x1, x2, y):
    return wire(2, x1, y, x2, y, track_width)


def to_metal3(x, y):
    via(x, y, 1, 3)
    # a landing on Metal2 for its minimum area (M2.d)
    metal2.insert(pya.DBox(x - 0.24, y - 0.15, x + 0.24, y + 0.15))


def label(metal, name, box):
    pins[metal].insert(box)
    texts[metal].insert(pya.DText(name, box.center().x, box.center().y))


cells = {name: layout.create_cell(pcell, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
         for name, (pcell, width, length, fingers) in devices.items()}
hold_capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{hold_side:g}u", "l": f"{hold_side:g}u"})
boost_capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{boost_side:g}u", "l": f"{boost_side:g}u"})
tap_cells = {height: layout.create_cell("ntap1", "SG13_dev", {"w": f"{tap_width:g}u", "l": f"{height:g}u"})
             for height in (boost_tap[2], supply_tap[2])}


mos = {}


def strip(name, index):
    return sorted(boxes(mos[name], 8), key=lambda box: box.left)[index]


def gate(name, index=0):
    return sorted(boxes(mos[name], 5), key=lambda box: box.left)[index]


def extend(name, index, y):
    found = strip(name, index)
    metal1.insert(pya.DBox(found.left, min(y, found.bottom), found.right, max(y, found.top)))
    return found.center().x


def head(names, level, x=None):
    # gate poly down to a contact, one for gates that share a head
    found = [gate(name, finger) for name, finger in names]
    x = sum(box.center().x for box in found) / len(found) if x is None else x
    for box in found:
        poly.insert(pya.DBox(box.left, level - 0.15, box.right, box.bottom))
    poly.insert(pya.DBox(min(x - 0.15, *(box.left for box in found)), level - 0.15,
                         max(x + 0.15, *(box.right for box in found)), level + 0.15))
    via(x, level, "GatPoly", 1)
    # Metal1 long enough for its minimum area (M1.d)
    metal1.insert(pya.DBox(x - 0.13, level - 0.2, x + 0.13, level + 0.2))
    return x


def supply_riser(x):
    # VSS from the substrate tie to the hold capacitors' bottom plates, beside their MIM
    plate_via = hold_corner[1] - 0.3
    wire(1, x, tie_height / 2, x, plate_via)
    via(x, plate_via, 1, 5, 2, 2)


ports = []
for index, nets in enumerate(gates.values()):
    offset = index * gate_pitch
    clock_x, connect_x, supply_x, boost_x = (
        offset + x for x in (clock_down_x, connect_head_x, supply_down_x, boost_stack_x))

    # devices
    for name in devices:
        if name in corners:
            x, y = corners[name]
            mos[name] = place(cells[name], offset + x, y)
        else:
            before = diffusion(mos[shared[name]])
            mos[name] = place(cells[name], before.right - overlap, before.bottom)
    low, lower = nmos_head_levels

    # gate node: release drain up to the connect drain, input heads, charge head, switch heads
    drain = strip("release_upper", 0)
    gate_x = drain.center().x
    metal1.insert(pya.DBox(drain.left, low, drain.right, strip("connect", 0).bottom))
    heads = [gate_x] + [head([(name, 0)], low) for name in ("input", "connect_gate")]
    for x in heads:
        via(x, low, 1, 2)
    track(gate_x, heads[-1], low)
    charge_x = head([("charge", 0)], pmos_head_level)
    wire(1, charge_x, pmos_head_level, charge_x, gate_level, 0.26)
    via(charge_x, gate_level, 1, 2)
    via(gate_x, gate_level, 1, 2)
    track(gate_x, charge_x, gate_level)
    switch_x = head([("switch", 0), ("switch", 1)], switch_head_level)
    via(switch_x, switch_head_level, 1, 2)
    via(gate_x, switch_head_level, 1, 2)
    track(switch_x, gate_x, switch_head_level)

    # clock bar: inverter drains, release and discharge heads
    bar_x = extend("clock_bar_n", 1, lower)
    metal1.insert(pya.DBox(strip("clock_bar_n", 1).left, lower, strip("clock_bar_n", 1).right,
                           strip("clock_bar_p", 1).bottom))
    start = head([("release_lower", 0)], lower)
    via(start, lower, 1, 2)
    via(head([("discharge", 0)], lower), lower, 1, 2)
    via(bar_x, lower, 1, 2)
    track(start, bar_x, lower)

    # clock: nMOS heads, VDD pMOS heads
    start = head([("connect_clock", 0)], low)
    via(start, low, 1, 2)
    via(head([("clock_bar_n", 0)], low), low, 1, 2)
    via(clock_x, low, 1, 2)
    ports.append((2, nets["clock"], track(start, clock_x, low)))
    pair_x = head([("connect_off", 0), ("clock_bar_p", 0)], pmos_head_level)
    via(pair_x, pmos_head_level, 1, 2)
    via(clock_x, pmos_head_level, 1, 2)
    track(pair_x, clock_x, pmos_head_level)
    wire(1, clock_x, low, clock_x, pmos_head_level, track_width)

    # connect node
    head([("connect", 0)], pmos_head_level, connect_x)
    wire(1, connect_x, pmos_head_level, connect_x, connect_level, 0.26)
    via(connect_x, connect_level, 1, 2)
    via(extend("connect_gate", 1, connect_level), connect_level, 1, 2)
    end = extend("connect_off", 0, connect_level)
    via(end, connect_level, 1, 2)
    track(connect_x, end, connect_level)

    # bootstrap bottom plate, straight up from each strip
    for name in ("discharge", "input", "connect_clock"):
        found = strip(name, 1)
        x, y = found.center().x, found.center().y
        via(x, y, 1, 5, 1, 2)
        # a one-column stack's pads are under the minimum area of Metal2 to Metal4 (Mn.d)
        for metal in (2, 3, 4):
            metals[metal].insert(pya.DBox(x - 0.13, y - 0.35, x + 0.13, y + 0.35))

    # bootstrap top plate: pMOS sources and well tie, to TopMetal1 beside the MIM
    tap = place(tap_cells[boost_tap[2]], offset + boost_tap[0], boost_tap[1])
    tap_metal = boxes(tap, 8)[0]
    metal1.insert(pya.DBox(tap_metal.left, tap_metal.top, tap_metal.right, well_bar_level))
    end = extend("charge", 0, well_bar_level)
    extend("connect", 1, well_bar_level)
    wire(1, boost_x, well_bar_level, end, well_bar_level)
    via(boost_x, well_bar_level, 1, 6, 2, 2)
    top_metal.insert(pya.DBox(boost_x - 0.82, well_bar_level - 0.82,
                              offset + boost_corner[0] + 1.0, well_bar_level + 0.82))
    boost_well = tap_metal + diffusion(mos["connect"]) + diffusion(mos["charge"]) + diffusion(tap)

    # VDD: pMOS sources and well tie, release's upper gate
    supply = place(tap_cells[supply_tap[2]], offset + supply_tap[0], supply_tap[1])
    supply_metal = boxes(supply, 8)[0]
    metal1.insert(pya.DBox(supply_metal.left, supply_metal.top, supply_metal.right, well_bar_level))
    extend("connect_off", 1, well_bar_level)
    start = extend("charge", 1, well_bar_level)
    wire(1, start, well_bar_level, supply_x, well_bar_level)
    via(supply_x, well_bar_level, 1, 3, 2, 2)
    wire(3, supply_x, well_bar_level, supply_x, tie_height / 2, 0.5)
    upper_x = head([("release_upper", 0)], lower)
    to_metal3(upper_x, lower)
    wire(3, upper_x, lower, upper_x, tie_height / 2, track_width)
    supply_well = diffusion(mos["connect_off"]) + diffusion(mos["clock_bar_p"]) + diffusion(supply)

    # sources to the substrate tie
    for name, side in (("release_lower", 1), ("discharge", 0), ("clock_bar_n", 0)):
        extend(name, side, tie_height / 2)

    # column: input drain, switch's outer strips
    via(extend("input", 0, column_level), column_level, 1, 2)
    outer = [extend("switch", side, switch_column_level) for side in (0, 2)]
    wire(1, outer[0], switch_column_level, outer[1], switch_column_level, track_width)
    wire(1, outer[0], switch_column_level, outer[0], column_level, track_width)
    via(outer[0], column_level, 1, 2)

    # hold node up to the capacitor
    hold_x = strip("switch", 1).center().x
    hold_strip = pya.DBox(strip("switch", 1).left, strip("switch", 1).top, strip("switch", 1).right, hold_stack_level)
    metal1.insert(hold_strip)
    ports.append((1, nets["hold"], hold_strip))
    via(hold_x, hold_stack_level, 1, 6, 2, 2)
    top_metal.insert(pya.DBox(hold_x - 0.82, hold_stack_level - 0.82, hold_x + 0.82, hold_corner[1] + 1.0))

    # capacitors
    for cell, (x, y) in ((hold_capacitor, hold_corner), (boost_capacitor, boost_corner)):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(offset + x, y)))

    # bootstrap well, VDD well
    nwell.insert(boost_well.enlarged(well_margin))
    nwell.insert(supply_well.enlarged(well_margin))

    supply_riser(offset + riser_x)
supply_riser(len(gates) * gate_pitch + riser_x)

# substrate tie, column bus and VDD bus along the bottom
right = len(gates) * gate_pitch + riser_x + 0.35
tie_cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{right:g}u", "l": f"{tie_height:g}u"})
tie = place(tie_cell, 0, 0)
vss_bar = max(boxes(tie, 8), key=lambda box: box.area())
column_bar = wire(2, 0, column_level, right, column_level, bus_width)
vdd_bar = wire(3, 0.35, tie_height / 2, right - 0.35, tie_height / 2, bus_width)
ports += [(1, "VSS", vss_bar), (2, "COL", column_bar), (3, "VDD", vdd_bar)]

# one thick oxide over the block, 0.27 um past every diffusion (TGO.a)
diffusions = pya.Region(top.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
thick_oxide.insert(top.dbbox() + diffusions.enlarged(0.3))

# ports
for metal, name, box in ports:
    label(metal, name, box)

layout.write(output)
