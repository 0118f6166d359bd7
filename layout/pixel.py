import pya

# device sizes, as in the schematic: PCell, width, length, fingers
devices = {
    "input": ("nmosHV", 5.0, 0.9, 1),
    "cascode": ("nmosHV", 12.0, 5.0, 1),
    "load_cascode": ("pmosHV", 3.0, 4.0, 3),
    "load": ("pmosHV", 3.0, 5.0, 3),
    "reset": ("nmosHV", 0.6, 0.45, 1),
    "reset_dummy": ("nmosHV", 0.32, 0.45, 1),
    "reset_middle": ("nmosHV", 0.3, 0.45, 1),
    "follower": ("pmosHV", 4.0, 0.8, 1),
    "select": ("nmosHV", 2.0, 0.45, 1),
}
load_side = 18.0
feedback_side = 3.7

# lower left corner of each diffusion
corners = {
    "reset_middle": (-1.6, 0.85),
    "reset": (-0.17, 0.85),
    "reset_dummy": (1.26, 0.85),
    "input": (3.4, 1.1),
    "cascode": (3.4, 3.2),
    "load_cascode": (1.0, 10.7),
    "load": (1.0, 12.6),
    "select": (19.35, 0.6),
    "follower": (19.0, 4.0),
}
# the amplifier's nMOS lie on their side
rotated = {"input", "cascode"}

# The feedback units stand left of the load capacitor, whose top plate is OUT, because
# TopMetal1 keeps 1.64 um between nets (TM1.b).
feedback_left = -7.25
feedback_gap = 2.0
plate_via_x = -2.3

# levels of the horizontal wires
pd_level = 1.89
out_level = 8.8
middle_level = 3.7
out_column_level = 5.6
source_level = 12.15
tap_level = -0.3
rst_level = -0.2

head_reach = 0.35
wire_width = 0.3
# The kit's DRC wants an ntap1 1 um wide (NBL.a) and 0.62 um of NWell around it under ThickGateOx (NW.e1).
tap_width = 1.0
well_margin = 0.62
tap_space = 0.6

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pixel")


def layer(number, datatype=0):
    return top.shapes(layout.layer(number, datatype))


poly, metal1, metal2, metal3, top_metal, nwell, thick_oxide = (
    layer(n) for n in (5, 8, 10, 30, 126, 31, 44))
metals = {1: metal1, 2: metal2, 3: metal3}
pins = {n: layer(number, 2) for n, number in ((1, 8), (2, 10), (3, 30))}
texts = {n: layer(number, 25) for n, number in ((1, 8), (2, 10), (3, 30))}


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
            "b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows})
    top.insert(pya.DCellInstArray(vias[key].cell_index(), pya.DTrans(x, y)))


def wire(metal, x1, y1, x2, y2, width=wire_width):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).enlarged(width / 2)
    metals[metal].insert(box)
    return box


def label(metal, name, box):
    pins[metal].insert(box)
    texts[metal].insert(pya.DText(name, box.center().x, box.center().y))


# devices
mos = {}
for name, (pcell, width, length, fingers) in devices.items():
    cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
    x, y = corners[name]
    mos[name] = place(cell, x, y, 1 if name in rotated else 0)


def strips(name):
    found = boxes(mos[name], 8)
    return sorted(found, key=lambda box: (box.center().y, box.left) if name in rotated else box.left)


def diffusion(name):
    found = boxes(mos[name], 1)
    return max(found, key=lambda box: box.area())


# gate heads past the diffusion
def head(name, side):
    active = diffusion(name)
    contacts = []
    for gate in boxes(mos[name], 5):
        if side in ("down", "up"):
            y = active.bottom - head_reach if side == "down" else active.top + head_reach
            poly.insert(pya.DBox(gate.left, min(y - 0.15, gate.bottom), gate.right, max(y + 0.15, gate.top)))
            via(gate.center().x, y, "GatPoly", "Metal1", max(1, int(gate.width() / 0.6)), 1)
            contacts.append(pya.DPoint(gate.center().x, y))
        else:
            x = active.left - head_reach if side == "left" else active.right + head_reach
            poly.insert(pya.DBox(min(x - 0.15, gate.left), gate.bottom, max(x + 0.15, gate.right), gate.top))
            via(x, gate.center().y, "GatPoly", "Metal1", 1, max(1, int(gate.height() / 0.6)))
            contacts.append(pya.DPoint(x, gate.center().y))
    return contacts


heads = {
    "input": head("input", "left"),
    "cascode": head("cascode", "right"),
    "load_cascode": head("load_cascode", "down"),
    "load": head("load", "up"),
    "reset": head("reset", "down"),
    "reset_dummy": head("reset_dummy", "down"),
    "reset_middle": head("reset_middle", "down"),
    "follower": head("follower", "up"),
    "select": head("select", "down"),
}

