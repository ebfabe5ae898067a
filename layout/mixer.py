# Gilbert mixer layout

import kit

# device sizes, kept equal to ip/mixer.spice
# 20 um fingers in reference and tail alike, so the ratio holds at 10
# Every finger extracts as a device of its own and costs simulation time, so the fingers are long.
TAIL_REF = {"w": "20u", "l": "0.5u", "ng": 1}
TAIL = {"w": "200u", "l": "0.5u", "ng": 10}
TAIL_FINGER = 20.0
C_RF = (26.0, 26.0)
C_REF = (37.0, 37.0)
C_LO = (37.0, 37.0)
R_PAIR_BIAS = {"w": "1u", "l": "2.9u", "b": 0}
R_DEGENERATION = {"w": "6u", "l": "0.885u", "b": 0}
R_TERMINATION = {"w": "6u", "l": "0.885u", "b": 0}
# each load is two 1 um fingers in parallel, interleaved with the other side's
R_LOAD_FINGER = {"w": "1u", "l": "4.35u", "b": 0}

# placement, um, with the cell's axis at x = 0 and the quad's centre at y = 0
NPN_PITCH = 7.1
QUAD_X = {"q1": -1.5 * NPN_PITCH, "q4": -0.5 * NPN_PITCH, "q3": 0.5 * NPN_PITCH, "q2": 1.5 * NPN_PITCH}
PAIR_X = 0.5 * NPN_PITCH
PAIR_Y = -11.5
LOAD_PITCH = 2.0
LOAD_Y = 6.5
CAP_GAP_X = 23.0
LO_CAP_Y = -18.5
BOTTOM_CAP_TOP = -21.5
VSS_STACK_X = 21.0

layout, top = kit.new_layout("mixer")


