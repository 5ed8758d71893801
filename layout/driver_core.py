#!/usr/bin/env python3
import glob
import math
import os
import re
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "met1res": (68, 13),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, spacing and the enclosure of each cut by the layers around it
CUT = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}
TRACK_PITCH = 0.7
ISLAND = 2.5          # met1 over the head contacts at a Kelvin end
NECK = 1.0            # met1 resistor between the Kelvin tap and the current strap
SHARED_LIMIT = 0.2    # ohm of metal that a sense path may share with the output current
HELD_NETS = ("VHN", "VHP", "n_gfb", "p_gfb")
TRACK_WIDTH = 0.3
RISER_PITCH = 1.0
RISER_WIDTH = 0.4


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def highest_sheet_resistance(folder=None):
    """Highest metal sheet resistance in ohm/sq over the kit's resistor corners."""
    if folder is None:
        folder = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/ngspice/r+c")
    # the __lin files hold only the linear capacitor terms
    paths = sorted(path for path in glob.glob(os.path.join(folder, "res_*.spice")) if not path.endswith("__lin.spice"))
    if not paths:
        raise SystemExit(f"{folder}: no resistor corner files")
    sheet = {}
    for path in paths:
        found = {}
        with open(path) as corner:
            for line in corner:
                match = re.match(r"\+\s*rm([1-4])\s*=\s*([0-9.]+)\s*$", line)
                if match:
                    found["met" + match.group(1)] = float(match.group(2))
        missing = [layer for layer in ("met1", "met2", "met3", "met4") if layer not in found]
        if missing:
            raise SystemExit(f"{path}: no sheet resistance for {' '.join(missing)}")
        for layer, value in found.items():
            sheet[layer] = max(sheet.get(layer, 0.0), value)
    return sheet


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.placed = set()

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if layer in CUT:
            # overlapping arrays must not draw a cut twice, or the cuts merge
            if (layer, x0, y0) in self.placed:
                return
            self.placed.add((layer, x0, y0))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUT[layer]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        left = (x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    def via(self, x, y, lower, upper):
        """A single via stack centred on (x, y) from metal `lower` to metal `upper` (0 is li)."""
        for level in range(lower, upper):
            cut = ["mcon", "via1", "via2", "via3"][level]
            size = CUT[cut][0]
            self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        pads = {0: (0.17, 0.17), 1: (0.29, 0.32), 2: (0.32, 0.37), 3: (0.4, 0.4), 4: (0.4, 0.4)}
        for level in range(lower, upper + 1):
            if level == 0:
                continue
            width, height = pads[level]
            self.rect("met%d" % level, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def stack(self, x0, y0, x1, y1, lower, upper, inset=0.1):
        """Metal from `lower` to `upper` over one box, joined by via arrays on
        a grid common to the whole cell, so that overlapping stacks agree."""
        for level in range(lower, upper + 1):
            self.rect("li" if level == 0 else "met%d" % level, x0, y0, x1, y1)
        for level in range(lower, upper):
            cut = ["mcon", "via1", "via2", "via3"][level]
            size, space = CUT[cut]
            pitch = 2 * (size + space)     # coarse enough for every cut size
            xs = [x * pitch for x in range(math.ceil((x0 + inset) / pitch), math.floor((x1 - inset - size) / pitch) + 1)]
            ys = [y * pitch for y in range(math.ceil((y0 + inset) / pitch), math.floor((y1 - inset - size) / pitch) + 1)]
            if not xs or not ys:
                self.cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
            for x in xs:
                for y in ys:
                    self.rect(cut, x, y, x + size, y + size)

    def label(self, layer, text, x, y, size=1.0):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)),
                                      (snap(x + size / 2), snap(y + size / 2)),
                                      layer=number, datatype=datatype))


# DEVICE ROWS
# A strip is one diffusion with its fingers: (w of a finger, l of each finger,
# nets of the source/drain regions, nets of the gates).
SD = 0.29       # source/drain region between two gates
STRIP_GAP = 1.6
TAP_GAP = 0.6
TAP_HEIGHT = 0.5


