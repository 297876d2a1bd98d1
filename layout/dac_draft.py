import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("threshold_dac")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2, 25), "Metal3": (30, 2, 25), "Metal5": (67, 2, 25)}
WIRE = 0.3
variants = {}


# primitives

def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hwire(layer, x1, x2, y, width=WIRE):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def place(name, params, x, y, mirror=False):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, um(x), um(y))
    top.insert(pya.CellInstArray(variants[key].cell_index(), trans))


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(bottom, upper, x, y):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1,
                        "vt1_columns": 1, "vt1_rows": 1}, x, y)

    # the stack's own pads on the layers between are under the minimum area
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(upper)]:
        rect(layer, x - 0.25, y - 0.16, x + 0.25, y + 0.16)


def label(layer, x, y, name, size=0.3):
    layer_number, pin, text = PINS[layer]
    half = size / 2
    top.shapes(layout.layer(layer_number, pin)).insert(
        pya.Box(um(x - half), um(y - half), um(x + half), um(y + half)))
    top.shapes(layout.layer(layer_number, text)).insert(pya.Text(name, um(x), um(y)))


# tracks are drawn last, from the leftmost to the rightmost point that reaches them
tracks = {}


def reach(track, x):
    tracks.setdefault(track, []).append(x)


def stub(x, y_from, y_to, layer, track=None):
    via("Metal1", layer, x, y_from)
    vwire(layer, x, y_from, y_to)
    if layer == "Metal2":
        via("Metal2", "Metal3", x, y_to)
    else:
        via("Metal3", "Metal4", x, y_to)
    if track:
        reach(track, x)


# a multi-finger device: even diffusion columns go to the far strap, odd columns to the near strap,
# and the gates to a contacted poly bar beyond the near strap; flip mirrors it about its base line
class Mos:

    GATE_EXTENSION = 1.3

    def __init__(self, kind, x, base, flip, width, length, fingers, dummy=False, diode=False):
        self.x, self.base, self.sign = x, base, -1 if flip else 1
        self.height = width / fingers
        pitch = length + 0.38
        self.columns = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        self.gates = [x + 0.34 + i * pitch for i in range(fingers)]
        self.right = x + fingers * pitch + 0.3
        place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, base, flip)
        h = self.height

        # straps
        for i, column in enumerate(self.columns):
            if i % 2 == 0 or dummy:
                self.box("Metal1", column - 0.08, -0.9, column + 0.08, 0)
            else:
                self.box("Metal1", column - 0.08, h, column + 0.08, h + (1.7 if diode else 0.9))
        even = self.columns[::2]
        odd = self.columns[1::2]
        strap = self.columns if dummy else even
        self.box("Metal1", strap[0] - 0.08, -0.9, strap[-1] + 0.08, -0.5)
        if not dummy:
            self.box("Metal1", odd[0] - 0.08, h + 0.5, odd[-1] + 0.08, h + 0.9)

        # gate bar, contacted along its length
        for gate in self.gates:
            self.box("GatPoly", gate, h, gate + length, h + 1.7)
        left = self.gates[0]
        right = self.gates[-1] + length + (0.3 if dummy else self.GATE_EXTENSION)
        self.box("GatPoly", left, h + 1.3, right, h + 1.7)
        self.box("Metal1", left, h + 1.3, right, h + 1.7)
        contact = left + 0.15
        while contact <= right - 0.15:
            snapped = round(contact / 0.005) * 0.005
            self.box("Cont", snapped - 0.08, h + 1.42, snapped + 0.08, h + 1.58)
            contact += 1.0
        if dummy:
            self.box("Metal1", self.columns[-1] - 0.08, -0.9, self.columns[-1] + 0.08, h + 1.7)
        self.gate_right = right

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        rect(layer, x1, self.y(y1), x2, self.y(y2))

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


def row(kind, base, flip, x, devices, gap=1.5):
    placed = []
    for width, length, fingers, options in devices:
        device = Mos(kind, x, base, flip, width, length, fingers, **options)
        placed.append(device)
        x = max(device.right, device.gate_right) + gap
    return placed


# the cell

