# LNA amplifier layout

import kit

layout, top = kit.new_layout("lna_amp")
PITCH_X, PITCH_Y = 6.3, 6.21  # neighbouring npn13G2 cells share their substrate ring
ROW1, ROW2 = 0.0, PITCH_Y
LEFT, RIGHT = -21.0, 71.0


def column(index):
    return index * PITCH_X


def bar_via(x, y):
    """Via1 row on an npn bar (0.24 um of Metal1) with its Metal2 landing."""
    kit.cut_row(layout, top, "Via1", x - 0.8, x + 0.8, y)


# place Q1 with the replica at its end, Q2 above it, Q3 at the left of Q2's row
for index in range(11):
    kit.npn(layout, top, column(index), ROW1)
for index in range(-2, 10):
    kit.npn(layout, top, column(index), ROW2)

# join Q1 bases on Metal1 and drop them to the base bus on Metal2
kit.rect(layout, top, "Metal1", column(0) - 0.975, ROW1 - 1.26, column(9) + 0.975, ROW1 - 1.02)
for index in range(10):
    x = column(index)
    bar_via(x, ROW1 - 1.14)
    kit.rect(layout, top, "Metal2", x - 0.925, -5.0, x + 0.925, ROW1 - 1.04)
kit.rect(layout, top, "Metal2", LEFT, -5.0, 61.0, -4.5)

# tie Q1 and replica emitters to VSS on Metal2
kit.rect(layout, top, "Metal2", column(0) - 0.925, ROW1 - 0.3, 70.0, ROW1 + 0.3)

# cascode node: each Q1 collector straight up to the Q2 emitter above, then one strap
for index in range(10):
    x = column(index)
    bar_via(x, ROW1 + 1.13)
    kit.rect(layout, top, "Metal2", x - 0.925, ROW1 + 1.03, x + 0.925, ROW2 - 0.5)
kit.rect(layout, top, "Metal2", column(0) - 0.925, 2.6, column(9) + 0.925, 3.4)
kit.pin(layout, top, "Metal2", 28.0, 2.6, 29.0, 3.4, "emit2")

# replica diode: base and collector bars joined at the outer side
replica = column(10)
kit.rect(layout, top, "Metal1", replica + 0.675, ROW1 - 1.26, replica + 0.975, ROW1 + 1.25)
kit.rect(layout, top, "Metal1", replica + 0.675, ROW1 - 0.15, 67.8, ROW1 + 0.15)
kit.rect(layout, top, "Metal1", 67.5, -20.0, 67.8, 2.0)
kit.pin(layout, top, "Metal1", 66.0, ROW1 - 0.15, 67.0, ROW1 + 0.15, "rep")

# Q2 bases (VCAS) on Metal1, out to the right
kit.rect(layout, top, "Metal1", column(0) - 0.975, ROW2 - 1.26, 66.0, ROW2 - 1.02)
kit.via_stack(layout, top, 64.6, 4.6, 66.0, 5.6, "Metal1", "Metal3")
kit.pin(layout, top, "Metal3", 64.6, 4.6, 66.0, 5.6, "VCAS")

# Q2 collectors (coll), and a jog down to the Q3 bases
kit.rect(layout, top, "Metal1", -3.3, ROW2 + 1.01, column(9) + 0.925, ROW2 + 1.25)
kit.rect(layout, top, "Metal1", -3.3, ROW2 - 1.26, -3.0, ROW2 + 1.25)
kit.rect(layout, top, "Metal1", column(-2) - 0.975, ROW2 - 1.26, -3.0, ROW2 - 1.02)
kit.pin(layout, top, "Metal1", 40.0, ROW2 + 1.01, 41.0, ROW2 + 1.25, "coll")

# Q3 emitters (OUT) on Metal2 to the left edge
kit.rect(layout, top, "Metal2", LEFT, ROW2 - 0.31, column(-1) + 0.925, ROW2 + 0.29)
kit.via_stack(layout, top, LEFT, ROW2 - 0.31, LEFT + 1.5, ROW2 + 0.29, "Metal2", "Metal3")
kit.pin(layout, top, "Metal3", LEFT, ROW2 - 0.31, LEFT + 1.5, ROW2 + 0.29, "OUT")

# Q3 collectors to the VDD rail
kit.rect(layout, top, "Metal1", column(-2) - 0.925, ROW2 + 1.01, column(-1) + 0.925, ROW2 + 1.25)
bar_via(-9.5, ROW2 + 1.13)
kit.rect(layout, top, "Metal2", -10.425, ROW2 + 1.03, -8.575, 22.5)