class Row:
    """One row of strips of one type. `up` = +1 puts the diffusion above the
    baseline, with the tap and the source/drain channel below it and the
    gates above; -1 mirrors it."""

    def __init__(self, layout, kind, strips, x, base, up):
        self.layout = layout
        self.kind = kind
        self.strips = strips
        self.x = x
        self.base = base
        self.up = up
        self.pins_sd = []        # (net, x, y) into the source/drain channel
        self.pins_gate = []      # (net, x) into the gate channel
        self.tap_x = []
        self.height = max(strip[0] for strip in strips)
        self.gate_line = self.height + 0.3      # bottom of the gate contacts
        self.width = 0.0
        for w, lengths, sd_nets, gate_nets in strips:
            self.width += sum(lengths) + SD * len(sd_nets) + STRIP_GAP
        self.width += STRIP_GAP

    def y(self, local):
        return self.base + self.up * local

    def rect(self, layer, x0, y0, x1, y1):
        self.layout.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def cuts(self, layer, x0, y0, x1, y1):
        self.layout.cuts(layer, x0, self.y(y0), x1, self.y(y1))

    @property
    def gate_edge(self):
        """Outer edge of the gate contacts, toward the gate channel."""
        return self.y(self.gate_line + 1.2)

    @property
    def tap_edge(self):
        return self.y(-TAP_GAP - TAP_HEIGHT)

    def draw(self):
        layout = self.layout
        implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        x = self.x + STRIP_GAP
        self.tap_x.append(self.x + STRIP_GAP / 2)
        for w, lengths, sd_nets, gate_nets in self.strips:
            left = x
            for index, net in enumerate(sd_nets):
                centre = x + SD / 2
                self.cuts("licon", centre - 0.085, 0.08, centre + 0.085, w - 0.08)
                self.rect("li", centre - 0.085, 0, centre + 0.085, w)
                self.cuts("mcon", centre - 0.085, 0.08, centre + 0.085, w - 0.08)
                self.rect("met1", centre - 0.145, 0, centre + 0.145, w)
                self.pins_sd.append((net, centre, self.y(0.1)))
                x += SD
                if index < len(gate_nets):
                    length = lengths[index]
                    gate = x + length / 2
                    self.rect("poly", x, -0.13, x + length, self.gate_line + 0.25)
                    self.rect("licon", gate - 0.085, self.gate_line, gate + 0.085, self.gate_line + 0.17)
                    self.rect("li", gate - 0.085, self.gate_line - 0.12, gate + 0.085, self.gate_line + 0.29)
                    self.rect("mcon", gate - 0.085, self.gate_line, gate + 0.085, self.gate_line + 0.17)
                    self.rect("met1", gate - 0.145, self.gate_line - 0.03, gate + 0.145, self.gate_line + 0.32)
                    if self.up < 0:
                        centre_y = self.y(self.gate_line + 0.145)
                        layout.rect("via1", gate - 0.075, centre_y - 0.075, gate + 0.075, centre_y + 0.075)
                        layout.rect("met2", gate - 0.16, centre_y - 0.185, gate + 0.16, centre_y + 0.185)
                        layout.rect("via2", gate - 0.1, centre_y - 0.1, gate + 0.1, centre_y + 0.1)
                    self.pins_gate.append((gate_nets[index], gate))
                    x += length
            self.rect("diff", left, 0, x, w)
            self.tap_x.append(x + STRIP_GAP / 2)
            x += STRIP_GAP
        right = self.x + self.width

        # implants, thick oxide and the tap strip
        first = self.x + STRIP_GAP
        last = right - STRIP_GAP
        self.rect(implant, first - 0.125, -0.125, last + 0.125, self.height + 0.125)
        if self.kind == "n":
            self.rect("hvntm", first - 0.185, -0.185, last + 0.185, self.height + 0.185)
        self.rect("npc", first - 0.1, self.gate_line - 0.1, last + 0.1, self.gate_line + 0.27)
        tap0, tap1 = -TAP_GAP - TAP_HEIGHT, -TAP_GAP
        self.rect("tap", self.x, tap0, right, tap1)
        self.rect(tap_implant, self.x - 0.125, tap0 - 0.125, right + 0.125, tap1 + 0.125)
        self.cuts("licon", self.x + 0.1, tap0 + 0.08, right - 0.1, tap1 - 0.08)
        self.rect("li", self.x, tap0, right, tap1)
        far0, far1 = self.gate_line + 0.6, self.gate_line + 1.1
        self.rect("tap", self.x, far0, right, far1)
        self.rect(tap_implant, self.x - 0.125, far0 - 0.125, right + 0.125, far1 + 0.125)
        self.cuts("licon", self.x + 0.1, far0 + 0.08, right - 0.1, far1 - 0.08)
        self.rect("li", self.x, far0, right, far1)
        for edge in (self.x, right - TAP_HEIGHT):
            self.rect("tap", edge, tap0, edge + TAP_HEIGHT, far1)
            self.rect(tap_implant, edge - 0.125, tap0 - 0.125, edge + TAP_HEIGHT + 0.125, far1 + 0.125)
            self.rect("li", edge, tap0, edge + TAP_HEIGHT, far1)
        for x in self.tap_x:
            self.cuts("mcon", x - 0.085, tap0 + 0.08, x + 0.085, tap1 - 0.08)
            self.rect("met1", x - 0.145, tap0 + 0.02, x + 0.145, tap1 - 0.02)
        supply = "VSS" if self.kind == "n" else "VDD"
        self.pins_sd += [(supply, x, self.y((tap0 + tap1) / 2)) for x in self.tap_x]


