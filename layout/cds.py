import pya

# device sizes, as in the schematic: PCell, width, length, fingers
devices = {
    "dummy_n": ("nmosHV", 3.75, 0.45, 1),
    "switch_n": ("nmosHV", 10.0, 0.45, 2),
    "switch_p": ("pmosHV", 40.0, 0.4, 8),
    "dummy_p": ("pmosHV", 10.0, 0.4, 2),
}
hold_side = 19.3

# the two gates and their hold capacitors, reset on the left and signal on the right
gates = {
    "reset": {"hold": "VR", "switch_n": "SHR", "switch_p": "SHRB",
              "dummy_n": "RESET_DUMMY_N", "dummy_p": "RESET_DUMMY_P"},
    "signal": {"hold": "VS", "switch_n": "SHS", "switch_p": "SHSB",
               "dummy_n": "SIGNAL_DUMMY_N", "dummy_p": "SIGNAL_DUMMY_P"},
}
gate_pitch = 21.0

# Each gate is drawn at its own offset from one description, so the two are copies. A
# supply riser stands at the left of each gate and one more closes the row, so that both
# hold capacitors have the same neighbours.
riser_x = 0.4
capacitor_left = 0.9
device_left = 1.3
device_space = 0.6
# The n and p halves keep 0.62 um of NWell on each side of its edge (NW.c1, NW.d1).
well_space = 1.4
tap_space = 0.6
tap_width = 1.0
well_margin = 0.62

# levels, from the substrate tie along the bottom
tie_height = 1.0
column_level = 1.8
lowest_head_level = 2.7
head_reach = 0.45
# The diffusions' tops align, so that the hold bar above them is straight and short.
finger = {name: width / fingers for name, (_, width, _, fingers) in devices.items()}
row_top = lowest_head_level + head_reach + max(finger.values())
hold_level = row_top + 0.8
# The bottom plates keep Metal5's spacing from the hold node's via.
capacitor_bottom = hold_level + 1.3
wire_width = 0.3
bus_width = 0.5

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cds")


def layer(number, datatype=0):
    return top.shapes(layout.layer(number, datatype))


poly, metal1, metal2, metal3, metal5, top_metal, nwell, p_implant, thick_oxide = (
    layer(n) for n in (5, 8, 10, 30, 67, 126, 31, 14, 44))
metals = {1: metal1, 2: metal2, 3: metal3, 5: metal5, 6: top_metal}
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


def strips(instance):
    return sorted(boxes(instance, 8), key=lambda box: box.left)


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


def stub(strip, y):
    end = strip.top if y > strip.center().y else strip.bottom
    metal1.insert(pya.DBox(strip.left, min(y, end), strip.right, max(y, end)))


def label(metal, name, box):
    pins[metal].insert(box)
    texts[metal].insert(pya.DText(name, box.center().x, box.center().y))


cells = {name: layout.create_cell(pcell, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
         for name, (pcell, width, length, fingers) in devices.items()}
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{hold_side:g}u", "l": f"{hold_side:g}u"})
tap_cell = layout.create_cell("ntap1", "SG13_dev", {"w": f"{tap_width:g}u", "l": f"{finger['switch_p']:g}u"})


def supply_riser(x):
    # VSS from the substrate tie to the hold capacitors' bottom plates
    plate_via = capacitor_bottom - 0.7
    wire(1, x, tie_height / 2, x, plate_via)
    via(x, plate_via, 1, 5, 2, 2)


ports = []
for index, nets in enumerate(gates.values()):
    offset = index * gate_pitch

    # the four devices in a row, tops aligned
    mos = {}
    x = offset + device_left
    for name in devices:
        mos[name] = place(cells[name], x, row_top - finger[name])
        x = diffusion(mos[name]).right + (well_space if name == "switch_n" else device_space)
    tap_left = diffusion(mos["dummy_p"]).right + tap_space
    well_tap = place(tap_cell, tap_left, row_top - finger["switch_p"])

    # hold node: the switches' outer strips and every dummy strip, joined above the row
    hold_strips = []
    for name, instance in mos.items():
        found = strips(instance)
        hold_strips += found[0::2] if name.startswith("switch") else found
    for strip in hold_strips:
        stub(strip, hold_level)
    hold_bar = wire(1, hold_strips[0].center().x, hold_level, hold_strips[-1].center().x, hold_level)
    ports.append((1, nets["hold"], hold_bar))

    # hold capacitor, reached straight up from the middle of the hold bar on TopMetal1
    top.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(offset + capacitor_left, capacitor_bottom)))
    plate_x = round(hold_bar.center().x, 2)
    via(plate_x, hold_level, 1, 6, 2, 2)
    top_metal.insert(pya.DBox(plate_x - 0.82, hold_level - 0.82, plate_x + 0.82, capacitor_bottom + 1.0))

    # gate heads below the row, one bar for each device
    for name, instance in mos.items():
        active = diffusion(instance)
        level = active.bottom - head_reach
        heads = []
        for gate in sorted(boxes(instance, 5), key=lambda box: box.left):
            poly.insert(pya.DBox(gate.left, level - 0.15, gate.right, gate.top))
            via(gate.center().x, level, "GatPoly", 1)
            heads.append(gate.center().x)
        # a lone head's bar is drawn long enough for Metal1's minimum area
        end = max(heads[-1], heads[0] + 0.6)
        ports.append((1, nets[name], wire(1, heads[0], level, end, level)))

    # the switches' inner strips down to the column bus on Metal2
    for name in ("switch_n", "switch_p"):
        for strip in strips(mos[name])[1::2]:
            y = strip.bottom + 0.35
            via(strip.center().x, y, 1, 2, 1, 2)
            wire(2, strip.center().x, y + 0.25, strip.center().x, column_level, 0.2)

    # one pSD over both p halves, whose gap is narrower than pSD.b
    implant = [boxes(mos[name], 14)[0] for name in ("switch_p", "dummy_p")]
    p_implant.insert(implant[0] + implant[1])

    # well tie to the VDD bus on Metal3
    tie_metal = max(boxes(well_tap, 8), key=lambda box: box.area())
    tie_x = tie_metal.center().x
    via(tie_x, tie_metal.bottom + 0.35, 1, 3, 2, 2)
    wire(3, tie_x, tie_metal.bottom + 0.35, tie_x, tie_height / 2, 0.7)
    well = boxes(well_tap, 1)[0] + diffusion(mos["switch_p"]) + diffusion(mos["dummy_p"])
    nwell.insert(well.enlarged(well_margin))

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