# rails: VSS and VDD on Metal3 above the array
kit.rect(layout, top, "Metal3", LEFT, 11.0, RIGHT, 12.0)
kit.pin(layout, top, "Metal3", LEFT, 11.0, LEFT + 1.5, 12.0, "VSS")
kit.rect(layout, top, "Metal3", LEFT, 21.5, 66.5, 22.5)
kit.pin(layout, top, "Metal3", LEFT, 21.5, LEFT + 1.5, 22.5, "VDD")
kit.via_stack(layout, top, -10.425, 21.5, -8.575, 22.5, "Metal2", "Metal3")

# substrate taps under the VSS rail
for x in (-14.0, 16.0, 31.5, 47.0, 62.0):
    tap = kit.pcell(layout, top, "ptap1", {"w": "1u", "l": "1u"}, x, 11.0)
    box = kit.shapes(layout, tap, "Metal1")[0]
    kit.via_stack(layout, top, box.left, box.bottom, box.right, box.top, "Metal1", "Metal3")

# collector resistor RC, coll below and VDD above
rc = kit.pcell(layout, top, "rppd", {"w": "10u", "l": "2.2u", "b": "0"}, 21.0, 14.0)
coll_end, vdd_end = sorted(kit.shapes(layout, rc, "Metal1"), key=lambda box: box.bottom)
for x in (column(3) + 3.15, column(4) + 3.15):
    bar_via(x, ROW2 + 1.13)
    kit.rect(layout, top, "Metal2", x - 0.925, ROW2 + 1.03, x + 0.925, coll_end.top)
    kit.via_stack(layout, top, x - 0.925, coll_end.bottom, x + 0.925, coll_end.top, "Metal1", "Metal2")
kit.rect(layout, top, "Metal1", 25.0, vdd_end.bottom, 27.0, 22.5)
kit.via_stack(layout, top, 25.0, 21.5, 27.0, 22.5, "Metal1", "Metal3")

# bias mirror and follower sink, sources down to the VSS rail
# Wide fingers keep the extracted device count low. They run up under the VDD rail, which has no
# vias there, and their gates are tapped above it.
sink = kit.mos(layout, top, "nmosHV", 40, 1, 2, -1.0, 14.0)
diode = kit.mos(layout, top, "nmosHV", 4, 1, 1, 34.0, 14.0, diode=True)
mirror = kit.mos(layout, top, "nmosHV", 16, 1, 1, 38.5, 14.0)
for device in (sink, diode, mirror):
    x = device["bottom"].center().x - 0.5
    kit.rect(layout, top, "Metal2", x, 11.0, x + 1.0, device["bottom"].top)
    kit.via_stack(layout, top, x, 11.0, x + 1.0, 12.0, "Metal2", "Metal3")

# run a substrate tie up beside the follower sink from the VSS rail
# Its 20 um fingers end 24 um above the array's ring, past LU.b's 20 um without it.
tie = kit.pcell(layout, top, "ptap1", {"w": "1u", "l": "20u"}, -3.5, 11.0)
box = kit.shapes(layout, tie, "Metal1")[0]
kit.via_stack(layout, top, box.left, box.bottom, box.right, 12.0, "Metal1", "Metal3")

# follower sink drain to the Q3 emitters on Metal4
drain = sink["top"]
kit.via_stack(layout, top, 0.0, drain.bottom, 1.0, drain.top, "Metal2", "Metal4")
kit.rect(layout, top, "Metal4", -8.5, drain.bottom, 1.0, drain.top)
kit.rect(layout, top, "Metal4", -8.5, 5.7, -7.5, drain.top)
kit.via_stack(layout, top, -8.5, 5.7, -7.5, 6.7, "Metal2", "Metal4")

# pmos mirror above the VDD rail, in one well with its tap
kit.rect(layout, top, "NWell", 44.5, 22.8, 61.5, 38.5)
master = kit.mos(layout, top, "pmosHV", 24, 0.6, 2, 46.0, 24.0, diode=True)
output = kit.mos(layout, top, "pmosHV", 26.4, 0.6, 2, 53.0, 24.0)
well_tap = kit.pcell(layout, top, "ntap1", {"w": "1u", "l": "1u"}, 59.5, 24.0)
box = kit.shapes(layout, well_tap, "Metal1")[0]
kit.via_stack(layout, top, box.left, box.bottom, box.right, box.top, "Metal1", "Metal3")
kit.rect(layout, top, "Metal3", box.left, 21.5, box.right, box.top)
for device in (master, output):
    x = device["bottom"].center().x - 0.5
    kit.rect(layout, top, "Metal2", x, 21.5, x + 1.0, device["bottom"].top)
    kit.via_stack(layout, top, x, 21.5, x + 1.0, 22.5, "Metal2", "Metal3")

