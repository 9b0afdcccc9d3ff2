# Class-AB OTA core layout

import sys
from pathlib import Path

import klayout.db as db

# Devices of circuit/ota.spice, widths and lengths in um
# name, model, drain, gate, source, width, length, fingers, group
DEVICES = [
    ("M1A", "nfet_01v8_lvt", "D1A", "INP", "X", 6, 0.5, 2, "input"),
    ("M1B", "nfet_01v8_lvt", "D1B", "INP", "X", 6, 0.5, 2, "input"),
    ("M1AN", "nfet_01v8_lvt", "D1AN", "INN", "Y", 6, 0.5, 2, "input"),
    ("M1BN", "nfet_01v8_lvt", "D1BN", "INN", "Y", 6, 0.5, 2, "input"),
    ("M1C", "nfet_01v8_lvt", "DY", "INP", "Y", 6, 0.5, 2, "input"),
    ("M1CN", "nfet_01v8_lvt", "DX", "INN", "X", 6, 0.5, 2, "input"),
    ("M2A", "nfet_01v8_lvt", "G4", "VCN", "D1A", 10, 0.5, 2, "pair_cascode"),
    ("M2B", "nfet_01v8_lvt", "FB", "VCN", "D1B", 10, 0.5, 2, "pair_cascode"),
    ("M2AN", "nfet_01v8_lvt", "G4N", "VCN", "D1AN", 10, 0.5, 2, "pair_cascode"),
    ("M2BN", "nfet_01v8_lvt", "FU", "VCN", "D1BN", 10, 0.5, 2, "pair_cascode"),
    ("M5", "nfet_01v8_lvt", "OUT", "G3", "FN", 8, 0.5, 2, "output_cascode_n"),
    ("M8", "nfet_01v8", "Y", "DY", "VSS", 4, 0.5, 2, "shunt"),
    ("M8N", "nfet_01v8", "X", "DX", "VSS", 4, 0.5, 2, "shunt"),
    ("M3A", "nfet_01v8", "S3", "G3", "VSS", 4, 0.5, 2, "pull_down"),
    ("M3B", "nfet_01v8", "FN", "G3", "VSS", 4, 0.5, 2, "pull_down"),
    ("M3C", "nfet_01v8", "G3", "VNTRI", "S3", 4, 0.5, 2, "pull_down"),
    ("MK", "nfet_01v8", "NK", "VBN", "VSS", 1, 1, 1, "floor"),
    ("MKN", "nfet_01v8", "NKN", "VBN", "VSS", 1, 1, 1, "floor"),
    ("MKC", "nfet_01v8", "G4", "VCN", "NK", 1, 0.5, 1, "floor_cascode"),
    ("MKCN", "nfet_01v8", "G4N", "VCN", "NKN", 1, 0.5, 1, "floor_cascode"),
    ("M4A", "pfet_01v8", "S4", "G4", "VDD", 4, 0.2, 2, "pull_up"),
    ("M4B1", "pfet_01v8", "FU", "G4", "VDD", 4, 0.2, 2, "pull_up"),
    ("M4B2", "pfet_01v8", "FU", "G4", "VDD", 4, 0.2, 2, "pull_up"),
    ("M4C", "pfet_01v8", "G4", "VPTRI", "S4", 4, 0.2, 2, "pull_up"),
    ("M4AN", "pfet_01v8", "S4N", "G4N", "VDD", 4, 0.2, 2, "down_path"),
    ("M4BN1", "pfet_01v8", "FB", "G4N", "VDD", 4, 0.2, 2, "down_path"),
    ("M4BN2", "pfet_01v8", "FB", "G4N", "VDD", 4, 0.2, 2, "down_path"),
    ("M4CN", "pfet_01v8", "G4N", "VCP", "S4N", 4, 0.2, 2, "down_path"),
    ("M10", "pfet_01v8", "DY", "VCP", "N9", 3.2, 0.15, 1, "follower_cascode"),
    ("M10N", "pfet_01v8", "DX", "VCP", "N9N", 3.2, 0.15, 1, "follower_cascode"),
    ("M9", "pfet_01v8_lvt", "N9", "VBP", "VDD", 4, 1, 2, "follower"),
    ("M9N", "pfet_01v8_lvt", "N9N", "VBP", "VDD", 4, 1, 2, "follower"),
    ("M7", "pfet_01v8_lvt", "G3", "G4N", "FB", 6, 0.35, 2, "down_cascode"),
    ("M6", "pfet_01v8_lvt", "OUT", "G4", "FU", 8, 0.7, 2, "output_cascode_p"),
]