def threshold_dac(out_path):
    weights = [2 ** k for k in range(6)]

    # vertical plan, in um
    rail_vss = (-3.2, -0.5)
    track_gn, track_gpc, track_vss = 3.5, 4.5, 11.5
    track_sink = [5.5 + k for k in range(6)]
    row_n = 13.0
    track_outp, track_rbp, track_iref, track_gp = 17.0, 18.0, 19.0, 20.0
    track_bit, track_bit_n, track_rbn, track_outn = 21.0, 22.0, 23.0, 24.0
    row_p = 27.0
    track_gp_top, track_vdd = 29.0, 30.0
    track_source = [31.0 + k for k in range(6)]
    row_source_p = 40.5
    rail_vdd = (41.0, 43.7)

    # reference diode, 100 units below the vss rail
    reference = row("nmos", -3.5, True, 0.0, [(25, 8, 25, {"diode": True})] * 4)
    right_reference = reference[-1].gate_right

    # sink units, common centroid by bit with a dummy at each end
    order = [5, 4, 3, 2, 1, 0, 1, 2, 3, 4, 5]
    halves = [weights[k] // 2 if k else 1 for k in order]
    mirror_n = row("nmos", 0.0, False, 0.0, [(20, 8, 20, {})])[0]
    array_x = mirror_n.gate_right + 4.0
    dummy_left = Mos("nmos", array_x, 0.0, False, 1, 8, 1, dummy=True)
    sinks = row("nmos", 0.0, False, dummy_left.right + 1.5, [(n, 8, n, {}) for n in halves])
    dummy_right = Mos("nmos", sinks[-1].gate_right + 1.5, 0.0, False, 1, 8, 1, dummy=True)
    for bit, device in zip(order, sinks):
        stub(device.near_x, device.near, track_sink[bit], "Metal2", f"sink{bit}")
    hwire("Metal1", sinks[0].gates[0], sinks[-1].gate_right, sinks[0].gate, 0.4)
    stub(sinks[0].gates[0] + 2.0, sinks[0].gate, track_gn, "Metal2", "gn")
    stub(mirror_n.near_x, mirror_n.near, track_gpc, "Metal2", "gpc")

    # gn from the reference diode to the mirror gate and the gn track
    x_gn = mirror_n.gates[0] + 2.0
    hwire("Metal1", reference[0].gates[0], reference[-1].gate_right, reference[0].gate, 0.4)
    via("Metal1", "Metal2", x_gn, reference[0].gate)
    via("Metal1", "Metal2", x_gn, mirror_n.gate)
    vwire("Metal2", x_gn, reference[0].gate, track_gn)
    via("Metal2", "Metal3", x_gn, track_gn)
    reach("gn", x_gn)

    # vss rail with substrate taps
    right_n = max(dummy_right.right, right_reference) + 1.0
    rect("Metal1", -2.0, rail_vss[0], right_n, rail_vss[1])
    x = 1.0
    while x < right_n - 1.0:
        place("ptap1", {"w": "1u", "l": "1u"}, x, -2.35)
        x += 20.0
    vwire("Metal2", -1.0, -1.8, track_vss)
    via("Metal1", "Metal2", -1.0, -1.8)
    via("Metal2", "Metal3", -1.0, track_vss)
    reach("vss", -1.0)
    label("Metal1", -1.5, -1.0, "vss")

    # cascode reference and the pmos reference branch
    diodes = row("nmos", row_n, False, 0.0,
                 [(50, 1, 50, {"diode": True}), (50, 1, 50, {"diode": True}), (20, 1, 20, {})])
    for device in diodes[:2]:
        stub(device.columns[0], device.far, track_gn, "Metal4", "gn")
        stub(device.gate_x, device.gate, track_iref, "Metal2", "iref")
    cascode_p = diodes[2]
    stub(cascode_p.columns[0], cascode_p.far, track_gpc, "Metal4", "gpc")
    stub(cascode_p.near_x, cascode_p.near, track_gp, "Metal2", "gp")
    stub(cascode_p.gate_x, cascode_p.gate, track_iref, "Metal2", "iref")

    # per bit: cascode, switch, dump and the code inverter, nmos then pmos
    x = max(cascode_p.gate_right, array_x) + 4.0
    for bit in range(5, -1, -1):
        n = weights[bit]
        cascode, switch, dump, inverter = row("nmos", row_n, False, x, [
            (n, 1, n, {}), (0.3 * n, 0.13, n, {}), (0.3 * n, 0.13, n, {}), (0.3, 0.13, 1, {})])
        rect("Metal1", cascode.columns[0] - 0.08, cascode.far - 0.2, dump.columns[-1] + 0.08, cascode.far + 0.2)
        stub(cascode.near_x, cascode.near, track_sink[bit], "Metal4", f"sink{bit}")
        stub(cascode.gate_x, cascode.gate, track_iref, "Metal2", "iref")
        stub(switch.near_x, switch.near, track_outp, "Metal2", "outp")
        stub(switch.gate_x, switch.gate, track_bit, "Metal2", f"b{bit}")
        stub(dump.near_x, dump.near, track_rbp, "Metal2", "rbp")
        stub(dump.gate_x, dump.gate, track_bit_n, "Metal2", f"b{bit}n")
        stub(inverter.columns[0], inverter.far, track_vss, "Metal4", "vss")
        stub(inverter.near_x, inverter.near, track_bit_n, "Metal2", f"b{bit}n")
        stub(inverter.gate_x, inverter.gate, track_bit, "Metal2", f"b{bit}")

        switch_p, dump_p, inverter_p = row("pmos", row_p, True, x, [
            (0.3 * n, 0.13, n, {}), (0.3 * n, 0.13, n, {}), (0.6, 0.13, 1, {})])
        rect("Metal1", switch_p.columns[0] - 0.08, switch_p.far - 0.2, dump_p.columns[-1] + 0.08, switch_p.far + 0.2)
        stub(switch_p.columns[0], switch_p.far, track_source[bit], "Metal2", f"source{bit}")
        stub(switch_p.near_x, switch_p.near, track_outn, "Metal4", "outn")
        stub(switch_p.gate_x, switch_p.gate, track_bit_n, "Metal4", f"b{bit}n")
        stub(dump_p.near_x, dump_p.near, track_rbn, "Metal4", "rbn")
        stub(dump_p.gate_x, dump_p.gate, track_bit, "Metal4", f"b{bit}")
        stub(inverter_p.columns[0], inverter_p.far, track_vdd, "Metal2", "vdd")
        stub(inverter_p.near_x, inverter_p.near, track_bit_n, "Metal4", f"b{bit}n")
        stub(inverter_p.gate_x, inverter_p.gate, track_bit, "Metal4", f"b{bit}")
        x = max(inverter.gate_right, inverter_p.gate_right) + 4.0
    right_bits = x

    # source units, common centroid by bit, and the pmos reference diode
    mirror_p = row("pmos", row_source_p, True, 0.0, [(40, 4, 20, {"diode": True})])[0]
    dummy_left_p = Mos("pmos", array_x, row_source_p, True, 2, 4, 1, dummy=True)
    sources = row("pmos", row_source_p, True, dummy_left_p.right + 1.5, [(2 * n, 4, n, {}) for n in halves])
    dummy_right_p = Mos("pmos", sources[-1].gate_right + 1.5, row_source_p, True, 2, 4, 1, dummy=True)
    for bit, device in zip(order, sources):
        stub(device.near_x, device.near, track_source[bit], "Metal4", f"source{bit}")
    hwire("Metal1", sources[0].gates[0], sources[-1].gate_right, sources[0].gate, 0.4)
    stub(sources[0].gates[0] + 2.0, sources[0].gate, track_gp_top, "Metal4", "gp_top")
    stub(mirror_p.gates[0] + 2.0, mirror_p.gate, track_gp_top, "Metal4", "gp_top")
    vwire("Metal4", 1.0, track_gp, track_gp_top)
    via("Metal3", "Metal4", 1.0, track_gp)
    via("Metal3", "Metal4", 1.0, track_gp_top)
    reach("gp", 1.0)
    reach("gp_top", 1.0)

    # vdd rail with well taps, one well over every pmos
    right_p = max(dummy_right_p.right, right_bits) + 1.0
    rect("Metal1", -2.0, rail_vdd[0], right_p, rail_vdd[1])
    x = 1.0
    while x < right_p - 1.0:
        place("ntap1", {"w": "1u", "l": "1u"}, x, 41.9)
        x += 20.0
    rect("NWell", -2.5, 25.6, right_p + 0.5, 44.5)
    vwire("Metal2", -1.0, track_vdd, 42.4)
    via("Metal1", "Metal2", -1.0, 42.4)
    via("Metal2", "Metal3", -1.0, track_vdd)
    reach("vdd", -1.0)
    label("Metal1", -1.5, 42.4, "vdd")

    # r_b, four series segments a side, interdigitated, beside the switches to keep outp and outn short
    x_r = right_p + 5.0
    # each segment 0.205 um short: the three extra pairs of end contacts add 420 ohm to a side
    segment = 197.0 / 4 - 0.205
    bottom, top_end = 14.0, 14.0 + segment
    columns = [x_r + 2.0 * j for j in range(8)]
    for j, column in enumerate(columns):
        place("rppd", {"w": "0.5u", "l": f"{segment:g}u", "b": "0"}, column, bottom)
    pads = {}
    for j, column in enumerate(columns):
        reach_out = 1.6 if j % 2 == 0 else 0.6
        center = column + 0.25
        rect("Metal1", column + 0.02, bottom - 0.43 - reach_out, column + 0.48, bottom - 0.13)
        rect("Metal1", column + 0.02, top_end + 0.13, column + 0.48, top_end + 0.43 + reach_out)
        pads[j] = (center, bottom - 0.28 - reach_out, top_end + 0.28 + reach_out)
    for side in (0, 1):
        chain = [side + 2 * i for i in range(4)]
        for i, (first, second) in enumerate(zip(chain, chain[1:])):
            end = 2 if i % 2 == 0 else 1
            y = pads[first][end]
            via("Metal1", "Metal2", pads[first][0], y)
            via("Metal1", "Metal2", pads[second][0], y)
            hwire("Metal2", pads[first][0], pads[second][0], y)
    ends = [(0, track_outp, "outp"), (6, track_rbp, "rbp"), (1, track_outn, "outn"), (7, track_rbn, "rbn")]
    for j, track, net in ends:
        x, y = pads[j][0], pads[j][1]
        via("Metal1", "Metal4", x, y)
        vwire("Metal4", x, y, track)
        via("Metal3", "Metal4", x, track)
        reach(net, x)

    # coupling capacitors, top plates to outp and outn
    x_c = columns[-1] + 10.0
    for offset, track, net, pin in ((0.0, track_outp, "outp", "inp"), (44.0, track_outn, "outn", "inn")):
        left = x_c + offset
        place("cmim", {"w": "34u", "l": "34u"}, left, 14.0)
        via("Metal3", "TopMetal1", left - 4.0, track)
        rect("TopMetal1", left - 4.82, track - 0.82, left + 1.0, track + 0.82)
        reach(net, left - 4.0)
        label("Metal5", left + 17.0, 13.65, pin)

    # tracks
    heights = {"gn": track_gn, "gpc": track_gpc, "vss": track_vss, "outp": track_outp, "rbp": track_rbp,
               "iref": track_iref, "gp": track_gp, "rbn": track_rbn, "outn": track_outn,
               "gp_top": track_gp_top, "vdd": track_vdd}
    for bit in range(6):
        heights[f"sink{bit}"] = track_sink[bit]
        heights[f"source{bit}"] = track_source[bit]
        heights[f"b{bit}"] = track_bit
        heights[f"b{bit}n"] = track_bit_n
    for net, points in tracks.items():
        hwire("Metal3", min(points) - 0.2, max(points) + 0.2, heights[net], 0.4)
    for net in ("outp", "outn", "rbp", "rbn", "iref"):
        label("Metal3", min(tracks[net]), heights[net], net)
    for bit in range(6):
        label("Metal3", min(tracks[f"b{bit}"]), track_bit, f"b{bit}")

    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    layout.write(out_path)


threshold_dac("build/gds/threshold_dac.gds")
