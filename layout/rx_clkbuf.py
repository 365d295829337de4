#!/usr/bin/env python3
"""Draws rx_clkbuf in Magic as one row of devices between two routing channels."""

import math
import os
import subprocess
import sys
from pathlib import Path

CELL = "rx_clkbuf"
PORTS = ["ck_d", "dcc0", "dcc1", "dcc2", "dcc3", "dcc4", "dcc5", "ck_s", "ckb_s", "VDD", "VSS"]

# Magic's internal grid is 5 nm
GRID = 200

# Row geometry in um. Gates and contacts alternate on a 0.5 um pitch, pfets above the gap and
# nfets below it, so every terminal has its own x for a vertical met2 stub.
SLOT = 0.5
GAP = 0.8
VDD_Y = 5.4
VSS_Y = -4.6
TRACK = 0.5
TOP_TRACK_Y = 6.1
BOTTOM_TRACK_Y = -5.3
NWELL_BOTTOM = 0.1
RESISTOR_Y = -1.5
CAP_BAR_Y = -1.6

# The starved stages' outputs carry the corrector's loads, so they run on one met1 bar in the gap,
# below the gate contacts and off the n-well, instead of through a channel. Wire there decides
# whether the clock survives the top codes at ss.
BUS_NETS = ("s1", "s2", "s3", "s4")
BUS_Y = -0.45

# Every other inner node of the signal path joins on a short met1 strap through the gap, at one
# of three heights. The output split (n9) and the pass gate's far node (t1) cross each other there,
# because wire on those two from the channels moved the duty at code 0 by about 29 ps at sf.
STRAP_Y = {"n1": 0.0, "n2": 0.0, "n3": 0.0, "n4": 0.0, "n5": 0.0, "n6": 0.0, "n7": 0.0, "n8": 0.0,
           "n9": 0.0, "t1": 0.45, "u1": -0.45}
RESISTOR_NETS = ("r1", "r2", "r3", "r4")

# Cap fingers have no stubs, so they sit closer than the 1 um pitch of the other strips
CAP_PITCH = 0.8

# res_high_po_0p35: Magic extracts the body's length plus 0.16 um
RESISTOR_CONTACT = 2.16
RESISTOR_BODY = 0.8 - 0.16
RESISTOR_WIDTH = 0.35


def fet(name, gates, length=0.15, p=None, wp=None, n=None, wn=None):
    return {"kind": "fet", "name": name, "gates": gates, "length": length,
            "p": p, "wp": wp, "n": n, "wn": wn}


def cap(name, gate, contact, fingers):
    return {"kind": "cap", "name": name, "gates": [gate] * fingers, "length": 0.5,
            "p": None, "wp": None, "n": [contact] * (fingers + 1), "wn": UNIT_WIDTH}


def resistor(name, left, right):
    return {"kind": "res", "name": name, "left": left, "right": right}


def bank_bit(bank, bit, enable):
    sel, nand, gate, bypass = f"sel{bank}_{bit}", f"na{bank}_{bit}", f"and{bank}_{bit}", f"byp{bank}_{bit}"
    return [
        # MA, MB, ME (n) and MC, MD, ME (p) share one strip: NAND of the bit and the bank enable, then AND
        fet(f"MA{bank}{bit}", [f"dcc{bit}", enable, sel],
            p=["VDD", sel, "VDD", gate], wp=0.42, n=[sel, nand, "VSS", gate], wn=0.42),
        # MF: sized with the bit's weight, because the lines run along the row to both nodes of a sign
        fet(f"MF{bank}{bit}", [gate], p=["VDD", bypass], wp=PULLUPS[bit], n=["VSS", bypass], wn=PULLDOWNS[bit]),
    ]


PULLDOWNS = [0.84, 0.84, 0.84, 1.6, 3.2]
PULLUPS = [1.68, 1.68, 1.68, 3.2, 3.2]
UNIT_WIDTH = 0.5


