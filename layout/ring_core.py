# Ring core layout

import argparse
import os
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import Sheet  # noqa: E402

# Tails, two in parallel on each stage's tail node
# The tuned tail (on vbn) is two stacked gates, drain, gate, source, gate, drain, with the tail node on
# both outer strips, so its fingers and not its total width set the column. The fixed tail (on vbf)
# lies under it, next to the shared rail, as two fingers mirrored about the column's centre. Change
# the sizes here alone: the pairs, the loads and every height above the tails follow them.
TUNED_W = 24.0            # total width of TUNED_NF stacked fingers
TUNED_L = 1.0
TUNED_NF = 2
FIXED_W = 10.0            # total width of FIXED_NF fingers side by side
FIXED_L = 0.5
FIXED_NF = 2
FIXED_GAP = 1.0           # between the two fixed fingers
TAIL_GAP = 0.27           # diffusion from the fixed fingers to the tuned tail (difftap.3)

# Floorplan
# The column keeps the 17.6 um of the single 16 um tail as long as the tuned fingers fit in it,
# because the band plan was sized on the wiring of that column.
STAGE_X = 10.6            # left edge of the first column, after the voff column
TUNED_FINGER = TUNED_W / TUNED_NF
PITCH = max(TUNED_FINGER, 16.0) + 1.6     # stage column width
CENTRE = PITCH / 2        # column centre, over the tuned tail's centre
TUNED_X = CENTRE - TUNED_FINGER / 2       # left edge of the tuned tail within a column
INSET = CENTRE - 6.8      # pairs and loads from the column edge, centred over the tuned tail
LOAD_W = 3.5
COLUMNS = 2
END_X = STAGE_X + COLUMNS * PITCH
NODE_X = (3.9 + INSET, 9.7 + INSET)       # left and right node straps within a column
GATE_X = (1.435 + INSET, 12.165 + INSET)  # input gate drops within a column
GAP_X = (6.4 + INSET, 7.2 + INSET)        # drops between the input pairs for a hop to the other row

RAIL_A = 5.5              # shared vss rail between the rows, and the lower row's mirror axis
TAIL_Y = 6.1              # the fixed fingers
FIXED_FINGER = FIXED_W / FIXED_NF
VBF_Y = TAIL_Y + 0.3 + FIXED_L / 2        # vbf line along the fixed gates
TUNED_Y = TAIL_Y + FIXED_L + 0.6 + TAIL_GAP
TUNED_TOP = TUNED_Y + TUNED_NF * (TUNED_L + 0.3) + 0.3
PAIR_Y = TUNED_TOP + 0.3    # the input pairs, their sources on a metal1 sheet down to the tuned drain
BRIDGE_Y = TUNED_Y + 0.3 + TUNED_L / 2    # metal3 bridge over the tuned tail's lower gate for the crossing hop
TRACK_Y = PAIR_Y + 1.6    # centre of the lowest ring track
STACK_RISE = PAIR_Y - 7.7 # how much higher the pairs stand than over the single 16/0.5 tail
# The hops to the other row cross both rows' tails, so the taller stack lengthens them by twice its
# rise. Each hop within a row runs on a track longer than its hop by ROW_PAD, which makes up for it:
# 3.8 times the rise evens the two kinds of node in the extraction of the stacked tuned tail (4.2 with
# the single-gate one, doc/failures/ring-layout-split-tail.md and ring-layout-wide-tail.md).
ROW_PAD = 3.8 * STACK_RISE
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.34
RISE = TRACK_Y + 2 * TRACK_PITCH + 0.84 - 15.9   # channel of three tracks above the pairs
LOAD_Y = 15.9 + RISE
VDD_RAIL = 18.15 + RISE
BANK_Y = 20.1 + RISE      # lowest band line of the banks

# Stage places as (column, row), the lower row mirrored about RAIL_A, so every hop is one column or one row
PLACE = {1: (0, 0), 2: (1, 0), 3: (1, 1), 4: (0, 1)}
MIRRORED = {2, 4}         # stages drawn with the p node on the left

