# ==============================================================================
# ketld_core.py : common-centroid layout of the output core
# ==============================================================================
# klayout -zz -r layout/ketld_core.py -rd out=build/gds/ketld_core.gds, with
# KLAYOUT_PATH at the kit's libs.tech/klayout so that its PCells load.

import math

import pya

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Each size also stands in cells/ketld_core.spice; change both together.
# Counts are a side and even, because each side has two columns (ABBA).

Q1_NX          = 5
Q1_DEVICES     = 4
Q3_NX          = 8
Q3_DEVICES     = 2
Q5_NX          = 1
Q5_DEVICES     = 4
DUMMY_NX       = 1

#                 width   length  segments   (um, and parallel segments a side)
RE             = (21.0,   1.35,   2)
LOAD           = (10.0,   3.58,   2)
RB             = (2.0,    2.72,   2)
RD             = (5.0,    5.9,    2)

# ------------------------------------------------------------------------------
# Floorplan rules (um)
# ------------------------------------------------------------------------------
HBT_GAP        = 1.2     # between HBT outlines
HBT_TOP        = 3.78    # npn13G2 outline above and below its emitter line
HBT_BOTTOM     = 3.33
COLLECTOR_TOP  = 3.6     # collector Metal1 extended up to here
RES_GAP        = 2.0     # between resistor segments
PAD            = 0.9     # metal beyond a resistor head, room for two via rows
CLEAR          = 0.3     # Metal2 pads to buses
BUS_LOW        = (-3.8, -3.4)   # base buses, from the row's emitter line
BUS_HIGH       = (-1.8, -1.4)
PLATE_Y        = 1.5     # collector plates, from the emitter line
STRAP_W        = 1.0     # emitter straps
STRAP_GAP      = 0.6
LINK_W         = 0.5     # collector straps, which carry no DC
STUB_W         = 1.0
# Wide runs hold the kit's 2 mA/um on Metal2 to Metal4 (SG13G2 process
# specification, section 2.15), each metal of a stack counted.
TAIL_H         = 4.0     # TAIL and BDTAIL buses, Metal2 and Metal3
TAIL_STUB_W    = 9.0     # TAIL takes 32 mA out through its stub
SUPPLY_H       = 4.0     # VCC bus, Metal3 and Metal4, 7.2 mA to R_B
# LP and LN are sized for the 25 mA peak of a side, which a held level keeps,
# rather than its 16 mA DC. Each arm of a bar carries half of it.
LN_BAR_H       = 4.0     # Metal2 and Metal3
LP_BAR_H       = 7.0     # Metal4
LN_LEAD_W      = 7.0     # Metal2 and Metal3
LP_LEAD_W      = 13.0    # Metal4
LINE_W         = 1.0     # input lines
LINE_GAP       = 3.0     # input lines to the dummy columns
LEAD_W         = 2.0     # output leads
LEAD_OFFSET    = 4.0     # output leads from the core's centre line
LEAD_GAP       = 2.0     # LP and LN leads to the output leads
BLOCK_GAP      = 6.0     # main block to base-drive block
TIE_GAP        = 1.0     # dummy to its substrate tie
TIE_BAR        = (0.9, 1.6)     # dummy's shorting bar beyond its base strip
RING_GAP       = 2.0
RING_W         = 0.78

# column order, P for the OUTP half
ORDER          = ("P", "N", "N", "P")

GRID           = 0.005
KIT            = "SG13_dev"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT           = 25
METALS         = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ketld_core")


def snap(value):
    return round(value / GRID) * GRID


def layer(name):
    return layout.layer(*LAYERS[name])


def box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def draw(name, area):
    top.shapes(layer(name)).insert(area)
    return area


def label(text, name, x, y):
    top.shapes(layout.layer(LAYERS[name][0], TEXT)).insert(pya.DText(text, snap(x), snap(y)))


def overlap(first, second):
    return pya.DBox(max(first.left, second.left), max(first.bottom, second.bottom),
                    min(first.right, second.right), min(first.top, second.top))


def span(areas):
    result = pya.DBox()
    for area in areas:
        result += area
    return result


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
def grid_points(low, high, size, pitch):
    first = math.ceil((low - 1e-6) / pitch)
    last = math.floor((high - size + 1e-6) / pitch)
    return [snap(index * pitch) for index in range(first, last + 1)]


