# Class-AB OTA core layout

import itertools
import sys
from pathlib import Path

import klayout.db as db

# Devices of circuit/ota.spice, widths and lengths in um, in placement order
# name, model, drain, gate, source, width, length, fingers, group
DEVICES = [
    ("M1A", "nfet_01v8_lvt", "D1A", "INP", "X", 10, 0.5, 2, "input"),
    ("M1B", "nfet_01v8_lvt", "D1B", "INP", "X", 10, 0.5, 2, "input"),
    ("M1AN", "nfet_01v8_lvt", "D1AN", "INN", "Y", 10, 0.5, 2, "input"),
    ("M1BN", "nfet_01v8_lvt", "D1BN", "INN", "Y", 10, 0.5, 2, "input"),
    ("M1C", "nfet_01v8_lvt", "DY", "INP", "Y", 10, 0.5, 2, "input"),
    ("M1CN", "nfet_01v8_lvt", "DX", "INN", "X", 10, 0.5, 2, "input"),
    ("M8", "nfet_01v8", "Y", "DY", "VSS", 4, 0.5, 2, "y_shunt"),
    ("M8N", "nfet_01v8", "X", "DX", "VSS", 4, 0.5, 2, "x_shunt"),
    ("MK", "nfet_01v8", "NK", "VBN", "VSS", 1.4, 1, 1, "up_floor"),
    ("MKC", "nfet_01v8", "G4", "VCN", "NK", 1.5, 0.5, 1, "up_floor"),
    ("M2A", "nfet_01v8_lvt", "G4", "VCN", "D1A", 5, 0.25, 2, "up_pair_cascode"),
    ("M2BN", "nfet_01v8_lvt", "FU", "VCN", "D1BN", 5, 0.25, 2, "up_pair_cascode"),
    ("M2B", "nfet_01v8_lvt", "FB", "VCN", "D1B", 5, 0.25, 2, "down_pair_cascode"),
    ("M2AN", "nfet_01v8_lvt", "G4N", "VCN", "D1AN", 5, 0.25, 2, "down_pair_cascode"),
    ("MKCN", "nfet_01v8", "G4N", "VCN", "NKN", 1.5, 0.5, 1, "down_floor"),
    ("MKN", "nfet_01v8", "NKN", "VBN", "VSS", 1.4, 1, 1, "down_floor"),
    ("MD", "nfet_01v8_lvt", "VDD", "VNTRI", "G4", 20, 0.25, 8, "clamp"),
    ("MDN", "nfet_01v8_lvt", "VDD", "VNTRI", "G4N", 20, 0.25, 8, "clamp"),
    ("M4A", "pfet_01v8", "S4", "G4", "VDD", 9.6, 0.25, 12, "pull_up"),
    ("M4B1", "pfet_01v8", "FU", "G4", "VDD", 9.6, 0.25, 12, "pull_up"),
    ("M4B2", "pfet_01v8", "FU", "G4", "VDD", 9.6, 0.25, 12, "pull_up"),
    ("M4B3", "pfet_01v8", "FU", "G4", "VDD", 9.6, 0.25, 12, "pull_up"),
    ("M4AN", "pfet_01v8", "S4N", "G4N", "VDD", 9.6, 0.25, 12, "pull_down"),
    ("M4BN1", "pfet_01v8", "FB", "G4N", "VDD", 9.6, 0.25, 12, "pull_down"),
    ("M4BN2", "pfet_01v8", "FB", "G4N", "VDD", 9.6, 0.25, 12, "pull_down"),
    ("M4BN3", "pfet_01v8", "FB", "G4N", "VDD", 9.6, 0.25, 12, "pull_down"),
    ("M4C", "pfet_01v8", "G4", "VPTRI", "S4", 84, 0.25, 12, "pull_up_cascode"),
    ("M6", "pfet_01v8_lvt", "OUT", "G4", "FU", 24, 0.5, 4, "up_fold_cascode"),
    ("M7", "pfet_01v8_lvt", "G3", "G4N", "FB", 24, 0.5, 4, "down_fold_cascode"),
    ("M4CN", "pfet_01v8", "G4N", "VPTRI", "S4N", 84, 0.25, 12, "pull_down_cascode"),
    ("M3C", "nfet_01v8_lvt", "G3", "G3", "S3", 24, 0.5, 4, "unity_cascode"),
    ("M5", "nfet_01v8_lvt", "OUT", "G3", "FN", 24, 0.5, 4, "unity_cascode"),
    ("M3A", "nfet_01v8", "S3", "G3", "VSS", 20, 0.5, 8, "unity_mirror"),
    ("M3B", "nfet_01v8", "FN", "G3", "VSS", 20, 0.5, 8, "unity_mirror"),
    ("M9", "pfet_01v8_lvt", "N9", "VBP", "VDD", 2, 1, 2, "follower"),
    ("M9N", "pfet_01v8_lvt", "N9N", "VBP", "VDD", 2, 1, 2, "follower"),
    ("M10", "pfet_01v8", "DY", "VCP", "N9", 3.2, 0.15, 1, "follower_cascode"),
    ("M10N", "pfet_01v8", "DX", "VCP", "N9N", 3.2, 0.15, 1, "follower_cascode"),
]

