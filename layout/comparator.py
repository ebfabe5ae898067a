# StrongARM comparator layout

import kit

layout, top = kit.new_layout("comparator")

# device sizes and nets, kept equal to ip/comparator.spice: kind, w, l, ng, drain, gate, source
PAIR_A = ("pmosHV", 12, 1.5, 1, "x1", "inpf", "tail")
PAIR_B = ("pmosHV", 12, 1.5, 1, "x2", "innf", "tail")
DUMMY = ("pmosHV", 12, 1.5, 1, "VDD", "VDD", "VDD")
DEVICES = {
    "mckp": ("pmosHV", 8, 0.4, 2, "clkb", "CLK", "VDD"),
    "mckn": ("nmosHV", 4, 0.45, 1, "clkb", "CLK", "VSS"),
    "mt": ("pmosHV", 12, 0.4, 2, "tail", "clkb", "VDD"),
    "m3": ("pmosHV", 3, 0.4, 1, "o1", "o2", "x1"),
    "m4": ("pmosHV", 3, 0.4, 1, "o2", "o1", "x2"),
    "m5": ("nmosHV", 2, 0.45, 1, "o1", "o2", "VSS"),
    "m6": ("nmosHV", 2, 0.45, 1, "o2", "o1", "VSS"),
    "mr1": ("nmosHV", 2, 0.45, 1, "o1", "clkb", "VSS"),
    "mr2": ("nmosHV", 2, 0.45, 1, "o2", "clkb", "VSS"),
    "mr3": ("nmosHV", 2, 0.45, 1, "x1", "clkb", "VSS"),
    "mr4": ("nmosHV", 2, 0.45, 1, "x2", "clkb", "VSS"),
    "mbp1": ("pmosHV", 2, 0.4, 1, "o1b", "o1", "VDD"),
    "mbn1": ("nmosHV", 1, 0.45, 1, "o1b", "o1", "VSS"),
    "mbp2": ("pmosHV", 2, 0.4, 1, "o2b", "o2", "VDD"),
    "mbn2": ("nmosHV", 1, 0.45, 1, "o2b", "o2", "VSS"),
    "msa": ("pmosHV", 2, 0.4, 1, "q", "o2b", "VDD"),
    "msb": ("pmosHV", 2, 0.4, 1, "q", "qb", "VDD"),
    "msc": ("nmosHV", 2, 0.45, 1, "q", "o2b", "qa"),
    "msd": ("nmosHV", 2, 0.45, 1, "qa", "qb", "VSS"),
    "mse": ("pmosHV", 2, 0.4, 1, "qb", "o1b", "VDD"),
    "msf": ("pmosHV", 2, 0.4, 1, "qb", "q", "VDD"),
    "msg": ("nmosHV", 2, 0.45, 1, "qb", "o1b", "qc"),
    "msh": ("nmosHV", 2, 0.45, 1, "qc", "q", "VSS"),
    "mop": ("pmosHV", 4, 0.4, 1, "OUT", "qb", "VDD"),
    "mon": ("nmosHV", 2, 0.45, 1, "OUT", "qb", "VSS"),
}
FILTER_R = {"w": "1u", "l": "1.6u", "b": "0"}
FILTER_C = 29.0

# rows from the bottom: (rail, devices left to right, first and last index of the mirrored block)
# The latch pairs, resets and output inverters are mirrored about x = 0, the right half flipped.
# The pair's rows cross its halves (A B, then B A), so both sides share one centroid.
D = DEVICES
ROWS = [
    ("VSS", [D["mckn"], D["mbn1"], D["mr3"], D["mr1"], D["m5"], D["m5"],
             D["m6"], D["m6"], D["mr2"], D["mr4"], D["mbn2"],
             D["msc"], D["msd"], D["msg"], D["msh"], D["mon"]], (1, 10)),
    ("VDD", [D["mckp"], D["mbp1"], D["m3"], D["m3"], D["m3"], D["m3"], D["mt"],
             D["m4"], D["m4"], D["m4"], D["m4"], D["mbp2"],
             D["msa"], D["msb"], D["mse"], D["msf"], D["mop"]], (1, 11)),
    ("VDD", [DUMMY] + [PAIR_A] * 8 + [PAIR_B] * 8 + [DUMMY], (0, 17)),
    ("VDD", [DUMMY] + [PAIR_B] * 8 + [PAIR_A] * 8 + [DUMMY], (0, 17)),
]

