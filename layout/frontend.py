import os
import sys
from dataclasses import dataclass
from pathlib import Path

from sheet import LAYERS, METALS, Mos, Sheet, ntap, ptap, um
import klayout.db as db

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT_CELLS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# npn13G2 cells in an array share their substrate rings
PITCH_X, PITCH_Y = 5.8, 6.21
COLLECTOR, BASE = 1.13, -1.14
STRIP_HALF = 0.975
RING = 3.15

# typical sheet resistance of first metal, and the kit's rppd model: sheet and head resistance
METAL1_OHM = 0.110
RPPD_OHM, RPPD_HEAD = 260.0, 35.0

# risers past the arrays: ground and supply on the fourth metal, nbh on the fifth
GROUND_X, NBH_X, SUPPLY_X = -1.2, 1.2, -3.0

FRONT_LAYERS = dict(LAYERS, topvia1=(125, 0), thickgateox=(44, 0))


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    w: float = 0.0
    l: float = 0.0
    ng: int = 1
    nx: int = 1


def netlist(name):
    """The devices of one cell file by instance name, sizes in um."""
    devices = {}
    for line in (CELLS / f"{name}.sp").read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        values = dict(word.lower().split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]

        def length(key):
            return float(values[key].rstrip("u")) if key in values else 0.0

        devices[words[0].lower()] = Device(words[0].lower(), plain[:-1], plain[-1].lower(), length("w"),
                                           length("l"), int(values.get("ng", 1)), int(values.get("nx", 1)))
    return devices


