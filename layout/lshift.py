import pya

# device sizes, as in the schematic: PCell, width, length, fingers
devices = {
    "MN2": ("nmosHV", 6.0, 0.45, 2),
    "MP2": ("pmosHV", 0.3, 2.0, 1),
    "MN5": ("nmosHV", 2.0, 0.45, 1),
    "MP5": ("pmosHV", 4.0, 0.4, 1),
    "MN3": ("nmosHV", 4.0, 0.45, 1),
    "MP3": ("pmosHV", 8.0, 0.4, 2),
    "MN7": ("nmosHV", 0.3, 5.0, 1),
    "MP7": ("pmosHV", 0.3, 2.0, 1),
    "MN8": ("nmosHV", 0.5, 0.45, 1),
    "MP8": ("pmosHV", 1.0, 0.4, 1),
}
# The left half is the mirror image of the right half about x = 0, so the cross-coupled pair
# has equal neighbours: MN1 and MP1 beside the OUT_LATE inverter and the OUTB driver, MN2 and MP2
# beside the NODEC inverter and the OUT driver, which have the same sizes.
mirrors = {"MN1": "MN2", "MP1": "MP2", "MN6": "MN5", "MP6": "MP5", "MN4": "MN3", "MP4": "MP3"}

# left edges of the right half's diffusions, which keep the pMOS implants 0.31 um apart (pSD.b);
# MP2 takes its place from MN2's drain
pair_gap = 0.6
inverter_left = {"5": 4.5, "3": 6.25}
pmos_bottom = 5.4

# levels of the horizontal wires
input_level = -0.35
gap_level = 4.5
nodec_level = 5.0
pair_gate_level = 6.1
cross_levels = {"A": 6.7, "B": 7.2}

# The delay stage takes a row of its own above the well tie, pMOS below and nMOS above, with its
# MIM over MN7. Its pMOS share the well and the tie.
delay_pmos_top = 12.4
delay_gate_level = 13.3
delay_nmos_bottom = 13.8
delay_node_level = 14.05
# between MN7 and MN8, which keeps MP7's and MP8's implants 0.31 um apart (pSD.b)
delay_space = 0.67
# MN7's left edge, which keeps its drain clear of NODEC's riser where it lands over MP7's gate
delay_left = 0.5
capacitor_side = 3.5
# from the MIM's edge to the centre of its top plate's via, for Metal5's spacing to the bottom plate
plate_space = 1.2
# Via4 under the bottom plate's tie stays outside the MIM.
plate_tie_space = 0.35
strap_level = 0.5
late_level = 1.5

tap_space = 0.5
# The kit's DRC wants an ntap1 1 um wide (NBL.a) and 0.62 um of NWell around it under ThickGateOx (NW.e1).
tap_width = 1.0
well_margin = 0.62
wire_width = 0.2

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lshift")


def layer(number, datatype=0):
    return top.shapes(layout.layer(number, datatype))


poly, metal1, metal2, metal3, top_metal, nwell, thick_oxide = (layer(n) for n in (5, 8, 10, 30, 126, 31, 44))
metals = {1: metal1, 2: metal2, 3: metal3, 6: top_metal}
pins = {n: layer(number, 2) for n, number in ((1, 8), (2, 10))}
texts = {n: layer(number, 25) for n, number in ((1, 8), (2, 10))}


def boxes(instance, number):
    found = instance.cell.shapes(layout.layer(number, 0)).each()
    return [shape.dbox.transformed(instance.dcplx_trans) for shape in found if shape.is_box()]


def place(cell, x, y, mirrored=False):
    turn = pya.DTrans(pya.DTrans.M90) if mirrored else pya.DTrans()
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), turn))
    active = boxes(instance, 1)
    instance.transform(pya.DTrans(x - min(box.left for box in active), y - min(box.bottom for box in active)))
    return instance


def diffusion(name):
    return max(boxes(mos[name], 1), key=lambda box: box.area())


def strips(name):
    return sorted(boxes(mos[name], 8), key=lambda box: box.left)


