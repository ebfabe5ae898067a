# IF output buffer layout

import kit

layout, top = kit.new_layout("buffer")

# placement, um, with the cell's axis at x = 0 and the follower row at y = 0
PITCH = 6.3  # neighbouring npn13G2 cells share their substrate ring
FOLLOWERS = 4
LEFT, RIGHT = -27.0, 27.0
SINK_Y = -46.3
SINK_X = {"p": -19.0, "n": 4.9}
REFERENCE_X = -1.5
RESISTOR_Y = 5.5
CAP_Y = 12.0
CAP_SIDE = 25.0
VDD_RAIL = (9.43, 10.7)
VSS_RAIL = (-50.6, -46.8)
COLLECTOR_STRAP = (1.03, 3.0)
TIE_GAP_X = 3.2  # substrate ties in the gaps between the reference and the sinks
TIE_TOP = -8.0  # clear of the gate bars and taps at the sinks' tops


def centre(side, index):
    """x of follower index on side p (left) or n (right)."""
    sign = -1 if side == "p" else 1
    return sign * (index + 0.5) * PITCH


# place the followers, the n side mirrored about the axis
for index in range(FOLLOWERS):
    kit.npn(layout, top, centre("p", index), 0.0)
    kit.npn(layout, top, centre("n", index), 0.0, rotation=2, mirror=True)

# join the bases of each side on Metal1 and take them out to the edges
for side, net, edge in (("p", "INP", LEFT), ("n", "INN", RIGHT)):
    inner = centre(side, 0) + (0.975 if side == "p" else -0.975)
    kit.rect(layout, top, "Metal1", edge, -1.26, inner, -1.02)
    stack = (edge, edge + 1.7) if side == "p" else (edge - 1.7, edge)
    kit.via_stack(layout, top, stack[0], -1.6, stack[1], -0.7, "Metal1", "Metal3")
    kit.pin(layout, top, "Metal3", stack[0], -1.6, stack[1], -0.7, net)

# join the collectors through Via1 rows to one Metal2 strap across the row
for side in ("p", "n"):
    for index in range(FOLLOWERS):
        x = centre(side, index)
        kit.cut_row(layout, top, "Via1", x - 0.8, x + 0.8, 1.13)
        kit.rect(layout, top, "Metal1", x - 0.925, 1.01, x + 0.925, 1.25)
reach = centre("n", FOLLOWERS - 1) + 0.925
kit.rect(layout, top, "Metal2", -reach, COLLECTOR_STRAP[0], reach, COLLECTOR_STRAP[1])

# label col, which the chain benches probe
kit.pin(layout, top, "Metal2", -0.5, COLLECTOR_STRAP[0], 0.5, COLLECTOR_STRAP[1], "col")

