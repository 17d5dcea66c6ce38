import os

import pya

STDCELL_GDS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
OUTPUT = "build/gds/tdc_line.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layout.read(STDCELL_GDS)

METAL = {level: layout.layer(number, 0) for level, number in ((1, 8), (2, 10), (3, 30), (4, 50), (5, 67))}
LABEL = {2: layout.layer(10, 25), 3: layout.layer(30, 25), 4: layout.layer(50, 25)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0), 4: layout.layer(66, 0)}
POLY, CONT, NWELL, PSD = layout.layer(5, 0), layout.layer(6, 0), layout.layer(31, 0), layout.layer(14, 0)

# ROW GEOMETRY
# Every row cell has the same section, so power, clr_b and the channels line up when cells abut.
VSS_Y, VDD_Y, POWER_W = 0.35, 1.25, 0.6
SD_Y0 = 1.95    # 0.24 from the wide vdd track (Mn.e)
GATE_Y0 = 10.4
PITCH = 0.5
WIRE_W = 0.26
DEVICE_Y = 5.45
ROW_H = 12.9
MARGIN = 1.6    # left strip of every row cell, kept free for the power straps
GAP = 0.5
PAD = 0.39      # square via pad, just above the 0.144 um2 minimum metal area


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, metal, x1, y1, x2, y2, width=WIRE_W):
    half = width / 2
    box(cell, METAL[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(cell, x, y, low, high):
    for level in range(low, high):
        box(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, METAL[level + 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def label(cell, metal, text, x, y):
    cell.shapes(LABEL[metal]).insert(pya.DText(text, x, y))


def route(cell, start, end, level):
    # Risers on Metal4 and one run on Metal5, so a route crosses every row channel and link freely.
    for x, y, metal in (start, end):
        stack(cell, x, y, metal, 4)
        wire(cell, 4, x, y, x, level)
        box(cell, METAL[4], x - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
        stack(cell, x, level, 4, 5)
    wire(cell, 5, start[0], level, end[0], level)


# DEVICES
def nmos(name, drain, gate, source, w, l, fingers=1):
    return (name, "nmos", drain, gate, source, w, l, fingers)


def pmos(name, drain, gate, source, w, l, fingers=1):
    return (name, "pmos", drain, gate, source, w, l, fingers)


def line(kind):
    devices = [
        "ptap",
        nmos("Mc1", "x", "clr_b", "vss", "12u", "0.13u", 3),
        nmos("Mn1", "mid", "a", "x", "12u", "0.26u", 3),
        nmos("Mn2", "y", "mid", "vss", "3u", "0.26u"),
        nmos("Mtn", "tap", "mid", "vss", "2u", "0.26u"),
        nmos("Man", "aux", "mid", "vss", "2u", "0.26u"),
    ]
    loads = [nmos("Mload", "vss", "mid", "vss", "4.6u", "0.26u", 2),
             nmos("Mda", "vss", "aux", "vss", "6u", "0.13u", 2)]
    if kind == "slow":
        devices += loads
    if kind == "fast":
        # The slow cell's load and tail dummy are drawn here as gates without diffusion, so both
        # lines see the same wiring and differ only in the load devices.
        devices += [device[:1] + ("ghost",) + device[2:] for device in loads]
    if kind == "delay":
        for index in range(6):
            if index == 3:
                devices.append("ptap")    # LU.b, every N+ within 20 um of a tie
            devices.append(nmos(f"Mload{index}", "vss", "mid", "vss", "4.6u", "0.26u", 2))
    clear = {"slow": ("6u", 2), "fast": ("4u", 1), "delay": ("16u", 4)}[kind]
    return devices + [
        pmos("Mp1", "mid", "a", "vdd", "1u", "0.26u"),
        pmos("Mp2", "y", "mid", "vdd", "16u", "0.26u", 4),
        pmos("Mtp", "tap", "mid", "vdd", "12u", "0.26u", 3),
        pmos("Map", "aux", "mid", "vdd", "12u", "0.26u", 3),
        pmos("Mpc", "mid", "clr_b", "vdd", clear[0], "0.13u", clear[1]),
        "ntap",
    ]


LATCH = [
    "ptap",
    nmos("Mcut", "x", "arm", "vss", "2u", "0.13u"),
    nmos("Mset", "mid", "a", "x", "1u", "0.13u"),
    nmos("Mhold", "mid", "fb", "x", "0.5u", "0.13u"),
    nmos("Mfn", "fb", "mid", "vss", "0.3u", "0.13u"),
    nmos("Mn2", "y", "mid", "vss", "1u", "0.13u"),
    pmos("Mpa", "mid", "a", "z", "2u", "0.13u"),
    pmos("Mpk", "z", "fb", "vdd", "2u", "0.13u"),
    pmos("Mpc", "mid", "arm", "vdd", "4u", "0.13u"),
    pmos("Mfp", "fb", "mid", "vdd", "0.6u", "0.13u"),
    pmos("Mp2", "y", "mid", "vdd", "6u", "0.13u", 2),
    "ntap",
]

ARBITER = [
    "ptap",
    nmos("Mtail", "tail", "clk", "vss", "6u", "0.13u", 2),
    nmos("Minp", "xl", "inp", "tail", "4u", "0.26u"),
    nmos("Minn", "xr", "inn", "tail", "4u", "0.26u"),
    nmos("Mnl", "outl", "outr", "xl", "3u", "0.26u"),
    nmos("Mnr", "outr", "outl", "xr", "3u", "0.26u"),
    nmos("Mqn", "q", "outl", "vss", "0.5u", "0.13u"),
    nmos("Mqbn", "qb", "outr", "vss", "0.5u", "0.13u"),
    pmos("Mpl", "outl", "outr", "vdd", "2u", "0.13u"),
    pmos("Mpr", "outr", "outl", "vdd", "2u", "0.13u"),
    pmos("Mrl", "outl", "clk", "vdd", "1u", "0.13u"),
    pmos("Mrr", "outr", "clk", "vdd", "1u", "0.13u"),
    pmos("Mqp", "q", "outl", "vdd", "1u", "0.13u"),
    pmos("Mqbp", "qb", "outr", "vdd", "1u", "0.13u"),
    "ntap",
]

HEAD_LOADS = ["ptap", nmos("Mds", "vss", "inp", "vss", "4u", "0.26u"),
              nmos("Mdf", "vss", "inn", "vss", "4u", "0.26u")]
END_LINE = ["ptap", nmos("Mend", "vss", "a", "vss", "13u", "0.26u", 4)]
END_CLOCK = ["ptap", nmos("Mend_c", "vss", "clk", "vss", "6u", "0.13u", 2)]

LINE_SLOTS = {"a": "Mn1", "y": "Mp2", "tap": "Mtn", "aux": "Man"}
LINE_LINKS = {"mid": "Mn2", "aux": "Mda"}
LINE_GATES = ("clr_b", "aux", "a", "mid")    # aux below a, clear of mid


def um(text):
    return float(text.rstrip("u"))


# ROW CELL
# A row holds an NMOS group and then a PMOS group in one NWell. Sources and drains drop on
# Metal1 to Metal2 tracks below the devices, gates rise through a poly bar to tracks above,
# and a net found in both channels gets a Metal3 link at the gate of a named device. Routes
# between rows land on a pin, the net's track at the gate of a named device.
class Row:
    def __init__(self, name, devices, slots={}, links={}, full=("vss", "vdd"), gate_order=()):
        self.cell = layout.create_cell(name)
        self.full = full
        self.pins = {}
        points = {}
        stubs = []
        drops = []
        gates = {}
        x = MARGIN
        well = None

        for device in devices:
            if device == "ptap":
                tie = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
                self.cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x, DEVICE_Y)))
                drops.append((x + 0.39, DEVICE_Y + 0.2, "vss"))
                x += 0.78 + GAP
                continue
            if device == "ntap":
                # The tie sits 1.24 um inside the NWell on every side, so its own nBuLay lies within
                # the one that the deck generates from the NWell and leaves no sliver (NBL.a).
                box(self.cell, PSD, well + 0.13, DEVICE_Y - 0.3, x - GAP + 0.18, DEVICE_Y + 4.3)
                x += 0.75
                tie = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.78u"})
                self.cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(x, DEVICE_Y + 1.5)))
                drops.append((x + 0.5, DEVICE_Y + 1.7, "vdd"))
                box(self.cell, NWELL, well, DEVICE_Y - 0.31, x + 2.34, DEVICE_Y + 4.6)
                x += 1.0 + 1.34
                continue

            name, kind, drain, gate, source, w, l, fingers = device
            if kind == "pmos" and well is None:
                x += 0.5    # NWell 0.31 from the last NMOS and 0.31 around the first PMOS
                well = x - 0.31
            length = um(l)
            pitch = length + 0.38
            top = DEVICE_Y + round(um(w) / fingers, 3)
            first = x + 0.34 + length / 2
            if kind == "ghost":
                for finger in range(fingers):
                    middle = first + finger * pitch
                    box(self.cell, POLY, middle - length / 2, DEVICE_Y - 0.18, middle + length / 2, top + 0.18)
            else:
                pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(fingers)})
                self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, DEVICE_Y)))
                for strip in range(fingers + 1):
                    drops.append((x + 0.15 + strip * pitch, DEVICE_Y + 0.1, (source, drain)[strip % 2]))
            half = max(0.15, length / 2)
            box(self.cell, POLY, first - half, top + 0.16, first + (fingers - 1) * pitch + half, top + 0.46)
            box(self.cell, CONT, first - 0.08, top + 0.23, first + 0.08, top + 0.39)
            stubs.append((first, top + 0.18, gate))
            gates[name] = first
            x += 0.3 + fingers * pitch + GAP
        self.natural = round(x + 0.1, 2)

        # tracks
        for x, _, net in drops:
            points.setdefault(("sd", net), []).append(x)
        for x, _, net in stubs:
            points.setdefault(("gate", net), []).append(x)
        sd_nets = [net for channel, net in points if channel == "sd" and net not in ("vss", "vdd")]
        gate_nets = [net if net in full or ("gate", net) in points else None for net in gate_order]
        gate_nets += [net for channel, net in points if channel == "gate" and net not in gate_nets]
        assert len(sd_nets) <= 7 and len(gate_nets) <= 5, name
        self.track = {("sd", "vss"): VSS_Y, ("sd", "vdd"): VDD_Y, ("gate", "clr_b"): GATE_Y0}
        self.track.update({("sd", net): SD_Y0 + index * PITCH for index, net in enumerate(sd_nets)})
        self.track.update({("gate", net): GATE_Y0 + index * PITCH for index, net in enumerate(gate_nets) if net})

        for x, y, net in drops:
            y_track = self.track[("sd", net)]
            box(self.cell, METAL[1], x - 0.11, y_track - 0.145, x + 0.11, y)
            box(self.cell, VIA[1], x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)
        for x, y, net in stubs:
            y_track = self.track[("gate", net)]
            box(self.cell, METAL[1], x - 0.11, y, x + 0.11, y_track + 0.145)
            box(self.cell, VIA[1], x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)
        for net, device_name in links.items():
            x = gates[device_name]
            for channel in ("sd", "gate"):
                points[(channel, net)].append(x)
                stack(self.cell, x, self.track[(channel, net)], 2, 3)
            wire(self.cell, 3, x, self.track[("sd", net)], x, self.track[("gate", net)])
        for net, device_name in slots.items():
            channel = "gate" if ("gate", net) in points else "sd"
            points[(channel, net)].append(gates[device_name])
            self.pins[net] = (gates[device_name], self.track[(channel, net)])
        self.points = points

    def finish(self, width):
        self.width = width
        for (channel, net), xs in self.points.items():
            if net not in self.full:
                y = self.track[(channel, net)]
                middle = (min(xs) + max(xs)) / 2
                span = max(max(xs) - min(xs) + 0.14, 0.4)    # Metal2 area
                wire(self.cell, 2, min(min(xs) - 0.07, middle - span / 2), y,
                     max(max(xs) + 0.07, middle + span / 2), y)
        for net in self.full:
            y = self.track[("sd" if net != "clr_b" else "gate", net)]
            half = POWER_W / 2 if net != "clr_b" else WIRE_W / 2
            box(self.cell, METAL[2], 0, y - half, width, y + half)

        # power straps, overlapping those of the rows above and below
        for x, y in ((0.4, VSS_Y), (1.1, VDD_Y)):
            box(self.cell, METAL[3], x - 0.15, -0.25, x + 0.15, ROW_H + 0.25)
            stack(self.cell, x, y, 2, 3)
        return self