# Rows from the bottom up, each of one polarity and of fingers of about one
# height. A row has its gate contacts towards the channel below it, or above it
# when flipped, and its tap towards the other channel. Strips of the nets in the
# last entry are contacted at their gate end, so they join that channel.
ROWS = [
    (False, ["follower", "follower_cascode"], {"N9", "N9N"}),
    (False, ["y_shunt", "input", "x_shunt"], {"DX", "DY"}),
    (True, ["up_floor", "up_pair_cascode", "down_pair_cascode", "down_floor", "clamp"],
     {"G4", "G4N", "FU", "FB"}),
    (False, ["pull_up"], {"FU"}),
    (False, ["pull_down"], {"FB"}),
    (False, ["pull_up_cascode", "up_fold_cascode", "down_fold_cascode", "pull_down_cascode"],
     {"G4", "G4N", "FU", "FB"}),
    (False, ["unity_cascode"], {"OUT", "G3"}),
    (False, ["unity_mirror"], {"S3", "FN"}),
]

# Groups placed common-centroid or interdigitated, every other group device by device
CENTROID = {"input"}
INTERDIGITATED = {"follower", "clamp", "pull_up", "pull_down", "unity_cascode", "unity_mirror"}

# Nets kept on the outer strips of a device, so the other net has fewer strips
RAILS = {"VDD", "VSS"}
OUTER = {"D1A", "D1B", "D1AN", "D1BN", "S4", "S4N", "S3", "FN", "OUT", "X", "Y", "N9", "N9N"}

# Cost of a micrometre of track on a net, after the phase margin that each
# group of nets cost on the extracted core; nets not listed weigh 1
WEIGHTS = {
    "DX": 10, "DY": 10, "G4": 7, "G4N": 6, "FU": 3, "FB": 3,
    "D1A": 3, "D1B": 3, "D1AN": 3, "D1BN": 3, "X": 2, "Y": 2, "G3": 2, "OUT": 0.5,
    "VBN": 0.2, "VBP": 0.2, "VCN": 0.2, "VCP": 0.2, "VNTRI": 0.2, "VPTRI": 0.2,
}

