import sys
from pathlib import Path

from sheet import TRACK, Mos, Sheet, db, ntap, ptap, um

# preamp sizes: (w, l, fingers) in um, fingers of 4 um in the current sources
UNIT = (4, 0.5)
REFERENCE = 8
TAIL = 32
BITS = [1, 2, 4, 8]
PAIR = (32, 0.2, 8)
DEGENERATION = (2, 1.9)
LOAD = (2, 36, 2)
FILTER = (5, 5)
SWITCHES = [(0.5, 0.13), (0.5, 0.13), (1, 0.13), (2, 0.13)]
PEDESTAL = 6
PEDESTAL_SWITCH = (1.5, 0.13)

# strongarm sizes: (w, l, fingers), pairs in single fingers abba
CLOCK_N = (2, 0.13, 1)
CLOCK_P = (1, 0.13, 1)
LATCH_TAIL = (16, 0.13, 4)
LATCH_INPUT = (12, 0.35, 3)
CROSS_P = (4, 0.2, 2)
CROSS_N = (2, 0.2, 2)
RESET = (0.5, 0.13, 1)

# sr latch, set half from the axis outward: (kind, w, l, drain, gate, source); the reset half is its mirror
LATCH_HALF = [
    ("nmos", 0.5, 0.13, "qb", "set", "gnd"),
    ("nmos", 0.3, 0.3, "qb", "q", "gnd"),
    ("nmos", 0.3, 0.13, "set", "sb", "gnd"),
    ("nmos", 1, 0.35, "sb", "s", "gnd"),
    ("pmos", 0.6, 0.13, "qb", "q", "vdd"),
    ("pmos", 1, 0.13, "qb", "rb", "vdd"),
    ("pmos", 0.6, 0.13, "set", "sb", "vdd"),
    ("pmos", 0.3, 0.13, "sb", "s", "vdd"),
]
LATCH_MIRROR = {"s": "r", "sb": "rb", "set": "reset", "q": "qb"}
LATCH_MIRROR |= {value: key for key, value in LATCH_MIRROR.items()}