# PLACEMENT
# A stage is a column of three rows: the slow cell on top, the arbiter, and the fast cell
# mirrored below it, so the taps of both lines face the arbiter. Mirrored rows flip in y only.
BAND = ROW_H + 0.4
FAST, ARBITER_BAND, SLOW = 0.0, BAND, 2 * BAND
LINE_LEVEL_SLOW = 3 * BAND + 0.2
LINE_LEVEL_FAST = -0.6
DATA_LEVEL = ARBITER_BAND + 12.8
REF_LEVEL = ARBITER_BAND + 9.6
CLOCK_LEVEL = ARBITER_BAND + 8.9

top = layout.create_cell("tdc_line")


def place(parent, row, x, band):
    if band == FAST:
        parent.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(pya.DTrans.M0, x, ROW_H)))
    else:
        parent.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(x, band)))


def pin(row, net, x, band):
    px, py = row.pins[net]
    return (x + px, ROW_H - py if band == FAST else band + py, 2)


slow = Row("row_slow", line("slow"), LINE_SLOTS, LINE_LINKS, ("vss", "vdd", "clr_b"), LINE_GATES)
fast = Row("row_fast", line("fast"), LINE_SLOTS, LINE_LINKS, ("vss", "vdd", "clr_b"), LINE_GATES)
arbiter = Row("row_arbiter", ARBITER, {"clk": "Mtail", "inp": "Minp", "inn": "Minn", "q": "Mqn"},
              {"outl": "Mnr", "outr": "Mnl"})
