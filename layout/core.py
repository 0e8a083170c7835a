"""Draws the romslice core (preamp, cmfb and strongarm) from the spice files into one GDS cell."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ["spice/core.spice", "spice/preamp.spice", "spice/cmfb.spice", "spice/strongarm.spice"]
PORTS = "inp inm clk vbn en droop_n clear_n outp outm vcmref vdda vssa".split()

# layers
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# rules and pitches, in nm
GRID = 5
OUTER = 325            # end strip: 60 diff enclosure, 170 licon, 95 to the gate
INNER = 360            # strip between two gates
DIFF_SPACE = 270
ENDCAP = 130
BAR_GAP, BAR = 160, 330
STRIP = 260            # met1 over a source or drain, wide enough for via1
TRACK, TRACK_PITCH = 320, 460
RAIL = 500
TRUNK, TRUNK_PITCH = 400, 800
PLATE_SPACE = 1200     # capm.2b: the MIM bottom plate to any other met3
RING_GAP = 800         # diffusion to the centre of a ring's tap column
TOP_TAP = 1100         # a ring's own top strip, clear of the n-well of the row above


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


# schematic

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: int
    l: int
    params: dict = field(default_factory=dict)


def read_spice(files):
    subckts, current = {}, None
    for file in files:
        lines = (ROOT / file).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split("*")[0].split() if not line.lstrip().startswith("*") else []
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "items": []}
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                current["items"].append((words[0].lower(), nets[:-1], nets[-1], params))
    return subckts


def flatten(subckts, top="core"):
    devices = {}

    def walk(cell, prefix, mapping):
        for name, nets, model, params in subckts[cell]["items"]:
            nets = [mapping.get(net, prefix + net) for net in nets]
            if model in subckts:
                walk(model, prefix + name + ".", dict(zip(subckts[model]["ports"], nets)))
            else:
                devices[prefix + name] = Device(prefix + name, model, nets, nm(float(params["w"])), nm(float(params["l"])), params)

    walk(top, "", {port: port for port in subckts[top]["ports"]})
    return devices


# drawing

class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def spread(low, high, size, pitch, margin):
    """Centres of as many cuts of size at pitch as fit in low..high with margin at both ends."""
    room = high - low - 2 * margin - size
    if room < 0:
        return []
    count = room // pitch + 1
    start = snap(low + margin + size / 2 + (room - (count - 1) * pitch) / 2)
    return [start + i * pitch for i in range(count)]


def snap(value):
    return int(round(value / GRID)) * GRID


@dataclass
class Gate:
    device: Device
    w: int
    l: int
    net: str
    left: str = ""
    right: str = ""
    x: int = 0
    dummy: bool = False
    flip: bool = False      # drain on the left where the neighbours leave the choice
    group: str = ""         # neighbouring fingers of one group share a poly bar
    strips: tuple = ()

    def __post_init__(self):
        self.group = self.group or self.device.name.rstrip("0123456789")


@dataclass
class Strip:
    net: str
    x0: int
    x1: int
    w: int
    outer: int = 0     # -1: the island's left end, +1: its right end
    cx: int = 0


@dataclass
class Track:
    net: str
    y: int
    x0: int
    x1: int
    vias: list = field(default_factory=list)    # x of via1 onto met1
    rail: bool = False


def fingers(name, count):
    return [f"{name}{index}" for index in range(1, count + 1)]


def expand(entries, devices, wmax):
    """The row's gates in order, one for each instance. An entry is an instance, (instance, "flip"),
    a list of instances drawn side by side under one poly bar, ("centroid", list a, list b),
    "dummy" or "|" (a break in the diffusion)."""

    def device(name):
        if name not in devices:
            raise SystemExit(f"{name} is placed but is not in the schematic")
        found = devices[name]
        if found.w > wmax:
            raise SystemExit(f"{name}: a finger of {found.w / 1000} um does not fit a row of {wmax / 1000} um")
        return found

    gates = []
    for entry in entries:
        if entry in ("dummy", "|"):
            gates.append(entry)
        elif isinstance(entry, tuple) and entry[0] == "centroid":
            first, second = list(entry[1]), list(entry[2])
            if len(first) != len(second) or len(first) % 4:
                raise SystemExit(f"centroid of {first[0]} and {second[0]}: two lists of 4, 8, 12 ... fingers")
            # abba baab, two fingers a letter: both devices also span the same number of units,
            # so their drain tracks match
            units = len(first) // 4
            pattern = "abbabaab" * (units // 2) + "abba" * (units % 2)
            groups = {"a": (first, first[0].rstrip("0123456789")), "b": (second, second[0].rstrip("0123456789"))}
            for letter in pattern:
                names, group = groups[letter]
                for _ in range(2):
                    finger = device(names.pop(0))
                    gates.append(Gate(finger, finger.w, finger.l, finger.nets[1], group=group))
        elif isinstance(entry, list):
            group = entry[0].rstrip("0123456789")
            for name in entry:
                finger = device(name)
                gates.append(Gate(finger, finger.w, finger.l, finger.nets[1], group=group))
        else:
            name, *flip = entry if isinstance(entry, tuple) else (entry,)
            finger = device(name)
            gates.append(Gate(finger, finger.w, finger.l, finger.nets[1], flip=bool(flip), group=name))
    return gates


def orient(gates, rail_net):
    """Give each gate its left and right nets so that neighbours share diffusion where they can. A
    plain dummy is wholly on the rail, so it shares diffusion only with a neighbour's rail strip; a
    dummy that must share a live strip is a device of the schematic with its gate and outer end on
    the rail."""
    out, previous, width = [], None, None
    for index, gate in enumerate(gates):
        if gate == "|":
            out.append(gate)
            previous, width = None, None
            continue
        following = next((g for g in gates[index + 1:] if g != "dummy"), None)
        if gate == "dummy":
            model = [g for g in out if isinstance(g, Gate)][-1] if previous else following
            out.append(Gate(model.device, model.w, model.l, rail_net, rail_net, rail_net, dummy=True))
            previous, width = rail_net, model.w
            continue
        drain, source = gate.device.nets[0], gate.device.nets[2]
        if previous in (drain, source) and width == gate.w:
            gate.left = previous
        else:
            after = {following.device.nets[0], following.device.nets[2]} if isinstance(following, Gate) else set()
            options = [n for n in (source, drain) if (drain if n == source else source) in after]
            if len(options) == 1:
                gate.left = options[0]
            elif previous in (drain, source):
                gate.left = previous
            else:
                gate.left = drain if gate.flip else source
        gate.right = drain if gate.left == source else source
        out.append(gate)
        previous, width = gate.right, gate.w
    return out


class Row:
    """One diffusion row. below and above list the nets whose tracks come first, bottom up, with None
    for a blank slot."""

    def __init__(self, name, kind, wmax, entries, below=(), above=(), ring=""):
        """ring: "sides" for tap columns up to the next row's tap strip, "closed" for a strip of
        the row's own on top as well."""
        self.name, self.kind, self.wmax, self.entries, self.ring = name, kind, nm(wmax), entries, ring
        self.order = {"below": list(below), "above": list(above)}
        self.rail_net = "vssa" if kind == "n" else "vdda"

    def build(self, devices):
        gates = orient(expand(self.entries, devices, self.wmax), self.rail_net)
        # along x
        strips, placed, x, island = [], [], 0, None
        for gate in gates:
            if gate == "|":
                island = None
                continue
            joined = island is not None and strips[-1].net == gate.left and island == gate.w
            if not joined:
                if strips:
                    strips[-1].outer = 1
                    strips[-1].x1 = strips[-1].x0 + OUTER
                    x = strips[-1].x1 + DIFF_SPACE
                strips.append(Strip(gate.left, x, x + OUTER, gate.w, -1))
                x += OUTER
            else:
                strips[-1].x1 = strips[-1].x0 + INNER
                x = strips[-1].x1
            gate.x = x
            x += gate.l
            strips.append(Strip(gate.right, x, x + INNER, gate.w))
            gate.strips = (strips[-2], strips[-1])
            placed.append(gate)
            island = gate.w
        strips[-1].outer = 1
        strips[-1].x1 = strips[-1].x0 + OUTER
        self.gates, self.strips, self.width = placed, strips, strips[-1].x1
        for strip in strips:
            strip.cx = (strip.x0 + strip.x1) // 2
            if strip.outer:
                strip.cx = strip.x0 + 145 if strip.outer == -1 else strip.x1 - 145
        groups = []
        for gate in placed:
            last = groups[-1][-1] if groups else None
            if last and last.group == gate.group and last.dummy == gate.dummy and gate.x - last.x - last.l <= INNER:
                groups[-1].append(gate)
            else:
                groups.append([gate])
        self.groups = [(group, group[len(group) // 2].x + group[len(group) // 2].l // 2) for group in groups]
        # met2 tracks: sources and drains below the bars (the rail's net goes straight to the rail), gates above
        below, above = {}, {}
        for strip in strips:
            if strip.net != self.rail_net:
                below.setdefault(strip.net, []).append(strip.cx)
        for group, stub in self.groups:
            above.setdefault(group[0].net, []).append(stub)
        wide = max(g.w for g in placed)
        first = RAIL + 140 + TRACK // 2 + 50
        slot_below, count = self.slots(below, self.order["below"])
        self.track_y = {net: first + i * TRACK_PITCH for net, i in slot_below.items()}
        tracks_top = first + (count - 1) * TRACK_PITCH + TRACK // 2 + 60 if below else 0
        self.top_of_diff = max(RAIL + 250 + wide, tracks_top)
        gfirst = self.top_of_diff + BAR_GAP + BAR + 140 + TRACK // 2 + 60
        slot_above, count = self.slots(above, self.order["above"])
        self.gate_y = {net: gfirst + i * TRACK_PITCH for net, i in slot_above.items()}
        self.height = gfirst + (count - 1) * TRACK_PITCH + TRACK // 2 + 300
        if self.ring == "closed":
            self.height += TOP_TAP

    def slots(self, nets, order):
        """Track slots for {net: via x}. A matched pair shares a slot where the two sides keep clear
        of each other, and a blank slot keeps a matched net off its other neighbours."""
        extent = {}
        for net, xs in nets.items():
            xs = xs + ([self.width // 2 + MATCHED[net] * TRUNK_PITCH] if net in MATCHED else [])
            extent[net] = (min(xs) - 200, max(xs) + 200)
        slots = []
        for net in [n for n in order if n is None or n in nets] + [n for n in nets if n not in order]:
            if net is None:
                slots.append([])
                continue
            partner = PAIRS.get(net)
            home = next((slot for slot in slots if partner in slot), None)
            if home is not None and all(extent[net][1] + 140 < extent[other][0] or extent[other][1] + 140 < extent[net][0] for other in home):
                home.append(net)
                continue
            if slots and slots[-1] and ({net} | set(slots[-1])) & QUIET:
                slots.append([])
            slots.append([net])
        return {net: i for i, slot in enumerate(slots) for net in slot}, max(len(slots), 1)

    def draw(self, out, x0, y0, core_x0, core_x1):
        """Draw at (x0, y0); return the row's met2 tracks and its rail."""
        p = self.kind == "p"
        implant = PSDM if p else NSDM
        yt = y0 + self.top_of_diff
        rail(out, self.kind, y0, core_x0, core_x1)
        self.nwell = (y0 - 200, yt + BAR_GAP + BAR + 200) if p else None
        tracks = {net: Track(net, y0 + y, 10**9, -10**9) for net, y in self.track_y.items()}
        gtracks = {net: Track(net, y0 + y, 10**9, -10**9) for net, y in self.gate_y.items()}
        # diffusion, one rectangle per strip
        for strip in self.strips:
            out.rect(DIFF, x0 + strip.x0, yt - strip.w, x0 + strip.x1, yt)
        for gate in self.gates:
            out.rect(DIFF, x0 + gate.x, yt - gate.w, x0 + gate.x + gate.l, yt)
        lo = min(s.x0 for s in self.strips)
        out.rect(implant, x0 + lo - 125, yt - max(s.w for s in self.strips) - 125, x0 + self.width + 125, yt + 125)
        # sources and drains
        for strip in self.strips:
            cx = x0 + strip.cx
            bottom = yt - strip.w
            licons = spread(bottom, yt, 170, 340, 60)
            mcons = spread(bottom, yt, 170, 360, 60)
            for y in licons:
                out.square(LICON, cx, y, 170)
            for y in mcons:
                out.square(MCON, cx, y, 170)
            out.rect(LI, cx - 85, min(licons[0], mcons[0]) - 85 - 80, cx + 85, max(licons[-1], mcons[-1]) + 85 + 80)
            if strip.net == self.rail_net:
                low = y0 + RAIL - 100
            else:
                track = tracks[strip.net]
                low = min(bottom, track.y - 160)
                track.vias.append(cx)
                out.square(VIA1, cx, track.y, 150)
            out.rect(MET1, cx - STRIP // 2, low, cx + STRIP // 2, yt)
        # gates, with a bar over each group of neighbouring fingers
        for group, stub in self.groups:
            for gate in group:
                out.rect(POLY, x0 + gate.x, yt - gate.w - ENDCAP, x0 + gate.x + gate.l, yt + BAR_GAP)
            centres = [x0 + g.x + g.l // 2 for g in group]
            bx0 = min(x0 + group[0].x, centres[0] - 85 - 50)
            bx1 = max(x0 + group[-1].x + group[-1].l, centres[-1] + 85 + 50)
            by = yt + BAR_GAP
            out.rect(POLY, bx0, by, bx1, by + BAR)
            for cx in centres:
                out.square(LICON, cx, by + 165, 170)
                out.square(MCON, cx, by + 165, 170)
            out.rect(LI, centres[0] - 85 - 80, by + 80, centres[-1] + 85 + 80, by + 250)
            out.rect(MET1, centres[0] - 85 - 60, by + 165 - 115, centres[-1] + 85 + 60, by + 165 + 115)
            track = gtracks[group[0].net]
            stub += x0
            out.rect(MET1, stub - STRIP // 2, by + 50, stub + STRIP // 2, track.y + 160)
            out.square(VIA1, stub, track.y, 150)
            track.vias.append(stub)
        out.rect(NPC, x0 - 100, yt + BAR_GAP + 165 - 85 - 100, x0 + self.width + 100, yt + BAR_GAP + 165 + 85 + 100)
        for track in [*tracks.values(), *gtracks.values()]:
            track.x0, track.x1 = min(track.vias) - 160, max(track.vias) + 160
        return [*tracks.values(), *gtracks.values(), Track(self.rail_net, y0 + RAIL // 2, core_x0, core_x1, rail=True)]


def tap_column(out, cx, y0, y1):
    """p-tap column from the tap strip at y0 to the one at y1, under met1, for a ring on vssa."""
    out.rect(TAP, cx - 205, y0 + 45, cx + 205, y1 + 455)
    out.rect(PSDM, cx - 330, y0 - 80, cx + 330, y1 + 580)
    out.rect(LI, cx - 165, y0 + 85, cx + 165, y1 + 415)
    out.rect(MET1, cx - 250, y0, cx + 250, y1 + RAIL)
    # cuts only between the strips, whose own cuts lie along x
    for y in spread(y0 + 520, y1 - 20, 170, 340, 80):
        out.square(LICON, cx, y, 170)
    for y in spread(y0 + 520, y1 - 20, 170, 360, 60):
        out.square(MCON, cx, y, 170)


def rail(out, kind, y0, core_x0, core_x1):
    """Tap strip across the whole core, under a met1 rail."""
    out.rect(TAP, core_x0, y0 + 45, core_x1, y0 + 455)
    out.rect(NSDM if kind == "p" else PSDM, core_x0 - 125, y0 - 80, core_x1 + 125, y0 + 580)
    out.rect(LI, core_x0, y0 + 85, core_x1, y0 + 415)
    out.rect(MET1, core_x0, y0, core_x1, y0 + RAIL)
    for x in spread(core_x0, core_x1, 170, 340, 80):
        out.square(LICON, x, y0 + 250, 170)
    for x in spread(core_x0, core_x1, 170, 360, 60):
        out.square(MCON, x, y0 + 250, 170)


class Resistors:
    """res_high_po units lying along x, stacked, with the kit's heads (a 0.19 x 2 um licon slot for
    every 0.71 um of width). Each head sits on a met2 track, and heads of one net at one end are
    joined on met1."""

    nwell = None
    rail_net = "vssa"
    ring = ""

    def __init__(self, name, names, flip=()):
        self.name, self.names, self.flip = name, names, set(flip)

    def build(self, devices):
        self.devices = [devices[n] for n in self.names]
        self.band = max(max(1270, d.w + 400) for d in self.devices)      # rpm across the body
        self.width = max(d.l + 2 * 2080 + 2 * 200 for d in self.devices)
        self.pitch = self.band + 840
        self.first = RAIL + 400 + self.band // 2
        self.height = self.first + (len(self.devices) - 1) * self.pitch + self.band // 2 + 400

    def draw(self, out, x0, y0, core_x0, core_x1):
        rail(out, "n", y0, core_x0, core_x1)
        cx = x0 + snap(self.width / 2)
        tracks, heads = [], {}
        for i, device in enumerate(self.devices):
            y = y0 + self.first + i * self.pitch
            half_w, half_l = device.w // 2, device.l // 2
            end = half_l + 2080
            out.rect(POLY, cx - end, y - half_w, cx + end, y + half_w)
            out.rect(POLYRES, cx - half_l, y - half_w, cx + half_l, y + half_w)
            out.rect(RPM, cx - end - 200, y - self.band // 2, cx + end + 200, y + self.band // 2)
            out.rect(PSDM, cx - end - 110, y - half_w - 110, cx + end + 110, y + half_w + 110)
            out.rect(NPC, cx - end - 95, y - half_w - 95, cx + end + 95, y + half_w + 95)
            left, right = device.nets[:2] if device.name not in self.flip else device.nets[1::-1]
            slots = max(1, round(device.w / 710))
            for side, net in ((-1, left), (1, right)):
                inner, outer = cx + side * half_l, cx + side * (half_l + 2000)
                for k in range(slots):
                    sy = y + snap((k - (slots - 1) / 2) * 710)
                    out.rect(LICON, inner, sy - 95, outer, sy + 95)
                out.rect(LI, inner - side * 80, y - half_w, cx + side * end, y + half_w)
                for mx in spread(min(inner, outer), max(inner, outer), 170, 360, 50):
                    for my in spread(y - half_w, y + half_w, 170, 360, 80):
                        out.square(MCON, mx, my, 170)
                m0, m1 = min(inner, outer) + 25, max(inner, outer) + 50
                out.rect(MET1, m0, y - max(half_w - 50, 170), m1, y + max(half_w - 50, 170))
                heads.setdefault((side, net), []).append((y, m0, m1))
        for (side, net), spots in heads.items():
            if len(spots) > 1:
                out.rect(MET1, spots[0][1], spots[0][0], spots[0][2], spots[-1][0])
            y, m0, m1 = spots[0]
            vias = spread(m0, m1, 150, 320, 85)
            for vx in vias:
                out.square(VIA1, vx, y, 150)
            tracks.append(Track(net, y, vias[0] - 160, vias[-1] + 160, vias))
        return tracks + [Track("vssa", y0 + RAIL // 2, core_x0, core_x1, rail=True)]


def mim(out, device, x0, y0, trunk_x):
    """capm at (x0, y0), top plate on met4; the bottom plate runs right into the supply trunk at trunk_x."""
    out.rect(CAPM, x0, y0, x0 + device.w, y0 + device.l)
    out.rect(MET3, x0 - 200, y0 - 200, trunk_x + TRUNK // 2, y0 + device.l + 200)
    out.rect(MET4, x0 + 150, y0 + 150, x0 + device.w - 150, y0 + device.l - 150)
    for vx in spread(x0, x0 + device.w, 200, 400, 300):
        for vy in spread(y0, y0 + device.l, 200, 400, 300):
            out.square(VIA3, vx, vy, 200)


# placement

ROWS = [
    Row("mirror", "n", 16, ["dummy", fingers("xpreamp.xtail", 20), fingers("xcmfb.xtfeed", 2), fingers("xksink", 2), "dummy"]),
    Row("pair", "n", 6, ["xcmfb.xtrack1", "|", "xpreamp.xdummy1", ("centroid", fingers("xpreamp.xinp", 8), fingers("xpreamp.xinm", 8)), "xpreamp.xdummy2", "|",
                         ("xcmfb.xtrack2", "flip")],
        below=["vcmref", None, None, "outm", "xpreamp.tail", "outp"], above=["vcmref", None, "inp", "xpreamp.tail", "inm"],
        ring="sides"),
    Resistors("load", ["xpreamp.xrdiffp", "xpreamp.xrdiffm"]),
    Row("cmfb", "n", 8, ["xcmfb.xiref", "xcmfb.xmidp", "xcmfb.xmidm", "xcmfb.xsensep", "xcmfb.xsensem", "xcmfb.xrefp", "xcmfb.xrefm",
                         fingers("xcmfb.xsink", 4), "|", "xoutoff", "xkdetn", "xkick", "|", "xeninvn", "xenbufn", "xholdinvn"],
        ring="closed"),
    Row("loads", "p", 2, [fingers("xpreamp.xfixp", 8), *fingers("xpreamp.xctlp", 4), *fingers("xcmfb.xsdiode", 2),
                          "xcmfb.xldiode1", "xvcmcoff", "xcmfb.xldiode2", *fingers("xcmfb.xscopy", 2), *fingers("xpreamp.xctlm", 4), fingers("xpreamp.xfixm", 8)]),
    Row("latchn", "n", 4, ["xlatch.xlatchnp", "xlatch.xinp", fingers("xlatch.xtail", 2), "xlatch.xinm", "xlatch.xlatchnm"]),
    Row("latchp", "p", 4, [fingers("xhold", 2), "xlatch.xresetdp", "xlatch.xresetp", "xlatch.xlatchpp", "xlatch.xlatchpm", "xlatch.xresetm", "xlatch.xresetdm", fingers("xholddummy", 2)]),
    Row("cmfbp", "p", 4, [fingers("xcmfb.xtdiode", 5), fingers("xcmfb.xtcopy", 5), fingers("xcmfb.xmdiode", 8), fingers("xcmfb.xicopy", 4), "|",
                          "xvbpoff", "xkdetp", "|", "xeninvp", "xenbufp", "xholdinvp"]),
]
CAPACITOR = "xcmfb.xicap"
# trunks at the axis, in pitches to either side; a pair shares a track slot where the sides keep clear
MATCHED = {"xpreamp.tail": 0, "outmid": 0, "clk": 0, "outp": -1, "outm": 1, "xlatch.drain_p": -2, "xlatch.drain_m": 2, "droop_n": -3, "clear_n": 3}
# nets with a trunk on each side of the axis, so that each couples to outp and outm alike
MIRRORED = {"vcmc": 4, "xcmfb.sense": 6}
QUIET = {"outp", "outm"}    # a blank track slot beside these
# the latch's switching nets keep their trunks clear of the CMFB's high-impedance nodes, whose
# coupling moved the sampled common mode by 25 mV between the two decisions
SWITCHING = {"clk", "droop_n", "clear_n", "xlatch.drain_p", "xlatch.drain_m", "xlatch.tail"}
SENSITIVE = {"vbp", "vcmc", "vcmref", "xcmfb.sense", "xcmfb.msense", "outmid"}
SEPARATION = 3 * TRUNK_PITCH
PAIRS = {a: b for a, b in [("outp", "outm"), ("xlatch.drain_p", "xlatch.drain_m"), ("droop_n", "clear_n")] for a, b in [(a, b), (b, a)]}


def route(out, tracks, core_x0, core_x1, axis, keepout, reach, plate="vssa"):
    """Join each net's tracks with a met3 trunk. reach: {net: [y]} that a trunk must also span.
    plate: the supply whose right trunk takes the MIM's bottom plate."""
    nets = {}
    for track in tracks:
        nets.setdefault(track.net, []).append(track)
    trunks = {}
    # Supplies run at the core's edges. The right trunk of the plate's supply also takes the MIM's
    # bottom plate, so it keeps PLATE_SPACE from the other trunks and the other supply has none on
    # that side.
    other = "vdda" if plate == "vssa" else "vssa"
    edge = {plate: [core_x0 + 300, core_x1 - 300], other: [core_x0 + 300 + TRUNK_PITCH]}
    taken = []

    def apart(net, other):
        pair = {net, other}
        return SEPARATION if pair & SWITCHING and pair & SENSITIVE else TRUNK_PITCH

    def free(x, low, high, net):
        if not core_x0 + 2 * TRUNK_PITCH + 300 <= x <= core_x1 - 2 * TRUNK_PITCH - 300:
            return False
        for (ox, olow, ohigh, other) in taken:
            if abs(ox - x) < apart(net, other) and low < ohigh + 700 and olow < high + 700:
                return False
        for (kx0, ky0, kx1, ky1) in keepout:
            if kx0 - TRUNK // 2 < x < kx1 + TRUNK // 2 and low < ky1 and ky0 < high:
                return False
        return True

    order = sorted(nets, key=lambda net: (net not in edge, net not in MATCHED and net not in MIRRORED, net not in reach,
                                          -len(nets[net]), net))
    for net in order:
        group = nets[net]
        if len(group) < 2 and net not in edge and net not in reach:
            continue
        ys = [t.y for t in group] + reach.get(net, [])
        low, high = min(ys) - 200, max(ys) + 200
        if high - low < 600:
            low, high = (low + high) // 2 - 300, (low + high) // 2 + 300
        if net in edge:
            xs = edge[net]
        elif net in MATCHED or net in MIRRORED:
            xs = [axis + MATCHED[net] * TRUNK_PITCH] if net in MATCHED else \
                [axis - MIRRORED[net] * TRUNK_PITCH, axis + MIRRORED[net] * TRUNK_PITCH]
            if not all(free(x, low, high, net) for x in xs):
                raise SystemExit(f"no room for the trunk of {net}")
        else:
            want = sum((t.x0 + t.x1) // 2 for t in group) // len(group)
            candidates = sorted(range(core_x0, core_x1, GRID * 40), key=lambda x: abs(x - want))
            xs = [next((x for x in candidates if free(x, low, high, net)), None)]
            if xs[0] is None:
                raise SystemExit(f"no room for the trunk of {net}")
        trunks[net] = xs
        for x in xs:
            taken.append((x, low, high, net))
            out.rect(MET3, x - TRUNK // 2, low, x + TRUNK // 2, high)
        for track in group:
            for x in xs if track.rail or net in MIRRORED else [min(xs, key=lambda v: min(abs(v - track.x0), abs(v - track.x1)))]:
                if track.rail:
                    out.square(VIA1, x, track.y, 150)
                    out.rect(MET2, x - 250, track.y - 160, x + 250, track.y + 160)
                else:
                    track.x0, track.x1 = min(track.x0, x - 200), max(track.x1, x + 200)
                out.square(VIA2, x, track.y, 200)
    return trunks


def check_tracks(tracks):
    """Met2 tracks of two nets must not touch; a clash means the row's plan needs another order."""
    flat = sorted((t for t in tracks if not t.rail), key=lambda t: t.y)
    for i, a in enumerate(flat):
        for b in flat[i + 1:]:
            if b.y - a.y >= TRACK + 140:
                break
            if a.net != b.net and a.x0 < b.x1 + 140 and b.x0 < a.x1 + 140:
                raise SystemExit(f"met2 tracks of {a.net} and {b.net} clash near y = {a.y / 1000} um")


def build(devices, rows, capacitor=CAPACITOR, name="core", ports=PORTS):
    """The widest row starts at x = 0 and the others are centred on the axis. The MIM sits to the
    right of the narrow rows, above the widest one."""
    out = Layout(name)
    for row in rows:
        row.build(devices)
    widest = max(rows, key=lambda row: row.width)
    narrow = max([row.width for row in rows if row is not widest] or [0])
    axis = narrow // 2 + 600
    cap = devices.get(capacitor)
    core_x0 = -(2 * TRUNK_PITCH + 600)
    core_x1 = widest.width + 2 * TRUNK_PITCH + 600
    if cap:
        core_x1 = max(core_x1, axis + narrow // 2 + 600 + PLATE_SPACE + cap.w + 500 + TRUNK // 2)

    # rows, bottom up
    y, tracks, wells, tops = 0, [], [], {}
    for row in rows:
        x0 = 0 if row is widest else axis - row.width // 2
        tracks += row.draw(out, x0, y, core_x0, core_x1)
        if row.ring:
            top = y + row.height
            if row.ring == "closed":
                top -= TOP_TAP - 100
                rail(out, "n", top, core_x0, core_x1)
                tracks.append(Track("vssa", top + RAIL // 2, core_x0, core_x1, rail=True))
            lo = min(strip.x0 for strip in row.strips)
            for cx in (x0 + lo - RING_GAP, x0 + row.width + RING_GAP):
                tap_column(out, cx, y, top)
        if row.nwell:
            if wells and row.nwell[0] - wells[-1][1] < 1270:
                wells[-1] = (wells[-1][0], row.nwell[1])
            else:
                wells.append(row.nwell)
        y += row.height
        tops[row.name] = y
    for low, high in wells:
        out.rect(NWELL, core_x0 - 200, low, core_x1 + 200, high)

    # trunks, keeping clear of the MIM's bottom plate
    keepout, reach = [], {}
    if cap:
        if cap.nets[1] not in ("vssa", "vdda"):
            raise SystemExit(f"{capacitor}: the bottom plate is drawn into a supply trunk, but its net is {cap.nets[1]}")
        plate_x0 = core_x1 - 300 - TRUNK // 2 - 200 - cap.w
        plate_y0 = tops[widest.name] + 400
        if plate_y0 + cap.l + 200 > y:
            plate_y0 = y - cap.l - 400
        strap_y = plate_y0 + cap.l // 2
        keepout.append((plate_x0 - 200 - PLATE_SPACE, plate_y0 - 200 - PLATE_SPACE, core_x1, plate_y0 + cap.l + 200 + PLATE_SPACE))
        reach = {cap.nets[0]: [strap_y], cap.nets[1]: [plate_y0, plate_y0 + cap.l]}
    trunks = route(out, tracks, core_x0, core_x1, axis, keepout, reach, cap.nets[1] if cap else "vssa")
    check_tracks(tracks)
    for track in tracks:
        if not track.rail:
            out.rect(MET2, track.x0, track.y - TRACK // 2, track.x1, track.y + TRACK // 2)
    if cap:
        mim(out, cap, plate_x0, plate_y0, core_x1 - 300)
        x = trunks[cap.nets[0]][0]
        out.square(VIA3, x, strap_y, 200)
        out.rect(MET4, x - 200, strap_y - 300, plate_x0 + 400, strap_y + 300)

    # port labels
    for port in ports:
        found = [t for t in tracks if t.net == port]
        if not found:
            raise SystemExit(f"the port {port} is on no track")
        t = found[0]
        out.label(MET1 if t.rail else MET2, port, core_x0 + 100 if t.rail else (t.x0 + t.x1) // 2, t.y)
    return out, (core_x0, 0, core_x1, y)


def placed(rows, devices):
    names = set()
    for row in rows:
        row.build(devices)
        names |= {g.device.name for g in row.gates if not g.dummy} if isinstance(row, Row) else set(row.names)
    return names


def junctions(rows, devices):
    """Drain and source area and perimeter of every placed finger as drawn, in um and um^2. A strip
    between two gates is shared half and half, an end strip belongs to its gate, and the perimeter
    takes in the gate edge, as Magic extracts it."""
    shares = {}
    for row in rows:
        if not isinstance(row, Row):
            continue
        row.build(devices)
        for gate in row.gates:
            for strip in gate.strips:
                shares[id(strip)] = shares.get(id(strip), 0) + 1
    drawn = {}
    for row in rows:
        if not isinstance(row, Row):
            continue
        for gate in row.gates:
            if gate.dummy:
                continue
            sides = {}
            for strip in gate.strips:
                length, width, count = (strip.x1 - strip.x0) / 1000, strip.w / 1000, shares[id(strip)]
                sides[strip.net] = (length * width / count, 2 * (length + width) / count)
            drain, source = gate.device.nets[0], gate.device.nets[2]
            (ad, pd), (as_, ps) = sides[drain], sides[source]
            drawn[gate.device.name] = {"ad": ad, "as": as_, "pd": pd, "ps": ps}
    return drawn


def check_junctions(drawn, devices, tolerance=0.01):
    """Lines for the fingers whose schematic junctions differ from the drawn ones by more than tolerance."""
    faults = []
    for name, values in sorted(drawn.items()):
        params = devices[name].params
        for key, value in values.items():
            written = float(params.get(key, "nan"))
            if not abs(written - value) <= tolerance * value:
                faults.append(f"{name}: {key} written {params.get(key)}, drawn {value:.4g}")
    return faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/core.gds")
    parser.add_argument("--spice", default="spice", help="folder of the block files")
    parser.add_argument("--junctions", action="store_true", help="print each finger's drawn ad, as, pd and ps, and stop")
    args = parser.parse_args()
    devices = flatten(read_spice([str(Path(args.spice) / Path(file).name) for file in SPICE]))
    missing = sorted(set(devices) - placed(ROWS, devices) - {CAPACITOR})
    if missing:
        raise SystemExit(f"not placed: {', '.join(missing)}")
    drawn = junctions(ROWS, devices)
    if args.junctions:
        for name, values in sorted(drawn.items()):
            print(name, " ".join(f"{key}={value:.4g}" for key, value in values.items()))
        return
    faults = check_junctions(drawn, devices)
    if faults:
        raise SystemExit("junctions not as drawn:\n" + "\n".join(faults))
    out, box = build(devices, ROWS)
    library = gdstk.Library("romslice", unit=1e-6, precision=1e-9)
    library.add(out.cell)
    path = ROOT / args.out
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"{path.relative_to(ROOT)}: {(box[2] - box[0]) / 1000:.2f} x {(box[3] - box[1]) / 1000:.2f} um")


if __name__ == "__main__":
    main()