# Rows from the bottom up, each one polarity, with the channel of the
# sources and drains above the row or, for a flipped row, below it
ROWS = [
    (False, ["shunt", "input"]),
    (False, ["pull_down", "output_cascode_n", "pair_cascode", "floor_cascode", "floor"]),
    (True, ["follower_cascode", "down_path", "pull_up"]),
    (True, ["follower", "down_cascode", "output_cascode_p"]),
]

# Groups placed common-centroid, every other group interdigitated
CENTROID = {"input"}

PORTS = ["INP", "INN", "OUT", "VBN", "VBP", "VCN", "VCP", "VNTRI", "VPTRI", "VDD", "VSS"]
CELL = "ota"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "met3_label": (70, 5), "met4_label": (71, 5),
}

# Drawing values in nm, on the 5 nm grid
SD_WIDTH = 360          # contacted source or drain strip
CONTACT = 170           # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
DIFF_CONTACT_END = 60   # diffusion past licon along the strip
LI_CONTACT_END = 100
MET1_WIDTH = 260
STRIP_MCONS = 1
MET1_CONTACT_END = 60
VIA1 = 150
VIA2 = 200
VIA3 = 200
STRAP_WIDTH = 140       # met2 straps, thin against coupling
VIA1_PAD = (260, 320)
VIA2_PAD = (280, 370)
TRACK_WIDTH = 360       # met3 tracks
TRACK_PITCH = 660
TRACK_SPACE = 400
TRACK_END = 200         # met3 past the outermost via
TRACK_MIN_LENGTH = 1000
SPINE_WIDTH = 400       # met4 spines
SPINE_PITCH = 800
SPINE_END = 300
STACK_MET2 = 370
STACK_MET3 = (700, 400)
POLY_ENDCAP = 130
GATE_CONTACT_GAP = 400  # diffusion edge to the poly licon
POLY_PAD_MIN = 270
POLY_PAD_END = 80
NPC_MARGIN = 100
LI_PAD = (230, 370)
MET1_PAD = (260, 400)
DIFF_SPACE = 270
MODEL_SPACE = 600       # between islands of different threshold
IMPLANT_MARGIN = 125
LVTN_MARGIN = 180
NWELL_MARGIN = 300
NWELL_CLOSE = 700
TAP_HEIGHT = 410
RAIL_SPINE_OFFSET = 800
TAP_GAP = 500          # diffusion to tap, clear of the poly end caps
TAP_CONTACT_END = 120
RAIL_HEIGHT = 400
CHANNEL_MARGIN = 400
ROW_GAP = 400


def snap(value):
    return int(round(value / 5.0)) * 5


def nm(value_um):
    return snap(value_um * 1000)


class Finger:
    def __init__(self, device, model, gate, drain, source, width, length):
        self.device = device
        self.model = model
        self.gate = gate
        self.terminals = (drain, source)
        self.width = width
        self.length = length
        self.left = drain
        self.right = source

    def face(self, left_net):
        drain, source = self.terminals
        if left_net == drain:
            self.left, self.right = drain, source
        else:
            self.left, self.right = source, drain


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.mirror = None

    def y(self, value):
        return value if self.mirror is None else 2 * self.mirror - value

    def box(self, layer, left, bottom, right, top):
        bottom, top = sorted((self.y(bottom), self.y(top)))
        self.cell.shapes(self.index[layer]).insert(db.Box(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, size):
        half = size / 2.0
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(db.Point(snap(x), snap(y)))))


def polarity(model):
    return "p" if model.startswith("pfet") else "n"


def rail_of(model):
    return "VDD" if polarity(model) == "p" else "VSS"


def interleave(counts):
    slots = []
    for order, (name, count) in enumerate(counts):
        for k in range(count):
            slots.append(((k + 0.5) / count, order, name))
    return [name for _, _, name in sorted(slots)]