def terminals(name):
    # source strips and the drain strip, whichever way the device faces
    found = strips(name)
    if len(found) == 3:
        return found[0::2], found[1]
    return ([found[1]], found[0]) if mos[name].dcplx_trans.is_mirror() else ([found[0]], found[1])


def gates(name):
    return sorted(boxes(mos[name], 5), key=lambda box: box.left)


vias = {}


def via(x, y, bottom, upper, size=1):
    key = (bottom, upper, size)
    if key not in vias:
        vias[key] = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": upper, "vn_columns": size, "vn_rows": size})
    top.insert(pya.DCellInstArray(vias[key].cell_index(), pya.DTrans(x, y)))


def wire(metal, x1, y1, x2, y2, width=wire_width):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).enlarged(width / 2)
    metals[metal].insert(box)
    return box


def to_edge(metal, x, y, edge):
    box = pya.DBox(min(x, edge), y - wire_width / 2, max(x, edge), y + wire_width / 2)
    metals[metal].insert(box)
    return box


def span(*found):
    joined = pya.DBox()
    for box in found:
        joined += box
    metal1.insert(joined)
    return joined


def to_metal3(x, y):
    via(x, y, "Metal1", "Metal3")
    # a landing on Metal2 for its minimum area (M2.d)
    metal2.insert(pya.DBox(x - 0.19, y - 0.19, x + 0.19, y + 0.19))


def label(metal, name, box):
    pins[metal].insert(box)
    texts[metal].insert(pya.DText(name, box.center().x, box.center().y))


def pcell(name):
    kind, width, length, fingers = devices[name]
    return layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})


# right half, then its mirror image
mos = {}
mos["MN2"] = place(pcell("MN2"), pair_gap / 2, 0.0)
drain_x = strips("MN2")[1].center().x
mos["MP2"] = place(pcell("MP2"), 0.0, pmos_bottom, True)
mos["MP2"].transform(pya.DTrans(drain_x - strips("MP2")[0].center().x, 0))
for stage, x in inverter_left.items():
    mos[f"MN{stage}"] = place(pcell(f"MN{stage}"), x, 0.0)
    mos[f"MP{stage}"] = place(pcell(f"MP{stage}"), x, pmos_bottom)
for name, twin in mirrors.items():
    mirrored = mos[twin].dcplx_trans.is_mirror()
    mos[name] = place(pcell(twin), -diffusion(twin).right, diffusion(twin).bottom, not mirrored)
pmos_top = max(diffusion(name).top for name in mos)

# delay stage in the right half, MP7 on MN7's drain column, the NODEF inverter to the right
mos["MN7"] = place(pcell("MN7"), delay_left, delay_nmos_bottom)
mos["MN8"] = place(pcell("MN8"), diffusion("MN7").right + delay_space, delay_nmos_bottom)
for stage in ("7", "8"):
    pmos = f"MP{stage}"
    mos[pmos] = place(pcell(pmos), diffusion(f"MN{stage}").left, delay_pmos_top - devices[pmos][1])
mos["MP7"].transform(pya.DTrans(strips("MN7")[1].center().x - strips("MP7")[1].center().x, 0))

# substrate ties under the nMOS row and over the delay stage, well tie between the pMOS rows
right = max(diffusion(name).right for name in mos)
left = -right
edge_left, edge_right = left - well_margin, right + well_margin
delay_top = max(diffusion(name).top for name in ("MN7", "MN8"))
substrate_tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{right - left:g}u", "l": "0.6u"})
substrate_tie = place(substrate_tap, left, input_level - 0.35 - 0.6)
delay_tie = place(substrate_tap, left, delay_top + tap_space)
well_tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - left:g}u", "l": f"{tap_width:g}u"})
well_tie = place(well_tap, left, pmos_top + tap_space)
bars = (max(boxes(tie, 8), key=lambda box: box.area()) for tie in (substrate_tie, delay_tie, well_tie))
vss_bar, delay_vss_bar, vdd_bar = (metal1.insert(pya.DBox(edge_left, bar.bottom, edge_right, bar.top)).dbox for bar in bars)


def to_rail(strip, rail):
    span(strip, pya.DBox(strip.left, rail.center().y, strip.right, rail.center().y))