# Band slots from the bank's foot: (bit, capacitor side, switch width)
SLOTS = [(3, 4.16, 3.36), (2, 2.89, 1.68), (1, 1.99, 0.84), (0, 1.36, 0.42)]
SLOT_GAP = 2.0
SWITCH_RIGHT = 0.88       # right edge of every switch, flush with the smallest plate
BANK_TAP = 1.36           # vss tap column of a bank
RAIL_B = BANK_Y + sum(side + SLOT_GAP for _, side, _ in SLOTS) - SLOT_GAP + 2.38   # vss rail over the banks

# Voff generator
VOFF_X = 1.035
DIODE_Y = TAIL_Y + 0.2    # in the lower row, left of the stages
RES_X = 1.6
RES_SEGMENT = 25.0        # seven straight segments in series make the 175 um body
RES_COUNT = 7
VBP_X = 10.0              # vbp link between the rows
VBN_X = 10.7
VBF_X = 10.7              # metal4 vbf link between the rows, over the start of the vbn line
BAND_RISER_X = -0.5       # band line risers to the lower row, inward for the lower slots


def slot_bases():
    bases, y = [], 0.0
    for bit, side, width in SLOTS:
        bases.append(y)
        y += side + SLOT_GAP
    return bases


def stage_x(stage):
    return STAGE_X + PLACE[stage][0] * PITCH


def row(stage):
    return PLACE[stage][1]


def stage_sides(stage):
    """Drain and gate nets of the left and right halves of a stage."""
    if stage == 1:
        gate_n, gate_p = "n4", "p4"
    else:
        gate_n, gate_p = f"p{stage - 1}", f"n{stage - 1}"
    sides = [(f"n{stage}", gate_n), (f"p{stage}", gate_p)]
    return sides[::-1] if stage in MIRRORED else sides


def hop(name):
    """Drain stage, drain side, gate stage and gate side of a ring node."""
    drain = int(name[1])
    gate = drain % 4 + 1
    drain_side = [net for net, _ in stage_sides(drain)].index(name)
    gate_side = [net for _, net in stage_sides(gate)].index(name)
    return drain, drain_side, gate, gate_side


def crosses_rows(name):
    drain, _, gate, _ = hop(name)
    return row(drain) != row(gate)


def track(name):
    """Channel height of a ring node in its drain row, with the short hops to the other row between n and p."""
    if name == "vbn":
        return RAIL_A
    if name == "vbp":
        return VDD_RAIL
    if crosses_rows(name):
        return TRACK_Y + TRACK_PITCH
    return TRACK_Y + TRACK_PITCH * (0 if name[0] == "n" else 2)


def bridge_in_gate_row(name):
    """Of the two crossing hops between the rows, the one from the left strap bridges in the gate row."""
    drain, drain_side, gate, gate_side = hop(name)
    return drain_side != gate_side and drain_side == 0


def gate_end(name):
    if not crosses_rows(name):
        return track(name)
    return BRIDGE_Y if bridge_in_gate_row(name) else RAIL_A


def track_spans():
    """Every hop within a row runs from its node strap to the gate drop, padded to one length."""
    ends = {}
    for name in [f"{kind}{stage}" for stage in range(1, 5) for kind in "np"]:
        if crosses_rows(name):
            continue
        drain, drain_side, gate, gate_side = hop(name)
        ends[name] = (stage_x(drain) + NODE_X[drain_side], stage_x(gate) + GATE_X[gate_side])
    length = max(abs(b - a) for a, b in ends.values()) + 0.4 + ROW_PAD
    spans = {}
    for name, (a, b) in ends.items():
        middle = (a + b) / 2
        left = min(max(middle - length / 2, STAGE_X), END_X - length)
        spans[name] = (left, left + length)
    return spans


def bridge_taps(sheet, x, rail):
    """Join a tap column to the rail's tap below its contacts, so that the implants merge."""
    sheet.rect("tap", x - 0.175, rail - 0.7, x + 0.175, rail)
    sheet.rect("psdm", x - 0.3, rail - 0.7, x + 0.3, rail)