head_loads = Row("row_head_loads", HEAD_LOADS, {"inp": "Mds", "inn": "Mdf"})
stage_width = max(slow.natural, fast.natural, arbiter.natural)
for row in (slow, fast, arbiter, head_loads):
    row.finish(stage_width)
stage = layout.create_cell("stage")
place(stage, slow, 0, SLOW)
place(stage, arbiter, 0, ARBITER_BAND)
place(stage, fast, 0, FAST)

# The entry latches clear on arm, not clr_b, so their clear track stops short of the offset pair's.
latch = Row("row_latch", LATCH, {"a": "Mset", "y": "Mp2", "arm": "Mcut"}, {"mid": "Mn2", "fb": "Mhold"},
            ("vss", "vdd"), ("arm",))
latch.finish(latch.natural)
offset_start = Row("row_offset_start", line("fast"), dict(LINE_SLOTS, clr_b="Mpc"), LINE_LINKS,
                   ("vss", "vdd", "clr_b"), LINE_GATES)
offset_stop = Row("row_offset_stop", line("delay"), LINE_SLOTS, {"mid": "Mn2"}, ("vss", "vdd", "clr_b"),
                  LINE_GATES)
offset_width = max(offset_start.natural, offset_stop.natural)
offset_start.finish(offset_width)
offset_stop.finish(offset_width)
end_slow = Row("row_end_slow", END_LINE, {"a": "Mend"}, {}, ("vss", "vdd", "clr_b"), ("clr_b",))
end_fast = Row("row_end_fast", END_LINE, {"a": "Mend"}, {}, ("vss", "vdd", "clr_b"), ("clr_b",))
end_clock = Row("row_end_clock", END_CLOCK, {"clk": "Mend_c"})
end_width = max(end_slow.natural, end_clock.natural) + 1.5    # room for the clr_b riser
for row in (end_slow, end_fast, end_clock):
    row.finish(end_width)