# sources to the rails
for name in mos:
    kind = devices[mirrors.get(name, name)][0]
    for strip in terminals(name)[0]:
        if kind == "pmosHV":
            to_rail(strip, vdd_bar)
        else:
            to_rail(strip, delay_vss_bar if name in ("MN7", "MN8") else vss_bar)

# inverters: one gate column across the gap, contacted on its source side, drains joined
inverter_gates = {}
inverter_drains = {}
for stage in ("3", "4", "5", "6"):
    nmos, pmos = f"MN{stage}", f"MP{stage}"
    all_gates = gates(nmos) + gates(pmos)
    for gate in gates(nmos):
        poly.insert(pya.DBox(gate.left, gate.top, gate.right, gap_level + 0.15))
    for gate in gates(pmos):
        poly.insert(pya.DBox(gate.left, gap_level - 0.15, gate.right, gate.bottom))
    poly.insert(pya.DBox(min(gate.left for gate in all_gates), gap_level - 0.15,
                         max(gate.right for gate in all_gates), gap_level + 0.15))
    facing_left = mos[nmos].dcplx_trans.is_mirror()
    column = gates(nmos)[-1] & gates(pmos)[-1] if facing_left else gates(nmos)[0] & gates(pmos)[0]
    x = column.right - 0.15 if facing_left else column.left + 0.15
    via(x, gap_level, "GatPoly", "Metal1")
    inverter_gates[stage] = x
    inverter_drains[stage] = span(terminals(nmos)[1], terminals(pmos)[1]).center().x

# delay stage: a gate column as wide as the shorter gate, contacted on its source side, drains joined
for stage in ("7", "8"):
    nmos, pmos = f"MN{stage}", f"MP{stage}"
    nmos_gate, pmos_gate = gates(nmos)[0], gates(pmos)[0]
    column = poly.insert(pya.DBox(max(nmos_gate.left, pmos_gate.left), pmos_gate.top,
                                  min(nmos_gate.right, pmos_gate.right), nmos_gate.bottom)).dbox
    via(column.left + 0.15, delay_gate_level, "GatPoly", "Metal1")
    inverter_gates[stage] = column.left + 0.15
    inverter_drains[stage] = span(terminals(nmos)[1], terminals(pmos)[1]).center().x

# cross-coupled pair: latch nodes from the nMOS drains up past the pMOS drains
latch = {}
for node, nmos, pmos in (("A", "MN1", "MP1"), ("B", "MN2", "MP2")):
    nmos_drain, pmos_drain = terminals(nmos)[1], terminals(pmos)[1]
    x = nmos_drain.center().x
    span(nmos_drain, pmos_drain)
    latch[node] = wire(1, x, nmos_drain.center().y, x, cross_levels[node])

# pMOS gates contacted above their diffusions
pair_gates = {}
for name in ("MP1", "MP2"):
    gate = gates(name)[0]
    poly.insert(pya.DBox(gate.left, gate.top, gate.right, pair_gate_level + 0.15))
    via(gate.center().x, pair_gate_level, "GatPoly", "Metal1")
    pair_gates[name] = gate.center().x

# each latch node crosses to the opposite pMOS gate on Metal2
for node, gate in (("A", "MP2"), ("B", "MP1")):
    start, level = latch[node].center().x, cross_levels[node]
    via(start, level, "Metal1", "Metal2")
    wire(2, start, level, pair_gates[gate], level)
    via(pair_gates[gate], level, "Metal1", "Metal2")
    wire(1, pair_gates[gate], level, pair_gates[gate], pair_gate_level)

# nMOS gates contacted below their diffusions, joined, and taken to the edges on Metal2
inputs = {}
for name, edge in (("MN1", edge_left), ("MN2", edge_right)):
    heads = []
    for gate in gates(name):
        poly.insert(pya.DBox(gate.left, input_level - 0.15, gate.right, gate.bottom))
        via(gate.center().x, input_level, "GatPoly", "Metal1")
        heads.append(gate.center().x)
    wire(1, heads[0], input_level, heads[-1], input_level)
    middle = (heads[0] + heads[-1]) / 2
    via(middle, input_level, "Metal1", "Metal2")
    inputs[name] = to_edge(2, middle, input_level, edge)

