# Trim DAC layout

import os

import klayout.db as pya

import kit

layout, top = kit.new_layout("trim_dac")

# unit sink finger and array pitch, um
UNIT_W, UNIT_L = 1.0, 4.0
FINGER_PITCH = 4.38
STRIP = 0.3
GAP = 0.42
ROW_PITCH = 9.6
TRACK_Y0, TRACK_PITCH = 3.0, 0.8
NETS = ["s0", "s1", "s2", "s3", "s4", "s5", "sh"]

# switch block, inverters and cascodes above the array, mirrored about x = 0
SW_Y = 19.5
SW_X0, SW_PITCH = 7.0, 3.3
CP_Y = 29.8
IB_Y = 32.0
GATE_Y0 = 31.0
INV_Y = 43.5
TOP_Y = INV_Y + 5.0

# sink rows from left to right: (instance, fingers, role)
# Each bit's halves sit point-symmetric about the array's centre, one in each row, with
# bit 0 and HALF one above the other at the centre. Dummies close every row.
ROW_A = [("dummy", 1, "dummy"), ("xmrefa", 10, "diode"), ("xms4a", 8, "s4"), ("xms2a", 2, "s2"),
         ("xms0", 1, "s0"),
         ("xms1a", 1, "s1"), ("xms3a", 4, "s3"), ("xms5a", 16, "s5"), ("dummy", 1, "dummy")]
ROW_B = [("dummy", 1, "dummy"), ("xms5b", 16, "s5"), ("xms3b", 4, "s3"), ("xms1b", 1, "s1"),
         ("xmsh", 1, "sh"),
         ("xms2b", 2, "s2"), ("xms4b", 8, "s4"), ("xmrefb", 10, "diode"), ("dummy", 1, "dummy")]

# steering switches: (instance, finger width, fingers, source net, gate net, drain net), axis outward
SWITCH_LEFT = [("xmp0", 0.5, 1, "s0", "D0", "cp"), ("xmp1", 1.0, 1, "s1", "D1", "cp"),
               ("xmp2", 2.0, 1, "s2", "D2", "cp"), ("xmp3", 4.0, 1, "s3", "D3", "cp"),
               ("xmp4", 4.0, 2, "s4", "D4", "cp"), ("xmp5", 4.0, 4, "s5", "D5", "cp"),
               ("xmhd", 0.5, 1, "sh", "HALFB", "VDDD")]
SWITCH_RIGHT = [("xmn0", 0.5, 1, "s0", "D0B", "cn"), ("xmn1", 1.0, 1, "s1", "D1B", "cn"),
                ("xmn2", 2.0, 1, "s2", "D2B", "cn"), ("xmn3", 4.0, 1, "s3", "D3B", "cn"),
                ("xmn4", 4.0, 2, "s4", "D4B", "cn"), ("xmn5", 4.0, 4, "s5", "D5B", "cn"),
                ("xmhn", 0.5, 1, "sh", "HALF", "cn")]
GATE_NETS = ["D0", "D1", "D2", "D3", "D4", "D5", "HALF", "D0B", "D1B", "D2B", "D3B", "D4B", "D5B", "HALFB"]
INVERTERS = [("D0", "D0B"), ("D1", "D1B"), ("D2", "D2B"), ("D3", "D3B"), ("D4", "D4B"), ("D5", "D5B"),
             ("HALF", "HALFB")]

# cascodes and their reference, hv devices beyond the switches
CASCODE = (10.0, 0.45, 2)
CASCODE_REF = (4.0, 0.45, 2)
CASCODE_X = SW_X0 + 6 * SW_PITCH + 5.0
CASCODE_REF_X = CASCODE_X + 5.0
CAP = 15.0
CAP_X = CASCODE_REF_X + 5.5
TIE_X, TIE_Y = CASCODE_X - 0.8, IB_Y + 1.6  # substrate ties above the cascodes, inside the IFP and IFN risers


def box(name, x1, y1, x2, y2):
    return kit.rect(layout, top, name, x1, y1, x2, y2)


def stack(x, y, bottom, top_metal, half=0.2):
    kit.via_stack(layout, top, x - half, y - half, x + half, y + half, bottom, top_metal)