# place the collector resistor, col below and VDD above
resistor = kit.pcell(layout, top, "rppd", {"w": "8u", "l": "3.8u", "b": "0"}, -4.0, RESISTOR_Y)
col_end, vdd_end = sorted(kit.shapes(layout, resistor, "Metal1"), key=lambda box: box.bottom)
kit.rect(layout, top, "Metal2", col_end.left, COLLECTOR_STRAP[1], col_end.right, col_end.top)
kit.via_stack(layout, top, col_end.left, col_end.bottom, col_end.right, col_end.top, "Metal1", "Metal2")
kit.via_stack(layout, top, vdd_end.left, vdd_end.bottom, vdd_end.right, vdd_end.top, "Metal1", "Metal3")
kit.rect(layout, top, "Metal3", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
kit.pin(layout, top, "Metal3", LEFT, VDD_RAIL[0], LEFT + 1.5, VDD_RAIL[1], "VDD")

# place the decoupling capacitor above the rail, and lift col to its top plate at both ends of the row
kit.pcell(layout, top, "cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, -CAP_SIDE / 2, CAP_Y)
for sign in (-1, 1):
    x1, x2 = sorted((sign * 10.0, sign * 11.7))
    kit.via_stack(layout, top, x1, COLLECTOR_STRAP[0], x2, COLLECTOR_STRAP[0] + 1.7, "Metal2", "TopMetal1")
    kit.rect(layout, top, "TopMetal1", x1, COLLECTOR_STRAP[0], x2, CAP_Y + 2.0)

# place the sinks and their reference with their tops aligned, drains up and sources down
sinks = {side: kit.mos(layout, top, "nmosHV", 400, 1, 10, x, SINK_Y) for side, x in SINK_X.items()}
reference = kit.mos(layout, top, "nmosHV", 60, 1, 2, REFERENCE_X, SINK_Y + 10.0, diode=True)

# drop each follower emitter straight to its side's sink drain bar, which runs out to the edge
for side, net, edge in (("p", "OUTP", LEFT), ("n", "OUTN", RIGHT)):
    drain = sinks[side]["top"]
    for index in range(FOLLOWERS):
        x = centre(side, index)
        kit.rect(layout, top, "Metal2", x - 0.925, drain.bottom, x + 0.925, 0.0)
    inner = centre(side, 0) + (0.925 if side == "p" else -0.925)
    kit.rect(layout, top, "Metal2", min(edge, inner), drain.bottom, max(edge, inner), drain.top)
    pin_x = (edge, edge + 1.5) if side == "p" else (edge - 1.5, edge)
    kit.pin(layout, top, "Metal2", pin_x[0], drain.bottom, pin_x[1], drain.top, net)

# lift every gate tap to one Metal3 IB line, out to the left edge
gate_taps = [sinks["p"]["gate_tap"], reference["gate_tap"], sinks["n"]["gate_tap"]]
for tap in gate_taps:
    kit.cuts(layout, top, "Via2", tap.left, tap.bottom, tap.right, tap.top)
ib = kit.rect(layout, top, "Metal3", LEFT, gate_taps[0].bottom, gate_taps[-1].right, gate_taps[0].top)
kit.pin(layout, top, "Metal3", LEFT, ib.bottom, LEFT + 1.5, ib.top, "IB")

# take the sources down to the VSS rail, with substrate taps under it
kit.rect(layout, top, "Metal3", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
for side in ("p", "n"):
    source = sinks[side]["bottom"]
    kit.via_stack(layout, top, source.left, source.bottom, source.right, source.top, "Metal2", "Metal3")
source = reference["bottom"]
kit.rect(layout, top, "Metal2", -0.5, VSS_RAIL[1] - 0.4, 0.5, source.top)
kit.via_stack(layout, top, -0.5, VSS_RAIL[1] - 1.2, 0.5, VSS_RAIL[1], "Metal2", "Metal3")
for x in (-22.0, -11.0, -0.5, 10.0, 21.0):
    tap = kit.pcell(layout, top, "ptap1", {"w": "1u", "l": "1u"}, x, VSS_RAIL[0] + 0.1)
    box = kit.shapes(layout, tap, "Metal1")[0]
    kit.via_stack(layout, top, box.left, box.bottom, box.right, box.top, "Metal1", "Metal3")

# run a substrate tie up each gap beside the reference, from the VSS rail to below the gate bars
# The sink fingers are 40 um long; the rail's taps and the follower ring reach only their ends
# within LU.b's 20 um, and a tie in each gap reaches every part of the sinks within 16 um.
for x in (-TIE_GAP_X, TIE_GAP_X):
    tie = kit.pcell(layout, top, "ptap1", {"w": "1u", "l": f"{TIE_TOP - VSS_RAIL[0] - 0.1:.2f}u"},
                    x - 0.5, VSS_RAIL[0] + 0.1)
    box = kit.shapes(layout, tie, "Metal1")[0]
    kit.via_stack(layout, top, box.left, box.bottom, box.right, VSS_RAIL[1] - 0.2, "Metal1", "Metal3")
kit.pin(layout, top, "Metal3", LEFT, VSS_RAIL[0], LEFT + 1.5, VSS_RAIL[1], "VSS")

# run VSS up the axis on Metal4 to the capacitor's bottom plate
kit.via_stack(layout, top, -1.0, VSS_RAIL[0], 1.0, VSS_RAIL[0] + 1.5, "Metal3", "Metal4")
kit.rect(layout, top, "Metal4", -1.0, VSS_RAIL[0], 1.0, VDD_RAIL[1])
kit.via_stack(layout, top, -1.0, VDD_RAIL[1] - 1.5, 1.0, VDD_RAIL[1], "Metal4", "Metal5")
kit.rect(layout, top, "Metal5", -1.0, VDD_RAIL[1] - 1.5, 1.0, CAP_Y)

kit.write(layout, top)
