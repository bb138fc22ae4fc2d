#!/usr/bin/env python3
"""Layout of slicer_pair: writes the GDS named on the command line (under build/)."""

import math
import os
import sys

import gdstk
import klayout.db as kdb

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ACTIV, POLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = 1, 5, 6, 8, 19, 10, 29, 30, 31
LABEL = 25

# wiring pitches (um)
TRACK = 0.56
TRACK_WIDTH = 0.24
COLUMN = 0.6
COLUMN_WIDTH = 0.24
PAD_RISE = 0.36
GAP = 1.0

# trim units for bits 4 to 0
UNITS = [16, 8, 4, 2, 1]


def snap(value):
    return round(value / 0.005) * 0.005


# kit devices

class Device:
    """One PCell variant: the x of its gates and diffusion strips and its Activ span, relative to its origin."""

    def __init__(self, name, kind, width, length, fingers):
        self.name, self.kind = name, kind
        self.cell, self.gates, self.strips = None, [], []
        self.params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}


def build_devices(devices):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for device in devices.values():
        variant = layout.create_cell(device.kind, "SG13_dev", device.params)
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = device.name
        shapes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype == 0:
                shapes[info.layer] = [it.shape().bbox().transformed(it.trans()) for it in static.begin_shapes_rec(index)]
        device.gates = sorted({((box.left + box.right) / 2000, box.top / 1000) for box in shapes[POLY]})
        device.strips = sorted({(box.left + box.right) / 2000 for box in shapes[METAL1]})
        device.strip_bottom = min(box.bottom for box in shapes[METAL1]) / 1000
        device.activ = (min(box.bottom for box in shapes[ACTIV]) / 1000, max(box.top for box in shapes[ACTIV]) / 1000)
        device.left = min(box.left for box in shapes[ACTIV]) / 1000
        device.right = max(box.right for box in shapes[ACTIV]) / 1000
        device.gate_length = min(box.width() for box in shapes[POLY]) / 1000
        assert len(device.strips) == len(device.gates) + 1, device.name
    staged = os.path.join(OUT_DIR, "slicer_pair_devices.gds")
    layout.write(staged)
    library = gdstk.read_gds(staged)
    cells = {cell.name: cell for cell in library.cells}
    for device in devices.values():
        device.cell = cells[device.name]
    return library


DEVICES = {}


def device(kind, width, length, fingers):
    name = f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")
    if name not in DEVICES:
        DEVICES[name] = Device(name, kind, width, length, fingers)
    return name


# trim rows

def leg_row(leg):
    """Two legs around each leg node, gates at vdd, tail between, a dummy at each end."""
    gates, strips = ["tail"], ["tail", "tail"]
    for bit, units in zip(range(4, -1, -1), UNITS):
        for unit in range(units):
            gates += ["vdd", "vdd"]
            strips += [f"{leg}{bit}", "tail"]
    gates.append("tail")
    strips.append("tail")
    return gates, strips


def switches(bit, mid, sel, leg, sign):
    """Bit switch and sign switch in series: mid, trim gate, sel, sign gate, leg; bit 4 as two such pairs."""
    if bit == 4:
        gates, strips = [f"trim{bit}", sign, sign, f"trim{bit}"], [mid, f"{sel}{bit}", f"{leg}{bit}", f"{sel}{bit}", mid]
        return (device("nmos", 4 * 1.2, 0.13, 4), gates, strips)
    return (device("nmos", 2 * 0.15 * UNITS[4 - bit], 0.13, 2), [f"trim{bit}", sign], [mid, f"{sel}{bit}", f"{leg}{bit}"])


def decaps(bit):
    """Gate capacitance only, so the fingers are as wide as the row allows."""
    width = 0.6 * UNITS[4 - bit]
    fingers = max(1, int(width / 2.4))
    return (device("nmos", width, 0.5, fingers), [f"trim{bit}"] * fingers, ["vss"] * (fingers + 1))