latch_spacer = Row("row_latch_spacer", []).finish(latch.width)
offset_spacer = Row("row_offset_spacer", []).finish(offset_width)

x_latch = 0.0
x_offset = x_latch + latch.width
x_head = x_offset + offset_width
x_stage = x_head + stage_width
x_end = x_stage + 10 * stage_width

# ENTRY LATCHES, OFFSET AND HEAD
place(top, latch, x_latch, SLOW)
place(top, latch_spacer, x_latch, ARBITER_BAND)
place(top, latch, x_latch, FAST)
place(top, offset_start, x_offset, SLOW)
place(top, offset_spacer, x_offset, ARBITER_BAND)
place(top, offset_stop, x_offset, FAST)
place(top, slow, x_head, SLOW)
place(top, head_loads, x_head, ARBITER_BAND)
place(top, fast, x_head, FAST)
route(top, pin(latch, "y", x_latch, SLOW), pin(offset_start, "a", x_offset, SLOW), LINE_LEVEL_SLOW)
route(top, pin(latch, "y", x_latch, FAST), pin(offset_stop, "a", x_offset, FAST), LINE_LEVEL_FAST)
route(top, pin(offset_start, "y", x_offset, SLOW), pin(slow, "a", x_head, SLOW), LINE_LEVEL_SLOW)
route(top, pin(offset_stop, "y", x_offset, FAST), pin(fast, "a", x_head, FAST), LINE_LEVEL_FAST)
route(top, pin(slow, "tap", x_head, SLOW), pin(head_loads, "inp", x_head, ARBITER_BAND), DATA_LEVEL)
route(top, pin(fast, "tap", x_head, FAST), pin(head_loads, "inn", x_head, ARBITER_BAND), REF_LEVEL)