def draw_bank(library):
    """One node's four switches and capacitors, placed on every ring node alike."""
    cell = library.new_cell("ring_bank")
    sheet = Sheet(cell)
    bases = slot_bases()
    top_via = 0.0
    for (bit, side, width), base in zip(SLOTS, bases):
        # Draw the switch and take its gate bar down to the band line
        strips, bars = sheet.mos(SWITCH_RIGHT - width, base + 0.6, width, 0.15, ["left"])
        bar = bars[0]
        sheet.rect("met1", bar[0], base + 0.03, bar[2], bar[1] + 0.05)
        sheet.via1((bar[0] + bar[2]) / 2, base + 0.15, m1=(0.32, 0.26), m2=(0.32, 0.3))

        # Tie the source to the tap column
        source = strips[0]
        sheet.rect("met1", source[2] - 0.1, source[1], BANK_TAP, source[3])

        # Stack the drain up to the bottom plate's tab
        drain_x = SWITCH_RIGHT - 0.25
        drain_y = base + 1.2
        sheet.via1(drain_x, drain_y, m1=(0.32, 0.26), m2=(0.37, 0.37))
        sheet.via2(drain_x, drain_y, m2=(0.37, 0.37), m3=None)
        cap_y = base + 1.55
        sheet.rect("met3", drain_x - 0.25, base + 0.95, drain_x + 0.25, cap_y)
        sheet.mim(0.0, cap_y, side, via_columns=[0.0])
        top_via = cap_y + side

    # Run the vss tap column up to the rail
    sheet.tap_column(BANK_TAP, bases[0] + 0.6, RAIL_B - BANK_Y - 0.6)
    bridge_taps(sheet, BANK_TAP, RAIL_B - BANK_Y)
    sheet.rect("met1", BANK_TAP - 0.15, bases[0] + 0.6, BANK_TAP + 0.15, RAIL_B - BANK_Y)

    # Join the top plates on a narrow metal4 strap and take it down to the load drain
    land = LOAD_Y + 0.8 - BANK_Y
    sheet.via2(0.0, land, m2=(0.37, 0.37), m3=(0.5, 0.5))
    sheet.via3(0.0, land, m3=None, m4=None)
    sheet.rect("met4", -0.17, land - 0.17, 0.17, top_via - 0.17)
    return cell


def check_clear(x, what):
    """Stop if a metal2 stack or jumper at x within a column comes near a ring drop or the vbn drop."""
    drops = list(GATE_X) + list(GAP_X)
    if any(abs(x - drop) < 0.45 for drop in drops) or x < 0.75 or x > PITCH - 0.75:
        sys.exit(f"{what} at {x:.3f} um in the column meets a ring drop; the tail sizes do not fit this floorplan")