def starved_stage(stage, node, bank, first):
    """One starved node with its share of a bank, then its low-threshold and restoring inverters."""
    row = [
        resistor(f"R{stage}", "VSS", f"r{stage}"),
        fet(f"MS{stage}", [f"n{2 * stage - 1}"], p=["VDD", node], wp=4.0, n=[f"r{stage}", node], wn=2.0),
    ]
    for bit in range(5):
        units = (1 if first else 0) if bit == 0 else 2 ** (bit - 1)
        if units:
            row.append(cap(f"MK{stage}{bit}", node, f"byp{bank}_{bit}", units))
    if node == "s4":
        row.append(cap("MK4c", node, "VSS", 1))
    row += [
        fet(f"MI{2 * stage}", [node], p=["VDD", f"n{2 * stage}"], wp=0.84, n=["VSS", f"n{2 * stage}"], wn=0.84),
        fet(f"MI{2 * stage + 1}", [f"n{2 * stage}"], p=["VDD", f"n{2 * stage + 1}"], wp=2.52,
            n=["VSS", f"n{2 * stage + 1}"], wn=1.26),
    ]
    return row


def devices():
    row = [fet("MS0", ["dcc5"], p=["VDD", "sgnb"], wp=0.84, n=["VSS", "sgnb"], wn=0.42)]
    for bit in range(5):
        row += bank_bit(1, bit, "sgnb")
    row.append(fet("MI1", ["ck_d"], p=["VDD", "n1"], wp=2.52, n=["VSS", "n1"], wn=1.26))

    # the signs alternate, so that no pulse in the chain carries two slow edges of one sign
    for stage, (node, bank, first) in enumerate((("s1", 1, True), ("s2", 2, True),
                                                 ("s3", 1, False), ("s4", 2, False)), 1):
        row += starved_stage(stage, node, bank, first)

    row += [
        fet("MTp", ["VSS"], p=["n9", "t1"], wp=1.0),
        fet("MTn", ["VDD"], n=["n9", "t1"], wn=0.5),
        fet("MIc", ["n9"], p=["VDD", "u1"], wp=1.68, n=["VSS", "u1"], wn=0.84),
        fet("MO1", ["t1"], p=["VDD", "ck_s"], wp=4.0, n=["VSS", "ck_s"], wn=2.0),
        fet("MO2", ["u1"], p=["VDD", "ckb_s"], wp=4.0, n=["VSS", "ckb_s"], wn=2.0),
    ]
    for bit in range(5):
        row += bank_bit(2, bit, "dcc5")
    return row


