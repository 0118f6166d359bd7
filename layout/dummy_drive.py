import pya

# device sizes, as in the schematic: PCell, width, length
devices = {
    "delay_n": ("nmosHV", 0.3, 7.0),
    "delay_p": ("pmosHV", 0.3, 2.0),
    "output_n": ("nmosHV", 1.0, 0.45),
    "output_p": ("pmosHV", 2.0, 0.4),
}

# Two inverters stand side by side, nMOS below and pMOS above, each with its drains aligned on
# its right. The output stage keeps its pMOS implant 0.31 um from the delay stage's (pSD.b).
stage_right = {"delay": 7.68, "output": 9.43}
pmos_bottom = 2.5
# the horizontal wires all run in the gap between the rows
gap_level = 1.75
tap_space = 0.5
# The kit's DRC wants an ntap1 1 um wide (NBL.a) and 0.62 um of NWell around it under ThickGateOx (NW.e1).
tap_width = 1.0
well_margin = 0.62
wire_width = 0.2

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dummy_drive")


def layer(number, datatype=0):
    return top.shapes(layout.layer(number, datatype))


poly, metal1, nwell, thick_oxide = (layer(n) for n in (5, 8, 31, 44))
pins = {1: layer(8, 2)}
texts = {1: layer(8, 25)}


def boxes(instance, number):
    found = instance.cell.shapes(layout.layer(number, 0)).each()
    return [shape.dbox.transformed(instance.dcplx_trans) for shape in found if shape.is_box()]


def place(cell, x, y, right=False):
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, 0)))
    active = boxes(instance, 1)
    edge = max(box.right for box in active) if right else min(box.left for box in active)
    instance.transform(pya.DTrans(x - edge, y - min(box.bottom for box in active)))
    return instance


def diffusion(instance):
    return max(boxes(instance, 1), key=lambda box: box.area())


def strips(instance):
    return sorted(boxes(instance, 8), key=lambda box: box.left)


vias = {}


def via(x, y, bottom, upper):
    key = (bottom, upper)
    if key not in vias:
        vias[key] = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1})
    top.insert(pya.DCellInstArray(vias[key].cell_index(), pya.DTrans(x, y)))


def wire(x1, y1, x2, y2, width=wire_width):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).enlarged(width / 2)
    metal1.insert(box)
    return box


def to_edge(x, y, edge):
    box = pya.DBox(min(x, edge), y - wire_width / 2, max(x, edge), y + wire_width / 2)
    metal1.insert(box)
    return box


def span(first, second):
    joined = pya.DBox(min(first.left, second.left), min(first.bottom, second.bottom),
                      max(first.right, second.right), max(first.top, second.top))
    metal1.insert(joined)
    return joined


def label(name, box):
    pins[1].insert(box)
    texts[1].insert(pya.DText(name, box.center().x, box.center().y))


# devices
mos = {}
for name, (pcell, width, length) in devices.items():
    cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})
    stage = name.split("_")[0]
    mos[name] = place(cell, stage_right[stage], pmos_bottom if pcell == "pmosHV" else 0.0, True)

# substrate tie under the nMOS row and well tie over the pMOS row
left = min(diffusion(instance).left for instance in mos.values())
right = max(diffusion(instance).right for instance in mos.values())
pmos_top = max(diffusion(mos[name]).top for name in ("delay_p", "output_p"))
substrate_tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{right - left:g}u", "l": "0.6u"})
substrate_tie = place(substrate_tap, left, -tap_space - 0.6)
well_tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - left:g}u", "l": f"{tap_width:g}u"})
well_tie = place(well_tap, left, pmos_top + tap_space)
vss_bar = max(boxes(substrate_tie, 8), key=lambda box: box.area())
vdd_bar = max(boxes(well_tie, 8), key=lambda box: box.area())
# rails and ports reach the cell's edges, which the well sets
edge_left, edge_right = left - well_margin, right + well_margin
vss_bar, vdd_bar = (metal1.insert(pya.DBox(edge_left, bar.bottom, edge_right, bar.top)).dbox for bar in (vss_bar, vdd_bar))

stages = {}
for stage in stage_right:
    nmos, pmos = mos[f"{stage}_n"], mos[f"{stage}_p"]
    nmos_source, nmos_drain = strips(nmos)
    pmos_source, pmos_drain = strips(pmos)
    # sources to the rails, drains joined across the gap
    span(nmos_source, pya.DBox(nmos_source.left, vss_bar.center().y, nmos_source.right, vss_bar.center().y))
    span(pmos_source, pya.DBox(pmos_source.left, vdd_bar.center().y, pmos_source.right, vdd_bar.center().y))
    drain = span(nmos_drain, pmos_drain)
    # one gate column across the gap, as wide as the shorter gate, contacted on its source side
    nmos_gate, pmos_gate = boxes(nmos, 5)[0], boxes(pmos, 5)[0]
    column = pya.DBox(max(nmos_gate.left, pmos_gate.left), nmos_gate.top,
                      min(nmos_gate.right, pmos_gate.right), pmos_gate.bottom)
    poly.insert(column)
    gate_x = column.left + 0.15
    via(gate_x, gap_level, "GatPoly", "Metal1")
    stages[stage] = (gate_x, drain)

# input from the left edge, delay node to the output stage's gate, output to the right edge
delay_gate, delay_drain = stages["delay"]
output_gate, output_drain = stages["output"]
in_bar = to_edge(delay_gate, gap_level, edge_left)
wire(delay_drain.center().x, gap_level, output_gate, gap_level)
out_bar = to_edge(output_drain.center().x, gap_level, edge_right)

# one well over the pMOS row and its tie, one thick oxide over the block
well_active = boxes(well_tie, 1)[0]
nwell.insert(pya.DBox(edge_left, pmos_bottom - well_margin, edge_right, well_active.top + well_margin))
diffusions = pya.Region(top.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
thick_oxide.insert(top.dbbox() + diffusions.enlarged(0.3))

# ports
for name, box in (("IN", in_bar), ("OUT", out_bar), ("VDD", vdd_bar), ("VSS", vss_bar)):
    label(name, box)

layout.write(output)