# capacitors
load_capacitor = layout.create_cell("cmim", "SG13_dev", {"w": f"{load_side:g}u", "l": f"{load_side:g}u"})
feedback_unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{feedback_side:g}u", "l": f"{feedback_side:g}u"})
top.insert(pya.DCellInstArray(load_capacitor.cell_index(), pya.DTrans(0, 0)))
feedback_bottoms = [pd_level - feedback_side / 2, pd_level + feedback_side / 2 + feedback_gap]
for bottom in feedback_bottoms:
    top.insert(pya.DCellInstArray(feedback_unit.cell_index(), pya.DTrans(feedback_left, bottom)))


def stub(strip, y):
    end = strip.top if y > strip.center().y else strip.bottom
    metal1.insert(pya.DBox(strip.left, min(y, end), strip.right, max(y, end)))


def bridge(cap_left, cap_bottom, side):
    # TopMetal1 from a feedback unit's top plate to its via column
    middle = cap_bottom + side / 2
    top_metal.insert(pya.DBox(cap_left + side - 0.5, middle - 0.82, plate_via_x, middle + 0.82))
    return middle


# substrate tie under the amplifier, joined to the load capacitor's bottom plate
tie_left, tie_right = diffusion("input").left, diffusion("select").right
substrate_tie = layout.create_cell("ptap1", "SG13_dev", {"w": f"{tie_right - tie_left:g}u", "l": "0.6u"})
place(substrate_tie, tie_left, tap_level - 0.3)
vss_bar = wire(1, tie_left + 0.2, tap_level, tie_right - 0.2, tap_level)
# The plate vias sit 0.05 um low so that Via4 stays outside the MIM.
for x in (6.0, 10.0, 14.0, 17.5):
    via(x, tap_level - 0.05, "Metal1", "Metal5", 2, 2)

# input and cascode
input_source, input_drain = strips("input")
cascode_source = strips("cascode")[0]
for x in (input_source.left + 0.5, input_source.center().x, input_source.right - 0.5):
    wire(1, x, tap_level, x, input_source.center().y)
    wire(1, x, input_drain.center().y, x, cascode_source.center().y)
vcn = heads["cascode"][0]
vcn_bar = wire(1, vcn.x, vcn.y - 2.0, vcn.x, vcn.y + 2.0)

# load and its cascode, with the shared source in the gap between them
load = strips("load")
load_cascode = strips("load_cascode")
for strip in load[1::2] + load_cascode[0::2]:
    stub(strip, source_level)
wire(1, load_cascode[0].center().x, source_level, load[3].center().x, source_level)
# one pSD across the gap, which is narrower than pSD.b
implant = [boxes(mos[name], 14)[0] for name in ("load_cascode", "load")]
layer(14).insert(pya.DBox(implant[0].left, implant[0].top - 0.01, implant[0].right, implant[1].bottom + 0.01))
vcp_first, vcp_last = heads["load_cascode"][0], heads["load_cascode"][-1]
vcp_bar = wire(1, vcp_first.x, vcp_first.y, vcp_last.x, vcp_last.y)
vbp_first, vbp_last = heads["load"][0], heads["load"][-1]
vbp_bar = wire(1, vbp_first.x, vbp_first.y, vbp_last.x, vbp_last.y)
for strip in load_cascode[1::2]:
    x = strip.center().x
    via(x, strip.center().y, "Metal1", "Metal2", 1, 2)
    via(x, out_level, "Metal1", "Metal2", 1, 2)
    wire(2, x, strip.center().y, x, out_level, 0.2)

# supply well tie along the top of the load
load_active = diffusion("load")
well_tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{load_active.width():g}u", "l": f"{tap_width:g}u"})
tie = place(well_tie, load_active.left, heads["load"][0].y + 0.65)
tie_active = boxes(tie, 1)[0]
tie_metal = max(boxes(tie, 8), key=lambda box: box.area())
metal1.insert(tie_metal)
for strip in load[0::2]:
    x = strip.center().x
    via(x, strip.center().y, "Metal1", "Metal2", 1, 2)
    via(x, tie_metal.center().y, "Metal1", "Metal2", 1, 2)
    wire(2, x, strip.center().y, x, tie_metal.center().y, 0.2)
supply_well = pya.DBox(load_active.left - well_margin, diffusion("load_cascode").bottom - well_margin,
                       load_active.right + well_margin, tie_active.top + well_margin)
nwell.insert(supply_well)