def draw_stage(sheet, stage):
    """Tail, input pair and loads of one stage, and their drops to the channel."""
    x = stage_x(stage)
    (left_drain, left_gate), (right_drain, right_gate) = stage_sides(stage)

    # Cover the tails and the pair with one nsdm
    sheet.rect("nsdm", x + TUNED_X - 0.125, TAIL_Y - 0.125, x + TUNED_X + TUNED_FINGER + 0.125, PAIR_Y + 1.025)

    # Draw the fixed fingers on the rail, mirrored about the column centre with their gate bars outside
    fixed_drains = []
    for left, side in ((x + CENTRE - FIXED_GAP / 2 - FIXED_FINGER, "left"), (x + CENTRE + FIXED_GAP / 2, "right")):
        strips, bars = sheet.mos(left, TAIL_Y, FIXED_FINGER, FIXED_L, [side])
        sheet.rect("met1", left, RAIL_A + 0.3, left + FIXED_FINGER, strips[0][3])
        fixed_drains.append((left, strips[1]))

        # Take the gate up to the vbf line on a via stack
        bar = bars[0]
        bar_x = (bar[0] + bar[2]) / 2
        check_clear(bar_x - x, "the fixed gate's vbf stack")
        sheet.via1(bar_x, VBF_Y)
        sheet.via2(bar_x, VBF_Y, m3=(0.5, 0.5))
        sheet.via3(bar_x, VBF_Y, m3=None, m4=None)

    # Draw the tuned fingers over the fixed ones, the tail node on the outer strips and vss between them
    strips, bars = sheet.mos(x + TUNED_X, TUNED_Y, TUNED_FINGER, TUNED_L, ["left"] * TUNED_NF)
    tail_drains, tuned_sources = strips[0::2], strips[1::2]
    tail_drain = tail_drains[-1]

    # Take the sources out past the right fixed gate and down to the rail on one metal1 run
    fixed_bar = CENTRE + FIXED_GAP / 2 + FIXED_FINGER + 0.3 + 0.165 + 0.16
    run = x + max(TUNED_X + TUNED_FINGER + 0.3, fixed_bar + 0.2)
    if run + 0.3 > x + PITCH - 0.3:
        sys.exit("the tuned sources' run to the rail leaves the column; the tail sizes do not fit this floorplan")
    for source in tuned_sources:
        sheet.rect("met1", source[2] - 0.1, source[1], run + 0.3, source[3])
    sheet.rect("met1", run, RAIL_A, run + 0.3, tuned_sources[-1][3])

    # Join each fixed finger's drain to the lowest tuned drain on metal1
    for left, drain in fixed_drains:
        sheet.rect("met1", left, drain[1], left + FIXED_FINGER, tail_drains[0][3])

    # Join the tuned drains on metal2, at a third and two thirds of each fixed finger
    for left, drain in fixed_drains:
        for part in (1, 2):
            jumper = left + FIXED_FINGER * part / 3
            check_clear(jumper - x, "a tail node jumper")
            for lower, upper in zip(tail_drains, tail_drains[1:]):
                low, high = (lower[1] + lower[3]) / 2, (upper[1] + upper[3]) / 2
                sheet.via1(jumper, low)
                sheet.via1(jumper, high)
                sheet.rect("met2", jumper - 0.13, low, jumper + 0.13, high)

    # Drop the tuned gate to the vbn line
    bar = bars[0]
    bar_x = (bar[0] + bar[2]) / 2
    sheet.via1(bar_x, (bar[1] + bar[3]) / 2)
    sheet.rect("met2", bar_x - 0.13, track("vbn"), bar_x + 0.13, (bar[1] + bar[3]) / 2)
    sheet.via2(bar_x, track("vbn"), m3=None)

    # Draw the input pair, mirrored about the column centre
    for left, side, drain_net, gate_net, node_x in ((x + INSET + 1.9, "left", left_drain, left_gate, x + NODE_X[0]),
                                                    (x + INSET + 7.7, "right", right_drain, right_gate, x + NODE_X[1])):
        strips, bars = sheet.mos(left, PAIR_Y, 4.0, 0.3, [side])
        sheet.rect("met1", left, tail_drain[1], left + 4.0, strips[0][3])
        bar = bars[0]
        bar_x = (bar[0] + bar[2]) / 2
        bar_y = (bar[1] + bar[3]) / 2
        sheet.via1(bar_x, bar_y)
        sheet.rect("met2", bar_x - 0.13, bar_y, bar_x + 0.13, gate_end(gate_net))
        if not crosses_rows(gate_net):
            sheet.via2(bar_x, track(gate_net), m3=None)

        # Run the node strap from the drain through its track and the loads to the bank
        sheet.via1(node_x, strips[1][1] + 0.13)
        sheet.rect("met2", node_x - 0.15, strips[1][1] + 0.13, node_x + 0.15, LOAD_Y + 0.8)
        sheet.via2(node_x, track(drain_net), m3=None)

    # Draw the loads with the bias gate outside, the diode gate inside and the drain in the middle
    for left, outer, inner, node_x, vdd_x in ((x + INSET + 2.4, "left", "right", x + NODE_X[0], x + INSET + 2.9),
                                              (x + INSET + 11.2 - LOAD_W, "right", "left", x + NODE_X[1], x + INSET + 10.7)):
        strips, bars = sheet.mos(left, LOAD_Y, LOAD_W, 0.35, [outer, inner], kind="p", lvt=True)
        middle = strips[1]
        diode = bars[1]
        if inner == "right":
            sheet.rect("met1", left + LOAD_W - 0.1, middle[1], diode[2], middle[3] + 0.17)
        else:
            sheet.rect("met1", diode[0], middle[1], left + 0.1, middle[3] + 0.17)
        sheet.via1(node_x, (middle[1] + middle[3]) / 2)

        # Drop the bias gate to vbp
        bias = bars[0]
        bar_x = (bias[0] + bias[2]) / 2
        bar_y = (bias[1] + bias[3]) / 2
        sheet.via1(bar_x, bar_y)
        sheet.rect("met2", bar_x - 0.13, track("vbp"), bar_x + 0.13, bar_y)
        sheet.via2(bar_x, track("vbp"), m3=None)

        # Tie the sources to the vdd rail
        sheet.rect("met1", left, strips[2][1], left + LOAD_W, VDD_RAIL - 0.2)
        sheet.via1(vdd_x, (strips[0][1] + strips[0][3]) / 2)
        sheet.via1(vdd_x, VDD_RAIL)
        sheet.rect("met2", vdd_x - 0.13, (strips[0][1] + strips[0][3]) / 2, vdd_x + 0.13, VDD_RAIL)