# nets that change channel on Metal4 at the cell's left, the rest at its right
LEFT_NETS = ["CLK", "clkb", "o1b", "o1", "x1", "inpf"]
RIGHT_NETS = ["innf", "x2", "o2", "o2b", "tail", "q", "qb", "OUT"]

# spacing, um
GAP = 1.0            # between the diffusions of neighbouring devices
RAIL_GAP = 1.0       # device diffusion to its rail
RAIL = 1.0           # rail height, one tap
TRACK = 0.4          # Metal3 track width
PITCH = 0.9          # Metal3 track pitch
COLUMN = 1.0         # Metal4 column pitch
STUB = 0.3           # Metal2 stub width
BAR = (0.30, 0.62)   # gate poly bar above the diffusion
ROW_GAP = 2.0        # between one row's top channel and the next row's bottom channel

stubs = []           # Metal2 stubs (x, y1, y2, net), checked for shorts at the end


def stub(x, y1, y2, net):
    kit.rect(layout, top, "Metal2", x - STUB / 2, y1, x + STUB / 2, y2)
    stubs.append((x, min(y1, y2), max(y1, y2), net))


def flip_nets(spec, flip):
    kind, w, l, ng, drain, gate, source = spec
    return (source, drain) if not flip else (drain, source)


def width_of(spec):
    kind, w, l, ng = spec[:4]
    return 0.34 * 2 + ng * l + (ng - 1) * 0.38


def place_row(rail, devices, mirrored, y):
    """Place one row with its diffusion bottoms at y; return the pins and the row's extent."""
    widths = [width_of(spec) for spec in devices]
    xs = []
    x = 0.0
    for width in widths:
        xs.append(x)
        x += width + GAP
    first, last = mirrored
    shift = -(xs[first] + xs[last] + widths[last]) / 2
    xs = [x + shift for x in xs]
    height = max(spec[1] / spec[3] for spec in devices)
    pins = {"down": [], "up": []}
    for index, (spec, x) in enumerate(zip(devices, xs)):
        flip = first <= index <= last and x > 0 and mirrored != (0, len(devices) - 1)
        pins_of = draw_device(spec, x, y, rail, flip)
        for direction in pins:
            pins[direction] += pins_of[direction]
    return pins, xs[0], xs[-1] + widths[-1], height


