import math
import os
import re
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

import klayout.db as db
import klayout.lay as lay
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

from simnetlist import twin_leaf

ROOT = Path(__file__).resolve().parents[1]
TOP = "integ2"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rhigh": "rhigh", "rppd": "rppd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# wiring pitches in nm
TRACK, TRACK_WIDTH, STUB, VIA = 500, 200, 200, 190
RUN_GAP, ITEM_GAP, ROW_GAP, TAP_REACH = 2400, 800, 600, 32000
CAP_PITCH = 14700
INNER = ["o1p", "o1n"]
# supply rails: wide trunks and channel tracks, because 0.2 um ones measured 200 to 310 ohm to the far end of a track
RAILS, RAIL_TRUNK, RAIL_TRACK = ("avdd", "vss"), 5000, 1200
# the virtual ground's two sides also get a shield between them: 0.69 pF of partner coupling there
# counts twice against c2's 1.75 pF in ota2's noise gain and raised the noise estimate from 489 to 515 nV/rthz
APART = re.compile(r"(wg|c2t|cbt)[pn]")
SHIELDED = ["xota/cmref", "xota/cmfb", "cmfb", "xota/tailgate"]

# the other rows keep a width of their own, because one taken from the capacitor array repacks every row
# when the array's pitch changes: 0.2 um more pitch moved the drawn trim span at ff_hot from 28.8 to 18.0 mV
ROW_WIDTH = 173560


# netlist

def value(text, scope):
    text = text.strip("{}'\"")
    if text in scope:
        return scope[text]
    number = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    return float(number[1]) * SCALE.get(number[2], 1)


def read_subcircuits(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1]] = {"ports": [word for word in words[2:] if "=" not in word],
                                         "defaults": dict(word.split("=", 1) for word in words[2:] if "=" in word), "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower().startswith("x"):
            current["body"].append(words)
    return found


def flatten(library, name, nets, params, prefix, devices):
    cell = library[name]
    scope = {key: value(text, {}) for key, text in cell["defaults"].items()} | params
    local = dict(zip(cell["ports"], nets))
    for words in cell["body"]:
        split = next((at for at, word in enumerate(words) if "=" in word), len(words))
        model, terminals = words[split - 1], [local.get(net, prefix + net) for net in words[1:split - 1]]
        given = {key.lower(): value(text, scope) for key, text in (word.split("=", 1) for word in words[split:])}
        if model in MODELS:
            devices.append({"name": prefix + words[0], "kind": MODELS[model], "nets": terminals, **given})
            continue
        if model not in library:
            library.update(read_subcircuits(ROOT / "cells" / f"{model}.spice"))
        flatten(library, model, terminals, given, f"{prefix}{words[0]}/", devices)


def read_design():
    library = read_subcircuits(ROOT / "cells" / f"{TOP}.spice")
    ports = library[TOP]["ports"]
    devices = []
    flatten(library, TOP, ports, {}, "", devices)
    return ports, devices


# geometry

def nm(meters):
    return 5 * round(meters * 1e9 / 5)


def size(meters):
    return f"{round(meters * 1e6, 4):g}u"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(number, purpose) for name, (number, purpose) in {
            "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
            "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
            "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "nBuLay": (32, 0), "Metal4.pin": (50, 2), "Metal4.label": (50, 25)}.items()}
        self.variants = {}
        self.flip = None

    def box(self, layer, left, bottom, right, top):
        if self.flip is not None:
            left, right = self.flip - right, self.flip - left
        self.top.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))

    def place(self, cell, trans):
        if self.flip is not None:
            trans = db.Trans(self.flip, 0) * db.Trans(db.Trans.M90) * trans
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        x = x if self.flip is None else self.flip - x
        self.top.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(x, y)))

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def shapes(self, cell, layer):
        return sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(self.layers[layer])).merged().each()),
                      key=lambda box: box.left)


class Tile:
    """One PCell instance with its own additions; pins are (net, x, y, stub layer)."""

    def __init__(self, kind, body, left, right, bottom, top, pins, draw, well=None, run=None):
        self.kind, self.body, self.pins, self.draw, self.well, self.run = kind, body, pins, draw, well, run
        self.left, self.right, self.bottom, self.top = left, right, bottom, top

    @property
    def width(self):
        return self.right - self.left