# VERNIER STAGES
previous = x_head
for index in range(10):
    x = x_stage + index * stage_width
    top.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(x, 0)))
    route(top, pin(slow, "y", previous, SLOW), pin(slow, "a", x, SLOW), LINE_LEVEL_SLOW)
    route(top, pin(fast, "y", previous, FAST), pin(fast, "a", x, FAST), LINE_LEVEL_FAST)
    route(top, pin(fast, "aux", previous, FAST), pin(arbiter, "clk", x, ARBITER_BAND), CLOCK_LEVEL)
    route(top, pin(slow, "tap", x, SLOW), pin(arbiter, "inp", x, ARBITER_BAND), DATA_LEVEL)
    route(top, pin(fast, "tap", x, FAST), pin(arbiter, "inn", x, ARBITER_BAND), REF_LEVEL)
    q = pin(arbiter, "q", x, ARBITER_BAND)
    label(top, 2, f"q{index}", q[0], q[1])
    previous = x

# LINE END
place(top, end_slow, x_end, SLOW)
place(top, end_clock, x_end, ARBITER_BAND)
place(top, end_fast, x_end, FAST)
route(top, pin(slow, "y", previous, SLOW), pin(end_slow, "a", x_end, SLOW), LINE_LEVEL_SLOW)
route(top, pin(fast, "y", previous, FAST), pin(end_fast, "a", x_end, FAST), LINE_LEVEL_FAST)
route(top, pin(fast, "aux", previous, FAST), pin(end_clock, "clk", x_end, ARBITER_BAND), CLOCK_LEVEL)