# middle-node reset, reset switch and its dummy, in a row under the integrating node
reset_middle = strips("reset_middle")
reset = strips("reset")
dummy = strips("reset_dummy")
for strip in reset[1:] + dummy:
    stub(strip, pd_level)
out_join = wire(1, reset_middle[1].left, reset_middle[1].center().y, reset[0].right, reset_middle[1].center().y)
out_column_x = out_join.center().x
via(out_column_x, out_join.center().y, "Metal1", "Metal3", 2, 2)
for point in heads["reset_middle"] + heads["reset"]:
    wire(1, point.x, point.y, point.x, rst_level, 0.2)
rst_bar = wire(1, heads["reset_middle"][0].x, rst_level, heads["reset"][0].x, rst_level)
rstb_point = heads["reset_dummy"][0]
via(rstb_point.x, rstb_point.y, "Metal1", "Metal2", 2, 1)
rstb_bar = wire(2, rstb_point.x, rstb_point.y, rstb_point.x + 1.0, rstb_point.y)

# integrating node
pd_bar = wire(1, plate_via_x, pd_level, heads["input"][0].x, pd_level)
feedback_input = bridge(feedback_left, feedback_bottoms[0], feedback_side)
via(plate_via_x, feedback_input, "Metal1", "TopMetal1", 2, 2)

# middle node
plate_right = feedback_left + feedback_side + 0.6
via(plate_right, middle_level, "Metal2", "Metal5", 2, 2)
wire(2, plate_right, middle_level, plate_via_x, middle_level, 0.62)
feedback_output = bridge(feedback_left, feedback_bottoms[1], feedback_side)
via(plate_via_x, feedback_output, "Metal2", "TopMetal1", 2, 2)
wire(2, plate_via_x, middle_level, plate_via_x, feedback_output, 0.2)
# The middle-node reset reaches the bottom plate under the integrating node's via, not across PD.
middle_start = reset_middle[0].center()
via(middle_start.x, middle_start.y, "Metal1", "Metal2", 2, 1)
wire(2, middle_start.x, middle_start.y, plate_right, middle_start.y, 0.2)
via(plate_right, middle_start.y, "Metal2", "Metal5", 2, 2)

# output
out_plate_via = (heads["follower"][0].x, out_level - 0.2)
out_bar = wire(1, out_column_x, out_level, out_plate_via[0], out_level)
via(plate_right, out_column_level, "Metal3", "Metal5", 2, 2)
wire(3, plate_right, out_column_level, out_column_x, out_column_level)
wire(3, out_column_x, out_join.center().y, out_column_x, out_level)
via(out_column_x, out_level, "Metal1", "Metal3", 2, 2)
top_metal.insert(pya.DBox(load_side - 0.5, out_plate_via[1] - 0.82, out_plate_via[0], out_plate_via[1] + 0.82))
via(*out_plate_via, "Metal1", "TopMetal1", 2, 2)

# follower in its own well, tied to COL, and the row select
follower = strips("follower")
select = strips("select")
stub(select[1], follower[1].bottom)
stub(select[0], tap_level)
follower_active = diffusion("follower")
column_tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{tap_width:g}u", "l": f"{follower_active.height():g}u"})
column_tie = place(column_tap, follower_active.right + tap_space, follower_active.bottom)
column_tie_metal = max(boxes(column_tie, 8), key=lambda box: box.area())
column_y = follower_active.center().y
for x in (follower[0].center().x, column_tie_metal.center().x):
    via(x, column_y, "Metal1", "Metal2", 1, 2)
col_bar = wire(2, follower[0].center().x, column_y, column_tie_metal.center().x, column_y)
nwell.insert(pya.DBox(follower_active.left - well_margin, follower_active.bottom - well_margin,
                      boxes(column_tie, 1)[0].right + well_margin, follower_active.top + well_margin))
sel_point = heads["select"][0]
sel_bar = wire(1, sel_point.x, sel_point.y, sel_point.x + 1.5, sel_point.y)

# one thick oxide over the block, 0.27 um past every diffusion (TGO.a)
diffusions = pya.Region(top.begin_shapes_rec(layout.layer(1, 0))).bbox().to_dtype(layout.dbu)
thick_oxide.insert(top.dbbox() + diffusions.enlarged(0.3))

# ports
for metal, name, box in ((1, "PD", pd_bar), (2, "COL", col_bar), (1, "RST", rst_bar), (2, "RSTB", rstb_bar),
                         (1, "SEL", sel_bar), (1, "VBP", vbp_bar), (1, "VCP", vcp_bar), (1, "VCN", vcn_bar),
                         (1, "VDD", tie_metal), (1, "VSS", vss_bar)):
    label(metal, name, box)

layout.write(output)
