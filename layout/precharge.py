import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
NWELL = (31, 0)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("precharge")


def layer(spec):
    return layout.layer(*spec)


def box(spec, left, bottom, right, top_edge):
    top.shapes(layer(spec)).insert(pya.DBox(left, bottom, right, top_edge))


def mirrored_box(spec, left, bottom, right, top_edge):
    box(spec, left, bottom, right, top_edge)
    box(spec, -right, bottom, -left, top_edge)


def place(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    code = pya.DTrans.M90 if mirror else pya.DTrans.R0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(code, x, y)))


def port(name, metal, pin, label, left, bottom, right, top_edge):
    box(metal, left, bottom, right, top_edge)
    box(pin, left, bottom, right, top_edge)
    centre = pya.DTrans((left + right) / 2, (bottom + top_edge) / 2)
    text = pya.DText(name, centre)
    text.size = 0.2
    top.shapes(layer(label)).insert(text)


# devices, symmetric about x = 0
precharge = {"w": "0.6u", "l": "0.13u", "ng": "1"}
equalizer = {"w": "0.3u", "l": "0.13u", "ng": "1"}
place("pmos", precharge, -1.425, 0)
place("pmos", equalizer, -0.405, 0)
place("pmos", precharge, 1.425, 0, mirror=True)

# well tie on vdd
# The tap's nBuLay is 0.48 um larger than its Activ and must be 1 um wide both ways (NBL.a).
tap_bottom = 1.1
tap_length = 0.6
place("ntap1", {"w": "1u", "l": f"{tap_length}u"}, -0.5, tap_bottom)

left, right = -1.735, 1.735
bottom, top_edge = -0.64, tap_bottom + tap_length + 0.24
box(NWELL, left, -0.31, right, top_edge)

# gates joined below the channels
# via_stack needs its via counts as integers. With one Via1 it fails inside the kit's code, so the bitline vias
# below are plain shapes.
box(GATPOLY, -1.085, -0.34, 1.085, -0.18)
place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}, 0, -0.49)
port("pre_n", METAL1, METAL1_PIN, METAL1_LABEL, left, -0.62, right, -0.36)

# sources up to the vdd rail
mirrored_box(METAL1, -1.355, 0.6, -1.195, tap_bottom + 0.02)
port("vdd", METAL1, METAL1_PIN, METAL1_LABEL, left, tap_bottom + 0.02, right, tap_bottom + tap_length - 0.02)

# drains to the equalizer, then up to the bitlines
mirrored_box(METAL1, -0.845, 0, -0.175, 0.3)
mirrored_box(VIA1, -0.605, 0.055, -0.415, 0.245)
port("bl", METAL2, METAL2_PIN, METAL2_LABEL, -0.66, bottom, -0.36, top_edge)
port("blb", METAL2, METAL2_PIN, METAL2_LABEL, 0.36, bottom, 0.66, top_edge)

layout.write(out)