# KIT CELLS
STD_PINS = {
    "sg13g2_buf_1": (1.92, {"A": (0.48, 2.095), "X": (1.45, 2.6)}),
    "sg13g2_dlygate4sd3_1": (4.32, {"A": (0.6, 1.745), "X": (3.84, 2.6)}),
    "sg13g2_nand2b_1": (2.4, {"A_N": (0.4, 1.68), "B": (1.02, 1.68), "Y": (1.95, 0.95)}),
    "sg13g2_and2_1": (2.4, {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.02, 2.6)}),
    "sg13g2_buf_16": (12.0, {"A": (10.85, 1.685), "X": (6.0, 1.9)}),
    "sg13g2_or2_2": (2.88, {"A": (0.96, 1.55), "B": (0.96, 2.7), "X": (1.92, 2.8)}),
    "sg13g2_nor2_1": (1.92, {"A": (0.515, 1.685), "B": (1.41, 1.685), "Y": (1.02, 0.9)}),
    "sg13g2_tiehi": (1.92, {"L_HI": (1.44, 2.6)}),
    "sg13g2_dlhrq_1": (7.2, {"D": (0.45, 1.76), "GATE": (1.355, 1.75), "RESET_B": (5.855, 1.785), "Q": (6.705, 2.6)}),
}


def std_row(names, x, rail, column):
    # Cells below the line are mirrored, so their vss rail faces the line like those above.
    mirror = rail < 0
    pins = {}
    start = x
    for name, kit in names:
        width, kit_pins = STD_PINS[kit]
        trans = pya.DTrans(pya.DTrans.M0, x, rail) if mirror else pya.DTrans(x, rail)
        top.insert(pya.DCellInstArray(layout.cell(kit).cell_index(), trans))
        for port, (px, py) in kit_pins.items():
            pins[f"{name}.{port}"] = (x + px, rail - py if mirror else rail + py, 1)
        x += width
    vdd_rail = rail - 3.78 if mirror else rail + 3.78
    line_edge = 0.0 if mirror else SLOW + ROW_H
    for strap, y in ((column + 0.4, rail), (column + 1.1, vdd_rail)):
        if strap < start:
            box(top, METAL[1], strap - 0.2, y - 0.22, start, y + 0.22)
        stack(top, strap, y, 1, 3)
        box(top, METAL[3], strap - 0.15, line_edge, strap + 0.15, y)
    return pins


def port(pins, name, text):
    x, y, _ = pins[name]
    stack(top, x, y, 1, 2)
    label(top, 2, text, x, y)


# UP HOLD AND ARMING
# The OR gates sit mirrored above and below the latches, clear of the latch pins' risers, and the
# arming gates beside the upper one. Inputs from below rise on Metal4 at the pin columns; dn
# reaches the upper row through a riser at ARM_DN_X, left of every pin of the latch column.
ARM_DN_X = x_latch + 2.2
TOP_LEVELS = {"up_hold": LINE_LEVEL_SLOW + 0.65, "arm": LINE_LEVEL_SLOW + 1.3, "idle": LINE_LEVEL_SLOW + 1.85,
              "tie": LINE_LEVEL_SLOW + 4.9, "up": LINE_LEVEL_SLOW + 6.0, "dn": LINE_LEVEL_SLOW + 6.65}
cells = std_row([("up_hold", "sg13g2_or2_2"), ("idle", "sg13g2_nor2_1"), ("arm_tie", "sg13g2_tiehi"),
                 ("arm", "sg13g2_dlhrq_1")], x_latch + 6.0, SLOW + ROW_H + 2.2, x_latch)