# Nets kept off neighbouring tracks and spines. Each pair moves in opposite
# directions, or joins a gate to the drain or source of its own device, so the
# coupling between them costs the loop more than a capacitor to ground would.
APART = {
    frozenset(pair) for pair in [("X", "Y"), ("DX", "DY"), ("D1A", "D1AN"), ("D1B", "D1BN"),
                                 ("G4", "G4N"), ("G4", "FU"), ("G4N", "FB"),
                                 ("DX", "INP"), ("DX", "INN"), ("DY", "INP"), ("DY", "INN")]
}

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
SD_WIDTH = 290          # contacted source or drain strip
CONTACT = 170           # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
DIFF_CONTACT_END = 60   # diffusion past licon along the strip
LI_CONTACT_END = 80
MET1_WIDTH = 260
MET1_CONTACT_END = 60
VIA1 = 150
VIA2 = 200
VIA3 = 200
STRAP_WIDTH = 140       # met2 straps, thin against coupling
VIA1_PAD = (260, 320)
VIA2_PAD = (280, 370)
TRACK_WIDTH = 340       # met3 tracks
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
GATE_CONTACT_GAP = 250  # diffusion edge to the poly licon
POLY_PAD_MIN = 270
POLY_PAD_END = 80
POLY_BAR = 150          # thin bar joining a run of gates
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
TAP_GAP = 300          # diffusion to tap, clear of the poly end caps
TAP_CONTACT_END = 120
RAIL_HEIGHT = 400
CHANNEL_MARGIN = 250
ROW_GAP = 400
PLACEMENT_STEP = 100    # sideways steps of a row
PLACEMENT_SWEEPS = 3
MET1_PAD_NEAR = 160     # met1 past a gate-end via towards the gate contacts
GATE_STRAP_CLEAR = 340  # gate contact to a gate-end strap, centre to centre
STRAP_CLEAR = 420       # straps from facing rows, centre to centre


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

    def outer(self):
        drain, source = self.terminals
        for kept in (RAILS, OUTER):
            if source in kept and drain not in kept:
                return source
        return drain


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


