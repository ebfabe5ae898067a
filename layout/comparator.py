# StrongARM comparator layout

import kit

layout, top = kit.new_layout("comparator")

# device sizes and nets, kept equal to ip/comparator.spice: kind, w, l, ng, drain, gate, source
PAIR_A = ("pmosHV", 12, 0.75, 1, "x1", "inpf", "tail")
PAIR_B = ("pmosHV", 12, 0.75, 1, "x2", "innf", "tail")
DUMMY = ("pmosHV", 12, 0.75, 1, "VDD", "VDD", "VDD")
TRICKLE = ("pmosHV", 0.5, 5, 1, "tail", "VSS", "VDD")
SPACE = ("space", (0.68 + 5 - 1.86 - 2 * 1.0) / 2, None, None, None, None, None)
DEVICES = {
    "mckp": ("pmosHV", 8, 0.4, 2, "clkb", "CLK", "VDD"),
    "mckn": ("nmosHV", 4, 0.45, 1, "clkb", "CLK", "VSS"),
    "mt": ("pmosHV", 18, 0.4, 2, "tail", "clkb", "VDD"),
    "mk": TRICKLE,
    "m3": ("pmosHV", 3, 0.4, 1, "o1", "o2", "x1"),
    "m4": ("pmosHV", 3, 0.4, 1, "o2", "o1", "x2"),
    "m5": ("nmosHV", 2, 0.45, 1, "o1", "o2", "VSS"),
    "m6": ("nmosHV", 2, 0.45, 1, "o2", "o1", "VSS"),
    "mr1": ("nmosHV", 2, 0.45, 1, "o1", "clkb", "VSS"),
    "mr2": ("nmosHV", 2, 0.45, 1, "o2", "clkb", "VSS"),
    "mr3": ("nmosHV", 2, 0.45, 1, "x1", "clkb", "VSS"),
    "mr4": ("nmosHV", 2, 0.45, 1, "x2", "clkb", "VSS"),
    "mbp1": ("pmosHV", 4, 0.4, 1, "o1b", "o1", "VDD"),
    "mbn1": ("nmosHV", 2, 0.45, 1, "o1b", "o1", "VSS"),
    "mbp2": ("pmosHV", 4, 0.4, 1, "o2b", "o2", "VDD"),
    "mbn2": ("nmosHV", 2, 0.45, 1, "o2b", "o2", "VSS"),
    "msa": ("pmosHV", 4, 0.4, 1, "q", "o2b", "VDD"),
    "msb": ("pmosHV", 4, 0.4, 1, "q", "qb", "VDD"),
    "msc": ("nmosHV", 4, 0.45, 1, "q", "o2b", "qa"),
    "msd": ("nmosHV", 4, 0.45, 1, "qa", "qb", "VSS"),
    "mse": ("pmosHV", 4, 0.4, 1, "qb", "o1b", "VDD"),
    "msf": ("pmosHV", 4, 0.4, 1, "qb", "q", "VDD"),
    "msg": ("nmosHV", 4, 0.45, 1, "qb", "o1b", "qc"),
    "msh": ("nmosHV", 4, 0.45, 1, "qc", "q", "VSS"),
    "mop": ("pmosHV", 8, 0.4, 2, "OUT", "qb", "VDD"),
    "mon": ("nmosHV", 4, 0.45, 1, "OUT", "qb", "VSS"),
}
FILTER_R = {"w": "1u", "l": "1.6u", "b": "0"}
FILTER_C = 29.0

# rows from the bottom: rail, devices left of the mirrored block, the block, devices right of it
# The latch pairs, resets and output inverters are mirrored about x = 0, the right half flipped.
# The pair's rows cross its halves (A B, then B A), so both sides share one centroid, with the
# tail between the halves of the lower row and the tail's trickle source, as wide, in the upper
# one. The hold latch is split, each half beside the inverter that drives it, with the clock
# inverter and the output driver outside.
D = DEVICES
ROWS = [
    ("VSS", [D["mckn"], D["msh"], D["msg"]],
     [D["mbn1"], D["mr3"], D["mr1"], D["m5"], D["m5"], D["m6"], D["m6"], D["mr2"], D["mr4"], D["mbn2"]],
     [D["msc"], D["msd"], D["mon"]]),
    ("VDD", [D["mckp"], D["msf"], D["mse"]],
     [D["mbp1"], D["m3"], D["m3"], D["m3"], D["m3"], D["m4"], D["m4"], D["m4"], D["m4"], D["mbp2"]],
     [D["msa"], D["msb"], D["mop"]]),
    ("VDD", [], [DUMMY] + [PAIR_A] * 8 + [SPACE, D["mt"], SPACE] + [PAIR_B] * 8 + [DUMMY], []),
    ("VDD", [], [DUMMY] + [PAIR_B] * 8 + [D["mk"]] + [PAIR_A] * 8 + [DUMMY], []),
]