def mos_tile(drawing, device, fingers, width):
    kind, (drain, gate, source, body) = device["kind"], device["nets"]
    cell = drawing.variant(kind, {"w": size(width), "l": size(device["l"]), "ng": fingers})
    active = drawing.shapes(cell, "Activ")
    active = db.Box(min(box.left for box in active), 0, max(box.right for box in active), max(box.top for box in active))
    strips = [box for box in drawing.shapes(cell, "Metal1") if box.bottom >= active.bottom and box.top <= active.top]
    polys = drawing.shapes(cell, "GatPoly")
    top, gate_x = active.top, active.left - 550
    pins = [(source if at % 2 == 0 else drain, strip.center().x, top - 145, "Metal2") for at, strip in enumerate(strips)]
    pins.append((gate, gate_x, top + 470, "Metal2"))

    def draw(x, y):
        drawing.place(cell, db.Trans(x, y))
        for strip in strips:
            middle = x + strip.center().x
            drawing.box("Metal1", middle - 105, y + top - 290, middle + 105, y + top + 150)
            drawing.square("Via1", middle, y + top - 145, 95)
        for poly in polys:
            drawing.box("GatPoly", x + poly.left, y + poly.top - 10, x + poly.right, y + top + 620)
        drawing.box("GatPoly", x + gate_x - 150, y + top + 320, x + polys[-1].right, y + top + 620)
        drawing.square("Cont", x + gate_x, y + top + 470, 80)
        drawing.box("Metal1", x + gate_x - 145, y + top + 325, x + gate_x + 145, y + top + 655)
        drawing.square("Via1", x + gate_x, y + top + 470, 95)

    return Tile(kind, body, gate_x - 300, active.right + 310, -310, top + 660, pins, draw, body if kind == "pmos" else None)


def tap_tile(drawing, kind, net, height):
    cell = drawing.variant("ntap1" if kind == "pmos" else "ptap1", {"w": "1u", "l": size(height * 1e-9)})
    via = height - 180 - 145

    def draw(x, y):
        drawing.place(cell, db.Trans(x, y))
        drawing.square("Via1", x + 500, y + via, 95)

    return Tile("tap", net, -300, 1300, -300, height + 300, [(net, 500, via, "Metal2")], draw, net if kind == "pmos" else None)


def resistor_tile(drawing, device):
    cell = drawing.variant(device["kind"], {"w": size(device["w"]), "l": size(device["l"]), "b": 0})
    heads = sorted(drawing.shapes(cell, "Metal1"), key=lambda box: box.bottom)
    turn = db.Trans(db.Trans.R90, cell.bbox().top + 300, 0)
    heads = [turn * head for head in heads]
    pins = [(net, head.center().x, head.center().y, "Metal2") for net, head in zip(device["nets"], heads)]

    def draw(x, y):
        drawing.place(cell, db.Trans(x, y) * turn)
        for head in heads:
            drawing.square("Via1", x + head.center().x, y + head.center().y, 95)

    box = turn * cell.bbox()
    return Tile("res", None, box.left - 300, box.right + 300, box.bottom - 300, box.top + 300, pins, draw)


def cap_tile(drawing, width, length, top_net, bottom_net):
    cell = drawing.variant("cmim", {"w": size(width), "l": size(length)})
    edge, height = nm(width), nm(length)

    # the top plate leaves on a TopMetal1 tab and drops through TopVia1 to a Metal5 island clear of the bottom plate
    def draw(x, y):
        drawing.place(cell, db.Trans(x, y))
        drawing.box("Metal5", x + 1000, y + height + 500, x + 2000, y + height + 2140)
        drawing.square("Via4", x + 1500, y + height + 1640, 95)
        drawing.box("TopMetal1", x + edge - 2680, y + height - 860, x + edge - 1040, y + height + 2390)
        drawing.box("Metal5", x + edge - 2360, y + height + 1140, x + edge - 1360, y + height + 2140)
        drawing.square("TopVia1", x + edge - 1860, y + height + 1640, 210)
        drawing.square("Via4", x + edge - 1860, y + height + 1640, 95)

    pins = [(bottom_net, 1500, height + 1640, "Metal4"), (top_net, edge - 1860, height + 1640, "Metal4")]
    return Tile("cap", None, -600, edge + 600, -600, height + 2390, pins, draw)


