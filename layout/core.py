import os

import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
VIA3 = ly.layer(49, 0)
NWELL = ly.layer(31, 0)
METAL = {1: ly.layer(8, 0), 2: ly.layer(10, 0), 3: ly.layer(30, 0), 4: ly.layer(50, 0), 5: ly.layer(67, 0)}
PIN = {1: ly.layer(8, 2), 2: ly.layer(10, 2), 3: ly.layer(30, 2), 4: ly.layer(50, 2)}
TEXT = {1: ly.layer(8, 25), 2: ly.layer(10, 25), 3: ly.layer(30, 25), 4: ly.layer(50, 25)}
METAL_NAME = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}

TRACK_PITCH = 0.8
SPINE_PITCH = 1.2
SUPPLIES = ("vdd", "vss")


# primitives

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, name, x, y, **params):
    pcell = ly.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    return pcell


def via(cell, x, y, bottom, top, columns=1, rows=2):
    place(cell, "via_stack", x, y, b_layer=METAL_NAME[bottom], t_layer=METAL_NAME[top],
          vn_columns=columns, vn_rows=rows)
    # the stack's inner pads alone are under the minimum metal area
    for level in range(bottom + 1, top):
        if rows >= columns:
            box(cell, METAL[level], x - 0.1, y - 0.4, x + 0.1, y + 0.4)
        else:
            box(cell, METAL[level], x - 0.4, y - 0.1, x + 0.4, y + 0.1)


def port(cell, name, level, x1, y1, x2, y2):
    box(cell, PIN[level], x1, y1, x2, y2)
    cell.shapes(TEXT[level]).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# devices; each returns its pins as (net, x, y) on Metal3, the next free x and its top

def mos(cell, x, y, kind, w, l, ng, drain, gate, source):
    pitch = l + 0.38
    height = w / ng
    # the PCell draws no contacts on a finger off the 10 nm grid
    assert abs(height * 100 - round(height * 100)) < 1e-6, (w, ng)
    place(cell, kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]
    gate_pin = strips[-1] + 0.6

    # gate strap above the fingers
    left = min(gates[0] - 0.15, x + 0.34)
    right = max(gates[-1] + 0.15, gates[-1] + l / 2)
    box(cell, POLY, left, y + height + 0.10, right, y + height + 0.54)
    for xg in gates:
        box(cell, CONT, xg - 0.08, y + height + 0.25, xg + 0.08, y + height + 0.41)
    box(cell, METAL[1], gates[0] - 0.13, y + height + 0.20, gate_pin + 0.105, y + height + 0.46)
    via(cell, gate_pin, y + height + 0.33, 1, 3)

    # sources joined below
    for xs in strips[0::2]:
        box(cell, METAL[1], xs - 0.08, y - 0.62, xs + 0.08, y)
    box(cell, METAL[1], strips[0] - 0.08, y - 0.62, strips[0::2][-1] + 0.08, y - 0.36)
    via(cell, strips[0], y - 0.49, 1, 3)

    # drains joined on Metal2 across the fingers
    drains = strips[1::2]
    box(cell, METAL[2], drains[0] - 0.15, y + height / 2 - 0.35, drains[-1] + 0.15, y + height / 2 + 0.35)
    via(cell, drains[0], y + height / 2, 1, 3)
    for xd in drains[1:]:
        via(cell, xd, y + height / 2, 1, 2)

    pins = [(source, strips[0], y - 0.49), (drain, drains[0], y + height / 2), (gate, gate_pin, y + height + 0.33)]
    return pins, gate_pin + 0.75, y + height + 0.68


def rppd(cell, x, y, l, bottom, top):
    place(cell, "rppd", x, y, w="1u", l=f"{l}u", b="0")
    via(cell, x + 0.25, y - 0.48, 1, 3)
    via(cell, x + 0.75, y + l + 0.48, 1, 3)
    pins = [(bottom, x + 0.25, y - 0.48), (top, x + 0.75, y + l + 0.48)]
    return pins, x + 2.2, y + l + 0.83


def tap(cell, x, y, kind, net):
    place(cell, kind, x, y, w="1u", l="1u")
    via(cell, x + 0.5, y + 0.5, 1, 3)
    return [(net, x + 0.5, y + 0.5)], x + 2.0, y + 1.35


# rows and wiring

def row(cell, x, y, devices):
    pins, top = [], y
    for make, *args in devices:
        new_pins, x, device_top = make(cell, x, y, *args)
        pins += new_pins
        top = max(top, device_top)
    return pins, x, top


def track_width(net):
    return 0.6 if net in SUPPLIES else 0.2