def place(model, finger_w, length, fingers, x, y):
    """Place one MOS PCell with its Activ's lower left corner at (x, y)."""
    params = {"w": f"{round(finger_w * fingers, 3)}u", "l": f"{length}u", "ng": str(fingers)}
    instance = kit.pcell(layout, top, model, params, x, y)
    strips = sorted(kit.shapes(layout, instance, "Metal1"), key=lambda item: item.left)
    poly = sorted(kit.shapes(layout, instance, "GatPoly"), key=lambda item: item.left)
    activ = kit.shapes(layout, instance, "Activ")[0]
    return {"strips": strips, "fingers": poly, "activ": activ}


def gate_bar(device, left_reach=0.0, right_reach=0.0):
    """Contact every finger above the Activ and join them on poly and Metal1; return the Metal1 bar."""
    activ = device["activ"]
    low, high = activ.top + 0.2, activ.top + 0.56
    for finger in device["fingers"]:
        xc = finger.center().x
        box("GatPoly", finger.left, activ.top, finger.right, high)
        box("GatPoly", xc - 0.18, low, xc + 0.18, high)
        box("Cont", xc - 0.08, activ.top + 0.3, xc + 0.08, activ.top + 0.46)
    first, last = device["fingers"][0], device["fingers"][-1]
    box("GatPoly", first.left, low, last.right, high)
    return box("Metal1", min(first.left, first.center().x - 0.2) - left_reach, low,
               max(last.right, last.center().x + 0.2) + right_reach, high)


def strips(device, source_bar, drain_bar, diode=False, all_source=False):
    """Take even strips down to the source bar and odd strips up to the drain bar, on Metal2."""
    activ = device["activ"]
    for index, strip in enumerate(device["strips"]):
        xc = strip.center().x
        box("Metal1", xc - 0.145, activ.bottom, xc + 0.145, activ.top)
        kit.cuts(layout, top, "Via1", xc - 0.145, activ.bottom, xc + 0.145, activ.top)
        if index % 2 == 0 or all_source:
            box("Metal2", xc - 0.145, source_bar[0], xc + 0.145, activ.top)
        else:
            box("Metal2", xc - 0.145, activ.bottom, xc + 0.145, drain_bar[1])
            if diode:
                kit.cuts(layout, top, "Via1", xc - 0.145, activ.top + 0.2, xc + 0.145, activ.top + 0.56)
    left, right = activ.left + 0.005, activ.right - 0.005
    box("Metal2", left, source_bar[0], right, source_bar[1])
    if not all_source:
        box("Metal2", left, drain_bar[0], right, drain_bar[1])


def width(fingers):
    return fingers * FINGER_PITCH + STRIP


# place each row from its centre device outward
rows = []
for row_index, row in enumerate((ROW_A, ROW_B)):
    y0 = row_index * ROW_PITCH
    centre = len(row) // 2
    positions = {centre: -width(row[centre][1]) / 2}
    for index in range(centre - 1, -1, -1):
        positions[index] = positions[index + 1] - GAP - width(row[index][1])
    for index in range(centre + 1, len(row)):
        positions[index] = positions[index - 1] + width(row[index - 1][1]) + GAP
    devices = []
    for index, (name, fingers, role) in enumerate(row):
        device = place("nmos", UNIT_W, UNIT_L, fingers, positions[index], y0)
        device.update(name=name, role=role, y0=y0)
        devices.append(device)
    rows.append(devices)

array_left = min(devices[0]["activ"].left for devices in rows)
array_right_end = max(devices[-1]["activ"].right for devices in rows)