class Drawing:
    def __init__(self):
        self.commands = []

    def paint(self, layer, x0, y0, x1, y1):
        box = [to_grid(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
        self.commands.append(f"box values {box[0]} {box[1]} {box[2]} {box[3]}")
        self.commands.append(f"paint {layer}")

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.paint(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, net, layer, x, y, index):
        point = f"{to_grid(x)} {to_grid(y)}"
        self.commands += [f"box values {point} {point}", f"label {net} c {layer}", f"port make {index}"]


def to_grid(value):
    units = round(value * GRID)
    if abs(units - value * GRID) > 1e-6:
        raise ValueError(f"{value} um is off Magic's grid")
    return units


def via_stack(drawing, x, y):
    """li to met2 at one point."""
    drawing.square("mcon", x, y, 0.085)
    drawing.square("m1", x, y, 0.13, 0.18)
    drawing.square("via1", x, y, 0.13)
    drawing.square("m2", x, y, 0.13, 0.18)


class Row:
    def __init__(self):
        self.drawing = Drawing()
        self.pins = []
        self.fets = 0

    def place(self, row):
        slot = 0
        for group in row:
            if group["kind"] == "res":
                slot = self.draw_resistor(group, slot)
            else:
                slot = self.draw_fets(group, slot)
        return slot

    # transistor strips
    def draw_fets(self, group, slot):
        drawing = self.drawing
        gates = group["gates"]
        pitch = CAP_PITCH if group["kind"] == "cap" else 2 * SLOT
        contact_x = [slot * SLOT + pitch * index for index in range(len(gates) + 1)]
        gate_x = [slot * SLOT + pitch * (index + 0.5) for index in range(len(gates))]
        half = group["length"] / 2
        p_top = GAP + group["wp"] if group["p"] else None
        n_bottom = -GAP - group["wn"] if group["n"] else None

        # diffusion
        left, right = contact_x[0] - 0.145, contact_x[-1] + 0.145
        if group["p"]:
            drawing.paint("pdiff", left, GAP, right, p_top)
        if group["n"]:
            drawing.paint("ndiff", left, n_bottom, right, -GAP)

        # gates, each with its contact in the gap
        for x, net in zip(gate_x, gates):
            pad_y = BUS_Y if net in BUS_NETS else 0.0
            top = p_top + 0.13 if group["p"] else pad_y + 0.165
            bottom = n_bottom - 0.13 if group["n"] else pad_y - 0.165
            drawing.paint("poly", x - half, bottom, x + half, top)
            self.fets += bool(group["p"]) + bool(group["n"])
            self.gate_contact(x, net, pad_y)

        # source and drain contacts
        for index, x in enumerate(contact_x):
            p_net = group["p"][index] if group["p"] else None
            n_net = group["n"][index] if group["n"] else None
            if p_net:
                self.contact("pdc", x, GAP, p_top)
            if n_net:
                self.contact("ndc", x, n_bottom, -GAP)
            if p_net and p_net == n_net:
                drawing.paint("li", x - 0.085, -GAP, x + 0.085, GAP)
                self.pins.append((p_net, x, BUS_Y, "bus") if p_net in BUS_NETS else (p_net, x, 0.0, "flex"))
                continue
            if p_net == "VDD":
                drawing.paint("li", x - 0.085, p_top, x + 0.085, VDD_Y)
            elif p_net:
                self.pins.append((p_net, x, (GAP + p_top) / 2, "top"))
            if n_net == "VSS":
                drawing.paint("li", x - 0.085, n_bottom, x + 0.085, VSS_Y)
            elif n_net and group["kind"] == "cap":
                drawing.paint("li", x - 0.085, CAP_BAR_Y, x + 0.085, n_bottom)
            elif n_net in RESISTOR_NETS:
                self.pins.append((n_net, x, RESISTOR_Y, "li"))
            elif n_net:
                self.pins.append((n_net, x, (n_bottom - GAP) / 2, "bottom"))

        # every cap finger's source and drain on one li bar
        if group["kind"] == "cap" and group["n"][0] != "VSS":
            drawing.paint("li", contact_x[0] - 0.085, CAP_BAR_Y - 0.115, contact_x[-1] + 0.085, CAP_BAR_Y + 0.115)
            self.pins.append((group["n"][0], contact_x[0], CAP_BAR_Y, "bottom"))
        return math.ceil((contact_x[-1] + 2 * SLOT) / SLOT - 1e-6)

    def contact(self, layer, x, bottom, top):
        self.drawing.paint(layer, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
        self.drawing.paint("li", x - 0.085, bottom - 0.02, x + 0.085, top + 0.02)

    def gate_contact(self, x, net, y):
        drawing = self.drawing
        drawing.square("poly", x, y, 0.135, 0.165)
        drawing.square("pc", x, y, 0.085)
        drawing.square("li", x, y, 0.085, 0.185)
        if net == "VDD":
            drawing.paint("li", x - 0.085, y, x + 0.085, VDD_Y)
        elif net == "VSS":
            drawing.paint("li", x - 0.085, VSS_Y, x + 0.085, y)
        else:
            self.pins.append((net, x, y, "bus" if net in BUS_NETS else "flex"))

    # horizontal poly resistor, 0.5 um clear of its neighbours' diffusion
    def draw_resistor(self, group, slot):
        drawing = self.drawing
        start = slot * SLOT + 0.2
        low, high = RESISTOR_Y - RESISTOR_WIDTH / 2, RESISTOR_Y + RESISTOR_WIDTH / 2
        body = start + RESISTOR_CONTACT
        end = body + RESISTOR_BODY + RESISTOR_CONTACT
        drawing.paint("xpc", start, low, body, high)
        drawing.paint("xhrpoly", body, low, body + RESISTOR_BODY, high)
        drawing.paint("xpc", body + RESISTOR_BODY, low, end, high)
        for net, x in ((group["left"], start + 0.5), (group["right"], end - 0.5)):
            if net == "VSS":
                drawing.paint("li", x - 0.085, VSS_Y, x + 0.085, RESISTOR_Y)
            else:
                self.pins.append((net, x, RESISTOR_Y, "li"))
        return int((end + 0.75) / SLOT) + 1

    # supplies, taps and the guard ring
    def draw_rails(self, x0, x1):
        drawing = self.drawing
        for centre, diffusion, cut in ((VDD_Y, "nsd", "nsc"), (VSS_Y, "psd", "psc")):
            drawing.paint(diffusion, x0, centre - 0.205, x1, centre + 0.205)
            drawing.paint(cut, x0 + 0.2, centre - 0.085, x1 - 0.2, centre + 0.085)
            drawing.paint("li", x0, centre - 0.165, x1, centre + 0.165)
            drawing.paint("mcon", x0 + 0.2, centre - 0.085, x1 - 0.2, centre + 0.085)
            drawing.paint("m1", x0, centre - 0.3, x1, centre + 0.3)
        drawing.paint("nwell", x0 - 0.2, NWELL_BOTTOM, x1 + 0.2, VDD_Y + 0.4)

    def draw_ring(self, x0, y0, x1, y1):
        drawing = self.drawing
        for (a, b, c, d) in ((x0, y0, x1, y0 + 0.41), (x0, y1 - 0.41, x1, y1),
                             (x0, y0, x0 + 0.41, y1), (x1 - 0.41, y0, x1, y1)):
            drawing.paint("psd", a, b, c, d)
            drawing.paint("li", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
        for (a, b, c, d) in ((x0 + 0.12, y0 + 0.12, x1 - 0.12, y0 + 0.29), (x0 + 0.12, y1 - 0.29, x1 - 0.12, y1 - 0.12),
                             (x0 + 0.12, y0 + 0.12, x0 + 0.29, y1 - 0.12), (x1 - 0.29, y0 + 0.12, x1 - 0.12, y1 - 0.12)):
            drawing.paint("psc", a, b, c, d)


def assign_tracks(intervals):
    """Left-edge track assignment of (left, right, key) intervals."""
    ends, tracks = [], {}
    for left, right, key in sorted(intervals):
        for index, end in enumerate(ends):
            if left >= end + 0.4:
                ends[index] = right
                tracks[key] = index
                break
        else:
            tracks[key] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def route(row):
    drawing = row.drawing
    nets = {}
    for net, x, y, side in row.pins:
        nets.setdefault(net, []).append((x, y, side))

    # a lone pin of an inner net (the NAND's middle node) needs no wire
    nets = {net: pins for net, pins in nets.items() if len(pins) > 1 or net in PORTS}
    strap_pins = {net: [(x, y) for x, y, _ in nets[net]] for net in STRAP_Y if net in nets}

    for net in RESISTOR_NETS:
        xs = [x for x, _, _ in nets.pop(net)]
        drawing.paint("li", min(xs) - 0.085, RESISTOR_Y - 0.085, max(xs) + 0.085, RESISTOR_Y + 0.085)

    # Straps: each pin is brought on li to its strap's height, where it alone has a contact.
    straps = {net: [x for x, _, _ in nets.pop(net)] for net in STRAP_Y if net in nets}
    for net, xs in straps.items():
        level = STRAP_Y[net]
        for other, other_xs in straps.items():
            if other == net or STRAP_Y[other] != level:
                continue
            if min(xs) < max(other_xs) + 0.5 and min(other_xs) < max(xs) + 0.5:
                raise ValueError(f"the straps of {net} and {other} meet at {level} um")
        crossed = [other for other, pins in nets.items() for x, y, _ in pins
                   if abs(y - level) < 0.4 and min(xs) - 0.3 < x < max(xs) + 0.3]
        if crossed:
            raise ValueError(f"the strap of {net} would cross the pins of {crossed}")
    for net, xs in straps.items():
        level = STRAP_Y[net]
        for x, y in strap_pins[net]:
            if abs(y - level) > 1e-9:
                drawing.paint("li", x - 0.085, min(y, level) - 0.085, x + 0.085, max(y, level) + 0.085)
            drawing.square("mcon", x, level, 0.085)
        drawing.paint("m1", min(xs) - 0.145, level - 0.115, max(xs) + 0.145, level + 0.115)

    for net in BUS_NETS:
        xs = [x for x, _, _ in nets.pop(net)]
        for x in xs:
            drawing.square("mcon", x, BUS_Y, 0.085)
            drawing.square("m1", x, BUS_Y, 0.145, 0.115)
        drawing.paint("m1", min(xs) - 0.145, BUS_Y - 0.115, max(xs) + 0.145, BUS_Y + 0.115)

    channels = {}
    undecided = []
    for net, pins in nets.items():
        sides = {side for _, _, side in pins}
        if {"top", "bottom"} <= sides:
            if "flex" not in sides:
                raise ValueError(f"{net} has pins above and below but no gate or strap to cross the row")
            channels[net] = ("top", "bottom")
        elif "top" in sides:
            channels[net] = ("top",)
        elif "bottom" in sides:
            channels[net] = ("bottom",)
        else:
            undecided.append(net)

    # nets reached from the gap alone go to the emptier channel over their span
    def span(net):
        xs = [x for x, _, _ in nets[net]]
        return min(xs) - 0.13, max(max(xs) + 0.13, min(xs) + 1.2)

    def crowding(channel, left, right):
        return sum(1 for other, chosen in channels.items() if channel in chosen
                   and span(other)[0] < right and span(other)[1] > left)

    for net in sorted(undecided, key=lambda net: span(net)[0] - span(net)[1]):
        left, right = span(net)
        channels[net] = ("top",) if crowding("top", left, right) <= crowding("bottom", left, right) else ("bottom",)

    track_count = {}
    track_of = {}
    for channel in ("top", "bottom"):
        intervals = [(*span(net), net) for net, chosen in channels.items() if channel in chosen]
        tracks, count = assign_tracks(intervals)
        track_count[channel] = count
        for net, index in tracks.items():
            track_of[(net, channel)] = index

    def track_y(channel, index):
        return TOP_TRACK_Y + TRACK * index if channel == "top" else BOTTOM_TRACK_Y - TRACK * index

    for net, chosen in sorted(channels.items()):
        for channel in chosen:
            y_track = track_y(channel, track_of[(net, channel)])
            left, right = span(net)
            drawing.paint("m1", left, y_track - 0.16, right, y_track + 0.16)
            for x, y, side in nets[net]:
                if side not in (channel, "flex"):
                    continue
                drawing.paint("m2", x - 0.13, min(y, y_track) - 0.18, x + 0.13, max(y, y_track) + 0.18)
                drawing.square("via1", x, y_track, 0.13)
        for x, y, side in nets[net]:
            via_stack(drawing, x, y)
        if net in PORTS:
            channel = chosen[0]
            drawing.label(net, "metal1", span(net)[0] + 0.3, track_y(channel, track_of[(net, channel)]),
                          PORTS.index(net) + 1)
    return track_count


def build(output):
    row = Row()
    end_slot = row.place(devices())
    x0, x1 = -0.6, end_slot * SLOT
    row.draw_rails(x0, x1)
    tracks = route(row)
    drawing = row.drawing

    # supply labels on the rails
    drawing.label("VDD", "metal1", x0 + 0.3, VDD_Y, PORTS.index("VDD") + 1)
    drawing.label("VSS", "metal1", x0 + 0.3, VSS_Y, PORTS.index("VSS") + 1)

    # guard ring clear of the channels, tied to the VSS tap row
    top = TOP_TRACK_Y + TRACK * max(tracks["top"] - 1, 0) + 0.9
    bottom = BOTTOM_TRACK_Y - TRACK * max(tracks["bottom"] - 1, 0) - 0.9
    left, right = x0 - 1.0, x1 + 1.0
    row.draw_ring(left, bottom, right, top)
    drawing.paint("psd", left, VSS_Y - 0.205, right, VSS_Y + 0.205)
    drawing.paint("li", left, VSS_Y - 0.165, right, VSS_Y + 0.165)

    output.mkdir(parents=True, exist_ok=True)
    script = output / f"{CELL}.tcl"
    script.write_text("\n".join([
        "snap internal",
        f"cellname rename (UNNAMED) {CELL}",
        f"load {CELL}",
        *drawing.commands,
        "select top cell",
        "expand",
        f"save {output.resolve()}/{CELL}.mag",
        f"gds write {output.resolve()}/{CELL}.gds",
        "quit -noprompt",
    ]) + "\n")

    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(output / f"{CELL}.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, cwd=output)
    if result.returncode != 0 or not (output / f"{CELL}.mag").is_file():
        print(f"magic failed, see {output}/{CELL}.log", file=sys.stderr)
        return 1
    width, height = right - left, top - bottom
    print(f"{CELL}: {row.fets} transistors, {tracks['top']} + {tracks['bottom']} tracks, "
          f"{width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")))