class Channel:
    """Horizontal metal2 tracks between two edges, one net to a track segment.
    Pins are vertical stubs that come in from one edge (met1 or met3)."""

    def __init__(self, layout, edge, toward):
        self.layout = layout
        self.edge = edge          # y of the row edge the tracks start from
        self.toward = toward      # +1 when tracks are stacked upward from the edge
        self.stubs = []           # (net, x, y_from, layer)
        self.extent = {}          # net -> [xmin, xmax]
        self.tracks = {}

    def add(self, net, x, y_from, layer):
        self.stubs.append((net, x, y_from, layer))
        span = self.extent.setdefault(net, [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)

    def reach(self, net, x):
        span = self.extent.setdefault(net, [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)

    def assign(self):
        """Left-edge packing of the net spans onto tracks."""
        # The held inputs, and the switched inputs that join them while a loop
        # is off, get a track of their own between two empty ones. Beside the
        # delayed enable a held track took 21 fF, a 10 mV step at enable.
        ends = []
        for net in HELD_NETS:
            if net in self.extent:
                ends += [float("inf")] * 3
                self.tracks[net] = len(ends) - 2
        for net, (x0, x1) in sorted(self.extent.items(), key=lambda item: item[1][0]):
            if net in self.tracks:
                continue
            for index, end in enumerate(ends):
                if end + 0.8 < x0:
                    ends[index] = x1
                    self.tracks[net] = index
                    break
            else:
                self.tracks[net] = len(ends)
                ends.append(x1)
        self.count = len(ends)

    def track_y(self, net):
        return snap(self.edge + self.toward * (0.8 + self.tracks[net] * TRACK_PITCH))

    @property
    def far_edge(self):
        return snap(self.edge + self.toward * (0.8 + self.count * TRACK_PITCH + 0.4))

    def draw(self):
        layout = self.layout
        for net, (x0, x1) in self.extent.items():
            y = self.track_y(net)
            layout.rect("met2", x0 - 0.3, y - TRACK_WIDTH / 2, x1 + 0.3, y + TRACK_WIDTH / 2)
        for net, x, y_from, layer in self.stubs:
            y = self.track_y(net)
            width = 0.29 if layer == "met1" else 0.4
            beyond = 1 if y > y_from else -1
            end = y + beyond * (0.16 if layer == "met1" else 0.2)
            layout.rect(layer, x - width / 2, y_from, x + width / 2, end)
            if layer == "met1":
                layout.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            else:
                layout.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# AMPLIFIER DEVICES
def strips_sink_p():
    """PMOS of the sink amplifier (prefix n_) and of the interlock."""
    return [
        (10, [2] * 4, ["n_tail", "VDD", "IBN", "VDD", "n_tail"], ["IBN"] * 4),   # bias and tail, interleaved
        (10, [10], ["VDD", "n_clamp"], ["IBN"]),
        (14, [14] * 8, ["n_x1", "n_tail", "n_d2", "n_tail"] * 2 + ["n_x1"], ["VHN", "n_gfb", "n_gfb", "VHN"] * 2),  # ABBAABBA
        (1, [4], ["VDD", "n_endn"], ["snk_en"]),
        (2, [0.5], ["VDD", "n_end"], ["n_endn"]),
        (2, [0.5, 0.5], ["VDD", "n_selfbn", "VDD"], ["snk_en", "n_end"]),
        (2, [0.5], ["VDD", "n_selfb"], ["n_selfbn"]),
        (4, [0.5, 0.5], ["VDD", "n_inm", "n_selin"], ["snk_en", "n_end"]),
        (10, [0.5], ["VDD", "n_src2"], ["snk_enb"]),
        (10, [2] * 8, ["n_src2", "gn"] * 4 + ["n_src2"], ["IBN"] * 8),
        (2, [0.5, 0.5], ["VDD", "snk_enb", "VDD"], ["EN_SNK", "EN_SRCB"]),
        (2, [0.5], ["VDD", "snk_en"], ["snk_enb"]),
        (2, [0.5, 0.5], ["VDD", "src_enb", "VDD"], ["EN_SRC", "EN_SNKB"]),
        (2, [0.5], ["VDD", "src_en"], ["src_enb"]),
    ]


def strips_source_p():
    return [
        (10, [10] * 8, ["p_d2", "VDD", "p_x1", "VDD"] * 2 + ["p_d2"], ["p_d2"] * 8),     # mirror load, ABBAABBA
        (2, [1], ["FBP", "p_gfb"], ["p_selfbn"]),
        (0.5, [0.5], ["p_gfb", "VHP"], ["p_selinn"]),
        (1, [4], ["VDD", "p_endn"], ["src_en"]),
        (2, [0.5], ["VDD", "p_end"], ["p_endn"]),
        (2, [0.5, 0.5], ["VDD", "p_selfbn", "VDD"], ["src_en", "p_end"]),
        (4, [0.5, 0.5], ["VDD", "p_inm", "p_selin"], ["src_en", "p_end"]),
        (2, [0.5], ["VDD", "p_selinn"], ["p_selin"]),
        (12, [1, 1], ["p_src6", "gp", "p_src6"], ["p_x1", "p_x1"]),
        (10, [0.5, 0.5], ["VDD", "p_src6", "VDD"], ["src_enb", "src_enb"]),
        (15, [1] * 20, ["VDD", "p_clamp"] * 10 + ["VDD"], ["p_clamp"] * 20),
        (4, [0.5], ["p_clamp", "gp"], ["p_end"]),
        (0.5, [0.5], ["p_x1", "p_d2"], ["src_en"]),       # first-stage preset
    ]


def strips_sink_n():
    return [
        (10, [20] * 4, ["n_d2", "VSS", "n_x1", "VSS", "n_d2"], ["n_d2"] * 4),    # mirror load, ABBA
        (1, [1], ["FBN", "n_gfb"], ["n_selfb"]),
        (0.5, [0.5], ["n_gfb", "VHN"], ["n_selin"]),
        (0.5, [4], ["VSS", "n_endn"], ["snk_en"]),
        (1, [0.5], ["VSS", "n_end"], ["n_endn"]),
        (2, [0.5, 0.5], ["n_selfbn", "n_fbm", "VSS"], ["snk_en", "n_end"]),
        (1, [0.5], ["VSS", "n_selfb"], ["n_selfbn"]),
        (1, [0.5, 0.5], ["VSS", "n_selin", "VSS"], ["snk_en", "n_end"]),
        (8, [2, 2], ["n_src6", "gn", "n_src6"], ["n_x1", "n_x1"]),
        (10, [0.5], ["VSS", "n_src6"], ["snk_en"]),
        (20, [1] * 10, ["VSS", "n_clamp"] * 5 + ["VSS"], ["n_clamp"] * 10),
        (2, [0.5], ["n_clamp", "gn"], ["n_endn"]),
        (0.5, [0.5], ["n_x1", "n_d2"], ["snk_enb"]),      # first-stage preset
        (2, [0.5, 0.5], ["snk_enb", "nandn_mid", "VSS"], ["EN_SNK", "EN_SRCB"]),
        (1, [0.5], ["VSS", "snk_en"], ["snk_enb"]),
        (2, [0.5, 0.5], ["src_enb", "nandp_mid", "VSS"], ["EN_SRC", "EN_SNKB"]),
        (1, [0.5], ["VSS", "src_en"], ["src_enb"]),
    ]


def strips_source_n():
    return [
        (4, [2] * 4, ["p_tail", "VSS", "IBP", "VSS", "p_tail"], ["IBP"] * 4),     # bias and tail, interleaved
        (4, [10], ["VSS", "p_clamp"], ["IBP"]),
        (10, [20] * 8, ["p_x1", "p_tail", "p_d2", "p_tail"] * 2 + ["p_x1"], ["VHP", "p_gfb", "p_gfb", "VHP"] * 2),  # ABBAABBA
        (0.5, [4], ["VSS", "p_endn"], ["src_en"]),
        (1, [0.5], ["VSS", "p_end"], ["p_endn"]),
        (2, [0.5, 0.5], ["p_selfbn", "p_fbm", "VSS"], ["src_en", "p_end"]),
        (1, [0.5, 0.5], ["VSS", "p_selin", "VSS"], ["src_en", "p_end"]),
        (1, [0.5], ["VSS", "p_selinn"], ["p_selin"]),
        (10, [0.5], ["VSS", "p_src7"], ["src_en"]),
        (4, [2] * 8, ["p_src7", "gp"] * 4 + ["p_src7"], ["IBP"] * 8),
    ]


# OUTPUT DEVICES
OUT_SD = 0.8    # wider source/drain strips for the output current


def output_device(layout, kind, x0, y0, fingers, w, drain, source, gate):
    """MN or MP: drains up to a bus, sources down to a bus, gates joined by a
    poly bar above the diffusion and contacted at its left end. Returns the
    bus boxes and the gate contact point."""
    length = 1.0
    width = fingers * length + (fingers + 1) * OUT_SD
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    ring = (x0 - 3.5, y0 - 1.7, x0 + width + 1.5, y0 + w + 2.5)     # tap ring, outer edge
    top_bus = (x0 - 1.0, ring[3] + 3.2, x0 + width + 1.0, ring[3] + 6.2)
    bottom_bus = (x0 - 1.0, ring[1] - 6.2, x0 + width + 1.0, ring[1] - 3.2)

    layout.rect("diff", x0, y0, x0 + width, y0 + w)
    layout.rect(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if kind == "n":
        layout.rect("hvntm", x0 - 0.185, y0 - 0.185, x0 + width + 0.185, y0 + w + 0.185)
    for index in range(fingers + 1):
        centre = x0 + index * (OUT_SD + length) + OUT_SD / 2
        layout.cuts("licon", centre - 0.085, y0 + 0.08, centre + 0.085, y0 + w - 0.08)
        layout.rect("li", centre - 0.085, y0, centre + 0.085, y0 + w)
        layout.cuts("mcon", centre - 0.085, y0 + 0.08, centre + 0.085, y0 + w - 0.08)
        if index % 2:
            layout.rect("met1", centre - 0.3, y0, centre + 0.3, top_bus[3])
        else:
            layout.rect("met1", centre - 0.3, bottom_bus[1], centre + 0.3, y0 + w)
            layout.cuts("mcon", centre - 0.2, ring[1] + 0.08, centre + 0.2, ring[1] + 0.42)
        if index < fingers:
            gate_x = centre + OUT_SD / 2
            layout.rect("poly", gate_x, y0 - 0.13, gate_x + length, y0 + w + 1.0)
    layout.rect("poly", x0 - 2.2, y0 + w + 0.5, x0 + width - OUT_SD, y0 + w + 1.0)
    layout.rect("poly", x0 - 2.2, y0 + w + 0.3, x0 - 1.0, y0 + w + 1.2)
    layout.cuts("licon", x0 - 2.1, y0 + w + 0.4, x0 - 1.1, y0 + w + 1.1)
    layout.rect("npc", x0 - 2.3, y0 + w + 0.2, x0 - 0.9, y0 + w + 1.3)
    layout.stack(x0 - 2.2, y0 + w + 0.3, x0 - 1.0, y0 + w + 1.2, 0, 4, inset=0.15)
    gate_point = (x0 - 1.6, y0 + w + 0.75)

    # tap ring tied to the source
    layout.rect("tap", ring[0], ring[1], ring[2], ring[3])
    layout.rect(tap_implant, ring[0] - 0.125, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125)
    inner = (ring[0] + 0.5, ring[1] + 0.5, ring[2] - 0.5, ring[3] - 0.5)
    _hole(layout, "tap", ring, inner)
    _hole(layout, tap_implant, (ring[0] - 0.125, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125),
          (inner[0] + 0.125, inner[1] + 0.125, inner[2] - 0.125, inner[3] - 0.125))
    _ring(layout, "li", ring, 0.5)
    _ring_cuts(layout, "licon", ring, 0.5)

    for box in (top_bus, bottom_bus):
        layout.stack(*box, 1, 2, inset=0.15)
    return {"drain": top_bus, "source": bottom_bus, "gate": gate_point, "ring": ring}


def _hole(layout, layer, outer, inner):
    """Cut the inner box out of the last shape drawn on `layer` (the rings are drawn as frames)."""
    number, datatype = LAYER[layer]
    for polygon in list(layout.cell.polygons)[::-1]:
        if polygon.layer == number and polygon.datatype == datatype:
            layout.cell.remove(polygon)
            break
    frame = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]),
                          "not", layer=number, datatype=datatype)
    layout.cell.add(*frame)