# Every cut sits on one grid for the whole core, so that arrays drawn over the
# same area coincide. Rows are 0.29 um apart because an array larger than 3 x 3
# needs that space in one direction.
def cuts(name, area, size=0.19, space=0.22, row_space=0.29, margin=0.06):
    xs = grid_points(area.left + margin, area.right - margin, size, size + space)
    ys = grid_points(area.bottom + margin, area.top - margin, size, size + row_space)

    # a small area that misses the grid takes one centred cut
    if not xs and area.width() >= size + 2 * margin:
        xs = [snap(area.center().x - size / 2)]
    if not ys and area.height() >= size + 2 * margin:
        ys = [snap(area.center().y - size / 2)]
    if not xs or not ys:
        raise ValueError(f"no room for {name} in {area}")
    for x in xs:
        for y in ys:
            draw(name, pya.DBox(x, y, x + size, y + size))


# metals low to high, vias between
def stack(area, low, high):
    for level in range(low, high + 1):
        draw(METALS[level - 1], area)
    for level in range(low, high):
        cuts(f"Via{level}", area)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# kit PCell, its boxes and outline
def pcell(name, params, x, y):
    cell = layout.create_cell(name, KIT, params)
    if cell is None:
        raise RuntimeError(f"the kit PCell {name} did not load, check KLAYOUT_PATH")
    shift = pya.DTrans(pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    boxes = {name: [shape.dbox.transformed(shift)
                    for shape in cell.shapes(layer(name)).each() if shape.is_box()]
             for name in ("Metal1", "Metal2", "Metal5", "TopMetal1")}
    return boxes, cell.dbbox().transformed(shift)


def substrate_tie(area):
    boxes, _ = pcell("ptap1", {"w": f"{area.width():.3f}u", "l": f"{area.height():.3f}u"},
                     area.left, area.bottom)
    return span(boxes["Metal1"])


def hbt_width(nx):
    return 1.85 * (nx - 1) + 6.7


# npn13G2 centred on x, emitter line at y
class Hbt:
    def __init__(self, nx, x, y):
        length = 1.85 * (nx - 1)
        boxes, self.outline = pcell("npn13G2", {"Nx": nx}, x - length / 2, y)
        strips = [area for area in boxes["Metal1"] if area.height() < 0.5]
        self.collector = max(strips, key=lambda area: area.center().y)
        self.base = min(strips, key=lambda area: area.center().y)
        self.emitter = boxes["Metal2"][0]
        self.x = x
        self.y = y

    def collector_up(self, high):
        strip = self.collector
        draw("Metal1", box(strip.left, strip.bottom, strip.right, self.y + COLLECTOR_TOP))
        plate = box(strip.left, self.y + PLATE_Y, strip.right, self.y + COLLECTOR_TOP)
        stack(plate, 1, high)
        return plate

    def emitter_up(self, high):
        stack(self.emitter, 2, high)
        return self.emitter

    def base_down(self, bus):
        draw("Metal1", box(self.x - 0.3, bus.bottom, self.x + 0.3, self.base.top))
        stack(box(self.x - 0.3, bus.bottom, self.x + 0.3, bus.top), 1, 2)

    # dummy, all terminals to a tie
    def tie(self, direction):
        edge = self.outline.right if direction > 0 else self.outline.left
        tap = substrate_tie(box(edge + direction * TIE_GAP, self.outline.bottom + 0.3,
                                edge + direction * (TIE_GAP + RING_W), self.outline.top - 0.3))
        end = self.base.right if direction > 0 else self.base.left
        bar = box(end + direction * TIE_BAR[0], self.base.bottom,
                  end + direction * TIE_BAR[1], self.collector.top)
        draw("Metal1", bar)
        for strip in (self.base, self.collector):
            near = strip.right if direction > 0 else strip.left
            draw("Metal1", box(bar.center().x, strip.bottom, near, strip.top))
        near = self.emitter.right if direction > 0 else self.emitter.left
        draw("Metal2", box(bar.left if direction < 0 else bar.right, self.y - 0.3, near, self.y + 0.3))
        cuts("Via1", box(bar.left, self.y - 0.3, bar.right, self.y + 0.3))
        draw("Metal1", box(bar.center().x, self.y - 0.3, tap.center().x, self.y + 0.3))


# resistor heads above the body, (bottom, top) of the contact Metal1
HEADS = {"rppd": (0.13, 0.43), "rsil": (0.07, 0.33)}


# resistor segment centred on x, body from y
class Segment:
    def __init__(self, kind, size, x, y):
        width, length, _ = size
        params = {"w": f"{width}u", "l": f"{length}u"}
        if kind == "rppd":
            params["b"] = 0
        boxes, self.outline = pcell(kind, params, x - width / 2, y)
        heads = sorted(boxes["Metal1"], key=lambda area: area.center().y)
        self.low, self.high = heads[0], heads[-1]

    def low_pad(self, high):
        head = self.low
        stack(box(head.left, head.bottom - PAD, head.right, head.top), 2, high)
        draw("Metal1", box(head.left, head.bottom - PAD, head.right, head.top))
        cuts("Via1", box(head.left, head.bottom - PAD, head.right, head.bottom))
        return box(head.left, head.bottom - PAD, head.right, head.top)

    def high_pad(self, high):
        head = self.high
        stack(box(head.left, head.bottom, head.right, head.top + PAD), 2, high)
        draw("Metal1", box(head.left, head.bottom, head.right, head.top + PAD))
        cuts("Via1", box(head.left, head.top, head.right, head.top + PAD))
        return box(head.left, head.bottom, head.right, head.top + PAD)

    def tie(self, direction):
        edge = self.outline.right if direction > 0 else self.outline.left
        tap = substrate_tie(box(edge + direction * TIE_GAP, self.low.bottom,
                                edge + direction * (TIE_GAP + RING_W), self.high.top))
        for head in (self.low, self.high):
            near = head.right if direction > 0 else head.left
            draw("Metal1", box(near, head.bottom, tap.center().x, head.top))


# ------------------------------------------------------------------------------
# Rows of a column block
# ------------------------------------------------------------------------------
# ABBA leaves one side at both ends of a row, so each row ends in a dummy at
# the row's own spacing. An HBT dummy has a single emitter stripe. It gives the
# end device the same neighbour, and more stripes would only add devices to
# every simulation of the extracted core (Magic splits a shorted dummy into one
# device a stripe). Dummies are shorted to the substrate, and LVS drops them.
def slots(pitch, per_column, x0):
    step = pitch / per_column
    centres = [[x0 + column * pitch + (index + 0.5) * step for index in range(per_column)]
               for column in range(len(ORDER))]
    return centres, (x0 - step / 2, x0 + len(ORDER) * pitch + step / 2)


def hbt_row(nx, devices, pitch, x0, y):
    centres, _ = slots(pitch, devices // 2, x0)
    row = [[Hbt(nx, x, y) for x in column] for column in centres]
    gap = pitch / (devices // 2) - hbt_width(nx)
    half = hbt_width(DUMMY_NX) / 2
    Hbt(DUMMY_NX, row[0][0].outline.left - gap - half, y).tie(-1)
    Hbt(DUMMY_NX, row[-1][-1].outline.right + gap + half, y).tie(1)
    return row


def segment_row(kind, size, pitch, x0, y):
    centres, dummies = slots(pitch, size[2] // 2, x0)
    row = [[Segment(kind, size, x, y) for x in column] for column in centres]
    for x, direction in zip(dummies, (-1, 1)):
        Segment(kind, size, x, y).tie(direction)
    return row


def bus(level, low_high, x0, x1, y):
    return draw(level, box(x0, y + low_high[0], x1, y + low_high[1]))


# Metal4 strap between a side's columns
def join(side, areas, centres, low, high):
    own = [column for column, name in enumerate(ORDER) if name == side]
    strap = draw("Metal4", box(centres[own[0]], low, centres[own[-1]], high))
    for column in own:
        area = areas[column]
        if area.top < low:
            stub = draw("Metal4", box(centres[column] - STUB_W / 2, area.top - STUB_W,
                                      centres[column] + STUB_W / 2, high))
            cuts("Via3", overlap(stub, area))
        else:
            cuts("Via3", overlap(strap, area))
    return strap


def bottom_bus(heads, x0, x1):
    y1 = min(head.bottom for head in heads) - PAD + 0.2
    area = box(x0, y1 - TAIL_H - 0.2, x1, y1)
    stack(area, 2, 3)
    return area


# tail bus under a pair's degeneration, emitters down to it and one emitter
# strap a side; the tongues of a narrow pair also span its resistor pads
def degenerated_pair(hbts, resistors, pitch, x0, x1, over_pads):
    tail = bottom_bus([segment.low for column in resistors for segment in column], x0, x1)
    for column in resistors:
        for segment in column:
            segment.low_pad(3)

    tongues = []
    for column, segments in zip(hbts, resistors):
        pads = span([segment.high_pad(3) for segment in segments])
        emitters = span([device.emitter_up(3) for device in column])
        reach = span([pads, emitters]) if over_pads else emitters
        tongues.append(draw("Metal3", box(reach.left, pads.bottom, reach.right, emitters.top)))

    centres = [x0 + (column + 0.5) * pitch for column in range(len(ORDER))]
    y_strap = pads.top + CLEAR
    y_strap_high = y_strap + STRAP_W + STRAP_GAP
    join("P", tongues, centres, y_strap, y_strap + STRAP_W)
    join("N", tongues, centres, y_strap_high, y_strap_high + STRAP_W)
    return tail, centres


# Metal3 plate from a column's collectors up to the heads above it
def collector_plate(column, heads, y_low):
    plates = [device.collector_up(3) for device in column]
    reach = span(plates + heads)
    return draw("Metal3", box(reach.left, y_low, reach.right, max(head.top for head in heads)))


def rows_apart(low, high, gap):
    if low + gap > high + 1e-6:
        raise ValueError(f"rows overlap: {low:.3f} + {gap} > {high:.3f}")


# ------------------------------------------------------------------------------
# Vertical plan (um, Q1 emitter line at zero)
# ------------------------------------------------------------------------------
Y_Q1 = 0.0
Y_RE = snap(Y_Q1 + BUS_LOW[0] - CLEAR - PAD - (RE[1] + HEADS["rppd"][1]))
Y_RD = snap(Y_Q1 + BUS_LOW[0] - CLEAR - PAD - (RD[1] + HEADS["rsil"][1]))
Y_Q3 = snap(Y_Q1 + HBT_TOP + HBT_BOTTOM + HBT_GAP)
Y_LOAD = snap(Y_Q3 + COLLECTOR_TOP + CLEAR + PAD + HEADS["rppd"][1])
Y_RB = snap(Y_Q3 + BUS_HIGH[1] + CLEAR + PAD + HEADS["rppd"][1])
Y_SUPPLY = snap(Y_LOAD + LOAD[1] + HEADS["rppd"][0])

rows_apart(Y_Q1 + COLLECTOR_TOP + CLEAR, Y_Q3 + BUS_LOW[0], 0)
rows_apart(Y_RB + RB[1] + HEADS["rppd"][1] + PAD, Y_SUPPLY, CLEAR)

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------
PITCH = snap(max(Q1_DEVICES // 2 * (hbt_width(Q1_NX) + HBT_GAP),
                 Q3_DEVICES // 2 * (hbt_width(Q3_NX) + HBT_GAP),
                 RE[2] // 2 * (RE[0] + RES_GAP),
                 LOAD[2] // 2 * (LOAD[0] + RES_GAP)))
PITCH_Q5 = snap(max(Q5_DEVICES // 2 * (hbt_width(Q5_NX) + HBT_GAP),
                    RB[2] // 2 * (RB[0] + RES_GAP),
                    RD[2] // 2 * (RD[0] + RES_GAP)))
X_MAIN = 0.0
X_Q5 = snap(X_MAIN + (len(ORDER) + 1) * PITCH + BLOCK_GAP + PITCH_Q5)
X_MAIN_END = X_MAIN + len(ORDER) * PITCH
X_Q5_END = X_Q5 + len(ORDER) * PITCH_Q5

# ------------------------------------------------------------------------------
# Main block: RE, Q1 and Q2, Q3 and Q4, loads
# ------------------------------------------------------------------------------
re_row = segment_row("rppd", RE, PITCH, X_MAIN, Y_RE)
q1_row = hbt_row(Q1_NX, Q1_DEVICES, PITCH, X_MAIN, Y_Q1)
q3_row = hbt_row(Q3_NX, Q3_DEVICES, PITCH, X_MAIN, Y_Q3)
load_row = segment_row("rppd", LOAD, PITCH, X_MAIN, Y_LOAD)

# TAIL bus under RE, emitters of Q1 and Q2 down to it
tail_bus, centres = degenerated_pair(q1_row, re_row, PITCH, X_MAIN, X_MAIN_END, over_pads=False)

# bases of Q1 and Q2
x_gmp = X_MAIN - PITCH - LINE_GAP - LINE_W
x_gmn = x_gmp - 2 * LINE_W
gm_bus = {"P": bus("Metal2", BUS_LOW, x_gmn, X_MAIN_END, Y_Q1),
          "N": bus("Metal2", BUS_HIGH, x_gmn, X_MAIN_END, Y_Q1)}
for side, column in zip(ORDER, q1_row):
    for device in column:
        device.base_down(gm_bus[side])

# collectors of Q1 and Q2 up to the doubler emitters
x_blocks = []
for column, doubler in zip(q1_row, q3_row):
    x_blocks.append(collector_plate(column, [device.emitter_up(3) for device in doubler], Y_Q1 + PLATE_Y))

# XN joins over its own columns, XP crosses the XN columns
join("N", x_blocks, centres, Y_Q1 + PLATE_Y + 0.2, Y_Q1 + PLATE_Y + 0.2 + LINK_W)
join("P", x_blocks, centres, Y_Q1 + PLATE_Y + 1.6, Y_Q1 + PLATE_Y + 1.6 + LINK_W)

# doubler bases and their buses, out to the base-drive block
b3_bus = {"P": bus("Metal2", BUS_LOW, X_MAIN, X_Q5_END, Y_Q3),
          "N": bus("Metal2", BUS_HIGH, X_MAIN, X_Q5_END, Y_Q3)}
for side, column in zip(ORDER, q3_row):
    for device in column:
        device.base_down(b3_bus[side])

# outputs: doubler collectors to the loads
out_plates = []
for column, segments in zip(q3_row, load_row):
    out_plates.append(collector_plate(column, [segment.low_pad(3) for segment in segments], Y_Q3 + PLATE_Y))

# OUTN joins over its own columns. OUTP crosses over the load bodies, where it
# faces no OUTN metal, which keeps the coupling between the outputs small.
y_body = Y_LOAD + LOAD[1] / 2
out_straps = {"N": join("N", out_plates, centres, Y_Q3 + PLATE_Y + 0.5,
                        Y_Q3 + PLATE_Y + 0.5 + LINK_W),
              "P": join("P", out_plates, centres, y_body - LINK_W / 2, y_body + LINK_W / 2)}

# ------------------------------------------------------------------------------
# Base-drive block: RD, Q5 and Q6, R_B
# ------------------------------------------------------------------------------
rd_row = segment_row("rsil", RD, PITCH_Q5, X_Q5, Y_RD)
q5_row = hbt_row(Q5_NX, Q5_DEVICES, PITCH_Q5, X_Q5, Y_Q1)
rb_row = segment_row("rppd", RB, PITCH_Q5, X_Q5, Y_RB)

# BDTAIL bus under RD, emitters of Q5 and Q6 down to it
bdtail_bus, _ = degenerated_pair(q5_row, rd_row, PITCH_Q5, X_Q5, X_Q5_END, over_pads=True)

# bases of Q5 and Q6
x_bdp = X_Q5_END + PITCH_Q5 + LINE_GAP
x_bdn = x_bdp + 2 * LINE_W
bd_bus = {"P": bus("Metal2", BUS_LOW, X_Q5, x_bdn + LINE_W, Y_Q1),
          "N": bus("Metal2", BUS_HIGH, X_Q5, x_bdn + LINE_W, Y_Q1)}
for side, column in zip(ORDER, q5_row):
    for device in column:
        device.base_down(bd_bus[side])

# collectors of Q5 and Q6 to R_B and the doubler-base buses
for side, column, segments in zip(ORDER, q5_row, rb_row):
    plate = collector_plate(column, [segment.low_pad(3) for segment in segments], Y_Q1 + PLATE_Y)
    cuts("Via2", overlap(plate, b3_bus[side]))

# ------------------------------------------------------------------------------
# Supply ends of the loads, and VCC
# ------------------------------------------------------------------------------
# The LN bar joins the inner columns on Metal2 and Metal3. The LP bar joins the
# outer columns on Metal4 and passes over it.
load_pads = {"P": [], "N": []}
for side, column in zip(ORDER, load_row):
    for segment in column:
        load_pads[side].append(segment.high_pad(2 if side == "P" else 3))
reach = span(load_pads["N"])
ln_bar = box(reach.left, Y_SUPPLY, reach.right, Y_SUPPLY + LN_BAR_H)
stack(ln_bar, 2, 3)
reach = span(load_pads["P"])
lp_bar = draw("Metal4", box(reach.left, Y_SUPPLY, reach.right, Y_SUPPLY + LP_BAR_H))

# An outer pad holds a single row of cuts, too few for the peak, so its Via2
# and Via3 fill the bar's whole height.
for pad in load_pads["P"]:
    stack(box(pad.left, pad.bottom, pad.right, lp_bar.top), 2, 4)

# VCC bus over the base-drive block only
supply = box(X_Q5, Y_SUPPLY, X_Q5_END, Y_SUPPLY + SUPPLY_H)
stack(supply, 3, 4)
for column in rb_row:
    for segment in column:
        pad = segment.high_pad(3)
        draw("Metal3", box(pad.left, pad.bottom, pad.right, Y_SUPPLY + 1.0))

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------
core = top.dbbox()
south = snap(core.bottom - RING_GAP - RING_W)
north = snap(core.top + RING_GAP + RING_W)
west = snap(min(core.left, x_gmn) - RING_GAP - RING_W)
east = snap(max(core.right, x_bdn + LINE_W) + RING_GAP + RING_W)
for area in (box(west, south, east, south + RING_W), box(west, north - RING_W, east, north)):
    substrate_tie(area)
    draw("Metal1", area)
for x in (west, east - RING_W):
    substrate_tie(box(x, south + RING_W + 0.5, x + RING_W, north - RING_W - 0.5))
    draw("Metal1", box(x, south, x + RING_W, north))

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# inputs and tails leave to the south, outputs and load supplies to the north

# The P lines end at the lower bus on Metal2, and the N lines cross it on Metal3.
gmp = draw("Metal2", box(x_gmp, south, x_gmp + LINE_W, gm_bus["P"].top))
gmn = draw("Metal3", box(x_gmn, south, x_gmn + LINE_W, gm_bus["N"].top))
cuts("Via2", overlap(gmn, gm_bus["N"]))
bdp = draw("Metal2", box(x_bdp, south, x_bdp + LINE_W, bd_bus["P"].top))
bdn = draw("Metal3", box(x_bdn, south, x_bdn + LINE_W, bd_bus["N"].top))
cuts("Via2", overlap(bdn, bd_bus["N"]))
x_mid = (X_MAIN + X_MAIN_END) / 2
tail = box(x_mid - TAIL_STUB_W / 2, south, x_mid + TAIL_STUB_W / 2, tail_bus.top)
stack(tail, 2, 3)
x_mid_q5 = (X_Q5 + X_Q5_END) / 2
bdtail = box(x_mid_q5 - TAIL_STUB_W / 2, south, x_mid_q5 + TAIL_STUB_W / 2, bdtail_bus.top)
stack(bdtail, 2, 3)

leads = {}
for side, offset in (("P", -LEAD_OFFSET), ("N", LEAD_OFFSET)):
    strap = out_straps[side]
    lead = draw("Metal5", box(x_mid + offset - LEAD_W / 2, strap.bottom,
                              x_mid + offset + LEAD_W / 2, north))
    cuts("Via4", overlap(lead, strap))
    leads[side] = lead

# LP beside OUTP on the west, LN beside OUTN on the east
x_lp = leads["P"].left - LEAD_GAP - LP_LEAD_W
lp_lead = draw("Metal4", box(x_lp, lp_bar.bottom, x_lp + LP_LEAD_W, north))
x_ln = leads["N"].right + LEAD_GAP
ln_lead = box(x_ln, ln_bar.bottom, x_ln + LN_LEAD_W, north)
stack(ln_lead, 2, 3)

y_pin = south + RING_W / 2
label("GMP", "Metal2", gmp.center().x, y_pin)
label("GMN", "Metal3", gmn.center().x, y_pin)
label("BDP", "Metal2", bdp.center().x, y_pin)
label("BDN", "Metal3", bdn.center().x, y_pin)
label("TAIL", "Metal3", tail.center().x, y_pin)
label("BDTAIL", "Metal3", bdtail.center().x, y_pin)
label("OUTP", "Metal5", leads["P"].center().x, north - RING_W / 2)
label("OUTN", "Metal5", leads["N"].center().x, north - RING_W / 2)
label("LP", "Metal4", lp_lead.center().x, north - RING_W / 2)
label("LN", "Metal3", ln_lead.center().x, north - RING_W / 2)
label("VCC", "Metal4", supply.center().x, supply.center().y)
label("VEE", "Metal1", west + RING_W / 2, (south + north) / 2)
x_b3 = (X_MAIN_END + PITCH + X_Q5 - PITCH_Q5) / 2
label("B3P", "Metal2", x_b3, b3_bus["P"].center().y)
label("B3N", "Metal2", x_b3, b3_bus["N"].center().y)

layout.write(out)
