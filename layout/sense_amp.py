import pya

# The cell is drawn about the vertical axis x = 0. Most geometry is given once
# for the right half (the n side, x2) in the outward coordinate u and mirrored
# onto the left half (the p side, x1).

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("sense_amp")

ACTIV, POLY, CONT = ly.layer(1, 0), ly.layer(5, 0), ly.layer(6, 0)
M1, M2, M3 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(30, 0)
VIA1, VIA2, NWELL, PSD = ly.layer(19, 0), ly.layer(29, 0), ly.layer(31, 0), ly.layer(14, 0)
LABEL = {M1: ly.layer(8, 25), M2: ly.layer(10, 25)}

SIDES = (-1, 1)


# helpers

def rect(layer, s, u1, y1, u2, y2):
    top.shapes(layer).insert(pya.DBox(s * u1, y1, s * u2, y2))


def vline(layer, s, u, y1, y2, width=0.16):
    rect(layer, s, u - width / 2, y1, u + width / 2, y2)


def hline(layer, s, y, u1, u2, width=0.3):
    rect(layer, s, u1, y - width / 2, u2, y + width / 2)


def via1(s, u, y, pad=True):
    rect(VIA1, s, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
    rect(M2, s, u - 0.15, y - 0.15, u + 0.15, y + 0.15)
    if pad:
        rect(M1, s, u - 0.15, y - 0.15, u + 0.15, y + 0.15)


def via2(s, u, y):
    rect(VIA2, s, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
    rect(M2, s, u - 0.2, y - 0.2, u + 0.2, y + 0.2)
    rect(M3, s, u - 0.15, y - 0.15, u + 0.15, y + 0.15)


# Metal1 end caps run along y
def poly_contact(s, u, y):
    rect(CONT, s, u - 0.08, y - 0.08, u + 0.08, y + 0.08)
    rect(M1, s, u - 0.08, y - 0.13, u + 0.08, y + 0.13)


def label(layer, text, x, y):
    top.shapes(LABEL[layer]).insert(pya.DText(text, x, y))


def place(cell, s, trans):
    if s < 0:
        trans = pya.DTrans.M90 * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


# Activ centred on u = uc, bottom at y0
def device(name, s, uc, y0, **params):
    cell = pcell(name, **params)
    box = cell.dbbox_per_layer(ACTIV)
    place(cell, s, pya.DTrans(uc - box.center().x, y0 - box.bottom))


def tap(name, s, u0, y0, width, length):
    place(pcell(name, w=f"{width}u", l=f"{length}u"), s, pya.DTrans(u0, y0))


# pair row, A B B A between dummies, sources on the tail bus at y = 1
A, B, DUMMY = 3.3, 1.1, 5.5
IN_LOW, IN_HIGH, SAE_RISER = -1.5, -0.9, 4.2
NEAR, FAR, SPINE = 3.2, 2.6, 7.7
PAIR = dict(w="4u", l="0.2u", ng="2")

for s in SIDES:
    for uc in (A, B, DUMMY):
        device("nmos", s, uc, 0.0, **PAIR)
        rect(POLY, s, uc - 0.39, -0.48, uc + 0.39, -0.15)
        poly_contact(s, uc, -0.33)

    # gates down to inp and inn, drains up to x1 and x2
    for uc, gate_bus, drain_bus in ((A, IN_LOW if s < 0 else IN_HIGH, NEAR if s < 0 else FAR),
                                    (B, IN_HIGH if s < 0 else IN_LOW, FAR if s < 0 else NEAR)):
        vline(M1, s, uc, -0.33, gate_bus)
        via1(s, uc, gate_bus)
        vline(M1, s, uc, 2.0, drain_bus)
        via1(s, uc, drain_bus)
        for strip in (-0.58, 0.58):
            via1(s, uc + strip, 1.0)

    # dummy strips and gate to the tap column
    for strip in (-0.58, 0.0, 0.58):
        vline(M1, s, DUMMY + strip, -0.46, 0.1)
    rect(M1, s, DUMMY - 0.66, -0.46, 6.8, -0.2)
    tap("ptap1", s, 6.6, 0.0, 0.5, 5.0)
    rect(M1, s, 6.68, -5.0, 7.02, 0.2)

hline(M2, 1, 1.0, -A - 0.73, A + 0.73)

# The inputs float while the amplifier decides, so a difference in their wiring is an offset: they change tracks
# on the axis, as x1 and x2 do. inp crosses on Metal3, over the tail riser.
hline(M2, 1, IN_LOW, -A - 0.15, -0.45)
via2(1, -0.6, IN_LOW)
rect(M3, 1, -0.75, IN_LOW - 0.15, 0.75, IN_HIGH + 0.15)
via2(1, 0.6, IN_HIGH)
hline(M2, 1, IN_HIGH, 0.45, A + 0.15)
hline(M2, 1, IN_HIGH, -A - 0.15, 0.15)
rect(M2, 1, -0.15, IN_LOW - 0.15, 0.15, IN_HIGH + 0.15)
hline(M2, 1, IN_LOW, -0.15, A + 0.15)
label(M2, "inp", -2.0, IN_LOW)
label(M2, "inn", -2.0, IN_HIGH)

# x1 and x2 change tracks on the axis, so each runs on the track near the
# latch in its own half and on the far one in the other; x1 crosses on Metal1
hline(M2, 1, NEAR, -SPINE - 0.15, -0.45)
hline(M2, 1, FAR, 0.45, A + 0.15)
via1(1, -0.6, NEAR)
via1(1, 0.6, FAR)
rect(M1, 1, -0.75, FAR + 0.15, 0.75, NEAR - 0.15)
hline(M2, 1, FAR, -A - 0.15, 0.15)
rect(M2, 1, -0.15, FAR - 0.15, 0.15, NEAR + 0.15)
hline(M2, 1, NEAR, -0.15, SPINE + 0.15)

# tail, gate stacked up to the sae line on Metal3
device("nmos", 1, 0.0, -4.0, w="4u", l="0.13u", ng="2")
rect(POLY, 1, -0.32, -4.5, 0.32, -4.15)
poly_contact(1, 0.0, -4.35)
via1(1, 0.0, -4.35)
via2(1, 0.0, -4.35)
vline(M1, 1, 0.0, -2.0, 1.0)
via1(1, 0.0, 1.0)
for s in SIDES:
    vline(M1, s, 0.51, -5.0, -3.9)
    tap("ptap1", s, 1.2, -4.0, 0.5, 2.0)
    rect(M1, s, 1.28, -5.0, 1.62, -3.8)

# latch, drains straight up to the pmos, gates crossed through the two tracks
LATCH, LATCH_Y, PMOS_Y = 2.0, 4.2, 7.6
GATE = LATCH + 0.61
LOW, HIGH = LATCH_Y + 1.9, LATCH_Y + 2.5
SAE, VDD = PMOS_Y + 1.5, PMOS_Y + 2.25

for s in SIDES:
    device("nmos", s, LATCH, LATCH_Y, w="2u", l="0.26u", ng="2")
    for strip in (-0.64, 0.64):
        vline(M1, s, LATCH + strip, LATCH_Y - 0.5, LATCH_Y + 0.1)
    rect(M1, s, LATCH - 0.72, LATCH_Y - 0.5, LATCH + 0.72, LATCH_Y - 0.34)
    vline(M1, s, LATCH, NEAR, LATCH_Y - 0.4, 0.3)
    via1(s, LATCH, NEAR)
    rect(POLY, s, LATCH - 0.45, LATCH_Y + 1.15, LATCH + 0.79, LATCH_Y + 1.48)
    poly_contact(s, LATCH + 0.64, LATCH_Y + 1.33)

    device("pmos", s, LATCH, PMOS_Y, w="1.5u", l="0.2u", ng="2")
    rect(POLY, s, LATCH - 0.39, PMOS_Y - 0.48, LATCH + 0.73, PMOS_Y - 0.15)
    poly_contact(s, LATCH + 0.58, PMOS_Y - 0.33)
    for strip in (-0.58, 0.58):
        vline(M1, s, LATCH + strip, PMOS_Y + 0.6, VDD)

    vline(M1, s, LATCH, LATCH_Y + 1.0, PMOS_Y)
    via1(s, LATCH, HIGH)
    rect(M1, s, GATE - 0.11, LATCH_Y + 1.2, GATE + 0.11, PMOS_Y - 0.2)
    via1(s, GATE, LOW)

# outn runs high on the left and low on the right, outp the other way round;
# outn crosses on Metal1
hline(M2, 1, HIGH, -3.495, -0.45)
via1(1, -0.6, HIGH)
rect(M1, 1, -0.75, LOW + 0.15, 0.75, HIGH - 0.15)
via1(1, 0.6, LOW)
hline(M2, 1, LOW, 0.45, GATE + 0.15)
hline(M2, 1, LOW, -GATE - 0.15, 0.15)
rect(M2, 1, -0.15, LOW - 0.15, 0.15, HIGH + 0.15)
hline(M2, 1, HIGH, -0.15, 3.495)
label(M2, "outp", -1.2, LOW)
label(M2, "outn", 1.2, LOW)

# reset, drains on the axis side, gate contacts above the drains
for s in SIDES:
    for uc, drain_bus in ((3.6, HIGH), (4.8, NEAR)):
        device("pmos", s, uc, PMOS_Y, w="0.5u", l="0.13u", ng="1")
        drain, source = uc - 0.255, uc + 0.255
        rect(POLY, s, drain - 0.15, PMOS_Y + 0.65, uc + 0.065, PMOS_Y + 0.98)
        poly_contact(s, drain, PMOS_Y + 0.83)
        vline(M1, s, drain, PMOS_Y + 0.7, SAE)
        via1(s, drain, SAE)
        vline(M1, s, drain, drain_bus, PMOS_Y + 0.1)
        via1(s, drain, drain_bus)
        vline(M1, s, source, PMOS_Y + 0.4, VDD)
    tap("ntap1", s, 6.0, PMOS_Y, 1.0, 1.0)
    rect(M1, s, 6.08, PMOS_Y + 0.9, 6.92, VDD)

rect(NWELL, 1, -7.24, PMOS_Y - 0.65, 7.24, PMOS_Y + 1.4)
rect(PSD, 1, -5.385, PMOS_Y - 0.3, 5.385, PMOS_Y + 1.05)
hline(M2, 1, SAE, -4.545 - 0.15, 4.545 + 0.15)

# sae rises while the inputs float, so it climbs on both sides of the core rather than along the axis, where the
# input and x tracks change over
hline(M3, 1, -4.35, -SAE_RISER, SAE_RISER)
for s in SIDES:
    vline(M3, s, SAE_RISER, -4.35, SAE, 0.3)
    via2(s, SAE_RISER, SAE)
label(M2, "sae", 1.0, SAE)

# ground rail, shared by the taps of the pair, the tail and the banks
RAIL_VSS, EDGE = -5.0, 20.2

hline(M1, 1, RAIL_VSS, -EDGE, EDGE, 0.44)
hline(M1, 1, VDD, -EDGE, EDGE, 0.5)
label(M1, "vss", 0.0, RAIL_VSS)
label(M1, "vdd", 0.0, VDD)

# trim line ends, bits 0 to 4, where the line drivers in code_hold connect
LINES = ((17.555, -7.51), (15.63, -7.51), (13.71, -6.685), (12.1, -6.68), (8.415, -6.68))

# trim banks, bit k as one row of 2^k fingers, bit 4 nearest the rail; a row's
# source and drain bar runs out to its line's riser on Metal2
BANK = 8.0
PITCH = 0.635

for s in SIDES:
    for bit, (line, pin) in enumerate(LINES):
        fingers = 2 ** bit
        y0 = -4.0 + 1.3 * (4 - bit)
        place(pcell("nmos", w=f"{0.15 * fingers:.2f}u", l="0.195u", ng=str(fingers)), s, pya.DTrans(BANK, y0))
        last = BANK + PITCH * fingers
        rect(POLY, s, SPINE - 0.15, y0 + 0.40, last - PITCH + 0.62, y0 + 0.70)
        rect(CONT, s, SPINE - 0.08, y0 + 0.47, SPINE + 0.08, y0 + 0.63)
        for strip in range(fingers + 1):
            vline(M1, s, BANK + 0.15 + PITCH * strip, y0 - 0.42, y0 + 0.1)
        rect(M1, s, BANK + 0.07, y0 - 0.42, max(last + 0.23, line + 0.15), y0 - 0.12)
        via1(s, line, y0 - 0.27)
        vline(M2, s, line, pin, y0 - 0.27, 0.2)
        rect(M2, s, line - 0.15, pin - 0.15, line + 0.15, pin + 0.15)
        label(M2, f"trim_{'p' if s < 0 else 'n'}{bit}", s * line, pin)
    vline(M1, s, SPINE, -4.0 + 0.42, NEAR)
    via1(s, SPINE, NEAR)
    tap("ptap1", s, 19.1, -4.0, 0.5, 5.6)
    rect(M1, s, 19.18, -5.0, 19.52, -3.8)


options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
options.write_context_info = False
ly.write(out, options)