def _ring(layout, layer, outer, width):
    x0, y0, x1, y1 = outer
    layout.rect(layer, x0, y0, x1, y0 + width)
    layout.rect(layer, x0, y1 - width, x1, y1)
    layout.rect(layer, x0, y0, x0 + width, y1)
    layout.rect(layer, x1 - width, y0, x1, y1)


def _ring_cuts(layout, layer, outer, width):
    x0, y0, x1, y1 = outer
    margin = (width - 0.17) / 2
    layout.cuts(layer, x0 + 0.6, y0 + margin, x1 - 0.6, y0 + width - margin)
    layout.cuts(layer, x0 + 0.6, y1 - width + margin, x1 - 0.6, y1 - margin)
    layout.cuts(layer, x0 + margin, y0 + 0.6, x0 + width - margin, y1 - 0.6)
    layout.cuts(layer, x1 - width + margin, y0 + 0.6, x1 - margin, y1 - 0.6)


def well_ring(layout, ring, deep):
    """N-well around a tap ring: a plain well for MP, or the isolating ring
    over the deep n-well edge for MN. Returns the n-tap box."""
    if not deep:
        well = (ring[0] - 0.5, ring[1] - 0.5, ring[2] + 0.5, ring[3] + 0.5)
        layout.rect("nwell", *well)
        return well, None
    inner = (ring[0] - 1.0, ring[1] - 1.0, ring[2] + 1.0, ring[3] + 1.0)
    dnwell = (ring[0] - 2.5, ring[1] - 2.5, ring[2] + 2.5, ring[3] + 2.5)
    outer = (dnwell[0] - 0.4, dnwell[1] - 0.4, dnwell[2] + 0.4, dnwell[3] + 0.4)
    layout.rect("dnwell", *dnwell)
    layout.rect("nwell", *outer)
    _hole(layout, "nwell", outer, inner)
    tap = (ring[0] - 1.95, ring[1] - 1.95, ring[2] + 1.95, ring[3] + 1.95)
    layout.rect("tap", *tap)
    _hole(layout, "tap", tap, (tap[0] + 0.5, tap[1] + 0.5, tap[2] - 0.5, tap[3] - 0.5))
    grown = (tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    layout.rect("nsdm", *grown)
    _hole(layout, "nsdm", grown, (tap[0] + 0.625, tap[1] + 0.625, tap[2] - 0.625, tap[3] - 0.625))
    _ring(layout, "li", tap, 0.5)
    _ring_cuts(layout, "licon", tap, 0.5)
    return outer, tap


# PASSIVES
SEGMENT_W = 15.0
SEGMENT_L = 64.1
HEAD = 2.4


def poly_segment(layout, x, y, dummy=False):
    """One res_generic_po segment, body from y to y + l; returns the two head boxes."""
    layout.rect("poly", x, y - HEAD, x + SEGMENT_W, y + SEGMENT_L + HEAD)
    if dummy:
        return None
    layout.rect("polyres", x, y, x + SEGMENT_W, y + SEGMENT_L)
    heads = []
    for end, sign in ((y + SEGMENT_L, 1), (y, -1)):
        near, far = end + sign * 0.085, end + sign * (HEAD - 0.1)
        row0, row1 = end + sign * 2.05, end + sign * 2.22
        layout.cuts("licon", x + 0.1, row0, x + SEGMENT_W - 0.1, row1)
        layout.rect("npc", x, row0 - sign * 0.1, x + SEGMENT_W, row1 + sign * 0.1)
        layout.rect("li", x + 0.08, near, x + SEGMENT_W - 0.08, far)
        layout.cuts("mcon", x + 0.1, end + sign * 0.2, x + SEGMENT_W - 0.1, end + sign * (HEAD - 0.2))
        heads.append((x, min(near, far), x + SEGMENT_W, max(near, far)))
    return heads


def mim(layout, x, y, size):
    """MIM capacitor, capm from (x, y); returns the top and bottom plate terminals on met3."""
    layout.rect("capm", x, y, x + size, y + size)
    layout.rect("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    layout.rect("met3", x - 3.0, y - 0.2, x - 0.2, y + 1.8)
    layout.rect("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    layout.cuts("via3", x + 0.4, y + 0.4, x + size - 0.4, y + size - 0.4)
    layout.rect("met4", x - 3.0, y + size - 2.2, x + 0.4, y + size - 0.2)
    layout.rect("met3", x - 3.0, y + size - 2.2, x - 1.7, y + size - 0.2)
    layout.cuts("via3", x - 2.9, y + size - 2.1, x - 1.8, y + size - 0.3)
    return (x - 2.35, y + size - 1.2), (x - 1.6, y + 0.8)


def high_po(layout, x, y, length):
    """res_high_po, w 1.41, body centred on x from y to y + l; returns the two head centres on met1."""
    half = 0.705
    top, bottom = y + length, y
    layout.rect("poly", x - half, bottom - 2.08, x + half, top + 2.08)
    layout.rect("polyres", x - half, bottom, x + half, top)
    layout.rect("rpm", x - half - 0.2, bottom - 2.28, x + half + 0.2, top + 2.28)
    layout.rect("psdm", x - half - 0.2, bottom - 2.28, x + half + 0.2, top + 2.28)
    layout.rect("npc", x - 0.8, bottom - 2.175, x + 0.8, top + 2.175)
    heads = []
    for end, sign in ((top, 1), (bottom, -1)):
        for slot in (-0.355, 0.355):
            layout.rect("licon", x + slot - 0.095, end, x + slot + 0.095, end + sign * 2.0)
        layout.rect("li", x - half, end - sign * 0.08, x + half, end + sign * 2.08)
        layout.cuts("mcon", x - 0.625, min(end, end + sign * 2.0) + 0.01, x + 0.625, max(end, end + sign * 2.0) - 0.01)
        layout.rect("met1", x - 0.655, end - sign * 0.055, x + 0.655, end + sign * 2.05)
        heads.append((x, end + sign * 1.0))
    return heads


# ASSEMBLY
def strap_resistance(sheet, layers, length, width):
    conductance = sum(1.0 / sheet[layer] for layer in layers)
    return length / width / conductance


def build(path):
    layout = Layout("driver_core")
    sheet = highest_sheet_resistance()
    ports = []

    # sense resistors: dummy, RSN top pair, RSP pairs, RSN far pair, dummy
    pitch = SEGMENT_W + 2.0
    order = ["dummy", "n1", "n2", "p1", "p2", "p3", "p4", "n3", "n4", "dummy"]
    array_y = 10.0
    heads = {}
    for index, name in enumerate(order):
        result = poly_segment(layout, index * pitch, array_y, dummy=name == "dummy")
        if result:
            heads[name] = result
    strap_top = array_y + SEGMENT_L + 0.085
    strap_height = 6.0
    top_straps = {}
    for pair, net in ((("n1", "n2"), "SNSN"), (("p3", "p4"), "SNSP")):
        x0 = heads[pair[0]][0][0]
        x1 = heads[pair[1]][0][2]
        box = (x0 + 0.05, strap_top, x1 - 0.05, strap_top + strap_height)
        layout.stack(*box, 1, 2, inset=0.15)
        top_straps[net] = box

    # Kelvin ends: the tap stays on the island over the head contacts, and a
    # met1 resistor joins the island to the strap that carries the current out
    islands = {}
    for pair, tap, port in ((("p1", "p2"), "VDDS", "VDDP"), (("n3", "n4"), "VSSS", "VSSP")):
        x0 = heads[pair[0]][0][0] + 0.05
        x1 = heads[pair[1]][0][2] - 0.05
        neck = strap_top + ISLAND
        layout.rect("met1", x0, strap_top, x1, neck + NECK)
        layout.rect("met1res", x0, neck, x1, neck + NECK)
        current = (x0, neck + NECK, x1, strap_top + strap_height)
        layout.stack(*current, 1, 2, inset=0.15)
        gap = (heads[pair[0]][0][2] + heads[pair[1]][0][0]) / 2
        layout.via(gap, strap_top + ISLAND / 2, 1, 2)
        ports += [("met2", tap, (gap, strap_top + ISLAND / 2)), ("met2", port, current)]
        islands[tap] = x1 - x0

    bottom = array_y - 0.085
    bar = 8.0
    for pair in (("n1", "n2"), ("n3", "n4")):
        box = (heads[pair[0]][1][0] + 0.05, bottom - bar, heads[pair[1]][1][2] - 0.05, bottom)
        layout.stack(*box, 1, 3, inset=0.15)
    layout.stack(heads["n2"][1][0], bottom - bar, heads["n3"][1][2], bottom - bar + 5.0, 2, 3, inset=0.15)
    layout.rect("met1", heads["p1"][1][0] + 0.05, bottom - bar, heads["p4"][1][2] - 0.05, bottom)

    # sense metal at the kit's highest sheet resistance: at the device end the
    # strap from the source stack at its centre to each head, two halves in
    # parallel, and at the Kelvin end the island under the tap
    half = pitch / 2
    shared = {}
    for side, tap in (("sink", "VSSS"), ("source", "VDDS")):
        device_end = strap_resistance(sheet, ["met1", "met2"], half, strap_height) / 2
        shared[side] = (device_end, strap_resistance(sheet, ["met1"], ISLAND, islands[tap]))
    series_n = strap_resistance(sheet, ["met2", "met3"], 6 * pitch, 5.0)
    series_p = strap_resistance(sheet, ["met1"], 2 * pitch, bar)

    # output devices over their sense pairs
    out_y = strap_top + strap_height + 14.0
    tap_n = ((top_straps["SNSN"][0] + top_straps["SNSN"][2]) / 2, (top_straps["SNSN"][1] + top_straps["SNSN"][3]) / 2)
    tap_p = ((top_straps["SNSP"][0] + top_straps["SNSP"][2]) / 2, (top_straps["SNSP"][1] + top_straps["SNSP"][3]) / 2)
    mn_width = 10 * 1.0 + 11 * OUT_SD
    mp_width = 20 * 1.0 + 21 * OUT_SD
    mn = output_device(layout, "n", tap_n[0] - mn_width / 2, out_y, 10, 20.0, "SNK", "SNSN", "gn")
    mp = output_device(layout, "p", tap_p[0] - mp_width / 2, out_y + 5.0, 20, 15.0, "SRC", "SNSP", "gp")
    mn_well, mn_ntap = well_ring(layout, mn["ring"], deep=True)
    mp_well, _ = well_ring(layout, mp["ring"], deep=False)
    for device, tap, well in ((mn, tap_n, mn_well), (mp, tap_p, mp_well)):
        source = device["source"]
        layout.stack(tap[0] - 3.0, tap[1], tap[0] + 3.0, source[3], 1, 2, inset=0.15)
        layout.rect("hvi", well[0] - 0.6, well[1] - 0.6, well[2] + 0.6, well[3] + 0.6)
    ports += [("met2", "SNK", mn["drain"]), ("met2", "SRC", mp["drain"]),
              ("met2", "SNSN", tap_n), ("met2", "SNSP", tap_p)]

    # amplifier rows: PMOS below, NMOS above, channels between
    amp_y = max(mn["drain"][3], mp["drain"][3]) + 12.0
    p_strips = strips_sink_p() + strips_source_p()
    n_strips = strips_sink_n() + strips_source_n()
    bottom_row = Row(layout, "p", p_strips, 0.0, 0.0, +1)
    top_row = Row(layout, "n", n_strips, 0.0, 0.0, -1)

    row_right = max(bottom_row.width, top_row.width)
    riser_nets = []

    def channel_nets(row, which):
        if which == "sd":
            return [pin[0] for pin in row.pins_sd]
        return [pin[0] for pin in row.pins_gate]

    # draw rows at trial positions to collect pins, then place for real
    scratch = Layout("scratch")
    trial_bottom = Row(scratch, "p", p_strips, 0.0, 0.0, +1)
    trial_top = Row(scratch, "n", n_strips, 0.0, 100.0, -1)
    trial_bottom.draw()
    trial_top.draw()
    nets_a = set(channel_nets(trial_bottom, "sd"))
    nets_b = set(channel_nets(trial_bottom, "gate")) | set(channel_nets(trial_top, "gate"))
    nets_c = set(channel_nets(trial_top, "sd"))
    external = ["VHN", "VHP", "EN_SNK", "EN_SNKB", "EN_SRC", "EN_SRCB", "IBN", "IBP", "VDD", "VSS",
                "gn", "gp", "FBN", "FBP", "n_x1", "p_x1", "n_endn", "p_endn"]
    for net in sorted(nets_a | nets_b | nets_c):
        count = (net in nets_a) + (net in nets_b) + (net in nets_c)
        if count > 1 or net in external:
            riser_nets.append(net)
    riser_x = {net: snap(row_right + 3.0 + index * RISER_PITCH) for index, net in enumerate(riser_nets)}

    def fill(channel, row_pins, layer):
        for pin in row_pins:
            channel.add(pin[0], pin[1], pin[2] if len(pin) > 2 else 0, layer)
        for net in channel.extent:
            if net in riser_x:
                channel.reach(net, riser_x[net])
        channel.assign()

    trial_a = Channel(scratch, 0, -1)
    fill(trial_a, trial_bottom.pins_sd, "met1")
    trial_b = Channel(scratch, 0, +1)
    fill(trial_b, [(n, x, 0) for n, x in trial_bottom.pins_gate] + [(n, x, 0) for n, x in trial_top.pins_gate], "met1")
    trial_c = Channel(scratch, 0, +1)
    fill(trial_c, trial_top.pins_sd, "met1")

    # real placement
    base_a = amp_y + 0.8 + trial_a.count * TRACK_PITCH + 0.4 + TAP_GAP + TAP_HEIGHT
    bottom_row = Row(layout, "p", p_strips, 0.0, base_a, +1)
    bottom_row.draw()
    channel_b_start = bottom_row.gate_edge
    base_top = channel_b_start + 0.8 + trial_b.count * TRACK_PITCH + 0.4 + trial_top.gate_line + 1.2
    top_row = Row(layout, "n", n_strips, 0.0, base_top, -1)
    top_row.draw()

    channel_a = Channel(layout, bottom_row.tap_edge, -1)
    fill(channel_a, bottom_row.pins_sd, "met1")
    channel_b = Channel(layout, channel_b_start, +1)
    for net, x in bottom_row.pins_gate:
        channel_b.add(net, x, bottom_row.y(bottom_row.gate_line + 0.1), "met1")
    for net, x in top_row.pins_gate:
        channel_b.add(net, x, top_row.y(top_row.gate_line - 0.06), "met3")
    for net in channel_b.extent:
        if net in riser_x:
            channel_b.reach(net, riser_x[net])
    channel_b.assign()
    channel_c = Channel(layout, top_row.tap_edge, +1)
    fill(channel_c, top_row.pins_sd, "met1")
    for channel in (channel_a, channel_b, channel_c):
        channel.draw()

    amp_bottom = channel_a.far_edge
    amp_top = channel_c.far_edge
    riser_right = max(riser_x.values()) + 1.0
    layout.rect("nwell", -0.5, bottom_row.tap_edge - 0.5, bottom_row.width + 0.5,
                bottom_row.y(bottom_row.gate_line + 1.1) + 0.5)
    layout.rect("hvi", -1.5, amp_bottom - 1.0, riser_right + 1.0, amp_top + 1.0)

    # risers: attachment heights per net
    attach = {net: [] for net in riser_nets}
    for channel in (channel_a, channel_b, channel_c):
        for net in channel.extent:
            if net in riser_x:
                y = channel.track_y(net)
                attach[net].append(y)
                layout.rect("via2", riser_x[net] - 0.1, y - 0.1, riser_x[net] + 0.1, y + 0.1)

    # ports that leave at the top edge
    top_edge = amp_top + 3.0
    for net in ["VHN", "VHP", "EN_SNK", "EN_SNKB", "EN_SRC", "EN_SRCB", "IBN", "IBP", "VDD", "VSS", "gn", "gp"]:
        attach[net].append(top_edge)
        ports.append(("met3", net.upper(), (riser_x[net], top_edge - 0.5)))

    # passives below the risers, clear of the met4 runs, joined by met2 runs and met1 jogs
    column = riser_right - 45.0
    bands = [snap(bottom_row.y(3.0 + 1.5 * index)) for index in range(8)]
    floor = amp_bottom - 110.0
    cc_n = mim(layout, column + 6.0, floor, 31.0)
    cc_p = mim(layout, column + 6.0, floor + 38.0, 33.0)
    dly_n = mim(layout, column + 6.0, floor + 78.0, 8.0)
    dly_p = mim(layout, column + 6.0, floor + 93.0, 8.0)
    rz_n = high_po(layout, column - 6.0, cc_n[1][1] + 2.08, 20.0)
    rz_p = high_po(layout, column - 10.0, cc_p[1][1] + 2.08, 20.0)

    links = [("n_x1", cc_n[0], "met3"), ("n_endn", dly_n[0], "met3"), ("VSS", dly_n[1], "met3"),
             ("p_x1", cc_p[0], "met3"), ("p_endn", dly_p[0], "met3"), ("VSS", dly_p[1], "met3"),
             ("gn", rz_n[0], "met1"), ("gp", rz_p[0], "met1")]
    jog_x = riser_right + 2.0
    for index, (net, (tx, ty), layer) in enumerate(links):
        y = snap(bands[index])
        x = riser_x[net]
        jog = snap(jog_x + index * 1.5)
        attach[net].append(y)
        layout.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        layout.rect("met2", x - 0.3, y - 0.15, jog + 0.3, y + 0.15)
        layout.via(jog, y, 1, 2)
        layout.rect("met1", jog - 0.145, min(y, ty) - 0.16, jog + 0.145, max(y, ty) + 0.16)
        layout.via(jog, ty, 1, 2)
        layout.rect("met2", min(jog, tx) - 0.3, ty - 0.15, max(jog, tx) + 0.3, ty + 0.15)
        if layer == "met3":
            layout.via(tx, ty, 2, 3)
        else:
            layout.via(tx, ty, 1, 2)
    for res, cap in ((rz_n, cc_n), (rz_p, cc_p)):
        (rx, ry), (cx, cy) = res[1], cap[1]
        layout.via(rx, ry, 1, 2)
        layout.rect("met2", rx - 0.3, ry - 0.15, cx + 0.3, ry + 0.15)
        layout.rect("met2", cx - 0.15, min(ry, cy) - 0.15, cx + 0.15, max(ry, cy) + 0.15)
        layout.via(cx, cy, 2, 3)

    # long runs on met4: gates of MN and MP, Kelvin sense lines, VDD for the isolation ring
    runs = [("gn", mn["gate"]), ("gp", mp["gate"]), ("FBN", tap_n), ("FBP", tap_p)]
    for index, (net, (tx, ty)) in enumerate(runs):
        y = snap(amp_bottom - 2.0 - index * 1.5)
        x = riser_x[net]
        attach[net].append(y)
        layout.via(x, y, 3, 4)
        layout.rect("met4", min(x, tx) - 0.3, y - 0.3, max(x, tx) + 0.3, y + 0.3)
        layout.via(tx, y, 3, 4)
        layout.rect("met3", tx - 0.3, min(y, ty) - 0.3, tx + 0.3, max(y, ty) + 0.3)
        if net.startswith("FB"):
            ports.append(("met3", net, (tx, ty)))
    vdd_x = mn_ntap[0] + 0.25
    vdd_top = channel_a.track_y("VDD")
    layout.rect("via2", vdd_x - 0.1, vdd_top - 0.1, vdd_x + 0.1, vdd_top + 0.1)
    layout.rect("met3", vdd_x - 0.2, mn_ntap[3] - 0.5, vdd_x + 0.2, vdd_top + 0.2)
    layout.via(vdd_x, mn_ntap[3] - 0.25, 0, 3)
    if vdd_x < min(channel_a.extent["VDD"]) - 0.3:
        raise SystemExit("VDD track does not reach the isolation ring")

    for net, heights in attach.items():
        if not heights:
            continue
        x = riser_x[net]
        layout.rect("met3", x - RISER_WIDTH / 2, min(heights) - 0.2, x + RISER_WIDTH / 2, max(heights) + 0.2)

    # port labels
    for layer, net, where in ports:
        if len(where) == 4:
            where = ((where[0] + where[2]) / 2, (where[1] + where[3]) / 2)
        layout.label(layer, net, *where)

    library = gdstk.Library("driver_core", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    library.write_gds(path)
    for side, (device_end, kelvin_end) in shared.items():
        total = device_end + kelvin_end
        print("sense path %s: %.3f ohm at the device end, %.3f ohm at the Kelvin end, %.3f ohm shared (limit %.1f)"
              % (side, device_end, kelvin_end, total, SHARED_LIMIT))
        if total > SHARED_LIMIT:
            raise SystemExit(f"sense path {side}: {total:.3f} ohm shared with the output current")
    print("series metal between resistor halves: sink %.3f ohm, source %.3f ohm" % (series_n, series_p))

if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/driver_core.gds")