def arrange(group, names, fingers):
    """Order a group's fingers: common-centroid, interdigitated or device by device."""
    if group not in CENTROID and group not in INTERDIGITATED:
        return [name for name in names for _ in range(fingers[name])]
    odd = [name for name in names if fingers[name] % 2]
    if group in CENTROID and odd:
        raise ValueError(f"common-centroid devices need even finger counts: {odd}")

    # Interleave pairs of fingers in large mirrors, so each pair shares its drain
    if group in INTERDIGITATED and min(fingers[name] for name in names) >= 4:
        pairs = {name: fingers[name] // 2 for name in names}
        half = interleave([(name, pairs[name] // 2) for name in names])
        middle = [name for name in names if pairs[name] % 2] * 2 + odd
        middle = sorted(middle, key=names.index)
        return [name for name in half for _ in range(2)] + middle + [name for name in half[::-1] for _ in range(2)]
    half = interleave([(name, fingers[name] // 2) for name in names])
    return half + odd + half[::-1]


def build_rows():
    table = {row[0]: row for row in DEVICES}
    rows = []
    for flipped, groups, gate_end in ROWS:
        members = [row for row in DEVICES if row[8] in groups]
        kinds = {polarity(row[1]) for row in members}
        if len(kinds) != 1:
            raise ValueError(f"row {groups} mixes n and p devices")

        # Order the fingers group by group
        sequence = []
        for group in groups:
            names = [row[0] for row in members if row[8] == group]
            sequence += arrange(group, names, {name: table[name][7] for name in names})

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
        rows.append((flipped, rail, fingers, gate_end))

    placed = {row[0] for row in DEVICES if any(row[8] in groups for _, groups, _ in ROWS)}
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

        # Face a new island towards the next finger where they share one net
        following = fingers[position + 1] if position + 1 < len(fingers) else None
        finger.face(finger.outer())
        if following is not None:
            shared = [net for net in finger.terminals if net in following.terminals]
            if len(set(shared)) == 1 and len(set(finger.terminals)) == 2:
                finger.face([net for net in finger.terminals if net != shared[0]][0])
        islands.append([finger])
    return islands


def draw_strip(drawing, centre, y0, width, rail_y, at_gate):
    """Contact one source or drain strip and return the height of its via, or None on the rail."""
    count = max(1, int((width - 2 * DIFF_CONTACT_END - CONTACT) // LICON_PITCH) + 1)
    span = (count - 1) * LICON_PITCH
    first = y0 + width / 2 - span / 2
    for k in range(count):
        drawing.square("licon", centre, first + k * LICON_PITCH, CONTACT)
    li_bottom = first - CONTACT / 2 - LI_CONTACT_END
    li_top = first + span + CONTACT / 2 + LI_CONTACT_END
    drawing.box("li", centre - CONTACT / 2, li_bottom, centre + CONTACT / 2, li_top)

    # Contact the li strip at one end only, to keep met1 off the gates
    via_y = li_bottom + CONTACT / 2 if at_gate else li_top - CONTACT / 2
    drawing.square("mcon", centre, via_y, CONTACT)

    # Run a rail strip straight up to the rail
    if rail_y is not None:
        drawing.box("met1", centre - MET1_WIDTH / 2, via_y - CONTACT / 2 - MET1_CONTACT_END,
                    centre + MET1_WIDTH / 2, rail_y)
        return None
    if at_gate:
        bottom, top = via_y - MET1_PAD_NEAR, via_y - MET1_PAD_NEAR + MET1_PAD[1]
    else:
        bottom = min(via_y - CONTACT / 2 - MET1_CONTACT_END, via_y - MET1_PAD[1] / 2)
        top = via_y + MET1_PAD[1] / 2
    drawing.box("met1", centre - MET1_WIDTH / 2, bottom, centre + MET1_WIDTH / 2, top)
    drawing.square("via1", centre, via_y, VIA1)
    return via_y


def place_contact(run, strips, gate_straps, placed):
    """Pick a gate contact on the run's poly bar clear of the straps beside it."""
    first, last = run[0][0], run[-1][0]
    candidates = [centre for centre, _, _ in run]
    candidates += [x for x, _, _ in strips if first < x < last]

    # Reach past the run's end onto a strip that ends its island
    for x, island_end, side in strips:
        if island_end and ((side == "left" and 0 < first - x < SD_WIDTH + run[0][1])
                           or (side == "right" and 0 < x - last < SD_WIDTH + run[-1][1])):
            candidates.append(x)
    middle = run[len(run) // 2][0]
    for x in sorted(candidates, key=lambda x: abs(x - middle)):
        if all(abs(x - strap) >= GATE_STRAP_CLEAR for strap in gate_straps) and \
                all(abs(x - other) >= 2 * GATE_STRAP_CLEAR for other in placed):
            return x
    raise ValueError(f"no clear gate contact for {run[0][2]}")


def draw_row(drawing, fingers, rail, x0, y0, tap_right, gate_end):
    """Draw a row from x0 with its diffusion from y0, gate contacts below and the tap above."""
    islands = islands_of(fingers)
    is_p = polarity(fingers[0].model) == "p"
    straps, gates, strips, ends = [], [], [], []
    height = max(finger.width for finger in fingers)
    gate_y = y0 - GATE_CONTACT_GAP - CONTACT / 2
    pad_bottom = gate_y - CONTACT / 2 - POLY_PAD_END
    pad_top = gate_y + CONTACT / 2 + POLY_PAD_END
    bar_bottom = y0 - POLY_ENDCAP - POLY_BAR
    tap_bottom = y0 + height + TAP_GAP
    rail_y = tap_bottom + TAP_HEIGHT / 2
    x = x0

    for number, island in enumerate(islands):
        if number:
            x += DIFF_SPACE if islands[number - 1][0].model == island[0].model else MODEL_SPACE
        width = island[0].width
        nets = [island[0].left] + [finger.right for finger in island]
        start = x

        # Draw the strips and gates from left to right
        for index, net in enumerate(nets):
            at_gate = net in gate_end
            via_y = draw_strip(drawing, x + SD_WIDTH / 2, y0, width, rail_y if net == rail else None, at_gate)
            strips.append((x + SD_WIDTH / 2, y0 + width))
            side = "left" if index == 0 else "right" if index == len(island) else None
            ends.append((x + SD_WIDTH / 2, side is not None, side))
            if via_y is not None:
                straps.append((x + SD_WIDTH / 2, via_y, net, "gate" if at_gate else "tap"))
            x += SD_WIDTH
            if index == len(island):
                break
            finger = island[index]
            drawing.box("poly", x, bar_bottom, x + finger.length, y0 + width + POLY_ENDCAP)
            gates.append((x + finger.length / 2, finger.length, finger.gate))
            x += finger.length

        drawing.box("diff", start, y0, x, y0 + width)
        if island[0].model.endswith("_lvt"):
            drawing.box("lvtn", start - LVTN_MARGIN, y0 - LVTN_MARGIN, x + LVTN_MARGIN,
                        y0 + width + POLY_ENDCAP + LVTN_MARGIN)

    # Join each run of gates on one net by a thin poly bar with one contact pad
    runs = []
    for centre, length, net in gates:
        if runs and runs[-1][-1][2] == net:
            runs[-1].append((centre, length, net))
        else:
            runs.append([(centre, length, net)])
    gate_straps = [sx for sx, _, _, side in straps if side == "gate"]
    placed = []
    for number, run in enumerate(runs):
        net = run[0][2]
        centre = run[len(run) // 2][0] if net == rail else place_contact(run, ends, gate_straps, placed)
        placed.append(centre)
        drawing.box("poly", min(run[0][0] - run[0][1] / 2, centre - POLY_PAD_MIN / 2), bar_bottom,
                    max(run[-1][0] + run[-1][1] / 2, centre + POLY_PAD_MIN / 2), y0 - POLY_ENDCAP)
        drawing.box("poly", centre - POLY_PAD_MIN / 2, pad_bottom, centre + POLY_PAD_MIN / 2, pad_top)
        drawing.square("licon", centre, gate_y, CONTACT)
        drawing.box("li", centre - LI_PAD[0] / 2, gate_y - LI_PAD[1] / 2, centre + LI_PAD[0] / 2,
                    gate_y + LI_PAD[1] / 2)
        drawing.square("mcon", centre, gate_y, CONTACT)
        drawing.box("met1", centre - MET1_PAD[0] / 2, gate_y - MET1_PAD[1] / 2, centre + MET1_PAD[0] / 2,
                    gate_y + MET1_PAD[1] / 2)
        if net != rail:
            drawing.square("via1", centre, gate_y, VIA1)
            straps.append((centre, gate_y, net, "gate"))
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
    drawing.box("psdm" if is_p else "nsdm", x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x + IMPLANT_MARGIN,
                y0 + height + IMPLANT_MARGIN)
    drawing.box("nsdm" if is_p else "psdm", -IMPLANT_MARGIN, tap_bottom - IMPLANT_MARGIN,
                tap_right + IMPLANT_MARGIN, tap_bottom + TAP_HEIGHT + IMPLANT_MARGIN)
    drawing.box("npc", x0 - NPC_MARGIN, gate_y - CONTACT / 2 - NPC_MARGIN, x + NPC_MARGIN,
                gate_y + CONTACT / 2 + NPC_MARGIN)
    if is_p:
        drawing.box("nwell", -NWELL_MARGIN, y0 - NWELL_MARGIN, tap_right + NWELL_MARGIN,
                    tap_bottom + TAP_HEIGHT + NWELL_MARGIN)

    map_y = drawing.y
    extent = (map_y(pad_bottom), map_y(tap_bottom + TAP_HEIGHT))
    return x, [(sx, map_y(sy), net, side) for sx, sy, net, side in straps], map_y(rail_y), sorted(extent)


def channel_of(row, flipped, side):
    """Channel that a row's gate or tap side faces, counted from the bottom."""
    below = (side == "gate") != flipped
    return row if below else row + 1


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
            clash = any(abs(candidate - other) < SPINE_PITCH * (2 if frozenset((net, name)) in APART else 1)
                        and bottom <= other_top and other_bottom <= top
                        for other, other_bottom, other_top, name in placed)
            if not clash:
                break
        placed.append((candidate, bottom, top, net))
        spines[net] = candidate
    return spines


def pack(nets, spans, weight):
    """Pack nets whose spans do not overlap onto shared tracks, the costliest first."""
    tracks = []
    for net in sorted(nets, key=lambda net: (-weight[net], net)):
        left, right = spans[net]
        for used in tracks:
            if all(right + TRACK_SPACE <= spans[other][0] or spans[other][1] + TRACK_SPACE <= left
                   for other in used):
                used.append(net)
                break
        else:
            tracks.append([net])
    return tracks


def plan_channel(entries, spines):
    """Order a channel's tracks, the lower row's nets first and the upper row's last."""
    spans, weight = {}, {}
    for net, sides in entries.items():
        xs = sides["below"] + sides["above"] + ([spines[net]] if net in spines else [])
        left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
        spans[net] = (left, max(right, left + TRACK_MIN_LENGTH))
        weight[net] = WEIGHTS.get(net, 1) * (len(sides["below"]) + len(sides["above"]))
    lower = [net for net, sides in entries.items() if not sides["above"]]
    upper = [net for net, sides in entries.items() if not sides["below"]]
    both = sorted(net for net, sides in entries.items() if sides["above"] and sides["below"])

    order = order_shared(entries, both)
    if order is None:
        raise ValueError(f"straps of {both} meet from both sides of a channel")
    tracks = pack(lower, spans, weight) + [[net] for net in order] + pack(upper, spans, weight)[::-1]

    # Leave a free track between nets that must stay apart
    spaced = []
    for used in tracks:
        if spaced and any(frozenset((net, other)) in APART for net in used for other in spaced[-1]):
            spaced.append([])
        spaced.append(used)
    return {net: (index, spans[net]) for index, used in enumerate(spaced) for net in used}, len(spaced)


def order_shared(entries, both):
    """Order the nets that both rows reach so that no two straps from facing rows meet."""
    best = None
    for order in itertools.permutations(both):
        position = {net: index for index, net in enumerate(order)}
        clash = any(position[low] > position[high]
                    for low in both for high in both if low != high
                    for x_low in entries[low]["below"] for x_high in entries[high]["above"]
                    if abs(x_low - x_high) < STRAP_CLEAR)
        if clash:
            continue
        cost = sum(WEIGHTS.get(net, 1) * (len(entries[net]["below"]) * position[net]
                   + len(entries[net]["above"]) * (len(both) - 1 - position[net])) for net in both)
        cost += len(both) * sum(frozenset(pair) in APART for pair in zip(order, order[1:]))
        if best is None or cost < best[0]:
            best = (cost, order)
    return None if best is None else best[1]


def gather(measured, offsets):
    """Collect each channel's straps by net and side, and the channels that each net reaches."""
    channels = [dict() for _ in range(len(measured) + 1)]
    reach = {}
    for number, ((_, _, terminals), shift) in enumerate(zip(measured, offsets)):
        for x, net, channel in terminals:
            towards = "below" if channel == number + 1 else "above"
            channels[channel].setdefault(net, {"below": [], "above": []})[towards].append(x + shift)
            reach.setdefault(net, {}).setdefault(channel, []).append(x + shift)
    return channels, reach


def wiring_cost(channels, reach):
    """Weighted length of every track, each reaching its net's median where the net has a spine."""
    median = {net: sorted(x for xs in levels.values() for x in xs)[sum(map(len, levels.values())) // 2]
              for net, levels in reach.items()}
    cost = 0
    for entries in channels:
        for net, sides in entries.items():
            xs = sides["below"] + sides["above"] + ([median[net]] if len(reach[net]) > 1 else [])
            cost += WEIGHTS.get(net, 1) * (max(xs) - min(xs))
    return cost


def place_rows(measured):
    """Shift each row sideways, within the widest row, to the place of least wiring cost."""
    width = max(right for right, _, _ in measured)
    offsets = [0] * len(measured)
    for _ in range(PLACEMENT_SWEEPS):
        for number, (right, _, _) in enumerate(measured):
            trials = []
            for shift in range(0, snap(width - right) + 1, PLACEMENT_STEP):
                trial = offsets[:number] + [shift] + offsets[number + 1:]
                channels, reach = gather(measured, trial)
                trials.append((wiring_cost(channels, reach), shift, channels))

            # Take the cheapest shift whose facing straps can be ordered
            for _, shift, channels in sorted(trials, key=lambda trial: trial[:2]):
                shared = [sorted(net for net, sides in entries.items() if sides["above"] and sides["below"])
                          for entries in channels]
                if all(order_shared(entries, both) is not None for entries, both in zip(channels, shared)):
                    offsets[number] = shift
                    break
    return offsets


def main(output):
    drawing = Drawing()
    rows = build_rows()

    # Measure every row once to find the channels that its straps reach
    probe = Drawing()
    measured = []
    for number, (flipped, rail, fingers, gate_end) in enumerate(rows):
        right, straps, _, (bottom, top) = draw_row(probe, fingers, rail, 0, 0, None, gate_end)
        terminals = [(x, net, channel_of(number, flipped, side)) for x, _, net, side in straps]
        measured.append((right, top - bottom, terminals))

    # Shift the rows sideways to shorten the tracks of the sensitive nets
    offsets = place_rows(measured)
    channels, reach = gather(measured, offsets)
    for port in PORTS:
        if port not in reach and port not in {rail for _, rail, _, _ in rows}:
            raise ValueError(f"port {port} has no device terminal")
    x_right = max(right + shift for (right, _, _), shift in zip(measured, offsets))
    rail_nets = sorted({rail for _, rail, _, _ in rows})
    spines = plan_spines(reach)

    # Put the rail spines past the row ends, where no strap crosses the rails
    for index, net in enumerate(rail_nets):
        spines[net] = x_right + RAIL_SPINE_OFFSET + index * SPINE_PITCH
    tap_right = max(spines[net] for net in rail_nets) + RAIL_SPINE_OFFSET
    plans = [plan_channel(entries, spines) for entries in channels]

    spine_levels = {}
    rails = []
    track_y = {}
    all_straps = []
    y = 0
    for number, (plan, count) in enumerate(plans):
        # Lay the channel with its first track nearest the row below
        if count:
            y += CHANNEL_MARGIN
            for net, (index, _) in plan.items():
                track_y[(number, net)] = y + TRACK_WIDTH / 2 + index * TRACK_PITCH
            y += (count - 1) * TRACK_PITCH + TRACK_WIDTH + CHANNEL_MARGIN
        else:
            y += ROW_GAP
        if number == len(rows):
            break

        # Draw the devices, mirrored when the row is flipped
        flipped, rail, fingers, gate_end = rows[number]
        block = measured[number][1]
        shift = offsets[number]
        row_y = snap(y + GATE_CONTACT_GAP + CONTACT + POLY_PAD_END)
        if flipped:
            drawing.mirror = snap(y + block / 2)
        _, straps, rail_y, (_, top) = draw_row(drawing, fingers, rail, shift, row_y, tap_right, gate_end)
        drawing.mirror = None
        rails.append((rail, rail_y))
        spine_levels.setdefault(rail, []).append(rail_y)
        all_straps += [(x, via_y, net, channel_of(number, flipped, side)) for x, via_y, net, side in straps]
        y = top

    # Strap each terminal to its track
    vias = {}
    for x, via_y, net, channel in sorted(all_straps):
        target = track_y[(channel, net)]
        drawing.box("met2", x - STRAP_WIDTH / 2, min(via_y, target), x + STRAP_WIDTH / 2, max(via_y, target))
        drawing.box("met2", x - VIA1_PAD[0] / 2, via_y - VIA1_PAD[1] / 2, x + VIA1_PAD[0] / 2,
                    via_y + VIA1_PAD[1] / 2)

        # Share the via of a strap from the facing row that lands beside this one
        near = [other for other in vias.get((channel, net), []) if x - other < STRAP_CLEAR]
        if near:
            drawing.box("met2", near[0] - VIA2_PAD[0] / 2, target - VIA2_PAD[1] / 2, x + VIA2_PAD[0] / 2,
                        target + VIA2_PAD[1] / 2)
            continue
        drawing.box("met2", x - VIA2_PAD[0] / 2, target - VIA2_PAD[1] / 2, x + VIA2_PAD[0] / 2,
                    target + VIA2_PAD[1] / 2)
        drawing.square("via2", x, target, VIA2)
        vias.setdefault((channel, net), []).append(x)

    # Run the tracks out to their spines
    labelled = set()
    for number, (plan, _) in enumerate(plans):
        for net, (_, (left, right)) in plan.items():
            target = track_y[(number, net)]
            drawing.box("met3", left, target - TRACK_WIDTH / 2, right, target + TRACK_WIDTH / 2)
            if net in spines:
                drawing.square("via3", spines[net], target, VIA3)
                spine_levels.setdefault(net, []).append(target)
            elif net in PORTS and net not in labelled:
                drawing.label("met3_label", net, (left + right) / 2, target)
                labelled.add(net)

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
    count = sum(len(fingers) for _, _, fingers, _ in rows)
    tracks = sum(count for _, count in plans)
    print(f"ota: {len(rows)} rows, {count} fingers with dummies, {tracks} tracks, {len(spines)} spines")
    print(f"ota: {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um, {area:.0f} um2, written to {output}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds")
