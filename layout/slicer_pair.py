#!/usr/bin/env python3
"""Layout of slicer_pair: writes the GDS named on the command line (under build/)."""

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
    """Legs on inp (A) and inn (B) in ABBA order around each leg node, tail between, a dummy at each end."""
    gates, strips = ["tail"], ["tail", "tail"]
    for bit, units in zip(range(4, -1, -1), UNITS):
        for unit in range(units):
            gates += ["inp", "inn"] if unit % 2 == 0 else ["inn", "inp"]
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


# rows of the half, from the bottom up: (name, devices with their gate and strip nets, tracks below, tracks above)
# A track holds one net or several whose pieces do not overlap. None leaves a strip unwired.

def rows():
    legs = device("nmos", 64 * 0.15, 0.2, 64)
    return [
        ("tap", "ptap", [], []),
        ("decaps", [decaps(bit) for bit in range(4, -1, -1)], [["vss"]], [[f"trim{bit}"] for bit in range(5)]),
        ("sign", [
            (device("nmos", 1, 0.13, 1), ["trim5"], ["vss", "signp"]),
            (device("nmos", 0.15, 0.13, 1), ["trim5"], ["vss", "signx"]),
            (device("nmos", 1, 0.13, 1), ["signx"], ["vss", "signn"]),
        ], [["vss"], ["signp"], ["signx"], ["signn"]], [["trim5"], ["signx"]]),
        ("legs_p", [(legs, *leg_row("legp"))], [["tail"], [f"legp{bit}" for bit in range(5)]], [["inp"], ["inn"]]),
        ("legs_n", [(legs, *leg_row("legn"))], [["tail"], [f"legn{bit}" for bit in range(5)]], [["inp"], ["inn"]]),
        ("tap", "ptap", [], []),
        ("switches_n", [switches(bit, "midn", "seln", "legn", "signn") for bit in range(4, -1, -1)],
         [["midn"], [f"seln{bit}" for bit in range(5)]] + [[f"legn{bit}"] for bit in range(5)],
         [[f"trim{bit}" for bit in range(5)], ["signn"]]),
        ("switches_p", [switches(bit, "midp", "selp", "legp", "signp") for bit in range(4, -1, -1)],
         [["midp"], [f"selp{bit}" for bit in range(5)]] + [[f"legp{bit}"] for bit in range(5)],
         [[f"trim{bit}" for bit in range(5)], ["signp"]]),
        ("tap", "ptap", [], []),
        ("tail", [(device("nmos", 16, 0.13, 8), ["clk"] * 8, ["vss", "tail"] * 4 + ["vss"])], [["vss"], ["tail"]], [["clk"]]),
        ("pair", [(device("nmos", 18, 0.2, 18), *pair_row())], [["midp"], ["tail"], ["midn"]], [["inp"], ["inn"]]),
        ("latch", [
            (device("nmos", 1, 0.13, 2), ["qb", "setn"], ["q", None, "vss"]),
            (device("nmos", 2, 0.13, 2), ["resetn", "resetn"], ["midp", "setn", "midp"]),
            (device("nmos", 2, 0.13, 2), ["setn", "setn"], ["midn", "resetn", "midn"]),
            (device("nmos", 1, 0.13, 2), ["resetn", "q"], ["vss", None, "qb"]),
        ], [["setn"], ["midp"], ["vss"], ["midn"], ["resetn"], ["q"], ["qb"]], [["resetn"], ["qb"], ["q"], ["setn"]]),
        ("precharge", [
            (device("pmos", 0.6, 0.13, 1), ["resetn"], ["vdd", "setn"]),
            (device("pmos", 0.5, 0.13, 1), ["clk"], ["vdd", "setn"]),
            (device("pmos", 2, 0.13, 2), ["clk", "clk"], ["vdd", "midp", "vdd"]),
            (device("pmos", 2, 0.13, 2), ["clk", "clk"], ["vdd", "midn", "vdd"]),
            (device("pmos", 0.5, 0.13, 1), ["clk"], ["vdd", "resetn"]),
            (device("pmos", 0.6, 0.13, 1), ["setn"], ["vdd", "resetn"]),
        ], [["midp"], ["setn"], ["vdd"], ["resetn"], ["midn"]], [["resetn"], ["clk"], ["setn"]]),
        ("output", [
            (device("pmos", 3, 0.13, 2), ["setn", "qb"], ["vdd", "q", "vdd"]),
            (device("pmos", 3, 0.13, 2), ["resetn", "q"], ["vdd", "qb", "vdd"]),
            (device("pmos", 2, 0.13, 1), ["trim5"], ["vdd", "signp"]),
            (device("pmos", 0.3, 0.13, 1), ["trim5"], ["vdd", "signx"]),
            (device("pmos", 2, 0.13, 1), ["signx"], ["vdd", "signn"]),
        ], [["q"], ["vdd"], ["qb"], ["signp"], ["signx"], ["signn"]],
            [["setn"], ["qb"], ["trim5"], ["q"], ["resetn"], ["signx"]]),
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
    def __init__(self, nets, y):
        self.nets, self.y = nets, y
        self.points = {net: [] for net in nets}


def draw_half():
    half = gdstk.Cell("slicer_pair_half")
    tracks = {}          # net: [Track]
    all_tracks = []
    devices_at = []      # (row name, x0, x1, y0, y1, kind)
    taps = []
    left = 2.4           # room at the mirror line for the input columns
    y = 0.0
    width = 0.0
    plan = rows()
    for name, devices, _, _ in plan:
        if devices not in ("ptap", "ntap"):
            width = max(width, sum(DEVICES[entry[0]].right - DEVICES[entry[0]].left for entry in devices) + GAP * (len(devices) - 1))
    width = max(width, DEVICES[device("nmos", 64 * 0.15, 0.2, 64)].right + 3)
    right = left + width

    for name, devices, below, above in plan:
        if devices in ("ptap", "ntap"):
            height = 0.3 if devices == "ptap" else 1.0
            y += 0.6
            taps.append((devices, left - 0.5, y, right + 0.5, y + height))
            track = Track(["vss" if devices == "ptap" else "vdd"], y + height / 2)
            track.points[track.nets[0]] += tap_vias(left - 0.5, right + 0.5)
            tracks.setdefault(track.nets[0], []).append(track)
            all_tracks.append(track)
            y += height + 0.6
            continue

        # tracks below
        base = y + 0.5 + TRACK * (len(below) - 1)
        row_tracks = []
        for index, nets in enumerate(below):
            track = Track(nets, base - TRACK * index)
            row_tracks.append(track)
        activ_bottom = base + 0.55
        lowest = min(DEVICES[entry[0]].activ[0] for entry in devices)
        highest = max(DEVICES[entry[0]].activ[1] for entry in devices)
        origin_y = activ_bottom - lowest
        pad_y = origin_y + highest + PAD_RISE
        first_above = pad_y + 0.5
        for index, nets in enumerate(above):
            row_tracks.append(Track(nets, first_above + TRACK * index))
        for track in row_tracks:
            for net in track.nets:
                tracks.setdefault(net, []).append(track)
            all_tracks.append(track)

        def find(net, upper):
            found = [track for track in row_tracks if net in track.nets and (track.y > pad_y) == upper]
            assert len(found) == 1, (name, net, upper)
            return found[0]

        x = left
        for key, gate_nets, strip_nets in devices:
            dev = DEVICES[key]
            origin_x = x - dev.left
            half.add(gdstk.Reference(dev.cell, (snap(origin_x), snap(origin_y))))
            devices_at.append((name, x, x + dev.right - dev.left, origin_y + dev.activ[0], origin_y + dev.activ[1], dev.kind))
            for index, ((gate_x, poly_top), net) in enumerate(zip(dev.gates, gate_nets)):
                gx = origin_x + gate_x
                gate_contact(half, gx, origin_y + poly_top, pad_y, dev.gate_length)
                outer = {0: 0, len(dev.gates) - 1: len(dev.strips) - 1}.get(index)
                if outer is not None and strip_nets[outer] == net and not any(net in t.nets for t in row_tracks if t.y > pad_y):
                    # a dummy at the end of a row: its gate is tied to its outer strip in Metal1
                    sx = origin_x + dev.strips[outer]
                    rect(half, METAL1, min(gx, sx) - 0.08, pad_y - 0.13, max(gx, sx) + 0.08, pad_y + 0.13)
                    rect(half, METAL1, sx - 0.08, origin_y + dev.activ[1] - 0.2, sx + 0.08, pad_y + 0.08)
                    continue
                track = find(net, True)
                rect(half, METAL1, gx - 0.08, pad_y, gx + 0.08, track.y)
                via1(half, gx, track.y)
                track.points[net].append(gx)
            for strip_x, net in zip(dev.strips, strip_nets):
                sx = origin_x + strip_x
                if net is None:
                    # an unwired strip keeps the Metal1 area rule
                    rect(half, METAL1, sx - 0.08, origin_y + dev.strip_bottom - 0.3, sx + 0.08, origin_y + dev.strip_bottom + 0.1)
                    continue
                track = find(net, False)
                rect(half, METAL1, sx - 0.08, origin_y + dev.strip_bottom + 0.05, sx + 0.08, track.y)
                via1(half, sx, track.y)
                track.points[net].append(sx)
            x += dev.right - dev.left + GAP
        y = first_above + TRACK * (len(above) - 1) + 0.6

    return half, tracks, all_tracks, devices_at, taps, left, right, y


def segments(track, columns):
    """{net: (x0, x1)} of the track's pieces, each over its own points and columns."""
    found = {}
    for net in track.nets:
        xs = track.points[net] + [x for x, low, high in columns.get(net, []) if low - 0.01 <= track.y <= high + 0.01]
        if net in CENTRE:
            xs.append(0.0)
        if xs:
            middle, reach = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.2, 0.35)
            found[net] = (middle - reach, middle + reach)
    return found


