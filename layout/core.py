import os

import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
VIA3 = ly.layer(49, 0)
NWELL = ly.layer(31, 0)
METAL = {1: ly.layer(8, 0), 2: ly.layer(10, 0), 3: ly.layer(30, 0), 4: ly.layer(50, 0), 5: ly.layer(67, 0),
         6: ly.layer(126, 0)}
PIN = {level: ly.layer(number, 2) for level, number in [(1, 8), (2, 10), (3, 30), (4, 50), (5, 67)]}
TEXT = {level: ly.layer(number, 25) for level, number in [(1, 8), (2, 10), (3, 30), (4, 50), (5, 67)]}
METAL_NAME = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}

TRACK_PITCH = 0.8
SPINE_PITCH = 1.2
SUPPLIES = ("vdd", "vss")


# primitives

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(cell, layer, x1, x2, y, width=0.3):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=0.3):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def place(cell, name, x, y, mirror=False, **params):
    pcell = ly.create_cell(name, "SG13_dev", params)
    orientation = pya.DTrans.M0 if mirror else pya.DTrans.R0
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(orientation, x, y)))
    return pcell


def via(cell, x, y, bottom, top, columns=1, rows=2):
    place(cell, "via_stack", x, y, b_layer=METAL_NAME[bottom], t_layer=METAL_NAME[top],
          vn_columns=columns, vn_rows=rows)
    # the stack's inner pads alone are under the minimum metal area
    half_width, half_height = (0.1, 0.4) if rows > columns else (0.25, 0.16)
    for level in range(bottom + 1, top):
        box(cell, METAL[level], x - half_width, y - half_height, x + half_width, y + half_height)