# matched pairs, left net first
# Every matched net is wired on the side of the axis where its pins lie: a pin left of the axis
# joins a track and column on the left, one right of it on the right. The right-hand column of a
# left net (x1 and so on, marked with a prime) meets its left column through a strap under the
# cell, and the straps of each pair run side by side. So the two nets of a pair are mirror images
# down to their neighbours and crossings.
PAIRS = [("x1", "x2"), ("o1", "o2"), ("inpf", "innf"), ("o1b", "o2b")]
CENTRED = ["tail", "clkb"]
LEFT_COLUMNS = ["x1", "o1", "inpf", "x2'", "o2'", "innf'"]
MIRROR = {}
for left, right in PAIRS:
    MIRROR.update({left: right, right: left, left + "'": right + "'", right + "'": left + "'"})
HOME = {net: side for left, right in PAIRS for net, side in ((left, -1), (right, 1))}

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
    if kind == "space":
        return w
    return 0.34 * 2 + ng * l + (ng - 1) * 0.38


def row_width(devices):
    return sum(width_of(spec) for spec in devices) + GAP * (len(devices) - 1)


# matched columns just outside the latch's mirrored blocks, the outer devices beyond them
# The pair's tracks run over the columns, so the latch nets stay short.
INNER = max(row_width(block) for _, _, block, _ in ROWS[:2]) / 2
COLUMNS = {}
for index, net in enumerate(LEFT_COLUMNS):
    COLUMNS[net] = round(-(INNER + 1.5 + COLUMN * index) * 100) / 100
    COLUMNS[MIRROR[net]] = -COLUMNS[net]
# the clock and hold-latch nets' columns beside them, then the clock inverter and the hold latch
# A grounded column between the two groups keeps the clock off the matched columns: 0.4 fF more
# from clkb to one latch output than to the other moved the trip point by 1.7 mV.
SIDE_RIGHT = ["o2b", "q", "OUT"]
SIDE_LEFT = ["o1b", "qb", "clkb", "CLK"]
SHIELD = INNER + 1.5 + COLUMN * (len(LEFT_COLUMNS) - 1) + 1.5
SIDE = SHIELD + 1.5
for index, net in enumerate(SIDE_RIGHT):
    COLUMNS[net] = round((SIDE + COLUMN * index) * 100) / 100
for index, net in enumerate(SIDE_LEFT):
    COLUMNS[net] = round(-(SIDE + COLUMN * index) * 100) / 100
COLUMNS["tail"] = 0.0
OUTER = SIDE + COLUMN * max(len(SIDE_LEFT), len(SIDE_RIGHT)) + 0.5


def positions(before, block, after):
    """Left edges and widths of a row's devices: the block centred, the others beyond the columns."""
    xs, widths = [], []
    x = -row_width(block) / 2
    for spec in block:
        xs.append(x)
        widths.append(width_of(spec))
        x += width_of(spec) + GAP
    x = -OUTER
    left = []
    for spec in reversed(before):
        x -= width_of(spec)
        left.insert(0, (x, width_of(spec)))
        x -= GAP
    x = OUTER
    right = []
    for spec in after:
        right.append((x, width_of(spec)))
        x += width_of(spec) + GAP
    edges = [edge for edge, _ in left] + xs + [edge for edge, _ in right]
    sizes = [size for _, size in left] + widths + [size for _, size in right]
    return [round(edge * 100) / 100 for edge in edges], sizes