def draw_row_hop(drain_sheet, gate_sheet, name):
    """A hop to the other row: a short track to the gap between the pairs, a drop, and a metal3 bridge over a tail.

    The bridges keep the hops off the shared rail. The two hops of the stage whose sides cross bridge
    in different rows, because they would otherwise cross on one layer."""
    drain, drain_side, gate, gate_side = hop(name)
    x = stage_x(drain)
    strap, gap, gate_x = x + NODE_X[drain_side], x + GAP_X[drain_side], x + GATE_X[gate_side]
    y = track(name)

    # Run the track from the strap to the gap
    drain_sheet.rect("met3", min(strap, gap) - 0.2, y - TRACK_WIDTH / 2, max(strap, gap) + 0.2, y + TRACK_WIDTH / 2)
    drain_sheet.label("met3", name, min(strap, gap), y)
    drain_sheet.via2(gap, y)

    # Drop to the bridge, in this row or across the shared rail
    if bridge_in_gate_row(name):
        drain_sheet.rect("met2", gap - 0.13, RAIL_A, gap + 0.13, y)
        gate_sheet.rect("met2", gap - 0.13, RAIL_A, gap + 0.13, BRIDGE_Y)
        bridge = gate_sheet
    else:
        drain_sheet.rect("met2", gap - 0.13, BRIDGE_Y, gap + 0.13, y)
        drain_sheet.rect("met2", gate_x - 0.13, RAIL_A, gate_x + 0.13, BRIDGE_Y)
        bridge = drain_sheet

    # Bridge over the tail to the gate drop
    bridge.via2(gap, BRIDGE_Y)
    bridge.rect("met3", min(gap, gate_x) - 0.2, BRIDGE_Y - TRACK_WIDTH / 2, max(gap, gate_x) + 0.2, BRIDGE_Y + TRACK_WIDTH / 2)
    bridge.via2(gate_x, BRIDGE_Y)


def draw_voff(upper, lower, top):
    """Off level of the band switches: gate capacitor in the upper row, diode in the lower row, resistor below."""
    # Draw the eight-finger diode with its drains on the gate bar and its sources on the right
    strips, bars = lower.mos(1.5, DIODE_Y, 7.0, 0.15, ["left"] * 8)
    bar = bars[0]
    for index, strip in enumerate(strips):
        if index % 2:
            lower.rect("met1", bar[2] - 0.1, strip[1], strip[0] + 0.1, strip[3])
        else:
            lower.rect("met1", strip[2] - 0.1, strip[1], 9.1, strip[3])
    lower.rect("met1", 8.8, RAIL_A, 9.1, strips[-1][3])
    lower.via1(VOFF_X, (bar[1] + bar[3]) / 2)

    # Draw the gate capacitor on the rail
    strips, bars = upper.mos(1.5, TAIL_Y + 0.2, 8.0, 8.0, ["left"])
    upper.rect("met1", 1.5, RAIL_A + 0.3, 9.5, strips[0][3])
    upper.rect("met1", 9.4, RAIL_A, 10.1, strips[1][3])
    upper.rect("met1", strips[1][2] - 0.1, strips[1][1], 10.1, strips[1][3])
    bar = bars[0]
    upper.via1(VOFF_X, (bar[1] + bar[3]) / 2)

    # Draw the resistor below the lower row as straight segments joined at alternate ends
    floor = lower.place(RAIL_B)
    res_y = [floor - 1.5 - 0.9 * (RES_COUNT - 1 - index) for index in range(RES_COUNT)]
    heads = [top.xhigh_po(RES_X, y, RES_SEGMENT) for y in res_y]
    right = RES_X + RES_SEGMENT + 2 * 2.08
    top.rect("urpm", RES_X - 0.2, res_y[0] - 0.635, right + 0.2, res_y[-1] + 0.635)
    top.rect("psdm", RES_X - 0.11, res_y[0] - 0.285, right + 0.11, res_y[-1] + 0.285)
    top.rect("npc", RES_X - 0.095, res_y[0] - 0.27, right + 0.095, res_y[-1] + 0.27)
    for index in range(RES_COUNT - 1):
        side = 0 if index % 2 == 0 else 1
        lower_head, upper_head = heads[index][side], heads[index + 1][side]
        x0 = lower_head[0] if side == 0 else lower_head[2] - 0.5
        top.rect("met1", x0, lower_head[1], x0 + 0.5, upper_head[3])

    # Route the voff end up the column through the diode and the gate capacitor to the inverters
    top.via1(RES_X + 0.4, res_y[-1])
    top.rect("met2", VOFF_X - 0.13, res_y[-1] - 0.13, RES_X + 0.4, res_y[-1] + 0.13)
    column_top = BANK_Y + slot_bases()[-1] + 0.75
    top.rect("met2", VOFF_X - 0.13, res_y[-1] - 0.13, VOFF_X + 0.13, column_top)

    # Route the vdd end up the right edge to both vdd rails
    vdd_head = heads[0][1]
    riser = END_X - 0.3
    top.rect("met1", vdd_head[0], res_y[0] - 0.13, riser + 0.16, res_y[0] + 0.13)
    top.via1(riser, res_y[0])
    top.rect("met2", riser - 0.13, res_y[0], riser + 0.13, VDD_RAIL)
    upper.via1(riser, VDD_RAIL)
    lower.via1(riser, VDD_RAIL)