def pair_row():
    """Input pair in common centroid, A A B B B B A A twice, with a dummy at each end."""
    strips = ["tail", "tail"]
    for unit in "ABBAABBA":
        strips += (["midp", "tail"] if unit == "A" else ["midn", "tail"])
    strips.append("tail")
    gates = ["tail"] + ["inp" if "midp" in strips[index:index + 2] else "inn" for index in range(1, 17)] + ["tail"]
    return gates, strips


# Each pair names a net on the inp side of a StrongARM and its twin on the inn side.
SWAP = {"midp": "midn", "setn": "resetn", "set": "reset", "q": "qb", "inp": "inn", "signp": "signn"}
SWAP.update({f"legp{bit}": f"legn{bit}" for bit in range(5)})
SWAP.update({f"selp{bit}": f"seln{bit}" for bit in range(5)})
SWAP.update({value: key for key, value in list(SWAP.items())})


def swap(net):
    return SWAP.get(net, net) if net else net


def split(left, right):
    """A track cut at the axis: the nets of each side in their own pieces."""
    return ("split", list(left), list(right))


# rows of the half, from the bottom up: (name, devices, tracks below, tracks above). A device is
# ("centre", ...) on the axis, ("reflect", ...) on the axis mirrored with its twin nets,
# ("mirror", ...) with its copy left of the axis and the mirrored twin right of it, or ("end", ...)
# right of everything else. A track holds one net or several whose pieces do not overlap.
# None leaves a strip unwired.

def rows():
    legs = device("nmos", 64 * 0.15, 0.2, 64)
    trims = [f"trim{bit}" for bit in range(5)]
    return [
        ("tap", "ptap", [], []),
        ("decaps", [("centre", *decaps(bit)) for bit in range(4, -1, -1)], [["vss"]], [[net] for net in trims]),
        ("sign", [
            ("centre", device("nmos", 1, 0.13, 1), ["trim5"], ["vss", "signp"]),
            ("centre", device("nmos", 0.15, 0.13, 1), ["trim5"], ["vss", "signx"]),
            ("centre", device("nmos", 1, 0.13, 1), ["signx"], ["vss", "signn"]),
        ], [["vss"], ["signp"], ["signx"], ["signn"]], [["trim5"], ["signx"]]),
        ("legs_p", [("centre", legs, *leg_row("legp"))], [["tail"], [f"legp{bit}" for bit in range(5)]], [["vdd"]]),
        ("legs_n", [("reflect", legs, *leg_row("legp"))], [["tail"], [f"legn{bit}" for bit in range(5)]], [["vdd"]]),
        ("tap", "ptap", [], []),
        ("switches", [("mirror", *switches(bit, "midp", "selp", "legp", "signp")) for bit in range(4, -1, -1)],
         [split(["midp"], ["midn"]), split([f"selp{bit}" for bit in range(5)], [f"seln{bit}" for bit in range(5)])]
         + [[f"leg{side}{bit}"] for bit in range(5) for side in "pn"],
         [split(trims, trims), split(["signp"], ["signn"])]),
        ("tap", "ptap", [], []),
        ("tail", [("centre", device("nmos", 16, 0.13, 8), ["clk"] * 8, ["vss", "tail"] * 4 + ["vss"])],
         [["vss"], ["tail"]], [["clk"]]),
        ("pair", [("centre", device("nmos", 18, 0.2, 18), *pair_row())], [["midp"], ["tail"], ["midn"]], [["inp"], ["inn"]]),
        ("latch", [
            ("mirror", device("nmos", 3, 0.13, 2), ["resetn", "resetn"], ["midp", "setn", "midp"]),
            # The SR latch is drawn with its resetn side left of the axis, where the latch has
            # its resetn gates, so that setn reaches both on one track.
            ("mirror", device("nmos", 1, 0.13, 2), ["q", "resetn"], ["qb", None, "vss"]),
            ("mirror", device("nmos", 0.5, 0.13, 1), ["resetn"], ["reset", "vss"]),
            ("mirror", device("nmos", 2, 0.13, 2), ["reset", "reset"], ["vss", "q", "vss"]),
        ], [split(["midp"], ["midn"]), split(["setn"], ["resetn"]), split(["qb"], ["q"]), split(["q"], ["qb"]),
            split(["reset"], ["set"]), ["vss"]],
            [split(["resetn"], ["setn"]), split(["q"], ["qb"]), split(["reset"], ["set"]), ["vss"], ["setn"], ["resetn"], ["vss"]]),
        ("precharge", [
            ("mirror", device("pmos", 2, 0.13, 2), ["clk", "clk"], ["vdd", "midp", "vdd"]),
            ("mirror", device("pmos", 0.5, 0.13, 1), ["clk"], ["vdd", "setn"]),
            ("mirror", device("pmos", 1.5, 0.13, 1), ["resetn"], ["vdd", "setn"]),
            ("mirror", device("pmos", 3, 0.13, 2), ["resetn", "q"], ["vdd", "qb", "vdd"]),
            ("mirror", device("pmos", 0.5, 0.13, 1), ["resetn"], ["vdd", "reset"]),
        ], [split(["midp"], ["midn"]), split(["setn"], ["resetn"]), split(["qb"], ["q"]), split(["reset"], ["set"]), ["vdd"]],
            [["clk"], split(["resetn"], ["setn"]), split(["q"], ["qb"]), ["q"], ["qb"]]),
        ("drivers", [
            ("end", device("pmos", 2, 0.13, 1), ["trim5"], ["vdd", "signp"]),
            ("end", device("pmos", 0.3, 0.13, 1), ["trim5"], ["vdd", "signx"]),
            ("end", device("pmos", 2, 0.13, 1), ["signx"], ["vdd", "signn"]),
        ], [["vdd"], ["signp"], ["signx"], ["signn"]], [["trim5"], ["signx"], ["vdd"]]),
        ("tap", "ntap", [], []),
    ]