def port(cell, name, level, x, y, width=0.3, height=0.3):
    box(cell, PIN[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    cell.shapes(TEXT[level]).insert(pya.DText(name, pya.DTrans(x, y)))


# comparator devices; each returns its pins as (net, x, y) on Metal3, the next free x and its top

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


# comparator rows and wiring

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
        port(cell, name, 4, low, y_track, 0.6, track_width(name))
    return cell


# dac devices: even diffusion columns go to the far strap, odd columns to the near strap, and the
# gates to a contacted poly bar beyond the near strap; a flipped device is mirrored about its base line
class StrappedMos:

    GATE_EXTENSION = 1.3

    def __init__(self, cell, kind, x, base, flip, width, length, fingers, dummy=False, diode=False):
        self.cell, self.base, self.sign = cell, base, -1 if flip else 1
        self.height = height = width / fingers
        pitch = length + 0.38
        self.columns = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [x + 0.34 + k * pitch for k in range(fingers)]
        self.right = x + fingers * pitch + 0.3
        place(cell, kind, x, base, flip, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))

        # straps
        for k, column in enumerate(self.columns):
            if k % 2 == 0 or dummy:
                self.box(METAL[1], column - 0.08, -0.9, column + 0.08, 0)
            else:
                self.box(METAL[1], column - 0.08, height, column + 0.08, height + (1.7 if diode else 0.9))
        strap = self.columns if dummy else self.columns[::2]
        self.box(METAL[1], strap[0] - 0.08, -0.9, strap[-1] + 0.08, -0.5)
        if not dummy:
            odd = self.columns[1::2]
            self.box(METAL[1], odd[0] - 0.08, height + 0.5, odd[-1] + 0.08, height + 0.9)

        # gate bar, contacted along its length
        for gate in self.gates:
            self.box(POLY, gate, height, gate + length, height + 1.7)
        left = self.gates[0]
        right = self.gates[-1] + length + (0.3 if dummy else self.GATE_EXTENSION)
        self.box(POLY, left, height + 1.3, right, height + 1.7)
        self.box(METAL[1], left, height + 1.3, right, height + 1.7)
        contact = left + 0.15
        while contact <= right - 0.15:
            snapped = round(contact / 0.005) * 0.005
            self.box(CONT, snapped - 0.08, height + 1.42, snapped + 0.08, height + 1.58)
            contact += 1.0
        if dummy:
            self.box(METAL[1], self.columns[-1] - 0.08, -0.9, self.columns[-1] + 0.08, height + 1.7)
        self.gate_right = right

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        box(self.cell, layer, x1, self.y(y1), x2, self.y(y2))

    @property
    def far(self):
        return self.y(-0.7)

    @property
    def near(self):
        return self.y(self.height + 0.7)

    @property
    def gate(self):
        return self.y(self.height + 1.5)

    @property
    def near_x(self):
        return self.columns[1]

    @property
    def gate_x(self):
        return self.gate_right - 0.3


def strapped_row(cell, kind, base, flip, x, devices):
    placed = []
    for width, length, fingers, options in devices:
        device = StrappedMos(cell, kind, x, base, flip, width, length, fingers, **options)
        placed.append(device)
        x = max(device.right, device.gate_right) + 1.5
    return placed


def threshold_dac():
    cell = ly.create_cell("threshold_dac")
    weights = [2 ** k for k in range(6)]

    # tracks on Metal3 are drawn last, from the leftmost to the rightmost point that reaches them
    tracks = {}

    def reach(net, x):
        tracks.setdefault(net, []).append(x)

    def stub(x, y_from, y_to, level, net):
        via(cell, x, y_from, 1, level, rows=1)
        vwire(cell, METAL[level], x, y_from, y_to)
        via(cell, x, y_to, min(level, 3), max(level, 3), rows=1)
        reach(net, x)

    # vertical plan, in um
    rail_vss = (-3.2, -0.5)
    track_gn, track_gpc, track_vss = 3.5, 4.5, 11.5
    track_sink = [5.5 + k for k in range(6)]
    row_n = 13.0
    track_base_p, track_rbp, track_iref, track_gp = 17.0, 18.0, 19.0, 20.0
    track_bit, track_bit_n, track_rbn, track_base_n = 21.0, 22.0, 23.0, 24.0
    # right of the bit columns the tracks of iref, gp and the bits are free again
    track_outp, track_track, track_hold, track_outn = 19.0, 20.0, 21.0, 22.0
    row_p = 27.0
    track_gp_top, track_vdd = 29.0, 30.0
    track_source = [31.0 + k for k in range(6)]
    row_source_p = 40.5
    rail_vdd = (41.0, 43.7)

    # reference diode, 25 units below the vss rail
    reference = strapped_row(cell, "nmos", -3.5, True, 0.0, [(25, 8, 25, {"diode": True})])
    right_reference = reference[-1].gate_right

    # sink units, common centroid by bit with a dummy at each end
    order = [5, 4, 3, 2, 1, 0, 1, 2, 3, 4, 5]
    halves = [weights[k] // 2 if k else 1 for k in order]
    mirror_n = strapped_row(cell, "nmos", 0.0, False, 0.0, [(20, 8, 20, {})])[0]
    array_x = mirror_n.gate_right + 4.0
    dummy_left = StrappedMos(cell, "nmos", array_x, 0.0, False, 1, 8, 1, dummy=True)
    sinks = strapped_row(cell, "nmos", 0.0, False, dummy_left.right + 1.5, [(n, 8, n, {}) for n in halves])
    dummy_right = StrappedMos(cell, "nmos", sinks[-1].gate_right + 1.5, 0.0, False, 1, 8, 1, dummy=True)
    for bit, device in zip(order, sinks):
        stub(device.near_x, device.near, track_sink[bit], 2, f"sink{bit}")
    hwire(cell, METAL[1], sinks[0].gates[0], sinks[-1].gate_right, sinks[0].gate, 0.4)
    stub(sinks[0].gates[0] + 2.0, sinks[0].gate, track_gn, 2, "gn")
    stub(mirror_n.near_x, mirror_n.near, track_gpc, 2, "gpc")

    # gn from the reference diode to the mirror gate and the gn track
    x_gn = mirror_n.gates[0] + 2.0
    hwire(cell, METAL[1], reference[0].gates[0], reference[-1].gate_right, reference[0].gate, 0.4)
    via(cell, x_gn, reference[0].gate, 1, 2, rows=1)
    via(cell, x_gn, mirror_n.gate, 1, 2, rows=1)
    vwire(cell, METAL[2], x_gn, reference[0].gate, track_gn)
    via(cell, x_gn, track_gn, 2, 3, rows=1)
    reach("gn", x_gn)

    # vss rail with substrate taps
    right_n = max(dummy_right.right, right_reference) + 1.0
    box(cell, METAL[1], -2.0, rail_vss[0], right_n, rail_vss[1])
    x = 1.0
    while x < right_n - 1.0:
        place(cell, "ptap1", x, -2.35, w="1u", l="1u")
        x += 20.0
    vwire(cell, METAL[2], -1.0, -1.8, track_vss)
    via(cell, -1.0, -1.8, 1, 2, rows=1)
    via(cell, -1.0, track_vss, 2, 3, rows=1)
    reach("vss", -1.0)
    port(cell, "vss", 1, -1.5, -1.0)

    # cascode reference and the pmos reference branch
    cascode_n, cascode_p = strapped_row(cell, "nmos", row_n, False, 0.0,
                                        [(25, 1, 25, {"diode": True}), (20, 1, 20, {})])
    stub(cascode_n.columns[0], cascode_n.far, track_gn, 4, "gn")
    stub(cascode_n.gate_x, cascode_n.gate, track_iref, 2, "iref")
    stub(cascode_p.columns[0], cascode_p.far, track_gpc, 4, "gpc")
    stub(cascode_p.near_x, cascode_p.near, track_gp, 2, "gp")
    stub(cascode_p.gate_x, cascode_p.gate, track_iref, 2, "iref")

    # per bit: cascode, switch, dump and the code inverter, nmos then pmos
    x = max(cascode_p.gate_right, array_x) + 4.0
    for bit in range(5, -1, -1):
        n = weights[bit]
        cascode, switch, dump, inverter = strapped_row(cell, "nmos", row_n, False, x, [
            (n, 1, n, {}), (0.3 * n, 0.13, n, {}), (0.3 * n, 0.13, n, {}), (0.3, 0.13, 1, {})])
        hwire(cell, METAL[1], cascode.columns[0] - 0.08, dump.columns[-1] + 0.08, cascode.far, 0.4)
        stub(cascode.near_x, cascode.near, track_sink[bit], 4, f"sink{bit}")
        stub(cascode.gate_x, cascode.gate, track_iref, 2, "iref")
        stub(switch.near_x, switch.near, track_base_p, 2, "basep")
        stub(switch.gate_x, switch.gate, track_bit, 2, f"b{bit}")
        stub(dump.near_x, dump.near, track_rbp, 2, "rbp")
        stub(dump.gate_x, dump.gate, track_bit_n, 2, f"b{bit}n")
        stub(inverter.columns[0], inverter.far, track_vss, 4, "vss")
        stub(inverter.near_x, inverter.near, track_bit_n, 2, f"b{bit}n")
        stub(inverter.gate_x, inverter.gate, track_bit, 2, f"b{bit}")

        switch_p, dump_p, inverter_p = strapped_row(cell, "pmos", row_p, True, x, [
            (0.3 * n, 0.13, n, {}), (0.3 * n, 0.13, n, {}), (0.6, 0.13, 1, {})])
        hwire(cell, METAL[1], switch_p.columns[0] - 0.08, dump_p.columns[-1] + 0.08, switch_p.far, 0.4)
        stub(switch_p.columns[0], switch_p.far, track_source[bit], 2, f"source{bit}")
        stub(switch_p.near_x, switch_p.near, track_base_n, 4, "basen")
        stub(switch_p.gate_x, switch_p.gate, track_bit_n, 4, f"b{bit}n")
        stub(dump_p.near_x, dump_p.near, track_rbn, 4, "rbn")
        stub(dump_p.gate_x, dump_p.gate, track_bit, 4, f"b{bit}")
        stub(inverter_p.columns[0], inverter_p.far, track_vdd, 2, "vdd")
        stub(inverter_p.near_x, inverter_p.near, track_bit_n, 4, f"b{bit}n")
        stub(inverter_p.gate_x, inverter_p.gate, track_bit, 4, f"b{bit}")
        x = max(inverter.gate_right, inverter_p.gate_right) + 4.0

    # baseline hold gates, p side then n side; outer sources reach their tracks beside the device,
    # clear of the inner drain's stack
    for base, track_base, out, track_out in [("basep", track_base_p, "outp", track_outp),
                                             ("basen", track_base_n, "outn", track_outn)]:
        x += 1.0
        hold_n = strapped_row(cell, "nmos", row_n, False, x, [(1, 0.13, 1, {})])[0]
        box(cell, METAL[1], x - 0.9, hold_n.y(-0.9), hold_n.columns[0], hold_n.y(-0.5))
        stub(x - 0.8, hold_n.far, track_out, 2, out)
        stub(hold_n.near_x, hold_n.near, track_base, 2, base)
        stub(hold_n.gate_x, hold_n.gate, track_track, 2, "track")

        hold_p = strapped_row(cell, "pmos", row_p, True, x, [(2, 0.13, 4, {})])[0]
        box(cell, METAL[1], x - 0.9, hold_p.y(-0.9), hold_p.columns[0], hold_p.y(-0.5))
        stub(x - 0.8, hold_p.far, track_out, 2, out)
        stub(hold_p.near_x, hold_p.near, track_base, 4, base)
        stub(hold_p.gate_x, hold_p.gate, track_hold, 4, "hold")
        x = max(hold_n.gate_right, hold_p.gate_right) + 4.0
    right_bits = x

    # source units, common centroid by bit, and the pmos reference diode
    mirror_p = strapped_row(cell, "pmos", row_source_p, True, 0.0, [(40, 4, 20, {"diode": True})])[0]
    dummy_left_p = StrappedMos(cell, "pmos", array_x, row_source_p, True, 2, 4, 1, dummy=True)
    sources = strapped_row(cell, "pmos", row_source_p, True, dummy_left_p.right + 1.5,
                           [(2 * n, 4, n, {}) for n in halves])
    dummy_right_p = StrappedMos(cell, "pmos", sources[-1].gate_right + 1.5, row_source_p, True, 2, 4, 1,
                                dummy=True)
    for bit, device in zip(order, sources):
        stub(device.near_x, device.near, track_source[bit], 4, f"source{bit}")
    hwire(cell, METAL[1], sources[0].gates[0], sources[-1].gate_right, sources[0].gate, 0.4)
    stub(sources[0].gates[0] + 2.0, sources[0].gate, track_gp_top, 4, "gp_top")
    stub(mirror_p.gates[0] + 2.0, mirror_p.gate, track_gp_top, 4, "gp_top")
    vwire(cell, METAL[4], 1.0, track_gp, track_gp_top)
    via(cell, 1.0, track_gp, 3, 4, rows=1)
    via(cell, 1.0, track_gp_top, 3, 4, rows=1)
    reach("gp", 1.0)
    reach("gp_top", 1.0)

    # vdd rail with well taps, one well over every pmos
    right_p = max(dummy_right_p.right, right_bits) + 1.0
    box(cell, METAL[1], -2.0, rail_vdd[0], right_p, rail_vdd[1])
    x = 1.0
    while x < right_p - 1.0:
        place(cell, "ntap1", x, 41.9, w="1u", l="1u")
        x += 20.0
    box(cell, NWELL, -2.5, 25.6, right_p + 0.5, 44.5)
    vwire(cell, METAL[2], -1.0, track_vdd, 42.4)
    via(cell, -1.0, 42.4, 1, 2, rows=1)
    via(cell, -1.0, track_vdd, 2, 3, rows=1)
    reach("vdd", -1.0)
    port(cell, "vdd", 1, -1.5, 42.4)

    # r_b, four series segments a side, interdigitated, beside the switches to keep outp and outn short
    x_r = right_p + 5.0
    # four segments with their own heads give the 25 kohm of one 49.25 um resistor; on the 5 nm grid
    segment = 12.105
    bottom, top_end = 14.0, 14.0 + segment
    columns = [x_r + 2.0 * j for j in range(8)]
    pads = {}
    for j, column in enumerate(columns):
        place(cell, "rppd", column, bottom, w="0.5u", l=f"{segment:g}u", b="0")
        reach_out = 1.6 if j % 2 == 0 else 0.6
        box(cell, METAL[1], column + 0.02, bottom - 0.43 - reach_out, column + 0.48, bottom - 0.13)
        box(cell, METAL[1], column + 0.02, top_end + 0.13, column + 0.48, top_end + 0.43 + reach_out)
        pads[j] = (column + 0.25, bottom - 0.28 - reach_out, top_end + 0.28 + reach_out)
    for side in (0, 1):
        chain = [side + 2 * k for k in range(4)]
        for k, (first, second) in enumerate(zip(chain, chain[1:])):
            y = pads[first][2 if k % 2 == 0 else 1]
            via(cell, pads[first][0], y, 1, 2, rows=1)
            via(cell, pads[second][0], y, 1, 2, rows=1)
            hwire(cell, METAL[2], pads[first][0], pads[second][0], y)
    ends = [(0, track_base_p, "basep"), (6, track_rbp, "rbp"), (1, track_base_n, "basen"), (7, track_rbn, "rbn")]
    for j, track, net in ends:
        x, y = pads[j][0], pads[j][1]
        via(cell, x, y, 1, 4, rows=1)
        vwire(cell, METAL[4], x, y, track)
        via(cell, x, track, 3, 4, rows=1)
        reach(net, x)

    # coupling capacitors, top plates to outp and outn
    x_c = columns[-1] + 10.0
    for offset, track, net, pin in [(0.0, track_outp, "outp", "inp"), (44.0, track_outn, "outn", "inn")]:
        left = x_c + offset
        place(cell, "cmim", left, 14.0, w="34u", l="34u")
        via(cell, left - 4.0, track, 3, 6, rows=1)
        box(cell, METAL[6], left - 4.82, track - 0.82, left + 1.0, track + 0.82)
        reach(net, left - 4.0)
        port(cell, pin, 5, left + 17.0, 13.65)

    # tracks
    heights = {"gn": track_gn, "gpc": track_gpc, "vss": track_vss, "outp": track_outp, "rbp": track_rbp,
               "iref": track_iref, "gp": track_gp, "rbn": track_rbn, "outn": track_outn,
               "basep": track_base_p, "basen": track_base_n, "track": track_track, "hold": track_hold,
               "gp_top": track_gp_top, "vdd": track_vdd}
    for bit in range(6):
        heights[f"sink{bit}"] = track_sink[bit]
        heights[f"source{bit}"] = track_source[bit]
        heights[f"b{bit}"] = track_bit
        heights[f"b{bit}n"] = track_bit_n
    for net, points in tracks.items():
        hwire(cell, METAL[3], min(points) - 0.2, max(points) + 0.2, heights[net], 0.4)
    for net in ["outp", "outn", "rbp", "rbn", "iref", "track", "hold"]:
        port(cell, net, 3, min(tracks[net]), heights[net])
    for bit in range(6):
        port(cell, f"b{bit}", 3, min(tracks[f"b{bit}"]), track_bit)
    return cell


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    for draw in [comparator, threshold_dac]:
        top = draw()
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(top.cell_index())
        ly.write(f"build/gds/{top.name}.gds", options)
        print(f"build/gds/{top.name}.gds", top.dbbox())