def channel(cell, pins, order, bottom):
    assert {net for net, _, _ in pins} == set(order), sorted({net for net, _, _ in pins} ^ set(order))
    tracks, y = {}, bottom
    for net in order:
        y += track_width(net) / 2
        tracks[net] = y
        y += track_width(net) / 2 + TRACK_PITCH - 0.2
    for net, x, y_pin in pins:
        width = 0.3 if net in SUPPLIES else 0.2
        box(cell, METAL[3], x - width / 2, y_pin, x + width / 2, tracks[net] + 0.15)
        box(cell, VIA3, x - 0.095, tracks[net] - 0.095, x + 0.095, tracks[net] + 0.095)
    return tracks, y


# rows from the bottom, each with one Metal4 track a net in the channel above it; every pin rises
# to its track on Metal3. Each net's tracks are kept as (y, lowest pin x, highest pin x).
def stack(cell, x, rows, orders, nets, wells=()):
    right, y = x, 0.0
    for index, devices in enumerate(rows):
        y += 1.2
        pins, row_right, top = row(cell, x, y, devices)
        if index in wells:
            box(cell, NWELL, x - 0.5, y - 1.0, row_right - 0.3, top + 0.2)
        tracks, y = channel(cell, pins, orders[index], top + 0.4)
        for net, y_track in tracks.items():
            xs = [pin_x for name, pin_x, _ in pins if name == net]
            nets.setdefault(net, []).append((y_track, min(xs), max(xs)))
        right = max(right, row_right)
    return right


# a net on several rows is joined on a Metal5 spine at the stack side nearest its pins;
# sides are (x, direction), and each side's spines are stepped outwards from its x.
# Supplies take the outermost spines, so that their tracks from the far stack cross no other.
def spines(cell, nets, sides):
    count, spine_x = [0] * len(sides), {}
    for net in sorted(nets, key=lambda name: name in SUPPLIES):
        spans = nets[net]
        if len(spans) < 2:
            continue
        centre = sum(low + high for _, low, high in spans) / (2 * len(spans))
        side = min(range(len(sides)), key=lambda index: abs(sides[index][0] - centre))
        count[side] += 1
        spine_x[net] = sides[side][0] + sides[side][1] * SPINE_PITCH * count[side]
    tracks = []
    for net, spans in nets.items():
        half = track_width(net) / 2
        for y_track, low, high in spans:
            x1, x2 = low - 0.3, high + 0.3
            if net in spine_x:
                x1, x2 = min(x1, spine_x[net] - 0.45), max(x2, spine_x[net] + 0.45)
                via(cell, spine_x[net], y_track, 4, 5, columns=2, rows=1)
            box(cell, METAL[4], x1, y_track - half, x2, y_track + half)
            tracks.append((net, x1, x2, y_track - half, y_track + half))
        if net in spine_x:
            ys = [y_track for y_track, _, _ in spans]
            box(cell, METAL[5], spine_x[net] - half, min(ys) - 0.4, spine_x[net] + half, max(ys) + 0.4)

    # tracks of two stacks can meet where they run out to a spine; a narrow gap
    # between two tracks of one net is filled
    for index, (net, x1, x2, y1, y2) in enumerate(tracks):
        for other, u1, u2, v1, v2 in tracks[index + 1:]:
            if x1 < u2 + 0.25 and u1 < x2 + 0.25 and y1 < v2 + 0.25 and v1 < y2 + 0.25:
                if net != other:
                    raise ValueError(f"tracks of {net} and {other} meet near ({max(x1, u1):.2f}, {y1:.2f})")
                box(cell, METAL[4], max(x1, u1), min(y2, v2), min(x2, u2), max(y1, v1))
    return spine_x