up = pin(latch, "a", x_latch, SLOW)
dn = pin(latch, "a", x_latch, FAST)
route(top, pin(latch, "y", x_latch, SLOW), cells["up_hold.A"], TOP_LEVELS["up_hold"])
route(top, up, cells["up_hold.B"], TOP_LEVELS["up"])
route(top, up, cells["idle.A"], TOP_LEVELS["up"])
route(top, dn, (ARM_DN_X, LINE_LEVEL_FAST - 6.2, 4), LINE_LEVEL_FAST - 6.2)
route(top, (ARM_DN_X, LINE_LEVEL_FAST - 6.2, 4), cells["idle.B"], TOP_LEVELS["dn"])
route(top, cells["idle.Y"], cells["arm.GATE"], TOP_LEVELS["idle"])
route(top, cells["arm_tie.L_HI"], cells["arm.D"], TOP_LEVELS["tie"])
route(top, pin(offset_start, "clr_b", x_offset, SLOW), cells["arm.RESET_B"], TOP_LEVELS["idle"])
route(top, cells["arm.Q"], pin(latch, "arm", x_latch, SLOW), TOP_LEVELS["arm"])
x, y_fast, _ = pin(latch, "arm", x_latch, FAST)
stack(top, x, y_fast, 2, 4)
wire(top, 4, x, y_fast, x, pin(latch, "arm", x_latch, SLOW)[1])    # one column joins both latches' arm
port(cells, "up_hold.X", "up_hold")
cells = std_row([("up_hold_bal", "sg13g2_or2_2")], x_latch + 6.0, -2.4, x_latch)
route(top, pin(latch, "y", x_latch, FAST), cells["up_hold_bal.A"], LINE_LEVEL_FAST - 0.65)
route(top, dn, cells["up_hold_bal.B"], LINE_LEVEL_FAST - 6.2)

# CLEAR ONE-SHOT AND DONE
chain = [(f"hold{index}", "sg13g2_dlygate4sd3_1") for index in range(4)]
chain += [("width0", "sg13g2_dlygate4sd3_1"), ("width1", "sg13g2_dlygate4sd3_1"), ("pulse", "sg13g2_nand2b_1"),
          ("clear", "sg13g2_and2_1"), ("clear_drv", "sg13g2_buf_16"), ("done", "sg13g2_buf_1")]
cells = std_row(chain, x_end + end_width - sum(STD_PINS[kit][0] for _, kit in chain), -4.5, x_end)
for source, target in (("hold0.X", "hold1.A"), ("hold1.X", "hold2.A"), ("hold2.X", "hold3.A"),
                       ("width0.X", "width1.A"), ("width1.X", "pulse.A_N"), ("pulse.Y", "clear.A"),
                       ("clear.X", "clear_drv.A")):
    route(top, cells[source], cells[target], -2.0)
route(top, cells["hold3.X"], cells["width0.A"], -2.7)
route(top, cells["hold3.X"], cells["pulse.B"], -2.7)
route(top, pin(end_fast, "a", x_end, FAST), cells["done.A"], -1.3)
riser = x_end + end_width - 0.75
route(top, cells["clear_drv.X"], (riser, ROW_H - GATE_Y0, 2), -3.4)
stack(top, riser, SLOW + GATE_Y0, 2, 4)
wire(top, 4, riser, ROW_H - GATE_Y0, riser, SLOW + GATE_Y0)
port(cells, "hold0.A", "clk_ctl")
port(cells, "clear.B", "en")
port(cells, "done.X", "done")

# PORTS
for net, band, step in (("up", SLOW, 1.3), ("dn", FAST, -1.3)):
    x, y, _ = pin(latch, "a", x_latch, band)
    stack(top, x, y, 2, 4)
    wire(top, 4, x, y, x, y + step)
    label(top, 4, net, x, y + step)
label(top, 3, "vss", x_latch + 0.4, ARBITER_BAND + ROW_H / 2)
label(top, 3, "vdd", x_latch + 1.1, ARBITER_BAND + ROW_H / 2)

options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())    # leaves out the unused kit cells
layout.write(OUTPUT, options)