def clash(track, columns):
    pieces = sorted(segments(track, columns).values())
    return any(second[0] - first[1] < 0.3 for first, second in zip(pieces, pieces[1:]))


# Nets that run on to the mirror line, where both halves meet: the inputs and the supplies.
CENTRE = {"inp", "inn", "vdd", "vss"}
PORTS = ["inp", "inn", "clk", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "q", "qb", "vdd", "vss"]


# Columns placed by hand: the inputs at the mirror line, and a vss column between the pair's
# drain columns, which keeps them apart and gives both the same neighbours.
# setn and resetn sit where the latch row is mirror-symmetric, and the clock keeps out of the way.
WANTED = {"inp": 0.6, "inn": 1.2, "clk": 1.8, "setn": 5.2, "resetn": 7.9, "midp": 15.0, "vss": 16.2, "midn": 17.4, "tail": 21.0}


def place_columns(tracks, left, right):
    """One Metal3 column a net that has tracks in more rows than one, at a free place near its points."""
    columns = {}
    placed = []   # (x, low, high, net)
    # Hand-placed columns first, then those held to a shared track, then the longest.
    def order(net):
        shared = any(len(track.nets) > 1 for track in tracks[net])
        return (net not in WANTED, not shared, -(max(t.y for t in tracks[net]) - min(t.y for t in tracks[net])))

    nets = sorted(tracks, key=order)
    for net in nets:
        rows_of = tracks[net]
        if len({track.y for track in rows_of}) < 2 and net not in PORTS:
            continue
        low, high = min(t.y for t in rows_of), max(t.y for t in rows_of)
        if net in PORTS and net not in CENTRE:
            high = max(high, TOP_Y)
        held = [track for track in rows_of if len(track.nets) > 1]
        points = sorted(x for track in (held or rows_of) for x in track.points[net])
        wanted = points[len(points) // 2] if points else left
        wanted = WANTED.get(net, wanted)
        slots = sorted((snap(wanted + COLUMN * step) for step in range(-80, 81)), key=lambda x: abs(x - wanted))
        for x in slots:
            if x < 0.5 or x > right + 6:
                continue
            if any(abs(x - other) < COLUMN - 0.01 and low < other_high + 0.5 and other_low < high + 0.5
                   for other, other_low, other_high, _ in placed):
                continue
            trial = dict(columns)
            trial[net] = [(x, low, high)]
            if any(clash(track, trial) for track in rows_of):
                continue
            columns[net] = [(x, low, high)]
            placed.append((x, low, high, net))
            if os.environ.get("SLICER_LAYOUT_COLUMNS"):
                print(f"column {net}: x {x:.2f}, y {low:.2f} to {high:.2f}")
            break
        else:
            raise SystemExit(f"no column for {net}")
    return columns


def draw_wiring(half, tracks, all_tracks, columns):
    for track in all_tracks:
        for net, (x0, x1) in segments(track, columns).items():
            rect(half, METAL2, x0, track.y - TRACK_WIDTH / 2, x1, track.y + TRACK_WIDTH / 2)
    for net, entries in columns.items():
        for x, low, high in entries:
            rect(half, METAL3, x - COLUMN_WIDTH / 2, low - 0.145, x + COLUMN_WIDTH / 2, high + 0.145)
            for track in tracks[net]:
                via2(half, x, track.y)
    for track in all_tracks:
        pieces = sorted(segments(track, columns).items(), key=lambda item: item[1])
        for (net, first), (other, second) in zip(pieces, pieces[1:]):
            assert second[0] - first[1] >= 0.3, (net, other, track.y)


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


TOP_Y = 0.0


def main():
    global OUT_DIR, TOP_Y
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slicer_pair.gds"
    OUT_DIR = os.path.dirname(os.path.abspath(target))
    os.makedirs(OUT_DIR, exist_ok=True)
    rows()
    library = build_devices(DEVICES)
    half, tracks, all_tracks, devices_at, taps, left, right, top = draw_half()
    TOP_Y = top + 0.8
    width = right - left + 1.0
    tap_library = build_taps(width)
    tap_cells = {}
    for kind in ("ptap", "ntap"):
        tap_cells[kind] = tap_library[kind]
        library.add(tap_cells[kind])
    columns = place_columns(tracks, left, right)
    draw_wiring(half, tracks, all_tracks, columns)
    draw_taps(half, taps, tap_cells)
    draw_well(half, devices_at, taps)
    library.add(half)

    # both slicers, mirrored about the input columns
    top_cell = gdstk.Cell("slicer_pair")
    top_cell.add(gdstk.Reference(half, (0, 0)))
    top_cell.add(gdstk.Reference(half, (0, 0), rotation=3.141592653589793, x_reflection=True))
    names = {"fall": {"clk": "clkb", "q": "fall_q", "qb": "fall_qb"}, "rise": {"clk": "clk", "q": "rise_q", "qb": "rise_qb"}}
    for side, sign in (("fall", 1), ("rise", -1)):
        for net in PORTS:
            if net in CENTRE:
                if side == "rise":
                    continue
                track = max(tracks[net], key=lambda t: t.y) if net != "vss" else min(tracks[net], key=lambda t: t.y)
                top_cell.add(gdstk.Label(net, (0, snap(track.y)), layer=METAL2, texttype=LABEL))
                continue
            x, low, high = columns[net][0]
            if net.startswith("trim"):
                name = f"trim_{side[0]}{net[-1]}"
            else:
                name = names[side][net]
            top_cell.add(gdstk.Label(name, (snap(sign * x), snap(high)), layer=METAL3, texttype=LABEL))
    library.add(top_cell)
    library.write_gds(target)
    print(f"slicer_pair: {2 * (right + 0.5):.2f} x {top:.2f} um")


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


if __name__ == "__main__":
    main()