def place_row(rail, before, block, after, y):
    """Place one row with its diffusion bottoms at y; return the pins and the row's extent."""
    devices = before + block + after
    xs, widths = positions(before, block, after)
    mirrored = rail != "VDD" or block[0] is not DUMMY
    height = max(spec[1] / spec[3] for spec in devices if spec[0] != "space")
    pins = {"down": [], "up": []}
    for index, (spec, x) in enumerate(zip(devices, xs)):
        inside = len(before) <= index < len(before) + len(block)
        flip = mirrored and inside and x > 0
        pins_of = draw_device(spec, x, y, rail, flip)
        for direction in pins:
            pins[direction] += pins_of[direction]
    return pins, xs[0], xs[-1] + widths[-1], height


def draw_device(spec, x, y, rail, flip):
    kind, w, l, ng, drain, gate, source = spec
    if kind == "space":
        return {"down": [], "up": []}
    instance = kit.pcell(layout, top, kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    strips = sorted(kit.shapes(layout, instance, "Metal1"), key=lambda box: box.left)
    fingers = sorted(kit.shapes(layout, instance, "GatPoly"), key=lambda box: box.left)
    rail_top = y - RAIL_GAP
    w = w / ng
    pins = {"down": [], "up": []}

    # strips: to the rail on Metal1, or down on Metal2 from their lower end
    # Metal2 runs over no more of a strip than its vias need, because source and drain strips
    # side by side on Metal2 put tens of fF between the pair's tail and drains.
    landing = min(w, 1.0)
    for index, strip in enumerate(strips):
        even, odd = flip_nets(spec, flip)
        net = even if index % 2 == 0 else odd
        xc = strip.center().x
        if net == rail:
            kit.rect(layout, top, "Metal1", xc - 0.145, rail_top, xc + 0.145, y + landing)
        else:
            kit.rect(layout, top, "Metal1", xc - 0.145, y, xc + 0.145, y + landing)
            kit.cuts(layout, top, "Via1", xc - 0.145, y, xc + 0.145, y + landing)
            pins["down"].append((xc, y + landing, net))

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


def key(net, x):
    """Track of a pin: a matched net's own side, or the net's one track."""
    if net in HOME:
        return (net, -1 if x < 0 else 1)
    return (net, 0)


def column_of(track):
    net, side = track
    if side and side != HOME[net]:
        return COLUMNS[net + "'"]
    return COLUMNS.get(net)


def plan(keys):
    """Slot of each track in a channel: matched tracks nearest, then centred nets, then the rest."""
    found = {}
    slot = 0
    for left, right in PAIRS:
        for pair in (((left, -1), (right, 1)), ((right, -1), (left, 1))):
            if pair[0] in keys or pair[1] in keys:
                found[pair[0]] = found[pair[1]] = slot
                slot += 1
    for net in CENTRED:
        if (net, 0) in keys:
            found[(net, 0)] = slot
            slot += 2
    rest = sorted(track for track in keys if track not in found)
    slot += 1 if rest else 0
    for track in rest:
        found[track] = slot
        slot += 1
    return found


def channel(pins, y_first, step, rail, extra=()):
    """Place the tracks of one channel and stub every pin to its track; return {track: y}.

    Extra pins join the plan and the span but get their stubs from the caller.
    """
    keys = {key(net, x) for x, _, net in list(pins) + list(extra) if net != rail}
    found = plan(keys)
    tracks = {track: y_first + step * slot for track, slot in found.items() if track in keys}
    for x, y, net in pins:
        if net == rail:
            continue
        track = tracks[key(net, x)]
        stub(x, y, track - TRACK / 2 if y > track else track + TRACK / 2, net)
        kit.cuts(layout, top, "Via2", x - STUB / 2, track - TRACK / 2, x + STUB / 2, track + TRACK / 2)
    channels.append((tracks, [(x, net) for x, _, net in list(pins) + list(extra) if net != rail]))
    return tracks, max(found.values()) + 1 if found else 0


def slots_needed(pins_by_side, rail):
    keys = {key(net, x) for x, net in pins_by_side if net != rail}
    found = plan(keys)
    return max(found.values()) + 1 if found else 0


# straps join each matched net's two columns, each pair side by side above the rows it serves
STRAPS = {0: ("o1", "o2"), 1: ("x1", "x2")}
strap_y = {}
cursor = 0.0

# place the rows upwards, each with its rail, bottom channel and top channel
channels = []        # (tracks, pins) of every channel
rails = []           # (rail net, y1, y2, left, right)
wells = []           # pmos row extents for the well
for index, (rail, before, block, after) in enumerate(ROWS):
    devices = before + block + after
    xs, widths = positions(before, block, after)
    guess = []
    for spec, x, width in zip(devices, xs, widths):
        for net in (spec[4], spec[6]) if spec[0] != "space" else ():
            guess.append((x + width / 2, net))
    bottom_tracks = slots_needed(guess, rail)
    first_track = cursor + 0.5 + PITCH * (bottom_tracks - 1)
    rail_low = round((first_track + TRACK / 2 + 0.8) * 100) / 100
    rail_high = rail_low + RAIL
    y = rail_high + RAIL_GAP
    pins, left, right, height = place_row(rail, before, block, after, y)
    channel(pins["down"], first_track, -PITCH, rail)
    gate_top = y + height + BAR[1]
    above, top_tracks = channel(pins["up"], gate_top + 1.0, PITCH, rail)
    rails.append((rail, rail_low, rail_high, left, right))
    if rail == "VDD":
        wells.append((left, rail_low, right, y + height))
    cursor = round((gate_top + 1.0 + PITCH * (top_tracks - 1) + TRACK / 2 + ROW_GAP) * 100) / 100
    if index in STRAPS:
        for net in STRAPS[index]:
            strap_y[net] = cursor
            cursor += PITCH
        cursor += ROW_GAP

# input filters above the pair: the capacitors' top plates and the resistors' inner ends on
# stacks that drop to inpf and innf, the resistors' outer ends the ports
strap_y["inpf"] = cursor
strap_y["innf"] = cursor + PITCH
cap_bottom = cursor + PITCH + 6.5
cap_gap = 4.0
filter_x = {"inpf": -(INNER - 2.0), "innf": INNER - 2.0}
for side, net, port in ((-1, "inpf", "INP"), (1, "innf", "INN")):
    origin = -cap_gap / 2 - FILTER_C if side < 0 else cap_gap / 2
    kit.pcell(layout, top, "cmim", {"w": f"{FILTER_C}u", "l": f"{FILTER_C}u"}, origin, cap_bottom)
    stack_x = filter_x[net]
    plate_x = stack_x - 0.82
    stack_low, stack_high = cap_bottom - 4.5, cap_bottom - 4.5 + 1.64
    kit.rect(layout, top, "TopMetal1", plate_x, stack_low, plate_x + 1.64, cap_bottom + 1.0)
    kit.via_stack(layout, top, plate_x, stack_low, plate_x + 1.64, stack_high, "Metal2", "TopMetal1")
    track = strap_y[net]
    stub(stack_x, track - TRACK / 2, stack_high, net)
    kit.cuts(layout, top, "Via2", stack_x - STUB / 2, track - TRACK / 2, stack_x + STUB / 2, track + TRACK / 2)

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

# rails' columns at the far left, VSS also taking the trickle source's gate
cells_left = min(rail[3] for rail in rails)
cells_right = max(rail[4] for rail in rails)
vdd_x = min(list(COLUMNS.values()) + [cells_left]) - 2.0
vss_x = vdd_x - 2.0
COLUMNS["VSS"] = vss_x

# tracks: a matched net's own half, centred nets equally far both ways, the rest as they fall
reach = {}
for tracks, pins in channels:
    for track, y in tracks.items():
        net, side = track
        xs = [x for x, pin_net in pins if key(pin_net, x) == track]
        column = column_of(track)
        if column is not None:
            xs.append(column)
            reach.setdefault(column, []).append(y)
        if net in CENTRED:
            extent = max(abs(x) for x in xs)
            xs = [-extent, extent]
        kit.rect(layout, top, "Metal3", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)

# straps between each left net's columns and each right net's, under the rows
for net, y in strap_y.items():
    home, away = COLUMNS[net], COLUMNS[net + "'"]
    if away not in reach:
        continue
    reach.setdefault(home, []).append(y)
    reach[away].append(y)
    kit.rect(layout, top, "Metal3", min(home, away) - 0.3, y - TRACK / 2, max(home, away) + 0.3, y + TRACK / 2)
for x, ys in reach.items():
    if len(ys) < 2 and x != vss_x:
        raise RuntimeError(f"the column at x = {x} meets one track")
    kit.rect(layout, top, "Metal4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for y in ys:
        kit.cuts(layout, top, "Via3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

# grounded shields beside the matched columns, tied to the VSS rail
shield_top = max(max(ys) for x, ys in reach.items() if abs(x) < SHIELD)
for x in (-SHIELD, SHIELD):
    kit.rect(layout, top, "Metal4", x - 0.2, rails[0][1], x + 0.2, shield_top)
    kit.via_stack(layout, top, x - 0.3, rails[0][1], x + 0.3, rails[0][2], "Metal1", "Metal4")

# rails with their taps, joined on Metal4 columns at the far left
for rail, low, high, left, right in rails:
    end = vdd_x if rail == "VDD" else vss_x
    kit.rect(layout, top, "Metal1", end - 0.3, low, right + 1.0, high)
    kit.via_stack(layout, top, end - 0.3, low, end + 0.3, high, "Metal1", "Metal4")
    tap = "ntap1" if rail == "VDD" else "ptap1"
    count = max(2, int((right - left) // 10) + 1)
    for index in range(count):
        x = round((left + (right - left - 1.0) * index / (count - 1)) * 100) / 100
        kit.pcell(layout, top, tap, {"w": "1u", "l": "1u"}, x, low)
vdd_rails = [(low, high) for rail, low, high, _, _ in rails if rail == "VDD"]
kit.rect(layout, top, "Metal4", vdd_x - 0.3, vdd_rails[0][0], vdd_x + 0.3, vdd_rails[-1][1])
kit.rect(layout, top, "Metal4", vss_x - 0.3, rails[0][1], vss_x + 0.3, cap_bottom + 14.0)
left_plate = -cap_gap / 2 - FILTER_C - 0.6
kit.rect(layout, top, "Metal5", vss_x - 0.3, cap_bottom + 12.0, left_plate + 1.0, cap_bottom + 14.0)
kit.via_stack(layout, top, vss_x - 0.3, cap_bottom + 12.0, vss_x + 0.3, cap_bottom + 14.0, "Metal4", "Metal5")

# one well over the pmos rows, thick oxide over every row
well_low = min(w[1] for w in wells) - 0.8
well_high = max(w[3] for w in wells) + 0.7
kit.rect(layout, top, "NWell", cells_left - 1.0, well_low, cells_right + 1.0, well_high)
kit.rect(layout, top, "ThickGateOx", cells_left - 1.0, well_low, cells_right + 1.0, well_high)
nmos = ROWS[0][1] + ROWS[0][2] + ROWS[0][3]
nmos_high = rails[0][2] + RAIL_GAP + max(s[1] / s[3] for s in nmos) + BAR[1] + 0.5
kit.rect(layout, top, "ThickGateOx", cells_left - 1.0, rails[0][1] - 0.7, cells_right + 1.0, nmos_high)

# ports, and the probed nets on their tracks
kit.pin(layout, top, "Metal1", vdd_x, vdd_rails[0][0], vdd_x + 1.0, vdd_rails[0][1], "VDD")
kit.pin(layout, top, "Metal1", vss_x, rails[0][1], vss_x + 1.0, rails[0][2], "VSS")
labelled = {"CLK", "OUT", "q", "tail"}
for tracks, _ in channels:
    for (net, _), y in tracks.items():
        if net in labelled:
            x = COLUMNS[net]
            kit.pin(layout, top, "Metal3", x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2, net)
            labelled.discard(net)

# check the Metal2 stubs for shorts between nets
for index, (xa, ya1, ya2, net_a) in enumerate(stubs):
    for xb, yb1, yb2, net_b in stubs[index + 1:]:
        if net_a != net_b and abs(xa - xb) < STUB + 0.25 and ya1 < yb2 + 0.25 and yb1 < ya2 + 0.25:
            raise RuntimeError(f"Metal2 stubs of {net_a} and {net_b} meet at x = {xa:.2f}, {xb:.2f}")

kit.write(layout, top)