def hwire(name, x1, x2, y, width):
    kit.rect(layout, top, name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    kit.rect(layout, top, name, x - width / 2, y1, x + width / 2, y2)


def via(x, y, low, high, width=0.4, height=0.4):
    """Via stack on a pad of width x height centred at (x, y), as many cuts as the pad holds."""
    kit.via_stack(layout, top, x - width / 2, y - height / 2, x + width / 2, y + height / 2, low, high)


def label(metal, net, x, y, size=0.3):
    half = size / 2
    kit.pin(layout, top, metal, x - half, y - half, x + half, y + half, net)


def pcell(device, params, x, y):
    return kit.pcell(layout, top, device, params, x, y)


# terminals of the npn cell, relative to its origin
BASE_Y = (-1.26, -1.02)
COLLECTOR_Y = (1.01, 1.25)
EMITTER_BOTTOM = -0.785

# place the quad, comp devices outside and comn devices inside, all in one orientation
for name, x in QUAD_X.items():
    kit.npn(layout, top, x, 0.0)

# join the collectors on the IF buses, IFP on the left half and IFN on the right
for name, x in QUAD_X.items():
    kit.rect(layout, top, "Metal1", x - 0.925, COLLECTOR_Y[0], x + 0.925, 2.7)
    kit.via_stack(layout, top, x - 0.925, 2.0, x + 0.925, 2.7, "Metal1", "Metal2")
kit.rect(layout, top, "Metal2", -1.5 * NPN_PITCH - 0.925, 2.0, -0.5 * NPN_PITCH + 0.925, 2.8)
kit.rect(layout, top, "Metal2", 0.5 * NPN_PITCH - 0.925, 2.0, 1.5 * NPN_PITCH + 0.925, 2.8)

# take the bases out on each device's outer side to the LO lines on Metal4
LOBP_Y, LOBN_Y = -2.4, -3.2
LO_WIDTH = 0.4
quad_base = {"q1": ("lobp", -1), "q4": ("lobn", -1), "q3": ("lobp", 1), "q2": ("lobn", 1)}
for name, (net, side) in quad_base.items():
    x = QUAD_X[name] + side * 0.825
    y = LOBP_Y if net == "lobp" else LOBN_Y
    kit.rect(layout, top, "Metal1", x - 0.15, y - 0.145, x + 0.15, BASE_Y[1])
    via(x, y, "Metal1", "Metal4")
lobp_end = QUAD_X["q3"] + 0.825 + 0.145
lobn_end = QUAD_X["q4"] - 0.825 - 0.145
hwire("Metal4", -CAP_GAP_X + 2.5, lobp_end, LOBP_Y, LO_WIDTH)
hwire("Metal4", lobn_end, CAP_GAP_X - 2.5, LOBN_Y, LO_WIDTH)

# join comn between the inner emitters, and comp on Metal3 under the quad
COMN_Y = (-4.4, -3.9)
COMP_Y = -5.55
for name in ("q4", "q3"):
    vwire("Metal2", QUAD_X[name], COMN_Y[0], EMITTER_BOTTOM, 0.4)
kit.rect(layout, top, "Metal2", QUAD_X["q4"] - 0.2, COMN_Y[0], QUAD_X["q3"] + 0.2, COMN_Y[1])
for name in ("q1", "q2"):
    vwire("Metal2", QUAD_X[name], COMP_Y, EMITTER_BOTTOM, 0.4)
    via(QUAD_X[name], COMP_Y, "Metal2", "Metal3")
hwire("Metal3", QUAD_X["q1"] - 0.2, QUAD_X["q2"] + 0.2, COMP_Y, 0.5)

# place the RF pair on the same axis, driven device on the left
kit.npn(layout, top, -PAIR_X, PAIR_Y)
kit.npn(layout, top, PAIR_X, PAIR_Y)

# run comp up to its Metal3 line, and comn down from the inner emitters on Metal2
for x in (-PAIR_X, PAIR_X):
    kit.rect(layout, top, "Metal1", x - 0.2, PAIR_Y + COLLECTOR_Y[0], x + 0.2, PAIR_Y + 2.3)
vwire("Metal1", -PAIR_X, PAIR_Y + 2.0, COMP_Y, 0.4)
via(-PAIR_X, COMP_Y, "Metal1", "Metal3")
vwire("Metal2", PAIR_X, PAIR_Y + 2.0, COMN_Y[1], 0.4)
via(PAIR_X, PAIR_Y + 2.0, "Metal1", "Metal2")

# place the degeneration under the pair, emitter on top and tail below
# The npn cell's Activ reaches 3.13 um below its centre, and a resistor head over it shorts.
DEGEN_Y = PAIR_Y - 5.2
degen_top = DEGEN_Y + 0.885 + 0.28
for x in (-PAIR_X, PAIR_X):
    pcell("rppd", R_DEGENERATION, x - 3.0, DEGEN_Y)
    vwire("Metal2", x, degen_top, PAIR_Y + EMITTER_BOTTOM, 0.8)
    via(x, degen_top, "Metal1", "Metal2", width=0.8, height=0.3)
TAIL_BAR = (DEGEN_Y - 0.43, DEGEN_Y - 0.13)

# take the pair bases out to the sides, bias resistors above them
BIAS_X = 10.0
pair_base_y = PAIR_Y + (BASE_Y[0] + BASE_Y[1]) / 2
bias_origin = pair_base_y - 0.15 + 0.43
for side in (-1, 1):
    kit.rect(layout, top, "Metal1", side * (PAIR_X + 0.975), PAIR_Y + BASE_Y[0], side * (BIAS_X + 1.7), PAIR_Y + BASE_Y[1])
    pcell("rppd", R_PAIR_BIAS, side * BIAS_X - 0.5, bias_origin)
bias_top = bias_origin + 2.9 + 0.28
VRF_Y = bias_top
for side in (-1, 1):
    via(side * BIAS_X, VRF_Y, "Metal1", "Metal3")
hwire("Metal3", -BIAS_X - 0.2, BIAS_X + 0.2, VRF_Y, 0.4)

# place the LO terminations beside the quad, LO line on top and VLO below
TERM_Y = -5.3
TERM_X = 17.0
VLO_Y = -6.8
for side, line_y in ((-1, LOBP_Y), (1, LOBN_Y)):
    pcell("rppd", R_TERMINATION, side * TERM_X - 3.0 + side * 1.2, TERM_Y)
    x = side * TERM_X
    term_top = TERM_Y + 0.885 + 0.28
    term_bottom = TERM_Y - 0.28
    via(x, term_top, "Metal1", "Metal4")
    vwire("Metal4", x, term_top, line_y + LO_WIDTH / 2, 0.4)
    via(x, term_bottom, "Metal1", "Metal4")
    vwire("Metal4", x, VLO_Y, term_bottom, 0.4)
hwire("Metal4", -TERM_X - 0.2, TERM_X + 0.2, VLO_Y, 0.4)

# place the loads as dummy, A, B, A, B, dummy, with every top on VDD
# Both ends of a dummy sit on VDD, so LVS drops it.
load_nets = ["dummy", "IFP", "IFN", "IFP", "IFN", "dummy"]
load_x = [(i - 2.5) * LOAD_PITCH for i in range(len(load_nets))]
for x in load_x:
    pcell("rppd", R_LOAD_FINGER, x - 0.5, LOAD_Y)
load_bottom = LOAD_Y - 0.28
load_top = LOAD_Y + 4.35 + 0.28
VDD_Y = (load_top - 0.15, load_top + 0.15)
kit.rect(layout, top, "Metal1", load_x[0] - 1.3, VDD_Y[0], load_x[-1] + 1.3, VDD_Y[1] + 0.3)
for x in (load_x[0], load_x[-1]):
    outer = x - 1.3 if x < 0 else x + 1.3
    kit.rect(layout, top, "Metal1", outer, load_bottom - 0.15, x, load_bottom + 0.15)
    vwire("Metal1", outer + (0.15 if x < 0 else -0.15), load_bottom - 0.15, VDD_Y[1], 0.3)

# route the IF lines under the loads to the quad buses and up to the ports
IFP_Y, IFN_Y = 5.2, 4.2
IF_PORT_X = 7.0
for x, net in zip(load_x, load_nets):
    if net == "dummy":
        continue
    y = IFP_Y if net == "IFP" else IFN_Y
    via(x, load_bottom, "Metal1", "Metal2", width=0.8, height=0.3)
    vwire("Metal2", x, y, load_bottom, 0.4)
    via(x, y, "Metal2", "Metal3")
hwire("Metal3", -IF_PORT_X - 0.2, load_x[3] + 0.2, IFP_Y, 0.4)
hwire("Metal3", load_x[2] - 0.2, IF_PORT_X + 0.2, IFN_Y, 0.4)
cell_top = LO_CAP_Y + C_LO[1] + 0.6
for side, y in ((-1, IFP_Y), (1, IFN_Y)):
    x = side * IF_PORT_X
    via(x, y, "Metal2", "Metal3")
    vwire("Metal2", x, 2.4, y, 0.4)
    vwire("Metal3", x, y, cell_top, 0.4)

# place the tail mirror, tail centred under the pair, both gates on one poly bar under the devices
# The drains climb 0.8 um to the tail bar, so the gate tops stay clear of the resistor heads.
TAIL_Y = DEGEN_Y - 0.93 - TAIL_FINGER
probe = pcell("nmos", TAIL, 0.0, TAIL_Y)
tail_x = -kit.bbox(layout, probe).width() / 2
probe.delete()
tail = pcell("nmos", TAIL, tail_x, TAIL_Y)
tail_ref_x = kit.bbox(layout, tail).right + 1.0
tail_ref = pcell("nmos", TAIL_REF, tail_ref_x, TAIL_Y)
strips = sorted(
    [(strip, "tail") for strip in kit.shapes(layout, tail, "Metal1")]
    + [(strip, "ref") for strip in kit.shapes(layout, tail_ref, "Metal1")],
    key=lambda item: item[0].left,
)
gates = sorted(kit.shapes(layout, tail, "GatPoly") + kit.shapes(layout, tail_ref, "GatPoly"), key=lambda gate: gate.left)
gate_bar = (TAIL_Y - 0.58, TAIL_Y - 0.18)
kit.rect(layout, top, "GatPoly", gates[0].left, gate_bar[0], gates[-1].right, gate_bar[1])
for gate in gates:
    cx = gate.center().x
    kit.rect(layout, top, "Cont", cx - 0.08, TAIL_Y - 0.46, cx + 0.08, TAIL_Y - 0.30)
# run the IB bar on to the reference's drain, which lies beyond its one gate
IB_BAR = (TAIL_Y - 0.51, TAIL_Y - 0.25)
kit.rect(layout, top, "Metal1", gates[0].left, IB_BAR[0], strips[-1][0].right, IB_BAR[1])
VSS_Y = TAIL_Y + 2.5
counts = {"tail": 0, "ref": 0}
for strip, device in strips:
    index = counts[device]
    counts[device] += 1
    cx = strip.center().x
    if index % 2 == 0:
        via(cx, VSS_Y, "Metal1", "Metal2")
    elif device == "tail":
        kit.rect(layout, top, "Metal1", strip.left, strip.top, strip.right, TAIL_BAR[1])
    else:
        kit.rect(layout, top, "Metal1", strip.left, IB_BAR[1], strip.right, strip.bottom)
tail_bar_end = max(-tail_x, PAIR_X + 3.0)
kit.rect(layout, top, "Metal1", -tail_bar_end, TAIL_BAR[0], tail_bar_end, TAIL_BAR[1])

# tie the substrate at both ends of the tail, on the VSS bar
tap_left = tail_x - 1.6
tap_right = kit.bbox(layout, tail_ref).right + 0.8
for x in (tap_left, tap_right):
    pcell("ptap1", {}, x, VSS_Y - 0.39)
    via(x + 0.39, VSS_Y, "Metal1", "Metal2")
hwire("Metal2", tap_left, max(tap_right + 0.78, VSS_STACK_X + 0.3), VSS_Y, 0.5)

# place the MIM capacitors around the core, top plate first as in the schematic
lo_left = (-CAP_GAP_X - C_LO[0], LO_CAP_Y)
lo_right = (CAP_GAP_X, LO_CAP_Y)
rf_origin = (-CAP_GAP_X - C_RF[0], BOTTOM_CAP_TOP - C_RF[1])
ref_origin = (CAP_GAP_X, BOTTOM_CAP_TOP - C_REF[1])
pcell("cmim", {"w": f"{C_LO[0]}u", "l": f"{C_LO[1]}u"}, *lo_left)
pcell("cmim", {"w": f"{C_LO[0]}u", "l": f"{C_LO[1]}u"}, *lo_right)
pcell("cmim", {"w": f"{C_RF[0]}u", "l": f"{C_RF[1]}u"}, *rf_origin)
pcell("cmim", {"w": f"{C_REF[0]}u", "l": f"{C_REF[1]}u"}, *ref_origin)

# tap the LO bottom plates onto the LO lines
for side, y in ((-1, LOBP_Y), (1, LOBN_Y)):
    plate_edge = side * (CAP_GAP_X - 0.6)
    tab_end = side * (CAP_GAP_X - 3.0)
    kit.rect(layout, top, "Metal5", plate_edge, y - 0.6, tab_end, y + 0.6)
    via(side * (CAP_GAP_X - 2.5), y, "Metal4", "Metal5", width=0.8)

# run rfbase on Metal5 to the RF coupling's bottom plate
rfbase_x = -(BIAS_X + 1.5)
via(rfbase_x, pair_base_y, "Metal1", "Metal5")
vwire("Metal5", rfbase_x, BOTTOM_CAP_TOP, pair_base_y, 0.6)
kit.rect(layout, top, "Metal5", -CAP_GAP_X + 0.2, BOTTOM_CAP_TOP, rfbase_x + 0.3, BOTTOM_CAP_TOP + 1.2)

# lift refbase to TopMetal1 and over to the reference capacitor's top plate
# TopMetal1 is 1.64 um at its narrowest, so the last level sits on a pad of its own.
refbase_x = BIAS_X + 1.5
via(refbase_x, pair_base_y, "Metal1", "Metal5")
via(refbase_x, pair_base_y, "Metal5", "TopMetal1", width=1.64, height=1.64)
vwire("TopMetal1", refbase_x, BOTTOM_CAP_TOP - 3.2, pair_base_y + 0.82, 1.64)
kit.rect(layout, top, "TopMetal1", refbase_x - 0.82, BOTTOM_CAP_TOP - 3.2, CAP_GAP_X + 1.0, BOTTOM_CAP_TOP - 1.56)

# tie the reference capacitor's bottom plate to VSS
via(VSS_STACK_X, VSS_Y, "Metal2", "Metal5")
vwire("Metal5", VSS_STACK_X, VSS_Y, BOTTOM_CAP_TOP + 0.1, 0.6)
kit.rect(layout, top, "Metal5", VSS_STACK_X - 0.3, BOTTOM_CAP_TOP - 0.5, CAP_GAP_X + 0.5, BOTTOM_CAP_TOP + 0.1)

# label the ports
label("TopMetal1", "RF", rf_origin[0] + 2.0, rf_origin[1] + C_RF[1] / 2, 1.0)
label("TopMetal1", "LOP", lo_left[0] + 2.0, LO_CAP_Y + C_LO[1] / 2, 1.0)
label("TopMetal1", "LON", lo_right[0] + C_LO[0] - 2.0, LO_CAP_Y + C_LO[1] / 2, 1.0)
label("Metal3", "IFP", -IF_PORT_X, cell_top - 0.3)
label("Metal3", "IFN", IF_PORT_X, cell_top - 0.3)
label("Metal3", "VRF", 0.0, VRF_Y)
label("Metal4", "VLO", 0.0, VLO_Y)
label("Metal1", "IB", gates[-1].center().x, (IB_BAR[0] + IB_BAR[1]) / 2, 0.2)
label("Metal1", "VDD", 0.0, VDD_Y[1])
label("Metal2", "VSS", tap_left + 0.4, VSS_Y)

# label the inner nets that benches probe
label("Metal3", "comp", 0.0, COMP_Y)
label("Metal2", "comn", 0.0, (COMN_Y[0] + COMN_Y[1]) / 2)
label("Metal2", "emp", -PAIR_X, degen_top + 0.5)
label("Metal2", "emn", PAIR_X, degen_top + 0.5)
label("Metal1", "tail", 0.0, (TAIL_BAR[0] + TAIL_BAR[1]) / 2, 0.2)
label("Metal1", "rfbase", -(BIAS_X + 1.0), pair_base_y, 0.2)
label("Metal1", "refbase", BIAS_X + 1.0, pair_base_y, 0.2)
label("Metal4", "lobp", -CAP_GAP_X + 4.0, LOBP_Y)
label("Metal4", "lobn", CAP_GAP_X - 4.0, LOBN_Y)

# write the GDS and its picture
kit.write(layout, top, 640)