def comparator():
    cell = ly.create_cell("comparator")
    n, p = "nmos", "pmos"
    ptap, ntap = (tap, "ptap1", "vss"), (tap, "ntap1", "vdd")

    # input pair and first limiter, ABBA over two rows with dummies at the ends
    xm1 = (mos, n, 4, 0.5, 2, "a1n", "inp", "tail1")
    xm2 = (mos, n, 4, 0.5, 2, "a1p", "inn", "tail1")
    dummy1 = (mos, n, 2, 0.5, 1, "vss", "vss", "vss")
    xm4 = (mos, n, 2, 0.4, 1, "a2n", "a1p", "tail2")
    xm5 = (mos, n, 2, 0.4, 1, "a2p", "a1n", "tail2")
    dummy2 = (mos, n, 2, 0.4, 1, "vss", "vss", "vss")

    # loads cut in series halves and interleaved ABBA; each half is shorter by one head,
    # so the pair adds up to the whole resistor
    preamp_half, limiter_half = 6.465, 4.565

    gain_rows = [
        [ptap, (mos, n, 20, 0.5, 10, "tail1", "ibias", "vss"), (mos, n, 28, 0.5, 14, "tail2", "ibias", "vss"),
         (mos, n, 2, 0.5, 1, "ibias", "ibias", "vss"), ptap],
        [ptap, dummy1, xm1, xm2, xm2, xm1, dummy1, ptap, dummy2, xm4, xm5, xm5, xm4, dummy2, ptap],
        [ptap, dummy1, xm2, xm1, xm1, xm2, dummy1, ptap, dummy2, xm5, xm4, xm4, xm5, dummy2, ptap],
        [(rppd, preamp_half, "r1m", "vdd"), (rppd, preamp_half, "r2m", "vdd"), (rppd, preamp_half, "r2m", "a1p"),
         (rppd, preamp_half, "r1m", "a1n"), (rppd, limiter_half, "r3m", "vdd"), (rppd, limiter_half, "r4m", "vdd"),
         (rppd, limiter_half, "r4m", "a2p"), (rppd, limiter_half, "r3m", "a2n")],
    ]
    # track orders; nets of one phase are neighbours, and a tail or supply separates the phases,
    # so that the coupling between neighbouring tracks adds no Miller capacitance
    gain_orders = [
        ["tail1", "tail2", "ibias", "vss"],
        ["inp", "inn", "tail1", "a1p", "a2p", "vss", "a2n", "a1n", "tail2"],
        ["inp", "inn", "tail1", "a1p", "a2p", "vss", "a2n", "a1n", "tail2"],
        ["r2m", "r4m", "a1p", "a2p", "vdd", "a2n", "a1n", "r3m", "r1m"],
    ]

    # second limiter with its pmos mirrors, and the drivers
    output_rows = [
        [ptap, (mos, n, 18, 0.5, 9, "tail3p", "ibias", "vss"), (mos, n, 18, 0.5, 9, "tail3n", "ibias", "vss"), ptap],
        [ptap, (mos, n, 6, 0.3, 3, "d3p", "a2p", "tail3p"), (mos, n, 6, 0.3, 3, "o3p", "a2n", "tail3p"),
         (mos, n, 6, 0.3, 3, "o3n", "a2p", "tail3n"), (mos, n, 6, 0.3, 3, "d3n", "a2n", "tail3n"), ptap,
         (mos, n, 1, 0.13, 1, "i4p", "o3p", "vss"), (mos, n, 3, 0.13, 2, "out", "i4p", "vss"),
         (mos, n, 1, 0.13, 1, "i4n", "o3n", "vss"), (mos, n, 3, 0.13, 2, "outb", "i4n", "vss"), ptap],
        [ntap, (mos, p, 12, 0.3, 6, "d3p", "d3p", "vdd"), (mos, p, 12, 0.3, 6, "o3p", "d3p", "vdd"), ntap,
         (mos, p, 12, 0.3, 6, "o3n", "d3n", "vdd"), (mos, p, 12, 0.3, 6, "d3n", "d3n", "vdd"), ntap,
         (mos, p, 2, 0.13, 1, "i4p", "o3p", "vdd"), (mos, p, 6, 0.13, 2, "out", "i4p", "vdd"),
         (mos, p, 2, 0.13, 1, "i4n", "o3n", "vdd"), (mos, p, 6, 0.13, 2, "outb", "i4n", "vdd"), ntap],
    ]
    output_orders = [
        ["tail3p", "tail3n", "ibias", "vss"],
        ["a2p", "o3p", "d3n", "i4n", "out", "tail3p", "vss", "tail3n", "outb", "i4p", "d3p", "o3n", "a2n"],
        ["o3p", "d3n", "i4n", "out", "vdd", "outb", "i4p", "d3p", "o3n"],
    ]

    nets = {}
    gain_right = stack(cell, 0.0, gain_rows, gain_orders, nets)
    output_left = gain_right + 15.6
    output_right = stack(cell, output_left, output_rows, output_orders, nets, wells=[2])
    spine_x = spines(cell, nets, [(-0.6, -1), (gain_right, 1), (output_left, -1), (output_right, 1)])
    # the gap between the stacks must hold the spines of both sides
    middle = sorted(x for x in spine_x.values() if gain_right < x < output_left)
    assert all(right - left > SPINE_PITCH - 0.01 for left, right in zip(middle, middle[1:])), middle

    # ports at the left end of each port net's lowest track
    for name in ["inp", "inn", "out", "outb", "vdd", "vss", "ibias"]:
        y_track, low, _ = min(nets[name])
        half = track_width(name) / 2
        port(cell, name, 4, low - 0.3, y_track - half, low + 0.3, y_track + half)
    return cell


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    for draw in [comparator]:
        top = draw()
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(top.cell_index())
        ly.write(f"build/gds/{top.name}.gds", options)
        print(f"build/gds/{top.name}.gds", top.dbbox())