def preamp(layout):
    sheet = Sheet(layout, "preamp")
    unit_w, unit_l = UNIT
    pitch = unit_l + 0.38

    def span(fingers):
        return fingers * pitch + 0.30

    # threshold row from the axis outward: (gate net, fingers, switch, side of the live source).
    # The pedestal is live on the left, into outp, and its off copy sits in the mirror place.
    row = [(f"code{bit}", fingers, switch, 1) for bit, (fingers, switch) in enumerate(zip(BITS, SWITCHES))]
    row.append(("pedestal", PEDESTAL, PEDESTAL_SWITCH, -1))

    # heights of the rows and tracks
    ground = 0.0
    controls = {net: 0.9 + k * 0.65 for k, (net, *_) in enumerate(row)}
    switch_top, out_low, drain_track = 6.2, 6.8, 7.45
    bits_bottom = 8.1
    bits_supply = bits_bottom + unit_w / 2
    tail_bottom = bits_bottom + unit_w + 1.3
    tail_supply, ref_track = tail_bottom + 1.2, tail_bottom + 2.8
    tail_track = tail_bottom + unit_w + 0.6
    degeneration_y = tail_track + 0.8
    source_tracks = [degeneration_y + 2.8, degeneration_y + 3.45]
    pair_bottom = degeneration_y + 4.1
    pair_finger = PAIR[0] / PAIR[2]
    # outputs over the pair, so that both cross the same strips
    out_tracks = {1: pair_bottom + 0.3 * pair_finger, -1: pair_bottom + 0.7 * pair_finger}
    pair_top = pair_bottom + pair_finger
    input_tracks = {"inp": pair_top + 1.0, "inn": pair_top + 1.65}

    # current sources and their dummies, one row each side of a well tie
    x = 0.6 + 0.5
    sources = {}
    for net, fingers, _, live in row:
        for side in (1, -1):
            device = Mos(sheet, "pmos", fingers * unit_w, unit_l, fingers, x, bits_bottom, side)
            bar = device.gate()
            device.tap(device.sources, bits_supply)
            device.drop(device.drains, drain_track)
            sheet.wire("m2", device.strips[0], drain_track, device.strips[-1], drain_track)
            if side == live:
                sheet.via(device.gates[0], bar)
            else:
                # dummy gates tied to their sources, off
                strip = device.strips[0]
                sheet.box("m1", strip - 0.08, device.top, strip + 0.08, bar + 0.13)
                sheet.box("m1", min(strip, device.gates[0]), bar - 0.13, max(strip, device.gates[0]), bar + 0.13)
            sources[net, side] = device
        x += span(fingers) + 0.8
    row_end = x - 0.8 + 0.6 + 0.5
    ntap(sheet, 0, bits_supply)
    for side in (1, -1):
        ntap(sheet, side * row_end, bits_supply)
    sheet.wire("m2", -row_end, bits_supply, row_end, bits_supply, 0.6)

    # tail halves around the reference, well ties between them
    reference = Mos(sheet, "pmos", REFERENCE * unit_w, unit_l, REFERENCE, -span(REFERENCE) / 2, tail_bottom)
    reference.gate(below=True)
    reference.tap(reference.sources, tail_supply)
    reference.tap(reference.drains, ref_track)
    sheet.wire("m2", reference.strips[1], ref_track, reference.strips[-2], ref_track)
    for gate in reference.gates:
        sheet.via(gate, tail_bottom - 0.35)
    sheet.via(0, ref_track, "m2", "m3")
    sheet.wire("m3", 0, ref_track, 0, tail_bottom - 0.65)
    sheet.via(0, tail_bottom - 0.65, "m2", "m3")
    inner_tap = span(REFERENCE) / 2 + 0.6 + 0.5
    tail_start = inner_tap + 0.5 + 0.6
    tail_end = tail_start + span(TAIL // 2)
    for side in (1, -1):
        ntap(sheet, side * inner_tap, tail_supply)
        ntap(sheet, side * (tail_end + 1.1), tail_supply)
        half = Mos(sheet, "pmos", TAIL // 2 * unit_w, unit_l, TAIL // 2, tail_start, tail_bottom, side)
        half.gate(below=True)
        for gate in half.gates[::2]:
            sheet.via(gate, tail_bottom - 0.35)
        half.tap(half.sources, tail_supply)
        half.drop(half.drains, tail_track)
    well_edge = max(tail_end + 1.1, row_end) + 0.75
    column = well_edge + 1.4
    load_x = column + 1.0
    sheet.wire("m2", -(tail_end + 1.1), tail_supply, tail_end + 1.1, tail_supply, 0.6)
    sheet.wire("m2", -tail_end, tail_track, tail_end, tail_track)
    sheet.box("m2", -row_end - 0.3, bits_bottom + unit_w + 0.2, row_end + 0.3, tail_bottom - 0.2)
    for side in (1, -1):
        sheet.wire("m2", side * row_end, bits_supply, side * (tail_end + 1.1), bits_supply, 0.6)
        sheet.via(side * (tail_end + 1.1), bits_supply, "m2", "m3")
        sheet.via(side * (tail_end + 1.1), tail_supply, "m2", "m3")
        sheet.wire("m3", side * (tail_end + 1.1), bits_supply, side * (tail_end + 1.1), tail_supply)
    sheet.box("nwell", -well_edge, bits_bottom - 0.31, well_edge, tail_bottom + unit_w + 0.31)

    # switches under their sources, gates to the code and pedestal bus below
    for net, _, (width, length), _ in row:
        for side in (1, -1):
            # drain strip under a source strip, clear of the source's drain vias
            source = sources[net, side]
            start = source.left if side > 0 else -source.right
            switch = Mos(sheet, "nmos", width, length, 1, start, switch_top - width, side)
            bar = switch.gate(below=True)
            switch.drop([0], drain_track)
            switch.drop([1], out_low)
            gate = switch.gates[0]
            sheet.box("m1", gate - 0.08, bar, gate + 0.08, controls[net])
            sheet.via(gate, controls[net])
    for y in controls.values():
        sheet.wire("m2", -load_x, y, load_x, y)
    for side in (1, -1):
        inner = sources["code0", side]
        sheet.wire("m2", (inner.left + inner.right) / 2, out_low, side * column, out_low)

    # substrate ties along the ground track, short of the loads' ground ends
    extent = load_x + LOAD[2] * (LOAD[0] + 1.0)
    sheet.wire("m2", -extent, ground, extent, ground, 0.6)
    for k in range(-int(load_x / 8), int(load_x / 8) + 1):
        ptap(sheet, 8 * k, ground)

    # degeneration resistors, tail at the inner end
    width, length, fingers = PAIR
    quarter = fingers // 2
    pair_span = quarter * (length + 0.38) + 0.30
    dummy_span = length + 0.38 + 0.30
    dummy_start = 0.3 + 2 * pair_span + 1.2
    tail_column = dummy_start + dummy_span + 0.6 + 0.5
    width, length = DEGENERATION
    outer = 10.7
    for side, track in ((1, source_tracks[1]), (-1, source_tracks[0])):
        sheet.pcell("rppd", {"w": um(width), "l": um(length)}, outer, degeneration_y, side, rotate=90)
        inner_end = side * (outer - length - 0.28)
        outer_end = side * (outer + 0.28)
        sheet.via(inner_end, degeneration_y + width / 2, "m1", "m3")
        sheet.wire("m3", inner_end, degeneration_y + width / 2, side * tail_column, degeneration_y + width / 2)
        sheet.box("m1", outer_end - 0.15, degeneration_y + width - 0.02, outer_end + 0.15, track)
        sheet.via(outer_end, track)

    # input pair, common centroid: dummy A B B A dummy
    width, length, fingers = PAIR
    sources = {"a": [], "b": []}
    for side in (1, -1):
        for name, start in (("b", 0.3), ("a", 0.3 + pair_span + 0.6)):
            device = Mos(sheet, "pmos", width / 2, length, quarter, start, pair_bottom, side)
            bar = device.gate()
            middle = device.gates[quarter // 2]
            track = input_tracks["inn" if name == "b" else "inp"]
            sheet.box("m1", middle - 0.08, bar, middle + 0.08, track)
            sheet.via(middle, track)
            source_track = source_tracks[1] if name == "b" else source_tracks[0]
            drain_track = out_tracks[-1] if name == "b" else out_tracks[1]
            device.drop(device.sources, source_track)
            device.tap(device.drains, drain_track)
            sources[name] += [device.strips[0], device.strips[-1]]
        dummy = Mos(sheet, "pmos", pair_finger, length, 1, dummy_start, pair_bottom, side)
        dummy.gate()
        # source, drain and gate in one piece of first metal, tied to the well
        middle = (pair_bottom + pair_top) / 2
        sheet.box("m1", dummy.left + 0.07, pair_top - 0.3, dummy.right - 0.07, pair_top + 0.48)
        sheet.box("m1", side * (dummy_start + 0.07), middle - 0.15, side * tail_column, middle + 0.15)
        sheet.box("m1", side * (dummy_start + 0.07), middle, side * (dummy_start + 0.23), pair_top)
        ntap(sheet, side * tail_column, middle, "m3")
        sheet.wire("m3", side * tail_column, middle, side * tail_column, tail_track)
        sheet.via(side * tail_column, tail_track, "m2", "m3")
    pair_well = tail_column + 0.75
    sheet.box("psd", -(dummy_start + dummy_span + 0.18), pair_bottom - 0.3, dummy_start + dummy_span + 0.18, pair_top + 0.3)
    sheet.box("nwell", -pair_well, pair_bottom - 0.31, pair_well, pair_top + 0.31)
    sheet.wire("m2", -(outer + 0.28), source_tracks[0], max(sources["a"]), source_tracks[0])
    sheet.wire("m2", min(sources["b"]), source_tracks[1], outer + 0.28, source_tracks[1])
    pair_extent = 0.3 + 2 * pair_span + 0.6
    for side, y in out_tracks.items():
        sheet.wire("m2", -side * pair_extent, y, side * column, y)
    for name, y in input_tracks.items():
        sheet.wire("m2", -pair_well, y, pair_well, y)

    # loads in two series pieces, out at the bottom of the inner piece
    width, length, pieces = LOAD
    piece = length / pieces
    load_y = out_low + 0.28
    for side in (1, -1):
        for k in range(pieces):
            sheet.pcell("rppd", {"w": um(width), "l": um(piece)}, load_x + k * (width + 1.0), load_y, side)
        left_end = side * (load_x + 0.02)
        right_end = side * (load_x + (pieces - 1) * (width + 1.0) + width - 0.02)
        sheet.box("m1", left_end, load_y + piece + 0.13, right_end, load_y + piece + 0.43)
        sheet.box("m1", side * column, out_low - 0.15, left_end, out_low + 0.15)
        sheet.via(side * column, out_low, "m1", "m3")
        ground_end = side * (load_x + (pieces - 1) * (width + 1.0) + width / 2)
        sheet.box("m1", ground_end - 0.2, ground, ground_end + 0.2, out_low + 0.15)
        sheet.via(ground_end, ground)
        sheet.wire("m3", side * column, out_low, side * column, out_tracks[side])
        sheet.via(side * column, out_tracks[side], "m2", "m3")

    # kickback filters over the loads, top plate through a stack on the out column
    width, length = FILTER
    filter_x = load_x - 0.3
    filter_y = load_y + piece + 1.6
    stack_y = filter_y + length + 1.25
    for side in (1, -1):
        sheet.pcell("cmim", {"w": um(width), "l": um(length)}, filter_x, filter_y, side)
        sheet.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
                    column, stack_y, side)
        sheet.box("topmetal1", side * (column - 0.82), filter_y + length - 1.0,
                  side * (filter_x + 1.64), stack_y + 0.82)
        sheet.wire("m3", side * column, out_tracks[side], side * column, stack_y)
        tab = side * (filter_x + width / 2)
        sheet.box("m5", tab - 0.5, ground, tab + 0.5, filter_y - 0.3)
        sheet.via(tab, ground, "m2", "m5")

    sheet.middle_top = input_tracks["inn"] + 0.15
    sheet.side_top = stack_y + 0.82
    ports = {"inp": ("m2", pair_well, input_tracks["inp"]), "inn": ("m2", pair_well, input_tracks["inn"]),
             "outp": ("m3", -column, out_tracks[-1]), "outn": ("m3", column, out_tracks[1]),
             "ipre": ("m2", 0, tail_bottom - 0.65), "vdd": ("m2", 0, bits_supply), "gnd": ("m2", 0, ground)}
    ports |= {net: ("m2", 0, y) for net, y in controls.items()}
    for name, (layer, x, y) in ports.items():
        sheet.label(name, layer, x, y)
    return sheet, ports


def pair(sheet, kind, size, y):
    """Devices a and b in single fingers, in the order abba, mirror-symmetric about x = 0."""
    w, l, fingers = size
    # an odd count has no common centroid, so its fingers are halved
    fingers *= 1 + fingers % 2
    order = ("abba" * fingers)[:2 * fingers]
    span = l + 0.38 + 0.30
    placed = []
    for side, names in ((1, order[fingers:]), (-1, order[:fingers][::-1])):
        for j, name in enumerate(names):
            placed.append((name, Mos(sheet, kind, w / fingers, l, 1, 0.3 + j * (span + 0.6), y, side)))
    half = 0.3 + fingers * (span + 0.6) - 0.6
    return placed, half, w / fingers


def strongarm(layout):
    sheet = Sheet(layout, "strongarm")

    # clock buffer: nmos, clockb track, pmos
    finger = CLOCK_N[0] / CLOCK_N[2]
    inverter_n = Mos(sheet, "nmos", CLOCK_N[0], CLOCK_N[1], CLOCK_N[2], -(CLOCK_N[2] * (CLOCK_N[1] + 0.38) + 0.3) / 2, 1.0)
    clock_low = inverter_n.gate(below=True)
    ground_low = 1.0 + finger / 2
    inverter_n.tap(inverter_n.sources, ground_low)
    clockb_low = inverter_n.top + 0.6
    inverter_n.drop(inverter_n.drains, clockb_low)
    finger = CLOCK_P[0] / CLOCK_P[2]
    bottom = clockb_low + 0.7
    # first drain strips of the two buffer devices on one line, so that they share the via
    start = inverter_n.strips[1] - 0.15 - (CLOCK_P[1] + 0.38)
    inverter_p = Mos(sheet, "pmos", CLOCK_P[0], CLOCK_P[1], CLOCK_P[2], start, bottom)
    clock_high = inverter_p.gate()
    supply_low = bottom + finger / 2
    inverter_p.tap(inverter_p.sources, supply_low)
    inverter_p.drop(inverter_p.drains, clockb_low)

    # tail, gate bar facing the buffer's
    finger = LATCH_TAIL[0] / LATCH_TAIL[2]
    bottom = inverter_p.top + 1.3
    tail = Mos(sheet, "pmos", LATCH_TAIL[0], LATCH_TAIL[1], LATCH_TAIL[2], -(LATCH_TAIL[2] * (LATCH_TAIL[1] + 0.38) + 0.3) / 2, bottom)
    clockb_tail = tail.gate(below=True)
    supply_high = bottom + finger / 2
    tail.tap(tail.sources, supply_high)
    tail_track = tail.top + 0.6
    tail.drop(tail.drains, tail_track)
    for device, y in ((inverter_n, clock_low), (inverter_p, clock_high), (tail, clockb_tail)):
        for gate in device.gates[::2]:
            sheet.via(gate, y)
    supply_well = (inverter_p.bottom - 0.31, tail.top + 0.31)

    # input pair in its own well at the tail
    bottom = supply_well[1] + 2.2
    inputs, input_half, finger = pair(sheet, "pmos", LATCH_INPUT, bottom)
    drain_tracks = {"a": bottom + 0.3 * finger, "b": bottom + 0.7 * finger}
    input_tracks = {"a": bottom + finger + 1.0, "b": bottom + finger + 1.65}
    for name, device in inputs:
        bar = device.gate()
        sheet.box("m1", device.gates[0] - 0.08, bar, device.gates[0] + 0.08, input_tracks[name])
        sheet.via(device.gates[0], input_tracks[name])
        device.drop([0], tail_track + 0.65)
        device.tap([1], drain_tracks[name])
    tie = input_half + 0.6 + 0.5
    for side in (1, -1):
        ntap(sheet, side * tie, bottom + finger / 2, "m1")
        sheet.box("m1", side * tie - 0.15, tail_track, side * tie + 0.15, bottom + finger / 2)
        sheet.via(side * tie, tail_track)
        sheet.via(side * tie, tail_track + 0.65)
    sheet.box("nwell", -(tie + 0.75), bottom - 0.31, tie + 0.75, bottom + finger + 0.31)
    sheet.box("psd", -(input_half + 0.18), bottom - 0.3, input_half + 0.18, bottom + finger + 0.3)

    # cross-coupled pmos: sources to the pair drains below, drains to tracks over the row
    source_tracks = {"a": input_tracks["b"] + 1.3, "b": input_tracks["b"] + 1.95}
    bottom = source_tracks["b"] + 0.65
    crossing_p, cross_half, finger = pair(sheet, "pmos", CROSS_P, bottom)
    p_finger = finger
    out_below = {"a": bottom + 0.25 * finger, "b": bottom + 0.75 * finger}
    # the clockb track lies between the two gate tracks, to keep them apart. The order of
    # the a and b tracks here and above the nmos sets the balance of the two outputs: this
    # one keeps the extracted trip point within 0.5 mV of the schematic's, where the other
    # orders moved it by 4 to 8 mV
    gate_tracks = {"a": bottom + finger + 2.3, "b": bottom + finger + 1.0}
    clockb_high = bottom + finger + 1.65
    for name, device in crossing_p:
        bar = device.gate()
        gate = device.gates[0]
        other = gate_tracks["b" if name == "a" else "a"]
        sheet.box("m1", gate - 0.08, bar, gate + 0.08, other)
        sheet.via(gate, other)
        device.drop([0], source_tracks[name])
        device.tap([1], out_below[name])
    p_top = bottom + finger
    p_bottom = bottom

    # cross-coupled nmos and resets, gate bars facing the pmos ones
    bottom = max(gate_tracks.values()) + 0.9
    crossing_n, _, finger = pair(sheet, "nmos", CROSS_N, bottom)
    ground_high = bottom + RESET[0] / 2
    out_above = {"a": bottom + finger + 1.9, "b": bottom + finger + 0.6}
    for name, device in crossing_n:
        bar = device.gate(below=True)
        gate = device.gates[0]
        other = gate_tracks["b" if name == "a" else "a"]
        sheet.box("m1", gate - 0.08, other, gate + 0.08, bar)
        sheet.via(gate, other)
        device.tap([0], ground_high)
        device.drop([1], out_above[name])
    reset_x = cross_half + 0.6
    for side, name in ((-1, "a"), (1, "b")):
        reset = Mos(sheet, "nmos", RESET[0], RESET[1], 1, reset_x, bottom, side)
        bar = reset.gate(below=True)
        sheet.box("m1", reset.gates[0] - 0.08, clockb_high, reset.gates[0] + 0.08, bar)
        sheet.via(reset.gates[0], clockb_high)
        reset.tap([0], ground_high)
        reset.drop([1], out_above[name])
    ground_tie = reset_x + RESET[1] + 0.68 + 0.6 + 0.39
    for side in (1, -1):
        ptap(sheet, side * ground_tie, ground_high)
        ptap(sheet, side * (inverter_n.right + 0.6 + 0.39), ground_low)

    # side columns: pair drains, outputs, supply
    # the output columns start above the drain columns, so they can sit close to the latch
    drain_column = max(input_half, cross_half) + 2.0
    out_column = reset_x + RESET[1] + 0.68 + 0.6
    supply_column = drain_column + 1.0
    for name, side in (("a", -1), ("b", 1)):
        sheet.wire("m3", side * drain_column, drain_tracks[name], side * drain_column, source_tracks[name])
        for y in (drain_tracks[name], source_tracks[name]):
            sheet.via(side * drain_column, y, "m2", "m3")
        sheet.wire("m3", side * out_column, out_below[name], side * out_column, out_above[name])
        for y in (out_below[name], gate_tracks[name], out_above[name]):
            sheet.via(side * out_column, y, "m2", "m3")
        sheet.wire("m3", side * supply_column, supply_low, side * supply_column, p_bottom + finger)
        for y in (supply_low, supply_high):
            sheet.via(side * supply_column, y, "m2", "m3")
    # each track stops short of the other side's column, so that no column crosses the other net
    for tracks, column, inner in ((drain_tracks, drain_column, input_half), (source_tracks, drain_column, cross_half),
                                  (out_below, out_column, cross_half), (gate_tracks, out_column, cross_half),
                                  (out_above, out_column, cross_half)):
        sheet.wire("m2", -column, tracks["a"], inner, tracks["a"])
        sheet.wire("m2", -inner, tracks["b"], column, tracks["b"])

    # pmos well ties on first metal out to the supply columns
    finger = p_finger
    tie = cross_half + 0.6 + 0.5
    for side in (1, -1):
        ntap(sheet, side * tie, p_bottom + finger / 2, "m1")
        sheet.box("m1", side * tie, p_bottom + finger / 2 - 0.15, side * supply_column, p_bottom + finger / 2 + 0.15)
        sheet.via(side * supply_column, p_bottom + finger / 2, "m1", "m3")
    sheet.box("nwell", -(tie + 0.75), p_bottom - 0.31, tie + 0.75, p_top + 0.31)
    sheet.box("psd", -(cross_half + 0.18), p_bottom - 0.3, cross_half + 0.18, p_top + 0.3)

    # buffer and tail well, tied beside the tail
    for side in (1, -1):
        ntap(sheet, side * (tail.right + 1.1), supply_high)
    for y in (supply_low, supply_high):
        sheet.wire("m2", -supply_column, y, supply_column, y, 0.6)
    edge = tail.right + 0.6 + 1.0 + 0.24 + 0.01
    sheet.box("nwell", -edge, supply_well[0], edge, supply_well[1])

    # clock and clockb
    sheet.wire("m2", -1.6, clock_low, inverter_n.right, clock_low)
    sheet.wire("m2", -1.6, clock_high, inverter_p.right, clock_high)
    sheet.wire("m3", -1.6, clock_low, -1.6, clock_high)
    for y in (clock_low, clock_high):
        sheet.via(-1.6, y, "m2", "m3")
    sheet.wire("m2", inverter_n.left, clockb_low, 1.6, clockb_low)
    sheet.wire("m2", tail.left, clockb_tail, 1.6, clockb_tail)
    sheet.wire("m2", -out_column, clockb_high, out_column, clockb_high)
    sheet.wire("m3", 1.6, clockb_low, 1.6, clockb_high)
    for y in (clockb_low, clockb_tail, clockb_high):
        sheet.via(1.6, y, "m2", "m3")

    # tail, inputs and ground
    for y in (tail_track, tail_track + 0.65):
        sheet.wire("m2", -(input_half + 1.1), y, input_half + 1.1, y)
    sheet.wire("m2", -supply_column, input_tracks["a"], input_half, input_tracks["a"])
    sheet.wire("m2", -input_half, input_tracks["b"], supply_column, input_tracks["b"])
    ground_column = supply_column + 1.0
    for y in (ground_low, ground_high):
        sheet.wire("m2", -ground_column, y, ground_column, y, 0.6 if y == ground_low else TRACK)
    for side in (1, -1):
        sheet.wire("m3", side * ground_column, ground_low, side * ground_column, ground_high)
        for y in (ground_low, ground_high):
            sheet.via(side * ground_column, y, "m2", "m3")

    sheet.rails = {"vdd": [supply_low, supply_high], "gnd": [ground_low, ground_high]}
    ports = {"inp": ("m2", -supply_column, input_tracks["a"]), "inn": ("m2", supply_column, input_tracks["b"]),
             "outn": ("m2", -out_column, out_above["a"]), "outp": ("m2", out_column, out_above["b"]),
             "clk": ("m2", -1.0, clock_low), "vdd": ("m3", -supply_column, supply_high),
             "gnd": ("m2", 0, ground_high)}
    for name, (layer, x, y) in ports.items():
        sheet.label(name, layer, x, y)
    return sheet, ports


def srlatch(layout):
    sheet = Sheet(layout, "srlatch")

    # one row, gate bars below, sources and drains to tracks above
    devices, x, well = [], 0.9, None
    for kind, w, l, drain, gate, source in LATCH_HALF:
        if kind == "pmos" and well is None:
            well = x + 0.6
            x += 1.6
        for side in (1, -1):
            rename = (lambda net: net) if side > 0 else (lambda net: LATCH_MIRROR.get(net, net))
            device = Mos(sheet, kind, w, l, 1, x, 0, side)
            devices.append((device, rename(drain), rename(gate), rename(source)))
        x += l + 0.38 + 0.30 + 0.8
    outer = x - 0.8 + 0.6 + 0.5
    height = max(w for kind, w, *_ in LATCH_HALF if kind == "pmos")
    top = max(w for _, w, *_ in LATCH_HALF)

    # a net and its mirror share a track where each stays in its own half, and each net's
    # neighbours are the mirror images of its partner's. set and reset never run beside
    # sb and rb, their own inverter inputs, whose edges kicked them past the rails.
    gate_order = [["sb"], ["q"], ["set", "reset"], ["qb"], ["rb"], [], ["s", "r"]]
    strip_order = [["gnd"], ["q", "qb"], ["set", "reset"], ["vdd"], ["sb", "rb"]]
    gate_y = {net: -0.9 - k * 0.65 for k, nets in enumerate(gate_order) for net in nets}
    strip_y = {net: top + 0.6 + k * 0.65 for k, nets in enumerate(strip_order) for net in nets}
    reach = {}

    def reached(channel, net, x):
        reach.setdefault((channel, net), []).append(x)

    for device, drain, gate, source in devices:
        bar = device.gate(below=True)
        x = device.gates[0]
        sheet.box("m1", x - 0.08, gate_y[gate], x + 0.08, bar)
        sheet.via(x, gate_y[gate])
        reached("gate", gate, x)
        for strip, net in ((0, source), (1, drain)):
            device.drop([strip], strip_y[net])
            reached("strip", net, device.strips[strip])

    # ties: substrate on the axis, wells at the ends
    ptap(sheet, 0, 0.39, "m1")
    sheet.box("m1", -0.15, 0.39, 0.15, strip_y["gnd"])
    sheet.via(0, strip_y["gnd"])
    reached("strip", "gnd", 0)
    for side in (1, -1):
        ntap(sheet, side * outer, height / 2, "m1")
        sheet.box("m1", side * outer - 0.15, height / 2, side * outer + 0.15, strip_y["vdd"])
        sheet.via(side * outer, strip_y["vdd"])
        reached("strip", "vdd", side * outer)
        sheet.box("nwell", side * well, -0.31, side * (outer + 0.75), height + 0.31)

    # third-metal risers for the nets that drive gates; q and qb rise beside the axis,
    # since each drives gates in the other half
    risers = {"qb": 0.5, "q": -0.5}
    for side, names in ((1, ["sb", "set"]), (-1, ["rb", "reset"])):
        for k, net in enumerate(names):
            risers[net] = side * (outer + 1.2 + k * 1.6)
    for net, x in risers.items():
        sheet.wire("m3", x, gate_y[net], x, strip_y[net])
        for channel, y in (("gate", gate_y[net]), ("strip", strip_y[net])):
            sheet.via(x, y, "m2", "m3")
            reached(channel, net, x)
    for (channel, net), xs in reach.items():
        y = (gate_y if channel == "gate" else strip_y)[net]
        sheet.wire("m2", min(xs), y, max(xs), y)

    ports = {"s": ("m2", max(reach["gate", "s"]), gate_y["s"]), "r": ("m2", min(reach["gate", "r"]), gate_y["r"]),
             "q": ("m3", risers["q"], strip_y["q"]), "qb": ("m3", risers["qb"], strip_y["qb"]),
             "vdd": ("m2", 0, strip_y["vdd"]), "gnd": ("m2", 0, strip_y["gnd"])}
    for name, (layer, x, y) in ports.items():
        sheet.label(name, layer, x, y)
    return sheet, ports


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sheet(layout, "comparator")

    # blocks stacked on the axis of symmetry
    amplifier, amplifier_ports = preamp(layout)
    latch, latch_ports = strongarm(layout)
    memory, memory_ports = srlatch(layout)
    # the latch may sink between the filters, as long as its input tracks pass above them
    latch_y = max(amplifier.middle_top - latch.cell.dbbox().bottom, amplifier.side_top - latch_ports["inp"][2]) + 1.0
    memory_y = latch_y + latch.cell.dbbox().top - memory.cell.dbbox().bottom + 1.0
    top.place(amplifier, 0, 0)
    top.place(latch, 0, latch_y)
    top.place(memory, 0, memory_y)

    def at(ports, name, dy):
        layer, x, y = ports[name]
        return x, y + dy

    # preamp outputs up their columns to the latch inputs
    for out, into in (("outp", "inp"), ("outn", "inn")):
        column, low = at(amplifier_ports, out, 0)
        end, high = at(latch_ports, into, latch_y)
        top.wire("m3", column, low, column, high)
        top.via(column, high, "m2", "m3")
        top.wire("m2", column, high, end, high)

    # latch outputs up their columns to the sr inputs
    for out, into in (("outn", "r"), ("outp", "s")):
        column, low = at(latch_ports, out, latch_y)
        end, high = at(memory_ports, into, memory_y)
        top.wire("m3", column, low, column, high)
        top.via(column, high, "m2", "m3")
        top.wire("m2", column, high, end, high)

    # supply and ground spines beside the latches, clear of the output columns
    column, supply_low = at(amplifier_ports, "vdd", 0)
    _, supply_high = at(memory_ports, "vdd", memory_y)
    _, ground_low = at(amplifier_ports, "gnd", 0)
    _, ground_high = at(memory_ports, "gnd", memory_y)
    outer = max(latch.cell.dbbox().right, memory.cell.dbbox().right) + 0.6
    for side in (1, -1):
        for x, low, high, rails in ((outer + 0.7, supply_low, supply_high, latch.rails["vdd"]),
                                    (outer, ground_low, ground_high, latch.rails["gnd"])):
            top.wire("m3", side * x, low, side * x, high)
            for y in [low, high] + [latch_y + rail for rail in rails]:
                top.via(side * x, y, "m2", "m3")
            for y in [low, high] + [latch_y + rail for rail in rails]:
                top.wire("m2", 0, y, side * x, y)

    ports = {"inp": at(amplifier_ports, "inp", 0), "inn": at(amplifier_ports, "inn", 0),
             "clk": at(latch_ports, "clk", latch_y), "ipre": at(amplifier_ports, "ipre", 0),
             "q": at(memory_ports, "q", memory_y), "qb": at(memory_ports, "qb", memory_y),
             "vdd": at(amplifier_ports, "vdd", 0), "gnd": at(amplifier_ports, "gnd", 0)}
    controls = [f"code{bit}" for bit in range(len(BITS))] + ["pedestal"]
    ports |= {net: at(amplifier_ports, net, 0) for net in controls}
    for name, (x, y) in ports.items():
        layer = (amplifier_ports | latch_ports | memory_ports).get(name, amplifier_ports.get(name))[0]
        top.label(name, layer, x, y)

    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main()