def draw_inverters(upper, lower, top):
    """Band bit inverters beside the upper banks, each driving its band line in both rows."""
    line_end = STAGE_X + (COLUMNS - 1) * PITCH + NODE_X[1] + SWITCH_RIGHT
    for index, ((bit, side, width), base) in enumerate(zip(SLOTS, slot_bases())):
        y = BANK_Y + base
        nstrips, nbars = upper.mos(2.0, y + 0.6, 0.42, 0.15, ["right"])
        pstrips, pbars = upper.mos(5.5, y + 0.6, 0.84, 0.15, ["left"], kind="p")

        # Join the gate bars as the input
        gate_y = (nbars[0][1] + nbars[0][3]) / 2
        upper.rect("met1", nbars[0][0], gate_y - 0.13, pbars[0][2], gate_y + 0.13)
        upper.label("met1", f"band{bit}", 3.96, gate_y)

        # Tie the sources to voff and vdd
        upper.rect("met1", VOFF_X - 0.16, nstrips[0][1], nstrips[0][0] + 0.1, nstrips[0][3])
        upper.via1(VOFF_X, y + 0.75)
        upper.rect("met1", pstrips[0][2] - 0.1, pstrips[0][1], 6.94, pstrips[0][3])

        # Join the drains and drop them to the band line
        upper.via1(2.21, y + 1.2)
        upper.via1(5.92, y + 1.2)
        upper.rect("met2", 2.21, y + 1.07, 5.92, y + 1.33)
        upper.rect("met2", 2.08, y + 0.15, 2.34, y + 1.2)

        # Run the band line under both rows' banks, joined by a metal3 riser left of the block
        riser = BAND_RISER_X - 0.7 * index
        for sheet in (upper, lower):
            sheet.rect("met2", 2.08, y, line_end, y + 0.3)
            sheet.via2(2.21, y + 0.15)
            sheet.rect("met3", riser - 0.15, y, 2.41, y + 0.3)
        top.rect("met3", riser - 0.15, lower.place(y + 0.3), riser + 0.15, y + 0.3)

    # Add the pfets' well and vdd line
    column_top = BANK_Y + slot_bases()[-1] + 1.35
    upper.rect("nwell", 5.0, VDD_RAIL - 0.3, 7.3, column_top + 0.35)
    upper.rect("met1", 6.64, VDD_RAIL, 6.94, column_top)
    upper.tap_column(6.79, BANK_Y, column_top, kind="n")

    # Add the nfets' substrate taps
    upper.tap_column(0.375, BANK_Y, RAIL_B - 0.6)
    bridge_taps(upper, 0.375, RAIL_B)
    upper.rect("met1", 0.225, BANK_Y, 0.525, RAIL_B)