# NODEB to the NODEC inverter, NODEC to the OUT driver and up to the delay stage
wire(1, latch["B"].center().x, gap_level, inverter_gates["5"], gap_level)
wire(1, inverter_drains["5"], gap_level, inverter_gates["3"], gap_level)
to_metal3(inverter_drains["5"], nodec_level)
wire(3, inverter_drains["5"], nodec_level, inverter_drains["5"], delay_gate_level)
to_metal3(inverter_drains["5"], delay_gate_level)
wire(1, inverter_drains["5"], delay_gate_level, inverter_gates["7"], delay_gate_level)
# NODEE to the NODEF inverter, NODEF over the long nMOS and down to the OUT_LATE inverter
wire(1, inverter_drains["7"], delay_gate_level, inverter_gates["8"], delay_gate_level)
to_metal3(inverter_drains["8"], delay_node_level)
wire(3, inverter_drains["8"], delay_node_level, inverter_gates["6"], delay_node_level)
wire(3, inverter_gates["6"], delay_node_level, inverter_gates["6"], nodec_level)
to_metal3(inverter_gates["6"], nodec_level)
wire(1, inverter_gates["6"], gap_level, inverter_gates["6"], nodec_level)
# delay capacitor over MN7, top plate to NODEE on TopMetal1, bottom plate to the delay stage's tie
plate_x = (inverter_drains["7"] + inverter_gates["8"]) / 2
capacitor_right = plate_x - plate_space
capacitor_top = delay_vss_bar.center().y - plate_tie_space
capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{capacitor_side:g}u", "l": f"{capacitor_side:g}u"})
capacitor_origin = pya.DPoint(capacitor_right - capacitor_side, capacitor_top - capacitor_side)
top.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(capacitor_origin.x, capacitor_origin.y)))
capacitor_x = capacitor_origin.x + capacitor_side / 2
via(plate_x, delay_gate_level, "Metal1", "TopMetal1", 2)
# TopMetal1 as wide as the via's pad (TM1.a)
wire(6, capacitor_x, delay_gate_level, plate_x, delay_gate_level, 1.64)
via(capacitor_x, delay_vss_bar.center().y, "Metal1", "Metal5", 2)
# OUT_LATE to the OUTB driver, outputs to the edges
wire(1, inverter_drains["6"], gap_level, inverter_gates["4"], gap_level)
out_bar = to_edge(1, inverter_drains["3"], gap_level, edge_right)
outb_bar = to_edge(1, inverter_drains["4"], gap_level, edge_left)
via(inverter_drains["6"], late_level, "Metal1", "Metal2")
late_bar = to_edge(2, inverter_drains["6"], late_level, edge_left)

# The delay stage's substrate tie reaches VSS on Metal3 at the left edge, clear of VDDL.
strap_x = left + 0.1
wire(1, strap_x, vss_bar.center().y, strap_x, strap_level)
to_metal3(strap_x, strap_level)
wire(3, strap_x, strap_level, strap_x, delay_vss_bar.center().y)
to_metal3(strap_x, delay_vss_bar.center().y)

# The logic supply has no device here. Its rail runs over VSS for the level above to join.
vddl_bar = metal2.insert(pya.DBox(edge_left, vss_bar.bottom, edge_right, vss_bar.top)).dbox

# one well over both pMOS rows and their tie, one thick oxide over the block
nwell.insert(pya.DBox(edge_left, pmos_bottom - well_margin, edge_right, delay_pmos_top + well_margin))
diffusions = pya.Region(top.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
thick_oxide.insert(top.dbbox() + diffusions.enlarged(0.3))

# ports
for metal, name, box in ((2, "IN", inputs["MN1"]), (2, "INB", inputs["MN2"]), (1, "OUT", out_bar),
                         (1, "OUTB", outb_bar), (2, "OUT_LATE", late_bar), (2, "VDDL", vddl_bar),
                         (1, "VDD", vdd_bar), (1, "VSS", vss_bar)):
    label(metal, name, box)

layout.write(output)