# join sources on a VSS rail under each row and drains on a bar above
# The dummies are tied off on every terminal, gate contacted under the row, so LVS drops them.
risers = {0: [], 1: []}
for row_index, devices in enumerate(rows):
    y0 = row_index * ROW_PITCH
    source_bar, drain_bar = (y0 - 1.1, y0 - 0.5), (y0 + 1.9, y0 + 2.3)
    real = [device for device in devices if device["role"] != "dummy"]
    for device in devices:
        if device["role"] == "dummy":
            strips(device, source_bar, drain_bar, all_source=True)
            xc = device["fingers"][0].center().x
            box("GatPoly", xc - 0.3, y0 - 0.9, xc + 0.3, y0)
            box("Cont", xc - 0.23, y0 - 0.72, xc - 0.07, y0 - 0.56)
            box("Metal1", xc - 0.45, y0 - 0.95, xc + 0.55, y0 - 0.3)
            box("Via1", xc + 0.2, y0 - 0.85, xc + 0.39, y0 - 0.66)
            continue
        gate_bar(device)
        strips(device, source_bar, drain_bar, diode=device["role"] == "diode")
        if device["role"] != "diode":
            risers[row_index].append((device["activ"].center().x, device["role"]))
    left = devices[0]["activ"].left
    right = devices[-1]["activ"].right
    box("Metal1", real[0]["fingers"][0].left, y0 + 1.2, real[-1]["fingers"][-1].right, y0 + 1.56)
    box("Metal2", array_left - 2.5, source_bar[0], array_right_end + 2.5, source_bar[1])

    # tap the substrate at both ends and every few units under the row
    tap_xs = [left - 1.8, right + 1.0]
    for device in real:
        for finger in device["fingers"][::4]:
            tap_xs.append(finger.center().x - 0.39)
    for x in tap_xs:
        kit.pcell(layout, top, "ptap1", {}, x, y0 - 1.3)
        kit.cuts(layout, top, "Via1", x + 0.14, y0 - 1.1, x + 0.64, y0 - 0.61)
        box("Metal1", x + 0.14, y0 - 1.21, x + 0.64, y0 - 0.61)

# lift each drain bar to its bit's track
track_ends = {}
for row_index, row_risers in risers.items():
    y0 = row_index * ROW_PITCH
    for x, net in row_risers:
        y = y0 + TRACK_Y0 + TRACK_PITCH * NETS.index(net)
        kit.cuts(layout, top, "Via2", x - 0.2, y0 + 1.9, x + 0.2, y0 + 2.3)
        box("Metal3", x - 0.2, y0 + 1.9, x + 0.2, y + 0.2)
        stack(x, y, "Metal3", "Metal4")
        track_ends.setdefault((row_index, net), []).append(x)

# join the two rows' tracks beyond the right end
array_right = array_right_end + 3.0
for index, net in enumerate(NETS[:6]):
    x = array_right + 1.0 + index * 0.8
    low = TRACK_Y0 + TRACK_PITCH * index
    high = ROW_PITCH + low
    stack(x, low, "Metal3", "Metal4")
    stack(x, high, "Metal3", "Metal4")
    box("Metal3", x - 0.2, low, x + 0.2, high)
    track_ends[(0, net)].append(x)
    track_ends.setdefault((1, net), []).append(x)
row_b_risers = [x for x, _ in risers[1]]


def switch(spec, side, slot):
    """Place one steering switch, source bar below, drain bar above, gate tap on the outer side."""
    name, finger_w, fingers, source, gate, drain = spec
    device_w = fingers * 0.51 + 0.3
    centre = side * (SW_X0 + slot * SW_PITCH)
    device = place("nmos", finger_w, 0.13, fingers, centre - device_w / 2, SW_Y)
    activ = device["activ"]
    source_bar = (SW_Y - 0.9, SW_Y - 0.5)
    drain_bar = (activ.top + 0.9, activ.top + 1.3)
    bar = gate_bar(device, 1.1 * (side < 0), 1.1 * (side > 0))
    strips(device, source_bar, drain_bar)

    # take the gate up to its track from the outer end of the bar
    tap_x = bar.left + 0.2 if side < 0 else bar.right - 0.2
    kit.via_stack(layout, top, tap_x - 0.2, bar.bottom, tap_x + 0.2, bar.top, "Metal1", "Metal2")
    gate_y = GATE_Y0 + TRACK_PITCH * GATE_NETS.index(gate)
    box("Metal2", tap_x - 0.15, bar.bottom, tap_x + 0.15, gate_y)
    stack(tap_x, gate_y, "Metal2", "Metal3")

    # drop the source to its bit's track, clear of the row's own risers
    for shift in (0.0, 0.7, -0.7, 1.2, -1.2):
        x = centre + shift
        if all(abs(x - other) > 0.9 for other in row_b_risers):
            break
    else:
        raise RuntimeError(f"no room for the source riser of {name}")
    box("Metal2", min(x - 0.2, activ.left + 0.005), source_bar[0], max(x + 0.2, activ.right - 0.005), source_bar[1])
    kit.cuts(layout, top, "Via2", x - 0.2, source_bar[0], x + 0.2, source_bar[1])
    track_y = ROW_PITCH + TRACK_Y0 + TRACK_PITCH * NETS.index(source)
    box("Metal3", x - 0.2, track_y - 0.2, x + 0.2, source_bar[1])
    stack(x, track_y, "Metal3", "Metal4")
    track_ends.setdefault((1, source), []).append(x)
    return centre, drain_bar, tap_x