def draw(path):
    if TUNED_NF % 2:
        sys.exit("the tuned tail needs an even finger count, so that its outer strips are both drains")
    library = gdstk.Library("ring_core")
    bank = draw_bank(library)
    cell = library.new_cell("ring_core")
    top = Sheet(cell)
    upper = Sheet(cell)
    lower = Sheet(cell, mirror=RAIL_A)
    sheets = (upper, lower)

    # Draw the shared rail and each row's vdd rail and upper vss rail with their taps
    top.tap_row(0.5, END_X + 0.5, RAIL_A, "p")
    top.rect("met1", 0.0, RAIL_A - 0.3, END_X + 0.8, RAIL_A + 0.3)
    for sheet in sheets:
        sheet.tap_row(STAGE_X, END_X - 0.5, VDD_RAIL, "n")
        sheet.rect("met1", 0.0, VDD_RAIL - 0.3, END_X, VDD_RAIL + 0.3)
        sheet.rect("nwell", STAGE_X - 0.3, LOAD_Y - 0.3, END_X - 0.2, VDD_RAIL + 0.75)
        sheet.tap_row(0.2, END_X + 0.5, RAIL_B, "p")
        sheet.rect("met1", 0.0, RAIL_B - 0.3, END_X + 0.8, RAIL_B + 0.3)
        sheet.via1(END_X + 0.4, RAIL_B)
    top.via1(END_X + 0.4, RAIL_A)
    top.rect("met2", END_X + 0.27, lower.place(RAIL_B), END_X + 0.53, RAIL_B)
    top.label("met1", "vss", 0.3, RAIL_A)
    top.label("met1", "vdd", 0.3, VDD_RAIL)

    # Run vbn over the shared rail to the last tail, and vbp in both rows joined left of the stages
    vbn_end = STAGE_X + (COLUMNS - 1) * PITCH + TUNED_X
    top.rect("met3", VBN_X, RAIL_A - TRACK_WIDTH / 2, vbn_end, RAIL_A + TRACK_WIDTH / 2)
    top.label("met3", "vbn", VBN_X + 0.2, RAIL_A)
    # Run vbf along the fixed gates of each row, joined on metal4 left of the stages
    vbf_end = STAGE_X + (COLUMNS - 1) * PITCH + CENTRE + FIXED_GAP / 2 + FIXED_FINGER + 0.465 + 0.2
    for sheet in sheets:
        sheet.rect("met4", VBF_X - 0.2, VBF_Y - TRACK_WIDTH / 2, vbf_end, VBF_Y + TRACK_WIDTH / 2)
    top.rect("met4", VBF_X - 0.2, lower.place(VBF_Y) - 0.2, VBF_X + 0.2, VBF_Y + 0.2)
    upper.label("met4", "vbf", VBF_X, VBF_Y)
    for sheet in sheets:
        sheet.rect("met3", VBP_X - TRACK_WIDTH / 2, VDD_RAIL - TRACK_WIDTH / 2, END_X, VDD_RAIL + TRACK_WIDTH / 2)
    top.rect("met3", VBP_X - TRACK_WIDTH / 2, lower.place(VDD_RAIL), VBP_X + TRACK_WIDTH / 2, VDD_RAIL)
    top.label("met3", "vbp", VBP_X, VDD_RAIL)

    # Run each hop within a row over its own span
    for name, (left, right) in track_spans().items():
        sheet = sheets[row(hop(name)[0])]
        y = track(name)
        sheet.rect("met3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        sheet.label("met3", name, left + 0.2, y)

    # Take each hop between the rows down to the shared rail
    for name in [f"{kind}{stage}" for stage in range(1, 5) for kind in "np"]:
        if crosses_rows(name):
            drain, _, gate, _ = hop(name)
            draw_row_hop(sheets[row(drain)], sheets[row(gate)], name)

    for stage in range(1, 5):
        sheet = sheets[row(stage)]
        draw_stage(sheet, stage)
        for node_x in NODE_X:
            cell.add(gdstk.Reference(bank, (stage_x(stage) + node_x, sheet.place(BANK_Y)),
                                     x_reflection=sheet.mirror is not None))

    draw_voff(upper, lower, top)
    draw_inverters(upper, lower, top)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Draw the ring core GDS")
    parser.add_argument("--output", default="build/gds/ring_core.gds", type=pathlib.Path)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT") or not pathlib.Path(os.environ["PDK_ROOT"], "sky130A").is_dir():
        sys.exit("PDK_ROOT does not hold sky130A")
    draw(arguments.output)


if __name__ == "__main__":
    main()