# drawing helpers

def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL3, x - 0.12, y - 0.145, x + 0.12, y + 0.145)


def gate_contact(cell, x, poly_top, y, length):
    """Poly from the gate's end up to a contact pad at y, the stripe as wide as the gate to leave no notch."""
    rect(cell, POLY, x - length / 2, poly_top - 0.01, x + length / 2, y)
    pad = max(0.3, length) / 2
    rect(cell, POLY, x - pad, y - 0.15, x + pad, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


class Track:
    def __init__(self, spec, y):
        self.split = isinstance(spec, tuple)
        self.sides = {"left": spec[1], "right": spec[2]} if self.split else {}
        self.nets = list(dict.fromkeys(spec[1] + spec[2])) if self.split else spec
        self.y = y
        self.points = {net: [] for net in self.nets}


AXIS = 0.0


def side(x):
    return "left" if x < AXIS else "right"


def placements(items, axis):
    """(key, gate nets, strip nets, origin x, reflected) of every device of a row."""
    centre = [item for item in items if item[0] in ("centre", "reflect")]
    widths = [DEVICES[item[1]].right - DEVICES[item[1]].left for item in centre]
    span = sum(widths) + GAP * (len(widths) - 1) if widths else 0.0
    found = []
    x = axis - span / 2
    for item, width in zip(centre, widths):
        kind, key, gates, strips = item
        dev = DEVICES[key]
        if kind == "centre":
            found.append((key, gates, strips, x - dev.left, False))
        else:
            found.append((key, [swap(net) for net in gates], [swap(net) for net in strips], x + dev.right, True))
        x += width + GAP
    edge = span / 2 + GAP if widths else GAP / 2
    for kind, key, gates, strips in (item for item in items if item[0] == "mirror"):
        dev = DEVICES[key]
        width = dev.right - dev.left
        found.append((key, gates, strips, axis - edge - width - dev.left, False))
        found.append((key, [swap(net) for net in gates], [swap(net) for net in strips], axis + edge + width + dev.left, True))
        edge += width + GAP
    for kind, key, gates, strips in (item for item in items if item[0] == "end"):
        dev = DEVICES[key]
        found.append((key, gates, strips, axis + edge + 1.0 - dev.left, False))
        edge += dev.right - dev.left + GAP
    return found


def draw_half():
    global AXIS
    half = gdstk.Cell("slicer_pair_half")
    tracks = {}          # net: [Track]
    all_tracks = []
    devices_at = []      # (row name, x0, x1, y0, y1, kind)
    taps = []
    left = 2.4           # room at the mirror line for the input columns
    plan = rows()
    legs = DEVICES[device("nmos", 64 * 0.15, 0.2, 64)]
    AXIS = snap(left + (legs.right - legs.left) / 2)
    placed_rows = [(name, placements(items, AXIS) if items not in ("ptap", "ntap") else items, below, above)
                   for name, items, below, above in plan]
    extent = [AXIS - 1, AXIS + 1]
    for name, found, _, _ in placed_rows:
        if found in ("ptap", "ntap"):
            continue
        for key, _, _, origin, reflected in found:
            dev = DEVICES[key]
            ends = (origin - dev.right, origin - dev.left) if reflected else (origin + dev.left, origin + dev.right)
            extent = [min(extent[0], ends[0]), max(extent[1], ends[1])]
    right = extent[1]
    y = 0.0

    for name, found, below, above in placed_rows:
        if found in ("ptap", "ntap"):
            height = 0.3 if found == "ptap" else 1.0
            y += 0.6
            taps.append((found, left - 0.5, y, right + 0.5, y + height))
            track = Track(["vss" if found == "ptap" else "vdd"], y + height / 2)
            track.points[track.nets[0]] += tap_vias(left - 0.5, right + 0.5)
            tracks.setdefault(track.nets[0], []).append(track)
            all_tracks.append(track)
            y += height + 0.6
            continue

        keys = [entry[0] for entry in found]
        base = y + 0.5 + TRACK * (len(below) - 1)
        row_tracks = [Track(spec, base - TRACK * index) for index, spec in enumerate(below)]
        activ_bottom = base + 0.55
        lowest = min(DEVICES[key].activ[0] for key in keys)
        highest = max(DEVICES[key].activ[1] for key in keys)
        origin_y = activ_bottom - lowest
        pad_y = origin_y + highest + PAD_RISE
        first_above = pad_y + 0.5
        row_tracks += [Track(spec, first_above + TRACK * index) for index, spec in enumerate(above)]
        for track in row_tracks:
            for net in track.nets:
                tracks.setdefault(net, []).append(track)
            all_tracks.append(track)

        def find(net, upper, x):
            found_tracks = [track for track in row_tracks if (track.y > pad_y) == upper
                            and (net in track.sides[side(x)] if track.split else net in track.nets)]
            found_tracks.sort(key=lambda track: not track.split)
            assert found_tracks, (name, net, upper)
            return found_tracks[0]

        # A gate goes to the first split track of its net, which keeps the two sides alike; the
        # plain tracks of a net that has split ones join the two sides.
        for key, gate_nets, strip_nets, origin_x, reflected in found:
            dev = DEVICES[key]
            at = (lambda local: origin_x - local) if reflected else (lambda local: origin_x + local)
            if reflected:
                half.add(gdstk.Reference(dev.cell, (snap(origin_x), snap(origin_y)), rotation=math.pi, x_reflection=True))
            else:
                half.add(gdstk.Reference(dev.cell, (snap(origin_x), snap(origin_y))))
            x0, x1 = sorted((at(dev.left), at(dev.right)))
            devices_at.append((name, x0, x1, origin_y + dev.activ[0], origin_y + dev.activ[1], dev.kind))
            for index, ((gate_x, poly_top), net) in enumerate(zip(dev.gates, gate_nets)):
                gx = at(gate_x)
                gate_contact(half, gx, origin_y + poly_top, pad_y, dev.gate_length)
                outer = {0: 0, len(dev.gates) - 1: len(dev.strips) - 1}.get(index)
                if outer is not None and strip_nets[outer] == net and not any(net in t.nets for t in row_tracks if t.y > pad_y):
                    # a dummy at the end of a row: its gate is tied to its outer strip in Metal1
                    sx = at(dev.strips[outer])
                    rect(half, METAL1, min(gx, sx) - 0.08, pad_y - 0.13, max(gx, sx) + 0.08, pad_y + 0.13)
                    rect(half, METAL1, sx - 0.08, origin_y + dev.activ[1] - 0.2, sx + 0.08, pad_y + 0.08)
                    continue
                track = find(net, True, gx)
                rect(half, METAL1, gx - 0.08, pad_y, gx + 0.08, track.y)
                via1(half, gx, track.y)
                track.points[net].append(gx)
            for strip_x, net in zip(dev.strips, strip_nets):
                sx = at(strip_x)
                if net is None:
                    # an unwired strip keeps the Metal1 area rule
                    rect(half, METAL1, sx - 0.08, origin_y + dev.strip_bottom - 0.3, sx + 0.08, origin_y + dev.strip_bottom + 0.1)
                    continue
                track = find(net, False, sx)
                rect(half, METAL1, sx - 0.08, origin_y + dev.strip_bottom + 0.05, sx + 0.08, track.y)
                via1(half, sx, track.y)
                track.points[net].append(sx)
        y = first_above + TRACK * (len(above) - 1) + 0.6

    return half, tracks, all_tracks, devices_at, taps, left, right, y


def groups(track, net):
    """The points of a net on a track, in one group, or one a side on a split track."""
    points = track.points[net]
    if not track.split:
        return {None: points}
    found = {}
    for x in points:
        found.setdefault(side(x), []).append(x)
    return found


def joins(track, net, x):
    """Whether a column of the net at x lands on this track."""
    if not track.split:
        return True
    return side(x) in groups(track, net)


def segments(track, columns):
    """[(net, x0, x1)] of the track's pieces, each over its own points and the columns that land on it."""
    found = []
    for net in track.nets:
        for where, xs in groups(track, net).items():
            xs = xs + [x for x, low, high in columns.get(net, []) if low - 0.01 <= track.y <= high + 0.01
                       and (where is None or side(x) == where)]
            if net in CENTRE and not track.split:
                xs.append(0.0)
            if xs:
                middle, reach = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.2, 0.35)
                found.append((net, middle - reach, middle + reach))
    return found