# place the steering pairs, cp side on the left and cn side on the right
cp_xs, cn_xs, tap_xs = [], [], []
for side, specs in ((-1, SWITCH_LEFT), (1, SWITCH_RIGHT)):
    for slot, spec in enumerate(specs):
        centre, drain_bar, tap_x = switch(spec, side, slot)
        tap_xs.append(tap_x)
        drain_y = (drain_bar[0] + drain_bar[1]) / 2
        if spec[5] == "VDDD":
            stack(centre, drain_y, "Metal2", "Metal5")
            vddd_x = centre
            continue
        kit.cuts(layout, top, "Via2", centre - 0.2, drain_bar[0], centre + 0.2, drain_bar[1])
        box("Metal3", centre - 0.2, drain_bar[0], centre + 0.2, CP_Y + 0.2)
        stack(centre, CP_Y, "Metal3", "Metal4")
        (cp_xs if spec[5] == "cp" else cn_xs).append(centre)

# draw the bit tracks of both rows
for (row_index, net), xs in track_ends.items():
    y = row_index * ROW_PITCH + TRACK_Y0 + TRACK_PITCH * NETS.index(net)
    box("Metal4", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


def hv(finger_w, length, fingers, x, side, diode=False):
    """Place an hv nmos with the switch row's bars, gate tap on the given side."""
    device_w = fingers * (length + 0.38) + 0.3
    device = place("nmosHV", finger_w, length, fingers, x - device_w / 2, SW_Y)
    activ = device["activ"]
    source_bar = (SW_Y - 0.9, SW_Y - 0.5)
    drain_bar = (activ.top + 0.9, activ.top + 1.3)
    bar = gate_bar(device, 1.1 * (side < 0), 1.1 * (side > 0))
    strips(device, source_bar, drain_bar, diode=diode)
    tap_x = bar.left + 0.2 if side < 0 else bar.right - 0.2
    kit.via_stack(layout, top, tap_x - 0.2, bar.bottom, tap_x + 0.2, bar.top, "Metal1", "Metal2")
    box("Metal2", tap_x - 0.15, bar.bottom, tap_x + 0.15, IB_Y)
    stack(tap_x, IB_Y, "Metal2", "Metal4")
    return device, source_bar, drain_bar, tap_x


# place the cascodes, IFP on the left and IFN on the right, and their diode beyond IFN
ports = {}
for side, net, feed, xs in ((-1, "IFP", "cp", cp_xs), (1, "IFN", "cn", cn_xs)):
    x = side * CASCODE_X
    device, source_bar, drain_bar, tap_x = hv(*CASCODE, x, side)
    inner = x - side * 0.5
    outer = x + side * 0.5
    kit.cuts(layout, top, "Via2", inner - 0.2, source_bar[0], inner + 0.2, source_bar[1])
    box("Metal3", inner - 0.2, source_bar[0], inner + 0.2, CP_Y + 0.2)
    stack(inner, CP_Y, "Metal3", "Metal4")
    box("Metal4", min(xs + [inner]) - 0.2, CP_Y - 0.2, max(xs + [inner]) + 0.2, CP_Y + 0.2)
    kit.cuts(layout, top, "Via2", outer - 0.2, drain_bar[0], outer + 0.2, drain_bar[1])
    box("Metal3", outer - 0.2, drain_bar[0], outer + 0.2, TOP_Y)
    ports[net] = outer
    ports.setdefault("IB", []).append(tap_x)
reference, ref_source, ref_drain, ref_tap = hv(*CASCODE_REF, CASCODE_REF_X, 1, diode=True)
ports["IB"].append(ref_tap)

# join the cascode gates, the diode and the capacitor's top plate on IB
cap_tap = CAP_X - 1.8
box("Metal4", min(ports["IB"]) - 0.2, IB_Y - 0.2, cap_tap, IB_Y + 0.2)
kit.via_stack(layout, top, cap_tap - 0.82, IB_Y - 0.82, cap_tap + 0.82, IB_Y + 0.82, "Metal4", "TopMetal1")
box("TopMetal1", cap_tap, IB_Y - 0.82, CAP_X + 1.0, IB_Y + 0.82)
kit.pcell(layout, top, "cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, CAP_X, SW_Y)

# run ref on Metal5 from the diode's source to both rows' gate bars
ref_xs = []
for row_index, devices in enumerate(rows):
    diode = next(device for device in devices if device["role"] == "diode")
    x = diode["fingers"][len(diode["fingers"]) // 2].center().x
    y = row_index * ROW_PITCH + 1.38
    stack(x, y, "Metal1", "Metal5")
    ref_xs.append((x, y))
ref_line = ROW_PITCH + 1.38
(xa, ya), (xb, yb) = ref_xs
box("Metal5", xa - 0.2, ya, xa + 0.2, ref_line)
stack(CASCODE_REF_X, (ref_source[0] + ref_source[1]) / 2, "Metal2", "Metal5")
box("Metal5", CASCODE_REF_X - 0.2, ref_line, CASCODE_REF_X + 0.2, ref_source[1])
box("Metal5", xa - 0.2, ref_line - 0.2, max(xb, CASCODE_REF_X) + 0.2, ref_line + 0.2)

# place the complement inverters, the kit's cell with its labels taken off
# The cell's own A, Y, VDD and VSS texts would name nets in the flattened layout.
source = pya.Layout()
source.read(os.path.join(kit.PDK, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
inverter = layout.create_cell("sg13g2_inv_1")
inverter.copy_tree(source.cell("sg13g2_inv_1"))
for layer_index in layout.layer_indexes():
    texts = [shape for shape in inverter.shapes(layer_index).each() if shape.is_text()]
    for shape in texts:
        inverter.shapes(layer_index).erase(shape)
INV_PITCH = 1.44
inv_left = -len(INVERTERS) * INV_PITCH / 2
for index, (input_net, output_net) in enumerate(INVERTERS):
    x = inv_left + index * INV_PITCH
    top.insert(pya.DCellInstArray(inverter.cell_index(), pya.DTrans(pya.DVector(x, INV_Y))))
    a_y = GATE_Y0 + TRACK_PITCH * GATE_NETS.index(input_net)
    y_y = GATE_Y0 + TRACK_PITCH * GATE_NETS.index(output_net)
    box("Via1", x + 0.37, INV_Y + 1.59, x + 0.56, INV_Y + 1.78)
    box("Metal2", x + 0.365, a_y, x + 0.565, INV_Y + 1.83)
    stack(x + 0.465, a_y, "Metal2", "Metal3", half=0.145)
    box("Via1", x + 0.875, INV_Y + 1.0, x + 1.065, INV_Y + 1.19)
    box("Metal2", x + 0.865, y_y, x + 1.085, INV_Y + 1.24)
    stack(x + 0.975, y_y, "Metal2", "Metal3", half=0.145)
    tap_xs.append(x + 0.465)
inv_right = inv_left + len(INVERTERS) * INV_PITCH

# draw the gate tracks across the switch block
gate_left = min(tap_xs) - 0.2
gate_right = max(tap_xs) + 0.2
for index, net in enumerate(GATE_NETS):
    y = GATE_Y0 + TRACK_PITCH * index
    box("Metal3", gate_left, y - 0.2, gate_right, y + 0.2)

# tie the substrate above each cascode and take it up on Metal4 to the VSS line
# The cascodes' fingers end 22 um from the array's taps, past LU.b's 20 um without these.
for side in (-1, 1):
    x = side * TIE_X
    tie = kit.pcell(layout, top, "ptap1", {"w": "1u", "l": "1u"}, x - 0.5, TIE_Y)
    tie_metal = kit.shapes(layout, tie, "Metal1")[0]
    kit.via_stack(layout, top, tie_metal.left, tie_metal.bottom, tie_metal.right, tie_metal.top,
                  "Metal1", "Metal4")
    box("Metal4", x - 0.2, tie_metal.bottom, x + 0.2, INV_Y)

# tie VSS: the rows' rails, the inverters' rail and the capacitor's bottom plate
vss_x = array_left - 2.2
for row_index in range(2):
    stack(vss_x, row_index * ROW_PITCH - 0.8, "Metal2", "Metal3")
box("Metal3", vss_x - 0.2, -1.0, vss_x + 0.2, INV_Y)
stack(vss_x, INV_Y, "Metal3", "Metal4")
box("Metal1", inv_left - 1.0, INV_Y - 0.22, inv_right + 1.0, INV_Y + 0.22)
for x in (inv_left - 0.6, inv_right + 0.6):
    stack(x, INV_Y, "Metal1", "Metal4")
cap_vss_x = CAP_X + CAP / 2
box("Metal4", vss_x - 0.2, INV_Y - 0.2, cap_vss_x + 0.2, INV_Y + 0.2)
box("Metal5", cap_vss_x - 0.3, SW_Y + CAP, cap_vss_x + 0.3, INV_Y + 0.3)
stack(cap_vss_x, INV_Y, "Metal4", "Metal5")

# tie VDDD: the inverters' rail and the spare unit's dump switch
vddd_y = INV_Y + 3.78
box("Metal1", inv_left - 1.0, vddd_y - 0.22, inv_right + 1.0, vddd_y + 0.22)
stack(inv_left - 0.6, vddd_y, "Metal1", "Metal5")
box("Metal5", vddd_x - 0.2, SW_Y + 1.6, vddd_x + 0.2, vddd_y + 0.2)
box("Metal5", vddd_x - 0.2, vddd_y - 0.2, inv_left - 0.6, vddd_y + 0.2)

# label the ports
kit.pin(layout, top, "Metal3", ports["IFP"] - 0.2, TOP_Y - 0.4, ports["IFP"] + 0.2, TOP_Y, "IFP")
kit.pin(layout, top, "Metal3", ports["IFN"] - 0.2, TOP_Y - 0.4, ports["IFN"] + 0.2, TOP_Y, "IFN")
for index, net in enumerate(GATE_NETS[:7]):
    y = GATE_Y0 + TRACK_PITCH * index
    kit.pin(layout, top, "Metal3", gate_left, y - 0.2, gate_left + 0.4, y + 0.2, net)
kit.pin(layout, top, "Metal4", min(ports["IB"]) - 0.2, IB_Y - 0.2, min(ports["IB"]) + 0.2, IB_Y + 0.2, "IB")
kit.pin(layout, top, "Metal4", vss_x - 0.2, INV_Y - 0.2, vss_x + 0.2, INV_Y + 0.2, "VSS")
kit.pin(layout, top, "Metal5", vddd_x - 0.2, vddd_y - 0.2, vddd_x + 0.2, vddd_y + 0.2, "VDDD")
kit.pin(layout, top, "Metal3", -0.2, TOP_Y - 0.4, 0.2, TOP_Y, "VDD")

# label the inner nets that benches probe
kit.pin(layout, top, "Metal4", ports["IFP"] + 1.0, CP_Y - 0.2, ports["IFP"] + 1.4, CP_Y + 0.2, "cp")
kit.pin(layout, top, "Metal4", ports["IFN"] - 1.4, CP_Y - 0.2, ports["IFN"] - 1.0, CP_Y + 0.2, "cn")
kit.pin(layout, top, "Metal5", xa - 0.2, ref_line - 0.2, xa + 0.2, ref_line + 0.2, "ref")

# write the GDS and its picture
kit.write(layout, top, 640)