def arrange(names, fingers, centroid):
    odd = [name for name in names if fingers[name] % 2]
    if centroid and odd:
        raise ValueError(f"common-centroid devices need even finger counts: {odd}")
    half = interleave([(name, fingers[name] // 2) for name in names])
    return half + odd + half[::-1]


def build_rows():
    table = {row[0]: row for row in DEVICES}
    rows = []
    for flipped, groups in ROWS:
        members = [row for row in DEVICES if row[8] in groups]
        kinds = {polarity(row[1]) for row in members}
        if len(kinds) != 1:
            raise ValueError(f"row {groups} mixes n and p devices")

        # Order the fingers group by group
        sequence = []
        for group in groups:
            names = [row[0] for row in members if row[8] == group]
            fingers = {name: table[name][7] for name in names}
            sequence += arrange(names, fingers, group in CENTROID)

        # Split each device into equal fingers
        fingers = []
        for name in sequence:
            _, model, drain, gate, source, width, length, count, _ = table[name]
            fingers.append(Finger(name, model, gate, drain, source, nm(width / count), nm(length)))

        # Add shorted dummies at both ends
        rail = rail_of(members[0][1])
        first, last = fingers[0], fingers[-1]
        fingers.insert(0, Finger("dummy", first.model, rail, rail, rail, first.width, first.length))
        fingers.append(Finger("dummy", last.model, rail, rail, rail, last.width, last.length))
        rows.append((flipped, rail, fingers))

    placed = {row[0] for row in DEVICES if any(row[8] in groups for _, groups in ROWS)}
    missing = sorted(set(table) - placed)
    if missing:
        raise ValueError(f"devices in no row: {missing}")
    return rows


def islands_of(fingers):
    islands = []
    for position, finger in enumerate(fingers):
        previous = islands[-1][-1] if islands else None
        shares = (previous is not None and previous.model == finger.model
                  and previous.width == finger.width and previous.length == finger.length
                  and previous.right in finger.terminals)
        if shares:
            finger.face(previous.right)
            islands[-1].append(finger)
            continue

        # Face a new island towards the next finger where they share a net
        following = fingers[position + 1] if position + 1 < len(fingers) else None
        drain, source = finger.terminals
        finger.face(drain)
        if following is not None and drain in following.terminals and source not in following.terminals:
            finger.face(source)
        islands.append([finger])
    return islands


def draw_strip(drawing, centre, y0, width, rail_y):
    """Contact one source or drain strip and return the height of its via, or None on the rail."""
    count = max(1, int((width - 2 * DIFF_CONTACT_END - CONTACT) // LICON_PITCH) + 1)
    span = (count - 1) * LICON_PITCH
    first = y0 + width / 2 - span / 2
    for k in range(count):
        drawing.square("licon", centre, first + k * LICON_PITCH, CONTACT)
    li_bottom = first - CONTACT / 2 - LI_CONTACT_END
    li_top = first + span + CONTACT / 2 + LI_CONTACT_END
    drawing.box("li", centre - CONTACT / 2, li_bottom, centre + CONTACT / 2, li_top)

    # Contact the li strip at its tap end only, to keep met1 off the gates
    mcount = min(STRIP_MCONS, max(1, int((li_top - li_bottom - CONTACT) // MCON_PITCH) + 1))
    mspan = (mcount - 1) * MCON_PITCH
    mfirst = li_top - CONTACT / 2 - mspan
    for k in range(mcount):
        drawing.square("mcon", centre, mfirst + k * MCON_PITCH, CONTACT)
    bottom = mfirst - CONTACT / 2 - MET1_CONTACT_END

    # Run a rail strip straight up to the rail
    if rail_y is not None:
        drawing.box("met1", centre - MET1_WIDTH / 2, bottom, centre + MET1_WIDTH / 2, rail_y)
        return None
    via_y = mfirst + mspan
    drawing.box("met1", centre - MET1_WIDTH / 2, min(bottom, via_y - MET1_PAD[1] / 2),
                centre + MET1_WIDTH / 2, via_y + MET1_PAD[1] / 2)
    drawing.square("via1", centre, via_y, VIA1)
    return via_y


def draw_row(drawing, fingers, rail, y0, tap_right=None):
    """Draw a row with its diffusion from y0, gate contacts below and the tap above."""
    islands = islands_of(fingers)
    is_p = polarity(fingers[0].model) == "p"
    source_drain, gates, strips = [], [], []
    height = max(finger.width for finger in fingers)
    gate_y = y0 - GATE_CONTACT_GAP - CONTACT / 2
    pad_bottom = gate_y - CONTACT / 2 - POLY_PAD_END
    pad_top = gate_y + CONTACT / 2 + POLY_PAD_END
    tap_bottom = y0 + height + TAP_GAP
    rail_y = tap_bottom + TAP_HEIGHT / 2
    x = 0

    for number, island in enumerate(islands):
        if number:
            x += DIFF_SPACE if islands[number - 1][0].model == island[0].model else MODEL_SPACE
        width = island[0].width
        start = x

        # Draw the strips and gates from left to right
        for index, net in enumerate([island[0].left] + [finger.right for finger in island]):
            via_y = draw_strip(drawing, x + SD_WIDTH / 2, y0, width, rail_y if net == rail else None)
            strips.append((x + SD_WIDTH / 2, y0 + width))
            if via_y is not None:
                source_drain.append((x + SD_WIDTH / 2, via_y, net))
            x += SD_WIDTH
            if index == len(island):
                break
            finger = island[index]
            drawing.box("poly", x, pad_bottom, x + finger.length, y0 + width + POLY_ENDCAP)
            gates.append((x + finger.length / 2, max(finger.length, POLY_PAD_MIN), finger.gate))
            x += finger.length

        drawing.box("diff", start, y0, x, y0 + width)
        if island[0].model.endswith("_lvt"):
            drawing.box("lvtn", start - LVTN_MARGIN, y0 - LVTN_MARGIN, x + LVTN_MARGIN,
                        y0 + width + POLY_ENDCAP + LVTN_MARGIN)

    # Join each run of gates on one net by a poly bar with one contact
    runs = []
    for centre, pad, net in gates:
        if runs and runs[-1][-1][2] == net:
            runs[-1].append((centre, pad, net))
        else:
            runs.append([(centre, pad, net)])
    straps = []
    for number, run in enumerate(runs):
        drawing.box("poly", run[0][0] - run[0][1] / 2, pad_bottom, run[-1][0] + run[-1][1] / 2, pad_top)
        centre, _, net = run[len(run) // 2]
        drawing.square("licon", centre, gate_y, CONTACT)
        drawing.box("li", centre - LI_PAD[0] / 2, gate_y - LI_PAD[1] / 2, centre + LI_PAD[0] / 2,
                    gate_y + LI_PAD[1] / 2)
        drawing.square("mcon", centre, gate_y, CONTACT)
        drawing.box("met1", centre - MET1_PAD[0] / 2, gate_y - MET1_PAD[1] / 2, centre + MET1_PAD[0] / 2,
                    gate_y + MET1_PAD[1] / 2)
        if net != rail:
            drawing.square("via1", centre, gate_y, VIA1)
            straps.append((centre, gate_y, net))
            continue

        # Tie a dummy gate to the outer strip of its row end, which is on the rail
        if number not in (0, len(runs) - 1):
            raise ValueError(f"a gate on {rail} inside the row cannot reach its rail")
        outer_x, outer_y = strips[0] if number == 0 else strips[-1]
        drawing.box("met1", min(outer_x, centre) - MET1_WIDTH / 2, gate_y - MET1_PAD[1] / 2,
                    max(outer_x, centre) + MET1_WIDTH / 2, gate_y + MET1_PAD[1] / 2)
        drawing.box("met1", outer_x - MET1_WIDTH / 2, gate_y - MET1_PAD[1] / 2, outer_x + MET1_WIDTH / 2, outer_y)

    # Tap the well or substrate along the row
    tap_right = x if tap_right is None else tap_right
    drawing.box("tap", 0, tap_bottom, tap_right, tap_bottom + TAP_HEIGHT)
    count = int((tap_right - 2 * TAP_CONTACT_END - CONTACT) // LICON_PITCH) + 1
    for k in range(count):
        drawing.square("licon", TAP_CONTACT_END + CONTACT / 2 + k * LICON_PITCH, rail_y, CONTACT)
    drawing.box("li", 40, rail_y - CONTACT / 2 - 80, tap_right - 40, rail_y + CONTACT / 2 + 80)
    mcount = int((tap_right - 2 * TAP_CONTACT_END - CONTACT) // MCON_PITCH) + 1
    for k in range(mcount):
        drawing.square("mcon", TAP_CONTACT_END + CONTACT / 2 + k * MCON_PITCH, rail_y, CONTACT)
    drawing.box("met1", 0, rail_y - RAIL_HEIGHT / 2, tap_right, rail_y + RAIL_HEIGHT / 2)

    # Cover the row and tap with their implants, the gate contacts with npc
    drawing.box("psdm" if is_p else "nsdm", -IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x + IMPLANT_MARGIN,
                y0 + height + IMPLANT_MARGIN)
    drawing.box("nsdm" if is_p else "psdm", -IMPLANT_MARGIN, tap_bottom - IMPLANT_MARGIN,
                tap_right + IMPLANT_MARGIN, tap_bottom + TAP_HEIGHT + IMPLANT_MARGIN)
    drawing.box("npc", -NPC_MARGIN, gate_y - CONTACT / 2 - NPC_MARGIN, x + NPC_MARGIN,
                gate_y + CONTACT / 2 + NPC_MARGIN)
    if is_p:
        drawing.box("nwell", -NWELL_MARGIN, y0 - NWELL_MARGIN, tap_right + NWELL_MARGIN,
                    tap_bottom + TAP_HEIGHT + NWELL_MARGIN)

    map_y = drawing.y
    extent = (map_y(pad_bottom), map_y(tap_bottom + TAP_HEIGHT))
    return (x, height, [(sx, map_y(sy), net) for sx, sy, net in source_drain],
            [(sx, map_y(sy), net) for sx, sy, net in straps], map_y(rail_y), sorted(extent))


def plan_spines(reach):
    """Place a met4 spine for each net that reaches more than one channel."""
    wanted = []
    for net, levels in reach.items():
        if len(levels) < 2:
            continue
        xs = sorted(x for _, xs in levels.items() for x in xs)
        wanted.append((xs[len(xs) // 2], min(levels), max(levels), net))

    # Move each spine off its neighbours, nearest first
    placed = []
    spines = {}
    for x, bottom, top, net in sorted(wanted):
        for step in range(1000):
            offset = ((step + 1) // 2) * SPINE_PITCH * (1 if step % 2 else -1)
            candidate = snap(x + offset)
            clash = any(abs(candidate - other) < SPINE_PITCH and bottom <= other_top and other_bottom <= top
                        for other, other_bottom, other_top in placed)
            if not clash:
                break
        placed.append((candidate, bottom, top))
        spines[net] = candidate
    return spines


def plan_channel(straps, spines):
    """Pack the channel's nets onto tracks, the busiest nearest the row."""
    spans = {}
    for x, _, net in straps:
        spans.setdefault(net, []).append(x)
    order = sorted(spans, key=lambda net: (-len(spans[net]), net))
    tracks = []
    placement = {}
    for net in order:
        xs = spans[net] + ([spines[net]] if net in spines else [])
        left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
        if right - left < TRACK_MIN_LENGTH:
            right = left + TRACK_MIN_LENGTH
        for index, used in enumerate(tracks):
            if all(right + TRACK_SPACE <= other_left or other_right + TRACK_SPACE <= left
                   for other_left, other_right in used):
                break
        else:
            tracks.append([])
            index = len(tracks) - 1
        tracks[index].append((left, right))
        placement[net] = (index, left, right)
    return placement, len(tracks)


def slot_order(flipped):
    order = ["gates", "row", "source_drain"]
    return order[::-1] if flipped else order


def main(output):
    drawing = Drawing()
    rows = build_rows()

    # Measure every row once to find the channels that each net reaches
    probe = Drawing()
    measured = []
    reach = {}
    for slot, (flipped, rail, fingers) in enumerate(rows):
        right, height, source_drain, gates, _, (bottom, top) = draw_row(probe, fingers, rail, 0)
        measured.append((right, top - bottom, source_drain, gates))
        levels = {name: 3 * slot + index for index, name in enumerate(slot_order(flipped))}
        reach.setdefault(rail, {})[levels["row"]] = []
        for name, straps in (("gates", gates), ("source_drain", source_drain)):
            for x, _, net in straps:
                reach.setdefault(net, {}).setdefault(levels[name], []).append(x)
    for port in PORTS:
        if port not in reach:
            raise ValueError(f"port {port} has no device terminal")
    x_right = max(right for right, _, _, _ in measured)
    rail_nets = sorted({rail for _, rail, _ in rows})
    spines = plan_spines({net: levels for net, levels in reach.items() if net not in rail_nets})

    # Put the rail spines past the row ends, where no strap crosses the rails
    for index, net in enumerate(rail_nets):
        spines[net] = x_right + RAIL_SPINE_OFFSET + index * SPINE_PITCH
    tap_right = max(spines[net] for net in rail_nets) + RAIL_SPINE_OFFSET

    spine_levels = {}
    rails = []
    y = 0
    for (flipped, rail, fingers), (_, block, sd_probe, gate_probe) in zip(rows, measured):
        plans = {"gates": plan_channel(gate_probe, spines),
                 "source_drain": plan_channel(sd_probe, spines)}
        track_y = {}
        after_row = False

        for part in slot_order(flipped):
            if part == "row":
                # Draw the devices, mirrored when the row is flipped
                row_y = snap(y + GATE_CONTACT_GAP + CONTACT + POLY_PAD_END)
                if flipped:
                    drawing.mirror = snap(y + block / 2)
                _, _, source_drain, gates, rail_y, (bottom, top) = draw_row(drawing, fingers, rail, row_y, tap_right)
                drawing.mirror = None
                rails.append((rail, rail_y))
                spine_levels.setdefault(rail, []).append(rail_y)
                y = top + CHANNEL_MARGIN
                after_row = True
            else:
                # Lay the channel with its first track nearest the row
                plan, count = plans[part]
                for net, (index, _, _) in plan.items():
                    level = index if after_row else count - 1 - index
                    track_y[(part, net)] = y + TRACK_WIDTH / 2 + level * TRACK_PITCH
                y += count * TRACK_PITCH + CHANNEL_MARGIN

        # Strap each terminal to its track
        for part, straps in (("gates", gates), ("source_drain", source_drain)):
            for x, via_y, net in straps:
                target = track_y[(part, net)]
                drawing.box("met2", x - STRAP_WIDTH / 2, min(via_y, target), x + STRAP_WIDTH / 2, max(via_y, target))
                drawing.box("met2", x - VIA1_PAD[0] / 2, via_y - VIA1_PAD[1] / 2, x + VIA1_PAD[0] / 2,
                            via_y + VIA1_PAD[1] / 2)
                drawing.box("met2", x - VIA2_PAD[0] / 2, target - VIA2_PAD[1] / 2, x + VIA2_PAD[0] / 2,
                            target + VIA2_PAD[1] / 2)
                drawing.square("via2", x, target, VIA2)

        # Run the tracks out to their spines
        for part, (plan, _) in plans.items():
            for net, (_, left, right) in plan.items():
                target = track_y[(part, net)]
                drawing.box("met3", left, target - TRACK_WIDTH / 2, right, target + TRACK_WIDTH / 2)
                if net in spines:
                    drawing.square("via3", spines[net], target, VIA3)
                    spine_levels.setdefault(net, []).append(target)
                elif net in PORTS:
                    drawing.label("met3_label", net, (left + right) / 2, target)
        y = snap(y - CHANNEL_MARGIN + ROW_GAP)

    # Stack vias from each rail up to its spine
    for net, rail_y in rails:
        spine_x = spines[net]
        drawing.square("via1", spine_x, rail_y, VIA1)
        drawing.square("met2", spine_x, rail_y, STACK_MET2)
        drawing.square("via2", spine_x, rail_y, VIA2)
        drawing.box("met3", spine_x - STACK_MET3[0] / 2, rail_y - STACK_MET3[1] / 2,
                    spine_x + STACK_MET3[0] / 2, rail_y + STACK_MET3[1] / 2)
        drawing.square("via3", spine_x, rail_y, VIA3)

    # Run the spines and label the ports on them
    for net, x in spines.items():
        bottom, top = min(spine_levels[net]), max(spine_levels[net])
        drawing.box("met4", x - SPINE_WIDTH / 2, bottom - SPINE_END, x + SPINE_WIDTH / 2, top + SPINE_END)
        if net in PORTS:
            drawing.label("met4_label", net, x, (bottom + top) / 2)

    # Merge the n-wells of neighbouring rows across gaps under the well spacing
    nwell = drawing.index["nwell"]
    merged = db.Region(drawing.cell.shapes(nwell)).sized(NWELL_CLOSE).sized(-NWELL_CLOSE)
    drawing.cell.shapes(nwell).clear()
    drawing.cell.shapes(nwell).insert(merged)

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.cell.bbox()
    area = box.width() * box.height() * 1e-6
    count = sum(len(fingers) for _, _, fingers in rows)
    print(f"ota: {len(rows)} rows, {count} fingers with dummies, {len(spines)} spines")
    print(f"ota: {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um, {area:.0f} um2, written to {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds")