def draw_device(spec, x, y, rail, flip):
    kind, w, l, ng, drain, gate, source = spec
    instance = kit.pcell(layout, top, kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    strips = sorted(kit.shapes(layout, instance, "Metal1"), key=lambda box: box.left)
    fingers = sorted(kit.shapes(layout, instance, "GatPoly"), key=lambda box: box.left)
    rail_top = y - RAIL_GAP
    w = w / ng
    pins = {"down": [], "up": []}

    # strips: to the rail on Metal1, or down on Metal2
    for index, strip in enumerate(strips):
        even, odd = flip_nets(spec, flip)
        net = even if index % 2 == 0 else odd
        xc = strip.center().x
        kit.rect(layout, top, "Metal1", xc - 0.145, y, xc + 0.145, y + w)
        if net == rail:
            kit.rect(layout, top, "Metal1", xc - 0.145, rail_top, xc + 0.145, y + w)
        else:
            kit.cuts(layout, top, "Via1", xc - 0.145, y, xc + 0.145, y + w)
            pins["down"].append((xc, y + w, net))

    # gate fingers on one poly bar, contacted under a Metal1 pad
    low, high = y + w + BAR[0], y + w + BAR[1]
    for finger in fingers:
        kit.rect(layout, top, "GatPoly", finger.left, y + w, finger.right, high)
        xc = finger.center().x
        kit.rect(layout, top, "Cont", xc - 0.08, low + 0.08, xc + 0.08, low + 0.24)
    kit.rect(layout, top, "GatPoly", fingers[0].left, low, fingers[-1].right, high)
    center = (fingers[0].left + fingers[-1].right) / 2
    pad_left = min(fingers[0].left, center - 0.2)
    pad_right = max(fingers[-1].right, center + 0.2)
    kit.rect(layout, top, "Metal1", pad_left, low, pad_right, high)
    if gate == rail:
        # dummy: gate down to the rail outside the device
        outer = x - 0.5 if x < 0 else x + width_of(spec) + 0.5
        kit.rect(layout, top, "Metal1", min(outer, pad_left), low, max(outer, pad_right), high)
        kit.rect(layout, top, "Metal1", outer - 0.15, rail_top, outer + 0.15, high)
    else:
        kit.cuts(layout, top, "Via1", center - 0.15, low, center + 0.15, high)
        pins["up"].append((center, low, gate))
    return pins


def channel(pins, y_first, step, rail):
    """Give each net of the pins its own Metal3 track; return {net: track y}."""
    nets = sorted({net for _, _, net in pins if net != rail})
    tracks = {net: y_first + step * index for index, net in enumerate(nets)}
    for x, y, net in pins:
        if net == rail:
            continue
        track = tracks[net]
        stub(x, y, track + TRACK / 2 if step > 0 else track - TRACK / 2, net)
        kit.cuts(layout, top, "Via2", x - STUB / 2, track - TRACK / 2, x + STUB / 2, track + TRACK / 2)
    return tracks


# place the rows upwards, each with its rail, bottom channel and top channel
channels = []        # (tracks, pins) of every channel
rails = []           # (rail net, y1, y2, left, right)
wells = []           # pmos row extents for the well
cursor = 0.0
for rail, devices, mirrored in ROWS:
    trial_nets = set()
    for spec in devices:
        trial_nets.update(net for net in (spec[4], spec[6]) if net != rail)
    bottom_tracks = len(trial_nets)
    first_track = cursor + 0.5 + PITCH * (bottom_tracks - 1)
    rail_low = first_track + TRACK / 2 + 0.8
    rail_high = rail_low + RAIL
    y = rail_high + RAIL_GAP
    pins, left, right, height = place_row(rail, devices, mirrored, y)
    below = channel(pins["down"], first_track, -PITCH, rail)
    channels.append((below, pins["down"]))
    gate_top = y + height + BAR[1]
    above = channel(pins["up"], gate_top + 1.0, PITCH, rail)
    channels.append((above, pins["up"]))
    rails.append((rail, rail_low, rail_high, left, right))
    if rail == "VDD":
        wells.append((left, rail_low, right, y + height))
    cursor = gate_top + 1.0 + PITCH * max(len(above) - 1, 0) + TRACK / 2 + ROW_GAP

# input filters above the pair: resistors outside the capacitors, whose top plates drop to inpf and innf
pair_tracks = channels[-1][0]
cap_bottom = cursor + 6.0
cap_gap = 4.0
cells_left = min(rail[3] for rail in rails)
cells_right = max(rail[4] for rail in rails)
for side, net, port in ((-1, "inpf", "INP"), (1, "innf", "INN")):
    origin = -cap_gap / 2 - FILTER_C if side < 0 else cap_gap / 2
    kit.pcell(layout, top, "cmim", {"w": f"{FILTER_C}u", "l": f"{FILTER_C}u"}, origin, cap_bottom)
    plate_x = origin + 1.0 if side < 0 else origin + FILTER_C - 1.0 - 1.64
    stack_low, stack_high = cap_bottom - 4.5, cap_bottom - 4.5 + 1.64
    kit.rect(layout, top, "TopMetal1", plate_x, stack_low, plate_x + 1.64, cap_bottom + 1.0)
    kit.via_stack(layout, top, plate_x, stack_low, plate_x + 1.64, stack_high, "Metal2", "TopMetal1")
    stack_x = plate_x + 0.82
    stub(stack_x, pair_tracks[net], stack_high, net)
    kit.cuts(layout, top, "Via2", stack_x - STUB / 2, pair_tracks[net] - TRACK / 2,
             stack_x + STUB / 2, pair_tracks[net] + TRACK / 2)
    channels[-1][1].append((stack_x, stack_high, net))

    # resistor beside it, inpf end low and the port end high
    resistor_x = origin - 4.0 if side < 0 else origin + FILTER_C + 3.0
    resistor_y = (stack_low + stack_high) / 2 + 0.28
    resistor = kit.pcell(layout, top, "rppd", FILTER_R, resistor_x, resistor_y)
    low_end, high_end = sorted(kit.shapes(layout, resistor, "Metal1"), key=lambda box: box.bottom)
    kit.via_stack(layout, top, low_end.left, low_end.bottom, low_end.right, low_end.top, "Metal1", "Metal2")
    kit.rect(layout, top, "Metal2", min(low_end.left, stack_x), low_end.bottom,
             max(low_end.right, stack_x), low_end.top)
    kit.via_stack(layout, top, high_end.left, high_end.bottom, high_end.right, high_end.top, "Metal1", "Metal3")
    kit.pin(layout, top, "Metal3", high_end.left, high_end.bottom, high_end.right, high_end.top, port)

# join the bottom plates across the gap, to VSS at the left
kit.rect(layout, top, "Metal5", -cap_gap / 2 - 1.0, cap_bottom + 12.0, cap_gap / 2 + 1.0, cap_bottom + 14.0)

# change channel on Metal4 columns outside the rows, left nets mirrored by right ones
columns = {}
for index, net in enumerate(LEFT_NETS):
    columns[net] = cells_left - 1.5 - COLUMN * index
for index, net in enumerate(RIGHT_NETS):
    columns[net] = cells_right + 1.5 + COLUMN * index
spans = {}
for tracks, pins in channels:
    for net, y in tracks.items():
        xs = [x for x, _, pin_net in pins if pin_net == net]
        if net in columns:
            xs.append(columns[net])
            spans.setdefault(net, []).append(y)
        kit.rect(layout, top, "Metal3", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
for net, ys in spans.items():
    x = columns[net]
    if len(ys) < 2:
        raise RuntimeError(f"net {net} has a column but one channel")
    kit.rect(layout, top, "Metal4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for y in ys:
        kit.cuts(layout, top, "Via3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

# rails with their taps, joined on Metal4 columns at the far left
vdd_x = min(columns.values()) - 2.0
vss_x = vdd_x - 2.0
for rail, low, high, left, right in rails:
    end = vdd_x if rail == "VDD" else vss_x
    kit.rect(layout, top, "Metal1", end - 0.3, low, right + 1.0, high)
    kit.via_stack(layout, top, end - 0.3, low, end + 0.3, high, "Metal1", "Metal4")
    tap = "ntap1" if rail == "VDD" else "ptap1"
    count = max(2, int((right - left) // 10) + 1)
    for index in range(count):
        x = left + (right - left - 1.0) * index / (count - 1)
        kit.pcell(layout, top, tap, {"w": "1u", "l": "1u"}, x, low)
vdd_rails = [(low, high) for rail, low, high, _, _ in rails if rail == "VDD"]
kit.rect(layout, top, "Metal4", vdd_x - 0.3, vdd_rails[0][0], vdd_x + 0.3, vdd_rails[-1][1])
vss_low = rails[0][1]
kit.rect(layout, top, "Metal4", vss_x - 0.3, vss_low, vss_x + 0.3, cap_bottom + 14.0)
left_plate = -cap_gap / 2 - FILTER_C - 0.6
kit.rect(layout, top, "Metal5", vss_x - 0.3, cap_bottom + 12.0, left_plate + 1.0, cap_bottom + 14.0)
kit.via_stack(layout, top, vss_x - 0.3, cap_bottom + 12.0, vss_x + 0.3, cap_bottom + 14.0, "Metal4", "Metal5")

# one well over the pmos rows, thick oxide over every row
well_low = min(w[1] for w in wells) - 0.5
well_high = max(w[3] for w in wells) + 0.7
kit.rect(layout, top, "NWell", cells_left - 1.0, well_low, cells_right + 1.0, well_high)
kit.rect(layout, top, "ThickGateOx", cells_left - 1.0, well_low, cells_right + 1.0, well_high)
nmos_low, nmos_high = rails[0][1] - 0.7, rails[0][2] + RAIL_GAP + max(s[1] / s[3] for s in ROWS[0][1]) + BAR[1] + 0.5
kit.rect(layout, top, "ThickGateOx", cells_left - 1.0, nmos_low, cells_right + 1.0, nmos_high)

# ports and the probed inner nets on their tracks
kit.pin(layout, top, "Metal1", vdd_x, vdd_rails[0][0], vdd_x + 1.0, vdd_rails[0][1], "VDD")
kit.pin(layout, top, "Metal1", vss_x, rails[0][1], vss_x + 1.0, rails[0][2], "VSS")
labelled = {"CLK": "CLK", "OUT": "OUT", "q": "q"}
for tracks, pins in channels:
    for net, y in list(tracks.items()):
        if net in labelled:
            x = columns[net]
            kit.pin(layout, top, "Metal3", x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2, labelled.pop(net))

# check the Metal2 stubs for shorts between nets
for index, (xa, ya1, ya2, net_a) in enumerate(stubs):
    for xb, yb1, yb2, net_b in stubs[index + 1:]:
        if net_a != net_b and abs(xa - xb) < STUB + 0.25 and ya1 < yb2 + 0.25 and yb1 < ya2 + 0.25:
            raise RuntimeError(f"Metal2 stubs of {net_a} and {net_b} meet at x = {xa:.2f}, {xb:.2f}")

kit.write(layout, top)