def clash(track, columns):
    pieces = sorted(segments(track, columns), key=lambda piece: piece[1])
    return any(second[1] - first[2] < 0.3 for first, second in zip(pieces, pieces[1:]))


# Nets that run on to the mirror line, where both halves meet: the inputs and the supplies.
CENTRE = {"inp", "inn", "vdd", "vss"}
PORTS = ["inp", "inn", "clk", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "q", "qb", "vdd", "vss"]

# Columns placed by hand: the inputs at the mirror line, where both halves take them.
WANTED = {"inp": 0.6, "inn": 1.2}

# The clock runs up the axis and the tail and supplies in a column on each side, so that both
# sides of a StrongARM see the same coupling to them. A clock column on one side alone put
# 1.45 fF more of the clock on resetn than on setn.
ON_AXIS = {"clk"}
# Static nets keep their columns out of the core, whose nets are the ones that move.
STATIC = {"trim5", "signx", "signp", "signn", "vdd", "vss"}
TWINNED = {"tail", "vss", "vdd"}


def span(net, tracks, x):
    landed = [track.y for track in tracks[net] if joins(track, net, x)]
    if not landed:
        return None
    return min(landed), max(landed)


def place_columns(tracks, left, right):
    """Metal3 columns: one a side for a net that has split tracks, else one, and the twin of a net mirrored."""
    columns, placed, done = {}, [], set()

    def sides(net):
        return {where for track in tracks[net] for where in groups(track, net) if where}

    def free(x, low, high):
        return not any(abs(x - other) < COLUMN - 0.01 and low < other_high + 0.5 and other_low < high + 0.5
                       for other, other_low, other_high, _ in placed)

    # Hand-placed columns first, then those held to split tracks, then the longest.
    def order(net):
        held = any(track.split for track in tracks[net] + tracks.get(swap(net), []))
        return (net not in WANTED and net not in ON_AXIS, not held, -(max(t.y for t in tracks[net]) - min(t.y for t in tracks[net])))

    for net in sorted(tracks, key=order):
        if net in done:
            continue
        twin = swap(net) if net not in WANTED and swap(net) != net and swap(net) in tracks else None
        done.update({net, twin} - {None})
        if len({id(track) for track in tracks[net]}) < 2 and net not in PORTS:
            continue
        wanted_sides = sides(net) | ({("left" if where == "right" else "right") for where in sides(twin)} if twin else set())
        if net in TWINNED:
            wanted_sides = {"left", "right"}
        if net in ON_AXIS:
            extent = span(net, tracks, AXIS)
            assert free(AXIS, *extent), net
            columns[net] = [(AXIS, *extent)]
            placed.append((AXIS, *extent, net))
            continue
        if not wanted_sides:
            if len({track.y for track in tracks[net]}) < 2 and net not in PORTS:
                continue
            wanted_sides = {None}
        for where in sorted(wanted_sides, key=str):
            points = sorted(x for track in tracks[net] for x in track.points[net] if where is None or side(x) == where)
            if not points and twin:
                points = sorted(2 * AXIS - x for track in tracks[twin] for x in track.points[twin])
            wanted = WANTED.get(net, points[len(points) // 2] if points else AXIS)
            if net == "tail":
                wanted = AXIS - 1.8 if where == "left" else AXIS + 1.8
            slots = sorted((snap(wanted + COLUMN * step) for step in range(-100, 101)), key=lambda x: abs(x - wanted))
            for x in slots:
                if x < 0.5 or x > right + 6 or abs(x - AXIS) < 0.5 or (where and side(x) != where):
                    continue
                if net in STATIC and abs(x - AXIS) < 6:
                    continue
                mirrored = [(net, x)] + ([(twin, snap(2 * AXIS - x))] if twin else [])
                if not twin and where and len(wanted_sides) == 2:
                    mirrored.append((net, snap(2 * AXIS - x)))
                spans = [span(one, tracks, at) for one, at in mirrored]
                if None in spans or not all(free(at, *extent) for (one, at), extent in zip(mirrored, spans)):
                    continue
                if len(mirrored) == 2 and abs(mirrored[0][1] - mirrored[1][1]) < COLUMN:
                    continue
                trial = {key: list(value) for key, value in columns.items()}
                for (one, at), extent in zip(mirrored, spans):
                    trial.setdefault(one, []).append((at, *extent))
                if any(clash(track, trial) for one, _ in mirrored for track in tracks[one]):
                    continue
                columns = trial
                for (one, at), extent in zip(mirrored, spans):
                    placed.append((at, *extent, one))
                    if os.environ.get("SLICER_LAYOUT_COLUMNS"):
                        print(f"column {one}: x {at:.2f}, y {extent[0]:.2f} to {extent[1]:.2f}")
                break
            else:
                raise SystemExit(f"no column for {net}")
            if not twin and where and len(wanted_sides) == 2:
                break
    return columns


def check_joined(tracks, all_tracks, columns):
    """Every net in one piece: track pieces joined by the columns that land on them."""
    for net in tracks:
        pieces = [(track, x0, x1) for track in all_tracks for one, x0, x1 in segments(track, columns) if one == net]
        parent = list(range(len(pieces)))

        def root(index):
            while parent[index] != index:
                index = parent[index]
            return index

        for x, low, high in columns.get(net, []):
            hits = [n for n, (track, x0, x1) in enumerate(pieces) if x0 <= x <= x1 and low - 0.01 <= track.y <= high + 0.01]
            for n in hits[1:]:
                parent[root(n)] = root(hits[0])
        if len({root(n) for n in range(len(pieces))}) > 1:
            raise SystemExit(f"{net} is in {len({root(n) for n in range(len(pieces))})} pieces")


def draw_wiring(half, tracks, all_tracks, columns):
    for track in all_tracks:
        for net, x0, x1 in segments(track, columns):
            rect(half, METAL2, x0, track.y - TRACK_WIDTH / 2, x1, track.y + TRACK_WIDTH / 2)
        pieces = sorted(segments(track, columns), key=lambda piece: piece[1])
        for first, second in zip(pieces, pieces[1:]):
            assert second[1] - first[2] >= 0.3, (first, second, track.y)
    for net, entries in columns.items():
        for x, low, high in entries:
            rect(half, METAL3, x - COLUMN_WIDTH / 2, low - 0.145, x + COLUMN_WIDTH / 2, max(high + 0.145, low + 0.5))
            for track in tracks[net]:
                if low - 0.01 <= track.y <= high + 0.01 and joins(track, net, x):
                    via2(half, x, track.y)


def draw_taps(half, taps, tap_cells):
    for kind, x0, y0, x1, y1 in taps:
        half.add(gdstk.Reference(tap_cells[kind], (snap(x0), snap(y0))))
        for x in tap_vias(x0, x1):
            via1(half, x, (y0 + y1) / 2)


def tap_vias(x0, x1):
    return [x0 + 0.6 + step for step in range(int(x1 - x0 - 1.1) + 1)]


def draw_well(half, devices_at, taps):
    boxes = [(x0, y0, x1, y1) for _, x0, x1, y0, y1, kind in devices_at if kind == "pmos"]
    boxes += [(x0, y0, x1, y1) for kind, x0, y0, x1, y1 in taps if kind == "ntap"]
    rect(half, NWELL, min(b[0] for b in boxes) - 0.6, min(b[1] for b in boxes) - 0.6,
         max(b[2] for b in boxes) + 0.6, max(b[3] for b in boxes) + 0.6)


def build_taps(width):
    layout = kdb.Layout()
    layout.dbu = 0.001
    found = {}
    for kind, height in (("ptap", 0.3), ("ntap", 1.0)):
        variant = layout.create_cell(kind + "1", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"})
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = f"{kind}_strip"
    staged = os.path.join(OUT_DIR, "slicer_pair_taps.gds")
    layout.write(staged)
    for cell in gdstk.read_gds(staged).cells:
        found[cell.name.split("_")[0]] = cell
    return found


def main():
    global OUT_DIR
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slicer_pair.gds"
    OUT_DIR = os.path.dirname(os.path.abspath(target))
    os.makedirs(OUT_DIR, exist_ok=True)
    rows()
    library = build_devices(DEVICES)
    half, tracks, all_tracks, devices_at, taps, left, right, top = draw_half()
    tap_library = build_taps(right - left + 1.0)
    for kind in ("ptap", "ntap"):
        library.add(tap_library[kind])
    columns = place_columns(tracks, left, right)
    check_joined(tracks, all_tracks, columns)
    draw_wiring(half, tracks, all_tracks, columns)
    draw_taps(half, taps, tap_library)
    draw_well(half, devices_at, taps)
    library.add(half)

    # both slicers, mirrored about the input columns
    top_cell = gdstk.Cell("slicer_pair")
    top_cell.add(gdstk.Reference(half, (0, 0)))
    top_cell.add(gdstk.Reference(half, (0, 0), rotation=math.pi, x_reflection=True))
    names = {"fall": {"clk": "clkb", "q": "fall_q", "qb": "fall_qb"}, "rise": {"clk": "clk", "q": "rise_q", "qb": "rise_qb"}}
    for where, sign in (("fall", 1), ("rise", -1)):
        for net in PORTS:
            if net in CENTRE:
                if where == "fall":
                    track = max(tracks[net], key=lambda t: t.y) if net != "vss" else min(tracks[net], key=lambda t: t.y)
                    top_cell.add(gdstk.Label(net, (0, snap(track.y)), layer=METAL2, texttype=LABEL))
                continue
            x, low, high = max(columns[net], key=lambda entry: entry[2])
            name = f"trim_{where[0]}{net[-1]}" if net.startswith("trim") else names[where][net]
            top_cell.add(gdstk.Label(name, (snap(sign * x), snap(high)), layer=METAL3, texttype=LABEL))
    library.add(top_cell)
    library.write_gds(target)
    print(f"slicer_pair: {2 * (right + 0.5):.2f} x {top:.2f} um")


if __name__ == "__main__":
    main()