def mirrored(drawing, tile):
    """The tile flipped about its own centre line."""
    def draw(x, y):
        drawing.flip = 2 * x + tile.left + tile.right
        tile.draw(x, y)
        drawing.flip = None

    pins = [(net, tile.left + tile.right - px, py, layer) for net, px, py, layer in tile.pins]
    return Tile(tile.kind, tile.body, tile.left, tile.right, tile.bottom, tile.top, pins, draw, tile.well, tile.run)


# placement

def segments(drawing, device, parts=None):
    if device["kind"] in ("rhigh", "rppd"):
        return [resistor_tile(drawing, device)]
    if device["kind"] == "cmim":
        return [cap_tile(drawing, device["w"], device["l"], *device["nets"])]
    fingers = int(device.get("ng", 1))
    finger = device["w"] / fingers
    # wide devices split so that each segment fits between two ties
    if parts is None:
        most = max(1, int((TAP_REACH - 2000) * 1e-9 // (device["l"] + 0.38e-6)))
        parts = [min(most, fingers - done) for done in range(0, fingers, most)]
    elif parts > fingers:
        finger = device["w"] / parts
        parts = [1] * parts
    else:
        parts = [fingers // parts] * parts
    return [mos_tile(drawing, device, count, finger * count) for count in parts]


def pack(drawing, tiles, width=None):
    """Rows of tiles left to right; each run of one well kind and body net gets taps at its ends and within TAP_REACH."""
    runs = []
    for tile in tiles:
        if runs and (runs[-1][0].kind, runs[-1][0].body, runs[-1][0].run) == (tile.kind, tile.body, tile.run):
            runs[-1].append(tile)
        else:
            runs.append([tile])
    rows, row, x, tapped, taps, heights = [], [], 0, 0, [], []

    # ties span their whole run: a short ntap at the end of a tall well leaves an nbulay notch (NBL.a)
    def tap(kind, net):
        nonlocal x, tapped
        taps.append((row, len(row), kind, net, len(heights) - 1))
        row.append((x + 300, None))
        x += 1600 + ITEM_GAP
        tapped = x

    for run in runs:
        kind, body = run[0].kind, run[0].body
        mos = kind in ("nmos", "pmos")

        # inner ties cut the run by count, so a symmetric sequence such as abba keeps its symmetry
        parts = math.ceil(sum(tile.width + ITEM_GAP for tile in run) / TAP_REACH)
        cuts = {round(len(run) * part / parts) for part in range(1, parts)} - {0} if mos else set()
        whole = sum(tile.width + ITEM_GAP for tile in run) + (1600 + ITEM_GAP) * mos * (parts + 1)
        need = whole if width and whole <= width else (1600 + ITEM_GAP) * mos + run[0].width
        if width and row and x + RUN_GAP + need > width:
            rows.append(row)
            row, x = [], 0
        x += RUN_GAP if row else 0
        heights.append(1000)
        if mos:
            tap(kind, body)
        for at, tile in enumerate(run):
            if at and width and x + tile.width > width:
                if mos:
                    tap(kind, body)
                rows.append(row)
                row, x = [], 0
                heights.append(1000)
                if mos:
                    tap(kind, body)
            elif mos and x > tapped and (at in cuts or x + tile.width - tapped > TAP_REACH):
                tap(kind, body)
            heights[-1] = max(heights[-1], tile.top - 660)
            row.append((x - tile.left, tile))
            x += tile.width + ITEM_GAP
        if mos:
            tap(kind, body)
    rows.append(row)
    for where, at, kind, net, group in taps:
        where[at] = (where[at][0], tap_tile(drawing, kind, net, heights[group]))
    return rows


def centroid(rows, columns, groups, spare="spare"):
    """Slot -> group label, common-centroid: point-symmetric pairs, handed out by how far each group lags its share."""
    slots = {(r, c) for r in range(rows) for c in range(columns)}
    counts, placed = dict(groups), {}
    total = sum(counts.values())
    counts[spare] = rows * columns - total
    odd = [label for label, count in counts.items() if count % 2]
    if rows % 2 and columns % 2:
        centre = min(odd, key=lambda label: counts[label])
        placed[(rows // 2, columns // 2)] = centre
        counts[centre] -= 1
        odd.remove(centre)
    pairs = sorted({min(slot, (rows - 1 - slot[0], columns - 1 - slot[1])) for slot in slots - placed.keys()},
                   key=lambda slot: (math.hypot(slot[0] - (rows - 1) / 2, slot[1] - (columns - 1) / 2),
                                     math.atan2(slot[0] - (rows - 1) / 2, slot[1] - (columns - 1) / 2)))
    mixed = list(zip(odd[::2], odd[1::2]))
    for first, second in mixed:
        counts[first] -= 1
        counts[second] -= 1
    shares = {label: count // 2 for label, count in counts.items() if label != spare}
    order, given = [], dict.fromkeys(shares, 0)
    pair_total = sum(shares.values())
    for at in range(pair_total):
        label = max(shares, key=lambda label: (shares[label] * (at + 1) / pair_total - given[label], shares[label]))
        given[label] += 1
        order.append((label, label))
    order = mixed + order + [(spare, spare)] * (len(pairs) - len(order) - len(mixed))
    for slot, (first, second) in zip(pairs, order):
        placed[slot] = first
        placed[(rows - 1 - slot[0], columns - 1 - slot[1])] = second
    return placed


def swap(net):
    """The net's twin on the other side, by name."""
    prefix, _, leaf = net.rpartition("/")
    other, _ = twin_leaf(leaf)
    return prefix + "/" * bool(prefix) + other if other else net


def swapped_nets(device, nets):
    """The device's nets with each p/n net that has a twin among nets replaced by it."""
    return [swap(net) if swap(net) in nets else net for net in device["nets"]]


def turned(terminals):
    """Drain and source exchanged (a two-terminal device's ends)."""
    return terminals[:3][::-1] + terminals[3:]


def side_of(net):
    return twin_leaf(net.rpartition("/")[2])[1]


def find_twins(devices):
    """Device name -> its p/n twin: same kind and size, every net swapped, drain and source either way."""
    nets = {net for device in devices for net in device["nets"]}
    size = lambda device: tuple(sorted((key, value) for key, value in device.items() if key not in ("name", "nets")))
    index = {}
    for device in devices:
        terminals = device["nets"]
        index.setdefault((size(device), tuple(terminals)), []).append(device["name"])
    twins = {}
    for device in devices:
        terminals = swapped_nets(device, nets)
        if device["nets"] in (terminals, turned(terminals)):
            continue
        candidates = index.get((size(device), tuple(terminals)), []) + index.get((size(device), tuple(turned(terminals))), [])
        candidates = [name for name in candidates if name != device["name"] and name not in twins]
        if candidates and device["name"] not in twins:
            twins[device["name"]], twins[candidates[0]] = candidates[0], device["name"]
    return twins


def leaning(device):
    """Orders a twin pair: the p side first, by its nets, then by name."""
    score = sum(side_of(net) == "p" for net in device["nets"]) - sum(side_of(net) == "n" for net in device["nets"])
    return score, device["name"]


def grid_shape(count, wide):
    columns = max(2, math.ceil(math.sqrt(count * wide)))
    return math.ceil(count / columns), columns


def main(gds_path, png_path):
    ports, devices = read_design()
    drawing = Drawing()
    by_name = {device["name"]: device for device in devices}

    # capacitor array in a ring of dummies
    units = [device for device in devices if device["kind"] == "cmim" and device["name"].startswith("xcap/")]
    side = units[0]["w"]
    groups = {}
    for device in units:
        groups.setdefault(tuple(device["nets"]), []).append(device)
    rows, columns = grid_shape(len(units), 1)
    rows += rows % 2
    columns += columns % 2
    slots = centroid(rows, columns, {label: len(members) for label, members in groups.items()})
    ground = ports[-1]
    cap_rows = []
    for r in range(-1, rows + 1):
        row = []
        for c in range(-1, columns + 1):
            label = slots.get((r, c), "spare")
            row.append(((c + 1) * CAP_PITCH + 600, cap_tile(drawing, side, side, *((ground, ground) if label == "spare" else label))))
        cap_rows.append(row)
    placed = set(device["name"] for device in units)

    # unit current sources of the trim dac
    sources = [device for device in devices if re.search(r"/x(bit\d+unit\d+|half(upper|lower))$", device["name"])]
    unit_groups = {}
    for device in sources:
        unit_groups.setdefault(device["nets"][0], []).append(device)
    unit_rows, unit_columns = grid_shape(len(sources), 2.6)
    unit_slots = centroid(unit_rows, unit_columns, {net: len(members) for net, members in unit_groups.items()})
    source_rows = []
    for r in range(unit_rows):
        tiles = []
        for c in range(unit_columns):
            label = unit_slots[(r, c)]
            if label == "spare":
                continue
            device = unit_groups[label].pop()
            tiles += segments(drawing, device)
        source_rows += pack(drawing, tiles)
    placed |= {device["name"] for device in sources}

    # input pairs, interdigitated abba
    pair_tiles = []
    for first, second in (("xota/xpairp", "xota/xpairn"), ("xcmp/xinp", "xcmp/xinn")):
        parts = max(2, int(by_name[first].get("ng", 1)))
        a, b = segments(drawing, by_name[first], parts), segments(drawing, by_name[second], parts)
        for at in range(parts):
            pair_tiles += [a[at], b[at]] if at % 2 == 0 else [b[at], a[at]]
        placed |= {first, second}

    # everything else, by block and well
    def order(device):
        block = device["name"].rpartition("/")[0]
        return block, device["kind"], device["nets"][3] if device["kind"] in ("nmos", "pmos") else ""

    # twins side by side, the p one flipped, so that each p/n pair of devices sees the same neighbours
    rest = [device for device in devices if device["name"] not in placed]
    twins = find_twins(rest)
    nets = {net for device in rest for net in device["nets"]}
    runs = {}
    for device in rest:
        other = twins.get(device["name"])
        swapped = swapped_nets(device, nets)
        if other is not None and leaning(device) > leaning(by_name[other]):
            key = (*min(order(device), order(by_name[other])), "twins")
            runs.setdefault(key, []).append((device, by_name[other]))

        # a switch across a twin pair, such as the clear gates, is drawn as two halves, each facing its own side
        elif other is None and swapped != device["nets"] and int(device.get("ng", 1)) % 2 == 0:
            fingers = int(device["ng"]) // 2
            half = {**device, "ng": fingers, "w": device["w"] / 2}
            runs.setdefault((*order(device), "twins"), []).append((half, {**half, "nets": turned(device["nets"])}))
        elif other is None:
            runs.setdefault((*order(device), "alone"), []).append(device)
    tiles = []
    for key, members in sorted(runs.items(), key=lambda item: item[0]):
        if key[-1] == "alone":
            tiles += [tile for device in members for tile in segments(drawing, device)]
            continue
        members.sort(key=lambda pair: pair[0]["name"])
        left = [mirrored(drawing, tile) for first, _ in reversed(members) for tile in reversed(segments(drawing, first))]
        right = [tile for _, second in members for tile in segments(drawing, second)]
        for tile in left + right:
            tile.run = key
        tiles += left + right
    rest_rows = pack(drawing, tiles, ROW_WIDTH)
    pair_rows = pack(drawing, pair_tiles, ROW_WIDTH)

    # every p/n twin runs as a matched pair between vss shields, and the cmfb nodes alone between shields, because
    # one-sided tracks put 20 to 90 fF of phase line or bottom plate onto one partner only. the comparator's drains
    # came first: 16 fF more wiring on one drain gave it an offset above 16 mV, half a trim lsb
    all_rows = rest_rows + pair_rows + source_rows + cap_rows
    names = {net for row in all_rows for _, tile in row for net, *_ in tile.pins}
    partner = {net: net for net in SHIELDED if net in names}
    for net in names:
        if swap(net) in names and swap(net) != net and not re.search(r"/(true|bar)", net):
            partner[net] = swap(net)
    pairs = sorted(net for net in partner if partner[net] == net or side_of(net) == "p")

    # rows bottom up, each with a channel of tracks above it
    channels, y = [], 0
    for row in all_rows:
        y -= min(tile.bottom for _, tile in row)
        pins = []
        for x, tile in row:
            tile.draw(x, y)
            pins += [(net, x + px, y + py, layer) for net, px, py, layer in tile.pins]

        # one nwell over each run of pmos and its ties
        for at, (x, tile) in enumerate(row):
            if tile.well and (at == 0 or row[at - 1][1].well != tile.well):
                run = [(x, tile)]
                for later in row[at + 1:]:
                    if later[1].well != tile.well:
                        break
                    run.append(later)
                drawing.box("NWell", x + tile.left, y - 310, run[-1][0] + run[-1][1].right, y + max(one.top for _, one in run))

        # both partners get a track wherever either has a pin, side by side between two vss shields, and the
        # pair swaps sides from channel to channel so that neither partner's stubs always cross the other
        present = {net for net, *_ in pins} | {partner[net] for net, *_ in pins if net in partner}
        tracks, shields = {}, []
        for net in pairs:
            if net not in present:
                continue

            # a pair whose pins all lie right of the row's tall tiles runs low, so its stubs match those of its partner rows
            left = min(x for name, x, *_ in pins if name in (net, partner[net])) - 1000
            low = y + max(tile.top for x, tile in row if x + tile.right > left) + 800
            if not shields or shields[-1][0] < low:
                shields.append((max(low, shields[-1][0] + TRACK) if shields else low, set()))
            track = shields[-1][0]
            shields[-1][1].add(net)
            if partner[net] == net:
                tracks[net] = track + TRACK
                shields.append((track + 2 * TRACK, {net}))
                continue
            first, second = (net, partner[net]) if len(channels) % 2 == 0 else (partner[net], net)
            if APART.fullmatch(net):
                tracks[first], tracks[second] = track + TRACK, track + 3 * TRACK
                shields += [(track + 2 * TRACK, {net}), (track + 4 * TRACK, {net})]
                continue
            tracks[first], tracks[second] = track + TRACK, track + 2 * TRACK
            shields.append((track + 3 * TRACK, {net}))

        # other nets above the pairs, by their leftmost pin
        track = max([y + max(tile.top for _, tile in row) + 800] + [shield + TRACK for shield, _ in shields[-1:]])
        for net in dict.fromkeys(net for net, *_ in sorted(pins, key=lambda pin: pin[1])):
            if net in RAILS:
                tracks[net] = track + TRACK
                track += 3 * TRACK
            elif net not in partner:
                tracks[net] = track
                track += TRACK
        channels.append((pins, tracks, shields))
        y = max([*tracks.values()] + [shield for shield, _ in shields]) + TRACK - 300 + ROW_GAP

    # trunks: ground first, then each pair between vss shields, then the rest
    seen = {}
    for _, tracks, _ in channels:
        for net in tracks:
            seen[net] = seen.get(net, 0) + 1
    wanted = [net for net in ports + INNER if net in seen or net in ports] + sorted(net for net, count in seen.items() if count > 1 and net not in ports + INNER)
    column = [ground]
    for net in pairs:
        if net in wanted or partner[net] in wanted:
            middle = [("middle", net)] if APART.fullmatch(net) else []
            column += list(dict.fromkeys([net, *middle, partner[net]])) + [("shield", net)]
    column += [net for net in wanted if net != ground and net not in partner]
    right = max(x + tile.right for row in all_rows for x, tile in row) + 3000
    trunks, x = {}, right - TRACK_WIDTH // 2
    width = lambda net: RAIL_TRUNK if net in RAILS else TRACK_WIDTH
    for net in column:
        trunks[net] = x + width(net) // 2
        x += width(net) + TRACK - TRACK_WIDTH
    reach_end = lambda net: trunks[net] + max(300, width(net) // 2)

    # tracks and stubs
    spans = {}

    # a shield track is 0.2 um wide, so it meets even the ground trunk with a single via
    def reach(net, track, wide=True):
        if wide and net in RAILS:
            for dx in range(-width(net) // 2 + 400, width(net) // 2 - 399, 600):
                for dy in (-450, 0, 450):
                    drawing.square("Via3", trunks[net] + dx, track + dy, VIA // 2)
        else:
            drawing.square("Via3", trunks[net], track, VIA // 2)
        low, high = spans.get(net, (track, track))
        spans[net] = (min(low, track), max(high, track))

    for pins, tracks, shields in channels:
        for net, x, pin_y, layer in pins:
            track = tracks[net]

            # both partners' stubs reach the upper of their two tracks, so that a gate stub beside either sees the same length
            top = max(track, tracks.get(partner.get(net, net), track))
            drawing.box(layer, x - STUB // 2, pin_y - 145, x + STUB // 2, top + 145)
            drawing.square("Via2" if layer == "Metal2" else "Via3", x, track, VIA // 2)
        for net, track in tracks.items():
            group = {net, partner.get(net, net)}
            xs = [x for name, x, *_ in pins if name in group]
            ends = [reach_end(name) for name in group if name in trunks] or [max(xs) + 300]
            half = (RAIL_TRACK if net in RAILS else TRACK_WIDTH) // 2
            drawing.box("Metal3", min(xs) - 300, track - half, max(max(xs) + 300, min(xs) + 1000, max(ends)), track + half)
            if net in trunks:
                reach(net, track)
        for track, bordering in shields:
            xs = [x for name, x, *_ in pins if partner.get(name, name) in bordering or name in bordering]
            guards = [(kind, net) for net in bordering for kind in ("middle", "shield") if (kind, net) in trunks]
            ends = [trunks[ground] + 300] + [reach_end(name) for name in guards] + [reach_end(partner[net]) for net in bordering if partner[net] in trunks]
            drawing.box("Metal3", min(xs) - 300, track - TRACK_WIDTH // 2, max(max(xs) + 300, max(ends)), track + TRACK_WIDTH // 2)
            reach(ground, track, wide=False)
            for name in guards:
                reach(name, track)

    # a shield trunk covers both pairs beside it
    for at, net in enumerate(column):
        if isinstance(net, tuple):
            for name in column[at - 2:at + 3]:
                if name in partner and name in spans:
                    low, high = spans.get(net, spans[name])
                    spans[net] = (min(low, spans[name][0]), max(high, spans[name][1]))

    # trunks and labels
    for net, x in trunks.items():
        low, high = spans.get(net, (y, y + 2000))
        half = width(net) // 2
        drawing.box("Metal4", x - half, low - 300 - (half - 100) * (net in RAILS), x + half, max(high + 300 + (half - 100) * (net in RAILS), low + 2000))
        if net in ports:
            drawing.box("Metal4.pin", x - half, low - 300, x + half, low + 700)
            drawing.label("Metal4.pin", net, x, low + 200)
        if net in ports + INNER:
            drawing.label("Metal4.label", net, x, low + 200)

    drawing.layout.write(str(gds_path))
    counts = {}
    for device in devices:
        counts[device["kind"]] = counts.get(device["kind"], 0) + 1
    dummies = sum(1 for row in cap_rows for _, tile in row if tile.pins[0][0] == ground)
    box = drawing.top.dbbox()
    print(f"{TOP}: {len(devices)} devices {counts}, {dummies} dummy capacitors, {len(trunks)} trunks, "
          f"{box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2")

    view = lay.LayoutView()
    view.load_layout(str(gds_path))
    view.load_layer_props(str(kit.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png_path), round(1400 * box.width() / box.height()), 1400)


if __name__ == "__main__":
    gds, png = map(Path, sys.argv[1:3])
    gds.parent.mkdir(parents=True, exist_ok=True)
    png.parent.mkdir(parents=True, exist_ok=True)
    main(gds, png)