class Block(Sheet):
    """A sheet with the top metal and the thick-oxide marker."""

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*FRONT_LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, layer, x, y):
        self.cell.shapes(self.layout.layer(FRONT_LAYERS[layer][0], 25)).insert(db.DText(name, x, y))

    def top(self, x, y, bottom="m2"):
        """A kit via stack from bottom up to the top metal, centred at (x, y), 1.64 um of top metal."""
        layer = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5"}[bottom]
        self.pcell("via_stack", {"b_layer": layer, "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, x, y)

    def vias(self, x, y, bottom="m1", top="m2", count=2, pitch=0.5, upright=False):
        """A row of via stacks centred at (x, y), along x or upright along y, their pads joined."""
        span = (count - 1) * pitch
        across, along = (0, span / 2) if upright else (span / 2, 0)
        for k in range(count):
            offset = -span / 2 + k * pitch
            self.via(x + (0 if upright else offset), y + (offset if upright else 0), bottom, top)
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            half = 0.155 if level in (low, high) else 0.195
            self.box(METALS[level], x - across - half, y - along - half, x + across + half, y + along + half)

    def npn(self, x, y):
        self.cell.insert(db.DCellInstArray(NPN[0].cell_index(), db.DTrans(x, y)))


NPN = []


def kit_npn(layout):
    """The kit's fixed npn13G2 cell, read from the kit's GDS; its texts mark the device for the DRC deck."""
    source = db.Layout()
    source.read(KIT_CELLS)
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(source.cell("npn13G2"))
    NPN.append(cell)


def resistor(sheet, device, u, y, side=1, pieces=1, gap=1.0):
    """The device's rppd upright, its first body's inner lower corner at distance u from the axis and
    height y, drawn in pieces side by side in series. Returns the two ends, each (x, y)."""
    w, length = device.w, round(device.l / pieces, 3)
    for k in range(pieces):
        sheet.pcell("rppd", {"w": um(w), "l": um(length)}, u + k * (w + gap), y, side)
    bottom, top = y - 0.28, y + length + 0.28
    for k in range(pieces - 1):
        height = top if k % 2 == 0 else bottom
        sheet.box("m1", side * (u + k * (w + gap) + 0.02), height - 0.15, side * (u + (k + 1) * (w + gap) + w - 0.02),
                  height + 0.15)
    last = u + (pieces - 1) * (w + gap) + w / 2
    return (side * (u + w / 2), bottom), (side * last, top if pieces % 2 else bottom)


def capacitor(sheet, device, u, y, side=1):
    """The device's cmim, its inner lower corner at distance u from the axis and height y."""
    sheet.pcell("cmim", {"w": um(device.w), "l": um(device.l)}, u, y, side)


def base_wiring(core, net, spine_x, feed_y, feed_length):
    """Resistance of the quad base wiring of one net from the matching resistor, an estimate from the
    drawn first metal: every piece counts with the square of the share of bases that it feeds, which
    is the series resistance that delays the mean of the base voltages as the wiring does."""
    rows = [y for y, base in core["bases"] if base == net]
    count = len(rows) * len(core["units"])
    pieces = [(feed_length / 1.0, count)]

    # the spine, outward from the feed in both directions
    for beyond in ([y for y in rows if y > feed_y], [y for y in rows if y < feed_y]):
        last = feed_y
        for y in sorted(beyond, key=lambda y: abs(y - feed_y)):
            fed = sum(1 for other in beyond if abs(other - feed_y) >= abs(y - feed_y)) * len(core["units"])
            pieces.append((abs(y - last) / SPINE_WIDTH, fed))
            last = y

    # each row, from the spine along its base strips
    reach = sorted(abs(x - spine_x) for x in core["units"])
    for _ in rows:
        last = 0.0
        for k, distance in enumerate(reach):
            pieces.append(((distance - last) / 0.24, len(reach) - k))
            last = distance
    return sum(METAL1_OHM * squares * (fed / count) ** 2 for squares, fed in pieces)


@dataclass
class Unit:
    collector: str
    base: str
    emitter: str


# quad rows from the outer edge in, one device to a row; the lower half repeats them mirrored
QUAD_ROWS = [("outn", "quadp", "emitp"), ("outp", "quadn", "emitp"), ("outp", "quadp", "emitn"), ("outn", "quadn", "emitn")]
SIDE = {"quadp": -1, "emitp": -1, "outp": -1, "lowp": -1, "quadn": 1, "emitn": 1, "outn": 1, "lown": 1}
# Spines beside the array, outward from its edge. The base spine is first metal, so that the quad
# base path from the matching resistor has no via, and the collector lines cross it on the second
# metal to spines on the third.
SPINE = {"base": 1.55, "collector": 4.75}
SPINE_LAYER = {"base": "m1", "collector": "m3"}
SPINE_WIDTH = 1.0
# The quad emitters meet the bottom pair's collectors on straps over the array, one column boundary
# from the axis, which keeps the emitter nodes about 11 fF lighter than spines at the edge would.
STRAP = PITCH_X
# corridor tracks between the bottom-pair rows and their neighbours, from the strip's row centre
NEAR, FAR = 1.9, 2.5


def column_x(k, columns):
    return (k - (columns - 1) / 2) * PITCH_X


def squarer_array(sheet, squarer):
    """Quad and bottom pair on one common centroid: one quad device to a row, the pair in a checkerboard
    in the middle rows. Returns the spine positions and the nets' reach."""
    quad = {}
    for device in squarer.values():
        if device.model == "npn13g2" and device.nodes[1] in ("quadp", "quadn"):
            quad.setdefault(tuple(device.nodes[:3]), []).append(device)
    counts = {len(devices) for devices in quad.values()}
    assert len(quad) == 4 and len(counts) == 1 and counts.pop() % 2 == 0, "quad of four equal devices, even counts"
    columns = len(next(iter(quad.values()))) // 2
    first, second = squarer["xq5"], squarer["xq6"]
    assert first.nx == second.nx and first.nx % 2 == 0 and (columns - first.nx) % 2 == 0
    start = (columns - first.nx) // 2
    pair = []
    for offset in range(2):
        row = [None] * columns
        for k in range(first.nx):
            device = first if (k + offset) % 2 == 0 else second
            row[start + k] = Unit(*device.nodes[:3])
        pair.append(row)
    rows = [[Unit(*nets)] * columns for nets in QUAD_ROWS] + pair + [[Unit(*nets)] * columns for nets in QUAD_ROWS[::-1]]
    count = len(rows)
    ys = [((count - 1) / 2 - i) * PITCH_Y for i in range(count)]
    edge = columns / 2 * PITCH_X
    spines = {}
    for kind, offset in SPINE.items():
        for side in (-1, 1):
            spines[kind, side] = side * (edge + offset)

    def spine(kind, net):
        return spines[kind, SIDE[net]]

    # cells
    for row, y in zip(rows, ys):
        for k, unit in enumerate(row):
            if unit:
                sheet.npn(column_x(k, columns), y)

    # quad rows: strips and emitter pads joined along the row, each out to its own side
    left, right = column_x(0, columns) - STRIP_HALF, column_x(columns - 1, columns) + STRIP_HALF
    for row, y in zip(rows, ys):
        if None in row:
            continue
        unit = row[0]
        x = spine("base", unit.base)
        sheet.box("m1", min(x, left), y + BASE - 0.12, max(x, right), y + BASE + 0.12)
        side = SIDE[unit.collector]
        turn = side * (edge - 0.8)
        sheet.box("m1", min(turn, left), y + COLLECTOR - 0.12, max(turn, right), y + COLLECTOR + 0.12)
        sheet.vias(turn, y + COLLECTOR, "m1", "m2")
        x = spine("collector", unit.collector)
        sheet.wire("m2", turn, y + COLLECTOR, x, y + COLLECTOR)
        sheet.vias(x, y + COLLECTOR, "m2", "m3")
        x = SIDE[unit.emitter] * STRAP
        sheet.box("m2", left, y - 0.15, right, y + 0.15)
        sheet.vias(x, y, "m2", "m3")

    # bottom pair: emitters along the row to the tail at the axis, strips to corridor tracks
    tracks = {}
    for row, y in zip(rows, ys):
        if None not in row:
            continue
        units = [(column_x(k, columns), unit) for k, unit in enumerate(row) if unit]
        sheet.box("m2", units[0][0] - 0.925, y - 0.4, units[-1][0] + 0.925, y + 0.4)
        sheet.via(0, y, "m2", "m4")
        for kind, height, direction in (("collector", COLLECTOR, 1), ("base", BASE, -1)):
            for x, unit in units:
                net = unit.collector if kind == "collector" else unit.base
                track = y + direction * (NEAR if SIDE[net] < 0 else FAR)
                strip = y + height + direction * 0.12
                sheet.box("m1", x - 0.15, min(strip, track), x + 0.15, max(strip, track))
                sheet.via(x, track)
                tracks.setdefault((net, track), []).append(x)
    ends = {}
    for (net, y), xs in tracks.items():
        if net.startswith("emit"):
            x = SIDE[net] * STRAP
            sheet.vias(x, y, "m2", "m3")
            sheet.wire("m2", min(xs + [x]), y, max(xs + [x]), y)
        else:
            x = SIDE[net] * (edge + SPINE["collector"] + 1.8)
            ends.setdefault(net, []).append((x, y))
            sheet.wire("m2", x, y, max(xs) if SIDE[net] < 0 else min(xs), y)

    # spines and emitter straps, each of one length
    top, bottom = ys[0] + 2.0, ys[-1] - 2.0
    for (kind, side), x in spines.items():
        sheet.box(SPINE_LAYER[kind], x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, top)
    for side in (-1, 1):
        sheet.box("m3", side * STRAP - 0.25, ys[-1] - 0.2, side * STRAP + 0.25, ys[0] + 0.2)

    # substrate ring tied along the bottom edge
    ring = ys[-1] - (RING - 0.25)
    for k in range(columns):
        x = column_x(k, columns)
        sheet.box("cont", x - 0.08, ring - 0.08, x + 0.08, ring + 0.08)
    sheet.box("m1", column_x(0, columns) - 0.2, ring - 0.15, column_x(columns - 1, columns) + 0.2, ring + 0.15)

    bases = [(y + BASE, row[0].base) for row, y in zip(rows, ys) if None not in row]
    units = [column_x(k, columns) for k in range(columns)]
    return {"spines": spines, "ys": ys, "edge": edge, "low": ends, "ring": ring, "tail": (0, ys[count // 2 - 1]),
            "top": ys[0] + 3.78, "bases": bases, "units": units}


def input_path(sheet, squarer, core, side):
    """One input path from its coupling capacitor to the quad's base spine and the bottom pair's tracks,
    the p path on the left and the n path its mirror image on the right."""
    suffix = "p" if side < 0 else "n"

    def device(name):
        return squarer[f"x{name}{suffix}"]

    def at(u, y):
        return side * u, y

    edge = core["edge"]
    base = edge + SPINE["base"]
    low = edge + SPINE["collector"] + 1.8

    # matching delay, its quad end level with the middle of the base spine
    delay = device("rdel")
    (_, quad_end), (_, coupled_end) = resistor(sheet, delay, low + 1.75, 0.28, side)
    inner = low + 1.77
    sheet.box("m1", *at(base, quad_end - 0.5), *at(inner + 0.5, quad_end + 0.5))

    # follower cells in a row above
    follower = device("qf")
    row_y = 9.0
    first = inner + 6.1
    units = [first + k * PITCH_X for k in range(follower.nx)]
    for u in units:
        sheet.npn(*at(u, row_y))
    reach = units[-1] + STRIP_HALF
    coupled = inner + 1.25

    # coupled node: follower bases, the delay resistor's far end and the coupling capacitor's plate
    capacitor_u = units[-1] + RING + 1.05
    sheet.box("m1", *at(coupled - 0.25, coupled_end - 0.15), *at(coupled + 0.25, row_y + BASE + 0.12))
    sheet.box("m1", *at(coupled - 0.25, row_y + BASE - 0.12), *at(capacitor_u + 0.3, row_y + BASE + 0.12))
    sheet.vias(*at(capacitor_u + 0.3, row_y + BASE), "m1", "m5", count=4, upright=True)

    # follower emitters down to the drop resistor and the drop capacitor's top plate
    drop_y = -2.0
    emitter_u = reach + 1.6
    sheet.box("m2", *at(units[0] - 0.925, row_y - 0.4), *at(emitter_u + 0.2, row_y + 0.4))
    sheet.wire("m2", *at(emitter_u, row_y), *at(emitter_u, drop_y), 0.4)
    drop = device("rdrop")
    drop_u = low + 9.25
    (_, drop_low), (_, drop_high) = resistor(sheet, drop, drop_u, drop_y - 0.28 - drop.l, side)
    drop_x = drop_u + drop.w / 2
    sheet.via(*at(drop_x, drop_high))
    bypass = device("cdrop")
    bypass_u, bypass_top = capacitor_u, drop_low + 1.26
    capacitor(sheet, bypass, bypass_u, bypass_top - bypass.l, side)
    plate_u = bypass_u + 1.5
    sheet.wire("m2", *at(drop_x, drop_y), *at(plate_u, drop_y), 0.4)
    sheet.top(*at(plate_u, drop_y), "m2")
    sheet.box("topmetal1", *at(plate_u - 0.82, drop_y), *at(plate_u + 0.82, bypass_top - 0.9))

    # bottom-pair base node: tracks from the array, the drop resistor, the sink resistor, the bottom plate
    tracks = [y for _, y in core["low"][f"low{suffix}"]]
    for y in tracks:
        sheet.vias(*at(low, y), "m2", "m3")
    sheet.wire("m3", *at(low, max(tracks)), *at(low, drop_low), 0.6)
    sheet.wire("m3", *at(low, drop_low), *at(bypass_u - 0.3, drop_low), 0.6)
    sheet.vias(*at(drop_x, drop_low), "m1", "m3")
    sheet.vias(*at(bypass_u - 0.3, drop_low), "m3", "m5", count=4, upright=True)
    sink = device("rsink")
    sink_u = low + 4.75
    (_, sink_low), (_, sink_high) = resistor(sheet, sink, sink_u, drop_low - 0.28 - sink.l, side)
    sink_x = sink_u + sink.w / 2
    sheet.via(*at(sink_x, sink_high), "m1", "m3")
    sheet.via(*at(sink_x, sink_low), "m1", "m3")

    # input bias resistor beside the coupling capacitor, its far end to the common-mode line
    bias = device("rbias")
    bias_u = capacitor_u - 3.0
    (_, bias_low), (_, bias_high) = resistor(sheet, bias, bias_u, row_y + 4.7, side)
    bias_x = bias_u + bias.w / 2
    sheet.box("m1", *at(bias_x - 0.15, bias_low - 0.15), *at(capacitor_u + 0.3, bias_low + 0.15))
    sheet.via(*at(capacitor_u + 0.3, bias_low), "m1", "m5")
    sheet.via(*at(bias_x, bias_high), "m1", "m3")

    # coupling capacitor, its top plate the input pin
    coupling = device("cin")
    capacitor(sheet, coupling, capacitor_u + 0.6, row_y - 5.0, side)
    pin = at(capacitor_u + 0.6 + coupling.w / 2, row_y - 5.0 + coupling.l / 2)

    # follower collectors to the supply riser
    supply_u = inner + 2.5
    sheet.box("m1", *at(supply_u - 0.2, row_y + COLLECTOR - 0.12), *at(reach, row_y + COLLECTOR + 0.12))
    sheet.via(*at(supply_u, row_y + COLLECTOR), "m1", "m3")

    delay_ohm = RPPD_OHM * delay.l / delay.w + 2 * RPPD_HEAD / delay.w
    wiring = base_wiring(core, f"quad{suffix}", side * base, quad_end, inner - base)
    return {"wiring": (wiring, delay_ohm), "pin": pin, "supply": at(supply_u, row_y + COLLECTOR), "common": at(bias_x, bias_high),
            "sink": at(sink_x, sink_low), "outer": capacitor_u + 0.6 + coupling.w + 0.6}


def sinks(sheet, squarer, bias, core, paths):
    """The tail, the follower sinks and the bias mirror in one row of thick-oxide devices under the array,
    gates on the nbh line below them and the ground rail below that."""
    top = core["ring"] - 3.2
    track = top + 0.7
    ground_y = top - 5.0
    nbh_y = top - 10.35
    rail_y = nbh_y - 2.2

    def row(device, x, drain_y=track, gate_below=True):
        fingers = device.ng
        mos = Mos(sheet, "nmosHV", device.w, device.l, fingers, x, top - device.w / fingers)
        bar = mos.gate(below=gate_below)
        mos.drop(mos.drains, drain_y)
        return mos, bar

    # tail, drains up to the tail line from the pair's emitters
    tail = squarer["xmtail"]
    width = tail.ng * (tail.l + 0.38) + 0.30
    mos, bar = row(tail, -width / 2)
    sheet.wire("m2", mos.strips[1], track, mos.strips[-2], track)
    sheet.via(0, track, "m2", "m4")
    x, y = core["tail"]
    sheet.wire("m4", x, y, 0, track, 0.6)
    mos.tap(mos.sources, ground_y)
    devices = [(mos, bar)]

    # follower sinks under their paths
    for side in (-1, 1):
        suffix = "p" if side < 0 else "n"
        sink = squarer[f"xmf{suffix}"]
        sink_width = sink.ng * (sink.l + 0.38) + 0.30
        x = width / 2 + 2.25 if side > 0 else -(width / 2 + 2.25 + sink_width)
        mos, bar = row(sink, x)
        sheet.wire("m2", mos.strips[1], track, mos.strips[-2], track)
        riser_x, riser_y = paths[side]["sink"]
        sheet.wire("m3", riser_x, riser_y, riser_x, track)
        sheet.via(riser_x, track, "m2", "m3")
        mos.tap(mos.sources, ground_y)
        devices.append((mos, bar))
    band = (min(mos.left for mos, _ in devices), max(mos.right for mos, _ in devices))

    # bias mirror beyond the right sink: reference diode, gate resistor, preamp reference
    reference = bias["xreference"]
    x = band[1] + 3.0
    mos = Mos(sheet, "nmosHV", reference.w, reference.l, reference.ng, x, nbh_y + 0.35)
    bar = mos.gate()
    ibias_y = bar + 0.8
    mos.drop(mos.drains, ibias_y)
    sheet.wire("m2", mos.strips[1], ibias_y, mos.strips[-2], ibias_y)
    middle = nbh_y + 0.35 + reference.w / reference.ng / 2
    mos.tap(mos.sources, middle)
    sheet.wire("m2", mos.strips[0], middle, mos.strips[-1], middle)
    reference_mos = mos
    preamp = bias["xpreamp"]
    x = mos.right + 1.5
    preamp_mos = Mos(sheet, "nmosHV", preamp.w, preamp.l, preamp.ng, x, nbh_y + 0.35)
    preamp_mos.gate(below=True)
    ipre_y = ibias_y + 0.9
    preamp_mos.drop(preamp_mos.drains, ipre_y)
    preamp_mos.tap(preamp_mos.sources, middle)
    sheet.wire("m2", reference_mos.strips[-1], middle, preamp_mos.strips[-1], middle)
    sheet.wire("m2", preamp_mos.strips[1] - 1.0, ipre_y, preamp_mos.strips[1] + 0.155, ipre_y)
    ipre = (preamp_mos.strips[1] - 0.5, ipre_y)
    gate = bias["xgate"]
    x = preamp_mos.right + 1.5
    (_, low_end), (_, high_end) = resistor(sheet, gate, x, nbh_y + 0.28, 1)
    sheet.via(x + gate.w / 2, high_end)
    sheet.wire("m2", reference_mos.strips[-2], ibias_y, x + gate.w / 2, ibias_y)
    sheet.wire("m2", x + gate.w / 2, ibias_y, x + gate.w / 2, high_end)
    sheet.via(x + gate.w / 2, low_end)
    end = x + gate.w + 1.0

    # nbh under every gate
    sheet.wire("m2", band[0], nbh_y, end - 1.0, nbh_y, 0.4)
    for mos, bar in devices:
        for gate_x in mos.gates[::4]:
            sheet.via(gate_x, bar)
    for gate_x in preamp_mos.gates:
        sheet.via(gate_x, nbh_y)

    # thick oxide over the row and its gate bars
    sheet.box("thickgateox", band[0] - 0.27, nbh_y - 0.3, end - 1.0, top + 0.52)

    # ground: the rail with its ties, the source lines and the array's ring
    sheet.wire("m2", band[0] - 1.0, rail_y, end, rail_y, 1.0)
    for k in range(int((end - band[0]) / 8) + 1):
        ptap(sheet, band[0] + 8 * k, rail_y)
    sheet.wire("m2", band[0], ground_y, band[1], ground_y, 0.6)
    for x in (band[0] + 0.5, -12.0, 12.0, band[1] - 0.5, end - 0.5):
        y = ground_y if x < band[1] else middle
        sheet.wire("m3", x, y, x, rail_y)
        sheet.via(x, y, "m2", "m3")
        sheet.via(x, rail_y, "m2", "m3")
    sheet.wire("m2", reference_mos.strips[-1], middle, end - 0.5, middle)
    for x in (-12.0, 12.0):
        sheet.via(x, core["ring"], "m1", "m3")
        sheet.wire("m3", x, core["ring"], x, ground_y)

    return {"ibias": (reference_mos.strips[1], ibias_y), "ipre": ipre, "gnd": (0, rail_y), "nbh": (band[0], nbh_y),
            "bottom": rail_y - 1.0, "ground": ground_y}


def loads(sheet, squarer, core, paths):
    """Squarer loads, their capacitors and the input common-mode source between the array and the supply rail."""
    spine = core["edge"] + SPINE["collector"]
    common_y = core["top"] + 1.8
    supply_y = core["top"] + 18.8

    for side in (-1, 1):
        suffix = "p" if side < 0 else "n"
        load = squarer[f"xrl{suffix}"]
        u = paths[side]["supply"][0] * side + 1.0
        (x, low_y), (_, high_y) = resistor(sheet, load, u, core["top"] + 1.28, side)
        sheet.via(x, low_y)
        sheet.wire("m2", x, low_y, side * spine, low_y)
        sheet.via(side * spine, low_y, "m2", "m3")
        sheet.via(x, high_y)
        sheet.wire("m2", x, high_y, x, supply_y)

        # load capacitor, top plate out to the collector spine, bottom plate up to the rail
        capacitor_device = squarer[f"xcl{suffix}"]
        inner = 9.0
        bottom_y = common_y + 1.5
        capacitor(sheet, capacitor_device, inner, bottom_y, side)
        outer = inner + capacitor_device.w
        stack_u = outer + 1.9
        middle_y = bottom_y + capacitor_device.l / 2
        sheet.box("topmetal1", side * (outer - 0.3), middle_y - 0.82, side * (stack_u + 0.82), middle_y + 0.82)
        sheet.top(side * stack_u, middle_y, "m2")
        sheet.wire("m2", side * stack_u, middle_y, side * spine, middle_y)
        sheet.via(side * spine, middle_y, "m2", "m3")
        tab = side * (inner + capacitor_device.w / 2)
        plate_top = bottom_y + capacitor_device.l + 0.6
        sheet.box("m5", tab - 0.5, plate_top - 0.2, tab + 0.5, supply_y + 0.3)
        sheet.via(tab, supply_y, "m2", "m5")

        # follower supply and common-mode risers
        x, y = paths[side]["supply"]
        sheet.wire("m3", x, y, x, supply_y)
        sheet.via(x, supply_y, "m2", "m3")
        x, y = paths[side]["common"]
        sheet.wire("m3", x, y, x, common_y)
        sheet.via(x, common_y, "m2", "m3")

    # common-mode resistor in three pieces, its source beside it
    common = squarer["xrcm"]
    (x, low_y), (vcc_x, vcc_y) = resistor(sheet, common, -7.0, common_y + 0.28, 1, pieces=3)
    sheet.via(x, low_y)
    sheet.via(vcc_x, vcc_y)
    sheet.wire("m2", vcc_x, vcc_y, vcc_x, supply_y)
    source = squarer["xmcm"]
    mos = Mos(sheet, "nmosHV", source.w, source.l, source.ng, 1.8, common_y + 1.5)
    bar = mos.gate(below=True)
    drain_y = mos.top + 0.7
    mos.drop(mos.drains, drain_y)
    sheet.wire("m2", mos.strips[1], drain_y, 5.6, drain_y)
    sheet.via(5.6, drain_y, "m2", "m3")
    sheet.wire("m3", 5.6, drain_y, 5.6, common_y)
    sheet.via(5.6, common_y, "m2", "m3")
    for x in mos.gates:
        sheet.via(x, bar)
    sheet.wire("m2", NBH_X, bar, mos.gates[-1], bar)
    sheet.via(NBH_X, bar, "m2", "m5")
    ground_y = mos.bottom + 7.0
    mos.tap(mos.sources, ground_y)
    sheet.wire("m2", GROUND_X, ground_y, 7.0, ground_y)
    sheet.via(GROUND_X, ground_y, "m2", "m4")
    ptap(sheet, 6.8, ground_y)
    sheet.box("thickgateox", mos.left - 0.27, bar - 0.3, mos.right + 0.27, mos.top + 0.52)
    reach = max(abs(paths[side]["common"][0]) for side in (-1, 1))
    sheet.wire("m2", -reach, common_y, reach, common_y)
    sheet.wire("m2", -(paths[-1]["outer"] - 0.6 - 44.7), supply_y, paths[1]["outer"] - 0.6 - 44.7, supply_y, 1.5)
    return {"supply": supply_y}


# level-shift rows from the bottom, each split at the axis; spines outward from the array edge
SHIFT_ROWS = ["follow", "out", "out", "follow"]
SHIFT_SPINE = {"collector": 1.55, "emitter": 3.15, "in": 4.75, "middle": 6.35, "out": 7.95, "vdd": 9.55}
SHIFT_TERMINALS = {"follow": ("collector", "in", "emitter"), "out": ("vdd", "middle", "out")}


def level_shift(sheet, shift, core, supply_y):
    """Level-shift followers above the squarer array on its columns, p half left and n half right,
    with each side's diode, drop resistor, sink and load outside its spines."""
    edge = core["edge"]
    follow = sorted(name for name in shift if name.startswith("xfollowp"))
    half = len(follow) // 2
    assert len(follow) % 2 == 0 and half * 2 * PITCH_X / 2 <= edge + 1e-6
    bottom = supply_y + 1.75
    rows = [bottom + 3.33 + r * PITCH_Y for r in range(len(SHIFT_ROWS))]
    spine_top = rows[-1] + 2.6
    ground_y = spine_top + 10.8
    found = {"rail": [GROUND_X]}

    for side in (-1, 1):
        suffix = "p" if side < 0 else "n"
        spines = {kind: side * (edge + offset) for kind, offset in SHIFT_SPINE.items()}

        # half rows: strips along the row, turned up to the second metal at the edge, out to the spines
        reach = {kind: [] for kind in spines}
        for kind, y in zip(SHIFT_ROWS, rows):
            units = [side * column_x(half + k, 2 * half) for k in range(half)]
            for x in units:
                sheet.npn(x, y)
            inner, outer = side * (abs(units[0]) - STRIP_HALF), side * (abs(units[-1]) + STRIP_HALF)
            collector, base, emitter = SHIFT_TERMINALS[kind]
            turn = side * (edge - 0.8)
            for terminal, height in ((collector, COLLECTOR), (base, BASE)):
                sheet.box("m1", inner, y + height - 0.12, turn, y + height + 0.12)
                sheet.vias(turn, y + height, "m1", "m2")
                sheet.wire("m2", turn, y + height, spines[terminal], y + height)
                sheet.vias(spines[terminal], y + height, "m2", "m3")
                reach[terminal].append(y + height)
            sheet.box("m2", side * (abs(units[0]) - 0.925), y - 0.4, spines[emitter], y + 0.4)
            sheet.vias(spines[emitter], y, "m2", "m3")
            reach[emitter].append(y)

        def at(u, y):
            return side * u, y

        # drop resistor just outside the spines in two pieces, both ends low; the emitter end is the
        # outer piece, whose riser runs up over it on the third metal, clear of the second-metal feeds
        drop = shift[f"xdrop{suffix}"]
        drop_u = edge + SHIFT_SPINE["vdd"] + 1.5
        (drop_x, middle_low), (emitter_x, emitter_low) = resistor(sheet, drop, drop_u, bottom + 0.9, side, pieces=2)
        sheet.via(drop_x, middle_low)
        sheet.wire("m2", drop_x, middle_low, spines["middle"], middle_low)
        sheet.via(spines["middle"], middle_low, "m2", "m3")
        emitter_y = spine_top - 0.3
        sheet.via(emitter_x, emitter_low, "m1", "m3")
        sheet.wire("m3", emitter_x, emitter_low, emitter_x, emitter_y)
        sheet.via(emitter_x, emitter_y, "m2", "m3")
        sheet.wire("m2", emitter_x, emitter_y, spines["emitter"], emitter_y)
        sheet.via(spines["emitter"], emitter_y, "m2", "m3")
        reach["middle"].append(middle_low)
        reach["emitter"].append(emitter_y)
        start = drop_u + 2 * drop.w + 1.0 + 1.5

        # collector diode in its own well, drains through the gate bar
        diode = shift[f"xcollector{suffix}"]
        mos = Mos(sheet, "pmos", diode.w, diode.l, diode.ng, start, bottom + 0.6, side)
        bar = mos.gate()
        drain_y = bar + 0.75
        mos.drop(mos.drains, drain_y)
        sheet.wire("m2", spines["collector"], drain_y, mos.strips[-2], drain_y)
        sheet.via(spines["collector"], drain_y, "m2", "m3")
        reach["collector"].append(drain_y)
        source_y = (mos.bottom + mos.top) / 2
        mos.tap(mos.sources, source_y)
        tie = start + mos.width + 1.3
        ntap(sheet, *at(tie, source_y))
        sheet.wire("m2", mos.strips[0], source_y, side * tie, source_y)
        riser = side * (start + 1.0)
        sheet.wire("m3", riser, source_y, riser, supply_y)
        sheet.via(riser, source_y, "m2", "m3")
        sheet.via(riser, supply_y, "m2", "m3")
        sheet.box("nwell", *at(start - 0.31, mos.bottom - 0.31), *at(tie + 0.74, mos.top + 0.31))

        # drop sink and its degeneration resistor
        sink = shift[f"xsink{suffix}"]
        sink_bottom = drain_y + 2.3
        mos = Mos(sheet, "nmosHV", sink.w, sink.l, sink.ng, start, sink_bottom, side)
        gate_y = mos.gate()
        middle_y = sink_bottom - 0.9
        mos.drop(mos.drains, middle_y)
        sheet.wire("m2", spines["middle"], middle_y, mos.strips[-2], middle_y)
        sheet.via(spines["middle"], middle_y, "m2", "m3")
        reach["middle"].append(middle_y)
        # degeneration in three pieces, so that it stays as low as the sink
        degeneration = shift[f"xdegen{suffix}"]
        degeneration_u = start + mos.width + 1.0
        (ground_x, ground_end), (degeneration_x, source_end) = resistor(
            sheet, degeneration, degeneration_u, sink_bottom + 0.2, side, pieces=3)
        mos.tap(mos.sources, source_end)
        sheet.wire("m2", mos.strips[0], source_end, degeneration_x, source_end)
        sheet.via(degeneration_x, source_end)
        sheet.via(ground_x, ground_end, "m1", "m3")
        sheet.wire("m3", ground_x, ground_end, ground_x, ground_y)
        sheet.via(ground_x, ground_y, "m2", "m3")
        found["rail"].append(ground_x)
        tie_u = degeneration_u + 3 * degeneration.w + 2.0 + 1.2
        ptap(sheet, side * tie_u, ground_end)
        sheet.wire("m2", side * tie_u, ground_end, ground_x, ground_end)
        sheet.via(ground_x, ground_end)
        # a second tie under the degeneration's ground end, clear of the diode's well: the sink's inner
        # lower corner lies 14 um from it, within the kit's 20 um latch-up distance (rule LU.b), and
        # 21 um from every other tie
        near_x, near_y = ground_x + side * 1.2, ground_end - 1.6
        ptap(sheet, near_x, near_y)
        sheet.wire("m2", near_x, near_y, near_x, ground_end)
        sheet.box("thickgateox", *at(start - 0.27, gate_y - 0.3), *at(start + mos.width + 0.27, mos.top + 0.52))
        sheet.box("thickgateox", *at(start - 0.27, mos.bottom - 0.52), *at(start + mos.width + 0.27, gate_y))
        for x in mos.gates:
            sheet.via(x, gate_y)
        sheet.wire("m2", side * (start - 0.6), gate_y, mos.gates[-1], gate_y)

        # output load
        load = shift[f"xload{suffix}"]
        load_bottom = gate_y + 2.3
        mos = Mos(sheet, "nmos", load.w, load.l, load.ng, start, load_bottom, side)
        load_gate = mos.gate()
        out_y = load_bottom - 0.7
        mos.drop(mos.drains, out_y)
        sheet.wire("m2", spines["out"], out_y, mos.strips[-2], out_y)
        sheet.via(spines["out"], out_y, "m2", "m3")
        reach["out"].append(out_y)
        source_y = (mos.bottom + mos.top) / 2
        mos.tap(mos.sources, source_y)
        sheet.wire("m2", mos.strips[0], source_y, mos.strips[-1], source_y)
        for x in (mos.strips[0], mos.strips[-1]):
            sheet.via(x, source_y, "m2", "m3")
            sheet.wire("m3", x, source_y, x, ground_y)
            sheet.via(x, ground_y, "m2", "m3")
            found["rail"].append(x)
        for x in mos.gates[::2]:
            sheet.via(x, load_gate)
        sheet.wire("m2", side * (start - 1.5), load_gate, mos.gates[-1], load_gate)

        # spines, each as long as its own connections; the input spine continues the squarer's
        # collector spine, and the output and supply spines run up to the pins
        reach["in"].append(core["ys"][0] + 2.0)
        for kind in ("out", "vdd"):
            reach[kind].append(ground_y + 2.0)
        for kind, x in spines.items():
            sheet.box("m3", x - SPINE_WIDTH / 2, min(reach[kind]) - 0.5, x + SPINE_WIDTH / 2, max(reach[kind]) + 0.5)

        found[side] = {"sinkgate": (side * (start - 0.6), gate_y), "loadgate": (side * (start - 1.5), load_gate),
                       "out": (spines["out"], ground_y + 2.0), "vdd": (spines["vdd"], ground_y + 1.5),
                       "outer": start + load.ng * (load.l + 0.38) + 0.3}

    # ground rail with its ties over the whole band
    reach = max(found[side]["outer"] for side in (-1, 1)) + 1.0
    sheet.wire("m2", -reach, ground_y, reach, ground_y, 1.0)
    # the two supply spines of the output followers joined on the top metal
    for side in (-1, 1):
        x, y = found[side]["vdd"]
        sheet.via(x, y, "m3", "m5")
        sheet.top(x, y, "m5")
    sheet.wire("topmetal1", found[-1]["vdd"][0], found[-1]["vdd"][1], found[1]["vdd"][0], found[1]["vdd"][1], 1.64)
    found["ground"] = ground_y
    found["reach"] = reach
    return found


def replica(sheet, shift, found):
    """The level shift's replica and mirrors in two rows over the level shift's ground rail."""
    ground_y = found["ground"]
    row_a = ground_y + 2.2
    ties = []

    def to_ground(x, y):
        sheet.via(x, y, "m2", "m3")
        sheet.wire("m3", x, y, x, ground_y)
        # a riser that lands on another's via shares it
        if all(abs(x - other) > 0.6 for other in found["rail"]):
            sheet.via(x, ground_y, "m2", "m3")
        found["rail"].append(x)

    # load replica chain, supply end and replica end both at the bottom
    loads = [shift[f"xload{k}"] for k in range(1, 11)]
    chain_x = -58.0
    (vcc_x, low_y), (replica_x, _) = resistor(sheet, loads[0], chain_x, row_a, 1, pieces=1)
    unit_x = loads[0].w + 1.0
    for k, device in enumerate(loads[1:], start=1):
        resistor(sheet, device, chain_x + k * unit_x, row_a, 1)
    top_y = row_a + loads[0].l + 0.28
    for k in range(len(loads) - 1):
        height = top_y if k % 2 == 0 else low_y
        sheet.box("m1", chain_x + k * unit_x + 0.02, height - 0.15, chain_x + (k + 1) * unit_x + loads[0].w - 0.02, height + 0.15)
    replica_x = chain_x + (len(loads) - 1) * unit_x + loads[0].w / 2
    supply_line = row_a - 1.0
    sheet.via(vcc_x, low_y)
    sheet.wire("m2", vcc_x, low_y, vcc_x, supply_line)
    sheet.wire("m2", vcc_x, supply_line, SUPPLY_X, supply_line)
    sheet.via(SUPPLY_X, supply_line, "m2", "m4")

    # replica drop and its sink on nbh
    drop = shift["xreplicadrop"]
    drop_x = replica_x + 4.5
    (start_x, _), (end_x, _) = resistor(sheet, drop, drop_x, row_a, 1, pieces=10)
    sheet.via(replica_x, low_y)
    sheet.via(start_x, low_y)
    sheet.wire("m2", replica_x, low_y, start_x, low_y)
    replica_in = (replica_x, low_y)
    sink = shift["xreplicasink"]
    sink_x = end_x + 3.0
    mos = Mos(sheet, "nmosHV", sink.w, sink.l, sink.ng, sink_x, row_a + 2.0)
    bar = mos.gate()
    mos.drop(mos.drains, low_y)
    sheet.wire("m2", mos.strips[-2], low_y, end_x, low_y)
    sheet.via(end_x, low_y)
    for x in mos.gates:
        sheet.via(x, bar)
    sheet.wire("m2", NBH_X, bar, mos.gates[-1], bar)
    sheet.via(NBH_X, bar, "m2", "m5")
    nbh_y = bar
    middle = (mos.bottom + mos.top) / 2
    mos.tap(mos.sources, middle)
    sheet.wire("m2", mos.strips[0], middle, mos.strips[-1] + 1.0, middle)
    to_ground(mos.strips[-1] + 1.0, middle)
    sheet.box("thickgateox", mos.left - 0.27, mos.bottom - 0.52, mos.right + 0.27, bar + 0.3)

    # load gate reference, drains through its gate bar
    reference = shift["xloadreference"]
    reference_x = mos.right + 2.5
    mos = Mos(sheet, "nmos", reference.w, reference.l, reference.ng, reference_x, row_a + 1.0)
    bar = mos.gate()
    loadgate_y = row_a + 17.6
    mos.drop(mos.drains, bar + 0.75)
    sheet.via(mos.strips[1], bar + 0.75, "m2", "m3")
    sheet.box("m2", mos.strips[1] - 0.155, bar + 0.4, mos.strips[1] + 0.155, bar + 0.905)
    sheet.wire("m3", mos.strips[1], bar + 0.75, mos.strips[1], loadgate_y)
    sheet.via(mos.strips[1], loadgate_y, "m2", "m3")
    middle = (mos.bottom + mos.top) / 2
    mos.tap(mos.sources, middle)
    sheet.wire("m2", mos.strips[0], middle, mos.strips[-1] + 1.0, middle)
    to_ground(mos.strips[-1] + 1.0, middle)
    ties.append(mos.strips[-1] + 2.0)

    # row b: mirrors, replica followers, their drop, the sink gate reference, the floor diode
    row_b = row_a + 20.5
    sinkgate_y = row_a + 17.0
    mirrors = [shift["xmirrorin"], shift["xmirrorsink"], shift["xmirrorload"]]
    width = mirrors[0].ng * (mirrors[0].l + 0.38) + 0.30
    gap = 2.6
    mirror_x = -(3 * width + 2 * gap) - 1.0
    placed = []
    for k, device in enumerate(mirrors):
        mos = Mos(sheet, "pmosHV", device.w, device.l, device.ng, mirror_x + k * (width + gap), row_b)
        placed.append(mos)
    bar = min(mos.gate(below=True) for mos in placed)
    sheet.box("m1", placed[0].gates[0] - 0.13, bar - 0.13, placed[-1].gates[-1] + 0.13, bar + 0.13)
    sheet.box("poly", placed[0].gates[0] - 1.0, bar - 0.2, placed[-1].gates[-1] + 1.0, bar + 0.2)
    drains_y = placed[0].top + 0.7
    middle = row_b + mirrors[0].w / mirrors[0].ng / 2
    for k, mos in enumerate(placed):
        mos.drop(mos.drains, drains_y)
        sheet.wire("m2", mos.strips[1], drains_y, mos.strips[-2], drains_y)
        mos.tap(mos.sources, middle)
    sheet.wire("m2", placed[0].strips[0], middle, placed[-1].right + 1.5, middle)
    sheet.via(SUPPLY_X, middle, "m2", "m4")
    mirror_middle = middle
    for k in range(len(placed) - 1):
        ntap(sheet, placed[k].right + gap / 2, middle)
    sheet.box("nwell", placed[0].left - 0.62, row_b - 0.62, placed[-1].right + 0.62, placed[0].top + 0.62)
    # The end tie sits deep inside its own well, so that the buried layer grown under the wells merges
    # with the tie's own (NBL.b).
    ntap(sheet, placed[-1].right + 1.5, middle)
    sheet.box("nwell", placed[-1].right, middle - 3.0, placed[-1].right + 4.0, middle + 3.0)
    sheet.box("thickgateox", placed[0].left - 0.62, bar - 0.35, placed[-1].right + 0.62, placed[0].top + 0.62)
    # diode: the first mirror's drains back down to the gate bar
    diode_x = placed[0].left - 3.2
    sheet.wire("m2", diode_x, drains_y, placed[0].strips[1], drains_y)
    sheet.via(diode_x, drains_y, "m2", "m3")
    sheet.wire("m3", diode_x, drains_y, diode_x, bar)
    sheet.via(diode_x, bar, "m1", "m3")
    sheet.box("m1", diode_x - 0.155, bar - 0.13, placed[0].gates[0], bar + 0.13)
    # sink and load gate drains down to their lines
    for mos, y in ((placed[1], sinkgate_y), (placed[2], loadgate_y)):
        x = mos.right + gap / 2 - 0.6 if mos is placed[1] else mos.right + 0.8
        sheet.wire("m2", mos.strips[-2], drains_y, x, drains_y)
        sheet.via(x, drains_y, "m2", "m3")
        sheet.wire("m3", x, drains_y, x, y)
        sheet.via(x, y, "m2", "m3")

    # replica followers: the first pair on the replica input, the second pair as diodes on the floor
    cells = [placed[-1].right + 4.5 + k * PITCH_X for k in range(4)]
    follower_y = row_b + 4.0
    for x in cells:
        sheet.npn(x, follower_y)
    pairs = (cells[:2], cells[2:])
    for pair in pairs:
        for height in (COLLECTOR, BASE):
            sheet.box("m1", pair[0] - STRIP_HALF, follower_y + height - 0.12, pair[1] + STRIP_HALF, follower_y + height + 0.12)
        sheet.box("m2", pair[0] - 0.925, follower_y - 0.4, pair[1] + 0.925, follower_y + 0.4)
    # first pair: collectors to the mirror input, bases down to the replica input
    x = cells[0] - 2.9
    sheet.box("m1", x - 0.15, follower_y + COLLECTOR - 0.12, cells[0], follower_y + COLLECTOR + 0.12)
    sheet.box("m1", x - 0.15, bar - 0.13, x + 0.15, follower_y + COLLECTOR + 0.12)
    sheet.box("m1", placed[-1].gates[-1], bar - 0.13, x + 0.15, bar + 0.13)
    base_x = cells[0] - 1.9
    sheet.box("m1", base_x - 0.155, follower_y + BASE - 0.12, cells[0], follower_y + BASE + 0.12)
    sheet.via(base_x, follower_y + BASE, "m1", "m3")
    sheet.wire("m3", base_x, follower_y + BASE, base_x, row_a + 16.4)
    sheet.via(base_x, row_a + 16.4, "m2", "m3")
    sheet.wire("m2", base_x, row_a + 16.4, replica_in[0], row_a + 16.4)
    sheet.via(replica_in[0], row_a + 16.4, "m2", "m3")
    sheet.wire("m3", replica_in[0], row_a + 16.4, replica_in[0], replica_in[1])
    sheet.via(replica_in[0], replica_in[1], "m2", "m3")
    # second pair: collectors and bases joined
    joint_x = cells[3] + 1.9
    for height in (COLLECTOR, BASE):
        sheet.box("m1", cells[3], follower_y + height - 0.12, joint_x + 0.25, follower_y + height + 0.12)
    sheet.box("m1", joint_x - 0.25, follower_y + BASE - 0.12, joint_x + 0.25, follower_y + COLLECTOR + 0.12)

    # replica drop: emitters of the first pair to the diodes' joint, under the cells
    drops = [shift[f"xreplicadrop{k}"] for k in range(1, 5)]
    drop_x = cells[-1] + RING + 2.0
    drop_y = row_b
    (first_x, first_y), _ = resistor(sheet, drops[0], drop_x, drop_y, 1)
    step = drops[0].w + 1.0
    for k, device in enumerate(drops[1:], start=1):
        resistor(sheet, device, drop_x + k * step, drop_y, 1)
    high = drop_y + drops[0].l + 0.28
    for k in range(len(drops) - 1):
        height = high if k % 2 == 0 else first_y
        sheet.box("m1", drop_x + k * step + 0.02, height - 0.15, drop_x + (k + 1) * step + drops[0].w - 0.02, height + 0.15)
    last_x = drop_x + (len(drops) - 1) * step + drops[0].w / 2
    emitter_y = follower_y - RING - 0.9
    sheet.via(cells[0], follower_y, "m2", "m3")
    sheet.wire("m3", cells[0], follower_y, cells[0], emitter_y)
    sheet.via(cells[0], emitter_y, "m2", "m3")
    sheet.wire("m2", cells[0], emitter_y, first_x, emitter_y)
    sheet.via(first_x, first_y)
    sheet.wire("m2", first_x, first_y, first_x, emitter_y, 0.31)
    sheet.via(last_x, first_y)
    sheet.wire("m2", last_x, first_y, last_x, emitter_y - 1.0, 0.31)
    sheet.wire("m2", last_x, emitter_y - 1.0, joint_x, emitter_y - 1.0)
    sheet.via(joint_x, emitter_y - 1.0, "m2", "m3")
    sheet.wire("m3", joint_x, emitter_y - 1.0, joint_x, follower_y + BASE)
    sheet.via(joint_x, follower_y + BASE, "m1", "m3")

    # floor diode on the second pair's emitters
    floor = shift["xfloor"]
    floor_x = last_x + drops[0].w / 2 + 2.5
    mos = Mos(sheet, "nmos", floor.w, floor.l, floor.ng, floor_x, row_b)
    bar = mos.gate()
    mos.drop(mos.drains, bar + 0.75)
    floor_y = bar + 0.75
    sheet.wire("m2", cells[2], follower_y, cells[3] + 0.925, follower_y)
    sheet.via(cells[3] + 0.6, follower_y, "m2", "m4")
    sheet.wire("m4", cells[3] + 0.6, follower_y, cells[3] + 0.6, floor_y)
    sheet.via(cells[3] + 0.6, floor_y, "m2", "m4")
    sheet.wire("m2", cells[3] + 0.6, floor_y, mos.strips[-2], floor_y)
    middle = (mos.bottom + mos.top) / 2
    mos.tap(mos.sources, middle)
    ground_x = mos.strips[-1] + 1.0
    sheet.wire("m2", mos.strips[0], middle, ground_x + 1.4, middle)
    to_ground(ground_x, middle)
    ties.append(ground_x + 1.0)
    # the diode sits more than 20 um above the rail's ties, so it has one of its own
    ptap(sheet, ground_x + 1.4, middle)

    # sink gate reference and its degeneration chain
    reference = shift["xsinkreference"]
    reference_x = ground_x + 2.0
    mos = Mos(sheet, "nmosHV", reference.w, reference.l, reference.ng, reference_x, row_a + 8.0)
    bar = mos.gate()
    mos.drop(mos.drains, bar + 0.75)
    # a single finger's drain misses its gate bar, so the diode is closed on first metal
    sheet.box("m1", mos.gates[0] - 0.13, bar - 0.13, mos.strips[1] + 0.08, bar + 0.13)
    sheet.box("thickgateox", mos.left - 0.27, mos.bottom - 0.52, mos.right + 0.27, bar + 0.3)
    degens = [shift[f"xsinkdegen{k}"] for k in range(1, 5)]
    degen_x = mos.right + 1.5
    (chain_start, chain_y), _ = resistor(sheet, degens[0], degen_x, row_a + 1.0, 1)
    step = degens[0].w + 1.0
    for k, device in enumerate(degens[1:], start=1):
        resistor(sheet, device, degen_x + k * step, row_a + 1.0, 1)
    high = row_a + 1.0 + degens[0].l + 0.28
    for k in range(len(degens) - 1):
        height = high if k % 2 == 0 else chain_y
        sheet.box("m1", degen_x + k * step + 0.02, height - 0.15, degen_x + (k + 1) * step + degens[0].w - 0.02, height + 0.15)
    chain_end = degen_x + (len(degens) - 1) * step + degens[0].w / 2
    source_y = (mos.bottom + mos.top) / 2
    mos.tap(mos.sources, source_y)
    sheet.wire("m2", mos.strips[0], source_y, chain_start, source_y)
    sheet.via(chain_start, chain_y)
    sheet.wire("m2", chain_start, chain_y, chain_start, source_y)
    to_ground(chain_end, chain_y)
    sheet.via(chain_end, chain_y)
    sheet.box("m2", chain_end - 0.155, chain_y - 0.4, chain_end + 0.155, chain_y + 0.155)
    ties.append(chain_end + 1.5)
    reference_top = bar + 0.75
    sheet.wire("m2", mos.strips[1], reference_top, mos.strips[1] + 1.2, reference_top)
    sheet.via(mos.strips[1] + 1.2, reference_top, "m2", "m3")
    sheet.wire("m3", mos.strips[1] + 1.2, reference_top, mos.strips[1] + 1.2, sinkgate_y)
    sheet.via(mos.strips[1] + 1.2, sinkgate_y, "m2", "m3")
    reach = mos.strips[1] + 1.2

    # gate lines to both sides' sinks and loads
    for name, y in (("sinkgate", sinkgate_y), ("loadgate", loadgate_y)):
        left, right = found[-1][name][0], found[1][name][0]
        sheet.wire("m2", left, y, max(right, reach), y)
        for side in (-1, 1):
            x, low = found[side][name]
            sheet.via(x, low, "m2", "m3")
            sheet.wire("m3", x, low, x, y)
            sheet.via(x, y, "m2", "m3")
    # substrate ties along the rail, clear of the vias on it
    end = max(ties) + 0.5
    sheet.wire("m2", found["reach"], ground_y, end, ground_y, 1.0)
    for x in ties:
        ptap(sheet, x, ground_y)
    x = -found["reach"] + 0.5
    while x < end:
        if all(abs(x - other) > 1.5 for other in found["rail"] + ties):
            ptap(sheet, x, ground_y)
        x += 8.0
    return {"supply": mirror_middle, "nbh": nbh_y}


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    kit_npn(layout)
    sheet = Block(layout, "frontend")
    squarer = netlist("squarer")
    core = squarer_array(sheet, squarer)
    paths = {side: input_path(sheet, squarer, core, side) for side in (-1, 1)}
    bias = netlist("bias")
    bottom = sinks(sheet, squarer, bias, core, paths)
    middle = loads(sheet, squarer, core, paths)
    levelshift = netlist("levelshift")
    shift = level_shift(sheet, levelshift, core, middle["supply"])
    mirrors = replica(sheet, levelshift, shift)

    # risers past the array: ground and supply up to the level shift, nbh up to the replica sink
    ground_y = bottom["ground"]
    sheet.via(GROUND_X, ground_y, "m2", "m4")
    sheet.via(GROUND_X, shift["ground"], "m2", "m4")
    sheet.wire("m4", GROUND_X, ground_y, GROUND_X, shift["ground"], 0.6)
    sheet.via(SUPPLY_X, middle["supply"], "m2", "m4")
    sheet.wire("m4", SUPPLY_X, middle["supply"], SUPPLY_X, mirrors["supply"], 0.6)
    sheet.via(NBH_X, bottom["nbh"][1], "m2", "m5")
    sheet.wire("m5", NBH_X, bottom["nbh"][1], NBH_X, mirrors["nbh"], 0.6)

    # pins
    pins = {"inp": ("topmetal1", paths[-1]["pin"]), "inn": ("topmetal1", paths[1]["pin"]),
            "outp": ("m3", shift[-1]["out"]), "outn": ("m3", shift[1]["out"]), "vdd": ("m3", shift[-1]["vdd"]),
            "vcc": ("m2", (0, middle["supply"])), "gnd": ("m2", bottom["gnd"]), "ibias": ("m2", bottom["ibias"]),
            "ipre": ("m2", bottom["ipre"])}
    for name, (layer, (x, y)) in pins.items():
        sheet.label(name, layer, x, y)

    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/frontend.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))

    # The extraction holds capacitance only, so the quad base wiring is estimated here for the skew bench.
    wiring = max(paths[side]["wiring"][0] for side in (-1, 1))
    delay = paths[-1]["wiring"][1]
    lines = [f"quad_base_ohm = {wiring:.3f}", f"delay_ohm = {delay:.2f}"]
    out.with_suffix(".wiring").write_text("\n".join(lines) + "\n")
    print(f"quad base wiring, estimate: {wiring:.2f} ohm against the {delay:.1f} ohm matching resistor")


if __name__ == "__main__":
    main()