# pgate: mirror drain up on Metal4 to both pmos gates on Metal3
drain = mirror["top"]
column = drain.right - 1.0
kit.via_stack(layout, top, column, drain.bottom, drain.right, drain.top, "Metal2", "Metal4")
gate_high = output["gate_tap"].top
kit.rect(layout, top, "Metal4", column, drain.bottom, drain.right, gate_high)
kit.cuts(layout, top, "Via3", column, master["gate_tap"].bottom, drain.right, gate_high)
for device in (master, output):
    tap = device["gate_tap"]
    kit.cuts(layout, top, "Via2", tap.left, tap.bottom, tap.right, tap.top)
kit.rect(layout, top, "Metal3", column, master["gate_tap"].bottom, output["gate_tap"].right, gate_high)

# IB: every nmos gate up on Metal2 to one Metal3 line over the pmos, out to the right edge
ib_low = output["top"].top + 0.5
ib_high = ib_low + 0.4
for device in (sink, diode, mirror):
    tap = device["gate_tap"]
    kit.rect(layout, top, "Metal2", tap.left, tap.bottom, tap.right, ib_high)
    kit.cuts(layout, top, "Via2", tap.left, ib_low, tap.right, ib_high)
kit.rect(layout, top, "Metal3", sink["gate_tap"].left, ib_low, RIGHT, ib_high)
kit.pin(layout, top, "Metal3", RIGHT - 1.5, ib_low, RIGHT, ib_high, "IB")

# rep: pmos output drain down the right edge on Metal4 to the replica
drain = output["top"]
kit.via_stack(layout, top, drain.right - 1.0, drain.bottom, drain.right, drain.top, "Metal2", "Metal4")
kit.rect(layout, top, "Metal4", drain.right - 1.0, drain.bottom, 68.0, drain.top)
kit.rect(layout, top, "Metal4", 67.4, 1.0, 68.0, drain.top)
kit.via_stack(layout, top, 67.2, 1.0, 68.2, 2.0, "Metal1", "Metal4")

# RB from rep to the base bus
rb = kit.pcell(layout, top, "rppd", {"w": "1u", "l": "3.58u", "b": "0"}, 60.0, -9.0)
rep_end, base_end = sorted(kit.shapes(layout, rb, "Metal1"), key=lambda box: box.bottom)
kit.via_stack(layout, top, base_end.left, base_end.bottom, base_end.right, base_end.top, "Metal1", "Metal2")
kit.rect(layout, top, "Metal1", rep_end.left, rep_end.bottom, 67.8, rep_end.top)

# replica capacitor, rep on the top plate and VSS on the bottom plate
kit.pcell(layout, top, "cmim", {"w": "20u", "l": "20u"}, 44.0, -33.0)
kit.rect(layout, top, "TopMetal1", 60.0, -20.0, 68.5, -18.3)
kit.via_stack(layout, top, 66.8, -20.0, 68.5, -18.3, "Metal1", "TopMetal1")
kit.rect(layout, top, "Metal5", 64.0, -14.0, 70.0, -12.6)
kit.via_stack(layout, top, 69.0, -14.0, 70.0, -12.6, "Metal2", "Metal5")
kit.rect(layout, top, "Metal2", 69.0, -14.0, 70.0, 12.0)
kit.via_stack(layout, top, 69.0, 11.0, 70.0, 12.0, "Metal2", "Metal3")

# input capacitor Cin, base on the bottom plate and RFIN on the top plate
kit.pcell(layout, top, "cmim", {"w": "45u", "l": "45u"}, -16.0, -53.0)
kit.rect(layout, top, "Metal2", 0.0, -6.2, 10.0, -4.5)
kit.rect(layout, top, "Metal5", 0.0, -7.6, 10.0, -4.5)
kit.via_stack(layout, top, 0.0, -6.2, 10.0, -4.5, "Metal2", "Metal5")
kit.via_stack(layout, top, LEFT, -5.0, LEFT + 1.5, -4.5, "Metal2", "Metal3")
kit.pin(layout, top, "Metal3", LEFT, -5.0, LEFT + 1.5, -4.5, "base")
kit.rect(layout, top, "TopMetal1", LEFT - 0.7, -31.0, -15.0, -29.3)
kit.via_stack(layout, top, LEFT - 0.7, -31.0, LEFT + 1.0, -29.3, "Metal3", "TopMetal1")
kit.pin(layout, top, "Metal3", LEFT - 0.7, -31.0, LEFT + 1.0, -29.3, "RFIN")

kit.write(layout, top)
